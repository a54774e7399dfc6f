# OUTLIM rectifier layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RING_MARGIN, RING_W, tap_length, um  # noqa: E402

# Cross-coupled rows: PCell, finger w, l, fingers a device, source, finger pitch (um)
# Each finger is its own PCell, and neighbouring fingers face each other with strips of one net that share
# a drop: the drains of two fingers of one device, or the sources of an A and a B finger. At 10 mA into the
# rail a device carries 5 mA on average, so a shared NMOS drop carries 2.5 mA and a PMOS drop 1.25 mA,
# and the pitch leaves room for 1.63 um and 1.08 um of Metal2 at 2 mA per um.
ROWS = [
    ("nmosHV", 27.0, 0.6, 4, "VSS", 2.05),
    ("pmosHV", 31.25, 0.5, 8, "VSTORE", 1.4),
]

# Metal2 of a drop past the outer edges of its strips, further out at the ends of a row where a drop
# serves one finger, and the least space between two drops (um)
STRIP_PAD = 0.2
END_PAD = 0.4
DROP_SPACE = 0.21

# Guard rings of each row against latch-up, inner first: a ring of the row's own tap on its source, then
# the opposite tap on the other rail; the PMOS well ends at its inner ring
GUARDS = {
    "nmosHV": [("ptap1", "VSS"), ("ntap1", "VSTORE")],
    "pmosHV": [("ntap1", "VSTORE"), ("ptap1", "VSS")],
}

# Pair devices: drain, gate
PAIR = {"A": ("LA", "LB"), "B": ("LB", "LA")}

# Gate bars below each row, poly end, contact and Metal1 bar (y, um)
BARS = {
    "inner": (-0.53, -0.46, -0.52, -0.24),
    "outer": (-1.25, -1.18, -1.24, -0.96),
}
BAR_VIA = {"inner": 0.9, "outer": 1.4}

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
GROUP_GAP = 3.0
COLLECTOR_GAP = 1.0

drawing = Drawing("rectifier")
box, place, shapes_of = drawing.box, drawing.place, drawing.shapes_of
drops = {}


def via1(x, y, height=0.0):
    drawing.via_column("Metal1", "Metal2", x, y, height)


# Note a Metal2 drop from a terminal at (x, y) to the net's track
def drop(net, x, y, width=0.2, top_y=None):
    drops.setdefault(net, []).append((x, width, y if top_y is None else top_y))


# Draw one cross-coupled row finger by finger, the drains in common-centroid order
def pair_row(row, x):
    pcell, finger_w, length, fingers, source, pitch = row
    assert fingers % 4 == 0, f"{pcell}: {fingers} fingers a device, the drain order needs a multiple of 4"
    half = "AB" * (fingers // 4)
    devices = [device for device in half + half[::-1] for _ in range(2)]
    start = x + RING_W + RING_MARGIN + 1.5

    # Place the fingers and strap every strip to Metal2 along its length
    strips, polys = [], []
    for finger, device in enumerate(devices):
        left = start + finger * pitch
        cell = place(pcell, {"w": um(finger_w), "l": um(length), "ng": "1"}, left, 0)
        drain = PAIR[device][0]
        nets = (source, drain) if finger % 2 == 0 else (drain, source)
        for net, strip in zip(nets, [b for b in shapes_of(cell, "Metal1") if b.bottom >= 0]):
            via1(left + strip.center().x, finger_w / 2, finger_w)
            strips.append((net, left + strip.left, left + strip.right))
        polys += [(device, poly.moved(pya.DVector(left, 0))) for poly in shapes_of(cell, "GatPoly")]

    # Drop each run of neighbouring strips of one net on one Metal2 drop
    runs = []
    for net, low, high in strips:
        if runs and runs[-1][0] == net:
            runs[-1][2] = high
        else:
            runs.append([net, low, high])
    spans = []
    for index, (net, low, high) in enumerate(runs):
        low -= END_PAD if index == 0 else STRIP_PAD
        high += END_PAD if index == len(runs) - 1 else STRIP_PAD
        drop(net, (low + high) / 2, finger_w / 2, high - low, finger_w)
        spans.append((low, high))
    gaps = [b[0] - a[1] for a, b in zip(spans, spans[1:])]
    widths = [high - low for low, high in spans]
    assert min(gaps) >= DROP_SPACE, f"{pcell}: drops only {min(gaps):.3f} um apart"
    print(f"rectifier: {pcell} row of {len(devices)} fingers, shared drops {min(widths[1:-1]):.2f} um wide, "
          f"end drops {min(widths[0], widths[-1]):.2f} um")

    # Contact each gate on the bar of its net, inner and outer swapped between the halves
    contacts = {}
    for finger, (device, poly) in enumerate(polys):
        side = "left" if finger < fingers else "right"
        level = "inner" if (device == "A") == (side == "left") else "outer"
        poly_end, contact_y = BARS[level][:2]
        centre = poly.center().x
        box("GatPoly", poly.left, poly.bottom, poly.right, poly_end)
        box("Cont", centre - 0.08, contact_y, centre + 0.08, contact_y + 0.16)
        contacts.setdefault((side, level, PAIR[device][1]), []).append(centre)

    # Join each bar and take it to its track at the outer end of the row
    first, last = (strips[0][1] + strips[0][2]) / 2, (strips[-1][1] + strips[-1][2]) / 2
    for (side, level, net), xs in contacts.items():
        bottom, top_y = BARS[level][2:]
        via_x = first - BAR_VIA[level] if side == "left" else last + BAR_VIA[level]
        box("Metal1", min(xs + [via_x]) - 0.15, bottom, max(xs + [via_x]) + 0.15, top_y)
        via1(via_x, (bottom + top_y) / 2)
        drop(net, via_x, (bottom + top_y) / 2)

    inner = pya.DBox(first - 1.8, BARS["outer"][2] - 0.1, last + 1.8, finger_w)
    box("ThickGateOx", inner.left - 0.6, inner.bottom - 0.6, inner.right + 0.6, inner.top + 0.6)
    for index, (tap, net) in enumerate(GUARDS[pcell]):
        inner = ring(inner, tap, net)
        if index == 0 and tap == "ntap1":
            box("NWell", inner.left, inner.bottom, inner.right, inner.top)
    return inner


# Draw a guard ring clear of the drops below it, and take its lower corners to the net's track
def ring(inner, tap, net):
    crossings = [(x - width / 2, x + width / 2) for points in drops.values() for x, width, top_y in points]
    frame = drawing.ring(inner, tap, crossings)
    for x in (frame.left + RING_W / 2, frame.right - RING_W / 2):
        drop(net, x, frame.bottom + RING_W / 2, RING_W - 0.2)
    return frame


# Place the rows right of the port stubs, NMOS first
print("rectifier: drawing")
stair = len(PORTS) * (TRACK_W + STUB_GAP) - STUB_GAP
nmos = pair_row(ROWS[0], stair + GROUP_GAP)
pmos = pair_row(ROWS[1], nmos.right + GROUP_GAP)

# Draw the channel with Metal2 drops and several vias onto each track
print(f"rectifier: routing {len(drops)} nets")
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
        drawing.via_fill("Metal2", "Metal3", pya.DBox(x - width / 2, y - TRACK_W + 0.5, x + width / 2, y - 0.5))

    # Take the track down to the bottom edge and pin it there
    box("Metal3", left, bottom, left + TRACK_W, y)
    drawing.pin("Metal3", net, pya.DBox(left, bottom, left + TRACK_W, bottom + PIN_H))
    print(f"rectifier: {net} pin from x = {left:.2f} to {left + TRACK_W:.2f} um at the bottom edge")

# Collect what the rows inject towards the limiter in an n-well strip on VSTORE across the stubs,
# tied up to the VSTORE stub
strip_y = bottom + PIN_H + COLLECTOR_GAP
collector = place("ntap1", {"w": um(tap_length(right)), "l": um(RING_W)}, 0.0, strip_y)
metal = collector.dbbox(drawing.layers["Metal1"])
stub = PORTS.index("VSTORE") * (TRACK_W + STUB_GAP)
cuts = drawing.via_fill("Metal1", "Metal3", pya.DBox(stub + 0.5, strip_y + metal.bottom,
                                                     stub + TRACK_W - 0.5, strip_y + metal.top))
print(f"rectifier: n-well collector {tap_length(right):.1f} um long, {cuts} cuts onto the VSTORE stub")

# Write the GDS
extent = drawing.write()
print(f"rectifier: wrote build/gds/rectifier.gds, {extent.width():.1f} um by {extent.height():.1f} um, box {extent}")
