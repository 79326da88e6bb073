import math
import re

import numpy as np
import pytest

from sevtile import measure, step

PERIOD = 16e-9


def corner_times(line):
    pairs = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    return np.array(pairs[0::2]), np.array(pairs[1::2])


def rising_edges(line):
    times, volts = corner_times(line)
    fine = np.linspace(0, times[-1], 400001)
    return measure.crossings(fine, np.interp(fine, times, volts), 0.9)


def test_reference_moves_by_the_step_from_the_step_time():
    line = step.reference_source("vref", "ref", 1.8, 2e-9, PERIOD, 200e-9, 100e-9, 0.5e-9)
    edges = rising_edges(line)
    spacing = np.diff(edges)
    assert np.allclose(np.delete(spacing, 6), PERIOD, atol=1e-12)
    assert spacing[6] == pytest.approx(PERIOD + 0.5e-9, abs=1e-12)


def test_a_negative_step_moves_the_edges_earlier():
    edges = rising_edges(step.reference_source("vref", "ref", 1.8, 2e-9, PERIOD, 200e-9, 100e-9, -0.5e-9))
    assert np.diff(edges)[6] == pytest.approx(PERIOD - 0.5e-9, abs=1e-12)


def settling(t, size, tau=0.4e-6):
    return -size * np.exp(-np.asarray(t) / tau)


def sampled(size, bias=5e-12):
    edges = np.arange(0, 4e-6, PERIOD)
    offsets = np.where(edges < 1e-6, bias, bias + settling(edges - 1e-6, size))
    return edges, offsets


def test_a_matching_model_gives_no_error_and_the_static_offset_is_removed():
    edges, offsets = sampled(0.5e-9)
    assert step.step_error_pct(edges, offsets, 1e-6, 0.5e-9, lambda t: settling(t, 0.5e-9), 2e-6) < 1e-6


def test_a_model_with_twice_the_settling_time_is_caught():
    edges, offsets = sampled(0.5e-9)
    error = step.step_error_pct(edges, offsets, 1e-6, 0.5e-9, lambda t: settling(t, 0.5e-9, 0.8e-6), 2e-6)
    assert 20 < error < 40


def test_a_model_of_the_wrong_sign_is_caught():
    edges, offsets = sampled(0.5e-9)
    assert step.step_error_pct(edges, offsets, 1e-6, 0.5e-9, lambda t: -settling(t, 0.5e-9), 2e-6) > 190


def test_missing_edges_fail():
    with pytest.raises(measure.MeasureError):
        step.step_error_pct([], [], 1e-6, 0.5e-9, lambda t: t, 2e-6)
    edges, offsets = sampled(0.5e-9)
    with pytest.raises(measure.MeasureError):
        step.step_error_pct(edges[edges > 1e-6], offsets[edges > 1e-6], 1e-6, 0.5e-9, lambda t: 0 * t, 2e-6)
    with pytest.raises(measure.MeasureError):
        step.step_error_pct(edges, offsets, 1e-6, 0.5e-9, lambda t: math.nan * t, 2e-6)


def test_each_rising_edge_has_corners_no_further_apart_than_the_resolution():
    times, volts = corner_times(step.reference_source("vref", "ref", 1.8, 2e-9, PERIOD, 100e-9, 50e-9, 0.5e-9))
    assert np.all(np.diff(times) > 0)
    for rise in rising_edges(step.reference_source("vref", "ref", 1.8, 2e-9, PERIOD, 100e-9, 50e-9, 0.5e-9)):
        near = times[(times >= rise - 62.5e-12 - step.MARGIN) & (times <= rise + 62.5e-12 + step.MARGIN)]
        assert near.size >= round((125e-12 + 2 * step.MARGIN) / step.RESOLUTION)
        assert np.max(np.diff(near)) <= step.RESOLUTION * 1.001


def test_the_corners_keep_the_ramp_straight_and_its_midpoint_in_place():
    corners = step.rising_corners(10e-9, 125e-12, 1.8)
    times, volts = np.array(corners).T
    assert volts[0] == 0 and volts[-1] == pytest.approx(1.8)
    on_ramp = (times > 10e-9) & (times < 10e-9 + 125e-12)
    assert np.allclose(volts[on_ramp], 1.8 * (times[on_ramp] - 10e-9) / 125e-12)
    fine = np.linspace(times[0], times[-1], 100001)
    assert measure.crossings(fine, np.interp(fine, times, volts), 0.9)[0] == pytest.approx(10e-9 + 62.5e-12, abs=1e-14)


def test_only_the_edges_from_resolved_from_carry_corners():
    line = step.reference_source("vref", "ref", 1.8, 2e-9, PERIOD, 100e-9, 200e-9, 0.0, resolved_from=50e-9)
    times, _ = corner_times(line)
    rises = rising_edges(line)
    counts = [np.count_nonzero(np.abs(times - rise) <= 62.5e-12 + step.MARGIN) for rise in rises]
    early = [count for rise, count in zip(rises, counts) if rise < 50e-9]
    late = [count for rise, count in zip(rises, counts) if rise > 50e-9 + 125e-12]
    assert early and late and max(early) == 2
    assert min(late) >= round((125e-12 + 2 * step.MARGIN) / step.RESOLUTION)
