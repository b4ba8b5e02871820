"""Tests of the settling model (walltrack.settling) and the OTA sizing (walltrack.sizing).

The published case is that of H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi,
K. Mafinezhad, "Modified Model for Settling Behavior of Operational Amplifiers
in Nanoscale CMOS", IEEE TCAS-II, 2009: Table I (parameters) and the typical
corner (PTNT, 27 C) of Tables II and III (settling times).  The figures are
typed in here; see doc/model.md for the reading of epsilon and V_o,final.
"""

import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from walltrack import (
    AmplifierParameters,
    closed_loop_poles,
    final_value,
    folding_node_time_constant,
    gain_from_decibels,
    join,
    output_waveform,
    settling_times,
    slew_end_time,
    slew_end_voltage,
    slewing_slope,
    slewing_voltage,
    step_response,
    underdamped_step_response,
)
from walltrack.sizing import SettlingBudget, format_report, size_ota, sizing_table

ROOT = Path(__file__).resolve().parents[1]

# Table I, typical corner, 27 C (V_DD = 1 V).
PUBLISHED = dict(
    I0=0.8e-3 / 2,            # tail 2 I0 = 0.8 mA
    I1=0.5e-3,
    beta1=80e-3,
    VDsat1=98e-3,
    beta5=65e-3,
    VDsat5=120e-3,
    C2=104e-15,
    CL=131e-15,
    feedback_factor=1.0,
    A0=gain_from_decibels(30.17),
    delta=0.58,
    omega_n=54e9,
)
V_STEP = 0.2  # input step of Table I

# Tables II (epsilon = 0.0005) and III (epsilon = 0.01), PTNT 27 C.
SPICE = {0.0005: 185e-12, 0.01: 103.1e-12}
# The paper's own errors w.r.t. SPICE at that corner, percent.
PAPER_NUMERICAL_ERROR = {0.0005: -1.64, 0.01: -3.42}     # eq. (37)
PAPER_APPROXIMATE_ERROR = {0.0005: 6.67, 0.01: -0.49}    # eq. (39)
# Tolerance of eq. (37) against SPICE: the worst error of eq. (37) over all
# nine corners of the same table (Table II: PFNF 85 C, -3.12%; Table III:
# PFNF 85 C, -4.31%).  In every row of both tables eq. (37) is below SPICE.
NUMERICAL_TOLERANCE = {0.0005: 3.12, 0.01: 4.31}
# Tolerance of eq. (39): Section V states that the approximation is always
# within about 10% of simulation.
APPROXIMATE_TOLERANCE = 10.0
EPSILONS = (0.0005, 0.01)


def published(**changes):
    return AmplifierParameters(**{**PUBLISHED, **changes})


def percent(model, reference):
    return (model / reference - 1.0) * 100.0


# ---------------------------------------------------------------- published case

@pytest.mark.parametrize("epsilon", EPSILONS)
def test_published_numerical_against_spice(epsilon):
    """Eq. (37) within the worst eq.-(37) error of its table, and below SPICE as in the tables."""
    s = settling_times(published(), V_STEP, epsilon=epsilon)
    error = percent(s.numerical, SPICE[epsilon])
    assert -NUMERICAL_TOLERANCE[epsilon] <= error < 0.0, error


@pytest.mark.parametrize("epsilon", EPSILONS)
def test_published_approximate_against_spice(epsilon):
    """Eq. (39) within the paper's stated 10% of simulation."""
    s = settling_times(published(), V_STEP, epsilon=epsilon)
    assert abs(percent(s.approximate, SPICE[epsilon])) <= APPROXIMATE_TOLERANCE


@pytest.mark.parametrize("epsilon,formula", list(itertools.product(EPSILONS, ("numerical", "approximate"))))
def test_published_against_paper_model(epsilon, formula):
    """Our figure against the paper's own model figure (SPICE x (1 + stated error)).

    Table I gives delta to two decimals and omega_n to two digits, so the
    paper's model figure must lie within the spread of our model over
    delta 0.575..0.585, omega_n 53.5..54.5 Grad/s and A0 30.165..30.175 dB;
    and our nominal figure within 2% of it (0.86% + 0.93% of rounding in
    delta omega_n, which sets the decay rate).
    """
    stated = PAPER_NUMERICAL_ERROR if formula == "numerical" else PAPER_APPROXIMATE_ERROR
    paper = SPICE[epsilon] * (1.0 + stated[epsilon] / 100.0)
    spread = [
        getattr(settling_times(published(delta=d, omega_n=w, A0=gain_from_decibels(g)),
                               V_STEP, epsilon=epsilon), formula)
        for d, w, g in itertools.product((0.575, 0.585), (53.5e9, 54.5e9), (30.165, 30.175))
    ]
    assert min(spread) <= paper <= max(spread)
    nominal = getattr(settling_times(published(), V_STEP, epsilon=epsilon), formula)
    assert abs(percent(nominal, paper)) <= 2.0


def test_published_epsilon_is_volts_not_relative():
    """The tables reproduce with epsilon as volts of output (eq. 36), not as a
    fraction of V_o,final: that reading lands 30-50% above SPICE."""
    for epsilon in EPSILONS:
        relative = settling_times(published(), V_STEP, relative_error=epsilon)
        assert percent(relative.numerical, SPICE[epsilon]) > 25.0


def test_published_joint_quantities():
    """Eqs. (31), (32), (33)-(35) on the published case."""
    p = published()
    j = join(p, V_STEP)
    overdrive = 2 * 0.4e-3 / (80e-3 * 98e-3) + 98e-3 / 2
    assert j.V_sr0 == pytest.approx(V_STEP - overdrive, rel=1e-12)
    assert j.V_final == pytest.approx(V_STEP * p.A0 / (1 + p.A0), rel=1e-12)
    assert float(slewing_voltage(j.t_sr, p)) == pytest.approx(j.V_sr0, rel=1e-12)
    assert j.V_srp == pytest.approx(float(slewing_slope(j.t_sr, p)), rel=1e-12)
    assert j.slewing and j.regime == "underdamped"
    assert 0.0 < j.t_sr - j.t_d < math.pi / j.omega   # eq. (33) in (0, pi)
    assert j.V_in > 0.0


# ---------------------------------------------------------------- slewing

def test_slew_end_inverts_slewing():
    """Eq. (32) (Lambert W, principal branch) inverts eq. (17), small to large V_sr0."""
    p = published()
    for V_sr0 in (1e-9, 1e-6, 1e-3, 0.05, 0.3, 2.0):
        t_sr = slew_end_time(p, V_sr0)
        assert t_sr > 0.0
        assert float(slewing_voltage(t_sr, p)) == pytest.approx(V_sr0, rel=1e-9)


def test_slewing_lags_classical_ramp_by_folding_node():
    """Eq. (17) starts with zero slope and tends to the ramp 2 I0 / CL delayed by C2 / (beta5 VDsat5)."""
    p = published()
    tau2 = folding_node_time_constant(p)
    rate = 2 * p.I0 / p.CL
    assert float(slewing_slope(0.0, p)) == 0.0
    t = np.linspace(1e-13, 50 * tau2, 50)
    assert np.all(slewing_voltage(t, p) < rate * t)
    assert float(slewing_voltage(50 * tau2, p)) == pytest.approx(rate * 49 * tau2, rel=1e-12)


# ---------------------------------------------------------------- linear phase

def test_closed_loop_poles_roundtrip():
    omega_n, delta = closed_loop_poles(100.0, 0.5, 1e8, 3e10)
    assert omega_n == pytest.approx(math.sqrt(51 * 1e8 * 3e10))
    assert delta == pytest.approx((1e8 + 3e10) / (2 * omega_n))
    p = AmplifierParameters.from_poles(
        omega_p1=1e8, omega_p2=3e10,
        **{k: v for k, v in PUBLISHED.items() if k not in ("delta", "omega_n", "A0", "feedback_factor")},
        A0=100.0, feedback_factor=0.5)
    assert (p.omega_n, p.delta) == pytest.approx((omega_n, delta))


@pytest.mark.parametrize("delta", (0.3, 0.58, 0.6, 1.0, 1.8))
def test_step_response_matches_transfer_function(delta):
    """Eq. (22) and our delta >= 1 forms against the step response of eq. (19)."""
    omega_n = 54e9
    t = np.linspace(0, 12 / omega_n, 400)
    system = signal.lti([omega_n ** 2], [1, 2 * delta * omega_n, omega_n ** 2])
    _, reference = signal.step(system, T=t)
    assert np.allclose(step_response(t, delta, omega_n), reference, atol=1e-9)
    if delta < 1:
        assert np.allclose(underdamped_step_response(t, delta, omega_n), reference, atol=1e-9)


@pytest.mark.parametrize("delta", (0.58, 0.6, 1.0, 1.8))
def test_linear_phase_obeys_loop_equation(delta):
    """After the joint, V_o satisfies V'' + 2 delta omega_n V' + omega_n^2 (V - V_o,final) = 0."""
    p = published(delta=delta)
    j = join(p, V_STEP)
    h = 1e-14
    t = j.t_sr + np.linspace(2 * h, 6 / p.omega_n, 60)
    v = lambda x: j.voltage(x)
    d1 = (v(t + h) - v(t - h)) / (2 * h)
    d2 = (v(t + h) - 2 * v(t) + v(t - h)) / h ** 2
    residual = d2 + 2 * delta * p.omega_n * d1 + p.omega_n ** 2 * (v(t) - j.V_final)
    assert np.max(np.abs(residual)) < 1e-4 * p.omega_n ** 2 * j.V_final


# ---------------------------------------------------------------- the joint

@pytest.mark.parametrize("delta", (0.58, 0.6, 1.0, 1.8))
@pytest.mark.parametrize("V_step", (0.2, 0.6))
def test_joint_continuity(delta, V_step):
    """Eqs. (26), (27): equal value and slope at t_sr, below, at and above delta = 1."""
    p = published(delta=delta)
    j = join(p, V_step)
    assert j.slewing
    t = j.t_sr
    # Each phase's own formula at t_sr.
    v_sr = float(slewing_voltage(t, p))
    v_lin = j.V_final - float(j.linear_error(t))
    assert v_lin == pytest.approx(v_sr, rel=1e-12, abs=1e-15)
    assert -float(j.linear_error_slope(t)) == pytest.approx(float(slewing_slope(t, p)), rel=1e-10)
    # Slopes by central differences of each phase's formula, independent of the analytic ones.
    h = 1e-4 * t
    slope_sr = float(slewing_voltage(t + h, p) - slewing_voltage(t - h, p)) / (2 * h)
    slope_lin = -float(j.linear_error(t + h) - j.linear_error(t - h)) / (2 * h)
    assert slope_lin == pytest.approx(slope_sr, rel=1e-6)
    # The joined waveform: one-sided slopes either side of t_sr agree.
    g = 1e-7 * t
    left = float(j.voltage(t) - j.voltage(t - g)) / g
    right = float(j.voltage(t + g) - j.voltage(t)) / g
    assert right == pytest.approx(left, rel=1e-5)


def test_regimes_continuous_across_critical_damping():
    """The numerical settling time is continuous as delta crosses 1 (underdamped,
    critical, over-damped), and so is our approximation from critical to over-damped.

    Eq. (39) is not continuous there: its bound |sin| <= 1 costs up to
    ln(A) / (delta omega_n), and A = 1 / sqrt(1 - delta^2) diverges as delta -> 1-.
    """
    for epsilon in EPSILONS:
        under, critical, over = [settling_times(published(delta=d), V_STEP, epsilon=epsilon)
                                 for d in (1 - 3e-4, 1.0, 1 + 3e-4)]
        assert [s.joint.regime for s in (under, critical, over)] == \
            ["underdamped", "critically damped", "overdamped"]
        for s in (under, over):
            assert s.numerical == pytest.approx(critical.numerical, rel=1e-3)
        assert over.approximate == pytest.approx(critical.approximate, rel=1e-3)
        assert under.approximate > critical.approximate
        loss = math.log(under.joint.A) / (under.joint.parameters.delta * under.joint.parameters.omega_n)
        assert under.approximate - under.numerical <= loss * (1 + 1e-9)


# ---------------------------------------------------------------- settling time

@pytest.mark.parametrize("delta,beta1", [(0.05, 80e-3), (0.3, 80e-3), (0.58, 80e-3), (0.6, 80e-3),
                                         (1.0, 80e-3), (1.8, 80e-3), (1.0, 800e-3), (1.8, 800e-3)])
@pytest.mark.parametrize("epsilon", EPSILONS)
def test_numerical_settling_is_last_exit(delta, beta1, epsilon):
    """Eq. (37) on the joined waveform against a dense scan; eq. (39) overestimates it (eq. 38).

    beta1 = 800 mA/V^2 ends slewing close to the final value with a steep
    slope, so that the critically and over-damped phases overshoot.
    """
    p = published(delta=delta, beta1=beta1)
    s = settling_times(p, V_STEP, epsilon=epsilon)
    t = np.linspace(0.0, 2 * s.approximate + 1e-12, 400001)
    outside = np.nonzero(np.abs(s.joint.error(t)) >= epsilon)[0]
    last = t[outside[-1]]
    assert last <= s.numerical <= last + (t[1] - t[0])
    assert s.approximate >= s.numerical * (1 - 1e-12)
    assert abs(float(s.joint.error(s.numerical))) == pytest.approx(epsilon, rel=1e-7)


def test_small_step_settles_linearly():
    """A step below the input pair's steering voltage (eq. 31 <= 0) does not slew."""
    p = published()
    threshold = 2 * p.I0 / (p.beta1 * p.VDsat1) + p.VDsat1 / 2
    j = join(p, 0.5 * threshold)
    assert not j.slewing and j.t_sr == 0.0 and j.t_d == 0.0
    assert j.V_in == pytest.approx(j.V_final)
    t = np.linspace(0, 400e-12, 101)
    expected = final_value(p, 0.5 * threshold) * step_response(t, p.delta, p.omega_n)
    assert np.allclose(output_waveform(p, 0.5 * threshold, t), expected, rtol=0, atol=1e-15)
    # Continuous across the threshold of slewing.
    below = settling_times(p, threshold * (1 - 1e-7), epsilon=0.0005)
    above = settling_times(p, threshold * (1 + 1e-7), epsilon=0.0005)
    assert not below.joint.slewing and above.joint.slewing
    assert above.numerical == pytest.approx(below.numerical, rel=1e-5)


@pytest.mark.parametrize("delta", (0.58, 1.0, 1.8))
@pytest.mark.parametrize("V_step", (0.2, -0.2, 0.05))
def test_waveform_reaches_final_value(delta, V_step):
    p = published(delta=delta)
    s = settling_times(p, V_step, relative_error=1e-4)
    expected = V_step * p.A0 / (1 + p.feedback_factor * p.A0)
    late = output_waveform(p, V_step, [30 * s.approximate, 60 * s.approximate])
    assert late == pytest.approx([expected, expected], rel=1e-9)
    assert float(output_waveform(p, V_step, -1e-12)) == 0.0
    assert float(output_waveform(p, V_step, 0.0)) == pytest.approx(0.0, abs=1e-15)


def test_negative_step_mirrors_positive():
    p = published()
    t = np.linspace(0, 300e-12, 301)
    assert np.allclose(output_waveform(p, -V_STEP, t), -output_waveform(p, V_STEP, t), rtol=0, atol=0)
    assert settling_times(p, -V_STEP, epsilon=0.0005).numerical == \
        settling_times(p, V_STEP, epsilon=0.0005).numerical


def _falling(values):
    return all(b < a for a, b in zip(values, values[1:]))


SCALES = (0.6, 0.8, 1.0, 1.25, 1.6, 2.0)


@pytest.mark.parametrize("delta", (0.58, 1.0, 1.8))
def test_settling_falls_as_current_rises(delta):
    """More current settles sooner: the currents and, as in a scaled device,
    beta1, beta5 and so the loop's omega_n scale together (delta unchanged)."""
    times = []
    for scale in SCALES:
        p = published(delta=delta, I0=PUBLISHED["I0"] * scale, I1=PUBLISHED["I1"] * scale,
                      beta1=PUBLISHED["beta1"] * scale, beta5=PUBLISHED["beta5"] * scale,
                      omega_n=PUBLISHED["omega_n"] * scale)
        s = settling_times(p, 0.5, epsilon=0.0005)
        times.append((s.numerical, s.approximate))
    numerical, approximate = zip(*times)
    assert _falling(numerical) and _falling(approximate)


@pytest.mark.parametrize("delta", (0.58, 1.0))
def test_settling_falls_with_tail_current_alone(delta):
    """Tail and cascode currents alone (devices and loop unchanged), up to critical damping."""
    times = [settling_times(published(delta=delta, I0=PUBLISHED["I0"] * k,
                                      I1=PUBLISHED["I1"] * k), 0.5, epsilon=0.0005)
             for k in SCALES]
    assert _falling([s.numerical for s in times]) and _falling([s.approximate for s in times])


def test_overdamped_loop_has_a_best_tail_current():
    """With a slow (over-damped) loop held fixed, more tail current stops paying:
    eq. (31) ends slewing earlier (the input pair needs more overdrive to steer
    2 I0), and the larger remainder V_o,final - V_sr0 is left to the slow pole.
    The settling time therefore has a minimum in I0 (near 1.6x the published
    current here), which the underdamped loop does not show up to 2x."""
    times = [settling_times(published(delta=1.8, I0=PUBLISHED["I0"] * k,
                                      I1=PUBLISHED["I1"] * k), 0.5, epsilon=0.0005).numerical
             for k in SCALES]
    best = int(np.argmin(times))
    assert 0 < best < len(SCALES) - 1
    assert _falling(times[:best + 1]) and not _falling(times[best:])


def test_settling_falls_with_trim_code():
    """Sizing corners: each higher trim code settles sooner."""
    from walltrack.sizing import corner_settling

    allotment = SettlingBudget()
    targets = size_ota(allotment)
    times = [corner_settling(targets, allotment, corner="ss", current_factor=0.6, code=c,
                             budget=None).settling.numerical for c in range(8)]
    assert all(b < a for a, b in zip(times, times[1:]))


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("field,value", [
    ("C2", -104e-15), ("CL", -1e-15), ("CL", 0.0), ("I0", 0.0), ("I1", 0.0),
    ("beta1", float("nan")), ("VDsat5", float("inf")), ("A0", None), ("delta", -0.5),
    ("omega_n", float("nan")), ("feedback_factor", 1.5), ("I1", 0.3e-3),  # I1 <= I0
    ("beta5", "fast"),
])
def test_nonsense_parameters_raise(field, value):
    with pytest.raises(ValueError):
        published(**{field: value})


def test_missing_parameter_raises():
    incomplete = {k: v for k, v in PUBLISHED.items() if k != "C2"}
    with pytest.raises(TypeError):
        AmplifierParameters(**incomplete)


@pytest.mark.parametrize("kwargs", [
    dict(epsilon=0.0), dict(epsilon=-1e-3), dict(epsilon=float("nan")),
    dict(relative_error=float("nan")), dict(), dict(epsilon=1e-3, relative_error=1e-3),
])
def test_nonsense_band_raises(kwargs):
    with pytest.raises(ValueError):
        settling_times(published(), V_STEP, **kwargs)


@pytest.mark.parametrize("V_step", (0.0, float("nan"), float("inf"), None))
def test_nonsense_step_raises(V_step):
    with pytest.raises(ValueError):
        settling_times(published(), V_step, epsilon=0.0005)
    with pytest.raises(ValueError):
        output_waveform(published(), V_step, [0.0, 1e-10])


def test_step_past_final_value_raises():
    """With too little gain the slewing of eq. (31) would overshoot V_o,final: no number."""
    with pytest.raises(ValueError):
        join(published(A0=2.0), 5.0)


def test_slew_end_voltage_of_published_case():
    assert slew_end_voltage(published(), V_STEP) == pytest.approx(0.0489592, rel=1e-5)


# ---------------------------------------------------------------- sizing

def test_sizing_entry_point_runs():
    result = subprocess.run([sys.executable, "-m", "walltrack.sizing"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "delta" in result.stdout and "tt" in result.stdout and "ss" in result.stdout


def test_sizing_meets_plan():
    allotment = SettlingBudget()
    targets, rows = sizing_table(allotment)
    p = targets.parameters
    assert 0.8 <= p.delta <= 0.9
    assert 2.5 <= targets.omega_p2 / targets.omega_u <= 3.5     # folding pole about 3 x f_u
    assert targets.gm1 == pytest.approx(5.7e-3, rel=0.05)
    assert targets.I1 >= 1.25 * targets.I0
    tt = rows[0]
    assert tt.corner == "tt" and tt.code == 1
    assert tt.total <= allotment.total_budget_tt
    assert tt.settling.slewing_time <= allotment.slewing_budget
    assert tt.settling.linear_time <= allotment.linear_budget
    for row in rows:
        assert 0.8 <= row.parameters.delta <= 0.9
        if row.budget is not None:
            assert row.meets_budget, (row.corner, row.current_factor, row.code, row.total)
    assert "C2" in format_report(allotment)
