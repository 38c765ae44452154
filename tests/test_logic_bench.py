"""Result lines of the trim logic bench."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parent.parent / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_result_line_is_read():
    print("reading a count among progress lines")
    text = "rst_n 1, trim  3: tap_sel 0000000100001000\n48 checks\nfailures = 7\n$finish called at 320000 (1ps)\n"
    assert logic_bench.parse_result(text, "failures") == 7
    assert logic_bench.parse_checks(text) == 48


def test_missing_result_fails():
    print("checking a run that stops before its result line")
    with pytest.raises(logic_bench.BenchError, match="found 0"):
        logic_bench.parse_result("rst_n 1, trim  3: tap_sel 0000000100001000\n", "failures")
    with pytest.raises(logic_bench.BenchError, match="found 0"):
        logic_bench.parse_checks("failures = 0\n")


def test_garbled_or_repeated_result_fails():
    print("checking unknown, negative and repeated counts")
    for line in ("failures = x", "failures = -1", "failures = 0 of 48", "failures ="):
        with pytest.raises(logic_bench.BenchError, match="can't parse"):
            logic_bench.parse_result(line + "\n", "failures")
    with pytest.raises(logic_bench.BenchError, match="found 2"):
        logic_bench.parse_result("failures = 0\nfailures = 0\n", "failures")


def test_other_names_are_ignored():
    print("checking that a longer name is not taken for the result")
    assert logic_bench.parse_result("reset_unknowns = 3\nunknowns = 1\n", "reset_unknowns") == 3
