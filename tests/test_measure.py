# Tests of the bench figures
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

NS = 1e-9
VDD = 1.8


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sample(points, times):
    """A piecewise-linear signal through (time, value) points, at the given times."""
    values = []
    for moment in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def step(at, high=VDD, rise=1 * NS, start=0.0, end=10e-6):
    return [(start, 0.0), (at, 0.0), (at + rise, high), (end, high)]


def pulses(edges, high=VDD, rise=1 * NS, end=10e-6):
    points, level = [(0.0, 0.0)], 0.0
    for moment in edges:
        points += [(moment, level), (moment + rise, high - level)]
        level = high - level
    return points + [(end, level)]


# Crossings

def test_crossing_interpolates_a_known_level():
    times = [index * NS for index in range(1001)]
    ramp = [moment / (1000 * NS) for moment in times]
    assert measure.crossing(times, ramp, 0.4, 0, times[-1]) == pytest.approx(400 * NS, rel=1e-9)
    assert measure.crossing(times, ramp, 0.8, 0, times[-1]) == pytest.approx(800 * NS, rel=1e-9)


def test_crossing_tells_rising_from_falling():
    times = [index * NS for index in range(201)]
    tent = sample([(0, 0), (100 * NS, 1), (200 * NS, 0)], times)
    assert measure.crossing(times, tent, 0.5, 0, times[-1]) == pytest.approx(50 * NS)
    assert measure.crossing(times, tent, 0.5, 0, times[-1], rising=False) == pytest.approx(150 * NS)


def test_crossing_outside_window_is_none():
    times = [index * NS for index in range(201)]
    ramp = [moment / (200 * NS) for moment in times]
    assert measure.crossing(times, ramp, 0.9, 0, 100 * NS) is None
    assert measure.crossing(times, ramp, 0.2, 100 * NS, 200 * NS) is None


def test_delay_prints_window_end_when_effect_never_comes():
    times = [index * NS for index in range(1001)]
    cause = sample(step(100 * NS), times)
    never = [0.0] * len(times)
    assert measure.delay_ns(times, cause, 0.9, never, 0.9, 0, 400) == 400
    effect = sample(step(297 * NS), times)
    assert measure.delay_ns(times, cause, 0.9, effect, 0.9, 0, 400) == pytest.approx(197, abs=1e-6)


# Slope and spread

def test_slope_error_of_a_straight_ramp_is_zero():
    times = [index * NS for index in range(401)]
    ramp = [0.002 * index for index in range(401)]
    assert measure.slope_error_pct(times, ramp) == pytest.approx(0, abs=1e-6)


def test_slope_error_of_a_bent_ramp():
    # 2 mV/ns up to 200 mV, then 2.2 mV/ns: mean over 80..320 mV is 240 mV / (60 + 54.545 ns)
    times = [index * 0.1 * NS for index in range(4001)]
    bent = sample([(0, 0), (100 * NS, 0.2), (200 * NS, 0.42)], times)
    mean = 0.24 / (60 * NS + 0.12 / 0.0022 * NS)
    expected = (0.0022 / NS / mean - 1) * 100
    assert measure.slope_error_pct(times, bent) == pytest.approx(expected, rel=1e-3)
    slow_end = sample([(0, 0), (100 * NS, 0.2), (200 * NS, 0.38)], times)
    assert measure.slope_error_pct(times, slow_end) > 5


def test_slope_error_of_a_ramp_that_stops_short():
    times = [index * NS for index in range(201)]
    short = sample([(0, 0), (100 * NS, 0.25), (200 * NS, 0.25)], times)
    assert measure.slope_error_pct(times, short) == 100


@pytest.mark.parametrize("values", [[198.0, 200.0, 202.0], [202.0, 200.0, 198.0], [200.0, 202.0, 198.0]])
def test_spread_in_any_order(values):
    assert measure.spread_pct(values, 200.0) == pytest.approx(2.0)


# Watchdog bench

def watchdog_table(path, first_flag_ns, second_flag_ns, short_flag=False, locked=True, biasc_steps=((0.6e-6, 0.03),)):
    times = [index * 0.5 * NS for index in range(int(6e-6 / (0.5 * NS)) + 1)]
    short, first, second = 2.4e-6, 2.8e-6, 3.82e-6
    gate = sample(pulses([short, short + 150 * NS, first, first + 1e-6, second, second + 400 * NS]), times)
    flag_edges = []
    if short_flag:
        flag_edges += [short + 100 * NS, short + 160 * NS]
    for rise, delay, fall in ((first, first_flag_ns, first + 1e-6), (second, second_flag_ns, second + 400 * NS)):
        if delay is not None:
            flag_edges += [rise + delay * NS, fall + 3 * NS]
    flag = sample(pulses(flag_edges), times)
    ramp = sample([(0, 0), (short, 0), (short + 150 * NS, 0.3), (short + 160 * NS, 0), (10e-6, 0)], times)
    reset = sample(step(100 * NS), times)
    done = sample(step(2.1e-6), times) if locked else [0.0] * len(times)
    code = 34
    bits = [[VDD if code >> bit & 1 else 0.0] * len(times) for bit in range(6)]
    bias_points = [(0, 0.42)]
    for moment, size in biasc_steps:
        bias_points += [(moment, 0.42), (moment + 2 * NS, 0.42 + size), (moment + 50 * NS, 0.42)]
    biasc = sample(bias_points + [(10e-6, 0.42)], times)
    names = ["time", "gate", "flag", "ramp", "biasc", "rst_n", "cal_done"] + [f"trim{bit}" for bit in range(6)]
    return write_table(path, names, zip(times, gate, flag, ramp, biasc, reset, done, *bits))


@pytest.mark.parametrize("first, second, expected", [(196, 205, 205), (205, 196, 205), (190, 203, 190), (203, 190, 190)])
def test_watchdog_takes_the_timeout_farther_from_200(tmp_path, first, second, expected):
    watchdog_table(tmp_path / "watchdog.txt", first, second)
    figures = measure.watchdog(tmp_path, VDD, 25e6)
    assert figures["flag_ns"] == pytest.approx(expected, abs=0.05)
    assert figures["trim_code"] == 34
    assert figures["lock_cycles"] == pytest.approx(50.0, abs=0.1)
    assert figures["short_flags"] == 0
    assert figures["short_peak_mv"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("steps", [((0.6e-6, 0.08), (1.2e-6, -0.05)), ((0.6e-6, -0.05), (1.2e-6, 0.08)),
                                   ((0.6e-6, -0.08), (1.2e-6, 0.05))])
def test_watchdog_biasc_step_either_way(tmp_path, steps):
    watchdog_table(tmp_path / "watchdog.txt", 198, 199, biasc_steps=steps)
    assert measure.watchdog(tmp_path, VDD, 25e6)["biasc_step_mv"] == pytest.approx(80, abs=0.5)


def test_watchdog_biasc_step_after_lock_is_left_out(tmp_path):
    watchdog_table(tmp_path / "watchdog.txt", 198, 199, biasc_steps=((0.6e-6, 0.01), (2.3e-6, 0.2)))
    assert measure.watchdog(tmp_path, VDD, 25e6)["biasc_step_mv"] == pytest.approx(10, abs=0.5)


def test_watchdog_missing_flag_prints_window_end(tmp_path):
    watchdog_table(tmp_path / "watchdog.txt", 198, None)
    assert measure.watchdog(tmp_path, VDD, 25e6)["flag_ns"] == 400


def test_watchdog_counts_a_short_flag_and_a_missing_lock(tmp_path):
    watchdog_table(tmp_path / "watchdog.txt", 198, 199, short_flag=True, locked=False)
    figures = measure.watchdog(tmp_path, VDD, 25e6)
    assert figures["short_flags"] == 1
    assert figures["lock_cycles"] == 200


# Power-up bench

def powerup_table(path, supply=VDD, release=5.18e-6, lock_after=51, flag_ns=203, flag_early=False,
                  gates=(7.58e-6,), code=33):
    times = [index * NS for index in range(int(8.1e-6 / NS) + 1)]
    vdd = sample([(0, 0), (0.2e-6, supply), (10e-6, supply)], times)
    reset = sample(step(release), times)
    done = sample(step(release + lock_after / 25e6), times) if lock_after is not None else [0.0] * len(times)
    gate_edges = [edge for moment in gates for edge in (moment, moment + 1e-6)]
    gate = sample(pulses(gate_edges), times)
    flag_edges = [gates[-1] + flag_ns * NS] if flag_ns is not None else []
    if flag_early:
        flag_edges = [0.1e-6]
    flag = sample(pulses(flag_edges), times)
    bits = [[VDD if code >> bit & 1 else 0.0] * len(times) for bit in range(6)]
    names = ["time", "vdd", "gate", "flag", "rst_n", "cal_done"] + [f"trim{bit}" for bit in range(6)]
    return write_table(path, names, zip(times, vdd, gate, flag, reset, done, *bits))


def test_powerup_known_answer(tmp_path):
    powerup_table(tmp_path / "powerup.txt")
    figures = measure.powerup(tmp_path, 25e6)
    assert figures["release_us"] == pytest.approx(5.18 - 0.2 * 1.619 / 1.8, abs=2e-3)
    assert figures["lock_cycles"] == pytest.approx(51, abs=0.1)
    assert figures["flag_ns"] == pytest.approx(203, abs=0.05)
    assert figures["trim_code"] == 33


def test_powerup_at_the_lowest_supply_counts_from_the_ramp_end(tmp_path):
    powerup_table(tmp_path / "powerup.txt", supply=1.62, release=5.2e-6, code=44)
    figures = measure.powerup(tmp_path, 25e6)
    assert figures["release_us"] == pytest.approx(5.0, abs=2e-3)
    assert figures["trim_code"] == 44


def test_powerup_without_lock_or_flag_prints_window_ends(tmp_path):
    powerup_table(tmp_path / "powerup.txt", lock_after=None, flag_ns=None)
    figures = measure.powerup(tmp_path, 25e6)
    assert figures["lock_cycles"] == 200
    assert figures["flag_ns"] == 400


def test_powerup_flag_high_before_the_gate_is_no_timeout(tmp_path):
    powerup_table(tmp_path / "powerup.txt", flag_early=True)
    assert measure.powerup(tmp_path, 25e6)["flag_ns"] == 400


@pytest.mark.parametrize("change", [{"release": 0.1e-6}, {"supply": 1.5}, {"gates": (6.0e-6, 7.58e-6)}])
def test_powerup_rejects_a_bench_it_was_not_written_for(tmp_path, change):
    powerup_table(tmp_path / "powerup.txt", **change)
    with pytest.raises(measure.BadInput):
        measure.powerup(tmp_path, 25e6)


def test_powerup_needs_its_supply_column(tmp_path):
    write_table(tmp_path / "powerup.txt", ["time", "gate", "flag"], [(0, 0, 0), (1e-9, 1, 0), (2e-9, 1, 1)])
    with pytest.raises(measure.BadInput):
        measure.powerup(tmp_path, 25e6)


# Recovery and spread benches

def test_recovery_from_gate_fall(tmp_path):
    times = [index * 0.1 * NS for index in range(3001)]
    gate = sample([(0, VDD), (100 * NS, VDD), (101 * NS, 0), (300 * NS, 0)], times)
    ramp = sample([(0, 0.7), (100.5 * NS, 0.7), (112.5 * NS, 0.01), (300 * NS, 0.005)], times)
    write_table(tmp_path / "recovery.txt", ["time", "gate", "ramp"], zip(times, gate, ramp))
    # GATE crosses half way at 100.5 ns; RAMP reaches 20 mV at 100.5 + 12 * 0.68 / 0.69 ns
    expected = 12 * 0.68 / 0.69
    assert measure.recovery(tmp_path, 0.4)["reset_ns"] == pytest.approx(expected, abs=0.01)


def test_recovery_that_never_comes(tmp_path):
    times = [index * NS for index in range(301)]
    gate = sample([(0, VDD), (100 * NS, VDD), (101 * NS, 0), (300 * NS, 0)], times)
    ramp = sample([(0, 0.7), (100 * NS, 0.7), (150 * NS, 0.05), (300 * NS, 0.04)], times)
    write_table(tmp_path / "recovery.txt", ["time", "gate", "ramp"], zip(times, gate, ramp))
    assert measure.recovery(tmp_path, 0.4)["reset_ns"] == 100


def off_gate(times):
    # high from 10 to 110 ns, low until 610 ns, then high again
    return sample([(0, 0), (10 * NS, 0), (11 * NS, VDD), (110 * NS, VDD), (111 * NS, 0), (610 * NS, 0),
                   (611 * NS, VDD), (700 * NS, VDD)], times)


def test_off_recovery_from_the_last_gate_rise(tmp_path):
    times = [index * 0.1 * NS for index in range(7001)]
    offramp = sample([(0, 0), (111 * NS, 0), (170 * NS, 0.7), (611 * NS, 0.7), (615 * NS, 0.0), (700 * NS, 0.0)], times)
    write_table(tmp_path / "off_recovery.txt", ["time", "gate", "offramp"], zip(times, off_gate(times), offramp))
    # GATE crosses half way at 610.5 ns; OFFRAMP reaches 20 mV at 611 + 4 * 0.68 / 0.7 ns
    expected = 0.5 + 4 * 0.68 / 0.7
    assert measure.off_recovery(tmp_path)["off_reset_ns"] == pytest.approx(expected, abs=0.01)


def test_off_recovery_that_never_comes(tmp_path):
    times = [index * 0.5 * NS for index in range(1401)]
    offramp = sample([(0, 0), (111 * NS, 0), (170 * NS, 0.7), (611 * NS, 0.7), (640 * NS, 0.03), (700 * NS, 0.03)], times)
    write_table(tmp_path / "off_recovery.txt", ["time", "gate", "offramp"], zip(times, off_gate(times), offramp))
    assert measure.off_recovery(tmp_path)["off_reset_ns"] == 100


def test_off_recovery_needs_a_gate_rise_and_its_ramp(tmp_path):
    times = [index * NS for index in range(101)]
    write_table(tmp_path / "off_recovery.txt", ["time", "gate", "offramp"], zip(times, [VDD] * 101, [0.0] * 101))
    with pytest.raises(measure.BadInput):
        measure.off_recovery(tmp_path)
    write_table(tmp_path / "off_recovery.txt", ["time", "gate", "ramp"], zip(times, off_gate(times), [0.0] * 101))
    with pytest.raises(measure.BadInput):
        measure.off_recovery(tmp_path)


def test_untrimmed_timeout_and_its_window(tmp_path):
    times = [index * 0.5 * NS for index in range(1201)]
    gate = sample(step(50 * NS), times)
    comp = sample(step(263 * NS), times)
    write_table(tmp_path / "untrimmed.txt", ["time", "gate", "comp"], zip(times, gate, comp))
    assert measure.untrimmed(tmp_path)["timeout_ns"] == pytest.approx(213, abs=0.01)
    write_table(tmp_path / "untrimmed.txt", ["time", "gate", "comp"], zip(times, gate, [0.0] * len(times)))
    assert measure.untrimmed(tmp_path)["timeout_ns"] == 400


@pytest.mark.parametrize("first, others", [(200, (203, 199)), (200, (199, 203)), (250, (245, 255))])
def test_spread_from_log_against_the_first_timeout(tmp_path, first, others):
    (tmp_path / "run.log").write_text("".join(f"timeout_ns = {value}\n" for value in (first, *others)))
    expected = (max(first, *others) - min(first, *others)) / first * 100
    assert measure.spread(tmp_path)["change_pct"] == pytest.approx(expected)


# Trim and loop benches

def trim_log(path, currents):
    path.write_text("".join(f"current_ua = {value:.6e}\n" for value in currents))


def test_trim_range_and_smallest_step(tmp_path):
    currents = [7.4 + 0.098 * code for code in range(64)]
    currents[32] = currents[31] + 0.010
    trim_log(tmp_path / "run.log", currents)
    figures = measure.trim(tmp_path)
    assert figures["min_ua"] == pytest.approx(7.4)
    assert figures["max_ua"] == pytest.approx(7.4 + 0.098 * 63)
    assert figures["min_step_na"] == pytest.approx(10.0)


@pytest.mark.parametrize("dip", [5, 60])
def test_trim_step_goes_negative_wherever_the_current_falls(tmp_path, dip):
    currents = [7.4 + 0.098 * code for code in range(64)]
    currents[dip] = currents[dip - 1] - 0.050
    trim_log(tmp_path / "run.log", currents)
    assert measure.trim(tmp_path)["min_step_na"] == pytest.approx(-50.0)


def test_trim_needs_all_64_codes(tmp_path):
    trim_log(tmp_path / "run.log", [7.4] * 63)
    with pytest.raises(measure.BadInput):
        measure.trim(tmp_path)


def loop_table(path, dc_db, phase_deg):
    # one pole below the window: -20 dB a decade from 1 kHz
    frequencies = [1e3 * 10 ** (index / 20) for index in range(141)]
    gain = [dc_db - 20 * math.log10(frequency / 1e3) for frequency in frequencies]
    write_table(path, ["frequency", "gain_db", "phase"], zip(frequencies, gain, [phase_deg] * len(gain)))


def test_loop_unity_and_margin(tmp_path):
    loop_table(tmp_path / "loop0.txt", 40, -90)
    loop_table(tmp_path / "loop1.txt", 20, -120)
    figures = measure.loop(tmp_path)
    assert figures[0] == ("phase_margin_deg", pytest.approx(90))
    assert figures[1] == ("unity_mhz", pytest.approx(0.1, rel=1e-6))
    assert figures[2] == ("phase_margin_deg", pytest.approx(60))
    assert figures[3] == ("unity_mhz", pytest.approx(0.01, rel=1e-6))


def test_loop_that_never_reaches_unity_fails(tmp_path):
    loop_table(tmp_path / "loop0.txt", -10, -90)
    loop_table(tmp_path / "loop1.txt", 400, -90)
    assert measure.loop(tmp_path) == [("phase_margin_deg", 0.0), ("unity_mhz", 0.0)] * 2


@pytest.mark.parametrize("margins", [(-110, -100), (-100, -110)])
def test_off_loop_takes_the_worse_code_either_way(tmp_path, margins):
    loop_table(tmp_path / "off_loop0.txt", 40, margins[0])
    loop_table(tmp_path / "off_loop1.txt", 20, margins[1])
    figures = measure.off_loop(tmp_path)
    assert figures["phase_margin_code0_deg"] == pytest.approx(180 + margins[0])
    assert figures["phase_margin_code63_deg"] == pytest.approx(180 + margins[1])
    assert figures["phase_margin_deg"] == pytest.approx(70)
    assert figures["unity_code0_mhz"] == pytest.approx(0.1, rel=1e-6)
    assert figures["unity_code63_mhz"] == pytest.approx(0.01, rel=1e-6)


def test_off_loop_that_never_reaches_unity_fails(tmp_path):
    loop_table(tmp_path / "off_loop0.txt", 40, -90)
    loop_table(tmp_path / "off_loop1.txt", 400, -90)
    assert measure.off_loop(tmp_path)["phase_margin_deg"] == 0.0


def test_off_loop_needs_both_codes(tmp_path):
    loop_table(tmp_path / "off_loop0.txt", 40, -90)
    with pytest.raises(measure.BadInput):
        measure.off_loop(tmp_path)


def noise_folder(path, density, current_ua=10.0, gain=1000.0, out_uv=100e3):
    frequencies = [1e3 * 10 ** (index / 20) for index in range(141)]
    write_table(path / "noise.txt", ["frequency", "current_noise"], [(frequency, density) for frequency in frequencies])
    (path / "run.log").write_text(f"ramp_ua = {current_ua}\ncomparator_gain = {gain}\ncomparator_out_uv = {out_uv}\n")
    return path


def test_window_charge_of_white_noise():
    # White current noise S on a capacitor for a window T gives a charge variance of S T / 2.
    frequencies = [1e3 * 10 ** (index / 20) for index in range(141)]
    density = 2e-12
    charge = measure.window_charge_rms(frequencies, [density] * len(frequencies), window=200e-9)
    assert charge == pytest.approx(math.sqrt(density ** 2 * 200e-9 / 2), rel=2e-3)
    longer = measure.window_charge_rms(frequencies, [density] * len(frequencies), window=800e-9)
    assert longer / charge == pytest.approx(2.0, rel=5e-3)


def test_noise_jitter_from_ramp_and_comparator(tmp_path):
    figures = measure.noise(noise_folder(tmp_path, 1e-12), 0.4)
    ramp_ps = math.sqrt(1e-24 * 200e-9 / 2) / 10e-6 * 1e12
    assert figures["ramp_jitter_ps"] == pytest.approx(ramp_ps, rel=2e-3)
    assert figures["comparator_noise_uv"] == pytest.approx(100.0)
    assert figures["comparator_jitter_ps"] == pytest.approx(50.0)
    assert figures["jitter_ps"] == pytest.approx(math.hypot(ramp_ps, 50.0), rel=2e-3)


@pytest.mark.parametrize("change", [{"current_ua": 0}, {"gain": -5}])
def test_noise_needs_positive_current_and_gain(tmp_path, change):
    with pytest.raises(measure.BadInput):
        measure.noise(noise_folder(tmp_path, 1e-12, **change), 0.4)


def test_noise_spectrum_must_be_sensible():
    with pytest.raises(measure.BadInput):
        measure.window_charge_rms([1e3, 2e3], [1e-12, -1e-12])
    with pytest.raises(measure.BadInput):
        measure.window_charge_rms([1e3], [1e-12])


# Bad input must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.BadInput):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["time gate\n0 0\n1e-9 x\n2e-9 1\n", "time gate\n0 0\n1e-9\n2e-9 1\n",
                                  "time gate\n0 0\n2e-9 1\n1e-9 1\n", "time gate\n0 0\n1e-9 nan\n2e-9 1\n", "time gate\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(measure.BadInput):
        measure.read_table(tmp_path / "bad.txt")


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "recovery.txt", ["time", "gate"], [(0, 0), (1e-9, 1), (2e-9, 1)])
    with pytest.raises(measure.BadInput):
        measure.recovery(tmp_path, 0.4)


@pytest.mark.parametrize("text", ["timeout_ns = 200\n", "timeout_ns = 200\ntimeout_ns = 201\ntimeout_ns = x\n", "",
                                  "timeout_ns = 200\ntimeout_ns = nan\ntimeout_ns = 201\n"])
def test_missing_or_garbled_printed_value_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.BadInput):
        measure.spread(tmp_path)


def test_command_exits_nonzero_on_garbled_input(tmp_path):
    (tmp_path / "watchdog.txt").write_text("time gate\n0 zero\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "watchdog", str(tmp_path)],
                            env={"SIGNOFF_VDD": "1.8", "SIGNOFF_FCLK": "25e6", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


# Supply step bench

def step_log(path, clean, clean_delay, stepped, delays):
    lines = [f"bench_clock_1798100000.250000000\ncode = 33\nclean_ns = {clean}\nclean_delay_ns = {clean_delay}\n"]
    for timeout, delay in zip(stepped, delays):
        lines.append(f"step of 0.1 V at 100 ns\nstepped_ns = {timeout}\nstepped_delay_ns = {delay}\n")
    lines.append("bench_clock_1798100071.750000000\n")
    path.write_text("".join(lines))


@pytest.mark.parametrize("stepped", [(202.0, 196.0, 201.0), (196.0, 201.0, 202.0)])
def test_step_change_takes_the_largest_either_way(tmp_path, stepped):
    step_log(tmp_path / "run.log", 200.0, 9.0, stepped, (9.1, 8.6, 9.3))
    figures = measure.step_changes(tmp_path)
    assert figures["change_pct"] == pytest.approx(2.0)
    assert figures["delay_change_ns"] == pytest.approx(0.4)
    assert figures["steps"] == 3
    assert figures["run_seconds"] == pytest.approx(71.5)


def test_step_change_is_relative_to_the_clean_timeout(tmp_path):
    step_log(tmp_path / "run.log", 100.0, 9.0, (104.0,), (9.0,))
    assert measure.step_changes(tmp_path)["change_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("text", ["", "clean_ns = 200\nclean_delay_ns = 9\n",
                                  "clean_ns = 200\nclean_delay_ns = 9\nstepped_ns = 201\n",
                                  "clean_ns = 200\nclean_delay_ns = 9\nstepped_ns = x\nstepped_delay_ns = 9\n",
                                  "clean_ns = 0\nclean_delay_ns = 9\nstepped_ns = 1\nstepped_delay_ns = 9\n"])
def test_step_change_of_a_broken_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.BadInput):
        measure.step_changes(tmp_path)



@pytest.mark.parametrize("end", ["", "bench_clock_1798099000.000000000"])
def test_step_change_needs_both_clock_readings_in_order(tmp_path, end):
    step_log(tmp_path / "run.log", 200.0, 9.0, (201.0,), (9.0,))
    text = (tmp_path / "run.log").read_text().replace("bench_clock_1798100071.750000000", end)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.BadInput):
        measure.step_changes(tmp_path)


# Start-up bench

STARTUP_NAMES = ("biasp", "biasc", "rail", "pbias")
STARTUP_FINALS = {"biasp": 1.06, "biasc": 1.2, "rail": 1.25, "pbias": 1.1}
STARTUP_BANDS = {"biasp": 0.1e-3, "biasc": 5e-3, "rail": 5e-3, "pbias": 5e-3}


def exit_us(end_us, band, start=0.5, crossing_us=0.18):
    """When a deviation falling linearly from start volts at 0 to zero at end_us leaves band, from the crossing."""
    return end_us * (1 - band / start) - crossing_us


def startup_table(folder, tails, supply=VDD, end=20.2e-6):
    """VDD ramped in 0.2 us; each line is VDD less its final value less a deviation through (time, volts) points."""
    times = [index * 10 * NS for index in range(round(end / (10 * NS)) + 1)]
    vdd = sample([(0, 0.0), (0.2e-6, supply), (end, supply)], times)
    columns = []
    for name in STARTUP_NAMES:
        deviation = sample(tails.get(name, [(0, 0.5), (0.3e-6, 0.0), (end, 0.0)]), times)
        columns.append([high - STARTUP_FINALS[name] - offset for high, offset in zip(vdd, deviation)])
    write_table(folder / "startup.txt", ["time", "vdd", *STARTUP_NAMES], zip(times, vdd, *columns))
    return folder


def test_startup_known_answer(tmp_path):
    # VDD crosses 1.62 V at 0.18 us. BIASP leaves its 0.1 mV band at 2.18 - 1.68 * 0.1 / 50 us, and RAIL its
    # 5 mV band at 10.18 - 10 * 5 / 20 us, and is 10 mV high at 5 us after the crossing.
    tails = {"biasp": [(0, -0.9), (0.5e-6, -0.05), (2.18e-6, 0.0), (30e-6, 0.0)],
             "rail": [(0, 0.5), (0.18e-6, 0.02), (10.18e-6, 0.0), (30e-6, 0.0)]}
    figures = measure.startup(startup_table(tmp_path, tails))
    assert figures["biasp_settle_us"] == pytest.approx(2.18 - 1.68 * 0.1 / 50 - 0.18, abs=1e-4)
    assert figures["rail_settle_us"] == pytest.approx(7.5, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(7.5, abs=1e-4)
    assert figures["rail_error_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["biasp_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["biasc_settle_us"] == pytest.approx(exit_us(0.3, 5e-3), abs=1e-4)


def test_startup_error_is_signed(tmp_path):
    # BIASP still above its final value reads as VDD less BIASP short of its final value
    tails = {"biasp": [(0, -0.9), (0.18e-6, -0.004), (10.18e-6, 0.0), (30e-6, 0.0)]}
    figures = measure.startup(startup_table(tmp_path, tails))
    assert figures["biasp_error_mv"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("last", STARTUP_NAMES)
def test_startup_takes_whichever_line_is_last(tmp_path, last):
    tails = {name: [(0, 0.5), (1.18e-6, 0.0), (30e-6, 0.0)] for name in STARTUP_NAMES}
    tails[last] = [(0, 0.5), (4.18e-6, 0.0), (30e-6, 0.0)]
    figures = measure.startup(startup_table(tmp_path, tails))
    assert figures["settle_us"] == pytest.approx(figures[f"{last}_settle_us"])
    assert figures["settle_us"] == pytest.approx(exit_us(4.18, STARTUP_BANDS[last]), abs=1e-4)


@pytest.mark.parametrize("first, second", [("biasp", "pbias"), ("pbias", "biasp"), ("biasc", "rail"), ("rail", "biasc")])
def test_startup_unequal_lines_in_either_order(tmp_path, first, second):
    tails = {first: [(0, 0.5), (1.18e-6, 0.0), (30e-6, 0.0)], second: [(0, 0.5), (3.18e-6, 0.0), (30e-6, 0.0)]}
    figures = measure.startup(startup_table(tmp_path, tails))
    assert figures["settle_us"] == pytest.approx(exit_us(3.18, STARTUP_BANDS[second]), abs=1e-4)
    assert figures[f"{first}_settle_us"] == pytest.approx(exit_us(1.18, STARTUP_BANDS[first]), abs=1e-4)


def test_startup_bands_differ_by_line(tmp_path):
    # 0.3 mV left until 4.18 us is outside BIASP's 0.1 mV band but inside the others' 5 mV
    step = [(0, 0.5), (0.3e-6, 0.0003), (4.18e-6, 0.0003), (4.19e-6, 0.0), (30e-6, 0.0)]
    figures = measure.startup(startup_table(tmp_path, {"biasp": step, "biasc": step}))
    assert figures["biasp_settle_us"] == pytest.approx(4.0 + 2 / 3 * 0.01, abs=1e-3)
    assert figures["biasc_settle_us"] < 0.2


@pytest.mark.parametrize("name, start", [("biasp", 0.004), ("pbias", 0.02)])
def test_startup_line_that_never_settles_prints_the_window(tmp_path, name, start):
    # A quarter of the line's start value drifts off over the last 5 us, several times its band
    drift = [(0, 0.5), (0.3e-6, start), (20.2e-6, 0.0)]
    figures = measure.startup(startup_table(tmp_path, {name: drift}))
    assert figures["settle_us"] == pytest.approx(20.02, abs=1e-6)
    assert figures[f"{name}_settle_us"] == pytest.approx(20.02, abs=1e-6)


def test_startup_at_the_lowest_supply_counts_from_the_ramp_end(tmp_path):
    tails = {"biasp": [(0, 0.5), (1.2e-6, 0.0), (30e-6, 0.0)]}
    figures = measure.startup(startup_table(tmp_path, tails, supply=1.62))
    assert figures["biasp_settle_us"] == pytest.approx(exit_us(1.2, 0.1e-3, crossing_us=0.2), abs=1e-4)


@pytest.mark.parametrize("change", [{"supply": 1.5}, {"end": 8e-6}])
def test_startup_needs_the_supply_and_a_long_window(tmp_path, change):
    with pytest.raises(measure.BadInput):
        measure.startup(startup_table(tmp_path, {}, **change))


def test_startup_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(measure.BadInput):
        measure.startup(tmp_path)
    write_table(tmp_path / "startup.txt", ["time", "vdd", "biasp"], [(0, 0, 0), (1e-9, 1, 1), (2e-9, 1.8, 1)])
    with pytest.raises(measure.BadInput):
        measure.startup(tmp_path)
    (tmp_path / "startup.txt").write_text("time vdd biasp biasc rail pbias\n0 0 0 0 0 0\n1e-9 1.8 x 0 0 0\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "startup", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


# Off-time pulse bench

OFF_FIRST = 2.122e-6
OFF_LOWS = (36, 44, 36, 44, 36, 44)


def off_rises(first=OFF_FIRST, lows=OFF_LOWS, high_ns=100):
    """GATE's rising and falling edges: high 100 ns, then each low interval in turn."""
    rises, falls, moment = [first], [], first
    for low in lows:
        falls.append(moment + high_ns * NS)
        moment = falls[-1] + low * NS
        rises.append(moment)
    falls.append(moment + high_ns * NS)
    return rises, falls


def off_pulses_table(path, lows=OFF_LOWS, done_at=2.1014e-6, flags=None, first=OFF_FIRST):
    """OFF_SHORT goes high 1 ns after a rise that ends a short interval, and low after a long one,
    unless flags gives its level after each rise."""
    rises, falls = off_rises(first, lows)
    times = [index * 0.25 * NS for index in range(int(3.2e-6 / (0.25 * NS)) + 1)]
    gate = sample(pulses(sorted(rises + falls), rise=0.01 * NS), times)
    if flags is None:
        flags = [False] + [low < 40 for low in lows]
    level, points = 0.0, [(0.0, 0.0)]
    for rise, flagged in zip(rises, flags):
        points += [(rise + NS, level), (rise + 1.1 * NS, VDD if flagged else 0.0)]
        level = VDD if flagged else 0.0
    points.append((3.2e-6, level))
    off_short = sample(points, times)
    done = sample(step(done_at), times) if done_at is not None else [0.0] * len(times)
    return write_table(path, ["time", "gate", "off_short", "cal_done"], zip(times, gate, off_short, done))


def test_off_pulses_known_answer(tmp_path):
    off_pulses_table(tmp_path / "off_pulses.txt")
    figures = measure.off_pulses(tmp_path, VDD)
    assert (figures["off_missed_36"], figures["off_false_44"], figures["off_false_first"]) == (0, 0, 0)
    assert figures["first_rise_after_done_ns"] == pytest.approx(20.1, abs=0.6)


def test_off_pulses_counts_a_miss_and_a_false_flag_apart(tmp_path):
    # the first 36 ns interval missed, the second 44 ns interval flagged
    off_pulses_table(tmp_path / "off_pulses.txt", flags=[False, False, False, True, True, True, False])
    figures = measure.off_pulses(tmp_path, VDD)
    assert (figures["off_missed_36"], figures["off_false_44"]) == (1, 1)


def test_off_pulses_inverted_output_fails_every_interval(tmp_path):
    off_pulses_table(tmp_path / "off_pulses.txt", flags=[False] + [low > 40 for low in OFF_LOWS])
    figures = measure.off_pulses(tmp_path, VDD)
    assert (figures["off_missed_36"], figures["off_false_44"]) == (3, 3)


def test_off_pulses_flag_at_the_first_rise(tmp_path):
    off_pulses_table(tmp_path / "off_pulses.txt", flags=[True] + [low < 40 for low in OFF_LOWS])
    assert measure.off_pulses(tmp_path, VDD)["off_false_first"] == 1


@pytest.mark.parametrize("done_at", [None, 2.2e-6, 2.06e-6])
def test_off_pulses_first_rise_not_20_ns_after_calibration_fails(tmp_path, done_at):
    off_pulses_table(tmp_path / "off_pulses.txt", done_at=done_at)
    assert measure.off_pulses(tmp_path, VDD)["off_false_first"] == 1


@pytest.mark.parametrize("lows", [(36, 44, 40, 44, 36, 44), (36, 44, 36, 44), (36, 36, 36, 36)])
def test_off_pulses_rejects_a_bench_it_was_not_written_for(tmp_path, lows):
    off_pulses_table(tmp_path / "off_pulses.txt", lows=lows)
    with pytest.raises(measure.BadInput):
        measure.off_pulses(tmp_path, VDD)


def test_off_pulses_needs_its_columns(tmp_path):
    write_table(tmp_path / "off_pulses.txt", ["time", "gate", "cal_done"], [(0, 0, 0), (1e-9, 1, 0), (2e-9, 1, 1)])
    with pytest.raises(measure.BadInput):
        measure.off_pulses(tmp_path, VDD)
    with pytest.raises(measure.BadInput):
        measure.off_pulses(tmp_path / "missing", VDD)
