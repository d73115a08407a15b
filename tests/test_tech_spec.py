import re
import shutil
import subprocess

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech.itf import itf_path, read_itf
from ufxtalk.tech.spec import LAYERS, SPEC_FILE, process_spec, read_process_spec, spec_pdf


@pytest.fixture(scope="module")
def spec_lines(kit):
    if shutil.which("pdftotext") is None:
        pytest.fail("pdftotext is not on PATH (install poppler-utils)")
    result = subprocess.run(["pdftotext", "-layout", str(spec_pdf(kit)), "-"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, f"pdftotext failed on {spec_pdf(kit)}: {result.stderr.strip()}"
    return result.stdout.splitlines()


def _section(lines, start, stop):
    first = next(index for index, line in enumerate(lines) if re.match(start, line) and "...." not in line)
    last = next(index for index in range(first + 1, len(lines)) if re.match(stop, lines[index]))
    return lines[first:last]


def _row(section, name):
    rows = [line.split() for line in section if name in line.split()]
    assert len(rows) == 1, f"{name} is on {len(rows)} lines of section 2.13"
    words = rows[0][rows[0].index(name) + 1:]
    numbers = []
    for word in words[1:]:
        try:
            numbers.append(float(word))
        except ValueError:
            pass
    return words[0], numbers


# FIGURES AGAINST THE PDF

def test_title_and_revision(spec_lines):
    spec = process_spec()
    assert spec.title == "SG13G2 Process Specification" and spec.revision == "1.2"
    assert f"{spec.title} Rev. {spec.revision}" in spec_lines[0]


def test_section_2_13_figures(spec_lines):
    section = _section(spec_lines, r"2\.13\s+Resistances, Line Width Deltas, Temperature Coefficients",
                       r"2\.14\s")
    spec = process_spec()
    for layer in LAYERS:
        names = spec.layer(layer).names

        # The ohm sign comes out of the PDF's symbol font as a private-use character.
        unit, numbers = _row(section, names["sheet_resistance"])
        assert unit.startswith("m") and numbers == pytest.approx(
            [spec.sheet_resistance(layer, which) * 1e3 for which in ("min", "target", "max")]), layer

        # Only the target is kept, and it must stand in the middle of the three columns.
        unit, numbers = _row(section, names["width_delta"])
        assert unit == "nm" and len(numbers) == 3, layer
        assert numbers[1] == pytest.approx(spec.width_delta(layer) * 1e3, abs=1e-9), layer

        unit, numbers = _row(section, names["tc1"])
        assert unit == "ppm/K" and numbers == [pytest.approx(spec.tc1(layer) * 1e6)], layer


def test_metal2_figures():
    spec = process_spec()
    assert spec.layer("Metal2").names == {"sheet_resistance": "RSMET2", "width_delta": "DWMET2", "tc1": "TC1RSMET2"}
    assert [spec.sheet_resistance("Metal2", which) for which in ("min", "target", "max")] == [0.073, 0.088, 0.103]
    assert spec.width_delta("Metal2") == -0.016
    assert spec.tc1("Metal2") == 0.0035
    assert spec.sheet_resistance("TopMetal2", "min") == 0.0075
    assert spec.sheet_resistance("TopMetal2", "max") == 0.0145


def test_reference_temperature(spec_lines):
    attachment = _section(spec_lines, r"A\.af\s+Resistor Temperature Coefficients", r"A\.[a-z]+\s")
    assert any("T0 = 300K" in line for line in attachment)
    assert process_spec().reference_temperature == 300.0


def test_itf_sheet_resistance_is_the_target(kit):
    stack = read_itf(itf_path(kit))
    spec = process_spec()
    for layer in LAYERS:
        assert stack.conductor(layer).sheet_resistance == spec.sheet_resistance(layer, "target"), layer


def test_process_spec_is_cached():
    assert process_spec() is process_spec()


# BAD REQUESTS AND FILES

def test_unknown_layer_or_figure_fails():
    with pytest.raises(NetError, match="the process spec has no layer 'GatPoly'"):
        process_spec().tc1("GatPoly")
    with pytest.raises(NetError, match="sheet resistance 'typ' is none of min, target, max"):
        process_spec().sheet_resistance("Metal2", "typ")


def _edited(tmp_path, old, new):
    text = SPEC_FILE.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_equal_min_and_target_read(tmp_path):
    path = _edited(tmp_path, "min = 73, target = 88, max = 103", "min = 88, target = 88, max = 88")
    assert read_process_spec(path).sheet_resistance("Metal2", "min") == 0.088


@pytest.mark.parametrize("old, new, message", [
    ("min = 73, target = 88, max = 103", "min = 88.1, target = 88, max = 103",
     r"layers\.Metal2\.sheet_resistance must hold 0 < min <= target <= max"),
    ("min = 73, target = 88, max = 103", "min = 73, target = 88, max = 87.9",
     r"layers\.Metal2\.sheet_resistance must hold 0 < min <= target <= max"),
    ('target = -16 }', 'target = "-16" }', r"layers\.Metal2\.width_delta: target is missing or not a number"),
    ('tc1 = { name = "TC1RSMET2", target = 3500 }', 'tc1 = { name = "TC1RSMET2" }',
     r"layers\.Metal2\.tc1 must hold name and target"),
    ("[layers.Metal5]", "[layers.Metal6]", r"unknown layer Metal6"),
    ("reference_temperature = 300", "reference_temperature = 0", r"reference_temperature must be positive"),
    ('revision = "1.2"', "", r"\[source\] must give title, revision, file and section"),
    ("[layers.Metal1]", "[layers.Metal1", r"not TOML"),
])
def test_bad_spec_fails(tmp_path, old, new, message):
    with pytest.raises(NetError, match=message):
        read_process_spec(_edited(tmp_path, old, new))


def test_missing_layer_fails(tmp_path):
    text = SPEC_FILE.read_text()
    start = text.index("[layers.TopMetal2]")
    path = tmp_path / "spec.toml"
    path.write_text(text[:start])
    with pytest.raises(NetError, match=r"layers\.TopMetal2 is missing"):
        read_process_spec(path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(NetError, match=r"process spec file .*absent\.toml is missing"):
        read_process_spec(tmp_path / "absent.toml")
