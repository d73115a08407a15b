import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ufxtalk.characterise.runner import Run, Runner, parse_measures, require_measures
from ufxtalk.errors import FolderError, SimulationError

QUICK = (Path(__file__).parent / "cases" / "quick.sp").read_text()

# A 1 fs step over 1 us of RC would take minutes, so only the watchdog ends it
STALLED = """* stalled deck
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 1f 1u 0 1f
.meas tran crossing when v(b)=0.5 rise=1
.end
"""


def quick(folder="quick", deck=QUICK, measures=("crossing",)):
    return Run(family="test", point=f"point {folder}", deck=deck, folder=folder, measures=measures)


def runner_at(kit, root, **options):
    return Runner(kit, root, jobs=1, watchdog={"test": 20.0}, **options)


# MEASURE LINES

def test_measures_are_read_from_ngspice_output():
    text = "crossing            =  1.693147e-09 targ= 1.6e-09\nother = 2\n"
    assert parse_measures(text, "deck")["crossing"] == pytest.approx(1.693147e-09)


def test_missing_measure_fails():
    values = parse_measures("Error: measure  crossing  (TRIG) : out of interval\n", "deck")
    with pytest.raises(SimulationError, match="crossing failed or is missing"):
        require_measures(values, ["crossing"], "deck")


def test_garbled_measure_fails():
    with pytest.raises(SimulationError, match="garbled"):
        parse_measures("crossing = 1.2.3e-9\n", "deck")


# RUNS

def test_quick_deck_runs_within_its_watchdog(kit, tmp_path):
    result, = runner_at(kit, tmp_path).run([quick()])
    assert 1e-9 < result.values["crossing"] < 2e-9
    assert not result.reused
    spiceinit = (tmp_path / "quick/.spiceinit").read_text()
    assert spiceinit.rstrip().endswith("set num_threads=1")


def test_watchdog_fails_stalled_deck(kit, tmp_path):
    runner = Runner(kit, tmp_path, jobs=1, watchdog={"test": 2.0})
    with pytest.raises(SimulationError, match="watchdog stopped ngspice after 2 s") as error:
        runner.run([Run(family="test", point="stalled point", deck=STALLED, folder="stalled")])
    assert "stalled point" in str(error.value)
    assert not (tmp_path / "stalled/result.json").exists()


def test_family_without_watchdog_fails(kit, tmp_path):
    with pytest.raises(SimulationError, match="no watchdog"):
        Runner(kit, tmp_path, jobs=1).run([Run(family="unknown", point="p", deck=QUICK, folder="f")])


def test_failed_measure_names_deck_and_point(kit, tmp_path):
    deck = QUICK.replace("v(b)=0.5", "v(b)=1.5")
    with pytest.raises(SimulationError, match="deck test at point load.*crossing failed"):
        runner_at(kit, tmp_path).run([quick("load", deck)])


def test_aborted_run_fails(kit, tmp_path):
    deck = QUICK.replace("r1 a b 1k", "x1 a b nosuchcell")
    with pytest.raises(SimulationError):
        runner_at(kit, tmp_path).run([quick(deck=deck)])


def test_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        Runner(kit, tmp_path)


def test_folder_used_twice_fails(kit, tmp_path):
    runner = runner_at(kit, tmp_path)
    runner.run([quick()])
    with pytest.raises(SimulationError, match="used twice"):
        runner.run([quick(deck=QUICK.replace("1k", "2k"))])


def test_unwritable_run_folder_is_named(kit, tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(FolderError, match=f"cannot write run folder {tmp_path}/file/quick"):
        runner_at(kit, tmp_path / "file").run([quick()])


# REUSE

def test_finished_deck_is_reused_and_changed_deck_reruns(kit, tmp_path):
    changed = QUICK.replace("1k", "2k")
    first = runner_at(kit, tmp_path).run([quick("same"), quick("changed")])
    log = (tmp_path / "same/deck.log").stat().st_mtime_ns

    runner = runner_at(kit, tmp_path)
    same, rerun = runner.run([quick("same"), quick("changed", changed)])
    assert same.reused and same.values == first[0].values
    assert (tmp_path / "same/deck.log").stat().st_mtime_ns == log
    assert not rerun.reused and rerun.values["crossing"] > 1.5 * first[1].values["crossing"]
    assert (runner.stats.reused, runner.stats.count()) == (1, 1)


def test_fresh_reruns_finished_deck(kit, tmp_path):
    runner_at(kit, tmp_path).run([quick()])
    result, = runner_at(kit, tmp_path, fresh=True).run([quick()])
    assert not result.reused


def test_fresh_run_forgets_results_it_does_not_reach(kit, tmp_path):
    # An interrupted fresh run must leave nothing from before it to reuse.
    runner_at(kit, tmp_path).run([quick("reached"), quick("not_reached")])
    runner_at(kit, tmp_path, fresh=True).run([quick("reached")])
    assert not (tmp_path / "not_reached/result.json").exists()
    assert not runner_at(kit, tmp_path).run([quick("not_reached")])[0].reused


def test_changed_spiceinit_reruns(kit, tmp_path):
    spiceinit = tmp_path / "kit.spiceinit"
    spiceinit.write_text(kit.spiceinit.read_text())
    fake = SimpleNamespace(root=kit.root, spiceinit=spiceinit)
    runner_at(fake, tmp_path / "runs").run([quick()])
    assert runner_at(fake, tmp_path / "runs").run([quick()])[0].reused

    spiceinit.write_text(kit.spiceinit.read_text() + "option gmin=1e-13\n")
    assert not runner_at(fake, tmp_path / "runs").run([quick()])[0].reused


def test_changed_included_file_reruns(kit, tmp_path):
    part = tmp_path / "part.sp"
    part.write_text("r1 a b 1k\n")
    deck = QUICK.replace("r1 a b 1k", f".include {part}")
    first, = runner_at(kit, tmp_path / "runs").run([quick(deck=deck)])
    assert runner_at(kit, tmp_path / "runs").run([quick(deck=deck)])[0].reused

    part.write_text("r1 a b 2k\n")
    second, = runner_at(kit, tmp_path / "runs").run([quick(deck=deck)])
    assert not second.reused and second.values["crossing"] > 1.5 * first.values["crossing"]


def test_missing_included_file_fails(kit, tmp_path):
    deck = QUICK.replace("r1 a b 1k", f".include {tmp_path}/nofile.sp")
    with pytest.raises(SimulationError, match="nofile.sp, which is found neither"):
        runner_at(kit, tmp_path).run([quick(deck=deck)])


def test_garbled_result_file_reruns(kit, tmp_path):
    runner_at(kit, tmp_path).run([quick()])
    (tmp_path / "quick/result.json").write_text('{"key": ')
    result, = runner_at(kit, tmp_path).run([quick()])
    assert not result.reused and json.loads((tmp_path / "quick/result.json").read_text())["values"]


def test_reused_result_is_checked_like_a_fresh_one(kit, tmp_path):
    runner_at(kit, tmp_path).run([quick()])
    with pytest.raises(SimulationError, match="other failed or is missing"):
        runner_at(kit, tmp_path).run([quick(measures=("crossing", "other"))])
