import math

import pytest

from ufxtalk.characterise import nldm
from ufxtalk.characterise.cell import CellSpec
from ufxtalk.characterise.fields import DISABLE_CHANGE, PULL_OHMS, DeckFields
from ufxtalk.characterise.runner import Runner
from ufxtalk.errors import CharacterisationError, SimulationError
from ufxtalk.function import expr
from ufxtalk.function.arcs import Arc, ArcState
from ufxtalk import kit as kitfacts

VDD = 1.2
LOAD = 50e-15
SWITCH = 1e-12        # seconds, switch circuits against their closed forms
DRIVER_OHMS = 1e3

ENABLE = Arc("TE_B", "Z", "three_state_enable", expr.NEGATIVE_UNATE,
             (ArcState((("A", False),), "fall", "fall"), ArcState((("A", True),), "fall", "rise")))
DISABLE = Arc("TE_B", "Z", "three_state_disable", expr.POSITIVE_UNATE,
              (ArcState((("A", False),), "rise", "rise"), ArcState((("A", True),), "rise", "fall")))


@pytest.fixture
def tristate(hand_fields, header):
    fake, _ = hand_fields("swtri")
    spec = CellSpec("swtri", "Z", expr.parse("A"), expr.parse("TE_B"), ("Z", "A", "TE_B", "VDD", "VSS"),
                    (0.12,), (0.05,), (ENABLE, DISABLE))
    return fake, DeckFields(fake, kitfacts.corner("tt"), header, spec)


def measure(fake, fields, arc, folder, history=nldm.FLOATING):
    sides = nldm.sides_of(arc)
    vectors = nldm.arc_simulator(Runner(fake, folder, jobs=1), fields, "TE_B", arc.timing_type, sides,
                                 history=history)([(0.12, 0.05)])[(0.12, 0.05)]
    return {(dict(sides[quantity.state].values)["A"], quantity.table): value for quantity, value in vectors.items()}


@pytest.mark.parametrize("history", nldm.HISTORIES)
def test_enabled_output_starts_at_the_opposite_rail(tristate, tmp_path, history):
    fake, fields = tristate
    measured = measure(fake, fields, ENABLE, tmp_path, history)

    # The switch closes at the 50 % crossing of TE_B, so Z charges from the held rail through
    # the 1 kohm switch alone. A Z that was not held would start mid-rail or not cross at all.
    # ngspice's switch element acts up to 0.8 ps late in these decks.
    tau = DRIVER_OHMS * LOAD
    assert measured[(True, "cell_rise")] == pytest.approx(math.log(2) * tau, rel=0, abs=SWITCH)
    assert measured[(False, "cell_fall")] == pytest.approx(math.log(2) * tau, rel=0, abs=SWITCH)
    assert measured[(True, "rise_transition")] == pytest.approx(math.log(4) * tau, rel=0, abs=SWITCH)
    assert measured[(False, "fall_transition")] == pytest.approx(math.log(4) * tau, rel=0, abs=SWITCH)


def test_disable_matches_a_switch_opening_into_the_pull_resistor(tristate, tmp_path):
    fake, fields = tristate
    measured = measure(fake, fields, DISABLE, tmp_path)

    # Before the edge Z sits on the divider of the driver and the pull resistor. Once the switch
    # opens, it relaxes towards the pull rail with the time constant of the pull resistor and
    # the load, and the delay ends when it has moved a tenth of vdd.
    tau = PULL_OHMS * LOAD
    change = DISABLE_CHANGE * VDD
    high = VDD * PULL_OHMS / (PULL_OHMS + DRIVER_OHMS)
    low = VDD - high
    falling = tau * math.log(high / (high - change))
    rising = tau * math.log((VDD - low) / (VDD - low - change))
    assert falling == pytest.approx(268.9e-12, rel=1e-3, abs=0)
    assert measured[(True, "cell_fall")] == pytest.approx(falling, rel=0, abs=SWITCH)
    assert measured[(False, "cell_rise")] == pytest.approx(rising, rel=0, abs=SWITCH)

    # The transition is that of the pull resistor and the load, between the slew thresholds.
    assert measured[(True, "fall_transition")] == pytest.approx(math.log(4) * tau, rel=0, abs=SWITCH)
    assert measured[(False, "rise_transition")] == pytest.approx(math.log(4) * tau, rel=0, abs=SWITCH)


def test_output_that_never_turns_off_fails(tristate, tmp_path):
    fake, fields = tristate
    fields.common["cell"] = "swstuck"
    with pytest.raises(SimulationError, match="delay_p0r, slew_p0r failed after 2 longer windows"):
        measure(fake, fields, DISABLE, tmp_path)



def test_held_history_is_for_enable_arcs_only(tristate, tmp_path):
    fake, fields = tristate
    with pytest.raises(CharacterisationError, match="three_state_disable has no held history"):
        measure(fake, fields, DISABLE, tmp_path, nldm.HELD)
    with pytest.raises(CharacterisationError, match="enable history 'charged' is none of"):
        measure(fake, fields, ENABLE, tmp_path, "charged")


def test_held_history_closes_the_switch_at_the_operating_point(tristate, tmp_path):
    fake, fields = tristate
    measure(fake, fields, ENABLE, tmp_path / "floating")
    measure(fake, fields, ENABLE, tmp_path / "held", nldm.HELD)
    floating = next((tmp_path / "floating").rglob("deck.sp")).read_text()
    held = next((tmp_path / "held").rglob("deck.sp")).read_text()
    assert "alter @vhctl[pwl] = [ 0 0 1e-11 0 1.1e-11 1 " in floating
    assert "alter @vhctl[pwl] = [ 0 1 1e-11 1 1.1e-11 1 " in held
