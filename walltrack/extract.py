"""Model parameters from block simulations: device-law fits and small-signal readings."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from .measure import MeasureError


def _vectors(*arrays, complex_values=False):
    kind = complex if complex_values else float
    out = [np.asarray(array, kind) for array in arrays]
    size = out[0].size
    for array in out:
        if array.ndim != 1 or array.size != size or size < 3:
            raise MeasureError("expected equal 1-D vectors of three points or more")
        if not np.all(np.isfinite(array)):
            raise MeasureError("data hold NaN or infinity")
    return out


# velocity-saturated device law

def device_current(overdrive, beta, vdsat):
    """Saturation current by the paper's eq. (1) with V_DS above V_DSAT.

    Square law below V_DSAT, linear in the overdrive above it (eq. 2), zero
    below threshold.
    """
    overdrive = np.maximum(np.asarray(overdrive, float), 0.0)
    least = np.minimum(overdrive, vdsat)
    return beta * (overdrive * least - least ** 2 / 2)


def pair_current(vid, tail, beta, vdsat):
    """Current of the side of a pair that rises with vid, both sides under device_current."""
    out = np.empty(np.size(vid))
    for k, v in enumerate(np.atleast_1d(np.asarray(vid, float))):
        half = abs(v) / 2

        def balance(common):
            return device_current(common + half, beta, vdsat) + device_current(common - half, beta, vdsat) - tail

        high = half + math.sqrt(2 * tail / beta) + tail / (beta * vdsat) + vdsat
        common = brentq(balance, -half, high, xtol=1e-14, maxiter=500)
        on = float(device_current(common + half, beta, vdsat))
        out[k] = on if v >= 0 else tail - on
    return out


def fit_pair(vid, rising, falling):
    """beta and VDsat of a differential pair from its two currents against the input.

    `rising` must grow with vid. The law is fitted to the rising side's share
    of the two, so that the tail may move with the input by up to 10%. The
    sweep must steer at least 95% of the tail to each side.
    """
    vid, rising, falling = _vectors(vid, rising, falling)
    order = np.argsort(vid)
    vid, rising, falling = vid[order], rising[order], falling[order]
    tail = rising + falling
    if not np.all(tail > 0):
        raise MeasureError("the pair carries no current")
    if np.max(tail) > 1.1 * np.min(tail):
        raise MeasureError("the pair's two currents do not add up to one tail")
    share = rising / tail
    if share[-1] < share[0]:
        raise MeasureError("the rising side falls with its input: the sign is swapped")
    if share[0] > 0.05 or share[-1] < 0.95:
        raise MeasureError("the sweep does not steer the tail to both sides")

    middle = int(np.argmin(np.abs(vid)))
    gm = 2 * float(np.gradient(share, vid)[middle]) * tail[middle]
    if not gm > 0:
        raise MeasureError("no transconductance at the centre of the sweep")
    steered = float(np.interp(0.99, share, vid))
    vdsat0 = max(2 * (steered - tail[middle] / gm), 0.02)

    # The law is fitted in units of the tail (beta / tail, the same VDsat).
    # Eq. (31) holds only while the device that takes the whole tail is
    # velocity saturated, VDsat^2 <= 2 tail / beta, so VDsat is fitted as a
    # fraction of that bound. At the bound the pair is a square-law pair.
    def law(x):
        beta = math.exp(x[0])
        return beta, x[1] * math.sqrt(2 / beta)

    def residual(x):
        return pair_current(vid, 1.0, *law(x)) - share

    beta0 = gm / vdsat0 / tail[middle]
    start = [math.log(beta0), min(vdsat0 / math.sqrt(2 / beta0), 0.99)]
    fit = least_squares(residual, start, bounds=([-np.inf, 1e-3], [np.inf, 1.0]), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    beta, vdsat = law(fit.x)
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    return float(beta * tail[middle]), float(vdsat), rms


def fit_saturated(vgs, current):
    """beta VDsat and V_T + VDsat/2 of a velocity-saturated device from its current against its gate drive.

    Above V_DSAT the law of eq. (2) is a straight line, I = beta VDsat (V_GS - V_T - VDsat/2),
    so a least-squares line over the sweep gives its slope and its intercept.
    """
    vgs, current = _vectors(vgs, current)
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    if current[-1] < current[0]:
        raise MeasureError("the current falls as the gate drive rises: the sign is swapped")
    if not current[-1] > 0 or vgs[-1] == vgs[0]:
        raise MeasureError("the device carries no current across the sweep")
    slope, intercept = np.polyfit(vgs, current, 1)
    if not slope > 0:
        raise MeasureError("no transconductance in the sweep")
    residual = current - (slope * vgs + intercept)
    rms = float(np.sqrt(np.mean(residual ** 2)) / np.max(current))
    return float(slope), float(-intercept / slope), rms


# small-signal readings

def open_loop_poles(frequency, gain, feedback):
    """A0, omega_p1 and omega_p2 of the paper's two-pole open loop (eq. 18) from a measured gain.

    1/A = (1 + s (1/omega_p1 + 1/omega_p2) + s^2/(omega_p1 omega_p2))/A0 is
    fitted by least squares from the first point, which must lie well below
    the first pole, up to where the loop gain feedback*|A| falls to unity.
    """
    frequency, = _vectors(frequency)
    gain, = _vectors(gain, complex_values=True)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not 0 < feedback <= 1:
        raise MeasureError(f"feedback factor {feedback} lies outside (0, 1]")
    unity = np.nonzero(feedback * np.abs(gain) < 1)[0]
    if unity.size == 0:
        raise MeasureError("the loop gain never falls to unity")
    within = unity[0]
    if within < 5:
        raise MeasureError("too few points below the loop's unity gain")
    omega = 2 * np.pi * frequency[:within]
    inverse = 1 / gain[:within]
    # the first point stands for DC, corrected once by the quadratic term
    constant = inverse.real[0]
    for _ in range(2):
        quadratic = np.sum((constant - inverse.real) * omega ** 2) / np.sum(omega ** 4)
        constant = inverse.real[0] + quadratic * omega[0] ** 2
    linear = np.sum(inverse.imag * omega) / np.sum(omega ** 2)
    if not constant > 0:
        raise MeasureError("the gain's sign or DC level can't be read")
    linear, quadratic = linear / constant, quadratic / constant
    discriminant = linear ** 2 - 4 * quadratic
    if not (linear > 0 and quadratic > 0 and discriminant > 0):
        raise MeasureError("the gain has no two real poles below the loop's unity gain")
    slow = (linear + math.sqrt(discriminant)) / 2
    fast = (linear - math.sqrt(discriminant)) / 2
    model = 1 / (constant * (1 + linear * 1j * omega - quadratic * omega ** 2))
    rms = float(np.sqrt(np.mean(np.abs(model / gain[:within] - 1) ** 2)))
    return float(1 / constant), 1 / slow, 1 / fast, rms


def gain_bandwidth(frequency, gain):
    """|A| omega over the band where a one-pole roll-off holds: ten times the -3 dB corner to a fifth of unity gain."""
    frequency, = _vectors(frequency)
    gain, = _vectors(gain, complex_values=True)
    magnitude = np.abs(gain)
    low = magnitude[0]
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    unity = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or unity.size == 0:
        raise MeasureError("the gain never falls past its corner and unity")
    corner, crossover = frequency[below[0]], frequency[unity[0]]
    band = (frequency >= 10 * corner) & (frequency <= crossover / 5)
    if np.count_nonzero(band) < 3:
        raise MeasureError("no one-pole band between the corner and unity gain")
    product = magnitude[band] * 2 * np.pi * frequency[band]
    spread = float(np.max(product) / np.min(product) - 1)
    return float(np.median(product)), low, spread


def capacitance(frequency, admittance, low, high):
    """Im(Y)/omega, the median over low to high Hz, and its spread there."""
    frequency, = _vectors(frequency)
    admittance, = _vectors(admittance, complex_values=True)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than three points between {low:g} and {high:g} Hz")
    value = admittance.imag[band] / (2 * np.pi * frequency[band])
    median = float(np.median(value))
    if not median > 0:
        raise MeasureError("the node shows no capacitance")
    return median, float(np.max(np.abs(value / median - 1)))


def feedback_factor(output, top, injected, share):
    """beta of top = beta output - share injected, by least squares over the points given."""
    output, top, injected = _vectors(output, top, injected, complex_values=True)
    if not 0 <= share < 1:
        raise MeasureError(f"injected share {share} lies outside [0, 1)")
    target = top + share * injected
    beta = float(np.real(np.vdot(output, target) / np.vdot(output, output)))
    if not 0 < beta <= 1:
        raise MeasureError(f"feedback factor {beta:.4f} lies outside (0, 1]")
    return beta


# slow tail

def late_tail(time, error, high, low, when):
    """The error at `when` that an exponential through the linear phase leaves.

    A line is fitted to log|error| over the last stretch where it falls from
    `high` to `low`, and extrapolated to `when`. Returns the time constant,
    the extrapolated error and the error itself at `when`, with its sign.
    """
    time, error = _vectors(time, error)
    if not 0 < low < high:
        raise MeasureError("the window needs 0 < low < high")
    magnitude = np.abs(error)
    above_high = np.nonzero(magnitude > high)[0]
    above_low = np.nonzero(magnitude > low)[0]
    if above_high.size == 0 or above_low.size == 0:
        raise MeasureError("the error never falls through the window")
    first, last = above_high[-1] + 1, above_low[-1]
    if last - first < 3:
        raise MeasureError("too few points between the window's levels")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the waveform")
    slope, intercept = np.polyfit(time[first:last + 1], np.log(magnitude[first:last + 1]), 1)
    if not slope < 0:
        raise MeasureError("the error does not decay through the window")
    sign = np.sign(error[last])
    fitted = float(sign * math.exp(intercept + slope * when))
    return -1 / float(slope), fitted, float(np.interp(when, time, error))
