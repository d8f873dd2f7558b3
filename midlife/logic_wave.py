"""Read and judge the waveforms of the logic co-simulation."""

import math
import pathlib

import numpy as np

# A level is decided only outside the middle 80% of the swing.
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


class WaveError(ValueError):
    pass


def read_table(path, required):
    """Read a wrdata table with a header line and return (time, signals)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"waveform file {path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveError(f"{path}: the first column must be time")
        missing = [name for name in required if name not in header]
        if missing:
            raise WaveError(f"{path}: no column for {', '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    signals = {name: data[:, header.index(name)] for name in required}
    return time, signals


def value_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"{when * 1e9:.3f} ns is outside the simulated time")
    return float(np.interp(when, time, wave))


def level(voltage, vdd):
    """Return 0 or 1, or None where the voltage is between the thresholds."""
    if voltage <= LOW_FRACTION * vdd:
        return 0
    if voltage >= HIGH_FRACTION * vdd:
        return 1
    return None


def word(time, signals, prefix, width, when, vdd):
    """Sample a bus, bit 0 in the signal PREFIX0; fail on an undecided bit."""
    value = 0
    for bit in range(width):
        name = f"{prefix}{bit}"
        state = level(value_at(time, signals[name], when), vdd)
        if state is None:
            raise WaveError(f"{name} is undecided at {when * 1e9:.3f} ns")
        value |= state << bit
    return value


def crossings(time, wave, threshold, rising):
    """Interpolated times at which the wave crosses the threshold."""
    above = wave >= threshold
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    start, end = wave[index], wave[index + 1]
    fraction = (threshold - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, wave, edge, end, vdd):
    """Time from edge until the wave stays within 10% of VDD of its final rail.

    Returns None when the decided level at the edge equals the final one.
    The final level, taken at end, must be decided.
    """
    final = level(value_at(time, wave, end), vdd)
    if final is None:
        raise WaveError(f"undecided level at {end * 1e9:.3f} ns")
    if level(value_at(time, wave, edge), vdd) == final:
        return None
    rail = vdd if final else 0.0
    window = np.where((time >= edge) & (time <= end))[0]
    outside = window[np.abs(wave[window] - rail) > LOW_FRACTION * vdd]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveError("the wave never settles")
    bound = rail - LOW_FRACTION * vdd if final else rail + LOW_FRACTION * vdd
    start, stop = wave[last], wave[last + 1]
    fraction = (bound - start) / (stop - start) if stop != start else 1.0
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return settled - edge


def poll_cycles(busy_before, busy_after, trip_before, pattern):
    """Edges from the one that starts a poll to the first that sees its result.

    busy_before[k] and trip_before[k] are sampled at rising edge k, and
    busy_after[k] shortly after it. The poll starts at the first edge where
    busy goes from low to high.
    """
    count = len(busy_before)
    if len(busy_after) != count or len(trip_before) != count:
        raise WaveError("samples of unequal length")
    start = None
    for edge in range(count):
        if busy_before[edge] == 0 and busy_after[edge] == 1:
            start = edge
            break
    if start is None:
        raise WaveError("no poll starts")
    for edge in range(start + 1, count):
        if busy_before[edge] == 0 and trip_before[edge] == pattern:
            return edge - start
    raise WaveError("the poll result never appears")


def worst(values):
    """Largest of the values, ignoring None; fail if there is none."""
    found = [value for value in values if value is not None]
    if not found:
        raise WaveError("nothing to judge")
    result = max(found)
    if math.isnan(result):
        raise WaveError("not a number")
    return result
