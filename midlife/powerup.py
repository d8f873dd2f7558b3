"""Figures of the power-up testbench."""

from midlife import logic_wave


class PowerupError(ValueError):
    pass


def sensor_state(q, qb, vdd):
    """1 for a fresh sensor (q high, qb low), 0 for a tripped one, None if undecided."""
    q_level = logic_wave.level(q, vdd)
    qb_level = logic_wave.level(qb, vdd)
    if q_level is None or qb_level is None or q_level == qb_level:
        return None
    return q_level


def powerup_errors(states, trip_bits):
    """Sensors not fresh plus TRIP bits not 0; an undecided state or bit counts as an error."""
    if not states or not trip_bits:
        raise PowerupError("no sensor states or no TRIP bits to judge")
    stale = sum(1 for state in states if state != 1)
    set_bits = sum(1 for bit in trip_bits if bit != 0)
    return stale + set_bits


def busy_cycles(busy_levels):
    """Rising edges after the reset release that sample BUSY high.

    busy_levels[k] is BUSY just before rising edge k, edge 0 being the first after
    the release. BUSY must fall within the edges given and must be decided until it has.
    """
    for edge, level in enumerate(busy_levels):
        if level is None:
            raise PowerupError(f"BUSY undecided before edge {edge}")
        if level == 0:
            return edge
    raise PowerupError(f"BUSY still high after {len(busy_levels)} edges")
