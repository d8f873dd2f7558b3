"""Tests of the macro deck's initial guesses"""

import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import macro_deck  # noqa: E402

LEVELS = ROOT / "spice" / "levels"


def instances(path, subckt):
    """Instance name of each line that ends with subckt."""
    names = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == subckt:
            names.append(fields[0].lower())
    return names


class Nodesets(unittest.TestCase):

    def test_every_data_cell_once(self):
        print("nodesets at 1.08 V, expect 256 cells with q at 0 and qb at 1.08 V")
        text = macro_deck.nodesets(1.08)
        pairs = re.findall(r"v\((xcore\.xarray\d+\.xcell\d+)\.q\)=0 v\(\1\.qb\)=1\.08", text)
        self.assertEqual(len(pairs), 256)
        self.assertEqual(len(set(pairs)), 256)
        self.assertEqual(len(text.splitlines()), 256)

    def test_names_exist_in_core(self):
        print("cell paths of the nodesets, expect each to be an instance in the core netlist")
        columns = instances(LEVELS / "core.spice", "array_column")
        cells = instances(LEVELS / "array_column.spice", "bitcell")
        existing = {f"xcore.{column}.{cell}" for column in columns for cell in cells}
        named = set(re.findall(r"v\((xcore\.xarray\d+\.xcell\d+)\.q\)", macro_deck.nodesets(1.2)))
        self.assertEqual(named, existing)

    def test_bitcell_nodes(self):
        print("the bitcell netlist, expect nodes q and qb")
        text = (ROOT / "spice" / "bitcell.spice").read_text().split()
        self.assertIn("q", text)
        self.assertIn("qb", text)


if __name__ == "__main__":
    unittest.main()
