"""Spectra and SNDR of coherent output records of the channel."""

import operator

import numpy as np

from .data import MeasurementError
from .waves import HIGH_GAIN, LSB

RATE = 2e6
FULL_SCALE = 0.80
SHORTEST = 4096
CARRIERS = 100
FIRST_CARRIER = 21
PAPR_DB = 12.0
QPSK = np.pi / 4 * np.array([1, 3, 5, 7])
CHUNK = 8192


def numbers(values, name):
    """A one-dimensional float array of finite numbers, or an error naming what is wrong."""
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasurementError(f"the {name} are not numbers")
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"the {name} are not a one-dimensional list, shape {array.shape}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"a value of the {name} is not finite")
    return array


def record_length(length):
    try:
        length = operator.index(length)
    except TypeError:
        raise MeasurementError(f"the record length {length!r} is not an integer") from None
    if length < SHORTEST or length & (length - 1):
        raise MeasurementError(f"a record of {length} samples is not a power of two of at least {SHORTEST}")
    return length


def reconstruct(words, flags, ratio=HIGH_GAIN, offset=0.5):
    """Input estimate in LSB of the 9-bit scale of each conversion.

    A high-gain word (flag 1) is its code, and a unity word (flag 0) is its code shifted left by two.
    The estimate is (code + offset) divided by the path's gain. The codes truncate, so the middle of
    a code lies half a code above it. Without the offset the two paths would sit 0.37 LSB apart,
    which costs about 0.8 dB of SNDR on a full-scale tone.
    """
    words = numbers(words, "words")
    flags = numbers(flags, "flags")
    if words.shape != flags.shape:
        raise MeasurementError(f"{words.size} words against {flags.size} flags")
    try:
        ratio = float(ratio)
    except (TypeError, ValueError):
        raise MeasurementError(f"the gain ratio {ratio!r} is not a number") from None
    if not (np.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"the gain ratio {ratio} is not a positive number")
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasurementError("a flag is neither 0 nor 1")
    if np.any(words != np.round(words)):
        raise MeasurementError("a word is not an integer")

    high = flags == 1
    if np.any(high & ((words < -256) | (words > 255))):
        raise MeasurementError("a high-gain word lies outside -256 to 255")
    if np.any(~high & ((words < -1024) | (words > 1020) | (words % 4 != 0))):
        raise MeasurementError("a unity word is not a multiple of 4 within -1024 to 1020")
    return np.where(high, (words + offset) / ratio, words / 4 + offset)


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number**0.5) + 1))


def tone_bin(length, fraction=0.49):
    """Largest prime bin at or below fraction of the record length, so the tone passes every code."""
    length = record_length(length)
    if not 0 < fraction < 0.5:
        raise MeasurementError(f"a tone at {fraction} of the sample rate is not between DC and Nyquist")
    for candidate in range(int(fraction * length), 1, -1):
        if is_prime(candidate):
            return candidate
    raise MeasurementError(f"no prime bin lies at or below {fraction} of {length} samples")


def tone_frequency(tone, length, rate=RATE):
    """Frequency in Hz of bin tone of a record of length samples."""
    return tone * rate / record_length(length)


def power_spectrum(record):
    """Power of bins 0 to N/2 of a record, one-sided, so a sine of amplitude A reads A**2 / 2."""
    values = numbers(record, "record")
    record_length(values.size)
    power = np.abs(np.fft.rfft(values)) ** 2 / values.size**2
    power[1:-1] *= 2
    return power


def ratio_db(signal, noise):
    if not noise > 0:
        raise MeasurementError("the record holds no noise or distortion to measure against")
    return 10 * np.log10(signal / noise)


def tone_sndr(record, tone):
    """SNDR in dB of a coherent record with a tone on bin tone, without a window.

    Every bin from 1 to N/2 but the tone's own counts as noise and distortion.
    """
    power = power_spectrum(record)
    half = power.size - 1
    try:
        tone = operator.index(tone)
    except TypeError:
        raise MeasurementError(f"the tone bin {tone!r} is not an integer") from None
    if not 1 <= tone < half:
        raise MeasurementError(f"the tone bin {tone} lies outside 1 to {half - 1}")
    if not power[tone] > 0:
        raise MeasurementError(f"the record holds no tone on bin {tone}")
    return ratio_db(power[tone], np.sum(np.delete(power[1:], tone - 1)))


def carrier_bins(length, count=CARRIERS, fraction=0.49):
    """Bins of count carriers in a record of length samples."""
    length = record_length(length)
    if count < 2:
        raise MeasurementError(f"{count} carriers make no multi-carrier signal")

    # odd bins from 21 on, at the widest even spacing that keeps the last one within fraction of the rate
    spacing = 2 * int((fraction * length - FIRST_CARRIER) // (2 * (count - 1)))
    if spacing < 2:
        raise MeasurementError(f"{count} carriers with gaps between them do not fit in {length} samples")
    return FIRST_CARRIER + spacing * np.arange(count)


class Multitone:
    """A sum of cosines of equal amplitude on coherent bins of a record of length samples."""

    def __init__(self, bins, phases, amplitude, length, rate=RATE):
        self.bins = np.asarray(bins)
        self.phases = np.asarray(phases, dtype=float)
        self.amplitude = amplitude
        self.length = record_length(length)
        self.rate = rate

    def __call__(self, times):
        """Value at each of times (s), in the unit of amplitude."""
        times = np.asarray(times, dtype=float)
        cycles = times.ravel() * self.rate / self.length
        values = np.empty(cycles.size)

        # chunks keep the time-by-carrier table small on a fine grid
        for start in range(0, cycles.size, CHUNK):
            angles = 2 * np.pi * np.outer(cycles[start:start + CHUNK], self.bins) + self.phases
            values[start:start + CHUNK] = np.cos(angles).sum(axis=1)
        return self.amplitude * values.reshape(times.shape)

    def peak_to_rms_db(self, oversampling=16):
        """Peak over rms in dB of the waveform over one record period, on oversampling points per sample."""
        points = self.length * operator.index(oversampling)
        values = self(np.arange(points) / (self.rate * oversampling))
        return 20 * np.log10(np.max(np.abs(values)) / np.sqrt(np.mean(values**2)))


def multitone(length, seed, amplitude=FULL_SCALE, count=CARRIERS, rate=RATE):
    """QPSK carriers of equal power whose rms lies PAPR_DB below the peak of a full-scale sine.

    amplitude is that sine's peak in volts differential.
    """
    bins = carrier_bins(length, count)
    phases = QPSK[np.random.default_rng(seed).integers(4, size=count)]
    carrier = amplitude * 10 ** (-PAPR_DB / 20) * np.sqrt(2 / count)
    return Multitone(bins, phases, carrier, length, rate)


def multitone_sndr(record, bins):
    """SNDR in dB of a coherent multi-carrier record with carriers on bins.

    The noise and distortion is the mean power of the bins between the carriers, DC left out, taken
    over all N/2 bins, because the products that fall on the carriers can't be told from them.
    """
    power = power_spectrum(record)
    half = power.size - 1
    bins = np.asarray(bins)
    if bins.dtype.kind not in "iu" or bins.ndim != 1 or bins.size == 0:
        raise MeasurementError("the carrier bins are not a list of integers")
    if np.unique(bins).size != bins.size:
        raise MeasurementError("a carrier bin is given twice")
    if bins.min() < 1 or bins.max() >= half:
        raise MeasurementError(f"a carrier bin lies outside 1 to {half - 1}")

    gaps = np.ones(half + 1, dtype=bool)
    gaps[0] = False
    gaps[bins] = False
    if not gaps.any():
        raise MeasurementError("no bin is left between the carriers")
    signal = np.sum(power[bins])
    if not signal > 0:
        raise MeasurementError("the record holds no carriers")
    return ratio_db(signal, np.mean(power[gaps]) * half)


def spectrum_dbfs(record, full_scale=FULL_SCALE / LSB, rate=RATE):
    """(frequency in Hz, level in dBFS) of bins 0 to N/2, against a sine of peak full_scale in the record's unit."""
    power = power_spectrum(record)
    frequencies = np.arange(power.size) * rate / (2 * (power.size - 1))

    # an empty bin reads -300 dBFS rather than minus infinity, which plots poorly
    levels = 10 * np.log10(np.maximum(power / (full_scale**2 / 2), 1e-30))
    return frequencies, levels
