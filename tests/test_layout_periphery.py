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


def fake_device(width, length=0.13):
    """A one-finger kit device in the kit PCell's frame."""
    return types.SimpleNamespace(y0=0.0, y1=width, length=0.68 + length, gates=[(0.34, 0.34 + length)],
                                 columns=[0.15, 0.53 + length])


def fake_devices(module):
    return {name: fake_device(width, length) for name, (_, width, length, _) in module.schematic_sizes().items()}


# The data cell's half width and bl x
EDGE, BITLINE = 1.36, -0.85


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

    def test_unequal_pull_ups_fail(self):
        print("a wider blb pull-up, which breaks the mirror image, must fail")
        text = re.sub(r"(?m)^xpu_blb .*$", "xpu_blb blb pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u",
                      precharge.SCHEMATIC.read_text())
        with self.assertRaisesRegex(SystemExit, "xpu_bl and xpu_blb differ"):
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
        print("wider pull-downs in the schematic, expect their width")
        text = write_driver.SCHEMATIC.read_text()
        for side in ("bl", "blb"):
            text, count = re.subn(rf"(?m)^xpull_{side} .*$", f"xpull_{side} {side} gate_{side} vss vss sg13_lv_nmos "
                                  "w=1.4u l=0.13u", text)
            self.assertEqual(count, 1)
        sizes = read(write_driver, text)
        self.assertEqual(sizes["xpull_blb"], ("sg13_lv_nmos", 1.4, 0.13, 1))
        self.assertEqual(sizes["xpull_bl"], ("sg13_lv_nmos", 1.4, 0.13, 1))

    def test_unequal_halves_fail(self):
        print("a wider blb pull-down only, which breaks the mirror image, must fail")
        text = re.sub(r"(?m)^xpull_blb .*$", "xpull_blb blb gate_blb vss vss sg13_lv_nmos w=1.4u l=0.13u",
                      write_driver.SCHEMATIC.read_text())
        with self.assertRaisesRegex(SystemExit, "xpull_bl and xpull_blb differ"):
            read(write_driver, text)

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

    def test_precharge_well_margin(self):
        print("precharge from the schematic's sizes, expect pull-ups 1 um or more inside both well edges")
        plan = precharge.Plan(fake_devices(precharge), EDGE, BITLINE)
        self.assertGreaterEqual(plan.pull_up_y, 1.0)
        self.assertGreaterEqual(plan.top - plan.pull_up_top, 1.0 - 1e-9)
        self.assertAlmostEqual(plan.pull_up_top - plan.pull_up_y, 0.6)
        self.assertGreater(plan.pull_up_y, plan.equaliser_top)

    def test_write_driver_rows_in_order(self):
        print("write driver from the schematic's sizes, expect the rows bottom up without overlap, inside the wells")
        plan = write_driver.Plan(fake_devices(write_driver), EDGE, BITLINE)
        bottoms = [plan.y[row] for row in write_driver.ROWS]
        tops = [plan.tops[row] for row in write_driver.ROWS]
        for below, above in zip(tops, bottoms[1:]):
            self.assertGreater(above, below)
        self.assertAlmostEqual(plan.tops["pull"] - plan.y["pull"], 1.0)
        self.assertTrue(plan.well_bottom < plan.y["second_p"] and plan.tops["inverter_p"] < plan.well_top)
        self.assertTrue(plan.tops["second_n"] < plan.well_bottom and plan.well_top < plan.y["inverter_n"])
        self.assertGreater(plan.top, plan.wden)

    def test_rows_follow_a_taller_pull_down(self):
        print("pull-downs 0.5 um taller, expect every row above them and the top to move up by 0.5 um")
        devices = fake_devices(write_driver)
        before = write_driver.Plan(devices, EDGE, BITLINE)
        devices["xpull_bl"] = fake_device(1.5)
        after = write_driver.Plan(devices, EDGE, BITLINE)
        self.assertEqual(after.y["pull"], before.y["pull"])
        for row in write_driver.ROWS[1:]:
            self.assertAlmostEqual(after.y[row] - before.y[row], 0.5)
        self.assertAlmostEqual(after.top - before.top, 0.5)


if __name__ == "__main__":
    unittest.main()
