"""Input offset of the sense amplifier from a bisection of the bitline split."""

import math

# Bracket and step count of the bisection, in mV of v(bl) - v(blb) at SAE
LOW_MV = -100.0
HIGH_MV = 100.0
STEPS = 10

# DOUT must sit outside this band of VDD to count as a decision
LOW_LEVEL, HIGH_LEVEL = 0.1, 0.9

# The split at SAE may differ from the one asked for by this much
SPLIT_TOLERANCE_MV = 1.0
SPLIT_TOLERANCE = 0.05

# ngspice echoes six digits, so a split asked for is read back within this
ASKED_TOLERANCE_MV = 0.001


class OffsetError(ValueError):
    pass


def resolution_mv(low=LOW_MV, high=HIGH_MV, steps=STEPS):
    """Width of the last interval of the bisection."""
    return (high - low) / 2 ** steps


def decision(dout, vdd):
    """True for DOUT high, False for low; a level between the two is an error."""
    for value, name in ((dout, "dout"), (vdd, "vdd")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"{name} is not a finite number: {value!r}")
    if vdd <= 0:
        raise OffsetError(f"vdd is {vdd} V")
    if dout >= HIGH_LEVEL * vdd:
        return True
    if dout <= LOW_LEVEL * vdd:
        return False
    raise OffsetError(f"dout at {dout} V is neither low nor high at vdd {vdd} V")


def check_split(asked_mv, split_mv):
    if not math.isfinite(split_mv):
        raise OffsetError(f"the split at SAE is not a finite number: {split_mv!r}")
    if abs(split_mv - asked_mv) > SPLIT_TOLERANCE_MV + SPLIT_TOLERANCE * abs(asked_mv):
        raise OffsetError(f"the split at SAE was {split_mv:.3f} mV for {asked_mv:.3f} mV asked")


def offset_mv(ends, steps, vdd, low=LOW_MV, high=HIGH_MV, count=STEPS):
    """Offset in mV, the middle of the last interval, from the bench's records.

    ends holds the rows (split asked, dout, split at SAE) of the two bracket ends and steps
    the rows (index, split asked, dout, split at SAE) of the bisection, volts as printed. DOUT
    must be low at the low end and high at the high end, every step must ask for the middle of
    the interval that the earlier steps left, and every split must be the one asked for.
    """
    if len(ends) != 2 or any(len(row) != 3 for row in ends):
        raise OffsetError(f"expected two end records of three numbers, got {ends!r}")
    (low_dv, low_dout, low_split), (high_dv, high_dout, high_split) = ends
    for asked, at in ((low_dv, low), (high_dv, high)):
        if not isinstance(asked, (int, float)) or abs(1000 * asked - at) > ASKED_TOLERANCE_MV:
            raise OffsetError(f"an end record asks for {asked!r} V, the bracket end is {at} mV")
    check_split(1000 * low_dv, 1000 * low_split)
    check_split(1000 * high_dv, 1000 * high_split)
    if decision(low_dout, vdd) or not decision(high_dout, vdd):
        raise OffsetError(f"dout does not change over the bracket {low} to {high} mV "
                          f"({low_dout} V and {high_dout} V), so the offset lies outside it")

    if len(steps) != count:
        raise OffsetError(f"{len(steps)} bisection steps for {count}")
    for number, row in enumerate(steps):
        if len(row) != 4:
            raise OffsetError(f"a step record needs index, split, dout and split at SAE: {row!r}")
        index, asked, dout, split = row
        if index != number:
            raise OffsetError(f"step {index!r} where step {number} was due")
        middle = (low + high) / 2
        if not isinstance(asked, (int, float)) or abs(1000 * asked - middle) > ASKED_TOLERANCE_MV:
            raise OffsetError(f"step {number} asked for {asked!r} V, the middle of {low} to {high} mV is {middle} mV")
        check_split(middle, 1000 * split)
        if decision(dout, vdd):
            high = middle
        else:
            low = middle
    return (low + high) / 2
