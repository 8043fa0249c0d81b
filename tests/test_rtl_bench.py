"""Summary reading of the logic bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "bench" / "rtl.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

BENCH_TEXT = """tb_gimtherm: started
tb_gimtherm: FAIL at 5000 ns: D = 3035, the model's cascade gives 3036
tb_gimtherm: checks 6873
tb_gimtherm: failures 2
tb_gimtherm: finished
"""
RESET_TEXT = """tb_reset: started
tb_reset: samples 430
tb_reset: unknown_outputs 3
tb_reset: failures 1
tb_reset: finished
"""


def summaries(bench_text=BENCH_TEXT, reset_text=RESET_TEXT):
    return {"tb_gimtherm": bench.parse_summary("tb_gimtherm", bench_text),
            "tb_reset": bench.parse_summary("tb_reset", reset_text)}


# known answers
def test_counts():
    assert bench.parse_summary("tb_gimtherm", BENCH_TEXT) == {"checks": 6873, "failures": 2}
    assert bench.parse_summary("tb_reset", RESET_TEXT) == {
        "samples": 430, "unknown_outputs": 3, "failures": 1}


def test_failures_add_up_from_both_testbenches():
    assert bench.figures(summaries()) == {"failures": 3, "unknown_outputs": 3}
    swapped = summaries(BENCH_TEXT.replace("failures 2", "failures 1"),
                        RESET_TEXT.replace("failures 1", "failures 2"))
    assert bench.figures(swapped) == {"failures": 3, "unknown_outputs": 3}


def test_unknown_outputs_come_from_the_reset_test():
    clean = summaries(reset_text=RESET_TEXT.replace("unknown_outputs 3", "unknown_outputs 0"))
    assert bench.figures(clean)["unknown_outputs"] == 0
    assert bench.figures(clean)["failures"] == 3


# missing or garbled output
def test_unfinished_run_fails():
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.parse_summary("tb_gimtherm", BENCH_TEXT.replace("tb_gimtherm: finished\n", ""))


def test_missing_count_fails():
    with pytest.raises(bench.BenchError, match="unknown_outputs 0 times"):
        bench.parse_summary("tb_reset", RESET_TEXT.replace("tb_reset: unknown_outputs 3\n", ""))


def test_repeated_count_fails():
    with pytest.raises(bench.BenchError, match="failures 2 times"):
        bench.parse_summary("tb_gimtherm", BENCH_TEXT + "tb_gimtherm: failures 0\n")


@pytest.mark.parametrize("value", ["x", "-1", "2.0", ""])
def test_garbled_count_fails(value):
    with pytest.raises(bench.BenchError):
        bench.parse_summary("tb_gimtherm", BENCH_TEXT.replace("failures 2", f"failures {value}"))


def test_other_testbench_lines_do_not_count():
    with pytest.raises(bench.BenchError):
        bench.parse_summary("tb_reset", BENCH_TEXT)


def test_empty_runs_fail():
    with pytest.raises(bench.BenchError, match="no check"):
        bench.figures(summaries(BENCH_TEXT.replace("checks 6873", "checks 0")))
    with pytest.raises(bench.BenchError, match="sampled no output"):
        bench.figures(summaries(reset_text=RESET_TEXT.replace("samples 430", "samples 0")))
