"""Tests of the data cell layout script's reading of the schematic"""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import bitcell  # noqa: E402

SCHEMATIC = ROOT / "spice" / "bitcell.spice"


class SchematicSizes(unittest.TestCase):

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "bitcell.spice"
            path.write_text(text)
            return bitcell.schematic_sizes(path)

    def edited(self, old, new):
        text = SCHEMATIC.read_text()
        self.assertEqual(text.count(old), 1, f"the schematic has no single {old!r}")
        return text.replace(old, new)

    def test_project_schematic(self):
        print("the project's schematic, expect 0.30/0.13 pull-down and access devices and 0.15/0.13 loads")
        sizes = bitcell.schematic_sizes()
        self.assertEqual(len(sizes), 6)
        for name in ("xpd_q", "xpd_qb", "xpa_q", "xpa_qb"):
            self.assertEqual(sizes[name], ("sg13_lv_nmos", 0.3, 0.13, 1))
        for name in ("xpl_q", "xpl_qb"):
            self.assertEqual(sizes[name], ("sg13_lv_pmos", 0.15, 0.13, 1))

    def test_changed_size_is_read(self):
        print("a wider qb load in the schematic, expect its width and length")
        text = self.edited("xpl_qb qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.13u",
                           "xpl_qb qb q  vdd vdd sg13_lv_pmos w=0.2u l=0.15u")
        sizes = self.read(text)
        self.assertEqual(sizes["xpl_qb"], ("sg13_lv_pmos", 0.2, 0.15, 1))
        self.assertEqual(sizes["xpl_q"], ("sg13_lv_pmos", 0.15, 0.13, 1))

    def test_missing_device_fails(self):
        print("a schematic without the access device of q must fail")
        text = self.edited("xpa_q  bl  wl q  vss sg13_lv_nmos w=0.30u l=0.13u\n", "")
        with self.assertRaisesRegex(SystemExit, "xpa_q"):
            self.read(text)

    def test_missing_length_fails(self):
        print("a pull-down without a length must fail")
        text = self.edited("xpd_qb qb q  vss vss sg13_lv_nmos w=0.30u l=0.13u",
                           "xpd_qb qb q  vss vss sg13_lv_nmos w=0.30u")
        with self.assertRaisesRegex(SystemExit, "xpd_qb"):
            self.read(text)


if __name__ == "__main__":
    unittest.main()
