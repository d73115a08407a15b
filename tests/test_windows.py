import numpy as np
import pytest

from ufxtalk.characterise import nldm, windows
from ufxtalk.characterise.runner import Runner
from ufxtalk.errors import SimulationError


def test_window_covers_ramp_and_settling():
    window = windows.edge_window(200e-12, 50e-15)
    assert window["t_end"] - window["t_start"] == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert window["tstop"] - window["t_end"] == pytest.approx(0.5e-9 + 8 * 5e3 * 50e-15, rel=1e-9, abs=0)
    assert windows.edge_window(200e-12, 50e-15, 4.0)["tstop"] - window["t_end"] == pytest.approx(
        4 * (0.5e-9 + 8 * 5e3 * 50e-15))


def test_short_window_is_rerun_and_then_fails(hand_fields, tmp_path, monkeypatch):
    fake, fields = hand_fields("rcnet")
    states = nldm.sides_of(fields.spec.arcs[0])

    # The RC output reaches 80 % 77 ps after the ramp ends. Windows grow 4 times per retry.
    monkeypatch.setattr(windows, "SETTLE_OHMS", 0.0)
    monkeypatch.setattr(windows, "SETTLE_FLOOR", 10e-12)
    runner = Runner(fake, tmp_path / "last", jobs=1)
    measured = nldm.arc_simulator(runner, fields, "A", "combinational", states)([(0.12, 0.05)])
    assert runner.stats.count() == 3
    assert np.isfinite(measured[(0.12, 0.05)][(0, "cell_rise")])

    monkeypatch.setattr(windows, "SETTLE_FLOOR", 4e-12)
    runner = Runner(fake, tmp_path / "past", jobs=1)
    with pytest.raises(SimulationError, match="failed after 2 longer windows"):
        nldm.arc_simulator(runner, fields, "A", "combinational", states)([(0.12, 0.05)])
    assert runner.stats.count() == 3
