from pathlib import Path

import numpy as np
import pytest

from lesgain import settle, waves
from lesgain.data import MeasurementError, read_table

GAIN = -3.917
LSB = waves.LSB
AVDD = 1.8
PERIOD = 500e-9
DELAY = 15e-9

# pin level at the sampling instant, pin slope there, value held on the unity array in LSB
SAMPLES = {
    "warm-up": (0.0, 0.0, 0.1),
    "plus_full": (0.8, 0.0, 246.5),
    "ramp_plus": (26 * LSB, -5e6, 45.4),
    "minus_full": (-0.8, 0.0, 246.5),
    "ramp_minus": (-26 * LSB, 5e6, 45.5),
    "ramp_reference": (55 * LSB, 2.5e6, 45.0),
    "plus_full_again": (0.8, 0.0, 246.5),
    "step_minus": (-45 * LSB, 0.0, 44.98),
    "held_minus": (-45 * LSB, 0.0, 44.98),
    "minus_full_again": (-0.8, 0.0, 246.5),
    "step_plus": (45 * LSB, 0.0, 44.98),
    "held_plus": (45 * LSB, 0.0, 44.98),
}
RATIOS = {"ramp_plus": -2, "ramp_minus": 2}


def run_table(errors=None, held=None, step=0.25e-9, kick=0.0):
    """A settle run whose high-gain path is linear with a lag of DELAY, plus errors by sample name.

    kick adds a disturbance to every array from 0.5 ns before each sampling instant on.
    """
    errors, held = errors or {}, held or {}
    time = np.arange(0, (len(SAMPLES) + 1) * PERIOD, step)
    table = {name: np.zeros_like(time) for name in settle.COLUMNS}
    table["time"] = time
    table["avdd"][:] = AVDD
    table["onu"][:] = AVDD
    table["onh"][:] = AVDD
    for index, (name, (level, slope, unity)) in enumerate(SAMPLES.items()):
        instant = (index + 0.5) * PERIOD
        table["onu"] -= AVDD * np.clip((time - instant) / 0.1e-9 + 0.5, 0, 1)
        table["onu"] += AVDD * np.clip((time - instant - 200e-9) / 0.1e-9, 0, 1)
        table["onh"] -= AVDD * np.clip((time - instant - 0.05e-9) / 0.1e-9 + 0.5, 0, 1)
        table["onh"] += AVDD * np.clip((time - instant - 200e-9) / 0.1e-9, 0, 1)
        near = np.abs(time - instant) < 40e-9
        disturbed = near & (time > instant - 0.5e-9)
        pin = level + slope * (time - instant)
        table["pin"][near] = pin[near]
        table["hg"][near] = GAIN * (pin[near] - slope * DELAY) + 0.004 + errors.get(name, 0.0)
        table["unity"][near] = -np.sign(level or 1) * (held.get(name, unity) * LSB - slope * (time[near] - instant))
        table["hg"][disturbed] += kick
        table["unity"][disturbed] += kick
    return table


def pins():
    return {name: level for name, (level, _, _) in SAMPLES.items()}


def linear(levels, offset=0.004):
    return {name: GAIN * value + offset for name, value in levels.items()}


def held(**changes):
    values = {case: SAMPLES[case][2] for case in (*settle.STEPS, *settle.RAMPS)}
    values.update(changes)
    return values


def test_settled_cases_have_no_error():
    errors = settle.settling_errors(pins(), linear(pins()), RATIOS)
    assert max(abs(value) for value in errors.values()) < 1e-12


def test_each_case_error_has_its_sign_and_size():
    output = linear(pins())
    output["step_minus"] += 2e-3
    output["step_plus"] -= 5e-3
    output["ramp_plus"] += 1e-3
    output["ramp_minus"] -= 0.7e-3
    errors = settle.settling_errors(pins(), output, RATIOS)
    assert errors["step_minus"] == pytest.approx(2e-3)
    assert errors["step_plus"] == pytest.approx(-5e-3)
    assert errors["ramp_plus"] == pytest.approx(1e-3)
    assert errors["ramp_minus"] == pytest.approx(-0.7e-3)


def test_a_ramp_lag_scales_with_the_signed_slope_ratio():
    output = linear(pins())
    output["ramp_reference"] += 0.05
    output["ramp_plus"] -= 0.1
    output["ramp_minus"] += 0.1
    errors = settle.settling_errors(pins(), output, RATIOS)
    assert errors["ramp_plus"] == pytest.approx(0, abs=1e-12)
    assert errors["ramp_minus"] == pytest.approx(0, abs=1e-12)
    errors = settle.settling_errors(pins(), output, {"ramp_plus": 2, "ramp_minus": 1})
    assert errors["ramp_plus"] == pytest.approx(-0.2)
    assert errors["ramp_minus"] == pytest.approx(0.05)


def test_a_pin_difference_is_corrected_by_the_gain():
    levels = pins()
    levels["step_minus"] += 0.5e-3
    levels["ramp_plus"] -= 2e-3
    levels["ramp_reference"] += 1e-3
    errors = settle.settling_errors(levels, linear(levels), RATIOS)
    assert errors["step_minus"] == pytest.approx(0, abs=1e-12)
    assert errors["ramp_plus"] == pytest.approx(0, abs=1e-12)
    assert errors["ramp_minus"] == pytest.approx(0, abs=1e-12)


def test_the_worst_error_in_both_orders():
    first = {"step_minus": 1e-3, "step_plus": 0.2e-3, "ramp_plus": -3e-3, "ramp_minus": 2e-3}
    second = {"step_minus": -3e-3, "step_plus": 0.2e-3, "ramp_plus": 1e-3, "ramp_minus": 2e-3}
    assert settle.worst_error(first, held()) == pytest.approx(3e-3)
    assert settle.worst_error(second, held()) == pytest.approx(3e-3)


def test_a_case_that_the_unity_path_converts_is_left_out():
    errors = {"step_minus": 1e-3, "step_plus": 0.2e-3, "ramp_plus": 40e-3, "ramp_minus": 2e-3}
    assert settle.worst_error(errors, held(ramp_plus=46.3)) == pytest.approx(2e-3)
    assert settle.worst_error(errors, held(ramp_plus=45.9)) == pytest.approx(40e-3)


def test_both_ramps_in_the_window_pass():
    settle.check_aim(held(ramp_plus=45.0, ramp_minus=45.9))


@pytest.mark.parametrize("ramp", ["ramp_plus", "ramp_minus"])
@pytest.mark.parametrize("value", [44.9, 46.0, 63.5])
def test_a_ramp_outside_the_window_fails(ramp, value):
    with pytest.raises(MeasurementError):
        settle.check_aim(held(**{ramp: value}))


def test_held_value_is_the_trend_before_the_instant():
    time = np.linspace(0, 100e-9, 4001)
    ramp = 0.2 - 5e6 * time
    disturbed = ramp + np.where(time > 49.5e-9, 3e-3, 0.0)
    value, rate = settle.held_value(time, disturbed, 50e-9)
    assert value == pytest.approx(0.2 - 5e6 * 50e-9, abs=1e-9)
    assert rate == pytest.approx(-5e6)


def test_measure_recovers_known_errors_through_the_lag():
    errors, held_values = settle.measure(run_table({"ramp_minus": 1.5e-3, "step_plus": -0.4e-3}, kick=5e-3))
    assert errors["ramp_minus"] == pytest.approx(1.5e-3, abs=1e-6)
    assert errors["ramp_plus"] == pytest.approx(0, abs=1e-6)
    assert errors["step_plus"] == pytest.approx(-0.4e-3, abs=1e-6)
    assert errors["step_minus"] == pytest.approx(0, abs=1e-6)
    assert held_values["ramp_plus"] == pytest.approx(45.4)
    assert held_values["ramp_minus"] == pytest.approx(45.5)


def test_report_of_a_run(tmp_path, monkeypatch, capsys):
    table = run_table({"ramp_plus": -2.0e-3, "ramp_minus": 1.5e-3})
    path = tmp_path / "settle.txt"
    names = settle.COLUMNS
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 0
    assert "error_mv = 2" in capsys.readouterr().out


def test_report_fails_with_a_ramp_out_of_the_window(tmp_path, monkeypatch, capsys):
    table = run_table(held={"ramp_minus": 63.5})
    path = tmp_path / "settle.txt"
    names = settle.COLUMNS
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    assert "error_mv" not in capsys.readouterr().out


def test_a_missing_sampling_instant_fails():
    table = run_table()
    table["onh"][table["time"] > 5.5e-6] = AVDD
    with pytest.raises(MeasurementError):
        settle.measure(table)


def test_a_run_without_its_reference_ramp_fails():
    table = run_table()
    instant = 5.5 * PERIOD
    near = np.abs(table["time"] - instant) < 40e-9
    table["pin"][near] = 0.0
    with pytest.raises(MeasurementError):
        settle.measure(table)


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time avdd onu pin unity hg\n0 1.8 1.8 0 0 0\n1e-9 1.8 1.8 0 0 0\n")
    with pytest.raises(MeasurementError):
        read_table(path, settle.COLUMNS)


def test_a_garbled_table_fails():
    with pytest.raises(MeasurementError):
        read_table(Path(__file__).parent / "cases" / "settle_garbled.txt", settle.COLUMNS)
