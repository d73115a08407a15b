import re

import pytest

from ufxtalk.function.arcs import cell_arcs, holding_states, inactive_level, sensitive_polarity
from ufxtalk.function.form import (
    ASYNC_CLEAR, CLOCK, COMBINATIONAL, DATA, FLIP_FLOP, HIGH, LOW, OUTPUT, RISING, THREE_STATE,
    THREE_STATE_CONTROL,
)
from ufxtalk.function.liberty import read_liberty

SCOPE = ("sg13g2_buf_8", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_dfrbp_1")


@pytest.fixture(scope="module")
def stdcells(kit):
    return read_liberty(kit.stdcell_liberty("tt"), SCOPE)


@pytest.fixture(scope="module")
def io(kit):
    return read_liberty(kit.io_liberty("tt"), ("sg13g2_IOPadIn",))


def roles(cell):
    return {pin.name: (pin.role, pin.active) for pin in cell.pins}


def arc_table(cell):
    return {(arc.related, arc.pin, arc.timing_type): (arc.timing_sense, [(state.when(), state.input_edge,
                                                                           state.output_edge)
                                                                          for state in arc.states])
            for arc in cell_arcs(cell)}


def held(cell, pin, level):
    return [holding.when() for holding in holding_states(cell) if holding.pin == pin and holding.level == level]


# COMBINATIONAL DRIVERS

def test_buf_8(stdcells):
    cell = stdcells.cell("sg13g2_buf_8")
    assert cell.kind == COMBINATIONAL
    assert roles(cell) == {"X": (OUTPUT, None), "A": (DATA, None)}
    assert arc_table(cell) == {("A", "X", "combinational"): ("positive_unate", [("", "rise", "rise"),
                                                                              ("", "fall", "fall")])}
    assert held(cell, "X", "high") == ["A"] and held(cell, "X", "low") == ["!A"]


def test_a21oi_1(stdcells):
    cell = stdcells.cell("sg13g2_a21oi_1")
    assert roles(cell) == {"Y": (OUTPUT, None), "A1": (DATA, None), "A2": (DATA, None), "B1": (DATA, None)}
    arcs = arc_table(cell)
    assert arcs[("A1", "Y", "combinational")] == ("negative_unate", [("A2&!B1", "rise", "fall"),
                                                                     ("A2&!B1", "fall", "rise")])
    assert [when for when, edge, _ in arcs[("B1", "Y", "combinational")][1] if edge == "rise"] == [
        "!A1&!A2", "!A1&A2", "A1&!A2"]
    assert held(cell, "Y", "high") == ["!A1&!A2&!B1", "!A1&A2&!B1", "A1&!A2&!B1"]
    assert len(held(cell, "Y", "low")) == 5


def test_mux2_select_has_two_side_states_of_opposite_sense(stdcells):
    cell = stdcells.cell("sg13g2_mux2_1")
    sense, states = arc_table(cell)[("S", "X", "combinational")]
    assert sense == "non_unate"
    assert states == [("!A0&A1", "rise", "rise"), ("A0&!A1", "rise", "fall"),
                      ("!A0&A1", "fall", "fall"), ("A0&!A1", "fall", "rise")]
    assert arc_table(cell)[("A0", "X", "combinational")][1][:2] == [("!A1&!S", "rise", "rise"),
                                                                  ("A1&!S", "rise", "rise")]


# THREE-STATE

def test_ebufn_2_arc_kinds(stdcells):
    cell = stdcells.cell("sg13g2_ebufn_2")
    assert cell.kind == THREE_STATE
    assert roles(cell)["TE_B"] == (THREE_STATE_CONTROL, LOW)
    assert arc_table(cell) == {
        ("A", "Z", "combinational"): ("positive_unate", [("!TE_B", "rise", "rise"), ("!TE_B", "fall", "fall")]),
        ("TE_B", "Z", "three_state_enable"): ("negative_unate", [("!A", "fall", "fall"), ("A", "fall", "rise")]),
        ("TE_B", "Z", "three_state_disable"): ("positive_unate", [("!A", "rise", "rise"), ("A", "rise", "fall")]),
    }


def test_ebufn_2_disabled_output_floats_and_is_never_held(stdcells):
    cell = stdcells.cell("sg13g2_ebufn_2")
    assert held(cell, "Z", "high") == ["A&!TE_B"]
    assert held(cell, "Z", "low") == ["!A&!TE_B"]
    assert held(cell, "Z", "floating") == ["!A&TE_B", "A&TE_B"]


# FLIP-FLOP

def test_dfrbp_1_reset_b_is_an_active_low_clear(stdcells):
    cell = stdcells.cell("sg13g2_dfrbp_1")
    pin = cell.pin("RESET_B")
    message = "sg13g2_dfrbp_1 RESET_B must be an async clear, active low, idle high, upset by a low-going glitch"
    assert (pin.role, pin.active) == (ASYNC_CLEAR, LOW), message
    assert inactive_level(pin) == HIGH, message
    assert sensitive_polarity(pin, inactive_level(pin)) == "low-going", message


def test_dfrbp_1(stdcells):
    cell = stdcells.cell("sg13g2_dfrbp_1")
    assert cell.kind == FLIP_FLOP
    assert roles(cell) == {"Q": (OUTPUT, None), "Q_N": (OUTPUT, None), "CLK": (CLOCK, RISING),
                           "D": (DATA, None), "RESET_B": (ASYNC_CLEAR, LOW)}
    arcs = arc_table(cell)
    assert arcs[("CLK", "Q", "rising_edge")] == ("non_unate", [("!D&RESET_B&IQ", "rise", "fall"),
                                                               ("D&RESET_B&!IQ", "rise", "rise")])
    assert arcs[("RESET_B", "Q", "clear")] == ("positive_unate", [(f"{clock}&{data}&IQ", "fall", "fall")
                                                                  for clock in ("!CLK", "CLK")
                                                                  for data in ("!D", "D")])
    assert arcs[("RESET_B", "Q_N", "preset")][0] == "negative_unate"
    assert set(arcs) == {("CLK", "Q", "rising_edge"), ("RESET_B", "Q", "clear"),
                         ("CLK", "Q_N", "rising_edge"), ("RESET_B", "Q_N", "preset")}
    assert held(cell, "Q", "high") == [f"{clock}&{data}&RESET_B&IQ" for clock in ("!CLK", "CLK")
                                       for data in ("!D", "D")]
    assert len(held(cell, "Q", "low")) == 8     # stored low, or cleared whatever is stored


def test_clock_and_data_pins_are_upset_both_ways(stdcells):
    cell = stdcells.cell("sg13g2_dfrbp_1")
    for name in ("CLK", "D"):
        pin = cell.pin(name)
        assert inactive_level(pin) is None
        assert sensitive_polarity(pin, HIGH) == sensitive_polarity(pin, LOW) == "both"
    assert sensitive_polarity(cell.pin("RESET_B"), LOW) == "high-going"


# IO CELL

def test_iopadin(io):
    cell = io.cell("sg13g2_IOPadIn")
    assert roles(cell) == {"p2c": (OUTPUT, None), "pad": (DATA, None)}
    assert arc_table(cell) == {("pad", "p2c", "combinational"): ("positive_unate", [("", "rise", "rise"),
                                                                                  ("", "fall", "fall")])}


def test_inout_pads_are_refused_by_name(kit):
    library = read_liberty(kit.io_liberty("tt"))
    assert "sg13g2_IOPadIn" in library.cells
    assert "inout" in library.refused["sg13g2_IOPadInOut16mA"]
    with pytest.raises(Exception, match=r"line \d+: .*pin pad has direction inout.*refused"):
        library.cell("sg13g2_IOPadInOut16mA")


# AGAINST THE KIT'S OWN ARCS

DELAY_TYPES = {"combinational", "rising_edge", "falling_edge", "clear", "preset",
               "three_state_enable", "three_state_disable"}


def kit_arcs(path, name):
    """(related pin, pin, timing_type, timing_sense, when or None) of every delay arc."""
    from ufxtalk.kit import _read_library

    found = set()
    for pin in _read_library(str(path)).get_group("cell", name).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get_attribute("timing_type", "combinational")).strip('"')
            kind = re.sub(r"^(three_state_(enable|disable))_(rise|fall)$", r"\1", kind)     # one edge only
            when = timing.get_attribute("when")
            if kind in DELAY_TYPES:
                found.add((str(timing["related_pin"]).strip('"'), str(pin.args[0]).strip('"'), kind,
                           str(timing["timing_sense"]).strip('"'), when and str(when).strip('"')))
    return found


@pytest.mark.parametrize("name", SCOPE + ("sg13g2_IOPadIn",))
def test_arcs_match_the_kit_liberty_timing_groups(kit, stdcells, io, name):
    from ufxtalk.function.expr import parse

    library, path = (io, kit.io_liberty("tt")) if name == "sg13g2_IOPadIn" else (stdcells, kit.stdcell_liberty("tt"))
    arcs = {(arc.related, arc.pin, arc.timing_type): arc for arc in cell_arcs(library.cell(name))}
    theirs = kit_arcs(path, name)
    assert {(*key, arc.timing_sense) for key, arc in arcs.items()} == {arc[:4] for arc in theirs if not arc[4]}

    # each kit when arc holds side states of its own sense only
    for related, pin, kind, sense, when in (arc for arc in theirs if arc[4]):
        condition = parse(when)
        states = [state for state in arcs[(related, pin, kind)].states if condition.evaluate(state.dict())]
        assert states
        assert {(state.input_edge == state.output_edge) for state in states} == {sense == "positive_unate"}


# Arcs that our reader finds and the kit's Liberty leaves out: the release of a clear or
# preset that moves an output, which the kit states only for sg13g2_dllrq_1.
KIT_OMITS = {
    "sg13g2_dlhr_1": {("RESET_B", "Q", "preset", "positive_unate"), ("RESET_B", "Q_N", "clear", "negative_unate")},
    "sg13g2_dlhrq_1": {("RESET_B", "Q", "preset", "positive_unate")},
    "sg13g2_dllr_1": {("RESET_B", "Q", "preset", "positive_unate"), ("RESET_B", "Q_N", "clear", "negative_unate")},
    "sg13g2_sdfbbp_1": {("SET_B", "Q", "clear", "negative_unate"), ("SET_B", "Q_N", "preset", "positive_unate")},
}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_kit_cell_has_the_kit_arcs(kit, corner):
    for path in (kit.stdcell_liberty(corner), kit.io_liberty(corner)):
        library = read_liberty(path)
        assert len(library.cells) > 10
        for name, cell in library.cells.items():
            ours = {(arc.related, arc.pin, arc.timing_type, arc.timing_sense) for arc in cell_arcs(cell)}
            theirs = {arc[:4] for arc in kit_arcs(path, name) if not arc[4]}
            assert ours - KIT_OMITS.get(name, set()) == theirs, name
            assert KIT_OMITS.get(name, set()) <= ours, name
