import json

import pytest

from tools import cpu_use


def test_process_cpu_reads_user_and_system_ticks():
    fields = ["S"] + ["0"] * 10 + [str(3 * cpu_use.TICKS), str(2 * cpu_use.TICKS)] + ["0"] * 30
    stat = "123 (ngspice (x)) " + " ".join(fields)
    assert cpu_use.process_cpu(stat) == pytest.approx(5.0)


def test_place_finds_bench_and_corner():
    path = "/ci/build/signoff/lesgain/spec/paths/ss_hot_sample_13/run.sp"
    assert cpu_use.place(f"ngspice -b {path}") == ("lesgain", "paths", "ss_hot")
    assert cpu_use.place("/ci/build/signoff/lesgain/spec/model/tt") == ("lesgain", "model", "tt")
    assert cpu_use.place("/ci/build/signoff/lesgain_bias/drc") == ("lesgain_bias", "drc", "")
    assert cpu_use.place("/ci/build/flow") is None


def test_table_adds_runs_and_the_rest(tmp_path, capsys):
    record = tmp_path / "cpu.json"
    record.write_text(json.dumps([
        {"where": ["lesgain", "model", "tt"], "cpu": 100.0},
        {"where": ["lesgain", "model", "tt"], "cpu": 50.0},
        {"where": ["lesgain", "model", "ss_hot"], "cpu": 30.0},
        {"where": ["lesgain", "paths", "ss_hot"], "cpu": 12.0},
        {"where": ["", "openroad", ""], "cpu": 8.0},
    ]))
    cpu_use.table(record, total_minutes=4.0)
    lines = capsys.readouterr().out.splitlines()
    assert "| lesgain model | 30 | 150 | 180 |" in lines
    assert "| lesgain paths | 12 | 0 | 12 |" in lines
    assert "| openroad |  |  | 8 |" in lines
    assert lines[-2].endswith("| 40 |")
    assert lines[-1].endswith("| 240 |")


def test_table_fails_on_an_empty_or_garbled_record(tmp_path):
    record = tmp_path / "cpu.json"
    record.write_text("[]")
    with pytest.raises(cpu_use.UseError):
        cpu_use.table(record, None)
    record.write_text(json.dumps([{"where": ["lesgain"], "cpu": 1.0}]))
    with pytest.raises(cpu_use.UseError):
        cpu_use.table(record, None)
    record.write_text("{not json")
    with pytest.raises(cpu_use.UseError):
        cpu_use.table(record, None)


def test_stat_fields_skip_a_command_name_with_spaces():
    fields = cpu_use.stat_fields("42 (tmux: server) S 7 " + " ".join(str(index) for index in range(30)))
    assert fields[0] == "S"
    assert fields[1] == "7"
    assert fields[19] == "17"
