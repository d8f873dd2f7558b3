"""Bitline precharge layout"""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (GATPOLY, METAL1, METAL2, NWELL, PSD, M1_WIDTH, M2_WIDTH, PAD, TAP_NWELL,  # noqa: E402
                         TAP_SIZE, label, make_devices, rect, snap, tap)
from layout import draw  # noqa: E402
from layout.write_driver import GATE_X, data_column, gate_of, poly_contact, put, via1  # noqa: E402

SCHEMATIC = ROOT / "spice" / "precharge.spice"
OUT = draw.BUILD / "precharge.gds"

PULL_UPS = {"bl": "xpu_bl", "blb": "xpu_blb"}
EQUALISER = "xeq"
DEVICES = (*PULL_UPS.values(), EQUALISER)

# Rows (um)
PRE_N = 0.355         # PRE_N line, clear of the block below
WELL_MARGIN = 1.0     # pull-up diffusion to either well edge of the block
RAIL = 0.62           # VDD rail down from the top edge, where the data cells' rail overlaps it
TAP_CLEARANCE = 0.46  # well taps from the side edges, inside a lone block's well


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    sizes = draw.schematic_sizes(path, {"precharge": DEVICES})
    for name, (_, _, _, fingers) in sizes.items():
        if fingers != 1:
            raise SystemExit(f"precharge: {name} has {fingers} fingers, the plan draws one")
    if sizes[PULL_UPS["bl"]] != sizes[PULL_UPS["blb"]]:
        raise SystemExit("precharge: xpu_bl and xpu_blb differ, and the halves are mirror images")
    return sizes


class Plan:
    def __init__(self, devices, edge, bitline):
        self.edge, self.bitline = edge, bitline
        equaliser = devices[EQUALISER]
        pull_up = devices[PULL_UPS["bl"]]
        self.equaliser_y = snap(PRE_N + PAD / 2 + 0.18)
        self.equaliser_top = snap(self.equaliser_y + equaliser.y1 - equaliser.y0)
        self.pull_up_y = snap(max(self.equaliser_top + 0.25, WELL_MARGIN))
        self.pull_up_top = snap(self.pull_up_y + pull_up.y1 - pull_up.y0)
        self.top = snap(max(self.pull_up_top + WELL_MARGIN, self.pull_up_top + 0.38 + RAIL))
        self.vdd = snap(self.top - TAP_SIZE / 2 - TAP_NWELL - 0.04)


def draw_half(cell, devices, name, plan, equaliser_column):
    """Pull-up of one bitline and the equaliser's drain on that side, on the left of the centre line."""
    pull_up = devices[name]
    drain, source = put(cell, pull_up, -GATE_X, plan.pull_up_y)
    middle = snap((plan.pull_up_y + plan.pull_up_top) / 2)

    # drain onto the bitline, source up to the rail
    rect(cell, METAL1, drain - M1_WIDTH / 2, middle - M1_WIDTH / 2, plan.bitline, middle + M1_WIDTH / 2)
    via1(cell, plan.bitline, middle)
    rect(cell, METAL1, source - M1_WIDTH / 2, plan.pull_up_top - 0.05, source + M1_WIDTH / 2, plan.top - RAIL / 2)

    # gate down past the equaliser to the PRE_N line
    length = gate_of(pull_up)
    rect(cell, GATPOLY, -GATE_X - length / 2, PRE_N, -GATE_X + length / 2, plan.pull_up_y)
    poly_contact(cell, -GATE_X, PRE_N)

    # equaliser drain of this side out to the bitline
    middle = snap((plan.equaliser_y + plan.equaliser_top) / 2)
    rect(cell, METAL1, equaliser_column, middle - M1_WIDTH / 2, plan.bitline, middle + M1_WIDTH / 2)
    via1(cell, plan.bitline, middle)


def precharge(library, devices, plan):
    top = library.new_cell("precharge")
    equaliser = devices[EQUALISER]
    left, right = put(top, equaliser, 0, plan.equaliser_y)
    if right != -left:
        raise SystemExit("precharge: the equaliser is not centred")
    halves = {}
    for side, name in PULL_UPS.items():
        halves[side] = library.new_cell(f"precharge_{side}")
        draw_half(halves[side], devices, name, plan, left)
    top.add(gdstk.Reference(halves["bl"], (0, 0)))
    top.add(gdstk.Reference(halves["blb"], (0, 0), rotation=3.141592653589793, x_reflection=True))
    edge = plan.edge

    # equaliser gate down to the PRE_N line
    length = gate_of(equaliser)
    rect(top, GATPOLY, -length / 2, PRE_N, length / 2, plan.equaliser_y)
    poly_contact(top, 0, PRE_N)

    # draw the PRE_N line, the VDD rail and its taps, the well and the implant across the block
    rect(top, METAL1, -edge, PRE_N - PAD / 2, edge, PRE_N + PAD / 2)
    rect(top, METAL1, -edge, plan.top - RAIL, edge, plan.top)
    # The data cells' well strip ends at the top edge, so the taps keep to the outer ends of the rail.
    for x in (-edge + TAP_CLEARANCE, edge - TAP_CLEARANCE):
        tap(top, x, plan.vdd, "n")
    rect(top, NWELL, -edge, 0, edge, plan.top)
    rect(top, PSD, -edge, plan.equaliser_y - 0.3, edge, plan.pull_up_top + 0.3)

    # run the bitlines straight through
    for x in (plan.bitline, -plan.bitline):
        rect(top, METAL2, x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, plan.top)

    # label the ports
    label(top, METAL2, "bl", plan.bitline, plan.top - 0.25, M2_WIDTH, 0.3)
    label(top, METAL2, "blb", -plan.bitline, plan.top - 0.25, M2_WIDTH, 0.3)
    label(top, METAL1, "pre_n", -edge + 0.25, PRE_N, 0.3, PAD)
    label(top, METAL1, "vdd", -edge + 0.25, plan.vdd, 0.3, PAD)
    return top


def main():
    sizes = schematic_sizes()
    print("precharge: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:8s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    edge, bitline = data_column()
    devices = make_devices(sizes, "precharge")
    plan = Plan(devices, edge, bitline)
    library = gdstk.Library("precharge", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    precharge(library, devices, plan)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"precharge: {2 * plan.edge:.3f} x {plan.top:.3f} um, bl at x = {plan.bitline:.3f}, "
          f"blb at x = {-plan.bitline:.3f} about the centre line", flush=True)
    print(f"precharge: wrote {OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
