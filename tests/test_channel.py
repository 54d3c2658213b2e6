import numpy as np
import pytest

from lesgain import channel, waves
from lesgain.data import MeasurementError, read_table

LEVELS = [38.5, -43.5, 49.5, -54.5, 43.5, -38.5, 54.5, -49.5]


def ideal_samples(levels, unity_gain=1.0, high_gain=waves.HIGH_GAIN, offset=0.0):
    samples = []
    for x in levels:
        if abs(x) < waves.THRESHOLD_LSB:
            samples.append((x, int(np.floor(high_gain * x + offset)), 1))
        else:
            samples.append((x, 4 * int(np.floor(unity_gain * x + offset)), 0))
    return samples


def test_an_ideal_channel_has_no_error():
    assert np.max(np.abs(channel.level_errors(ideal_samples(LEVELS)))) == 0


def test_a_common_offset_is_removed():
    assert np.max(np.abs(channel.level_errors(ideal_samples(LEVELS, offset=3)))) < 0.3


def test_a_unity_gain_error_shows_at_the_outer_levels():
    # 4 % low: -2.18 LSB at 54.5 and +1.98 at -49.5 before the mean is removed
    errors = channel.level_errors(ideal_samples(LEVELS, unity_gain=0.96))
    assert np.max(np.abs(errors)) == pytest.approx(2.0, abs=0.3)


def test_a_high_gain_of_twice_the_value_is_caught():
    errors = channel.level_errors(ideal_samples(LEVELS, high_gain=2 * waves.HIGH_GAIN))
    assert np.max(np.abs(errors)) > 30


def test_the_worst_is_found_in_either_order():
    samples = ideal_samples(LEVELS)
    bad = (54.5, samples[6][1] + 12, 0)
    first = channel.level_errors([bad] + samples[:6] + samples[7:])
    last = channel.level_errors(samples[:6] + samples[7:] + [bad])
    assert np.max(np.abs(first)) == pytest.approx(np.max(np.abs(last)))
    assert np.max(np.abs(first)) == pytest.approx(2.25)


def test_word_ratio_of_the_ideal_channel():
    assert channel.word_ratio(ideal_samples(LEVELS)) == pytest.approx(waves.HIGH_GAIN / 4, rel=0.02)


def test_word_ratio_sees_a_swapped_sign():
    samples = [(x, -word if gain else word, gain) for x, word, gain in ideal_samples(LEVELS)]
    assert channel.word_ratio(samples) < 0


def test_word_ratio_needs_both_paths():
    with pytest.raises(MeasurementError):
        channel.word_ratio([sample for sample in ideal_samples(LEVELS) if sample[2] == 0])


def test_mean_power_of_a_known_waveform():
    time = np.linspace(0, 1e-6, 1001)
    power = 1e-3 + 1e-3 * (time > 0.5e-6)
    assert channel.mean_power(time, power, 0.25e-6, 0.75e-6) == pytest.approx(1.5e-3, rel=1e-2)
    with pytest.raises(MeasurementError):
        channel.mean_power(time, power, 0.5e-6, 2e-6)


def test_measure_reads_a_whole_run(run):
    levels = [0.0] + LEVELS
    words = ideal_samples(levels)
    for x, word, gain in words:
        run.add(word, gain, inp=x * waves.LSB / 2, inn=-x * waves.LSB / 2)
    table = run.table()
    table["power"] = np.full_like(table["time"], 2e-3)
    samples, errors, power = channel.measure(table)
    assert [round(x, 6) for x, _, _ in samples] == LEVELS
    assert np.max(np.abs(errors)) == 0
    assert power == pytest.approx(2e-3)


def test_measure_refuses_a_short_run(run):
    for x, word, gain in ideal_samples([0.0] + LEVELS[:5]):
        run.add(word, gain, inp=x * waves.LSB / 2, inn=-x * waves.LSB / 2)
    table = run.table()
    table["power"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        channel.measure(table)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "channel.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(valid)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, ["time", "v(valid)"])
    short = tmp_path / "short.txt"
    short.write_text("time valid\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        read_table(short, ["time", "gain"])


def test_main_exits_non_zero_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main() != 0
