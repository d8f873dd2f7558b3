"""Sizing table extraction"""

import importlib.util
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sizing_script", ROOT / "sizing" / "sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


def exponential(vgs, slope=0.04, vt=0.4, current=1e-7):
    return current * np.exp((np.asarray(vgs) - vt) / slope)


class GmOverId(unittest.TestCase):
    def test_weak_inversion(self):
        vgs = np.arange(0, 0.6001, 0.005)
        ratio = sizing.gm_over_id(vgs, exponential(vgs))
        np.testing.assert_allclose(ratio, 25.0, rtol=0.01)

    def test_square_law(self):
        vgs = np.arange(0.5, 1.2001, 0.005)
        current = 2e-4 * (vgs - 0.4) ** 2
        ratio = sizing.gm_over_id(vgs, current)
        index = int(round((0.8 - 0.5) / 0.005))
        self.assertAlmostEqual(ratio[index], 2 / 0.4, delta=0.02)

    def test_rejects_bad_input(self):
        vgs = np.arange(0, 0.1, 0.01)
        with self.assertRaises(ValueError):
            sizing.gm_over_id(vgs, -exponential(vgs))
        with self.assertRaises(ValueError):
            sizing.gm_over_id(vgs[::-1], exponential(vgs))
        with self.assertRaises(ValueError):
            sizing.gm_over_id(vgs, exponential(vgs)[:-1])
        current = exponential(vgs)
        current[3] = np.nan
        with self.assertRaises(ValueError):
            sizing.gm_over_id(vgs, current)


class ConstantCurrentVt(unittest.TestCase):
    def test_known_crossing(self):
        vgs = np.arange(0, 1.2001, 0.005)
        self.assertAlmostEqual(sizing.constant_current_vt(vgs, exponential(vgs, vt=0.4121), 1e-7),
                               0.4121, places=4)

    def test_target_scales_with_current(self):
        vgs = np.arange(0, 1.2001, 0.005)
        current = exponential(vgs)
        low = sizing.constant_current_vt(vgs, current, 1e-7)
        high = sizing.constant_current_vt(vgs, current, 2e-7)
        self.assertAlmostEqual(high - low, 0.04 * np.log(2), places=4)

    def test_unreached_or_exceeded_target_raises(self):
        vgs = np.arange(0, 0.2, 0.005)
        with self.assertRaises(ValueError):
            sizing.constant_current_vt(vgs, exponential(vgs), 1e-7)
        with self.assertRaises(ValueError):
            sizing.constant_current_vt(vgs, exponential(vgs, vt=-0.5), 1e-7)


class OutputConductance(unittest.TestCase):
    def test_sign_and_value(self):
        current = np.array([1e-5, 1e-4])
        gds = sizing.output_conductance(current * (1 - 0.2 * 0.01), current * (1 + 0.2 * 0.01), 0.01)
        np.testing.assert_allclose(gds / current, 0.2, rtol=1e-9)

    def test_mismatched_sweeps_raise(self):
        with self.assertRaises(ValueError):
            sizing.output_conductance([1.0, 2.0], [1.0], 0.01)


def write_sweep(path, scale, columns):
    names = [f"i({index})" for index in range(len(columns))]
    lines = [" v-sweep " + " ".join(names)]
    for row in zip(scale, *columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


class MosRows(unittest.TestCase):
    def synthetic_run(self, folder, vdd, slope=0.04, lam=0.3):
        vgs = np.round(np.arange(0, vdd + 1e-9, sizing.FINE_STEP_V), 6)
        for device in ("nmos", "pmos"):
            for label, factor in (("low", 1 - lam * sizing.DRAIN_DELTA_V), ("mid", 1.0),
                                  ("high", 1 + lam * sizing.DRAIN_DELTA_V)):
                columns = []
                for length in sizing.LENGTHS_UM:
                    # Put each length's VT crossing at 0.4 V.
                    current = factor * exponential(vgs, slope=slope, current=1e-7 / length)
                    columns.append(-current if device == "nmos" else current)
                scale = vgs if device == "nmos" else -vgs
                write_sweep(folder / f"{device}_{label}.txt", scale, columns)

    def test_known_values_both_devices(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.synthetic_run(folder, 1.2)
            rows = sizing.mos_rows("tt", folder)
        self.assertEqual(len(rows), 2 * len(sizing.LENGTHS_UM) * 49)
        for device in ("nmos", "pmos"):
            row = next(r for r in rows if r[0] == device and r[1] == "0.5" and r[2] == "0.400")
            self.assertAlmostEqual(float(row[3]), 0.2, places=4)
            self.assertAlmostEqual(float(row[4]), 25.0, delta=0.2)
            self.assertAlmostEqual(float(row[5]), 0.4, places=3)
            self.assertAlmostEqual(float(row[6]), 0.3, places=3)

    def test_off_grid_supply_ends_at_vdd(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.synthetic_run(folder, 1.08)
            rows = sizing.mos_rows("ss_cold", folder)
        points = [r[2] for r in rows if r[0] == "nmos" and r[1] == "0.13"]
        self.assertEqual(points[-2:], ["1.075", "1.080"])

    def test_wrong_current_sign_raises(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.synthetic_run(folder, 1.2)
            # Flip the PMOS current as if the supply had been probed the other way.
            path = folder / "pmos_mid.txt"
            lines = path.read_text().splitlines()
            flipped = [lines[0]] + [" ".join([f.split()[0]] + [str(-float(v)) for v in f.split()[1:]])
                                    for f in lines[1:]]
            path.write_text("\n".join(flipped) + "\n")
            with self.assertRaises(sizing.SimulationError):
                sizing.mos_rows("tt", folder)

    def test_missing_or_garbled_output_raises(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.synthetic_run(folder, 1.2)
            (folder / "nmos_high.txt").unlink()
            with self.assertRaises(sizing.SimulationError):
                sizing.mos_rows("tt", folder)

            self.synthetic_run(folder, 1.2)
            path = folder / "pmos_low.txt"
            lines = path.read_text().splitlines()
            lines[10] = lines[10].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(sizing.SimulationError):
                sizing.mos_rows("tt", folder)

            self.synthetic_run(folder, 1.2)
            path = folder / "nmos_mid.txt"
            path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
            with self.assertRaises(sizing.SimulationError):
                sizing.mos_rows("tt", folder)


class InverterRows(unittest.TestCase):
    def log(self, skip=None, override=None):
        lines = []
        for size in sizing.SIZES:
            for fanout in sizing.FANOUTS:
                tag = f"s{size}f{fanout}"
                values = {"tpd_rise": 10, "tpd_fall": 20, "slew_rise": 30, "slew_fall": 40}
                for kind, base in values.items():
                    name = f"{kind}_{tag}"
                    if name == skip:
                        continue
                    value = (base + size + fanout / 10) * 1e-12
                    if override and name in override:
                        value = override[name]
                    lines.append(f"{name}             =  {value:.6e} targ=  1.0e-09 trig=  9.0e-10")
        return "\n".join(lines)

    def test_columns_in_order(self):
        measures = sizing.inverter_deck("tt")[1]
        rows = sizing.inverter_rows(self.log(), measures)
        row = next(r for r in rows if r[0] == "4" and r[1] == "2")
        self.assertEqual(row, ["4", "2", "14.20", "24.20", "34.20", "44.20"])

    def test_missing_or_bad_measure_raises(self):
        measures = sizing.inverter_deck("tt")[1]
        with self.assertRaises(sizing.SimulationError):
            sizing.inverter_rows(self.log(skip="slew_fall_s8f4"), measures)
        with self.assertRaises(sizing.SimulationError):
            sizing.inverter_rows(self.log(override={"tpd_rise_s1f1": -3e-12}), measures)
        with self.assertRaises(sizing.SimulationError):
            sizing.inverter_rows("tpd_rise_s1f1 = garbled\n", measures)


class RunNgspice(unittest.TestCase):
    def test_missing_kit_raises(self):
        with tempfile.TemporaryDirectory() as name, \
                mock.patch.dict(os.environ, {"PDK_ROOT": str(Path(name) / "nokit")}):
            with self.assertRaises(sizing.SimulationError):
                sizing.run_ngspice("* empty\n.end\n", Path(name) / "run", "empty")


if __name__ == "__main__":
    unittest.main()
