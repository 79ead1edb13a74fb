# Integrator D layout

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout/integrator_d.gds"

# device sizes from cells/ota.spice and cells/integrator_d.spice
# name: model, w (um), l (um), fingers, drain, gate, source
DEVICES = {
    "mp_diode": ("pmos", 16, 1, 4, "ibias", "ibias", "vdd"),
    "mp_tail": ("pmos", 128, 1, 32, "tail", "ibias", "vdd"),
    "mp_top_p": ("pmos", 52, 1, 13, "cp", "ibias", "vdd"),
    "mp_top_n": ("pmos", 52, 1, 13, "cn", "ibias", "vdd"),
    "mp_nbias": ("pmos", 12, 1, 3, "rep", "ibias", "vdd"),
    "mp_ncas": ("pmos", 1, 1, 1, "ncas", "ibias", "vdd"),
    "mp_inp": ("pmos", 100, 0.5, 10, "fn", "sumn", "tail"),
    "mp_inn": ("pmos", 100, 0.5, 10, "fp", "sump", "tail"),
    "mp_cas_p": ("pmos", 16, 0.5, 4, "outp", "pcas", "cp"),
    "mp_cas_n": ("pmos", 16, 0.5, 4, "outn", "pcas", "cn"),
    "mn_cas_p": ("nmos", 120, 0.3, 12, "outp", "gcp", "fp"),
    "mn_cas_n": ("nmos", 120, 0.3, 12, "outn", "gcn", "fn"),
    "mp_bt_p": ("pmos", 6, 1, 2, "btp", "ibias", "vdd"),
    "mp_bs_p": ("pmos", 4, 1, 1, "gcp", "fp", "btp"),
    "mp_br_p": ("pmos", 4, 1, 1, "bdp", "ync", "btp"),
    "mn_bd_p": ("nmos", 1, 2, 1, "bdp", "bdp", "vss"),
    "mn_bm_p": ("nmos", 1, 2, 1, "gcp", "bdp", "vss"),
    "mp_bt_n": ("pmos", 6, 1, 2, "btn", "ibias", "vdd"),
    "mp_bs_n": ("pmos", 4, 1, 1, "gcn", "fn", "btn"),
    "mp_br_n": ("pmos", 4, 1, 1, "bdn", "ync", "btn"),
    "mn_bd_n": ("nmos", 1, 2, 1, "bdn", "bdn", "vss"),
    "mn_bm_n": ("nmos", 1, 2, 1, "gcn", "bdn", "vss"),
    "mn_fix_p": ("nmos", 65, 0.5, 13, "fp", "nbias", "vss"),
    "mn_fix_n": ("nmos", 65, 0.5, 13, "fn", "nbias", "vss"),
    "mn_ctl_p": ("nmos", 130, 0.5, 26, "fp", "vcmfb", "vss"),
    "mn_ctl_n": ("nmos", 130, 0.5, 26, "fn", "vcmfb", "vss"),
    "mn_rep_sink": ("nmos", 20, 0.5, 4, "rep", "nbias", "vss"),
    "mp_rep_tail": ("pmos", 2, 1, 1, "rep_tail", "ibias", "vdd"),
    "mp_rep_in": ("pmos", 2, 1, 1, "rep_diode", "rep", "rep_tail"),
    "mp_rep_ref": ("pmos", 2, 1, 1, "nbias", "ync", "rep_tail"),
    "mn_rep_diode": ("nmos", 1, 2, 1, "rep_diode", "rep_diode", "vss"),
    "mn_rep_mirror": ("nmos", 1, 2, 1, "nbias", "rep_diode", "vss"),
    "mn_nc_diode": ("nmos", 15.5, 0.13, 1, "ncas", "ncas", "ync"),
    "mn_nc_drop": ("nmos", 1.2, 0.13, 1, "ync", "ncas", "vss"),
    "mn_pc_sink": ("nmos", 6.6, 0.5, 1, "pcas", "nbias", "vss"),
    "mp_pc_diode": ("pmos", 2, 0.5, 1, "pcas", "pcas", "ypc"),
    "mp_pc_drop": ("pmos", 1, 2, 1, "ypc", "pcas", "vdd"),
    "mn_s1_ref_p": ("nmos", 0.3, 0.25, 1, "sp_top", "cmfb1", "nbias"),
    "mn_s1_ref_n": ("nmos", 0.3, 0.25, 1, "sn_top", "cmfb1", "nbias"),
    "mn_s1_cm_p": ("nmos", 0.3, 0.25, 1, "sp_bot", "cmfb1", "vcmo"),
    "mn_s1_cm_n": ("nmos", 0.3, 0.25, 1, "sn_bot", "cmfb1", "vcmo"),
    "mn_s2_fb_p": ("nmos", 0.3, 0.25, 1, "sp_top", "cmfb2", "vcmfb"),
    "mn_s2_fb_n": ("nmos", 0.3, 0.25, 1, "sn_top", "cmfb2", "vcmfb"),
    "mn_s2_out_p": ("nmos", 0.5, 1, 1, "sp_bot", "cmfb2_slow", "outp"),
    "mn_s2_out_n": ("nmos", 0.5, 1, 1, "sn_bot", "cmfb2_slow", "outn"),
    "mn_reset_p": ("nmos", 0.6, 0.5, 1, "sump", "reset", "vcmx"),
    "mn_reset_n": ("nmos", 0.6, 0.5, 1, "sumn", "reset", "vcmx"),
    "mn_short": ("nmos", 12, 0.6, 3, "outp", "reset", "outn"),
}

# OTA resistor, straight rhigh
# name: w (um), l (um), first end, second end
RESISTORS = {
    "r_out_gate": (0.5, 9, "cmfb2", "cmfb2_slow"),
}

# OTA capacitors
# name: side (um), top plate, bottom plate
CAPACITORS = {
    "cc_p": (8, "vcmfb", "outp"),
    "cc_n": (8, "vcmfb", "outn"),
    "cs_p": (5.8, "sp_top", "sp_bot"),
    "cs_n": (5.8, "sn_top", "sn_bot"),
    "cx_p": (16, "outp", "vss"),
    "cx_n": (16, "outn", "vss"),
    "cc_rep": (10, "rep", "nbias"),
}

# D array arrangement, p for XDp and n for XDn columns, alternating so that few columns of one side are neighbours
D_COLUMNS = "pnpnpnnpnpnp"
D_ROWS = 10

# row order, mirrored about the middle where devices are matched
NMOS_ROW = ["mn_rep_diode", "mn_rep_mirror", "mn_rep_sink", "mn_nc_diode", "mn_nc_drop", "mn_pc_sink",
            "mn_bd_p", "mn_bm_p", "mn_ctl_p", "mn_fix_p", "mn_cas_p", "mn_cas_n", "mn_fix_n", "mn_ctl_n", "mn_bm_n", "mn_bd_n",
            "mn_s1_ref_p", "mn_s1_ref_n", "mn_s1_cm_p", "mn_s1_cm_n", "mn_s2_fb_p", "mn_s2_fb_n", "r_out_gate", "mn_s2_out_p", "mn_s2_out_n",
            "mn_reset_p", "mn_reset_n", "mn_short"]
PMOS_ROW = ["mp_ncas", "mp_rep_tail", "mp_rep_in", "mp_rep_ref", "mp_nbias", "mp_diode", "mp_pc_diode", "mp_pc_drop", "mp_bt_p", "mp_bs_p", "mp_br_p",
            "mp_top_p", "mp_cas_p", "mp_cas_n", "mp_top_n", "mp_br_n", "mp_bs_n", "mp_bt_n", "mp_tail"]
# input pair in halves, common centroid between two dummies
PAIR_ROW = ["dummy", "mp_inp", "mp_inn", "mp_inn", "mp_inp", "dummy"]

PORTS = ["sump", "sumn", "outp", "outn", "ibias", "vcmo", "vcmx", "cmfb1", "cmfb2", "reset", "vdd", "vss"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
    "m5": (67, 0), "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "nwell": (31, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
PAD = 0.4
TRUNK_PITCH = 0.8
SLOT_MIN = 3.2
RISERS = {"s": 0.6, "d": 1.5, "g": 2.4}

# read the D array's units and fraction cell from the solver's file
cap_d = (ROOT / "cells/capacitors.spice").read_text().split(".subckt cap_d ")[1].split(".ends")[0]
D_UNITS = int(cap_d.split("Xunits")[1].split("m=")[1].split()[0])
D_FRACTION = tuple(float(cap_d.split("Xfraction")[1].split(f"{key}=")[1].split("u")[0]) for key in "wl")
assert D_COLUMNS.count("p") * D_ROWS == D_UNITS == D_COLUMNS.count("n") * D_ROWS, "D array does not hold cap_d"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator_d")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, side):
    rect(cell, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with a pad on each metal."""
    for level in range(low, high + 1):
        square(cell, METALS[level - 1], x, y, PAD)
        if level < high:
            square(cell, f"via{level}", x, y, 0.19)


def pcell(kind, **values):
    return layout.create_cell(kind, "SG13_dev", values)


def boxes(cell, name):
    found = [shape.dbbox() for shape in cell.shapes(layer[name]).each() if not shape.is_text()]
    return sorted(set((box.left, box.bottom, box.right, box.top) for box in found))


def transistor(name, model, w, l, fingers):
    """One device in a slot of its own, fingers joined, with a riser point for each terminal."""
    device = pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=fingers)
    finger = w / fingers
    stripes = [box for box in boxes(device, "m1") if box[1] == 0 and abs(box[3] - finger) < 1e-6]
    gates = [box for box in boxes(device, "poly") if box[3] > finger]
    width = device.dbbox().width()
    slot = max(width + 1.0, SLOT_MIN)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0.5, 0)))
    stripes = [(0.5 + left, 0.5 + right) for left, _, right, _ in stripes]
    centres = [0.5 + (left + right) / 2 for left, _, right, _ in gates]
    left_end, right_end = 0.2, slot - 0.4

    # join the gates above the fingers
    rect(cell, "poly", min(0.5 + gates[0][0], centres[0] - 0.2), finger + 0.10, max(0.5 + gates[-1][2], centres[-1] + 0.2), finger + 0.50)
    for x in centres:
        square(cell, "cont", x, finger + 0.32, 0.16)
    rect(cell, "m1", left_end, finger + 0.19, right_end, finger + 0.65)

    # join the sources below
    for left, right in stripes[0::2]:
        rect(cell, "m1", left, -0.35, right, 0)
    rect(cell, "m1", left_end, -0.65, right_end, -0.35)

    # join the drains on Metal2 across the middle
    # A finger under 0.5 um gets a wider drain pad, since the narrow one is under the least Metal1 area.
    pad = 0.145 if finger >= 0.5 else 0.2
    for left, right in stripes[1::2]:
        x = (left + right) / 2
        rect(cell, "m1", x - pad, finger / 2 - 0.145, x + pad, finger / 2 + 0.145)
        square(cell, "via1", x, finger / 2, 0.19)
    rect(cell, "m2", left_end, finger / 2 - 0.15, right_end, finger / 2 + 0.15)

    points = {"s": (RISERS["s"], -0.5, 1), "d": (RISERS["d"], finger / 2, 2), "g": (RISERS["g"], finger + 0.45, 1)}
    return cell, slot, finger, points


def resistor(name, w, l):
    """A straight rhigh in a slot of its own, its lower end carried sideways on Metal1 to a riser of its own."""
    device = pcell("rhigh", w=f"{w:g}u", l=f"{l:g}u", b=0)
    outline = device.dbbox()
    lift = -outline.bottom
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0.5, lift)))
    low, *_, high = sorted(boxes(device, "m1"), key=lambda pad: pad[1])
    rect(cell, "m1", 0.5 + low[0], lift + low[1], RISERS["g"] + 0.2, lift + low[3])
    points = {"a": (0.5 + (high[0] + high[2]) / 2, lift + (high[1] + high[3]) / 2, 1),
              "b": (RISERS["g"], lift + (low[1] + low[3]) / 2, 1)}
    return cell, max(outline.width() + 1.0, SLOT_MIN), outline.height(), points


class Router:
    """Trunks on Metal4 in the channel; Metal3 risers from below and Metal5 risers from above."""

    def __init__(self):
        self.nets = []
        self.taps = {}

    def trunk(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def tap(self, net, x, y, level):
        self.trunk(net)
        self.taps.setdefault(net, []).append((x, y, level))

    def draw(self, bottom):
        """Draw every trunk, its risers and via stacks, and the port labels."""
        self.y = {net: bottom + TRUNK_PITCH * index for index, net in enumerate(self.nets)}
        for net, points in self.taps.items():
            y_trunk = self.y[net]
            xs = [x for x, _, _ in points]
            rect(top, "m4", min(xs) - 0.4, y_trunk - 0.2, max(xs) + 0.4, y_trunk + 0.2)
            for x, y, level in points:
                if level < 5 and y < y_trunk:
                    stack(top, x, y, level, 3)
                    rect(top, "m3", x - 0.12, y, x + 0.12, y_trunk)
                    stack(top, x, y_trunk, 3, 4)
                else:
                    stack(top, x, y, level, 5)
                    rect(top, "m5", x - 0.12, y_trunk, x + 0.12, y)
                    stack(top, x, y_trunk, 4, 5)
        for net in PORTS:
            points = self.taps[net]
            x = min(x for x, _, _ in points) - 0.2
            top.shapes(layout.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, self.y[net]))))


router = Router()

# place the NMOS row with its active tops at y = 0, after a slot for the tie riser
x = SLOT_MIN
deepest = 0.0
for name in NMOS_ROW:
    if name in RESISTORS:
        w, l, *nets = RESISTORS[name]
        cell, slot, finger, points = resistor(name, w, l)
        terminals = "ab"
    else:
        model, w, l, fingers, *nets = DEVICES[name]
        cell, slot, finger, points = transistor(name, model, w, l, fingers)
        terminals = "dgs"
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, -finger)))
    deepest = max(deepest, finger)
    for terminal, net in zip(terminals, nets):
        px, py, level = points[terminal]
        router.tap(net, x + px, py - finger, level)
    x += slot
nmos_end = x

# tie the substrate below the row
tie_y = -deepest - 2.0
tie_length = nmos_end - 0.4
top.insert(db.DCellInstArray(pcell("ptap1", w=f"{tie_length:.2f}u", l="1u").cell_index(), db.DTrans(0.2, tie_y)))
router.tap("vss", 0.6, tie_y + 0.5, 1)

# lay out the PMOS rows, whose height waits for the channel
pmos_cells = []
x = SLOT_MIN
for name in PMOS_ROW:
    model, w, l, fingers, drain, gate, source = DEVICES[name]
    cell, slot, finger, points = transistor(name, model, w, l, fingers)
    pmos_cells.append((cell, x, finger, points, (drain, gate, source)))
    x += slot
main_end = x

# keep the input pair in a well of its own, since its body is the tail
x += 3.0
pair_start = x
x += SLOT_MIN
for index, name in enumerate(PAIR_ROW):
    if name == "dummy":
        _, w, l, fingers, *_ = DEVICES["mp_inp"]
        cell, slot, finger, points = transistor(f"mp_dummy_{index}", "pmos", w / fingers, l, 1)
        nets = ("tail", "tail", "tail")
    else:
        model, w, l, fingers, drain, gate, source = DEVICES[name]
        cell, slot, finger, points = transistor(f"{name}_{index}", model, w / 2, l, fingers // 2)
        nets = (drain, gate, source)
    pmos_cells.append((cell, x, finger, points, nets))
    x += slot
pair_end = x

# set the OTA capacitors beside the rows
caps_start = max(nmos_end, pair_end) + 4.0
cap_sites = []
x = caps_start
for group in (("cx_p", "cx_n"), ("cc_p", "cc_n"), ("cs_p", "cs_n"), ("cc_rep",)):
    side = CAPACITORS[group[0]][0]
    cap_sites += list(zip(group, (x, x), (+1, -1)))
    x += side + 4.0
caps_end = x

# leave room for the D array's risers
# The rows are 7 um apart and the middle pair of columns 7 um further apart, because the top-plate straps
# and the neighbouring columns then add about 2 fF less from an output to its summing node.
PITCH_X, PITCH_Y = 6.0, 7.0
MIDDLE_GAP = 7.0
d_left = caps_end + 10.0

# give every net a trunk
for model, w, l, fingers, *nets in DEVICES.values():
    for net in nets:
        router.trunk(net)
for side, *nets in CAPACITORS.values():
    for net in nets:
        router.trunk(net)
for w, l, *nets in RESISTORS.values():
    for net in nets:
        router.trunk(net)

# put the outputs at the bottom of the channel and the summing nodes in its middle
# Trunks even two pitches apart couple by about 4 fF over the channel, and any coupling between an output
# and its summing node adds to D.
others = [net for net in router.nets if net not in ("outp", "outn", "sump", "sumn")]
middle = len(others) // 2
router.nets = ["outp", "outn"] + others[:middle] + ["sumn", "sump"] + others[middle:]

# size the channel and set the PMOS rows above it
channel_bottom = 1.6
channel_top = channel_bottom + TRUNK_PITCH * (len(router.nets) - 1) + 0.2
pmos_bottom = channel_top + 1.6
channel_middle = (channel_bottom + channel_top) / 2

# place the PMOS rows mirrored, gates towards the channel
tallest = 0.0
for cell, x, finger, points, nets in pmos_cells:
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, pmos_bottom + finger))))
    for terminal, net in zip("dgs", nets):
        px, py, level = points[terminal]
        router.tap(net, x + px, pmos_bottom + finger - py, level)
    tallest = max(tallest, finger)

# draw the wells and tie them above the rows
tap_y = pmos_bottom + tallest + 1.8
for start, end, net in ((0.0, main_end, "vdd"), (pair_start, pair_end, "tail")):
    rect(top, "nwell", start, pmos_bottom - 1.0, end, tap_y + 1.5)
    top.insert(db.DCellInstArray(pcell("ntap1", w=f"{end - start - 0.8:.2f}u", l="1u").cell_index(), db.DTrans(start + 0.4, tap_y)))
    router.tap(net, start + 0.6, tap_y + 0.5, 1)

# place the OTA capacitors above (+1) or below (-1) the channel
for name, x, sense in cap_sites:
    side, plate, bottom_plate = CAPACITORS[name]
    cap = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    y = channel_top + 2.0 + 3.2 if sense > 0 else channel_bottom - 2.0 - 3.2 - side
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(x, y)))
    near = y if sense > 0 else y + side
    # take the bottom plate to the channel on its own Metal5
    low_riser, tab = (x + 0.5, x + side - 1.5) if sense > 0 else (x + side - 0.5, x + 1.5)
    router.tap(bottom_plate, low_riser, near - sense * 0.6, 5)
    # tab the top plate out past the bottom plate onto Metal5
    rect(top, "tm1", tab - 1.0, near + sense * 1.0, tab + 1.0, near - sense * 3.2)
    square(top, "tv1", tab, near - sense * 2.5, 0.42)
    square(top, "m5", tab, near - sense * 2.5, 1.2)
    router.tap(plate, tab, near - sense * 2.5, 5)


def d_unit(column, row):
    gap = MIDDLE_GAP if column >= columns // 2 else 0.0
    return d_left + column * PITCH_X + gap, d_bottom + row * PITCH_Y


# D array geometry, with the output buses on Metal4 under grounded Metal5 bands
columns = len(D_COLUMNS) + 2
rows = D_ROWS + 2
d_bottom = channel_middle - (rows * PITCH_Y) / 2
array_top = d_bottom + (rows - 1) * PITCH_Y + 4.0
d_right = d_unit(columns - 1, 0)[0] + 4.0
fractions = {"p": d_right + 6.0, "n": d_right + 14.0}
ring_left, ring_right = d_left - 3.8, fractions["n"] + D_FRACTION[0] + 2.0
bus = {"outp": d_bottom - 2.0, "outn": array_top + 2.0, "sumn": d_bottom - 7.0, "sump": array_top + 7.0}
risers = {"outp": d_left - 5.0, "outn": d_left - 5.0, "sump": d_left - 8.0, "sumn": d_left - 8.0}
shield_x = d_left - 6.5

# draw the D array inside a ring of dummy units
unit = pcell("cmim", w="4u", l="4u")
for column in range(columns):
    side = D_COLUMNS[column - 1] if 0 < column <= len(D_COLUMNS) else None
    for row in range(rows):
        x, y = d_unit(column, row)
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
        dummy = side is None or row in (0, rows - 1)
        if dummy and side is None:
            # short the dummy's plates beside it
            outward = -1 if column == 0 else 1
            edge = x if column == 0 else x + 4.0
            rect(top, "tm1", edge - outward * 1.0, y + 1.0, edge + outward * 3.2, y + 3.0)
            rect(top, "m5", edge, y - 0.6, edge + outward * 3.8, y + 4.6)
            square(top, "tv1", edge + outward * 2.2, y + 2.0, 0.42)
        elif dummy:
            # short the dummy's plates above or below it
            outward = -1 if row == 0 else 1
            edge = y if row == 0 else y + 4.0
            rect(top, "tm1", x + 1.0, edge - outward * 1.0, x + 3.0, edge + outward * 2.6)
            rect(top, "m5", x - 0.6, edge, x + 4.6, edge + outward * 3.2)
            square(top, "tv1", x + 2.0, edge + outward * 1.8, 0.42)
        else:
            square(top, "tv2", x + 2.0, y + 2.0, 0.9)

    # join a side column of dummies into the ring
    x, _ = d_unit(column, 0)
    if side is None:
        rect(top, "m5", x - 0.6, d_bottom, x + 4.6, array_top)
        continue

    # join a column's bottom plates along its left edge, away from the top-plate strap
    first, last = d_unit(column, 1)[1], d_unit(column, rows - 2)[1]
    rect(top, "m5", x - 0.6, first - 0.6, x - 0.1, last + 4.6)

    # take the bottom plates under the dummy row to their bus, and the top plates on TopMetal2 to theirs
    if side == "p":
        stack(top, x - 0.35, first - 0.35, 4, 5)
        rect(top, "m4", x - 0.6, bus["outp"], x - 0.1, first - 0.15)
        rect(top, "tm2", x + 1.0, first + 1.0, x + 3.0, bus["sump"] + 1.25)
    else:
        stack(top, x - 0.35, last + 4.35, 4, 5)
        rect(top, "m4", x - 0.6, last + 4.15, x - 0.1, bus["outn"])
        rect(top, "tm2", x + 1.0, bus["sumn"] - 1.25, x + 3.0, last + 3.0)

# add the fraction cells right of the array
fraction = pcell("cmim", w=f"{D_FRACTION[0]:g}u", l=f"{D_FRACTION[1]:g}u")
for side, x in fractions.items():
    y = channel_middle - D_FRACTION[1] / 2
    top.insert(db.DCellInstArray(fraction.cell_index(), db.DTrans(x, y)))
    centre = x + D_FRACTION[0] / 2
    square(top, "tv2", centre, y + D_FRACTION[1] / 2, 0.9)
    if side == "p":
        stack(top, x - 0.35, y - 0.35, 4, 5)
        rect(top, "m4", x - 0.6, bus["outp"], x - 0.1, y - 0.15)
        rect(top, "tm2", centre - 1.0, y + D_FRACTION[1] / 2 - 1.0, centre + 1.0, bus["sump"] + 1.25)
    else:
        stack(top, x - 0.35, y + D_FRACTION[1] + 0.35, 4, 5)
        rect(top, "m4", x - 0.6, y + D_FRACTION[1] + 0.15, x - 0.1, bus["outn"])
        rect(top, "tm2", centre - 1.0, bus["sumn"] - 1.25, centre + 1.0, y + D_FRACTION[1] / 2 + 1.0)

# ground the dummy ring, with bands that cover the output buses where the top-plate straps cross them
# Keep the summing-node straps and buses off Metal5 and Metal4 of the outputs, because every femtofarad
# between an output and its summing node adds to D.
rect(top, "m5", ring_left, d_bottom - 4.0, ring_right, d_bottom + 4.6)
rect(top, "m5", ring_left, array_top - 4.6, ring_right, array_top + 4.0)

# run a grounded line between the output and summing-node risers, tied to the ring
rect(top, "m5", shield_x - 0.3, d_bottom - 4.0, shield_x + 0.3, array_top + 4.0)
rect(top, "m5", shield_x - 0.3, d_bottom - 4.0, ring_left, d_bottom - 3.2)
rect(top, "m5", shield_x - 0.3, array_top + 3.2, ring_left, array_top + 4.0)
router.tap("vss", shield_x, channel_middle, 5)

# bring the buses down to the channel
far = {"outp": fractions["p"], "outn": fractions["n"],
       "sump": fractions["p"] + D_FRACTION[0] / 2 + 1.0, "sumn": fractions["n"] + D_FRACTION[0] / 2 + 1.0}
for net in ("outp", "outn"):
    rect(top, "m4", risers[net] - 0.3, bus[net] - 0.5, far[net], bus[net] + 0.5)
    stack(top, risers[net], bus[net], 4, 5)
    router.tap(net, risers[net], bus[net], 5)
for net in ("sump", "sumn"):
    rect(top, "tm2", risers[net] - 1.0, bus[net] - 1.25, far[net], bus[net] + 1.25)
    square(top, "tv2", risers[net], bus[net], 0.9)
    square(top, "tm1", risers[net], bus[net], 1.9)
    square(top, "tv1", risers[net], bus[net], 0.42)
    square(top, "m5", risers[net], bus[net], 0.8)
    router.tap(net, risers[net], bus[net], 5)

# route the channel and label the ports
count = len(router.nets)
router.draw(channel_bottom)
assert len(router.nets) == count, "a net without a trunk in the channel"

# write the GDS
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
