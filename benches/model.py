#!/usr/bin/env python3
"""Sensor trip model"""

import json
import pathlib
import re
import sys
import types

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sensor_trip  # noqa: E402
from midlife import bisect, model, netlist, snm, spice  # noqa: E402

CELL = sensor_trip.FIXED_CELL
ROLES = ("p1", "p2", "n1", "n2", "a1", "a2", "r1", "r2")

# Margins against shift, fitted over the shifts the model is compared at
SHIFTS_MV = (30, 40, 50, 60, 70)
STEP_MV = 1
SENSITIVITY_MV = 10
TOLERANCE_V = 1e-6
SUPPLY_DROP_V = 1e-3

# Decision supply search
V_DEC_LOW = 0.6
SEARCH_STEPS = 12
CROSSING_TOLERANCE_MV = 0.05

# Transient trips, 0.125 mV resolution. The bracket reaches below zero so that a cell
# which has already tripped fresh still gets a trip of its own.
TRIP_LOW_MV, TRIP_HIGH_MV, TRIP_STEPS = -64.0, 192.0, 11
TEMPERATURES_C = (-40, 105)
SUPPLIES_V = (1.08, 1.32)

# Population figures
SENSORS = 1024
WINDOW_MV = 5
TARGET = 0.98
THRESHOLDS_MV = (30, 50, 70)
CURVE_MV = (0, 100, 1)
PRECISIONS_MV = (0.5, 1, 2, 3, 5, 7, 10)   # population window for the datasheet's count curve

# Driver and source resistances in Ohm
WORDLINE_OHM = 100
CONTROL_OHM = 100
BITLINE_OHM = 50
SUPPLY_OHM = 1


class ModelBenchError(ValueError):
    pass


def curve_names(name, case):
    """Files of the forward (qb forced) and backward (q forced) curves of one case."""
    return f"hold_{name}_{case}_q.txt", f"hold_{name}_{case}_qb.txt"


def hold_deck(run, cells, devices, v_dec, cases, name):
    """The sensor column in hold at VDD_S = v_dec, one case a pair of forced-node sweeps.

    cases is a list of {role: DELVTO offset in V}, added to each device's drawn value.
    """
    _, _, q, qb = cells[CELL]
    wordlines = " ".join(f"wl{row}" for row in range(16))
    drivers = "\n".join(f"rwl{row} vss wl{row} {WORDLINE_OHM}" for row in range(16))
    guesses = " ".join(f"v(xcol.{cell_q})={v_dec} v(xcol.{cell_qb})=0"
                       for index, (_, _, cell_q, cell_qb) in enumerate(cells) if index != CELL)
    instances = [netlist.psp_instance("xcol." + devices[role][0], devices[role][1]) for role in ROLES]

    lines = [
        "* sensor hold SNM at the decision supply",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        f"vdd vdd 0 {run.vdd}",
        "vss vss 0 0",
        "",
        "* every wordline low, bitlines precharged, both headers off, VDD_S from the decision supply",
        drivers,
        f"rbl vdd bl {BITLINE_OHM}",
        f"rblb vdd blb {BITLINE_OHM}",
        f"rhdr vdd hdr_n {CONTROL_OHM}",
        f"rhold vdd hold_n {CONTROL_OHM}",
        f"rdis vss dis {CONTROL_OHM}",
        f"rrst vss rst {CONTROL_OHM}",
        f"vdec decision 0 {v_dec}",
        f"rdec decision vdd_s {SUPPLY_OHM}",
        "",
        f"xcol bl blb {wordlines} rst hdr_n hold_n dis vdd_s vdd vss sensor_column",
        "",
        "* Hold the other cells in their fresh state, so no metastable cell loads VDD_S",
        f".nodeset {guesses}",
        "",
        "* Force one storage node at a time; the 1 mOhm and 1 TOhm arms swap between sweeps",
        "vforce force 0 0",
        f"rqb force xcol.{qb} 1e12",
        f"rq force xcol.{q} 1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(xcol.{q}) v(xcol.{qb}) v(vdd_s)",
        "",
        "* drawn DELVTO of the eight devices, read before any analysis",
    ]
    for index, instance in enumerate(instances):
        lines += [f"let drawn{index} = @{instance}[delvto]", f"echo DRAWN {index} $&drawn{index}"]
    for case, offsets in enumerate(cases):
        lines += ["", f"* case {case}"]
        for index, (role, instance) in enumerate(zip(ROLES, instances)):
            lines += [f"let value = drawn{index} + {offsets.get(role, 0.0)}",
                      f"alter @{instance}[delvto] = $&value",
                      f"let applied = @{instance}[delvto]",
                      f"echo APPLIED {case} {index} $&applied"]
        forward, backward = curve_names(name, case)
        for side, (file, forced, free, output) in enumerate(((forward, "rqb", "rq", q),
                                                            (backward, "rq", "rqb", qb))):
            lines += [f"alter {free} 1e12",
                      f"alter {forced} 1e-3",
                      f"dc vforce 0 {v_dec} {STEP_MV / 1000}",
                      f"wrdata {file} v(xcol.{output})",
                      "meas dc vdds_low min v(vdd_s)",
                      f"echo SWEPT {case} {side} $&vdds_low"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_records(drawn_rows, applied_rows, swept_rows, cases, v_dec):
    """The drawn DELVTO of each device in V, checked against every read-back and sweep.

    Raises ModelBenchError unless each device printed one drawn value, each case one
    read-back per device equal to drawn plus its offset, and each case two sweeps that
    held VDD_S at the decision supply.
    """
    if sorted(row[0] for row in drawn_rows) != list(range(len(ROLES))):
        raise ModelBenchError(f"expected one drawn DELVTO for each of {len(ROLES)} devices, got {drawn_rows!r}")
    drawn = {int(index): value for index, value in drawn_rows}
    expected = sorted((case, index) for case in range(len(cases)) for index in range(len(ROLES)))
    if sorted((row[0], row[1]) for row in applied_rows) != expected:
        raise ModelBenchError(f"expected {len(expected)} DELVTO read-backs, got {len(applied_rows)}")
    for case, index, applied in applied_rows:
        offset = cases[int(case)].get(ROLES[int(index)], 0.0)
        if not abs(applied - drawn[int(index)] - offset) <= TOLERANCE_V:
            raise ModelBenchError(f"{ROLES[int(index)]} DELVTO reads {applied} V in case {case:g}, "
                                  f"expected {drawn[int(index)] + offset} V")
    sweeps = sorted((case, side) for case in range(len(cases)) for side in (0, 1))
    if sorted((row[0], row[1]) for row in swept_rows) != sweeps:
        raise ModelBenchError(f"expected {len(sweeps)} sweeps, got {swept_rows!r}")
    for case, side, low in swept_rows:
        if not abs(low - v_dec) <= SUPPLY_DROP_V:
            raise ModelBenchError(f"VDD_S fell to {low} V in sweep {side:g} of case {case:g}, "
                                  f"supplied at {v_dec} V")
    return drawn


def margins(folder, name, count):
    """Hold SNM of both states in mV for each case, as [(snm1, snm0), ...]."""
    found = []
    for case in range(count):
        forward, backward = (snm.read_curve(str(pathlib.Path(folder) / file)) for file in curve_names(name, case))
        snm1, snm0 = snm.lobes(*forward, *backward)
        found.append((1000 * snm1, 1000 * snm0))
    return found


def hold_margins(run, cells, devices, v_dec, cases, name):
    """Run the hold deck and return the margins of each case."""
    for case in range(len(cases)):
        for file in curve_names(name, case):
            (run.folder / file).unlink(missing_ok=True)
    output = spice.run(hold_deck(run, cells, devices, v_dec, cases, name), run.folder, name)
    check_records(spice.records(output, "DRAWN", 2), spice.records(output, "APPLIED", 3),
                  spice.records(output, "SWEPT", 3), cases, v_dec)
    return margins(run.folder, name, len(cases))


def shift_cases(base_mv=0.0):
    return [{"p1": (base_mv + shift) / 1000} for shift in SHIFTS_MV]


def sensitivity_cases(shift_mv):
    """Each device stepped by -+SENSITIVITY_MV with P1 held at the trip shift."""
    cases = []
    for role in ROLES:
        for sign in (-1, 1):
            offsets = {"p1": shift_mv / 1000}
            offsets[role] = offsets.get(role, 0.0) + sign * SENSITIVITY_MV / 1000
            cases.append(offsets)
    return cases


def header_at(run, temp, vdd, name):
    """A copy of the corner's header at another temperature and supply."""
    text = run.header.read_text()
    edits = ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"),
             (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"))
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            raise ModelBenchError(f"the header sets '{line.split()[0]}' {count} times, expected once")
    path = run.folder / f"{name}_header.spice"
    path.write_text(text)
    return path


def transient_trips(run, cells, header, vdd, name):
    """Trip of every cell in mV from the trip bench's bisection with TRIP_STEPS steps."""
    circuit = types.SimpleNamespace(header=header, netlist=run.netlist, vdd=vdd)
    control = sensor_trip.bisection_control(cells, vdd, TRIP_LOW_MV, TRIP_HIGH_MV, TRIP_STEPS)
    output = spice.run(sensor_trip.circuit(circuit, cells) + control, run.folder, name)
    results = spice.records(output, "RESULT", 3)
    if len(spice.records(output, "EDGES", 4)) != TRIP_STEPS:
        raise spice.SpiceError(f"{name} printed an incomplete bisection")
    trips = bisect.trips_mv(results, len(cells))
    if bisect.at_bracket_edge([trips[CELL]], TRIP_LOW_MV, TRIP_HIGH_MV, TRIP_STEPS):
        raise ModelBenchError(f"{name}: the trip of cell {cells[CELL][0]} ({trips[CELL]:.3f} mV) lies in "
                              f"the end interval of the bracket {TRIP_LOW_MV:g} to {TRIP_HIGH_MV:g} mV")
    return trips


def point_name(value, unit):
    text = f"{value:g}".replace("-", "m").replace(".", "p")
    return f"trip_{text}{unit}_mv"


def search_decision_supply(evaluate, target_mv, low_v, high_v):
    """Decision supply whose fitted crossing equals the target, by regula falsi.

    evaluate(v) returns the crossing in mV at supply v. Returns (v, crossing, points).
    When the target lies outside the crossings at both ends, the end nearer to it is
    returned, so the calibration error stays visible in the figures.
    """
    points = [(low_v, evaluate(low_v)), (high_v, evaluate(high_v))]
    if model.bracket(points, target_mv) is None:
        return (*model.nearest(points, target_mv), points)
    (v0, c0), (v1, c1) = points
    for _ in range(SEARCH_STEPS):
        v = v1 - (c1 - target_mv) * (v1 - v0) / (c1 - c0)
        c = evaluate(v)
        points.append((v, c))
        if abs(c - target_mv) <= CROSSING_TOLERANCE_MV:
            return v, c, points

        # Illinois step: an end kept once more has its distance to the target halved
        if (c - target_mv) * (c1 - target_mv) < 0:
            v0, c0 = v1, c1
        else:
            c0 = target_mv + (c0 - target_mv) / 2
        v1, c1 = v, c
    raise ModelBenchError(f"no decision supply within {CROSSING_TOLERANCE_MV} mV of the trip "
                          f"after {SEARCH_STEPS} steps: {points!r}")


def main():
    run = spice.Run()
    text = run.netlist_text()
    cells = netlist.find_p1(text)
    _, _, q, qb = cells[CELL]
    devices = netlist.find_cell_devices(text, q, qb)
    coefficients = model.kit_mismatch(spice.kit_root())
    sigmas = {role: model.pelgrom_sigma(coefficients[devices[role][1]], devices[role][2], devices[role][3])
              for role in ROLES}
    print(f"model: {len(cells)} P1 devices found, cell {cells[CELL][0]} modelled "
          f"({', '.join(role + ' ' + devices[role][0] for role in ROLES)}), corner {run.corner or 'unnamed'}",
          flush=True)

    # nominal transient trip
    trips = transient_trips(run, cells, run.header, run.vdd, "trip_nominal")
    trip = trips[CELL]
    print(f"model: transient trip {trip:.3f} mV at {run.temp:g} C and {run.vdd:g} V, "
          f"cells from {min(trips):.2f} to {max(trips):.2f} mV", flush=True)

    # trip against poll temperature and supply
    temperature_points = [(run.temp, trip)]
    for temp in TEMPERATURES_C:
        header = header_at(run, temp, run.vdd, point_name(temp, "c"))
        temperature_points.append((temp, transient_trips(run, cells, header, run.vdd, point_name(temp, "c"))[CELL]))
        print(f"model: transient trip {temperature_points[-1][1]:.3f} mV at {temp:g} C", flush=True)
    supply_points = [(run.vdd, trip)]
    for vdd in SUPPLIES_V:
        header = header_at(run, run.temp, vdd, point_name(vdd, "v"))
        supply_points.append((vdd, transient_trips(run, cells, header, vdd, point_name(vdd, "v"))[CELL]))
        print(f"model: transient trip {supply_points[-1][1]:.3f} mV at {vdd:g} V", flush=True)
    temperature_points.sort()
    supply_points.sort()

    # decision supply
    tables = {}

    def evaluate(v_dec):
        found = hold_margins(run, cells, devices, v_dec, shift_cases(), f"search{len(tables)}")
        tables[v_dec] = dict(zip(SHIFTS_MV, found))
        value = model.crossing(tables[v_dec])
        print(f"model: decision supply {v_dec:.4f} V, SNM crossing {value:.3f} mV", flush=True)
        return value

    v_dec, crossing, search = search_decision_supply(evaluate, trip, V_DEC_LOW, run.vdd)
    mu0, v0, mu1, v1, residual = model.fit_margins(tables[v_dec])

    # margin sensitivities at the trip shift
    cases = sensitivity_cases(crossing)
    found = hold_margins(run, cells, devices, v_dec, cases, "sensitivity")
    sensitivities = {}
    for index, role in enumerate(ROLES):
        (low1, low0), (high1, high0) = found[2 * index], found[2 * index + 1]
        sensitivities[role] = (model.sensitivity(low0, high0, SENSITIVITY_MV),
                               model.sensitivity(low1, high1, SENSITIVITY_MV))
    sigma_d = model.difference_sigma(sensitivities, sigmas)

    # population
    trip_model = model.TripModel(mu0, mu1, v0, v1, sigma_d)
    sigma_trip = trip_model.trip_sigma
    readback = model.readback_sigma(sigma_trip, SENSORS)
    slope_k = model.linear_fit(*zip(*temperature_points))[1]
    slope_v = model.linear_fit(*zip(*supply_points))[1]
    steepest_k = model.steepest_segment(temperature_points)
    # Poll temperature tolerance: the error in the poll temperature that the +-5 mV
    # population figure can bear. The trip drift over that error, taken on the steeper
    # segment, plus the population's 98% half-width just fills the 5 mV. It is capped
    # at the span of the temperature points, the operating range.
    span_k = temperature_points[-1][0] - temperature_points[0][0]
    tolerance_k = model.temperature_tolerance(steepest_k, readback, WINDOW_MV, TARGET, span_k)

    for threshold in THRESHOLDS_MV:
        print(f"fraction_{threshold}mv = {trip_model.probability(threshold):.4f}")
    print(f"trip_shift_mv = {trip_model.trip_shift:.3f}")
    print(f"trip_sigma_mv = {sigma_trip:.3f}")
    print(f"confidence_pct = {100 * model.confidence(sigma_trip, SENSORS, WINDOW_MV):.4f}")
    print(f"sensors_for_98pct = {model.sensors_needed(sigma_trip, WINDOW_MV, TARGET)}")
    print(f"readback_sigma_mv = {readback:.4f}")
    print(f"decision_supply_v = {v_dec:.4f}")
    print(f"transient_trip_mv = {trip:.3f}")
    print(f"decision_error_mv = {crossing - trip:.3f}")
    print(f"mu0_mv = {mu0:.3f}")
    print(f"mu1_mv = {mu1:.3f}")
    print(f"v0 = {v0:.5f}")
    print(f"v1 = {v1:.5f}")
    print(f"fit_residual_mv = {residual:.3f}")
    print(f"sigma_d_mv = {sigma_d:.4f}")
    for role in ROLES:
        ds0, ds1 = sensitivities[role]
        print(f"dsnm0_{role} = {ds0:.5f}")
        print(f"dsnm1_{role} = {ds1:.5f}")
        print(f"sigma_vt_{role}_mv = {sigmas[role]:.3f}")
    for temp, value in temperature_points:
        print(f"{point_name(temp, 'c')} = {value:.3f}")
    for vdd, value in supply_points:
        print(f"{point_name(vdd, 'v')} = {value:.3f}")
    print(f"trip_slope_mv_per_k = {slope_k:.5f}")
    print(f"trip_slope_mv_per_v = {slope_v:.3f}")
    print(f"poll_temp_tolerance_k = {tolerance_k:.2f}")

    # table for the datasheet
    start, stop, step = CURVE_MV
    table = {
        "corner": run.corner,
        "cell": cells[CELL][0],
        "parameters": {"mu0_mv": mu0, "mu1_mv": mu1, "v0": v0, "v1": v1, "sigma_d_mv": sigma_d,
                       "decision_supply_v": v_dec, "trip_shift_mv": trip_model.trip_shift,
                       "trip_sigma_mv": sigma_trip, "transient_trip_mv": trip},
        "shift_mv": list(range(start, stop + step, step)),
        "probability": [trip_model.probability(shift) for shift in range(start, stop + step, step)],
        "trip_vs_temperature": [{"temperature_c": temp, "trip_shift_mv": value}
                                for temp, value in temperature_points],
        "trip_vs_supply": [{"vdd_v": vdd, "trip_shift_mv": value} for vdd, value in supply_points],
        "sensors_needed": [{"precision_mv": precision,
                            "sensors": model.sensors_needed(sigma_trip, precision, TARGET)}
                           for precision in PRECISIONS_MV],
        "margins_mv": [[shift, snm1, snm0] for shift, (snm1, snm0) in sorted(tables[v_dec].items())],
        "decision_search": [[v, c] for v, c in search],
        "sensitivities": {role: {"dsnm0": sensitivities[role][0], "dsnm1": sensitivities[role][1],
                                 "sigma_vt_mv": sigmas[role]} for role in ROLES},
        "temperature_c_trip_mv": temperature_points,
        "supply_v_trip_mv": supply_points,
        "cell_trips_mv": trips,
    }
    (run.folder / "model.json").write_text(json.dumps(table, indent=1) + "\n")
    print(f"model: P1 margin slopes from the sensitivity run {sensitivities['p1'][0]:.4f} and "
          f"{sensitivities['p1'][1]:.4f}, fitted {v0:.4f} and {v1:.4f}")
    print(f"model: table in {run.folder / 'model.json'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, snm.CurveError, bisect.BisectError,
            model.ModelError, ModelBenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
