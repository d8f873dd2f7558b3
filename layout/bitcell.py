"""Data cell layout."""

import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, CONT_SIZE,  # noqa: E402
                         M1_SPACE, M1_WIDTH, M2_SPACE, M2_WIDTH, NWELL_ENCLOSURE, NWELL_TO_NACTIV, POLY_PAD,
                         PSD_ENCLOSURE, TAP_NWELL, TAP_SIZE, VIA_SIZE, box, label, make_devices, place, rect,
                         snap, tap, via1, via2, wire)
from layout import draw  # noqa: E402

SCHEMATIC = ROOT / "spice" / "bitcell.spice"
BUILD = draw.BUILD
OUT = BUILD / "bitcell.gds"
ARRAY_OUT = BUILD / "bitcell_array2x2.gds"

DEVICES = ("xpd_q", "xpd_qb", "xpa_q", "xpa_qb", "xpl_q", "xpl_qb")
HALVES = (("q", ("xpl_q", "xpd_q", "xpa_q")), ("qb", ("xpl_qb", "xpd_qb", "xpa_qb")))

# The sensor column's row pitch, so that the wordlines of a row line up
HEIGHT = 4.97

# Rules not in the shared helpers (um)
POLY_SPACE, POLY_TO_ACTIV, POLY_ENDCAP = 0.18, 0.07, 0.18
CONT_ON_POLY_TO_ACTIV = 0.14
VIA_PAD = VIA_SIZE + 2 * 0.01, VIA_SIZE + 2 * 0.05   # Metal1 around a via, side and end
WORDLINE_PAD = 0.36, 0.26   # Metal1 over the wordline contact, at least 0.09 um2
TAP_Y = 1.9       # substrate taps, below and above the centre


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    return draw.schematic_sizes(path, {"bitcell": DEVICES})


# Cell plan

class Plan:
    """Coordinates of the q half about the cell centre; the qb half is its 180-degree image."""

    def __init__(self, devices):
        load, pulldown, access = (devices[k] for k in ("xpl_q", "xpd_q", "xpa_q"))
        for name, device in devices.items():
            if len(device.gates) != 1:
                raise SystemExit(f"bitcell: {name} must have one finger")

        # share one n-well strip, loads centred in it
        self.load_width = load.y1 - load.y0
        self.nwell = snap(self.load_width / 2 + NWELL_ENCLOSURE)
        self.n_inner = snap(self.nwell + NWELL_TO_NACTIV)
        self.n_width = max(d.y1 - d.y0 for d in (pulldown, access))
        self.n_x = snap(-self.n_inner - self.n_width / 2)
        self.riser = snap((self.load_width / 2 + self.n_inner) / 2)

        # put the access gate on the wordline, its drain shared with the pull-down drain
        self.access_y = snap(-gate_centre(access))
        self.drain_y = snap(self.access_y + access.columns[0])
        self.source_y = snap(self.access_y + access.columns[-1])
        self.pulldown_y = snap(self.drain_y - pulldown.columns[-1])
        self.pulldown_gate = snap(self.pulldown_y + gate_centre(pulldown))
        self.pulldown_source = snap(self.pulldown_y + pulldown.columns[0])

        # keep the load's drain clear of the wordline contact and its Metal1 pad
        clearance = max(POLY_PAD / 2 + POLY_TO_ACTIV, CONT_SIZE / 2 + CONT_ON_POLY_TO_ACTIV)
        drain_clearance = WORDLINE_PAD[1] / 2 + M1_SPACE + M1_WIDTH / 2
        self.load_y = snap(min(-clearance - load.x1, -drain_clearance - load.columns[-1]))
        self.load_gate = snap(self.load_y + gate_centre(load))
        self.load_drain = snap(self.load_y + load.columns[-1])
        self.load_source = snap(self.load_y + load.columns[0])
        self.gate_length = load.gates[0][1] - load.gates[0][0]
        if self.load_gate > self.pulldown_gate - self.gate_length:
            raise SystemExit("bitcell: the load gate must lie below the pull-down gate")

        # place the bitline clear of the riser, then the cell edge
        self.bitline = snap(-self.riser - M1_WIDTH / 2 - M1_SPACE - VIA_SIZE / 2 - 0.035)
        poly_edge = self.n_x - self.n_width / 2 - POLY_ENDCAP
        self.edge = snap(max(-poly_edge + POLY_SPACE / 2, -self.bitline + M2_WIDTH + M2_SPACE))
        self.half = HEIGHT / 2


def gate_centre(device):
    return (device.gates[0][0] + device.gates[0][1]) / 2


def poly_pad(cell, x, y):
    box(cell, GATPOLY, x, y, POLY_PAD)
    box(cell, CONT, x, y, CONT_SIZE)


# Half cell

def gate_line(cell, plan):
    """Pull-down and load gates joined by a jog, out to the other node's riser."""
    jog = -plan.riser
    wire(cell, GATPOLY, [(plan.n_x, plan.pulldown_gate), (jog, plan.pulldown_gate), (jog, plan.load_gate),
                         (plan.riser, plan.load_gate)], plan.gate_length)
    poly_pad(cell, plan.riser, plan.load_gate)


def draw_half(cell, devices, names, plan):
    """One node with its load, pull-down and access device, in the lower left of the cell."""
    load, pulldown, access = (devices[k] for k in names)
    n_right = -plan.n_inner

    # place the access device on the wordline and the pull-down below it, drains shared
    place(cell, access, (n_right + access.y0, plan.access_y), rotation=1)
    place(cell, pulldown, (n_right + pulldown.y0, plan.pulldown_y), rotation=1)
    place(cell, load, (plan.load_width / 2 + load.y0, plan.load_y), rotation=1)
    gate_line(cell, plan)

    # join the drains and rise to the other node's gate line
    top = -plan.load_gate + CONT_SIZE / 2 + 0.05
    wire(cell, METAL1, [(plan.n_x, plan.drain_y), (-plan.riser, plan.drain_y)], M1_WIDTH)
    wire(cell, METAL1, [(0, plan.load_drain), (-plan.riser, plan.load_drain)], M1_WIDTH)
    rect(cell, METAL1, -plan.riser - M1_WIDTH / 2, plan.load_drain, -plan.riser + M1_WIDTH / 2, top)

    # tie the access source to the bitline
    box(cell, METAL1, plan.n_x, plan.source_y, plan.n_width, VIA_PAD[1])
    rect(cell, METAL1, plan.n_x, plan.source_y - VIA_PAD[1] / 2, plan.bitline + VIA_SIZE / 2 + 0.035,
         plan.source_y + VIA_PAD[1] / 2)
    box(cell, draw.VIA1, plan.bitline, plan.source_y, VIA_SIZE)
    rect(cell, METAL2, plan.bitline - M2_WIDTH / 2, -plan.half, plan.bitline + M2_WIDTH / 2, plan.half)

    # tie the pull-down source to the VSS line on the cell edge
    wire(cell, METAL1, [(plan.n_x, plan.pulldown_source), (-plan.edge, plan.pulldown_source)], M1_WIDTH)
    box(cell, METAL1, -plan.edge, plan.pulldown_source, VIA_PAD[1], VIA_PAD[0])
    box(cell, draw.VIA1, -plan.edge, plan.pulldown_source, VIA_SIZE)
    rect(cell, METAL2, -plan.edge - M2_WIDTH / 2, -plan.half, -plan.edge + M2_WIDTH / 2, plan.half)

    # tap the substrate on the VSS line
    tap(cell, -plan.edge, -TAP_Y, "p")
    via1(cell, -plan.edge, -TAP_Y)

    # tie the load source to the VDD rail and tap the well there
    wire(cell, METAL1, [(0, plan.load_source), (0, -plan.half)], M1_WIDTH)
    rect(cell, METAL1, -plan.edge, -plan.half - 0.15, plan.edge, -plan.half + 0.15)
    tap(cell, 0, -plan.half, "n")
    rect(cell, NWELL, -plan.nwell, -plan.half - TAP_SIZE / 2 - TAP_NWELL, plan.nwell, 0)
    psd_low = plan.load_y + load.x0 - PSD_ENCLOSURE
    rect(cell, PSD, -plan.load_width / 2 - 0.225, psd_low, plan.load_width / 2 + 0.225, 0)

    # contact the wordline poly at the centre, up to Metal3
    rect(cell, GATPOLY, plan.n_x, -plan.gate_length / 2, 0, plan.gate_length / 2)
    poly_pad(cell, 0, 0)
    box(cell, METAL1, 0, 0, *WORDLINE_PAD)
    box(cell, draw.VIA1, 0, 0, VIA_SIZE)
    via2(cell, 0, 0)
    rect(cell, METAL3, -plan.edge, -M2_WIDTH / 2, plan.edge, 0)


def cell_of(library, devices, plan):
    halves = []
    for node, names in HALVES:
        half = library.new_cell(f"bitcell_half_{node}")
        draw_half(half, devices, names, plan)
        halves.append(half)
    top = library.new_cell("bitcell")
    top.add(gdstk.Reference(halves[0], (0, 0)))
    top.add(gdstk.Reference(halves[1], (0, 0), math.pi))

    # label the ports
    label(top, METAL2, "bl", plan.bitline, -plan.half + 0.4, M2_WIDTH, 0.3)
    label(top, METAL2, "blb", -plan.bitline, plan.half - 0.4, M2_WIDTH, 0.3)
    label(top, METAL3, "wl", -plan.edge + 0.3, 0, 0.3, 0.3)
    # The two VDD rails and the two VSS lines are joined by the neighbours' and the array's wiring.
    for side in (-1, 1):
        label(top, METAL1, "vdd", 0, side * plan.half, 0.3, 0.3)
        label(top, METAL2, "vss", side * plan.edge, side * (plan.half - 0.4), M2_WIDTH, 0.3)
    return top


def array(cell, plan):
    """Two by two tiles, neighbours mirrored about their shared edges as an array places them."""
    library = gdstk.Library("bitcell_array2x2", unit=1e-6, precision=1e-9)
    for dependency in [cell] + cell.dependencies(True):
        library.add(dependency)
    top = library.new_cell("bitcell_array2x2")
    pitch_x, pitch_y = 2 * plan.edge, HEIGHT
    for column in range(2):
        for row in range(2):
            mirrored = (column + row) % 2 == 1
            top.add(gdstk.Reference(cell, (column * pitch_x, row * pitch_y), x_reflection=mirrored))
    return library


def main():
    sizes = schematic_sizes()
    print("bitcell: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:6s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    devices = make_devices(sizes, "bitcell")
    plan = Plan(devices)
    library = gdstk.Library("bitcell", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    cell = cell_of(library, devices, plan)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    array(cell, plan).write_gds(str(ARRAY_OUT))
    width = 2 * plan.edge
    print(f"bitcell: tile {width:.3f} x {HEIGHT:.3f} um, {width * HEIGHT:.2f} um2 a bit", flush=True)
    print(f"bitcell: wrote {OUT.relative_to(ROOT)} and {ARRAY_OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
