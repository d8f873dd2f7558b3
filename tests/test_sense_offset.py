"""Tests of the sense amplifier's offset bisection reading"""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import sense_offset, spice  # noqa: E402

VDD = 1.2
CASES = ROOT / "tests" / "cases" / "sense_offset"


def records(offset_mv, vdd=VDD):
    """END and STEP records of an ideal amplifier whose DOUT rises above offset_mv."""
    def read(dv):
        return (vdd if 1000 * dv > offset_mv else 0.0), dv
    low, high = sense_offset.LOW_MV / 1000, sense_offset.HIGH_MV / 1000
    ends = [[dv, *read(dv)] for dv in (low, high)]
    steps = []
    for index in range(sense_offset.STEPS):
        middle = (low + high) / 2
        dout, split = read(middle)
        steps.append([index, middle, dout, split])
        if dout > vdd / 2:
            high = middle
        else:
            low = middle
    return ends, steps


class OffsetReading(unittest.TestCase):

    def test_known_offset(self):
        print("an amplifier that flips at +37 mV, expect 37 mV within the 0.2 mV resolution")
        ends, steps = records(37.0)
        offset = sense_offset.offset_mv(ends, steps, VDD)
        self.assertLess(abs(offset - 37.0), sense_offset.resolution_mv())

    def test_sign_shows(self):
        print("the same amplifier with the sign swapped, expect -37 mV")
        ends, steps = records(-37.0)
        self.assertLess(abs(sense_offset.offset_mv(ends, steps, VDD) + 37.0), sense_offset.resolution_mv())

    def test_resolution(self):
        print("ten steps over +-100 mV, expect a resolution of 200/1024 mV")
        self.assertAlmostEqual(sense_offset.resolution_mv(), 200 / 1024)

    def test_printed_run(self):
        print("a run's log as ngspice printed it, six digits, expect -25.098 mV")
        output = (CASES / "tt.log").read_text()
        ends, steps = spice.records(output, "END", 3), spice.records(output, "STEP", 4)
        self.assertAlmostEqual(sense_offset.offset_mv(ends, steps, VDD), -25.098, places=2)

    def test_swapped_ends_fail(self):
        print("DOUT high at the low end and low at the high end, must fail")
        ends, steps = records(37.0)
        ends[0][1], ends[1][1] = VDD, 0.0
        with self.assertRaisesRegex(sense_offset.OffsetError, "outside"):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_offset_outside_bracket_fails(self):
        print("an amplifier that never flips within +-100 mV, must fail")
        ends, steps = records(150.0)
        with self.assertRaisesRegex(sense_offset.OffsetError, "outside"):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_wrong_middle_fails(self):
        print("a step that asks for another split than the bracket's middle, must fail")
        ends, steps = records(37.0)
        steps[4][1] += 0.001
        with self.assertRaisesRegex(sense_offset.OffsetError, "step 4"):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_decision_against_bracket_fails(self):
        print("a step whose DOUT disagrees with the next step's middle, must fail")
        ends, steps = records(37.0)
        steps[2][2] = VDD - steps[2][2]
        with self.assertRaises(sense_offset.OffsetError):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_missing_step_fails(self):
        print("nine steps of ten, must fail")
        ends, steps = records(37.0)
        with self.assertRaisesRegex(sense_offset.OffsetError, "9 bisection steps"):
            sense_offset.offset_mv(ends, steps[:-1], VDD)

    def test_missing_end_fails(self):
        print("one end record, must fail")
        ends, steps = records(37.0)
        with self.assertRaisesRegex(sense_offset.OffsetError, "two end records"):
            sense_offset.offset_mv(ends[:1], steps, VDD)

    def test_undecided_dout_fails(self):
        print("DOUT at half the supply in a step, must fail")
        ends, steps = records(37.0)
        steps[6][2] = VDD / 2
        with self.assertRaisesRegex(sense_offset.OffsetError, "neither low nor high"):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_wrong_split_fails(self):
        print("a split at SAE twice the one asked for, must fail")
        ends, steps = records(37.0)
        steps[0][3], steps[1][3] = 0.1, 2 * steps[1][1]
        with self.assertRaisesRegex(sense_offset.OffsetError, "split at SAE"):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_not_a_number_fails(self):
        print("a DOUT that is not a number, must fail")
        ends, steps = records(37.0)
        steps[3][2] = float("nan")
        with self.assertRaisesRegex(sense_offset.OffsetError, "finite"):
            sense_offset.offset_mv(ends, steps, VDD)

    def test_garbled_log_fails(self):
        print("a log with a garbled STEP line, must fail")
        output = (CASES / "garbled.log").read_text()
        with self.assertRaises(spice.SpiceError):
            spice.records(output, "STEP", 4)


if __name__ == "__main__":
    unittest.main()
