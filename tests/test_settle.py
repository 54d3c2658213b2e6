import pytest

from lesgain import settle, waves

GAIN = -3.917
LSB = waves.LSB


def linear(pins, offset=0.004):
    return {name: GAIN * value + offset for name, value in pins.items()}


def pins():
    return {"zero": 0.0, "plus_full": 0.79, "minus_full": -0.79, "step_minus": -45 * LSB, "held_minus": -45 * LSB,
            "step_plus": 45 * LSB, "held_plus": 45 * LSB, "ramp_zero": 0.0, "ramp_overload": 45 * LSB}


def test_settled_cases_have_no_error():
    errors = settle.settling_errors(pins(), linear(pins()), 2)
    assert max(abs(value) for value in errors.values()) < 1e-12


def test_each_case_error_has_its_sign_and_size():
    output = linear(pins())
    output["step_minus"] += 2e-3
    output["step_plus"] -= 5e-3
    output["ramp_overload"] += 1e-3
    errors = settle.settling_errors(pins(), output, 2)
    assert errors["step_minus"] == pytest.approx(2e-3)
    assert errors["step_plus"] == pytest.approx(-5e-3)
    assert errors["ramp_overload"] == pytest.approx(1e-3)


def test_a_ramp_lag_scales_with_the_slope_ratio():
    output = linear(pins())
    output["ramp_zero"] += 0.05
    output["ramp_overload"] += 0.1
    assert settle.settling_errors(pins(), output, 2)["ramp_overload"] == pytest.approx(0, abs=1e-12)
    assert settle.settling_errors(pins(), output, 1)["ramp_overload"] == pytest.approx(0.05)
    assert settle.settling_errors(pins(), output, 4)["ramp_overload"] == pytest.approx(-0.1)


def test_slope_of_a_ramp():
    import numpy as np
    time = np.linspace(0, 100e-9, 1001)
    assert settle.slope(time, -2.5e6 * time, 50e-9) == pytest.approx(-2.5e6)


def test_a_pin_difference_is_corrected_by_the_gain():
    levels = pins()
    levels["step_minus"] += 0.5e-3
    errors = settle.settling_errors(levels, linear(levels), 2)
    assert errors["step_minus"] == pytest.approx(0, abs=1e-12)


def test_full_scale_errors_in_both_orders():
    good = (246.5, 4 * 246, 0)
    bad = (-246.5, 4 * -240, 0)
    assert settle.full_scale_errors([good, bad]) == [0, 7]
    assert settle.full_scale_errors([bad, good]) == [7, 0]


def test_full_scale_on_the_wrong_path_is_a_large_error():
    assert abs(settle.full_scale_errors([(246.5, 180, 1)])[0]) > 100


def test_input_kink_of_a_bent_divider():
    source = {"zero": 0.0, "held_plus": 0.15, "held_minus": -0.15, "plus_full": 0.8, "minus_full": -0.8}
    pin = {name: 0.96 * value for name, value in source.items()}
    assert settle.input_kink(pin, source) == pytest.approx(0)
    pin["plus_full"] += 6e-3
    assert settle.input_kink(pin, source) == pytest.approx(3e-3)
    pin["minus_full"] -= 10e-3
    assert settle.input_kink(pin, source) == pytest.approx(5e-3)


def test_measure_needs_the_whole_schedule(run):
    from lesgain.data import MeasurementError
    for _ in range(5):
        run.add(0, 1, inp=0.0, inn=0.0, srcp=0.0, srcn=0.0, hgp=0.9, hgn=0.9)
    with pytest.raises(MeasurementError):
        settle.measure(run.table())
