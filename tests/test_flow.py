# ------------------------------------------------------------------------------
# test_flow.py  --  tests of the flow report reader
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "flow_report.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402

STAGE = os.path.join("ihp-sg13g2", "kimpad_logic", "base")


def run_folder(tmp_path, slow="timing_slow.rpt", fast="timing_fast.rpt",
               drc="route_drc_clean.rpt", log="route_clean.log"):
    """A WORK_HOME laid out as the flow leaves it, from the named cases."""
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((slow, reports / "kimpad_timing_slow.rpt"),
                         (fast, reports / "kimpad_timing_fast.rpt"),
                         (drc, reports / "5_route_drc.rpt"),
                         (log, logs / "5_2_route.log")):
        if case is not None:
            shutil.copyfile(os.path.join(CASES, case), target)
    return tmp_path


def printed(work):
    result = subprocess.run([sys.executable, SCRIPT, str(work)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result.returncode, values


# ==============================================================================
# Known answers
# ==============================================================================

def test_known_run(tmp_path):
    code, values = printed(run_folder(tmp_path))
    assert code == 0
    assert values == {"clock_mhz": 800.0, "setup_slack_ns": 0.0312,
                      "hold_slack_ns": 0.089, "limit_violations": 0, "drc_violations": 0}


def test_clock_from_period(tmp_path):
    work = run_folder(tmp_path, slow="timing_slow_400mhz.rpt", fast="timing_fast_400mhz.rpt")
    assert flow_report.figures(work)["clock_mhz"] == pytest.approx(400.0)


def test_negative_setup(tmp_path):
    work = run_folder(tmp_path, slow="timing_slow_negative.rpt")
    assert flow_report.figures(work)["setup_slack_ns"] == pytest.approx(-0.215)


def test_worst_setup_slow_hold_fast(tmp_path):
    values = flow_report.figures(run_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.0312)
    assert values["hold_slack_ns"] == pytest.approx(0.0890)


def test_worst_setup_fast_hold_slow(tmp_path):
    work = run_folder(tmp_path, slow="timing_slow_hold.rpt", fast="timing_fast_setup.rpt")
    values = flow_report.figures(work)
    assert values["setup_slack_ns"] == pytest.approx(0.1000)
    assert values["hold_slack_ns"] == pytest.approx(0.0200)


def test_route_violations_counted(tmp_path):
    work = run_folder(tmp_path, drc="route_drc_three.rpt", log="route_three.log")
    assert flow_report.figures(work)["drc_violations"] == 3


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_limit_violation_counted(tmp_path, corner):
    text = open(os.path.join(CASES, "timing_slow_fanout.rpt")).read()
    if corner == "fast":
        fast = open(os.path.join(CASES, "timing_fast.rpt")).read()
        violators = text[text.index("max fanout"):text.index("(VIOLATED)") + len("(VIOLATED)")]
        text = fast.replace("report_check_types -violators\n" + "-" * 74 + "\n",
                            "report_check_types -violators\n" + "-" * 74 + "\n" + violators + "\n")
    (tmp_path / "case.rpt").write_text(text)
    cases = {"slow": "timing_slow.rpt", "fast": "timing_fast.rpt", corner: str(tmp_path / "case.rpt")}
    work = run_folder(tmp_path / "work", **cases)
    code, values = printed(work)
    assert code == 0
    assert values["limit_violations"] == 1


@pytest.mark.parametrize("change", ["unknown_line", "no_section"])
def test_bad_violators(tmp_path, change):
    text = open(os.path.join(CASES, "timing_slow_fanout.rpt")).read()
    if change == "unknown_line":
        text = text.replace("(VIOLATED)", "(MET?)")
    else:
        text = text.replace("report_check_types -violators", "report_check_types")
    (tmp_path / "case.rpt").write_text(text)
    code, values = printed(run_folder(tmp_path / "work", slow=str(tmp_path / "case.rpt")))
    assert code != 0 and not values


# ==============================================================================
# Inputs that must fail
# ==============================================================================

@pytest.mark.parametrize("missing", ["slow", "fast", "drc", "log"])
def test_missing_input(tmp_path, missing):
    work = run_folder(tmp_path, **{missing: None})
    code, values = printed(work)
    assert code != 0 and not values


@pytest.mark.parametrize("cases", [
    {"slow": "timing_garbled.rpt"},
    {"fast": "timing_no_hold.rpt"},
    {"fast": "timing_slow.rpt"},
    {"slow": "timing_slow_400mhz.rpt"},
    {"drc": "route_drc_garbled.rpt", "log": "route_three.log"},
    {"drc": "route_drc_three.rpt"},
    {"log": "route_three.log"},
], ids=["garbled_slack", "no_hold_section", "wrong_corner", "unequal_periods",
        "entry_without_box", "report_against_log", "empty_report_against_log"])
def test_bad_input(tmp_path, cases):
    code, values = printed(run_folder(tmp_path, **cases))
    assert code != 0 and not values
