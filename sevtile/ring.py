"""Ring bench: the LDO, ring, clock buffer and divider swept over bands and filter voltages in one ngspice session."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice

DECK = spice.ROOT / "benches/ring.sp"
BANDS = range(16)
WINDOW = (0.45, 1.35)
CURVE = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)
# the pump's output reaches 1.35 V at every corner, the top of its matched window
PUMP_TOP = 1.35
RATIOS = (8, 15)
# VREG tracking is judged at the top of its range in the fastest, a middle and the slowest band
TRACKED = (0, 7, 15)

# run length in ring periods, and the LDO's settling after the ring starts
SETTLE_CYCLES = 4
MEASURE_CYCLES = 5
# two FB edges at N = 8
FLOOR_CYCLES = 2 * 8 - 2
DIVIDER_PERIODS = 3
STEPS_PER_CYCLE = 50
# the divider's TSPC edges must be resolved too, since a coarser step at a slow ring stalls the divider in simulation only
MAX_STEP = 50e-12
SETTLE_TIME = 4e-9
# a run is long enough for a ring at this share of the fit, which reads 1.8 times band 0's frequency at 1.35 V,
# ff, 125 C, where the LDO runs out of headroom
FIT_SHARE = 0.5
# at the bottom of the window the ring starts slowly from its kick and the LDO recovers from the start-up droop
# over tens of ns. In the clean-clone run of commit 94b97a0 every 0.45 V point read within 0.04 % in frequency and
# 0.8 mV in VREG from 50 ns on as at the end of its run, and the ring ran at 0.75 to 1.19 times the fit, so these
# points settle for 50 ns and run for a ring at 0.7 times the fit
LOW_VCTRL = 0.6
LOW_SETTLE_TIME = 50e-9
LOW_FIT_SHARE = 0.7
# a point with fewer clock edges than it measures, or a floor point with fewer than two FB edges, runs again this
# many times as long before it counts as stopped
RERUN_STRETCH = 2.0
PROCESS_SPEED = {"ss": 0.85, "tt": 1.0, "ff": 1.25}
PROCESS_THRESHOLD = {"ss": 0.08, "tt": 0.0, "ff": -0.06}


@dataclass(frozen=True)
class Point:
    band: int
    vctrl: float
    ratio: int = 8
    cycles: int = MEASURE_CYCLES
    divide: bool = False


def expected_mhz(band, vctrl, process="tt", temp=27.0):
    """A rough fit of the ring's tuning, used only to size a run's step and length."""
    threshold = 0.45 + PROCESS_THRESHOLD.get(process, 0.0) + 0.001 * (27 - temp)
    overdrive = max(vctrl + 0.29 - threshold, 0.05)
    speed = PROCESS_SPEED.get(process, 1.0) * (1 + 0.0008 * (27 - temp))
    return speed * 2520 * overdrive ** 1.33 / (1 + 0.39 * band)


def window_points(setup):
    """VCTRL values that the rows need: the window's ends, VMID and the top of the tracking range."""
    vmid = round(setup.vdd / 2, 4)
    top = round(0.68 * setup.vdd + 0.05, 4)
    return vmid, top


def run_length(point, expected, stretch=1.0):
    """Seconds of one point's run: its settling, then its cycles for a ring at the fit's share of expected Hz."""
    low = point.vctrl < LOW_VCTRL
    share = LOW_FIT_SHARE if low else FIT_SHARE
    return (LOW_SETTLE_TIME if low else SETTLE_TIME) + stretch * (SETTLE_CYCLES + point.cycles + 2) / (share * expected)


def control(setup, points, temp, folder, stretch=1.0):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    process = setup.corner[:2]
    for index, point in enumerate(points):
        expected = expected_mhz(point.band, point.vctrl, process, setup.temp if temp is None else temp) * 1e6
        step = min(1 / (STEPS_PER_CYCLE * expected), MAX_STEP)
        stop = run_length(point, expected, stretch)
        bits = [(point.band >> bit) & 1 for bit in range(4)]
        code = [((point.ratio - 8) >> bit) & 1 for bit in range(3)]
        lines += [f"alter vband{bit} dc={value * setup.vdd}" for bit, value in enumerate(bits)]
        lines += [f"alter vp{bit} dc={value * setup.vdd}" for bit, value in enumerate(code)]
        lines += [f"alter vctrl dc={point.vctrl}",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"wrdata {folder / f'point{index:03d}.txt'} v(clk) v(fb) v(vreg) i(vdd)",
                  "destroy all"]
    return "\n".join(lines + [".endc"])


def read_point(path):
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if data.shape[1] != 5 or len(names) != 5:
        raise spice.SimulationError(f"{path} holds no table of time, CLK, FB, VREG and supply current")
    return data.T


def judge(setup, point, path):
    """Figures of one point: freq_mhz is NaN where CLK does not run through the measured cycles."""
    time, clk, fb, vreg, current = read_point(path)
    level = setup.vdd / 2
    clock = measure.crossings(time, clk, level)
    divided = measure.crossings(time, fb, level)
    settle = LOW_SETTLE_TIME if point.vctrl < LOW_VCTRL else SETTLE_TIME
    settled = clock[clock >= settle][SETTLE_CYCLES:]
    figures = {"fb_edges": int(divided.size), "clk_edges": int(clock.size)}
    if settled.size >= point.cycles + 1:
        edges = settled[-(point.cycles + 1):]
        figures["freq_mhz"] = point.cycles / (edges[-1] - edges[0]) / 1e6
        span = (time >= edges[0]) & (time <= edges[-1])
        length = time[span][-1] - time[span][0]
        figures["vreg_v"] = float(np.trapezoid(vreg[span], time[span]) / length)
        figures["power_mw"] = float(-np.trapezoid(current[span], time[span]) / length * setup.vdd * 1e3)
    else:
        figures["freq_mhz"] = math.nan
        figures["vreg_v"] = float(np.mean(vreg[time >= settle]))
    if point.divide:
        figures["division_errors"] = measure.division_errors(clock, divided, point.ratio, DIVIDER_PERIODS)
    return figures


def short(point, figures):
    """A run that may have ended before its point's ring showed what it measures: its cycles, and at a point
    measured over FLOOR_CYCLES the two FB edges that the floor row reads."""
    return not math.isfinite(figures["freq_mhz"]) or (point.cycles == FLOOR_CYCLES and figures["fb_edges"] < 2)


def session(setup, points, temp=None, name="sweep", stretch=1.0):
    """Run the points in one ngspice session, and those whose run was short again in a longer one; {point: figures}."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point*.txt"):
        old.unlink()
    body = DECK.read_text() + "\n" + control(setup, points, temp, folder, stretch)
    spice.run(setup, body, name)
    found = {point: judge(setup, point, folder / f"point{index:03d}.txt") for index, point in enumerate(points)}
    if stretch == 1.0 and (again := [point for point in points if short(point, found[point])]):
        found |= session(setup, again, temp, f"{name}_long", RERUN_STRETCH)
    return found


def sessions(setup, points, temp=None, jobs=None):
    """The points dealt in turn to side-by-side sessions, one ngspice thread each; {point: figures}."""
    jobs = jobs or int(os.environ.get("SEVTILE_JOBS", "2"))
    shares = [points[index::jobs] for index in range(jobs) if points[index::jobs]]
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        runs = [pool.submit(session, setup, share, temp, f"sweep{index}") for index, share in enumerate(shares)]
        return {point: figures for run in runs for point, figures in run.result().items()}


def sweep(setup, bands=BANDS, volts=(WINDOW[0], 0.9, WINDOW[1]), temp=None):
    """{band: [(vctrl, MHz), ...]} and {(band, vctrl): figures}, from one ngspice session."""
    points = [Point(band, volt) for band in bands for volt in volts]
    found = sessions(setup, points, temp)
    table, figures = {}, {}
    for point in points:
        table.setdefault(point.band, []).append((point.vctrl, found[point]["freq_mhz"]))
        figures[(point.band, point.vctrl)] = found[point]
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
    vmid, top = window_points(setup)
    volts = sorted(set(CURVE) | {vmid, top}) if arguments.curve else (WINDOW[0], vmid, top, WINDOW[1])

    # every band over the window, then band 0 at the top of the pump's reach through the divider
    points = [Point(band, volt, cycles=FLOOR_CYCLES if volt == WINDOW[0] else MEASURE_CYCLES) for band in BANDS for volt in volts
              if volt != top or band in TRACKED or arguments.curve]
    checks = [Point(0, PUMP_TOP, ratio, (DIVIDER_PERIODS + 2) * ratio, True) for ratio in RATIOS]
    found = sessions(setup, points + checks)

    table = {}
    for point in points:
        table.setdefault(point.band, []).append((point.vctrl, found[point]["freq_mhz"]))
    write_table(setup.folder / "ring_table.csv", table)
    for band, row in sorted(table.items()):
        print(f"* band {band:2d}: " + "  ".join(f"{volt:.3f} V {mhz:7.1f}" for volt, mhz in row))

    lowest, highest, overlap = measure.coverage(table)
    stopped = [band for band in BANDS if not (math.isfinite(found[Point(band, WINDOW[0], cycles=FLOOR_CYCLES)]["freq_mhz"])
                                              and found[Point(band, WINDOW[0], cycles=FLOOR_CYCLES)]["fb_edges"] >= 2)]
    fast, slow = measure.band_centring({band: found[Point(band, vmid)]["freq_mhz"] for band in BANDS})
    tracking = []
    for band in TRACKED:
        pairs = [(point.vctrl, found[point]["vreg_v"]) for point in points if point.band == band]
        tracking.append(measure.tracking_error(pairs, vmid, top))
    errors = {check.ratio: found[check]["division_errors"] for check in checks}
    falling = [band for band, row in table.items() if any(b[1] <= a[1] for a, b in zip(row, row[1:]))]

    print(f"* VMID {vmid} V, tracking up to {top} V, divider checked in band 0 at VCTRL {PUMP_TOP} V")
    for check in checks:
        print(f"* divide by {check.ratio}: {found[check]['freq_mhz']:.1f} MHz, {errors[check.ratio]} wrong periods")
    if stopped:
        print(f"* bands with no CLK or FB at {WINDOW[0]} V: {stopped}")
    print(f"lowest_mhz = {lowest:.3f}")
    print(f"highest_mhz = {highest:.3f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"floor_stopped_bands = {len(stopped)}")
    print(f"centring_fast_steps = {fast:.3f}")
    print(f"centring_slow_steps = {slow:.3f}")
    print(f"centring_steps = {min(fast, slow):.3f}")
    print(f"tracking_mv = {1e3 * max(error for error, _ in tracking):.2f}")
    print(f"vos_v = {tracking[0][1]:.4f}")
    print(f"divider_errors = {sum(errors.values())}")
    print(f"divider_mhz = {max(found[check]['freq_mhz'] for check in checks):.1f}")
    print(f"band0_vmid_mhz = {found[Point(0, vmid)]['freq_mhz']:.1f}")
    print(f"band15_vmid_mhz = {found[Point(15, vmid)]['freq_mhz']:.1f}")
    print(f"falling_bands = {len(falling)}")
    if falling:
        print(f"* bands whose frequency does not rise with VCTRL: {falling}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
