"""Tests of the column testbench's bitline split reading"""

import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import scratch_deck  # noqa: E402
from midlife import spice  # noqa: E402

DECK = ROOT / "benches" / "column.sp"
VDD = 1.2

# Stand-ins with no transistors. One bitline stays at VDD and the other sits below it by a
# chosen split in each cycle, so the deck's own measurement at the rise of SAE has a known
# answer. The buffers are ideal, and the cells and DOUT give the values the deck expects.
CELL = """
.subckt stand_in_cell vss
vq q vss {vdd*middle}
vqb qb vss {vdd*(1-middle)}
.ends
.subckt stand_in_latch vss
rhold hold vss 1meg
rhold_b hold_b vss 1meg
.ends
"""


def stand_ins(splits, low_line):
    """Array, periphery and buffers; splits[c] is the split in volts during cycle c."""
    cells = "\n".join(f"xcell{row} vss stand_in_cell" for row in range(16))
    wordlines = " ".join(f"wl{row}" for row in range(16))
    points = []
    for cycle, split in enumerate(splits):
        start, end = cycle * 10 + 0.5, cycle * 10 + 9.5
        points += [f"{start}n {VDD - split}", f"{end}n {VDD - split}"]
    high, low = ("bl", "blb") if low_line == "blb" else ("blb", "bl")
    return f""".param vdd={VDD}
{CELL}
.subckt array_column bl blb {wordlines} vdd vss
{cells}
.ends
.subckt periphery bl blb pre_n sae wden data dout vdd vss
vhigh {high} 0 {VDD}
vlow {low} 0 pwl(0 {VDD} {' '.join(points)})
vdout dout 0 pwl(0 0 25.5n 0 25.6n {{vdd*(1-middle)}} 35.5n {{vdd*(1-middle)}} 35.6n {{vdd*middle}}
+ 65.5n {{vdd*middle}} 65.6n {{vdd*middle}} 75.5n {{vdd*middle}} 75.6n {{vdd*(1-middle)}})
xsa vss stand_in_latch
.ends
.subckt sg13g2_buf_2 x a vdd vss
ebuf x 0 a 0 1
.ends
.subckt sg13g2_buf_8 x a vdd vss
ebuf x 0 a 0 1
.ends
"""


def split_mv(splits, low_line="blb", drop=None):
    """The deck's bitline_split_mv with the stand-ins."""
    text = DECK.read_text()
    text = text.replace(".include spice/levels/array_column.spice", stand_ins(splits, low_line))
    text = text.replace(".include spice/levels/periphery.spice", "")
    output = scratch_deck.run(text, "column", drop)
    found = re.findall(r"^bitline_split_mv = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError("no bitline split printed")
    return float(found[0])


class SplitReading(unittest.TestCase):

    def test_known_split(self):
        print("300 mV between the bitlines in every cycle, expect 300 mV")
        self.assertAlmostEqual(split_mv([0.3] * 8), 300, delta=1)

    def test_smallest_read_in_both_orders(self):
        print("reads of cycles 2 and 3 with 200 and 500 mV, in both orders, expect 200 mV")
        first = [0.3, 0.3, 0.2, 0.5, 0.3, 0.3, 0.3, 0.3]
        second = [0.3, 0.3, 0.5, 0.2, 0.3, 0.3, 0.3, 0.3]
        self.assertAlmostEqual(split_mv(first), 200, delta=1)
        self.assertAlmostEqual(split_mv(second), 200, delta=1)

    def test_writes_are_not_reads(self):
        print("50 mV only in the write cycles 0, 1, 4 and 5, expect the reads' 300 mV")
        splits = [0.05, 0.05, 0.3, 0.3, 0.05, 0.05, 0.3, 0.3]
        self.assertAlmostEqual(split_mv(splits), 300, delta=1)

    def test_either_bitline_low(self):
        print("BL below BLB by 250 mV, expect 250 mV")
        self.assertAlmostEqual(split_mv([0.25] * 8, low_line="bl"), 250, delta=1)

    def test_missing_sense_enable_fails(self):
        print("the deck without its SAE source, must fail")
        with self.assertRaises(spice.SpiceError):
            split_mv([0.3] * 8, drop="vsae ")


if __name__ == "__main__":
    unittest.main()
