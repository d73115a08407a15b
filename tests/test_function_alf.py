import re
from pathlib import Path

import pytest

from ufxtalk.errors import FunctionError
from ufxtalk.function.alf import read_alf, read_alf_text
from ufxtalk.function.expr import And, Not, Or, Var
from ufxtalk.function.form import (
    ASYNC_CLEAR, ASYNC_SET, CLOCK, COMBINATIONAL, DATA, ENABLE, FALLING, FLIP_FLOP, HIGH, LATCH, LOW, OUTPUT,
    RISING, SCAN_DATA, SCAN_ENABLE, Output, State,
)

FIXTURES = Path(__file__).parent / "fixtures" / "alf"


@pytest.fixture(scope="module")
def library():
    return read_alf(FIXTURES / "myLib_lines.alf")


def roles(cell):
    return {pin.name: (pin.role, pin.active) for pin in cell.pins}


# SMALL ALF TEXTS

CLOCK_RISE = "( 01 C ) { IQ = D ; IQN = ! D ; }"
CLOCK_FALL = "( 10 C ) { IQ = D ; IQN = ! D ; }"
CLEAR = "( ! RN ) { IQ = 0 ; IQN = 1 ; }"
PRESET = "( ! SN ) { IQ = 1 ; IQN = 0 ; }"


def library_text(*cells):
    return "LIBRARY test {\n" + "".join(cells) + "}\n"


def cell_text(body, name="cell"):
    return f"  CELL {name} {{\n{body}  }}\n"


def flop_text(*branches, outputs="Q = IQ ;", attributes=("non_inverted", "inverted"), extra="", name="flop"):
    """A one-cell library with a priority block, one branch a line. The inputs are the
    ones the branches use, so no input is left without a function."""
    behavior = "\n      : ".join(branches)
    inputs = [pin for pin in ("C", "EN", "RN", "SN", "D", "SE", "SI") if re.search(rf"\b{pin}\b", behavior)]
    pins = "".join(f"    PIN {pin} {{ DIRECTION = input ; }}\n" for pin in inputs)
    pins += "    PIN Q { DIRECTION = output ; }\n"
    for variable, attribute in zip(("IQ", "IQN"), attributes):
        marking = f" ATTRIBUTE {{ {attribute} }}" if attribute else ""
        pins += f"    PIN {variable} {{ VIEW = none ;{marking} }}\n"
    body = pins + extra + f"    FUNCTION {{ BEHAVIOR {{\n      @ {behavior}\n      {outputs}\n    }} }}\n"
    return library_text(cell_text(body, name))


def gate_text(function, pins=("A", "B"), extra=""):
    declared = "".join(f"    PIN {pin} {{ DIRECTION = input ; }}\n" for pin in pins)
    body = declared + "    PIN X { DIRECTION = output ; }\n" + extra
    return library_text(cell_text(body + f"    FUNCTION {{ BEHAVIOR {{\n      {function}\n    }} }}\n", "gate"))


def read(text):
    return read_alf_text(text, "test.alf")


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def refusal(text, cell):
    """The reason a cell is refused, after checking that asking for the cell fails with it."""
    library = read(text)
    assert cell not in library.cells
    with pytest.raises(FunctionError) as caught:
        library.cell(cell)
    assert library.refused[cell] in str(caught.value)
    return library.refused[cell]


# REFERENCE FILE

def test_reference_as_copied_is_one_comment():
    with pytest.raises(FunctionError) as caught:
        read_alf(FIXTURES / "myLib.alf")
    message = str(caught.value)
    assert "myLib.alf line 1" in message
    assert "whole file is one // comment" in message
    assert "no LIBRARY" in message


def test_reference_with_line_breaks_reads_five_cells_and_refuses_two(library):
    assert list(library.cells) == ["myCombinational", "myLatch", "myFlipflop", "myFlipflop2", "myScanFlipflop"]
    assert list(library.refused) == ["myMasterSlaveFlipflop", "myMasterSlaveFlipflop2"]
    assert library.path.endswith("myLib_lines.alf")


def test_combinational(library):
    cell = library.cell("myCombinational")
    assert cell.kind == COMBINATIONAL
    assert cell.source.endswith("myLib_lines.alf line 2")

    # C is used in no function, and derive_roles keeps it as a data pin without arcs
    assert roles(cell) == {"A": (DATA, None), "B": (DATA, None), "C": (DATA, None),
                           "X": (OUTPUT, None), "Y": (OUTPUT, None)}
    assert cell.outputs == (Output("X", And((Var("A"), Var("B")))),
                            Output("Y", Or((Not(Var("A")), Not(Var("B"))))))
    assert cell.state is None


def test_latch(library):
    cell = library.cell("myLatch")
    assert cell.kind == LATCH
    assert cell.source.endswith(" line 3")
    assert roles(cell) == {"EN": (DATA, None), "S": (ASYNC_SET, HIGH), "R": (ASYNC_CLEAR, HIGH),
                           "CN": (ENABLE, LOW), "D": (DATA, None), "Q": (OUTPUT, None)}

    # QI is an internal node and is replaced by variable1
    assert cell.outputs == (Output("Q", And((Var("variable1"), Not(Var("EN"))))),)
    assert cell.state == State("latch", ("variable1", "variable2"), Not(Var("CN")), Var("D"),
                               clear=Var("R"), preset=Var("S"), both=("H", "H"))


def test_flipflop(library):
    cell = library.cell("myFlipflop")
    assert cell.kind == FLIP_FLOP
    assert cell.source.endswith(" line 4")
    assert roles(cell) == {"C": (CLOCK, FALLING), "SN": (ASYNC_SET, LOW), "RN": (ASYNC_CLEAR, LOW),
                           "D": (DATA, None), "Q": (OUTPUT, None), "QN": (OUTPUT, None)}
    assert cell.outputs == (Output("Q", Var("variable1")), Output("QN", Var("variable2")))
    assert cell.state == State("ff", ("variable1", "variable2"), Not(Var("C")), Var("D"),
                               clear=Not(Var("RN")), preset=Not(Var("SN")), both=("X", "X"))


def test_flipflop_with_one_output(library):
    cell = library.cell("myFlipflop2")
    assert cell.kind == FLIP_FLOP
    assert cell.source.endswith(" line 5")
    assert roles(cell) == {"C": (CLOCK, FALLING), "SN": (ASYNC_SET, LOW), "RN": (ASYNC_CLEAR, LOW),
                           "D": (DATA, None), "QN": (OUTPUT, None)}
    assert cell.outputs == (Output("QN", Var("variable2")),)
    assert cell.state == State("ff", ("variable1", "variable2"), Not(Var("C")), Var("D"),
                               clear=Not(Var("RN")), preset=Not(Var("SN")), both=("H", "H"))


def test_scan_flipflop(library):
    cell = library.cell("myScanFlipflop")
    assert cell.kind == FLIP_FLOP
    assert cell.source.endswith(" line 6")
    assert roles(cell) == {"C": (CLOCK, RISING), "D": (DATA, None), "SI": (SCAN_DATA, None),
                           "SE": (SCAN_ENABLE, HIGH), "Q": (OUTPUT, None)}
    assert cell.outputs == (Output("Q", Var("variable1")),)
    mux = Or((And((Var("SE"), Var("SI"))), And((Not(Var("SE")), Var("D")))))
    assert cell.state == State("ff", ("variable1", "variable2"), Var("C"), mux)


@pytest.mark.parametrize("name, line, construct", [
    ("myMasterSlaveFlipflop", 7, "SIGNALTYPE = master_clock"),
    ("myMasterSlaveFlipflop2", 8, "POLARITY = double_edge"),
])
def test_master_slave_cells_are_refused(library, name, line, construct):
    assert library.refused[name] == f"{library.path} line {line}: {construct} is outside the ALF subset"
    with pytest.raises(FunctionError, match=construct):
        library.cell(name)


# FILE FAULTS

def test_missing_closing_brace_fails_the_file():
    text = library_text(cell_text("    PIN A { DIRECTION = input ; }\n"))
    text = text[:text.rindex("}")]
    with pytest.raises(FunctionError, match=r"test\.alf line 1: unbalanced '\{'"):
        read(text)


def test_extra_closing_brace_fails_the_file():
    # the extra brace closes the cell early, so the fault shows at the last brace of the file
    text = library_text(cell_text("    PIN A { DIRECTION = input ; } }\n"))
    with pytest.raises(FunctionError, match=rf"test\.alf line {len(text.splitlines())}: unbalanced '}}'"):
        read(text)


def test_unclosed_parenthesis_fails_the_file():
    text = gate_text("X = ( A && B ;")
    with pytest.raises(FunctionError, match=rf"test\.alf line {line_of(text, 'X = (')}: unbalanced '\('"):
        read(text)


def test_missing_semicolon_in_a_pin_refuses_the_cell():
    text = library_text(cell_text("    PIN A { DIRECTION = input }\n"))
    assert refusal(text, "cell") == "test.alf line 3: missing ';' after 'DIRECTION = input'"


def test_missing_semicolon_in_behavior_refuses_the_cell():
    text = gate_text("X = A && B\n      Y = A ;")
    assert refusal(text, "gate") == f"test.alf line {line_of(text, 'X = A')}: missing ';' after 'X = A && B'"


def test_missing_operator_refuses_only_its_cell():
    tie = cell_text("    PIN X { DIRECTION = output ; }\n    FUNCTION { BEHAVIOR { X = 1 ; } }\n", "tie")
    text = library_text(cell_text("    PIN A { DIRECTION = input ; }\n    PIN B { DIRECTION = input ; }\n"
                                  "    PIN X { DIRECTION = output ; }\n"
                                  "    FUNCTION { BEHAVIOR { X = A B ; } }\n", "gate"), tie)
    assert refusal(text, "gate").endswith("expected an operator or ';' after 'X = A', found 'B'")
    assert read(text).cell("tie")


def test_missing_brace_is_named_at_the_next_keyword():
    body = ("    PIN A { DIRECTION = input ;\n    PIN X { DIRECTION = output ; }\n"
            "    FUNCTION { BEHAVIOR { X = A ; } }\n")
    with pytest.raises(FunctionError, match=r"test\.alf line 4: PIN starts inside the group opened on line 3, "
                                            r"so a '}' is missing before it"):
        read(library_text(cell_text(body)))


def test_extra_brace_is_named_at_the_next_keyword():
    body = ("    PIN A { DIRECTION = input ; } }\n    PIN X { DIRECTION = output ; }\n"
            "    FUNCTION { BEHAVIOR { X = A ; } }\n")
    with pytest.raises(FunctionError, match=r"test\.alf line 4: PIN is outside any CELL, so a '}' is extra"):
        read(library_text(cell_text(body)))


def test_setting_given_twice_refuses_the_cell():
    text = flop_text(CLOCK_RISE).replace("PIN C { DIRECTION = input ; }",
                                         "PIN C { DIRECTION = input ; POLARITY = falling_edge ; "
                                         "POLARITY = rising_edge ; }")
    assert refusal(text, "flop").endswith("a second POLARITY in PIN C is outside the ALF subset")


@pytest.mark.parametrize("text, reason", [
    ("", "test.alf: the file is empty"),
    (" \n\t\n", "test.alf: the file is empty"),
    ("/* */", "test.alf: the file holds no LIBRARY"),
    ("  CELL c { }\n", "test.alf line 1: the file holds no LIBRARY"),
    ("// LIBRARY test { }", "test.alf line 1: the whole file is one // comment"),
    ("LIBRARY test { PROPERTY p = 1 ; }", "test.alf line 1: 'PROPERTY' in LIBRARY is outside the ALF subset"),
    ("LIBRARY test { }\nLIBRARY other { }", "test.alf line 2: text after the end of LIBRARY"),
    ("LIBRARY test { /* open\n }", "test.alf line 1: comment '/*' is never closed"),
])
def test_library_faults(text, reason):
    with pytest.raises(FunctionError) as caught:
        read(text)
    assert str(caught.value).startswith(reason)


def test_cell_declared_twice_fails_the_file():
    gate = cell_text("    PIN X { DIRECTION = output ; }\n    FUNCTION { BEHAVIOR { X = 1 ; } }\n", "tie")
    with pytest.raises(FunctionError, match="cell tie is declared twice"):
        read(library_text(gate, gate))


# GARBLED CELLS

@pytest.mark.parametrize("operator", ["&", "|", "==", "?", "!="])
def test_alf_operator_outside_the_subset_refuses_the_cell(operator):
    text = gate_text(f"X = A {operator} B ;")
    assert refusal(text, "gate") == (f"test.alf line {line_of(text, 'X = A')}: the '{operator}' operator is "
                                     f"outside the ALF subset")


def test_prefix_operator_outside_the_subset_refuses_the_cell():
    text = gate_text("X = ~ A && B ;")
    assert refusal(text, "gate").endswith("the '~' operator is outside the ALF subset")


@pytest.mark.parametrize("operator", ["$", "#"])
def test_unknown_operator_refuses_the_cell(operator):
    text = gate_text(f"X = A {operator} B ;")
    assert refusal(text, "gate") == f"test.alf line {line_of(text, 'X = A')}: unknown operator '{operator}'"


def test_pin_used_but_not_declared_refuses_the_cell():
    text = gate_text("X = A &&\n        Z ;")
    assert refusal(text, "gate") == f"test.alf line {line_of(text, 'Z ;')}: Z is used but not declared"


def test_assignment_to_an_undeclared_name_refuses_the_cell():
    text = gate_text("X = A && B ;\n      W = A ;")
    assert refusal(text, "gate") == f"test.alf line {line_of(text, 'W = A')}: W is used but not declared"


def test_assignment_to_an_input_refuses_the_cell():
    text = gate_text("X = A && B ;\n      A = B ;")
    assert refusal(text, "gate") == "test.alf line 2: cell gate: A has a function but is not an output pin"


def test_pin_without_direction_refuses_the_cell():
    text = gate_text("X = A && B ;", extra="    PIN E { POLARITY = high ; }\n")
    assert refusal(text, "gate") == f"test.alf line {line_of(text, 'PIN E')}: pin E has no DIRECTION"


@pytest.mark.parametrize("polarity", ["sideways", "double_edge"])
def test_polarity_outside_the_subset_refuses_the_cell(polarity):
    extra = f"    PIN E {{ DIRECTION = input ; POLARITY = {polarity} ; }}\n"
    text = gate_text("X = A && B && E ;", extra=extra)
    expected = f"test.alf line {line_of(text, 'PIN E')}: POLARITY = {polarity} is outside the ALF subset"
    assert refusal(text, "gate") == expected


def test_refusal_names_the_first_construct_and_the_next_cell_still_reads():
    body = "    VOLTAGE = 1.2 ;\n    PIN A { DIRECTION = input ; SIGNALTYPE = slave_clock ; }\n"
    tie = cell_text("    PIN X { DIRECTION = output ; }\n    FUNCTION { BEHAVIOR { X = 1 ; } }\n", "tie")
    text = library_text(cell_text(body, "odd"), tie)
    assert refusal(text, "odd") == "test.alf line 3: 'VOLTAGE' in CELL is outside the ALF subset"
    assert read(text).cell("tie").outputs[0].function.to_liberty() == "1"


def test_block_comment_keeps_line_numbers():
    text = gate_text("/* one\n   two */ X = A // three\n      & B ;")
    assert refusal(text, "gate") == f"test.alf line {line_of(text, '& B')}: the '&' operator is outside the ALF subset"


# BOTH ORDERS

@pytest.mark.parametrize("branches, both", [
    ((CLEAR, PRESET), ("L", "H")),
    ((PRESET, CLEAR), ("H", "L")),
    (("( ! RN && ! SN ) { IQ = 0 ; IQN = 0 ; }", CLEAR, PRESET), ("L", "L")),
    (("( ! SN && ! RN ) { IQN = 1 ; IQ = x ; }", PRESET, CLEAR), ("X", "H")),
])
def test_clear_and_preset_priority(branches, both):
    state = read(flop_text(*branches, CLOCK_RISE)).cell("flop").state
    assert state.clear == Not(Var("RN"))
    assert state.preset == Not(Var("SN"))
    assert state.both == both


def test_clear_alone_has_no_both_values():
    state = read(flop_text(CLEAR, CLOCK_RISE)).cell("flop").state
    assert (state.clear, state.preset, state.both) == (Not(Var("RN")), None, None)


@pytest.mark.parametrize("branch, trigger, clock", [
    (CLOCK_RISE, Var("C"), (CLOCK, RISING)),
    (CLOCK_FALL, Not(Var("C")), (CLOCK, FALLING)),
])
def test_edge_conditions(branch, trigger, clock):
    cell = read(flop_text(branch)).cell("flop")
    assert (cell.kind, cell.state.kind, cell.state.trigger) == (FLIP_FLOP, "ff", trigger)
    assert roles(cell)["C"] == clock


@pytest.mark.parametrize("condition, trigger, enable", [
    ("EN", Var("EN"), (ENABLE, HIGH)),
    ("! EN", Not(Var("EN")), (ENABLE, LOW)),
])
def test_level_conditions(condition, trigger, enable):
    cell = read(flop_text(f"( {condition} ) {{ IQ = D ; IQN = ! D ; }}")).cell("flop")
    assert (cell.kind, cell.state.kind, cell.state.trigger) == (LATCH, "latch", trigger)
    assert roles(cell)["EN"] == enable


@pytest.mark.parametrize("attributes, branch, variables", [
    (("non_inverted", "inverted"), CLOCK_RISE, ("IQ", "IQN")),
    (("inverted", "non_inverted"), "( 01 C ) { IQ = ! D ; IQN = D ; }", ("IQN", "IQ")),
    (("non_inverted", None), CLOCK_RISE, ("IQ", "IQN")),
    ((None, "inverted"), CLOCK_RISE, ("IQ", "IQN")),
    ((None, None), CLOCK_RISE, ("IQ", "IQN")),
    ((None, None), "( 01 C ) { IQ = ! D ; IQN = D ; }", ("IQN", "IQ")),
])
def test_stored_value_and_complement(attributes, branch, variables):
    state = read(flop_text(branch, attributes=attributes)).cell("flop").state
    assert state.variables == variables
    assert state.data == Var("D")


@pytest.mark.parametrize("behavior", ["QI = IQ ;\n      Q = QI ;", "Q = QI ;\n      QI = IQ ;"])
def test_internal_node_before_and_after_its_use(behavior):
    text = flop_text(CLOCK_RISE, outputs=behavior, extra="    PIN QI { DIRECTION = none ; }\n")
    cell = read(text).cell("flop")
    assert cell.outputs == (Output("Q", Var("IQ")),)
    assert "QI" not in roles(cell)


def test_complement_is_compared_by_truth_table():
    branch = "( 01 C ) { IQ = SE && SI || ! SE && D ; IQN = SE && ! SI || ! SE && ! D ; }"
    text = flop_text(branch).replace("PIN SI { DIRECTION = input ; }", "PIN SI { DIRECTION = input ; SIGNALTYPE = scan_data ; }")
    cell = read(text).cell("flop")
    assert roles(cell)["SE"] == (SCAN_ENABLE, HIGH)


# SCAN MUX

SCAN_LOW = "( 01 C ) { IQ = D && SE || SI && ! SE ; IQN = ! ( D && SE || SI && ! SE ) ; }"


@pytest.mark.parametrize("declared", [
    {"SE": "SIGNALTYPE = scan_enable ; POLARITY = low ;"},
    {"SI": "SIGNALTYPE = scan_data ;"},
    {"SE": "SIGNALTYPE = scan_enable ; POLARITY = low ;", "SI": "SIGNALTYPE = scan_data ;",
     "D": "SIGNALTYPE = data ;"},
])
def test_active_low_scan_enable_reads_as_declared(declared):
    text = flop_text(SCAN_LOW)
    for pin, declaration in declared.items():
        text = text.replace(f"PIN {pin} {{ DIRECTION = input ; }}", f"PIN {pin} {{ DIRECTION = input ; {declaration} }}")
    found = roles(read(text).cell("flop"))
    assert (found["SE"], found["SI"], found["D"]) == ((SCAN_ENABLE, LOW), (SCAN_DATA, None), (DATA, None))


def test_undeclared_mux_is_data():
    found = roles(read(flop_text(SCAN_LOW)).cell("flop"))
    assert (found["SE"], found["SI"], found["D"]) == ((DATA, None), (DATA, None), (DATA, None))


@pytest.mark.parametrize("declared, reason", [
    ({"SE": "SIGNALTYPE = scan_enable ;"}, "scan enable SE is marked without its active level"),
    ({"SE": "SIGNALTYPE = scan_enable ; POLARITY = high ;", "SI": "SIGNALTYPE = scan_data ;"},
     "scan enable SE is marked active high but picks the scan data SI when low"),
    ({"D": "SIGNALTYPE = scan_data ;", "SI": "SIGNALTYPE = scan_data ;"}, "scan data D, SI is not one input"),
])
def test_contradictory_scan_marks_refuse_the_cell(declared, reason):
    text = flop_text(SCAN_LOW)
    for pin, declaration in declared.items():
        text = text.replace(f"PIN {pin} {{ DIRECTION = input ; }}", f"PIN {pin} {{ DIRECTION = input ; {declaration} }}")
    assert reason in refusal(text, "flop")


def test_scan_data_on_a_flop_without_mux_refuses_the_cell():
    text = flop_text(CLEAR, CLOCK_RISE)
    text = text.replace("PIN D { DIRECTION = input ; }", "PIN D { DIRECTION = input ; SIGNALTYPE = scan_data ; }")
    assert refusal(text, "flop").endswith("pin D is marked scan data, but next_state 'D' reads D, and the reader "
                                          "takes a scan mux only as a 2:1 mux of pins")


# DECLARED SIGNALS

@pytest.mark.parametrize("declaration", [
    "SIGNALTYPE = clock ; POLARITY = rising_edge ;",
    "SIGNALTYPE = clock ;",
    "POLARITY = rising_edge ;",
])
def test_matching_clock_declarations_read(declaration):
    text = flop_text(CLOCK_RISE).replace("PIN C { DIRECTION = input ; }", f"PIN C {{ DIRECTION = input ; {declaration} }}")
    assert roles(read(text).cell("flop"))["C"] == (CLOCK, RISING)


@pytest.mark.parametrize("pin, declaration, reason", [
    ("C", "SIGNALTYPE = clock ; POLARITY = falling_edge ;",
     "pin C is declared SIGNALTYPE = clock, POLARITY = falling_edge but the function makes it clock (active rising)"),
    ("C", "SIGNALTYPE = clock ; POLARITY = high ;",
     "pin C is declared SIGNALTYPE = clock, POLARITY = high but the function makes it clock (active rising)"),
    ("D", "SIGNALTYPE = clock ;", "pin D is declared SIGNALTYPE = clock but the function makes it data"),
    ("RN", "SIGNALTYPE = set ; POLARITY = low ; ACTION = asynchronous ;",
     "pin RN is declared SIGNALTYPE = set, POLARITY = low, ACTION = asynchronous but the function makes it "
     "async clear (active low)"),
    ("RN", "SIGNALTYPE = clear ; POLARITY = high ;",
     "pin RN is declared SIGNALTYPE = clear, POLARITY = high but the function makes it async clear (active low)"),
    ("D", "ACTION = asynchronous ;", "pin D is declared ACTION = asynchronous but the function makes it data"),
])
def test_declaration_against_function_refuses_the_cell(pin, declaration, reason):
    text = flop_text(CLEAR, CLOCK_RISE)
    text = text.replace(f"PIN {pin} {{ DIRECTION = input ; }}", f"PIN {pin} {{ DIRECTION = input ; {declaration} }}")
    assert refusal(text, "flop") == f"test.alf line {line_of(text, f'PIN {pin} ')}: {reason}"


def test_latch_enable_declared_as_clock():
    text = flop_text("( EN ) { IQ = D ; IQN = ! D ; }")
    good = text.replace("PIN EN { DIRECTION = input ; }", "PIN EN { DIRECTION = input ; SIGNALTYPE = clock ; POLARITY = high ; }")
    bad = good.replace("POLARITY = high", "POLARITY = low")
    assert roles(read(good).cell("flop"))["EN"] == (ENABLE, HIGH)
    assert refusal(bad, "flop").endswith("but the function makes it enable (active high)")


@pytest.mark.parametrize("celltype, reads", [("flipflop", True), ("latch", False), ("combinational", False)])
def test_celltype_against_function(celltype, reads):
    text = flop_text(CLOCK_RISE, extra=f"    CELLTYPE = {celltype} ;\n")
    if reads:
        assert read(text).cell("flop").kind == FLIP_FLOP
    else:
        assert refusal(text, "flop").endswith(f"CELLTYPE = {celltype} but the function makes a flip-flop cell")


# JUST PAST THE LIMITS

@pytest.mark.parametrize("branches, marker, construct", [
    (("( ! RN ) { IQ = D ; IQN = ! D ; }", CLOCK_RISE), "IQ = D ; IQN = ! D ; }",
     "a value other than 0, 1 or x before the last branch"),
    (("( 01 RN ) { IQ = 0 ; IQN = 1 ; }", CLOCK_RISE), "01 RN", "an edge condition before the last branch"),
    (("( 01 C ) { IQ = x ; IQN = x ; }",), "IQ = x", "x in the last branch of the priority block"),
    ((CLEAR, "( ! RN ) { IQN = 1 ; IQ = 0 ; }", CLOCK_RISE), "IQN = 1 ; IQ = 0", "a second clear branch"),
    (("( 01 C ~> 10 C ) { IQ = D ; IQN = ! D ; }",), "~>", "the '~>' operator"),
    (("( 11 C ) { IQ = D ; IQN = ! D ; }",), "11 C", "'11' in an expression"),
    (("( 01 C ) { IQ = D ; }",), "{ IQ = D ; }",
     "a branch that does not assign both a state variable and its complement"),
    (("( 01 C ) { IQ = D ; IQN = ! D ; Q = D ; }",), "Q = D ; }", "an assignment to Q in the priority block"),
])
def test_priority_block_limits(branches, marker, construct):
    text = flop_text(*branches)
    expected = f"test.alf line {line_of(text, marker)}: {construct} is outside the ALF subset"
    assert refusal(text, "flop") == expected


def test_second_priority_block():
    text = flop_text(CLOCK_RISE, outputs="Q = IQ ;\n      @ ( 01 C ) { IQ = D ; IQN = ! D ; }")
    expected = f"test.alf line {line_of(text, 'Q = IQ') + 1}: a second priority block is outside the ALF subset"
    assert refusal(text, "flop") == expected


def test_edge_combined_with_a_level():
    text = flop_text("( 01 C && EN ) { IQ = D ; IQN = ! D ; }")
    assert refusal(text, "flop").endswith("expected ')', found '&&'")


def test_complement_that_is_not_one():
    text = flop_text("( 01 C ) { IQ = D ; IQN = D ; }")
    assert refusal(text, "flop").endswith("IQN = D is not the complement of IQ = D")


def test_without_attribute_the_complement_must_be_written_as_a_negation():
    text = flop_text("( 01 C ) { IQ = SE && D ; IQN = ! SE || ! D ; }", attributes=(None, None))
    assert refusal(text, "flop").endswith("cannot tell which of IQ and IQN holds the stored value")


def test_two_stored_values_marked_alike():
    text = flop_text(CLOCK_RISE, attributes=("non_inverted", "non_inverted"))
    assert refusal(text, "flop").endswith("cannot tell which of IQ and IQN holds the stored value")


@pytest.mark.parametrize("first, reason", [
    ("( ! RN && ! SN ) { IQ = 1 ; IQN = 1 ; }", "needs a clear and a preset branch"),
    ("( ! RN || ! SN ) { IQ = 1 ; IQN = 1 ; }", "is not the clear and the preset together"),
])
def test_both_active_branch_limits(first, reason):
    branches = (first, CLEAR, CLOCK_RISE) if "needs" in reason else (first, CLEAR, PRESET, CLOCK_RISE)
    assert reason in refusal(flop_text(*branches), "flop")


def test_x_outside_the_priority_block():
    text = flop_text(CLOCK_RISE, outputs="Q = x ;")
    assert refusal(text, "flop").endswith("x is used but not declared, and x is allowed only as a value in the "
                                          "priority block")


def test_plain_assignment_to_a_state_variable():
    text = flop_text(CLOCK_RISE, outputs="Q = IQ ;\n      IQN = D ;")
    expected = f"test.alf line {line_of(text, 'IQN = D')}: a plain assignment to the state variable IQN"
    assert refusal(text, "flop") == expected + " is outside the ALF subset"


def test_internal_node_that_depends_on_itself():
    extra = "    PIN QI { DIRECTION = none ; }\n    PIN QJ { DIRECTION = none ; }\n"
    text = flop_text(CLOCK_RISE, outputs="QI = QJ ;\n      QJ = QI ;\n      Q = QI ;", extra=extra)
    assert refusal(text, "flop").endswith("internal pin QI depends on itself")


def test_clear_that_is_not_one_pin_is_refused_by_the_roles():
    text = flop_text("( ! RN && D ) { IQ = 0 ; IQN = 1 ; }", CLOCK_RISE)
    assert "clear '!RN&D' is not a single pin" in refusal(text, "flop")


def test_second_function_group():
    text = gate_text("X = A && B ;", extra="    FUNCTION { BEHAVIOR { X = A ; } }\n")
    assert refusal(text, "gate").endswith("a second FUNCTION is outside the ALF subset")


def test_statetable_instead_of_behavior():
    text = library_text(cell_text("    PIN X { DIRECTION = output ; }\n    FUNCTION { STATETABLE { } }\n", "odd"))
    assert refusal(text, "odd") == "test.alf line 4: 'STATETABLE' in FUNCTION is outside the ALF subset"
