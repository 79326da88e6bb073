import pytest

from sevtile import spice


def test_values_take_printed_figures():
    text = "freq_mhz            =  9.375000e+02 targ= 1e-08\nvreg_v = 0.9\nnoise line\n"
    assert spice.values(text) == {"freq_mhz": 937.5, "vreg_v": 0.9}


def test_values_drop_a_failed_measure():
    text = "meas tran freq_mhz trig v(clk) val=0.9 rise=10 failed!\nfreq_mhz = 937.5\n"
    assert "freq_mhz" not in spice.values(text)


def test_values_drop_what_is_not_a_number():
    assert spice.values("freq_mhz = nan\npower_mw = garbled\n") == {}


def test_kit_cells_are_added_only_when_missing():
    text = "x1 a vss vss vdd vdd y sky130_fd_sc_hd__buf_2\n"
    found = spice.kit_cells(text)
    assert ".subckt sky130_fd_sc_hd__buf_2" in found.lower()
    assert spice.kit_cells(text, ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n") == ""


def test_an_unknown_kit_cell_fails():
    with pytest.raises(spice.SimulationError):
        spice.kit_cells("x1 a b sky130_fd_sc_hd__nokit_9\n")


def test_accepted_points_are_read_from_rusage():
    text = "Transient timepoints = 10125\nAccepted timepoints = 10120\nRejected timepoints = 5\n"
    assert spice.accepted_points(text) == 10120


def test_accepted_points_missing_or_twice_fail():
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("Transient timepoints = 10125\n")
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("Accepted timepoints = 1\nAccepted timepoints = 2\n")
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("Accepted timepoints = many\n")


def test_a_run_that_does_not_wait_passes_two_busy_slots(tmp_path):
    import threading

    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty\n")
    cells.write_text("* empty\n")
    setup = spice.Setup(header, cells, tmp_path, "tt", 1.8, 27.0)
    body = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet mid = v(b)\nprint mid\n.endc\n"
    for _ in range(2):
        spice.SLOTS.acquire()
    try:
        found = {}
        runner = threading.Thread(target=lambda: found.update(spice.run(setup, body, "free", waits=False)[0]))
        runner.start()
        runner.join(60)
        assert not runner.is_alive()
        assert found["mid"] == pytest.approx(0.5)
        assert not spice.SLOTS.acquire(blocking=False)
    finally:
        for _ in range(2):
            spice.SLOTS.release()
