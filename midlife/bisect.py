"""Figures of the parallel trip-shift bisection."""

import math


class BisectError(ValueError):
    pass


def _finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BisectError(f"{what} is not a finite number: {value!r}")
    return float(value)


def trips_mv(results, cells):
    """Trip shift of each cell in mV, the middle of its last interval.

    results holds one row (cell, low, high) per cell, in volts, as the bench prints them.
    """
    if len(results) != cells:
        raise BisectError(f"{len(results)} results for {cells} cells")
    trips = [None] * cells
    for row in results:
        if len(row) != 3:
            raise BisectError(f"a result row needs cell, low and high: {row!r}")
        cell = _finite(row[0], "cell")
        if not cell.is_integer():
            raise BisectError(f"cell {cell} is not a whole number")
        index = int(cell)
        low, high = _finite(row[1], "low"), _finite(row[2], "high")
        if not 0 <= index < cells or trips[index] is not None:
            raise BisectError(f"cell {index} is out of range or repeated")
        if high < low:
            raise BisectError(f"cell {index}: the interval {low} to {high} is reversed")
        trips[index] = 500.0 * (low + high)
    return trips


def fraction_at_or_below(trips, threshold_mv):
    """Fraction of the cells whose trip lies at or below the threshold."""
    if not trips:
        raise BisectError("no cells")
    threshold = _finite(threshold_mv, "threshold")
    return sum(1 for t in trips if _finite(t, "trip") <= threshold) / len(trips)


def largest_magnitude(voltages):
    """Largest distance from ground among the node voltages."""
    if not voltages:
        raise BisectError("no node voltages")
    return max(abs(_finite(v, "node voltage")) for v in voltages)


def at_bracket_edge(trips, low_mv, high_mv, steps):
    """Cells whose trip sits in the first or last interval of the bracket."""
    if not trips:
        raise BisectError("no cells")
    low, high = _finite(low_mv, "bracket low"), _finite(high_mv, "bracket high")
    if not high > low or not isinstance(steps, int) or steps < 1:
        raise BisectError(f"bracket {low} to {high} mV in {steps} steps")
    width = (high - low) / 2 ** steps
    return sum(1 for t in trips if _finite(t, "trip") <= low + width or t >= high - width)


def capacitance_ff(charge_fc, q_before, q_after, qb_before, qb_after):
    """Node capacitances in fF from the voltage steps a known charge made on each node."""
    charge = _finite(charge_fc, "charge")
    capacitances = []
    for before, after, name in ((q_before, q_after, "q"), (qb_before, qb_after, "qb")):
        step = _finite(after, name) - _finite(before, name)
        if step <= 0:
            raise BisectError(f"the {name} node did not rise under a positive charge ({step} V)")
        capacitances.append(charge / step)
    return tuple(capacitances)
