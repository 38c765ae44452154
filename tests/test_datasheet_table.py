"""Tests of the datasheet's results table."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    low_limit, high_limit, window = {"min": 20}, {"max": 100}, {"min": 12, "max": 20}
    assert datasheet_table.worst(low_limit, [25.1, 28.1][::order]) == 25.1
    assert datasheet_table.worst(high_limit, [33.7, 30.4][::order]) == 33.7
    # in a window the figure nearest either edge is the worst
    assert datasheet_table.worst(window, [16.8, 18.07][::order]) == 18.07
    assert datasheet_table.worst(window, [12.5, 18.07][::order]) == 12.5


def test_values_by_corner():
    found = datasheet_table.values(CASES / "datasheet_run")
    assert found["psrr"] == {"tt": [25.9, 28.1], "ss_cold": [25.1]}
    assert found["vout_low"] == {"tt": [1.1758, 1.2058]}


def test_statuses_drop_the_netlist_wording():
    found = datasheet_table.statuses(CASES / "datasheet_run")
    assert found == {"PSRR at 100 kHz": "met", "Output, lowest": "missed"}


def test_garbled_value_fails():
    with pytest.raises(datasheet_table.TableError, match="unreadable"):
        datasheet_table.values(CASES / "datasheet_garbled")


def test_missing_run_fails():
    with pytest.raises(datasheet_table.TableError, match="missing"):
        datasheet_table.values(CASES / "no_such_run")
    with pytest.raises(datasheet_table.TableError, match="missing"):
        datasheet_table.statuses(CASES / "datasheet_garbled")
