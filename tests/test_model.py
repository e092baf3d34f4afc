# Tests of the model bench's reductions
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_sweep  # noqa: E402
from measure import BadInput  # noqa: E402
from test_measure import sample  # noqa: E402

NS = 1e-9
VDD = 1.8
HALF = VDD / 2
VTH = 0.4


def gate_pulse(times, rise=50 * NS, fall=500 * NS):
    return sample([(0, 0), (rise, 0), (rise + NS, VDD), (fall, VDD), (fall + NS, 0), (times[-1], 0)], times)


def ramp_record(slope=2e6, opened=52.5 * NS, delay=9 * NS, fall=500 * NS, step=0.1 * NS):
    """GATE rising through half at 50.5 ns, RAMP rising from `opened`, COMP rising `delay` after VTH."""
    times = [index * step for index in range(int(560 * NS / step) + 1)]
    top = 0.7
    settled = opened + top / slope
    ramp = sample([(0, 0), (opened, 0), (settled, top), (fall + 0.5 * NS, top), (fall + 3 * NS, 0), (times[-1], 0)],
                  times)
    fired = opened + VTH / slope + delay
    comp = sample([(0, 0), (fired - 0.5 * NS, 0), (fired + 0.5 * NS, VDD), (fall + 5 * NS, VDD), (fall + 6 * NS, 0),
                   (times[-1], 0)], times)
    return times, gate_pulse(times, fall=fall), ramp, comp


# Ramp line and capacitance

@pytest.mark.parametrize("slope, opened", [(2e6, 52.5 * NS), (1.2e6, 50 * NS), (3e6, 49.5 * NS)])
def test_ramp_line_slope_and_start(slope, opened):
    times, gate, ramp, _ = ramp_record(slope=slope, opened=opened)
    found_slope, start = model_bench.ramp_line(times, gate, ramp, HALF, VTH)
    assert found_slope == pytest.approx(slope, rel=1e-6)
    # the straight line meets GATE's 50 % rise at 50.5 ns
    assert start == pytest.approx(-slope * (opened - 50.5 * NS), abs=1e-6)


def test_ramp_line_that_never_reaches_80_percent_fails():
    times, gate, _, _ = ramp_record()
    stalled = sample([(0, 0), (52 * NS, 0), (200 * NS, 0.3), (times[-1], 0.3)], times)
    with pytest.raises(BadInput):
        model_bench.ramp_line(times, gate, stalled, HALF, VTH)


def test_ramp_line_without_gate_fails():
    times, _, ramp, _ = ramp_record()
    with pytest.raises(BadInput):
        model_bench.ramp_line(times, [0.0] * len(times), ramp, HALF, VTH)


def test_capacitance_is_current_over_slope():
    assert model_bench.effective_capacitance(10e-6, 2e6) == pytest.approx(5e-12)
    assert model_bench.effective_capacitance(7.4e-6, 1.48e6) == pytest.approx(5e-12)


@pytest.mark.parametrize("current, slope", [(0.0, 2e6), (10e-6, 0.0), (-10e-6, 2e6), (10e-6, -2e6)])
def test_capacitance_needs_positive_inputs(current, slope):
    with pytest.raises(BadInput):
        model_bench.effective_capacitance(current, slope)


# Comparator delay

@pytest.mark.parametrize("delay", [9 * NS, 2 * NS, -3 * NS])
def test_delay_from_crossing_to_comp_rise(delay):
    times, gate, ramp, comp = ramp_record(delay=delay)
    assert model_bench.comparator_delay(times, gate, ramp, comp, HALF, VTH) == pytest.approx(delay, abs=1e-12)


def test_delay_without_comp_fails():
    times, gate, ramp, _ = ramp_record()
    with pytest.raises(BadInput):
        model_bench.comparator_delay(times, gate, ramp, [0.0] * len(times), HALF, VTH)


@pytest.mark.parametrize("offset", [5e-3, -4e-3, 0.0])
def test_delay_line_through_two_slopes_in_either_order(offset):
    fixed = 8 * NS
    points = [(slope, fixed + offset / slope) for slope in (1.5e6, 2.5e6)]
    for ordered in (points, points[::-1]):
        delay, found = model_bench.delay_line(ordered)
        assert delay == pytest.approx(fixed, abs=1e-15)
        assert found == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("points", [[(2e6, 9 * NS), (2e6, 8 * NS)], [(2e6, 9 * NS)], [(0.0, 9 * NS), (2e6, 8 * NS)],
                                    [(2e6, 9 * NS), (2e6, 9 * NS), (3e6, 8 * NS)]])
def test_delay_line_needs_two_distinct_positive_slopes(points):
    with pytest.raises(BadInput):
        model_bench.delay_line(points)


# Reset and timeout

@pytest.mark.parametrize("constant", [0.8 * NS, 2 * NS])
def test_reset_constant_of_an_exponential_fall(constant):
    step = 0.01 * NS
    times = [index * step for index in range(int(560 * NS / step) + 1)]
    gate = gate_pulse(times)
    fell = 500.5 * NS
    ramp = [0.6 if moment < fell else 0.6 * math.exp(-(moment - fell) / constant) for moment in times]
    assert model_bench.reset_constant(times, gate, ramp, HALF) == pytest.approx(constant, rel=2e-3)


def test_reset_constant_without_fall_fails():
    times, _, ramp, _ = ramp_record()
    stuck = sample([(0, 0), (50 * NS, 0), (51 * NS, VDD), (times[-1], VDD)], times)
    with pytest.raises(BadInput):
        model_bench.reset_constant(times, stuck, ramp, HALF)


def test_timeout_from_gate_rise_to_comp_rise():
    times, gate, _, comp = ramp_record(slope=2e6, opened=52.5 * NS, delay=9 * NS)
    # RAMP reaches VTH 200 ns after it opens, and COMP follows 9 ns later
    assert model_bench.timeout(times, gate, comp, HALF) == pytest.approx(211 * NS, abs=1e-12)


def test_timeout_without_comp_fails():
    times, gate, _, _ = ramp_record()
    with pytest.raises(BadInput):
        model_bench.timeout(times, gate, [0.0] * len(times), HALF)


# Worst error

@pytest.mark.parametrize("model, expected", [
    ({"0": 303.0, "32": 200.0, "calibrated": 199.0}, 1.0),
    ({"0": 300.0, "32": 198.0, "calibrated": 199.0}, 1.0),
    ({"0": 297.0, "32": 200.0, "calibrated": 201.0}, 1.0),
    ({"0": 300.0, "32": 200.0, "calibrated": 197.0}, 1.5),
    ({"0": 300.0, "32": 200.0, "calibrated": 203.0}, 1.5),
])
def test_worst_error_wherever_it_lies(model, expected):
    transistors = {"0": 300.0, "32": 200.0, "calibrated": 200.0}
    assert model_bench.worst_error_pct(model, transistors) == pytest.approx(expected)
    reordered = dict(reversed(list(transistors.items())))
    assert model_bench.worst_error_pct(model, reordered) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [
    ({"0": 300.0}, {"0": 300.0, "32": 200.0}),
    ({"0": 300.0, "32": None}, {"0": 300.0, "32": 200.0}),
    ({"0": 300.0}, {"0": 0.0}),
    ({}, {}),
])
def test_worst_error_needs_every_timeout(model, transistors):
    with pytest.raises(BadInput):
        model_bench.worst_error_pct(model, transistors)


# Currents

def test_bit_currents_are_differences_from_code_0():
    currents = [7.34e-6, 11.42e-6, 9.38e-6, 8.36e-6, 7.85e-6, 7.60e-6, 7.47e-6]
    parameters = model_bench.bit_currents(currents)
    assert parameters["I_FIXED"] == pytest.approx(7.34e-6)
    assert parameters["I_BIT5"] == pytest.approx(4.08e-6)
    assert parameters["I_BIT0"] == pytest.approx(0.13e-6)
    assert model_bench.tail_current(parameters, 48) == pytest.approx(7.34e-6 + 4.08e-6 + 2.04e-6)
    assert model_bench.tail_current(parameters, 1) == pytest.approx(7.47e-6)


@pytest.mark.parametrize("currents", [[7.34e-6] * 6, [7.34e-6] * 8, [0.0, 11e-6, 9e-6, 8e-6, 7.8e-6, 7.6e-6, 7.4e-6]])
def test_bit_currents_need_seven_and_a_positive_base(currents):
    with pytest.raises(BadInput):
        model_bench.bit_currents(currents)


# Model and ngspice logs

def test_model_results_of_a_locked_run():
    results = model_bench.model_results((CASES / "model_locked.log").read_text())
    assert results["code_model"] == 33
    assert results["lock_cycles"] == 51
    assert results["timeouts"] == {"0": 310.905, "32": 202.79, "63": 152.727, "calibrated": 200.627}


def test_model_results_keep_what_never_came():
    assert model_bench.model_results((CASES / "model_no_lock.log").read_text())["code_model"] is None
    results = model_bench.model_results((CASES / "model_no_flag.log").read_text())
    assert results["timeouts"]["0"] is None and results["timeouts"]["calibrated"] is None
    assert results["timeouts"]["63"] == pytest.approx(121.05)


@pytest.mark.parametrize("case", ["model_missing_timeout", "model_garbled_timeout", "model_code_out_of_range",
                                  "model_twice", "model_crashed"])
def test_model_results_of_a_broken_log_fail(case):
    with pytest.raises(BadInput):
        model_bench.model_results((CASES / f"{case}.log").read_text())


def test_ngspice_errors_are_found():
    assert model_bench.ngspice_errors((CASES / "ngspice_clean.log").read_text()) == []
    assert model_bench.ngspice_errors((CASES / "ngspice_unknown_subckt.log").read_text())
    assert model_bench.ngspice_errors((CASES / "ngspice_timestep.log").read_text())
    assert model_bench.ngspice_errors((CASES / "ngspice_op_fallback.log").read_text())


def test_ngspice_deck_with_an_error_fails(tmp_path):
    with pytest.raises(BadInput):
        deck = "Deck with an unknown subcircuit\nx1 a 0 nosuch\nr1 a 0 1k\n.op\n.end\n"
        model_bench.run_ngspice(tmp_path, "broken", deck)


# Model in Icarus against its closed form

def closed_form_ns(parameters, code):
    threshold = parameters["VTH"] + parameters["V_OFFSET"] - parameters["V_START"]
    return (threshold * parameters["C_EFF"] / model_bench.tail_current(parameters, code) + parameters["DELAY"]) / NS


def test_model_calibrates_to_the_closed_form_boundary(tmp_path):
    parameters = {"I_FIXED": 7.3e-6, "I_BIT5": 4.0e-6, "I_BIT4": 2.0e-6, "I_BIT3": 1.0e-6, "I_BIT2": 0.5e-6,
                  "I_BIT1": 0.25e-6, "I_BIT0": 0.125e-6, "C_EFF": 5.6e-12, "V_START": -1e-3, "VREF": 0.7,
                  "TAU_RESET": 1e-9, "VTH": 0.4, "V_OFFSET": 6e-3, "DELAY": 8.5e-9}
    results = model_bench.run_model(tmp_path, "model", parameters, 40.0)
    boundary = max(code for code in range(64) if closed_form_ns(parameters, code) >= 200.0)
    assert results["code_model"] == boundary
    assert results["lock_cycles"] == 51
    for key, code in (("0", 0), ("32", 32), ("63", 63), ("calibrated", boundary)):
        assert results["timeouts"][key] == pytest.approx(closed_form_ns(parameters, code), abs=0.01)


def test_bench_without_its_environment_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


# Sweep verdicts

def sweep_results(code=33, lock=51, calibrated=201.0):
    return {"code_model": code, "lock_cycles": lock, "timeouts": {"calibrated": calibrated}}


@pytest.mark.parametrize("timeout_ns, expected", [(204.0, 2.0), (196.0, -2.0), (200.0, 0.0), (100.0, -50.0)])
def test_sweep_error_is_signed_against_200_ns(timeout_ns, expected):
    assert model_sweep.timeout_error_pct(timeout_ns) == pytest.approx(expected)


@pytest.mark.parametrize("timeout_ns", [None, 0.0, -5.0])
def test_sweep_error_needs_a_timeout(timeout_ns):
    with pytest.raises(BadInput):
        model_sweep.timeout_error_pct(timeout_ns)


@pytest.mark.parametrize("results, expected", [
    (sweep_results(), []),
    (sweep_results(calibrated=192.0), []),
    (sweep_results(calibrated=208.0), []),
    (sweep_results(code=0, calibrated=185.0), ["timeout outside 192 to 208 ns, pinned at code 0"]),
    (sweep_results(code=63, calibrated=215.0), ["timeout outside 192 to 208 ns, pinned at code 63"]),
    (sweep_results(code=40, calibrated=209.0), ["timeout outside 192 to 208 ns"]),
    (sweep_results(lock=71), ["locks after 71 cycles"]),
    (sweep_results(calibrated=None), ["never flags"]),
    (sweep_results(code=None, lock=None, calibrated=None), ["never locks"]),
])
def test_sweep_misses_on_either_side(results, expected):
    assert model_sweep.misses(results) == expected
