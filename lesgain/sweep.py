"""SNDR of the real-number model against input level, in automatic and unity-only mode."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spectrum
from .data import MeasurementError
from .model import RECORD, Model, codes_in_lsb, read_parameters

ROOT = Path(__file__).resolve().parents[1]
LEVELS_DBFS = sorted(set(range(-60, 1, 3)) | {-20})
AUTO, UNITY = 0, 1
COLUMNS = ["level_dbfs", "sndr_auto_db", "sndr_unity_db", "high_gain_share"]
SMALL_DBFS = -20.0
EQUAL_SNDR_DB = 30.0
SWITCH_DBFS = 20 * np.log10(3 / 16)
MODEL_FILES = ["model", "rtl", "lesgain/model.py", "lesgain/sweep.py", "lesgain/spectrum.py", "lesgain/waves.py",
               "lesgain/data.py"]


def sweep(convert, levels, workers=3):
    """Rows of (level, SNDR auto, SNDR unity, share of high-gain samples) from convert(level, mode).

    convert returns a conversion table with word and gain columns of RECORD conversions.
    """
    tone = spectrum.tone_bin(RECORD)
    jobs = [(level, mode) for level in levels for mode in (AUTO, UNITY)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        tables = list(pool.map(lambda job: convert(*job), jobs))
    found = dict(zip(jobs, tables))

    rows = []
    for level in levels:
        auto, unity = found[(level, AUTO)], found[(level, UNITY)]
        if np.any(unity["gain"] != 0):
            raise MeasurementError(f"the unity-only run at {level} dBFS holds high-gain samples")
        rows.append((float(level),
                     spectrum.tone_sndr(codes_in_lsb(auto, AUTO), tone),
                     spectrum.tone_sndr(codes_in_lsb(unity, UNITY), tone),
                     float(np.mean(auto["gain"]))))
    return rows


def sndr_difference(rows, level=SMALL_DBFS):
    """SNDR of automatic mode above unity-only mode at one swept level."""
    for row in rows:
        if row[0] == level:
            return row[1] - row[2]
    raise MeasurementError(f"the sweep holds no level of {level} dBFS")


def level_at(levels, sndr, target):
    """Lowest level at which an SNDR curve rises through target, interpolated."""
    above = np.nonzero(sndr >= target)[0]
    if not above.size or above[0] == 0:
        raise MeasurementError(f"the curve does not rise through {target} dB within the sweep")
    index = above[0]
    return float(np.interp(target, sndr[[index - 1, index]], levels[[index - 1, index]]))


def level_shift(rows, target=EQUAL_SNDR_DB):
    """How much lower in dBFS automatic mode reaches an SNDR of target than unity-only mode does."""
    table = np.array(rows, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2:
        raise MeasurementError("the sweep holds fewer than two levels")
    order = np.argsort(table[:, 0])
    levels = table[order, 0]
    return level_at(levels, table[order, 2], target) - level_at(levels, table[order, 1], target)


def write_csv(path, rows, heading):
    lines = [f"# {heading}", ",".join(COLUMNS)]
    lines += [f"{level:.1f},{auto:.3f},{unity:.3f},{share:.4f}" for level, auto, unity, share in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """(heading, columns by name) of a sweep file; every column must be there with a number in every row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# "):
        raise MeasurementError(f"{path} does not begin with its heading and hold at least two levels")
    header = lines[1].split(",")
    if header != COLUMNS:
        raise MeasurementError(f"{path} has the columns {header}, where {COLUMNS} were expected")
    try:
        values = np.array([line.split(",") for line in lines[2:]], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(COLUMNS) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a row is short or holds a value that is not finite")
    return lines[0][2:], {name: values[:, index] for index, name in enumerate(COLUMNS)}


def commit():
    """Short commit of the working tree, marked when the model or the scripts of the sweep differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasurementError("the working tree has no git commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *MODEL_FILES], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if changed else "")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="model run folder holding model_parameters.txt")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sweep.csv")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args(arguments)
    try:
        parameters = read_parameters(options.run / "model_parameters.txt")
        options.build.mkdir(parents=True, exist_ok=True)
        model = Model(options.build, parameters)
        tone = spectrum.tone_bin(RECORD)
        made_at = commit()

        def convert(level, mode):
            name = f"sweep_{'auto' if mode == AUTO else 'unity'}_{-level:02d}"
            return model.tone(name, 10 ** (level / 20), mode, tone)

        rows = sweep(convert, LEVELS_DBFS, options.workers)
        corner = options.run.resolve().name
        heading = (f"made by python3 -m lesgain.sweep from the model run {options.run} (corner {corner}) "
                   f"at commit {made_at}, real-number model, tone on bin {tone} of {RECORD}")
        write_csv(options.out, rows, heading)

        for level, auto, unity, share in rows:
            print(f"{level:6.1f} dBFS: auto {auto:6.2f} dB, unity {unity:6.2f} dB, high gain {share:6.1%}")
        print(f"sndr_gain_db = {sndr_difference(rows):.3g} (automatic over unity-only at {SMALL_DBFS:g} dBFS)")
        print(f"level_shift_db = {level_shift(rows):.3g} (level difference at which both modes reach "
              f"{EQUAL_SNDR_DB:g} dB)")
    except MeasurementError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
