from dataclasses import replace
from itertools import permutations
from pathlib import Path

import pytest

from ufxtalk.nets.record import Aggressor, Record, Terminal, Victim, load_record
from ufxtalk.nets.section import CrossSection, Wire
from ufxtalk.nets.spans import cut_points, cut_spans

CASES = Path(__file__).parent / "cases" / "nets"
DRIVER = Terminal("sg13g2_buf_8", "X", ("Via1",))
RECEIVER = Terminal("sg13g2_buf_8", "A", ("Via1",))


def victim(length=1000.0, below="substrate"):
    return Victim("victim", "Metal2", 0.2, length, below, DRIVER,
                  (Terminal("sg13g2_a21oi_1", "B1", ("Via1",), 1, length),))


def aggressor(name, centre, span, layer="Metal2", width=0.2):
    return Aggressor(name, layer, width, centre, None, span, span[1] - span[0], 0.0, "along", DRIVER, RECEIVER)


def record(*aggressors, length=1000.0, below="substrate"):
    return Record(Path("net.toml"), victim(length, below), tuple(aggressors))


# THREE AGGRESSORS (tests/cases/nets/three_aggressors_m2.toml)

NEAR = aggressor("near", -0.41, (0.0, 600.0))
FAR = aggressor("far", -0.82, (400.0, 1000.0))
RIGHT = aggressor("right", 0.41, (0.0, 1000.0))
EXPECTED = [(0.0, 400.0, ("near", "right")), (400.0, 600.0, ("far", "near", "right")), (600.0, 1000.0, ("far", "right"))]


def summary(spans):
    return [(span.start, span.end, span.aggressors) for span in spans]


@pytest.mark.parametrize("order", list(permutations((NEAR, FAR, RIGHT))), ids=lambda order: "-".join(a.name for a in order))
def test_three_aggressors_in_every_order(order):
    spans = cut_spans(record(*order))
    assert summary(spans) == EXPECTED
    middle = spans[1].section
    assert middle == CrossSection((Wire("victim", "Metal2", 0.2, 0.0), Wire("far", "Metal2", 0.2, -0.82),
                                   Wire("near", "Metal2", 0.2, -0.41), Wire("right", "Metal2", 0.2, 0.41)), "substrate")
    for span in spans:
        assert span.section.wires[0].name == "victim"
        assert tuple(wire.name for wire in span.section.wires[1:]) == span.aggressors
        assert [wire.centre for wire in span.section.wires[1:]] == sorted(wire.centre for wire in span.section.wires[1:])


@pytest.mark.parametrize("reverse", [False, True])
def test_three_aggressor_case_record(kit, reverse):
    read = load_record(CASES / "three_aggressors_m2.toml", kit)
    if reverse:
        read = replace(read, aggressors=read.aggressors[::-1])
    spans = cut_spans(read)
    assert [(span.start, span.end, span.aggressors) for span in spans] == EXPECTED
    assert [span.length for span in spans] == [400.0, 200.0, 400.0]


# VICTIM ALONE AND CUTS

def test_victim_alone_where_no_aggressor_runs():
    spans = cut_spans(record(aggressor("mid", 0.41, (200.0, 800.0)), below="Metal1"))
    assert summary(spans) == [(0.0, 200.0, ()), (200.0, 800.0, ("mid",)), (800.0, 1000.0, ())]
    assert spans[0].section == spans[2].section == CrossSection((Wire("victim", "Metal2", 0.2, 0.0),), "Metal1")
    assert spans[1].section.below == "Metal1"


def test_one_span_over_the_whole_victim():
    spans = cut_spans(record(aggressor("left", -0.41, (0.0, 1000.0)), aggressor("right", 0.41, (0.0, 1000.0))))
    assert summary(spans) == [(0.0, 1000.0, ("left", "right"))]


def test_shared_ends_cut_once():
    spans = cut_spans(record(aggressor("left", -0.41, (0.0, 500.0)), aggressor("right", 0.41, (500.0, 1000.0))))
    assert summary(spans) == [(0.0, 500.0, ("left",)), (500.0, 1000.0, ("right",))]


def test_equal_centres_sort_by_name():
    # Stacked wires above and below the victim share centre 0, so the name keeps the order fixed.
    upper = aggressor("upper", 0.0, (0.0, 1000.0), layer="Metal3")
    lower = aggressor("lower", 0.0, (0.0, 1000.0), layer="Metal1", width=0.16)
    for order in ((upper, lower), (lower, upper)):
        assert cut_spans(record(*order))[0].aggressors == ("lower", "upper")


def test_cut_points_within_the_margin_are_one():
    assert cut_points([1000.0, 0.0, 400.0, 400.0000001, 400.00001]) == [0.0, 400.0, 400.00001, 1000.0]
    spans = cut_spans(record(aggressor("left", -0.41, (0.0, 400.0)), aggressor("right", 0.41, (400.0000001, 1000.0))))
    assert summary(spans) == [(0.0, 400.0, ("left",)), (400.0, 1000.0, ("right",))]


# SPAN ENDS WITHIN THE MARGIN

def test_an_aggressor_starting_within_the_margin_of_the_victim_start_couples_over_the_whole_span():
    spans = cut_spans(record(aggressor("right", 0.41, (1e-6, 1000.0))))
    assert summary(spans) == [(0.0, 1000.0, ("right",))]


def test_an_aggressor_ending_within_the_margin_of_the_victim_end_couples_over_the_whole_span():
    spans = cut_spans(record(aggressor("right", 0.41, (0.0, 1000.0 - 0.5e-6))))
    assert summary(spans) == [(0.0, 1000.0, ("right",))]


def test_an_aggressor_starting_just_past_the_margin_leaves_a_bare_span():
    spans = cut_spans(record(aggressor("right", 0.41, (2e-6, 1000.0))))
    assert summary(spans) == [(0.0, 2e-6, ()), (2e-6, 1000.0, ("right",))]
