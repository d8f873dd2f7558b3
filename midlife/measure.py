"""Figures of the macro testbench."""

import math

import numpy as np

from midlife import logic_wave


class MeasureError(ValueError):
    pass


def _window(time, start, stop):
    if len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time holds under two samples, a sample that is not finite, or goes back")
    if not stop > start:
        raise MeasureError(f"window from {start} to {stop} s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")


def mean_power_mw(time, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop, in mW.

    current is the source's branch current, which ngspice counts positive into its
    positive terminal, so a load draws a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time) != len(current) or len(time) < 2:
        raise MeasureError("time and current differ in length or hold under two samples")
    if not (np.all(np.isfinite(current)) and math.isfinite(vdd)):
        raise MeasureError("a current sample or the supply is not finite")
    _window(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = -np.interp(grid, time, current)
    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
    return vdd * charge / (stop - start) * 1e3


def finger_current(waves):
    """Current of a device from the drain currents of its fingers.

    An extracted finger may have its diffusions the other way round, so its drain
    current has the other sign; the fingers carry the device's current together.
    """
    if not waves:
        raise MeasureError("no finger current to add")
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if len({len(wave) for wave in waves}) != 1:
        raise MeasureError("finger currents of unequal length")
    return np.sum(np.abs(waves), axis=0)


def overlap_current_ua(time, first, second, start, stop):
    """Largest current that two devices carry at the same instant, in uA."""
    time = np.asarray(time, dtype=float)
    first = np.abs(np.asarray(first, dtype=float))
    second = np.abs(np.asarray(second, dtype=float))
    if not len(time) == len(first) == len(second):
        raise MeasureError("waves of unequal length")
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    both = np.minimum(first[inside], second[inside])
    if len(both) == 0 or not np.all(np.isfinite(both)):
        raise MeasureError("no finite samples in the window")
    return float(both.max()) * 1e6


def first_crossing(time, wave, threshold, rising, after):
    """Time of the first crossing of threshold after a given time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError("time and wave differ in length or hold under two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise MeasureError("a sample is not finite or time goes back")
    times = logic_wave.crossings(time, wave, threshold, rising)
    times = times[times > after]
    if len(times) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {threshold} V "
                           f"after {after * 1e9:.3f} ns")
    return float(times[0])


def word_errors(got, want, width=16):
    """Wrong bits of a sampled word; an undecided bit (None) counts as wrong."""
    if len(got) != width:
        raise MeasureError(f"{len(got)} bits sampled for a word of {width}")
    if not 0 <= want < 1 << width:
        raise MeasureError(f"expected word {want:#x} does not fit in {width} bits")
    errors = 0
    for bit in range(width):
        expected = (want >> bit) & 1
        value = got[bit]
        if value not in (0, 1, None):
            raise MeasureError(f"bit {bit} has the level {value!r}")
        if value is None or value != expected:
            errors += 1
    return errors


def sample_bits(time, signals, prefix, width, when, vdd):
    """Levels of PREFIX0..PREFIXn at one instant, None where undecided."""
    missing = [f"{prefix}{bit}" for bit in range(width) if f"{prefix}{bit}" not in signals]
    if missing:
        raise MeasureError(f"no wave for {', '.join(missing)}")
    return [logic_wave.level(logic_wave.value_at(time, signals[f"{prefix}{bit}"], when), vdd)
            for bit in range(width)]


def poll_cycles(busy_levels, start):
    """Edges from the one that sampled POLL to the first that samples BUSY low.

    busy_levels[k] is BUSY just before rising edge k; start is the edge that sampled POLL.
    An undecided BUSY level is an error.
    """
    for edge, level in enumerate(busy_levels):
        if level not in (0, 1, None):
            raise MeasureError(f"BUSY has the level {level!r} before edge {edge}")
    if not 0 <= start < len(busy_levels) - 1:
        raise MeasureError(f"poll edge {start} outside the {len(busy_levels)} edges")
    if busy_levels[start + 1] != 1:
        raise MeasureError("BUSY did not rise after the poll edge")
    for edge in range(start + 1, len(busy_levels)):
        level = busy_levels[edge]
        if level is None:
            raise MeasureError(f"BUSY undecided before edge {edge}")
        if level == 0:
            return edge - start
    raise MeasureError("BUSY never fell")


def _band_samples(time, wave, start, stop):
    """Samples of a wave from start to stop, with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave):
        raise MeasureError("time and wave differ in length")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("a sample of the wave is not finite")
    _window(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return grid, np.interp(grid, time, wave)


def _band_crossing(grid, values, index, rail, band):
    """Interpolated instant between samples index and index + 1 where the wave meets the band edge."""
    bound = rail + band if max(values[index], values[index + 1]) > rail + band else rail - band
    start, stop = values[index], values[index + 1]
    fraction = (bound - start) / (stop - start) if stop != start else 0.0
    return float(grid[index] + fraction * (grid[index + 1] - grid[index]))


def settled_at(time, wave, start, stop, rail, band):
    """Instant from which the wave stays within band of rail until stop.

    Returns start if the wave never leaves the band, and fails if it is outside at stop.
    """
    grid, values = _band_samples(time, wave, start, stop)
    outside = np.where(np.abs(values - rail) > band)[0]
    if len(outside) == 0:
        return float(start)
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasureError(f"the wave is {values[-1]:.3f} V at {stop * 1e9:.3f} ns, "
                           f"outside {band:.3f} V of {rail:.3f} V")
    return _band_crossing(grid, values, last, rail, band)


def first_departure(time, wave, start, stop, rail, band):
    """First instant after start at which the wave leaves band of rail, or None if it stays.

    Fails if the wave is outside the band at start.
    """
    grid, values = _band_samples(time, wave, start, stop)
    outside = np.where(np.abs(values - rail) > band)[0]
    if len(outside) == 0:
        return None
    first = outside[0]
    if first == 0:
        raise MeasureError(f"the wave is {values[0]:.3f} V at {start * 1e9:.3f} ns, "
                           f"outside {band:.3f} V of {rail:.3f} V")
    return _band_crossing(grid, values, first - 1, rail, band)


def _bus(signals, prefix, width):
    missing = [f"{prefix}{bit}" for bit in range(width) if f"{prefix}{bit}" not in signals]
    if missing:
        raise MeasureError(f"no wave for {', '.join(missing)}")
    return [signals[f"{prefix}{bit}"] for bit in range(width)]


def _rail(word, bit, width, vdd):
    if not 0 <= word < 1 << width:
        raise MeasureError(f"word {word:#x} does not fit in {width} bits")
    return vdd if (word >> bit) & 1 else 0.0


# Clock to DOUT is taken from the CLK pin crossing VDD/2 on the rising edge that samples
# a read's address, to the instant from which every DOUT bit stays within 10% of VDD of
# the rail of the word read, and the slowest read counts. DOUT hold is taken from the
# CLK pin crossing VDD/2 on the next rising edge, where the word is sampled, to the first
# instant a DOUT bit leaves that band, and the earliest read counts.

def clock_to_output(time, signals, prefix, width, reads, vdd):
    """Worst clock-to-output time over reads of (edge, sample edge, word), in s.

    Returns (seconds, read index, bit). A bit outside the band of its word at the
    sample edge fails.
    """
    waves = _bus(signals, prefix, width)
    if not reads:
        raise MeasureError("no read to time")
    worst = None
    for index, (edge, sample, word) in enumerate(reads):
        for bit, wave in enumerate(waves):
            rail = _rail(word, bit, width, vdd)
            try:
                delay = settled_at(time, wave, edge, sample, rail, logic_wave.LOW_FRACTION * vdd) - edge
            except MeasureError as error:
                raise MeasureError(f"read {index}, {prefix}{bit}: {error}") from None
            if worst is None or delay > worst[0]:
                worst = (delay, index, bit)
    return worst


def output_hold(time, signals, prefix, width, reads, vdd):
    """Shortest hold over reads of (sample edge, stop, word), in s.

    Returns (seconds, read index, bit), or fails if no bit of any read leaves its band
    before its stop.
    """
    waves = _bus(signals, prefix, width)
    if not reads:
        raise MeasureError("no read to time")
    shortest = None
    for index, (sample, stop, word) in enumerate(reads):
        for bit, wave in enumerate(waves):
            rail = _rail(word, bit, width, vdd)
            try:
                left = first_departure(time, wave, sample, stop, rail, logic_wave.LOW_FRACTION * vdd)
            except MeasureError as error:
                raise MeasureError(f"read {index}, {prefix}{bit}: {error}") from None
            if left is not None and (shortest is None or left - sample < shortest[0]):
                shortest = (left - sample, index, bit)
    if shortest is None:
        raise MeasureError(f"no {prefix} bit changed after any sample edge, so no hold is bounded")
    return shortest
