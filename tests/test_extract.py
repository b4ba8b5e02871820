import math

import numpy as np
import pytest

from walltrack.extract import (capacitance, device_current, feedback_factor, fit_pair, fit_saturated, gain_bandwidth,
                               late_tail, open_loop_poles, pair_current)
from walltrack.measure import MeasureError

BETA, VDSAT, THRESHOLD = 40e-3, 0.12, 0.35


# device law

def test_device_law_is_square_below_vdsat_and_linear_above():
    assert device_current(0.06, BETA, VDSAT) == pytest.approx(BETA * 0.06 ** 2 / 2)
    assert device_current(0.3, BETA, VDSAT) == pytest.approx(BETA * (0.3 * VDSAT - VDSAT ** 2 / 2))
    assert device_current(-0.1, BETA, VDSAT) == 0
    slope = np.gradient(device_current(np.linspace(0.1, 0.14, 401), BETA, VDSAT), 1e-4)
    assert np.max(np.abs(np.diff(slope))) < 1e-4 * BETA * VDSAT * 100


def test_pair_steers_its_whole_tail_at_the_model_voltage():
    tail = 500e-6
    full = tail / (BETA * VDSAT) + VDSAT / 2
    assert pair_current(full, tail, BETA, VDSAT)[0] == pytest.approx(tail, rel=1e-9)
    assert pair_current(0.98 * full, tail, BETA, VDSAT)[0] < tail
    assert pair_current(0.0, tail, BETA, VDSAT)[0] == pytest.approx(tail / 2)
    assert pair_current(-full, tail, BETA, VDSAT)[0] == pytest.approx(0, abs=1e-12)


# device fit

def device_curve(beta=BETA, vdsat=VDSAT):
    vgs = np.linspace(0.5, 0.8, 61)
    return vgs, device_current(vgs - THRESHOLD, beta, vdsat)


def test_saturated_fit_returns_the_law_it_was_given():
    slope, offset, rms = fit_saturated(*device_curve())
    assert slope == pytest.approx(BETA * VDSAT, rel=1e-9)
    assert offset == pytest.approx(THRESHOLD + VDSAT / 2, rel=1e-9)
    assert rms < 1e-9


def test_saturated_fit_sees_a_doubled_current():
    slope, _, _ = fit_saturated(*device_curve(beta=2 * BETA))
    assert slope == pytest.approx(2 * BETA * VDSAT, rel=1e-9)


def test_saturated_fit_refuses_a_swapped_sign():
    vgs, current = device_curve()
    with pytest.raises(MeasureError, match="sign"):
        fit_saturated(vgs, current[::-1])


@pytest.mark.parametrize("garble", ["nan", "short", "unequal"])
def test_saturated_fit_refuses_garbled_input(garble):
    vgs, current = device_curve()
    if garble == "nan":
        current[10] = math.nan
    elif garble == "short":
        vgs, current = vgs[:2], current[:2]
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        fit_saturated(vgs, current)


# pair fit

def pair_curve(beta=BETA, vdsat=VDSAT, tail=500e-6):
    vid = np.linspace(-0.4, 0.4, 161)
    rising = pair_current(vid, tail, beta, vdsat)
    return vid, rising, tail - rising


def test_pair_fit_returns_the_law_it_was_given():
    beta, vdsat, rms = fit_pair(*pair_curve())
    assert beta == pytest.approx(BETA, rel=1e-3)
    assert vdsat == pytest.approx(VDSAT, rel=1e-3)
    assert rms < 1e-6


def test_pair_fit_sees_a_halved_beta():
    beta, vdsat, _ = fit_pair(*pair_curve(beta=BETA / 2))
    assert beta == pytest.approx(BETA / 2, rel=1e-3)
    assert vdsat == pytest.approx(VDSAT, rel=1e-3)


def test_pair_fit_of_a_square_law_pair_keeps_its_steering_voltage():
    # Eq. (31)'s full-steering voltage and the centre transconductance are
    # what the model takes from the pair. A square-law pair steers fully at
    # sqrt(2 tail / beta) and has sqrt(beta tail) at its centre.
    tail = 500e-6
    vid = np.linspace(-0.4, 0.4, 161)
    square = pair_current(vid, tail, BETA, 10.0)
    beta, vdsat, rms = fit_pair(vid, square, tail - square)
    assert tail / (beta * vdsat) + vdsat / 2 == pytest.approx(math.sqrt(2 * tail / BETA), rel=0.02)
    assert beta * vdsat == pytest.approx(math.sqrt(BETA * tail), rel=0.02)
    assert vdsat ** 2 <= 2 * tail / beta * (1 + 1e-9)
    assert rms < 1e-3


def test_pair_fit_refuses_swapped_sides():
    vid, rising, falling = pair_curve()
    with pytest.raises(MeasureError, match="sign"):
        fit_pair(vid, falling, rising)


def test_pair_fit_refuses_currents_of_two_tails():
    vid, rising, falling = pair_curve()
    with pytest.raises(MeasureError, match="tail"):
        fit_pair(vid, rising, 1.5 * falling)


def test_pair_fit_refuses_a_sweep_that_does_not_steer():
    vid, rising, falling = pair_curve()
    middle = np.abs(vid) < 0.05
    with pytest.raises(MeasureError, match="steer"):
        fit_pair(vid[middle], rising[middle], falling[middle])


# open loop

FREQUENCY = np.geomspace(1e4, 5e9, 300)
A0, P1, P2 = 300.0, 2 * np.pi * 1e6, 2 * np.pi * 2e9


def open_loop(frequency=FREQUENCY, p1=P1, p2=P2):
    s = 2j * np.pi * frequency
    return A0 / ((1 + s / p1) * (1 + s / p2))


def test_open_loop_poles_return_the_loop_they_were_given():
    a0, p1, p2, rms = open_loop_poles(FREQUENCY, open_loop(), 0.65)
    assert a0 == pytest.approx(A0, rel=1e-3)
    assert p1 == pytest.approx(P1, rel=1e-3)
    assert p2 == pytest.approx(P2, rel=0.02)
    assert rms < 1e-3


def test_open_loop_poles_tell_a_halved_first_pole():
    _, p1, _, _ = open_loop_poles(FREQUENCY, open_loop(p1=P1 / 2), 0.65)
    assert p1 == pytest.approx(P1 / 2, rel=1e-3)


def test_open_loop_poles_refuse_a_gain_that_never_falls_to_unity():
    with pytest.raises(MeasureError):
        open_loop_poles(FREQUENCY[:50], open_loop(FREQUENCY[:50]), 0.65)


def test_open_loop_poles_refuse_nan():
    gain = open_loop()
    gain[20] = complex(math.nan, 0)
    with pytest.raises(MeasureError):
        open_loop_poles(FREQUENCY, gain, 0.65)


def test_gain_bandwidth_of_a_two_pole_amplifier():
    s = 2j * np.pi * FREQUENCY
    a0, p1, p2 = 200.0, 2 * np.pi * 2e6, 2 * np.pi * 1e9
    product, low, spread = gain_bandwidth(FREQUENCY, a0 / ((1 + s / p1) * (1 + s / p2)))
    assert product == pytest.approx(a0 * p1, rel=0.02)
    assert low == pytest.approx(a0, rel=1e-4)
    assert spread < 0.05


def test_gain_bandwidth_refuses_a_gain_that_never_crosses_unity():
    with pytest.raises(MeasureError):
        gain_bandwidth(FREQUENCY, 200 / (1 + 2j * np.pi * FREQUENCY / 1e3) + 2)


# capacitance and feedback

def test_capacitance_reads_the_imaginary_part():
    omega = 2 * np.pi * FREQUENCY
    value, spread = capacitance(FREQUENCY, 1e-3 + 1j * omega * 1.5e-12, 1e6, 1e8)
    assert value == pytest.approx(1.5e-12)
    assert spread < 1e-9


def test_capacitance_refuses_an_inductive_node():
    omega = 2 * np.pi * FREQUENCY
    with pytest.raises(MeasureError):
        capacitance(FREQUENCY, -1j * omega * 1e-12, 1e6, 1e8)


def test_feedback_factor_separates_the_injected_share():
    output = (0.3 + 0.2j) * np.linspace(1, 2, 20)
    injected = np.exp(1j * np.linspace(0, 1, 20))
    beta = feedback_factor(output, 0.82 * output - 0.15 * injected, injected, 0.15)
    assert beta == pytest.approx(0.82)
    assert feedback_factor(output, 0.82 * output - 0.15 * injected, injected, 0.0) != pytest.approx(0.82, rel=0.05)


def test_feedback_factor_refuses_a_factor_above_one():
    output = np.linspace(1, 2, 20) + 0j
    with pytest.raises(MeasureError):
        feedback_factor(output, 1.3 * output, np.ones(20) * 1j, 0.1)


# late tail

TIME = np.linspace(0, 10e-9, 10001)


def test_late_tail_of_one_exponential_leaves_nothing():
    error = 0.3 * np.exp(-TIME / 0.5e-9)
    tau, fitted, actual = late_tail(TIME, error, 50e-3, 5e-3, 7e-9)
    assert tau == pytest.approx(0.5e-9, rel=1e-6)
    assert fitted == pytest.approx(actual, rel=1e-6)


def test_late_tail_finds_a_slow_component():
    slow = 20e-6 * np.exp(-TIME / 5e-9)
    error = -(0.3 * np.exp(-TIME / 0.5e-9) + slow)
    _, fitted, actual = late_tail(TIME, error, 50e-3, 5e-3, 7e-9)
    assert actual - fitted == pytest.approx(-slow[7000], rel=0.1)
    assert fitted < 0


def test_late_tail_refuses_an_error_that_stays_above_the_window():
    with pytest.raises(MeasureError):
        late_tail(TIME, np.full(TIME.size, 0.1), 50e-3, 5e-3, 7e-9)


def test_late_tail_refuses_nan():
    error = 0.3 * np.exp(-TIME / 0.5e-9)
    error[100] = math.nan
    with pytest.raises(MeasureError):
        late_tail(TIME, error, 50e-3, 5e-3, 7e-9)
