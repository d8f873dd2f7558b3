"""Tests of the control logic through its Icarus testbench."""

import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import logic_bench  # noqa: E402
from midlife.logic_bench import BenchError  # noqa: E402

REPORT = """checking reset
checks = 120
failures = 0
unknown_outputs = 0
PASS
"""


def patched_rtl(folder, patch):
    """Copy the RTL into folder, apply a patch there and return the copy."""
    folder = pathlib.Path(folder)
    (folder / "rtl").mkdir()
    shutil.copy(logic_bench.RTL, folder / "rtl")
    with open(patch) as source:
        result = subprocess.run(["patch", "-p1"], cwd=folder, stdin=source,
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"patch failed:\n{result.stdout}{result.stderr}")
    return folder / "rtl" / "midlife_ctrl.sv"


class Testbench(unittest.TestCase):

    def test_rtl_passes(self):
        print("running the testbench on the RTL")
        with tempfile.TemporaryDirectory() as folder:
            figures = logic_bench.run_testbench(folder)
        print(f"  {figures}")
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["unknown_outputs"], 0)
        self.assertGreater(figures["checks"], 1000)

    def test_poll_order_fault_is_caught(self):
        print("running the testbench with the poll order fault")
        with tempfile.TemporaryDirectory() as folder:
            rtl = patched_rtl(folder, ROOT / "tests" / "faults" / "poll_order.patch")
            figures = logic_bench.run_testbench(folder, rtl=rtl)
        print(f"  {figures}")
        self.assertGreater(figures["failures"], 0)

    def test_idle_reset_is_caught(self):
        print("running the testbench with a reset that leaves the sequencer idle")
        with tempfile.TemporaryDirectory() as folder:
            rtl = patched_rtl(folder, ROOT / "tests" / "cases" / "reset_idle.patch")
            figures = logic_bench.run_testbench(folder, rtl=rtl)
        print(f"  {figures}")
        self.assertGreater(figures["failures"], 0)

    def test_access_over_poll_is_caught(self):
        print("running the testbench with an access taken in place of a poll")
        with tempfile.TemporaryDirectory() as folder:
            rtl = patched_rtl(folder, ROOT / "tests" / "cases" / "access_over_poll.patch")
            figures = logic_bench.run_testbench(folder, rtl=rtl)
        print(f"  {figures}")
        self.assertGreater(figures["failures"], 0)

    def test_unreset_output_is_caught(self):
        print("running the testbench with trip left out of the reset")
        with tempfile.TemporaryDirectory() as folder:
            rtl = patched_rtl(folder, ROOT / "tests" / "cases" / "trip_unreset.patch")
            figures = logic_bench.run_testbench(folder, rtl=rtl)
        print(f"  {figures}")
        self.assertGreater(figures["unknown_outputs"], 0)

    def test_missing_rtl_fails(self):
        print("running the testbench without its RTL")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                logic_bench.run_testbench(folder, rtl=pathlib.Path(folder) / "none.sv")

    def test_broken_rtl_fails(self):
        print("running the testbench on RTL that does not compile")
        with tempfile.TemporaryDirectory() as folder:
            broken = pathlib.Path(folder) / "broken.sv"
            broken.write_text("module midlife_ctrl(\n")
            with self.assertRaises(BenchError):
                logic_bench.run_testbench(folder, rtl=broken)


class Report(unittest.TestCase):

    def test_known_report(self):
        print("parsing a clean report")
        self.assertEqual(logic_bench.parse_report(REPORT),
                         {"checks": 120, "failures": 0, "unknown_outputs": 0})

    def test_counts_with_failures(self):
        print("parsing a failing report")
        text = REPORT.replace("failures = 0", "failures = 3").replace("PASS", "FAIL")
        self.assertEqual(logic_bench.parse_report(text)["failures"], 3)

    def test_missing_count_fails(self):
        print("parsing a report without unknown_outputs")
        with self.assertRaises(BenchError):
            logic_bench.parse_report(REPORT.replace("unknown_outputs = 0\n", ""))

    def test_garbled_count_fails(self):
        print("parsing a garbled count")
        with self.assertRaises(BenchError):
            logic_bench.parse_report(REPORT.replace("failures = 0", "failures = x"))

    def test_repeated_count_fails(self):
        print("parsing a report with two failure counts")
        with self.assertRaises(BenchError):
            logic_bench.parse_report(REPORT + "failures = 1\n")

    def test_verdict_against_counts_fails(self):
        print("parsing a PASS that has failures")
        with self.assertRaises(BenchError):
            logic_bench.parse_report(REPORT.replace("failures = 0", "failures = 2"))

    def test_missing_verdict_fails(self):
        print("parsing a report cut short")
        with self.assertRaises(BenchError):
            logic_bench.parse_report(REPORT.replace("PASS\n", ""))

    def test_nothing_checked_fails(self):
        print("parsing a report with no checks")
        with self.assertRaises(BenchError):
            logic_bench.parse_report(REPORT.replace("checks = 120", "checks = 0"))


if __name__ == "__main__":
    unittest.main()
