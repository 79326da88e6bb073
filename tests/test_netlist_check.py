import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "netlist_check.py"
spec = importlib.util.spec_from_file_location("netlist_check", SCRIPT)
netlist_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_check)

NETLIST = """** sch_path: /somewhere/cells/cell.sch
.subckt cell A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XM2 A B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
.ends
"""


@pytest.fixture
def folders(tmp_path):
    built, references = tmp_path / "built", tmp_path / "references"
    built.mkdir()
    (built / "cell.spice").write_text(NETLIST)
    netlist_check.renew(built / "cell.spice", references)
    return built, references


def test_an_equal_netlist_passes(folders, capsys):
    built, references = folders
    (built / "cell.spice").write_text(NETLIST.replace("/somewhere", "/elsewhere"))
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 0


def test_the_reference_keeps_no_absolute_path(folders):
    _, references = folders
    text = (references / "cell.spice").read_text()
    assert text.startswith("* reference netlist of cell")
    assert "/somewhere" not in text


def test_a_changed_line_fails_naming_cell_and_line(folders, capsys):
    built, references = folders
    (built / "cell.spice").write_text(NETLIST.replace("W=4", "W=2"))
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 1
    error = capsys.readouterr().err
    assert "cell: netlist line 3 differs" in error
    assert "reference: XM2 A B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4" in error
    assert "built:     XM2 A B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2" in error


def test_a_swapped_pair_of_nets_fails(folders, capsys):
    built, references = folders
    (built / "cell.spice").write_text(NETLIST.replace("XM1 A B", "XM1 B A"))
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 1
    assert "line 2 differs" in capsys.readouterr().err


def test_a_dropped_device_fails(folders, capsys):
    built, references = folders
    lines = NETLIST.splitlines(keepends=True)
    (built / "cell.spice").write_text("".join(lines[:3] + lines[4:]))
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 1
    assert "cell: netlist line 3 differs" in capsys.readouterr().err


def test_a_missing_reference_fails(folders, capsys):
    built, references = folders
    (references / "cell.spice").unlink()
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 1
    assert "cell: no reference netlist" in capsys.readouterr().err


def test_a_missing_netlist_fails(folders, capsys):
    built, references = folders
    (built / "cell.spice").unlink()
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 1
    assert "cell: no built netlist" in capsys.readouterr().err


def test_an_empty_reference_fails(folders, capsys):
    built, references = folders
    (references / "cell.spice").write_text(netlist_check.HEADER.format(cell="cell"))
    assert netlist_check.main([str(references), str(built / "cell.spice")]) == 1
    assert "is empty" in capsys.readouterr().err
