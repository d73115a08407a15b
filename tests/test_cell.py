import io

import pytest

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import cell as cellloop
from ufxtalk.characterise.progress import Progress
from ufxtalk.characterise.runner import Runner


def test_second_run_reuses_every_deck_and_reports_each_arc(hand_fields, header, tmp_path, monkeypatch):
    fake, fields = hand_fields("swbuf")
    monkeypatch.setattr(cellloop, "cell_spec", lambda kit, corner, cell: fields.spec)
    monkeypatch.setattr(kitfacts, "cell_area", lambda kit, cell, library="stdcell": 1.5)
    corner = kitfacts.corner("tt")

    runs = []
    for _ in range(2):
        stream = io.StringIO()
        runner = Runner(fake, tmp_path, jobs=1, progress=Progress(stream))
        runs.append((cellloop.characterise_cell(runner, fake, corner, header, "swbuf"), stream.getvalue()))

    (first, first_lines), (second, second_lines) = runs
    assert first_lines.endswith("swbuf A->Y combinational: 1 by 1 grid after 0 rounds, 1 decks run, 0 reused\n")
    assert second_lines.endswith("swbuf A->Y combinational: 1 by 1 grid after 0 rounds, 0 decks run, 1 reused\n")
    assert second.arcs[0].grid.values == first.arcs[0].grid.values
    assert second.capacitance == first.capacitance
    assert first.capacitance["A"].rise == pytest.approx(0.005, rel=0.01)
