"""Logic bench: sevtile_ctrl in Icarus with its loops closed around the model, run through cocotb."""

import json
import os
import sys
import time
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
SOURCES = [ROOT / "rtl" / "sevtile_ctrl.sv"]
UNKNOWN_CASE = "unknown_outputs"


def read_results(path):
    """Case records of one run; a line that does not parse is an error, never a pass."""
    if not path.exists():
        raise RuntimeError(f"{path} was not written, so no case ran")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError as error:
            raise RuntimeError(f"{path} line {number} does not parse: {error}") from error
    return records


def summarise(records, expected):
    """Failed checks and unknown outputs of the run, with a line for each case."""
    lines = []
    failures = 0
    listed = 0
    unknown = None
    seen = set()
    for record in records:
        if record.get("case") == UNKNOWN_CASE:
            unknown = int(record["unknown_outputs"])
            lines.append(f"unknown outputs after reset: {unknown} ({', '.join(record['names']) or 'none'})")
            continue
        seen.add(record["case"])
        if not record.get("checks"):
            raise RuntimeError(f"case {record['case']} ran no check")
        missed = [check for check in record["checks"] if not check["passed"] and not check["listed"]]
        known = [check for check in record["checks"] if not check["passed"] and check["listed"]]
        failures += len(missed)
        listed += len(known)
        lines.append(f"{record['case']}: {'pass' if not missed else 'MISS'}, "
                     f"{len(record['checks']) - len(missed) - len(known)} of {len(record['checks'])} checks")
        for check in record["checks"]:
            mark = "ok  " if check["passed"] else "listed miss" if check["listed"] else "MISS"
            lines.append(f"  {mark} {check['check']}: {check['detail']}")
    absent = sorted(set(expected) - seen)
    if absent:
        raise RuntimeError(f"cases that left no record: {', '.join(absent)}")
    if unknown is None:
        raise RuntimeError("the reset case left no count of unknown outputs")
    lines.append(f"listed misses, which do not gate: {listed}")
    return failures, unknown, lines


def case_names():
    names = []
    lines = (CASES / "ctrl_cases.py").read_text().splitlines()
    for previous, line in zip(lines, lines[1:]):
        if previous.strip() == "@case" and line.startswith("async def "):
            names.append(line.split()[2].split("(")[0])
    return names


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    started = time.time()

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="sevtile_ctrl", build_dir=work / "sim", always=True,
                 timescale=("1ps", "1ps"), log_file=work / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), str(CASES), os.environ.get("PYTHONPATH")]))
    runner.test(test_module="ctrl_cases", hdl_toplevel="sevtile_ctrl", build_dir=work / "sim", test_dir=CASES,
                seed=1, timescale=("1ps", "1ps"), log_file=work / "sim.log", results_xml=str(work / "results.xml"),
                extra_env={"LOGIC_RESULTS": str(results), "SEVTILE_ROOT": str(ROOT), "PYTHONPATH": python_path})

    failures, unknown, lines = summarise(read_results(results), case_names())
    print("\n".join(lines))
    print(f"simulated in {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        sys.exit(1)
