import os
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402


def block_figures(delays_ns, pedestal_uv=0.0, kicks_uv=None, vos_mv=0.0, slope_mv_us=24.414):
    kicks_uv = kicks_uv or [0.0] * 5
    ramp = {"ramp_v0_mv": 8.0, "ramp_slope_mv_us": slope_mv_us, "ramp_k": 0.0,
            "ramp_step_uv": 5.0, "ramp_own_step_uv": 0.0}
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
    def test_known_parameters(self):
        ramp = {"ramp_v0_mv": 13.8, "ramp_slope_mv_us": 27.56, "ramp_k": -6.7e5,
                "ramp_step_uv": -7.2, "ramp_own_step_uv": 0.3}
        _, delay, _, _ = block_figures([60.0] * 5)
        parameters = characterise.model_parameters(ramp, delay, {"vos_mv": -0.35}, {"vn_mv": 0.083})
        wanted = {"v0": 13.8e-3, "slope": 27.56e3, "curvature": -6.7e5, "step_v": -7.2e-6,
                  "vos": -0.35e-3, "noise_v": 0.083e-3, "clock_period": 16e-9, "noise": 0}
        for name, value in wanted.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(parameters[name], value, delta=abs(value) * 1e-9)

    def test_load_step_is_the_larger_in_either_order(self):
        self.assertEqual(characterise.load_step(-7.2, 56.0), 56.0)
        self.assertEqual(characterise.load_step(56.0, -7.2), 56.0)
        self.assertEqual(characterise.load_step(-7.6, -7.64), -7.64)
        self.assertEqual(characterise.load_step(-7.64, -7.6), -7.64)

    def test_offset_leaves_the_delay_at_the_model_slope(self):
        # 1 mV of offset is 40 ns of a 25 mV/us ramp
        parameters = characterise.model_parameters(
            *block_figures([60.0] * 5, vos_mv=1.0, slope_mv_us=25.0))
        self.assertAlmostEqual(parameters["td_0"], 60e-9 - 40e-9, delta=1e-12)
        self.assertAlmostEqual(parameters["td_1"], 0.0, delta=1e-12)
        self.assertAlmostEqual(parameters["vos"], 1e-3)
        self.assertAlmostEqual(parameters["slope"], 25e3)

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
    def test_parameter_is_set(self):
        deck = "title\n.param trim_code=8\nv1 a 0 {trim_code}\n"
        self.assertEqual(characterise.set_parameter(deck, "trim_code", 13),
                         "title\n.param trim_code=13\nv1 a 0 {trim_code}\n")
        self.assertIn(".param slope_mv_us=24.7123",
                      characterise.set_parameter(".param slope_mv_us = 24.414\n", "slope_mv_us",
                                                 24.7123))

    def test_missing_or_repeated_parameter_fails(self):
        for deck in ("title\nv1 a 0 1\n", "title\n.param trim_codes=8\n",
                     "title\n.param trim_code=8 other=1\n",
                     "title\n.param trim_code=8\n.param trim_code=9\n"):
            with self.subTest(deck=deck):
                with self.assertRaises(CharacterisationError):
                    characterise.set_parameter(deck, "trim_code", 13)

    def test_decks_hold_the_parameters_that_the_model_sets(self):
        for bench, name in (("ramp", "trim_code"), ("delay", "slope_mv_us")):
            text = (characterise.ROOT / "benches" / f"{bench}.sp").read_text()
            self.assertIn(f".param {name}=3.5\n", characterise.set_parameter(text, name, 3.5))

    def test_trim_code_is_a_whole_code(self):
        self.assertEqual(characterise.trim_code_of(15.0), 15)
        self.assertEqual(characterise.trim_code_of(0.0), 0)
        for value in (8.5, -1.0, 16.0):
            with self.assertRaises(CharacterisationError):
                characterise.trim_code_of(value)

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

    def test_compose_resolves_the_measurement_scripts(self):
        os.environ.setdefault("PDK_ROOT", "/nowhere")
        for bench in ("ramp", "delay", "offset"):
            text = (characterise.ROOT / "benches" / f"{bench}.sp").read_text()
            deck = characterise.compose(text, "* tt\n", "/run/cells.spice", bench)
            scripts = [line.split()[1] for line in deck.splitlines()
                       if line.startswith(".include") and line.endswith(".ngspice")]
            with self.subTest(bench=bench):
                self.assertTrue(scripts)
                for path in scripts:
                    self.assertTrue(Path(path).is_absolute(), path)
                    self.assertTrue(Path(path).is_file(), path)


class SweepTest(unittest.TestCase):
    def test_code_for_takes_the_step_at_or_below(self):
        pairs = [(0.010, 5), (0.011, 6), (0.012, 8)]
        self.assertEqual(characterise.code_for(pairs, 0.0115), 6)
        self.assertEqual(characterise.code_for(pairs, 0.012), 8)
        with self.assertRaises(CharacterisationError):
            characterise.code_for(pairs, 0.005)

    def test_code_error_is_the_larger_in_either_order(self):
        self.assertEqual(characterise.code_error([100, 150], [101, 147]), 3)
        self.assertEqual(characterise.code_error([100, 150], [97, 151]), 3)
        self.assertEqual(characterise.code_error([150, 100], [147, 101]), 3)
        self.assertEqual(characterise.code_error([97, 151], [100, 150]), 3)
        with self.assertRaises(CharacterisationError):
            characterise.code_error([100], [100, 150])
        with self.assertRaises(CharacterisationError):
            characterise.code_error([], [])

    def test_leading_overflow_is_dropped(self):
        lines = ["0.001 1024", "0.002 0", "0.003 1", "end 3"]
        self.assertEqual(characterise.sweep_pairs(lines), [(0.002, 0), (0.003, 1)])
        with self.assertRaises(CharacterisationError):
            characterise.sweep_pairs(["0.001 1024", "0.002 1024", "end 2"])


LSB_V = 400e-3 / 1024
STEP = LSB_V / 16


def ideal_sweep(v0, top):
    """Pairs of an ideal transfer from v0, one LSB a code, that overflows above top."""
    pairs = []
    for step in range(int(0.5 / STEP)):
        volts = step * STEP
        if volts < v0:
            continue
        pairs.append((volts, 1024 if volts > top else int((volts - v0) / LSB_V)))
        if volts > top:
            break
    return pairs


class CoverageTest(unittest.TestCase):
    def test_known_codes_and_top(self):
        result = characterise.coverage(ideal_sweep(10e-3, 0.41), "spread")
        self.assertAlmostEqual(result.top_v, 0.41, delta=STEP)
        self.assertEqual(result.code_top, int((0.406 - 10e-3) / LSB_V))
        self.assertEqual(result.code_bottom, int((0.044 - 10e-3) / LSB_V))

    def test_overflow_below_the_range_gives_no_top_code(self):
        short = characterise.coverage(ideal_sweep(10e-3, 0.4055), "all_400")
        self.assertAlmostEqual(short.top_v, 0.4055, delta=STEP)
        self.assertIsNone(short.code_top)
        self.assertEqual(characterise.coverage(ideal_sweep(10e-3, 0.4061), "all_400").code_top,
                         int((0.406 - 10e-3) / LSB_V))

    def test_start_above_the_bottom_fails(self):
        with self.assertRaises(CharacterisationError):
            characterise.coverage(ideal_sweep(45e-3, 0.41), "all_50")

    def test_sweep_with_no_overflow_fails(self):
        pairs = ideal_sweep(10e-3, 0.41)[:-1]
        with self.assertRaises(CharacterisationError):
            characterise.coverage(pairs, "spread")

    def test_overflow_inside_the_range_sets_the_top(self):
        pairs = ideal_sweep(10e-3, 0.41)
        pairs[5000] = (pairs[5000][0], 1024)
        result = characterise.coverage(pairs, "spread")
        self.assertEqual(result.top_v, pairs[4999][0])
        self.assertIsNone(result.code_top)

    def test_worst_in_either_order(self):
        low = characterise.Coverage(top_v=0.407, code_top=1020, code_bottom=80)
        high = characterise.Coverage(top_v=0.420, code_top=1001, code_bottom=95)
        for pair in ((low, high), (high, low)):
            result = characterise.worst_coverage(list(pair))
            self.assertEqual(result.top_v, 0.407)
            self.assertEqual(result.code_top, 1020)
            self.assertEqual(result.code_bottom, 80)
        mixed = characterise.Coverage(top_v=0.430, code_top=1010, code_bottom=70)
        for pair in ((high, mixed), (mixed, high)):
            result = characterise.worst_coverage(list(pair))
            self.assertEqual((result.top_v, result.code_top, result.code_bottom), (0.420, 1010, 70))
        short = characterise.Coverage(top_v=0.401, code_top=None, code_bottom=90)
        for pair in ((low, short), (short, low)):
            result = characterise.worst_coverage(list(pair))
            self.assertEqual((result.top_v, result.code_top, result.code_bottom), (0.401, None, 80))
        with self.assertRaises(CharacterisationError):
            characterise.worst_coverage([])


class FakeCorner:
    def __init__(self, folder):
        self.folder = Path(folder)


def ideal_parameters(v0=20e-3, step_v=0.0):
    parameters = characterise.model_parameters(*block_figures([0.0] * 5))
    parameters.update(v0=v0, step_v=step_v, vos=0.0)
    return parameters


class CodeMapTest(unittest.TestCase):
    def test_slope_is_replaced_and_curvature_kept_in_lsb(self):
        parameters = ideal_parameters()
        parameters["curvature"] = -4e5
        changed = characterise.with_slope(parameters, parameters["slope"] * 1.1)
        self.assertAlmostEqual(changed["slope"], parameters["slope"] * 1.1)
        self.assertAlmostEqual(changed["curvature"], -4e5 * 1.21)
        self.assertEqual(parameters["curvature"], -4e5)

    def test_known_codes_at_the_slow_and_fast_slopes(self):
        # 406 mV at a ramp 1.25 % slow from 20 mV, 44 mV at one 1.25 % fast
        with tempfile.TemporaryDirectory() as folder:
            codes = characterise.code_map(FakeCorner(folder), ideal_parameters())
        self.assertEqual(codes.code_top, int(0.386 / LSB_V / 0.9875))
        self.assertEqual(codes.code_bottom, int(0.024 / LSB_V / 1.0125))
        self.assertEqual(codes.above_start, codes.code_bottom)

    def test_top_overflow_gives_no_code(self):
        with tempfile.TemporaryDirectory() as folder:
            codes = characterise.code_map(FakeCorner(folder), ideal_parameters(v0=8e-3))
        self.assertIsNone(codes.code_top)

    def test_worst_pattern_in_either_order(self):
        # fifteen loads below 44 mV step the ramp up by 1.5 mV and lower both codes
        patterns = {"low": [30e-3] * 15, "high": [450e-3] * 15}
        found = []
        for order in (("low", "high"), ("high", "low")):
            with unittest.mock.patch.dict(characterise.LOAD_PATTERNS,
                                          {name: patterns[name] for name in order}, clear=True):
                with tempfile.TemporaryDirectory() as folder:
                    found.append(characterise.code_map(FakeCorner(folder),
                                                       ideal_parameters(step_v=100e-6)))
        for codes in found:
            self.assertEqual(codes.code_top, int(0.386 / LSB_V / 0.9875))
            self.assertEqual(codes.code_bottom, int(0.0225 / LSB_V / 1.0125))


if __name__ == "__main__":
    unittest.main()
