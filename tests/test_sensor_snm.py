"""Sensor read SNM bench"""

import importlib.util
import tempfile
import types
import unittest
from pathlib import Path

from midlife import netlist, snm, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sensor_snm"
SPEC = importlib.util.spec_from_file_location("sensor_snm", ROOT / "benches" / "sensor_snm.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FF_HOT_VDD = 1.32


def records(case):
    output = (CASES / case).read_text()
    return (spice.records(output, "DRAWN", 1), spice.records(output, "DELVTO", 2),
            spice.records(output, "SWEEP", 7))


class Lobes(unittest.TestCase):

    def check(self, case, expected, worst):
        values, found = bench.read_snm(CASES / case)
        self.assertEqual(set(values), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=6, msg=name)
        if worst is not None:
            self.assertEqual(found, worst)

    def test_gain4(self):
        print("symmetric inverters of gain 4 at both shifts, expect 450 mV in every lobe")
        self.check("gain4", {"read_snm_q1_0mv_mv": 450, "read_snm_q0_0mv_mv": 450,
                             "read_snm_q1_75mv_mv": 450, "read_snm_q0_75mv_mv": 450},
                   None)

    def test_worst_at_75mv_q0(self):
        print("q0 lobe at 75 mV is the worst, 450 mV")
        self.check("worst_q0_75mv", {"read_snm_q1_0mv_mv": 600, "read_snm_q0_0mv_mv": 600,
                                     "read_snm_q1_75mv_mv": 650, "read_snm_q0_75mv_mv": 450},
                   "read_snm_q0_75mv_mv")

    def test_worst_at_0mv_q1(self):
        print("q1 lobe at 0 mV is the worst, 500 mV")
        self.check("worst_q1_0mv", {"read_snm_q1_0mv_mv": 500, "read_snm_q0_0mv_mv": 600,
                                    "read_snm_q1_75mv_mv": 600, "read_snm_q0_75mv_mv": 600},
                   "read_snm_q1_0mv_mv")

    def test_garbled_curve(self):
        print("a curve with nan must fail")
        with self.assertRaises(snm.CurveError):
            bench.read_snm(CASES / "garbled")

    def test_missing_curve(self):
        print("a missing curve must fail")
        with self.assertRaises(snm.CurveError):
            bench.read_snm(CASES / "missing")

    def test_empty_folder(self):
        print("a folder without curves must fail")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(snm.CurveError):
                bench.read_snm(folder)


class Shifts(unittest.TestCase):

    def test_ff_hot_log(self):
        print("ff_hot log: drawn 0, read-backs 0 and 75 mV")
        drawn, applied, _ = records("ff_hot.log")
        self.assertEqual(bench.check_shifts(drawn, applied), 0.0)

    def test_drawn_mismatch_value(self):
        print("a drawn value of 3.43 mV carries into both read-backs")
        self.assertAlmostEqual(bench.check_shifts([[0.00343]], [[0, 0.00343], [75, 0.07843]]), 0.00343)
        self.assertAlmostEqual(bench.check_shifts([[0.00343]], [[75, 0.07843], [0, 0.00343]]), 0.00343)

    def test_shift_over_drawn_value(self):
        print("75 mV written over the drawn value instead of added must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.check_shifts([[0.00343]], [[0, 0.00343], [75, 0.075]])

    def test_wrong_sign(self):
        print("a shift of -75 mV must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.check_shifts(*records("wrong_sign.log")[:2])

    def test_alter_ignored(self):
        print("a read-back unchanged by alter must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.check_shifts(*records("alter_ignored.log")[:2])

    def test_missing_read_back(self):
        print("a missing read-back or drawn value must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.check_shifts([[0.0]], [[0, 0.0]])
        with self.assertRaises(bench.ReadSnmError):
            bench.check_shifts([], [[0, 0.0], [75, 0.075]])

    def test_nan_drawn(self):
        print("a drawn value of nan must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.check_shifts([[float("nan")]], [[0, 0.0], [75, 0.075]])


class Sweeps(unittest.TestCase):

    def test_ff_hot_log(self):
        print("ff_hot log: VDD_S down to 1.26532 V, bitlines to 1.30981 V")
        sag, droop = bench.sweep_figures(records("ff_hot.log")[2], FF_HOT_VDD)
        self.assertAlmostEqual(sag, 54.68, delta=0.01)
        self.assertAlmostEqual(droop, 10.19, delta=0.01)

    def test_worst_in_both_orders(self):
        print("the lowest VDD_S and bitline are found in the first and in the last sweep")
        rows = [[0, 0, 1.10, 1.19, 1.18, 1.1, 0.0], [0, 1, 1.15, 1.19, 1.19, 1.1, 0.0],
                [75, 0, 1.15, 1.19, 1.19, 1.1, 0.0], [75, 1, 1.15, 1.19, 1.19, 1.1, 0.0]]
        for order in (rows, rows[::-1]):
            sag, droop = bench.sweep_figures(order, 1.2)
            self.assertAlmostEqual(sag, 100.0, delta=1e-6)
            self.assertAlmostEqual(droop, 20.0, delta=1e-6)
        rows[0][2:5] = [1.15, 1.19, 1.19]
        rows[3][2:5] = [1.05, 1.17, 1.19]
        for order in (rows, rows[::-1]):
            sag, droop = bench.sweep_figures(order, 1.2)
            self.assertAlmostEqual(sag, 150.0, delta=1e-6)
            self.assertAlmostEqual(droop, 30.0, delta=1e-6)

    def test_held_cell_flipped(self):
        print("a held cell that lost its state must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.sweep_figures(records("held_flipped.log")[2], FF_HOT_VDD)

    def test_sweep_missing(self):
        print("a missing sweep record must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.sweep_figures(records("sweep_missing.log")[2], FF_HOT_VDD)

    def test_sweep_nan(self):
        print("a sweep record with nan must fail")
        with self.assertRaises(bench.ReadSnmError):
            bench.sweep_figures(records("sweep_nan.log")[2], FF_HOT_VDD)


class Deck(unittest.TestCase):

    def setUp(self):
        text = (ROOT / "spice" / "sensor_column.spice").read_text()
        self.cells = netlist.find_p1(text)
        run = types.SimpleNamespace(header=Path("/header.spice"), netlist=Path("/cells.spice"), vdd=1.08)
        self.deck = bench.circuit(run, self.cells)
        self.lines = self.deck.splitlines()

    def test_forward_forces_qb(self):
        print("the forward curve forces qb and writes q, the backward curve the reverse")
        first = self.lines.index("alter rqb 1e-3")
        self.assertEqual(self.lines[first - 1], "alter rq 1e12")
        self.assertEqual(self.lines[first + 2], "wrdata vtc_q_0mv.txt v(xcol.x0.q)")
        second = self.lines.index("alter rq 1e-3")
        self.assertEqual(self.lines[second - 1], "alter rqb 1e12")
        self.assertEqual(self.lines[second + 2], "wrdata vtc_qb_0mv.txt v(xcol.x0.qb)")
        self.assertIn("rqb force xcol.x0.qb 1e12", self.lines)
        self.assertIn("rq force xcol.x0.q 1e12", self.lines)

    def test_shift_added_to_drawn(self):
        print("P1 of cell 0 is aged by drawn plus 0.075 V")
        self.assertIn("let drawn = @n.xcol.x0.xp1.nsg13_lv_pmos[delvto]", self.lines)
        self.assertIn("let aged = drawn + 0.075", self.lines)
        self.assertIn("alter @n.xcol.x0.xp1.nsg13_lv_pmos[delvto] = $&aged", self.lines)
        self.assertLess(self.lines.index("let drawn = @n.xcol.x0.xp1.nsg13_lv_pmos[delvto]"),
                        min(i for i, line in enumerate(self.lines) if line.startswith("dc ")))

    def test_read_condition(self):
        print("wordline 0 high, the others low, bitlines at VDD, sweeps to 1.08 V")
        self.assertIn("vwl wl_source 0 1.08", self.lines)
        self.assertIn("rwl0 wl_source wl0 100", self.lines)
        self.assertIn("rwl15 vss wl15 100", self.lines)
        self.assertIn("rbl vdd bl 50", self.lines)
        self.assertIn("rhdr vss hdr_n 100", self.lines)
        self.assertEqual(sum(line.startswith("dc vforce 0 1.08 0.001") for line in self.lines), 4)

    def test_other_cells_held(self):
        print("every other cell gets a guess of q high, cell 0 none")
        guesses = next(line for line in self.lines if line.startswith(".nodeset"))
        self.assertEqual(guesses.count("=1.08"), 15)
        self.assertNotIn("xcol.x0.q)", guesses)
        self.assertIn("v(xcol.x15.q)=1.08 v(xcol.x15.qb)=0", guesses)


if __name__ == "__main__":
    unittest.main()
