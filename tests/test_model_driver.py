import subprocess

import numpy as np
import pytest

from lesgain.model import ROOT

TAU1, TAU2, STEP, GAIN = 10.0, 3.0, 0.1, -2.0


def two_poles(time):
    """Step response of two real poles, from the step at 10 ns."""
    t = time - 10.0
    return GAIN * STEP * (1 - (TAU1 * np.exp(-t / TAU1) - TAU2 * np.exp(-t / TAU2)) / (TAU1 - TAU2))


def test_driver_model_follows_its_two_poles(tmp_path):
    program = tmp_path / "driver.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "lesgain_driver_model.sv"),
                    str(ROOT / "tests" / "cases" / "driver_step_tb.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    samples = np.array([line.split() for line in lines.splitlines() if line[:1].isdigit()], dtype=float)
    assert samples.shape == (3, 2)
    for time, value in samples:
        assert value == pytest.approx(two_poles(time - 0.001), abs=1e-6)
