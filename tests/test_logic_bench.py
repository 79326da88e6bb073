import json

import pytest

from sevtile import logic_bench


def case(name, *checks):
    return {"case": name, "complete": True,
            "checks": [{"check": what, "passed": passed, "detail": "", "listed": listed} for what, passed, listed in checks]}


def unknown(count):
    return {"case": logic_bench.UNKNOWN_CASE, "unknown_outputs": count, "names": ["lock"] if count else []}


def write(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def test_counts_failed_checks_and_unknown_outputs(tmp_path):
    records = [unknown(3), case("a", ("x", True, False), ("y", False, False)), case("b", ("z", False, False), ("w", False, False))]
    failures, count, lines = logic_bench.summarise(logic_bench.read_results(write(tmp_path / "r", records)), ["a", "b"])
    assert (failures, count) == (3, 3)
    assert any(line.startswith("a: MISS") for line in lines)


def test_listed_miss_is_printed_and_does_not_gate(tmp_path):
    records = [unknown(0), case("a", ("x", True, False), ("model", False, True))]
    failures, count, lines = logic_bench.summarise(records, ["a"])
    assert (failures, count) == (0, 0)
    assert any("listed miss model" in line for line in lines)
    assert lines[-1].endswith(": 1")


def test_order_of_cases_does_not_matter():
    first = [unknown(0), case("a", ("x", False, False)), case("b", ("y", True, False))]
    assert logic_bench.summarise(first, ["a", "b"])[:2] == logic_bench.summarise(first[::-1], ["b", "a"])[:2] == (1, 0)


def test_case_without_record_fails():
    with pytest.raises(RuntimeError, match="no record: b"):
        logic_bench.summarise([unknown(0), case("a", ("x", True, False))], ["a", "b"])


def test_missing_reset_count_fails():
    with pytest.raises(RuntimeError, match="unknown outputs"):
        logic_bench.summarise([case("a", ("x", True, False))], ["a"])


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(RuntimeError, match="was not written"):
        logic_bench.read_results(tmp_path / "absent")
    garbled = tmp_path / "garbled"
    garbled.write_text('{"case": "a", "checks": [\n')
    with pytest.raises(RuntimeError, match="does not parse"):
        logic_bench.read_results(garbled)


def test_every_case_of_the_bench_is_expected():
    names = logic_bench.case_names()
    assert {"reset_outputs", "calibration_fails", "ratio_change", "slip_rezeroes", "drift_gating"} <= set(names)
    assert len(names) == len(set(names))


def test_case_without_checks_fails():
    with pytest.raises(RuntimeError, match="ran no check"):
        logic_bench.summarise([unknown(0), case("a")], ["a"])
