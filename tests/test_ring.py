import math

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
