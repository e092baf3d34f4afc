#!/usr/bin/env python3
"""Calibration logic through the stock flow"""
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flows" / "calibration" / "config.mk"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCKS = ("clk", "gate")
TOOLS = ("make", "yosys", "openroad")
AGREEMENT_NS = 0.02
UNCONSTRAINED_NS = 1e6
LOGS = Path("logs") / "sky130hd" / "calibration" / "base"

# The flow's final report gives only the worst slack over both corners, and its session takes every
# pin capacitance from the first Liberty it reads. Each corner is therefore timed again in a session of its own.
TIMING_TCL = r"""
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Stop on a loaded net without parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "the routed parasitics cover some nets only in part"
}
foreach line [split $annotation "\n"] {
  if {![string match " *" $line]} continue
  set net [[get_pins [string trim $line]] net]
  if {$net eq "NULL"} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
  if {[llength $loads] + [llength $ports]} {
    error "net [get_full_name $net] has loads but no parasitics"
  }
}

# Print the clocks that the constraints define
foreach clock [all_clocks] {
  puts [format "clock %s period %.4f" [get_name $clock] [get_property $clock period]]
}

# Print the worst slacks of each corner
foreach corner $::env(CORNERS) {
  puts [format "slack %s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
"""


class FlowError(Exception):
    pass


def corner_slacks(text):
    """Worst setup and hold slack of each corner, in ns, from the lines the timing script prints."""
    slacks = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "slack":
            continue
        if len(words) != 4 or words[1] not in CORNERS or words[2] not in CHECKS:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        corner, check, value = words[1:]
        if (corner, check) in slacks:
            raise FlowError(f"two {check} slacks for the {corner} corner")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable {check} slack at the {corner} corner: {value}") from None
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
            raise FlowError(f"no constrained {check} path at the {corner} corner ({value})")
        slacks[corner, check] = number
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def defined_clocks(text):
    """Period in ns of each clock that one timing session printed; CLK and GATE must both be there."""
    clocks = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "clock":
            continue
        if len(words) != 4 or words[2] != "period":
            raise FlowError(f"unreadable clock line: {line.strip()}")
        name, value = words[1], words[3]
        if name in clocks:
            raise FlowError(f"clock {name} printed twice")
        try:
            period = float(value)
        except ValueError:
            raise FlowError(f"unreadable period of clock {name}: {value}") from None
        if not math.isfinite(period) or period <= 0:
            raise FlowError(f"impossible period of clock {name}: {value}")
        clocks[name] = period
    missing = [name for name in CLOCKS if name not in clocks]
    if missing:
        raise FlowError("the constraints define no clock " + ", ".join(missing))
    return clocks


def worst_slack(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read the metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"no number for {key} in the metrics (found {value!r})")
    return value


def route_violations(metrics):
    """Violations left after the last pass of the detailed router."""
    value = metric(metrics, "detailedroute__route__drc_errors")
    if value < 0 or value != int(value):
        raise FlowError(f"impossible violation count {value}")
    return int(value)


def check_agreement(slacks, metrics):
    """Hold the per-corner timing to the worst slacks of the flow's own final report.

    The two differ by a few ps because the flow's fast corner sees the slow corner's pin capacitances.
    """
    for check in CHECKS:
        flow = metric(metrics, f"finish__timing__{check}__ws")
        own = worst_slack(slacks, check)
        if abs(own - flow) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {own:.4f} ns disagrees with the flow's final report ({flow:.4f} ns)")


def run_step(name, command, log, env, cwd):
    print(f"flow: {name}", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        print("\n".join(log.read_text(errors="replace").splitlines()[-20:]), file=sys.stderr)
        raise FlowError(f"{name} failed with exit code {result.returncode}, see {log}")
    print(f"flow: {name} took {time.monotonic() - start:.0f} s", flush=True)


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts in FLOW_HOME ({flow_home or 'unset'})")
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty work folder
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"flow: working in {work}", flush=True)

    # Yosys's ABC hangs on a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # Build through detailed routing and the final report
    for step in STEPS:
        run_step(step, make + [step], run / f"{step}.log", env, work)

    # Time the routed logic at each corner
    script = run / "timing.tcl"
    script.write_text(TIMING_TCL)
    reports = []
    for corner in CORNERS:
        log = run / f"timing_{corner}.log"
        command = make + ["run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM=timing_{corner}", f"CORNERS={corner}"]
        run_step(f"timing at the {corner} corner", command, log, env, work)
        reports.append(log.read_text(errors="replace"))
        clocks = defined_clocks(reports[-1])
        print(f"flow: {corner} corner, clocks " + ", ".join(f"{name} {period:g} ns" for name, period in clocks.items()),
              flush=True)
    slacks = corner_slacks("\n".join(reports))
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slacks[corner, 'setup']:.4f} ns, "
              f"hold slack {slacks[corner, 'hold']:.4f} ns", flush=True)
    check_agreement(slacks, read_metrics(work / LOGS / "6_report.json"))

    violations = route_violations(read_metrics(work / LOGS / "5_2_route.json"))
    return [
        ("setup_slack_ns", f"{worst_slack(slacks, 'setup'):.4f}"),
        ("hold_slack_ns", f"{worst_slack(slacks, 'hold'):.4f}"),
        ("route_violations", f"{violations}"),
    ]


def main():
    start = time.monotonic()
    try:
        figures = run_flow()
    except FlowError as error:
        print(f"flow.py: error: {error}", file=sys.stderr)
        return 1
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
