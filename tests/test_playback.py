import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import playback
from ufxtalk.characterise.cell import CellSpec
from ufxtalk.characterise.fields import PULL_OHMS
from ufxtalk.characterise.runner import Runner
from ufxtalk.errors import CharacterisationError
from ufxtalk.function import expr
from ufxtalk.function.arcs import Arc, ArcState

PS = 1e-12
SHARE, SECONDS = 0.05, 2 * PS
LIMITS = "signoff/ufxtalk.limits.toml"


# BOUND

@pytest.mark.parametrize("table, ngspice, passes", [
    (20.0 * PS, 21.9 * PS, True),           # 1.9 ps, inside the 2 ps floor
    (20.0 * PS, 22.1 * PS, False),
    (1000.0 * PS, 1049 * PS, True),         # 4.7 %, inside 5 % of 1049 ps
    (1000.0 * PS, 1053 * PS, False),
    (-300.0 * PS, -314 * PS, True),         # negative delays take the share of their size
    (-300.0 * PS, -317 * PS, False),
])
def test_error_ratio_at_each_limit(table, ngspice, passes):
    assert (playback.error_ratio(table, ngspice, SHARE, SECONDS) <= 1.0) == passes


def test_limits_come_from_the_specification():
    assert playback.read_limits(LIMITS) == pytest.approx((0.05, 2e-12))


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="is missing"):
        playback.read_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(CharacterisationError, match="arc_error_ps"):
        playback.read_limits(garbled)


def comparison(ratio):
    return playback.Comparison("c", "A", "", "cell_rise", (1.0, 1.0), "grid", 0.0, 0.0, ratio)


def test_worst_in_either_order():
    assert playback.worst([comparison(0.2), comparison(0.7)]).ratio == 0.7
    assert playback.worst([comparison(0.7), comparison(0.2)]).ratio == 0.7
    with pytest.raises(CharacterisationError):
        playback.worst([])


def test_points_sit_in_the_middle_of_the_table():
    points = playback.playback_points([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])
    assert points == {"grid": (2.0, 20.0), "between": (3.0, 30.0)}
    with pytest.raises(CharacterisationError):
        playback.playback_points([1.0], [10.0, 20.0])


# HAND CIRCUIT
# swtri of tests/cases/hand_cells.spice turns off at the 50 % crossing of TE_B, so a disable
# table of it has closed-form entries (see tests/test_three_state.py).

DISABLE = Arc("TE_B", "Z", "three_state_disable", expr.POSITIVE_UNATE,
              (ArcState((("A", False),), "rise", "rise"), ArcState((("A", True),), "rise", "fall")))
SLEWS = (0.06, 0.12, 0.24)
LOADS = (0.025, 0.05, 0.1)


def closed_form(load_pf):
    tau = PULL_OHMS * load_pf * 1e-12
    high = 1.2 * PULL_OHMS / (PULL_OHMS + 1e3)
    delay = tau * math.log(high / (high - 0.12))
    return {"cell_rise": delay, "cell_fall": delay, "rise_transition": tau * math.log(4),
            "fall_transition": tau * math.log(4)}


def table_text(name, values):
    rows = ", ".join('"' + ", ".join(f"{value * 1e9:.6f}" for value in row) + '"' for row in values)
    return (f'{name} (t) {{ index_1 ("{", ".join(map(str, SLEWS))}"); '
            f'index_2 ("{", ".join(map(str, LOADS))}"); values ({rows}); }}')


def library(scale=None):
    tables = []
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        values = np.array([[closed_form(load)[name] for load in LOADS] for _ in SLEWS])
        if scale and scale[0] == name:
            values[1, 1] *= scale[1]
        tables.append(table_text(name, values))
    return parse_liberty(
        "library (hand) { cell (swtri) { pin (Z) { direction : output; timing () { related_pin : \"TE_B\"; "
        "timing_type : three_state_disable; " + " ".join(tables) + " } } } }")


@pytest.fixture
def swtri(hand_fields, header, monkeypatch):
    fake, _ = hand_fields("swtri")
    spec = CellSpec("swtri", "Z", expr.parse("A"), expr.parse("TE_B"), ("Z", "A", "TE_B", "VDD", "VSS"),
                    SLEWS, LOADS, (DISABLE,))
    monkeypatch.setattr(playback, "cell_spec", lambda kit, corner, cell: spec)
    return fake


def run(fake, header, tmp_path, lib):
    return playback.playback_disable(Runner(fake, tmp_path, jobs=1), fake, kitfacts.corner("tt"), header, lib,
                                     SHARE, SECONDS)


def test_closed_form_tables_play_back(swtri, header, tmp_path):
    comparisons = run(swtri, header, tmp_path, library())
    assert len(comparisons) == 8
    assert {item.kind for item in comparisons} == {"grid", "between"}
    # ngspice's switch element acts up to 0.8 ps late, against a 2 ps floor of the bound.
    assert playback.worst(comparisons).ratio < 0.5


def test_a_wrong_grid_entry_is_caught(swtri, header, tmp_path):
    comparisons = run(swtri, header, tmp_path, library(("cell_fall", 1.2)))
    worst = playback.worst(comparisons)
    assert worst.ratio > 1.0 and worst.table == "cell_fall" and worst.kind == "grid"



def test_signoff_header_and_netlist_take_the_place_of_ours(swtri, header, tmp_path):
    deck_header = tmp_path / "header.spice"
    deck_header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((Path(__file__).parent / "cases" / "hand_cells.spice").read_text())
    comparisons = playback.playback_disable(Runner(swtri, tmp_path / "runs", jobs=1), swtri, kitfacts.corner("tt"),
                                            header, library(), SHARE, SECONDS, deck_header, netlist)
    assert playback.worst(comparisons).ratio < 0.5
    decks = [path.read_text() for path in (tmp_path / "runs").rglob("deck.sp")]
    assert decks and all(f".include {deck_header}\n.include {netlist}\n" in deck for deck in decks)
