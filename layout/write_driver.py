"""Write driver layout"""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (GATPOLY, METAL1, METAL2, METAL3, NWELL, M1_WIDTH, M2_WIDTH, PAD,  # noqa: E402
                         TAP_NWELL, TAP_SIZE, label, make_devices, place, poly_contact, rect, snap, tap, via1, via2,
                         wire)
from layout import draw  # noqa: E402

SCHEMATIC = ROOT / "spice" / "write_driver.spice"
OUT = draw.BUILD / "write_driver.gds"

# Devices of each half, by column from the centre line outwards. The blb half is drawn
# like the bl half and placed as its mirror image; only its inverter (data in place of
# WDEN) and the input wiring in the middle differ.
HALVES = {
    "bl": {"inverter": ("xwden_n", "xwden_p"), "first": ("xgate_bl_n1", "xgate_bl_p1"),
           "second": ("xgate_bl_n2", "xgate_bl_p2"), "pull": ("xpull_bl", None)},
    "blb": {"inverter": ("xdata_n", "xdata_p"), "first": ("xgate_blb_n1", "xgate_blb_p1"),
            "second": ("xgate_blb_n2", "xgate_blb_p2"), "pull": ("xpull_blb", None)},
}
COLUMNS = ("inverter", "first", "second", "pull")
DEVICES = tuple(name for half in HALVES.values() for pair in half.values() for name in pair if name)

# Column plan (um), shared with the precharge so that the two blocks stack
CENTRE = 0.8          # inverter gates from the centre line
PITCH = 1.02          # gate to gate, diffusions 0.21 apart
COLUMN = 0.255        # gate centre to either contact column of a one-finger 0.13 um device
EDGE_MARGIN = 0.335   # outermost diffusion to the block edge
BOTTOM = -0.5         # block edge below the VSS rail
RAIL = 0.4

# Rows (um) above the VSS rail
NMOS_Y = 0.75         # NMOS diffusions start here, clear of the substrate taps
TRACK = 0.5           # input track pitch in the gap between the rows
GAP_POLY = 0.35       # pull-down diffusion to its gate contact


def gate_x(index):
    return snap(-(CENTRE + index * PITCH))


def bitline_x():
    """Bitline of the bl half: over the outer column of the pull-down."""
    return snap(gate_x(COLUMNS.index("pull")) - COLUMN)


def half_width(devices=None):
    length = 0.81 if devices is None else max(device.length for device in devices.values())
    return snap(-gate_x(COLUMNS.index("pull")) + length / 2 + EDGE_MARGIN)


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    sizes = draw.schematic_sizes(path, {"write_driver": DEVICES})
    for name, (_, _, _, fingers) in sizes.items():
        if fingers != 1:
            raise SystemExit(f"write_driver: {name} has {fingers} fingers, the plan draws one")
    return sizes


class Plan:
    """Heights of the rows and tracks, from the tallest devices."""

    def __init__(self, devices):
        nmos = [devices[n] for half in HALVES.values() for n, _ in half.values()]
        pmos = [devices[p] for half in HALVES.values() for _, p in half.values() if p]
        self.nmos_top = NMOS_Y + max(d.y1 - d.y0 for d in nmos)
        self.gate_track = snap(self.nmos_top + GAP_POLY + PAD / 2)
        self.data_track = snap(self.gate_track + TRACK)
        self.data_b_track = snap(self.data_track + TRACK)
        self.pmos_y = snap(self.data_b_track + 0.6)
        self.pmos_top = self.pmos_y + max(d.y1 - d.y0 for d in pmos)
        self.vdd = snap(self.pmos_top + 0.6)
        self.top = snap(self.vdd + TAP_SIZE / 2 + TAP_NWELL + 0.05)
        self.edge = half_width(devices)
        self.bitline = bitline_x()
        self.output = snap(gate_x(0) + COLUMN)


def put(cell, device, x, y):
    """Place a device with its gate at x and its diffusion from y up; return gate, inner and outer column x."""
    gate = (device.gates[0][0] + device.gates[0][1]) / 2
    place(cell, device, (snap(x - gate), snap(y - device.y0)))
    left, right = (snap(x + column - gate) for column in device.columns)
    return left, right


def column_via_y(y0, y1, end):
    """Via on a diffusion column, at its end nearest the gap, or its middle if short."""
    if y1 - y0 < PAD:
        return snap((y0 + y1) / 2)
    return snap(y1 - PAD / 2) if end == "top" else snap(y0 + PAD / 2)


def draw_half(cell, devices, names, plan):
    """Inverter, NOR2 and pull-down of one bitline, drawn on the left of the centre line."""
    x = {column: gate_x(index) for index, column in enumerate(COLUMNS)}
    n = {column: devices[names[column][0]] for column in COLUMNS}
    p = {column: devices[names[column][1]] for column in COLUMNS if names[column][1]}
    height = {column: n[column].y1 - n[column].y0 for column in COLUMNS}
    p_height = {column: p[column].y1 - p[column].y0 for column in p}

    # place the NMOS row; on the left the outer column comes first
    outer, inner = {}, {}
    for column in COLUMNS:
        outer[column], inner[column] = put(cell, n[column], x[column], NMOS_Y)
    for column in p:
        put(cell, p[column], x[column], plan.pmos_y)

    # run the gates of each inverter and NOR input through the gap
    for column in p:
        length = n[column].gates[0][1] - n[column].gates[0][0]
        rect(cell, GATPOLY, x[column] - length / 2, NMOS_Y + height[column], x[column] + length / 2, plan.pmos_y)

    # tie the sources to the rails
    for column, side in (("inverter", outer), ("first", inner), ("second", outer), ("pull", inner)):
        rect(cell, METAL1, side[column] - M1_WIDTH / 2, RAIL / 2, side[column] + M1_WIDTH / 2, NMOS_Y + 0.05)
    for column, side in (("inverter", outer), ("first", inner)):
        rect(cell, METAL1, side[column] - M1_WIDTH / 2, plan.pmos_y + p_height[column] - 0.05,
             side[column] + M1_WIDTH / 2, plan.vdd - RAIL / 2)

    # bring the inverter output up from the NMOS to the PMOS drain
    bottom_via = column_via_y(NMOS_Y, NMOS_Y + height["inverter"], "top")
    top_via = column_via_y(plan.pmos_y, plan.pmos_y + p_height["inverter"], "bottom")
    via1(cell, inner["inverter"], bottom_via)
    via1(cell, inner["inverter"], top_via)
    wire(cell, METAL2, [(inner["inverter"], bottom_via), (inner["inverter"], top_via)], M2_WIDTH)

    # join the PMOS stack and the NOR pull-downs between the two input columns
    stack_y = snap(plan.pmos_y + min(p_height["first"], p_height["second"]) / 2)
    rect(cell, METAL1, inner["second"] - M1_WIDTH / 2, stack_y - M1_WIDTH / 2, outer["first"] + M1_WIDTH / 2,
         stack_y + M1_WIDTH / 2)
    nor_y = snap(NMOS_Y + min(height["first"], height["second"]) / 2)
    rect(cell, METAL1, inner["second"] - M1_WIDTH / 2, nor_y - PAD / 2, outer["first"] + M1_WIDTH / 2,
         nor_y + PAD / 2)
    middle = snap((inner["second"] + outer["first"]) / 2)
    via1(cell, middle, nor_y)

    # take the NOR output to the PMOS drain and to the pull-down gate
    nor_top = column_via_y(plan.pmos_y, plan.pmos_y + p_height["second"], "bottom")
    via1(cell, outer["second"], nor_top)
    via1(cell, outer["second"], plan.gate_track)
    wire(cell, METAL2, [(middle, nor_y), (middle, plan.gate_track), (outer["second"], plan.gate_track),
                        (outer["second"], nor_top)], M2_WIDTH)
    length = n["pull"].gates[0][1] - n["pull"].gates[0][0]
    rect(cell, GATPOLY, x["pull"] - length / 2, NMOS_Y + height["pull"], x["pull"] + length / 2, plan.gate_track)
    poly_contact(cell, x["pull"], plan.gate_track)
    wire(cell, METAL1, [(x["pull"], plan.gate_track), (outer["second"], plan.gate_track)], PAD)

    # drop the pull-down drain onto the bitline
    via1(cell, outer["pull"], snap(NMOS_Y + height["pull"] / 2))

    # contact the first NOR input, which is WDEN_B on both halves
    poly_contact(cell, x["first"], plan.gate_track)

    # tap the substrate and the well under the rails
    for column in COLUMNS:
        tap(cell, x[column], 0, "p")
        tap(cell, x[column], plan.vdd, "n")

    if (outer["pull"], inner["inverter"]) != (plan.bitline, plan.output):
        raise SystemExit("write_driver: the pull-down or the inverter is off the bitline or output track")


def write_driver(library, devices, plan):
    halves = {}
    for side, names in HALVES.items():
        halves[side] = library.new_cell(f"write_driver_{side}")
        draw_half(halves[side], devices, names, plan)
    top = library.new_cell("write_driver")
    top.add(gdstk.Reference(halves["bl"], (0, 0)))
    top.add(gdstk.Reference(halves["blb"], (0, 0), rotation=3.141592653589793, x_reflection=True))
    edge, first, second, inverter, output = plan.edge, gate_x(1), gate_x(2), gate_x(0), plan.output

    # draw the rails, the well and the bitlines across the block
    rect(top, METAL1, -edge, -RAIL / 2, edge, RAIL / 2)
    rect(top, METAL1, -edge, plan.vdd - RAIL / 2, edge, plan.vdd + RAIL / 2)
    rect(top, NWELL, -edge, plan.pmos_y - 0.35, edge, plan.top)
    for x in (plan.bitline, -plan.bitline):
        rect(top, METAL2, x - M2_WIDTH / 2, BOTTOM, x + M2_WIDTH / 2, plan.top)

    # share WDEN_B from the bl inverter with both first inputs
    wire(top, METAL1, [(first, plan.gate_track), (-first, plan.gate_track)], PAD)
    via1(top, output, plan.gate_track, m2=False)

    # bring DATA up the centre line to the bl second input and the blb inverter
    rect(top, METAL2, -M2_WIDTH / 2, BOTTOM, M2_WIDTH / 2, plan.data_track)
    via1(top, 0, plan.data_track)
    poly_contact(top, second, plan.data_track)
    poly_contact(top, -inverter, plan.data_track)
    wire(top, METAL1, [(second, plan.data_track), (-inverter, plan.data_track)], PAD)

    # take DATA_B from the blb inverter to the blb second input
    via1(top, -output, plan.data_b_track, m2=False)
    poly_contact(top, -second, plan.data_b_track)
    wire(top, METAL1, [(-output, plan.data_b_track), (-second, plan.data_b_track)], PAD)

    # run WDEN across on Metal3 and drop it to the bl inverter
    wden_drop = snap(inverter - PITCH / 2)
    rect(top, METAL3, -edge, plan.data_b_track - M2_WIDTH / 2, edge, plan.data_b_track + M2_WIDTH / 2)
    poly_contact(top, inverter, plan.data_b_track)
    wire(top, METAL1, [(inverter, plan.data_b_track), (wden_drop, plan.data_b_track)], PAD)
    via1(top, wden_drop, plan.data_b_track)
    via2(top, wden_drop, plan.data_b_track)

    # label the ports
    label(top, METAL2, "bl", plan.bitline, BOTTOM + 0.25, M2_WIDTH, 0.3)
    label(top, METAL2, "blb", -plan.bitline, BOTTOM + 0.25, M2_WIDTH, 0.3)
    label(top, METAL2, "data", 0, BOTTOM + 0.25, M2_WIDTH, 0.3)
    label(top, METAL3, "wden", -edge + 0.25, plan.data_b_track, 0.3, M2_WIDTH)
    label(top, METAL1, "vss", -edge + 0.25, 0, 0.3, RAIL)
    label(top, METAL1, "vdd", -edge + 0.25, plan.vdd, 0.3, RAIL)
    return top


def main():
    sizes = schematic_sizes()
    print("write_driver: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:13s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    devices = make_devices(sizes, "write_driver")
    plan = Plan(devices)
    library = gdstk.Library("write_driver", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    write_driver(library, devices, plan)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"write_driver: {2 * plan.edge:.3f} x {plan.top - BOTTOM:.3f} um, bl at x = {plan.bitline:.3f}, "
          f"blb at x = {-plan.bitline:.3f} about the centre line", flush=True)
    print(f"write_driver: wrote {OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
