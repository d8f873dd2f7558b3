"""Test of the logic in ngspice through its co-simulation harness."""

import importlib.util
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "char" / "logic_cosim.py"

# Load the runner from its path, since benches/ is no package
spec = importlib.util.spec_from_file_location("logic_cosim", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"expected one '{name}' figure, found {len(found)}")
    return float(found[0])


class Expectations(unittest.TestCase):

    def test_poll_rows_and_trip(self):
        print("checking the expected states of the testbench")
        states = runner.expected_states()
        self.assertEqual(states[0]["busy"], 1)
        self.assertEqual(states[1]["collapse"], 1)
        self.assertEqual(states[2]["collapse"], 0)
        self.assertEqual(states[3]["row"], 0)
        self.assertEqual(states[17]["trip"], 0x0D2B)
        self.assertEqual(states[19]["trip"], 0x4D2B)
        self.assertEqual(states[18]["busy"], 1)
        self.assertEqual(states[19]["busy"], 0)
        self.assertEqual(states[26]["row"], 0)
        self.assertEqual(states[41]["row"], 15)
        self.assertEqual(states[27]["trip"], 0x4D2A)
        self.assertEqual(states[41]["trip"], 0x32D4)
        self.assertEqual(states[42]["trip"], 0xB2D4)
        self.assertEqual(states[42]["busy"], 0)
        self.assertEqual(states[41]["busy"], 1)
        self.assertEqual(states[24]["collapse"], 1)
        self.assertEqual(states[25]["collapse"], 0)

    def test_corner_deck_needs_its_lines(self):
        print("setting a corner on a deck without a corner line")
        with self.assertRaises(RuntimeError):
            runner.corner_deck("title\n.temp 27\n", "ss_cold")

    def test_corner_deck_sets_slow_corner(self):
        print("setting the slow corner")
        text = runner.corner_deck(runner.DECK.read_text(), "ss_cold")
        self.assertIn(".lib cornerMOSlv.lib mos_ss\n", text)
        self.assertIn(".param vdd=1.08\n", text)
        self.assertIn(".temp -40\n", text)


class CoSimulation(unittest.TestCase):

    def test_write_read_and_poll_at_tt(self):
        print("running the co-simulation testbench at tt (about two minutes)")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, str(RUNNER), "--corner", "tt", "--keep", folder],
                capture_output=True, text=True)
        print(result.stdout)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("logic_cosim: PASS", result.stdout)
        self.assertEqual(figure(result.stdout, "failures"), 0)
        self.assertEqual(figure(result.stdout, "poll_cycles"), 19)
        self.assertLessEqual(figure(result.stdout, "settle_ns"), 1.0)
        self.assertGreater(figure(result.stdout, "settle_ns"), 0.5)


if __name__ == "__main__":
    unittest.main()
