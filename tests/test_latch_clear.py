# Latch-clear measurement tests

from pathlib import Path

import pytest

from measure import latch_clear
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"
VDDA = 3.3
VDDD = 1.2
STEP = 1e-9
STOP = 12.5e-6


def level(high, moment, edges):
    """A logic level that is high between each pair of edges, with 1 ns ramps."""
    value = 0.0
    for start, stop in edges:
        rise = min(1.0, max(0.0, (moment - start) / STEP))
        fall = min(1.0, max(0.0, (moment - stop) / STEP))
        value += rise - fall
    return high * value


def record(bit_edges, run_edges=((2.003e-6, 7.003e-6), (10.003e-6, 20e-6))):
    """Clock on whole microseconds, strobes 5 ns after the edges that end a cycle with run held."""
    clock_edges = [(k * 1e-6, k * 1e-6 + 0.5e-6) for k in range(1, 13)]
    strobe_edges = [(k * 1e-6 + 5e-9, k * 1e-6 + 20e-9) for k in (3, 4, 5, 6, 7, 11, 12)]
    columns = {name: [] for name in ("time", "v(vdda)", "v(vddd)", "v(clk)", "v(run)", "v(strobe)", "v(bit_out)")}
    for index in range(int(STOP / STEP) + 1):
        moment = index * STEP
        columns["time"].append(moment)
        columns["v(vdda)"].append(VDDA)
        columns["v(vddd)"].append(VDDD)
        columns["v(clk)"].append(level(VDDD, moment, clock_edges))
        columns["v(run)"].append(level(VDDD, moment, run_edges))
        columns["v(strobe)"].append(level(VDDA, moment, strobe_edges))
        columns["v(bit_out)"].append(level(VDDD, moment, bit_edges))
    return columns


def test_cleared_latch_gives_no_first_ones():
    print("latch_clear: bit set by the first strobe, cleared as run falls")
    figures = latch_clear.figures(record([(3.01e-6, 7.01e-6)]))
    assert figures["first_ones"] == 0
    assert figures["cycles_sampled"] == 2
    assert figures["bit_held_v"] == pytest.approx(VDDD)
    assert figures["bit_before_rerun_v"] == pytest.approx(0.0)
    assert figures["strobes_first_run"] == 4


def test_kept_bit_counts_each_cycle_before_the_first_strobe():
    print("latch_clear: bit left at 1 until the first strobe of the next run")
    figures = latch_clear.figures(record([(3.01e-6, 11.01e-6)]))
    assert figures["first_ones"] == 2
    assert figures["bit_before_rerun_v"] == pytest.approx(VDDD)


def test_bit_set_after_run_rises_counts_once():
    print("latch_clear: bit rising between run and the next clock edge")
    figures = latch_clear.figures(record([(3.01e-6, 7.01e-6), (10.5e-6, 11.01e-6)]))
    assert figures["first_ones"] == 1
    assert figures["bit_before_rerun_v"] == pytest.approx(0.0)


def test_latch_that_never_held_one_fails():
    print("latch_clear: no decision of 1 before run fell")
    with pytest.raises(MeasureError):
        latch_clear.figures(record([]))


def test_run_that_never_rises_again_fails():
    print("latch_clear: run rises once only")
    with pytest.raises(MeasureError):
        latch_clear.figures(record([(3.01e-6, 7.01e-6)], run_edges=((2.003e-6, 7.003e-6),)))


def test_missing_vector_fails():
    print("latch_clear: record without the bit")
    columns = record([(3.01e-6, 7.01e-6)])
    del columns["v(bit_out)"]
    with pytest.raises(MeasureError):
        latch_clear.figures(columns)


def test_garbled_record_fails():
    print("latch_clear: garbled wrdata file")
    with pytest.raises(MeasureError):
        read_table(CASES / "latch_clear_garbled.dat")


def test_missing_record_fails(tmp_path, monkeypatch):
    print("latch_clear: run folder without a record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert latch_clear.main() == 1
