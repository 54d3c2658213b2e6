"""Curves of the datasheet, drawn from recorded runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import settle, spectrum, sweep, waves
from .data import MeasurementError, read_table
from .model import CONVERSION_COLUMNS, RECORD, codes_in_lsb

ROOT = Path(__file__).resolve().parents[1]
SIZE = (6.4, 4.0)
DPI = 100
MODEL_SOURCE = "real-number model"
SETTLE_SOURCE = "transistors, drivers and bias extracted, other blocks schematic"
AUTO_COLOUR, UNITY_COLOUR = "tab:blue", "tab:orange"
GROUP = 64


def footer(folder, source, commit):
    """Bench, corner and commit of a signoff run folder (.../spec/BENCH/CORNER), never its path."""
    folder = Path(folder).resolve()
    return f"{folder.parent.name} bench at {folder.name}, commit {commit}, {source}"


def figure():
    fig = Figure(figsize=SIZE, dpi=DPI)
    axes = fig.add_subplot()
    fig.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.18)
    return fig, axes


def save(fig, axes, path, note):
    axes.grid(True, linewidth=0.4, color="0.85")
    fig.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    return path


def model_table(folder, name):
    return read_table(Path(folder) / f"{name}_model.txt", CONVERSION_COLUMNS)


def record_of(table, mode):
    codes = codes_in_lsb(table, mode)
    if codes.size != RECORD:
        raise MeasurementError(f"a record of {codes.size} conversions, where {RECORD} were expected")
    return codes


def spectrum_lines(axes, record, colour, label):
    frequency, level = spectrum.spectrum_dbfs(record)
    axes.plot(frequency[1:] / 1e6, level[1:], color=colour, linewidth=0.5, label=label)


def spectrum_axes(axes, title):
    axes.set_xlim(0, spectrum.RATE / 2e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="lower left", fontsize=8, framealpha=0.9)


def sub_adc(folder, out, commit):
    tone = spectrum.tone_bin(RECORD)
    record = record_of(model_table(folder, "unity_full"), 1)
    sndr = spectrum.tone_sndr(record, tone)
    fig, axes = figure()
    spectrum_lines(axes, record, UNITY_COLOUR, f"unity path only, 0 dBFS, SNDR {sndr:.1f} dB")
    spectrum_axes(axes, f"Sub-ADC spectrum, {spectrum.tone_frequency(tone, RECORD) / 1e6:.3f} MHz tone, {RECORD} samples")
    return save(fig, axes, out, footer(folder, MODEL_SOURCE, commit))


def companding(folder, out, commit):
    tone = spectrum.tone_bin(RECORD)
    auto = record_of(model_table(folder, "auto_small"), 0)
    unity = record_of(model_table(folder, "unity_small"), 1)
    sndr_auto, sndr_unity = spectrum.tone_sndr(auto, tone), spectrum.tone_sndr(unity, tone)
    fig, axes = figure()
    spectrum_lines(axes, auto, AUTO_COLOUR, f"automatic, SNDR {sndr_auto:.1f} dB")
    spectrum_lines(axes, unity, UNITY_COLOUR, f"unity path only, SNDR {sndr_unity:.1f} dB")
    spectrum_axes(axes, f"Spectra at -20 dBFS, gain in SNDR {sndr_auto - sndr_unity:.1f} dB")
    return save(fig, axes, out, footer(folder, MODEL_SOURCE, commit))


def floor_lines(axes, record, bins, colour):
    """Mean level of the bins between the carriers, over groups of GROUP bins."""
    frequency, level = spectrum.spectrum_dbfs(record)
    gaps = np.ones(level.size, dtype=bool)
    gaps[0] = False
    gaps[bins] = False
    power = 10 ** (level / 10)
    starts = np.arange(1, level.size - GROUP + 1, GROUP)
    means = [np.mean(power[start:start + GROUP][gaps[start:start + GROUP]]) for start in starts]
    centres = frequency[starts + GROUP // 2]
    axes.plot(centres / 1e6, 10 * np.log10(means), color=colour, linewidth=2.2)
    axes.plot(centres / 1e6, 10 * np.log10(means), color="white", linewidth=0.6)


def carriers(folder, out, commit):
    bins = spectrum.carrier_bins(RECORD)
    auto = record_of(model_table(folder, "carriers_auto"), 0)
    unity = record_of(model_table(folder, "carriers_unity"), 1)
    sndr_auto, sndr_unity = spectrum.multitone_sndr(auto, bins), spectrum.multitone_sndr(unity, bins)
    fig, axes = figure()
    spectrum_lines(axes, auto, AUTO_COLOUR, f"automatic, SNDR {sndr_auto:.1f} dB")
    spectrum_lines(axes, unity, UNITY_COLOUR, f"unity path only, SNDR {sndr_unity:.1f} dB")
    floor_lines(axes, unity, bins, UNITY_COLOUR)
    floor_lines(axes, auto, bins, AUTO_COLOUR)
    axes.text(0.99, 0.03, f"thick lines: mean level between the carriers over {GROUP} bins", transform=axes.transAxes,
              fontsize=7, ha="right", va="bottom")
    spectrum_axes(axes, f"{spectrum.CARRIERS} QPSK carriers, {spectrum.PAPR_DB:g} dB peak to rms")
    return save(fig, axes, out, footer(folder, MODEL_SOURCE, commit))


def sweep_source(heading):
    """The run and commit named by a sweep file's heading."""
    match = re.search(r"from the model run (\S+) \(corner (\S+)\) at commit ([^,]+)", heading)
    if not match:
        raise MeasurementError(f"the sweep file's heading names no run: {heading!r}")
    folder, corner, commit = match.groups()
    return f"run {folder}, corner {corner}, {MODEL_SOURCE}, swept at commit {commit}"


def sndr_curves(sweep_file, out):
    heading, columns = sweep.read_csv(sweep_file)
    rows = list(zip(*(columns[name] for name in sweep.COLUMNS)))
    gain = sweep.sndr_difference(rows)
    fig, axes = figure()
    axes.plot(columns["level_dbfs"], columns["sndr_unity_db"], "s-", color=UNITY_COLOUR, markersize=3,
              linewidth=1, label="unity path only")
    axes.plot(columns["level_dbfs"], columns["sndr_auto_db"], "o-", color=AUTO_COLOUR, markersize=3,
              linewidth=1, label=f"automatic, {gain:.1f} dB above at {sweep.SMALL_DBFS:g} dBFS")
    axes.axvline(sweep.SWITCH_DBFS, color="0.4", linewidth=0.8, linestyle="--")
    axes.text(sweep.SWITCH_DBFS + 0.8, 2, f"switch point\n3/16 of full scale\n{sweep.SWITCH_DBFS:.1f} dBFS",
              fontsize=7, color="0.3", ha="left", va="bottom")
    axes.set_xlim(columns["level_dbfs"].min() - 1, 1)
    axes.set_ylim(min(0, np.floor(columns["sndr_unity_db"].min() / 10) * 10), 65)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against input level, tone near Nyquist", fontsize=10)
    axes.legend(loc="upper left", fontsize=8, framealpha=0.9)
    return save(fig, axes, out, sweep_source(heading))


def recovery(folder, out, commit):
    """High-gain array's differential around the steps and the ramps out of full-scale overload."""
    table = read_table(Path(folder) / "settle.txt", settle.COLUMNS)
    errors, held = settle.measure(table)
    instants = settle.sampling_instants(table, "onh")
    time_us = table["time"] * 1e6
    output = table["hg"]
    pins = table["pin"]

    # the driver inverts, so the reference takes the sign of the output against the pins below the clamp
    linear = np.abs(waves.HIGH_GAIN * pins) < 1.0
    if linear.sum() < 10 or not np.any(output[linear] * pins[linear]):
        raise MeasurementError("the settle run has no high-gain output below the clamp")
    sign = float(np.sign(np.sum(output[linear] * pins[linear])))
    fig, axes = figure()
    axes.plot(time_us, sign * waves.HIGH_GAIN * pins, color="0.6", linewidth=0.7, linestyle="--",
              label=f"{sign * waves.HIGH_GAIN:g} times the pins")
    axes.plot(time_us, output, color=AUTO_COLOUR, linewidth=0.9, label="high-gain array, bottom plates")
    times = np.array([instants[name] for name in settle.SCHEDULE])
    sampled = waves.value_at(table["time"], output, times)
    axes.plot(times * 1e6, sampled, "v", color="k", markersize=4, label="sampling instants")
    for name in errors:
        index = settle.SCHEDULE.index(name)
        axes.annotate(name.replace("_", " "), (times[index] * 1e6, sampled[index]), textcoords="offset points",
                      xytext=(0, 9), ha="center", fontsize=7)
    text = ", ".join(f"{name.replace('_', ' ')} {value * 1e3:+.2f} mV" for name, value in errors.items()
                     if held[name] < waves.THRESHOLD_LSB)
    axes.text(0.99, 0.03, f"error at the instant: {text}", transform=axes.transAxes, fontsize=7,
              ha="right", va="bottom", bbox={"facecolor": "white", "edgecolor": "0.8", "linewidth": 0.5})
    axes.set_xlim(time_us[0], time_us[-1])
    axes.set_ylim(-2.2, 2.2)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Differential (V)")
    axes.set_title("High-gain path recovering from full-scale overload", fontsize=10)
    axes.legend(loc="upper left", fontsize=7, framealpha=0.9)
    return save(fig, axes, out, footer(folder, SETTLE_SOURCE, commit))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, required=True, help="model run folder")
    parser.add_argument("--settle", type=Path, required=True, help="settle run folder")
    parser.add_argument("--sweep", type=Path, default=ROOT / "doc" / "sweep.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--commit", required=True, help="commit that the model and settle runs were made at")
    options = parser.parse_args(arguments)
    try:
        made = [
            sub_adc(options.model, options.out / "sub_adc_spectrum.png", options.commit),
            companding(options.model, options.out / "companding_spectra.png", options.commit),
            carriers(options.model, options.out / "carriers_spectrum.png", options.commit),
            sndr_curves(options.sweep, options.out / "sndr_level.png"),
            recovery(options.settle, options.out / "overload_recovery.png", options.commit),
        ]
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
