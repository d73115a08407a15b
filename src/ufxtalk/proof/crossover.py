from typing import NamedTuple

import numpy as np

from ..characterise.cell import cell_spec
from ..characterise.fields import DeckFields
from ..characterise.nldm import COMBINATIONAL, DEFAULT, arc_simulator, candidates, sides_of
from ..characterise.playback import error_ratio
from ..characterise.sample import library_arcs, timing_groups_of, when_of
from ..characterise.table import bilinear, slowest_state
from ..errors import CharacterisationError
from .kit_tables import table_arrays

SAMPLES = 9             # evenly spaced points across each crossed interval, at tenths of it
PLACES = (0.0, 0.5, 1.0)    # lines across each crossover cell, as shares of the other axis
CROSSING_STEPS = 7      # halvings of each step between neighbours of different slowest states
EDGE_STEPS = 5          # halvings of each step between a miss and a pass in one slowest state


class Line(NamedTuple):
    cell: tuple         # (i, j) of the grid cell
    axis: int           # 1 for slew, 2 for load
    low: float          # the crossed interval, library units
    high: float
    other: float        # the other axis, held along the line
    points: tuple       # (index_1, index_2) in library units, the interval's ends and its even points


class Track(NamedTuple):
    line: Line
    state: object       # point -> the side state that is slowest there
    miss: object        # point -> whether the table misses the bound there


class Sample(NamedTuple):
    point: tuple        # (index_1, index_2), library units
    table: float        # seconds
    ngspice: float
    state: str          # side state that is slowest in ngspice at the point
    ratio: float        # error over the specification's bound


class Band(NamedTuple):
    corner: str
    cell: str
    related: str
    output: str
    table: str          # rise_transition or fall_transition
    cells: int          # grid cells whose corners have different slowest side states
    lines: list         # (Line, [Sample, ...]) pairs
    width_slew: float   # widest run of misses across one crossed slew interval, library units
    width_load: float   # the same across one crossed load interval
    share: float        # widest run of misses as a share of its crossed interval
    worst: Sample


def slowest_states(delays):
    """Index of the largest delay at each grid point, the first of equals, as the default
    group takes it."""
    stacked = np.stack([np.asarray(values, dtype=float) for values in delays])
    if stacked.ndim != 3:
        raise CharacterisationError("delay tables of the side states must be two-dimensional")
    return np.argmax(stacked, axis=0)


def crossover_cells(slowest):
    """Grid cells whose four corners do not share one slowest side state, each with the axes
    along which the state changes."""
    cells = []
    rows, columns = slowest.shape
    for i in range(rows - 1):
        for j in range(columns - 1):
            axes = []
            if slowest[i, j] != slowest[i + 1, j] or slowest[i, j + 1] != slowest[i + 1, j + 1]:
                axes.append(1)
            if slowest[i, j] != slowest[i, j + 1] or slowest[i + 1, j] != slowest[i + 1, j + 1]:
                axes.append(2)
            if axes:
                cells.append(((i, j), tuple(axes)))
    return cells


def _printed(value):
    # rounded as the Liberty writer prints an index
    return float(f"{value:.6g}")


def lines_across(index_1, index_2, cell, axes, samples=SAMPLES, places=PLACES):
    """Lines across a crossover cell along each axis where its slowest state changes, at each
    place along the other axis, each with the interval's ends and samples even points."""
    i, j = cell
    lines = []
    for axis in axes:
        if axis == 1:
            (low, high), (start, end) = (index_1[i], index_1[i + 1]), (index_2[j], index_2[j + 1])
        else:
            (low, high), (start, end) = (index_2[j], index_2[j + 1]), (index_1[i], index_1[i + 1])
        low, high = _printed(low), _printed(high)
        steps = [low] + [_printed(low + (high - low) * k / (samples + 1)) for k in range(1, samples + 1)] + [high]
        for place in places:
            other = _printed(start + (end - start) * place)
            points = tuple((step, other) if axis == 1 else (other, step) for step in steps)
            lines.append(Line(cell, axis, low, high, other, points))
    return lines


def position(line, point):
    return point[line.axis - 1]


def trace(tracks, simulate, crossing_steps=CROSSING_STEPS, edge_steps=EDGE_STEPS):
    """The points of each track. Each step between neighbours whose slowest states differ is
    halved crossing_steps times, and then each step between a miss and a pass of one state
    edge_steps times, all tracks together. simulate(points) must run the points before a
    track's state or miss is asked of them."""
    found = [set(track.line.points) for track in tracks]
    simulate(sorted(set().union(*found)))

    def brackets(differ):
        pairs = []
        for number, track in enumerate(tracks):
            ordered = sorted(found[number], key=lambda point: position(track.line, point))
            pairs += [(number, first, second) for first, second in zip(ordered, ordered[1:])
                      if differ(track, first, second)]
        return pairs

    def halve(pairs, steps, side):
        for _ in range(steps):
            middles = []
            for number, first, second in pairs:
                middle = tuple(_printed(0.5 * (a + b)) for a, b in zip(first, second))
                if middle not in (first, second):
                    middles.append((number, first, second, middle))
            if not middles:
                return
            simulate(sorted({middle for _, _, _, middle in middles}))
            pairs = []
            for number, first, second, middle in middles:
                found[number].add(middle)
                track = tracks[number]
                if side(track, first) != side(track, middle):
                    pairs.append((number, first, middle))
                else:
                    pairs.append((number, middle, second))

    halve(brackets(lambda track, a, b: track.state(a) != track.state(b)), crossing_steps,
          lambda track, point: track.state(point))
    halve(brackets(lambda track, a, b: track.state(a) == track.state(b) and track.miss(a) != track.miss(b)),
          edge_steps, lambda track, point: track.miss(point))
    return found


def miss_width(line, samples):
    """Length of the line from its first to its last miss, each widened by half the step to
    the next sample out. Zero where none misses."""
    if not samples:
        raise CharacterisationError(f"line across cell {line.cell}: no sample")
    for sample in samples:
        along, other = position(line, sample.point), sample.point[2 - line.axis]
        if other != line.other or not line.low <= along <= line.high:
            raise CharacterisationError(f"line across cell {line.cell}: sample {sample.point} is not on it")
    ordered = sorted(position(line, sample.point) for sample in samples)
    if len(set(ordered)) != len(ordered):
        raise CharacterisationError(f"line across cell {line.cell}: two samples at one point")
    missing = sorted(position(line, sample.point) for sample in samples if sample.ratio > 1.0)
    if not missing:
        return 0.0
    first, last = ordered.index(missing[0]), ordered.index(missing[-1])
    left = 0.5 * (ordered[first] - ordered[first - 1]) if first > 0 else 0.0
    right = 0.5 * (ordered[last + 1] - ordered[last]) if last + 1 < len(ordered) else 0.0
    return missing[-1] - missing[0] + left + right


def measure_bands(runner, kit, corner, header, library, share, seconds, cells=None, samples=SAMPLES,
                  deck_header=None):
    """The band of every default transition table of a library where its slowest side state
    changes inside a grid cell, measured against fresh ngspice runs across each such cell."""
    bands = []
    for cell, output, related in library_arcs(library, COMBINATIONAL):
        if cells is None or cell in cells:
            bands += _arc_bands(runner, kit, corner, header, library, cell, output, related, share, seconds,
                                samples, deck_header)
    return bands


def _arc_bands(runner, kit, corner, header, library, cell, output, related, share, seconds, samples,
               deck_header):
    where = f"crossover {cell} {related} -> {output} at {corner.name}"
    spec = cell_spec(kit, corner.name, cell)
    arcs = [arc for arc in spec.arcs if arc.related == related and arc.timing_type == COMBINATIONAL]
    if not arcs:
        raise CharacterisationError(f"{where}: the cell has no combinational arc from {related}")
    sides = sides_of(arcs[0])
    groups = timing_groups_of(library, cell, output, related, COMBINATIONAL, where)
    by_when = {when_of(group): group for group in groups}
    if None not in by_when:
        raise CharacterisationError(f"{where}: no default timing group")

    wanted = []
    for edge in ("rise", "fall"):
        numbers = candidates(sides, edge)
        if len(numbers) < 2:
            continue
        delays = []
        for number in numbers:
            group = by_when.get(sides[number].when())
            if group is None or not group.get_groups(f"cell_{edge}"):
                raise CharacterisationError(f"{where}: no cell_{edge} table when {sides[number].when()}")
            delays.append(table_arrays(group.get_groups(f"cell_{edge}")[0], header, f"{where}: cell_{edge}"))
        index_1, index_2 = delays[0][0], delays[0][1]
        if any(list(other[0]) != list(index_1) or list(other[1]) != list(index_2) for other in delays):
            raise CharacterisationError(f"{where}: the side states' cell_{edge} tables have different indexes")
        tables = by_when[None].get_groups(f"{edge}_transition")
        if not tables:
            raise CharacterisationError(f"{where}: the default group has no {edge}_transition")
        default = table_arrays(tables[0], header, f"{where}: default {edge}_transition")
        slowest = slowest_states([values for _, _, values in delays])
        found = crossover_cells(slowest)
        if not found:
            continue
        # index in seconds and farads, points in library units
        library_1 = [value / header.time_scale for value in index_1]
        library_2 = [value / header.capacitance_scale for value in index_2]
        lines = {}
        for cell_place, axes in found:
            for line in lines_across(library_1, library_2, cell_place, axes, samples):
                lines.setdefault((line.axis, line.low, line.high, line.other), line)
        wanted.append((edge, numbers, default, found, list(lines.values())))
    if not wanted:
        return []

    fields = DeckFields(kit, corner, header, spec, None)
    if deck_header is not None:
        fields.common["models"] = f".include {deck_header}"
    simulator = arc_simulator(runner, fields, related, COMBINATIONAL, sides)
    measured = {}

    def simulate(points):
        missing = [point for point in points if point not in measured]
        if missing:
            measured.update(simulator(missing))

    def slowest_of(numbers, edge):
        delays = [(number, f"cell_{edge}") for number in numbers]
        return lambda point: numbers[slowest_state(measured[point], delays)]

    def sample_of(numbers, edge, table):
        index_1, index_2, values = table

        def sample(point):
            written = bilinear(index_1, index_2, values, point[0] * header.time_scale,
                               point[1] * header.capacitance_scale)
            simulated = measured[point][(DEFAULT, f"{edge}_transition")]
            state = sides[slowest_of(numbers, edge)(point)].when()
            return Sample(point, written, simulated, state, error_ratio(written, simulated, share, seconds))
        return sample

    tracks, owners = [], []
    for edge, numbers, default, found, lines in wanted:
        sample = sample_of(numbers, edge, default)
        for line in lines:
            tracks.append(Track(line, slowest_of(numbers, edge), lambda point, sample=sample: sample(point).ratio > 1.0))
            owners.append((edge, sample))
    points = trace(tracks, simulate)

    bands = []
    for edge, numbers, default, found, lines in wanted:
        measured_lines = [(track.line, [sample(point) for point in sorted(found_points)])
                          for track, (owner, sample), found_points in zip(tracks, owners, points) if owner == edge]
        bands.append(band_of(corner.name, cell, related, output, f"{edge}_transition", len(found), measured_lines))
    return bands


def band_of(corner, cell, related, output, table, cells, lines):
    """The band of one default table from its measured lines, (Line, [Sample, ...]) pairs."""
    if not lines:
        raise CharacterisationError(f"{cell} {related} -> {output} {table} at {corner}: no line was measured")
    widths = [(miss_width(line, samples), line) for line, samples in lines]
    width_slew = max((width for width, line in widths if line.axis == 1), default=0.0)
    width_load = max((width for width, line in widths if line.axis == 2), default=0.0)
    widest = max(width / (line.high - line.low) for width, line in widths)
    worst = max((sample for _, samples in lines for sample in samples), key=lambda sample: sample.ratio)
    return Band(corner, cell, related, output, table, cells, lines, width_slew, width_load, widest, worst)
