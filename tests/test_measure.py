"""Tests of the macro bench figures"""

import math
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import measure  # noqa: E402
from midlife.measure import MeasureError  # noqa: E402

VDD = 1.2
NS = 1e-9


def halves(first_ma, second_ma):
    """A supply current that steps from first_ma to second_ma drawn at 50 ns, over 0 to 100 ns."""
    time = np.array([0.0, 50.0, 50.001, 100.0]) * NS
    current = -np.array([first_ma, first_ma, second_ma, second_ma]) * 1e-3
    return time, current


class MeanPowerMw(unittest.TestCase):

    def test_constant_current(self):
        print("1 mA drawn at 1.2 V, expect 1.2 mW")
        time = np.linspace(0.0, 100.0, 11) * NS
        current = np.full_like(time, -1e-3)
        self.assertAlmostEqual(measure.mean_power_mw(time, current, VDD, 10 * NS, 90 * NS), 1.2, places=9)

    def test_sign_of_a_source(self):
        print("1 mA pushed back into the supply, expect -1.2 mW")
        time = np.linspace(0.0, 100.0, 11) * NS
        current = np.full_like(time, 1e-3)
        self.assertAlmostEqual(measure.mean_power_mw(time, current, VDD, 10 * NS, 90 * NS), -1.2, places=9)

    def test_window_between_samples(self):
        print("a window whose ends fall between samples of a ramp, expect the mean of the ramp")
        time = np.array([0.0, 100.0]) * NS
        current = np.array([0.0, -2e-3])
        power = measure.mean_power_mw(time, current, VDD, 25 * NS, 75 * NS)
        self.assertAlmostEqual(power, 1.2, places=9)

    def test_halves_in_both_orders(self):
        print("1 mA then 3 mA, and 3 mA then 1 mA, over the whole run, expect 2.4 mW")
        for first, second in ((1.0, 3.0), (3.0, 1.0)):
            time, current = halves(first, second)
            power = measure.mean_power_mw(time, current, VDD, 0.0, 100 * NS)
            self.assertAlmostEqual(power, 2.4, delta=1e-4)

    def test_uneven_window_on_the_halves(self):
        print("window 25 to 100 ns: expect 2.8 mW for 1 then 3 mA, 2.0 mW for 3 then 1 mA")
        for first, second, expected in ((1.0, 3.0, 2.8), (3.0, 1.0, 2.0)):
            time, current = halves(first, second)
            power = measure.mean_power_mw(time, current, VDD, 25 * NS, 100 * NS)
            self.assertAlmostEqual(power, expected, delta=1e-4)

    def test_reversed_window_fails(self):
        print("a window from 90 to 10 ns must fail")
        time, current = halves(1.0, 1.0)
        with self.assertRaisesRegex(MeasureError, "reversed"):
            measure.mean_power_mw(time, current, VDD, 90 * NS, 10 * NS)

    def test_empty_window_fails(self):
        print("a window from 50 to 50 ns must fail")
        time, current = halves(1.0, 1.0)
        with self.assertRaises(MeasureError):
            measure.mean_power_mw(time, current, VDD, 50 * NS, 50 * NS)

    def test_window_outside_the_run_fails(self):
        print("windows past either end of the run must fail")
        time, current = halves(1.0, 1.0)
        with self.assertRaisesRegex(MeasureError, "outside"):
            measure.mean_power_mw(time, current, VDD, 50 * NS, 120 * NS)
        with self.assertRaisesRegex(MeasureError, "outside"):
            measure.mean_power_mw(time, current, VDD, -10 * NS, 50 * NS)

    def test_garbled_current_fails(self):
        print("a NaN current, a short wave and unequal lengths must fail")
        time, current = halves(1.0, 1.0)
        current[1] = math.nan
        with self.assertRaises(MeasureError):
            measure.mean_power_mw(time, current, VDD, 10 * NS, 90 * NS)
        with self.assertRaises(MeasureError):
            measure.mean_power_mw([0.0], [-1e-3], VDD, 0.0, 1 * NS)
        with self.assertRaises(MeasureError):
            measure.mean_power_mw(time, current[:3], VDD, 10 * NS, 40 * NS)

    def test_garbled_time_fails(self):
        print("time that goes back or is NaN must fail")
        current = np.full(4, -1e-3)
        with self.assertRaisesRegex(MeasureError, "time"):
            measure.mean_power_mw(np.array([0.0, 60.0, 40.0, 100.0]) * NS, current, VDD, 10 * NS, 90 * NS)
        with self.assertRaisesRegex(MeasureError, "time"):
            measure.mean_power_mw(np.array([0.0, math.nan, 60.0, 100.0]) * NS, current, VDD, 10 * NS, 90 * NS)


class FingerCurrent(unittest.TestCase):

    def test_fingers_either_way_round_add(self):
        print("two fingers, one counted the other way round, expect the sum of both")
        total = measure.finger_current([np.array([1e-6, 2e-6, 3e-6]), np.array([-1e-6, -2e-6, -1e-6])])
        np.testing.assert_allclose(total, [2e-6, 4e-6, 4e-6])
        np.testing.assert_allclose(measure.finger_current([np.array([5e-6, 1e-6])]), [5e-6, 1e-6])

    def test_no_finger_or_unequal_lengths_fail(self):
        print("no finger, or fingers of unequal length, must fail")
        with self.assertRaises(MeasureError):
            measure.finger_current([])
        with self.assertRaises(MeasureError):
            measure.finger_current([np.ones(3), np.ones(2)])


class OverlapCurrentUa(unittest.TestCase):

    def test_known_overlap(self):
        print("10 uA against 4 uA drawn at once, expect 4 uA")
        time = np.linspace(0.0, 10.0, 11) * NS
        first = -10e-6 * np.exp(-((time / NS - 5.0) ** 2))
        second = np.full_like(time, 4e-6)
        self.assertAlmostEqual(measure.overlap_current_ua(time, first, second, 0.0, 10 * NS), 4.0, places=6)
        self.assertAlmostEqual(measure.overlap_current_ua(time, second, first, 0.0, 10 * NS), 4.0, places=6)

    def test_worst_instant_in_both_orders(self):
        print("overlaps of 3 and 1 uA, early and late, expect 3 uA both ways")
        time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
        first = np.array([3.0, 5.0, 1.0, 0.0]) * 1e-6
        second = np.array([5.0, 0.0, 2.0, 3.0]) * 1e-6
        self.assertAlmostEqual(measure.overlap_current_ua(time, first, second, 0.0, 3 * NS), 3.0)
        reverse = time[-1] - time[::-1]
        self.assertAlmostEqual(measure.overlap_current_ua(reverse, first[::-1], second[::-1], 0.0, 3 * NS), 3.0)

    def test_window_excludes_overlap(self):
        print("the 3 uA overlap left out of the window, expect 1 uA")
        time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
        first = np.array([3.0, 5.0, 1.0, 0.0]) * 1e-6
        second = np.array([5.0, 0.0, 2.0, 3.0]) * 1e-6
        self.assertAlmostEqual(measure.overlap_current_ua(time, first, second, 1 * NS, 3 * NS), 1.0)

    def test_no_sample_in_window_fails(self):
        print("a window between two samples must fail")
        time = np.array([0.0, 1.0, 2.0]) * NS
        with self.assertRaises(MeasureError):
            measure.overlap_current_ua(time, np.ones(3), np.ones(3), 0.2 * NS, 0.8 * NS)

    def test_garbled_fails(self):
        print("unequal lengths, empty waves, a NaN and a reversed window must fail")
        time = np.array([0.0, 1.0, 2.0]) * NS
        with self.assertRaises(MeasureError):
            measure.overlap_current_ua(time, np.ones(3), np.ones(2), 0.0, 2 * NS)
        with self.assertRaises(MeasureError):
            measure.overlap_current_ua([], [], [], 0.0, 2 * NS)
        with self.assertRaises(MeasureError):
            measure.overlap_current_ua(time, np.array([1.0, math.nan, 1.0]), np.ones(3), 0.0, 2 * NS)
        with self.assertRaises(MeasureError):
            measure.overlap_current_ua(time, np.ones(3), np.ones(3), 2 * NS, 0.0)


class FirstCrossing(unittest.TestCase):

    def setUp(self):
        # a pulse high from 2 to 6 ns and from 12 to 16 ns, edges 1 ns long
        self.time = np.array([0, 1, 2, 5, 6, 11, 12, 15, 16, 20], dtype=float) * NS
        self.wave = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])

    def test_rising_and_falling(self):
        print("a pulse: expect rising at 1.5 ns and falling at 5.5 ns")
        self.assertAlmostEqual(measure.first_crossing(self.time, self.wave, VDD / 2, True, 0.0) / NS, 1.5)
        self.assertAlmostEqual(measure.first_crossing(self.time, self.wave, VDD / 2, False, 0.0) / NS, 5.5)

    def test_threshold_sets_the_instant(self):
        print("10% and 90% of a rising edge, expect 1.1 and 1.9 ns")
        self.assertAlmostEqual(measure.first_crossing(self.time, self.wave, 0.1 * VDD, True, 0.0) / NS, 1.1)
        self.assertAlmostEqual(measure.first_crossing(self.time, self.wave, 0.9 * VDD, True, 0.0) / NS, 1.9)

    def test_first_after_a_given_time(self):
        print("the second pulse, expect rising at 11.5 ns and falling at 15.5 ns")
        self.assertAlmostEqual(measure.first_crossing(self.time, self.wave, VDD / 2, True, 3 * NS) / NS, 11.5)
        self.assertAlmostEqual(measure.first_crossing(self.time, self.wave, VDD / 2, False, 6 * NS) / NS, 15.5)

    def test_no_crossing_fails(self):
        print("no rising edge after 12 ns must fail")
        with self.assertRaisesRegex(MeasureError, "no rising"):
            measure.first_crossing(self.time, self.wave, VDD / 2, True, 12 * NS)

    def test_garbled_fails(self):
        print("a NaN sample or unequal lengths must fail")
        wave = self.wave.copy()
        wave[3] = math.nan
        with self.assertRaises(MeasureError):
            measure.first_crossing(self.time, wave, VDD / 2, False, 0.0)
        with self.assertRaises(MeasureError):
            measure.first_crossing(self.time, self.wave[:-1], VDD / 2, True, 0.0)


class WordErrors(unittest.TestCase):

    def test_correct_word(self):
        print("0xAAAA read back as 0xAAAA, expect no errors")
        got = [(0xAAAA >> bit) & 1 for bit in range(16)]
        self.assertEqual(measure.word_errors(got, 0xAAAA), 0)

    def test_inverse_word(self):
        print("0x5555 read for 0xAAAA, expect 16 errors")
        got = [(0x5555 >> bit) & 1 for bit in range(16)]
        self.assertEqual(measure.word_errors(got, 0xAAAA), 16)

    def test_one_wrong_and_one_undecided(self):
        print("bit 3 wrong and bit 12 undecided, expect 2 errors")
        got = [(0x00FF >> bit) & 1 for bit in range(16)]
        got[3] = 0
        got[12] = None
        self.assertEqual(measure.word_errors(got, 0x00FF), 2)

    def test_bit_order(self):
        print("bit 0 set for 0x8000, expect 2 errors")
        got = [0] * 16
        got[0] = 1
        self.assertEqual(measure.word_errors(got, 0x8000), 2)

    def test_garbled_fails(self):
        print("a short word, a word too wide and a level of 2 must fail")
        with self.assertRaises(MeasureError):
            measure.word_errors([0] * 15, 0)
        with self.assertRaises(MeasureError):
            measure.word_errors([0] * 16, 0x10000)
        with self.assertRaises(MeasureError):
            measure.word_errors([2] + [0] * 15, 0)


class SampleBits(unittest.TestCase):

    def test_levels_at_an_instant(self):
        print("bus of 4 with bit 2 undecided at 1 ns, expect 1, 0, None, 1")
        time = np.array([0.0, 2.0]) * NS
        signals = {
            "d0": np.array([VDD, VDD]),
            "d1": np.array([0.0, 0.0]),
            "d2": np.array([0.0, VDD]),
            "d3": np.array([VDD, VDD]),
        }
        self.assertEqual(measure.sample_bits(time, signals, "d", 4, 1 * NS, VDD), [1, 0, None, 1])

    def test_missing_signal_fails(self):
        print("a bus without bit 3 must fail")
        time = np.array([0.0, 2.0]) * NS
        signals = {f"d{bit}": np.zeros(2) for bit in range(3)}
        with self.assertRaises(MeasureError):
            measure.sample_bits(time, signals, "d", 4, 1 * NS, VDD)

    def test_outside_the_run_fails(self):
        print("sampling after the run must fail")
        time = np.array([0.0, 2.0]) * NS
        signals = {"d0": np.zeros(2)}
        with self.assertRaises(ValueError):
            measure.sample_bits(time, signals, "d", 1, 3 * NS, VDD)


class PollCycles(unittest.TestCase):

    def test_known_count(self):
        print("POLL at edge 3, BUSY high before edges 4 to 7, expect 5 cycles")
        busy = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0]
        self.assertEqual(measure.poll_cycles(busy, 3), 5)

    def test_shortest_poll(self):
        print("BUSY high before one edge only, expect 2 cycles")
        self.assertEqual(measure.poll_cycles([0, 1, 0], 0), 2)

    def test_first_fall_counts(self):
        print("BUSY falls, rises again and falls, expect the first fall")
        self.assertEqual(measure.poll_cycles([0, 1, 1, 0, 1, 1, 1, 0], 0), 3)
        self.assertEqual(measure.poll_cycles([0, 1, 1, 1, 1, 0, 1, 0], 0), 5)

    def test_undecided_fails(self):
        print("BUSY undecided while the poll runs must fail")
        with self.assertRaisesRegex(MeasureError, "undecided"):
            measure.poll_cycles([0, 1, 1, None, 1, 0], 0)
        with self.assertRaises(MeasureError):
            measure.poll_cycles([0, None, 1, 1, 0], 0)

    def test_never_rises_fails(self):
        print("BUSY low after the poll edge must fail")
        with self.assertRaisesRegex(MeasureError, "did not rise"):
            measure.poll_cycles([0, 0, 0, 0], 0)

    def test_never_falls_fails(self):
        print("BUSY high to the end must fail")
        with self.assertRaisesRegex(MeasureError, "never fell"):
            measure.poll_cycles([0, 1, 1, 1], 0)

    def test_poll_edge_out_of_range_fails(self):
        print("a poll edge at the last edge or before the first must fail")
        with self.assertRaises(MeasureError):
            measure.poll_cycles([0, 1, 0], 2)
        with self.assertRaises(MeasureError):
            measure.poll_cycles([0, 1, 0], -1)

    def test_garbled_level_fails(self):
        print("a BUSY level of 2 or 0.5 must fail")
        with self.assertRaises(MeasureError):
            measure.poll_cycles([0, 1, 2, 0], 0)
        with self.assertRaises(MeasureError):
            measure.poll_cycles([0, 1, 0.5, 0], 0)


def bus_wave(levels, edges):
    """A wave on a 10 ps grid from 0 to 40 ns: levels[0] first, then a 1 ns ramp to levels[k] from edges[k - 1] ns."""
    time = np.linspace(0.0, 40.0, 4001)
    knots, values = [0.0], [levels[0] * VDD]
    for start, level in zip(edges, levels[1:]):
        knots += [start, start + 1.0]
        values += [values[-1], level * VDD]
    knots.append(40.0)
    values.append(values[-1])
    return time * NS, np.interp(time, knots, values)


class ClockToOutput(unittest.TestCase):

    def test_known_delay(self):
        print("read at 10 ns, dout0 rising from 12 ns and dout1 falling from 11 ns, expect 2.9 ns on dout0")
        time, rising = bus_wave([0, 1], [12.0])
        _, falling = bus_wave([1, 0], [11.0])
        signals = {"dout0": rising, "dout1": falling}
        delay, index, bit = measure.clock_to_output(time, signals, "dout", 2, [(10 * NS, 20 * NS, 0b01)], VDD)
        self.assertAlmostEqual(delay / NS, 2.9, places=6)
        self.assertEqual((index, bit), (0, 0))

    def test_bit_that_stays_counts_zero(self):
        print("a bit already at its rail at the edge, expect 0 ns")
        time, held = bus_wave([1], [])
        delay, _, _ = measure.clock_to_output(time, {"dout0": held}, "dout", 1, [(10 * NS, 20 * NS, 1)], VDD)
        self.assertEqual(delay, 0.0)

    def test_glitch_counts_until_it_returns(self):
        print("a bit that dips at 14 ns and is back by 16 ns, expect 15.9 - 10 = 5.9 ns")
        time, dip = bus_wave([1, 0, 1], [14.0, 15.0])
        delay, _, _ = measure.clock_to_output(time, {"dout0": dip}, "dout", 1, [(10 * NS, 20 * NS, 1)], VDD)
        self.assertAlmostEqual(delay / NS, 5.9, places=6)

    def test_slowest_read_in_both_orders(self):
        print("reads at 10 and 20 ns settling after 2.9 and 1.9 ns, and the other way round, expect 2.9 ns")
        reads = [(10 * NS, 20 * NS, 1), (20 * NS, 30 * NS, 0)]
        for edges, slowest in (([12.0, 21.0], 0), ([11.0, 22.0], 1)):
            time, wave = bus_wave([0, 1, 0], edges)
            delay, index, _ = measure.clock_to_output(time, {"dout0": wave}, "dout", 1, reads, VDD)
            self.assertAlmostEqual(delay / NS, 2.9, places=6)
            self.assertEqual(index, slowest)

    def test_unsettled_or_wrong_word_fails(self):
        print("a bit still rising at the sample edge, or settled on the other rail, must fail")
        time, late = bus_wave([0, 1], [19.5])
        with self.assertRaisesRegex(MeasureError, "dout0"):
            measure.clock_to_output(time, {"dout0": late}, "dout", 1, [(10 * NS, 20 * NS, 1)], VDD)
        time, early = bus_wave([0, 1], [12.0])
        with self.assertRaisesRegex(MeasureError, "outside"):
            measure.clock_to_output(time, {"dout0": early}, "dout", 1, [(10 * NS, 20 * NS, 0)], VDD)

    def test_missing_or_garbled_input_fails(self):
        print("a missing bit, a NaN, no reads, a word too wide and a window past the run must fail")
        time, wave = bus_wave([0, 1], [12.0])
        read = [(10 * NS, 20 * NS, 1)]
        with self.assertRaisesRegex(MeasureError, "dout1"):
            measure.clock_to_output(time, {"dout0": wave}, "dout", 2, read, VDD)
        broken = wave.copy()
        broken[1500] = math.nan
        with self.assertRaises(MeasureError):
            measure.clock_to_output(time, {"dout0": broken}, "dout", 1, read, VDD)
        with self.assertRaises(MeasureError):
            measure.clock_to_output(time, {"dout0": wave}, "dout", 1, [], VDD)
        with self.assertRaises(MeasureError):
            measure.clock_to_output(time, {"dout0": wave}, "dout", 1, [(10 * NS, 20 * NS, 2)], VDD)
        with self.assertRaises(MeasureError):
            measure.clock_to_output(time, {"dout0": wave}, "dout", 1, [(30 * NS, 50 * NS, 1)], VDD)


class OutputHold(unittest.TestCase):

    def test_known_hold(self):
        print("sampled at 20 ns, dout0 falling from 25.4 ns and dout1 steady, expect 5.5 ns on dout0")
        time, falling = bus_wave([1, 0], [25.4])
        _, steady = bus_wave([0], [])
        signals = {"dout0": falling, "dout1": steady}
        hold, index, bit = measure.output_hold(time, signals, "dout", 2, [(20 * NS, 30 * NS, 0b01)], VDD)
        self.assertAlmostEqual(hold / NS, 5.5, places=6)
        self.assertEqual((index, bit), (0, 0))

    def test_earliest_read_in_both_orders(self):
        print("holds of 5.5 and 3.1 ns, and the other way round, expect 3.1 ns")
        reads = [(10 * NS, 20 * NS, 1), (20 * NS, 30 * NS, 0)]
        for edges, earliest in (([15.4, 23.0], 1), ([13.0, 25.4], 0)):
            time, wave = bus_wave([1, 0, 1], edges)
            hold, index, _ = measure.output_hold(time, {"dout0": wave}, "dout", 1, reads, VDD)
            self.assertAlmostEqual(hold / NS, 3.1, places=6)
            self.assertEqual(index, earliest)

    def test_no_change_fails(self):
        print("DOUT steady after every sample edge must fail")
        time, steady = bus_wave([1], [])
        with self.assertRaisesRegex(MeasureError, "no dout bit"):
            measure.output_hold(time, {"dout0": steady}, "dout", 1, [(20 * NS, 30 * NS, 1)], VDD)

    def test_wrong_at_the_sample_edge_fails(self):
        print("a bit off its rail at the sample edge must fail")
        time, wave = bus_wave([0, 1], [19.5])
        with self.assertRaisesRegex(MeasureError, "outside"):
            measure.output_hold(time, {"dout0": wave}, "dout", 1, [(20 * NS, 30 * NS, 1)], VDD)

    def test_missing_input_fails(self):
        print("a missing bit and a window past the run must fail")
        time, wave = bus_wave([1, 0], [25.4])
        with self.assertRaises(MeasureError):
            measure.output_hold(time, {"dout1": wave}, "dout", 1, [(20 * NS, 30 * NS, 1)], VDD)
        with self.assertRaises(MeasureError):
            measure.output_hold(time, {"dout0": wave}, "dout", 1, [(30 * NS, 45 * NS, 0)], VDD)


if __name__ == "__main__":
    unittest.main()
