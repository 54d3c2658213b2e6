"""Gain ratio, delay skew and supply rejection of the two paths from the paths bench."""

import sys

import numpy as np

from lesgain.data import MeasurementError, figure, post, read_table, run_folder

FULL_SCALE = 0.8
NOMINAL_RATIO = 3.92
ONE_MHZ = 1e6


def slope(pin, out, span=FULL_SCALE / 8):
    """Least-squares slope of out against pin over |pin| <= span."""
    inside = np.abs(pin) <= span
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than 5 points within +-{span:g} V at the pins")
    if pin[inside].max() < 0.8 * span or pin[inside].min() > -0.8 * span:
        raise MeasurementError(f"the sweep does not reach +-{span:g} V at the pins")
    return np.polyfit(pin[inside], out[inside], 1)[0]


def ratio_error_pct(slope_hg, slope_unity):
    if slope_unity == 0:
        raise MeasurementError("the unity path has no gain")
    return 100 * abs(slope_hg / slope_unity / NOMINAL_RATIO - 1)


def group_delay(frequency, response):
    """Delay in seconds from the slope of the unwrapped phase against angular frequency."""
    if frequency.size < 2:
        raise MeasurementError("the ac sweep has fewer than 2 points")
    phase = np.unwrap(np.angle(response))
    return -np.polyfit(2 * np.pi * frequency, phase, 1)[0]


def at_one_mhz(frequency, values):
    index = int(np.argmin(np.abs(frequency - ONE_MHZ)))
    if abs(frequency[index] - ONE_MHZ) > 0.05 * ONE_MHZ:
        raise MeasurementError("the ac sweep has no point near 1 MHz")
    return values[index]


def psrr_db(signal_gain, supply_gain):
    if supply_gain == 0:
        raise MeasurementError("the supply gain is exactly zero")
    return 20 * np.log10(abs(signal_gain) / abs(supply_gain))


def measure(folder):
    dc = read_table(folder / "paths_dc.txt", ["pin", "hg", "unity"])
    ac = read_table(folder / "paths_ac.txt", ["frequency", "hg_re", "hg_im", "unity_re", "unity_im"])
    supply = read_table(folder / "paths_supply.txt", ["frequency", "supply_re", "supply_im"])

    slope_hg = slope(dc["pin"], dc["hg"])
    slope_unity = slope(dc["pin"], dc["unity"])

    hg = ac["hg_re"] + 1j * ac["hg_im"]
    unity = ac["unity_re"] + 1j * ac["unity_im"]
    skew = abs(group_delay(ac["frequency"], hg) - group_delay(ac["frequency"], unity))

    supply_gain = supply["supply_re"] + 1j * supply["supply_im"]
    return {
        "ratio_error_pct": ratio_error_pct(slope_hg, slope_unity),
        "delay_skew_ns": skew * 1e9,
        "psrr_db": psrr_db(at_one_mhz(ac["frequency"], hg), at_one_mhz(supply["frequency"], supply_gain)),
    }


def report():
    for name, value in measure(run_folder()).items():
        figure(name, value)


def main():
    return post("paths", report)


if __name__ == "__main__":
    sys.exit(main())
