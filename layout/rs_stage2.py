import sys

from shapes import box, device, hline, pin, square, start, via1, vline, write

start("rs_stage2")


# rows: nmos tops on one line, pmos bottoms on another, a routing channel between
y_ntop = 3.5
y_pbot = 6.8
y_npad = y_ntop + 0.4
y_ppad = y_pbot - 0.4
y_rail_low = 0.5
y_rail_high = 8.8
# in is the preamp output at high impedance, so it takes the track farthest from
# cs and ends before the inverters.
tracks = {"in": 4.4, "pd": 4.9, "pdb": 5.4, "cs": 5.9}
y_jog = 4.9


class Fet:
    def __init__(self, kind, x, w, l):
        self.x, self.w, self.l = x, w, l
        self.y = y_ntop - w if kind == "nmos" else y_pbot
        self.top = self.y + w
        self.right = x + 0.68 + l
        device(kind, x, self.y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        self.left_strip = x + 0.15
        self.right_strip = x + 0.53 + l
        self.gate = (x + 0.34, x + 0.34 + l)

    def left_to_rail(self):
        if self.y < y_ntop:
            vline("m1", self.left_strip, y_rail_low, self.y, 0.16)
        else:
            vline("m1", self.left_strip, self.top, y_rail_high, 0.16)

    def side_pad(self):
        # gate contact beside the gate, over the source side, facing the channel
        low, high = (y_npad - 0.15, y_npad + 0.15) if self.y < y_ntop else (y_ppad - 0.15, y_ppad + 0.15)
        edge = (self.top, high) if self.y < y_ntop else (low, self.y)
        box("poly", self.gate[0], edge[0], self.gate[1], edge[1])
        box("poly", self.x - 0.02, low, self.gate[1], high)
        square("cont", self.x + 0.14, (low + high) / 2, 0.16)
        box("m1", self.x - 0.01, low, self.x + 0.29, high)
        return self.x + 0.14


def gate_column(x_contact, y0, y1):
    box("m1", x_contact - 0.15, y0, x_contact + 0.15, y1)


def drains_joined(nfet, pfet, y):
    vline("m1", nfet.right_strip, y_ntop, y + 0.15, 0.16)
    vline("m1", pfet.right_strip, y - 0.15, y_pbot, 0.16)
    box("m1", nfet.right_strip - 0.145, y - 0.15, pfet.right_strip + 0.145, y + 0.15)


gap = 0.5
width = 14.8

# power-down inverse
x = 0.6
pdn = Fet("nmos", x, 0.3, 0.13)
pdp = Fet("pmos", x, 0.3, 0.5)
for fet in (pdn, pdp):
    fet.left_to_rail()
x_pd = pdn.side_pad()
pdp.side_pad()
gate_column(x_pd, y_npad - 0.15, y_ppad + 0.15)
via1(x_pd, tracks["pd"])
drains_joined(pdn, pdp, tracks["pdb"])
via1(pdp.right_strip, tracks["pdb"])
x_pdb_start = pdn.right_strip - 0.145

# input clamp
x = pdp.right + gap
clamp = Fet("nmos", x, 0.3, 0.13)
clamp.left_to_rail()
x_clamp_gate = clamp.side_pad()
gate_column(x_clamp_gate, y_npad - 0.15, tracks["pd"] + 0.145)
via1(x_clamp_gate, tracks["pd"])
vline("m1", clamp.right_strip, y_ntop, tracks["in"], 0.16)
via1(clamp.right_strip, tracks["in"])
hline("m2", 0.0, x_clamp_gate + 0.145, tracks["pd"])

# cut-off switch and pull-up, both gated by pdb
x = clamp.right + gap
cut = Fet("nmos", x, 1.0, 0.13)
pullup = Fet("pmos", x, 0.3, 0.3)
for fet in (cut, pullup):
    fet.left_to_rail()
x_pdb = cut.side_pad()
pullup.side_pad()
gate_column(x_pdb, y_npad - 0.15, y_ppad + 0.15)
via1(x_pdb, tracks["pdb"])
hline("m2", x_pdb_start, x_pdb + 0.145, tracks["pdb"])
vline("m1", pullup.right_strip, tracks["cs"], y_pbot, 0.16)
via1(pullup.right_strip, tracks["cs"])

# common-source device and its load
x = pullup.right + gap
cs = Fet("nmos", x, 2.0, 2.0)
load = Fet("pmos", x, 1.0, 4.0)
load.left_to_rail()
box("m1", cut.right_strip - 0.08, cut.y + 0.35, cs.left_strip + 0.08, cut.y + 0.65)
x_in = x + 1.0
box("poly", cs.gate[0], y_ntop, cs.gate[1], y_npad + 0.15)
square("cont", x_in, y_npad, 0.16)
gate_column(x_in, y_npad - 0.15, tracks["in"] + 0.145)
via1(x_in, tracks["in"])
hline("m2", 0.0, x_in + 0.145, tracks["in"])
vline("m1", cs.right_strip, y_ntop, tracks["cs"], 0.16)
via1(cs.right_strip, tracks["cs"])
box("poly", load.gate[0], y_ppad - 0.15, load.gate[1], y_pbot)
for k in range(5):
    square("cont", x + 1.1 + 0.45 * k, y_ppad, 0.16)
box("m1", x + 0.95, y_ppad - 0.15, x + 3.05, y_ppad + 0.15)
vline("m1", load.right_strip, tracks["cs"], y_pbot, 0.16)
via1(load.right_strip, tracks["cs"])

# three inverters
x = load.right + gap
previous = None
for wn, wp in ((0.3, 0.6), (0.3, 0.6), (0.5, 1.0)):
    nfet = Fet("nmos", x, wn, 0.13)
    pfet = Fet("pmos", x, wp, 0.3)
    for fet in (nfet, pfet):
        fet.left_to_rail()
    x_gate = nfet.side_pad()
    pfet.side_pad()
    gate_column(x_gate, y_npad - 0.15, y_ppad + 0.15)
    if previous is None:
        via1(x_gate, tracks["cs"])
        hline("m2", pullup.right_strip - 0.145, x_gate + 0.145, tracks["cs"])
    else:
        box("m1", previous.right_strip, y_jog - 0.15, x_gate, y_jog + 0.15)
    drains_joined(nfet, pfet, y_jog)
    previous = nfet
    x = pfet.right + gap

# taps and wells
device("ptap1", 0.0, 0.0, w=f"{width:g}u", l="0.8u")
device("ntap1", 0.6, 8.5, w=f"{width - 1.2:g}u", l="1u")
box("nwell", 0.0, 6.2, width, 9.9)
box("psd", 0.3, 6.2, width - 0.3, 8.2)

# ports
pin("m1", "vss", width / 2, 0.4)
pin("m1", "vdda", width / 2, 9.0)
pin("m2", "pd", 0.3, tracks["pd"])
pin("m2", "in", 0.3, tracks["in"])
pin("m1", "vbc", load.x + 2.0, y_ppad)
pin("m1", "out", previous.right_strip + 0.085, y_jog)

write(sys.argv[1])
