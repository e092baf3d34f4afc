#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import column, edges, printed, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
OUT = Path("doc/plots")


def pyplot():
    """matplotlib's pyplot, installed first if it is missing."""
    try:
        import matplotlib
    except ImportError:
        print("installing matplotlib", flush=True)
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    plot.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return plot


def stuck_pulse(plot, run):
    figure, axes = plot.subplots(3, 1, sharex=True, figsize=(6, 4.2))
    for corner in CORNERS:
        table = read_table(run / "spec" / "watchdog" / corner / "watchdog.txt")
        time, gate = column(table, "time"), column(table, "gate")
        rise = edges(time, gate, SUPPLY[corner] / 2)[1]
        window = [index for index, moment in enumerate(time) if -20e-9 <= moment - rise <= 260e-9]
        shifted = [(time[index] - rise) * 1e9 for index in window]
        for axis, name in zip(axes, ("ramp", "comp", "flag")):
            axis.plot(shifted, [column(table, name)[index] for index in window], color=COLOURS[corner], label=corner)
    for axis, label in zip(axes, ("RAMP (V)", "COMP (V)", "FLAG (V)")):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].axhline(0.4, color="grey", linestyle=":", linewidth=0.8)
    axes[0].legend(loc="upper left")
    axes[-1].set_xlabel("time from GATE rising (ns)")
    figure.suptitle("First stuck pulse after calibration, extracted timer_core")
    return figure


def tail_current(plot, run):
    figure, axis = plot.subplots(figsize=(6, 3))
    for corner in CORNERS:
        currents = printed(run / "spec" / "trim" / corner / "run.log", "current_ua")
        axis.plot(range(len(currents)), currents, ".-", markersize=3, color=COLOURS[corner], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("tail current (uA)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.suptitle("Tail current with RAMP held at 0.2 V, extracted timer_core")
    return figure


def timeout_conditions(plot, run):
    figure, (supply_axis, temperature_axis) = plot.subplots(1, 2, sharey=True, figsize=(6, 3))
    for corner in CORNERS:
        supply = printed(run / "spec" / "supply" / corner / "run.log", "timeout_ns")
        drift = printed(run / "spec" / "drift" / corner / "run.log", "timeout_ns")
        if len(supply) != 3 or len(drift) != 3:
            raise SystemExit(f"{corner}: expected three timeouts from each of the supply and drift benches")
        supply_points = sorted(zip((1.8, 1.62, 1.98), supply))
        drift_points = sorted(zip((27, -20, 85), drift))
        supply_axis.plot(*zip(*supply_points), "o-", color=COLOURS[corner], label=corner)
        temperature_axis.plot(*zip(*drift_points), "o-", color=COLOURS[corner], label=corner)
    supply_axis.set_xlabel("VDD (V), trim found at 1.8 V")
    temperature_axis.set_xlabel("temperature (C), trim found at 27 C")
    supply_axis.set_ylabel("timeout (ns)")
    for axis in (supply_axis, temperature_axis):
        axis.grid(alpha=0.3)
    supply_axis.legend()
    figure.suptitle("Timeout at the calibrated code, extracted timer_core")
    return figure


def calibration(plot, run):
    figure, (ramp_axis, code_axis) = plot.subplots(2, 1, sharex=True, figsize=(6, 3.6))
    table = read_table(run / "spec" / "watchdog" / "tt" / "watchdog.txt")
    time = [moment * 1e6 for moment in column(table, "time")]
    half = SUPPLY["tt"] / 2
    locked = edges(column(table, "time"), column(table, "cal_done"), half)
    end = (locked[0] * 1e6 + 0.2) if locked else time[-1]
    shown = [index for index, moment in enumerate(time) if moment <= end]
    code = [sum(1 << bit for bit in range(6) if column(table, f"trim{bit}")[index] > half) for index in shown]
    ramp_axis.plot([time[index] for index in shown], [column(table, "ramp")[index] for index in shown], label="RAMP")
    ramp_axis.plot([time[index] for index in shown], [column(table, "start")[index] * 0.4 / half / 2 for index in shown],
                   color="grey", linewidth=0.8, label="START (scaled)")
    ramp_axis.axhline(0.4, color="grey", linestyle=":", linewidth=0.8)
    ramp_axis.set_ylabel("V")
    ramp_axis.legend(loc="upper left")
    code_axis.step([time[index] for index in shown], code, where="post")
    code_axis.set_ylabel("trim code")
    code_axis.set_xlabel("time (us)")
    for axis in (ramp_axis, code_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("Calibration at tt: six trials, MSB first from code 32")
    return figure


def supply_steps(plot, run):
    figure, axis = plot.subplots(figsize=(6, 3))
    for corner in CORNERS:
        log = (run / "spec" / "ripple_step" / corner / "run.log").read_text()
        clean = printed(run / "spec" / "ripple_step" / corner / "run.log", "clean_ns")[0]
        steps = re.findall(r"(?m)^step of (\S+) V at (\d+) ns\n\s*stepped_ns = (\S+)", log)
        if not steps:
            raise SystemExit(f"{corner}: no supply steps in the ripple step bench's log")
        for direction in sorted({step[0] for step in steps}):
            points = [(int(moment), (float(value) - clean) / clean * 100) for sign, moment, value in steps if sign == direction]
            style = "o-" if float(direction) > 0 else "s--"
            axis.plot(*zip(*points), style, markersize=3, color=COLOURS[corner],
                      label=f"{corner}, {'up' if float(direction) > 0 else 'down'}")
    axis.axhspan(-1, 1, color="grey", alpha=0.1)
    axis.set_xlabel("step of 100 mV in 5 ns, time into the ramp (ns)")
    axis.set_ylabel("timeout change (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle("Stuck pulse under a supply step, extracted timer_core")
    return figure


def startup(plot, run):
    figure, axes = plot.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    for corner in CORNERS:
        table = read_table(run / "spec" / "startup" / corner / "startup.txt")
        time, vdd = column(table, "time"), column(table, "vdd")
        shown = [index for index, moment in enumerate(time) if moment <= 4e-6]
        microseconds = [time[index] * 1e6 for index in shown]
        axes[0].plot(microseconds, [vdd[index] for index in shown], color=COLOURS[corner], label=f"{corner} VDD")
        for name, style in (("biasp", "-"), ("biasc", "--"), ("pbias", ":")):
            line = column(table, name)
            final = vdd[-1] - line[-1]
            axes[1].plot(microseconds, [(vdd[index] - line[index] - final) * 1e3 for index in shown], style,
                         color=COLOURS[corner], label=f"{corner} {name.upper()}" if corner == "tt" else None)
    axes[0].set_ylabel("VDD (V)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("VDD - line, less final (mV)")
    axes[1].set_ylim(-50, 50)
    axes[1].set_xlabel("time from the start of the supply ramp (us)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Bias lines after a 0.2 us supply ramp, extracted timer_core")
    return figure


def main(argv):
    run = Path(argv[0]) if argv else Path("build/signoff/watchdog")
    plot = pyplot()
    OUT.mkdir(parents=True, exist_ok=True)
    for name, make in (("stuck_pulse", stuck_pulse), ("tail_current", tail_current),
                       ("timeout_conditions", timeout_conditions), ("calibration", calibration),
                       ("supply_steps", supply_steps), ("startup", startup)):
        print(f"plotting {name} from {run}", flush=True)
        figure = make(plot, run)
        figure.tight_layout()
        figure.savefig(OUT / f"{name}.png")
        plot.close(figure)
    print(f"wrote {len(list(OUT.glob('*.png')))} plots in {OUT}")


if __name__ == "__main__":
    main(sys.argv[1:])
