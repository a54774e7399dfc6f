# OUTLIM top cell layout

import os
import pya

# Blocks from left to right, bottoms aligned
BLOCKS = ["rectifier", "limiter", "pg_divider", "pg_comparator", "pg_switch"]
BLOCK_GAP = 6.0

# Nets of each block's ports in the top cell (cells/outlim.spice)
NETS = {
    "rectifier": {"LA": "LA", "LB": "LB", "VSTORE": "VSTORE", "VSS": "VSS"},
    "limiter": {"VSTORE": "VSTORE", "DRIVE": "GATE", "GATE": "GATE", "TRIM1": "TRIM1", "TRIM0": "TRIM0",
                "VSS": "VSS"},
    "pg_divider": {"VSTORE": "VSTORE", "TAP": "TAP", "PGOODB": "PGOODB", "VSS": "VSS"},
    "pg_comparator": {"VSTORE": "VSTORE", "TAP": "TAP", "VREF": "VREF", "IBIAS": "IBIAS", "PGOOD": "PGOOD",
                      "PGOODB": "PGOODB", "VSS": "VSS"},
    "pg_switch": {"VSTORE": "VSTORE", "VLOAD": "VLOAD", "PGOODB": "PGOODB", "VSS": "VSS"},
}

# The limiter's VSTORE and VSS pins share one edge, so their drops take columns of their own (block um)
COLUMNS = {("limiter", "VSTORE"): (152.1, 162.1), ("limiter", "VSS"): (166.1, 176.1)}

# Channel below the blocks, one Metal5 track a net from the top down
# Every net that has a drop needs its track here, or the script stops.
TRACKS = ["GATE", "TRIM1", "TRIM0", "TAP", "PGOODB", "VREF", "IBIAS", "PGOOD", "VLOAD",
          "LA", "LB", "VSTORE", "VSS"]
TRACK_W = {"LA": 10.0, "LB": 10.0, "VSTORE": 10.0, "VSS": 10.0}
TRACK_GAP = 1.0
WIDE_GAP = 2.0
DROP_MIN = 0.6
PORTS = ["LA", "LB", "VSTORE", "VLOAD", "PGOOD", "VREF", "IBIAS", "TRIM1", "TRIM0", "VSS"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("outlim")
LAYERS = {name: layout.layer(*spec) for name, spec in {
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4": (50, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25)}.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# Place a via array between two metals over a box
def vias(bottom, upper, area):
    columns = max(1, int((area.width() - 0.1) / 0.42))
    rows = max(1, int((area.height() - 0.1) / 0.42))
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                       "vn_columns": columns, "vn_rows": rows})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(area.center().x, area.center().y)))


# Copy a block's GDS into this layout, so that PCell variants of different blocks never share a name
def load(name):
    source = pya.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


# Find a block's labelled Metal3 pins
def pins(cell):
    labels = [(text.text_string, text.dtext.position()) for text in cell.shapes(LAYERS["Metal3.text"]).each()]
    found = {}
    for shape in cell.shapes(LAYERS["Metal3.pin"]).each():
        pin = shape.dbbox()
        names = [name for name, point in labels if pin.contains(point)]
        assert len(names) == 1, f"{cell.name}: pin {pin} has labels {names}"
        found[names[0]] = pin
    return found


# Place the blocks
print("outlim: placing blocks")
x = 0.0
drops = {}
for name in BLOCKS:
    cell = load(name)
    frame = cell.dbbox()
    shift = pya.DVector(x - frame.left, -frame.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift)))
    ports = pins(cell)
    assert set(ports) == set(NETS[name]), f"{name}: pins {sorted(ports)}, expected {sorted(NETS[name])}"
    for port, pin in ports.items():
        left, right = COLUMNS.get((name, port), (pin.left, pin.right))
        if right - left < DROP_MIN:
            middle = (left + right) / 2
            left, right = middle - DROP_MIN / 2, middle + DROP_MIN / 2
        drops.setdefault(NETS[name][port], []).append(
            (pya.DBox(left, pin.bottom, right, pin.top).moved(shift), pin.moved(shift)))
    print(f"outlim: {name} at x {x:.1f}, {frame.width():.1f} um by {frame.height():.1f} um")
    x += frame.width() + BLOCK_GAP

# Draw the channel, one Metal5 track a net, with Metal4 drops from each pin
print(f"outlim: routing {len(drops)} nets")
left_end = -2.0
right_end = x - BLOCK_GAP + 2.0
y = -2.0
for net in sorted(drops, key=TRACKS.index):
    width = TRACK_W.get(net, 1.0)
    gap = WIDE_GAP if net in TRACK_W else TRACK_GAP
    track = pya.DBox(left_end, y - width, right_end, y)
    box("Metal5", track.left, track.bottom, track.right, track.top)
    for column, pin in drops[net]:
        box("Metal3", min(column.left, pin.left), pin.bottom, max(column.right, pin.right), pin.top)
        box("Metal4", column.left, track.bottom, column.right, pin.top)
        vias("Metal3", "Metal4", pya.DBox(column.left, pin.bottom, column.right, pin.top))
        vias("Metal4", "Metal5", pya.DBox(column.left, track.bottom, column.right, track.top))
    if net in PORTS:
        box("Metal5.pin", left_end, track.bottom, left_end + 2.0, track.top)
        top.shapes(LAYERS["Metal5.text"]).insert(pya.DText(net, left_end + 1.0, track.center().y))
    y -= width + gap

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/outlim.gds")
print(f"outlim: wrote build/gds/outlim.gds, {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")
