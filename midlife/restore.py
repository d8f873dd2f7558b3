"""Restore path of the sensor column and the restore-slew sweep"""

import math
import pathlib
import re
import sys

from midlife import crossings, netlist

RESISTOR_MODELS = ("rppd",)
CORNERS = ["ss_cold", "ff_hot"]
FACTORS = ["0.5", "1", "2"]
BENCH = "restore_sweep"


class RestoreError(ValueError):
    pass


def find_restore_path(text, top="sensor_column", supply="vdd_s", header_gate="hdr_n"):
    """The header and the resistor from it to VDD_S, found by their nets.

    Returns (resistor, headers): the resistor as (path, nodes, parameters) and
    every PMOS gated by the header gate with its drain on the resistor, as a list
    of the same. Raises RestoreError unless exactly one such resistor and at
    least one header lie directly in top.
    """
    leaves = list(netlist.instances(text, top))
    gated = [leaf for leaf in leaves if leaf[1] == netlist.PMOS and leaf[2][1] == header_gate]
    if not gated:
        raise RestoreError(f"no PMOS gated by {header_gate} in {top}")
    drains = {nodes[0] for _, _, nodes, _ in gated}
    found = [(path, nodes, parameters) for path, model, nodes, parameters in leaves
             if model in RESISTOR_MODELS and len(nodes) == 3 and nodes[0] != nodes[1]
             and supply in nodes[:2] and {nodes[0], nodes[1]} & drains]
    if len(found) != 1:
        raise RestoreError(f"found {len(found)} resistors from the header to {supply} in {top}, "
                           "expected exactly one")
    resistor = found[0]
    inner = resistor[1][0] if resistor[1][1] == supply else resistor[1][1]
    headers = [(path, nodes, parameters) for path, _, nodes, parameters in gated
               if nodes[0] == inner]
    for path, _, parameters in [resistor] + headers:
        if "." in path:
            raise RestoreError(f"{path} of the restore path is not placed directly in {top}")
    if "l" not in resistor[2]:
        raise RestoreError(f"the restore resistor {resistor[0]} has no length")
    for path, _, parameters in headers:
        if "w" not in parameters:
            raise RestoreError(f"the header {path} has no width")
    return resistor, headers


def _set_parameters(text, top, edits):
    """Rewrite instances of top with new parameter values: edits is {path: {name: value}}.

    An edited instance is written back as one line, so its continuation lines go.
    """
    lines = text.splitlines()
    output, current, done, index = [], None, set(), 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif keyword == ".ends":
            current = None
        if current == top.lower() and keyword in edits:
            joined = line
            while index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                index += 1
                joined += " " + lines[index].lstrip()[1:]
            joined = re.sub(r"\s*=\s*", "=", joined)
            for name, value in edits[keyword].items():
                pattern = re.compile(rf"(\s{name}=)(\S+)", re.IGNORECASE)
                joined, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", joined)
                if count != 1:
                    raise RestoreError(f"{keyword} gives {name} {count} times")
            if keyword in done:
                raise RestoreError(f"{keyword} is written twice in {top}")
            done.add(keyword)
            output.append(joined)
        else:
            output.append(line)
        index += 1
    if done != set(edits):
        raise RestoreError(f"{', '.join(sorted(set(edits) - done))} not found in {top}")
    return "\n".join(output) + "\n"


def scale_path(text, factor, top="sensor_column"):
    """The netlist with the series resistance of the restore path multiplied by factor.

    The resistor's length is multiplied and each header's width divided by factor.
    Returns (text, resistor length, header width), the new values in metres, the
    width summed over the headers.
    """
    if not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
        raise RestoreError(f"a path factor must be a positive number, not {factor!r}")
    resistor, headers = find_restore_path(text, top)
    length = netlist.spice_number(resistor[2]["l"]) * factor
    edits = {resistor[0]: {"l": length}}
    width = 0.0
    for path, _, parameters in headers:
        edits[path] = {"w": netlist.spice_number(parameters["w"]) / factor}
        width += edits[path]["w"]
    return _set_parameters(text, top, edits), length, width


def next_scale(points, target):
    """Next path factor by the secant through the last two (factor, restore time) points."""
    if len(points) < 2:
        raise RestoreError("the secant needs two points")
    (s0, t0), (s1, t1) = points[-2], points[-1]
    for value in (s0, t0, s1, t1, target):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RestoreError(f"not a finite number: {value!r}")
    if s0 == s1 or t0 == t1:
        raise RestoreError("the last two points give no slope")
    slope = (t1 - t0) / (s1 - s0)
    if slope <= 0:
        raise RestoreError("the restore time does not grow with the path resistance")
    scale = s1 + (target - t1) / slope
    if scale <= 0:
        raise RestoreError(f"a restore time of {target * 1e9:.3f} ns needs a path resistance "
                           "below zero")
    return scale


def read_sweep(folder):
    """{(corner, factor): figures} from the runs of make restore-sweep."""
    runs = {}
    for corner in CORNERS:
        for factor in FACTORS:
            figures = crossings.run_figures(pathlib.Path(folder) / corner / f"x{factor}.log", BENCH)
            runs[corner, factor] = {name: crossings.single(figures, name) for name in
                                    ("trip_shift_mv", "reset_residual_mv", "restore_half_ns",
                                     "path_scale")}
            kinds = crossings.netlist_kinds(pathlib.Path(folder) / corner / f"x{factor}")
            runs[corner, factor]["netlist"] = crossings.describe_kinds(kinds)
    return runs


def sweep_table(runs):
    lines = ["| Corner | Edge | Path resistance | restore_half_ns | Restore time against x1 "
             "| trip_shift_mv | Trip against x1 (mV) | reset_residual_mv | Netlist |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        nominal = runs[corner, "1"]
        if nominal["restore_half_ns"] <= 0:
            raise RestoreError(f"{corner}: the nominal restore time is not positive")
        for factor in FACTORS:
            figures = runs[corner, factor]
            ratio = figures["restore_half_ns"] / nominal["restore_half_ns"]
            change = figures["trip_shift_mv"] - nominal["trip_shift_mv"]
            lines.append(f"| {corner} | x{factor} | x{figures['path_scale']:.3f} "
                         f"| {figures['restore_half_ns']:.3f} | {ratio:.3f} "
                         f"| {figures['trip_shift_mv']:.1f} | {change:+.1f} "
                         f"| {figures['reset_residual_mv']:.3f} | {figures['netlist']} |")
    return "\n".join(lines)


def main(argv=None):
    return crossings.study_main(argv, "restore", "restore_sweep",
                                lambda folder: (sweep_table(read_sweep(folder)), 0), [RestoreError])


if __name__ == "__main__":
    sys.exit(main())
