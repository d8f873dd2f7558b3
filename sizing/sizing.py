#!/usr/bin/env python3
"""Sizing tables for sg13_lv MOS and inverters."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
RUNS = ROOT / "build" / "sizing"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.20, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": -40},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 105},
    "sf_cold": {"process": "sf", "vdd": 1.08, "temp": -40},
}

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
TABLE_STEP_V = 0.025
FINE_STEP_V = 0.005
DRAIN_DELTA_V = 0.010
VT_CURRENT_A = 100e-9  # times W/L

UNIT_WN_UM = 0.30
UNIT_WP_UM = 0.60
UNIT_L_UM = 0.13
SIZES = (1, 2, 4, 8)
FANOUTS = (1, 2, 4)

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


class SimulationError(RuntimeError):
    pass


# Extraction

def gm_over_id(vgs, current):
    """Return gm/ID (1/V) from a drain current sampled against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 3:
        raise ValueError("gm/ID needs matching 1-D sweeps of at least three points")
    if not np.all(np.isfinite(vgs)) or not np.all(np.isfinite(current)):
        raise ValueError("gm/ID input holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS must rise strictly")
    if np.any(current <= 0):
        raise ValueError("drain current must be positive (magnitudes)")
    return np.gradient(current, vgs, edge_order=2) / current


def constant_current_vt(vgs, current, target):
    """Return the VGS at which the drain current first reaches target."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 2:
        raise ValueError("VT needs matching 1-D sweeps")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS must rise strictly")
    if not target > 0:
        raise ValueError("VT target current must be positive")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("drain current must be finite and positive")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0:
        raise ValueError("drain current never reaches the VT target")
    index = above[0]
    if index == 0:
        raise ValueError("drain current is above the VT target at the first point")
    low, high = math.log(current[index - 1]), math.log(current[index])
    fraction = (math.log(target) - low) / (high - low)
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def output_conductance(current_low, current_high, delta_v):
    """Return gds from drain currents at VDS - delta_v and VDS + delta_v."""
    low = np.asarray(current_low, dtype=float)
    high = np.asarray(current_high, dtype=float)
    if low.shape != high.shape:
        raise ValueError("drain sweeps differ in length")
    if not delta_v > 0:
        raise ValueError("drain step must be positive")
    return (high - low) / (2 * delta_v)


# ngspice

def read_wrdata(path, names):
    """Read an ngspice wrdata file (single scale, vector names) into columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no output written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data")
    header = lines[0]
    if len(header) != len(names) + 1:
        raise SimulationError(f"{path}: expected {len(names) + 1} columns, header has {len(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: expected {len(header)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names, start=1):
        columns[name] = data[:, index]
    return columns


def read_measures(text, names):
    """Return the values printed as 'name = number' for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    values = {}
    for name in names:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SimulationError(f"measure {name} missing from the ngspice output")
        values[name] = value
    return values


def model_lines(corner):
    settings = CORNERS[corner]
    return [
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
    ]


def run_ngspice(deck, folder, name):
    """Write deck into folder beside the kit's .spiceinit and run ngspice in batch."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit} not found")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return log


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return f"ngspice-{match.group(1)}" if match else "ngspice"


# MOS sweep

def mos_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    half = vdd / 2
    lines = ["* sg13_lv MOS sweep", *model_lines(corner)]
    lines.append(".options gmin=1e-15 abstol=1e-15 reltol=1e-6")
    lines += ["vgn gn 0 0", "vgp gp 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vdn{index} dn{index} 0 {half}")
        lines.append(f"xn{index} dn{index} gn 0 0 sg13_lv_nmos w=1u l={length}u")
        lines.append(f"vdp{index} dp{index} 0 {-half}")
        lines.append(f"xp{index} dp{index} gp 0 0 sg13_lv_pmos w=1u l={length}u")

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12"]
    nmos_vectors = " ".join(f"i(vdn{index})" for index in range(len(LENGTHS_UM)))
    pmos_vectors = " ".join(f"i(vdp{index})" for index in range(len(LENGTHS_UM)))
    for label, offset in (("low", -DRAIN_DELTA_V), ("mid", 0.0), ("high", DRAIN_DELTA_V)):
        drain = half + offset
        for index in range(len(LENGTHS_UM)):
            control.append(f"alter vdn{index} dc = {drain:.6f}")
            control.append(f"alter vdp{index} dc = {-drain:.6f}")
        control.append(f"dc vgn 0 {vdd:.3f} {FINE_STEP_V}")
        control.append(f"wrdata nmos_{label}.txt {nmos_vectors}")
        control.append(f"dc vgp 0 {-vdd:.3f} {-FINE_STEP_V}")
        control.append(f"wrdata pmos_{label}.txt {pmos_vectors}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def mos_rows(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    names = [f"i{index}" for index in range(len(LENGTHS_UM))]
    steps = int(round(vdd / FINE_STEP_V))
    table_vgs = [round(k * TABLE_STEP_V, 3) for k in range(int(vdd / TABLE_STEP_V + 1e-9) + 1)]
    if table_vgs[-1] < vdd - 1e-9:
        table_vgs.append(vdd)
    table_index = [int(round(v / FINE_STEP_V)) for v in table_vgs]

    rows = []
    for device in ("nmos", "pmos"):
        sweeps = {}
        for label in ("low", "mid", "high"):
            columns = read_wrdata(folder / f"{device}_{label}.txt", names)
            vgs = np.abs(columns["scale"])
            if len(vgs) != steps + 1 or abs(vgs[-1] - vdd) > 1e-6:
                raise SimulationError(f"{device} {label} sweep ends at {vgs[-1]} V, not {vdd} V")
            sweeps[label] = columns
        vgs = np.abs(sweeps["mid"]["scale"])

        for index, length in enumerate(LENGTHS_UM):
            name = names[index]
            # Supply current is negative into the drain of the NMOS and positive for the PMOS.
            sign = -1.0 if device == "nmos" else 1.0
            current = sign * sweeps["mid"][name]
            low = sign * sweeps["low"][name]
            high = sign * sweeps["high"][name]
            if np.any(current <= 0):
                raise SimulationError(f"{device} L={length}: drain current has the wrong sign")
            ratio = gm_over_id(vgs, current)
            gds = output_conductance(low, high, DRAIN_DELTA_V)
            vt = constant_current_vt(vgs, current, VT_CURRENT_A * 1.0 / length)
            for point, value in zip(table_index, table_vgs):
                rows.append([
                    device, f"{length:g}", f"{value:.3f}",
                    f"{current[point] * 1e6:.6g}",
                    f"{ratio[point]:.5g}",
                    f"{vt:.4f}",
                    f"{gds[point] / current[point]:.5g}",
                ])
    return rows


# Inverter delay

def inverter_lines(name, node_in, node_out, size):
    wn = UNIT_WN_UM * size
    wp = UNIT_WP_UM * size
    return [
        f"x{name}n {node_out} {node_in} 0 0 sg13_lv_nmos w={wn:g}u l={UNIT_L_UM}u ng={size}",
        f"x{name}p {node_out} {node_in} vdd vdd sg13_lv_pmos w={wp:g}u l={UNIT_L_UM}u ng={size}",
    ]


def inverter_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = ["* inverter delay against size and fan-out", *model_lines(corner)]
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"vin in 0 pwl(0 0 200p 0 220p {vdd} 1200p {vdd} 1220p 0)")
    measures = []
    control = [".control", "set num_threads=1", "tran 1p 2400p"]
    for size in SIZES:
        for fanout in FANOUTS:
            tag = f"s{size}f{fanout}"
            # Shape the edge with two stages of the same size and fan-out.
            stages = [("in", f"a_{tag}"), (f"a_{tag}", f"b_{tag}"), (f"b_{tag}", f"y_{tag}")]
            for number, (node_in, node_out) in enumerate(stages):
                lines += inverter_lines(f"{tag}_{number}", node_in, node_out, size)
                for load in range(fanout - (0 if number == 2 else 1)):
                    lines += inverter_lines(f"{tag}_{number}_{load}", node_out,
                                            f"z_{tag}_{number}_{load}", size)
            low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
            dut_in, dut_out = f"v(b_{tag})", f"v(y_{tag})"
            control += [
                f"meas tran tpd_fall_{tag} trig {dut_in} val={mid} rise=1 targ {dut_out} val={mid} fall=1",
                f"meas tran tpd_rise_{tag} trig {dut_in} val={mid} fall=1 targ {dut_out} val={mid} rise=1",
                f"meas tran slew_fall_{tag} trig {dut_out} val={high} fall=1 targ {dut_out} val={low} fall=1",
                f"meas tran slew_rise_{tag} trig {dut_out} val={low} rise=1 targ {dut_out} val={high} rise=1",
            ]
            measures += [f"{kind}_{tag}" for kind in ("tpd_rise", "tpd_fall", "slew_rise", "slew_fall")]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", measures


def inverter_rows(log, measures):
    values = read_measures(log, measures)
    rows = []
    for size in SIZES:
        for fanout in FANOUTS:
            tag = f"s{size}f{fanout}"
            row = [str(size), str(fanout)]
            for kind in ("tpd_rise", "tpd_fall", "slew_rise", "slew_fall"):
                value = values[f"{kind}_{tag}"]
                if not 0 < value < 1e-9:
                    raise SimulationError(f"{kind}_{tag} = {value} is out of range")
                row.append(f"{value * 1e12:.2f}")
            rows.append(row)
    return rows


# Tables

def write_table(path, comment, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def build_corner(corner, version):
    settings = CORNERS[corner]
    folder = RUNS / corner
    condition = (f"mos_{settings['process']}, VDD {settings['vdd']:.2f} V, "
                 f"{settings['temp']} C, {version}, one thread")

    print(f"[{corner}] MOS sweep", flush=True)
    run_ngspice(mos_deck(corner), folder, "mos")
    rows = mos_rows(corner, folder)
    comment = (f"generated by sizing/sizing.py: sg13_lv_nmos and sg13_lv_pmos W=1 um, {condition}; "
               f"|VDS| = {settings['vdd'] / 2:.2f} V, source and bulk grounded, magnitudes for PMOS; "
               f"VGS 0 to VDD in 25 mV steps (and VDD); gm from a {FINE_STEP_V * 1e3:g} mV central "
               f"difference, gds from VDS +-{DRAIN_DELTA_V * 1e3:g} mV; "
               f"vt_v is the constant-current VT at 100 nA * W/L")
    path = TABLES / f"mos_{corner}.csv"
    write_table(path, comment,
                ["device", "l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "vt_v", "gds_per_id_per_v"],
                rows)
    print(f"[{corner}] wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)

    print(f"[{corner}] inverter delays", flush=True)
    deck, measures = inverter_deck(corner)
    log = run_ngspice(deck, folder, "inverter")
    rows = inverter_rows(log, measures)
    comment = (f"generated by sizing/sizing.py: unit inverter Wn {UNIT_WN_UM} um, Wp {UNIT_WP_UM} um, "
               f"L {UNIT_L_UM} um, size k as k fingers; {condition}; input edge from two stages of the "
               f"same size and fan-out; loads unloaded; delay 50% to 50%, slew 10% to 90%, "
               f"rise and fall of the output")
    path = TABLES / f"inverter_{corner}.csv"
    write_table(path, comment,
                ["size", "fanout", "tpd_rise_ps", "tpd_fall_ps", "slew_rise_ps", "slew_fall_ps"],
                rows)
    print(f"[{corner}] wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the MOS and inverter sizing tables.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run (repeatable); default all")
    arguments = parser.parse_args(argv)
    version = ngspice_version()
    for corner in arguments.corner or list(CORNERS):
        build_corner(corner, version)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
