#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of process, passives, supply and temperature, and write doc/crossings.rst."""

import argparse
import dataclasses
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import header  # noqa: E402
from sevtile import spice  # noqa: E402

CONFIG = ROOT / "signoff/sevtile.toml"
NETLIST = ROOT / "build/cells.spice"
FOLDER = ROOT / "build/crossings"
DOCUMENT = ROOT / "doc/crossings.rst"
# the drawn pump, as sign-off extracts it, stands in for its schematic in every bench
DRAWN = "pump"
EXTRACTED = ROOT / f"build/extracted/{DRAWN}.spice"
NETLISTS = f"schematic netlists of the leaf cells, the {DRAWN} from its drawn layout (capacitance only)"
BENCHES = ("ring", "drift", "pfd", "charge", "pump", "ldo", "window", "filter", "bias")
BLOCKS = {
    "bias": "bias",
    "filter": "filter",
    "window": "window comparators",
    "pump": "pump",
    "pfd": "PFD with the pump as load",
    "charge": "pump switching",
    "ldo": "LDO",
    "ring": "LDO, ring, clkbuf and divider cell",
    "drift": "ring after a band change",
}


@dataclasses.dataclass
class Outcome:
    """What one bench printed at one crossing, or why it printed nothing."""

    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0


@dataclasses.dataclass
class Verdict:
    bench: str
    row: str
    figure: str
    limit: str
    result: str
    failed: bool


def configuration(path=CONFIG):
    """Benches and rows of the sign-off configuration, its included files added."""
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    benches, rows = list(config.get("bench", [])), list(config.get("spec", []))
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = configuration(ROOT / name)
        benches += included["bench"]
        rows += included["spec"]
    return {"bench": benches, "spec": rows, "spice": config.get("spice", {})}


def printed(text):
    """{name: [every value printed]} of 'name = number' lines, leaving out failed measures and non-numbers."""
    failed = spice.failed_measures(text)
    found = {}
    for line in text.split("\n"):
        match = spice.VALUE.match(line)
        if match and match[1].lower() not in failed:
            number = float(match[2])
            if math.isfinite(number):
                found.setdefault(match[1].lower(), []).append(number)
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "printed"


def margin(row, value):
    """Distance inside the row's limits, negative outside. A lone max met only by a negative figure fails, as in sign-off."""
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None and value < 0:
        return -math.inf
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides)


def judge(row, outcome, temp):
    """Verdict of one row at one crossing from its bench's outcome."""
    bench, name = row["figure"].split(".", 1)
    unit = row.get("unit", "")
    limit = f"{limit_text(row)} {unit}".strip() if "min" in row or "max" in row else "printed"
    about = dict(bench=bench, row=row["name"], limit=limit)
    if extra := set(row.get("at", {})) - {"temp"}:
        raise ValueError(f"row {row['name']} is set at {', '.join(sorted(extra))}, which the crossings do not vary")
    if "samples" in row:
        return Verdict(**about, figure="", result=f"not run: {row['samples']} mismatch samples", failed=False)
    if "corners" in row:
        return Verdict(**about, figure="", result=f"not judged: the row holds at {', '.join(row['corners'])} only", failed=False)
    if outcome.error:
        return Verdict(**about, figure="", result=f"bench failed: {outcome.error}", failed=True)
    values = outcome.figures.get(name.lower())
    if not values:
        return Verdict(**about, figure="", result=f"no figure {name}", failed=True)
    stretch = row.get("stretch", False)
    if "min" not in row and "max" not in row:
        worst, result, failed = values[-1], "printed", False
    else:
        worst = min(values, key=lambda value: margin(row, value))
        met = margin(row, worst) >= 0
        result = "met" if met else "missed"
        failed = not met and not stretch
    if stretch:
        result = f"stretch, {result}"
    if "at" in row:
        result += f" at {temp:g} C"
    return Verdict(**about, figure=f"{worst:.4g} {unit}".strip(), result=result, failed=failed)


def with_extracted(cells, extracted, name=DRAWN):
    """The cells' netlist with one subcircuit's schematic replaced by its extraction."""
    start = re.search(rf"(?im)^\.subckt {name}\s", cells)
    if not start:
        raise ValueError(f"the netlist has no subcircuit {name}")
    end = re.compile(r"(?im)^\.ends\b.*$").search(cells, start.end())
    after = re.compile(r"(?im)^\.subckt\s").search(cells, start.end())
    if not end or (after and after.start() < end.start()):
        raise ValueError(f"subcircuit {name} has no .ends")
    if not re.search(rf"(?im)^\.subckt {name}\s", extracted) or not re.search(r"(?im)^\.ends\b", extracted):
        raise ValueError(f"the extraction holds no subcircuit {name}")
    return cells[:start.start()] + extracted.strip() + "\n" + cells[end.end():]


def drawn_netlist(folder=FOLDER):
    """build/cells.spice with the pump from sign-off's own extraction of build/layout."""
    process = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), DRAWN], cwd=ROOT,
                             capture_output=True, text=True)
    if process.returncode != 0 or not EXTRACTED.exists():
        raise SystemExit(f"signoff extract of the {DRAWN} failed: {(process.stdout + process.stderr).strip()[-400:]}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(with_extracted(NETLIST.read_text(), EXTRACTED.read_text()))
    return path


def crossing_environment(name, settings, header_path, folder, netlist=NETLIST):
    """The variables that sign-off gives a command bench, for one crossing."""
    return {
        "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": name,
        "SIGNOFF_PROCESS": settings["process"],
        "SIGNOFF_VDD": f"{settings['vdd']:g}",
        "SIGNOFF_TEMP": f"{settings['temp']:g}",
        "SIGNOFF_SEED": "1",
        "SIGNOFF_RES": settings["res"],
        "SIGNOFF_CAP": settings["cap"],
    }


def run_bench(bench, name, settings, header_path, options, netlist=NETLIST):
    """One bench at one crossing in its own folder. Never raises: a failure is kept in the outcome."""
    folder = FOLDER / name / bench["name"]
    start = time.monotonic()
    outcome = Outcome(bench["name"])
    try:
        if "deck" in bench:
            deck = ROOT / bench["deck"]
            body = deck.read_text() + (f"\n.option {options}\n" if options else "")
            setup = spice.Setup(header_path, netlist, folder.parent, name, settings["vdd"], settings["temp"])
            _, text, _ = spice.run(setup, body, bench["name"])
        else:
            folder.mkdir(parents=True, exist_ok=True)
            # the ring bench runs its own points in parallel, so it is held to one beside the other slot
            environment = os.environ | crossing_environment(name, settings, header_path, folder, netlist) | {"SEVTILE_JOBS": "1"}
            with open(folder / "run.log", "w") as log:
                process = subprocess.run(shlex.split(bench["command"]), cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                         stderr=log, text=True, timeout=60 * bench.get("minutes", 30))
            (folder / "stdout.log").write_text(process.stdout)
            if process.returncode != 0:
                raise spice.SimulationError(f"exit code {process.returncode}, see {folder / 'run.log'}")
            text = process.stdout
        outcome.figures = printed(text)
        if not outcome.figures:
            outcome.error = "printed no figure"
    except subprocess.TimeoutExpired:
        outcome.error = f"timed out after {bench.get('minutes', 30)} minutes"
    except (spice.SimulationError, OSError) as error:
        outcome.error = " ".join(str(error).replace(str(ROOT) + "/", "").split())
    outcome.seconds = time.monotonic() - start
    return outcome


def run_all(crossings, names, jobs=2):
    """{crossing: {bench: Outcome}}, two benches at a time, longest first."""
    config = configuration()
    benches = {bench["name"]: bench for bench in config["bench"]}
    if missing := [name for name in names if name not in benches]:
        raise SystemExit(f"no bench {', '.join(missing)} in {CONFIG.relative_to(ROOT)}")
    if not NETLIST.exists():
        raise SystemExit(f"{NETLIST.relative_to(ROOT)} is missing; run make netlist")
    netlist = drawn_netlist()
    options = config["spice"].get("options", "")
    tasks = []
    for crossing in crossings:
        for bench in names:
            shutil.rmtree(FOLDER / crossing / bench, ignore_errors=True)
        header_path = FOLDER / f"{crossing}.spice"
        header_path.parent.mkdir(parents=True, exist_ok=True)
        header_path.write_text(header.header(crossing))
        tasks += [(benches[bench], crossing, header.CROSSINGS[crossing], header_path, options, netlist) for bench in names]
    tasks.sort(key=lambda task: -task[0].get("minutes", 0))
    with ThreadPoolExecutor(jobs) as pool:
        outcomes = list(pool.map(lambda task: run_bench(*task), tasks))
    found = {crossing: {} for crossing in crossings}
    for task, outcome in zip(tasks, outcomes):
        found[task[1]][outcome.bench] = outcome
        print(f"{task[1]:8s} {outcome.bench:7s} {outcome.seconds:6.0f} s  {outcome.error or 'ran'}", flush=True)
    return found, config["spec"]


def verdicts(rows, outcomes, temp):
    """Every row whose bench ran at this crossing, and a line for a failed bench with no row."""
    found = []
    for bench, outcome in outcomes.items():
        own = [row for row in rows if row["figure"].split(".", 1)[0] == bench]
        found += [judge(row, outcome, temp) for row in own]
        if not own and outcome.error:
            found.append(Verdict(bench, "", "", "", f"bench failed: {outcome.error}", True))
    return found


def table(header_row, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header_row] + lines:
        # an error message can hold markup characters
        cells = [str(cell).replace("\\", "\\\\").replace("*", "\\*") for cell in line]
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def tables(text):
    """Every list-table of a document as (title of its section, rows of cells), markup undone."""
    found, title, rows, previous = [], "", None, ""
    for line in text.split("\n"):
        if line and set(line) == {"-"} and previous:
            title = previous
        previous = line
        if line.startswith(".. list-table::"):
            rows = []
            found.append((title, rows))
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[7:]])
        elif rows is not None and line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
        elif rows is not None and line and not line.startswith("   "):
            rows = None
    undo = lambda cell: cell.replace("\\*", "*").replace("\\\\", "\\")
    return [(title, [[undo(cell) for cell in row] for row in rows]) for title, rows in found]


def earlier(text):
    """The runs and the lines of each crossing that a document holds, to keep those of benches not run again."""
    runs, lines = [], {}
    for title, rows in tables(text):
        if not rows:
            continue
        if title == "Runs" and rows[0][:2] == ["benches", "date"]:
            runs += [dict(zip(rows[0], row)) | {"benches": row[0].split(", ")} for row in rows[1:]]
        elif title.split(":")[0] in header.CROSSINGS and rows[0][:2] == ["bench", "row"]:
            lines[title.split(":")[0]] = [
                Verdict(bench, "" if row == "(none)" else row, "" if figure == "none" else figure,
                        "" if limit == "none" else limit, result,
                        result.startswith(("missed", "bench failed", "no figure")))
                for bench, row, figure, limit, result in rows[1:]]
    if not lines:
        raise ValueError("the document holds no table of any crossing")
    return runs, lines


def document(found, rows, runs, kept=None):
    """The text of doc/crossings.rst: this run's lines, then those of benches that it did not run, kept from earlier."""
    crossings = header.CROSSINGS
    kept = kept or {}
    text = [
        ".. Generated by scripts/crossings.py (make crossings). Edit the script, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "Sign-off judges every block at three corners, each of which ties a transistor process to its own supply, "
        "temperature and passive corner. The crossings move those ties apart. The slow and fast corners are run at the "
        "other temperature end with 1.71 V, and the resistors and capacitors are set against the transistors at the "
        "corner's own supply and temperature. Each block's shortest bench is run at every crossing with the same header, "
        "cells and environment that sign-off gives it, and every printed figure that has a row in the sign-off "
        "configuration is judged against that row. A row with a temperature list is judged at the crossing's own "
        "temperature. The crossings are no part of sign-off or CI, so a missed row here must be mended and kept as a "
        "row, or listed as pending.",
        "",
    ]
    text += table(("crossing", "transistors", "resistors and capacitors", "VDD", "temperature"),
                  [(name, settings["process"], settings["res"], f"{settings['vdd']:g} V", f"{settings['temp']:g} C")
                   for name, settings in crossings.items()])
    text += [
        "The benches are those of the sign-off configuration, one a block. The LDO is run by its own bench and again "
        "inside the ring bench, with the ring as its load. The pump's switching is run by the charge bench, the shorter "
        "of its two switching benches. As in sign-off, the pump is simulated from its drawn layout, extracted by "
        "``signoff extract`` (capacitance only), in every bench that holds it. A bench that fails or prints no figure "
        "is listed as failed, and so is a row whose figure is missing. The mismatch row of the pump is not run, because "
        "it takes 20 fixed-seed samples.",
        "",
        "The crossings are repeated with ``make crossings``, which runs two benches at a time with one ngspice thread each "
        "and writes this file. ``scripts/crossings.py --bench NAME`` runs some benches only and keeps the lines of the "
        "others from the run that made them, so each line belongs to the run of the table below that names its bench. "
        "The headers and run folders are placed under build/crossings.",
        "",
        "Runs",
        "----",
        "",
    ]
    text += table(("benches", "date", "commit", "netlists", "wall time"),
                  [(", ".join(run["benches"]), run["date"], run["commit"], run["netlists"], run["wall time"]) for run in runs])
    names = {bench for run in runs for bench in run["benches"]}
    text += ["Benches: " + ", ".join(f"{bench} ({BLOCKS.get(bench, bench)})" for bench in BENCHES if bench in names) + ".", ""]
    for name in crossings:
        if name not in found and name not in kept:
            continue
        settings = crossings[name]
        title = f"{name}: {settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C, passives {settings['res']}"
        ran = found.get(name, {})
        lines = verdicts(rows, ran, settings["temp"])
        lines += [verdict for verdict in kept.get(name, []) if verdict.bench not in ran]
        lines.sort(key=lambda verdict: BENCHES.index(verdict.bench) if verdict.bench in BENCHES else len(BENCHES))
        missed = sum(verdict.failed for verdict in lines)
        text += [title, "-" * len(title), ""]
        text.append(f"{missed} of {len(lines)} lines missed or failed." if missed else f"All {len(lines)} lines met or printed.")
        text.append("")
        text += table(("bench", "row", "figure", "limit", "result"),
                      [(verdict.bench, verdict.row or "(none)", verdict.figure or "none", verdict.limit or "none",
                        verdict.result) for verdict in lines])
    return "\n".join(text).rstrip() + "\n"


def run_record(command):
    date = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    # the document itself is written by the run, so its own change does not count
    changes = [line for line in changes.split("\n") if line and not line.endswith("doc/crossings.rst")]
    return {"date": date, "command": command, "commit": commit + (" with uncommitted changes" if changes else "")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=sorted(header.CROSSINGS), help="default: all")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: all; the others' lines are kept")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("-o", "--output", type=Path, default=DOCUMENT)
    arguments = parser.parse_args(argv)
    crossings = arguments.crossing or list(header.CROSSINGS)
    names = arguments.bench or list(BENCHES)

    # lines of benches not run now are kept from the document, with the runs that made them
    runs, kept = [], {}
    if set(names) != set(BENCHES) or set(crossings) != set(header.CROSSINGS):
        if not arguments.output.exists():
            raise SystemExit(f"{arguments.output} is missing, so the benches not run now have no lines to keep")
        earlier_runs, kept = earlier(arguments.output.read_text())
        for run in earlier_runs:
            run["benches"] = [bench for bench in run["benches"] if bench not in names]
        runs = [run for run in earlier_runs if run["benches"]]
        if set(crossings) != set(header.CROSSINGS):
            raise SystemExit("a run must take every crossing, so that each line of the document belongs to one run")

    # the commit is taken before the run, since the tree may change while it runs
    command = "make crossings" if argv is None and len(sys.argv) == 1 else "scripts/crossings.py " + " ".join(sys.argv[1:] if argv is None else argv)
    record = run_record(command) | {"benches": [bench for bench in BENCHES if bench in names], "netlists": NETLISTS}
    start = time.monotonic()
    found, rows = run_all(crossings, names, arguments.jobs)
    minutes = (time.monotonic() - start) / 60
    record["wall time"] = f"{minutes:.1f} minutes"
    found = {name: found[name] for name in header.CROSSINGS if name in found}
    arguments.output.write_text(document(found, rows, [record] + runs, kept))

    failed = 0
    for name in found:
        for verdict in verdicts(rows, found[name], header.CROSSINGS[name]["temp"]):
            if verdict.failed:
                failed += 1
                print(f"{name}: {verdict.bench} {verdict.row} {verdict.figure} ({verdict.limit}) {verdict.result}")
    print(f"{arguments.output}: {failed} rows missed or benches failed in this run, {minutes:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
