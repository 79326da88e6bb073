#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of process, passives, supply and temperature, and write doc/crossings.rst."""

import argparse
import dataclasses
import math
import os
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


def crossing_environment(name, settings, header_path, folder):
    """The variables that sign-off gives a command bench, for one crossing."""
    return {
        "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(NETLIST),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": name,
        "SIGNOFF_PROCESS": settings["process"],
        "SIGNOFF_VDD": f"{settings['vdd']:g}",
        "SIGNOFF_TEMP": f"{settings['temp']:g}",
        "SIGNOFF_SEED": "1",
        "SIGNOFF_RES": settings["res"],
        "SIGNOFF_CAP": settings["cap"],
    }


def run_bench(bench, name, settings, header_path, options):
    """One bench at one crossing in its own folder. Never raises: a failure is kept in the outcome."""
    folder = FOLDER / name / bench["name"]
    start = time.monotonic()
    outcome = Outcome(bench["name"])
    try:
        if "deck" in bench:
            deck = ROOT / bench["deck"]
            body = deck.read_text() + (f"\n.option {options}\n" if options else "")
            setup = spice.Setup(header_path, NETLIST, folder.parent, name, settings["vdd"], settings["temp"])
            _, text, _ = spice.run(setup, body, bench["name"])
        else:
            folder.mkdir(parents=True, exist_ok=True)
            # the ring bench runs its own points in parallel, so it is held to one beside the other slot
            environment = os.environ | crossing_environment(name, settings, header_path, folder) | {"SEVTILE_JOBS": "1"}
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
    options = config["spice"].get("options", "")
    tasks = []
    for crossing in crossings:
        for bench in names:
            shutil.rmtree(FOLDER / crossing / bench, ignore_errors=True)
        header_path = FOLDER / f"{crossing}.spice"
        header_path.parent.mkdir(parents=True, exist_ok=True)
        header_path.write_text(header.header(crossing))
        tasks += [(benches[bench], crossing, header.CROSSINGS[crossing], header_path, options) for bench in names]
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


def document(found, rows, run):
    """The text of doc/crossings.rst."""
    crossings = header.CROSSINGS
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
        "of its two switching benches. A bench that fails or prints no figure is listed as failed, and so is a row whose "
        "figure is missing. The mismatch row of the pump is not run, because it takes 20 fixed-seed samples.",
        "",
        "The crossings are repeated with ``make crossings``, which runs two benches at a time with one ngspice thread each "
        "and writes this file. The headers and run folders are placed under build/crossings.",
        "",
        "Run",
        "---",
        "",
    ]
    text += table(("item", "value"), [
        ("date", run["date"]),
        ("command", f"``{run['command']}``"),
        ("netlists", "schematic netlists of the leaf cells (build/cells.spice), no layout"),
        ("commit", run["commit"]),
        ("wall time", f"{run['minutes']:.1f} minutes"),
    ])
    benches = ", ".join(f"{bench} ({BLOCKS.get(bench, bench)})" for bench in run["benches"])
    text += [f"Benches: {benches}.", ""]
    for name in found:
        settings = crossings[name]
        title = f"{name}: {settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C, passives {settings['res']}"
        lines = verdicts(rows, found[name], settings["temp"])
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
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: all")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/crossings.rst")
    arguments = parser.parse_args(argv)
    crossings = arguments.crossing or list(header.CROSSINGS)
    names = arguments.bench or list(BENCHES)

    # the commit is taken before the run, since the tree may change while it runs
    command = "make crossings" if argv is None and len(sys.argv) == 1 else "scripts/crossings.py " + " ".join(sys.argv[1:] if argv is None else argv)
    record = run_record(command) | {"benches": names}
    start = time.monotonic()
    found, rows = run_all(crossings, names, arguments.jobs)
    minutes = (time.monotonic() - start) / 60
    record["minutes"] = minutes
    found = {name: found[name] for name in header.CROSSINGS if name in found}
    arguments.output.write_text(document(found, rows, record))

    failed = 0
    for name in found:
        for verdict in verdicts(rows, found[name], header.CROSSINGS[name]["temp"]):
            if verdict.failed:
                failed += 1
                print(f"{name}: {verdict.bench} {verdict.row} {verdict.figure} ({verdict.limit}) {verdict.result}")
    print(f"{arguments.output}: {failed} rows missed or benches failed, {minutes:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
