import os
import re
from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech.magic import (HIGH, LAYERS, LOW, NOMINAL, VIAS, magic_extract_path,
                                read_magic_styles)

CASES = Path(__file__).parent / "cases" / "nets" / "tech"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", ""))


@pytest.fixture(scope="module")
def magic(kit):
    return read_magic_styles(magic_extract_path(kit))


# KIT VALUES

def test_resistances(magic):
    assert [magic.sheet_resistance(style, "Metal2") for style in (NOMINAL, HIGH, LOW)] == [0.088, 0.103, 0.073]
    assert [magic.sheet_resistance(style, "TopMetal2") for style in (NOMINAL, HIGH, LOW)] == [0.011, 0.015, 0.007]
    assert [magic.via_resistance(style, "Via1") for style in (NOMINAL, HIGH, LOW)] == [9.0, 20.0, 5.0]
    assert [magic.via_resistance(style, "TopVia2") for style in (NOMINAL, HIGH, LOW)] == [1.1, 2.2, 0.5]


def test_sidewall_coupling(magic):
    assert magic.coupling(NOMINAL, "Metal2", 0.21) == pytest.approx(40.981 / (0.21 - 0.033))
    assert magic.coupling(HIGH, "Metal2", 0.21) == pytest.approx(45.307 / (0.21 - 0.032))
    assert magic.coupling(LOW, "Metal2", 0.21) == pytest.approx(36.643 / (0.21 - 0.034))
    assert magic.coupling(NOMINAL, "TopMetal2", 2.0) == pytest.approx(227.323 / (2.0 + 1.893))


def test_sidewall_limit(magic):
    assert magic.coupling(NOMINAL, "Metal1", 0.0571) == pytest.approx(28.735 / 0.0001)
    for spacing in (0.057, 0.0, -0.1):
        with pytest.raises(NetError, match="sidewall rule has no value at spacing"):
            magic.coupling(NOMINAL, "Metal1", spacing)


def test_ground_and_interlayer(magic):
    assert magic.ground(NOMINAL, "Metal2", 0.2, "substrate") == pytest.approx(0.2 * 18.180 + 2 * 34.798)
    assert magic.ground(NOMINAL, "Metal2", 0.2, "Metal1") == pytest.approx(0.2 * 67.225 + 2 * 49.543)
    assert magic.ground(HIGH, "Metal1", 0.16, "GatPoly") == pytest.approx(0.16 * 85.931 + 2 * 54.206)
    assert magic.interlayer(NOMINAL, "TopMetal2", "TopMetal1") == 12.965
    assert magic.interlayer(NOMINAL, "Metal1", "GatPoly") == 78.653


def test_order_of_layers_is_checked(magic):
    for upper, lower in (("Metal1", "Metal2"), ("Metal2", "Metal2")):
        with pytest.raises(NetError, match=f"{lower} does not lie below {upper}"):
            magic.interlayer(NOMINAL, upper, lower)
        with pytest.raises(NetError, match=f"{lower} does not lie below {upper}"):
            magic.ground(NOMINAL, upper, 0.2, lower)
    assert magic.interlayer(NOMINAL, "Metal2", "Metal1") > 0


@pytest.mark.parametrize("call, message", [
    (lambda m: m.coupling("typical", "Metal2", 0.21), "unknown style 'typical'"),
    (lambda m: m.coupling(NOMINAL, "Metal9", 0.21), "no Magic plane for layer 'Metal9'"),
    (lambda m: m.sheet_resistance(NOMINAL, "GatPoly"), "no resist rule is read for layer 'GatPoly'"),
    (lambda m: m.via_resistance(NOMINAL, "Cont"), "no Magic contact for via 'Cont'"),
    (lambda m: m.ground(NOMINAL, "Metal2", 0.0, "substrate"), "wire width 0.0 is not positive"),
    (lambda m: m.ground(NOMINAL, "Metal2", 0.2, "bulk"), "no Magic plane for layer 'bulk'"),
])
def test_bad_requests_fail(magic, call, message):
    with pytest.raises(NetError, match=message):
        call(magic)


# LAYER TABLE AGAINST THE KIT

def _words(path):
    return [line.split("#", 1)[0].split() for line in Path(path).read_text().splitlines()]


def test_layer_table_matches_gds_numbers(kit):
    magic_folder = kit.root / "libs.tech" / "magic"
    gds = {}
    for words in _words(FLOW_HOME / "platforms" / "ihp-sg13g2" / "sg13g2.map"):
        if len(words) == 4 and "VIA" in words[1].split(",") and words[3] == "0":
            gds[words[0]] = int(words[2])
    assert gds["TopMetal1"] == 126 and gds["TopMetal2"] == 134

    # A cifin layer with an "and" step reads only part of its GDS layer (seal ring, MiM
    # contact, metal resistor), so the type that takes the whole layer is the one without.
    cif_names, readers = {}, []
    for words in _words(magic_folder / "ihp-sg13g2-cifin.tech"):
        if len(words) == 4 and words[0] == "calma" and words[3] == "0":
            cif_names.setdefault(int(words[2]), words[1])
        elif len(words) == 3 and words[0] == "layer":
            readers.append([words[1], words[2].split(","), False])
        elif words and words[0] == "and" and readers:
            readers[-1][2] = True

    def cif_type(number):
        name = cif_names[number]
        types = [kind for kind, sources, partial in readers if sources[0] == name and not partial]
        assert len(types) == 1, (name, types)
        return types[0]

    assert cif_names[126] == "MET6" and cif_type(126) == "m6"
    assert cif_names[134] == "MET7" and cif_type(134) == "m7"

    planes, aliases = {}, {}
    section = None
    for words in _words(magic_folder / "ihp-sg13g2.tech"):
        if len(words) == 1 and words[0] in ("types", "aliases", "end"):
            section = words[0]
        elif section == "types" and len(words) == 2:
            names = words[1].split(",")
            for name in names:
                planes[name] = (words[0].lstrip("-"), names[0])
        elif section == "aliases" and len(words) == 2:
            aliases[words[0]] = words[1].split(",")

    for layer, (kind, plane) in LAYERS.items():
        if layer == "GatPoly":
            continue
        magic_type = cif_type(gds[layer])
        assert planes[magic_type][0] == plane, layer
        assert f"*{magic_type}" in aliases[kind], layer
    for via, contact in VIAS.items():
        magic_type = cif_type(gds[via])
        assert planes[magic_type][1] == contact, via


# BAD FILES

def test_missing_rule_in_one_style_fails(kit, tmp_path):
    text = magic_extract_path(kit).read_text()
    start = text.index("variants (hrhc),(lrhc)\n# Maximum corner capacitances")
    line = re.compile(r"^ defaultsidewall\s+allm2 metal2 .*\n", re.M)
    assert line.search(text, start)
    path = tmp_path / "gap.tech"
    path.write_text(text[:start] + line.sub("", text[start:], count=1))
    with pytest.raises(NetError, match=r"gap\.tech: style hrhc has no defaultsidewall for allm2 metal2"):
        read_magic_styles(path)


def test_twice_defined_rule_fails(kit, tmp_path):
    text = magic_extract_path(kit).read_text()
    path = tmp_path / "twice.tech"
    path.write_text(text.replace(" contact via6           1100\n",
                                 " contact via6           1100\n contact via6           1200\n"))
    with pytest.raises(NetError, match=r"twice\.tech:\d+: style nominal contact for via6 is given twice"):
        read_magic_styles(path)


@pytest.mark.parametrize("case, message", [
    ("magic_unknown_keyword.tech", r"magic_unknown_keyword\.tech:5: unknown extract keyword 'shieldcap'"),
    ("magic_bad_value.tech", r"magic_bad_value\.tech:6: '-O\.057' is not a number"),
    ("magic_garbled_rule.tech", r"magic_garbled_rule\.tech:4: defaultoverlap line is garbled"),
    ("magic_unknown_variant.tech", r"magic_unknown_variant\.tech:4: variants line names no declared variant"),
    ("magic_missing_variant.tech", r"magic_missing_variant\.tech:2: style ngspice has no variant \(lrlc\)"),
    ("magic_lambda_units.tech", r"magic_lambda_units\.tech: the extract style does not set units microns"),
    ("magic_no_end.tech", r"magic_no_end\.tech: the extract section has no end"),
    ("magic_outside.tech", r"magic_outside\.tech:1: 'tech' outside the extract section"),
    ("magic_twice.tech", r"magic_twice\.tech:7: style nominal defaultareacap for allm1 metal1 is given twice"),
    ("magic_incomplete.tech", r"magic_incomplete\.tech: style nominal has no contact for via1"),
])
def test_bad_magic_fails(case, message):
    with pytest.raises(NetError, match=message):
        read_magic_styles(CASES / case)


def test_missing_magic_fails(tmp_path):
    with pytest.raises(NetError, match=r"Magic extract file .*absent\.tech is missing"):
        read_magic_styles(tmp_path / "absent.tech")
