#!/usr/bin/env python3
"""Macro testbench: checkerboard, inverse, sensor poll, read power."""

import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import cosim, logic_wave, measure, netlist, spice  # noqa: E402

PERIOD = 10.0          # ns, 100 MHz
FIRST_EDGE = 5.0       # ns
EDGE = 0.1             # ns, input and clock edges
SHIFT_MV = 100.0
SHIFTED_ROWS = [row for row in range(16) if row % 2 == 0]
POWER_READS = 8        # back-to-back read cycles in the power window
SAMPLE_BEFORE_EDGE = 0.2   # ns


def checkerboard(row, inverse):
    word = 0xAAAA if row % 2 == 0 else 0x5555
    return word ^ 0xFFFF if inverse else word


def schedule():
    """Inputs for each cycle; entry k is sampled at rising edge k."""
    idle = dict(rst_n=1, ce=0, we=0, addr=0, din=0, sdin=0, swe=0, poll=0)
    cycles = [dict(idle, rst_n=0), dict(idle, rst_n=0), dict(idle)]
    reads = []
    for inverse in (False, True):
        for row in range(16):
            cycles.append(dict(idle, ce=1, we=1, addr=row, din=checkerboard(row, inverse)))
        for row in range(16):
            reads.append((len(cycles), checkerboard(row, inverse)))
            cycles.append(dict(idle, ce=1, we=0, addr=row))
    poll_edge = len(cycles)
    cycles.append(dict(idle, poll=1))
    cycles += [dict(idle) for _ in range(22)]
    return cycles, reads, poll_edge


def pwl(values, vdd):
    """PWL text for a 0/1 sequence that changes half a cycle before each sampling edge."""
    points = [f"0 {values[0] * vdd}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            start = FIRST_EDGE + (k - 0.5) * PERIOD
            points.append(f"{start:.3f}n {values[k - 1] * vdd}")
            points.append(f"{start + EDGE:.3f}n {values[k] * vdd}")
    return "pwl(" + " ".join(points) + ")"


def inputs(cycles, vdd):
    signals = {}
    for name in ("rst_n", "ce", "we", "swe", "poll", "sdin"):
        signals[name] = [c[name] for c in cycles]
    for bit in range(4):
        signals[f"a{bit}"] = [(c["addr"] >> bit) & 1 for c in cycles]
    for bit in range(16):
        signals[f"d{bit}"] = [(c["din"] >> bit) & 1 for c in cycles]
    lines = []
    for name, values in signals.items():
        # each input reaches the logic through 200 Ohm and 5 fF of wire
        lines.append(f"v{name} {name}_source 0 {pwl(values, vdd)}")
        lines.append(f"r{name} {name}_source {name} 200")
        lines.append(f"c{name} {name} 0 5f")
    return "\n".join(lines)


def probes(run):
    """Drain-current vectors of the header and the discharge device, found by their gates."""
    text = run.netlist_text()
    sensor = "xcore.xsensor.xcol."
    header = netlist.find_by_gate(text, netlist.PMOS, "hdr_n")
    discharge = netlist.find_by_gate(text, netlist.NMOS, "dis")
    return (f"@{netlist.psp_instance(sensor + header)}[ids]",
            f"@{netlist.psp_instance(sensor + discharge, netlist.NMOS)}[ids]")


def deck(run, cells, cycles, stop):
    words = " ".join
    logic_ports = words(["clk", "rst_n", "ce", "we", "swe", "poll", "a0", "a1", "a2", "a3"]
                        + [f"d{b}" for b in range(16)] + ["sdin", "sout_sa"]
                        + [f"row{b}" for b in range(4)] + ["acc", "rd", "wr", "swr"]
                        + [f"wd{b}" for b in range(17)] + ["collapse", "reset", "busy"]
                        + [f"trip{b}" for b in range(16)] + ["vdd_logic", "vss"])
    core_ports = words(["clk"] + [f"row{b}" for b in range(4)] + ["acc", "rd", "wr", "swr"]
                       + [f"wd{b}" for b in range(17)] + ["collapse", "reset"]
                       + [f"dout{b}" for b in range(16)] + ["sout", "sout_sa", "vdd_s", "vdd", "vss"])
    high = 1.0 / 2 * PERIOD - EDGE
    outputs = words([f"dout{b}" for b in range(16)] + [f"trip{b}" for b in range(16)]
                    + ["busy", "clk", "vdd_s", "xcore.rst", "xcore.hdr_n", "xcore.dis"])
    saves = words([f"v({name})" for name in outputs.split()])
    sensor = "xcore.xsensor.xcol."
    alters = []
    for cell, path, _, _ in cells:
        row = int(cell.lstrip("x"))
        if row in SHIFTED_ROWS:
            instance = netlist.psp_instance(sensor + path)
            alters.append(f"let drawn{row} = @{instance}[delvto] + {SHIFT_MV / 1000}")
            alters.append(f"alter @{instance}[delvto] = $&drawn{row}")
    header, discharge = probes(run)
    return f"""* midlife_sram macro testbench
.include {run.header}
.include {run.netlist}
.include {ROOT / 'spice' / 'levels' / 'array_column.spice'}
.include {ROOT / 'spice' / 'levels' / 'periphery.spice'}
.include {ROOT / 'spice' / 'levels' / 'sensor_slice.spice'}
.include {ROOT / 'spice' / 'levels' / 'core.spice'}
.include {ROOT / 'spice' / 'levels' / 'logic.spice'}

* supplies: the core alone on vdd, so its current is the macro's
vcore vdd 0 {run.vdd}
vlogic vdd_logic 0 {run.vdd}
vss vss 0 0

* clock, 100 MHz with 100 ps edges through 100 Ohm
vclk clk_source 0 pulse(0 {run.vdd} {FIRST_EDGE - EDGE / 2}n {EDGE}n {EDGE}n {high}n {PERIOD}n)
rclk clk_source clk 100

* bench inputs
{inputs(cycles, run.vdd)}

* logic and core
xlogic {logic_ports} logic_cosim
xcore {core_ports} core

* the next stage on each output pin
{chr(10).join(f'cdout{b} dout{b} 0 5f' for b in range(16))}
csout sout 0 5f

.options method=gear reltol=1e-4
.save {saves} i(vcore) {header} {discharge}
.control
set num_threads=1
{chr(10).join(alters)}
tran 10p {stop}n 0 50p
set wr_singlescale
set wr_vecnames
wrdata macro.txt {outputs} i(vcore) {header} {discharge}
echo macro: waveforms written
.endc
.end
"""


def main():
    run = spice.Run()
    cells = netlist.find_p1(run.netlist_text())
    cycles, reads, poll_edge = schedule()
    stop = FIRST_EDGE + len(cycles) * PERIOD
    print(f"macro: {len(cycles)} cycles at {run.corner or 'unnamed corner'}, "
          f"{len(SHIFTED_ROWS)} sensors shifted by {SHIFT_MV:.0f} mV", flush=True)

    cosim.compile_logic(run.folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(deck(run, cells, cycles, stop), run.folder, "macro")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "macro: waveforms written" not in output:
        raise spice.SpiceError("the macro deck did not reach its end")
    print(f"macro: ngspice took {after.ru_utime - before.ru_utime:.0f} s of CPU", flush=True)

    header, discharge = probes(run)
    figures = judge(run.folder / "macro.txt", run.vdd, reads, poll_edge, len(cycles),
                    header, discharge)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def judge(path, vdd, reads, poll_edge, edges, header, discharge):
    """Bit errors, poll cycles, read power and the poll's ordering figures."""
    names = ([f"dout{b}" for b in range(16)] + [f"trip{b}" for b in range(16)]
             + ["busy", "clk", "vdd_s", "xcore.rst", "xcore.hdr_n", "xcore.dis", "i(vcore)",
                header, discharge])
    time, signals = logic_wave.read_table(path, names)
    rises = logic_wave.crossings(time, signals["clk"], vdd / 2, rising=True)
    if len(rises) < edges:
        raise measure.MeasureError(f"{len(rises)} rising clock edges, expected {edges}")
    before = [t - SAMPLE_BEFORE_EDGE * 1e-9 for t in rises]

    # data: a read at edge k is valid before edge k + 1
    data_errors = 0
    for edge, want in reads:
        got = measure.sample_bits(time, signals, "dout", 16, before[edge + 1], vdd)
        wrong = measure.word_errors(got, want)
        if wrong:
            print(f"macro: read at edge {edge}: {wrong} wrong bits")
        data_errors += wrong

    # poll
    busy = [logic_wave.level(logic_wave.value_at(time, signals["busy"], t), vdd)
            for t in before[:edges]]
    cycles = measure.poll_cycles(busy, poll_edge)
    trip = measure.sample_bits(time, signals, "trip", 16, before[poll_edge + cycles], vdd)
    poll_errors = measure.word_errors(trip, expected_trip())
    if poll_errors:
        print(f"macro: poll result has {poll_errors} wrong bits")

    # read power over back-to-back reads of the inverse pattern
    first = reads[-16][0] + 4
    power = measure.mean_power_mw(time, signals["i(vcore)"], vdd, rises[first],
                                  rises[first + POWER_READS])

    # poll ordering
    start, stop = rises[poll_edge], rises[poll_edge + 3]
    overlap = measure.overlap_current_ua(time, signals[header], signals[discharge], start, stop)
    release = rises[poll_edge + 1]
    rst_low = measure.first_crossing(time, signals["xcore.rst"], 0.1 * vdd, False, release)
    restore = measure.first_crossing(time, signals["vdd_s"], 0.1 * vdd, True, release)
    return {
        "bit_errors": data_errors + poll_errors,
        "data_errors": data_errors,
        "poll_errors": poll_errors,
        "poll_cycles": cycles,
        "read_power_mw": f"{power:.4f}",
        "overlap_current_ua": f"{overlap:.3f}",
        "rst_before_restore": int(rst_low < restore),
        "rst_to_restore_ns": f"{(restore - rst_low) * 1e9:.3f}",
    }


def expected_trip():
    return sum(1 << row for row in SHIFTED_ROWS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, cosim.CosimError,
            logic_wave.WaveError, measure.MeasureError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
