"""Tests of the table of the macro runs at the cold corners"""

import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import macro_start  # noqa: E402
from midlife.macro_start import StartError  # noqa: E402

# run folders written by tests/cases/macro_start/make_cases.py
CASES = ROOT / "tests" / "cases" / "macro_start" / "logs"


class Table(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp()) / "runs"
        shutil.copytree(CASES, self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder.parent)

    def run_table(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return macro_start.main([str(self.folder)])

    def edit(self, corner, pattern, old, new):
        log = self.folder / corner / f"{pattern}.log"
        text = log.read_text()
        self.assertIn(old, text)
        log.write_text(text.replace(old, new))

    def test_known_runs(self):
        print("four clean runs, expect each row with its own powers and CPU time")
        self.assertEqual(self.run_table(), 0)
        table = (self.folder / "table.md").read_text()
        self.assertIn("| ss_cold | no sensor | 0 | 0 | 0 | 0 | 19 | 0.1650 | 0.4100 | 6.227 | 1712 |", table)
        self.assertIn("| ss_cold | every sensor | 0 | 0 | 0 | 0 | 19 | 0.1652 | 0.4102 | 6.227 | 1698 |", table)
        self.assertIn("| sf_cold | no sensor | 0 | 0 | 0 | 0 | 19 | 0.1690 | 0.3900 | 6.227 | 1803 |", table)
        self.assertIn("| sf_cold | every sensor | 0 | 0 | 0 | 0 | 19 | 0.1693 | 0.3904 | 6.227 | 1777 |", table)
        self.assertIn("extracted: sensor_column; schematic: bitcell, sense_amp, timing", table)
        self.assertIn("Commit abc1234.", table)

    def test_errors_fail(self):
        print("bit errors in one run and spare errors in another, expect each to fail the table")
        self.edit("sf_cold", "all", "bit_errors=0,", "bit_errors=3,")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("| sf_cold | every sensor | 3 |", (self.folder / "table.md").read_text())
        self.edit("sf_cold", "all", "bit_errors=3,", "bit_errors=0,")
        self.edit("ss_cold", "none", "spare_errors=0,", "spare_errors=2,")
        self.assertEqual(self.run_table(), 1)

    def test_failed_run_fails(self):
        print("a run whose bench exited with 1, expect a failure")
        log = self.folder / "ss_cold" / "all.log"
        log.write_text("macro ss_cold shift_mask=65535.0: the command of bench macro exited with 1: "
                       "macro: Timestep too small\nexit status 1\n")
        self.assertEqual(self.run_table(), 1)
        self.assertFalse((self.folder / "table.md").exists())

    def test_missing_pieces_fail(self):
        print("no log, no CPU line, a garbled figure and no exit status must each fail")
        cases = [
            lambda: (self.folder / "sf_cold" / "none.log").unlink(),
            lambda: next(self.folder.glob("ss_cold/all/spec/macro/*/command.log")).write_text("macro: done\n"),
            lambda: self.edit("ss_cold", "none", "read_power_mw=0.1650", "read_power_mw=0.1650mW"),
            lambda: self.edit("sf_cold", "all", "exit status 0\n", ""),
        ]
        for damage in cases:
            with self.subTest(damage=damage):
                self.tearDown()
                self.setUp()
                damage()
                self.assertEqual(self.run_table(), 1)

    def test_cpu_line_read_once(self):
        print("command log with the CPU line, expect 1712 s; with it twice, expect a failure")
        self.assertEqual(macro_start.cpu_seconds(self.folder / "ss_cold" / "none"), 1712)
        log = next(self.folder.glob("ss_cold/none/spec/macro/*/command.log"))
        log.write_text(log.read_text() + "macro: ngspice took 5 s of CPU\n")
        with self.assertRaisesRegex(StartError, "2 lines"):
            macro_start.cpu_seconds(self.folder / "ss_cold" / "none")


if __name__ == "__main__":
    unittest.main()
