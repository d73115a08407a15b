from __future__ import annotations

import re
from abc import ABC, abstractmethod
from dataclasses import dataclass
from functools import reduce
from itertools import product
from operator import xor
from typing import Iterable, Mapping, NamedTuple

from ..errors import FunctionError

POSITIVE_UNATE = "positive_unate"
NEGATIVE_UNATE = "negative_unate"
NON_UNATE = "non_unate"

MAX_INPUTS = 12  # truth table doubles per input


# EXPRESSION TREE

class Expr(ABC):
    precedence = 4

    def variables(self) -> tuple[str, ...]:
        names: set[str] = set()
        self._collect(names)
        return tuple(sorted(names))

    def evaluate(self, values: Mapping[str, bool]) -> bool:
        missing = [name for name in self.variables() if name not in values]
        if missing:
            listed = ", ".join(repr(name) for name in missing)
            raise FunctionError(f"no value given for input {listed} of {self.to_liberty()!r}")
        return self._evaluate(values)

    def __str__(self) -> str:
        return self.to_liberty()

    @abstractmethod
    def to_liberty(self) -> str: ...

    @abstractmethod
    def _collect(self, names: set[str]) -> None: ...

    @abstractmethod
    def _evaluate(self, values: Mapping[str, bool]) -> bool: ...


def _wrap(child: Expr, level: int) -> str:
    text = child.to_liberty()
    return f"({text})" if child.precedence < level else text


@dataclass(frozen=True)
class Const(Expr):
    value: bool

    def to_liberty(self) -> str:
        return "1" if self.value else "0"

    def _collect(self, names: set[str]) -> None:
        pass

    def _evaluate(self, values: Mapping[str, bool]) -> bool:
        return self.value


@dataclass(frozen=True)
class Var(Expr):
    name: str

    def to_liberty(self) -> str:
        return self.name

    def _collect(self, names: set[str]) -> None:
        names.add(self.name)

    def _evaluate(self, values: Mapping[str, bool]) -> bool:
        return bool(values[self.name])


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def to_liberty(self) -> str:
        return "!" + _wrap(self.operand, self.precedence)

    def _collect(self, names: set[str]) -> None:
        self.operand._collect(names)

    def _evaluate(self, values: Mapping[str, bool]) -> bool:
        return not self.operand._evaluate(values)


@dataclass(frozen=True)
class _Chain(Expr):
    operands: tuple[Expr, ...]

    symbol = ""

    def __post_init__(self) -> None:
        if len(self.operands) < 2:
            raise ValueError(f"{type(self).__name__} needs at least two operands")

    def to_liberty(self) -> str:
        return self.symbol.join(_wrap(operand, self.precedence) for operand in self.operands)

    def _collect(self, names: set[str]) -> None:
        for operand in self.operands:
            operand._collect(names)


class Xor(_Chain):
    precedence = 3
    symbol = "^"

    def _evaluate(self, values: Mapping[str, bool]) -> bool:
        return reduce(xor, (operand._evaluate(values) for operand in self.operands))


class And(_Chain):
    precedence = 2
    symbol = "&"

    def _evaluate(self, values: Mapping[str, bool]) -> bool:
        return all(operand._evaluate(values) for operand in self.operands)


class Or(_Chain):
    precedence = 1
    symbol = "|"

    def _evaluate(self, values: Mapping[str, bool]) -> bool:
        return any(operand._evaluate(values) for operand in self.operands)


def _join(kind: type[_Chain], parts: list[Expr]) -> Expr:
    if len(parts) == 1:
        return parts[0]

    # splice parenthesised runs of the same operator so the tree stays flat
    operands: list[Expr] = []
    for part in parts:
        operands.extend(part.operands if type(part) is kind else (part,))
    return kind(tuple(operands))


# PARSER

class _Token(NamedTuple):
    kind: str
    text: str
    position: int


_SYMBOLS = {
    "!": "not", "'": "postfix",
    "*": "and", "&": "and",
    "+": "or", "|": "or",
    "^": "xor",
    "(": "open", ")": "close",
}
_OPERAND_START = {"name", "const", "not", "open"}
_WORD = re.compile(r"[A-Za-z0-9_]+")


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.index = 0

        # strip the quotes Liberty keeps around the string, keeping columns true to the original
        start = len(text) - len(text.lstrip())
        stop = len(text.rstrip())
        if stop - start >= 2 and text[start] == '"' and text[stop - 1] == '"':
            start += 1
            stop -= 1
        self.tokens = self._tokenise(start, stop)

    def error(self, reason: str, position: int | None = None) -> FunctionError:
        where = "" if position is None else f", column {position + 1}"
        return FunctionError(f"bad function {self.text!r}{where}: {reason}")

    def _tokenise(self, start: int, stop: int) -> list[_Token]:
        tokens = []
        i = start
        while i < stop:
            char = self.text[i]
            if char.isspace():
                i += 1
                continue
            if char in _SYMBOLS:
                tokens.append(_Token(_SYMBOLS[char], char, i))
                i += 1
                continue

            match = _WORD.match(self.text, i, stop)
            if match is None:
                raise self.error(f"unknown character {char!r}", i)
            word = match.group()
            if word in ("0", "1"):
                tokens.append(_Token("const", word, i))
            elif word[0].isdigit():
                raise self.error(f"name {word!r} starts with a digit", i)
            else:
                tokens.append(_Token("name", word, i))
            i = match.end()

        tokens.append(_Token("end", "", stop))
        return tokens

    def peek(self) -> _Token:
        return self.tokens[self.index]

    def take(self) -> _Token:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse(self) -> Expr:
        if self.peek().kind == "end":
            raise self.error("the function is empty")
        expr = self.parse_or()
        token = self.peek()
        if token.kind != "end":
            raise self.error(f"{token.text!r} has no matching '('", token.position)
        return expr

    # GRAMMAR LEVELS

    def parse_or(self) -> Expr:
        parts = [self.parse_and()]
        while self.peek().kind == "or":
            self.take()
            parts.append(self.parse_and())
        return _join(Or, parts)

    def parse_and(self) -> Expr:
        parts = [self.parse_xor()]
        while True:
            kind = self.peek().kind
            if kind == "and":
                self.take()
            elif kind not in _OPERAND_START:
                break
            parts.append(self.parse_xor())
        return _join(And, parts)

    def parse_xor(self) -> Expr:
        parts = [self.parse_unary()]
        while self.peek().kind == "xor":
            self.take()
            parts.append(self.parse_unary())
        return _join(Xor, parts)

    def parse_unary(self) -> Expr:
        if self.peek().kind == "not":
            self.take()
            return Not(self.parse_unary())
        operand = self.parse_primary()
        while self.peek().kind == "postfix":
            self.take()
            operand = Not(operand)
        return operand

    def parse_primary(self) -> Expr:
        token = self.peek()
        if token.kind == "name":
            self.take()
            return Var(token.text)
        if token.kind == "const":
            self.take()
            return Const(token.text == "1")
        if token.kind == "open":
            self.take()
            inner = self.parse_or()
            if self.peek().kind != "close":
                raise self.error("'(' is never closed", token.position)
            self.take()
            return inner
        raise self.operand_error(token)

    def operand_error(self, token: _Token) -> FunctionError:
        previous = self.tokens[self.index - 1] if self.index else None

        if token.kind == "end":
            if previous.kind == "open":
                return self.error("'(' is never closed", previous.position)
            return self.error(f"dangling {previous.text!r}", previous.position)

        if token.kind == "close":
            if previous is None:
                return self.error("')' has no matching '('", token.position)
            if previous.kind == "open":
                return self.error("empty parentheses", previous.position)
            return self.error(f"dangling {previous.text!r}", previous.position)

        if previous is None or previous.kind == "open":
            return self.error(f"{token.text!r} has no left operand", token.position)
        return self.error(f"{previous.text!r} and {token.text!r} in a row", token.position)


def parse(text: str) -> Expr:
    return _Parser(text).parse()


# SENSITISATION

def when_text(values) -> str:
    """Liberty when string of (name, level) pairs."""
    return "&".join(name if value else f"!{name}" for name, value in values)


@dataclass(frozen=True)
class SideState:
    values: tuple[tuple[str, bool], ...]
    sense: str

    def __post_init__(self) -> None:
        if self.sense not in (POSITIVE_UNATE, NEGATIVE_UNATE):
            raise ValueError(f"side state sense must be {POSITIVE_UNATE!r} or {NEGATIVE_UNATE!r}, not {self.sense!r}")
        ordered = tuple(sorted((name, bool(value)) for name, value in self.values))
        object.__setattr__(self, "values", ordered)

    def when(self) -> str:
        return when_text(self.values)

    def dict(self) -> dict[str, bool]:
        return dict(self.values)


def sensitise(expr: Expr, pin: str) -> list[SideState]:
    names = expr.variables()
    if pin not in names:
        raise FunctionError(f"{pin!r} is not an input of {expr.to_liberty()!r}")
    if len(names) > MAX_INPUTS:
        raise FunctionError(
            f"{expr.to_liberty()!r} has {len(names)} inputs; sensitisation handles at most {MAX_INPUTS}"
        )

    # product() counts with the first name as the most significant bit
    others = tuple(name for name in names if name != pin)
    states = []
    for bits in product((False, True), repeat=len(others)):
        values = dict(zip(others, bits))
        values[pin] = True
        high = expr._evaluate(values)
        values[pin] = False
        low = expr._evaluate(values)
        if high != low:
            sense = POSITIVE_UNATE if high else NEGATIVE_UNATE
            states.append(SideState(tuple(zip(others, bits)), sense))
    return states


def timing_sense(states: Iterable[SideState]) -> str:
    senses = {state.sense for state in states}
    if not senses:
        raise FunctionError("no side states given, so the pin never reaches the output")
    if len(senses) == 1:
        return senses.pop()
    return NON_UNATE
