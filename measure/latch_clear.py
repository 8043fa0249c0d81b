# Latch-clear bench figures

import os
import sys

from measure.waveform import MeasureError, crossings, post_script, read_table, value_at

# look this far before an edge for the level that the edge finds
BEFORE = 1e-9


def run_edges(time, run, threshold):
    """Rise, fall and second rise of run; anything else is a broken bench."""
    rises = crossings(time, run, threshold, rising=True)
    falls = crossings(time, run, threshold, rising=False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"run should rise, fall and rise again, found {len(rises)} rises and {len(falls)} falls")
    return rises[0], falls[0], rises[1]


def first_cycles(clock_rises, strobe_rises, rerun):
    """Rising clock edges that start a convert cycle of the second run before its first strobe.

    The first is the edge from which run rose, the last edge at or before run; the rest come
    after run and before the first strobe that follows it.
    """
    before = [edge for edge in clock_rises if edge <= rerun]
    if not before:
        raise MeasureError("no rising clock edge before run rises again")
    later = [strobe for strobe in strobe_rises if strobe > rerun]
    if not later:
        raise MeasureError("no strobe after run rises again")
    return [before[-1]] + [edge for edge in clock_rises if rerun < edge < later[0]]


def figures(record):
    try:
        time = record["time"]
        vdda, vddd = max(record["v(vdda)"]), max(record["v(vddd)"])
        clock, run, strobe = record["v(clk)"], record["v(run)"], record["v(strobe)"]
        bit = record["v(bit_out)"]
    except KeyError as error:
        raise MeasureError(f"the deck wrote no vector {error}") from None
    if not (vdda > 0 and vddd > 0):
        raise MeasureError("no supply in the record")

    rise, fall, rerun = run_edges(time, run, vddd / 2)
    held = value_at(time, bit, fall - BEFORE)
    if held < vddd / 2:
        raise MeasureError(f"the latch did not hold 1 when run fell (bit {held:.3g} V)")
    strobes_first_run = [edge for edge in crossings(time, strobe, vdda / 2, rising=True) if rise < edge < fall]
    if not strobes_first_run:
        raise MeasureError("no strobe while run was high")

    samples = first_cycles(crossings(time, clock, vddd / 2, rising=True),
                           crossings(time, strobe, vdda / 2, rising=True), rerun)
    levels = [value_at(time, bit, edge) for edge in samples]
    return {
        "first_ones": sum(1 for level in levels if level > vddd / 2),
        "cycles_sampled": len(samples),
        "bit_before_rerun_v": value_at(time, bit, rerun - BEFORE),
        "bit_held_v": held,
        "strobes_first_run": len(strobes_first_run),
    }


def main():
    return post_script("latch_clear", lambda folder: figures(read_table(os.path.join(folder, "latch_clear.dat"))))


if __name__ == "__main__":
    sys.exit(main())
