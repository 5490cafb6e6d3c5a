"""Tests of flow/flow_figures.py, the figures of the logic's OpenROAD flow,
on report excerpts typed into tests/cases/flow/."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures as ff  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# timing: the worst of setup and hold, in both orders and both signs
def test_hold_below_setup_picks_hold():
    assert ff.parse_timing(text("timing_slow_hold_worst.rpt"), "slow") == pytest.approx(0.2188)


def test_setup_below_hold_picks_setup():
    assert ff.parse_timing(text("timing_fast_setup_worst.rpt"), "fast") == pytest.approx(0.0350)


def test_negative_hold_against_positive_setup():
    assert ff.parse_timing(text("timing_slow_negative_hold.rpt"), "slow") == pytest.approx(-0.0420)


def test_negative_setup_against_positive_hold():
    assert ff.parse_timing(text("timing_fast_negative_setup.rpt"), "fast") == pytest.approx(-1.25)


def test_corner_must_match():
    with pytest.raises(ff.FlowReportError, match="corner"):
        ff.parse_timing(text("timing_slow_hold_worst.rpt"), "fast")


@pytest.mark.parametrize("case", ["timing_garbled.rpt", "timing_no_paths.rpt",
                                  "timing_unconstrained.rpt", "timing_cut_off.rpt"])
def test_bad_timing_report_fails(case):
    with pytest.raises(ff.FlowReportError):
        ff.parse_timing(text(case), "slow")


def test_huge_slack_is_no_path():
    t = text("timing_slow_negative_hold.rpt").replace("12.5000", "1e+21")
    with pytest.raises(ff.FlowReportError, match="no path"):
        ff.parse_timing(t, "slow")


def test_twice_the_same_line_fails():
    t = text("timing_slow_negative_hold.rpt") + "heltra_hold_slack_ns 0.5\n"
    with pytest.raises(ff.FlowReportError, match="twice"):
        ff.parse_timing(t, "slow")


# routing: the last count of each, not the first
def test_route_log_clean():
    assert ff.parse_route_log(text("route_clean.log")) == (0, 0)


def test_route_log_takes_last_counts():
    assert ff.parse_route_log(text("route_left.log")) == (3, 2)


@pytest.mark.parametrize("case", ["route_no_antenna.log", "route_garbled.log"])
def test_bad_route_log_fails(case):
    with pytest.raises(ff.FlowReportError):
        ff.parse_route_log(text(case))


# KLayout DRC
def test_drc_counts_items():
    assert ff.parse_klayout_drc(text("drc_two.lyrdb")) == 2
    assert ff.parse_klayout_drc(text("drc_clean.lyrdb")) == 0


def test_drc_reports_add_up_and_none_fails():
    f = ff.figures(text("timing_slow_hold_worst.rpt"), text("timing_fast_setup_worst.rpt"),
                   text("route_clean.log"), [text("drc_two.lyrdb"), text("drc_two.lyrdb")])
    assert f["violations"] == 4
    with pytest.raises(ff.FlowReportError):
        ff.figures(text("timing_slow_hold_worst.rpt"), text("timing_fast_setup_worst.rpt"),
                   text("route_clean.log"), [])


def test_drc_cut_off_fails():
    with pytest.raises(ff.FlowReportError):
        ff.parse_klayout_drc(text("drc_cut_off.lyrdb"))


# the command: its printed figures, and exit 1 on a missing report
def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"), *args],
                          capture_output=True, text=True)


def test_command_prints_the_figures():
    r = run("--slow", str(CASES / "timing_slow_negative_hold.rpt"),
            "--fast", str(CASES / "timing_fast_setup_worst.rpt"),
            "--route-log", str(CASES / "route_left.log"),
            "--klayout-drc", str(CASES / "drc_two.lyrdb"))
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["slack_slow_ns = -0.0420",
                                     "slack_fast_ns = 0.0350",
                                     "violations = 7"]


def test_command_missing_report_exits_1():
    r = run("--slow", str(CASES / "timing_slow_hold_worst.rpt"),
            "--fast", str(CASES / "no_such_report.rpt"),
            "--route-log", str(CASES / "route_clean.log"),
            "--klayout-drc", str(CASES / "drc_clean.lyrdb"))
    assert r.returncode == 1
    assert r.stdout == ""
    assert "no_such_report" in r.stderr


def test_command_garbled_report_exits_1():
    r = run("--slow", str(CASES / "timing_garbled.rpt"),
            "--fast", str(CASES / "timing_fast_setup_worst.rpt"),
            "--route-log", str(CASES / "route_clean.log"),
            "--klayout-drc", str(CASES / "drc_clean.lyrdb"))
    assert r.returncode == 1
    assert r.stdout == ""


def test_flow_script_without_the_flow_exits_non_zero(tmp_path):
    # a machine without OpenROAD-flow-scripts: the script stops before it
    # removes or writes anything
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path),
           "FLOW_HOME": str(tmp_path / "no_flow"), "PDK_ROOT": str(tmp_path / "no_kit")}
    r = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh")], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "is missing" in r.stderr
    assert "slack" not in r.stdout
