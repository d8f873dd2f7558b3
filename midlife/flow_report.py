"""Figures of the routed logic from the flow's reports."""

import re
import xml.etree.ElementTree as ElementTree

from midlife import netlist

ARRAY_OUTPUTS = ("row", "acc", "rd", "wr", "swr", "wdata", "collapse", "reset")
USER_INPUTS = ("rst_n", "ce", "we", "swe", "poll", "addr", "din", "sdin")
NUMBER = re.compile(r"-?\d+\.\d+")
COLUMNS = ("Fanout", "Cap", "Slew", "Delay", "Time")


class FlowReportError(ValueError):
    pass


def base_name(port):
    """Bus name of a port such as wdata[3]."""
    return port.split("[", 1)[0]


# Co-simulation harness

def _models(lines):
    """Return {name: (type, {parameter: text})} for every .model line."""
    models = {}
    for line in lines:
        words = line.split()
        if words[0].lower() != ".model":
            continue
        if len(words) < 3:
            raise FlowReportError(f"a .model line without a type: {line}")
        parameters = {}
        for word in words[3:]:
            if "=" not in word:
                raise FlowReportError(f"unparsed word {word!r} in .model {words[1]}")
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        models[words[1].lower()] = (words[2].lower(), parameters)
    return models


def _model_of(models, kind):
    found = [parameters for model, parameters in models.values() if model == kind]
    if len(found) != 1:
        raise FlowReportError(f"expected one {kind} model in the harness, found {len(found)}")
    return found[0]


def _seconds(parameters, key, kind):
    if key not in parameters:
        raise FlowReportError(f"the {kind} model sets no {key}")
    return netlist.spice_number(parameters[key])


def harness_timing(text):
    """Delays of the harness's clock-to-output chain in seconds.

    The adc_bridge delay and the cosim delay run from the clock's crossing of
    half the supply. The dac_bridge then ramps linearly from rail to rail.
    """
    models = _models(netlist._logical_lines(text))
    adc = _model_of(models, "adc_bridge")
    dac = _model_of(models, "dac_bridge")
    core = _model_of(models, "d_cosim")
    for key in ("in_low", "in_high"):
        if re.fullmatch(r"\{\s*vdd\s*/\s*2\s*\}", adc.get(key, "")) is None:
            raise FlowReportError(f"the adc_bridge {key} is not {{vdd/2}}: {adc.get(key)!r}")
    if re.fullmatch(r"\{\s*vdd\s*\}", dac.get("out_high", "")) is None or \
            netlist.spice_number(dac.get("out_low", "1")) != 0:
        raise FlowReportError("the dac_bridge does not swing from 0 to vdd")
    return {
        "adc_s": max(_seconds(adc, "rise_delay", "adc_bridge"), _seconds(adc, "fall_delay", "adc_bridge")),
        "cosim_s": _seconds(core, "delay", "d_cosim"),
        "ramp_s": max(_seconds(dac, "t_rise", "dac_bridge"), _seconds(dac, "t_fall", "dac_bridge")),
        "input_pct": 50.0,
    }


def rtl_outputs(text):
    """Output bits of the module in declaration order, each bus MSB first."""
    bits = []
    for match in re.finditer(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,)]?",
                             text, flags=re.MULTILINE):
        msb, lsb, name = match.groups()
        if msb is None:
            bits.append(name)
        else:
            if int(lsb) != 0:
                raise FlowReportError(f"output {name} does not end at bit 0")
            bits += [f"{name}[{bit}]" for bit in range(int(msb), -1, -1)]
    if not bits:
        raise FlowReportError("no output ports in the RTL")
    return bits


def _vector(text, what):
    names = text.split()
    if not names:
        raise FlowReportError(f"empty {what} vector")
    return [name.lower() for name in names]


def harness_buffers(text, rtl_text, subcircuit="logic_cosim"):
    """Return {output bit: (buffer cell, input node position)} for every logic output."""
    lines = netlist._logical_lines(text)
    inside = False
    core = None
    bridges = {}
    instances = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        vectors = re.fullmatch(r"a\w+\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\w+)", line, flags=re.IGNORECASE)
        if vectors:
            inputs, outputs, model = vectors.groups()
            if model.lower() == "logic_core":
                core = _vector(outputs, "cosim output")
            elif model.lower() == "logic_out":
                digital, analog = _vector(inputs, "dac input"), _vector(outputs, "dac output")
                if len(digital) != len(analog):
                    raise FlowReportError("the output bridges have unequal vectors")
                bridges.update(zip(digital, analog))
        elif keyword[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            instances.append((nodes[:-1], nodes[-1]))
    if core is None:
        raise FlowReportError(f"no logic_core instance in {subcircuit}")

    bits = rtl_outputs(rtl_text)
    if len(bits) != len(core):
        raise FlowReportError(f"the RTL has {len(bits)} output bits and the cosim vector {len(core)}")
    found = {}
    for bit, digital in zip(bits, core):
        if digital not in bridges:
            raise FlowReportError(f"cosim output {digital} has no output bridge")
        analog = bridges[digital]
        drivers = [(cell, nodes.index(analog)) for nodes, cell in instances if analog in nodes]
        if len(drivers) != 1:
            raise FlowReportError(f"{bit} ({analog}) drives {len(drivers)} instances, expected one buffer")
        found[bit] = drivers[0]
    return found


def subcircuit_port(kit_text, cell, position):
    """Name of a kit cell's port at a node position."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", kit_text,
                      flags=re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise FlowReportError(f"no .subckt {cell} in the kit's netlist")
    ports = match.group(1).split()
    if position >= len(ports):
        raise FlowReportError(f"{cell} has no port at position {position}")
    return ports[position]


def liberty_thresholds(text):
    """Delay and slew thresholds of a Liberty file, in percent."""
    found = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        values = set(re.findall(rf"^\s*{key}\s*:\s*([\d.]+)\s*;", text, flags=re.MULTILINE))
        if len(values) != 1:
            raise FlowReportError(f"expected one value of {key} in the Liberty, found {sorted(values)}")
        found[key] = float(values.pop())
    return found


def harness_figures(timing, thresholds):
    """Harness delay from the clock pin to a buffer input and the slew there, in ns.

    The delay is read at the Liberty's output threshold on the dac_bridge
    ramp, and the slew is the ramp between the Liberty's slew thresholds.
    """
    for edge in ("rise", "fall"):
        if thresholds[f"input_threshold_pct_{edge}"] != timing["input_pct"]:
            raise FlowReportError("the Liberty's input threshold differs from the adc_bridge threshold")
    output_pct = max(thresholds["output_threshold_pct_rise"], thresholds["output_threshold_pct_fall"])
    span_pct = min(thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]
                   for edge in ("rise", "fall"))
    delay = timing["adc_s"] + timing["cosim_s"] + timing["ramp_s"] * output_pct / 100
    slew = timing["ramp_s"] * span_pct / 100 / thresholds["slew_derate_from_library"]
    return delay * 1e9, slew * 1e9


def load_commands(buffers, kit_text):
    """OpenSTA commands that load each output port like its harness buffer."""
    lines = []
    for bit, (cell, position) in buffers.items():
        pin = subcircuit_port(kit_text, cell, position)
        lines.append(f"set_load [get_property [lindex [get_lib_pins */{cell}/{pin}] 0] capacitance] "
                     f"[get_ports {{{bit}}}]")
    return "\n".join(lines) + "\n"


# Timing reports

def sections(text, names):
    """Split a report at its '== name' lines; every name must appear once, then '== end'."""
    parts = re.split(r"^== (.+)$", text, flags=re.MULTILINE)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        name = name.strip()
        if name in found:
            raise FlowReportError(f"section '{name}' appears twice")
        found[name] = body
    for name in list(names) + ["end"]:
        if name not in found:
            raise FlowReportError(f"the report has no section '{name}'")
    return found


def _columns(header):
    """Right edge of each number column of a path header."""
    edges = {}
    for match in re.finditer(r"\S+", header):
        if match.group() in COLUMNS:
            edges[match.end()] = match.group()
    if "Time" not in edges.values() or "Delay" not in edges.values():
        raise FlowReportError(f"not a path header: {header.strip()!r}")
    return edges


def _path_line(line, edges):
    """Numbers of a path line by column, and its description."""
    values = {}
    position = 0
    for match in NUMBER.finditer(line):
        if line[position:match.start()].strip():
            break
        if match.end() not in edges:
            raise FlowReportError(f"a number off its column: {line.strip()!r}")
        values[edges[match.end()]] = float(match.group())
        position = match.end()
    return values, line[position:].strip()


def parse_paths(text):
    """Paths of an OpenSTA full report, each with the figures the flow needs."""
    if re.search(r"No paths found", text):
        raise FlowReportError("a report found no path")
    paths = []
    path = None
    edges = None
    heading = False
    for line in text.splitlines():
        stripped = line.strip()
        if heading and re.fullmatch(r"\(.*\)", stripped):
            heading = False
            continue
        heading = stripped.startswith(("Startpoint:", "Endpoint:"))
        if stripped.startswith("Startpoint:"):
            if path is not None:
                raise FlowReportError(f"path from {path['startpoint']} has no slack")
            path = {"startpoint": stripped.split()[1], "edges": [], "arrival": None,
                    "external": None, "port_slew": None}
            edges = None
        elif path is None:
            if stripped:
                raise FlowReportError(f"unparsed line outside a path: {stripped!r}")
        elif stripped.startswith("Endpoint:"):
            path["endpoint"] = stripped.split()[1]
        elif stripped.startswith(("Path Group:", "Path Type:", "Corner:")) or re.fullmatch(r"-+", stripped) \
                or not stripped:
            continue
        elif stripped.endswith("Description"):
            edges = _columns(line)
        else:
            if edges is None:
                raise FlowReportError(f"a path line before its header: {stripped!r}")
            values, description = _path_line(line, edges)
            time = values.get("Time")
            clock = re.fullmatch(r"clock \S+ \((rise|fall) edge\)", description)
            if clock and time is not None:
                path["edges"].append(time)
            elif re.fullmatch(r"(?:[v^] )?input external delay", description) and time is not None:
                path["external"] = time
            elif description == "data arrival time" and time is not None:
                if path["arrival"] is None:
                    path["arrival"] = time
            elif re.fullmatch(r"[v^] \S+ \(out\)", description):
                path["port_slew"] = values.get("Slew")
            elif re.fullmatch(r"slack \((MET|VIOLATED)\)", description) and time is not None:
                path["slack"] = time
                if len(path["edges"]) != 2 or path["arrival"] is None or "endpoint" not in path:
                    raise FlowReportError(f"path from {path['startpoint']} is incomplete")
                paths.append(path)
                path = None
            elif not values and not description.endswith("(net)"):
                raise FlowReportError(f"unparsed path line: {stripped!r}")
    if path is not None:
        raise FlowReportError(f"path from {path['startpoint']} has no slack")
    return paths


def worst_slacks(text):
    """Worst setup and hold slack of a report_worst_slack section."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (-?\d+\.\d+)", line.strip())
        if match is None:
            raise FlowReportError(f"unparsed slack line: {line.strip()!r}")
        if match.group(1) in found:
            raise FlowReportError(f"two worst {match.group(1)} slacks")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"max", "min"}:
        raise FlowReportError("the report lacks a worst setup or hold slack")
    return found["max"], found["min"]


def output_delays(paths, expected):
    """Delay from the launching CLK edge and slew at each expected output port."""
    found = {}
    for path in paths:
        port = path["endpoint"]
        if port in found:
            raise FlowReportError(f"two paths to {port}")
        if path["port_slew"] is None:
            raise FlowReportError(f"the path to {port} does not end at an output port with a slew")
        found[port] = (path["arrival"] - path["edges"][0], path["port_slew"])
    missing = sorted(set(expected) - set(found))
    if missing:
        raise FlowReportError(f"no path to {', '.join(missing)}")
    return found


def input_times(paths, check):
    """Setup (check 'max') or hold (check 'min') time that each input pin needs, in ns.

    The pin's data changes at the input external delay. A setup slack lets it
    change that much later, and a hold slack that much earlier.
    """
    times = {}
    for path in paths:
        if path["external"] is None:
            raise FlowReportError(f"the path from {path['startpoint']} starts at no input port")
        capture = path["edges"][1]
        if check == "max":
            needed = capture - path["external"] - path["slack"]
        elif check == "min":
            needed = path["external"] - path["slack"] - capture
        else:
            raise FlowReportError(f"unknown check {check!r}")
        port = path["startpoint"]
        times[port] = max(needed, times.get(port, needed))
    return times


def worst_item(values):
    """Name and value of the largest entry."""
    if not values:
        raise FlowReportError("nothing to pick a worst from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def timing_report(text, outputs, inputs):
    """Figures of one corner's sign-off timing report."""
    parts = sections(text, ["worst slack", "array outputs", "inputs max", "inputs min", "antennas"])
    setup, hold = worst_slacks(parts["worst slack"])
    delays = output_delays(parse_paths(parts["array outputs"]), outputs)
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold, "outputs": delays}
    for check, name in (("max", "setup"), ("min", "hold")):
        times = input_times(parse_paths(parts[f"inputs {check}"]), check)
        missing = sorted(set(inputs) - set(times))
        if missing:
            raise FlowReportError(f"no {name} path from {', '.join(missing)}")
        figures[name] = times
    figures["antenna_violations"] = antenna_count(parts["antennas"])
    return figures


def antenna_count(text):
    found = re.findall(r"^antenna violations (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"expected one antenna count, found {len(found)}")
    return int(found[0])


# Layout checks

def route_violations(log_text):
    """Violations left by the detailed router, from its last count."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not found:
        raise FlowReportError("the routing log has no violation count")
    if "[ERROR" in log_text:
        raise FlowReportError("the routing log has an error")
    return int(found[-1])


def klayout_violations(lyrdb_text):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"the DRC report is not XML: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowReportError("the DRC report is no KLayout report database")
    items = root.find("items")
    if items is None:
        raise FlowReportError("the DRC report has no items list")
    return len(items.findall("item"))


# Power

def power_report(text):
    """Total power in mW and the share of pins with activity from the VCD."""
    parts = sections(text, ["activity", "power"])
    counts = {}
    for line in parts["activity"].splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(vcd|unannotated|constant|input|clock|user|\w+)\s+(\d+)", line.strip())
        if match is None:
            raise FlowReportError(f"unparsed activity line: {line.strip()!r}")
        counts[match.group(1)] = int(match.group(2))
    if counts.get("vcd", 0) == 0:
        raise FlowReportError("no pin took its activity from the VCD")
    annotated = counts["vcd"] / sum(counts.values())

    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", parts["power"], flags=re.MULTILINE)
    if len(totals) != 1:
        raise FlowReportError(f"expected one Total line in the power report, found {len(totals)}")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError as error:
        raise FlowReportError(f"unparsed Total line: {totals[0]}") from error
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12) or total <= 0:
        raise FlowReportError("the power report's total is not the sum of its parts")
    return total * 1e3, annotated
