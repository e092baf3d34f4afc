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
FAIL power-up: start_window: search 1 trial 0 edge 4: start 0
reset mid-search: search 1 ended at code 49
FAIL reset mid-search: final_code: trim 49 (110001), reference code 27
reset mid-search: locked at edge 51 on code 49 in search 1
reset once locked: search 1 ended at code 27
reset once locked: locked at edge 51 on code 27 in search 1
checks failed 2
end of bench
"""

REPEAT_OUTPUT = """\
reference code 27, timeout 201.369 ns
reset mid-search: search 1 ended at code 63
reset mid-search: search 2 ended at code 27
reset mid-search: locked at edge 99 on code 27 in search 2
reset once locked: search 1 ended at code 27
reset once locked: locked at edge 51 on code 27 in search 1
checks failed 0
end of bench
"""

NO_LOCK_OUTPUT = """\
reference code 63, timeout never
reset mid-search: search 1 ended at code 63
reset mid-search: search 2 ended at code 63
reset mid-search: search 3 ended at code 63
reset mid-search: no lock
reset once locked: search 1 ended at code 63
reset once locked: search 2 ended at code 63
reset once locked: search 3 ended at code 63
reset once locked: no lock
checks failed 0
end of bench
"""

RESET_OUTPUT = """\
unknown trim[1] after edge 2: x
unknown done after edge 8: z
locked at edge 51 on code 28
outputs unknown 2
end of bench
"""

CASE = """\
# Typical ramp
expected_code = 27

[parameters]
C_EFF = 5.3e-12
DELAY = 5.0e-9
"""


# Logic bench output

def test_logic_output_known_answer():
    result = logic_bench.parse_logic(LOGIC_OUTPUT)
    assert result.reference_code == 27
    assert result.failures == ["power-up: start_window: search 1 trial 0 edge 4: start 0",
                               "reset mid-search: final_code: trim 49 (110001), reference code 27"]
    assert result.locks == [("reset mid-search", 51, 49, 1), ("reset once locked", 51, 27, 1)]
    assert result.searches == [("reset mid-search", 1, 49), ("reset once locked", 1, 27)]


def test_logic_output_with_a_repeated_search():
    result = logic_bench.parse_logic(REPEAT_OUTPUT)
    assert result.locks == [("reset mid-search", 99, 27, 2), ("reset once locked", 51, 27, 1)]
    assert result.searches == [("reset mid-search", 1, 63), ("reset mid-search", 2, 27), ("reset once locked", 1, 27)]


def test_logic_output_without_a_lock():
    result = logic_bench.parse_logic(NO_LOCK_OUTPUT)
    assert (result.reference_code, result.failures, result.locks) == (63, [], [])
    assert [search for _, search, _ in result.searches] == [1, 2, 3, 1, 2, 3]
    assert {code for _, _, code in result.searches} == {63}


def test_logic_output_without_failures():
    text = "reference code 63, timeout never\nchecks failed 0\nend of bench\n"
    result = logic_bench.parse_logic(text)
    assert (result.reference_code, result.failures) == (63, [])


@pytest.mark.parametrize("text", [
    "",
    LOGIC_OUTPUT.replace("end of bench\n", ""),
    LOGIC_OUTPUT.replace("checks failed 2", "checks failed 1"),
    LOGIC_OUTPUT.replace("checks failed 2", "checks failed 3"),
    LOGIC_OUTPUT.replace("checks failed 2\n", ""),
    LOGIC_OUTPUT.replace("reference code 27, timeout 201.369 ns\n", ""),
    LOGIC_OUTPUT.replace("reference code 27", "reference code 64"),
    LOGIC_OUTPUT.replace("timeout 201.369 ns", "timeout nan ns"),
    LOGIC_OUTPUT + "reference code 27, timeout 201.369 ns\n",
    LOGIC_OUTPUT.replace("checks failed 2", "checks failed 2\nVCD warning: stray line"),
    LOGIC_OUTPUT.replace("FAIL power-up", "FAIL power-up: start_window: search 1 trial 0 edge 4: start 0\nFAIL power-up"),
    LOGIC_OUTPUT.replace(" in search 1\nreset once", "\nreset once"),
    LOGIC_OUTPUT.replace("code 27 in search 1", "code 27 in search 2"),
    LOGIC_OUTPUT.replace("reset once locked: search 1 ended at code 27\n", ""),
    LOGIC_OUTPUT.replace("search 1 ended at code 49", "search 1 ended at code 64"),
    LOGIC_OUTPUT.replace("search 1 ended at code 49", "search one ended at code 49"),
    REPEAT_OUTPUT.replace("search 2 ended at code 27", "search 3 ended at code 27"),
    REPEAT_OUTPUT.replace("search 1 ended at code 63\n", ""),
    REPEAT_OUTPUT.replace("search 1 ended at code 63\n", "search 1 ended at code 63\nreset mid-search: search 1 ended at code 63\n"),
    NO_LOCK_OUTPUT.replace("reset mid-search: no lock", "reset mid-search: no lock by then"),
])
def test_logic_output_garbled_or_cut_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_logic(text)


# Reset test output

def test_reset_output_known_answer():
    result = logic_bench.parse_reset(RESET_OUTPUT)
    assert result.unknown == [("trim[1]", "after edge 2"), ("done", "after edge 8")]
    assert result.lock == (51, 28)


def test_reset_output_without_lock_still_counts_unknown_outputs():
    text = RESET_OUTPUT.replace("locked at edge 51 on code 28", "no lock by edge 100")
    result = logic_bench.parse_reset(text)
    assert (result.lock, len(result.unknown)) == (None, 2)


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("end of bench\n", ""),
    RESET_OUTPUT.replace("outputs unknown 2", "outputs unknown 0"),
    RESET_OUTPUT.replace("outputs unknown 2\n", ""),
    RESET_OUTPUT.replace("locked at edge 51 on code 28\n", ""),
    RESET_OUTPUT.replace("locked at edge 51 on code 28", "locked at edge 51 on code 28\nno lock by edge 100"),
    RESET_OUTPUT.replace("unknown done", "unknown trim[1]"),
    RESET_OUTPUT.replace("unknown done after edge 8: z", "unknown comp after edge 8: x"),
    RESET_OUTPUT.replace("trim[1]", "trim[6]"),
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
    assert (case.name, case.expected_code) == ("typical", 27)
    assert logic_bench.parameter_define(case.parameters) == "-DCASE_PARAMS=#(.C_EFF(5.3e-12), .DELAY(5e-09))"


def test_case_that_never_locks(tmp_path):
    path = tmp_path / "pinned.toml"
    path.write_text(CASE.replace("expected_code = 27", "expected_code = 63\nlocks = false"))
    case = logic_bench.read_case(path)
    assert (case.expected_code, case.lock_search) == (63, None)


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
    repeat_first = [("reset mid-search", 99, 27, 2), ("reset once locked", 51, 27, 1)]
    repeat_last = [("reset mid-search", 51, 27, 1), ("reset once locked", 99, 27, 2)]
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
    assert figure_lines(done.stdout, "failures") == ["failures = 2"]


def test_runner_counts_a_coverage_miss(stand_in):
    done = stand_in("logic", LOGIC_OUTPUT, expected_code=40)
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "failures") == ["failures = 3"]


NO_LOCK_CASE = CASE.replace("expected_code = 27", "expected_code = 63\nlocks = false")
LATE_CASE = CASE.replace("expected_code = 27", "expected_code = 27\nlock_search = 2")


@pytest.mark.parametrize("output, case, failures", [
    (REPEAT_OUTPUT, LATE_CASE, 0),
    (REPEAT_OUTPUT, CASE, 1),
    (LOGIC_OUTPUT, LATE_CASE, 3),
    (NO_LOCK_OUTPUT, NO_LOCK_CASE, 0),
    (NO_LOCK_OUTPUT, CASE, 2),
    (REPEAT_OUTPUT.replace("reference code 27", "reference code 63"), NO_LOCK_CASE, 1),
    (REPEAT_OUTPUT, NO_LOCK_CASE, 2),
])
def test_runner_counts_the_lock_search(stand_in, output, case, failures):
    done = stand_in("logic", output, case=case)
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout, "failures") == [f"failures = {failures}"]


@pytest.mark.parametrize("output, iverilog_exit, vvp_exit", [
    (LOGIC_OUTPUT, 1, 0),
    (LOGIC_OUTPUT, 0, 1),
    (LOGIC_OUTPUT.replace("checks failed 2\nend of bench\n", ""), 0, 0),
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
    assert figure_lines(done.stdout, "unknown_outputs") == ["unknown_outputs = 2"]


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
    assert "case typical: reference code 27" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]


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
    assert "reset mid-search 27 in search 2, reset once locked 27 in search 1" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]
    log = (tmp_path / "typical.log").read_text()
    assert "reset mid-search: search 1 ended at code 63" in log
    assert "reset mid-search: locked at edge 99 on code 27 in search 2" in log


def test_bench_passes_a_search_that_never_locks(tmp_path):
    done = run_case(tmp_path, logic_bench.RTL, (logic_bench.CASES / "pinned_high.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "expected 63 and no lock, locked codes: none" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 0"]


def test_bench_catches_a_lock_at_code_63(tmp_path):
    done = run_slipped(tmp_path, "if (ends_low || ends_high) begin", "if (ends_low) begin",
                       (logic_bench.CASES / "pinned_high.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert "reset mid-search: trim_write" in done.stdout
    assert "reset mid-search: lock" in done.stdout
    assert "case: coverage: locked in search 1, expected no lock" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 9"]


def test_bench_fails_a_reference_too_close_to_200_ns(tmp_path):
    text = (logic_bench.CASES / "typical.toml").read_text()
    assert "DELAY = 5.0e-9" in text
    done = run_case(tmp_path, logic_bench.RTL, text.replace("DELAY = 5.0e-9", "DELAY = 3.631e-9"))
    assert done.returncode == 0, done.stderr
    assert "reference: margin" in done.stdout
    assert figure_lines(done.stdout, "failures") == ["failures = 1"]
