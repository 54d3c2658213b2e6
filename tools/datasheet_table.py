#!/usr/bin/env python3
"""Writes the per-corner table of the specification's rows into the datasheet from a signoff run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- per-corner table: made by tools/datasheet_table.py, not edited by hand -->"
END = "<!-- end of the per-corner table -->"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
EXTRACTED_BENCHES = {"channel", "settle", "paths", "loop", "distortion", "startup"}
# the model bench also prints what its transistor runs of the channel and distortion decks give
TRANSISTOR_FIGURES_OF_MODEL = {"level_error_lsb", "power_mw", "word_ratio", "fullscale_error_lsb", "input_kink_mv",
                               "unity_thd_dbc", "hg_thd_dbc"}
LOGIC_BENCHES = {"logic", "flow"}
MODEL = "model"
EXTRACTED = "extracted drivers, other blocks schematic"
SCHEMATIC = "schematic"
LOGIC = "logic"


class TableError(RuntimeError):
    """An input that can't give the table: a missing file, column, row or value."""


def load_config(path):
    """Rows, corner names and drawn cells of a configuration, following its include."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    rows, corners, cells = [], [], []
    include = config.get("include")
    if include:
        rows, corners, cells = load_config(ROOT / include)
    rows += config.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    cells += [cell["name"] for cell in config.get("cell", []) if cell.get("extracted")]
    return rows, corners, cells


def read_values(path):
    """Values of each row at each corner, {row: {corner: [value]}}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path} has no column {', '.join(missing)}")
        values = {}
        for number, line in enumerate(reader, 2):
            where = (line["where"] or "").split()
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {number}: the value {line['value']!r} is not a number") from None
            if not where or value != value or abs(value) == float("inf"):
                raise TableError(f"{path}, line {number}: no corner or no finite value")
            values.setdefault(line["row"], {}).setdefault(where[0], []).append(value)
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def read_pending(path):
    """Names of the rows that stand open in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].count(":spec:") == 1:
            names.add(words[0].split(":spec:")[1])
    return names


def badness(value, row):
    """How far a value lies beyond the row's limits; larger is worse."""
    excess = []
    if "max" in row:
        excess.append(value - row["max"])
    if "min" in row:
        excess.append(row["min"] - value)
    if not excess:
        raise TableError(f"the row {row['name']} has neither min nor max")
    return max(excess)


def worst(values, row):
    return max(values, key=lambda value: badness(value, row))


def meets(value, row):
    return badness(value, row) <= 0


def source(row, cells):
    bench, figure = row["figure"].split(".", 1)
    if bench == "model" and figure in TRANSISTOR_FIGURES_OF_MODEL:
        return EXTRACTED
    if bench == "model":
        return MODEL
    if bench in LOGIC_BENCHES:
        return LOGIC
    if bench in EXTRACTED_BENCHES or row.get("cell") in cells:
        return EXTRACTED
    return SCHEMATIC


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts)


def number(value):
    return f"{value:.3g}"


def table(rows, corners, cells, values, pending, commit):
    header = ["Row", "Description", "Limit", *corners, "Source", "Status"]
    lines = [f"From the values of a whole signoff run at commit {commit}. "
             "Each figure is the worst at its corner, over every mismatch sample where the row has samples. "
             "The specification does not hold a row at a corner marked n/a.",
             "",
             "| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    for row in rows:
        name = row["name"]
        applies = row.get("corners", corners)
        found = values.get(name, {})
        cells_text, figures = [], []
        for corner in corners:
            if corner not in applies:
                cells_text.append("n/a")
            elif corner in found:
                value = worst(found[corner], row)
                figures.append(value)
                cells_text.append(number(value))
            elif name in pending:
                cells_text.append("pending")
            else:
                raise TableError(f"the run holds no value of {name} at {corner}")
        if "pending" in cells_text:
            status = "open"
        else:
            status = "met" if all(meets(value, row) for value in figures) else "not met"
        if row.get("stretch"):
            status += " (stretch)"
        label = name + (f" ({row['samples']} samples)" if row.get("samples") else "")
        lines.append("| " + " | ".join([label, row.get("about", ""), limit_text(row), *cells_text, source(row, cells),
                                        status]) + " |")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"the run holds values of rows the configuration does not name: {', '.join(unknown)}")
    return "\n".join(lines)


def place(document, text):
    """The document with text between its two markers."""
    path = Path(document)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    content = path.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise TableError(f"{path} does not hold the two table markers once each, in order")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole signoff run")
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "lesgain.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args(arguments)
    try:
        rows, corners, cells = load_config(options.config)
        text = table(rows, corners, cells, read_values(options.values), read_pending(options.pending),
                     options.commit)
        options.document.write_text(place(options.document, text))
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
