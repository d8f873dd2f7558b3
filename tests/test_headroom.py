"""Aging headroom measurements"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from midlife import headroom
from midlife.headroom import HeadroomError

SUPPLY = 1.2
CASES = Path(__file__).resolve().parent / "cases" / "headroom"


def sweep(state, trip, step=0.001):
    """Bitline from VDD to 0 with a cell that holds state until the bitline reaches trip."""
    bitline = np.round(np.arange(SUPPLY, -step / 2, -step), 6)
    flipped = bitline <= trip + 1e-9
    high = np.where(flipped, 0.05, 1.15)
    if state == 1:
        return bitline, high, SUPPLY - high
    return bitline, SUPPLY - high, high


class WriteTrip(unittest.TestCase):

    def test_write_of_0(self):
        print("cell holding 1 flips at 420 mV, expect 420 mV")
        self.assertAlmostEqual(headroom.write_trip(*sweep(1, 0.42), 1, 0.2), 0.42, delta=1e-6)

    def test_write_of_1(self):
        print("cell holding 0 flips at 210 mV, expect 210 mV")
        self.assertAlmostEqual(headroom.write_trip(*sweep(0, 0.21), 0, 0.2), 0.21, delta=1e-6)

    def test_state_swapped(self):
        print("a sweep of a cell holding 0 read as holding 1 with its lobe open must fail")
        with self.assertRaisesRegex(HeadroomError, "lost its state"):
            headroom.write_trip(*sweep(0, 0.21), 1, 0.2)

    def test_lost_with_closed_lobe(self):
        print("a cell holding 1 already flipped at the top, read lobe closed, expect the top, 1.2 V")
        self.assertAlmostEqual(headroom.write_trip(*sweep(1, 1.5), 1, 0.0), SUPPLY, delta=1e-6)

    def test_lost_with_open_lobe(self):
        print("the same with a read lobe of 50 mV must fail")
        with self.assertRaisesRegex(HeadroomError, "lost its state"):
            headroom.write_trip(*sweep(1, 1.5), 1, 0.05)

    def test_never_flips(self):
        print("a cell that holds down to a bitline at ground must fail")
        with self.assertRaisesRegex(HeadroomError, "never flips"):
            headroom.write_trip(*sweep(1, -0.1), 1, 0.2)

    def test_rising_sweep(self):
        print("a bitline that rises must fail")
        bitline, q, qb = sweep(1, 0.42)
        with self.assertRaisesRegex(HeadroomError, "fall"):
            headroom.write_trip(bitline[::-1].copy(), q[::-1].copy(), qb[::-1].copy(), 1, 0.2)

    def test_not_finite(self):
        print("a NaN in q must fail")
        bitline, q, qb = sweep(1, 0.42)
        q[100] = np.nan
        with self.assertRaisesRegex(HeadroomError, "finite"):
            headroom.write_trip(bitline, q, qb, 1, 0.2)

    def test_short_or_bad_state(self):
        print("three points, or a state of 2, must fail")
        with self.assertRaises(HeadroomError):
            headroom.write_trip([1.2, 0.6, 0.0], [1.2, 1.2, 0.0], [0.0, 0.0, 1.2], 1, 0.2)
        with self.assertRaises(HeadroomError):
            headroom.write_trip(*sweep(1, 0.42), 2, 0.2)


class ReadSweep(unittest.TestCase):

    def test_case_file(self):
        print("the known case's write of 0 at 0 mV, expect 121 rows from 1.2 V with q high")
        bitline, q, qb = headroom.read_sweep(CASES / "known" / "write0_0mv.txt")
        self.assertEqual(len(bitline), 121)
        self.assertAlmostEqual(bitline[0], 1.2)
        self.assertGreater(q[0], qb[0])

    def test_garbled_missing_empty(self):
        print("a NaN, a missing file, an empty file, a short row and no header must fail")
        with self.assertRaisesRegex(HeadroomError, "finite"):
            headroom.read_sweep(CASES / "garbled" / "write0_75mv.txt")
        with self.assertRaisesRegex(HeadroomError, "missing"):
            headroom.read_sweep(CASES / "missing" / "write0_75mv.txt")
        text = (CASES / "known" / "write0_0mv.txt").read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.txt"
            path.write_text("")
            with self.assertRaisesRegex(HeadroomError, "empty"):
                headroom.read_sweep(path)
            path.write_text("\n".join(text[:5] + [" 1.0 0.5"] + text[5:]) + "\n")
            with self.assertRaisesRegex(HeadroomError, "three columns"):
                headroom.read_sweep(path)
            path.write_text("\n".join(text[1:]) + "\n")
            with self.assertRaisesRegex(HeadroomError, "header"):
                headroom.read_sweep(path)


class LimitShift(unittest.TestCase):
    SHIFTS = list(range(0, 601, 25))

    def test_linear_crossing(self):
        print("margin 200 - 0.5 s crosses 60 mV at 280 mV")
        margins = [200 - 0.5 * shift for shift in self.SHIFTS]
        self.assertEqual(headroom.limit_shift(self.SHIFTS, margins, 60), (280.0, True))

    def test_interpolated_between_points(self):
        print("margin 200 - 0.41 s crosses 60 mV at 341.5 mV, between the grid points 325 and 350 mV")
        margins = [200 - 0.41 * shift for shift in self.SHIFTS]
        shift, reached = headroom.limit_shift(self.SHIFTS, margins, 60)
        self.assertTrue(reached)
        self.assertAlmostEqual(shift, 140 / 0.41, places=6)

    def test_never_reached(self):
        print("margin 200 - 0.1 s stays above 60 mV, expect 600 mV as a lower bound")
        margins = [200 - 0.1 * shift for shift in self.SHIFTS]
        self.assertEqual(headroom.limit_shift(self.SHIFTS, margins, 60), (600.0, False))

    def test_below_when_fresh(self):
        print("a margin of 50 mV at no shift, expect 0 mV")
        self.assertEqual(headroom.limit_shift([0, 25, 50], [50, 40, 30], 60), (0.0, True))

    def test_first_of_two_crossings(self):
        print("a margin that dips below 60 mV at 50 mV and recovers, expect the first crossing, 37.5 mV")
        shift, reached = headroom.limit_shift([0, 25, 50, 75], [100, 80, 40, 90], 60)
        self.assertTrue(reached)
        self.assertAlmostEqual(shift, 37.5)

    def test_bad_inputs(self):
        print("unequal lengths, falling shifts and a NaN margin must fail")
        with self.assertRaises(HeadroomError):
            headroom.limit_shift([0, 25], [100], 60)
        with self.assertRaises(HeadroomError):
            headroom.limit_shift([25, 0], [100, 50], 60)
        with self.assertRaises(HeadroomError):
            headroom.limit_shift([0, 25], [100, math.nan], 60)


class FirstLimit(unittest.TestCase):

    def test_earlier_in_either_order(self):
        print("read at 345 mV and hold at 575 mV, in both orders, expect read at 345 mV")
        crossings = {"hold_snm": (575.0, True), "read_snm": (345.0, True), "write_trip": (600.0, False)}
        self.assertEqual(headroom.first_limit(crossings), ("read_snm", 345.0, False))
        reordered = dict(reversed(list(crossings.items())))
        self.assertEqual(headroom.first_limit(reordered), ("read_snm", 345.0, False))
        swapped = {"hold_snm": (345.0, True), "read_snm": (575.0, True), "write_trip": (600.0, False)}
        self.assertEqual(headroom.first_limit(swapped), ("hold_snm", 345.0, False))

    def test_none_reached(self):
        print("no margin reaches its limit up to 600 mV, expect 600 mV as a lower bound")
        crossings = {"hold_snm": (600.0, False), "read_snm": (600.0, False)}
        self.assertEqual(headroom.first_limit(crossings), (None, 600.0, True))

    def test_bad_inputs(self):
        print("no margins, and unreached margins over different ranges, must fail")
        with self.assertRaises(HeadroomError):
            headroom.first_limit({})
        with self.assertRaises(HeadroomError):
            headroom.first_limit({"hold_snm": (600.0, False), "read_snm": (500.0, False)})


class Ratio(unittest.TestCase):

    def test_ratio(self):
        print("345 mV over a 57.5 mV trip, expect 6")
        self.assertAlmostEqual(headroom.headroom(345.0, 57.5), 6.0)

    def test_bad_trip(self):
        print("a trip of 0 mV or NaN must fail")
        with self.assertRaises(HeadroomError):
            headroom.headroom(345.0, 0.0)
        with self.assertRaises(HeadroomError):
            headroom.headroom(345.0, math.nan)


class Checks(unittest.TestCase):
    SHIFTS = (0, 75)

    def test_shifts_on_a_drawn_value(self):
        print("a drawn value of 3.43 mV in both passes, read-backs 3.43 and 78.43 mV")
        drawn = [[0, 0.00343], [1, 0.00343]]
        applied = [[0, 0, 0.00343], [0, 75, 0.07843], [1, 0, 0.00343], [1, 75, 0.07843]]
        self.assertAlmostEqual(headroom.check_shifts(drawn, applied, self.SHIFTS, 2), 0.00343)

    def test_shift_of_wrong_sign(self):
        print("a read-back of -75 mV must fail")
        drawn = [[0, 0.0], [1, 0.0]]
        applied = [[0, 0, 0.0], [0, 75, -0.075], [1, 0, 0.0], [1, 75, 0.075]]
        with self.assertRaisesRegex(HeadroomError, "DELVTO reads"):
            headroom.check_shifts(drawn, applied, self.SHIFTS, 2)

    def test_weakening_load(self):
        print("currents of 40 and 35 uA fall with the shift, expect them back")
        self.assertEqual(headroom.check_weakens([[0, 40e-6], [75, 35e-6]], self.SHIFTS), [40e-6, 35e-6])

    def test_strengthening_load(self):
        print("currents of 35 and 40 uA rise with the shift, or a negative current, must fail")
        with self.assertRaisesRegex(HeadroomError, "does not weaken"):
            headroom.check_weakens([[0, 35e-6], [75, 40e-6]], self.SHIFTS)
        with self.assertRaisesRegex(HeadroomError, "no current"):
            headroom.check_weakens([[0, -40e-6], [75, -45e-6]], self.SHIFTS)
        with self.assertRaisesRegex(HeadroomError, "one load current"):
            headroom.check_weakens([[0, 40e-6]], self.SHIFTS)


if __name__ == "__main__":
    unittest.main()
