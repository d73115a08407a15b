import dataclasses

import pytest

from ufxtalk import kit as kitfacts
from ufxtalk.characterise.fields import DeckFields
from ufxtalk.errors import CharacterisationError
from ufxtalk.characterise.nldm import Side, sides_of


def test_ramp_and_load_follow_the_header(hand_fields):
    _, fields = hand_fields("rcnet")
    # 20/80 thresholds span 0.6 of the swing, so a 0.12 ns table slew is a 0.2 ns ramp
    assert fields.ramp(0.12) == pytest.approx(0.2e-9, rel=1e-12, abs=0)
    assert fields.load(0.05) == pytest.approx(50e-15, rel=1e-12, abs=0)


def test_negative_unate_edges_swap_the_input(hand_fields):
    _, fields = hand_fields("rcnet")
    positive = fields.edges("A", Side((), (("rise", "rise"), ("fall", "fall"))))
    negative = fields.edges("A", Side((), (("rise", "fall"), ("fall", "rise"))))
    assert (positive["rise"]["in_edge"], positive["fall"]["in_edge"]) == ("rise", "fall")
    assert (negative["rise"]["in_edge"], negative["fall"]["in_edge"]) == ("fall", "rise")
    assert negative["rise"]["slew_from"] == pytest.approx(0.24) and negative["rise"]["slew_to"] == pytest.approx(0.96)
    assert negative["fall"]["slew_from"] == pytest.approx(0.96) and negative["fall"]["slew_to"] == pytest.approx(0.24)


def test_bench_carries_the_model_lines_and_a_label_per_block(hand_fields):
    _, fields = hand_fields("rcnet")
    state = sides_of(fields.spec.arcs[0])[0]
    deck = fields.bench(title="test deck", pin="A", side=state, load="1f", analyses="op")
    assert deck.startswith("* ufxtalk test deck\n")
    assert ".lib cornerMOSlv.lib mos_tt\n" in deck and "cload Y 0 1f\n" in deck
    labels = [line for line in deck.splitlines() if line.startswith("* ") and line[2:].isupper()]
    assert labels == ["* MODELS", "* SUPPLIES", "* SIDE INPUTS", "* INPUT RAMP", "* CELL", "* OUTPUT LOAD", "* ANALYSES"]


def test_unequal_rise_and_fall_slew_spans_fail(hand_fields, header):
    fake, fields = hand_fields("rcnet")
    skewed = dataclasses.replace(header, slew_lower_fall=10.0, slew_upper_fall=90.0)
    with pytest.raises(CharacterisationError, match="span differently"):
        DeckFields(fake, kitfacts.corner("tt"), skewed, fields.spec)
