# Limscan first stage, drawn from the SG13G2 PCells
#
# Devices sit in rows. A row either brings its terminals up on Metal2 into the routing channel
# above it, or down on Metal4 into the channel below it, so every channel serves one pair of rows.
# Channels run one Metal3 track per net, and nets that reach more than one channel meet on Metal4
# in a spine on the block's axis. Path A lies left of the axis and path B right of it.

import pya

# device sizes (um), as in spice/first_stage.spice
SIZES = {
    "finger": (1.06, 3.0),
    "cascode": (8.0, 0.5),
    "clamp": (16.0, 0.5),
    "mirror": (8.0, 1.0),
    "bleed": (3.0, 1.4),
    "load_switch": (4.0, 0.13),
    "park_n": (0.3, 0.13),
    "park_p": (0.6, 0.13),
    "park_pass": (0.5, 0.13),
    "degen_switch": (2.0, 0.13),
    "cm_mirror": (2.0, 4.0),
    "cm_tail": (2.0, 2.0),
    "cm_pair": (2.0, 1.0),
    "cm_load": (4.0, 2.0),
    "dac_unit": (0.5, 20.0),
    "dac_switch": (0.5, 0.13),
    "dac_switch3": (1.0, 0.13),
    "dac_switch4": (2.0, 0.13),
    "inverter_n": (0.3, 0.13),
    "inverter_p": (0.6, 0.13),
    "column_r": (0.5, 78.0),
    "mirror_r": (1.0, 32.0),
    "bleed_r": (1.0, 40.0),
    "load_r": (1.0, 81.0),
    "zero_r": (1.0, 12.0),
    "degen_r": (1.0, 160.0),
    "load_c": (18.2, 18.2),
    "miller_c": (46.0, 46.0),
}

# resistors are drawn as an even number of series segments, so both ends come out on one side
SEGMENTS = {"column_r": 4, "mirror_r": 2, "bleed_r": 4, "load_r": 4, "zero_r": 2, "degen_r": 10}

# devices: kind, size, nets (MOS drain gate source, resistor and capacitor plus minus)
DEVICES = {}


def mos(kind, name, size, d, g, s, m=1):
    for i in range(m):
        DEVICES[name if m == 1 else "%s.%d" % (name, i)] = (kind, size, (d, g, s))


def res(name, size, p, n):
    DEVICES[name] = ("r", size, (p, n))


def cap(name, size, top, bottom):
    DEVICES[name] = ("c", size, (top, bottom))


for path in "ab":
    col, out, mir, ng = "col_" + path, "out_" + path, "min" + path, "ng" + path
    mos("n", "xm" + path, "finger", ng, col, "vss")
    res("xrx" + path, "column_r", "vdda", ng)
    mos("n", "xmc" + path, "cascode", mir, ng, col)
    mos("p", "xpi" + path, "mirror", mir, mir, "nsi" + path)
    res("xrdi" + path, "mirror_r", "vdda", "nsi" + path)
    for k in range(1, 5):
        mos("p", "xpo%s%d" % (path, k), "mirror", out, mir, "nso%s%d" % (path, k))
        res("xrdo%s%d" % (path, k), "mirror_r", "vdda", "nso%s%d" % (path, k))
    for k in range(4):
        mos("p", "xpb%s%d" % (path, k), "bleed", mir, "vbl" if k == 0 else "vblp", "nsb%s%d" % (path, k))
        res("xrb%s%d" % (path, k), "bleed_r", "vdda", "nsb%s%d" % (path, k))
    res("xrl%s0" % path, "load_r", out, "vss")
    for k in range(1, 4):
        res("xrl%s%d" % (path, k), "load_r", out, "nl%s%d" % (path, k))
        mos("n", "xsl%s%d" % (path, k), "load_switch", "nl%s%d" % (path, k), "lpb", "vss")
    cap("xcl" + path, "load_c", out, "vss")
    mos("p", "xpr" + path, "mirror", "vcs", mir, "nsr" + path)
    res("xrdr" + path, "mirror_r", "vdda", "nsr" + path)

# common-mode sense legs, four load segments each, three of them opened by lpb
for k in range(4):
    res("xrs%da" % k, "load_r", "vcs", "nrs%d" % k)
    res("xrs%db" % k, "load_r", "nrs%d" % k, "nrt%d" % k)
    res("xrs%dc" % k, "load_r", "nrt%d" % k, "nru%d" % k)
    res("xrs%dd" % k, "load_r", "nru%d" % k, "vss" if k == 0 else "nss%d" % k)
    if k:
        mos("n", "xss%d" % k, "load_switch", "nss%d" % k, "lpb", "vss")

mos("n", "xilpn", "park_n", "lp", "lpb", "vss")
mos("p", "xilpp", "park_p", "lp", "lpb", "vdda")
mos("n", "xtbn", "park_pass", "vbl", "lpb", "vblp")
mos("p", "xtbp", "park_pass", "vbl", "lp", "vblp")
mos("p", "xpkb", "park_pass", "vblp", "lpb", "vdda")

mos("n", "xmd", "finger", "ngd", "dum", "vss")
res("xrxd", "column_r", "vdda", "ngd")
mos("n", "xmcd", "clamp", "vdda", "ngd", "dum")

mos("p", "xpcm", "cm_mirror", "ib_cm", "ib_cm", "vdda")
mos("p", "xpcr", "cm_mirror", "vcmr", "ib_cm", "vdda", m=2)
res("xrcr1", "load_r", "vcmr", "ncr")
res("xrcr2", "load_r", "ncr", "ncr2")
res("xrcr3", "load_r", "ncr2", "ncr3")
res("xrcr4", "load_r", "ncr3", "vss")

mos("p", "xpfs", "cm_tail", "ib_fs", "ib_fs", "vdda", m=4)
mos("p", "xpt", "cm_tail", "nt", "ib_fs", "vdda", m=8)
for side in "12":
    res("xrs" + side, "mirror_r", "nt", "nd" + side)
    res("xrl" + side, "degen_r", "nd" + side, "ns" + side)
    mos("p", "xsd" + side, "degen_switch", "nd" + side, "lp", "ns" + side)
mos("p", "xp1", "cm_pair", "vbl", "vcs", "ns1", m=2)
mos("p", "xp2", "cm_pair", "ncq", "vcmr", "ns2", m=2)
mos("n", "xnq", "cm_load", "ncq", "ncq", "vss")
mos("n", "xnp", "cm_load", "vbl", "ncq", "vss")
cap("xccm", "miller_c", "nzc", "vbl")
res("xrzc", "zero_r", "vdda", "nzc")

# DAC units live in the array below; the switches and code inverters are ordinary devices
DAC_UNITS = {
    "xpdr": ("ib_dac", "vdda"), "xpu0": ("nu0", "vdda"), "xpu1": ("nu1", "vdda"),
    "xpu2": ("nu2", "vdda"), "xpu3": ("nu3", "vdda"), "xpu4": ("nu4", "vdda"),
    "xpuh1": ("nuh1", "vdda"), "xpuh2": ("nuh", "nuh1"),
    "xpuf": ("nuf", "vdda"), "xpuf1": ("nuf1", "vdda"), "xpuf2": ("nuf", "nuf1"),
}
switch_size = {0: "dac_switch", 1: "dac_switch", 2: "dac_switch", 3: "dac_switch3", 4: "dac_switch4"}
for k in range(5):
    mos("n", "xsa%d" % k, switch_size[k], "nu%d" % k, "d%d" % k, "col_a")
    mos("n", "xsb%d" % k, switch_size[k], "nu%d" % k, "d%db" % k, "col_b")
    mos("n", "xid%dn" % k, "inverter_n", "d%db" % k, "d%d" % k, "vss")
    mos("p", "xid%dp" % k, "inverter_p", "d%db" % k, "d%d" % k, "vdda")
mos("n", "xsah", "dac_switch", "nuh", "dhb", "col_a")
mos("n", "xsbh", "dac_switch", "nuh", "dh", "col_b")
mos("n", "xsbf", "dac_switch", "nuf", "vdda", "col_b")
mos("n", "xidhn", "inverter_n", "dhb", "dh", "vss")
mos("p", "xidhp", "inverter_p", "dhb", "dh", "vdda")

# DAC array: two columns of units, the right one turned about the array's centre, so every
# cell's units pair up about one point; the slot opposite xpu0 stays empty
DAC_LEFT = ["xpu4", "xpu3", "xpu4", "xpu2", "xpu4", "xpu3", "xpdr", "xpu4", "xpuh1", "xpu1", "xpu0",
            "xpuf", "xpu4", "xpdr", "xpu3", "xpu4", "xpu2", "xpu4", "xpu3", "xpuf1", "xpu4"]
DAC_PARTNER = {"xpuh1": "xpuh2", "xpu0": None, "xpuf": "xpdr", "xpuf1": "xpuf2"}

PORTS = ["col_a", "col_b", "dum", "out_a", "out_b", "d0", "d1", "d2", "d3", "d4", "dh", "lpb",
         "ib_fs", "ib_dac", "ib_cm", "vdda", "vss"]

# Rows from the bottom. Each group is (left, right), both listed from the axis outward, and every
# group starts at one distance from the axis on both sides; ("centre", name) straddles the axis.
ROWS = [
    ("up", "n", [
        (["xid0n", "xid1n", "xid2n", "xnq", "xmd", "xilpn"],
         ["xid3n", "xid4n", "xidhn", "xnp", "xmcd", "xtbn", "xsbf"]),
        (["tap", "xsah", "xsa0", "xsa1", "xsa2", "xsa3", "xsa4"],
         ["tap", "xsbh", "xsb0", "xsb1", "xsb2", "xsb3", "xsb4"]),
        (["tap", "xmca", "xma", "tap"], ["tap", "xmcb", "xmb", "tap"]),
        (["xsla1", "xsla2", "xsla3", "xss1", "tap"], ["xslb1", "xslb2", "xslb3", "xss2", "xss3", "tap"]),
    ]),
    ("down", "r", [
        (["xrla1", "xrlb1", "xrlb0", "xrla0", "xrcr1"], ["xrla2", "xrlb2", "xrlb3", "xrla3", "xrcr2", "xrcr3", "xrcr4"]),
        (["xrxa"], ["xrxb"]),
        (["xrxd"], []),
    ]),
    ("up", "p", [
        (["xpia", "xpoa2", "xpob2", "xpob1", "xpoa1", "xpra", "tap"], ["xpib", "xpoa3", "xpob3", "xpob4", "xpoa4", "xprb", "tap"]),
    ]),
    ("down", "r", [
        (["xrdia", "xrdoa2", "xrdob2", "xrdob1", "xrdoa1", "xrdra"], ["xrdib", "xrdoa3", "xrdob3", "xrdob4", "xrdoa4", "xrdrb"]),
    ]),
    ("up", "p", [
        (["xtbp", "xilpp"], ["xpkb"]),
        (["tap", "xpba0", "xpba1", "xpba2", "xpba3", "tap"], ["tap", "xpbb0", "xpbb1", "xpbb2", "xpbb3", "tap"]),
    ]),
    ("down", "r", [
        (["xrba0", "xrba1", "xrba2", "xrba3"], ["xrbb0", "xrbb1", "xrbb2", "xrbb3"]),
    ]),
    ("up", "p", [("centre", "dac")]),
    ("down", "r", [(["xrs0a", "xrs0b", "xrs0c", "xrs0d", "xrs1a", "xrs1b", "xrs1c", "xrs1d", "xrs1", "xrl1"],
                    ["xrs2a", "xrs2b", "xrs2c", "xrs2d", "xrs3a", "xrs3b", "xrs3c", "xrs3d", "xrs2", "xrl2"]),
                   (["xrzc"], [])]),
    ("up", "p", [
        (["xp1.0", "xp2.0", "tap", "xpt.0", "xpt.2", "xpt.4", "xpt.6", "xpfs.0", "xpfs.1", "tap"],
         ["xp2.1", "xp1.1", "tap", "xpt.1", "xpt.3", "xpt.5", "xpt.7", "xpfs.2", "xpfs.3", "tap"]),
        (["xsd1", "xpcm", "xid0p", "xid1p", "xid2p", "tap"], ["xsd2", "xpcr.0", "xpcr.1", "xid3p", "xid4p", "xidhp", "tap"]),
    ]),
    ("down", "c", [(["xcla"], ["xclb"]), (["xccm"], [])]),
]

# layers
L = {name: pya.LayerInfo(*ld) for name, ld in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25), "via3": (49, 0), "m4": (50, 0), "psd": (14, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0)}.items()}

GAP = 1.2           # between devices in a row
TRACK = 0.6         # Metal3 track pitch
SPINE = 0.7         # Metal4 spine pitch
VIA = 0.19

# Nets in the common-mode loop take three times the track and spine pitch. Their wire capacitance at
# the tighter pitch cost the loop about 12 degrees of margin in low-power mode at fast_hot.
QUIET = {"out_a", "out_b", "vcs", "vbl", "vblp", "ncq", "nt", "ns1", "ns2", "nd1", "nd2", "nzc", "mina", "minb", "col_a", "col_b"}
PAD = 0.31          # metal landing around a 0.19 um via
ISLAND = 0.4        # a landing with nothing else on its layer, for the minimum area

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("first_stage")
layers = {k: layout.layer(v) for k, v in L.items()}


def box(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(name, x, y):
    square(name, x, y, VIA)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell " + name)
    return cell


def um(value):
    return "%gu" % value


# Placed devices give terminals: (net, x, y, layer), layer m1, m2 or m5.
class Placed:
    def __init__(self, width, height, draw):
        self.width, self.height, self.draw = width, height, draw


def mos_shape(name):
    kind, size, nets = DEVICES[name]
    w, l = SIZES[size]
    active = l + 0.68
    short = l < 0.6
    gate_x = (active - 0.15 + 0.05 + 0.55) if short else 0.34 + l / 2
    width = max(active, gate_x + 0.18)

    def draw(x0, y0, flip):
        cell = pcell("nmos" if kind == "n" else "pmos", {"w": um(w), "l": um(l), "ng": 1})

        def fx(x):
            return x0 + (width - x if flip else x)

        if flip:
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, fx(0), y0)))
        else:
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))
        d, g, s = nets
        terms = []
        for net, x in ((s, 0.10), (d, active - 0.10)):
            box("m1", fx(x) - PAD / 2, y0 + w - PAD, fx(x) + PAD / 2, y0 + w)
            terms.append((net, fx(x), y0 + w - PAD / 2, "m1"))
        # gate contact above the channel, on a side bar for short devices
        yc = y0 + w + 0.43
        if short:
            box("poly", fx(0.34), y0 + w, fx(0.34 + l), y0 + w + 0.61)
            box("poly", fx(0.34), y0 + w + 0.25, fx(gate_x + 0.18), y0 + w + 0.61)
        else:
            box("poly", fx(gate_x - 0.18), y0 + w, fx(gate_x + 0.18), y0 + w + 0.61)
        square("cont", fx(gate_x), yc, 0.16)
        square("m1", fx(gate_x), yc, PAD)
        terms.append((g, fx(gate_x), yc, "m1"))
        return terms

    return Placed(width, w + 0.7, draw)


def tap_shape(kind):
    def draw(x0, y0, flip):
        cell = pcell("ntap1" if kind == "p" else "ptap1", {"w": "1u", "l": "1u"})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))
        return [("vdda" if kind == "p" else "vss", x0 + 0.5, y0 + 0.5, "m1")]

    return Placed(1.0, 1.0, draw)


def res_shape(name):
    _, size, (p, n) = DEVICES[name]
    w, l = SIZES[size]
    count = SEGMENTS[size]
    pitch = w + 1.0

    def draw(x0, y0, flip):
        cell = pcell("rhigh", {"w": um(w), "l": um(l / count), "b": 0, "NumberOfSegments": count,
                               "SegmentConnection": "Serial", "SegmentSpacing": um(pitch)})
        # body from y0 + 0.7 upwards; the end pads lie below it
        base = y0 + 0.7
        left, right = x0, x0 + (count - 1) * pitch
        if flip:
            left, right = right, left
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, base)))
        ends = []
        for net, x in ((p, left), (n, right)):
            xc = x + w / 2
            box("m1", xc - PAD / 2, base - 0.41, xc + PAD / 2, base - 0.41 + PAD)
            ends.append((net, xc, base - 0.41 + PAD / 2, "m1"))
        return ends

    return Placed((count - 1) * pitch + w, l / count + 1.4, draw)


def cap_shape(name):
    _, size, (top_net, bottom_net) = DEVICES[name]
    w, l = SIZES[size]

    def draw(x0, y0, flip):
        cell = pcell("cmim", {"w": um(w), "l": um(l)})
        # MIM from (x0 + 0.6, y0 + 3.4); bottom plate on Metal5, 0.6 um beyond it
        mx, my = x0 + 0.6, y0 + 3.4
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(mx, my)))
        ends = []
        # bottom plate: a Metal5 tab down to a Via4
        bx = mx + (w + 0.3 if flip else -0.3)
        box("m5", bx - 0.3, my - 0.6, bx + 0.3, y0 + 0.4)
        square("m5", bx, y0 + 0.6, PAD)
        ends.append((bottom_net, bx, y0 + 0.6, "m5"))
        # top plate: a TopMetal1 tab past the bottom plate to its own Metal5 landing
        tx = mx + (1.1 if flip else w - 1.1)
        box("tm1", tx - 0.82, my + 1.0, tx + 0.82, y0 + 0.3)
        square("topvia1", tx, y0 + 1.1, 0.42)
        box("m5", tx - 0.82, y0 + 0.3, tx + 0.82, y0 + 1.92)
        ends.append((top_net, tx, y0 + 0.6, "m5"))
        return ends

    return Placed(w + 1.2, l + 4.0, draw)


# DAC array
DAC_PITCH = 1.2
DAC_ROWS = len(DAC_LEFT)
DRAIN_BUS = ["ib_dac", "nu4", "nu3", "nu2", "nu1", "nu0", "nuh1", "nuh", "nuf", "nuf1"]
SOURCE_BUS = ["vdda", "nuh1", "nuf1"]


def dac_shape():
    w, l = SIZES["dac_unit"]
    unit = l + 0.68
    drain_width = len(DRAIN_BUS) * 0.6 + 0.8
    source_width = len(SOURCE_BUS) * 0.6 + 2.0
    width = 2 * (unit + source_width) + drain_width
    height = DAC_ROWS * DAC_PITCH + 6.0

    def draw(x0, y0, flip):
        cell = pcell("pmos", {"w": um(w), "l": um(l), "ng": 1})
        right_col = [None] * DAC_ROWS
        for r, name in enumerate(DAC_LEFT):
            right_col[DAC_ROWS - 1 - r] = DAC_PARTNER.get(name, name)
        left_x = x0 + source_width
        right_x = left_x + unit + drain_width
        drain_x = {net: left_x + unit + 0.7 + 0.6 * i for i, net in enumerate(DRAIN_BUS)}
        source_left = {"vdda": left_x - 1.0}
        source_right = {net: right_x + unit + 1.0 + 0.6 * i for i, net in enumerate(SOURCE_BUS)}
        spans = {}

        def bar(x1, x2, y, bus_x, key):
            box("m1", x1, y - 0.15, x2, y + 0.15)
            via("via1", bus_x, y)
            lo, hi = spans.get(key, (y, y))
            spans[key] = (min(lo, y), max(hi, y))

        y_base = y0 + 3.0
        for side, column in (("left", DAC_LEFT), ("right", right_col)):
            for r, name in enumerate(column):
                if name is None:
                    continue
                drain, source = DAC_UNITS[name]
                y = y_base + r * DAC_PITCH + (0 if side == "left" else DAC_PITCH / 2)
                if side == "left":
                    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left_x, y)))
                    bar(left_x + unit - 0.23, drain_x[drain] + 0.155, y + 0.25, drain_x[drain], ("d", drain))
                    bar(source_left[source] - 0.155, left_x + 0.23, y + 0.25, source_left[source], ("sl", source))
                else:
                    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, right_x + unit, y)))
                    bar(drain_x[drain] - 0.155, right_x + 0.23, y + 0.25, drain_x[drain], ("d", drain))
                    bar(right_x + unit - 0.23, source_right[source] + 0.155, y + 0.25, source_right[source], ("sr", source))
        y_top = y_base + DAC_ROWS * DAC_PITCH + 0.3
        terms = []
        for (kind, net), (lo, hi) in spans.items():
            x = {"d": drain_x, "sl": source_left, "sr": source_right}[kind][net]
            box("m2", x - 0.1, lo - PAD / 2, x + 0.1, y_top)
            terms.append((net, x, y_top, "m2"))
        # one gate strip a column, contacted above the top unit
        for cx in (left_x, right_x):
            box("poly", cx + 0.34, y_base - 0.18, cx + 0.34 + l, y_top - 0.3)
            gx = cx + 0.34 + l / 2
            box("poly", gx - 0.2, y_top - 0.4, gx + 0.2, y_top + 0.3)
            square("cont", gx, y_top, 0.16)
            square("m1", gx, y_top, PAD)
            terms.append(("ib_dac", gx, y_top, "m1"))
        # one pSD over each column, since the units' own pSD would leave 0.1 um slivers
        for cx in (left_x, right_x):
            box("psd", cx - 0.18, y_base - 0.3, cx + unit + 0.18, y_base + (DAC_ROWS - 0.5) * DAC_PITCH + 0.8)
        # Ties run along the outer vdda buses and in a row above and below the array, because the
        # units' inner ends lie 20 um from the outer ones (LU.a).
        box("nwell", x0 - 0.5, y_base - 3.0, x0 + width + 0.5, y_top + 2.2)
        ntap = pcell("ntap1", {"w": "1u", "l": "1u"})
        count = int((width - 1.0) // 3.0)
        for ty in (y_base - 2.3, y_top + 0.6):
            for k in range(count + 1):
                tx = round((x0 + k * (width - 1.0) / count) / 0.005) * 0.005
                top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(tx, ty)))
            box("m1", x0 + 0.08, ty + 0.3, x0 + width - 0.08, ty + 0.7)
            for tx in (source_left["vdda"], source_right["vdda"]):
                via("via1", tx, ty + 0.5)
                square("m2", tx, ty + 0.5, PAD)
        for tx in (source_left["vdda"], source_right["vdda"]):
            box("m2", tx - 0.1, y_base - 1.8, tx + 0.1, y_top)
        ntap = pcell("ntap1", {"w": "1u", "l": "1u"})
        for r in range(5, DAC_ROWS - 1, 5):
            for tx in (source_left["vdda"], source_right["vdda"]):
                y = y_base + r * DAC_PITCH
                top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(tx - 0.5, y - 0.25)))
                via("via1", tx, y + 0.25)
        return terms

    return Placed(width, height, draw)


def shape(name, kind):
    if name == "tap":
        return tap_shape(kind)
    if name == "dac":
        return dac_shape()
    if DEVICES[name][0] in "np":
        return mos_shape(name)
    if DEVICES[name][0] == "r":
        return res_shape(name)
    return cap_shape(name)


# channel nets first, to size the spine
rows = []
for direction, kind, groups in ROWS:
    items = []
    for group in groups:
        if group[0] == "centre":
            items.append(("centre", group[1], shape(group[1], kind)))
        else:
            items.append(("group", [(n, shape(n, kind)) for n in group[0]], [(n, shape(n, kind)) for n in group[1]]))
    rows.append((direction, kind, items))


def device_nets(name):
    if name == "tap":
        return set()
    if name == "dac":
        return set(DRAIN_BUS) | set(SOURCE_BUS)
    return set(DEVICES[name][2])


channel_nets = []
for i in range(0, len(rows), 2):
    nets = set()
    for direction, kind, items in rows[i:i + 2]:
        for item in items:
            names = [item[1]] if item[0] == "centre" else [n for n, _ in item[1] + item[2]]
            nets |= set().union(*[device_nets(n) for n in names])
    nets |= {"vdda", "vss"}
    channel_nets.append(nets)
spine_nets = sorted(n for n in set().union(*channel_nets) if sum(n in c for c in channel_nets) > 1)
spine_nets = sorted(set(spine_nets) | set(PORTS))


def slots(nets, start, pitch):
    place, edge = {}, start
    for net in nets:
        step = pitch * (3 if net in QUIET else 1)
        place[net] = edge + step / 2
        edge += step
    return place, edge


spine_x, spine_end = slots(spine_nets, 0.0, SPINE)
spine_half = spine_end / 2 + 0.6
spine_x = {n: x - spine_end / 2 for n, x in spine_x.items()}


def place_row(direction, kind, items, y0):
    terms = []
    reach = spine_half + 0.8 if direction == "down" else GAP / 2
    height = 0.0
    for item in items:
        if item[0] == "centre":
            placed = item[2]
            terms += placed.draw(-placed.width / 2, y0, False)
            reach = max(reach, placed.width / 2 + GAP)
            height = max(height, placed.height)
            continue
        left_x, right_x = reach, reach
        for side, members in (("left", item[1]), ("right", item[2])):
            x = reach
            for name, placed in members:
                if side == "left":
                    terms += placed.draw(-x - placed.width, y0, False)
                else:
                    terms += placed.draw(x, y0, True)
                x += placed.width + GAP
                height = max(height, placed.height)
            if side == "left":
                left_x = x
            else:
                right_x = x
        reach = max(left_x, right_x)
    return terms, reach, height


def stub_up(net, x, y, layer, track_y):
    if layer == "m1":
        via("via1", x, y)
        square("m2", x, y, PAD)
    box("m2", x - 0.1, y, x + 0.1, track_y)
    square("m2", x, track_y, PAD)
    via("via2", x, track_y)


def stub_down(net, x, y, layer, track_y):
    if layer == "m1":
        for name, metal in (("via1", "m2"), ("via2", "m3"), ("via3", "m4")):
            via(name, x, y)
            square(metal, x, y, ISLAND)
    else:
        via("via4", x, y)
        square("m4", x, y, ISLAND)
    box("m4", x - 0.1, track_y, x + 0.1, y)
    square("m4", x, track_y, PAD)
    via("via3", x, track_y)


y = 0.0
tracks = {}
half_width = 0.0
for i in range(0, len(rows), 2):
    lower, upper = rows[i], rows[i + 1]
    terms_up, reach, height = place_row(*lower, y)
    half_width = max(half_width, reach)
    if lower[1] in "pn" and lower[2][0][0] != "centre":
        well_top = y + height + 0.2
        if lower[1] == "p":
            box("nwell", -reach - 0.3, y - 0.8, reach + 0.3, well_top)
    # channel
    nets = sorted(channel_nets[i // 2], key=lambda n: (n not in spine_x, n))
    channel_y = y + height + 1.5
    track_y, channel_end = slots(nets, channel_y, TRACK)
    channel_top = channel_end + 1.2
    terms_down, reach, height = place_row(*upper, channel_top)
    half_width = max(half_width, reach)
    xs = {}
    for net, x, ty, layer in terms_up:
        stub_up(net, x, ty, layer, track_y[net])
        xs.setdefault(net, []).append(x)
    for net, x, ty, layer in terms_down:
        if abs(x) < spine_half + 0.3:
            raise RuntimeError("terminal of %s in the spine" % net)
        stub_down(net, x, ty, layer, track_y[net])
        xs.setdefault(net, []).append(x)
    for net, points in xs.items():
        if net in spine_x:
            points = points + [spine_x[net]]
            tracks.setdefault(net, []).append(track_y[net])
            via("via3", spine_x[net], track_y[net])
            square("m4", spine_x[net], track_y[net], ISLAND)
        box("m3", min(points) - PAD / 2, track_y[net] - 0.15, max(points) + PAD / 2, track_y[net] + 0.15)
    y = channel_top + height + 3.0

# spine
for net, levels in tracks.items():
    x = spine_x[net]
    box("m4", x - 0.1, min(levels), x + 0.1, max(levels))

# port labels on the spine's Metal3 landings
for net in PORTS:
    if net not in tracks:
        raise RuntimeError("port %s is not drawn" % net)
    x, ty = spine_x[net], tracks[net][0]
    box("m3pin", x - PAD / 2, ty - 0.15, x + PAD / 2, ty + 0.15)
    top.shapes(layers["m3text"]).insert(pya.DText(net, pya.DTrans(x, ty)))

top.flatten(True)
layout.write(output)
bbox = top.dbbox()
print("first_stage: %.1f x %.1f um, %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))
