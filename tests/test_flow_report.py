"""Tests of the flow's report figures"""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import flow_report  # noqa: E402
from midlife.flow_report import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
HARNESS = (ROOT / "spice" / "levels" / "logic.spice").read_text()
RTL = (ROOT / "rtl" / "midlife_ctrl.sv").read_text()


def case(name):
    return (CASES / name).read_text()


class Harness(unittest.TestCase):

    def test_project_harness_delay_and_slew(self):
        print("harness of 20 ps, 0.663 ns and a 100 ps ramp, expect 0.733 ns and 60 ps at 20-80%")
        timing = flow_report.harness_timing(HARNESS)
        delay, slew = flow_report.harness_figures(timing, flow_report.liberty_thresholds(case("thresholds_20_80.lib")))
        self.assertAlmostEqual(delay, 0.733, places=6)
        self.assertAlmostEqual(slew, 0.060, places=6)

    def test_slew_follows_liberty_thresholds(self):
        print("the same ramp read at 10-90%, expect 80 ps")
        timing = flow_report.harness_timing(HARNESS)
        _, slew = flow_report.harness_figures(timing, flow_report.liberty_thresholds(case("thresholds_10_90.lib")))
        self.assertAlmostEqual(slew, 0.080, places=6)

    def test_later_bridge_edge_counts(self):
        print("an adc_bridge with a 50 ps fall delay, expect 0.763 ns")
        text = HARNESS.replace("fall_delay=20p", "fall_delay=50p")
        delay, _ = flow_report.harness_figures(flow_report.harness_timing(text),
                                               flow_report.liberty_thresholds(case("thresholds_20_80.lib")))
        self.assertAlmostEqual(delay, 0.763, places=6)

    def test_missing_cosim_delay_fails(self):
        print("a d_cosim model without its delay must fail")
        with self.assertRaisesRegex(FlowReportError, "sets no delay"):
            flow_report.harness_timing(HARNESS.replace("+ delay=0.663n", ""))

    def test_threshold_band_fails(self):
        print("an adc_bridge with a band between its thresholds must fail")
        with self.assertRaisesRegex(FlowReportError, "in_low"):
            flow_report.harness_timing(HARNESS.replace("in_low={vdd/2}", "in_low={vdd/3}"))

    def test_buffers_of_the_project_harness(self):
        print("buffers of the harness, expect 44 bits with x4 on row and wdata and x2 on rd and trip")
        buffers = flow_report.harness_buffers(HARNESS, RTL)
        self.assertEqual(len(buffers), 44)
        self.assertEqual(buffers["row[0]"], ("sg13g2_buf_4", 1))
        self.assertEqual(buffers["wdata[16]"], ("sg13g2_buf_4", 1))
        self.assertEqual(buffers["rd"], ("sg13g2_buf_2", 1))
        self.assertEqual(buffers["trip[15]"], ("sg13g2_buf_2", 1))
        self.assertEqual(list(buffers)[:5], ["row[3]", "row[2]", "row[1]", "row[0]", "acc"])

    def test_unbuffered_output_fails(self):
        print("an output bridge that drives no buffer must fail")
        with self.assertRaisesRegex(FlowReportError, r"rd \(ard\) drives 0"):
            flow_report.harness_buffers(HARNESS.replace("xrd rd ard vdd vss sg13g2_buf_2", ""), RTL)

    def test_output_count_mismatch_fails(self):
        print("an RTL with one more output than the cosim vector must fail")
        rtl = RTL.replace("output logic        busy,", "output logic        busy,\n    output logic        spare,")
        with self.assertRaisesRegex(FlowReportError, "45 output bits"):
            flow_report.harness_buffers(HARNESS, rtl)

    def test_load_commands_name_the_input_pin(self):
        print("loads from the kit netlist's port order, expect pin A of sg13g2_buf_4 on row[0]")
        kit = ".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n"
        text = flow_report.load_commands({"row[0]": ("sg13g2_buf_4", 1)}, kit)
        self.assertEqual(text, "set_load [get_property [lindex [get_lib_pins */sg13g2_buf_4/A] 0] capacitance] "
                               "[get_ports {row[0]}]\n")
        with self.assertRaisesRegex(FlowReportError, "no .subckt sg13g2_buf_2"):
            flow_report.load_commands({"rd": ("sg13g2_buf_2", 1)}, kit)


class Timing(unittest.TestCase):

    def test_known_report(self):
        print("a slow-corner report, expect the acc delay from the falling edge and the input times")
        figures = flow_report.timing_report(case("timing_known.rpt"), ["acc", "reset"], ["ce"])
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (0.1363, 0.4472))
        self.assertAlmostEqual(figures["outputs"]["acc"][0], 0.8637, places=6)
        self.assertAlmostEqual(figures["outputs"]["acc"][1], 0.1181, places=6)
        self.assertAlmostEqual(figures["outputs"]["reset"][0], 0.7011, places=6)
        self.assertAlmostEqual(figures["outputs"]["reset"][1], 0.0537, places=6)
        self.assertAlmostEqual(figures["setup"]["ce"], 10 - 5 - 3.0235, places=6)
        self.assertAlmostEqual(figures["setup"]["rst_n"], 10 - 5 - 3.1196, places=6)
        self.assertAlmostEqual(figures["hold"]["ce"], -0.7810, places=6)
        self.assertAlmostEqual(figures["hold"]["din[9]"], -0.5191, places=6)
        self.assertEqual(figures["antenna_violations"], 0)

    def test_clock_gate_report(self):
        print("acc through the clock gate, expect its delay and slew from the expanded clock path")
        figures = flow_report.timing_report(case("timing_clock_gate.rpt"), ["acc", "reset"], ["ce"])
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (0.3141, 0.4500))
        self.assertAlmostEqual(figures["outputs"]["acc"][0], 0.6486, places=6)
        self.assertAlmostEqual(figures["outputs"]["acc"][1], 0.0706, places=6)
        self.assertAlmostEqual(figures["outputs"]["reset"][0], 0.6859, places=6)
        self.assertAlmostEqual(figures["outputs"]["reset"][1], 0.0403, places=6)
        self.assertAlmostEqual(figures["setup"]["ce"], 10 - 5 - 2.9051, places=6)
        self.assertAlmostEqual(figures["hold"]["ce"], -0.7773, places=6)

    def test_clock_path_without_port_slew_fails(self):
        print("a clock path to acc listed as one network delay gives no slew and must fail")
        text = case("timing_clock_gate.rpt")
        start = text.index("                       0.0000    0.0000   clock source latency\n", text.index("Endpoint: acc "))
        end = text.index("             0.0706    0.0003    0.6486 ^ acc (out)\n", start)
        text = text[:start] + "                       0.6486    0.6486   clock network delay\n" + \
            "                                 0.6486 ^ acc (out)\n" + \
            text[end + len("             0.0706    0.0003    0.6486 ^ acc (out)\n"):]
        with self.assertRaisesRegex(FlowReportError, "path to acc does not end at an output port with a slew"):
            flow_report.timing_report(text, ["acc", "reset"], ["ce"])

    def test_missing_output_fails(self):
        print("a port without a path in the report must fail")
        with self.assertRaisesRegex(FlowReportError, r"no path to wr"):
            flow_report.timing_report(case("timing_known.rpt"), ["acc", "reset", "wr"], ["ce"])

    def test_missing_input_fails(self):
        print("an input without a setup path must fail")
        with self.assertRaisesRegex(FlowReportError, r"no setup path from poll"):
            flow_report.timing_report(case("timing_known.rpt"), ["acc"], ["ce", "poll"])

    def test_missing_section_fails(self):
        print("a report without its antenna section must fail")
        text = case("timing_known.rpt").replace("== antennas\nantenna violations 0\n", "")
        with self.assertRaisesRegex(FlowReportError, "no section 'antennas'"):
            flow_report.timing_report(text, ["acc"], ["ce"])

    def test_no_paths_fails(self):
        print("'No paths found.' in a section must fail")
        text = case("timing_known.rpt").replace("== inputs min\n", "== inputs min\nNo paths found.\n")
        with self.assertRaisesRegex(FlowReportError, "found no path"):
            flow_report.timing_report(text, ["acc"], ["ce"])

    def test_unparsed_line_fails(self):
        print("a garbled path line must fail")
        text = case("timing_known.rpt").replace("library setup time", "library setup time\ngarbage here")
        with self.assertRaisesRegex(FlowReportError, "unparsed"):
            flow_report.timing_report(text, ["acc"], ["ce"])

    def test_shifted_number_fails(self):
        print("a number off its column must fail")
        text = case("timing_known.rpt").replace("             0.1181    0.0006    5.8637 ^ acc (out)",
                                                 "             0.1181    0.0006  5.8637 ^ acc (out)")
        with self.assertRaisesRegex(FlowReportError, "off its column"):
            flow_report.timing_report(text, ["acc"], ["ce"])

    def test_infinite_slack_fails(self):
        print("a worst slack of INF must fail")
        text = case("timing_known.rpt").replace("worst slack min 0.4472", "worst slack min INF")
        with self.assertRaisesRegex(FlowReportError, "unparsed slack"):
            flow_report.timing_report(text, ["acc"], ["ce"])

    def test_worst_in_both_orders(self):
        print("worst of two unequal values, expect the larger in either order")
        self.assertEqual(flow_report.worst_item({"acc": 0.86, "rd": 0.66}), ("acc", 0.86))
        self.assertEqual(flow_report.worst_item({"rd": 0.66, "acc": 0.86}), ("acc", 0.86))
        self.assertEqual(flow_report.worst_item({"ce": -0.78, "din[9]": -0.52}), ("din[9]", -0.52))
        self.assertEqual(flow_report.worst_item({"din[9]": -0.52, "ce": -0.78}), ("din[9]", -0.52))
        with self.assertRaises(FlowReportError):
            flow_report.worst_item({})

    def test_worst_path_of_a_bus_bit(self):
        print("two paths from one input, expect the larger setup time in either order")
        paths = [{"startpoint": "ce", "external": 5.0, "slack": 3.0, "edges": [0.0, 10.0]},
                 {"startpoint": "ce", "external": 5.0, "slack": 4.0, "edges": [0.0, 10.0]}]
        self.assertAlmostEqual(flow_report.input_times(paths, "max")["ce"], 2.0)
        self.assertAlmostEqual(flow_report.input_times(paths[::-1], "max")["ce"], 2.0)


class Layout(unittest.TestCase):

    def test_route_violations_take_the_last_count(self):
        print("router counts of 88, 9 and 2, expect 2")
        self.assertEqual(flow_report.route_violations(case("route_left.log")), 2)

    def test_route_log_without_count_fails(self):
        print("a routing log without a violation count must fail")
        with self.assertRaisesRegex(FlowReportError, "no violation count"):
            flow_report.route_violations("[INFO DRT-0194] Start detail routing.\n")

    def test_klayout_items(self):
        print("a KLayout report with two items, expect 2")
        self.assertEqual(flow_report.klayout_violations(case("drc_two.lyrdb")), 2)

    def test_klayout_garbled_fails(self):
        print("a truncated KLayout report must fail")
        with self.assertRaisesRegex(FlowReportError, "not XML"):
            flow_report.klayout_violations(case("drc_two.lyrdb")[:400])


class Power(unittest.TestCase):

    def test_known_report(self):
        print("a power report of 5.116939e-04 W, expect 0.5117 mW and every pin from the VCD")
        power, annotated = flow_report.power_report(case("power_known.rpt"))
        self.assertAlmostEqual(power, 0.5116939, places=6)
        self.assertEqual(annotated, 1.0)

    def test_partly_annotated(self):
        print("894 pins from the VCD and 106 without, expect 89.4%")
        text = case("power_known.rpt").replace("unannotated     0", "unannotated   106")
        self.assertAlmostEqual(flow_report.power_report(text)[1], 0.894)

    def test_missing_total_fails(self):
        print("a power report without its Total line must fail")
        text = "\n".join(line for line in case("power_known.rpt").splitlines() if not line.startswith("Total"))
        with self.assertRaisesRegex(FlowReportError, "Total"):
            flow_report.power_report(text)

    def test_no_activity_fails(self):
        print("a power report with no pin from the VCD must fail")
        text = case("power_known.rpt").replace("vcd           894", "vcd             0")
        with self.assertRaisesRegex(FlowReportError, "no pin"):
            flow_report.power_report(text)


if __name__ == "__main__":
    unittest.main()
