"""Write driver layout"""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, CONT_SIZE,  # noqa: E402
                         M1_WIDTH, M2_WIDTH, PAD, POLY_PAD, VIA_SIZE, box, label, make_devices, place, rect, snap,
                         tap)
from layout import bitcell, draw  # noqa: E402

SCHEMATIC = ROOT / "spice" / "write_driver.spice"
OUT = draw.BUILD / "write_driver.gds"

# Rows of each half from the bottom up. The bl half is drawn on the left of the centre line
# and the blb half is its mirror image; the data inverter sits in the bl half and the WDEN
# inverter in the blb half, so only their gate and output wiring differs.
ROWS = ("pull", "first_n", "second_n", "second_p", "first_p", "inverter_p", "inverter_n")
HALVES = {
    "bl": {"pull": "xpull_bl", "first_n": "xgate_bl_n1", "second_n": "xgate_bl_n2", "second_p": "xgate_bl_p2",
           "first_p": "xgate_bl_p1", "inverter_p": "xdata_p", "inverter_n": "xdata_n"},
    "blb": {"pull": "xpull_blb", "first_n": "xgate_blb_n1", "second_n": "xgate_blb_n2", "second_p": "xgate_blb_p2",
            "first_p": "xgate_blb_p1", "inverter_p": "xwden_p", "inverter_n": "xwden_n"},
}
DEVICES = tuple(name for half in HALVES.values() for name in half.values())

# Columns (um) from the centre line
GATE_X = 0.64       # every gate but the pull-down's, kit n-wells inside the block
PAD_X = 0.45        # gate contacts on the inner side
TRACK_X = 0.385     # inner Metal2 tracks, 0.21 clear of the bitlines
TRACK = 0.2

# Data and its complement toggle while a read's bitlines float, so they run up the centre line on
# Metal4 and Metal3, where they load both bitlines alike, and reach the inner tracks only in short stubs.
VIA3, METAL4 = (49, 0), (50, 0)
SHIELD_X = 0.45     # Metal3 VSS lines either side of the centre, which join the two VSS rails

# Rows (um)
RAIL = 0.4
RAIL_INSET = 0.2    # rails clear of the block edges, so that stacked blocks need no common rule
WELL_GAP = 1.0      # NMOS to PMOS diffusion across each well edge
STRAP = 0.13        # poly bars
METAL3_LINE = 0.3
DROP = 0.42         # centre drops to either side of a contact row
DATA_ENTRY = 1.2    # DATA from Metal2 to Metal4, above the lower VSS rail


def data_column():
    """Half width and bl x of the data cell, from its own layout script."""
    plan = bitcell.Plan(make_devices(bitcell.schematic_sizes(), "bitcell"))
    return plan.edge, plan.bitline


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    sizes = draw.schematic_sizes(path, {"write_driver": DEVICES})
    for name, (_, _, _, fingers) in sizes.items():
        if fingers != 1:
            raise SystemExit(f"write_driver: {name} has {fingers} fingers, the plan draws one")
    for row in ROWS:
        left, right = HALVES["bl"][row], HALVES["blb"][row]
        if sizes[left] != sizes[right]:
            raise SystemExit(f"write_driver: {left} and {right} differ, and the halves are mirror images")
    return sizes


# Small shapes

def via1(cell, x, y, metal2_height=0.3):
    box(cell, VIA1, x, y, VIA_SIZE)
    box(cell, METAL1, x, y, VIA_SIZE + 0.02, VIA_SIZE + 0.1)
    box(cell, METAL2, x, y, TRACK, metal2_height)


def via2(cell, x, y, metal2_height=0.3):
    box(cell, VIA2, x, y, VIA_SIZE)
    box(cell, METAL2, x, y, TRACK, metal2_height)
    box(cell, METAL3, x, y, TRACK, 0.3)


def via3(cell, x, y):
    box(cell, VIA3, x, y, VIA_SIZE)
    box(cell, METAL3, x, y, TRACK, 0.72)
    box(cell, METAL4, x, y, TRACK, 0.72)


def drop(cell, y, contact_y, side, metal4=True):
    """From the centre line down to Metal2 at y, then along to an inner track and on to its contact at contact_y."""
    if metal4:
        via3(cell, 0, y)
    via2(cell, 0, y)
    x = side * TRACK_X
    rect(cell, METAL2, 0, y - 0.15, x, y + 0.15)
    rect(cell, METAL2, x - TRACK / 2, min(y, contact_y) - 0.15, x + TRACK / 2, max(y, contact_y) + 0.15)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x, y, POLY_PAD)
    box(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x, y, PAD)


def spine_contact(cell, y):
    """Poly pad and contact on the centre Metal1 line, which passes through."""
    box(cell, GATPOLY, 0, y, POLY_PAD)
    box(cell, CONT, 0, y, CONT_SIZE)


def gate_centre(device):
    return (device.gates[0][0] + device.gates[0][1]) / 2


def put(cell, device, x, y):
    """Place a device with its gate at x and its diffusion from y up; return its left and right column x."""
    gate = gate_centre(device)
    place(cell, device, (snap(x - gate), snap(y - device.y0)))
    left, right = (snap(x + column - gate) for column in device.columns)
    return left, right


def gate_of(device):
    return device.gates[0][1] - device.gates[0][0]


def link(cell, x, y0, y1):
    """Metal1 along a diffusion column from one row to the next."""
    rect(cell, METAL1, x - M1_WIDTH / 2, y0, x + M1_WIDTH / 2, y1)


class Plan:
    """Heights of the rows and their gaps, from the devices of the bl half."""

    def __init__(self, devices, edge, bitline):
        self.edge, self.bitline = edge, bitline
        height = {row: devices[HALVES["bl"][row]].y1 - devices[HALVES["bl"][row]].y0 for row in ROWS}
        y = {}

        # VSS rail, pull-down clear of the substrate taps' implant
        self.rail_vss = RAIL_INSET + RAIL / 2
        y["pull"] = snap(RAIL_INSET + RAIL + 0.5)

        # pull-down gate contact, then the NOR2 NMOS with a poly bar above the first
        self.pull_contact = snap(y["pull"] + height["pull"] + 0.335)
        y["first_n"] = snap(self.pull_contact + 0.51)
        self.first_n_bar = snap(y["first_n"] + height["first_n"] + 0.2)
        y["second_n"] = snap(self.first_n_bar + 0.45)

        # across the lower well edge, the second input's contact in the gap
        self.second_contact = snap(y["second_n"] + height["second_n"] + WELL_GAP / 2)
        self.well_bottom = self.second_contact
        y["second_p"] = snap(y["second_n"] + height["second_n"] + WELL_GAP)
        self.first_p_bar = snap(y["second_p"] + height["second_p"] + 0.425)
        y["first_p"] = snap(self.first_p_bar + 0.2)

        # VDD rail, then the inverters across the upper well edge with their inputs contacted above
        self.rail_vdd = snap(y["first_p"] + height["first_p"] + 0.35 + RAIL / 2)
        self.hop_top = snap(self.rail_vdd + RAIL / 2 + 0.335)
        y["inverter_p"] = snap(self.rail_vdd + RAIL / 2 + 0.45)
        self.output_y = snap(y["inverter_p"] + height["inverter_p"] + WELL_GAP / 2)
        self.well_top = self.output_y
        y["inverter_n"] = snap(y["inverter_p"] + height["inverter_p"] + WELL_GAP)
        self.inverter_contact = snap(y["inverter_n"] + height["inverter_n"] + 0.335)

        # upper VSS rail, then the WDEN line
        self.rail_vss_top = snap(self.inverter_contact + 0.335 + RAIL / 2)
        self.wden = snap(self.rail_vss_top + 0.51)
        self.top = snap(self.wden + METAL3_LINE / 2 + 0.11)

        self.y = y
        self.tops = {row: snap(y[row] + height[row]) for row in ROWS}
        self.hop_bottom = snap(self.tops["first_p"] - 0.1)
        self.wden_b_y = snap(self.output_y + 0.25)
        self.data_b_y = snap(self.output_y - 0.25)
        self.shield_foot = snap((self.tops["pull"] + self.y["first_n"]) / 2 - 0.15)


# Half

def draw_half(cell, devices, names, plan):
    """Pull-down, NOR2 and inverter of one bitline, on the left of the centre line."""
    device = {row: devices[names[row]] for row in ROWS}
    y, tops = plan.y, plan.tops
    outer, inner, gate = {}, {}, {}

    # place the rows on one gate line, and the pull-down with its source column under the NMOS above
    for row in ROWS[1:]:
        gate[row] = -GATE_X
        outer[row], inner[row] = put(cell, device[row], gate[row], y[row])
    pull = device["pull"]
    gate["pull"] = snap(inner["first_n"] - (pull.columns[1] - gate_centre(pull)))
    outer["pull"], inner["pull"] = put(cell, pull, gate["pull"], y["pull"])

    # run the supplies and the shared drains along the columns
    link(cell, inner["pull"], plan.rail_vss, y["pull"] + 0.05)
    link(cell, inner["pull"], tops["pull"] - 0.05, y["first_n"] + 0.05)
    link(cell, inner["first_n"], tops["first_n"] - 0.05, y["second_n"] + 0.05)
    link(cell, outer["first_n"], plan.pull_contact, y["first_n"] + 0.05)
    link(cell, outer["first_n"], tops["first_n"] - 0.05, y["second_n"] + 0.05)
    link(cell, outer["second_n"], tops["second_n"] - 0.05, y["second_p"] + 0.05)
    link(cell, inner["second_p"], tops["second_p"] - 0.05, y["first_p"] + 0.05)
    link(cell, outer["first_p"], tops["first_p"] - 0.05, plan.rail_vdd)
    link(cell, outer["inverter_p"], plan.rail_vdd, y["inverter_p"] + 0.05)
    link(cell, inner["inverter_p"], tops["inverter_p"] - 0.05, y["inverter_n"] + 0.05)
    link(cell, outer["inverter_n"], tops["inverter_n"] - 0.05, plan.rail_vss_top)

    # drop the pull-down drain onto the bitline
    middle = snap(y["pull"] + (tops["pull"] - y["pull"]) / 2)
    rect(cell, METAL1, outer["pull"] - M1_WIDTH / 2, middle - M1_WIDTH / 2, plan.bitline, middle + M1_WIDTH / 2)
    via1(cell, plan.bitline, middle)

    # take the pull-down gate up and out to the NOR output column
    length = gate_of(pull)
    rect(cell, GATPOLY, gate["pull"] - length / 2, tops["pull"], gate["pull"] + length / 2, plan.pull_contact)
    rect(cell, GATPOLY, outer["first_n"], plan.pull_contact - POLY_PAD / 2, gate["pull"] + length / 2,
         plan.pull_contact + POLY_PAD / 2)
    poly_contact(cell, outer["first_n"], plan.pull_contact)

    # bar the first inputs to the centre line
    bars = (("first_n", plan.first_n_bar, tops["first_n"]), ("first_p", plan.first_p_bar, y["first_p"]))
    for row, bar, start in bars:
        length = gate_of(device[row])
        rect(cell, GATPOLY, gate[row] - length / 2, min(start, bar - STRAP / 2), gate[row] + length / 2,
             max(start, bar + STRAP / 2))
        rect(cell, GATPOLY, gate[row] - length / 2, bar - STRAP / 2, 0, bar + STRAP / 2)

    # join the second inputs straight across the well edge and contact them on the inner side
    for lower, upper in (("second_n", "second_p"), ("inverter_p", "inverter_n")):
        length = gate_of(device[lower])
        rect(cell, GATPOLY, gate[lower] - length / 2, tops[lower], gate[lower] + length / 2, y[upper])
    rect(cell, GATPOLY, -PAD_X, plan.second_contact - STRAP / 2, gate["second_n"], plan.second_contact + STRAP / 2)
    poly_contact(cell, -PAD_X, plan.second_contact)
    via1(cell, -TRACK_X, plan.second_contact)

    # take the inverter input up from its NMOS to a contact on the inner side
    length = gate_of(device["inverter_n"])
    rect(cell, GATPOLY, -GATE_X - length / 2, tops["inverter_n"], -GATE_X + length / 2,
         plan.inverter_contact + STRAP / 2)
    rect(cell, GATPOLY, -GATE_X - length / 2, plan.inverter_contact - STRAP / 2, -PAD_X,
         plan.inverter_contact + STRAP / 2)
    poly_contact(cell, -PAD_X, plan.inverter_contact)
    via1(cell, -TRACK_X, plan.inverter_contact)

    # tie a Metal3 VSS line beside the centre to the source column between the pull-down and the NMOS above
    via1(cell, -TRACK_X, plan.shield_foot, 0.72)
    via2(cell, -TRACK_X, plan.shield_foot, 0.72)
    rect(cell, METAL3, -SHIELD_X - TRACK / 2, plan.shield_foot - 0.15, -TRACK_X + TRACK / 2, plan.shield_foot + 0.15)
    rect(cell, METAL3, -SHIELD_X - TRACK / 2, plan.shield_foot - 0.15, -SHIELD_X + TRACK / 2,
         plan.rail_vss_top + 0.15)
    return outer, inner


def write_driver(library, devices, plan):
    top = library.new_cell("write_driver")
    halves = {}
    for side, names in HALVES.items():
        halves[side] = library.new_cell(f"write_driver_{side}")
        outer, inner = draw_half(halves[side], devices, names, plan)
    top.add(gdstk.Reference(halves["bl"], (0, 0)))
    top.add(gdstk.Reference(halves["blb"], (0, 0), rotation=3.141592653589793, x_reflection=True))
    edge, wden_b_column = plan.edge, -inner["inverter_p"]

    # draw the rails, their taps, the well and its implant
    for rail in (plan.rail_vss, plan.rail_vdd, plan.rail_vss_top):
        rect(top, METAL1, -edge, rail - RAIL / 2, edge, rail + RAIL / 2)
    for x in (-GATE_X, GATE_X):
        tap(top, x, plan.rail_vss, "p")
        tap(top, x, plan.rail_vdd, "n")
    rect(top, NWELL, -edge, plan.well_bottom, edge, plan.well_top)
    implant = 0.3
    rect(top, PSD, -edge, plan.y["second_p"] - implant, edge, plan.tops["first_p"] + implant)
    rect(top, PSD, -edge, plan.y["inverter_p"] - implant, edge, plan.tops["inverter_p"] + implant)

    # run the bitlines straight through
    for x in (plan.bitline, -plan.bitline):
        rect(top, METAL2, x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, plan.top)

    # join WDEN_B on the centre line: bars of the first inputs, a poly hop under the VDD rail,
    # and the WDEN inverter's output
    spine_contact(top, plan.first_n_bar)
    spine_contact(top, plan.first_p_bar)
    rect(top, METAL1, -M1_WIDTH / 2, plan.first_n_bar - CONT_SIZE / 2 - 0.05, M1_WIDTH / 2,
         plan.hop_bottom + CONT_SIZE / 2 + 0.05)
    spine_contact(top, plan.hop_bottom)
    spine_contact(top, plan.hop_top)
    rect(top, GATPOLY, -M1_WIDTH / 2, plan.hop_bottom, M1_WIDTH / 2, plan.hop_top)
    rect(top, METAL1, -M1_WIDTH / 2, plan.hop_top - CONT_SIZE / 2 - 0.05, M1_WIDTH / 2,
         plan.wden_b_y + M1_WIDTH / 2)
    rect(top, METAL1, 0, plan.wden_b_y - M1_WIDTH / 2, wden_b_column, plan.wden_b_y + M1_WIDTH / 2)

    # bring DATA in on Metal2 and up the centre on Metal4 to the bl second input and the data inverter
    rect(top, METAL2, -TRACK / 2, 0, TRACK / 2, DATA_ENTRY + 0.15)
    via2(top, 0, DATA_ENTRY)
    via3(top, 0, DATA_ENTRY)
    top_drop = plan.inverter_contact - DROP
    rect(top, METAL4, -TRACK / 2, DATA_ENTRY, TRACK / 2, top_drop)
    drop(top, plan.second_contact - DROP, plan.second_contact, -1)
    drop(top, top_drop, plan.inverter_contact, -1)

    # take DATA_B from the data inverter to the centre, down on Metal3 and out to the blb second input
    via1(top, -TRACK_X, plan.data_b_y)
    rect(top, METAL2, -TRACK_X, plan.data_b_y - 0.15, 0, plan.data_b_y + 0.15)
    via2(top, 0, plan.data_b_y)
    rect(top, METAL3, -TRACK / 2, plan.second_contact + DROP, TRACK / 2, plan.data_b_y)
    drop(top, plan.second_contact + DROP, plan.second_contact, 1, metal4=False)

    # run WDEN across on Metal3 and down the right track to the WDEN inverter
    rect(top, METAL3, -edge, plan.wden - METAL3_LINE / 2, edge, plan.wden + METAL3_LINE / 2)
    via2(top, TRACK_X, plan.wden)
    rect(top, METAL2, TRACK_X - TRACK / 2, plan.inverter_contact - 0.15, TRACK_X + TRACK / 2, plan.wden + 0.15)

    # join the upper VSS rail to the left Metal3 line, the Metal2 pad turned clear of the stub below
    via1(top, -TRACK_X, plan.rail_vss_top)
    via2(top, -TRACK_X, plan.rail_vss_top)
    rect(top, METAL2, -TRACK_X - TRACK / 2, plan.rail_vss_top - 0.15, 0.075, plan.rail_vss_top + 0.15)
    rect(top, METAL3, -SHIELD_X - TRACK / 2, plan.rail_vss_top - 0.15, -TRACK_X + TRACK / 2,
         plan.rail_vss_top + 0.15)

    # label the ports
    label(top, METAL2, "bl", plan.bitline, 0.25, M2_WIDTH, 0.3)
    label(top, METAL2, "blb", -plan.bitline, 0.25, M2_WIDTH, 0.3)
    label(top, METAL2, "data", 0, 0.25, TRACK, 0.3)
    label(top, METAL3, "wden", -edge + 0.25, plan.wden, 0.3, METAL3_LINE)
    label(top, METAL1, "vss", -edge + 0.25, plan.rail_vss, 0.3, RAIL)
    label(top, METAL1, "vss", -edge + 0.25, plan.rail_vss_top, 0.3, RAIL)
    label(top, METAL1, "vdd", -edge + 0.25, plan.rail_vdd, 0.3, RAIL)
    return top


def main():
    sizes = schematic_sizes()
    print("write_driver: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:13s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    edge, bitline = data_column()
    devices = make_devices(sizes, "write_driver")
    plan = Plan(devices, edge, bitline)
    library = gdstk.Library("write_driver", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    write_driver(library, devices, plan)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"write_driver: {2 * plan.edge:.3f} x {plan.top:.3f} um, bl at x = {plan.bitline:.3f}, "
          f"blb at x = {-plan.bitline:.3f} about the centre line", flush=True)
    print(f"write_driver: wrote {OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
