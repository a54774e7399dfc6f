# OUTLIM power-good comparator layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RING_MARGIN, RING_W, cuts_along, um  # noqa: E402

# Transistors: name, PCell, total w, l, fingers, drain, gate, source (um)
LOADS = [
    ("xm7", "pmosHV", 10.0, 5.0, 2, "OUT2", "D2", "VSTORE"),
    ("xm3", "pmosHV", 5.0, 5.0, 1, "D1", "D1", "VSTORE"),
    ("xm4", "pmosHV", 5.0, 5.0, 1, "D2", "D2", "VSTORE"),
    ("xm5", "pmosHV", 5.0, 5.0, 1, "DN", "D1", "VSTORE"),
]
PMOS_LOGIC = [
    ("xm9", "pmosHV", 1.0, 2.0, 1, "PGI", "OUT2", "VSTORE"),
    ("xm11", "pmosHV", 5.0, 0.5, 1, "PGOODB", "PGI", "VSTORE"),
    ("xm13", "pmosHV", 2.5, 0.5, 1, "PGOOD", "PGOODB", "VSTORE"),
    ("xm16", "pmosHV", 0.3, 10.0, 1, "PGOODB", "PGOOD", "VSTORE"),
    ("xmc", "pmosHV", 3.0, 3.0, 1, "VSTORE", "OUT2", "VSTORE"),
]
BIAS = [
    ("xmb", "nmosHV", 4.0, 4.0, 1, "IBIAS", "IBIAS", "VSS"),
    ("xmt", "nmosHV", 4.0, 4.0, 1, "TAIL", "IBIAS", "TAILS"),
    ("xmr", "nmosHV", 26.6, 0.6, 2, "TAILS", "VREF", "VSS"),
]
FOLD = [
    ("xm8", "nmosHV", 8.0, 4.0, 2, "OUT2", "DN", "VSS"),
    ("xm6", "nmosHV", 4.0, 4.0, 1, "DN", "DN", "VSS"),
]
NMOS_LOGIC = [
    ("xm10", "nmosHV", 1.33, 0.6, 1, "PGI", "OUT2", "VSS"),
    ("xm12", "nmosHV", 2.67, 0.6, 1, "PGOODB", "PGI", "VSS"),
    ("xm14", "nmosHV", 1.33, 0.6, 1, "PGOOD", "PGOODB", "VSS"),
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
GROUP_GAP = 3.0

# The PMOS PCells carry their own thick oxide 0.62 um past the channel, so the row's cover must reach further.
OXIDE_MARGIN = 0.7

drawing = Drawing("pg_comparator")
box, place, shapes_of = drawing.box, drawing.place, drawing.shapes_of
drops = {}


def via1(x, y, height=0.0):
    drawing.via_column("Metal1", "Metal2", x, y, height)


def via2(x, y, columns=1):
    drawing.via("Metal2", "Metal3", x, y, columns)


# Note a Metal2 drop from a terminal at (x, y) to the net's track
def drop(net, x, y, width=0.2):
    drops.setdefault(net, []).append((x, y, width))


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


# Draw a guard ring clear of the drops below it, tied to its net at the lower left corner
def ring(inner, tap, net):
    crossings = [(x - wide / 2, x + wide / 2) for points in drops.values() for x, y, wide in points]
    frame = drawing.ring(inner, tap, crossings)
    drop(net, frame.left + RING_W / 2, frame.bottom + RING_W / 2, RING_W - 0.2)
    return frame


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
    for px, py, wide in drops[net]:
        box("Metal2", px - wide / 2, y, px + wide / 2, py)
        via2(px, y, cuts_along(wide))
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
    drawing.pin("Metal3", net, pya.DBox(x - STUB_W / 2, bottom, x + STUB_W / 2, stub_top))
    print(f"pg_comparator: {net} at x {x - STUB_W / 2:.3f} to {x + STUB_W / 2:.3f}")

# Write the GDS
bbox = drawing.write()
print(f"pg_comparator: wrote build/gds/pg_comparator.gds, {bbox.width():.1f} um by {bbox.height():.1f} um, "
      f"box ({bbox.left:.3f}, {bbox.bottom:.3f}) to ({bbox.right:.3f}, {bbox.top:.3f})")
