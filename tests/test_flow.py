# Tests of the flow figures
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402


def slack_lines(values):
    return "\n".join(f"slack {corner} {check} {value}" for (corner, check), value in values.items()) + "\n"


def write_json(path, data):
    path.write_text(json.dumps(data))
    return path


# Slack at each corner

def test_known_slacks_from_the_timing_log():
    slacks = flow.corner_slacks((CASES / "timing.log").read_text())
    assert slacks == {("slow", "setup"): 1.3228, ("slow", "hold"): 0.5849,
                      ("fast", "setup"): 2.1647, ("fast", "hold"): 0.1084}
    assert flow.worst_slack(slacks, "setup") == pytest.approx(1.3228, abs=1e-6)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1084, abs=1e-6)


@pytest.mark.parametrize("setup, hold", [
    ((0.8, 1.6), (0.3, 0.1)),
    ((1.6, 0.8), (0.1, 0.3)),
    ((-0.3, 0.2), (0.05, -0.02)),
])
def test_worst_of_two_corners_in_either_order(setup, hold):
    values = {("slow", "setup"): setup[0], ("slow", "hold"): hold[0],
              ("fast", "setup"): setup[1], ("fast", "hold"): hold[1]}
    lines = slack_lines(values).splitlines(keepends=True)
    for text in ("".join(lines), "".join(reversed(lines))):
        slacks = flow.corner_slacks(text)
        assert flow.worst_slack(slacks, "setup") == pytest.approx(min(setup), abs=1e-9)
        assert flow.worst_slack(slacks, "hold") == pytest.approx(min(hold), abs=1e-9)


def test_negative_slack_keeps_its_sign():
    values = {("slow", "setup"): -0.4321, ("slow", "hold"): 0.5,
              ("fast", "setup"): 0.9, ("fast", "hold"): -0.0123}
    slacks = flow.corner_slacks(slack_lines(values))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.4321, abs=1e-9)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.0123, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 1.2\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 1.2\nslack fast hold 0.1x3\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 1.2\nslack fast hold INF\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 1e30\nslack fast hold 0.1\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup nan\nslack fast hold 0.1\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 1.2\nslack fast hold 0.1\nslack fast hold 0.3\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack typical setup 1.2\nslack fast hold 0.1\n",
    "slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 1.2 ns\nslack fast hold 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


# Clocks

CLOCK_LINES = "clock clk period 40.0000\nclock gate period 120.0000\n"


def test_known_clocks():
    assert flow.defined_clocks("read_liberty -corner slow\n" + CLOCK_LINES + "slack slow setup 0.1938\n") == \
        {"clk": 40.0, "gate": 120.0}
    assert flow.defined_clocks("clock gate period 120.0000\nclock clk period 40.0000\n") == {"clk": 40.0, "gate": 120.0}


@pytest.mark.parametrize("text", [
    "",
    "clock clk period 40.0000\n",
    "clock gate period 120.0000\n",
    CLOCK_LINES + "clock gate period 120.0000\n",
    CLOCK_LINES.replace("40.0000", "forty"),
    CLOCK_LINES.replace("40.0000", "0.0000"),
    CLOCK_LINES.replace("120.0000", "-120.0000"),
    CLOCK_LINES.replace("120.0000", "nan"),
    CLOCK_LINES.replace("period 40.0000", "40.0000"),
    CLOCK_LINES.replace("gate period", "gate_n period"),
])
def test_missing_or_garbled_clocks_fail(text):
    with pytest.raises(flow.FlowError):
        flow.defined_clocks(text)


# Routing violations

def test_known_violations_after_the_last_pass():
    assert flow.route_violations(flow.read_metrics(CASES / "route.json")) == 3


@pytest.mark.parametrize("data", [
    {"detailedroute__route__drc_errors__iter:0": 40},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": True},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 2.5},
    {"detailedroute__route__drc_errors": float("nan")},
    [0],
])
def test_missing_or_garbled_violation_count_fails(tmp_path, data):
    with pytest.raises(flow.FlowError):
        flow.route_violations(flow.read_metrics(write_json(tmp_path / "route.json", data)))


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 0", "nan"])
def test_unreadable_metrics_fail(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(flow.read_metrics(path))


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "none.json")


# Agreement with the flow's final report

def test_slacks_agree_with_the_final_report():
    slacks = flow.corner_slacks((CASES / "timing.log").read_text())
    flow.check_agreement(slacks, flow.read_metrics(CASES / "report.json"))


@pytest.mark.parametrize("key, value", [
    ("finish__timing__setup__ws", 2.1647),
    ("finish__timing__setup__ws", -1.3228),
    ("finish__timing__hold__ws", 0.2168),
    ("finish__timing__hold__ws", 0.1384),
    ("finish__timing__hold__ws", None),
])
def test_disagreement_with_the_final_report_fails(key, value):
    slacks = flow.corner_slacks((CASES / "timing.log").read_text())
    metrics = flow.read_metrics(CASES / "report.json")
    metrics[key] = value
    with pytest.raises(flow.FlowError):
        flow.check_agreement(slacks, metrics)


# The command

def test_command_without_the_flow_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py")],
                            env={"FLOW_HOME": str(tmp_path / "none"), "SIGNOFF_DIR": str(tmp_path),
                                 "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "setup_slack_ns" not in result.stdout
