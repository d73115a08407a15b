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


def test_three_state_output_is_measured_with_its_driver_off():
    from types import SimpleNamespace
    from ufxtalk.errors import CharacterisationError
    from ufxtalk.function import expr

    spec = SimpleNamespace(name="tri", output="Z", three_state=expr.parse("TE_B"), swings={"A": "vdd", "TE_B": "vdd"})
    assert pincap.off_state(spec) == (("A", False), ("TE_B", True))
    spec.three_state = expr.parse("!EN")
    spec.swings = {"A": "vdd", "EN": "vdd"}
    assert pincap.off_state(spec) == (("A", False), ("EN", False))
    spec.three_state = expr.parse("EN&!EN")
    with pytest.raises(CharacterisationError, match="never true"):
        pincap.off_state(spec)
    spec.three_state = None
    with pytest.raises(CharacterisationError, match="not a three-state output"):
        pincap.off_state(spec)


def test_output_capacitance_against_small_signal_capacitance_over_the_swing(kit, header, tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    import numpy as np

    from ufxtalk.characterise.cell import cell_spec
    from ufxtalk.characterise.fields import DeckFields
    from ufxtalk import kit as kitfacts

    # Charge over swing equals the mean of the small-signal capacitance over the swing, which
    # an AC run at 49 bias points gives by a different route (4.69 fF at tt).
    folder = tmp_path / "ac"
    folder.mkdir()
    shutil.copy(Path(__file__).parent / "cases" / "ebufn_z_ac.sp", folder / "deck.sp")
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    environment = dict(__import__("os").environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit() and len(line.split()) == 3]
    assert len(rows) == 49, done.stdout[-2000:]
    bias, capacitance = (np.array([float(row[column]) for row in rows]) for column in (1, 2))
    mean_pf = np.trapezoid(capacitance, bias) / bias[-1] * 1e12

    spec = cell_spec(kit, "tt", "sg13g2_ebufn_2")
    fields = DeckFields(kit, kitfacts.corner("tt"), header, spec)
    rise, fall = pincap.output_capacitance(Runner(kit, tmp_path / "runs", jobs=1), fields)
    assert 0.5 * (rise + fall) == pytest.approx(mean_pf, rel=0.03, abs=0)
