# OUTLIM power-good comparator layout

import math
import os
import pya

# Transistors: name, PCell, total w, l, fingers, drain, gate, source (um)
LOADS = [
    ("xm7", "pmosHV", 10.0, 5.0, 2, "OUT2", "D2", "VSTORE"),
    ("xm3", "pmosHV", 5.0, 5.0, 1, "D1", "D1", "VSTORE"),
    ("xm4", "pmosHV", 5.0, 5.0, 1, "D2", "D2", "VSTORE"),
    ("xm5", "pmosHV", 5.0, 5.0, 1, "DN", "D1", "VSTORE"),
]
PMOS_LOGIC = [
    ("xm9", "pmosHV", 1.0, 2.0, 1, "PGI", "OUT2", "VSTORE"),
    ("xm11", "pmosHV", 4.0, 0.4, 1, "PGOODB", "PGI", "VSTORE"),
    ("xm13", "pmosHV", 2.0, 0.4, 1, "PGOOD", "PGOODB", "VSTORE"),
    ("xm16", "pmosHV", 0.3, 10.0, 1, "PGOODB", "PGOOD", "VSTORE"),
    ("xmc", "pmosHV", 3.0, 3.0, 1, "VSTORE", "OUT2", "VSTORE"),
]
BIAS = [
    ("xmb", "nmosHV", 4.0, 4.0, 1, "IBIAS", "IBIAS", "VSS"),
    ("xmt", "nmosHV", 4.0, 4.0, 1, "TAIL", "IBIAS", "TAILS"),
    ("xmr", "nmosHV", 20.0, 0.45, 2, "TAILS", "VREF", "VSS"),
]
FOLD = [
    ("xm8", "nmosHV", 8.0, 4.0, 2, "OUT2", "DN", "VSS"),
    ("xm6", "nmosHV", 4.0, 4.0, 1, "DN", "DN", "VSS"),
]
NMOS_LOGIC = [
    ("xm10", "nmosHV", 1.0, 0.45, 1, "PGI", "OUT2", "VSS"),
    ("xm12", "nmosHV", 2.0, 0.45, 1, "PGOODB", "PGI", "VSS"),
    ("xm14", "nmosHV", 1.0, 0.45, 1, "PGOOD", "PGOODB", "VSS"),
    ("xm15", "nmosHV", 0.3, 10.0, 1, "PGI", "PGOODB", "VSS"),
]

# Input pair: one 10 um finger a letter, common centroid between shorted dummies
PAIR = "-ABBABAAB-"
PAIR_UNITS = {
    "A": ("xm1", "nmosHV", 40.0, 2.0, 4, "D1", "TAP", "TAIL"),
    "B": ("xm2", "nmosHV", 40.0, 2.0, 4, "D2", "VREF", "TAIL"),
    "-": ("dummy", "nmosHV", 10.0, 2.0, 1, "VSS", "VSS", "VSS"),
}

# Routing channel, one Metal3 track a net from the top down
# TAP and VREF take neighbouring tracks of one width, so the two inputs see the same wiring.
TRACKS = ["VSTORE", "D1", "D2", "DN", "OUT2", "TAIL", "TAILS", "TAP", "VREF", "IBIAS", "PGI", "PGOODB", "PGOOD", "VSS"]
TRACK_W = {"VSS": 1.0, "VSTORE": 1.0}
TRACK_PITCH = 1.0

# Ports in subcircuit order, each on a Metal3 stub that ends on the bottom edge
PORTS = ["VSTORE", "TAP", "VREF", "IBIAS", "PGOOD", "PGOODB", "VSS"]
STUB_W = 1.0
STUB_L = 2.0
STUB_GAP = 1.0
DROP_CLEARANCE = 0.8

# Spacing (um)
SLOT_GAP = 1.2
RING_W = 1.0
RING_MARGIN = 1.2
GROUP_GAP = 3.0

# The PMOS PCells carry their own thick oxide 0.62 um past the channel, so the row's cover must reach further.
OXIDE_MARGIN = 0.7

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pg_comparator")
LAYERS = {name: layout.layer(*spec) for name, spec in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "ThickGateOx": (44, 0)}.items()}
drops = {}


def um(value):
    return f"{value:.3f}u"


def box(layer, x0, y0, x1, y1):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via1(x, y, height=0.0):
    rows = max(1, int((height + 0.12) / 0.41))
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": rows}, x, y)


def via2(x, y):
    place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}, x, y)


# Note a Metal2 drop from a terminal at (x, y) to the net's track
def drop(net, x, y):
    drops.setdefault(net, []).append((x, y))


# Draw one transistor slot and hand its strips and gate to the channel
def slot(device, fingers, x):
    name, pcell, width, length, total, drain, gate, source = device
    finger_w = round(width / total, 3)
    cell = place(pcell, {"w": um(finger_w * fingers), "l": um(length), "ng": str(fingers)}, x, 0)
    strips = [b for b in shapes_of(cell, (8, 0)) if b.bottom >= 0]
    for index, strip in enumerate(strips):
        centre = x + strip.center().x
        pad = max(finger_w, 0.36) / 2
        box("Metal1", centre - 0.145, finger_w / 2 - pad, centre + 0.145, finger_w / 2 + pad)
        via1(centre, finger_w / 2, finger_w)
        drop(drain if index % 2 == 0 else source, centre, finger_w / 2)
    right = x + max(b.right for b in shapes_of(cell, (5, 0)))
    for poly in shapes_of(cell, (5, 0)):
        box("GatPoly", x + poly.left, poly.bottom, x + poly.right, -0.53)
        box("Cont", x + poly.center().x - 0.08, -0.46, x + poly.center().x + 0.08, -0.30)
    box("Metal1", x - 0.65, -0.52, right, -0.24)
    via1(x - 0.5, -0.38)
    drop(gate, x - 0.5, -0.38)
    return x + cell.dbbox().right


# Spread each device's fingers about the centre of the row
def centroid(devices):
    left = [(d, d[4] // 2) for d in devices if d[4] // 2]
    middle = [(d, 1) for d in devices if d[4] % 2]
    return left + middle + left[::-1]


# Round a tap length up so that its contacts end 0.2 um short of both ends
def tap_length(length):
    return 0.34 * math.ceil((length - 0.22) / 0.34) + 0.22


# Draw a guard ring of tap PCells around a box
# The sides are rounded to whole contact pitches, because contacts of two taps that meet at a corner
# otherwise come closer than 0.18 um.
def ring(inner, tap, net):
    x0, y0 = inner.left - RING_MARGIN - RING_W, inner.bottom - RING_MARGIN - RING_W
    x1 = x0 + 2 * RING_W + tap_length(inner.width() + 2 * RING_MARGIN)
    y1 = y0 + 2 * RING_W + tap_length(inner.height() + 2 * RING_MARGIN)
    place(tap, {"w": um(RING_W), "l": um(y1 - y0)}, x0, y0)
    place(tap, {"w": um(RING_W), "l": um(y1 - y0)}, x1 - RING_W, y0)
    place(tap, {"w": um(x1 - x0 - 2 * RING_W), "l": um(RING_W)}, x0 + RING_W, y0)
    place(tap, {"w": um(x1 - x0 - 2 * RING_W), "l": um(RING_W)}, x0 + RING_W, y1 - RING_W)
    via1(x0 + RING_W / 2, y0 + RING_W / 2)
    drop(net, x0 + RING_W / 2, y0 + RING_W / 2)
    return pya.DBox(x0, y0, x1, y1)


# Draw a row of transistor slots under thick oxide inside a guard ring, noting where each slot starts
def group(slots, x, tap, net):
    start = x + RING_W + RING_MARGIN + 0.65
    end, starts = start, []
    for device, fingers in slots:
        starts.append(end)
        end = slot(device, fingers, end) + SLOT_GAP
    height = max(d[2] / d[4] for d, f in slots)
    inner = pya.DBox(start - 0.65, -0.52, end - SLOT_GAP, height)
    box("ThickGateOx", inner.left - OXIDE_MARGIN, inner.bottom - OXIDE_MARGIN,
        inner.right + OXIDE_MARGIN, inner.top + OXIDE_MARGIN)
    return ring(inner, tap, net), starts


# Tell whether a vertical at x keeps clear of every drop
def clear(x):
    return all(abs(x - point[0]) >= DROP_CLEARANCE for points in drops.values() for point in points)


# Find the nearest clear x on the 10 nm grid, stepping in one direction
def clear_of_drops(x, step):
    x = round(x, 2)
    while not clear(x):
        x = round(x + step, 2)
    return x


# Draw the PMOS loads interdigitated with the output PMOS in one well, then every NMOS in one ring
print("pg_comparator: drawing")
pmos, _ = group(centroid(LOADS) + [(d, 1) for d in PMOS_LOGIC], 0.0, "ntap1", "VSTORE")
box("NWell", pmos.left, pmos.bottom, pmos.right, pmos.top)
pair = [(PAIR_UNITS[letter], 1) for letter in PAIR]
nmos, starts = group(pair + [(d, d[4]) for d in BIAS] + centroid(FOLD) + [(d, 1) for d in NMOS_LOGIC],
                     pmos.right + GROUP_GAP, "ptap1", "VSS")

# Place the port columns: TAP and VREF mirrored about the pair, the rest spread evenly
pair_left, pair_right = round(starts[0] - 0.65, 2), round(starts[len(PAIR)] - SLOT_GAP, 2)
offset = 0.0
while not (clear(pair_left - offset) and clear(pair_right + offset)):
    offset = round(offset + 0.1, 2)
columns = {"VSTORE": clear_of_drops((pmos.left + pmos.right) / 2, -0.1),
           "TAP": round(pair_left - offset, 2), "VREF": round(pair_right + offset, 2)}
rest = PORTS[PORTS.index("VREF") + 1:]
pitch = (nmos.right - columns["VREF"]) / len(rest)
for index, net in enumerate(rest):
    columns[net] = clear_of_drops(columns["VREF"] + (index + 0.5) * pitch, 0.1)

# Draw the channel, one Metal3 track a net with Metal2 drops onto it
print(f"pg_comparator: routing {len(drops)} nets")
y = min(pmos.bottom, nmos.bottom) - 1.0
tracks = {}
for net in sorted(drops, key=TRACKS.index):
    width = TRACK_W.get(net, 0.3)
    y -= width / 2
    tracks[net] = y
    xs = [point[0] for point in drops[net]] + ([columns[net]] if net in PORTS else [])
    box("Metal3", min(xs) - 0.5, y - width / 2, max(xs) + 0.5, y + width / 2)
    for px, py in drops[net]:
        box("Metal2", px - 0.1, y, px + 0.1, py)
        via2(px, y)
    y -= width / 2 + TRACK_PITCH - 0.3

# Bring each port down on Metal2 across the lower tracks to its stub, and pin the stub
stub_top = y - STUB_GAP
bottom = stub_top - STUB_L
for net in PORTS:
    x = columns[net]
    box("Metal2", x - 0.1, tracks[net], x + 0.1, stub_top - 0.2)
    via2(x, tracks[net])
    via2(x, stub_top - 0.2)
    box("Metal3", x - STUB_W / 2, bottom, x + STUB_W / 2, stub_top)
    box("Metal3.pin", x - STUB_W / 2, bottom, x + STUB_W / 2, stub_top)
    top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, x, bottom + STUB_L / 2))
    print(f"pg_comparator: {net} at x {x - STUB_W / 2:.3f} to {x + STUB_W / 2:.3f}")

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/pg_comparator.gds")
bbox = top.dbbox()
print(f"pg_comparator: wrote build/gds/pg_comparator.gds, {bbox.width():.1f} um by {bbox.height():.1f} um, "
      f"box ({bbox.left:.3f}, {bbox.bottom:.3f}) to ({bbox.right:.3f}, {bbox.top:.3f})")
