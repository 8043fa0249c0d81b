# Measurement code tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import conversion, reference
from measure.waveform import MeasureError, average, crossings, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e-6
VDDD = 1.2


# source figures and density

def test_source_vbe_at_trip_point():
    assert reference.source_vbe_mv(140) == pytest.approx(542.24, abs=0.01)


def test_source_vbe_at_room_and_cold():
    assert reference.source_vbe_mv(27) == pytest.approx(714.0, abs=0.01)
    assert reference.source_vbe_mv(-20) == pytest.approx(785.44, abs=0.01)


def test_density_at_crossing():
    vbe = reference.source_vbe_mv(140) / 1000
    assert reference.density(vbe, vbe) == pytest.approx(0.5, abs=1e-12)


def test_density_of_ratio_in_both_orders():
    assert reference.density(0.3, 0.7) == pytest.approx(0.3, abs=1e-12)
    assert reference.density(0.7, 0.3) == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("vx, vbe", [(None, 0.7), (0.3, "0.7"), (-0.3, 0.7), (0.3, float("nan")), (0.3, 0.0)])
def test_density_refuses_bad_inputs(vx, vbe):
    with pytest.raises(ValueError):
        reference.density(vx, vbe)


# decimation

def test_counter_cascade_weights():
    ones_first = [1] + [0] * 127
    ones_last = [0] * 127 + [1]
    assert conversion.counter_cascade(ones_first) == 128
    assert conversion.counter_cascade(ones_last) == 1
    assert conversion.counter_cascade([1] * 128) == conversion.full_scale() == 8256
    assert conversion.counter_cascade([0] * 128) == 0


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0, None], ["1", 0]])
def test_counter_cascade_refuses_bad_bits(bits):
    with pytest.raises(MeasureError):
        conversion.counter_cascade(bits)


def test_density_error_is_relative_to_the_ratio():
    assert conversion.density_error_pct(0.3, 0.6) == pytest.approx(50.0)
    assert conversion.density_error_pct(0.6, 0.3) == pytest.approx(100.0)
    assert conversion.density_error_pct(0.499, 0.5) == pytest.approx(0.2)


def test_density_error_refuses_a_ratio_outside_zero_to_one():
    with pytest.raises(MeasureError):
        conversion.density_error_pct(0.5, 1.5)


# waveform helpers

def test_crossings_tell_rising_from_falling():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0, 2], [1, 3], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        value_at([0, 2], [1, 3], 2.5)


def test_average_of_a_ramp_with_interpolated_window():
    time = [0, 1, 2, 3, 4]
    values = [0, 10, 20, 30, 40]
    assert average(time, values, 0.5, 3.5) == pytest.approx(20.0)
    assert average(time, values, 0, 1) == pytest.approx(5.0)


def test_average_refuses_reversed_window():
    with pytest.raises(MeasureError):
        average([0, 1, 2], [1, 1, 1], 1.5, 0.5)


# bench waveforms

def ideal_bits(vx, vbe, cycles=128, k=1.5):
    """Bits of an ideal second-order loop with a1 = a2 = 0.5."""
    v1 = v2 = 0.0
    bit, bits = 0, []
    for _ in range(cycles):
        bits.append(bit)
        v1, v2 = v1 + 0.5 * (vx * (1 - bit) - vbe * bit), v2 + 0.5 * v1
        bit = 1 if v2 + k * v1 > 0 else 0
    return bits


def bench_record(bits, wake=3, extra_before=0.0, run_delay=3e-9):
    """Clock, run and bit as the conversion deck records them, with 2 ns edges."""
    edge = 2e-9
    time, clk, run, bit = [], [], [], []
    run_start = wake * PERIOD + run_delay
    total = wake + len(bits) + 1
    held = [0] * wake + bits + [bits[-1]]
    for cycle in range(total):
        start = cycle * PERIOD
        level = held[cycle] * VDDD
        before = held[cycle - 1] * VDDD if cycle else 0.0
        # bit changes in the gap after the rising edge, well before the falling one
        for moment, clock, value in (
            (start, 0.0, before), (start + edge, VDDD, before), (start + 20e-9, VDDD, before),
            (start + 25e-9, VDDD, level), (start + PERIOD / 2, VDDD, level),
            (start + PERIOD / 2 + edge, 0.0, level), (start + PERIOD - 1e-9, 0.0, level),
        ):
            time.append(moment)
            clk.append(clock)
            bit.append(value)
            on = wake <= cycle < wake + len(bits)
            run.append(VDDD if (on and moment >= run_start) or (cycle > wake and cycle < wake + len(bits)) else 0.0)
    return time, clk, run, bit


def test_capture_reads_the_bit_at_the_falling_edge():
    bits = ideal_bits(0.4, 0.6)
    time, clk, run, bit = bench_record(bits)
    captured, start, stop = conversion.capture_bits(time, clk, run, bit, VDDD)
    assert captured == bits
    assert start == pytest.approx(3 * PERIOD + 1e-9, abs=1e-9)
    assert stop - start == pytest.approx(128 * PERIOD, rel=1e-6)


def test_capture_takes_run_crossing_just_before_its_clock_edge():
    bits = ideal_bits(0.4, 0.6)
    time, clk, run, bit = bench_record(bits, run_delay=-0.5e-9)
    captured, start, _ = conversion.capture_bits(time, clk, run, bit, VDDD)
    assert captured == bits
    assert start == pytest.approx(3 * PERIOD + 1e-9, abs=1e-9)


def test_capture_refuses_run_far_from_a_clock_edge():
    time, clk, run, bit = bench_record(ideal_bits(0.4, 0.6), run_delay=0.4e-6)
    with pytest.raises(MeasureError):
        conversion.capture_bits(time, clk, run, bit, VDDD)


def test_capture_at_the_rising_edge_would_differ():
    bits = ideal_bits(0.4, 0.6)
    time, clk, run, bit = bench_record(bits)
    rises = crossings(time, clk, VDDD / 2, rising=True)
    early = [1 if value_at(time, bit, moment) > VDDD / 2 else 0 for moment in rises[3:131]]
    assert early != bits


def test_ideal_loop_density_matches_ratio():
    for vx, vbe in ((0.4, 0.6), (0.57, 0.57), (0.31, 0.77)):
        mu = conversion.counter_cascade(ideal_bits(vx, vbe)) / conversion.full_scale()
        assert conversion.density_error_pct(mu, reference.density(vx, vbe)) < 0.065


def test_capture_refuses_short_record():
    time, clk, run, bit = bench_record(ideal_bits(0.4, 0.6)[:100])
    with pytest.raises(MeasureError):
        conversion.capture_bits(time, clk, run, bit, VDDD)


def test_capture_refuses_undecided_bit():
    time, clk, run, bit = bench_record(ideal_bits(0.4, 0.6))
    bit = [VDDD / 2 for _ in bit]
    with pytest.raises(MeasureError):
        conversion.capture_bits(time, clk, run, bit, VDDD)


def test_capture_refuses_run_that_never_rises():
    time, clk, run, bit = bench_record(ideal_bits(0.4, 0.6))
    with pytest.raises(MeasureError):
        conversion.capture_bits(time, clk, [0.0] * len(run), bit, VDDD)


# files

def write_run(folder, vx=0.4, vbe=0.6, current=-50e-6, garble=None, residue=-1.5e-3, logic_offset=0,
              residue1=0.7e-3):
    bits = ideal_bits(vx, vbe)
    time, clk, run, bit = bench_record(bits)
    with open(folder / "conversion.dat", "w") as handle:
        handle.write(" time v(clk) v(run) v(bit_out) i(vdda)\n")
        for row in zip(time, clk, run, bit, [current] * len(time)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write(garble)
    with open(folder / "operating_point.dat", "w") as handle:
        handle.write(" a vx_dc vbe_dc\n 0 {:.9e} {:.9e}\n".format(vx, vbe))
    with open(folder / "loop.dat", "w") as handle:
        handle.write(f" time v(vcm) {conversion.SUMMING2} {conversion.SUMMING1} {conversion.HELD_VCM1}\n")
        for moment in time:
            handle.write(f" {moment:.9e} 1.65 {1.65 + residue:.9e} {1.64 + residue1:.9e} 1.64\n")
    with open(folder / "logic.log", "w") as handle:
        handle.write("ready 1200.000 1\nrun 3003.000 1\nrun 131003.000 0\n")
        handle.write("done 1000.000 result 17 overheat 0\n")
        handle.write(f"done 132003.000 result {conversion.counter_cascade(bits) + logic_offset} overheat 0\n")
    return bits


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDDD=str(VDDD))
    return subprocess.run([sys.executable, "-m", "measure.conversion"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    bits = write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["ratio"]) == pytest.approx(0.4)
    assert int(float(printed["code_d"])) == conversion.counter_cascade(bits)
    assert float(printed["density_error_pct"]) < 0.065
    assert float(printed["supply_current_ua"]) == pytest.approx(50.0, rel=1e-6)
    assert float(printed["int2_offset_residue_mv"]) == pytest.approx(-1.5, abs=1e-6)
    assert float(printed["int1_offset_residue_mv"]) == pytest.approx(0.7, abs=1e-6)
    assert float(printed["points_per_cycle"]) > 0


def test_post_script_compares_the_logic_result(tmp_path):
    bits = write_run(tmp_path, logic_offset=-3)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(float(printed["code_d_logic"])) == conversion.counter_cascade(bits) - 3
    assert float(printed["decimation_difference"]) == 3


def test_logic_result_takes_the_first_done_after_the_conversion():
    events = {"done": [(1e-6, 17, 0), (132e-6, 2900, 0), (270e-6, 2950, 1)], "fault": [], "ready": [], "run": []}
    assert conversion.logic_result(events, 131e-6) == 2900
    assert conversion.logic_result(events, 200e-6) == 2950
    with pytest.raises(MeasureError):
        conversion.logic_result(events, 300e-6)


def test_post_script_fails_without_logic_log(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logic.log").unlink()
    assert run_post(tmp_path).returncode != 0


def test_logic_log_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("done 132003.000 result 2900 overheat 0\ndone 5 result x overheat 0\n")
    with pytest.raises(MeasureError):
        conversion.read_logic_log(path)
    path.write_text("ready 1200.000 2\n")
    with pytest.raises(MeasureError):
        conversion.read_logic_log(path)


def test_offset_residue_reads_the_end_of_each_integrate_phase():
    time = [0.0, 0.9e-6, 0.98e-6, 1.0e-6, 1.9e-6, 1.98e-6, 2.0e-6]
    vcm = [1.65] * len(time)
    # the summing node settles 2 mV above vcm only in the last tens of ns of each cycle
    summing = [1.65, 1.65, 1.652, 1.70, 1.65, 1.652, 1.60]
    residue = conversion.offset_residue_mv(time, summing, vcm, [1.0e-6, 2.0e-6], before=20e-9)
    assert residue == pytest.approx(2.0, abs=1e-6)
    flipped = conversion.offset_residue_mv(time, vcm, summing, [1.0e-6, 2.0e-6], before=20e-9)
    assert flipped == pytest.approx(-2.0, abs=1e-6)


def test_offset_residue_refuses_no_edges_and_outside_points():
    with pytest.raises(MeasureError):
        conversion.offset_residue_mv([0.0, 1.0], [0.0, 0.0], [0.0, 0.0], [])
    with pytest.raises(MeasureError):
        conversion.offset_residue_mv([0.0, 1.0], [0.0, 0.0], [0.0, 0.0], [5.0])


def test_post_script_fails_on_missing_loop_record(tmp_path):
    write_run(tmp_path)
    (tmp_path / "loop.dat").unlink()
    assert run_post(tmp_path).returncode != 0


def test_post_script_fails_on_garbled_record(tmp_path):
    write_run(tmp_path, garble="1.0e-4 0.0 abc 0.0 0.0\n")
    assert run_post(tmp_path).returncode != 0


def test_post_script_fails_on_missing_record(tmp_path):
    write_run(tmp_path)
    (tmp_path / "conversion.dat").unlink()
    assert run_post(tmp_path).returncode != 0


def test_read_table_refuses_a_short_row(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" time v(a)\n 0 1\n 1\n")
    with pytest.raises(MeasureError):
        read_table(path)


# ramped vdda

def write_ramp_log(folder, lines):
    (folder / "logic.log").write_text("".join(line + "\n" for line in lines))


def test_ramp_figures_count_results_before_ready(tmp_path):
    bits = write_run(tmp_path)
    code = conversion.counter_cascade(bits)
    write_ramp_log(tmp_path, ["ready 1200.000 1", f"done 132003.000 result {code} overheat 0"])
    found = conversion.ramp_figures(str(tmp_path), VDDD)
    assert found["done_before_ready"] == 0
    assert found["ready_us"] == pytest.approx(1.2)
    assert found["first_done_us"] == pytest.approx(132.003)
    assert found["decimation_difference"] == 0
    assert found["first_code_error_pct"] < 0.065
    write_ramp_log(tmp_path, [f"done 132003.000 result {code} overheat 0", "ready 140000.000 1",
                              "fault 65000.000"])
    found = conversion.ramp_figures(str(tmp_path), VDDD)
    assert found["done_before_ready"] == 1
    assert found["faults"] == 1


def test_ramp_figures_judge_the_first_code_against_the_ratio(tmp_path):
    bits = write_run(tmp_path)
    code = conversion.counter_cascade(bits)
    # half the code reads half the ratio, an error of 50 %
    write_ramp_log(tmp_path, ["ready 1200.000 1", f"done 132003.000 result {code // 2} overheat 0",
                              f"done 270003.000 result {code} overheat 0"])
    found = conversion.ramp_figures(str(tmp_path), VDDD)
    assert found["first_code_d"] == code // 2
    assert found["first_code_error_pct"] == pytest.approx(50, abs=0.5)
    assert found["decimation_difference"] == code - code // 2


def test_ramp_figures_refuse_no_result_and_an_early_one(tmp_path):
    write_run(tmp_path)
    write_ramp_log(tmp_path, ["ready 1200.000 1", "fault 65000.000"])
    with pytest.raises(MeasureError):
        conversion.ramp_figures(str(tmp_path), VDDD)
    write_ramp_log(tmp_path, ["ready 1200.000 1", "done 100000.000 result 3000 overheat 0"])
    with pytest.raises(MeasureError):
        conversion.ramp_figures(str(tmp_path), VDDD)


def test_logic_result_takes_done_on_the_edge_that_ends_the_conversion():
    events = {"done": [(140.0027e-6, 2939, 0)], "fault": [], "ready": [], "run": []}
    assert conversion.logic_result(events, 140.0029e-6) == 2939
    with pytest.raises(MeasureError):
        conversion.logic_result(events, 140.2e-6)


# accepted time points a convert cycle
def test_points_per_cycle_counts_rows_inside_the_cycles():
    time = [0.0, 0.5, 1.0, 1.2, 1.9, 2.0, 2.5, 3.0, 4.0]
    assert conversion.points_per_cycle(time, 1.0, 3.0, 2) == pytest.approx(2.5)
    assert conversion.points_per_cycle(time, 1.0, 3.0, 1) == pytest.approx(5.0)


@pytest.mark.parametrize("start, stop, cycles", [(1.0, 5.0, 2), (-1.0, 3.0, 2), (3.0, 1.0, 2), (1.0, 3.0, 0)])
def test_points_per_cycle_refuses_a_record_that_misses_the_cycles(start, stop, cycles):
    with pytest.raises(MeasureError):
        conversion.points_per_cycle([0.0, 1.0, 2.0, 4.0], start, stop, cycles)
    with pytest.raises(MeasureError):
        conversion.points_per_cycle([], 1.0, 3.0, 2)
