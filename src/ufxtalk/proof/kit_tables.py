from __future__ import annotations

from pathlib import Path
from statistics import median
from typing import NamedTuple

import numpy as np

from .. import kit as kitfacts
from ..characterise.playback import limit_values
from ..characterise.sample import plain
from ..characterise.table import bilinear
from ..errors import CharacterisationError, KitError, TableError

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THRESHOLDS = ("input_threshold_rise", "input_threshold_fall", "output_threshold_rise", "output_threshold_fall",
              "slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall")


class Entry(NamedTuple):
    pin: str
    related: str
    when: str               # "" for the default group
    table: str
    point: tuple            # (input slew in s, load in F), a kit index point
    own_seconds: float
    kit_seconds: float

    @property
    def error(self):
        return abs(self.own_seconds - self.kit_seconds) / abs(self.kit_seconds)


class KitComparison(NamedTuple):
    cell: str
    entries: tuple[Entry, ...]
    outside: int            # kit index points beyond our tables

    @property
    def median_pct(self):
        return 100.0 * median(entry.error for entry in self.entries)

    def table_medians_pct(self):
        tables = {}
        for entry in self.entries:
            tables.setdefault(entry.table, []).append(entry.error)
        return {name: 100.0 * median(errors) for name, errors in sorted(tables.items())}


def reference_limit_pct(path):
    """The specification's bound on the median error against the kit, for a plain netlist."""
    (limit,) = limit_values(path, ("reference_plain_pct",))
    return limit


def _library(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"library {path} is missing")
    try:
        library = kitfacts.parse_liberty_text(path.read_text(), str(path))
        header = kitfacts.header_facts(library, str(path))
    except KitError as error:
        raise CharacterisationError(str(error)) from None
    return library, header


def _timing_groups(library, cell, path):
    groups = {}
    cells = [group for group in library.get_groups("cell") if plain(group.args[0]) == cell]
    if len(cells) != 1:
        raise CharacterisationError(f"{path}: {len(cells)} cells named {cell}, not one")
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            key = (plain(pin.args[0]), plain(timing["related_pin"]), plain(timing["timing_type"] or "combinational"),
                   "" if when is None else plain(when))
            if key in groups:
                raise CharacterisationError(f"{path}: {cell} has two timing groups of {key}")
            groups[key] = {table.group_name: table for table in timing.groups if table.group_name in DELAY_TABLES}
    return groups


def table_arrays(group, header, where):
    """Index and values of one Liberty table, in seconds and farads."""
    try:
        index_1 = [float(value) * header.time_scale for value in group.get_array("index_1")[0]]
        index_2 = [float(value) * header.capacitance_scale for value in group.get_array("index_2")[0]]
        values = np.array(group.get_array("values"), dtype=float) * header.time_scale
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise CharacterisationError(f"{where}: table is garbled ({error})") from None
    if values.shape != (len(index_1), len(index_2)):
        raise CharacterisationError(f"{where}: values are {values.shape}, index is {len(index_1)} by {len(index_2)}")
    return index_1, index_2, values


def compare_with_kit(own_path, kit_path, cell):
    """Our delay and transition tables of one cell against the kit's, at every kit index point
    that lies inside our table. Our table is interpolated there, and the error is a share of
    the kit's value."""
    own, own_header = _library(own_path)
    kit, kit_header = _library(kit_path)
    for name in THRESHOLDS:
        if getattr(own_header, name) != getattr(kit_header, name):
            raise CharacterisationError(f"{own_path}: {name} is {getattr(own_header, name)} and the kit's is "
                                        f"{getattr(kit_header, name)}, so the tables do not compare")
    own_groups = _timing_groups(own, cell, own_path)
    kit_groups = _timing_groups(kit, cell, kit_path)

    entries, outside = [], 0
    for key, kit_tables in sorted(kit_groups.items()):
        pin, related, _, when = key
        for name, kit_group in sorted(kit_tables.items()):
            where = f"{cell} {related} -> {pin}{' when ' + when if when else ''} {name}"
            own_group = own_groups.get(key, {}).get(name)
            if own_group is None:
                raise CharacterisationError(f"{own_path}: {where} is missing, while the kit has it")
            own_1, own_2, own_values = table_arrays(own_group, own_header, f"{own_path}: {where}")
            kit_1, kit_2, kit_values = table_arrays(kit_group, kit_header, f"{kit_path}: {where}")
            for i, slew in enumerate(kit_1):
                for j, load in enumerate(kit_2):
                    if not (own_1[0] <= slew <= own_1[-1] and own_2[0] <= load <= own_2[-1]):
                        outside += 1
                        continue
                    if kit_values[i, j] == 0:
                        raise CharacterisationError(f"{kit_path}: {where} is zero at slew {slew:g} s, "
                                                    f"load {load:g} F, so no share of it is an error")
                    try:
                        ours = bilinear(own_1, own_2, own_values, slew, load)
                    except TableError as error:
                        raise CharacterisationError(f"{own_path}: {where}: {error}") from None
                    entries.append(Entry(pin, related, when, name, (slew, load), float(ours), float(kit_values[i, j])))
    if not entries:
        raise CharacterisationError(f"{own_path}: no kit table of {cell} has a point inside ours "
                                    f"({outside} points outside)")
    return KitComparison(cell, tuple(entries), outside)


def hold_to_limit(comparison, limit_pct, corner):
    """The median error, which must not exceed the specification's bound."""
    figure = comparison.median_pct
    if not figure <= limit_pct:
        tables = ", ".join(f"{name} {value:.1f}%" for name, value in comparison.table_medians_pct().items())
        raise CharacterisationError(f"{comparison.cell} at {corner}: median error against the kit's tables is "
                                    f"{figure:.2f}% of {len(comparison.entries)} entries, above {limit_pct:g}% "
                                    f"({tables})")
    return figure
