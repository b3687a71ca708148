import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
from run import FlowError  # noqa: E402

TABLE = """max_delay/setup group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
{first} (sky130_fd_sc_hd__dfxtp_1)   31.4907   16.6285   {first_slack} (MET)
{second} (sky130_fd_sc_hd__dfxtp_1)   31.4917   16.6056   {second_slack} (MET)
"""

HOLD = """check hold fast
min_delay/hold group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
cr$_SDFFE_PP0P_/D (sky130_fd_sc_hd__dfxtp_1)    0.3351    0.2224   -0.1127 (VIOLATED)
"""


def setup_report(first_slack, second_slack):
    table = TABLE.format(first="step[3]/D", first_slack=first_slack,
                         second="offset[1]/D", second_slack=second_slack)
    return "check setup slow\n" + table + HOLD


# slack
@pytest.mark.parametrize("first, second", [("14.8622", "4.2334"), ("4.2334", "14.8622")])
def test_worst_slack_is_least_in_either_order(first, second):
    assert run.worst_slack(setup_report(first, second), "setup", "slow") == pytest.approx(4.2334)


def test_violated_hold_slack_is_negative():
    assert run.worst_slack(setup_report("1", "2"), "hold", "fast") == pytest.approx(-0.1127)


def test_worst_slack_spans_path_groups():
    text = setup_report("14.8", "15.0").replace("max_delay/setup group clk", TABLE.format(
        first="osc_meta/D", first_slack="4.2334", second="osc_sync/D", second_slack="9.0")
        + "\nmax_delay/setup group clk", 1)
    assert run.worst_slack(text, "setup", "slow") == pytest.approx(4.2334)


@pytest.mark.parametrize("text", [
    "",
    HOLD,
    "check setup slow\nNo paths found.\n" + HOLD,
    "check setup slow\n" + HOLD,
    setup_report("14.8", "4.2").replace("4.2 (MET)", "4.2 MET"),
    setup_report("14.8", "4.2").replace("4.2 (MET)", "nan (MET)"),
    setup_report("14.8", "4.2") + setup_report("14.8", "4.2"),
])
def test_garbled_slack_report_raises(text):
    with pytest.raises(FlowError):
        run.worst_slack(text, "setup", "slow")


# routing
def test_drc_count_is_the_last():
    log = "[INFO DRT-0199]   Number of violations = 36.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert run.drc_violations(log) == 2


def test_antenna_count_is_the_last():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n" \
          "[INFO ANT-0002] Found 1 net violations.\n"
    assert run.antenna_violations(log) == 1


@pytest.mark.parametrize("count", [run.drc_violations, run.antenna_violations])
def test_missing_route_count_raises(count):
    with pytest.raises(FlowError):
        count("[INFO DRT-0195] Start detailed routing.\n")


# reports folder
def write_reports(folder, slack=True, route=True):
    reports = folder / "reports" / run.PLATFORM / run.DESIGN / run.VARIANT
    logs = folder / "logs" / run.PLATFORM / run.DESIGN / run.VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        (reports / "6_corner_slack.rpt").write_text(setup_report("14.8", "4.2"))
    if route:
        (logs / "5_2_route.log").write_text("Number of violations = 1.\nFound 2 net violations.\n")


def test_command_reads_reports(tmp_path):
    write_reports(tmp_path)
    result = subprocess.run([sys.executable, run.__file__, "--reports", str(tmp_path)],
                            capture_output=True, text=True, check=True)
    assert result.stdout == "setup_slack_ns = 4.2000\nhold_slack_ns = -0.1127\nroute_violations = 3\n"


@pytest.mark.parametrize("slack, route", [(False, True), (True, False)])
def test_command_fails_on_missing_report(tmp_path, slack, route):
    write_reports(tmp_path, slack, route)
    result = subprocess.run([sys.executable, run.__file__, "--reports", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_run_folder_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "flow"))
    assert run.run_folder() == (tmp_path / "flow").resolve()
    assert (tmp_path / "flow").is_dir()
