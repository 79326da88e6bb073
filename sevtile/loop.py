"""Loop bench: the block benches and the model at the corner, then the whole transistor loop at N = 15."""

import argparse
import json
import math
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import blocks, decks, measure, model, spice

RATIO = 15
PUMP_POINTS = (0.45, 0.60, 0.75, 0.90, 1.05, 1.20, 1.35)
# the deck is judged once the model's offset from a 1 ns start stays this close to its final value, because
# the offset's slow tail from the filter zero must not spread the judged cycles
SETTLE_BOUND = 5e-12
MODEL_CYCLES = 256


def pump_currents(setup):
    """Source and sink currents against VCTRL from the pump bench that blocks.measure ran in this folder."""
    log = setup.folder / "pump/run.log"
    if not log.exists():
        raise spice.SimulationError(f"{log} is missing, so the pump bench did not run")
    figures = spice.values(log.read_text())
    names = [f"{kind}_ua_{round(volts * 100):03d}" for volts in PUMP_POINTS for kind in ("source", "sink")]
    if missing := [name for name in names if name not in figures]:
        raise spice.SimulationError(f"the pump bench printed no {', '.join(missing)}")
    return ([figures[f"source_ua_{round(volts * 100):03d}"] * 1e-6 for volts in PUMP_POINTS],
            [figures[f"sink_ua_{round(volts * 100):03d}"] * 1e-6 for volts in PUMP_POINTS])


def settle_cycles(parameters, temp):
    """Reference cycles until the model's offset after a 1 ns start stays within SETTLE_BOUND."""
    times, offsets = model.phase_step(parameters, RATIO, temp, decks.PHASE_ERROR, cycles=MODEL_CYCLES)
    outside = np.flatnonzero(np.abs(offsets) > SETTLE_BOUND)
    if outside.size and outside[-1] == offsets.size - 1:
        raise model.ModelError(f"the model does not settle within {MODEL_CYCLES} cycles")
    return int(outside[-1] + 1) if outside.size else 0


def step_response(parameters, temp):
    """The model's FB-minus-REF offset t seconds after a reference delay of size seconds."""
    times, offsets = model.phase_step(parameters, RATIO, temp, decks.STEP_SIZE, cycles=decks.STEP_CYCLES + 2)

    def offset(t, size):
        return np.interp(t, times, offsets) * size / decks.STEP_SIZE
    return offset


def offset_parts(figures, current):
    """The locked offset (phase_error_ps, FB minus REF at the PFD's pins over the judged cycles) in three parts,
    each signed as that offset, so that they add up to it.

    offset_pump_ps is the lead at the pump's own inputs, DN rise minus UP rise at their 50 % points, at which the
    pump would deliver no net charge in the loop: the lead measured there less the pump's net output charge per
    reference cycle over I_CP. It is the pump's own charge per pulse pair with the PFD's edges and the loop's
    VCTRL, as time, and the loop's counterpart of bench charge's figure. offset_skew_ps is REF pin to UP rise
    minus FB pin to DN rise, the PFD's own skew with the divider's FB edge. offset_rest_ps is what is left, the
    net charge per cycle that the pump does deliver, as time over I_CP: the charge that the rest of VCTRL takes
    (leakage, and C1 still moving where the loop has not settled). The charge comes from the current through
    the pump's OUT pin, and I_CP is the mean of the pump bench's source and sink currents at the locked VCTRL.
    pump_own_charge_fc is the pump's net charge per cycle less I_CP times the lead, the charge beyond an ideal
    pump's at the same lead."""
    parts = measure.offset_parts(figures["phase_error_ps"] * 1e-12, figures["pump_lead_ps"] * 1e-12,
                                 figures["pin_skew_ps"] * 1e-12, figures["pump_net_charge_fc"] * 1e-15, current)
    own = figures["pump_net_charge_fc"] * 1e-15 - current * figures["pump_lead_ps"] * 1e-12
    return {f"offset_{name}_ps": value * 1e12 for name, value in parts.items()} | {
        "icp_locked_ua": current * 1e6, "pump_own_charge_fc": own * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="block benches and the model's rows only, no whole-loop deck")
    arguments = parser.parse_args(argv)
    if arguments.model:
        return blocks.bench(spice.Setup.from_environment(Path("build/model")))

    setup = spice.Setup.from_environment(Path("build/loop"))
    started = clock.time()
    # the deck runs at the corner's own temperature only, so the ring is swept there alone
    parameters = blocks.measure(setup, temps=(float(setup.temp),))
    parameters.to_json(setup.folder / "parameters.json")
    temp = parameters.temp
    band, vctrl, vc1, vreg = model.lock_point(parameters, RATIO, temp)
    gain = parameters.kvco(band, vctrl, temp)
    cycles = settle_cycles(parameters, temp)
    blocks_wall = clock.time() - started

    figures = decks.run(setup, RATIO, (band, vctrl, vc1, vreg), cycles, step_response(parameters, temp), gain)

    # pump mismatch at the locked voltage against the measured static phase error
    sources, sinks = pump_currents(setup)
    held = figures["vctrl_locked_v"]
    source = measure.interpolate(PUMP_POINTS, sources, held)
    sink = measure.interpolate(PUMP_POINTS, sinks, held)
    predicted = measure.tau_mis(source, sink, parameters.tau_reset)
    figures |= {
        "predicted_phase_error_ps": predicted * 1e12,
        "phase_error_gap_ps": abs(figures["phase_error_ps"] * 1e-12 - predicted) * 1e12,
        "source_ua": source * 1e6,
        "sink_ua": sink * 1e6,
    }
    if "pump_net_charge_fc" in figures:
        figures |= offset_parts(figures, (source + sink) / 2)

    print(f"* corner {setup.corner}, {setup.vdd} V, {temp:g} C; model lock point band {band}, VCTRL {vctrl:.4f} V, "
          f"VREG {vreg:.4f} V, K_VCO {gain / 1e6:.1f} MHz/V; deck judged after {cycles} cycles")
    print(f"preset_band = {band}")
    print(f"model_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_wall_s = {blocks_wall:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")
    (setup.folder / "loop_figures.json").write_text(json.dumps(
        figures | {"band": band, "vctrl": vctrl, "kvco_hz_per_v": gain, "corner": setup.corner, "vdd": setup.vdd,
                   "temp": temp}, indent=1))
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
