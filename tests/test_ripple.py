# Tests of the ripple record's reductions
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ripple  # noqa: E402

GOOD = {"flag_ns": 203.1, "flag_first_ns": 202.0, "flag_second_ns": 203.1, "short_flags": 0, "short_peak_mv": 301,
        "lock_cycles": 50.3, "trim_code": 41, "biasc_step_mv": 9.5}
SETTINGS = {corner["name"]: corner for corner in tomllib.loads((ROOT / ripple.CONFIG).read_text())["corner"]}
ALL_RUNS = [run for corner in ripple.CORNERS for run in ripple.runs(corner)]


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


def pulses(first, second):
    return dict(GOOD, flag_first_ns=first, flag_second_ns=second)


# Reading one run

def test_outcome_of_a_good_run(tmp_path):
    row, reason = ripple.outcome(0, write_log(tmp_path / "post.log", GOOD))
    assert reason is None
    assert row["flag_second_ns"] == pytest.approx(203.1)


@pytest.mark.parametrize("broken", ["missing", "garbled", "nan", "inf", "absent", "exit"])
def test_outcome_of_a_broken_run_is_a_failure(tmp_path, broken):
    figures = dict(GOOD)
    if broken == "missing":
        del figures["flag_first_ns"]
    elif broken in ("garbled", "nan", "inf"):
        figures["flag_first_ns"] = {"garbled": "20x.1", "nan": "nan", "inf": "inf"}[broken]
    log = tmp_path / "post.log"
    if broken != "absent":
        write_log(log, figures)
    row, reason = ripple.outcome(1 if broken == "exit" else 0, log)
    assert row is None
    assert reason


# Running one run

def fake_signoff(returncode, figures=None):
    def run(arguments, **_):
        folder = Path(arguments[arguments.index("--out") + 1])
        run_name = arguments[arguments.index("--corner") + 1]
        if figures is not None:
            write_log(folder / "spec" / "ripple" / run_name / "post.log", figures)
        return subprocess.CompletedProcess(arguments, returncode, "simulated\n", "")
    return run


def test_simulate_reads_the_run_it_started(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "OUT", tmp_path)
    monkeypatch.setattr(ripple.subprocess, "run", fake_signoff(0, GOOD))
    row, reason = ripple.simulate("tt_ripple_57")
    assert reason is None and row["trim_code"] == 41
    assert (tmp_path / "tt_ripple_57" / "sim.log").read_text() == "simulated\n"


def test_simulate_ignores_figures_left_by_an_earlier_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "OUT", tmp_path)
    write_log(tmp_path / "tt_clean" / "spec" / "ripple" / "tt_clean" / "post.log", GOOD)
    monkeypatch.setattr(ripple.subprocess, "run", fake_signoff(0))
    assert ripple.simulate("tt_clean")[0] is None


def test_simulate_without_signoff_is_a_failure(tmp_path, monkeypatch):
    def missing(*_, **__):
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(ripple, "OUT", tmp_path)
    monkeypatch.setattr(ripple.subprocess, "run", missing)
    row, reason = ripple.simulate("tt_clean")
    assert row is None and "-1" in reason


# Change under the ripple

def test_change_against_the_clean_run():
    change, run, pulse = ripple.change_pct(pulses(200.0, 250.0), {"a": pulses(210.0, 250.0)})
    assert change == pytest.approx(5.0)
    assert (run, pulse) == ("a", "flag_first_ns")


def test_change_is_negative_for_an_earlier_flag():
    change, _, pulse = ripple.change_pct(pulses(200.0, 250.0), {"a": pulses(200.0, 240.0)})
    assert change == pytest.approx(-4.0)
    assert pulse == "flag_second_ns"


@pytest.mark.parametrize("order", [["small", "large"], ["large", "small"]])
@pytest.mark.parametrize("sign", [1, -1])
def test_change_picks_the_largest_in_either_order(order, sign):
    rows = {"small": pulses(200.0 + sign * 3.0, 200.0), "large": pulses(200.0, 200.0 - sign * 8.0)}
    change, run, pulse = ripple.change_pct(pulses(200.0, 200.0), {name: rows[name] for name in order})
    assert change == pytest.approx(-sign * 4.0)
    assert (run, pulse) == ("large", "flag_second_ns")


def test_change_without_runs_or_with_a_zero_clean_timeout_fails():
    with pytest.raises(ValueError):
        ripple.change_pct(GOOD, {})
    with pytest.raises(ValueError):
        ripple.change_pct(pulses(0.0, 200.0), {"a": GOOD})


# Misses

def test_no_misses_inside_the_limits():
    assert ripple.misses("tt_clean", pulses(192.0, 208.0)) == []
    assert ripple.misses("tt_clean", dict(GOOD, lock_cycles=70.0)) == []


@pytest.mark.parametrize("first, second, expected", [(191.9, 200.0, "first stuck pulse was flagged at 191.90 ns"),
                                                     (208.1, 200.0, "first stuck pulse was flagged at 208.10 ns"),
                                                     (200.0, 191.9, "second stuck pulse was flagged at 191.90 ns"),
                                                     (200.0, 208.1, "second stuck pulse was flagged at 208.10 ns"),
                                                     (400.0, 200.0, "first stuck pulse was flagged at 400.00 ns")])
def test_a_stuck_pulse_outside_the_window_is_a_miss(first, second, expected):
    found = ripple.misses("tt_ripple_57", pulses(first, second))
    assert len(found) == 1
    assert found[0].startswith("tt_ripple_57: ") and expected in found[0]


def test_a_short_flag_and_a_slow_lock_are_misses():
    found = ripple.misses("ff_hot_ripple_0", dict(GOOD, short_flags=1, lock_cycles=70.5))
    assert found == ["ff_hot_ripple_0: the 150 ns pulse was flagged.", "ff_hot_ripple_0: the lock took 70.5 cycles."]


def test_a_failed_run_is_a_miss():
    assert ripple.misses("ss_cold_clean", None) == ["ss_cold_clean: the run failed."]


# The document

def test_supply_of_a_clean_and_a_rippled_run():
    assert ripple.supply(SETTINGS["ss_cold_clean"]) == "1.67"
    assert ripple.supply(SETTINGS["ff_hot_ripple_114"]) == "1.88 to 1.98"


def test_report_keeps_failures_and_misses():
    results = {run: (dict(GOOD), None) for run in ALL_RUNS}
    results["tt_ripple_114"] = (None, "signoff sim exited with 1")
    results["ss_cold_clean"] = (None, "no figures")
    results["ff_hot_clean"] = (pulses(200.0, 200.0), None)
    results["ff_hot_ripple_170"] = (pulses(202.0, 214.0), None)
    lines, found = ripple.report(results, SETTINGS)
    text = "\n".join(lines)
    assert "| tt_ripple_114 | 1.75 to 1.85 | failed (signoff sim exited with 1)" in text
    assert "No change is given, because the clean run failed." in text
    assert "+7.00 %, at the second pulse of ff_hot_ripple_170." in text
    assert "among the 3 runs that finished" in text
    assert found == ["tt_ripple_114: the run failed.", "ss_cold_clean: the run failed.",
                     "ff_hot_ripple_170: the second stuck pulse was flagged at 214.00 ns."]
    assert text.count("No misses.") == 0
    assert all(f"| {run} |" in text for run in ALL_RUNS)


@pytest.mark.parametrize("case, expected", [("good", 0), ("failed", 1), ("missed", 1)])
def test_main_writes_the_document_and_fails_on_any_miss(tmp_path, monkeypatch, case, expected):
    def simulate(run):
        if case == "failed" and run == "ff_hot_ripple_57":
            return None, "signoff sim exited with 1"
        if case == "missed" and run == "tt_clean":
            return dict(GOOD, short_flags=1), None
        return dict(GOOD), None
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(ripple, "DOC", tmp_path / "ripple.md")
    monkeypatch.setattr(ripple, "simulate", simulate)
    assert ripple.main(["2"]) == expected
    assert "Do not edit by hand." in (tmp_path / "ripple.md").read_text()


# The configuration

def test_configuration_holds_every_run_inside_the_supply_range():
    limits = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff/watchdog.limits.toml").read_text())["corner"]}
    lowest, highest = min(corner["vdd"] for corner in limits.values()), max(corner["vdd"] for corner in limits.values())
    for corner in ripple.CORNERS:
        clean = SETTINGS[f"{corner}_clean"]
        for run in ripple.runs(corner):
            setting, params = SETTINGS[run], SETTINGS[run]["params"]
            assert all(setting.get(key) == limits[corner].get(key) for key in ("process", "temp", "res", "cap")), run
            assert setting["vdd"] == clean["params"]["ripple_low"], run
            assert params["ripple"] in (0, 0.1) and (params["ripple"] == 0) == run.endswith("_clean"), run
            assert params["ripple_low"] + params["ripple"] / 2 == pytest.approx(setting["vdd"]), run
            assert lowest - 1e-9 <= params["ripple_low"] and params["ripple_low"] + params["ripple"] <= highest + 1e-9, run
            assert (params["ripple_frequency"], params["ripple_edge"]) == (2.2e6, 5e-9), run
            if not run.endswith("_clean"):
                assert params["ripple_delay"] * 1e9 == pytest.approx(float(run.rsplit("_", 1)[1])), run
