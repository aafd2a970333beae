"""Analog core blocks of pomspike, drawn from the kit's PCells: python3 layout/core.py OUTDIR"""
import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "poly": (5, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m5": (67, 0), "tm1": (126, 0),
    "nwell": (31, 0), "m3.pin": (30, 2), "m3.text": (30, 25),
}
PITCH = 0.8
GAP = 1.5


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    """One block in its own layout: devices in a row, nets on Metal3 tracks in two bands."""

    def __init__(self, name, labels):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.labels = labels
        self.straps = []
        self.band = {}
        self.joins = {}

    def pcell(self, name, x, y, turn=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, False, x, y)))
        return cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, bottom="Metal1", top="Metal2", turn=False, cuts=1):
        cell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": cuts, "vn_rows": cuts})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(int(turn), False, snap(x), snap(y))))

    def strap(self, net, x, y, side, m1=True, turn=False):
        if m1:
            self.via(x, y, turn=turn)
        self.straps.append((net, snap(x), snap(y), side))

    # devices

    def mos(self, kind, x, y, size, d, g, s):
        w, l, ng = size
        self.pcell(kind, x, y, w=um(w), l=um(l), ng=str(ng))
        pitch, finger = l + 0.38, w / ng
        for strip in range(ng + 1):
            self.strap(s if strip % 2 == 0 else d, x + 0.15 + strip * pitch, y + finger - 0.15, "above", turn=True)
        left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        self.box("poly", left, y - 0.48, right, y - 0.18)
        middle = (left + right) / 2
        self.via(middle, y - 0.33, bottom="GatPoly", top="Metal1")
        self.box("m1", middle - 0.3, y - 0.435, middle + 0.3, y - 0.225)
        self.strap(g, middle, y - 0.33, "below")
        return x + ng * pitch + 0.3

    def npn(self, x, y, nx, c, b, e, turn=0):
        # Turned by 180 degrees, the base faces the band above and the collector the band below.
        cell = self.pcell("npn13G2", x, y, turn, Nx=nx)
        metal = sorted(self.boxes(cell, "m1"), key=lambda box: box.center().y)
        sign = -1 if turn else 1
        self.strap(c, x - 0.6 * sign, y + sign * metal[-1].center().y, "below" if turn else "above")
        self.strap(e, x + 0.6 * sign, y, "above", m1=False)
        self.strap(b, x, y + sign * metal[0].center().y, "above" if turn else "below")
        return x + cell.dbbox().transformed(db.DTrans(turn, False, 0, 0)).right

    def resistor(self, kind, x, y, size, first, second, turn=True, sides=("above", "below")):
        # The kit's LVS deck does not swap a resistor's ends, so the first schematic node must sit on
        # the PCell's first contact. We turn the PCell to bring that contact to the top, unless the
        # first node is wanted at the bottom.
        w, l = size
        if turn:
            cell = self.pcell(kind, x + w, y + l, turn=2, w=um(w), l=um(l))
            pins = sorted(self.boxes(cell, "m1"), key=lambda box: box.center().y)
            top, bottom = (first, y + l - pins[0].center().y), (second, y + l - pins[-1].center().y)
        else:
            cell = self.pcell(kind, x, y, w=um(w), l=um(l))
            pins = sorted(self.boxes(cell, "m1"), key=lambda box: box.center().y)
            top, bottom = (second, y + pins[-1].center().y), (first, y + pins[0].center().y)
        for (net, height), side in zip([top, bottom], sides):
            if net:
                self.strap(net, x + w / 2, height, side)
        return x + w

    def link(self, x1, x2, y, size, top=False):
        # series resistors meet at their bottom contacts on Metal1, or at their top ones
        w, l = size
        left, right = sorted((x1, x2))
        low = y + l + 0.13 if top else y - 0.43
        self.box("m1", left + 0.02, low, right + w - 0.02, low + 0.3)

    def pieces(self, kind, x, top, size, count, first, second, sides=("above", "above")):
        # One resistor as equal straight pieces in series, hanging from top and joined at alternate
        # ends; sides are those of its first and second node. Both LVS checks merge series pieces
        # of one width back into the one device.
        w, l = size
        piece = (w, l / count)
        y = top - piece[1]
        for index in range(count):
            last = second if index == count - 1 else None
            if index % 2 == 0:
                self.resistor(kind, x, y, piece, first if index == 0 else None, last, sides=sides)
            else:
                self.resistor(kind, x, y, piece, None, last, turn=False, sides=sides[::-1])
            if index:
                self.link(x - w - 1.0, x, y, piece, top=index % 2 == 0)
            x += w + 1.0
        return x - 1.0

    def join(self, net, x):
        self.joins[net] = snap(x + 0.6)
        return x + 1.2

    def mim(self, x, y, size, top, bottom):
        w, l = size
        self.pcell("cmim", x, y, w=um(w), l=um(l))
        left, right = x + 1.2, x + w - 1.2
        self.box("m5", left - 0.5, y, left + 0.5, y - 2.4)
        self.via(left, y - 2.0, bottom="Metal2", top="Metal5", cuts=2)
        self.strap(bottom, left, y - 2.0, "either", m1=False)
        # The top plate leaves the MIM on TopMetal1, at least 1.64 um wide.
        self.box("tm1", right - 0.82, y + l - 1.0, right + 0.82, y + l + 3.2)
        self.via(right, y + l + 2.4, bottom="Metal2", top="TopMetal1", cuts=2)
        self.strap(top, right, y + l + 2.4, "either", m1=False)
        return x + w

    def tap(self, kind, x, y, net):
        self.pcell(kind, x, y, w="1u", l="1u")
        self.strap(net, x + 0.5, y + 0.5, "above")
        return x + 1.0

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = cell.begin_shapes_rec(index)
        result = []
        while not found.at_end():
            result.append(found.shape().dbbox().transformed(found.dtrans()))
            found.next()
        return result

    # wiring

    def tracks(self, above, below, y_above, y_below):
        # A level is one net, or a tuple of nets whose spans do not overlap.
        for side, levels, start, step in [("above", above, y_above, PITCH), ("below", below, y_below, -PITCH)]:
            for level, nets in enumerate(levels):
                for net in [nets] if isinstance(nets, str) else nets:
                    self.band.setdefault(net, {})[side] = snap(start + level * step)

    def finish(self):
        reach = {net: [] for net in self.band}
        wires = []
        for net, x, y, side in self.straps:
            levels = self.band[net]
            track = levels.get("above", levels.get("below")) if side == "either" else levels[side]
            low, high = sorted((y, track))
            if high - low < 0.6:
                low, high = (low, low + 0.6) if track > y else (high - 0.6, high)
            wires.append((net, "m2", db.DBox(x - 0.1, low - 0.1, x + 0.1, high + 0.1)))
            self.via(x, track, bottom="Metal2", top="Metal3", turn=True)
            reach[net].append((x, track))
        left = self.cell.dbbox().left - GAP
        for net, sides in self.band.items():
            levels = list(sides.values())
            if len(levels) > 1:
                if net in self.joins:
                    column = self.joins[net]
                else:
                    left -= PITCH
                    column = left
                wires.append((net, "m2", db.DBox(column - 0.1, min(levels), column + 0.1, max(levels))))
                for level in levels:
                    self.via(column, level, bottom="Metal2", top="Metal3", turn=True)
                    reach[net].append((column, level))
            for level in levels:
                xs = [x for x, track in reach[net] if track == level]
                right = max(max(xs) + 0.2, min(xs) + 0.8)
                wires.append((net, "m3", db.DBox(min(xs) - 0.2, level - 0.15, right, level + 0.15)))
            if net in self.labels:
                self.label(net, *reach[net][0])
        self.check(wires)
        for net, layer, box in wires:
            self.box(layer, box.left, box.bottom, box.right, box.top)
        self.cell.flatten(True)
        self.untag_taps()

    def check(self, wires):
        # Straps and tracks are placed by hand, so two nets that come too close are caught here
        # rather than as a short in LVS.
        for index, (net, layer, box) in enumerate(wires):
            for other, other_layer, other_box in wires[index + 1:]:
                if net != other and layer == other_layer and box.enlarged(0.22, 0.22).overlaps(other_box):
                    raise RuntimeError(f"{self.cell.name}: {net} and {other} meet on {layer} near {box.center()}")

    def untag_taps(self):
        # The kit's LVS deck reads a ptap1 or ntap1 that keeps its PCell label as a tap resistor,
        # which our schematics do not have. We drop the labels, so taps are plain wires as in signoff's lvs.
        for layer in [(31, 0), (40, 0), (63, 0)]:
            shapes = self.cell.shapes(self.layout.layer(*layer))
            tags = [shape for shape in shapes.each() if shape.is_text() and shape.text_string in ("sub!", "well")]
            for tag in tags:
                shapes.erase(tag)

    def label(self, net, x, y):
        index = self.layout.layer(*LAYERS["m3.text"])
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))
        self.box("m3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def write(self, outdir):
        self.finish()
        self.layout.write(os.path.join(outdir, self.cell.name + ".gds"))


def bias():
    size = {
        "mirror_n": (2.0, 0.5, 1),   # Mr is one unit, Mn1 two
        "mirror_p": (6.0, 0.25, 1),  # Mp0 is two units, Mp1 twelve, Md three, Mdw ten
        "Ms": (1.0, 0.13, 1),
        "Mps": (1.0, 0.13, 1),
        "Mdr": (10.0, 0.13, 2),
        "Rr": (4.0, 17.7),
        "Cr": (8.0, 8.0),
        "Qr": 6,                     # two devices
        "Qd": 1,
        "Rd1": (0.5, 61.6),          # two pieces of 30.8 um
        "Rd2": (0.5, 154.0),         # five pieces of 30.8 um
        "Mb": (10.0, 0.5, 2),
        "Rt": (2.0, 26.0),
        "Ct": (52.0, 52.0),
    }
    block = Block("bias", ["vcc", "vss", "iref", "en", "enb", "rel", "pbias", "vref", "vdrv", "tap", "rb", "db"])

    # nmos mirror, dummies at the ends
    x = 0.0
    for d, g in [("vss", "vss"), ("pbias", "iref"), ("iref", "iref"), ("pbias", "iref"), ("vss", "vss")]:
        x = block.mos("nmos", x, 0, size["mirror_n"], d, g, "vss") + 0.6
    x = block.mos("nmos", x + 0.6, 0, size["Ms"], "iref", "enb", "vss") + 1.0
    x = block.mos("nmos", x, 0, size["Mb"], "tap", "iref", "vss") + 1.0
    x = block.tap("ptap1", x, 0.5, "vss") + 3.0

    # pmos mirror in one well, common centroid about a middle tie that keeps every unit within the
    # latch-up distance, with dummies at both ends of each half (A is Mp0, B Mp1, D Md, W Mdw):
    # dummy B W D W B A B W B D W B W B dummy, tie, then the same half mirrored with a dummy for
    # its inner D, since Md has three units
    well = x - 1.2
    mirror = x
    x = block.tap("ntap1", x, 2.5, "vcc") + 1.0
    units = {"dummy": ("vcc", "vcc"), "A": ("pbias", "pbias"), "B": ("vref", "pbias"), "D": ("vdrv", "pbias"),
             "W": ("dw", "pbias")}
    half = ["dummy", "B", "W", "D", "W", "B", "A", "B", "W", "B", "D", "W", "B", "W", "B", "dummy"]
    for unit in half:
        x = block.mos("pmos", x, 0, size["mirror_p"], *units[unit], "vcc") + 1.0
    x = block.tap("ntap1", x, 2.5, "vcc") + 1.0
    second = half[::-1]
    second[len(half) - 1 - 10] = "dummy"
    for unit in second:
        x = block.mos("pmos", x, 0, size["mirror_p"], *units[unit], "vcc") + 1.0
    x = block.mos("pmos", x + 0.6, 0, size["Mps"], "pbias", "en", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mdr"], "vdrv", "rel", "dw") + 1.0
    x = block.tap("ntap1", x, 2.5, "vcc") + 0.5
    block.box("nwell", well, -0.8, x, 6.8)

    # replica
    x += 6.0
    x = block.npn(x, 3.0, size["Qr"], "rb", "rb", "vss") + 2.0
    x = block.npn(x, 3.0, size["Qr"], "rb", "rb", "vss") + 2.0
    x = block.resistor("rppd", x, -12.0, size["Rr"], "vref", "rb") + 3.0
    block.mim(x, 17.0, size["Cr"], "vref", "vss")

    # drive rail: the multiplier's transistor, then its divider in matched pieces hanging from the row
    x = block.npn(x + 4.0, 3.0, size["Qd"], "vdrv", "db", "vss") + 2.0
    x = block.pieces("rppd", x, 5.5, size["Rd1"], 2, "vdrv", "db", sides=("above", "below")) + 1.0
    x = block.pieces("rppd", x, 5.5, size["Rd2"], 5, "db", "vss", sides=("below", "above")) + 3.0

    # coil tap feed at the end of the row, its decoupling over the pmos mirror
    w, l = size["Rt"]
    block.resistor("rppd", x, 5.5 - l, size["Rt"], "vcc", "tap")
    block.mim(mirror + 2.4, 17.0, size["Ct"], "tap", "vss")

    above = ["vss", "vcc", ("iref", "dw"), "pbias", "vref", "rb", "vdrv", "tap"]
    below = [("iref", "db"), ("enb", "rel"), "en", "pbias", "vss", "vcc", "rb", "tap"]
    block.tracks(above, below, 8.0, -1.6)
    return block


def shaper():
    size = {
        "Qo": 1,                     # four units
        "Re": (0.5, 1.43),
        "Cs": (8.4, 8.4),
    }
    block = Block("shaper", ["vss", "vb", "lc", "out", "eo"])

    x = block.tap("ptap1", 0, 0.5, "vss") + 4.0
    for unit in range(4):
        x = block.npn(x, 2.0, size["Qo"], "lc", "vb", "eo") + 2.0
    x = block.resistor("rsil", x, 0.5, size["Re"], "eo", "vss") + 3.0
    block.mim(x, 14.0, size["Cs"], "lc", "out")

    block.tracks(["lc", "eo", "vss"], ["vb", "out", "vss"], 7.0, -1.6)
    return block


def spike():
    size = {
        "T3": 1,                     # four units
        "Rs": (0.5, 6.5),
        "Mc": (2.0, 0.13, 1),
        "Mr": (1.0, 0.13, 1),
    }
    block = Block("spike", ["vss", "vb", "clamp", "reset"])

    # switches and Rs next to the collector contact
    x = block.tap("ptap1", 0, 0.5, "vss") + 1.0
    x = block.mos("nmos", x, 0, size["Mr"], "vb", "reset", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mc"], "vb", "clamp", "vss") + 1.5
    x = block.resistor("rppd", x, -1.0, size["Rs"], "vb", "b3") + 4.5
    for unit in range(4):
        x = block.npn(x, 2.0, size["T3"], "vb", "b3", "vss") + 2.0

    # vb keeps an empty level between it and vss; a femtofarad on vb costs nearly a millivolt of output.
    block.tracks(["vb", (), "vss"], ["b3", "clamp", "reset"], 4.2, -1.6)
    return block


def schmitt():
    size = {
        "Cin": (6.6, 6.6),
        "Csh": (11.0, 11.0),
        "Cq": (13.0, 13.0),
        "Rb": (0.5, 57.7),   # Rb1, Rb2, Rq1, Rq2
        "Rf": (0.5, 48.0),   # Rf1, Rf2, Rg1, Rg2
        "Rl": (1.0, 5.8),
        "Q": 2,
        "Mt": (12.0, 0.5, 6),
        "Mld": (10.0, 0.13, 2),
        "Mn": (4.0, 0.13, 2),    # Mn1, Mn2
        "Mp": (2.0, 0.13, 1),    # Mp1, Mp2
        "Mct": (6.0, 0.5, 2),
        "Mpu": (2.0, 0.13, 1),
        "Rh": (0.5, 48.0),
        "Ch": (11.5, 29.7),
        "Mip1": (6.0, 0.13, 2),
        "Mip2": (2.0, 0.13, 1),
        "Min1": (1.0, 0.13, 1),
        "Min2": (3.0, 0.13, 2),
        "Mip3": (1.12, 0.13, 1),
        "Min3": (0.74, 0.13, 1),
        "Mie": (1.12, 0.13, 1),
        "Mne": (0.74, 0.13, 1),
        "Msp": (2.0, 0.13, 1),   # Msp1 to Msp3 of each side
        "Msn": (9.0, 0.13, 3),   # Msn1 to Msn3 of each side
        "Mwp": (1.12, 0.13, 1),
        "Mwn": (0.74, 0.13, 1),
        "Mrp": (2.0, 0.13, 1),   # Mrpa, Mrpb
        "Mrn": (2.0, 0.13, 1),   # Mrna, Mrnb
        "Mwr": (1.0, 0.13, 1),
        "Rw": (0.5, 21.0),
        "Cw": (8.0, 8.0),
        "Mpre": (4.0, 0.13, 1),
        "Ma": (12.0, 0.13, 1),   # Maa, Mab
        "Ck": (19.71, 19.71),
    }
    block = Block("schmitt", ["vcc", "vss", "trig", "en", "enb", "vref", "nbias", "vdrv", "vba", "vbb", "sq_cmos",
                              "hb", "hold", "rel", "clamp_a", "clamp_b", "c1", "sq", "tail", "inp", "inq"])
    axis = 30.0
    top = 5.5   # resistor tops, just under the band above

    def twin(x, width):
        return 2 * axis - x - width

    # tail source on the axis, a substrate tie either side
    w, l, ng = size["Mt"]
    half = (ng * (l + 0.38) + 0.3) / 2
    block.mos("nmos", axis - half, 0, size["Mt"], "tail", "nbias", "vss")
    x = axis + half + 1.0
    block.tap("ptap1", x, 0.5, "vss")
    block.tap("ptap1", twin(x, 1.0), 0.5, "vss")

    # pair in one orientation, turned so that the bases face the band above
    outline = block.layout.create_cell("npn13G2", "SG13_dev", {"Nx": size["Q"]}).dbbox()
    x += 2.5 + outline.right
    block.npn(x, 2.0, size["Q"], "c1", "inp", "tail", turn=2)
    block.npn(2 * axis - x + outline.left + outline.right, 2.0, size["Q"], "sq", "inq", "tail", turn=2)
    x += 1.5 - outline.left

    # loads, then feedback and base resistors in series pairs that meet at their far ends
    w, l = size["Rl"]
    block.resistor("rppd", x, top - l, size["Rl"], "vload", "c1")
    block.resistor("rppd", twin(x, w), top - l, size["Rl"], "vload", "sq")
    x += w + 1.0
    for name, near, far, side in [("Rf", ("sq", "c1"), ("inp", "inq"), "below"),
                                  ("Rb", ("inp", "inq"), ("vref", "vref"), "above")]:
        w, l = size[name]
        second = x + w + 1.0
        for first_x, second_x, near_net, far_net in [(x, second, near[0], far[0]),
                                                     (twin(x, w), twin(second, w), near[1], far[1])]:
            block.resistor("rppd", first_x, top - l, size[name], near_net, None, sides=(side, None))
            block.resistor("rppd", second_x, top - l, size[name], None, far_net, turn=False)
            block.link(first_x, second_x, top - l, size[name])
        x = second + w + 1.0
    x += 2.0

    # comparator loads, load switch and hold pull-up in one well
    well = x - 1.2
    x = block.tap("ntap1", x, 2.5, "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mld"], "vload", "enb", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mpu"], "o", "rel", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mp"], "o", "o2", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mp"], "o2", "o2", "vcc")
    x = block.join("o2", x) + 0.5
    block.box("nwell", well, -0.8, x, 6.8)

    # wake hold resistor in the gap before the tie, Ch's strap coming down beside it
    gap = x
    w, l = size["Rh"]
    block.resistor("rppd", gap + 1.25, top - l, size["Rh"], "en", "hold")

    # comparator pair and its tail, then the nmos half of the steering enable and of the inverters
    x = block.tap("ptap1", x + 3.0, 0.5, "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mn"], "o", "sq", "cs") + 0.6
    x = block.mos("nmos", x, 0, size["Mn"], "o2", "c1", "cs") + 0.6
    x = block.mos("nmos", x, 0, size["Mct"], "cs", "nbias", "vss") + 0.6
    x = block.tap("ptap1", x, 0.5, "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mne"], "arm_a", "clamp_a", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mne"], "arm_b", "clamp_b", "vss") + 0.6
    for side in "ab":
        x = block.mos("nmos", x, 0, size["Msn"], "sw" + side, "hw", "vss") + 0.6
        x = block.mos("nmos", x, 0, size["Msn"], "sn" + side, "arm_" + side, "sw" + side) + 0.6
        x = block.mos("nmos", x, 0, size["Msn"], "hs" + side, "h", "sn" + side) + 0.6
        if side == "a":
            x = block.tap("ptap1", x, 0.5, "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mwn"], "hw", "hd", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mwr"], "hd", "hb", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mrn"], "rn", "hsb", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Mrn"], "hr", "hsa", "rn") + 0.6
    x = block.mos("nmos", x, 0, size["Min3"], "sq_cmos", "hb", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Min2"], "hb", "h", "vss") + 0.6
    x = block.mos("nmos", x, 0, size["Min1"], "h", "o", "vss")
    for net in ["o", "h", "hb", "hsa", "hsb", "arm_a", "arm_b", "hw", "hr", "hd"]:
        x = block.join(net, x)
    x += 0.6

    # pmos half of the inverters and of the steering gates, then the kick capacitor's switches
    well = x - 1.2
    x = block.tap("ntap1", x, 2.5, "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mip1"], "h", "o", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mip2"], "hb", "h", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mip3"], "sq_cmos", "hb", "vcc") + 1.0
    for side in "ab":
        for gate in ["h", "arm_" + side, "hw"]:
            x = block.mos("pmos", x, 0, size["Msp"], "hs" + side, gate, "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mie"], "arm_a", "clamp_a", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mie"], "arm_b", "clamp_b", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mwp"], "hw", "hd", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mrp"], "hr", "hsa", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mrp"], "hr", "hsb", "vcc") + 1.0
    x = block.mos("pmos", x, 0, size["Mpre"], "x", "hr", "vdrv") + 1.0
    x = block.mos("pmos", x, 0, size["Ma"], "vba", "hsa", "x") + 1.0
    x = block.mos("pmos", x, 0, size["Ma"], "vbb", "hsb", "x") + 1.0
    x = block.tap("ntap1", x, 2.5, "vcc") + 0.5
    block.box("nwell", well, -0.8, x, 12.8)
    right = x

    # window delay resistor hanging beside the well
    w, l = size["Rw"]
    block.resistor("rppd", x + 1.5, top - l, size["Rw"], "h", "hd")

    # The capacitor nets take the top levels, so the plate straps coming down cross no other strap.
    # The collectors each run beside nbias alone, so they see the same wiring.
    # hold is reached by Ch's strap through the gap, and shares its level with rel and hsa.
    above = [("tail", "o2", "sna", "snb", "sq_cmos", "vba", "vbb"), ("vload", "en", "h"), ("vref", "o", "vdrv"),
             ("cs", "swa", "swb", "rn", "hb"), "arm_a", "arm_b", "hsa", "hsb", "hw", "hr", "vcc", "vss",
             ("inq", "inp", "hd"), ("trig", "x")]
    below = [("sq", "o"), ("nbias", "h"), ("c1", "clamp_a"), ("enb", "o2", "hb"), "clamp_b", "arm_a", "arm_b",
             ("rel", "hold", "hsa"), "hsb", "hw", "hd", "hr"]
    block.tracks(above, below, 7.0, -1.6)

    # base capacitors over the pair, Cq mirrored against Csh and Cin
    y = 7.0 + len(above) * PITCH + 2.2
    x = axis + 3.6
    block.mim(x, y, size["Csh"], "inp", "vss")
    block.mim(x + size["Csh"][0] + 2.0, y, size["Cin"], "trig", "inp")
    width = size["Csh"][0] + 2.0 + size["Cin"][0]
    block.mim(twin(x + (width - size["Cq"][0]) / 2, size["Cq"][0]), y, size["Cq"], "inq", "vss")

    # hold capacitor right of Cin, its top plate strap in the gap
    block.mim(gap + 1.7 - size["Ch"][0], y, size["Ch"], "hold", "vss")

    # kick capacitor above its switches at the end of the row, the window's capacitor beside it
    block.mim(right - size["Ck"][0], y, size["Ck"], "x", "vss")
    block.mim(right + 4.0, y, size["Cw"], "hd", "vss")
    return block


BLOCKS = [bias, shaper, spike, schmitt]

if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    for make in BLOCKS:
        make().write(sys.argv[1])
