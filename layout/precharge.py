"""Bitline precharge layout"""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (GATPOLY, METAL1, METAL2, NWELL, M1_WIDTH, M2_WIDTH, PAD, POLY_PAD, TAP_NWELL,  # noqa: E402
                         TAP_SIZE, label, make_devices, poly_contact, rect, snap, tap, via1, wire)
from layout import draw  # noqa: E402
from layout.write_driver import BOTTOM, bitline_x, half_width, put  # noqa: E402

SCHEMATIC = ROOT / "spice" / "precharge.spice"
OUT = draw.BUILD / "precharge.gds"

PULL_UPS = {"bl": "xpu_bl", "blb": "xpu_blb"}
EQUALISER = "xeq"
DEVICES = (*PULL_UPS.values(), EQUALISER)

# Rows (um) above the PRE_N line
DEVICE_Y = 0.5       # diffusions start here, clear of the gate bar
STUB = 0.8           # equaliser drain to its via, clear of its own gate
TOP_MARGIN = 0.35    # well edge to the block edge facing the array


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    sizes = draw.schematic_sizes(path, {"precharge": DEVICES})
    for name, (_, _, _, fingers) in sizes.items():
        if fingers != 1:
            raise SystemExit(f"precharge: {name} has {fingers} fingers, the plan draws one")
    return sizes


class Plan:
    def __init__(self, devices):
        tallest = max(d.y1 - d.y0 for d in devices.values())
        self.equaliser_y = snap(DEVICE_Y + (devices[EQUALISER].y1 - devices[EQUALISER].y0) / 2)
        self.vdd = snap(DEVICE_Y + tallest + 0.6)
        self.well_top = snap(self.vdd + TAP_SIZE / 2 + TAP_NWELL + 0.05)
        self.top = snap(self.well_top + TOP_MARGIN)
        self.edge = half_width(devices)
        self.bitline = bitline_x()


def draw_half(cell, devices, name, plan, equaliser_column):
    """Pull-up of one bitline and the equaliser's drain wiring, on the left of the centre line."""
    pull_up = devices[name]
    height = pull_up.y1 - pull_up.y0
    gate = snap(plan.bitline + gate_offset(pull_up))
    outer, inner = put(cell, pull_up, gate, DEVICE_Y)
    if outer != plan.bitline:
        raise SystemExit("precharge: the pull-up drain is off the bitline")

    # join the gate to the PRE_N bar
    length = pull_up.gates[0][1] - pull_up.gates[0][0]
    rect(cell, GATPOLY, gate - length / 2, 0, gate + length / 2, DEVICE_Y)
    poly_contact(cell, gate, 0)

    # drain onto the bitline, source up to VDD
    via1(cell, outer, snap(DEVICE_Y + height / 2))
    rect(cell, METAL1, inner - M1_WIDTH / 2, DEVICE_Y + height - 0.05, inner + M1_WIDTH / 2, plan.vdd - PAD / 2)

    # take the equaliser's drain of this side out to the bitline
    stub = snap(equaliser_column - STUB)
    wire(cell, METAL1, [(equaliser_column, plan.equaliser_y), (stub, plan.equaliser_y)], M1_WIDTH)
    via1(cell, stub, plan.equaliser_y)
    wire(cell, METAL2, [(stub, plan.equaliser_y), (plan.bitline, plan.equaliser_y)], M2_WIDTH)

    # tap the well under the rail
    for x in (gate, snap(gate / 2), snap(stub + 0.3)):
        tap(cell, x, plan.vdd, "n")


def gate_offset(device):
    """Gate centre less the outer column of a device."""
    return (device.gates[0][0] + device.gates[0][1]) / 2 - device.columns[0]


def precharge(library, devices, plan):
    top = library.new_cell("precharge")
    equaliser = devices[EQUALISER]
    length = equaliser.gates[0][1] - equaliser.gates[0][0]
    left, right = put(top, equaliser, 0, DEVICE_Y)
    halves = {}
    for side, name in PULL_UPS.items():
        halves[side] = library.new_cell(f"precharge_{side}")
        draw_half(halves[side], devices, name, plan, left)
    if right != -left:
        raise SystemExit("precharge: the equaliser is not centred")
    top.add(gdstk.Reference(halves["bl"], (0, 0)))
    top.add(gdstk.Reference(halves["blb"], (0, 0), rotation=3.141592653589793, x_reflection=True))
    edge = plan.edge

    # join the three gates on one poly bar under the PRE_N line
    pull_gate = snap(plan.bitline + gate_offset(devices[PULL_UPS["bl"]]))
    rect(top, GATPOLY, pull_gate, -POLY_PAD / 2, -pull_gate, POLY_PAD / 2)
    rect(top, GATPOLY, -length / 2, 0, length / 2, DEVICE_Y)
    poly_contact(top, 0, 0)
    rect(top, METAL1, -edge, -PAD / 2, edge, PAD / 2)

    # draw the VDD rail, the well and the bitlines across the block
    rect(top, METAL1, -edge, plan.vdd - PAD / 2, edge, plan.vdd + PAD / 2)
    rect(top, NWELL, -edge, BOTTOM, edge, plan.well_top)
    for x in (plan.bitline, -plan.bitline):
        rect(top, METAL2, x - M2_WIDTH / 2, BOTTOM, x + M2_WIDTH / 2, plan.top)

    # label the ports
    label(top, METAL2, "bl", plan.bitline, plan.top - 0.25, M2_WIDTH, 0.3)
    label(top, METAL2, "blb", -plan.bitline, plan.top - 0.25, M2_WIDTH, 0.3)
    label(top, METAL1, "pre_n", -edge + 0.25, 0, 0.3, PAD)
    label(top, METAL1, "vdd", -edge + 0.25, plan.vdd, 0.3, PAD)
    return top


def main():
    sizes = schematic_sizes()
    print("precharge: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:8s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    devices = make_devices(sizes, "precharge")
    plan = Plan(devices)
    library = gdstk.Library("precharge", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    precharge(library, devices, plan)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"precharge: {2 * plan.edge:.3f} x {plan.top - BOTTOM:.3f} um, bl at x = {plan.bitline:.3f}, "
          f"blb at x = {-plan.bitline:.3f} about the centre line", flush=True)
    print(f"precharge: wrote {OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
