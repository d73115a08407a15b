import math

import numpy as np
import pytest

from ufxtalk.characterise.table import (
    BOUND_ABSOLUTE,
    bilinear,
    Crossover,
    check_points,
    refine,
    within_bound,
)
from ufxtalk.errors import RefinementError, TableError

PS = 1e-12
NS = 1e-9

# pytest.approx allows 1e-12 absolute by default, a whole picosecond, so every
# comparison below sets abs=0.

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0, 100.0]
VALUES = np.array([[1.0, 2.0, 5.0, 11.0],
                   [3.0, 7.0, 6.0, 13.0],
                   [4.0, 9.0, 8.0, 17.0]]) * PS


class Simulator:
    def __init__(self, function):
        self.function = function
        self.calls = 0
        self.points = []

    def __call__(self, points):
        self.calls += 1
        self.points.extend(points)
        return {point: {"delay": self.function(*point)} for point in points}


def run_refine(function, index_1=(0.0, 1.0), index_2=(0.0, 1.0), **limits):
    simulate = Simulator(function)
    grid = refine(simulate, list(index_1), list(index_2), ["delay"], **limits)
    return grid, simulate


def failing_checks(function, index_1, index_2, values=None):
    if values is None:
        values = [[function(x, y) for y in index_2] for x in index_1]
    failing = []
    for point, kind, place in check_points(index_1, index_2):
        if not within_bound(bilinear(index_1, index_2, values, *point), function(*point)):
            failing.append((kind, place))
    return failing


def parabola(peak, error, axis=1):
    # Bilinear interpolation over [0, 1] misses the peak at 0.5 by exactly `error`.
    def function(x, y):
        u = x if axis == 1 else y
        return peak - error * (2 * u - 1) ** 2
    return function


# BILINEAR LOOKUP

@pytest.mark.parametrize("x, y, expected", [
    (1.25, 15.0, 2.375 * PS),       # first cell: 1.5 at y=10, 3.25 at y=20
    (3.0, 75.0, 11.0 * PS),         # last cell: 7.0 at y=50, 15.0 at y=100
    (1.5, 20.0, 4.5 * PS),          # on grid line y=20
    (4.0, 35.0, 8.5 * PS),          # on the last index of axis 1
])
def test_bilinear_matches_closed_form(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12, abs=0)


def test_bilinear_returns_grid_values_exactly():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[i, j]


def test_bilinear_reproduces_bilinear_function():
    def function(x, y):
        return (3.0 + 2.0 * x - 0.5 * y + 0.25 * x * y) * PS

    values = [[function(x, y) for y in INDEX_2] for x in INDEX_1]
    for x in (1.0, 1.3, 2.0, 2.7, 3.99, 4.0):
        for y in (10.0, 12.0, 33.3, 50.0, 87.5, 100.0):
            assert bilinear(INDEX_1, INDEX_2, values, x, y) == pytest.approx(function(x, y), rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [
    (4.0 * (1 + 1e-9), 50.0),
    (1.0 * (1 - 1e-9), 50.0),
    (2.0, 100.0 * (1 + 1e-9)),
    (2.0, 10.0 * (1 - 1e-9)),
])
def test_bilinear_refuses_points_beyond_the_table(x, y):
    with pytest.raises(TableError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_bilinear_accepts_the_last_index():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 100.0) == VALUES[-1, -1]


@pytest.mark.parametrize("values", [VALUES.T, VALUES[:2], VALUES[:, :3], VALUES.ravel()])
def test_bilinear_refuses_table_not_matching_index(values):
    with pytest.raises(TableError):
        bilinear(INDEX_1, INDEX_2, values, 2.0, 20.0)


def test_bilinear_refuses_ragged_table():
    with pytest.raises(TableError):
        bilinear(INDEX_1, INDEX_2, [row for row in VALUES[:2]] + [VALUES[2, :3]], 2.0, 20.0)


# BOUND

@pytest.mark.parametrize("simulated, error, passes", [
    (10 * PS, 0.59 * PS, True),
    (10 * PS, 0.61 * PS, False),
    (1 * NS, 14.9 * PS, True),
    (1 * NS, 15.1 * PS, False),
])
def test_within_bound_at_each_limit(simulated, error, passes):
    assert within_bound(simulated + error, simulated) is passes
    assert within_bound(simulated - error, simulated) is passes


# REFINEMENT

def test_refine_keeps_a_grid_that_already_meets_the_bound():
    grid, simulate = run_refine(lambda x, y: (5.0 + 3.0 * x + 2.0 * y + x * y) * PS)

    assert (grid.rounds, grid.added_1, grid.added_2) == (0, [], [])
    assert grid.checked == 5
    assert simulate.calls == 1


def test_refine_adds_point_for_failing_cell_centre():
    index = [0.0, 1.0, 2.0]

    def function(x, y):
        bump = 0.0
        if 1.0 <= x <= 2.0 and 1.0 <= y <= 2.0:
            bump = math.sin(math.pi * (x - 1.0)) * math.sin(math.pi * (y - 1.0))
        return 100 * PS + 5 * PS * bump

    assert failing_checks(function, index, index) == [("centre", (1, 1))]

    grid, simulate = run_refine(function, index, index)

    added = grid.added_1 + grid.added_2
    assert added and all(1.0 < point < 2.0 for point in added)
    assert failing_checks(function, grid.index_1, grid.index_2, grid.table("delay")) == []
    assert len(simulate.points) == len(set(simulate.points))
    assert simulate.calls == grid.rounds + 1


@pytest.mark.parametrize("axis", [1, 2])
def test_refine_splits_only_the_curved_axis(axis):
    grid, _ = run_refine(parabola(20 * PS, 2 * PS, axis))

    added, other = (grid.added_1, grid.added_2) if axis == 1 else (grid.added_2, grid.added_1)
    assert added == [0.5]
    assert other == []
    assert [grid.index_1, grid.index_2][2 - axis] == [0.0, 1.0]


@pytest.mark.parametrize("peak, error, rounds", [
    (10 * PS, 0.59 * PS, 0),
    (10 * PS, 0.61 * PS, 1),
    (1 * NS, 14.9 * PS, 0),
    (1 * NS, 15.1 * PS, 1),
])
def test_refine_just_inside_and_past_the_bound(peak, error, rounds):
    grid, _ = run_refine(parabola(peak, error))

    assert grid.rounds == rounds
    assert grid.added_1 == [0.5] * rounds


# COUNT LIMITS

# The midpoint error of a parabola falls fourfold per halving, so this one fails
# at 1.2 times the absolute bound after two rounds and passes after three.
THREE_ROUNDS = parabola(20 * PS, 2 * 16 * BOUND_ABSOLUTE)


def test_refine_converges_in_exactly_the_rounds_allowed():
    grid, simulate = run_refine(THREE_ROUNDS, max_rounds=3)

    assert grid.rounds == 3
    assert grid.index_1 == [k / 8 for k in range(9)]
    assert simulate.calls == 4


def test_refine_raises_one_round_short():
    with pytest.raises(RefinementError) as caught:
        run_refine(THREE_ROUNDS, max_rounds=2)

    assert caught.value.worst.error == pytest.approx(2 * BOUND_ABSOLUTE, rel=1e-9, abs=0)


def test_refine_allows_index_equal_to_the_limit():
    grid, _ = run_refine(THREE_ROUNDS, max_index=9)

    assert len(grid.index_1) == 9


def test_refine_raises_when_index_would_exceed_the_limit():
    with pytest.raises(RefinementError):
        run_refine(THREE_ROUNDS, max_index=8)


# SIDE-STATE CROSSOVER

def two_states(line, axis, slow_a=80 * PS, slow_b=70 * PS):
    """Two side states whose delays cross where the chosen axis reaches `line`, state a
    slower above it. The default transition is the slower state's, so it jumps there."""
    def vector(x, y):
        u = x if axis == 1 else y
        delay_a, delay_b = 300 * PS + 10 * PS * (u - line), 300 * PS - 10 * PS * (u - line)
        a_slowest = (delay_a, 0) >= (delay_b, -1)
        return {"a": delay_a, "b": delay_b, "default": max(delay_a, delay_b),
                "jump": slow_a if a_slowest else slow_b}
    return vector


def refine_states(vector, index_1=(0.0, 1.0), index_2=(0.0, 1.0), **limits):
    calls = []

    def simulate(points):
        calls.append(points)
        return {point: vector(*point) for point in points}

    crossover = Crossover("jump", ("a", "b"))
    return refine(simulate, list(index_1), list(index_2), ["default"], crossovers=[crossover], **limits)


@pytest.mark.parametrize("axis", [1, 2])
def test_crossover_cell_is_split_across_the_axis_where_the_slowest_state_changes(axis):
    grid = refine_states(two_states(0.3, axis))
    split, other = (grid.index_1, grid.index_2) if axis == 1 else (grid.index_2, grid.index_1)
    assert grid.crossover_rounds == 2
    assert split == [0.0, 0.25, 0.5, 1.0]          # the second split takes [0.25, 0.5] only
    assert other == [0.0, 1.0]


def test_crossover_split_narrows_the_cell_that_holds_the_line():
    wide = refine_states(two_states(0.3, 1), crossover_rounds=0)
    narrow = refine_states(two_states(0.3, 1))
    def holding(index):
        return next(high - low for low, high in zip(index, index[1:]) if low <= 0.3 <= high)
    assert holding(wide.index_1) == 1.0
    assert holding(narrow.index_1) == 0.25


@pytest.mark.parametrize("slow_a, slow_b", [(80 * PS, 70 * PS), (70 * PS, 80 * PS)])
def test_crossover_splits_whichever_state_has_the_slower_transition(slow_a, slow_b):
    grid = refine_states(two_states(0.3, 1, slow_a, slow_b))
    assert grid.index_1 == [0.0, 0.25, 0.5, 1.0]


def test_no_split_where_the_transitions_of_both_states_agree_within_the_bound():
    # 0.5 ps apart is inside the 0.6 ps floor of the bound
    grid = refine_states(two_states(0.3, 1, 70.5 * PS, 70 * PS))
    assert (grid.crossover_rounds, grid.index_1) == (0, [0.0, 1.0])


def test_no_split_where_one_state_is_slowest_at_every_corner():
    grid = refine_states(two_states(1.5, 1))
    assert (grid.crossover_rounds, grid.index_1, grid.index_2) == (0, [0.0, 1.0], [0.0, 1.0])


def test_crossover_split_stops_at_the_index_limit_without_an_error():
    grid = refine_states(two_states(0.3, 1), max_index=3)
    assert grid.index_1 == [0.0, 0.5, 1.0]
    assert grid.crossover_rounds == 1


def test_crossover_rounds_do_not_use_up_the_bound_rounds():
    # one bound round after the start grid, then two crossover splits
    grid = refine_states(lambda x, y: {**two_states(0.3, 1)(x, y),
                                       "default": 300 * PS + 8 * PS * (1 - (2 * y - 1) ** 2)},
                         max_rounds=1)
    assert grid.crossover_rounds == 2
    assert grid.index_2 == [0.0, 0.5, 1.0]


def island(inside):
    """State a is slowest everywhere except where inside(x, y) holds, where state b is
    0.6 ps slower and its transition 6 ps slower."""
    def vector(x, y):
        b_slowest = inside(x, y)
        delay_b = 300.6 * PS if b_slowest else 299.4 * PS
        return {"a": 300 * PS, "b": delay_b, "default": max(300 * PS, delay_b),
                "jump": 76 * PS if b_slowest else 70 * PS}
    return vector


def test_a_state_slowest_only_between_the_corners_splits_the_axis_it_crosses():
    grid = refine_states(island(lambda x, y: abs(x - 0.5) < 0.1))
    assert grid.crossover_rounds == 2
    assert (grid.index_1, grid.index_2) == ([0.0, 0.25, 0.5, 0.75, 1.0], [0.0, 1.0])


def test_a_state_slowest_only_at_the_cell_centre_splits_both_axes():
    grid = refine_states(island(lambda x, y: abs(x - 0.5) < 0.1 and abs(y - 0.5) < 0.1))
    assert grid.crossover_rounds == 2
    assert grid.index_1 == grid.index_2 == [0.0, 0.25, 0.5, 0.75, 1.0]
