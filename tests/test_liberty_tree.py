import math

import numpy as np
import pytest

from ufxtalk.errors import LibertyError
from ufxtalk.liberty.tree import (
    Attribute,
    Comment,
    ComplexAttribute,
    Group,
    Values,
    number,
    number_list,
    quoted,
    render,
)


def test_groups_nest_two_spaces_a_level():
    library = Group("library", "lib", [
        Attribute("delay_model", "table_lookup"),
        Group("cell", "inv", [Group("pin", "A", [Attribute("direction", "input")])]),
        Group("timing"),
    ])
    assert str(library) == (
        "library (lib) {\n"
        "  delay_model : table_lookup;\n"
        "  cell (inv) {\n"
        "    pin (A) {\n"
        "      direction : input;\n"
        "    }\n"
        "  }\n"
        "  timing () {\n"
        "  }\n"
        "}\n"
    )


def test_group_takes_several_arguments_and_later_children():
    group = Group("ff", ("IQ", "IQN")).add(Attribute("clocked_on", quoted("CLK")))
    assert group.lines(1) == ["  ff (IQ, IQN) {", '    clocked_on : "CLK";', "  }"]
    assert group.attribute("clocked_on") == '"CLK"'
    assert group.attribute("next_state") is None


def test_simple_attribute_values():
    assert str(Attribute("area", 9.072)) == "area : 9.072;\n"
    assert str(Attribute("nom_voltage", 1.2000000001)) == "nom_voltage : 1.2;\n"
    assert str(Attribute("capacitance", number(0.00363851, ".6f"))) == "capacitance : 0.003639;\n"
    assert str(Attribute("time_unit", quoted("1ns"))) == 'time_unit : "1ns";\n'
    assert str(Attribute("is_needed", True)) == "is_needed : true;\n"
    assert str(Attribute("count", np.int64(3))) == "count : 3;\n"


def test_complex_attribute():
    assert str(ComplexAttribute("capacitive_load_unit", 1.0, "pf")) == "capacitive_load_unit (1,pf);\n"
    index = ComplexAttribute("index_1", number_list([0.0186, 0.02835, 2.5074]))
    assert index.lines(2) == ['    index_1 ("0.0186, 0.02835, 2.5074");']


def test_values_table_form():
    table = Values(np.array([[1.0, 2.5], [3.123456, 4.0]]), ".5f")
    assert table.lines(1) == [
        "  values ( \\",
        '    "1.00000, 2.50000", \\',
        '    "3.12346, 4.00000" \\',
        "  );",
    ]
    assert Values([[0.5]]).lines() == ["values ( \\", '  "0.5" \\', ");"]


def test_comment_lines_up_under_its_first_line():
    assert render(Comment("one", "two"), Group("library", "x")) == "/* one\n   two */\nlibrary (x) {\n}\n"
    assert Comment("alone").lines(1) == ["  /* alone */"]


@pytest.mark.parametrize("build", [
    lambda: Attribute("area", None),
    lambda: Attribute("area", math.nan),
    lambda: Attribute("area", math.inf),
    lambda: Attribute("area", ""),
    lambda: Attribute("area", [1.0]),
    lambda: Attribute("bad name", 1),
    lambda: ComplexAttribute("index_1"),
    lambda: ComplexAttribute("capacitive_load_unit", 1, None),
    lambda: Group("cell", None),
    lambda: Group("cell", "inv", ["area : 1;"]),
    lambda: Values([[1.0, 2.0], [3.0]]),
    lambda: Values([]),
    lambda: Values([[1.0, None]]),
    lambda: number_list([]),
    lambda: quoted('say "x"'),
    lambda: quoted(None),
    lambda: Comment("ends */ early"),
    lambda: render(),
])
def test_missing_or_garbled_input_fails(build):
    with pytest.raises(LibertyError):
        build()


def test_error_names_the_attribute():
    with pytest.raises(LibertyError, match="max_capacitance: None is not a number"):
        Attribute("max_capacitance", None)
