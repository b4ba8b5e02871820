import math

import numpy as np
import pytest

from walltrack.measure import MeasureError, crossings, read_wrdata, settling_time, slew_end, value_at


def exponential_step(tau=1e-9, amplitude=0.5, start=2e-9, stop=20e-9, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, amplitude * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_exponential_settling_time():
    time, value = exponential_step()
    band = 0.0005 * 0.5
    measured = settling_time(time, value, 2e-9, 20e-9, band)
    # the final value at 18 tau is 1.5e-8 short of 0.5 V, far inside the band
    assert measured == pytest.approx(1e-9 * math.log(1 / 0.0005), rel=2e-3)


def test_settling_time_counts_the_last_exit_of_a_ringing_step():
    time = np.linspace(0, 40e-9, 40001)
    start = 5e-9
    omega, decay = 2 * math.pi * 0.5e9, 1 / 2e-9
    tail = np.exp(-(time - start) * decay) * np.cos(omega * (time - start))
    value = np.where(time < start, 0.0, 0.5 * (1 - tail))
    measured = settling_time(time, value, start, 40e-9, 0.25e-3)
    envelope = math.log(1 / 0.0005) / decay
    assert envelope - 1e-9 < measured <= envelope


def test_band_is_respected_in_both_directions():
    time, value = exponential_step(amplitude=-0.5)
    rising = settling_time(*exponential_step(), 2e-9, 20e-9, 0.25e-3)
    falling = settling_time(time, value, 2e-9, 20e-9, 0.25e-3)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_unequal_steps_give_unequal_times_in_either_order():
    fast = settling_time(*exponential_step(tau=0.5e-9), 2e-9, 20e-9, 0.25e-3)
    slow = settling_time(*exponential_step(tau=1e-9), 2e-9, 20e-9, 0.25e-3)
    assert slow == pytest.approx(2 * fast, rel=5e-3)
    assert max(slow, fast) == slow and min(fast, slow) == fast


def test_already_settled_is_zero():
    time = np.linspace(0, 10e-9, 101)
    assert settling_time(time, np.full(101, 0.3), 1e-9, 9e-9, 1e-4) == 0.0


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 4, 401)
    value = -np.cos(math.pi * time)
    assert crossings(time, value, 0.0, rising=True) == pytest.approx([0.5, 2.5], abs=1e-4)
    assert crossings(time, value, 0.0, rising=False) == pytest.approx([1.5, 3.5], abs=1e-4)


def test_value_outside_the_run_fails():
    time, value = exponential_step()
    with pytest.raises(MeasureError):
        value_at(time, value, 21e-9)


def test_garbled_waveforms_fail():
    time, value = exponential_step()
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        settling_time(time, broken, 2e-9, 20e-9, 1e-4)
    with pytest.raises(MeasureError):
        settling_time(time[::-1], value, 2e-9, 20e-9, 1e-4)
    with pytest.raises(MeasureError):
        settling_time(time, value, 2e-9, 30e-9, 1e-4)
    with pytest.raises(MeasureError):
        settling_time(time, value, 2e-9, 20e-9, 0.0)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, (first, second) = read_wrdata(good, 2)
    assert list(time) == [0, 1e-9] and list(first) == [1, 3] and list(second) == [2, 4]
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, 2)
    with pytest.raises(MeasureError):
        read_wrdata(good, 3)


def ramp_then_exponential(slew_rate=0.2e9, slew_end=2e-9, tau=0.3e-9, sign=1.0, stop=20e-9, points=40001):
    time = np.linspace(0, stop, points)
    ramp = slew_rate * np.minimum(time, slew_end)
    tail = slew_rate * tau * (1 - np.exp(-np.maximum(time - slew_end, 0) / tau))
    return time, sign * (ramp + tail)


def test_slew_end_of_a_ramp_joined_to_an_exponential():
    time, value = ramp_then_exponential()
    # the rate falls to 0.8 of the slew rate tau * ln(1.25) after the ramp ends
    expected = 2e-9 + 0.3e-9 * math.log(1.25)
    assert slew_end(time, value, 0.0, 20e-9) == pytest.approx(expected, abs=5e-12)


def test_slew_end_does_not_depend_on_the_sign_of_the_step():
    time, value = ramp_then_exponential(sign=-1.0)
    rising = slew_end(*ramp_then_exponential(), 0.0, 20e-9)
    assert slew_end(time, value, 0.0, 20e-9) == pytest.approx(rising, rel=1e-9)


def test_slew_end_is_measured_from_the_window_start():
    time, value = ramp_then_exponential(slew_end=4e-9)
    whole = slew_end(time, value, 0.0, 20e-9)
    assert slew_end(time, value, 1e-9, 20e-9) == pytest.approx(whole - 1e-9, abs=5e-12)


def test_slew_end_of_a_linear_step_is_near_its_start():
    time, value = exponential_step(tau=1e-9)
    assert slew_end(time, value, 2e-9, 20e-9) < 0.3e-9


def test_slew_end_rejects_a_waveform_that_never_slows():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        slew_end(time, 0.1e9 * time, 0.0, 10e-9)


def test_slew_end_rejects_a_garbled_waveform():
    time, value = ramp_then_exponential()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        slew_end(time, value, 0.0, 20e-9)
    with pytest.raises(MeasureError):
        slew_end(time, value[:-1], 0.0, 20e-9)
    with pytest.raises(MeasureError):
        slew_end(time, value, 0.0, 30e-9)
