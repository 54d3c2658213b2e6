import numpy as np
import pytest

from lesgain import channel, waves
from lesgain.channel import CYCLES, PERIOD
from lesgain.data import MeasurementError, read_table

LEVELS = [38.5, -43.5, 49.5, -54.5, 43.5, -38.5, 54.5, -49.5]
FULL = [246.5, -246.5]
LSB = waves.LSB
SCALE = 0.97
HIGH = 1.8


def ideal_samples(levels, unity_gain=1.0, high_gain=waves.HIGH_GAIN, offset=0.0):
    samples = []
    for x in levels:
        if abs(x) < waves.THRESHOLD_LSB:
            samples.append((x, int(np.floor(high_gain * x + offset)), 1))
        else:
            samples.append((x, 4 * int(np.floor(unity_gain * x + offset)), 0))
    return samples


def test_an_ideal_channel_has_no_error():
    assert np.max(np.abs(channel.level_errors(ideal_samples(LEVELS)))) == 0


def test_a_common_offset_is_removed():
    assert np.max(np.abs(channel.level_errors(ideal_samples(LEVELS, offset=3)))) < 0.3


def test_a_unity_gain_error_shows_at_the_outer_levels():
    # 4 % low: -2.18 LSB at 54.5 and +1.98 at -49.5 before the mean is removed
    errors = channel.level_errors(ideal_samples(LEVELS, unity_gain=0.96))
    assert np.max(np.abs(errors)) == pytest.approx(2.0, abs=0.3)


def test_a_high_gain_of_twice_the_value_is_caught():
    errors = channel.level_errors(ideal_samples(LEVELS, high_gain=2 * waves.HIGH_GAIN))
    assert np.max(np.abs(errors)) > 30


def test_the_worst_is_found_in_either_order():
    samples = ideal_samples(LEVELS)
    bad = (54.5, samples[6][1] + 12, 0)
    first = channel.level_errors([bad] + samples[:6] + samples[7:])
    last = channel.level_errors(samples[:6] + samples[7:] + [bad])
    assert np.max(np.abs(first)) == pytest.approx(np.max(np.abs(last)))
    assert np.max(np.abs(first)) == pytest.approx(2.25)


def test_word_ratio_of_the_ideal_channel():
    assert channel.word_ratio(ideal_samples(LEVELS)) == pytest.approx(waves.HIGH_GAIN / 4, rel=0.02)


def test_word_ratio_sees_a_swapped_sign():
    samples = [(x, -word if gain else word, gain) for x, word, gain in ideal_samples(LEVELS)]
    assert channel.word_ratio(samples) < 0


def test_word_ratio_needs_both_paths():
    with pytest.raises(MeasurementError):
        channel.word_ratio([sample for sample in ideal_samples(LEVELS) if sample[2] == 0])


def test_mean_power_of_a_known_waveform():
    time = np.linspace(0, 1e-6, 1001)
    power = 1e-3 + 1e-3 * (time > 0.5e-6)
    assert channel.mean_power(time, power, 0.25e-6, 0.75e-6) == pytest.approx(1.5e-3, rel=1e-2)
    with pytest.raises(MeasurementError):
        channel.mean_power(time, power, 0.5e-6, 2e-6)


def test_full_scale_errors_in_both_orders():
    good = (246.5, 4 * 246, 0)
    bad = (-246.5, 4 * -240, 0)
    assert channel.full_scale_errors([good, bad]) == [0, 7]
    assert channel.full_scale_errors([bad, good]) == [7, 0]


def test_full_scale_error_keeps_its_sign():
    assert channel.full_scale_errors([(246.5, 4 * 244, 0)]) == [-2]
    assert channel.full_scale_errors([(-246.5, 4 * -245, 0)]) == [2]


def test_full_scale_on_the_wrong_path_is_a_large_error():
    assert abs(channel.full_scale_errors([(246.5, 180, 1)])[0]) > 100


def test_full_scale_errors_need_samples():
    with pytest.raises(MeasurementError):
        channel.full_scale_errors([])


def divider(sources, ratio=0.951, offset=1e-3):
    return [offset + ratio * source for source in sources]


def test_input_kink_of_a_straight_divider_is_zero():
    sources = [level * LSB * 1.05 for level in LEVELS]
    full = [0.84, -0.84]
    assert channel.input_kink(divider(sources), sources, divider(full), full) == pytest.approx(0, abs=1e-12)


def test_input_kink_is_half_the_differential_bend_in_either_order():
    sources = [level * LSB * 1.05 for level in LEVELS]
    full = [0.84, -0.84]
    pins = divider(full)
    bent = [pins[0] + 6e-3, pins[1] - 10e-3]
    assert channel.input_kink(divider(sources), sources, bent, full) == pytest.approx(5e-3)
    assert channel.input_kink(divider(sources), sources, bent[::-1], full[::-1]) == pytest.approx(5e-3)
    assert channel.input_kink(divider(sources), sources, [pins[0] + 6e-3, pins[1]], full) == pytest.approx(3e-3)


def test_input_kink_needs_two_small_levels_and_paired_full_scale():
    with pytest.raises(MeasurementError):
        channel.input_kink([0.1, 0.1], [0.105, 0.105], [0.8], [0.84])
    with pytest.raises(MeasurementError):
        channel.input_kink([0.1, -0.1], [0.105, -0.105], [0.8, -0.8], [0.84])


def conversion(chosen, first, smallest_at, smallest, scale=SCALE):
    """Eleven decisions: sign and threshold on the unity array, then the MSB step and smaller inputs."""
    step = scale * LSB
    values = [("unity", first), ("unity", first - np.sign(first) * 46 * step),
              (chosen, 40 * step), (chosen, 40 * step - 128 * step)]
    values += [(chosen, (20 - 2 * k) * step) for k in range(7)]
    values[smallest_at - 1] = (values[smallest_at - 1][0], smallest)
    return values


def test_scales_of_both_arrays_are_read_from_their_steps():
    found = [conversion("hg", 30e-3, 11, 0.1e-3), conversion("unity", -50e-3, 11, 0.1e-3)]
    scales = channel.top_plate_scales(found)
    assert scales["unity"] == pytest.approx(SCALE)
    assert scales["hg"] == pytest.approx(SCALE)
    doubled = channel.top_plate_scales([conversion("hg", 30e-3, 11, 0.1e-3, scale=2 * SCALE)])
    assert doubled["hg"] == pytest.approx(2 * SCALE)


def test_scales_need_the_unity_array_first():
    found = conversion("hg", 30e-3, 11, 0.1e-3)
    found[0] = ("hg", found[0][1])
    with pytest.raises(MeasurementError):
        channel.top_plate_scales([found])


def test_scales_need_one_array_across_the_msb_step():
    found = conversion("hg", 30e-3, 11, 0.1e-3)
    found[3] = ("unity", found[3][1])
    with pytest.raises(MeasurementError):
        channel.top_plate_scales([found])


def test_smallest_input_is_found_in_either_order():
    scales = {"unity": SCALE, "hg": SCALE}
    early = conversion("hg", 30e-3, 5, -0.3 * SCALE * LSB)
    late = conversion("hg", 30e-3, 10, -0.3 * SCALE * LSB)
    assert channel.smallest_inputs([early], scales)[0] == (5, "hg", pytest.approx(-0.3 * SCALE * LSB),
                                                            pytest.approx(-0.3))
    assert channel.smallest_inputs([late], scales)[0][0] == 10


def test_smallest_input_is_in_lsb_of_its_own_array():
    found = conversion("hg", 0.5 * LSB, 1, 0.5 * LSB)
    number, array, _, lsb = channel.smallest_inputs([found], {"unity": 0.5, "hg": 1.0})[0]
    assert (number, array, lsb) == (1, "unity", pytest.approx(1.0))


def test_smallest_input_needs_the_scale_of_its_array():
    with pytest.raises(MeasurementError):
        channel.smallest_inputs([conversion("hg", 30e-3, 7, 1e-5)], {"unity": SCALE})


def comparator_waves(table, found):
    """Adds the comparator's clock, select and top plates for each conversion's eleven decisions."""
    time = table["time"]
    instants = waves.crossings(time, table["track"], HIGH / 2, falling=True)
    table["avdd"] = np.full_like(time, HIGH)
    for name in ("clkc", "sel", "topup", "topun", "tophp", "tophn"):
        table[name] = np.zeros_like(time)
    for instant, decisions in zip(instants, found):
        for index, (array, value) in enumerate(decisions):
            edge = instant + (index + 0.5) * PERIOD
            table["clkc"] += HIGH * (np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1)
                                     - np.clip((time - edge - PERIOD / 2) / 0.2e-9, 0, 1))
            window = np.abs(time - edge) < 0.4 * PERIOD
            plate = "topu" if array == "unity" else "toph"
            table[f"{plate}p"][window] = 0.4 + value / 2
            table[f"{plate}n"][window] = 0.4 - value / 2
            if array == "hg":
                table["sel"][window] = HIGH
    return table


def whole_run(run, count=None, full_words=None):
    xs = LEVELS + FULL
    samples = ideal_samples(xs)
    if full_words:
        samples[-2:] = [(x, word, 0) for (x, _, _), word in zip(samples[-2:], full_words)]
    found = []
    for x, word, gain in samples[:count]:
        source = 1.05 * x * LSB
        run.add(word, gain, inp=x * LSB / 2, inn=-x * LSB / 2, srcp=source / 2, srcn=-source / 2)
        found.append(conversion("hg" if gain else "unity", x * LSB * SCALE, 9, 0.05 * SCALE * LSB))
    table = run.table()
    table["power"] = np.full_like(table["time"], 2e-3)
    return comparator_waves(table, found)


def test_measure_reads_a_whole_run(run):
    result = channel.measure(whole_run(run))
    assert [round(x, 6) for x, _, _ in result.samples] == LEVELS
    assert np.max(np.abs(result.errors)) == 0
    assert result.power == pytest.approx(2e-3)
    assert [round(x, 6) for x, _, _ in result.full] == FULL
    assert result.full_errors == [0, 0]
    assert result.kink == pytest.approx(0, abs=1e-12)
    assert result.scales == {"unity": pytest.approx(SCALE), "hg": pytest.approx(SCALE)}
    assert len(result.smallest) == 10
    assert all(entry[0] == 9 and entry[3] == pytest.approx(0.05) for entry in result.smallest)


def test_measure_reads_the_full_scale_words(run):
    result = channel.measure(whole_run(run, full_words=[4 * 245, 4 * -244]))
    assert result.full_errors == [-1, 3]


def test_measure_refuses_a_short_run(run):
    with pytest.raises(MeasurementError):
        channel.measure(whole_run(run, count=9))


def test_measure_refuses_a_missing_decision(run):
    table = whole_run(run)
    last = waves.crossings(table["time"], table["track"], HIGH / 2, falling=True)[-2]
    table["clkc"][table["time"] > last + 10 * PERIOD] = 0
    with pytest.raises(MeasurementError, match="decisions"):
        channel.measure(table)


def test_figures_are_printed_in_their_units(run, capsys):
    result = channel.measure(whole_run(run, full_words=[4 * 245, 4 * -244]))
    result.kink = 0.25e-3
    channel.print_figures(result)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["power_mw"]) == pytest.approx(2.0)
    assert float(figures["fullscale_error_lsb"]) == pytest.approx(3)
    assert float(figures["input_kink_mv"]) == pytest.approx(0.25)
    assert float(figures["level_error_lsb"]) == pytest.approx(0)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "channel.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(valid)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, ["time", "v(valid)"])
    short = tmp_path / "short.txt"
    short.write_text("time valid\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        read_table(short, ["time", "gain"])


def test_a_run_without_the_comparator_columns_fails(tmp_path):
    (tmp_path / "channel.txt").write_text("time track valid gain dvdd\n0 1 0 0 1.8\n1e-9 1 0 0 1.8\n2e-9 1 0 0 1.8\n")
    with pytest.raises(MeasurementError, match="clkc|avdd|inp"):
        channel.read_run(tmp_path)


def test_main_exits_non_zero_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main() != 0
