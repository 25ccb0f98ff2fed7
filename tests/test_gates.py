import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gates")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import gates  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*arguments):
    output = io.StringIO()
    with redirect_stdout(output), redirect_stderr(io.StringIO()):
        status = gates.main(list(arguments))
    return status, output.getvalue()


class Sdf(unittest.TestCase):

    def test_known_contents(self):
        counts, spans = gates.sdf_contents(gates.read(case("two_cells.sdf")), "two_cells.sdf")
        self.assertEqual(counts, {"cells": 3, "IOPATH": 4, "COND": 2, "INTERCONNECT": 3,
                                  "TIMINGCHECK": 1})
        self.assertEqual(len(spans), 2)

    def test_conditions_are_cut_and_nothing_else(self):
        with tempfile.TemporaryDirectory() as work:
            out = os.path.join(work, "icarus.sdf")
            status, text = run("sdf", case("two_cells.sdf"), out)
            self.assertEqual(status, 0)
            self.assertIn("2 COND left out", text)
            self.assertEqual(gates.read(out), gates.read(case("two_cells_icarus.sdf")))

    def test_bad_sdf_fails(self):
        for name in ("conditional_only.sdf", "no_late_value.sdf", "not_absolute.sdf",
                     "unbalanced.sdf", "missing.sdf"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as work:
                status, text = run("sdf", case(name), os.path.join(work, "out.sdf"))
                self.assertEqual(status, 1)
                self.assertEqual(text, "")


class Netlist(unittest.TestCase):

    def test_renamed_netlist_matches(self):
        status, text = run("netlist", case("flow.v"), case("renamed.v"))
        self.assertEqual(status, 0)
        self.assertIn("2 instances", text)

    def test_bad_renames_fail(self):
        for name in ("renamed_escaped.v", "renamed_rewired.v", "renamed_twice.v", "missing.v"):
            with self.subTest(name=name):
                self.assertEqual(run("netlist", case("flow.v"), case(name))[0], 1)


class Models(unittest.TestCase):

    def test_precision_is_raised(self):
        with tempfile.TemporaryDirectory() as work:
            out = os.path.join(work, "models.v")
            self.assertEqual(run("models", case("models.v"), out)[0], 0)
            self.assertEqual(gates.read(out), gates.read(case("models_1ps.v")))

    def test_other_timescales_fail(self):
        for name in ("models_mixed.v", "models_none.v", "missing.v"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as work:
                self.assertEqual(run("models", case(name), os.path.join(work, "out.v"))[0], 1)


class Figures(unittest.TestCase):

    def figures(self, *logs, compile_log="compile.log"):
        arguments = ["figures", "--compile", case(compile_log)]
        for log in logs:
            arguments += ["--run", case("two_cells_icarus.sdf"), case(log)]
        return run(*arguments)

    def test_one_run(self):
        self.assertEqual(self.figures("run_slow.log"),
                         (0, "gate_failures = 2\ngate_conversions = 603\n"))

    def test_runs_add_up_in_both_orders(self):
        expected = (0, "gate_failures = 2\ngate_conversions = 1203\n")
        self.assertEqual(self.figures("run_slow.log", "run_fast.log"), expected)
        self.assertEqual(self.figures("run_fast.log", "run_slow.log"), expected)

    def test_bad_runs_fail(self):
        for name in ("run_error.log", "run_interconnect_short.log", "run_no_conversions.log",
                     "run_no_failures.log", "run_no_sdf.log", "run_twice.log",
                     "run_unmatched.log", "missing.log"):
            with self.subTest(name=name):
                self.assertEqual(self.figures(name), (1, ""))

    def test_bad_compile_fails(self):
        for name in ("compile_error.log", "missing.log"):
            with self.subTest(name=name):
                self.assertEqual(self.figures("run_slow.log", compile_log=name), (1, ""))


if __name__ == "__main__":
    unittest.main()
