#!/usr/bin/env python3
"""Sensor trip shift by parallel bisection."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import bisect, netlist, spice, start  # noqa: E402

FIXED_CELL = 0
LOW_MV, HIGH_MV, STEPS = 0.0, 128.0, 7
THRESHOLDS_MV = (30, 50, 70)

# Poll timing of the bench, in ns. The logic's outputs change 0.9 ns after a rising edge.
EDGE0, PERIOD, LOGIC_DELAY = 2.0, 10.0, 0.9
COLLAPSE_ON = EDGE0 + LOGIC_DELAY
COLLAPSE_OFF = EDGE0 + PERIOD + LOGIC_DELAY
STOP = EDGE0 + 2 * PERIOD + 4.0
CHARGE_FC = 0.2


def circuit(run, cells, collapse_off=COLLAPSE_OFF):
    """The sensor column, its precharge and the timing block, driven as in a poll."""
    wordlines = " ".join(["vss"] * 16)
    saves = " ".join(f"v(xsen.xcol.{q}) v(xsen.xcol.{qb})" for _, _, q, qb in cells)
    return f"""* sensor column poll
.include {run.header}
.include {run.netlist}
.include {ROOT / 'spice' / 'levels' / 'sensor_slice.spice'}

vdd vdd 0 {run.vdd}
vss vss 0 0

* clock and the logic's poll bits, with real edges through their drivers
vclk clk_source 0 pulse(0 {run.vdd} {EDGE0}n 50p 50p {PERIOD / 2 - 0.05}n {PERIOD}n)
rclk clk_source clk 100
vcollapse collapse_source 0 pwl(0 0 {COLLAPSE_ON}n 0 {COLLAPSE_ON + 0.1}n {run.vdd} {collapse_off}n {run.vdd} {collapse_off + 0.1}n 0)
vreset reset_source 0 pwl(0 0 {COLLAPSE_ON}n 0 {COLLAPSE_ON + 0.1}n {run.vdd} {COLLAPSE_OFF}n {run.vdd} {COLLAPSE_OFF + 0.1}n 0)
xcollapse collapse collapse_source vdd vss sg13g2_buf_2
xreset reset reset_source vdd vss sg13g2_buf_2

* blocks; no access during a poll's restore, so the wordlines stay low
xtiming clk vss vss vss vss collapse reset wlen sae pre_n wden wden_s hdr_n hold_n dis rst vdd vss timing
xprecharge bl blb pre_n vdd precharge
xsen bl blb {wordlines} rst hdr_n hold_n dis vdd_s vdd vss sensor_slice

* Every sensor starts fresh (q high), as in the macro. Left to the operating point, the
* sixteen latches at ss_cold can stop it with "timestep too small" for some shifts.
{start.fresh_sensors('xsen.xcol', cells, run.vdd)}

* KLU runs the bisection in less time with the same trips. The operating point's direct
* iteration fails and can leave KLU's singular-matrix warning, so noopiter starts with
* gmin stepping, the path that it takes anyway.
.options method=gear klu noopiter
.save v(vdd_s) v(hdr_n) v(rst) v(dis) {saves}
"""


def bisection_control(cells, vdd, low_mv=LOW_MV, high_mv=HIGH_MV, steps=STEPS, residue=True):
    """ngspice script: bisect every cell's shift at once, one transient a step.

    With residue, the first transient runs at the fine step that the reset residue needs.
    """
    lines = [".control", "set num_threads=1"]
    for index, (_, path, _, _) in enumerate(cells):
        lines.append(f"let drawn{index} = @{netlist.psp_instance('xsen.xcol.' + path)}[delvto]")
        lines.append(f"set low{index} = {low_mv / 1000}")
        lines.append(f"set high{index} = {high_mv / 1000}")
        lines.append(f"echo DRAWN {index} $&drawn{index}")
    lines += ["let step = 0", f"while step < {steps}"]
    for index, (_, path, _, _) in enumerate(cells):
        lines.append(f"  let mid{index} = ($low{index} + $high{index}) / 2")
        lines.append(f"  set mid{index} = $&mid{index}")
        lines.append(f"  let shift{index} = drawn{index} + mid{index}")
        lines.append(f"  alter @{netlist.psp_instance('xsen.xcol.' + path)}[delvto] = $&shift{index}")
    if residue:
        # The first transient also gives the reset residue, which needs the fine step.
        lines += ["  if step = 0", f"    tran 20p {STOP}n", "  else", f"    tran 20p {STOP}n 0 100p", "  end"]
    else:
        lines.append(f"  tran 20p {STOP}n 0 100p")

    # restore start: the header gate falls through VDD/2
    lines.append(f"  meas tran restore when v(hdr_n)={vdd / 2} fall=1 from={COLLAPSE_OFF}n")
    lines.append(f"  meas tran rst_low when v(rst)={0.1 * vdd} fall=1 from={COLLAPSE_ON}n")
    lines.append(f"  meas tran vdds_start when v(vdd_s)={0.1 * vdd} rise=1 from={COLLAPSE_OFF}n")
    lines.append(f"  meas tran vdds_half when v(vdd_s)={0.5 * vdd} rise=1 from={COLLAPSE_OFF}n")
    lines.append("  echo EDGES $&restore $&rst_low $&vdds_start $&vdds_half")
    for index, (_, _, q, qb) in enumerate(cells):
        lines.append(f"  meas tran q{index} find v(xsen.xcol.{q}) at=$&restore")
        lines.append(f"  meas tran qb{index} find v(xsen.xcol.{qb}) at=$&restore")
        lines.append(f"  meas tran qc{index} find v(xsen.xcol.{q}) when v(vdd_s)={0.2 * vdd} rise=1 from={COLLAPSE_OFF}n")
        lines.append(f"  meas tran qbc{index} find v(xsen.xcol.{qb}) when v(vdd_s)={0.2 * vdd} rise=1 from={COLLAPSE_OFF}n")
        lines.append(f"  let final{index} = v(xsen.xcol.{q})[length(time) - 1] - v(xsen.xcol.{qb})[length(time) - 1]")
        lines.append(f"  echo NODE $&step {index} $mid{index} $&q{index} $&qb{index} $&qc{index} $&qbc{index} $&final{index}")
        # a cell that powers up with q low has tripped: its trip lies at or below mid
        lines.append(f"  if final{index} < 0")
        lines.append(f"    set high{index} = $mid{index}")
        lines.append("  else")
        lines.append(f"    set low{index} = $mid{index}")
        lines.append("  end")
    lines += ["  destroy all", "  let step = step + 1", "end"]
    for index in range(len(cells)):
        lines.append(f"echo RESULT {index} $low{index} $high{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def capacitance_deck(run, cells):
    """Charge steps into q and qb of two cells while the column waits for its restore."""
    q_cell, qb_cell = cells[FIXED_CELL], cells[FIXED_CELL + 1]
    hold = COLLAPSE_OFF + 40.0
    start, width = COLLAPSE_OFF + 8.0, 1.0
    current = CHARGE_FC * 1e-15 / (width * 1e-9)
    body = circuit(run, cells, collapse_off=hold)
    return body + f"""
* the reset ends, VDD_S stays collapsed, and a known charge lands on each node
iq 0 xsen.xcol.{q_cell[2]} pwl(0 0 {start}n 0 {start + 0.01}n {current} {start + width}n {current} {start + width + 0.01}n 0)
iqb 0 xsen.xcol.{qb_cell[3]} pwl(0 0 {start}n 0 {start + 0.01}n {current} {start + width}n {current} {start + width + 0.01}n 0)
.control
set num_threads=1
tran 20p {start + width + 1.0}n
meas tran q0 find v(xsen.xcol.{q_cell[2]}) at={start - 0.1}n
meas tran q1 find v(xsen.xcol.{q_cell[2]}) at={start + width + 0.5}n
meas tran qb0 find v(xsen.xcol.{qb_cell[3]}) at={start - 0.1}n
meas tran qb1 find v(xsen.xcol.{qb_cell[3]}) at={start + width + 0.5}n
echo STEP $&q0 $&q1 $&qb0 $&qb1
.endc
.end
"""


def main():
    run = spice.Run()
    cells = netlist.find_p1(run.netlist_text())
    print(f"sensor_trip: {len(cells)} P1 devices found, corner {run.corner or 'unnamed'}"
          f"{', seed ' + run.seed if run.seed else ''}", flush=True)

    # bisection; the reset residue is a row of the corners only, so a mismatch sample
    # runs every step at the coarse step and prints no residue
    control = bisection_control(cells, run.vdd, residue=not run.seed)
    output = spice.run(circuit(run, cells) + control, run.folder, "bisection")
    results = spice.records(output, "RESULT", 3)
    nodes = spice.records(output, "NODE", 8)
    edges = spice.records(output, "EDGES", 4)
    if len(results) != len(cells) or len(edges) != STEPS or len(nodes) != STEPS * len(cells):
        raise spice.SpiceError("the bisection printed an incomplete record")
    trips = bisect.trips_mv(results, len(cells))
    fixed_last = [row for row in nodes if row[1] == FIXED_CELL][-1]
    restore, rst_low, vdds_start, vdds_half = edges[0]

    # node capacitance at restore start, once for each corner
    if run.seed:
        print(f"trip_shift_mv = {trips[FIXED_CELL]:.2f}")
        for threshold in THRESHOLDS_MV:
            print(f"tripped_{threshold}mv = {bisect.fraction_at_or_below(trips, threshold):.4f}")
        return 0
    step = spice.records(spice.run(capacitance_deck(run, cells), run.folder, "capacitance"), "STEP", 4)
    if len(step) != 1:
        raise spice.SpiceError("the capacitance run printed no step")
    q_cap, qb_cap = bisect.capacitance_ff(CHARGE_FC, *step[0])
    first = [row for row in nodes if row[0] == 0]
    residual = bisect.largest_magnitude([row[3] for row in first] + [row[4] for row in first])

    print(f"trip_shift_mv = {trips[FIXED_CELL]:.2f}")
    for threshold in THRESHOLDS_MV:
        print(f"tripped_{threshold}mv = {bisect.fraction_at_or_below(trips, threshold):.4f}")
    print(f"reset_residual_mv = {residual * 1000:.3f}")
    print(f"bracket_edge_cells = {bisect.at_bracket_edge(trips, LOW_MV, HIGH_MV, STEPS)}")
    print(f"rst_to_restore_ns = {(vdds_start - rst_low) * 1e9:.3f}")
    print(f"restore_half_ns = {(vdds_half - restore) * 1e9:.3f}")
    print(f"q_cap_ff = {q_cap:.2f}")
    print(f"qb_cap_ff = {qb_cap:.2f}")
    print(f"q_coupled_mv = {fixed_last[5] * 1000:.2f}")
    print(f"qb_coupled_mv = {fixed_last[6] * 1000:.2f}")
    spread = max(trips) - min(trips)
    print(f"sensor_trip: cell trips from {min(trips):.1f} to {max(trips):.1f} mV (spread {spread:.1f} mV)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, bisect.BisectError) as error:
        print(f"sensor_trip: {error}", file=sys.stderr)
        sys.exit(1)
