# data_rx slice layout

import math
import pya

SCHEMATIC = globals().get("schematic", "circuits/data_rx.spice")
OUTPUT = globals().get("out", "build/gds/data_rx.gds")
TOP = "data_rx"
SIZE = 20.0

# Rows from the bottom, each with the side its gates leave by. Sizes and nets come from the schematic.
# "M^" sends a gate the other way, "M~" swaps source and drain, "M!" splits a switch's contacts,
# "M=N" stands M over N to share their gate, "M*N" draws N fingers, "dummy:M" is one finger of M on the rail,
# "space:X" leaves X um and "at:X" moves on to x = X.
# The input pair row has 1.5 um fingers, so that the pair fits one row with its tail and boost capacitor.
ROWS = [
    ("down", ["dummy:XMin1a*2", "XMin1a*2", "XMin2a*2^", "XMin2b*2^", "XMin1b*2", "dummy:XMin1a*2",
              "XMtail*3", "XMboost*4", "XMhold", "XMed"]),
    ("up", ["ptap", "XMsn1", "XMen~!", "XMsn3^", "at:8.7", "XMsbn*2", "XMpcn", "XMln1", "XMln2", "XMbp1",
            "XMbn1", "XMq1", "XMq2", "XMqb1", "XMqb2"]),
    ("down", ["ntap:vhalf", "XMsp1", "XMep~!", "XMsp3^", "XMsbp=XMsbn", "XMpcp=XMpcn", "XMlp1=XMln1", "XMlp2=XMln2",
              "XMbp2=XMbp1", "XMbn2=XMbn1", "XMq3=XMq1", "XMq4=XMq2", "XMqb3=XMqb1", "XMqb4=XMqb2"]),
    ("up", ["at:9", "XMrp1", "XMrp2", "ntap:vdd"]),
]

# Metal3 trunks of the pad and n3, with free places beside them and quiet trunks one place away
# from n3's. A quiet trunk right beside them would add 2.6 fF to each.
TRUNK_X = {"pad": 1.54, "n3": 8.68, "vss": 7.84, "vdd": 9.52}
GUARDS = {"pad": [], "n3": ["vss", "vdd"]}
FREE_X = [0.7, 1.12, 1.96, 2.38, 8.26, 9.1]
CAP_AT = (7.27, 14.6)         # lower left corner of the MIM
PAD_VIA_Y = 18.6             # the pad's stack down to its trunk

# Nets that the routing keeps apart, and those that may shield them
OUTER = ("pad", "n3")
QUIET = ("vss", "vdd", "vhalf")

# Wiring pitch and clearances
PITCH = 0.41
TRUNK_PITCH = 0.42
EDGE = 0.33                  # active edge to the first track; keeps a gate contact 0.14 from the active
EDGE_STRIP = 0.2             # the same where only sources and drains leave
GAP = 0.21                   # between devices in a row
TAP_GAP = 0.45               # beside an n-well tap, whose buried layer must clear the PMOS implant
JOG = 0.35                   # a split switch's second strip leaves this far to its right
FINGER = 1.0                 # widest finger
WELL_GAP = 2.15              # between n-wells on different nets
BURIED_SPACE = 1.3           # the n-well taps' buried layer keeps 1 um from NMOS diffusion
LEFT = 0.5                   # margins of the rows
BOTTOM = 0.15

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal2.text": (10, 25), "Metal3.text": (30, 25), "TopMetal2.text": (134, 25),
}
LABELS = ["pad", "vhalf", "pc", "sae", "q", "vdd", "vss", "n3", "set", "reset", "sa_p", "sa_n"]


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
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            devices[words[0]] = {"model": model, "nets": nets, **params}
    return devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


devices = read_schematic(SCHEMATIC)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (x0, y0, x1, y1))
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, name):
    found, iterator = [], cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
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


def mos_cell(device, dummy=False, fingers=None):
    fingers = fingers or math.ceil(microns(device["w"]) / FINGER - 1e-6)
    width = f"{microns(device['w']) / fingers:.3f}u" if dummy else device["w"]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    return kind, kit_cell(kind, {"w": width, "l": device["l"], "ng": "1" if dummy else str(fingers)})


# A switch between the pad and n3 keeps one contact a strip, at opposite ends, and its strips leave
# on opposite sides. Two full strips facing each other couple the pad to n3 by about 0.1 fF.
contact_heights = {}


def split_cell(cell, ends):
    result = layout.create_cell(cell.name + "_split_" + "".join(ends))
    contact_heights[result.cell_index()] = []
    skipped = {layout.layer(8, 0), layout.layer(8, 2), layer["Cont"]}
    for index in layout.layer_indexes():
        if index not in skipped:
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                result.shapes(index).insert(iterator.shape(), iterator.trans())
                iterator.next()
    contacts = shapes_of(cell, "Cont")
    for (x, end) in zip(strip_places(cell), ends):
        column = [shape for shape in contacts if abs(shape.center().x - x) < 0.01]
        contact = max(column, key=lambda shape: shape.center().y if end == "up" else -shape.center().y)
        result.shapes(layer["Cont"]).insert(contact)
        contact_heights[result.cell_index()].append(contact.center().y)
        result.shapes(layer["Metal1"]).insert(pya.DBox(x - 0.08, contact.center().y - 0.13, x + 0.08, contact.center().y + 0.13))
    return result


def strip_places(cell):
    return sorted({round(shape.center().x, 3) for shape in shapes_of(cell, "Metal1")})


# Place the rows in x
rows = []
for gate_side, entries in ROWS:
    x, items, previous_well = LEFT, [], None
    for entry in entries:
        flipped, swapped, split = "^" in entry, "~" in entry, "!" in entry
        name, _, below = entry.rstrip("^~!").partition("=")
        name, _, count = name.partition("*")
        if name.startswith(("space:", "at:")):
            value = float(name.split(":")[1])
            if name.startswith("at:") and value < x:
                raise RuntimeError(f"row {len(rows)} is already at {x:.2f} um, past {value} um")
            x = x + value if name.startswith("space:") else value
            continue
        if name.startswith(("ptap", "ntap")):
            kind, net = (name.split(":") + ["vss"])[:2]
            cell = kit_cell("ntap1", {"w": "1u", "l": "0.78u"}) if kind == "ntap" else kit_cell("ptap1", {"w": "0.78u", "l": "0.78u"})
            terminals = None
        else:
            copied = name.startswith("dummy:")
            device = devices[name.split(":")[-1]]
            kind, cell = mos_cell(device, copied, int(count) if count else None)
            strips = strip_places(cell)
            if split:
                gates_go = gate_side if not flipped else ("up" if gate_side == "down" else "down")
                strips_go = "up" if gates_go == "down" else "down"
                cell = split_cell(cell, [strips_go, gates_go])
            rail = "vdd" if kind == "pmos" else "vss"
            drain, gate, source, bulk = [rail] * 4 if copied else device["nets"]
            net = bulk if kind == "pmos" else None
            terminals = (source, gate, drain) if swapped else (drain, gate, source)
        if kind in ("pmos", "ntap") and previous_well not in (None, net):
            x += WELL_GAP
        previous_well = net if kind in ("pmos", "ntap") else previous_well
        if items and "ntap" in (kind, items[-1]["kind"]):
            x += TAP_GAP - GAP
        active = shapes_of(cell, "Activ")
        x0 = min(shape.left for shape in active)
        if below:
            column = next(item["x"] + item["x0"] for row in rows for item in row["items"] if item["name"] == below)
            if column < x:
                raise RuntimeError(f"{name} cannot stand over {below}")
            x = column
        items.append({"name": name, "cell": cell, "kind": kind, "net": net, "terminals": terminals, "x": x - x0, "x0": x0,
                      "width": max(shape.right for shape in active) - x0, "height": max(shape.top for shape in active),
                      "flipped": flipped, "split": split, "dummy": name.startswith("dummy:"),
                      "strips": strips if terminals else []})
        x += items[-1]["width"] + GAP + (JOG if split else 0)
    if x - GAP > SIZE - LEFT:
        raise RuntimeError(f"row {len(rows)} is {x - GAP:.2f} um long")
    rows.append({"gates": gate_side, "items": items, "well": any(item["kind"] == "pmos" for item in items),
                 "height": max(item["height"] for item in items)})

# Group each row's PMOS and n-well taps into wells
for row in rows:
    row["wells"] = []
    for item in row["items"]:
        if item["kind"] in ("pmos", "ntap"):
            if not row["wells"] or row["wells"][-1][0] != item["net"]:
                row["wells"].append((item["net"], []))
            row["wells"][-1][1].append(item)
    row["well_spans"] = [(net, items[0]["x"] - 0.31, items[-1]["x"] + items[-1]["width"] + 0.31) for net, items in row["wells"]]

# Give each row a Metal1 rail beyond its source-drain channel, one piece per well
for row in rows:
    row["rails"] = []
    for item in row["items"]:
        net = item["net"] if item["kind"] in ("pmos", "ntap") else "vss"
        if not row["rails"] or row["rails"][-1][0] != net:
            row["rails"].append([net, item["x"], 0])
        row["rails"][-1][2] = item["x"] + item["width"]


def rail_of(row, x):
    return next(net for net, x0, x1 in row["rails"] if x0 - GAP <= x <= x1 + GAP)


# Collect each row's pins by side, a channel being (row, side)
channels = {}
for number, row in enumerate(rows):
    row["strip_side"] = "up" if row["gates"] == "down" else "down"
    for side in ("up", "down"):
        channels[(number, side)] = {"pins": [], "rail": side == row["strip_side"]}
    for item in row["items"]:
        gate_side, strip_side = row["gates"], row["strip_side"]
        if item["flipped"]:
            gate_side, strip_side = strip_side, gate_side
        pins = []
        if item["terminals"] is None:
            pins.append((item["net"], item["x"] + item["width"] / 2, strip_side, "tap"))
        else:
            drain, gate, source = item["terminals"]
            gates = sorted({round(shape.center().x, 3) for shape in shapes_of(item["cell"], "GatPoly")})
            pins += [(source if index % 2 == 0 else drain, item["x"] + x, strip_side, "strip") for index, x in enumerate(item["strips"])]
            pins += [(gate, item["x"] + x, gate_side, "gate") for x in gates]
            if item["split"]:
                net, x, _, _ = pins[1]
                pins[1] = (net, x + JOG, gate_side, "jog")
        for net, x, side, what in pins:
            if item.get("dummy"):
                side = row["strip_side"]
            to_rail = what != "jog" and side == row["strip_side"] and net == rail_of(row, x)
            channels[(number, side)]["pins"].append({"net": net, "x": x, "what": what, "item": item, "rail": to_rail})

# Gates of a column: a PMOS gate facing an NMOS gate of the same net joins it in poly and needs no track
columns = []
for number in range(len(rows) - 1):
    for low in channels[(number, "up")]["pins"]:
        for high in channels[(number + 1, "down")]["pins"]:
            if low["what"] == high["what"] == "gate" and low["net"] == high["net"] and abs(low["x"] - high["x"]) < 0.01:
                high["direct"] = True
                columns.append((low, high, number))
for channel in channels.values():
    channel["pins"] = [pin for pin in channel["pins"] if not pin.get("direct")]

# Give a trunk to each net on more than one channel or rail, where it lengthens the tracks least
spans_of = {}
for key, channel in channels.items():
    for pin in channel["pins"]:
        where = (key[0], "rail") if pin["rail"] else key
        x0, x1 = spans_of.setdefault(pin["net"], {}).get(where, (pin["x"], pin["x"]))
        spans_of[pin["net"]][where] = (min(x0, pin["x"]), max(x1, pin["x"]))
rail_spans = {(number, net): (x0, x1) for number, row in enumerate(rows) for net, x0, x1 in row["rails"]}


def cost(net, x):
    total = 0
    for (number, side), (x0, x1) in spans_of[net].items():
        if side == "rail":
            x0, x1 = rail_spans[(number, net)]
            total += 0 if x0 + 0.4 <= x <= x1 - 0.4 else 100
        else:
            total += max(0, x0 - x, x - x1)
    return total


# A trunk beside another costs as much as CROWDING um more track
CROWDING = 2.0


def crowd(slot):
    return sum(round(slot + step * TRUNK_PITCH, 3) in taken - set(FREE_X) for step in (-1, 1))


slots = [round(LEFT + 0.2 + TRUNK_PITCH * index, 3) for index in range(int((SIZE - 2 * LEFT) / TRUNK_PITCH))]
trunks = {net: min(slots, key=lambda slot: abs(slot - x)) for net, x in TRUNK_X.items()}
taken = set(trunks.values()) | set(FREE_X)
for net in sorted(spans_of, key=lambda net: -len(spans_of[net])):
    if net in trunks or (len(spans_of[net]) < 2 and net not in LABELS):
        continue
    xs = sorted(x for x0, x1 in spans_of[net].values() for x in (x0, x1))
    slot = min((slot for slot in slots if slot not in taken),
               key=lambda slot: (round(cost(net, slot) + CROWDING * crowd(slot), 1), abs(slot - xs[len(xs) // 2])))
    taken.add(slot)
    trunks[net] = slot


# Pack the tracks left edge first, nearest the row first. The pad and n3 take the outer track, away
# from the gate ends of the other input, and the track inside them is the one with the least
# switching wire beside them. A quiet net there is widened to shield them.
CLEAR_OVERLAP = 0.5          # um of switching wire beside them that calls for an empty track


def noise(track, span):
    return sum(max(0, min(span[1], x1) - max(span[0], x0)) for net, (x0, x1) in track if net not in QUIET)


def pack(spans):
    tracks = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for track in tracks:
            if track[-1][1][1] + 0.6 < x0:
                track.append((net, (x0, x1)))
                break
        else:
            tracks.append([(net, (x0, x1))])
    return tracks


for channel in channels.values():
    spans = {}
    for pin in channel["pins"]:
        if not pin["rail"]:
            x0, x1 = spans.get(pin["net"], (pin["x"], pin["x"]))
            spans[pin["net"]] = (min(x0, pin["x"]), max(x1, pin["x"]))
    for net, (x0, x1) in spans.items():
        if net in trunks:
            x0, x1 = min(x0, trunks[net]), max(x1, trunks[net])
        middle = (x0 + x1) / 2
        spans[net] = (min(x0, middle - 0.22), max(x1, middle + 0.22))
    tracks = pack({net: span for net, span in spans.items() if net not in OUTER})
    outer = [(net, spans[net]) for net in OUTER if net in spans]
    if outer:
        if tracks and all(b1 + 0.6 < x0 or x1 + 0.6 < b0 for _, (x0, x1) in outer for _, (b0, b1) in tracks[-1]):
            tracks[-1] = sorted(tracks[-1] + outer, key=lambda item: item[1][0])
            inner = tracks[:-1]
        else:
            inner, tracks = tracks, tracks + [outer]
        if inner:
            best = min(inner, key=lambda track: sum(noise(track, span) for _, span in outer))
            inner.remove(best)
            inner.sort(key=lambda track: -sum(noise(track, span) for _, span in outer))
            tracks = inner + [best, tracks[-1]]
            for net, (x0, x1) in list(best):
                if net in QUIET:
                    others = [span for other, span in best if other != net]
                    low = max([b1 + 0.6 for b0, b1 in others if b1 < x0] + [min(span[0] for _, span in outer)])
                    high = min([b0 - 0.6 for b0, b1 in others if b0 > x1] + [max(span[1] for _, span in outer)])
                    best[best.index((net, (x0, x1)))] = (net, (min(x0, low), max(x1, high)))
            # Leave a track empty where switching wire still runs beside them
            shielded = all(any(net in QUIET and x0 <= span[0] and span[1] <= x1 for net, (x0, x1) in best) for _, span in outer)
            beyond = tracks[-3] if len(tracks) > 2 and not shielded else []
            if sum(noise(best, span) + 0.3 * noise(beyond, span) for _, span in outer) > CLEAR_OVERLAP:
                tracks.insert(len(tracks) - 1, [])
    channel["tracks"] = tracks

# Stack the rows and channels in y, each channel's tracks and then its rail counted out from the row.
# Facing rails whose nets agree wherever they overlap are drawn once.
SEPARATION = 0.49            # between the outermost shapes of facing channels
RAIL_GAP = 0.48              # from a channel's last track to its rail


def offsets(channel):
    start = EDGE if any(pin["what"] == "gate" for pin in channel["pins"]) else EDGE_STRIP
    tracks = [start + PITCH * index for index in range(len(channel["tracks"]))]
    rail = (tracks[-1] if tracks else 0) + RAIL_GAP if channel["rail"] else None
    return tracks, rail


def reach(channel):
    tracks, rail = offsets(channel)
    return rail if rail is not None else tracks[-1] if tracks else 0.11


def agree(lower, upper):
    return all(net == other for net, x0, x1 in lower for other, y0, y1 in upper if x0 - 0.6 < y1 and y0 - 0.6 < x1)


y = BOTTOM
for number, row in enumerate(rows):
    below, above = channels[(number, "down")], channels[(number, "up")]
    if number == 0:
        row["y"] = y + reach(below)
    else:
        previous = rows[number - 1]
        lower = channels[(number - 1, "up")]
        shared = lower["rail"] and below["rail"] and agree(previous["rails"], row["rails"])
        row["y"] = y + reach(lower) + (reach(below) if shared else SEPARATION + reach(below))
        if previous["well"] != row["well"]:
            row["y"] = max(row["y"], y + BURIED_SPACE)
        if any(net != other and x0 < y1 and y0 < x1 for net, x0, x1 in previous["well_spans"] for other, y0, y1 in row["well_spans"]):
            row["y"] = max(row["y"], y + WELL_GAP + 0.62)
    for side, channel in (("down", below), ("up", above)):
        sign, edge = (-1, row["y"]) if side == "down" else (1, row["y"] + row["height"])
        tracks, rail = offsets(channel)
        channel["y"] = [edge + sign * offset for offset in tracks]
        channel["rail_y"] = edge + sign * rail if rail is not None else None
    y = row["y"] + row["height"]
y += reach(channels[(len(rows) - 1, "up")])
for number, row in enumerate(rows):
    counts = [len(channels[(number, side)]["tracks"]) for side in ("down", "up")]
    print(f"row {number}: {len(row['items'])} cells at y = {row['y']:.2f} um, {counts[0]} tracks below and {counts[1]} above")
if y > SIZE - BOTTOM:
    raise RuntimeError(f"the rows reach {y:.2f} um")

track_y = {}
for key, channel in channels.items():
    for index, track in enumerate(channel["tracks"]):
        for net, (x0, x1) in track:
            track_y[(key, net)] = channel["y"][index]
            box("Metal2", x0 - 0.15, channel["y"][index] - 0.1, x1 + 0.15, channel["y"][index] + 0.1)

# Draw the devices, taps, pins and rails
for number, row in enumerate(rows):
    for item in row["items"]:
        place(item["cell"], item["x"], row["y"])
    for side in ("down", "up"):
        channel = channels[(number, side)]
        for pin in channel["pins"]:
            x, item = pin["x"], pin["item"]
            edge = row["y"] if side == "down" else row["y"] + item["height"]
            if pin["rail"] and pin["what"] == "gate":
                length = next(shape.width() for shape in shapes_of(item["cell"], "GatPoly"))
                box("GatPoly", x - length / 2, row["y"] if side == "down" else row["y"] + item["height"], x + length / 2, channel["rail_y"])
                square("GatPoly", x, channel["rail_y"], 0.15)
                square("Cont", x, channel["rail_y"], 0.08)
                continue
            if pin["rail"]:
                box("Metal1", x - 0.15 if pin["what"] == "tap" else x - 0.08, row["y"] + item["height"] / 2,
                    x + 0.15 if pin["what"] == "tap" else x + 0.08, channel["rail_y"])
                continue
            ty = track_y[((number, side), pin["net"])]
            if pin["what"] == "gate":
                length = next(shape.width() for shape in shapes_of(item["cell"], "GatPoly"))
                end = edge - 0.18 if side == "down" else edge + 0.18
                box("GatPoly", x - length / 2, end, x + length / 2, ty)
                square("GatPoly", x, ty, 0.15)
                square("Cont", x, ty, 0.08)
                box("Metal1", x - 0.16, ty - 0.145, x + 0.16, ty + 0.145)
            elif pin["what"] == "jog":
                cy = row["y"] + contact_heights[item["cell"].cell_index()][1]
                box("Metal1", x - JOG - 0.08, cy - 0.13, x + 0.08, cy + 0.13)
                box("Metal1", x - 0.08, cy, x + 0.08, ty)
                box("Metal1", x - 0.105, ty - 0.145, x + 0.105, ty + 0.145)
            else:
                if pin["what"] == "tap":
                    edge = row["y"] + item["height"] / 2
                elif item["split"]:
                    edge = row["y"] + contact_heights[item["cell"].cell_index()][0]
                box("Metal1", x - 0.08, edge, x + 0.08, ty)
                box("Metal1", x - 0.105, ty - 0.145, x + 0.105, ty + 0.145)
            square("Via1", x, ty, 0.095)
        if channel["rail"]:
            for net, x0, x1 in row["rails"]:
                if not any(pin["rail"] and x0 - GAP <= pin["x"] <= x1 + GAP for pin in channel["pins"]):
                    continue
                box("Metal1", x0, channel["rail_y"] - 0.15, x1, channel["rail_y"] + 0.15)
                if net in trunks:
                    if not x0 <= trunks[net] <= x1:
                        raise RuntimeError(f"the {net} trunk misses its rail in row {number}")
                    track_y[((number, "rail"), net)] = channel["rail_y"]
                    square("Via1", trunks[net], channel["rail_y"], 0.095)
                    box("Metal2", trunks[net] - 0.36, channel["rail_y"] - 0.1, trunks[net] + 0.36, channel["rail_y"] + 0.1)

# Join the gates of each column
for low, high, number in columns:
    length = next(shape.width() for shape in shapes_of(low["item"]["cell"], "GatPoly"))
    box("GatPoly", low["x"] - length / 2, rows[number]["y"] + low["item"]["height"], low["x"] + length / 2, rows[number + 1]["y"])

# Draw the wells and implants of the PMOS rows. Wells of one net in adjacent rows are joined by a
# strap 1 um wide, because the DRC deck adds a buried layer under any well 3 um wide, which the
# taps' own buried layer would notch.
for row in rows:
    for net, items in row["wells"]:
        box("NWell", items[0]["x"] - 0.31, row["y"] - 0.31, items[-1]["x"] + items[-1]["width"] + 0.31, row["y"] + row["height"] + 0.31)
        run = []
        for item in items + [None]:
            if item is not None and item["kind"] == "pmos":
                run.append(item)
            elif run:
                box("pSD", run[0]["x"] - 0.18, row["y"] - 0.3, run[-1]["x"] + run[-1]["width"] + 0.18, row["y"] + row["height"] + 0.3)
                run = []
for lower, upper in zip(rows, rows[1:]):
    for net, x0, x1 in lower["well_spans"]:
        for other, y0, y1 in upper["well_spans"]:
            if net == other and x0 < y1 and y0 < x1:
                middle = (max(x0, y0) + min(x1, y1)) / 2
                box("NWell", middle - 0.5, lower["y"] + lower["height"], middle + 0.5, upper["y"])

# Draw the trunks and their vias
ends = {net: [y for (key, name), y in track_y.items() if name == net] for net in trunks}
for net, x in trunks.items():
    for y in ends[net]:
        square("Via2", x, y, 0.095)
ends["pad"].append(PAD_VIA_Y)
ends["n3"].append(CAP_AT[1] - 0.3)
for net, quiet in GUARDS.items():
    for other in quiet:
        ends[other] += [min(ends[net]), max(ends[net])]
for net, x in trunks.items():
    middle, half = (min(ends[net]) + max(ends[net])) / 2, max((max(ends[net]) - min(ends[net])) / 2 + 0.15, 0.36)
    box("Metal3", x - 0.1, middle - half, x + 0.1, middle + half)


def stack(x, y, layers):
    for index, via in enumerate(layers):
        square(via, x, y, 0.095)
        if index + 1 < len(layers):
            square(f"Metal{index + 4}", x, y, 0.19)


# Place the dummy with n3 on its Metal5 bottom plate and VSS on its top plate, widened by a TopMetal1 sheet
cap = layout.create_cell("cmim", "SG13_dev", {"w": devices["XCdum"]["w"], "l": devices["XCdum"]["l"]})
place(cap, *CAP_AT)
plate = shapes_of(cap, "Metal5")[0].moved(pya.DVector(*CAP_AT))
stack(trunks["n3"], CAP_AT[1] - 0.3, ["Via3", "Via4"])
sheet = plate.enlarged(1.7, 1.7)
box("TopMetal1", sheet.left, sheet.bottom, sheet.right, sheet.top)

# Floor the bottom plate with Metal4 on VSS, which keeps the wiring below off n3
floor = pya.Region(plate.enlarged(1.0, 1.0).to_itype(layout.dbu))
floor -= pya.Region(pya.DBox(trunks["n3"] - 0.4, CAP_AT[1] - 0.7, trunks["n3"] + 0.4, CAP_AT[1] + 0.1).to_itype(layout.dbu))
top.shapes(layer["Metal4"]).insert(floor)
for x in (plate.left - 0.8, plate.right + 0.8):
    for y in (plate.bottom - 0.8, plate.top + 0.8):
        square("Via4", x, y, 0.095)

# Draw the pad and its stack down to Metal3
box("TopMetal2", 0, 0, SIZE, SIZE)
px, py = trunks["pad"], PAD_VIA_Y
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
hole = plate.enlarged(1.5, 1.5)
for y in (min(ends["vss"]), max(ends["vss"])):
    if not hole.contains(pya.DPoint(trunks["vss"], y)):
        stack(trunks["vss"], y, ["Via3", "Via4"])
for corner in [(sheet.left + 0.7, sheet.bottom + 0.7), (sheet.right - 0.7, sheet.top - 0.7),
               (sheet.left + 0.7, sheet.top - 0.7), (sheet.right - 0.7, sheet.bottom + 0.7)]:
    square("TopVia1", *corner, 0.21)

# Label the ports and the probed nets in the top cell
for net in LABELS:
    if net == "pad":
        top.shapes(layer["TopMetal2.text"]).insert(pya.DText(net, pya.DTrans(SIZE / 2, SIZE / 2)))
    elif net in trunks:
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(trunks[net], min(ends[net]))))
    else:
        key, y = next((key, y) for (key, name), y in track_y.items() if name == net)
        x = next(pin["x"] for pin in channels[key]["pins"] if pin["net"] == net)
        top.shapes(layer["Metal2.text"]).insert(pya.DText(net, pya.DTrans(x, y)))

layout.write(OUTPUT)
print(f"data_rx: {len(devices)} devices in {len(rows)} rows, {len(trunks)} trunks, written to {OUTPUT}")
