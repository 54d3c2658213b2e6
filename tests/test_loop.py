import numpy as np
import pytest

from lesgain import loop
from lesgain.data import MeasurementError

COLUMNS = ["on_rv_re", "on_rv_im", "on_ri_re", "on_ri_im", "off_rv_re", "off_rv_im", "off_ri_re", "off_ri_im"]


def two_pole(frequency, gain=1000.0, first=1e4, second=30e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain=1000.0, first=1e4, second=30e6):
    grid = np.logspace(3, 10, 200001)
    value = two_pole(grid, gain, first, second)
    index = np.argmin(np.abs(np.abs(value) - 1))
    return 180 + np.degrees(np.angle(value[index]))


def ratios(gain, forward=1e-6, back=1e-3):
    """Injection ratios of a one-way loop with the given loop gain, forward and return admittances."""
    transfer = gain * (forward + back)
    voltage_ratio = -(forward + transfer) / back
    current_ratio = (transfer + back) / forward
    return voltage_ratio, current_ratio


def write_run(folder, name, margins):
    frequency = np.logspace(4, 9.7, 115)
    lines = ["frequency " + " ".join(COLUMNS)]
    columns = []
    for second in margins:
        voltage_ratio, current_ratio = ratios(two_pole(frequency, second=second))
        columns += [voltage_ratio.real, voltage_ratio.imag, current_ratio.real, current_ratio.imag]
    for row in range(frequency.size):
        lines.append(" ".join(f"{value:.12e}" for value in [frequency[row]] + [column[row] for column in columns]))
    (folder / name).write_text("\n".join(lines) + "\n")


def test_loop_gain_of_a_one_way_loop():
    gain = np.array([100.0, 3 - 4j, 0.5j])
    voltage_ratio, current_ratio = ratios(gain, forward=2e-5, back=1e-3)
    assert loop.loop_gain(voltage_ratio, current_ratio) == pytest.approx(gain)


def test_loop_gain_sign_follows_the_feedback():
    voltage_ratio, current_ratio = ratios(np.array([-50.0]))
    assert loop.loop_gain(voltage_ratio, current_ratio)[0].real < 0


def test_margin_of_two_poles():
    frequency = np.logspace(3, 10, 141)
    margin, crossing = loop.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(exact_margin(), abs=0.3)
    assert 8e6 < crossing < 11e6


def test_margin_tracks_the_second_pole():
    frequency = np.logspace(3, 10, 141)
    low, _ = loop.phase_margin(frequency, two_pole(frequency, second=3e6))
    high, _ = loop.phase_margin(frequency, two_pole(frequency, second=60e6))
    assert low == pytest.approx(exact_margin(second=3e6), abs=0.3)
    assert high == pytest.approx(exact_margin(second=60e6), abs=0.3)
    assert low < 45 < high


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError, match="never falls"):
        loop.phase_margin(frequency, two_pole(frequency))


def test_two_crossings_fail():
    frequency = np.logspace(3, 10, 141)
    decades = np.log10(frequency)
    magnitude = 2 - 0.8 * (decades - 3) + 2 * np.exp(-(((decades - 7) / 0.3) ** 2))
    gain = 10**magnitude * np.exp(-0.5j * np.pi)
    with pytest.raises(MeasurementError, match="more than once"):
        loop.phase_margin(frequency, gain)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        loop.phase_margin(frequency, -two_pole(frequency))


def test_phase_risen_a_turn_fails():
    frequency = np.logspace(3, 10, 141)
    turn = np.exp(2j * np.pi * np.minimum(frequency / 1e6, 1))
    with pytest.raises(MeasurementError, match="above its low-frequency value"):
        loop.phase_margin(frequency, two_pole(frequency) * turn)


def test_gain_below_one_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasurementError, match="below 1"):
        loop.phase_margin(frequency, 1e-3 * two_pole(frequency))


def full_run(folder, high_gain, unity, common):
    for point, (on, off) in enumerate(high_gain):
        write_run(folder, f"loop_hgdm_{point}.txt", [on, off])
    write_run(folder, "loop_unitydm_0.txt", unity)
    write_run(folder, "loop_hgcm_0.txt", [common[0], common[0]])
    write_run(folder, "loop_unitycm_0.txt", [common[1], common[1]])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_is_picked_in_either_order(tmp_path, order):
    states = [10e6, 60e6]
    points = [(60e6, 60e6), (states[order], states[1 - order])]
    commons = [20e6, 60e6] if order else [60e6, 20e6]
    full_run(tmp_path, points, [60e6, 30e6][:: 1 if order else -1], commons)
    results = loop.margins(tmp_path)
    assert results["pm_hg_deg"] == pytest.approx(exact_margin(second=10e6), abs=0.3)
    assert results["pm_unity_deg"] == pytest.approx(exact_margin(second=30e6), abs=0.3)
    assert results["pm_cm_deg"] == pytest.approx(exact_margin(second=20e6), abs=0.3)


def test_missing_loop_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "loop_hgdm_0.txt", [60e6, 60e6])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() != 0


def test_garbled_table_fails(tmp_path, monkeypatch):
    full_run(tmp_path, [(60e6, 60e6)], [60e6, 60e6], [60e6, 60e6])
    garbled = (loop.__file__.rsplit("/lesgain/", 1)[0]) + "/tests/cases/loop_garbled.txt"
    (tmp_path / "loop_hgdm_1.txt").write_text(open(garbled).read())
    with pytest.raises(MeasurementError):
        loop.margins(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() != 0


def test_good_run_prints_three_figures(tmp_path, monkeypatch, capsys):
    full_run(tmp_path, [(60e6, 60e6)], [60e6, 60e6], [60e6, 60e6])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 0
    printed = capsys.readouterr().out.split("\n")
    assert [line.split(" = ")[0] for line in printed if line] == ["pm_hg_deg", "pm_unity_deg", "pm_cm_deg"]
