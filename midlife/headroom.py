"""Aging headroom of a data cell"""

import math

import numpy as np

from midlife import snm

MIN_POINTS = 20

# A read lobe under two steps of the 1 mV sweep counts as closed
CLOSED_LOBE_V = 0.002


class HeadroomError(ValueError):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeadroomError(f"{what} is not a finite number: {value!r}")
    return float(value)


def read_sweep(path):
    """Swept source, q and qb of a write sweep as wrdata writes them with wr_vecnames.

    The first line must name the three columns. Raises HeadroomError on a missing,
    empty or garbled file.
    """
    data = snm.read_columns(path, 3, HeadroomError)
    if len(data) < MIN_POINTS:
        raise HeadroomError(f"{path}: {len(data)} rows, at least {MIN_POINTS} needed")
    if not np.all(np.isfinite(data)):
        raise HeadroomError(f"{path}: not every value is finite")
    return data[:, 0], data[:, 1], data[:, 2]


def write_trip(bitline, q, qb, state, read_lobe):
    """Highest bitline voltage at which a write flips the cell, in V.

    The bitline is swept down from VDD with the wordline and the other bitline at VDD,
    and the cell starts in `state` (the value of q, 1 or 0). The first point of the
    sweep is the read condition, so a cell that has already lost its state there must
    have a closed read lobe for that state (read_lobe, in V). It then flips at the top
    of the sweep, which is returned. Raises HeadroomError if the cell lost its state
    with its read lobe open, or never flips down to the last point.
    """
    bitline = np.asarray(bitline, dtype=float)
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if bitline.ndim != 1 or bitline.shape != q.shape or bitline.shape != qb.shape:
        raise HeadroomError("bitline, q and qb must be 1-D arrays of one length")
    if bitline.size < MIN_POINTS:
        raise HeadroomError(f"{bitline.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(bitline)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise HeadroomError("not every value of the sweep is finite")
    if np.any(np.diff(bitline) >= 0):
        raise HeadroomError("the bitline must fall strictly through the sweep")
    if state not in (0, 1):
        raise HeadroomError(f"state must be 0 or 1, not {state!r}")
    lobe = _finite(read_lobe, "read lobe")

    # find where the stored state is lost
    held = (q > qb) if state == 1 else (qb > q)
    lost = np.flatnonzero(~held)
    if lost.size == 0:
        raise HeadroomError(f"the cell holding {state} never flips, down to a bitline of "
                            f"{1000 * bitline[-1]:.1f} mV")
    if lost[0] == 0 and lobe >= CLOSED_LOBE_V:
        raise HeadroomError(f"the cell lost its state {state} at the start of the write sweep "
                            f"although its read lobe is {1000 * lobe:.1f} mV")
    return float(bitline[lost[0]])


def limit_shift(shifts, margins, limit):
    """Shift at which a margin first falls below its limit, interpolated between grid points.

    shifts rise strictly. Returns (shift, reached). When the margin stays at or above the
    limit at every shift, the last shift is returned with reached False, and it is only
    a lower bound of the crossing.
    """
    if len(shifts) != len(margins) or len(shifts) < 2:
        raise HeadroomError(f"{len(shifts)} shifts and {len(margins)} margins, expected one "
                            f"margin per shift and at least 2")
    shifts = [_finite(value, "shift") for value in shifts]
    margins = [_finite(value, "margin") for value in margins]
    limit = _finite(limit, "limit")
    if any(high <= low for low, high in zip(shifts, shifts[1:])):
        raise HeadroomError("the shifts must rise strictly")

    # find the first grid point below the limit
    below = [index for index, margin in enumerate(margins) if margin < limit]
    if not below:
        return shifts[-1], False
    index = below[0]
    if index == 0:
        return shifts[0], True
    low, high = shifts[index - 1], shifts[index]
    before, after = margins[index - 1], margins[index]
    return low + (high - low) * (before - limit) / (before - after), True


def first_limit(crossings):
    """The margin that reaches its limit first, from {name: (shift, reached)}.

    Returns (name, shift, lower_bound). When no margin reaches its limit, name is None and
    the shift is the top of the range, a lower bound.
    """
    if not crossings:
        raise HeadroomError("no margins")
    reached = {name: _finite(shift, name) for name, (shift, hit) in crossings.items() if hit}
    if reached:
        name = min(reached, key=reached.get)
        return name, reached[name], False
    tops = {_finite(shift, name) for name, (shift, _) in crossings.items()}
    if len(tops) != 1:
        raise HeadroomError(f"margins searched over different ranges: {sorted(tops)}")
    return None, tops.pop(), True


def headroom(first_shift_mv, trip_shift_mv):
    """First-limit shift over the sensor's trip shift."""
    first = _finite(first_shift_mv, "first-limit shift")
    trip = _finite(trip_shift_mv, "trip shift")
    if trip <= 0:
        raise HeadroomError(f"the trip shift must be positive, not {trip} mV")
    return first / trip


def check_shifts(drawn_rows, applied_rows, shifts, passes, tolerance=1e-6):
    """The drawn DELVTO in V, checked against each value read back after its alter.

    drawn_rows are (pass, value), one per pass, all equal. applied_rows are (pass, shift
    in mV, value), one per pass and shift, each the drawn value plus its shift.
    """
    if sorted(row[0] for row in drawn_rows) != list(range(passes)) or any(len(row) != 2 for row in drawn_rows):
        raise HeadroomError(f"expected one drawn DELVTO for each of {passes} passes, got {drawn_rows!r}")
    drawn = {_finite(value, "drawn DELVTO") for _, value in drawn_rows}
    if max(drawn) - min(drawn) > tolerance:
        raise HeadroomError(f"the drawn DELVTO differs between passes: {sorted(drawn)}")
    drawn = min(drawn)
    expected = sorted((index, float(shift)) for index in range(passes) for shift in shifts)
    if any(len(row) != 3 for row in applied_rows) or sorted((row[0], row[1]) for row in applied_rows) != expected:
        raise HeadroomError(f"expected one DELVTO read-back for each pass and shift, got {len(applied_rows)} rows")
    for index, shift, applied in applied_rows:
        if abs(_finite(applied, "DELVTO") - drawn - shift / 1000) > tolerance:
            raise HeadroomError(f"the load's DELVTO reads {applied} V after a {shift:g} mV shift "
                                f"from {drawn} V in pass {index:g}")
    return drawn


def check_weakens(rows, shifts):
    """Load currents in A, one per shift, checked to fall with every step of the shift.

    rows are (shift in mV, current), the current flowing from the load into the node it
    pulls up, which must be positive.
    """
    if any(len(row) != 2 for row in rows) or [row[0] for row in rows] != [float(shift) for shift in shifts]:
        raise HeadroomError(f"expected one load current for each shift in order, got {len(rows)} rows")
    currents = [_finite(current, "load current") for _, current in rows]
    if min(currents) <= 0:
        raise HeadroomError(f"the load sources no current into its node: {min(currents)} A")
    for (low, before), (high, after) in zip(rows, rows[1:]):
        if not after < before:
            raise HeadroomError(f"the load's current rises from {before} A at {low:g} mV to "
                                f"{after} A at {high:g} mV, so the shift does not weaken it")
    return currents
