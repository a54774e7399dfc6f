# OUTLIM pin diodes layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RING_MARGIN, RING_W, um  # noqa: E402

# Sizes as in cells/pin_diodes.spice: clamp NMOS total w, l, fingers; dantenna and dpantenna w, l (um)
CLAMP = (200.0, 0.6, 10)
N_DIODE = (20.0, 20.0)
P_DIODE = (30.0, 30.0)

# Groups from left to right: a clamp NMOS with its dantenna on the pin, or a pin's dpantenna
# The row is mirrored about the VSTORE clamp, so that LA and LB carry the same wiring.
GROUPS = [("well", "LB"), ("clamp", "LB"), ("clamp", "VSTORE"), ("clamp", "LA"), ("well", "LA")]

# Clamp fingers drawn one by one, so that two neighbouring strips of one net share a 1.4 um drop
# Each drop carries two fingers, 2 mA of a 10 mA surge, against 2 mA per um of Metal2.
# The drops at the ends of the row serve one finger, 1 mA, and reach further out.
FINGER_PITCH = 2.0
STRIP_PAD = 0.1
END_PAD = 0.4

# Diode contacts onto Metal2: a band of vias along the lower edge and a drop this wide (um)
BAND_H = 2.0
N_DROP_W = 18.0
P_DROP_W = 20.0

# Ring ties: Metal2 drops inside the lower corners of each ring, wider for the n-well that collects
# the dpantenna's current (um)
P_TIE_W = 1.8
N_TIE_W = 3.0

# Channel, one Metal3 track a net from the top down, each 6 um wide for 10 mA at 2 mA per um
TRACKS = ["LA", "LB", "VSTORE", "VSS"]
TRACK_W = 6.0
TRACK_GAP = 1.0
PIN_L = 2.0

# Spacing (um)
GROUP_GAP = 3.0
DIODE_GAP = 2.0

drawing = Drawing("pin_diodes")
box, place, shapes_of = drawing.box, drawing.place, drawing.shapes_of
drops = {}


def via1(x, y, height=0.0):
    drawing.via_column("Metal1", "Metal2", x, y, height)


# Note a Metal2 drop from left to right, down from top_y to the net's track
def drop(net, left, right, top_y):
    drops.setdefault(net, []).append((left, right, top_y))


# Draw a guard ring clear of the drops below it, with a tie of the given width inside each lower corner
def ring(inner, tap, net, tie_w):
    crossings = [(left, right) for spans in drops.values() for left, right, top_y in spans]
    frame = drawing.ring(inner, tap, crossings)
    y = frame.bottom + RING_W / 2
    drop(net, frame.left + 0.1, frame.left + 0.1 + tie_w, y)
    drop(net, frame.right - 0.1 - tie_w, frame.right - 0.1, y)
    return frame


# Contact a diode's Metal1 along its lower edge and drop it to the pin's track
# The kit's diode PCells need 0.05 um more Metal1 around their own for M1.c1.
def diode_contact(cell, x, pin, drop_w):
    metal = cell.dbbox(drawing.layers["Metal1"]).moved(pya.DVector(x, 0))
    box("Metal1", metal.left - 0.05, metal.bottom - 0.05, metal.right + 0.05, metal.top + 0.05)
    centre = metal.center().x
    band = pya.DBox(centre - drop_w / 2, metal.bottom, centre + drop_w / 2, metal.bottom + BAND_H)
    drawing.via_fill("Metal1", "Metal2", band)
    drop(pin, band.left, band.right, band.top)


# Draw a clamp NMOS finger by finger and its dantenna beside it, in a ptap ring on VSS
# Neighbouring fingers face each other with strips of the same net: pin, VSS, pin, ... from the left.
def clamp(pin, x):
    width, length, fingers = CLAMP
    finger_w = width / fingers
    start = x + RING_W + RING_MARGIN + 0.65
    strips = []
    for finger in range(fingers):
        left = start + finger * FINGER_PITCH
        cell = place("nmosHV", {"w": um(finger_w), "l": um(length), "ng": "1"}, left, 0)
        nets = ("VSS", pin) if finger % 2 == 0 else (pin, "VSS")
        for net, strip in zip(nets, [b for b in shapes_of(cell, "Metal1") if b.bottom >= 0]):
            centre = left + strip.center().x
            via1(centre, finger_w / 2, finger_w)
            strips.append((net, centre))

        # Contact the gate from below
        for poly in shapes_of(cell, "GatPoly"):
            box("GatPoly", left + poly.left, poly.bottom, left + poly.right, -0.53)
            box("Cont", left + poly.center().x - 0.08, -0.46, left + poly.center().x + 0.08, -0.30)
    right = left + cell.dbbox().right

    # Join each run of strips of one net on one drop, and tie the gate bar to every VSS drop
    box("Metal1", start - 0.65, -0.52, right - 0.27, -0.24)
    runs = []
    for net, centre in strips:
        if runs and runs[-1][0] == net:
            runs[-1][2] = centre
        else:
            runs.append([net, centre, centre])
    for index, (net, first, last) in enumerate(runs):
        low = first - 0.1 - (END_PAD if index == 0 else STRIP_PAD)
        high = last + 0.1 + (END_PAD if index == len(runs) - 1 else STRIP_PAD)
        drop(net, low, high, finger_w)
        if net == "VSS":
            drawing.via("Metal1", "Metal2", (first + last) / 2, -0.38)
    box("ThickGateOx", start - 1.25, -1.12, right + 0.6, finger_w + 0.6)

    # Place the dantenna clear of the thick oxide
    diode_x = right + 0.6 + DIODE_GAP
    diode = place("dantenna", {"w": um(N_DIODE[0]), "l": um(N_DIODE[1])}, diode_x, 0)
    diode_contact(diode, diode_x, pin, min(N_DROP_W, N_DIODE[0] - 0.4))
    inner = pya.DBox(start - 0.65, -0.52, diode_x + N_DIODE[0], max(finger_w, N_DIODE[1]))
    return ring(inner, "ptap1", "VSS", P_TIE_W)


# Draw a dpantenna in an ntap ring on VSTORE, its n-well in a ptap ring on VSS
def well(pin, x):
    start = x + 2 * (RING_W + RING_MARGIN) + 0.31
    diode = place("dpantenna", {"w": um(P_DIODE[0]), "l": um(P_DIODE[1])}, start, 0)
    diode_contact(diode, start, pin, min(P_DROP_W, P_DIODE[0] - 0.4))
    inner = pya.DBox(start - 0.31, -0.31, start + P_DIODE[0] + 0.31, P_DIODE[1] + 0.31)
    frame = ring(inner, "ntap1", "VSTORE", N_TIE_W)
    box("NWell", frame.left, frame.bottom, frame.right, frame.top)
    return ring(frame, "ptap1", "VSS", P_TIE_W)


# Draw the groups side by side
print("pin_diodes: drawing")
x = 0.0
frames = []
for kind, pin in GROUPS:
    frame = clamp(pin, x) if kind == "clamp" else well(pin, x)
    frames.append(frame)
    print(f"pin_diodes: {kind} on {pin}, {frame.width():.1f} um by {frame.height():.1f} um")
    x = frame.right + GROUP_GAP

# Draw the channel, each drop ending on its track in a via array
print(f"pin_diodes: routing {len(drops)} nets")
right = max(r for spans in drops.values() for left, r, top_y in spans) + 0.5
y = min(frame.bottom for frame in frames) - 1.0
for net in TRACKS:
    track = pya.DBox(0.0, y - TRACK_W, right, y)
    box("Metal3", track.left, track.bottom, track.right, track.top)
    for left, r, top_y in drops[net]:
        box("Metal2", left, track.bottom + 0.2, r, top_y)
        drawing.via_fill("Metal2", "Metal3", pya.DBox(left, track.bottom + 0.2, r, track.top - 0.2))
    drawing.pin("Metal3", net, pya.DBox(right - PIN_L, track.bottom, right, track.top))
    print(f"pin_diodes: {net} track from y = {track.bottom:.2f} to {track.top:.2f} um, {len(drops[net])} drops")
    y -= TRACK_W + TRACK_GAP

# Write the GDS
extent = drawing.write()
print(f"pin_diodes: wrote build/gds/pin_diodes.gds, {extent.width():.1f} um by {extent.height():.1f} um, box {extent}")
