"""Loop bench: block benches at the corner, then the whole transistor loop locked from its preset state at N = 15."""

import argparse
import json
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, measure, ring, spice

REF_HZ = 62.5e6
PERIOD = 1 / REF_HZ
RATIO = 15
TARGET_MHZ = RATIO * REF_HZ / 1e6
LOCK_BOUND = 50e-12
LOCK_CYCLES = 32
PUMP_POINTS = (0.45, 0.60, 0.75, 0.90, 1.05, 1.20, 1.35)
PHASE_ERROR = 1e-9
# the clock stops below about 0.6 V, far from any band's 937.5 MHz point
OPERATING_CURVE = (0.75, 0.9, 1.05, 1.2, 1.35)
START = 60e-9
STOP = 2.5e-6


def bench(name):
    return (spice.ROOT / "benches" / name).read_text()


def pump_figures(setup):
    names = [f"{kind}_ua_{round(volt * 100):03d}" for volt in PUMP_POINTS for kind in ("source", "sink")]
    figures, _, _ = spice.run(setup, bench("pump.sp"), "pump", expect=("icp_ua", "mismatch_pct", *names))
    return figures


def pfd_figures(setup):
    figures, _, _ = spice.run(setup, bench("pfd.sp"), "pfd", expect=("tau_reset_ns", "skew_ps"))
    return figures


def operating_point(setup):
    """Band and VCTRL for the target frequency, nearest the middle of the window, from the ring bench."""
    centre = setup.vdd / 2
    table, _ = ring.sweep(setup, volts=(centre,))
    nearest = sorted(table, key=lambda band: abs(table[band][0][1] - TARGET_MHZ))[:2]
    curves, _ = ring.sweep(setup, bands=nearest, volts=OPERATING_CURVE)
    ring.write_table(setup.folder / "ring_curves.csv", curves)
    return measure.operating_point(curves, TARGET_MHZ, centre)


def loop_parameters(band, vinit, tref, stop, closed=True):
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    bits |= {f"p{bit}": ((RATIO - 8) >> bit) & 1 for bit in range(3)}
    enable = START if closed else 2 * stop
    return bits | {"vinit": f"{vinit:.4f}", "tref": f"{tref:.4e}", "ten": f"{enable:.4e}", "tstop": f"{stop:.4e}"}


def read_waveforms(path):
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream)
    if data.ndim != 2 or data.shape[1] != len(names) or len(names) < 7:
        raise spice.SimulationError(f"{path} holds no waveform table")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, key):
    found = [name for name in waves if key in name.lower()]
    if len(found) != 1:
        raise spice.SimulationError(f"no single column {key} among {list(waves)}")
    return waves[found[0]]


def reference_delay(setup, band, vinit):
    """A short run with the PFD held off gives the feedback edges, so that the reference can start about 1 ns ahead."""
    _, _, cpu = spice.run(setup, bench("loop.sp"), "lock_prerun", loop_parameters(band, vinit, 0.0, START + 40e-9, closed=False))
    waves = read_waveforms(setup.folder / "lock_prerun/loop.txt")
    edges = measure.crossings(waves["time"], column(waves, "fbpfd"), setup.vdd / 2)
    edges = edges[edges > START]
    if edges.size == 0:
        raise spice.SimulationError("the divider gave no feedback edge before the loop was closed")
    return (edges[0] - PHASE_ERROR) % PERIOD, cpu


def lock(setup, band, vinit, tref):
    started = clock.time()
    _, _, cpu = spice.run(setup, bench("loop.sp"), "lock", loop_parameters(band, vinit, tref, STOP))
    waves = read_waveforms(setup.folder / "lock/loop.txt")
    return waves, cpu, clock.time() - started


def judge(setup, waves, pump, pfd, gain_mhz_per_volt):
    time, threshold = waves["time"], setup.vdd / 2
    reference = measure.crossings(time, column(waves, "(ref)"), threshold)
    feedback = measure.crossings(time, column(waves, "fbpfd"), threshold)
    edges, offsets = measure.edge_offsets(reference[reference > START], feedback, PERIOD)
    tail_start = time[-1] - LOCK_CYCLES * PERIOD
    vctrl = column(waves, "vctrl")
    held = vctrl[time >= tail_start]
    locked, mean, spread = measure.lock_state(edges, offsets, PERIOD, LOCK_BOUND, LOCK_CYCLES, (held.min(), held.max()))

    # pump mismatch at the locked voltage
    volts = float(np.mean(held))
    source = measure.interpolate(PUMP_POINTS, [pump[f"source_ua_{round(v * 100):03d}"] for v in PUMP_POINTS], volts)
    sink = measure.interpolate(PUMP_POINTS, [pump[f"sink_ua_{round(v * 100):03d}"] for v in PUMP_POINTS], volts)
    predicted = measure.tau_mis(source, sink, pfd["tau_reset_ns"] * 1e-9)

    ripple = measure.tone(time, vctrl, REF_HZ, LOCK_CYCLES)
    ripple_vreg = measure.tone(time, column(waves, "vreg"), REF_HZ, LOCK_CYCLES)
    supply = column(waves, "v(vdd)")
    power = measure.mean_power(time, supply, -column(waves, "i(vdd)"), tail_start, time[-1])
    settled = next((float(edge) for edge, offset in zip(edges[::-1], offsets[::-1]) if abs(offset) > LOCK_BOUND), START)
    return {
        "locked": int(locked),
        "static_phase_error_ps": abs(mean) * 1e12,
        "phase_error_ps": mean * 1e12,
        "predicted_phase_error_ps": predicted * 1e12,
        "phase_error_gap_ps": abs(mean - predicted) * 1e12,
        "offset_spread_ps": spread * 1e12,
        "vctrl_locked_v": volts,
        "ripple_vctrl_mv": ripple * 1e3,
        "ripple_vreg_mv": ripple_vreg * 1e3,
        "spur_dbc": measure.spur_dbc(ripple, gain_mhz_per_volt * 1e6, REF_HZ),
        "power_mw": power * 1e3,
        "lock_time_ns": (settled - START) * 1e9,
        "source_ua": source,
        "sink_ua": sink,
    }, (edges, offsets)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="block benches and the model's rows only, no whole-loop deck")
    arguments = parser.parse_args(argv)
    if arguments.model:
        return blocks.bench(spice.Setup.from_environment(Path("build/model")))
    setup = spice.Setup.from_environment(Path("build/loop"))
    with ThreadPoolExecutor(2) as pool:
        pump_job = pool.submit(pump_figures, setup)
        pfd_job = pool.submit(pfd_figures, setup)
        band, vinit, gain = operating_point(setup)
        pump, pfd = pump_job.result(), pfd_job.result()
    tref, cpu_prerun = reference_delay(setup, band, vinit)
    waves, cpu, wall = lock(setup, band, vinit, tref)
    figures, (edges, offsets) = judge(setup, waves, pump, pfd, gain)
    np.savetxt(setup.folder / "offsets.txt", np.column_stack([edges, offsets]), header="reference_edge_s offset_s")

    print(f"* corner {setup.corner}, {setup.vdd} V, {setup.temp} C; band {band}, preset VCTRL {vinit:.4f} V, "
          f"gain {gain:.1f} MHz/V, reference starts at {tref * 1e9:.3f} ns")
    print(f"icp_ua = {pump['icp_ua']:.4f}")
    print(f"tau_reset_ns = {pfd['tau_reset_ns']:.4f}")
    print(f"pfd_skew_ps = {pfd['skew_ps']:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vinit:.4f}")
    print(f"kvco_mhz_per_v = {gain:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"sim_ns = {(STOP) * 1e9:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"prerun_cpu_s = {cpu_prerun:.1f}")
    print(f"wall_s = {wall:.1f}")
    (setup.folder / "loop_figures.json").write_text(json.dumps(
        figures | {"band": band, "vinit": vinit, "gain_mhz_per_v": gain, "tref_s": tref, "cpu_s": cpu,
                   "corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp}, indent=1))
    return 0 if math.isfinite(figures["static_phase_error_ps"]) or not figures["locked"] else 1


if __name__ == "__main__":
    sys.exit(main())
