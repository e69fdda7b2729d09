import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))
import run  # noqa: E402

SETUP_SLOW = (CASES / "flow_setup_slow.rpt").read_text()   # recovery 9.2032, oclk 3.0268
HOLD_FAST = (CASES / "flow_hold_fast.rpt").read_text()     # oclk 0.2106
DRC = (CASES / "flow_route_drc.rpt").read_text()           # one short


def _at(text, corner, slack=None):
    """A report moved to another corner, with its last path's slack replaced."""
    text = text.replace("Corner: slow", f"Corner: {corner}").replace("Corner: fast", f"Corner: {corner}")
    if slack is not None:
        head, _, tail = text.rpartition("slack (MET)")
        number = head.split()[-1]
        verdict = "MET" if slack >= 0 else "VIOLATED"
        text = head[:head.rindex(number)] + f"{slack:.4f}   slack ({verdict})" + tail
    return text


def _metrics(count):
    return json.dumps({"detailedroute__route__wirelength": 3021, run.ROUTE_METRIC: count})


# TIMING REPORTS
def test_known_reports_give_their_slacks():
    assert run.path_slacks(SETUP_SLOW, "slow", "setup") == [9.2032, 3.0268]
    assert run.path_slacks(HOLD_FAST, "fast", "hold") == [0.2106]


def test_worst_setup_takes_the_smallest_path_of_a_report():
    reports = {"slow": SETUP_SLOW, "fast": _at(SETUP_SLOW, "fast", 5.0)}
    assert run.worst_slack(reports, "setup") == 3.0268


@pytest.mark.parametrize("slow, fast", [(0.2106, 0.35), (0.35, 0.2106)])
def test_worse_corner_is_taken_in_either_order(slow, fast):
    reports = {"slow": _at(HOLD_FAST, "slow", slow), "fast": _at(HOLD_FAST, "fast", fast)}
    assert run.worst_slack(reports, "hold") == 0.2106


def test_violated_slack_reads_negative():
    reports = {"slow": _at(HOLD_FAST, "slow", 0.5), "fast": _at(HOLD_FAST, "fast", -0.125)}
    assert run.worst_slack(reports, "hold") == -0.125


def test_missing_corner_fails():
    with pytest.raises(run.FlowError, match="no hold report at fast"):
        run.worst_slack({"slow": _at(HOLD_FAST, "slow")}, "hold")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("No paths found.\n", "no path"),
    (HOLD_FAST.replace("slack (MET)", "slack"), "0 slack lines"),
    (HOLD_FAST.replace("0.2106   slack (MET)", "-0.2106   slack (MET)"), "marked MET"),
    (HOLD_FAST.replace("Path Type: min", "Path Type: max"), "type max"),
    (HOLD_FAST.replace("Corner: fast", "Corner: slow"), "at corner slow"),
    (HOLD_FAST.replace("Path Group: oclk", "Path Group: asynchronous"), "no path of clock oclk"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(run.FlowError, match=message):
        run.path_slacks(text, "fast", "hold")


def _timing_folder(folder, problems=""):
    (folder / "check_setup.rpt").write_text(problems)
    for corner in run.CORNERS:
        (folder / f"setup_{corner}.rpt").write_text(_at(SETUP_SLOW, corner))
        (folder / f"hold_{corner}.rpt").write_text(_at(HOLD_FAST, corner))


def test_timing_folder_gives_both_figures(tmp_path):
    _timing_folder(tmp_path)
    assert run.read_timing(tmp_path) == {"setup": 3.0268, "hold": 0.2106}


def test_timing_folder_with_a_missing_report_fails(tmp_path):
    _timing_folder(tmp_path)
    (tmp_path / "hold_slow.rpt").unlink()
    with pytest.raises(FileNotFoundError):
        run.read_timing(tmp_path)


def test_unconstrained_endpoints_fail(tmp_path):
    _timing_folder(tmp_path, "Warning: There are 7 unconstrained endpoints.\n  valid\n")
    with pytest.raises(run.FlowError, match="constraints are incomplete"):
        run.read_timing(tmp_path)


# ROUTER
def test_router_report_counts_its_violations():
    assert run.route_violations(DRC, _metrics(1)) == 1
    assert run.route_violations(DRC + DRC, _metrics(2)) == 2
    assert run.route_violations("", _metrics(0)) == 0


@pytest.mark.parametrize("drc, metrics, message", [
    ("", _metrics(1), "count 1 violations and the DRC report 0"),
    (DRC, _metrics(0), "count 0 violations and the DRC report 1"),
    (DRC.replace("bbox", "box"), _metrics(1), "1 violations but 0 locations"),
    (DRC, json.dumps({"detailedroute__route__wirelength": 3021}), "no count"),
    (DRC, json.dumps({run.ROUTE_METRIC: "1"}), "no count"),
    (DRC, '{"detailedroute__route__drc_errors": 1', "not JSON"),
])
def test_router_figure_fails_on_disagreement_or_garble(drc, metrics, message):
    with pytest.raises(run.FlowError, match=message):
        run.route_violations(drc, metrics)


# RUNNER
def test_flow_settings_come_from_the_config(tmp_path):
    settings = run.flow_settings(tmp_path, run.environment(tmp_path), ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    assert settings["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert settings["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_100C_1v95.lib")


def test_runner_without_the_flow_fails_before_running(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow/run.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert "slack" not in result.stdout
