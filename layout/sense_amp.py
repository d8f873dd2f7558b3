"""Sense amplifier layout."""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import (GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, M1_WIDTH,  # noqa: E402
                         M2_SPACE, M2_WIDTH, POLY_PAD, PAD, VIA2, VIA_SIZE, box, label, layer_boxes, make_devices, place, poly_contact, rect,
                         snap, tap, via1, via2)
from layout import draw  # noqa: E402

SCHEMATIC = ROOT / "spice" / "sense_amp.spice"
OUT = draw.BUILD / "sense_amp.gds"

DEVICES = ("xiso_t", "xiso_c", "xlatch_pt", "xlatch_pc", "xlatch_nt", "xlatch_nc", "xtail",
           "xsaeb_p", "xsaeb_n", "xset_p1", "xset_p2", "xset_n1", "xset_n2",
           "xreset_p1", "xreset_p2", "xreset_n1", "xreset_n2",
           "xhold_p1", "xhold_p2", "xhold_n1", "xhold_n2",
           "xholdb_p1", "xholdb_p2", "xholdb_n1", "xholdb_n2", "xout_p", "xout_n")

# Pairs drawn as one interdigitated structure, and gates drawn as one two-finger cell
MATCHED = {"iso": ("xiso_t", "xiso_c"), "latch_p": ("xlatch_pt", "xlatch_pc"), "latch_n": ("xlatch_nt", "xlatch_nc")}
JOINED = {"nor_p": ("xreset_p1", "xreset_p2", "xset_p1", "xset_p2"),
          "nor_n": ("xreset_n1", "xreset_n2", "xset_n1", "xset_n2"),
          "hold_p": ("xhold_p1", "xhold_p2", "xholdb_p1", "xholdb_p2"),
          "hold_n": ("xhold_n1", "xhold_n2", "xholdb_n1", "xholdb_n2")}
SINGLE = {"saeb_p": "xsaeb_p", "saeb_n": "xsaeb_n", "out_p": "xout_p", "out_n": "xout_n"}

# Floor plan (um), symmetric about x = 0
HALF_WIDTH = 2.7      # the n-well reaches 1 um past the outermost matched channel
BITLINE_X = 0.55      # bl at -BITLINE_X, blb at +BITLINE_X
TAP_X = 2.1           # Metal2 drops of the sense nodes, and of set and reset, beside the latch
GATE_X = 1.465        # centre of each two-finger logic cell
WELL_MARGIN = 1.1     # matched channels from the n-well edge, above and below
GATE_END, POLY_GAP = 0.18, 0.07
SAE_RISER = 0.2   # poly joining the two SAE bars
STRAP = PAD        # straps as tall as the via pads on them, to leave no notches
TRACK_GAP = 0.2   # contact pads in a gate gap from the rows' Metal1
TRACK_PITCH = 0.5   # tracks A and B of the set and reset row, whose B pieces stop short of A's run
HOLD_TRACK_PITCH = 0.53  # tracks A and B of the hold row run side by side for 2.2 um at 0.31 um wide: 0.22 um apart
OVERLAP = 0.05    # wires start this far inside a device's own Metal1
VDD_X = 0.8       # Metal3 joining the well's vdd line to the logic rail
ROW_GAP = 0.45    # isolation bar to latch PMOS, and latch NMOS to tail bar
GATE_CONTACT = 0.275  # latch gate contacts from their island's source, clear of the drain columns
LANE_PITCH = 0.51
JOG = 0.16        # isolation drains step to the latch drains just above the PMOS
FLAT_PAD = 0.5    # Metal2 of a via on a horizontal Metal2 line
SHIELD_TIE = 0.4  # Metal2 joining the shield line to the vdd line at both edges
BITLINE_LANE = -0.3  # upper bit-line lane
CROSSING = 0.61    # lane ends either side of the centre, Metal2 spacing from the other line's jog
RAIL = PAD


# Schematic sizes

def schematic_sizes(path=SCHEMATIC):
    """W, L (um) and fingers of every device that the layout draws, from the schematic."""
    return draw.schematic_sizes(path, {"sense_amp": DEVICES})


def drawn_cells(sizes):
    """Kit cells to draw, as {name: (model, total W, L, fingers)}, from the schematic sizes.

    A matched pair becomes one island cell of one finger of each device (two fingers for the
    latch), a NOR gate one two-finger cell of its stacked or parallel pair. The pairs must agree.
    """
    cells = {}
    for name, (first, second) in MATCHED.items():
        if sizes[first] != sizes[second]:
            raise SystemExit(f"sense_amp: {first} and {second} differ: {sizes[first]} and {sizes[second]}")
        model, width, length, fingers = sizes[first]
        if fingers != 2:
            raise SystemExit(f"sense_amp: {first} needs ng=2 for its interdigitated drawing, has {fingers}")
        finger = snap(width / fingers)
        cells[name] = (model, finger, length, 1) if name == "iso" else (model, snap(2 * finger), length, 2)
    for name, devices in JOINED.items():
        found = {sizes[device] for device in devices}
        if len(found) != 1:
            raise SystemExit(f"sense_amp: {', '.join(devices)} must share one size, have {sorted(found)}")
        model, width, length, fingers = found.pop()
        if fingers != 1:
            raise SystemExit(f"sense_amp: {devices[0]} is drawn as one finger, has ng={fingers}")
        cells[name] = (model, snap(2 * width), length, 2)
    for name, device in SINGLE.items():
        cells[name] = sizes[device]
    model, width, length, fingers = sizes["xtail"]
    if fingers != 2:
        raise SystemExit(f"sense_amp: xtail needs ng=2 for its two mirrored fingers, has {fingers}")
    cells["tail"] = (model, snap(width / fingers), length, 1)
    return cells


# Placement

class Placed:
    """A kit cell placed with its active area centred on x and its top at top."""

    def __init__(self, cell, device, x, top):
        origin = (snap(x - (device.x0 + device.x1) / 2), snap(top - device.y1))
        place(cell, device, origin)
        self.columns = [snap(origin[0] + c) for c in device.columns]
        self.gates = [(snap(origin[0] + a), snap(origin[0] + b)) for a, b in device.gates]
        poly = layer_boxes(device.cell, GATPOLY)
        self.poly_bottom = snap(origin[1] + min(b[1] for b in poly))
        self.poly_top = snap(origin[1] + max(b[3] for b in poly))
        self.bottom, self.top = snap(origin[1] + device.y0), snap(top)
        self.middle = snap((self.bottom + self.top) / 2)
        self.pitch = snap(self.columns[1] - self.columns[0])
        implant = layer_boxes(device.cell, PSD)
        if implant:
            self.implant = (snap(origin[0] + min(b[0] for b in implant)), snap(origin[1] + min(b[1] for b in implant)),
                            snap(origin[0] + max(b[2] for b in implant)), snap(origin[1] + max(b[3] for b in implant)))

    def gate_x(self, index):
        return snap(sum(self.gates[index]) / 2)


def mirrored_row(cell, device, inner_edge, top):
    """Two copies of a cell about x = 0, inner active edges at +-inner_edge; left first."""
    width = device.x1 - device.x0
    centre = inner_edge + width / 2
    return Placed(cell, device, -centre, top), Placed(cell, device, centre, top)


def implant_over(cell, *placed):
    """One pSD over a row of PMOS cells, so their implants leave no narrow gaps."""
    boxes = [p.implant for p in placed]
    rect(cell, PSD, min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
         max(b[3] for b in boxes))


def dummy(cell, x0, x1, bottom, top):
    rect(cell, GATPOLY, x0, bottom, x1, top)


def column(cell, x, y0, y1, width=M1_WIDTH):
    rect(cell, METAL1, x - width / 2, y0, x + width / 2, y1)


def strap(cell, layer, x0, x1, y, height=STRAP):
    rect(cell, layer, x0, y - height / 2, x1, y + height / 2)


def gate_contact(cell, placed, index, y):
    """Run a finger's poly to a contact at y."""
    x0, x1 = placed.gates[index]
    if y > placed.poly_top:
        rect(cell, GATPOLY, x0, placed.poly_top - 0.01, x1, y)
    elif y < placed.poly_bottom:
        rect(cell, GATPOLY, x0, y, x1, placed.poly_bottom + 0.01)
    poly_contact(cell, snap((x0 + x1) / 2), y)


def stack(cell, x, y):
    """Via1 and Via2 at one point, Metal1 to Metal3."""
    via1(cell, x, y)
    via2(cell, x, y)


def upright_stack(cell, x, y):
    """Via1 and Via2 with their Metal2 and Metal3 pads along a vertical Metal3 line."""
    via1(cell, x, y)
    box(cell, VIA2, x, y, VIA_SIZE)
    box(cell, METAL3, x, y, M2_WIDTH, 0.5)


def m2_path(cell, points):
    draw.wire(cell, METAL2, points, M2_WIDTH)


def m1_path(cell, points, width=STRAP):
    draw.wire(cell, METAL1, points, width)


# Sense core: isolation, latch and tail
#
# Every matched pair is interdigitated (ABAB) with the sense_t finger first in each island, so the
# core mirrored about x = 0 with sense_t and sense_c exchanged is the same core: whatever sense_t
# meets at x, sense_c meets at -x, and the same holds for bl and blb. The exceptions are the two
# sense lanes, one lane pitch apart, and the layers where the bit lines cross.

def flat_via1(cell, x, y):
    """Via1 with its Metal2 pad along a horizontal Metal2 line."""
    via1(cell, x, y, m2=False)
    box(cell, METAL2, x, y, FLAT_PAD, M2_WIDTH)


def check_mirror(name, sense_t, sense_c):
    """Each x of sense_t must have its sense_c partner, in the same order, at -x."""
    if len(sense_t) != len(sense_c) or any(abs(t + c) > 0.001 for t, c in zip(sense_t, sense_c)):
        raise SystemExit(f"sense_amp: the {name} of sense_t and sense_c are not mirror images: {sense_t}, {sense_c}")


def core(cell, devices):
    iso, latch_p, latch_n, tail = (devices[k] for k in ("iso", "latch_p", "latch_n", "tail"))
    ends = {}

    iso_top = -1.25

    # isolation row, ABAB: [t A bl] [blb B c] | [t A bl] [blb B c]
    iso_length = iso.gates[0][1] - iso.gates[0][0]
    gap = 2 * POLY_GAP + iso_length
    inner_l, inner_r = mirrored_row(cell, iso, gap / 2, iso_top)
    outer_edge = gap / 2 + (iso.x1 - iso.x0) + gap
    outer_l, outer_r = mirrored_row(cell, iso, outer_edge, iso_top)
    edges = [0, gap / 2 + (iso.x1 - iso.x0) + gap / 2, outer_edge + (iso.x1 - iso.x0) + gap / 2]
    for x in edges:
        for side in (-1, 1):
            dummy(cell, side * x - iso_length / 2, side * x + iso_length / 2, inner_r.poly_bottom, inner_r.poly_top)
    t_iso = (outer_l.columns[0], inner_r.columns[0])
    bl_iso = (outer_l.columns[1], inner_r.columns[1])
    blb_iso = (outer_r.columns[0], inner_l.columns[0])
    check_mirror("isolation drains", t_iso, (outer_r.columns[1], inner_l.columns[1]))
    iso_bottom = inner_r.bottom

    # join the isolation gates in a poly bar, contacted to SAE on both sides
    bar_top = inner_r.poly_bottom
    bar_bottom = snap(bar_top - 0.35)
    rect(cell, GATPOLY, -HALF_WIDTH, bar_bottom, HALF_WIDTH, bar_top + 0.01)
    sae_y = snap((bar_top + bar_bottom) / 2 - 0.025)
    for side in (-1, 1):
        poly_contact(cell, side * 1.05, sae_y)
        stack(cell, side * 1.05, sae_y)
    rect(cell, METAL3, -HALF_WIDTH, sae_y - 0.15, HALF_WIDTH, sae_y + 0.15)
    ends["sae"] = sae_y

    # bit lines: bl on the upper lane at left and on the lower at right, blb the mirror image
    upper = BITLINE_LANE
    lower = snap(upper - LANE_PITCH)
    check_mirror("bit-line sources", bl_iso, blb_iso)
    for sign in (1, -1):
        outer, inner = (sign * x for x in bl_iso)
        column(cell, outer, iso_top - OVERLAP, upper)
        column(cell, inner, iso_top - OVERLAP, lower)
        flat_via1(cell, outer, upper)
        flat_via1(cell, inner, lower)
        rect(cell, METAL2, outer, upper - M2_WIDTH / 2, sign * (FLAT_PAD / 2 - CROSSING), upper + M2_WIDTH / 2)
        rect(cell, METAL2, inner, lower - M2_WIDTH / 2, sign * (CROSSING - FLAT_PAD / 2), lower + M2_WIDTH / 2)
        rect(cell, METAL2, sign * (-BITLINE_X - M2_WIDTH / 2), upper, sign * (-BITLINE_X + M2_WIDTH / 2), 0)

    # cross them once at the centre, blb on Metal2 and bl on Metal1. bl's Metal1 runs along the
    # upper lane and down its own column, because on the lower lane it coupled more to SAE and
    # sense_t than blb does to SAE and sense_c.
    m2_path(cell, [(CROSSING, upper), (0, upper), (0, lower), (-CROSSING, lower)])
    flat_via1(cell, -CROSSING, upper)
    draw.wire(cell, METAL1, [(-CROSSING, upper), (bl_iso[1], upper), (bl_iso[1], lower)], M1_WIDTH)

    # latch rows, ABAB: [t A src B c] [t A src B c]; P and N islands share their centres
    p_top = snap(bar_bottom - ROW_GAP)
    p_length = latch_p.gates[0][1] - latch_p.gates[0][0]
    centre = snap(p_length / 2 + POLY_GAP + (latch_p.x1 - latch_p.x0) / 2)
    p_l, p_r = Placed(cell, latch_p, -centre, p_top), Placed(cell, latch_p, centre, p_top)

    # between the rows: vdd line, sense_t lane, sense_c lane, and a vdd shield so both lanes see alike
    vdd_y = snap(p_r.bottom - 0.55)
    t_lane = snap(vdd_y - LANE_PITCH)
    c_lane = snap(t_lane - LANE_PITCH)
    shield_y = snap(c_lane - LANE_PITCH)
    well_bottom = snap((t_lane + c_lane) / 2)
    n_top = snap(min(shield_y - M2_WIDTH / 2 - M2_SPACE, well_bottom - WELL_MARGIN))
    n_l, n_r = Placed(cell, latch_n, -centre, n_top), Placed(cell, latch_n, centre, n_top)
    n_gap = snap(centre - (latch_n.x1 - latch_n.x0) / 2 - p_length / 2)
    p_end = snap(centre + (latch_p.x1 - latch_p.x0) / 2 + POLY_GAP + p_length / 2)
    n_end = snap(centre + (latch_n.x1 - latch_n.x0) / 2 + n_gap + p_length / 2)
    if abs(p_end - n_end) > 0.001:
        raise SystemExit("sense_amp: the latch rows' end dummies do not line up")
    for x in (-p_end, 0, p_end):
        for row in (p_l, n_l):
            dummy(cell, x - p_length / 2, x + p_length / 2, row.poly_bottom, row.poly_top)
    implant_over(cell, p_l, p_r)

    # continue each gate from the PMOS to the NMOS finger
    for p_row, n_row in ((p_l, n_l), (p_r, n_r)):
        for index in range(2):
            (pa, pb), (na, nb) = p_row.gates[index], n_row.gates[index]
            rect(cell, GATPOLY, min(pa, na), n_row.poly_top - 0.01, max(pb, nb), p_row.poly_bottom + 0.01)

    # sense_t drains (P, N, isolation) and gate contacts, left island first
    t_drains = ((p_l.columns[0], n_l.columns[0], t_iso[0]), (p_r.columns[0], n_r.columns[0], t_iso[1]))
    t_gates = (snap(p_l.columns[1] + GATE_CONTACT), snap(p_r.columns[1] + GATE_CONTACT))
    check_mirror("latch drains", [x for drain in t_drains for x in drain[:2]],
                 [p_r.columns[2], n_r.columns[2], p_l.columns[2], n_l.columns[2]])
    check_mirror("latch gates", t_gates, (snap(p_r.columns[1] - GATE_CONTACT), snap(p_l.columns[1] - GATE_CONTACT)))

    # draw sense_t, then the same at -x as sense_c, each with its own lane
    tap_top = n_r.middle
    for sign, lane in ((1, t_lane), (-1, c_lane)):
        for p_x, n_x, iso_x in ((sign * a, sign * b, sign * c) for a, b, c in t_drains):
            column(cell, iso_x, p_top + JOG, iso_bottom + OVERLAP)
            rect(cell, METAL1, min(iso_x, p_x) - M1_WIDTH / 2, p_top - OVERLAP, max(iso_x, p_x) + M1_WIDTH / 2,
                 p_top + JOG)
            column(cell, p_x, n_r.middle, p_r.bottom + OVERLAP)
            flat_via1(cell, p_x, lane)
        for x in t_gates:
            poly_contact(cell, sign * x, lane)
            flat_via1(cell, sign * x, lane)
        reach = [sign * drain[0] for drain in t_drains] + [sign * x for x in t_gates]
        strap(cell, METAL2, min(reach) - FLAT_PAD / 2, max(reach) + FLAT_PAD / 2, lane, M2_WIDTH)

        # out to the reset (sense_t) or set (sense_c) gate on Metal2
        m1_path(cell, [(sign * t_drains[0][1], tap_top), (-sign * TAP_X, tap_top)], PAD)
        via1(cell, -sign * TAP_X, tap_top)
    ends["tap_top"] = tap_top

    # latch PMOS sources to the Metal2 vdd line in the well, with n-well taps there; shield tied at the edges
    p_src, n_src = p_r.columns[1], n_r.columns[1]
    rect(cell, METAL2, -HALF_WIDTH, vdd_y - 0.15, HALF_WIDTH, vdd_y + 0.15)
    rect(cell, METAL2, -HALF_WIDTH, shield_y - 0.15, HALF_WIDTH, shield_y + 0.15)
    well_tap = snap(max(abs(t_drains[0][0]), abs(t_drains[0][1])) + M1_WIDTH / 2 + 0.18 + PAD / 2)
    for side in (-1, 1):
        via1(cell, side * p_src, p_r.middle)
        m2_path(cell, [(side * p_src, p_r.middle), (side * p_src, vdd_y)])
        tap(cell, side * well_tap, vdd_y, "n")
        flat_via1(cell, side * well_tap, vdd_y)
        box(cell, VIA2, side * VDD_X, vdd_y, VIA_SIZE)
        box(cell, METAL3, side * VDD_X, vdd_y, M2_WIDTH, 0.5)
        rect(cell, METAL2, side * HALF_WIDTH, shield_y, side * (HALF_WIDTH - SHIELD_TIE), vdd_y)
    rect(cell, NWELL, -HALF_WIDTH, well_bottom, HALF_WIDTH, 0)
    ends["vdd_line"] = vdd_y

    # tail fingers under an SAE poly bar that mirrors the isolation bar about the latch
    tail_bar_top = snap(n_r.poly_bottom - (bar_bottom - p_r.poly_top))
    tail_bar_bottom = snap(tail_bar_top - (bar_top - bar_bottom))
    rect(cell, GATPOLY, -HALF_WIDTH, tail_bar_bottom, HALF_WIDTH, tail_bar_top)
    tail_top = snap(tail_bar_bottom - GATE_END)
    tail_x = snap(n_src - (tail.columns[-1] - (tail.x0 + tail.x1) / 2))
    tail_l, tail_r = Placed(cell, tail, -tail_x, tail_top), Placed(cell, tail, tail_x, tail_top)

    # latch NMOS sources straight down to the outer tail columns
    for side in (-1, 1):
        via1(cell, side * n_src, n_r.middle)
        via1(cell, side * n_src, tail_r.middle)
        m2_path(cell, [(side * n_src, n_r.middle), (side * n_src, tail_r.middle)])
    m2_path(cell, [(-n_src, tail_r.middle), (n_src, tail_r.middle)])

    # join both SAE bars with poly at the block's edges, where a neighbour's bars abut
    for side in (-1, 1):
        rect(cell, GATPOLY, side * HALF_WIDTH, tail_bar_bottom, side * (HALF_WIDTH - SAE_RISER), bar_top)
    rect(cell, GATPOLY, -HALF_WIDTH, bar_bottom, HALF_WIDTH, bar_top)
    ends["tail_bar"] = tail_bar_bottom
    ends["tail_vss"] = (-tail_r.columns[0], tail_r.columns[0], tail_r.bottom)
    return ends


# Logic: set and reset gates, SAE complement, hold latch and output

def logic(cell, devices, ends):
    nor_p, nor_n, hold_p, hold_n = (devices[k] for k in ("nor_p", "nor_n", "hold_p", "hold_n"))
    saeb_p, saeb_n, out_p, out_n = (devices[k] for k in ("saeb_p", "saeb_n", "out_p", "out_n"))
    tail_left, tail_right, tail_bottom = ends["tail_vss"]
    bar_bottom = ends["tail_bar"]

    # first vss rail, its substrate taps clear of the tail gates
    vss1 = snap(tail_bottom - 0.3 - 0.355 - 0.02)
    rect(cell, METAL1, -HALF_WIDTH, vss1 - RAIL / 2, HALF_WIDTH, vss1 + RAIL / 2)
    for x in (tail_left, tail_right):
        column(cell, x, vss1, tail_bottom + OVERLAP)
    for side in (-1, 1):
        tap(cell, side * GATE_X, vss1, "p")

    # set, reset and SAE complement: NMOS under the rail, PMOS below them
    n1_top = snap(vss1 - 0.355 - 0.3 - 0.05)
    n_l, n_r = Placed(cell, nor_n, -GATE_X, n1_top), Placed(cell, nor_n, GATE_X, n1_top)
    inv_n = Placed(cell, saeb_n, 0, n1_top)
    a1 = snap(n_r.bottom - TRACK_GAP - PAD / 2)
    b1 = snap(a1 - TRACK_PITCH)
    p1_top = snap(b1 - PAD / 2 - TRACK_GAP)
    p_l, p_r = Placed(cell, nor_p, -GATE_X, p1_top), Placed(cell, nor_p, GATE_X, p1_top)
    inv_p = Placed(cell, saeb_p, 0, p1_top)
    implant_over(cell, p_l, inv_p, p_r)
    for n_row, p_row in ((n_l, p_l), (n_r, p_r), (inv_n, inv_p)):
        for (na, nb), (pa, pb) in zip(n_row.gates, p_row.gates):
            rect(cell, GATPOLY, min(na, pa), p_row.poly_top - 0.01, max(nb, pb), n_row.poly_bottom + 0.01)

    # SAE complement's gate from the tail's poly bar, between the tail fingers
    gate = inv_n.gates[0]
    rect(cell, GATPOLY, gate[0], inv_n.poly_top - 0.01, gate[1], bar_bottom + 0.01)

    # supplies: NMOS outer and inner columns up, PMOS outer columns down
    vdd2 = snap(p_r.bottom - 0.3 - 0.03 - 0.175 - 0.025)
    for x in (n_r.columns[0], n_r.columns[2]):
        for side in (-1, 1):
            column(cell, side * x, n1_top - OVERLAP, vss1)
    column(cell, inv_n.columns[0], n1_top - OVERLAP, vss1)
    for side in (-1, 1):
        column(cell, side * p_r.columns[2], vdd2, p_r.bottom + OVERLAP)
    column(cell, inv_p.columns[0], vdd2, inv_p.bottom + OVERLAP)

    # sae_b: inverter drains and both inner gates on track A
    out_x = inv_n.columns[1]
    column(cell, out_x, inv_p.top - OVERLAP, inv_n.bottom + OVERLAP)
    m1_path(cell, [(-p_r.gate_x(0), a1), (p_r.gate_x(0), a1)])
    gate_contact(cell, n_l, 1, a1)
    gate_contact(cell, n_r, 0, a1)

    # sense_t and sense_c from the latch to the outer gates on track B
    top = ends["tap_top"]
    for side, placed, index in ((-1, n_l, 0), (1, n_r, 1)):
        gate_contact(cell, placed, index, b1)
        m1_path(cell, [(side * TAP_X, b1), (placed.gate_x(index), b1)], PAD)
        via1(cell, side * TAP_X, b1)
        m2_path(cell, [(side * TAP_X, top), (side * TAP_X, b1)])

    # reset and set: NMOS middle drain and PMOS inner drain on Metal2, out at +-TAP_X
    turn = p_r.middle
    for side in (-1, 1):
        n_x, p_x = side * n_r.columns[1], side * p_r.columns[0]
        via1(cell, n_x, n_r.middle)
        via1(cell, p_x, turn)
        m2_path(cell, [(n_x, n_r.middle), (n_x, turn), (p_x, turn)])
        m2_path(cell, [(n_x, turn), (side * TAP_X, turn)])

    # logic vdd rail, joined to the well's vdd line on Metal3
    rect(cell, METAL1, -HALF_WIDTH, vdd2 - RAIL / 2, HALF_WIDTH, vdd2 + RAIL / 2)
    for side in (-1, 1):
        tap(cell, side * GATE_X, vdd2, "n")
        upright_stack(cell, side * VDD_X, vdd2)
        rect(cell, METAL3, side * VDD_X - 0.15, vdd2, side * VDD_X + 0.15, ends["vdd_line"])

    # hold latch and output: PMOS under the rail, NMOS below them
    p2_top = snap(vdd2 - 0.175 - 0.03 - 0.3 - 0.025)
    hp_l, hp_r = Placed(cell, hold_p, -GATE_X, p2_top), Placed(cell, hold_p, GATE_X, p2_top)
    op = Placed(cell, out_p, 0, p2_top)
    implant_over(cell, hp_l, op, hp_r)
    a2 = snap(hp_r.bottom - TRACK_GAP - PAD / 2)
    b2 = snap(a2 - HOLD_TRACK_PITCH)
    n2_top = snap(b2 - PAD / 2 - TRACK_GAP)
    hn_l, hn_r = Placed(cell, hold_n, -GATE_X, n2_top), Placed(cell, hold_n, GATE_X, n2_top)
    on = Placed(cell, out_n, 0, n2_top)
    for p_row, n_row in ((hp_l, hn_l), (hp_r, hn_r), (op, on)):
        for (pa, pb), (na, nb) in zip(p_row.gates, n_row.gates):
            rect(cell, GATPOLY, min(na, pa), n_row.poly_top - 0.01, max(nb, pb), p_row.poly_bottom + 0.01)
    well_top = snap((n_r.bottom + p_r.top) / 2 - 0.1)
    well_bottom = snap(hp_r.bottom - 0.4)
    rect(cell, NWELL, -HALF_WIDTH, well_bottom, HALF_WIDTH, well_top)

    vss2 = snap(min(hn_r.bottom, on.bottom) - 0.3 - 0.355 - 0.05)
    rect(cell, METAL1, -HALF_WIDTH, vss2 - RAIL / 2, HALF_WIDTH, vss2 + RAIL / 2)
    for side in (-1, 1):
        tap(cell, side * GATE_X, vss2, "p")
        column(cell, side * hp_r.columns[2], hp_r.top - OVERLAP, vdd2)
        for x in (hn_r.columns[0], hn_r.columns[2]):
            column(cell, side * x, vss2, hn_r.bottom + OVERLAP)
    column(cell, op.columns[0], op.top - OVERLAP, vdd2)
    for side in (-1, 1):
        upright_stack(cell, side * GATE_X, vss1)
        upright_stack(cell, side * GATE_X, vss2)
        rect(cell, METAL3, side * GATE_X - 0.15, vss2, side * GATE_X + 0.15, vss1)
    column(cell, on.columns[0], vss2, on.bottom + OVERLAP)

    # hold_b: right drains to track A, which feeds the left inner gate and the output inverter
    gate_contact(cell, hn_l, 1, a2)
    gate_contact(cell, on, 0, a2)
    m1_path(cell, [(-hp_r.gate_x(0), a2), (hp_r.columns[0], a2)])
    column(cell, hp_r.columns[0], a2, hp_r.bottom + OVERLAP)
    via1(cell, hn_r.columns[1], hn_r.middle)
    via1(cell, hp_r.columns[0], a2)
    m2_path(cell, [(hn_r.columns[1], hn_r.middle), (hn_r.columns[1], a2), (hp_r.columns[0], a2)])

    # hold: left drains to track B, which feeds the right inner gate
    gate_contact(cell, hn_r, 0, b2)
    m1_path(cell, [(-hp_r.columns[0], b2), (hp_r.gate_x(0), b2)])
    via1(cell, -hp_r.columns[0], hp_r.middle)
    via1(cell, -hp_r.columns[0], b2)
    via1(cell, -hn_r.columns[1], hn_r.middle)
    m2_path(cell, [(-hp_r.columns[0], hp_r.middle), (-hp_r.columns[0], b2), (-hn_r.columns[1], b2),
                   (-hn_r.columns[1], hn_r.middle)])

    # reset and set to the outer gates on track B
    for side, placed, index in ((-1, hn_l, 0), (1, hn_r, 1)):
        gate_contact(cell, placed, index, b2)
        m1_path(cell, [(side * TAP_X, b2), (placed.gate_x(index), b2)], PAD)
        via1(cell, side * TAP_X, b2)
        m2_path(cell, [(side * TAP_X, turn), (side * TAP_X, b2)])

    # output down to the bottom edge
    bottom = snap(vss2 - 0.35)
    dout_x = op.columns[1]
    via1(cell, dout_x, op.middle)
    via1(cell, dout_x, on.middle)
    m2_path(cell, [(dout_x, op.middle), (dout_x, bottom + M2_WIDTH / 2)])
    rect(cell, METAL2, dout_x - M2_WIDTH / 2, bottom, dout_x + M2_WIDTH / 2, bottom + 0.3)
    return {"vss": vss2, "vss_top": vss1, "vdd": vdd2, "bottom": bottom, "dout": dout_x}


def build(devices):
    library = gdstk.Library("sense_amp", unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    top = library.new_cell("sense_amp")
    ends = core(top, devices)
    ends.update(logic(top, devices, ends))

    # ports
    label(top, METAL2, "bl", -BITLINE_X, -0.15, M2_WIDTH, 0.3)
    label(top, METAL2, "blb", BITLINE_X, -0.15, M2_WIDTH, 0.3)
    label(top, METAL3, "sae", -HALF_WIDTH + 0.2, ends["sae"], 0.3, 0.3)
    label(top, METAL2, "vdd", -HALF_WIDTH + 0.2, ends["vdd_line"], 0.3, 0.3)
    label(top, METAL1, "vss", -HALF_WIDTH + 0.2, ends["vss"], 0.3, 0.3)
    label(top, METAL2, "dout", ends["dout"], ends["bottom"] + 0.15, M2_WIDTH, 0.3)
    return library, top, ends


def main():
    sizes = schematic_sizes()
    print("sense_amp: sizes from " + str(SCHEMATIC.relative_to(ROOT)), flush=True)
    for name, (model, width, length, fingers) in sizes.items():
        print(f"  {name:10s} {model:13s} w={width:g} l={length:g} ng={fingers}")
    devices = make_devices(drawn_cells(sizes), "sense_amp")
    library, top, ends = build(devices)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"sense_amp: wrote {OUT.relative_to(ROOT)}, {2 * HALF_WIDTH:g} x {-ends['bottom']:g} um", flush=True)


if __name__ == "__main__":
    main()
