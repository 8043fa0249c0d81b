# Power-down bench figures

import os
import sys

from measure.waveform import MeasureError, average, post_script, read_table

# windows of the deck's timeline, in seconds
WINDOWS = {
    "vddd_absent": (130e-6, 150e-6),
    "vddd_present": (180e-6, 200e-6),
    "vddd_fallen": (250e-6, 270e-6),
}


def window_currents(time, current, windows=WINDOWS):
    """Average vdda current drawn in each window, in nA."""
    if time[-1] < max(stop for _, stop in windows.values()):
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the last window")
    return {name: -1e9 * average(time, current, start, stop) for name, (start, stop) in windows.items()}


def worst(currents):
    """The largest of the window currents, with its window's name."""
    if not currents:
        raise MeasureError("no window current to judge")
    name = max(currents, key=lambda key: currents[key])
    return name, currents[name]


def highest_level(time, values, start, stop):
    """Highest simulated value inside a window."""
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise MeasureError("no simulated point inside the window")
    return max(inside)


def figures(folder):
    record = read_table(os.path.join(folder, "powerdown.dat"))
    try:
        time, current = record["time"], record["i(vdda)"]
        enable, enable_b = record["v(xdut.enable_hv)"], record["v(xdut.enable_hv_b)"]
    except KeyError as error:
        raise MeasureError(f"the deck wrote no vector {error}") from None
    currents = window_currents(time, current)
    _, supply = worst(currents)
    start, stop = WINDOWS["vddd_fallen"]
    results = {f"current_{name}_na": value for name, value in currents.items()}
    results["supply_current_na"] = supply
    results["enable_fallen_v"] = highest_level(time, enable, start, stop)
    results["enable_b_fallen_v"] = highest_level(time, enable_b, start, stop)
    return results


def main():
    return post_script("powerdown", figures)


if __name__ == "__main__":
    sys.exit(main())
