import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import nldm
from ufxtalk.characterise.runner import Runner
from ufxtalk.function import expr

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return kitfacts.open_kit()


def hand_fields(kit, cell):
    # The kit's own files with our hand circuits in place of the stdcell SPICE
    corner = kitfacts.corner("tt")
    header = kitfacts.stdcell_header(kit, "tt")
    fake = SimpleNamespace(root=kit.root, spiceinit=kit.spiceinit, stdcell_spice=CASES / "hand_cells.spice")
    spec = nldm.CellSpec(cell, "Y", "A", expr.parse("A"), ("Y", "A", "VDD", "VSS"), (0.12,), (0.05,))
    return fake, nldm.DeckFields(fake, corner, header, spec)


# RAMP INTO RC

def ramp_response(t, ramp, tau, vdd):
    if t <= ramp:
        return vdd / ramp * (t - tau * (1 - math.exp(-t / tau)))
    return vdd * (1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau))


def crossing(level, ramp, tau, vdd):
    return brentq(lambda t: ramp_response(t, ramp, tau, vdd) - level, 1e-15, ramp + 50 * tau)


def test_rc_ramp_delay_and_slew_match_closed_form(kit, tmp_path):
    fake, fields = hand_fields(kit, "rcnet")
    runner = Runner(fake, tmp_path, jobs=1)
    states = expr.sensitise(fields.spec.expression, "A")
    measured = nldm.arc_simulator(runner, fields, "A", states)([(0.12, 0.05)])[(0.12, 0.05)]

    vdd = 1.2
    ramp = 0.12e-9 / 0.6
    tau = 2e3 * 50e-15
    delay = crossing(0.5 * vdd, ramp, tau, vdd) - 0.5 * ramp
    slew = crossing(0.8 * vdd, ramp, tau, vdd) - crossing(0.2 * vdd, ramp, tau, vdd)
    assert delay == pytest.approx(83.5e-12, rel=0.02)
    for edge in ("rise", "fall"):
        assert measured[(0, f"cell_{edge}")] == pytest.approx(delay, rel=0.005)
        assert measured[(0, f"{edge}_transition")] == pytest.approx(slew, rel=0.005)


# UNEQUAL EDGES

def test_switch_buffer_keeps_rise_and_fall_apart(kit, tmp_path):
    fake, fields = hand_fields(kit, "swbuf")
    runner = Runner(fake, tmp_path, jobs=1)
    states = expr.sensitise(fields.spec.expression, "A")
    measured = nldm.arc_simulator(runner, fields, "A", states)([(0.12, 0.05)])[(0.12, 0.05)]

    # the switch closes at the input's 50 % crossing, so each edge is a plain exponential
    tau_up, tau_down = 2e3 * 50e-15, 1e3 * 50e-15
    assert measured[(0, "cell_rise")] == pytest.approx(math.log(2) * tau_up, rel=0.01)
    assert measured[(0, "cell_fall")] == pytest.approx(math.log(2) * tau_down, rel=0.01)
    assert measured[(0, "rise_transition")] == pytest.approx(math.log(4) * tau_up, rel=0.01)
    assert measured[(0, "fall_transition")] == pytest.approx(math.log(4) * tau_down, rel=0.01)


def test_pin_capacitance_is_charge_over_swing(kit, tmp_path):
    fake, fields = hand_fields(kit, "swbuf")
    runner = Runner(fake, tmp_path, jobs=1)
    state = expr.sensitise(fields.spec.expression, "A")[0]
    rise, fall = nldm.pin_capacitance(runner, fields, "A", state)
    assert rise == pytest.approx(0.005, rel=0.01)
    assert fall == pytest.approx(0.005, rel=0.01)


def test_charge_of_wrong_sign_fails():
    assert nldm.capacitance_from_charge(-6e-15, 6e-15, 1.2, 1e-12, "x") == pytest.approx((0.005, 0.005))
    with pytest.raises(nldm.SimulationError, match="wrong sign"):
        nldm.capacitance_from_charge(6e-15, 6e-15, 1.2, 1e-12, "x")
    with pytest.raises(nldm.SimulationError, match="wrong sign"):
        nldm.capacitance_from_charge(-6e-15, -6e-15, 1.2, 1e-12, "x")


# WINDOW RETRIES

def test_short_window_is_rerun_and_then_fails(kit, tmp_path, monkeypatch):
    fake, fields = hand_fields(kit, "rcnet")
    states = expr.sensitise(fields.spec.expression, "A")

    # The RC output reaches 80 % 77 ps after the ramp ends. Windows grow 4 times per retry.
    monkeypatch.setattr(nldm, "SETTLE_OHMS", 0.0)
    monkeypatch.setattr(nldm, "SETTLE_FLOOR", 10e-12)
    runner = Runner(fake, tmp_path / "last", jobs=1)
    measured = nldm.arc_simulator(runner, fields, "A", states)([(0.12, 0.05)])
    assert runner.stats.count() == 3
    assert np.isfinite(measured[(0.12, 0.05)][(0, "cell_rise")])

    monkeypatch.setattr(nldm, "SETTLE_FLOOR", 4e-12)
    runner = Runner(fake, tmp_path / "past", jobs=1)
    with pytest.raises(nldm.SimulationError, match="failed after 2 longer windows"):
        nldm.arc_simulator(runner, fields, "A", states)([(0.12, 0.05)])
    assert runner.stats.count() == 3


def test_pin_capacitance_needs_a_settled_output(kit, tmp_path, monkeypatch):
    fake, fields = hand_fields(kit, "swbuf")
    state = expr.sensitise(fields.spec.expression, "A")[0]
    monkeypatch.setattr(nldm, "SETTLE_OHMS", 0.0)

    # The pull-up closes 100 ps into the 200 ps ramp, and Y then nears the rail with a 100 ps
    # time constant, so the check at 0.99 of these settle times finds it 0.9 and 1.1 mV short.
    monkeypatch.setattr(nldm, "SETTLE_FLOOR", 626e-12)
    nldm.pin_capacitance(Runner(fake, tmp_path / "inside", jobs=1), fields, "A", state)
    monkeypatch.setattr(nldm, "SETTLE_FLOOR", 605e-12)
    with pytest.raises(nldm.SimulationError, match="not within 1 mV"):
        nldm.pin_capacitance(Runner(fake, tmp_path / "past", jobs=1), fields, "A", state)
