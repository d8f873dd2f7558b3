"""Tests of the sensor column layout script's reading of the schematic"""

import pathlib
import re
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import sensor_column  # noqa: E402


class SchematicSizes(unittest.TestCase):

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sensor_column.spice"
            path.write_text(text)
            return sensor_column.schematic_sizes(path)

    def test_project_schematic(self):
        print("the project's schematic, expect the sizes of P1, the VDD_S capacitor, the resistor and the hold header")
        sizes = sensor_column.schematic_sizes()
        self.assertEqual(sizes["xp1"], ("sg13_lv_pmos", 0.53, 0.5, 1))
        self.assertEqual(sizes["xp2"], ("sg13_lv_pmos", 0.3, 0.5, 1))
        self.assertEqual(sizes["xcap0"], ("sg13_lv_pmos", 5.0, 3.0, 2))
        self.assertEqual(sizes["xres"][0], "rppd")
        self.assertEqual(sizes["xhold"], ("sg13_lv_pmos", 8.0, 0.13, 8))
        self.assertEqual(len(sizes), 14)

    def test_changed_size_is_read(self):
        print("another pull-down size in the schematic, expect its width and length")
        text, count = re.subn(r"(?m)^xn1 q qb vss vss sg13_lv_nmos .*$", "xn1 q qb vss vss sg13_lv_nmos w=4.5u l=0.8u",
                              (ROOT / "spice" / "sensor_column.spice").read_text())
        self.assertEqual(count, 1)
        self.assertEqual(self.read(text)["xn1"], ("sg13_lv_nmos", 4.5, 0.8, 1))

    def test_missing_device_fails(self):
        print("a schematic without the reset device of qb must fail")
        text = (ROOT / "spice" / "sensor_column.spice").read_text().replace(
            "xr2 qb rst vss vss sg13_lv_nmos w=0.15u l=0.13u\n", "")
        with self.assertRaisesRegex(SystemExit, "xr2"):
            self.read(text)

    def test_missing_width_fails(self):
        print("a discharge device without a width must fail")
        text = (ROOT / "spice" / "sensor_column.spice").read_text().replace(
            "xdis vdd_s dis vss vss sg13_lv_nmos w=2.0u", "xdis vdd_s dis vss vss sg13_lv_nmos")
        with self.assertRaisesRegex(SystemExit, "xdis"):
            self.read(text)


if __name__ == "__main__":
    unittest.main()
