# Waveform tables and edges

import math
import os
import sys


class MeasureError(Exception):
    """A waveform or figure that cannot be measured."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header of vector names")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            value = _number(word)
            if value is None:
                raise MeasureError(f"{path} line {number}: {word!r} is not a number")
            columns[name].append(value)
    return columns


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _is_number(word):
    return _number(word) is not None


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level upward (rising) or downward."""
    _check_pair(time, values)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """Linearly interpolated value at one moment inside the record."""
    _check_pair(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def average(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal over the simulated points."""
    _check_pair(time, values)
    if not stop > start:
        raise MeasureError("an average needs stop after start")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def _check_pair(time, values):
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs at least two points and one value for each time")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time runs backwards in the record")


def post_script(name, figures):
    """Print the figures that figures(folder) finds in $SIGNOFF_DIR, one a line; 1 if it cannot."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        print(f"{name}: reading {folder}", file=sys.stderr)
        results = figures(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0
