"""Figures of the settle bench: high-gain settling after overload and the full-scale codes.

The deck converts ten samples in this order, all in automatic mode.
"""

import sys

import numpy as np

from . import waves
from .channel import PERIOD, WORD_COLUMNS
from .data import MeasurementError, figure, post, read_table, run_folder

SCHEDULE = (
    "warm-up",
    "zero",             # held 0
    "plus_full",        # held +1.0 full scale
    "step_minus",       # step to -45 LSB as tracking starts, after +full scale
    "held_minus",       # -45 LSB again, settled
    "minus_full",       # held -1.0 full scale
    "step_plus",        # step to +45 LSB as tracking starts, after -full scale
    "held_plus",        # +45 LSB again, settled
    "ramp_zero",        # 2.5 V/us ramp inside +-43 LSB, through 0 at the sampling instant
    "ramp_overload",    # 5 V/us ramp out of +full scale, reaching +45 LSB at the sampling instant
)


def settling_errors(pin, output, ramp_ratio):
    """High-gain errors in volts at the sampling instants, from pin and output differentials by sample name.

    Each step is held against the same level settled. The ramp out of overload is held against the linear
    response to the same ramp: the held level, plus the slow ramp's response about zero scaled by the ratio
    of the two slopes. The measured gain corrects small differences of the pin levels.
    """
    gain = (output["held_plus"] - output["held_minus"]) / (pin["held_plus"] - pin["held_minus"])

    def linear(values):
        return values["held_plus"] + ramp_ratio * (values["ramp_zero"] - values["zero"])

    def error(case, reference, level):
        return output[case] - reference - gain * (pin[case] - level)

    return {
        "step_minus": error("step_minus", output["held_minus"], pin["held_minus"]),
        "step_plus": error("step_plus", output["held_plus"], pin["held_plus"]),
        "ramp_overload": error("ramp_overload", linear(output), linear(pin)),
    }


def slope(time, signal, instant, span=2e-9):
    before, after = waves.value_at(time, signal, [instant - span, instant + span])
    return (after - before) / (2 * span)


def full_scale_errors(samples):
    """Code errors in LSB of the two full-scale samples, (x, word, gain) each, against the ideal channel."""
    return [(word - waves.ideal_word(x)[0]) / 4 for x, word, _ in samples]


def input_kink(pin, source):
    """Largest deviation, in volts a side, of the full-scale pin levels from the divider of the small levels."""
    ratio = (pin["held_plus"] - pin["held_minus"]) / (source["held_plus"] - source["held_minus"])
    offset = pin["zero"] - ratio * source["zero"]
    return max(abs(pin[name] - offset - ratio * source[name]) / 2 for name in ("plus_full", "minus_full"))


def measure(table):
    high = float(np.median(table["dvdd"]))
    conversions = waves.conversions(table, high, PERIOD)
    if len(conversions) != len(SCHEDULE):
        raise MeasurementError(f"{len(conversions)} conversions with a word, where the schedule has {len(SCHEDULE)}")
    instants = dict(zip(SCHEDULE, (instant for instant, _, _ in conversions)))

    def at(differential):
        return {name: float(waves.value_at(table["time"], differential, instant)) for name, instant in instants.items()}

    pin_differential = table["inp"] - table["inn"]
    pin, output, source = at(pin_differential), at(table["hgp"] - table["hgn"]), at(table["srcp"] - table["srcn"])
    slopes = [slope(table["time"], pin_differential, instants[name]) for name in ("ramp_overload", "ramp_zero")]
    if abs(slopes[1]) < 1e5:
        raise MeasurementError("the reference ramp is not ramping at its sampling instant")
    errors = settling_errors(pin, output, slopes[0] / slopes[1])
    words = {name: (word, gain) for name, (_, word, gain) in zip(SCHEDULE, conversions)}
    full = [(pin[name] / waves.LSB, *words[name]) for name in ("plus_full", "minus_full")]
    return errors, full_scale_errors(full), input_kink(pin, source), full


def report():
    columns = ["time", "track", "valid", "gain", "dvdd", "inp", "inn", "srcp", "srcn", "hgp", "hgn", *WORD_COLUMNS]
    errors, full_errors, kink, full = measure(read_table(run_folder() / "settle.txt", columns))
    for name, value in errors.items():
        print(f"case {name}: {value * 1e3:+.3f} mV")
    for (x, word, gain), error in zip(full, full_errors):
        print(f"full scale {x:+8.2f} LSB: word {word:+5d} gain {gain} error {error:+.2f} LSB")
    figure("error_mv", max(abs(value) for value in errors.values()) * 1e3)
    figure("fullscale_error_lsb", max(abs(value) for value in full_errors))
    figure("input_kink_mv", kink * 1e3)


def main():
    return post("settle", report)


if __name__ == "__main__":
    sys.exit(main())
