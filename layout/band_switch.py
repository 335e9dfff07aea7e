import os
import pya

OUT = os.environ.get("OUT", "build/layout/band_switch.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("band_switch")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# vias
# Every cut gets 0.055 um of metal around it, and pads of at least 0.40 um on Metal2
# and up for their 0.144 um2 minimum area. On a track the Metal3 pad runs along it, so
# that pads on neighbouring tracks keep their spacing.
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


# kit devices
variants = {}


def device(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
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
# Taps are x offsets on each bus where a vertical leaves for the channel.
def place(kind, w, l, ng, x, y, nets, source_taps=(0.415,), drain_taps=(1.115,), bus=0.35):
    cell, strips, fingers, activ = device(kind, w, l, ng)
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
    rect("m1", x - 0.44, y - 0.80 - bus, x + right, y - 0.80)
    rect("m1", x - 0.44, y + strip_top + 0.22, x + right, y + strip_top + 0.22 + bus)

    terminals = [(gate, x - 0.285, y - 0.425)]
    terminals += [(source, x + t, y - 0.80 - bus / 2) for t in source_taps]
    terminals += [(drain, x + t, y + strip_top + 0.22 + bus / 2) for t in drain_taps]
    return terminals, x + right, y + strip_top + 0.22 + bus


# floor plan
RING = 0.6
N_ROW = RING + 1.0 + 1.15
DEVICE_SPACE = 0.8

# kind, w, l, ng and the gate, source and drain nets
n_row = [
    ("nmos", 0.5, 0.13, 1, ("sel", "gnd", "sel_bar")),
    ("nmos", 2, 0.13, 1, ("sel_bar", "gnd", "low_stack")),
    ("nmos", 2, 0.13, 1, ("en", "low_stack", "low_off")),
    ("nmos", 2, 0.13, 2, ("sel", "gnd", "en_low")),
    ("nmos", 4, 0.13, 2, ("low_off", "gnd", "base_low")),
    ("nmos", 4, 0.13, 2, ("high_off", "gnd", "base_high")),
    ("nmos", 2, 0.13, 2, ("sel_bar", "gnd", "en_high")),
    ("nmos", 2, 0.13, 1, ("en", "high_stack", "high_off")),
    ("nmos", 2, 0.13, 1, ("sel", "gnd", "high_stack")),
]
p_row = [
    ("pmos", 1, 0.13, 1, ("sel", "vcc", "sel_bar")),
    ("pmos", 1, 0.13, 1, ("sel_bar", "vcc", "low_off")),
    ("pmos", 1, 0.13, 1, ("en", "vcc", "low_off")),
    ("pmos", 4, 0.13, 2, ("sel", "vcc", "en_low")),
    ("pmos", 128, 0.13, 16, ("low_off", "vbias", "base_low")),
    ("pmos", 128, 0.13, 16, ("high_off", "vbias", "base_high")),
    ("pmos", 4, 0.13, 2, ("sel_bar", "vcc", "en_high")),
    ("pmos", 1, 0.13, 1, ("en", "vcc", "high_off")),
    ("pmos", 1, 0.13, 1, ("sel", "vcc", "high_off")),
]

# steering pair taps, sources and drains interleaved
PAIR_SOURCE = (0.415, 2.515, 4.615, 6.715)
PAIR_DRAIN = (1.465, 3.565, 5.665, 7.765)

tracks = ["gnd", "vbias", "base_low", "base_high", "en_low", "en_high", "low_off", "high_off",
          "low_stack", "high_stack", "sel_bar", "sel", "en", "vcc"]
ports = ["vbias", "sel", "en", "base_low", "base_high", "en_low", "en_high", "vcc", "gnd"]

# nmos row
x = 3.5
n_terminals = []
n_top = 0
for kind, w, l, ng, nets in n_row:
    terms, right, device_top = place(kind, w, l, ng, x, N_ROW, nets)
    n_terminals += terms
    n_top = max(n_top, device_top + 0.2)
    x = right + DEVICE_SPACE + 0.44
n_right = x

channel = n_top + 0.8
track_y = {net: round(channel + k * TRACK_PITCH, 3) for k, net in enumerate(tracks)}
channel_top = channel + (len(tracks) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
P_ROW = channel_top + 0.8 + 1.15

# pmos row
x = 3.5
p_terminals = []
p_top = 0
for kind, w, l, ng, nets in p_row:
    if w == 128:
        terms, right, device_top = place(kind, w, l, ng, x, P_ROW, nets, PAIR_SOURCE, PAIR_DRAIN, bus=0.6)
    else:
        terms, right, device_top = place(kind, w, l, ng, x, P_ROW, nets)
    p_terminals += terms
    p_top = max(p_top, device_top)
    x = right + DEVICE_SPACE + 0.44
p_right = x

# n-well and its ties
tie = p_top + 0.6
cell_right = max(n_right, p_right) + 1.0
rect("activ", 1.8, tie, cell_right - 1.6, tie + 0.5)
rect("m1", 1.8, tie + 0.05, cell_right - 1.6, tie + 0.45)
contacts(1.85, tie + 0.17, cell_right - 1.65, tie + 0.33)
rect("nwell", 1.5, P_ROW - 1.6, cell_right - 1.3, tie + 0.9)
p_terminals.append(("vcc", 2.2, tie + 0.25))

# substrate ring
cell_top = tie + 0.9 + 1.2 + RING
for x0, y0, x1, y1 in [(0, 0, cell_right, RING), (0, cell_top - RING, cell_right, cell_top),
                       (0, 0, RING, cell_top), (cell_right - RING, 0, cell_right, cell_top)]:
    rect("psd", x0, y0, x1, y1)
    rect("activ", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    rect("m1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
contacts(0.9, 0.22, cell_right - 0.9, 0.38)
contacts(0.9, cell_top - 0.38, cell_right - 0.9, cell_top - 0.22)
contacts(0.22, 0.9, 0.38, cell_top - 0.9)
contacts(cell_right - 0.38, 0.9, cell_right - 0.22, cell_top - 0.9)
via(0.3, track_y["gnd"], 1, 3, track=True)

# verticals
# pmos terminals drop to the channel on Metal2, nmos terminals rise on Metal4
span = {net: [] for net in tracks}
for net, tx, ty in p_terminals:
    via(tx, ty, 1, 2)
    rect("m2", tx - 0.15, track_y[net], tx + 0.15, ty)
    via(tx, track_y[net], 2, 3, track=True)
    span[net].append(tx)
for net, tx, ty in n_terminals:
    via(tx, ty, 1, 4)
    rect("m4", tx - 0.15, ty, tx + 0.15, track_y[net])
    via(tx, track_y[net], 3, 4, track=True)
    span[net].append(tx)

# channel tracks, ports run out to the left edge
# Inner nets are named too, so that benches can probe them in any extraction.
for net in tracks:
    y = track_y[net]
    left = 0.0 if net in ports else min(span[net]) - 0.2
    rect("m3", left, y - TRACK_WIDTH / 2, max(span[net]) + 0.2, y + TRACK_WIDTH / 2)
    if net in ports:
        rect("m3pin", 0.0, y - TRACK_WIDTH / 2, 0.6, y + TRACK_WIDTH / 2)
        top.shapes(index["m3pin"]).insert(pya.DText(net, pya.DTrans(0.3, y)))
    else:
        top.shapes(index["m3text"]).insert(pya.DText(net, pya.DTrans(left + 0.3, y)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
