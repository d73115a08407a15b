import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ..errors import CharacterisationError
from .cell import cell_spec
from .fields import DeckFields
from .nldm import DISABLE, arc_simulator, sides_of
from .sample import default_sources, library_arcs, timing_groups_of, when_of
from .table import bilinear


class Comparison(NamedTuple):
    cell: str
    related: str
    when: str           # "" for the default group
    table: str
    point: tuple        # (index_1, index_2), library units
    kind: str           # grid or between
    table_seconds: float
    ngspice_seconds: float
    ratio: float        # error over the allowed error


def limit_values(path, names):
    """Positive numbers from the [limits] table of the specification's limits file."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"limits file {path} is missing")
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        values = tuple(float(limits[name]) for name in names)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"{path}: no [limits] {' and '.join(names)} ({error})") from None
    if not all(value > 0 for value in values):
        raise CharacterisationError(f"{path}: limits {', '.join(names)} must be positive")
    return values


def read_limits(path):
    """The specification's arc bound: a share and an absolute time, either of which passes."""
    percent, picoseconds = limit_values(path, ("arc_error_pct", "arc_error_ps"))
    return percent / 100.0, picoseconds * 1e-12


def error_ratio(table_seconds, ngspice_seconds, share, seconds):
    return abs(table_seconds - ngspice_seconds) / max(seconds, share * abs(ngspice_seconds))


def playback_points(index_1, index_2):
    """One grid point and the centre of one cell, both in the middle of the table."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise CharacterisationError("a table needs two points on each axis to have a point between them")
    i, j = (len(index_1) - 1) // 2, (len(index_2) - 1) // 2
    grid = (index_1[i], index_2[j])
    between = (0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1]))
    return {"grid": grid, "between": between}


def worst(comparisons):
    if not comparisons:
        raise CharacterisationError("no disable table was compared")
    return max(comparisons, key=lambda item: item.ratio)


def playback_disable(runner, kit, corner, header, library, share, seconds, deck_header=None, netlist=None):
    """Every three_state_disable table of a library against fresh ngspice runs of the disable
    deck, at one grid point and one point between. A deck header (models, temperature and
    parameters) and a netlist given here stand in for the corner's model lines and the kit's
    netlist, as when signoff runs this check on its own copies."""
    comparisons = []
    for cell, output, related in library_arcs(library, DISABLE):
        comparisons += _playback_arc(runner, kit, corner, header, library, cell, output, related, share, seconds,
                                     deck_header, netlist)
    return comparisons


def _playback_arc(runner, kit, corner, header, library, cell, output, related, share, seconds, deck_header,
                  netlist):
    where = f"playback {cell} {related} -> {output} at {corner.name}"
    spec = cell_spec(kit, corner.name, cell)
    arcs = [arc for arc in spec.arcs if arc.related == related and arc.timing_type == DISABLE]
    if not arcs:
        raise CharacterisationError(f"{where}: the cell has no disable arc from {related}")
    sides = sides_of(arcs[0])
    groups = timing_groups_of(library, cell, output, related, DISABLE, where)
    default, sources = default_sources(groups, sides, where)
    numbers = {side.when(): number for number, side in enumerate(sides)}

    wanted = []
    for group in groups:
        for table in group.groups:
            if table.group_name not in sources:
                continue
            index_1 = [float(value) for value in table.get_array("index_1")[0]]
            index_2 = [float(value) for value in table.get_array("index_2")[0]]
            number = sources[table.group_name] if group is default else numbers[when_of(group)]
            for kind, point in playback_points(index_1, index_2).items():
                wanted.append((group, table, number, kind, point, index_1, index_2))

    fields = DeckFields(kit, corner, header, spec, netlist)
    if deck_header is not None:
        fields.common["models"] = f".include {deck_header}"
    measured = arc_simulator(runner, fields, related, DISABLE, sides)(sorted({item[4] for item in wanted}))
    comparisons = []
    for group, table, number, kind, point, index_1, index_2 in wanted:
        values = np.array(table.get_array("values"), dtype=float) * header.time_scale
        interpolated = bilinear(index_1, index_2, values, *point)
        simulated = measured[point][(number, table.group_name)]
        comparisons.append(Comparison(cell, related, when_of(group) or "", table.group_name, point, kind,
                                      interpolated, simulated,
                                      error_ratio(interpolated, simulated, share, seconds)))
    return comparisons
