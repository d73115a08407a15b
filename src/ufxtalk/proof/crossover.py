from typing import NamedTuple

import numpy as np

from ..characterise.cell import cell_spec
from ..characterise.fields import DeckFields
from ..characterise.nldm import COMBINATIONAL, DEFAULT, arc_simulator, candidates, sides_of
from ..characterise.playback import error_ratio
from ..characterise.sample import library_arcs, timing_groups_of, when_of
from ..characterise.table import bilinear
from ..errors import CharacterisationError
from .kit_tables import table_arrays

SAMPLES = 9             # points across each crossover cell, at tenths of its interval


class Line(NamedTuple):
    cell: tuple         # (i, j) of the grid cell
    axis: int           # 1 for slew, 2 for load
    low: float          # the crossed interval, library units
    high: float
    other: float        # the other axis, held at the cell's centre
    points: tuple       # (index_1, index_2) in library units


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


def lines_across(index_1, index_2, cell, axes, samples=SAMPLES):
    """Points across a crossover cell along each axis where its slowest state changes, at the
    centre of the other axis, rounded as the Liberty writer prints an index."""
    i, j = cell
    lines = []
    for axis in axes:
        low, high = (index_1[i], index_1[i + 1]) if axis == 1 else (index_2[j], index_2[j + 1])
        other = (0.5 * (index_2[j] + index_2[j + 1]) if axis == 1 else 0.5 * (index_1[i] + index_1[i + 1]))
        other = float(f"{other:.6g}")
        steps = [float(f"{low + (high - low) * k / (samples + 1):.6g}") for k in range(1, samples + 1)]
        points = tuple((step, other) if axis == 1 else (other, step) for step in steps)
        lines.append(Line(cell, axis, low, high, other, points))
    return lines


def miss_width(line, samples):
    """Length of the crossed interval from the first to the last sample that misses, plus one
    sample spacing, since each sample stands for a tenth of the interval. Zero where none misses."""
    if len(samples) != len(line.points):
        raise CharacterisationError(f"line across cell {line.cell}: {len(samples)} samples for "
                                    f"{len(line.points)} points")
    missing = [number for number, sample in enumerate(samples) if sample.ratio > 1.0]
    if not missing:
        return 0.0
    spacing = (line.high - line.low) / (len(line.points) + 1)
    return (missing[-1] - missing[0] + 1) * spacing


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
        lines = [line for cell_place, axes in found
                 for line in lines_across(library_1, library_2, cell_place, axes, samples)]
        wanted.append((edge, numbers, default, found, lines))
    if not wanted:
        return []

    fields = DeckFields(kit, corner, header, spec, None)
    if deck_header is not None:
        fields.common["models"] = f".include {deck_header}"
    points = sorted({point for _, _, _, _, lines in wanted for line in lines for point in line.points})
    measured = arc_simulator(runner, fields, related, COMBINATIONAL, sides)(points)

    bands = []
    for edge, numbers, (index_1, index_2, values), found, lines in wanted:
        measured_lines = []
        for line in lines:
            line_samples = []
            for point in line.points:
                vector = measured[point]
                slowest = max(numbers, key=lambda number: (vector[(number, f"cell_{edge}")], -number))
                simulated = vector[(DEFAULT, f"{edge}_transition")]
                written = bilinear(index_1, index_2, values,
                                   point[0] * header.time_scale, point[1] * header.capacitance_scale)
                line_samples.append(Sample(point, written, simulated, sides[slowest].when(),
                                           error_ratio(written, simulated, share, seconds)))
            measured_lines.append((line, line_samples))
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
