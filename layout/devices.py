"""Device drawings shared by the drawn cells, and the check that each matched group shares one centroid."""

import os

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
RPM = (86, 20)
CAPM = (89, 44)
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4}
STACK = ["li", "m1", "m2", "m3", "m4"]

GRID = 0.005
COLUMN = 0.29    # a source or drain column: licon 0.17 and 0.06 to the gate either side
STRAP = 0.26     # met1 over a column
HEAD = 2.08      # res_high_po head: licon row and the 0.3 um keep-out to the marker
STRIP_GAP = 0.5  # res_high_po strips side by side


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell: boxes in um, the centres of matched units, and its ports."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.units = {}
        self.groups = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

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

    def wire(self, metal, width, *points):
        """A route written out: straight runs through the given points, each end
        and corner carried half a width past the point so the runs overlap."""
        layer = METALS[metal]
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: a wire runs along x or y only, not {x1, y1} to {x2, y2}")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, narrow=False):
        """The cuts and landing pads from metal low up to metal high, centred at
        (x, y); narrow puts a via1 on a fet column's strap with a met2 pad no wider."""
        # a centre off the grid would snap each cut edge apart and widen the cut
        x, y = snap(x), snap(y)
        for lower in STACK[STACK.index(low):STACK.index(high)]:
            if lower == "li":
                self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
                self.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            elif lower == "m1" and narrow:
                # on a column's strap, whose neighbours stand 0.18 um away at the shortest gate
                self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            elif lower == "m1":
                self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
                self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            elif lower == "m2":
                self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
                self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            else:
                self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
                self.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def port(self, net, metal, x, y):
        # the pin's label, on metal of that net
        index = self.layout.layer(*LABELS[metal])
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def unit(self, device, x, y):
        # centre of one finger or one resistor unit, for the centroid check
        self.units.setdefault(device, []).append((x, y))

    def match(self, *devices):
        self.groups.append(devices)

    def centroid(self, device):
        points = self.units[device]
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    def check_centroids(self):
        """Each matched group's centroids, printed; fails if any two differ by more than a grid step."""
        failed = []
        for group in self.groups:
            missing = [device for device in group if device not in self.units]
            if missing:
                failed.append(f"{'/'.join(group)}: {', '.join(missing)} not drawn")
                continue
            centres = [self.centroid(device) for device in group]
            spread = max(max(abs(a[0] - b[0]), abs(a[1] - b[1])) for a in centres for b in centres)
            counts = "/".join(str(len(self.units[device])) for device in group)
            print(f"{self.name}: {'/'.join(group)} ({counts}) centred at "
                  f"({centres[0][0]:.3f}, {centres[0][1]:.3f}) um, spread {spread:.4f} um")
            if spread > GRID + 1e-9:
                failed.append(f"{'/'.join(group)}: centroids " + ", ".join(
                    f"{device} ({x:.3f}, {y:.3f})" for device, (x, y) in zip(group, centres)))
        if failed:
            raise SystemExit(f"{self.name}: matched groups not common-centroid:\n  " + "\n  ".join(failed))

    def write(self, path):
        self.check_centroids()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.cell.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


class Island:
    """Where the drawn parts of one fet island are, for the routes around it."""

    def __init__(self, columns, nets, bottom, top, bars):
        self.columns = columns  # x of each column's centre, left to right
        self.nets = nets        # net of each column
        self.bottom = bottom    # diffusion's lower edge
        self.top = top          # diffusion's upper edge
        self.bars = bars        # gate net: (x1, x2, y of the met1 strip's centre)

    def xs(self, net):
        return [x for x, name in zip(self.columns, self.nets) if name == net]


def fet(d, x, y, kind, width, length, gates, columns, devices, top=None, extend=(0.0, 0.0)):
    """One diffusion island with its lower left corner at (x, y).

    gates: the device of each finger left to right, "~" for the dummy fingers,
    which must stand at both ends. columns: the net of each column between and
    beside the fingers. devices: each device's gate net. A dummy's gate is tied
    in li to its outer column, which is tied to the column inside it, so it is
    off with all its terminals on the island's end net.

    Gate nets take a poly bar above the diffusion (the net named top, or the
    first one met) and below it (the other); each bar carries a met1 strip.
    extend carries each column's met1 strap that far below and above the
    diffusion, past a side with no bar."""
    if len(columns) != len(gates) + 1:
        raise ValueError(f"{d.name}: {len(gates)} fingers need {len(gates) + 1} columns")
    if gates[0] != "~" or gates[-1] != "~" or "~" in gates[1:-1]:
        raise ValueError(f"{d.name}: an island has a dummy finger at each end and nowhere else")
    if columns[0] != columns[1] or columns[-1] != columns[-2]:
        raise ValueError(f"{d.name}: a dummy's outer column carries the island's end net")
    nets = [devices[gate] for gate in gates[1:-1]]
    order = list(dict.fromkeys(nets))
    if len(order) > 2:
        raise ValueError(f"{d.name}: an island takes two gate nets at most")
    top_net = top or order[0]
    bottom_net = next((net for net in order if net != top_net), None)
    if bottom_net and extend != (0.0, 0.0):
        raise ValueError(f"{d.name}: straps can't pass a gate bar")
    nmos = kind.startswith("nfet")

    # columns and fingers along x
    column_x = []
    gate_x = []
    cursor = x
    for _ in gates:
        column_x.append(cursor + COLUMN / 2)
        cursor += COLUMN
        gate_x.append(cursor + length / 2)
        cursor += length
    column_x.append(cursor + COLUMN / 2)
    right = cursor + COLUMN
    diff_top = y + width
    d.box(DIFF, x, y, right, diff_top)

    # a column: licons along the finger, li, mcons and a met1 strap
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    first = snap(y + (width - (count - 1) * 0.34 - 0.17) / 2)
    li_bottom = first - 0.08
    li_top = first + (count - 1) * 0.34 + 0.17 + 0.08
    for centre in column_x:
        for index in range(count):
            d.box(LICON, centre - 0.085, first + index * 0.34, centre + 0.085, first + index * 0.34 + 0.17)
        d.box(LI, centre - 0.085, li_bottom, centre + 0.085, li_top)
        d.cuts(MCON, centre - 0.085, li_bottom, centre + 0.085, li_top, 0.17, 0.19)
        d.box(MET1, centre - STRAP / 2, li_bottom - 0.06 - extend[0], centre + STRAP / 2, li_top + 0.06 + extend[1])

    # fingers and their gate bars
    top_bar = diff_top + 0.35
    bottom_bar = y - 0.35 - 0.45
    for centre, gate in zip(gate_x, gates):
        y1, y2 = y - 0.13, diff_top + 0.13
        if gate == "~" or devices[gate] == top_net:
            y2 = top_bar + 0.45
        else:
            y1 = bottom_bar
        d.box(POLY, centre - length / 2, y1, centre + length / 2, y2)
        if gate != "~":
            d.unit(gate, centre, y + width / 2)
    bars = {}
    for net, bar in ((top_net, top_bar), (bottom_net, bottom_bar)):
        if net is None:
            continue
        xs = [centre for centre, gate in zip(gate_x, gates) if gate != "~" and devices[gate] == net]
        middle = bar + 0.225
        d.box(POLY, xs[0] - length / 2, bar, xs[-1] + length / 2, bar + 0.45)
        # a licon over each finger, kept 0.05 inside the bar's ends and 0.17 from the last
        placed = []
        for centre in xs:
            centre = min(max(centre, xs[0] - length / 2 + 0.135), xs[-1] + length / 2 - 0.135)
            if not placed or centre - placed[-1] >= 0.34 - 1e-9:
                placed.append(centre)
        for centre in placed:
            d.box(LICON, centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        d.box(LI, xs[0] - 0.165, middle - 0.085, xs[-1] + 0.165, middle + 0.085)
        d.cuts(MCON, xs[0] - 0.165, middle - 0.085, xs[-1] + 0.165, middle + 0.085, 0.17, 0.19)
        d.box(MET1, xs[0] - 0.2, middle - 0.145, xs[-1] + 0.2, middle + 0.145)
        bars[net] = (xs[0] - 0.2, xs[-1] + 0.2, middle)

    # dummies: gate pad at the top bar's height, li out to the outer column,
    # and the outer column joined to the inner one under the diffusion
    middle = top_bar + 0.225
    pad = max(length, 0.27)
    for outer, dummy, inner in ((0, 0, 1), (-1, -1, -2)):
        centre = gate_x[dummy]
        d.box(POLY, centre - pad / 2, top_bar, centre + pad / 2, top_bar + 0.45)
        d.box(LICON, centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        low, high = sorted((centre, column_x[outer]))
        d.box(LI, low - 0.085, middle - 0.165, high + 0.085, middle + 0.165)
        d.box(LI, column_x[outer] - 0.085, li_top - 0.1, column_x[outer] + 0.085, middle + 0.165)
        low, high = sorted((column_x[outer], column_x[inner]))
        d.box(LI, low - 0.085, y - 0.25, high + 0.085, y - 0.08)
        d.box(LI, column_x[outer] - 0.085, y - 0.25, column_x[outer] + 0.085, li_bottom + 0.1)
        d.box(LI, column_x[inner] - 0.085, y - 0.25, column_x[inner] + 0.085, li_bottom + 0.1)
    d.box(NPC, x - 0.1, top_bar - 0.05, right + 0.1, top_bar + 0.5)
    if bottom_net:
        d.box(NPC, x - 0.1, bottom_bar - 0.05, right + 0.1, bottom_bar + 0.5)

    d.box(NSDM if nmos else PSDM, x - 0.125, y - 0.125, right + 0.125, diff_top + 0.125)
    if "lvt" in kind:
        d.box(LVTN, x - 0.18, y - 0.18, right + 0.18, diff_top + 0.18)
    return Island(column_x, list(columns), y, diff_top, bars)


def tap(d, x1, y1, x2, y2, kind):
    """A tap strip, "p" in the substrate or "n" in a well: licon, li, mcon and met1 over its length."""
    d.box(TAP, x1, y1, x2, y2)
    d.box(LI, x1, y1, x2, y2)
    d.box(MET1, x1, y1, x2, y2)
    inset = 0.12
    d.cuts(LICON, x1 + inset, y1 + inset, x2 - inset, y2 - inset, 0.17, 0.17)
    d.cuts(MCON, x1 + inset, y1 + inset, x2 - inset, y2 - inset, 0.17, 0.19)
    d.box(PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def ring(d, x1, y1, x2, y2, kind, band=0.6):
    """A guard ring of tap around (x1, y1)-(x2, y2), outer edges given, with
    licon, mcon and met1 along all four sides and a met2 band over the met1 tied
    by via1 every 2 um along its whole length. An n ring sits in its own well."""
    sides = [(x1, y1, x2, y1 + band), (x1, y2 - band, x2, y2),
             (x1, y1 + band, x1 + band, y2 - band), (x2 - band, y1 + band, x2, y2 - band)]
    for left, bottom, right, top in sides:
        tap(d, left, bottom, right, top, kind)
        d.box(MET2, left, bottom, right, top)
        along = right - left > top - bottom
        length = (right - left) if along else (top - bottom)
        steps = max(1, int(length / 2.0))
        for step in range(steps + 1):
            t = step * (length - 0.6) / steps + 0.3
            # snap the centre, as edges snapped one by one can give a 0.145 or 0.155 um cut
            cx = snap(left + t if along else (left + right) / 2)
            cy = snap((bottom + top) / 2 if along else bottom + t)
            d.box(VIA1, cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
        if kind == "n":
            d.box(NWELL, left - 0.4, bottom - 0.4, right + 0.4, top + 0.4)


def strips(d, x, y, width, length, count, device=None):
    """count res_high_po strips side by side, lower left at (x, y), their heads
    joined in met1. Each head carries a row of licons. Returns the head pads:
    (x1, x2, lower head's met1 y1, y2, upper head's met1 y1, y2)."""
    body_bottom = y + HEAD
    body_top = body_bottom + length
    poly_top = body_top + HEAD
    pitch = width + STRIP_GAP
    licon_columns = max(1, int((width - 0.05) / 0.71 + 1e-6))
    for strip in range(count):
        left = x + strip * pitch
        right = left + width
        d.box(POLY, left, y, right, poly_top)
        d.box(POLYRES, left, body_bottom, right, body_top)
        span = (licon_columns - 1) * 0.71 + 0.19
        first = left + (width - span) / 2
        for head_bottom, head_top, licon_y in ((y, body_bottom + 0.08, y + 0.08),
                                               (body_top - 0.08, poly_top, body_top)):
            for column in range(licon_columns):
                cx = first + column * 0.71
                d.box(LICON, cx, licon_y, cx + 0.19, licon_y + 2.0)
            d.box(LI, left, head_bottom, right, head_top)
            d.box(MET1, left + 0.02, head_bottom + 0.055, right - 0.02, head_top - 0.06)
            d.cuts(MCON, left + 0.08, head_bottom + 0.115, right - 0.08, head_top - 0.12, 0.17, 0.19)
    last = x + (count - 1) * pitch + width
    if count > 1:
        d.box(MET1, x + 0.02, y + 0.055, last - 0.02, y + 1.0)
        d.box(MET1, x + 0.02, poly_top - 1.0, last - 0.02, poly_top - 0.06)
    if device:
        d.unit(device, (x + last) / 2, (body_bottom + body_top) / 2)
    return (x + 0.02, last - 0.02, y + 0.055, y + 1.0, poly_top - 1.0, poly_top - 0.06)


def res_implant(d, x1, y1, x2, y2):
    """The rpm, psdm and npc over a row of strips, outer poly edges given: one
    box for the whole row, as boxes drawn a unit each would sit closer than
    the rpm spacing."""
    d.box(RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    d.box(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    d.box(NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def mim(d, x, y, width, length):
    """cap_mim_m3_1 with its capm's lower left at (x, y): the bottom plate is the
    met3 under it, 0.2 um wider on three sides and 1.4 um taller at the top,
    where its contact is free; the top plate is the met4 over the capm.
    Returns (met3 tab x1, y1, x2, y2) above the capm, and the met4 plate box."""
    d.box(MET3, x - 0.2, y - 0.2, x + width + 0.2, y + length + 1.6)
    d.box(CAPM, x, y, x + width, y + length)
    d.cuts(VIA3, x + 0.4, y + 0.4, x + width - 0.4, y + length - 0.4, 0.2, 0.2)
    d.box(MET4, x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    return (x - 0.2, y + length + 0.5, x + width + 0.2, y + length + 1.6), \
        (x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
