import numpy as np
import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import liberty, nldm
from ufxtalk.characterise.table import Grid
from ufxtalk.function import expr

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


@pytest.fixture(scope="module")
def header():
    return kitfacts.stdcell_header(kitfacts.open_kit(), "tt")


def synthetic_cell():
    expression = expr.parse("!((A1*A2)+B1)")
    spec = nldm.CellSpec("sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", expression,
                         ("Y", "A1", "A2", "B1", "VDD", "VSS"), tuple(SLEWS), tuple(LOADS))
    result = nldm.CellResult(spec, 9.072)
    for pin in spec.inputs:
        states = expr.sensitise(expression, pin)
        values = {}
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                vector = {}
                for number in range(len(states)):
                    base = (100 + 10 * number + 3 * i + 50 * j) * 1e-12
                    vector[(number, "cell_rise")] = base
                    vector[(number, "rise_transition")] = base / 2
                    vector[(number, "cell_fall")] = base / 3
                    vector[(number, "fall_transition")] = base / 4
                values[(slew, load)] = vector
        grid = Grid(SLEWS, LOADS, values, 0, [], [], 0)
        arc = nldm.ArcTables(pin, "Y", states, grid, {})
        for edge in ("rise", "fall"):
            arc.default[edge] = nldm.pick_slowest([grid.table((n, f"cell_{edge}")) for n in range(len(states))])
        result.arcs.append(arc)
        result.capacitance[pin] = (0.0031, 0.0033)
    return result


def timing_groups(library, cell, pin):
    return [group for group in library.get_group("cell", cell).get_group("pin", "Y").get_groups("timing")
            if str(group["related_pin"]).strip('"') == pin]


def test_written_library_reads_back(header):
    text = liberty.render_library(kitfacts.corner("tt"), header, [synthetic_cell()], "ufxtalk characterise")
    library = parse_liberty(text)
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

    # B1 has three side states: the default arc carries the slowest, state 2 (A1&!A2)
    groups = timing_groups(library, "sg13g2_a21oi_1", "B1")
    default = [group for group in groups if "when" not in [a.name for a in group.attributes]]
    conditional = sorted(str(group["when"]).strip('"') for group in groups if group not in default)
    assert len(default) == 1 and conditional == ["!A1&!A2", "!A1&A2"]
    table = default[0].get_group("cell_rise")
    assert np.allclose(table.get_array("index_1")[0], SLEWS)
    values = table.get_array("values")
    assert values[1, 2] == pytest.approx((100 + 20 + 3 + 100) * 1e-3)
    assert str(default[0]["timing_sense"]) == "negative_unate"
    fall = default[0].get_group("fall_transition").get_array("values")
    assert fall[0, 0] == pytest.approx((100 + 20) / 4 * 1e-3)


def test_single_side_state_has_no_when(header):
    text = liberty.render_library(kitfacts.corner("tt"), header, [synthetic_cell()], "ufxtalk characterise")
    groups = timing_groups(parse_liberty(text), "sg13g2_a21oi_1", "A1")
    assert len(groups) == 1


def test_corner_unlike_kit_header_fails(header):
    with pytest.raises(liberty.LibertyError, match="corner ss"):
        liberty.render_library(kitfacts.corner("ss"), header, [synthetic_cell()], "ufxtalk characterise")


def test_missing_capacitance_fails(header):
    cell = synthetic_cell()
    del cell.capacitance["B1"]
    with pytest.raises(liberty.LibertyError, match="B1 has no measured capacitance"):
        liberty.render_library(kitfacts.corner("tt"), header, [cell], "ufxtalk characterise")
