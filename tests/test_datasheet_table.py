import pytest

from tools import datasheet_table as sheet

CORNERS = ["tt", "ss_hot"]
CELLS = ["lesgain_driver_hg"]
ROWS = [
    {"name": "sub_adc_sndr", "figure": "model.sub_sndr_db", "min": 50, "unit": "dB"},
    {"name": "levels", "figure": "model.level_error_lsb", "max": 3, "unit": "LSB"},
    {"name": "hg_settling", "figure": "settle.error_mv", "max": 3.1, "unit": "mV", "cell": "lesgain_driver_hg"},
    {"name": "gain_ratio", "figure": "paths.ratio_error_pct", "max": 1.5, "unit": "%", "samples": 3},
    {"name": "psrr", "figure": "paths.psrr_db", "min": 40, "unit": "dB", "samples": 3, "stretch": True},
    {"name": "comparator_offset", "figure": "comparator.offset_mv", "max": 5, "unit": "mV"},
    {"name": "drawn_only", "figure": "driver.gain", "min": 3.9, "cell": "lesgain_driver_hg"},
    {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
    {"name": "setup_slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "corners": ["tt"]},
]


def values_csv(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def samples(name, corner, values, unit, netlist="layout"):
    return [f"{name},{corner} sample {index + 1},{value},{unit},{netlist}" for index, value in enumerate(values)]


def whole_run(order=1):
    lines = []
    for corner, shift in (("tt", 0.0), ("ss_hot", 1.0)):
        lines += [f"sub_adc_sndr,{corner},{53.2 - shift},dB,layout",
                  f"levels,{corner},{0.2 + shift},LSB,layout",
                  f"hg_settling,{corner},{9.7 + 30 * shift},mV,layout",
                  f"comparator_offset,{corner},{1.5 + shift},mV,layout",
                  f"drawn_only,{corner},3.91,V/V,layout"]
        lines += samples("gain_ratio", corner, [0.1, 0.9 + shift, 0.3][::order], "%")
        lines += samples("psrr", corner, [80, 62.5 - shift, 70][::order], "dB")
    lines += ["logic_bench,tt,0,,logic"]
    return lines


def table_lines(tmp_path, lines, pending=("setup_slack",)):
    values = sheet.read_values(values_csv(tmp_path / "values.csv", lines))
    text = sheet.table(ROWS, CORNERS, CELLS, values, set(pending), "abc1234")
    return {line.split(" | ")[0].lstrip("| ").split(" (")[0]: line.split(" | ") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| Row")}


# worst figure at each corner

@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_the_largest_under_a_max_and_the_smallest_over_a_min(tmp_path, order):
    rows = table_lines(tmp_path, whole_run(order))
    assert rows["gain_ratio"][3:5] == ["0.9", "1.9"]
    assert rows["psrr"][3:5] == ["62.5", "61.5"]


@pytest.mark.parametrize("values", [[0.2, 0.7], [0.7, 0.2]])
def test_worst_of_two_in_either_order(values):
    assert sheet.worst(values, {"name": "row", "max": 1}) == 0.7
    assert sheet.worst(values, {"name": "row", "min": 0}) == 0.2


def test_status_follows_the_limits(tmp_path):
    rows = table_lines(tmp_path, whole_run())
    assert rows["hg_settling"][-1] == "not met |"
    assert rows["sub_adc_sndr"][-1] == "met |"
    assert rows["gain_ratio"][-1] == "not met |"
    assert rows["psrr"][-1] == "met (stretch) |"


# source of each row

def test_source_of_each_row(tmp_path):
    rows = table_lines(tmp_path, whole_run())
    assert rows["sub_adc_sndr"][-2] == sheet.MODEL
    assert rows["levels"][-2] == sheet.EXTRACTED
    assert rows["hg_settling"][-2] == sheet.EXTRACTED
    assert rows["gain_ratio"][-2] == sheet.EXTRACTED
    assert rows["drawn_only"][-2] == sheet.EXTRACTED
    assert rows["comparator_offset"][-2] == sheet.SCHEMATIC
    assert rows["logic_bench"][-2] == sheet.LOGIC
    assert rows["setup_slack"][-2] == sheet.LOGIC


# rows held at fewer corners, and pending rows

def test_corner_outside_the_row_and_pending_row(tmp_path):
    rows = table_lines(tmp_path, whole_run())
    assert rows["logic_bench"][3:5] == ["0", "n/a"]
    assert rows["setup_slack"][3:5] == ["pending", "n/a"]
    assert rows["setup_slack"][-1] == "open |"


def test_missing_value_of_a_row_not_pending_fails(tmp_path):
    lines = [line for line in whole_run() if not line.startswith("hg_settling,ss_hot")]
    with pytest.raises(sheet.TableError):
        table_lines(tmp_path, lines)
    with pytest.raises(sheet.TableError):
        table_lines(tmp_path, whole_run(), pending=())


def test_value_of_an_unknown_row_fails(tmp_path):
    with pytest.raises(sheet.TableError):
        table_lines(tmp_path, whole_run() + ["renamed_row,tt,1,mV,layout"])


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nhg_settling,tt,9.7,mV\n",
    "row,where,value,unit,netlist\nhg_settling,tt,,mV,layout\n",
    "row,where,value,unit,netlist\nhg_settling,tt,nan,mV,layout\n",
    "row,where,value,unit,netlist\nhg_settling,,9.7,mV,layout\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sheet.TableError):
        sheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(sheet.TableError):
        sheet.read_values(tmp_path / "values.csv")


# the document

def test_table_replaces_only_the_text_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Sheet\n\nBefore.\n\n{sheet.BEGIN}\nold table\n{sheet.END}\n\nAfter.\n")
    text = sheet.place(document, "new table")
    assert text == f"# Sheet\n\nBefore.\n\n{sheet.BEGIN}\nnew table\n{sheet.END}\n\nAfter.\n"


@pytest.mark.parametrize("body", ["no markers\n", f"{sheet.END}\n{sheet.BEGIN}\n", f"{sheet.BEGIN}\n{sheet.BEGIN}\n{sheet.END}\n"])
def test_document_without_its_markers_fails(tmp_path, body):
    document = tmp_path / "datasheet.md"
    document.write_text(body)
    with pytest.raises(sheet.TableError):
        sheet.place(document, "table")


def test_project_configuration_names_every_corner_and_the_drawn_cells():
    rows, corners, cells = sheet.load_config(sheet.ROOT / "signoff" / "lesgain.toml")
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert set(cells) == {"lesgain_bias", "lesgain_driver_hg", "lesgain_driver_unity"}
    assert {"edr_gain", "hg_settling", "unity_thd", "hold_slack"} <= {row["name"] for row in rows}
