"""Netlist search for the sensor load devices."""

import re
import sys

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
SENSORS = 16


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """Value of a SPICE number such as 0.55u or 3meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        # ngspice ends a line at ; or at $ after a blank
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + re.sub(r"\s*=\s*", "=", line[1:].strip())
        elif line[0].isalpha() or line[0] == ".":
            lines.append(re.sub(r"\s*=\s*", "=", line))
        else:
            raise NetlistError(f"line {number} is not SPICE: {raw.strip()!r}")
    return lines


def parse_subcircuits(text):
    """Return {name: (ports, [(instance, nodes, model, parameters), ...])} for every .subckt."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            positional = [w.lower() for w in words[1:] if "=" not in w]
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: {line}")
            parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            subcircuits[current][1].append((keyword, positional[:-1], positional[-1], parameters))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subcircuits


def _walk(subcircuits, top):
    """Yield (path, model, nodes, parameters) for every leaf instance below top."""
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top} in the netlist")

    def walk(name, prefix, mapping):
        ports, instances = subcircuits[name]
        for instance, nodes, model, parameters in instances:
            full = [mapping.get(n, prefix + n) for n in nodes]
            path = prefix + instance
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(full):
                    raise NetlistError(f"{path}: {len(full)} nodes for {model} with {len(inner_ports)} ports")
                yield from walk(model, path + ".", dict(zip(inner_ports, full)))
            else:
                if model in (PMOS, NMOS) and len(full) != 4:
                    raise NetlistError(f"{path}: {model} with {len(full)} nodes, expected 4")
                yield path, model, full, parameters

    ports = subcircuits[top][0]
    yield from walk(top, "", {p: p for p in ports})


def instances(text, top):
    """Yield (path, model, nodes, parameters) for every leaf instance below subcircuit top."""
    yield from _walk(parse_subcircuits(text), top.lower())


def flatten(subcircuits, top):
    """Yield (path, model, nodes) for every leaf instance below subcircuit top.

    Nets inside a subcircuit instance are named path.net, as ngspice names them,
    while port nets take the name of the net they are connected to.
    """
    for path, model, nodes, _ in _walk(subcircuits, top):
        yield path, model, nodes


def _width(path, parameters):
    if "w" not in parameters:
        raise NetlistError(f"{path} has no width")
    return spice_number(parameters["w"]) * spice_number(parameters.get("m", "1"))


def _cell_of(net, suffix):
    """The cell prefix of a storage net (x3.q or x3_q gives x3), or None."""
    for separator in (".", "_"):
        if net.endswith(separator + suffix):
            return net[: -len(suffix) - 1]
    return None


def find_p1(text, top="sensor_column", supply="vdd_s", expected=SENSORS):
    """Find each sensor's P1 by its nets: one diffusion on VDD_S, the other on a cell's q, gate on its qb.

    Returns a list of (cell, path, q, qb) sorted by cell, where path is the instance path
    below top and q, qb are the storage nets. Raises NetlistError unless exactly
    `expected` are found, one per cell, none narrower than the P2 of its cell.
    """
    loads = {"p1": {}, "p2": {}}
    for path, model, nodes, parameters in _walk(parse_subcircuits(text), top.lower()):
        if model != PMOS:
            continue
        drain, gate, source, _ = nodes
        # Magic may name either diffusion of an extracted MOS the drain.
        if source != supply:
            drain, source = source, drain
        if source != supply or drain == supply:
            continue
        for kind, drain_suffix, gate_suffix in (("p1", "q", "qb"), ("p2", "qb", "q")):
            cell = _cell_of(drain, drain_suffix)
            if cell is None or _cell_of(gate, gate_suffix) != cell:
                continue
            if cell in loads[kind]:
                raise NetlistError(f"two {kind.upper()} devices in cell {cell}: "
                                   f"{loads[kind][cell][0]} and {path}")
            loads[kind][cell] = (path, drain, gate, _width(path, parameters))
    found = loads["p1"]
    if len(found) != expected:
        raise NetlistError(f"found {len(found)} P1 devices in {top}, expected exactly {expected}")

    # The trip direction assumes the wider load on q, so a swap must not pass. Equal
    # loads are let through to the trip rows, which judge a cell with no built-in bias.
    for cell, (path, _, _, width) in found.items():
        if cell not in loads["p2"]:
            raise NetlistError(f"cell {cell} has no P2 opposite {path}")
        other, _, _, other_width = loads["p2"][cell]
        if width < other_width:
            raise NetlistError(f"P1 {path} ({width * 1e6:.3g} um) is narrower than "
                               f"P2 {other} ({other_width * 1e6:.3g} um)")

    def order(cell):
        digits = re.findall(r"\d+", cell)
        return (int(digits[-1]) if digits else -1, cell)

    return [(cell,) + found[cell][:3] for cell in sorted(found, key=order)]


CELL_DEVICES = 8


def find_cell_devices(text, q, qb, top="sensor_column", supply="vdd_s", ground="vss", reset="rst"):
    """The eight devices of the sensor cell whose storage nets are q and qb, found by their nets.

    Returns {role: (path, model, width, length)} for p1, p2 (loads from VDD_S), n1, n2
    (pull-downs), a1, a2 (access to a bitline) and r1, r2 (reset, gate on RST), where
    the devices ending in 1 hold q and those ending in 2 hold qb. Raises NetlistError
    unless exactly eight MOS touch q or qb, one in each role.
    """
    roles = {}
    touching = 0
    for path, model, nodes, parameters in _walk(parse_subcircuits(text), top.lower()):
        if model not in (PMOS, NMOS) or not {q, qb} & set(nodes[:3]):
            continue
        touching += 1
        drain, gate, source, _ = nodes
        found = None
        for node, other, side in ((q, qb, "1"), (qb, q, "2")):
            if node not in (drain, source):
                continue
            far = source if drain == node else drain
            if model == PMOS and far == supply and gate == other:
                found = "p" + side
            elif model == NMOS and far == ground and gate == other:
                found = "n" + side
            elif model == NMOS and far == ground and gate == reset:
                found = "r" + side
            elif model == NMOS and far not in (q, qb, supply, ground) and gate not in (q, qb, reset):
                found = "a" + side
        if found is None:
            raise NetlistError(f"{path} ({model} {' '.join(nodes)}) touches {q} or {qb} in no role of a sensor cell")
        if found in roles:
            raise NetlistError(f"two {found.upper()} devices on {q}, {qb}: {roles[found][0]} and {path}")
        if "l" not in parameters:
            raise NetlistError(f"{path} has no length")
        roles[found] = (path, model, _width(path, parameters), spice_number(parameters["l"]))
    if touching != CELL_DEVICES or len(roles) != CELL_DEVICES:
        raise NetlistError(f"found {touching} MOS on {q} and {qb} in {top}, expected exactly {CELL_DEVICES}")
    return roles


def find_by_gate(text, model, gate, top="sensor_column"):
    """The devices of this model whose gate is on the port net `gate` of top.

    An extracted netlist gives each finger of a device as a device of its own, so every
    device found must join the same two diffusion nets. Raises NetlistError if none is
    found or if they join different nets.
    """
    found = [(path, frozenset((nodes[0], nodes[2])))
             for path, name, nodes in flatten(parse_subcircuits(text), top.lower())
             if name == model and len(nodes) == 4 and nodes[1] == gate]
    if not found:
        raise NetlistError(f"found no {model} device gated by {gate} in {top}")
    if len({nets for _, nets in found}) != 1:
        raise NetlistError(f"the {model} devices gated by {gate} in {top} join different nets: "
                           + ", ".join(path for path, _ in found))
    return [path for path, _ in found]


def find_load(text, top="bitcell", node="q", gate="qb", supply="vdd"):
    """Path of the load PMOS of a data cell that pulls `node` up from `supply`, gate on `gate`.

    The load is found by its nets, so a renumbered netlist works too. Raises NetlistError
    unless exactly one device of top fits.
    """
    found = []
    for path, model, nodes, _ in _walk(parse_subcircuits(text), top.lower()):
        drain, device_gate, source, _ = nodes
        if model == PMOS and device_gate == gate and {drain, source} == {node, supply}:
            found.append(path)
    if len(found) != 1:
        raise NetlistError(f"found {len(found)} loads from {supply} to {node} gated by {gate} "
                           f"in {top}, expected exactly 1")
    return found[0]


def psp_instance(path, model=PMOS):
    """ngspice name of the PSP instance inside a kit MOS at this path."""
    return f"n.{path}.n{model}"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m midlife.netlist NETLIST")
    try:
        with open(sys.argv[1]) as handle:
            for cell, path, q, qb in find_p1(handle.read()):
                print(cell, path, q, qb)
    except (OSError, NetlistError) as error:
        sys.exit(f"error: {error}")
