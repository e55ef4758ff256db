import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# routing violations

def test_drc_report_counts_its_violations():
    assert flow_run.count_drc(case("flow_drc_three.rpt")) == 3


def test_empty_drc_report_is_clean():
    # the router leaves the report empty when the last iteration is clean
    assert flow_run.count_drc("") == 0


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError, match="no box"):
        flow_run.count_drc(case("flow_drc_truncated.rpt"))


def test_drc_report_with_a_stray_line_fails():
    text = case("flow_drc_three.rpt") + "[ERROR DRT-0001] out of memory\n"
    with pytest.raises(FlowError, match="unparsed line 10"):
        flow_run.count_drc(text)


def test_router_metric_gives_the_drc_count():
    assert flow_run.drc_metric(case("flow_route_metrics.json")) == 3


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__net": 617}',
                                  '{"detailedroute__route__drc_errors": "3"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_router_metric_without_a_count_fails(text):
    with pytest.raises(FlowError):
        flow_run.drc_metric(text)


# antennas

def test_antenna_log_gives_net_violations():
    assert flow_run.count_antennas(case("flow_antennas.log")) == 0
    text = case("flow_antennas.log").replace("Found 0 net", "Found 2 net")
    assert flow_run.count_antennas(text) == 2


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found two net violations.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n" * 2])
def test_antenna_log_without_one_count_fails(text):
    with pytest.raises(FlowError):
        flow_run.count_antennas(text)


# timing

def test_timing_log_gives_worst_slacks():
    assert flow_run.read_slacks(case("flow_timing_slow.log")) == (9.7124, 0.2862)


@pytest.mark.parametrize("line", ["worst slack max 9.7124\n", "worst slack min 0.2862\n"])
def test_timing_log_without_a_slack_fails(line):
    text = case("flow_timing_slow.log").replace(line, "")
    with pytest.raises(FlowError, match="0 worst"):
        flow_run.read_slacks(text)


@pytest.mark.parametrize("value", ["INF", "9.71.24", "nan"])
def test_timing_log_with_a_garbled_slack_fails(value):
    text = case("flow_timing_slow.log").replace("max 9.7124", f"max {value}")
    with pytest.raises(FlowError, match="worst max slack"):
        flow_run.read_slacks(text)


def test_loaded_net_without_parasitics_fails():
    text = case("flow_timing_slow.log").replace("unloaded driver clkload3/Y\n", "")
    with pytest.raises(FlowError, match="clkload3/Y"):
        flow_run.read_slacks(text)


def test_timing_log_without_annotation_report_fails():
    text = case("flow_timing_slow.log").replace("Found 7 unannotated", "Found 7 other")
    with pytest.raises(FlowError, match="annotation"):
        flow_run.read_slacks(text)


# script

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow_run.read_text(tmp_path / "5_route_drc.rpt")


def test_two_output_folders_are_refused():
    result = subprocess.run([sys.executable, str(SCRIPT), "a", "b"], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
