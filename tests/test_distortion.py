import numpy as np
import pytest

from lesgain import distortion
from lesgain.data import MeasurementError
from pathlib import Path

CASES = Path(__file__).parent / "cases"
FREQUENCY = distortion.FREQUENCY


def waveform(harmonics=(), spurs=(), periods=3, amplitude=0.8, sign=1):
    """An uneven time grid, as ngspice gives it, over whole periods of a tone with added terms.

    harmonics and spurs are (multiple of the tone frequency, level in dBc) pairs.
    """
    steps = np.cumsum(np.resize([0.3e-9, 0.5e-9, 0.2e-9], 20000))
    time = np.concatenate(([0], steps[steps < periods / FREQUENCY]), axis=None)
    time = np.append(time, periods / FREQUENCY)
    phase = 2 * np.pi * FREQUENCY * time
    signal = amplitude * np.sin(phase + 0.4)
    for multiple, level in (*harmonics, *spurs):
        signal += amplitude * 10 ** (level / 20) * np.sin(multiple * phase + 1.1)
    return time, sign * signal + 0.02


def test_third_harmonic_reads_its_level():
    thd, sndr = distortion.distortion(*waveform(harmonics=[(3, -60)]), FREQUENCY)
    assert thd == pytest.approx(-60, abs=0.01)
    assert sndr == pytest.approx(60, abs=0.01)


def test_twice_the_harmonic_is_six_db_more():
    thd, _ = distortion.distortion(*waveform(harmonics=[(3, -60 + 20 * np.log10(2))]), FREQUENCY)
    assert thd == pytest.approx(-53.98, abs=0.01)


def test_harmonics_add_as_powers():
    thd, _ = distortion.distortion(*waveform(harmonics=[(2, -60), (5, -60)]), FREQUENCY)
    assert thd == pytest.approx(-60 + 10 * np.log10(2), abs=0.01)


def test_inverted_waveform_reads_the_same():
    upright, _ = distortion.distortion(*waveform(harmonics=[(3, -66)]), FREQUENCY)
    inverted, _ = distortion.distortion(*waveform(harmonics=[(3, -66)], sign=-1), FREQUENCY)
    assert upright == pytest.approx(-66, abs=0.01)
    assert inverted == pytest.approx(upright, abs=1e-6)


def test_spur_between_harmonics_counts_in_sndr_only():
    # over two periods, bin 3 lies at 1.5 times the tone, which is no harmonic
    thd, sndr = distortion.distortion(*waveform(harmonics=[(3, -60)], spurs=[(1.5, -50)]), FREQUENCY, periods=2)
    assert thd == pytest.approx(-60, abs=0.01)
    assert sndr == pytest.approx(-10 * np.log10(1e-5 + 1e-6), abs=0.01)


def test_short_record_fails():
    time, signal = waveform(periods=0.5)
    with pytest.raises(MeasurementError, match="shorter"):
        distortion.distortion(time, signal, FREQUENCY)


def test_no_tone_fails():
    time, _ = waveform()
    with pytest.raises(MeasurementError, match="no tone"):
        distortion.distortion(time, np.zeros_like(time), FREQUENCY)


def write(path, time, pin, hg, unity):
    rows = np.column_stack([time, pin, hg, unity])
    path.write_text("time pin hg unity\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_each_path_is_read_from_its_own_run(tmp_path, monkeypatch, capsys):
    time, tone = waveform()
    _, unity = waveform(harmonics=[(3, -58)])
    _, high = waveform(harmonics=[(2, -71)])
    write(tmp_path / "distortion_full.txt", time, tone, tone, unity)
    write(tmp_path / "distortion_small.txt", time, tone / 10, high, tone / 10)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert distortion.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["unity_thd_dbc"]) == pytest.approx(-58, abs=0.01)
    assert float(figures["hg_thd_dbc"]) == pytest.approx(-71, abs=0.01)


def test_garbled_file_fails(tmp_path, monkeypatch):
    time, tone = waveform()
    write(tmp_path / "distortion_small.txt", time, tone, tone, tone)
    (tmp_path / "distortion_full.txt").write_text((CASES / "distortion_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert distortion.main() != 0


def test_missing_run_fails(tmp_path, monkeypatch):
    time, tone = waveform()
    write(tmp_path / "distortion_full.txt", time, tone, tone, tone)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert distortion.main() != 0


def test_path_distortion_reads_each_path_from_its_own_run(tmp_path):
    time, tone = waveform()
    _, unity = waveform(harmonics=[(3, -58)])
    _, high = waveform(harmonics=[(2, -71)])
    _, pin = waveform(harmonics=[(3, -80)])
    write(tmp_path / "distortion_full.txt", time, pin, unity, unity)
    write(tmp_path / "distortion_small.txt", time, tone / 10, high, tone / 10)
    assert distortion.path_distortion(tmp_path) == pytest.approx((-58, -71, -80), abs=0.01)


def test_path_distortion_needs_both_runs(tmp_path):
    time, tone = waveform()
    write(tmp_path / "distortion_small.txt", time, tone, tone, tone)
    with pytest.raises(MeasurementError):
        distortion.path_distortion(tmp_path)
