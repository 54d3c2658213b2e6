import sys

from devices import Drawing, snap, fet, tap, ring, strips, res_implant, mim, HEAD, STRIP_GAP, COLUMN, MET1, NWELL

d = Drawing("lesgain_driver_unity")

# string array: 8 columns of units about the axis x = 0, 6 rows
STRIP = 5.73
STRIP_LENGTH = 5.7
COLUMN_GAP = 0.6
PITCH_X = STRIP + COLUMN_GAP
HEIGHT = STRIP_LENGTH + 2 * HEAD
ROW_GAP = 0.6
MIDDLE = 3.6
ARRAY_Y = 60.0


def column_x(column):
    # left edge of a column: "L4" .. "L1", "R1" .. "R4"
    side, index = column[0], int(column[1])
    right = COLUMN_GAP / 2 + (index - 1) * PITCH_X
    return right if side == "R" else -right - STRIP


def row_y(row):
    return ARRAY_Y + row * (HEIGHT + ROW_GAP) + (MIDDLE - ROW_GAP if row >= 3 else 0.0)


# block of three units in one column: string, first unit's number, direction of travel
BLOCKS = {
    ("R4", 0): ("rfbp", 1, "up"), ("R2", 3): ("rfbp", 4, "up"),
    ("L4", 3): ("rfbp", 7, "down"), ("L2", 0): ("rfbp", 10, "down"),
    ("R3", 0): ("rinp", 1, "up"), ("R1", 3): ("rinp", 4, "up"),
    ("L3", 3): ("rinp", 7, "down"), ("L1", 0): ("rinp", 10, "down"),
}


PAIRS = [("L", "R"), ("rinp", "rinn"), ("rfbp", "rfbn"), ("SP", "SN"), ("INP", "INN"), ("OUTP", "OUTN"),
         ("X1", "X2"), ("D1", "D2"), ("Y1", "Y2"), ("ZN", "ZP"), ("OUTIN", "OUTIP")]
PARTNER = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}


def partner(name):
    # the mirrored net, string or column; other nets map to themselves
    if name[0] in "LR" and name[1:].isdigit():
        return PARTNER[name[0]] + name[1:]
    return PARTNER.get(name, name)


for (column, row), (string, first, way) in list(BLOCKS.items()):
    BLOCKS[(partner(column), row)] = (partner(string), first, way)
ENDS = {"rinp": ("INP", "SP"), "rinn": ("INN", "SN"), "rfbp": ("OUTP", "SP"), "rfbn": ("OUTN", "SN")}

units = {}
for (column, block_row), (string, first, way) in BLOCKS.items():
    for step in range(3):
        row = block_row + (step if way == "up" else 2 - step)
        x, y = column_x(column), row_y(row)
        units[(column, row)] = (string, first + step, strips(d, x, y, STRIP, STRIP_LENGTH, 1, string))

# dummy strips at both ends of every row
left_end = column_x("L4") - COLUMN_GAP - STRIP
right_end = column_x("R4") + STRIP + COLUMN_GAP
for row in range(6):
    for x in (left_end, right_end):
        strips(d, x, row_y(row), STRIP, STRIP_LENGTH, 1)
res_implant(d, left_end, row_y(0), right_end + STRIP, row_y(2) + HEIGHT)
res_implant(d, left_end, row_y(3), right_end + STRIP, row_y(5) + HEIGHT)


def outer(column, offset):
    # a point offset from the unit's outer edge, mirrored on the right
    x = column_x(column)
    return x + offset if column[0] == "L" else x + STRIP - offset


# each string's units in order, and the head where the string leaves each
chains = {}
for (column, row), (string, number, _) in units.items():
    chains.setdefault(string, {})[number] = (column, row)
WAY = {(column, block + step): way for (column, block), (_, _, way) in BLOCKS.items() for step in range(3)}


def head(column, row, leaving):
    # y of the met1 pad where a unit is left (leaving) or entered
    y = row_y(row)
    up = WAY[(column, row)] == "up"
    top = up == leaving
    return (y + HEIGHT - 0.5, "top") if top else (y + 0.5, "bottom")


# tracks of the middle channel (left side; the right side takes the mirrored string)
MIDDLE_TRACK = {"rfbp": 0, "rfbn": 1, "rinp": 2, "rinn": 3}
TOP_TRACK = {"rfbp": 0, "rfbn": 1, "rinp": 2, "rinn": 3}
middle_base = row_y(2) + HEIGHT + 0.55
top_base = row_y(5) + HEIGHT + 0.55
TRACK_PITCH = 0.7

for string, chain in chains.items():
    for number in range(1, 12):
        (column_a, row_a), (column_b, row_b) = chain[number], chain[number + 1]
        ya, side_a = head(column_a, row_a, True)
        yb, side_b = head(column_b, row_b, False)
        if column_a == column_b:
            # stacked units: a straight jumper between the heads
            x1, x2 = sorted((outer(column_a, 1.0), outer(column_a, 3.0)))
            d.box(MET1, x1, min(ya, yb), x2, max(ya, yb))
            continue
        if row_a == row_b == 5:
            track = top_base + TRACK_PITCH * TOP_TRACK[string]
        else:
            name = string if column_a[0] == "L" else partner(string)
            track = middle_base + TRACK_PITCH * MIDDLE_TRACK[name]
        points = []
        for column, y, side in ((column_a, ya, side_a), (column_b, yb, side_b)):
            x = outer(column, 1.5 if side == "top" else 4.2)
            d.wire("m1", 0.4, (x, y), (x, track))
            d.via(x, track, "m1", "m2")
            points.append(x)
        d.wire("m2", 0.3, (points[0], track), (points[1], track))

# string ends on the bottom heads of row 0
ends = {}
for string, chain in chains.items():
    for number, net in ((1, ENDS[string][0]), (12, ENDS[string][1])):
        column, row = chain[number]
        ends.setdefault(net, []).append(outer(column, 3.0))

# dummies: heads tied to AVSS by a strap outside each end
for x, strap in ((left_end, left_end - 0.8), (right_end, right_end + STRIP + 0.8)):
    for row in range(6):
        y = row_y(row)
        for y1, y2 in ((y + 0.055, y + 1.0), (y + HEIGHT - 1.0, y + HEIGHT - 0.06)):
            d.box(MET1, min(strap, x + 1.0), y1, max(strap, x + STRIP - 1.0), y2)
    d.wire("m1", 0.6, (strap, row_y(0) + 0.3), (strap, row_y(5) + HEIGHT - 0.3))



# fet quads: a at top left and bottom right, b at top right and bottom left
def quad(a, b, kind, width, length, count, nets, top, inner, gap):
    size = (count + 2) * (COLUMN + length) + COLUMN
    places = {"TL": (a, -inner - size, top - width), "TR": (b, inner, top - width),
              "BL": (b, -inner - size, top - 2 * width - gap), "BR": (a, inner, top - 2 * width - gap)}
    islands = {}
    for corner, (device, x, y) in places.items():
        drain, gate, source = nets[device]
        gates = ["~"] + [device] * count + ["~"]
        columns = [source, source] + [drain if index % 2 else source for index in range(1, count)] + [source, source]
        islands[corner] = fet(d, x, y, kind, width, length, gates, columns, {device: gate})
    d.match(a, b)
    return islands


spans = {}


def drop(net, x, y):
    # a via2 onto the lane of net at x; the lane is drawn over all its drops at the end
    d.via(x, y, "m2", "m3")
    low, high = spans.get((net, x), (y, y))
    spans[(net, x)] = (min(low, y), max(high, y))


def rail(island, net, y, *lanes):
    # met2 across the columns of one net, out to its lanes
    xs = island.xs(net)
    for x in xs:
        d.via(x, y, "m1", "m2", narrow=True)
    for x in lanes:
        drop(net, x, y)
    d.wire("m2", 0.32, (min(xs + list(lanes)), y), (max(xs + list(lanes)), y))


def gate(island, net, lane, jog=0.0):
    x1, x2, y = island.bars[net]
    x = x2 - 0.2 if lane > x2 else x1 + 0.2
    if jog:
        # the jogged rail rises clear of the other island's rail, which ends at the mirrored lane
        x = max(x, abs(lane) + 0.8) if x > 0 else min(x, -abs(lane) - 0.8)
    d.via(x, y, "m1", "m2")
    d.wire("m2", 0.32, (x, y), (x, y + jog), (lane, y + jog))
    drop(net, lane, y + jog)


# lanes about the axis, right-hand nets; the left-hand partner sits at -x
LANE = {"SN": 1.0, "D2": 3.0, "X2": 5.0, "Y2": 6.0, "OUTIP": 7.0, "OUTP": 15.0}
TAIL, VCN, VCP, VBT, VBN, CMFB, CMR, CTAIL = 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 16.0


def at(net):
    return LANE[net] if net in LANE else -LANE[partner(net)]


# string ends under the array: summing nodes and outputs between AVSS shields
EDGE = ARRAY_Y - 1.4
for net, xs in ends.items():
    for x in xs:
        d.wire("m1", 0.4, (x, ARRAY_Y + 0.5), (x, EDGE if net[1] in "PN" and net[0] == "S" else ARRAY_Y - 3.0))
for net in ("SP", "SN"):
    xs = ends[net]
    for x in xs:
        d.via(x, EDGE, "m1", "m2")
    d.wire("m2", 0.32, (at(net), EDGE), (max(xs, key=abs), EDGE))
    drop(net, at(net), EDGE)
    far = max(xs, key=abs) + (0.6 if net == "SN" else -0.6)
    for y in (EDGE + 0.7, EDGE - 0.7):
        d.wire("m2", 0.32, (0.0, y), (far, y))
        drop("AVSS", 0.0, y)

    d.via(at(net), EDGE, "m2", "m3")

# outputs turn down their lanes
OUTPUT = ARRAY_Y - 3.0
for net in ("OUTP", "OUTN"):
    x = ends[net][0]
    d.via(x, OUTPUT, "m1", "m2")
    d.wire("m2", 0.32, (x, OUTPUT), (at(net), OUTPUT))
    drop(net, at(net), OUTPUT)
for net in ("INP", "INN"):
    d.port(net, "m1", ends[net][0], ARRAY_Y - 2.0)


def side_taps(islands, net, kind, strip):
    # tap strips beside a quad; gate bars of devices held off run out to them
    top = max(island.bars[net][2] for island in islands.values()) + 0.3
    bottom = min(island.bottom for island in islands.values())
    for sign in (-1, 1):
        tap(d, sign * strip - 0.3, bottom, sign * strip + 0.3, top, kind)
    if net in ("AVDD", "AVSS"):
        for island in islands.values():
            x1, x2, y = island.bars[net]
            d.wire("m1", 0.29, (x1 if x1 < 0 else x2, y), (-strip if x1 < 0 else strip, y))
    return bottom, top


# clamps of the high-gain driver, held off: pmos, then nmos
TOP = OUTPUT - 2.0
clamp_p = quad("mcpp", "mcpn", "pfet_01v8", 5.0, 0.15, 24,
               {"mcpp": ("SP", "AVDD", "OUTP"), "mcpn": ("SN", "AVDD", "OUTN")}, TOP, 2.0, 2.4)
bottom, top = side_taps(clamp_p, "AVDD", "n", 14.55)
d.box(NWELL, -15.05, bottom - 0.4, 15.05, top + 0.4)
for corner, nets, ys in (("TL", ("SP", "OUTP"), (TOP - 1.8, TOP - 0.7)), ("TR", ("SN", "OUTN"), (TOP - 1.8, TOP - 2.9)),
                         ("BL", ("SN", "OUTN"), (TOP - 7.7, TOP - 8.8)), ("BR", ("SP", "OUTP"), (TOP - 9.9, TOP - 8.8))):
    for net, y in zip(nets, ys):
        rail(clamp_p[corner], net, y, at(net))

TOP = bottom - 1.9
clamp_n = quad("mcnp", "mcnn", "nfet_01v8", 5.0, 0.15, 8,
               {"mcnp": ("SP", "AVSS", "OUTP"), "mcnn": ("SN", "AVSS", "OUTN")}, TOP, 2.0, 2.4)
bottom, top = side_taps(clamp_n, "AVSS", "p", 7.5)
for corner, nets, ys in (("TL", ("SP", "OUTP"), (TOP - 1.8, TOP - 0.7)), ("TR", ("SN", "OUTN"), (TOP - 1.8, TOP - 2.9)),
                         ("BL", ("SN", "OUTN"), (TOP - 7.7, TOP - 8.8)), ("BR", ("SP", "OUTP"), (TOP - 9.9, TOP - 8.8))):
    for net, y in zip(nets, ys):
        rail(clamp_n[corner], net, y, at(net))

# input pair
TOP = bottom - 2.0
W1 = 4.775
pair = quad("m1", "m2", "nfet_01v8_lvt", W1, 0.5, 2, {"m1": ("X1", "SP", "TAIL"), "m2": ("X2", "SN", "TAIL")},
            TOP, 2.0, 2.4)
for corner, nets, ys in (("TL", ("X1", "TAIL"), (TOP - 0.7, TOP - 1.8)), ("TR", ("X2", "TAIL"), (TOP - 0.7, TOP - 1.8)),
                         ("BL", ("X2", "TAIL"), (TOP - W1 - 3.1, TOP - W1 - 4.2)),
                         ("BR", ("X1", "TAIL"), (TOP - W1 - 5.3, TOP - W1 - 4.2))):
    for net, y in zip(nets, ys):
        island = pair[corner]
        rail(island, net, y, at(net) if net != "TAIL" else (TAIL if island.columns[0] > 0 else -TAIL))
gate(pair["TL"], "SP", at("SP"))
gate(pair["TR"], "SN", at("SN"))
gate(pair["BL"], "SN", at("SN"))
gate(pair["BR"], "SP", at("SP"), 0.6)
bottom = pair["BL"].bottom

# cascodes
TOP = bottom - 2.2
W16 = 2.385
cascode = quad("m16", "m17", "nfet_01v8_lvt", W16, 0.25, 2, {"m16": ("D1", "VCN", "X1"), "m17": ("D2", "VCN", "X2")},
               TOP, 2.0, 2.4)
low = TOP - 2 * W16 - 2.4
for corner, nets, ys in (("TL", ("D1", "X1"), (TOP - 0.3, TOP - 0.85)), ("TR", ("D2", "X2"), (TOP - 0.3, TOP - 0.85)),
                         ("BL", ("D2", "X2"), (low + W16 - 0.3, low + W16 - 0.85)),
                         ("BR", ("D1", "X1"), (low + W16 - 1.95, low + W16 - 1.4))):
    for net, y in zip(nets, ys):
        rail(cascode[corner], net, y, at(net))
for corner, island in cascode.items():
    gate(island, "VCN", VCN if island.columns[0] > 0 else -VCN)
bottom = low

# m14 and m15 cross-coupled about the axis, the m18 diode under them
TOP = bottom - 2.2
sinks = {}
for name, top, gates, ends in (("upper", TOP, ["~", "m14", "m15", "~"], ("X1", "X2")),
                               ("lower", TOP - 4.0, ["~", "m15", "m14", "~"], ("X2", "X1"))):
    columns = [ends[0], ends[0], "AVSS", ends[1], ends[1]]
    sinks[name] = fet(d, -4.725, top - 1.5, "nfet_01v8", 1.5, 2.0, gates, columns,
                      {"m14": "VBT", "m15": "VBT"}, extend=(1.2, 0.0))
d.match("m14", "m15")
rail(sinks["upper"], "X1", TOP - 0.35, at("X1"))
rail(sinks["upper"], "X2", TOP - 0.35, at("X2"))
rail(sinks["upper"], "AVSS", TOP - 2.2, 0.0)
rail(sinks["lower"], "X2", TOP - 4.35, at("X2"))
rail(sinks["lower"], "X1", TOP - 4.9, at("X1"))
rail(sinks["lower"], "AVSS", TOP - 6.2, 0.0)
for island in sinks.values():
    gate(island, "VBT", -VBT)
    gate(island, "VBT", VBT)
DIODE = TOP - 7.8
diode = fet(d, -5.08, DIODE - 1.0, "nfet_01v8", 1.0, 3.0, ["~", "m18", "~"], ["TAIL", "TAIL", "VCN", "VCN"],
            {"m18": "VCN"}, extend=(1.5, 0.0))
rail(diode, "TAIL", DIODE - 1.6, -TAIL, TAIL)
rail(diode, "VCN", DIODE - 2.2, -VCN, VCN)
x1, x2, y = diode.bars["VCN"]
column = diode.xs("VCN")[0]
d.wire("m1", 0.29, (x2, y), (column, y), (column, DIODE - 0.2))

# tail and bias units on VBT: m23 and one m0 take the odd fingers at the left ends
PATTERN = {"upper": ["m23"] + [unit for pair in ("m0", "m11", "m0", "m0", "m0", "m11", "m0") for unit in (pair, pair)],
           "lower": ["m0"] + [unit for pair in ("m0", "m11", "m0", "m0", "m0", "m11", "m0") for unit in (pair, pair)]}
DRAIN = {"m0": "TAIL", "m11": "CTAIL", "m23": "VCP"}
for sign in (-1, 1):
    tap(d, sign * 6.2 - 0.3, TOP - 6.5, sign * 6.2 + 0.3, pair["TL"].top, "p")
TOP = TOP - 11.8
units_row = {}
for name, top in (("upper", TOP), ("lower", TOP - 4.7)):
    fingers = PATTERN[name]
    columns = [DRAIN[fingers[0]]] * 2 + ["AVSS" if index % 2 else DRAIN[fingers[index]]
                                         for index in range(1, len(fingers))] + ["AVSS", "AVSS"]
    width = (len(fingers) + 2) * 2.29 + COLUMN
    units_row[name] = fet(d, -width / 2, top - 3.0, "nfet_01v8", 3.0, 2.0, ["~"] + fingers + ["~"], columns,
                          {"m0": "VBT", "m11": "VBT", "m23": "VBT"})
    island = units_row[name]
    rail(island, "TAIL", top - 0.4, -TAIL, TAIL)
    rail(island, "CTAIL", top - 0.95, -CTAIL, CTAIL)
    rail(island, "AVSS", top - 2.05, -4.0, -2.0, 0.0, 2.0, 4.0)
    gate(island, "VBT", -VBT)
    gate(island, "VBT", VBT)
rail(units_row["upper"], "VCP", TOP - 1.5, -VCP, VCP)
rail(units_row["lower"], "TAIL", TOP - 4.7 - 1.5, -TAIL)
for sign in (-1, 1):
    tap(d, sign * 20.4 - 0.3, TOP - 7.7, sign * 20.4 + 0.3, TOP + 0.8, "p")
bottom = TOP - 4.7 - 3.0


# pmos band in one well
WELL = bottom - 1.0
WELL_P = WELL
TOP = WELL - 2.2
tap(d, -26.7, WELL - 1.0, 26.7, WELL - 0.5, "n")
W20 = 4.775
load = quad("m20", "m21", "pfet_01v8_lvt", W20, 1.0, 2, {"m20": ("D1", "VCP", "Y1"), "m21": ("D2", "VCP", "Y2")},
            TOP, 2.0, 2.4)
low = TOP - W20 - 2.4
for corner, nets, ys in (("TL", ("D1", "Y1"), (TOP - 0.7, TOP - 1.8)), ("TR", ("D2", "Y2"), (TOP - 0.7, TOP - 1.8)),
                         ("BL", ("D2", "Y2"), (low - 0.7, low - 1.8)), ("BR", ("D1", "Y1"), (low - 4.0, low - 2.9))):
    for net, y in zip(nets, ys):
        rail(load[corner], net, y, at(net))
for island in load.values():
    gate(island, "VCP", VCP if island.columns[0] > 0 else -VCP)

# cmfb loads: m3 and m4 interleaved with the m12 diode; their odd fingers and m19 in the middle
LOADS = {"C": "m12", "A": "m3", "B": "m4"}
DRAIN = {"m3": "Y1", "m4": "Y2", "m12": "CMFB"}
PITCH = 1.29


def loads_island(x, y, pattern):
    fingers = [LOADS[letter] for letter in pattern for _ in (0, 1)]
    columns = ["AVDD", "AVDD"] + [net for letter in pattern for net in (DRAIN[LOADS[letter]], "AVDD")] + ["AVDD"]
    return fet(d, x, y, "pfet_01v8_lvt", 0.5, 1.0, ["~"] + fingers + ["~"], columns,
               {"m3": "CMFB", "m4": "CMFB", "m12": "CMFB"}, extend=(3.6, 0.0))


def mirrored(pattern):
    return "".join({"A": "B", "B": "A"}.get(letter, letter) for letter in reversed(pattern))


TOP = low - W20 - 1.2
rows = []
for top, pattern, x in ((TOP, "ABABABC", -25.745), (TOP - 5.2, "BABACB", -19.17)):
    width = (2 * len(pattern) + 2) * PITCH + COLUMN
    rows.append([loads_island(x, top - 0.5, pattern), loads_island(-x - width, top - 0.5, mirrored(pattern))])
middle = fet(d, -4.015, TOP - 0.5, "pfet_01v8_lvt", 0.5, 1.0, ["~", "m3", "m19", "m19", "m4", "~"],
             ["Y1", "Y1", "AVDD", "VCN", "AVDD", "Y2", "Y2"], {"m3": "CMFB", "m4": "CMFB", "m19": "CMFB"},
             extend=(3.6, 0.0))
rows[0].insert(1, middle)
d.match("m3", "m4")
for row, top in zip(rows, (TOP, TOP - 5.2)):
    for step, net in enumerate(("AVDD", "Y1", "CMFB", "Y2", "AVDD")):
        y = top - 0.95 - 0.55 * step
        xs = [x for island in row for x in island.xs(net)]
        for x in xs:
            d.via(x, y, "m1", "m2", narrow=True)
        reach = {"Y1": [at("Y1")], "Y2": [at("Y2")], "CMFB": [-CMFB, CMFB], "AVDD": [-27.0, 27.0]}[net]
        for x in reach:
            if net == "AVDD":
                d.via(x, y, "m1", "m2")
            else:
                drop(net, x, y)
        d.wire("m2", 0.32, (min(xs + reach), y), (max(xs + reach), y))
    for island in row:
        for lane_x in (-CMFB, CMFB):
            if island.columns[0] * lane_x > 0 or island is middle:
                gate(island, "CMFB", lane_x)
rail(middle, "VCN", TOP - 0.95 - 0.55 * 5, -VCN, VCN)

# m13 and m22 diodes
tap(d, -26.7, TOP - 10.0, 26.7, TOP - 9.6, "n")
TOP = TOP - 11.6
cmr = fet(d, -14.0, TOP - 0.5, "pfet_01v8_lvt", 0.5, 1.0, ["~"] + ["m13"] * 8 + ["~"],
          ["AVDD", "AVDD"] + ["CMR", "AVDD"] * 4 + ["AVDD"], {"m13": "CMR"}, extend=(2.0, 0.0))
vcp = fet(d, 3.0, TOP - 0.5, "pfet_01v8_lvt", 0.5, 3.0, ["~", "m22", "~"], ["AVDD", "AVDD", "VCP", "VCP"],
          {"m22": "VCP"}, extend=(2.0, 0.0))
rail(cmr, "CMR", TOP - 0.95, -CMR)
gate(cmr, "CMR", -CMR)
rail(vcp, "VCP", TOP - 0.95, VCP)
gate(vcp, "VCP", VCP)
for island, x in ((cmr, -27.0), (vcp, 27.0)):
    xs = island.xs("AVDD")
    for column in xs:
        d.via(column, TOP - 1.6, "m1", "m2", narrow=True)
    d.via(x, TOP - 1.6, "m1", "m2")
    d.wire("m2", 0.32, (min(xs + [x]), TOP - 1.6), (max(xs + [x]), TOP - 1.6))

# output pmos
TOP = TOP - 4.2
W5 = 5.0
drive = quad("m5", "m6", "pfet_01v8", W5, 0.15, 12, {"m5": ("OUTIN", "D1", "AVDD"), "m6": ("OUTIP", "D2", "AVDD")},
             TOP, 2.0, 2.4)
low = TOP - W5 - 2.4
for corner, nets, ys in (("TL", ("OUTIN", "AVDD"), (TOP - 0.7, TOP - 1.8)), ("TR", ("OUTIP", "AVDD"), (TOP - 0.7, TOP - 1.8)),
                         ("BL", ("OUTIP", "AVDD"), (low - 0.7, low - 1.8)), ("BR", ("OUTIN", "AVDD"), (low - 2.9, low - 1.8))):
    for net, y in zip(nets, ys):
        island = drive[corner]
        if net == "AVDD":
            sign = 1 if island.columns[0] > 0 else -1
            rail(island, net, y)
            d.via(sign * 27.0, y, "m1", "m2")
            d.wire("m2", 0.32, (island.columns[0] if sign > 0 else island.columns[-1], y), (sign * 27.0, y))
        else:
            rail(island, net, y, at(net))
gate(drive["TL"], "D1", at("D1"))
gate(drive["TR"], "D2", at("D2"))
gate(drive["BL"], "D2", at("D2"))
gate(drive["BR"], "D1", at("D1"), 0.6)
bottom = low - W5 - 1.2
tap(d, -26.7, bottom, 26.7, bottom + 0.5, "n")
for sign in (-1, 1):
    tap(d, sign * 27.0 - 0.3, bottom, sign * 27.0 + 0.3, WELL - 0.5, "n")
d.box(NWELL, -27.5, bottom - 0.4, 27.5, WELL)


# output nmos
WELL = bottom - 0.4
TOP = WELL - 2.4
W7 = 10.0
sink = quad("m7", "m8", "nfet_01v8", W7, 0.5, 8, {"m7": ("OUTIN", "VBN", "AVSS"), "m8": ("OUTIP", "VBN", "AVSS")},
            TOP, 2.0, 2.4)
low = TOP - W7 - 2.4
for corner, nets, ys in (("TL", ("OUTIN", "AVSS"), (TOP - 0.7, TOP - 1.8)), ("TR", ("OUTIP", "AVSS"), (TOP - 0.7, TOP - 1.8)),
                         ("BL", ("OUTIP", "AVSS"), (low - 0.7, low - 1.8)), ("BR", ("OUTIN", "AVSS"), (low - 2.9, low - 1.8))):
    for net, y in zip(nets, ys):
        island = sink[corner]
        if net == "AVSS":
            sign = 1 if island.columns[0] > 0 else -1
            rail(island, net, y, *[sign * x for x in (0.0, 2.0, 4.0)])
            d.via(sign * 11.0, y, "m1", "m2")
            d.wire("m2", 0.32, (sign * 4.0, y), (sign * 11.0, y))
        else:
            rail(island, net, y, at(net))
for island in sink.values():
    gate(island, "VBN", VBN if island.columns[0] > 0 else -VBN)
bottom = low - W7
for sign in (-1, 1):
    tap(d, sign * 11.0 - 0.3, bottom, sign * 11.0 + 0.3, TOP + 1.0, "p")


def res_row(x, y, width, lengths, devices):
    # strips side by side, a dummy at each end; returns each strip's head pads
    heads = []
    pitch = width + STRIP_GAP
    for index, (length, device) in enumerate(zip(lengths, devices)):
        left = x + index * pitch
        heads.append(strips(d, left, y, width, length, 1, device))
    res_implant(d, x, y, x + len(lengths) * pitch - STRIP_GAP, y + max(lengths) + 2 * HEAD)
    return heads


def pad(heads, index, end):
    # centre of a strip's head pad
    x1, x2, low1, low2, high1, high2 = heads[index]
    return snap((x1 + x2) / 2), snap((low1 + low2) / 2 if end == "b" else (high1 + high2) / 2)


def link(heads, a, b, track=None):
    # series or parallel link between two heads; a track in met2 passes over the strips between
    (xa, ya), (xb, yb) = pad(heads, *a), pad(heads, *b)
    if track is None:
        d.wire("m1", 0.4, (xa, ya), (xb, yb))
        return
    for x, y in ((xa, ya), (xb, yb)):
        d.wire("m1", 0.3, (x, y), (x, track))
        d.via(x, track, "m1", "m2")
    d.wire("m2", 0.3, (xa, track), (xb, track))


def dummies(heads, ends):
    # dummy strips' heads out to a substrate tap beside the row
    for index in ends:
        x1, x2, low, _, _, high = heads[index]
        sign = -1 if index == 0 else 1
        x = (x1 - 1.3) if sign < 0 else (x2 + 1.3)
        tap(d, x - 0.3, low, x + 0.3, high, "p")
        for end in "bt":
            centre, y = pad(heads, index, end)
            d.wire("m1", 0.4, (centre, y), (x, y))


# nulling resistors, two pieces each
Y = bottom - 11.0
zero = res_row(-4.25, Y, 1.0, [2.85] * 6, [None, "rzn", "rzp", "rzp", "rzn", None])
link(zero, (1, "b"), (4, "b"), Y - 1.0)
link(zero, (2, "b"), (3, "b"))
dummies(zero, (0, 5))
d.match("rzn", "rzp")

# output resistors, two strips each in parallel
Y = Y - 10.0
output = res_row(-18.44, Y, 5.73, [1.0] * 6, [None, "routn", "routp", "routp", "routn", None])
link(output, (2, "b"), (3, "b"))
link(output, (2, "t"), (3, "t"))
dummies(output, (0, 5))
d.match("routn", "routp")

# cmfb string row: references at the ends, degeneration, then the sensing pair interleaved
Y = Y - 48.0
ORDER = [None, "rref", "rref", "rdeg9", "rdeg10", "rcmp", "rcmn", "rcmn", "rcmp", "rcmp", "rcmn", "rcmn", "rcmp",
         "rdeg10", "rdeg9", "rref", "rref", None]
LENGTH = {None: 20.0, "rref": 25.0, "rdeg9": 20.0, "rdeg10": 20.0, "rcmp": 20.0, "rcmn": 20.0}
sense = res_row(-10.46, Y, 0.69, [LENGTH[name] for name in ORDER], ORDER)
BOTTOM_TRACK = Y - 1.0
for a, b, level in ((3, 14, 0), (4, 13, 1), (5, 8, 2), (9, 12, 2)):
    link(sense, (a, "b"), (b, "b"), BOTTOM_TRACK - 0.7 * level)
for a, b in ((1, 2), (15, 16), (6, 7), (10, 11)):
    link(sense, (a, "b"), (b, "b"))
link(sense, (8, "t"), (9, "t"))
link(sense, (13, "t"), (14, "t"))
link(sense, (7, "t"), (10, "t"), Y + 25.2)
link(sense, (2, "t"), (15, "t"), Y + 30.2)
dummies(sense, (0, 17))
d.match("rcmp", "rcmn")
d.match("rdeg9", "rdeg10")



def stub(heads, index, y):
    # from a strip's upper head up to y, with a via1 there
    x, low = pad(heads, index, "t")
    d.wire("m1", 0.3, (x, low), (x, y))
    d.via(x, y, "m1", "m2")
    return x


# nulling resistor ends: D1 and D2 to their lanes, ZN and ZP out to the compensation caps
ZERO_TOP = pad(zero, 1, "t")[1] + 1.0
for index, net, y in ((1, "D1", ZERO_TOP), (3, "D2", ZERO_TOP)):
    x = stub(zero, index, y)
    d.wire("m2", 0.32, (x, y), (at(net), y))
    drop(net, at(net), y)
CAP = 21.05
CAP_X = 21.6
CAP_Y = sink["TL"].top - 0.7 - 1.05 - CAP
for net, index, y, sign in (("ZN", 4, ZERO_TOP + 0.7, -1), ("ZP", 2, ZERO_TOP + 1.4, 1)):
    x = stub(zero, index, y)
    side = sign * (CAP_X - 2.2)
    d.wire("m2", 0.32, (x, y), (side, y), (side, CAP_Y + 1.0))
    d.via(side, CAP_Y + 1.0, "m2", "m4")
    d.wire("m4", 0.5, (side, CAP_Y + 1.0), (side + sign * 2.9, CAP_Y + 1.0))

# compensation caps beside the output nmos: bottom plates on the output rails of m7 and m8
for net, sign, corner in (("OUTIN", -1, "TL"), ("OUTIP", 1, "TR")):
    x = -CAP_X - CAP if sign < 0 else CAP_X
    tab, plate = mim(d, x, CAP_Y, CAP, CAP)
    y = (tab[1] + tab[3]) / 2
    d.via(x + CAP / 2, y, "m2", "m3")
    d.wire("m2", 0.32, (x + CAP / 2, y), (sign * 7.0, y))

# output resistor ends
OUT_Y = pad(output, 1, "b")[1]
link(output, (1, "b"), (4, "b"), OUT_Y - 1.0)
d.wire("m2", 0.3, (at("OUTIN"), OUT_Y - 1.0), (pad(output, 1, "b")[0], OUT_Y - 1.0))
drop("OUTIN", at("OUTIN"), OUT_Y - 1.0)
x, low = pad(output, 3, "b")
d.wire("m1", 0.3, (x, low), (x, OUT_Y - 1.7))
d.via(x, OUT_Y - 1.7, "m1", "m2")
d.wire("m2", 0.32, (x, OUT_Y - 1.7), (at("OUTIP"), OUT_Y - 1.7))
drop("OUTIP", at("OUTIP"), OUT_Y - 1.7)
OUT_TOP = pad(output, 1, "t")[1] + 1.0
link(output, (1, "t"), (4, "t"), OUT_TOP)
d.wire("m2", 0.3, (at("OUTN"), OUT_TOP), (pad(output, 1, "t")[0], OUT_TOP))
drop("OUTN", at("OUTN"), OUT_TOP)
x = stub(output, 3, OUT_TOP + 0.7)
d.wire("m2", 0.32, (x, OUT_TOP + 0.7), (at("OUTP"), OUT_TOP + 0.7))
drop("OUTP", at("OUTP"), OUT_TOP + 0.7)

# cmfb amplifier: m9 and m10 interleaved, two fingers an island
AMP_Y = snap(OUT_Y - 5.5)
for sign in (-1, 1):
    tap(d, sign * 9.8 - 0.3, AMP_Y - 4.5, sign * 9.8 + 0.3, AMP_Y + 0.5, "p")
amplifier = {}
for index, (device, x) in enumerate((("m9", -8.1), ("m10", -3.85), ("m10", 0.4), ("m9", 4.65))):
    drain, gate_net, source = {"m9": ("CMFB", "CMS", "CS9"), "m10": ("CMR", "CMREF", "CS10")}[device]
    amplifier[index] = fet(d, x, AMP_Y - 1.0, "nfet_01v8_lvt", 1.0, 0.5, ["~", device, device, "~"],
                           [source, source, drain, source, source], {device: gate_net}, extend=(2.5, 0.0))
d.match("m9", "m10")
for net, y, islands, reach in (("CMFB", AMP_Y - 1.35, (0, 3), [-CMFB, CMFB]), ("CMR", AMP_Y - 1.9, (1, 2), [-CMR, CMR]),
                               ("CS9", AMP_Y - 2.45, (0, 3), []), ("CS10", AMP_Y - 3.0, (1, 2), [])):
    xs = [x for index in islands for x in amplifier[index].xs(net)]
    for x in xs:
        d.via(x, y, "m1", "m2", narrow=True)
    for x in reach:
        drop(net, x, y)
    if net in ("CS9", "CS10"):
        # the string ends rise below the straps and turn up in met2
        x = stub(sense, 3 if net == "CS9" else 4, AMP_Y - 4.0)
        d.wire("m2", 0.32, (x, AMP_Y - 4.0), (x, y))
        reach = [x]
    d.wire("m2", 0.32, (min(xs + reach), y), (max(xs + reach), y))
BAR = amplifier[0].bars["CMS"][2]
d.wire("m1", 0.29, (amplifier[1].bars["CMREF"][1], BAR), (amplifier[2].bars["CMREF"][0], BAR))

# sensing ends: CMS to the m9 gates and both ccm caps, outputs and CTAIL to their lanes
SENSE_TOP = pad(sense, 5, "t")[1]
ENDS_Y = SENSE_TOP + 9.0
CMS_Y = ENDS_Y + 1.4
for index in (5, 11):
    stub(sense, index, CMS_Y)
for island in (amplifier[0], amplifier[3]):
    x1, x2, y = island.bars["CMS"]
    x = x1 + 0.2 if x1 < 0 else x2 - 0.2
    side = -17.5 if x1 < 0 else 17.5
    d.via(x, y, "m1", "m2")
    d.wire("m2", 0.32, (x, y), (x, BAR + 0.7), (side, BAR + 0.7), (side, CMS_Y))
d.wire("m2", 0.32, (-21.7, CMS_Y), (21.7, CMS_Y))
for net, index, sign in (("OUTN", 6, -1), ("OUTP", 12, 1)):
    x = stub(sense, index, ENDS_Y)
    d.wire("m2", 0.32, (x, ENDS_Y), (at(net), ENDS_Y))
    drop(net, at(net), ENDS_Y)
    left = 17.5 if sign > 0 else -21.5
    tab, plate = mim(d, left, CMS_Y - 5.55, 4.0, 4.0)
    d.via(left + 2.0, CMS_Y, "m2", "m3")
    d.wire("m4", 0.5, (plate[0] if sign > 0 else plate[2], CMS_Y - 3.5), (at(net), CMS_Y - 3.5))
    d.via(at(net), CMS_Y - 3.5, "m3", "m4")
    low, high = spans[(net, at(net))]
    spans[(net, at(net))] = (min(low, CMS_Y - 3.5), high)
x = stub(sense, 13, ENDS_Y + 0.7)
d.wire("m2", 0.32, (x, ENDS_Y + 0.7), (CTAIL, ENDS_Y + 0.7))
drop("CTAIL", CTAIL, ENDS_Y + 0.7)
d.wire("m2", 0.32, (-x, ENDS_Y + 0.7), (-CTAIL, ENDS_Y + 0.7))
drop("CTAIL", -CTAIL, ENDS_Y + 0.7)
x = stub(sense, 1, ENDS_Y + 2.1)
d.port("VMID", "m2", x, ENDS_Y + 2.1)
d.wire("m2", 0.32, (x, ENDS_Y + 2.1), (x - 1.0, ENDS_Y + 2.1))

# reference: m10 gates, the filter cap and the string
REF_Y = BAR + 1.4
x1, x2, y = amplifier[2].bars["CMREF"]
d.via(x2 - 0.2, y, "m1", "m2")
d.wire("m2", 0.32, (x2 - 0.2, y), (x2 - 0.2, REF_Y), (24.0, REF_Y))
x = stub(sense, 16, REF_Y)
tab, filter_plate = mim(d, 18.0, Y, 22.0, 22.0)
d.via(24.0, REF_Y, "m2", "m4")
d.wire("m4", 0.5, (24.0, REF_Y), (24.0, filter_plate[3] - 0.5))

# clamp summing-node plates carry the lead caps; their top plates go to the output lanes
for net, corner, sign in (("SP", "BR", 1), ("SN", "BL", -1)):
    island = clamp_p[corner]
    y = island.bottom + 5.0 - (2.5 if net == "SP" else 0.3)
    left = 17.0 if sign > 0 else -19.65
    tab, plate = mim(d, left, y - 1.05 - 2.65, 2.65, 2.65)
    x = left + 1.325
    d.via(x, y, "m2", "m3")
    d.wire("m2", 0.32, (x, y), (sign * 13.0, y))
    out = at(partner(net)[:0] + ("OUTP" if net == "SP" else "OUTN"))
    d.wire("m4", 0.5, ((plate[0] if sign > 0 else plate[2]), y - 2.5), (out, y - 2.5))
    d.via(out, y - 2.5, "m3", "m4")

# VBN lanes joined under the output nmos
JOIN = sink["BL"].bottom - 0.9
d.wire("m2", 0.32, (-VBN, JOIN), (VBN, JOIN))
for x in (-VBN, VBN):
    drop("VBN", x, JOIN)

# AVSS shields beside the summing-node and D lanes, over their whole run
for x in (0.0, -2.0, 2.0, -4.0, 4.0):
    low, high = spans.get(("AVSS", x), (EDGE, EDGE))
    top = EDGE + 0.7 if abs(x) < 3.0 else spans[("D2", 3.0)][1] + 0.6
    spans[("AVSS", x)] = (min(low, spans[("D2", 3.0)][0] - 0.6), max(high, top))

# lanes of the common-mode nets run on both sides, so both outputs see the same
for net, x in (("CMFB", CMFB), ("CMR", CMR), ("CTAIL", CTAIL)):
    left, right = spans[(net, -x)], spans[(net, x)]
    spans[(net, -x)] = spans[(net, x)] = (min(left[0], right[0]), max(left[1], right[1]))

# lanes: every via2 recorded above, joined in met3; a shared position must not overlap
by_position = {}
for (net, x), (low, high) in spans.items():
    by_position.setdefault(x, []).append((low, high, net))
for x, runs in by_position.items():
    runs.sort()
    for (low_a, high_a, net_a), (low_b, high_b, net_b) in zip(runs, runs[1:]):
        if net_a != net_b and low_b < high_a + 0.8:
            raise SystemExit(f"lanes of {net_a} and {net_b} overlap at x = {x}")
for (net, x), (low, high) in spans.items():
    d.wire("m3", 0.4, (x, low - 0.05), (x, high + 0.05))

# guard rings: AVSS taps inside, AVDD well outside
box = d.cell.dbbox()
INNER = (box.left - 1.5, box.bottom - 1.5, box.right + 1.5, box.top + 1.5)
ring(d, INNER[0] - 0.6, INNER[1] - 0.6, INNER[2] + 0.6, INNER[3] + 0.6, "p")
OUTER = (INNER[0] - 2.6, INNER[1] - 2.6, INNER[2] + 2.6, INNER[3] + 2.6)
ring(d, OUTER[0] - 0.6, OUTER[1] - 0.6, OUTER[2] + 0.6, OUTER[3] + 0.6, "n")
d.port("AVSS", "m2", INNER[0] - 0.3, 0.0)
d.port("AVDD", "m2", OUTER[0] - 0.3, 0.0)


def to_avdd(x, y):
    # from an AVDD point inside, over the AVSS ring in met3, down onto the AVDD ring's met2
    edge = INNER[0] + 0.6 if x < 0 else INNER[2] - 0.6
    outer = OUTER[0] - 0.3 if x < 0 else OUTER[2] + 0.3
    d.via(x, y, "m1", "m2")
    d.wire("m2", 0.32, (x, y), (edge, y))
    d.via(edge, y, "m2", "m3")
    d.wire("m3", 0.5, (edge, y), (outer, y))
    d.via(outer, y, "m2", "m3")


def to_avss(x, y, layer="m2", width=0.32):
    # out to the AVSS ring's met2 band
    edge = INNER[0] - 0.3 if x < 0 else INNER[2] + 0.3
    d.wire(layer, width, (x, y), (edge, y))


# AVSS: array dummies along both sides, the output nmos rails and the filter cap
for sign in (-1, 1):
    strap = sign * (right_end + STRIP + 0.8)
    for row in range(6):
        for y in (row_y(row) + 0.5, row_y(row) + HEIGHT - 0.5):
            to_avss(strap, y, "m1", 0.4)
    for corner in (("TL", "BL") if sign < 0 else ("TR", "BR")):
        y = sink[corner].top - 1.8
        to_avss(sign * 11.0, y)
FILTER_TIE = (filter_plate[1] + filter_plate[3]) / 2
d.via(filter_plate[2] + 0.5, FILTER_TIE, "m2", "m3")
to_avss(filter_plate[2] + 0.5, FILTER_TIE)

# AVDD: the clamp well and the pmos band, at both sides
for sign in (-1, 1):
    to_avdd(sign * 14.55, clamp_p["TL"].bottom - 1.0)
    for y in (WELL_P - 0.75, WELL_P - 20.0, WELL_P - 35.0):
        to_avdd(sign * 27.0, y)

# ports
d.port("OUTP", "m3", at("OUTP"), OUTPUT - 1.0)
d.port("OUTN", "m3", at("OUTN"), OUTPUT - 1.0)
d.port("VBN", "m2", 0.0, JOIN)
d.port("VBT", "m3", VBT, spans[("VBT", VBT)][0])

d.match("rinp", "rinn", "rfbp", "rfbn")
d.write(sys.argv[1])
