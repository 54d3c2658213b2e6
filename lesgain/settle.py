"""Figures of the settle bench: the high-gain path's error at the sampling instant after full-scale overload.

The deck runs twelve samples in this order, with the arrays switched as the channel switches them.
"""

import sys

import numpy as np

from . import waves
from .data import MeasurementError, figure, post, read_table, run_folder

SCHEDULE = (
    "warm-up",
    "plus_full",        # +1.0 full scale, converted on the unity array
    "ramp_plus",        # 5 V/us ramp out of +full scale, aimed at 45.45 LSB on the unity array
    "minus_full",
    "ramp_minus",       # the same out of -full scale
    "ramp_reference",   # the same 5 V/us ramp from -64 LSB, holding about +45 LSB
    "plus_full_again",
    "step_minus",       # step to -45 LSB as tracking starts, after +full scale
    "held_minus",       # -45 LSB again, settled
    "minus_full_again",
    "step_plus",        # step to +45 LSB as tracking starts, after -full scale
    "held_plus",        # +45 LSB again, settled
)

# each case against the settled level of its sign
STEPS = {"step_minus": "held_minus", "step_plus": "held_plus"}
RAMPS = {"ramp_plus": "held_plus", "ramp_minus": "held_minus"}
REFERENCE = ("ramp_reference", "held_plus")
WINDOW_LSB = (45.0, 45.9)
COLUMNS = ["time", "avdd", "onu", "onh", "pin", "unity", "hg"]

# the top-plate switches disturb the plates from about 0.7 ns before their gate crosses AVDD/2
LEAD = 1e-9
SPAN = 2e-9


def settling_errors(pin, output, ratios):
    """High-gain errors in volts at the sampling instants, from pin and output differentials by sample name.

    A step is held against the same level settled. A ramp is held against the linear response to the
    same ramp: the settled level of its sign plus the lag of the reference ramp, scaled by ratios[ramp],
    the ramp's slope over the reference ramp's. The measured gain corrects the difference of the pin
    levels.
    """
    gain = (output["held_plus"] - output["held_minus"]) / (pin["held_plus"] - pin["held_minus"])

    def departure(case, level):
        return output[case] - output[level] - gain * (pin[case] - pin[level])

    lag = departure(*REFERENCE)
    errors = {case: departure(case, level) for case, level in STEPS.items()}
    errors.update({case: departure(case, level) - ratios[case] * lag for case, level in RAMPS.items()})
    return errors


def check_aim(held):
    """Raise unless the held unity value of each ramp, in LSB, lies within the window below the threshold."""
    low, high = WINDOW_LSB
    for ramp in RAMPS:
        if not low <= held[ramp] <= high:
            raise MeasurementError(
                f"{ramp} holds {held[ramp]:.2f} LSB on the unity array, outside {low} to {high} LSB")


def worst_error(errors, held):
    """Largest |error| among the cases that the high-gain path converts, those held below the threshold."""
    converted = [abs(value) for case, value in errors.items() if held[case] < waves.THRESHOLD_LSB]
    if not converted:
        raise MeasurementError("the high-gain path converts none of the cases")
    return max(converted)


def held_value(time, signal, instant):
    """Value and slope at a sampling instant, from the trend over SPAN that ends LEAD before it."""
    early, late = waves.value_at(time, signal, [instant - LEAD - SPAN, instant - LEAD])
    rate = (late - early) / SPAN
    return late + rate * LEAD, rate


def sampling_instants(table, name):
    """Falls of a sampler's top-plate gate through AVDD/2, one a sample."""
    half = float(np.median(table["avdd"])) / 2
    instants = waves.crossings(table["time"], table[name], half, falling=True)
    if len(instants) != len(SCHEDULE):
        raise MeasurementError(f"{len(instants)} sampling instants on {name}, where the schedule has {len(SCHEDULE)}")
    return dict(zip(SCHEDULE, instants))


def measure(table):
    """(errors in volts, held unity values in LSB) by case."""
    time = table["time"]
    high_gain, unity = sampling_instants(table, "onh"), sampling_instants(table, "onu")

    def at(signal, instants):
        return {name: held_value(time, signal, instant) for name, instant in instants.items()}

    pin, output, held = at(table["pin"], high_gain), at(table["hg"], high_gain), at(table["unity"], unity)
    for ramp in (REFERENCE[0], *RAMPS):
        if abs(pin[ramp][1]) < 1e5:
            raise MeasurementError(f"{ramp} is not ramping at its sampling instant")
    reference = pin[REFERENCE[0]][1]
    ratios = {ramp: pin[ramp][1] / reference for ramp in RAMPS}
    errors = settling_errors({name: value for name, (value, _) in pin.items()},
                             {name: value for name, (value, _) in output.items()}, ratios)
    return errors, {case: abs(held[case][0]) / waves.LSB for case in errors}


def report():
    errors, held = measure(read_table(run_folder() / "settle.txt", COLUMNS))
    for case, value in errors.items():
        path = "high-gain" if held[case] < waves.THRESHOLD_LSB else "unity"
        print(f"case {case}: held {held[case]:.2f} LSB on the unity array ({path} path), "
              f"high-gain error {value * 1e3:+.3f} mV")
    check_aim(held)
    figure("error_mv", worst_error(errors, held) * 1e3)


def main():
    return post("settle", report)


if __name__ == "__main__":
    sys.exit(main())
