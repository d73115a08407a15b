import pytest

from ufxtalk.errors import FunctionError
from ufxtalk.function.arcs import FOLLOWS, MAY_FLOAT, async_forces, cell_arcs, holding_states
from ufxtalk.function.expr import MAX_INPUTS
from ufxtalk.function.form import DATA, HIGH, LOW, SCAN_DATA, SCAN_ENABLE
from ufxtalk.function.liberty import read_liberty, read_liberty_text


def library(*cells):
    return "library (probe) {\n" + "".join(cells) + "}\n"


def cell(name, body):
    return f"  cell ({name}) {{\n{body}  }}\n"


def pins(*names, direction="input"):
    return "".join(f"    pin ({name}) {{\n      direction : {direction};\n    }}\n" for name in names)


def output(name, function, three_state=None):
    extra = f'      three_state : "{three_state}";\n' if three_state else ""
    return f'    pin ({name}) {{\n      direction : output;\n      function : "{function}";\n{extra}    }}\n'


def flop(clocked_on='"CK"', next_state='"D"', extra=""):
    lines = [f"      clocked_on : {clocked_on};\n" if clocked_on else "",
             f"      next_state : {next_state};\n" if next_state else "", extra]
    return "    ff (IQ,IQN) {\n" + "".join(lines) + "    }\n"


def refusal(text, name):
    result = read_liberty_text(text, "probe.lib")
    assert name in result.refused, result.cells
    with pytest.raises(FunctionError) as error:
        result.cell(name)
    return str(error.value)


# GARBLED INPUT

def test_ff_without_clocked_on_is_refused_at_its_line():
    text = library(cell("uf_dff", pins("CK", "D") + output("Q", "IQ") + flop(clocked_on=None)))
    message = refusal(text, "uf_dff")
    assert message.startswith("probe.lib line 13: ") and "ff group has no clocked_on" in message


def test_ff_without_next_state_is_refused():
    text = library(cell("uf_dff", pins("CK", "D") + output("Q", "IQ") + flop(next_state=None)))
    assert "ff group has no next_state" in refusal(text, "uf_dff")


def test_unknown_operator_names_pin_line_and_column():
    text = library(cell("uf_bad", pins("A", "B") + output("Y", "A % B")))
    message = refusal(text, "uf_bad")
    assert "probe.lib line 11: " in message and "pin Y" in message and "'%'" in message and "column 3" in message


def test_pin_used_but_not_declared():
    text = library(cell("uf_bad", pins("A") + output("Y", "A & W")))
    message = refusal(text, "uf_bad")
    assert "probe.lib line 8: " in message and "function of Y uses W, which is not a declared pin" in message


def test_unclosed_groups_at_the_end_name_the_innermost():
    text = library(cell("uf_buf", pins("A") + output("Y", "A"))).rstrip("}\n") + "\n"
    with pytest.raises(FunctionError, match=r"^probe.lib line 2: group 'cell \(uf_buf\)' is never closed$"):
        read_liberty_text(text, "probe.lib")


@pytest.mark.parametrize("change, group, line, by", [("missing", "pin \\(A\\)", 3, 9),
                                                    ("extra", "cell \\(uf_buf\\)", 2, 6)])
def test_brace_missing_or_extra_inside_a_cell_names_its_group(change, group, line, by):
    lines = library(cell("uf_buf", pins("A") + output("Y", "A")), cell("uf_inv", pins("A") + output("Y", "!A")))
    lines = lines.splitlines(keepends=True)
    lines[4] = "" if change == "missing" else lines[4] + "    }\n"      # the closing brace of pin A
    with pytest.raises(FunctionError, match=rf"^probe.lib line {line}: group '{group}' is not closed at its own "
                                            rf"indentation, so a brace is missing or extra by line {by}$"):
        read_liberty_text("".join(lines), "probe.lib")


def test_a_brace_that_closes_no_group():
    with pytest.raises(FunctionError, match=r"^probe.lib line 3: '}' closes no group$"):
        read_liberty_text("library (probe) {\n}\n}\n", "probe.lib")


def test_missing_file_and_missing_cell(tmp_path):
    with pytest.raises(FunctionError, match="is missing"):
        read_liberty(tmp_path / "none.lib")
    path = tmp_path / "one.lib"
    path.write_text(library(cell("uf_buf", pins("A") + output("Y", "A"))))
    with pytest.raises(FunctionError, match="no cell uf_inv"):
        read_liberty(path, ("uf_inv",))
    with pytest.raises(FunctionError, match="no cell uf_inv"):
        read_liberty(path).cell("uf_inv")


@pytest.mark.parametrize("body, reason", [
    (pins("CK", "EN", "D") + output("Q", "IQ") + flop(clocked_on='"CK&EN"'), "clocked_on 'CK&EN' is not a single pin"),
    (pins("CK", "D") + output("Q", "IQ") + flop(next_state='"CK"'), "pin CK is both clock (active rising) and data"),
    (pins("CK", "D", "R", "S") + output("Q", "IQ") + flop(extra='      clear : "R";\n      preset : "S";\n'
                                                             '      clear_preset_var1 : N;\n'
                                                             '      clear_preset_var2 : L;\n'),
     "clear_preset_var values ('N', 'L')"),
    (pins("CK", "D") + output("Q", "IQ") + flop(extra='      clear_preset_var1 : L;\n'),
     "clear_preset_var without both clear and preset"),
    (pins("A") + output("Y", "A") + "    statetable (\"A\", \"S\") {\n      table : \"H : - : H\";\n    }\n",
     "group statetable is not handled"),
    (pins("A") + output("Y", "A") + pins("Y", direction="inout"), "pin Y is declared twice"),
    (pins("A") + output("Y", "A", three_state="A & B"), "three_state of Y 'A&B' is not a single pin"),
])
def test_refusals_name_the_construct(body, reason):
    assert reason in refusal(library(cell("uf_cell", body)), "uf_cell")


def latch(extra=""):
    return '    latch (IQ,IQN) {\n      enable : "EN";\n      data_in : "D";\n' + extra + "    }\n"


@pytest.mark.parametrize("group", [flop(extra='      power_down_function : "!VDD+VSS";\n'),
                                   latch('      power_down_function : "!VDD+VSS";\n')])
def test_power_down_function_is_read_past(group):
    body = pins("CK", "EN", "D") + output("Q", "IQ") + group
    found = read_liberty_text(library(cell("uf_state", body)), "probe.lib").cell("uf_state")
    assert found.state.data.to_liberty() == "D"
    assert cell_arcs(found)


@pytest.mark.parametrize("group, reason", [
    (flop(extra='      clocked_on_also : "!CK";\n'), "ff attribute clocked_on_also is not handled"),
    (latch('      enable_also : "!EN";\n'), "latch attribute enable_also is not handled"),
    (flop(extra='      data_in : "D";\n'), "ff attribute data_in is not handled"),
    (latch('      next_state : "D";\n'), "latch attribute next_state is not handled"),
])
def test_attribute_that_changes_the_function_is_refused_by_name(group, reason):
    body = pins("CK", "EN", "D") + output("Q", "IQ") + group
    message = refusal(library(cell("uf_state", body)), "uf_state")
    assert message.startswith("probe.lib line 19: ") and reason in message


def test_output_without_function_is_refused():
    text = library(cell("uf_cell", pins("A") + pins("Y", direction="output")))
    assert "output Y has no function" in refusal(text, "uf_cell")


# PICKS IN BOTH ORDERS

@pytest.mark.parametrize("scan_in, active, data", [("SI", HIGH, "D"), ("D", LOW, "SI")])
def test_scan_mux_follows_nextstate_type_scan_in(scan_in, active, data):
    scan_pin = f"    pin ({scan_in}) {{\n      direction : input;\n      nextstate_type : scan_in;\n    }}\n"
    other = "D" if scan_in == "SI" else "SI"
    body = (pins("CK", "SE", other) + scan_pin + output("Q", "IQ")
            + flop(next_state='"(SE*SI)+(!SE*D)"'))
    found = read_liberty_text(library(cell("uf_sdff", body)), "probe.lib").cell("uf_sdff")
    assert (found.pin("SE").role, found.pin("SE").active) == (SCAN_ENABLE, active)
    assert found.pin(scan_in).role == SCAN_DATA
    assert found.pin(data).role == DATA


def test_mux_without_scan_marks_is_a_data_mux():
    body = pins("CK", "SE", "SI", "D") + output("Q", "IQ") + flop(next_state='"(!SE*D)+(SE*SI)"')
    found = read_liberty_text(library(cell("uf_sdff", body)), "probe.lib").cell("uf_sdff")
    assert [(pin.name, pin.role) for pin in found.pins if pin.role != "output"] == [
        ("CK", "clock"), ("SE", DATA), ("SI", DATA), ("D", DATA)]


def test_nextstate_type_on_a_flop_without_scan_mux_is_refused():
    scan_pin = "    pin (SI) {\n      direction : input;\n      nextstate_type : scan_in;\n    }\n"
    body = pins("CK", "D") + scan_pin + output("Q", "IQ") + flop(next_state='"D&SI"')
    message = refusal(library(cell("uf_sdff", body)), "uf_sdff")
    assert "line 19: " in message and ("pin SI is marked scan data, but next_state 'D&SI' reads D and SI, and the "
                                       "reader takes a scan mux only as a 2:1 mux of pins") in message


def test_test_cell_gives_the_level_of_an_active_low_scan_enable():
    marks = ("    test_cell () {\n      pin (SE_B) {\n        direction : input;\n"
             "        signal_type : test_scan_enable_inverted;\n      }\n    }\n")
    scan_enable = "    pin (SE_B) {\n      direction : input;\n      nextstate_type : scan_enable;\n    }\n"
    body = (pins("CK", "SI", "D") + scan_enable + output("Q", "IQ") + flop(next_state='"(D & SE_B) | (SI & !SE_B)"')
            + marks)
    found = read_liberty_text(library(cell("uf_sdff", body)), "probe.lib").cell("uf_sdff")
    assert [(pin.name, pin.role, pin.active) for pin in found.pins if pin.name != "Q"] == [
        ("CK", "clock", "rising"), ("SI", SCAN_DATA, None), ("D", DATA, None), ("SE_B", SCAN_ENABLE, LOW)]


def test_scan_data_is_the_input_not_marked_data():
    marked = ("    pin (SE_B) {\n      direction : input;\n      nextstate_type : scan_enable;\n    }\n"
              "    pin (D) {\n      direction : input;\n      nextstate_type : data;\n    }\n")
    body = pins("CK", "SI") + marked + output("Q", "IQ") + flop(next_state='"(D & SE_B) | (SI & !SE_B)"')
    found = read_liberty_text(library(cell("uf_sdff", body)), "probe.lib").cell("uf_sdff")
    assert [(pin.name, pin.role, pin.active) for pin in found.pins if pin.name != "Q"] == [
        ("CK", "clock", "rising"), ("SI", SCAN_DATA, None), ("SE_B", SCAN_ENABLE, LOW), ("D", DATA, None)]


def test_scan_enable_without_level_or_scan_data_is_refused():
    scan_enable = "    pin (SE) {\n      direction : input;\n      nextstate_type : scan_enable;\n    }\n"
    body = pins("CK", "SI", "D") + scan_enable + output("Q", "IQ") + flop(next_state='"(SE*SI)+(!SE*D)"')
    assert "marked without its active level" in refusal(library(cell("uf_sdff", body)), "uf_sdff")


def test_marked_data_pin_picked_as_scan_data_is_refused():
    data = "    pin (SI) {\n      direction : input;\n      nextstate_type : data;\n    }\n"
    marks = ("    test_cell () {\n      pin (SE) {\n        direction : input;\n"
             "        signal_type : test_scan_enable;\n      }\n    }\n")
    body = pins("CK", "SE", "D") + data + output("Q", "IQ") + flop(next_state='"(SE*SI)+(!SE*D)"') + marks
    assert "scan enable SE is marked active high but picks the scan data D when low" in refusal(
        library(cell("uf_sdff", body)), "uf_sdff")
    both = body.replace("    pin (D) {\n      direction : input;\n    }\n",
                        "    pin (D) {\n      direction : input;\n      nextstate_type : data;\n    }\n")
    assert "pin SI is marked data but the scan enable SE picks it when high" in refusal(
        library(cell("uf_sdff", both)), "uf_sdff")


# OTHER LIBERTY FORMS

def test_pin_group_with_two_names_and_a_continued_function():
    body = ('    pin (A, B) {\n      direction : input;\n    }\n'
            '    pin (Y) {\n      direction : output;\n      function : "A & \\\nB";\n    }\n')
    found = read_liberty_text(library(cell("uf_and", body)), "probe.lib").cell("uf_and")
    assert [pin.name for pin in found.pins] == ["A", "B", "Y"]
    assert found.output("Y").function.to_liberty() == "A&B"


def test_cell_header_over_two_lines_keeps_its_line():
    text = library(cell("uf_bad", pins("A") + output("Y", "A & W"))).replace("cell (uf_bad)", "cell\n(uf_bad)")
    assert "probe.lib line 9: " in refusal(text, "uf_bad")


@pytest.mark.parametrize("text, reason", [
    (library(cell("uf_cell", pins("A") + output("Y", "A").replace("    }\n", '      function : "!A";\n    }\n'))),
     "pin Y: function is given 2 times"),
    (library(cell("uf_cell", pins("CK", "D") + output("Q", "IQ")
                  + flop(extra='      next_state : "!D";\n'))), "ff next_state is given 2 times"),
])
def test_attribute_given_twice_is_refused(text, reason):
    assert reason in refusal(text, "uf_cell")


def test_cell_declared_twice_is_refused_at_the_second():
    text = library(cell("uf_cell", pins("A") + output("Y", "A")), cell("uf_cell", pins("A") + output("Y", "!A")))
    assert refusal(text, "uf_cell").startswith("probe.lib line 11: cell uf_cell is declared twice")


@pytest.mark.parametrize("letters, q, qn", [(("L", "H"), "low", "high"), (("H", "L"), "high", "low"),
                                            (("H", "H"), "high", "high")])
def test_clear_and_preset_both_active(letters, q, qn):
    extra = (f'      clear : "R";\n      preset : "S";\n      clear_preset_var1 : {letters[0]};\n'
             f'      clear_preset_var2 : {letters[1]};\n')
    body = pins("CK", "D", "R", "S") + output("Q", "IQ") + output("QN", "IQN") + flop(extra=extra)
    found = read_liberty_text(library(cell("uf_dffrs", body)), "probe.lib").cell("uf_dffrs")
    both = {holding.pin: holding.level for holding in holding_states(found)
            if dict(holding.values)["R"] and dict(holding.values)["S"]}
    assert both == {"Q": q, "QN": qn}


def test_clear_and_preset_both_active_as_x_holds_nothing():
    extra = '      clear : "R";\n      preset : "S";\n      clear_preset_var1 : X;\n      clear_preset_var2 : X;\n'
    body = pins("CK", "D", "R", "S") + output("Q", "IQ") + flop(extra=extra)
    found = read_liberty_text(library(cell("uf_dffrs", body)), "probe.lib").cell("uf_dffrs")
    assert not [holding for holding in holding_states(found)
                if dict(holding.values)["R"] and dict(holding.values)["S"]]


# ASYNC PINS

@pytest.mark.parametrize("variables, q", [("IQ,IQN", "low"), ("IQN,IQ", "high")])
def test_clear_forces_the_output_of_the_first_state_variable_low(variables, q):
    group = flop(extra='      clear : "!RN";\n').replace("IQ,IQN", variables)
    body = pins("CK", "D", "RN") + output("Q", "IQ") + output("QN", "IQN") + group
    found = read_liberty_text(library(cell("uf_dffr", body)), "probe.lib").cell("uf_dffr")
    assert found.pin("RN").role == "async clear"
    assert [(force.pin, force.text()) for force in async_forces(found)] == [
        ("RN", f"Q {q}"), ("RN", f"QN {'high' if q == 'low' else 'low'}")]


def test_output_that_the_async_pin_does_not_force_says_so():
    body = (pins("CK", "D", "SN", "A", "OE_N") + output("Q", "IQ") + output("Y", "IQ&A")
            + output("Z", "IQ", three_state="OE_N") + flop(extra='      preset : "!SN";\n'))
    found = read_liberty_text(library(cell("uf_dffs", body)), "probe.lib").cell("uf_dffs")
    assert {force.output: force.level for force in async_forces(found)} == {"Q": HIGH, "Y": FOLLOWS, "Z": MAY_FLOAT}


def test_cell_without_async_pins_forces_nothing():
    body = pins("CK", "D") + output("Q", "IQ") + flop()
    assert async_forces(read_liberty_text(library(cell("uf_dff", body)), "probe.lib").cell("uf_dff")) == ()


# LIMITS

def wide(count):
    names = [f"I{number}" for number in range(count)]
    return library(cell("uf_wide", pins(*names) + output("Y", "&".join(names))))


def test_widest_cell_enumerated():
    found = read_liberty_text(wide(MAX_INPUTS), "probe.lib").cell("uf_wide")
    arcs = cell_arcs(found)
    assert len(arcs) == MAX_INPUTS and all(len(arc.states) == 2 for arc in arcs)


def test_one_input_past_the_limit_fails():
    found = read_liberty_text(wide(MAX_INPUTS + 1), "probe.lib").cell("uf_wide")
    with pytest.raises(FunctionError, match=f"13 inputs, more than the {MAX_INPUTS}"):
        cell_arcs(found)


def test_flop_counts_its_stored_value_against_the_limit():
    names = [f"I{number}" for number in range(MAX_INPUTS - 1)]
    body = pins("CK", *names[:-1]) + output("Q", "IQ") + output("Y", "&".join(names[:-1]))
    fits = read_liberty_text(library(cell("uf_wide", body + flop(next_state=f'"{names[0]}"'))), "a.lib")
    assert cell_arcs(fits.cell("uf_wide"))
    body = pins("CK", *names) + output("Q", "IQ") + output("Y", "&".join(names))
    past = read_liberty_text(library(cell("uf_wide", body + flop(next_state=f'"{names[0]}"'))), "b.lib")
    with pytest.raises(FunctionError, match="more than"):
        cell_arcs(past.cell("uf_wide"))


def test_canonical_form_does_not_follow_the_pin_order():
    first = library(cell("uf_cell", pins("A", "B") + output("Y", "A&!B")))
    second = library(cell("uf_cell", pins("B", "A") + output("Y", "!B*A")))
    left = read_liberty_text(first, "a.lib").cell("uf_cell")
    right = read_liberty_text(second, "b.lib").cell("uf_cell")
    assert left.canonical() == right.canonical()
    swapped = read_liberty_text(library(cell("uf_cell", pins("A", "B") + output("Y", "!A&B"))), "c.lib")
    assert swapped.cell("uf_cell").canonical() != left.canonical()
