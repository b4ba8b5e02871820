"""Large-signal settling of a fully differential folded-cascode OTA.

After H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi and K. Mafinezhad, "Modified
Model for Settling Behavior of Operational Amplifiers in Nanoscale CMOS", IEEE
Transactions on Circuits and Systems II, 2009; equation numbers are the paper's.
The critically and over-damped linear phases are our own, joined the same way.
The paper writes the slewing output with both signs (eqs. 17 and 29); here
every phase is written for a positive-going output and the step's sign is
carried through. SI units throughout.
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

__all__ = [
    "AmplifierParameters",
    "Joint",
    "Settling",
    "CRITICAL_DAMPING_TOLERANCE",
    "gain_from_decibels",
    "closed_loop_poles",
    "final_value",
    "folding_node_time_constant",
    "slewing_voltage",
    "slewing_slope",
    "slew_end_voltage",
    "slew_end_time",
    "underdamped_step_response",
    "step_response",
    "join",
    "settling_time_numerical",
    "settling_time_approximate",
    "settling_times",
    "output_waveform",
]

#: |delta - 1| at or below which the linear phase is taken as critically damped.
CRITICAL_DAMPING_TOLERANCE = 1e-4


def _positive(name: str, value) -> float:
    """Return value as a float, or raise ValueError unless it is finite and > 0."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return number


def _finite(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def gain_from_decibels(gain_db: float) -> float:
    """Voltage gain in V/V from a gain in dB (20 log10)."""
    return 10.0 ** (_finite("gain_db", gain_db) / 20.0)


def closed_loop_poles(A0: float, beta: float, omega_p1: float,
                      omega_p2: float) -> tuple[float, float]:
    """Natural frequency and damping of the closed loop, the paper's eqs. (20), (21).

    Returns (omega_n, delta) for the open loop of eq. (18) with DC gain A0 and
    poles omega_p1, omega_p2 (rad/s), closed with feedback factor beta.
    """
    A0 = _positive("A0", A0)
    beta = _positive("beta", beta)
    omega_p1 = _positive("omega_p1", omega_p1)
    omega_p2 = _positive("omega_p2", omega_p2)
    omega_n = math.sqrt((1.0 + A0 * beta) * omega_p1 * omega_p2)  # eq. (20)
    delta = (omega_p1 + omega_p2) / (2.0 * omega_n)  # eq. (21)
    return omega_n, delta


@dataclass(frozen=True)
class AmplifierParameters:
    """Parameters of the folded-cascode OTA in its feedback loop (the paper's Table I).

    I0: half the tail current, A (the tail is 2*I0; each output slews at I0/CL).
    I1: cascode (output-branch) current at rest, A; must exceed I0 so that M5
        stays on while slewing (Section II, eq. 4).
    beta1, VDsat1: transconductance parameter (A/V^2) and velocity-saturation
        voltage (V) of the input pair M1, M2.
    beta5, VDsat5: the same for the cascodes M5, M6; beta5*VDsat5 is their
        transconductance in the velocity-saturation model of eq. (2).
    C2: folding-node capacitance (drain of M3, M4), F.
    CL: total output capacitance per side, F.
    feedback_factor: beta of eq. (19), in (0, 1].
    A0: open-loop DC gain, V/V (see gain_from_decibels).
    delta, omega_n: damping and natural frequency (rad/s) of the closed loop,
        eqs. (20), (21); use from_poles() to give omega_p1 and omega_p2 instead.
    """

    I0: float
    I1: float
    beta1: float
    VDsat1: float
    beta5: float
    VDsat5: float
    C2: float
    CL: float
    feedback_factor: float
    A0: float
    delta: float
    omega_n: float

    def __post_init__(self) -> None:
        for field in dataclasses.fields(self):
            value = _positive(field.name, getattr(self, field.name))
            object.__setattr__(self, field.name, value)
        if self.feedback_factor > 1.0:
            raise ValueError(
                f"feedback_factor must be in (0, 1], got {self.feedback_factor!r}")
        if self.I1 <= self.I0:
            raise ValueError(
                f"I1 ({self.I1!r} A) must exceed I0 ({self.I0!r} A): otherwise the "
                "cascode M5 turns off while slewing and the slewing model "
                "(Section II, eq. 4) does not hold")

    @classmethod
    def from_poles(cls, *, omega_p1: float, omega_p2: float,
                   **kwargs) -> "AmplifierParameters":
        """Build the parameters from the open-loop poles (eq. 18) instead of delta, omega_n."""
        omega_n, delta = closed_loop_poles(kwargs["A0"], kwargs["feedback_factor"],
                                           omega_p1, omega_p2)
        return cls(delta=delta, omega_n=omega_n, **kwargs)

    def replace(self, **changes) -> "AmplifierParameters":
        """A copy with some fields changed (validated again)."""
        return dataclasses.replace(self, **changes)

    @property
    def regime(self) -> str:
        """'underdamped', 'critically damped' or 'overdamped' (delta <, ==, > 1)."""
        if abs(self.delta - 1.0) <= CRITICAL_DAMPING_TOLERANCE:
            return "critically damped"
        return "underdamped" if self.delta < 1.0 else "overdamped"


# --------------------------------------------------------------------------
# Section II: velocity-saturated slewing
# --------------------------------------------------------------------------

def folding_node_time_constant(p: AmplifierParameters) -> float:
    """C2 / (beta5 * VDsat5), the time constant of the folding node in eqs. (7), (13), (17)."""
    return p.C2 / (p.beta5 * p.VDsat5)


def slewing_voltage(t, p: AmplifierParameters):
    """Differential output while slewing, V_o,sr(t), the paper's eq. (17).

    Written positive-going (the magnitude of eq. 17, as used in eq. 29):
        V_o,sr(t) = 2 I0 t / CL - 2 C2 I0 / (CL beta5 VDsat5) * (1 - exp(-beta5 VDsat5 t / C2))
    The second term is the charge that the folding node C2 takes while M5's
    source moves (eqs. 7-16).  t is in seconds from the start of the step, t >= 0.
    """
    t = np.asarray(t, dtype=float)
    tau2 = folding_node_time_constant(p)
    rate = 2.0 * p.I0 / p.CL
    return rate * (t + tau2 * np.expm1(-t / tau2))


def slewing_slope(t, p: AmplifierParameters):
    """dV_o,sr/dt, the paper's eq. (35): 2 I0 / CL * (1 - exp(-beta5 VDsat5 t / C2))."""
    t = np.asarray(t, dtype=float)
    tau2 = folding_node_time_constant(p)
    return -2.0 * p.I0 / p.CL * np.expm1(-t / tau2)


def slew_end_voltage(p: AmplifierParameters, V_step: float) -> float:
    """Differential output at the end of slewing, V_sr0, the paper's eq. (31).

    Slewing ends when M2 is about to turn on while M1, velocity saturated,
    carries the whole tail 2*I0: the input pair then needs the differential
    input 2 I0 / (beta1 VDsat1) + VDsat1 / 2, so
        V_sr0 = (V_id - 2 I0 / (beta1 VDsat1) - VDsat1 / 2) / beta,
    with V_id = |V_step| the differential input step.  A result <= 0 means the
    step is too small to slew.
    """
    V_id = abs(_finite("V_step", V_step))
    overdrive = 2.0 * p.I0 / (p.beta1 * p.VDsat1) + p.VDsat1 / 2.0
    return (V_id - overdrive) / p.feedback_factor


def slew_end_time(p: AmplifierParameters, V_sr0: float) -> float:
    """Time t_sr at which slewing reaches V_sr0, the paper's eq. (32).

        t_sr = C2/(beta5 VDsat5) * W(-exp(-(V_sr0 CL beta5 VDsat5 + 2 C2 I0) / (2 C2 I0)))
               + C2/(beta5 VDsat5) + V_sr0 CL / (2 I0)

    The argument of W lies in (-1/e, 0), where W has two real branches; the
    principal branch (k = 0) is taken because it alone gives
    W = -exp(-t_sr * beta5 VDsat5 / C2) in (-1, 0), i.e. a real t_sr > 0
    (the k = -1 branch gives W < -1, i.e. t_sr < 0).
    """
    V_sr0 = _finite("V_sr0", V_sr0)
    if V_sr0 <= 0.0:
        return 0.0
    tau2 = folding_node_time_constant(p)
    rate = 2.0 * p.I0 / p.CL
    a = V_sr0 / (rate * tau2)
    w = lambertw(-math.exp(-(a + 1.0)), k=0)
    t_sr = tau2 * float(w.real) + tau2 + V_sr0 / rate
    # W0 loses digits near its branch point (tiny V_sr0): polish eq. (17) = V_sr0
    # with Newton steps, which leaves the eq. (32) value unchanged otherwise.
    if not t_sr > 0.0:
        t_sr = math.sqrt(2.0 * tau2 * V_sr0 / rate)  # eq. (17) for t << tau2
    for _ in range(4):
        slope = float(slewing_slope(t_sr, p))
        if slope <= 0.0:
            break
        t_sr -= (float(slewing_voltage(t_sr, p)) - V_sr0) / slope
    return t_sr


# --------------------------------------------------------------------------
# Section III: two-pole linear phase
# --------------------------------------------------------------------------

def final_value(p: AmplifierParameters, V_step: float) -> float:
    """Final differential output V_o,final = V_step A0 / (1 + beta A0), the DC gain of eq. (19)."""
    V_step = _finite("V_step", V_step)
    return V_step * p.A0 / (1.0 + p.feedback_factor * p.A0)


def underdamped_step_response(t, delta: float, omega_n: float):
    """Normalised step response of eq. (22), 1 - A exp(-delta omega_n t) sin(omega t + phi).

    A, omega and phi are eqs. (23)-(25).  Valid for 0 < delta < 1, t >= 0.
    """
    delta = _positive("delta", delta)
    omega_n = _positive("omega_n", omega_n)
    if delta >= 1.0:
        raise ValueError(f"eq. (22) needs 0 < delta < 1, got {delta!r}")
    t = np.asarray(t, dtype=float)
    A = 1.0 / math.sqrt(1.0 - delta ** 2)  # eq. (23)
    omega = omega_n * math.sqrt(1.0 - delta ** 2)  # eq. (24)
    phi = math.acos(delta)  # eq. (25)
    return 1.0 - A * np.exp(-delta * omega_n * t) * np.sin(omega * t + phi)


def step_response(t, delta: float, omega_n: float):
    """Normalised step response of eq. (19) for any delta > 0 (critical and over-damped: our extension)."""
    delta = _positive("delta", delta)
    omega_n = _positive("omega_n", omega_n)
    if delta < 1.0 - CRITICAL_DAMPING_TOLERANCE:
        return underdamped_step_response(t, delta, omega_n)
    t = np.asarray(t, dtype=float)
    if delta <= 1.0 + CRITICAL_DAMPING_TOLERANCE:
        return 1.0 - (1.0 + omega_n * t) * np.exp(-omega_n * t)
    root = math.sqrt(delta ** 2 - 1.0)
    s1, s2 = omega_n * (delta - root), omega_n * (delta + root)
    return 1.0 - (s2 * np.exp(-s1 * t) - s1 * np.exp(-s2 * t)) / (s2 - s1)


# --------------------------------------------------------------------------
# Section IV: the joint of slewing and linear phase
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Joint:
    """Slewing joined to the linear phase with equal value and slope (eqs. 26-35).

    All voltages are magnitudes of the positive-going response; sign is the
    sign of the step.  The linear phase is written as its error
    e(t) = V_o,final - V_o,lin(t) for t >= t_sr:

    * underdamped (eq. 37):  e = V_in A exp(-delta omega_n (t - t_d)) sin(omega (t - t_d) + phi)
    * critically damped:     e = (c0 + c1 (t - t_sr)) exp(-omega_n (t - t_sr))
    * over-damped:           e = a exp(-s1 (t - t_sr)) + b exp(-s2 (t - t_sr)), s1 < s2

    coefficients holds (c0, c1) or (a, b, s1, s2); t_d and V_in are None
    unless underdamped.
    """

    parameters: AmplifierParameters
    V_step: float
    sign: float
    V_final: float
    t_sr: float
    V_sr0: float
    V_srp: float
    regime: str
    slewing: bool
    t_d: float | None = None
    V_in: float | None = None
    coefficients: tuple = ()

    # -- linear-phase constants of eqs. (23)-(25), underdamped only ----------
    def _underdamped(self) -> float:
        if self.regime != "underdamped":
            raise ValueError(f"A, omega and phi (eqs. 23-25) need delta < 1; this joint is {self.regime}")
        return self.parameters.delta

    @property
    def A(self) -> float:
        """Eq. (23)."""
        return 1.0 / math.sqrt(1.0 - self._underdamped() ** 2)

    @property
    def omega(self) -> float:
        """Eq. (24)."""
        return self.parameters.omega_n * math.sqrt(1.0 - self._underdamped() ** 2)

    @property
    def phi(self) -> float:
        """Eq. (25)."""
        return math.acos(self._underdamped())

    # -- waveform -----------------------------------------------------------
    def linear_error(self, t):
        """e(t) = V_o,final - V_o,lin(t), eq. (37) and its extension to delta >= 1."""
        t = np.asarray(t, dtype=float)
        p = self.parameters
        if self.regime == "underdamped":
            x = t - self.t_d
            return (self.V_in * self.A * np.exp(-p.delta * p.omega_n * x)
                    * np.sin(self.omega * x + self.phi))
        x = t - self.t_sr
        if self.regime == "critically damped":
            c0, c1 = self.coefficients
            return (c0 + c1 * x) * np.exp(-p.omega_n * x)
        a, b, s1, s2 = self.coefficients
        return a * np.exp(-s1 * x) + b * np.exp(-s2 * x)

    def linear_error_slope(self, t):
        """de/dt of the linear phase (its negative is dV_o,lin/dt)."""
        t = np.asarray(t, dtype=float)
        p = self.parameters
        if self.regime == "underdamped":
            x = t - self.t_d
            # d/dt of eq. (37); the phase of eq. (30) reduces to omega x,
            # since phi = arctan(omega / (delta omega_n)).
            return (-self.V_in * self.A * p.omega_n
                    * np.exp(-p.delta * p.omega_n * x) * np.sin(self.omega * x))
        x = t - self.t_sr
        if self.regime == "critically damped":
            c0, c1 = self.coefficients
            return (c1 - p.omega_n * (c0 + c1 * x)) * np.exp(-p.omega_n * x)
        a, b, s1, s2 = self.coefficients
        return -a * s1 * np.exp(-s1 * x) - b * s2 * np.exp(-s2 * x)

    def error(self, t):
        """V_o,final - V_o(t) of the joined, positive-going response, for t >= 0."""
        t = np.asarray(t, dtype=float)
        slewing = self.V_final - slewing_voltage(np.maximum(t, 0.0), self.parameters)
        return np.where(t < self.t_sr, slewing, self.linear_error(np.maximum(t, self.t_sr)))

    def voltage(self, t):
        """Differential output V_o(t) with the sign of the step; 0 before the step (t < 0)."""
        t = np.asarray(t, dtype=float)
        return np.where(t < 0.0, 0.0, self.sign * (self.V_final - self.error(t)))


def join(p: AmplifierParameters, V_step: float) -> Joint:
    """Join the slewing (eq. 17) to the linear phase with equal value and slope.

    Slew end from eqs. (31), (32); slope there from eq. (35).  For the
    underdamped phase, t_d and V_in follow eqs. (33), (34); eq. (33)'s arctan
    is taken in (0, pi) (atan2), the quadrant in which V_in > 0 and the linear
    response is still rising at the joint.

    For delta >= 1 (our extension) the paper's delayed step cannot always meet
    both conditions, so the linear phase is the general solution of the same
    second-order loop, e = V_o,final - V_o,lin, with its two constants set by
    e(t_sr) = V_o,final - V_sr0 and de/dt(t_sr) = -V_srp (see doc/model.md).

    A step too small to slew (V_sr0 <= 0 in eq. 31) gives pure linear settling
    from rest: t_sr = 0, V_sr0 = V_srp = 0 (and t_d = 0, V_in = V_o,final).
    """
    V_step = _finite("V_step", V_step)
    if V_step == 0.0:
        raise ValueError("V_step is zero: there is nothing to settle")
    sign = 1.0 if V_step > 0.0 else -1.0
    V_final = abs(final_value(p, V_step))
    V_sr0 = slew_end_voltage(p, V_step)
    slewing = V_sr0 > 0.0
    if slewing:
        t_sr = slew_end_time(p, V_sr0)
        V_srp = float(slewing_slope(t_sr, p))  # eq. (35)
    else:
        t_sr, V_sr0, V_srp = 0.0, 0.0, 0.0
    remaining = V_final - V_sr0
    if remaining <= 0.0:
        raise ValueError(
            f"slewing would reach {V_sr0:.4g} V, past the final value {V_final:.4g} V "
            "(gain A0 too low for this step): the model does not apply")
    common = dict(parameters=p, V_step=V_step, sign=sign, V_final=V_final,
                  t_sr=t_sr, V_sr0=V_sr0, V_srp=V_srp, regime=p.regime,
                  slewing=slewing)
    delta, omega_n = p.delta, p.omega_n
    if p.regime == "underdamped":
        A = 1.0 / math.sqrt(1.0 - delta ** 2)
        omega = omega_n * math.sqrt(1.0 - delta ** 2)
        phi = math.acos(delta)
        angle = math.atan2(V_srp * math.sin(phi),
                           omega_n * remaining - V_srp * math.cos(phi))  # eq. (33)
        t_d = t_sr - angle / omega
        x = t_sr - t_d
        V_in = remaining / (A * math.exp(-delta * omega_n * x)
                            * math.sin(omega * x + phi))  # eq. (34)
        return Joint(t_d=t_d, V_in=V_in, **common)
    if p.regime == "critically damped":
        c0 = remaining
        c1 = omega_n * remaining - V_srp
        return Joint(coefficients=(c0, c1), **common)
    root = math.sqrt(delta ** 2 - 1.0)
    s1, s2 = omega_n * (delta - root), omega_n * (delta + root)
    a = (s2 * remaining - V_srp) / (s2 - s1)
    b = (V_srp - s1 * remaining) / (s2 - s1)
    return Joint(coefficients=(a, b, s1, s2), **common)


# --------------------------------------------------------------------------
# Section IV: settling time
# --------------------------------------------------------------------------

def _linear_extrema(joint: Joint, epsilon: float) -> list[float]:
    """Times after t_sr where the linear error has a local extremum: for the
    underdamped phase only the last peak outside the band and its neighbours
    (or the first peak, if none is outside).  Between consecutive extrema the
    error is monotonic."""
    p = joint.parameters
    times: list[float] = []
    if joint.regime == "underdamped":
        # de/dt ~ sin(omega (t - t_d)): extrema at t_k = t_d + k pi / omega,
        # where |e| = V_in exp(-k pi delta / sqrt(1 - delta^2)), falling with k.
        # Only the last peak outside the band and its neighbours matter.
        def t_k(k: int) -> float:
            return joint.t_d + k * math.pi / joint.omega

        k_first = math.floor((joint.t_sr - joint.t_d) * joint.omega / math.pi) + 1
        while t_k(k_first) <= joint.t_sr:  # guard against rounding
            k_first += 1
        decay = math.pi * p.delta / math.sqrt(1.0 - p.delta ** 2)
        k_last = math.floor(math.log(joint.V_in / epsilon) / decay)  # last peak >= epsilon
        if k_last >= k_first:
            times = [t_k(k) for k in (k_last - 1, k_last, k_last + 1) if k >= k_first]
        else:
            times = [t_k(k_first)]
    elif joint.regime == "critically damped":
        c0, c1 = joint.coefficients
        if c1 != 0.0:
            x = 1.0 / p.omega_n - c0 / c1
            if x > 0.0:
                times.append(joint.t_sr + x)
    else:
        a, b, s1, s2 = joint.coefficients
        if a != 0.0 and -s2 * b / (s1 * a) > 0.0:
            x = math.log(-s2 * b / (s1 * a)) / (s2 - s1)
            if x > 0.0:
                times.append(joint.t_sr + x)
    return times


def _check_epsilon(epsilon) -> float:
    return _positive("epsilon", epsilon)


def settling_time_numerical(joint: Joint, epsilon: float) -> float:
    """Settling time of eqs. (36), (37): the last exit of the joined waveform from the band.

    epsilon is the half-width of the error band in volts of differential
    output, |V_o,final - V_o(t)| < epsilon for all t > t_set (eq. 36).  The
    time is counted from the input step.  The search runs on the whole joined
    waveform (slewing included), between the extrema of the error, so a late
    overshoot peak that leaves the band is never missed.
    """
    epsilon = _check_epsilon(epsilon)
    points = ([0.0] if joint.t_sr > 0.0 else []) + [joint.t_sr]
    points += _linear_extrema(joint, epsilon)
    errors = np.atleast_1d(joint.error(np.array(points)))
    outside = np.nonzero(np.abs(errors) >= epsilon)[0]
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    t_lo, e_lo = points[i], float(errors[i])
    if i + 1 < len(points):
        t_hi = points[i + 1]
    else:  # monotonic tail to zero after the last extremum
        t_hi = max(t_lo, settling_time_approximate(joint, epsilon))
        span = max(t_hi - t_lo, 1.0 / joint.parameters.omega_n)
        while abs(float(joint.error(t_hi))) >= epsilon:
            t_hi += span
            span *= 2.0
    level = math.copysign(epsilon, e_lo)
    return float(brentq(lambda t: float(joint.error(t)) - level, t_lo, t_hi,
                        xtol=1e-22, rtol=1e-14, maxiter=500))


def _bound_exit(c0: float, c1: float, s: float, epsilon: float) -> float:
    """Last x at which the bound (c0 + c1 x) exp(-s x) equals epsilon (c0, c1 >= 0).

    Solved with the k = -1 branch of Lambert W: of the two roots of
    u exp(-u) = z, it gives the later one (u >= 1, past the bound's peak).
    Returns -inf if the bound stays below epsilon everywhere.
    """
    if c1 == 0.0:
        return math.log(c0 / epsilon) / s if c0 > 0.0 else -math.inf
    u0 = s * c0 / c1
    z = epsilon * s / c1 * math.exp(-u0)
    if z > 1.0 / math.e:
        return -math.inf
    u = -float(lambertw(-z, k=-1).real)
    return (u - u0) / s


def settling_time_approximate(joint: Joint, epsilon: float) -> float:
    """Settling time from an envelope of the linear error, eqs. (38), (39).

    Underdamped (the paper): t_set = ln(V_in A / epsilon) / (delta omega_n) + t_d.
    Like eq. (38) it bounds |sin| by 1, so it overestimates, by up to
    ln(A) / (delta omega_n); A = 1/sqrt(1 - delta^2) grows without limit as
    delta -> 1, and so does that overestimate.

    Our extension to delta >= 1 writes the linear error from the joint
    (x = t - t_sr, D = V_o,final - V_sr0, k = delta omega_n D - V_srp,
    Omega = omega_n sqrt(delta^2 - 1)) as
    e = exp(-delta omega_n x) (D cosh(Omega x) + k sinh(Omega x) / Omega)
    and bounds it by the same expression with |D| and |k| (exact when the
    approach is monotonic; continuous at delta = 1).  Critically damped this is
    (|D| + |k| x) exp(-omega_n x) = epsilon, solved in closed form with the
    k = -1 branch of Lambert W; over-damped it is solved by bracketing.
    If the bound is already inside the band at t_sr, the exit lies in the
    slewing phase and is found there exactly.
    """
    epsilon = _check_epsilon(epsilon)
    p = joint.parameters
    if joint.regime == "underdamped":
        t_set = (math.log(joint.V_in * joint.A / epsilon) / (p.delta * p.omega_n)
                 + joint.t_d)  # eq. (39)
    elif joint.regime == "critically damped":
        c0, c1 = joint.coefficients
        t_set = joint.t_sr + _bound_exit(abs(c0), abs(c1), p.omega_n, epsilon)
    else:
        _, _, s1, s2 = joint.coefficients
        remaining = joint.V_final - joint.V_sr0
        Omega = p.omega_n * math.sqrt(p.delta ** 2 - 1.0)
        k = p.delta * p.omega_n * remaining - joint.V_srp
        # cosh, sinh as exponentials of the two poles, free of overflow
        P = abs(remaining) + abs(k) / Omega
        Q = abs(remaining) - abs(k) / Omega

        def excess(x: float) -> float:
            return 0.5 * (P * math.exp(-s1 * x) + Q * math.exp(-s2 * x)) - epsilon

        x_lo = 0.0
        if Q < 0.0:  # the bound rises to a peak first
            x_lo = max(0.0, math.log(-s2 * Q / (s1 * P)) / (s2 - s1))
        if excess(x_lo) < 0.0:
            x = -math.inf
        else:
            x_hi = max(x_lo, math.log(P / epsilon) / s1)  # bound <= P exp(-s1 x)
            while excess(x_hi) > 0.0:
                x_hi = 2.0 * x_hi + 1.0 / s1
            x = brentq(excess, x_lo, x_hi, xtol=1e-22, rtol=1e-14, maxiter=500)
        t_set = joint.t_sr + x
    if t_set >= joint.t_sr:
        return t_set
    # The envelope is inside the band from t_sr on: the exit is during slewing.
    if joint.V_final < epsilon:
        return 0.0
    return float(brentq(lambda t: float(joint.error(t)) - epsilon, 0.0, joint.t_sr,
                        xtol=1e-22, rtol=1e-14, maxiter=500))


@dataclass(frozen=True)
class Settling:
    """Settling of one step: the joint, the band, and both settling times (s, from the step)."""

    joint: Joint
    epsilon: float
    numerical: float
    approximate: float

    @property
    def slewing_time(self) -> float:
        """t_sr, the end of slewing (0 without slewing)."""
        return self.joint.t_sr

    @property
    def linear_time(self) -> float:
        """Numerical settling time less the slewing time."""
        return self.numerical - self.joint.t_sr


def settling_times(p: AmplifierParameters, V_step: float, *,
                   epsilon: float | None = None,
                   relative_error: float | None = None) -> Settling:
    """Numerical (eq. 37) and approximate (eq. 39) settling times of one step.

    Give exactly one of
      epsilon: the band of eq. (36) in volts of differential output (the
               paper's Tables II and III use 0.0005 and 0.01 in this sense,
               i.e. 0.5 mV and 10 mV, see doc/model.md);
      relative_error: the band as a fraction of |V_o,final| (e.g. 0.0005
               for 0.05% of the final value, as the specification counts it).
    """
    if (epsilon is None) == (relative_error is None):
        raise ValueError("give exactly one of epsilon (volts) and relative_error")
    joint = join(p, V_step)
    if epsilon is None:
        epsilon = _positive("relative_error", relative_error) * joint.V_final
    epsilon = _check_epsilon(epsilon)
    return Settling(joint=joint, epsilon=epsilon,
                    numerical=settling_time_numerical(joint, epsilon),
                    approximate=settling_time_approximate(joint, epsilon))


def output_waveform(p: AmplifierParameters, V_step: float, t):
    """The whole differential output V_o(t) for a step V_step applied at t = 0.

    Slewing (eq. 17) up to t_sr, then the joined linear phase; 0 for t < 0.
    t is an array of times in seconds; the result has its shape.
    """
    return join(p, V_step).voltage(t)
