import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sevtile import loops, spice

CASES = Path(__file__).parent / "cases" / "loops"
FREQUENCY = np.logspace(0, 10, 201)


def three_poles(frequency, gain=1e4, poles=(1e3, 5e6, 40e6)):
    s = 2j * np.pi * np.asarray(frequency, float)
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def exact_margins(gain=1e4, poles=(1e3, 5e6, 40e6)):
    """Phase margin, gain margin and crossover of three_poles, by root finding on its exact magnitude and phase."""
    magnitude = lambda f: gain / np.prod([np.hypot(1, f / pole) for pole in poles])
    phase = lambda f: -sum(np.degrees(np.arctan(f / pole)) for pole in poles)
    crossover = brentq(lambda f: magnitude(f) - 1, 1.0, 1e10)
    at_180 = brentq(lambda f: phase(f) + 180, 1e3, 1e10)
    return 180 + phase(crossover), -20 * np.log10(magnitude(at_180)), crossover


# margins

def test_margins_of_a_known_loop():
    pm, gm, crossover = exact_margins()
    found = loops.margins(FREQUENCY, three_poles(FREQUENCY))
    assert found["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert found["gm_db"] == pytest.approx(gm, abs=0.2)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert found["dc_db"] == pytest.approx(80.0, abs=0.01)
    # a loop with twice the gain crosses higher, with less margin on both counts
    doubled = loops.margins(FREQUENCY, three_poles(FREQUENCY, gain=2e4))
    assert doubled["crossover_hz"] > 1.3 * crossover
    assert doubled["pm_deg"] < pm - 5
    assert doubled["gm_db"] == pytest.approx(gm - 20 * np.log10(2), abs=0.2)


def test_margins_of_a_right_half_plane_zero():
    s = 2j * np.pi * FREQUENCY
    plain = three_poles(FREQUENCY, gain=1e5, poles=(1e3, 200e6))
    zero = 20e6
    found_left = loops.margins(FREQUENCY, plain * (1 + s / (2 * np.pi * zero)))
    found_right = loops.margins(FREQUENCY, plain * (1 - s / (2 * np.pi * zero)))
    assert found_right["pm_deg"] < found_left["pm_deg"] - 60


def test_a_positive_loop_is_no_negative_loop():
    with pytest.raises(loops.LoopError, match="not negative"):
        loops.margins(FREQUENCY, -three_poles(FREQUENCY))


def test_a_loop_without_crossover_fails():
    with pytest.raises(loops.LoopError, match="does not cross unity"):
        loops.margins(FREQUENCY, three_poles(FREQUENCY, gain=0.5))
    with pytest.raises(loops.LoopError, match="does not cross unity"):
        loops.margins(FREQUENCY[:60], three_poles(FREQUENCY[:60]))


def test_the_positive_core_reads_its_largest_gain():
    s = 2j * np.pi * FREQUENCY
    flat = loops.margins(FREQUENCY, -0.6 / (1 + s / (2 * np.pi * 5e6)), negative=False)
    assert flat["peak"] == pytest.approx(0.6, rel=0.001)
    assert flat["dc_db"] == pytest.approx(20 * np.log10(0.6), abs=0.01)
    assert "pm_deg" not in flat
    # a lead ahead of the last pole lifts the gain to 0.75 above DC's 0.5
    lead = -0.5 * (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 1.5e6)) / (1 + s / (2 * np.pi * 1e9))
    assert loops.margins(FREQUENCY, lead, negative=False)["peak"] == pytest.approx(0.75, rel=0.01)


# Tian's combination

def probe_runs(driver_gain, driver_impedance, load_impedance):
    """The probe's two observations of a loop with a driver of open-circuit gain -G and output impedance Za into
    a load Zb: the gate node with 1 V in the probe, and ngspice's branch current with 1 A into the driver node."""
    voltage_gain = driver_gain + driver_impedance / load_impedance
    gate = 1 / (1 + voltage_gain)
    node = 1 / (1 / load_impedance + (driver_gain + 1) / driver_impedance)
    return gate, -node / load_impedance


def test_tian_recovers_a_known_loop():
    s = 2j * np.pi * FREQUENCY
    driver_gain = 500 / (1 + s / (2 * np.pi * 1e4))
    driver_impedance = 20e3 / (1 + s * 20e3 * 1e-12)
    load_impedance = 5e3 + 1 / (s * 2e-12)
    expected = driver_gain * load_impedance / (driver_impedance + load_impedance)
    found = loops.tian(*probe_runs(driver_gain, driver_impedance, load_impedance))
    assert np.allclose(found, expected, rtol=1e-9)
    # the voltage run alone misses the loading, which the current run corrects
    gate, _ = probe_runs(driver_gain, driver_impedance, load_impedance)
    assert not np.allclose(-(gate - 1) / gate, expected, rtol=0.01)


def test_tian_keeps_the_sign_of_a_positive_loop():
    s = 2j * np.pi * FREQUENCY
    found = loops.tian(*probe_runs(-0.6 + 0 * s, 1e4 + 0 * s, 1e5 + 0 * s))
    assert found[0].real == pytest.approx(-0.6 * 1e5 / 1.1e5)


# worst point

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_point_in_either_order(order):
    figures = {"a": {"pm_deg": 30.0, "gm_db": 12.0, "peak": 0.7}, "b": {"pm_deg": 50.0, "gm_db": 8.0, "peak": 0.5}}
    results = {name: figures[name] for name in order}
    assert loops.worst(results, "pm_deg") == (30.0, "a")
    assert loops.worst(results, "gm_db") == (8.0, "b")
    assert loops.worst(results, "peak", largest=True) == (0.7, "a")


def test_worst_of_no_points_fails():
    with pytest.raises(loops.LoopError):
        loops.worst({}, "pm_deg")


# ngspice output

def test_raw_reads_complex_table():
    found = loops.read_raw(CASES / "loop_voltage.ascii", ["frequency", "v(xpump.gp_probed)"])
    assert found["frequency"].real.tolist() == [1.0, 10.0, 100.0]
    assert found["v(xpump.gp_probed)"][1] == pytest.approx(2e-3 - 1e-3j)


@pytest.mark.parametrize("name", ["loop_truncated.ascii", "loop_garbled.ascii", "absent.raw"])
def test_broken_raw_fails(name):
    with pytest.raises(spice.SimulationError):
        loops.read_raw(CASES / name)


def test_raw_without_the_vector_fails():
    with pytest.raises(spice.SimulationError, match="holds no"):
        loops.read_raw(CASES / "loop_voltage.ascii", ["v(xpump.gn_probed)"])


# probe insertion

REGULATOR = (loops.Break("source_regulator", (("pump", "gp"),)),)


def test_probe_lands_between_driver_and_gates():
    text = (CASES / "regulator.spice").read_text()
    probed, probes = loops.insert_probes(text, REGULATOR)
    lines = probed.split("\n")
    assert any(line.startswith("xm12 up1 gp_probed cmp vdd") and "w=48" in line for line in lines)
    assert any(line.startswith("XM13 UP2 gp_probed CMP VDD") for line in lines)
    # the driver, the resistor, the capacitor and the amplifier inside stay on gp
    assert "x1 cmp gp vdd vss amp" in lines
    assert "xr1 gp z vss sky130_fd_pr__res_high_po_0p35 l=2" in lines
    assert "c1 gp vss 1f" in lines
    assert "xm2 gp a vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=6" in lines
    start = lines.index(".subckt pump out vdd vss")
    end = lines.index(".ends", start)
    assert lines[end - 2:end] == ["vprobe_source_regulator gp_probed gp dc 0 ac 0", "iprobe_source_regulator 0 gp dc 0 ac 0"]
    assert probes["source_regulator"]["gates"] == 2
    assert probes["source_regulator"]["voltage"] == "v(xpump.gp_probed)"
    assert probes["source_regulator"]["branch"] == "i(v.xpump.vprobe_source_regulator)"


def test_unbroken_copy_is_unchanged():
    text = (CASES / "regulator.spice").read_text()
    before = text
    probed, _ = loops.insert_probes(text, REGULATOR)
    assert text == before
    restored = [line.replace("gp_probed", "GP" if line.startswith("XM13") else "gp")
                for line in loops.logical_lines(probed) if not line.startswith(("vprobe_", "iprobe_"))]
    assert restored == loops.logical_lines(text)


def test_probe_by_drain_moves_one_gate():
    text = (CASES / "regulator.spice").read_text()
    probed, probes = loops.insert_probes(text, (loops.Break("half", (("pump", "gp"),), drain="up1"),))
    assert probes["half"]["gates"] == 1
    assert "XM13 UP2 GP CMP VDD" in probed


def test_later_candidate_serves_a_schematic():
    text = (CASES / "regulator.spice").read_text()
    _, probes = loops.insert_probes(text, (loops.Break("amp", (("pump", "a"), ("amp", "a"))),))
    assert probes["amp"]["voltage"] == "v(xpump.x1.a_probed)"


def test_missing_break_net_fails():
    text = (CASES / "regulator.spice").read_text()
    with pytest.raises(loops.LoopError, match="no transistor gate"):
        loops.insert_probes(text, (loops.Break("nowhere", (("pump", "gn"),)),))


def test_bench_break_table_names_every_loop_once():
    names = [loop.name for loop in loops.BREAKS]
    assert len(names) == len(set(names))
    assert set(loops.PUMP_LOOPS + loops.LDO_LOOPS + loops.ONCE_LOOPS) == set(names)
    assert [loop.name for loop in loops.BREAKS if not loop.negative] == ["bias_core"]


# operating points reached by the transient start

CONTROL = "\n".join([".control", "op", "alter vout dc=0.45", "op", "write /run/b100_u0d0_045_op.raw all", "ac dec 20 1 10g",
                     "alter vout dc=0.6", "op", "write /run/b100_u0d0_060_op.raw all", "ac dec 20 1 10g", ".endc"])


def log_of(starts):
    return "".join("Doing analysis at TEMP = 27\n" + ("Note: Transient op started\n" if start else "") for start in starts)


def test_transient_start_names_its_point():
    assert loops.transient_starts(CONTROL, log_of([0, 0, 0, 1, 0])) == {"b100_u0d0_060"}
    assert loops.transient_starts(CONTROL, log_of([1, 1, 0, 0, 1])) == {"b100_u0d0_045"}


def test_transient_start_log_of_another_deck_fails():
    with pytest.raises(spice.SimulationError, match="analyses"):
        loops.transient_starts(CONTROL, log_of([0, 0, 0]))


# operating points that a compared session cannot solve

def compared_session(tmp_path, monkeypatch, log, written):
    folder = tmp_path / "pump_dc"
    folder.mkdir()
    control = "\n".join([".control"] + [line for tag in ("b100_u0d0_045", "b100_u0d0_060")
                                        for line in ("op", f"write {folder / tag}_op.raw all")] + [".endc"])
    for tag in written:
        (folder / f"{tag}_op.raw").write_text("")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({}, log, 1.0))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    setup = spice.Setup(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "ss", 1.71, -40.0)
    return loops.session(setup, deck, control, "pump_dc", compared=True)


def test_an_unsolved_point_is_kept_apart(tmp_path, monkeypatch):
    log = ("Doing analysis at TEMP = -40\nDoing analysis at TEMP = -40\nError: Transient op failed, timestep too small\n"
           "Error during 'write': no writable vector found.\n")
    compared_session(tmp_path, monkeypatch, log, ["b100_u0d0_045"])
    assert loops.UNSOLVED["pump_dc"] == {"b100_u0d0_060"}


def test_another_error_in_a_compared_session_fails(tmp_path, monkeypatch):
    log = "Doing analysis at TEMP = -40\nDoing analysis at TEMP = -40\nError: unknown subckt: pmup\n"
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        compared_session(tmp_path, monkeypatch, log, ["b100_u0d0_045", "b100_u0d0_060"])


def test_a_compared_session_that_solves_nothing_fails(tmp_path, monkeypatch):
    log = "Doing analysis at TEMP = -40\nDoing analysis at TEMP = -40\nError: Transient op failed, timestep too small\n"
    with pytest.raises(spice.SimulationError, match="no operating point"):
        compared_session(tmp_path, monkeypatch, log, [])


def test_too_many_unsolved_points_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(loops, "STARTED", {})
    monkeypatch.setattr(loops, "UNSOLVED", {"pump_dc": {"a", "b"}, "pump_plain": set()})
    with pytest.raises(loops.LoopError, match="solved in both copies"):
        loops.dc_difference(tmp_path / "pump_dc", tmp_path / "pump_plain", ["a", "b", "c", "d"])
