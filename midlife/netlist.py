"""Netlist search for the sensor load devices."""

import re
import sys

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
SENSORS = 16


class NetlistError(Exception):
    pass


def _logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subcircuits(text):
    """Return {name: (ports, [(instance, nodes, model), ...])} for every .subckt."""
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
            subcircuits[current][1].append((keyword, positional[:-1], positional[-1]))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subcircuits


def flatten(subcircuits, top):
    """Yield (path, model, nodes) for every leaf instance below subcircuit top.

    Nets inside a subcircuit instance are named path.net, as ngspice names them,
    while port nets take the name of the net they are connected to.
    """
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top} in the netlist")

    def walk(name, prefix, mapping):
        ports, instances = subcircuits[name]
        for instance, nodes, model in instances:
            full = [mapping.get(n, prefix + n) for n in nodes]
            path = prefix + instance
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(full):
                    raise NetlistError(f"{path}: {len(full)} nodes for {model} with {len(inner_ports)} ports")
                yield from walk(model, path + ".", dict(zip(inner_ports, full)))
            else:
                yield path, model, full

    ports = subcircuits[top][0]
    yield from walk(top, "", {p: p for p in ports})


def _cell_of(net, suffix):
    """The cell prefix of a storage net (x3.q or x3_q gives x3), or None."""
    for separator in (".", "_"):
        if net.endswith(separator + suffix):
            return net[: -len(suffix) - 1]
    return None


def find_p1(text, top="sensor_column", supply="vdd_s", expected=SENSORS):
    """Find each sensor's P1 by its nets: source on VDD_S, drain on a cell's q, gate on its qb.

    Returns a list of (cell, path, q, qb) sorted by cell, where path is the instance path
    below top and q, qb are the storage nets. Raises NetlistError unless exactly
    `expected` are found, one per cell.
    """
    found = {}
    for path, model, nodes in flatten(parse_subcircuits(text), top.lower()):
        if model != PMOS or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if source != supply:
            continue
        cell = _cell_of(drain, "q")
        if cell is None or _cell_of(gate, "qb") != cell:
            continue
        if cell in found:
            raise NetlistError(f"two P1 devices in cell {cell}: {found[cell][0]} and {path}")
        found[cell] = (path, drain, gate)
    if len(found) != expected:
        raise NetlistError(f"found {len(found)} P1 devices in {top}, expected exactly {expected}")

    def order(cell):
        digits = re.findall(r"\d+", cell)
        return (int(digits[-1]) if digits else -1, cell)

    return [(cell,) + found[cell] for cell in sorted(found, key=order)]


def find_by_gate(text, model, gate, top="sensor_column"):
    """The one device of this model whose gate is on the port net `gate` of top."""
    found = [path for path, name, nodes in flatten(parse_subcircuits(text), top.lower())
             if name == model and len(nodes) == 4 and nodes[1] == gate]
    if len(found) != 1:
        raise NetlistError(f"found {len(found)} {model} devices gated by {gate} in {top}, expected one")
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
