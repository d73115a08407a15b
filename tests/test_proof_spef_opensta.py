import re
from pathlib import Path

import pytest

from ufxtalk import kit as kitfacts
from ufxtalk.errors import NetError
from ufxtalk.proof import opensta
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.proof.opensta import kit_cut_text, liberty_cells, parse_sta_output, read_spef_check
from ufxtalk.nets.record import kit_tech, read_record
from ufxtalk.nets.section import SectionCapacitance, solve_section
from ufxtalk.nets.spef_writer import write_spef
from ufxtalk.nets.verilog import read_verilog, verilog_text, write_verilog

REPOSITORY = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "nets"
RECORDS = sorted(CASES.glob("*.toml"))
SECTIONS = REPOSITORY / "build" / "nets" / "sections"
FLOP = "sg13g2_dfrbp_1"
FLOP_RECORDS = {"held_low_m2", "iopadin_m2_2mm", "three_aggressors_m2"}


def libraries(corner):
    return [REPOSITORY / "libraries" / f"ufxtalk_{kind}_{corner}.lib" for kind in ("stdcell", "io")]


@pytest.fixture(scope="module")
def tech(kit):
    return kit_tech(kit), read_magic_styles(magic_extract_path(kit))


def cached_solve(stack, section):
    return solve_section(stack, section, cache=SECTIONS)


def fake_solve(stack, section):
    # Round values for wires whose names miss the field-solution cache
    names = [wire.name for wire in section.wires]
    return SectionCapacitance(section, {name: 40.0 for name in names},
                              {frozenset({a, b}): 100.0 for a in names for b in names if a < b}, 0.0, 0.0)


def write_net(tmp_path, tech, record_path, corner="tt", solve=cached_solve):
    (stack, rules, pins), magic = tech
    record = read_record(record_path, stack, rules, pins)
    network = build_network(record, corner, stack, magic, solve)
    spef = write_spef(network, tmp_path / f"{record_path.stem}.spef", "pytest")
    verilog = write_verilog(record, tmp_path / f"{record_path.stem}.v")
    return record, spef, verilog


def check(tmp_path, spef, verilog, corner="tt"):
    return read_spef_check(spef, verilog, libraries(corner), corner, tmp_path / "sta")


def one_line_error(call, *words):
    with pytest.raises(NetError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message
    return message


def edited_record(tmp_path, name, source, *replacements):
    text = (CASES / source).read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


# EVERY CASE NET AT EVERY CORNER

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("record_path", RECORDS, ids=[path.stem for path in RECORDS])
def test_opensta_reads_every_case_net_with_every_net_annotated(tmp_path, tech, record_path, corner):
    assert len(RECORDS) == 6
    record, spef, verilog = write_net(tmp_path, tech, record_path, corner)
    read = check(tmp_path, spef, verilog, corner)

    assert read.messages == ()
    assert read.partial == 0 and read.partial_drivers == ()
    drivers = {f"{wire.driver.name}/{wire.driver.pin}" for wire in record.wires}
    assert drivers.isdisjoint(read.unannotated)
    assert read.unannotated, "the receivers' open outputs are listed"
    assert read.kit_cells == ((FLOP,) if record_path.stem in FLOP_RECORDS else ())
    assert read.calculator == "dmp_ceff_elmore" and read.calculator in read.calculators
    assert "Found 0 partially unannotated drivers." in read.log.read_text()


# FAILURES

@pytest.fixture
def buffer_net(tmp_path, tech):
    _, spef, verilog = write_net(tmp_path, tech, CASES / "buf8_m2_1mm.toml")
    return spef, verilog


def test_a_net_without_its_d_net_leaves_its_driver_unannotated(tmp_path, buffer_net):
    spef, verilog = buffer_net
    text = spef.read_text()
    start = text.index("*D_NET left ")
    spef.write_text(text[:start] + text[text.index("*END", start) + len("*END\n"):])
    one_line_error(lambda: check(tmp_path, spef, verilog), "driver left_driver/X of net left is not annotated")


def test_a_pin_the_netlist_lacks_makes_opensta_warn(tmp_path, buffer_net):
    spef, verilog = buffer_net
    spef.write_text(spef.read_text().replace("left_receiver:A", "left_receiver:Q"))
    one_line_error(lambda: check(tmp_path, spef, verilog), "Warning", "left_receiver:Q not found")


def test_a_broken_victim_path_is_partially_annotated(tmp_path, buffer_net):
    spef, verilog = buffer_net
    lines = spef.read_text().splitlines()
    resistor = lines.index("*RES") + 5         # the first *RES is the victim's
    spef.write_text("\n".join(lines[:resistor] + lines[resistor + 1:]) + "\n")
    one_line_error(lambda: check(tmp_path, spef, verilog), "finds 1 partially annotated drivers",
                   "victim_driver/X", "victim_receiver1/B1")


def test_a_missing_spef_fails(tmp_path, buffer_net):
    _, verilog = buffer_net
    one_line_error(lambda: check(tmp_path, tmp_path / "none.spef", verilog),
                   "exited with status 1", "none.spef")


def test_sta_not_on_path_fails(tmp_path, buffer_net, monkeypatch):
    spef, verilog = buffer_net
    monkeypatch.setenv("PATH", str(tmp_path))
    one_line_error(lambda: check(tmp_path, spef, verilog), "sta (OpenSTA) is not on PATH")


def test_a_cell_in_no_library_is_named(tmp_path, buffer_net):
    spef, verilog = buffer_net
    verilog.write_text(verilog.read_text().replace("sg13g2_a21oi_1", "sg13g2_made_up_1"))
    one_line_error(lambda: check(tmp_path, spef, verilog), "cell sg13g2_made_up_1 of instance victim_receiver1",
                   "sg13g2_stdcell_typ_1p20V_25C.lib")


def test_a_missing_library_fails(tmp_path, buffer_net):
    spef, verilog = buffer_net
    one_line_error(lambda: read_spef_check(spef, verilog, [tmp_path / "none.lib"], "tt", tmp_path / "sta"),
                   "none.lib cannot be read")


def test_an_unknown_corner_fails(tmp_path, buffer_net):
    spef, verilog = buffer_net
    one_line_error(lambda: read_spef_check(spef, verilog, libraries("tt"), "nominal", tmp_path / "sta"),
                   "unknown corner 'nominal'")


# OUTPUT OF OTHER SCRIPTS

REPORT = ['puts "delay calculators: dmp_ceff_elmore"', 'puts "delay calculator set: dmp_ceff_elmore"',
          'puts "Found 0 unannotated drivers."', 'puts "Found 0 partially unannotated drivers."']


def run_script(tmp_path, monkeypatch, buffer_net, lines):
    script = tmp_path / "fake.tcl"
    script.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(opensta, "SCRIPT", script)
    return check(tmp_path, *buffer_net)


def test_a_fake_script_with_the_whole_report_passes(tmp_path, monkeypatch, buffer_net):
    read = run_script(tmp_path, monkeypatch, buffer_net, REPORT)
    assert read.unannotated == () and read.partial == 0


def test_output_without_the_annotation_report_fails(tmp_path, monkeypatch, buffer_net):
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, REPORT[:3]),
                   "no parasitic annotation report")


def test_output_without_the_delay_calculator_fails(tmp_path, monkeypatch, buffer_net):
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, REPORT[:1] + REPORT[2:]),
                   "printed no delay calculator")


def test_an_unparsed_line_fails(tmp_path, monkeypatch, buffer_net):
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, REPORT + ['puts "odd line"']),
                   "unparsed OpenSTA output 'odd line'")


def test_a_count_that_misses_its_list_fails(tmp_path, monkeypatch, buffer_net):
    lines = REPORT[:2] + ['puts "Found 2 unannotated drivers."', 'puts " left_receiver/X"', REPORT[3]]
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, lines), "2 unannotated", "1 are listed")


def test_an_unannotated_pin_of_no_instance_fails(tmp_path, monkeypatch, buffer_net):
    lines = REPORT[:2] + ['puts "Found 1 unannotated drivers."', 'puts " ghost/X"', REPORT[3]]
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, lines), "ghost/X", "no such instance")


def test_an_open_output_passes_and_a_pin_on_a_net_fails(tmp_path, monkeypatch, buffer_net):
    lines = REPORT[:2] + ['puts "Found 1 unannotated drivers."', 'puts " left_receiver/X"', REPORT[3]]
    assert run_script(tmp_path, monkeypatch, buffer_net, lines).unannotated == ("left_receiver/X",)
    lines[3] = 'puts " left_receiver/A"'
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, lines),
                   "driver left_receiver/A of net left")


def test_kit_cells_that_differ_from_the_cut_fail(tmp_path, monkeypatch, buffer_net):
    lines = ['puts "cells from the kit Liberty, not ours yet: sg13g2_inv_1"'] + REPORT
    one_line_error(lambda: run_script(tmp_path, monkeypatch, buffer_net, lines), "sg13g2_inv_1", "not the cut")


def test_a_warning_or_error_anywhere_is_kept():
    read = parse_sta_output("Warning 1647: x.spef line 4, pin a:B not found.\n"
                            "Found 1 unannotated drivers.\n u\\[0\\]/X\n"
                            "Found 1 partially unannotated drivers.\n d/X\n  r/A\n  s/A\n"
                            "Error: cannot read file y.\n")
    assert read.messages == ("Warning 1647: x.spef line 4, pin a:B not found.", "Error: cannot read file y.")
    assert read.unannotated == ("u[0]/X",)
    assert read.partial == 1 and read.partial_drivers == (("d/X", "r/A"),)
    assert read.reported and read.unparsed == ()


def test_a_listed_pin_ending_in_a_lone_backslash_is_unparsed():
    read = parse_sta_output("Found 1 unannotated drivers.\n u0/X\\\nFound 0 partially unannotated drivers.\n")
    assert read.unannotated == () and read.unparsed[0] == " u0/X\\"


# NAMES

def test_a_shared_instance_is_one_instance_with_both_pins(tmp_path, tech, kit):
    path = edited_record(tmp_path, "pair.toml", "buf8_m2_1mm.toml",
                         ('driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }',
                          'driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"], instance = "shared" }'),
                         ('receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }',
                          'receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"], instance = "shared" }'))
    record = read_record(path, *kit_tech(kit))
    text = verilog_text(record)
    assert [line for line in text.splitlines() if "shared" in line] == [
        "  sg13g2_buf_8 shared (.X(victim), .A(left));"]

    _, spef, verilog = write_net(tmp_path, tech, path)
    assert read_verilog(verilog).instances["shared"].pins == {"X": "victim", "A": "left"}
    read = check(tmp_path, spef, verilog)
    assert "shared/X" not in read.unannotated and "shared/A" not in read.unannotated


def test_a_stem_that_is_no_plain_name_is_escaped(tmp_path, tech):
    path = edited_record(tmp_path, "2mm-net.toml", "buf8_m2_1mm.toml")
    _, spef, verilog = write_net(tmp_path, tech, path)
    assert "module \\2mm-net  ();" in verilog.read_text().splitlines()
    assert read_verilog(verilog).module == "2mm-net"
    assert check(tmp_path, spef, verilog).messages == ()


def test_bus_and_keyword_names_are_escaped_and_read(tmp_path, tech):
    path = edited_record(tmp_path, "names.toml", "buf8_m2_1mm.toml",
                         ('name = "left"', 'name = "bus[3]"'),
                         ('receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }',
                          'receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"], instance = "wire" }'))
    _, spef, verilog = write_net(tmp_path, tech, path, solve=fake_solve)
    lines = verilog.read_text().splitlines()
    assert "  wire \\bus[3] ;" in lines
    assert "  sg13g2_buf_8 \\wire  (.A(\\bus[3] ));" in lines
    read = check(tmp_path, spef, verilog)
    assert read.messages == () and "bus[3]_driver/X" not in read.unannotated


def test_a_stem_with_a_space_cannot_name_a_module(tmp_path, kit):
    path = edited_record(tmp_path, "two words.toml", "buf8_m2_1mm.toml")
    record = read_record(path, *kit_tech(kit))
    one_line_error(lambda: verilog_text(record), "the file name 'two words' cannot be a Verilog name")


# READING THE NETLIST BACK

@pytest.mark.parametrize("old, new, words", [
    ("  wire left;", "  wire left", ["line 4", "not a module, wire, instance or endmodule line"]),
    ("  wire left;\n", "", ["net left is not declared"]),
    ("endmodule\n", "", ["no endmodule"]),
    ("(.B1(victim))", "(.B1(victim), .B1(victim))", ["pin B1 is connected twice"]),
    ("(.B1(victim))", "(.B1(victim),)", ["is not .PIN(NET)"]),
    ("endmodule\n", "endmodule\nwire extra;\n", ["text after endmodule"]),
])
def test_a_garbled_netlist_fails(tmp_path, buffer_net, old, new, words):
    _, verilog = buffer_net
    text = verilog.read_text()
    assert old in text
    verilog.write_text(text.replace(old, new, 1))
    one_line_error(lambda: read_verilog(verilog), str(verilog), *words)


def test_a_missing_netlist_fails(tmp_path, buffer_net):
    spef, _ = buffer_net
    one_line_error(lambda: check(tmp_path, spef, tmp_path / "none.v"), "none.v: cannot be read")


# KIT CUT

def kit_liberty(corner):
    return kitfacts.open_kit().stdcell_liberty(corner)


def cell_names(path):
    return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", Path(path).read_text(), re.M)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_kit_cut_holds_the_header_and_exactly_the_missing_cells(tmp_path, tech, corner):
    _, spef, verilog = write_net(tmp_path, tech, CASES / "held_low_m2.toml", corner)
    read = check(tmp_path, spef, verilog, corner)
    assert read.messages == () and read.kit_cells == (FLOP,)
    assert f"cells from the kit Liberty, not ours yet: {FLOP}" in read.log.read_text().splitlines()

    cut = tmp_path / "sta" / f"kit_cells_{corner}.lib"
    kit = liberty_cells(kit_liberty(corner))
    text = cut.read_text()
    assert text.startswith("/* The header of ")
    assert kit.text[:kit.header] in text
    assert cell_names(cut) == [FLOP]
    assert kit.text[slice(*kit.cells[FLOP])] in text
    assert text.endswith("}\n}\n")


def test_a_net_of_our_cells_only_leaves_no_cut(tmp_path, tech):
    _, spef, verilog = write_net(tmp_path, tech, CASES / "held_low_m2.toml")
    check(tmp_path, spef, verilog)
    assert (tmp_path / "sta" / "kit_cells_tt.lib").exists()
    _, spef, verilog = write_net(tmp_path, tech, CASES / "buf8_m2_1mm.toml")
    assert check(tmp_path, spef, verilog).kit_cells == ()
    assert not (tmp_path / "sta" / "kit_cells_tt.lib").exists()


def test_two_cells_are_cut_in_the_order_given(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(kit_cut_text(kit_liberty("tt"), ["sg13g2_inv_1", FLOP]))
    assert cell_names(path) == ["sg13g2_inv_1", FLOP]
    assert set(liberty_cells(path).cells) == {"sg13g2_inv_1", FLOP}


def test_a_cell_the_kit_lacks_cannot_be_cut():
    one_line_error(lambda: kit_cut_text(kit_liberty("tt"), ["sg13g2_made_up_1"]), "no cell sg13g2_made_up_1")


# LIBERTY SCAN

def test_braces_in_comments_and_strings_are_not_groups(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text('library (small) {\n  /* cell (ghost) { */\n  comment : "}";\n'
                    '  cell (one) {\n    pin (A) { direction : input; }\n  }\n'
                    '  cell ("two") {\n  }\n}\n')
    scanned = liberty_cells(path)
    assert list(scanned.cells) == ["one", "two"]
    assert scanned.text[slice(*scanned.cells["two"])] == '  cell ("two") {\n  }\n'
    assert scanned.text[:scanned.header].endswith('comment : "}";\n')


@pytest.mark.parametrize("text, words", [
    ("library (small) {\n  cell (one) {\n  }\n", "braces do not balance"),
    ("library (small) {\n  cell (one) {\n  }\n}\n}\n", "a '}' closes no group"),
    ("library (small) {\n}\n", "no cell group"),
    ("group (small) {\n  cell (one) {\n  }\n}\n", "no library group"),
    ("library (small) {\n  cell (one) {\n  }\n  cell (one) {\n  }\n}\n", "cell one is defined twice"),
])
def test_a_garbled_liberty_fails(tmp_path, text, words):
    path = tmp_path / "small.lib"
    path.write_text(text)
    one_line_error(lambda: liberty_cells(path), str(path), words)
