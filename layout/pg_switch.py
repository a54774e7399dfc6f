# OUTLIM power-good switch layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RING_MARGIN, RING_W, um  # noqa: E402

# Switch: PCell, total w, l, fingers, drain, gate, source, Metal2 drop width (um)
SWITCH = ("pmosHV", 75.0, 0.5, 12, "VLOAD", "PGOODB", "VSTORE", 0.5)

# Channel, one Metal3 track a port from the top down, each ending in a stub at the bottom edge
# VSTORE and VLOAD carry the 100 uA load with a 1 mA margin at 1 mA per um.
PORTS = ["VSTORE", "VLOAD", "PGOODB", "VSS"]
TRACK_W = {"VSTORE": 1.0, "VLOAD": 1.0, "PGOODB": 0.5, "VSS": 1.0}
TRACK_GAP = 1.0
STUB_GAP = 2.0
PIN_H = 1.0

drawing = Drawing("pg_switch")
box, place, shapes_of = drawing.box, drawing.place, drawing.shapes_of
drops = {}


def via1(x, y, height=0.0):
    drawing.via_column("Metal1", "Metal2", x, y, height)


# Note a Metal2 drop from a terminal at (x, y) to the net's track
def drop(net, x, y, width=0.2, top_y=None):
    drops.setdefault(net, []).append((x, width, y if top_y is None else top_y))


# Draw a guard ring clear of the drops below it, and take its lower corners to the net's track
def ring(inner, tap, net):
    crossings = [(x - width / 2, x + width / 2) for points in drops.values() for x, width, top_y in points]
    frame = drawing.ring(inner, tap, crossings)
    for x in (frame.left + RING_W / 2, frame.right - RING_W / 2):
        drop(net, x, frame.bottom + RING_W / 2, RING_W - 0.2)
    return frame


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
        drawing.via("Metal2", "Metal3", x, centre, 1, rows)

    # Take the track down to the bottom edge and pin it there
    box("Metal3", left, bottom, left + track, y)
    drawing.pin("Metal3", net, pya.DBox(left, bottom, left + track, bottom + PIN_H))
    print(f"pg_switch: {net} pin from x = {left:.2f} to {left + track:.2f} um at the bottom edge")
    left += track + STUB_GAP
    y -= track + TRACK_GAP

# Write the GDS
extent = drawing.write()
print(f"pg_switch: wrote build/gds/pg_switch.gds, {extent.width():.1f} um by {extent.height():.1f} um, box {extent}")
