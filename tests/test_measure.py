import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LSB = 400e-3 / 1024
WINDOW = 16.384e-6


def run(deck_text):
    """Figures printed by ngspice for a deck run from the project's root, and its log."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "case.sp"
        deck.write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                                text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, log


def case(name, replacements=()):
    text = (CASES / f"{name}.sp").read_text()
    for old, new in replacements:
        if old not in text:
            raise AssertionError(f"{name}.sp holds no {old!r}")
        text = text.replace(old, new)
    return text


class MeasureCase(unittest.TestCase):
    def assertFails(self, deck_text, figure, reason=r"Error|failed"):
        figures, log = run(deck_text)
        self.assertNotIn(figure, figures, log)
        self.assertRegex(log, reason)


class RampFitTest(MeasureCase):
    def test_known_ramp(self):
        # the mixed fit read this ramp's slope as 27.549
        figures, log = run(case("ramp_fit"))
        self.assertAlmostEqual(figures.get("ramp_slope_mv_us"), 27.560, delta=0.001, msg=log)
        self.assertAlmostEqual(figures.get("ramp_v0_mv"), 13.8, delta=0.001)
        self.assertAlmostEqual(figures.get("ramp_k"), -6.7e5, delta=0.01e5)
        # a parabola k x^2 lies k W^2 / 6 from its best line at the window's ends
        self.assertAlmostEqual(figures.get("ramp_curv_lsb"), 6.7e5 * WINDOW ** 2 / 6 / LSB,
                               delta=0.002)

    def test_strong_rising_curvature(self):
        figures, log = run(case("ramp_fit", [("slope=27.56k curvature=-6.7e5",
                                              "slope=21.84k curvature=2e8")]))
        self.assertAlmostEqual(figures.get("ramp_slope_mv_us"), 21.84, delta=0.001, msg=log)
        self.assertAlmostEqual(figures.get("ramp_v0_mv"), 13.8, delta=0.002)
        self.assertAlmostEqual(figures.get("ramp_k"), 2e8, delta=0.002e8)
        self.assertAlmostEqual(figures.get("ramp_curv_lsb"), 2e8 * WINDOW ** 2 / 6 / LSB,
                               delta=0.05)

    def test_run_short_of_the_window_fails(self):
        self.assertFails(case("ramp_fit", [("tran 4n 19u", "tran 4n 15u")]), "ramp_slope_mv_us",
                         r"ramp_fit: the run ends before")

    def test_missing_start_fails(self):
        self.assertFails(case("ramp_fit", [("let start = 2u\n", "")]), "ramp_slope_mv_us")

    def test_missing_ramp_fails(self):
        deck = case("ramp_fit", [("bramp ramp 0", "bramp other 0"), ("rramp ramp 0", "rramp other 0")])
        self.assertFails(deck, "ramp_slope_mv_us")


class RampStepTest(MeasureCase):
    def test_known_step(self):
        figures, log = run(case("ramp_step"))
        self.assertAlmostEqual(figures.get("ramp_step_uv"), 7.5, delta=0.005, msg=log)

    def test_falling_step(self):
        figures, log = run(case("ramp_step", [("alterparam total=112.5u", "alterparam total=-87u")]))
        self.assertAlmostEqual(figures.get("ramp_step_uv"), -5.8, delta=0.005, msg=log)

    def test_loads_that_never_trip_fail(self):
        self.assertFails(case("ramp_step", [("vcmp cmp1 0 pwl(0 0 9.999u 0 10.001u 1.2)",
                                             "vcmp cmp1 0 0")]), "ramp_step_uv")

    def test_missing_threshold_fails(self):
        self.assertFails(case("ramp_step", [("set cmp_threshold = 0.6\n", "")]), "ramp_step_uv")

    def test_one_comparator_gives_the_whole_step(self):
        figures, log = run(case("ramp_step", [("set step_count = 15", "set step_count = 1")]))
        self.assertAlmostEqual(figures.get("ramp_step_uv"), 112.5, delta=0.005, msg=log)

    def test_missing_count_fails(self):
        self.assertFails(case("ramp_step", [("set step_count = 15\n", "")]), "ramp_step_uv")


class RampMemoryTest(MeasureCase):
    def start_levels(self, starts):
        # starts in mV after the long reset, the overflow and the full-scale ramp
        old = ".param start1=18.00m start2=18.03m start3=17.99m"
        new = ".param start1={}m start2={}m start3={}m".format(*starts)
        return case("ramp_memory", [(old, new)])

    def assertStarts(self, figures, log, starts):
        for name, value in zip(("start_long_mv", "start_overflow_mv", "start_fullscale_mv"), starts):
            with self.subTest(name=name):
                self.assertAlmostEqual(figures.get(name), value, delta=1e-5, msg=log)
        spread = (max(starts) - min(starts)) * 1e-3 / LSB
        self.assertAlmostEqual(figures.get("ramp_memory_lsb"), spread, delta=1e-4, msg=log)

    def test_known_starts(self):
        # the third ramp's 1 mV dip at its release lies before the fitted span
        figures, log = run(case("ramp_memory"))
        self.assertStarts(figures, log, (18.00, 18.03, 17.99))
        self.assertAlmostEqual(figures.get("ramp_memory_lsb"), 0.1024, delta=1e-4)

    def test_rising_starts(self):
        starts = (17.95, 18.00, 18.02)
        figures, log = run(self.start_levels(starts))
        self.assertStarts(figures, log, starts)

    def test_falling_starts(self):
        starts = (18.02, 18.00, 17.95)
        figures, log = run(self.start_levels(starts))
        self.assertStarts(figures, log, starts)

    def test_two_releases_fail(self):
        deck = case("ramp_memory", [("+ 35.1995u 0 35.2005u 1.2 37.1995u 1.2 37.2005u 0)",
                                     "+ 35.1995u 0 35.2005u 1.2)")])
        self.assertFails(deck, "ramp_memory_lsb", r"ramp_memory: rst is not released three times")

    def test_run_short_of_the_last_span_fails(self):
        self.assertFails(case("ramp_memory", [("tran 4n 39u 0 4n", "tran 4n 38.5u 0 4n")]),
                         "ramp_memory_lsb", r"ramp_memory: the run ends before")

    def test_reset_inside_a_span_fails(self):
        deck = case("ramp_memory", [("37.1995u 1.2 37.2005u 0)",
                                     "37.1995u 1.2 37.2005u 0 38.1995u 0 38.2005u 1.2)")])
        self.assertFails(deck, "ramp_memory_lsb", r"ramp_memory: rst is high inside")

    def test_missing_rst_fails(self):
        deck = case("ramp_memory", [("vrst rst 0", "vrst other 0"), ("rrst rst 0", "rrst other 0")])
        self.assertFails(deck, "ramp_memory_lsb")


LEVELS = (50, 100, 200, 300, 400)
PEDESTALS = (30, -12, 45, 20, -8)
KICKS = (-10, -20, -40, -60, -80)
DELAYS = (105, 110, 118, 124, 133)


def flatness(delays):
    levels = [level * 1e-3 for level in LEVELS]
    level_mean = sum(levels) / len(levels)
    delay_mean = sum(delays) / len(delays)
    slope = (sum((x - level_mean) * (y - delay_mean) for x, y in zip(levels, delays))
             / sum((x - level_mean) ** 2 for x in levels))
    return max(abs(y - delay_mean - slope * (x - level_mean)) for x, y in zip(levels, delays))


class DelayLevelsTest(MeasureCase):
    def test_known_delay_pedestal_and_kick(self):
        figures, log = run(case("delay_levels"))
        for level, pedestal, kick, delay in zip(LEVELS, PEDESTALS, KICKS, DELAYS):
            with self.subTest(level=level):
                # the output edge takes 2 ps to cross half the supply
                self.assertAlmostEqual(figures.get(f"delay_{level}_ns"), delay + 0.001,
                                       delta=0.015, msg=log)
                self.assertAlmostEqual(figures.get(f"pedestal_uv_{level}"), pedestal, delta=0.01)
                self.assertAlmostEqual(figures.get(f"kick_uv_{level}"), kick, delta=0.01)
        self.assertAlmostEqual(figures.get("delay_flat_ns"), flatness(DELAYS), delta=0.01)

    def test_flat_delay_in_the_other_order(self):
        # the bend moved from the top level to the bottom one
        reordered = (133, 124, 118, 110, 105)
        replacements = [(f"delay{level}={old}n", f"delay{level}={new}n")
                        for level, old, new in zip(LEVELS, DELAYS, reordered)]
        figures, log = run(case("delay_levels", replacements))
        self.assertAlmostEqual(figures.get("delay_50_ns"), 133.001, delta=0.015, msg=log)
        self.assertAlmostEqual(figures.get("delay_flat_ns"), flatness(reordered), delta=0.01)

    def test_output_that_never_rises_fails(self):
        deck = case("delay_levels", [("{cross300 + delay300 + 2p} 1.2)",
                                       "{cross300 + delay300 + 2p} 0)")])
        self.assertFails(deck, "delay_flat_ns")

    def test_missing_read_time_fails(self):
        self.assertFails(case("delay_levels", [("set hold_read = 3.19u\n", "")]),
                         "pedestal_uv_50")


class ChargeTest(MeasureCase):
    def test_known_charge(self):
        figures, log = run(case("q_ramp"))
        self.assertAlmostEqual(figures.get("q_ramp_fc"), 0.36, delta=0.001, msg=log)

    def test_charge_of_the_other_sign(self):
        figures, log = run(case("q_ramp", [("charge=0.36f", "charge=-0.21f")]))
        self.assertAlmostEqual(figures.get("q_ramp_fc"), 0.21, delta=0.001, msg=log)

    def test_trip_outside_the_windows_fails(self):
        self.assertFails(case("q_ramp", [("let cross_200 = 3.2u + (200m - 8m)/24.414k",
                                          "let cross_200 = 3.2u + (30m - 8m)/24.414k")]),
                         "q_ramp_fc")

    def test_missing_trip_fails(self):
        self.assertFails(case("q_ramp", [("let cross_200", "let other_200")]), "q_ramp_fc")


class OffsetTest(MeasureCase):
    def test_known_offset(self):
        figures, log = run(case("offset"))
        self.assertAlmostEqual(figures.get("vos_mv"), 1.5, delta=0.001, msg=log)

    def test_negative_offset(self):
        figures, log = run(case("offset", [("offset=1.5m", "offset=-0.7m")]))
        self.assertAlmostEqual(figures.get("vos_mv"), -0.7, delta=0.001, msg=log)

    def test_output_that_never_rises_fails(self):
        self.assertFails(case("offset", [("{edge + 2p} 1.2)", "{edge + 2p} 0)")]), "vos_mv")

    def test_missing_hold_fails(self):
        self.assertFails(case("offset", [("vhold hold 0", "vhold other 0")]), "vos_mv")


class OutputEdgesTest(MeasureCase):
    def test_known_edges(self):
        # 10 to 90 % of a straight edge is 0.8 of it
        figures, log = run(case("output_edges"))
        self.assertAlmostEqual(figures.get("rise_ns"), 0.4, delta=0.001, msg=log)
        self.assertAlmostEqual(figures.get("fall_ns"), 0.2, delta=0.001, msg=log)

    def test_edges_in_the_other_order(self):
        figures, log = run(case("output_edges", [("rise=0.5n fall=0.25n", "rise=0.25n fall=2n")]))
        self.assertAlmostEqual(figures.get("rise_ns"), 0.2, delta=0.001, msg=log)
        self.assertAlmostEqual(figures.get("fall_ns"), 1.6, delta=0.001, msg=log)

    def test_output_that_never_falls_fails(self):
        deck = case("output_edges", [("20.3u 1.2 {20.3u + fall} 0)", "20.3u 1.2)")])
        self.assertFails(deck, "rise_ns")

    def test_missing_threshold_fails(self):
        self.assertFails(case("output_edges", [("let high = 1.08\n", "")]), "rise_ns")


class SupplyCurrentTest(MeasureCase):
    def test_known_currents(self):
        figures, log = run(case("supply_current"))
        wanted = {"i_preamp_ua": 1.25, "i_stage2_idle_ua": 0.4, "i_stage2_ua": 0.9,
                  "i_pd_preamp_na": 30.0, "i_pd_stage2_na": 2.5}
        for name, value in wanted.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(figures.get(name), value, delta=value * 1e-3, msg=log)

    def test_current_into_the_supply_reads_negative(self):
        deck = case("supply_current", [("off=2.5n", "off=-4n")])
        figures, log = run(deck)
        self.assertAlmostEqual(figures.get("i_pd_stage2_na"), -4.0, delta=0.004, msg=log)

    def test_run_short_of_power_down_fails(self):
        self.assertFails(case("supply_current", [("tran 1n 26u", "tran 1n 25.5u")]),
                         "i_pd_stage2_na")

    def test_missing_power_down_time_fails(self):
        self.assertFails(case("supply_current", [("set off_from = 24.9e-6\n", "")]),
                         "i_pd_stage2_na")

    def test_missing_source_fails(self):
        deck = case("supply_current", [("vst2 vst2 0 1.2", "vother vst2 0 1.2")])
        self.assertFails(deck, "i_stage2_ua")


class HoldTrackTest(MeasureCase):
    def test_known_errors(self):
        figures, log = run(case("hold_track"))
        self.assertAlmostEqual(figures.get("track_rise_lsb"), -20e-6 / LSB, delta=1e-4, msg=log)
        self.assertAlmostEqual(figures.get("track_fall_lsb"), 8e-6 / LSB, delta=1e-4)
        self.assertAlmostEqual(figures.get("track_err_lsb"), 20e-6 / LSB, delta=1e-4)

    def test_larger_error_on_the_step_down(self):
        deck = case("hold_track", [("rise_err=-20u fall_err=8u", "rise_err=5u fall_err=-30u")])
        figures, log = run(deck)
        self.assertAlmostEqual(figures.get("track_rise_lsb"), 5e-6 / LSB, delta=1e-4, msg=log)
        self.assertAlmostEqual(figures.get("track_fall_lsb"), -30e-6 / LSB, delta=1e-4)
        self.assertAlmostEqual(figures.get("track_err_lsb"), 30e-6 / LSB, delta=1e-4)

    def test_missing_fourth_hold_fails(self):
        self.assertFails(case("hold_track", [(" 9u 1.2 9.0005u 0)", ")")]), "track_err_lsb",
                         r"hold_track: an smp fall")

    def test_missing_read_delay_fails(self):
        self.assertFails(case("hold_track", [("set read_after = 100n\n", "")]), "track_err_lsb")

    def test_missing_hold_node_fails(self):
        deck = case("hold_track", [("vhold vhold 0", "vhold other 0"), ("rhold vhold 0", "rhold other 0")])
        self.assertFails(deck, "track_err_lsb")


class DeckTest(unittest.TestCase):
    def test_decks_include_their_scripts_after_the_simulation(self):
        for deck, scripts in (("ramp", ["ramp_step", "ramp_step", "ramp_fit"]),
                              ("delay", ["delay_levels", "q_ramp", "output_edges", "supply_current"]), ("offset", ["offset"]),
                              ("hold", ["hold_track"]), ("ramp_memory", ["ramp_memory"])):
            lines = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
            tail = lines[lines.index(".endc") + 1:]
            wanted = [f".include benches/measure/{name}.ngspice" for name in scripts]
            # between two uses of one script a control block may only set its variables
            between = [line for line in tail[:-1] if not line.startswith(".include")]
            with self.subTest(deck=deck):
                self.assertEqual([line for line in tail if line.startswith(".include")], wanted)
                self.assertEqual(tail[-1], ".end")
                self.assertTrue(all(line in (".control", ".endc") or line.startswith("set ")
                                    for line in between), between)
                for name in scripts:
                    self.assertTrue((ROOT / "benches" / "measure" / f"{name}.ngspice").exists())


if __name__ == "__main__":
    unittest.main()
