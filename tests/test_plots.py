import numpy as np
import pytest

from lesgain import plots, spectrum, sweep, waves
from lesgain.data import MeasurementError
from lesgain.model import RECORD

from test_sweep import ideal_channel

HEADING = ("made by python3 -m lesgain.sweep from the model run build/run-model/spec/model/tt (corner tt) "
           "at commit abc1234, real-number model, tone on bin 2003 of 4096")


def write_table(path, table):
    words = np.asarray(table["word"], float)
    columns = np.column_stack([np.arange(words.size) * 500.0, np.zeros(words.size), words, table["gain"], words])
    np.savetxt(path, columns, fmt="%.6g", header="instant_ns pin_v code gain word", comments="")


def carrier_table(mode):
    signal = spectrum.multitone(RECORD, 7)
    x = signal(np.arange(RECORD) / spectrum.RATE) / waves.LSB
    if mode == sweep.UNITY:
        return {"word": 4 * np.floor(x), "gain": np.zeros(RECORD)}
    words, flags = zip(*(waves.ideal_word(value) for value in x))
    return {"word": np.array(words, float), "gain": np.array(flags, float)}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run") / "tt"
    folder.mkdir()
    write_table(folder / "unity_full_model.txt", ideal_channel(0, sweep.UNITY))
    write_table(folder / "unity_small_model.txt", ideal_channel(-20, sweep.UNITY))
    write_table(folder / "auto_small_model.txt", ideal_channel(-20, sweep.AUTO))
    write_table(folder / "carriers_unity_model.txt", carrier_table(sweep.UNITY))
    write_table(folder / "carriers_auto_model.txt", carrier_table(sweep.AUTO))
    return folder


@pytest.mark.parametrize("draw, name", [(plots.sub_adc, "sub.png"), (plots.companding, "companding.png"),
                                        (plots.carriers, "carriers.png")])
def test_spectra_of_an_ideal_channel_are_small_pictures(model_run, tmp_path, draw, name):
    path = draw(model_run, tmp_path / name, "abc1234")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < path.stat().st_size < 100_000


def test_sndr_curves_from_a_sweep_file(tmp_path):
    rows = sweep.sweep(ideal_channel, [-30, -20, -10, 0], workers=1)
    sweep.write_csv(tmp_path / "sweep.csv", rows, HEADING)
    path = plots.sndr_curves(tmp_path / "sweep.csv", tmp_path / "sndr.png")
    assert path.stat().st_size < 100_000


def test_footer_names_the_run_and_the_source():
    note = plots.sweep_source(HEADING)
    assert "build/run-model/spec/model/tt" in note and "corner tt" in note and "model" in note
    assert "abc1234" in note


def test_run_footer_names_bench_corner_and_commit_but_no_path(tmp_path):
    folder = tmp_path / "spec" / "settle" / "ss_hot"
    folder.mkdir(parents=True)
    note = plots.footer(folder, plots.SETTLE_SOURCE, "abc1234")
    assert note.startswith("settle bench at ss_hot, commit abc1234, transistors")
    assert str(tmp_path) not in note


def test_sweep_heading_without_its_run_fails():
    with pytest.raises(MeasurementError):
        plots.sweep_source("made by hand")


def test_missing_model_table_fails(model_run, tmp_path):
    with pytest.raises(MeasurementError):
        plots.companding(tmp_path, tmp_path / "companding.png", "abc1234")


def test_short_record_fails(tmp_path):
    table = ideal_channel(0, sweep.UNITY)
    write_table(tmp_path / "unity_full_model.txt", {"word": table["word"][:-1], "gain": table["gain"][:-1]})
    with pytest.raises(MeasurementError):
        plots.sub_adc(tmp_path, tmp_path / "sub.png", "abc1234")


def test_missing_settle_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.recovery(tmp_path, tmp_path / "recovery.png", "abc1234")
