from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ..errors import FunctionError
from .expr import parse
from .form import (BOTH_ACTIVE_VALUES, DATA, HIGH, LOW, SCAN_DATA, SCAN_ENABLE, Cell, Library, Output, RoleError,
                   State, cell_kind, derive_roles)
from .source import read_source

_UNHANDLED_GROUPS = {"statetable", "ff_bank", "latch_bank", "bus", "bundle", "mode_definition"}
_STATE_GROUPS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
_STATE_ATTRIBUTES = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
_FUNCTION_ATTRIBUTES = {"clocked_on", "next_state", "clocked_on_also", "enable", "data_in", "enable_also",
                        *_STATE_ATTRIBUTES}     # the rest, such as power_down_function, leave the function alone

# What a file says of scan pins, as (role, level). nextstate_type gives no level, and
# test_cell's signal_type does.
_NEXTSTATE_MARKS = {"data": (DATA, None), "scan_in": (SCAN_DATA, None), "scan_enable": (SCAN_ENABLE, None)}
_TEST_MARKS = {"test_scan_in": (SCAN_DATA, None), "test_scan_in_inverted": (SCAN_DATA, None),
               "test_scan_enable": (SCAN_ENABLE, HIGH), "test_scan_enable_inverted": (SCAN_ENABLE, LOW)}


def read_liberty(path, cells=None) -> Library:
    path = Path(path)
    return read_liberty_text(read_source(path, "Liberty"), str(path), tuple(sorted(cells)) if cells else None)


@lru_cache(maxsize=8)
def read_liberty_text(text: str, path: str = "<text>", cells: tuple[str, ...] | None = None) -> Library:
    from liberty.parser import LibertyParser

    if not text.strip():
        raise FunctionError(f"{path}: the file is empty")
    lines = _Lines(text, path)
    lines.check_braces()
    parser = LibertyParser()
    if cells:
        parser.set_cell_name_filter(lambda name: _plain(name) in cells)
    try:
        library = parser.parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        where = f"{path} line {min(line + 1, len(lines.lines))}" if line is not None else path
        reason = getattr(error, "e", error)
        raise FunctionError(f"{where}: Liberty does not parse ({type(reason).__name__}: {reason})") from None

    result = Library(path)
    for group in library.get_groups("cell"):
        name = _plain(group.args[0]) if group.args else ""
        if name in result.cells or name in result.refused:
            result.cells.pop(name, None)
            result.refused[name] = f"{lines.find(name, None, second=True)}: cell {name} is declared twice"
            continue
        try:
            result.cells[name] = _cell(group, name, lines)
        except FunctionError as error:
            result.refused[name] = str(error)
    if cells:
        for name in cells:
            if name not in result.cells and name not in result.refused:
                raise FunctionError(f"{path}: no cell {name}")
    return result


# LINE NUMBERS

class _Lines:
    """Lines of the cells and of the constructs inside them, for messages, because
    liberty-parser keeps none."""

    def __init__(self, text: str, path: str):
        self.text = text
        self.path = path
        self.lines = text.removesuffix("\n").split("\n")     # splitlines would also break at form feeds
        self.cells: dict[str, list[int]] = {}
        for match in re.finditer(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)', text):
            self.cells.setdefault(match.group(1), []).append(text.count("\n", 0, match.start()))

    def find(self, cell: str, *patterns: str | None, second: bool = False) -> str:
        starts = self.cells.get(cell)
        if not starts:
            return self.path
        start = starts[1 if second and len(starts) > 1 else 0]
        found = start
        for pattern in filter(None, patterns):
            regex = re.compile(pattern)
            for number in range(found, len(self.lines)):
                if number > start and re.match(r"\s*cell\s*\(", self.lines[number]):
                    break
                if regex.search(self.lines[number]):
                    found = number
                    break
        return f"{self.path} line {found + 1}"

    def check_braces(self) -> None:
        """Names the group of an unbalanced brace. The first closing brace that is indented
        differently from the line that opened its group shows where one is missing or extra."""
        stack, pairs, extra = [], [], []
        for match in re.finditer(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]', self.text, re.S):
            if match.group() == "{":
                stack.append(match.start())
            elif match.group() == "}":
                if stack:
                    pairs.append((match.start(), stack.pop()))
                else:
                    extra.append(match.start())
        if not stack and not extra:
            return
        for closed, opened in sorted(pairs):
            if self._indent(opened) != self._indent(closed):
                raise FunctionError(f"{self.path} line {self._line(opened)}: group '{self._head(opened)}' is "
                                    f"not closed at its own indentation, so a brace is missing or extra by line "
                                    f"{self._line(closed)}")
        if extra:
            raise FunctionError(f"{self.path} line {self._line(extra[0])}: '}}' closes no group")
        raise FunctionError(f"{self.path} line {self._line(stack[-1])}: group '{self._head(stack[-1])}' "
                            f"is never closed")

    def _line(self, offset: int) -> int:
        return self.text.count("\n", 0, offset) + 1

    def _indent(self, offset: int) -> int:
        line = self.lines[self._line(offset) - 1]
        return len(line) - len(line.lstrip())

    def _head(self, offset: int) -> str:
        return self.lines[self._line(offset) - 1].strip().rstrip("{").strip()


# CELL

def _cell(group, name: str, lines: _Lines) -> Cell:
    where = lines.find(name)

    def fail(reason: str, *patterns: str) -> FunctionError:
        return FunctionError(f"{lines.find(name, *patterns)}: cell {name}: {reason}")

    # GROUPS
    states, marks = [], {}
    for child in group.groups:
        kind = child.group_name
        if kind in _UNHANDLED_GROUPS:
            raise fail(f"group {kind} is not handled by the function reader", rf"\b{kind}\s*\(")
        if kind in _STATE_GROUPS:
            states.append(child)
        if kind == "test_cell":
            for pin in child.get_groups("pin"):
                mark = _TEST_MARKS.get(_attribute(pin, "signal_type", fail))
                for pin_name in map(_plain, pin.args):
                    if mark:
                        marks[pin_name] = mark
    if len(states) > 1:
        raise fail("more than one ff or latch group", r"\b(ff|latch)\s*\(")
    state = _state(states[0], fail) if states else None

    # PINS
    directions, outputs = {}, []
    for pin in group.get_groups("pin"):
        for pin_name in map(_plain, pin.args):
            located = rf'\bpin\s*\([^)]*\b{re.escape(pin_name)}\b'

            def attribute(key):
                return _attribute(pin, key, lambda reason: fail(f"pin {pin_name}: {reason}", located, rf"\b{key}\s*:"))

            direction = attribute("direction")
            if direction is None:
                raise fail(f"pin {pin_name} has no direction", located)
            if pin_name in directions:
                raise fail(f"pin {pin_name} is declared twice", located)
            directions[pin_name] = direction
            nextstate = attribute("nextstate_type")
            if nextstate in _NEXTSTATE_MARKS:
                role, level = _NEXTSTATE_MARKS[nextstate]
                test_role, test_level = marks.get(pin_name, (role, level))
                if test_role != role:
                    raise fail(f"pin {pin_name} has nextstate_type {nextstate} but test_cell makes it {test_role}",
                               located)
                marks[pin_name] = (role, level or test_level)

            function = attribute("function")
            three_state = attribute("three_state")
            if function is None:
                if three_state is not None:
                    raise fail(f"pin {pin_name} has three_state but no function", located)
                continue
            parsed = {}
            for key, text in (("function", function), ("three_state", three_state)):
                try:
                    parsed[key] = None if text is None else parse(text)
                except FunctionError as error:
                    raise fail(f"pin {pin_name}: {error}", located, rf"\b{key}\s*:") from None
            outputs.append(Output(pin_name, parsed["function"], parsed["three_state"]))

    # ROLES
    outputs = tuple(outputs)
    try:
        pins = derive_roles(name, directions, outputs, state, where, marks)
    except RoleError as error:
        patterns = []
        if error.pin:
            patterns.append(rf'\bpin\s*\([^)]*\b{re.escape(error.pin)}\b')
        elif error.attribute and state is not None:
            patterns.append(rf"\b{state.kind}\s*\(")
        if error.attribute:
            patterns.append(rf"\b{error.attribute}\s*:")
        raise fail(error.reason, *patterns) from None
    return Cell(name, cell_kind(outputs, state), pins, outputs, state, where)


def _state(group, fail) -> State:
    kind = group.group_name
    located = rf"\b{kind}\s*\("
    variables = tuple(_plain(arg) for arg in group.args)
    if len(variables) != 2 or not all(variables):
        raise fail(f"{kind} group must name two state variables, not {list(variables)}", located)

    trigger_name, data_name = _STATE_GROUPS[kind]
    handled = (trigger_name, data_name) + _STATE_ATTRIBUTES
    for attribute in group.attributes:
        if attribute.name in _FUNCTION_ATTRIBUTES and attribute.name not in handled:
            raise fail(f"{kind} attribute {attribute.name} is not handled by the function reader", located,
                       rf"\b{attribute.name}\s*:")

    found = {}
    for key in (trigger_name, data_name, "clear", "preset"):
        text = _attribute(group, key, lambda reason: fail(f"{kind} {reason}", located, rf"\b{key}\s*:"))
        if text is None:
            if key in (trigger_name, data_name):
                raise fail(f"{kind} group has no {key}", located)
            continue
        try:
            found[key] = parse(text)
        except FunctionError as error:
            raise fail(f"{kind} {key}: {error}", located, rf"\b{key}\s*:") from None

    both = None
    letters = tuple(_attribute(group, f"clear_preset_var{number}", fail) for number in (1, 2))
    if any(letter is not None for letter in letters):
        if "clear" not in found or "preset" not in found:
            raise fail(f"{kind} group has clear_preset_var without both clear and preset", located,
                       r"clear_preset_var")
        if any(letter not in BOTH_ACTIVE_VALUES for letter in letters):
            raise fail(f"clear_preset_var values {letters} are not among {BOTH_ACTIVE_VALUES}", located,
                       r"clear_preset_var")
        both = letters
    return State(kind, variables, found[trigger_name], found[data_name],
                 found.get("clear"), found.get("preset"), both)


def _attribute(group, name: str, fail) -> str | None:
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1:
        raise fail(f"{name} is given {len(values)} times")
    return _plain(values[0])


def _plain(value) -> str:
    text = re.sub(r"\\\r?\n", " ", str(value)).strip()     # Liberty's line continuation
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "\"'":
        text = text[1:-1]
    return text
