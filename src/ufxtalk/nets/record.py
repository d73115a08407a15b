import math
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import NetError
from ..files import read_text
from ..tech import itf, lef
from ..tech.magic import LAYERS

SUBSTRATE = "substrate"
MOST_AGGRESSORS = 3
SIDES = {"left": -1.0, "right": 1.0}
RUNS = ("along", "against")
MARGIN = 1e-6           # um, between drawn sums of decimal fractions and their limits
PLANES = tuple(LAYERS)  # layers a victim may lie over, besides the substrate

# Directions and uses a pin may have at each end of a wire
ROLE_DIRECTIONS = {"driver": ("OUTPUT", "OUTPUT TRISTATE", "INOUT"), "receiver": ("INPUT", "INOUT")}
ROLE_WORDS = {"driver": "an output", "receiver": "an input"}
DIRECTION_WORDS = {"INPUT": "an input", "OUTPUT": "an output", "OUTPUT TRISTATE": "a tristate output",
                   "INOUT": "an inout", "FEEDTHRU": "a feedthrough"}
SIGNAL_USES = ("SIGNAL", "CLOCK")

# Names prefix node names (NET:k, NET:INSTANCE/PIN), so they may hold neither ':' nor '/'.
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")
_NAME_RULE = "letters, digits and '_', starting with a letter or '_', with an optional bus index such as [3]"
_REQUIRED = object()


@dataclass(frozen=True)
class Terminal:
    cell: str
    pin: str
    vias: tuple = ()            # via names from the pin up to the wire
    cuts: int = 1
    position: float = None      # um from the victim's driver end, victim receivers only
    instance: str = None        # as the record gives it, or made from the wire and role
    given: bool = False         # the record named the instance

    @property
    def name(self):
        return self.instance


@dataclass(frozen=True)
class Victim:
    name: str
    layer: str
    width: float                # drawn, um
    length: float
    below: str                  # "substrate" or a grounded plane layer
    driver: Terminal
    receivers: tuple

    centre = 0.0

    @property
    def span(self):
        return (0.0, self.length)

    @property
    def label(self):
        return f"victim '{self.name}'"


@dataclass(frozen=True)
class Aggressor:
    name: str
    layer: str
    width: float                # drawn, um
    centre: float               # drawn centreline, the victim's at 0
    offset: float               # signed edge to edge, None when stacked
    span: tuple                 # (start, end) along the victim from its driver end
    length: float               # own wire
    lead: float                 # own wire from its driver to the span
    runs: str
    driver: Terminal
    receiver: Terminal

    @property
    def coupled(self):
        return self.span[1] - self.span[0]

    @property
    def tail(self):
        return self.length - self.lead - self.coupled

    @property
    def label(self):
        return f"aggressor '{self.name}'"


@dataclass(frozen=True)
class Record:
    path: Path
    victim: Victim
    aggressors: tuple

    @property
    def below(self):
        return self.victim.below

    @property
    def wires(self):
        return (self.victim,) + self.aggressors

    def wire(self, name):
        for wire in self.wires:
            if wire.name == name:
                return wire
        raise NetError(f"{self.path}: the record has no wire '{name}'")


def centre_of(victim_width, width, offset):
    return math.copysign(victim_width / 2 + abs(offset) + width / 2, offset)


def edge_spacing(a, b):
    return abs(a.centre - b.centre) - (a.width + b.width) / 2


def parallel_run(a, b):
    return min(a.span[1], b.span[1]) - max(a.span[0], b.span[0])


# KIT FILES

@lru_cache(maxsize=None)
def kit_tech(kit):
    """The ITF stack, the tech LEF routing rules and the macro pins of the stdcell and IO LEFs."""
    stack = itf.read_itf(itf.itf_path(kit))
    rules = lef.read_routing_rules(lef.tech_lef_path(kit))
    return stack, rules, macro_pins((kit.stdcell_lef, kit.io_lef))


def macro_pins(paths):
    """Cell -> pin name -> lef.MacroPin over several LEFs, which must not share a cell."""
    pins, sources = {}, {}
    for path in paths:
        for cell, cell_pins in lef.read_macro_pins(path).items():
            if cell in pins:
                raise NetError(f"{path}: MACRO {cell} is in {sources[cell]} too")
            pins[cell], sources[cell] = cell_pins, path
    return pins


def load_record(path, kit):
    return read_record(path, *kit_tech(kit))


# READING

def read_record(path, stack, rules, pins):
    path = Path(path)
    text = read_text(path, NetError, "record")
    if not text.strip():
        raise NetError(f"{path}: the file is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise NetError(f"{path}: not TOML ({error})") from None
    return _Reader(path, stack, rules, pins).record(data)


def _kind(value):
    for kinds, name in ((bool, "a boolean"), ((int, float), "a number"), (str, "a string"),
                        (dict, "a table"), (list, "an array")):
        if isinstance(value, kinds):
            return name
    return "a date or time"


def _um(value):
    return f"{round(value, 6) + 0.0:g}"


class _Table:
    """One TOML table of the record, with the words that name it in a message."""

    def __init__(self, path, label, data):
        self.path = path
        self.label = label
        if not isinstance(data, dict):
            raise self.error(f"must be a table, not {_kind(data)}")
        self.data = data
        self.used = set()

    def error(self, detail):
        return NetError(f"{self.path}: {self.label} {detail}")

    def value(self, key, default):
        self.used.add(key)
        if key in self.data:
            return self.data[key], True
        if default is _REQUIRED:
            raise self.error(f"has no field '{key}'")
        return default, False

    def number(self, key, default=_REQUIRED):
        value, given = self.value(key, default)
        if not given:
            return value
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.error(f"{key} must be a number, not {_kind(value)}")
        if not math.isfinite(value):
            raise self.error(f"{key} is not finite ({value})")
        return float(value)

    def integer(self, key, default=_REQUIRED):
        value, given = self.value(key, default)
        if given and (isinstance(value, bool) or not isinstance(value, int)):
            raise self.error(f"{key} must be a whole number, not {_kind(value)}")
        return value

    def text(self, key, default=_REQUIRED):
        value, given = self.value(key, default)
        if given and not isinstance(value, str):
            raise self.error(f"{key} must be a string, not {_kind(value)}")
        return value

    def flag(self, key, default=_REQUIRED):
        value, given = self.value(key, default)
        if given and not isinstance(value, bool):
            raise self.error(f"{key} must be true or false, not {_kind(value)}")
        return value

    def array(self, key, default=_REQUIRED):
        value, given = self.value(key, default)
        if given and not isinstance(value, list):
            raise self.error(f"{key} must be an array, not {_kind(value)}")
        return value

    def table(self, key, label):
        value, _ = self.value(key, _REQUIRED)
        return _Table(self.path, label, value)

    def close(self):
        unknown = sorted(set(self.data) - self.used)
        if unknown:
            raise self.error(f"has an unknown field '{unknown[0]}'")


class _Reader:
    def __init__(self, path, stack, rules, pins):
        self.path = path
        self.stack = stack
        self.rules = rules
        self.pins = pins
        self.instances = {}         # instance -> cell
        self.joins = {}             # (instance, pin) -> label of the wire it joins
        self.wires = []
        self.terminals = []         # (label, terminal) in the order read

    def error(self, detail):
        return NetError(f"{self.path}: {detail}")

    def record(self, data):
        top = _Table(self.path, "record", data)
        victim = self.victim(top.table("victim", "victim"))
        entries = top.array("aggressor", [])
        top.close()
        if not entries:
            raise self.error("the record has no [[aggressor]]")
        if len(entries) > MOST_AGGRESSORS:
            raise self.error(f"the record has {len(entries)} aggressors, more than {MOST_AGGRESSORS}")
        aggressors = tuple(self.aggressor(_Table(self.path, f"aggressor {number}", entry), victim)
                           for number, entry in enumerate(entries, 1))

        self.check_instance_names()
        wires = (victim,) + aggressors
        for wire in wires:
            self.check_plane(wire, victim.below)
        for number, first in enumerate(wires):
            for second in wires[number + 1:]:
                self.check_spacing(first, second)
        return Record(self.path, victim, aggressors)

    # WIRES

    def victim(self, table):
        name = self.name(table)
        self.wires.append(name)
        table.label = f"victim '{name}'"
        layer = self.layer(table)
        width = self.width(table, layer)
        length = table.number("length")
        if length <= 0:
            raise table.error(f"length {_um(length)} um must be above 0")
        below = table.text("below", SUBSTRATE)
        if below != SUBSTRATE and below not in PLANES:
            raise table.error(f"below '{below}' must be '{SUBSTRATE}' or one of {', '.join(PLANES)}")
        if below != SUBSTRATE and below not in self.stack.conductors:
            raise table.error(f"below '{below}' is not a conductor of the ITF")
        driver = self.terminal(table.table("driver", f"{table.label} driver"), layer, "driver",
                               f"{name}_driver")
        entries = table.array("receivers")
        if not entries:
            raise table.error("receivers is empty")
        receivers = []
        for number, entry in enumerate(entries, 1):
            receiver = _Table(self.path, f"{table.label} receiver {number}", entry)
            position = receiver.number("position")
            if not MARGIN < position <= length + MARGIN:
                raise receiver.error(f"position {_um(position)} um is outside (0, {_um(length)}] um of the victim")
            receivers.append(self.terminal(receiver, layer, "receiver", f"{name}_receiver{number}",
                                           min(position, length)))
        table.close()
        self.check_pins_distinct(table.label, [driver] + receivers)
        self.check_pins_joined(table.label, [driver] + receivers)
        self.check_receivers_apart(table.label, receivers)
        return Victim(name, layer, width, length, below, driver, tuple(receivers))

    def aggressor(self, table, victim):
        name = self.name(table)
        if name in self.wires:
            raise self.error(f"aggressor name '{name}' is used by another wire too")
        self.wires.append(name)
        table.label = f"aggressor '{name}'"
        layer = self.layer(table)
        width = self.width(table, layer)
        offset = self.placement(table, victim, layer)
        centre = 0.0 if offset is None else centre_of(victim.width, width, offset)

        length = table.number("length")
        if length <= 0:
            raise table.error(f"length {_um(length)} um must be above 0")
        lead = table.number("lead", 0.0)
        if lead < 0:
            raise table.error(f"lead {_um(lead)} um must not be below 0")
        span = self.span(table, victim)
        if lead + span[1] - span[0] > length + MARGIN:
            raise table.error(f"lead {_um(lead)} um and span of {_um(span[1] - span[0])} um "
                              f"are longer than its own length {_um(length)} um")
        runs = table.text("runs", "along")
        if runs not in RUNS:
            raise table.error(f"runs '{runs}' must be 'along' or 'against'")

        driver = self.terminal(table.table("driver", f"{table.label} driver"), layer, "driver", f"{name}_driver")
        receiver = self.terminal(table.table("receiver", f"{table.label} receiver"), layer, "receiver",
                                 f"{name}_receiver")
        table.close()
        self.check_pins_distinct(table.label, [driver, receiver])
        self.check_pins_joined(table.label, [driver, receiver])
        return Aggressor(name, layer, width, centre, offset, span, length, lead, runs, driver, receiver)

    def name(self, table):
        name = table.text("name")
        if not _NAME.fullmatch(name):
            raise table.error(f"name '{name}' must be {_NAME_RULE}, because node names begin with it")
        return name

    def layer(self, table):
        layer = table.text("layer")
        if layer not in self.stack.conductors:
            raise table.error(f"layer '{layer}' is not a conductor of the ITF")
        if layer not in self.rules:
            raise table.error(f"layer '{layer}' is not a routing layer of the tech LEF")
        return layer

    def width(self, table, layer):
        width = table.number("width")
        least = self.rules[layer].min_width
        if width < least - MARGIN:
            raise table.error(f"width {_um(width)} um is below {layer}'s minimum {_um(least)} um in the tech LEF")
        return width

    def placement(self, table, victim, layer):
        offset = table.number("offset", None)
        spacing = table.number("spacing", None)
        side = table.text("side", None)
        stacked = table.flag("stacked", None)
        given = [key for key, value in (("offset", offset), ("spacing", spacing), ("stacked", stacked))
                 if value is not None]
        if len(given) > 1:
            raise table.error(f"gives both {given[0]} and {given[1]}, and may give only one")
        if not given:
            raise table.error("gives none of offset, spacing and stacked")
        if side is not None and spacing is None:
            raise table.error("gives side, which goes with spacing only")

        if spacing is not None:
            if layer != victim.layer:
                raise table.error(f"spacing goes with the victim's layer {victim.layer} only, "
                                  f"and {layer} must give offset or stacked")
            if side is None:
                raise table.error("gives spacing without side")
            if side not in SIDES:
                raise table.error(f"side '{side}' must be 'left' or 'right'")
            if spacing <= 0:
                raise table.error(f"spacing {_um(spacing)} um must be above 0")
            return SIDES[side] * spacing
        if stacked is not None:
            if not stacked:
                raise table.error("stacked must be true when it is given")
            if layer == victim.layer:
                raise table.error(f"stacked on the victim's own layer {layer} would overlap it")
            return None
        if offset == 0:
            raise table.error("offset 0 has no side, and a wire centred on the victim is stacked")
        return offset

    def span(self, table, victim):
        span = table.array("span")
        if len(span) != 2 or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in span):
            raise table.error("span must be an array of two numbers [start, end]")
        start, end = (float(value) for value in span)
        if not all(math.isfinite(value) for value in (start, end)):
            raise table.error(f"span [{start}, {end}] is not finite")
        if start < -MARGIN or end > victim.length + MARGIN:
            raise table.error(f"span [{_um(start)}, {_um(end)}] um is outside the victim's "
                              f"[0, {_um(victim.length)}] um")
        if end - start <= MARGIN:
            raise table.error(f"span start {_um(start)} um must be below its end {_um(end)} um")
        return (max(start, 0.0), min(end, victim.length))

    # PINS

    def terminal(self, table, layer, role, default, position=None):
        cell = table.text("cell")
        pin = table.text("pin")
        instance = table.text("instance", None)
        vias = table.array("vias", [])
        cuts = table.integer("cuts", 1)
        table.close()

        if instance is not None and not _NAME.fullmatch(instance):
            raise table.error(f"instance '{instance}' must be {_NAME_RULE}")
        if cell not in self.pins:
            raise table.error(f"cell '{cell}' is in neither the stdcell nor the IO LEF of the kit")
        if pin not in self.pins[cell]:
            raise table.error(f"pin '{pin}' is not a pin of {cell} in the kit's LEF")
        kind = self.pins[cell][pin]
        if kind.direction not in ROLE_DIRECTIONS[role]:
            raise table.error(f"pin '{pin}' of {cell} is {DIRECTION_WORDS[kind.direction]} in the kit's LEF, "
                              f"not {ROLE_WORDS[role]}")
        if kind.use not in SIGNAL_USES:
            raise table.error(f"pin '{pin}' of {cell} has USE {kind.use} in the kit's LEF, not SIGNAL or CLOCK")

        if "vias" in table.data and not vias:
            raise table.error("vias is empty")
        if "cuts" in table.data and not vias:
            raise table.error("gives cuts without vias")
        if cuts < 1:
            raise table.error(f"cuts {cuts} must be at least 1")
        for via in vias:
            if not isinstance(via, str):
                raise table.error(f"vias must hold via names, not {_kind(via)}")
            if via not in self.stack.vias:
                raise table.error(f"via '{via}' is not a via of the ITF")
        for lower, upper in zip(vias, vias[1:]):
            if self.stack.vias[lower].upper != self.stack.vias[upper].lower:
                raise table.error(f"vias {lower} and {upper} do not chain ({lower} lands on "
                                  f"{self.stack.vias[lower].upper}, {upper} starts on {self.stack.vias[upper].lower})")
        if vias and self.stack.vias[vias[-1]].upper != layer:
            raise table.error(f"via {vias[-1]} lands on {self.stack.vias[vias[-1]].upper}, "
                              f"not on the wire's layer {layer}")
        given = instance is not None
        instance = instance if given else default
        known = self.instances.setdefault(instance, cell)
        if known != cell:
            raise table.error(f"instance '{instance}' is a {cell} here and a {known} elsewhere in the record")
        terminal = Terminal(cell, pin, tuple(vias), cuts, position, instance, given)
        self.terminals.append((table.label, terminal))
        return terminal

    def check_pins_distinct(self, label, terminals):
        # Pin nodes are named NET:INSTANCE/PIN, so one instance and pin twice on a net clash.
        seen = set()
        for terminal in terminals:
            key = (terminal.name, terminal.pin)
            if key in seen:
                raise self.error(f"{label} has {terminal.name}/{terminal.pin} twice, "
                                 f"so give each pin its own instance name")
            seen.add(key)

    def check_instance_names(self):
        # SPEF names a wire node NET:k and a pin INSTANCE:PIN, so an instance may not take a wire's name.
        given = {terminal.name: label for label, terminal in self.terminals if terminal.given}
        for label, terminal in self.terminals:
            if terminal.name in self.wires:
                raise self.error(f"{label} instance '{terminal.name}' has the name of a wire, and SPEF would "
                                 f"read its pins as nodes of that net")
            if not terminal.given and terminal.name in given:
                raise self.error(f"{given[terminal.name]} instance '{terminal.name}' is the name that {label} "
                                 f"takes when it names none, so give one of them another instance name")

    def check_receivers_apart(self, label, receivers):
        # A pin without vias takes its wire node's name in SPEF, and one node takes one name.
        bare = [(number, receiver) for number, receiver in enumerate(receivers, 1) if not receiver.vias]
        for index, (first, one) in enumerate(bare):
            for second, other in bare[index + 1:]:
                if abs(one.position - other.position) <= MARGIN:
                    raise self.error(f"{label} receivers {first} and {second} both sit at {_um(one.position)} um "
                                     f"without vias, and SPEF names one node after one pin only")

    def check_pins_joined(self, label, terminals):
        # One pin of one instance joins one net.
        for terminal in terminals:
            other = self.joins.setdefault((terminal.name, terminal.pin), label)
            if other != label:
                raise self.error(f"{label} and {other} both join pin {terminal.pin} of instance "
                                 f"'{terminal.name}', and a pin joins one net only")

    # CROSS-SECTION

    def check_plane(self, wire, below):
        if below == SUBSTRATE:
            return
        plane = self.stack.conductors[below]
        if self.stack.conductors[wire.layer].bottom < plane.top - MARGIN:
            where = "on" if wire.layer == below else "below"
            raise self.error(f"{wire.label} layer {wire.layer} is {where} the plane {below} "
                             f"that the victim's below names")

    def check_spacing(self, first, second):
        if first.layer != second.layer:
            return
        run = parallel_run(first, second)
        if run <= MARGIN:
            return
        gap = edge_spacing(first, second)
        if gap < -MARGIN:
            raise self.error(f"{first.label} and {second.label} overlap on {first.layer} "
                             f"(centres {_um(abs(first.centre - second.centre))} um apart, "
                             f"widths {_um(first.width)} and {_um(second.width)} um)")
        least = self.rules[first.layer].min_spacing(first.width, second.width, run)
        if gap < least - MARGIN:
            raise self.error(f"{first.label} and {second.label} are {_um(gap)} um apart on {first.layer}, "
                             f"below the tech LEF's minimum {_um(least)} um for widths {_um(first.width)} "
                             f"and {_um(second.width)} um over a {_um(run)} um run")
