# Conversions of the real-number model in Icarus

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "modulator_model.sv")

# coefficients that a testbench may set, with their defaults in the model
COEFFICIENTS = ("a1", "a2", "k", "vx", "vbe", "vcm", "error_charge", "cf1", "gain1", "gain2",
                "offset2", "offset_comparator")


class ModelError(Exception):
    """A model run that gives no code."""


def testbench(common, points, latch_state=0):
    """SystemVerilog that converts once for each point, each a dict of coefficients."""
    lines = [
        "`timescale 1ns / 1ps",
        "module model_bench;",
        "  logic clk = 1'b0;",
        "  logic run = 1'b0;",
        "  logic bit_out;",
        "",
        "  modulator_model dut (.clk(clk), .run(run), .bit_out(bit_out));",
        "",
        "  always #500 clk = ~clk;",
        "",
        "  // run rises 3 ns after a rising clk edge and falls 3 ns after cycle 128",
        "  task automatic convert(input integer point);",
        "    @(posedge clk);",
        "    #3 run = 1'b1;",
        "    repeat (128) @(posedge clk);",
        "    #3 run = 1'b0;",
        "    #1 $display(\"point %0d d_reference = %0d\", point, dut.d_reference);",
        "  endtask",
        "",
        "  initial begin",
        f"    dut.latch_state = 1'b{1 if latch_state else 0};",
    ]
    for name, value in sorted(common.items()):
        lines.append(f"    dut.{_checked(name)} = {float(value)!r};")
    for index, point in enumerate(points):
        for name, value in sorted(point.items()):
            lines.append(f"    dut.{_checked(name)} = {float(value)!r};")
        lines.append(f"    convert({index});")
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def _checked(name):
    if name not in COEFFICIENTS:
        raise ModelError(f"the model has no coefficient {name!r}")
    return name


def parse_codes(text, count):
    """The counter-cascade total of each point from the simulation output."""
    codes = {}
    for match in re.finditer(r"^point (\d+) d_reference = (-?\d+)$", text, re.MULTILINE):
        codes[int(match.group(1))] = int(match.group(2))
    missing = [index for index in range(count) if index not in codes]
    if missing:
        raise ModelError(f"the model printed no code for {len(missing)} of {count} points")
    return [codes[index] for index in range(count)]


def convert(folder, common, points, latch_state=0, name="model_bench"):
    """Compile the model with a generated testbench and run every point; the codes in order."""
    bench = os.path.join(folder, f"{name}.sv")
    binary = os.path.join(folder, f"{name}.vvp")
    with open(bench, "w") as handle:
        handle.write(testbench(common, points, latch_state))
    print(f"model: Icarus, {len(points)} conversions", file=sys.stderr, flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, bench, MODEL], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp failed: {result.stderr.strip()}")
    return parse_codes(result.stdout, len(points))


def convert_sweep(folder, values, sweep):
    """Codes at every point of a front-end sweep, then at its 27 C trim point."""
    points = [{"vx": vx, "vbe": vbe} for vx, vbe in zip(sweep["vx"], sweep["vbe"])]
    points.append({"vx": sweep["vx_trim"], "vbe": sweep["vbe_trim"]})
    return convert(folder, values, points)
