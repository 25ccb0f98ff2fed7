import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import types
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = os.path.join(ROOT, "build", "model", "rs_sweep.vvp")
LSB = 400e-3 / 1024

sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402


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


class Coverage(unittest.TestCase):

    def test_ideal_ramp_stops_short_of_the_range(self):
        # from 0 V at one LSB a count the ramp ends at 400 mV, below 400 mV + 3 sigma
        status, lines = sweep("tests/cases/model_ideal.params")
        self.assertEqual(status, 0)
        result = characterise.coverage(characterise.sweep_pairs(lines), "ideal")
        self.assertAlmostEqual(result.top_v, 0.4, delta=LSB / 8)
        self.assertIsNone(result.code_top)

    def test_fast_ramp_covers_the_range(self):
        status, lines = sweep("tests/cases/model_fast.params")
        self.assertEqual(status, 0)
        result = characterise.coverage(characterise.sweep_pairs(lines), "fast")
        step = LSB / 16
        volts_per_count = 25000 * 16e-9
        self.assertAlmostEqual(result.top_v, 1024 * volts_per_count, delta=step)
        for found, volts in ((result.code_top, 0.406), (result.code_bottom, 0.044)):
            swept = math.floor(volts / step + 1e-9) * step
            self.assertEqual(found, math.floor(swept / volts_per_count))

    def test_every_pattern_is_listed_and_a_short_sweep_has_no_top_code(self):
        parameters = {"clock_period": 16e-9, "v0": 0.0, "slope": LSB / 16e-9, "curvature": 0.0,
                      "step_v": 0.0, "vos": 0.0, "td_0": 0.0, "noise": 0}
        with tempfile.TemporaryDirectory() as folder:
            corner = types.SimpleNamespace(folder=Path(folder))
            listing = io.StringIO()
            with contextlib.redirect_stdout(listing):
                result, span = characterise.model_figures(corner, parameters)
            for name in characterise.LOAD_PATTERNS:
                self.assertIn(f"# sweep {name}: inl", listing.getvalue())
            self.assertAlmostEqual(span.top_v, 0.4, delta=LSB / 8)
            self.assertIsNone(span.code_top)

            parameters["slope"] = 25000.0
            with contextlib.redirect_stdout(io.StringIO()):
                result, span = characterise.model_figures(corner, parameters)
        self.assertEqual(result.missing_codes, 0)
        self.assertAlmostEqual(span.top_v, 0.4096, delta=LSB / 16)


if __name__ == "__main__":
    unittest.main()
