from __future__ import annotations

import re
from pathlib import Path
from typing import NamedTuple

from ..errors import FunctionError
from .expr import And, Const, Expr, Not, Or, Var, Xor, _join
from .form import (ASYNC_CLEAR, ASYNC_SET, CLOCK, COMBINATIONAL, DATA, ENABLE, FALLING, FLIP_FLOP, HIGH, LATCH,
                   LOW, OUTPUT, RISING, SCAN_DATA, SCAN_ENABLE, Cell, Library, Output, State, cell_kind,
                   derive_roles, truth_table)
from .source import read_source

# SUBSET
VALUES = {
    "CELLTYPE": ("combinational", "latch", "flipflop"),
    "DIRECTION": ("input", "output", "none"),
    "SIGNALTYPE": ("clock", "set", "clear", "scan_enable", "scan_data", "data"),
    "POLARITY": ("high", "low", "rising_edge", "falling_edge"),
    "ACTION": ("asynchronous",),
    "VIEW": ("none",),
}
KINDS = {"combinational": COMBINATIONAL, "latch": LATCH, "flipflop": FLIP_FLOP}
ROLES = {"clock": (CLOCK, ENABLE), "set": (ASYNC_SET,), "clear": (ASYNC_CLEAR,),
         "scan_enable": (SCAN_ENABLE,), "scan_data": (SCAN_DATA,), "data": (DATA, OUTPUT)}
MARKS = {"scan_data": SCAN_DATA, "scan_enable": SCAN_ENABLE, "data": DATA}
LEVELS = {"high": HIGH, "low": LOW, "rising_edge": RISING, "falling_edge": FALLING}
LETTERS = {False: "L", True: "H", None: "X"}    # clear_preset_var values for 0, 1 and x
DECLARED = ("SIGNALTYPE", "POLARITY", "ACTION")

LEVELS_OF_KEYWORDS = {"CELL": 1, "PIN": 2, "FUNCTION": 2}     # brace depth at which each keyword stands

# TOKENS
STRUCTURE = {"{", "}", "(", ")", ";", ":", "@", ""}
OPERATORS = {"!", "&&", "||", "^"}
OUTSIDE_OPERATORS = {"~>", "&", "|", "~", "==", "!=", "?", "<", ">", "+", "-", "*", "/", "%"}     # ALF's, not ours
CHAINS = (("||", Or), ("&&", And), ("^", Xor))     # loosest first
NAME = re.compile(r"[A-Za-z_]\w*")
WORD = re.compile(r"\w+")
LEXEME = re.compile(r"(\s+)|(//[^\n]*)|(/\*.*?\*/)|(/\*)|(\w+)|(&&|\|\||~>|==|!=|.)", re.S)


class Token(NamedTuple):
    text: str
    line: int


class Refusal(Exception):
    """Ends the reading of one cell, which is then refused with this message."""


def read_alf(path) -> Library:
    path = Path(path)
    return read_alf_text(read_source(path, "ALF"), path)


def read_alf_text(text: str, path) -> Library:
    if not text.strip():
        raise FunctionError(f"{path}: the file is empty")
    tokens, line = [], 1
    for match in LEXEME.finditer(text):
        if match.lastindex == 4:
            raise FunctionError(f"{path} line {line}: comment '/*' is never closed")
        if match.lastindex >= 5:
            tokens.append(Token(match.group(), line))
        line += match.group().count("\n")

    if not tokens:
        body = text.strip()
        if body.startswith("//") and "\n" not in body:
            raise FunctionError(f"{path} line 1: the whole file is one // comment, because it has no line break, "
                                f"so it holds no LIBRARY")
        raise FunctionError(f"{path}: the file holds no LIBRARY")
    return Reader(tokens, str(path)).library()


def partners(tokens: list[Token], path: str) -> dict[int, int]:
    found, opened = {}, []
    for index, token in enumerate(tokens):
        depth = sum(tokens[start].text == "{" for start in opened)
        following = tokens[index + 1].text if index + 1 < len(tokens) else ""
        if tokens[0].text == "LIBRARY" and token.text in LEVELS_OF_KEYWORDS and (
                NAME.fullmatch(following) if token.text != "FUNCTION" else following == "{"):
            wanted = LEVELS_OF_KEYWORDS[token.text]
            if depth > wanted:
                opener = next(tokens[start] for start in reversed(opened) if tokens[start].text == "{")
                raise FunctionError(f"{path} line {token.line}: {token.text} starts inside the group opened on "
                                    f"line {opener.line}, so a '}}' is missing before it")
            if depth < wanted:
                raise FunctionError(f"{path} line {token.line}: {token.text} is outside any "
                                    f"{'LIBRARY' if wanted == 1 else 'CELL'}, so a '}}' is extra before it")
        if token.text in ("{", "("):
            opened.append(index)
        elif token.text in ("}", ")"):
            start = tokens[opened[-1]] if opened else token
            if start.text + token.text not in ("{}", "()"):
                raise FunctionError(f"{path} line {start.line}: unbalanced '{start.text}'")
            found[opened.pop()] = index
    if opened:
        raise FunctionError(f"{path} line {tokens[opened[-1]].line}: unbalanced '{tokens[opened[-1]].text}'")
    return found


def same(left: Expr, right: Expr) -> bool:
    names = tuple(sorted(set(left.variables()) | set(right.variables())))
    return truth_table(left, names) == truth_table(right, names)


class Reader:
    def __init__(self, tokens: list[Token], path: str):
        self.path = path
        self.partner = partners(tokens, path)
        self.tokens = tokens + [Token("", tokens[-1].line)]
        self.index = 0
        self.uses: dict[str, Token] = {}

    def peek(self, ahead: int = 0) -> Token:
        return self.tokens[min(self.index + ahead, len(self.tokens) - 1)]

    def take(self) -> Token:
        token = self.peek()
        self.index += 1
        return token

    def refuse(self, token: Token, reason: str) -> Refusal:
        return Refusal(f"{self.path} line {token.line}: {reason}")

    def outside(self, token: Token, construct: str) -> Refusal:
        return self.refuse(token, f"{construct} is outside the ALF subset")

    def fault(self, token: Token, reason: str) -> FunctionError:
        return FunctionError(f"{self.path} line {token.line}: {reason}")

    def unexpected(self, token: Token, wanted: str) -> Refusal:
        if token.text in OUTSIDE_OPERATORS:
            return self.outside(token, f"the '{token.text}' operator")
        if not WORD.fullmatch(token.text) and token.text not in STRUCTURE | OPERATORS:
            return self.refuse(token, f"unknown operator '{token.text}'")
        return self.refuse(token, f"expected {wanted}, found '{token.text or 'end of file'}'")

    def expect(self, text: str) -> Token:
        token = self.take()
        if token.text != text:
            raise self.unexpected(token, f"'{text}'")
        return token

    def semicolon(self, start: int, expression: bool = False) -> None:
        token = self.peek()
        if token.text == ";":
            self.take()
            return
        if token.text not in STRUCTURE and not WORD.fullmatch(token.text):
            raise self.unexpected(token, "';'")
        statement = " ".join(token.text for token in self.tokens[start:self.index])
        if expression and NAME.fullmatch(token.text) and token.line == self.tokens[self.index - 1].line:
            raise self.refuse(token, f"expected an operator or ';' after '{statement}', found '{token.text}'")
        raise self.refuse(self.tokens[self.index - 1], f"missing ';' after '{statement}'")

    # LIBRARY AND CELLS

    def library(self) -> Library:
        token, name = self.take(), self.take()
        if token.text != "LIBRARY" or not NAME.fullmatch(name.text) or self.take().text != "{":
            raise self.fault(token, f"the file holds no LIBRARY (it starts with '{token.text}')")

        library = Library(self.path)
        while self.peek().text != "}":
            keyword, name = self.take(), self.take()
            if keyword.text != "CELL" or not NAME.fullmatch(name.text) or self.peek().text != "{":
                raise self.fault(keyword, f"'{keyword.text}' in LIBRARY is outside the ALF subset")
            if name.text in library.cells or name.text in library.refused:
                raise self.fault(name, f"cell {name.text} is declared twice")
            end = self.partner[self.index]
            self.take()
            try:
                library.cells[name.text] = self.cell(name.text, keyword, end)
            except Refusal as refusal:
                library.refused[name.text] = str(refusal)
            self.index = end + 1

        self.take()
        if self.peek().text:
            raise self.fault(self.peek(), "text after the end of LIBRARY")
        return library

    def cell(self, name: str, keyword: Token, end: int) -> Cell:
        self.uses = {}
        details: dict[str, dict] = {}
        celltype, plain, branches, seen = None, [], [], set()
        while self.index < end:
            token = self.take()
            if token.text in seen:
                raise self.outside(token, f"a second {token.text}")
            if token.text == "CELLTYPE":
                celltype = (self.setting(token), token)
            elif token.text == "RESTRICT_CLASS" and self.peek().text == "{":
                self.index = self.partner[self.index] + 1
            elif token.text == "PIN":
                self.pin(details)
            elif token.text == "FUNCTION":
                plain, branches = self.function()
            else:
                raise self.outside(token, f"'{token.text}' in CELL")
            seen |= {token.text} & {"CELLTYPE", "FUNCTION"}
        return self.build(name, keyword, details, celltype, plain, branches)

    def setting(self, key: Token) -> str:
        start = self.index - 1
        self.expect("=")
        value = self.take()
        if not WORD.fullmatch(value.text):
            raise self.refuse(value, f"{key.text} has no value")
        self.semicolon(start)
        if value.text not in VALUES[key.text]:
            raise self.outside(value, f"{key.text} = {value.text}")
        return value.text

    def pin(self, details: dict) -> None:
        name = self.take()
        if not NAME.fullmatch(name.text) or name.text in details:
            raise self.refuse(name, f"PIN '{name.text}' has no name or is declared twice")
        self.expect("{")
        settings = details[name.text] = {"line": name}
        while self.peek().text != "}":
            key = self.take()
            if key.text == "ATTRIBUTE" and self.peek().text == "{":
                word = self.peek(1)
                if word.text not in ("non_inverted", "inverted") or self.peek(2).text != "}":
                    raise self.outside(word, f"ATTRIBUTE {{ {word.text} ... }}")
                settings[key.text] = (word.text, key)
                self.index += 3
            elif key.text in settings:
                raise self.outside(key, f"a second {key.text} in PIN {name.text}")
            elif key.text in VALUES and key.text != "CELLTYPE":
                settings[key.text] = (self.setting(key), key)
            else:
                raise self.outside(key, f"'{key.text}' in PIN {name.text}")
        self.take()

    # BEHAVIOR

    def function(self) -> tuple[list, list]:
        self.expect("{")
        token = self.take()
        if token.text != "BEHAVIOR":
            raise self.outside(token, f"'{token.text}' in FUNCTION")
        self.expect("{")

        plain, branches = [], []
        while self.peek().text != "}":
            if self.peek().text != "@":
                plain.append(self.assignment(False))
                continue
            if branches:
                raise self.outside(self.peek(), "a second priority block")
            self.take()
            branches.append(self.branch())
            while self.peek().text == ":":
                self.take()
                branches.append(self.branch())
        self.take()
        self.expect("}")
        return plain, branches

    def branch(self) -> tuple[bool, Expr, Token, list]:
        opening = self.expect("(")
        edge = self.peek().text in ("01", "10") and bool(NAME.fullmatch(self.peek(1).text))
        if edge:
            condition = self.unary() if self.take().text == "01" else Not(self.unary())
        else:
            condition = self.expression()
        self.expect(")")

        self.expect("{")
        assignments = []
        while self.peek().text != "}":
            assignments.append(self.assignment(True))
        self.take()
        return edge, condition, opening, assignments

    def assignment(self, in_block: bool) -> tuple[Token, Expr | None]:
        start = self.index
        target = self.take()
        if not NAME.fullmatch(target.text):
            raise self.refuse(target, f"expected a name to assign, found '{target.text}'")
        self.uses.setdefault(target.text, target)
        self.expect("=")
        value = None
        if in_block and self.peek().text in ("x", "X") and self.peek(1).text == ";":
            self.take()
        else:
            value = self.expression()
        self.semicolon(start, expression=True)
        return target, value

    def expression(self, level: int = 0) -> Expr:
        if level == len(CHAINS):
            return self.unary()
        symbol, kind = CHAINS[level]
        parts = [self.expression(level + 1)]
        while self.peek().text == symbol:
            self.take()
            parts.append(self.expression(level + 1))
        return _join(kind, parts)

    def unary(self) -> Expr:
        token = self.take()
        if token.text == "!":
            return Not(self.unary())
        if token.text == "(":
            inner = self.expression()
            self.expect(")")
            return inner
        if token.text in ("0", "1"):
            return Const(token.text == "1")
        if NAME.fullmatch(token.text):
            self.uses.setdefault(token.text, token)
            return Var(token.text)
        if WORD.fullmatch(token.text):
            raise self.outside(token, f"'{token.text}' in an expression")
        raise self.unexpected(token, "an operand")

    # INTERNAL FORM

    def build(self, name: str, keyword: Token, details: dict, celltype, plain: list, branches: list) -> Cell:
        for used, token in self.uses.items():
            if used not in details:
                hint = ", and x is allowed only as a value in the priority block" if used in ("x", "X") else ""
                raise self.refuse(token, f"{used} is used but not declared{hint}")

        # PIN KINDS
        for pin, settings in details.items():
            if "VIEW" not in settings and "DIRECTION" not in settings:
                raise self.refuse(settings["line"], f"pin {pin} has no DIRECTION")
        stored = [pin for pin, settings in details.items() if "VIEW" in settings]
        internal = {pin for pin, settings in details.items() if settings.get("DIRECTION", ("",))[0] == "none"}
        directions = {pin: settings["DIRECTION"][0] for pin, settings in details.items()
                      if pin not in stored and pin not in internal}

        # PLAIN ASSIGNMENTS
        nodes, functions = {}, {}
        for target, value in plain:
            if target.text in stored:
                raise self.outside(target, f"a plain assignment to the state variable {target.text}")
            table = nodes if target.text in internal else functions
            if target.text in table:
                raise self.refuse(target, f"second assignment to {target.text}")
            table[target.text] = value

        def expand(expr: Expr, trail: tuple = ()) -> Expr:
            if isinstance(expr, Var) and expr.name in internal:
                if expr.name not in nodes or expr.name in trail:
                    problem = "depends on itself" if expr.name in trail else "is never assigned"
                    raise self.refuse(details[expr.name]["line"], f"internal pin {expr.name} {problem}")
                return expand(nodes[expr.name], trail + (expr.name,))
            if isinstance(expr, Not):
                return Not(expand(expr.operand, trail))
            if isinstance(expr, (And, Or, Xor)):
                return _join(type(expr), [expand(part, trail) for part in expr.operands])
            return expr

        outputs = tuple(Output(pin, expand(functions[pin])) for pin in directions if pin in functions)
        state = self.state(branches, stored, details, expand) if branches else None

        # ROLES
        marks = {}
        for pin, settings in details.items():
            signal, polarity = (settings.get(key, (None,))[0] for key in ("SIGNALTYPE", "POLARITY"))
            if signal in MARKS and directions.get(pin) == "input":
                role = MARKS[signal]
                marks[pin] = (role, {"high": HIGH, "low": LOW}.get(polarity) if role == SCAN_ENABLE else None)
        try:
            pins = derive_roles(name, directions, outputs, state, f"{self.path} line {keyword.line}", marks)
        except FunctionError as error:
            raise Refusal(str(error)) from None
        kind = cell_kind(outputs, state)
        if celltype and KINDS[celltype[0]] != kind:
            raise self.refuse(celltype[1], f"CELLTYPE = {celltype[0]} but the function makes a {kind} cell")

        # DECLARED SIGNALS
        for pin in pins:
            declared = {key: value for key, value in details[pin.name].items() if key in DECLARED}
            signal, polarity, action = (declared.get(key, (None,))[0] for key in DECLARED)
            if (signal and pin.role not in ROLES[signal] or polarity and LEVELS[polarity] != pin.active
                    or action and pin.role not in (ASYNC_SET, ASYNC_CLEAR)):
                text = ", ".join(f"{key} = {value}" for key, (value, _) in declared.items())
                level = f" (active {pin.active})" if pin.active else ""
                raise self.refuse(next(iter(declared.values()))[1],
                                  f"pin {pin.name} is declared {text} but the function makes it {pin.role}{level}")

        return Cell(name, kind, pins, outputs, state, source=f"{self.path} line {keyword.line}")

    def state(self, branches: list, stored: list, details: dict, expand) -> State:
        # BRANCH SHAPES
        shaped = []
        for index, (edge, condition, token, assignments) in enumerate(branches):
            for target, _ in assignments:
                if target.text not in stored:
                    raise self.outside(target, f"an assignment to {target.text} in the priority block")
            values = {target.text: value for target, value in assignments}
            if len(stored) != 2 or len(values) != 2:
                raise self.outside(token, "a branch that does not assign both a state variable and its complement")
            if index == len(branches) - 1:
                if None in values.values():
                    raise self.outside(token, "x in the last branch of the priority block")
            elif edge:
                raise self.outside(token, "an edge condition before the last branch")
            elif any(value is not None and not isinstance(value, Const) for value in values.values()):
                raise self.outside(token, "a value other than 0, 1 or x before the last branch")
            shaped.append((expand(condition), token, values))

        # STORED VALUE AND COMPLEMENT
        trigger, token, last = shaped.pop()
        first, second = stored
        other = {first: second, second: first, None: None}

        # ATTRIBUTE decides, else the variable whose partner is written as ! ( its value )
        marks = {details[pin]["ATTRIBUTE"][0]: pin for pin in stored if "ATTRIBUTE" in details[pin]}
        written = [other[pin] for pin in stored if last[pin] == Not(last[other[pin]])]
        plain = marks.get("non_inverted") or other[marks.get("inverted")] or (written[0] if len(written) == 1 else None)
        if plain is None or len(marks) < sum("ATTRIBUTE" in details[pin] for pin in stored):
            raise self.refuse(token, f"cannot tell which of {first} and {second} holds the stored value")
        inverted = other[plain]
        data = expand(last[plain])
        if not same(expand(last[inverted]), Not(data)):
            raise self.refuse(token, f"{inverted} = {last[inverted]} is not the complement of {plain} = {last[plain]}")

        # CLEAR AND PRESET
        found = {}
        for condition, token, values in shaped:
            bits = tuple(None if values[pin] is None else values[pin].value for pin in (plain, inverted))
            slot = {(False, True): "clear", (True, False): "preset"}.get(bits, "both")
            if slot in found:
                raise self.outside(token, f"a second {slot} branch")
            found[slot] = (condition, token, tuple(LETTERS[bit] for bit in bits))

        clear, preset = (found[slot][0] if slot in found else None for slot in ("clear", "preset"))
        if "both" in found:
            condition, token, _ = found["both"]
            if clear is None or preset is None:
                raise self.refuse(token, "a branch with both variables alike needs a clear and a preset branch")
            if not same(condition, _join(And, [clear, preset])):
                raise self.refuse(token, f"condition {condition} is not the clear and the preset together")

        # the first of the clear, preset and both branches wins when clear and preset are both active
        both = next(iter(found.values()))[2] if clear is not None and preset is not None else None
        kind = "ff" if branches[-1][0] else "latch"
        return State(kind, (plain, inverted), trigger, data, clear, preset, both)
