# ----------------------------------------------------------------------------
# test_flow_report.py  figures of the tcr flow bench
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from flow import FlowReportError, read_route_violations, read_slacks, worst  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


# ----------------------------------------------------------------------------
# timing report
# ----------------------------------------------------------------------------

def test_slacks_of_routed_design():
    slacks = read_slacks(CASES / "timing_routed.rpt")
    assert slacks["hold", "slow"] == pytest.approx(0.2858)
    assert worst(slacks, "setup") == pytest.approx(79.0393)
    assert worst(slacks, "hold") == pytest.approx(0.1201)


def test_negative_slacks_kept():
    slacks = read_slacks(CASES / "timing_negative.rpt")
    assert worst(slacks, "setup") == pytest.approx(-0.4120)
    assert worst(slacks, "hold") == pytest.approx(-0.0315)


@pytest.mark.parametrize("name", [
    "timing_no_fast_hold.rpt",
    "timing_garbled.rpt",
    "timing_untimed.rpt",
    "timing_twice.rpt",
    "timing_absent.rpt",
])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowReportError):
        read_slacks(CASES / name)


# ----------------------------------------------------------------------------
# route metrics
# ----------------------------------------------------------------------------

def test_clean_route():
    assert read_route_violations(CASES / "route_metrics.json") == 0


def test_final_count_not_first_iteration():
    assert read_route_violations(CASES / "route_metrics_violations.json") == 4


@pytest.mark.parametrize("name", [
    "route_metrics_no_count.json",
    "route_metrics_truncated.json",
    "route_metrics_absent.json",
])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowReportError):
        read_route_violations(CASES / name)


# ----------------------------------------------------------------------------
# bench exit status
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flow_home", [None, "/opt/nokit/flow"])
def test_bench_fails_without_flow(tmp_path, flow_home):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home:
        env["FLOW_HOME"] = flow_home
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "benches/flow.py"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "_ns =" not in result.stdout
