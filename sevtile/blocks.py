"""Block benches at one corner, and the model parameters fitted to them."""

import argparse
import dataclasses
import importlib.util
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, ring, spice

BENCHES = spice.ROOT / "benches"
# every band is measured at VMID, and three of them give the shape in VCTRL
SHAPE_BANDS = (0, 7, 15)
SHAPE_VOLTS = (0.45, 0.75, 1.05, 1.35)
PUMP_VOLTS = 0.90


def pump(setup):
    figures, _, _ = spice.run(setup, (BENCHES / "pump.sp").read_text(), "pump",
                              expect=("icp_ua", "mismatch_pct", "source_ua_090", "sink_ua_090"))
    return {"icp": figures["icp_ua"] * 1e-6, "mismatch": (figures["source_ua_090"] - figures["sink_ua_090"]) * 1e-6}


# the model takes tau_reset alone from the PFD bench, so its copy of the deck ends before the phase-window flag's
# runs, which bench pfd itself still makes
FLAG_RUNS = "* the flag runs use"
# the bench's measured pass holds a 2 ps step for its skew; tau_reset reads the same within 0.2 % at 10 ps
# (0.41063 against 0.41116 ns at tt, 0.46851 against 0.46890 ns at ss, 0.35443 against 0.35459 ns at ff,
# ngspice on the copies of the deck in the model bench's folders of a sign-off run) in 40 to 70 % of the time
MEASURED_STEP = "alterparam max_step = 2p"
RESET_STEP = "alterparam max_step = 10p"


def pfd_reset_deck(text):
    """benches/pfd.sp up to its flag runs, closed after the printed skew and reset figures, with the measured
    pass at the coarser step that tau_reset needs."""
    head, found, _ = text.partition(FLAG_RUNS)
    if not found or "tau_reset_ns" not in head:
        raise spice.SimulationError("benches/pfd.sp has no reset figures before its flag runs")
    if head.count(MEASURED_STEP) != 1:
        raise spice.SimulationError(f"benches/pfd.sp has no single '{MEASURED_STEP}' before its flag runs")
    return head.replace(MEASURED_STEP, RESET_STEP) + ".endc\n.end\n"


def pfd(setup):
    deck = pfd_reset_deck((BENCHES / "pfd.sp").read_text())
    figures, _, _ = spice.run(setup, deck, "pfd", expect=("tau_reset_ns",))
    return {"tau_reset": figures["tau_reset_ns"] * 1e-9}


def ldo(setup):
    """The LDO's pole and V_OS at VMID (VDD/2) under the ring's mean current."""
    figures, _, _ = spice.run(setup, (BENCHES / "ldo.sp").read_text(), "ldo", expect=("ldo_pole_hz", "vos_v"))
    return {"ldo_pole_hz": figures["ldo_pole_hz"], "vos": figures["vos_v"]}


def filter_values(setup):
    """R1, C1 and C2 from the filter's admittance at the drive frequency, and the window's trip points."""
    names = ("vmid_v", "vhi_v", "vlo_v", "drive_re", "drive_im", "node_re", "node_im", "drive_hz")
    figures, _, _ = spice.run(setup, (BENCHES / "filter_values.sp").read_text(), "filter_values", expect=names)
    return fit_filter(figures) | {"vmid": figures["vmid_v"], "vhi": figures["vhi_v"], "vlo": figures["vlo_v"]}


def fit_filter(figures):
    """With VCTRL driven by 1 V: I = jw (C2 + C1 V1) and 1 - V1 = jw R1 C1 V1."""
    omega = 2 * math.pi * figures["drive_hz"]
    current = complex(figures["drive_re"], figures["drive_im"])
    node = complex(figures["node_re"], figures["node_im"])
    if omega <= 0 or node == 0:
        raise spice.SimulationError("the filter drive gives no admittance to fit")
    charge = current / (1j * omega)
    c1 = charge.imag / node.imag
    c2 = charge.real - c1 * node.real
    r1 = ((1 - node) / (1j * omega * node)).real / c1
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise spice.SimulationError(f"the filter fit gives R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return {"r1": r1, "c1": c1, "c2": c2}


def ring_curve(setup, vmid, temp):
    """{band: (volts, Hz)} at one temperature: every band at VMID, and the shape in VCTRL taken from bands 0, 7
    and 15, all in one sweep dealt to the ring bench's side-by-side sessions."""
    middle = round(vmid, 3)
    volts = tuple(sorted({middle, *SHAPE_VOLTS}))
    points = [ring.Point(band, middle) for band in model.BANDS]
    points += [ring.Point(band, volt) for band in SHAPE_BANDS for volt in volts if volt != middle]
    found = ring.sessions(dataclasses.replace(setup, folder=setup.folder / f"ring_{temp:g}"), points, temp)
    table = {band: [(middle, found[ring.Point(band, middle)]["freq_mhz"])] for band in model.BANDS}
    shapes = {band: [(volt, found[ring.Point(band, volt)]["freq_mhz"]) for volt in volts if volt != middle]
              for band in SHAPE_BANDS}
    return shape_bands(table, shapes, volts, middle)


def shape_bands(middle, shapes, volts, vmid):
    """Each band's frequency at VMID times a VCTRL shape taken between the nearest measured bands by their delay at VMID."""
    centre = {}
    for band, points in middle.items():
        centre[band] = dict(points)[vmid] * 1e6
        if not math.isfinite(centre[band]):
            raise spice.SimulationError(f"band {band} does not run at VMID")
    shape = {}
    for band in SHAPE_BANDS:
        points = dict(shapes[band]) | {vmid: centre[band] / 1e6}
        shape[band] = np.array([points[v] for v in volts]) * 1e6 / centre[band]
    curves = {}
    for band in sorted(middle):
        upper = min(b for b in SHAPE_BANDS if b >= band)
        lower = max(b for b in SHAPE_BANDS if b <= band)
        delay = [1 / centre[b] for b in (lower, band, upper)]
        share = 0.0 if upper == lower else (delay[1] - delay[0]) / (delay[2] - delay[0])
        # a point where either measured band stops is taken as stopped, since NaN carries through
        curves[band] = (np.array(volts), centre[band] * ((1 - share) * shape[lower] + share * shape[upper]))
    return curves


def measure(setup, temps=None):
    """The corner's fitted parameters, with the ring at temps (both ends and the corner's own temperature unless
    given). Every bench runs beside the others, one ngspice thread each, so the PFD bench sets the time."""
    # the corner's own temperature is measured too, since the ring's frequency is not linear in temperature
    temps = tuple(sorted({*model.TEMPERATURES, float(setup.temp)})) if temps is None else tuple(sorted(temps))
    found = filter_values(setup)

    with ThreadPoolExecutor(3 + len(temps)) as pool:
        blocks = [pool.submit(block, setup) for block in (pfd, ldo, pump)]
        rings = {temp: pool.submit(ring_curve, setup, found["vmid"], temp) for temp in temps}
        for future in blocks:
            found |= future.result()
        curves = {temp: future.result() for temp, future in rings.items()}
    return model.Parameters(curves=curves, vdd=setup.vdd, corner=setup.corner, temp=setup.temp, **found)


def bench(setup):
    """Bench model: the block benches, the fitted parameters and the model's rows."""
    started = time.time()
    parameters = measure(setup)
    parameters.to_json(setup.folder / "parameters.json",
                       generator=f"bench model (python3 -m sevtile.loop --model) at corner {setup.corner}, copied by make model-case")
    measured = time.time() - started
    figures, notes = model.report(parameters)

    # jitter only once the noise estimate exists
    if importlib.util.find_spec("sevtile.noise") is not None:
        from . import noise
        # a ratio whose band search fails never closes its loop, so it has no jitter to give
        loops = {}
        for ratio in (8, 15):
            try:
                loops[ratio] = model.loop_model(parameters, ratio, parameters.temp)
            except model.ModelError as error:
                notes.append(f"no jitter estimate at N = {ratio}: {error}")
        for ratio, found in noise.jitter(setup, loops, ratios=tuple(loops)).items():
            figures[f"jitter_n{ratio}_ps"] = found["total_ps"]
            notes += [f"jitter at N = {ratio} from {name}: {value:.2f} ps" for name, value in found["by_source"].items()]

    print(f"* corner {setup.corner}, {setup.vdd} V, {setup.temp} C; I_CP {parameters.icp * 1e6:.2f} uA, "
          f"mismatch {parameters.mismatch * 1e6:+.3f} uA, tau_reset {parameters.tau_reset * 1e9:.3f} ns")
    print(f"* R1 {parameters.r1 / 1e3:.3f} kohm, C1 {parameters.c1 * 1e12:.2f} pF, C2 {parameters.c2 * 1e12:.3f} pF, "
          f"LDO pole {parameters.ldo_pole_hz / 1e6:.1f} MHz, V_OS {parameters.vos * 1e3:.0f} mV, "
          f"VLO {parameters.vlo:.3f} V, VMID {parameters.vmid:.3f} V, VHI {parameters.vhi:.3f} V")
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_wall_s = {measured:.1f}")
    print(f"model_wall_s = {time.time() - started - measured:.1f}")
    # a row that the loop cannot give (no lock) is left unprinted and its note says why, while the others stand
    return 0 if "calibration_failures" in figures else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the blocks at the corner and write the fitted model parameters.")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    setup = spice.Setup.from_environment(Path("build/blocks"))
    parameters = measure(setup)
    parameters.to_json(arguments.output, generator=f"make model-case: python3 -m sevtile.blocks at corner {setup.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
