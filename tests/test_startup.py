import numpy as np
import pytest

from lesgain import startup
from lesgain.data import MeasurementError
from pathlib import Path

CASES = Path(__file__).parent / "cases"
FINALS = {"vmid": 0.9, "vbn": 0.69, "vbt": 0.75, "vcln": 1.05, "vclp": 0.78, "hgcm": 0.9, "unitycm": 0.9}


def write_run(folder, delays=None, ramp=1e-6, stop=12e-6, overshoot=0.0):
    time = np.linspace(0, stop, 6001)
    columns = {"time": time, "avdd": 1.8 * np.clip(time / ramp, 0, 1)}
    for name, final in FINALS.items():
        delay = (delays or {}).get(name, 0.0)
        level = np.where(time < ramp + delay, final * np.clip(time / ramp, 0, 1) * 0.5, final)
        if overshoot and name == "hgcm":
            level = level + overshoot * ((time > ramp) & (time < ramp + delay + 1e-6))
        columns[name] = level
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    (folder / "startup.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_settled_at_the_ramp_end(tmp_path):
    write_run(tmp_path)
    assert startup.measure(tmp_path) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("late, early", [("vmid", "hgcm"), ("hgcm", "vmid")])
def test_latest_signal_sets_the_time(tmp_path, late, early):
    write_run(tmp_path, delays={late: 2.0e-6, early: 0.5e-6})
    assert startup.measure(tmp_path) == pytest.approx(2.0, abs=0.01)


def test_excursion_after_the_ramp_counts(tmp_path):
    write_run(tmp_path, delays={"hgcm": 0.5e-6}, overshoot=0.05)
    assert startup.measure(tmp_path) == pytest.approx(1.5, abs=0.01)


def test_within_band_is_settled(tmp_path):
    write_run(tmp_path, delays={"hgcm": 0.5e-6}, overshoot=0.005)
    assert startup.measure(tmp_path) == pytest.approx(0.5, abs=0.01)


def test_unsettled_run_fails(tmp_path):
    write_run(tmp_path, delays={"vbn": 11e-6})
    with pytest.raises(MeasurementError, match="not settled"):
        startup.measure(tmp_path)


def test_flat_supply_fails(tmp_path):
    write_run(tmp_path, ramp=1e-6)
    text = (tmp_path / "startup.txt").read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[header.index("avdd")] = "0"
    (tmp_path / "startup.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="never rises"):
        startup.measure(tmp_path)


def test_missing_columns_fail(tmp_path, monkeypatch):
    (tmp_path / "startup.txt").write_text((CASES / "startup_missing_columns.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
