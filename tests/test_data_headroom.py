"""Data-cell headroom bench"""

import importlib.util
import types
import unittest
from pathlib import Path

from midlife import headroom, netlist, snm, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "headroom"
SPEC = importlib.util.spec_from_file_location("data_headroom", ROOT / "benches" / "data_headroom.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def records(case):
    output = (CASES / case).read_text()
    return (spice.records(output, "DRAWN", 2), spice.records(output, "DELVTO", 3),
            spice.records(output, "LOAD", 2))


class Margins(unittest.TestCase):

    def setUp(self):
        self.shifts = bench.SHIFTS_MV
        bench.SHIFTS_MV = (0, 75)

    def tearDown(self):
        bench.SHIFTS_MV = self.shifts

    def test_known_case(self):
        print("known curves: worse lobes 500 and 450 mV hold, 450 and 300 mV read, writes 350 and 300 mV")
        table = bench.margins(CASES / "known")
        expected = {"hold_snm_q1": [500, 650], "hold_snm_q0": [600, 450],
                    "read_snm_q1": [650, 300], "read_snm_q0": [450, 600],
                    "hold_snm": [500, 450], "read_snm": [450, 300]}
        for name, values in expected.items():
            for found, value in zip(table[name], values):
                self.assertAlmostEqual(found, value, delta=6, msg=name)
        self.assertEqual(table["write0_trip"], [400.0, 300.0])
        self.assertEqual(table["write1_trip"], [350.0, 450.0])
        self.assertEqual(table["write_trip"], [350.0, 300.0])

    def test_garbled_case(self):
        print("a NaN in the write of 0 at 75 mV must fail")
        with self.assertRaisesRegex(headroom.HeadroomError, "write0_75mv"):
            bench.margins(CASES / "garbled")

    def test_missing_case(self):
        print("a missing write of 0 at 75 mV must fail")
        with self.assertRaisesRegex(headroom.HeadroomError, "missing"):
            bench.margins(CASES / "missing")

    def test_missing_curve(self):
        print("a folder without curves must fail")
        with self.assertRaises(snm.CurveError):
            bench.margins(CASES / "absent")


class Records(unittest.TestCase):

    def test_tt_records(self):
        print("records of the tt run: drawn 0, every shift applied, load current falling from 40.7 uA")
        drawn, applied, loads = records("tt_records.log")
        self.assertEqual(headroom.check_shifts(drawn, applied, bench.SHIFTS_MV, bench.PASSES), 0.0)
        currents = headroom.check_weakens(loads, bench.SHIFTS_MV)
        self.assertAlmostEqual(currents[0], 40.74e-6, delta=0.01e-6)

    def test_broken_records(self):
        print("an ignored alter, a drawn value that moved, a missing read-back and a rising current must fail")
        for case in ("alter_ignored.log", "drawn_differs.log", "delvto_missing.log"):
            drawn, applied, _ = records(case)
            with self.assertRaises(headroom.HeadroomError, msg=case):
                headroom.check_shifts(drawn, applied, bench.SHIFTS_MV, bench.PASSES)
        _, _, loads = records("load_rises.log")
        with self.assertRaisesRegex(headroom.HeadroomError, "does not weaken"):
            headroom.check_weakens(loads, bench.SHIFTS_MV)


class Deck(unittest.TestCase):

    def test_deck_ages_the_q_load(self):
        print("the deck of the project's data cell ages xpl_q in both passes and writes both values")
        load = netlist.find_load((ROOT / "spice" / "bitcell.spice").read_text(), node="q", gate="qb")
        self.assertEqual(load, "xpl_q")
        run = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), vdd=1.2)
        deck = bench.margin_deck(run, load)
        aged = [line for line in deck.splitlines() if line.startswith("alter @n.xdut.xpl_q.nsg13_lv_pmos[delvto]")]
        self.assertEqual(len(aged), bench.PASSES * len(bench.SHIFTS_MV))
        self.assertIn("dc vbl 1.2 0 -0.001", deck)
        self.assertIn("dc vblb 1.2 0 -0.001", deck)
        self.assertEqual(deck.count("wrdata write0_75mv.txt"), 1)
        self.assertEqual(deck.count("wrdata write1_75mv.txt"), 1)

    def test_load_search(self):
        print("a data cell without the q-side load, or with two, must fail")
        text = (ROOT / "spice" / "bitcell.spice").read_text()
        with self.assertRaisesRegex(netlist.NetlistError, "found 0"):
            netlist.find_load(text.replace("xpl_q  q  qb vdd", "xpl_q  q  q vdd"))
        doubled = text.replace(".ends", "xpl_q2 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u\n.ends")
        with self.assertRaisesRegex(netlist.NetlistError, "found 2"):
            netlist.find_load(doubled)


if __name__ == "__main__":
    unittest.main()
