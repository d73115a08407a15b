from itertools import product
from pathlib import Path

import pytest

from ufxtalk.function.alf import read_alf
from ufxtalk.function.arcs import (BOTH, HIGH_GOING, LOW_GOING, async_forces, cell_arcs, holding_states,
                                   inactive_level, sensitive_polarity)
from ufxtalk.function.expr import NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE
from ufxtalk.function.form import (ASYNC_CLEAR, ASYNC_SET, CLOCK, COMBINATIONAL, DATA, ENABLE, FALLING, FLIP_FLOP,
                                   HIGH, LATCH, LOW, OUTPUT, RISING, SCAN_DATA, SCAN_ENABLE)
from ufxtalk.function.liberty import read_liberty

CASES = Path(__file__).parent / "cases" / "function"
FORMS = ("liberty", "alf")
CELLS = ("uf_pair", "uf_latch_sr", "uf_dff_fall_sr", "uf_sdff", "uf_dff_pdf", "uf_dffasr_qn")
EVERY = [(form, name) for form in FORMS for name in CELLS]


@pytest.fixture(scope="module")
def libraries():
    return {"liberty": read_liberty(CASES / "cases.lib"), "alf": read_alf(CASES / "cases.alf")}


# STATE NOTATION
# A state is written as a when string with spaces for "&". A pin followed by "?" takes
# both values, so "CK? DI IQ" stands for two states.

def states(text):
    words = text.split()
    either = [word[:-1] for word in words if word.endswith("?")]
    fixed = [(word.lstrip("!"), not word.startswith("!")) for word in words if not word.endswith("?")]
    return {frozenset(fixed + list(zip(either, bits))) for bits in product((False, True), repeat=len(either))}


def edges(rows):
    return {(input_edge, output_edge, state) for input_edge, output_edge, text in rows for state in states(text)}


# EXPECTED BEHAVIOUR

KINDS = {       # cell kind, and IQ and IQN with clear and preset both active
    "uf_pair": (COMBINATIONAL, None),
    "uf_latch_sr": (LATCH, ("H", "H")),
    "uf_dff_fall_sr": (FLIP_FLOP, ("L", "L")),
    "uf_sdff": (FLIP_FLOP, None),
    "uf_dff_pdf": (FLIP_FLOP, None),
    "uf_dffasr_qn": (FLIP_FLOP, ("L", "L")),
}

PINS = {
    "uf_pair": {"P": (DATA, None), "R": (DATA, None), "T": (DATA, None), "M": (OUTPUT, None), "N": (OUTPUT, None)},
    "uf_latch_sr": {"DI": (DATA, None), "EN_N": (ENABLE, LOW), "ST": (ASYNC_SET, HIGH),
                    "CLR_N": (ASYNC_CLEAR, LOW), "QO": (OUTPUT, None), "QON": (OUTPUT, None)},
    "uf_dff_fall_sr": {"DI": (DATA, None), "CK_N": (CLOCK, FALLING), "ST_N": (ASYNC_SET, LOW),
                       "CLR": (ASYNC_CLEAR, HIGH), "QO": (OUTPUT, None), "QON": (OUTPUT, None)},
    "uf_sdff": {"DI": (DATA, None), "SDI": (SCAN_DATA, None), "SEN": (SCAN_ENABLE, HIGH), "CK": (CLOCK, RISING),
                "QO": (OUTPUT, None)},
    "uf_dff_pdf": {"DI": (DATA, None), "CK": (CLOCK, RISING), "QO": (OUTPUT, None)},
    # clear resets the first state variable, IQN, so ST_N is the clear although it sets the stored bit
    "uf_dffasr_qn": {"DI": (DATA, None), "CK": (CLOCK, RISING), "ST_N": (ASYNC_CLEAR, LOW), "RS_N": (ASYNC_SET, LOW),
                     "QON": (OUTPUT, None)},
}

RECEIVERS = {   # glitch that upsets the pin held high, held low, and its inactive level
    "uf_pair": {"P": (BOTH, BOTH, None), "R": (BOTH, BOTH, None), "T": (BOTH, BOTH, None)},
    "uf_latch_sr": {"DI": (BOTH, BOTH, None), "EN_N": (LOW_GOING, HIGH_GOING, HIGH),
                    "ST": (LOW_GOING, HIGH_GOING, LOW), "CLR_N": (LOW_GOING, HIGH_GOING, HIGH)},
    "uf_dff_fall_sr": {"DI": (BOTH, BOTH, None), "CK_N": (BOTH, BOTH, None),
                       "ST_N": (LOW_GOING, HIGH_GOING, HIGH), "CLR": (LOW_GOING, HIGH_GOING, LOW)},
    "uf_sdff": {"DI": (BOTH, BOTH, None), "SDI": (BOTH, BOTH, None), "SEN": (BOTH, BOTH, None),
                "CK": (BOTH, BOTH, None)},
    "uf_dff_pdf": {"DI": (BOTH, BOTH, None), "CK": (BOTH, BOTH, None)},
    "uf_dffasr_qn": {"DI": (BOTH, BOTH, None), "CK": (BOTH, BOTH, None), "ST_N": (LOW_GOING, HIGH_GOING, HIGH),
                     "RS_N": (LOW_GOING, HIGH_GOING, HIGH)},
}

# (async pin, output): the level it holds the output at while the other async pin is inactive
FORCES = {
    "uf_pair": {},
    "uf_latch_sr": {("ST", "QO"): HIGH, ("ST", "QON"): LOW, ("CLR_N", "QO"): LOW, ("CLR_N", "QON"): HIGH},
    "uf_dff_fall_sr": {("ST_N", "QO"): HIGH, ("ST_N", "QON"): LOW, ("CLR", "QO"): LOW, ("CLR", "QON"): HIGH},
    "uf_sdff": {},
    "uf_dff_pdf": {},
    "uf_dffasr_qn": {("ST_N", "QON"): LOW, ("RS_N", "QON"): HIGH},
}

# (related, pin, timing_type): timing_sense, then (input edge, output edge, side state) rows.
# Releasing set or clear moves an output only through an open latch or out of the
# both-active state. Its arc is typed by the output's direction, as an asserted one is.
ARCS = {
    "uf_pair": {
        ("P", "M", "combinational"): (POSITIVE_UNATE, [("rise", "rise", "R !T"), ("fall", "fall", "R !T")]),
        ("R", "M", "combinational"): (POSITIVE_UNATE, [("rise", "rise", "P !T"), ("fall", "fall", "P !T")]),
        ("T", "M", "combinational"): (POSITIVE_UNATE, [
            ("rise", "rise", "!P !R"), ("rise", "rise", "!P R"), ("rise", "rise", "P !R"),
            ("fall", "fall", "!P !R"), ("fall", "fall", "!P R"), ("fall", "fall", "P !R")]),
        ("P", "N", "combinational"): (NON_UNATE, [
            ("rise", "fall", "!R T?"), ("fall", "rise", "!R T?"),
            ("rise", "rise", "R T?"), ("fall", "fall", "R T?")]),
        ("R", "N", "combinational"): (NON_UNATE, [
            ("rise", "fall", "!P T?"), ("fall", "rise", "!P T?"),
            ("rise", "rise", "P T?"), ("fall", "fall", "P T?")]),
    },
    "uf_latch_sr": {
        # open latch
        ("DI", "QO", "combinational"): (POSITIVE_UNATE, [
            ("rise", "rise", "CLR_N !EN_N !ST !IQ"), ("fall", "fall", "CLR_N !EN_N !ST IQ")]),
        ("DI", "QON", "combinational"): (NEGATIVE_UNATE, [
            ("rise", "fall", "CLR_N !EN_N !ST !IQ"), ("fall", "rise", "CLR_N !EN_N !ST IQ")]),
        ("EN_N", "QO", "falling_edge"): (NON_UNATE, [
            ("fall", "rise", "CLR_N DI !ST !IQ"), ("fall", "fall", "CLR_N !DI !ST IQ")]),
        ("EN_N", "QON", "falling_edge"): (NON_UNATE, [
            ("fall", "fall", "CLR_N DI !ST !IQ"), ("fall", "rise", "CLR_N !DI !ST IQ")]),

        # set asserted, the last row from clear into both active
        ("ST", "QO", "preset"): (POSITIVE_UNATE, [
            ("rise", "rise", "CLR_N !DI !EN_N !IQ"), ("rise", "rise", "CLR_N DI? EN_N !IQ"),
            ("rise", "rise", "!CLR_N DI? EN_N? !IQ")]),
        ("ST", "QON", "clear"): (NEGATIVE_UNATE, [
            ("rise", "fall", "CLR_N !DI !EN_N !IQ"), ("rise", "fall", "CLR_N DI? EN_N !IQ")]),

        # set released
        ("ST", "QO", "clear"): (POSITIVE_UNATE, [
            ("fall", "fall", "CLR_N !DI !EN_N IQ"), ("fall", "fall", "!CLR_N DI? EN_N? IQ IQN")]),
        ("ST", "QON", "preset"): (NEGATIVE_UNATE, [("fall", "rise", "CLR_N !DI !EN_N IQ")]),

        # clear asserted, the last row from set into both active
        ("CLR_N", "QO", "clear"): (POSITIVE_UNATE, [
            ("fall", "fall", "DI !EN_N !ST IQ"), ("fall", "fall", "DI? EN_N !ST IQ")]),
        ("CLR_N", "QON", "preset"): (NEGATIVE_UNATE, [
            ("fall", "rise", "DI !EN_N !ST IQ"), ("fall", "rise", "DI? EN_N !ST IQ"),
            ("fall", "rise", "DI? EN_N? ST IQ")]),

        # clear released
        ("CLR_N", "QO", "preset"): (POSITIVE_UNATE, [("rise", "rise", "DI !EN_N !ST !IQ")]),
        ("CLR_N", "QON", "clear"): (NEGATIVE_UNATE, [
            ("rise", "fall", "DI !EN_N !ST !IQ"), ("rise", "fall", "DI? EN_N? ST IQ IQN")]),
    },
    "uf_dff_fall_sr": {
        ("CK_N", "QO", "falling_edge"): (NON_UNATE, [
            ("fall", "rise", "!CLR DI ST_N !IQ"), ("fall", "fall", "!CLR !DI ST_N IQ")]),
        ("CK_N", "QON", "falling_edge"): (NON_UNATE, [
            ("fall", "fall", "!CLR DI ST_N !IQ"), ("fall", "rise", "!CLR !DI ST_N IQ")]),

        # set asserted, the last row from clear into both active
        ("ST_N", "QO", "preset"): (NEGATIVE_UNATE, [("fall", "rise", "CK_N? !CLR DI? !IQ")]),
        ("ST_N", "QON", "clear"): (POSITIVE_UNATE, [
            ("fall", "fall", "CK_N? !CLR DI? !IQ"), ("fall", "fall", "CK_N? CLR DI? !IQ")]),

        # set released from both active
        ("ST_N", "QON", "preset"): (POSITIVE_UNATE, [("rise", "rise", "CK_N? CLR DI? !IQ !IQN")]),

        # clear asserted, the last row from set into both active
        ("CLR", "QO", "clear"): (NEGATIVE_UNATE, [
            ("rise", "fall", "CK_N? DI? ST_N IQ"), ("rise", "fall", "CK_N? DI? !ST_N IQ")]),
        ("CLR", "QON", "preset"): (POSITIVE_UNATE, [("rise", "rise", "CK_N? DI? ST_N IQ")]),

        # clear released from both active
        ("CLR", "QO", "preset"): (NEGATIVE_UNATE, [("fall", "rise", "CK_N? DI? !ST_N !IQ !IQN")]),
    },
    "uf_sdff": {
        ("CK", "QO", "rising_edge"): (NON_UNATE, [
            ("rise", "rise", "DI SDI? !SEN !IQ"), ("rise", "fall", "!DI SDI? !SEN IQ"),
            ("rise", "rise", "DI? SDI SEN !IQ"), ("rise", "fall", "DI? !SDI SEN IQ")]),
    },
    "uf_dff_pdf": {
        ("CK", "QO", "rising_edge"): (NON_UNATE, [("rise", "rise", "DI !IQ"), ("rise", "fall", "!DI IQ")]),
    },
    "uf_dffasr_qn": {
        ("CK", "QON", "rising_edge"): (NON_UNATE, [
            ("rise", "rise", "!DI RS_N ST_N !IQN"), ("rise", "fall", "DI RS_N ST_N IQN")]),

        # set asserted, alone or into both active, and released from both active
        ("ST_N", "QON", "clear"): (POSITIVE_UNATE, [
            ("fall", "fall", "CK? DI? RS_N IQN"), ("fall", "fall", "CK? DI? !RS_N IQN")]),
        ("ST_N", "QON", "preset"): (POSITIVE_UNATE, [("rise", "rise", "CK? DI? !RS_N !IQN !IQNN")]),

        # reset asserted, and neither edge out of both active moves QON
        ("RS_N", "QON", "preset"): (NEGATIVE_UNATE, [("fall", "rise", "CK? DI? ST_N !IQN")]),
    },
}

# (output, level): every input and stored state that holds it there
HOLDING = {
    "uf_pair": {
        ("M", HIGH): ["P? R? T", "P R !T"],
        ("M", LOW): ["!P !R !T", "!P R !T", "P !R !T"],
        ("N", HIGH): ["!P !R T?", "P R T?"],
        ("N", LOW): ["!P R T?", "P !R T?"],
    },
    "uf_latch_sr": {
        ("QO", HIGH): ["!CLR_N DI? EN_N? ST IQ IQN", "CLR_N DI? EN_N? ST IQ", "CLR_N DI !EN_N !ST IQ",
                       "CLR_N DI? EN_N !ST IQ"],
        ("QO", LOW): ["!CLR_N DI? EN_N? !ST !IQ", "CLR_N !DI !EN_N !ST !IQ", "CLR_N DI? EN_N !ST !IQ"],
        ("QON", HIGH): ["!CLR_N DI? EN_N? ST IQ IQN", "!CLR_N DI? EN_N? !ST !IQ", "CLR_N !DI !EN_N !ST !IQ",
                        "CLR_N DI? EN_N !ST !IQ"],
        ("QON", LOW): ["CLR_N DI? EN_N? ST IQ", "CLR_N DI !EN_N !ST IQ", "CLR_N DI? EN_N !ST IQ"],
    },
    "uf_dff_fall_sr": {
        ("QO", HIGH): ["CK_N? !CLR DI? !ST_N IQ", "CK_N? !CLR DI? ST_N IQ"],
        ("QO", LOW): ["CK_N? CLR DI? !ST_N !IQ !IQN", "CK_N? CLR DI? ST_N !IQ", "CK_N? !CLR DI? ST_N !IQ"],
        ("QON", HIGH): ["CK_N? CLR DI? ST_N !IQ", "CK_N? !CLR DI? ST_N !IQ"],
        ("QON", LOW): ["CK_N? CLR DI? !ST_N !IQ !IQN", "CK_N? !CLR DI? !ST_N IQ", "CK_N? !CLR DI? ST_N IQ"],
    },
    "uf_sdff": {
        ("QO", HIGH): ["CK? DI? SDI? SEN? IQ"],
        ("QO", LOW): ["CK? DI? SDI? SEN? !IQ"],
    },
    "uf_dff_pdf": {
        ("QO", HIGH): ["CK? DI? IQ"],
        ("QO", LOW): ["CK? DI? !IQ"],
    },
    "uf_dffasr_qn": {
        ("QON", HIGH): ["CK? DI? RS_N? ST_N IQN"],
        ("QON", LOW): ["CK? DI? RS_N ST_N !IQN", "CK? DI? RS_N !ST_N !IQN", "CK? DI? !RS_N !ST_N !IQN !IQNN"],
    },
}


# READERS

@pytest.mark.parametrize("form", FORMS)
def test_every_cell_is_read(libraries, form):
    library = libraries[form]
    assert library.refused == {}
    assert sorted(library.cells) == sorted(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_readers_agree(libraries, name):
    assert libraries["liberty"].cell(name).canonical() == libraries["alf"].cell(name).canonical()


# PINS AND KIND

@pytest.mark.parametrize("form, name", EVERY)
def test_kind_and_pins(libraries, form, name):
    cell = libraries[form].cell(name)
    kind, both = KINDS[name]
    assert cell.kind == kind
    assert (cell.state.both if cell.state else None) == both
    assert {pin.name: (pin.role, pin.active) for pin in cell.pins} == PINS[name]


@pytest.mark.parametrize("form, name", EVERY)
def test_receiver_pins(libraries, form, name):
    cell = libraries[form].cell(name)
    found = {}
    for pin in cell.pins:
        if pin.role != OUTPUT:
            found[pin.name] = (sensitive_polarity(pin, HIGH), sensitive_polarity(pin, LOW), inactive_level(pin))
    assert found == RECEIVERS[name]


# ARCS AND HOLDING STATES

@pytest.mark.parametrize("form, name", EVERY)
def test_arcs(libraries, form, name):
    found = {}
    for arc in cell_arcs(libraries[form].cell(name)):
        key = (arc.related, arc.pin, arc.timing_type)
        rows = {(state.input_edge, state.output_edge, frozenset(state.values)) for state in arc.states}
        assert key not in found and len(rows) == len(arc.states)
        found[key] = (arc.timing_sense, rows)
    expected = {key: (sense, edges(rows)) for key, (sense, rows) in ARCS[name].items()}
    assert found == expected


@pytest.mark.parametrize("form, name", EVERY)
def test_holding_states(libraries, form, name):
    found = {}
    for holding in holding_states(libraries[form].cell(name)):
        found.setdefault((holding.pin, holding.level), []).append(frozenset(holding.values))
    expected = {key: set().union(*map(states, texts)) for key, texts in HOLDING[name].items()}
    assert {key: set(values) for key, values in found.items()} == expected
    assert sum(map(len, found.values())) == sum(map(len, expected.values()))


@pytest.mark.parametrize("form, name", EVERY)
def test_async_forces(libraries, form, name):
    found = {}
    for force in async_forces(libraries[form].cell(name)):
        assert (force.pin, force.output) not in found
        found[(force.pin, force.output)] = force.level
    assert found == FORCES[name]


# LISTED REFUSALS

REFUSED = {     # cell: line and what its refusal names
    "uf_clkgate": (28, "group statetable is not handled by the function reader"),
    "uf_sclkgate": (60, "group statetable is not handled by the function reader"),
    "uf_sedff": (92, "pin SDI is marked scan data and pin SEN scan enable, but next_state "
                     "'SDI&SEN|DI&DEN&!SEN|IQ&!DEN&!SEN' reads DEN, DI, SDI, SEN and the stored value IQ, "
                     "and the reader takes a scan mux only as a 2:1 mux of pins"),
    "uf_sedffb": (155, "pin SDI is marked scan data and pin SEN scan enable, but next_state "
                       "'SEN&SDI|!SEN&(DEN&DI|!DEN&IQ)' reads DEN, DI, SDI, SEN and the stored value IQ, "
                       "and the reader takes a scan mux only as a 2:1 mux of pins"),
}


def test_clock_gates_and_enabled_scan_flops_are_refused_by_construct():
    library = read_liberty(CASES / "refused.lib")
    assert library.cells == {}
    assert {name: reason for name, reason in library.refused.items()} == {
        name: f"{CASES / 'refused.lib'} line {line}: cell {name}: {reason}" for name, (line, reason) in REFUSED.items()}
