import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402


def write_logs(folder, skip=None, garble=None):
    for index, corner in enumerate(results_table.CORNERS):
        log = folder / "loop" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = ["* corner line that is no figure = at all"]
        for number, name in enumerate(results_table.LOOP_FIGURES):
            if (corner, name) == skip:
                continue
            value = "locked" if (corner, name) == garble else f"{(index + 1) * (number + 1) * -1.5:g}"
            lines.append(f"{name} = {value}")
        log.write_text("\n".join(lines) + "\n")


def test_loop_table_puts_each_corner_in_its_column(tmp_path):
    write_logs(tmp_path)
    lines = results_table.loop_table(tmp_path).splitlines()
    assert lines[2] == "| preset_band | -1.5 | -3 | -4.5 |"
    assert lines[-1].startswith("| wall_s | -34.5 | -69 | -103.5 |")
    assert len(lines) == 2 + len(results_table.LOOP_FIGURES)


@pytest.mark.parametrize("skip, garble", [(("ss", "power_mw"), None), (None, ("ff", "cpu_s"))])
def test_a_missing_or_garbled_loop_figure_fails(tmp_path, skip, garble):
    write_logs(tmp_path, skip, garble)
    with pytest.raises(SystemExit):
        results_table.loop_table(tmp_path)


def test_a_missing_corner_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "loop" / "ff" / "command.log").unlink()
    with pytest.raises(SystemExit):
        results_table.loop_table(tmp_path)


def test_replace_needs_both_markers():
    text = "a <!-- b --> old <!-- e --> z"
    assert results_table.replace(text, "<!-- b -->", "<!-- e -->", "new") == "a <!-- b -->\nnew\n<!-- e --> z"
    with pytest.raises(SystemExit):
        results_table.replace("no markers", "<!-- b -->", "<!-- e -->", "new")
