import math
import os

import pya

OUT = os.environ.get("OUT", "build/layout/bias_dac.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_PITCH = 0.7

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bias_dac")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# vias
# Every cut gets 0.055 um of metal around it, and pads of at least 0.40 um on Metal2
# and up for their 0.144 um2 minimum area. On a track the Metal3 pad runs along it.
def via(x, y, lower, upper, track=False):
    cuts = {1: "via1", 2: "via2", 3: "via3"}
    for level in range(lower, upper):
        square(cuts[level], x, y, 0.19)
        for metal in (level, level + 1):
            if metal == 1:
                square("m1", x, y, 0.31)
            elif metal == 3 and track:
                rect("m3", x - 0.3, y - TRACK_WIDTH / 2, x + 0.3, y + TRACK_WIDTH / 2)
            else:
                square("m%d" % metal, x, y, 0.40)


def contacts(x0, y0, x1, y1):
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, int((length - 0.16) / 0.36) + 1)
    start = round(((x0 if along_x else y0) + (length - (count - 1) * 0.36) / 2) / 0.005) * 0.005
    for k in range(count):
        if along_x:
            square("cont", start + k * 0.36, (y0 + y1) / 2, 0.16)
        else:
            square("cont", (x0 + x1) / 2, start + k * 0.36, 0.16)


def substrate_tie(x0, y0, x1, y1, inset=0.3):
    rect("psd", x0, y0, x1, y1)
    rect("activ", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    rect("m1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    if x1 - x0 >= y1 - y0:
        contacts(x0 + inset, (y0 + y1) / 2 - 0.08, x1 - inset, (y0 + y1) / 2 + 0.08)
    else:
        contacts((x0 + x1) / 2 - 0.08, y0 + inset, (x0 + x1) / 2 + 0.08, y1 - inset)


# kit devices
variants = {}


def device(w, l, ng):
    key = (w, l, ng)
    if key not in variants:
        cell = layout.create_cell("nmos", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
        strips = sorted({(b.left, b.bottom, b.right, b.top) for b in
                         (s.dbox for s in cell.shapes(index["m1"]).each())})
        fingers = sorted({(b.left, b.right) for b in (s.dbox for s in cell.shapes(index["poly"]).each())})
        activ = pya.DBox()
        for shape in cell.shapes(index["activ"]).each():
            activ += shape.dbox
        variants[key] = (cell, strips, fingers, activ)
    return variants[key]


# A device is wired as a comb: even strips (sources) run down to a bus under the gate bar,
# odd strips (drains) run up to a bus above, and the gate bar is contacted at the left end.
# Taps are x offsets on each bus where a stub leaves for a channel.
def place(w, l, ng, x, y, nets, source_taps=(0.415,), drain_taps=(1.115,)):
    cell, strips, fingers, activ = device(w, l, ng)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    gate, source, drain = nets
    right = max(activ.right, max(source_taps + drain_taps) + 0.2)

    for left_edge, right_edge in fingers:
        rect("poly", x + left_edge, y - 0.55, x + right_edge, y - 0.18)
    rect("poly", x - 0.435, y - 0.55, x + fingers[-1][1], y - 0.30)
    rect("poly", x - 0.435, y - 0.575, x - 0.135, y - 0.275)
    square("cont", x - 0.285, y - 0.425, 0.16)
    rect("m1", x - 0.44, y - 0.58, x - 0.13, y - 0.27)

    strip_top = max(s[3] for s in strips)
    for k, (x0, y0, x1, y1) in enumerate(strips):
        if k % 2 == 0:
            rect("m1", x + x0, y - 0.80, x + x1, y + y0)
        else:
            rect("m1", x + x0, y + y1, x + x1, y + strip_top + 0.22)
    rect("m1", x - 0.44, y - 1.15, x + right, y - 0.80)
    rect("m1", x - 0.44, y + strip_top + 0.22, x + right, y + strip_top + 0.57)

    terminals = [(gate, x - 0.285, y - 0.425)]
    terminals += [(source, x + t, y - 0.975) for t in source_taps]
    terminals += [(drain, x + t, y + strip_top + 0.395) for t in drain_taps]
    return terminals, x + right, y + strip_top + 0.57


def stub(net, x, y, track, metal):
    if metal == 2:
        via(x, y, 1, 2)
        rect("m2", x - 0.15, y, x + 0.15, track)
        via(x, track, 2, 3, track=True)
    else:
        via(x, y, 1, 4)
        rect("m4", x - 0.15, y, x + 0.15, track)
        via(x, track, 3, 4, track=True)


def taps(width, first, step):
    # tap offsets along a wide bus, sources and drains interleaved
    offsets = []
    x = first
    while x + 0.2 <= width:
        offsets.append(round(x, 3))
        x += step
    return tuple(offsets)


# unit array
# Common centroid about the bit-0 unit in the middle, every group point-symmetric,
# the reference diode units in the inner ring, and a ring of dummies around it all.
PLAN = [
    "DDDDDDDDD",
    "D4342434D",
    "D34R1R43D",
    "D4240424D",
    "D34R1R43D",
    "D4342434D",
    "DDDDDDDDD",
]
DRAIN = {"4": "unit4", "3": "unit3", "2": "unit2", "1": "unit1", "0": "unit0", "R": "iref", "D": "gnd"}
COLUMN_PITCH = 4.0
ROW_PITCH = 7.2
ARRAY_X = 2.6
ARRAY_Y = 2.75

slots = {}
array_terminals = []
for row, line in enumerate(reversed(PLAN)):
    y = ARRAY_Y + row * ROW_PITCH
    drains = sorted({DRAIN[code] for code in line} - {"iref", "gnd"})
    for column, code in enumerate(line):
        x = ARRAY_X + column * COLUMN_PITCH
        nets = ("gnd", "gnd", "gnd") if code == "D" else ("iref", "gnd", DRAIN[code])
        terms, right, device_top = place(2, 2, 1, x, y, nets)
        array_terminals += [(net, tx, ty, row) for net, tx, ty in terms]
    first = device_top + 0.5
    slots[row] = {net: round(first + k * TRACK_PITCH, 3) for k, net in enumerate(["gnd", "iref"] + drains)}
    substrate_tie(0.3, device_top + 0.35, right + 0.3, device_top + 0.95)
array_right = right

# array channels, each run out to its collector
collectors = ["gnd", "iref", "unit0", "unit1", "unit2", "unit3", "unit4"]
collector_x = {net: round(array_right + 1.2 + k * 0.8, 3) for k, net in enumerate(collectors)}
collector_span = {net: [] for net in collectors}
row_span = {}
for net, tx, ty, row in array_terminals:
    track = slots[row][net]
    stub(net, tx, ty, track, 2)
    row_span.setdefault((row, net), []).append(tx)
for (row, net), xs in row_span.items():
    track = slots[row][net]
    rect("m3", min(xs) - 0.2, track - TRACK_WIDTH / 2, collector_x[net] + 0.3, track + TRACK_WIDTH / 2)
    via(collector_x[net], track, 2, 3, track=True)
    collector_span[net].append(track)

# main channel between the shields (above) and the bit switches (below)
# Its tracks share the array channels' grid, and where the two overlap in height a main
# track is either the same net or one that starts right of every collector, so the array
# tracks that run out to their collectors never meet it.
tracks = ["idac", "gnd", "iref"] + ["unit%d" % b for b in range(5)] + \
         ["shield%d" % b for b in range(5)] + ["code%d" % b for b in range(5)]
ports = ["iref", "code4", "code3", "code2", "code1", "code0", "idac", "gnd"]
BLOCK_X = collector_x["unit4"] + 1.6
SWITCH_Y = ARRAY_Y

main_terminals = []
x = BLOCK_X + 0.44
for bit, fingers in enumerate([1, 1, 1, 2, 4]):
    nets = ("code%d" % bit, "unit%d" % bit, "shield%d" % bit)
    terms, right, switch_top = place(2 ** bit, 0.13, fingers, x, SWITCH_Y, nets)
    main_terminals += [(net, tx, ty, 4) for net, tx, ty in terms]
    x = right + 1.2 + 0.44

grid = ARRAY_Y + 2.57 + 0.5
channel = round(grid + math.ceil((switch_top + 0.9 - grid) / TRACK_PITCH) * TRACK_PITCH, 3)
track_y = {net: round(channel + k * TRACK_PITCH, 3) for k, net in enumerate(tracks)}
channel_top = track_y[tracks[-1]] + TRACK_WIDTH / 2
for row_slots in slots.values():
    for net, y in row_slots.items():
        for other, other_y in track_y.items():
            if abs(other_y - y) < 0.5 and other != net and other in collectors:
                assert collectors.index(other) > collectors.index(net), (net, other)

# shields
# One multi-finger device for each bit: the schematic's 32/1 shields of a bit share
# their gate, drain and source, so their fingers are drawn in one diffusion.
shield_tie = channel_top + 0.6
SHIELD_Y = shield_tie + 0.6 + 0.5 + 1.15
x = BLOCK_X + 0.44
for bit in reversed(range(5)):
    count = 2 ** bit
    width = count * 1.38 + 0.3
    source_taps = taps(width, 0.415, 2.8)
    drain_taps = taps(width, 1.815, 2.8) or (1.115,)
    nets = ("iref", "shield%d" % bit, "idac")
    terms, right, shield_top = place(32 * count, 1, count, x, SHIELD_Y, nets, source_taps, drain_taps)
    main_terminals += [(net, tx, ty, 2) for net, tx, ty in terms]
    x = right + 1.2 + 0.44
block_right = max(x, BLOCK_X + 30)
cell_right = block_right + 1.0
substrate_tie(BLOCK_X - 0.4, shield_tie, cell_right - 0.3, shield_tie + 0.6)

span = {net: [] for net in tracks}
for net, tx, ty, metal in main_terminals:
    stub(net, tx, ty, track_y[net], metal)
    span[net].append(tx)
for net in collectors:
    via(collector_x[net], track_y[net], 2, 3, track=True)
    collector_span[net].append(track_y[net])
    span[net].append(collector_x[net])
for net in collectors:
    rect("m2", collector_x[net] - 0.15, min(collector_span[net]) - 0.2,
         collector_x[net] + 0.15, max(collector_span[net]) + 0.2)

# substrate ring
cell_top = max(shield_top, ARRAY_Y + (len(PLAN) - 1) * ROW_PITCH + 2.57 + 3.5) + 1.2 + 0.6
for x0, y0, x1, y1 in [(0, 0, cell_right, 0.6), (0, cell_top - 0.6, cell_right, cell_top),
                       (0, 0, 0.6, cell_top), (cell_right - 0.6, 0, cell_right, cell_top)]:
    substrate_tie(x0, y0, x1, y1, inset=0.9)
via(cell_right - 0.3, track_y["gnd"], 1, 3, track=True)

# main tracks, ports run out to the right edge
# Inner nets are named too, so that benches can probe them in any extraction.
for net in tracks:
    y = track_y[net]
    right = cell_right if net in ports else max(span[net]) + 0.2
    rect("m3", min(span[net]) - 0.2, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    if net in ports:
        rect("m3pin", cell_right - 0.6, y - TRACK_WIDTH / 2, cell_right, y + TRACK_WIDTH / 2)
        top.shapes(index["m3pin"]).insert(pya.DText(net, pya.DTrans(cell_right - 0.3, y)))
    else:
        top.shapes(index["m3text"]).insert(pya.DText(net, pya.DTrans(right - 0.3, y)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
