import re

import numpy as np
import pytest

from sevtile import decks, measure, spice

PERIOD = decks.PERIOD
TAU = 0.3e-6


def settling(t, size):
    """FB minus REF after REF is delayed by size: FB starts size early and catches up."""
    return -size * np.exp(-np.asarray(t, dtype=float) / TAU)


def fake_run(truncate=1.0, offset=settling):
    """A spice.run that writes the loop deck's table: REF from the deck's own PWL source, FB rising on each REF edge
    before the step and by offset(t, size) after it."""
    def run(setup, body, name, parameters):
        pairs = [float(word) for word in re.search(r"(?im)^vrefsrc\s.*pwl\((.*)\)", body)[1].split()]
        times, volts = np.array(pairs[0::2]), np.array(pairs[1::2])
        rises = measure.crossings(times, volts, 0.9)
        moved = np.flatnonzero(np.diff(rises) > PERIOD * 1.001)
        step_edge = rises[moved[0] + 1] if moved.size else np.inf
        feedback = [(0.0, 0.0)]
        for rise in rises:
            edge = rise + (offset(rise - step_edge, decks.STEP_SIZE) if rise >= step_edge else 0.0)
            feedback += [(edge - 50e-12, 0.0), (edge + 50e-12, 1.8), (edge + PERIOD / 2, 1.8), (edge + PERIOD / 2 + 1e-10, 0.0)]
        fb_times, fb_volts = np.array(feedback).T
        stop = float(parameters["tstop"]) * truncate
        grid = np.unique(np.concatenate([times, fb_times, [stop]]))
        grid = grid[grid <= stop]
        columns = {"time": grid, "v(ref)": np.interp(grid, times, volts), "v(xdut.fbpfd)": np.interp(grid, fb_times, fb_volts)}
        for extra in ("v(xdut.up)", "v(xdut.dn)", "v(vctrl)", "v(vreg)"):
            columns[extra] = np.zeros_like(grid)
        folder = setup.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "loop.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
        return {}, "Accepted timepoints = 1000\n", 1.0
    return run


@pytest.fixture
def setup(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "bench", lambda setup=None: "title\nvrefsrc refsrc 0 pulse(0 1.8 2n 125p 125p 7.875n 16n)\n.end\n")
    made = spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path)
    made.vdd = 1.8
    return made


def test_a_loop_that_follows_the_model_gives_no_error(setup, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run())
    figures = decks.step_deck(setup, 15, (3, 0.9, 0.9, 1.2), 62.96e-9, settling)
    assert figures["model_step_error_pct"] < 0.5
    assert figures["step_deck_points"] == 1000


def test_a_model_of_twice_the_settling_time_or_the_wrong_sign_is_caught(setup, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run())
    slow = decks.step_deck(setup, 15, (3, 0.9, 0.9, 1.2), 62.96e-9,
                           lambda t, size: -size * np.exp(-np.asarray(t) / (2 * TAU)))
    assert 10 < slow["model_step_error_pct"] < 40
    wrong = decks.step_deck(setup, 15, (3, 0.9, 0.9, 1.2), 62.96e-9, lambda t, size: -settling(t, size))
    assert wrong["model_step_error_pct"] > 150


def test_the_step_deck_starts_on_feedback_and_steps_after_its_hold(setup, monkeypatch):
    seen = {}

    def run(setup, body, name, parameters):
        seen.update(parameters, body=body)
        return fake_run()(setup, body, name, parameters)
    monkeypatch.setattr(spice, "run", run)
    decks.step_deck(setup, 15, (3, 0.9, 0.9, 1.2), 62.96e-9, settling)
    first = float(seen["tref"])
    assert first == pytest.approx(62.96e-9 - 3 * PERIOD - decks.REF_EDGE / 2, abs=1e-12)
    pairs = [float(word) for word in re.search(r"pwl\((.*)\)", seen["body"])[1].split()]
    rises = measure.crossings(np.array(pairs[0::2]), np.array(pairs[1::2]), 0.9)
    moved = np.flatnonzero(np.diff(rises) > PERIOD * 1.001)
    assert moved.size == 1
    # REF's first edge is at START's cycle; the step comes STEP_HOLD cycles after START
    assert rises[moved[0] + 1] - rises[0] == pytest.approx((3 + 1 + decks.STEP_HOLD) * PERIOD + decks.STEP_SIZE, abs=1e-12)


def test_a_step_deck_that_ends_early_fails(setup, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(truncate=0.3))
    with pytest.raises((spice.SimulationError, measure.MeasureError)):
        decks.step_deck(setup, 15, (3, 0.9, 0.9, 1.2), 62.96e-9, settling)
