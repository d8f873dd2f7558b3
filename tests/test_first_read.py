"""First poll read figures"""

import importlib.util
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import first_read, start  # noqa: E402
from midlife.first_read import FirstReadError  # noqa: E402

VDD = 1.2
SHIFTS = (0, 100)

# load the bench from its path, since benches/ is no package
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("first_read_bench", ROOT / "benches" / "first_read.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = [(f"x{cell}", f"x{cell}.xp1", f"x{cell}_q", f"x{cell}_qb") for cell in range(16)]


def state(shift, restore=13.8e-9, hold=22.4e-9, read=23.3e-9, vdd_s=1.19, low=1.17, q=1.16, qb=0.03,
          sout=0.0, final=1.19):
    return [shift, restore, hold, read, vdd_s, low, q, qb, sout, final]


class States(unittest.TestCase):

    def test_known_rows(self):
        print("reading a fresh and a tripped state row, expect times in ns and both kept apart")
        states = first_read.read_states([state(0), state(100, q=0.03, qb=1.1, sout=1.2, final=-1.1)],
                                        SHIFTS, VDD)
        self.assertAlmostEqual(states[0]["restore_ns"], 13.8)
        self.assertAlmostEqual(states[0]["read_ns"], 23.3)
        self.assertAlmostEqual(states[0]["q"], 1.16)
        self.assertAlmostEqual(states[100]["qb"], 1.1)
        self.assertAlmostEqual(states[100]["final"], -1.1)

    def test_lowest_supply_no_higher_than_at_the_rise(self):
        print("a minimum above the value at the wordline's rise, expect the value at the rise")
        states = first_read.read_states([state(0, vdd_s=1.10, low=1.12), state(100, vdd_s=1.10, low=1.05)],
                                        SHIFTS, VDD)
        self.assertAlmostEqual(states[0]["vdd_s_low"], 1.10)
        self.assertAlmostEqual(states[100]["vdd_s_low"], 1.05)

    def test_read_before_restore_fails(self):
        print("a wordline that rises before the restore, expect an error")
        with self.assertRaises(FirstReadError):
            first_read.read_states([state(0, read=12e-9), state(100)], SHIFTS, VDD)

    def test_missing_repeated_and_garbled_rows_fail(self):
        print("a missing, a repeated, a short and a non-finite state row, expect errors")
        with self.assertRaises(FirstReadError):
            first_read.read_states([state(0)], SHIFTS, VDD)
        with self.assertRaises(FirstReadError):
            first_read.read_states([state(0), state(0)], SHIFTS, VDD)
        with self.assertRaises(FirstReadError):
            first_read.read_states([state(0)[:-1], state(100)], SHIFTS, VDD)
        with self.assertRaises(FirstReadError):
            first_read.read_states([state(0, vdd_s=float("nan")), state(100)], SHIFTS, VDD)


class TripMove(unittest.TestCase):

    def test_both_orders(self):
        print("trips of 52.5 and 54.5 mV in both orders, expect 2 mV")
        self.assertAlmostEqual(first_read.trip_move(52.5, 54.5), 2.0)
        self.assertAlmostEqual(first_read.trip_move(54.5, 52.5), 2.0)

    def test_garbled_fails(self):
        print("a missing trip, expect an error")
        with self.assertRaises(FirstReadError):
            first_read.trip_move(None, 52.5)


class ReadErrors(unittest.TestCase):

    def setUp(self):
        self.states = first_read.read_states(
            [state(0), state(100, q=0.03, qb=1.1, sout=1.2, final=-1.1)], SHIFTS, VDD)

    def test_agreeing_reads(self):
        print("SOUT 1 for cells ending tripped and 0 for fresh ones, expect no errors")
        reads = [[0, 0.064, 1.2, -1.19], [1, 0.032, 0.0, 1.19]]
        self.assertEqual(first_read.read_errors(self.states, reads, VDD), 0)

    def test_swapped_and_undecided_reads_count(self):
        print("one swapped SOUT, one SOUT at mid-rail and one cell still undecided, expect 3 errors")
        reads = [[0, 0.064, 0.0, -1.19], [1, 0.032, 0.6, 1.19], [2, 0.048, 0.0, 0.2]]
        self.assertEqual(first_read.read_errors(self.states, reads, VDD), 3)

    def test_wrong_state_run_counts(self):
        print("a tripped state run whose SOUT read 0, expect one error")
        states = first_read.read_states([state(0), state(100, sout=0.0, final=-1.1)], SHIFTS, VDD)
        self.assertEqual(first_read.read_errors(states, [[0, 0.064, 1.2, -1.19]], VDD), 1)

    def test_nothing_or_garbled_fails(self):
        print("no reads and a short read row, expect errors")
        with self.assertRaises(FirstReadError):
            first_read.read_errors(self.states, [], VDD)
        with self.assertRaises(FirstReadError):
            first_read.read_errors(self.states, [[0, 0.064, 1.2]], VDD)


class Deck(unittest.TestCase):

    def test_outputs_follow_the_poll(self):
        print("logic outputs of the read deck, expect COLLAPSE from edge 0 to 1 and ACC at edge 2")
        outputs = bench.logic_outputs(VDD, read=True)
        collapse = outputs["collapse"][0]
        self.assertIn(f"{bench.edge(0) + bench.LOGIC_DELAY:.3f}n 0", collapse)
        self.assertIn(f"{bench.edge(1) + bench.LOGIC_DELAY + bench.EDGE:.3f}n 0.0", collapse)
        self.assertIn(f"{bench.edge(2) + bench.LOGIC_DELAY:.3f}n", outputs["acc"][0])
        self.assertEqual(bench.logic_outputs(VDD, read=False)["acc"][0], "0")

    def test_row_address_moves_from_15_to_0(self):
        print("row address of the deck, expect all four bits high before edge 2 and low after")
        row = bench.logic_outputs(VDD, read=True)["row"][0]
        self.assertTrue(row.startswith(f"pwl(0 {VDD}"))
        self.assertTrue(row.endswith(f"{bench.edge(2) + bench.LOGIC_DELAY + bench.EDGE:.3f}n 0.0)"))

    def test_bisection_decides_every_cell(self):
        print("bisection script, expect a decision and a result line for each of 16 cells")
        lines = bench.bisection(VDD, CELLS, read=False)
        self.assertEqual(sum(1 for line in lines if line.startswith("echo RESULT")), 16)
        self.assertEqual(sum(1 for line in lines if line.strip().startswith("if final")), 16)


class Start(unittest.TestCase):

    def test_flop_holds_one(self):
        print("start of the hold flop, expect .ic with Q and the slave's input high")
        line = start.hold_flop("xtiming", 1.08)
        self.assertTrue(line.startswith(".ic "))
        self.assertIn("v(xtiming.hold_q)=1.08", line)
        self.assertIn("v(xtiming.xhf.net5)=1.08", line)
        self.assertIn("v(xtiming.xhf.net1)=0", line)

    def test_flop_nets_exist_in_the_kit_cell(self):
        print("nets of the flop's start, expect each in the kit's sg13g2_dfrbpq_1")
        import os
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
        cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        if not cells.is_file():
            self.fail(f"{cells} is missing")
        text = cells.read_text()
        body = re.search(r"\.subckt sg13g2_dfrbpq_1 .*?\.ends", text, re.S | re.I).group(0)
        for net, _ in start.HOLD_FLOP_HIGH:
            self.assertRegex(body, rf"\s{net}\s")

    def test_fresh_sensors(self):
        print("start of 16 fresh sensors, expect one .ic with q at VDD and qb at 0 for each")
        line = start.fresh_sensors("xsensor.xcol", CELLS, VDD)
        self.assertEqual(len(re.findall(r"_q\)=1\.2", line)), 16)
        self.assertEqual(len(re.findall(r"_qb\)=0", line)), 16)


if __name__ == "__main__":
    unittest.main()
