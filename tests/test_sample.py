import numpy as np
import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import sample
from ufxtalk.characterise.cell import CellResult
from ufxtalk.characterise.nldm import DEFAULT, ArcTables, Quantity, Side
from ufxtalk.characterise.pincap import PinCapacitance
from ufxtalk.characterise.runner import Runner
from ufxtalk.characterise.table import Grid, Point
from ufxtalk.errors import CharacterisationError
from ufxtalk.function import expr
from ufxtalk.liberty import writer

ARC = """
[[arc]]
corner = "tt"
cell = "sg13g2_buf_8"
related_pin = "A"
timing_type = "combinational"
points = [[0.0186, 0.001], [2.5074, 0.3]]
"""


def write(tmp_path, text):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


# SAMPLE FILE

def test_sample_file_reads(tmp_path):
    chosen = sample.read_sample(write(tmp_path, ARC + '[[pin]]\ncorner = "ss"\ncell = "sg13g2_buf_8"\npin = "A"\n'))
    assert chosen.arcs[0].points == ((0.0186, 0.001), (2.5074, 0.3))
    assert chosen.pins[0].pin == "A"
    assert chosen.corners() == ["ss", "tt"]


@pytest.mark.parametrize("text, message", [
    (ARC.replace('cell = "sg13g2_buf_8"', 'cell = "sg13g2_inv_1"'), "not in the characterised set"),
    (ARC.replace('related_pin = "A"\n', ""), "related_pin missing"),
    (ARC + 'extra = 1\n', "unknown key extra"),
    (ARC.replace("[[0.0186, 0.001],", "[[0.0186],"), "not a \\[slew, load\\] pair"),
    (ARC.replace("[2.5074, 0.3]", "[2.5074, -0.3]"), "not a \\[slew, load\\] pair"),
    (ARC.replace("points = [[0.0186, 0.001], [2.5074, 0.3]]", "points = []"), "points must be a list"),
    ('[[pin]]\ncorner = "tt"\ncell = "sg13g2_buf_8"\npin = "A"\n', "names no arc"),
    ("[[arc]\n", "not TOML"),
    ('[other]\n', "unknown table other"),
])
def test_garbled_sample_files_fail(tmp_path, text, message):
    with pytest.raises(CharacterisationError, match=message):
        sample.read_sample(write(tmp_path, text))


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="is missing"):
        sample.read_sample(tmp_path / "none.toml")


def test_points_must_lie_on_the_committed_grid():
    index = [0.0186, 0.0381, 0.0771]
    assert sample._position(index, 0.0381 * (1 + 0.5e-9), "slew", "here") == 1
    with pytest.raises(CharacterisationError, match="not a committed grid point"):
        sample._position(index, 0.0381 * (1 + 2e-9), "slew", "here")


# DEFAULT GROUP

def groups(default, when):
    """A default group and `when` groups of two side states, with cell_rise tables."""
    def table(value):
        return f'cell_rise (t) {{ index_1 ("1, 2"); index_2 ("1, 2"); values ("{value}, 1", "1, 1"); }}'
    text = f'timing () {{ related_pin : "S"; timing_type : combinational; {table(default)} }} '
    for name, value in when.items():
        text += (f'timing () {{ related_pin : "S"; timing_type : combinational; when : "{name}"; '
                 f'{table(value)} }} ')
    return parse_liberty(f"library (x) {{ cell (c) {{ pin (X) {{ {text} }} }} }}").get_group(
        "cell", "c").get_group("pin", "X").get_groups("timing")


SIDES = [Side((("A0", False), ("A1", True)), (("rise", "rise"), ("fall", "fall"))),
         Side((("A0", True), ("A1", False)), (("rise", "fall"), ("fall", "rise")))]
ONE_EDGE = [Side((("A", False),), (("fall", "fall"),)), Side((("A", True),), (("rise", "fall"),))]


def test_default_of_several_side_states_is_the_slowest_at_each_point():
    _, sources = sample.default_sources(groups(5, {"!A0&A1": 3, "A0&!A1": 5}), SIDES, "here")
    assert sources == {"cell_rise": DEFAULT}


@pytest.mark.parametrize("sides", [ONE_EDGE, ONE_EDGE[::-1]])
def test_default_of_one_side_state_is_that_side_state_in_either_order(sides):
    _, sources = sample.default_sources(groups(5, {}), sides, "here")
    assert sides[sources["cell_rise"]].when() == "A"


def test_unknown_when_and_two_default_groups_fail():
    with pytest.raises(CharacterisationError, match="no side state of the arc"):
        sample.default_sources(groups(7, {"A0&A1": 3}), SIDES, "here")
    doubled = groups(7, {}) + groups(7, {})
    with pytest.raises(CharacterisationError, match="2 timing groups without when"):
        sample.default_sources(doubled, SIDES, "here")


# HAND CIRCUIT

SLEWS = [0.06, 0.12, 0.24]
LOADS = [0.025, 0.05, 0.1]


def committed(spec, header):
    """A library of the hand circuit whose entries all differ and none is near a simulation."""
    side = Side((), (("rise", "rise"), ("fall", "fall")))
    values = {Point(slew, load): {Quantity(0, name): (1000 + 100 * i + 10 * j + number) * 1e-12
                                  for number, name in enumerate(writer.DELAY_TABLES)}
              for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}
    arc = ArcTables("A", "Y", "combinational", expr.POSITIVE_UNATE, [side], Grid(SLEWS, LOADS, values, 0, [], [], 0),
                    {"rise": 0, "fall": 0})
    cell = CellResult(spec, 1.0, [arc], {"A": PinCapacitance(0.004, 0.004)})
    return parse_liberty(writer.render_library(kitfacts.corner("tt"), header, [cell], "test"))


def test_resimulated_entry_lands_at_its_own_point(hand_fields, header, tmp_path, monkeypatch):
    fake, fields = hand_fields("swbuf")
    spec = fields.spec
    spec.slews, spec.loads = tuple(SLEWS), tuple(LOADS)
    monkeypatch.setattr(sample, "cell_spec", lambda kit, corner, cell: spec)
    library = committed(spec, header)
    item = sample.SampleArc("tt", "swbuf", "A", "combinational", ((0.12, 0.05),))

    replaced = sample.resimulate(Runner(fake, tmp_path, jobs=1), fake, kitfacts.corner("tt"),
                                 {"stdcell": header}, None, library, item)
    assert replaced == 4
    timing = library.get_group("cell", "swbuf").get_group("pin", "Y").get_groups("timing")[0]
    for number, name in enumerate(writer.DELAY_TABLES):
        values = np.array(timing.get_groups(name)[0].get_array("values"))
        expected = np.array([[(1000 + 100 * i + 10 * j + number) * 1e-3 for j in range(3)] for i in range(3)])
        assert np.allclose(np.delete(values.ravel(), 4), np.delete(expected.ravel(), 4), rtol=0, atol=1e-9)
        # the closed forms of tests/test_nldm.py, in ns: 69.3 and 138.6 ps up, half that down
        fresh = {"cell_rise": 0.0693, "rise_transition": 0.1386, "cell_fall": 0.0347, "fall_transition": 0.0693}
        assert values[1, 1] == pytest.approx(fresh[name], rel=0, abs=0.001)


def test_point_off_the_committed_grid_fails(hand_fields, header, tmp_path, monkeypatch):
    fake, fields = hand_fields("swbuf")
    spec = fields.spec
    spec.slews, spec.loads = tuple(SLEWS), tuple(LOADS)
    monkeypatch.setattr(sample, "cell_spec", lambda kit, corner, cell: spec)
    item = sample.SampleArc("tt", "swbuf", "A", "combinational", ((0.12, 0.06),))
    with pytest.raises(CharacterisationError, match="load 0.06 is not a committed grid point"):
        sample.resimulate(Runner(fake, tmp_path, jobs=1), fake, kitfacts.corner("tt"), {"stdcell": header},
                          None, committed(spec, header), item)


def test_ci_sample_covers_every_driver_at_every_corner():
    from ufxtalk.characterise.cell import DRIVERS

    chosen = sample.read_sample("tests/cases/ci_sample.toml")
    every = {(corner, name) for corner in ("tt", "ss", "ff") for name in DRIVERS}
    assert {(item.corner, item.cell) for item in chosen.arcs} == every
    assert {(item.corner, item.cell) for item in chosen.pins} == every
