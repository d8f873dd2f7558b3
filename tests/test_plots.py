"""Tests of the datasheet plot script"""

import importlib.util
import json
import math
import pathlib
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

# load the script from its path, since doc/plots is no package
spec = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VDD = 1.2
NS = 1e-9
COLUMNS = ["time", "clk", "busy", "vdd_s", "xcore.rst",
           "xcore.xsensor.xcol.x0_q", "xcore.xsensor.xcol.x0_qb",
           "xcore.xsensor.xcol.x1_q", "xcore.xsensor.xcol.x1_qb"]


def ramps(time_ns, *steps):
    """0 V, then a 1 ns ramp to the next level at each step time, alternating 1 and 0."""
    knots, values = [0.0], [0.0]
    for index, start in enumerate(steps):
        knots += [start, start + 1.0]
        values += [values[-1], VDD * ((index + 1) % 2)]
    knots.append(time_ns[-1] + 1.0)
    values.append(values[-1])
    return np.interp(time_ns, knots, values)


def write_poll(folder, columns=COLUMNS, busy=(10.0, 30.0, 50.0, 80.0)):
    """A wrdata table with a power-up poll from 10 ns and a requested poll from 50 ns, 0.1 ns a sample."""
    time = np.round(np.arange(0.0, 100.05, 0.1), 6)
    waves = {
        "clk": VDD * (np.floor(time / 5.0) % 2 == 1),
        "busy": ramps(time, *busy),
        "vdd_s": ramps(time, 5.0, 50.0, 63.0),
        "xcore.rst": ramps(time, 50.0, 62.0),
        "xcore.xsensor.xcol.x0_q": ramps(time, 5.0, 50.0, 63.5),
        "xcore.xsensor.xcol.x0_qb": ramps(time, 70.0),
        "xcore.xsensor.xcol.x1_q": ramps(time, 63.5),
        "xcore.xsensor.xcol.x1_qb": ramps(time, 70.0),
    }
    lines = [" ".join(columns)]
    for index, when in enumerate(time):
        fields = [f"{when * NS:.6e}"] + [f"{waves[name][index]:.6e}" for name in columns[1:]]
        lines.append(" ".join(fields))
    (pathlib.Path(folder) / "macro.txt").write_text("\n".join(lines) + "\n")


def write_report(folder, figures):
    path = pathlib.Path(folder) / "report.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


class Scratch(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)


class Poll(Scratch):

    def test_last_poll_is_found(self):
        print("BUSY pulses from 10 and 50 ns, expect the poll from 50.5 to 80.5 ns")
        write_poll(self.folder)
        time, waves, rows = plots.read_poll(self.folder)
        self.assertEqual(rows, [0, 1])
        start, stop = plots.poll_window(time, waves["busy"], VDD)
        self.assertAlmostEqual(start / NS, 50.5, places=6)
        self.assertAlmostEqual(stop / NS, 80.5, places=6)

    def test_poll_pictures_are_small(self):
        print("the poll and restore pictures from a synthetic run, expect two PNGs under 100 kB")
        write_poll(self.folder)
        self.assertEqual(plots.main(["--macro", str(self.folder), "--out", str(self.folder)]), 0)
        for name in ("poll.png", "poll_restore.png"):
            picture = self.folder / name
            self.assertEqual(picture.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")
            self.assertLess(picture.stat().st_size, 100 * 1024)

    def test_missing_or_garbled_run_fails(self):
        print("no macro.txt, no sensor column, a missing qb, a bad number and no poll must fail")
        with self.assertRaisesRegex(plots.PlotError, "missing"):
            plots.read_poll(self.folder)
        write_poll(self.folder, columns=COLUMNS[:5])
        with self.assertRaisesRegex(plots.PlotError, "no sensor"):
            plots.read_poll(self.folder)
        write_poll(self.folder, columns=COLUMNS[:-1])
        with self.assertRaisesRegex(plots.PlotError, "no sensor"):
            plots.read_poll(self.folder)
        write_poll(self.folder)
        path = self.folder / "macro.txt"
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            plots.read_poll(self.folder)
        write_poll(self.folder, busy=())
        time, waves, _ = plots.read_poll(self.folder)
        with self.assertRaisesRegex(plots.PlotError, "never rises"):
            plots.poll_window(time, waves["busy"], VDD)
        write_poll(self.folder, busy=(50.0,))
        time, waves, _ = plots.read_poll(self.folder)
        with self.assertRaisesRegex(plots.PlotError, "never falls"):
            plots.poll_window(time, waves["busy"], VDD)


class Model(Scratch):

    def setUp(self):
        super().setUp()
        self.table = json.loads((CASES / "model.json").read_text())
        self.report = write_report(self.folder, {"spec.mc_fraction_30mv": 0.0013,
                                                 "spec.mc_fraction_50mv": 0.306,
                                                 "spec.mc_fraction_70mv": 0.986})

    def write(self, table):
        path = self.folder / "model.json"
        path.write_text(json.dumps(table))
        return path

    def test_case_is_read_as_written(self):
        print("the case table: a normal curve of mean 50 mV and sigma 7 mV, expect P(57 mV) near 0.841")
        curves = plots.read_model(CASES / "model.json")
        shift, probability = curves["probability"]
        self.assertAlmostEqual(float(np.interp(50.0, shift, probability)), 0.5, places=6)
        expected = 0.5 * math.erfc(-1.0 / math.sqrt(2))
        self.assertAlmostEqual(float(np.interp(57.0, shift, probability)), expected, delta=0.02)
        np.testing.assert_allclose(curves["trip_vs_supply"][0], [1.08, 1.2, 1.32])
        np.testing.assert_allclose(curves["sensors_needed"][1], [415, 104, 47, 17, 5])

    def test_points_in_either_order(self):
        print("temperature points given hot first, expect them sorted cold first")
        self.table["trip_vs_temperature"].reverse()
        temperature, trip = plots.read_model(self.write(self.table))["trip_vs_temperature"]
        np.testing.assert_allclose(temperature, [-40, 27, 105])
        np.testing.assert_allclose(trip, [47.0, 50.0, 53.0])

    def test_fractions_by_shift(self):
        print("fractions 0.0013, 0.306 and 0.986, expect them at 30, 50 and 70 mV")
        self.assertEqual(plots.read_fractions(self.report), {30: 0.0013, 50: 0.306, 70: 0.986})

    def test_fractions_from_the_spec_check(self):
        print("fractions held by the spec check under their row names, expect them read the same")
        path = self.folder / "checks.json"
        figures = {"mc_fraction_30mv": {"value": 0.0013}, "mc_fraction_50mv": {"value": 0.306},
                   "mc_fraction_70mv": {"value": 0.986}}
        path.write_text(json.dumps({"figures": {}, "checks": {"spec": {"figures": figures}}}))
        self.assertEqual(plots.read_fractions(path), {30: 0.0013, 50: 0.306, 70: 0.986})

    def test_model_pictures_are_small(self):
        print("the model pictures from the case table, expect three PNGs under 100 kB")
        arguments = ["--model", str(CASES / "model.json"), "--report", str(self.report), "--out", str(self.folder)]
        self.assertEqual(plots.main(arguments), 0)
        for name in ("trip_probability.png", "trip_conditions.png", "sensors_needed.png"):
            picture = self.folder / name
            self.assertEqual(picture.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")
            self.assertLess(picture.stat().st_size, 100 * 1024)

    def test_garbled_table_fails(self):
        print("a missing file, bad JSON and eight damaged tables must fail")
        with self.assertRaisesRegex(plots.PlotError, "missing"):
            plots.read_model(self.folder / "absent.json")
        path = self.folder / "model.json"
        path.write_text('{"shift_mv": [0, 1')
        with self.assertRaisesRegex(plots.PlotError, "not JSON"):
            plots.read_model(path)
        damages = [
            lambda table: table.pop("probability"),
            lambda table: table["probability"].pop(),
            lambda table: table["shift_mv"].reverse(),
            lambda table: table["probability"].__setitem__(3, 1.5),
            lambda table: table["probability"].__setitem__(3, "0.1"),
            lambda table: table.pop("trip_vs_supply"),
            lambda table: table["trip_vs_temperature"][0].pop("trip_shift_mv"),
            lambda table: table["sensors_needed"][0].__setitem__("sensors", 0),
        ]
        for damage in damages:
            table = json.loads((CASES / "model.json").read_text())
            damage(table)
            with self.assertRaises(plots.PlotError):
                plots.read_model(self.write(table))
        path.write_text('{"shift_mv": [0, NaN], "probability": [0, 1]}')
        with self.assertRaisesRegex(plots.PlotError, "finite"):
            plots.read_model(path)

    def test_garbled_report_fails(self):
        print("a missing report, one without figures, a missing fraction and a fraction of 2 must fail")
        with self.assertRaisesRegex(plots.PlotError, "missing"):
            plots.read_fractions(self.folder / "absent.json")
        path = self.folder / "bare.json"
        path.write_text("{}")
        with self.assertRaisesRegex(plots.PlotError, "no figures"):
            plots.read_fractions(path)
        report = write_report(self.folder, {"spec.mc_fraction_30mv": 0.0013, "spec.mc_fraction_70mv": 0.986})
        with self.assertRaisesRegex(plots.PlotError, "mc_fraction_50mv"):
            plots.read_fractions(report)
        report = write_report(self.folder, {"spec.mc_fraction_30mv": 0.0013, "spec.mc_fraction_50mv": 2.0,
                                            "spec.mc_fraction_70mv": 0.986})
        with self.assertRaisesRegex(plots.PlotError, "outside"):
            plots.read_fractions(report)

    def test_command_line_needs_inputs(self):
        print("no input, a model without a report and a missing output folder must fail")
        with self.assertRaisesRegex(plots.PlotError, "nothing to plot"):
            plots.main(["--out", str(self.folder)])
        with self.assertRaisesRegex(plots.PlotError, "report"):
            plots.main(["--model", str(CASES / "model.json"), "--out", str(self.folder)])
        with self.assertRaisesRegex(plots.PlotError, "output folder"):
            plots.main(["--model", str(CASES / "model.json"), "--report", str(self.report),
                        "--out", str(self.folder / "absent")])


class Headroom(Scratch):

    def setUp(self):
        super().setUp()
        self.run = self.folder / "data_headroom"
        shutil.copytree(CASES / "headroom", self.run)

    def damage(self, corner, change):
        path = self.run / corner / "headroom.json"
        table = json.loads(path.read_text())
        change(table)
        path.write_text(json.dumps(table))

    def test_case_is_read_as_written(self):
        print("the case run: fs_hot falls from 150 mV by 0.26 mV/mV, expect 134.79 mV at its 58.5 mV trip")
        curves, limit = plots.read_headroom(self.run)
        self.assertEqual(list(curves), list(plots.HEADROOM_CORNERS))
        self.assertEqual(limit, 60.0)
        shift, read, trip = curves["fs_hot"]
        self.assertEqual(trip, 58.5)
        self.assertAlmostEqual(float(np.interp(trip, shift, read)), 150.0 - 0.26 * 58.5, places=6)
        self.assertEqual(curves["tt"][2], 52.5)

    def test_picture_is_small(self):
        print("the headroom picture from the case run, expect a PNG under 100 kB")
        self.assertEqual(plots.main(["--headroom", str(self.run), "--out", str(self.folder)]), 0)
        picture = self.folder / "headroom.png"
        self.assertEqual(picture.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")
        self.assertLess(picture.stat().st_size, 100 * 1024)

    def test_missing_corner_fails(self):
        print("a run without sf_cold, and a missing run, must fail")
        shutil.rmtree(self.run / "sf_cold")
        with self.assertRaisesRegex(plots.PlotError, "sf_cold"):
            plots.read_headroom(self.run)
        with self.assertRaisesRegex(plots.PlotError, "missing"):
            plots.read_headroom(self.folder / "absent")

    def test_garbled_tables_fail(self):
        print("bad JSON, a wrong corner, a short curve, falling shifts, a string, a NaN, "
              "a trip outside the shifts and unequal limits must fail")
        (self.run / "tt" / "headroom.json").write_text('{"corner": "tt", "shift_mv": [0, 1')
        with self.assertRaisesRegex(plots.PlotError, "not JSON"):
            plots.read_headroom(self.run)
        damages = [
            lambda table: table.__setitem__("corner", "tt"),
            lambda table: table["read_snm_mv"].pop(),
            lambda table: table["shift_mv"].reverse(),
            lambda table: table["read_snm_mv"].__setitem__(2, "98"),
            lambda table: table.__setitem__("trip_shift_mv", 700),
            lambda table: table.pop("limits_mv"),
            lambda table: table["limits_mv"].__setitem__("read_snm", 50),
        ]
        for damage in damages:
            shutil.rmtree(self.run)
            shutil.copytree(CASES / "headroom", self.run)
            self.damage("ff_hot", damage)
            with self.assertRaises(plots.PlotError):
                plots.read_headroom(self.run)
        shutil.rmtree(self.run)
        shutil.copytree(CASES / "headroom", self.run)
        path = self.run / "ff_hot" / "headroom.json"
        path.write_text(path.read_text().replace("163.0", "NaN"))
        with self.assertRaisesRegex(plots.PlotError, "finite"):
            plots.read_headroom(self.run)


if __name__ == "__main__":
    unittest.main()
