import sys

from devices import Drawing, NWELL, MET1, MET3, fet, mim, res_implant, ring, strips, tap

d = Drawing("lesgain_bias")

# placement
BAND = 2.0          # lower edge of the 5 um diffusions
BAR = BAND + 5.575  # their gate bars
TRACKS = {"VBT": 8.8, "VBP": 9.7, "AH": 9.7, "VCLP": 10.6, "AL": 11.5}
MIM_Y = 13.0        # lower edge of cmid, with the clamp caps aligned to its top
ROW_X, ROW_Y = 53.0, 15.0
PITCH = 1.5
LOW_A, LOW_B, HIGH_A, HIGH_B = 15.6, 16.6, 20.1, 21.1
PLATE_VIA = MIM_Y + 14 - 1.7   # via3 below a clamp cap, 1.2 um from its bottom plate
INNER = (-1.0, -1.0, 114.8, 59.6)
GAP = 1.2


def m2(*points):
    d.wire("m2", 0.32, *points)


def m3(*points):
    d.wire("m3", 0.4, *points)


def m4(*points):
    d.wire("m4", 0.4, *points)


# tail reference, 16 units
columns = ["AVSS"] + ["AVSS", "VBT"] * 8 + ["AVSS", "AVSS"]
mnt = fet(d, 0.0, BAND, "nfet_01v8", 3, 2, ["~"] + ["mnt"] * 16 + ["~"], columns, {"mnt": "VBT"})
m2((mnt.columns[1], 2.7), (mnt.columns[17], 2.7))
m2((mnt.columns[2], 4.2), (mnt.columns[16], 4.2))
for x in mnt.xs("AVSS")[1:-1]:
    d.via(x, 2.7, "m1", "m2", narrow=True)
for x in mnt.xs("AVSS")[1:-1:4]:
    m2((x, 2.7), (x, -1.3))
for x in mnt.xs("VBT"):
    d.via(x, 4.2, "m1", "m2", narrow=True)
for x in (mnt.columns[2], mnt.columns[16]):
    d.via(x, mnt.bars["VBT"][2], "m1", "m2")
    m2((x, mnt.bars["VBT"][2]), (x, 4.2))

# cascode mirror, mc0 and mc1 stacked on mb0 and mb1 with both pairs centred on the middle
quad = fet(d, 43.0, BAND, "nfet_01v8", 5, 0.5,
           ["~", "mc0", "mb0", "mb1", "mc1", "mc1", "mb1", "mb0", "mc0", "~"],
           ["VBN", "VBN", "NB0", "AVSS", "NB1", "VBP", "NB1", "AVSS", "NB0", "VBN", "VBN"],
           {"mc0": "IBIAS", "mc1": "IBIAS", "mb0": "VBN", "mb1": "VBN"}, top="IBIAS")
d.match("mb0", "mb1")
d.match("mc0", "mc1")
for net, y, first, last in (("VBN", 2.6, 1, 9), ("NB0", 3.4, 2, 8), ("AVSS", 4.2, 3, 7), ("NB1", 5.0, 4, 6)):
    m2((quad.columns[first], y), (quad.columns[last], y))
    for x in (quad.columns[first], quad.columns[last]):
        d.via(x, y, "m1", "m2", narrow=True)
gate = quad.bars["VBN"][0] + 0.2
d.via(gate, quad.bars["VBN"][2], "m1", "m2")
m2((gate, quad.bars["VBN"][2]), (gate, 2.6))
d.via(quad.columns[3], 4.2, "m2", "m3")
m3((quad.columns[3], 4.2), (quad.columns[3], -1.3))
d.via(quad.columns[3], -1.3, "m2", "m3")

# 1/20 replica of mb0 and its cascode
mbr = fet(d, 52.4, BAND + 2.25, "nfet_01v8", 0.5, 0.5, ["~", "mbr", "~"],
          ["AVSS", "AVSS", "NBR", "NBR"], {"mbr": "VBN"})
mcr = fet(d, 56.0, BAND + 2.0, "nfet_01v8", 1, 1, ["~", "mcr", "~"],
          ["NBR", "NBR", "VCLP", "VCLP"], {"mcr": "IBIAS"})
d.via(mbr.columns[1], 4.5, "m1", "m3", narrow=True)
m3((mbr.columns[1], 4.5), (mbr.columns[1], -1.3))
d.via(mbr.columns[1], -1.3, "m2", "m3")
d.via(mbr.columns[2], 4.5, "m1", "m2", narrow=True)
d.via(mcr.columns[1], 4.5, "m1", "m2", narrow=True)
m2((mbr.columns[2], 4.5), (mcr.columns[1], 4.5))
vbn_gate = (mbr.bars["VBN"][0] + mbr.bars["VBN"][1]) / 2
d.via(vbn_gate, mbr.bars["VBN"][2], "m1", "m2")
d.via(quad.columns[9], mbr.bars["VBN"][2], "m1", "m3", narrow=True)
m2((quad.columns[9], mbr.bars["VBN"][2]), (vbn_gate, mbr.bars["VBN"][2]))

# clamp replica, n side
columns = ["AL", "AL"] + ["VCLN", "AL"] * 4 + ["AL"]
mrn = fet(d, 61.4, BAND, "nfet_01v8", 5, 0.15, ["~"] + ["mrn"] * 8 + ["~"], columns, {"mrn": "VCLN"})
m2((mrn.columns[1], 2.6), (mrn.columns[9], 2.6))
for x in mrn.xs("AL")[1:-1]:
    d.via(x, 2.6, "m1", "m2", narrow=True)
for x in mrn.xs("VCLN"):
    d.via(x, 4.4, "m1", "m2", narrow=True)
d.via(mrn.columns[4], BAR, "m1", "m2")
m2((mrn.columns[4], BAR), (mrn.columns[4], 4.4))

# p side with mpr beside mp0 and mpt
mpr = fet(d, 67.0, BAND + 1.5, "pfet_01v8", 2, 1, ["~", "mpr", "~"],
          ["AVDD", "AVDD", "VCLN", "VCLN"], {"mpr": "VBP"})
pattern = "AABBBBAAAABBBBAA"
columns = ["AVDD"] + ["AVDD", "VBP", "AVDD", "VBT", "AVDD", "VBT", "AVDD", "VBP"] * 2 + ["AVDD", "AVDD"]
mirror = fet(d, 72.4, BAND, "pfet_01v8", 5, 1, ["~"] + [{"A": "mp0", "B": "mpt"}[k] for k in pattern] + ["~"],
             columns, {"mp0": "VBP", "mpt": "VBP"})
d.match("mp0", "mpt")
columns = ["AH", "AH"] + ["VCLP", "AH"] * 12 + ["AH"]
mrp = fet(d, 97.2, BAND, "pfet_01v8", 5, 0.15, ["~"] + ["mrp"] * 24 + ["~"], columns, {"mrp": "VCLP"})
tap(d, 67.0, 0.4, 109.0, 0.9, "n")
d.box(NWELL, 66.6, 0.0, 109.4, 7.5)

m2((mrn.columns[2], 4.4), (mpr.columns[2], 4.4))
d.via(mpr.columns[2], 4.4, "m1", "m3", narrow=True)
d.via(mpr.columns[1], 3.6, "m1", "m2", narrow=True)
m2((mpr.columns[1], 3.6), (mpr.columns[1], 2.6), (mirror.columns[17], 2.6))
vbp_gate = (mpr.bars["VBP"][0] + mpr.bars["VBP"][1]) / 2
d.wire("m1", 0.29, (vbp_gate, mpr.bars["VBP"][2]), (vbp_gate, BAR), (mirror.bars["VBP"][0], BAR))

for net, y in (("AVDD", 2.6), ("VBT", 3.6), ("VBP", 4.6)):
    xs = mirror.xs(net)[1:-1] if net == "AVDD" else mirror.xs(net)
    m2((xs[0], y), (xs[-1], y))
    for x in xs:
        d.via(x, y, "m1", "m2", narrow=True)
for x in (mirror.columns[2], mirror.columns[16]):
    d.via(x, BAR, "m1", "m2")
    m2((x, BAR), (x, 4.6))
for x in mirror.xs("AVDD")[1:-1:2]:
    m2((x, 2.6), (x, 0.65))
    d.via(x, 0.65, "m1", "m4")
    m4((x, 0.65), (x, -1.3))

m2((mrp.columns[1], 2.6), (mrp.columns[25], 2.6))
m2((mrp.columns[2], 4.0), (mrp.columns[24], 4.0))
for x in mrp.xs("AH")[1:-1]:
    d.via(x, 2.6, "m1", "m2", narrow=True)
for x in mrp.xs("VCLP"):
    d.via(x, 4.0, "m1", "m2", narrow=True)
for x in (mrp.columns[2], mrp.columns[24]):
    d.via(x, BAR, "m1", "m2")
    m2((x, BAR), (x, 4.0))

# decoupling caps, bottom plates on AVSS
cmid_tab, cmid_plate = mim(d, 0.2, MIM_Y, 44, 44)
cvcln_tab, cvcln_plate = mim(d, 52.0, MIM_Y + 14, 30, 30)
cvclp_tab, cvclp_plate = mim(d, 83.6, MIM_Y + 14, 30, 30)

# bias resistor between cmid and the clamp caps
for x in (45.2, 48.2):
    strips(d, x, MIM_Y, 1, 30, 1)
    d.box(MET1, x + 0.3, MIM_Y + 1.0, x + 0.7, MIM_Y + 33.2)
strips(d, 46.7, MIM_Y, 1, 30, 1)
res_implant(d, 45.2, MIM_Y, 49.2, MIM_Y + 34.16)
foot = MIM_Y + 0.6
for x in (45.7, 48.7):
    d.via(x, foot, "m1", "m3")
d.box(MET3, cmid_tab[2] - 0.1, foot - 0.3, 48.95, foot + 0.3)
d.via(47.2, foot, "m1", "m2")
m2((47.2, foot), (47.2, BAR))
d.via(47.2, BAR, "m1", "m2")
d.via(mcr.bars["IBIAS"][0] + 0.2, mcr.bars["IBIAS"][2], "m1", "m2")
m2((mcr.bars["IBIAS"][0] + 0.2, mcr.bars["IBIAS"][2]), (mcr.bars["IBIAS"][0] + 0.2, 8.0), (47.2, 8.0))
head = MIM_Y + 33.6
d.via(47.2, head, "m1", "m3")
m3((quad.columns[9], mbr.bars["VBN"][2]), (quad.columns[9], head), (47.2, head))

# VMID divider
# Each half has 17 units, and no row of 34 can centre both. A filler unit in
# the middle lets each half's positions sum to zero.
UPPER = [17, 16, 13, 12, 8, 5, 4, 1, -2, -3, -6, -7, -8, -10, -11, -14, -15]
LOWER = [-17, -16, -13, -12, -9, -5, -4, -1, 2, 3, 6, 7, 9, 10, 11, 14, 15]
DUMMIES = [-18, 0, 18]


def place(position):
    return ROW_X + PITCH * (position + 18)


for position in range(-18, 19):
    name = "upper" if position in UPPER else "lower" if position in LOWER else None
    strips(d, place(position), ROW_Y, 1, 2.5, 1, device=name)
res_implant(d, ROW_X, ROW_Y, place(18) + 1, ROW_Y + 6.66)
d.match("upper", "lower")
d.box(MET1, ROW_X - 0.5, ROW_Y - 1.0, INNER[2] + 0.3, ROW_Y - 0.6)
for position in DUMMIES + [LOWER[-1]]:
    x = place(position)
    d.box(MET1, x + 0.02, ROW_Y - 1.0, x + 0.98, ROW_Y + 0.1)
for position in DUMMIES:
    x = place(position)
    d.box(MET1, x + 0.3, ROW_Y + 1.0, x + 0.7, ROW_Y + 5.6)

# series links, the upper half on track a and the lower half on track b
for string, (high, low) in ((UPPER, (HIGH_A, LOW_A)), (LOWER, (HIGH_B, LOW_B))):
    for index in range(16):
        first = index % 2 == 0
        if string is LOWER:
            first = not first
        y = high if first else low
        a, b = place(string[index]) + 0.5, place(string[index + 1]) + 0.5
        d.via(a, y, "m1", "m2")
        d.via(b, y, "m1", "m2")
        m2((a, y), (b, y))
vmid_a, vmid_b = place(UPPER[-1]) + 0.5, place(LOWER[0]) + 0.5
d.via(vmid_a, HIGH_A, "m1", "m2")
d.via(vmid_b, HIGH_A, "m1", "m2")
m2((vmid_a, HIGH_A), (vmid_b, HIGH_A))
vmid_x = place(-16) + 0.5
d.via(vmid_x, HIGH_A, "m2", "m4")
m4((vmid_x, HIGH_A), (cmid_plate[2] - 0.5, HIGH_A))
avdd_x = place(UPPER[0]) + 0.5
d.via(avdd_x, LOW_A, "m1", "m4")
m4((avdd_x, LOW_A), (INNER[2] + 0.3, LOW_A))

# channel routes


def channel(net, *ends):
    track = TRACKS[net]
    for x, y in ends:
        m3((x, y), (x, track))
        d.via(x, track, "m3", "m4")
    m4((ends[0][0], track), (ends[-1][0], track))


ah_x, al_x = place(2) + 0.5, place(4) + 0.5
d.via(ah_x, HIGH_A, "m2", "m3")
d.via(mrp.columns[21], 2.6, "m1", "m3", narrow=True)
channel("AH", (ah_x, HIGH_A), (mrp.columns[21], 2.6))

d.via(al_x, HIGH_B, "m2", "m3")
d.via(mrn.columns[1], 2.6, "m1", "m3", narrow=True)
channel("AL", (al_x, HIGH_B), (mrn.columns[1], 2.6))

d.via(mnt.columns[16], mnt.bars["VBT"][2], "m1", "m3")
d.via(mirror.columns[12], 3.6, "m1", "m3", narrow=True)
channel("VBT", (mnt.columns[16], mnt.bars["VBT"][2]), (mirror.columns[12], 3.6))

d.via(quad.columns[5], 6.3, "m1", "m3", narrow=True)
d.via(78.0, BAR, "m1", "m3")
channel("VBP", (quad.columns[5], 6.3), (78.0, BAR))

d.via(mcr.columns[2], 4.5, "m1", "m3", narrow=True)
d.via(100.0, BAR, "m1", "m3")
channel("VCLP", (mcr.columns[2], 4.5), (100.0, BAR))

# clamp caps straight above their replicas
for x, y, plate in ((mpr.columns[2], 4.4, cvcln_plate), (100.0, BAR, cvclp_plate)):
    m3((x, y), (x, PLATE_VIA))
    d.via(x, PLATE_VIA, "m3", "m4")
    m4((x, PLATE_VIA), (x, plate[1] + 0.5))

# p ring on AVSS, n ring on AVDD outside it
# The AVDD frame in met4 over the p ring lands on the n ring at every stub, so
# each side of the n ring is tied at several points.
x1, y1, x2, y2 = INNER
ring(d, x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6, "p")
outer = (x1 - 0.6 - GAP - 0.6, y1 - 0.6 - GAP - 0.6, x2 + 0.6 + GAP + 0.6, y2 + 0.6 + GAP + 0.6)
ring(d, *outer, "n")
p_left, p_bottom, p_right, p_top = x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3
n_left, n_bottom, n_right, n_top = outer[0] + 0.3, outer[1] + 0.3, outer[2] - 0.3, outer[3] - 0.3
d.wire("m4", 0.6, (p_left, p_bottom), (p_right, p_bottom), (p_right, p_top), (p_left, p_top), (p_left, p_bottom))
for x in range(5, 115, 12):
    for y_frame, y_ring in ((p_bottom, n_bottom), (p_top, n_top)):
        d.wire("m4", 0.6, (x, y_frame), (x, y_ring))
        d.via(x, y_ring, "m2", "m4")
for y in range(4, 60, 10):
    for x_frame, x_ring in ((p_left, n_left), (p_right, n_right)):
        d.wire("m4", 0.6, (x_frame, y), (x_ring, y))
        d.via(x_ring, y, "m2", "m4")

# bottom plates onto the p ring
for tab in (cmid_tab, cvcln_tab, cvclp_tab):
    d.box(MET3, tab[0], tab[3] - 0.1, tab[2], p_top + 0.3)
    x = tab[0] + 1.0
    while x < tab[2] - 0.5:
        d.via(x, p_top, "m2", "m3")
        x += 2.0
for y in range(16, 58, 6):
    d.box(MET3, p_left - 0.3, y - 0.3, 0.1, y + 0.3)
    d.via(p_left, y, "m2", "m3")
for y in range(30, 58, 6):
    d.box(MET3, cvclp_tab[2] - 0.1, y - 0.3, p_right + 0.3, y + 0.3)
    d.via(p_right, y, "m2", "m3")

# ports
d.port("IBIAS", "m2", 47.2, 10.0)
d.port("VMID", "m4", 22.2, 35.0)
d.port("VBN", "m3", quad.columns[9], 20.0)
d.port("VBT", "m4", 60.0, TRACKS["VBT"])
d.port("VCLN", "m4", 67.0, 42.0)
d.port("VCLP", "m4", 98.6, 42.0)
d.port("AVDD", "m4", p_left, 30.0)
d.port("AVSS", "m3", 22.2, p_top)

d.write(sys.argv[1])
