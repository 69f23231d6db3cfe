# One shorted NMOS dummy beside its switch, three ways (klayout -zz -n sg13g2 -r tests/cases/shorted_dummy.py -rd output=DIR)

import os

import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}


def draw(variant):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("flat")

    def box(name, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))

    def label(name, text, x, y):
        top.shapes(layout.layer(LAYERS[name][0], 25)).insert(pya.DText(text, pya.DTrans(x, y)))

    def nmos(w, x, fingers=1):
        cell = layout.create_cell("nmos", "SG13_dev", {"w": f"{w}u", "l": "0.13u", "ng": str(fingers)})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))

    def gate_pad(x, y, net):
        box("GatPoly", x - 0.065, y - 0.3, x + 0.065, y)
        box("GatPoly", x - 0.15, y, x + 0.15, y + 0.3)
        box("Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)
        box("Metal1", x - 0.145, y + 0.005, x + 0.145, y + 0.295)
        label("Metal1", net, x, y + 0.15)

    def via1(x, y):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    # output diffusion of the switch
    def switch_output(x):
        box("Metal1", x, -0.9, x + 0.16, 0.2)
        box("Metal1", x, -0.9, x + 0.9, -0.6)
        label("Metal1", "o", x + 0.7, -0.75)

    # separate PCells joined by a Metal1 bar below them, as in the site
    if variant == "metal1":
        nmos(1.1, 0)
        nmos(2.2, 1.5)
        gate_pad(0.405, 1.58, "gd")
        gate_pad(1.905, 2.68, "gs")
        for x in (0.07, 0.58, 1.57):
            box("Metal1", x, -0.5, x + 0.16, 0.2)
        box("Metal1", 0.07, -0.5, 1.73, -0.2)
        label("Metal1", "n", 1.0, -0.35)
        switch_output(2.08)

    # the same, joined on Metal2 instead
    if variant == "metal2":
        nmos(1.1, 0)
        nmos(2.2, 1.5)
        gate_pad(0.405, 1.58, "gd")
        gate_pad(1.905, 2.68, "gs")
        for x in (0.15, 0.66, 1.65):
            via1(x, 0.5)
        box("Metal2", 0.005, 0.355, 1.795, 0.645)
        label("Metal2", "n", 1.0, 0.5)
        switch_output(2.08)

    # dummy and switch as the two gates of one PCell, sharing the middle diffusion
    if variant == "shared":
        nmos(2.2, 0, fingers=2)
        gate_pad(0.405, 1.58, "gd")
        gate_pad(0.915, 1.58, "gs")
        for x in (0.07, 0.58):
            box("Metal1", x, -0.5, x + 0.16, 0.2)
        box("Metal1", 0.07, -0.5, 0.74, -0.2)
        label("Metal1", "n", 0.4, -0.35)
        switch_output(1.09)

    top.flatten(-1, True)
    layout.write(os.path.join(output, f"{variant}.gds"))


os.makedirs(output, exist_ok=True)
for variant in ("metal1", "metal2", "shared"):
    draw(variant)
