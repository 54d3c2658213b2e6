"""Events and words in a transient of the whole channel."""

import numpy as np

from .data import MeasurementError

VREF = 0.83
LSB = 2 * VREF / 512
THRESHOLD_LSB = 46
HIGH_GAIN = 3.92
WORD_BITS = 11


def crossings(time, signal, level, falling):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def twos_complement(bits):
    """Signed value of a bit list, most significant first."""
    value = int("".join(str(int(bit)) for bit in bits), 2)
    return value - (1 << len(bits)) if bits[0] else value


def words(table, high, period):
    """(time, word, gain) of each VALID pulse, read in the middle of the pulse.

    A bit that sits between the logic levels there is an error, not a guess.
    """
    time = table["time"]
    starts = crossings(time, table["valid"], high / 2, falling=False)
    found = []
    for start in starts:
        middle = start + period / 2
        levels = [value_at(time, table[f"word{bit}"], middle) for bit in range(WORD_BITS - 1, -1, -1)]
        levels.append(value_at(time, table["gain"], middle))
        if any(0.1 * high < level < 0.9 * high for level in levels):
            raise MeasurementError(f"an output bit is between levels at {middle * 1e9:.1f} ns")
        bits = [level > high / 2 for level in levels]
        found.append((middle, twos_complement(bits[:WORD_BITS]), int(bits[WORD_BITS])))
    return found


def conversions(table, high, period):
    """Each sampling instant paired with the word that VALID gives for it.

    The instant is the falling edge of TRACK; the word is the first VALID after it.
    """
    instants = crossings(table["time"], table["track"], high / 2, falling=True)
    results = words(table, high, period)
    paired = []
    for instant in instants:
        later = [entry for entry in results if entry[0] > instant]
        if later:
            paired.append((instant, later[0][1], later[0][2]))
    return paired


def ideal_word(x):
    """Word of an ideal channel for an input of x LSB: gain exactly 3.92, same threshold and shift."""
    if abs(x) < THRESHOLD_LSB:
        return int(np.floor(HIGH_GAIN * x)), 1
    return 4 * int(np.floor(x)), 0
