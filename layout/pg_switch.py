# OUTLIM power-good switch layout

import math
import os
import pya

# Switch: PCell, total w, l, fingers, drain, gate, source, Metal2 drop width (um)
SWITCH = ("pmosHV", 60.0, 0.4, 12, "VLOAD", "PGOODB", "VSTORE", 0.5)

# Channel, one Metal3 track a port from the top down, each ending in a stub at the bottom edge
# VSTORE and VLOAD carry the 100 uA load with a 1 mA margin at 1 mA per um.
PORTS = ["VSTORE", "VLOAD", "PGOODB", "VSS"]
TRACK_W = {"VSTORE": 1.0, "VLOAD": 1.0, "PGOODB": 0.5, "VSS": 1.0}
TRACK_GAP = 1.0
STUB_GAP = 2.0
PIN_H = 1.0

# Spacing (um)
RING_W = 1.0
RING_MARGIN = 1.2

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pg_switch")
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


# Note a Metal2 drop from a terminal at (x, y) to the net's track
def drop(net, x, y, width=0.2, top_y=None):
    drops.setdefault(net, []).append((x, width, y if top_y is None else top_y))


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


# Place the switch right of the port stubs, its strips strapped to Metal2 along their length
print("pg_switch: drawing")
pcell, width, length, fingers, drain, gate, source, drop_w = SWITCH
finger_w = width / fingers
stair = sum(TRACK_W.values()) + STUB_GAP * (len(PORTS) - 1)
start = stair + 2 * (RING_W + RING_MARGIN) + 1.0
cell = place(pcell, {"w": um(width), "l": um(length), "ng": str(fingers)}, start, 0)
strips = [b for b in shapes_of(cell, (8, 0)) if b.bottom >= 0]
for index, strip in enumerate(strips):
    centre = start + strip.center().x
    via1(centre, finger_w / 2, finger_w)
    drop(source if index % 2 == 0 else drain, centre, finger_w / 2, drop_w, finger_w)

# Contact the gates from below and join them on one Metal1 bar
first, last = start + strips[0].center().x, start + strips[-1].center().x
for poly in shapes_of(cell, (5, 0)):
    centre = start + poly.center().x
    box("GatPoly", start + poly.left, poly.bottom, start + poly.right, -0.53)
    box("Cont", centre - 0.08, -0.46, centre + 0.08, -0.30)
box("Metal1", first - 0.85, -0.52, last, -0.24)
via1(first - 0.7, -0.38)
drop(gate, first - 0.7, -0.38)

# Put the switch in an n-well with an ntap ring, and the well in a ptap ring
inner = pya.DBox(first - 1.0, -0.6, last + 1.0, finger_w)
box("ThickGateOx", inner.left - 0.6, inner.bottom - 0.6, inner.right + 0.6, inner.top + 0.6)
well = ring(inner, "ntap1", source)
box("NWell", well.left, well.bottom, well.right, well.top)
substrate = ring(well, "ptap1", "VSS")

# Draw the channel with Metal2 drops and vias onto each track
print(f"pg_switch: routing {len(drops)} nets")
right = max(x + width / 2 for net in drops for x, width, top_y in drops[net]) + 0.5
y = substrate.bottom - 1.0
bottom = y - sum(TRACK_W.values()) - TRACK_GAP * (len(PORTS) - 1)
left = 0.0
for net in PORTS:
    track = TRACK_W[net]
    centre = y - track / 2
    rows = int((track + 0.12) / 0.41)
    box("Metal3", left, y - track, right, y)
    for x, width, top_y in drops[net]:
        box("Metal2", x - width / 2, centre, x + width / 2, top_y)
        place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": rows}, x, centre)

    # Take the track down to the bottom edge and pin it there
    box("Metal3", left, bottom, left + track, y)
    box("Metal3.pin", left, bottom, left + track, bottom + PIN_H)
    top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, left + track / 2, bottom + PIN_H / 2))
    print(f"pg_switch: {net} pin from x = {left:.2f} to {left + track:.2f} um at the bottom edge")
    left += track + STUB_GAP
    y -= track + TRACK_GAP

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/pg_switch.gds")
extent = top.dbbox()
print(f"pg_switch: wrote build/gds/pg_switch.gds, {extent.width():.1f} um by {extent.height():.1f} um, box {extent}")
