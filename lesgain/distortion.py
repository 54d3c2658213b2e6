"""Harmonic distortion of both paths from the distortion bench."""

import sys

import numpy as np

from lesgain.data import MeasurementError, figure, post, read_table, run_folder

FREQUENCY = 31 / 64 * 2e6
HARMONICS = 9


def phasors(time, signal, frequency, periods=1):
    """Complex amplitudes of the tone's harmonics 0 to N/2 over the last whole periods of a waveform.

    The waveform is read on a uniform grid of 64 points per harmonic span, so the tone sits exactly
    on bin `periods` and harmonic k on bin k * periods.
    """
    span = periods / frequency
    if time.size < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"the record is shorter than {periods} period(s) of {frequency:g} Hz")
    points = 64 * HARMONICS * periods
    grid = time[-1] - span + span * np.arange(points) / points
    values = np.interp(grid, time, signal)
    return np.fft.rfft(values) * 2 / points


def spectrum(time, signal, frequency, periods=1):
    """Amplitudes of the tone's harmonics 0 to N/2 over the last whole periods of a waveform."""
    return np.abs(phasors(time, signal, frequency, periods))


def distortion(time, signal, frequency, periods=1):
    """(THD in dBc over harmonics 2 to 9, SNDR in dB) of a waveform with a tone at frequency.

    The SNDR counts every bin but DC and the tone as noise and distortion.
    """
    amplitudes = spectrum(time, signal, frequency, periods)
    tone = amplitudes[periods]
    if tone <= 0:
        raise MeasurementError("the waveform holds no tone")
    harmonics = amplitudes[2 * periods:(HARMONICS + 1) * periods:periods]
    others = np.delete(amplitudes[1:], periods - 1)
    thd = 10 * np.log10(np.sum(harmonics**2) / tone**2)
    sndr = 10 * np.log10(tone**2 / np.sum(others**2))
    return thd, sndr


def path_distortion(folder):
    """THD in dBc of the unity path at full scale, the high-gain path at -20 dBFS and the pins at full scale."""
    columns = ["time", "pin", "hg", "unity"]
    full = read_table(folder / "distortion_full.txt", columns)
    small = read_table(folder / "distortion_small.txt", columns)
    unity_thd, _ = distortion(full["time"], full["unity"], FREQUENCY)
    hg_thd, _ = distortion(small["time"], small["hg"], FREQUENCY)
    pin_thd, _ = distortion(full["time"], full["pin"], FREQUENCY)
    return unity_thd, hg_thd, pin_thd


def report():
    unity_thd, hg_thd, pin_thd = path_distortion(run_folder())
    figure("unity_thd_dbc", unity_thd)
    figure("hg_thd_dbc", hg_thd)
    figure("pin_thd_dbc", pin_thd)


def main():
    return post("distortion", report)


if __name__ == "__main__":
    sys.exit(main())
