import numpy as np
import pytest

from lesgain import spectrum, waves
from lesgain.data import MeasurementError

LENGTH = 8192
TONE = spectrum.tone_bin(LENGTH)
FULL_SCALE_LSB = spectrum.FULL_SCALE / spectrum.LSB


def tone(amplitude, length=LENGTH, index=TONE, offset=0.0):
    samples = np.arange(length)
    return amplitude * np.sin(2 * np.pi * index * samples / length + 0.3) + offset


def noise(rms, seed=7, length=LENGTH):
    return np.random.default_rng(seed).normal(0, rms, length)


def closed_form_db(amplitude, rms):
    return 10 * np.log10(amplitude**2 / 2 / rms**2)


def channel(x):
    words, flags = zip(*(waves.ideal_word(value) for value in x))
    return np.array(words), np.array(flags)


def carrier_record(signal, rms=0.0, seed=11):
    values = signal(np.arange(signal.length) / signal.rate) / spectrum.LSB
    return values + noise(rms, seed, signal.length) if rms else values


# tone choice

def test_tone_bin_is_the_largest_prime_at_or_below_the_target():
    # 0.49 of 4096 is 2007.04, and 2007, 2005 and 2004 are not prime
    assert spectrum.tone_bin(4096) == 2003
    assert spectrum.tone_bin(8192) == 4013
    assert spectrum.tone_bin(4096, 2003.5 / 4096) == 2003
    assert spectrum.tone_bin(4096, 2010.5 / 4096) == 2003
    assert spectrum.tone_bin(4096, 2011.5 / 4096) == 2011


def test_tone_frequency():
    assert spectrum.tone_frequency(2003, 4096) == pytest.approx(2003 / 4096 * 2e6)


@pytest.mark.parametrize("length, fraction", [(2048, 0.49), (6000, 0.49), (4096, 0.5), (4096, 0.0), (4096.0, 0.49)])
def test_bad_tone_choice_fails(length, fraction):
    with pytest.raises(MeasurementError):
        spectrum.tone_bin(length, fraction)


# reconstruction

def test_reconstruction_divides_each_path_by_its_gain():
    words = np.array([196, -255, 188, -1024, 1020])
    flags = np.array([1, 1, 0, 0, 0])
    assert spectrum.reconstruct(words, flags, offset=0) == pytest.approx([50, -255 / 3.92, 47, -256, 255])
    assert spectrum.reconstruct(words, flags) == pytest.approx([196.5 / 3.92, -254.5 / 3.92, 47.5, -255.5, 255.5])
    assert spectrum.reconstruct(words, flags, ratio=3.8)[:2] == pytest.approx([196.5 / 3.8, -254.5 / 3.8])


def test_reconstruction_lands_in_the_middle_of_each_code():
    x = np.random.default_rng(3).uniform(-240, 240, 4000)
    words, flags = channel(x)
    assert set(flags) == {0, 1}
    errors = spectrum.reconstruct(words, flags) - x
    for path, width in ((1, 1 / 3.92), (0, 1.0)):
        assert np.max(np.abs(errors[flags == path])) <= width / 2 + 1e-9
        assert np.mean(errors[flags == path]) == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("words, flags", [
    ([256], [1]), ([1024], [0]), ([186], [0]), ([10.5], [1]), ([10], [2]), ([10, 20], [1]), ([np.nan], [1]), (["10"], [1]),
])
def test_bad_words_fail(words, flags):
    with pytest.raises(MeasurementError):
        spectrum.reconstruct(words, flags)


@pytest.mark.parametrize("ratio", [0, -3.92, np.inf, "high"])
def test_bad_gain_ratio_fails(ratio):
    with pytest.raises(MeasurementError):
        spectrum.reconstruct([10], [1], ratio)


# single tone

def test_tone_in_noise_reads_its_closed_form():
    measured = spectrum.tone_sndr(tone(100) + noise(1), TONE)
    assert measured == pytest.approx(closed_form_db(100, 1), abs=0.2)


def test_dc_is_left_out():
    plain = spectrum.tone_sndr(tone(100) + noise(1), TONE)
    assert spectrum.tone_sndr(tone(100, offset=30) + noise(1), TONE) == pytest.approx(plain, abs=1e-9)


def test_doubled_noise_reads_six_db_less():
    measured = spectrum.tone_sndr(tone(100) + noise(2), TONE)
    assert measured == pytest.approx(closed_form_db(100, 2), abs=0.2)
    assert spectrum.tone_sndr(tone(100) + noise(1), TONE) - measured == pytest.approx(6.02, abs=0.01)


def test_halved_amplitude_reads_six_db_less():
    measured = spectrum.tone_sndr(tone(50) + noise(1), TONE)
    assert measured == pytest.approx(closed_form_db(50, 1), abs=0.2)
    assert spectrum.tone_sndr(tone(100) + noise(1), TONE) - measured == pytest.approx(6.02, abs=0.01)


def test_ideal_quantizer_on_a_full_scale_tone():
    back_off = 20 * np.log10(256 / FULL_SCALE_LSB)
    for length in (4096, LENGTH):
        index = spectrum.tone_bin(length)
        codes = np.floor(tone(FULL_SCALE_LSB, length, index))
        assert spectrum.tone_sndr(codes, index) == pytest.approx(6.02 * 9 + 1.76 - back_off, abs=0.25)


def test_small_tone_gains_the_high_gain_path():
    x = tone(40)
    words, flags = channel(x)
    assert np.all(flags == 1)
    measured = spectrum.tone_sndr(spectrum.reconstruct(words, flags), TONE)
    assert measured == pytest.approx(closed_form_db(40, np.sqrt(1 / 12) / 3.92), abs=0.25)
    unity = spectrum.tone_sndr(np.floor(x), TONE)
    assert measured - unity == pytest.approx(20 * np.log10(3.92), abs=0.3)


def test_large_tone_mixes_paths():
    x = tone(FULL_SCALE_LSB)
    words, flags = channel(x)
    assert 0 < np.mean(flags) < 0.2
    small = np.mean(flags)
    noise_power = (1 - small + small / 3.92**2) / 12
    measured = spectrum.tone_sndr(spectrum.reconstruct(words, flags), TONE)
    assert measured == pytest.approx(closed_form_db(FULL_SCALE_LSB, np.sqrt(noise_power)), abs=0.25)
    assert measured > spectrum.tone_sndr(np.floor(x), TONE)
    assert measured - spectrum.tone_sndr(spectrum.reconstruct(words, flags, offset=0), TONE) > 0.5


def test_measured_gain_ratio_undoes_a_gain_error():
    x = tone(FULL_SCALE_LSB)
    small = np.abs(x) < waves.THRESHOLD_LSB
    words = np.where(small, np.floor(3.8 * x), 4 * np.floor(x))
    flags = small.astype(int)
    matched = spectrum.tone_sndr(spectrum.reconstruct(words, flags, ratio=3.8), TONE)
    nominal = spectrum.tone_sndr(spectrum.reconstruct(words, flags), TONE)
    assert matched - nominal > 2


@pytest.mark.parametrize("record", [
    None, [], np.zeros(2048), np.zeros(6000), ["a"] * LENGTH, np.zeros((2, LENGTH)), np.ones(LENGTH) + 0j,
    np.where(np.arange(LENGTH) == 5, np.nan, tone(100)), np.where(np.arange(LENGTH) == 5, np.inf, tone(100)),
])
def test_garbled_record_fails(record):
    with pytest.raises(MeasurementError):
        spectrum.tone_sndr(record, TONE)
    with pytest.raises(MeasurementError):
        spectrum.multitone_sndr(record, spectrum.carrier_bins(LENGTH))


@pytest.mark.parametrize("index", [0, LENGTH // 2, LENGTH, -TONE, 3.0])
def test_tone_bin_out_of_range_fails(index):
    with pytest.raises(MeasurementError):
        spectrum.tone_sndr(tone(100) + noise(1), index)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError, match="no tone"):
        spectrum.tone_sndr(np.zeros(LENGTH), TONE)


def test_tone_without_noise_fails():
    # a tone at a quarter of the rate takes exact values, so all other bins hold exactly zero
    with pytest.raises(MeasurementError, match="no noise"):
        spectrum.tone_sndr(np.tile([1.0, 0.0, -1.0, 0.0], LENGTH // 4), LENGTH // 4)


# multi-carrier signal

def test_carriers_sit_on_odd_bins_with_gaps():
    bins = spectrum.carrier_bins(LENGTH)
    assert bins.size == 100 and bins[0] == 21 and np.all(bins % 2 == 1)
    assert np.all(np.diff(bins) == 40)
    assert bins[-1] <= 0.49 * LENGTH


def test_carriers_are_qpsk_of_equal_power():
    signal = spectrum.multitone(LENGTH, seed=3)
    assert set(np.round(signal.phases / (np.pi / 4)).astype(int)) == {1, 3, 5, 7}
    assert signal.phases == pytest.approx(spectrum.multitone(LENGTH, seed=3).phases)
    power = spectrum.power_spectrum(signal(np.arange(LENGTH) / signal.rate))
    assert power[signal.bins] == pytest.approx(np.full(100, signal.amplitude**2 / 2), rel=1e-9)
    assert np.sum(np.delete(power, signal.bins)) < 1e-20 * np.sum(power)


def test_rms_lies_twelve_db_below_full_scale():
    signal = spectrum.multitone(LENGTH, seed=3)
    values = signal(np.arange(LENGTH) / signal.rate)
    assert 20 * np.log10(0.8 / np.sqrt(np.mean(values**2))) == pytest.approx(12, abs=1e-9)
    half_scale = spectrum.multitone(LENGTH, seed=3, amplitude=0.4)(np.arange(LENGTH) / signal.rate)
    assert half_scale == pytest.approx(values / 2)


def test_value_at_any_time_is_a_sum_of_cosines():
    signal = spectrum.multitone(4096, seed=5)
    times = np.array([[0.0, 1.234e-6], [2.1e-3 / 3, 5e-3]])
    expected = [[signal.amplitude * np.sum(np.cos(2 * np.pi * signal.bins * time * 2e6 / 4096 + signal.phases))
                 for time in row] for row in times]
    assert signal(times) == pytest.approx(np.array(expected), rel=1e-9)
    period = 4096 / 2e6
    assert signal(times + period) == pytest.approx(signal(times), abs=1e-9)


def test_peak_to_rms_of_known_waveforms():
    single = spectrum.Multitone([5], [0.7], 1.0, 4096)
    assert single.peak_to_rms_db() == pytest.approx(10 * np.log10(2), abs=0.01)

    # cos(a) + cos(2a) peaks at 2 on one side and -1.125 on the other
    upright = spectrum.Multitone([5, 10], [0, 0], 1.0, 4096)
    inverted = spectrum.Multitone([5, 10], [np.pi, np.pi], 1.0, 4096)
    assert upright.peak_to_rms_db() == pytest.approx(20 * np.log10(2), abs=0.01)
    assert inverted.peak_to_rms_db() == pytest.approx(20 * np.log10(2), abs=0.01)


def test_peak_to_rms_of_the_test_signal():
    signal = spectrum.multitone(LENGTH, seed=3)
    crest = signal.peak_to_rms_db()
    values = signal(np.arange(LENGTH) / signal.rate)
    assert crest >= 20 * np.log10(np.max(np.abs(values)) / np.sqrt(np.mean(values**2)))
    assert 8 < crest < 14


def test_multitone_in_noise_reads_its_closed_form():
    signal = spectrum.multitone(LENGTH, seed=3)
    rms = 0.8 * 10 ** (-12 / 20) / spectrum.LSB
    measured = spectrum.multitone_sndr(carrier_record(signal, 1.0), signal.bins)
    assert measured == pytest.approx(20 * np.log10(rms / 1.0), abs=0.2)
    doubled = spectrum.multitone_sndr(carrier_record(signal, 2.0), signal.bins)
    assert measured - doubled == pytest.approx(6.02, abs=0.02)


def test_halved_multitone_reads_six_db_less():
    full = spectrum.multitone(LENGTH, seed=3)
    half = spectrum.multitone(LENGTH, seed=3, amplitude=0.4)
    rms = 0.4 * 10 ** (-12 / 20) / spectrum.LSB
    measured = spectrum.multitone_sndr(carrier_record(half, 1.0), half.bins)
    assert measured == pytest.approx(20 * np.log10(rms), abs=0.2)
    assert spectrum.multitone_sndr(carrier_record(full, 1.0), full.bins) - measured == pytest.approx(6.02, abs=0.01)


def test_noise_is_the_gap_density_over_the_whole_band():
    signal = spectrum.multitone(LENGTH, seed=3)
    record = carrier_record(signal)
    spur = 0.5
    record = record + spur * np.cos(2 * np.pi * 30 * np.arange(LENGTH) / LENGTH)
    gaps = LENGTH // 2 - 100
    carriers = 100 * (signal.amplitude / spectrum.LSB) ** 2 / 2
    expected = 10 * np.log10(carriers / (spur**2 / 2 / gaps * LENGTH / 2))
    assert spectrum.multitone_sndr(record, signal.bins) == pytest.approx(expected, abs=1e-6)


def test_products_on_the_carriers_are_not_counted():
    signal = spectrum.multitone(LENGTH, seed=3)
    record = carrier_record(signal, 1.0)
    on_carrier = record + 5 * np.cos(2 * np.pi * signal.bins[50] * np.arange(LENGTH) / LENGTH)
    measured = spectrum.multitone_sndr(record, signal.bins)
    assert spectrum.multitone_sndr(on_carrier, signal.bins) == pytest.approx(measured, abs=0.05)


@pytest.mark.parametrize("bins", [[], [0, 21], [21, LENGTH // 2], [21, 21], [21.0, 41.0], [[21, 41]], np.arange(1, LENGTH // 2 + 1)])
def test_bad_carrier_bins_fail(bins):
    with pytest.raises(MeasurementError):
        spectrum.multitone_sndr(carrier_record(spectrum.multitone(LENGTH, seed=3), 1.0), bins)


def test_missing_carriers_fail():
    with pytest.raises(MeasurementError, match="no carriers"):
        spectrum.multitone_sndr(np.zeros(LENGTH), spectrum.carrier_bins(LENGTH))


def test_too_many_carriers_for_the_record_fail():
    with pytest.raises(MeasurementError):
        spectrum.carrier_bins(4096, count=2000)


# plotting spectrum

def test_full_scale_tone_reads_zero_dbfs():
    frequencies, levels = spectrum.spectrum_dbfs(tone(FULL_SCALE_LSB))
    assert frequencies[TONE] == pytest.approx(spectrum.tone_frequency(TONE, LENGTH))
    assert frequencies[-1] == pytest.approx(1e6)
    assert levels[TONE] == pytest.approx(0, abs=1e-9)
    assert np.all(np.isfinite(levels))
    assert np.max(np.delete(levels, TONE)) < -200
