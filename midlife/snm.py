"""Static noise margin from forced-node transfer curves"""

import os
import sys

import numpy as np

MIN_POINTS = 20


class CurveError(ValueError):
    pass


def _check_curve(inputs, outputs, name):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise CurveError(f"{name}: input and output must be 1-D arrays of one length")
    if inputs.size < MIN_POINTS:
        raise CurveError(f"{name}: {inputs.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise CurveError(f"{name}: not every value is finite")
    if np.any(np.diff(inputs) <= 0):
        raise CurveError(f"{name}: the forced input must rise strictly")
    return inputs, outputs


def lobes(forward_in, forward_out, backward_in, backward_out, points=4001):
    """Largest squares in both lobes of the butterfly plot.

    The butterfly plane has qb on x and q on y. The forward curve is
    q = f(qb) (qb forced), the backward curve qb = g(q) (q forced).
    Returns (snm_q1, snm_q0) in the units of the curves: the side of the
    largest square in the lobe of the state q = 1 (upper left) and q = 0
    (lower right). A lobe that has closed comes back as zero.
    """
    qb_f, q_f = _check_curve(forward_in, forward_out, "forward curve")
    q_b, qb_b = _check_curve(backward_in, backward_out, "backward curve")

    # Index both curves by the offset k = y - x of the 45 degree line through
    # each point. A square's diagonal lies on one such line with a corner on
    # each curve, so its side is the x distance between the curves there.
    offset_f = q_f - qb_f
    offset_b = q_b - qb_b
    if np.any(np.diff(offset_f) >= 0) or np.any(np.diff(offset_b) <= 0):
        raise CurveError("a curve rises faster than the diagonal, so it is no inverter curve")

    # Resample both on the offsets they share
    low = max(offset_f.min(), offset_b.min())
    high = min(offset_f.max(), offset_b.max())
    if not high > low:
        raise CurveError("the curves share no diagonal")
    offsets = np.linspace(low, high, points)
    x_forward = np.interp(offsets, offset_f[::-1], qb_f[::-1])
    x_backward = np.interp(offsets, offset_b, qb_b)
    gap = x_forward - x_backward
    return _lobe_sizes(offsets, gap)


def _lobe_sizes(offsets, gap):
    """Largest gap in each lobe, taken only between the stable crossings.

    Beyond a stable crossing the curves part again with the opposite sign
    wherever they stop short of the rails. Such a tail is no lobe, so each
    lobe is searched only from the metastable crossing out to the next one.
    """
    negative = gap < 0
    metastable = np.flatnonzero(negative[:-1] & ~negative[1:])
    if metastable.size > 1:
        raise CurveError("the curves cross more than once near the middle, so they are no inverter pair")

    # Bistable: the q = 1 lobe above the metastable point, the q = 0 lobe below
    if metastable.size == 1:
        middle = metastable[0] + 1
        upper = middle + _run_length(~negative[middle:])
        lower = middle - _run_length(negative[middle - 1::-1])
        return float(gap[middle:upper].max()), float((-gap[lower:middle]).max())

    # Monostable: one lobe closed, the other open up to its stable crossing
    stable = np.flatnonzero(~negative[:-1] & negative[1:])
    if stable.size > 1:
        raise CurveError("the curves cross twice with no metastable point between")
    if stable.size == 1:
        crossing = stable[0] + 1
        if offsets[crossing] >= 0:
            return float(gap[:crossing].max()), 0.0
        return 0.0, float((-gap[crossing:]).max())
    if negative.all():
        return 0.0, float((-gap).max())
    return float(gap.max()), 0.0


def _run_length(flags):
    """Number of leading True values."""
    stops = np.flatnonzero(~flags)
    return int(stops[0]) if stops.size else int(flags.size)


COUNT_WORDS = {2: "two", 3: "three"}


def read_columns(path, count, error=None):
    """Rows of `count` numbers as wrdata writes them with wr_vecnames, as an array.

    Lines that begin with # are skipped, and the first other line must be the header
    of vector names. A missing, empty or garbled file raises `error` (CurveError
    unless another exception class is given).
    """
    error = error or CurveError
    words = COUNT_WORDS.get(count, str(count))
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), start=1)
                 if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise error(f"{path}: empty")

    # Header of names
    number, header = lines[0]
    names = header.split()
    if len(names) != count or any(_is_number(name) for name in names):
        raise error(f"{path}:{number}: expected a header of {words} vector names")

    # Data rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != count:
            raise error(f"{path}:{number}: expected {words} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise error(f"{path}: no data rows")
    return np.array(rows)


def read_curve(path):
    """Two columns (forced input, output) as wrdata writes them with wr_vecnames."""
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(arguments):
    label = arguments[0] if arguments else "hold"
    if len(arguments) > 1 or not label.isidentifier():
        print("usage: python3 -m midlife.snm [LABEL]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        forward = read_curve(os.path.join(folder, "vtc_q.txt"))
        backward = read_curve(os.path.join(folder, "vtc_qb.txt"))
        snm_q1, snm_q0 = lobes(*forward, *backward)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"{label}_snm_q1_mv = {1e3 * snm_q1:.2f}")
    print(f"{label}_snm_q0_mv = {1e3 * snm_q0:.2f}")
    print(f"{label}_snm_mv = {1e3 * min(snm_q1, snm_q0):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
