# OUTLIM drawing primitives

import math
import os

import pya

# Kit layers, GDS layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
}

# Guard ring side, its clearance from what it encloses, and its Metal2 inset from the tap's edges (um)
RING_W = 1.0
RING_MARGIN = 1.2
RING_INSET = 0.1

# Metal2 of a ring side keeps this far from a drop that crosses it (um)
CROSSING_CLEAR = 0.4

# Via pitch and the Metal1 or Metal2 end cap of a via row (um)
VIA_PITCH = 0.41
VIA_CAP = 0.12


def um(value):
    return f"{value:.3f}u"


# Round a tap length up so that its contacts end 0.2 um short of both ends
def tap_length(length):
    return 0.34 * math.ceil((length - 0.22) / 0.34) + 0.22


# Cuts that fit along a length, at least one
def cuts_along(length):
    return max(1, int((length + VIA_CAP) / VIA_PITCH))


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layers[layer]).insert(shape)
        return shape

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    # List the boxes a placed cell has on a layer, named or as (layer, datatype), left to right
    def shapes_of(self, cell, layer):
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        found = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*spec))
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def via(self, bottom, upper, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
        return self.place("via_stack", params, x, y)

    # Place one column of cuts centred on (x, y), as many as fit in a length
    def via_column(self, bottom, upper, x, y, length=0.0):
        self.via(bottom, upper, x, y, 1, cuts_along(length))

    # Fill a box with as many cuts between two metals as fit, and return the count
    # The PCell spaces columns 0.29 um apart once the array is larger than 3 by 3, rows always 0.22 um.
    def via_fill(self, bottom, upper, area):
        columns = cuts_along(area.width())
        rows = cuts_along(area.height())
        if columns > 3 and rows > 3:
            columns = max(1, int((area.width() + 0.19) / 0.48))
        cell = self.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                                 "vn_columns": columns, "vn_rows": rows})
        size = cell.dbbox()
        assert (size.width() <= area.width() + 0.01 or columns == 1) and \
            (size.height() <= area.height() + 0.01 or rows == 1), f"via array {size} does not fit {area}"
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(area.center().x, area.center().y)))
        return columns * rows

    # Label a port: pin shape and text on a metal, the text at the pin's centre
    def pin(self, metal, net, area):
        self.top.shapes(self.layers[metal + ".pin"]).insert(area)
        self.top.shapes(self.layers[metal + ".text"]).insert(pya.DText(net, area.center().x, area.center().y))

    # Draw a guard ring of tap PCells around a box, with a Metal2 rail on a via row along every side
    # The sides are rounded to whole contact pitches, because contacts of two taps that meet at a corner
    # otherwise come closer than 0.18 um. Drops leave a ring downwards, so the lower rail is cut
    # around every span in crossings (left and right x of a Metal2 drop). Returns the ring's outline.
    def ring(self, inner, tap, crossings=()):
        x0, y0 = inner.left - RING_MARGIN - RING_W, inner.bottom - RING_MARGIN - RING_W
        x1 = x0 + 2 * RING_W + tap_length(inner.width() + 2 * RING_MARGIN)
        y1 = y0 + 2 * RING_W + tap_length(inner.height() + 2 * RING_MARGIN)
        left = self.place(tap, {"w": um(RING_W), "l": um(y1 - y0)}, x0, y0)
        right = self.place(tap, {"w": um(RING_W), "l": um(y1 - y0)}, x1 - RING_W, y0)
        lower = self.place(tap, {"w": um(x1 - x0 - 2 * RING_W), "l": um(RING_W)}, x0 + RING_W, y0)
        upper = self.place(tap, {"w": um(x1 - x0 - 2 * RING_W), "l": um(RING_W)}, x0 + RING_W, y1 - RING_W)
        metal = self.layers["Metal1"]

        # Run a via row and a rail up each side and across the top
        inset = RING_INSET
        for cell, x in ((left, x0), (right, x1 - RING_W)):
            strip = cell.dbbox(metal)
            centre = x + RING_W / 2
            self.box("Metal2", x + inset, y0 + inset, x + RING_W - inset, y1 - inset)
            self.via_fill("Metal1", "Metal2", pya.DBox(centre - 0.1, y0 + strip.bottom, centre + 0.1, y0 + strip.top))
        strip = upper.dbbox(metal)
        centre = y1 - RING_W / 2
        self.box("Metal2", x0 + inset, y1 - RING_W + inset, x1 - inset, y1 - inset)
        self.via_fill("Metal1", "Metal2", pya.DBox(x0 + RING_W + strip.left, centre - 0.1,
                                                   x0 + RING_W + strip.right, centre + 0.1))

        # Cut the lower rail and its via row around every drop that crosses it
        strip = lower.dbbox(metal)
        centre = y0 + RING_W / 2
        pieces = [(x0 + inset, x1 - inset)]
        for low, high in sorted(crossings):
            low, high = low - CROSSING_CLEAR, high + CROSSING_CLEAR
            pieces = [part for a, b in pieces for part in ((a, min(b, low)), (max(a, high), b)) if part[1] > part[0]]
        for a, b in pieces:
            row = (max(a, x0 + RING_W + strip.left), min(b, x0 + RING_W + strip.right))
            if row[1] - row[0] >= 0.3:
                self.via_fill("Metal1", "Metal2", pya.DBox(row[0], centre - 0.1, row[1], centre + 0.1))
            elif a > x0 + RING_W and b < x1 - RING_W:
                continue
            self.box("Metal2", a, y0 + inset, b, y0 + RING_W - inset)
        return pya.DBox(x0, y0, x1, y1)

    # Write build/gds/NAME.gds and return the cell's extent
    def write(self):
        os.makedirs("build/gds", exist_ok=True)
        self.layout.write(f"build/gds/{self.name}.gds")
        return self.top.dbbox()
