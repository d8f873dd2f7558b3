#!/usr/bin/env python3
"""Sensor read SNM."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import netlist, snm, spice  # noqa: E402

CELL = 0
HELD = 15
SHIFTS_MV = (0, 75)
STATES = ("q1", "q0")
STEP_MV = 1
TOLERANCE_V = 1e-6

# Driver and bitline source resistances in Ohm
WORDLINE_OHM = 100
CONTROL_OHM = 100
BITLINE_OHM = 50


class ReadSnmError(ValueError):
    pass


def curve_names(shift_mv):
    """Files of the forward (qb forced) and backward (q forced) curves at one shift."""
    return f"vtc_q_{shift_mv}mv.txt", f"vtc_qb_{shift_mv}mv.txt"


def figure_name(state, shift_mv):
    return f"read_snm_{state}_{shift_mv}mv_mv"


def supply(vdd_s):
    """Header gates on, or both headers off and VDD_S held at vdd_s."""
    if vdd_s is None:
        return f"rhdr vss hdr_n {CONTROL_OHM}\nrhold vss hold_n {CONTROL_OHM}"
    return (f"rhdr vdd hdr_n {CONTROL_OHM}\nrhold vdd hold_n {CONTROL_OHM}\n"
            f"vsupply supply 0 {vdd_s}\nrsupply supply vdd_s {BITLINE_OHM}")


def circuit(run, cells, vdd_s=None):
    """The sensor column in read: one wordline high, bitlines at VDD, VDD_S through its headers.

    With vdd_s given, both headers are off and VDD_S is held at vdd_s, the level that a
    read finds before the column has settled.
    """
    _, path, q, qb = cells[CELL]
    _, _, held_q, held_qb = cells[HELD]
    psp = netlist.psp_instance("xcol." + path)
    wordlines = " ".join(f"wl{row}" for row in range(16))
    others = "\n".join(f"rwl{row} vss wl{row} {WORDLINE_OHM}" for row in range(16) if row != CELL)
    guesses = " ".join(f"v(xcol.{cell_q})={run.vdd} v(xcol.{cell_qb})=0"
                       for index, (_, _, cell_q, cell_qb) in enumerate(cells) if index != CELL)
    return f"""* sensor read SNM
.include {run.header}
.include {run.netlist}

vdd vdd 0 {run.vdd}
vss vss 0 0

* wordline of the cell under test high, the others low, each through its driver
vwl wl_source 0 {run.vdd}
rwl{CELL} wl_source wl{CELL} {WORDLINE_OHM}
{others}

* bitlines held at VDD
rbl vdd bl {BITLINE_OHM}
rblb vdd blb {BITLINE_OHM}

* sensor controls idle: discharge and reset off
{supply(vdd_s)}
rdis vss dis {CONTROL_OHM}
rrst vss rst {CONTROL_OHM}

xcol bl blb {wordlines} rst hdr_n hold_n dis vdd_s vdd vss sensor_column

* The other cells hold their fresh state. Without the guess the operating point
* leaves them metastable, and their crowbar current pulls VDD_S down by 250 mV.
.nodeset {guesses}

* Force one storage node at a time; the 1 mOhm and 1 TOhm arms swap between sweeps
vforce force 0 0
rqb force xcol.{qb} 1e12
rq force xcol.{q} 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcol.{q}) v(xcol.{qb}) v(xcol.{held_q}) v(xcol.{held_qb}) v(vdd_s) v(bl) v(blb)

* drawn P1 DELVTO, read before any analysis
let drawn = @{psp}[delvto]
echo DRAWN $&drawn
{sweeps(run.vdd, psp, q, qb, held_q, held_qb)}
.endc
.end
"""


def sweeps(vdd, psp, q, qb, held_q, held_qb):
    """Control lines: for each shift, age P1 and sweep both forced-node curves."""
    lines = []
    for shift in SHIFTS_MV:
        lines += [
            "",
            f"* P1 aged by {shift} mV",
            f"let aged = drawn + {shift / 1000}",
            f"alter @{psp}[delvto] = $&aged",
            f"let applied = @{psp}[delvto]",
            f"echo DELVTO {shift} $&applied",
        ]
        forward, backward = curve_names(shift)
        for side, (name, forced, free, output) in enumerate(
                ((forward, "rqb", "rq", q), (backward, "rq", "rqb", qb))):
            lines += [
                f"alter {free} 1e12",
                f"alter {forced} 1e-3",
                f"dc vforce 0 {vdd} {STEP_MV / 1000}",
                f"wrdata {name} v(xcol.{output})",
                "meas dc vdd_s_low min v(vdd_s)",
                "meas dc bl_low min v(bl)",
                "meas dc blb_low min v(blb)",
                f"meas dc held_q_low min v(xcol.{held_q})",
                f"meas dc held_qb_high max v(xcol.{held_qb})",
                f"echo SWEEP {shift} {side} $&vdd_s_low $&bl_low $&blb_low $&held_q_low $&held_qb_high",
            ]
    return "\n".join(lines)


def _require_finite(rows, what):
    for row in rows:
        if not all(math.isfinite(value) for value in row):
            raise ReadSnmError(f"a {what} record is not finite: {row!r}")


def check_shifts(drawn_rows, applied_rows):
    """The drawn DELVTO in volts, checked against each value read back after alter.

    Raises ReadSnmError unless one drawn value and one read-back for each shift
    were printed, each equal to the drawn value plus its shift.
    """
    if len(drawn_rows) != 1 or len(drawn_rows[0]) != 1:
        raise ReadSnmError(f"expected one drawn DELVTO, got {drawn_rows!r}")
    _require_finite(drawn_rows + applied_rows, "DELVTO")
    drawn = drawn_rows[0][0]
    if any(len(row) != 2 for row in applied_rows) or sorted(row[0] for row in applied_rows) != sorted(SHIFTS_MV):
        raise ReadSnmError(f"expected one DELVTO read-back for each of {SHIFTS_MV} mV, got {applied_rows!r}")
    for shift, applied in applied_rows:
        if abs(applied - drawn - shift / 1000) > TOLERANCE_V:
            raise ReadSnmError(f"P1 DELVTO reads {applied} V after a {shift:g} mV shift from {drawn} V")
    return drawn


def sweep_figures(rows, vdd):
    """VDD_S sag and bitline droop in mV, the worst over every sweep.

    rows are the SWEEP records (shift, side, lowest VDD_S, lowest BL, lowest BLB,
    lowest q and highest qb of a held cell). Raises ReadSnmError unless there is
    exactly one per sweep and the held cell kept its state in every sweep.
    """
    expected = sorted((shift, side) for shift in SHIFTS_MV for side in (0, 1))
    if any(len(row) != 7 for row in rows) or sorted((row[0], row[1]) for row in rows) != expected:
        raise ReadSnmError(f"expected one record for each of the {len(expected)} sweeps, got {rows!r}")
    _require_finite(rows, "sweep")
    for shift, side, _, _, _, held_q, held_qb in rows:
        if not held_q - held_qb > vdd / 2:
            raise ReadSnmError(f"a held cell lost its state in sweep {side:g} at {shift:g} mV "
                               f"(q down to {held_q} V, qb up to {held_qb} V)")
    sag = vdd - min(row[2] for row in rows)
    droop = vdd - min(min(row[3], row[4]) for row in rows)
    return 1000 * sag, 1000 * droop


def read_snm(folder):
    """Both lobes at every shift from the curves in folder, in mV, with the worst of all.

    Returns ({figure name: value}, name of the worst). A missing, garbled or
    non-inverter curve raises snm.CurveError.
    """
    folder = pathlib.Path(folder)
    values = {}
    for shift in SHIFTS_MV:
        forward, backward = (snm.read_curve(str(folder / name)) for name in curve_names(shift))
        for state, lobe in zip(STATES, snm.lobes(*forward, *backward)):
            values[figure_name(state, shift)] = 1000 * lobe
    worst = min(values, key=values.get)
    return values, worst


def main():
    run = spice.Run()
    cells = netlist.find_p1(run.netlist_text())
    print(f"sensor_snm: {len(cells)} P1 devices found, cell {cells[CELL][0]} under test, "
          f"corner {run.corner or 'unnamed'}", flush=True)

    # forced-node curves at each shift
    for shift in SHIFTS_MV:
        for name in curve_names(shift):
            (run.folder / name).unlink(missing_ok=True)
    output = spice.run(circuit(run, cells), run.folder, "read_snm")
    drawn = check_shifts(spice.records(output, "DRAWN", 1), spice.records(output, "DELVTO", 2))
    sag, droop = sweep_figures(spice.records(output, "SWEEP", 7), run.vdd)
    print(f"sensor_snm: drawn P1 DELVTO {1000 * drawn:.3f} mV, shifts {SHIFTS_MV} mV applied", flush=True)

    # largest squares
    values, worst = read_snm(run.folder)
    print(f"read_snm_mv = {values[worst]:.2f}")
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    print(f"vdd_s_sag_mv = {sag:.2f}")
    print(f"bitline_droop_mv = {droop:.2f}")
    print(f"sensor_snm: worst lobe is {worst}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, snm.CurveError, ReadSnmError) as error:
        print(f"sensor_snm: {error}", file=sys.stderr)
        sys.exit(1)
