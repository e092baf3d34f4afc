"""signoff/code_spread.toml and signoff/powerup.toml run outside CI. They copy the specification's corners
and the watchdog's library, since they can't include the locked file without its rows. These tests keep
the copies equal to their sources."""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OUTSIDE_CI = ["code_spread.toml", "powerup.toml"]


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


@pytest.mark.parametrize("name", OUTSIDE_CI)
def test_corners_are_the_specifications(name):
    assert load(name)["corner"] == load("watchdog.limits.toml")["corner"]


@pytest.mark.parametrize("name", OUTSIDE_CI)
def test_library_is_the_watchdogs(name):
    assert load(name)["library"] == load("watchdog.toml")["library"]


def test_code_spread_supply_bench_is_the_watchdogs():
    spread = [bench for bench in load("code_spread.toml")["bench"] if bench["name"] == "supply"]
    watchdog = [bench for bench in load("watchdog.toml")["bench"] if bench["name"] == "supply"]
    assert len(spread) == 1 and spread == watchdog


def test_powerup_runs_only_outside_ci():
    assert "powerup" not in [bench["name"] for bench in load("watchdog.toml")["bench"]]
    assert [row["figure"].split(".")[0] for row in load("powerup.toml")["spec"]] == ["powerup", "powerup"]
