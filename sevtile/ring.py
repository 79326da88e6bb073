"""Ring bench: the LDO, ring and clock buffer swept over every band and the filter-voltage window."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, spice

DECK = spice.ROOT / "benches/ring.sp"
BANDS = range(16)
EDGES = (0.45, 0.75, 1.35)
CURVE = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)


def workers():
    return max(1, int(os.environ.get("SEVTILE_JOBS", "2")))


def point(setup, band, volts):
    """The bench's figures at one band and voltage; freq_mhz is NaN where the clock never reaches CLK."""
    figures, text, _ = spice.run(setup, DECK.read_text(), f"band{band:02d}_{volts:.3f}", {"band": band, "vctrl": volts})
    if "freq_mhz" not in figures:
        if not spice.failed_measures(text) & {"start", "stop", "freq_mhz"}:
            raise spice.SimulationError(f"band {band} at {volts} V printed no frequency")
        figures["freq_mhz"] = math.nan
    return figures


def sweep(setup, bands=BANDS, volts=EDGES):
    """{band: [(vctrl, MHz), ...]} and {(band, vctrl): figures}."""
    grid = [(band, volt) for band in bands for volt in volts]
    with ThreadPoolExecutor(workers()) as pool:
        results = list(pool.map(lambda pair: point(setup, *pair), grid))
    table, figures = {}, {}
    for (band, volt), found in zip(grid, results):
        table.setdefault(band, []).append((volt, found["freq_mhz"]))
        figures[(band, volt)] = found
    return table, figures


def write_table(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "freq_mhz"])
        for band, points in sorted(table.items()):
            for volt, mhz in points:
                writer.writerow([band, f"{volt:.3f}", f"{mhz:.2f}"])


def read_table(path):
    table = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            table.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["freq_mhz"])))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", action="store_true", help="seven voltages a band, for the tuning-curve plot")
    arguments = parser.parse_args(argv)
    setup = spice.Setup.from_environment(Path("build/ring"))
    table, _ = sweep(setup, volts=CURVE if arguments.curve else EDGES)
    write_table(setup.folder / "ring_table.csv", table)
    for band, points in sorted(table.items()):
        print(f"* band {band:2d}: " + "  ".join(f"{volt:.2f} V {mhz:7.1f}" for volt, mhz in points))
    print("* nan: no clock at CLK, the ring runs in weak inversion there")

    # tuning must rise with VCTRL in every band
    falling = [band for band, points in table.items() if any(b[1] <= a[1] for a, b in zip(points, points[1:]))]
    lowest, highest, overlap = measure.coverage(table)
    print(f"clock_floor_v = {measure.clock_floor(table):.3f}")
    print(f"lowest_mhz = {lowest:.3f}")
    print(f"highest_mhz = {highest:.3f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"falling_bands = {len(falling)}")
    if falling:
        print(f"* bands whose frequency does not rise with VCTRL: {falling}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
