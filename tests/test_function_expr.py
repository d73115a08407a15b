from itertools import product

import pytest

from ufxtalk.function.expr import (
    MAX_INPUTS,
    NEGATIVE_UNATE,
    NON_UNATE,
    POSITIVE_UNATE,
    And,
    FunctionError,
    Or,
    SideState,
    parse,
    sensitise,
    timing_sense,
    Var,
)


def truth_table(expr, names):
    return [expr.evaluate(dict(zip(names, bits))) for bits in product((False, True), repeat=len(names))]


def same_function(left, right):
    names = sorted(set(left.variables()) | set(right.variables()))
    return truth_table(left, names) == truth_table(right, names)


def arcs(text, pin):
    return [(state.dict(), state.sense) for state in sensitise(parse(text), pin)]


# SG13G2 CELLS

def test_buf_has_one_positive_state():
    states = sensitise(parse("A"), "A")
    assert len(states) == 1
    assert states[0].sense == POSITIVE_UNATE
    assert states[0].values == ()
    assert states[0].when() == ""


def test_a21oi_side_states():
    text = '"!((A1*A2)+B1)"'
    assert parse(text).variables() == ("A1", "A2", "B1")
    assert arcs(text, "A1") == [({"A2": True, "B1": False}, NEGATIVE_UNATE)]
    assert arcs(text, "A2") == [({"A1": True, "B1": False}, NEGATIVE_UNATE)]
    assert arcs(text, "B1") == [
        ({"A1": False, "A2": False}, NEGATIVE_UNATE),
        ({"A1": False, "A2": True}, NEGATIVE_UNATE),
        ({"A1": True, "A2": False}, NEGATIVE_UNATE),
    ]
    assert sensitise(parse(text), "A1")[0].when() == "A2&!B1"


def test_mux2_select_is_non_unate():
    expr = parse("(!S*A0)+(S*A1)")
    assert arcs("(!S*A0)+(S*A1)", "S") == [
        ({"A0": False, "A1": True}, POSITIVE_UNATE),
        ({"A0": True, "A1": False}, NEGATIVE_UNATE),
    ]
    assert timing_sense(sensitise(expr, "S")) == NON_UNATE
    assert timing_sense(sensitise(expr, "A0")) == POSITIVE_UNATE


def test_xor_senses_alternate():
    assert arcs("A^B", "A") == [({"B": False}, POSITIVE_UNATE), ({"B": True}, NEGATIVE_UNATE)]


# SYNTAX

def test_juxtaposition_and_postfix():
    expr = parse("A B + C'")
    assert same_function(expr, parse("(A&B)|!C"))
    assert expr.to_liberty() == "A&B|!C"


def test_and_binds_tighter_than_or():
    expr = parse("A|B&C")
    assert same_function(expr, parse("A|(B&C)"))
    assert not same_function(expr, parse("(A|B)&C"))


def test_not_binds_tighter_than_xor():
    assert parse("!A^B") == parse("(!A)^B")
    assert parse("!A^B") != parse("!(A^B)")
    assert parse("!A^B").to_liberty() == "!A^B"


def test_xor_binds_tighter_than_and():
    assert same_function(parse("A^B&C"), parse("(A^B)&C"))
    assert not same_function(parse("A^B&C"), parse("A^(B&C)"))


def test_constants():
    assert parse("0").variables() == ()
    assert parse("1").evaluate({}) is True
    assert parse("A&1").evaluate({"A": True}) is True
    assert parse("A*0").evaluate({"A": True}) is False
    assert sensitise(parse("A|1"), "A") == []


@pytest.mark.parametrize("text", [
    "A", "!A", "A''", "A B + C'", "!((A1*A2)+B1)", "(!S*A0)+(S*A1)", "A^B^C",
    "!(A^B)&C", "(A|B)&(C|D)", "A&(B&C)", "!!A", "!(0|A)", "((A))", "A^(B|C)'",
])
def test_to_liberty_round_trip(text):
    expr = parse(text)
    canonical = expr.to_liberty()
    assert same_function(expr, parse(canonical))
    assert parse(canonical).to_liberty() == canonical


# ERRORS

@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ('""', "empty"),
    ("   ", "empty"),
    ("(A+B", "'(' is never closed"),
    ("((A)", "'(' is never closed"),
    ("A+B)", "')' has no matching '('"),
    (")A", "')' has no matching '('"),
    ("()", "empty parentheses"),
    ("A+", "dangling '+'"),
    ("!", "dangling '!'"),
    ("A^", "dangling '^'"),
    ("(A*)", "dangling '*'"),
    ("*A", "'*' has no left operand"),
    ("A+*B", "'+' and '*' in a row"),
    ("A&|B", "'&' and '|' in a row"),
    ("A$B", "unknown character '$'"),
    ("A[0]", "unknown character '['"),
    ("2A", "starts with a digit"),
])
def test_garbled_function(text, reason):
    with pytest.raises(FunctionError) as caught:
        parse(text)
    assert repr(text) in str(caught.value)
    assert reason in str(caught.value)


def test_error_gives_column():
    with pytest.raises(FunctionError) as caught:
        parse('"A1 +*B"')
    assert "column 6: '+' and '*' in a row" in str(caught.value)


def test_missing_value_names_input():
    with pytest.raises(FunctionError, match="'B'"):
        parse("A&B").evaluate({"A": False})


def test_pin_not_in_function():
    with pytest.raises(FunctionError, match="'C'"):
        sensitise(parse("A&B"), "C")


def test_input_count_limit():
    widest = parse("&".join(f"I{i}" for i in range(MAX_INPUTS)))
    assert MAX_INPUTS == 12
    assert arcs(widest.to_liberty(), "I0") == [({f"I{i}": True for i in range(1, 12)}, POSITIVE_UNATE)]

    too_wide = parse("&".join(f"I{i}" for i in range(MAX_INPUTS + 1)))
    with pytest.raises(FunctionError, match="13 inputs"):
        sensitise(too_wide, "I0")


# SIDE STATES

def test_side_state_sorts_values():
    state = SideState((("B", 1), ("A", 0)), NEGATIVE_UNATE)
    assert state.values == (("A", False), ("B", True))
    assert state.when() == "!A&B"
    assert state.dict() == {"A": False, "B": True}


def test_side_state_rejects_bad_sense():
    with pytest.raises(ValueError):
        SideState((), NON_UNATE)


def test_timing_sense():
    positive = SideState((), POSITIVE_UNATE)
    negative = SideState((), NEGATIVE_UNATE)
    assert timing_sense([positive, positive]) == POSITIVE_UNATE
    assert timing_sense([negative]) == NEGATIVE_UNATE
    assert timing_sense([positive, negative]) == NON_UNATE
    with pytest.raises(FunctionError):
        timing_sense([])


@pytest.mark.parametrize("chain", [And, Or])
def test_a_chain_of_one_operand_is_refused(chain):
    with pytest.raises(ValueError, match="at least two operands"):
        chain((Var("A"),))


@pytest.mark.parametrize("chain", [And, Or])
def test_a_chain_of_two_operands_is_taken(chain):
    assert chain((Var("A"), Var("B"))).to_liberty() == f"A{chain.symbol}B"
