"""Characterisation runner"""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_char", ROOT / "benches" / "char" / "run_char.py")
run_char = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_char)
CASES = ROOT / "tests" / "cases"


class Corners(unittest.TestCase):
    def test_known_corner(self):
        corner = run_char.load_corner("ss_cold")
        self.assertEqual((corner["process"], corner["vdd"], corner["temp"]), ("ss", 1.08, -40))

    def test_unknown_corner_or_file_raises(self):
        with self.assertRaises(run_char.CharError):
            run_char.load_corner("nocorner")
        with self.assertRaises(run_char.CharError):
            run_char.load_corner("tt", CASES / "missing.toml")


class IncludedCorners(unittest.TestCase):
    def test_crossing_corner(self):
        print("crossing corner of studies/crossings.toml, expect ss, 1.32 V, -40 C, wcs passives")
        corner = run_char.load_corner("ss_cold_high", ROOT / "studies" / "crossings.toml")
        self.assertEqual((corner["process"], corner["vdd"], corner["temp"]), ("ss", 1.32, -40))
        self.assertEqual((corner["res"], corner["cap"]), ("wcs", "wcs"))

    def test_locked_corner_through_two_includes(self):
        print("ff_hot through the project's configuration and the limits, expect ff, 1.32 V, 105 C")
        corner = run_char.load_corner("ff_hot", "studies/crossings.toml")
        self.assertEqual((corner["process"], corner["vdd"], corner["temp"]), ("ff", 1.32, 105))

    def test_loop_or_garbled_file_raises(self):
        print("a file that includes itself, and one that is not TOML, must fail")
        with self.assertRaisesRegex(run_char.CharError, "includes itself"):
            run_char.load_corner("tt", ROOT / "tests" / "cases" / "crossings" / "loop.toml")
        with self.assertRaisesRegex(run_char.CharError, "not TOML"):
            run_char.load_corner("tt", ROOT / "tests" / "cases" / "crossings" / "garbled.toml")


class Compose(unittest.TestCase):
    def test_header_follows_title(self):
        corner = run_char.load_corner("ss_cold")
        text = run_char.compose("* title\nr1 a 0 1k\n.end\n", corner, "/pdk", [])
        lines = text.splitlines()
        self.assertEqual(lines[0], "* title")
        self.assertIn(".lib cornerMOSlv.lib mos_ss", lines)
        self.assertIn(".lib cornerRES.lib res_wcs", lines)
        self.assertIn(".param vdd=1.08", lines)
        self.assertIn(".temp -40", lines)
        self.assertLess(lines.index(".temp -40"), lines.index("r1 a 0 1k"))

    def test_deck_with_own_models_or_cells_raises(self):
        corner = run_char.load_corner("tt")
        leaf = ROOT / "spice" / "row_decoder.spice"
        with self.assertRaises(run_char.CharError):
            run_char.compose("* t\n.lib cornerMOSlv.lib mos_tt\n", corner, "/pdk", [leaf])
        with self.assertRaises(run_char.CharError):
            run_char.compose("* t\n.include spice/row_decoder.spice\n", corner, "/pdk", [leaf])
        with self.assertRaises(run_char.CharError):
            run_char.compose("", corner, "/pdk", [leaf])


class Log(unittest.TestCase):
    def test_figures_parsed(self):
        log = "t_a = 1.5e-10 targ= 2e-9 trig= 1e-9\nslew_ns = 0.25\nnote = abc\n"
        self.assertEqual(run_char.figures(log), [("t_a", 1.5e-10), ("slew_ns", 0.25)])

    def test_trouble_raises(self):
        with self.assertRaises(run_char.CharError):
            run_char.check_log("x = 1\n", 1)
        with self.assertRaises(run_char.CharError):
            run_char.check_log("Error: measure  t_never  :  failed!\nx = 1\n", 0)
        with self.assertRaises(run_char.CharError):
            run_char.check_log("nothing printed\n", 0)


class EndToEnd(unittest.TestCase):
    def test_known_delays(self):
        found = dict(run_char.run("ss_cold", CASES / "char_known.sp"))
        self.assertAlmostEqual(found["t_early"], 0.25e-9, delta=2e-12)
        self.assertAlmostEqual(found["t_late"], 0.40e-9, delta=2e-12)
        self.assertAlmostEqual(found["worst_ab_ns"], 0.40, delta=0.002)
        self.assertAlmostEqual(found["worst_ba_ns"], 0.40, delta=0.002)
        self.assertAlmostEqual(found["supply"], 1.08, places=6)

    def test_failed_measure_raises(self):
        with self.assertRaises(run_char.CharError):
            run_char.run("tt", CASES / "char_failed_measure.sp")

    def test_missing_deck_raises(self):
        with self.assertRaises(run_char.CharError):
            run_char.run("tt", CASES / "missing.sp")


if __name__ == "__main__":
    unittest.main()
