import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# flow/ has a figures module of its own, so this one is loaded by path
spec = importlib.util.spec_from_file_location("doc_figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def write_samples(folder, values):
    """Run logs of the trim search, one per (error at 1000, code, error after trim)."""
    for corner in figures.TRIM_SPREAD_CORNERS:
        for number, (untrimmed, code, residual) in enumerate(values, 1):
            run = Path(folder) / "spec" / "trim" / f"{corner}_sample_{number}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"trim_code = {code}\ngain_err_pct = {residual}\n"
                                         f"gain_err_1000_pct = {untrimmed}\n")


class TrimSpreadTest(unittest.TestCase):
    def setUp(self):
        self.samples = figures.TRIM_SPREAD_SAMPLES

    def test_known_sigma_range_and_misses(self):
        # fifteen at -8 %, thirteen at -10 % and two at -9 %: mean -8.933 %, and the
        # squares about it sum to 27.867 over 29 degrees of freedom
        values = [(-10.0 if i % 2 else -8.0, 13, 0.5) for i in range(self.samples)]
        values[3] = (-9.0, 15, -1.4)
        values[7] = (-9.0, 12, 1.3)
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, values)
            text = "\n".join(figures.trim_spread(Path(folder)))
        self.assertIn("mean -8.933 %, sigma 0.980 %", text)
        self.assertIn("After trim: -1.400 to +1.300 %", text)
        self.assertIn("Samples outside +-1.25 %: 4, 8.", text)
        self.assertIn("| 4 | -9.000 | 15 | -1.400 |", text)

    def test_no_miss_is_said(self):
        values = [(-9.0 + 0.01 * i, 13, 0.2) for i in range(self.samples)]
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, values)
            text = "\n".join(figures.trim_spread(Path(folder)))
        self.assertIn("Samples outside +-1.25 %: none.", text)

    def test_missing_sample_fails(self):
        values = [(-9.0, 13, 0.2)] * self.samples
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, values)
            (Path(folder) / "spec/trim/ff_hot_sample_30/run.log").unlink()
            with self.assertRaises(figures.ReportError):
                figures.trim_spread(Path(folder))

    def test_missing_figure_fails(self):
        values = [(-9.0, 13, 0.2)] * self.samples
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, values)
            (Path(folder) / "spec/trim/ss_cold_sample_2/run.log").write_text("trim_code = 13\n")
            with self.assertRaises(figures.ReportError):
                figures.trim_spread(Path(folder))



class TableTest(unittest.TestCase):
    def test_row_held_at_one_corner_is_not_judged_at_another(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            config = folder / "case.toml"
            config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "hot"\n\n'
                              '[[spec]]\nname = "typical"\nfigure = "deck.err"\nmax = 2.0\n'
                              'corners = ["tt"]\n\n'
                              '[[spec]]\nname = "everywhere"\nfigure = "deck.err"\nmax = 2.0\n')
            (folder / "spec").mkdir()
            (folder / "spec" / "values.csv").write_text(
                "row,where,value,unit,netlist\n"
                "typical,tt,1.5,LSB,schematic\ntypical,hot,5.0,LSB,schematic\n"
                "everywhere,tt,1.5,LSB,schematic\neverywhere,hot,5.0,LSB,schematic\n")
            lines = figures.table(config, folder, False, ("deck",))
        typical = next(line for line in lines if line.startswith("| typical "))
        everywhere = next(line for line in lines if line.startswith("| everywhere "))
        self.assertIn("| 5 (not judged at this corner) |", typical)
        self.assertNotIn("missed", typical)
        self.assertIn("| 5 (missed) |", everywhere)
        self.assertNotIn("| 1.5 (missed) |", everywhere)


class OutsideTest(unittest.TestCase):
    def test_limits_either_side(self):
        self.assertTrue(figures.outside({"max": 2.0}, 2.2))
        self.assertFalse(figures.outside({"max": 2.0}, 1.9))
        self.assertTrue(figures.outside({"min": 3.3}, 3.2))
        self.assertFalse(figures.outside({"min": 3.3}, 3.4))
        self.assertTrue(figures.outside({"min": -0.9, "max": 0.9}, -1.0))
        self.assertTrue(figures.outside({"min": -0.9, "max": 0.9}, 1.0))
        self.assertFalse(figures.outside({"min": -0.9, "max": 0.9}, 0.5))


if __name__ == "__main__":
    unittest.main()
