# ptat core layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

drawing = Drawing("ptat_core")
layout, top = drawing.layout, drawing.top
(GATPOLY, CONT, METAL1, VIA1, METAL2,
 VIA2, METAL3, METAL3_PIN, NWELL, THICK_OXIDE) = drawing.pick(
    "GATPOLY", "CONT", "METAL1", "VIA1", "METAL2",
    "VIA2", "METAL3", "METAL3_PIN", "NWELL", "THICK_OXIDE")

TRACK_PITCH = 0.9
PORTS = ["vdda", "vss", "enable", "enable_b", "e2", "vx", "vbe", "ibias_ota1", "ibias_ota2", "ready"]
box, place, via1, via2 = drawing.box, drawing.place, drawing.via1, drawing.via2


def boxes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layer))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


# landings on tracks: (channel, net) -> list of (x, layer of the stub)
landings = {}
track_y = {}


def land(channel, net, x, layer):
    landings.setdefault((channel, net), []).append((x, layer))


# npn array
# Six rows of 13. Q1 takes the middle column of the four inner rows, Q2 the other inner
# places, dummies the ring. The ring's bottom middle place holds QK, the diode of the
# headroom check's sink. Channel r lies above npn row r, channel -1 below row 0.
transistor = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
NPN_ROWS = 6
NPN_COLUMNS = 13
NPN_PITCH_X = 7.2
NPN_PITCH_Y = 7.6
NPN_X = 0.0
NPN_Y = 0.0
npn_nets = ["vss", "e2", "c2", "c1", "sink_c"]

for channel in range(-1, NPN_ROWS):
    for index, net in enumerate(npn_nets):
        track_y[(("npn", channel), net)] = NPN_Y + channel * NPN_PITCH_Y + 1.9 + index * TRACK_PITCH

print("placing %d npn13G2 units" % (NPN_ROWS * NPN_COLUMNS))
for row in range(NPN_ROWS):
    for column in range(NPN_COLUMNS):
        x = NPN_X + column * NPN_PITCH_X
        y = NPN_Y + row * NPN_PITCH_Y
        inner = 1 <= row <= NPN_ROWS - 2 and 1 <= column <= NPN_COLUMNS - 2
        if inner and column == NPN_COLUMNS // 2:
            collector, base, emitter = "c1", "c1", "vss"
        elif row == 0 and column == NPN_COLUMNS // 2:
            collector, base, emitter = "sink_c", "sink_c", "vss"
        elif inner:
            collector, base, emitter = "c2", "c1", "e2"
        else:
            collector, base, emitter = "vss", "vss", "vss"
        place(transistor, x, y)

        # run the collector up on Metal1
        up = track_y[(("npn", row), collector)]
        box(METAL1, x - 0.75, y + 1.01, x - 0.45, up)
        land(("npn", row), collector, x - 0.6, 1)

        # run the base down on Metal1
        down = track_y[(("npn", row - 1), base)]
        box(METAL1, x + 0.45, y - 1.26, x + 0.75, down)
        land(("npn", row - 1), base, x + 0.6, 1)

        # run the emitter up on Metal3
        via2(x, y)
        up = track_y[(("npn", row), emitter)]
        box(METAL3, x - 0.2, y, x + 0.2, up)
        land(("npn", row), emitter, x, 3)

NPN_TOP = NPN_Y + (NPN_ROWS - 1) * NPN_PITCH_Y + 1.9 + len(npn_nets) * TRACK_PITCH

# split the mirror row with well ties
def mirror_row(drains):
    halves = [("pmosHV", "4u", "8u", "vdda" if net == "vdda" else "pg", [net, "vdda"]) for net in drains]
    tie = ("ntap", "vdda")
    return [tie] + halves[:2] + [tie] + halves[2:5] + [tie] + halves[5:8] + [tie] + halves[8:] + [tie]


# mirror halves, point-symmetric about the centre of the two rows, dummies at the ends
mirror_a = ["vdda", "ibias_ota1", "vx", "sense", "cas", "pg", "vbe", "vx", "ibias_ota2", "vdda"]
mirror_b = ["vdda", "ibias_ota2", "vx", "vbe", "pg", "cas", "copy", "vx", "ibias_ota1", "vdda"]

# MOS rows, bottom to top
# A row holds chains. A chain is (kind, w, l, gate net, diffusion nets left to right).
# Its devices share diffusion, and None marks a node with no wire of its own.
# The NMOS rows carry a substrate tie at each end and one near the middle, so that every part of
# their N+ areas lies within 20 um of a tie (LU.b); the sink stack is split at its middle node.
rows = [
    ("nmos", [
        ("nmosHV", "8u", "2u", "cas", ["c1", "cas"]),
        ("nmosHV", "8u", "2u", "cas", ["c2", "pg"]),
        ("ptap", "vss"),
        ("nmosHV", "1u", "1u", "enable", ["vss", "disable"]),
        ("nmosHV", "1u", "1u", "disable", ["vss", "cas"]),
        ("nmosHV", "1u", "1u", "disable", ["vss", "sense"]),
        ("nmosHV", "1u", "1u", "enable", ["leak0", "sense"]),
        ("nmosHV", "1u", "1u", "sense", ["vss", "start"]),
        ("nmosHV", "1u", "1u", "ready_b", ["vss", "ready"]),
        ("nmosHV", "1u", "1u", "start", ["vss", "headroom"]),
        ("nmosHV", "2u", "2u", "cas", ["sink_c", "headroom"]),
        ("ptap", "vss"),
        ("nmosHV", "1u", "1u", "sense", ["vss", "ready_stack"]),
        ("nmosHV", "1u", "1u", "headroom", ["ready_stack", "ready_b"]),
        ("nmosHV", "1u", "1u", "enable", ["vss", "inject"]),
        ("nmosHV", "0.5u", "7.5u", "start", ["inject", None, "pg"]),
        ("ptap", "vss"),
    ]),
    ("nmos", [
        ("ptap", "vss"),
        ("nmosHV", "0.3u", "10u", "vdda", ["leak0", None, None, "leak3"]),
        ("ptap", "vss"),
        ("nmosHV", "0.3u", "10u", "vdda", ["leak3", None, None, "leak6"]),
        ("ptap", "vss"),
    ]),
    ("nmos", [
        ("ptap", "vss"),
        ("nmosHV", "0.3u", "10u", "vdda", ["leak6", None, None, "leak9"]),
        ("ptap", "vss"),
        ("nmosHV", "0.3u", "10u", "vdda", ["leak9", None, None, "vss"]),
        ("ptap", "vss"),
    ]),
    ("pmos", mirror_row(mirror_a)),
    ("pmos", mirror_row(mirror_b)),
    ("pmos", [
        ("ntap", "vdda"),
        ("pmosHV", "1u", "1u", "enable", ["vdda", "disable"]),
        ("pmosHV", "1u", "1u", "enable", ["vdda", "pg"]),
        ("pmosHV", "4u", "1u", "cas", ["copy", "headroom"]),
        ("pmosHV", "1u", "1u", "sense", ["vdda", "start"]),
        ("pmosHV", "1u", "1u", "headroom", ["vdda", "ready_b"]),
        ("pmosHV", "1u", "1u", "sense", ["vdda", "ready_b"]),
        ("pmosHV", "2u", "1u", "ready_b", ["vdda", "ready"]),
        ("ntap", "vdda"),
    ]),
]

# make the device cells
cells = {}


def device(kind, w, l):
    if (kind, w, l) not in cells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": 1})
        strips = boxes_of(cell, METAL1)
        gate = boxes_of(cell, GATPOLY)[0]
        activ = cell.dbbox_per_layer(layout.layer(1, 0))
        cells[(kind, w, l)] = (cell, strips[0], strips[-1], gate, activ)
    return cells[(kind, w, l)]


ptap = layout.create_cell("ptap1", "SG13_dev", {})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

# work out each row's items and its gate and diffusion nets
DEVICE_GAP = 1.6
plans = []
for kind, chains in rows:
    x = 0.0
    items = []
    for chain in chains:
        if chain[0] in ("ptap", "ntap"):
            tie = ptap if chain[0] == "ptap" else ntap
            items.append(("tie", tie, x, chain[1]))
            x += tie.dbbox().width() + DEVICE_GAP
            continue
        cell_kind, w, l, gate_net, nets = chain
        cell, left, right, gate, activ = device(cell_kind, w, l)
        pitch = right.left - left.left
        for index in range(len(nets) - 1):
            items.append(("mos", cell, x + index * pitch, gate_net, gate, activ))
        for index, net in enumerate(nets):
            items.append(("diffusion", None, x + index * pitch + (left.left + left.right) / 2, net))
        x += (len(nets) - 2) * pitch + activ.width() + DEVICE_GAP
    height = max(item[1].dbbox_per_layer(layout.layer(1, 0)).height() for item in items if item[1] is not None)
    gates = []
    diffusions = []
    for item in items:
        if item[0] == "mos" and item[3] not in gates:
            gates.append(item[3])
        if item[0] in ("diffusion", "tie") and item[3] is not None and item[3] not in diffusions:
            diffusions.append(item[3])
    plans.append((kind, items, height, gates, diffusions))

# stack the channels and rows above the npn array
y = NPN_TOP + 2.0
row_y = []
previous_gates = []
for number, (kind, items, height, gates, diffusions) in enumerate(plans):
    channel = ("mos", number)
    for index, net in enumerate(previous_gates + diffusions):
        track_y[(channel, net)] = y + 0.8 + index * TRACK_PITCH
    y += 0.8 + (len(previous_gates) + len(diffusions) - 1) * TRACK_PITCH + 1.0
    row_y.append(y)
    y += height + 0.45
    previous_gates = gates
for index, net in enumerate(previous_gates):
    track_y[(("mos", len(plans)), net)] = y + 0.8 + index * TRACK_PITCH

# place the MOS rows and wire them to their channels
for number, (kind, items, height, gates, diffusions) in enumerate(plans):
    base = row_y[number]
    below = ("mos", number)
    above = ("mos", number + 1)
    print("placing row %d: %d items" % (number, len(items)))
    for item in items:
        if item[0] == "tie":
            _, tie, x, net = item
            place(tie, x, base)
            metal = boxes_of(tie, METAL1)[0]
            centre = x + (metal.left + metal.right) / 2
            down = track_y[(below, net)]
            box(METAL1, centre - 0.15, base + 0.3, centre + 0.15, down)
            land(below, net, centre, 1)
        elif item[0] == "mos":
            _, cell, x, net, gate, activ = item
            place(cell, x, base)

            # contact the gate above the channel
            # The contact sits 0.22 um clear of Activ, inside the device's own oxide.
            centre = x + (gate.left + gate.right) / 2
            width = activ.height()
            box(GATPOLY, centre - 0.25, base + width, centre + 0.25, base + width + 0.45)
            box(CONT, centre - 0.08, base + width + 0.22, centre + 0.08, base + width + 0.38)
            box(METAL1, centre - 0.2, base + width + 0.17, centre + 0.2, base + width + 0.43)
            up = track_y[(above, net)]
            box(METAL1, centre - 0.15, base + width + 0.17, centre + 0.15, up)
            land(above, net, centre, 1)
        elif item[3] is None:

            # widen a shared node's strip to the Metal1 minimum area
            x = item[2]
            box(METAL1, x - 0.08, base - 0.15, x + 0.08, base + 0.45)
        else:
            _, _, x, net = item
            down = track_y[(below, net)]
            box(METAL1, x - 0.08, base + 0.15, x + 0.08, down)
            land(below, net, x, 1)

    # cover the row with one well and one oxide
    # One shape each keeps neighbouring devices clear of the well and oxide spacing rules.
    left = min(item[2] for item in items) - 0.7
    right = max(item[2] + item[1].dbbox().width() for item in items if item[1] is not None) + 0.7
    box(THICK_OXIDE, left, base - 0.7, right, base + height + 0.7)
    if kind == "pmos":
        box(NWELL, left, base - 0.7, right, base + height + 0.7)

# pick the nets that need a trunk
channels_of = {}
for (channel, net) in landings:
    channels_of.setdefault(net, set()).add(channel)
# order the trunks, the quiet nets next to the array and vdda between them and the switching nets
# With ready's trunk beside pg's, ready's rise coupled about 5 fF into the mirror gate and moved
# vx by 1.3 % for half a microsecond.
QUIET_NETS = ["e2", "c1", "c2", "sink_c", "cas", "pg", "copy", "vbe", "vx", "ibias_ota1", "ibias_ota2"]


def trunk_order(net):
    if net in QUIET_NETS:
        return (0, QUIET_NETS.index(net), net)
    return (1 if net == "vdda" else 2, 0, net)


trunk_nets = sorted((net for net in channels_of if len(channels_of[net]) > 1 or net in PORTS), key=trunk_order)
TRUNK_RIGHT = NPN_X - 5.0
trunk_x = {net: TRUNK_RIGHT - index * TRACK_PITCH for index, net in enumerate(trunk_nets)}

# draw every track with its vias, and tie it to its trunk
for (channel, net), points in landings.items():
    y = track_y[(channel, net)]
    xs = [x for x, _ in points]
    if net in trunk_x:
        xs.append(trunk_x[net])
        via2(trunk_x[net], y)
    box(METAL2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    for x, layer in points:
        if layer == 1:
            via1(x, y)
        else:
            via2(x, y)

# draw the trunks and label the ports on them
for net, x in trunk_x.items():
    ys = [track_y[(channel, net)] for channel in channels_of[net]]
    box(METAL3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    if net in PORTS:
        box(METAL3_PIN, x - 0.2, min(ys) - 0.2, x + 0.2, min(ys) + 0.2)
        top.shapes(METAL3_PIN).insert(pya.DText(net, x, min(ys)))

# give enable_b a pad of its own
# The core does not use enable_b, but the port is kept so that its callers see one list.
pad_x = TRUNK_RIGHT - len(trunk_nets) * TRACK_PITCH
box(METAL3, pad_x - 0.2, NPN_TOP - 0.2, pad_x + 0.2, NPN_TOP + 0.2)
box(METAL3_PIN, pad_x - 0.2, NPN_TOP - 0.2, pad_x + 0.2, NPN_TOP + 0.2)
top.shapes(METAL3_PIN).insert(pya.DText("enable_b", pad_x, NPN_TOP))

# write the GDS
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ptat_core.gds")
extent = top.dbbox()
print("ptat_core: %.1f x %.1f um" % (extent.width(), extent.height()))
