"""Tests of the trip-shift bisection figures"""

import math
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import bisect  # noqa: E402
from midlife.bisect import BisectError  # noqa: E402


class TripsMv(unittest.TestCase):

    def test_middle_of_last_interval(self):
        print("intervals 40 to 41 mV and 63 to 64 mV, expect 40.5 and 63.5 mV")
        trips = bisect.trips_mv([(1, 0.063, 0.064), (0, 0.040, 0.041)], 2)
        self.assertAlmostEqual(trips[0], 40.5, places=9)
        self.assertAlmostEqual(trips[1], 63.5, places=9)

    def test_rows_in_either_order(self):
        print("the same rows given in both orders, expect the same trips")
        rows = [(0, 0.010, 0.011), (1, 0.090, 0.091), (2, 0.050, 0.051)]
        self.assertEqual(bisect.trips_mv(rows, 3), bisect.trips_mv(rows[::-1], 3))

    def test_reversed_interval_fails(self):
        print("an interval from 50 down to 49 mV must fail")
        with self.assertRaisesRegex(BisectError, "reversed"):
            bisect.trips_mv([(0, 0.050, 0.049)], 1)

    def test_missing_row_fails(self):
        print("one row for two cells must fail")
        with self.assertRaises(BisectError):
            bisect.trips_mv([(0, 0.040, 0.041)], 2)

    def test_repeated_cell_fails(self):
        print("cell 0 twice and cell 1 never must fail")
        with self.assertRaisesRegex(BisectError, "repeated"):
            bisect.trips_mv([(0, 0.040, 0.041), (0, 0.050, 0.051)], 2)

    def test_cell_out_of_range_fails(self):
        print("cell 2 of two must fail")
        with self.assertRaisesRegex(BisectError, "out of range"):
            bisect.trips_mv([(0, 0.040, 0.041), (2, 0.050, 0.051)], 2)

    def test_fractional_cell_fails(self):
        print("cell 1.5 must fail")
        with self.assertRaisesRegex(BisectError, "cell"):
            bisect.trips_mv([(0, 0.040, 0.041), (1.5, 0.050, 0.051)], 2)

    def test_short_row_fails(self):
        print("a row without its high end must fail")
        with self.assertRaisesRegex(BisectError, "cell, low and high"):
            bisect.trips_mv([(0, 0.040)], 1)

    def test_garbled_value_fails(self):
        print("a text or NaN bound must fail")
        with self.assertRaises(BisectError):
            bisect.trips_mv([(0, "0.040", 0.041)], 1)
        with self.assertRaises(BisectError):
            bisect.trips_mv([(0, 0.040, math.nan)], 1)


class FractionAtOrBelow(unittest.TestCase):

    def test_known_fraction(self):
        print("trips 20, 50, 50.1 and 80 mV at 50 mV, expect 0.5")
        self.assertEqual(bisect.fraction_at_or_below([20.0, 50.0, 50.1, 80.0], 50), 0.5)
        self.assertEqual(bisect.fraction_at_or_below([80.0, 50.1, 50.0, 20.0], 50), 0.5)

    def test_threshold_edges(self):
        print("every cell above, and every cell at or below")
        self.assertEqual(bisect.fraction_at_or_below([40.0, 45.0], 30), 0.0)
        self.assertEqual(bisect.fraction_at_or_below([40.0, 45.0], 45), 1.0)

    def test_no_cells_fails(self):
        print("no cells must fail")
        with self.assertRaises(BisectError):
            bisect.fraction_at_or_below([], 50)

    def test_not_finite_fails(self):
        print("a NaN trip or threshold must fail")
        with self.assertRaises(BisectError):
            bisect.fraction_at_or_below([40.0, math.nan], 50)
        with self.assertRaises(BisectError):
            bisect.fraction_at_or_below([40.0], math.nan)


class LargestMagnitude(unittest.TestCase):

    def test_negative_is_largest(self):
        print("3, -7 and 5 mV in both orders, expect 7 mV")
        self.assertAlmostEqual(bisect.largest_magnitude([0.003, -0.007, 0.005]), 0.007)
        self.assertAlmostEqual(bisect.largest_magnitude([0.005, -0.007, 0.003]), 0.007)

    def test_positive_is_largest(self):
        print("9, -2 mV in both orders, expect 9 mV")
        self.assertAlmostEqual(bisect.largest_magnitude([0.009, -0.002]), 0.009)
        self.assertAlmostEqual(bisect.largest_magnitude([-0.002, 0.009]), 0.009)

    def test_empty_fails(self):
        print("no node voltages must fail")
        with self.assertRaises(BisectError):
            bisect.largest_magnitude([])

    def test_garbled_fails(self):
        print("a NaN or text voltage must fail")
        with self.assertRaises(BisectError):
            bisect.largest_magnitude([0.001, math.nan])
        with self.assertRaises(BisectError):
            bisect.largest_magnitude([0.001, "0.002"])


class AtBracketEdge(unittest.TestCase):

    def test_first_and_last_interval(self):
        print("bracket 0 to 128 mV in 7 steps, expect the cells at 0.5 and 127.5 mV only")
        trips = [0.5, 1.5, 64.5, 126.5, 127.5]
        self.assertEqual(bisect.at_bracket_edge(trips, 0.0, 128.0, 7), 2)
        self.assertEqual(bisect.at_bracket_edge(trips[::-1], 0.0, 128.0, 7), 2)

    def test_fewer_steps_widen_the_edge(self):
        print("bracket 0 to 128 mV in 6 steps, expect 1.5 and 126.5 mV counted too")
        self.assertEqual(bisect.at_bracket_edge([0.5, 1.5, 64.5, 126.5, 127.5], 0.0, 128.0, 6), 4)

    def test_no_cells_fails(self):
        print("no cells must fail")
        with self.assertRaises(BisectError):
            bisect.at_bracket_edge([], 0.0, 128.0, 7)

    def test_reversed_bracket_fails(self):
        print("a bracket from 128 down to 0 mV must fail")
        with self.assertRaises(BisectError):
            bisect.at_bracket_edge([64.5], 128.0, 0.0, 7)

    def test_garbled_fails(self):
        print("a NaN trip or no steps must fail")
        with self.assertRaises(BisectError):
            bisect.at_bracket_edge([64.5, math.nan], 0.0, 128.0, 7)
        with self.assertRaises(BisectError):
            bisect.at_bracket_edge([64.5], 0.0, 128.0, 0)


class CapacitanceFf(unittest.TestCase):

    def test_known_steps(self):
        print("0.2 fC giving 100 mV on q and 50 mV on qb, expect 2 and 4 fF")
        q_cap, qb_cap = bisect.capacitance_ff(0.2, 0.010, 0.110, 0.020, 0.070)
        self.assertAlmostEqual(q_cap, 2.0, places=9)
        self.assertAlmostEqual(qb_cap, 4.0, places=9)

    def test_nodes_keep_their_order(self):
        print("the steps swapped between nodes, expect 4 and 2 fF")
        q_cap, qb_cap = bisect.capacitance_ff(0.2, 0.020, 0.070, 0.010, 0.110)
        self.assertAlmostEqual(q_cap, 4.0, places=9)
        self.assertAlmostEqual(qb_cap, 2.0, places=9)

    def test_swapped_before_and_after_fails(self):
        print("a node that falls under a positive charge must fail")
        with self.assertRaisesRegex(BisectError, "q node"):
            bisect.capacitance_ff(0.2, 0.110, 0.010, 0.020, 0.070)
        with self.assertRaisesRegex(BisectError, "qb node"):
            bisect.capacitance_ff(0.2, 0.010, 0.110, 0.070, 0.020)

    def test_no_step_fails(self):
        print("a node that does not move must fail")
        with self.assertRaises(BisectError):
            bisect.capacitance_ff(0.2, 0.010, 0.010, 0.020, 0.070)

    def test_garbled_fails(self):
        print("a NaN voltage or charge must fail")
        with self.assertRaises(BisectError):
            bisect.capacitance_ff(0.2, 0.010, math.nan, 0.020, 0.070)
        with self.assertRaises(BisectError):
            bisect.capacitance_ff(math.nan, 0.010, 0.110, 0.020, 0.070)


if __name__ == "__main__":
    unittest.main()
