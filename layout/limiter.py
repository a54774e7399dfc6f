# OUTLIM limiter layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RING_MARGIN, RING_W, um  # noqa: E402

# Transistors: name, PCell, total w, l, fingers, drain, gate, source (um)
FIRST_STAGE = [
    ("mp1", "pmosHV", 7.78, 0.5, 1, "N1", "DET", "VSTORE"),
]
MIRROR = [
    ("mp4", "pmosHV", 30.0, 0.5, 8, "DRIVE", "M3", "VSTORE"),
    ("mp3", "pmosHV", 3.75, 0.5, 1, "M3", "M3", "VSTORE"),
]
SECOND_STAGE = [
    ("mn2", "nmosHV", 4.0, 0.6, 1, "M3", "N1", "S2"),
]
STACK = [
    ("mst1", "nmosHV", 0.3, 5.4, 1, "DET", "DET", "MID"),
]
STACK_WELL = ("mst2", "pmosHV", 0.3, 6.0, 1, "FOOT", "FOOT", "MID")
SWITCHES = [
    ("mtrim0", "nmosHV", 0.4, 0.6, 1, "FOOT", "TRIM0", "F1"),
    ("mtrim1", "nmosHV", 0.4, 0.6, 1, "F1", "TRIM1", "VSS"),
]
BYPASS = [
    ("mcs2", "nmosHV", 15.0, 20.0, 1, "VSS", "S2", "VSS"),
]
SHUNT = ("msh", "nmosHV", 60.0, 0.6, 15, "VSTORE", "GATE", "VSS")

# Shunt drawn finger by finger, so that every strip has its own 1.3 um drop for 1.33 mA at 20 mA
DROP_W = {"msh": 1.3}

# Small resistors: name, units in series, unit length, first net, last net (rhigh, um)
RES_W = 0.5
RESISTORS = [
    ("rtrim1", 2, 34.0, "VSS", "F1"),
    ("rtrim0", 1, 34.0, "F1", "FOOT"),
    ("rs2", 1, 3.0, "S2", "VSS"),
    ("r2", 1, 1.2, "DRIVE", "VSS"),
]

# Detector array: R_det and R1 in common centroid between VSS dummies, 90 um units
# A jumper that skips a unit either detours on a Metal1 lane outside the heads or runs on Metal2.
ARRAY = "-DDDRDRDDD-"
ARRAY_UNITS = {
    "D": ("rdet", "VSTORE", "DET", "lane"),
    "R": ("r1", "N1", "VSS", "metal2"),
}
ARRAY_L = 90.0
LANE = 0.7

# Routing channel, one Metal3 track a net from the top down
# DET is kept next to VSTORE and away from VSS, because its capacitance to VSS slows the detector after a rail step.
# Every net that has a drop needs its track here, or the script stops.
# GATE goes above VSTORE, so that VSTORE can widen down to VSS under the shunt.
TRACKS = ["GATE", "VSTORE", "DET", "MID", "FOOT", "F1", "M3", "DRIVE", "S2", "N1", "TRIM1", "TRIM0", "VSS"]
TRACK_W = {"VSS": 2.0, "VSTORE": 2.0}
TRACK_PITCH = 1.0
PORTS = ["VSTORE", "DRIVE", "GATE", "TRIM1", "TRIM0", "VSS"]

# Shunt current path, 10 mA at 1 mA per um of Metal3, widened under the shunt where the pins sit
SURGE = ["VSTORE", "VSS"]
SURGE_W = 10.0

# Spacing (um)
RES_PITCH = 2.0
SLOT_GAP = 1.2
GROUP_GAP = 3.0
TAP_GAP = 0.62

drawing = Drawing("limiter")
box, place, shapes_of = drawing.box, drawing.place, drawing.shapes_of
drops = {}


def via1(x, y, height=0.0):
    drawing.via_column("Metal1", "Metal2", x, y, height)


# Note a Metal2 drop from a terminal at (x, y) to the net's track, spanning left to right
def drop(net, x, y, left=-0.1, right=0.1, top_y=None):
    drops.setdefault(net, []).append((x, y, left, right, y if top_y is None else top_y))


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
    gate_bar(cell, x, x + max(b.right for b in shapes_of(cell, (5, 0))), gate)
    return x + cell.dbbox().right


# Contact the gates of a slot from below and join them on one Metal1 bar
def gate_bar(cell, x, right, gate):
    for poly in shapes_of(cell, (5, 0)):
        box("GatPoly", x + poly.left, poly.bottom, x + poly.right, -0.53)
        box("Cont", x + poly.center().x - 0.08, -0.46, x + poly.center().x + 0.08, -0.30)
    box("Metal1", x - 0.65, -0.52, right, -0.24)
    if gate:
        via1(x - 0.5, -0.38)
        drop(gate, x - 0.5, -0.38)


# Draw the shunt finger by finger, each strip with its own wide drop: drains to the left, sources to the right
def shunt_row(device, x):
    name, pcell, width, length, total, drain, gate, source = device
    finger_w, wide = width / total, DROP_W[name]
    start = x + RING_W + RING_MARGIN + 0.65
    pitch = 2 * wide + 1.0
    for finger in range(total):
        left = start + wide + finger * pitch
        cell = place(pcell, {"w": um(finger_w), "l": um(length), "ng": "1"}, left, 0)
        strips = [b for b in shapes_of(cell, (8, 0)) if b.bottom >= 0]
        for index, strip in enumerate(strips):
            centre = left + strip.center().x
            box("Metal1", centre - 0.145, 0, centre + 0.145, finger_w)
            via1(centre, finger_w / 2, finger_w)
            span = (0.15 - wide, 0.15) if index == 0 else (-0.15, wide - 0.15)
            drop(source if index else drain, centre, finger_w / 2, *span, finger_w)
        gate_bar(cell, left, left + cell.dbbox().right - 0.3, None)
    right = left + cell.dbbox().right
    box("Metal1", start - 0.65, -0.52, right - 0.3, -0.24)
    via1(start - 0.5, -0.38)
    drop(gate, start - 0.5, -0.38)
    return pya.DBox(start - 0.65, -0.52, right, finger_w)


# Spread each device's fingers about the centre of the row
def centroid(devices):
    left = [(d, d[4] // 2) for d in devices if d[4] // 2]
    middle = [(d, 1) for d in devices if d[4] % 2]
    return left + middle + left[::-1]


# Draw a guard ring clear of the drops below it, and take its lower corners to the net's track
def ring(inner, tap, net):
    crossings = [(x + left, x + right) for points in drops.values() for x, y, left, right, top_y in points]
    frame = drawing.ring(inner, tap, crossings)
    half = (RING_W - 0.2) / 2
    for x in (frame.left + RING_W / 2, frame.right - RING_W / 2):
        drop(net, x, frame.bottom + RING_W / 2, -half, half)
    return frame


# Draw a row of transistor slots inside a guard ring
def group(slots, x, tap, net):
    start = x + RING_W + RING_MARGIN + 0.65
    end = start
    for device, fingers in slots:
        end = slot(device, fingers, end) + SLOT_GAP
    height = max(d[2] / d[4] for d, f in slots)
    return enclose(pya.DBox(start - 0.65, -0.52, end - SLOT_GAP, height), tap, net)


# Cover a row with thick oxide and a guard ring
def enclose(inner, tap, net):
    box("ThickGateOx", inner.left - 0.6, inner.bottom - 0.6, inner.right + 0.6, inner.top + 0.6)
    return ring(inner, tap, net)


# Draw one PMOS in the smallest well that holds it, with a tap just outside its thick oxide on the source side
def well_slot(device, x):
    start = x + 0.65
    end = slot(device, 1, start)
    tap_x = end - 0.62 + TAP_GAP
    place("ntap1", {"w": um(RING_W), "l": um(RING_W)}, tap_x, -0.35)
    box("Metal1", end - 0.85, 0.0, tap_x + 0.5, 0.3)
    well = pya.DBox(start - 0.62, -0.62, tap_x + RING_W + 0.24, 0.92)
    box("NWell", well.left, well.bottom, well.right, well.top)
    return well


# Draw the small resistors as equal-width rhigh units side by side
print("limiter: drawing")
x = 0.0
for name, units, length, first, last in RESISTORS:
    heads = []
    for unit in range(units):
        place("rhigh", {"w": um(RES_W), "l": um(length)}, x, 0)
        heads.append(x + RES_W / 2)
        x += RES_PITCH
    bottom, top_y = -0.28, length + 0.28
    for unit in range(units - 1):
        y = top_y if unit % 2 == 0 else bottom
        box("Metal1", heads[unit] - 0.23, y - 0.13, heads[unit + 1] + 0.23, y + 0.13)
    via1(heads[0], bottom)
    drop(first, heads[0], bottom)
    end_x = heads[-1]
    if units % 2 == 0:
        via1(end_x, bottom)
        drop(last, end_x, bottom)
    else:
        side = end_x + RES_PITCH / 2
        box("Metal1", end_x - 0.23, top_y - 0.13, side + 0.15, top_y + 0.13)
        via1(side, top_y)
        drop(last, side, top_y)

# Draw the detector array, each resistor ending at the bottom next to the channel
heads = [x + RES_W / 2 + RES_PITCH * index for index in range(len(ARRAY))]
for head in heads:
    place("rhigh", {"w": um(RES_W), "l": um(ARRAY_L)}, head - RES_W / 2, 0)
bottom, top_y = -0.28, ARRAY_L + 0.28
for index, letter in enumerate(ARRAY):
    if letter == "-":
        for y in (bottom, top_y):
            via1(heads[index], y)
            drop("VSS", heads[index], y)
for letter, (name, first, last, jumper) in ARRAY_UNITS.items():
    units = [heads[index] for index, code in enumerate(ARRAY) if code == letter]
    sides = [top_y if (len(units) - unit) % 2 else bottom for unit in range(len(units) + 1)]
    for unit in range(len(units) - 1):
        a, b, y = units[unit], units[unit + 1], sides[unit + 1]
        if b - a <= RES_PITCH:
            box("Metal1", a - 0.23, y - 0.13, b + 0.23, y + 0.13)
        elif jumper == "metal2":
            via1(a, y)
            via1(b, y)
            box("Metal2", a, y - 0.15, b, y + 0.15)
        else:
            lane = y + LANE if y > 0 else y - LANE
            box("Metal1", a - 0.23, lane - 0.13, b + 0.23, lane + 0.13)
            box("Metal1", a - 0.23, y, a + 0.23, lane)
            box("Metal1", b - 0.23, y, b + 0.23, lane)
    via1(units[-1], bottom)
    drop(last, units[-1], bottom)
    via1(units[0], sides[0])
    if sides[0] == bottom:
        drop(first, units[0], bottom)
    else:
        side = units[0] - RES_PITCH / 2
        box("Metal2", side - 0.1, top_y - 0.15, units[0], top_y + 0.15)
        drop(first, side, top_y)
x = heads[-1] + RES_PITCH / 2

# Draw the PMOS stages, the stack PMOS in its own well, the NMOS stage and detector, and the shunt
x += GROUP_GAP
pmos = group([(d, d[4]) for d in FIRST_STAGE] + centroid(MIRROR), x, "ntap1", "VSTORE")
box("NWell", pmos.left, pmos.bottom, pmos.right, pmos.top)
well = well_slot(STACK_WELL, pmos.right + GROUP_GAP)
print(f"limiter: MID well {well.area():.1f} um2, {well.perimeter():.1f} um around")
nmos = group([(d, d[4]) for d in STACK + SECOND_STAGE + SWITCHES],
             well.right + GROUP_GAP, "ptap1", "VSS")
bypass = group([(d, d[4]) for d in BYPASS], nmos.right + GROUP_GAP, "ptap1", "VSS")
shunt = enclose(shunt_row(SHUNT, bypass.right + GROUP_GAP), "ptap1", "VSS")

# Draw the channel, one Metal3 track a net with Metal2 drops onto it
print(f"limiter: routing {len(drops)} nets")
y = min(block.bottom for block in (pmos, well, nmos, bypass, shunt)) - 1.0
tracks = {}
for net in sorted(drops, key=TRACKS.index):
    width = TRACK_W.get(net, 0.3)
    y -= width / 2
    tracks[net] = y
    xs = [p[0] for p in drops[net]]
    box("Metal3", min(xs) - 0.5, y - width / 2, max(xs) + 0.5, y + width / 2)
    for px, py, left, right, top_end in drops[net]:
        box("Metal2", px + left, y, px + right, top_end)
        columns = max(1, int((right - left + 0.02) / 0.41))
        drawing.via("Metal2", "Metal3", px + (left + right) / 2, y, columns)
    if net in PORTS and net not in SURGE:
        drawing.pin("Metal3", net, pya.DBox(min(xs) - 0.5, y - width / 2, min(xs) + 0.5, y + width / 2))
    y -= width / 2 + TRACK_PITCH - 0.3

# Widen the surge tracks under the shunt, VSTORE down to VSS and VSS below it, and pin them there
left, right = shunt.left - 0.5, shunt.right + 0.5
spans = {"VSTORE": (tracks["VSTORE"] + 1.0, tracks["VSS"] + 1.7), "VSS": (tracks["VSS"] + 1.0, tracks["VSS"] + 1.0 - SURGE_W)}
for net in SURGE:
    high, low = spans[net]
    assert high - low >= SURGE_W, f"{net} surge track is only {high - low:.1f} um wide"
    box("Metal3", left, low, right, high)
    drawing.pin("Metal3", net, pya.DBox(right - 1.0, low, right, high))

# Write the GDS
extent = drawing.write()
print(f"limiter: wrote build/gds/limiter.gds, {extent.width():.1f} um by {extent.height():.1f} um")
