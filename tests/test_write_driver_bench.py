"""Tests of the write driver testbench's margin reading"""

import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import scratch_deck  # noqa: E402
from midlife import spice  # noqa: E402

DECK = ROOT / "benches" / "write_driver.sp"

# Stand-ins with no transistors: the cell's q and qb swap at a chosen time for each value
# (or never), so the deck's own measurement sees nodes with a known crossing.
STAND_INS = """
.param vdd=1.2
.subckt write_driver bl blb data wden vdd vss
rbl bl vdd 1meg
rblb blb vdd 1meg
.ends
.subckt bitcell bl blb wl vdd vss
vq q 0 pwl(0 {{vdd*(1-value)}} {{tswap-0.1n}} {{vdd*(1-value)}} {{tswap+0.1n}} {{vdd*value}})
vqb qb 0 pwl(0 {{vdd*value}} {{tswap-0.1n}} {{vdd*value}} {{tswap+0.1n}} {{vdd*(1-value)}})
.ends
.param tswap={{value > 0.5 ? {one} : {zero}}}
"""


def figures(zero_ns, one_ns, drop=None):
    """Run the deck with the stand-ins; the cell swaps at zero_ns or one_ns (None: never)."""
    never = "1u"
    text = DECK.read_text().replace(".include spice/bitcell.spice", "")
    text = text.replace(".param value=0", ".param value=0" + STAND_INS.format(
        zero=f"{zero_ns}n" if zero_ns is not None else never,
        one=f"{one_ns}n" if one_ns is not None else never))
    output = scratch_deck.run(text, "write_driver", drop)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+_ps) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


class MarginReading(unittest.TestCase):

    def test_known_margin(self):
        print("both writes flip at 3.0 ns and WL falls at 5.0 ns, expect 2000 ps of margin")
        result = figures(3.0, 3.0)
        self.assertAlmostEqual(result["write_margin_ps"], 2000, delta=20)
        self.assertAlmostEqual(result["flip_after_wl_ps"], 1000, delta=20)

    def test_worse_write_in_both_orders(self):
        print("one write flips at 4.0 ns and the other at 3.0 ns, in both orders, expect 1000 ps")
        first = figures(4.0, 3.0)
        second = figures(3.0, 4.0)
        self.assertAlmostEqual(first["write_margin_ps"], 1000, delta=20)
        self.assertAlmostEqual(second["write_margin_ps"], 1000, delta=20)
        self.assertAlmostEqual(first["write_zero_margin_ps"], 1000, delta=20)
        self.assertAlmostEqual(second["write_one_margin_ps"], 1000, delta=20)

    def test_unwritten_cell_is_negative(self):
        print("the write of a 1 never flips the cell, expect -1000 ps (WL fall less the run's end)")
        result = figures(3.0, None)
        self.assertAlmostEqual(result["write_margin_ps"], -1000, delta=20)

    def test_missing_wordline_fails(self):
        print("the deck without its wordline source, must fail")
        with self.assertRaises(spice.SpiceError):
            figures(3.0, 3.0, drop="vwl ")


if __name__ == "__main__":
    unittest.main()
