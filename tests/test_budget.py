"""Trip budget table"""

import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import budget  # noqa: E402

# logs written by tests/cases/budget/make_cases.py
CASES = ROOT / "tests" / "cases" / "budget" / "logs"


class Spreads(unittest.TestCase):

    def runs(self, **trips):
        values = {"tt": 52.5, "ss_typical": 55.5, "ff_typical": 47.5, "sf_typical": 50.5,
                  "fs_typical": 53.5, "slow_passives": 51.5, "fast_passives": 54.0}
        values.update(trips)
        return {corner: (trip, "schematic") for corner, trip in values.items()}

    def test_largest_move_with_its_sign(self):
        print("process moves of +3, -5, -2 and +1 mV, expect -5.0 mV at ff_typical")
        self.assertEqual(budget.spreads(self.runs())["process"], (-5.0, "ff_typical"))

    def test_both_orders(self):
        print("passive moves of -1 and +1.5 mV in both orders, expect the 1.5 mV corner each time")
        self.assertEqual(budget.spreads(self.runs())["passives"], (1.5, "fast_passives"))
        swapped = self.runs(slow_passives=54.0, fast_passives=51.5)
        self.assertEqual(budget.spreads(swapped)["passives"], (1.5, "slow_passives"))

    def test_missing_corner_fails(self):
        print("no run at fs_typical or at tt, expect errors")
        runs = self.runs()
        del runs["fs_typical"]
        with self.assertRaises(budget.BudgetError):
            budget.spreads(runs)
        runs = self.runs()
        del runs["tt"]
        with self.assertRaises(budget.BudgetError):
            budget.spreads(runs)


class Table(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp()) / "runs"
        shutil.copytree(CASES, self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder.parent)

    def run_table(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return budget.main([str(self.folder)])

    def test_known_runs(self):
        print("known runs, expect +3.0 mV at ss_typical and the largest moves -5.0 and +1.5 mV")
        self.assertEqual(self.run_table(), 0)
        table = (self.folder / "table.md").read_text()
        self.assertIn("Commit abc1234.", table)
        self.assertIn("| ss_typical | process | 55.5 | +3.0 | extracted: sensor_column; "
                      "schematic: precharge, timing |", table)
        self.assertIn("Largest move with the process: -5.0 mV at ff_typical.", table)
        self.assertIn("Largest move with the passives: +1.5 mV at fast_passives.", table)

    def test_missing_failed_or_garbled_run_fails(self):
        print("a missing log, a failed run and a garbled figure, expect each to fail")
        log = self.folder / "sf_typical.log"
        text = log.read_text()
        log.unlink()
        self.assertEqual(self.run_table(), 1)
        log.write_text("sensor_trip sf_typical: the command of bench sensor_trip exited with 1\nexit status 1\n")
        self.assertEqual(self.run_table(), 1)
        log.write_text(text.replace("trip_shift_mv=50.5", "trip_shift_mv=fifty"))
        self.assertEqual(self.run_table(), 1)
        log.write_text(text.replace("exit status 0", "exit status 2"))
        self.assertEqual(self.run_table(), 1)
        self.assertFalse((self.folder / "table.md").exists())


if __name__ == "__main__":
    unittest.main()
