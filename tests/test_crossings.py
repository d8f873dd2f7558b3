"""Tests of the crossing-corner table"""

import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import crossings  # noqa: E402
from midlife.crossings import CrossingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def case(name):
    return (CASES / name).read_text()


def row_named(rows, name):
    return next(row for row in rows if row["name"] == name)


class SimFigures(unittest.TestCase):

    def test_figures_of_a_run(self):
        print("sensor_trip line, expect trip 53.5 mV and reset 7.604 mV")
        figures, message = crossings.sim_figures(case("sensor_trip_good.log"), "sensor_trip")
        self.assertIsNone(message)
        self.assertEqual(figures["trip_shift_mv"], (53.5, 53.5))
        self.assertEqual(figures["reset_residual_mv"], (7.604, 7.604))
        self.assertEqual(figures["q_coupled_mv"], (-3.37, -3.37))
        self.assertEqual(len(figures), 12)

    def test_range_of_a_repeated_figure(self):
        print("probe_dout printed as least..greatest, expect both ends")
        figures, _ = crossings.sim_figures(case("column_ranges.log"), "column")
        self.assertEqual(figures["probe_dout"], (-5.2605e-07, 1.32))
        self.assertEqual(figures["bit_errors"], (0.0, 0.0))

    def test_failed_run_gives_its_message(self):
        print("a failed command, expect no figures and the message")
        figures, message = crossings.sim_figures(case("sensor_trip_failed.log"), "sensor_trip")
        self.assertIsNone(figures)
        self.assertIn("exited with 1", message)

    def test_none_is_kept_as_missing(self):
        print("trip_shift_mv=none, expect None")
        figures, _ = crossings.sim_figures(case("sensor_trip_none.log"), "sensor_trip")
        self.assertIsNone(figures["trip_shift_mv"])

    def test_bad_logs_fail(self):
        print("garbled number, reversed range, two lines, other bench: each must fail")
        with self.assertRaises(CrossingError):
            crossings.sim_figures(case("sensor_trip_garbled.log"), "sensor_trip")
        with self.assertRaisesRegex(CrossingError, "reversed"):
            crossings.sim_figures(case("column_reversed.log"), "column")
        with self.assertRaisesRegex(CrossingError, "2 lines"):
            crossings.sim_figures(case("sensor_trip_twice.log"), "sensor_trip")
        with self.assertRaisesRegex(CrossingError, "no line"):
            crossings.sim_figures(case("sensor_trip_good.log"), "sensor_snm")

    def test_single_value(self):
        print("one value passes, a range or a missing figure fails")
        figures, _ = crossings.sim_figures(case("column_ranges.log"), "column")
        self.assertEqual(crossings.single(figures, "sa_delay_ps"), 310.44)
        with self.assertRaisesRegex(CrossingError, "spans"):
            crossings.single(figures, "probe_dout")
        with self.assertRaisesRegex(CrossingError, "no figure"):
            crossings.single(figures, "trip_shift_mv")


class OtherLogs(unittest.TestCase):

    def test_char_figures(self):
        print("run_char output, expect three figures")
        figures = crossings.char_figures(case("row_decoder_good.log"))
        self.assertEqual(figures, {"wlen_to_wl_rise_ns": (0.0981681, 0.0981681),
                                   "wl_rise_slew_ns": (0.0508477, 0.0508477),
                                   "wl_high_v": (1.32, 1.32)})

    def test_char_garbled_or_repeated_fails(self):
        print("a figure that is no number, or printed twice, must fail")
        with self.assertRaises(CrossingError):
            crossings.char_figures("wl_high_v = 1.3.2\n")
        with self.assertRaisesRegex(CrossingError, "twice"):
            crossings.char_figures("wl_high_v = 1.32\nwl_high_v = 1.3\n")

    def test_exit_status(self):
        print("status 0 and 1 read, a log without the line fails")
        self.assertEqual(crossings.exit_status(case("sensor_trip_good.log")), 0)
        self.assertEqual(crossings.exit_status(case("sensor_trip_failed.log")), 1)
        with self.assertRaises(CrossingError):
            crossings.exit_status(case("no_status.log"))
        with self.assertRaises(CrossingError):
            crossings.exit_status("")


class RunFigures(unittest.TestCase):

    def test_finished_run(self):
        print("a finished sensor_trip run, expect trip 53.5 mV")
        figures = crossings.run_figures(CASES / "sensor_trip_good.log", "sensor_trip")
        self.assertEqual(crossings.single(figures, "trip_shift_mv"), 53.5)

    def test_missing_failed_or_error_exit_fails(self):
        print("a missing log, a failed run and an error exit, expect each to fail")
        with self.assertRaisesRegex(crossings.CrossingError, "missing"):
            crossings.run_figures(CASES / "no_such.log", "sensor_trip")
        with self.assertRaisesRegex(crossings.CrossingError, "failed"):
            crossings.run_figures(CASES / "sensor_trip_failed.log", "sensor_trip")
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text((CASES / "sensor_trip_good.log").read_text().replace("exit status 0", "exit status 1"))
            with self.assertRaisesRegex(crossings.CrossingError, "exited with an error"):
                crossings.run_figures(log, "sensor_trip")


class Rows(unittest.TestCase):

    def test_rows_of_the_crossings_configuration(self):
        print("crossings configuration, expect the locked rows and the project's own")
        rows = crossings.config_rows()
        names = {row["name"] for row in rows}
        self.assertTrue({"hold_snm", "trip_shift", "trip_shift_tt", "bitcell_read_snm",
                         "powerup_state", "read_mismatch"} <= names)
        self.assertEqual(row_named(rows, "trip_shift")["min"], 30)
        self.assertEqual(row_named(rows, "trip_shift")["max"], 75)

    def test_rows_that_reach_a_crossing(self):
        print("rows with their own corners or a statistic are left out")
        rows = crossings.config_rows()
        chosen = lambda bench: sorted(row["name"] for row in crossings.crossing_rows(rows, bench))
        self.assertEqual(chosen("sensor_trip"), ["sensor_reset", "trip_shift"])
        self.assertEqual(chosen("column"), ["bitline_split", "read_mismatch"])
        self.assertEqual(chosen("powerup"), ["powerup_state"])
        self.assertEqual(chosen("bitcell_snm"), ["hold_snm"])
        self.assertEqual(chosen("macro"), ["function", "poll_cycles", "spare_write"])
        self.assertEqual(chosen("row_decoder"), [])

    def test_bad_configurations_fail(self):
        print("missing file, include loop, garbled file and a row without limit must fail")
        with self.assertRaises(CrossingError):
            crossings.config_rows(CASES / "missing.toml")
        with self.assertRaisesRegex(CrossingError, "includes itself"):
            crossings.config_rows(CASES / "loop.toml")
        with self.assertRaisesRegex(CrossingError, "not TOML"):
            crossings.config_rows(CASES / "garbled.toml")
        with self.assertRaisesRegex(CrossingError, "no limit"):
            crossings.crossing_rows([{"name": "x", "figure": "column.bit_errors"}], "column")


class Judge(unittest.TestCase):
    trip = {"name": "trip_shift", "min": 30, "max": 75}
    reset = {"name": "sensor_reset", "max": 10}
    hold = {"name": "hold_snm", "min": 180}

    def test_limits(self):
        print("inside, on and beyond each limit")
        self.assertEqual(crossings.judge(self.trip, (53.5, 53.5)), "met")
        self.assertEqual(crossings.judge(self.trip, (30.0, 30.0)), "met")
        self.assertEqual(crossings.judge(self.trip, (75.0, 75.0)), "met")
        self.assertEqual(crossings.judge(self.trip, (29.5, 29.5)), "missed")
        self.assertEqual(crossings.judge(self.trip, (75.5, 75.5)), "missed")

    def test_factor_of_two(self):
        print("twice the reset limit and half the hold limit are missed")
        self.assertEqual(crossings.judge(self.reset, (5.0, 5.0)), "met")
        self.assertEqual(crossings.judge(self.reset, (20.0, 20.0)), "missed")
        self.assertEqual(crossings.judge(self.hold, (360.0, 360.0)), "met")
        self.assertEqual(crossings.judge(self.hold, (90.0, 90.0)), "missed")

    def test_every_value_of_a_range(self):
        print("a range with one end beyond the limit is missed, either end")
        self.assertEqual(crossings.judge(self.trip, (29.0, 60.0)), "missed")
        self.assertEqual(crossings.judge(self.trip, (40.0, 80.0)), "missed")
        self.assertEqual(crossings.judge(self.trip, (40.0, 60.0)), "met")

    def test_missing_figure_fails(self):
        self.assertEqual(crossings.judge(self.trip, None), "failed")

    def test_limit_text(self):
        self.assertEqual(crossings.limit_text(self.trip), "30 to 75")
        self.assertEqual(crossings.limit_text(self.reset), "at most 10")
        self.assertEqual(crossings.limit_text(self.hold), "at least 180")


class Folder(unittest.TestCase):
    """A folder of runs as make crossings leaves it."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        (self.folder / "commit").write_text("abc1234 clean\n")
        for corner in crossings.CORNERS:
            (self.folder / corner).mkdir()
            for _, bench in crossings.BLOCKS:
                if bench == "row_decoder":
                    shutil.copy(CASES / "row_decoder_good.log", self.folder / corner / "row_decoder.log")
                    continue
                values = {"sensor_trip": "trip_shift_mv=53.5, reset_residual_mv=7.6",
                          "column": "probe_dout=0..1.2, bit_errors=0, bitline_split_mv=1100"}.get(bench, "x_mv=1")
                figures = {"bitcell_snm": "hold_snm_mv=480", "bitcell_read_snm": "read_snm_mv=200",
                           "sensor_snm": "read_snm_mv=150", "powerup": "powerup_errors=0",
                           "first_read": "read_snm_mv=85, trip_move_mv=0, read_errors=0"}
                values = figures.get(bench, values)
                (self.folder / corner / f"{bench}.log").write_text(
                    f"{bench} {corner}: {values}\nexit status 0\n")
                netlists = self.folder / corner / bench / "netlists"
                netlists.mkdir(parents=True)
                (netlists / "bitcell.schematic.spice").write_text("")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return crossings.main([str(self.folder)])

    def test_all_met(self):
        print("every crossing met, expect exit 0 and 44 rows met in the table")
        self.assertEqual(self.table(), 0)
        table = (self.folder / "table.md").read_text()
        self.assertIn("Commit abc1234.", table)
        self.assertEqual(table.count("| met |"), 4 * 11)
        self.assertEqual(table.count("| no row |"), 4)

    def test_miss_and_failure_are_counted(self):
        print("a reset of 20 mV and a failed powerup run, expect exit 1 and both in the table")
        (self.folder / "ff_hot_low" / "sensor_trip.log").write_text(
            "sensor_trip ff_hot_low: trip_shift_mv=53.5, reset_residual_mv=20\nexit status 0\n")
        (self.folder / "ss_cold_high" / "powerup.log").write_text(
            "powerup ss_cold_high: the command of bench powerup exited with 1: boom\nexit status 1\n")
        self.assertEqual(self.table(), 1)
        table = (self.folder / "table.md").read_text()
        self.assertIn("| ff_hot_low | sensor_column | sensor_trip | sensor_reset | at most 10 mV | 20 | missed |",
                      table)
        self.assertIn("| ss_cold_high | timing | powerup | powerup_state | at most 0 errors |  | failed |", table)
        self.assertIn("Failed at ss_cold_high: the command of bench powerup exited with 1: boom", table)

    def test_missing_log_fails_its_rows(self):
        print("a run left out, expect its rows failed")
        (self.folder / "ss_cold_fast_passives" / "column.log").unlink()
        self.assertEqual(self.table(), 1)
        self.assertIn("| ss_cold_fast_passives | precharge, write_driver, sense_amp | column | read_mismatch "
                      "| at most 0 bits |  | failed |", (self.folder / "table.md").read_text())

    def test_netlists(self):
        print("one extracted cell among schematics, expect both named")
        netlists = self.folder / "ss_cold_high" / "sensor_trip" / "netlists"
        (netlists / "sensor_column.spice").write_text("* sensor_column, extracted by Magic\n.subckt sensor_column a\n")
        kinds = crossings.netlist_kinds(self.folder / "ss_cold_high" / "sensor_trip")
        self.assertEqual(kinds, {"bitcell": "schematic", "sensor_column": "extracted"})
        self.assertEqual(crossings.describe_kinds(kinds), "extracted: sensor_column; schematic: bitcell")
        (netlists / "odd.spice").write_text(".subckt odd a\n")
        with self.assertRaises(CrossingError):
            crossings.netlist_kinds(self.folder / "ss_cold_high" / "sensor_trip")
        with self.assertRaises(CrossingError):
            crossings.netlist_kinds(self.folder / "ss_cold_high")

    def test_missing_commit_fails(self):
        print("no commit file, expect exit 1")
        (self.folder / "commit").unlink()
        self.assertEqual(self.table(), 1)


if __name__ == "__main__":
    unittest.main()
