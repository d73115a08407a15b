import numpy as np
import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import nldm
from ufxtalk.characterise.cell import cell_spec
from ufxtalk.characterise.fields import DeckFields
from ufxtalk.characterise.playback import error_ratio, read_limits
from ufxtalk.characterise.runner import Runner
from ufxtalk.characterise.sample import timing_groups_of, when_of
from ufxtalk.characterise.table import bilinear
from ufxtalk.errors import CharacterisationError
from ufxtalk.proof.crossover import (Line, Sample, Track, band_of, crossover_cells, lines_across, miss_width,
                                     position, slowest_states, trace)
from ufxtalk.proof.kit_tables import table_arrays

LIMITS = "signoff/ufxtalk.limits.toml"


# SLOWEST STATE AND CROSSOVER CELLS

@pytest.mark.parametrize("first, second, expected", [(2.0, 1.0, 0), (1.0, 2.0, 1), (1.0, 1.0, 0)])
def test_slowest_state_takes_the_larger_delay_and_the_first_of_equals(first, second, expected):
    slowest = slowest_states([[[first]], [[second]]])
    assert slowest[0, 0] == expected


def test_slowest_states_refuses_a_table_that_is_not_two_dimensional():
    with pytest.raises(CharacterisationError):
        slowest_states([[1.0, 2.0], [2.0, 1.0]])


def test_crossover_cells_name_the_axis_along_which_the_state_changes():
    slowest = np.array([[0, 0, 1],
                        [0, 0, 1],
                        [1, 1, 1]])
    assert crossover_cells(slowest) == [((0, 1), (2,)), ((1, 0), (1,)), ((1, 1), (1, 2))]


def test_one_state_everywhere_has_no_crossover_cell():
    assert crossover_cells(np.zeros((3, 4), dtype=int)) == []


def test_lines_across_a_cell_run_at_both_its_edges_and_its_centre():
    lines = lines_across([1.0, 2.0, 4.0], [10.0, 20.0], (1, 0), (1, 2), samples=3)
    assert [(line.axis, line.other) for line in lines] == [(1, 10.0), (1, 15.0), (1, 20.0),
                                                          (2, 2.0), (2, 3.0), (2, 4.0)]
    along_slew, along_load = lines[1], lines[4]
    assert along_slew.points == ((2.0, 15.0), (2.5, 15.0), (3.0, 15.0), (3.5, 15.0), (4.0, 15.0))
    assert along_load.points == ((3.0, 10.0), (3.0, 12.5), (3.0, 15.0), (3.0, 17.5), (3.0, 20.0))


def _line(axis=1):
    points = tuple((k / 10, 5.0) if axis == 1 else (5.0, k / 10) for k in range(11))
    return Line((0, 0), axis, 0.0, 1.0, 5.0, points)


def _track(line, crossing, half_width):
    def state(point):
        return int(position(line, point) >= crossing)

    def miss(point):
        return abs(position(line, point) - crossing) < half_width

    return Track(line, state, miss)


@pytest.mark.parametrize("axis", [1, 2])
def test_trace_brackets_the_crossing_and_the_band_edges_finer_than_the_even_points(axis):
    line = _line(axis)
    simulated = []
    found = trace([_track(line, 0.537, 0.08)], simulated.extend, crossing_steps=7, edge_steps=5)[0]
    assert set(simulated) == found
    along = sorted(position(line, point) for point in found)
    below = max(x for x in along if x < 0.537)
    above = min(x for x in along if x >= 0.537)
    assert above - below <= 0.1 / 2 ** 7 + 1e-6      # points are printed to six digits
    missing = [x for x in along if abs(x - 0.537) < 0.08]
    assert min(missing) - 0.457 <= 0.1 / 2 ** 5 + 1e-6
    assert 0.617 - max(missing) <= 0.1 / 2 ** 5 + 1e-6


def test_trace_halves_no_step_where_one_state_holds_and_nothing_misses():
    line = _line()
    found = trace([Track(line, lambda point: 0, lambda point: False)], lambda points: None)[0]
    assert found == set(line.points)


def test_trace_keeps_its_tracks_apart():
    line = _line()
    found = trace([_track(line, 0.25, 0.01), _track(line, 0.75, 0.01)], lambda points: None)
    assert all(abs(point[0] - 0.25) < 0.1 for point in found[0] - set(line.points))
    assert all(abs(point[0] - 0.75) < 0.1 for point in found[1] - set(line.points))


def _samples(line, ratios):
    return [Sample(point, 0.0, 0.0, "", ratio) for point, ratio in zip(line.points, ratios)]


def test_miss_width_spans_the_first_to_the_last_miss_plus_half_the_steps_beyond():
    line = Line((0, 0), 1, 0.0, 1.0, 0.5, ((0.0, 0.5), (0.25, 0.5), (0.5, 0.5), (0.625, 0.5), (1.0, 0.5)))
    assert miss_width(line, _samples(line, [0.0, 1.01, 0.2, 1.5, 0.0])) == pytest.approx(0.125 + 0.375 + 0.1875)
    assert miss_width(line, _samples(line, [0.0, 0.2, 1.01, 0.3, 0.0])) == pytest.approx(0.125 + 0.0625)
    assert miss_width(line, _samples(line, [1.01, 0.2, 0.3, 0.4, 0.0])) == pytest.approx(0.125)


def test_miss_width_takes_the_samples_in_any_order():
    line = Line((0, 0), 2, 0.0, 1.0, 0.5, ((0.5, 0.0), (0.5, 0.25), (0.5, 0.5), (0.5, 0.625), (0.5, 1.0)))
    samples = _samples(line, [0.0, 1.01, 0.2, 1.5, 0.0])
    assert miss_width(line, samples[::-1]) == miss_width(line, samples) == pytest.approx(0.6875)


def test_a_sample_at_the_bound_is_no_miss():
    line = _line()
    assert miss_width(line, _samples(line, [1.0] * 11)) == 0.0
    assert miss_width(line, _samples(line, [1.0] * 5 + [1.000001] + [1.0] * 5)) == pytest.approx(0.1)


@pytest.mark.parametrize("points", [[], [(0.5, 4.0)], [(1.5, 5.0)], [(0.5, 5.0), (0.5, 5.0)]],
                         ids=["none", "off-the-line", "beyond-the-interval", "twice"])
def test_miss_width_refuses_samples_that_are_not_one_line(points):
    with pytest.raises(CharacterisationError):
        miss_width(_line(), [Sample(point, 0.0, 0.0, "", 2.0) for point in points])


# LISTED CASES

# Points at which a default transition of sg13g2_mux2_1 jumps where the delays of its two side
# states cross (ns and pF): the A0 fall point of issue 24 at ff, and the A1 rise points of
# issue 31 at ff and tt, whose bands are narrower than a ninth of their interval.
CASES = [("ff", "sg13g2_mux2_1", "A0", "fall", (2.1429, 0.00963)),
         ("ff", "sg13g2_mux2_1", "A1", "rise", (1.75, 0.034)),
         ("tt", "sg13g2_mux2_1", "A1", "rise", (2.355, 0.0293))]


@pytest.mark.parametrize("corner, cell, related, edge, point", CASES,
                         ids=[f"{case[2]}-{case[3]}-{case[0]}" for case in CASES])
def test_mux2_1_default_transition_at_a_crossover(kit, tmp_path, listed_miss, corner, cell, related, edge,
                                                   point):
    library_path = f"libraries/ufxtalk_stdcell_{corner}.lib"
    library = parse_liberty(open(library_path).read())
    header = kitfacts.header_facts(library, library_path)
    spec = cell_spec(kit, corner, cell)
    arc = next(arc for arc in spec.arcs if arc.related == related)
    sides = nldm.sides_of(arc)
    fields = DeckFields(kit, kitfacts.corner(corner), header, spec)
    runner = Runner(kit, tmp_path, jobs=2)
    vector = nldm.arc_simulator(runner, fields, related, nldm.COMBINATIONAL, sides)([point])[point]

    table = f"{edge}_transition"
    groups = timing_groups_of(library, cell, arc.pin, related, nldm.COMBINATIONAL, library_path)
    default = next(group for group in groups if when_of(group) is None)
    index_1, index_2, values = table_arrays(default.get_groups(table)[0], header, library_path)
    written = bilinear(index_1, index_2, values, point[0] * header.time_scale, point[1] * header.capacitance_scale)
    simulated = vector[(nldm.DEFAULT, table)]
    share, seconds = read_limits(LIMITS)
    ratio = error_ratio(written, simulated, share, seconds)
    states = [(number, side) for number, side in enumerate(sides) if (number, f"cell_{edge}") in vector]
    assert len(states) == 2
    delays = ", ".join(f"{vector[(number, f'cell_{edge}')] * 1e12:.2f} and {vector[(number, table)] * 1e12:.2f} ps "
                       f"({side.when()})" for number, side in states)
    figure = (f"{cell} {related} default {table} at {corner}, {point[0]:g} ns and {point[1] * 1e3:g} fF: "
              f"ngspice {simulated * 1e12:.2f} ps, library {written * 1e12:.2f} ps "
              f"({100 * (written - simulated) / simulated:+.2f}%, {ratio:.2f} of the bound); delay and transition {delays}")
    print(figure)
    key = f"case:crossover:mux2_1:{related}:{table}:{corner}:{point[0]:g}ns:{point[1] * 1e3:g}fF"
    listed_miss(key, ratio > 1.0, figure)


def test_band_takes_the_widest_miss_on_each_axis_and_the_worst_sample():
    along_slew = Line((0, 0), 1, 0.0, 1.0, 5.0, tuple((k / 4, 5.0) for k in range(5)))
    along_load = Line((0, 0), 2, 0.0, 10.0, 0.5, tuple((0.5, k * 2.5) for k in range(5)))
    lines = [(along_slew, _samples(along_slew, [0.0, 1.5, 1.2, 0.5, 0.0])),
             (along_load, _samples(along_load, [0.0, 0.2, 3.0, 0.1, 0.0]))]
    band = band_of("tt", "cell", "A", "X", "fall_transition", 1, lines)
    assert (band.width_slew, band.width_load) == (0.5, 2.5)
    assert band.share == 0.5
    assert band.worst.ratio == 3.0
    swapped = band_of("tt", "cell", "A", "X", "fall_transition", 1, lines[::-1])
    assert (swapped.width_slew, swapped.width_load, swapped.worst.ratio) == (0.5, 2.5, 3.0)


def test_traced_band_of_a_linear_table_across_a_jump_has_its_hand_width():
    # truth 1.0 below the crossing at 0.6 and 1.2 above it, table 1 + 0.2 x, bound 5%. The
    # table misses from x = 0.25 (0.2 x = 0.05) to x = 0.7 ((0.2 - 0.2 x) / 1.2 = 0.05), worst
    # just below the crossing at 0.2 x / 0.05 = 2.4 times the bound.
    line = _line()

    def sample(point):
        x = position(line, point)
        truth = 1.0 if x < 0.6 else 1.2
        table = 1.0 + 0.2 * x
        return Sample(point, table, truth, str(int(x >= 0.6)), abs(table - truth) / (0.05 * truth))

    track = Track(line, lambda point: sample(point).state, lambda point: sample(point).ratio > 1.0)
    found = trace([track], lambda points: None)[0]
    band = band_of("tt", "cell", "A", "X", "rise_transition", 1, [(line, [sample(point) for point in found])])
    assert band.width_slew == pytest.approx(0.45, abs=0.1 / 2 ** 5)
    assert band.worst.ratio == pytest.approx(4 * 0.6, abs=4 * 0.1 / 2 ** 7 + 1e-5)
    assert band.worst.point[0] == pytest.approx(0.6, abs=0.1 / 2 ** 7 + 1e-6)


def test_band_of_no_line_fails():
    with pytest.raises(CharacterisationError):
        band_of("tt", "cell", "A", "X", "fall_transition", 0, [])
