import numpy as np
import pytest

from lesgain import paths
from lesgain.data import MeasurementError
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    (folder / name).write_text(text + "\n")


def write_run(folder, gain_hg=-3.92, gain_unity=-1.0, delay_hg=6e-9, delay_unity=6e-9, supply=1e-3, bow=0.0):
    pin = np.linspace(-0.105, 0.105, 43)
    write(folder, "paths_dc.txt", {"v-sweep": pin + 0.9, "pin": pin,
                                   "hg": gain_hg * pin + bow * np.abs(pin) + 0.01, "unity": gain_unity * pin - 0.003})
    frequency = np.linspace(0.9e6, 1.1e6, 5)
    hg = gain_hg * np.exp(-2j * np.pi * frequency * delay_hg)
    unity = gain_unity * np.exp(-2j * np.pi * frequency * delay_unity)
    write(folder, "paths_ac.txt", {"frequency": frequency, "hg_re": hg.real, "hg_im": hg.imag,
                                   "unity_re": unity.real, "unity_im": unity.imag})
    rejected = supply * np.exp(0.3j) * np.ones_like(frequency)
    write(folder, "paths_supply.txt", {"frequency": frequency, "supply_re": rejected.real, "supply_im": rejected.imag})


def test_exact_paths_give_no_error(tmp_path):
    write_run(tmp_path)
    results = paths.measure(tmp_path)
    assert results["ratio_error_pct"] == pytest.approx(0, abs=1e-9)
    assert results["delay_skew_ns"] == pytest.approx(0, abs=1e-6)
    assert results["psrr_db"] == pytest.approx(20 * np.log10(3.92 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("gain_hg, expected", [(-3.92 * 1.01, 1.0), (-3.92 * 0.98, 2.0)])
def test_ratio_error_either_side(tmp_path, gain_hg, expected):
    write_run(tmp_path, gain_hg=gain_hg)
    assert paths.measure(tmp_path)["ratio_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_ratio_error_uses_unity_gain(tmp_path):
    write_run(tmp_path, gain_hg=-3.92, gain_unity=-1.02)
    assert paths.measure(tmp_path)["ratio_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)


def test_a_symmetric_bow_leaves_the_slope(tmp_path):
    write_run(tmp_path, bow=0.2)
    assert paths.measure(tmp_path)["ratio_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("delays", [(6.3e-9, 6.0e-9), (6.0e-9, 6.3e-9)])
def test_skew_in_both_orders(tmp_path, delays):
    write_run(tmp_path, delay_hg=delays[0], delay_unity=delays[1])
    assert paths.measure(tmp_path)["delay_skew_ns"] == pytest.approx(0.3, rel=1e-6)


def test_large_delays_unwrap(tmp_path):
    write_run(tmp_path, delay_hg=600e-9, delay_unity=500e-9)
    assert paths.measure(tmp_path)["delay_skew_ns"] == pytest.approx(100, rel=1e-6)


def test_psrr_follows_the_supply_gain(tmp_path):
    write_run(tmp_path, supply=0.0392)
    assert paths.measure(tmp_path)["psrr_db"] == pytest.approx(40, abs=1e-6)


def test_short_sweep_fails(tmp_path):
    write_run(tmp_path)
    pin = np.linspace(-0.05, 0.05, 21)
    write(tmp_path, "paths_dc.txt", {"v-sweep": pin, "pin": pin, "hg": -3.92 * pin, "unity": -pin})
    with pytest.raises(MeasurementError, match="does not reach"):
        paths.measure(tmp_path)


def test_short_row_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "paths_dc.txt").write_text((CASES / "paths_short_row.txt").read_text())
    with pytest.raises(MeasurementError):
        paths.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert paths.main() != 0


def test_missing_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "paths_supply.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert paths.main() != 0
