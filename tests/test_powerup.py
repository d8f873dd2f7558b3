"""Power-up figures"""

import importlib.util
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import logic_wave, powerup  # noqa: E402

# tables written by tests/cases/powerup/make_cases.py
CASES = ROOT / "tests" / "cases" / "powerup"
VDD = 1.2

# load the bench from its path, since benches/ is no package
spec = importlib.util.spec_from_file_location("powerup_bench", ROOT / "benches" / "powerup.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = [(f"x{cell}", f"x{cell}.xp1", f"x{cell}.q", f"x{cell}.qb") for cell in range(16)]


class SensorState(unittest.TestCase):

    def test_fresh_and_tripped(self):
        print("reading a fresh and a tripped sensor")
        self.assertEqual(powerup.sensor_state(1.2, 0.0, VDD), 1)
        self.assertEqual(powerup.sensor_state(0.0, 1.2, VDD), 0)

    def test_undecided(self):
        print("reading sensors between the rails or with equal nodes")
        self.assertIsNone(powerup.sensor_state(0.6, 0.0, VDD))
        self.assertIsNone(powerup.sensor_state(1.2, 0.5, VDD))
        self.assertIsNone(powerup.sensor_state(1.2, 1.2, VDD))
        self.assertIsNone(powerup.sensor_state(0.0, 0.0, VDD))


class Errors(unittest.TestCase):

    def test_clean(self):
        print("counting errors of 16 fresh sensors and a clear TRIP")
        self.assertEqual(powerup.powerup_errors([1] * 16, [0] * 16), 0)

    def test_sensors_and_bits_add(self):
        print("counting three tripped sensors and two set TRIP bits")
        states = [1] * 16
        states[0] = states[5] = states[15] = 0
        bits = [0] * 16
        bits[3] = bits[12] = 1
        self.assertEqual(powerup.powerup_errors(states, bits), 5)

    def test_undecided_counts(self):
        print("counting an undecided sensor and an undecided TRIP bit")
        self.assertEqual(powerup.powerup_errors([None] + [1] * 15, [0] * 15 + [None]), 2)

    def test_nothing_to_judge_fails(self):
        print("counting errors with no sensors")
        with self.assertRaises(powerup.PowerupError):
            powerup.powerup_errors([], [0] * 16)
        with self.assertRaises(powerup.PowerupError):
            powerup.powerup_errors([1] * 16, [])


class BusyCycles(unittest.TestCase):

    def test_poll_after_reset(self):
        print("counting 19 busy edges")
        self.assertEqual(powerup.busy_cycles([1] * 19 + [0] * 5), 19)

    def test_first_fall_counts(self):
        print("counting up to the first low BUSY, not the last")
        self.assertEqual(powerup.busy_cycles([1, 1, 0, 1, 1, 0]), 2)

    def test_never_busy(self):
        print("counting a reset that starts no poll")
        self.assertEqual(powerup.busy_cycles([0] * 24), 0)

    def test_undecided_fails(self):
        print("counting with BUSY undecided before it falls")
        with self.assertRaises(powerup.PowerupError):
            powerup.busy_cycles([1, 1, None, 0])

    def test_never_falls_fails(self):
        print("counting with BUSY high to the end")
        with self.assertRaises(powerup.PowerupError):
            powerup.busy_cycles([1] * 24)


class Tables(unittest.TestCase):

    def test_fresh_table(self):
        print("judging a table after the poll that follows reset")
        figures = bench.judge(CASES / "fresh.txt", VDD, CELLS)
        self.assertEqual(figures, {"powerup_errors": 0, "powerup_busy_cycles": 19})

    def test_stale_table(self):
        print("judging a table with three tripped sensors and a set TRIP bit")
        figures = bench.judge(CASES / "stale.txt", VDD, CELLS)
        self.assertEqual(figures, {"powerup_errors": 4, "powerup_busy_cycles": 0})

    def test_garbled_table_fails(self):
        print("judging a table with a sample that is no number")
        with self.assertRaises(logic_wave.WaveError):
            bench.judge(CASES / "garbled.txt", VDD, CELLS)

    def test_short_table_fails(self):
        print("judging a table that stops four edges early")
        with self.assertRaises(powerup.PowerupError):
            bench.judge(CASES / "short.txt", VDD, CELLS)

    def test_missing_table_fails(self):
        print("judging a table that is not there")
        with self.assertRaises(logic_wave.WaveError):
            bench.judge(CASES / "none.txt", VDD, CELLS)

    def test_missing_sensor_fails(self):
        print("judging a table against a sensor it does not hold")
        cells = CELLS + [("x16", "x16.xp1", "x16.q", "x16.qb")]
        with self.assertRaises(logic_wave.WaveError):
            bench.judge(CASES / "fresh.txt", VDD, cells)


if __name__ == "__main__":
    unittest.main()
