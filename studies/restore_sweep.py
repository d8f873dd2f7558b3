#!/usr/bin/env python3
"""Sensor trip with a scaled VDD_S restore edge"""

import os
import pathlib
import subprocess
import sys
import types

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sensor_trip  # noqa: E402
from midlife import netlist, restore, spice  # noqa: E402

TOLERANCE = 0.02
SEARCH_STEPS = 6


def restore_time(run, cells, text, scale, name):
    """50% restore time of VDD_S in seconds, with the restore path's resistance scaled."""
    scaled, _, _ = restore.scale_path(text, scale)
    path = run.folder / f"{name}.spice"
    path.write_text(scaled)
    circuit = types.SimpleNamespace(header=run.header, netlist=path, vdd=run.vdd)
    control = f"""
.control
set num_threads=1
tran 20p {sensor_trip.STOP}n
meas tran restore when v(hdr_n)={run.vdd / 2} fall=1 from={sensor_trip.COLLAPSE_OFF}n
meas tran vdds_half when v(vdd_s)={0.5 * run.vdd} rise=1 from={sensor_trip.COLLAPSE_OFF}n
echo EDGE $&restore $&vdds_half
.endc
.end
"""
    output = spice.run(sensor_trip.circuit(circuit, cells) + control, run.folder, name)
    edges = spice.records(output, "EDGE", 2)
    if len(edges) != 1:
        raise spice.SpiceError(f"{name} printed {len(edges)} EDGE lines, expected one")
    return edges[0][1] - edges[0][0]


def main():
    run = spice.Run()
    factor_text = os.environ.get("SIGNOFF_RESTORE_FACTOR", "")
    try:
        factor = float(factor_text)
    except ValueError:
        raise restore.RestoreError("set the restore time factor with --at restore_factor=F") from None
    if not factor > 0:
        raise restore.RestoreError(f"restore time factor {factor_text} is not positive")
    text = run.netlist_text()
    cells = netlist.find_p1(text)
    resistor, headers = restore.find_restore_path(text)
    print(f"restore_sweep: restore resistor {resistor[0]} (l={resistor[2]['l']}), header "
          f"{', '.join(path + ' (w=' + parameters['w'] + ')' for path, _, parameters in headers)}, "
          f"restore time x{factor:g} at {run.corner or 'unnamed corner'}", flush=True)

    # search the path resistance for the restore time asked for
    # The search polls with fresh P1s, while the trip bench takes restore_half_ns from
    # its first step at a 64 mV shift, about 2% apart, so the trip bench's figure is
    # the one recorded.
    scale, steps = 1.0, 0
    if factor != 1:
        nominal = restore_time(run, cells, text, 1.0, "edge_nominal")
        target = factor * nominal
        points = [(1.0, nominal)]
        scale = factor
        while True:
            steps += 1
            time = restore_time(run, cells, text, scale, f"edge_{steps}")
            points.append((scale, time))
            print(f"restore_sweep: path x{scale:.4f} gives {time * 1e9:.4f} ns, "
                  f"target {target * 1e9:.4f} ns", flush=True)
            if abs(time / target - 1) <= TOLERANCE:
                break
            if steps == SEARCH_STEPS:
                raise restore.RestoreError(f"no path resistance within {TOLERANCE:.0%} of the target "
                                           f"after {SEARCH_STEPS} steps")
            scale = restore.next_scale(points, target)

    # trip bench on the scaled netlist
    scaled, length, width = restore.scale_path(text, scale)
    copy = run.folder / "restore_netlist.spice"
    copy.write_text(scaled)
    folder = run.folder / "sensor_trip"
    folder.mkdir(exist_ok=True)
    environ = dict(os.environ, SIGNOFF_NETLIST=str(copy), SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sensor_trip.py")],
                            env=environ, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise spice.SpiceError(f"sensor_trip exited with {result.returncode}")
    print(f"path_scale = {scale:.4f}")
    print(f"resistor_length_um = {length * 1e6:.4f}")
    print(f"header_width_um = {width * 1e6:.4f}")
    print(f"search_steps = {steps}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, restore.RestoreError) as error:
        print(f"restore_sweep: {error}", file=sys.stderr)
        sys.exit(1)
