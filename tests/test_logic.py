# Tests of the logic bench runner
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

RUNNER = ROOT / "scripts" / "logic_bench.py"

LOGIC_OUTPUT = """\
reference code 27, timeout 201.369 ns
off reference code 36, off time 40.120 ns
FAIL power-up: start_window: search 1 trial 0 edge 4: start 0
reset mid-search: search 1 ended at code 49 and off code 36
FAIL reset mid-search: final_code: trim 49 (110001), reference code 27
reset mid-search: locked at edge 51 on code 49 and off code 36 in search 1
reset once locked: search 1 ended at code 27 and off code 35
FAIL reset once locked: off_final_code: off_trim 35 (100011), off reference code 36
reset once locked: locked at edge 51 on code 27 and off code 35 in search 1
checks failed 3
end of bench
"""

REPEAT_OUTPUT = """\
reference code 27, timeout 201.369 ns
off reference code 36, off time 40.120 ns
reset mid-search: search 1 ended at code 27 and off code 63
reset mid-search: search 2 ended at code 27 and off code 36
reset mid-search: locked at edge 99 on code 27 and off code 36 in search 2
reset once locked: search 1 ended at code 27 and off code 36
reset once locked: locked at edge 51 on code 27 and off code 36 in search 1
checks failed 0
end of bench
"""

NO_LOCK_OUTPUT = """\
reference code 63, timeout never
off reference code 36, off time 40.120 ns
reset mid-search: search 1 ended at code 63 and off code 36
reset mid-search: search 2 ended at code 63 and off code 36
reset mid-search: search 3 ended at code 63 and off code 36
reset mid-search: no lock
reset once locked: search 1 ended at code 63 and off code 36
reset once locked: search 2 ended at code 63 and off code 36
reset once locked: search 3 ended at code 63 and off code 36
reset once locked: no lock
checks failed 0
end of bench
"""

RESET_OUTPUT = """\
unknown trim[1] after edge 2: x
unknown done after edge 8: z
unknown off_trim[4] after edge 9: x
unknown off_short 3 cycles after lock: x
locked at edge 51 on code 28 and off code 40
outputs unknown 4
end of bench
"""

CASE = """\
# Typical ramp
expected_code = 27
expected_off_code = 36

[parameters]
C_EFF = 5.3e-12
DELAY = 5.0e-9
"""

OFF_PARAMETERS = """
[off_parameters]
C_OFF = 0.412e-12
T_BIAS = 5.0e-6
"""


# Logic bench output

def test_logic_output_known_answer():
    result = logic_bench.parse_logic(LOGIC_OUTPUT)
    assert (result.reference_code, result.off_reference_code) == (27, 36)
    assert result.failures == ["power-up: start_window: search 1 trial 0 edge 4: start 0",
                               "reset mid-search: final_code: trim 49 (110001), reference code 27",
                               "reset once locked: off_final_code: off_trim 35 (100011), off reference code 36"]
    assert result.locks == [("reset mid-search", 51, 49, 36, 1), ("reset once locked", 51, 27, 35, 1)]
    assert result.searches == [("reset mid-search", 1, 49, 36), ("reset once locked", 1, 27, 35)]


def test_logic_output_with_a_search_repeated_for_the_off_code():
    result = logic_bench.parse_logic(REPEAT_OUTPUT)
    assert result.locks == [("reset mid-search", 99, 27, 36, 2), ("reset once locked", 51, 27, 36, 1)]
    assert result.searches == [("reset mid-search", 1, 27, 63), ("reset mid-search", 2, 27, 36),
                               ("reset once locked", 1, 27, 36)]


def test_logic_output_without_a_lock():
    result = logic_bench.parse_logic(NO_LOCK_OUTPUT)
    assert (result.reference_code, result.off_reference_code, result.failures, result.locks) == (63, 36, [], [])
    assert [search for _, search, _, _ in result.searches] == [1, 2, 3, 1, 2, 3]
    assert {(code, off_code) for _, _, code, off_code in result.searches} == {(63, 36)}


def test_logic_output_without_failures():
    text = "off reference code 0, off time 33.102 ns\nreference code 63, timeout never\nchecks failed 0\nend of bench\n"
    result = logic_bench.parse_logic(text)
    assert (result.reference_code, result.off_reference_code, result.failures) == (63, 0, [])


@pytest.mark.parametrize("text", [
    "",
    LOGIC_OUTPUT.replace("end of bench\n", ""),
    LOGIC_OUTPUT.replace("checks failed 3", "checks failed 2"),
    LOGIC_OUTPUT.replace("checks failed 3", "checks failed 4"),
    LOGIC_OUTPUT.replace("checks failed 3\n", ""),
    LOGIC_OUTPUT.replace("reference code 27, timeout 201.369 ns\n", ""),
    LOGIC_OUTPUT.replace("reference code 27", "reference code 64"),
    LOGIC_OUTPUT.replace("timeout 201.369 ns", "timeout nan ns"),
    LOGIC_OUTPUT + "reference code 27, timeout 201.369 ns\n",
    LOGIC_OUTPUT.replace("off reference code 36, off time 40.120 ns\n", ""),
    LOGIC_OUTPUT.replace("off reference code 36", "off reference code 64"),
    LOGIC_OUTPUT.replace("off time 40.120 ns", "off time 40.120"),
    LOGIC_OUTPUT.replace("off reference code 36, off time 40.120 ns\n",
                         "off reference code 36, off time 40.120 ns\noff reference code 35, off time 40.370 ns\n"),
    LOGIC_OUTPUT.replace("checks failed 3", "checks failed 3\nVCD warning: stray line"),
    LOGIC_OUTPUT.replace("FAIL power-up", "FAIL power-up: start_window: search 1 trial 0 edge 4: start 0\nFAIL power-up"),
    LOGIC_OUTPUT.replace("off code 36 in search 1\nreset once", "off code 36\nreset once"),
    LOGIC_OUTPUT.replace("on code 49 and off code 36 in", "on code 49 in"),
    LOGIC_OUTPUT.replace("off code 35 in search 1", "off code 35 in search 2"),
    LOGIC_OUTPUT.replace("reset once locked: search 1 ended at code 27 and off code 35\n", ""),
    LOGIC_OUTPUT.replace("search 1 ended at code 49", "search 1 ended at code 64"),
    LOGIC_OUTPUT.replace("ended at code 49 and off code 36", "ended at code 49 and off code 64"),
    LOGIC_OUTPUT.replace("ended at code 49 and off code 36", "ended at code 49"),
    LOGIC_OUTPUT.replace("search 1 ended at code 49", "search one ended at code 49"),
    REPEAT_OUTPUT.replace("search 2 ended at code 27", "search 3 ended at code 27"),
    REPEAT_OUTPUT.replace("search 1 ended at code 27 and off code 63\n", ""),
    REPEAT_OUTPUT.replace("search 1 ended at code 27 and off code 63\n",
                          "search 1 ended at code 27 and off code 63\nreset mid-search: search 1 ended at code 27 and off code 63\n"),
    NO_LOCK_OUTPUT.replace("reset mid-search: no lock", "reset mid-search: no lock by then"),
])
def test_logic_output_garbled_or_cut_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_logic(text)


# Reset test output

def test_reset_output_known_answer():
    result = logic_bench.parse_reset(RESET_OUTPUT)
    assert result.unknown == [("trim[1]", "after edge 2"), ("done", "after edge 8"),
                              ("off_trim[4]", "after edge 9"), ("off_short", "3 cycles after lock")]
    assert result.lock == (51, 28, 40)


def test_reset_output_without_lock_still_counts_unknown_outputs():
    text = RESET_OUTPUT.replace("locked at edge 51 on code 28 and off code 40", "no lock by edge 100")
    result = logic_bench.parse_reset(text)
    assert (result.lock, len(result.unknown)) == (None, 4)


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("end of bench\n", ""),
    RESET_OUTPUT.replace("outputs unknown 4", "outputs unknown 0"),
    RESET_OUTPUT.replace("outputs unknown 4", "outputs unknown 2"),
    RESET_OUTPUT.replace("outputs unknown 4\n", ""),
    RESET_OUTPUT.replace("locked at edge 51 on code 28 and off code 40\n", ""),
    RESET_OUTPUT.replace("locked at edge 51 on code 28 and off code 40", "locked at edge 51 on code 28"),
    RESET_OUTPUT.replace("and off code 40", "and off code 40\nno lock by edge 100"),
    RESET_OUTPUT.replace("unknown done", "unknown trim[1]"),
    RESET_OUTPUT.replace("unknown off_short", "unknown off_trim[4]"),
    RESET_OUTPUT.replace("unknown done after edge 8: z", "unknown comp after edge 8: x"),
    RESET_OUTPUT.replace("unknown done after edge 8: z", "unknown offcomp after edge 8: z"),
    RESET_OUTPUT.replace("trim[1]", "trim[6]"),
    RESET_OUTPUT.replace("off_trim[4]", "off_trim[6]"),
    RESET_OUTPUT.replace("off_short", "off_shorts"),
    "no lock by edge 100\noutputs unknown 0\nend of bench\n",
])
def test_reset_output_garbled_cut_or_unjudged_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


# Cases

def test_case_known_answer(tmp_path):
    path = tmp_path / "typical.toml"
    path.write_text(CASE)
    case = logic_bench.read_case(path)
    assert (case.name, case.expected_code, case.expected_off_code, case.off_parameters) == ("typical", 27, 36, {})
    assert logic_bench.parameter_define(case.parameters) == "-DCASE_PARAMS=#(.C_EFF(5.3e-12), .DELAY(5e-09))"
    assert logic_bench.case_defines(case) == ["-DCASE_PARAMS=#(.C_EFF(5.3e-12), .DELAY(5e-09))"]


def test_case_with_off_parameters(tmp_path):
    path = tmp_path / "off_late.toml"
    path.write_text(CASE + OFF_PARAMETERS)
    case = logic_bench.read_case(path)
    assert case.off_parameters == {"C_OFF": 0.412e-12, "T_BIAS": 5.0e-6}
    assert logic_bench.case_defines(case) == ["-DCASE_PARAMS=#(.C_EFF(5.3e-12), .DELAY(5e-09))",
                                              "-DOFF_CASE_PARAMS=#(.C_OFF(4.12e-13), .T_BIAS(5e-06))"]


def test_case_that_never_locks(tmp_path):
    path = tmp_path / "pinned.toml"
    path.write_text(CASE.replace("expected_code = 27", "expected_code = 63\nlocks = false"))
    case = logic_bench.read_case(path)
    assert (case.expected_code, case.lock_search) == (63, None)


@pytest.mark.parametrize("off_code", [0, 63])
def test_case_whose_off_code_never_locks(tmp_path, off_code):
    path = tmp_path / "off_pinned.toml"
    path.write_text(CASE.replace("expected_off_code = 36", f"expected_off_code = {off_code}\nlocks = false"))
    case = logic_bench.read_case(path)
    assert (case.expected_code, case.expected_off_code, case.lock_search) == (27, off_code, None)


def test_case_that_locks_in_its_second_search(tmp_path):
    path = tmp_path / "late.toml"
    path.write_text(CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = 2"))
    assert logic_bench.read_case(path).lock_search == 2
    path.write_text(CASE)
    assert logic_bench.read_case(path).lock_search == 1


@pytest.mark.parametrize("text", [
    CASE.replace("expected_code = 27\n", ""),
    CASE.replace("expected_code = 27", "expected_code = 64"),
    CASE.replace("expected_code = 27", "expected_code = -1"),
    CASE.replace("expected_code = 27", "expected_code = true"),
    CASE.replace("C_EFF = 5.3e-12", 'C_EFF = "5.3p"'),
    CASE.replace("C_EFF = 5.3e-12", "C_EFF = nan"),
    CASE.replace("C_EFF", "c eff"),
    CASE.replace("[parameters]", "[parameter]"),
    CASE + "corner = 'tt'\n",
    CASE.replace("=", ":", 1),
    CASE.replace("expected_code = 27", "expected_code = 63"),
    CASE.replace("expected_code = 27", "expected_code = 0\nlocks = true"),
    CASE.replace("expected_code = 27", "expected_code = 27\nlocks = false"),
    CASE.replace("expected_code = 27", "expected_code = 63\nlocks = 0"),
    CASE.replace("expected_code = 27", "expected_code = 63\nlocks = false\nlock_search = 1"),
    CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = 0"),
    CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = true"),
    CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = '2'"),
    CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = 1.5"),
    CASE.replace("expected_off_code = 36\n", ""),
    CASE.replace("expected_off_code = 36", "expected_off_code = 64"),
    CASE.replace("expected_off_code = 36", "expected_off_code = 36.0"),
    CASE.replace("expected_off_code = 36", "expected_off_code = 63"),
    CASE.replace("expected_off_code = 36", "expected_off_code = 0\nlocks = true"),
    CASE.replace("expected_off_code = 36", "expected_off_code = 36\nlocks = false"),
    CASE + OFF_PARAMETERS.replace("C_OFF = 0.412e-12", "C_OFF = inf"),
    CASE + OFF_PARAMETERS.replace("C_OFF", "c_off"),
    CASE + OFF_PARAMETERS.replace("C_OFF = 0.412e-12", "C_OFF = true"),
    CASE + "\noff_parameters = 1\n",
])
def test_bad_case_fails(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_case(path)


def test_coverage_miss_either_side():
    assert logic_bench.coverage_miss(27, 27) is None
    assert logic_bench.coverage_miss(29, 27) is None
    assert logic_bench.coverage_miss(25, 27) is None
    assert logic_bench.coverage_miss(30, 27) == "reference code 30, expected near 27"
    assert logic_bench.coverage_miss(24, 27) == "reference code 24, expected near 27"


def test_coverage_miss_at_either_end_needs_the_exact_code():
    assert logic_bench.coverage_miss(63, 63) is None
    assert logic_bench.coverage_miss(0, 0) is None
    assert logic_bench.coverage_miss(62, 63) == "reference code 62, expected 63"
    assert logic_bench.coverage_miss(1, 0) == "reference code 1, expected 0"
    assert logic_bench.coverage_miss(61, 62) is None


def test_search_miss_judges_the_first_lock():
    repeat_first = [("reset mid-search", 99, 27, 36, 2), ("reset once locked", 51, 27, 36, 1)]
    repeat_last = [("reset mid-search", 51, 27, 36, 1), ("reset once locked", 99, 27, 36, 2)]
    assert logic_bench.search_miss(repeat_first, 2) is None
    assert logic_bench.search_miss(repeat_last, 1) is None
    assert logic_bench.search_miss(repeat_first, 1) == "first lock in search 2, expected in search 1"
    assert logic_bench.search_miss(repeat_last, 2) == "first lock in search 1, expected in search 2"
    assert logic_bench.search_miss([], None) is None
    assert logic_bench.search_miss([], 2) == "no lock, expected one in search 2"
    assert logic_bench.search_miss(repeat_last, None) == "locked in search 1, expected no lock"


# Runner with stand-in tools

@pytest.fixture
def stand_in(tmp_path):
    """A PATH with stand-in iverilog and vvp, an empty kit and one case; returns a function that runs the runner."""
    tools = tmp_path / "bin"
    tools.mkdir()
    kit = tmp_path / "pdk" / logic_bench.KIT_VERILOG
    kit.mkdir(parents=True)
    for name in logic_bench.KIT_MODELS:
        (kit / name).write_text("")
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "typical.toml").write_text(CASE)
    (tmp_path / "work").mkdir()

    def run(bench, output, iverilog_exit=0, vvp_exit=0, expected_code=27, case=None):
        (cases / "typical.toml").write_text(case or CASE.replace("= 27", f"= {expected_code}"))
        (tmp_path / "output.txt").write_text(output)
        (tools / "iverilog").write_text(f"#!/bin/sh\necho compiling\nexit {iverilog_exit}\n")
        (tools / "vvp").write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {vvp_exit}\n")
        for tool in ("iverilog", "vvp"):
            (tools / tool).chmod(0o755)
        environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"),
                           SIGNOFF_DIR=str(tmp_path / "work"))
        options = ["--cases", str(cases)] if bench == "logic" else ["--no-make"]
        return subprocess.run([sys.executable, str(RUNNER), bench, *options], env=environment,
                              capture_output=True, text=True)

    return run


def figure_lines(stdout, name):
    return [line for line in stdout.splitlines() if line.startswith(f"{name} =")]


def test_runner_prints_known_failures(stand_in):
    done = stand_in("logic", LOGIC_OUTPUT)
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "failures") == ["failures = 3"]


def test_runner_counts_a_coverage_miss(stand_in):
    done = stand_in("logic", LOGIC_OUTPUT, expected_code=40)
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "failures") == ["failures = 4"]


@pytest.mark.parametrize("off_code, failures", [(36, 3), (38, 3), (34, 3), (39, 4), (33, 4)])
def test_runner_counts_an_off_coverage_miss(stand_in, off_code, failures):
    done = stand_in("logic", LOGIC_OUTPUT, case=CASE.replace("expected_off_code = 36", f"expected_off_code = {off_code}"))
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "failures") == [f"failures = {failures}"]
    assert ("off_coverage: off reference code 36" in done.stdout) == (failures == 4)


NO_LOCK_CASE = CASE.replace("expected_code = 27", "expected_code = 63\nlocks = false")
OFF_NO_LOCK_CASE = CASE.replace("expected_off_code = 36", "expected_off_code = 63\nlocks = false")
LATE_CASE = CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = 2")
OFF_NO_LOCK_OUTPUT = NO_LOCK_OUTPUT.replace("reference code 63, timeout never", "reference code 27, timeout 201.369 ns") \
    .replace("off reference code 36, off time 40.120 ns", "off reference code 63, off time 46.692 ns") \
    .replace("ended at code 63 and off code 36", "ended at code 27 and off code 63")


@pytest.mark.parametrize("output, case, failures", [
    (REPEAT_OUTPUT, LATE_CASE, 0),
    (REPEAT_OUTPUT, CASE, 1),
    (LOGIC_OUTPUT, LATE_CASE, 4),
    (NO_LOCK_OUTPUT, NO_LOCK_CASE, 0),
    (NO_LOCK_OUTPUT, CASE, 2),
    (REPEAT_OUTPUT.replace("reference code 27", "reference code 63"), NO_LOCK_CASE, 1),
    (REPEAT_OUTPUT, NO_LOCK_CASE, 2),
    (OFF_NO_LOCK_OUTPUT, OFF_NO_LOCK_CASE, 0),
    (OFF_NO_LOCK_OUTPUT, CASE, 2),
    (REPEAT_OUTPUT, OFF_NO_LOCK_CASE, 2),
])
def test_runner_counts_the_lock_search(stand_in, output, case, failures):
    done = stand_in("logic", output, case=case)
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "failures") == [f"failures = {failures}"]


@pytest.mark.parametrize("output, iverilog_exit, vvp_exit", [
    (LOGIC_OUTPUT, 1, 0),
    (LOGIC_OUTPUT, 0, 1),
    (LOGIC_OUTPUT.replace("checks failed 3\nend of bench\n", ""), 0, 0),
    (LOGIC_OUTPUT.replace("FAIL", "FAILED"), 0, 0),
    ("", 0, 0),
])
def test_runner_fails_on_a_broken_run(stand_in, output, iverilog_exit, vvp_exit):
    done = stand_in("logic", output, iverilog_exit, vvp_exit)
    assert done.returncode != 0
    assert figure_lines(done.stdout, "failures") == []


def test_reset_runner_known_answer(stand_in):
    done = stand_in("reset", RESET_OUTPUT)
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "unknown_outputs") == ["unknown_outputs = 4"]


@pytest.mark.parametrize("output, iverilog_exit, vvp_exit", [
    (RESET_OUTPUT, 1, 0),
    (RESET_OUTPUT, 0, 1),
    (RESET_OUTPUT.replace("end of bench\n", ""), 0, 0),
    ("no lock by edge 100\noutputs unknown 0\nend of bench\n", 0, 0),
])
def test_reset_runner_fails_on_a_broken_run(stand_in, output, iverilog_exit, vvp_exit):
    done = stand_in("reset", output, iverilog_exit, vvp_exit)
    assert done.returncode != 0
    assert figure_lines(done.stdout, "unknown_outputs") == []


# Icarus on the logic

def run_case(tmp_path, rtl, text=None):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "typical.toml").write_text(text or (logic_bench.CASES / "typical.toml").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(RUNNER), "logic", "--rtl", str(rtl), "--cases", str(cases)],
                          env=environment, capture_output=True, text=True)


def test_bench_passes_the_logic_on_one_case(tmp_path):
    done = run_case(tmp_path, logic_bench.RTL)
    assert done.returncode == 0, done.stderr
    assert "case typical: reference code 27, off reference code 36" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]
    log = (tmp_path / "typical.log").read_text()
    assert "off reference code 36, off time 40.120 ns" in log
    assert "reset mid-search: locked at edge 51 on code 27 and off code 36 in search 1" in log


def run_slipped(tmp_path, line, slip, text=None):
    """Run one case on a copy of the RTL with one line changed."""
    source = logic_bench.RTL.read_text()
    assert line in source
    copy = tmp_path / "calibration.sv"
    copy.write_text(source.replace(line, slip))
    return run_case(tmp_path, copy, text)


def test_bench_catches_an_early_sample(tmp_path):
    done = run_slipped(tmp_path, "localparam int SAMPLE_EDGE = 5;", "localparam int SAMPLE_EDGE = 4;")
    assert done.returncode == 0, done.stderr
    assert "reset once locked: final_code" in done.stdout
    assert "reset once locked: start_window" in done.stdout
    assert figure_lines(done.stdout, "failures") != ["failures = 0"]


def test_bench_follows_a_repeat_after_a_late_bias(tmp_path):
    done = run_case(tmp_path, logic_bench.RTL, (logic_bench.CASES / "late_bias.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "reset mid-search 27 and off 36 in search 2, reset once locked 27 and off 36 in search 1" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]
    log = (tmp_path / "typical.log").read_text()
    assert "reset mid-search: search 1 ended at code 63 and off code 36" in log
    assert "reset mid-search: locked at edge 99 on code 27 and off code 36 in search 2" in log


def test_bench_repeats_both_searches_after_a_late_off_bias(tmp_path):
    done = run_case(tmp_path, logic_bench.RTL, (logic_bench.CASES / "off_late_bias.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "reset mid-search 27 and off 36 in search 2, reset once locked 27 and off 36 in search 1" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]
    log = (tmp_path / "typical.log").read_text()
    assert "reset mid-search: search 1 ended at code 27 and off code 63" in log
    assert "reset mid-search: locked at edge 99 on code 27 and off code 36 in search 2" in log


def test_bench_passes_a_search_that_never_locks(tmp_path):
    done = run_case(tmp_path, logic_bench.RTL, (logic_bench.CASES / "pinned_high.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "expected 63 and off 36, no lock, locked codes: none" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]


@pytest.mark.parametrize("name, off_code", [("off_pinned_high", 63), ("off_pinned_low", 0)])
def test_bench_passes_an_off_search_that_never_locks(tmp_path, name, off_code):
    done = run_case(tmp_path, logic_bench.RTL, (logic_bench.CASES / f"{name}.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert f"off reference code {off_code}, expected 27 and off {off_code}, no lock, locked codes: none" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]


def test_bench_catches_a_lock_at_code_63(tmp_path):
    done = run_slipped(tmp_path, "if (ends_low || ends_high) begin", "if (ends_low) begin",
                       (logic_bench.CASES / "pinned_high.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: trim_write" in done.stdout
    assert "reset mid-search: lock" in done.stdout
    assert "case: coverage: locked in search 1, expected no lock" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 15"]


def test_bench_catches_a_lock_at_off_code_63(tmp_path):
    done = run_slipped(tmp_path, "                                       || off_trim[5:1] == 5'b11111 && !off_sample);", ");",
                       (logic_bench.CASES / "off_pinned_high.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: off_trim_write" in done.stdout
    assert "reset mid-search: lock" in done.stdout
    assert "case: coverage: locked in search 1, expected no lock" in done.stdout
    assert figure_lines(done.stdout, "failures") != ["failures = 0"]


def test_bench_catches_a_late_off_sample(tmp_path):
    done = run_slipped(tmp_path, "localparam int OFF_SAMPLE_EDGE = 1;", "localparam int OFF_SAMPLE_EDGE = 2;")
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: off_trim_write" in done.stdout
    assert "reset mid-search: lock" in done.stdout
    assert figure_lines(done.stdout, "failures") != ["failures = 0"]


def test_bench_catches_an_off_code_left_out_of_the_repeat(tmp_path):
    done = run_slipped(tmp_path, "                    off_trim <= RESET_CODE;\n", "",
                       (logic_bench.CASES / "late_bias.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: off_trim_write: search 1 trial 5 edge 6" in done.stdout
    assert figure_lines(done.stdout, "failures") != ["failures = 0"]


# OFF_SHORT

OFF_SHORT_FLOP = """    always_ff @(posedge gate or posedge busy)
        if (busy) off_short <= 1'b0;
        else      off_short <= armed & ~offcomp;"""


def test_bench_catches_off_short_armed_across_cal_done(tmp_path):
    done = run_slipped(tmp_path, "off_short <= armed & ~offcomp;", "off_short <= ~offcomp;")
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: off_short_first: off_short 1 at the first GATE rise after the lock, 20.0 ns" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 2"]


def test_bench_catches_an_arming_kept_through_reset(tmp_path):
    done = run_slipped(tmp_path, """    always_ff @(negedge gate or posedge busy)
        if (busy) armed <= 1'b0;
        else      armed <= 1'b1;""", """    always_ff @(negedge gate)
        if (!busy) armed <= 1'b1;""")
    assert done.returncode == 0, done.stderr
    assert "reset once locked: off_short_first: off_short 1" in done.stdout
    assert figure_lines(done.stdout, "failures") != ["failures = 0"]


def test_bench_catches_an_inverted_off_short(tmp_path):
    done = run_slipped(tmp_path, "off_short <= armed & ~offcomp;", "off_short <= armed & offcomp;")
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: off_short_set: off_short 0 after a low interval of 39.120 ns" in done.stdout
    assert "reset mid-search: off_short_clear: off_short 1 after a low interval of 41.120 ns" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 4"]


def test_bench_catches_off_short_clocked_by_the_fall(tmp_path):
    done = run_slipped(tmp_path, "always_ff @(posedge gate or posedge busy)", "always_ff @(negedge gate or posedge busy)")
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: off_short_set" in done.stdout
    assert "reset mid-search: off_short_hold: off_short 1 before GATE rose" in done.stdout


@pytest.mark.parametrize("slip, check", [
    ("    always_ff @(posedge gate)\n        off_short <= armed & ~offcomp;", "reset once locked: off_short_busy: cycle 1 of reset"),
    ("    always_ff @(posedge gate)\n        off_short <= ~offcomp;", "reset mid-search: off_short_busy: edge 1: off_short 1 with busy 1"),
])
def test_bench_catches_off_short_while_busy(tmp_path, slip, check):
    done = run_slipped(tmp_path, OFF_SHORT_FLOP, slip)
    assert done.returncode == 0, done.stderr
    assert check in done.stdout
    assert figure_lines(done.stdout, "failures") != ["failures = 0"]


def test_bench_fails_an_off_time_too_close_to_40_ns(tmp_path):
    text = (logic_bench.CASES / "off_alternate_21.toml").read_text()
    assert "C_OFF = 0.3648e-12" in text
    done = run_case(tmp_path, logic_bench.RTL, text.replace("C_OFF = 0.3648e-12", "C_OFF = 0.36349e-12"))
    assert done.returncode == 0, done.stderr
    assert "off reference: margin" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 1"]


def test_bench_fails_a_reference_too_close_to_200_ns(tmp_path):
    text = (logic_bench.CASES / "typical.toml").read_text()
    assert "DELAY = 5.0e-9" in text
    done = run_case(tmp_path, logic_bench.RTL, text.replace("DELAY = 5.0e-9", "DELAY = 3.631e-9"))
    assert done.returncode == 0, done.stderr
    assert "reference: margin" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 1"]
