"""Tests of the logic co-simulation waveform checks."""

import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import logic_wave  # noqa: E402
from midlife.logic_wave import WaveError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def ramp(time, start, duration, rising):
    """0 to VDD (or back) with a linear edge starting at start."""
    fraction = np.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


class ReadTable(unittest.TestCase):

    def test_reads_known_columns(self):
        print("reading a well-formed table")
        time, signals = logic_wave.read_table(CASES / "logic_wave_good.txt", ["clk", "acc"])
        self.assertEqual(len(time), 4)
        self.assertAlmostEqual(signals["acc"][2], 1.2)
        self.assertAlmostEqual(signals["clk"][1], 0.6)

    def test_missing_file_fails(self):
        print("reading a missing table")
        with self.assertRaises(WaveError):
            logic_wave.read_table(CASES / "no_such_table.txt", ["clk"])

    def test_missing_column_fails(self):
        print("asking for a column the table lacks")
        with self.assertRaises(WaveError):
            logic_wave.read_table(CASES / "logic_wave_good.txt", ["clk", "busy"])

    def test_garbled_row_fails(self):
        print("reading a table with a garbled row")
        with self.assertRaises(WaveError):
            logic_wave.read_table(CASES / "logic_wave_garbled.txt", ["clk", "acc"])

    def test_short_row_fails(self):
        print("reading a table with a short row")
        with self.assertRaises(WaveError):
            logic_wave.read_table(CASES / "logic_wave_short.txt", ["clk", "acc"])

    def test_time_going_back_fails(self):
        print("reading a table whose time goes back")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "table.txt"
            path.write_text("time clk\n0 0\n2e-9 1.2\n1e-9 1.2\n")
            with self.assertRaises(WaveError):
                logic_wave.read_table(path, ["clk"])


class Levels(unittest.TestCase):

    def test_levels_and_undecided(self):
        print("deciding levels")
        self.assertEqual(logic_wave.level(0.05, VDD), 0)
        self.assertEqual(logic_wave.level(1.15, VDD), 1)
        self.assertIsNone(logic_wave.level(0.6, VDD))

    def test_word_puts_bit_zero_first(self):
        print("sampling a bus")
        time = np.array([0.0, 1e-9])
        signals = {"row0": np.full(2, VDD), "row1": np.zeros(2),
                   "row2": np.zeros(2), "row3": np.full(2, VDD)}
        self.assertEqual(logic_wave.word(time, signals, "row", 4, 0.5e-9, VDD), 0x9)

    def test_word_with_undecided_bit_fails(self):
        print("sampling a bus with a bit half way")
        time = np.array([0.0, 1e-9])
        signals = {"row0": np.full(2, 0.6), "row1": np.zeros(2)}
        with self.assertRaises(WaveError):
            logic_wave.word(time, signals, "row", 2, 0.5e-9, VDD)

    def test_sample_outside_time_fails(self):
        print("sampling after the end of the run")
        with self.assertRaises(WaveError):
            logic_wave.value_at(np.array([0.0, 1e-9]), np.zeros(2), 2e-9)


class Crossings(unittest.TestCase):

    def test_rising_and_falling_edges(self):
        print("finding clock edges")
        time = np.linspace(0, 20e-9, 2001)
        clock = ramp(time, 5e-9, 0.1e-9, True) - ramp(time, 10e-9, 0.1e-9, True) + \
            ramp(time, 15e-9, 0.1e-9, True)
        rises = logic_wave.crossings(time, clock, VDD / 2, rising=True)
        falls = logic_wave.crossings(time, clock, VDD / 2, rising=False)
        np.testing.assert_allclose(rises, [5.05e-9, 15.05e-9], atol=1e-12)
        np.testing.assert_allclose(falls, [10.05e-9], atol=1e-12)


class Settle(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0, 10e-9, 10001)

    def test_rising_output(self):
        print("settling of a rising output")
        # 0 to VDD from 0.5 ns to 1.5 ns, so 90% is reached at 1.4 ns
        wave = ramp(self.time, 0.5e-9, 1e-9, True)
        settle = logic_wave.settle_time(self.time, wave, 0.0, 4.5e-9, VDD)
        self.assertAlmostEqual(settle * 1e9, 1.4, places=3)

    def test_falling_output(self):
        print("settling of a falling output")
        wave = ramp(self.time, 0.5e-9, 0.5e-9, False)
        settle = logic_wave.settle_time(self.time, wave, 0.0, 4.5e-9, VDD)
        self.assertAlmostEqual(settle * 1e9, 0.95, places=3)

    def test_edge_time_counts(self):
        print("settling measured from a later edge")
        wave = ramp(self.time, 2.5e-9, 1e-9, True)
        settle = logic_wave.settle_time(self.time, wave, 2.0e-9, 6.5e-9, VDD)
        self.assertAlmostEqual(settle * 1e9, 1.4, places=3)

    def test_glitch_back_to_the_old_level_is_no_transition(self):
        print("an output that ends where it started")
        wave = np.zeros_like(self.time)
        self.assertIsNone(logic_wave.settle_time(self.time, wave, 0.0, 4.5e-9, VDD))

    def test_undecided_final_level_fails(self):
        print("an output left half way")
        wave = np.full_like(self.time, 0.6)
        with self.assertRaises(WaveError):
            logic_wave.settle_time(self.time, wave, 0.0, 4.5e-9, VDD)

    def test_worst_picks_the_largest_in_both_orders(self):
        print("worst of unequal settling times")
        self.assertEqual(logic_wave.worst([0.7e-9, None, 0.9e-9]), 0.9e-9)
        self.assertEqual(logic_wave.worst([0.9e-9, None, 0.7e-9]), 0.9e-9)

    def test_worst_of_nothing_fails(self):
        print("worst of no transition at all")
        with self.assertRaises(WaveError):
            logic_wave.worst([None, None])


class PollCycles(unittest.TestCase):

    PATTERN = 0xB2D4

    def samples(self, start, length):
        """busy and trip at each edge for a poll starting at edge start."""
        edges = start + 25
        busy_after = [1 if start <= edge < start + length - 1 else 0 for edge in range(edges)]
        busy_before = [0] + busy_after[:-1]
        trip_before = [self.PATTERN if edge >= start + length else 0 for edge in range(edges)]
        return busy_before, busy_after, trip_before

    def test_known_poll(self):
        print("counting a 19-edge poll")
        self.assertEqual(logic_wave.poll_cycles(*self.samples(4, 19), self.PATTERN), 19)

    def test_longer_poll(self):
        print("counting a 20-edge poll")
        self.assertEqual(logic_wave.poll_cycles(*self.samples(2, 20), self.PATTERN), 20)

    def test_wrong_result_fails(self):
        print("a poll whose result differs from the pattern")
        with self.assertRaises(WaveError):
            logic_wave.poll_cycles(*self.samples(4, 19), 0x1234)

    def test_no_poll_fails(self):
        print("no poll at all")
        with self.assertRaises(WaveError):
            logic_wave.poll_cycles([0] * 10, [0] * 10, [0] * 10, self.PATTERN)

    def test_unequal_lengths_fail(self):
        print("samples of unequal length")
        with self.assertRaises(WaveError):
            logic_wave.poll_cycles([0] * 10, [0] * 9, [0] * 10, self.PATTERN)


if __name__ == "__main__":
    unittest.main()
