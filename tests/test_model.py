"""Trip model and its bench"""

import importlib.util
import math
import os
import tempfile
import types
import unittest
from pathlib import Path
from statistics import NormalDist

from midlife import model, netlist, snm, spice
from midlife.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# Decision supply of the typical run that wrote hold_tt.log
HOLD_TT_V = 0.8638640413774374


def example(**changes):
    """mu0 180, mu1 200, v0 0.02, v1 -0.4 and sigma_d 2.1: trip 47.619 mV, sigma 5 mV."""
    values = dict(mu0=180.0, mu1=200.0, v0=0.02, v1=-0.4, sigma_d=2.1)
    values.update(changes)
    return model.TripModel(**values)


def log_records(name):
    output = (CASES / name).read_text()
    return (spice.records(output, "DRAWN", 2), spice.records(output, "APPLIED", 3),
            spice.records(output, "SWEPT", 3))


class Probability(unittest.TestCase):

    def test_known_trip(self):
        print("mu0 180, mu1 200, v0 0.02, v1 -0.4, sigma_d 2.1: trip 47.619 mV, sigma 5 mV")
        trip = example()
        self.assertAlmostEqual(trip.trip_shift, 20 / 0.42, places=9)
        self.assertAlmostEqual(trip.trip_sigma, 5.0, places=9)

    def test_half_at_trip(self):
        print("the probability is 0.5 at the trip shift and Phi(1) one sigma above it")
        trip = example()
        self.assertAlmostEqual(trip.probability(trip.trip_shift), 0.5, places=12)
        self.assertAlmostEqual(trip.probability(trip.trip_shift + 5), NormalDist().cdf(1), places=12)
        self.assertAlmostEqual(trip.probability(trip.trip_shift - 10), NormalDist().cdf(-2), places=12)

    def test_rises_with_shift(self):
        print("the probability rises with the shift")
        trip = example()
        values = [trip.probability(shift) for shift in (30, 40, 50, 60, 70)]
        self.assertEqual(values, sorted(values))
        self.assertLess(values[0], 0.001)
        self.assertGreater(values[-1], 0.999)

    def test_sign_of_each_input(self):
        print("at 50 mV: a larger mu0 or v0 raises the probability, a larger mu1 or v1 lowers it")
        base = example().probability(50)
        self.assertGreater(example(mu0=185).probability(50), base)
        self.assertLess(example(mu1=205).probability(50), base)
        self.assertGreater(example(v0=0.05).probability(50), base)
        self.assertLess(example(v1=-0.35).probability(50), base)
        print("above the trip a larger sigma_d lowers it, below the trip it raises it")
        self.assertLess(example(sigma_d=4.2).probability(50), base)
        self.assertGreater(example(sigma_d=4.2).probability(40), example().probability(40))

    def test_sigma_scales_with_sigma_d(self):
        print("twice sigma_d gives twice the trip sigma and the same trip")
        self.assertAlmostEqual(example(sigma_d=4.2).trip_sigma, 10.0, places=9)
        self.assertAlmostEqual(example(sigma_d=4.2).trip_shift, example().trip_shift, places=9)

    def test_backward_slopes_fail(self):
        print("v0 at or below v1 must fail")
        with self.assertRaises(ModelError):
            example(v0=-0.4)
        with self.assertRaises(ModelError):
            example(v0=-0.5)

    def test_bad_inputs_fail(self):
        print("a zero or negative sigma_d, nan or text must fail")
        for changes in ({"sigma_d": 0.0}, {"sigma_d": -1.0}, {"mu0": float("nan")}, {"v1": "0.4"}):
            with self.assertRaises(ModelError, msg=str(changes)):
                example(**changes)
        with self.assertRaises(ModelError):
            example().probability(float("inf"))


class Population(unittest.TestCase):

    def test_readback_sigma(self):
        print("sigma_trip 8 mV and 16 sensors: 1.25 x 8 / 4 = 2.5 mV")
        self.assertAlmostEqual(model.readback_sigma(8.0, 16), 2.5, places=12)

    def test_square_root_of_count(self):
        print("four times the sensors halve the read-back sigma")
        for count in (16, 256, 1024):
            self.assertAlmostEqual(model.readback_sigma(6.9, 4 * count) / model.readback_sigma(6.9, count),
                                   0.5, places=12)

    def test_confidence(self):
        print("sigma_trip 8 mV, 16 sensors, +-5 mV: 2 Phi(2) - 1 = 0.9545")
        self.assertAlmostEqual(model.confidence(8.0, 16, 5.0), 2 * NormalDist().cdf(2) - 1, places=12)
        self.assertLess(model.confidence(8.0, 16, 5.0), model.confidence(8.0, 64, 5.0))
        self.assertLess(model.confidence(16.0, 16, 5.0), model.confidence(8.0, 16, 5.0))

    def test_count_for_98pct(self):
        print("sigma_trip 6.9 mV, +-5 mV, 98%: (1.25 x 6.9 x 2.326 / 5)^2 = 16.1, so 17 sensors")
        self.assertEqual(model.sensors_needed(6.9, 5.0, 0.98), 17)

    def test_count_inverts_confidence(self):
        print("the count found reaches the target and one sensor fewer does not")
        for sigma in (3.0, 6.9, 9.2, 25.0):
            for target in (0.9, 0.98, 0.999):
                count = model.sensors_needed(sigma, 5.0, target)
                self.assertGreaterEqual(model.confidence(sigma, count, 5.0), target)
                if count > 1:
                    self.assertLess(model.confidence(sigma, count - 1, 5.0), target)

    def test_bad_population_inputs_fail(self):
        print("no sensors, a fractional count, a zero window or a target of 1 must fail")
        for call in (lambda: model.readback_sigma(6.9, 0), lambda: model.readback_sigma(6.9, 2.5),
                     lambda: model.confidence(6.9, 1024, 0), lambda: model.sensors_needed(6.9, 5, 1.0),
                     lambda: model.readback_sigma(float("nan"), 16)):
            with self.assertRaises(ModelError):
                call()


class Fits(unittest.TestCase):

    def test_known_line(self):
        print("exact points of 10 + 0.5 s, expect intercept 10 and slope 0.5")
        intercept, slope, residual = model.linear_fit([30, 50, 70], [25, 35, 45])
        self.assertAlmostEqual(intercept, 10.0, places=9)
        self.assertAlmostEqual(slope, 0.5, places=9)
        self.assertAlmostEqual(residual, 0.0, places=9)

    def test_known_curves(self):
        print("curves of SNM1 = 260 - 0.3 s and SNM0 = 240 + 0.05 s, expect mu, v and a crossing at 57.1 mV")
        found = bench.margins(CASES / "known", "search0", len(bench.SHIFTS_MV))
        table = dict(zip(bench.SHIFTS_MV, found))
        mu0, v0, mu1, v1, residual = model.fit_margins(table)
        self.assertAlmostEqual(mu1, 260, delta=1.0)
        self.assertAlmostEqual(v1, -0.3, delta=0.01)
        self.assertAlmostEqual(mu0, 240, delta=1.0)
        self.assertAlmostEqual(v0, 0.05, delta=0.01)
        self.assertLess(residual, 1.0)
        self.assertAlmostEqual(model.crossing(table), 20 / 0.35, delta=1.0)

    def test_table_order(self):
        print("the same margins given in both orders, expect the same fit")
        table = {30: (251.0, 241.5), 50: (245.0, 242.5), 70: (239.0, 243.5)}
        reverse = dict(reversed(list(table.items())))
        self.assertEqual(model.fit_margins(table), model.fit_margins(reverse))

    def test_closed_state_fails(self):
        print("a state with no margin at one shift must fail")
        with self.assertRaises(ModelError):
            model.fit_margins({30: (20.0, 240.0), 50: (0.0, 241.0), 70: (0.0, 242.0)})

    def test_parallel_margins_fail(self):
        print("margins that never cross must fail")
        with self.assertRaises(ModelError):
            model.crossing({30: (250.0, 240.0), 50: (250.0, 240.0)})

    def test_one_shift_fails(self):
        print("margins at a single shift must fail")
        with self.assertRaises(ModelError):
            model.fit_margins({50: (245.0, 242.5)})

    def test_missing_curve_fails(self):
        print("a missing curve must fail")
        with self.assertRaises(snm.CurveError):
            bench.margins(CASES / "missing", "search0", 2)

    def test_garbled_curve_fails(self):
        print("a curve with nan must fail")
        with self.assertRaises(snm.CurveError):
            bench.margins(CASES / "garbled", "search0", 2)


class Mismatch(unittest.TestCase):

    def test_pelgrom(self):
        print("2.2 mV um over 0.53 x 0.5 um: 4.274 mV")
        self.assertAlmostEqual(model.pelgrom_sigma(2.2, 0.53e-6, 0.5e-6), 2.2 / math.sqrt(0.265), places=9)
        self.assertAlmostEqual(model.pelgrom_sigma(3.9, 3e-6, 1e-6), 3.9 / math.sqrt(3), places=9)

    def test_difference_sigma(self):
        print("one device moving both margins apart by 0.5 each, sigma 2 mV: sigma_d 2 mV")
        self.assertAlmostEqual(model.difference_sigma({"p1": (0.5, -0.5)}, {"p1": 2.0}), 2.0, places=12)
        print("two devices in quadrature: 3 and 4 mV give 5 mV")
        self.assertAlmostEqual(model.difference_sigma({"p1": (1.0, 0.0), "n1": (0.0, -1.0)},
                                                      {"p1": 3.0, "n1": 4.0}), 5.0, places=12)

    def test_correlation_kept(self):
        print("a device moving both margins alike adds nothing to sigma_d")
        self.assertAlmostEqual(model.difference_sigma({"a1": (0.3, 0.3), "p1": (0.5, -0.5)},
                                                      {"a1": 7.8, "p1": 2.0}), 2.0, places=12)

    def test_unmatched_devices_fail(self):
        print("a device without a sigma, or without both sensitivities, must fail")
        with self.assertRaises(ModelError):
            model.difference_sigma({"p1": (0.5, -0.5)}, {"p2": 2.0})
        with self.assertRaises(ModelError):
            model.difference_sigma({"p1": (0.5,)}, {"p1": 2.0})
        with self.assertRaises(ModelError):
            model.difference_sigma({}, {})

    def test_central_difference(self):
        print("margins 240 and 250 mV at -+10 mV: 0.5")
        self.assertAlmostEqual(model.sensitivity(240.0, 250.0, 10.0), 0.5, places=12)
        self.assertAlmostEqual(model.sensitivity(250.0, 240.0, 10.0), -0.5, places=12)

    def test_stand_in_kit(self):
        print("a stand-in kit with 5 and 3 mV um, expect both read in mV um")
        self.assertEqual(model.kit_mismatch(CASES / "kit"), {"sg13_lv_nmos": 5.0, "sg13_lv_pmos": 3.0})

    @unittest.skipUnless(os.environ.get("PDK_ROOT"), "PDK_ROOT is unset")
    def test_installed_kit(self):
        print("the installed PDK, expect 3.9 mV um for NMOS and 2.2 mV um for PMOS")
        self.assertEqual(model.kit_mismatch(spice.kit_root()), {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2})

    def test_other_draw_fails(self):
        print("a model library that draws DELVTO from another parameter must fail")
        with self.assertRaisesRegex(ModelError, "does not draw"):
            model.kit_mismatch(CASES / "kit_other_draw")

    def test_garbled_or_missing_kit_fails(self):
        print("a coefficient that is no number, or a kit that is missing, must fail")
        with self.assertRaises(ModelError):
            model.kit_mismatch(CASES / "kit_garbled")
        with self.assertRaises(ModelError):
            model.kit_mismatch(CASES / "nokit")


class Picking(unittest.TestCase):

    def test_steepest_segment(self):
        print("segments of 0.1 and 0.2 mV/K, steeper last and first, in either order")
        points = [(-40, 45.0), (27, 51.7), (105, 67.3)]
        for order in (points, points[::-1]):
            self.assertAlmostEqual(model.steepest_segment(order), 0.2, places=9)
        points = [(-40, 38.3), (27, 51.7), (105, 59.5)]
        for order in (points, points[::-1]):
            self.assertAlmostEqual(model.steepest_segment(order), 0.2, places=9)

    def test_steepest_falling(self):
        print("a falling segment of -0.3 mV/K beats a rising one of 0.1")
        self.assertAlmostEqual(model.steepest_segment([(0, 10.0), (10, 11.0), (20, 8.0)]), -0.3, places=9)

    def test_bracket_either_way(self):
        print("the pair around 52.5 mV, with the crossing rising or falling against the supply")
        rising = [(0.6, 22.0), (0.8, 41.0), (0.9, 58.0), (1.2, 121.0)]
        falling = [(v, 140 - c) for v, c in rising]
        for points in (rising, rising[::-1]):
            self.assertEqual(model.bracket(points, 52.5), ((0.8, 41.0), (0.9, 58.0)))
        for points in (falling, falling[::-1]):
            self.assertEqual(model.bracket(points, 87.5), ((0.8, 99.0), (0.9, 82.0)))
        self.assertIsNone(model.bracket(rising, 130.0))

    def test_nearest(self):
        print("the point nearest 0.5 mV, first or last")
        points = [(0.6, 1.25), (1.2, 0.82)]
        for order in (points, points[::-1]):
            self.assertEqual(model.nearest(order, 0.5), (1.2, 0.82))
        points = [(0.6, 0.3), (1.2, 0.82)]
        for order in (points, points[::-1]):
            self.assertEqual(model.nearest(order, 0.5), (0.6, 0.3))

    def test_temperature_tolerance(self):
        print("0.1 mV/K, read-back 0.36 mV, +-5 mV at 98%: (5 - 2.326 x 0.36) / 0.1 = 41.6 K")
        expected = (5 - NormalDist().inv_cdf(0.99) * 0.36) / 0.1
        self.assertAlmostEqual(model.temperature_tolerance(0.1, 0.36, 5, 0.98, 145), expected, places=9)
        self.assertAlmostEqual(model.temperature_tolerance(-0.1, 0.36, 5, 0.98, 145), expected, places=9)
        self.assertAlmostEqual(model.temperature_tolerance(0.2, 0.36, 5, 0.98, 145), expected / 2, places=9)
        print("a flat trip gives the whole range, a population that fills the window gives 0 K")
        self.assertEqual(model.temperature_tolerance(0.0, 0.36, 5, 0.98, 145), 145)
        self.assertEqual(model.temperature_tolerance(0.1, 3.0, 5, 0.98, 145), 0.0)


class Search(unittest.TestCase):

    def test_rising_crossing(self):
        print("crossing 100 v - 30 mV, target 52.5 mV: 0.825 V")
        v, crossing, points = bench.search_decision_supply(lambda v: 100 * v - 30, 52.5, 0.6, 1.2)
        self.assertAlmostEqual(v, 0.825, delta=1e-3)
        self.assertLessEqual(abs(crossing - 52.5), bench.CROSSING_TOLERANCE_MV)

    def test_falling_curved_crossing(self):
        print("a falling, curved crossing 200 - 150 v^2 mV, target 52.5 mV: 0.9916 V")
        v, crossing, _ = bench.search_decision_supply(lambda v: 200 - 150 * v * v, 52.5, 0.6, 1.2)
        self.assertAlmostEqual(v, math.sqrt(147.5 / 150), delta=1e-3)
        self.assertLessEqual(abs(crossing - 52.5), bench.CROSSING_TOLERANCE_MV)

    def test_target_outside(self):
        print("a target below both ends, expect the nearer end and its error kept")
        v, crossing, points = bench.search_decision_supply(lambda v: 1.25 - 0.7 * (v - 0.6), 0.0625, 0.6, 1.2)
        self.assertEqual(v, 1.2)
        self.assertAlmostEqual(crossing, 0.83, places=9)
        self.assertEqual(len(points), 2)


class Records(unittest.TestCase):

    def cases(self):
        return bench.shift_cases()

    def test_typical_log(self):
        print("the typical log: eight drawn values of 0, shifts 30 to 70 mV on P1")
        drawn = bench.check_records(*log_records("hold_tt.log"), self.cases(), HOLD_TT_V)
        self.assertEqual(drawn, {index: 0.0 for index in range(8)})

    def test_broken_logs_fail(self):
        for name, what in (("applied_over_drawn.log", "a shift that did not reach P1"),
                           ("applied_missing.log", "a missing read-back"),
                           ("swept_missing.log", "a missing sweep"),
                           ("supply_sag.log", "VDD_S 12 mV below the decision supply")):
            print(f"{what} must fail")
            with self.assertRaises(bench.ModelBenchError, msg=name):
                bench.check_records(*log_records(name), self.cases(), HOLD_TT_V)

    def test_garbled_record_fails(self):
        print("a drawn record with a third number must fail")
        with self.assertRaises(spice.SpiceError):
            log_records("garbled_record.log")

    def test_wrong_supply_fails(self):
        print("the typical log judged against a decision supply 5 mV higher must fail")
        with self.assertRaises(bench.ModelBenchError):
            bench.check_records(*log_records("hold_tt.log"), self.cases(), HOLD_TT_V + 0.005)


class Cell(unittest.TestCase):

    def test_extracted_cell(self):
        print("an extracted cell, renumbered and with diffusions either way, expect the eight roles")
        devices = netlist.find_cell_devices((CASES / "cell_extracted.spice").read_text(), "x0_q", "x0_qb")
        self.assertEqual({role: path for role, (path, _, _, _) in devices.items()},
                         {"p1": "x7", "p2": "x11", "n1": "x21", "n2": "x3",
                          "a1": "x12", "a2": "x20", "r1": "x25", "r2": "x30"})
        self.assertEqual(devices["p1"][1:], ("sg13_lv_pmos", 0.53e-6, 0.5e-6))
        self.assertEqual(devices["r2"][1:], ("sg13_lv_nmos", 0.15e-6, 0.13e-6))

    def test_schematic_cell(self):
        print("cell 7 of the project's schematic, expect its own eight devices")
        text = (ROOT / "spice" / "sensor_column.spice").read_text()
        devices = netlist.find_cell_devices(text, "x7.q", "x7.qb")
        self.assertEqual(sorted(path for path, _, _, _ in devices.values()),
                         sorted(f"x7.x{name}" for name in ("p1", "p2", "n1", "n2", "a1", "a2", "r1", "r2")))

    def test_wrong_cells_fail(self):
        for name, what in (("cell_missing_reset.spice", "a cell without its q reset device"),
                           ("cell_extra_capacitor.spice", "a ninth MOS on q"),
                           ("cell_two_fingers.spice", "a pull-down in two fingers")):
            print(f"{what} must fail")
            with self.assertRaises(netlist.NetlistError, msg=name):
                netlist.find_cell_devices((CASES / name).read_text(), "x0_q", "x0_qb")


class Deck(unittest.TestCase):

    def setUp(self):
        text = (ROOT / "spice" / "sensor_column.spice").read_text()
        self.cells = netlist.find_p1(text)
        self.devices = netlist.find_cell_devices(text, self.cells[0][2], self.cells[0][3])
        run = types.SimpleNamespace(header=Path("/header.spice"), netlist=Path("/cells.spice"), vdd=1.2)
        self.cases = bench.sensitivity_cases(52.5)
        self.lines = bench.hold_deck(run, self.cells, self.devices, 0.86, self.cases, "test").splitlines()

    def test_hold_condition(self):
        print("every wordline low, header off, VDD_S from the 0.86 V decision supply, sweeps to 0.86 V")
        for row in range(16):
            self.assertIn(f"rwl{row} vss wl{row} 100", self.lines)
        self.assertIn("rhdr vdd hdr_n 100", self.lines)
        self.assertIn("vdec decision 0 0.86", self.lines)
        self.assertIn("rdec decision vdd_s 1", self.lines)
        self.assertEqual(sum(line == "dc vforce 0 0.86 0.001" for line in self.lines), 2 * len(self.cases))

    def test_forward_forces_qb(self):
        print("the forward curve forces qb and writes q, the backward curve the reverse")
        first = self.lines.index("alter rqb 1e-3")
        self.assertEqual(self.lines[first - 1], "alter rq 1e12")
        self.assertEqual(self.lines[first + 2], "wrdata hold_test_0_q.txt v(xcol.x0.q)")
        second = self.lines.index("alter rq 1e-3")
        self.assertEqual(self.lines[second - 1], "alter rqb 1e12")
        self.assertEqual(self.lines[second + 2], "wrdata hold_test_0_qb.txt v(xcol.x0.qb)")

    def test_offsets_added_to_drawn(self):
        print("the first case: P1 at drawn + 42.5 mV, then P1 at drawn + 62.5 mV in the second")
        self.assertIn("let drawn0 = @n.xcol.x0.xp1.nsg13_lv_pmos[delvto]", self.lines)
        self.assertIn("let drawn2 = @n.xcol.x0.xn1.nsg13_lv_nmos[delvto]", self.lines)
        values = [line for line in self.lines if line.startswith("let value = drawn0 + ")]
        self.assertAlmostEqual(float(values[0].split("+")[1]), 0.0425, places=12)
        self.assertAlmostEqual(float(values[1].split("+")[1]), 0.0625, places=12)
        self.assertLess(self.lines.index("let drawn7 = @n.xcol.x0.xr2.nsg13_lv_nmos[delvto]"),
                        min(i for i, line in enumerate(self.lines) if line.startswith("dc ")))

    def test_sensitivity_cases(self):
        print("each device stepped by -+10 mV with P1 at 52.5 mV")
        self.assertEqual(len(self.cases), 16)
        self.assertEqual(self.cases[2], {"p1": 0.0525, "p2": -0.01})
        self.assertEqual(self.cases[15], {"p1": 0.0525, "r2": 0.01})
        self.assertAlmostEqual(self.cases[1]["p1"], 0.0625, places=12)


class Header(unittest.TestCase):

    def test_temperature_and_supply(self):
        print("a header at 27 C and 1.2 V rewritten for -40 C and 1.32 V")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "header.spice").write_text("* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
            run = types.SimpleNamespace(header=folder / "header.spice", folder=folder)
            text = bench.header_at(run, -40, 1.32, "cold").read_text()
            self.assertIn(".temp -40\n", text)
            self.assertIn(".param vdd=1.32\n", text)
            self.assertNotIn(".temp 27", text)

    def test_header_without_temperature_fails(self):
        print("a header without .temp must fail")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "header.spice").write_text("* tt\n.param vdd=1.2\n")
            run = types.SimpleNamespace(header=folder / "header.spice", folder=folder)
            with self.assertRaises(bench.ModelBenchError):
                bench.header_at(run, -40, 1.2, "cold")

    def test_point_names(self):
        print("-40 C, 105 C and 1.08 V name their figures trip_m40c_mv, trip_105c_mv, trip_1p08v_mv")
        self.assertEqual(bench.point_name(-40, "c"), "trip_m40c_mv")
        self.assertEqual(bench.point_name(105, "c"), "trip_105c_mv")
        self.assertEqual(bench.point_name(1.08, "v"), "trip_1p08v_mv")


if __name__ == "__main__":
    unittest.main()
