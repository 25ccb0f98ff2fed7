import sys

from shapes import box, device, hline, pin, square, start, turned, via1, via2, vline, write

start("rs_bias")


class Fet:
    def __init__(self, kind, x, l, finger, strips, gates):
        self.kind, self.x, self.l, self.finger = kind, x, l, finger
        self.strips, self.ng = strips, len(strips) - 1
        self.gates = gates if isinstance(gates, list) else [gates] * self.ng
        pitch = l + 0.38
        self.strip_x = [x + 0.15 + k * pitch for k in range(self.ng + 1)]
        self.gate_x = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(self.ng)]
        self.right = x + self.ng * pitch + 0.30
        self.rail = "vss" if kind == "nmos" else "vdda"
        self.net = next((net for net in self.gates if net), None)
        driven = [k for k, net in enumerate(self.gates) if net and net == self.net]
        if not driven:
            self.contact_x = []
        elif l < 0.8:
            self.contact_x = [x - 0.4]
        else:
            if l < 2:
                driven = sorted({driven[0], driven[len(driven) // 2], driven[-1]})
            self.contact_x = [sum(self.gate_x[k]) / 2 for k in driven]

    def points(self):
        taps = [(net, xs) for net, xs in zip(self.strips, self.strip_x) if net != self.rail]
        return taps + [(self.net, xc) for xc in self.contact_x]

    def draw(self, edge, rail, tracks):
        nmos = self.kind == "nmos"
        y = edge - self.finger if nmos else edge
        device(self.kind, self.x, y, w=f"{self.finger * self.ng:.4g}u", l=f"{self.l:g}u", ng=str(self.ng))
        far = y if nmos else y + self.finger

        # gates on the channel side, dummy gates to the rail
        side = 1 if nmos else -1
        y_contact = edge + side * 0.55
        driven = [gate for gate, net in zip(self.gate_x, self.gates) if net and net == self.net]
        if driven and self.l < 2:
            left = self.x - 0.55 if self.l < 0.8 else driven[0][0]
            box("poly", left, edge + side * 0.40, driven[-1][1], edge + side * 0.70)
            for g0, g1 in driven:
                box("poly", g0, edge, g1, edge + side * 0.55)
        for xc in self.contact_x:
            if self.l >= 2:
                box("poly", xc - 0.15, edge, xc + 0.15, edge + side * 0.70)
            square("cont", xc, y_contact, 0.16)
            channel(self.net, xc, y_contact - side * 0.13, tracks, nmos)
        for (g0, g1), net in zip(self.gate_x, self.gates):
            if net is None:
                xc = (g0 + g1) / 2
                box("poly", g0, far - side * 0.60, g1, far)
                square("cont", xc, far - side * 0.45, 0.16)
                vline("m1", xc, far - side * 0.32, rail, 0.16)

        # diffusion strips to the rail or into the channel
        for net, xs in zip(self.strips, self.strip_x):
            if net == self.rail:
                vline("m1", xs, rail, far + side * 0.1, 0.16)
            else:
                channel(net, xs, edge - side * 0.1, tracks, nmos)


def channel(net, x, y_from, tracks, nmos):
    # nmos taps climb on metal1, pmos taps drop on metal3, so the two never meet
    y_track = tracks[net]
    if nmos:
        vline("m1", x, y_from, y_track, 0.16)
        via1(x, y_track)
    else:
        y_island = y_pmos - 1.2
        vline("m1", x, y_from, y_island + 0.11, 0.16)
        box("m2", x - 0.145, y_island - 0.26, x + 0.145, y_island + 0.26)
        square("m1", x, y_island + 0.11, 0.29)
        square("via1", x, y_island + 0.11, 0.19)
        square("via2", x, y_island - 0.11, 0.19)
        vline("m3", x, y_track - 0.145, y_island + 0.035, 0.29)
        square("via2", x, y_track, 0.19)


class Units:
    # The ramp's 0.2/13.01 um unit is turned a quarter so its gate stands across the
    # row, and strapped as in the ramp's column: drain and gate pad run on Metal1 to
    # a Metal2 bar each. A dummy stands at each end.
    length = 13.01
    span = length + 0.74
    pitch = 1.2

    def __init__(self, x, count, drain, gate):
        self.x, self.drain, self.gate = x, drain, gate
        self.unit_x = [x + 0.13 + self.pitch * k for k in range(count + 2)]
        self.inner = self.unit_x[1:-1]
        self.right = self.unit_x[-1] + 0.8
        self.finger = self.span
        self.drops = {drain: [self.inner[k] + 0.99 for k in (7, 23, 39)],
                      gate: [self.inner[k] + 0.99 for k in (8, 24, 40)]}

    def points(self):
        return [(net, x) for net, xs in self.drops.items() for x in xs]

    def draw(self, edge, rail, tracks):
        y_top = edge + self.span
        y_pad = y_top - self.length - 0.02
        bars = {self.drain: edge - 0.66, self.gate: edge - 1.26}
        for x in self.unit_x:
            turned("pmos", x, y_top, 3, w="0.2u", l=f"{self.length:g}u", ng="1")
            box("poly", x + 0.40, y_pad - 0.15, x + 0.80, y_pad + 0.15)
            square("cont", x + 0.63, y_pad, 0.16)

        # dummies, every terminal on one plate up to the vdda bar
        for x in (self.unit_x[0], self.unit_x[-1]):
            box("m1", x + 0.02, edge + 0.07, x + 0.76, y_top - 0.07)

        # drains and gates down to their bars
        for x in self.inner:
            box("m1", x + 0.50, bars[self.gate] - 0.145, x + 0.76, y_pad + 0.13)
            via1(x + 0.63, bars[self.gate])
            box("m1", x + 0.02, bars[self.drain] - 0.145, x + 0.28, edge + 0.23)
            via1(x + 0.15, bars[self.drain])
        hline("m2", self.inner[0], self.inner[-1] + 0.3, bars[self.drain])
        hline("m2", self.inner[0] + 0.48, self.inner[-1] + 0.78, bars[self.gate])

        # bars to their channel tracks on metal3
        for net, xs in self.drops.items():
            for x in xs:
                via2(x, bars[net])
                vline("m3", x, tracks[net], bars[net], 0.29)
                via2(x, tracks[net])

        # sources under a vdda bar joined to the tap row
        box("m1", self.unit_x[0] + 0.02, y_top - 0.25, self.unit_x[-1] + 0.76, rail)


def row(kind, specs, x):
    fets = []
    for l, finger, strips, gates in specs:
        x += 1.0 if l < 0.8 else 0.6
        fet = Fet(kind, x, l, finger, strips, gates)
        fets.append(fet)
        x = fet.right
    return fets


# nmos row: power-down logic, wake-up pull-down, reference mirror, leg switches
# The mirror is placed as dummy, A, diode, B, dummy, so the diode and the 1:2
# output share one centroid. Each device keeps a single 5u finger, because
# 2.5u fingers shift the diode's gate voltage by the narrow-width effect and
# raised the comparator leg's current by 18 %.
nmos_specs = [
    (0.13, 0.3, ["vss", "pdb"], "pd"),
    (0.13, 0.3, ["vss", "refin"], "pd"),
    (0.13, 0.3, ["vss", "sense"], "pd"),
    (0.13, 0.3, ["vss", "kick"], "pd"),
    (0.13, 0.3, ["vss", "kick"], "sense"),
    (0.13, 0.3, ["vss", "stack"], "kick"),
    (10, 0.3, ["stack", "vbp"], "kick"),
    (10, 0.34, ["vss", "senselow"], "refin"),
    (1, 1.36, ["senselow", "sense"], "refin"),
    (1, 5, ["refin", "dmid"] * 2 + ["refin"], "refin"),
    (10, 5, ["vss", "vss"], [None]),
    (10, 5, ["vss", "drain"], "refin"),
    (10, 5, ["vss", "dmid"], "refin"),
    (10, 5, ["drain", "vss"], "refin"),
    (10, 5, ["vss", "vss"], [None]),
    (1, 5, ["cut", "drain"] * 4 + ["cut"], "refin"),
    (0.13, 2, ["cut", "vbpc"], "pdb"),
    (5, 2.5, ["vss", "drainc"], "refin"),
    (0.13, 0.3, ["drainc", "vbc"], "pdb"),
]
nmos_fets = row("nmos", nmos_specs, 0.0)
x_drop = nmos_fets[-1].right + 1.5
drop_ends = [("vbp", x_drop + 0.33), ("vbpc", x_drop + 27.89)]

# pmos row: power-down logic, reference opening, pull-ups, ramp diode, comparator diode
pmos_specs = [
    (0.5, 0.3, ["vdda", "pdb"], "pd"),
    (0.13, 2, ["openmid", "iref", "openmid"], "pd"),
    (1, 1, ["openmid", "refin"], "pd"),
    (0.5, 0.3, ["vdda", "series"], "pd"),
    (0.5, 0.3, ["series", "kick"], "sense"),
    (4, 0.3, ["vdda", "sense"], "vbp"),
    (1, 0.3, ["vdda", "vbp"], "pdb"),
    (1, 0.3, ["vdda", "vbpc"], "pdb"),
]
cascode_specs = [
    (1, 1, ["middle", "vbp"] * 29 + ["middle"], "vbpc"),
    (1, 0.3, ["vdda", "vbc"], "pdb"),
    (11, 4.2, ["vdda", "vbc"], "vbc"),
]
pmos_fets = row("pmos", pmos_specs, 0.0)
diode = Units(pmos_fets[-1].right + 0.6, 47, "middle", "vbp")
pmos_fets += [diode] + row("pmos", cascode_specs, diode.right)

# channel tracks
# Short nets share the lower levels. The long lines run above them in a fixed
# order, with pdb and a vss shield between vbc and the ramp's lines, so a
# comparator's trip does not couple into vbpc or refin.
ports = ["iref", "pd", "vbp", "vbpc", "vbc"]
long_lines = ["refin", "pdb", "vbc", "shield", "vbpc", "vbp", "middle"]
spans = {}
for net, x in [p for fet in nmos_fets + pmos_fets for p in fet.points()] + drop_ends:
    low, high = spans.get(net, (0.0 if net in ports else x, x))
    spans[net] = (min(low, x), max(high, x))
y_nmos = 6.5
pitch = 0.8
levels = []
level_of = {}
for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
    if net in long_lines:
        continue
    level = next((k for k, end in enumerate(levels) if end + 0.6 < low), len(levels))
    if level == len(levels):
        levels.append(high)
    levels[level] = high
    level_of[net] = level
for net in long_lines:
    level_of[net] = len(levels)
    levels.append(0.0)
tracks = {net: y_nmos + 1.3 + pitch * level for net, level in level_of.items()}
for net, (low, high) in spans.items():
    hline("m2", low - 0.145, high + 0.145, tracks[net])
y_pmos = y_nmos + 1.3 + pitch * (len(levels) - 1) + 2.0

# devices
for fet in nmos_fets:
    fet.draw(y_nmos, 0.4, tracks)
tallest = max(fet.finger for fet in pmos_fets)
y_ntap = y_pmos + tallest + 0.8
for fet in pmos_fets:
    fet.draw(y_pmos, y_ntap + 0.5, tracks)

# drop resistor, laid along the nmos row
turned("rhigh", x_drop + 27.61, y_nmos - 0.7, w="0.5u", l="27u")
for net, x in drop_ends:
    channel(net, x, y_nmos - 0.45, tracks, True)

# shield, tied down to the substrate tap at both ends
width = max(x_drop + 28.22, pmos_fets[-1].right) + 1.0
hline("m2", 0.15, width - 0.2, tracks["shield"])
for x in (0.15, width - 0.2):
    via1(x, tracks["shield"])
    vline("m1", x, 0.4, tracks["shield"], 0.16)

# taps and wells
device("ptap1", 0.0, 0.0, w=f"{width:g}u", l="0.8u")
device("ntap1", 0.0, y_ntap, w=f"{width:g}u", l="1u")
box("nwell", -0.31, y_pmos - 0.9, width + 0.31, y_ntap + 1.24)
box("psd", pmos_fets[0].x - 0.18, y_pmos - 0.3, pmos_fets[-1].right + 0.18, y_pmos + tallest + 0.3)

# ports
for net in ports:
    pin("m2", net, 0.3, tracks[net])
pin("m1", "vss", width / 2, 0.4)
pin("m1", "vdda", width / 2, y_ntap + 0.5)

write(sys.argv[1])
