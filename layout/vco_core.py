import os

import pya

# the two cores differ in their varactor count, their coil-side block and their gate resistor
CORES = {
    "vco_core_low": dict(height=203.5, coil_block=(63.2, 2, 2), array_x=139.0, rows=6, cells=24, gate_length=12.9),
    "vco_core_high": dict(height=198.5, coil_block=(57.7, 1, 2), array_x=69.0, rows=7, cells=26, gate_length=19.7),
}
CELL = os.environ["CELL"]
CORE = CORES[CELL]
OUT = os.environ.get("OUT", f"build/layout/{CELL}.gds")

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "m3pin": (30, 2), "tm2pin": (134, 2),
}
METALS = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "tm1", 7: "tm2"}
# cut layer, size, space and the enclosure kept on both metals
CUTS = {1: ("via1", 0.19, 0.29, 0.06), 2: ("via2", 0.19, 0.29, 0.06), 3: ("via3", 0.19, 0.29, 0.06),
        4: ("via4", 0.19, 0.29, 0.06), 5: ("topvia1", 0.42, 0.42, 0.43), 6: ("topvia2", 0.9, 1.06, 0.51)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(index[layer]).insert(box)


def cuts(level, x0, y0, x1, y1, margin=None):
    layer, size, space, enclosure = CUTS[level]
    margin_x, margin_y = (enclosure, enclosure) if margin is None else margin

    def centres(low, high, margin):
        count = max(0, int((high - low - 2 * margin + space + 1e-6) // (size + space)))
        first = (low + high) / 2 - (count - 1) * (size + space) / 2
        return [snap(first + k * (size + space)) for k in range(count)]

    for x in centres(x0, x1, margin_x):
        for y in centres(y0, y1, margin_y):
            rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x0, y0, x1, y1, lower, upper):
    for level in range(lower, upper + 1):
        rect(METALS[level], x0, y0, x1, y1)
    for level in range(lower, upper):
        cuts(level, x0, y0, x1, y1)


def contacts(x0, y0, x1, y1):
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, int((length - 0.16) / 0.36) + 1)
    start = snap((x0 if along_x else y0) + (length - (count - 1) * 0.36) / 2)
    for k in range(count):
        if along_x:
            rect("cont", start + k * 0.36 - 0.08, (y0 + y1) / 2 - 0.08, start + k * 0.36 + 0.08, (y0 + y1) / 2 + 0.08)
        else:
            rect("cont", (x0 + x1) / 2 - 0.08, start + k * 0.36 - 0.08, (x0 + x1) / 2 + 0.08, start + k * 0.36 + 0.08)


def substrate_tie(x0, y0, x1, y1):
    rect("psd", x0, y0, x1, y1)
    rect("activ", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    rect("m1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    if x1 - x0 >= y1 - y0:
        contacts(x0 + 1.4, (y0 + y1) / 2 - 0.08, x1 - 1.4, (y0 + y1) / 2 + 0.08)
    else:
        contacts((x0 + x1) / 2 - 0.08, y0 + 1.4, (x0 + x1) / 2 + 0.08, y1 - 1.4)


def place(kind, params, x, y, rotation=0):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))


# A cap_cmim holds at most 5625 um2, so a larger one is drawn as equal units in parallel
# on one Metal5 plate, their top plates joined on TopMetal1 across the gaps.
def capacitor(x, y, side, columns=1, rows=1, gap=1.8):
    for column in range(columns):
        for row in range(rows):
            place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x + column * (side + gap), y + row * (side + gap))
    width = columns * side + (columns - 1) * gap
    height = rows * side + (rows - 1) * gap
    rect("m5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    for column in range(columns - 1):
        joint = x + (column + 1) * side + column * gap
        for row in range(rows):
            bottom = y + row * (side + gap)
            rect("tm1", joint - 1.0, bottom + 4, joint + gap + 1.0, bottom + side - 4)
    for row in range(rows - 1):
        joint = y + (row + 1) * side + row * gap
        rect("tm1", x + 4, joint - 1.0, x + width - 4, joint + gap + 1.0)
    return x + width, y + height


def pin(layer, net, x0, y0, x1, y1):
    rect(layer, x0, y0, x1, y1)
    top.shapes(index[layer]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))


# floor plan
# Bottom row: divider c1, the four devices with the emitter return below them, divider c2,
# the base-side block and the base bypass. Top row: the coil-side block, the varactor cells
# with their bias resistors, and the hold capacitor.
RING = 1.2
WIDTH = 326.5
HEIGHT = CORE["height"]
BOTTOM = 4.0
TOP_ROW = 72.0

# substrate ring
for x0, y0, x1, y1 in [(0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                       (0, 0, RING, HEIGHT), (WIDTH - RING, 0, WIDTH, HEIGHT)]:
    substrate_tie(x0, y0, x1, y1)

# capacitors
capacitor(6.0, BOTTOM, 44.06)
divider_right = capacitor(150.0, BOTTOM, 53.97)[0]
block_top = capacitor(225.0, BOTTOM, 36.5)[1]
capacitor(271.0, BOTTOM, 51.6)
coil_block_right = capacitor(7.0, TOP_ROW, *CORE["coil_block"])[0]
hold_right = capacitor(200.0, TOP_ROW, 60.55, 2, 2)[0]

# core devices
# Each ring is contacted and tied to its neighbours, and the first one to the cell's ring.
# Collectors rise on Metal3, emitters drop on Metal4, bases drop on Metal3 from the lower strip.
DEVICE_Y = 30.0
DEVICE_PITCH = 23.75
devices = [54.35 + k * DEVICE_PITCH for k in range(4)]
for x in devices:
    place("npn13G2", {"Nx": 10}, x, DEVICE_Y)
    y = DEVICE_Y
    for x0, y0, x1, y1 in [(-3.15, -3.13, 19.8, -2.63), (-3.15, 3.08, 19.8, 3.58),
                           (-3.15, -3.13, -2.65, 3.58), (19.3, -3.13, 19.8, 3.58)]:
        rect("m1", x + x0, y + y0, x + x1, y + y1)
    contacts(x - 2.9, y - 2.96, x + 19.55, y - 2.8)
    contacts(x - 2.9, y + 3.25, x + 19.55, y + 3.41)
    contacts(x - 2.98, y - 2.3, x - 2.82, y + 2.75)
    contacts(x + 19.47, y - 2.3, x + 19.63, y + 2.75)

    rect("m2", x - 0.925, y + 1.02, x + 17.575, y + 1.46)
    cuts(1, x - 0.925, y + 1.02, x + 17.575, y + 1.46)
    cuts(2, x - 0.925, y + 1.02, x + 17.575, y + 1.46)
    rect("m3", x - 0.925, y + 1.02, x + 17.575, 39.0)

    rect("m3", x - 0.925, y - 0.785, x + 17.575, y + 0.77)
    cuts(2, x - 0.925, y - 0.785, x + 17.575, y + 0.77)
    cuts(3, x - 0.925, y - 0.785, x + 17.575, y + 0.77)
    rect("m4", x - 0.925, 14.0, x + 17.575, y + 0.77)

    rect("m2", x - 0.925, y - 1.255, x + 17.575, y - 1.035)
    cuts(1, x - 0.925, y - 1.255, x + 17.575, y - 1.035, margin=(0.06, 0.01))
    cuts(2, x - 0.925, y - 1.255, x + 17.575, y - 1.035, margin=(0.06, 0.01))
    rect("m3", x - 0.925, 22.0, x + 17.575, y - 1.035)
for x in devices[:-1]:
    rect("m1", x + 19.6, DEVICE_Y - 3.13, x + DEVICE_PITCH - 2.95, DEVICE_Y + 3.58)
rect("m1", devices[0] - 3.15, RING - 0.1, devices[0] - 2.65, DEVICE_Y - 2.63)

# collector onto c1's top plate, and out to the col port on the left edge
stack(51.0, 35.0, 146.0, 39.0, 3, 6)
rect("tm1", 40.0, 35.0, 51.0, 39.0)
stack(0.3, 34.0, 4.9, 40.0, 6, 7)
rect("tm1", 0.3, 34.0, 8.0, 40.0)
pin("tm2pin", "col", 0.3, 34.0, 4.9, 40.0)

# emitter return and the emit port on the bottom edge
# The rppd body lies across the strip, so the current runs over its whole 30 um width from
# the emit pad below it to the emitter strap above it.
RETURN_X = 57.0
RETURN_Y = 7.2
RETURN_WIDTH = 30.0
RETURN_LENGTH = 2.5
PAD_TOP = 6.4
return_right = RETURN_X + RETURN_WIDTH
return_top = RETURN_Y + RETURN_LENGTH
place("rppd", {"w": f"{RETURN_WIDTH:g}u", "l": f"{RETURN_LENGTH:g}u", "b": "0"}, RETURN_X, RETURN_Y)
rect("m1", RETURN_X, 2.4, return_right, RETURN_Y - 0.13)
stack(RETURN_X, 2.4, return_right, PAD_TOP, 1, 7)
rect("tm2", RETURN_X, 0.0, return_right, PAD_TOP)
stack(RETURN_X, return_top + 0.13, return_right, 19.0, 1, 4)
pin("tm2pin", "emit", 62.0, 0.0, 82.0, 3.0)

# emitter onto c1's bottom plate and c2's top plate
stack(51.0, 14.0, 146.0, 19.0, 4, 5)
rect("m5", 45.0, 14.0, 51.0, 19.0)
stack(101.0, 14.0, 146.0, 19.0, 5, 6)
rect("tm1", 146.0, 14.0, 153.0, 19.0)

# base onto the bypass's top plate and the base-side block's bottom plate
rect("m3", devices[0] - 0.925, 22.0, 269.0, 25.0)
stack(263.5, 20.0, 269.0, 27.0, 3, 6)
rect("m5", 261.5, 20.0, 263.5, 27.0)
rect("tm1", 269.0, 20.0, 274.0, 27.0)
rect("m3", 264.5, 0.0, 266.5, 20.0)
pin("m3pin", "base", 264.5, 0.0, 266.5, 1.0)

# hold between the base-side block and the hold capacitor
rect("tm1", 230.0, block_top - 3.0, 256.0, TOP_ROW + 3.0)

# grounded bottom plates to the ring
stack(155.0, 0.1, divider_right, 1.1, 1, 5)
rect("m5", 155.0, 0.1, divider_right, BOTTOM)
stack(276.0, 0.1, 318.0, 1.1, 1, 5)
rect("m5", 276.0, 0.1, 318.0, BOTTOM)
stack(WIDTH - 1.1, 80.0, WIDTH - 0.1, 190.0, 1, 5)
rect("m5", hold_right, 80.0, WIDTH - 0.1, 190.0)
stack(10.0, 0.1, 14.0, 1.1, 1, 3)
pin("m3pin", "gnd", 10.0, 0.1, 14.0, 1.1)

# coil port on the left edge
stack(0.3, TOP_ROW + 8.0, 4.9, TOP_ROW + 14.0, 6, 7)
rect("tm1", 0.3, TOP_ROW + 8.0, 8.0, TOP_ROW + 14.0)
pin("tm2pin", "coil", 0.3, TOP_ROW + 8.0, 4.9, TOP_ROW + 14.0)

# varactor cells
# Each cell's source and drain strips rise to a Metal3 plate over its column. The cells are
# drawn without their Metal1 gate ring, which sat 0.25 um from the outer source and drain
# strips and 0.36 um from the guard ring and put about 6 fF a cell on the gate. Both
# ends of the gate poly are strapped instead, each through a via column to a Metal4 strap
# over the gap beside the guard ring, so the gate is fed from both ends as with the ring.
# The guard rings are joined on Metal1 across the gaps, with pSD filled between them.
ARRAY_X = CORE["array_x"]
ARRAY_Y = 74.0
COLUMN_PITCH = 13.0
ROW_PITCH = 6.3
COLUMNS = 4
ROWS = CORE["rows"]
CELLS = CORE["cells"]
array_right = ARRAY_X + (COLUMNS - 1) * COLUMN_PITCH + 12.28
array_top = ARRAY_Y + (ROWS - 1) * ROW_PITCH + 5.52
# gate ends: the poly bar, its Metal2 and Metal3 pad clear of the source and drain strips,
# and its Metal4 strap
GATE_ENDS = [((0.75, 0.97), (0.71, 0.96), (0.45, 0.96)), ((11.31, 11.53), (11.32, 11.57), (11.32, 11.83))]
PLATE = (2.0, 10.3)
for slot in range(CELLS):
    x = ARRAY_X + (slot % COLUMNS) * COLUMN_PITCH
    y = ARRAY_Y + (slot // COLUMNS) * ROW_PITCH
    place("rfnmos", {"w": "40u", "l": "0.3u", "ng": "4", "gat_ring": "No"}, x, y)
    for strip in (1.30, 1.98, 2.66, 3.34, 4.02):
        cuts(2, x + PLATE[0], y + strip, x + PLATE[1], y + strip + 0.2, margin=(0.06, 0.005))
    for (bar_left, bar_right), (pad_left, pad_right), _ in GATE_ENDS:
        rect("m1", x + bar_left, y + 1.32, x + bar_right, y + 4.2)
        rect("m2", x + pad_left, y + 1.32, x + pad_right, y + 4.2)
        rect("m3", x + pad_left, y + 1.32, x + pad_right, y + 4.2)
        cuts(1, x + bar_left, y + 1.32, x + bar_right, y + 4.2, margin=(0.015, 0.06))
        cuts(2, x + pad_left, y + 1.32, x + pad_right, y + 4.2, margin=(0.03, 0.06))
        cuts(3, x + pad_left, y + 1.32, x + pad_right, y + 4.2, margin=(0.03, 0.06))
for column in range(COLUMNS):
    x = ARRAY_X + column * COLUMN_PITCH
    rect("m3", x + PLATE[0], ARRAY_Y + 1.25, x + PLATE[1], array_top + 1.5)
    for _, _, (strap_left, strap_right) in GATE_ENDS:
        rect("m4", x + strap_left, 71.8, x + strap_right, array_top - 1.32)
    if column < COLUMNS - 1:
        rect("psd", x + 12.2, ARRAY_Y, x + COLUMN_PITCH + 0.08, array_top)
        rect("m1", x + 12.2, ARRAY_Y + 0.03, x + COLUMN_PITCH + 0.08, array_top - 0.03)
for row in range(ROWS - 1):
    y = ARRAY_Y + row * ROW_PITCH
    rect("psd", ARRAY_X, y + 5.44, array_right, y + ROW_PITCH + 0.08)
    rect("m1", ARRAY_X + 0.03, y + 5.44, array_right - 0.03, y + ROW_PITCH + 0.08)

# gate onto the coil-side block's bottom plate
gate_x = array_right + 2.22
rect("m4", coil_block_right, 71.8, gate_x + 1.5, 73.4)
rect("m5", coil_block_right - 0.2, 71.8, ARRAY_X - 0.4, 76.0)
cuts(4, coil_block_right + 0.6, 71.8, ARRAY_X - 0.4, 73.4)

# gate resistor to vtune on the top edge
gate_end = 76.0 + CORE["gate_length"] + 0.13
place("rppd", {"w": "1u", "l": f"{CORE['gate_length']}u", "b": "0"}, gate_x, 76.0)
rect("m1", gate_x, 72.0, gate_x + 1.0, 75.9)
stack(gate_x, 72.0, gate_x + 1.0, 75.0, 1, 4)
rect("m1", gate_x, gate_end, gate_x + 1.0, gate_end + 2.47)
stack(gate_x, gate_end + 0.97, gate_x + 1.0, gate_end + 2.47, 1, 3)
rect("m3", gate_x, gate_end + 2.47, gate_x + 1.0, HEIGHT)
pin("m3pin", "vtune", gate_x, HEIGHT - 1.0, gate_x + 1.0, HEIGHT)

# source and drain bar, the 12 ohm level resistor and the hold on top metal
level_x = ARRAY_X + 6.0
level_y = array_top + 5.0
stack(ARRAY_X + 1.0, array_top + 1.0, level_x + 40.0, array_top + 4.5, 1, 3)
place("rppd", {"w": "40u", "l": "1.6u", "b": "0"}, level_x, level_y)
rect("m1", level_x, level_y - 0.7, level_x + 40.0, level_y - 0.1)
rect("m1", level_x, level_y + 1.8, level_x + 40.0, level_y + 7.0)
stack(level_x, level_y + 3.0, level_x + 40.0, level_y + 7.0, 1, 6)
rect("tm1", level_x + 40.0, level_y + 3.0, 203.0, level_y + 7.0)

# source and drain bias from vfix on the top edge
fix_x = ARRAY_X + 2.0
fix_y = level_y + 2.0
place("rppd", {"w": "0.5u", "l": "40u", "b": "0"}, fix_x, fix_y)
rect("m1", fix_x, level_y - 1.0, fix_x + 0.5, fix_y - 0.1)
rect("m1", fix_x - 0.5, fix_y + 40.2, fix_x + 1.0, fix_y + 43.0)
stack(fix_x - 0.5, fix_y + 41.0, fix_x + 1.0, fix_y + 43.0, 1, 3)
rect("m3", fix_x - 0.5, fix_y + 43.0, fix_x + 1.0, HEIGHT)
pin("m3pin", "vfix", fix_x - 0.5, HEIGHT - 1.0, fix_x + 1.0, HEIGHT)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
