import importlib
import json
import pathlib
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ufxtalk import cli
from ufxtalk import kit as kitfacts
from ufxtalk.errors import FunctionError, KitError, UfxtalkError
from ufxtalk.function.report import read_file
from ufxtalk.function.source import read_source
from ufxtalk.nets import field
from ufxtalk.nets.spef_reader import read_spef

CASES = Path(__file__).parent / "cases"
NETS = CASES / "nets"
RECORD = NETS / "buf8_m2_1mm.toml"
FLOW_SPEF = NETS / "flow" / "three_aggressors_m2_flow.spef"
POWER_PADS = ("sg13g2_IOPadIOVdd", "sg13g2_IOPadIOVss", "sg13g2_IOPadVdd", "sg13g2_IOPadVss")

# The second field solution (or the second SPEF, cut in half on its temporary name) waits for the
# signal. SIGINT is taken back, because a shell that starts a job in the background makes it ignore it.
INTERRUPTED = r'''
import pathlib
import signal
import sys
import time

from ufxtalk import cli
from ufxtalk.nets import field

marker = pathlib.Path(sys.argv.pop(1))
stage = sys.argv.pop(1)


def wait():
    marker.touch()
    time.sleep(600)


if stage == "solve":
    converge, solves = field.converge, []

    def second_waits(*arguments, **options):
        solves.append(1)
        if len(solves) == 2:
            wait()
        return converge(*arguments, **options)

    field.converge = second_waits
else:
    write_text, spefs = pathlib.Path.write_text, []

    def second_half_written(path, text, *arguments, **options):
        if path.name.startswith(".") and ".spef." in path.name:
            spefs.append(path)
            if len(spefs) == 2:
                write_text(path, text[:len(text) // 2], *arguments, **options)
                wait()
        return write_text(path, text, *arguments, **options)

    pathlib.Path.write_text = second_half_written

signal.signal(signal.SIGINT, signal.default_int_handler)
sys.exit(cli.main(sys.argv[1:]))
'''


def net(*arguments):
    return cli.main(["net", *map(str, arguments)])


def error_lines(text):
    return [line for line in text.splitlines() if line.startswith("ufxtalk")]


def files_under(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


@pytest.fixture
def no_solve(monkeypatch):
    solves = []
    monkeypatch.setattr(field, "converge", lambda *arguments, **options: solves.append(1))
    yield
    assert not solves, "a field was solved"


@pytest.fixture
def no_kit(monkeypatch):
    def reached(*arguments, **options):
        raise KitError("kit reached")
    monkeypatch.setattr(kitfacts, "open_kit", reached)


# OUTPUT FOLDERS

def test_out_under_a_file_fails_before_any_solve(tmp_path, capsys, no_solve):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert net(RECORD, "--out", blocker / "out") == 1
    assert capsys.readouterr().err == f"ufxtalk: cannot write to folder {blocker}/out/nets/sections: Not a directory\n"
    assert files_under(tmp_path) == [Path("file")]


def test_build_that_is_a_file_in_a_fresh_folder(tmp_path, capsys, monkeypatch, no_solve):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").write_text("")
    assert net(RECORD) == 1
    assert capsys.readouterr().err == "ufxtalk: cannot write to folder build/nets/sections: Not a directory\n"
    assert files_under(tmp_path) == [Path("build")]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_any_corner_folder_that_cannot_be_made_fails_before_any_solve(tmp_path, capsys, no_solve, corner):
    (tmp_path / "nets").mkdir()
    (tmp_path / "nets" / corner).write_text("")
    assert net(RECORD, "--corner", "all", "--out", tmp_path) == 1
    assert capsys.readouterr().err == f"ufxtalk: cannot write to folder {tmp_path}/nets/{corner}: File exists\n"
    assert files_under(tmp_path) == [Path("nets") / corner]


def test_unwritable_parent_is_named(tmp_path, capsys, monkeypatch, no_solve):
    locked = tmp_path / "locked"
    mkdir = pathlib.Path.mkdir

    def refused(path, *arguments, **options):
        if str(path).startswith(str(locked)):
            raise PermissionError(13, "Permission denied", str(path))
        return mkdir(path, *arguments, **options)
    monkeypatch.setattr(pathlib.Path, "mkdir", refused)
    assert net(RECORD, "--out", locked / "out") == 1
    assert capsys.readouterr().err == f"ufxtalk: cannot write to folder {locked}/out/nets/sections: Permission denied\n"
    assert files_under(tmp_path) == []


def test_run_of_flow_nets_only_makes_no_folder(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert net("--flow-spef", FLOW_SPEF, "--flow-net", "victim", "--out", blocker / "out") == 0
    assert "no crosstalk figure or verdict" in capsys.readouterr().out


# INTERRUPTION

@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
@pytest.mark.parametrize("stage, record, corner, doing", [
    ("solve", "three_aggressors_m2.toml", "tt", "solving the field of cross-sections"),
    ("spef", "buf8_m2_1mm.toml", "all", "writing SPEF"),
])
def test_interrupted_net_says_what_it_was_doing_and_leaves_no_half_file(tmp_path, number, code, stage, record,
                                                                         corner, doing):
    script = tmp_path / "interrupted.py"
    script.write_text(INTERRUPTED)
    marker = tmp_path / "waiting"
    out = tmp_path / "build"
    command = [sys.executable, str(script), str(marker), stage, "net", str(NETS / record), "--corner", corner,
               "--out", str(out)]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(300):
        if marker.exists() or process.poll() is not None:
            break
        time.sleep(0.05)
    if not marker.exists():
        process.kill()
        pytest.fail(f"net never reached its second {stage}: {process.communicate()}")

    process.send_signal(number)
    try:
        _, stderr = process.communicate(timeout=30)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail(f"no exit within 30 s of signal {number}: {process.communicate()}")
    assert process.returncode == code
    assert "Traceback" not in stderr
    assert error_lines(stderr) == [f"ufxtalk: interrupted while {doing}, finished cross-sections kept in "
                                   f"{out}/nets/sections, no half-written SPEF or Verilog"]

    sections = list((out / "nets" / "sections").iterdir())
    assert len(sections) == 1 and sections[0].suffix == ".json"
    assert "maxwell" in json.loads(sections[0].read_text())
    assert not [path for path in out.rglob("*") if path.name.startswith(".")]
    spefs = sorted((out / "nets").glob("*/*.spef"))
    assert len(spefs) == (0 if stage == "solve" else 1)
    assert sorted((out / "nets").glob("*/*.v")) == [spef.with_suffix(".v") for spef in spefs]
    for spef in spefs:
        assert read_spef(spef).nets


@pytest.mark.parametrize("command, arguments, message", [
    ("function", ["cells.lib"], "interrupted while reading cells.lib, no report printed"),
    ("playback", [], "interrupted, ngspice runs in flight ended and their folders removed, no comparison printed"),
    ("characterise", [], "interrupted, ngspice runs in flight ended and their folders removed, finished runs "
                         "kept for the next run"),
    ("net", [str(RECORD), "--out", "elsewhere"], "interrupted while reading the kit and the input files, finished "
                                                 "cross-sections kept in elsewhere/nets/sections, no half-written "
                                                 "SPEF or Verilog"),
    ("net", ["--flow-spef", str(FLOW_SPEF), "--flow-net", "victim", "--out", "elsewhere"],
     "interrupted while reading the kit and the input files, nothing written"),
])
def test_every_subcommand_has_its_own_interrupt_message(capsys, monkeypatch, command, arguments, message):
    def interrupted(*given):
        raise KeyboardInterrupt
    monkeypatch.setattr(kitfacts, "open_kit", interrupted)
    monkeypatch.setattr(cli, "playback", interrupted)
    monkeypatch.setattr(cli, "characterise", interrupted)
    monkeypatch.setattr(cli, "function", interrupted)
    assert cli.main([command, *arguments]) == 130
    assert capsys.readouterr().err == f"ufxtalk: {message}\n"


# THE STORE OF CROSS-SECTIONS

def test_stored_cross_section_is_said_to_be_read_from_the_store(tmp_path, capsys):
    assert net(RECORD, "--out", tmp_path) == 0
    first = capsys.readouterr().err.splitlines()
    assert len(first) == 1 and first[0].startswith("field solution: victim Metal2 w0.2 at +0;")
    assert net(RECORD, "--out", tmp_path) == 0
    assert capsys.readouterr().err.splitlines() == [
        first[0].replace("field solution: ", f"field solution read from {tmp_path}/nets/sections: ")]


def test_truncated_store_file_is_set_aside_and_solved_afresh(tmp_path, capsys):
    assert net(RECORD, "--out", tmp_path) == 0
    spef = tmp_path / "nets" / "tt" / "buf8_m2_1mm.spef"
    written = spef.read_text()
    [stored] = (tmp_path / "nets" / "sections").glob("*.json")
    whole = stored.read_text()
    stored.write_text(whole[:len(whole) // 3])
    capsys.readouterr()

    assert net(RECORD, "--out", tmp_path) == 0
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"{stored} does not read (")
    assert lines[0].endswith(f"), so it is set aside as {stored.name}.unreadable and the cross-section is solved afresh")
    assert lines[1].startswith("field solution: ")
    assert stored.with_name(f"{stored.name}.unreadable").read_text() == whole[:len(whole) // 3]
    assert json.loads(stored.read_text()) == json.loads(whole)
    assert spef.read_text() == written

    # The next run reads the fresh file
    assert net(RECORD, "--out", tmp_path) == 0
    assert capsys.readouterr().err.startswith("field solution read from ")


# A FOLDER WHERE A FILE BELONGS

@pytest.mark.parametrize("arguments, words", [
    (["net", "{folder}"], "record"),
    (["net", str(RECORD), "{folder}"], "record"),
    (["net", str(RECORD), "--flow-spef", "{folder}"], "SPEF file"),
    (["net", str(RECORD), "--compare", "--rules", "{folder}"], "OpenRCX rules file"),
    (["function", "{folder}"], "Liberty or ALF file"),
    (["function", "{folder}.lib"], "Liberty or ALF file"),
    (["playback", "--header", "{folder}"], "header file"),
    (["playback", "--netlist", "{folder}"], "netlist"),
    (["playback", "--limits", "{folder}"], "limits file"),
    (["characterise", "--sample", "{folder}"], "sample file"),
])
def test_folder_given_for_a_file_is_named_as_a_folder(tmp_path, capsys, no_kit, arguments, words):
    folder = tmp_path / "cases"
    (tmp_path / "cases.lib").mkdir()
    folder.mkdir()
    given = [argument.replace("{folder}", str(folder)) for argument in arguments]
    named = next(argument for argument in given if argument.startswith(str(folder)))
    assert cli.main([*given, "--out", str(tmp_path / "build")] if given[0] != "function" else given) == 1
    assert capsys.readouterr().err == f"ufxtalk: {words} {named} is a folder\n"


def test_missing_file_is_still_missing(tmp_path, capsys):
    assert cli.main(["function", str(tmp_path / "none.lib")]) == 1
    assert capsys.readouterr().err == f"ufxtalk: Liberty file {tmp_path}/none.lib is missing\n"


def test_readers_name_a_folder(tmp_path):
    folder = tmp_path / "cells.lib"
    folder.mkdir()
    with pytest.raises(FunctionError, match=f"^{folder} is a folder, not a Liberty or ALF file$"):
        read_file(folder)
    with pytest.raises(FunctionError, match=f"^Liberty file {folder} is a folder$"):
        read_source(folder, "Liberty")


# USAGE ERRORS

@pytest.mark.parametrize("arguments, message", [
    ([], "give a geometry record, or --flow-spef with --flow-net for a net without one"),
    (["--flow-spef", str(FLOW_SPEF)], "give a geometry record, or --flow-spef with --flow-net for a net without one"),
    (["--flow-net", "victim"], "--flow-net names a net of the flow SPEF, so it needs --flow-spef"),
    ([str(RECORD), "--flow-net", "victim"], "--flow-net names a net of the flow SPEF, so it needs --flow-spef"),
])
def test_net_usage_error_exits_2_with_the_usage_line(capsys, no_kit, arguments, message):
    with pytest.raises(SystemExit) as stop:
        net(*arguments)
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("usage: ufxtalk net ")
    assert err.endswith(f"ufxtalk net: error: {message}\n")


@pytest.mark.parametrize("arguments", [["characterise"], ["playback"], ["function", "cells.lib"],
                                       ["net", str(RECORD)]])
def test_unknown_option_exits_2_in_every_subcommand(capsys, no_kit, arguments):
    with pytest.raises(SystemExit) as stop:
        cli.main([*arguments, "--bogus"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("usage: ufxtalk ") and err.endswith("error: unrecognized arguments: --bogus\n")


# CELLS WITHOUT SIGNAL PINS

def test_power_pads_say_in_one_line_that_they_have_no_signal_pins(capsys, kit):
    path = kit.io_liberty("tt")
    assert path.name == "sg13g2_io_typ_1p2V_3p3V_25C.lib"
    assert cli.main(["function", str(path)]) == 0
    out = capsys.readouterr().out
    blocks = {block.split()[1]: block.splitlines()[1:]
              for block in re.split(r"\n(?=cell )", out[:out.index("refused cell")].rstrip("\n"))}
    assert sorted(name for name, lines in blocks.items() if "no signal pins" in lines) == list(POWER_PADS)
    assert all(blocks[name] == ["", "no signal pins"] for name in POWER_PADS)
    assert blocks["sg13g2_IOPadIn"][1].startswith("pin  direction  role")

    assert cli.main(["function", str(path), "--cell", "sg13g2_IOPadVdd"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("cell sg13g2_IOPadVdd (combinational, ") and lines[1:] == ["", "no signal pins"]


# FILES THAT DO NOT READ

@pytest.mark.parametrize("reader, what", [
    ("ufxtalk.tech.rcx:read_rcx_rules", "OpenRCX rules file"),
    ("ufxtalk.tech.itf:read_itf", "ITF file"),
    ("ufxtalk.tech.magic:read_magic_styles", "Magic tech file"),
])
def test_a_tech_file_that_is_not_utf8_fails_with_its_line_and_offset(tmp_path, reader, what):
    module, name = reader.split(":")
    path = tmp_path / "bad"
    path.write_bytes(b"# first line\n\xff\xfe\n")
    with pytest.raises(UfxtalkError, match=r"bad line 2: byte 0xFF at offset 13 is not UTF-8"):
        getattr(importlib.import_module(module), name)(path)


def test_a_flow_spef_that_cannot_be_read_fails_in_one_line(capsys):
    assert cli.main(["net", "--flow-spef", "/proc/self/mem", "--flow-net", "x"]) == 1
    assert capsys.readouterr().err == "ufxtalk: SPEF file /proc/self/mem cannot be read (Input/output error)\n"


def test_a_rules_file_that_is_not_utf8_fails_in_one_line(tmp_path, capsys):
    rules = tmp_path / "bad.rules"
    rules.write_bytes(b"\xff\xfe")
    assert cli.main(["net", str(RECORD), "--compare", "--rules", str(rules),
                 "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.splitlines()[-1] == f"ufxtalk: {rules} line 1: byte 0xFF at offset 0 is not UTF-8"


STARTING = r'''
import importlib.abc
import pathlib
import sys
import time

marker = pathlib.Path(sys.argv[1])


class Slow(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path=None, target=None):
        if name == "ufxtalk.cli":
            marker.write_text("")
            time.sleep(20)
        return None


sys.meta_path.insert(0, Slow())
from ufxtalk.entry import main
sys.exit(main())
'''


@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_a_signal_while_the_command_loads_ends_in_one_line(tmp_path, number, code):
    script = tmp_path / "starting.py"
    script.write_text(STARTING)
    marker = tmp_path / "loading"
    process = subprocess.Popen([sys.executable, str(script), str(marker)], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    for _ in range(200):
        if marker.exists() or process.poll() is not None:
            break
        time.sleep(0.05)
    assert marker.exists(), process.communicate()
    process.send_signal(number)
    _, stderr = process.communicate(timeout=30)
    assert process.returncode == code
    assert stderr == "ufxtalk: interrupted while starting, nothing written\n"
