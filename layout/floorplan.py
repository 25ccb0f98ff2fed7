import sys

import klayout.db as db

# One channel as a macro: the ramp with its bias above it on the left, and on the
# right the control logic with the channel's own cells above it (storage cell,
# preamp, stage 2 and a column of the three level shifters). Cells are spaced for
# the straps between them, and the wiring between them is not drawn.
SPACE = 2.0
ARRAY = 16

folder, control_gds, output = sys.argv[1], sys.argv[2], sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rs_channel")
cells = {}
for name in ("rs_ramp", "rs_bias", "rs_hold", "rs_preamp", "rs_stage2", "rs_shift", "rs_control"):
    source = db.Layout()
    source.read(control_gds if name == "rs_control" else f"{folder}/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    cells[name] = cell


def size(name):
    box = cells[name].dbbox()
    return box.width(), box.height()


def place(name, x, y):
    box = cells[name].dbbox()
    top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    return db.DBox(x, y, x + box.width(), y + box.height())


# shared part, left
ramp = place("rs_ramp", 0.0, 0.0)
bias = place("rs_bias", 0.0, ramp.top + SPACE)

# control and the channel's own cells, right
control = place("rs_control", ramp.right + SPACE, 0.0)
own = place("rs_hold", control.left, control.top + SPACE)
for name in ("rs_preamp", "rs_stage2"):
    own += place(name, own.right + SPACE, own.bottom)
shift_x, shift_y = own.right + SPACE, own.bottom
for _ in range(3):
    shifter = place("rs_shift", shift_x, shift_y)
    own += shifter
    shift_y = shifter.top + SPACE

channel = top.dbbox()
shared = ramp + bias
print(f"channel_width_um = {channel.width():.1f}")
print(f"channel_height_um = {channel.height():.1f}")
print(f"channel_area_um2 = {channel.area():.0f}")
print(f"shared_area_um2 = {shared.area():.0f}")
print(f"shared_share_um2 = {shared.area() / ARRAY:.0f}")
print(f"own_area_um2 = {own.area():.0f}")
print(f"control_area_um2 = {control.area():.0f}")
layout.write(output)
