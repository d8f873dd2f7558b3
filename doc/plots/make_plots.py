# Generates the PNGs in doc/plots from the output of a macro run, a model run and a headroom run

import argparse
import json
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from midlife import logic_wave  # noqa: E402

SIZE = (8.0, 5.0)   # inches at 100 dpi, 800 x 500 px
DPI = 100
SENSOR_NODE = re.compile(r"^xcore\.xsensor\.xcol\.x(\d+)[._](q|qb)$")
POLL_NODES = ["clk", "busy", "vdd_s", "xcore.rst"]
MC_SHIFTS_MV = (30, 50, 70)

# Keys of the model table and the two fields of each point
POINT_LISTS = {
    "trip_vs_temperature": ("temperature_c", "trip_shift_mv"),
    "trip_vs_supply": ("vdd_v", "trip_shift_mv"),
    "sensors_needed": ("precision_mv", "sensors"),
}


# Corners of the headroom plot and the sensor's trip window of the specification
HEADROOM_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TRIP_WINDOW_MV = (30, 75)


class PlotError(ValueError):
    pass


def read_poll(folder):
    """Time and the poll plot's waves from a macro run's macro.txt, sensors keyed by (row, node)."""
    path = pathlib.Path(folder) / "macro.txt"
    if not path.is_file():
        raise PlotError(f"waveform file {path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
    sensors = {}
    for name in header:
        match = SENSOR_NODE.match(name)
        if match:
            sensors[(int(match.group(1)), match.group(2))] = name
    rows = sorted({row for row, _ in sensors})
    incomplete = [row for row in rows if (row, "q") not in sensors or (row, "qb") not in sensors]
    if not rows or incomplete:
        raise PlotError(f"{path}: no sensor with both q and qb saved")
    try:
        time, signals = logic_wave.read_table(path, POLL_NODES + list(sensors.values()))
    except logic_wave.WaveError as error:
        raise PlotError(str(error)) from None
    waves = {name: signals[name] for name in POLL_NODES}
    for key, name in sensors.items():
        waves[key] = signals[name]
    return time, waves, rows


def poll_window(time, busy, vdd):
    """Start and end of the last poll, where BUSY crosses VDD/2 going up and then down."""
    rises = logic_wave.crossings(time, busy, vdd / 2, rising=True)
    if len(rises) == 0:
        raise PlotError("BUSY never rises, so the run holds no poll")
    start = rises[-1]
    falls = logic_wave.crossings(time, busy, vdd / 2, rising=False)
    falls = falls[falls > start]
    if len(falls) == 0:
        raise PlotError(f"BUSY rises at {start * 1e9:.3f} ns and never falls")
    return float(start), float(falls[0])


def supply_of(clk):
    vdd = float(np.max(clk))
    if not vdd > 0.5:
        raise PlotError(f"CLK reaches only {vdd:.3f} V")
    return vdd


def plot_poll(time, waves, rows, name, start, stop):
    """One panel each for CLK, BUSY, RST with VDD_S, and q with qb of every saved sensor."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PlotError(f"under two samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    ns = time[inside] * 1e9
    panels = [("CLK", [("clk", "CLK")]), ("BUSY", [("busy", "BUSY")]),
              ("RST, VDD_S", [("xcore.rst", "RST"), ("vdd_s", "VDD_S")])]
    panels += [(f"sensor {row}", [((row, "q"), "q"), ((row, "qb"), "qb")]) for row in rows]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=SIZE, dpi=DPI)
    for axis, (label, traces) in zip(axes, panels):
        for key, trace in traces:
            axis.plot(ns, waves[key][inside], linewidth=1.0, label=trace)
        axis.set_ylabel(label, rotation=0, horizontalalignment="right", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_ylim(-0.15, 1.45)
        if len(traces) > 1:
            axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5), frameon=False)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.align_ylabels(axes)
    figure.tight_layout(h_pad=0.2)
    return save(figure, name)


def json_table(path, what):
    """The JSON object in path; a missing file, bad JSON or another JSON value fails."""
    if not path.is_file():
        raise PlotError(f"{what} {path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise PlotError(f"{path}: the table must be a JSON object")
    return table


def read_model(path):
    """The model table, checked field by field."""
    path = pathlib.Path(path)
    table = json_table(path, "model table")

    # check the probability curve
    shift = numbers(table, "shift_mv", path)
    probability = numbers(table, "probability", path)
    if len(shift) != len(probability) or len(shift) < 2:
        raise PlotError(f"{path}: shift_mv and probability must have the same length, at least 2")
    if np.any(np.diff(shift) <= 0):
        raise PlotError(f"{path}: shift_mv must increase")
    if np.any((probability < 0) | (probability > 1)):
        raise PlotError(f"{path}: a probability lies outside 0 to 1")
    curves = {"probability": (shift, probability)}

    # check the point lists
    for key, (across, value) in POINT_LISTS.items():
        points = table.get(key)
        if not isinstance(points, list) or len(points) < 2:
            raise PlotError(f"{path}: {key} must be a list of at least 2 points")
        pairs = []
        for index, point in enumerate(points):
            if not isinstance(point, dict) or across not in point or value not in point:
                raise PlotError(f"{path}: {key}[{index}] must hold {across} and {value}")
            pairs.append((finite(point[across], f"{key}[{index}].{across}", path),
                          finite(point[value], f"{key}[{index}].{value}", path)))
        pairs.sort()
        if len({x for x, _ in pairs}) != len(pairs):
            raise PlotError(f"{path}: {key} has two points at the same {across}")
        curves[key] = (np.array([x for x, _ in pairs]), np.array([y for _, y in pairs]))
    if np.any(curves["sensors_needed"][0] <= 0) or np.any(curves["sensors_needed"][1] <= 0):
        raise PlotError(f"{path}: sensors_needed must be positive in precision and count")
    return curves


def numbers(table, key, path):
    values = table.get(key)
    if not isinstance(values, list):
        raise PlotError(f"{path}: {key} must be a list of numbers")
    return np.array([finite(value, f"{key}[{index}]", path) for index, value in enumerate(values)])


def finite(value, where, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: {where} is not a finite number ({value!r})")
    return float(value)


def read_fractions(path):
    """The 200-sample tripped fractions of a whole sign-off run, by shift in mV."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"sign-off report {path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise PlotError(f"{path}: no figures")

    # take a row's figure from the run's figures or from the spec check's own
    tables = [report["figures"]]
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if isinstance(spec, dict) and isinstance(spec.get("figures"), dict):
        tables.append(spec["figures"])
    fractions = {}
    for shift in MC_SHIFTS_MV:
        name = f"mc_fraction_{shift}mv"
        found = [table[key] for table in tables for key in (f"spec.{name}", name) if key in table]
        value = found[0] if found else None
        if isinstance(value, dict):
            value = value.get("value")
        if value is None:
            raise PlotError(f"{path}: no figure {name}")
        value = finite(value, name, path)
        if not 0 <= value <= 1:
            raise PlotError(f"{path}: {name} = {value} lies outside 0 to 1")
        fractions[shift] = value
    return fractions


def plot_probability(curves, fractions, name):
    shift, probability = curves["probability"]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(shift, probability, linewidth=1.2, label="model")
    axis.plot(list(fractions), list(fractions.values()), "o", label="200 mismatch samples")
    axis.set_xlabel("P1 threshold shift (mV)")
    axis.set_ylabel("trip probability")
    axis.set_ylim(-0.02, 1.02)
    axis.grid(alpha=0.3)
    axis.legend(frameon=False)
    figure.tight_layout()
    return save(figure, name)


def plot_conditions(curves, name):
    figure, (hot, supply) = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI)
    hot.plot(*curves["trip_vs_temperature"], "o-", linewidth=1.2)
    hot.set_xlabel("poll temperature (C)")
    hot.set_ylabel("trip shift (mV)")
    supply.plot(*curves["trip_vs_supply"], "o-", linewidth=1.2)
    supply.set_xlabel("poll supply (V)")
    for axis in (hot, supply):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, name)


def plot_sensors(curves, name):
    precision, sensors = curves["sensors_needed"]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.semilogy(precision, sensors, "o-", linewidth=1.2)
    axis.set_xlabel("precision wanted, +- (mV)")
    axis.set_ylabel("sensors needed for 98% confidence")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    return save(figure, name)


def read_headroom(folder):
    """Read SNM against load shift and the trip shift of every corner, from a headroom run.

    folder is the bench's folder of the run, with one folder per corner holding
    headroom.json. Returns ({corner: (shift, read SNM, trip shift)}, read SNM limit).
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise PlotError(f"headroom run {folder} is missing")
    curves, limits = {}, set()
    for corner in HEADROOM_CORNERS:
        path = folder / corner / "headroom.json"
        table = json_table(path, "headroom table")
        if table.get("corner") != corner:
            raise PlotError(f"{path}: corner {table.get('corner')!r} in the folder of {corner}")

        # check the curve and the trip
        shift = numbers(table, "shift_mv", path)
        read = numbers(table, "read_snm_mv", path)
        if len(shift) != len(read) or len(shift) < 2:
            raise PlotError(f"{path}: shift_mv and read_snm_mv must have the same length, at least 2")
        if np.any(np.diff(shift) <= 0):
            raise PlotError(f"{path}: shift_mv must increase")
        if np.any(read < 0):
            raise PlotError(f"{path}: a read SNM is negative")
        trip = finite(table.get("trip_shift_mv"), "trip_shift_mv", path)
        if not shift[0] <= trip <= shift[-1]:
            raise PlotError(f"{path}: the trip shift {trip} mV lies outside the shifts")
        limit = table.get("limits_mv")
        if not isinstance(limit, dict):
            raise PlotError(f"{path}: limits_mv must be an object")
        limits.add(finite(limit.get("read_snm"), "limits_mv.read_snm", path))
        curves[corner] = (shift, read, trip)
    if len(limits) != 1:
        raise PlotError(f"{folder}: the corners give different read SNM limits {sorted(limits)}")
    return curves, limits.pop()


def plot_headroom(curves, limit, name):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axvspan(*TRIP_WINDOW_MV, color="0.85", label="trip window")
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1.0, label=f"limit {limit:g} mV")
    for corner, (shift, read, trip) in curves.items():
        line, = axis.plot(shift, read, linewidth=1.2, label=corner)
        axis.plot([trip], [np.interp(trip, shift, read)], "o", color=line.get_color())
    axis.plot([], [], "o", color="0.3", label="trip shift")
    axis.set_xlabel("shift of the stressed load's threshold (mV)")
    axis.set_ylabel("read SNM of a data cell (mV)")
    axis.set_xlim(0, max(shift[-1] for shift, _, _ in curves.values()))
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    return save(figure, name)


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Description": "generated by doc/plots/make_plots.py"})
    plt.close(figure)
    print(f"make_plots: wrote {path} ({pathlib.Path(path).stat().st_size // 1024} kB)", flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a run's output")
    parser.add_argument("--macro", help="macro run folder holding macro.txt")
    parser.add_argument("--model", help="model table (JSON)")
    parser.add_argument("--report", help="report.json of a whole sign-off run, for the mismatch fractions")
    parser.add_argument("--headroom", help="data_headroom run folder holding a folder for each corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    if not arguments.macro and not arguments.model and not arguments.headroom:
        raise PlotError("nothing to plot: give --macro, --model, --headroom or several")
    if arguments.model and not arguments.report:
        raise PlotError("--model needs --report for the mismatch fractions")
    out = pathlib.Path(arguments.out)
    if not out.is_dir():
        raise PlotError(f"output folder {out} is missing")

    # read every input before drawing anything
    if arguments.macro:
        time, waves, rows = read_poll(arguments.macro)
        vdd = supply_of(waves["clk"])
        start, stop = poll_window(time, waves["busy"], vdd)
        release = logic_wave.crossings(time, waves["xcore.rst"], vdd / 2, rising=False)
        release = release[release > start]
        if len(release) == 0:
            raise PlotError("RST never falls after the poll starts")
        print(f"make_plots: poll from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
              f"reset released at {release[0] * 1e9:.2f} ns, sensors {rows}", flush=True)
    if arguments.model:
        curves = read_model(arguments.model)
        fractions = read_fractions(arguments.report)
    if arguments.headroom:
        headroom, limit = read_headroom(arguments.headroom)

    # draw the poll, whole and around the restore
    if arguments.macro:
        plot_poll(time, waves, rows, out / "poll.png", start - 10e-9, stop + 10e-9)
        plot_poll(time, waves, rows, out / "poll_restore.png", release[0] - 2e-9, release[0] + 11e-9)

    # draw the model's figures
    if arguments.model:
        plot_probability(curves, fractions, out / "trip_probability.png")
        plot_conditions(curves, out / "trip_conditions.png")
        plot_sensors(curves, out / "sensors_needed.png")

    # draw the data cell's read SNM against the load shift
    if arguments.headroom:
        plot_headroom(headroom, limit, out / "headroom.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)
