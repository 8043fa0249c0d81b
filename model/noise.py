# Front-end noise over one conversion

import cmath
import math

CYCLES = 128
PERIOD = 1e-6


class NoiseError(Exception):
    """A spectrum that gives no noise figure."""


def weights(cycles=CYCLES):
    """Weight of the sample of each cycle in the counter cascade's total, first cycle first."""
    return [cycles - index for index in range(cycles)]


def window_power(frequency, cycles=CYCLES, period=PERIOD):
    """|sum of w_n exp(-j 2 pi f n T)|^2 over (sum of w_n)^2, the weighting of noise at one frequency."""
    values = weights(cycles)
    total = sum(values)
    phase = -2j * math.pi * frequency * period
    field = sum(value * cmath.exp(phase * index) for index, value in enumerate(values))
    return abs(field) ** 2 / total ** 2


def white_share(cycles=CYCLES):
    """Mean of window_power over one period of the clock: sum of squared weights over the squared sum."""
    values = weights(cycles)
    return sum(value * value for value in values) / sum(values) ** 2


def _check(frequencies, densities):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError(f"{len(frequencies)} frequencies for {len(densities)} densities")
    for earlier, later in zip(frequencies, frequencies[1:]):
        if not 0 < earlier < later:
            raise NoiseError("the frequencies must rise from above zero")
    for value in densities:
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{value!r} is no noise density")


def density_at(frequencies, densities, frequency):
    """Noise density at one frequency, interpolated in log-log; zero above the spectrum."""
    if frequency > frequencies[-1]:
        return 0.0
    if frequency <= frequencies[0]:
        return densities[0]
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            low, high = frequencies[index - 1], frequencies[index]
            first, second = densities[index - 1], densities[index]
            if first <= 0 or second <= 0:
                return first + (second - first) * (frequency - low) / (high - low)
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(first) + share * math.log(second / first))
    return densities[-1]


def sampled_rms(frequencies, densities, cycles=CYCLES, period=PERIOD, steps=4000):
    """RMS of the weighted mean of the samples that one conversion takes of a noise of this density (V/sqrt(Hz)).

    Below half the clock the window is integrated on a fine grid. Each band around a multiple of the
    clock folds onto the conversion with the white share of the window, at the density there.
    """
    _check(frequencies, densities)
    half = 0.5 / period

    # baseband, from the lowest frequency of the spectrum to half the clock
    power = 0.0
    edges = [frequencies[0] * (half / frequencies[0]) ** (index / steps) for index in range(steps + 1)]
    for low, high in zip(edges, edges[1:]):
        middle = math.sqrt(low * high)
        power += density_at(frequencies, densities, middle) ** 2 * window_power(middle, cycles, period) * (high - low)

    # folded bands
    share = white_share(cycles) / period
    harmonic = 1
    while harmonic / period <= frequencies[-1]:
        power += density_at(frequencies, densities, harmonic / period) ** 2 * share
        harmonic += 1
    return math.sqrt(power)
