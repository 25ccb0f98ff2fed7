import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIZES = {"rs_ramp": (100, 50), "rs_bias": (40, 10), "rs_control": (30, 30), "rs_hold": (20, 20),
         "rs_preamp": (5, 5), "rs_stage2": (4, 3), "rs_shift": (6, 3)}


def write_cell(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


def run_floorplan(folder, leave_out=None):
    for name, (width, height) in SIZES.items():
        if name != leave_out:
            write_cell(folder / f"{name}.gds", name, width, height)
    result = subprocess.run([sys.executable, str(ROOT / "layout/floorplan.py"), str(folder),
                             str(folder / "rs_control.gds"), str(folder / "channel.gds")],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


class FloorplanTest(unittest.TestCase):
    def test_known_placement(self):
        with tempfile.TemporaryDirectory() as folder:
            result, figures = run_floorplan(Path(folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        # ramp 100 x 50 with the bias 2 um above it; control, storage cell, preamp,
        # stage 2 and the shifters' column to its right, 2 um apart
        self.assertEqual(figures["channel_width_um"], 143.0)
        self.assertEqual(figures["channel_height_um"], 62.0)
        self.assertEqual(figures["channel_area_um2"], 8866)
        self.assertEqual(figures["shared_area_um2"], 6200)
        self.assertEqual(figures["shared_share_um2"], 388)
        self.assertEqual(figures["own_area_um2"], 820)
        self.assertEqual(figures["control_area_um2"], 900)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, figures = run_floorplan(Path(folder), leave_out="rs_stage2")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("channel_area_um2", figures)


if __name__ == "__main__":
    unittest.main()
