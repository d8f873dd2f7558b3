"""Sensor column layout."""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, ACTIV_SPACE, M1_SPACE,  # noqa: E402
                         M1_WIDTH, M2_SPACE, M2_WIDTH, NWELL_ENCLOSURE, NWELL_TO_NACTIV, PAD, POLY_PAD,
                         PSD_ENCLOSURE, PSD_TO_TAP, TAP_NWELL, TAP_SIZE, label, layer_boxes, make_devices, place,
                         poly_contact, rect, snap, tap, via1, via2, wire)
from layout import draw  # noqa: E402

SCHEMATIC = ROOT / "spice" / "sensor_column.spice"
BUILD = draw.BUILD
OUT = BUILD / "sensor_column.gds"
ROWS = 16

CELL_DEVICES = ("xp1", "xp2", "xn1", "xn2", "xa1", "xa2", "xr1", "xr2")
COLUMN_DEVICES = ("xhdr", "xres", "xcap0", "xcap1", "xdis", "xhold")

# Sensor cell plan, about the cell's centre
DRAIN_Y = 0.55    # drain rows at -DRAIN_Y (q) and +DRAIN_Y (qb)
RISER_X = 0.55    # each node rises to the other row's gate at -RISER_X (q) and +RISER_X (qb)
# Both loads sit on the centre line, every channel edge at least LOAD_WELL from the n-well
# edge, because the kit's models have no well-proximity term to show a shift from a near edge.
LOAD_WELL = 1.0
GATE_OVERHANG, POLY_SPACE = 0.18, 0.18

# Foot plan
CAP_GAP = 0.24        # each VDD_S capacitor from the centre line
RESISTOR_GAP = 0.6    # restore resistor's VDD_S end from the centre line
HEADER_GATE = 1.0     # header gate contact beyond the header
HOLD_X = 1.9          # hold header's left end, its gate bar clear of the discharge gates


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    return draw.schematic_sizes(path, {"sensor_cell": CELL_DEVICES, "sensor_column": COLUMN_DEVICES})


def resistor_pins(resistor):
    """Centres of the resistor's two Metal1 heads along its length."""
    return sorted({round((b[1] + b[3]) / 2, 3) for b in layer_boxes(resistor.cell, METAL1)})


# Sensor cell

class Plan:
    """Coordinates shared by both halves of every cell and by the column lines."""

    def __init__(self, devices):
        p1, p2, n1, n2, a1, r1 = (devices[k] for k in ("xp1", "xp2", "xn1", "xn2", "xa1", "xr1"))
        widest_load = max(d.y1 - d.y0 for d in (p1, p2))
        self.nwell = snap(widest_load / 2 + LOAD_WELL)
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
    load_at = place(cell, load, (-(load.y0 + load.y1) / 2, -DRAIN_Y + load.columns[0]), rotation=3)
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
    rect(cell, METAL1, reset_drain_x - M1_WIDTH / 2, -DRAIN_Y - M1_WIDTH / 2, 0, -DRAIN_Y + M1_WIDTH / 2)
    wire(cell, METAL1, [(-RISER_X, -DRAIN_Y), (-RISER_X, -gate_y)], M1_WIDTH)
    access_drain_x = plan.access + access.columns[-1]
    wire(cell, METAL1, [(-RISER_X, DRAIN_Y), (access_drain_x, DRAIN_Y)], M1_WIDTH)

    # tie the sources to VDD_S and VSS
    rect(cell, METAL1, -(load.y1 - load.y0) / 2, load_source_y - M1_WIDTH / 2, (load.y1 - load.y0) / 2,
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
    devices = make_devices(sizes, "sensor_column")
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
