import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
sys.path.insert(0, str(ROOT / "tools"))

import logic_figures  # noqa: E402
from logic_figures import ReportError  # noqa: E402


def fixture(name):
    return (FIXTURES / name).read_text()


def run(capsys, *argv):
    code = logic_figures.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out


# TESTBENCH COUNTS

def test_count_among_failure_lines():
    text = "FAIL 9626.0 ns: plain release: RST fell at edge 15\nfailures = 13\n$finish called\n"
    assert logic_figures.bench_count(text, "failures") == 13
    assert logic_figures.bench_count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures: 0\n",
    "failures = \n",
    "failures = 1x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        logic_figures.bench_count(text, "failures")


def test_count_of_a_missing_log_fails(tmp_path, capsys):
    assert run(capsys, "count", "failures", tmp_path / "absent.log")[0] == 1


# ROUTE

def test_route_takes_the_final_count_not_an_iteration():
    text = fixture("seq_route.json")
    assert logic_figures.route_violations(text) == 0
    assert logic_figures.route_violations(text.replace('drc_errors": 0', 'drc_errors": 3')) == 3


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        logic_figures.route_violations(text)


# DERATE

def test_derate_of_the_final_sdc(tmp_path, capsys):
    sdc = fixture("seq_final.sdc")
    assert logic_figures.timing_derate(sdc) == (0.95, 1.05)
    path = tmp_path / "final.sdc"
    path.write_text(sdc)
    assert run(capsys, "derate", path)[0] == 0


def test_swapped_or_halved_derate_fails(tmp_path, capsys):
    path = tmp_path / "final.sdc"
    path.write_text("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n")
    assert run(capsys, "derate", path)[0] == 1
    path.write_text("set_timing_derate -early 0.9750\nset_timing_derate -late 1.0250\n")
    assert run(capsys, "derate", path)[0] == 1


@pytest.mark.parametrize("text", [
    "create_clock -name clk -period 250 [get_ports clk]\n",
    "set_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -late 1.1\n",
    "set_timing_derate -early 0.95\nset_timing_derate -cell_delay -late 1.05\n",
    "set_timing_derate -early 0,95\nset_timing_derate -late 1.05\n",
])
def test_derate_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        logic_figures.timing_derate(text)


# SLACK

def test_slack_of_each_corner():
    assert logic_figures.worst_slack(fixture("seq_sta_slow.log"), "max") == pytest.approx(197.0704)
    assert logic_figures.worst_slack(fixture("seq_sta_fast.log"), "min") == pytest.approx(0.1049)


def test_slack_keeps_its_sign(tmp_path, capsys):
    text = fixture("seq_sta_fast.log").replace("worst slack min 0.1049", "worst slack min -0.2098")
    assert logic_figures.worst_slack(text, "min") == pytest.approx(-0.2098)
    path = tmp_path / "sta.log"
    path.write_text(text)
    assert run(capsys, "slack", "min", "hold_slack_ns", path) == (0, "hold_slack_ns = -0.2098\n")


def test_slack_of_the_other_check_fails():
    with pytest.raises(ReportError):
        logic_figures.worst_slack(fixture("seq_sta_slow.log"), "min")
    with pytest.raises(ReportError):
        logic_figures.worst_slack(fixture("seq_sta_fast.log"), "max")


@pytest.mark.parametrize("old, new", [
    (" time 1ns\n", " time 1ps\n"),
    (" time 1ns\n", ""),
    ("worst slack max 197.0704", ""),
    ("worst slack max 197.0704", "worst slack max INF"),
    ("worst slack max 197.0704", "worst slack max 1e+30"),
    ("worst slack max 197.0704", "worst slack max 197,3935"),
    ("worst slack max 197.0704", "worst slack max 197.0704\nworst slack max 12.0"),
    ("Startpoint", "Error: read_spef failed\nStartpoint"),
    ("Startpoint", "Warning: 3 nets have no parasitics\nStartpoint"),
])
def test_slack_missing_or_garbled_fails(old, new):
    text = fixture("seq_sta_slow.log")
    assert old in text
    with pytest.raises(ReportError):
        logic_figures.worst_slack(text.replace(old, new), "max")
