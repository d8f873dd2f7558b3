#!/usr/bin/env python3
"""First poll read: the sensor of row 0 read at edge 2, its supply, its nodes and its trip."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sensor_snm  # noqa: E402
from midlife import bisect, first_read, netlist, poll_path, snm, spice, start  # noqa: E402

CELL = 0
LOW_MV, HIGH_MV, STEPS = 0.0, 128.0, 7
STATE_SHIFTS_MV = (0, 100)    # fresh and tripped, as the macro bench shifts its sensors
SENSOR = "xsensor.xcol."

# Poll timing, in ns. The co-simulation harness moves a logic output 20 ps (adc_bridge)
# plus 0.663 ns after the clock crosses VDD/2, with a 100 ps ramp into its kit buffer.
EDGE0, PERIOD, EDGE = 2.0, 10.0, 0.1
LOGIC_DELAY = 0.683
STOP = EDGE0 + 3 * PERIOD - 0.2


def edge(k):
    return EDGE0 + k * PERIOD


def output_pwl(changes, vdd, start_level=0):
    """PWL of a logic output from (time in ns, level) changes, each with a 100 ps ramp."""
    points, level = [f"0 {start_level * vdd}"], start_level
    for time, new in changes:
        points += [f"{time:.3f}n {level * vdd}", f"{time + EDGE:.3f}n {new * vdd}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def logic_outputs(vdd, read):
    """The sequencer's outputs around a poll requested at edge 0, as the harness drives them.

    COLLAPSE and RESET are high from edge 0 to edge 1. The row address was 15, the last
    row read before the poll, and becomes 0 at edge 2, where RD rises and the gated
    access strobe ACC is high for the high phase. Without the read ACC stays low.
    """
    late = LOGIC_DELAY
    collapse = output_pwl([(edge(0) + late, 1), (edge(1) + late, 0)], vdd)
    acc = output_pwl([(edge(2) + late, 1), (edge(2) + PERIOD / 2 + late, 0)], vdd) if read else "0"
    return {
        "collapse": (collapse, "sg13g2_buf_2"),
        "reset": (collapse, "sg13g2_buf_2"),
        "rd": (output_pwl([(edge(2) + late, 1)], vdd), "sg13g2_buf_2"),
        "acc": (acc, "sg13g2_buf_4"),
        "row": (output_pwl([(edge(2) + late, 0)], vdd, start_level=1), None),
        "wr": ("0", "sg13g2_buf_2"),
        "swr": ("0", "sg13g2_buf_2"),
        "wd16": ("0", "sg13g2_buf_4"),
    }


def circuit(run, cells, read):
    """The poll path of the macro with row 0 of the data array, driven as in a poll."""
    sources = []
    for name, (wave, buffer) in logic_outputs(run.vdd, read).items():
        sources.append(f"v{name} a{name} 0 {wave}")
        if buffer:
            sources.append(f"x{name} {name} a{name} vdd vss {buffer}")
    sources += [f"xrow{bit} row{bit} arow vdd vss sg13g2_buf_4" for bit in range(4)]
    data = []
    for column in range(16):
        data += [f"xcell{column} bl{column} blb{column} wl0 vdd vss bitcell",
                 f"xprecharge{column} bl{column} blb{column} pre_n vdd precharge",
                 f"cbl{column} bl{column} vss 9f",
                 f"cblb{column} blb{column} vss 9f"]
    saves = " ".join(f"v({SENSOR}{node})" for _, _, q, qb in cells for node in (q, qb))
    return f"""* first poll read testbench
.include {run.header}
.include {run.netlist}
.include {ROOT / 'spice' / 'levels' / 'periphery.spice'}
.include {ROOT / 'spice' / 'levels' / 'sensor_slice.spice'}

* Reduced deck: the poll path of the macro as in the core, with the logic's outputs
* as sources through the harness's buffers. Row 0 of the data array is real cells
* on precharged bitlines of 9 fF, without the other 15 cells' junctions. The other
* wordlines, SAE and WDEN carry kit devices of the data columns' gate width.

vdd vdd 0 {run.vdd}
vss vss 0 0

* clock, 100 MHz with 100 ps edges through 100 Ohm
vclk clk_source 0 pulse(0 {run.vdd} {EDGE0 - EDGE / 2}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE}n {PERIOD}n)
rclk clk_source clk 100

* logic outputs
{chr(10).join(sources)}

* poll path, connected as in the core
{poll_path.blocks()}

* wire loads as in the core
{poll_path.wire_loads()}

* row 0 of the data array
{chr(10).join(data)}

* gate loads of the data columns on the other wordlines, SAE and WDEN
{poll_path.gate_loads(range(1, 16), precharge=False)}

* start from normal operation: sensors fresh, hold header on, DOUT latched low
{start.fresh_sensors(SENSOR[:-1], cells, run.vdd)}
{chr(10).join(start.data_cell(f'xcell{column}', run.vdd) for column in range(16))}
{start.hold_flop('xtiming', run.vdd)}
{start.sense_amp('xperiphery16.xsa', run.vdd)}

* KLU with noopiter, as in the trip bisection
.options method=gear klu noopiter
.save v(clk) v(vdd_s) v(hdr_n) v(hold_n) v(wl0) v(sout) {saves}
"""


def delvto_lines(cells):
    lines = []
    for index, (_, path, _, _) in enumerate(cells):
        lines.append(f"let drawn{index} = @{netlist.psp_instance(SENSOR + path)}[delvto]")
        lines.append(f"echo DRAWN {index} $&drawn{index}")
    return lines


def measures(vdd, cells):
    """Control lines that print the read's supply and nodes, and the settled states."""
    _, _, q, qb = cells[CELL]
    lines = [
        f"  meas tran restore when v(hdr_n)={vdd / 2} fall=1 from={edge(1)}n",
        f"  meas tran hold when v(hold_n)={vdd / 2} fall=1 from={edge(1)}n",
        f"  meas tran wl_rise when v(wl0)={vdd / 2} rise=1 from={edge(2)}n",
        f"  meas tran wl_fall when v(wl0)={vdd / 2} fall=1 from={edge(2)}n",
        f"  meas tran vdds_rise find v(vdd_s) at=$&wl_rise",
        f"  meas tran vdds_low min v(vdd_s) from=$&wl_rise to=$&wl_fall",
        f"  meas tran q_read find v({SENSOR}{q}) at=$&wl_rise",
        f"  meas tran qb_read find v({SENSOR}{qb}) at=$&wl_rise",
        f"  meas tran sout_end find v(sout) at={STOP - 0.05}n",
    ]
    for index, (_, _, cell_q, cell_qb) in enumerate(cells):
        lines.append(f"  let final{index} = v({SENSOR}{cell_q})[length(time) - 1] - "
                     f"v({SENSOR}{cell_qb})[length(time) - 1]")
    return lines


def read_control(vdd, cells):
    """ngspice script of the deck with the read: row 0 fresh and tripped, then the bisection."""
    lines = [".control", "set num_threads=1"] + delvto_lines(cells)
    instance = netlist.psp_instance(SENSOR + cells[CELL][1])
    for shift in STATE_SHIFTS_MV:
        lines += [f"let shifted = drawn{CELL} + {shift / 1000}",
                  f"alter @{instance}[delvto] = $&shifted",
                  f"tran 20p {STOP}n 0 100p"]
        lines += measures(vdd, cells)
        lines += [f"echo STATE {shift} $&restore $&hold $&wl_rise $&vdds_rise $&vdds_low "
                  f"$&q_read $&qb_read $&sout_end $&final{CELL}",
                  "destroy all"]
    lines += bisection(vdd, cells, read=True)
    return "\n".join(lines + [".endc", ".end"])


def plain_control(vdd, cells):
    """ngspice script of the deck without the read: the bisection alone."""
    lines = [".control", "set num_threads=1"] + delvto_lines(cells) + bisection(vdd, cells, read=False)
    return "\n".join(lines + [".endc", ".end"])


def bisection(vdd, cells, read):
    """Every cell's shift bisected at once, one transient a step, decided before edge 3."""
    lines = []
    for index in range(len(cells)):
        lines += [f"set low{index} = {LOW_MV / 1000}", f"set high{index} = {HIGH_MV / 1000}"]
    lines += ["let step = 0", f"while step < {STEPS}"]
    for index, (_, path, _, _) in enumerate(cells):
        lines += [f"  let mid{index} = ($low{index} + $high{index}) / 2",
                  f"  set mid{index} = $&mid{index}",
                  f"  let shift{index} = drawn{index} + mid{index}",
                  f"  alter @{netlist.psp_instance(SENSOR + path)}[delvto] = $&shift{index}"]
    lines.append(f"  tran 20p {STOP}n 0 100p")
    if read:
        lines += measures(vdd, cells)
        lines.append(f"  echo READ $&step $mid{CELL} $&sout_end $&final{CELL}")
    else:
        for index, (_, _, cell_q, cell_qb) in enumerate(cells):
            lines.append(f"  let final{index} = v({SENSOR}{cell_q})[length(time) - 1] - "
                         f"v({SENSOR}{cell_qb})[length(time) - 1]")
    for index in range(len(cells)):
        # a cell that ends with q low has tripped: its trip lies at or below mid
        lines += [f"  if final{index} < 0", f"    set high{index} = $mid{index}", "  else",
                  f"    set low{index} = $mid{index}", "  end"]
    lines += ["  destroy all", "  let step = step + 1", "end"]
    lines += [f"echo RESULT {index} $low{index} $high{index}" for index in range(len(cells))]
    return lines


def trips(output, cells, name):
    results = spice.records(output, "RESULT", 3)
    if len(results) != len(cells):
        raise spice.SpiceError(f"the {name} bisection printed {len(results)} results, "
                               f"expected {len(cells)}")
    return bisect.trips_mv(results, len(cells))


def read_snm(run, cells, vdd_s):
    """Worst read SNM of the sensor with VDD_S held at the level of the first read."""
    for shift in sensor_snm.SHIFTS_MV:
        for name in sensor_snm.curve_names(shift):
            (run.folder / name).unlink(missing_ok=True)
    output = spice.run(sensor_snm.circuit(run, cells, vdd_s=vdd_s), run.folder, "read_snm")
    sensor_snm.check_shifts(spice.records(output, "DRAWN", 1), spice.records(output, "DELVTO", 2))
    sensor_snm.sweep_figures(spice.records(output, "SWEEP", 7), vdd_s)
    values, worst = sensor_snm.read_snm(run.folder)
    return values[worst], worst


def main():
    run = spice.Run()
    cells = netlist.find_p1(run.netlist_text())
    print(f"first_read: {len(cells)} P1 devices found, row {CELL} read at edge 2, "
          f"corner {run.corner or 'unnamed'}", flush=True)

    # the read: row 0 fresh and tripped, then the bisection
    output = spice.run(circuit(run, cells, read=True) + read_control(run.vdd, cells), run.folder, "read")
    states = first_read.read_states(spice.records(output, "STATE", 10), STATE_SHIFTS_MV, run.vdd)
    reads = spice.records(output, "READ", 4)
    trips_read = trips(output, cells, "read")

    # the same poll with no read
    output = spice.run(circuit(run, cells, read=False) + plain_control(run.vdd, cells), run.folder, "plain")
    trips_plain = trips(output, cells, "plain")

    # read SNM at the lowest supply the read found
    vdd_s = min(state["vdd_s_low"] for state in states.values())
    snm_mv, worst = read_snm(run, cells, vdd_s)

    for shift, state in states.items():
        name = "fresh" if shift == 0 else "tripped"
        print(f"first_read: row {CELL} {name}: restore at {state['restore_ns']:.2f} ns, hold header "
              f"at {state['hold_ns']:.2f} ns, WL0 at {state['read_ns']:.2f} ns")
        print(f"{name}_vdd_s_mv = {1000 * state['vdd_s']:.1f}")
        print(f"{name}_q_mv = {1000 * state['q']:.1f}")
        print(f"{name}_qb_mv = {1000 * state['qb']:.1f}")
    print(f"vdd_s_read_mv = {1000 * vdd_s:.1f}")
    print(f"read_snm_mv = {snm_mv:.2f}")
    print(f"first_read: worst lobe {worst} with VDD_S held at {1000 * vdd_s:.1f} mV")
    print(f"trip_read_mv = {trips_read[CELL]:.2f}")
    print(f"trip_plain_mv = {trips_plain[CELL]:.2f}")
    print(f"trip_move_mv = {first_read.trip_move(trips_read[CELL], trips_plain[CELL]):.2f}")
    print(f"read_errors = {first_read.read_errors(states, reads, run.vdd)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, bisect.BisectError, snm.CurveError,
            sensor_snm.ReadSnmError, first_read.FirstReadError) as error:
        print(f"first_read: {error}", file=sys.stderr)
        sys.exit(1)
