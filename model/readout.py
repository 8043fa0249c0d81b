# Temperature readout of the modulator density

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
CUBIC = os.path.join(HERE, "readout_cubic.txt")
CYCLES = 128
FULL_SCALE = CYCLES * (CYCLES + 1) // 2
TRIM_C = 27.0
NAMES = ("c0", "c1", "c2", "c3")


class ReadoutError(Exception):
    """A density, ratio or coefficient set that gives no temperature."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadoutError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def density(code, full_scale=FULL_SCALE):
    """mu from the counter cascade's total."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= full_scale:
        raise ReadoutError(f"the code {code!r} lies outside 0 to {full_scale}")
    return code / full_scale


def ratio(mu):
    """VX/VBE from the density mu = VX/(VX + VBE)."""
    mu = _finite("mu", mu)
    if not 0 < mu < 1:
        raise ReadoutError(f"the density {mu!r} lies outside 0 to 1")
    return mu / (1 - mu)


def read_cubic(path=CUBIC):
    """The four readout coefficients c0 to c3 from their generated file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or name not in NAMES:
            raise ReadoutError(f"{path} line {number}: {line!r} is no coefficient")
        if name in found:
            raise ReadoutError(f"{path} line {number}: {name} given twice")
        try:
            found[name] = _finite(name, float(value))
        except ValueError:
            raise ReadoutError(f"{path} line {number}: {value.strip()!r} is not a number") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ReadoutError(f"{path} lacks {', '.join(missing)}")
    return tuple(found[name] for name in NAMES)


def temperature(value, cubic):
    """Temperature in C read from a ratio VX/VBE by the cubic."""
    value = _finite("ratio", value)
    return sum(coefficient * value ** power for power, coefficient in enumerate(cubic))


def trim_factor(ratio_at_trim, cubic, trim_c=TRIM_C):
    """Factor on VX/VBE that makes the reading trim_c at the trim point."""
    ratio_at_trim = _finite("ratio", ratio_at_trim)
    if ratio_at_trim <= 0:
        raise ReadoutError(f"the ratio at the trim point {ratio_at_trim!r} is not positive")

    # bracket the ratio that reads trim_c, then bisect
    low, high = 1e-3, 10.0
    reading_low = temperature(low, cubic) - trim_c
    reading_high = temperature(high, cubic) - trim_c
    if reading_low >= 0 or reading_high <= 0:
        raise ReadoutError(f"the cubic reads no {trim_c} C between ratios {low} and {high}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if temperature(middle, cubic) < trim_c:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) / ratio_at_trim


def errors(temperatures, ratios, cubic, factor=1.0):
    """Reading minus true temperature at each point, the ratios scaled by factor."""
    if len(temperatures) != len(ratios) or not temperatures:
        raise ReadoutError(f"{len(temperatures)} temperatures for {len(ratios)} ratios")
    factor = _finite("factor", factor)
    return [temperature(factor * value, cubic) - _finite("temperature", true)
            for true, value in zip(temperatures, ratios)]


def worst(values):
    """Index and value of the entry largest in magnitude, with its sign."""
    if not values:
        raise ReadoutError("no value to pick the worst of")
    checked = [_finite("error", value) for value in values]
    index = max(range(len(checked)), key=lambda position: abs(checked[position]))
    return index, checked[index]


def agreement_pct(code_model, code_transistor, full_scale=FULL_SCALE):
    """Difference of two counter-cascade totals in percent of full scale."""
    density(code_model, full_scale)
    density(code_transistor, full_scale)
    return 100.0 * abs(code_model - code_transistor) / full_scale


def fit_cubic(ratios, temperatures):
    """Least-squares cubic T(ratio) through the points."""
    if len(ratios) != len(temperatures) or len(ratios) < 4:
        raise ReadoutError(f"a cubic needs four or more points, not {len(ratios)}")
    points = [(_finite("ratio", r), _finite("temperature", t)) for r, t in zip(ratios, temperatures)]

    # normal equations, solved by Gaussian elimination with pivoting
    size = len(NAMES)
    matrix = [[sum(r ** (row + column) for r, _ in points) for column in range(size)] for row in range(size)]
    vector = [sum(t * r ** row for r, t in points) for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise ReadoutError("the ratios do not span a cubic")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            scale = matrix[row][column] / matrix[column][column]
            for index in range(column, size):
                matrix[row][index] -= scale * matrix[column][index]
            vector[row] -= scale * vector[column]
    solution = [0.0] * size
    for row in reversed(range(size)):
        rest = sum(matrix[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = (vector[row] - rest) / matrix[row][row]
    return tuple(solution)
