import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_measure import ROOT, run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "measure" / "channel_codes.sp"


class ChannelCodesTest(unittest.TestCase):
    def setUp(self):
        self.deck = CASE.read_text()

    def test_known_codes_and_step(self):
        figures, log = run(self.deck)
        self.assertEqual(figures.get("code_lo"), 97, log)
        self.assertEqual(figures.get("code_hi"), 148, log)
        self.assertEqual(figures.get("ovf_count"), 0, log)
        # 51 codes against 20 mV, which is 51.2 LSB
        self.assertAlmostEqual(figures.get("step_err_lsb"), 0.2, places=6)

    def test_inputs_in_the_other_order(self):
        # a held step of -20 mV (-51.2 LSB) against a code step of +51
        deck = self.deck.replace("let v_lo_mv = 50", "let v_lo_mv = 70").replace(
            "let v_hi_mv = 70", "let v_hi_mv = 50")
        figures, _ = run(deck)
        self.assertAlmostEqual(figures.get("step_err_lsb"), 102.2, places=6)

    def test_overflow_is_counted(self):
        deck = self.deck.replace("vovf ovf 0 0", "vovf ovf 0 pwl(0 0 3u 0 3.001u {vl})")
        figures, _ = run(deck)
        self.assertEqual(figures.get("ovf_count"), 1)

    def test_undecided_bit_leaves_no_figures(self):
        deck = self.deck.replace("vbit8 code8 0 0", "vbit8 code8 0 0.6")
        figures, log = run(deck)
        self.assertNotIn("step_err_lsb", figures)
        self.assertIn("undecided", log)

    def test_missing_result_fails(self):
        # valid rises once only, so the second read fails and the log says so
        deck = self.deck.replace("3u 0 3.001u {vl})\nvbit0", "3u 0 3.5u 0)\nvbit0")
        self.assertNotEqual(deck, self.deck)
        _, log = run(deck)
        self.assertRegex(log, r"failed|Error")


if __name__ == "__main__":
    unittest.main()
