import fcntl
import os
import sys
import tempfile

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
# The kit's PCell library writes and then removes one fixed file under /tmp as it
# loads, so two layout scripts that load it at once can fail. The load is locked.
with open(os.path.join(tempfile.gettempdir(), "rutile_slope_pycell.lock"), "w") as lock:
    fcntl.flock(lock, fcntl.LOCK_EX)
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "via2": (29, 0), "m3": (30, 0),
    "m3pin": (30, 2), "psd": (14, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
layers.update({
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topmetal1pin": (126, 2), "topvia2": (133, 0), "topmetal2": (134, 0),
})

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in layers.items()}
top = None


def start(name):
    global top
    top = layout.create_cell(name)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    top.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def turned(name, x, y, quarters=1, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(quarters, False, x, y)))


def via1(x, y):
    square("m1", x, y, 0.29)
    square("via1", x, y, 0.19)
    square("m2", x, y, 0.29)


def via2(x, y):
    square("m2", x, y, 0.38)
    square("via2", x, y, 0.19)
    square("m3", x, y, 0.38)


def via3(x, y):
    square("m3", x, y, 0.38)
    square("via3", x, y, 0.19)
    square("m4", x, y, 0.38)


def via4(x, y):
    square("m4", x, y, 0.38)
    square("via4", x, y, 0.19)
    square("m5", x, y, 0.38)


# Metal5 to TopMetal1, padded for TV1.c and TM1.a
def topvia1(x, y):
    square("m5", x, y, 0.7)
    square("topvia1", x, y, 0.42)
    square("topmetal1", x, y, 1.64)


def hline(layer, x0, x1, y, width=0.29):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vline(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def label(layer, name, x, y):
    top.shapes(index[layer]).insert(db.DText(name, db.DTrans(x, y)))


def pin(layer, name, x, y):
    square(layer + "pin", x, y, 0.2)
    top.shapes(index[layer + "pin"]).insert(db.DText(name, db.DTrans(x, y)))


def write(path):
    layout.write(path)
