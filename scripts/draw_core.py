# Draws the core (preamp and dda_in) from the kit's SG13_dev PCells into build/gds/core.gds.
#
# Two rows face a channel of Metal3 tracks: NMOS below on the vss rail, PMOS (and the
# preamp's NMOS loads) above on the vdd rail, mirrored so that both rows' gates face the
# channel. The rails are Metal1 and Metal2, 4 um wide, over a substrate or well tie, with
# their pins at the left end; sources are strapped to them or join on a Metal2 bus under
# their pair and its tail. Drains and gates rise on Metal2 from the lower row and drop on
# Metal4 from the upper one. Matched pairs are ABBA between dummies, the second half
# mirrored. sp and sn take the two lowest tracks over the whole input pair and swap tracks
# at its centre; every other differential pair of tracks lies between two vss shields,
# which join the guard ring. Sizes come from cir/preamp.spice and cir/dda_in.spice by
# instance name. Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py

import os
import re

import pya

OUT = "build/gds/core.gds"
CORE = "cir/core.spice"
NETLISTS = ["cir/preamp.spice", "cir/dda_in.spice"]


def fail(message):
    # RuntimeError, not SystemExit: klayout -zz exits 0 on SystemExit
    raise RuntimeError(f"draw_core: {message}")


# A stale GDS must not outlive a failed run
if os.path.exists(OUT):
    os.remove(OUT)


# Netlists

def spice_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    fail(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(u|n)?", text.lower())
    if not match:
        fail(f"{where}: cannot read the size {text!r}")
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]


devices = {}
for path in NETLISTS:
    for line in spice_lines(path):
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        name = tokens[0].lower()
        if name in devices:
            fail(f"{name} appears twice in {' and '.join(NETLISTS)}")
        devices[name] = {"model": positional[-1].lower(), "where": path, **params}

ports = None
for line in spice_lines(CORE):
    words = line.split()
    if words[0].lower() == ".subckt" and words[1] == "core":
        ports = words[2:]
if not ports:
    fail(f"no .subckt core in {CORE}")

MODEL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
drawn = set()


def take(name, pcell):
    if name not in devices:
        fail(f"{name} is drawn but is not in {' or '.join(NETLISTS)}")
    if name in drawn:
        fail(f"{name} is drawn twice")
    device = devices[name]
    if MODEL.get(device["model"]) != pcell:
        fail(f"{name} is a {device['model']} in {device['where']}, drawn as {pcell}")
    drawn.add(name)
    return device


def on_grid(value, name):
    if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
        fail(f"{name}: {value:g} um is off the 5 nm grid")
    return round(value / 0.005) * 0.005


def mos_size(name, pcell):
    """Finger width, length and finger count of a transistor, from its netlist line."""
    device = take(name, pcell)
    fingers = int(device.get("ng", "1"))
    finger = on_grid(um(device["w"], name) / fingers, name + " finger")
    return finger, on_grid(um(device["l"], name), name + " length"), fingers


# Layout

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "metal2_pin": (10, 2), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

PITCH = 0.8          # track pitch
TRACK_WIDTH = 0.2
T0 = 0.7             # lowest track above the lower row's edge
TOP_GAP = 0.2        # gate bars end this far from the channel
RAIL_WIDTH = 4.0     # Metal1 and Metal2, 2 um at least
FOOT = 1.65          # a device's footprint beyond its fingers: gate contact and spacing


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def pin(name, net, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2)
    top.shapes(layer[name]).insert(pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


# Tracks of the channel, from the lower row up. Nets on one track must not overlap; sp and
# sn swap tracks 0 and 1 at the input pair's centre.
TRACKS = [
    ["sp"], ["sn"], ["vss"],
    ["nbias", "cm1_gate"], ["vrst", "cm1_ctl"], ["vss"],
    ["pre_p"], ["pre_n"], ["vss"],
    ["o1_p"], ["o1_n"], ["vss"],
    ["tdp"], ["tdn"], ["vss"],
    ["fb_p"], ["fb_n"], ["vss"],
    ["dac_p"], ["dac_n"], ["vss"],
    ["bleed", "pbias"],
]
PAIRS = [("pre_p", "pre_n"), ("o1_p", "o1_n"), ("tdp", "tdn"), ("fb_p", "fb_n"), ("dac_p", "dac_n")]
track_y = [T0 + index * PITCH for index in range(len(TRACKS))]
TOP_EDGE = track_y[-1] + T0

risers = []      # (x, y of the pad, net, +1 for the lower row, -1 for the upper)
covers = {}      # net: x that its track must reach
labelled = set()


class Row:
    """A row of devices in its own frame: y = 0 at the channel edge, negative away from it."""

    def __init__(self, y0, sign, rail):
        self.y0, self.sign, self.rail = y0, sign, rail
        self.bottoms = []    # finger bottoms
        self.links = []      # (x, finger bottom, net, "rail" or "bus")

    def y(self, local):
        return self.y0 + self.sign * local

    def box(self, name, x1, y1, x2, y2):
        box(name, x1, self.y(y1), x2, self.y(y2))

    def square(self, name, x, y, half):
        box(name, x - half, self.y(y) - half, x + half, self.y(y) + half)

    def place(self, pcell, params, x, y, mirror=False):
        cell = layout.create_cell(pcell, "SG13_dev", params)
        trans = pya.DTrans.M0 if mirror != (self.sign < 0) else pya.DTrans.R0
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, self.y(y)) * trans))
        return cell


lower = Row(0.0, 1, "vss")
upper = Row(TOP_EDGE, -1, "vdd")


def rise(row, net, x, y):
    """A pad on Metal1 at (x, y); from the lower row Metal2 rises from it, from the upper row
    a via stack takes it to Metal4."""
    row.square("metal1", x, y, 0.145)
    row.square("via1", x, y, 0.095)
    if row.sign < 0:
        for metal, via in (("metal2", "via2"), ("metal3", "via3")):
            row.box(metal, x - 0.145, y - 0.26, x + 0.145, y + 0.26)
            row.square(via, x, y, 0.095)
    risers.append((x, row.y(y), net, row.sign))


# MOS devices

def mos(row, kind, x, finger, length, fingers, even, odd, gate, flip=False):
    """One PCell in the footprint from x. even and odd are (net, how) for the diffusion
    stripes counted from the gate contact's far side, how being "rise", "bus" or "rail";
    gate is (net, "rise") or (net, "tie") to the stripe beside the contact. Without flip the
    contact is on the right. Returns the footprint's right end."""
    pitch = length + 0.38
    x0 = x + (FOOT - 0.3 if flip else 0.0)
    bottom = -TOP_GAP - 0.6 - finger
    row.place(kind, {"w": f"{finger * fingers:.6g}u", "l": f"{length:.6g}u", "ng": fingers}, x0, bottom)
    row.bottoms.append(bottom)
    stripes = []
    for index in range(fingers + 1):
        center = x0 + 0.15 + index * pitch
        net, how = odd if (fingers - index if flip else index) % 2 else even
        stripes.append((center, net, how))
        if how == "rise":
            rise(row, net, center, bottom + finger - 0.255)
        elif how in ("rail", "bus"):
            row.links.append((center, bottom, net, how))
        else:
            fail(f"unknown connection {how}")

    # gate bar beyond the fingers, contacted beside the last diffusion
    ceiling = bottom + finger
    if flip:
        contact = x0 + 0.15 - 0.6
        row.box("gatpoly", contact - 0.15, ceiling + 0.10, x0 + fingers * pitch - 0.04, ceiling + 0.60)
        side = stripes[0]
    else:
        contact = x0 + 0.15 + fingers * pitch + 0.6
        row.box("gatpoly", x0 + 0.34, ceiling + 0.10, contact + 0.15, ceiling + 0.60)
        side = stripes[-1]
    row.square("cont", contact, ceiling + 0.38, 0.08)
    row.box("metal1", contact - 0.15, ceiling + 0.22, contact + 0.15, ceiling + 0.54)
    net, how = gate
    if how == "rise":
        rise(row, net, contact, ceiling + 0.38)
    elif how == "tie" and side[1:] == (net, "rail"):
        row.box("metal1", side[0] - 0.08, ceiling - 0.1, side[0] + 0.08, ceiling + 0.54)
        row.box("metal1", min(side[0] - 0.08, contact), ceiling + 0.22, max(side[0] + 0.08, contact), ceiling + 0.54)
    else:
        fail(f"gate {gate} cannot tie to the stripe beside it, {side[1:]}")
    return x + fingers * pitch + FOOT


def single(row, kind, x, name, even, odd, gate):
    finger, length, fingers = mos_size(name, kind)
    return mos(row, kind, x, finger, length, fingers, even, odd, gate)


def pair(row, kind, x, a, b, conn_a, conn_b):
    """Common-centroid row of a matched pair between two dummies: A B B A, the second half
    mirrored. ABBA cannot centre an odd finger count n = 2k + 1; that is drawn A B A B in
    runs of k, 2k, k + 1 and 1 fingers, whose centroids nearly agree. Returns the right end
    and the centre."""
    size = mos_size(a, kind)
    if mos_size(b, kind) != size:
        fail(f"{a} and {b} differ in size; their common-centroid row needs a matched pair")
    finger, length, fingers = size
    half = fingers // 2
    if fingers % 2:
        runs = [("A", half, False), ("B", 2 * half, False), ("A", half + 1, True), ("B", 1, True)]
    else:
        runs = [("A", half, False), ("B", half, False), ("B", half, True), ("A", half, True)]
    conn = {"A": conn_a, "B": conn_b}
    gates = {"A": [], "B": []}
    dummy = ((row.rail, "rail"), (row.rail, "rail"), (row.rail, "tie"))
    start = x
    x = mos(row, kind, x, finger, length, 1, *dummy)
    centre = None
    for letter, count, flip in runs:
        if not count:
            continue
        if flip and centre is None:
            centre = x
        first = x + (FOOT - 0.3 if flip else 0.0) + 0.34 + length / 2
        gates[letter] += [first + index * (length + 0.38) for index in range(count)]
        x = mos(row, kind, x, finger, length, count, *conn[letter], flip=flip)
    x = mos(row, kind, x, finger, length, 1, *dummy, flip=True)
    offset = abs(sum(gates["A"]) - sum(gates["B"])) / fingers
    if offset > 0.005:
        print(f"core: {a} and {b}, {fingers} fingers each, have gate centroids {offset:.2f} um apart")
    # the gate nets' tracks cover the whole row, so that both see all its drains
    for net, _ in (conn_a[2], conn_b[2]):
        covers.setdefault(net, []).extend((start, x))
    # a flipped device ends at its diffusion: room for the next one's
    return x + 1.0, centre


def finish(row, right, tie_left):
    """Rail with a well or substrate tie under it from tie_left, buses and the straps to
    them, once every device is placed."""
    bus_y = min(row.bottoms) - 0.75
    rail_top = bus_y - 0.9
    row.box("metal1", -1.0, rail_top - RAIL_WIDTH, right, rail_top)
    row.box("metal2", -1.0, rail_top - RAIL_WIDTH, right, rail_top)
    row.box("activ", tie_left, rail_top - 2.0, right - 0.3, rail_top - 1.0)
    if row.rail == "vss":
        row.box("psd", tie_left - 0.2, rail_top - 2.2, right - 0.1, rail_top - 0.8)
    for column in range(int((right - 0.3 - tie_left - 0.16) / 0.4)):
        for line in (1.3, 1.7):
            row.square("cont", tie_left + 0.3 + column * 0.4, rail_top - line, 0.08)
    for column in range(int((right + 0.7) / 0.6)):
        for line in range(int(RAIL_WIDTH / 0.6)):
            row.square("via1", -0.7 + column * 0.6, rail_top - 0.3 - line * 0.6, 0.095)
    buses = {}
    for x, bottom, net, how in row.links:
        if how == "rail":
            if net != row.rail:
                fail(f"{net} strapped to the {row.rail} rail")
            row.box("metal1", x - 0.08, rail_top - 0.3, x + 0.08, bottom + 0.1)
        else:
            row.box("metal1", x - 0.08, bus_y, x + 0.08, bottom + 0.1)
            row.square("metal1", x, bus_y, 0.145)
            row.square("via1", x, bus_y, 0.095)
            buses.setdefault(net, []).append(x)
    for net, xs in buses.items():
        row.box("metal2", min(xs) - 0.3, bus_y - 0.3, max(xs) + 0.3, bus_y + 0.3)
    row.rail_top = rail_top
    row.right = right
    pin("metal2_pin", row.rail, -1.0, row.y(rail_top - RAIL_WIDTH), 0.0, row.y(rail_top))
    labelled.add(row.rail)
    return rail_top


# Poly resistors, contacts toward the channel. The PCell's l is one segment, as in the
# schematic, whose model adds the bends.

def rppd(row, x, name, end_a, end_b):
    device = take(name, "rppd")
    params = {"w": f"{um(device['w'], name):g}u", "l": f"{um(device['l'], name):g}u",
              "b": int(device.get("b", "0")), "ps": f"{um(device.get('ps', '0.18u'), name):g}u"}
    top_y = -TOP_GAP - 0.6
    cell = row.place("rppd", params, x + 0.2, top_y, mirror=True)
    pads = sorted(shape.dbox for shape in cell.shapes(layer["metal1"]).each())
    if len(pads) != 2:
        fail(f"{name}: the PCell drew {len(pads)} Metal1 pads")
    for pad, net in zip(pads, (end_a, end_b)):
        rise(row, net, x + 0.2 + pad.center().x, top_y - pad.center().y)
    return x + 0.2 + cell.dbbox().right + 1.0


# MIM capacitor below the channel; the top plate is brought out on TopMetal1 to a Metal5 island

def stack(row, net, x, y):
    for metal in ("metal5", "metal4", "metal3"):
        row.square(metal, x, y, 0.2)
    for via in ("via4", "via3", "via2"):
        row.square(via, x, y, 0.095)
    row.square("metal2", x, y, 0.145)
    risers.append((x, row.y(y), net, row.sign))


def cmim(row, x, name, top_net, bottom_net):
    device = take(name, "cmim")
    width, height = um(device["w"], name), um(device["l"], name)
    base = -TOP_GAP - 0.3 - height - 2.0
    row.place("cmim", {"w": f"{width:g}u", "l": f"{height:g}u"}, x + 0.6, base)

    # bottom plate up to the left
    row.box("metal5", x, base + height + 0.6, x + 1.2, base + height + 2.0)
    stack(row, bottom_net, x + 0.6, base + height + 1.6)

    # top plate right onto an island beyond the bottom plate
    island = x + 0.6 + width + 1.4
    row.box("topmetal1", x + 0.6 + width - 2.0, base + 1.0, island + 1.2, base + 2.64)
    row.box("metal5", island - 0.4, base + 1.0, island + 1.2, base + 4.2)
    row.square("topvia1", island + 0.4, base + 1.82, 0.21)
    stack(row, top_net, island + 0.4, base + 3.7)
    return island + 2.4


# Lower row: input pair, preamp tail, bleed reference, o1 loads, then the passives

x, centre = pair(lower, "nmos", 0.0, "xm1", "xm2",
                 (("tail", "bus"), ("pre_n", "rise"), ("sp", "rise")),
                 (("tail", "bus"), ("pre_p", "rise"), ("sn", "rise")))
x = single(lower, "nmos", x, "xt", ("vss", "rail"), ("tail", "bus"), ("nbias", "rise"))
x = single(lower, "nmos", x, "xbn", ("vss", "rail"), ("casc", "bus"), ("nbias", "rise"))
x = single(lower, "nmos", x, "xbc", ("casc", "bus"), ("bleed", "rise"), ("vrst", "rise"))
x, _ = pair(lower, "nmos", x, "xlp", "xln",
            (("vss", "rail"), ("o1_p", "rise"), ("cm1_gate", "rise")),
            (("vss", "rail"), ("o1_n", "rise"), ("cm1_gate", "rise")))
finish(lower, x, -0.8)

x += 1.0
x = cmim(lower, x, "xccp", "o1_p", "cm1_ctl")
x = rppd(lower, x, "xrcp", "o1_p", "cm1_ctl")
x = rppd(lower, x, "xrcn", "cm1_ctl", "o1_n")
x = cmim(lower, x, "xccn", "o1_n", "cm1_ctl")
x = rppd(lower, x, "xrd", "tdp", "tdn")
lower_right = x

# Upper row: preamp loads (NMOS, outside the well), bleed pair and its reference, the DDA's
# main pair and tail, feedback tail and pair, trim pair between its two tails

x, _ = pair(upper, "nmos", 0.0, "xl1", "xl2",
            (("pre_n", "rise"), ("vdd", "rail"), ("vdd", "tie")),
            (("pre_p", "rise"), ("vdd", "rail"), ("vdd", "tie")))
well_left = x + 2.0
x, _ = pair(upper, "pmos", well_left + 1.0, "xb1", "xb2",
            (("vdd", "rail"), ("pre_n", "rise"), ("bleed", "rise")),
            (("vdd", "rail"), ("pre_p", "rise"), ("bleed", "rise")))
x = single(upper, "pmos", x, "xbd", ("vdd", "rail"), ("bleed", "rise"), ("bleed", "rise"))
x, _ = pair(upper, "pmos", x, "xmp", "xmn",
            (("tm", "bus"), ("o1_p", "rise"), ("pre_p", "rise")),
            (("tm", "bus"), ("o1_n", "rise"), ("pre_n", "rise")))
x = single(upper, "pmos", x, "xtm", ("vdd", "rail"), ("tm", "bus"), ("pbias", "rise"))
x = single(upper, "pmos", x, "xtf", ("vdd", "rail"), ("tf", "bus"), ("pbias", "rise"))
x, _ = pair(upper, "pmos", x, "xfp", "xfn",
            (("tf", "bus"), ("o1_n", "rise"), ("fb_p", "rise")),
            (("tf", "bus"), ("o1_p", "rise"), ("fb_n", "rise")))
x = single(upper, "pmos", x, "xtdp", ("vdd", "rail"), ("tdp", "rise"), ("pbias", "rise"))
x, _ = pair(upper, "pmos", x, "xdp", "xdn",
            (("tdp", "rise"), ("o1_p", "rise"), ("dac_p", "rise")),
            (("tdn", "rise"), ("o1_n", "rise"), ("dac_n", "rise")))
x = single(upper, "pmos", x, "xtdn", ("vdd", "rail"), ("tdn", "rise"), ("pbias", "rise"))
x += 1.0
rail_top = finish(upper, x, well_left + 0.6)
upper.box("nwell", well_left, rail_top - RAIL_WIDTH, x, 0.0)

missing = sorted(set(devices) - drawn)
if missing:
    fail(f"not drawn, though in the netlists: {', '.join(missing)}")


# Channel. Each riser lands on its net's track; a pair's two tracks span the same length.

track_of = {}
for index, nets in enumerate(TRACKS):
    for net in nets:
        if net != "vss":
            track_of[net] = index
partner = {a: b for a, b in PAIRS}
partner.update({b: a for a, b in PAIRS})

xs = {}
for rx, ry, net, sign in risers:
    if net not in track_of:
        fail(f"{net} has no track")
    xs.setdefault(net, []).append(rx)
for net in ("sp", "sn"):
    for rx in xs.get(net, []):
        if abs(rx - centre) < 0.8:
            fail(f"a {net} riser at {rx:.2f} sits in the sense nodes' crossover")


def twisted(net, rx):
    if net not in ("sp", "sn"):
        return track_of[net]
    return int((net == "sp") == (rx > centre))


for rx, ry, net, sign in risers:
    ty = track_y[twisted(net, rx)]
    if sign > 0:
        box("metal2", rx - 0.1, ry - 0.145, rx + 0.1, ty + 0.145)
        square("via2", rx, ty, 0.095)
    else:
        box("metal4", rx - 0.1, ty - 0.145, rx + 0.1, ry + 0.145)
        square("via3", rx, ty, 0.095)


def span(net):
    positions = [x for each in (net, partner.get(net)) for x in xs.get(each, []) + covers.get(each, [])]
    return min(positions) - 0.3, max(max(positions) + 0.3, min(positions) + 1.0)


def track(net, index, start, end):
    ty = track_y[index]
    box("metal3", start, ty - TRACK_WIDTH / 2, end, ty + TRACK_WIDTH / 2)


# sp and sn: sp on track 0 left of the centre and on track 1 right of it, sn the other
# way, across on Metal4
left, right = span("sp")
left, right = min(left, span("sn")[0]), max(right, span("sn")[1])
track("sp", 0, left, centre + 0.1)
box("metal3", centre - 0.1, track_y[0] - 0.1, centre + 0.1, track_y[1] + 0.1)
track("sp", 1, centre - 0.1, right)
track("sn", 1, left, centre - 0.505)
track("sn", 0, centre + 0.505, right)
box("metal4", centre - 0.795, track_y[1] - 0.1, centre + 0.75, track_y[1] + 0.1)
box("metal4", centre + 0.55, track_y[0] - 0.145, centre + 0.75, track_y[1] + 0.1)
square("via3", centre - 0.65, track_y[1], 0.095)
square("via3", centre + 0.65, track_y[0], 0.095)
for net, index in (("sp", 0), ("sn", 1)):
    pin("metal3_pin", net, left, track_y[index] - 0.1, left + 0.6, track_y[index] + 0.1)
    labelled.add(net)

for index, nets in enumerate(TRACKS):
    if index < 2 or nets == ["vss"]:
        continue
    ends = []
    for net in nets:
        if net not in xs:
            fail(f"{net} has a track but no riser")
        start, end = span(net)
        ends.append((start, end, net))
    ends.sort()
    for (s1, e1, n1), (s2, e2, n2) in zip(ends, ends[1:]):
        if s2 < e1 + 1.0:
            fail(f"{n1} and {n2} overlap on track {index}")
    for start, end, net in ends:
        track(net, index, start, end)
        if net in ports:
            pin("metal3_pin", net, start, track_y[index] - 0.1, start + 0.6, track_y[index] + 0.1)
            labelled.add(net)


# Guard ring: Activ in pSD, two rows of contacts under a Metal1 ring. It is drawn here
# because ptap1 cells overlapping at the corners break the kit's contact-bar rules.

def ring_side(x1, y1, x2, y2, horizontal, margin):
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    reach = 0.1 if horizontal else -0.9     # the sides' Metal1 overlaps at the corners
    box("metal1", x1 + 0.1, y1 + reach, x2 - 0.1, y2 - reach)
    length = (x2 - x1 if horizontal else y2 - y1) - 2 * margin
    for index in range(int((length - 0.16) / 0.4) + 1):
        along = margin + 0.08 + index * 0.4
        for across in (0.3, 0.7):
            if horizontal:
                square("cont", x1 + along, y1 + across, 0.08)
            else:
                square("cont", x1 + across, y1 + along, 0.08)


inner = top.dbbox()
ring_left = snap(-3.5)
ring_right = snap(max(lower_right, upper.right) + 2.5)
ring_bottom = snap(inner.bottom - 1.5)
ring_top = snap(inner.top + 1.5)
ring_side(ring_left, ring_bottom - 1.0, ring_right + 1.0, ring_bottom, True, 0.22)
ring_side(ring_left, ring_top, ring_right + 1.0, ring_top + 1.0, True, 0.22)
ring_side(ring_left, ring_bottom, ring_left + 1.0, ring_top, False, 0.22)
ring_side(ring_right, ring_bottom, ring_right + 1.0, ring_top, False, 0.22)

# vss: shields between the pairs, joined on Metal2 over both ring sides; the lower rail
# strapped to the ring's bottom side
shield_top = max(track_y[index] for index, nets in enumerate(TRACKS) if nets == ["vss"]) + 0.3
for strap in (ring_left + 0.5, ring_right + 0.5):
    box("metal2", strap - 0.3, ring_bottom - 0.9, strap + 0.3, shield_top)
    for step in range(int((shield_top - ring_bottom + 0.5) / 0.6)):
        square("via1", strap, ring_bottom - 0.6 + step * 0.6, 0.095)
for index, nets in enumerate(TRACKS):
    if nets == ["vss"]:
        track("vss", index, ring_left + 0.2, ring_right + 0.8)
        for strap in (ring_left + 0.5, ring_right + 0.5):
            square("via2", strap, track_y[index], 0.095)
rail_bottom = lower.y(lower.rail_top - RAIL_WIDTH)
for index in range(int((lower.right + 1.0) / 25.0) + 1):
    strap = min(-0.5 + index * 25.0, lower.right - 0.5)
    box("metal1", strap - 0.5, ring_bottom - 0.2, strap + 0.5, rail_bottom + 0.2)

unlabelled = [net for net in ports if net not in labelled]
if unlabelled:
    fail(f"ports without a pin: {', '.join(unlabelled)}")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"core: {ring_right - ring_left + 1.0:.1f} x {ring_top - ring_bottom + 2.0:.1f} um, "
      f"{len(risers)} risers, sp/sn crossover at x = {centre:.2f}, {OUT}")
