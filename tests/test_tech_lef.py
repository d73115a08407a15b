from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech.lef import MacroPin, read_macro_pins, read_routing_rules, tech_lef_path

CASES = Path(__file__).parent / "cases" / "nets" / "tech"


@pytest.fixture(scope="module")
def rules(kit):
    return read_routing_rules(tech_lef_path(kit))


# KIT RULES

def test_kit_routing_layers(rules):
    assert list(rules) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert rules["Metal1"].min_width == 0.16
    assert rules["Metal2"].min_width == 0.2
    assert rules["TopMetal1"].min_width == 1.64
    assert rules["Metal2"].widths == (0.0, 0.39, 10.0)
    assert rules["Metal2"].lengths == (0.0, 1.0, 10.0)


def test_metal2_hand_figures(rules):
    metal2 = rules["Metal2"]
    assert metal2.min_spacing(0.2, 0.2, 0.0) == 0.21
    assert metal2.min_spacing(0.2, 0.2, 1e6) == 0.21
    assert metal2.min_spacing(0.5, 0.5, 1000.0) == 0.24
    assert metal2.min_spacing(12.0, 12.0, 20.0) == 0.6


def test_metal2_row_boundaries(rules):
    metal2 = rules["Metal2"]
    assert metal2.min_spacing(0.39, 0.2, 1000.0) == 0.21
    assert metal2.min_spacing(0.391, 0.2, 1000.0) == 0.24
    assert metal2.min_spacing(10.0, 0.2, 1000.0) == 0.24
    assert metal2.min_spacing(10.01, 0.2, 1000.0) == 0.6


def test_metal2_column_boundaries(rules):
    metal2 = rules["Metal2"]
    assert metal2.min_spacing(12.0, 12.0, 1.0) == 0.21
    assert metal2.min_spacing(12.0, 12.0, 1.01) == 0.24
    assert metal2.min_spacing(12.0, 12.0, 10.0) == 0.24
    assert metal2.min_spacing(12.0, 12.0, 10.01) == 0.6


def test_wider_wire_sets_the_row_in_either_order(rules):
    metal2 = rules["Metal2"]
    assert metal2.min_spacing(0.2, 12.0, 20.0) == 0.6
    assert metal2.min_spacing(12.0, 0.2, 20.0) == 0.6
    assert metal2.min_spacing(0.2, 0.5, 20.0) == 0.24
    assert metal2.min_spacing(0.5, 0.2, 20.0) == 0.24


def test_top_metals(rules):
    assert rules["TopMetal1"].min_spacing(1.64, 100.0, 1e4) == 1.64
    top = rules["TopMetal2"]
    assert top.min_spacing(2.0, 2.0, 1e4) == 2.0
    assert top.min_spacing(5.0, 2.0, 1e4) == 2.0
    assert top.min_spacing(5.01, 2.0, 50.0) == 2.0
    assert top.min_spacing(5.01, 2.0, 50.01) == 5.0


@pytest.mark.parametrize("widths_and_run", [(0.0, 0.2, 1.0), (0.2, -0.1, 1.0), (0.2, 0.2, -1.0),
                                            (float("nan"), 0.2, 1.0), (0.2, 0.2, float("inf"))])
def test_bad_wire_fails(rules, widths_and_run):
    with pytest.raises(NetError, match="Metal2: "):
        rules["Metal2"].min_spacing(*widths_and_run)


# SMALL RULE FILES

def test_plain_spacing_and_table_precedence():
    rules = read_routing_rules(CASES / "lef_rules.lef")
    assert list(rules) == ["MetalA", "MetalB"]
    assert rules["MetalA"].min_spacing(0.3, 50.0, 1e4) == 0.4
    assert rules["MetalB"].min_spacing(4.5, 1.0, 30.0) == 2.5
    assert rules["MetalB"].min_spacing(4.0, 1.0, 30.0) == 1.0


@pytest.mark.parametrize("case, message", [
    ("lef_no_width.lef", r"lef_no_width\.lef: layer MetalA: routing layer has no WIDTH"),
    ("lef_no_spacing.lef", r"lef_no_spacing\.lef: layer MetalA: routing layer has neither SPACINGTABLE"),
    ("lef_short_row.lef", r"lef_short_row\.lef: layer MetalA: SPACINGTABLE rows"),
    ("lef_table_text.lef", r"lef_table_text\.lef: layer MetalA: 'O\.4' is not a number"),
    ("lef_table_order.lef", r"lef_table_order\.lef: layer MetalA: SPACINGTABLE WIDTH entries are not increasing"),
    ("lef_table_kind.lef", r"lef_table_kind\.lef: layer MetalA: SPACINGTABLE is not a PARALLELRUNLENGTH"),
    ("lef_layer_unclosed.lef", r"lef_layer_unclosed\.lef: LAYER MetalA has no END MetalA"),
])
def test_bad_rules_fail(case, message):
    with pytest.raises(NetError, match=message):
        read_routing_rules(CASES / case)


def test_missing_tech_lef_fails(tmp_path):
    with pytest.raises(NetError, match=r"tech LEF .*absent\.lef is missing"):
        read_routing_rules(tmp_path / "absent.lef")


# MACRO PINS

def test_kit_macro_pins(kit):
    stdcells = read_macro_pins(kit.stdcell_lef)
    assert set(stdcells["sg13g2_a21oi_1"]) == {"A1", "A2", "B1", "Y", "VDD", "VSS"}
    assert stdcells["sg13g2_a21oi_1"]["A1"] == MacroPin("INPUT", "SIGNAL")
    assert stdcells["sg13g2_a21oi_1"]["Y"] == MacroPin("OUTPUT", "SIGNAL")
    assert stdcells["sg13g2_a21oi_1"]["VDD"] == MacroPin("INOUT", "POWER")
    assert stdcells["sg13g2_a21oi_1"]["VSS"] == MacroPin("INOUT", "GROUND")
    assert set(stdcells["sg13g2_buf_8"]) == {"A", "X", "VDD", "VSS"}
    assert stdcells["sg13g2_dfrbp_1"]["CLK"] == MacroPin("INPUT", "SIGNAL")
    assert stdcells["sg13g2_dfrbp_1"]["Q"] == MacroPin("OUTPUT", "SIGNAL")
    # The kit's LEF gives the three-state Z a plain OUTPUT.
    assert stdcells["sg13g2_ebufn_2"]["Z"] == MacroPin("OUTPUT", "SIGNAL")
    pads = read_macro_pins(kit.io_lef)
    assert set(pads["sg13g2_IOPadIn"]) == {"p2c", "pad", "vdd", "vss", "iovdd", "iovss"}
    assert pads["sg13g2_IOPadIn"]["p2c"] == MacroPin("OUTPUT", "SIGNAL")
    assert pads["sg13g2_IOPadIn"]["iovdd"] == MacroPin("INOUT", "POWER")
    assert "CatenaDesignType" not in stdcells


def test_small_macro_pins():
    macros = read_macro_pins(CASES / "lef_macros.lef")
    assert macros == {"inverter": {"A": MacroPin("INPUT", "SIGNAL"), "Y": MacroPin("OUTPUT", "SIGNAL")},
                      "filler": {}}


def one_pin(tmp_path, *lines, name="Z"):
    """A LEF of one macro with one pin, its statements given line by line from line 3."""
    path = tmp_path / "pins.lef"
    body = "".join(f"    {line}\n" for line in lines)
    path.write_text(f"MACRO cell\n  PIN {name}\n{body}    PORT\n      LAYER Metal1 ;\n    END\n"
                    f"  END {name}\nEND cell\n")
    return path


@pytest.mark.parametrize("lines, pin", [
    (("DIRECTION OUTPUT TRISTATE ;", "USE SIGNAL ;"), MacroPin("OUTPUT TRISTATE", "SIGNAL")),
    (("USE CLOCK ;", "DIRECTION INPUT ;"), MacroPin("INPUT", "CLOCK")),
    (("DIRECTION   OUTPUT  TRISTATE;",), MacroPin("OUTPUT TRISTATE", "SIGNAL")),
    (("DIRECTION INOUT ;", "USE ANALOG ;"), MacroPin("INOUT", "ANALOG")),
    (("DIRECTION FEEDTHRU ;", "USE GROUND ;"), MacroPin("FEEDTHRU", "GROUND")),
])
def test_pin_direction_and_use(tmp_path, lines, pin):
    assert read_macro_pins(one_pin(tmp_path, *lines)) == {"cell": {"Z": pin}}


@pytest.mark.parametrize("lines, message", [
    ((), r"pins\.lef:2: pin cell/Z has no DIRECTION"),
    (("USE SIGNAL ;",), r"pins\.lef:2: pin cell/Z has no DIRECTION"),
    (("DIRECTION OUT ;",), r"pins\.lef:3: DIRECTION of pin cell/Z is garbled \('DIRECTION OUT ;'\)"),
    (("DIRECTION INPUT",), r"pins\.lef:3: DIRECTION of pin cell/Z is garbled"),
    (("DIRECTION ;",), r"pins\.lef:3: DIRECTION of pin cell/Z is garbled"),
    (("DIRECTION TRISTATE OUTPUT ;",), r"pins\.lef:3: DIRECTION of pin cell/Z is garbled"),
    (("DIRECTION INPUT ; USE SIGNAL ;",), r"pins\.lef:3: DIRECTION of pin cell/Z is garbled"),
    (("DIRECTION INPUT ;", "USE SIGNALS ;"), r"pins\.lef:4: USE of pin cell/Z is garbled"),
    (("DIRECTION INPUT ;", "DIRECTION OUTPUT ;"), r"pins\.lef:4: pin cell/Z gives DIRECTION twice"),
    (("USE SIGNAL ;", "DIRECTION INPUT ;", "USE POWER ;"), r"pins\.lef:5: pin cell/Z gives USE twice"),
])
def test_bad_pin_statements_fail(tmp_path, lines, message):
    with pytest.raises(NetError, match=message):
        read_macro_pins(one_pin(tmp_path, *lines))


def test_pin_given_twice_fails(tmp_path):
    path = tmp_path / "twice.lef"
    path.write_text("MACRO cell\n  PIN A\n    DIRECTION INPUT ;\n  END A\n"
                    "  PIN A\n    DIRECTION OUTPUT ;\n  END A\nEND cell\n")
    with pytest.raises(NetError, match=r"twice\.lef:5: pin cell/A is given twice"):
        read_macro_pins(path)


@pytest.mark.parametrize("case, message", [
    ("lef_macro_unclosed.lef", r"lef_macro_unclosed\.lef: MACRO inverter has no END inverter"),
    ("lef_pin_unclosed.lef", r"lef_pin_unclosed\.lef: pin inverter/A has no END A"),
    ("lef_no_macro.lef", r"lef_no_macro\.lef: no MACRO"),
])
def test_bad_macros_fail(case, message):
    with pytest.raises(NetError, match=message):
        read_macro_pins(CASES / case)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(NetError, match=r"LEF .*absent\.lef is missing"):
        read_macro_pins(tmp_path / "absent.lef")
