#!/usr/bin/env python3
"""Wall time of each bench run of a sign-off folder, from the first and last file written in its run folder."""

import argparse
import sys
from pathlib import Path


def run_times(spec_folder):
    """{(bench, run): seconds} for every run folder under spec/BENCH/RUN."""
    times = {}
    for run in sorted(Path(spec_folder).glob("*/*")):
        if not run.is_dir():
            continue
        stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
        if not stamps:
            raise ValueError(f"{run} holds no file, so its time is unknown")
        times[(run.parent.name, run.name)] = max(stamps) - min(stamps)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff, holding one folder a configuration")
    arguments = parser.parse_args(argv)
    specs = sorted(path for path in arguments.folder.glob("*/spec") if path.is_dir())
    if not specs:
        print(f"no sign-off run under {arguments.folder}", file=sys.stderr)
        return 1
    for spec in specs:
        times = run_times(spec)
        if not times:
            print(f"{spec}: no bench run", file=sys.stderr)
            return 1
        longest = {}
        for (bench, run), seconds in times.items():
            if seconds >= longest.get(bench, ("", -1.0))[1]:
                longest[bench] = (run, seconds)
        for bench, (run, seconds) in sorted(longest.items(), key=lambda item: -item[1][1]):
            count = sum(1 for key in times if key[0] == bench)
            print(f"{spec.parent.name:10s} {bench:10s} {count:3d} runs, longest {seconds / 60:6.1f} min ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
