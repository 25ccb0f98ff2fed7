import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = os.path.join(ROOT, "build", "model", "rs_sweep.vvp")
LSB = 400e-3 / 1024


def sweep(params=None):
    command = ["vvp", "-n", SWEEP] + ([f"+params={params}"] if params else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


def pairs(lines):
    return [(float(volts), int(code)) for volts, code in (line.split() for line in lines[:-1])]


class Sweep(unittest.TestCase):

    def test_ideal_transfer(self):
        status, lines = sweep("tests/cases/model_ideal.params")
        self.assertEqual(status, 0)
        self.assertEqual(lines[-1], f"end {len(lines) - 1}")
        steps = pairs(lines)
        self.assertEqual(steps[0], (LSB / 16, 0))
        self.assertEqual(steps[-1][1], 1024)
        codes = [code for _, code in steps[:-1]]
        self.assertEqual(codes, sorted(codes))
        self.assertEqual(set(codes), set(range(1024)))
        for code in (1, 100, 1022):
            self.assertIn(codes.count(code), (15, 16, 17))
        self.assertAlmostEqual(steps[-1][0], 1024 * LSB, delta=LSB / 8)

    def test_noise_is_off_whatever_the_file_says(self):
        status, quiet = sweep()
        self.assertEqual(status, 0)
        status, noisy = sweep("tests/cases/model_noisy.params")
        self.assertEqual(status, 0)
        self.assertEqual(quiet, noisy)

    def test_bad_parameter_files_fail(self):
        for name in ("missing.params", "bad_number.params", "unknown_name.params",
                     "trailing_field.params", "too_many_loads.params"):
            with self.subTest(name=name):
                status, lines = sweep(f"tests/cases/{name}")
                self.assertNotEqual(status, 0)
                self.assertFalse(any(line.startswith("end") for line in lines))


if __name__ == "__main__":
    unittest.main()
