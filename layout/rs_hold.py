import os
import sys

import klayout.db as db

kit = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rs_hold")

layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
pins = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2)}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(layout.layer(*layers[name])).insert(shape)


# evenly spaced points from start to end, at least pitch apart
def spaced(start, end, pitch):
    count = int((end - start) / pitch)
    return [start + i * (end - start) / count for i in range(count + 1)]


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def label(layer, text, x1, y1, x2, y2):
    shapes = top.shapes(layout.layer(*pins[layer]))
    shapes.insert(db.DBox(x1, y1, x2, y2))
    shapes.insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box("Metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


# 2 x 2 cuts from Metal1 up to Metal5, and on to TopMetal1 where asked
def stack(x, y, to_top):
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                box(cut, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)
    box("Metal1", x - 0.35, y - 0.31, x + 0.35, y + 0.31)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        box(metal, x - 0.35, y - 0.305, x + 0.35, y + 0.305)
    if to_top:
        box("Metal5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# switch: source (vin) left, drain (vhold) right, gate (smp) up
place("nmos", 0, 0, w="0.3u", l="0.13u", ng="1")

# gate contact above the device, away from the drain
box("GatPoly", 0.34, 0.48, 0.47, 0.70)
box("GatPoly", 0.255, 0.68, 0.555, 0.98)
contact(0.405, 0.83)
box("Metal1", 0.325, 0.70, 0.485, 1.60)
via1(0.405, 1.50)
box("Metal2", -2.3, 1.40, 0.55, 1.60)
label("Metal2", "smp", -2.3, 1.40, -1.9, 1.60)

# input leaves to the left on Metal2
box("Metal1", -0.75, 0.0, 0.23, 0.30)
via1(-0.60, 0.15)
box("Metal2", -2.3, 0.05, -0.455, 0.25)
label("Metal2", "vin", -2.3, 0.05, -1.9, 0.25)

# hold node stack beside the drain
# the hold node climbs to TopMetal1 at once, so its only diffusion is the drain and
# little of its metal faces the substrate or the smp and vin lines
box("Metal1", 0.58, 0.0, 1.30, 0.30)
stack(1.60, 0.15, True)

# substrate tap ring around the switch
x1, y1, x2, y2 = -1.5, -1.0, 2.9, 2.1
w = 0.5
for name, grow in (("Activ", 0.0), ("Metal1", 0.0), ("pSD", 0.03)):
    box(name, x1 - w - grow, y1 - w - grow, x2 + w + grow, y1 + grow)
    box(name, x1 - w - grow, y2 - grow, x2 + w + grow, y2 + w + grow)
    box(name, x1 - w - grow, y1 - grow, x1 + grow, y2 + grow)
    box(name, x2 - grow, y1 - grow, x2 + w + grow, y2 + grow)
left, bottom, right, upper = x1 - w / 2, y1 - w / 2, x2 + w / 2, y2 + w / 2
for x in spaced(left, right, 0.5):
    contact(x, bottom)
    contact(x, upper)
for y in spaced(bottom, upper, 0.5)[1:-1]:
    contact(left, y)
    contact(right, y)
label("Metal1", "vss", x1 - w, y1 - w, x1, y1)

# hold capacitor: top plate (PLUS) is the hold node, bottom plate on vss
mim_x, mim_y = 5.0, -1.0
place("cmim", mim_x, mim_y, w="61u", l="61u")

# bottom plate down to the tap ring
stack(right, bottom, False)
box("Metal5", right - 0.35, bottom - 0.305, mim_x + 0.2, bottom + 0.305)

# top plate to the switch stack
box("TopMetal1", 0.78, -0.67, mim_x + 1.0, 0.97)
label("TopMetal1", "vhold", 0.78, -0.67, 2.42, 0.97)

layout.write(sys.argv[1])
