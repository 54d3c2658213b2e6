import numpy as np
import pytest

from lesgain import waves
from lesgain.data import MeasurementError


def test_crossings_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(time, signal, 0.5, falling=False) == pytest.approx([0.5])
    assert waves.crossings(time, signal, 0.5, falling=True) == pytest.approx([2.5])


def test_twos_complement():
    assert waves.twos_complement([0, 1, 1]) == 3
    assert waves.twos_complement([1, 1, 1]) == -1
    assert waves.twos_complement([1, 0, 0, 0]) == -8


def test_ideal_word_switches_path_at_46():
    assert waves.ideal_word(45.5) == (178, 1)
    assert waves.ideal_word(46.5) == (184, 0)
    assert waves.ideal_word(-45.5) == (-179, 1)
    assert waves.ideal_word(-46.5) == (-188, 0)


def test_words_read_signed_values_in_order(run):
    run.add(150, 1)
    run.add(-216, 0)
    found = waves.words(run.table(), 1.8, 1 / 28e6)
    assert [(word, gain) for _, word, gain in found] == [(150, 1), (-216, 0)]


def test_a_bit_between_levels_fails(run):
    run.add(5, 1)
    table = run.table()
    table["word2"] = np.where(table["word2"] > 0.9, 0.9, table["word2"])
    with pytest.raises(MeasurementError):
        waves.words(table, 1.8, 1 / 28e6)


def test_conversions_pair_each_instant_with_the_next_word(run):
    run.add(1, 1)
    run.add(2, 1)
    paired = waves.conversions(run.table(), 1.8, 1 / 28e6)
    assert [word for _, word, _ in paired] == [1, 2]
    assert paired[0][0] < paired[1][0]
