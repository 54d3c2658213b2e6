import numpy as np
import pytest

from lesgain import spectrum, sweep, waves
from lesgain.data import MeasurementError
from lesgain.model import RECORD

FULL_SCALE_LSB = spectrum.FULL_SCALE / spectrum.LSB
TONE = spectrum.tone_bin(RECORD)
IDEAL_GAIN_DB = 20 * np.log10(waves.HIGH_GAIN)


def ideal_channel(level, mode):
    """Conversions of an ideal channel, gain exactly 3.92, with a little noise so no code repeats exactly."""
    samples = np.arange(RECORD)
    noise = np.random.default_rng(3).normal(0, 0.005, RECORD)
    x = 10 ** (level / 20) * FULL_SCALE_LSB * np.sin(2 * np.pi * TONE * samples / RECORD + 0.2) + noise
    if mode == sweep.UNITY:
        return {"word": 4 * np.floor(x), "gain": np.zeros(RECORD)}
    words, flags = zip(*(waves.ideal_word(value) for value in x))
    return {"word": np.array(words, float), "gain": np.array(flags, float)}


@pytest.fixture(scope="module")
def ideal_rows():
    return sweep.sweep(ideal_channel, [-40, -30, -20, -10, 0], workers=2)


# sweep of an ideal channel

def test_ideal_channel_gains_the_path_ratio_at_minus_20_dbfs(ideal_rows):
    assert sweep.sndr_difference(ideal_rows) == pytest.approx(IDEAL_GAIN_DB, abs=1.0)


def test_ideal_channel_reaches_30_db_lower_by_the_path_ratio(ideal_rows):
    assert sweep.level_shift(ideal_rows) == pytest.approx(IDEAL_GAIN_DB, abs=1.5)


def test_full_scale_takes_the_unity_path_in_both_modes(ideal_rows):
    level, auto, unity, share = ideal_rows[-1]
    assert level == 0
    assert auto == pytest.approx(unity, abs=1.0)
    assert auto == pytest.approx(6.02 * 9 + 1.76, abs=3)

    # a full-scale sine spends asin(46 / 246.9) / (pi / 2) of its time below the threshold
    assert share == pytest.approx(np.arcsin(46 / FULL_SCALE_LSB) / (np.pi / 2), abs=0.01)
    assert ideal_rows[2][3] == 1.0


def test_unity_run_with_high_gain_samples_fails():
    def convert(level, mode):
        return ideal_channel(level, sweep.AUTO)

    with pytest.raises(MeasurementError):
        sweep.sweep(convert, [-20], workers=1)


# figures read from the curves

def curves(shift, order):
    levels = np.arange(-60.0, 1.0, 3.0)
    unity = levels + 56
    auto = np.minimum(levels + 56 + shift, 56)
    rows = list(zip(levels, auto, unity, np.zeros_like(levels)))
    return rows[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_level_shift_is_read_at_equal_sndr_in_either_order(order):
    assert sweep.level_shift(curves(11.7, order)) == pytest.approx(11.7, abs=1e-6)
    assert sweep.level_shift(curves(5.0, order)) == pytest.approx(5.0, abs=1e-6)


def test_level_shift_out_of_reach_fails():
    with pytest.raises(MeasurementError):
        sweep.level_shift(curves(11.7, 1), target=70)
    with pytest.raises(MeasurementError):
        sweep.level_shift(curves(11.7, 1), target=-10)


def test_missing_level_fails():
    with pytest.raises(MeasurementError):
        sweep.sndr_difference(curves(11.7, 1), level=-19)


# the sweep file

def test_file_reads_back(tmp_path):
    rows = curves(11.7, 1)
    sweep.write_csv(tmp_path / "sweep.csv", rows, "made by a test")
    heading, columns = sweep.read_csv(tmp_path / "sweep.csv")
    assert heading == "made by a test"
    assert columns["sndr_auto_db"] == pytest.approx([row[1] for row in rows], abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "# heading\nlevel_dbfs,sndr_auto_db,sndr_unity_db\n-3,50,50\n0,55,55\n",
    "# heading\nlevel_dbfs,sndr_auto_db,sndr_unity_db,high_gain_share\n-3,50,50,0.1\n0,55,,0.1\n",
    "# heading\nlevel_dbfs,sndr_auto_db,sndr_unity_db,high_gain_share\n-3,50,50,0.1\n0,55,nan,0.1\n",
    "level_dbfs,sndr_auto_db,sndr_unity_db,high_gain_share\n-6,50,50,0.1\n-3,50,50,0.1\n0,55,55,0.1\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sweep.read_csv(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sweep.read_csv(tmp_path / "sweep.csv")
