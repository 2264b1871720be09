# lna_core: CG pair, cascodes and steering devices mirrored about the centre line, from the SG13G2 PCells
import os
import sys

sys.path.insert(0, "layout")
from drawing import RING_GAP, RING_WIDTH, new_layout, pya  # noqa: E402

# sizes, as in spice/lna_core.spice (um)
LENGTH = 0.13
FINGER = 4.0
# name: (width, drain, gate, source), with _p or _n added to the nets of one side
CG_ROW = {"cga": (20.0, "cas_a", "vb_cg", "in"), "cgd": (44.0, "cas_d", "vb_cg", "in")}
CASCODE_ROW = {"casa": (20.0, "out", "rail_high", "cas_a"), "casd": (44.0, "out", "gate_hg", "cas_d"),
               "dump": (44.0, "vdd", "gate_lg", "cas_d")}
# inverter chain from lna_low: (nmos width, pmos width, output, nmos source); pmos sources on rail_high
INVERTERS = [(0.5, 1.0, "low_n", "rail_low"), (2.0, 4.0, "gate_lg", "off_level"), (2.0, 4.0, "gate_hg", "off_level")]
# cap_cmim side by top-plate net, and the rows of the control caps over the inverters
CAPS = {"vb_cg": 30.0, "rail_high": 20.0, "off_level": 20.0, "rail_low": 10.0, "gate_lg": 15.0, "gate_hg": 15.0}
CAP_ROWS = [["rail_low", "gate_lg", "gate_hg"], ["rail_high", "off_level"]]
# rppd string from vdd: the length above each node
RAIL_STRING = {"rail_high": 0.5, "off_level": 42.3, "rail_low": 16.9, "vss": 2.6}
RESISTOR_WIDTH = 0.5

OUTPUT = "build/layout/lna_core.gds"

DEVICE_GAP = 0.6
CENTRE_GAP = 1.2
ROW_GAP = 2.0

layout, top = new_layout("lna_core")

LAYERS = {name: layout.layer(*number) for name, number in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}.items()}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def label(layer, net, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(net, x, y))


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)
    # The stack's middle landings are under the minimum metal area.
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        box(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def shapes_of(cell, layer):
    boxes = [polygon.bbox().to_dtype(layout.dbu)
             for polygon in pya.Region(cell.begin_shapes_rec(LAYERS[layer])).merged().each()]
    return sorted(boxes, key=lambda item: item.left)


def um(value):
    return f"{value:.3f}u"


def mos(kind, width, fingers, x, y):
    cell = pcell(kind, w=um(width), l=um(LENGTH), ng=str(fingers))
    place(cell, x, y)
    strips = [strip.moved(x, y) for strip in shapes_of(cell, "Metal1")]
    gates = [gate.center().x + x for gate in shapes_of(cell, "GatPoly")]
    return strips, gates, shapes_of(cell, "Activ")[-1].moved(x, y)


def gate_strap(gates, edge, direction, bus_y):
    """Poly bar along one edge of the fingers, a contact under each, and a Metal1 stub to a Metal2 bus."""
    near = edge + 0.18 * direction
    far = near + 0.34 * direction
    middle = (near + far) / 2
    box("GatPoly", gates[0] - 0.15, near, gates[-1] + 0.15, far)
    for x in gates:
        box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    box("Metal1", gates[0] - 0.13, middle - 0.13, gates[-1] + 0.13, middle + 0.13)
    centre = (gates[0] + gates[-1]) / 2
    box("Metal1", centre - 0.13, middle, centre + 0.13, bus_y + 0.15 * direction)
    via("Metal1", "Metal2", centre, bus_y)


# RF rows
# Devices run from the centre line outwards; the n side is the mirror image of the p side.
track_width = 1.2
source_y, drain_y = 1.0, FINGER - 1.0
cascode_y = FINGER + ROW_GAP
bus_y = {"vb_cg": -1.3, "gate_hg": cascode_y + FINGER + 1.3, "gate_lg": cascode_y + FINGER + 2.3,
         "rail_high": cascode_y + FINGER + 3.3, "vdd": cascode_y + FINGER + 4.4}
bus_width = {"vb_cg": 0.6, "gate_hg": 0.6, "gate_lg": 0.6, "rail_high": 0.6, "vdd": 1.0}

segments = []  # (net, y, left, right) of Metal2 over the fingers
columns = {}
for side, sign in (("p", -1), ("n", 1)):
    edge = CENTRE_GAP / 2
    for name in ("dump", "casd", "casa"):
        width = CASCODE_ROW[name][0]
        cell = pcell("nmos", w=um(width), l=um(LENGTH), ng=str(round(width / FINGER)))
        size = shapes_of(cell, "Activ")[-1].right
        left = edge if sign > 0 else -edge - size
        columns[name + "_" + side] = left
        edge += size + DEVICE_GAP

    for row, y0, devices in ((0, 0.0, CG_ROW), (1, cascode_y, CASCODE_ROW)):
        for name, (width, drain, gate, source) in devices.items():
            column = {"cga": "casa", "cgd": "casd"}.get(name, name)
            fingers = round(width / FINGER)
            strips, gates, active = mos("nmos", width, fingers, columns[column + "_" + side], y0)
            nets = {net: net if net in bus_y else f"{net}_{side}" for net in (drain, source)}

            # Strips alternate source and drain from the outer edge, so both sides match.
            outer = 0 if sign < 0 else len(strips) - 1
            for index, strip in enumerate(strips):
                net = source if (index - outer) % 2 == 0 else drain
                via("Metal1", "Metal2", strip.center().x, y0 + (source_y if net == source else drain_y), rows=2)
            segments.append((nets[source], y0 + source_y, active.left, active.right))
            segments.append((nets[drain], y0 + drain_y, active.left, active.right))

            if row == 0:
                gate_strap(gates, y0, -1, bus_y[gate])
            else:
                gate_strap(gates, y0 + FINGER, 1, bus_y[gate])

half_width = max(abs(x) for _, _, left, right in segments for x in (left, right))

# Metal2 over the fingers, one piece for each net and row
merged = {}
for net, y, left, right in sorted(segments, key=lambda item: item[2]):
    pieces = merged.setdefault((net, y), [])
    if pieces and left - pieces[-1][1] <= CENTRE_GAP + 0.01:
        pieces[-1][1] = max(pieces[-1][1], right)
    else:
        pieces.append([left, right])
for (net, y), pieces in merged.items():
    for left, right in pieces:
        box("Metal2", left, y - track_width / 2, right, y + track_width / 2)

# cascode nodes: Metal3 from the CG drains up to the cascode sources
for side in ("p", "n"):
    for net in ("cas_a", "cas_d"):
        lower = merged[(f"{net}_{side}", drain_y)][0]
        upper = merged[(f"{net}_{side}", cascode_y + source_y)][0]
        left, right = max(lower[0], upper[0]) + 0.2, min(lower[1], upper[1]) - 0.2
        count = int((right - left - 0.1) / 0.41)
        box("Metal3", left, drain_y - 0.5, right, cascode_y + source_y + 0.5)
        for y in (drain_y, cascode_y + source_y):
            via("Metal2", "Metal3", (left + right) / 2, y, columns=count, rows=2)

# buses
outer_x = half_width + RING_GAP + RING_WIDTH
for net, y in bus_y.items():
    box("Metal2", -outer_x, y - bus_width[net] / 2, outer_x, y + bus_width[net] / 2)

# dump drains to the vdd bus, at the centre line
vdd_track = cascode_y + drain_y
via("Metal2", "Metal3", 0, vdd_track, columns=1, rows=2)
via("Metal2", "Metal3", 0, bus_y["vdd"], columns=1, rows=2)


# inverter chain, above the RF ring
rf_bottom = bus_y["vb_cg"] - bus_width["vb_cg"] / 2 - RING_GAP - RING_WIDTH
rf_top = bus_y["vdd"] + bus_width["vdd"] / 2 + RING_GAP + RING_WIDTH
nmos_top = rf_top + 3.0
pmos_bottom = nmos_top + 2.4
input_y = (nmos_top + pmos_bottom) / 2
rail_high_y = pmos_bottom + max(pmos_width for _, pmos_width, _, _ in INVERTERS) + 0.55
tap_bottom = rail_high_y + 0.7
tap_y = tap_bottom + 0.5
first = 1.0
pitch = 2.0
outputs = {}
sources = {}
for index, (nmos_width, pmos_width, net_out, source) in enumerate(INVERTERS):
    x = first + index * pitch
    (n_source, n_drain), (gx,), _ = mos("nmos", nmos_width, 1, x, nmos_top - nmos_width)
    (p_source, p_drain), _, _ = mos("pmos", pmos_width, 1, x, pmos_bottom)

    # common gate with its input contact in the gap
    box("GatPoly", gx - 0.065, nmos_top, gx + 0.065, pmos_bottom)
    box("GatPoly", gx - 0.55, input_y - 0.15, gx + 0.065, input_y + 0.15)
    box("Cont", gx - 0.48, input_y - 0.08, gx - 0.32, input_y + 0.08)
    box("Metal1", gx - 0.53, input_y - 0.13, gx - 0.27, input_y + 0.13)

    # drains joined across the gap, pmos sources up to rail_high
    box("Metal1", n_drain.left, n_drain.top, n_drain.right, p_drain.bottom)
    box("Metal1", p_source.left, p_source.top, p_source.right, rail_high_y)
    sources.setdefault(source, []).append(n_source)
    outputs[net_out] = (n_drain.center().x, input_y + 0.6)
    if index == 0:
        box("Metal1", -0.6, input_y - 0.13, gx - 0.27, input_y + 0.13)
        via("Metal1", "Metal2", -0.3, input_y)
    else:
        box("Metal1", previous.left, input_y - 0.13, gx - 0.27, input_y + 0.13)
    previous = n_drain
last = first + (len(INVERTERS) - 1) * pitch + 0.81

# n-well and its vdd tap
place(pcell("ntap1", w=um(last - first + 3.0), l=um(1.0)), first - 2.0, tap_bottom)
box("NWell", first - 2.3, pmos_bottom - 0.5, last + 1.3, tap_bottom + 1.3)

# cap rows: positions first, since the vertical lanes from the inverters run to their tabs
tab_drop = 1.9
cap_gap = 3.4
row_widths = [sum(CAPS[net] for net in row) + (len(row) - 1) * cap_gap + 1.2 for row in CAP_ROWS]
cell_x = max(outer_x, max(row_widths) / 2 + RING_GAP + RING_WIDTH)
cap_left = {}
for row, width in zip(CAP_ROWS, row_widths):
    x = -width / 2 + 0.6
    for net in row:
        cap_left[net] = x
        x += CAPS[net] + cap_gap


def cap_right(net):
    return cap_left[net] + CAPS[net]


lane_x = {"rail_low": cap_left["rail_low"] + CAPS["rail_low"] / 2, "rail_high": cap_right("rail_high") - 1.5,
          "off_level": cap_right("off_level") - 6.6}
tab_x = dict(lane_x, gate_lg=min(outputs["gate_lg"][0], cap_right("gate_lg") - 1.5),
             gate_hg=max(outputs["gate_hg"][0], cap_left["gate_hg"] + 1.5))
# vss taps of the caps, clear of the lanes and of the vdd strap
ground_x = {"rail_low": cap_right("rail_low") - 1.5, "gate_lg": cap_left["gate_lg"] + 2.0,
            "gate_hg": cap_right("gate_hg") - 2.0, "rail_high": cap_left["rail_high"] + 10.0,
            "off_level": cap_left["off_level"] + 10.0}

row_bottoms = [tap_bottom + 1.0 + 3.6]
vss_bars = [row_bottoms[0] + max(CAPS[net] for net in CAP_ROWS[0]) + 2.0]
row_bottoms.append(vss_bars[0] + RING_WIDTH + 2.5)
vss_bars.append(row_bottoms[1] + max(CAPS[net] for net in CAP_ROWS[1]) + 2.0)
row_of = {net: index for index, row in enumerate(CAP_ROWS) for net in row}
tab_y = {net: row_bottoms[row_of[net]] - tab_drop for net in row_of}

# sources of the nmos devices down to their rail nets
y_low = nmos_top - 1.3
(strip,) = sources["rail_low"]
box("Metal1", strip.left, y_low - 0.15, strip.right, strip.bottom)
box("Metal1", -1.0, y_low - 0.15, strip.right, y_low + 0.15)
via("Metal1", "Metal4", -1.0, y_low)
box("Metal4", lane_x["rail_low"] - 0.2, y_low - 0.2, -1.0, y_low + 0.2)
y_off = nmos_top - 2.5
for strip in sources["off_level"]:
    box("Metal1", strip.left, y_off - 0.15, strip.right, strip.bottom)
box("Metal1", sources["off_level"][0].left, y_off - 0.15, last + 0.9, y_off + 0.15)
via("Metal1", "Metal4", last + 0.8, y_off)
box("Metal4", last + 0.8, y_off - 0.2, lane_x["off_level"] + 0.2, y_off + 0.2)

# rail_high bar over the pmos sources
box("Metal1", lane_x["rail_high"] - 0.3, rail_high_y - 0.15, last + 0.3, rail_high_y + 0.15)
via("Metal1", "Metal4", lane_x["rail_high"], rail_high_y)

# Metal3 down to the RF buses
for net, (x, y) in (("gate_lg", outputs["gate_lg"]), ("gate_hg", outputs["gate_hg"]),
                    ("rail_high", (lane_x["rail_high"], rail_high_y))):
    box("Metal3", x - 0.2, bus_y[net], x + 0.2, y + 0.1)
    via("Metal2", "Metal3", x, bus_y[net])

# lanes up to the cap tabs: Metal4, but Metal3 for gate_hg, which has to cross gate_lg
for net in ("rail_low", "rail_high", "off_level"):
    start = {"rail_low": y_low, "rail_high": rail_high_y, "off_level": y_off}[net]
    box("Metal4", lane_x[net] - 0.2, start - 0.2, lane_x[net] + 0.2, tab_y[net])
x, y = outputs["gate_lg"]
via("Metal1", "Metal4", x, y)
box("Metal4", x - 0.2, y, x + 0.2, tab_y["gate_lg"] + 0.2)
box("Metal4", tab_x["gate_lg"] - 0.2, tab_y["gate_lg"] - 0.2, x + 0.2, tab_y["gate_lg"] + 0.2)
x, y = outputs["gate_hg"]
via("Metal1", "Metal3", x, y)
box("Metal3", x - 0.2, y, x + 0.2, tab_y["gate_hg"] + 0.2)
box("Metal3", x - 0.2, tab_y["gate_hg"] - 0.2, tab_x["gate_hg"] + 0.2, tab_y["gate_hg"] + 0.2)


# substrate rings, from the kit's ptap1
def ring(left, bottom, right, top_edge):
    place(pcell("ptap1", w=um(right - left), l=um(RING_WIDTH)), left, bottom)
    place(pcell("ptap1", w=um(right - left), l=um(RING_WIDTH)), left, top_edge - RING_WIDTH)
    side = top_edge - bottom - 2 * RING_WIDTH
    place(pcell("ptap1", w=um(RING_WIDTH), l=um(side)), left, bottom + RING_WIDTH)
    place(pcell("ptap1", w=um(RING_WIDTH), l=um(side)), right - RING_WIDTH, bottom + RING_WIDTH)

    # The PCells stop their Metal1 short of the ends, so a frame joins the four sides.
    inset = 0.14
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING_WIDTH), (left, top_edge - RING_WIDTH, right, top_edge),
                           (left, bottom, left + RING_WIDTH, top_edge), (right - RING_WIDTH, bottom, right, top_edge)):
        box("Metal1", x1 + inset, y1 + inset, x2 - inset, y2 - inset)


ring(-outer_x, rf_bottom, outer_x, rf_top)


# MIM capacitors, top plate first as in the schematic
def capacitor(side, left, bottom, tabs, ground_x, ground_y):
    """cmim with TopMetal1 tabs to via stacks at (x, y, lowest metal), and a Metal5 tab to a vss via."""
    place(pcell("cmim", w=um(side), l=um(side)), left, bottom)
    for x, y, layer in tabs:
        inside = bottom + 1.0 if y < bottom else bottom + side - 1.0
        box("TopMetal1", x - 0.82, y, x + 0.82, inside)
        via(layer, "TopMetal1", x, y)
    edge = bottom if ground_y < bottom else bottom + side
    box("Metal5", ground_x - 1.0, ground_y, ground_x + 1.0, edge)
    via("Metal1", "Metal5", ground_x, ground_y, columns=3)


def vss_bar(y):
    place(pcell("ptap1", w=um(2 * cell_x - 2 * RING_WIDTH), l=um(RING_WIDTH)), -cell_x + RING_WIDTH, y)
    box("Metal1", -cell_x + 0.3, y + 0.14, cell_x - 0.3, y + RING_WIDTH - 0.14)


# rail string over the caps, bodies along x
# The long resistor has row A to itself. Row B holds the rest, with vdd at its left end.
row_a = vss_bars[1] + RING_WIDTH + 2.5
row_b = row_a + 3.0
lengths = list(RAIL_STRING.values())
long_left = -lengths[1] / 2 + 0.65
spans = [(long_left - 0.56 - lengths[0], row_b), (long_left, row_a),
         (long_left + lengths[1] - lengths[2], row_b), (long_left + lengths[1] - lengths[2] - 1.8 - lengths[3], row_b)]
for (left, y), length in zip(spans, lengths):
    place(pcell("rppd", w=um(RESISTOR_WIDTH), l=um(length)), left + length, y, rotation=1)


def head(index, end):
    left, y = spans[index]
    return (left - 0.28 if end == "left" else left + lengths[index] + 0.28), y + 0.25


junctions = {"rail_high": (head(0, "right"), head(1, "left")), "off_level": (head(1, "right"), head(2, "right")),
             "rail_low": (head(2, "left"), head(3, "right"))}
for (x1, y1), (x2, y2) in junctions.values():
    box("Metal1", min(x1, x2) - 0.15, min(y1, y2) - 0.1, max(x1, x2) + 0.15, max(y1, y2) + 0.1)

# caps, with a second tab from the rail_high and off_level plates up to their junctions
for net, row in row_of.items():
    tabs = [(tab_x[net], tab_y[net], "Metal3" if net == "gate_hg" else "Metal4")]
    if net in ("rail_high", "off_level"):
        (x, y), _ = junctions[net]
        up_x = x + 1.3 if x < 0 else x - 2.6
        tabs.append((up_x, row_a - 1.2, "Metal1"))
        box("Metal1", min(x, up_x) - 0.15, row_a - 1.35, max(x, up_x) + 0.15, row_a - 1.05)
        box("Metal1", x - 0.15, row_a - 1.35, x + 0.15, y)
    capacitor(CAPS[net], cap_left[net], row_bottoms[row], tabs, ground_x[net], vss_bars[row] + RING_WIDTH / 2)
for y in vss_bars:
    vss_bar(y)

# rail_low lane on to its junction, over the long resistor
(x, y), _ = junctions["rail_low"]
box("Metal4", lane_x["rail_low"] - 0.2, tab_y["rail_low"], lane_x["rail_low"] + 0.2, row_b - 1.0)
box("Metal4", lane_x["rail_low"] - 0.2, row_b - 1.4, x + 0.2, row_b - 1.0)
via("Metal1", "Metal4", x, row_b - 1.2)
box("Metal1", x - 0.15, row_b - 1.2, x + 0.15, y)

# vdd: RF bus, dump drains, n-well tap and the top of the string on one Metal3 strap
vdd_x, vdd_y = head(0, "left")
top_strap = row_b + 1.4
box("Metal3", -0.4, vdd_track - 0.5, 0.4, top_strap + 0.2)
via("Metal1", "Metal3", 0.0, tap_y, columns=2)
box("Metal3", vdd_x - 0.2, top_strap - 0.2, 0.4, top_strap + 0.2)
via("Metal1", "Metal3", vdd_x, top_strap)
box("Metal1", vdd_x - 0.15, vdd_y, vdd_x + 0.15, top_strap)

# decoupling cap of vb_cg under the RF ring
cdec_side = CAPS["vb_cg"]
cdec_top = rf_bottom - 2.7
cell_bottom = cdec_top - cdec_side - 2.4
capacitor(cdec_side, -cdec_side / 2, cdec_top - cdec_side,
          [(x, rf_bottom - 1.2, "Metal2") for x in (-cdec_side / 4, cdec_side / 4)],
          0.0, cell_bottom + RING_WIDTH / 2)
for x in (-cdec_side / 4, cdec_side / 4):
    box("Metal2", x - 0.3, rf_bottom - 1.2, x + 0.3, bus_y["vb_cg"])

# outer ring, joined to the RF ring by Metal1
cell_top = top_strap + 1.0 + RING_WIDTH
ring(-cell_x, cell_bottom, cell_x, cell_top)
for sign in (-1, 1):
    for y in (rf_bottom, rf_top - RING_WIDTH):
        box("Metal1", sign * (cell_x - 0.3), y + 0.14, sign * (outer_x - 0.3), y + RING_WIDTH - 0.14)
vss_x, vss_y = head(3, "left")
box("Metal1", vss_x - 0.15, vss_y, vss_x + 0.15, cell_top - 0.3)

# ports on the outer metal of each net
for side, sign in (("p", -1), ("n", 1)):
    for net, y in (("in", source_y), ("out", cascode_y + drain_y)):
        pieces = merged[(f"{net}_{side}", y)]
        end = pieces[0][0] if sign < 0 else pieces[-1][1]
        box("Metal2", end, y - track_width / 2, sign * cell_x, y + track_width / 2)
        label("Metal2", f"{net}_{side}", sign * (cell_x - 0.4), y)
box("Metal2", -cell_x, input_y - 0.2, -0.3, input_y + 0.2)
label("Metal2", "lna_low", -cell_x + 0.4, input_y)
label("Metal2", "vb_cg", -outer_x + 0.4, bus_y["vb_cg"])
label("Metal2", "vdd", -outer_x + 0.4, bus_y["vdd"])
label("Metal1", "vss", -cell_x + RING_WIDTH / 2, (cell_bottom + cell_top) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
