"""Band drift bench: the ring's frequency drift at a fixed VCTRL after a change of band and after the change
back, in one run."""

import math
import sys
from pathlib import Path

import numpy as np

from . import measure, ring, spice

DECK = spice.ROOT / "benches/band_drift.sp"
CHANGES = {"up": (7, 8), "down": (8, 7)}
# each change is judged over this span after it
JUDGED = (0.3e-6, 2.0e-6)
# one run: the ring runs in band 7 until the first change, then in band 8 for 2.02 us until the second, back to 7
CHANGE_TIMES = {"up": 1.1e-6, "down": 1.1e-6 + JUDGED[1] + 20e-9}
STOP = CHANGE_TIMES["down"] + JUDGED[1] + 20e-9
# the same line through the 0.7 us before each change shows the drift that no band change causes
BEFORE = 0.7e-6
# the plates' time constant is read from their cycle means over the first part of the span
PLATE_SPAN = 0.3e-6
STEPS_PER_CYCLE = 50
# the tuning fit reads up to a quarter low at VMID, so the step is sized for half as much again
FIT_MARGIN = 1.5
PLATES = tuple(f"c{stage}{bit}" for stage in (1, 2, 3) for bit in range(4))


def parameters(vdd, process="tt", temp=27.0):
    start, end = CHANGES["up"]
    if CHANGES["down"] != (end, start):
        raise spice.SimulationError("the second change must return to the first band")
    values = {f"band{bit}": (start >> bit) & 1 for bit in range(4)}
    values |= {f"next{bit}": (end >> bit) & 1 for bit in range(4)}
    fastest = FIT_MARGIN * max(ring.expected_mhz(band, vdd / 2, process, temp) for band in (start, end)) * 1e6
    return values | {"vmid": f"{vdd / 2:.4f}", "tchange": f"{CHANGE_TIMES['up']:.4e}",
                     "tback": f"{CHANGE_TIMES['down']:.4e}", "tstop": f"{STOP:.4e}",
                     "tmax": f"{1 / (STEPS_PER_CYCLE * fastest):.4e}"}


def read_run(path):
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = [name.lower() for name in stream.readline().split()]
        data = np.loadtxt(stream, ndmin=2)
    wanted = ["time", "v(clk)", "v(vreg)"] + [f"v(xring.{plate})" for plate in PLATES]
    if names != wanted or data.shape[1] != len(names):
        raise spice.SimulationError(f"{path} holds no table of {', '.join(wanted)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def released(start, end):
    """Plates whose switch opens at the change: off in the new band, on in the old."""
    return [plate for plate in PLATES if (start >> int(plate[-1])) & 1 and not (end >> int(plate[-1])) & 1]


def judge(waves, start, end, vdd, change):
    """Figures of one change at time change: the drift per us, and the released plates' lowest point and time
    constant."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(clk)"], vdd / 2)
    drift = measure.drift_per_us(edges, change + JUDGED[0], change + JUDGED[1])
    after = (time >= change + JUDGED[0]) & (time <= change + JUDGED[1])
    opened = released(start, end)
    if not opened:
        raise spice.SimulationError(f"no plate opens from band {start} to {end}")
    low = min(float(waves[f"v(xring.{plate})"][after].min()) for plate in opened)
    taus = [measure.settling_constant(time, waves[f"v(xring.{plate})"], edges, change, change + PLATE_SPAN)
            for plate in opened]
    judged = edges[(edges >= change + JUDGED[0]) & (edges <= change + JUDGED[1])]
    before = measure.drift_per_us(edges, change - BEFORE, change - 10e-9)
    return {"drift_ppm_per_us": drift * 1e6, "drift_before_ppm_per_us": before * 1e6, "plate_low_v": low, "plate_tau_ns": max(taus) * 1e9,
            "freq_mhz": (judged.size - 1) / (judged[-1] - judged[0]) / 1e6}


def main():
    setup = spice.Setup.from_environment(Path("build/drift"))
    spice.run(setup, DECK.read_text(), "drift", parameters(setup.vdd, setup.corner[:2], setup.temp))
    waves = read_run(setup.folder / "drift" / "drift.txt")
    found = {name: judge(waves, *bands, setup.vdd, CHANGE_TIMES[name]) for name, bands in CHANGES.items()}

    for name, (start, end) in CHANGES.items():
        figures = found[name]
        print(f"* band {start} to {end} at {CHANGE_TIMES[name] * 1e6:.2f} us: {figures['freq_mhz']:.2f} MHz, "
              f"{figures['drift_ppm_per_us']:+.3f} ppm/us, opened plates' low {figures['plate_low_v']:.3f} V, "
              f"time constant {figures['plate_tau_ns']:.1f} ns")
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.6g}")
    print(f"drift_ppm_per_us = {max(abs(figures['drift_ppm_per_us']) for figures in found.values()):.4g}")
    print(f"plate_low_v = {min(figures['plate_low_v'] for figures in found.values()):.4f}")
    print(f"plate_tau_ns = {max(figures['plate_tau_ns'] for figures in found.values()):.3f}")
    return 0 if all(math.isfinite(value) for figures in found.values() for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
