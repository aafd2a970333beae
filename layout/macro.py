"""Whole pomspike macro from the drawn blocks, the kit's cells and the routed sequencer: python3 layout/macro.py OUTDIR"""
import contextlib
import os
import sys

import klayout.db as db

STDCELLS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
SEQUENCER = "build/layout/sequencer_routed.gds"

LAYERS = {
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
CUT = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42, "tv2": 0.9}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
SPACE = {"m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "tm2": 2.0}

# Floorplan. The Schmitt trigger sits low on the left and the bias block above it, both wide and flat, so
# the nets between them drop straight down on Metal4 from track to track. Between the two runs a channel
# that carries the interface row, the vcc rail and the Metal5 tracks of the logic nets. The output halves
# sit right of the Schmitt trigger, mirrored about the height of its steering switches, and the sequencer
# right of the bias block, flipped so that its blank pins face the top edge.
WIDTH, HEIGHT = 270.0, 230.0
SCHMITT = db.DTrans(0, False, -6.46, 52.81)
BIAS = db.DTrans(0, False, 6.5, 148.91)
AXIS = 59.81                     # height of the Schmitt trigger's vba and vbb tracks
HALF_X, HALF_GAP = 166.0, 6.0
SHAPER_X = HALF_X + 32.65        # spike and output stage bounding boxes touch
SEQUENCER_AT = db.DTrans(0, True, 169.0, 221.0)
ROW_X, ROW_Y = 110.0, 109.0

# Supply rails on TopMetal2: vss along the bottom, top and left edges, vcc across the channel. Fingers reach
# from a rail to each block's own supply tracks, always from the side where no rail of the other net lies.
VSS_BOTTOM = (0.0, 6.0)
VSS_TOP = (224.0, 230.0)
VSS_LEFT = (0.0, 6.0)
VCC_RAIL = (115.0, 121.0)

# channel tracks on Metal5, one a net
TRACKS = ["en_buf", "hold_d", "rel_clk", "en_i", "enb", "rel", "hold", "trig", "en", "data", "data_n", "sq_cmos",
          "arm_a", "arm_b", "clamp_a", "clamp_b", "iref"]


def snap(value):
    return round(value / 0.005) * 0.005


def track_y(net):
    return round(114.4 + 0.8 * TRACKS.index(net), 3)


class Macro:
    def __init__(self, blocks):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.read(STDCELLS)
        # The flow's GDS holds its own copy of every kit cell; the kit's copy read first is kept.
        skip = db.LoadLayoutOptions()
        skip.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
        self.layout.read(SEQUENCER, skip)
        for name in ["schmitt", "bias", "spike", "shaper"]:
            self.layout.read(os.path.join(blocks, name + ".gds"), skip)
        self.top = self.layout.create_cell("pomspike")
        self.wires = []
        self.obstacles = {layer: db.Region() for layer in SPACE}
        self.tracks = {}
        self.frames = {}
        self.joining = False

    # placement

    def place(self, name, trans, tag=None):
        cell = self.layout.cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for layer in self.obstacles:
            shapes = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
            self.obstacles[layer] += shapes.transformed(trans.to_itype(self.layout.dbu))
        if tag:
            self.frames[tag] = trans
            self.find_tracks(cell, trans, tag)

    def find_tracks(self, cell, trans, tag):
        # A block's port is the Metal3 track under its label.
        metal = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["m3"]))).merged()
        found = cell.begin_shapes_rec(self.layout.layer(30, 25))
        while not found.at_end():
            text = found.shape().text.transformed(found.trans())
            for polygon in metal.each():
                if polygon.bbox().contains(text.trans.disp):
                    box = polygon.bbox().to_dtype(self.layout.dbu).transformed(trans)
                    self.tracks[(tag, text.string)] = box
            found.next()

    def land(self, tag, net, x=None):
        box = self.tracks[(tag, net)]
        x = box.center().x if x is None else x
        if not box.left + 0.2 <= x <= box.right - 0.2:
            raise RuntimeError(f"{tag}.{net}: x {x} is off its track {box}")
        return x, box.center().y

    # drawing

    @contextlib.contextmanager
    def joined(self):
        # wires that meet a block's own metal on purpose, at its pin or pad
        self.joining = True
        yield
        self.joining = False

    def box(self, net, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.wires.append((net, layer, box, self.joining))

    def cut(self, net, layer, x, y):
        x, y = snap(x), snap(y)
        half = CUT[layer] / 2
        self.box(net, layer, x - half, y - half, x + half, y + half)

    def path(self, net, layer, points, width=0.3):
        # Ends reach 0.15 um past the last point, enough to cover a cut there with its end enclosure.
        half, end = width / 2, max(width / 2, 0.15)
        points = [(snap(x), snap(y)) for x, y in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            across, along = (half, end) if x1 == x2 else (end, half)
            self.box(net, layer, min(x1, x2) - across, min(y1, y2) - along, max(x1, x2) + across, max(y1, y2) + along)

    def vias(self, net, x, y, low, high):
        # a single cut between each pair of metals from low to high, with small pads between
        first, last = STACK.index(low), STACK.index(high)
        for index in range(first + 1, last, 2):
            self.cut(net, STACK[index], x, y)
        for index in range(first + 2, last, 2):
            self.box(net, STACK[index], x - 0.12, y - 0.32, x + 0.12, y + 0.32)

    def drop(self, net, x, y_from, y_to):
        # Metal4 from a Metal5 track down or up to a block's Metal3 track
        self.cut(net, "v4", x, y_from)
        self.cut(net, "v3", x, y_to)
        self.path(net, "m4", [(x, y_from), (x, y_to)], 0.24)

    def tower(self, net, x, y, cuts, low="m3", tm1_to=None):
        # Rows of cuts from a block's supply track (or a row's rail) up to a TopMetal2 strap.
        xs = [x + (index - (cuts - 1) / 2) * 0.48 for index in range(cuts)]
        span = xs[-1] - xs[0] + 0.3
        half = max(1.1, span / 2)
        first = STACK.index(low)
        for index in range(first + 1, STACK.index("m5"), 2):
            for cut_x in xs:
                self.cut(net, STACK[index], cut_x, y)
        for index in range(first + 2, STACK.index("m5"), 2):
            self.box(net, STACK[index], xs[0] - 0.15, y - 0.2, xs[-1] + 0.15, y + 0.2)
        self.box(net, "m5", x - half, y - 1.1, x + half, y + 1.1)
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                self.cut(net, "tv1", x + dx, y + dy)
        top = y + 1.1 if tm1_to is None else tm1_to + 1.0
        self.box(net, "tm1", x - 2.0, y - 1.1, x + 2.0, top)
        for dx in (-1.0, 1.0):
            self.cut(net, "tv2", x + dx, y if tm1_to is None else tm1_to)

    def label(self, net, layer, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    # checks and output

    def check(self):
        # Wires are placed by hand, so two nets too close, or a wire on a block's own metal, are caught here
        # before DRC and LVS.
        dbu = self.layout.dbu
        by_layer = {}
        for net, layer, box, joins in self.wires:
            if layer in SPACE:
                by_layer.setdefault(layer, []).append((net, box, joins))
        for layer, items in by_layer.items():
            space = SPACE[layer]
            for index, (net, box, joins) in enumerate(items):
                grown = box.enlarged(space - 0.001, space - 0.001)
                for other, other_box, _ in items[index + 1:]:
                    if net != other and grown.overlaps(other_box):
                        raise RuntimeError(f"{net} and {other} meet on {layer} near {box.center()}")
                near = self.obstacles[layer] & db.Region(grown.to_itype(dbu))
                if not near.is_empty() and not joins:
                    raise RuntimeError(f"{net} runs into a block's {layer} near {box.center()}")

    def write(self, path):
        self.check()
        for net, layer, box, _ in self.wires:
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        for cell in [cell for cell in self.layout.top_cells() if cell.name != "pomspike"]:
            cell.prune_cell()
        self.layout.write(path)


# interface row: kit cell, its width, and its pins as (x, y, net) on Metal1
ROW = [
    ("sg13g2_buf_1", 1.92, [(0.48, 2.095, "en"), (1.45, 2.6, "en_buf")]),                       # Xenbuf
    ("sg13g2_inv_1", 1.44, [(0.47, 1.685, "en_buf"), (0.97, 2.4, "enb")]),                      # Xenb
    ("sg13g2_inv_1", 1.44, [(0.47, 1.685, "enb"), (0.97, 2.4, "en_i")]),                        # Xen
    ("sg13g2_nand2_1", 1.92, [(0.475, 1.685, "en_i"), (0.96, 2.5, "data_n"), (1.435, 1.685, "data")]),  # Xdata
    ("sg13g2_buf_1", 1.92, [(0.48, 2.095, "hold"), (1.45, 2.6, "hold_d")]),                     # Xholdbuf
    ("sg13g2_and2_1", 2.4, [(0.4425, 0.6825, "trig"), (0.975, 1.6525, "en_i"), (2.025, 2.65, "rel_clk")]),  # Xrelclk
    ("sg13g2_dfrbpq_1", 12.96, [(0.4275, 1.48, "hold_d"), (2.4475, 1.7375, "en_i"), (6.72, 1.68, "rel_clk"),
                                (12.5025, 2.625, "rel")]),                                      # Xrel
    ("sg13g2_inv_1", 1.44, [(0.47, 1.685, "arm_a"), (0.97, 2.4, "clamp_a")]),                   # xclamp_a
    ("sg13g2_inv_1", 1.44, [(0.47, 1.685, "arm_b"), (0.97, 2.4, "clamp_b")]),                   # xclamp_b
]


def build(blocks):
    macro = Macro(blocks)

    # blocks
    macro.place("schmitt", SCHMITT, "schmitt")
    macro.place("bias", BIAS, "bias")
    for side, sign in [("a", 1), ("b", -1)]:
        y = AXIS + sign * HALF_GAP
        macro.place("spike", db.DTrans(0, sign < 0, HALF_X, y), "spike_" + side)
        macro.place("shaper", db.DTrans(0, sign < 0, SHAPER_X, y), "shaper_" + side)
    macro.place("sequencer", SEQUENCER_AT)

    # interface row, tied by the cells' own rail ties
    x = ROW_X
    reach = {}
    for name, width, pins in ROW:
        macro.place(name, db.DTrans(x, ROW_Y))
        for pin_x, pin_y, net in pins:
            reach.setdefault(net, []).append((x + pin_x, ROW_Y + pin_y))
        x += width
    row_end = x
    for net, points in reach.items():
        for pin_x, pin_y in points:
            macro.vias(net, pin_x, pin_y, "m1", "m4")
            macro.drop(net, pin_x, track_y(net), pin_y)

    # channel tracks: every net's Metal5 track spans its drops
    drops = {net: [point[0] for point in points] for net, points in reach.items()}

    def to_block(net, tag, block_net, x=None):
        x, y = macro.land(tag, block_net, x)
        macro.drop(net, x, track_y(net), y)
        drops.setdefault(net, []).append(x)

    # drops to the blocks, clear of the blocks' own Metal4 pads
    to_block("enb", "bias", "enb")
    to_block("enb", "schmitt", "enb")
    to_block("en_i", "bias", "en")
    to_block("en_i", "schmitt", "en", 62.15)
    to_block("rel", "bias", "rel")
    to_block("rel", "schmitt", "rel")
    to_block("hold", "schmitt", "hold", 61.55)
    to_block("iref", "bias", "iref", 10.0)
    to_block("iref", "schmitt", "nbias", 25.0)
    to_block("clamp_a", "schmitt", "clamp_a", 102.0)
    to_block("clamp_b", "schmitt", "clamp_b", 103.0)
    to_block("sq_cmos", "schmitt", "sq_cmos", 104.5)

    # trig lands on the Metal4 pad of its own input capacitor's plate strap
    trig_x = 45.54
    macro.cut("trig", "v4", trig_x, track_y("trig"))
    with macro.joined():
        macro.path("trig", "m4", [(trig_x, track_y("trig")), (trig_x, 82.2)], 0.24)
    drops["trig"].append(trig_x)

    # sequencer pins
    for net, pin_x, pin_y, x in [("en_i", 0.36, 51.66, 165.5), ("sq_cmos", 0.36, 49.98, 166.5),
                                 ("arm_a", 94.64, 55.02, 266.3), ("arm_b", 94.64, 54.18, 267.3)]:
        pin = SEQUENCER_AT * db.DPoint(pin_x, pin_y)
        macro.drop(net, x, track_y(net), pin.y)
        with macro.joined():
            macro.path(net, "m3", [(x, pin.y), (pin.x, pin.y)])
        drops[net].append(x)
    data_n = SEQUENCER_AT * db.DPoint(48.48, 94.64)
    with macro.joined():
        macro.path("data_n", "m2", [(data_n.x, data_n.y), (data_n.x, track_y("data_n"))], 0.2)
    macro.vias("data_n", data_n.x, track_y("data_n"), "m2", "m5")
    drops["data_n"].append(data_n.x)
    for net, x in [("blank1", 47.52), ("blank0", 53.28)]:
        pin = SEQUENCER_AT * db.DPoint(x, 0.36)
        with macro.joined():
            macro.path(net, "m2", [(pin.x, pin.y), (pin.x, HEIGHT - 0.15)], 0.2)
        macro.label(net, "m2", pin.x - 0.1, HEIGHT - 0.72, pin.x + 0.1, HEIGHT)

    # Schmitt trigger to bias, straight down between tracks that overlap
    for net, x in [("vref", 35.0), ("vdrv", None)]:
        low = macro.land("schmitt", net, x)
        high = macro.land("bias", net, low[0])
        macro.cut(net, "v3", *low)
        macro.cut(net, "v3", *high)
        macro.path(net, "m4", [low, high], 0.24)

    # output halves: vba above the axis and vbb below, the same length each
    reset_x = macro.land("spike_a", "reset")[0]
    vb_spike = 172.0
    vb_shaper = macro.land("shaper_a", "vb", SHAPER_X + 5.3)[0]
    start = macro.land("schmitt", "vba")[0]
    for side, net, sign in [("a", "vba", 1), ("b", "vbb", -1)]:
        switch = macro.land("schmitt", net)
        bus = AXIS + sign * 0.8
        macro.cut(net, "v3", *switch)
        macro.path(net, "m4", [switch, (switch[0], bus)], 0.24)
        macro.cut(net, "v4", switch[0], bus)
        # vbb's switch sits 1.8 um further right, so its bus starts as far left as vba's to match it
        macro.path(net, "m5", [(start, bus), (vb_shaper, bus)])
        for tag, x in [("spike_" + side, vb_spike), ("shaper_" + side, vb_shaper)]:
            _, y = macro.land(tag, "vb", x)
            macro.drop(net, x, bus, y)

    # one reset for both spike mirrors, across the axis
    hb = macro.land("schmitt", "hb", 96.0)
    macro.cut("reset", "v3", *hb)
    macro.path("reset", "m4", [hb, (hb[0], AXIS)], 0.24)
    macro.cut("reset", "v4", hb[0], AXIS)
    macro.path("reset", "m5", [(hb[0], AXIS), (reset_x, AXIS)])
    macro.cut("reset", "v4", reset_x, AXIS)
    low, high = macro.land("spike_b", "reset"), macro.land("spike_a", "reset")
    macro.cut("reset", "v3", *low)
    macro.cut("reset", "v3", *high)
    macro.path("reset", "m4", [low, high], 0.24)

    # The clamps reach their spike mirrors on buses mirrored about the axis, each 1.6 um beyond its vb bus,
    # so that vba and vbb see the same neighbours.
    for side, net, sign, detour in [("a", "clamp_a", 1, 163.7), ("b", "clamp_b", -1, 164.5)]:
        x, y = macro.land("spike_" + side, "clamp")
        bus = AXIS + sign * 2.4
        macro.cut(net, "v4", detour, track_y(net))
        macro.path(net, "m4", [(detour, track_y(net)), (detour, bus)], 0.24)
        macro.cut(net, "v4", detour, bus)
        macro.path(net, "m5", [(detour, bus), (x, bus)])
        macro.drop(net, x, bus, y)
        drops[net].append(detour)

    # outputs and coil pins on the right edge
    for side, out, coil in [("a", "out", "lca"), ("b", "outb", "lcb")]:
        for net, block_net, x in [(out, "out", None), (coil, "lc", SHAPER_X + 36.6)]:
            point = macro.land("shaper_" + side, block_net, x)
            macro.cut(net, "v3", *point)
            macro.path(net, "m4", [point, (WIDTH - 0.15, point[1])])
            macro.label(net, "m4", WIDTH - 0.5, point[1] - 0.15, WIDTH, point[1] + 0.15)

    # left edge ports on Metal5 tracks, and the coil tap on its own Metal3 track
    for net in ["trig", "en", "data", "iref"]:
        drops[net].append(0.15)
        macro.label(net, "m5", 0.0, track_y(net) - 0.15, 0.5, track_y(net) + 0.15)
    tap = macro.tracks[("bias", "tap")]
    with macro.joined():
        macro.path("tap", "m3", [(0.15, tap.center().y), (tap.left + 0.5, tap.center().y)])
    macro.label("tap", "m3", 0.0, tap.center().y - 0.15, 0.5, tap.center().y + 0.15)

    # channel tracks
    for net, xs in drops.items():
        y = track_y(net)
        macro.path(net, "m5", [(min(xs), y), (max(xs), y)])

    supply(macro, row_end)
    return macro


def supply(macro, row_end):
    # rails and trunk
    macro.box("vss", "tm2", 0.0, VSS_BOTTOM[0], WIDTH, VSS_BOTTOM[1])
    macro.box("vss", "tm2", 0.0, VSS_TOP[0], WIDTH, VSS_TOP[1])
    macro.box("vss", "tm2", VSS_LEFT[0], 0.0, VSS_LEFT[1], HEIGHT)
    # The vcc rail stops 5 um short of the vss trunk, the space TopMetal2 needs beside a line over 5 um wide.
    macro.box("vcc", "tm2", VSS_LEFT[1] + 5.0, VCC_RAIL[0], WIDTH, VCC_RAIL[1])
    macro.label("vss", "tm2", WIDTH - 2.0, VSS_BOTTOM[0], WIDTH, VSS_BOTTOM[1])
    macro.label("vcc", "tm2", WIDTH - 2.0, VCC_RAIL[0], WIDTH, VCC_RAIL[1])

    def finger(net, x, y, width, end):
        macro.box(net, "tm2", x - width / 2, min(y - 1.0, end), x + width / 2, max(y + 1.0, end))

    # Schmitt trigger: vss from below, vcc from the rail above
    for x in [14.0, 82.0, 132.0]:
        x, y = macro.land("schmitt", "vss", x)
        macro.tower("vss", x, y, 4)
        finger("vss", x, y, 4.0, VSS_BOTTOM[1])
    for x in [75.0, 120.0, 140.0]:
        x, y = macro.land("schmitt", "vcc", x)
        macro.tower("vcc", x, y, 4)
        finger("vcc", x, y, 4.0, VCC_RAIL[0])

    # bias: vcc from the rail below, vss from the top
    for x in [20.0, 80.0, 130.0]:
        x, y = macro.land("bias", "vcc", x)
        macro.tower("vcc", x, y, 4)
        finger("vcc", x, y, 4.0, VCC_RAIL[1])
    for x in [50.0, 110.0, 155.0]:
        x, y = macro.land("bias", "vss", x)
        macro.tower("vss", x, y, 4)
        finger("vss", x, y, 4.0, VSS_TOP[0])

    # output halves: one wide vss finger over both spike mirrors, one over both output stages
    spike, shaper = [176.0, 186.0], SHAPER_X - 0.9
    for side in "ab":
        for x in spike:
            x, y = macro.land("spike_" + side, "vss", x)
            macro.tower("vss", x, y, 6)
        x, y = macro.land("shaper_" + side, "vss", shaper)
        macro.tower("vss", x, y, 5)
    top = macro.land("spike_a", "vss")[1] + 1.0
    macro.box("vss", "tm2", spike[0] - 2.5, VSS_BOTTOM[1], spike[-1] + 2.5, top)
    top = macro.land("shaper_a", "vss")[1] + 1.0
    macro.box("vss", "tm2", shaper - 2.0, VSS_BOTTOM[1], shaper + 2.0, top)

    # and beside each emitter resistor, on the output stage's lower vss track, which carries the spike
    for side in "ab":
        point = macro.frames["shaper_" + side] * db.DPoint(24.5, -3.2)
        macro.tower("vss", point.x, point.y, 4)
    top = (macro.frames["shaper_a"] * db.DPoint(24.5, -3.2)).y + 1.0
    macro.box("vss", "tm2", point.x - 2.0, VSS_BOTTOM[1], point.x + 2.0, top)

    # interface row: rail tabs on Metal1 at each end
    macro.box("vss", "m1", ROW_X - 3.2, ROW_Y - 0.3, ROW_X, ROW_Y + 0.3)
    macro.tower("vss", ROW_X - 2.0, ROW_Y, 4, low="m1")
    finger("vss", ROW_X - 2.0, ROW_Y, 4.0, VSS_BOTTOM[1])
    vdd = ROW_Y + 3.78
    macro.box("vcc", "m1", row_end, vdd - 0.3, row_end + 3.2, vdd + 0.3)
    macro.tower("vcc", row_end + 2.0, vdd, 4, low="m1", tm1_to=VCC_RAIL[0] + 1.1)

    # sequencer: its TopMetal1 stripes, in its own um, carried out to the rails
    stripes = [("vcc", VCC_RAIL, 92.1, [(1.26, 6.26), (68.06, 70.26), (88.78, 93.78)]),
               ("vss", VSS_TOP, 9.4, [(8.26, 13.26), (30.26, 32.46), (81.78, 86.78)])]
    with macro.joined():
        for net, rail, end, spans in stripes:
            for left, right in spans:
                x1 = (SEQUENCER_AT * db.DPoint(left, 0)).x
                x2 = (SEQUENCER_AT * db.DPoint(right, 0)).x
                y = (SEQUENCER_AT * db.DPoint(0, end)).y
                join(macro, net, x1, x2, rail, y + (1.0 if rail[1] < y else -1.0))


def join(macro, net, x1, x2, rail, reach):
    # TopMetal1 from a sequencer stripe into a TopMetal2 rail, with a column or two of TopVia2
    low, high = sorted((rail[0], reach))
    high = max(high, rail[1])
    macro.box(net, "tm1", x1, min(low, rail[0]), x2, high)
    middle = (x1 + x2) / 2
    columns = [middle] if x2 - x1 < 4.0 else [middle - 1.0, middle + 1.0]
    for x in columns:
        for y in [(rail[0] + rail[1]) / 2 - 1.0, (rail[0] + rail[1]) / 2 + 1.0]:
            macro.cut(net, "tv2", x, y)


if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    build(sys.argv[1]).write(os.path.join(sys.argv[1], "pomspike.gds"))
