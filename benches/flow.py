#!/usr/bin/env python3
"""Flow testbench: the routed logic's timing, checks, netlist bench and power."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import flow_report, logic_bench  # noqa: E402
from midlife.flow_report import FlowReportError  # noqa: E402

HARNESS = ROOT / "spice" / "levels" / "logic.spice"
RTL = ROOT / "rtl" / "midlife_ctrl.sv"
SDC = ROOT / "flow" / "midlife_ctrl.sdc"
ACTIVITY_BENCH = ROOT / "flow" / "read_activity_tb.sv"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SIGNOFF_CORNERS = ("slow", "fast")
HARNESS_CORNER = "slow"
POWER_CORNER = "typ"


class FlowError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / "ihp-sg13g2").is_dir():
        raise FlowError("PDK_ROOT holds no ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def run(command, log, cwd, env=None):
    """Run a tool with its output in log, and fail on a non-zero exit."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def openroad(script, log, cwd, settings):
    """Run an OpenROAD script on one thread and fail on any warning or error."""
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not on PATH")
    env = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], log, cwd, env)
    text = pathlib.Path(log).read_text()
    trouble = re.findall(r"^.*\[(?:WARNING|ERROR) .*$", text, flags=re.MULTILINE)
    if trouble:
        raise FlowError(f"{script.name} reported:\n" + "\n".join(trouble[:10]))


def harness_loads(folder, cells):
    """Write the port loads of the harness and return its delay and slew at a buffer input."""
    spice = HARNESS.read_text()
    buffers = flow_report.harness_buffers(spice, RTL.read_text())
    kit_netlist = (cells / "spice" / "sg13g2_stdcell.spice").read_text()
    (folder / "harness_loads.tcl").write_text(flow_report.load_commands(buffers, kit_netlist))
    thresholds = flow_report.liberty_thresholds((cells / "lib" / CORNERS[HARNESS_CORNER]).read_text())
    delay, slew = flow_report.harness_figures(flow_report.harness_timing(spice), thresholds)
    return buffers, delay, slew


def signoff_timing(folder, results, cells, buffers):
    """Time the routed layout at each corner, one corner per session."""
    outputs = [bit for bit in buffers if flow_report.base_name(bit) in flow_report.ARRAY_OUTPUTS]
    inputs = [bit for bit in ports(results / "6_final.v", "input")
              if flow_report.base_name(bit) in flow_report.USER_INPUTS]
    figures = {}
    for corner, liberty in CORNERS.items():
        print(f"flow: timing the routed logic at {corner}", flush=True)
        report = folder / f"timing_{corner}.rpt"
        openroad(ROOT / "flow" / "signoff_timing.tcl", folder / f"timing_{corner}.log", folder, {
            "FLOW_RESULTS": results, "FLOW_LIBERTY": cells / "lib" / liberty, "FLOW_SDC": SDC,
            "FLOW_HARNESS_LOADS": folder / "harness_loads.tcl", "FLOW_REPORT": report})
        figures[corner] = flow_report.timing_report(report.read_text(), outputs, inputs)
    return figures


def ports(verilog, direction):
    """Port bits of a netlist written by OpenROAD."""
    bits = []
    for msb, lsb, name in re.findall(rf"^\s*{direction}\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;",
                                     verilog.read_text(), flags=re.MULTILINE):
        bits += [name] if not msb else [f"{name}[{bit}]" for bit in range(int(msb), int(lsb) - 1, -1)]
    if not bits:
        raise FlowError(f"no {direction} ports in {verilog}")
    return bits


def drc(folder, results):
    """Run the kit's KLayout DRC deck on the final GDS and count its items.

    The deck's density rules are left out, because they are judged on the
    whole chip after its fill and not on one block without fill.
    """
    if shutil.which("klayout") is None:
        raise FlowError("klayout is not on PATH")
    deck = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    report = folder / "drc.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={report}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(deck)], folder / "drc.log", folder)
    if not report.is_file():
        raise FlowError("KLayout wrote no DRC report")
    return flow_report.klayout_violations(report.read_text())


def netlist_bench(folder, results, cells):
    """Run the self-checking logic bench on the routed netlist with the kit's cell models."""
    bench = folder / "netlist_bench"
    bench.mkdir(exist_ok=True)
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    return logic_bench.run_testbench(bench, rtl=results / "6_final.v", libraries=models)


def read_power(folder, results, cells):
    """Logic power at typical from a gate-level VCD of back-to-back reads."""
    bench = folder / "read_activity"
    bench.mkdir(exist_ok=True)
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    run(["iverilog", "-g2012", "-o", "reads.vvp", str(ACTIVITY_BENCH), str(results / "6_final.v"),
         *map(str, models)], bench / "iverilog.log", bench)
    run(["vvp", "-n", "reads.vvp"], bench / "vvp.log", bench)
    if not re.search(r"^reads = \d+$", (bench / "vvp.log").read_text(), flags=re.MULTILINE):
        raise FlowError("the read activity bench did not finish")
    report = bench / "power.rpt"
    openroad(ROOT / "flow" / "power.tcl", bench / "power.log", bench, {
        "FLOW_RESULTS": results, "FLOW_LIBERTY": cells / "lib" / CORNERS[POWER_CORNER], "FLOW_SDC": SDC,
        "FLOW_HARNESS_LOADS": folder / "harness_loads.tcl", "FLOW_VCD": bench / "reads.vcd",
        "FLOW_SCOPE": "read_activity_tb/dut", "FLOW_REPORT": report})
    return flow_report.power_report(report.read_text())


def stock_flow(work):
    """Run the stock flow and return its wall and CPU seconds."""
    print(f"flow: stock flow in {work}", flush=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run([str(ROOT / "flow" / "run.sh"), str(work)], work.parent / "orfs.log", ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    try:
        cells = kit()
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        wall, cpu = stock_flow(work)
        print(f"flow: the stock flow took {wall:.0f} s wall and {cpu:.0f} s CPU", flush=True)
        results = work / "results" / "ihp-sg13g2" / "midlife_ctrl" / "base"
        for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        buffers, harness_delay, harness_slew = harness_loads(folder, cells)
        timing = signoff_timing(folder, results, cells, buffers)

        print("flow: checking the layout", flush=True)
        route = flow_report.route_violations(
            (work / "logs" / "ihp-sg13g2" / "midlife_ctrl" / "base" / "5_2_route.log").read_text())
        klayout = drc(folder, results)
        antennas = timing[HARNESS_CORNER]["antenna_violations"]

        print("flow: running the logic testbench on the routed netlist", flush=True)
        bench = netlist_bench(folder, results, cells)

        print("flow: logic power during back-to-back reads", flush=True)
        power, annotated = read_power(folder, results, cells)
    except (FlowError, FlowReportError, logic_bench.BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Judge the harness at its buffer inputs
    # The harness's buffers stand between the logic and the array, so the
    # routed logic is compared where the cosim output meets them: the delay
    # from the CLK pin to the port at the slow corner, each port loaded by its
    # buffer's input, and the slew there, because a slower edge would delay
    # the buffer beyond what the harness simulates.
    delays = {port: delay for port, (delay, _) in timing[HARNESS_CORNER]["outputs"].items()}
    slews = {port: slew for port, (_, slew) in timing[HARNESS_CORNER]["outputs"].items()}
    late_port, late = flow_report.worst_item(delays)
    slow_port, slow_edge = flow_report.worst_item(slews)
    print(f"flow: latest array output {late_port}, slowest edge at {slow_port}")

    figures = {
        "setup_slack_ns": min(timing[corner]["setup_slack_ns"] for corner in SIGNOFF_CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_slack_ns"] for corner in SIGNOFF_CORNERS),
        "violations": route + klayout + antennas,
        "route_violations": route,
        "drc_violations": klayout,
        "antenna_violations": antennas,
        "harness_delay_ns": harness_delay,
        "clk_to_output_ns": late,
        "output_margin_ns": harness_delay - late,
        "harness_slew_ns": harness_slew,
        "output_slew_ns": slow_edge,
        "slew_margin_ns": harness_slew - slow_edge,
        "netlist_failures": bench["failures"],
        "netlist_unknown_outputs": bench["unknown_outputs"],
        "read_power_mw": power,
        "activity_annotated_pct": 100 * annotated,
    }
    for corner in CORNERS:
        setup_port, setup = flow_report.worst_item(timing[corner]["setup"])
        hold_port, hold = flow_report.worst_item(timing[corner]["hold"])
        print(f"flow: at {corner}, setup set by {setup_port} and hold by {hold_port}")
        figures[f"input_setup_ns_{corner}"] = setup
        figures[f"input_hold_ns_{corner}"] = hold
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
