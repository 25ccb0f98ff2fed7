import sys

from shapes import box, device, hline, pin, square, start, via1, via2, vline, write

start("rs_preamp")


def fet(kind, x, y, w, l, ng):
    device(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(ng)]
    return strips, gates


def poly_contacts(x0, x1, y):
    count = max(1, int((x1 - x0 - 0.16) / 0.5) + 1)
    step = (x1 - x0 - 0.16) / max(1, count - 1)
    for k in range(count):
        square("cont", x0 + 0.08 + k * step, y, 0.16)


width = 19.06

# substrate taps and vss rails
device("ptap1", 0.0, 0.0, w=f"{width:g}u", l="0.8u")
device("ptap1", 0.0, 9.0, w=f"{width:g}u", l="0.8u")
box("m1", 0.1, 0.0, 0.7, 9.8)
box("m1", width - 0.7, 0.0, width - 0.1, 9.8)

# mirror load, a 2x2 cross of 3 um fingers
# The second row's out strip is taken over its top edge rather than across the
# gates, which would couple out to the diode node.
y_mirror1 = 1.2
y_mirror2 = 5.2
y_gate_bus = 4.7
row1_strips, row1_gates = fet("nmos", 1.0, y_mirror1, 6, 8, 2)
row2_strips, row2_gates = fet("nmos", 1.0, y_mirror2, 6, 8, 2)
box("poly", row1_gates[0][0], y_gate_bus - 0.43, row1_gates[1][1], y_gate_bus + 0.43)
poly_contacts(row1_gates[0][0] + 0.3, 5.4, y_gate_bus)
poly_contacts(6.4, row1_gates[1][1] - 0.3, y_gate_bus)
box("m1", row1_strips[0] - 0.08, y_gate_bus - 0.2, row1_strips[2] + 0.08, y_gate_bus + 0.2)
vline("m1", row1_strips[0], y_mirror1 + 3, y_gate_bus, 0.16)
vline("m1", row2_strips[2], y_gate_bus, y_mirror2, 0.16)
vline("m1", row1_strips[1], 0.5, y_mirror1, 0.16)
vline("m1", row2_strips[1], y_mirror2 + 3, 9.3, 0.16)

# pair, ABBA over BAAB, dummies at the row ends
# A is the ramp-side device (inp, drain on the diode) and B the held side.
x_pair = 7.82
y_row1 = 11.4
y_row2 = 14.75
finger = 2.25
pair1_strips, pair1_gates = fet("pmos", x_pair, y_row1, 4 * finger, 0.4, 4)
pair2_strips, pair2_gates = fet("pmos", x_pair, y_row2, 4 * finger, 0.4, 4)
dummies = []
for y_row in (y_row1, y_row2):
    for x_dummy in (x_pair - 0.21 - 1.08, x_pair + 3.42 + 0.21):
        strips, gates = fet("pmos", x_dummy, y_row, finger, 0.4, 1)
        dummies.append((strips, gates, y_row))

# inp bus between the rows, kept clear of every output node
y_inp = 14.2
box("poly", pair1_gates[0][0], y_inp - 0.15, pair1_gates[3][1], y_inp + 0.15)
for k in (0, 3):
    box("poly", pair1_gates[k][0], y_row1 + finger, pair1_gates[k][1], y_inp)
for k in (1, 2):
    box("poly", pair2_gates[k][0], y_inp, pair2_gates[k][1], y_row2)
poly_contacts(8.7, pair1_gates[3][1] - 0.1, y_inp)
box("m1", 8.2, y_inp - 0.15, 10.86, y_inp + 0.15)
via1(8.35, y_inp)
hline("m2", 0.0, 8.5, y_inp)
pin("m2", "inp", 0.3, y_inp)

# inm buses below row one and above row two
y_inm_low = 10.85
y_inm_high = 17.55
box("poly", 8.0, y_inm_low - 0.15, pair1_gates[2][1], y_inm_low + 0.15)
for k in (1, 2):
    box("poly", pair1_gates[k][0], y_inm_low, pair1_gates[k][1], y_row1)
square("cont", 8.35, y_inm_low, 0.16)
box("m1", 8.2, y_inm_low - 0.15, 8.95, y_inm_low + 0.15)
via1(8.75, y_inm_low)
hline("m2", 4.95, 8.9, y_inm_low)
box("poly", pair2_gates[0][0], y_inm_high - 0.15, pair2_gates[3][1], y_inm_high + 0.15)
for k in (0, 3):
    box("poly", pair2_gates[k][0], y_row2 + finger, pair2_gates[k][1], y_inm_high)
poly_contacts(9.0, 10.6, y_inm_high)
box("m1", 8.3, y_inm_high - 0.15, 10.76, y_inm_high + 0.15)
via1(8.6, y_inm_high)
hline("m2", 4.95, 8.75, y_inm_high)
x_inm = 5.1
via2(x_inm, y_inm_low)
via2(x_inm, y_inm_high)
vline("m3", x_inm, y_inm_low, y_inm_high, 0.3)
pin("m3", "inm", x_inm, 12.0)

# row one tracks: diode at d0 and d4, tail at d1 and d3, out at d2 taken down
x_diode = 5.9
x_tail = pair1_strips[2]
x_out = 13.37
y_diode1 = y_row1 + 0.4
y_tail1 = y_row1 + 1.1
for k in (0, 4):
    via1(pair1_strips[k], y_diode1)
hline("m2", x_diode - 0.15, pair1_strips[4] + 0.15, y_diode1)
for k in (1, 3):
    via1(pair1_strips[k], y_tail1)
hline("m2", pair1_strips[1] - 0.15, pair1_strips[3] + 0.15, y_tail1)
y_out_low = 10.35
vline("m1", pair1_strips[2], y_out_low, y_row1, 0.16)
via1(pair1_strips[2], y_out_low)
hline("m2", pair1_strips[2] - 0.15, x_out + 0.15, y_out_low)

# row two tracks: tail at d1 and d3, diode at d2, out at d0 and d4 taken up
y_tail2 = y_row2 + 0.45
y_diode2 = y_row2 + 1.15
for k in (1, 3):
    via1(pair2_strips[k], y_tail2)
hline("m2", pair2_strips[1] - 0.15, pair2_strips[3] + 0.15, y_tail2)
via1(pair2_strips[2], y_diode2)
hline("m2", x_diode - 0.15, pair2_strips[2] + 0.15, y_diode2)
y_link = 18.1
for k in (0, 4):
    vline("m1", pair2_strips[k], y_row2 + finger, y_link, 0.16)
box("m1", pair2_strips[0] - 0.08, y_link - 0.15, pair2_strips[4] + 0.08, y_link + 0.15)
via1(pair2_strips[4], y_link)
hline("m2", pair2_strips[4] - 0.15, x_out + 0.15, y_link)

# dummies: gate, source and drain on vdda through the side columns
for strips, gates, y_row in dummies:
    y_pad = y_inm_low if y_row == y_row1 else y_inm_high
    box("poly", gates[0][0], min(y_pad - 0.15, y_row), gates[0][1], max(y_pad + 0.15, y_row + finger))
    square("cont", (gates[0][0] + gates[0][1]) / 2, y_pad, 0.16)
box("m1", 6.60, y_inm_low - 0.15, 7.54, y_inm_high + 0.15)
box("m1", 11.52, y_inm_low - 0.15, 12.46, y_inm_high + 0.15)

# tail from vbc, source on vdda
x_tail_fet = x_pair + 1.71 - 2.34
y_tail_fet = 18.7
tail_strips, tail_gates = fet("pmos", x_tail_fet, y_tail_fet, 4.2, 4, 1)
y_vbc = 23.3
box("poly", tail_gates[0][0], y_tail_fet + 4.2, tail_gates[0][1], y_vbc + 0.4)
poly_contacts(8.4, tail_gates[0][1] - 0.4, y_vbc)
box("m1", tail_gates[0][0] + 0.26, y_vbc - 0.15, tail_gates[0][1] - 0.24, y_vbc + 0.15)
via1(7.97, y_vbc)
hline("m2", 0.0, 8.12, y_vbc)
pin("m2", "vbc", 0.3, y_vbc)
y_tail_tap = 20.8
via1(tail_strips[1], y_tail_tap)
hline("m2", x_tail - 0.15, tail_strips[1] + 0.15, y_tail_tap)
for y in (y_tail1, y_tail2, y_tail_tap):
    via2(x_tail, y)
vline("m3", x_tail, y_tail1, y_tail_tap, 0.3)

# well taps and vdda columns
y_ntap = 24.1
device("ntap1", 6.6, y_ntap, w="5.86u", l="1u")
box("m1", 6.60, y_inm_high, 7.42, y_ntap + 0.5)
box("m1", 12.10, y_inm_high, 12.46, y_ntap + 0.5)
box("nwell", 6.0, 10.2, 13.1, 25.5)
box("psd", 6.35, 10.4, 12.71, 23.7)

# diode and out columns down to the mirror
via2(x_diode, y_diode1)
via2(x_diode, y_diode2)
via2(x_diode, y_gate_bus)
square("via1", x_diode, y_gate_bus, 0.19)
vline("m3", x_diode, y_gate_bus, y_diode2, 0.3)
y_out_row1 = y_mirror1 + 1.5
y_out_row2 = y_mirror2 + 3.4
via1(row1_strips[2], y_out_row1)
hline("m2", x_out - 0.15, row1_strips[2] + 0.15, y_out_row1)
vline("m1", row2_strips[0], y_mirror2 + 3, y_out_row2, 0.16)
via1(row2_strips[0], y_out_row2)
hline("m2", row2_strips[0] - 0.15, x_out + 0.15, y_out_row2)
for y in (y_out_row1, y_out_row2, y_out_low, y_link):
    via2(x_out, y)
vline("m3", x_out, y_out_row1, y_link, 0.3)
pin("m3", "out", x_out, 9.4)

# supply ports
pin("m1", "vss", width / 2, 0.4)
pin("m1", "vdda", 9.53, y_ntap + 0.5)

write(sys.argv[1])
