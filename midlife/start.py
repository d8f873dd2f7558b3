"""Start states of the storage nodes of the macro's blocks."""

# Every line is an .ic, not a .nodeset. The decks' operating points fall back to gmin
# stepping at every corner, which drops nodesets, and only .ic holds a node there.

# Internal nets of the kit's sg13g2_dfrbpq_1 with Q high and CLK low: the slave
# (net5 to net1 to Q) holds 1, and the open master holds D = 1.
HOLD_FLOP_HIGH = (("net5", 1), ("net2", 0), ("net1", 0), ("net6", 0), ("net4", 1))


def hold_flop(timing, vdd):
    """The hold header's flop in the timing block at timing, set as in normal operation."""
    nodes = [f"v({timing}.xhf.{net})={level * vdd}" for net, level in HOLD_FLOP_HIGH]
    nodes.append(f"v({timing}.hold_q)={vdd}")
    return ".ic " + " ".join(nodes)


def sense_amp(amplifier, vdd):
    """A sense amplifier at amplifier with SAE low: latch nodes at VDD, DOUT latched low.

    With SAE low the latch nodes follow the precharged bitlines, so VDD is the value
    they take anyway.
    """
    return (f".ic v({amplifier}.sense_t)={vdd} v({amplifier}.sense_c)={vdd} "
            f"v({amplifier}.hold)=0 v({amplifier}.hold_b)={vdd}")


def fresh_sensors(column, cells, vdd):
    """Every sensor of the column at column in its fresh state (q high)."""
    return ".ic " + " ".join(f"v({column}.{q})={vdd} v({column}.{qb})=0" for _, _, q, qb in cells)


def data_cell(cell, vdd):
    """A data cell at cell holding q = 0."""
    return f".ic v({cell}.q)=0 v({cell}.qb)={vdd}"
