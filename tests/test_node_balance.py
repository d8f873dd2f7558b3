"""Tests of the sensor node balance"""

import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import node_balance  # noqa: E402
from layout.node_balance import BalanceError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "layout" / "two_cells.spice"
SCRIPT = ROOT / "layout" / "node_balance.py"


class Balance(unittest.TestCase):

    def test_known_totals_and_split(self):
        print("two cells with known capacitors, expect the totals and the split by neighbour")
        cells, _ = node_balance.balance(CASE.read_text(), rows=(0, 1))
        row, q_total, qb_total, q_split, qb_split = cells[0]
        self.assertEqual(row, 0)
        self.assertAlmostEqual(q_total, 1.83, places=6)
        self.assertAlmostEqual(qb_total, 1.56, places=6)
        self.assertAlmostEqual(q_split["other node"], 0.4, places=6)
        self.assertAlmostEqual(q_split["own bitline"], 0.1, places=6)
        self.assertAlmostEqual(qb_split["own bitline"], 0.1, places=6)
        self.assertAlmostEqual(qb_split["far bitline"], 0.0, places=6)
        self.assertAlmostEqual(q_split["own wordline"], 0.13, places=6)
        self.assertAlmostEqual(qb_split["rst"], 0.02, places=6)
        self.assertAlmostEqual(qb_split["rest"], 0.01, places=6)
        _, q_total, qb_total, q_split, _ = cells[1]
        self.assertAlmostEqual(q_total, 0.51, places=6)
        self.assertAlmostEqual(q_split["own bitline"], 0.1, places=6)
        self.assertAlmostEqual(qb_total, 1.0, places=6)

    def test_worst_row_in_both_orders(self):
        print("the larger |q - qb| decides the worst row, whichever row and sign it has")
        text = CASE.read_text()
        self.assertEqual(node_balance.balance(text, rows=(0, 1))[1], 1)
        self.assertEqual(node_balance.balance(text.replace("C3 x0_q vss 1.2f", "C3 x0_q vss 2.2f"),
                                              rows=(0, 1))[1], 0)

    def test_missing_row_fails(self):
        print("a row that is not in the netlist must fail")
        with self.assertRaisesRegex(BalanceError, "x2_q"):
            node_balance.balance(CASE.read_text(), rows=(0, 2))

    def test_garbled_capacitor_fails(self):
        print("a capacitor line without a value, or with a word for one, must fail")
        with self.assertRaisesRegex(BalanceError, "not a capacitor"):
            node_balance.capacitances("C1 x0_q vss\n")
        with self.assertRaisesRegex(BalanceError, "wide"):
            node_balance.capacitances("C1 x0_q vss wide\n")

    def test_command_fails_on_missing_file_and_imbalance(self):
        print("the command fails on a missing netlist and on an imbalance over its limit")
        missing = subprocess.run([sys.executable, str(SCRIPT), str(CASE.with_name("none.spice"))],
                                 capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)
        over = subprocess.run([sys.executable, str(SCRIPT), str(CASE), "--rows", "2"],
                              capture_output=True, text=True)
        self.assertNotEqual(over.returncode, 0)
        self.assertIn("row 1 differs by -0.490", over.stderr)
        within = subprocess.run([sys.executable, str(SCRIPT), str(CASE), "--rows", "2", "--limit", "0.5"],
                                capture_output=True, text=True)
        self.assertEqual(within.returncode, 0, within.stderr)
        self.assertIn("worst_difference_ff = -0.490", within.stdout)


if __name__ == "__main__":
    unittest.main()
