# data_rx slice layout

import pya

SCHEMATIC = globals().get("schematic", "circuits/data_rx.spice")
OUTPUT = globals().get("out", "build/gds/data_rx.gds")
TOP = "data_rx"
SIZE = 20.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "TopMetal2.text": (134, 25),
}


# Read the devices
def read_schematic(path):
    devices, inside = {}, False
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt " + TOP):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1].upper() == "X":
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = params
    return devices


devices = read_schematic(SCHEMATIC)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
WIDTH = {"GatPoly": 0.13, "Metal1": 0.16}


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (x0, y0, x1, y1))
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def wire(name, *points, width=None):
    half = (width or WIDTH.get(name, 0.2)) / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(x, y, low, high):
    for level in range(low, high):
        square(f"Via{level}", x, y, 0.095)
    for level in range(low, high + 1):
        square(f"Metal{level}", x, y, 0.15 if level in (low, high) and level < 3 else 0.19)


def shapes_of(cell, name):
    found, iterator = [], cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        if iterator.shape().is_box():
            found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    return found


# Make one kit cell for each distinct device
pcells = {}


def kit_cell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


# A switch between the pad and n3 keeps one contact a strip, at opposite ends. Two full strips
# facing each other couple the pad to n3 by about 0.1 fF.
def split_cell(cell, ends):
    result = layout.create_cell(cell.name + "_split_" + "".join(ends))
    skipped = {layout.layer(8, 0), layout.layer(8, 2), layer["Cont"]}
    for index in layout.layer_indexes():
        if index not in skipped:
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                result.shapes(index).insert(iterator.shape(), iterator.trans())
                iterator.next()
    contacts = shapes_of(cell, "Cont")
    strips = sorted({round(shape.center().x, 3) for shape in shapes_of(cell, "Metal1")})
    for x, end in zip(strips, ends):
        column = [shape for shape in contacts if abs(shape.center().x - x) < 0.01]
        contact = max(column, key=lambda shape: shape.center().y if end == "up" else -shape.center().y)
        result.shapes(layer["Cont"]).insert(contact)
        result.shapes(layer["Metal1"]).insert(contact.enlarged(0.0, 0.05))
    return result


# Place a device with its active's lower left corner at (x, y)
def mos(name, x, y, fingers=1, kind="nmos", w=None, split=None):
    params = devices.get(name, {})
    w = w or params["w"]
    l = params.get("l", "0.2u")
    cell = kit_cell(kind, {"w": w, "l": l, "ng": str(fingers)})
    strips = sorted({round(shape.center().x, 3) for shape in shapes_of(cell, "Metal1")})
    gates = sorted({round(shape.center().x, 3) for shape in shapes_of(cell, "GatPoly")})
    height = max(shape.top for shape in shapes_of(cell, "Activ"))
    width = max(shape.right for shape in shapes_of(cell, "Activ"))
    if split:
        cell = split_cell(cell, split)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return {"s": [x + strip for strip in strips], "g": [x + gate for gate in gates], "bottom": y,
            "top": y + height, "right": x + width, "length": float(l.rstrip("u"))}


# Contact a gate at height y, the head moved by dx from the gate
def head(device, index, y, dx=0.0):
    x, length = device["g"][index], device["length"]
    edge = device["top"] if y > device["top"] else device["bottom"]
    box("GatPoly", x - length / 2, edge, x + length / 2, y)
    if dx:
        box("GatPoly", x, y - 0.15, x + dx, y + 0.15)
    square("GatPoly", x + dx, y, 0.15)
    square("Cont", x + dx, y, 0.08)
    square("Metal1", x + dx, y, 0.15)
    return x + dx, y


# Extend a strip to height y on Metal1
def strap(x, y0, y1):
    wire("Metal1", (x, y0), (x, y1))


# Join two gates of a column in poly across the gap between rows
def column(lower, upper, index):
    x, length = lower["g"][index], lower["length"]
    box("GatPoly", x - length / 2, lower["top"], x + length / 2, upper["bottom"])


ptap = kit_cell("ptap1", {"w": "0.78u", "l": "0.78u"})
ntap = kit_cell("ntap1", {"w": "1u", "l": "0.78u"})

# Input pair in ABBA order, n3 pad pad n3, one 3 um finger a device and an end dummy on each side
# Each finger keeps its own drain strip, and each drain strip faces the other branch's, so di_p and
# di_n carry the same diffusion and the same neighbours. A shared di_p strip gave di_p half of
# di_n's junction and moved the offset by about -14 mV.
n3_left = mos("XMin2a", 6.49, 1.5)
pad_left = mos("XMin1a", 7.58, 1.5)
pad_right = mos("XMin1b", 8.67, 1.5)
n3_right = mos("XMin2b", 9.76, 1.5)
pads, n3s = (pad_left, pad_right), (n3_left, n3_right)
dummies = [mos("XMin1a", 5.40, 1.5), mos("XMin1a", 10.85, 1.5)]
tails = [n3_left["s"][0], pad_left["s"][1], pad_right["s"][0], n3_right["s"][1]]
di_p_strips = [pad_left["s"][0], pad_right["s"][1]]
di_n_strips = [n3_left["s"][1], n3_right["s"][0]]
AXIS = (pad_left["s"][1] + pad_right["s"][0]) / 2

# Join the pad's gates in poly under the pair's middle, where the pad's via stack lands
for device in pads:
    x = device["g"][0]
    box("GatPoly", x - 0.1, 0.8, x + 0.1, device["bottom"])
PAD_AT = (AXIS, 0.95)
box("GatPoly", pad_left["g"][0] - 0.1, 0.8, pad_right["g"][0] + 0.1, 1.1)
square("Cont", *PAD_AT, 0.08)

# Join n3's gates in poly over the pair
# The join stands 0.76 um above the tips of the pad's gates. At 0.66 um the pad coupled to n3 by 0.1003 fF.
N3_JOIN = 5.44
for device in n3s:
    x = device["g"][0]
    box("GatPoly", x - 0.1, device["top"], x + 0.1, N3_JOIN + 0.3)
N3_AT = (tails[0], N3_JOIN + 0.15)
box("GatPoly", tails[0] - 0.15, N3_JOIN, n3_right["g"][0] + 0.1, N3_JOIN + 0.3)
square("Cont", *N3_AT, 0.08)
square("Metal1", *N3_AT, 0.15)

# Tie the dummies to vss
VSS_Y = 0.2
for dummy in dummies:
    for x in dummy["s"]:
        strap(x, dummy["bottom"], VSS_Y)
    x = dummy["g"][0]
    box("GatPoly", x - 0.1, VSS_Y, x + 0.1, dummy["bottom"])
    square("GatPoly", x, VSS_Y, 0.15)
    square("Cont", x, VSS_Y, 0.08)

# Tail, boost capacitor and boost hold
tail = mos("XMtail", 11.94, 1.5, fingers=2)
boost = mos("XMboost", 13.47, 1.5, fingers=2)
hold = mos("XMhold", 16.54, 1.5)

# Join the tail's strips to the tail device on Metal2 across the pair
TAIL_Y = 2.0
for x in tails + [tail["s"][1]]:
    via(x, TAIL_Y, 1, 2)
wire("Metal2", (tails[0], TAIL_Y), (tail["s"][1], TAIL_Y))

# Join the boosted node on Metal1 under the row
BOOST_Y = 1.1
boosted = [tail["s"][0], tail["s"][2]] + boost["s"] + [hold["s"][0]]
for x in boosted:
    strap(x, tail["bottom"], BOOST_Y)
wire("Metal1", (boosted[0], BOOST_Y), (boosted[-1], BOOST_Y), width=0.29)
strap(hold["s"][1], hold["bottom"], VSS_Y)

# Contact sae on the tail and sae_b on the boost capacitor and hold device above the row
GATE_Y = 3.84
sae_heads = [head(tail, index, GATE_Y) for index in (0, 1)]
wire("Metal1", sae_heads[0], sae_heads[1], width=0.3)
for x in boost["g"]:
    box("GatPoly", x - 0.45, boost["top"], x + 0.45, GATE_Y + 0.15)
    square("Cont", x, GATE_Y, 0.08)
    square("Metal1", x, GATE_Y, 0.15)
hold_head = head(hold, 0, GATE_Y)
wire("Metal1", (boost["g"][0], GATE_Y), hold_head, width=0.3)

# Sense latch over the pair, each NMOS under its PMOS with one poly gate
LATCH_Y, PMOS_Y = 6.1, 8.4
ln1 = mos("XMln1", 7.65, LATCH_Y)
ln2 = mos("XMln2", 8.67, LATCH_Y)
lp1 = mos("XMlp1", 7.65, PMOS_Y, kind="pmos")
lp2 = mos("XMlp2", 8.67, PMOS_Y, kind="pmos")
rp1 = mos("XMrp1", 6.63, PMOS_Y, kind="pmos")
rp2 = mos("XMrp2", 9.69, PMOS_Y, kind="pmos")
for lower, upper in ((ln1, lp1), (ln2, lp2)):
    column(lower, upper, 0)
sa_p, sa_n = ln1["s"][1], ln2["s"][0]
strap(sa_p, ln1["top"], lp1["bottom"])
strap(sa_n, ln2["top"], lp2["bottom"])

# Cross-couple the latch on Metal2 between the rows
p_head = head(ln1, 0, 7.45, dx=-0.3)
n_head = head(ln2, 0, 7.95, dx=0.3)
for point in (p_head, n_head, (sa_n, 7.45), (sa_p, 7.95)):
    via(*point, 1, 2)
wire("Metal2", p_head, (sa_n, 7.45))
wire("Metal2", (sa_p, 7.95), n_head)

# Join the reset devices' drains to the latch on Metal2 over the PMOS row
RESET_Y = 8.9
for x0, x1 in ((rp1["s"][0], sa_p), (sa_n, rp2["s"][1])):
    via(x0, RESET_Y, 1, 2)
    via(x1, RESET_Y, 1, 2)
    wire("Metal2", (x0, RESET_Y), (x1, RESET_Y))

# Join each branch's strips on Metal2 across the pair and rise on Metal3 to its latch device
# Both bars span the same strips and both risers cross n3's join, so that each branch sees the
# same wiring. The di_p bar runs the full width for the same reason.
BAR_Y = {"di_p": 4.1, "di_n": 3.55}
span = (di_n_strips[0], di_n_strips[1])
for net, strips, device in (("di_p", di_p_strips, ln1), ("di_n", di_n_strips, ln2)):
    y = BAR_Y[net]
    for x in strips:
        via(x, y, 1, 2)
    wire("Metal2", (span[0], y), (span[1], y))
    riser = device["s"][0] if net == "di_p" else device["s"][1]
    via(riser, y, 2, 3)
    via(riser, 6.4, 1, 3)
    wire("Metal3", (riser, y), (riser, 6.4))

# Branch equaliser beside the latch, di_n bridged to ln2 and di_p back to its riser on Metal2
equaliser = mos("XMed", 9.69, 6.5)
wire("Metal1", (ln2["s"][1], 6.55), (equaliser["s"][0], 6.55))
EQUALISER_Y = 5.85
strap(equaliser["s"][1], equaliser["bottom"], EQUALISER_Y)
via(equaliser["s"][1], EQUALISER_Y, 1, 2)
via(ln1["s"][0], EQUALISER_Y, 2, 3)
# Fill the riser between its two vias, whose gap is a Metal3 notch
box("Metal3", ln1["s"][0] - 0.19, EQUALISER_Y, ln1["s"][0] + 0.19, 6.4)
wire("Metal2", (ln1["s"][0], EQUALISER_Y), (equaliser["s"][1], EQUALISER_Y))
sae_b_head = head(equaliser, 0, 7.33)

# Precharge switches and the N2-N3 equaliser, each NMOS under its PMOS in the vhalf well
SWITCH_Y, VHALF_Y = 1.5, 3.9
# The pad's column stands between the equaliser and the two vhalf strips, which keep it from n3's column.
# Full pad and n3 strips 1.4 um apart with nothing between them add about 0.09 fF.
SWITCH_Y, VHALF_Y = 1.5, 3.9
en = mos("XMen", 1.9, SWITCH_Y, split=["up", "down"])
sn1 = mos("XMsn1", 2.92, SWITCH_Y)
sn3 = mos("XMsn3", 3.94, SWITCH_Y)
ep = mos("XMep", 1.9, VHALF_Y, kind="pmos", split=["down", "up"])
sp1 = mos("XMsp1", 2.92, VHALF_Y, kind="pmos")
sp3 = mos("XMsp3", 3.94, VHALF_Y, kind="pmos")
for lower, upper in ((sn1, sp1), (sn3, sp3)):
    for x in lower["s"]:
        strap(x, lower["top"], upper["bottom"])
wire("Metal1", (en["s"][1], en["bottom"] + 0.15), (sn1["s"][0], en["bottom"] + 0.15))
wire("Metal1", (ep["s"][1], ep["top"] - 0.15), (sp1["s"][0], ep["top"] - 0.15))
wire("Metal1", (sn1["s"][1], 2.25), (sn3["s"][0], 2.25))

# Tie the vhalf well's tap on Metal3, over n3's Metal2
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(0.45, 4.4)))
VHALF_AT = (0.95, 4.8)
via(*VHALF_AT, 1, 3)
via(sp1["s"][1], VHALF_AT[1], 1, 3)
wire("Metal3", VHALF_AT, (sp1["s"][1], VHALF_AT[1]))
box("NWell", 0.21, VHALF_Y - 0.31, sp3["right"] + 0.31, sp3["top"] + 0.31)

# Contact pc under the NMOS switches and pc_b over the PMOS switches
PC_Y, PC_B_Y = 1.17, 5.73
pc_heads = [head(device, 0, PC_Y) for device in (en, sn1, sn3)]
pc_b_heads = [head(device, 0, PC_B_Y) for device in (ep, sp1, sp3)]
wire("Metal1", (0.75, PC_Y), pc_heads[-1], width=0.3)
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(1.3, 0.05)))

# Run the pad from the switches to its stack under the pair
# It runs on Metal3, well below the ends of n3's gates and strips. On Metal2 it added 0.01 fF
# from the pad to n3 at each of n3's columns.
via(sn1["s"][0], 1.65, 1, 3)
via(*PAD_AT, 1, 3)
wire("Metal3", (sn1["s"][0], 1.65), (sn1["s"][0], 0.3), (PAD_AT[0], 0.3), PAD_AT)
box("Metal3", PAD_AT[0] - 0.19, 0.2, PAD_AT[0] + 0.19, PAD_AT[1])

# Run n3 from the switches over the PMOS switches to the pair, and up to the dummy
N3_Y, N3_X = 7.65, 1.5
for y in (en["top"] - 0.15, ep["bottom"] + 0.15):
    wire("Metal1", (en["s"][0], y), (N3_X, y))
    via(N3_X, y, 1, 2)
via(sn3["s"][1], 5.2, 1, 2)
via(*N3_AT, 1, 2)
wire("Metal2", (N3_X, en["top"] - 0.15), (N3_X, N3_Y), (N3_AT[0], N3_Y), N3_AT)
wire("Metal2", (sn3["s"][1], 5.2), (sn3["s"][1], N3_Y))

# Phase inverter for pc, each NMOS under its PMOS
pcn = mos("XMpcn", 0.6, 6.5)
pcp = mos("XMpcp", 0.6, PMOS_Y, kind="pmos")
column(pcn, pcp, 0)
strap(pcn["s"][1], pcn["top"], pcp["bottom"])
strap(pcn["s"][1], pcn["bottom"], PC_B_Y)
wire("Metal1", (pcn["s"][1], PC_B_Y), pc_b_heads[-1], width=0.3)
pc_head = head(pcn, 0, 7.7, dx=-0.255)
via(*pc_head, 1, 4)
via(0.75, PC_Y, 1, 4)
wire("Metal4", pc_head, (0.75, PC_Y))
strap(pcn["s"][0], pcn["bottom"], 6.3)
via(pcn["s"][0], 6.3, 1, 2)
wire("Metal2", (pcn["s"][0], 6.3), (0.25, 6.3), (0.25, VSS_Y))
via(0.25, VSS_Y, 1, 2)

# Peripheral columns right of the latch: sae inverter, output buffers and the SR latch
sbn = mos("XMsbn", 11.7, 5.0, fingers=2)
sbp = mos("XMsbp", 11.7, PMOS_Y, fingers=2, kind="pmos")
bp1 = mos("XMbp1", 13.4, 6.5)
bp2 = mos("XMbp2", 13.4, PMOS_Y, kind="pmos")
bn1 = mos("XMbn1", 14.6, 6.5)
bn2 = mos("XMbn2", 14.6, PMOS_Y, kind="pmos")
qn = mos("XMq1", 15.8, 6.5, fingers=2, w="1u")
qp = mos("XMq3", 15.8, PMOS_Y, fingers=2, kind="pmos", w="2u")
qbn = mos("XMqb1", 17.35, 6.5, fingers=2, w="1u")
qbp = mos("XMqb3", 17.35, PMOS_Y, fingers=2, kind="pmos", w="2u")
for lower, upper in ((sbn, sbp), (bp1, bp2), (bn1, bn2), (qn, qp), (qbn, qbp)):
    for index in range(len(lower["g"])):
        column(lower, upper, index)
for lower, upper in ((sbn, sbp), (bp1, bp2), (bn1, bn2)):
    strap(lower["s"][1], lower["top"], upper["bottom"])

# Join each NOR gate's output from the middle NMOS strip to the outer PMOS strip
for lower, upper, jog in ((qn, qp, 7.85), (qbn, qbp, 7.85)):
    wire("Metal1", (lower["s"][1], lower["top"]), (lower["s"][1], jog), (upper["s"][2], jog), (upper["s"][2], upper["bottom"]))

# sae from the resets to the sae inverter, and down to the tail on Metal3
TOP_Y = 9.75
sae_points = [head(rp1, 0, TOP_Y, dx=-0.3), head(rp2, 0, TOP_Y, dx=0.3)]
box("GatPoly", sbp["g"][0] - 0.065, TOP_Y - 0.15, sbp["g"][1] + 0.065, TOP_Y + 0.15)
for x in sbp["g"]:
    box("GatPoly", x - 0.065, sbp["top"], x + 0.065, TOP_Y)
square("Cont", sbp["s"][1], TOP_Y, 0.08)
sae_points.append((sbp["s"][1], TOP_Y))
for point in sae_points:
    via(*point, 1, 2)
SAE_X = tail["s"][1]
wire("Metal2", sae_points[0], (max(sae_points[-1][0], SAE_X), TOP_Y))
via(SAE_X, GATE_Y, 1, 3)
via(SAE_X, TOP_Y, 2, 3)
wire("Metal3", (SAE_X, GATE_Y), (SAE_X, TOP_Y))

# sae_b from the inverter to the branch equaliser and down to the boost capacitor
via(*sae_b_head, 1, 2)
via(sbn["s"][1], 7.33, 1, 2)
wire("Metal2", sae_b_head, (sbn["s"][1], 7.33))
wire("Metal1", (sbn["s"][1], sbn["bottom"]), (sbn["s"][1], 4.3), (boost["g"][0], 4.3), (boost["g"][0], GATE_Y))

# Run sa_p and sa_n to their buffers on Metal4, under the shield and clear of sae_b and sae
# On Metal2, sa_p ran 0.62 um beside sae_b and sa_n beside sae, which moved the offset by about -17 mV.
bp_head = head(bp1, 0, 7.95, dx=-0.345)
bn_head = head(bn1, 0, 7.75, dx=-0.3)
via(*n_head, 2, 4)
via(*bp_head, 1, 4)
wire("Metal4", n_head, bp_head)
sa_n_start = (rp2["s"][1], RESET_Y)
via(*sa_n_start, 2, 4)
via(bn_head[0], RESET_Y, 2, 4)
wire("Metal4", sa_n_start, (bn_head[0], RESET_Y))
via(*bn_head, 1, 2)
wire("Metal2", (bn_head[0], RESET_Y), bn_head)

# set and reset to the SR latch, q and qb across it
reset_head = head(qn, 0, 7.33, dx=-0.3)
via(*reset_head, 1, 2)
via(bn1["s"][1], 7.33, 1, 2)
wire("Metal2", (bn1["s"][1], 7.33), reset_head)
set_head = head(qbn, 0, 7.95, dx=-0.3)
via(*set_head, 1, 3)
via(bp1["s"][1], 7.95, 1, 3)
wire("Metal3", (bp1["s"][1], 7.95), set_head)
qb_head = head(qn, 1, 7.33, dx=0.3)
via(*qb_head, 1, 2)
via(qbn["s"][1], 7.33, 1, 2)
wire("Metal2", qb_head, (qbn["s"][1], 7.33))
q_head = head(qbp, 1, TOP_Y, dx=0.3)
strap(qp["s"][2], qp["top"], TOP_Y)
via(qp["s"][2], TOP_Y, 1, 2)
via(*q_head, 1, 2)
wire("Metal2", (qp["s"][2], TOP_Y), q_head)

# vdd rail over the PMOS row, its well and tap
VDD_Y = 10.3
for device, index in ((pcp, 0), (rp1, 1), (lp1, 0), (lp2, 1), (rp2, 0), (sbp, 0), (sbp, 2), (bp2, 0),
                      (bn2, 0), (qp, 0), (qbp, 0)):
    strap(device["s"][index], device["top"], VDD_Y)
wire("Metal1", (0.6, VDD_Y), (qbp["right"], VDD_Y), width=0.3)
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(2.2, 9.95)))
box("NWell", 0.29, PMOS_Y - 0.31, qbp["right"] + 0.31, PMOS_Y + 1.31)
box("NWell", 1.96, PMOS_Y + 1.31, 3.44, 10.97)
box("pSD", rp1["s"][0] - 0.33, PMOS_Y - 0.3, qbp["right"] + 0.18, PMOS_Y + 1.3)

# vss: Metal1 rail under the core, Metal2 rail under the peripheral NMOS
VSS_M2_Y = 5.6
wire("Metal1", (0.25, VSS_Y), (19.0, VSS_Y), width=0.3)
for device, index in ((sbn, 0), (sbn, 2), (bp1, 0), (bn1, 0), (qn, 0), (qn, 2), (qbn, 0), (qbn, 2)):
    x = device["s"][index]
    if device is not sbn:
        strap(x, device["bottom"], VSS_M2_Y)
    via(x, VSS_M2_Y, 1, 2)
wire("Metal2", (sbn["s"][0], VSS_M2_Y), (19.0, VSS_M2_Y), (19.0, VSS_Y))
via(19.0, VSS_Y, 1, 2)


def stack(x, y, layers):
    for index, name in enumerate(layers):
        square(name, x, y, 0.095)
        if index + 1 < len(layers):
            square(f"Metal{index + 4}", x, y, 0.19)


# Place the dummy with n3 on its Metal5 bottom plate and VSS on its top plate, widened by a TopMetal1 sheet
CAP_AT = (3.3, 7.95)
N3_STACK = (4.5, CAP_AT[1] - 0.3)
cap = layout.create_cell("cmim", "SG13_dev", {"w": devices["XCdum"]["w"], "l": devices["XCdum"]["l"]})
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(*CAP_AT)))
plate = shapes_of(cap, "Metal5")[0].moved(pya.DVector(*CAP_AT))
via(*N3_STACK, 2, 3)
stack(*N3_STACK, ["Via3", "Via4"])
sheet = plate.enlarged(1.7, 1.7)
box("TopMetal1", sheet.left, sheet.bottom, sheet.right, sheet.top)

# Floor the bottom plate with Metal4 on VSS, which keeps the wiring below off n3
floor = pya.Region(plate.enlarged(1.0, 1.0).to_itype(layout.dbu))
floor -= pya.Region(pya.DBox(N3_STACK[0] - 0.4, N3_STACK[1] - 0.4, N3_STACK[0] + 0.4, N3_STACK[1] + 0.4).to_itype(layout.dbu))
top.shapes(layer["Metal4"]).insert(floor)
for x in (plate.left - 0.8, plate.right + 0.8):
    for y in (plate.bottom - 0.8, plate.top + 0.8):
        square("Via4", x, y, 0.095)

# Draw the pad and its stack down to the pad's gates
box("TopMetal2", 0, 0, SIZE, SIZE)
px, py = PAD_AT
via(px, py, 2, 3)
stack(px, py, ["Via3", "Via4"])
square("Metal5", px, py, 0.5)
square("TopVia1", px, py, 0.21)
square("TopMetal1", px, py, 0.95)
square("TopVia2", px, py, 0.45)

# Cut the Metal5 shield round the pad's stack and the bottom plate
shield = pya.Region(pya.DBox(0, 0, SIZE, SIZE).to_itype(layout.dbu))
shield -= pya.Region(pya.DBox(px - 1.1, py - 1.1, px + 1.1, py + 1.1).to_itype(layout.dbu))
shield -= pya.Region(plate.enlarged(0.6, 0.6).to_itype(layout.dbu))
top.shapes(layer["Metal5"]).insert(shield)

# Tie the shield and the sheet to vss
VSS_STACK = (19.0, 3.0)
via(*VSS_STACK, 2, 3)
stack(*VSS_STACK, ["Via3", "Via4"])
for corner in [(sheet.left + 0.7, sheet.bottom + 0.7), (sheet.right - 0.7, sheet.top - 0.7),
               (sheet.left + 0.7, sheet.top - 0.7), (sheet.right - 0.7, sheet.bottom + 0.7)]:
    square("TopVia1", *corner, 0.21)

# Label the ports and the probed nets in the top cell
labels = {"vhalf": ("Metal1", *VHALF_AT), "pc": ("Metal1", 0.75, PC_Y),
          "sae": ("Metal2", sae_points[-1][0], TOP_Y), "q": ("Metal2", q_head[0], TOP_Y),
          "vdd": ("Metal1", 18.0, VDD_Y), "vss": ("Metal1", 17.0, VSS_Y), "n3": ("Metal2", 3.5, N3_Y),
          "set": ("Metal1", bp1["s"][1], 7.2), "reset": ("Metal1", bn1["s"][1], 7.2),
          "sa_p": ("Metal1", sa_p, 7.2), "sa_n": ("Metal1", sa_n, 7.2)}
top.shapes(layer["TopMetal2.text"]).insert(pya.DText("pad", pya.DTrans(SIZE / 2, SIZE / 2)))
for net, (name, x, y) in labels.items():
    top.shapes(layer[name + ".text"]).insert(pya.DText(net, pya.DTrans(x, y)))

layout.write(OUTPUT)
print(f"data_rx: {len(devices)} devices placed by hand, written to {OUTPUT}")
