"""Sensor column layout."""

import json
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import netlist  # noqa: E402

SCHEMATIC = ROOT / "spice" / "sensor_column.spice"
BUILD = ROOT / "build" / "layout"
OUT = BUILD / "sensor_column.gds"
ROWS = 16

CELL_DEVICES = ("xp1", "xp2", "xn1", "xn2", "xa1", "xa2", "xr1", "xr2")
COLUMN_DEVICES = ("xhdr", "xres", "xcap0", "xcap1", "xdis", "xhold")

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

# Sensor cell plan, about the cell's centre
DRAIN_Y = 0.55    # drain rows at -DRAIN_Y (q) and +DRAIN_Y (qb)
RISER_X = 0.50    # each node rises to the other row's gate at -RISER_X (q) and +RISER_X (qb)
P_EDGE = 0.15     # inner edge of each load; a wider P1 grows towards its own riser, not the other node
GATE_OVERHANG, POLY_SPACE = 0.18, 0.18

# Foot plan
CAP_GAP = 0.24        # each VDD_S capacitor from the centre line
RESISTOR_GAP = 0.6    # restore resistor's VDD_S end from the centre line
HEADER_GATE = 1.0     # header gate contact beyond the header
HOLD_X = 1.9          # hold header's left end, its gate bar clear of the discharge gates


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    circuits = netlist.parse_subcircuits(pathlib.Path(path).read_text())
    sizes = {}
    for circuit, names in (("sensor_cell", CELL_DEVICES), ("sensor_column", COLUMN_DEVICES)):
        if circuit not in circuits:
            raise SystemExit(f"sensor_column: no .subckt {circuit} in {path}")
        found = {instance: (model, parameters) for instance, _, model, parameters in circuits[circuit][1]}
        for name in names:
            if name not in found:
                raise SystemExit(f"sensor_column: {circuit} has no device {name} in {path}")
            model, parameters = found[name]
            try:
                width = netlist.spice_number(parameters["w"]) * 1e6
                length = netlist.spice_number(parameters["l"]) * 1e6
                fingers = int(netlist.spice_number(parameters.get("ng", "1")))
            except (KeyError, netlist.NetlistError) as error:
                raise SystemExit(f"sensor_column: {circuit} {name} has no usable w, l or ng: {error}")
            sizes[name] = (model, snap(width), snap(length), fingers)
    return sizes


# Kit devices

def pcell_of(model):
    return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}[model]


def make_devices(sizes):
    """Let the kit's PCells draw each device into build/layout/devices.gds, and read them back."""
    BUILD.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for name, (model, width, length, fingers) in sizes.items():
        parameters = {"w": f"{width}u", "l": f"{length}u"}
        if model != "rppd":
            parameters["ng"] = str(fingers)
        wanted[f"dev_{name}"] = [pcell_of(model), parameters]
    spec = BUILD / "devices.json"
    spec.write_text(json.dumps(wanted, indent=1))
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(spec), str(BUILD / "devices.gds")],
                   check=True)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(BUILD / "devices.gds")).cells}
    devices = {}
    for name in sizes:
        cell = cells[f"dev_{name}"]
        cell.filter([layer for layer in DROPPED], remove=True)
        cell.remove(*cell.labels)
        devices[name] = Device(cell)
    return devices


def resistor_pins(resistor):
    """Centres of the resistor's two Metal1 heads along its length."""
    return sorted({round((b[1] + b[3]) / 2, 3) for b in layer_boxes(resistor.cell, METAL1)})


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


# Sensor cell

class Plan:
    """Coordinates shared by both halves of every cell and by the column lines."""

    def __init__(self, devices):
        p1, p2, n1, n2, a1, r1 = (devices[k] for k in ("xp1", "xp2", "xn1", "xn2", "xa1", "xr1"))
        widest_load = max(d.y1 - d.y0 for d in (p1, p2))
        self.nwell = snap(max(widest_load - P_EDGE, P_EDGE) + NWELL_ENCLOSURE)
        self.n_edge = snap(self.nwell + NWELL_TO_NACTIV + 0.05)

        # find the lowest source diffusion, then the boundary tap below it
        lowest = max(DRAIN_Y - d.columns[0] + d.x1 for d in (p1, p2, n1, n2, r1))
        self.half = snap(lowest + PSD_ENCLOSURE + PSD_TO_TAP + TAP_SIZE / 2 + 0.02)
        self.gate_contact = snap(DRAIN_Y + M1_WIDTH / 2 + M1_SPACE + PAD / 2 + 0.03)

        # put the access device beside the well, its source on the bitline
        self.access = snap(-self.n_edge - a1.x1)
        self.bitline = snap(self.access + a1.columns[0])
        self.wordline_stub = snap(self.bitline - 0.56)
        self.vss = snap(self.wordline_stub - 0.6)

        # put the reset device beyond the pull-down, its gate under the reset line
        pulldown_poly = -self.n_edge - max(d.y1 for d in (n1, n2)) - GATE_OVERHANG
        reset_poly = max(b[3] for b in layer_boxes(r1.cell, GATPOLY)) - r1.y1
        self.reset = snap(min(pulldown_poly - POLY_SPACE - reset_poly - r1.y1,
                              -self.n_edge - max(d.y1 for d in (n1, n2)) - ACTIV_SPACE - r1.y1))
        self.rst = snap(self.reset + r1.y0 - 0.35)
        self.edge = snap(-self.rst + M2_WIDTH / 2 + M2_SPACE + M2_WIDTH + 0.1)

        # widen the column where the foot needs more room than a cell
        header, resistor, cap0, cap1 = (devices[k] for k in ("xhdr", "xres", "xcap0", "xcap1"))
        pins = resistor_pins(resistor)
        foot_half = max(CAP_GAP + max(cap0.length, cap1.length) + NWELL_ENCLOSURE,
                        RESISTOR_GAP + pins[-1] - pins[0] + header.columns[1] - header.x0 + HEADER_GATE)
        self.edge = max(self.edge, snap(foot_half))


def draw_half(cell, devices, names, plan):
    """One node with its two drivers, access and reset devices, in the lower left of the cell.

    The other half is the same drawing turned by 180 degrees, so the crossings of the
    two nodes are images of each other.
    """
    load, pulldown, access, reset = (devices[k] for k in names)

    # place load, pull-down and reset device in one row
    load_at = place(cell, load, (P_EDGE - load.y1, -DRAIN_Y + load.columns[0]), rotation=3)
    down_at = place(cell, pulldown, (-plan.n_edge - pulldown.y1, -DRAIN_Y + pulldown.columns[0]), rotation=3)
    reset_at = place(cell, reset, (plan.reset, -DRAIN_Y + reset.columns[0]), rotation=3)
    load_source_y = load_at(load.columns[-1], 0)[1]
    down_source_y = down_at(pulldown.columns[-1], 0)[1]
    down_left = -plan.n_edge - pulldown.y1 + pulldown.y0

    # run the row's gate (the other node) out to the far riser
    top = max(-DRAIN_Y - (d.gates[0][0] - d.columns[0]) for d in (load, pulldown))
    bottom = max(-DRAIN_Y - (d.gates[0][1] - d.columns[0]) for d in (load, pulldown))
    gate_y = snap((top + bottom) / 2)
    rect(cell, GATPOLY, -plan.n_edge, bottom, RISER_X + POLY_PAD / 2, top)
    poly_contact(cell, RISER_X, gate_y)

    # join the drains, rise to the other gate, reach the access drain
    reset_drain_x = reset_at(0, (reset.y0 + reset.y1) / 2)[0]
    rect(cell, METAL1, reset_drain_x - M1_WIDTH / 2, -DRAIN_Y - M1_WIDTH / 2, P_EDGE, -DRAIN_Y + M1_WIDTH / 2)
    wire(cell, METAL1, [(-RISER_X, -DRAIN_Y), (-RISER_X, -gate_y)], M1_WIDTH)
    access_drain_x = plan.access + access.columns[-1]
    wire(cell, METAL1, [(-RISER_X, DRAIN_Y), (access_drain_x, DRAIN_Y)], M1_WIDTH)

    # tie the sources to VDD_S and VSS
    rect(cell, METAL1, P_EDGE - (load.y1 - load.y0), load_source_y - M1_WIDTH / 2, P_EDGE,
         load_source_y + M1_WIDTH / 2)
    via1(cell, 0, load_source_y)
    reset_source = reset_at(reset.columns[-1], (reset.y0 + reset.y1) / 2)
    pad = max(b[3] - b[1] for b in layer_boxes(reset.cell, METAL1))
    rect(cell, METAL1, reset_source[0] - pad / 2, reset_source[1], reset_source[0] + pad / 2,
         down_source_y - M1_WIDTH / 2)
    rect(cell, METAL1, reset_source[0] - pad / 2, down_source_y - M1_WIDTH / 2, down_left,
         down_source_y + M1_WIDTH / 2)
    via1(cell, plan.vss, down_source_y)

    # contact the reset gate under the reset line
    reset_gate_y = reset_at((reset.gates[0][0] + reset.gates[0][1]) / 2, 0)[1]
    half_length = (reset.gates[0][1] - reset.gates[0][0]) / 2
    rect(cell, GATPOLY, plan.rst, reset_gate_y - half_length, plan.reset + reset.y0, reset_gate_y + half_length)
    poly_contact(cell, plan.rst, reset_gate_y)
    via1(cell, plan.rst, reset_gate_y)

    # place the access device, its gate up to the wordline stub
    access_at = place(cell, access, (plan.access, 0 - access.y0))
    wire(cell, METAL1, [(access_drain_x, 0), (access_drain_x, DRAIN_Y)], M1_WIDTH)
    via1(cell, plan.bitline, (access.y1 - access.y0) / 2)
    gate_x = access_at((access.gates[0][0] + access.gates[0][1]) / 2, 0)[0]
    gate_width = access.gates[0][1] - access.gates[0][0]
    rect(cell, GATPOLY, gate_x - gate_width / 2, access.y1 - access.y0, gate_x + gate_width / 2, plan.gate_contact)
    poly_contact(cell, gate_x, plan.gate_contact)
    wire(cell, METAL1, [(gate_x, plan.gate_contact), (plan.wordline_stub, plan.gate_contact)], PAD)
    via1(cell, plan.wordline_stub, plan.gate_contact)
    wire(cell, METAL2, [(plan.wordline_stub, 0), (plan.wordline_stub, plan.gate_contact)], M2_WIDTH)
    via2(cell, plan.wordline_stub, 0)

    # tap the substrate on the VSS line
    tap_y = plan.half - 0.15 - M1_SPACE - PAD / 2
    tap(cell, plan.vss, tap_y, "p")
    via1(cell, plan.vss, tap_y)

    # tap the well on the lower boundary rail
    tap(cell, 0, -plan.half, "n")
    rect(cell, METAL1, -plan.edge, -plan.half - 0.15, plan.edge, -plan.half + 0.15)


def sensor_row(library, devices, plan):
    """One sensor cell with its share of the column wiring.

    The row's supply and reset pieces are joined at the column level, so the tile is
    named apart from the schematic's sensor_cell and the kit's LVS flattens it.
    """
    halves = []
    for node, names in (("q", ("xp1", "xn1", "xa1", "xr1")), ("qb", ("xp2", "xn2", "xa2", "xr2"))):
        half = library.new_cell(f"sensor_half_{node}")
        draw_half(half, devices, names, plan)
        halves.append(half)
    cell = library.new_cell("sensor_row")
    cell.add(gdstk.Reference(halves[0], (0, 0)))
    cell.add(gdstk.Reference(halves[1], (0, 0), 3.141592653589793))
    return cell


# Column

def foot(top, devices, plan, bottom):
    """Header, restore resistor, VDD_S capacitance and discharge device below row 0."""
    header, resistor, cap0, cap1, discharge, hold = (devices[k] for k in COLUMN_DEVICES)

    # place the VDD_S capacitors, gates to VDD_S, diffusions to a VDD bar
    cap_top = bottom - 2.0
    for device, side in ((cap0, -1), (cap1, 1)):
        x0 = -CAP_GAP - device.length if side < 0 else CAP_GAP
        at = place(top, device, (x0 - device.x0, cap_top - device.y1))
        low, high = at(device.x0, device.y0), at(device.x1, device.y1)
        gate_y = high[1] + 0.36
        rect(top, GATPOLY, low[0] + device.gates[0][0], high[1] + 0.18, low[0] + device.gates[-1][1], gate_y + 0.18)
        for finger in device.gates:
            poly_contact(top, low[0] + (finger[0] + finger[1]) / 2, gate_y)
        far = low[0] + (device.gates[0][0] if side < 0 else device.gates[-1][1])
        rect(top, METAL1, far, gate_y - PAD / 2, 0, gate_y + PAD / 2)
        rect(top, PSD, 0, low[1] - 0.3, -side * 0.3, high[1] + 0.3)
        bar = low[1] - 0.505
        for column_x in device.columns:
            wire(top, METAL1, [(low[0] + column_x, low[1]), (low[0] + column_x, bar)], M1_WIDTH)
            tap(top, low[0] + column_x, bar, "n")
    rect(top, METAL1, -plan.edge, bar - PAD / 2, plan.edge, bar + PAD / 2)
    for side in (-1, 1):
        via1(top, side * (plan.edge - 0.15), bar, m2=False)
    via1(top, 0, gate_y)

    # line up the restore resistor and the header drain
    pins = resistor_pins(resistor)
    resistor_x = -RESISTOR_GAP - pins[-1]
    drain_x = resistor_x + pins[0]

    # place the header in the same well
    header_top = bar - TAP_SIZE / 2 - PSD_TO_TAP - 0.3 - 0.03
    header_at = place(top, header, (drain_x - header.columns[1], header_top - header.y1))
    low, high = header_at(header.x0, header.y0), header_at(header.x1, header.y1)
    if low[0] - HEADER_GATE < -plan.edge:
        raise SystemExit("sensor_column: the header and restore resistor do not fit the column width")
    for index, column_x in enumerate(header.columns):
        if index % 2 == 0:
            wire(top, METAL1, [(low[0] + column_x, low[1]), (low[0] + column_x, bar)], M1_WIDTH)
    gate_bar = low[1] - 0.18 - POLY_PAD / 2
    rect(top, GATPOLY, low[0] - 0.6, gate_bar - POLY_PAD / 2, low[0] + header.gates[-1][1], gate_bar + POLY_PAD / 2)
    poly_contact(top, low[0] - 0.45, gate_bar)
    via1(top, low[0] - 0.45, gate_bar)
    well_bottom = low[1] - NWELL_ENCLOSURE
    hdr_n = (low[0] - 0.45, gate_bar)

    # place the hold header in the same row, right of the centre line
    hold_at = place(top, hold, (HOLD_X - hold.x0, header_top - hold.y1))
    hold_low, hold_high = hold_at(hold.x0, hold.y0), hold_at(hold.x1, hold.y1)
    if hold_high[0] + 0.45 + PAD / 2 + M2_SPACE + M2_WIDTH > plan.edge - 0.15:
        raise SystemExit("sensor_column: the hold header does not fit the column width")
    # Start the source risers at the diffusion edge, clear of the VDD_S bar below.
    for index, column_x in enumerate(hold.columns):
        if index % 2 == 0:
            wire(top, METAL1, [(hold_low[0] + column_x, hold_low[1] + M1_WIDTH / 2),
                               (hold_low[0] + column_x, bar)], M1_WIDTH)
    rect(top, GATPOLY, hold_low[0] + hold.gates[0][0], gate_bar - POLY_PAD / 2, hold_high[0] + 0.6,
         gate_bar + POLY_PAD / 2)
    poly_contact(top, hold_high[0] + 0.45, gate_bar)
    via1(top, hold_high[0] + 0.45, gate_bar)
    hold_n = (hold_high[0] + 0.45, gate_bar)
    rect(top, NWELL, -plan.edge, well_bottom, plan.edge, cap_top + NWELL_ENCLOSURE)
    rect(top, NWELL, -plan.nwell, cap_top, plan.nwell, bottom)

    # place the restore resistor below the well
    resistor_y = well_bottom - 1.2
    head = resistor.columns[0]
    res_at = place(top, resistor, (resistor_x, resistor_y + head), rotation=3)
    left, right = res_at(head, pins[0]), res_at(head, pins[-1])
    wire(top, METAL1, [(drain_x, low[1]), (drain_x, left[1])], M1_WIDTH)
    wire(top, METAL1, [right, (0, right[1])], PAD)
    via1(top, 0, right[1])

    # place the discharge device between the VDD_S and VSS lines
    dis_top = well_bottom - 0.5
    dis_at = place(top, discharge, (1.0 - discharge.x0, dis_top - discharge.y1))
    low, high = dis_at(discharge.x0, discharge.y0), dis_at(discharge.x1, discharge.y1)
    if high[0] + M1_SPACE + PAD > -plan.vss:
        raise SystemExit("sensor_column: the discharge device reaches the VSS line")
    drain_bar = high[1] + 0.4
    source_bar = low[1] - 0.45
    for index, column_x in enumerate(discharge.columns):
        end = source_bar if index % 2 == 0 else drain_bar
        wire(top, METAL1, [(low[0] + column_x, low[1] if index % 2 == 0 else high[1]), (low[0] + column_x, end)],
             M1_WIDTH)
    wire(top, METAL1, [(0, drain_bar), (low[0] + discharge.columns[1], drain_bar)], PAD)
    via1(top, 0, drain_bar)

    # bring the hold header's drains down to the discharge drain bar, which is VDD_S
    hold_drains = [hold_low[0] + x for index, x in enumerate(hold.columns) if index % 2 == 1]
    for column_x in hold_drains:
        wire(top, METAL1, [(column_x, hold_low[1]), (column_x, drain_bar)], M1_WIDTH)
    wire(top, METAL1, [(low[0] + discharge.columns[1], drain_bar), (hold_drains[-1], drain_bar)], PAD)
    wire(top, METAL1, [(low[0] + discharge.columns[0], source_bar), (-plan.vss, source_bar)], PAD)
    via1(top, -plan.vss, source_bar)
    gate_bar = low[1] - 0.18 - POLY_PAD / 2
    rect(top, GATPOLY, low[0] - 0.55, gate_bar - POLY_PAD / 2, low[0] + discharge.gates[-1][1],
         gate_bar + POLY_PAD / 2)
    poly_contact(top, low[0] - 0.4, gate_bar)
    via1(top, low[0] - 0.4, gate_bar)
    dis = (low[0] - 0.4, gate_bar)

    # tap the substrate on both VSS lines
    tap_y = source_bar - 0.6
    for side in (-1, 1):
        tap(top, -side * plan.vss, tap_y, "p")
        via1(top, -side * plan.vss, tap_y)
    return {"hdr_n": hdr_n, "hold_n": hold_n, "dis": dis, "vdd_s": (0, right[1]), "vss": (-plan.vss, tap_y)}


def column(library, devices, plan):
    top = library.new_cell("sensor_column")
    cell = sensor_row(library, devices, plan)
    pitch = 2 * plan.half
    for row in range(ROWS):
        top.add(gdstk.Reference(cell, (0, row * pitch)))
    bottom, height = -plan.half, ROWS * pitch
    top_y = bottom + height

    # draw one n-well strip for the loads
    rect(top, NWELL, -plan.nwell, bottom - TAP_SIZE / 2 - TAP_NWELL, plan.nwell, top_y + TAP_SIZE / 2 + TAP_NWELL)

    # join the VDD rails to the edge lines
    for row in range(ROWS + 1):
        for side in (-1, 1):
            via1(top, side * (plan.edge - 0.15), bottom + row * pitch, m2=False)

    # run the wordlines on Metal3
    for row in range(ROWS):
        y = row * pitch
        rect(top, METAL3, -plan.edge, y - 0.15, plan.edge, y + 0.15)
        label(top, METAL3, f"wl{row}", -plan.edge + 0.2, y, 0.3, 0.3)

    # draw the devices below row 0
    ends = foot(top, devices, plan, bottom)
    lowest = min(y for _, y in ends.values()) - 0.8

    # run the column lines on Metal2, joining both reset and VSS lines on Metal3
    for x, end in ((plan.bitline, bottom - 1.0), (-plan.bitline, bottom - 1.0), (0, ends["vdd_s"][1]),
                   (plan.rst, bottom - 1.5), (-plan.rst, bottom - 1.5),
                   (plan.vss, ends["vss"][1]), (-plan.vss, ends["vss"][1]),
                   (plan.edge - 0.15, lowest), (-plan.edge + 0.15, lowest)):
        rect(top, METAL2, x - M2_WIDTH / 2, end, x + M2_WIDTH / 2, top_y + 0.5)
    for y, x in ((bottom - 1.3, plan.rst), (bottom - 0.7, plan.vss)):
        rect(top, METAL3, x - 0.15, y - 0.15, -x + 0.15, y + 0.15)
        via2(top, x, y)
        via2(top, -x, y)

    # label the ports
    label(top, METAL2, "blb", plan.bitline, bottom - 0.85, M2_WIDTH, 0.3)
    label(top, METAL2, "bl", -plan.bitline, bottom - 0.85, M2_WIDTH, 0.3)
    label(top, METAL2, "rst", plan.rst, bottom - 0.85, M2_WIDTH, 0.3)
    label(top, METAL2, "vdd_s", 0, bottom - 0.85, M2_WIDTH, 0.3)
    label(top, METAL2, "vss", plan.vss, bottom - 0.85, M2_WIDTH, 0.3)
    label(top, METAL2, "vdd", plan.edge - 0.15, bottom - 0.85, M2_WIDTH, 0.3)
    for name in ("hdr_n", "hold_n", "dis"):
        x, y = ends[name]
        rect(top, METAL2, x - M2_WIDTH / 2, lowest, x + M2_WIDTH / 2, y)
        label(top, METAL2, name, x, lowest + 0.2, M2_WIDTH, 0.3)
    return top


def main():
    sizes = schematic_sizes()
    print("sensor_column: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:6s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    devices = make_devices(sizes)
    plan = Plan(devices)
    library = gdstk.Library("sensor_column", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    column(library, devices, plan)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"sensor_column: wrote {OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
