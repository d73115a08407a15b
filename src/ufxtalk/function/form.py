from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product

from ..errors import FunctionError
from .expr import Expr, Not, Var

# CELL KINDS
COMBINATIONAL = "combinational"
THREE_STATE = "three-state"
LATCH = "latch"
FLIP_FLOP = "flip-flop"

# PIN ROLES
DATA = "data"
CLOCK = "clock"
ASYNC_SET = "async set"
ASYNC_CLEAR = "async clear"
SCAN_ENABLE = "scan enable"
SCAN_DATA = "scan data"
ENABLE = "enable"
THREE_STATE_CONTROL = "three-state control"
OUTPUT = "output"

# ACTIVE LEVELS
HIGH = "high"
LOW = "low"
RISING = "rising"
FALLING = "falling"

INPUT_DIRECTIONS = ("input",)
OUTPUT_DIRECTIONS = ("output",)
BOTH_ACTIVE_VALUES = ("L", "H", "X")    # Liberty's clear_preset_var values that the reader accepts


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input or output
    role: str
    active: str | None      # None for data, scan data and output pins


@dataclass(frozen=True)
class Output:
    pin: str
    function: Expr
    three_state: Expr | None = None     # true where the output is off


@dataclass(frozen=True)
class State:
    kind: str                           # ff or latch
    variables: tuple[str, str]          # stored value and its complement, as IQ and IQN
    trigger: Expr                       # clocked_on or enable
    data: Expr                          # next_state or data_in
    clear: Expr | None = None
    preset: Expr | None = None
    both: tuple[str, str] | None = None     # both variables with clear and preset active: L, H or X

    def __post_init__(self) -> None:
        if self.kind not in ("ff", "latch"):
            raise ValueError(f"state kind must be ff or latch, not {self.kind!r}")
        if self.both is not None and any(value not in BOTH_ACTIVE_VALUES for value in self.both):
            raise ValueError(f"clear and preset values {self.both} are not among {BOTH_ACTIVE_VALUES}")


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    pins: tuple[Pin, ...]
    outputs: tuple[Output, ...]
    state: State | None = None
    source: str = field(default="", compare=False)     # file and line of the cell, for messages

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise FunctionError(f"{self.source}: cell {self.name} has no pin {name}")

    def output(self, name: str) -> Output:
        for output in self.outputs:
            if output.pin == name:
                return output
        raise FunctionError(f"{self.source}: cell {self.name} has no output {name}")

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(pin.name for pin in self.pins if pin.direction in INPUT_DIRECTIONS)

    def canonical(self) -> tuple:
        """The form with every expression as its truth table, so that two readers that
        write the same function differently compare equal."""
        names = tuple(sorted(self.inputs + (self.state.variables if self.state else ())))

        def table(expr):
            return None if expr is None else truth_table(expr, names)

        state = None
        if self.state:
            state = (self.state.kind, self.state.variables, table(self.state.trigger),
                     table(self.state.data), table(self.state.clear), table(self.state.preset), self.state.both)
        outputs = tuple(sorted((o.pin, table(o.function), table(o.three_state)) for o in self.outputs))
        return self.name, self.kind, tuple(sorted(self.pins, key=lambda pin: pin.name)), outputs, state


@dataclass
class Library:
    path: str
    cells: dict[str, Cell] = field(default_factory=dict)
    refused: dict[str, str] = field(default_factory=dict)      # cell name -> reason with its line

    def cell(self, name: str) -> Cell:
        if name in self.refused:
            raise FunctionError(f"{self.refused[name]}, so the cell is refused")
        try:
            return self.cells[name]
        except KeyError:
            raise FunctionError(f"{self.path}: no cell {name}") from None


def truth_table(expr: Expr, names: tuple[str, ...]) -> tuple[bool, ...]:
    unknown = set(expr.variables()) - set(names)
    if unknown:
        raise FunctionError(f"{expr.to_liberty()!r} uses {', '.join(sorted(unknown))}, which is not a pin of the cell")
    return tuple(expr._evaluate(dict(zip(names, bits))) for bits in product((False, True), repeat=len(names)))


def literal(expr: Expr) -> tuple[str, bool] | None:
    """(pin, True) for a plain pin, (pin, False) for a negated one, else None."""
    if isinstance(expr, Var):
        return expr.name, True
    if isinstance(expr, Not) and isinstance(expr.operand, Var):
        return expr.operand.name, False
    return None


# ROLES FROM THE STRUCTURE

class RoleError(FunctionError):
    """A refusal by derive_roles, with the construct it concerns so that a reader can
    point at its line: `attribute` (such as function or clocked_on) and `pin`."""

    def __init__(self, where: str, cell: str, reason: str, attribute: str | None = None, pin: str | None = None):
        super().__init__(f"{where}: cell {cell}: {reason}")
        self.cell, self.reason, self.attribute, self.pin = cell, reason, attribute, pin


def derive_roles(name: str, directions: dict[str, str], outputs: tuple[Output, ...], state: State | None,
                 where: str, marks: dict | None = None) -> tuple[Pin, ...]:
    """Role and active level of every pin, from the state group and the output functions.
    `marks` holds what the file says of scan pins, pin -> (role, level or None)."""
    roles: dict[str, tuple[str, str | None]] = {}
    stored = state.variables if state else ()

    def refuse(reason: str, attribute: str | None = None, pin: str | None = None) -> RoleError:
        return RoleError(where, name, reason, attribute, pin)

    def give(pin: str, role: str, active: str | None, attribute: str, output: str | None = None) -> None:
        source = f"{attribute} of {output}" if output else attribute
        if pin in stored:
            raise refuse(f"{source} uses the stored value {pin}", attribute, output)
        if pin not in directions:
            raise refuse(f"{source} uses {pin}, which is not a declared pin", attribute, output)
        if directions[pin] not in INPUT_DIRECTIONS:
            raise refuse(f"{source} uses {pin}, which is an {directions[pin]} pin", attribute, output)
        if pin in roles and roles[pin] != (role, active):
            held, level = roles[pin]
            raise refuse(f"pin {pin} is both {held}{_level(level)} and {role}{_level(active)}", attribute, output)
        roles[pin] = (role, active)

    def single(expr: Expr, attribute: str, output: str | None = None) -> tuple[str, bool]:
        found = literal(expr)
        if found is None:
            source = f"{attribute} of {output}" if output else attribute
            raise refuse(f"{source} {expr.to_liberty()!r} is not a single pin", attribute, output)
        return found

    for pin, direction in directions.items():
        if direction not in INPUT_DIRECTIONS + OUTPUT_DIRECTIONS:
            raise refuse(f"pin {pin} has direction {direction}, which the reader does not handle", "direction", pin)

    # STATE GROUP
    if state:
        trigger = "clocked_on" if state.kind == "ff" else "enable"
        pin, plain = single(state.trigger, trigger)
        if state.kind == "ff":
            give(pin, CLOCK, RISING if plain else FALLING, trigger)
        else:
            give(pin, ENABLE, HIGH if plain else LOW, trigger)
        if state.clear is not None:
            pin, plain = single(state.clear, "clear")
            give(pin, ASYNC_CLEAR, HIGH if plain else LOW, "clear")
        if state.preset is not None:
            pin, plain = single(state.preset, "preset")
            give(pin, ASYNC_SET, HIGH if plain else LOW, "preset")
        group = "next_state" if state.kind == "ff" else "data_in"
        mux = scan_mux(state.data, stored, marks or {}, lambda reason: refuse(reason, group), group)
        if mux:
            select, active, scan_in, data_in = mux
            give(select, SCAN_ENABLE, active, group)
            give(scan_in, SCAN_DATA, None, group)
            give(data_in, DATA, None, group)
        else:
            for pin in state.data.variables():
                if pin not in stored:
                    give(pin, DATA, None, group)

    # OUTPUTS
    for output in outputs:
        if directions.get(output.pin) not in OUTPUT_DIRECTIONS:
            raise refuse(f"{output.pin} has a function but is not an output pin", "function", output.pin)
        if output.three_state is not None:
            pin, plain = single(output.three_state, "three_state", output.pin)
            give(pin, THREE_STATE_CONTROL, LOW if plain else HIGH, "three_state", output.pin)
        for pin in output.function.variables():
            if pin not in stored:
                give(pin, *roles.get(pin, (DATA, None)), "function", output.pin)

    # EVERY PIN
    pins = []
    for pin, direction in directions.items():
        if direction in OUTPUT_DIRECTIONS:
            if not any(output.pin == pin for output in outputs):
                raise refuse(f"output {pin} has no function", None, pin)
            pins.append(Pin(pin, direction, OUTPUT, None))
        else:
            pins.append(Pin(pin, direction, *roles.get(pin, (DATA, None))))     # an unused input has no arcs
    return tuple(pins)


def _level(active: str | None) -> str:
    return f" (active {active})" if active else ""


def _listed(names: list[str]) -> str:
    if not names:
        return "no pin"
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def scan_mux(data: Expr, stored: tuple[str, ...], marks: dict, refuse, group: str = "next_state") -> tuple | None:
    """(select, active level, scan data, data) of a scan mux in next_state, or None.
    The function alone cannot tell a scan mux from a data mux, nor which input is the scan
    data, so both come from the marks: pin -> (role, level or None)."""
    scan_marks = {pin: mark for pin, mark in marks.items() if mark[0] in (SCAN_DATA, SCAN_ENABLE)}
    mux = _mux(data, stored)
    if mux is None:
        if scan_marks:
            (first, (role, _)), *others = sorted(scan_marks.items())
            marked = f"pin {first} is marked {role}" + "".join(f" and pin {pin} {mark}" for pin, (mark, _) in others)
            names = [name for name in data.variables() if name not in stored]
            names += [f"the stored value {name}" for name in data.variables() if name in stored]
            raise refuse(f"{marked}, but {group} {data.to_liberty()!r} reads {_listed(names)}, "
                         f"and the reader takes a scan mux only as a 2:1 mux of pins")
        return None
    if not scan_marks:
        return None

    select, when_high, when_low = mux
    enables = [pin for pin, (role, _) in scan_marks.items() if role == SCAN_ENABLE]
    scans = [pin for pin, (role, _) in scan_marks.items() if role == SCAN_DATA]
    if enables and enables != [select]:
        raise refuse(f"scan enable {', '.join(enables)} is not the select {select} of next_state {data.to_liberty()!r}")
    if len(scans) > 1 or scans and scans[0] not in (when_high, when_low):
        raise refuse(f"scan data {', '.join(scans)} is not one input of the mux in next_state {data.to_liberty()!r}")

    marked = scan_marks.get(select, (None, None))[1]
    data_marks = [pin for pin in (when_high, when_low) if marks.get(pin, (None,))[0] == DATA]
    if not scans and len(data_marks) == 1:
        scans = [when_low if data_marks[0] == when_high else when_high]
    if scans:
        level = HIGH if scans[0] == when_high else LOW
        if marked and marked != level:
            raise refuse(f"scan enable {select} is marked active {marked} but picks the scan data {scans[0]} "
                         f"when {level}")
    elif marked:
        level = marked
    else:
        raise refuse(f"scan enable {select} is marked without its active level and no pin is marked scan data")
    scan, other = (when_high, when_low) if level == HIGH else (when_low, when_high)
    if marks.get(scan, (None,))[0] == DATA:
        raise refuse(f"pin {scan} is marked data but the scan enable {select} picks it when {level}")
    return select, level, scan, other


def _mux(data: Expr, stored: tuple[str, ...]) -> tuple | None:
    """(select, input picked when high, input picked when low) when data is a 2:1 mux of pins."""
    names = data.variables()
    if len(names) != 3 or set(names) & set(stored):
        return None
    found = []
    for select in names:
        rest = tuple(name for name in names if name != select)
        picks = []
        for level in (True, False):
            cofactor = [data._evaluate({select: level, rest[0]: a, rest[1]: b})
                        for a, b in product((False, True), repeat=2)]
            if cofactor == [False, False, True, True]:
                picks.append(rest[0])
            elif cofactor == [False, True, False, True]:
                picks.append(rest[1])
        if len(picks) == 2 and picks[0] != picks[1]:
            found.append((select, picks[0], picks[1]))
    return found[0] if len(found) == 1 else None


def cell_kind(outputs: tuple[Output, ...], state: State | None) -> str:
    if state is not None:
        return FLIP_FLOP if state.kind == "ff" else LATCH
    if any(output.three_state is not None for output in outputs):
        return THREE_STATE
    return COMBINATIONAL
