import sys

import klayout.db as db

# The channel's own blocks sit in one row, spaced for the straps between them, and
# the ramp with its bias, which an array shares, sits below the row.
SPACE = 2.0
ROW = ["rs_hold", "rs_preamp", "rs_stage2", "rs_shift", "rs_shift", "rs_shift", "rs_control"]
SHARED = ["rs_ramp", "rs_bias"]
ARRAY = 16

folder, control_gds, output = sys.argv[1], sys.argv[2], sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rs_channel")
copies = {}


def cell_of(name):
    if name not in copies:
        source = db.Layout()
        source.read(control_gds if name == "rs_control" else f"{folder}/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        copies[name] = cell
    return copies[name]


def place(name, x, y):
    cell = cell_of(name)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    return box.width(), box.height()


def row(names, y):
    x = 0.0
    height = 0.0
    for name in names:
        width, cell_height = place(name, x, y)
        x += width + SPACE
        height = max(height, cell_height)
    return x - SPACE, height


shared_width, shared_height = row(SHARED, 0.0)
row_width, row_height = row(ROW, shared_height + SPACE)

channel = top.dbbox()
slice_area = row_width * row_height
shared_area = shared_width * shared_height
print(f"channel_area_um2 = {channel.width() * channel.height():.0f}")
print(f"channel_width_um = {channel.width():.1f}")
print(f"channel_height_um = {channel.height():.1f}")
print(f"slice_area_um2 = {slice_area:.0f}")
print(f"shared_area_um2 = {shared_area:.0f}")
print(f"array_channel_area_um2 = {slice_area + shared_area / ARRAY:.0f}")
layout.write(output)
