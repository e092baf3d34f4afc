#!/usr/bin/env python3
"""Icarus benches of the calibration logic"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
ICARUS_FLAGS = ("-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1")
MODEL = ROOT / "model" / "timer_core.sv"
OFF_COMPARATOR = ROOT / "benches" / "off_comparator.sv"
RTL = ROOT / "rtl" / "calibration.sv"
NETLIST = ROOT / "build" / "logic" / "calibration.v"
LOGIC_BENCH = ROOT / "benches" / "calibration_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic"
NEAR_CODES = 2
LAST_CODE = 63
END_CODES = (0, LAST_CODE)
PARAMETER_NAME = re.compile(r"[A-Z][A-Z0-9_]*")


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    expected_code: int
    expected_off_code: int
    parameters: dict
    off_parameters: dict = field(default_factory=dict)
    lock_search: int | None = 1


@dataclass
class LogicResult:
    reference_code: int
    off_reference_code: int
    failures: list = field(default_factory=list)
    locks: list = field(default_factory=list)
    searches: list = field(default_factory=list)


@dataclass
class ResetResult:
    lock: tuple
    unknown: list = field(default_factory=list)


# Cases

def read_code(path, data, key):
    code = data.get(key)
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= LAST_CODE:
        raise BenchError(f"{path}: {key} must be a code from 0 to {LAST_CODE}")
    return code


def read_parameters(path, data, key, required):
    parameters = data.get(key, None if required else {})
    if not isinstance(parameters, dict) or (required and not parameters):
        raise BenchError(f"{path}: no [{key}] table")
    for name, value in parameters.items():
        if not PARAMETER_NAME.fullmatch(name):
            raise BenchError(f"{path}: {name} is not a model parameter name")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BenchError(f"{path}: {name} must be a finite number")
    return parameters


def read_case(path):
    """A case; lock_search is the search of the bench's first lock, or None for a case that never locks.

    [parameters] go to the model, and the optional [off_parameters] to the off comparator's stand-in.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    extra = set(data) - {"expected_code", "expected_off_code", "locks", "lock_search", "parameters", "off_parameters"}
    if extra:
        raise BenchError(f"{path}: unknown keys {', '.join(sorted(extra))}")
    expected = read_code(path, data, "expected_code")
    expected_off = read_code(path, data, "expected_off_code")

    # Check whether the case locks, and in which search
    # Either code at 0 or 63 repeats both searches, so such a case never locks.
    locks = data.get("locks", True)
    if not isinstance(locks, bool):
        raise BenchError(f"{path}: locks must be true or false")
    at_end = expected in END_CODES or expected_off in END_CODES
    if locks and at_end:
        raise BenchError(f"{path}: a case made for code {expected} and off code {expected_off} never locks, "
                         "so it needs locks = false")
    if not locks and not at_end:
        raise BenchError(f"{path}: locks = false needs expected_code or expected_off_code 0 or {LAST_CODE}")
    lock_search = None
    if locks:
        lock_search = data.get("lock_search", 1)
        if not isinstance(lock_search, int) or isinstance(lock_search, bool) or lock_search < 1:
            raise BenchError(f"{path}: lock_search must be a search number from 1")
    elif "lock_search" in data:
        raise BenchError(f"{path}: a case that never locks has no lock_search")
    parameters = read_parameters(path, data, "parameters", required=True)
    off_parameters = read_parameters(path, data, "off_parameters", required=False)
    return Case(path.stem, expected, expected_off, parameters, off_parameters, lock_search)


def parameter_define(parameters, macro="CASE_PARAMS"):
    """The Icarus define that overrides a model's parameters in the bench."""
    overrides = ", ".join(f".{name}({float(value)!r})" for name, value in parameters.items())
    return f"-D{macro}=#({overrides})"


def case_defines(case):
    defines = [parameter_define(case.parameters)]
    if case.off_parameters:
        defines.append(parameter_define(case.off_parameters, "OFF_CASE_PARAMS"))
    return defines


def coverage_miss(reference_code, expected_code):
    """A message when the reference code is not near the code that the case was made for, else None.

    A case made for code 0 or 63 needs that code exactly, since the logic then never locks.
    """
    if expected_code in END_CODES:
        if reference_code == expected_code:
            return None
        return f"reference code {reference_code}, expected {expected_code}"
    if abs(reference_code - expected_code) <= NEAR_CODES:
        return None
    return f"reference code {reference_code}, expected near {expected_code}"


def search_miss(locks, lock_search):
    """A message when the bench's first lock did not come in the search that the case was made for, else None."""
    first = locks[0][4] if locks else None
    if first == lock_search:
        return None
    if lock_search is None:
        return f"locked in search {first}, expected no lock"
    if first is None:
        return f"no lock, expected one in search {lock_search}"
    return f"first lock in search {first}, expected in search {lock_search}"


# Bench output

LOGIC_LINES = {
    "reference": re.compile(r"reference code (\d+), timeout (never|\d+\.\d+ ns)"),
    "off_reference": re.compile(r"off reference code (\d+), off time (never|\d+\.\d+ ns)"),
    "fail": re.compile(r"FAIL (.+?): (\w+): (.+)"),
    "search": re.compile(r"(.+): search (\d+) ended at code (\d+) and off code (\d+)"),
    "lock": re.compile(r"(.+): locked at edge (\d+) on code (\d+) and off code (\d+) in search (\d+)"),
    "no_lock": re.compile(r"(.+): no lock"),
    "count": re.compile(r"checks failed (\d+)"),
    "end": re.compile(r"end of bench"),
}

RESET_LINES = {
    "unknown": re.compile(r"unknown (start|busy|done|off_short|(?:off_)?trim\[[0-5]\]) (.+): ([xz])"),
    "comp": re.compile(r"unknown (comp|offcomp) (.+): (.)"),
    "lock": re.compile(r"locked at edge (\d+) on code (\d+) and off code (\d+)"),
    "no_lock": re.compile(r"no lock by edge (\d+)"),
    "count": re.compile(r"outputs unknown (\d+)"),
    "end": re.compile(r"end of bench"),
}


def classify(text, patterns):
    """(kind, match) for each line of a bench's output; any other line is an error."""
    found, ended = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise BenchError(f"line {number} after the end of the bench: {line[:80]!r}")
        for kind, pattern in patterns.items():
            if match := pattern.fullmatch(line):
                found.append((kind, match))
                ended = kind == "end"
                break
        else:
            raise BenchError(f"line {number} not understood: {line[:80]!r}")
    if not ended:
        raise BenchError("the bench never reached its end")
    return found


def parse_logic(text):
    """Reference codes, failures, locks (phase, edge, code, off code, search) and ended searches
    (phase, search, code, off code)."""
    references, count, failures, locks, searches = {}, None, [], [], []
    ended = {}
    for kind, match in classify(text, LOGIC_LINES):
        if kind in ("reference", "off_reference"):
            if kind in references:
                raise BenchError(f"two {kind.replace('_', ' ')} codes")
            references[kind] = int(match[1])
        elif kind == "fail":
            failures.append(f"{match[1]}: {match[2]}: {match[3]}")
        elif kind == "search":
            phase, search, code, off_code = match[1], int(match[2]), int(match[3]), int(match[4])
            if search != ended.get(phase, 0) + 1:
                raise BenchError(f"{phase}: search {search} ended out of order")
            if code > LAST_CODE or off_code > LAST_CODE:
                raise BenchError(f"{phase}: search {search} ended at codes {code} and {off_code}, not both trim codes")
            ended[phase] = search
            searches.append((phase, search, code, off_code))
        elif kind == "lock":
            phase, search = match[1], int(match[5])
            if search != ended.get(phase, 0):
                raise BenchError(f"{phase}: locked in search {search} after {ended.get(phase, 0)} searches ended")
            locks.append((phase, int(match[2]), int(match[3]), int(match[4]), search))
        elif kind == "count":
            count = int(match[1])
    for kind in ("reference", "off_reference"):
        if not 0 <= references.get(kind, -1) <= LAST_CODE:
            raise BenchError(f"no {kind.replace('_', ' ')} code from 0 to 63")
    if count is None:
        raise BenchError("no count of failed checks")
    if count != len(failures) or len(set(failures)) != len(failures):
        raise BenchError(f"the bench counted {count} failed checks but listed {len(failures)}")
    return LogicResult(references["reference"], references["off_reference"], failures, locks, searches)


def parse_reset(text):
    """Unknown outputs and the lock (edge, code, off code), or None for no lock, which is an error unless an
    output was unknown."""
    unknown, count, lock, no_lock = [], None, None, None
    for kind, match in classify(text, RESET_LINES):
        if kind == "unknown":
            if match[1] in (name for name, _ in unknown):
                raise BenchError(f"{match[1]} listed twice")
            unknown.append((match[1], match[2]))
        elif kind == "comp":
            raise BenchError(f"the model's {match[1]} is unknown {match[2]}, so the logic's outputs can't be judged")
        elif kind == "lock":
            lock = (int(match[1]), int(match[2]), int(match[3]))
        elif kind == "no_lock":
            no_lock = int(match[1])
        elif kind == "count":
            count = int(match[1])
    if count is None or count != len(unknown):
        raise BenchError(f"the bench counted {count} unknown outputs but listed {len(unknown)}")
    if (lock is None) == (no_lock is None):
        raise BenchError("the bench reported neither a lock nor its absence, or both")
    if lock is None and not unknown:
        raise BenchError(f"no lock by edge {no_lock}, so the outputs after lock were not checked")
    return ResetResult(lock, unknown)


# Icarus

def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    paths = [folder / name for name in KIT_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing kit models: {', '.join(missing)}")
    return paths


def simulate(sources, work, name, options=()):
    """Compile and run one bench with Icarus; returns its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")

    # Compile
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", *ICARUS_FLAGS, *options, "-o", str(image), *map(str, sources)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name} (exit {compiled.returncode}): {compiled.stdout.strip()[:400]}")

    # Run, then drop the image, which holds the whole compiled kit library
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    finally:
        image.unlink(missing_ok=True)
    (work / f"{name}.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {ran.returncode}): {ran.stdout.strip()[-400:]}")
    return ran.stdout


def work_folder(bench):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench" / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Benches

def run_logic(rtl, cases_folder):
    work = work_folder("logic")
    paths = sorted(Path(cases_folder).glob("*.toml"))
    if not paths:
        raise BenchError(f"no cases in {cases_folder}")
    cases = [read_case(path) for path in paths]
    models = kit_models()

    total = 0
    for case in cases:
        print(f"running case {case.name}", flush=True)
        text = simulate([*models, MODEL, OFF_COMPARATOR, rtl, LOGIC_BENCH], work, case.name, case_defines(case))
        result = parse_logic(text)
        failures = list(result.failures)
        if miss := coverage_miss(result.reference_code, case.expected_code):
            failures.append(f"case: coverage: {miss}")
        if miss := coverage_miss(result.off_reference_code, case.expected_off_code):
            failures.append(f"case: off_coverage: off {miss}")
        if miss := search_miss(result.locks, case.lock_search):
            failures.append(f"case: coverage: {miss}")
        for failure in failures:
            print(f"  FAIL {case.name}, {failure}")
        locks = ", ".join(f"{phase} {code} and off {off_code} in search {search}"
                          for phase, _, code, off_code, search in result.locks) or "none"
        if case.lock_search:
            expected = f"near {case.expected_code} and off near {case.expected_off_code}"
        else:
            expected = f"{case.expected_code} and off {case.expected_off_code}, no lock"
        print(f"case {case.name}: reference code {result.reference_code}, off reference code "
              f"{result.off_reference_code}, expected {expected}, locked codes: {locks}, "
              f"{len(failures)} failed checks", flush=True)
        total += len(failures)

    print(f"{len(cases)} cases run")
    print(f"failures = {total}")


def run_reset(netlist, make):
    work = work_folder("reset")
    if make:
        print("bringing the synthesised logic up to date (make -s logic)", flush=True)
        made = subprocess.run(["make", "-s", "logic"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (work / "make.log").write_text(made.stdout)
        if made.returncode != 0:
            raise BenchError(f"make logic failed (exit {made.returncode}): {made.stdout.strip()[-400:]}")

    print(f"running the reset test on {netlist}", flush=True)
    result = parse_reset(simulate([*kit_models(), MODEL, OFF_COMPARATOR, netlist, RESET_BENCH], work, "reset"))
    for name, moment in result.unknown:
        print(f"  unknown output {name} {moment}")
    if result.lock:
        print(f"locked at edge {result.lock[0]} on code {result.lock[1]} and off code {result.lock[2]}")
    else:
        print("no lock, so the outputs after lock were not checked")
    print(f"unknown_outputs = {len(result.unknown)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)
    logic = benches.add_parser("logic", help="self-checking bench of the RTL around the model")
    logic.add_argument("--rtl", type=Path, default=RTL)
    logic.add_argument("--cases", type=Path, default=CASES)
    reset = benches.add_parser("reset", help="reset test of the synthesised netlist")
    reset.add_argument("--netlist", type=Path, default=NETLIST)
    reset.add_argument("--no-make", dest="make", action="store_false", help="use the netlist as it is")
    options = parser.parse_args(arguments)

    try:
        if options.bench == "logic":
            run_logic(options.rtl.resolve(), options.cases)
        else:
            run_reset(options.netlist.resolve(), options.make)
    except BenchError as error:
        print(f"{options.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
