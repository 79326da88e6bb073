import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sevtile import blocks, model

CASE = Path(__file__).parent / "cases/model_tt.json"
VOLTS = np.array([0.45, 0.75, 0.9, 1.05, 1.35])
PERIOD = 1 / model.F_REF


def linear_curves(centres, gain_per_volt=1.6, vmid=0.9):
    """Bands whose frequency rises by gain_per_volt of its VMID value per volt."""
    return {band: (VOLTS, centre * (1 + gain_per_volt * (VOLTS - vmid))) for band, centre in centres.items()}


def parameters(centres=None, **changes):
    centres = centres or {band: 1150e6 / (1 + 0.11 * band) for band in range(16)}
    base = dict(icp=40e-6, mismatch=0.0, tau_reset=0.4e-9, r1=5.5e3, c1=50e-12, c2=0.9e-12, ldo_pole_hz=80e6, vos=0.3,
                vdd=1.8, vlo=0.576, vmid=0.9, vhi=1.224,
                curves={-40.0: linear_curves(centres), 125.0: linear_curves(centres)})
    return model.Parameters(**(base | changes))


def exact_crossing(p, ratio, kvco):
    """Unity-gain frequency and phase margin with the exact half-period delay, by root finding."""
    def loop(omega):
        s = 1j * omega
        total = p.c1 + p.c2
        impedance = (1 + s * p.r1 * p.c1) / (s * total * (1 + s * p.r1 * p.c1 * p.c2 / total))
        return p.icp * impedance * kvco / (ratio * s) * np.exp(-s * PERIOD / 2) / (1 + s / (2 * math.pi * p.ldo_pole_hz))

    omega = brentq(lambda w: abs(loop(w)) - 1, 2 * math.pi * 1e4, 2 * math.pi * 1e9)
    return omega / (2 * math.pi), 180 + math.degrees(np.angle(loop(omega)))


# linear loop

def test_type_two_loop_matches_hand_computed_crossing():
    """No shunt capacitor or LDO pole to speak of: w_c^2 = A^2 (1 + w_c^2 tau^2) / w_c^2 with A = I K / (N C)."""
    p = parameters(c2=1e-17, ldo_pole_hz=1e13)
    kvco = 1.6 * 1150e6 / (1 + 0.11 * 3)
    loop = model.LoopModel(p, 12, 3, 0.9, 27.0)
    assert loop.kvco == pytest.approx(kvco, rel=1e-6)
    gain = p.icp * kvco / (12 * p.c1)
    tau = p.r1 * p.c1
    square = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    omega = math.sqrt(square)
    margin = math.degrees(math.atan(omega * tau) - omega * PERIOD / 2)
    assert loop.bandwidth_hz() == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.2)


def test_loop_with_shunt_capacitor_and_ldo_pole_matches_exact_delay():
    p = parameters(ldo_pole_hz=30e6)
    loop = model.LoopModel(p, 15, 2, 0.95, 27.0)
    bandwidth, margin = exact_crossing(p, 15, loop.kvco)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=2e-3)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.2)
    # the delay and the pole each cost phase, so the margin must lie below the bare filter's
    assert loop.phase_margin_deg() < exact_crossing(dataclasses.replace(p, ldo_pole_hz=1e15), 15, loop.kvco)[1] - 2
    assert loop.ldo_pole_ratio() == pytest.approx(30e6 / bandwidth, rel=3e-3)


def test_noise_transfer_functions_have_their_limits():
    p = parameters()
    loop = model.LoopModel(p, 10, 8, 0.9, 27.0)
    low, high = 1e3, 200e6
    assert abs(loop.reference_to_output(low)) == pytest.approx(10, rel=1e-3)
    assert abs(loop.vco_to_output(low)) < 1e-3
    assert abs(loop.vco_to_output(high)) == pytest.approx(1, abs=0.05)
    assert abs(loop.pump_current_to_output(low)) == pytest.approx(2 * math.pi * 10 / p.icp, rel=1e-3)
    assert abs(loop.vctrl_to_output(30e6)) < abs(loop.vreg_to_output(30e6))


def test_recentre_puts_the_crossing_at_the_design_centre():
    p = parameters()
    r1, c1, c2 = model.recentre(p, 15, 2)
    centred = dataclasses.replace(p, r1=r1, c1=c1, c2=c2)
    loop = model.LoopModel(centred, 15, 2, model.lock_vctrl(centred, 15, 2, 27.0), 27.0)
    assert loop.bandwidth_hz() == pytest.approx(3.5e6, rel=0.01)
    assert 1 / (2 * math.pi * r1 * c1) == pytest.approx(3.5e6 / 6, rel=1e-6)
    assert (c1 + c2) / (2 * math.pi * r1 * c1 * c2) == pytest.approx(7 * 3.5e6, rel=1e-6)


# tuning curves

def test_frequency_interpolates_in_temperature_and_stops_below_the_floor():
    centres = {band: 1000e6 for band in range(2)}
    cold, hot = linear_curves(centres), linear_curves({band: 800e6 for band in range(2)})
    hot[1] = (VOLTS, np.array([math.nan, *hot[1][1][1:]]))
    p = parameters(curves={-40.0: cold, 125.0: hot})
    assert p.frequency(0, 0.9, 42.5) == pytest.approx(900e6)
    assert p.kvco(0, 0.9, -40.0) == pytest.approx(1.6e9, rel=1e-6)
    assert p.frequency(1, 0.5, 125.0) == 0.0
    assert p.frequency(0, 0.3, 27.0) == 0.0


# band search

def known_centres(ratio, band, above, below):
    """VMID frequencies that put band's FB count at 64 + above and the next band's at 64 + below at this ratio."""
    centres = {}
    for code in range(16):
        if code <= band:
            counts = model.TARGET + above + 6 * (band - code)
        else:
            counts = model.TARGET + below - 6 * (code - band - 1)
        centres[code] = counts / model.TARGET * ratio * model.F_REF
    return centres


@pytest.mark.parametrize("above, below, chosen", [(4.5, -1.5, 6), (1.5, -4.5, 5)])
def test_search_keeps_the_nearer_of_the_bracketing_bands(above, below, chosen):
    p = parameters(known_centres(11, 5, above, below))
    band, count, failed = model.calibrate(p, 11, 27.0)
    assert (band, failed) == (chosen, False)
    assert abs(count - model.TARGET) <= 2


def test_search_finds_a_known_band_at_every_ratio():
    p = parameters()
    for ratio in model.RATIOS:
        band, count, failed = model.calibrate(p, ratio, 27.0)
        target = ratio * model.F_REF
        faster = max(code for code in range(16) if p.frequency(code, 0.9, 27.0) >= target)
        assert not failed and band in (faster, faster + 1), ratio
        assert count == pytest.approx(model.TARGET * p.frequency(band, 0.9, 27.0) / target, abs=1)


def test_search_runs_band_zero_last_when_band_one_is_slow():
    p = parameters({band: 520e6 / (1 + 0.06 * band) for band in range(16)})
    sequencer = model.Sequencer(model.Plant(p, 27.0, 8), 8)
    band, count, failed = sequencer.search()
    assert band in (0, 1) and not failed
    assert sequencer.cycles == 5 * model.TRIAL


@pytest.mark.parametrize("scale, band", [(0.4, 0), (3.0, 15)])
def test_search_fails_when_no_band_reaches_the_target(scale, band):
    p = parameters({code: scale * 1000e6 / (1 + 0.05 * code) for code in range(16)})
    found, count, failed = model.calibrate(p, 15 if scale < 1 else 8, 27.0)
    assert failed and found == band
    assert abs(count - model.TARGET) > model.CAL_TOLERANCE


def test_lock_point_raises_where_calibration_fails():
    p = parameters({code: 400e6 for code in range(16)})
    with pytest.raises(model.ModelError):
        model.lock_point(p, 15, 27.0)


# stepper

def test_open_loop_feedback_edges_follow_the_ring():
    p = parameters()
    plant = model.Plant(p, 27.0, 10, band=4, vctrl=0.9)
    edges = sum(len(plant.step(True, False, False, 4, 10).fb_edges) for _ in range(400))
    assert edges == pytest.approx(400 * p.frequency(4, 0.9, 27.0) / (10 * model.F_REF), abs=1)
    assert not plant.step(False, False, False, 4, 10).fb_edges


def test_closed_loop_settles_at_the_lock_voltage_from_either_side():
    p = parameters()
    locked = model.lock_vctrl(p, 12, 5, 27.0)
    for start in (locked - 0.05, locked + 0.05):
        plant = model.Plant(p, 27.0, 12, band=5, vctrl=start)
        # REF and FB edges start together
        plant.phase = -1e-9
        for _ in range(4):
            first = plant.step(True, True, False, 5, 12)
        for _ in range(600):
            cycle = plant.step(True, True, False, 5, 12)
        assert cycle.vctrl == pytest.approx(locked, abs=1e-3)
        assert len(cycle.fb_edges) == 1
        assert min(cycle.fb_edges[0], PERIOD - cycle.fb_edges[0]) < 20e-12
        # a slow ring makes the pump source, a fast one sink
        assert (first.vctrl > start) == (start < locked)


def test_window_flags_follow_vctrl():
    p = parameters()
    plant = model.Plant(p, 27.0, 12, band=5, vctrl=1.3)
    assert plant.step(True, False, False, 5, 12).hi
    plant = model.Plant(p, 27.0, 12, band=5, vctrl=0.5)
    assert plant.step(True, False, False, 5, 12).lo


def test_relock_takes_the_sequence_length_on_a_quick_loop():
    p = parameters()
    cycles = model.relock_cycles(p, 27.0, 8, 15)
    assert cycles == model.PRESET_WAIT + 4 * model.TRIAL + model.SETTLE + model.LOCK_CYCLES


def test_ramp_margin_follows_the_lock_voltage_and_turns_negative_outside_the_window():
    centres = {band: 1150e6 / (1 + 0.11 * band) for band in range(16)}
    gentle = parameters(curves={-40.0: linear_curves({b: 1.05 * f for b, f in centres.items()}),
                                125.0: linear_curves({b: 0.95 * f for b, f in centres.items()})})
    margin, held = model.ramp(gentle, 15, -40.0, 125.0, cycles=1024)
    band, _, _ = model.calibrate(gentle, 15, -40.0)
    end = model.lock_vctrl(gentle, 15, band, 125.0)
    assert held and margin == pytest.approx(min(end - 0.45, 1.35 - end), abs=5e-3)
    steep = parameters(curves={-40.0: linear_curves({b: 1.3 * f for b, f in centres.items()}),
                               125.0: linear_curves({b: 0.7 * f for b, f in centres.items()})})
    margin, held = model.ramp(steep, 15, -40.0, 125.0, cycles=1024)
    assert held and margin < -0.05


def test_ramp_reports_lost_lock_with_a_negative_margin():
    centres = {band: 1150e6 / (1 + 0.11 * band) for band in range(16)}
    flat = {band: (VOLTS, 0.8 * f * np.minimum(1 + 1.6 * (VOLTS - 0.9), 1.0)) for band, f in centres.items()}
    p = parameters(curves={-40.0: linear_curves(centres), 125.0: flat})
    margin, held = model.ramp(p, 15, -40.0, 125.0, cycles=1024)
    assert not held and margin < 0


@pytest.mark.parametrize("values, worst", [({8: 0.2, 9: 0.1}, 9), ({8: 0.1, 9: 0.2}, 8)])
def test_least_and_most_pick_in_either_order(values, worst):
    assert model.least(values) == worst
    assert model.most(values) == (9 if worst == 8 else 8)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.least({})


# filter fit

@pytest.mark.parametrize("r1, c1, c2", [(3.2e3, 85e-12, 1.7e-12), (5.5e3, 50e-12, 0.9e-12)])
def test_filter_fit_returns_the_drawn_values(r1, c1, c2):
    omega = 2 * math.pi * 3.5e6
    node = 1 / (1 + 1j * omega * r1 * c1)
    current = 1j * omega * (c2 + c1 * node)
    figures = {"drive_hz": 3.5e6, "drive_re": current.real, "drive_im": current.imag, "node_re": node.real, "node_im": node.imag}
    assert blocks.fit_filter(figures) == pytest.approx({"r1": r1, "c1": c1, "c2": c2}, rel=1e-9)
    flipped = figures | {"drive_im": -current.imag}
    with pytest.raises(Exception):
        blocks.fit_filter(flipped)


def test_ring_shape_taken_between_measured_bands():
    volts = (0.45, 0.75, 0.9, 1.05, 1.35)
    middle = {band: [(0.9, 1000 / (1 + 0.1 * band))] for band in range(16)}
    shapes = {band: [(v, 1000 / (1 + 0.1 * band) * (1 + 2 * (v - 0.9))) for v in volts if v != 0.9] for band in (0, 7, 15)}
    curves = blocks.shape_bands(middle, shapes, volts, 0.9)
    assert curves[3][1] == pytest.approx(1e9 / 1.3 * (1 + 2 * (np.array(volts) - 0.9)))
    del middle[4]
    with pytest.raises(Exception):
        blocks.shape_bands(middle | {4: [(0.9, math.nan)]}, shapes, volts, 0.9)


# inputs

def test_parameters_round_trip(tmp_path):
    p = parameters()
    p.to_json(tmp_path / "case.json", generator="test")
    again = model.Parameters.from_json(tmp_path / "case.json")
    assert again.frequency(3, 0.8, 10.0) == pytest.approx(p.frequency(3, 0.8, 10.0))
    assert again.icp == p.icp


@pytest.mark.parametrize("garble", ["missing", "text", "field", "nan", "volts", "bands"])
def test_missing_or_garbled_parameters_fail(tmp_path, garble):
    path = tmp_path / "case.json"
    parameters().to_json(path)
    data = json.loads(path.read_text())
    if garble == "missing":
        path.unlink()
    elif garble == "text":
        path.write_text(path.read_text()[:200])
    else:
        if garble == "field":
            del data["icp"]
        elif garble == "nan":
            data["r1"] = "n/a"
        elif garble == "volts":
            data["curves"]["-40"]["3"][0] = [0.9, 0.45, 1.35, 1.0, 1.2]
        elif garble == "bands":
            del data["curves"]["125"]["7"]
        path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(path)


# the fitted corner

def test_fitted_case_calibrates_and_locks_inside_the_window():
    p = model.Parameters.from_json(CASE)
    for ratio in (8, 15):
        band, vctrl, vc1, vreg = model.lock_point(p, ratio, p.temp)
        assert model.WINDOW[0] < vctrl < model.WINDOW[1]
        assert p.frequency(band, vctrl, p.temp) == pytest.approx(ratio * p.f_ref, rel=1e-6)
        assert vreg - vctrl == pytest.approx(p.vos)
        assert model.LoopModel(p, ratio, band, vctrl, p.temp).bandwidth_hz() > 0


def test_phase_step_starts_at_minus_the_step_and_settles():
    p = parameters()
    times, offsets = model.phase_step(p, 12, 27.0, 1e-9, cycles=200)
    assert offsets[0] == pytest.approx(-1e-9, abs=30e-12)
    assert abs(offsets[-1]) < 5e-12
    # the response must fall through zero within a few time constants of a 3.5 MHz loop
    assert 0 < np.argmax(offsets > -0.1e-9) < 40


def test_report_gives_the_rows_of_the_ratios_that_lock_and_counts_the_rest():
    # the fastest band runs 640 MHz at VMID, which counts 55 or less at N = 12 to 15, at either end
    p = parameters({band: 640e6 / (1 + 0.11 * band) for band in range(16)}, temp=27.0)
    figures, notes = model.report(p)
    assert "bandwidth_n8_mhz" in figures and "phase_margin_n8_deg" in figures
    assert "bandwidth_n15_mhz" not in figures and "phase_margin_n15_deg" not in figures
    assert "ldo_pole_ratio" not in figures
    assert figures["calibration_failures"] == 8
    assert figures["ramp_from_cold_margin_mv"] < 0 and figures["ramp_from_hot_margin_mv"] < 0
    assert any("N = 15" in note and "calibration fails" in note for note in notes)


def test_a_reference_step_moves_the_first_offset_by_the_step_wherever_fb_locks():
    # at tt FB locks just before REF and at ff just after it, where an earlier edge would cross the cycle's end
    for name in ("model_tt.json", "model_ff.json"):
        p = model.Parameters.from_json(Path(__file__).parent / "cases" / name)
        times, later = model.phase_step(p, 15, p.temp, 0.5e-9, cycles=80)
        assert later[0] == pytest.approx(-0.5e-9, rel=0.05)
        assert abs(later[-1]) < 10e-12
        _, earlier = model.phase_step(p, 15, p.temp, -0.5e-9, cycles=80)
        assert earlier[0] == pytest.approx(0.5e-9, rel=0.05)
