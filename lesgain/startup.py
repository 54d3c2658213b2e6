"""Settling time of the bias and both output common modes after AVDD rises."""

import sys

import numpy as np

from lesgain.data import MeasurementError, figure, post, read_table, run_folder

SIGNALS = ["vmid", "vbn", "vbt", "vcln", "vclp", "hgcm", "unitycm"]
BAND = 0.01


def ramp_end(time, supply):
    """First time the supply reaches 99.9 % of its final value."""
    reached = np.nonzero(supply >= 0.999 * supply[-1])[0]
    if supply[-1] <= 0 or reached.size == 0:
        raise MeasurementError("the supply never rises")
    return time[reached[0]]


def settle_time(time, values, start, name="signal"):
    """Time after start from which values stay within BAND of their last value."""
    final = values[-1]
    if final == 0:
        raise MeasurementError(f"{name} ends at 0 V, so it has no relative band")
    outside = np.nonzero(np.abs(values - final) > BAND * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > time[-1] - 0.2 * (time[-1] - start):
        raise MeasurementError(f"{name} has not settled in the last fifth of the run")
    return max(0.0, time[last + 1] - start)


def measure(folder):
    table = read_table(folder / "startup.txt", ["time", "avdd"] + SIGNALS)
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    start = ramp_end(time, table["avdd"])
    return max(settle_time(time, table[name], start, name) for name in SIGNALS) * 1e6


def report():
    figure("settle_us", measure(run_folder()))


def main():
    return post("startup", report)


if __name__ == "__main__":
    sys.exit(main())
