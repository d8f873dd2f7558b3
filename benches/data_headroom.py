#!/usr/bin/env python3
"""Aging headroom of the data cells"""

import json
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sensor_trip  # noqa: E402
from midlife import bisect, headroom, netlist, snm, spice  # noqa: E402

# The stressed load is xpl_q, on while the cell holds q = 1. Every margin is taken in
# both states and the worse kept. The shift shrinks the hold and read lobes of the stored
# 1 and eases the write of 0 over it, so the lobes of q = 1 and the write of 1 over a 0
# are the ones that decide.
LOAD_NODE, LOAD_GATE = "q", "qb"
SHIFTS_MV = tuple(range(0, 601, 25))
FIGURE_SHIFTS_MV = (0, 75)
STEP_MV = 1
PASSES = 2

# Limits: hold_snm of the specification, bitcell_read_snm of the project, and the write
# trip voltage. The write driver holds its bitline at up to 104.7 mV when a write starts
# (ff_hot, benches/char/write_level.sp), so a cell must flip with the bitline at 110 mV.
LIMITS_MV = {"hold_snm": 180, "read_snm": 60, "write_trip": 110}
NAMES = {"hold_snm": "hold SNM", "read_snm": "read SNM", "write_trip": "write trip voltage"}


class BenchError(ValueError):
    pass


def curve_names(mode, shift_mv):
    """Files of the forward (qb forced) and backward (q forced) curves."""
    return f"{mode}_{shift_mv}mv_q.txt", f"{mode}_{shift_mv}mv_qb.txt"


def write_name(value, shift_mv):
    """File of the sweep that writes value over its complement."""
    return f"write{value}_{shift_mv}mv.txt"


def margin_deck(run, load):
    """One data cell, its load aged step by step, swept for both butterflies and both writes.

    Pass 0 starts the cell with q = 1 and pass 1 with q = 0, through the parameter
    state in the nodeset, which only the write sweeps need.
    """
    psp = netlist.psp_instance("xdut." + load)
    vdd = run.vdd
    lines = [
        "* data cell margins against a load shift",
        f".include {run.header}",
        f".include {run.netlist}",
        ".param state=1",
        "",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vwl wl 0 0",
        f"vbl bl 0 {vdd}",
        f"vblb blb 0 {vdd}",
        "xdut bl blb wl vdd vss bitcell",
        "",
        "* Force arms: 1 mOhm forces a node, 1 TOhm leaves it free",
        "vforce_q force_q 0 0",
        "vforce_qb force_qb 0 0",
        "rq force_q xdut.q 1e12",
        "rqb force_qb xdut.qb 1e12",
        "",
        f".nodeset v(xdut.q)={{state*{vdd}}} v(xdut.qb)={{(1-state)*{vdd}}}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index in range(PASSES):
        if index:
            lines += ["", "* start the writes from q = 0", "alterparam state=0", "reset"]
        lines += [
            "save v(xdut.q) v(xdut.qb) i(vforce_q)",
            f"let drawn = @{psp}[delvto]",
            f"echo DRAWN {index} $&drawn",
        ]
        for shift in SHIFTS_MV:
            lines += [
                "",
                f"* load aged by {shift} mV",
                f"let aged = drawn + {shift / 1000}",
                f"alter @{psp}[delvto] = $&aged",
                f"let applied = @{psp}[delvto]",
                f"echo DELVTO {index} {shift} $&applied",
            ]
            lines += butterflies(vdd, shift) if index == 0 else []
            lines += write_sweep(vdd, shift, index)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def butterflies(vdd, shift):
    """Control lines: the load's current, then hold and read curves at one shift."""
    lines = [
        "alter rq 1e-3",
        "alter rqb 1e-3",
        f"alter vforce_q dc = {vdd / 2}",
        "alter vwl dc = 0",
        "op",
        "let load = i(vforce_q)",
        f"echo LOAD {shift} $&load",
        "alter vforce_q dc = 0",
        "alter rq 1e12",
        "alter rqb 1e12",
    ]
    for mode, wordline in (("hold", 0), ("read", vdd)):
        forward, backward = curve_names(mode, shift)
        lines += [
            f"alter vwl dc = {wordline}",
            "alter rqb 1e-3",
            f"dc vforce_qb 0 {vdd} {STEP_MV / 1000}",
            f"wrdata {forward} v(xdut.q)",
            "alter rqb 1e12",
            "alter rq 1e-3",
            f"dc vforce_q 0 {vdd} {STEP_MV / 1000}",
            f"wrdata {backward} v(xdut.qb)",
            "alter rq 1e12",
        ]
    return lines


def write_sweep(vdd, shift, value):
    """Control lines: the bitline that writes value into q swept down from VDD."""
    source = "vbl" if value == 0 else "vblb"
    return [
        f"alter vwl dc = {vdd}",
        f"dc {source} {vdd} 0 {-STEP_MV / 1000}",
        f"wrdata {write_name(value, shift)} v(xdut.q) v(xdut.qb)",
        f"alter {source} dc = {vdd}",
    ]


def margins(folder):
    """Both lobes of both butterflies and both write trips at every shift, in mV.

    Returns {name: [value at each shift]}. hold_snm and read_snm are the worse lobe, and
    write_trip the worse of the write of 0 over the stored 1 and the write of 1 over a 0.
    """
    folder = pathlib.Path(folder)
    table = {name: [] for name in ("hold_snm_q1", "hold_snm_q0", "read_snm_q1", "read_snm_q0",
                                   "write0_trip", "write1_trip")}
    for shift in SHIFTS_MV:
        lobes = {}
        for mode in ("hold", "read"):
            forward, backward = (snm.read_curve(str(folder / name)) for name in curve_names(mode, shift))
            lobes[mode] = snm.lobes(*forward, *backward)
            table[f"{mode}_snm_q1"].append(1000 * lobes[mode][0])
            table[f"{mode}_snm_q0"].append(1000 * lobes[mode][1])

        # the write of 0 starts from q = 1, the write of 1 from q = 0
        for value, read_lobe in ((0, lobes["read"][0]), (1, lobes["read"][1])):
            sweep = headroom.read_sweep(str(folder / write_name(value, shift)))
            try:
                trip = headroom.write_trip(*sweep, 1 - value, read_lobe)
            except headroom.HeadroomError as error:
                raise headroom.HeadroomError(f"{write_name(value, shift)}: {error}") from None
            table[f"write{value}_trip"].append(1000 * trip)

    table["hold_snm"] = [min(pair) for pair in zip(table["hold_snm_q1"], table["hold_snm_q0"])]
    table["read_snm"] = [min(pair) for pair in zip(table["read_snm_q1"], table["read_snm_q0"])]
    table["write_trip"] = [min(pair) for pair in zip(table["write0_trip"], table["write1_trip"])]
    return table


def trip_shift(run, cells):
    """Nominal trip shift of the sensor in mV, from the trip bench's own bisection."""
    output = spice.run(sensor_trip.circuit(run, cells) + sensor_trip.bisection_control(cells, run.vdd),
                       run.folder, "bisection")
    results = spice.records(output, "RESULT", 3)
    steps = spice.records(output, "EDGES", 4)
    if len(results) != len(cells) or len(steps) != sensor_trip.STEPS:
        raise spice.SpiceError("the bisection printed an incomplete record")
    trip = bisect.trips_mv(results, len(cells))[sensor_trip.FIXED_CELL]
    if bisect.at_bracket_edge([trip], sensor_trip.LOW_MV, sensor_trip.HIGH_MV, sensor_trip.STEPS):
        raise BenchError(f"the trip of cell {cells[sensor_trip.FIXED_CELL][0]} ({trip:.2f} mV) lies in an "
                         f"end interval of the bracket {sensor_trip.LOW_MV:g} to {sensor_trip.HIGH_MV:g} mV")
    return trip


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    run = spice.Run()
    text = run.netlist_text()
    load = netlist.find_load(text, node=LOAD_NODE, gate=LOAD_GATE)
    cells = netlist.find_p1(text)
    print(f"data_headroom: load {load} of the data cell, {len(SHIFTS_MV)} shifts from {SHIFTS_MV[0]} to "
          f"{SHIFTS_MV[-1]} mV, corner {run.corner or 'unnamed'}", flush=True)

    # sweep the margins against the load shift
    start = child_cpu()
    for shift in SHIFTS_MV:
        for name in (*curve_names("hold", shift), *curve_names("read", shift),
                     write_name(0, shift), write_name(1, shift)):
            (run.folder / name).unlink(missing_ok=True)
    output = spice.run(margin_deck(run, load), run.folder, "margins")
    drawn = headroom.check_shifts(spice.records(output, "DRAWN", 2), spice.records(output, "DELVTO", 3),
                                  SHIFTS_MV, PASSES)
    currents = headroom.check_weakens(spice.records(output, "LOAD", 2), SHIFTS_MV)
    table = margins(run.folder)
    margin_cpu = child_cpu() - start
    print(f"data_headroom: drawn DELVTO {1000 * drawn:.3f} mV, load current {1e6 * currents[0]:.2f} uA "
          f"falls to {1e6 * currents[-1]:.2f} uA at {SHIFTS_MV[-1]} mV", flush=True)

    # bisect the sensor's trip at this corner
    start = child_cpu()
    trip = trip_shift(run, cells)
    trip_cpu = child_cpu() - start
    print(f"data_headroom: sensor trip shift {trip:.2f} mV", flush=True)

    # find the first margin at its limit
    crossings = {name: headroom.limit_shift(SHIFTS_MV, table[name], limit)
                 for name, limit in LIMITS_MV.items()}
    first, first_shift, lower_bound = headroom.first_limit(crossings)
    ratio = headroom.headroom(first_shift, trip)

    # print the figures
    print(f"trip_shift_mv = {trip:.2f}")
    for shift in FIGURE_SHIFTS_MV:
        index = SHIFTS_MV.index(shift)
        for name in LIMITS_MV:
            print(f"{name}_{shift}mv_mv = {table[name][index]:.2f}")
    for name, (shift, reached) in crossings.items():
        print(f"{name}_limit_shift_mv = {shift:.1f}")
        print(f"{name}_limit_lower_bound = {0 if reached else 1}")
    print(f"first_limit_shift_mv = {first_shift:.1f}")
    print(f"first_limit_lower_bound = {1 if lower_bound else 0}")
    print(f"headroom = {ratio:.2f}")

    # say which margin limits the cell
    for name, (shift, reached) in crossings.items():
        if reached:
            print(f"data_headroom: the {NAMES[name]} reaches {LIMITS_MV[name]} mV at a load shift of {shift:.1f} mV")
        else:
            print(f"data_headroom: the {NAMES[name]} never reaches {LIMITS_MV[name]} mV up to {shift:.0f} mV, "
                  f"so {shift:.0f} mV is only a lower bound")
    if lower_bound:
        print(f"data_headroom: no margin reaches its limit up to {first_shift:.0f} mV, so the headroom is "
              f"at least {ratio:.2f}")
    else:
        print(f"data_headroom: the {NAMES[first]} reaches its limit first, at {ratio:.2f} times the trip shift")

    # write the table for the datasheet plot
    result = {
        "corner": run.corner,
        "vdd_v": run.vdd,
        "load": load,
        "trip_shift_mv": trip,
        "limits_mv": LIMITS_MV,
        "shift_mv": list(SHIFTS_MV),
        **{f"{name}_mv": values for name, values in table.items()},
        "load_current_ua": [1e6 * current for current in currents],
        "limit_shift_mv": {name: {"shift_mv": shift, "reached": reached}
                           for name, (shift, reached) in crossings.items()},
        "first_limit": {"margin": first, "shift_mv": first_shift, "lower_bound": lower_bound},
        "headroom": ratio,
    }
    (run.folder / "headroom.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"data_headroom: table in {run.folder / 'headroom.json'}")
    print(f"data_headroom: CPU time {margin_cpu + trip_cpu:.1f} s, {margin_cpu:.1f} s for the margins "
          f"and {trip_cpu:.1f} s for the trip")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, snm.CurveError, bisect.BisectError,
            headroom.HeadroomError, BenchError) as error:
        print(f"data_headroom: {error}", file=sys.stderr)
        sys.exit(1)
