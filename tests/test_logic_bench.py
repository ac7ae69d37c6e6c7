"""Figures of the search logic bench"""

import importlib.util
import shutil
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_run", TESTS / "logic" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_count_read_from_a_passing_bench():
    assert run.result((CASES / "bench_passing.log").read_text(), "failures") == 0


def test_count_read_from_a_failing_bench():
    assert run.result((CASES / "bench_two_misses.log").read_text(), "failures") == 2


def test_bench_without_result_fails():
    with pytest.raises(run.BenchError):
        run.result((CASES / "bench_hung.log").read_text(), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(run.BenchError):
        run.result("unknown_outputs = 0\n", "failures")


@pytest.mark.parametrize("text", ["failures = x\n", "failures = -1\n", "failures = 1.5\n", "failures =\n",
                                  "failures = 0\nfailures = 0\n"])
def test_garbled_or_repeated_result_fails(text):
    with pytest.raises(run.BenchError):
        run.result(text, "failures")


def test_figure_lines_are_not_passed_through():
    assert run.figure_line("failures = 3", ["failures"])
    assert not run.figure_line("checks: 93", ["failures"])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module cap_search (input logic clk\nendmodule\n")
    monkeypatch.setattr(run, "RTL", broken)
    with pytest.raises(run.BenchError, match="did not compile"):
        run.simulate("cap_search_reset_tb", "unknown_outputs", tmp_path)
