import re

import pytest

from benches.macro import PERIOD, VCMI, BenchError, clock_fall, clock_rise, input_steps
from benches.wakeup import LAST_EDGE, SETTLED_FROM, level, settled_samples


def points(text):
    values = [float(number) for number in re.findall(r"[-+0-9.e]+", text[len("pwl("):])]
    return list(zip(values[::2], values[1::2]))


def test_levels_change_one_ns_into_the_hold_before_their_track():
    positive, negative = input_steps([0.5, -0.5, 0.5], 1.2, in_hold=True)
    steps = points(positive)
    assert steps[0] == (0.0, pytest.approx(VCMI - 0.25))
    changes = [time for time, _ in steps[1:]][::2]
    assert changes[0] == pytest.approx(clock_fall(2) + 1e-9)
    assert clock_fall(2) < changes[0] < clock_rise(2)
    assert points(negative)[-1][1] == pytest.approx(VCMI - 0.25)


def test_levels_change_in_track_by_default():
    positive, _ = input_steps([0.0, 0.5], 1.2)
    change = points(positive)[1][0]
    assert change == pytest.approx(clock_rise(1) + 1e-9)
    assert change - clock_fall(1) > PERIOD / 2


def samples(plus, minus, moving=0.0):
    out = {}
    for edge in range(2, LAST_EDGE + 1):
        drift = moving * (edge - SETTLED_FROM) if edge >= SETTLED_FROM else 0.0
        out[edge] = (plus if level(edge) > 0 else minus) + drift
    return out


def test_settled_samples_of_each_sign():
    settled = settled_samples(samples(0.4933, -0.4931))
    assert settled[1] == pytest.approx(0.4933)
    assert settled[-1] == pytest.approx(-0.4931)


def test_samples_still_moving_fail():
    with pytest.raises(BenchError, match="still move"):
        settled_samples(samples(0.4933, -0.4931, moving=50e-6))


def test_a_sample_of_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="far from the input"):
        settled_samples(samples(-0.4933, -0.4931))
