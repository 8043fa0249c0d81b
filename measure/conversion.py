# Conversion bench figures

import os
import statistics
import sys

from measure.reference import density
from measure.waveform import MeasureError, average, crossings, read_table, value_at

CYCLES = 128
SUMMING2 = "v(xdut.xmodulator.xint2.sum)"


def cycle_edges(time, clk, run, vddd, cycles=CYCLES):
    """Rising clk edges that start the convert cycles, and the clock period."""
    threshold = vddd / 2
    rises = crossings(time, clk, threshold, rising=True)
    if len(rises) < 3:
        raise MeasureError("clk has fewer than three rising edges")
    period = statistics.median(later - earlier for earlier, later in zip(rises, rises[1:]))
    run_rises = crossings(time, run, threshold, rising=True)
    if not run_rises:
        raise MeasureError("run never rises")
    before = [edge for edge in rises if edge <= run_rises[0]]
    if not before or run_rises[0] - before[-1] > period / 2:
        raise MeasureError("run does not rise within half a period after a rising clk edge")
    starts = [edge for edge in rises if edge >= before[-1]][:cycles]
    if len(starts) < cycles:
        raise MeasureError(f"the record holds {len(starts)} of {cycles} convert cycles")
    return starts, period


def capture_bits(time, clk, run, bit, vddd, cycles=CYCLES):
    """The bit held in each convert cycle, read at that cycle's falling clk edge."""
    starts, period = cycle_edges(time, clk, run, vddd, cycles)
    falls = crossings(time, clk, vddd / 2, rising=False)
    bits = []
    for number, start in enumerate(starts, start=1):
        fall = next((edge for edge in falls if start < edge < start + period), None)
        if fall is None:
            raise MeasureError(f"cycle {number} has no falling clk edge")
        if value_at(time, run, fall) < 0.7 * vddd:
            raise MeasureError(f"run is low in convert cycle {number}")
        level = value_at(time, bit, fall)
        if level > 0.7 * vddd:
            bits.append(1)
        elif level < 0.3 * vddd:
            bits.append(0)
        else:
            raise MeasureError(f"bit is undecided ({level:.3f} V) in cycle {number}")
    return bits, starts[0], starts[0] + cycles * period


def counter_cascade(bits):
    """The second counter's total: the sum over cycles of the running count of ones."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError("the bitstream must be a non-empty list of 0 and 1")
    ones = total = 0
    for bit in bits:
        ones += bit
        total += ones
    return total


def full_scale(cycles=CYCLES):
    """Largest counter-cascade total, reached when every bit is 1."""
    return cycles * (cycles + 1) // 2


def density_error_pct(measured, expected):
    """Relative error of a measured density against the expected ratio, in percent."""
    if not 0 < expected < 1:
        raise MeasureError(f"the expected density {expected!r} lies outside 0 to 1")
    return 100 * abs(measured - expected) / expected


def offset_residue_mv(time, summing, vcm, edges, before=30e-9):
    """Mean of the summing node against vcm at the end of each integrate phase, in mV."""
    if not edges:
        raise MeasureError("no integrate phase to read the offset residue at")
    samples = [value_at(time, summing, edge - before) - value_at(time, vcm, edge - before) for edge in edges]
    return 1e3 * sum(samples) / len(samples)


def figures(folder, vddd):
    """Every figure of one conversion run, from the files that the deck wrote."""
    operating = read_table(os.path.join(folder, "operating_point.dat"))
    record = read_table(os.path.join(folder, "conversion.dat"))
    loop = read_table(os.path.join(folder, "loop.dat"))
    try:
        vx, vbe = operating["vx_dc"][0], operating["vbe_dc"][0]
        time, clk, run, bit, current = (record[name] for name in ("time", "v(clk)", "v(run)", "v(bit_out)", "i(vdda)"))
        loop_time, summing, vcm = (loop[name] for name in ("time", SUMMING2, "v(vcm)"))
    except KeyError as error:
        raise MeasureError(f"the deck wrote no vector {error}") from None
    ratio = density(vx, vbe)
    bits, start, stop = capture_bits(time, clk, run, bit, vddd)
    starts, _ = cycle_edges(time, clk, run, vddd, len(bits))
    residue = offset_residue_mv(loop_time, summing, vcm, starts[1:] + [stop])
    code = counter_cascade(bits)
    mu = code / full_scale(len(bits))
    return {
        "vx_v": vx,
        "vbe_v": vbe,
        "ratio": ratio,
        "code_d": code,
        "mu": mu,
        "ones": sum(bits),
        "density_error_pct": density_error_pct(mu, ratio),
        "supply_current_ua": -1e6 * average(time, current, start, stop),
        "int2_offset_residue_mv": residue,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
        print(f"conversion: reading {folder}", file=sys.stderr)
        results = figures(folder, vddd)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
