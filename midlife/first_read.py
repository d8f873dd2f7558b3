"""Figures of the first poll read."""

import math

from midlife import logic_wave

STATE_FIELDS = ("restore_ns", "hold_ns", "read_ns", "vdd_s", "vdd_s_low", "q", "qb", "sout", "final")


class FirstReadError(ValueError):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FirstReadError(f"{what} is not a finite number: {value!r}")
    return float(value)


def read_states(rows, shifts, vdd):
    """The STATE records, one for each shift in mV, as {shift: figures}.

    A row holds the shift, the restore, hold-header and wordline times in seconds,
    VDD_S at the wordline's rise and its lowest value while the wordline is high (no
    higher than the first), q and qb at the rise, SOUT before the next edge and q - qb at the end of the run. Times
    come back in ns. A missing, repeated, garbled or unordered row raises FirstReadError.
    """
    _finite(vdd, "VDD")
    states = {}
    for row in rows:
        if len(row) != 1 + len(STATE_FIELDS):
            raise FirstReadError(f"a state row needs {1 + len(STATE_FIELDS)} numbers: {row!r}")
        shift = _finite(row[0], "shift")
        if shift in states:
            raise FirstReadError(f"two state rows for {shift:g} mV")
        values = dict(zip(STATE_FIELDS, (_finite(v, name) for name, v in zip(STATE_FIELDS, row[1:]))))
        for name in ("restore_ns", "hold_ns", "read_ns"):
            values[name] *= 1e9
        if not 0 < values["restore_ns"] < values["read_ns"]:
            raise FirstReadError(f"at {shift:g} mV the read at {values['read_ns']:.3f} ns does not "
                                 f"follow the restore at {values['restore_ns']:.3f} ns")
        # the minimum is taken on time points, the value at the rise by interpolation
        values["vdd_s_low"] = min(values["vdd_s_low"], values["vdd_s"])
        states[shift] = values
    if sorted(states) != sorted(float(s) for s in shifts):
        raise FirstReadError(f"state rows for {sorted(states)} mV, expected {sorted(shifts)}")
    return states


def trip_move(trip_read_mv, trip_plain_mv):
    """How far the read moves the trip, in mV."""
    return abs(_finite(trip_read_mv, "trip with the read") - _finite(trip_plain_mv, "trip without it"))


def read_errors(states, reads, vdd):
    """Reads whose SOUT differs from the state the cell settles in.

    states are from read_states and reads are READ records (step, shift, SOUT, q - qb).
    SOUT is 1 for a tripped cell, which ends with q below qb; an undecided SOUT or an
    undecided cell counts as an error.
    """
    if not states or not reads:
        raise FirstReadError("no reads to judge")
    cases = [(state["sout"], state["final"]) for state in states.values()]
    for row in reads:
        if len(row) != 4:
            raise FirstReadError(f"a read row needs step, shift, SOUT and q - qb: {row!r}")
        cases.append((_finite(row[2], "SOUT"), _finite(row[3], "q - qb")))
    errors = 0
    for sout, final in cases:
        level = logic_wave.level(sout, vdd)
        if level is None or abs(final) < vdd / 2 or level != int(final < 0):
            errors += 1
    return errors
