import math
import re

import numpy as np
import pytest

from sevtile import ring, spice


class Supply:
    vdd = 1.8


def clock_table(path, mhz, stop, divided=8, vreg=1.2, current=-1e-3, stall=None):
    time = np.arange(0, stop, 5e-12)
    phase = (time * mhz * 1e6) % 1
    clock = np.where(phase < 0.5, 1.8, 0.0)
    if stall is not None:
        clock[time > stall] = 0.0
    divided_phase = (time * mhz * 1e6 / divided) % 1
    fb = np.where(divided_phase < 0.5, 1.8, 0.0)
    with open(path, "w") as stream:
        stream.write("time v(clk) v(fb) v(vreg) i(vdd)\n")
        for row in zip(time, clock, fb, np.full_like(time, vreg), np.full_like(time, current)):
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def test_judge_reads_a_known_clock(tmp_path):
    point = ring.Point(0, 0.9)
    figures = ring.judge(Supply, point, clock_table(tmp_path / "point.txt", 1000.0, 30e-9))
    assert figures["freq_mhz"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["vreg_v"] == pytest.approx(1.2)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_judge_counts_division_at_the_ratio(tmp_path):
    good = ring.judge(Supply, ring.Point(0, 1.35, 8, 40, True), clock_table(tmp_path / "good.txt", 1000.0, 60e-9))
    wrong = ring.judge(Supply, ring.Point(0, 1.35, 8, 40, True), clock_table(tmp_path / "wrong.txt", 1000.0, 60e-9, divided=16))
    assert good["division_errors"] == 0
    assert wrong["division_errors"] > 0


def test_a_clock_that_stops_reads_no_frequency(tmp_path):
    figures = ring.judge(Supply, ring.Point(15, 0.9), clock_table(tmp_path / "point.txt", 500.0, 40e-9, stall=8e-9))
    assert math.isnan(figures["freq_mhz"])


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(spice.SimulationError):
        ring.judge(Supply, ring.Point(0, 0.9), path)
    with pytest.raises(spice.SimulationError):
        ring.judge(Supply, ring.Point(0, 0.9), tmp_path / "missing.txt")


def test_a_run_is_its_settling_then_its_cycles_at_the_fit_s_share():
    low = ring.Point(15, 0.45, cycles=ring.FLOOR_CYCLES)
    assert ring.run_length(low, 100e6) == pytest.approx(50e-9 + 20 / (0.7 * 100e6))
    assert ring.run_length(ring.Point(0, 0.9), 1e9) == pytest.approx(4e-9 + 11 / (0.5 * 1e9))
    assert ring.run_length(low, 100e6, 2.0) == pytest.approx(50e-9 + 40 / (0.7 * 100e6))


def fake_session(stalls):
    """A spice.run that writes each point's table at 3 GHz, faster than the fit of any band, the clock stalling
    at stalls[(band 1 or not, run)] where given."""
    runs = []

    def run(setup, body, name):
        runs.append(name)
        points = re.findall(r"alter vband0 dc=(\S+)\n.*?tran \S+ (\S+) .*?\nwrdata (\S+) ", body, re.S)
        for band_bit, stop, path in points:
            stall = stalls.get((float(band_bit) > 0, name))
            clock_table(path, 3000.0, float(stop), stall=stall)
        return {}, "", 0.0
    return run, runs


def test_a_point_whose_run_is_short_runs_again_longer(tmp_path, monkeypatch):
    run, runs = fake_session({(True, "sweep"): 5e-9})
    monkeypatch.setattr(spice, "run", run)
    setup = spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path)
    setup.vdd, setup.corner, setup.temp = 1.8, "tt", 27.0
    found = ring.session(setup, [ring.Point(0, 0.9), ring.Point(1, 0.9)])
    assert runs == ["sweep", "sweep_long"]
    assert found[ring.Point(1, 0.9)]["freq_mhz"] == pytest.approx(3000.0, rel=3e-3)
    assert found[ring.Point(0, 0.9)]["freq_mhz"] == pytest.approx(3000.0, rel=3e-3)


def test_a_ring_that_stays_stopped_reads_no_frequency_after_one_rerun(tmp_path, monkeypatch):
    run, runs = fake_session({(True, "sweep"): 5e-9, (True, "sweep_long"): 5e-9})
    monkeypatch.setattr(spice, "run", run)
    setup = spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path)
    setup.vdd, setup.corner, setup.temp = 1.8, "tt", 27.0
    found = ring.session(setup, [ring.Point(0, 0.9), ring.Point(1, 0.9)])
    assert runs == ["sweep", "sweep_long"]
    assert math.isnan(found[ring.Point(1, 0.9)]["freq_mhz"])
    assert found[ring.Point(0, 0.9)]["freq_mhz"] == pytest.approx(3000.0, rel=3e-3)


def test_a_floor_point_with_one_fb_edge_is_short():
    assert ring.short(ring.Point(3, 0.45, cycles=ring.FLOOR_CYCLES), {"freq_mhz": 80.0, "fb_edges": 1})
    assert not ring.short(ring.Point(3, 0.45, cycles=ring.FLOOR_CYCLES), {"freq_mhz": 80.0, "fb_edges": 2})
    # the model's shape points at 0.45 V count only their clock
    assert not ring.short(ring.Point(3, 0.45), {"freq_mhz": 80.0, "fb_edges": 1})
    assert not ring.short(ring.Point(3, 0.9), {"freq_mhz": 800.0, "fb_edges": 1})
    assert ring.short(ring.Point(3, 0.9), {"freq_mhz": math.nan, "fb_edges": 5})
