#!/usr/bin/env python3
"""Bench figures from ngspice waveforms"""
import math
import os
import re
import sys
from pathlib import Path

FLAG_WINDOW_NS = 400.0
RESET_WINDOW_NS = 100.0
LOCK_LIMIT_CYCLES = 200.0
SHORT_TAIL_NS = 100.0
SLOPE_LOW_V = 0.08
SLOPE_HIGH_V = 0.32
SLOPE_STEP_V = 0.01
RESET_FRACTION = 0.05
OFF_RESET_LEVEL_V = 0.02
TIMEOUT_S = 200e-9
NOISE_DENSE_TOP_HZ = 100e6
NOISE_POINTS_PER_DECADE = 2000
SUPPLY_LOW_V = 1.62
SUPPLY_TOLERANCE_V = 1e-3
STARTUP_ERROR_AT_S = 5e-6
STARTUP_STILL_S = 5e-6
STARTUP_BANDS_V = {"biasp": 0.1e-3, "biasc": 5e-3, "rail": 5e-3, "pbias": 5e-3}
OFF_SHORT_NS = 36.0
OFF_LONG_NS = 44.0
OFF_INTERVAL_TOLERANCE_NS = 1.0
OFF_SAMPLE_NS = 10.0
OFF_PULSES_EACH = 3
OFF_FIRST_AFTER_DONE_NS = (10.0, 30.0)


class BadInput(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BadInput(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BadInput(f"{path}: the first column does not rise")
    return columns


def column(table, name):
    if name.lower() not in table:
        raise BadInput(f"no column {name}; the table has {', '.join(table)}")
    return table[name.lower()]


def crossing(time, values, level, start, end, rising=True):
    """First time in [start, end] where the signal crosses level in the given sense, or None."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index - 1] > end:
            break
        before, after = values[index - 1] - level, values[index] - level
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed:
            moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if start <= moment <= end:
                return moment
    return None


def peak(time, values, start, end):
    inside = [value for moment, value in zip(time, values) if start <= moment <= end]
    if not inside:
        raise BadInput(f"no sample between {start:g} and {end:g} s")
    return max(inside)


def excursion(time, values, start, end):
    """Largest departure, either way, from the value at start, up to end."""
    reference = values[next(index for index, moment in enumerate(time) if moment >= start)]
    inside = [abs(value - reference) for moment, value in zip(time, values) if start <= moment <= end]
    if len(inside) < 2:
        raise BadInput(f"fewer than two samples between {start:g} and {end:g} s")
    return max(inside)


def edges(time, values, level, rising=True):
    """Every crossing of level in the given sense."""
    found, start = [], time[0]
    while (moment := crossing(time, values, level, start, time[-1], rising)) is not None:
        found.append(moment)
        start = moment + 1e-15
    return found


def slope_error_pct(time, values, low=SLOPE_LOW_V, high=SLOPE_HIGH_V, step=SLOPE_STEP_V, start=0.0):
    """Worst deviation of local slopes from the mean slope between low and high, in percent (100 if a level is never reached)."""
    count = round((high - low) / step)
    moments = [crossing(time, values, low + step * index, start, time[-1]) for index in range(count + 1)]
    if None in moments or moments[-1] <= moments[0]:
        return 100.0
    mean = (high - low) / (moments[-1] - moments[0])
    local = [step / (later - earlier) if later > earlier else math.inf for earlier, later in zip(moments, moments[1:])]
    return max(abs(slope / mean - 1.0) * 100.0 for slope in local)


def spread_pct(values, reference):
    """(largest - smallest) as a percentage of reference."""
    if not values or reference <= 0:
        raise BadInput("a spread needs values and a positive reference")
    return (max(values) - min(values)) / reference * 100.0


def delay_ns(time, cause, cause_level, effect, effect_level, start, window_ns, cause_rising=True, effect_rising=True):
    """Time from the cause's edge to the effect's edge, or the window's end if the effect never comes."""
    origin = crossing(time, cause, cause_level, start, time[-1], cause_rising)
    if origin is None:
        raise BadInput(f"the cause never crosses {cause_level:g} V after {start:g} s")
    moment = crossing(time, effect, effect_level, origin, origin + window_ns * 1e-9, effect_rising)
    return window_ns if moment is None else (moment - origin) * 1e9


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BadInput(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise BadInput(f"{name}={value!r} is not a number") from None


def printed(log, name):
    """Every value printed as 'name = number' in a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", Path(log).read_text())
    if not found:
        raise BadInput(f"{log}: no line '{name} = number'")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BadInput(f"{log}: '{name}' is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BadInput(f"{log}: '{name}' is not finite")
    return values


# Bench reductions

def supply_crossing(time, supply):
    """Moment VDD first rises through 1.62 V, or through its end value where the slow corner ramps to 1.62 V exactly."""
    if supply[-1] < SUPPLY_LOW_V - SUPPLY_TOLERANCE_V:
        raise BadInput(f"VDD ends at {supply[-1]:g} V, below {SUPPLY_LOW_V:g} V")
    moment = crossing(time, supply, min(SUPPLY_LOW_V, supply[-1]) - 1e-6, time[0], time[-1])
    if moment is None:
        raise BadInput(f"VDD never rises through {SUPPLY_LOW_V:g} V")
    return moment


def reset_release(table, half):
    """Moments of RST_N's release and of CAL_DONE's first rise after it (None if it never rises)."""
    time = column(table, "time")
    release = crossing(time, column(table, "rst_n"), half, time[0], time[-1])
    if release is None:
        raise BadInput("RST_N is never released")
    return release, crossing(time, column(table, "cal_done"), half, release, time[-1])


def lock_cycles(release, locked, fclk):
    """Clock cycles from the release to the lock, or the limit if it never locks."""
    return LOCK_LIMIT_CYCLES if locked is None else min((locked - release) * fclk, LOCK_LIMIT_CYCLES)


def final_code(table, half):
    return sum(1 << bit for bit in range(6) if column(table, f"trim{bit}")[-1] > half)


def watchdog(folder, vdd, fclk):
    table = read_table(Path(folder) / "watchdog.txt")
    time, gate, flag, ramp = (column(table, name) for name in ("time", "gate", "flag", "ramp"))
    half = vdd / 2
    figures = {}

    release, locked = reset_release(table, half)
    figures["lock_cycles"] = lock_cycles(release, locked, fclk)
    figures["trim_code"] = final_code(table, half)
    figures["biasc_step_mv"] = excursion(time, column(table, "biasc"), release, time[-1] if locked is None else locked) * 1e3

    rises, falls = edges(time, gate, half), edges(time, gate, half, rising=False)
    if len(rises) != 3 or len(falls) < 2:
        raise BadInput(f"GATE has {len(rises)} rising and {len(falls)} falling edges; the bench gives three pulses")
    short_end = falls[0] + SHORT_TAIL_NS * 1e-9
    figures["short_flags"] = 1 if peak(time, flag, rises[0], short_end) > half else 0
    figures["short_peak_mv"] = peak(time, ramp, rises[0], falls[0]) * 1e3

    stuck = [delay_ns(time, gate, half, flag, half, rise - 1e-12, FLAG_WINDOW_NS) for rise in rises[1:]]
    figures["flag_first_ns"], figures["flag_second_ns"] = stuck
    figures["flag_ns"] = max(stuck, key=lambda value: abs(value - 200.0))
    return figures


def powerup(folder, fclk):
    """Lock and stuck-gate timeout after a supply ramp, and the time from VDD's 1.62 V crossing to the release."""
    table = read_table(Path(folder) / "powerup.txt")
    time, vdd, gate, flag = (column(table, name) for name in ("time", "vdd", "gate", "flag"))
    powered = supply_crossing(time, vdd)
    half = vdd[-1] / 2
    release, locked = reset_release(table, half)
    if powered > release:
        raise BadInput("RST_N is released before VDD reaches its lowest level")

    rises = edges(time, gate, half)
    if len(rises) != 1:
        raise BadInput(f"GATE has {len(rises)} rising edges; the bench gives one stuck pulse")
    return {
        "release_us": (release - powered) * 1e6,
        "lock_cycles": lock_cycles(release, locked, fclk),
        "flag_ns": delay_ns(time, gate, half, flag, half, rises[0] - 1e-12, FLAG_WINDOW_NS),
        "trim_code": final_code(table, half),
    }


def ramp(folder):
    figures = []
    for code in (0, 63):
        table = read_table(Path(folder) / f"ramp{code}.txt")
        time, gate, node = column(table, "time"), column(table, "gate"), column(table, "ramp")
        opened = crossing(time, gate, max(gate) / 2, time[0], time[-1])
        if opened is None:
            raise BadInput(f"ramp{code}.txt: GATE never rises")
        figures.append(("slope_error_pct", slope_error_pct(time, node, start=opened)))
    return figures


def recovery(folder, vth):
    table = read_table(Path(folder) / "recovery.txt")
    time, gate, node = column(table, "time"), column(table, "gate"), column(table, "ramp")
    falls = edges(time, gate, max(gate) / 2, rising=False)
    if not falls:
        raise BadInput("GATE never falls")
    reset = delay_ns(time, gate, max(gate) / 2, node, RESET_FRACTION * vth, falls[-1] - 1e-12, RESET_WINDOW_NS,
                     cause_rising=False, effect_rising=False)
    return {"reset_ns": reset}


def off_recovery(folder):
    """GATE's last rise to OFFRAMP falling through OFF_RESET_LEVEL_V, or the window's end."""
    table = read_table(Path(folder) / "off_recovery.txt")
    time, gate, node = column(table, "time"), column(table, "gate"), column(table, "offramp")
    rises = edges(time, gate, max(gate) / 2)
    if not rises:
        raise BadInput("GATE never rises")
    reset = delay_ns(time, gate, max(gate) / 2, node, OFF_RESET_LEVEL_V, rises[-1] - 1e-12, RESET_WINDOW_NS,
                     effect_rising=False)
    return {"off_reset_ns": reset}


def untrimmed(folder):
    table = read_table(Path(folder) / "untrimmed.txt")
    time, gate, comp = column(table, "time"), column(table, "gate"), column(table, "comp")
    half = max(gate) / 2
    return {"timeout_ns": delay_ns(time, gate, half, comp, half, time[0], FLAG_WINDOW_NS)}


def trim(folder):
    """Current at the lowest and highest code, and the smallest step between successive codes."""
    currents = printed(Path(folder) / "run.log", "current_ua")
    if len(currents) != 64:
        raise BadInput(f"{len(currents)} trim currents printed, expected 64")
    steps = [later - earlier for earlier, later in zip(currents, currents[1:])]
    return {"min_ua": currents[0], "max_ua": currents[-1], "min_step_na": min(steps) * 1e3}


def unity_crossing(frequency, gain_db, phase):
    """Unity-gain frequency and phase margin of a loop gain, or (0, 0) if it never falls through 0 dB."""
    for index in range(1, len(frequency)):
        before, after = gain_db[index - 1], gain_db[index]
        if before >= 0 > after:
            share = before / (before - after)
            unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            margin = 180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1])
            return unity, margin
    return 0.0, 0.0


def loop(folder):
    figures = []
    for run in (0, 1):
        table = read_table(Path(folder) / f"loop{run}.txt")
        unity, margin = unity_crossing(column(table, "frequency"), column(table, "gain_db"), column(table, "phase"))
        figures += [("phase_margin_deg", margin), ("unity_mhz", unity / 1e6)]
    return figures


def off_loop(folder):
    """Phase margin of the off follower at codes 0 and 63, and the worse of the two."""
    figures = {}
    for run, code in ((0, 0), (1, 63)):
        table = read_table(Path(folder) / f"off_loop{run}.txt")
        unity, margin = unity_crossing(column(table, "frequency"), column(table, "gain_db"), column(table, "phase"))
        figures[f"phase_margin_code{code}_deg"] = margin
        figures[f"unity_code{code}_mhz"] = unity / 1e6
    figures["phase_margin_deg"] = min(figures["phase_margin_code0_deg"], figures["phase_margin_code63_deg"])
    return figures


def spread(folder):
    """Spread of the three timeouts that a search bench prints, against the first (the calibration condition)."""
    values = printed(Path(folder) / "run.log", "timeout_ns")
    if len(values) != 3:
        raise BadInput(f"{len(values)} timeouts printed, expected 3")
    return {"change_pct": spread_pct(values, values[0])}


def step_changes(folder):
    """Largest change of a stepped timeout from the clean one (percent), and of the comparator's delay (ns)."""
    log = Path(folder) / "run.log"
    clean, clean_delay = printed(log, "clean_ns"), printed(log, "clean_delay_ns")
    stepped, delays = printed(log, "stepped_ns"), printed(log, "stepped_delay_ns")
    if len(clean) != 1 or len(clean_delay) != 1:
        raise BadInput(f"{log}: expected one clean timeout and delay, found {len(clean)} and {len(clean_delay)}")
    if len(stepped) != len(delays):
        raise BadInput(f"{log}: {len(stepped)} stepped timeouts but {len(delays)} delays")
    if clean[0] <= 0:
        raise BadInput(f"{log}: the clean timeout must be positive")
    clock = [float(value) for value in re.findall(r"(?m)^bench_clock_(\d+\.\d+)\s*$", log.read_text())]
    if len(clock) != 2 or clock[1] < clock[0]:
        raise BadInput(f"{log}: expected the bench's start and end clock, found {clock}")
    return {
        "change_pct": max(abs(value - clean[0]) for value in stepped) / clean[0] * 100.0,
        "delay_change_ns": max(abs(value - clean_delay[0]) for value in delays),
        "steps": len(stepped),
        "run_seconds": clock[1] - clock[0],
    }


def last_exit(time, values, final, band, start):
    """Time after which values stay within band of final from start on, interpolated at the band's edge."""
    outside = [index for index, moment in enumerate(time) if moment >= start and abs(values[index] - final) > band]
    if not outside:
        return start
    index = outside[-1]
    if index + 1 == len(time):
        return time[-1]
    before, after = abs(values[index] - final) - band, abs(values[index + 1] - final) - band
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BadInput(f"no sample at {moment:g} s")


def startup(folder):
    """Settling of VDD less each bias line after the supply ramp, from VDD's 1.62 V crossing.

    Each line's final value is its last sample. A line that moves by more than a quarter of its band over
    the window's last STARTUP_STILL_S has not stopped, and counts as never settling (the window's end).
    Errors are signed: VDD less the line at 5 us after the crossing, less its final value.
    """
    table = read_table(Path(folder) / "startup.txt")
    time, supply = column(table, "time"), column(table, "vdd")
    origin = supply_crossing(time, supply)
    if time[-1] - origin < STARTUP_ERROR_AT_S + STARTUP_STILL_S:
        raise BadInput(f"the window ends {(time[-1] - origin) * 1e6:g} us after the crossing, too short")

    figures, window_us = {}, (time[-1] - origin) * 1e6
    for name, band in STARTUP_BANDS_V.items():
        line = [high - low for high, low in zip(supply, column(table, name))]
        final = line[-1]
        still = max(abs(value - final) for moment, value in zip(time, line) if moment >= time[-1] - STARTUP_STILL_S)
        if still > band / 4:
            settle_us = window_us
        else:
            settle_us = (last_exit(time, line, final, band, origin) - origin) * 1e6
        figures[f"{name}_settle_us"] = settle_us
        figures[f"{name}_error_mv"] = (value_at(time, line, origin + STARTUP_ERROR_AT_S) - final) * 1e3
    figures["settle_us"] = max(figures[f"{name}_settle_us"] for name in STARTUP_BANDS_V)
    return figures


def window_charge_rms(frequency, density, window=TIMEOUT_S):
    """RMS charge that a current noise density (A per root Hz, one-sided) puts on a capacitor in a window.

    A charge window of length T weights the spectrum by |sin(pi f T) / (pi f)|^2. The density is interpolated
    log-log onto a grid fine enough to follow that ripple up to NOISE_DENSE_TOP_HZ, and above it the ripple
    is replaced by its mean, 1 / (2 pi^2 f^2).
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise BadInput("a noise spectrum needs two or more points")
    if any(value <= 0 for value in frequency) or any(value < 0 for value in density):
        raise BadInput("a noise spectrum needs positive frequencies and densities of zero or more")
    logs = [math.log10(value) for value in frequency]

    def power(at):
        position = math.log10(at)
        for index in range(1, len(logs)):
            if position <= logs[index]:
                share = (position - logs[index - 1]) / (logs[index] - logs[index - 1])
                low, high = density[index - 1] ** 2, density[index] ** 2
                if low > 0 and high > 0:
                    return 10 ** (math.log10(low) + share * (math.log10(high) - math.log10(low)))
                return low + share * (high - low)
        return density[-1] ** 2

    def weight(at):
        if at >= NOISE_DENSE_TOP_HZ:
            return 1.0 / (2 * math.pi ** 2 * at ** 2)
        return (math.sin(math.pi * at * window) / (math.pi * at)) ** 2

    top = frequency[-1]
    dense_top = min(top, NOISE_DENSE_TOP_HZ)
    count = max(2, int(NOISE_POINTS_PER_DECADE * math.log10(dense_top / frequency[0])))
    grid = [frequency[0] * (dense_top / frequency[0]) ** (index / count) for index in range(count + 1)]
    grid += [at for at in frequency if at > dense_top]
    values = [power(at) * weight(at) for at in grid]
    variance = sum((grid[index] - grid[index - 1]) * (values[index] + values[index - 1]) / 2 for index in range(1, len(grid)))
    return math.sqrt(variance)


def noise(folder, vth):
    """Timeout jitter from the ramp current's noise and the comparator's input noise, both from .noise."""
    table = read_table(Path(folder) / "noise.txt")
    charge = window_charge_rms(column(table, "frequency"), column(table, "current_noise"))
    log = Path(folder) / "run.log"
    current = printed(log, "ramp_ua")[-1] * 1e-6
    gain = printed(log, "comparator_gain")[-1]
    if current <= 0 or gain <= 0:
        raise BadInput("the ramp current and the comparator's gain must be positive")
    comparator_v = printed(log, "comparator_out_uv")[-1] * 1e-6 / gain
    ramp_jitter = charge / current
    comparator_jitter = comparator_v / (vth / TIMEOUT_S)
    return {
        "comparator_noise_uv": comparator_v * 1e6,
        "ramp_jitter_ps": ramp_jitter * 1e12,
        "comparator_jitter_ps": comparator_jitter * 1e12,
        "jitter_ps": math.hypot(ramp_jitter, comparator_jitter) * 1e12,
    }


def off_pulses(folder, vdd):
    """Counts from OFF_SHORT's level 10 ns after each GATE rise, by the low interval that the rise ends."""
    table = read_table(Path(folder) / "off_pulses.txt")
    time, gate, off_short, cal_done = (column(table, name) for name in ("time", "gate", "off_short", "cal_done"))
    half = vdd / 2
    rises, falls = edges(time, gate, half), edges(time, gate, half, rising=False)
    if not rises or rises[-1] + OFF_SAMPLE_NS * 1e-9 > time[-1]:
        raise BadInput("GATE has no rising edge with 10 ns of waveform after it")
    if falls and falls[0] < rises[0]:
        raise BadInput("GATE falls before its first rise; the bench holds it low across CAL_DONE")

    figures = {"off_missed_36": 0, "off_false_44": 0}
    counts = {OFF_SHORT_NS: 0, OFF_LONG_NS: 0}
    for rise in rises[1:]:
        low_ns = (rise - max(fall for fall in falls if fall < rise)) * 1e9
        length = min(counts, key=lambda nominal: abs(nominal - low_ns))
        if abs(length - low_ns) > OFF_INTERVAL_TOLERANCE_NS:
            raise BadInput(f"a low interval of {low_ns:.2f} ns; the bench gives {OFF_SHORT_NS:g} and {OFF_LONG_NS:g} ns")
        counts[length] += 1
        flagged = value_at(time, off_short, rise + OFF_SAMPLE_NS * 1e-9) > half
        if length == OFF_SHORT_NS and not flagged:
            figures["off_missed_36"] += 1
        if length == OFF_LONG_NS and flagged:
            figures["off_false_44"] += 1
    if min(counts.values()) < OFF_PULSES_EACH:
        raise BadInput(f"{counts[OFF_SHORT_NS]} short and {counts[OFF_LONG_NS]} long low intervals; the bench gives "
                       f"at least {OFF_PULSES_EACH} of each")

    # The first rise tests the arming rule only if it comes about 20 ns after CAL_DONE
    first = rises[0]
    done = crossing(time, cal_done, half, time[0], time[-1])
    after_done_ns = (first - (time[-1] if done is None else done)) * 1e9
    armed_too_early = value_at(time, off_short, first + OFF_SAMPLE_NS * 1e-9) > half
    untested = not OFF_FIRST_AFTER_DONE_NS[0] <= after_done_ns <= OFF_FIRST_AFTER_DONE_NS[1]
    figures["off_false_first"] = 1 if armed_too_early or untested else 0
    figures["first_rise_after_done_ns"] = after_done_ns
    return figures


def main(argv):
    if len(argv) != 2:
        raise BadInput("usage: measure.py watchdog|powerup|ramp|recovery|trim|loop|untrimmed|supply|drift|noise|ripple_step|startup"
                       "|off_pulses|off_loop|off_recovery FOLDER")
    bench, folder = argv
    if bench == "watchdog":
        figures = list(watchdog(folder, environment("SIGNOFF_VDD"), environment("SIGNOFF_FCLK")).items())
    elif bench == "powerup":
        figures = list(powerup(folder, environment("SIGNOFF_FCLK")).items())
    elif bench == "ramp":
        figures = ramp(folder)
    elif bench == "recovery":
        figures = list(recovery(folder, environment("SIGNOFF_VTH")).items())
    elif bench == "trim":
        figures = list(trim(folder).items())
    elif bench == "loop":
        figures = loop(folder)
    elif bench == "untrimmed":
        figures = list(untrimmed(folder).items())
    elif bench == "noise":
        figures = list(noise(folder, environment("SIGNOFF_VTH")).items())
    elif bench == "ripple_step":
        figures = list(step_changes(folder).items())
    elif bench == "startup":
        figures = list(startup(folder).items())
    elif bench == "off_pulses":
        figures = list(off_pulses(folder, environment("SIGNOFF_VDD")).items())
    elif bench == "off_loop":
        figures = list(off_loop(folder).items())
    elif bench == "off_recovery":
        figures = list(off_recovery(folder).items())
    elif bench in ("supply", "drift"):
        figures = list(spread(folder).items())
    else:
        raise BadInput(f"unknown bench {bench}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BadInput as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        sys.exit(1)
