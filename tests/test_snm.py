"""Static noise margin"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from midlife import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "snm")
SUPPLY = 1.2


def inverter(inputs, threshold, gain):
    return np.clip(threshold - gain * (inputs - threshold), 0.0, SUPPLY)


def pair(forward_threshold, backward_threshold, gain, points=2401):
    sweep = np.linspace(0.0, SUPPLY, points)
    return (sweep, inverter(sweep, forward_threshold, gain),
            sweep, inverter(sweep, backward_threshold, gain))


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "midlife.snm", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class Lobes(unittest.TestCase):

    def test_piecewise_linear_gain_4(self):
        print("symmetric inverters of gain 4, expect 450 mV")
        q1, q0 = snm.lobes(*pair(0.6, 0.6, 4.0))
        self.assertAlmostEqual(q1, 0.45, delta=0.002)
        self.assertAlmostEqual(q0, 0.45, delta=0.002)

    def test_piecewise_linear_gain_2(self):
        print("symmetric inverters of gain 2, expect 300 mV")
        q1, q0 = snm.lobes(*pair(0.6, 0.6, 2.0))
        self.assertAlmostEqual(q1, 0.30, delta=0.002)
        self.assertAlmostEqual(q0, 0.30, delta=0.002)

    def test_worse_lobe_q1(self):
        print("thresholds 0.50 and 0.60 V, expect 500 and 600 mV")
        q1, q0 = snm.lobes(*pair(0.5, 0.6, 1000.0))
        self.assertAlmostEqual(q1, 0.50, delta=0.003)
        self.assertAlmostEqual(q0, 0.60, delta=0.003)

    def test_worse_lobe_q0(self):
        print("thresholds 0.65 and 0.45 V, expect 650 and 450 mV")
        q1, q0 = snm.lobes(*pair(0.65, 0.45, 1000.0))
        self.assertAlmostEqual(q1, 0.65, delta=0.003)
        self.assertAlmostEqual(q0, 0.45, delta=0.003)

    def test_closed_lobe(self):
        print("one inverter stuck high, expect one lobe closed")
        sweep = np.linspace(0.0, SUPPLY, 1201)
        stuck = np.full_like(sweep, SUPPLY) - 0.05 * sweep
        q1, q0 = snm.lobes(sweep, stuck, sweep, inverter(sweep, 0.6, 4.0))
        self.assertGreater(q1, 0.3)
        self.assertLess(q0, 0.005)

    def test_tail_beyond_stable_point(self):
        print("outputs from 0.2 to 1.0 V, thresholds 0.6 and 0.9 V, expect 100 and 400 mV")
        sweep = np.linspace(0.0, SUPPLY, 2401)
        forward = np.clip(inverter(sweep, 0.6, 1000.0), 0.2, 1.0)
        backward = np.clip(inverter(sweep, 0.9, 1000.0), 0.2, 1.0)
        q1, q0 = snm.lobes(sweep, forward, sweep, backward)
        self.assertAlmostEqual(q1, 0.10, delta=0.003)
        self.assertAlmostEqual(q0, 0.40, delta=0.003)

    def test_tail_of_lost_state(self):
        print("outputs from 0.2 to 1.0 V, backward threshold above 1.0 V, expect q = 1 closed")
        sweep = np.linspace(0.0, SUPPLY, 2401)
        forward = np.clip(inverter(sweep, 0.6, 1000.0), 0.2, 1.0)
        backward = np.clip(inverter(sweep, 1.05, 1000.0), 0.2, 1.0)
        q1, q0 = snm.lobes(sweep, forward, sweep, backward)
        self.assertEqual(q1, 0.0)
        self.assertAlmostEqual(q0, 0.40, delta=0.003)

    def test_lost_state_mirrored(self):
        print("the same curves with the nodes swapped, expect q = 0 closed")
        sweep = np.linspace(0.0, SUPPLY, 2401)
        forward = np.clip(inverter(sweep, 1.05, 1000.0), 0.2, 1.0)
        backward = np.clip(inverter(sweep, 0.6, 1000.0), 0.2, 1.0)
        q1, q0 = snm.lobes(sweep, forward, sweep, backward)
        self.assertAlmostEqual(q1, 0.40, delta=0.003)
        self.assertEqual(q0, 0.0)

    def test_too_short(self):
        print("three points must fail")
        with self.assertRaises(snm.CurveError):
            snm.lobes([0, 0.6, 1.2], [1.2, 0.6, 0], [0, 0.6, 1.2], [1.2, 0.6, 0])

    def test_not_finite(self):
        print("a NaN must fail")
        sweep, forward, back_sweep, backward = pair(0.6, 0.6, 4.0)
        forward[100] = np.nan
        with self.assertRaises(snm.CurveError):
            snm.lobes(sweep, forward, back_sweep, backward)

    def test_unsorted_sweep(self):
        print("a sweep that turns back must fail")
        sweep, forward, back_sweep, backward = pair(0.6, 0.6, 4.0)
        sweep = sweep[::-1].copy()
        with self.assertRaises(snm.CurveError):
            snm.lobes(sweep, forward, back_sweep, backward)


class PostScript(unittest.TestCase):

    def check_case(self, case, expected, delta):
        result = run_post(os.path.join(CASES, case))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=delta, msg=name)

    def test_gain4(self):
        print("post on gain4 case")
        self.check_case("gain4", {"hold_snm_q1_mv": 450, "hold_snm_q0_mv": 450,
                                  "hold_snm_mv": 450}, 2)

    def test_worse_q1(self):
        print("post on worse_q1 case, must report the q1 lobe")
        self.check_case("worse_q1", {"hold_snm_q1_mv": 500, "hold_snm_q0_mv": 600,
                                     "hold_snm_mv": 500}, 6)

    def test_worse_q0(self):
        print("post on worse_q0 case, must report the q0 lobe")
        self.check_case("worse_q0", {"hold_snm_q1_mv": 650, "hold_snm_q0_mv": 450,
                                     "hold_snm_mv": 450}, 6)

    def test_read_label(self):
        print("post with the label read names its figures read_snm")
        result = run_post(os.path.join(CASES, "worse_q0"), "read")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["read_snm_mv"], 450, delta=6)
        self.assertNotIn("hold_snm_mv", values)

    def test_bad_label(self):
        print("post with a label that is no name must fail")
        result = run_post(os.path.join(CASES, "gain4"), "read snm")
        self.assertNotEqual(result.returncode, 0)

    def expect_failure(self, folder):
        result = run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("hold_snm_mv", result.stdout)

    def test_garbled(self):
        print("post on a garbled curve must fail")
        self.expect_failure(os.path.join(CASES, "garbled"))

    def test_empty(self):
        print("post on an empty curve must fail")
        self.expect_failure(os.path.join(CASES, "empty"))

    def test_missing(self):
        print("post with no curves must fail")
        with tempfile.TemporaryDirectory() as folder:
            self.expect_failure(folder)

    def test_no_folder(self):
        print("post without SIGNOFF_DIR must fail")
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, "-m", "midlife.snm"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
