from pathlib import Path

import pytest

from ufxtalk import cli

CASES = Path(__file__).parent / "cases" / "function"


def run(capsys, *arguments):
    status = cli.main(["function", *map(str, arguments)])
    out, err = capsys.readouterr()
    return status, out, err


def test_kit_flop_prints_pins_arcs_and_holding_states(capsys, kit):
    status, out, err = run(capsys, kit.stdcell_liberty("tt"), "--cell", "sg13g2_dfrbp_1")
    assert status == 0 and not err
    lines = out.splitlines()
    assert lines[0].startswith("cell sg13g2_dfrbp_1 (flip-flop, ")
    assert "RESET_B  input      async clear  low     low-going         high-going       Q low, Q_N high" in lines
    assert "inactive levels: RESET_B high" in lines
    assert any(line.split() == ["CLK", "->", "Q", "rising_edge", "non_unate", "rise", "rise", "D&RESET_B&!IQ"]
               for line in lines)
    assert sum(line.startswith("Q ") and " high " in line for line in lines) == 4


def test_three_state_output_is_listed_floating(capsys, kit):
    status, out, _ = run(capsys, kit.stdcell_liberty("tt"), "--cell", "sg13g2_ebufn_2")
    assert status == 0
    assert [line.split() for line in out.splitlines() if "floating" in line] == [
        ["Z", "floating", "!A&TE_B"], ["Z", "floating", "A&TE_B"]]


def test_whole_file_lists_refused_cells(capsys, kit):
    status, out, _ = run(capsys, kit.io_liberty("tt"))
    assert status == 0
    assert "cell sg13g2_IOPadIn (combinational, " in out
    refused = out[out.index("refused cell"):].splitlines()[1:]
    assert [line.split()[0] for line in refused] == [
        "sg13g2_IOPadAnalog", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadInOut4mA"]


def test_refused_cell_is_one_line_and_exit_1(capsys, kit):
    status, out, err = run(capsys, kit.stdcell_liberty("tt"), "--cell", "sg13g2_lgcp_1")
    assert status == 1 and not out
    assert err.count("\n") == 1
    assert "statetable is not handled" in err and "refused" in err and " line " in err


def test_missing_file_unknown_suffix_and_empty_library(capsys, tmp_path):
    status, _, err = run(capsys, tmp_path / "none.lib")
    assert status == 1 and "is missing" in err
    other = tmp_path / "cells.v"
    other.write_text("module x; endmodule\n")
    status, _, err = run(capsys, other)
    assert status == 1 and "neither Liberty" in err
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    status, _, err = run(capsys, empty)
    assert status == 1 and "no cell read" in err


def test_alf_file_and_missing_alf_file(capsys, tmp_path):
    fixture = Path(__file__).parent / "fixtures" / "alf"
    status, out, _ = run(capsys, fixture / "myLib_lines.alf", "--cell", "myFlipflop")
    assert status == 0
    assert ["C", "input", "clock", "falling", "both", "both", "-"] in [line.split() for line in out.splitlines()]
    status, _, err = run(capsys, fixture / "myLib_lines.alf", "--cell", "myMasterSlaveFlipflop")
    assert status == 1 and "master_clock" in err
    status, _, err = run(capsys, fixture / "myLib.alf")
    assert status == 1 and "whole file is one // comment" in err
    status, _, err = run(capsys, tmp_path / "none.alf")
    assert status == 1 and "is missing" in err


# FILE CONTENTS

def test_latin1_byte_in_a_comment_reads(capsys):
    status, out, err = run(capsys, CASES / "latin1.lib")
    assert status == 0 and not err
    assert out.startswith("cell uf_buf (combinational, ")


def test_gds_stream_named_lib_is_one_line_and_exit_1(capsys):
    status, out, err = run(capsys, CASES / "gds_stream.lib")
    assert status == 1 and not out
    assert err == (f"ufxtalk: {CASES / 'gds_stream.lib'}: byte 0x00 at offset 0 is a control character, "
                   f"so the file is not text\n")


def test_non_utf8_byte_outside_a_comment_is_one_line_and_exit_1(capsys, tmp_path):
    path = tmp_path / "cells.lib"
    path.write_bytes((CASES / "latin1.lib").read_bytes().replace(b"/* \xa9", b"\xa9 /*"))
    status, out, err = run(capsys, path)
    assert status == 1 and not out
    assert err == f"ufxtalk: {path} line 1: byte 0xA9 at offset 0 is not UTF-8 and lies outside a comment\n"


@pytest.mark.parametrize("name", ["empty.lib", "empty.alf"])
def test_empty_file_is_one_line_and_exit_1(capsys, tmp_path, name):
    path = tmp_path / name
    path.write_bytes(b"")
    status, out, err = run(capsys, path)
    assert (status, out, err) == (1, "", f"ufxtalk: {path}: the file is empty\n")


# ASYNC PINS

def test_async_pin_says_which_output_it_forces(capsys):
    status, out, _ = run(capsys, CASES / "cases.lib", "--cell", "uf_dffasr_qn")
    assert status == 0
    rows = {line.split()[0]: line.split() for line in out.splitlines()[2:8]}
    assert rows["ST_N"] == ["ST_N", "input", "async", "clear", "low", "low-going", "high-going", "QON", "low"]
    assert rows["RS_N"] == ["RS_N", "input", "async", "set", "low", "low-going", "high-going", "QON", "high"]
    assert rows["CK"][-1] == "-" and rows["QON"][-1] == "-"


# LISTED REFUSALS

@pytest.mark.parametrize("cell, construct", [
    ("uf_clkgate", "group statetable is not handled"),
    ("uf_sedff", "pin SDI is marked scan data and pin SEN scan enable, but next_state "),
])
def test_listed_refusal_is_one_line_and_exit_1(capsys, cell, construct):
    status, out, err = run(capsys, CASES / "refused.lib", "--cell", cell)
    assert status == 1 and not out
    assert err.count("\n") == 1 and construct in err and err.rstrip().endswith("so the cell is refused")
