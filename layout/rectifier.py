# OUTLIM rectifier layout

import math
import os
import pya

# Cross-coupled rows: PCell, finger w, l, fingers a device, source, tap, Metal2 drop width (um)
# Each row is one PCell with twice the fingers, so that both devices of the pair share its sources.
ROWS = [
    ("nmosHV", 20.0, 0.45, 4, "VSS", "ptap1", 0.56),
    ("pmosHV", 25.0, 0.4, 8, "VSTORE", "ntap1", 0.5),
]

# Pair devices: drain, gate
PAIR = {"A": ("LA", "LB"), "B": ("LB", "LA")}

# Gate bars below each row, poly end, contact and Metal1 bar (y, um)
BARS = {
    "inner": (-0.53, -0.46, -0.52, -0.24),
    "outer": (-1.25, -1.18, -1.24, -0.96),
}
BAR_VIA = {"inner": 0.7, "outer": 1.2}

# Channel, one Metal3 track a port from the top down, each ending in a stub at the bottom edge
# The stubs step to the right from track to track, so that every port reaches the bottom edge on Metal3.
# Tracks and stubs carry the whole coil current, 20 mA peak at a latch flip, so they are 10 um wide.
PORTS = ["LA", "LB", "VSTORE", "VSS"]
TRACK_W = 10.0
TRACK_GAP = 1.0
STUB_GAP = 2.0
PIN_H = 2.0

# Run the drops of both pair nets to the bottom of the lower pair track, so that each crosses the other's
# track and runs as far beside the source drops. Otherwise LB carries about 120 fF more than LA.
PAIR_TRACKS = ["LA", "LB"]

# Spacing (um)
RING_W = 1.0
RING_MARGIN = 1.2
GROUP_GAP = 3.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rectifier")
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


# Draw one cross-coupled row: sources and drains alternate, the drains in common-centroid order
def pair_row(row, x):
    pcell, finger_w, length, fingers, source, tap, drop_w = row
    assert fingers % 4 == 0, f"{pcell}: {fingers} fingers a device, the drain order needs a multiple of 4"
    half = "AB" * (fingers // 4)
    order = half + half[::-1]
    start = x + RING_W + RING_MARGIN + 1.5
    cell = place(pcell, {"w": um(finger_w * 2 * fingers), "l": um(length), "ng": str(2 * fingers)}, start, 0)

    # Strap every strip to Metal2 along its length
    strips = [b for b in shapes_of(cell, (8, 0)) if b.bottom >= 0]
    assert len(strips) == 2 * fingers + 1
    for index, strip in enumerate(strips):
        centre = start + strip.center().x
        net = source if index % 2 == 0 else PAIR[order[index // 2]][0]
        via1(centre, finger_w / 2, finger_w)
        drop(net, centre, finger_w / 2, drop_w, finger_w)

    # Contact each gate on the bar of its net, inner and outer swapped between the halves
    contacts = {}
    for finger, poly in enumerate(shapes_of(cell, (5, 0))):
        device = order[finger // 2]
        side = "left" if finger < fingers else "right"
        level = "inner" if (device == "A") == (side == "left") else "outer"
        poly_end, contact_y = BARS[level][:2]
        centre = start + poly.center().x
        box("GatPoly", start + poly.left, poly.bottom, start + poly.right, poly_end)
        box("Cont", centre - 0.08, contact_y, centre + 0.08, contact_y + 0.16)
        contacts.setdefault((side, level, PAIR[device][1]), []).append(centre)

    # Join each bar and take it to its track at the outer end of the row
    first, last = start + strips[0].center().x, start + strips[-1].center().x
    for (side, level, net), xs in contacts.items():
        bottom, top_y = BARS[level][2:]
        via_x = first - BAR_VIA[level] if side == "left" else last + BAR_VIA[level]
        box("Metal1", min(xs + [via_x]) - 0.15, bottom, max(xs + [via_x]) + 0.15, top_y)
        via1(via_x, (bottom + top_y) / 2)
        drop(net, via_x, (bottom + top_y) / 2)

    inner = pya.DBox(first - 1.5, BARS["outer"][2] - 0.1, last + 1.5, finger_w)
    box("ThickGateOx", inner.left - 0.6, inner.bottom - 0.6, inner.right + 0.6, inner.top + 0.6)
    return ring(inner, tap, source)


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


# Place the rows right of the port stubs, NMOS first
print("rectifier: drawing")
stair = len(PORTS) * (TRACK_W + STUB_GAP) - STUB_GAP
nmos = pair_row(ROWS[0], stair + GROUP_GAP)
pmos = pair_row(ROWS[1], nmos.right + GROUP_GAP)
box("NWell", pmos.left, pmos.bottom, pmos.right, pmos.top)

# Draw the channel with Metal2 drops and several vias onto each track
print(f"rectifier: routing {len(drops)} nets")
rows = int((TRACK_W + 0.12) / 0.41) - 1
right = max(x + width / 2 for net in drops for x, width, top_y in drops[net]) + 0.5
channel = min(nmos.bottom, pmos.bottom) - 1.0
tops = {net: channel - index * (TRACK_W + TRACK_GAP) for index, net in enumerate(PORTS)}
bottom = min(tops.values()) - TRACK_W
pair_end = min(tops[net] for net in PAIR_TRACKS) - TRACK_W
for index, net in enumerate(PORTS):
    left = index * (TRACK_W + STUB_GAP)
    y = tops[net]
    centre = y - TRACK_W / 2
    box("Metal3", left, y - TRACK_W, right, y)
    for x, width, top_y in drops[net]:
        end = pair_end if net in PAIR_TRACKS else centre
        box("Metal2", x - width / 2, end, x + width / 2, top_y)
        place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": rows}, x, centre)

    # Take the track down to the bottom edge and pin it there
    box("Metal3", left, bottom, left + TRACK_W, y)
    box("Metal3.pin", left, bottom, left + TRACK_W, bottom + PIN_H)
    top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, left + TRACK_W / 2, bottom + PIN_H / 2))
    print(f"rectifier: {net} pin from x = {left:.2f} to {left + TRACK_W:.2f} um at the bottom edge")

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/rectifier.gds")
extent = top.dbbox()
print(f"rectifier: wrote build/gds/rectifier.gds, {extent.width():.1f} um by {extent.height():.1f} um, box {extent}")
