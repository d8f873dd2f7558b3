"""Tests of the sense amplifier layout script's reading of the schematic"""

import pathlib
import re
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import sense_amp  # noqa: E402

SCHEMATIC = (ROOT / "spice" / "sense_amp.spice").read_text()


def changed(name, new_line):
    text, count = re.subn(rf"(?m)^{name} .*$", new_line, SCHEMATIC)
    assert count == 1, name
    return text


class SchematicSizes(unittest.TestCase):

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sense_amp.spice"
            path.write_text(text)
            return sense_amp.schematic_sizes(path)

    def test_project_schematic(self):
        print("the project's schematic, expect the isolation, latch, tail and hold sizes")
        sizes = sense_amp.schematic_sizes()
        self.assertEqual(sizes["xiso_t"], ("sg13_lv_pmos", 0.6, 0.13, 2))
        self.assertEqual(sizes["xlatch_pc"], ("sg13_lv_pmos", 0.5, 0.26, 2))
        self.assertEqual(sizes["xlatch_nt"], ("sg13_lv_nmos", 1.0, 0.26, 2))
        self.assertEqual(sizes["xtail"], ("sg13_lv_nmos", 1.0, 0.13, 2))
        self.assertEqual(sizes["xholdb_p2"], ("sg13_lv_pmos", 1.2, 0.13, 1))
        self.assertEqual(sizes["xout_n"], ("sg13_lv_nmos", 0.6, 0.13, 1))
        self.assertEqual(len(sizes), 27)

    def test_drawn_cells(self):
        print("the cells drawn from the project's schematic, expect one finger of each pair per island")
        cells = sense_amp.drawn_cells(sense_amp.schematic_sizes())
        self.assertEqual(cells["iso"], ("sg13_lv_pmos", 0.3, 0.13, 1))
        self.assertEqual(cells["latch_p"], ("sg13_lv_pmos", 0.5, 0.26, 2))
        self.assertEqual(cells["latch_n"], ("sg13_lv_nmos", 1.0, 0.26, 2))
        self.assertEqual(cells["tail"], ("sg13_lv_nmos", 0.5, 0.13, 1))
        self.assertEqual(cells["nor_p"], ("sg13_lv_pmos", 1.2, 0.13, 2))
        self.assertEqual(cells["hold_p"], ("sg13_lv_pmos", 2.4, 0.13, 2))
        self.assertEqual(cells["hold_n"], ("sg13_lv_nmos", 0.6, 0.13, 2))

    def test_changed_pair_is_read(self):
        print("both latch NMOS at 1.6/0.3, expect an island of two 0.8 um fingers")
        text = changed("xlatch_nt", "xlatch_nt sense_t sense_c tail vss sg13_lv_nmos w=1.6u l=0.3u ng=2")
        text = re.sub(r"(?m)^xlatch_nc .*$", "xlatch_nc sense_c sense_t tail vss sg13_lv_nmos w=1.6u l=0.3u ng=2", text)
        sizes = self.read(text)
        self.assertEqual(sizes["xlatch_nc"], ("sg13_lv_nmos", 1.6, 0.3, 2))
        self.assertEqual(sense_amp.drawn_cells(sizes)["latch_n"], ("sg13_lv_nmos", 1.6, 0.3, 2))

    def test_unequal_pair_fails(self):
        print("latch PMOS of unequal width, must fail")
        text = changed("xlatch_pc", "xlatch_pc sense_c sense_t vdd  vdd sg13_lv_pmos w=0.6u l=0.26u ng=2")
        with self.assertRaisesRegex(SystemExit, "xlatch_pt and xlatch_pc differ"):
            sense_amp.drawn_cells(self.read(text))

    def test_unsplit_pair_fails(self):
        print("isolation devices of one finger each, must fail")
        text = changed("xiso_t", "xiso_t sense_t sae bl  vdd sg13_lv_pmos w=0.6u l=0.13u")
        text = re.sub(r"(?m)^xiso_c .*$", "xiso_c sense_c sae blb vdd sg13_lv_pmos w=0.6u l=0.13u", text)
        with self.assertRaisesRegex(SystemExit, "ng=2"):
            sense_amp.drawn_cells(self.read(text))

    def test_unequal_gate_fails(self):
        print("a set NOR NMOS wider than its partner, must fail")
        text = changed("xset_n2", "xset_n2 set   sae_b   vss   vss sg13_lv_nmos w=0.45u l=0.13u")
        with self.assertRaisesRegex(SystemExit, "share one size"):
            sense_amp.drawn_cells(self.read(text))

    def test_missing_device_fails(self):
        print("a schematic without the output NMOS, must fail")
        text = changed("xout_n", "")
        with self.assertRaisesRegex(SystemExit, "xout_n"):
            self.read(text)

    def test_missing_width_fails(self):
        print("a tail without a width, must fail")
        text = changed("xtail", "xtail     tail    sae     vss  vss sg13_lv_nmos l=0.13u ng=2")
        with self.assertRaisesRegex(SystemExit, "xtail"):
            self.read(text)


class Mirror(unittest.TestCase):

    def test_mirrored_positions_pass(self):
        print("sense_t drains at -1.75 and 0.35, sense_c at 1.75 and -0.35, expect no complaint")
        sense_amp.check_mirror("latch drains", (-1.75, 0.35), (1.75, -0.35))

    def test_shifted_position_fails(self):
        print("one sense_c drain 5 nm off its mirror place, must fail")
        with self.assertRaisesRegex(SystemExit, "latch drains .* not mirror images"):
            sense_amp.check_mirror("latch drains", (-1.75, 0.35), (1.755, -0.35))

    def test_unpaired_order_fails(self):
        print("sense_c positions sorted instead of paired, must fail")
        with self.assertRaisesRegex(SystemExit, "not mirror images"):
            sense_amp.check_mirror("latch drains", (-1.75, 0.35), (-0.35, 1.75))

    def test_missing_partner_fails(self):
        print("a sense_c list one short, must fail")
        with self.assertRaisesRegex(SystemExit, "not mirror images"):
            sense_amp.check_mirror("latch gates", (-0.775, 1.325), (0.775,))


if __name__ == "__main__":
    unittest.main()
