import pytest

from ufxtalk.characterise import nldm, pincap, windows
from ufxtalk.characterise.runner import Runner
from ufxtalk.errors import SimulationError


def test_pin_capacitance_is_charge_over_swing(hand_fields, tmp_path):
    fake, fields = hand_fields("swbuf")
    state = nldm.sides_of(fields.spec.arcs[0])[0]
    rise, fall = pincap.pin_capacitance(Runner(fake, tmp_path, jobs=1), fields, "A", state)
    assert rise == pytest.approx(0.005, rel=0.01)
    assert fall == pytest.approx(0.005, rel=0.01)


def test_charge_of_wrong_sign_fails():
    assert pincap.capacitance_from_charge(-6e-15, 6e-15, 1.2, 1e-12, "x") == pytest.approx((0.005, 0.005))
    with pytest.raises(SimulationError, match="wrong sign"):
        pincap.capacitance_from_charge(6e-15, 6e-15, 1.2, 1e-12, "x")
    with pytest.raises(SimulationError, match="wrong sign"):
        pincap.capacitance_from_charge(-6e-15, -6e-15, 1.2, 1e-12, "x")


def test_pin_capacitance_needs_a_settled_output(hand_fields, tmp_path, monkeypatch):
    fake, fields = hand_fields("swbuf")
    state = nldm.sides_of(fields.spec.arcs[0])[0]
    monkeypatch.setattr(windows, "SETTLE_OHMS", 0.0)

    # The pull-up closes 100 ps into the 200 ps ramp, and Y then nears the rail with a 100 ps
    # time constant, so the check at 0.99 of these settle times finds it 0.9 and 1.1 mV short.
    monkeypatch.setattr(windows, "SETTLE_FLOOR", 626e-12)
    pincap.pin_capacitance(Runner(fake, tmp_path / "inside", jobs=1), fields, "A", state)
    monkeypatch.setattr(windows, "SETTLE_FLOOR", 605e-12)
    with pytest.raises(SimulationError, match="not within 1 mV"):
        pincap.pin_capacitance(Runner(fake, tmp_path / "past", jobs=1), fields, "A", state)
