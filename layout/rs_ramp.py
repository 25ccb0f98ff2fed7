import sys

from shapes import (box, device, hline, label, pin, square, start, topvia1, via1, via2, via3,
                    via4, vline, write)

start("rs_ramp")

unit_w = 0.2
unit_l = 13.01


def stack(x, y, low, high):
    steps = {1: via1, 2: via2, 3: via3, 4: via4}
    for level in range(low, high):
        steps[level](x, y)


# capacitor array, 4 x 4 units inside a ring of dummies
pitch = 46.0
inner = range(1, 5)


def origin(i, j):
    return pitch * i, pitch * j


for i in range(6):
    for j in range(6):
        device("cmim", *origin(i, j), w="40.8u", l="40.8u")


def bridge(i, j, right):
    x, y = origin(i, j)
    if right:
        box("m5", x + 41.0, y + 18.0, x + pitch - 0.2, y + 24.0)
        box("topmetal1", x + 40.4, y + 18.0, x + pitch + 0.4, y + 24.0)
        return x + 43.4, y + 21.0
    box("m5", x + 18.0, y + 41.0, x + 24.0, y + pitch - 0.2)
    box("topmetal1", x + 18.0, y + 40.4, x + 24.0, y + pitch + 0.4)
    return x + 21.0, y + 43.4


for i in inner:
    for j in inner:
        if i < 4:
            bridge(i, j, True)
        if j < 4:
            bridge(i, j, False)

# The dummies' plates are joined around the ring and tied together by a
# TopVia1 in each bridge, so every dummy is shorted and on vss.
ring = [(i, 0) for i in range(6)] + [(5, j) for j in range(1, 6)]
ring += [(i, 5) for i in range(4, -1, -1)] + [(0, j) for j in range(4, 0, -1)]
for (i, j), (k, m) in zip(ring, ring[1:]):
    x, y = bridge(min(i, k), min(j, m), k != i)
    topvia1(x, y)

# ring to the substrate rail
box("m5", 270.0, -0.2, 274.0, 1.0)
stack(273.5, 0.4, 1, 5)
square("m5", 273.5, 0.4, 0.7)

# top plates leave through the gap beside unit (4, 1) on Metal3
x_gap = 227.4
y_ramp_exit = 60.0
y_bottom_exit = 50.0
box("topmetal1", 224.0, y_ramp_exit - 0.82, x_gap + 0.82, y_ramp_exit + 0.82)
topvia1(x_gap, y_ramp_exit)
via4(x_gap, y_ramp_exit)
via3(x_gap, y_ramp_exit)

# bottom plates leave on Metal4
box("m5", 225.0, y_bottom_exit - 0.35, x_gap + 0.35, y_bottom_exit + 0.35)
via4(x_gap, y_bottom_exit)

# switch strip along the bottom, rows as in stage 2
y_ntop = 3.5
y_pbot = 6.8
y_npad = y_ntop + 0.4
y_ppad = y_pbot - 0.4
y_rail_low = 0.5
y_rail_high = 8.8
y_low_line = 2.4
y_high_line = 7.8
tracks = {"in": 4.4, "inverse": 4.9, "out": 5.4}
gap = 0.5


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
        self.lower = kind == "nmos"

    def left_to_rail(self):
        if self.lower:
            vline("m1", self.left_strip, y_rail_low, self.y, 0.16)
        else:
            vline("m1", self.left_strip, self.top, y_rail_high, 0.16)

    # outer strip to the Metal2 line between the row and its rail
    def to_line(self, x_strip):
        if self.lower:
            vline("m1", x_strip, y_low_line, self.y, 0.16)
            via1(x_strip, y_low_line)
        else:
            vline("m1", x_strip, self.top, y_high_line, 0.16)
            via1(x_strip, y_high_line)

    # gate contact beside the gate, over the source side, facing the channel
    def side_pad(self):
        low, high = (y_npad - 0.15, y_npad + 0.15) if self.lower else (y_ppad - 0.15, y_ppad + 0.15)
        edge = (self.top, high) if self.lower else (low, self.y)
        box("poly", self.gate[0], edge[0], self.gate[1], edge[1])
        box("poly", self.x - 0.02, low, self.gate[1], high)
        square("cont", self.x + 0.14, (low + high) / 2, 0.16)
        box("m1", self.x - 0.01, low, self.x + 0.29, high)
        return self.x + 0.14

    # gate pad to a channel track
    def pad_to(self, track):
        x_pad = self.side_pad()
        if self.lower:
            box("m1", x_pad - 0.15, y_npad - 0.15, x_pad + 0.15, track + 0.145)
        else:
            box("m1", x_pad - 0.15, track - 0.145, x_pad + 0.15, y_ppad + 0.15)
        via1(x_pad, track)
        return x_pad


def gate_column(x_contact, y0, y1):
    box("m1", x_contact - 0.15, y0, x_contact + 0.15, y1)


def drains_joined(nfet, pfet, y):
    vline("m1", nfet.right_strip, y_ntop, y + 0.15, 0.16)
    vline("m1", pfet.right_strip, y - 0.15, y_pbot, 0.16)
    box("m1", nfet.right_strip - 0.145, y - 0.15, pfet.right_strip + 0.145, y + 0.15)


def inverter(x, wn, ln, wp, lp):
    nfet = Fet("nmos", x, wn, ln)
    pfet = Fet("pmos", x, wp, lp)
    for fet in (nfet, pfet):
        fet.left_to_rail()
    x_gate = nfet.side_pad()
    pfet.side_pad()
    gate_column(x_gate, y_npad - 0.15, y_ppad + 0.15)
    via1(x_gate, tracks["in"])
    drains_joined(nfet, pfet, tracks["inverse"])
    via1(pfet.right_strip, tracks["inverse"])
    return x_gate, pfet.right_strip, max(nfet.right, pfet.right)


x_strip = 300.0
x_tap = 273.0

# reset inverter and the reset switch's charge dummy
# The dummy is wider than the switch, so it also cancels the release step of the
# bottom plates.
x_rst, x_rstb, right = inverter(x_strip, 0.3, 0.13, 0.3, 0.13)
dummy = Fet("nmos", right + gap, 0.36, 0.13)
x_dummy_gate = dummy.pad_to(tracks["inverse"])
hline("m2", x_rstb - 0.145, x_dummy_gate + 0.145, tracks["inverse"])
dummy.to_line(dummy.left_strip)
dummy.to_line(dummy.right_strip)

# reset switch above the strip, drain up to the ramp, source down to the bottom plates
# Its gate is taken out beside the drain, so the switch can be resized in place.
reset_w, reset_l = 0.3, 0.13
x_reset, y_reset = 294.0, 10.0
device("nmos", x_reset, y_reset, w=f"{reset_w:g}u", l=f"{reset_l:g}u", ng="1")
x_reset_source = x_reset + 0.15
x_ramp = x_reset + 0.53 + reset_l
x_reset_gate = x_reset + reset_l + 1.0
y_reset_gate = y_reset - 0.65
box("poly", x_reset + 0.34, y_reset - 0.5, x_reset + 0.34 + reset_l, y_reset)
box("poly", x_reset + 0.34, y_reset - 0.8, x_reset_gate + 0.2, y_reset - 0.5)
square("cont", x_reset_gate, y_reset_gate, 0.16)
box("m1", x_reset_gate - 0.2, y_reset_gate - 0.13, x_reset_gate + 0.145, y_reset_gate + 0.13)
via1(x_reset_gate, y_reset_gate)
vline("m2", x_rst, tracks["in"], y_reset_gate + 0.145, 0.29)
hline("m2", x_reset_gate - 0.145, x_rst + 0.145, y_reset_gate)
pin("m2", "rst", (x_rst + x_reset_gate) / 2, y_reset_gate)
y_reset_drain = y_reset + reset_w + 0.7
vline("m1", x_ramp, y_reset, y_reset_drain + 0.145, 0.16)
stack(x_ramp, y_reset_drain, 1, 3)
x_bottom = 298.0
y_reset_source = y_reset - 1.4
vline("m1", x_reset_source, y_reset_source - 0.15, y_reset + 0.1, 0.16)
box("m1", x_reset_source - 0.08, y_reset_source - 0.15, x_bottom + 0.19, y_reset_source + 0.15)
stack(x_bottom, y_reset_source, 1, 4)

# bottom plates: dummy line, start resistor and the array exit on Metal4
hline("m2", x_bottom - 0.19, dummy.right_strip + 0.145, y_low_line)
stack(x_bottom, y_low_line, 2, 4)
x_start, y_start = 292.0, 20.0
device("rppd", x_start, y_start, w="1u", l="75u")
y_start_top = y_start + 75.28
box("m1", x_start + 0.02, y_start_top - 0.15, x_bottom + 0.19, y_start_top + 0.15)
stack(x_bottom, y_start_top, 1, 4)
vline("m4", x_bottom, y_low_line - 0.19, y_start_top + 0.19, 0.5)
hline("m4", x_gap - 0.19, x_bottom, y_bottom_exit, 0.5)
vline("m1", x_start + 0.5, y_rail_low, y_start - 0.13, 0.6)

# ramp from the array down to the reset switch on Metal3, up to the cascodes on Metal4
hline("m3", x_gap - 0.19, x_ramp + 0.19, y_ramp_exit, 0.4)
vline("m3", x_ramp, y_reset_drain - 0.19, y_ramp_exit, 0.38)
via3(x_ramp, y_ramp_exit)
pin("m3", "ramp", x_ramp, y_ramp_exit - 5.0)

# trim bits: inverter, transmission gate to vbp, pull-up to vdda
x = dummy.right + 1.2
gate_landings = []
for bit in range(4):
    x_trim, x_trimb, right = inverter(x, 0.3, 0.13, 0.3, 0.5)
    passn = Fet("nmos", right + gap, 0.3, 0.13)
    passp = Fet("pmos", right + gap, 0.3, 0.5)
    x_passn_gate = passn.pad_to(tracks["in"])
    x_passp_gate = passp.pad_to(tracks["inverse"])
    hline("m2", x_trimb - 0.145, x_passp_gate + 0.145, tracks["inverse"])
    passn.to_line(passn.left_strip)
    passp.to_line(passp.left_strip)
    drains_joined(passn, passp, tracks["out"])
    via1(passp.right_strip, tracks["out"])

    pullup = Fet("pmos", max(passn.right, passp.right) + gap, 0.3, 0.5)
    pullup.left_to_rail()
    x_pullup_gate = pullup.pad_to(tracks["in"])
    hline("m2", x_trim - 0.145, x_pullup_gate + 0.145, tracks["in"])
    pin("m2", f"trim{bit}", (x_trim + x_passn_gate) / 2, tracks["in"])
    vline("m1", pullup.right_strip, tracks["out"] - 0.15, y_pbot, 0.16)
    via1(pullup.right_strip, tracks["out"])

    x_land = pullup.right + 0.6
    hline("m2", passp.right_strip - 0.145, x_land + 0.19, tracks["out"])
    stack(x_land, tracks["out"], 2, 4)
    gate_landings.append(x_land)
    x = x_land + 0.8

# vbp lines below the n row and above the p row
x_vbp = x
x_first_bit = dummy.right + 1.2
for y in (y_low_line, y_high_line):
    hline("m2", x_first_bit, x_vbp + 0.19, y)
    stack(x_vbp, y, 2, 4)
pin("m2", "vbp", x_first_bit + 0.3, y_high_line)
x_strip_end = x_vbp + 1.0

# strip taps and wells
device("ptap1", x_tap, 0.0, w=f"{x_strip_end - x_tap:g}u", l="0.8u")
device("ntap1", x_strip - 0.6, 8.5, w=f"{x_strip_end - x_strip + 0.6:g}u", l="1u")
box("nwell", x_strip - 1.0, 6.2, x_strip_end + 0.4, 9.9)
box("psd", x_strip - 0.7, 6.2, x_strip_end - 0.3, 8.2)
pin("m1", "vss", x_tap + 2.0, 0.4)
pin("m1", "vdda", x_strip + 1.0, 9.0)

# unit sources, one column in common-centroid order with a dummy at each end
# Every unit's gate and drain run right on Metal1 to the Metal2 track of its
# branch, so no branch crosses another on the same layer.
order = ["base"] * 52
order[25] = "trim0"
for k in (24, 27):
    order[k] = "trim1"
for k in (13, 19, 32, 38):
    order[k] = "trim2"
for k in (3, 9, 16, 22, 29, 35, 42, 48):
    order[k] = "trim3"
order = ["dummy"] + order + ["dummy"]

x_units = 310.0
y_units = 24.0
unit_pitch = 1.2
names = ["source", "source3", "source2", "source1", "source0",
         "vbp", "gate3", "gate2", "gate1", "gate0", "vdda"]
x_track = {name: x_units + unit_l + 1.4 + 0.6 * k for k, name in enumerate(names)}
nets = {"base": ("source", "vbp"), "dummy": ("vdda", "vdda")}
nets.update({f"trim{bit}": (f"source{bit}", f"gate{bit}") for bit in range(4)})

for k, branch in enumerate(order):
    y = y_units + unit_pitch * k
    device("pmos", x_units, y, w=f"{unit_w:g}u", l=f"{unit_l:g}u", ng="1")
    drain, gate = nets[branch]
    x_pad = x_units + unit_l + 0.02
    box("poly", x_pad - 0.15, y + 0.40, x_pad + 0.15, y + 0.80)
    square("cont", x_pad, y + 0.63, 0.16)
    box("m1", x_pad - 0.13, y + 0.50, x_track[gate] + 0.145, y + 0.76)
    via1(x_track[gate], y + 0.63)
    box("m1", x_units + unit_l + 0.51, y + 0.02, x_track[drain] + 0.145, y + 0.28)
    via1(x_track[drain], y + 0.15)

y_units_top = y_units + unit_pitch * len(order)
device("ntap1", x_units - 2.0, y_units - 0.5, w="1u", l=f"{y_units_top - y_units:g}u")
box("psd", x_units - 0.18, y_units - 0.3, x_units + unit_l + 0.92, y_units_top - 0.6)

# vdda bar over the sources and the tap, down to the strip rail
box("m1", x_units - 1.79, y_rail_high, x_units + 0.25, y_units_top + 11.5)
box("m1", x_units - 1.79, y_units_top - 0.2, x_track["vdda"] + 0.145, y_units_top + 0.1)
via1(x_track["vdda"], y_units_top - 0.05)
vline("m2", x_track["vdda"], y_units - 0.2, y_units_top - 0.05, 0.29)

# cascodes, one a branch, gates on one poly bar
# Sources take the even strips, as the schematic's areas say, and meet a bar
# below the row; the odd strips take the ramp bar above the poly bar.
y_cascode = y_units_top + 7.5
x_cascode = x_units + 2.5
branches = [("source", 49), ("source3", 8), ("source2", 4), ("source1", 2), ("source0", 1)]
x = x_cascode
landings = {}
odd_strips = []
for net, fingers in branches:
    device("pmos", x, y_cascode, w=f"{fingers:g}u", l="1u", ng=str(fingers))
    strips = [x + 0.15 + 1.38 * k for k in range(fingers + 1)]
    for k, x_strip_cascode in enumerate(strips):
        if k % 2 == 0:
            vline("m1", x_strip_cascode, y_cascode - 0.9, y_cascode + 0.1, 0.16)
        else:
            vline("m1", x_strip_cascode, y_cascode + 0.9, y_cascode + 2.4, 0.16)
            odd_strips.append(x_strip_cascode)
    even = strips[::2]
    box("m1", even[0] - 0.25, y_cascode - 0.9, even[-1] + 0.25, y_cascode - 0.6)
    landings[net] = (even[0] + even[-1]) / 2
    x += fingers * 1.38 + 0.3 + 2.0
x_cascode_end = x - 2.0
box("poly", x_cascode - 0.62, y_cascode + 1.15, x_cascode_end - 0.34, y_cascode + 1.48)
square("cont", x_cascode - 0.45, y_cascode + 1.315, 0.16)
box("m1", x_cascode - 0.7, y_cascode + 1.15, x_cascode - 0.32, y_cascode + 1.48)
via1(x_cascode - 0.45, y_cascode + 1.315)
hline("m2", x_units - 1.0, x_cascode - 0.3, y_cascode + 1.315)
pin("m2", "vbpc", x_units - 0.8, y_cascode + 1.315)
box("m1", odd_strips[0] - 0.08, y_cascode + 2.0, odd_strips[-1] + 0.08, y_cascode + 2.4)

# ramp bar to the Metal4 line from the reset switch
y_ramp_bar = y_cascode + 2.2
x_ramp_stack = odd_strips[0] + 0.7
stack(x_ramp_stack, y_ramp_bar, 1, 4)
vline("m4", x_ramp, y_ramp_exit - 0.19, y_ramp_bar + 0.25, 0.5)
hline("m4", x_ramp - 0.25, x_ramp_stack + 0.19, y_ramp_bar, 0.5)

# source tracks up to the cascodes, the trims through Metal3 jogs
vline("m2", x_track["source"], y_units - 0.2, y_cascode - 0.75, 0.29)
via1(x_track["source"], y_cascode - 0.75)
label("m2", "source", x_track["source"], y_units_top)
for k, net in enumerate(["source3", "source2", "source1", "source0"]):
    y_jog = y_cascode - 2.0 - 0.6 * k
    vline("m2", x_track[net], y_units - 0.2, y_jog, 0.29)
    via2(x_track[net], y_jog)
    hline("m3", x_track[net] - 0.19, landings[net] + 0.19, y_jog, 0.38)
    via2(landings[net], y_jog)
    vline("m2", landings[net], y_jog, y_cascode - 0.75, 0.29)
    via1(landings[net], y_cascode - 0.75)

# gate and vbp tracks down to the strip: Metal3 jogs, Metal4 drops
drops = [(f"gate{bit}", gate_landings[bit], tracks["out"], 20.5 - bit) for bit in range(4)]
drops.append(("vbp", x_vbp, y_low_line, 16.5))
for net, x_land, y_end, y_jog in drops:
    vline("m2", x_track[net], y_jog, y_units_top - 0.05, 0.29)
    via2(x_track[net], y_jog)
    hline("m3", min(x_track[net], x_land) - 0.19, max(x_track[net], x_land) + 0.19, y_jog, 0.38)
    via3(x_land, y_jog)
    vline("m4", x_land, y_end - 0.19, y_jog + 0.19, 0.38)

# cascode taps and the well over units and cascodes
device("ntap1", x_units - 2.0, y_cascode + 3.0, w=f"{x_cascode_end - x_units + 3.0:g}u", l="1u")
box("nwell", x_units - 2.5, y_units - 1.5, x_cascode_end + 1.5, y_cascode + 4.5)
box("psd", x_cascode - 0.18, y_cascode - 0.3, x_cascode_end + 0.18, y_cascode + 1.3)

write(sys.argv[1])
