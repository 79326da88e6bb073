import math

import numpy as np
import pytest

from sevtile import drift, measure, spice


def drifting_edges(start_hz, per_us, stop=3e-6):
    """Rising edges of a clock whose frequency changes by per_us of itself every microsecond."""
    edges, now = [], 0.0
    while now < stop:
        edges.append(now)
        now += 1 / (start_hz * (1 + per_us * now * 1e6))
    return np.array(edges)


@pytest.mark.parametrize("per_us", [2e-5, -2e-5, 4e-4, -1e-3])
def test_drift_reads_a_known_ramp(per_us):
    found = measure.drift_per_us(drifting_edges(1e9, per_us), 0.5e-6, 2.5e-6)
    assert found == pytest.approx(per_us, rel=0.05)


def test_drift_of_a_steady_clock_is_nought():
    edges = np.arange(0, 3e-6, 1e-9)
    assert abs(measure.drift_per_us(edges, 0.3e-6, 2.3e-6)) < 1e-9


def test_drift_needs_edges_over_the_span():
    edges = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.drift_per_us(edges, 0.9e-6, 2.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.drift_per_us(edges[:5], 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.drift_per_us(edges, 1e-6, 0.5e-6)


def plate(tau, start=20.3e-9, final=0.6, swing=0.5, period=1e-9, stop=0.35e-6):
    time = np.arange(0, stop, period / 50)
    level = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, level + swing * np.sin(2 * np.pi * time / period), np.arange(0.37e-9, stop, period)


@pytest.mark.parametrize("tau", [10e-9, 20e-9, 40e-9])
def test_settling_constant_reads_a_known_exponential(tau):
    time, values, edges = plate(tau)
    assert measure.settling_constant(time, values, edges, 20.3e-9, 0.32e-6) == pytest.approx(tau, rel=0.1)


def test_settling_constant_of_a_falling_plate():
    time, values, edges = plate(15e-9, final=-0.4)
    assert measure.settling_constant(time, values, edges, 20.3e-9, 0.32e-6) == pytest.approx(15e-9, rel=0.1)


def test_cycle_means_hold_between_time_points():
    time = np.arange(0, 100e-9, 0.3e-9)
    values = 0.4 + 0.5 * np.sin(2 * np.pi * time / 2.7e-9)
    means = measure.cycle_means(time, values, np.arange(1.01e-9, 90e-9, 2.7e-9))
    assert np.all(np.abs(means - 0.4) < 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(time, values, [50e-9, 120e-9])


def test_settling_constant_needs_a_cycle_before_the_change():
    time, values, edges = plate(10e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_constant(time, values, edges[edges > 20.3e-9], 20.3e-9, 0.32e-6)


def test_settling_constant_fails_on_a_still_or_unsettled_plate():
    time, values, edges = plate(1e-3, final=0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_constant(time, values, edges, 20.3e-9, 0.32e-6)
    time, values, edges = plate(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_constant(time, values, edges, 20.3e-9, 0.32e-6)


def test_released_plates_follow_the_bits():
    assert drift.released(7, 8) == [f"c{stage}{bit}" for stage in (1, 2, 3) for bit in range(3)]
    assert drift.released(8, 7) == ["c13", "c23", "c33"]
    assert drift.released(8, 8) == []


def run_table(path, columns=None):
    time = np.arange(0, drift.STOP, 0.05e-9)
    clock = np.where((time * 1e9) % 1 < 0.5, 1.8, 0.0)
    names = columns or ["time", "v(clk)", "v(vreg)"] + [f"v(xring.{name})" for name in drift.PLATES]
    data = [time, clock, np.full_like(time, 1.2)][:len(names)]
    data += [np.full_like(time, 0.6)] * (len(names) - len(data))
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(data)[::7], fmt="%.6e")
    return path


def test_read_run_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(spice.SimulationError):
        drift.read_run(tmp_path / "none.txt")
    garbled = run_table(tmp_path / "garbled.txt", ["time", "v(clk)", "v(vreg)", "v(xring.c10)"])
    with pytest.raises(spice.SimulationError):
        drift.read_run(garbled)


def test_judge_fails_on_plates_that_never_move(tmp_path):
    waves = drift.read_run(run_table(tmp_path / "run.txt"))
    assert waves["v(clk)"].size > 1000
    with pytest.raises(measure.MeasureError):
        drift.judge(waves, 7, 8, 1.8, drift.CHANGE_TIMES["up"])
    assert math.isclose(waves["v(vreg)"][0], 1.2)


def test_the_run_changes_band_and_back_after_a_microsecond_in_each():
    values = drift.parameters(1.8)
    assert [values[f"band{bit}"] for bit in range(4)] == [1, 1, 1, 0]
    assert [values[f"next{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    first, second, stop = (float(values[name]) for name in ("tchange", "tback", "tstop"))
    assert first >= 1e-6 and second - first >= max(1e-6, drift.JUDGED[1])
    assert stop >= second + drift.JUDGED[1]


UP_DRIFT, DOWN_DRIFT = 2e-5, -1e-5
UP_TAU, DOWN_TAU = 20e-9, 30e-9


def two_changes():
    """A run whose clock drifts by UP_DRIFT per us after the first change and DOWN_DRIFT after the second, and
    whose released plates settle with UP_TAU after the first and DOWN_TAU after the second."""
    up, down = drift.CHANGE_TIMES["up"], drift.CHANGE_TIMES["down"]
    time = np.arange(0, drift.STOP, 0.02e-9)
    since_up = np.clip(time - up, 0, down - up) * 1e6
    since_down = np.clip(time - down, 0, None) * 1e6
    frequency = 1e9 * (1 + UP_DRIFT * since_up) * (1 + DOWN_DRIFT * since_down)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    # a sine, whose rising crossings linear interpolation between time points finds closely
    waves = {"time": time, "v(clk)": 0.9 + 0.9 * np.sin(2 * np.pi * phase), "v(vreg)": np.full_like(time, 1.2)}
    ripple = 0.2 * np.sin(2 * np.pi * phase)
    for plate in drift.PLATES:
        if plate in drift.released(7, 8):
            level = np.where(time < up, 0.0, 0.6 * (1 - np.exp(-np.clip(time - up, 0, None) / UP_TAU)))
            level = np.where(time < down, level, 0.0)
        else:
            level = np.where(time < down, 0.0, 0.5 * (1 - np.exp(-np.clip(time - down, 0, None) / DOWN_TAU)))
        waves[f"v(xring.{plate})"] = 0.3 + level + ripple
    return waves


def test_each_change_is_judged_over_its_own_span():
    waves = two_changes()
    up = drift.judge(waves, 7, 8, 1.8, drift.CHANGE_TIMES["up"])
    down = drift.judge(waves, 8, 7, 1.8, drift.CHANGE_TIMES["down"])
    assert up["drift_ppm_per_us"] == pytest.approx(UP_DRIFT * 1e6, rel=0.05)
    assert down["drift_ppm_per_us"] == pytest.approx(DOWN_DRIFT * 1e6 * (1 + UP_DRIFT * 2.02), rel=0.05)
    assert up["plate_tau_ns"] == pytest.approx(UP_TAU * 1e9, rel=0.1)
    assert down["plate_tau_ns"] == pytest.approx(DOWN_TAU * 1e9, rel=0.1)
    # before the first change the clock is steady, and before the second it drifts as after the first
    assert abs(up["drift_before_ppm_per_us"]) < 0.01
    assert down["drift_before_ppm_per_us"] == pytest.approx(UP_DRIFT * 1e6, rel=0.05)
