# Conversion bench figures

import os
import statistics
import sys

from measure.reference import density
from measure.waveform import MeasureError, average, crossings, read_table, value_at

CYCLES = 128
SUMMING2 = "v(xdut.xmodulator.xint2.sum)"
SUMMING1 = "v(xdut.xmodulator.xint1.sum)"
HELD_VCM1 = "v(xdut.xmodulator.xint1.vcmh)"


def cycle_edges(time, clk, run, vddd, cycles=CYCLES):
    """Rising clk edges that start the convert cycles, and the clock period.

    run is registered on the rising edge that starts cycle 1, so it crosses its threshold a
    driver delay before or after that edge does.
    """
    threshold = vddd / 2
    rises = crossings(time, clk, threshold, rising=True)
    if len(rises) < 3:
        raise MeasureError("clk has fewer than three rising edges")
    period = statistics.median(later - earlier for earlier, later in zip(rises, rises[1:]))
    run_rises = crossings(time, run, threshold, rising=True)
    if not run_rises:
        raise MeasureError("run never rises")
    first = min(rises, key=lambda edge: abs(edge - run_rises[0]))
    if abs(run_rises[0] - first) > period / 4:
        raise MeasureError("run does not rise within a quarter period of a rising clk edge")
    starts = [edge for edge in rises if edge >= first][:cycles]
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


def points_per_cycle(time, start, stop, cycles):
    """Accepted time points a convert cycle: every row of a wr_singlescale record is one."""
    if cycles < 1 or not stop > start:
        raise MeasureError("no convert cycles to count time points in")
    if not time or time[0] > start or time[-1] < stop:
        raise MeasureError("the record does not span the convert cycles")
    return sum(1 for moment in time if start <= moment < stop) / cycles


def read_logic_log(path):
    """Events that the logic wrote during the transient: results, faults, ready and run edges."""
    events = {"done": [], "fault": [], "ready": [], "run": []}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, words in enumerate(lines, start=1):
        try:
            if words[0] == "done" and len(words) == 6 and words[2] == "result" and words[4] == "overheat":
                events["done"].append((float(words[1]) * 1e-9, int(words[3]), int(words[5])))
            elif words[0] == "fault" and len(words) == 2:
                events["fault"].append(float(words[1]) * 1e-9)
            elif words[0] in ("ready", "run") and len(words) == 3 and words[2] in ("0", "1"):
                events[words[0]].append((float(words[1]) * 1e-9, int(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a logic event: {' '.join(words)}") from None
    return events


# done is registered on the rising edge that ends cycle 128, which reaches the analog clock input a
# bridge and a driver delay after the logic sees it
EDGE_SKEW = 100e-9


def logic_result(events, stop):
    """D that the decimator reported for the conversion that ended at stop."""
    after = [(moment, code) for moment, code, _ in events["done"] if moment >= stop - EDGE_SKEW]
    if not after:
        raise MeasureError("the logic gave no result after the conversion")
    return after[0][1]


def figures(folder, vddd):
    """Every figure of one conversion run, from the files that the deck wrote."""
    operating = read_table(os.path.join(folder, "operating_point.dat"))
    record = read_table(os.path.join(folder, "conversion.dat"))
    loop = read_table(os.path.join(folder, "loop.dat"))
    events = read_logic_log(os.path.join(folder, "logic.log"))
    try:
        vx, vbe = operating["vx_dc"][0], operating["vbe_dc"][0]
        time, clk, run, bit, current = (record[name] for name in ("time", "v(clk)", "v(run)", "v(bit_out)", "i(vdda)"))
        loop_time, summing, vcm = (loop[name] for name in ("time", SUMMING2, "v(vcm)"))
        summing1, held1 = loop[SUMMING1], loop[HELD_VCM1]
    except KeyError as error:
        raise MeasureError(f"the deck wrote no vector {error}") from None
    ratio = density(vx, vbe)
    bits, start, stop = capture_bits(time, clk, run, bit, vddd)
    starts, _ = cycle_edges(time, clk, run, vddd, len(bits))
    residue = offset_residue_mv(loop_time, summing, vcm, starts[1:] + [stop])
    residue1 = offset_residue_mv(loop_time, summing1, held1, starts[1:] + [stop])
    code = counter_cascade(bits)
    logic_code = logic_result(events, stop)
    mu = code / full_scale(len(bits))
    return {
        "vx_v": vx,
        "vbe_v": vbe,
        "ratio": ratio,
        "code_d": code,
        "code_d_logic": logic_code,
        "decimation_difference": abs(logic_code - code),
        "mu": mu,
        "ones": sum(bits),
        "density_error_pct": density_error_pct(mu, ratio),
        "supply_current_ua": -1e6 * average(time, current, start, stop),
        "int2_offset_residue_mv": residue,
        "int1_offset_residue_mv": residue1,
        "points_per_cycle": points_per_cycle(time, start, stop, len(bits)),
    }


def ramp_figures(folder, vddd):
    """Figures of a conversion whose vdda ramps up while start is high."""
    operating = read_table(os.path.join(folder, "operating_point.dat"))
    record = read_table(os.path.join(folder, "conversion.dat"))
    events = read_logic_log(os.path.join(folder, "logic.log"))
    try:
        ratio = density(operating["vx_dc"][0], operating["vbe_dc"][0])
        time, clk, run, bit = (record[name] for name in ("time", "v(clk)", "v(run)", "v(bit_out)"))
    except KeyError as error:
        raise MeasureError(f"the deck wrote no vector {error}") from None
    ready_rises = [moment for moment, level in events["ready"] if level == 1]
    first_ready = min(ready_rises) if ready_rises else None
    early = [moment for moment, _, _ in events["done"] if first_ready is None or moment < first_ready]
    if not events["done"]:
        raise MeasureError("the logic gave no result during the ramp")
    first_done, first_code, _ = min(events["done"])
    bits, _, stop = capture_bits(time, clk, run, bit, vddd)
    if not stop - EDGE_SKEW <= first_done:
        raise MeasureError("the first result came before the first conversion ended")
    return {
        "ready_us": 1e6 * first_ready if first_ready is not None else -1.0,
        "faults": len(events["fault"]),
        "done_before_ready": len(early),
        "first_done_us": 1e6 * first_done,
        "first_code_d": first_code,
        "first_code_error_pct": density_error_pct(first_code / full_scale(), ratio),
        "decimation_difference": abs(first_code - counter_cascade(bits)),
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
