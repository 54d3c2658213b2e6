"""Figures of the channel bench: the eight held levels, both full-scale samples, the power, and the
comparator's smallest input in each conversion."""

import sys
from dataclasses import dataclass

import numpy as np

from . import waves
from .data import MeasurementError, figure, post, read_table, run_folder

PERIOD = 1 / 28e6
CYCLES = 14
LEVELS = 8
FULL_SCALE = ("+full", "-full")
WORD_COLUMNS = [f"word{bit}" for bit in range(waves.WORD_BITS)]
COLUMNS = ["time", "track", "valid", "gain", "dvdd", "avdd", "inp", "inn", "srcp", "srcn", "power",
           "clkc", "sel", "topup", "topun", "tophp", "tophn", *WORD_COLUMNS]

# sign and threshold on the unity array, then nine decisions on the chosen array
DECISIONS = 11
MSB_UNITS = 128


@dataclass
class Result:
    samples: list
    errors: np.ndarray
    power: float
    full: list
    full_errors: list
    kink: float
    scales: dict
    smallest: list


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


def full_scale_errors(samples):
    """Code errors in LSB of full-scale samples, (x, word, gain) each, against the ideal channel.

    No offset is removed, because the full-scale samples carry no mean of their own path.
    """
    if not samples:
        raise MeasurementError("no full-scale samples")
    return [(word - waves.ideal_word(x)[0]) / 4 for x, word, _ in samples]


def input_kink(level_pins, level_sources, full_pins, full_sources):
    """Largest deviation, in volts a side, of the full-scale pin levels from the divider fitted
    on the small levels, all as differential volts."""
    level_pins, level_sources = np.asarray(level_pins, float), np.asarray(level_sources, float)
    if len(full_pins) == 0 or len(full_pins) != len(full_sources):
        raise MeasurementError("the full-scale pins and sources do not pair up")
    if np.unique(np.round(level_sources, 9)).size < 2 or level_pins.shape != level_sources.shape:
        raise MeasurementError("the divider needs at least two distinct small levels")
    ratio, offset = np.polyfit(level_sources, level_pins, 1)
    return max(abs(pin - offset - ratio * source) / 2 for pin, source in zip(full_pins, full_sources))


def mean_power(time, power, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the power window {start * 1e9:.0f} to {stop * 1e9:.0f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, power), grid) / (stop - start)


def decisions(table, instants):
    """For each sampling instant, (array, differential top-plate volts) at each rise of the comparator's clock.

    The array is the one that SEL names at the decision. Every conversion must show exactly DECISIONS.
    """
    time, high = table["time"], float(np.median(table["avdd"]))
    clocks = waves.crossings(time, table["clkc"], high / 2, falling=False)
    bounds = list(instants[1:]) + [time[-1]]
    found = []
    for number, (start, stop) in enumerate(zip(instants, bounds)):
        edges = clocks[(clocks > start) & (clocks < stop)]
        if edges.size != DECISIONS:
            raise MeasurementError(f"conversion {number} has {edges.size} comparator decisions, where {DECISIONS} belong")
        selected = waves.value_at(time, table["sel"], edges) > high / 2
        unity = waves.value_at(time, table["topup"] - table["topun"], edges)
        high_gain = waves.value_at(time, table["tophp"] - table["tophn"], edges)
        found.append([("hg", float(hg_volts)) if flag else ("unity", float(unity_volts))
                      for flag, unity_volts, hg_volts in zip(selected, unity, high_gain)])
    return found


def top_plate_scales(conversions):
    """Differential top-plate volts per LSB of input on each array, in LSB.

    An array steps by its MSB between the first two decisions that it makes as the chosen one. Charge
    sharing with the top-plate wiring, the switches and the comparator's inputs makes both a little under one.
    """
    steps = {"unity": [], "hg": []}
    for found in conversions:
        if [array for array, _ in found[:2]] != ["unity", "unity"]:
            raise MeasurementError("the first two decisions of a conversion are not on the unity array")
        array = found[2][0]
        if found[3][0] != array:
            raise MeasurementError("the array changes between the first two decisions after the threshold")
        steps[array].append(abs(found[3][1] - found[2][1]) / MSB_UNITS)
    return {array: float(np.median(values)) / waves.LSB for array, values in steps.items() if values}


def smallest_inputs(conversions, scales):
    """For each conversion, (decision number from 1, array, volts, LSB of that array) of its smallest input."""
    smallest = []
    for found in conversions:
        index = min(range(len(found)), key=lambda k: abs(found[k][1]))
        array, volts = found[index]
        if array not in scales:
            raise MeasurementError(f"no top-plate scale for the {array} array")
        smallest.append((index + 1, array, volts, volts / (scales[array] * waves.LSB)))
    return smallest


def measure(table):
    high = float(np.median(table["dvdd"]))
    conversions = waves.conversions(table, high, PERIOD)
    expected = LEVELS + len(FULL_SCALE)
    if len(conversions) != expected:
        raise MeasurementError(f"{len(conversions)} conversions with a word, where {LEVELS} levels "
                               f"and {len(FULL_SCALE)} full-scale samples were run")
    instants = [instant for instant, _, _ in conversions]
    pins = waves.value_at(table["time"], table["inp"] - table["inn"], instants)
    sources = waves.value_at(table["time"], table["srcp"] - table["srcn"], instants)
    everything = [(pin / waves.LSB, word, gain) for pin, (_, word, gain) in zip(pins, conversions)]
    levels = slice(0, LEVELS)
    full = slice(LEVELS, expected)

    samples = everything[levels]
    start = instants[0]
    power = mean_power(table["time"], table["power"], start, start + LEVELS * CYCLES * PERIOD)
    kink = input_kink(pins[levels], sources[levels], pins[full], sources[full])

    found = decisions(table, instants)
    scales = top_plate_scales(found)
    return Result(samples, level_errors(samples), power, everything[full], full_scale_errors(everything[full]),
                  kink, scales, smallest_inputs(found, scales))


def read_run(folder):
    """The table that the channel deck writes into its run folder."""
    return read_table(folder / "channel.txt", COLUMNS)


def labels():
    return [f"level {index + 1}" for index in range(LEVELS)] + [f"{name} scale" for name in FULL_SCALE]


def print_levels(result):
    for (x, word, gain), error in zip(result.samples, result.errors):
        ideal, _ = waves.ideal_word(x)
        print(f"level {x:+8.2f} LSB: word {word:+5d} gain {gain} ideal {ideal:+5d} error {error:+.2f} LSB")
    for (x, word, gain), error in zip(result.full, result.full_errors):
        print(f"full scale {x:+8.2f} LSB: word {word:+5d} gain {gain} error {error:+.2f} LSB")
    for array, scale in result.scales.items():
        print(f"{array} array: one LSB of input is {scale:.4f} LSB differential on the top plates")
    for label, (number, array, volts, lsb) in zip(labels(), result.smallest):
        print(f"{label}: smallest comparator input {volts * 1e3:+.3f} mV ({lsb:+.3f} LSB) "
              f"on the {array} array at decision {number}")


def print_figures(result):
    figure("level_error_lsb", float(np.max(np.abs(result.errors))))
    figure("word_ratio", word_ratio(result.samples))
    figure("power_mw", result.power * 1e3)
    figure("fullscale_error_lsb", max(abs(error) for error in result.full_errors))
    figure("input_kink_mv", result.kink * 1e3)


def report():
    result = measure(read_run(run_folder()))
    print_levels(result)
    print_figures(result)


def main():
    return post("channel", report)


if __name__ == "__main__":
    sys.exit(main())
