from bisect import bisect_right
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from ..errors import RefinementError, TableError

# Interpolation may take a third of the end-to-end bound of 5 % or 2 ps.
BOUND_FRACTION = 0.015
BOUND_ABSOLUTE = 0.6e-12        # seconds
MAX_ROUNDS = 8                  # refinement rounds after the start grid
MAX_INDEX = 24                  # points per axis
CROSSOVER_ROUNDS = 2            # splits of cells where the slowest side state changes


class Point(NamedTuple):
    slew: float         # index_1, input_net_transition
    load: float         # index_2, total_output_net_capacitance


class CheckPoint(NamedTuple):
    point: Point
    kind: str           # edge_1, edge_2 or centre
    place: tuple        # (i, j) of the interval or grid line


class Crossover(NamedTuple):
    """A default table taken from the slowest side state at each point, which jumps where
    the slowest state changes, and the delay of each side state that decides it."""
    quantity: object
    delays: tuple


class Worst(NamedTuple):
    error: float        # seconds
    fraction: float
    point: Point
    quantity: object


def _bracket(index, value, axis):
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{axis} {value:.6g} lies outside the table ({index[0]:.6g} to {index[-1]:.6g})")
    position = min(bisect_right(index, value) - 1, len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def bilinear(index_1, index_2, values, x, y):
    """Bilinear lookup. A point beyond either axis is an error, never an extrapolation."""
    try:
        values = np.asarray(values, dtype=float)
    except ValueError:
        raise TableError("table rows differ in length") from None
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table is {values.shape}, index is {len(index_1)} by {len(index_2)}")
    i, u = _bracket(index_1, x, "index_1 value")
    j, v = _bracket(index_2, y, "index_2 value")
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def within_bound(interpolated, simulated):
    error = abs(interpolated - simulated)
    return error <= BOUND_ABSOLUTE or error <= BOUND_FRACTION * abs(simulated)


@dataclass
class Grid:
    index_1: list
    index_2: list
    values: dict        # Point -> vector of quantities
    rounds: int
    added_1: list       # points added to each axis
    added_2: list
    checked: int        # check points simulated off the grid
    crossover_rounds: int = 0   # rounds that split cells at a side-state crossover

    def table(self, quantity):
        return np.array([[self.values[(x, y)][quantity] for y in self.index_2] for x in self.index_1])


def _midpoint(low, high):
    # rounded as the Liberty writer prints it, so that the written index is the simulated one
    return float(f"{0.5 * (low + high):.6g}")


def check_points(index_1, index_2):
    """Edge midpoints and cell centres. An edge_1 point lies in interval i of axis 1 on grid
    line j of axis 2, an edge_2 point the other way round, and a centre in interval i of
    axis 1 and j of axis 2."""
    points = []
    for i in range(len(index_1) - 1):
        xm = _midpoint(index_1[i], index_1[i + 1])
        for j, y in enumerate(index_2):
            points.append(CheckPoint(Point(xm, y), "edge_1", (i, j)))
    for j in range(len(index_2) - 1):
        ym = _midpoint(index_2[j], index_2[j + 1])
        for i, x in enumerate(index_1):
            points.append(CheckPoint(Point(x, ym), "edge_2", (i, j)))
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            centre = Point(_midpoint(index_1[i], index_1[i + 1]), _midpoint(index_2[j], index_2[j + 1]))
            points.append(CheckPoint(centre, "centre", (i, j)))
    return points


def slowest_state(vector, delays):
    """Position in delays of the largest delay, the first of equals, as the default takes it."""
    return max(range(len(delays)), key=lambda number: (vector[delays[number]], -number))


def crossover_splits(index_1, index_2, values, crossovers, failing):
    """Intervals to split where a crossover table misses the bound in a cell in which the
    slowest side state changes, at its corners or at one of its check points. failing holds
    (quantity, kind, place) of every check point that misses. Each cell is split across the
    axis along which the state changes, and across both where only its centre differs."""
    probes = {(kind, place): point for point, kind, place in check_points(index_1, index_2)}
    new_1, new_2 = set(), set()
    for crossover in crossovers:
        def state(point):
            return slowest_state(values[point], crossover.delays)

        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                places = {("centre", (i, j)), ("edge_1", (i, j)), ("edge_1", (i, j + 1)),
                          ("edge_2", (i, j)), ("edge_2", (i + 1, j))}
                if not any((crossover.quantity, kind, place) in failing for kind, place in places):
                    continue
                low_low, high_low = state((index_1[i], index_2[j])), state((index_1[i + 1], index_2[j]))
                low_high, high_high = state((index_1[i], index_2[j + 1])), state((index_1[i + 1], index_2[j + 1]))
                along_1 = {low_low, high_low} != {state(probes[("edge_1", (i, j))])} or \
                    {low_high, high_high} != {state(probes[("edge_1", (i, j + 1))])}
                along_2 = {low_low, low_high} != {state(probes[("edge_2", (i, j))])} or \
                    {high_low, high_high} != {state(probes[("edge_2", (i + 1, j))])}
                inside = {low_low, high_low, low_high, high_high} != {state(probes[("centre", (i, j))])}
                if along_1 or (inside and not along_2):
                    new_1.add(i)
                if along_2 or (inside and not along_1):
                    new_2.add(j)
    return new_1, new_2


def refine(simulate, index_1, index_2, quantities, *, max_rounds=MAX_ROUNDS, max_index=MAX_INDEX,
           on_round=None, crossovers=(), crossover_rounds=CROSSOVER_ROUNDS):
    """Add points until bilinear interpolation meets the bound at every edge midpoint and
    cell centre. simulate(points) returns {point: vector}, and quantities lists the vector
    entries that the bound applies to. on_round(number) is called as each round starts.

    A crossover table cannot meet the bound next to the line where its slowest side state
    changes, because it jumps there. Once every quantity meets the bound, up to
    crossover_rounds more rounds split the cells where a crossover table still misses it,
    which narrows the band, as long as the index stays within max_index."""
    index_1, index_2 = sorted(index_1), sorted(index_2)
    start_1, start_2 = list(index_1), list(index_2)
    values = {}
    checked = set()

    def fill(points):
        missing = [point for point in points if point not in values]
        if missing:
            values.update(simulate(missing))

    split_rounds = 0
    for round_number in range(max_rounds + crossover_rounds + 1):
        if on_round:
            on_round(round_number)
        grid = [Point(x, y) for x in index_1 for y in index_2]
        probes = check_points(index_1, index_2)
        fill(grid + [probe.point for probe in probes])
        checked.update(probe.point for probe in probes)

        tables = {quantity: np.array([[values[(x, y)][quantity] for y in index_2] for x in index_1])
                  for quantity in quantities}
        jumping = {crossover.quantity: np.array([[values[(x, y)][crossover.quantity] for y in index_2]
                                                 for x in index_1]) for crossover in crossovers}
        ratios = {}
        worst = None
        failing = set()
        for point, kind, place in probes:
            ratio = 0.0
            for quantity in quantities:
                interpolated = bilinear(index_1, index_2, tables[quantity], *point)
                simulated = values[point][quantity]
                error = abs(interpolated - simulated)
                ratio = max(ratio, error / max(BOUND_ABSOLUTE, BOUND_FRACTION * abs(simulated)))
                if within_bound(interpolated, simulated):
                    continue
                fraction = error / abs(simulated) if simulated else float("inf")
                if worst is None or fraction > worst.fraction:
                    worst = Worst(error, fraction, point, quantity)
            ratios[(kind, place)] = ratio
            for crossover in crossovers:
                interpolated = bilinear(index_1, index_2, jumping[crossover.quantity], *point)
                if not within_bound(interpolated, values[point][crossover.quantity]):
                    failing.add((crossover.quantity, kind, place))

        # A failing edge midpoint splits its own interval. A failing cell centre whose
        # intervals are not split already splits the axis whose edges of that cell err more,
        # because splitting both would add whole rows where the other axis is straight.
        new_1 = {i for (kind, (i, j)), ratio in ratios.items() if kind == "edge_1" and ratio > 1}
        new_2 = {j for (kind, (i, j)), ratio in ratios.items() if kind == "edge_2" and ratio > 1}
        for (kind, (i, j)), ratio in ratios.items():
            if kind != "centre" or ratio <= 1 or i in new_1 or j in new_2:
                continue
            along_1 = max(ratios[("edge_1", (i, j))], ratios[("edge_1", (i, j + 1))])
            along_2 = max(ratios[("edge_2", (i, j))], ratios[("edge_2", (i + 1, j))])
            if along_1 >= along_2:
                new_1.add(i)
            else:
                new_2.add(j)
        new_1 = {_midpoint(index_1[i], index_1[i + 1]) for i in new_1}
        new_2 = {_midpoint(index_2[j], index_2[j + 1]) for j in new_2}

        if worst is None:
            new_1, new_2 = set(), set()
            if split_rounds < crossover_rounds and failing:
                new_1, new_2 = crossover_splits(index_1, index_2, values, crossovers, failing)
                if len(index_1) + len(new_1) > max_index:
                    new_1 = set()
                if len(index_2) + len(new_2) > max_index:
                    new_2 = set()
            if not new_1 and not new_2:
                return Grid(index_1, index_2, {p: values[p] for p in grid}, round_number,
                            sorted(set(index_1) - set(start_1)), sorted(set(index_2) - set(start_2)),
                            len(checked - set(grid)), split_rounds)
            split_rounds += 1
            index_1 = sorted(set(index_1) | {_midpoint(index_1[i], index_1[i + 1]) for i in new_1})
            index_2 = sorted(set(index_2) | {_midpoint(index_2[j], index_2[j + 1]) for j in new_2})
            continue
        summary = (f"worst {worst.error * 1e12:.3f} ps ({worst.fraction * 100:.2f} %) at index point "
                   f"({worst.point.slew:.6g}, {worst.point.load:.6g}), quantity {worst.quantity}")
        if round_number - split_rounds == max_rounds:
            raise RefinementError(f"interpolation bound not met after {max_rounds} rounds: {summary}", worst)
        index_1 = sorted(set(index_1) | new_1)
        index_2 = sorted(set(index_2) | new_2)
        if len(index_1) > max_index or len(index_2) > max_index:
            raise RefinementError(f"index would exceed {max_index} points: {summary}", worst)
