"""Tests of the macro deck's initial state"""

import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import macro_deck, netlist  # noqa: E402

LEVELS = ROOT / "spice" / "levels"
SCHEMATIC = (ROOT / "spice" / "sensor_column.spice").read_text()
EXTRACTED = (ROOT / "tests" / "cases" / "netlist" / "extracted16.spice").read_text()


def instances(path, subckt):
    """Instance name of each line that ends with subckt."""
    names = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == subckt:
            names.append(fields[0].lower())
    return names


def conditions(text):
    """{node: value} of every .ic line; a node given twice fails."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(".ic "):
            raise AssertionError(f"not an .ic line: {line}")
        for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
            if node in found:
                raise AssertionError(f"{node} given twice")
            found[node] = float(value)
    return found


class InitialState(unittest.TestCase):

    def test_data_cells(self):
        print("data cells at 1.08 V, expect 256 cells with q at 0 and qb at 1.08 V")
        found = conditions(macro_deck.initial_state(SCHEMATIC, 1.08))
        cells = {node[:-2] for node in found if node.startswith("xcore.xarray") and node.endswith(".q")}
        self.assertEqual(len(cells), 256)
        for cell in cells:
            self.assertEqual((found[cell + ".q"], found[cell + ".qb"]), (0.0, 1.08))

    def test_data_cells_exist_in_core(self):
        print("cell paths, expect each to be an instance in the core netlist")
        columns = instances(LEVELS / "core.spice", "array_column")
        cells = instances(LEVELS / "array_column.spice", "bitcell")
        existing = {f"xcore.{column}.{cell}" for column in columns for cell in cells}
        found = conditions(macro_deck.initial_state(SCHEMATIC, 1.2))
        named = {node[:-2] for node in found if node.startswith("xcore.xarray") and node.endswith(".q")}
        self.assertEqual(named, existing)
        text = (ROOT / "spice" / "bitcell.spice").read_text().split()
        self.assertIn("q", text)
        self.assertIn("qb", text)

    def test_sensors_fresh_in_both_namings(self):
        print("sensors at 1.32 V, expect q at 1.32 V and qb at 0 under schematic and extracted names")
        for text, q, qb in ((SCHEMATIC, "x7.q", "x7.qb"), (EXTRACTED, "x7_q", "x7_qb")):
            found = conditions(macro_deck.initial_state(text, 1.32))
            sensors = [node for node in found if node.startswith(macro_deck.SENSOR)]
            self.assertEqual(len(sensors), 32)
            self.assertEqual(found[macro_deck.SENSOR + q], 1.32)
            self.assertEqual(found[macro_deck.SENSOR + qb], 0.0)

    def test_sense_amplifiers(self):
        print("17 sense amplifiers, expect the latch nodes at VDD and DOUT's latch with hold low")
        found = conditions(macro_deck.initial_state(SCHEMATIC, 1.2))
        peripheries = instances(LEVELS / "core.spice", "periphery")
        self.assertEqual(len(peripheries), 17)
        self.assertEqual(instances(LEVELS / "periphery.spice", "sense_amp"), ["xsa"])
        for periphery in peripheries:
            amplifier = f"xcore.{periphery}.xsa"
            self.assertEqual([found[f"{amplifier}.{node}"] for node in ("sense_t", "sense_c", "hold", "hold_b")],
                             [1.2, 1.2, 0.0, 1.2])
        nodes = (ROOT / "spice" / "sense_amp.spice").read_text().split()
        for node in ("sense_t", "sense_c", "hold", "hold_b"):
            self.assertIn(node, nodes)
        self.assertEqual(len(found), 2 * 256 + 2 * 16 + 4 * 17 + 6)

    def test_hold_flop_set(self):
        print("the timing block's hold flop, expect Q held high with its slave at 1.2 V")
        found = conditions(macro_deck.initial_state(SCHEMATIC, 1.2))
        self.assertEqual(found["xcore.xtiming.hold_q"], 1.2)
        self.assertEqual(found["xcore.xtiming.xhf.net5"], 1.2)
        self.assertEqual(found["xcore.xtiming.xhf.net1"], 0.0)
        self.assertIn("xhf hold_q", (ROOT / "spice" / "timing.spice").read_text())

    def test_missing_sensor_fails(self):
        print("a column of 15 sensors, expect a netlist error")
        with self.assertRaises(netlist.NetlistError):
            macro_deck.initial_state((ROOT / "tests" / "cases" / "netlist" / "column15.spice").read_text(), 1.2)


if __name__ == "__main__":
    unittest.main()
