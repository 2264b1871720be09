# mixer_quad: common-centroid switching quad from the SG13G2 PCells
import os
import sys

sys.path.insert(0, "layout")
from drawing import RING_GAP, RING_WIDTH, new_layout, pya  # noqa: E402

# switch size, as in spice/mixer_quad.spice
WIDTH = 64.0
LENGTH = 0.13
FINGERS = 16
DUMMY_FINGERS = 2

OUTPUT = "build/layout/mixer_quad.gds"

# drain, gate and source of each switch
SWITCHES = {
    "a": ("if_p", "lo_p", "x_p"),
    "b": ("if_n", "lo_n", "x_p"),
    "c": ("if_p", "lo_n", "x_n"),
    "d": ("if_n", "lo_p", "x_n"),
}
# Each switch is split into two halves, mirrored about the centre, so all four share one centroid.
ROW = ["dummy", "a", "b", "c", "d", "d", "c", "b", "a", "dummy"]

ACTIVE_SPACE = 0.21

layout, top = new_layout("mixer_quad")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25)}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(layer, net, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(net, x, y))


via1 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal2",
                                                     "vn_columns": 1, "vn_rows": 1})


def shapes_of(cell, layer):
    boxes = [polygon.bbox().to_dtype(layout.dbu)
             for polygon in pya.Region(cell.begin_shapes_rec(layer)).merged().each()]
    return sorted(boxes, key=lambda item: item.left)


# device halves and dummies
finger = WIDTH / FINGERS
half = layout.create_cell("nmos", "SG13_dev", {"w": f"{WIDTH / 2:g}u", "l": f"{LENGTH:g}u",
                                               "ng": str(FINGERS // 2)})
dummy = layout.create_cell("nmos", "SG13_dev", {"w": f"{finger * DUMMY_FINGERS:g}u", "l": f"{LENGTH:g}u",
                                                "ng": str(DUMMY_FINGERS)})

# Tracks over the fingers. The x tracks lie at the ends of the fingers, apart from each other,
# because every femtofarad on them shunts the RF current before the quad.
track_width = 0.5
track_y = {"x_p": 0.45, "if_p": finger / 2 - 0.45, "if_n": finger / 2 + 0.45, "x_n": finger - 0.45}

# LO buses under the gate straps
bus_y = {"lo_n": -1.3, "lo_p": -2.3}
bus_width = 0.6

# gate strap geometry, under the fingers
poly_bar = (-0.52, -0.18)
contact_y = -0.35
metal_bar = (-0.48, -0.22)

x = 0.0
units = []
for name in ROW:
    cell = dummy if name == "dummy" else half
    place(cell, x, 0.0)
    units.append((name, cell, x))
    x += shapes_of(cell, ACTIV)[-1].right + ACTIVE_SPACE
row_right = x - ACTIVE_SPACE

# ring edges
inner_left = -RING_GAP
inner_right = row_right + RING_GAP
inner_bottom = bus_y["lo_p"] - bus_width / 2 - RING_GAP
inner_top = finger + 0.18 + RING_GAP
outer_left = inner_left - RING_WIDTH
outer_right = inner_right + RING_WIDTH
outer_bottom = inner_bottom - RING_WIDTH
outer_top = inner_top + RING_WIDTH

# straps and vias of each half
for name, cell, x0 in units:
    strips = [strip.moved(x0, 0) for strip in shapes_of(cell, METAL1)]
    centres = [gate.center().x + x0 for gate in shapes_of(cell, POLY)]

    # gate strap: poly bar with a contact under every finger
    box(POLY, centres[0] - 0.15, poly_bar[0], centres[-1] + 0.15, poly_bar[1])
    for cx in centres:
        box(CONT, cx - 0.08, contact_y - 0.08, cx + 0.08, contact_y + 0.08)

    if name == "dummy":
        # Gate, drain and source all go to the ring, so LVS drops the dummy as shorted.
        box(METAL1, strips[0].left, metal_bar[0], strips[-1].right, metal_bar[1])
        for strip in strips:
            box(METAL1, strip.left, metal_bar[1], strip.right, strip.bottom)
        if x0 == 0:
            box(METAL1, inner_left - 0.2, metal_bar[0], strips[0].left, metal_bar[1])
        else:
            box(METAL1, strips[-1].right, metal_bar[0], inner_right + 0.2, metal_bar[1])
        continue

    drain, gate, source = SWITCHES[name]
    box(METAL1, centres[0] - 0.13, metal_bar[0], centres[-1] + 0.13, metal_bar[1])

    # gate down to its LO bus
    middle = (centres[0] + centres[-1]) / 2
    box(METAL1, middle - 0.13, metal_bar[1], middle + 0.13, bus_y[gate] - 0.15)
    place(via1, middle, bus_y[gate])

    # outer strips are sources, inner ones drains
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        place(via1, strip.center().x, track_y[net])



# substrate ring, from the kit's ptap1
def ptap(width, length, x0, y0):
    place(layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}), x0, y0)


ptap(outer_right - outer_left, RING_WIDTH, outer_left, outer_bottom)
ptap(outer_right - outer_left, RING_WIDTH, outer_left, inner_top)
ptap(RING_WIDTH, inner_top - inner_bottom, outer_left, inner_bottom)
ptap(RING_WIDTH, inner_top - inner_bottom, inner_right, inner_bottom)

# The PCells leave their Metal1 short of the ends, so a Metal1 frame joins the four sides.
inset = 0.14
box(METAL1, outer_left + inset, outer_bottom + inset, outer_right - inset, outer_bottom + RING_WIDTH - inset)
box(METAL1, outer_left + inset, inner_top + inset, outer_right - inset, outer_top - inset)
box(METAL1, outer_left + inset, outer_bottom + inset, inner_left - inset, outer_top - inset)
box(METAL1, inner_right + inset, outer_bottom + inset, outer_right - inset, outer_top - inset)

# Metal2 tracks and buses run across the ring, so the level above can reach them from either side.
for net, y in track_y.items():
    box(METAL2, outer_left, y - track_width / 2, outer_right, y + track_width / 2)
for net, y in bus_y.items():
    box(METAL2, outer_left, y - bus_width / 2, outer_right, y + bus_width / 2)

# ports
for net in ("x_p", "x_n"):
    label(METAL2, net, outer_left + 0.3, track_y[net])
for net in ("if_p", "if_n"):
    label(METAL2, net, outer_right - 0.3, track_y[net])
for net, y in bus_y.items():
    label(METAL2, net, outer_left + 0.3, y)
label(METAL1, "vss", outer_left + RING_WIDTH / 2, (outer_bottom + outer_top) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
