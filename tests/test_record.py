# Tests of the recorded sign-off's reductions
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import record  # noqa: E402


@pytest.mark.parametrize("output, expected", [
    ("PASS  spec\nSIGNOFF PASS code_spread: 3 passed\n", "SIGNOFF PASS code_spread: 3 passed"),
    ("FAIL  spec\nSIGNOFF OPEN code_spread: all that failed is pending\n", "SIGNOFF OPEN code_spread: all that failed is pending"),
    ("SIGNOFF FAIL code_spread: spec\n", "SIGNOFF FAIL code_spread: spec"),
])
def test_verdict_is_the_last_line(output, expected):
    assert record.verdict(output) == expected


@pytest.mark.parametrize("output", ["", "PASS  spec\n", "SIGNOFF PASS code_spread\nTraceback (most recent call last)\n",
                                    "SIGNOFF ERROR code_spread: no such file\n", "SIGNOFF PARTIAL code_spread: lock\n"])
def test_verdict_of_a_broken_run_is_none(output):
    assert record.verdict(output) is None


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the calibrated code | at most 2 | 1.2344 | codes | ss_cold, sigma of 20 samples | 1.2344 | 1.2344 | met on the schematic |
"""


def write_run(folder, table=TABLE, view="* timer_core, extracted by Magic\n"):
    run = folder / "spec" / "supply" / "ss_cold_sample_1"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench supply\n" + view)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    return folder


def test_figures_table_names_the_view_and_keeps_the_figures(tmp_path):
    lines = record.figures_table(write_run(tmp_path))
    assert "timer_core, extracted by Magic" in lines[0]
    assert any("1.2344" in line for line in lines)


@pytest.mark.parametrize("broken", ["no table", "empty table", "no view"])
def test_figures_table_of_a_broken_run_is_none(tmp_path, broken):
    table = {"no table": None, "empty table": "nothing here\n"}.get(broken, TABLE)
    view = "" if broken == "no view" else "* timer_core, extracted by Magic\n"
    assert record.figures_table(write_run(tmp_path, table, view)) is None
