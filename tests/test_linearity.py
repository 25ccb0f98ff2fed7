import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from linearity import Linearity, TransferError, linearity, read_transfer, worst  # noqa: E402

LSB = 400e-3 / 1024
STEPS = 16


def sweep(edges, top=1100):
    """Sweep lines for a transfer with transitions edges[k] (volts), overflow past the last."""
    lines = []
    code = 0
    for i in range(top * STEPS):
        volts = (i + 0.5) * LSB / STEPS
        while code < len(edges) - 1 and volts >= edges[code + 1]:
            code += 1
        lines.append(f"{volts:.9e} {code}")
    lines.append(f"end {len(lines)}")
    return lines


def ideal_edges():
    return [k * LSB for k in range(1025)]


def bowed_edges(peak_lsb):
    edges = []
    for k in range(1025):
        u = min(max((k - 128) / (1023 - 128), 0.0), 1.0)
        edges.append((k + 4 * peak_lsb * u * (1 - u)) * LSB)
    return edges


class LinearityTest(unittest.TestCase):
    def figures(self, edges):
        return linearity(read_transfer(sweep(edges)))

    def test_ideal_transfer(self):
        result = self.figures(ideal_edges())
        self.assertLess(result.inl_lsb, 1 / 32 + 1e-6)
        self.assertLess(result.dnl_lsb, 1 / 16 + 1e-6)
        self.assertEqual(result.missing_codes, 0)
        self.assertAlmostEqual(result.lsb_v / LSB, 1.0, places=4)

    def test_bow_gives_two_thirds_of_its_peak(self):
        # a parabola of peak A sits 2A/3 from its best-fit line at most
        for peak in (1.5, -1.5):
            result = self.figures(bowed_edges(peak))
            self.assertAlmostEqual(result.inl_lsb, 1.0, delta=0.04)
        self.assertAlmostEqual(self.figures(bowed_edges(0.75)).inl_lsb, 0.5, delta=0.04)

    def test_missing_code(self):
        edges = ideal_edges()
        edges[500] = edges[501]
        result = self.figures(edges)
        self.assertEqual(result.missing_codes, 1)
        self.assertAlmostEqual(result.dnl_lsb, 1.0, delta=0.07)

    def test_wide_code(self):
        edges = ideal_edges()
        edges = edges[:601] + [e + 0.5 * LSB for e in edges[601:]]
        result = self.figures(edges)
        self.assertEqual(result.missing_codes, 0)
        self.assertAlmostEqual(result.dnl_lsb, 0.5, delta=0.07)

    def test_code_below_range_is_ignored(self):
        edges = ideal_edges()
        edges[100] = edges[101]
        self.assertEqual(self.figures(edges).missing_codes, 0)

    def test_never_reached_codes_are_missing(self):
        edges = ideal_edges()[:1001]
        lines = sweep(edges, top=1010)
        result = linearity(read_transfer(lines))
        self.assertEqual(result.missing_codes, 23)

    def test_top_code_skipped_by_overflow_is_missing(self):
        edges = ideal_edges()
        edges[1023] = edges[1024]
        result = self.figures(edges)
        self.assertEqual(result.missing_codes, 1)
        self.assertAlmostEqual(result.dnl_lsb, 1.0, delta=0.07)

    def test_worst_in_either_order(self):
        small = self.figures(bowed_edges(0.3))
        large = self.figures(bowed_edges(-1.2))
        for pair in ((small, large), (large, small)):
            result = worst(list(pair))
            self.assertEqual(result.inl_lsb, large.inl_lsb)
            self.assertEqual(result.dnl_lsb, max(small.dnl_lsb, large.dnl_lsb))

    def test_falling_transfer_fails(self):
        lines = [f"{(i + 0.5) * LSB / STEPS:.9e} {max(0, 1023 - i // STEPS)}" for i in range(1100 * STEPS)]
        with self.assertRaises(TransferError):
            linearity(read_transfer(lines + ["end"]))

    def test_truncated_input_fails(self):
        lines = sweep(ideal_edges())[:-1]
        with self.assertRaises(TransferError):
            read_transfer(lines)

    def test_wrong_line_count_fails(self):
        lines = sweep(ideal_edges())
        del lines[5000]
        with self.assertRaises(TransferError):
            read_transfer(lines)

    def test_garbled_input_fails(self):
        lines = sweep(ideal_edges())
        lines[2000] = "0.3 seven"
        with self.assertRaises(TransferError):
            read_transfer(lines)
        with self.assertRaises(TransferError):
            read_transfer([])
        with self.assertRaises(TransferError):
            worst([])


class WorstTest(unittest.TestCase):
    def test_each_figure_from_its_own_worst_pattern(self):
        spread = Linearity(inl_lsb=0.31, dnl_lsb=0.12, missing_codes=0, lsb_v=LSB, offset_v=0.0)
        all_50 = Linearity(inl_lsb=0.22, dnl_lsb=0.41, missing_codes=2, lsb_v=LSB, offset_v=0.0)
        for pair in ((spread, all_50), (all_50, spread)):
            result = worst(list(pair))
            self.assertEqual(result.inl_lsb, 0.31)
            self.assertEqual(result.dnl_lsb, 0.41)
            self.assertEqual(result.missing_codes, 2)

    def test_missing_codes_in_either_order(self):
        none = Linearity(inl_lsb=0.5, dnl_lsb=0.3, missing_codes=0, lsb_v=LSB, offset_v=0.0)
        three = Linearity(inl_lsb=0.5, dnl_lsb=0.3, missing_codes=3, lsb_v=LSB, offset_v=0.0)
        one = Linearity(inl_lsb=0.5, dnl_lsb=0.3, missing_codes=1, lsb_v=LSB, offset_v=0.0)
        for order in ((none, three, one), (three, one, none), (one, none, three)):
            self.assertEqual(worst(list(order)).missing_codes, 3)


if __name__ == "__main__":
    unittest.main()
