import numpy as np
import pytest

from lesgain import waves
from lesgain.channel import CYCLES, PERIOD

HIGH = 1.8
EDGE = 0.2e-9


def bits_of(word, width):
    return [(word >> bit) & 1 for bit in range(width)]


class Run:
    """A synthetic channel transient: TRACK, VALID, GAIN and WORD bits as the bridges would give them."""

    def __init__(self, start=10e-9):
        self.start = start
        self.samples = []

    def add(self, word, gain, **levels):
        self.samples.append((word, gain, levels))

    def table(self, steps_per_cycle=20):
        count = len(self.samples)
        stop = self.start + (count + 1) * CYCLES * PERIOD + 2 * PERIOD
        time = np.linspace(0, stop, int(stop / PERIOD * steps_per_cycle) + 1)
        table = {"time": time, "dvdd": np.full_like(time, HIGH)}

        def pulses(edges_on, edges_off):
            level = np.zeros_like(time)
            for rise, fall in zip(edges_on, edges_off):
                level += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
            return HIGH * level

        starts = [self.start + index * CYCLES * PERIOD for index in range(count + 1)]
        table["track"] = pulses([0] + starts[1:], [start + 3 * PERIOD for start in starts])
        table["valid"] = pulses(starts[1:], [start + PERIOD for start in starts[1:]])
        width = waves.WORD_BITS
        for name in [f"word{bit}" for bit in range(width)] + ["gain"]:
            table[name] = np.zeros_like(time)
        for index, (word, gain, levels) in enumerate(self.samples):
            window = (time >= starts[index + 1]) & (time < starts[index + 1] + PERIOD)
            for bit, value in enumerate(bits_of(word & ((1 << width) - 1), width)):
                table[f"word{bit}"][window] = HIGH * value
            table["gain"][window] = HIGH * gain
            instant = starts[index] + 3 * PERIOD
            for name, value in levels.items():
                table.setdefault(name, np.zeros_like(time))
                table[name][np.abs(time - instant) < PERIOD] = value
        return table


@pytest.fixture
def run():
    return Run()
