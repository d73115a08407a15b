from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech.itf import itf_path, read_itf

CASES = Path(__file__).parent / "cases" / "nets" / "tech"


@pytest.fixture(scope="module")
def stack(kit):
    return read_itf(itf_path(kit))


# KIT STACK

def test_kit_stack_heights(stack):
    assert stack.technology == "sg13g2"
    metal1, metal2, top = (stack.conductor(name) for name in ("Metal1", "Metal2", "TopMetal2"))
    assert (metal1.bottom, metal1.top) == (pytest.approx(1.48), pytest.approx(1.90))
    assert (metal2.bottom, metal2.top) == (pytest.approx(2.40), pytest.approx(2.89))
    assert (top.bottom, top.top) == (pytest.approx(11.63), pytest.approx(14.63))
    assert stack.top == pytest.approx(20.03)


def test_kit_dielectrics_stack_without_gaps(stack):
    assert stack.dielectrics[0].name == "Trench" and stack.dielectrics[0].bottom == 0.0
    assert stack.dielectrics[-1].name == "air"
    for below, above in zip(stack.dielectrics, stack.dielectrics[1:]):
        assert above.bottom == pytest.approx(below.top)
    slabs = [layer for layer in stack.dielectrics if layer.name == "oxTopMetal2"]
    assert len(slabs) == 2 and slabs[1].bottom == pytest.approx(slabs[0].top)


def test_kit_conductor_fields(stack):
    metal2 = stack.conductor("Metal2")
    assert (metal2.min_width, metal2.min_spacing, metal2.sheet_resistance) == (0.2, 0.21, 0.088)
    assert metal2.kind == "metal"
    assert stack.conductor("GatPoly").kind == "gate"
    assert stack.conductor("Activ").kind == "diffusion"


def test_kit_vias(stack):
    via = stack.via("TopVia1")
    assert (via.lower, via.upper, via.area, via.resistance) == ("Metal5", "TopMetal1", 0.1764, 2.2)
    assert stack.via("Via1").resistance == 9.0


def test_unknown_names_fail(stack):
    with pytest.raises(NetError, match=r"sg13g2_typ\.itf: the ITF has no conductor 'Metal9'"):
        stack.conductor("Metal9")
    with pytest.raises(NetError, match="the ITF has no via 'Via9'"):
        stack.via("Via9")


# SMALL STACK

def test_small_stack_geometry():
    stack = read_itf(CASES / "itf_small.itf")
    assert [layer.name for layer in stack.dielectrics] == ["fox", "ox1", "ox2", "air"]
    assert (stack.conductor("lower").bottom, stack.conductor("lower").top) == (0.5, 0.75)
    assert (stack.conductor("upper").bottom, stack.conductor("upper").top) == (1.5, 2.0)
    assert stack.conductor("poly").bottom == 0.0 and stack.conductor("poly").kind == "gate"
    assert stack.top == 4.5
    assert stack.via("cut").lower == "lower" and stack.via("cut").upper == "upper"


def test_thin_layer_just_above_zero_reads(tmp_path):
    path = tmp_path / "thin.itf"
    path.write_text("TECHNOLOGY = thin\nDIELECTRIC ox {THICKNESS=1e-6 ER=4.0}\n")
    assert read_itf(path).top == 1e-6


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("itf_empty.itf", r"itf_empty\.itf: the ITF is empty"),
    ("itf_unknown_statement.itf", r"itf_unknown_statement\.itf:3: unknown statement 'RESISTOR"),
    ("itf_missing_field.itf", r"itf_missing_field\.itf:3: field SMIN is missing"),
    ("itf_non_numeric.itf", r"itf_non_numeric\.itf:3: field THICKNESS=1\.O is not a number"),
    ("itf_unknown_field.itf", r"itf_unknown_field\.itf:2: unknown field MEASURED_FROM"),
    ("itf_conductor_on_top.itf", r"itf_conductor_on_top\.itf:2: conductor metal has no dielectric above it"),
    ("itf_via_from.itf", r"itf_via_from\.itf:5: via cut FROM=Metal0 is no conductor"),
    ("itf_via_to.itf", r"itf_via_to\.itf:5: via cut TO=Metal9 is no conductor"),
    ("itf_zero_thickness.itf", r"itf_zero_thickness\.itf:3: field THICKNESS=0 must be a positive number"),
    ("itf_no_technology.itf", r"itf_no_technology\.itf: TECHNOLOGY is missing"),
    ("itf_layer_type.itf", r"itf_layer_type\.itf:3: field LAYER_TYPE=WELL"),
    ("itf_unclosed.itf", r"itf_unclosed\.itf:2: unknown statement"),
])
def test_bad_itf_fails(case, message):
    with pytest.raises(NetError, match=message):
        read_itf(CASES / case)


def test_missing_itf_fails(tmp_path):
    with pytest.raises(NetError, match=r"ITF file .*absent\.itf is missing"):
        read_itf(tmp_path / "absent.itf")
