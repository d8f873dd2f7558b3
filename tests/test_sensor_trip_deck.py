"""Sensor trip bench: the bisection script's transients"""

import importlib.util
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("sensor_trip_bench", ROOT / "benches" / "sensor_trip.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = [(f"x{cell}", f"x{cell}.xp1", f"x{cell}_q", f"x{cell}_qb") for cell in range(2)]
CAPPED = re.compile(rf"^\s*tran 20p {bench.STOP}n 0 100p$", re.M)
UNCAPPED = re.compile(rf"^\s*tran 20p {bench.STOP}n$", re.M)


class Transients(unittest.TestCase):

    def test_corner_runs_first_step_fine(self):
        print("a corner's script: the first step without a step cap for the residue, the rest at 100 ps")
        script = bench.bisection_control(CELLS, 1.2)
        self.assertEqual(len(UNCAPPED.findall(script)), 1)
        self.assertEqual(len(CAPPED.findall(script)), 1)
        self.assertRegex(script, r"if step = 0\n\s*tran 20p \S+n\n\s*else")

    def test_sample_runs_every_step_capped(self):
        print("a sample's script: one transient, at the 100 ps cap, for every step")
        script = bench.bisection_control(CELLS, 1.2, residue=False)
        self.assertEqual(len(UNCAPPED.findall(script)), 0)
        self.assertEqual(len(CAPPED.findall(script)), 1)
        self.assertNotIn("if step = 0", script)


if __name__ == "__main__":
    unittest.main()
