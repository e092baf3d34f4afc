#!/usr/bin/env python3
"""Real-number model of timer_core against its extraction"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_bench import BenchError, kit_models, parameter_define, simulate  # noqa: E402
from measure import BadInput, column, crossing, environment, printed, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = [ROOT / "benches/model_timeout.sv", ROOT / "rtl/calibration.sv", ROOT / "model/timer_core.sv",
                 ROOT / "benches/off_comparator.sv"]
TOP = "model_timeout"

FIT_CODES = (16, 48)
COMPARED_CODES = (0, 32, 63)
BITS = (5, 4, 3, 2, 1, 0)
HOLD_V = 0.2
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
RESET_FRACTION = 0.1
GATE_DELAY_NS = 50
GATE_WIDTH_NS = 450
STOP_NS = 560

# Step of 0.5 ns, because a 1 ns step moves the comparator's delay by about 0.4 ns
STEP_NS = 0.5

# Treat an operating point that fell back to a transient one as failed
ERROR_PATTERN = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|could not find|"
                           r"source stepping failed")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# Ramp reductions

def value_at(time, values, moment):
    """The signal at a moment inside the record, by linear interpolation."""
    if not time[0] <= moment <= time[-1]:
        raise BadInput(f"{moment:g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def gate_rise(time, gate, half):
    opened = crossing(time, gate, half, time[0], time[-1])
    if opened is None:
        raise BadInput("GATE never rises")
    return opened


def ramp_line(time, gate, ramp, half, vth):
    """Slope of RAMP between 20 % and 80 % of VTH, and that line's value at GATE's 50 % rise."""
    opened = gate_rise(time, gate, half)
    low_v, high_v = LOW_FRACTION * vth, HIGH_FRACTION * vth
    low = crossing(time, ramp, low_v, opened, time[-1])
    high = crossing(time, ramp, high_v, opened, time[-1])
    if low is None or high is None or high <= low:
        raise BadInput(f"RAMP does not rise through {low_v:g} V and {high_v:g} V after GATE rises")
    slope = (high_v - low_v) / (high - low)
    return slope, low_v - slope * (low - opened)


def effective_capacitance(current, slope):
    """Tail current over the ramp's slope."""
    if current <= 0 or slope <= 0:
        raise BadInput(f"a capacitance needs a positive current and slope, not {current:g} A and {slope:g} V/s")
    return current / slope


def comparator_delay(time, gate, ramp, comp, half, vth):
    """Time from RAMP crossing VTH to COMP's 50 % rise, after GATE rises."""
    opened = gate_rise(time, gate, half)
    crossed = crossing(time, ramp, vth, opened, time[-1])
    fired = crossing(time, comp, half, opened, time[-1])
    if crossed is None or fired is None:
        raise BadInput("RAMP never crosses VTH or COMP never rises after GATE rises")
    return fired - crossed


def delay_line(points):
    """DELAY and V_OFFSET of delay = DELAY + V_OFFSET / slope, through two (slope, delay) points."""
    if len(points) != 2:
        raise BadInput(f"a delay line needs two points, not {len(points)}")
    (first_slope, first_delay), (second_slope, second_delay) = points
    if first_slope <= 0 or second_slope <= 0:
        raise BadInput("a delay line needs positive slopes")
    spread = 1 / first_slope - 1 / second_slope
    if abs(spread) * min(first_slope, second_slope) < 1e-3:
        raise BadInput("the two slopes are too close for a delay line")
    offset = (first_delay - second_delay) / spread
    return first_delay - offset / first_slope, offset


def reset_constant(time, gate, ramp, half, fraction=RESET_FRACTION):
    """Time from GATE's 50 % fall to RAMP at a fraction of its level there, over ln(1 / fraction)."""
    opened = gate_rise(time, gate, half)
    fell = crossing(time, gate, half, opened, time[-1], rising=False)
    if fell is None:
        raise BadInput("GATE never falls")
    level = value_at(time, ramp, fell)
    if level <= 0:
        raise BadInput(f"RAMP is at {level:g} V when GATE falls")
    reached = crossing(time, ramp, fraction * level, fell, time[-1], rising=False)
    if reached is None:
        raise BadInput(f"RAMP never falls to {fraction * level:g} V")
    return (reached - fell) / math.log(1 / fraction)


def timeout(time, gate, comp, half):
    """GATE's 50 % rise to COMP's 50 % rise."""
    opened = gate_rise(time, gate, half)
    fired = crossing(time, comp, half, opened, time[-1])
    if fired is None:
        raise BadInput("COMP never rises after GATE rises")
    return fired - opened


def worst_error_pct(model, transistors):
    """Largest |model - transistors| / transistors over the same keys, in percent."""
    if not transistors or set(model) != set(transistors):
        raise BadInput(f"model timeouts at {sorted(model)} against transistor timeouts at {sorted(transistors)}")
    errors = []
    for key, reference in transistors.items():
        if reference <= 0 or model[key] is None or model[key] <= 0:
            raise BadInput(f"timeout {key}: model {model[key]}, transistors {reference}")
        errors.append(abs(model[key] - reference) / reference * 100.0)
    return max(errors)


# Model parameters

def bit_currents(currents):
    """I_FIXED and I_BIT5..I_BIT0 from the currents at code 0 and at bits 5 to 0 alone."""
    if len(currents) != 1 + len(BITS):
        raise BadInput(f"{len(currents)} currents, expected code 0 and one for each of {len(BITS)} bits")
    fixed = currents[0]
    if fixed <= 0:
        raise BadInput(f"the current at code 0 is {fixed:g} A")
    parameters = {"I_FIXED": fixed}
    for bit, current in zip(BITS, currents[1:]):
        parameters[f"I_BIT{bit}"] = current - fixed
    return parameters


def tail_current(parameters, code):
    return parameters["I_FIXED"] + sum(parameters[f"I_BIT{bit}"] for bit in BITS if code >> bit & 1)


def model_results(text):
    """Calibrated code, lock cycles and stuck-gate timeouts (ns) that the model's top printed; None where none came."""
    found = {}
    for name, value in re.findall(r"(?m)^(code_model|lock_cycles|timeout \w+) = (\S+)$", text):
        if name in found:
            raise BadInput(f"'{name}' printed twice")
        if value == "none":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise BadInput(f"'{name} = {value}' is not a number") from None
    missing = [name for name in ("code_model", "lock_cycles") if name not in found]
    if missing:
        raise BadInput(f"the model printed no {' or '.join(missing)}")
    code = found["code_model"]
    if code is not None and (code != int(code) or not 0 <= code <= 63):
        raise BadInput(f"code_model = {code} is not a trim code")
    results = {"code_model": None if code is None else int(code), "lock_cycles": found["lock_cycles"], "timeouts": {}}
    if code is None:
        return results
    for key in [str(code) for code in COMPARED_CODES] + ["calibrated"]:
        if f"timeout {key}" not in found:
            raise BadInput(f"the model printed no timeout at {key}")
        results["timeouts"][key] = found[f"timeout {key}"]
    return results


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]


# Simulators

def run_ngspice(folder, name, deck):
    """Write and run one deck in folder; its log must hold no error."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    errors = ngspice_errors(log.read_text())
    if result.returncode != 0 or errors:
        raise BadInput(f"{name}.sp: ngspice exited with {result.returncode}; {'; '.join(errors[:3])}")
    return log


def run_model(folder, name, parameters, clock_ns):
    """Run the model with the calibration logic in Icarus; returns what the top printed."""
    options = ["-s", TOP, parameter_define(parameters), f"-P{TOP}.CLOCK_NS={clock_ns:.9g}"]
    try:
        return model_results(simulate([*kit_models(), *MODEL_SOURCES], folder, name, options))
    except BenchError as error:
        raise BadInput(str(error)) from None


# Decks

def preamble(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {CELLS_SPICE}\n")


def currents_deck(header, netlist, vdd):
    return preamble("Tail current at code 0 and at each bit alone", header, netlist) + f"""\
.include {ROOT}/benches/open_core_fixture.sp

* Core with RAMP and FB held at mid-ramp
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out out comp flag biasp biasc rail timer_core
vout out 0 dc {HOLD_V}

.control
op
let current_ua = i(vout)*1e6
print current_ua
foreach bit {' '.join(map(str, BITS))}
  let weight = 2^$bit
  alter vcode dc = $&weight
  op
  let current_ua = i(vout)*1e6
  print current_ua
end
.endc
.end
"""


def ramp_deck(header, netlist, prefix, codes):
    return preamble(f"Timer core ramps at codes {' '.join(map(str, codes))}", header, netlist) + f"""\
.include {ROOT}/benches/timer_fixture.sp
.param vsup={{vdd}} code={codes[0]} gate_delay={GATE_DELAY_NS}n gate_width={GATE_WIDTH_NS}n
vsupply vdd 0 {{vsup}}
.save v(gate) v(ramp) v(comp)
.tran {STEP_NS}n {STOP_NS}n

.control
set wr_singlescale
set wr_vecnames
foreach code {' '.join(map(str, codes))}
  alterparam code = $code
  reset
  run
  let gate = v(gate)
  let ramp = v(ramp)
  let comp = v(comp)
  wrdata {prefix}{{$code}}.txt gate ramp comp
end
.endc
.end
"""


def ramp_table(folder, prefix, code):
    table = read_table(folder / f"{prefix}{code}.txt")
    time = column(table, "time")
    if time[-1] < 0.99 * STOP_NS * 1e-9:
        raise BadInput(f"{prefix}{code}.txt ends at {time[-1]:g} s, before {STOP_NS} ns")
    return time, column(table, "gate"), column(table, "ramp"), column(table, "comp")


# Bench

def fit(folder, header, netlist, vdd, vth, vref):
    """Model parameters from runs of the extracted core at this corner."""
    print("model: tail currents at code 0 and at each bit", flush=True)
    log = run_ngspice(folder, "currents", currents_deck(header, netlist, vdd))
    parameters = bit_currents([value * 1e-6 for value in printed(log, "current_ua")])

    print(f"model: ramps at codes {FIT_CODES[0]} and {FIT_CODES[1]} for the fit", flush=True)
    run_ngspice(folder, "fit", ramp_deck(header, netlist, "fit", FIT_CODES))
    capacitances, starts, delays, constants = [], [], [], []
    for code in FIT_CODES:
        time, gate, ramp, comp = ramp_table(folder, "fit", code)
        slope, start = ramp_line(time, gate, ramp, vdd / 2, vth)
        capacitances.append(effective_capacitance(tail_current(parameters, code), slope))
        starts.append(start)
        delays.append((slope, comparator_delay(time, gate, ramp, comp, vdd / 2, vth)))
        constants.append(reset_constant(time, gate, ramp, vdd / 2))

    # Take the delay's slope dependence into V_OFFSET
    # Capacitance, start and reset do not depend on the code, so their mean serves.
    delay, offset = delay_line(delays)
    parameters.update(C_EFF=sum(capacitances) / 2, V_START=sum(starts) / 2, VREF=vref, TAU_RESET=sum(constants) / 2,
                      VTH=vth, V_OFFSET=offset, DELAY=delay)
    return parameters


def compare(folder, header, netlist, vdd, parameters, clock_ns):
    """Model and transistor timeouts (ns) at codes 0, 32, 63 and the model's calibrated code."""
    print("model: calibration and stuck gates in Icarus", flush=True)
    results = run_model(folder, "model", parameters, clock_ns)
    if results["code_model"] is None:
        raise BadInput("the model never locked")
    missing = [key for key, value in results["timeouts"].items() if value is None]
    if missing:
        raise BadInput(f"the model never flagged a stuck gate at {', '.join(missing)}")

    codes = {str(code): code for code in COMPARED_CODES}
    codes["calibrated"] = results["code_model"]
    runs = sorted(set(codes.values()))
    print(f"model: transistor timeouts at codes {' '.join(map(str, runs))}", flush=True)
    run_ngspice(folder, "compare", ramp_deck(header, netlist, "compare", runs))
    transistors = {}
    for key, code in codes.items():
        time, gate, _, comp = ramp_table(folder, "compare", code)
        transistors[key] = timeout(time, gate, comp, vdd / 2) * 1e9
    return results, transistors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BadInput("SIGNOFF_DIR is not a folder")
    header, netlist = (Path(os.environ.get(name, "")).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist, CELLS_SPICE, *MODEL_SOURCES):
        if not path.is_file():
            raise BadInput(f"{path}: no such file")
    names = ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VTH", "SIGNOFF_VREF")
    vdd, temp, vth, vref = (environment(name) for name in names)
    clock_ns = 1e9 / environment("SIGNOFF_FCLK")
    (folder / ".spiceinit").write_text(SPICEINIT)

    parameters = fit(folder, header, netlist, vdd, vth, vref)
    results, transistors = compare(folder, header, netlist, vdd, parameters, clock_ns)
    error = worst_error_pct(results["timeouts"], transistors)
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "temp": temp, "clock_ns": clock_ns,
              "error_pct": error, "parameters": parameters, "code_model": results["code_model"],
              "lock_cycles": results["lock_cycles"], "model_ns": results["timeouts"], "transistors_ns": transistors}
    (folder / "model.json").write_text(json.dumps(record, indent=2) + "\n")

    figures = [("timeout_error_pct", error), ("i_fixed_ua", parameters["I_FIXED"] * 1e6)]
    figures += [(f"i_bit{bit}_ua", parameters[f"I_BIT{bit}"] * 1e6) for bit in BITS]
    figures += [("c_eff_pf", parameters["C_EFF"] * 1e12), ("v_start_mv", parameters["V_START"] * 1e3),
                ("v_offset_mv", parameters["V_OFFSET"] * 1e3), ("delay_ns", parameters["DELAY"] * 1e9),
                ("tau_reset_ns", parameters["TAU_RESET"] * 1e9), ("code_model", results["code_model"])]
    for key in [str(code) for code in COMPARED_CODES] + ["calibrated"]:
        label = key if key == "calibrated" else f"code{key}"
        figures += [(f"transistor_{label}_ns", transistors[key]), (f"model_{label}_ns", results["timeouts"][key])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BadInput as error:
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        sys.exit(1)
