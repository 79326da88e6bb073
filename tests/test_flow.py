import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sevtile import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SLACK = (CASES / "corner_slack.rpt").read_text()
FINAL = (CASES / "final_metrics.json").read_text()
ROUTE = (CASES / "route_metrics.json").read_text()
DRC = (CASES / "route_drc.rpt").read_text()


def swap_rows(report, first, second):
    lines = report.splitlines()
    index_first = next(k for k, line in enumerate(lines) if line.rstrip().endswith(first))
    index_second = next(k for k, line in enumerate(lines) if line.rstrip().endswith(second))
    lines[index_first], lines[index_second] = lines[index_second], lines[index_first]
    return "\n".join(lines)


def drop_section(report, title):
    sections = report.split("\n\n==========")
    kept = [section for section in sections if title not in section]
    assert len(kept) == len(sections) - 1
    return "\n\n==========".join(kept)


# corner slack
def test_known_slacks():
    slacks = flow.corner_slacks(SLACK)
    assert slacks == {("setup", "slow"): -0.9181, ("hold", "slow"): 0.5917,
                      ("setup", "fast"): 1.8631, ("hold", "fast"): 0.1052}


def test_negative_slack_keeps_its_sign():
    report = SLACK.replace("   -0.9181", "    0.9181").replace("   11.2196", "   -2.5000")
    assert flow.corner_slacks(report)[("setup", "slow")] == -2.5


@pytest.mark.parametrize("order", ["given", "swapped"])
def test_worst_of_two_rows_in_either_order(order):
    report = SLACK if order == "given" else swap_rows(SLACK, "0.1259", "0.1052")
    assert flow.corner_slacks(report)[("hold", "fast")] == 0.1052
    report = SLACK if order == "given" else swap_rows(SLACK, "1.8321", "-0.9181")
    assert flow.corner_slacks(report)[("setup", "slow")] == -0.9181


def test_corners_are_not_mixed():
    report = SLACK.replace("corner slow", "corner other").replace("corner fast", "corner slow") \
        .replace("corner other", "corner fast")
    slacks = flow.corner_slacks(report)
    assert slacks[("setup", "slow")] == 1.8631 and slacks[("setup", "fast")] == -0.9181


def test_missing_section_fails():
    with pytest.raises(flow.ReportError, match="hold at fast"):
        flow.corner_slacks(drop_section(SLACK, "hold slack, corner fast"))


def test_section_without_paths_fails():
    head, tail = SLACK.split("finish hold slack, corner slow")
    tail = tail.split("\n\n==========", 1)[1]
    report = head + "finish hold slack, corner slow\n" + "-" * 74 + "\nNo paths found.\n\n\n==========" + tail
    with pytest.raises(flow.ReportError, match="no summary table"):
        flow.corner_slacks(report)


def test_garbled_row_fails():
    with pytest.raises(flow.ReportError, match="without a slack"):
        flow.corner_slacks(SLACK.replace("0.6689", "0.66#9"))


def test_repeated_section_fails():
    section = "\n\n==========" + SLACK.split("\n\n==========")[1]
    with pytest.raises(flow.ReportError, match="twice"):
        flow.corner_slacks(SLACK + section)


def test_worst_agrees_with_final_metrics():
    flow.check_worst(flow.corner_slacks(SLACK), FINAL)
    with pytest.raises(flow.ReportError, match="setup"):
        flow.check_worst(flow.corner_slacks(SLACK), FINAL.replace("-0.91807", "-0.45000"))
    with pytest.raises(flow.ReportError, match="hold"):
        flow.check_worst(flow.corner_slacks(SLACK), FINAL.replace('"finish__timing__hold__ws": 0.105245,', ""))


# route violations
def test_route_violations_counted():
    assert flow.route_violations(ROUTE, DRC) == 2
    assert flow.route_violations(ROUTE.replace('_errors": 2', '_errors": 0'), "") == 0


def test_route_report_disagreeing_fails():
    with pytest.raises(flow.ReportError, match="lists 1"):
        flow.route_violations(ROUTE, DRC.split("  violation type: Metal")[0])


def test_route_metric_missing_or_garbled_fails():
    with pytest.raises(flow.ReportError, match="no number"):
        flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 2', '"other": 2'), DRC)
    with pytest.raises(flow.ReportError, match="does not parse"):
        flow.route_violations(ROUTE[:-10], DRC)


# the bench's reading of a flow folder
def flow_folder(base):
    reports = base / "reports" / flow.DESIGN
    logs = base / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    (logs / "5_2_route.json").write_text(ROUTE.replace('_errors": 2', '_errors": 0'))
    return reports, logs


def read_folder(base):
    return subprocess.run([sys.executable, "-m", "sevtile.flow", "--read", str(base)], cwd=ROOT,
                          capture_output=True, text=True)


def test_bench_prints_every_figure(tmp_path):
    flow_folder(tmp_path)
    result = read_folder(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for line in ["route_violations = 0", "setup_slack_slow_ns = -0.9181", "hold_slack_slow_ns = 0.5917",
                 "setup_slack_fast_ns = 1.8631", "hold_slack_fast_ns = 0.1052", "cell_count = 1115",
                 "core_area_um2 = 19590"]:
        assert line in result.stdout.splitlines()


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "reports/5_route_drc.rpt",
                                     "logs/6_report.json", "logs/5_2_route.json"])
def test_bench_without_a_report_prints_no_figure(tmp_path, missing):
    reports, logs = flow_folder(tmp_path)
    folder, name = missing.split("/")
    ((reports if folder == "reports" else logs) / name).unlink()
    result = read_folder(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert name in result.stdout
