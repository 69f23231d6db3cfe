# Limscan electrode site, drawn from the SG13G2 PCells (klayout -zz -n sg13g2 -r layout/site.py -rd output=GDS)

import pya

HEIGHT = 20.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL3_LABEL = (30, 25)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("site")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, x, y):
    top.shapes(layout.layer(*METAL3_LABEL)).insert(pya.DText(text, pya.DTrans(x, y)))


def device(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def nmos(w, x, y, l=0.13, fingers=1):
    device("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}, x, y)


def pmos(w, x, y):
    device("pmos", {"w": f"{w}u", "l": "0.13u", "ng": "1"}, x, y)


# cuts with 0.05 um of metal round them
def cut(name, below, above, x, y, size=0.19):
    half = size / 2
    box(name, x - half, y - half, x + half, y + half)
    box(below, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)
    box(above, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)


def via1(x, y):
    cut("Via1", "Metal1", "Metal2", x, y)


def via2(x, y):
    cut("Via2", "Metal2", "Metal3", x, y)


def via3(x, y):
    cut("Via3", "Metal3", "Metal4", x, y)


def via4(x, y):
    cut("Via4", "Metal4", "Metal5", x, y)


# the upper pads of a bare stack are widened to the 0.144 um2 minimum area
def stack(x, y, lowest, highest):
    steps = [("Metal1", via1), ("Metal2", via2), ("Metal3", via3), ("Metal4", via4)]
    names = [name for name, _ in steps] + ["Metal5"]
    for name, place in steps[names.index(lowest):names.index(highest)]:
        place(x, y)
        if name != lowest:
            box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def hwire(name, x1, x2, y, width=0.2):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


# gate contact on a poly finger, below (side -1) or above (side +1) the active edge at y
def gate_contact(x, y, side, jog_to=None):
    centre = y + side * 0.38
    box("GatPoly", x - 0.065, y, x + 0.065, centre)
    box("GatPoly", x - 0.15, centre - 0.15, x + 0.15, centre + 0.15)
    box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    if jog_to is None:
        box("Metal1", x - 0.145, centre - 0.145 + side * 0.05, x + 0.145, centre + 0.145)
        via1(x, centre)
    else:
        box("Metal1", x - 0.145, centre - 0.145, x + 0.145, centre + 0.145)
        end = jog_to + (0.145 if jog_to > centre else -0.145)
        box("Metal1", x - 0.105, centre, x + 0.105, end)
        via1(x, jog_to)
    return centre


# Each finger is four gates of 1.06 um, so everything right of the input devices moves over by
# the three added gates.
GATES, GATE_PITCH = 4, 3.38
SHIFT = (GATES - 1) * GATE_PITCH

# Column lines cross the cell from edge to edge on Metal3, local lines stop short of the edges
COLUMN = {
    "vss": 0.79, "lpb": 1.8, "vdda": 2.4,
    "col_a": 8.6 + SHIFT, "col_b": 9.2 + SHIFT, "dum": 12.8 + SHIFT,
}
EA_LINE, EB_LINE, SEL_LINE, PRE_LINE = 5.6, 6.9, 9.8 + SHIFT, 12.2 + SHIFT

# Input devices

# Fingers A B B A B A A B from the bottom share one centroid. The always-on fingers (0) sit in
# the middle, so the low-power pair shares it too.
SLICE = 2.5
FINGERS = [("a", 1), ("b", 1), ("b", 2), ("a", 0), ("b", 0), ("a", 2), ("a", 3), ("b", 3)]
SOURCE_X, INPUT_X, DRAIN_X = 3.0, 4.5, 10.3 + SHIFT
INPUT_END = INPUT_X + 0.34 + GATES * GATE_PITCH
BOTTOM = 0.75

# substrate tie under vss along the left edge
device("ptap1", {"w": "0.78u", "l": "19.4u"}, 0.4, 0.3)

for index, (side, finger) in enumerate(FINGERS):
    y = index * SLICE + BOTTOM
    gate_net = "vdda" if finger == 0 else "lpb"

    # source switch, vss on its left
    nmos(1.0, SOURCE_X, y)
    gate = gate_contact(SOURCE_X + 0.405, y, -1)
    hwire("Metal2", COLUMN[gate_net] - 0.15, SOURCE_X + 0.55, gate)
    via2(COLUMN[gate_net], gate)
    box("Metal1", 0.9, y + 0.35, SOURCE_X + 0.23, y + 0.65)
    stack(COLUMN["vss"], y + 1.15, "Metal1", "Metal3")

    # input device, every gate contacted along its lower edge and the gates joined on poly
    nmos(GATES * 1.06, INPUT_X, y, l=3.0, fingers=GATES)
    box("Metal1", SOURCE_X + 0.58, y + 0.35, INPUT_X + 0.23, y + 0.65)
    box("GatPoly", INPUT_X + 0.34, y - 0.38, INPUT_END - 0.38, y - 0.18)
    for gate in range(GATES):
        left = INPUT_X + 0.34 + gate * GATE_PITCH
        box("GatPoly", left, y - 0.38, left + 3.0, y)
        for x in (left + 1.11, left + 1.45):
            box("Cont", x, y - 0.31, x + 0.16, y - 0.15)
        box("Metal1", left + 0.46, y - 0.375, left + 2.54, y - 0.085)
    line = EA_LINE if side == "a" else EB_LINE
    via1(line, y - 0.23)
    box("Metal2", line - 0.2, y - 0.43, line + 0.2, y - 0.03)
    via2(line, y - 0.23)

    # sources (outer and middle diffusions) on Metal2
    for diffusion in range(0, GATES + 1, 2):
        via1(INPUT_X + 0.15 + diffusion * GATE_PITCH, y + 0.5)
    box("Metal2", INPUT_X + 0.005, y + 0.355, INPUT_END - 0.045, y + 0.645)

    # sel and pre switches share the drain in the middle, which meets the input drains above the finger
    nmos(1.0, DRAIN_X, y, fingers=2)
    for diffusion in range(1, GATES, 2):
        x = INPUT_X + 0.07 + diffusion * GATE_PITCH
        box("Metal1", x, y + 1.06, x + 0.16, y + 1.3)
    box("Metal1", DRAIN_X + 0.58, y + 0.5, DRAIN_X + 0.74, y + 1.3)
    box("Metal1", INPUT_X + 0.07 + GATE_PITCH, y + 1.3, DRAIN_X + 0.74, y + 1.6)
    sel = gate_contact(DRAIN_X + 0.405, y, -1)
    pre = gate_contact(DRAIN_X + 0.915, y, -1)
    hwire("Metal2", SEL_LINE - 0.15, DRAIN_X + 0.55, sel)
    via2(SEL_LINE, sel)
    hwire("Metal2", DRAIN_X + 0.77, PRE_LINE + 0.15, pre)
    via2(PRE_LINE, pre)
    column = COLUMN["col_" + side]
    via1(DRAIN_X + 0.15, y + 0.25)
    hwire("Metal2", column - 0.15, DRAIN_X + 0.295, y + 0.25)
    via2(column, y + 0.25)
    via1(DRAIN_X + 1.17, y + 0.25)
    hwire("Metal2", DRAIN_X + 1.025, COLUMN["dum"] + 0.15, y + 0.25)
    via2(COLUMN["dum"], y + 0.25)

top_slice = (len(FINGERS) - 1) * SLICE + BOTTOM
for x in (EA_LINE, EB_LINE):
    vwire("Metal3", x, BOTTOM - 0.43, top_slice - 0.03)
for x in (SEL_LINE, PRE_LINE):
    vwire("Metal3", x, BOTTOM - 0.53, top_slice - 0.2)

# Switched-capacitor resistors

# Each resistor is a row of NMOS and a row of PMOS, every switch between its two dummies:
# gate-side dummy, phi1 switch, two dummies on the capacitor node, phi2 switch, vref-side dummy.
# Neighbouring diffusions carry the same net, so one Metal1 bar a row joins them.
SC_X = 13.8 + SHIFT
PITCH = 1.5
NMOS_GATES = ["phi1b", "phi1", "phi1b", "phi2b", "phi2", "phi2b"]
PMOS_GATES = ["phi1", "phi1b", "phi1", "phi2", "phi2b", "phi2"]
# Each capacitor node and gate must see a phase and its complement alike, or the edges left on
# the isolated node carry charge to the electrode every cycle (about 30 mV of gate offset on
# path A). So the phase columns run beyond vref and a vss shield, away from the straps, nested as
# phi1 phi2 phi2b phi1b, and the tracks are nested the same way.
# The columns are 2 um wide, so that the 4 mm phase lines they make bring full pulses to the far
# end of the half column; Metal3 under capacitor B's vss plate is free for them.
PHASE_WIDTH = 2.0
PHASE_X = {"phi1": SC_X + 12.0, "phi2": SC_X + 14.5, "phi2b": SC_X + 17.0, "phi1b": SC_X + 19.5}
PHASE_SHIELD = SC_X + 9.75
COLUMN.update(PHASE_X)
COLUMN["vref"] = SC_X + 7.6

# The gate strap sits midway between the jogs of the two gate-side dummies. The capacitor strap
# sits 0.27 um right of the midpoint of the phi1 pair's capacitor-side dummies, which evens out
# the 0.012 fF more of phi2 than of phi2b that the rows leave on ca.
GATE_STRAP, CAP_STRAP = SC_X + 0.78, SC_X + 4.05


def sc_row(transistor, offset, switch_w, dummy_w, bottom, top_edge, gate_side, gates, tracks, bar):
    """One row of six devices; the edge that faces the phase tracks is aligned."""
    for index, phase in enumerate(gates):
        x = SC_X + offset + index * PITCH
        w = switch_w if index in (1, 4) else dummy_w
        y = bottom if gate_side < 0 else top_edge - w
        transistor(w, x, y)
        edge = y if gate_side < 0 else y + w
        gate_contact(x + 0.405, edge, gate_side, jog_to=tracks[phase])
    first = SC_X + offset
    box("Metal1", first + 0.07, bar, first + PITCH + 0.23, bar + 0.3)
    box("Metal1", first + PITCH + 0.58, bar, first + 4 * PITCH + 0.23, bar + 0.3)
    box("Metal1", first + 4 * PITCH + 0.58, bar, first + 5 * PITCH + 0.74, bar + 0.3)
    for x in (GATE_STRAP, CAP_STRAP, COLUMN["vref"]):
        via1(x, bar + 0.15)
        via2(x, bar + 0.15)
        box("Metal2", x - 0.2, bar - 0.05, x + 0.2, bar + 0.35)


# bare Via2 from each track to its column
def phase_tracks(levels):
    tracks = dict(zip(["phi1", "phi1b", "phi2", "phi2b"], levels))
    for phase, y in tracks.items():
        hwire("Metal2", SC_X + 0.2, PHASE_X["phi1b"] + 0.3, y)
        box("Via2", PHASE_X[phase] - 0.095, y - 0.095, PHASE_X[phase] + 0.095, y + 0.095)
    return tracks


# resistor B at the bottom, resistor A above it, the PMOS rows of both in one well
# Nested tracks give each complementary pair jogs of equal length from the NMOS and the PMOS row.
tracks_b = phase_tracks([5.0, 6.5, 5.5, 6.0])
sc_row(nmos, 0.0, 3.5, 1.75, 0.6, 4.1, +1, NMOS_GATES, tracks_b, 3.0)
sc_row(pmos, 0.75, 1.0, 0.5, 7.4, 8.4, -1, PMOS_GATES, tracks_b, 7.5)
tracks_a = phase_tracks([12.75, 14.25, 13.25, 13.75])
sc_row(pmos, 0.75, 1.0, 0.5, 10.85, 11.85, +1, PMOS_GATES, tracks_a, 11.45)
sc_row(nmos, 0.0, 2.2, 1.1, 15.18, 17.38, -1, NMOS_GATES, tracks_a, 15.6)

for x in (GATE_STRAP, CAP_STRAP):
    vwire("Metal3", x, 3.0 - 0.05, 7.8 + 0.05)
    vwire("Metal3", x, 11.45 - 0.05, 15.9 + 0.05)

# electrodes to their switches
for line, y in ((EA_LINE, 11.75), (EB_LINE, 4.4)):
    hwire("Metal4", line - 0.15, GATE_STRAP + 0.15, y, 0.3)
    via3(line, y)
    via3(GATE_STRAP, y)

# well and substrate ties
box("NWell", SC_X + 0.2, 7.05, SC_X + 9.47, 12.25)
device("ntap1", {"w": "8.5u", "l": "1u"}, SC_X + 0.5, 9.1)
stack(SC_X + 1.0, 9.6, "Metal1", "Metal4")
hwire("Metal4", COLUMN["vdda"] - 0.15, SC_X + 1.2, 9.6, 0.3)
via3(COLUMN["vdda"], 9.6)
device("ptap1", {"w": "8.5u", "l": "0.78u"}, SC_X, 18.3)
stack(SC_X + 6.5, 18.69, "Metal1", "Metal4")

# Capacitors

# Both bottom plates are vss on Metal5. Each top plate leaves on TopMetal1 for a TopVia1 on a
# Metal5 island. Capacitor A sits over its own switch rows with the island beside the
# capacitor node's strap: every femtofarad of wiring there moves the low cutoff by 5%.
CAP_A_X, CAP_A_Y, CAP_A_SIDE = 18.9 + SHIFT, 12.6, 1.94
CAP_B_X, CAP_B_Y = 24.3 + SHIFT, 0.9
device("cmim", {"w": f"{CAP_A_SIDE}u", "l": f"{CAP_A_SIDE}u"}, CAP_A_X, CAP_A_Y)
device("cmim", {"w": "15.87u", "l": "15.87u"}, CAP_B_X, CAP_B_Y)
box("Metal5", CAP_A_X + 0.1, CAP_A_Y + CAP_A_SIDE, CAP_A_X + 1.6, 19.2)
via4(CAP_A_X + 0.85, 18.7)
box("Metal5", CAP_B_X - 0.6, 17.0, CAP_B_X + 16.47, 19.2)
hwire("Metal4", COLUMN["vss"] - 0.15, CAP_B_X + 15.8, 18.7, 0.3)
via3(COLUMN["vss"], 18.7)
for x in range(0, 8):
    via4(CAP_B_X + 0.6 + 2 * x, 18.7)


def top_plate(island, centre, plate_right):
    box("TopMetal1", island - 0.85, centre - 0.82, plate_right, centre + 0.82)
    box("TopVia1", island - 0.21, centre - 0.21, island + 0.21, centre + 0.21)
    box("Metal5", island - 0.65, centre - 0.65, island + 0.65, centre + 0.65)
    via4(island, centre)


# island A a little left of the strap, clear of the capacitor's own plate
centre = CAP_A_Y + CAP_A_SIDE / 2
island = CAP_STRAP - 0.45
top_plate(island, centre, CAP_A_X + CAP_A_SIDE - 0.27)
via3(CAP_STRAP, centre)
box("Metal4", island - 0.2, centre - 0.2, CAP_STRAP + 0.2, centre + 0.2)

# island B on the strap, level with the middle of its tracks
top_plate(CAP_STRAP, 5.75, CAP_B_X + 1.5)
via3(CAP_STRAP, 5.75)
box("Metal4", CAP_STRAP - 0.2, 5.55, CAP_STRAP + 0.2, 5.95)

for name, x in COLUMN.items():
    vwire("Metal3", x, 0, HEIGHT, 0.5 if name == "vss" else PHASE_WIDTH if name in PHASE_X else 0.3)
vwire("Metal3", PHASE_SHIELD, 0, HEIGHT)
via3(PHASE_SHIELD, 18.7)

# Ports

for name, x in COLUMN.items():
    label(name, x, HEIGHT / 2)
label("ea", EA_LINE, 11.75)
label("eb", EB_LINE, 4.4)
label("sel", SEL_LINE, 10.0)
label("pre", PRE_LINE, 10.0)

layout.write(output)
