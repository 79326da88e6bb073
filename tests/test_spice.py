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
