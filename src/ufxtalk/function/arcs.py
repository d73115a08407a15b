from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from ..errors import FunctionError
from .expr import MAX_INPUTS, NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE, Expr, when_text
from .form import ASYNC_CLEAR, ASYNC_SET, ENABLE, HIGH, LOW, OUTPUT, Cell, Pin

FLOATING = "floating"
FOLLOWS = "not forced (follows other inputs)"
MAY_FLOAT = "not forced (can float)"
LOW_GOING = "low-going"
HIGH_GOING = "high-going"
BOTH = "both"

_LETTERS = {"L": False, "H": True, "X": None}
_LEVEL_SENSITIVE = (ASYNC_SET, ASYNC_CLEAR, ENABLE)


@dataclass(frozen=True)
class ArcState:
    values: tuple[tuple[str, bool], ...]    # every other input, and the stored value before the edge
    input_edge: str                         # rise or fall
    output_edge: str                        # the Liberty table it fills: for a disable arc, rise is 0 to Z

    def when(self) -> str:
        return when_text(self.values)

    def dict(self) -> dict[str, bool]:
        return dict(self.values)


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    timing_sense: str
    states: tuple[ArcState, ...]


@dataclass(frozen=True)
class Force:
    pin: str        # async set or clear
    output: str
    level: str      # high, low, or why the pin does not force the output

    def text(self) -> str:
        return f"{self.output} {self.level}"


@dataclass(frozen=True)
class Holding:
    pin: str
    level: str                              # high, low or floating
    values: tuple[tuple[str, bool], ...]    # every input, and the stored value

    def when(self) -> str:
        return when_text(self.values)


# CELL BEHAVIOUR

class _Behaviour:
    """Steady states of a cell and its response to one input edge. Stored values are
    pairs (IQ, IQN), because clear and preset together may set both alike; None is X."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.state = cell.state
        self.inputs = cell.inputs
        if len(self.inputs) + (1 if self.state else 0) > MAX_INPUTS:
            raise FunctionError(f"{cell.source}: cell {cell.name} has {len(self.inputs)} inputs, "
                                f"more than the {MAX_INPUTS} that the reader enumerates")

    def _forced(self, values: dict) -> tuple | None:
        state = self.state
        clear = state.clear is not None and state.clear._evaluate(values)
        preset = state.preset is not None and state.preset._evaluate(values)
        if clear and preset:
            both = state.both or ("X", "X")
            return _LETTERS[both[0]], _LETTERS[both[1]]
        if clear:
            return False, True
        if preset:
            return True, False
        return None

    def _data(self, values: dict, pair: tuple) -> tuple:
        value = _evaluate(self.state.data, self._with(values, pair))
        return (None, None) if value is None else (value, not value)

    def _with(self, values: dict, pair: tuple | None) -> dict:
        if not self.state:
            return values
        return {**values, self.state.variables[0]: pair[0], self.state.variables[1]: pair[1]}

    def settle(self, values: dict, pair: tuple) -> tuple:
        forced = self._forced(values)
        if forced:
            return forced
        if self.state.kind == "latch" and self.state.trigger._evaluate(values):
            return self._data(values, pair)
        return pair

    def steady_states(self):
        """(input values, stored pair) of every state the cell can rest in."""
        seen = set()
        for bits in product((False, True), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, bits))
            if not self.state:
                yield values, None
                continue
            for stored in (False, True):
                pair = self.settle(values, (stored, not stored))
                key = (bits, pair)
                if key not in seen:
                    seen.add(key)
                    yield values, pair

    def after_edge(self, before: dict, after: dict, pair: tuple) -> tuple:
        if not self.state:
            return None
        forced = self._forced(after)
        if forced:
            return forced
        trigger = self.state.trigger
        if self.state.kind == "ff":
            if not trigger._evaluate(before) and trigger._evaluate(after):
                return self._data(before, pair)
            return pair
        if trigger._evaluate(after):
            return self._data(after, pair)
        return pair

    def output(self, name: str, values: dict, pair: tuple | None):
        output = self.cell.output(name)
        values = self._with(values, pair)
        if output.three_state is not None and _evaluate(output.three_state, values):
            return "Z"
        return _evaluate(output.function, values)

    def stored_values(self, pair: tuple | None) -> tuple[tuple[str, bool], ...]:
        if pair is None:
            return ()
        if pair[0] is not None and pair[1] == (not pair[0]):
            return ((self.state.variables[0], pair[0]),)
        return tuple((name, value) for name, value in zip(self.state.variables, pair) if value is not None)


def _evaluate(expr: Expr, values: dict):
    if any(values.get(name) is None for name in expr.variables()):
        return None
    return expr._evaluate(values)


# ARCS

def cell_arcs(cell: Cell) -> tuple[Arc, ...]:
    """Every arc of the cell, each with every side state under which an edge of its
    related pin changes its output."""
    behaviour = _Behaviour(cell)
    found: dict[tuple[str, str, str], list[ArcState]] = {}
    outputs = [output.pin for output in cell.outputs]

    for values, pair in behaviour.steady_states():
        for related in cell.inputs:
            after = {**values, related: not values[related]}
            new_pair = behaviour.after_edge(values, after, pair)
            input_edge = "rise" if after[related] else "fall"
            side = tuple(sorted((name, value) for name, value in values.items() if name != related))
            side += behaviour.stored_values(pair)
            for pin in outputs:
                old = behaviour.output(pin, values, pair)
                new = behaviour.output(pin, after, new_pair)
                if old is None or new is None or old == new:
                    continue
                timing_type, output_edge = _classify(cell, related, input_edge, old, new)
                found.setdefault((related, pin, timing_type), []).append(ArcState(side, input_edge, output_edge))

    arcs = []
    for (related, pin, timing_type), states in sorted(found.items(), key=_arc_order(cell)):
        states = tuple(sorted(states, key=lambda state: (state.input_edge != "rise", state.values)))
        arcs.append(Arc(related, pin, timing_type, _sense(timing_type, states), states))
    return tuple(arcs)


def _classify(cell: Cell, related: str, input_edge: str, old, new) -> tuple[str, str]:
    if old == "Z":
        return "three_state_enable", "rise" if new else "fall"
    if new == "Z":
        return "three_state_disable", "fall" if old else "rise"
    output_edge = "rise" if new else "fall"
    state = cell.state
    if state and related in state.trigger.variables():
        return ("rising_edge" if input_edge == "rise" else "falling_edge"), output_edge
    # The type follows the output, as in the kit's libraries: RESET_B of sg13g2_dfrbp_1 makes
    # a clear arc to Q and a preset arc to Q_N, and the release of RESET_B through the open
    # latch of sg13g2_dllrq_1 is a preset arc.
    if cell.pin(related).role in (ASYNC_CLEAR, ASYNC_SET):
        return ("preset" if new else "clear"), output_edge
    return "combinational", output_edge


def _sense(timing_type: str, states: tuple[ArcState, ...]) -> str:
    if timing_type.startswith("three_state"):
        edges = {state.input_edge for state in states}
        if len(edges) != 1:
            return NON_UNATE
        return POSITIVE_UNATE if edges == {"rise"} else NEGATIVE_UNATE
    senses = {state.input_edge == state.output_edge for state in states}
    if len(senses) != 1:
        return NON_UNATE
    return POSITIVE_UNATE if senses == {True} else NEGATIVE_UNATE


def _arc_order(cell: Cell):
    pins = [pin.name for pin in cell.pins]
    order = ("combinational", "rising_edge", "falling_edge", "clear", "preset",
             "three_state_enable", "three_state_disable")
    return lambda item: (pins.index(item[0][1]), pins.index(item[0][0]), order.index(item[0][2]))


# HOLDING STATES

def holding_states(cell: Cell) -> tuple[Holding, ...]:
    """Every input and stored state that holds each output high or low, and those that
    leave a three-state output floating. A state whose output is X holds nothing."""
    behaviour = _Behaviour(cell)
    held = []
    for values, pair in behaviour.steady_states():
        state = tuple(sorted(values.items())) + behaviour.stored_values(pair)
        for output in cell.outputs:
            level = behaviour.output(output.pin, values, pair)
            if level is None:
                continue
            held.append(Holding(output.pin, FLOATING if level == "Z" else HIGH if level else LOW, state))
    order = (HIGH, LOW, FLOATING)
    pins = [pin.name for pin in cell.pins]
    return tuple(sorted(held, key=lambda item: (pins.index(item.pin), order.index(item.level), item.values)))


# ASYNC PINS

def async_forces(cell: Cell) -> tuple[Force, ...]:
    """Level at which each async set or clear holds each output while the other async pins are
    inactive. Liberty's clear resets the first state variable, which some libraries make the
    inverted one (IQN), so the role alone can be read the wrong way round."""
    behaviour = _Behaviour(cell)
    asynchronous = [pin for pin in cell.pins if pin.role in (ASYNC_SET, ASYNC_CLEAR)]
    forces = []
    for pin in asynchronous:
        wanted = {other.name: (other.active == HIGH) == (other.name == pin.name) for other in asynchronous}
        levels: dict[str, set] = {output.pin: set() for output in cell.outputs}
        for values, pair in behaviour.steady_states():
            if any(values[name] != level for name, level in wanted.items()):
                continue
            for output in levels:
                levels[output].add(behaviour.output(output, values, pair))
        for output, found in levels.items():
            if found == {True}:
                level = HIGH
            elif found == {False}:
                level = LOW
            else:
                level = MAY_FLOAT if "Z" in found else FOLLOWS
            forces.append(Force(pin.name, output, level))
    return tuple(forces)


# RECEIVER PINS

def inactive_level(pin: Pin) -> str | None:
    """The level at which a level-sensitive pin leaves the cell alone."""
    if pin.role in _LEVEL_SENSITIVE:
        return LOW if pin.active == HIGH else HIGH
    return None


def sensitive_polarity(pin: Pin, held: str) -> str:
    """Glitch direction that can upset a receiver pin held at `held`. A level-sensitive
    pin is upset by a glitch away from its held level; any other input by both."""
    if pin.role == OUTPUT:
        raise FunctionError(f"pin {pin.name} is an output, not a receiver")
    if held not in (HIGH, LOW):
        raise FunctionError(f"held level of pin {pin.name} must be {HIGH} or {LOW}, not {held!r}")
    if pin.role in _LEVEL_SENSITIVE:
        return LOW_GOING if held == HIGH else HIGH_GOING
    return BOTH
