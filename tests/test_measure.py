import math

import numpy as np
import pytest

from sevtile import measure
from sevtile.measure import MeasureError

REF_HZ = 62.5e6
PERIOD = 1 / REF_HZ


def square(frequency, delay, stop, step=5e-12, high=1.8, edge=100e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1
    ramp = np.clip(phase / (edge * frequency), 0, 1)
    fall = np.clip((phase - 0.5) / (edge * frequency), 0, 1)
    return time, high * (ramp - fall) * (time >= delay)


# crossings and frequency

def test_rising_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_frequency_of_a_known_clock():
    time, values = square(937.5e6, 0.3e-9, 50e-9)
    assert measure.frequency(time, values, 0.9) == pytest.approx(937.5e6, rel=1e-4)
    assert measure.frequency(time, values, 0.9, cycles=10) == pytest.approx(937.5e6, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([0, 1e-9], [0, 0], 0.9)


@pytest.mark.parametrize("time, values", [([0, 1], [0]), ([0, 1], [0, math.nan]), ([1, 0], [0, 1]), ([0], [0])])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(MeasureError):
        measure.crossings(time, values, 0.5)


# edge offsets and lock

def test_offsets_keep_their_sign():
    reference = np.arange(10) * PERIOD
    late = measure.edge_offsets(reference, reference + 20e-12, PERIOD)[1]
    early = measure.edge_offsets(reference, reference - 20e-12, PERIOD)[1]
    assert late == pytest.approx(np.full(10, 20e-12))
    assert early == pytest.approx(np.full(10, -20e-12))


def test_offsets_pair_the_nearest_feedback_edge():
    reference = np.arange(5) * PERIOD
    feedback = np.concatenate([reference + 1e-9, reference + PERIOD / 2 + 1e-9])
    _, offsets = measure.edge_offsets(reference, np.sort(feedback), PERIOD)
    assert offsets == pytest.approx(np.full(5, 1e-9))


def test_offsets_from_waveforms_find_a_known_lag():
    time, ref = square(REF_HZ, 1e-9, 400e-9)
    _, fb = square(REF_HZ, 1.05e-9, 400e-9)
    edges = measure.crossings(time, ref, 0.9)
    _, offsets = measure.edge_offsets(edges, measure.crossings(time, fb, 0.9), PERIOD)
    assert np.mean(offsets) == pytest.approx(50e-12, abs=0.5e-12)


def test_offsets_without_edges_fail():
    with pytest.raises(MeasureError):
        measure.edge_offsets([], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        measure.edge_offsets([1e-9], [1e-9], 0)


def test_a_settled_loop_is_locked():
    reference = np.arange(100) * PERIOD
    offsets = np.full(100, 12e-12)
    locked, mean, spread = measure.lock_state(reference, offsets, PERIOD, 50e-12, 32, (0.8, 0.9))
    assert locked
    assert mean == pytest.approx(12e-12)
    assert spread == pytest.approx(0)


def test_a_slipping_loop_is_not_locked():
    reference = np.arange(100) * PERIOD
    offsets = np.linspace(-4e-9, 4e-9, 100)
    assert not measure.lock_state(reference, offsets, PERIOD, 50e-12, 32, (0.8, 0.9))[0]


def test_missing_cycles_are_not_locked():
    reference = np.arange(100) * PERIOD
    kept = np.ones(100, bool)
    kept[90] = False
    assert not measure.lock_state(reference[kept], np.zeros(99), PERIOD, 50e-12, 32, (0.8, 0.9))[0]
    assert not measure.lock_state(reference[:10], np.zeros(10), PERIOD, 50e-12, 32, (0.8, 0.9))[0]


@pytest.mark.parametrize("vctrl", [(0.40, 0.9), (0.9, 1.40)])
def test_vctrl_outside_the_window_is_not_locked(vctrl):
    reference = np.arange(100) * PERIOD
    assert not measure.lock_state(reference, np.zeros(100), PERIOD, 50e-12, 32, vctrl)[0]


# ripple, spur and power

def test_tone_amplitude_of_a_known_ripple():
    time = np.linspace(0, 20 * PERIOD, 20001)
    values = 0.9 + 1e-3 * np.sin(2 * np.pi * REF_HZ * time + 0.3) + 5e-3 * np.sin(2 * np.pi * 2 * REF_HZ * time)
    assert measure.tone(time, values, REF_HZ, 8) == pytest.approx(1e-3, rel=1e-3)


def test_tone_needs_enough_waveform():
    time = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(MeasureError):
        measure.tone(time, np.zeros(101), REF_HZ, 8)


def test_spur_of_a_known_modulation():
    # 1 mV at 1 GHz/V moves the clock 1 MHz peak, an index of 0.016 at 62.5 MHz
    assert measure.spur_dbc(1e-3, 1e9, REF_HZ) == pytest.approx(20 * math.log10(0.008), abs=1e-9)
    assert measure.spur_dbc(2e-3, 1e9, REF_HZ) == pytest.approx(measure.spur_dbc(1e-3, 1e9, REF_HZ) + 6.0206, abs=1e-3)
    assert measure.spur_dbc(1e-3, -1e9, REF_HZ) == measure.spur_dbc(1e-3, 1e9, REF_HZ)


def test_spur_rejects_negative_ripple():
    with pytest.raises(MeasureError):
        measure.spur_dbc(-1e-3, 1e9, REF_HZ)


def test_power_of_a_known_current():
    time = np.linspace(0, 10 * PERIOD, 10001)
    amps = 2e-3 + 1e-3 * np.sin(2 * np.pi * REF_HZ * time)
    power = measure.mean_power(time, np.full_like(time, 1.8), amps, 2 * PERIOD, 10 * PERIOD)
    assert power == pytest.approx(3.6e-3, rel=1e-4)


def test_power_span_must_lie_inside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(time, time, time, 0.5e-6, 2e-6)


# pump mismatch

def test_tau_mis_sign_follows_the_stronger_current():
    assert measure.tau_mis(40.2e-6, 39.8e-6, 0.5e-9) == pytest.approx(-5e-12)
    assert measure.tau_mis(39.8e-6, 40.2e-6, 0.5e-9) == pytest.approx(5e-12)


def test_interpolation_stays_inside_its_table():
    assert measure.interpolate([0.45, 0.9, 1.35], [1.0, 2.0, 4.0], 1.125) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.interpolate([0.45, 0.9], [1.0, 2.0], 1.0)
    with pytest.raises(MeasureError):
        measure.interpolate([0.9, 0.45], [1.0, 2.0], 0.5)


# band coverage

TABLE = {
    0: [(0.45, 900.0), (1.35, 1300.0)],
    1: [(0.45, 800.0), (1.35, 1000.0)],
    2: [(0.45, 480.0), (1.35, 850.0)],
}


def test_coverage_of_a_known_table():
    lowest, highest, overlap = measure.coverage(TABLE)
    assert (lowest, highest) == (480.0, 1300.0)
    # bands 0 and 1 share 100 of a 200 MHz band, bands 1 and 2 share 50 of 200
    assert overlap == pytest.approx(25.0)


def test_coverage_picks_the_worst_pair_in_either_order():
    swapped = {0: TABLE[1], 1: TABLE[2], 2: TABLE[0]}
    assert measure.coverage({0: TABLE[0], 1: TABLE[1]})[2] == pytest.approx(50.0)
    assert measure.coverage({0: TABLE[1], 1: TABLE[2]})[2] == pytest.approx(25.0)
    assert measure.coverage(swapped)[2] < 0


def test_points_without_a_clock_are_left_out():
    table = {0: [(0.45, math.nan), (0.9, 900.0), (1.35, 1300.0)], 1: [(0.45, math.nan), (0.9, 700.0), (1.35, 1000.0)]}
    assert measure.coverage(table) == pytest.approx((700.0, 1300.0, 100 * 100 / 300))
    assert measure.clock_floor(table) == 0.9
    table[1][1] = (0.9, math.nan)
    with pytest.raises(MeasureError):
        measure.coverage(table)


def test_a_clock_that_stops_inside_the_sweep_fails():
    with pytest.raises(MeasureError):
        measure.clock_floor({0: [(0.45, 500.0), (0.9, math.nan), (1.35, 1300.0)]})


def test_a_dead_band_fails():
    with pytest.raises(MeasureError):
        measure.coverage({0: [(0.45, 900.0), (1.35, math.nan)]})
    with pytest.raises(MeasureError):
        measure.coverage({})


def test_operating_point_prefers_the_centre():
    band, volt, slope = measure.operating_point(TABLE, 937.5, 0.9)
    assert band == 1
    assert volt == pytest.approx(0.45 + 137.5 / 200 * 0.9)
    assert slope == pytest.approx(200 / 0.9)
    with pytest.raises(MeasureError):
        measure.operating_point(TABLE, 2000.0, 0.9)


# band centring, VREG tracking and division

def vmid_table(fast, slow, bands=16):
    table = {band: fast * (slow / fast) ** (band / (bands - 1)) for band in range(bands)}
    return table


def test_centring_in_band_steps():
    table = {0: 1100.0, 1: 900.0, 2: 700.0, 3: 480.0, 4: 440.0}
    fast, slow = measure.band_centring(table)
    assert fast == pytest.approx((1100 - 937.5) / 200)
    assert slow == pytest.approx((500 - 440) / 40)


def test_centring_is_negative_outside_the_range():
    table = {0: 900.0, 1: 800.0, 2: 520.0, 3: 510.0}
    fast, slow = measure.band_centring(table)
    assert fast == pytest.approx(-37.5 / 100)
    assert slow == pytest.approx(-10 / 10)


def test_centring_with_bands_in_either_order():
    table = vmid_table(1200.0, 400.0)
    reverse = dict(reversed(list(table.items())))
    assert measure.band_centring(table) == pytest.approx(measure.band_centring(reverse))


@pytest.mark.parametrize("table", [{0: 1000.0}, {0: 1000.0, 1: math.nan, 2: 400.0}, {0: 900.0, 1: 1000.0, 2: 400.0}])
def test_centring_of_a_broken_table_fails(table):
    with pytest.raises(MeasureError):
        measure.band_centring(table)


def test_tracking_takes_the_offset_at_vmid():
    points = [(0.45, 0.74), (0.9, 1.2), (1.2, 1.51), (1.35, 1.52)]
    error, offset = measure.tracking_error(points, 0.9, 1.2)
    assert offset == pytest.approx(0.3)
    assert error == pytest.approx(0.01)


def test_tracking_sees_a_sign_flip_and_either_order():
    points = [(0.45, 0.45 + 0.32), (0.9, 1.2), (1.2, 1.2 + 0.27)]
    error, _ = measure.tracking_error(points, 0.9, 1.2)
    assert error == pytest.approx(0.03)
    assert measure.tracking_error(points[::-1], 0.9, 1.2)[0] == pytest.approx(0.03)


@pytest.mark.parametrize("points", [[], [(0.45, 0.75), (1.2, 1.5)], [(0.45, 0.75), (0.9, 1.2)], [(0.45, math.nan), (0.9, 1.2), (1.2, 1.5)]])
def test_tracking_without_the_needed_points_fails(points):
    with pytest.raises(MeasureError):
        measure.tracking_error(points, 0.9, 1.2)


def test_division_by_eight_and_fifteen_is_clean():
    clock = np.arange(200) * 1e-9
    for ratio in (8, 15):
        divided = clock[::ratio] + 0.3e-9
        assert measure.division_errors(clock, divided, ratio, 5) == 0


def test_division_by_the_wrong_ratio_counts_every_period():
    clock = np.arange(200) * 1e-9
    assert measure.division_errors(clock, clock[::16] + 0.3e-9, 8, 5) == 5
    assert measure.division_errors(clock, clock[::4] + 0.3e-9, 8, 5) == 5
    assert measure.division_errors(clock, clock[::9] + 0.3e-9, 8, 5) == 5


def test_a_stopped_divider_counts_its_missing_periods():
    clock = np.arange(200) * 1e-9
    assert measure.division_errors(clock, clock[:30:8] + 0.3e-9, 8, 5) == 2
    assert measure.division_errors(clock, [], 8, 5) == 6


def test_a_divided_edge_on_a_clock_edge_is_no_error():
    # a divider delay of one clock period, with 0.1 ps of numerical wobble, puts each divided
    # edge just before or just after a clock edge
    clock = np.arange(200) * 1e-9
    wobble = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 0.1e-12
    for ratio in (8, 15):
        divided = clock[:8 * ratio:ratio] + 1e-9 + wobble
        assert measure.division_errors(clock, divided, ratio, 5) == 0


def test_a_swallowed_and_an_extra_clock_edge_are_two_errors():
    clock = np.arange(200) * 1e-9
    divided = np.array([0, 8, 15, 24, 32, 40, 48]) * 1e-9 + 0.3e-9
    assert measure.division_errors(clock, divided, 8, 5) == 2
    assert measure.division_errors(clock, divided, 7, 5) == 4


def test_a_divided_period_without_a_running_clock_is_an_error():
    clock = np.concatenate([np.arange(20), np.arange(40, 100)]) * 1e-9
    divided = np.array([0, 8, 16, 24, 32, 40, 48]) * 1e-9 + 0.3e-9
    assert measure.division_errors(clock, divided, 8, 5) == 3


def test_garbled_division_input_fails():
    with pytest.raises(MeasureError):
        measure.division_errors([0, 2e-9, 1e-9], [0.5e-9], 8, 5)
    with pytest.raises(MeasureError):
        measure.division_errors([0, 1e-9], [0.5e-9], 0, 5)
