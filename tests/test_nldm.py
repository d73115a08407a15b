import math

import pytest
from scipy.optimize import brentq

from ufxtalk.characterise import nldm
from ufxtalk.characterise.runner import Runner

PS = 1e-12
SWITCH = 1e-12        # seconds, switch circuits against their closed forms


def measure(runner, fields):
    sides = nldm.sides_of(fields.spec.arcs[0])
    return nldm.arc_simulator(runner, fields, "A", "combinational", sides)([(0.12, 0.05)])[(0.12, 0.05)]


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
    assert delay == pytest.approx(83.5e-12, rel=0.02, abs=0)
    for edge in ("rise", "fall"):
        assert measured[nldm.Quantity(0, f"cell_{edge}")] == pytest.approx(delay, rel=0.005, abs=0)
        assert measured[nldm.Quantity(0, f"{edge}_transition")] == pytest.approx(slew, rel=0.005, abs=0)


# UNEQUAL EDGES

def test_switch_buffer_keeps_rise_and_fall_apart(hand_fields, tmp_path):
    fake, fields = hand_fields("swbuf")
    measured = measure(Runner(fake, tmp_path, jobs=1), fields)

    # The switch closes at the input's 50 % crossing, so each edge is a plain exponential.
    # ngspice's switch element acts up to 0.8 ps late in these decks, far less than the
    # factor of two between the edges.
    tau_up, tau_down = 2e3 * 50e-15, 1e3 * 50e-15
    assert measured[(0, "cell_rise")] == pytest.approx(math.log(2) * tau_up, rel=0, abs=SWITCH)
    assert measured[(0, "cell_fall")] == pytest.approx(math.log(2) * tau_down, rel=0, abs=SWITCH)
    assert measured[(0, "rise_transition")] == pytest.approx(math.log(4) * tau_up, rel=0, abs=SWITCH)
    assert measured[(0, "fall_transition")] == pytest.approx(math.log(4) * tau_down, rel=0, abs=SWITCH)


# SLOWEST SIDE STATE

BOTH = (("rise", "rise"), ("fall", "fall"))


def vector(delays, slews):
    values = {}
    for number, (delay, slew) in enumerate(zip(delays, slews)):
        values.update({(number, "cell_rise"): delay, (number, "rise_transition"): slew,
                       (number, "cell_fall"): delay, (number, "fall_transition"): slew})
    return values


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_takes_the_slowest_side_state_and_its_transition_in_either_order(order):
    delays, slews = [100 * PS, 117 * PS], [70 * PS, 99 * PS]
    sides = [nldm.Side(((f"S{number}", True),), BOTH) for number in order]
    result = nldm.add_default(vector([delays[n] for n in order], [slews[n] for n in order]), sides)
    assert result[(nldm.DEFAULT, "cell_rise")] == 117 * PS
    assert result[(nldm.DEFAULT, "rise_transition")] == 99 * PS


def test_equal_delays_take_the_first_side_state():
    sides = [nldm.Side((("S", False),), BOTH), nldm.Side((("S", True),), BOTH)]
    result = nldm.add_default(vector([100 * PS, 100 * PS], [70 * PS, 99 * PS]), sides)
    assert result[(nldm.DEFAULT, "fall_transition")] == 70 * PS


def test_an_edge_of_one_side_state_has_no_default_tables():
    sides = [nldm.Side((("A", False),), (("fall", "fall"),)), nldm.Side((("A", True),), (("rise", "fall"),))]
    values = {(0, "cell_fall"): 1.0, (0, "fall_transition"): 1.0, (1, "cell_rise"): 2.0, (1, "rise_transition"): 2.0}
    assert nldm.add_default(dict(values), sides) == values
