import numpy as np
import pytest

from lesgain import model
from lesgain.data import MeasurementError
from lesgain.distortion import FREQUENCY


def test_fit_reads_offset_gain_and_cubic():
    x = np.linspace(-0.2, 0.2, 41)
    offset, gain, cubic = model.odd_fit(x, 0.003 - 3.92 * x + 0.5 * x**3, 3)
    assert (offset, gain, cubic) == pytest.approx((0.003, -3.92, 0.5), abs=1e-9)


def test_fit_sees_twice_the_gain():
    x = np.linspace(-0.2, 0.2, 41)
    assert model.odd_fit(x, -2 * x, 1)[1] == pytest.approx(-2)
    assert model.odd_fit(x, -1 * x, 1)[1] == pytest.approx(-1)


def test_fit_needs_points():
    with pytest.raises(MeasurementError):
        model.odd_fit(np.array([0.0, 0.1]), np.array([0.0, 0.1]), 1)


def pins(input_ohm, clamp_siemens, knee, source):
    conductance = 1 / model.SOURCE_OHM + 1 / input_ohm
    linear = source / (model.SOURCE_OHM * conductance)
    sign = np.sign(linear)
    outside = np.abs(linear) > knee
    clamped = (source / model.SOURCE_OHM - clamp_siemens * sign * knee) / (conductance - clamp_siemens)
    return np.where(outside, clamped, linear)


@pytest.mark.parametrize("input_ohm, clamp_siemens", [(977.0, 2e-5), (1954.0, 1e-5), (977.0, 0.0)])
def test_pin_network_gives_back_its_resistance_and_clamp(input_ohm, clamp_siemens):
    knee = 0.3
    small = np.linspace(-0.2, 0.2, 41)
    tone = 0.84 * np.sin(np.linspace(0, 2 * np.pi, 400))
    dc = {"source": small, "pin": pins(input_ohm, 0.0, knee, small)}
    full = {"source": tone, "pin": pins(input_ohm, clamp_siemens, knee, tone)}
    found_ohm, found_siemens = model.pin_network(dc, full, knee)
    assert found_ohm == pytest.approx(input_ohm, rel=1e-6)
    assert found_siemens == pytest.approx(clamp_siemens, abs=1e-9)


def test_pin_network_needs_a_clamped_stretch():
    small = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasurementError):
        model.pin_network({"source": small, "pin": small * 0.95}, {"source": small, "pin": small * 0.95}, 0.3)


def one_pole(bandwidth, delay, frequency):
    return np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / bandwidth)


@pytest.mark.parametrize("bandwidth", [15e6, 30e6])
def test_response_reads_bandwidth_and_delay(bandwidth):
    frequency = np.logspace(5, 9, 161)
    values = -3.92 * one_pole(bandwidth, 2e-9, frequency)
    gain, delay, found = model.response(frequency, values.real, values.imag)
    assert gain == pytest.approx(3.92, rel=1e-3)
    assert found == pytest.approx(bandwidth, rel=0.02)
    expected = 2 + 1e9 / (2 * np.pi * bandwidth) / (1 + (1e6 / bandwidth) ** 2)
    assert delay == pytest.approx(expected, rel=0.01)


def test_response_that_never_falls_fails():
    frequency = np.logspace(5, 9, 161)
    with pytest.raises(MeasurementError):
        model.response(frequency, np.ones_like(frequency), np.zeros_like(frequency))


def distortion_run(cubic, gain=-1.0, amplitude=0.8, pin_third=0.0, periods=2):
    time = np.linspace(0, periods / FREQUENCY, 4001 * periods)
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    pin = amplitude * np.sin(phase) + pin_third * np.sin(3 * phase)
    return {"time": time, "pin": pin, "unity": gain * pin + cubic * pin**3}


@pytest.mark.parametrize("cubic", [-0.02, 0.04])
def test_cubic_from_the_third_harmonic(cubic):
    assert model.dynamic_cubic(distortion_run(cubic), -1.0) == pytest.approx(cubic, rel=0.02)


def test_cubic_leaves_out_the_pins_own_harmonic():
    run = distortion_run(-0.02, pin_third=0.8e-3)
    assert model.dynamic_cubic(run, -1.0) == pytest.approx(-0.02, rel=0.05)


def test_cubic_needs_a_tone():
    run = distortion_run(0.0, amplitude=0.0)
    with pytest.raises(MeasurementError):
        model.dynamic_cubic(run, -1.0)


def test_agreement_picks_the_worst_level_in_either_order():
    transistors = [100, -400, 152, 4]
    assert model.agreement([100, -396, 152, 4], transistors) == pytest.approx(1.0)
    assert model.agreement([108, -400, 152, 4], transistors) == pytest.approx(2.0)
    assert model.agreement([104, -392, 152, 4], transistors) == pytest.approx(2.0)
    assert model.agreement([108, -396, 152, 4], transistors) == pytest.approx(2.0)


def test_agreement_needs_equal_lists():
    with pytest.raises(MeasurementError):
        model.agreement([1, 2], [1, 2, 3])
    with pytest.raises(MeasurementError):
        model.agreement([], [])


def test_printed_takes_the_last_value():
    log = "offset_mv = 1.5\nnoise_mv = 0.31\noffset_mv = -0.25\n"
    assert model.printed(log, "offset_mv") == -0.25
    assert model.printed(log, "noise_mv") == 0.31


@pytest.mark.parametrize("log", ["", "offset_mv = nan\n", "offset_mv =\n", "offset_mv_2 = 1\n"])
def test_printed_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(MeasurementError):
        model.printed(log, "offset_mv")


def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("hg_gain -3.9\nvref 0.83\n")
    assert model.read_parameters(path) == {"hg_gain": -3.9, "vref": 0.83}


@pytest.mark.parametrize("text", ["", "hg_gain\n", "hg_gain minus\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_the_arrays_strips_are_read_from_the_netlist(tmp_path):
    strips, wire = model.capacitors(model.ROOT / "spice" / "lesgain_cdac.spice")
    assert len(strips) == 18 and wire == pytest.approx(60e-15)
    lengths = {(bit, half): length for bit, half, _, length in strips}
    assert lengths[("7", "a")] / lengths[("0", "a")] > 100


def test_an_array_without_its_strips_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lesgain_cdac A B\nc1 A B 1p\n.ends\n")
    with pytest.raises(MeasurementError):
        model.capacitors(path)


def test_the_channel_levels_come_from_its_deck():
    levels, raised = model.channel_levels()
    assert len(levels) == 8 and 38 < min(abs(level) for level in levels)
    assert raised == pytest.approx(1 + 50 / 977)
