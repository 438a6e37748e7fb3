# Draws the core (preamp and dda_in) from the kit's SG13_dev PCells into build/gds/core.gds.
#
# Every device sits in one row. Each drain finger and each gate rises on its own Metal2
# wire to a Metal3 track of its net in the channel above the row; the sources of the
# common-centroid pairs join on Metal1 under them first. No two wires of different nets
# cross on one layer. Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py

import os

import pya

OUT = "build/gds/core.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

CHANNEL_PITCH = 0.8
TRACK_WIDTH = 0.2
risers = []      # (x, y_bottom, net)


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def place(pcell, params, x, y, trans=pya.DTrans.R0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y) * trans))
    return cell


def rise(net, x, y):
    """Via1 on a Metal1 pad at (x, y), and a Metal2 wire from there to the net's track."""
    square("metal1", x, y, 0.145)
    square("via1", x, y, 0.095)
    risers.append((x, y - 0.145, net))


# MOS devices

def mos(kind, x, finger, length, fingers, outer, gate, inner, bar=False):
    """One PCell at x; even fingers' diffusions go to outer, odd ones to inner. With bar, the
    outer diffusions join on Metal1 under the device and rise once. Returns the next free x."""
    pitch = length + 0.38
    place(kind, {"w": f"{finger * fingers:.4g}u", "l": f"{length:.4g}u", "ng": fingers}, x, 0)
    for stripe in range(fingers + 1):
        center = x + 0.15 + stripe * pitch
        if stripe % 2 == 1:
            rise(inner, center, finger - 0.255)
        elif not bar:
            rise(outer, center, finger - 0.255)
        else:
            box("metal1", center - 0.08, -0.75, center + 0.08, 0.1)
    if bar:
        box("metal1", x + 0.07, -0.75, x + 0.23 + fingers * pitch, -0.45)
        rise(outer, x + 0.15, -0.6)

    # gate bar above the fingers, contacted right of the last diffusion
    contact_x = x + 0.15 + fingers * pitch + 0.6
    box("gatpoly", x + 0.34, finger + 0.10, contact_x + 0.15, finger + 0.60)
    square("cont", contact_x, finger + 0.38, 0.08)
    box("metal1", contact_x - 0.15, finger + 0.22, contact_x + 0.15, finger + 0.54)
    rise(gate, contact_x, finger + 0.38)
    return contact_x + 0.9


def dummy(kind, x, finger, length, rail):
    return mos(kind, x, finger, length, 1, rail, rail, rail)


def split(kind, x, finger, length, fingers, devices, order, rail, bar=False):
    """Common-centroid row: dummy, devices in the given order (letters), dummy."""
    x = dummy(kind, x, finger, length, rail)
    for letter in order:
        outer, gate, inner = devices[letter]
        x = mos(kind, x, finger, length, fingers, outer, gate, inner, bar)
    return dummy(kind, x, finger, length, rail)


def tap(kind, x, net, height=2.0):
    """A well or substrate tie of 1 um width standing in the row."""
    place(kind, {"w": "1u", "l": f"{height:g}u"}, x + 0.24, 0)
    rise(net, x + 0.74, height - 0.4)
    return x + 2.2


# Poly resistors, turned so both contacts face the channel. The PCell's l is one segment,
# as in the schematic, whose model adds the bends.

def rppd(x, width, segment, bends, end_a, end_b):
    cell = place("rppd", {"w": f"{width:g}u", "l": f"{segment:g}u", "b": bends, "ps": "0.18u"},
                 x + 0.2, 0, pya.DTrans.M0)
    pads = sorted(shape.dbox for shape in cell.shapes(layer["metal1"]).each())
    for pad, net in zip(pads, (end_a, end_b)):
        rise(net, x + 0.2 + pad.center().x, -pad.center().y)
    return x + 0.2 + cell.dbbox().right + 1.0


# MIM capacitor; the top plate is brought out on TopMetal1 to a Metal5 island

def stack(x, y):
    for metal in ("metal5", "metal4", "metal3"):
        square(metal, x, y, 0.2)
    for via in ("via4", "via3", "via2"):
        square(via, x, y, 0.095)
    square("metal2", x, y, 0.145)


def cmim(x, side, top_net, bottom_net):
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x + 0.6, 0)

    # bottom plate up to the left
    box("metal5", x, side + 0.6, x + 1.2, side + 2.0)
    stack(x + 0.6, side + 1.6)
    risers.append((x + 0.6, side + 1.455, bottom_net))

    # top plate right onto an island beyond the bottom plate
    island = x + 0.6 + side + 1.4
    box("topmetal1", x + 0.6 + side - 2.0, 1.0, island + 1.2, 2.64)
    box("metal5", island - 0.4, 1.0, island + 1.2, 4.2)
    square("topvia1", island + 0.4, 1.82, 0.21)
    stack(island + 0.4, 3.7)
    risers.append((island + 0.4, 3.555, top_net))
    return island + 2.4


# Row, left to right: input pair, preamp loads, bleed and the DDA's PMOS, DDA loads, tail,
# resistors, capacitors. The preamp outputs stay within the first 105 um.

x = 0.0
x = tap("ptap1", x, "vss")
x = split("nmos", x, 10.0, 0.4, 6, {"A": ("tail", "sp", "pre_n"), "B": ("tail", "sn", "pre_p")}, "ABBA", "vss", True)
x = tap("ptap1", x, "vss")
x = split("nmos", x, 1.25, 1.55, 1, {"A": ("pre_n", "vdd", "vdd"), "B": ("pre_p", "vdd", "vdd")}, "ABBA", "vss")
x = tap("ptap1", x, "vss")

x += 1.0
well_left = x - 0.8
x = tap("ntap1", x, "vdd")
x = mos("pmos", x, 4.0, 2.0, 3, "vdd", "bleed", "pre_n")
x = mos("pmos", x, 4.0, 2.0, 2, "vdd", "bleed", "bleed")
x = mos("pmos", x, 4.0, 2.0, 3, "vdd", "bleed", "pre_p")
x = tap("ntap1", x, "vdd")
x = split("pmos", x, 3.0, 0.5, 2, {"A": ("tm", "pre_p", "o1_p"), "B": ("tm", "pre_n", "o1_n")}, "ABBA", "vdd", True)
x = tap("ntap1", x, "vdd")
x = mos("pmos", x, 8.0, 2.0, 6, "vdd", "pbias", "tm")
x = tap("ntap1", x, "vdd")
x = mos("pmos", x, 8.0, 2.0, 6, "vdd", "pbias", "tf")
x = tap("ntap1", x, "vdd")
x = split("pmos", x, 3.0, 0.5, 2, {"A": ("tf", "fb_p", "o1_n"), "B": ("tf", "fb_n", "o1_p")}, "ABBA", "vdd", True)
x = tap("ntap1", x, "vdd")
x = mos("pmos", x, 8.0, 2.0, 2, "vdd", "pbias", "tdp")
x = mos("pmos", x, 4.0, 0.5, 2, "tdp", "dac_p", "o1_p")
x = mos("pmos", x, 4.0, 0.5, 2, "tdn", "dac_n", "o1_n")
x = mos("pmos", x, 8.0, 2.0, 2, "vdd", "pbias", "tdn")
x = tap("ntap1", x, "vdd")
well_right = x - 0.6
box("nwell", well_left, -0.8, well_right, 9.4)

x += 1.0
x = tap("ptap1", x, "vss")
x = split("nmos", x, 5.0, 1.0, 1, {"A": ("vss", "cm1_gate", "o1_p"), "B": ("vss", "cm1_gate", "o1_n")}, "ABBA", "vss")
x = tap("ptap1", x, "vss")
x = mos("nmos", x, 2.0, 2.0, 12, "vss", "nbias", "tail")
x = mos("nmos", x, 2.0, 2.0, 1, "vss", "nbias", "bleed")
x = tap("ptap1", x, "vss")

x = rppd(x, 1.0, 7.95, 5, "tdp", "tdn")
x = rppd(x, 0.5, 11.33, 31, "o1_p", "cm1_ctl")
x = rppd(x, 0.5, 11.33, 31, "o1_n", "cm1_ctl")
x = cmim(x, 8.0, "o1_p", "cm1_ctl")
x = cmim(x, 8.0, "o1_n", "cm1_ctl")
right = x

# Channel: one Metal3 track a net, labelled at its left end for a port. The preamp outputs
# take the lowest tracks, apart from each other and from the long tail track; the sense
# nodes take the top ones, so that no other net's riser crosses them.

PORTS = ["sp", "sn", "fb_p", "fb_n", "dac_p", "dac_n", "o1_p", "o1_n", "cm1_ctl", "cm1_gate",
         "nbias", "pbias", "vdd", "vss"]
ORDER = ["pre_n", "", "pre_p", "", "tail", "vss", "nbias", "bleed", "vdd", "pbias", "tm", "tf", "fb_p", "fb_n",
         "dac_p", "dac_n", "tdp", "tdn", "o1_p", "cm1_gate", "o1_n", "cm1_ctl", "sn", "sp"]
channel = 12.0
track_y = {net: channel + index * CHANNEL_PITCH for index, net in enumerate(ORDER) if net}
left = -1.0

xs = {}
for rx, ry, net in risers:
    ty = track_y[net]
    box("metal2", rx - 0.1, ry, rx + 0.1, ty + 0.145)
    square("via2", rx, ty, 0.095)
    xs.setdefault(net, []).append(rx)

for net, positions in xs.items():
    ty = track_y[net]
    start = left if net == "vss" else min(positions) - 0.2
    box("metal3", start, ty - TRACK_WIDTH / 2, max(max(positions) + 0.2, start + 1.0), ty + TRACK_WIDTH / 2)
    if net in PORTS:
        box("metal3_pin", start, ty - TRACK_WIDTH / 2, start + 0.6, ty + TRACK_WIDTH / 2)
        top.shapes(layer["metal3_pin"]).insert(pya.DText(net, pya.DTrans(start + 0.3, ty)))

# Guard ring: Activ in pSD, one row of contacts under a Metal1 ring, joined to the vss
# track at its left side. It is drawn here because ptap1 cells overlapping at the corners
# break the kit's contact-bar rules.

def ring_side(x1, y1, x2, y2):
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box("metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    horizontal = x2 - x1 > y2 - y1
    count = int(((x2 - x1 if horizontal else y2 - y1) - 1.2) / 0.4)
    for index in range(count):
        along = 0.6 + index * 0.4 + 0.2
        if horizontal:
            square("cont", x1 + along, (y1 + y2) / 2, 0.08)
        else:
            square("cont", (x1 + x2) / 2, y1 + along, 0.08)


bottom = snap(top.dbbox().bottom - 2.0)
ceiling = channel + len(ORDER) * CHANNEL_PITCH + 1.0
ring_left = left - 3.0
ring_right = right + 2.0
ring_side(ring_left, bottom, ring_right, bottom + 0.6)
ring_side(ring_left, ceiling, ring_right, ceiling + 0.6)
ring_side(ring_left, bottom, ring_left + 0.6, ceiling + 0.6)
ring_side(ring_right - 0.6, bottom, ring_right, ceiling + 0.6)
vss_y = track_y["vss"]
box("metal3", ring_left + 0.1, vss_y - TRACK_WIDTH / 2, left, vss_y + TRACK_WIDTH / 2)
square("via1", ring_left + 0.3, vss_y, 0.095)
square("metal2", ring_left + 0.3, vss_y, 0.2)
square("via2", ring_left + 0.3, vss_y, 0.095)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"core: {ring_right - ring_left:.1f} x {ceiling + 0.6 - bottom:.1f} um, {len(risers)} risers, {OUT}")
