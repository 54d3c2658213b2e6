#!/usr/bin/env python3
"""Wiring capacitance of an extracted cell, and each coupling of its P half
against the mirrored coupling of its N half."""

import re
import sys
from collections import defaultdict

MIRROR = {"inp": "inn", "sp": "sn", "x1": "x2", "d1": "d2", "y1": "y2", "zn": "zp",
          "outin": "outip", "outn": "outp"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})
STRING_NODE = re.compile(r"^(rin|rfb)([pn])(\d+)$")
NAMED = [("sn", "outip"), ("sp", "tail"), ("d1", "vcp")]
SHOWN = 8


def mirror(net):
    if net in MIRROR:
        return MIRROR[net]
    node = STRING_NODE.match(net)
    if node:
        return f"{node.group(1)}{'n' if node.group(2) == 'p' else 'p'}{node.group(3)}"
    return net


def read(path):
    couplings = defaultdict(float)
    count = 0
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if not words or not words[0].upper().startswith("C"):
                continue
            if len(words) < 4:
                raise SystemExit(f"{path}: unparsed capacitor line: {line.strip()}")
            a, b = sorted((words[1].lower(), words[2].lower()))
            try:
                value = float(words[3])
            except ValueError:
                raise SystemExit(f"{path}: unparsed capacitor line: {line.strip()}")
            couplings[(a, b)] += value * 1e15
            count += 1
    if not count:
        raise SystemExit(f"{path}: no wiring capacitance found")
    return couplings, count


def differences(couplings):
    rows = []
    seen = set()
    for (a, b), value in couplings.items():
        pair = tuple(sorted((mirror(a), mirror(b))))
        if pair == (a, b) or (a, b) in seen:
            continue
        seen.update({(a, b), pair})
        other = couplings.get(pair, 0.0)
        rows.append((abs(value - other), (a, b), value, pair, other))
    rows.sort(reverse=True)
    return rows


def main(paths):
    if not paths:
        raise SystemExit("couplings: no extracted netlist given")
    for path in paths:
        couplings, count = read(path)
        name = path.rsplit("/", 1)[-1].removesuffix(".spice")
        total = sum(couplings.values())
        print(f"{name}: wiring {total:.1f} fF in {count} capacitors")
        nets = {net for pair in couplings for net in pair}
        if not nets & set(MIRROR):
            print(f"{name}: no mirrored P and N nets")
            continue
        rows = differences(couplings)
        for a, b in NAMED:
            pair = tuple(sorted((a, b)))
            other = tuple(sorted((mirror(a), mirror(b))))
            print(f"{name}: {'-'.join(pair).upper()} {couplings.get(pair, 0.0):.2f} fF against "
                  f"{'-'.join(other).upper()} {couplings.get(other, 0.0):.2f} fF")
        for difference, pair, value, other, other_value in rows[:SHOWN]:
            print(f"{name}: {'-'.join(pair).upper()} {value:.2f} fF, {'-'.join(other).upper()} "
                  f"{other_value:.2f} fF, difference {difference:.2f} fF")
        largest = rows[0][0] if rows else 0.0
        print(f"{name}: largest P-to-N coupling difference {largest:.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
