# OUTLIM top cell layout

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# Leaf spacing, the bridge from the limiter's surge tracks to the rectifier's rail pins, pin stubs (um)
GAP = 5.0
BRIDGE = 4.0
BRIDGE_MIN = 8.0
STUB = 2.0

# Power-good channel between the rectifier and the comparator, one vertical track a slot
# Signal tracks alternate with VSS tracks, so that VREF, IBIAS and PGOOD never run beside each other or PGOODB.
CHANNEL = ["VSS_D", "PGOODB", "VSS_TAP", "VREF", "VSS_VREF", "IBIAS", "VSS_IBIAS", "PGOOD", "VSS_C",
           "PGOODB_C", "VSTORE"]
PITCH = 3.0
TRACK_W = 1.0

# Coil straps over the rectifier, from its left edge (um), 10 um wide for 20 mA at 2 mA per um
COIL = {"LB": (3.0, 13.0), "LA": (15.0, 25.0)}

# Switch feeds beside the rectifier, from its right edge (um)
FEEDS = {"VSTORE": 3.5, "VLOAD": 6.5}

# GATE run above the limiter's bottom edge, column width (um)
GATE_RUN = 4.0
COLUMN_W = 0.6

# Rail vias clear of the GATE column and inside the surge tracks (um)
RAIL_CLEAR = 1.0
RAIL_INSET = 0.3

# Typical Metal3 to Metal5 sheet resistance (ohm) and Via3 or Via4 resistance (ohm a cut), from the kit's
# libs.tech/parasitics/itf/sg13g2_typ.itf, for the printed rail figures
SHEET_OHM = 0.088
VIA_OHM = 9.0

# Via arrays of the pin diodes' feeds stay this far inside the tracks and columns they join,
# and the VSS straps up to the shunt's surge track (um)
FEED_INSET = 0.5
STRAP_W = 10.0
STRAP_GAP = 2.0

PORT_H = 1.0
LEAVES = ["limiter", "rectifier", "pg_divider", "pg_comparator", "pg_switch", "pin_diodes"]

drawing = Drawing("outlim")
layout, top, box = drawing.layout, drawing.top, drawing.box
vias, port = drawing.via_fill, drawing.pin


def hwire(layer, x0, x1, y, width=TRACK_W):
    return box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=TRACK_W):
    return box(layer, x - width / 2, y0, x + width / 2, y1)


def via(bottom, upper, x, y, size=TRACK_W):
    return vias(bottom, upper, pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


# Copy a leaf's GDS into this layout, so that PCell variants of different leaves never share a name
def load(name):
    source = pya.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


# Find a leaf's labelled Metal3 pins
def pins(cell):
    texts = cell.shapes(drawing.layers["Metal3.text"]).each()
    labels = [(text.text_string, text.dtext.position()) for text in texts]
    found = {}
    for shape in cell.shapes(drawing.layers["Metal3.pin"]).each():
        pin = shape.dbbox()
        names = [name for name, point in labels if pin.contains(point)]
        assert len(names) == 1, f"{cell.name}: pin {pin} has labels {names}"
        found[names[0]] = pin
    return found


# Place a leaf turned by an orientation with its frame's lower left corner at (x, y), and return its pins
def place(name, orientation, x, y):
    cell = cells[name]
    turned = cell.dbbox().transformed(orientation)
    trans = pya.DTrans(pya.DVector(x - turned.left, y - turned.bottom)) * orientation
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    frames[name] = cell.dbbox().transformed(trans)
    turns[name] = trans
    return {net: pin.transformed(trans) for net, pin in pins(cell).items()}


# Find the span along a leaf's lower edge of the Metal3 that holds each of its pins
def lower_ends(name, found):
    dbu = layout.dbu
    frame = frames[name]
    metal = pya.Region(cells[name].begin_shapes_rec(drawing.layers["Metal3"])).merged()
    metal.transform(pya.DCplxTrans(turns[name]).to_itrans(dbu))
    edge = pya.Region(pya.DBox(frame.left, frame.bottom, frame.right, frame.bottom + 1.0).to_itype(dbu))
    ends = {}
    for net, pin in found.items():
        piece = metal.interacting(pya.Region(pin.to_itype(dbu))) & edge
        if not piece.is_empty():
            ends[net] = piece.bbox().to_dtype(dbu)
    return ends


# Check that a leaf's pins sit on one edge in the order given, from the bottom up
def on_edge(name, found, side, order):
    frame = frames[name]
    for net, pin in found.items():
        edge = pin.right if side == "right" else pin.left
        assert abs(edge - (frame.right if side == "right" else frame.left)) < 0.01, f"{name}: {net} is off the {side} edge"
    heights = [found[net].center().y for net in order]
    assert heights == sorted(heights), f"{name}: pins are not in the order {order}"


print("outlim: reading leaves")
cells = {name: load(name) for name in LEAVES}
frames, turns = {}, {}
leaf_area = sum(cells[name].dbbox().area() for name in LEAVES)

# Find the limiter's surge tracks, the Metal3 boxes under its VSTORE and VSS pins
limiter_pins = pins(cells["limiter"])
surge = {}
for net in ["VSTORE", "VSS"]:
    pin = limiter_pins[net]
    boxes = [shape.dbbox() for shape in cells["limiter"].shapes(drawing.layers["Metal3"]).each()
             if shape.dbbox().contains(pin.center())]
    surge[net] = max(boxes, key=lambda b: b.area())
    assert surge[net].height() >= 10.0, f"limiter: {net} surge track is only {surge[net].height():.1f} um wide"

# Place the pin diodes along the bottom edge, mirrored so that their tracks face the row above
print("outlim: placing leaves")
diodes = place("pin_diodes", pya.DTrans.M0, 0.0, 0.0)
base = frames["pin_diodes"].top + GAP

# Place the rectifier turned so that its pins face the shunt, its VSS pin level with the limiter's
rect_turn = pya.DTrans.R270
rect_frame = cells["rectifier"].dbbox().transformed(rect_turn)
rect_vss = pins(cells["rectifier"])["VSS"].transformed(rect_turn)
lim_frame = cells["limiter"].dbbox()
lift = (rect_vss.bottom - rect_frame.bottom) - (surge["VSS"].bottom - lim_frame.bottom)
lim_y = base + max(0.0, lift)
lim = place("limiter", pya.DTrans.R0, 0.0, lim_y)
for net in surge:
    surge[net] = surge[net].moved(pya.DVector(-lim_frame.left, lim_y - lim_frame.bottom))
rect = place("rectifier", rect_turn, frames["limiter"].right + BRIDGE, lim_y - lift)
on_edge("rectifier", rect, "left", ["VSS", "VSTORE", "LB", "LA"])
assert abs(rect["VSS"].bottom - surge["VSS"].bottom) < 0.01

# Bridge each rectifier rail pin only where it faces its surge track, because the limiter's channel sets
# the VSTORE track's height and a bridge above it would reach the GATE track
bridges = {}
for net in surge:
    low = max(surge[net].bottom, rect[net].bottom)
    high = min(surge[net].top, rect[net].top)
    assert high - low >= BRIDGE_MIN, f"rectifier: {net} pin faces only {high - low:.1f} um of the limiter's surge track"
    bridges[net] = (low, high)
row_top = max(frames["limiter"].top, frames["rectifier"].top)

# Place the divider over the bottom row, its pins on the right end facing the channel
div_turn = pya.DTrans.M135
div_width = cells["pg_divider"].dbbox().transformed(div_turn).width()
x0 = max(frames["rectifier"].right + FEEDS["VLOAD"] + PITCH, div_width + STUB)
div = place("pg_divider", div_turn, x0 - STUB - div_width, row_top + GAP)
on_edge("pg_divider", div, "right", ["VSS", "PGOODB", "TAP", "VSTORE"])
track = {name: x0 + index * PITCH for index, name in enumerate(CHANNEL)}

# Place the comparator right of the channel with its TAP pin level with the divider's
cmp_turn = pya.DTrans.R270
cmp_frame = cells["pg_comparator"].dbbox().transformed(cmp_turn)
cmp_tap = pins(cells["pg_comparator"])["TAP"].transformed(cmp_turn)
cmp_x = track["VSTORE"] + STUB
cmp_y = div["TAP"].center().y - (cmp_tap.center().y - cmp_frame.bottom)
cmp = place("pg_comparator", cmp_turn, cmp_x, cmp_y)
on_edge("pg_comparator", cmp, "left", ["VSS", "PGOODB", "PGOOD", "IBIAS", "VREF", "TAP", "VSTORE"])
assert frames["pg_comparator"].bottom >= 0.0, "pg_comparator: below the cell"

# Place the switch over the rectifier, its pins on the right edge
sw_width = cells["pg_switch"].dbbox().transformed(pya.DTrans.R90).width()
sw_x = frames["rectifier"].right + FEEDS["VSTORE"] - STUB - sw_width
sw = place("pg_switch", pya.DTrans.R90, sw_x, frames["rectifier"].top + GAP)
on_edge("pg_switch", sw, "right", ["VSTORE", "VLOAD", "PGOODB", "VSS"])
assert frames["pg_switch"].top + GAP <= frames["pg_divider"].bottom, "pg_switch: no room under the divider"
for name in LEAVES:
    frame = frames[name]
    print(f"outlim: {name} at ({frame.left:.1f}, {frame.bottom:.1f}), {frame.width():.1f} um by {frame.height():.1f} um")

# Join DRIVE and GATE below the limiter's channel: Metal4 columns, one Metal5 run
print("outlim: routing")
run_y = frames["limiter"].bottom + GATE_RUN
columns = {}
for net in ["GATE", "DRIVE"]:
    pin = lim[net]
    x = pin.center().x
    box("Metal3", x - COLUMN_W / 2, pin.bottom, x + COLUMN_W / 2, pin.top)
    vias("Metal3", "Metal4", pya.DBox(x - COLUMN_W / 2, pin.bottom, x + COLUMN_W / 2, pin.top))
    columns[net] = vwire("Metal4", x, run_y - COLUMN_W / 2, pin.top, COLUMN_W)
    via("Metal4", "Metal5", x, run_y, COLUMN_W)
hwire("Metal5", columns["DRIVE"].left, columns["GATE"].right, run_y, COLUMN_W)

# Take the trim inputs straight down to the bottom edge on Metal4
for net in ["TRIM1", "TRIM0"]:
    pin = lim[net]
    x = pin.center().x
    for other in columns.values():
        assert abs(other.center().x - x) > 2.0, f"limiter: {net} column runs into a GATE column"
    box("Metal3", x - COLUMN_W / 2, pin.bottom, x + COLUMN_W / 2, pin.top)
    vias("Metal3", "Metal4", pya.DBox(x - COLUMN_W / 2, pin.bottom, x + COLUMN_W / 2, pin.top))
    vwire("Metal4", x, 0.0, pin.top, COLUMN_W)
    port("Metal4", net, pya.DBox(x - COLUMN_W / 2, 0.0, x + COLUMN_W / 2, PORT_H))

# Pin the rails on Metal5 right over the surge tracks, with vias across their whole width
# The Metal4 rails run on from there over the rectifier to the switch and the channel.
rail_left = columns["GATE"].right + RAIL_CLEAR
rail_end = {"VSS": track["VSS_C"] + 1.0, "VSTORE": track["VSTORE"] + TRACK_W / 2}
rails = {}
for net, band in surge.items():
    area = pya.DBox(rail_left, band.bottom + RAIL_INSET, band.right - RAIL_INSET, band.top - RAIL_INSET)
    assert area.width() >= 10.0, f"limiter: only {area.width():.1f} um of {net} surge track beside the GATE column"
    cuts = vias("Metal3", "Metal5", area)
    box("Metal5", area.left, area.bottom, area.right, area.top)
    port("Metal5", net, area)
    rails[net] = box("Metal4", area.left, area.bottom, rail_end[net], area.top)
    low, high = bridges[net]
    box("Metal3", band.right - 1.0, low, rect[net].left + 1.0, high)
    stack = 2 * VIA_OHM / cuts
    bridge = SHEET_OHM * BRIDGE / (high - low)
    print(f"outlim: {net} pin over the shunt, {area.width():.1f} um by {area.height():.1f} um, {cuts} cuts a via layer, "
          f"{stack * 1e3:.0f} mohm to the surge track, {bridge * 1e3:.0f} mohm on to the rectifier")

# Run the coil straps down over the rectifier on Metal5 to the bottom edge
for net, (start, end) in COIL.items():
    pin = rect[net]
    vias("Metal3", "Metal5", pin.enlarged(-0.1, -0.1))
    left, right = pin.left + start, pin.left + end
    box("Metal5", pin.left, pin.bottom, right, pin.top)
    box("Metal5", left, 0.0, right, pin.top)
    port("Metal5", net, pya.DBox(left, 0.0, right, PORT_H))

# Feed the pin diodes: LA and LB from the coil straps that cross their tracks, VSTORE from the bottom of the
# rectifier's VSTORE column on Metal4, VSS on Metal3 from the rectifier's VSS column and the shunt's surge track
ends = lower_ends("rectifier", rect)
inset = FEED_INSET
for net, (start, end) in COIL.items():
    lane = diodes[net]
    area = pya.DBox(rect[net].left + start + inset, lane.bottom + inset, rect[net].left + end - inset, lane.top - inset)
    cuts = vias("Metal3", "Metal5", area)
    print(f"outlim: {net} strap onto the pin diodes' track, {cuts} cuts a via layer")
column, lane = ends["VSTORE"], diodes["VSTORE"]
feed = box("Metal4", column.left + inset, lane.bottom + inset, column.right - inset, column.bottom + 2 * lane.height())
vias("Metal3", "Metal4", pya.DBox(feed.left, feed.bottom, feed.right, lane.top - inset))
cuts = vias("Metal3", "Metal4", pya.DBox(feed.left, column.bottom + inset, feed.right, feed.top))
print(f"outlim: VSTORE feed to the pin diodes, {feed.width():.1f} um of Metal4, {cuts} cuts onto the rectifier")
column, lane, band = ends["VSS"], diodes["VSS"], surge["VSS"]
assert band.right < column.left, "rectifier: VSS column is not right of the limiter's surge track"
box("Metal3", band.left + inset, lane.bottom, column.right, column.bottom + inset)

# Rise to the surge track in 10 um straps, because Metal3 wider than 30 um needs slits
span = band.width() - 2 * inset
count = max(1, math.floor((span + STRAP_GAP) / (STRAP_W + STRAP_GAP)))
pitch = (span - STRAP_W) / max(1, count - 1)
for index in range(count):
    left = band.left + inset + index * pitch
    box("Metal3", left, lane.bottom, left + STRAP_W, band.bottom + inset)
print(f"outlim: VSS to the pin diodes in {count} Metal3 straps {STRAP_W:.0f} um wide")

# Take the switch's VSTORE down to its rail, VLOAD to the bottom edge, PGOODB over to the channel
for net, offset in FEEDS.items():
    pin = sw[net]
    x = frames["rectifier"].right + offset
    y = pin.center().y
    box("Metal3", pin.left, pin.bottom, x + TRACK_W / 2, pin.top)
    if net == "VSTORE":
        via("Metal3", "Metal4", x, y)
        vwire("Metal4", x, rails["VSTORE"].center().y, y + TRACK_W / 2)
    else:
        vwire("Metal3", x, 0.0, pin.top)
        port("Metal3", net, pya.DBox(x - TRACK_W / 2, 0.0, x + TRACK_W / 2, PORT_H))
pin = sw["PGOODB"]
via("Metal3", "Metal4", pin.center().x, pin.center().y, pin.height())
box("Metal4", pin.left, pin.bottom, track["PGOODB"] + TRACK_W / 2, pin.top)
pin = sw["VSS"]
box("Metal3", pin.left, pin.bottom, track["VSS_D"] + TRACK_W / 2, pin.top)

# Take the divider's pins into the channel, TAP straight across to the comparator
pin = div["VSS"]
box("Metal3", pin.left, pin.bottom, track["VSS_D"] + TRACK_W / 2, pin.top)
vwire("Metal3", track["VSS_D"], 0.0, pin.top)
pin = div["PGOODB"]
box("Metal3", pin.left, pin.bottom, track["PGOODB"] + TRACK_W / 2, pin.top)
via("Metal3", "Metal4", track["PGOODB"], pin.center().y)
pgoodb_top = pin.top
tap_y = div["TAP"].center().y
hwire("Metal3", div["TAP"].left, cmp["TAP"].right, tap_y, div["TAP"].height())
pin = div["VSTORE"]
box("Metal3", pin.left, pin.bottom, track["VSTORE"] + TRACK_W / 2, pin.top)
via("Metal3", "Metal4", track["VSTORE"], pin.center().y)
vstore_top = pin.top

# Shield TAP from the PGOODB stub with a VSS strip, fed by the VSS track beside VREF
shield_y = (div["TAP"].bottom + div["PGOODB"].top) / 2
hwire("Metal3", div["TAP"].right + 0.5, cmp_x - 1.0, shield_y)
vwire("Metal3", track["VSS_TAP"], 0.0, shield_y)

# Step each comparator stub further left than the one below it, so that no two signal wires cross
stair_top = {}
for net in ["VREF", "IBIAS", "PGOOD"]:
    pin = cmp[net]
    box("Metal3", track[net] - TRACK_W / 2, pin.bottom, pin.right, pin.top)
    vwire("Metal3", track[net], 0.0, pin.top)
    port("Metal3", net, pya.DBox(track[net] - TRACK_W / 2, 0.0, track[net] + TRACK_W / 2, PORT_H))
    stair_top[net] = pin.bottom - 1.0
vwire("Metal3", track["VSS_VREF"], 0.0, stair_top["VREF"])
vwire("Metal3", track["VSS_IBIAS"], 0.0, stair_top["IBIAS"])
vwire("Metal3", track["VSS_C"], 0.0, stair_top["PGOOD"])
pin = cmp["VSS"]
box("Metal3", track["VSS_C"] - TRACK_W / 2, pin.bottom, pin.right, pin.top)
pin = cmp["VSTORE"]
box("Metal3", track["VSTORE"] - TRACK_W / 2, pin.bottom, pin.right, pin.top)
via("Metal3", "Metal4", track["VSTORE"], pin.center().y)
vwire("Metal4", track["VSTORE"], rails["VSTORE"].center().y, vstore_top)

# Cross PGOODB over the signal tracks on Metal5, above a VSS plate on Metal4
# The plate keeps PGOODB's edges off VREF, IBIAS and PGOOD where it has to pass over them.
pin = cmp["PGOODB"]
cross_y = pin.center().y
box("Metal3", track["PGOODB_C"] - TRACK_W / 2, pin.bottom, pin.right, pin.top)
via("Metal3", "Metal5", track["PGOODB_C"], cross_y)
hwire("Metal5", track["PGOODB"] - TRACK_W / 2, track["PGOODB_C"] + TRACK_W / 2, cross_y)
via("Metal4", "Metal5", track["PGOODB"], cross_y)
bottom = min(cross_y, sw["PGOODB"].bottom)
vwire("Metal4", track["PGOODB"], bottom, pgoodb_top)
plate = box("Metal4", track["VSS_TAP"] - 0.6, cross_y - 1.5, track["VSS_C"] + 0.6, cross_y + 1.5)
assert plate.top < min(stair_top.values()), "pg_comparator: PGOODB pin is above a signal pin"
for name in ["VSS_TAP", "VSS_VREF", "VSS_IBIAS", "VSS_C"]:
    via("Metal3", "Metal4", track[name], cross_y)

# Tie every VSS track to the Metal4 VSS rail
for name in ["VSS_D", "VSS_TAP", "VSS_VREF", "VSS_IBIAS", "VSS_C"]:
    via("Metal3", "Metal4", track[name], rails["VSS"].center().y)

# Write the GDS and report the floorplan
frame = drawing.write()
ratio = frame.area() / leaf_area
print(f"outlim: wrote build/gds/outlim.gds, {frame.width():.1f} um by {frame.height():.1f} um")
print(f"outlim: box {frame.area():.0f} um2, leaves {leaf_area:.0f} um2, ratio {ratio:.2f}")
assert frame.left >= -0.01 and frame.bottom >= -0.01, f"outlim: cell reaches below the origin, {frame}"
assert ratio <= 2.0, f"outlim: bounding box is {ratio:.2f} times the leaves' area"
