# bipolar front end layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

drawing = Drawing("bjt_frontend")
layout, top = drawing.layout, drawing.top
(METAL1, METAL1_PIN, VIA1, METAL2,
 METAL2_PIN, VIA2, METAL3, METAL3_PIN) = drawing.pick(
    "METAL1", "METAL1_PIN", "VIA1", "METAL2",
    "METAL2_PIN", "VIA2", "METAL3", "METAL3_PIN")
box, place, via1, via2 = drawing.box, drawing.place, drawing.via1, drawing.via2


def label(layer, pin_layer, text, x, y):
    box(pin_layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(pin_layer).insert(pya.DText(text, x, y))


# make one cell of each device
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "10u", "b": 0})
transistor = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
tie = layout.create_cell("ptap1", "SG13_dev", {})

# resistor row
# Each entry is (bottom net, top net). Ends alternate so that each series link is a
# short hop on one side of the row.
resistors = [
    ("vss", "vss"), ("vss", "vss"),
    ("vx", "rx_1"), ("rx_2", "rx_1"), ("r1_1", "e2"), ("rx_2", "rx_3"),
    ("rx_4", "rx_3"), ("rx_4", "rx_5"), ("rx_6", "rx_5"), ("r1_1", "r1_2"),
    ("rx_6", "rx_7"), ("rx_8", "rx_7"), ("rx_8", "rx_9"), ("rx_10", "rx_9"),
    ("r1_3", "r1_2"), ("rx_10", "rx_11"), ("rx_12", "rx_11"), ("rx_12", "vss"),
    ("rx_12", "vss"), ("r1_3", "vss"), ("rx_12", "vss"), ("rx_12", "vss"),
    ("vss", "vss"), ("vss", "vss"),
]
RESISTOR_PITCH = 2.0
RESISTOR_CENTRE = 0.5

# tracks beside the row, numbered outward
# vss has the outer track on both sides and joins at the left end.
bottom_tracks = {"vx": 0, "rx_2": 0, "rx_4": 0, "rx_6": 0, "rx_8": 0, "rx_10": 0,
                 "rx_12": 0, "r1_1": 1, "r1_3": 1, "vss": 2}
top_tracks = {"rx_1": 0, "e2": 0, "rx_3": 0, "rx_5": 0, "rx_7": 0, "rx_9": 0,
              "rx_11": 0, "r1_2": 1, "vss": 2}
TRACK_PITCH = 0.9
RAIL_LEFT = -2.0
RAIL_RIGHT = len(resistors) * RESISTOR_PITCH + 0.5

# place the resistors
print("placing %d rppd units" % len(resistors))
for index, _ in enumerate(resistors):
    place(resistor, index * RESISTOR_PITCH, 0.0)

# wire each end to its track
for side, tracks, pin_y, direction in (
    (0, bottom_tracks, -0.28, -1.0),
    (1, top_tracks, 10.28, 1.0),
):
    spans = {}
    for index, ends in enumerate(resistors):
        net = ends[side]
        x = index * RESISTOR_PITCH + RESISTOR_CENTRE
        track_y = pin_y + direction * (0.9 + tracks[net] * TRACK_PITCH)
        box(METAL1, x - 0.15, pin_y, x + 0.15, track_y)
        via1(x, track_y)
        spans.setdefault((net, track_y), []).append(x)
    for (net, track_y), xs in spans.items():
        if net == "vss":
            box(METAL2, RAIL_LEFT - 0.2, track_y - 0.2, RAIL_RIGHT, track_y + 0.2)
        else:
            box(METAL2, min(xs) - 0.2, track_y - 0.2, max(xs) + 0.2, track_y + 0.2)

# join the two vss rails at the left end
rail_bottom = -0.28 - (0.9 + 2 * TRACK_PITCH)
rail_top = 10.28 + 0.9 + 2 * TRACK_PITCH
box(METAL2, RAIL_LEFT - 0.2, rail_bottom - 0.2, RAIL_LEFT + 0.2, rail_top + 0.2)

# npn array above the resistors
# Q3 takes the middle four places, dummies the ring. Each place is (collector, base, emitter).
ROWS = 4
COLUMNS = 4
PITCH_X = 7.2
PITCH_Y = 7.6
ARRAY_X = 2.0
ARRAY_Y = rail_top + 7.0
nets = ["vss", "vbe"]
devices = []
for row in range(ROWS):
    for column in range(COLUMNS):
        inner = 1 <= row <= 2 and 1 <= column <= 2
        devices.append((row, column, ("vbe", "vbe", "vss") if inner else ("vss", "vss", "vss")))

# place the transistors
print("placing %d npn13G2 units" % len(devices))
for row, column, _ in devices:
    place(transistor, ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y)


# channel tracks, one a net, above row channel (channel -1 lies below row 0)
def track_y(channel, net):
    return ARRAY_Y + channel * PITCH_Y + 1.9 + nets.index(net) * 0.9


TRUNK_X = {"vss": ARRAY_X - 5.0, "vbe": ARRAY_X - 4.0}
ARRAY_RIGHT = ARRAY_X + (COLUMNS - 1) * PITCH_X + 3.5

# draw the channel tracks and tie them to the trunks
for channel in range(-1, ROWS):
    for net in nets:
        y = track_y(channel, net)
        box(METAL2, TRUNK_X["vss"] - 0.2, y - 0.2, ARRAY_RIGHT, y + 0.2)
        via2(TRUNK_X[net], y)
for net in nets:
    box(METAL3, TRUNK_X[net] - 0.2, track_y(-1, net) - 0.2, TRUNK_X[net] + 0.2, track_y(ROWS - 1, net) + 0.2)

# wire collector, base and emitter of every unit
for row, column, (collector, base, emitter) in devices:
    x = ARRAY_X + column * PITCH_X
    y = ARRAY_Y + row * PITCH_Y

    # collector up on Metal1
    up = track_y(row, collector)
    box(METAL1, x - 0.75, y + 1.01, x - 0.45, up)
    via1(x - 0.6, up)

    # base down on Metal1
    down = track_y(row - 1, base)
    box(METAL1, x + 0.45, y - 1.26, x + 0.75, down)
    via1(x + 0.6, down)

    # emitter up on Metal3
    via2(x, y)
    up = track_y(row, emitter)
    box(METAL3, x - 0.2, y, x + 0.2, up)
    via2(x, up)

# tie the substrate to vss under the trunk
# The npn rings count as ties for latch-up but are not contacted, so these ties carry
# the substrate connection of every device.
for y in (track_y(-1, "vss"), track_y(ROWS - 1, "vss"), rail_bottom, rail_top):
    place(tie, TRUNK_X["vss"] - 4.0, y - 0.39)
    box(METAL1, TRUNK_X["vss"] - 3.86, y - 0.2, TRUNK_X["vss"] + 0.2, y + 0.2)
    via1(TRUNK_X["vss"], y)
    via2(TRUNK_X["vss"], y)
box(METAL3, TRUNK_X["vss"] - 0.2, rail_bottom - 0.2, TRUNK_X["vss"] + 0.2, track_y(ROWS - 1, "vss") + 0.2)
box(METAL2, RAIL_LEFT - 0.2, rail_bottom - 0.2, TRUNK_X["vss"] + 0.2, rail_bottom + 0.2)
box(METAL2, RAIL_LEFT - 0.2, rail_top - 0.2, TRUNK_X["vss"] + 0.2, rail_top + 0.2)

# label the ports
label(METAL3, METAL3_PIN, "vss", TRUNK_X["vss"], rail_bottom)
label(METAL3, METAL3_PIN, "vbe", TRUNK_X["vbe"], track_y(0, "vbe"))
label(METAL2, METAL2_PIN, "vx", 2 * RESISTOR_PITCH + RESISTOR_CENTRE, -0.28 - 0.9)
label(METAL2, METAL2_PIN, "e2", 4 * RESISTOR_PITCH + RESISTOR_CENTRE, 10.28 + 0.9)

# write the GDS
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/bjt_frontend.gds")
box_um = top.dbbox()
print("bjt_frontend: %.1f x %.1f um" % (box_um.width(), box_um.height()))
