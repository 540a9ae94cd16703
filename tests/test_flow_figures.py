"""scripts/flow_figures.py: violations and slack from the stock flow's and OpenSTA's reports."""
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def work(tmp_path):
    """A run folder laid out as scripts/flow_ctrl.sh leaves it, with the case reports."""
    reports = tmp_path / "orfs/reports/ihp-sg13g2/nf_ctrl/base"
    logs = tmp_path / "orfs/logs/ihp-sg13g2/nf_ctrl/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "antennas.rpt", reports / "drt_antennas.log")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"sta_{corner}.rpt", tmp_path / f"sta_{corner}.rpt")
    return tmp_path


# routing and antenna violations

def test_drc_count_is_the_last_iteration():
    assert flow_figures.drc_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_antenna_count_is_the_last_check():
    assert flow_figures.antenna_violations(case("antennas.rpt"), case("route.log")) == 2


def test_clean_reports_are_empty_files():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow_figures.drc_violations("", log) == 0
    assert flow_figures.antenna_violations("", log) == 0


def test_report_and_log_must_agree():
    with pytest.raises(FlowError, match="lists 3 violations"):
        flow_figures.drc_violations(case("route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="lists 2 nets"):
        flow_figures.antenna_violations(case("antennas.rpt"), "[INFO ANT-0002] Found 0 net violations.\n")


def test_log_without_counts_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_figures.drc_violations("", "Design area 397 um^2 10% utilization.\n")
    with pytest.raises(FlowError, match="no antenna count"):
        flow_figures.antenna_violations("", "Design area 397 um^2 10% utilization.\n")


def test_garbled_reports_fail():
    log = case("route.log")
    with pytest.raises(FlowError, match="unread line"):
        flow_figures.drc_violations("3 violations on Metal2\n", log)
    with pytest.raises(FlowError, match="no net"):
        flow_figures.antenna_violations("antenna check skipped\n", log)


# slack

def test_slack_known_answer_with_sign():
    assert flow_figures.sta_slacks(case("sta_slow.rpt"), "slow") == (0.4321, 1.2345)
    assert flow_figures.sta_slacks(case("sta_fast.rpt"), "fast") == (2.5, -0.0625)


def test_worst_slack_in_both_orders():
    # setup is the worse one at slow and hold at fast
    assert flow_figures.worst_slack(case("sta_slow.rpt"), "slow") == 0.4321
    assert flow_figures.worst_slack(case("sta_fast.rpt"), "fast") == -0.0625


def test_report_of_another_corner_fails():
    with pytest.raises(FlowError, match="names corners"):
        flow_figures.sta_slacks(case("sta_slow.rpt"), "fast")


@pytest.mark.parametrize("edit, message", [
    (("setup_slack_ns 0.4321\n", ""), "expected one value, found 0"),
    (("hold_slack_ns 1.2345\n", "hold_slack_ns 1.2345\nhold_slack_ns 0.5\n"), "found 2"),
    (("setup_slack_ns 0.4321", "setup_slack_ns INF"), "no path was timed"),
    (("setup_slack_ns 0.4321", "setup_slack_ns 1e+30"), "no path was timed"),
    (("setup_slack_ns 0.4321", "setup_slack_ns 0.43.21"), "not a number"),
    (("Found 0 unannotated drivers.", "Found 4 unannotated drivers."), "parasitics are missing"),
    (("corner slow\n", "Warning: There are 2 unconstrained endpoints.\ncorner slow\n"), "unconstrained"),
])
def test_garbled_sta_report_fails(edit, message):
    text = case("sta_slow.rpt").replace(*edit)
    with pytest.raises(FlowError, match=message):
        flow_figures.sta_slacks(text, "slow")


# max capacitance, max slew and max fanout

def test_limit_violations_known_answer():
    assert flow_figures.limit_violations(case("sta_slow.rpt"), "slow") == {
        "max_capacitance": 0, "max_slew": 0, "max_fanout": 0}
    assert flow_figures.limit_violations(case("sta_fast.rpt"), "fast") == {
        "max_capacitance": 1, "max_slew": 2, "max_fanout": 0}


@pytest.mark.parametrize("edit, message", [
    (("max_slew_violations 0\n", ""), "max_slew violations at slow: expected one count, found 0"),
    (("max_fanout_violations 0\n", "max_fanout_violations 0\nmax_fanout_violations 0\n"), "found 2"),
    (("max_capacitance_violations 0", "max_capacitance_violations -1"), "is not a count"),
    (("max_capacitance_violations 0", "max_capacitance_violations 3"), "worst pin is met"),
    (("max fanout\n", "fanout\n"), "expected one 'max fanout' section, found 0"),
    (("    0.6062 (MET)", "    0.6062 (MET"), "unread line in 'max slew'"),
    (("line_hi1_b/X                            4.8000    4.7902    0.0098 (MET)\n", ""), "lists no pin"),
    (("Pin                                   Limit Fanout  Slack\n", ""), "has no table"),
])
def test_garbled_limit_report_fails(edit, message):
    text = case("sta_slow.rpt").replace(*edit)
    assert text != case("sta_slow.rpt")
    with pytest.raises(FlowError, match=message):
        flow_figures.limit_violations(text, "slow")


def test_violated_pin_without_a_count_fails():
    text = case("sta_fast.rpt").replace("max_slew_violations 2", "max_slew_violations 0")
    with pytest.raises(FlowError, match="0 max_slew violations, but the worst pin is violated"):
        flow_figures.limit_violations(text, "fast")


# whole run folder

def test_figures_of_a_run_folder(work):
    result = flow_figures.figures(work)
    assert result["drc"] + result["antenna"] == 5
    assert result["slack_slow_ns"] == 0.4321
    assert result["slack_fast_ns"] == -0.0625
    assert result["limit_violations"] == 3


@pytest.mark.parametrize("missing", [
    "orfs/reports/ihp-sg13g2/nf_ctrl/base/5_route_drc.rpt",
    "orfs/reports/ihp-sg13g2/nf_ctrl/base/drt_antennas.log",
    "orfs/logs/ihp-sg13g2/nf_ctrl/base/5_2_route.log",
    "sta_fast.rpt",
])
def test_missing_report_fails(work, missing):
    (work / missing).unlink()
    with pytest.raises(FlowError, match="cannot read"):
        flow_figures.figures(work)


def test_main_prints_figures(work, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", str(work)])
    flow_figures.main()
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 5" in lines
    assert "slack_slow_ns = 0.4321" in lines
    assert "slack_fast_ns = -0.0625" in lines
    assert "limit_violations = 3" in lines


def test_main_exits_on_a_missing_report(work, monkeypatch):
    (work / "sta_slow.rpt").unlink()
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", str(work)])
    with pytest.raises(SystemExit) as stop:
        flow_figures.main()
    assert stop.value.code != 0
