import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(route, setup_slow, hold_slow, setup_fast, hold_fast):
    output = io.StringIO()
    with redirect_stdout(output), redirect_stderr(io.StringIO()):
        status = figures.main(["--route", case(route),
                               "--setup-slow", case(setup_slow), "--hold-slow", case(hold_slow),
                               "--setup-fast", case(setup_fast), "--hold-fast", case(hold_fast)])
    return status, output.getvalue()


class WorstSlack(unittest.TestCase):

    def test_met_in_both_orders(self):
        self.assertEqual(figures.worst_slack(case("two_met.rpt")), 2.6574)
        self.assertEqual(figures.worst_slack(case("two_met_reversed.rpt")), 2.6574)

    def test_violated_in_both_orders(self):
        self.assertEqual(figures.worst_slack(case("one_violated.rpt")), -0.3125)
        self.assertEqual(figures.worst_slack(case("one_violated_reversed.rpt")), -0.3125)

    def test_bad_reports_fail(self):
        for name in ("garbled_slack.rpt", "sign_disagrees.rpt", "no_paths.rpt", "missing.rpt"):
            with self.subTest(name=name), self.assertRaises(figures.ReportError):
                figures.worst_slack(case(name))


class Violations(unittest.TestCase):

    def test_counts_add(self):
        self.assertEqual(figures.violations(case("route_clean.json")), 0)
        self.assertEqual(figures.violations(case("route_dirty.json")), 5)

    def test_bad_metrics_fail(self):
        for name in ("route_no_antenna.json", "route_garbled.json", "missing.json"):
            with self.subTest(name=name), self.assertRaises(figures.ReportError):
                figures.violations(case(name))


class Figures(unittest.TestCase):

    def test_each_corner_and_check_keeps_its_own_report(self):
        status, output = run("route_dirty.json", "two_met.rpt", "one_violated.rpt",
                             "one_violated_reversed.rpt", "two_met_reversed.rpt")
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "violations = 5",
            "setup_slow_ns = 2.6574",
            "hold_slow_ns = -0.3125",
            "setup_fast_ns = -0.3125",
            "hold_fast_ns = 2.6574",
        ])

    def test_a_missing_report_fails_and_prints_no_figure(self):
        status, output = run("route_clean.json", "two_met.rpt", "two_met.rpt",
                             "two_met.rpt", "missing.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
