"""Figures of the channel bench: the eight held levels and the power."""

import sys

import numpy as np

from . import waves
from .data import MeasurementError, figure, post, read_table, run_folder

PERIOD = 1 / 28e6
CYCLES = 14
LEVELS = 8
WORD_COLUMNS = [f"word{bit}" for bit in range(waves.WORD_BITS)]


def level_errors(samples):
    """Errors on the 9-bit scale of (x in LSB, word, gain) samples against the ideal channel.

    Each path's mean error over its own samples is removed; the path is the ideal channel's choice.
    """
    if not samples:
        raise MeasurementError("no samples to judge")
    errors, paths = [], []
    for x, word, _ in samples:
        ideal, path = waves.ideal_word(x)
        errors.append((word - ideal) / 4)
        paths.append(path)
    errors, paths = np.array(errors), np.array(paths)
    for path in (0, 1):
        chosen = paths == path
        if chosen.any():
            errors[chosen] -= errors[chosen].mean()
    return errors


def word_ratio(samples):
    """Slope of the high-gain words over the slope of the unity words, both against x."""
    slopes = []
    for gain in (1, 0):
        points = [(x, word) for x, word, flag in samples if flag == gain]
        if len({round(x, 6) for x, _ in points}) < 2:
            raise MeasurementError(f"fewer than two samples took path {'high-gain' if gain else 'unity'}")
        slopes.append(np.polyfit(*zip(*points), 1)[0])
    return slopes[0] / slopes[1]


def mean_power(time, power, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the power window {start * 1e9:.0f} to {stop * 1e9:.0f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, power), grid) / (stop - start)


def measure(table):
    high = float(np.median(table["dvdd"]))
    conversions = waves.conversions(table, high, PERIOD)
    if len(conversions) != LEVELS + 1:
        raise MeasurementError(f"{len(conversions)} conversions with a word, where a warm-up and {LEVELS} levels were run")
    differential = table["inp"] - table["inn"]
    samples = [(waves.value_at(table["time"], differential, instant) / waves.LSB, word, gain)
               for instant, word, gain in conversions[1:]]
    errors = level_errors(samples)
    start = conversions[1][0]
    power = mean_power(table["time"], table["power"], start, start + LEVELS * CYCLES * PERIOD)
    return samples, errors, power


def read_run(folder):
    """The table that the channel deck writes into its run folder."""
    return read_table(folder / "channel.txt", ["time", "track", "valid", "gain", "dvdd", "inp", "inn", "power", *WORD_COLUMNS])


def report():
    samples, errors, power = measure(read_run(run_folder()))
    for (x, word, gain), error in zip(samples, errors):
        ideal, _ = waves.ideal_word(x)
        print(f"level {x:+8.2f} LSB: word {word:+5d} gain {gain} ideal {ideal:+5d} error {error:+.2f} LSB")
    figure("level_error_lsb", float(np.max(np.abs(errors))))
    figure("word_ratio", word_ratio(samples))
    figure("power_mw", power * 1e3)


def main():
    return post("channel", report)


if __name__ == "__main__":
    sys.exit(main())
