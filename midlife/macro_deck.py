"""Decks of the whole macro with the logic in the loop."""

import resource

from midlife import cosim, netlist, spice
from midlife import start as start_state

PERIOD = 10.0          # ns, 100 MHz
FIRST_EDGE = 5.0       # ns
EDGE = 0.1             # ns, input and clock edges
SENSOR = "xcore.xsensor.xcol."
LEVELS = ["array_column", "periphery", "sensor_slice", "core", "logic"]
IDLE = dict(rst_n=1, ce=0, we=0, addr=0, din=0, sdin=0, swe=0, poll=0)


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
    """Sources for the macro's input pins, one value a cycle."""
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


def probes(text):
    """Drain-current vectors of both sensor headers and the discharge device, finger by finger."""
    header = netlist.find_by_gate(text, netlist.PMOS, "hdr_n") + netlist.find_by_gate(text, netlist.PMOS, "hold_n")
    discharge = netlist.find_by_gate(text, netlist.NMOS, "dis")
    return ([f"@{netlist.psp_instance(SENSOR + path)}[ids]" for path in header],
            [f"@{netlist.psp_instance(SENSOR + path, netlist.NMOS)}[ids]" for path in discharge])


def sensor_nodes(text, rows):
    """q and qb of the sensors in the given rows, named as the netlist names them."""
    nets = {int(cell.lstrip("x")): (q, qb) for cell, _, q, qb in netlist.find_p1(text)}
    return [SENSOR + net for row in rows for net in nets[row]]


def shifts(text, rows, shift_mv):
    """Control lines that add shift_mv to the drawn DELVTO of P1 in the given rows."""
    lines = []
    for cell, path, _, _ in netlist.find_p1(text):
        row = int(cell.lstrip("x"))
        if row in rows:
            instance = netlist.psp_instance(SENSOR + path)
            lines.append(f"let drawn{row} = @{instance}[delvto] + {shift_mv / 1000}")
            lines.append(f"alter @{instance}[delvto] = $&drawn{row}")
    return lines


def initial_state(text, vdd, columns=16, rows=16):
    """.ic lines that start every bistable node of the core in a defined state.

    text is the netlist of the cells, where the sensors' storage nodes are found.
    """
    lines = []

    # data cells at q = 0
    for column in range(columns):
        lines += [start_state.data_cell(f"xcore.xarray{column}.xcell{row}", vdd) for row in range(rows)]

    # sensors fresh, q high
    # Until the first clock edge the logic's outputs are 0, so the header holds VDD_S at
    # VDD with RST low, and each sensor keeps whichever state it starts in.
    lines.append(start_state.fresh_sensors(SENSOR[:-1], netlist.find_p1(text), vdd))

    # sense amplifiers of the data and sensor columns, and the hold header's flop
    lines += [start_state.sense_amp(f"xcore.xperiphery{column}.xsa", vdd) for column in range(columns + 1)]
    lines.append(start_state.hold_flop("xcore.xtiming", vdd))
    return "\n".join(lines)


def deck(run, cycles, outputs, alters, name):
    """The macro deck: clock, input pins, logic, core and output loads."""
    words = " ".join
    logic_ports = words(["clk", "rst_n", "ce", "we", "swe", "poll", "a0", "a1", "a2", "a3"]
                        + [f"d{b}" for b in range(16)] + ["sdin", "sout_sa"]
                        + [f"row{b}" for b in range(4)] + ["acc", "rd", "wr", "swr"]
                        + [f"wd{b}" for b in range(17)] + ["collapse", "reset", "busy"]
                        + [f"trip{b}" for b in range(16)] + ["vdd_logic", "vss"])
    core_ports = words(["clk"] + [f"row{b}" for b in range(4)] + ["acc", "rd", "wr", "swr"]
                       + [f"wd{b}" for b in range(17)] + ["collapse", "reset"]
                       + [f"dout{b}" for b in range(16)] + ["sout", "sout_sa", "vdd_s", "vdd", "vss"])
    stop = FIRST_EDGE + len(cycles) * PERIOD
    high = PERIOD / 2 - EDGE
    saves = words(f"v({node})" if not node.startswith(("i(", "@")) else node for node in outputs)
    written = words(node for node in outputs)
    includes = "\n".join(f".include {spice.ROOT / 'spice' / 'levels' / (level + '.spice')}"
                         for level in LEVELS)
    loads = "\n".join(f"cdout{b} dout{b} 0 5f" for b in range(16))
    return f"""* midlife_sram macro testbench
.include {run.header}
.include {run.netlist}
{includes}

* supplies: the core alone on vdd, so its current is the macro's
vcore vdd 0 {run.vdd}
vlogic vdd_logic 0 {run.vdd}
vss vss 0 0

* clock, 100 MHz with 100 ps edges through 100 Ohm
vclk clk_source 0 pulse(0 {run.vdd} {FIRST_EDGE - EDGE / 2}n {EDGE}n {EDGE}n {high}n {PERIOD}n)
rclk clk_source clk 100

* input pins
{inputs(cycles, run.vdd)}

* logic and core
xlogic {logic_ports} logic_cosim
xcore {core_ports} core

* the next stage on each output pin
{loads}
csout sout 0 5f

* Every bistable node is held by .ic through the operating point and released at the
* start of the transient. At the cold corners the operating point needs gmin stepping,
* which loses nodesets, and cells left at their metastable points stall the transient
* while they resolve (doc/notes/macro_start.md).
{initial_state(run.netlist_text(), run.vdd)}

* Trapezoidal at a relative tolerance of 2e-3 and a 200 ps step cap runs the macro in
* about a third of the time of gear at 1e-4 (doc/notes/macro_runtime.md).
* The extracted restore resistor's body is a node held only by capacitance and 1e15 Ohm,
* on which the cold corners crawl. A 1 TOhm shunt on every node, 1 pA at 1 V, lets
* them run at the schematic's pace (doc/notes/resistor_body_node.md).
* With KLU in place of Sparse the bench takes about two thirds of the CPU time, with the
* same figures (doc/notes/macro_runtime.md). The operating point's direct Newton iteration
* failed at every corner with KLU, and at ff_hot with Sparse too, and gmin stepping found
* it; at ff_hot KLU's failed attempt also reports a singular matrix, so noopiter goes to
* gmin stepping at once (doc/notes/klu_operating_point.md).
.options reltol=2e-3 rshunt=1e12 klu noopiter
.save {saves}
.control
set num_threads=1
{chr(10).join(alters)}
* ngspice cuts trtol from 7 to 1 when the logic's A devices are in the circuit. The deck
* keeps 1: xtrtol 7 saved a quarter to a third of the time but moved the timing figures
* by up to 0.2 ns (doc/notes/macro_runtime.md).
tran 10p {stop}n 0 200p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {written}
echo {name}: waveforms written
.endc
.end
"""


def simulate(run, text, name):
    """Run a macro deck; return the CPU seconds that ngspice took."""
    cosim.compile_logic(run.folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(text, run.folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if f"{name}: waveforms written" not in output:
        raise spice.SpiceError(f"the {name} deck did not reach its end")
    return after.ru_utime - before.ru_utime


# After RST_N the sequencer runs a full poll: the first edge with RST_N high counts 0,
# the release comes one edge later, and BUSY is low again 19 edges after the reset.
RESET_CYCLES = 1
POWERUP_EDGES = 19

# A requested poll: TRIP is complete and BUSY low before the 19th edge after POLL.
POLL_EDGES = 19


def start():
    """Cycles from power-on to the first edge that can take an access."""
    return [dict(IDLE, rst_n=0) for _ in range(RESET_CYCLES)] + \
        [dict(IDLE) for _ in range(POWERUP_EDGES)]
