# =============================================================================
# int1.py                     layout of the first integrator and trim array
# =============================================================================
# Run from the project's root (make layout). Sizes come from the built
# netlists, so a resized device carries through; coordinates are in nm.

import re

import pya

OUT = globals().get("out", "build/int1.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m3label": (30, 25), "m4label": (50, 25),
}
VIA_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
METALS = ["m1", "m2", "m3", "m4", "m5"]

PITCH = 1000          # stub grid of a row
TRACK = 800           # track pitch in a channel
SPINE = 1000          # spine pitch
WIRE = 290            # stubs, tracks and bars

# ---------------------------------------------------------------- netlists


def number(text):
    """SPICE value in nm for lengths."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+?)([unpfm]?)", text.lower())
    return round(float(match[1]) * scale.get(match[2], 1) * 1e9)


def read_subcircuits(paths):
    found = {}
    for path in paths:
        lines = []
        for line in open(path):
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "XxMm":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return found


def flatten(subcircuits, name, prefix="", nets=None, found=None):
    """Kit devices of a subcircuit by path (xota.XM1), on top-level or path-qualified nets."""
    nets, found = nets or {}, {} if found is None else found
    for element, nodes, model, values in subcircuits[name]["elements"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(nodes) != len(ports):
                raise RuntimeError(f"{prefix}{element} has {len(nodes)} nodes and {model} {len(ports)} ports")
            flatten(subcircuits, model, prefix + element + ".", dict(zip(ports, mapped)), found)
        elif model.startswith("sg13_lv_"):
            found[prefix + element] = dict(kind=model[8:], d=mapped[0], g=mapped[1], s=mapped[2], b=mapped[3],
                                           w=number(values["w"]), l=number(values["l"]),
                                           ng=int(values.get("ng", "1")))
        elif model == "cap_cmim":
            found[prefix + element] = dict(kind="cmim", top=mapped[0], bottom=mapped[1],
                                           w=number(values["w"]), l=number(values["l"]))
    return found


LEAVES = ["ota1", "cmfb_sc", "trim_dac", "sw_tgw", "sw_tg", "sw_nw", "sw_pw", "sw_boot"]
SUBCIRCUITS = read_subcircuits(["spice/int1.spice"] + [f"build/{leaf}.spice" for leaf in LEAVES])
DEVICES = flatten(SUBCIRCUITS, "int1")
PORTS = SUBCIRCUITS["int1"]["ports"]

# ---------------------------------------------------------------- drawing primitives

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("int1")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via(x, y, lower, upper):
    """Via stack from one metal up to another; pads on the metals between meet the minimum area."""
    stack = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for layer in stack[:-1]:
        square(VIA_ABOVE[layer], x, y, 95)
    for layer in stack:
        square(layer, x, y, WIRE // 2 if layer in (lower, upper) else 200)


def topvia(x, y):
    """TopVia1 with its Metal5 pad; the TopMetal1 over it is drawn by the caller."""
    square("topvia1", x, y, 210)
    square("m5", x, y, 310)


def strap(layer, x0, y0, x1, y1, half):
    """A straight wire between two points, half its width either side."""
    if y0 == y1:
        box(layer, x0, y0 - half, x1, y1 + half)
    else:
        box(layer, x0 - half, y0, x1 + half, y1)


def pcell(name, params, x, y, flip=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, flip, x, y)))
    return cell


def size(nm):
    return f"{nm / 1000:g}u"


# ---------------------------------------------------------------- rows of transistors
# A row places its devices left to right with their active areas on one line,
# sources to a Metal2 bar below them and drains to one above, and the tap strip
# below the sources; flip mirrors the row. Every terminal goes on a Metal3
# stub to a Metal4 track in the channel that the row names for it.

STUBS = []      # (channel, net, x, y of the stub's far end)


def finger(name):
    return DEVICES[name]["w"] // DEVICES[name]["ng"]


class Row:
    def __init__(self, flip, channel, offset, names, routes=None):
        self.flip, self.channel, self.offset = flip, channel, offset
        self.routes = routes or {}
        self.tallest = max(finger(name) for name in names)
        self.base, self.cursor = 0, 0

    def over(self, channel):
        """Put the row over a channel, with its own parts below its base."""
        self.base = channel + (self.tallest + 2600 if self.flip else 1900)

    @property
    def top(self):
        return self.base + 1900 if self.flip else self.base + self.tallest + 2600

    def y(self, local):
        return self.base - local if self.flip else self.base + local

    def rect(self, layer, x0, y0, x1, y1):
        box(layer, x0, self.y(y0), x1, self.y(y1))

    def grid(self, x0, x1):
        first = (x0 + 300 - self.offset + PITCH - 1) // PITCH * PITCH + self.offset
        return list(range(first, x1 - 300 + 1, PITCH))

    def stub(self, net, x, local, channel):
        via(x, self.y(local), "m2", "m3")
        STUBS.append((channel, net, x, self.y(local)))

    def well(self, devices):
        """Devices that share a bulk net over one tap strip; PMOS get an n-well of their own."""
        names = [entry[0] if isinstance(entry, tuple) else entry for entry in devices]
        bulks = {(DEVICES[name]["kind"], DEVICES[name]["b"]) for name in names}
        if len(bulks) != 1:
            raise RuntimeError(f"one well holds several bulks: {sorted(bulks)}")
        (kind, net), = bulks
        start = self.cursor
        self.cursor += 2000
        for entry in devices:
            if isinstance(entry, tuple):
                self.device(*entry)
            else:
                self.device(entry)
        end = self.cursor - 500
        strips = [-1500]
        if kind == "pmos":
            # a second strip beyond the drains keeps tall fingers within 20 um of a tie (LU.a)
            strips.append(self.tallest + 1500)
            self.rect("m1", start + 200, -1500, start + 700, self.tallest + 2000)
            self.rect("nwell", start - 200, -1900, end + 400, self.tallest + 2400)
        else:
            self.rect("psd", start, -1700, end + 200, -800)
        for bottom in strips:
            self.rect("activ", start + 200, bottom, end, bottom + 500)
            self.rect("m1", start + 200, bottom, end, bottom + 500)
            # the last contact stays 70 nm inside the strip's end (Cnt.c)
            for x in range(start + 400, end - 230 + 1, 500):
                self.rect("cont", x, bottom + 170, x + 160, bottom + 330)
        tap = self.grid(start, start + 2000)[0]
        self.rect("m1", tap - 250, -1500, tap + 250, -1000)
        self.rect("via1", tap - 95, -1345, tap + 95, -1155)
        self.rect("m2", tap - 250, -1500, tap + 250, -1000)
        self.stub(net, tap, -1250, self.routes.get("tap", self.channel))
        self.cursor += 2500 if kind == "pmos" else 500

    def device(self, name, fingers=None, dummy=None):
        """One PCell; fingers takes part of a device, dummy ties every terminal to one net."""
        device = DEVICES[name]
        fingers = fingers or device["ng"]
        width = device["w"] * fingers // device["ng"]
        x = self.cursor + 500
        cell = pcell(device["kind"], {"w": size(width), "l": size(device["l"]), "ng": str(fingers)},
                     x, self.base, self.flip)
        stripes = sorted({(shape.box.left + shape.box.right) // 2
                          for shape in cell.shapes(layout.layer(*LAYERS["m1"])).each() if shape.is_box()})
        polys = sorted({(shape.box.left, shape.box.right)
                        for shape in cell.shapes(layout.layer(*LAYERS["poly"])).each() if shape.is_box()})
        height = width // fingers
        end = max(x + stripes[-1] + 650, self.cursor + 3700)
        sources, drains = [x + stripe for stripe in stripes[0::2]], [x + stripe for stripe in stripes[1::2]]

        # gate: a poly bar over the fingers, contacted over the sources, which stop at the active edge
        self.rect("poly", min(x + polys[0][0], sources[0] - 150), height + 100,
                  max(x + polys[-1][1], sources[-1] + 150), height + 480)
        for centre in sources:
            self.rect("cont", centre - 80, height + 250, centre + 80, height + 410)
            self.rect("m1", centre - 200, height + 200, centre + 200, height + 490)
            self.rect("via1", centre - 95, height + 250, centre + 95, height + 440)
        self.rect("m2", self.cursor, height + 200, end, height + 490)

        # sources down to a bar under the fingers, drains up past the gate to a bar over them
        for centre in sources:
            self.rect("m1", centre - 80, -745, centre + 80, 0)
            self.rect("m1", centre - 145, -745, centre + 145, -455)
            self.rect("via1", centre - 95, -695, centre + 95, -505)
        for centre in drains:
            self.rect("m1", centre - 80, height, centre + 80, height + 1245)
            self.rect("m1", centre - 145, height + 955, centre + 145, height + 1245)
            self.rect("via1", centre - 95, height + 1005, centre + 95, height + 1195)
        self.rect("m2", self.cursor, -745, end, -455)
        self.rect("m2", self.cursor, height + 955, end, height + 1245)

        spots = self.grid(self.cursor, end)
        # the gate's stub runs between source and drain, which couple less so
        levels = {"s": (spots[0], -600), "g": (spots[1], height + 345), "d": (spots[2], height + 1100)}
        for terminal, (spot, level) in levels.items():
            channel = self.routes.get((name, terminal), self.channel)
            self.stub(dummy or device[terminal], spot, level, channel)
        self.cursor = end + 500

# ---------------------------------------------------------------- channels
# Tracks are listed bottom-up. Clocks and code lines keep to the edge of a
# channel next to the row that they drive, and the rest mirror about a quiet
# net in the middle, so that both halves of a pair see the same neighbours.
# The trim bottom plates run in channel D alone, between static nets.
TRACKS = {
    "A": ["VDD", "VBP", "xota.TP", "OUTP", "VBPC", "xota.TAIL", "VBNC", "OUTN", "xota.TN"],
    "B": ["SUMP", "xota.FP", "VSS", "xota.TAIL", "CMC", "xota.FN", "SUMN", "VDD"],
    "C": ["SHORTB", "DN", "DP", "P1", "P2", "P1E", "P2E",
          "xsmp.X", "xsmp.N", "xsmp.CT", "xsmp.CB", "xsmp.G", "VSS",
          "VIP", "VINP", "BPP", "TPP", "SUMP", "OUTP", "xcmfb.RTP", "xcmfb.RBP", "VREFN", "CMC", "VBN",
          "VCMI", "VCM", "VREFP", "xcmfb.RBN", "xcmfb.RTN", "OUTN", "SUMN", "TPN", "BPN", "VINN", "VIN",
          "VDD", "xsmn.G", "xsmn.CB", "xsmn.CT", "xsmn.N", "xsmn.X",
          "P1B", "P2B", "DPB", "DNB", "SHORT"],
    "D": ["P1B", "P2B", "T0", "T1", "T2", "T3", "T4", "T5", "VDD",
          "xtrim.botp", "xtrim.selp", "VTRIMP", "xtrim.topp", "SUMP", "VCMI", "VSS", "VCM", "SUMN",
          "xtrim.topn", "VTRIMN", "xtrim.seln", "xtrim.botn",
          "xtrim.t0b", "xtrim.t1b", "xtrim.t2b", "xtrim.t3b", "xtrim.t4b", "xtrim.t5b", "P1", "P2", "P1E", "P2E"],
    "E": ["xtrim.topp0", "xtrim.topp1", "xtrim.topp2", "xtrim.topp3", "xtrim.topp4",
          "xcmfb.RTP", "xcmfb.RBP", "TPP", "BPP", "SUMP", "OUTP", "VSS", "OUTN", "SUMN", "BPN", "TPN",
          "xcmfb.RBN", "xcmfb.RTN", "xtrim.topn4", "xtrim.topn3", "xtrim.topn2", "xtrim.topn1",
          "xtrim.topn0", "CMC"],
}
CHANNELS = {}


def open_channel(name, below):
    """Open a channel over a row; returns the height of its top."""
    CHANNELS[name] = below.top + 500
    return CHANNELS[name] + len(TRACKS[name]) * TRACK + 500


# ---------------------------------------------------------------- OTA1
# PMOS sources M9/M10 and cascodes M7/M8 about the tail M0: mirror symmetry
names = ["xota.XM9", "xota.XM7", "xota.XM0", "xota.XM8", "xota.XM10"]
ota_p = Row(False, "A", 0, names)
ota_p.well(names)

# NMOS sinks M3/M4 outside their cascodes M5/M6: mirror symmetry. The folding
# nodes and the sinks go up to channel B, beside the input pair.
names = ["xota.XM3", "xota.XM5", "xota.XM6", "xota.XM4"]
routes = {(name, terminal): "B" for name in ("xota.XM3", "xota.XM4") for terminal in "gsd"}
routes.update({("xota.XM5", "s"): "B", ("xota.XM6", "s"): "B", "tap": "B"})
ota_n = Row(True, "A", 500, names, routes)
ota_n.over(open_channel("A", ota_p))
ota_n.well(names)

# input pair as ABBA halves with a dummy at each end, tied to the tail: common centroid
pair = Row(True, "B", 0, ["xota.XM1"])
pair.over(open_channel("B", ota_n))
half = DEVICES["xota.XM1"]["ng"] // 2
pair.well([("xota.XM1", 2, "xota.TAIL"), ("xota.XM1", half), ("xota.XM2", half),
                                ("xota.XM2", half), ("xota.XM1", half), ("xota.XM1", 2, "xota.TAIL")])

# ---------------------------------------------------------------- switches and CMFB
# P-side switches left, N-side mirrored right, the CMFB between: mirror symmetry
BOOT_N = ["XMS", "XMI", "XMB", "XMND", "XMNH", "XMC", "XMOF"]
names = (["xsip1.XM1", "xsip2.XM1", "xscp1.XM1", "xscp2.XM1"] + [f"xsmp.{name}" for name in BOOT_N]
         + ["xdpn.XM1", "xtcp.XM1", "xtsp.XM1",
            "xcmfb.XM0", "xcmfb.XM2", "xcmfb.XM3", "xcmfb.XM5", "xcmfb.XM11", "xcmfb.XM9", "xcmfb.XM8",
            "xcmfb.XM6", "xtsn.XM1", "xtcn.XM1", "xdnn.XM1"]
         + [f"xsmn.{name}" for name in reversed(BOOT_N)]
         + ["xscn2.XM1", "xscn1.XM1", "xsin2.XM1", "xsin1.XM1"])
switch_n = Row(False, "C", 0, names)
switch_n.base = pair.top + 4900
switch_n.well(names)

# each transmission gate's PMOS in a well of its own bulk, the DAC and CMFB PMOS
# on VDD; the bootstrap PMOS sit in a well on their boost capacitor's top plate
BOOT_P = ["XMT", "XMNP", "XMP"]
groups = [["xsip1.XM2", "xsip2.XM2"], ["xscp1.XM2", "xscp2.XM2"], [f"xsmp.{name}" for name in BOOT_P],
          ["xdpp.XM1", "xcmfb.XM1", "xcmfb.XM4", "xcmfb.XM10", "xcmfb.XM7", "xdnp.XM1"],
          [f"xsmn.{name}" for name in reversed(BOOT_P)], ["xscn2.XM2", "xscn1.XM2"], ["xsin2.XM2", "xsin1.XM2"]]
switch_p = Row(True, "C", 500, sum(groups, []))
switch_p.over(open_channel("C", switch_n))
for group in groups:
    switch_p.well(group)

# boost capacitors beyond the switch rows, over channel C, plates down to it
boost_x = (max(switch_n.cursor, switch_p.cursor) + 4000) // 1000 * 1000
boost_y = CHANNELS["C"] + len(TRACKS["C"]) * TRACK + 2000
for side in ["xsmp", "xsmn"]:
    unit = DEVICES[f"{side}.XCB"]
    pcell("cmim", {"w": size(unit["w"]), "l": size(unit["l"])}, boost_x, boost_y)
    island = boost_x + 2000
    topvia(island, boost_y - 1120)
    strap("tm1", island, boost_y - 1750, island, boost_y + 1000, 820)
    via(island, boost_y - 1120, "m3", "m5")
    STUBS.append(("C", unit["top"], island, boost_y - 1120))
    via(island + 2000, boost_y - 300, "m3", "m5")
    STUBS.append(("C", unit["bottom"], island + 2000, boost_y - 300))
    boost_x += unit["w"] + 4000

# ---------------------------------------------------------------- trim switches
# P side left, N side mirrored right, each PMOS in the well of its bulk net
inverters = [f"xtrim.XMINV{bit}P" for bit in range(6)]
trim_p = Row(False, "D", 0, inverters + ["xtrim.XMSPAP"])
trim_p.base = switch_p.top + 4900
trim_p.well(inverters)
trim_p.well(["xtrim.XMBPRP"])
trim_p.well(["xtrim.XMSPAP", "xtrim.XMSNBP"])
trim_p.well(["xtrim.XMBPCP", "xtrim.XMBNCP"])
trim_p.well(["xtrim.XMSPBP", "xtrim.XMSNAP"])
trim_p.well(["xtrim.XMBNRP"])

# NMOS mirrored like the PMOS row; the unit switches take their top plates up
# to channel E, under the array
units = [f"xtrim.XMU{side}{bit}{kind}" for side in "PN" for bit in range(5) for kind in "SH"]
names = ([f"xtrim.XMINV{bit}N" for bit in range(6)]
         + ["xtrim.XMSPAN", "xtrim.XMSPBN", "xtrim.XMBPRN", "xtrim.XMBPCN", "xtrim.XMTPC", "xtrim.XMTPS"]
         + units
         + ["xtrim.XMTNS", "xtrim.XMTNC", "xtrim.XMBNCN", "xtrim.XMBNRN", "xtrim.XMSNBN", "xtrim.XMSNAN"])
trim_n = Row(True, "D", 500, names, {(name, "s"): "E" for name in units})
trim_n.over(open_channel("D", trim_p))
trim_n.well(names)

# ---------------------------------------------------------------- capacitor arrays
# The arrays stand over channel E. Their plates leave on Metal4 straps to
# Metal3 lines beside each array, which run down into the channel.

ARRAY_BASE = open_channel("E", trim_n) + 3000


def line(net, x, y):
    """A Metal3 line from a plate's exit at height y down into channel E."""
    via(x, y, "m3", "m4")
    STUBS.append(("E", net, x, y))


def mim(x, y, side):
    pcell("cmim", {"w": size(side), "l": size(side)}, x, y)


def shorted(x, y, side, direction):
    """A dummy unit with its plates joined through a TopVia1 on its outer side."""
    mim(x, y, side)
    dx, dy = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}[direction]
    centre_x, centre_y = x + side // 2, y + side // 2
    via_x, via_y = centre_x + dx * (side // 2 + 1100), centre_y + dy * (side // 2 + 1100)
    inner_x, inner_y = centre_x + dx * (side // 2 - 1000), centre_y + dy * (side // 2 - 1000)
    topvia(via_x, via_y)
    strap("m5", via_x, via_y, inner_x, inner_y, 310)
    strap("tm1", via_x + dx * 630, via_y + dy * 630, inner_x, inner_y, 820)


# Cs and Ci: 4 + 8 units per side in six rows of four, each half-row one
# capacitor; rows pair up crosswise so that every capacitor's centroid is
# the array's centre. A ring of dummies surrounds them: common centroid.
UNIT = DEVICES["xcsp1"]["w"]
GAP, EDGE = 1800, 3800
PATTERN = [("xcip", "xcin"), ("xcin", "xcip"), ("xcsp", "xcsn"),
           ("xcsn", "xcsp"), ("xcin", "xcip"), ("xcip", "xcin")]
EXITS = ["TPP", "SUMP", "OUTP", "BPP", "BPN", "OUTN", "SUMN", "TPN"]

left_lines = {net: 1000 + k * 1000 for k, net in enumerate(EXITS)}
dummy_left = 12000
columns = [dummy_left + UNIT + EDGE + k * (UNIT + GAP) for k in range(4)]
dummy_right = columns[-1] + UNIT + EDGE
right_lines = {net: (dummy_right + UNIT + 3000) // 1000 * 1000 + k * 1000 for k, net in enumerate(EXITS)}
rows = [ARRAY_BASE + UNIT + GAP + k * (UNIT + GAP) for k in range(len(PATTERN))]

for row_y, groups in zip(rows, PATTERN):
    for half, prefix in enumerate(groups):
        unit = DEVICES[prefix + "1"]
        first, second = columns[2 * half], columns[2 * half + 1]
        mim(first, row_y, UNIT)
        mim(second, row_y, UNIT)
        box("m5", first + UNIT, row_y - 600, second, row_y + UNIT + 600)
        box("tm1", first + UNIT - 1000, row_y + UNIT // 2 - 2000, second + 1000, row_y + UNIT // 2 + 2000)

        # plates leave at the array's edge, the top plate through an island in Metal5
        outer, sign, lines = (first, -1, left_lines) if half == 0 else (second + UNIT, 1, right_lines)
        island, top_y, bottom_y = outer + sign * 1120, row_y + UNIT - 1500, row_y + 1500
        topvia(island, top_y)
        strap("tm1", island + sign * 630, top_y, outer - sign * 1000, top_y, 820)
        via(island, top_y, "m4", "m5")
        strap("m4", island, top_y, lines[unit["top"]], top_y, 145)
        line(unit["top"], lines[unit["top"]], top_y)
        plate = outer + sign * 300
        via(plate, bottom_y, "m4", "m5")
        strap("m4", plate, bottom_y, lines[unit["bottom"]], bottom_y, 145)
        line(unit["bottom"], lines[unit["bottom"]], bottom_y)

for column in [dummy_left] + columns + [dummy_right]:
    shorted(column, ARRAY_BASE, UNIT, "down")
    shorted(column, rows[-1] + UNIT + GAP, UNIT, "up")
for row_y in rows:
    shorted(dummy_left, row_y, UNIT, "left")
    shorted(dummy_right, row_y, UNIT, "right")

# CMFB caps: sense caps C0/C2 inside, refresh caps C1/C3 outside: mirror symmetry
cursor = max(right_lines.values()) + 4000
for name in ["xcmfb.XC1", "xcmfb.XC0", "xcmfb.XC2", "xcmfb.XC3"]:
    unit = DEVICES[name]
    mim(cursor, ARRAY_BASE, unit["w"])
    island = (cursor + 1999) // 1000 * 1000
    topvia(island, ARRAY_BASE - 1120)
    strap("tm1", island, ARRAY_BASE - 1750, island, ARRAY_BASE + 1000, 820)
    via(island, ARRAY_BASE - 1120, "m3", "m5")
    line(unit["top"], island, ARRAY_BASE - 1120)
    via(island + 2000, ARRAY_BASE - 300, "m3", "m5")
    line(unit["bottom"], island + 2000, ARRAY_BASE - 300)
    cursor += unit["w"] + 4000

# ---------------------------------------------------------------- trim array
# Per side, binary groups in rows: bit 4 in the outer rows about the centre,
# bit 3 and the small bits in the inner rows, dummies all round and in the
# one spare place. Each group's top plate drops from its first unit on a
# TopMetal1 flag into a gap between rows and leaves on a Metal4 strap to its
# line beside the array. The bottom plates are joined by a Metal5 bar along
# each row and one down the far end, where they leave on a Metal3 line
# straight down to channel D, away from the top-plate lines.
#
# Every top-plate wire near bottom-plate metal adds to its group. A Metal5
# sheet under the whole array, with the straps under it, added 12 to 20 % to
# the trim step, so the bars stay clear of the flags, the TopMetal1 joints
# and the straps, and only the kit's 0.6 um plate rims remain beside the units.
TRIM = DEVICES["xtrim.XCUP0_0"]["w"]
TRIM_GAP, TRIM_ROW = 3400, 8000
TRIM_PATTERN = [[4] * 8, [3] * 8, [2, 2, 1, 0, None, 1, 2, 2], [4] * 8]
TRIM_EXITS = [[-1], [-1], [-1, -1, -1, 1, 1], [1]]     # each group's gap: -1 below its row, 1 above
TRIM_BARS = [-1, 1, 1, -1, -1, 1]                       # each row's bar, dummy rows included
TRIM_LEVELS = [2900, 4000, 5100]                        # strap heights in a gap, from its bottom


def trim_side(side, origin, sign):
    """One side's array; u runs from its lines (at origin) into the array, sign gives the direction."""
    lines = {f"xtrim.top{side}{bit}": origin + sign * (bit + 1) * 1000 for bit in range(5)}
    start = origin + sign * 6500
    pitch = TRIM + TRIM_GAP

    def u(offset):
        return start + sign * offset

    def column(index):
        """Near edge of a column's MIM, on the lines' side."""
        return TRIM_GAP + index * pitch

    def centre(index):
        return u(column(index) + TRIM // 2)

    def place(index, row_y):
        near = u(column(index))
        mim(near if sign > 0 else near - TRIM, row_y, TRIM)

    def flag(x, row_y, level):
        """TopVia1 at level and a TopMetal1 flag from it onto the unit above or below."""
        topvia(x, level)
        if level < row_y:
            box("tm1", x - 820, level - 630, x + 820, row_y + 1000)
        else:
            box("tm1", x - 820, row_y + TRIM - 1000, x + 820, level + 630)

    def tie_side(index, row_y, outward):
        """A dummy's top plate onto its bottom plate through a TopVia1 beside it, outward along u."""
        edge = column(index) + (TRIM if outward > 0 else 0)
        middle = row_y + TRIM // 2
        topvia(u(edge + outward * 1120), middle)
        strap("tm1", u(edge - outward * 1000), middle, u(edge + outward * 1750), middle, 820)
        strap("m5", u(edge + outward * 1120), middle, u(edge + outward * 400), middle, 310)

    # 2 um above the other arrays, to keep the lowest bar off channel E's N top plates
    rows_y = [ARRAY_BASE + 2000 + k * (TRIM + TRIM_ROW) for k in range(len(TRIM_PATTERN) + 2)]
    breaks = {row: [] for row in range(len(rows_y))}

    # dummy rows, tied to their bars below and above the array
    for position in range(10):
        flag(centre(position), rows_y[0], rows_y[0] - 1120)
        flag(centre(position), rows_y[-1], rows_y[-1] + TRIM + 1120)
        place(position, rows_y[0])
        place(position, rows_y[-1])

    # groups; a gap's straps take the levels in the order that they come
    taken = {}
    for row, (row_y, pattern, exits) in enumerate(zip(rows_y[1:-1], TRIM_PATTERN, TRIM_EXITS), 1):
        bits = [None] + pattern + [None]
        exits = iter(exits)
        for position, bit in enumerate(bits):
            place(position, row_y)
            if bit is None:
                if position == 0:
                    tie_side(position, row_y, -1)
                elif position == len(bits) - 1:
                    tie_side(position, row_y, 1)
                else:
                    flag(centre(position), row_y, row_y - 1120 if TRIM_BARS[row] < 0 else row_y + TRIM + 1120)
                continue
            if bits[position - 1] == bit:
                strap("tm1", u(column(position) - TRIM_GAP - 1000), row_y + TRIM // 2,
                      u(column(position) + 1000), row_y + TRIM // 2, 820)
                continue
            way = next(exits)
            gap = row - 1 if way < 0 else row
            level = rows_y[gap] + TRIM + TRIM_LEVELS[len(taken.setdefault(gap, []))]
            taken[gap].append(level)
            if way == TRIM_BARS[row]:
                breaks[row].append(centre(position))
            net = f"xtrim.top{side}{bit}"
            x = centre(position)
            flag(x, row_y, level)
            via(x, level, "m4", "m5")
            strap("m4", x, level, lines[net], level, 145)
            line(net, lines[net], level)

    # bars, broken under the flags that cross them; the plate rims bridge the breaks
    bars = pya.Region()
    for row, row_y in enumerate(rows_y):
        edge = row_y if TRIM_BARS[row] < 0 else row_y + TRIM
        low, high = sorted((edge + TRIM_BARS[row] * 400, edge + TRIM_BARS[row] * 1430))
        bars.insert(pya.Box(u(column(0) - 600), low, u(column(10)), high))
        for x in breaks[row]:
            bars -= pya.Region(pya.Box(x - 1500, low, x + 1500, high))
    bars.insert(pya.Box(u(column(9) + TRIM + 400), rows_y[0] - 1430, u(column(10)), rows_y[-1] + TRIM + 1430))
    top.shapes(index["m5"]).insert(bars.merged())

    # bottom plates down from the far end
    exit_x = u(column(10) - 700)
    via(exit_x, rows_y[0] + TRIM // 2, "m3", "m5")
    STUBS.append(("D", f"xtrim.bot{side}", exit_x, rows_y[0] + TRIM // 2))
    return u(column(10))


trim_start = (cursor + 1000) // 1000 * 1000
trim_end = trim_side("p", trim_start, 1)
trim_side("n", (trim_end + trim_end - trim_start + 4000) // 1000 * 1000, -1)

# ---------------------------------------------------------------- channels and spines
# A net that uses more than one channel also has a Metal3 spine at the
# block's left edge. Spines are listed from the edge inwards, mirrored about
# VSS like the tracks.
SPINES = ["P1B", "P2B", "P1", "P2", "P1E", "P2E", "VDD",
          "xcmfb.RTP", "xcmfb.RBP", "BPP", "TPP", "OUTP", "SUMP", "VSS",
          "SUMN", "OUTN", "TPN", "BPN", "xcmfb.RBN", "xcmfb.RTN",
          "VCM", "CMC", "xota.TAIL", "VCMI"]
PAIRS = [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("TPP", "TPN"), ("BPP", "BPN"), ("xota.FP", "xota.FN"),
         ("xtrim.topp", "xtrim.topn"), ("xcmfb.RTP", "xcmfb.RTN"), ("xcmfb.RBP", "xcmfb.RBN")]

spines = {net: -2000 - k * SPINE for k, net in enumerate(reversed(SPINES))}
missing = sorted({f"{channel}:{net}" for channel, net, _, _ in STUBS if net not in TRACKS[channel]})
if missing:
    raise RuntimeError("no track for " + " ".join(missing))
used = {}
for channel, net, _, _ in STUBS:
    used.setdefault(net, set()).add(channel)
stray = sorted(net for net, channels in used.items() if len(channels) > 1 and net not in spines)
if stray:
    raise RuntimeError("no spine for " + " ".join(stray))

reach, spans = {}, {}
for channel, nets in TRACKS.items():
    for k, net in enumerate(nets):
        level = CHANNELS[channel] + TRACK // 2 + k * TRACK
        ends = []
        for channel_, net_, x, y in STUBS:
            if (channel_, net_) == (channel, net):
                strap("m3", x, min(y, level) - 145, x, max(y, level) + 145, 145)
                via(x, level, "m3", "m4")
                ends.append(x)
        if net in spines:
            via(spines[net], level, "m3", "m4")
            ends.append(spines[net])
            reach.setdefault(net, []).append(level)
        if not ends:
            raise RuntimeError(f"track {net} in channel {channel} serves nothing")
        spans[channel, net] = [min(ends) - 145, max(max(ends) + 145, min(ends) + 600), level]

# both halves of a pair run the same length, so that they cross the same stubs
for channel in TRACKS:
    for positive, negative in PAIRS:
        if (channel, positive) in spans and (channel, negative) in spans:
            one, other = spans[channel, positive], spans[channel, negative]
            one[0] = other[0] = min(one[0], other[0])
            one[1] = other[1] = max(one[1], other[1])
for left, right, level in spans.values():
    box("m4", left, level - 145, right, level + 145)

for net, levels in reach.items():
    strap("m3", spines[net], min(levels) - 145, spines[net], max(levels) + 145, 145)

# ---------------------------------------------------------------- port labels
for net in PORTS:
    if net in spines:
        top.shapes(index["m3label"]).insert(pya.Text(net, spines[net], min(reach[net])))
        continue
    channel = next(channel for channel, nets in TRACKS.items() if net in nets)
    level = CHANNELS[channel] + TRACK // 2 + TRACKS[channel].index(net) * TRACK
    x = min(x for channel_, net_, x, _ in STUBS if (channel_, net_) == (channel, net))
    top.shapes(index["m4label"]).insert(pya.Text(net, x, level))

layout.write(OUT)
