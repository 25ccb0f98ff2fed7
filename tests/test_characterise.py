import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402


def block_figures(delays_ns, pedestal_uv=0.0, kicks_uv=None, vos_mv=0.0):
    kicks_uv = kicks_uv or [0.0] * 5
    ramp = {"ramp_v0_mv": 8.0, "ramp_slope_mv_us": 24.414, "ramp_k": 0.0, "ramp_step_uv": 5.0}
    delay = {}
    for level, value, kick in zip(characterise.LEVELS_MV, delays_ns, kicks_uv):
        delay[f"delay_{level}_ns"] = value
        delay[f"pedestal_uv_{level}"] = pedestal_uv
        delay[f"kick_uv_{level}"] = kick
    return ramp, delay, {"vos_mv": vos_mv}, {"vn_mv": 0.1}


class FiguresTest(unittest.TestCase):
    def test_reads_figures_and_skips_prose(self):
        text = "\n".join([
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "ramp_slope_mv_us = 2.4414e+01",
            "vos_mv                =  -1.5e-01",
            "vos_mv = 0.25",
            "note: nothing = here",
        ])
        figures = characterise.figures_of(text)
        self.assertEqual(figures, {"ramp_slope_mv_us": 24.414, "vos_mv": 0.25})

    def test_error_or_failed_measure_voids_a_run(self):
        characterise.check_log("Warning: spice3 gmin stepping failed\nvos_mv = 1.0", "bench")
        for line in ("Error: measure  tq  when(WHEN) : out of interval",
                     " meas tran tq when v(y)=0.6 rise=2 failed!"):
            with self.assertRaises(CharacterisationError):
                characterise.check_log(f"vos_mv = 1.0\n{line}", "bench")

    def test_missing_figure_fails(self):
        with self.assertRaises(CharacterisationError):
            characterise.require({"a": 1.0}, ["a", "b"], "bench")


class FitTest(unittest.TestCase):
    def test_quadratic_known_answer(self):
        points = [(x, 3.0 - 2.0 * x + 0.5 * x * x) for x in (0.05, 0.1, 0.2, 0.3, 0.4)]
        for found, wanted in zip(characterise.polynomial_fit(points, 2), (3.0, -2.0, 0.5)):
            self.assertAlmostEqual(found, wanted, places=9)

    def test_too_few_points_fail(self):
        with self.assertRaises(CharacterisationError):
            characterise.polynomial_fit([(0.1, 1.0), (0.2, 2.0)], 2)


class ParametersTest(unittest.TestCase):
    def test_offset_leaves_the_delay(self):
        # 1 mV of offset is 40.96 ns of the nominal ramp
        parameters = characterise.model_parameters(*block_figures([60.0] * 5, vos_mv=1.0))
        self.assertAlmostEqual(parameters["td_0"], 60e-9 - 40.96e-9, delta=1e-12)
        self.assertAlmostEqual(parameters["td_1"], 0.0, delta=1e-12)
        self.assertAlmostEqual(parameters["vos"], 1e-3)
        self.assertAlmostEqual(parameters["slope"], 24.414e3)

    def test_shift_is_pedestal_plus_kick_with_sign(self):
        kicks = [-10.0, -20.0, -40.0, -60.0, -80.0]
        parameters = characterise.model_parameters(
            *block_figures([60.0] * 5, pedestal_uv=30.0, kicks_uv=kicks))
        shift = [parameters[f"shift_{i}"] for i in range(3)]
        self.assertAlmostEqual(shift[0], 30e-6, delta=1e-9)
        self.assertAlmostEqual(shift[1], -200e-6, delta=1e-8)

    def test_delay_against_level(self):
        parameters = characterise.model_parameters(*block_figures([50.0, 55.0, 65.0, 75.0, 85.0]))
        self.assertAlmostEqual(parameters["td_1"], 100e-9, delta=1e-12)


class DeckTest(unittest.TestCase):
    def test_compose_places_header_and_paths(self):
        os.environ.setdefault("PDK_ROOT", "/nowhere")
        bench = "title line\n.include cells/rs_channel.spice\n.model c d_cosim sim_args=[\"$ROOT/x\"]\n"
        deck = characterise.compose(bench, "* tt\n.temp 27\n", "/run/cells.spice", "title")
        lines = deck.splitlines()
        self.assertEqual(lines[0], "* title")
        self.assertIn(".temp 27", lines)
        self.assertIn(".include /run/cells.spice", lines)
        self.assertIn(f".include {characterise.ROOT / 'cells/rs_channel.spice'}", lines)
        self.assertIn(str(characterise.ROOT / "x"), deck)
        self.assertNotIn("title line", deck)


class SweepTest(unittest.TestCase):
    def test_code_for_takes_the_step_at_or_below(self):
        pairs = [(0.010, 5), (0.011, 6), (0.012, 8)]
        self.assertEqual(characterise.code_for(pairs, 0.0115), 6)
        self.assertEqual(characterise.code_for(pairs, 0.012), 8)
        with self.assertRaises(CharacterisationError):
            characterise.code_for(pairs, 0.005)

    def test_leading_overflow_is_dropped(self):
        lines = ["0.001 1024", "0.002 0", "0.003 1", "end 3"]
        self.assertEqual(characterise.sweep_pairs(lines), [(0.002, 0), (0.003, 1)])
        with self.assertRaises(CharacterisationError):
            characterise.sweep_pairs(["0.001 1024", "0.002 1024", "end 2"])


if __name__ == "__main__":
    unittest.main()
