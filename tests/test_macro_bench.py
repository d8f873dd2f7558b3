"""Tests of the macro bench's schedule, spare-bit checks and power figures"""

import importlib.util
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import macro_deck, measure  # noqa: E402

# load the bench from its path, since benches/ is no package
spec = importlib.util.spec_from_file_location("macro_bench", ROOT / "benches" / "macro.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
NS = 1e-9
EVEN = bench.expected_trip(range(0, 16, 2))


def sensor_writes(cycles):
    return [(cycle["addr"], cycle["sdin"], cycle["din"]) for cycle in cycles if cycle["swe"]]


class ShiftMask(unittest.TestCase):

    def test_masks(self):
        print("no mask, 65535.0, 0.0 and 21845, expect the even rows, all, none and the even rows")
        self.assertEqual(bench.shifted_rows({}), list(range(0, 16, 2)))
        self.assertEqual(bench.shifted_rows({"SIGNOFF_SHIFT_MASK": "65535.0"}), list(range(16)))
        self.assertEqual(bench.shifted_rows({"SIGNOFF_SHIFT_MASK": "0.0"}), [])
        self.assertEqual(bench.shifted_rows({"SIGNOFF_SHIFT_MASK": "21845"}), list(range(0, 16, 2)))
        self.assertEqual(bench.shifted_rows({"SIGNOFF_SHIFT_MASK": "6"}), [1, 2])

    def test_bad_masks_fail(self):
        print("empty, text, fraction, negative, 65536 and nan must each fail")
        for text in ("", "all", "1.5", "-1", "65536", "nan"):
            with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                bench.shifted_rows({"SIGNOFF_SHIFT_MASK": text})


class Schedule(unittest.TestCase):

    def test_every_sensor_both_values(self):
        print("even rows shifted, expect 32 sensor writes, each sensor written with 0 and 1")
        cycles, reads, _, _ = bench.schedule(EVEN)
        writes = sensor_writes(cycles)
        self.assertEqual(len(writes), 32)
        for row in range(16):
            self.assertEqual(sorted(bit for address, bit, _ in writes if address == row), [0, 1])
        self.assertEqual(len(reads), 32)
        self.assertEqual(sorted((edge, bit) for edge, _, bit in reads)[0][1], writes[0][1])

    def test_sdin_opposite_bit_15(self):
        print("every sensor write and read, expect SDIN opposite bit 15 of the word")
        cycles, reads, _, _ = bench.schedule(EVEN)
        for _, bit, word in sensor_writes(cycles):
            self.assertEqual(bit, 1 - (word >> 15))
        for _, word, bit in reads:
            self.assertEqual(bit, 1 - (word >> 15))

    def test_final_poll_changes_sensors(self):
        print("even rows shifted, expect the sensors opposite TRIP in all 16 rows; odd rows too;"
              " none or all shifted, expect 8")
        for expected, rows in ((EVEN, 16), (EVEN ^ 0xFFFF, 16), (0, 8), (0xFFFF, 8)):
            _, _, _, held = bench.schedule(expected)
            self.assertEqual(bench.changed_rows(held, expected), rows)
        self.assertEqual(bench.phase(EVEN), 0x5555)
        self.assertEqual(bench.phase(EVEN ^ 0xFFFF), 0xAAAA)

    def test_held_bits_are_the_last_written(self):
        print("held bits, expect the SDIN of the last write of each row")
        cycles, _, poll_edge, held = bench.schedule(EVEN)
        last = {}
        for address, bit, _ in sensor_writes(cycles[:poll_edge]):
            last[address] = bit
        self.assertEqual([last[row] for row in range(16)], held)
        self.assertEqual(cycles[poll_edge]["poll"], 1)
        self.assertEqual(len(cycles), poll_edge + macro_deck.POLL_EDGES + 2)


def stepped(time, edges, values):
    """A wave at VDD or 0 that takes values[k] from edges[k] on."""
    wave = np.zeros_like(time)
    for start, value in zip(edges, values):
        wave[time >= start] = value * VDD
    return wave


class SpareErrors(unittest.TestCase):

    def setUp(self):
        self.cycles, self.reads, self.poll_edge, self.held = bench.schedule(EVEN)
        self.time = np.arange(0, (len(self.cycles) + 1) * 10 * NS, 0.1 * NS)
        self.rises = [5 * NS + 10 * NS * k for k in range(len(self.cycles))]
        self.before = [t - 0.2 * NS for t in self.rises]
        self.final = self.poll_edge + 19

    def waves(self, sout_bits, trip_word):
        """SOUT showing each read's bit from its edge on, TRIP set to trip_word after the poll."""
        edges = [self.rises[edge] + 2 * NS for edge, _, _ in self.reads]
        signals = {"sout": stepped(self.time, edges, sout_bits)}
        for row in range(16):
            signals[f"trip{row}"] = stepped(self.time, [0, self.rises[self.final - 1]],
                                            [(EVEN >> row) & 1, (trip_word >> row) & 1])
        return signals

    def count(self, signals):
        return bench.spare_errors(self.time, signals, self.before, VDD, self.reads, self.final,
                                  self.held, EVEN)

    def test_clean(self):
        print("SOUT as written and TRIP right, expect (0, 0)")
        bits = [bit for _, _, bit in self.reads]
        self.assertEqual(self.count(self.waves(bits, EVEN)), (0, 0))

    def test_known_errors(self):
        print("two SOUT bits flipped, one undecided, and TRIP rows 3 and 4 still as written:"
              " expect (3, 2)")
        bits = [bit for _, _, bit in self.reads]
        bits[0] ^= 1
        bits[17] ^= 1
        bits[30] = 0.5
        trip = EVEN ^ (1 << 3) ^ (1 << 4)
        self.assertEqual(self.count(self.waves(bits, trip)), (3, 2))

    def test_wrong_bit_where_the_sensor_held_trip_is_not_uncleared(self):
        print("sensors held TRIP in every row and TRIP wrong in row 5, expect no uncleared bit")
        bits = [bit for _, _, bit in self.reads]
        signals = self.waves(bits, EVEN ^ (1 << 5))
        held = [(EVEN >> row) & 1 for row in range(16)]
        self.assertEqual(bench.spare_errors(self.time, signals, self.before, VDD, self.reads,
                                            self.final, held, EVEN), (0, 0))

    def test_missing_inputs_fail(self):
        print("no SOUT wave, no TRIP wave and 15 held bits must each fail")
        bits = [bit for _, _, bit in self.reads]
        signals = self.waves(bits, EVEN)
        del signals["sout"]
        with self.assertRaises(measure.MeasureError):
            self.count(signals)
        signals = self.waves(bits, EVEN)
        del signals["trip7"]
        with self.assertRaises(measure.MeasureError):
            self.count(signals)
        with self.assertRaises(measure.MeasureError):
            bench.spare_errors(self.time, self.waves(bits, EVEN), self.before, VDD, self.reads,
                               self.final, self.held[:15], EVEN)


class ReadPower(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0, 100 * NS, 1001)

    def test_core_and_buffers(self):
        print("0.2 mA drawn by the core and 0.5 mA by the buffers at 1.2 V, expect 0.24 and 0.6 mW")
        signals = {"i(vcore)": np.full_like(self.time, -0.2e-3),
                   "i(vlogic)": np.full_like(self.time, -0.5e-3)}
        core, buffers = bench.read_power(self.time, signals, VDD, 10 * NS, 90 * NS)
        self.assertAlmostEqual(core, 0.24, places=9)
        self.assertAlmostEqual(buffers, 0.6, places=9)

    def test_window_only(self):
        print("buffers drawing 1 mA only before 50 ns, window 50 to 90 ns, expect 0 mW")
        signals = {"i(vcore)": np.full_like(self.time, -0.2e-3),
                   "i(vlogic)": np.where(self.time < 50 * NS, -1e-3, 0.0)}
        _, buffers = bench.read_power(self.time, signals, VDD, 50 * NS, 90 * NS)
        self.assertAlmostEqual(buffers, 0.0, places=9)

    def test_missing_supply_fails(self):
        print("no vlogic current, expect a failure")
        with self.assertRaisesRegex(measure.MeasureError, "vlogic"):
            bench.read_power(self.time, {"i(vcore)": np.zeros_like(self.time)}, VDD, 10 * NS, 90 * NS)


if __name__ == "__main__":
    unittest.main()
