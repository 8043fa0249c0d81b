# Conversion bench tests, without ngspice

import array
import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("conversion_bench", HERE.parent / "bench" / "conversion.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_nominal_header_drops_every_mismatch_section():
    header = (HERE / "cases" / "header_mismatch.spice").read_text()
    nominal = bench.nominal_header(header)
    assert "_mismatch" not in nominal
    assert "cornerMOShv.lib mos_tt\n" in nominal
    assert "cornerHBT.lib hbt_typ\n" in nominal
    assert "cornerDIO.lib dio_tt\n" in nominal
    assert ".option seed=3" in nominal
    assert bench.nominal_header(nominal) == nominal


def test_nodesets_take_plain_node_voltages_only():
    names = ["v(xdut.vx)", "v(xdut.xcore.q1#emitter)", "i(vdda)", "v(vcm)"]
    lines = bench.nodesets(names, [0.41, 0.2, -1e-4, 1.65])
    assert lines == [".nodeset v(xdut.vx)=0.41", ".nodeset v(vcm)=1.65"]


@pytest.mark.parametrize("value", [float("nan"), 1e6])
def test_nodesets_refuse_a_broken_operating_point(value):
    with pytest.raises(bench.BenchError):
        bench.nodesets(["v(a)"], [value])
    with pytest.raises(bench.BenchError):
        bench.nodesets(["i(vdda)"], [0.0])


def test_operating_point_failure_words():
    assert bench.operating_point_failed("Warning: source stepping failed\n")
    assert bench.operating_point_failed("Note: Transient op started\n")
    assert not bench.operating_point_failed("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")


def test_statistics_read_rusage_lines():
    log = "Transient timepoints = 108\nAccepted timepoints = 100\nRejected timepoints = 8\n"
    assert bench.statistics(log) == {"accepted_points": 100, "rejected_points": 8}
    with pytest.raises(bench.BenchError):
        bench.statistics("Transient timepoints = 108\n")


def write_raw(path, names, values, marker="Binary:\n"):
    header = ["Title: test", "Plotname: Operating Point", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\n" + marker).encode() + array.array("d", values).tobytes())


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["v(a)", "v(b)"], [1.5, -2.5])
    names, rows = bench.read_raw(path)
    assert names == ["v(a)", "v(b)"]
    assert [list(row) for row in rows] == [[1.5, -2.5]]


def test_read_raw_refuses_garbled_cut_and_missing(tmp_path):
    path = tmp_path / "b.raw"
    write_raw(path, ["v(a)", "v(b)"], [1.5, -2.5], marker="Values:\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)
    write_raw(path, ["v(a)", "v(b)"], [1.5])
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "none.raw")


def test_environment_refuses_a_missing_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_run_source_rises_after_the_third_clock_edge():
    line = bench.run_source(1.2)
    assert line.startswith("Vrun run_source 0 dc 0 pwl(0 0 2.003e-06 0 2.004e-06 1.2 ")
    assert line.endswith("0.000130004 0)")


def test_transient_operating_point_passes_only_when_it_finished():
    finished = "Note: Transient op started\nNote: Transient op finished successfully\n"
    failed = "Note: Transient op started\nError: Transient op failed, timestep too small\n"
    assert not bench.operating_point_failed(bench.without_powered_off_start(finished))
    assert bench.operating_point_failed(bench.without_powered_off_start(failed))
    assert bench.without_powered_off_start("plain log\n") == "plain log\n"


def write_start(folder, clk_start):
    (folder / "conversion.dat").write_text(
        f" time v(clk) v(run) v(bit_out) i(vdda)\n 0 {clk_start} 0 0 -1e-3\n 1e-9 0 0 0 0\n")
    (folder / "loop.dat").write_text(" time v(xdut.xmodulator.v1) v(vcm)\n 0 0.01 0.0\n 1e-9 0 0\n")


def test_powered_off_start_holds_every_node_near_zero(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    write_start(tmp_path, 0.02)
    bench.check_powered_off_start(env)
    write_start(tmp_path, 0.2)
    with pytest.raises(bench.BenchError):
        bench.check_powered_off_start(env)
    write_start(tmp_path, -0.2)
    with pytest.raises(bench.BenchError):
        bench.check_powered_off_start(env)
    (tmp_path / "loop.dat").unlink()
    with pytest.raises(bench.BenchError):
        bench.check_powered_off_start(env)


# clock shift of make shifts
def test_clock_shift_reads_nanoseconds():
    assert bench.clock_shift("0.25") == pytest.approx(0.25)
    assert bench.clock_shift("0") == 0


@pytest.mark.parametrize("text", ["", "quarter", "-0.25", "500"])
def test_clock_shift_refuses_a_garbled_or_far_value(text):
    with pytest.raises(bench.BenchError):
        bench.clock_shift(text)


def test_cosim_time_reversal_fails_the_run():
    bench.check_cosim_time("Circuit: x\nReducing trtol to 1 for xspice 'A' devices\nDoing analysis\n")
    log = "ok\nError: time reversal (3.1002048e-05->3.100112151e-05) in Icarus Shim VPI!\nmore\n"
    with pytest.raises(bench.BenchError, match="1 times"):
        bench.check_cosim_time(log)
