"""Drawing helpers for the drawn blocks"""

import json
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import netlist  # noqa: E402

BUILD = ROOT / "build" / "layout"

# Layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
DROPPED = {(40, 0)}  # the PCells' bulk pin marker, which Magic reads as a substrate cut

# Rules used below (um)
GRID = 0.005
CONT_SIZE = 0.16
M1_SPACE, M1_WIDTH = 0.18, 0.16
VIA_SIZE, M2_WIDTH, M2_SPACE = 0.19, 0.30, 0.21
ACTIV_SPACE, NWELL_ENCLOSURE, NWELL_TO_NACTIV = 0.21, 0.31, 0.31
TAP_SIZE, TAP_NWELL = 0.35, 0.24
PSD_ENCLOSURE, PSD_TO_TAP = 0.18, 0.03
PAD = 0.31        # Metal1 around a contact or via
POLY_PAD = 0.30   # GatPoly around a contact


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Schematic sizes

def schematic_sizes(path, wanted):
    """W, L (um) and fingers of the named devices, wanted = {subcircuit: device names}."""
    circuits = netlist.parse_subcircuits(pathlib.Path(path).read_text())
    block = pathlib.Path(path).stem
    sizes = {}
    for circuit, names in wanted.items():
        if circuit not in circuits:
            raise SystemExit(f"{block}: no .subckt {circuit} in {path}")
        found = {instance: (model, parameters) for instance, _, model, parameters in circuits[circuit][1]}
        for name in names:
            if name not in found:
                raise SystemExit(f"{block}: {circuit} has no device {name} in {path}")
            model, parameters = found[name]
            try:
                width = netlist.spice_number(parameters["w"]) * 1e6
                length = netlist.spice_number(parameters["l"]) * 1e6
                fingers = int(netlist.spice_number(parameters.get("ng", "1")))
            except (KeyError, netlist.NetlistError) as error:
                raise SystemExit(f"{block}: {circuit} {name} has no usable w, l or ng: {error}")
            sizes[name] = (model, snap(width), snap(length), fingers)
    return sizes


# Kit devices

def pcell_of(model):
    return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}[model]


def make_devices(sizes, block):
    """Let the kit's PCells draw each device into build/layout/BLOCK_devices.gds, and read them back."""
    BUILD.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for name, (model, width, length, fingers) in sizes.items():
        parameters = {"w": f"{width}u", "l": f"{length}u"}
        if model != "rppd":
            parameters["ng"] = str(fingers)
        wanted[f"dev_{name}"] = [pcell_of(model), parameters]
    spec = BUILD / f"{block}_devices.json"
    gds = BUILD / f"{block}_devices.gds"
    spec.write_text(json.dumps(wanted, indent=1))
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(spec), str(gds)], check=True)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    devices = {}
    for name in sizes:
        cell = cells[f"dev_{name}"]
        cell.filter([layer for layer in DROPPED], remove=True)
        cell.remove(*cell.labels)
        cell.name = f"{block}_{name}"
        devices[name] = Device(cell)
    return devices


def layer_boxes(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in boxes})


class Device:
    """A kit device cell in its own frame: W along y, gates vertical."""

    def __init__(self, cell):
        self.cell = cell
        activ = layer_boxes(cell, ACTIV) or layer_boxes(cell, GATPOLY)
        self.x0 = min(b[0] for b in activ)
        self.x1 = max(b[2] for b in activ)
        self.y0 = min(b[1] for b in activ)
        self.y1 = max(b[3] for b in activ)
        self.gates = sorted({(b[0], b[2]) for b in layer_boxes(cell, GATPOLY) if b[1] < self.y0})
        self.columns = sorted({round((b[0] + b[2]) / 2, 3) for b in layer_boxes(cell, METAL1)})

    @property
    def length(self):
        return self.x1 - self.x0


def place(target, device, origin, rotation=0):
    """Place a device; rotation in quarter turns counter-clockwise. Returns the mapping of device points."""
    target.add(gdstk.Reference(device.cell, origin, rotation * 1.5707963267948966))
    cosine, sine = [(1, 0), (0, 1), (-1, 0), (0, -1)][rotation % 4]

    def point(x, y):
        return (snap(origin[0] + cosine * x - sine * y), snap(origin[1] + sine * x + cosine * y))
    return point


# Drawing helpers

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, layer, points, width):
    """Manhattan path as rectangles, ends extended by half the width."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
             max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x, y, POLY_PAD)
    box(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x, y, PAD)


def via1(cell, x, y, m2=True):
    box(cell, VIA1, x, y, VIA_SIZE)
    box(cell, METAL1, x, y, PAD)
    if m2:
        box(cell, METAL2, x, y, M2_WIDTH, 0.5)


def via2(cell, x, y):
    box(cell, VIA2, x, y, VIA_SIZE)
    box(cell, METAL2, x, y, M2_WIDTH, 0.5)
    box(cell, METAL3, x, y, 0.5, M2_WIDTH)


def tap(cell, x, y, kind):
    """Well tap (n) or substrate tap (p), one contact, Metal1 pad."""
    box(cell, ACTIV, x, y, TAP_SIZE)
    box(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x, y, PAD)
    if kind == "p":
        box(cell, PSD, x, y, TAP_SIZE + 2 * PSD_ENCLOSURE)


def label(cell, layer, text, x, y, width, height):
    box(cell, layer, x, y, width, height)
    box(cell, PIN[layer], x, y, width, height)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
