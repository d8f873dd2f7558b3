"""Tests of the restore path search and the restore-slew sweep table"""

import contextlib
import io
import math
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import netlist, restore  # noqa: E402
from midlife.restore import RestoreError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "restore"
SCHEMATIC = (ROOT / "spice" / "sensor_column.spice").read_text()


def case(name):
    return (CASES / name).read_text()


class FindPath(unittest.TestCase):

    def test_project_column(self):
        print("the project's sensor column, expect xres from hdr_x to vdd_s, 4 um long, and xhdr")
        resistor, headers = restore.find_restore_path(SCHEMATIC)
        self.assertEqual((resistor[0], resistor[1][:2]), ("xres", ["hdr_x", "vdd_s"]))
        self.assertEqual(netlist.spice_number(resistor[2]["l"]), 4e-6)
        self.assertEqual([path for path, _, _ in headers], ["xhdr"])

    def test_extracted_names_and_reversed_nodes(self):
        print("a flat column with renumbered devices, split header and a decoy rppd, expect xm67")
        resistor, headers = restore.find_restore_path(case("flat.spice"))
        self.assertEqual((resistor[0], resistor[1][:2]), ("xm67", ["vdd_s", "hdr_x"]))
        self.assertEqual(sorted(path for path, _, _ in headers), ["xm63", "xm64"])

    def test_bad_columns_fail(self):
        print("two resistors, no header, a nested resistor and no length must each fail")
        with self.assertRaisesRegex(RestoreError, "found 2"):
            restore.find_restore_path(case("two_resistors.spice"))
        with self.assertRaisesRegex(RestoreError, "no PMOS gated by hdr_n"):
            restore.find_restore_path(case("no_header.spice"))
        with self.assertRaisesRegex(RestoreError, "not placed directly"):
            restore.find_restore_path(case("nested.spice"))
        with self.assertRaisesRegex(RestoreError, "no length"):
            restore.find_restore_path(case("no_length.spice"))
        with self.assertRaises(netlist.NetlistError):
            restore.find_restore_path(case("flat.spice"), top="nocolumn")


class ScalePath(unittest.TestCase):

    def test_half_and_twice(self):
        print("path x0.5 and x2, expect the resistor 2 and 8 um, the header 4 and 1 um, nothing else changed")
        for factor, length, width in ((0.5, 2e-6, 4e-6), (2, 8e-6, 1e-6)):
            text, new_length, new_width = restore.scale_path(SCHEMATIC, factor)
            self.assertAlmostEqual(new_length, length, delta=1e-12)
            self.assertAlmostEqual(new_width, width, delta=1e-12)
            resistor, headers = restore.find_restore_path(text)
            self.assertAlmostEqual(netlist.spice_number(resistor[2]["l"]), length, delta=1e-12)
            self.assertEqual(resistor[2]["w"], "0.5u")
            self.assertAlmostEqual(netlist.spice_number(headers[0][2]["w"]), width, delta=1e-12)
            self.assertEqual((headers[0][2]["l"], headers[0][2]["ng"]), ("0.13u", "2"))
            changed = [line for line in text.splitlines() if line not in SCHEMATIC.splitlines()]
            self.assertEqual(len(changed), 2)
            self.assertEqual(len(netlist.find_p1(text)), 16)

    def test_continuation_line_and_split_header(self):
        print("length on a continuation line, header in two devices, path x3: expect 12 um and 1 um")
        text, length, width = restore.scale_path(case("flat.spice"), 3)
        self.assertAlmostEqual(length, 12e-6, delta=1e-12)
        self.assertAlmostEqual(width, 1e-6, delta=1e-12)
        resistor, headers = restore.find_restore_path(text)
        self.assertAlmostEqual(netlist.spice_number(resistor[2]["l"]), 12e-6, delta=1e-12)
        self.assertEqual(resistor[2]["b"], "0")
        widths = sorted(netlist.spice_number(p["w"]) for _, _, p in headers)
        self.assertAlmostEqual(widths[0], 0.5e-6 / 3, delta=1e-12)
        self.assertAlmostEqual(widths[1], 2.5e-6 / 3, delta=1e-12)
        self.assertIn("xm66 bl x0_q vss rppd w=0.5u l=4u", text)
        self.assertIn("xm68 vdd vdd_s vdd vdd sg13_lv_pmos w=5u l=3u ng=2", text)

    def test_bad_factor_fails(self):
        print("factors 0, -1, nan and text must fail")
        for factor in (0, -1, math.nan, "2"):
            with self.assertRaises(RestoreError):
                restore.scale_path(SCHEMATIC, factor)


class NextScale(unittest.TestCase):

    def test_linear_time(self):
        print("t = 0.3 + 0.7 s ns, target 0.5 ns, expect s = 0.2857 in either order")
        time = lambda s: (0.3 + 0.7 * s) * 1e-9
        target = 0.5e-9
        points = [(1.0, time(1.0)), (0.5, time(0.5))]
        self.assertAlmostEqual(restore.next_scale(points, target), 0.2 / 0.7, places=9)
        self.assertAlmostEqual(restore.next_scale(points[::-1], target), 0.2 / 0.7, places=9)

    def test_twice(self):
        print("same line, target 2 ns, expect s = 2.4286")
        time = lambda s: (0.3 + 0.7 * s) * 1e-9
        points = [(1.0, time(1.0)), (2.0, time(2.0))]
        self.assertAlmostEqual(restore.next_scale(points, 2e-9), 1.7 / 0.7, places=9)

    def test_bad_points_fail(self):
        print("a falling time, no slope, too few points and an unreachable target must fail")
        with self.assertRaisesRegex(RestoreError, "does not grow"):
            restore.next_scale([(1.0, 1e-9), (2.0, 0.5e-9)], 2e-9)
        with self.assertRaisesRegex(RestoreError, "no slope"):
            restore.next_scale([(1.0, 1e-9), (1.0, 1e-9)], 2e-9)
        with self.assertRaises(RestoreError):
            restore.next_scale([(1.0, 1e-9)], 2e-9)
        with self.assertRaisesRegex(RestoreError, "below zero"):
            restore.next_scale([(1.0, 1e-9), (0.5, 0.8e-9)], 0.3e-9)
        with self.assertRaises(RestoreError):
            restore.next_scale([(1.0, math.nan), (0.5, 0.8e-9)], 0.5e-9)


class Sweep(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp()) / "sweep"
        shutil.copytree(CASES / "sweep", self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder.parent)

    def run_table(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return restore.main([str(self.folder)])

    def test_table(self):
        print("known sweep, expect restore ratios 0.502 and 1.998 and trip changes -8 and +12 mV")
        self.assertEqual(self.run_table(), 0)
        table = (self.folder / "table.md").read_text()
        self.assertIn("| ss_cold | x0.5 | x0.310 | 0.590 | 0.502 | 40.5 | -8.0 | 7.200 | schematic |", table)
        self.assertIn("| ss_cold | x2 | x2.550 | 2.350 | 1.998 | 60.5 | +12.0 | 7.000 | schematic |", table)
        self.assertIn("| ff_hot | x1 | x1.000 | 0.853 | 1.000 | 61.5 | +0.0 | 2.220 | schematic |", table)
        self.assertIn("| ff_hot | x2 | x2.600 | 1.700 | 1.993 | 70.5 | +9.0 | 2.100 | extracted: sensor_column; "
                      "schematic: precharge, timing |", table)
        self.assertIn("Commit abc1234.", table)

    def test_run_without_netlists_fails(self):
        print("a run folder without netlists must fail")
        shutil.rmtree(self.folder / "ss_cold" / "x1" / "netlists")
        self.assertEqual(self.run_table(), 1)

    def test_missing_or_failed_run_fails(self):
        print("a missing run, a failed run and a missing figure must each fail")
        (self.folder / "ff_hot" / "x0.5.log").unlink()
        self.assertEqual(self.run_table(), 1)
        (self.folder / "ff_hot" / "x0.5.log").write_text(
            "restore_sweep ff_hot restore_factor=0.5: the command of bench restore_sweep exited with 1\n"
            "exit status 1\n")
        self.assertEqual(self.run_table(), 1)
        (self.folder / "ff_hot" / "x0.5.log").write_text(
            "restore_sweep ff_hot restore_factor=0.5: trip_shift_mv=52.5, reset_residual_mv=2.3, "
            "length_scale=0.28\nexit status 0\n")
        self.assertEqual(self.run_table(), 1)
        self.assertFalse((self.folder / "table.md").exists())


if __name__ == "__main__":
    unittest.main()
