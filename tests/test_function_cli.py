from ufxtalk import cli


def run(capsys, *arguments):
    status = cli.main(["function", *map(str, arguments)])
    out, err = capsys.readouterr()
    return status, out, err


def test_kit_flop_prints_pins_arcs_and_holding_states(capsys, kit):
    status, out, err = run(capsys, kit.stdcell_liberty("tt"), "--cell", "sg13g2_dfrbp_1")
    assert status == 0 and not err
    lines = out.splitlines()
    assert lines[0].startswith("cell sg13g2_dfrbp_1 (flip-flop, ")
    assert "RESET_B  input      async clear  low     low-going         high-going" in lines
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
    from pathlib import Path

    fixture = Path(__file__).parent / "fixtures" / "alf"
    status, out, _ = run(capsys, fixture / "myLib_lines.alf", "--cell", "myFlipflop")
    assert status == 0 and ["C", "input", "clock", "falling", "both", "both"] in [line.split() for line in out.splitlines()]
    status, _, err = run(capsys, fixture / "myLib_lines.alf", "--cell", "myMasterSlaveFlipflop")
    assert status == 1 and "master_clock" in err
    status, _, err = run(capsys, fixture / "myLib.alf")
    assert status == 1 and "whole file is one // comment" in err
    status, _, err = run(capsys, tmp_path / "none.alf")
    assert status == 1 and "is missing" in err
