"""Flow bench: sevtile_ctrl through the stock OpenROAD flow on sky130hd, with figures from the flow's own reports."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "sevtile_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SECTION = re.compile(r"^finish (setup|hold) slack, corner (\S+)$")
RULE = re.compile(r"^(=+|-+)$")
VIOLATION = re.compile(r"^\s*violation type:")
METRIC_TOLERANCE_NS = 1e-3


class ReportError(RuntimeError):
    """A flow report that is missing, incomplete or not in the expected form."""


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} was not written")
    return path.read_text()


def read_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name} does not parse: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{name} holds no metrics")
    return metrics


def metric(metrics, key, name):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{name} has no number for {key}")
    return value


def route_violations(route_metrics, drc_report):
    """Violations after detailed routing, from the router's metric, which its DRC report must agree with."""
    count = metric(read_metrics(route_metrics, "the route metrics"), "detailedroute__route__drc_errors",
                   "the route metrics")
    if count != int(count) or count < 0:
        raise ReportError(f"the route metrics give {count} violations")
    listed = sum(1 for line in drc_report.splitlines() if VIOLATION.match(line))
    if listed != count:
        raise ReportError(f"the router counts {int(count)} violations and its DRC report lists {listed}")
    return int(count)


def section_slack(lines, title):
    """Least slack over the rows of one summary table, one row a path group."""
    body = [line.split() for line in lines if line.strip()]
    if len(body) < 3 or body[0][0] != "Startpoint" or body[0][-1] != "Slack" or not RULE.match(body[1][0]):
        raise ReportError(f"section '{title}' holds no summary table")
    slacks = []
    for row in body[2:]:
        try:
            slacks.append(float(row[-1]))
        except ValueError as error:
            raise ReportError(f"section '{title}' has a row without a slack: {' '.join(row)}") from error
    return min(slacks)


def corner_slacks(report):
    """Worst setup and hold slack of each corner, keyed by (check, corner)."""
    found = {}
    title = None
    lines = []
    for line in report.splitlines() + ["=" * 8]:
        match = SECTION.match(line.strip())
        if match or line.strip().startswith("=" * 8):
            if title is not None:
                key = (title.group(1), title.group(2))
                if key in found:
                    raise ReportError(f"section '{title.string.strip()}' appears twice")
                found[key] = section_slack(lines[1:] if lines and RULE.match(lines[0].strip()) else [],
                                           title.string.strip())
            title, lines = match, []
        elif title is not None:
            lines.append(line)
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in found]
    if missing:
        raise ReportError(f"the corner report has no section for {', '.join(missing)}")
    return found


def check_worst(slacks, final_metrics):
    """The least of the corners must be the flow's own worst slack, so that no path group was lost."""
    metrics = read_metrics(final_metrics, "the final metrics")
    for check in CHECKS:
        worst = metric(metrics, f"finish__timing__{check}__ws", "the final metrics")
        least = min(slacks[(check, corner)] for corner in CORNERS)
        if abs(worst - least) > METRIC_TOLERANCE_NS:
            raise ReportError(f"worst {check} slack is {worst} ns in the final metrics and {least} ns over the corners")


def figures(work):
    """Every figure of the bench from the flow's folders under work."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    final_metrics = read_text(logs / "6_report.json")
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    check_worst(slacks, final_metrics)
    metrics = read_metrics(final_metrics, "the final metrics")
    values = {"route_violations": route_violations(read_text(logs / "5_2_route.json"),
                                                   read_text(reports / "5_route_drc.rpt"))}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    values["cell_count"] = int(metric(metrics, "finish__design__instance__count__stdcell", "the final metrics"))
    values["core_area_um2"] = metric(metrics, "finish__design__core__area", "the final metrics")
    values["cell_area_um2"] = metric(metrics, "finish__design__instance__area__stdcell", "the final metrics")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", type=Path, help="read the reports of a finished flow in this folder, run nothing")
    arguments = parser.parse_args()

    if arguments.read:
        work = arguments.read.resolve()
    else:
        bench = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
        work = bench / "flow"
        bench.mkdir(parents=True, exist_ok=True)
        log = bench / "flow.log"
        with log.open("w") as output:
            status = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, FLOW_WORK=str(work))).returncode
        if status:
            print("\n".join(log.read_text().splitlines()[-30:]))
            print(f"the flow failed with exit {status}, see {log}")
            sys.exit(1)

    try:
        values = figures(work)
    except ReportError as error:
        print(f"error: {error}")
        sys.exit(1)
    for name, value in values.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        elif isinstance(value, float):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
