"""Tests of the precharge and write driver layout scripts"""

import pathlib
import re
import sys
import tempfile
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import precharge, write_driver  # noqa: E402


def read(module, text):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / module.SCHEMATIC.name
        path.write_text(text)
        return module.schematic_sizes(path)


def fake_device(width):
    """A one-finger kit device of 0.13 um length, in the kit PCell's frame."""
    return types.SimpleNamespace(y0=0.0, y1=width, length=0.81, gates=[(0.34, 0.47)], columns=[0.15, 0.66])


class PrechargeSizes(unittest.TestCase):

    def test_project_schematic(self):
        print("precharge schematic, expect two 0.6/0.13 pull-ups and a 0.4/0.13 equaliser")
        sizes = precharge.schematic_sizes()
        self.assertEqual(sizes["xpu_bl"], ("sg13_lv_pmos", 0.6, 0.13, 1))
        self.assertEqual(sizes["xpu_blb"], ("sg13_lv_pmos", 0.6, 0.13, 1))
        self.assertEqual(sizes["xeq"], ("sg13_lv_pmos", 0.4, 0.13, 1))
        self.assertEqual(len(sizes), 3)

    def test_changed_size_is_read(self):
        print("a wider equaliser in the schematic, expect its width")
        text, count = re.subn(r"(?m)^xeq .*$", "xeq bl pre_n blb vdd sg13_lv_pmos w=0.55u l=0.15u",
                              precharge.SCHEMATIC.read_text())
        self.assertEqual(count, 1)
        self.assertEqual(read(precharge, text)["xeq"], ("sg13_lv_pmos", 0.55, 0.15, 1))

    def test_missing_device_fails(self):
        print("a schematic without the blb pull-up must fail")
        text = re.sub(r"(?m)^xpu_blb .*\n", "", precharge.SCHEMATIC.read_text())
        with self.assertRaisesRegex(SystemExit, "xpu_blb"):
            read(precharge, text)

    def test_missing_width_fails(self):
        print("a pull-up without a width must fail")
        text = precharge.SCHEMATIC.read_text().replace("xpu_bl  bl  pre_n vdd vdd sg13_lv_pmos w=0.6u",
                                                       "xpu_bl  bl  pre_n vdd vdd sg13_lv_pmos")
        with self.assertRaisesRegex(SystemExit, "xpu_bl"):
            read(precharge, text)

    def test_fingers_fail(self):
        print("a two-finger equaliser, which the plan cannot draw, must fail")
        text = re.sub(r"(?m)^(xeq .*)$", r"\1 ng=2", precharge.SCHEMATIC.read_text())
        with self.assertRaisesRegex(SystemExit, "xeq has 2 fingers"):
            read(precharge, text)


class WriteDriverSizes(unittest.TestCase):

    def test_project_schematic(self):
        print("write driver schematic, expect 14 devices with 1.0/0.13 pull-downs and 1.2/0.13 NOR PMOS")
        sizes = write_driver.schematic_sizes()
        self.assertEqual(len(sizes), 14)
        for side in ("bl", "blb"):
            self.assertEqual(sizes[f"xpull_{side}"], ("sg13_lv_nmos", 1.0, 0.13, 1))
            self.assertEqual(sizes[f"xgate_{side}_p1"], ("sg13_lv_pmos", 1.2, 0.13, 1))
            self.assertEqual(sizes[f"xgate_{side}_n2"], ("sg13_lv_nmos", 0.3, 0.13, 1))
        self.assertEqual(sizes["xwden_p"], ("sg13_lv_pmos", 0.6, 0.13, 1))
        self.assertEqual(sizes["xdata_n"], ("sg13_lv_nmos", 0.3, 0.13, 1))

    def test_changed_size_is_read(self):
        print("a wider blb pull-down in the schematic, expect its width")
        text, count = re.subn(r"(?m)^xpull_blb .*$", "xpull_blb blb gate_blb vss vss sg13_lv_nmos w=1.4u l=0.13u",
                              write_driver.SCHEMATIC.read_text())
        self.assertEqual(count, 1)
        sizes = read(write_driver, text)
        self.assertEqual(sizes["xpull_blb"], ("sg13_lv_nmos", 1.4, 0.13, 1))
        self.assertEqual(sizes["xpull_bl"], ("sg13_lv_nmos", 1.0, 0.13, 1))

    def test_missing_device_fails(self):
        print("a schematic without the data inverter's NMOS must fail")
        text = re.sub(r"(?m)^xdata_n .*\n", "", write_driver.SCHEMATIC.read_text())
        with self.assertRaisesRegex(SystemExit, "xdata_n"):
            read(write_driver, text)

    def test_missing_length_fails(self):
        print("a NOR2 PMOS without a length must fail")
        text = re.sub(r"(?m)^(xgate_bl_p2 .*) l=0\.13u", r"\1", write_driver.SCHEMATIC.read_text())
        with self.assertRaisesRegex(SystemExit, "xgate_bl_p2"):
            read(write_driver, text)


class ColumnPlan(unittest.TestCase):

    def test_blocks_stack(self):
        print("both blocks from the kit's one-finger devices, expect equal widths and bitline positions")
        driver_sizes = write_driver.schematic_sizes()
        driver = write_driver.Plan({name: fake_device(width) for name, (_, width, _, _) in driver_sizes.items()})
        charge_sizes = precharge.schematic_sizes()
        charge = precharge.Plan({name: fake_device(width) for name, (_, width, _, _) in charge_sizes.items()})
        self.assertEqual((driver.edge, driver.bitline), (charge.edge, charge.bitline))
        self.assertAlmostEqual(driver.edge, 4.6)
        self.assertAlmostEqual(driver.bitline, -4.115)

    def test_rows_follow_the_tallest_device(self):
        print("a taller pull-down, expect the gap tracks and the PMOS row to move up by the same step")
        sizes = write_driver.schematic_sizes()
        devices = {name: fake_device(width) for name, (_, width, _, _) in sizes.items()}
        before = write_driver.Plan(devices)
        devices["xpull_bl"] = fake_device(1.5)
        after = write_driver.Plan(devices)
        self.assertAlmostEqual(after.gate_track - before.gate_track, 0.5)
        self.assertAlmostEqual(after.pmos_y - before.pmos_y, 0.5)


if __name__ == "__main__":
    unittest.main()
