import os
import re
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


class CosimVectorOrder(unittest.TestCase):
    """The last node of a d_cosim vector is bit 0 of the wrapper's port."""

    @classmethod
    def setUpClass(cls):
        result = subprocess.run(["ngspice", "-b", "tests/rs_control_cosim.cir"], cwd=ROOT,
                                capture_output=True, text=True, timeout=300)
        cls.figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                cls.figures[match.group(1)] = float(match.group(2))

    def level(self, name):
        self.assertIn(name, self.figures)
        return self.figures[name] > 0.6

    def test_reset_levels(self):
        self.assertTrue(self.level("pd_reset"))
        self.assertTrue(self.level("rst_reset"))
        self.assertFalse(self.level("smp_reset"))

    def test_first_conversion_starts_n_wake_plus_3_clocks_after_enable(self):
        self.assertIn("start_s", self.figures)
        self.assertGreater(self.figures["start_s"], 2408e-9)
        self.assertLess(self.figures["start_s"], 2410e-9)

    def test_code_100(self):
        self.assertTrue(self.level("valid_end"))
        self.assertFalse(self.level("ovf_end"))
        code = sum(self.level(f"code{bit}_end") << bit for bit in range(10))
        self.assertEqual(code, 100)


if __name__ == "__main__":
    unittest.main()
