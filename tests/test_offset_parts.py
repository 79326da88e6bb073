import math

import numpy as np
import pytest

from sevtile import decks, loop, measure, spice
from sevtile.measure import MeasureError

PERIOD = 1 / 62.5e6
ICP = 40e-6


def edges(count, offset=0.0, start=10e-9):
    return start + offset + np.arange(count) * PERIOD


# edges at the pump

def test_following_takes_the_first_later_edge():
    later = np.array([1.0, 2.0, 3.0])
    assert measure.following([0.5, 2.0, 2.1], later, 1.0) == pytest.approx([1.0, 2.0, 3.0])


@pytest.mark.parametrize("first, later", [([3.5], [1.0, 2.0, 3.0]), ([0.5], [2.0, 3.0]), ([0.5], [2.0, 1.0]), ([], [1.0])])
def test_following_without_a_near_later_edge_fails(first, later):
    with pytest.raises(MeasureError):
        measure.following(first, later, 1.0)


def test_lead_and_skew_of_known_delays():
    # FB 25 ps early, REF to UP 470 ps and FB to DN 478 ps: DN rises 17 ps before UP, the pins add 8 ps
    reference, feedback = edges(8), edges(8, -25e-12)
    lead, skew = measure.pump_timing(reference, feedback, reference + 470e-12, feedback + 478e-12, PERIOD)
    assert lead == pytest.approx(-17e-12, abs=1e-15)
    assert skew == pytest.approx(-8e-12, abs=1e-15)
    assert lead + skew == pytest.approx(-25e-12, abs=1e-15)


def test_swapped_pump_inputs_flip_the_lead():
    reference, feedback = edges(8), edges(8, -25e-12)
    up, down = reference + 470e-12, feedback + 478e-12
    lead, skew = measure.pump_timing(reference, feedback, down, up, PERIOD)
    assert lead == pytest.approx(17e-12, abs=1e-15)
    assert skew == pytest.approx(-42e-12, abs=1e-15)


def test_pump_timing_of_garbled_edges_fails():
    reference = edges(8)
    with pytest.raises(MeasureError):
        measure.pump_timing(reference, reference[:-1], reference, reference, PERIOD)
    with pytest.raises(MeasureError):
        measure.pump_timing(reference, reference + PERIOD / 3, reference, reference, PERIOD)
    with pytest.raises(MeasureError):
        measure.pump_timing(reference, reference, reference[:4] + 1e-10, reference + 1e-10, PERIOD)


# charge per cycle

def pump_current(cycles, up_width, down_width, step=1e-12):
    """Source current over each UP pulse and sink current over each DN pulse, both ending together."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = time % PERIOD
    end = PERIOD / 2 + 0.5e-9
    current = ICP * ((phase >= end - up_width) & (phase < end)) - ICP * ((phase >= end - down_width) & (phase < end))
    return time, current


def test_charge_per_cycle_of_known_widths():
    # DN 17 ps wider than UP at 40 uA is -0.68 fC a cycle
    time, current = pump_current(6, 400e-12, 417e-12)
    charge = measure.charge_per_cycle(time, current, PERIOD, 5 * PERIOD, PERIOD)
    assert charge == pytest.approx(-0.68e-15, rel=0.01)
    time, current = pump_current(6, 417e-12, 400e-12)
    assert measure.charge_per_cycle(time, current, PERIOD, 5 * PERIOD, PERIOD) == pytest.approx(0.68e-15, rel=0.01)


@pytest.mark.parametrize("start, stop", [(PERIOD, 4.5 * PERIOD), (0.0, 7 * PERIOD), (2 * PERIOD, PERIOD)])
def test_charge_over_a_bad_span_fails(start, stop):
    time, current = pump_current(6, 400e-12, 417e-12)
    with pytest.raises(MeasureError):
        measure.charge_per_cycle(time, current, start, stop, PERIOD)


# parts of the offset

def test_parts_of_a_known_offset_add_up():
    parts = measure.offset_parts(-25e-12, -17e-12, -8e-12, 0.0, ICP)
    assert parts == pytest.approx({"pump": -17e-12, "skew": -8e-12, "rest": 0.0}, abs=1e-16)
    # 0.2 fC delivered a cycle at 40 uA is 5 ps, taken from the pump's part and left as the rest
    parts = measure.offset_parts(-25e-12, -17e-12, -8e-12, 0.2e-15, ICP)
    assert parts == pytest.approx({"pump": -22e-12, "skew": -8e-12, "rest": 5e-12}, abs=1e-16)
    assert sum(parts.values()) == pytest.approx(-25e-12, abs=1e-16)


@pytest.mark.parametrize("current, charge", [(0.0, 0.0), (-ICP, 0.0), (ICP, math.nan)])
def test_parts_without_a_current_or_charge_fail(current, charge):
    with pytest.raises(MeasureError):
        measure.offset_parts(-25e-12, -17e-12, -8e-12, charge, current)


def test_the_bench_prints_the_parts_with_its_current():
    figures = {"phase_error_ps": -25.0, "pump_lead_ps": -17.0, "pin_skew_ps": -8.0, "pump_net_charge_fc": 0.2}
    parts = loop.offset_parts(figures, ICP)
    assert parts["offset_pump_ps"] == pytest.approx(-22.0)
    assert parts["offset_skew_ps"] == pytest.approx(-8.0)
    assert parts["offset_rest_ps"] == pytest.approx(5.0)
    assert parts["pump_own_charge_fc"] == pytest.approx(0.2 + 0.68)


# the lock deck's figures from a known waveform table

def ramp(time, rises, falls, vdd, edge=20e-12):
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return vdd * level


def lock_table(offset, to_up, to_down, own_charge, vdd=1.8, cycles=40, step=2e-12):
    """Pins, pump inputs and the probe's current of a locked loop: each cycle's UP and DN end together, and the
    pump adds own_charge as a short pulse, so that its net charge follows from the lead and own_charge."""
    time = np.arange(0, decks.START + (cycles + 0.5) * PERIOD, step)
    reference = decks.START + 5e-9 + np.arange(cycles) * PERIOD
    feedback = reference + offset
    up, down = reference + to_up, feedback + to_down
    reset = np.maximum(up, down) + 400e-12
    output = ICP * ramp(time, up, reset, 1.0) - ICP * ramp(time, down, reset, 1.0)
    output += own_charge / 100e-12 * ramp(time, reset + 100e-12, reset + 200e-12, 1.0)
    return {
        "time": time,
        "v(ref)": ramp(time, reference, reference + PERIOD / 2, vdd, 80e-12),
        "v(xdut.fbpfd)": ramp(time, feedback, feedback + PERIOD / 2, vdd, 80e-12),
        "v(xdut.vctrl)": np.full_like(time, 0.9),
        "v(xdut.vreg)": np.full_like(time, 1.2),
        "i(vdd)": np.full_like(time, -1e-3),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.up)": ramp(time, up, reset, vdd),
        "v(xdut.dn)": ramp(time, down, reset, vdd),
        # the probe's current flows into the pump's OUT pin
        decks.PUMP_PROBE: -output,
    }


def test_lock_deck_parts_of_a_known_table():
    setup = spice.Setup(None, None, None, vdd=1.8)
    # 0.68 fC of the pump's own charge at 40 uA wants DN 17 ps ahead, and the pins add 8 ps
    waves = lock_table(-25e-12, 470e-12, 478e-12, 0.68e-15)
    figures, _ = decks.judge_lock(setup, waves, 1.4e9)
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(-25.0, abs=0.05)
    assert figures["pump_lead_ps"] == pytest.approx(-17.0, abs=0.05)
    assert figures["pin_skew_ps"] == pytest.approx(-8.0, abs=0.05)
    assert figures["pump_net_charge_fc"] == pytest.approx(0.0, abs=0.01)
    parts = loop.offset_parts(figures, ICP)
    assert parts["offset_pump_ps"] == pytest.approx(-17.0, abs=0.3)
    assert parts["offset_rest_ps"] == pytest.approx(0.0, abs=0.3)
    assert parts["pump_own_charge_fc"] == pytest.approx(0.68, abs=0.01)


def test_lock_deck_charge_keeps_the_probe_sign():
    setup = spice.Setup(None, None, None, vdd=1.8)
    # no own charge: DN 17 ps ahead takes 0.68 fC a cycle out of the filter
    figures, _ = decks.judge_lock(setup, lock_table(-25e-12, 470e-12, 478e-12, 0.0), 1.4e9)
    assert figures["pump_net_charge_fc"] == pytest.approx(-0.68, abs=0.01)


def test_lock_deck_without_the_pump_inputs_fails():
    setup = spice.Setup(None, None, None, vdd=1.8)
    waves = lock_table(-25e-12, 470e-12, 478e-12, 0.68e-15)
    del waves["v(xdut.dn)"]
    with pytest.raises(spice.SimulationError):
        decks.judge_lock(setup, waves, 1.4e9)


# the deck's analog top, expanded for the probe

def test_the_expanded_deck_holds_every_line_of_the_top():
    body = decks.bench()
    assert "xdut.xpump xdut.up xdut.upb xdut.dn xdut.dnb xdut.vctrl xdut.ibpump vdd vss pump" in body
    assert "c.xdut.cw_vctrl xdut.vctrl vss 15f" in body
    assert "xdut.xpfd ref xdut.fbpfd pfd_en xdut.ibpfd xdut.up xdut.upb xdut.dn xdut.dnb phe vdd vss pfd" in body
    assert not [line for line in body.split("\n") if line.startswith("xdut ")]
    _, elements = decks.top_lines(decks.TOP.read_text())
    assert len([line for line in body.split("\n") if ".xdut." in line or line.startswith("xdut.")]) == len(elements)


@pytest.mark.parametrize("old, new", [
    ("xdut ref en pfd_en", "xdut ref pfd_en"),
    ("sevtile\n", "sevtile\nxdut ref en sevtile\n"),
])
def test_a_deck_whose_instance_does_not_match_the_top_fails(old, new):
    body = (spice.ROOT / "benches/loop.sp").read_text()
    assert old in body
    with pytest.raises(spice.SimulationError):
        decks.expanded(body.replace(old, new, 1), decks.TOP.read_text())


def test_a_top_line_the_deck_cannot_expand_fails():
    top = decks.TOP.read_text().replace("cw_up UP VSS 3f", "eamp UP VSS VCTRL VSS 1")
    with pytest.raises(spice.SimulationError):
        decks.expanded((spice.ROOT / "benches/loop.sp").read_text(), top)


PUMP = ".subckt pump UP UPB DN DNB OUT IB VDD VSS\n.ends\n"


def test_the_probe_lands_on_the_pump_output():
    body = decks.bench()
    assert decks.probed_pin(body, decks.TOP.read_text(), PUMP) == 5
    with pytest.raises(spice.SimulationError):
        decks.probed_pin(body, decks.TOP.read_text(), PUMP.replace("DNB OUT IB", "DNB IB OUT"))
    with pytest.raises(spice.SimulationError):
        decks.probed_pin(body.replace("i(xdut.xpump,5)", "i(xdut.xpump,6)"), decks.TOP.read_text(), PUMP)
    with pytest.raises(spice.SimulationError):
        decks.probed_pin(body.replace(".probe i(xdut.xpump,5)", ""), decks.TOP.read_text(), PUMP)
