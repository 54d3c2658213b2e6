#!/usr/bin/env python3
"""Merges the parallel fingers and strips of a Magic-extracted cell into one device each."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
FIXED_WIDTH = re.compile(r"^(sky130_fd_pr__res_x?high_po)_(\d+)p(\d+)$")


def parameters(words):
    values = OrderedDict()
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def number(value):
    return f"{value:.6g}"


def merge(lines):
    head, tail, wiring = [], [], []
    groups = OrderedDict()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "sky130_fd_pr__" not in line:
            if words and words[0].lower().startswith(".ends"):
                tail.append(line)
            elif words and words[0].lower().startswith("c"):
                wiring.append(line)
            elif not tail:
                head.append(line)
            continue
        model_index = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        nodes, model = words[1:model_index], words[model_index]
        values = parameters(words[model_index + 1:])

        # shorted dummies carry no current and no signal
        if len(set(nodes)) == 1:
            continue

        # ngspice applies the m of a fixed-width wrapper's instance only when the deck also
        # gives the kit's resistor itself an m, so merged strips name the resistor directly.
        fixed = FIXED_WIDTH.match(model)
        if fixed:
            model = fixed.group(1)
            values = OrderedDict([("w", f"{fixed.group(2)}.{fixed.group(3)}"), *values.items()])

        if "fet" in model:
            drain, gate, source, body = nodes
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            nodes = [drain, gate, source, body]
            size = tuple((name, value) for name, value in values.items() if name not in JUNCTIONS)
            key = (model, tuple(nodes), size)
        elif "cap_mim" in model:
            key = (model, tuple(nodes), tuple(values.items()), len(groups))
        else:
            ends = sorted(nodes[:2])
            key = (model, (ends[0], ends[1], nodes[2]), tuple(values.items()))
        groups.setdefault(key, []).append(values)

    devices = []
    for index, (key, members) in enumerate(groups.items()):
        model, nodes, size = key[0], key[1], key[2]
        count = len(members)
        words = [f"X{index}", *nodes, model]
        words += [f"{name}={value}" for name, value in size]
        if "fet" in model:
            for name in JUNCTIONS:
                total = sum(float(member.get(name, "0")) for member in members)
                words.append(f"{name}={number(total / count)}")
        if count > 1:
            # the kit scales the mismatch draw by mult, and m alone would give one unit's draw
            words += [f"mult={count}", f"m={count}"]
        devices.append(" ".join(words) + "\n")
    return head + devices + wiring + tail


def main(source, destination):
    lines = Path(source).read_text().splitlines(keepends=True)
    merged = merge(lines)
    Path(destination).parent.mkdir(parents=True, exist_ok=True)
    Path(destination).write_text("".join(merged))
    before = sum(1 for line in lines if re.match(r"X\S* .*fet", line))
    after = sum(1 for line in merged if re.match(r"X\S* .*fet", line))
    print(f"{Path(destination).name}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
