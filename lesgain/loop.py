"""Phase margins of the driver loops from the loop bench's injection runs."""

import sys

import numpy as np

from lesgain.data import MeasurementError, figure, post, read_table, run_folder

LOOPS = {
    "pm_hg_deg": ["hgdm"],
    "pm_unity_deg": ["unitydm"],
    "pm_cm_deg": ["hgcm", "unitycm"],
}
STATES = ["on", "off"]


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the series (voltage) and shunt (current) injection ratios.

    voltage_ratio is v(return side)/v(forward side) with the series source in
    place, current_ratio is i(into return side)/i(into forward side) with the
    shunt source; negative feedback gives a positive gain at low frequency.
    """
    return -(1 + current_ratio * voltage_ratio) / (2 - voltage_ratio + current_ratio)


def phase_margin(frequency, gain, name="loop"):
    """Phase margin in degrees at the single unity-gain crossing, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasurementError(f"{name}: no usable loop-gain sweep")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: frequencies do not rise")
    magnitude = np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasurementError(f"{name}: loop gain is below 1 at the lowest frequency")
    signs = np.sign(magnitude)
    crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    crossings = [index for index in crossings if signs[index] != signs[index + 1] or signs[index] == 0]
    if len(crossings) == 0:
        raise MeasurementError(f"{name}: loop gain never falls to 1")
    if len(crossings) > 1:
        found = ", ".join(f"{frequency[index]:.3g} Hz" for index in crossings)
        raise MeasurementError(f"{name}: loop gain crosses 1 more than once ({found})")
    index = crossings[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError(f"{name}: the loop is not negative feedback at {frequency[0]:.3g} Hz")
    logf = np.log10(frequency)
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    at = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180 + np.degrees(at)
    # a phase that has risen above its low-frequency value means a broken loop, not a large margin
    if margin > 180:
        raise MeasurementError(f"{name}: the phase at the crossing lies above its low-frequency value ({margin:.1f} degrees)")
    return margin, 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))


def margins(folder):
    results = {}
    for figure_name, loops in LOOPS.items():
        worst = None
        for loop in loops:
            files = sorted(folder.glob(f"loop_{loop}_*.txt"))
            if not files:
                raise MeasurementError(f"no loop_{loop}_*.txt in {folder}")
            for path in files:
                columns = [f"{state}_{part}" for state in STATES for part in ("rv_re", "rv_im", "ri_re", "ri_im")]
                table = read_table(path, ["frequency"] + columns)
                for state in STATES:
                    voltage_ratio = table[f"{state}_rv_re"] + 1j * table[f"{state}_rv_im"]
                    current_ratio = table[f"{state}_ri_re"] + 1j * table[f"{state}_ri_im"]
                    gain = loop_gain(voltage_ratio, current_ratio)
                    margin, _ = phase_margin(table["frequency"], gain, f"{path.name} array {state}")
                    if worst is None or margin < worst:
                        worst = margin
        results[figure_name] = worst
    return results


def report():
    for name, value in margins(run_folder()).items():
        figure(name, value)


def main():
    return post("loop", report)


if __name__ == "__main__":
    sys.exit(main())
