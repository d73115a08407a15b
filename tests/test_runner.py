import pytest

from ufxtalk import kit as kitfacts
from ufxtalk.characterise.runner import Run, Runner, SimulationError, parse_measures

QUICK = """* quick deck
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran crossing when v(b)=0.5 rise=1
.end
"""

# A 1 fs step over 1 us of RC would take minutes, so only the watchdog ends it
STALLED = """* stalled deck
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 1f 1u 0 1f
.meas tran crossing when v(b)=0.5 rise=1
.end
"""


@pytest.fixture(scope="module")
def kit():
    return kitfacts.open_kit()


# MEASURE LINES

def test_measures_are_read_from_ngspice_output():
    text = "crossing            =  1.693147e-09 targ= 1.6e-09\nother = 2\n"
    assert parse_measures(text, ["crossing"], "deck")["crossing"] == pytest.approx(1.693147e-09)


def test_missing_measure_fails():
    text = "Error: measure  crossing  (TRIG) : out of interval\n"
    with pytest.raises(SimulationError, match="crossing failed or is missing"):
        parse_measures(text, ["crossing"], "deck")


def test_garbled_measure_fails():
    with pytest.raises(SimulationError, match="garbled"):
        parse_measures("crossing = 1.2.3e-9\n", ["crossing"], "deck")


# RUNS

def test_quick_deck_runs_within_its_watchdog(kit, tmp_path):
    runner = Runner(kit, tmp_path, jobs=1, watchdog={"test": 20.0})
    result, = runner.run([Run("test", "quick", QUICK, ("crossing",))])
    assert 1e-9 < result.values["crossing"] < 2e-9
    spiceinit = (tmp_path / "test/00000/.spiceinit").read_text()
    assert spiceinit.rstrip().endswith("set num_threads=1")


def test_watchdog_fails_stalled_deck(kit, tmp_path):
    runner = Runner(kit, tmp_path, jobs=1, watchdog={"test": 2.0})
    with pytest.raises(SimulationError, match="watchdog stopped ngspice after 2 s") as error:
        runner.run([Run("test", "stalled point", STALLED, ("crossing",))])
    assert "stalled point" in str(error.value)


def test_family_without_watchdog_fails(kit, tmp_path):
    runner = Runner(kit, tmp_path, jobs=1)
    with pytest.raises(SimulationError, match="no watchdog"):
        runner.run([Run("unknown", "point", QUICK, ("crossing",))])


def test_failed_measure_names_deck_and_point(kit, tmp_path):
    runner = Runner(kit, tmp_path, jobs=1, watchdog={"test": 20.0})
    deck = QUICK.replace("v(b)=0.5", "v(b)=1.5")
    with pytest.raises(SimulationError, match="deck test at load 1p.*crossing failed"):
        runner.run([Run("test", "load 1p", deck, ("crossing",))])


def test_aborted_run_fails(kit, tmp_path):
    runner = Runner(kit, tmp_path, jobs=1, watchdog={"test": 20.0})
    deck = QUICK.replace("r1 a b 1k", "x1 a b nosuchcell")
    with pytest.raises(SimulationError):
        runner.run([Run("test", "point", deck, ("crossing",))])


def test_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        Runner(kit, tmp_path)
