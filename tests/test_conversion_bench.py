# Tests of the segment logic of the conversion bench (bench/conversion.py), without ngspice

import array
import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("conversion_bench", HERE.parent / "bench" / "conversion.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_clock_delay_finds_the_next_edge():
    assert bench.clock_delay(0.0) == 0.0
    assert bench.clock_delay(36.93e-6) == pytest.approx(70e-9, abs=1e-15)
    assert bench.clock_delay(5.0e-6) == pytest.approx(0.0, abs=1e-15)


def test_run_source_holds_the_level_at_the_restart():
    low = bench.run_source(1.95e-6, 1.2)
    assert low.startswith("Vrun run_source 0 dc 0 pwl(0 0 ")
    assert "5.3e-08 0" in low  # the rise, 53 ns after the restart
    high = bench.run_source(40.93e-6, 1.2)
    assert high.startswith("Vrun run_source 0 dc 1.2 pwl(0 1.2 ")
    assert "8.9073e-05 1.2" in high  # the fall at 130.003 us, shifted by 40.93 us


def rows(times):
    return [array.array("d", [t, 0.0]) for t in times]


def test_restart_point_takes_the_last_quiet_row_before_the_stop():
    record = rows([34.91e-6, 34.95e-6, 35.2e-6, 35.92e-6, 35.96e-6, 35.99e-6, 36.0e-6])
    point = bench.restart_point(["time", "v(x)"], record, 0.0, 36.0e-6)
    assert point[0] == pytest.approx(35.92e-6)  # 35.96 lies within the margin of the stop
    # a stop early in a cycle falls back to the quiet part of the cycle before
    point = bench.restart_point(["time", "v(x)"], record[:3], 0.0, 35.2e-6)
    assert point[0] == pytest.approx(34.95e-6)


def test_restart_point_needs_progress():
    record = rows([10.93e-6, 10.95e-6, 11.01e-6])
    assert bench.restart_point(["time", "v(x)"], record, 10.93e-6, 11.01e-6) is None


def test_interpolate_between_points_and_outside():
    points = [(0.0, 0.0), (1.0, 2.0), (3.0, -2.0)]
    assert bench.interpolate(points, 0.5) == pytest.approx(1.0)
    assert bench.interpolate(points, 2.0) == pytest.approx(0.0)
    assert bench.interpolate(points, 3.5) is None


def write_raw(path, names, values, garble=False):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(values) // len(names)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    marker = "Binary:\n" if not garble else "Values:\n"
    path.write_bytes(("\n".join(header) + "\n" + marker).encode() + array.array("d", values).tobytes())


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [0.0, 1.5, 1e-9, -2.5])
    names, record = bench.read_raw(path)
    assert names == ["time", "v(a)"]
    assert [list(row) for row in record] == [[0.0, 1.5], [1e-9, -2.5]]


def test_read_raw_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(a)"], [0.0, 1.5], garble=True)
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "none.raw")


def test_environment_refuses_a_missing_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
