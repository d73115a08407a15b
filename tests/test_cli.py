import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ufxtalk import cli
from ufxtalk import kit as kitfacts
from ufxtalk.characterise import cell as cellloop
from ufxtalk.errors import KitError, RefinementError
from ufxtalk.files import RunLock

CASES = Path(__file__).parent / "cases"

TWO_CELLS = """library (ufxtalk_stdcell_tt) {
  cell (sg13g2_a21oi_1) {
  }
  cell (sg13g2_buf_8) {
  }
}
"""

# A shell that starts a job in the background makes it ignore SIGINT, and Python then keeps
# ignoring it, so the script takes Ctrl-C back as a terminal session would deliver it.
INTERRUPTED = r'''
import signal
import sys

from ufxtalk import cli
from ufxtalk.characterise import cell
from ufxtalk.characterise.runner import Run

QUICK = open(sys.argv.pop(1)).read()

SLEEPING = """* sleeping deck
v1 a 0 1
r1 a 0 1k
.control
shell touch started
shell sleep 600
.endc
.end
"""


def sleeping_cell(runner, kit, corner, header, name, netlist=None):
    runner.watchdog["test"] = 900.0
    runner.run([Run(family="test", point="quick", deck=QUICK, folder="quick"),
                Run(family="test", point="sleeping", deck=SLEEPING, folder="sleeping")])


signal.signal(signal.SIGINT, signal.default_int_handler)
cell.characterise_cell = sleeping_cell
sys.exit(cli.main(sys.argv[1:]))
'''


def characterise(tmp_path, *options):
    return cli.main(["characterise", "--out", str(tmp_path / "build"), *options])


def error_lines(text):
    return [line for line in text.splitlines() if line.startswith("ufxtalk:")]


@pytest.fixture
def no_kit(monkeypatch):
    """The kit read is the first piece of work, so reaching it shows that every earlier check passed."""
    def reached(*args, **kwargs):
        raise KitError("kit reached")
    monkeypatch.setattr(kitfacts, "open_kit", reached)


# CHECKS BEFORE ANY WORK

def test_missing_ngspice_is_one_line_before_any_work(tmp_path, monkeypatch, capsys, no_kit):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert characterise(tmp_path) == 1
    assert capsys.readouterr().err == "ufxtalk: ngspice is not on PATH\n"


def test_unwritable_out_folder_is_named(tmp_path, capsys, no_kit):
    (tmp_path / "build").write_text("")
    assert characterise(tmp_path) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"ufxtalk: cannot write to folder {tmp_path}/build/runs/tt: Not a directory"]


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_job_count_below_one_is_a_usage_error(tmp_path, capsys, jobs, no_kit):
    with pytest.raises(SystemExit) as stop:
        characterise(tmp_path, "--jobs", jobs)
    assert stop.value.code == 2
    assert "argument --jobs" in capsys.readouterr().err


def test_one_job_is_accepted(tmp_path, capsys, no_kit):
    assert characterise(tmp_path, "--jobs", "1") == 1
    assert error_lines(capsys.readouterr().err) == ["ufxtalk: kit reached"]


def test_second_run_fails_at_once_naming_the_first(tmp_path, capsys, no_kit):
    runs = tmp_path / "build" / "runs" / "tt"
    runs.mkdir(parents=True)
    with RunLock(runs, "ufxtalk characterise --corner tt"):
        assert characterise(tmp_path) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"ufxtalk: {runs} is in use by process {os.getpid()} (ufxtalk characterise --corner tt), "
        "so wait for it to end or give another --out"]


# FULLER LIBRARIES

def test_narrower_run_keeps_a_fuller_library(tmp_path, capsys, no_kit):
    library = tmp_path / "build" / "lib" / "tt" / "ufxtalk_stdcell_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text(TWO_CELLS)
    assert characterise(tmp_path, "--cells", "sg13g2_buf_8") == 1
    assert error_lines(capsys.readouterr().err) == [
        f"ufxtalk: {library} holds sg13g2_a21oi_1, which this run does not characterise, so it is left "
        "as it is (remove it to accept fewer cells, or give another --out)"]
    assert library.read_text() == TWO_CELLS

    # The same run goes ahead beside a library of its own cells only
    library.write_text(TWO_CELLS.replace("sg13g2_a21oi_1", "sg13g2_buf_8"))
    assert characterise(tmp_path, "--cells", "sg13g2_buf_8") == 1
    assert error_lines(capsys.readouterr().err) == ["ufxtalk: kit reached"]


def test_left_out_cell_keeps_a_fuller_library(tmp_path, capsys, monkeypatch):
    def misses(runner, kit, corner, header, cell, netlist=None):
        raise RefinementError(f"{cell} misses", None)
    monkeypatch.setattr(cellloop, "characterise_cell", misses)
    library = tmp_path / "build" / "lib" / "tt" / "ufxtalk_stdcell_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text(TWO_CELLS)

    assert characterise(tmp_path) == 1
    assert error_lines(capsys.readouterr().err) == [
        f"ufxtalk: {library} holds sg13g2_a21oi_1, sg13g2_buf_8, which this run left out, so it is left "
        "as it is (remove it to accept fewer cells, or give another --out)"]
    assert library.read_text() == TWO_CELLS
    summary = json.loads((tmp_path / "build" / "characterise" / "tt" / "summary.json").read_text())
    assert summary["left_out"] == {cell: f"{cell} misses" for cell in (
        "sg13g2_IOPadIn", "sg13g2_a21oi_1", "sg13g2_buf_8", "sg13g2_ebufn_2", "sg13g2_mux2_1")}


# HELP

def test_help_covers_every_option_the_kit_and_the_run_time(capsys):
    parser = cli.build_parser()
    step = next(action for action in parser._actions if action.dest == "command").choices["characterise"]
    options = [action for action in step._actions if action.dest != "help"]
    assert {action.dest for action in options} == {"corner", "cells", "kit", "jobs", "out", "fresh", "sample",
                                                   "committed"}
    assert all(action.help for action in options)

    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "$PDK_ROOT" in text and "minutes per corner on two cores" in text


# SAMPLE AND PLAYBACK

def test_sample_without_committed_library_fails(tmp_path, capsys):
    missing = tmp_path / "none"
    assert characterise(tmp_path, "--sample", "tests/cases/ci_sample.toml", "--committed", str(missing)) == 1
    assert error_lines(capsys.readouterr().err) == [
        f"ufxtalk: committed library {missing}/ufxtalk_stdcell_ff.lib is missing"]


def test_sample_file_that_is_missing_fails(tmp_path, capsys):
    assert characterise(tmp_path, "--sample", str(tmp_path / "none.toml")) == 1
    assert error_lines(capsys.readouterr().err) == [f"ufxtalk: sample file {tmp_path}/none.toml is missing"]


def test_garbled_committed_library_fails(tmp_path, capsys):
    committed = tmp_path / "libraries"
    committed.mkdir()
    (committed / "ufxtalk_stdcell_ff.lib").write_text("library (x) { cell (y) {\n")
    assert characterise(tmp_path, "--sample", "tests/cases/ci_sample.toml", "--committed", str(committed)) == 1
    [line] = error_lines(capsys.readouterr().err)
    assert line.startswith(f"ufxtalk: {committed}/ufxtalk_stdcell_ff.lib: Liberty does not parse")


def test_playback_without_library_fails(tmp_path, capsys):
    assert cli.main(["playback", "--libraries", str(tmp_path), "--out", str(tmp_path / "build")]) == 1
    assert error_lines(capsys.readouterr().err) == [f"ufxtalk: library {tmp_path}/ufxtalk_stdcell_tt.lib is missing"]


# INTERRUPTION

def processes_in(folder):
    found = []
    for pid in os.listdir("/proc"):
        try:
            if pid.isdigit() and os.readlink(f"/proc/{pid}/cwd").startswith(str(folder)):
                found.append(pid)
        except OSError:
            pass
    return found


@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_interrupt_ends_the_runs_and_removes_their_folders(tmp_path, number, code):
    script = tmp_path / "interrupted.py"
    script.write_text(INTERRUPTED)
    runs = tmp_path / "build" / "runs" / "tt"
    command = [sys.executable, str(script), str(CASES / "quick.sp"),
               "characterise", "--jobs", "2", "--out", str(tmp_path / "build")]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    # The kit read takes about 3 s before the first deck starts
    for _ in range(600):
        if (runs / "sleeping" / "started").exists() and (runs / "quick" / "result.json").exists():
            break
        time.sleep(0.1)
    else:
        process.kill()
        pytest.fail(f"the decks never started: {process.communicate()}")

    process.send_signal(number)
    try:
        stdout, stderr = process.communicate(timeout=60)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail(f"no exit within 60 s of signal {number}: {process.communicate()}")
    assert process.returncode == code
    assert "Traceback" not in stderr
    assert error_lines(stderr) == ["ufxtalk: interrupted, ngspice runs in flight ended and their folders "
                                   "removed, finished runs kept for the next run"]
    assert not (runs / "sleeping").exists()
    assert (runs / "quick" / "result.json").exists()
    assert processes_in(tmp_path) == []
