import dataclasses
import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise.cell import CellResult, CellSpec
from ufxtalk.characterise.nldm import DEFAULT, ArcTables, Quantity, Side, add_default
from ufxtalk.characterise.pincap import PinCapacitance
from ufxtalk.characterise.table import Grid, Point
from ufxtalk.errors import LibertyError
from ufxtalk.function import expr
from ufxtalk.liberty import writer

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def synthetic_cell():
    function = "!((A1*A2)+B1)"
    expression = expr.parse(function)
    spec = CellSpec("sg13g2_a21oi_1", "Y", expression, None, ("Y", "A1", "A2", "B1", "VDD", "VSS"),
                    tuple(SLEWS), tuple(LOADS))
    cell = CellResult(spec, 9.072)
    for pin in ("A1", "A2", "B1"):
        states = [Side(state.values, (("rise", "fall"), ("fall", "rise"))) for state in expr.sensitise(expression, pin)]
        values = {}
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                vector = {}
                for number in range(len(states)):
                    base = (100 + 10 * number + 3 * i + 50 * j) * 1e-12
                    vector[Quantity(number, "cell_rise")] = base
                    vector[Quantity(number, "rise_transition")] = base / 2
                    vector[Quantity(number, "cell_fall")] = base / 3
                    vector[Quantity(number, "fall_transition")] = base / 4
                values[Point(slew, load)] = add_default(vector, states)
        grid = Grid(SLEWS, LOADS, values, 0, [], [], 0)
        source = DEFAULT if len(states) > 1 else 0
        arc = ArcTables(pin, "Y", "combinational", expr.NEGATIVE_UNATE, states, grid,
                        {"rise": source, "fall": source})
        cell.arcs.append(arc)
        cell.capacitance[pin] = PinCapacitance(0.0031, 0.0033)
    return cell


def render(header, cells):
    return writer.render_library(kitfacts.corner("tt"), header, cells, "ufxtalk characterise")


def timing_groups(library, cell, pin):
    return [group for group in library.get_group("cell", cell).get_group("pin", "Y").get_groups("timing")
            if str(group["related_pin"]).strip('"') == pin]


def test_written_library_reads_back(header):
    library = parse_liberty(render(header, [synthetic_cell()]))
    assert library.args[0] == "ufxtalk_stdcell_tt"
    assert float(library["slew_lower_threshold_pct_rise"]) == 20
    assert str(library["time_unit"]).strip('"') == "1ns"

    cell = library.get_group("cell", "sg13g2_a21oi_1")
    assert float(cell["area"]) == pytest.approx(9.072)
    assert float(cell.get_group("pin", "A1")["rise_capacitance"]) == pytest.approx(0.0031)
    assert float(cell.get_group("pin", "A1")["fall_capacitance"]) == pytest.approx(0.0033)
    output = cell.get_group("pin", "Y")
    assert expr.parse(str(output["function"])).to_liberty() == "!(A1&A2|B1)"
    assert float(output["max_capacitance"]) == pytest.approx(0.1)

    # B1 has three side states: the default arc carries the slowest at each point, here always
    # state 2 (A1&!A2), and each state has its own `when` arc
    groups = timing_groups(library, "sg13g2_a21oi_1", "B1")
    default = [group for group in groups if "when" not in [a.name for a in group.attributes]]
    conditional = sorted(str(group["when"]).strip('"') for group in groups if group not in default)
    assert len(default) == 1 and conditional == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    table = default[0].get_group("cell_rise")
    assert np.allclose(table.get_array("index_1")[0], SLEWS)
    values = table.get_array("values")
    assert values[1, 2] == pytest.approx((100 + 20 + 3 + 100) * 1e-3)
    assert str(default[0]["timing_sense"]) == "negative_unate"
    fall = default[0].get_group("fall_transition").get_array("values")
    assert fall[0, 0] == pytest.approx((100 + 20) / 4 * 1e-3)


def test_single_side_state_has_no_when(header):
    groups = timing_groups(parse_liberty(render(header, [synthetic_cell()])), "sg13g2_a21oi_1", "A1")
    assert len(groups) == 1


def test_every_side_state_has_its_when_group_where_an_edge_has_several(header):
    cell = synthetic_cell()
    arc = cell.arcs[2]
    groups = writer.timing_groups(arc, header)
    assert [group.attribute("when") for group in groups] == [None, '"!A1&!A2"', '"!A1&A2"', '"A1&!A2"']


def test_one_template_per_grid_shape(header):
    cell = synthetic_cell()
    loads = LOADS + [0.3]
    values = {Point(slew, load): {Quantity(n, name): 1e-10 for n in (DEFAULT, 0, 1, 2) for name in writer.DELAY_TABLES}
              for slew in SLEWS for load in loads}
    wide = dataclasses.replace(cell, spec=dataclasses.replace(cell.spec, name="wide"), arcs=[
        dataclasses.replace(arc, grid=Grid(SLEWS, loads, values, 0, [], [], 0)) for arc in cell.arcs])
    library = parse_liberty(render(header, [wide, cell]))
    assert [group.args[0] for group in library.get_groups("lu_table_template")] == \
        ["ufxtalk_delay_3x3", "ufxtalk_delay_3x4"]
    assert [group.args[0] for group in library.get_groups("cell")] == ["sg13g2_a21oi_1", "wide"]


def test_corner_unlike_kit_header_fails(header):
    with pytest.raises(LibertyError, match="corner ss"):
        writer.render_library(kitfacts.corner("ss"), header, [synthetic_cell()], "ufxtalk characterise")


def test_missing_capacitance_fails(header):
    cell = synthetic_cell()
    del cell.capacitance["B1"]
    with pytest.raises(LibertyError, match="B1 has no measured capacitance"):
        render(header, [cell])


def test_capacitance_that_is_none_fails(header):
    cell = synthetic_cell()
    cell.capacitance["A2"] = (0.0031, None)
    with pytest.raises(LibertyError, match="sg13g2_a21oi_1/A2 capacitance"):
        render(header, [cell])


def test_table_value_that_is_not_finite_fails(header):
    cell = synthetic_cell()
    cell.arcs[1].grid.values[(SLEWS[0], LOADS[0])][(0, "cell_fall")] = math.nan
    with pytest.raises(LibertyError, match="a21oi_1: arc A2 side state 0 cell_fall: nan is not a finite number"):
        render(header, [cell])


def test_default_side_state_out_of_range_fails(header):
    cell = synthetic_cell()
    cell.arcs[2].default["rise"] = 3
    with pytest.raises(LibertyError, match="arc B1: side state 3"):
        render(header, [cell])


def test_cell_without_arcs_fails(header):
    cell = synthetic_cell()
    cell.arcs = []
    with pytest.raises(LibertyError, match="sg13g2_a21oi_1 has no timing arcs"):
        render(header, [cell])


def test_cell_given_twice_fails(header):
    with pytest.raises(LibertyError, match="sg13g2_a21oi_1 is given more than once"):
        render(header, [synthetic_cell(), synthetic_cell()])


# THREE-STATE AND IO CELLS

def one_edge_arc(pin, timing_type, sense, sides):
    values = {Point(slew, load): {Quantity(n, name): (200 + 10 * n + i + 7 * j) * 1e-12
                                  for n, side in enumerate(sides) for edge, _ in side.edges
                                  for name in (f"cell_{edge}", f"{edge}_transition")}
              for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}
    default = {edge: n for n, side in enumerate(sides) for edge, _ in side.edges}
    return ArcTables(pin, "Z", timing_type, sense, sides, Grid(SLEWS, LOADS, values, 0, [], [], 0), default)


def three_state_cell():
    spec = CellSpec("sg13g2_ebufn_2", "Z", expr.parse("A"), expr.parse("TE_B"), ("Z", "A", "TE_B", "VDD", "VSS"),
                    tuple(SLEWS), tuple(LOADS))
    cell = CellResult(spec, 18.144)
    cell.arcs = [
        one_edge_arc("A", "combinational", expr.POSITIVE_UNATE,
                     [Side((("TE_B", False),), (("rise", "rise"), ("fall", "fall")))]),
        one_edge_arc("TE_B", "three_state_enable", expr.NEGATIVE_UNATE,
                     [Side((("A", False),), (("fall", "fall"),)), Side((("A", True),), (("rise", "fall"),))]),
        one_edge_arc("TE_B", "three_state_disable", expr.POSITIVE_UNATE,
                     [Side((("A", False),), (("rise", "rise"),)), Side((("A", True),), (("fall", "rise"),))]),
    ]
    cell.capacitance = {"A": PinCapacitance(0.003, 0.003), "TE_B": PinCapacitance(0.006, 0.0062),
                        "Z": PinCapacitance(0.0051, 0.0053)}
    return cell


def test_three_state_output_carries_its_condition_capacitance_and_one_group_per_kind(header):
    library = parse_liberty(render(header, [three_state_cell()]))
    output = library.get_group("cell", "sg13g2_ebufn_2").get_group("pin", "Z")
    assert str(output["three_state"]).strip('"') == "TE_B"
    assert float(output["rise_capacitance"]) == pytest.approx(0.0051)
    assert float(output["fall_capacitance"]) == pytest.approx(0.0053)
    kinds = [(str(group["related_pin"]).strip('"'), str(group["timing_type"]), str(group["timing_sense"]),
              group["when"]) for group in output.get_groups("timing")]
    assert kinds == [("A", "combinational", "positive_unate", None),
                     ("TE_B", "three_state_enable", "negative_unate", None),
                     ("TE_B", "three_state_disable", "positive_unate", None)]
    enable = output.get_groups("timing")[1]
    # cell_rise of the enable arc is the A=1 side state (number 1), cell_fall the A=0 one
    assert enable.get_group("cell_rise").get_array("values")[0, 0] == pytest.approx(0.210)
    assert enable.get_group("cell_fall").get_array("values")[0, 0] == pytest.approx(0.200)


def test_io_library_names_its_supplies_and_the_pad_level(header):
    cell = synthetic_cell()
    cell.spec.swings = {"A1": "iovdd"}
    text = writer.render_library(kitfacts.corner("ff"), dataclasses.replace(header, nom_voltage=1.32,
                                                                             nom_temperature=-40.0),
                                 [cell], "ufxtalk characterise", "io")
    library = parse_liberty(text)
    assert library.args[0] == "ufxtalk_io_ff"
    assert "voltage_map (iovdd,3.6);" in text.replace(" ", "").replace("voltage_map(", "voltage_map (")
    pad = library.get_group("cell", "sg13g2_a21oi_1").get_group("pin", "A1")
    assert str(pad["input_voltage"]) == "pad" and str(pad["is_pad"]) == "true"
    assert float(library.get_group("input_voltage", "pad")["vih"]) == pytest.approx(3.6)


def test_load_index_short_of_max_capacitance_fails(header):
    cell = synthetic_cell()
    cell.spec.max_capacitance = 0.2
    with pytest.raises(LibertyError, match="below max_capacitance 0.2"):
        render(header, [cell])
