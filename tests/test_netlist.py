"""Tests of the sensor netlist search"""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import netlist  # noqa: E402
from midlife.netlist import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"


def case(name):
    return (CASES / name).read_text()


class FindP1(unittest.TestCase):

    def test_sixteen_cells_in_row_order(self):
        print("16 cells listed out of order, expect x0 to x15 with P1 on q")
        cells = netlist.find_p1(case("column16.spice"))
        self.assertEqual([cell for cell, _, _, _ in cells], [f"x{row}" for row in range(16)])
        self.assertEqual(cells[3], ("x3", "x3.xp1", "x3.q", "x3.qb"))
        self.assertEqual(cells[10], ("x10", "x10.xp1", "x10.q", "x10.qb"))

    def test_project_sensor_column(self):
        print("the project's sensor column, expect 16 P1 devices")
        cells = netlist.find_p1((ROOT / "spice" / "sensor_column.spice").read_text())
        self.assertEqual(len(cells), 16)
        self.assertEqual(cells[0], ("x0", "x0.xp1", "x0.q", "x0.qb"))
        self.assertEqual(cells[15], ("x15", "x15.xp1", "x15.q", "x15.qb"))

    def test_extracted_names(self):
        print("a flat column with renumbered devices, expect P1 of row 3 at xm60")
        cells = netlist.find_p1(case("extracted16.spice"))
        self.assertEqual([cell for cell, _, _, _ in cells], [f"x{row}" for row in range(16)])
        self.assertEqual(cells[3], ("x3", "xm60", "x3_q", "x3_qb"))
        self.assertEqual(cells[15], ("x15", "xm48", "x15_q", "x15_qb"))

    def test_extracted_diffusions_either_way(self):
        print("a flat column with drain and source swapped in every other load, expect the same 16")
        swapped = []
        for number, line in enumerate(case("extracted16.spice").splitlines()):
            words = line.split()
            if number % 2 and len(words) > 4 and words[5] == netlist.PMOS:
                words[1], words[3] = words[3], words[1]
            swapped.append(" ".join(words))
        self.assertNotEqual(swapped, case("extracted16.spice").splitlines())
        self.assertEqual(netlist.find_p1("\n".join(swapped)), netlist.find_p1(case("extracted16.spice")))

    def test_load_with_both_diffusions_on_supply_fails(self):
        print("a P1 with both diffusions on VDD_S is no load, so 15 cells must be found")
        text = case("extracted16.spice").replace("xm60 x3_q x3_qb vdd_s", "xm60 vdd_s x3_qb vdd_s")
        with self.assertRaisesRegex(NetlistError, "found 15"):
            netlist.find_p1(text)

    def test_fifteen_cells_fail(self):
        print("15 cells must fail")
        with self.assertRaisesRegex(NetlistError, "found 15"):
            netlist.find_p1(case("column15.spice"))

    def test_seventeen_cells_fail(self):
        print("17 cells must fail")
        with self.assertRaisesRegex(NetlistError, "found 17"):
            netlist.find_p1(case("column17.spice"))

    def test_swapped_widths_fail(self):
        print("P1 narrower than P2 must fail")
        with self.assertRaisesRegex(NetlistError, "narrower"):
            netlist.find_p1(case("swapped_widths.spice"))

    def test_equal_widths_pass(self):
        print("P1 as wide as P2, expect the same 16 P1 devices for the trip rows to judge")
        text = case("column16.spice")
        equal = text.replace("xp1 q qb vdd_s vdd sg13_lv_pmos w=0.55u", "xp1 q qb vdd_s vdd sg13_lv_pmos w=0.30u")
        self.assertNotEqual(equal, text)
        self.assertEqual(netlist.find_p1(equal), netlist.find_p1(text))

    def test_garbled_instance_fails(self):
        print("an instance with two nets run together must fail")
        with self.assertRaisesRegex(NetlistError, "x9"):
            netlist.find_p1(case("garbled_instance.spice"))

    def test_garbled_line_fails(self):
        print("a line of noise must fail")
        with self.assertRaisesRegex(NetlistError, "line"):
            netlist.find_p1(case("garbled_line.spice"))

    def test_device_without_bulk_fails(self):
        print("a kit MOS with three nodes must fail")
        with self.assertRaisesRegex(NetlistError, "3 nodes"):
            netlist.find_p1(case("garbled_device.spice"))

    def test_other_supply_fails(self):
        print("P1 searched on the wrong supply must fail")
        with self.assertRaises(NetlistError):
            netlist.find_p1(case("column16.spice"), supply="vdd")

    def test_missing_top_fails(self):
        print("a top cell that is not in the netlist must fail")
        with self.assertRaisesRegex(NetlistError, "no .subckt"):
            netlist.find_p1(case("column16.spice"), top="sensor_array")

    def test_empty_text_fails(self):
        print("an empty netlist must fail")
        with self.assertRaises(NetlistError):
            netlist.find_p1("")

    def test_two_p1_in_one_cell_fail(self):
        print("a second P1 in every cell must fail")
        text = case("column16.spice").replace(
            "xp2 qb q vdd_s vdd sg13_lv_pmos w=0.30u l=0.5u",
            "xp2 qb q vdd_s vdd sg13_lv_pmos w=0.30u l=0.5u\nxp3 q qb vdd_s vdd sg13_lv_pmos w=0.55u l=0.5u")
        with self.assertRaisesRegex(NetlistError, "two P1"):
            netlist.find_p1(text)

    def test_missing_p2_fails(self):
        print("a cell without P2 must fail")
        text = case("column16.spice").replace("xp2 qb q vdd_s vdd sg13_lv_pmos w=0.30u l=0.5u\n", "")
        with self.assertRaisesRegex(NetlistError, "P2"):
            netlist.find_p1(text)

    def test_width_without_value_fails(self):
        print("a width that is not a number must fail")
        text = case("column16.spice").replace("w=0.55u", "w=wide")
        with self.assertRaisesRegex(NetlistError, "wide"):
            netlist.find_p1(text)


class Parse(unittest.TestCase):

    def test_ports_map_to_outer_nets(self):
        print("two levels, expect inner nets named by path and ports by the outer net")
        text = "\n".join([
            ".subckt inner a b",
            "xm1 a mid b b sg13_lv_nmos w=1u l=1u",
            ".ends",
            ".subckt outer x y",
            "xi1 x net1 inner",
            "xi2 net1 y inner",
            ".ends",
        ])
        leaves = list(netlist.flatten(netlist.parse_subcircuits(text), "outer"))
        self.assertEqual(leaves, [
            ("xi1.xm1", "sg13_lv_nmos", ["x", "xi1.mid", "net1", "net1"]),
            ("xi2.xm1", "sg13_lv_nmos", ["net1", "xi2.mid", "y", "y"]),
        ])

    def test_parameters_with_spaces_and_comments(self):
        print("spaced parameters and an inline comment, expect the model and width")
        text = ".subckt top a b\nxm1 a b a b sg13_lv_pmos w = 1.5u l=0.13u ; load\n.ends\n"
        (instance, nodes, model, parameters), = netlist.parse_subcircuits(text)["top"][1]
        self.assertEqual((instance, nodes, model), ("xm1", ["a", "b", "a", "b"], "sg13_lv_pmos"))
        self.assertAlmostEqual(netlist.spice_number(parameters["w"]), 1.5e-6)

    def test_spaced_parameters_on_a_continuation_line(self):
        print("w = 1.5u on a continuation line, expect the model and width")
        text = ".subckt top a b\nxm1 a b a b sg13_lv_pmos l=0.13u\n+ w = 1.5u\n.ends\n"
        (instance, nodes, model, parameters), = netlist.parse_subcircuits(text)["top"][1]
        self.assertEqual((instance, nodes, model), ("xm1", ["a", "b", "a", "b"], "sg13_lv_pmos"))
        self.assertAlmostEqual(netlist.spice_number(parameters["w"]), 1.5e-6)

    def test_port_count_mismatch_fails(self):
        print("an instance with one node too few must fail")
        text = ".subckt inner a b\n.ends\n.subckt outer x\nxi1 x inner\n.ends\n"
        with self.assertRaisesRegex(NetlistError, "1 nodes for inner with 2 ports"):
            list(netlist.flatten(netlist.parse_subcircuits(text), "outer"))

    def test_missing_ends_fails(self):
        print("a .subckt without .ends must fail")
        with self.assertRaisesRegex(NetlistError, "no .ends"):
            netlist.parse_subcircuits(".subckt top a\nxm1 a a a a sg13_lv_nmos\n")

    def test_nested_subckt_fails(self):
        print("a nested .subckt must fail")
        with self.assertRaisesRegex(NetlistError, "nested"):
            netlist.parse_subcircuits(".subckt top a\n.subckt inner b\n.ends\n.ends\n")

    def test_stray_ends_fails(self):
        print("a stray .ends must fail")
        with self.assertRaisesRegex(NetlistError, ".ends without"):
            netlist.parse_subcircuits(".ends\n")

    def test_leading_continuation_fails(self):
        print("a continuation line before any element must fail")
        with self.assertRaisesRegex(NetlistError, "continuation"):
            netlist.parse_subcircuits("+ a b c\n")

    def test_numbers(self):
        print("SPICE numbers with scale factors")
        for text, value in (("0.55u", 0.55e-6), ("2", 2.0), ("3meg", 3e6), ("1.5e-6", 1.5e-6),
                            ("10n", 1e-8), ("4MIL", 4 * 25.4e-6), ("7um", 7e-6)):
            self.assertAlmostEqual(netlist.spice_number(text) / value, 1.0, places=9, msg=text)
        for text in ("", "u", "1.2.3", "wide", "nan"):
            with self.assertRaises(NetlistError, msg=text):
                netlist.spice_number(text)


class FindByGate(unittest.TestCase):

    def test_header_and_discharge(self):
        print("the header PMOS on hdr_n and the discharge NMOS on dis")
        text = case("column16.spice")
        self.assertEqual(netlist.find_by_gate(text, netlist.PMOS, "hdr_n"), ["xhdr"])
        self.assertEqual(netlist.find_by_gate(text, netlist.NMOS, "dis"), ["xdis"])

    def test_fingers_of_an_extracted_device(self):
        print("two header fingers with their diffusions either way round, expect both")
        text = case("column16.spice").replace(
            "xhdr hdr_x hdr_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2",
            "xm7 vdd hdr_n hdr_x vdd sg13_lv_pmos w=1u l=0.13u\n"
            "xm9 hdr_x hdr_n vdd vdd sg13_lv_pmos w=1u l=0.13u")
        self.assertEqual(netlist.find_by_gate(text, netlist.PMOS, "hdr_n"), ["xm7", "xm9"])

    def test_wrong_model_fails(self):
        print("no NMOS is gated by hdr_n, which must fail")
        with self.assertRaisesRegex(NetlistError, "found no"):
            netlist.find_by_gate(case("column16.spice"), netlist.NMOS, "hdr_n")

    def test_two_devices_fail(self):
        print("two PMOS gated by hdr_n on different nets must fail")
        text = case("column16.spice").replace(
            "xhdr hdr_x hdr_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2",
            "xhdr hdr_x hdr_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2\n"
            "xhdr2 vdd_s hdr_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2")
        with self.assertRaisesRegex(NetlistError, "different nets"):
            netlist.find_by_gate(text, netlist.PMOS, "hdr_n")


class PspInstance(unittest.TestCase):

    def test_pmos_and_nmos_names(self):
        print("PSP instance names inside the kit's MOS")
        self.assertEqual(netlist.psp_instance("xsen.xcol.x3.xp1"), "n.xsen.xcol.x3.xp1.nsg13_lv_pmos")
        self.assertEqual(netlist.psp_instance("xdis", netlist.NMOS), "n.xdis.nsg13_lv_nmos")


if __name__ == "__main__":
    unittest.main()
