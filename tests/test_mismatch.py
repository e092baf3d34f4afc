# Tests of the mismatch record's reductions
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch  # noqa: E402

GOOD = {"flag_ns": 203.1, "flag_first_ns": 202.0, "flag_second_ns": 203.1, "short_flags": 0, "short_peak_mv": 301,
        "lock_cycles": 50.3, "trim_code": 41, "biasc_step_mv": 9.5}


def write_log(path, figures):
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


def test_figures_read_every_name(tmp_path):
    row = mismatch.figures(write_log(tmp_path / "post.log", GOOD))
    assert row["flag_ns"] == pytest.approx(203.1)
    assert row["trim_code"] == 41


@pytest.mark.parametrize("broken", ["missing", "garbled", "absent", "nan"])
def test_figures_of_a_failed_run_are_none(tmp_path, broken):
    figures = dict(GOOD)
    if broken == "missing":
        del figures["lock_cycles"]
    elif broken == "garbled":
        figures["lock_cycles"] = "nan?"
    elif broken == "nan":
        figures["flag_ns"] = "nan"
    log = tmp_path / "post.log"
    if broken != "absent":
        write_log(log, figures)
    assert mismatch.figures(log) is None


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 6.0], [6.0, 3.0, 2.0, 1.0]])
def test_summary_of_known_values(values):
    least, greatest, mean, sigma = mismatch.summary(values)
    assert (least, greatest, mean) == (1.0, 6.0, 3.0)
    assert sigma == pytest.approx((14 / 3) ** 0.5)


@pytest.mark.parametrize("flag, expected", [(203.0, []), (191.0, ["flag_ns"]), (209.0, ["flag_ns"])])
def test_misses_on_either_side(flag, expected):
    assert mismatch.misses(dict(GOOD, flag_ns=flag)) == expected


def test_misses_counts_and_lock():
    assert mismatch.misses(dict(GOOD, short_flags=1, lock_cycles=200)) == ["short_flags", "lock_cycles"]


def test_misses_against_other_limits():
    assert mismatch.misses(dict(GOOD, flag_first_ns=191.0), {"flag_first_ns": (192, 208), "flag_ns": (None, 205)}) == [
        "flag_first_ns"]
