import math

import numpy as np
import pytest
from scipy.optimize import brentq

from ufxtalk.characterise import nldm
from ufxtalk.characterise.runner import Runner
from ufxtalk.errors import SideStateError
from ufxtalk.function import expr

PS = 1e-12


def measure(runner, fields):
    states = expr.sensitise(fields.spec.expression, "A")
    return nldm.arc_simulator(runner, fields, "A", states)([(0.12, 0.05)])[(0.12, 0.05)]


# RAMP INTO RC

def ramp_response(t, ramp, tau, vdd):
    if t <= ramp:
        return vdd / ramp * (t - tau * (1 - math.exp(-t / tau)))
    return vdd * (1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau))


def crossing(level, ramp, tau, vdd):
    return brentq(lambda t: ramp_response(t, ramp, tau, vdd) - level, 1e-15, ramp + 50 * tau)


def test_rc_ramp_delay_and_slew_match_closed_form(hand_fields, tmp_path):
    fake, fields = hand_fields("rcnet")
    measured = measure(Runner(fake, tmp_path, jobs=1), fields)

    vdd = 1.2
    ramp = 0.12e-9 / 0.6
    tau = 2e3 * 50e-15
    delay = crossing(0.5 * vdd, ramp, tau, vdd) - 0.5 * ramp
    slew = crossing(0.8 * vdd, ramp, tau, vdd) - crossing(0.2 * vdd, ramp, tau, vdd)
    assert delay == pytest.approx(83.5e-12, rel=0.02)
    for edge in ("rise", "fall"):
        assert measured[nldm.Quantity(0, f"cell_{edge}")] == pytest.approx(delay, rel=0.005)
        assert measured[nldm.Quantity(0, f"{edge}_transition")] == pytest.approx(slew, rel=0.005)


# UNEQUAL EDGES

def test_switch_buffer_keeps_rise_and_fall_apart(hand_fields, tmp_path):
    fake, fields = hand_fields("swbuf")
    measured = measure(Runner(fake, tmp_path, jobs=1), fields)

    # The switch closes at the input's 50 % crossing, so each edge is a plain exponential.
    tau_up, tau_down = 2e3 * 50e-15, 1e3 * 50e-15
    assert measured[(0, "cell_rise")] == pytest.approx(math.log(2) * tau_up, rel=0.01)
    assert measured[(0, "cell_fall")] == pytest.approx(math.log(2) * tau_down, rel=0.01)
    assert measured[(0, "rise_transition")] == pytest.approx(math.log(4) * tau_up, rel=0.01)
    assert measured[(0, "fall_transition")] == pytest.approx(math.log(4) * tau_down, rel=0.01)


# SLOWEST SIDE STATE

SLOW = np.array([[10.0, 20.0], [30.0, 100.0]]) * PS
FAST = SLOW - 5 * PS


def test_pick_slowest_in_either_order():
    assert nldm.pick_slowest([SLOW, FAST]) == 0
    assert nldm.pick_slowest([FAST, SLOW]) == 1


@pytest.mark.parametrize("place, excess, raises", [
    ((0, 0), 0.59 * PS, False),
    ((0, 0), 0.61 * PS, True),
    ((1, 1), 1.45 * PS, False),
    ((1, 1), 1.6 * PS, True),
])
def test_pick_slowest_refuses_a_state_slower_at_one_point(place, excess, raises):
    other = FAST.copy()
    other[place] = SLOW[place] + excess
    assert other.sum() < SLOW.sum()

    if raises:
        with pytest.raises(SideStateError):
            nldm.pick_slowest([SLOW, other])
    else:
        assert nldm.pick_slowest([SLOW, other]) == 0


def test_pick_slowest_refuses_empty_list():
    with pytest.raises(SideStateError):
        nldm.pick_slowest([])
