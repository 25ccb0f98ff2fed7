import sys

from shapes import box, device, square, start, write
import shapes

start("rs_hold")


def label(layer, text, x1, y1, x2, y2):
    box(layer + "pin", x1, y1, x2, y2)
    shapes.top.shapes(shapes.index[layer + "pin"]).insert(
        shapes.db.DText(text, shapes.db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# evenly spaced points from start to end, at least pitch apart
def spaced(first, last, pitch):
    count = int((last - first) / pitch)
    return [first + i * (last - first) / count for i in range(count + 1)]


def contact(x, y):
    square("cont", x, y, 0.16)


def via1(x, y):
    square("via1", x, y, 0.19)
    box("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box("m2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


# 2 x 2 cuts from Metal1 up to Metal5, and on to TopMetal1 where asked
def stack(x, y, to_top):
    for cut in ("via1", "via2", "via3", "via4"):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                square(cut, x + dx, y + dy, 0.19)
    box("m1", x - 0.35, y - 0.31, x + 0.35, y + 0.31)
    for metal in ("m2", "m3", "m4", "m5"):
        box(metal, x - 0.35, y - 0.305, x + 0.35, y + 0.305)
    if to_top:
        square("m5", x, y, 0.7)
        square("topvia1", x, y, 0.42)
        square("topmetal1", x, y, 1.64)


# switch: source (vin) left, drain (vhold) right, gate (smp) up
device("nmos", 0, 0, w="0.3u", l="0.13u", ng="1")

# gate contact above the device, away from the drain
box("poly", 0.34, 0.48, 0.47, 0.70)
box("poly", 0.255, 0.68, 0.555, 0.98)
contact(0.405, 0.83)
box("m1", 0.325, 0.70, 0.485, 1.60)
via1(0.405, 1.50)
box("m2", -2.3, 1.40, 0.55, 1.60)
label("m2", "smp", -2.3, 1.40, -1.9, 1.60)

# input leaves to the left on Metal2
box("m1", -0.75, 0.0, 0.23, 0.30)
via1(-0.60, 0.15)
box("m2", -2.3, 0.05, -0.455, 0.25)
label("m2", "vin", -2.3, 0.05, -1.9, 0.25)

# hold node stack beside the drain
# the hold node climbs to TopMetal1 at once, so its only diffusion is the drain and
# little of its metal faces the substrate or the smp and vin lines
box("m1", 0.58, 0.0, 1.30, 0.30)
stack(1.60, 0.15, True)

# substrate tap ring around the switch
x1, y1, x2, y2 = -1.5, -1.0, 2.9, 2.1
w = 0.5
for name, grow in (("activ", 0.0), ("m1", 0.0), ("psd", 0.03)):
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
label("m1", "vss", x1 - w, y1 - w, x1, y1)

# hold capacitor: top plate (PLUS) is the hold node, bottom plate on vss
mim_x, mim_y = 5.0, -1.0
device("cmim", mim_x, mim_y, w="61u", l="61u")

# bottom plate down to the tap ring
stack(right, bottom, False)
box("m5", right - 0.35, bottom - 0.305, mim_x + 0.2, bottom + 0.305)

# top plate to the switch stack
box("topmetal1", 0.78, -0.67, mim_x + 1.0, 0.97)
label("topmetal1", "vhold", 0.78, -0.67, 2.42, 0.97)

# TopMetal2 shield on vss over the whole cell
# A logic line routed over the floating top plate would move the held level by
# 0.2 mV a femtofarad, so the plate is covered from the tap ring's corner. The
# shield is a comb of three strips under the 30 um that needs slits, and its
# 5 um gaps are too narrow for any TopMetal2 line.
shield_x, shield_y = left - 0.2, upper - 0.2
stack(shield_x, shield_y, True)
square("topvia2", shield_x, shield_y, 0.9)
square("topmetal1", shield_x, shield_y, 1.9)
shield_left, shield_right = shield_x - 0.95, mim_x + 63.0
shield_bottom, shield_top = mim_y - 1.5, mim_y + 63.0
strip = (shield_right - shield_left - 2 * 5.0) / 3
box("topmetal2", shield_left, shield_bottom, shield_right, shield_bottom + 3.0)
for k in range(3):
    x = shield_left + k * (strip + 5.0)
    box("topmetal2", x, shield_bottom, x + strip, shield_top)

write(sys.argv[1])
