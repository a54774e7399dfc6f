# OUTLIM power-good divider layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RING_MARGIN, RING_W, cuts_along, um  # noqa: E402

# Resistor array: 31 equal rhigh units between VSS dummies, mirrored about the centre unit
# U is the upper leg (14), L the lower leg (12) and H the hysteresis section (5).
HALF = "ULULUHLULULUHLU"
ARRAY = "-" + HALF + "H" + HALF[::-1] + "-"
UNIT_W = 0.5
UNIT_L = 250.0
PITCH = 2.0
HEAD = 0.28

# Series chain: leg, direction along the array, net where the leg ends
# The chain starts on VSTORE at the bottom of its first unit, and its VSS end joins the nearer dummy.
CHAIN = [("U", 1, "TAP"), ("L", -1, "HYS"), ("H", 1, "VSS")]
START = "VSTORE"

# Jumpers that skip units run on Metal2 lanes beyond the heads, one lane per overlap
LANE_PITCH = 0.8

# Transistor: name, PCell, w, l, drain, gate, source (um)
SWITCH = ("mh", "nmosHV", 1.33, 0.6, "HYS", "PGOODB", "VSS")

# Routing channel, one Metal3 track a net from the top down
# The port tracks lie below HYS and VSS, so that their stubs reach the bottom edge without crossing them.
TRACKS = ["HYS", "VSS", "VSTORE", "TAP", "PGOODB"]
TRACK_W = 0.3
TRACK_PITCH = 1.0
PORTS = ["VSTORE", "TAP", "PGOODB", "VSS"]
STUB_W = 0.4
STUB_L = 2.0

# Spacing (um)
GROUP_GAP = 3.0

drawing = Drawing("pg_divider")
box, place, shapes_of = drawing.box, drawing.place, drawing.shapes_of
drops = {}


def via1(x, y):
    drawing.via("Metal1", "Metal2", x, y)


# Note a Metal2 drop from (x, y) down to the net's track
def drop(net, x, y, width=0.2):
    drops.setdefault(net, []).append((x, y, width))


# Contact the gate from below with a Metal1 bar
def gate_bar(cell, x, gate):
    poly = shapes_of(cell, (5, 0))[0]
    box("GatPoly", x + poly.left, poly.bottom, x + poly.right, -0.53)
    box("Cont", x + poly.center().x - 0.08, -0.46, x + poly.center().x + 0.08, -0.30)
    box("Metal1", x - 0.65, -0.52, x + poly.right, -0.24)
    via1(x - 0.5, -0.38)
    drop(gate, x - 0.5, -0.38)


# Draw one NMOS under thick oxide in a ptap ring tied to VSS
def switch(device, x):
    name, pcell, width, length, drain, gate, source = device
    start = x + RING_W + RING_MARGIN + 0.65
    cell = place(pcell, {"w": um(width), "l": um(length), "ng": "1"}, start, 0)
    strips = [b for b in shapes_of(cell, (8, 0)) if b.bottom >= 0]
    for net, strip in zip((drain, source), strips):
        centre = start + strip.center().x
        box("Metal1", centre - 0.145, 0, centre + 0.145, width)
        via1(centre, width / 2)
        drop(net, centre, width / 2)
    gate_bar(cell, start, gate)
    inner = pya.DBox(start - 0.65, -0.52, start + cell.dbbox().right, width)
    box("ThickGateOx", inner.left - 0.6, inner.bottom - 0.6, inner.right + 0.6, inner.top + 0.6)

    # Draw the ring clear of the drops below it, tied to VSS at its lower left corner
    crossings = [(x - wide / 2, x + wide / 2) for points in drops.values() for x, y, wide in points]
    frame = drawing.ring(inner, "ptap1", crossings)
    drop("VSS", frame.left + RING_W / 2, frame.bottom + RING_W / 2, RING_W - 0.2)
    return frame


# Order the units of the series chain
chain, ends = [], {}
for letter, direction, net in CHAIN:
    chain += [index for index, code in enumerate(ARRAY) if code == letter][::direction]
    ends[len(chain) - 1] = net
assert sorted(chain) == [index for index, code in enumerate(ARRAY) if code != "-"]
centres = {letter: sum(i for i, code in enumerate(ARRAY) if code == letter) / ARRAY.count(letter) for letter in "ULH"}
print("pg_divider: centroids at unit " + ", ".join(f"{letter} {centre:.2f}" for letter, centre in centres.items()))

# Join the units head to tail, alternating ends, the chain entering its first unit at the bottom
links = []
dummies = [index for index, code in enumerate(ARRAY) if code == "-"]
for position, unit in enumerate(chain):
    side = "top" if position % 2 == 0 else "bottom"
    if position + 1 < len(chain):
        links.append((unit, chain[position + 1], side, ends.get(position)))
    else:
        links.append((unit, min(dummies, key=lambda d: abs(d - unit)), side, ends[position]))

# Give every jumper that skips units a lane of its own side, sharing lanes where they do not overlap
lanes = {"top": [], "bottom": []}
jumpers = []
for a, b, side, net in sorted(links, key=lambda link: min(link[:2])):
    left, right = sorted((a, b))
    if right - left == 1:
        continue
    free = [k for k, last in enumerate(lanes[side]) if last < left]
    lane = free[0] if free else len(lanes[side])
    lanes[side][lane:lane + 1] = [right]
    jumpers.append((left, right, side, lane))


def head_x(index):
    return index * PITCH + UNIT_W / 2


def level(side, lane):
    return UNIT_L + HEAD + (lane + 1) * LANE_PITCH if side == "top" else -HEAD - (lane + 1) * LANE_PITCH


# Draw the array and tie the dummies to VSS at both ends
print(f"pg_divider: drawing {len(ARRAY)} units, {len(lanes['top'])} top and {len(lanes['bottom'])} bottom lanes")
for index in range(len(ARRAY)):
    place("rhigh", {"w": um(UNIT_W), "l": um(UNIT_L)}, index * PITCH, 0)
for index in dummies:
    via1(head_x(index), -HEAD)
    via1(head_x(index), UNIT_L + HEAD)
    drop("VSS", head_x(index), UNIT_L + HEAD)

# Collect the levels every head reaches: its lanes, and below the bottom lanes for a drop
reach = {}
for left, right, side, lane in jumpers:
    for index in (left, right):
        reach.setdefault((index, side), []).append(level(side, lane))
exits = [(chain[0], "bottom", START)]
exits += [(b, side, net) for a, b, side, net in links if net in TRACKS and b not in dummies]
floor = level("bottom", len(lanes["bottom"]))
for index, side, net in exits:
    assert side == "bottom", f"{net} leaves the array at the top"
    reach.setdefault((index, side), []).append(floor)
    drop(net, head_x(index), floor)

# Draw Metal1 stubs from the heads with a via at every level, and the Metal2 lanes between them
for (index, side), levels in reach.items():
    head = UNIT_L + HEAD if side == "top" else -HEAD
    far = max(levels) if side == "top" else min(levels)
    box("Metal1", head_x(index) - 0.15, head, head_x(index) + 0.15, far)
    for y in levels:
        via1(head_x(index), y)
for left, right, side, lane in jumpers:
    y = level(side, lane)
    box("Metal2", head_x(left), y - 0.15, head_x(right), y + 0.15)

# Join neighbours on Metal1 across their heads
for a, b, side, net in links:
    if abs(a - b) == 1:
        y = UNIT_L + HEAD if side == "top" else -HEAD
        box("Metal1", head_x(min(a, b)) - 0.23, y - 0.13, head_x(max(a, b)) + 0.23, y + 0.13)

# Draw the switch to the right of the array
guard = switch(SWITCH, len(ARRAY) * PITCH + GROUP_GAP)

# Draw the channel, one Metal3 track a net with Metal2 drops onto it
print(f"pg_divider: routing {len(drops)} nets")
y = min(floor, guard.bottom) - 1.0
spans, tracks = {}, {}
for net in sorted(drops, key=TRACKS.index):
    y -= TRACK_W / 2
    tracks[net] = y
    xs = [p[0] for p in drops[net]]
    spans[net] = [min(xs) - 0.5, max(xs) + 0.5]
    for px, py, wide in drops[net]:
        box("Metal2", px - wide / 2, y, px + wide / 2, py)
        drawing.via("Metal2", "Metal3", px, y, cuts_along(wide))
    y -= TRACK_W / 2 + TRACK_PITCH - TRACK_W

# Bring each port down to the bottom edge on a stub at the right end of its track
bottom = y - STUB_L
stubs = {net: spans[net][1] - STUB_W / 2 for net in PORTS}
spans["VSS"][1] = max(spans["VSS"][1], max(spans.values(), key=lambda s: s[1])[1] + STUB_W + 1.0)
stubs["VSS"] = spans["VSS"][1] - STUB_W / 2
for net in PORTS:
    x = stubs[net]
    below = [n for n in tracks if tracks[n] < tracks[net] and spans[n][0] - 0.5 < x < spans[n][1] + 0.5]
    assert not below, f"{net} stub crosses {below}"
    box("Metal3", x - STUB_W / 2, tracks[net], x + STUB_W / 2, bottom)
    drawing.pin("Metal3", net, pya.DBox(x - STUB_W / 2, bottom, x + STUB_W / 2, bottom + 1.0))
assert sorted(PORTS, key=stubs.get) == PORTS
for net, (left, right) in spans.items():
    box("Metal3", left, tracks[net] - TRACK_W / 2, right, tracks[net] + TRACK_W / 2)

# Write the GDS
bounds = drawing.write()
for net in PORTS:
    print(f"pg_divider: {net} at x {stubs[net] - STUB_W / 2:.3f} to {stubs[net] + STUB_W / 2:.3f} on the bottom edge")
print(f"pg_divider: wrote build/gds/pg_divider.gds, {bounds.width():.1f} um by {bounds.height():.1f} um, box {bounds}")
