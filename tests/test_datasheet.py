import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "datasheet_values.csv"
REPORT = CASES / "datasheet_pump_report.json"
LOW = {"name": "range_low", "figure": "ring.lowest_mhz", "max": 500, "about": "transistors: lowest"}
HIGH = {"name": "range_high", "figure": "ring.highest_mhz", "min": 937.5, "about": "transistors: highest"}
SKEW = {"name": "pfd_skew", "figure": "pfd.skew_ps", "min": -2, "max": 2, "about": "transistors: skew"}


def test_worst_of_each_corner_against_a_max():
    values = datasheet.read_values(VALUES)
    corners = datasheet.by_corner(LOW, values["range_low"])
    assert corners["tt"] == (108.9, "tt temp=125")
    assert corners["ss"] == (69.9, "ss temp=-40")
    assert "ff" not in corners


def test_worst_in_both_orders():
    entries = [(53.5, "tt temp=-40"), (108.9, "tt temp=125")]
    assert datasheet.worst(LOW, entries) == datasheet.worst(LOW, entries[::-1]) == (108.9, "tt temp=125")
    high = [(2271.0, "tt temp=-40"), (3100.0, "tt temp=125")]
    assert datasheet.worst(HIGH, high) == datasheet.worst(HIGH, high[::-1]) == (2271.0, "tt temp=-40")


def test_two_sided_limit_takes_the_nearer_bar_with_its_sign():
    values = datasheet.read_values(VALUES)
    corners = datasheet.by_corner(SKEW, values["pfd_skew"])
    assert corners["ss"][0] == -2.5
    assert datasheet.status(SKEW, values["pfd_skew"]) == "missed"
    assert datasheet.status(SKEW, [(-0.15, "tt"), (1.9, "ff")]) == "met"


def test_status_of_stretch_printed_and_unmeasured_rows():
    values = datasheet.read_values(VALUES)
    spread = {"name": "pump_mismatch_spread", "figure": "pump.mismatch_pct", "max": 3, "stretch": True}
    assert datasheet.by_corner(spread, values["pump_mismatch_spread"])["tt"][0] == 7.8
    assert datasheet.status(spread, values["pump_mismatch_spread"]) == "stretch, missed"
    assert datasheet.status({"name": "icp_r1", "figure": "bias.icp_r1_v"}, values["icp_r1"]) == "printed"
    assert datasheet.status(LOW, []) == "not measured"


def test_open_rows_carry_their_recorded_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("sevtile:spec:pfd_skew    -2.5 ps at ss, three attempts\npump:spec:pfd_skew  other file\n")
    values = datasheet.read_values(VALUES)
    text = datasheet.open_block([LOW, SKEW, HIGH | {"name": "absent"}], values, datasheet.read_pending(pending))
    assert "``pfd_skew`` (missed): -2.5 ps at ss, three attempts" in text
    assert "``absent`` (not measured): no reason is recorded" in text
    assert "range_low" not in text


@pytest.mark.parametrize("text", [
    "row,where,number\nrange_low,tt,1\n",
    "row,where,value,unit,netlist\nrange_low,tt,fast,MHz,schematic\n",
    "row,where,value,unit,netlist\nrange_low,hot,1,MHz,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_values(path)


def test_markers_must_stand_once():
    assert datasheet.fill("a\n.. begin generated run\nold\n.. end generated run\nb", "run", "new") == \
        "a\n.. begin generated run\n\nnew\n\n.. end generated run\nb"
    with pytest.raises(ValueError):
        datasheet.fill("no markers", "run", "new")
    with pytest.raises(ValueError):
        datasheet.fill(".. begin generated run\n.. end generated run\n.. begin generated run", "run", "new")


def test_layout_block_reads_the_pump_report(tmp_path):
    text = datasheet.layout_block(REPORT)
    assert "7241 um2" in text and "78 devices and 8 ports match" in text and "ended OPEN" in text
    report = json.loads(REPORT.read_text())
    del report["checks"]["lvs"]
    broken = tmp_path / "report.json"
    broken.write_text(json.dumps(report))
    with pytest.raises(ValueError):
        datasheet.layout_block(broken)


def test_a_missing_run_fails(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("")
    assert datasheet.main([str(tmp_path / "absent.csv"), "--run", "x", "--datasheet", str(sheet),
                           "--pump-report", str(REPORT), "--flow-log", str(tmp_path / "absent.log")]) == 1


def test_logic_block_reads_the_flow_figures(tmp_path):
    log = tmp_path / "command.log"
    figures = ("cell_count = 1196\ncell_area_um2 = 9484.2\ncore_area_um2 = 19526.0\nroute_violations = 0\n"
               "setup_slack_slow_ns = 0.3911\nhold_slack_slow_ns = 0.5886\nsetup_slack_fast_ns = 2.2394\n"
               "hold_slack_fast_ns = -0.1048\n")
    log.write_text("flow finished\n" + figures)
    text = datasheet.logic_block(log)
    assert "1196" in text and "19526 um2" in text and "-0.105 ns" in text and "+0.391 ns" in text
    log.write_text(figures.replace("cell_count = 1196", "cell_count = many"))
    with pytest.raises(ValueError):
        datasheet.logic_block(log)
    log.write_text(figures.replace("hold_slack_fast_ns = -0.1048\n", ""))
    with pytest.raises(ValueError):
        datasheet.logic_block(log)


def test_power_block_states_the_largest_gap():
    values = {"power_ring_ldo": [(1.1, "tt"), (0.8, "ss")], "power": [(3.2, "tt")],
              "power_gap": [(0.09, "tt"), (-0.31, "ss"), (0.03, "ff")]}
    text = datasheet.power_block(values)
    assert "within 0.31 %" in text and "1.1" in text and "0.8" in text
    assert "no gap" in datasheet.power_block({"power_ring_ldo": [(1.1, "tt")]})
    assert "no power by block" in datasheet.power_block({"power": [(3.2, "tt")]})
