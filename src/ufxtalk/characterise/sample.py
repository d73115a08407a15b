import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import CharacterisationError, LibertyError
from ..liberty.writer import DELAY_TABLES, library_name
from .cell import DRIVERS, capacitance_side, cell_spec
from .fields import DeckFields
from .nldm import DEFAULT, arc_simulator, candidates, sides_of
from .pincap import output_capacitance, pin_capacitance

ARC_KEYS = {"corner", "cell", "related_pin", "timing_type", "points"}
PIN_KEYS = {"corner", "cell", "pin"}
INDEX_TOLERANCE = 1e-9      # relative, between a sample point and a committed index value


@dataclass(frozen=True)
class SampleArc:
    corner: str
    cell: str
    related_pin: str
    timing_type: str
    points: tuple           # (index_1, index_2) pairs, library units


@dataclass(frozen=True)
class SamplePin:
    corner: str
    cell: str
    pin: str


@dataclass
class Sample:
    path: str
    arcs: list
    pins: list

    def corners(self):
        return sorted({item.corner for item in self.arcs + self.pins})


# SAMPLE FILE

def read_sample(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"sample file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: not TOML ({error})") from None
    unknown = set(data) - {"arc", "pin"}
    if unknown:
        raise CharacterisationError(f"{path}: unknown table {', '.join(sorted(unknown))}")
    arcs = [_arc(entry, f"{path} arc {number + 1}") for number, entry in enumerate(data.get("arc", []))]
    pins = [_pin(entry, f"{path} pin {number + 1}") for number, entry in enumerate(data.get("pin", []))]
    if not arcs:
        raise CharacterisationError(f"{path}: the sample names no arc")
    return Sample(str(path), arcs, pins)


def _fields(entry, keys, where):
    if not isinstance(entry, dict):
        raise CharacterisationError(f"{where}: not a table")
    missing = keys - set(entry)
    extra = set(entry) - keys
    if missing:
        raise CharacterisationError(f"{where}: {', '.join(sorted(missing))} missing")
    if extra:
        raise CharacterisationError(f"{where}: unknown key {', '.join(sorted(extra))}")
    for key in keys - {"points"}:
        if not isinstance(entry[key], str) or not entry[key]:
            raise CharacterisationError(f"{where}: {key} must be a name")
    if entry["cell"] not in DRIVERS:
        raise CharacterisationError(f"{where}: cell {entry['cell']} is not in the characterised set")


def _arc(entry, where):
    _fields(entry, ARC_KEYS, where)
    points = entry["points"]
    if not isinstance(points, list) or not points:
        raise CharacterisationError(f"{where}: points must be a list of [slew, load] pairs")
    pairs = []
    for point in points:
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) and value > 0 for value in point)):
            raise CharacterisationError(f"{where}: point {point!r} is not a [slew, load] pair of positive numbers")
        pairs.append((float(point[0]), float(point[1])))
    return SampleArc(entry["corner"], entry["cell"], entry["related_pin"], entry["timing_type"], tuple(pairs))


def _pin(entry, where):
    _fields(entry, PIN_KEYS, where)
    return SamplePin(entry["corner"], entry["cell"], entry["pin"])


# COMMITTED LIBRARY

def plain(value):
    return str(value).strip().strip('"')


def _position(index, value, axis, where):
    for number, entry in enumerate(index):
        if abs(entry - value) <= INDEX_TOLERANCE * max(abs(value), 1e-30):
            return number
    raise CharacterisationError(f"{where}: {axis} {value:g} is not a committed grid point "
                                f"({', '.join(f'{entry:g}' for entry in index)})")


def library_arcs(library, timing_type):
    """(cell, output pin, related pin) of every arc of one timing type in a library."""
    for group in library.get_groups("cell"):
        cell = plain(group.args[0])
        for pin in group.get_groups("pin"):
            timings = [timing for timing in pin.get_groups("timing") if plain(timing["timing_type"]) == timing_type]
            for related in sorted({plain(timing["related_pin"]) for timing in timings}):
                yield cell, plain(pin.args[0]), related


def timing_groups_of(library, cell, output, related, timing_type, where):
    try:
        pin = library.get_group("cell", cell).get_group("pin", output)
    except Exception:
        pin = None
    if pin is None:
        raise CharacterisationError(f"{where}: the committed library has no {cell}/{output}")
    groups = [group for group in pin.get_groups("timing")
              if plain(group["related_pin"]) == related and plain(group["timing_type"]) == timing_type]
    if not groups:
        raise CharacterisationError(f"{where}: the committed library has no {timing_type} arc "
                                    f"{related} -> {cell}/{output}")
    return groups


def when_of(group):
    value = group["when"]
    return None if value is None else plain(value)


def default_sources(groups, sides, where):
    """Side state behind each table of the default group: the one side state that makes the
    table's output edge, or DEFAULT, the slowest at each point, where several make it."""
    default = [group for group in groups if when_of(group) is None]
    if len(default) != 1:
        raise CharacterisationError(f"{where}: {len(default)} timing groups without when, not one")
    numbers = {side.when(): number for number, side in enumerate(sides)}
    unknown = sorted(when for when in (when_of(group) for group in groups) if when is not None and when not in numbers)
    if unknown:
        raise CharacterisationError(f"{where}: when '{unknown[0]}' is no side state of the arc")
    sources = {}
    for name in DELAY_TABLES:
        if not default[0].get_groups(name):
            continue
        able = candidates(sides, "rise" if "rise" in name else "fall")
        if not able:
            raise CharacterisationError(f"{where}: no side state makes the output of {name}")
        sources[name] = able[0] if len(able) == 1 else DEFAULT
    return default[0], sources


# SIMULATION

def resimulate(runner, kit, corner, headers, netlist, library, item):
    """Simulate one sampled arc at its points and write the results into the committed
    library's tables in place. Returns the number of table entries replaced."""
    where = f"sample {item.cell} {item.related_pin} {item.timing_type} at {corner.name}"
    spec = cell_spec(kit, corner.name, item.cell)
    arcs = [arc for arc in spec.arcs if arc.related == item.related_pin and arc.timing_type == item.timing_type]
    if not arcs:
        raise CharacterisationError(f"{where}: the cell has no such arc")
    sides = sides_of(arcs[0])
    fields = DeckFields(kit, corner, headers[spec.library], spec, netlist if spec.library == "io" else None)
    measured = arc_simulator(runner, fields, item.related_pin, item.timing_type, sides)(list(item.points))

    groups = timing_groups_of(library, item.cell, spec.output, item.related_pin, item.timing_type, where)
    default, sources = default_sources(groups, sides, where)
    numbers = {side.when(): number for number, side in enumerate(sides)}
    replaced = 0
    for group in groups:
        for name in DELAY_TABLES:
            tables = group.get_groups(name)
            if not tables:
                continue
            number = sources[name] if group is default else numbers[when_of(group)]
            table = tables[0]
            index_1 = [float(value) for value in table.get_array("index_1")[0]]
            index_2 = [float(value) for value in table.get_array("index_2")[0]]
            values = np.array(table.get_array("values"), dtype=float)
            for point in item.points:
                i = _position(index_1, point[0], "slew", where)
                j = _position(index_2, point[1], "load", where)
                try:
                    seconds = measured[point][(number, name)]
                except KeyError:
                    raise CharacterisationError(f"{where}: side state {number} has no {name}") from None
                values[i, j] = seconds / fields.header.time_scale
                replaced += 1
            table.set_array("values", values)
    return replaced


def recapacitate(runner, kit, corner, headers, netlist, library, item):
    """Measure one sampled pin capacitance and write it into the committed library in place,
    rounded as the writer rounds it."""
    where = f"sample {item.cell}/{item.pin} capacitance at {corner.name}"
    spec = cell_spec(kit, corner.name, item.cell)
    fields = DeckFields(kit, corner, headers[spec.library], spec, netlist if spec.library == "io" else None)
    if item.pin == spec.output:
        if spec.three_state is None:
            raise CharacterisationError(f"{where}: an output has a capacitance only when it is three-state")
        measured = output_capacitance(runner, fields)
    else:
        if item.pin not in spec.inputs:
            raise CharacterisationError(f"{where}: the cell has no input {item.pin}")
        measured = pin_capacitance(runner, fields, item.pin, capacitance_side(spec, item.pin))
    try:
        pin = library.get_group("cell", item.cell).get_group("pin", item.pin)
    except Exception:
        pin = None
    if pin is None:
        raise CharacterisationError(f"{where}: the committed library has no such pin")
    for name, value in (("capacitance", 0.5 * (measured.rise + measured.fall)),
                        ("rise_capacitance", measured.rise), ("fall_capacitance", measured.fall)):
        if pin[name] is None:
            raise LibertyError(f"{where}: the committed pin has no {name}")
        pin[name] = float(f"{value:.6f}")


def sample_library_path(folder, corner_name, kind):
    return Path(folder) / f"{library_name(corner_name, kind)}.lib"
