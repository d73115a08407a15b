import math
import re
from numbers import Real

from ..errors import LibertyError

INDENT = "  "

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _name(name, kind):
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise LibertyError(f"{kind} name {name!r} is not a Liberty identifier")
    return name


def number(value, spec=".6g"):
    """A finite number in the given format; anything else is an error, never a printed 'nan' or 'None'."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise LibertyError(f"{value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    return format(value, spec)


def quoted(text):
    if not isinstance(text, str):
        raise LibertyError(f"{text!r} is not a string")
    if '"' in text or "\n" in text:
        raise LibertyError(f"{text!r} cannot stand in a Liberty string")
    return f'"{text}"'


def number_list(values, spec=".6g"):
    """Numbers as one quoted Liberty string, as in index_1 ("0.1, 0.2")."""
    values = list(values)
    if not values:
        raise LibertyError("a number list is empty")
    return quoted(", ".join(number(value, spec) for value in values))


def value_text(value):
    """Text of an attribute value or group argument. A str prints as given, so a quoted
    string is made with quoted(); a bool prints as true or false and a number by number()."""
    if isinstance(value, str):
        if not value.strip() or value != value.strip() or "\n" in value:
            raise LibertyError(f"{value!r} is not a Liberty value")
        return value
    if isinstance(value, bool):
        return "true" if value else "false"
    return number(value)


def _values(name, values):
    try:
        return tuple(value_text(value) for value in values)
    except LibertyError as error:
        raise LibertyError(f"{name}: {error}") from None


class Node:
    def lines(self, depth=0):
        raise NotImplementedError

    def __str__(self):
        return render(self)


class Comment(Node):
    """/* ... */ over one line or several, each later line indented to stand under the first one's text."""

    def __init__(self, *texts):
        if not texts:
            raise LibertyError("a comment has no text")
        for text in texts:
            if not isinstance(text, str) or "*/" in text or "\n" in text:
                raise LibertyError(f"{text!r} cannot stand in a Liberty comment")
        self.texts = texts

    def lines(self, depth=0):
        indent = INDENT * depth
        lines = [f"{indent}/* {self.texts[0]}"] + [f"{indent}   {text}" for text in self.texts[1:]]
        lines[-1] += " */"
        return lines


class Attribute(Node):
    """Simple attribute: name : value;"""

    def __init__(self, name, value):
        self.name = _name(name, "attribute")
        self.value = _values(name, (value,))[0]

    def lines(self, depth=0):
        return [f"{INDENT * depth}{self.name} : {self.value};"]


class ComplexAttribute(Node):
    """Complex attribute on one line: name (arg,arg);"""

    def __init__(self, name, *args):
        self.name = _name(name, "attribute")
        if not args:
            raise LibertyError(f"complex attribute {name} has no arguments")
        self.args = _values(name, args)

    def lines(self, depth=0):
        return [f"{INDENT * depth}{self.name} ({','.join(self.args)});"]


class Values(Node):
    """Table rows, one quoted row a line:
        values ( \\
          "1, 2", \\
          "3, 4" \\
        );
    """

    def __init__(self, rows, spec=".6g", name="values"):
        self.name = _name(name, "attribute")
        rows = [list(row) for row in rows]
        if not rows or not all(rows):
            raise LibertyError(f"{name} table has no rows or an empty row")
        if len({len(row) for row in rows}) != 1:
            raise LibertyError(f"{name} table rows differ in length")
        self.rows = [number_list(row, spec) for row in rows]

    def lines(self, depth=0):
        indent = INDENT * depth
        last = len(self.rows) - 1
        rows = [f"{indent}{INDENT}{row}{',' if number < last else ''} \\" for number, row in enumerate(self.rows)]
        return [f"{indent}{self.name} ( \\", *rows, f"{indent});"]


class Group(Node):
    """name (arg, arg) { children }, each child one level further in."""

    def __init__(self, name, args=(), children=()):
        self.name = _name(name, "group")
        if args is None or isinstance(args, (str, Real)):
            args = (args,)
        self.args = _values(name, args)
        self.children = []
        self.add(*children)

    def add(self, *children):
        for child in children:
            if not isinstance(child, Node):
                raise LibertyError(f"group {self.name} cannot hold {child!r}")
            self.children.append(child)
        return self

    def lines(self, depth=0):
        indent = INDENT * depth
        lines = [f"{indent}{self.name} ({', '.join(self.args)}) {{"]
        for child in self.children:
            lines += child.lines(depth + 1)
        lines.append(f"{indent}}}")
        return lines

    def groups(self, name):
        return [child for child in self.children if isinstance(child, Group) and child.name == name]

    def attribute(self, name):
        """Printed value of a simple attribute, None when the group has none of that name."""
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                return child.value
        return None


def render(*nodes):
    if not nodes:
        raise LibertyError("nothing to render")
    lines = []
    for node in nodes:
        lines += node.lines()
    return "\n".join(lines) + "\n"
