import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402


def stamp(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def test_each_run_spans_its_first_and_last_file(tmp_path):
    stamp(tmp_path / "ring/tt/run.sp", 1000)
    stamp(tmp_path / "ring/tt/run.log", 1600)
    stamp(tmp_path / "pump/tt/run.sp", 1000)
    stamp(tmp_path / "pump/tt/run.log", 1030)
    times = bench_times.run_times(tmp_path)
    assert times[("ring", "tt")] == pytest.approx(600)
    assert times[("pump", "tt")] == pytest.approx(30)


def test_longest_run_is_listed_first_in_either_order(tmp_path, capsys):
    for first, second in ((100, 900), (900, 100)):
        spec = tmp_path / f"case{first}/sevtile/spec"
        stamp(spec / "loop/tt/a", 0)
        stamp(spec / "loop/tt/b", first)
        stamp(spec / "loop/ss/a", 0)
        stamp(spec / "loop/ss/b", second)
        assert bench_times.main([str(tmp_path / f"case{first}")]) == 0
        line = capsys.readouterr().out.strip()
        assert "2 runs" in line and "15.0 min" in line
        assert ("(tt)" if first > second else "(ss)") in line


def test_an_empty_run_folder_fails(tmp_path):
    (tmp_path / "sevtile/spec/loop/tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.main([str(tmp_path)])


def test_a_missing_run_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1
