import sys
import math
import os

import klayout.db as db

from devices import (CAPM, DIFF, LABELS, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                     POLYRES, PSDM, RPM, TAP, VIA1, VIA2, VIA3)

MET3_LABEL = LABELS["m3"]

GRID = 0.005
STRAP = 0.26
TRACK = 0.3
TRACK_PITCH = 1.0
TRUNK = 0.4
TRUNK_PITCH = 1.6
DEVICE_GAP = 1.2
UNIT_GAP = 0.8
STRIP_GAP = 0.5
HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.pins = []
        self.drops = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, x2 = sorted((snap(x1 + self.dx), snap(x2 + self.dx)))
        y1, y2 = sorted((snap(y1 + self.dy), snap(y2 + self.dy)))
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        # a centred array of square cuts inside the given box
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def pin(self, net, x, y):
        # a met1 strap will run from (x, y) up to the channel above the row
        self.pins.append((net, snap(x + self.dx), snap(y + self.dy)))

    def drop(self, net, x, y, slack=0.0):
        # a met1 strap will run from (x, y) down to the channel below the row,
        # moved right by up to slack to clear the straps rising into that channel
        self.drops.append((net, snap(x + self.dx), snap(y + self.dy), slack))

    def label(self, text, x, y):
        index = self.layout.layer(*MET3_LABEL)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# fet
def diffusion_columns(devices, order):
    # each finger takes the column its neighbour left free, or opens a new island
    fingers = []
    previous = None
    for index, name in enumerate(order):
        device = devices[name]
        if previous == device["s"]:
            left, right = device["s"], device["d"]
        elif previous == device["d"]:
            left, right = device["d"], device["s"]
        else:
            following = order[index + 1] if index + 1 < len(order) else name
            shared = (devices[following]["s"], devices[following]["d"])
            if following != name and device["s"] in shared:
                left, right = device["d"], device["s"]
            else:
                left, right = device["s"], device["d"]
            previous = None
        fingers.append({"name": name, "gate": device["g"], "left": left,
                        "right": right, "break": previous is None})
        previous = right
    return fingers


def common_centroid(counts):
    # even counts split across both halves, odd leftovers meet in the middle
    half = {name: count // 2 for name, count in counts.items()}
    total = sum(half.values())
    placed = {name: 0 for name in counts}
    sequence = []
    for step in range(total):
        best = max((name for name in half if placed[name] < half[name]),
                   key=lambda name: (half[name] * (step + 1) / total - placed[name], half[name]))
        placed[best] += 1
        sequence.append(best)
    centre = [name for name, count in counts.items() if count % 2]
    return sequence + centre + sequence[::-1]


def finger_order(devices, names):
    # fingers go in pairs that share a drain, single fingers close the ends
    pairs = {name: devices[name]["fingers"] // 2 for name in names}
    singles = [name for name in names if devices[name]["fingers"] % 2]
    order = []
    for name in common_centroid(pairs):
        order += [name, name]
    return singles[0::2] + order + singles[1::2][::-1]


def draw_fet_group(sheet, kind, finger_width, length, fingers, low_net=None):
    nmos = kind.startswith("nfet")
    diff_bottom = 2.1
    diff_top = diff_bottom + finger_width
    column = 0.29
    gate_nets = []
    for finger in fingers:
        if finger["gate"] not in gate_nets:
            gate_nets.append(finger["gate"])
    if len(gate_nets) > 2:
        raise ValueError("a fet group takes two gate nets at most")
    top_gate = gate_nets[0]
    bottom_gate = gate_nets[1] if len(gate_nets) > 1 else None
    if low_net and bottom_gate:
        raise ValueError("a low rail needs the space of the bottom gate bar")

    # columns and gates along x
    x = 0.9
    islands = []
    gates = []
    columns = []
    for finger in fingers:
        if finger["break"]:
            if islands:
                x += 0.4
            islands.append([x, None])
            columns.append((x, finger["left"]))
            x += column
        gates.append((x, finger["gate"]))
        x += length
        columns.append((x, finger["right"]))
        x += column
        islands[-1][1] = x
    width = x + 0.9

    for left, right in islands:
        sheet.box(DIFF, left, diff_bottom, right, diff_top)

    # source and drain columns
    licon_count = max(1, int((finger_width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    for left, net in columns:
        centre = left + column / 2
        span_bottom = snap(diff_bottom + (finger_width - (licon_count - 1) * 0.34 - 0.17) / 2)
        for index in range(licon_count):
            y = span_bottom + index * 0.34
            sheet.box(LICON, centre - 0.085, y, centre + 0.085, y + 0.17)
        li_top = span_bottom + (licon_count - 1) * 0.34 + 0.17
        if net == low_net:
            sheet.box(LI, centre - 0.085, 1.25, centre + 0.085, li_top + 0.08)
            sheet.box(MCON, centre - 0.085, 1.315, centre + 0.085, 1.485)
            continue
        sheet.box(LI, centre - 0.085, span_bottom - 0.08, centre + 0.085, li_top + 0.08)
        sheet.cuts(MCON, centre - 0.085, span_bottom - 0.08, centre + 0.085, li_top + 0.08, 0.17, 0.19)
        sheet.box(MET1, centre - STRAP / 2, span_bottom - 0.14, centre + STRAP / 2, li_top + 0.14)
        sheet.pin(net, centre, span_bottom - 0.14)

    # Columns of the low net are joined in li down to a met1 rail under the
    # diffusion. Their met1 would otherwise run beside every other column up to
    # the channel, which couples a clamp's drain and source across the feedback.
    if low_net:
        pad = islands[0][0] - 0.51
        last = max(left for left, net in columns if net == low_net) + column / 2
        sheet.box(MET1, pad, 1.25, last + 0.145, 1.55)
        sheet.pin(low_net, pad + STRAP / 2, 1.25)

    # gates and their bars
    bar_top_y = diff_top + 0.35
    bar_bottom_y = diff_bottom - 0.35 - 0.45
    for gate_x, net in gates:
        y1 = bar_bottom_y if net == bottom_gate else diff_bottom - 0.13
        y2 = bar_top_y + 0.45 if net == top_gate else diff_top + 0.13
        sheet.box(POLY, gate_x, y1, gate_x + length, y2)
    for net, bar_y, side in ((top_gate, bar_top_y, "right"), (bottom_gate, bar_bottom_y, "left")):
        if net is None:
            continue
        xs = [gate_x for gate_x, gate_net in gates if gate_net == net]
        first, last = xs[0], xs[-1] + length
        sheet.box(POLY, first - 0.1, bar_y, last + 0.1, bar_y + 0.45)
        centre_y = bar_y + 0.225
        for gate_x in xs:
            centre = gate_x + length / 2
            sheet.box(LICON, centre - 0.085, centre_y - 0.085, centre + 0.085, centre_y + 0.085)
        sheet.box(NPC, first - 0.2, centre_y - 0.185, last + 0.2, centre_y + 0.185)
        if side == "right":
            pad = islands[-1][1] + 0.25
            sheet.box(LI, xs[0] + length / 2 - 0.165, centre_y - 0.085, pad + 0.26, centre_y + 0.085)
        else:
            pad = islands[0][0] - 0.51
            sheet.box(LI, pad, centre_y - 0.085, xs[-1] + length / 2 + 0.165, centre_y + 0.085)
        sheet.box(MCON, pad + 0.045, centre_y - 0.085, pad + 0.215, centre_y + 0.085)
        sheet.box(MET1, pad, centre_y - 0.145, pad + STRAP, centre_y + 0.145)
        sheet.pin(net, pad + STRAP / 2, centre_y - 0.145)

    implant = NSDM if nmos else PSDM
    sheet.box(implant, islands[0][0] - 0.125, diff_bottom - 0.125, islands[-1][1] + 0.125, diff_top + 0.125)
    if "lvt" in kind:
        sheet.box(LVTN, islands[0][0] - 0.18, diff_bottom - 0.18, islands[-1][1] + 0.18, diff_top + 0.18)
    return width, bar_top_y + 0.45 + 0.3


# res_high_po strip unit
def draw_strips(sheet, width, length, strips):
    body_bottom = HEAD
    body_top = HEAD + length
    poly_top = body_top + HEAD
    pitch = width + STRIP_GAP
    licon_columns = max(1, int((width - 0.05) / 0.71 + 1e-6))
    for strip in range(strips):
        left = strip * pitch
        right = left + width
        sheet.box(POLY, left, 0, right, poly_top)
        sheet.box(POLYRES, left, body_bottom, right, body_top)
        span = (licon_columns - 1) * 0.71 + 0.19
        first = left + (width - span) / 2
        for head_bottom, head_top, licon_y in ((0, body_bottom + 0.08, 0.08),
                                               (body_top - 0.08, poly_top, body_top)):
            for column in range(licon_columns):
                x = first + column * 0.71
                sheet.box(LICON, x, licon_y, x + 0.19, licon_y + 2.0)
            sheet.box(LI, left, head_bottom, right, head_top)
            met1_bottom = head_bottom + 0.055
            met1_top = head_top - 0.06
            sheet.box(MET1, left + 0.02, met1_bottom, right - 0.02, met1_top)
            sheet.cuts(MCON, left + 0.08, met1_bottom + 0.06, right - 0.08, met1_top - 0.06, 0.17, 0.19)
    last_right = (strips - 1) * pitch + width
    # parallel strips share both heads
    if strips > 1:
        sheet.box(MET1, 0.02, 0.055, last_right - 0.02, 1.0)
        sheet.box(MET1, 0.02, poly_top - 1.0, last_right - 0.02, poly_top - 0.06)
    return last_right, poly_top


def draw_res_unit(sheet, width, length, strips, top_net, bottom_net):
    last_right, poly_top = draw_strips(sheet, width, length, strips)

    # bottom head strap runs up the gap on the right
    strap_x = last_right + UNIT_GAP / 2
    sheet.box(MET1, last_right - 0.5, 0.055, strap_x + STRAP / 2, 1.0)
    sheet.pin(bottom_net, strap_x, 0.055)
    sheet.pin(top_net, width / 2, poly_top - 1.0)
    return last_right + UNIT_GAP, poly_top


# series string of res_high_po units in one row
def draw_string_row(sheet, unit, positions, dummy_width):
    # positions left to right: (string, order in the row, bottom net, top net)
    width, length, strips = unit
    span = (strips - 1) * (width + STRIP_GAP) + width
    pitch = span + UNIT_GAP
    poly_top = length + 2 * HEAD
    first = dummy_width + UNIT_GAP

    def left(position):
        return first + position * pitch

    for position in range(len(positions)):
        draw_strips(Sheet(sheet.layout, sheet.cell, sheet.dx + left(position), sheet.dy), width, length, strips)

    # dummies, heads joined on the outer side
    right_dummy = left(len(positions))
    for x, strap in ((0.0, -0.4), (right_dummy, right_dummy + dummy_width + 0.4)):
        draw_strips(Sheet(sheet.layout, sheet.cell, sheet.dx + x, sheet.dy), dummy_width, length, 1)
        low, high = sorted((strap, x + dummy_width / 2))
        sheet.box(MET1, low - STRAP / 2, 0.055, high + STRAP / 2, 1.0)
        sheet.box(MET1, low - STRAP / 2, poly_top - 1.0, high + STRAP / 2, poly_top - 0.06)
        sheet.box(MET1, strap - STRAP / 2, 0.055, strap + STRAP / 2, poly_top - 0.06)
        sheet.pin("AVSS", x + dummy_width / 2, poly_top - 1.0)

    chains = {}
    for position, (name, order, bottom_net, top_net) in enumerate(positions):
        chains.setdefault(name, []).append((order, position, bottom_net, top_net))

    # series links: neighbours share a met1 bar, others jump over in met2
    inner_top = set()
    for name, units in chains.items():
        units.sort()
        for (order, a, _, _), (_, b, _, _) in zip(units, units[1:]):
            top = order % 2 == 0
            if abs(a - b) == 1:
                low, high = sorted((a, b))
                y1, y2 = (poly_top - 1.0, poly_top - 0.06) if top else (0.055, 1.0)
                sheet.box(MET1, left(low) + span - 0.5, y1, left(high) + 0.5, y2)
                if top:
                    inner_top.add(low)
                continue
            via_y = poly_top + 0.2 if top else -0.2
            centres = sorted((left(a) + span / 2, left(b) + span / 2))
            for centre in centres:
                if top:
                    sheet.box(MET1, centre - STRAP / 2, poly_top - 1.0, centre + STRAP / 2, via_y + 0.2)
                else:
                    sheet.box(MET1, centre - STRAP / 2, via_y - 0.2, centre + STRAP / 2, 1.0)
                sheet.box(VIA1, centre - 0.075, via_y - 0.075, centre + 0.075, via_y + 0.075)
            sheet.box(MET2, centres[0] - 0.2, via_y - 0.15, centres[1] + 0.2, via_y + 0.15)

    # row ends: entries drop to the channel below, exits rise to the channel above
    exits = []
    for name, units in chains.items():
        order, position, bottom_net, _ = units[0]
        sheet.drop(bottom_net, left(position) + width / 2, 1.0, span - width / 2 - 0.3)
        order, position, bottom_net, top_net = units[-1]
        if order % 2 == 0:
            sheet.pin(top_net, left(position) + width / 2, poly_top - 1.0)
        else:
            exits.append((position, bottom_net))

    # a bottom exit rises in a side gap that carries no top link, the most constrained first
    straps = set()
    exits.sort(key=lambda item: sum(gap not in inner_top for gap in (item[0], item[0] - 1)))
    for position, bottom_net in exits:
        gap = next(gap for gap in (position, position - 1) if gap not in inner_top and gap not in straps)
        straps.add(gap)
        strap_x = left(gap) + span + UNIT_GAP / 2
        low, high = sorted((strap_x, left(position) + span / 2))
        sheet.box(MET1, low - STRAP / 2, 0.055, high + STRAP / 2, 1.0)
        sheet.pin(bottom_net, strap_x, 0.055)
    return right_dummy + dummy_width + UNIT_GAP, poly_top


# cap_mim_m3_1
def draw_mim(sheet, width, length, top_net, bottom_net):
    plate_top = length + 0.4 + 1.4
    sheet.box(MET3, 0, 0, width + 0.4, plate_top)
    sheet.box(CAPM, 0.2, 0.2, 0.2 + width, 0.2 + length)
    sheet.cuts(VIA3, 0.6, 0.6, width - 0.2, length - 0.2, 0.2, 0.2)
    sheet.box(MET4, 0.395, 0.395, width + 0.005, length + 0.005)

    # top plate out to the right, onto its own met3
    island = width + 0.2 + 1.5
    neck = min(1.0, length - 0.39)
    sheet.box(MET4, width - 0.5, 0.395, island + 1.0, 0.395 + max(neck, 1.0))
    sheet.box(MET3, island, 0.395, island + 1.0, 1.395)
    sheet.cuts(VIA3, island + 0.1, 0.495, island + 0.9, 1.295, 0.2, 0.2)
    sheet.box(MET2, island, -1.0, island + 1.0, 1.395)
    sheet.cuts(VIA2, island + 0.15, 0.545, island + 0.85, 1.245, 0.2, 0.2)
    sheet.box(VIA1, island + 0.425, -0.8, island + 0.575, -0.65)
    sheet.box(MET1, island + 0.37, -0.885, island + 0.63, -0.565)
    sheet.pin(top_net, island + 0.5, -0.885)

    # bottom plate from the met3 above the capm
    via_y = length + 0.2 + 0.8
    sheet.box(MET2, 0.2, via_y - 0.2, 1.4, via_y + 0.8)
    sheet.cuts(VIA2, 0.3, via_y, 1.3, via_y + 0.6, 0.2, 0.2)
    sheet.box(VIA1, 0.675, via_y - 0.125, 0.825, via_y + 0.025)
    sheet.box(MET1, 0.62, via_y - 0.21, 0.88, via_y + 0.11)
    sheet.pin(bottom_net, 0.75, via_y - 0.21)
    return island + 1.0 + 2.0, plate_top


# rows, channels, trunks and rings
def fet_table(rows):
    devices = {}
    for name, kind, w, l, nf, units, d, g, s, b in rows:
        devices[name] = {"kind": kind, "w": w, "l": l, "nf": nf, "fingers": nf * units,
                         "finger_width": snap(w / nf), "d": d, "g": g, "s": s, "b": b}
    return devices


def res_units(rows, longest=12.0):
    # Long resistors are cut into equal series pieces, one unit each. Every cut
    # adds a head resistance and a node to the extracted netlist, so the
    # drivers cut only above 50 um.
    units = {}
    for name, w, l, strips, a, b in rows:
        pieces = max(1, math.ceil(l / longest - 1e-9))
        while abs(snap(l / pieces) * pieces - l) > 1e-6:
            pieces += 1
        nets = [a] + [f"{name}_{index}" for index in range(1, pieces)] + [b]
        units[name] = [(w, snap(l / pieces), strips, nets[index], nets[index + 1])
                       for index in range(pieces)]
    return units


class Block:
    def __init__(self, name, ports, quiet=()):
        self.name = name
        self.ports = ports
        self.quiet = set(quiet)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.rows = []
        self.parts = 0
        self.placed = set()

    def child(self):
        self.parts += 1
        return self.layout.create_cell(f"{self.name}_part{self.parts}")

    def fet_row(self, devices, groups, low_nets=None):
        items = []
        kind = devices[groups[0][0]]["kind"]
        for names in groups:
            self.placed.update(names)
            first = devices[names[0]]
            order = finger_order(devices, names)
            fingers = diffusion_columns(devices, order)
            sheet = Sheet(self.layout, self.child())
            low_net = (low_nets or {}).get(names[0])
            width, height = draw_fet_group(sheet, first["kind"], first["finger_width"], first["l"], fingers,
                                           low_net)
            items.append((sheet, width, height))
        self.rows.append(("pfet" if kind.startswith("pfet") else "nfet", items, 0.0))

    def res_row(self, sequence, dummy_width):
        items = []
        for width, length, strips, top_net, bottom_net in sequence:
            sheet = Sheet(self.layout, self.child())
            pitch, height = draw_res_unit(sheet, width, length, strips, top_net, bottom_net)
            items.append((sheet, pitch, height))
        dummy = (dummy_width, max(item[2] for item in items) - 2 * HEAD, 1, "AVSS", "AVSS")
        for end in (0, len(items) + 1):
            sheet = Sheet(self.layout, self.child())
            pitch, height = draw_res_unit(sheet, *dummy)
            items.insert(end, (sheet, pitch, height))
        self.rows.append(("res", items, 0.0))

    def mim_row(self, caps):
        items = []
        for width, length, top_net, bottom_net in caps:
            sheet = Sheet(self.layout, self.child(), dy=1.2)
            pitch, height = draw_mim(sheet, width, length, top_net, bottom_net)
            items.append((sheet, pitch, height + 1.2))
        self.rows.append(("mim", items, 0.0))

    def string_row(self, unit, positions, shift, dummy_width):
        sheet = Sheet(self.layout, self.child())
        width, height = draw_string_row(sheet, unit, positions, dummy_width)
        pitch = (unit[2] - 1) * (unit[0] + STRIP_GAP) + unit[0] + UNIT_GAP
        self.rows.append(("res", [(sheet, width, height)], shift * pitch))

    def check(self, names):
        missing = sorted(set(names) - self.placed)
        if missing:
            raise ValueError(f"{self.name}: not placed: {', '.join(missing)}")

    def build(self, path):
        top = self.top
        sheet = Sheet(self.layout, top)

        # x placement inside each row
        placed = []
        for kind, items, shift in self.rows:
            x = (1.0 if kind in ("nfet", "pfet") else 0.0) + shift
            entries = []
            for item_sheet, width, height in items:
                entries.append((item_sheet, x, height))
                x += width + (DEVICE_GAP if kind in ("nfet", "pfet", "mim") else 0.0)
            placed.append((kind, entries, shift, x, max(entry[2] for entry in entries)))

        # channel contents, before the trunk column is known
        # drops of a row are served by the channel below it
        channel_pins = []
        channel_drops = []
        for kind, entries, shift, row_width, row_height in placed:
            pins = []
            drops = []
            for item_sheet, x, height in entries:
                pins += [(net, x + px, py) for net, px, py in item_sheet.pins]
                drops += [(net, x + px, py, slack) for net, px, py, slack in item_sheet.drops]
            if kind in ("nfet", "pfet"):
                pins.append(("AVSS" if kind == "nfet" else "AVDD", 0.3, 0.3))
            channel_pins.append(pins)
            channel_drops.append(drops)
        if channel_drops[0]:
            raise ValueError(f"{self.name}: the first row has no channel below")
        channel_drops = channel_drops[1:] + [[]]
        for index, drops in enumerate(channel_drops):
            moved = []
            for net, px, py, slack in drops:
                x = px
                while any(other != net and abs(ox - x) < 0.6 for other, ox, _ in channel_pins[index] + moved):
                    x = snap(x + 0.1)
                    if x > px + slack:
                        raise ValueError(f"{self.name}: no room for the {net} strap at x = {px:.2f}")
                moved.append((net, x, py))
            channel_drops[index] = moved
        channel_pins = [pins + drops for pins, drops in zip(channel_pins, channel_drops)]
        channels_of = {}
        for index, pins in enumerate(channel_pins):
            for net, _, _ in pins:
                channels_of.setdefault(net, set()).add(index)
        for net in ("AVSS", "AVDD"):
            channels_of.setdefault(net, set()).add(-1)
        trunk_nets = [net for net in self.ports]
        trunk_nets += sorted((net for net, found in channels_of.items()
                              if len(found) > 1 and net not in trunk_nets),
                             key=lambda net: (min(channels_of[net]), net))
        # trunks whose channels do not overlap share a column, and a quiet net's
        # column stays its own with an empty column on either side
        columns = []
        quiet_columns = set()
        trunk_column = {}
        for net in trunk_nets:
            low, high = min(channels_of[net]), max(channels_of[net])
            for index, end in enumerate(columns):
                if net not in self.ports and net not in self.quiet and index not in quiet_columns and end < low:
                    columns[index] = high
                    trunk_column[net] = index
                    break
            else:
                trunk_column[net] = len(columns)
                if net in self.quiet:
                    quiet_columns.add(len(columns))
                columns.append(high)
        column_x = []
        x = 0.8
        for index in range(len(columns)):
            if index:
                x += TRUNK_PITCH * (2 if {index, index - 1} & quiet_columns else 1)
            column_x.append(x)
        trunk_x = {net: column_x[column] for net, column in trunk_column.items()}
        row_x = column_x[-1] + TRUNK_PITCH + 1.4

        # tracks in each channel, left-edge first
        tracks = []
        for pins in channel_pins:
            spans = {}
            for net, px, _ in pins:
                low, high = spans.get(net, (px + row_x, px + row_x))
                spans[net] = (min(low, px + row_x), max(high, px + row_x))
            for net in spans:
                if net in trunk_x:
                    low, high = spans[net]
                    spans[net] = (min(low, trunk_x[net]), high)
            # a quiet net keeps one free track above itself
            ends = []
            assigned = {}
            for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
                slots = 2 if net in self.quiet else 1
                free = [end + 0.35 + 0.3 < low - 0.35 for end in ends] + [True] * slots
                index = next(index for index in range(len(ends) + 1) if all(free[index:index + slots]))
                ends += [float("-inf")] * max(0, index + slots - len(ends))
                for slot in range(index, index + slots):
                    ends[slot] = high
                assigned[net] = index
            tracks.append((spans, assigned, len(ends)))

        # y placement, then devices, straps and tracks
        y = 0.0
        trunk_span = {}
        for (kind, entries, shift, row_width, row_height), pins, drops, (spans, assigned, count) in zip(
                placed, channel_pins, channel_drops, tracks):
            for item_sheet, x, height in entries:
                top.insert(db.DCellInstArray(item_sheet.cell.cell_index(), db.DTrans(snap(row_x + x), snap(y))))
            self.row_layers(sheet, kind, entries, row_x + shift, y, row_width - shift, row_height)
            channel = y + row_height
            track_y = {net: snap(channel + 0.7 + assigned[net] * TRACK_PITCH) for net in spans}
            for net, (low, high) in spans.items():
                sheet.box(MET2, low - 0.35, track_y[net] - TRACK / 2, high + 0.35, track_y[net] + TRACK / 2)
                if net in trunk_x:
                    ty = track_y[net]
                    sheet.box(VIA2, trunk_x[net] - 0.1, ty - 0.1, trunk_x[net] + 0.1, ty + 0.1)
                    low_y, high_y = trunk_span.get(net, (ty, ty))
                    trunk_span[net] = (min(low_y, ty), max(high_y, ty))
            next_y = channel + 1.0 + count * TRACK_PITCH + 0.4
            for net, px, py in pins:
                ty = track_y[net]
                sx = row_x + px
                if (net, px, py) in drops:
                    sheet.box(MET1, sx - STRAP / 2, ty - 0.2, sx + STRAP / 2, next_y + py)
                else:
                    sheet.box(MET1, sx - STRAP / 2, y + py, sx + STRAP / 2, ty + 0.2)
                sheet.box(VIA1, sx - 0.075, ty - 0.075, sx + 0.075, ty + 0.075)
            y = next_y
        width = row_x + max(entry[3] for entry in placed) + 1.0
        height = y

        # guard rings: substrate taps on AVSS, then an n-well ring on AVDD
        inner = 1.2
        self.ring(sheet, -inner - 0.6, -inner - 0.6, width + inner + 0.6, height + inner + 0.6, "p")
        outer = inner + 0.6 + 1.5
        self.ring(sheet, -outer - 0.6, -outer - 0.6, width + outer + 0.6, height + outer + 0.6, "n")
        for net, ring_y in (("AVSS", -inner - 0.3), ("AVDD", -outer - 0.3)):
            tx = trunk_x[net]
            sheet.box(MET2, tx - 0.3, ring_y - 0.3, tx + 0.3, ring_y + 0.3)
            sheet.box(VIA1, tx - 0.075, ring_y - 0.075, tx + 0.075, ring_y + 0.075)
            sheet.box(VIA2, tx - 0.1, ring_y - 0.1, tx + 0.1, ring_y + 0.1)
            low_y, high_y = trunk_span[net]
            trunk_span[net] = (ring_y, high_y)

        # trunks and port labels
        for net, tx in trunk_x.items():
            low_y, high_y = trunk_span[net]
            sheet.box(MET3, tx - TRUNK / 2, low_y - 0.35, tx + TRUNK / 2, high_y + 0.35)
            if net in self.ports:
                sheet.label(net, tx, (low_y + high_y) / 2)

        top.flatten(True)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = top.dbbox()
        return box.width() * box.height()

    def row_layers(self, sheet, kind, entries, x0, y0, row_width, row_height):
        x1 = x0 + row_width
        if kind in ("nfet", "pfet"):
            sheet.box(TAP, x0 + 0.1, y0 + 0.3, x1, y0 + 0.8)
            sheet.cuts(LICON, x0 + 0.2, y0 + 0.465, x1 - 0.1, y0 + 0.635, 0.17, 0.17)
            sheet.box(LI, x0 + 0.1, y0 + 0.3, x1, y0 + 0.8)
            sheet.cuts(MCON, x0 + 0.2, y0 + 0.465, x1 - 0.1, y0 + 0.635, 0.17, 0.19)
            sheet.box(MET1, x0 + 0.1, y0 + 0.3, x1, y0 + 0.8)
            sheet.box(PSDM if kind == "nfet" else NSDM, x0 - 0.025, y0 + 0.175, x1 + 0.125, y0 + 0.925)
            if kind == "pfet":
                sheet.box(NWELL, x0 - 0.4, y0 - 0.1, x1 + 0.4, y0 + row_height)
        if kind == "res":
            # One implant box covers the whole row. Boxes drawn per unit would sit
            # closer than the rpm spacing of 0.84 um.
            right = x0 + row_width - UNIT_GAP
            top = y0 + row_height
            sheet.box(RPM, x0 - 0.2, y0 - 0.2, right + 0.2, top + 0.2)
            sheet.box(PSDM, x0 - 0.11, y0 - 0.11, right + 0.11, top + 0.11)
            sheet.box(NPC, x0 - 0.095, y0 - 0.095, right + 0.095, top + 0.095)

    def ring(self, sheet, x1, y1, x2, y2, polarity):
        band = 0.6
        sides = [(x1, y1, x2, y1 + band), (x1, y2 - band, x2, y2),
                 (x1, y1 + band, x1 + band, y2 - band), (x2 - band, y1 + band, x2, y2 - band)]
        for left, bottom, right, top in sides:
            sheet.box(TAP, left, bottom, right, top)
            sheet.box(LI, left, bottom, right, top)
            sheet.box(MET1, left, bottom, right, top)
        for left, bottom, right, top in sides[:2]:
            sheet.cuts(LICON, left + 0.2, bottom + 0.215, right - 0.2, top - 0.215, 0.17, 0.17)
            sheet.cuts(MCON, left + 0.2, bottom + 0.215, right - 0.2, top - 0.215, 0.17, 0.19)
        for left, bottom, right, top in sides[2:]:
            sheet.cuts(LICON, left + 0.215, bottom + 0.3, right - 0.215, top - 0.3, 0.17, 0.17)
            sheet.cuts(MCON, left + 0.215, bottom + 0.3, right - 0.215, top - 0.3, 0.17, 0.19)
        implant = PSDM if polarity == "p" else NSDM
        for left, bottom, right, top in sides:
            sheet.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        if polarity == "n":
            for left, bottom, right, top in sides:
                sheet.box(NWELL, left - 0.4, bottom - 0.4, right + 0.4, top + 0.4)


def string_plan(strings, rows):
    # Each row holds a stretch of two matched strings in the order P N N P, so
    # every series link spans one or three units. Rows alternate in direction,
    # so a string steps into the next row at the end where it left the last one.
    nets = {name: [first] + [f"{name}{index}" for index in range(1, count)] + [last]
            for name, (count, first, last) in strings.items()}
    used = {name: 0 for name in strings}
    plan = []
    shift = 0
    previous = None
    for row, ((side_p, side_n), count) in enumerate(rows):
        slots = 2 * count
        if previous is not None and row % 2:
            shift += previous - slots
        positions = [None] * slots
        orders = {side_p: 0, side_n: 0}
        for slot in range(slots):
            name = side_p if slot % 4 in (0, 3) else side_n
            order = orders[name]
            orders[name] += 1
            index = used[name]
            used[name] += 1
            entry, leave = nets[name][index], nets[name][index + 1]
            bottom_net, top_net = (entry, leave) if order % 2 == 0 else (leave, entry)
            positions[slot if row % 2 == 0 else slots - 1 - slot] = (name, order, bottom_net, top_net)
        plan.append((positions, shift))
        previous = slots
    for name, (count, _, _) in strings.items():
        if used[name] != count:
            raise ValueError(f"string {name}: {used[name]} of {count} units placed")
    return plan


def interleaved(units, names):
    # pieces of matched resistors alternate
    pieces = [units[name] for name in names]
    sequence = []
    for index in range(max(len(piece) for piece in pieces)):
        for piece in pieces:
            if index < len(piece):
                sequence.append(piece[index])
    return sequence


# both drivers: fet rows bottom up, each group shares one diffusion and is interleaved
DRIVER_FET_ROWS = [
    [["m7", "m8"], ["m0", "m11", "m23"], ["mcnp"], ["mcnn"]],
    [["m1", "m2"], ["m14", "m15"], ["m16", "m17"], ["m18"], ["m9", "m10"]],
    [["m3", "m4", "m12", "m19"], ["m13"], ["m20", "m21"], ["m22"]],
    [["m5", "m6"], ["mcpp"], ["mcpn"]],
]
# nets of the feedback networks and both stages' outputs, kept a track apart from their
# neighbours in every channel and a column apart in the trunks
DRIVER_QUIET_NETS = ["INP", "INN", "SP", "SN", "OUTP", "OUTN", "OUTIP", "OUTIN", "D1", "D2"]
# nets gathered on a rail under the device: the clamps' sources, and the load units'
# supply, whose straps would otherwise cross the CMFB gate bar
DRIVER_LOW_NETS = {"mcnp": "OUTP", "mcnn": "OUTN", "mcpp": "OUTP", "mcpn": "OUTN", "m3": "AVDD"}
DRIVER_RES_ROW = [["rzn", "rzp"], ["routp", "routn"], ["rcmp", "rcmn"], ["rref"], ["rdeg9", "rdeg10"]]


# lesgain_driver_hg
HG_PORTS = ["INP", "INN", "OUTP", "OUTN", "VMID", "VBN", "VBT", "VCLN", "VCLP", "AVDD", "AVSS"]

HG_FETS = [
    # name   type                w    l     nf  units  d        g        s       b
    ("m1",   "nfet_01v8_lvt",    40,  0.5,  8,  1,     "X1",    "SP",    "TAIL", "AVSS"),
    ("m2",   "nfet_01v8_lvt",    40,  0.5,  8,  1,     "X2",    "SN",    "TAIL", "AVSS"),
    ("m0",   "nfet_01v8",        3,   2,    1,  44,    "TAIL",  "VBT",   "AVSS", "AVSS"),
    ("m16",  "nfet_01v8_lvt",    20,  0.25, 4,  1,     "D1",    "VCN",   "X1",   "AVSS"),
    ("m17",  "nfet_01v8_lvt",    20,  0.25, 4,  1,     "D2",    "VCN",   "X2",   "AVSS"),
    ("m20",  "pfet_01v8_lvt",    40,  1,    8,  1,     "D1",    "VCP",   "Y1",   "AVDD"),
    ("m21",  "pfet_01v8_lvt",    40,  1,    8,  1,     "D2",    "VCP",   "Y2",   "AVDD"),
    ("m3",   "pfet_01v8_lvt",    0.5, 1,    1,  46,    "Y1",    "CMFB",  "AVDD", "AVDD"),
    ("m4",   "pfet_01v8_lvt",    0.5, 1,    1,  46,    "Y2",    "CMFB",  "AVDD", "AVDD"),
    ("m18",  "nfet_01v8",        1,   3,    1,  1,     "VCN",   "VCN",   "TAIL", "AVSS"),
    ("m19",  "pfet_01v8_lvt",    0.5, 1,    1,  2,     "VCN",   "CMFB",  "AVDD", "AVDD"),
    ("m22",  "pfet_01v8_lvt",    0.5, 3,    1,  1,     "VCP",   "VCP",   "AVDD", "AVDD"),
    ("m23",  "nfet_01v8",        3,   2,    1,  1,     "VCP",   "VBT",   "AVSS", "AVSS"),
    ("m14",  "nfet_01v8",        3,   2,    1,  1,     "X1",    "VBT",   "AVSS", "AVSS"),
    ("m15",  "nfet_01v8",        3,   2,    1,  1,     "X2",    "VBT",   "AVSS", "AVSS"),
    ("m5",   "pfet_01v8",        120, 0.15, 24, 1,     "OUTIN", "D1",    "AVDD", "AVDD"),
    ("m6",   "pfet_01v8",        120, 0.15, 24, 1,     "OUTIP", "D2",    "AVDD", "AVDD"),
    ("m7",   "nfet_01v8",        160, 0.5,  16, 1,     "OUTIN", "VBN",   "AVSS", "AVSS"),
    ("m8",   "nfet_01v8",        160, 0.5,  16, 1,     "OUTIP", "VBN",   "AVSS", "AVSS"),
    ("m9",   "nfet_01v8_lvt",    4,   0.5,  1,  1,     "CMFB",  "CMS",   "CS9",  "AVSS"),
    ("m10",  "nfet_01v8_lvt",    4,   0.5,  1,  1,     "CMR",   "CMREF", "CS10", "AVSS"),
    ("m11",  "nfet_01v8",        3,   2,    1,  8,     "CTAIL", "VBT",   "AVSS", "AVSS"),
    ("m12",  "pfet_01v8_lvt",    0.5, 1,    1,  8,     "CMFB",  "CMFB",  "AVDD", "AVDD"),
    ("m13",  "pfet_01v8_lvt",    0.5, 1,    1,  8,     "CMR",   "CMR",   "AVDD", "AVDD"),
    ("mcnp", "nfet_01v8",        80,  0.15, 16, 1,     "SP",    "VCLN",  "OUTP", "AVSS"),
    ("mcnn", "nfet_01v8",        80,  0.15, 16, 1,     "SN",    "VCLN",  "OUTN", "AVSS"),
    ("mcpp", "pfet_01v8",        240, 0.15, 48, 1,     "SP",    "VCLP",  "OUTP", "AVDD"),
    ("mcpn", "pfet_01v8",        240, 0.15, 48, 1,     "SN",    "VCLP",  "OUTN", "AVDD"),
]

HG_STRINGS = {
    # name   units  first   last
    "rinp": (12,    "INP",  "SP"),
    "rinn": (12,    "INN",  "SN"),
    "rfbp": (47,    "SP",   "OUTP"),
    "rfbn": (47,    "SN",   "OUTN"),
}
HG_STRING_UNIT = (5.73, 4.4, 2)
# string rows bottom up, units of each side; the input strings end and the
# feedback strings start at the summing nodes on the trunk side
HG_STRING_ROWS = [(("rinp", "rinn"), 6)] * 2 + [(("rfbp", "rfbn"), 12)] * 3 + [(("rfbp", "rfbn"), 11)]

HG_RES = [
    # name     w     l    strips  a        b
    ("rzn",    1,    4,   1,      "D1",    "ZN"),
    ("rzp",    1,    4,   1,      "D2",    "ZP"),
    ("routp",  5.73, 1,   2,      "OUTIP", "OUTP"),
    ("routn",  5.73, 1,   2,      "OUTIN", "OUTN"),
    ("rcmp",   0.69, 80,  1,      "OUTP",  "CMS"),
    ("rcmn",   0.69, 80,  1,      "OUTN",  "CMS"),
    ("rref",   0.69, 100, 1,      "VMID",  "CMREF"),
    ("rdeg9",  0.69, 40,  1,      "CS9",   "CTAIL"),
    ("rdeg10", 0.69, 40,  1,      "CS10",  "CTAIL"),
]

HG_MIMS = [
    # name     w     l     top      bottom
    ("cleadp", 7.3,  7.3,  "OUTP",  "SP"),
    ("cleadn", 7.3,  7.3,  "OUTN",  "SN"),
    ("ccn",    20,   20,   "ZN",    "OUTIN"),
    ("ccp",    20,   20,   "ZP",    "OUTIP"),
    ("ccmp",   4,    4,    "OUTP",  "CMS"),
    ("ccmn",   4,    4,    "OUTN",  "CMS"),
    ("cref",   22,   22,   "CMREF", "AVSS"),
]


def driver(name, ports, fet_rows, strings, string_unit, string_rows, resistors, mims):
    block = Block(name, ports, DRIVER_QUIET_NETS)
    fets = fet_table(fet_rows)
    for groups in DRIVER_FET_ROWS:
        block.fet_row(fets, groups, DRIVER_LOW_NETS)
    block.check(fets)
    units = res_units(resistors, longest=50.0)
    listed = {name for names in DRIVER_RES_ROW for name in names}
    if listed != set(units):
        raise ValueError(f"{name}: resistors not placed: {', '.join(sorted(set(units) - listed))}")
    block.res_row([unit for names in DRIVER_RES_ROW for unit in interleaved(units, names)], 0.69)
    block.mim_row([(w, l, top, bottom) for _, w, l, top, bottom in mims])
    for positions, shift in string_plan(strings, string_rows):
        block.string_row(string_unit, positions, shift, string_unit[0])
    return block


def lesgain_driver_hg():
    return driver("lesgain_driver_hg", HG_PORTS, HG_FETS, HG_STRINGS, HG_STRING_UNIT, HG_STRING_ROWS, HG_RES, HG_MIMS)


CELLS = {
    "lesgain_driver_hg": lesgain_driver_hg,
}


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    names = sys.argv[2:] or list(CELLS)
    for name in names:
        area = CELLS[name]().build(os.path.join(folder, f"{name}.gds"))
        print(f"{name}: {area:.0f} um2")
