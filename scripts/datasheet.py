#!/usr/bin/env python3
"""Write the generated parts of doc/datasheet.rst from a sign-off run's spec/values.csv and signoff/pending."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402
from sevtile import spice  # noqa: E402

ROOT = results_table.ROOT
CORNERS = ("tt", "ss", "ff")
COLUMNS = ("row", "where", "value", "unit", "netlist")
POWER_GROUPS = (
    ("power_ring_ldo", "ring and LDO"),
    ("power_clkbuf", "clock buffer with its CLK load"),
    ("power_divider", "divider"),
    ("power_pfd_pump", "PFD and pump"),
    ("power_bias_window", "bias, window and filter"),
    ("power_blocks", "sum of the blocks"),
    ("power", "whole loop (lock deck)"),
)


def read_values(path):
    """{row: [(value, where)]}; a missing column or an unreadable value fails."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise ValueError(f"{path} lacks the columns {', '.join(COLUMNS)}")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            if not entry["row"] or not entry["where"] or entry["where"].split()[0] not in CORNERS:
                raise ValueError(f"{path}:{line}: row {entry['row']!r} at {entry['where']!r} names no corner")
            values.setdefault(entry["row"], []).append((value, entry["where"]))
    if not values:
        raise ValueError(f"{path} holds no figure")
    return values


def read_pending(path):
    """{row: reason} for the rows of the sevtile configuration in signoff/pending."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("sevtile:spec:"):
            reasons[key.split(":", 2)[2]] = reason.strip()
    return reasons


def worst(row, entries):
    """The entry with the least margin against the row's limits, or the largest value of a row without any."""
    if "min" in row or "max" in row:
        return min(entries, key=lambda entry: results_table.margin(row, entry[0]))
    return max(entries, key=lambda entry: entry[0])


def by_corner(row, entries):
    """{corner: (value, where)}, the worst over each corner's temperatures or samples."""
    found = {}
    for corner in CORNERS:
        own = [entry for entry in entries if entry[1].split()[0] == corner]
        if own:
            found[corner] = worst(row, own)
    return found


def status(row, entries):
    if not entries:
        return "not measured"
    if "min" not in row and "max" not in row:
        return "printed"
    met = results_table.margin(row, worst(row, entries)[0]) >= 0
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def source(row, holds):
    kind = row.get("about", "").split(":")[0]
    if kind == "transistors":
        drawn = holds.get(row["figure"].split(".")[0], [])
        return f"transistors, {' and '.join(drawn)} extracted" if drawn else "transistors, schematic"
    return {"model against transistors": "model and transistors", "logic": "RTL and flow"}.get(kind, kind)


def figure(value):
    return f"{value:.4g}" if math.isfinite(value) else "none"


def simple_table(header, lines):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def results_block(rows, values, holds):
    lines = []
    for row in rows:
        entries = values.get(row["name"], [])
        corners = by_corner(row, entries)
        cells = [figure(corners[corner][0]) if corner in corners else "" for corner in CORNERS]
        lines.append([row["name"], results_table.limit(row), *cells, row.get("unit", ""), source(row, holds),
                      status(row, entries)])
    return simple_table(["row", "limit", *CORNERS, "unit", "source", "status"], lines)


def power_block(values):
    lines = []
    for name, group in POWER_GROUPS:
        corners = {entry[1].split()[0]: entry[0] for entry in values.get(name, [])}
        if corners:
            lines.append([group, *(figure(corners[corner]) if corner in corners else "" for corner in CORNERS)])
    table = simple_table(["supply power (mW)", *CORNERS], lines)
    if not any(name in values for name, _ in POWER_GROUPS[:-2]):
        return "The run measured no power by block, only the whole loop's.\n\n" + table
    gaps = [abs(entry[0]) for entry in values.get("power_gap", [])]
    if not gaps:
        return table + "\n\nThe run gave no gap between the sum of the blocks and the lock deck's power."
    return (table + f"\n\nAt every corner the sum of the blocks is within {max(gaps):.2f} % of the lock deck's own "
            "supply power (row ``power_gap``), which the lock deck measures at every corner and the row ``power`` "
            "judges at tt.")


def open_block(rows, values, reasons):
    """Every non-stretch row that the run missed or did not measure, with its reason from signoff/pending."""
    items = []
    for row in rows:
        state = status(row, values.get(row["name"], []))
        if state in ("missed", "not measured"):
            reason = reasons.get(row["name"], "no reason is recorded in signoff/pending")
            items.append(f"- ``{row['name']}`` ({state}): {reason}")
    return "\n".join(items) if items else "Every row of the specification was met in this run."


def layout_block(report_path):
    """The drawn pump's area and the drawn checks of the pump configuration's sign-off report."""
    report = json.loads(Path(report_path).read_text())
    checks = report.get("checks", {})
    missing = [name for name in ("drc", "lvs", "pex") if name not in checks]
    if missing or "pump.area_um2" not in report.get("figures", {}):
        raise ValueError(f"{report_path} lacks {', '.join(missing) or 'the figure pump.area_um2'}")
    lines = [[name, checks[name]["status"], "; ".join(item["text"] for item in checks[name]["items"])]
             for name in ("drc", "lvs", "pex")]
    area = report["figures"]["pump.area_um2"]
    return (f"The drawn charge pump covers {area:.0f} um2. Sign-off of the pump on its own "
            f"(``signoff run signoff/pump.toml`` in the same run) ended {report['verdict'].upper()}, with these "
            "checks of the drawing:\n\n" + simple_table(["check", "status", "result"], lines))


def logic_block(flow_log):
    """The routed control logic's size and worst slacks, from the flow bench's printed figures."""
    printed = spice.values(Path(flow_log).read_text())
    names = ("cell_count", "cell_area_um2", "core_area_um2", "route_violations", "setup_slack_slow_ns",
             "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
    if missing := [name for name in names if name not in printed]:
        raise ValueError(f"{flow_log} printed no {', '.join(missing)}")
    lines = [["standard cells, taps included", f"{printed['cell_count']:.0f}"],
             ["cell area", f"{printed['cell_area_um2']:.0f} um2"],
             ["core area", f"{printed['core_area_um2']:.0f} um2"],
             ["violations after detailed routing", f"{printed['route_violations']:.0f}"]]
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            lines.append([f"worst {check} slack, {corner} corner", f"{printed[f'{check}_slack_{corner}_ns']:+.3f} ns"])
    return simple_table(["routed control logic", "value"], lines)


def fill(text, name, block):
    begin, end = f".. begin generated {name}", f".. end generated {name}"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the datasheet needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{block}\n\n{end}{tail}"


def write(datasheet, values_csv, pending, run, pump_report, flow_log):
    rows = results_table.rows()
    values = read_values(values_csv)
    holds = results_table.drawn_cells(tomllib.loads((ROOT / "signoff/sevtile.toml").read_text()))
    text = Path(datasheet).read_text()
    text = fill(text, "run", f"Figures from {run}, read from its spec/values.csv by scripts/datasheet.py.")
    text = fill(text, "results", results_block(rows, values, holds))
    text = fill(text, "power", power_block(values))
    text = fill(text, "open", open_block(rows, values, read_pending(pending)))
    text = fill(text, "layout", layout_block(pump_report))
    text = fill(text, "logic", logic_block(flow_log))
    Path(datasheet).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run of signoff/sevtile.toml")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--flow-log", type=Path, required=True, help="the printed figures of the same run's bench flow")
    parser.add_argument("--pump-report", type=Path, required=True, help="report.json of the same run of signoff/pump.toml")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.datasheet, arguments.values, arguments.pending, arguments.run, arguments.pump_report,
              arguments.flow_log)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
