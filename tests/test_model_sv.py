# Real-number model in Icarus

import subprocess

import pytest

from model import icarus
from model.icarus import ModelError

FULL_SCALE = 8256
IDEAL = {"a1": 0.5, "a2": 0.5, "k": 1.5}


def mu(tmp_path, point, common=IDEAL, latch_state=0):
    return icarus.convert(str(tmp_path), common, [point], latch_state)[0] / FULL_SCALE


def test_density_follows_the_input_ratio(tmp_path):
    points = [{"vx": 0.30, "vbe": 0.62}, {"vx": 0.55, "vbe": 0.55}, {"vx": 0.62, "vbe": 0.30}]
    codes = icarus.convert(str(tmp_path), IDEAL, points)
    for point, code in zip(points, codes):
        assert code / FULL_SCALE == pytest.approx(point["vx"] / (point["vx"] + point["vbe"]), abs=3e-4)


def test_error_charge_shifts_density_by_its_share_of_the_input_charge(tmp_path):
    point = {"vx": 0.30, "vbe": 0.62}
    clean = mu(tmp_path, point)
    shifted = mu(tmp_path, {**point, "error_charge": 2e-15})

    # 2 fC over Cs1 = a1*Cf1 = 1 pF and 0.92 V
    assert shifted - clean == pytest.approx(2e-15 / (1e-12 * 0.92), rel=0.3)


def test_integrator2_offset_shift_follows_design_review(tmp_path):
    point = {"vx": 0.30, "vbe": 0.62}
    clean = mu(tmp_path, point)
    shifted = mu(tmp_path, {**point, "offset2": 0.05})
    assert shifted - clean == pytest.approx(2 * 0.05 / (0.5 * 0.92 * 129), rel=0.3)


def test_low_gain_moves_density_and_high_gain_does_not(tmp_path):
    point = {"vx": 0.30, "vbe": 0.62}
    ideal = mu(tmp_path, {**point, "gain1": 1e9, "gain2": 1e9})
    assert mu(tmp_path, {**point, "gain1": 1e5, "gain2": 1e5}) == pytest.approx(ideal, abs=2.5e-4)
    assert abs(mu(tmp_path, {**point, "gain1": 5.0, "gain2": 5.0}) - ideal) > 2e-3


BIT_BENCH = """
`timescale 1ns / 1ps
module bit_bench;
  logic clk = 1'b0;
  logic run = 1'b0;
  logic bit_out;
  integer ones = 0;
  integer total = 0;
  integer cycle = 0;
  integer first = -1;

  modulator_model dut (.clk(clk), .run(run), .bit_out(bit_out));

  always #500 clk = ~clk;

  // count the bit at each falling clk edge of the 128 convert cycles
  always @(negedge clk)
    if (run && cycle < 128) begin
      cycle = cycle + 1;
      if (first < 0) first = bit_out;
      ones = ones + bit_out;
      total = total + ones;
    end

  initial begin
    dut.vx = 0.3;
    dut.vbe = 0.62;
    dut.latch_state = LATCH;
    @(posedge clk);
    #3 run = 1'b1;
    repeat (128) @(posedge clk);
    #3 run = 1'b0;
    #1 $display("first %0d counted %0d reference %0d", first, total, dut.d_reference);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("latch", [0, 1])
def test_reference_counts_exactly_the_bits_held_at_falling_edges(tmp_path, latch):
    bench = tmp_path / "bit_bench.sv"
    bench.write_text(BIT_BENCH.replace("LATCH", f"1'b{latch}"))
    binary = tmp_path / "bit_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), icarus.MODEL], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    words = output.split()
    first, counted, reference = int(words[1]), int(words[3]), int(words[5])
    assert first == latch
    assert counted == reference
    assert 0.2 < reference / FULL_SCALE < 0.45


def test_latch_preset_to_one_keeps_the_code(tmp_path):
    # the loop makes up for a wrong first bit because the cascade counts exactly the integrated bits
    point = {"vx": 0.30, "vbe": 0.62}
    assert mu(tmp_path, point, latch_state=1) == pytest.approx(mu(tmp_path, point, latch_state=0), abs=6 / FULL_SCALE)


def test_unknown_coefficient_is_refused(tmp_path):
    with pytest.raises(ModelError):
        icarus.convert(str(tmp_path), {"a3": 0.5}, [{"vx": 0.3, "vbe": 0.6}])


def test_codes_must_all_be_printed():
    text = "point 0 d_reference = 2693\npoint 2 d_reference = 4128\n"
    with pytest.raises(ModelError):
        icarus.parse_codes(text, 3)
    assert icarus.parse_codes(text + "point 1 d_reference = 3000\n", 3) == [2693, 3000, 4128]
