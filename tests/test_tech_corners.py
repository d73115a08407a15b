import re

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech import corners
from ufxtalk.tech.itf import itf_path, read_itf
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles


@pytest.fixture(scope="module")
def stack(kit):
    return read_itf(itf_path(kit))


@pytest.fixture(scope="module")
def magic(kit):
    return read_magic_styles(magic_extract_path(kit))


@pytest.fixture(scope="module")
def extract_blocks(kit):
    """The extract file cut at its variants lines, as (variants, text) pairs."""
    text = magic_extract_path(kit).read_text()
    pieces = re.split(r"^variants\s+(\S+)\s*$", text, flags=re.M)
    return [(set(re.findall(r"\(([^()]*)\)", header)), body) for header, body in zip(pieces[1::2], pieces[2::2])]


def grep(extract_blocks, variant, pattern):
    found = [match.groups() for variants, body in extract_blocks if variant in variants
             for match in re.finditer(pattern, body, re.M)]
    assert len(found) == 1, f"{pattern} in variant ({variant}): {found}"
    return tuple(float(value) for value in found[0])


# WIDTH AND TEMPERATURE

def test_printed_width():
    assert corners.printed_width("Metal2", 0.2) == pytest.approx(0.184)
    assert corners.printed_width("TopMetal2", 2.0) == pytest.approx(1.86)
    assert corners.printed_width("Metal2", 0.0161) == pytest.approx(0.0001)
    with pytest.raises(NetError, match="Metal2 drawn width 0.016 um prints as"):
        corners.printed_width("Metal2", 0.016)
    with pytest.raises(NetError, match="Metal2 drawn width 0 is not a positive length"):
        corners.printed_width("Metal2", 0)


def test_temperature_factor():
    assert corners.temperature_factor("Metal2", "tt") == pytest.approx(0.993525, abs=1e-12)
    assert corners.temperature_factor("Metal2", "ss") == pytest.approx(1.343525, abs=1e-12)
    assert corners.temperature_factor("Metal2", "ff") == pytest.approx(1 + 0.0035 * (233.15 - 300), abs=1e-12)
    assert corners.temperature_factor("TopMetal2", "tt") == pytest.approx(1 + 0.0038 * (298.15 - 300), abs=1e-12)


# WIRE RESISTANCE

def test_hand_figures(stack):
    assert 2000 * corners.wire_resistance_per_um(stack, "Metal2", 0.2, "tt") == pytest.approx(950.3, rel=0.005)
    assert 2000 * corners.wire_resistance_per_um(stack, "Metal2", 0.5, "tt") == pytest.approx(361.2, rel=0.005)
    assert 2000 * corners.wire_resistance_per_um(stack, "TopMetal2", 2.0, "tt") == pytest.approx(11.75, rel=0.005)


def test_sheet_resistance_by_corner(stack):
    assert corners.sheet_resistance(stack, "Metal2", "tt") == 0.088
    assert corners.sheet_resistance(stack, "Metal2", "ss") == 0.103
    assert corners.sheet_resistance(stack, "Metal2", "ff") == 0.073
    assert corners.sheet_resistance(stack, "TopMetal2", "ss") == 0.0145
    assert corners.sheet_resistance(stack, "TopMetal2", "ff") == 0.0075


@pytest.mark.parametrize("layer, width, high, low, typical", [
    ("Metal2", 0.2, 0.103, 0.073, 0.088),
    ("TopMetal2", 2.0, 0.0145, 0.0075, 0.011),      # the spec's figures, never Magic's integer 15 and 7
])
def test_corner_ratios(stack, layer, width, high, low, typical):
    def ratio(corner_name):
        return (corners.wire_resistance_per_um(stack, layer, width, corner_name)
                / corners.wire_resistance_per_um(stack, layer, width, "tt"))

    def heat(corner_name):
        return corners.temperature_factor(layer, corner_name) / corners.temperature_factor(layer, "tt")

    assert ratio("ss") == pytest.approx(high / typical * heat("ss"), rel=1e-12)
    assert ratio("ff") == pytest.approx(low / typical * heat("ff"), rel=1e-12)
    assert ratio("ss") > ratio("tt") == 1.0 > ratio("ff")


# VIA RESISTANCE

def test_via_resistance(stack, magic):
    assert [corners.via_resistance(stack, magic, "Via1", name) for name in ("tt", "ss", "ff")] == \
        pytest.approx([9.0, 9.0 * 20000 / 9000, 9.0 * 5000 / 9000])
    assert corners.via_resistance(stack, magic, "TopVia1", "ss") == pytest.approx(2.2 * 4000 / 2200)
    assert corners.via_resistance(stack, magic, "TopVia2", "tt") == 1.1


# CAPACITANCE FACTORS

@pytest.mark.parametrize("layer, magic_type, spacing", [("Metal2", "allm2", 0.21), ("Metal1", "allm1", 0.18),
                                                        ("TopMetal2", "allm7", 2.0)])
def test_coupling_factor_against_sidewall_lines(stack, magic, extract_blocks, layer, magic_type, spacing):
    # taken at the layer's minimum spacing in the ITF, whatever the pair's spacing
    assert stack.conductor(layer).min_spacing == spacing
    pattern = rf"^\s*defaultsidewall\s+{magic_type}\s+\S+\s+(\S+)\s+(\S+)\s*$"
    sidewalls = {variant: grep(extract_blocks, variant, pattern) for variant in ("", "hrhc", "lrlc")}

    def per_um(variant):
        value, offset = sidewalls[variant]
        return value / (spacing + offset)

    assert corners.coupling_factor(stack, magic, layer, layer, "tt") == 1.0
    assert corners.coupling_factor(stack, magic, layer, layer, "ss") == pytest.approx(per_um("hrhc") / per_um(""))
    assert corners.coupling_factor(stack, magic, layer, layer, "ff") == pytest.approx(per_um("lrlc") / per_um(""))


def test_metal2_coupling_figures(stack, magic):
    assert corners.coupling_factor(stack, magic, "Metal2", "Metal2", "ss") == pytest.approx(1.099, abs=0.001)
    assert corners.coupling_factor(stack, magic, "Metal2", "Metal2", "ff") == pytest.approx(0.899, abs=0.001)


def test_every_factor_lies_on_its_side_of_one(stack, magic):
    # TopMetal2's sidewall fits cross at 7.7 um, so a ratio taken at the pair's spacing would not
    metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    for index, layer in enumerate(metals):
        for other in metals[index:]:
            assert corners.coupling_factor(stack, magic, layer, other, "ss") >= 1.0
            assert corners.coupling_factor(stack, magic, layer, other, "ff") <= 1.0
        for width in (stack.conductor(layer).min_width, 10.0):
            assert corners.ground_factor(magic, layer, width, "substrate", "ss") >= 1.0
            assert corners.ground_factor(magic, layer, width, "substrate", "ff") <= 1.0


def test_a_factor_on_the_wrong_side_of_one_fails(stack, magic, monkeypatch):
    real = magic.coupling

    def crossed(style, layer, spacing):
        share = {"hrhc": 0.999, "lrlc": 1.001}.get(style, 1.0)
        return share * real("nominal", layer, spacing)

    monkeypatch.setattr(magic, "coupling", crossed)
    with pytest.raises(NetError, match="hrhc style gives Metal2 coupling .* on the wrong side of 1"):
        corners.coupling_factor(stack, magic, "Metal2", "Metal2", "ss")
    with pytest.raises(NetError, match="lrlc style gives Metal2 coupling .* on the wrong side of 1"):
        corners.coupling_factor(stack, magic, "Metal2", "Metal2", "ff")


def test_interlayer_factor_in_either_order(stack, magic, extract_blocks):
    pattern = r"^\s*defaultoverlap\s+allm3 metal3 allm1 metal1\s+(\S+)\s*$"
    nominal, = grep(extract_blocks, "", pattern)
    high, = grep(extract_blocks, "hrhc", pattern)
    low, = grep(extract_blocks, "lrlc", pattern)
    for pair in (("Metal3", "Metal1"), ("Metal1", "Metal3")):
        assert corners.coupling_factor(stack, magic, *pair, "tt") == 1.0
        assert corners.coupling_factor(stack, magic, *pair, "ss") == pytest.approx(high / nominal)
        assert corners.coupling_factor(stack, magic, *pair, "ff") == pytest.approx(low / nominal)


def test_ground_factor(magic, extract_blocks):
    def lone(variant, width):
        area, = grep(extract_blocks, variant, r"^\s*defaultareacap\s+allm2 metal2\s+(\S+)\s*$")
        fringe, = grep(extract_blocks, variant, r"^\s*defaultperimeter\s+allm2 metal2\s+(\S+)\s*$")
        return width * area + 2 * fringe

    for width in (0.2, 5.0):
        assert corners.ground_factor(magic, "Metal2", width, "substrate", "tt") == 1.0
        assert corners.ground_factor(magic, "Metal2", width, "substrate", "ss") == \
            pytest.approx(lone("hrhc", width) / lone("", width))
        assert corners.ground_factor(magic, "Metal2", width, "substrate", "ff") == \
            pytest.approx(lone("lrlc", width) / lone("", width))

    def over(variant):
        area, = grep(extract_blocks, variant, r"^\s*defaultoverlap\s+allm2 metal2 allm1 metal1\s+(\S+)\s*$")
        fringe, = grep(extract_blocks, variant, r"^\s*defaultsideoverlap\s+allm2 metal2 allm1 metal1\s+(\S+)\s*$")
        return 0.2 * area + 2 * fringe

    assert corners.ground_factor(magic, "Metal2", 0.2, "Metal1", "ss") == pytest.approx(over("hrhc") / over(""))


# UNKNOWN NAMES

@pytest.mark.parametrize("call, message", [
    (lambda stack, magic: corners.temperature_factor("Metal2", "typ"), "unknown corner 'typ'"),
    (lambda stack, magic: corners.wire_resistance_per_um(stack, "Metal2", 0.2, "slow"), "unknown corner 'slow'"),
    (lambda stack, magic: corners.via_resistance(stack, magic, "Via1", "fs"), "unknown corner 'fs'"),
    (lambda stack, magic: corners.coupling_factor(stack, magic, "Metal2", "Metal2", "sf"), "unknown corner 'sf'"),
    (lambda stack, magic: corners.ground_factor(magic, "Metal2", 0.2, "substrate", "x"), "unknown corner 'x'"),
    (lambda stack, magic: corners.printed_width("Metal9", 0.2), "no layer 'Metal9'"),
    (lambda stack, magic: corners.temperature_factor("Metal9", "tt"), "no layer 'Metal9'"),
    (lambda stack, magic: corners.sheet_resistance(stack, "Metal9", "tt"), "no layer 'Metal9'"),
    (lambda stack, magic: corners.wire_resistance_per_um(stack, "GatPoly", 0.2, "tt"), "no layer 'GatPoly'"),
    (lambda stack, magic: corners.via_resistance(stack, magic, "Via9", "tt"), "no via 'Via9'"),
    (lambda stack, magic: corners.coupling_factor(stack, magic, "Metal9", "Metal9", "ss"), "layer 'Metal9'"),
    (lambda stack, magic: corners.coupling_factor(stack, magic, "Metal2", "Metal9", "ss"), "layer 'Metal9'"),
    (lambda stack, magic: corners.ground_factor(magic, "Metal9", 0.2, "substrate", "ss"), "layer 'Metal9'"),
    (lambda stack, magic: corners.ground_factor(magic, "Metal2", -0.2, "substrate", "ss"), "width -0.2 is not"),
])
def test_unknown_names_fail(stack, magic, call, message):
    with pytest.raises(NetError, match=message):
        call(stack, magic)
