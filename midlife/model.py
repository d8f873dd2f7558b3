"""Trip model of the sensor population"""

import math
import pathlib
import re
from statistics import NormalDist

NORMAL = NormalDist()

# Sigma of the median of N normal draws over sigma / sqrt(N), sqrt(pi / 2) rounded
READBACK_FACTOR = 1.25

# ngspice mismatch library of the kit and the parameters of its DELVTO draw
MISMATCH_LIBRARY = pathlib.Path("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
MODEL_LIBRARY = pathlib.Path("libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib")
MISMATCH_PARAMETERS = {"sg13_lv_nmos": "sg13g2_lv_nmos_delvto_mm",
                       "sg13_lv_pmos": "sg13g2_lv_pmos_delvto_mm"}


class ModelError(ValueError):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _positive(value, what):
    value = _finite(value, what)
    if not value > 0:
        raise ModelError(f"{what} must be positive, got {value}")
    return value


class TripModel:
    """One sensor's power-up decision from its two hold noise margins.

    At the decision supply each state's hold SNM is taken as linear in the P1 shift s,

        SNM0(s) = mu0 + v0 s        (q = 0, the tripped state)
        SNM1(s) = mu1 + v1 s        (q = 1, the fresh state)

    and the cell powers up in the state with the larger margin. Mismatch adds a normal
    error of sigma sigma_d to SNM0 - SNM1, so the probability that a sensor has tripped
    at shift s is

        P(s) = Phi(((mu0 - mu1) + s (v0 - v1)) / sigma_d)

    which reaches 0.5 at the trip shift s_trip = -(mu0 - mu1) / (v0 - v1) and spreads
    with sigma_trip = sigma_d / |v0 - v1|. Margins and sigma_d are in mV, the slopes
    in mV of SNM per mV of shift. Aging weakens P1, so v0 must exceed v1.
    """

    def __init__(self, mu0, mu1, v0, v1, sigma_d):
        self.mu0 = _finite(mu0, "mu0")
        self.mu1 = _finite(mu1, "mu1")
        self.v0 = _finite(v0, "v0")
        self.v1 = _finite(v1, "v1")
        self.sigma_d = _positive(sigma_d, "sigma_d")
        if not self.v0 > self.v1:
            raise ModelError(f"v0 = {self.v0} does not exceed v1 = {self.v1}, so the margin "
                             "difference does not grow with the shift")

    def probability(self, shift_mv):
        """P(s) = Phi(((mu0 - mu1) + s (v0 - v1)) / sigma_d)"""
        shift = _finite(shift_mv, "shift")
        return NORMAL.cdf(((self.mu0 - self.mu1) + shift * (self.v0 - self.v1)) / self.sigma_d)

    @property
    def trip_shift(self):
        """s_trip = -(mu0 - mu1) / (v0 - v1), in mV"""
        return -(self.mu0 - self.mu1) / (self.v0 - self.v1)

    @property
    def trip_sigma(self):
        """sigma_trip = sigma_d / |v0 - v1|, in mV"""
        return self.sigma_d / abs(self.v0 - self.v1)


def readback_sigma(sigma_trip_mv, count):
    """Sigma of the shift read back from the tripped fraction of `count` sensors.

    sigma_N = 1.25 sigma_trip / sqrt(N), the spread of a median of N draws.
    """
    sigma = _positive(sigma_trip_mv, "trip sigma")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelError(f"sensor count must be a whole number of at least 1, got {count!r}")
    return READBACK_FACTOR * sigma / math.sqrt(count)


def confidence(sigma_trip_mv, count, window_mv):
    """Probability that `count` sensors read the shift back within +-window.

    C = 2 Phi(window / sigma_N) - 1
    """
    window = _positive(window_mv, "window")
    return 2 * NORMAL.cdf(window / readback_sigma(sigma_trip_mv, count)) - 1


def sensors_needed(sigma_trip_mv, window_mv, target):
    """Smallest count N whose confidence for +-window reaches the target.

    N = ceil((1.25 sigma_trip z / window)^2) with z = Phi^-1((1 + target) / 2).
    """
    target = _finite(target, "target confidence")
    if not 0 < target < 1:
        raise ModelError(f"target confidence must lie between 0 and 1, got {target}")
    window = _positive(window_mv, "window")
    sigma = _positive(sigma_trip_mv, "trip sigma")
    z = NORMAL.inv_cdf((1 + target) / 2)
    count = max(1, math.ceil((READBACK_FACTOR * sigma * z / window) ** 2))

    # Step off the float edge of the ceiling
    while count > 1 and confidence(sigma, count - 1, window) >= target:
        count -= 1
    while confidence(sigma, count, window) < target:
        count += 1
    return count


def linear_fit(shifts_mv, values_mv):
    """Least-squares line through (shift, value): returns (intercept, slope, worst residual)."""
    if len(shifts_mv) != len(values_mv):
        raise ModelError(f"{len(shifts_mv)} shifts for {len(values_mv)} values")
    points = [(_finite(s, "shift"), _finite(v, "margin")) for s, v in zip(shifts_mv, values_mv)]
    if len({s for s, _ in points}) < 2:
        raise ModelError("a line needs margins at two different shifts at least")
    count = len(points)
    mean_s = sum(s for s, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    slope = (sum((s - mean_s) * (v - mean_v) for s, v in points)
             / sum((s - mean_s) ** 2 for s, _ in points))
    intercept = mean_v - slope * mean_s
    residual = max(abs(v - intercept - slope * s) for s, v in points)
    return intercept, slope, residual


def fit_margins(table):
    """mu0, v0, mu1, v1 and the worst residual from {shift: (snm1, snm0)}, all in mV.

    A state that has closed (a margin of zero) at any shift is outside the linear model
    and fails.
    """
    if not table:
        raise ModelError("no margins")
    shifts = sorted(table)
    for shift in shifts:
        if len(table[shift]) != 2:
            raise ModelError(f"the margins at {shift} mV need both states: {table[shift]!r}")
        for name, value in zip(("q1", "q0"), table[shift]):
            if not _finite(value, f"{name} margin at {shift} mV") > 0:
                raise ModelError(f"the {name} state has no hold margin at {shift} mV")
    mu1, v1, residual1 = linear_fit(shifts, [table[s][0] for s in shifts])
    mu0, v0, residual0 = linear_fit(shifts, [table[s][1] for s in shifts])
    return mu0, v0, mu1, v1, max(residual0, residual1)


def crossing(table):
    """Shift in mV at which the two fitted margins are equal."""
    mu0, v0, mu1, v1, _ = fit_margins(table)
    if not v0 > v1:
        raise ModelError(f"v0 = {v0} does not exceed v1 = {v1}, so the margins never cross")
    return -(mu0 - mu1) / (v0 - v1)


def pelgrom_sigma(coefficient_mv_um, width_m, length_m):
    """sigma_VT = A_VT / sqrt(W L), in mV, with W and L in metres."""
    coefficient = _positive(coefficient_mv_um, "Pelgrom coefficient")
    area = _positive(width_m, "width") * _positive(length_m, "length") * 1e12
    return coefficient / math.sqrt(area)


def difference_sigma(sensitivities, sigmas_mv):
    """sigma_d, the sigma of SNM0 - SNM1 in mV, from each device's threshold mismatch.

    sensitivities maps each device to (dSNM0/dVT, dSNM1/dVT) and sigmas_mv to its sigma_VT.
    One device moves both margins, so its share is taken on the difference:

        sigma_d^2 = sum_i ((dSNM0/dVT_i - dSNM1/dVT_i) sigma_VT_i)^2
    """
    if not sensitivities or set(sensitivities) != set(sigmas_mv):
        raise ModelError(f"sensitivities for {sorted(sensitivities)} but sigmas for {sorted(sigmas_mv)}")
    total = 0.0
    for device, pair in sensitivities.items():
        if len(pair) != 2:
            raise ModelError(f"{device} needs a sensitivity for each state: {pair!r}")
        ds0, ds1 = (_finite(value, f"{device} sensitivity") for value in pair)
        total += ((ds0 - ds1) * _positive(sigmas_mv[device], f"{device} sigma")) ** 2
    return math.sqrt(total)


def sensitivity(low_mv, high_mv, step_mv):
    """Central difference of a margin over a threshold step of +-step."""
    return (_finite(high_mv, "margin") - _finite(low_mv, "margin")) / (2 * _positive(step_mv, "step"))


def _parameter(text, name):
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"expected one .param {name} in the mismatch library, found {len(found)}")
    return float(found[0])


def kit_mismatch(kit):
    """Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos in mV um, from the kit.

    SG13G2 Process Specification (Rev. 1.2), Attachment A (Measurement Conditions), A.am
    "MOS Transistor Matching Coefficient", defines the coefficient by sigma(dVT) = k A^-0.5,
    but its tables of sections 2.1 (NMOS) and 2.2 (PMOS) give no figure for it. The
    figures are therefore read from the kit's ngspice mismatch library, and the model
    library is checked to draw each device's DELVTO with exactly that coefficient over
    sqrt(W L) in um^2, as the mismatch samples do. Mobility (factuo), width and length
    mismatch of the same library are left out of the model.
    """
    kit = pathlib.Path(kit)
    try:
        parameters = (kit / MISMATCH_LIBRARY).read_text()
        models = (kit / MODEL_LIBRARY).read_text()
    except OSError as error:
        raise ModelError(f"the kit's mismatch library cannot be read: {error}") from None
    draws = set(re.findall(r"delvto\s*=\s*'agauss\(0,\s*(\w+)/sqrt\(m\*l\*w\*1e12\)", models))
    if draws != set(MISMATCH_PARAMETERS.values()):
        raise ModelError("the model library does not draw DELVTO as the coefficient over sqrt(W L): "
                         f"found {sorted(draws)}")
    coefficients = {}
    for device, name in MISMATCH_PARAMETERS.items():
        coefficients[device] = 1000 * _positive(_parameter(parameters, name), name)
    return coefficients


def steepest_segment(points):
    """Largest slope magnitude between neighbouring points of [(x, y), ...], sorted by x."""
    if len(points) < 2:
        raise ModelError("a slope needs two points at least")
    ordered = sorted((_finite(x, "x"), _finite(y, "y")) for x, y in points)
    slopes = []
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x1 == x0:
            raise ModelError(f"two points at {x0}")
        slopes.append((y1 - y0) / (x1 - x0))
    return max(slopes, key=abs)


def temperature_tolerance(slope_mv_per_k, readback_mv, window_mv, target, range_k):
    """Poll temperature error in K that the +-window population figure can bear.

    It is the error whose trip drift, added to the population's half-width at the
    target confidence (z sigma_N), just fills the window:
    dT = (window - z sigma_N) / |dtrip/dT|. It is zero when the population alone fills
    the window, and no more than the temperature range, since a poll is never further
    than that from the temperature assumed for it.
    """
    slope = abs(_finite(slope_mv_per_k, "temperature slope"))
    span = _positive(range_k, "temperature range")
    margin = _positive(window_mv, "window") - NORMAL.inv_cdf((1 + target) / 2) * _positive(readback_mv, "read-back sigma")
    if margin <= 0:
        return 0.0
    if slope * span <= margin:
        return span
    return margin / slope


def bracket(points, target):
    """The neighbouring pair of (x, y) points, sorted by x, whose y values enclose the target.

    Returns ((x0, y0), (x1, y1)) or None when no pair encloses it.
    """
    ordered = sorted((_finite(x, "x"), _finite(y, "y")) for x, y in points)
    for low, high in zip(ordered, ordered[1:]):
        if (low[1] - target) * (high[1] - target) <= 0:
            return low, high
    return None


def nearest(points, target):
    """The (x, y) point whose y lies nearest the target."""
    if not points:
        raise ModelError("no points")
    return min(((_finite(x, "x"), _finite(y, "y")) for x, y in points), key=lambda p: abs(p[1] - target))
