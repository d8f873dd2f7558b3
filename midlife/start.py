"""Initial guesses for the storage nodes of the periphery."""

# Internal nets of the kit's sg13g2_dfrbpq_1 with Q high and CLK low: the slave
# (net5 to net1 to Q) holds 1, and the open master holds D = 1.
HOLD_FLOP_HIGH = (("net5", 1), ("net2", 0), ("net1", 0), ("net6", 0), ("net4", 1))


def hold_flop(timing, vdd, card=".nodeset"):
    """Start of the hold header's flop in the timing block at timing, with the header on.

    card is .nodeset for a guess, or .ic to hold the nodes through the operating point.
    """
    nodes = [f"v({timing}.xhf.{net})={level * vdd}" for net, level in HOLD_FLOP_HIGH]
    nodes.append(f"v({timing}.hold_q)={vdd}")
    return f"{card} " + " ".join(nodes)


def sense_amp(amplifier, vdd):
    """Nodeset of a sense amplifier's output latch at amplifier, holding DOUT low."""
    return f".nodeset v({amplifier}.hold)=0 v({amplifier}.hold_b)={vdd}"


def fresh_sensors(column, cells, vdd):
    """Nodeset of every sensor in the column at column in its fresh state (q high)."""
    return ".nodeset " + " ".join(f"v({column}.{q})={vdd} v({column}.{qb})=0" for _, _, q, qb in cells)
