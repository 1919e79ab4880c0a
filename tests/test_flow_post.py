import shutil
from pathlib import Path

import pytest

from phomlesar import flow_post
from phomlesar.codes import ReadError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    """The same report with its paths in the opposite order."""
    blocks = text.split("Startpoint:")
    return "Startpoint:".join([blocks[0]] + blocks[:0:-1])


def test_known_setup_slack():
    assert flow_post.worst_slack(case("flow_slow_setup.rpt"), "setup") == pytest.approx(0.2900, abs=1e-9)


def test_known_hold_slack():
    assert flow_post.worst_slack(case("flow_fast_hold.rpt"), "hold") == pytest.approx(0.2964, abs=1e-9)


def test_violated_slack_stays_negative():
    assert flow_post.worst_slack(case("flow_slow_setup_violated.rpt"), "setup") == pytest.approx(-0.6126, abs=1e-9)


# each report holds a reset path of more slack and a clock path of less
@pytest.mark.parametrize("name, worst", [("flow_slow_setup.rpt", 0.2900), ("flow_slow_setup_violated.rpt", -0.6126)])
def test_worse_path_in_either_order(name, worst):
    text = case(name)
    assert reversed_paths(text) != text
    for report in (text, reversed_paths(text)):
        assert flow_post.worst_slack(report, "setup") == pytest.approx(worst, abs=1e-9)


def test_no_path_fails():
    with pytest.raises(ReadError, match="no timed path"):
        flow_post.worst_slack("No paths found.\n", "setup")


def test_missing_report_fails():
    with pytest.raises(ReadError):
        flow_post.figures(CASES / "no_such_run")


@pytest.mark.parametrize("old, new", [
    ("0.2900   slack (MET)", "0.29.00   slack (MET)"),
    ("0.2900   slack (MET)", "0.2900   slack (VIOLATED)"),
    ("0.2900   slack (MET)", "-0.2900   slack (MET)"),
    ("0.2900   slack (MET)", "slack (MET)"),
])
def test_garbled_slack_fails(old, new):
    text = case("flow_slow_setup.rpt")
    assert old in text
    with pytest.raises(ReadError):
        flow_post.worst_slack(text.replace(old, new), "setup")


def test_known_route_violations():
    assert flow_post.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 64


def test_last_route_pass_counts():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_post.route_violations(log, "") == 0


def test_route_log_and_markers_must_agree():
    markers = case("flow_route_drc.rpt")
    first = markers.index("violation type:")
    with pytest.raises(ReadError, match="64 violations"):
        flow_post.route_violations(case("flow_route.log"), markers[first + 1:])


@pytest.mark.parametrize("log", ["[INFO DRT-0194] Start detail routing.\n",
                                 "[INFO DRT-0199]   Number of violations = many.\n",
                                 "[INFO DRT-0199]   Number of violations = -1.\n"])
def test_garbled_route_log_fails(log):
    with pytest.raises(ReadError):
        flow_post.route_violations(log, "")


def run_folder(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "sar_ctrl" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "sar_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_slow_setup.rpt", reports / "7_slow_setup.rpt")
    shutil.copy(CASES / "flow_fast_hold.rpt", reports / "7_fast_hold.rpt")
    return reports


def test_bench_prints_its_figures(tmp_path, capsys):
    run_folder(tmp_path)
    assert flow_post.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "violations = 64", "setup_slack_ns = 0.290000", "hold_slack_ns = 0.296400", ""]


def test_bench_fails_without_a_report(tmp_path, capsys):
    reports = run_folder(tmp_path)
    (reports / "7_fast_hold.rpt").unlink()
    assert flow_post.main([str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "7_fast_hold.rpt" in printed.err
