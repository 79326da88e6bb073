import numpy as np
import pytest

from sevtile import decks, loop, model, spice

PERIOD = 1 / 62.5e6


def decaying(size, tau_cycles):
    times = np.arange(256) * PERIOD
    return times, size * np.exp(-np.arange(256) / tau_cycles)


def test_settle_count_is_where_the_offset_last_leaves_the_bound(monkeypatch):
    # 1 ns decaying by e every 10 cycles stays under 5 ps from cycle 53 on (ln 200 = 5.30)
    monkeypatch.setattr(model, "phase_step", lambda *args, **kwargs: decaying(1e-9, 10))
    assert loop.settle_cycles(None, 27.0) == 53
    monkeypatch.setattr(model, "phase_step", lambda *args, **kwargs: decaying(-1e-9, 20))
    assert loop.settle_cycles(None, 27.0) == 106


def test_a_model_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(model, "phase_step", lambda *args, **kwargs: decaying(1e-9, 1e6))
    with pytest.raises(model.ModelError):
        loop.settle_cycles(None, 27.0)


def test_step_response_scales_with_the_step(monkeypatch):
    monkeypatch.setattr(model, "phase_step", lambda *args, **kwargs: decaying(-decks.STEP_SIZE, 10))
    offset = loop.step_response(None, 27.0)
    assert offset(0.0, decks.STEP_SIZE) == pytest.approx(-decks.STEP_SIZE)
    assert offset(10 * PERIOD, 2 * decks.STEP_SIZE) == pytest.approx(-2 * decks.STEP_SIZE / np.e)


def test_pump_currents_need_every_point(tmp_path):
    setup = spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(spice.SimulationError):
        loop.pump_currents(setup)
    (tmp_path / "pump").mkdir()
    lines = [f"source_ua_{round(v * 100):03d} = {40 + v}\nsink_ua_{round(v * 100):03d} = {40 - v}" for v in loop.PUMP_POINTS]
    (tmp_path / "pump/run.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spice.SimulationError):
        loop.pump_currents(setup)
    (tmp_path / "pump/run.log").write_text("\n".join(lines) + "\n")
    sources, sinks = loop.pump_currents(setup)
    assert sources[0] == pytest.approx(40.45e-6) and sinks[-1] == pytest.approx(38.65e-6)


def test_the_stepped_deck_needs_one_reference_source():
    body = "title\nvrefsrc refsrc 0 pulse(0 1.8 2n 100p 100p 7.9n 16n)\n.end\n"
    text = decks.stepped(body, 1.8, 2e-9, 200e-9, 100e-9, 0.5e-9)
    assert "pwl(" in text and "pulse(" not in text
    with pytest.raises(spice.SimulationError):
        decks.stepped(body.replace("vrefsrc", "vother"), 1.8, 2e-9, 200e-9, 100e-9, 0.5e-9)


def test_the_preset_moves_toward_the_target_frequency(monkeypatch):
    # FB 1 % slow at N = 15 with 1 GHz/V of gain wants 9.375 mV more
    period = PERIOD * 1.01
    monkeypatch.setattr(decks, "feedback_edges", lambda *args: 70e-9 + period * np.arange(12))
    point, shift = decks.tuned(None, 15, (3, 0.9, 0.9, 1.2), 1e9)
    assert shift == pytest.approx(15 * 62.5e6 * (1 - 1 / 1.01) / 1e9, rel=1e-6)
    assert point == pytest.approx((3, 0.9 + shift, 0.9 + shift, 1.2 + shift))
    monkeypatch.setattr(decks, "feedback_edges", lambda *args: 70e-9 + PERIOD / 1.01 * np.arange(12))
    assert decks.tuned(None, 15, (3, 0.9, 0.9, 1.2), 1e9)[1] < 0


def test_a_ring_far_from_the_model_or_a_silent_divider_fails(monkeypatch):
    monkeypatch.setattr(decks, "feedback_edges", lambda *args: 70e-9 + PERIOD * 1.2 * np.arange(12))
    with pytest.raises(spice.SimulationError):
        decks.tuned(None, 15, (3, 0.9, 0.9, 1.2), 1e9)
    monkeypatch.setattr(decks, "feedback_edges", lambda *args: np.array([70e-9, 86e-9]))
    with pytest.raises(spice.SimulationError):
        decks.tuned(None, 15, (3, 0.9, 0.9, 1.2), 1e9)
