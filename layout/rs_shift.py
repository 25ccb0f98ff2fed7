import sys

from shapes import box, device, hline, pin, square, start, via1, vline, write

start("rs_shift")


# rows: nmos tops on one line, pmos bottoms on another, a routing channel between
y_ntop = 2.0
y_pbot = 6.8
y_npad = y_ntop + 0.4
y_ppad = y_pbot - 0.4
y_rail_low = 0.5
y_rail_high = 8.8
y_ntap = 8.5
y_shifted = 7.5
tracks = {"in": 2.9, "inb": 3.4, "outb": 3.9, "latch": 4.4, "absent": 4.9, "present": 5.4, "vddd": 5.9}


class Fet:
    def __init__(self, kind, x, w, l):
        self.kind, self.x, self.w, self.l = kind, x, w, l
        self.y = y_ntop - w if kind == "nmos" else y_pbot
        self.top = self.y + w
        self.right = x + 0.68 + l
        device(kind, x, self.y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        self.left_strip = x + 0.15
        self.right_strip = x + 0.53 + l
        self.gate = (x + 0.34, x + 0.34 + l)
        self.pad = x + 0.14

    def left_to_rail(self):
        if self.kind == "nmos":
            vline("m1", self.left_strip, y_rail_low, self.y, 0.16)
        else:
            vline("m1", self.left_strip, self.top, y_rail_high, 0.16)

    def side_pad(self):
        # gate contact beside the gate, over the source side, facing the channel
        if self.kind == "nmos":
            low, high = y_npad - 0.15, y_npad + 0.15
            box("poly", self.gate[0], self.top, self.gate[1], high)
        else:
            low, high = y_ppad - 0.15, y_ppad + 0.15
            box("poly", self.gate[0], low, self.gate[1], self.y)
        box("poly", self.x - 0.02, low, self.gate[1], high)
        square("cont", self.pad, (low + high) / 2, 0.16)
        box("m1", self.x - 0.01, low, self.x + 0.29, high)

    def gate_to(self, net):
        # gate column from the pad to one track, for a device whose partner has another gate
        self.side_pad()
        y = tracks[net]
        if self.kind == "nmos":
            box("m1", self.pad - 0.15, y_npad - 0.15, self.pad + 0.15, y + 0.145)
        else:
            box("m1", self.pad - 0.15, y - 0.145, self.pad + 0.15, y_ppad + 0.15)
        via1(self.pad, y)

    def drain_to(self, net):
        y = tracks[net]
        if self.kind == "nmos":
            vline("m1", self.right_strip, self.top, y + 0.145, 0.16)
        else:
            vline("m1", self.right_strip, y - 0.145, self.y, 0.16)
        via1(self.right_strip, y)


def column(x, nmos=None, pmos=None):
    nfet = Fet("nmos", x, *nmos) if nmos else None
    pfet = Fet("pmos", x, *pmos) if pmos else None
    return nfet, pfet


def shared_gate(nfet, pfet, net):
    nfet.side_pad()
    pfet.side_pad()
    box("m1", nfet.pad - 0.15, y_npad - 0.15, nfet.pad + 0.15, y_ppad + 0.15)
    via1(nfet.pad, tracks[net])


def drains_joined(nfet, pfet, y):
    vline("m1", nfet.right_strip, nfet.top, y + 0.15, 0.16)
    vline("m1", pfet.right_strip, y - 0.15, pfet.y, 0.16)
    box("m1", nfet.right_strip - 0.145, y - 0.15, pfet.right_strip + 0.145, y + 0.15)


gap = 0.5

# input inverse, in the vddd well
x_vddd = 0.6
invn, invp = column(1.2, nmos=(0.3, 0.13), pmos=(0.3, 0.3))
invn.left_to_rail()
shared_gate(invn, invp, "in")
drains_joined(invn, invp, tracks["inb"])
via1(invp.right_strip, tracks["inb"])
vline("m1", invp.left_strip, invp.top, y_rail_high, 0.16)
vline("m1", x_vddd, tracks["vddd"] - 0.145, y_rail_high, 0.3)
via1(x_vddd, tracks["vddd"])
vddd_right = invp.right

# The vdda well starts 2 um from the vddd well, because wells on different
# supplies need that space.
x_well = vddd_right + 0.42 + 2.0

# set side: pull-down from in, pair device gated by latch
setn, pairl = column(x_well + 0.6, nmos=(0.3, 0.13), pmos=(0.3, 0.5))
setn.left_to_rail()
pairl.left_to_rail()
setn.gate_to("in")
pairl.gate_to("latch")
drains_joined(setn, pairl, tracks["outb"])
via1(pairl.right_strip, tracks["outb"])

# reset side: pull-down from inb, pair device gated by outb
resetn, pairr = column(pairl.right + gap, nmos=(0.3, 0.13), pmos=(0.3, 0.5))
resetn.left_to_rail()
pairr.left_to_rail()
resetn.gate_to("inb")
pairr.gate_to("outb")
drains_joined(resetn, pairr, tracks["latch"])
via1(pairr.right_strip, tracks["latch"])

# output inverter
outn, outp = column(pairr.right + gap, nmos=(0.5, 0.13), pmos=(1.0, 0.3))
outn.left_to_rail()
outp.left_to_rail()
shared_gate(outn, outp, "outb")
y_out = 4.65
drains_joined(outn, outp, y_out)

# forced pull-down on outb, keeper on absent
force, keep = column(outp.right + gap, nmos=(0.3, 0.13), pmos=(0.3, 2.0))
force.left_to_rail()
keep.left_to_rail()
force.gate_to("absent")
keep.gate_to("present")
force.drain_to("outb")
keep.drain_to("absent")

# absent into present
presn, presp = column(keep.right + gap, nmos=(0.3, 0.13), pmos=(0.3, 0.3))
presn.left_to_rail()
presp.left_to_rail()
shared_gate(presn, presp, "absent")
drains_joined(presn, presp, tracks["present"])
via1(presp.right_strip, tracks["present"])

# nmos diode, gate and drain strapped up to the vdda rail where no pmos stands
shift, _ = column(presp.right + gap, nmos=(0.3, 1.0))
shift.side_pad()
vline("m1", shift.left_strip, shift.top, y_npad, 0.16)
box("m1", shift.pad - 0.15, y_npad - 0.15, shift.pad + 0.15, y_rail_high)

# vddd sense and the weak pull-up from the diode
sense, weak = column(shift.right + gap, nmos=(0.3, 0.13), pmos=(0.3, 2.0))
sense.left_to_rail()
shared_gate(sense, weak, "vddd")
drains_joined(sense, weak, tracks["absent"])
via1(weak.right_strip, tracks["absent"])
vline("m1", shift.right_strip, shift.top, y_shifted + 0.15, 0.16)
vline("m1", weak.left_strip, weak.top, y_shifted + 0.15, 0.16)
box("m1", shift.right_strip - 0.08, y_shifted - 0.15, weak.left_strip + 0.08, y_shifted + 0.15)
width = weak.right + 0.5

# tracks
hline("m2", 0.0, setn.pad + 0.145, tracks["in"])
hline("m2", invp.right_strip - 0.145, resetn.pad + 0.145, tracks["inb"])
hline("m2", pairl.right_strip - 0.145, force.right_strip + 0.145, tracks["outb"])
hline("m2", pairl.pad - 0.145, pairr.right_strip + 0.145, tracks["latch"])
hline("m2", force.pad - 0.145, weak.right_strip + 0.145, tracks["absent"])
hline("m2", keep.pad - 0.145, presp.right_strip + 0.145, tracks["present"])
hline("m2", x_vddd - 0.145, sense.pad + 0.145, tracks["vddd"])

# taps and wells, one well a supply
device("ptap1", 0.0, 0.0, w=f"{width:g}u", l="0.8u")
device("ntap1", 0.3, y_ntap, w=f"{vddd_right - 0.3:g}u", l="1u")
device("ntap1", x_well + 0.3, y_ntap, w=f"{width - x_well - 0.6:g}u", l="1u")
box("nwell", 0.0, y_pbot - 0.6, vddd_right + 0.42, y_ntap + 1.4)
box("nwell", x_well, y_pbot - 0.6, width, y_ntap + 1.4)
box("psd", invp.x - 0.31, y_pbot - 0.6, invp.right + 0.11, y_ntap - 0.3)
box("psd", x_well + 0.3, y_pbot - 0.6, width - 0.3, y_ntap - 0.3)

# ports
pin("m1", "vss", width / 2, 0.4)
pin("m1", "vddd", 1.0, 9.0)
pin("m1", "vdda", (x_well + width) / 2, 9.0)
pin("m2", "in", 0.3, tracks["in"])
pin("m1", "out", outp.right_strip, y_out)

write(sys.argv[1])
