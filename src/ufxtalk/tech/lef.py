import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import NetError
from ..files import read_text


@dataclass(frozen=True)
class RoutingRule:
    layer: str
    min_width: float        # um
    widths: tuple           # WIDTH entries of the table rows, um
    lengths: tuple          # PARALLELRUNLENGTH entries of the columns, um
    spacings: tuple         # spacings[row][column], um

    def min_spacing(self, width_a, width_b, parallel_length):
        for name, value in (("width", width_a), ("width", width_b), ("parallel run", parallel_length)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise NetError(f"{self.layer}: {name} {value!r} is not a length")
        if width_a <= 0 or width_b <= 0:
            raise NetError(f"{self.layer}: wire widths must be positive ({width_a}, {width_b})")

        # The first row and column apply even where their entry is not below the value.
        width = max(width_a, width_b)
        row = max(index for index, entry in enumerate(self.widths) if index == 0 or entry < width)
        column = max(index for index, entry in enumerate(self.lengths)
                     if index == 0 or entry < parallel_length)
        return self.spacings[row][column]


def tech_lef_path(kit):
    return kit.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def _lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"{what} {path} is missing")
    return path, [line.split("#", 1)[0] for line in read_text(path, NetError, "tech LEF").splitlines()]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise NetError(f"{where}: '{text}' is not a length")
    return value


# TOP-LEVEL BLOCKS

UNNAMED_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SITE", "MACRO"}


def _blocks(path, lines, wanted):
    """Top-level blocks of one kind, name -> [(line number, line)]. Other blocks are passed
    over whole, because vias and property definitions hold LAYER and MACRO lines of their own."""
    blocks = {}
    kind = name = None
    body = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if kind is None:
            keyword = words[0].upper() if words else ""
            if keyword in UNNAMED_BLOCKS:
                kind, name = keyword, keyword
            elif keyword in NAMED_BLOCKS:
                if len(words) < 2:
                    raise NetError(f"{path}:{number}: {keyword} has no name")
                kind, name, body = keyword, words[1], []
                if kind == wanted and name in blocks:
                    raise NetError(f"{path}:{number}: {kind} {name} is given twice")
            continue
        if len(words) == 2 and words[0].upper() == "END" and words[1] == name:
            if kind == wanted:
                blocks[name] = body
            kind = name = None
        elif kind == wanted:
            body.append((number, line))
    if kind is not None:
        raise NetError(f"{path}: {kind} {name} has no END {name}")
    return blocks


# TECH LEF ROUTING LAYERS

def _spacing_table(words, where):
    if len(words) < 2 or words[1] != "PARALLELRUNLENGTH":
        raise NetError(f"{where}: SPACINGTABLE is not a PARALLELRUNLENGTH table")
    try:
        first_row = words.index("WIDTH")
    except ValueError:
        raise NetError(f"{where}: SPACINGTABLE has no WIDTH row") from None
    lengths = tuple(_number(text, where) for text in words[2:first_row])
    if not lengths:
        raise NetError(f"{where}: SPACINGTABLE has no PARALLELRUNLENGTH entry")

    rows = words[first_row:]
    size = len(lengths) + 2
    if len(rows) % size:
        raise NetError(f"{where}: SPACINGTABLE rows do not each hold {len(lengths)} spacings")
    widths, spacings = [], []
    for start in range(0, len(rows), size):
        row = rows[start:start + size]
        if row[0] != "WIDTH":
            raise NetError(f"{where}: SPACINGTABLE row '{' '.join(row)}' does not start with WIDTH")
        widths.append(_number(row[1], where))
        spacings.append(tuple(_number(text, where) for text in row[2:]))

    for name, entries in (("WIDTH", widths), ("PARALLELRUNLENGTH", lengths)):
        if any(later <= earlier for earlier, later in zip(entries, entries[1:])):
            raise NetError(f"{where}: SPACINGTABLE {name} entries are not increasing")
    return tuple(widths), lengths, tuple(spacings)


def _routing_rule(path, layer, body):
    where = f"{path}: layer {layer}"
    width = table = plain = None
    for statement in body.split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] == "WIDTH":
            if len(words) != 2 or width is not None:
                raise NetError(f"{where}: WIDTH is garbled or given twice")
            width = _number(words[1], where)
        elif words[0] == "SPACINGTABLE":
            if table is not None:
                raise NetError(f"{where}: SPACINGTABLE is given twice")
            table = _spacing_table(words, where)
        elif words[0] == "SPACING" and len(words) == 2:
            # SPACING with RANGE, ENDOFLINE and the like is a different rule and is left out.
            if plain is not None:
                raise NetError(f"{where}: plain SPACING is given twice")
            plain = _number(words[1], where)

    if width is None:
        raise NetError(f"{where}: routing layer has no WIDTH")
    if width <= 0:
        raise NetError(f"{where}: WIDTH must be positive")
    if table is None:
        if plain is None:
            raise NetError(f"{where}: routing layer has neither SPACINGTABLE nor SPACING")
        table = ((0.0,), (0.0,), ((plain,),))
    return RoutingRule(layer, width, *table)


def read_routing_rules(path):
    path, lines = _lines(path, "tech LEF")
    rules = {}
    for layer, lines in _blocks(path, lines, "LAYER").items():
        body = " ".join(line for _, line in lines)
        types = re.findall(r"(?:^|;)\s*TYPE\s+(\S+)\s*(?=;)", body)
        if "ROUTING" in types:
            rules[layer] = _routing_rule(path, layer, body)
    if not rules:
        raise NetError(f"{path}: no ROUTING layer")
    return rules


# MACRO PINS

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
_PIN_STATEMENT = re.compile(r"(DIRECTION|USE)\s+([^;]*?)\s*;")


@dataclass(frozen=True)
class MacroPin:
    direction: str          # one of DIRECTIONS
    use: str = "SIGNAL"     # one of USES, SIGNAL when the LEF gives none


def read_macro_pins(path):
    """Per macro, pin name -> MacroPin."""
    path, lines = _lines(path, "LEF")
    macros = {}
    for macro, body in _blocks(path, lines, "MACRO").items():
        pins = {}
        pin = None
        for number, line in body:
            words = line.split()
            if pin is None:
                if words and words[0] == "PIN":
                    if len(words) != 2:
                        raise NetError(f"{path}:{number}: PIN line of macro {macro} is garbled")
                    pin, start, fields = words[1], number, {}
                    if pin in pins:
                        raise NetError(f"{path}:{number}: pin {macro}/{pin} is given twice")
            elif words == ["END", pin]:
                if "direction" not in fields:
                    raise NetError(f"{path}:{start}: pin {macro}/{pin} has no DIRECTION")
                pins[pin] = MacroPin(**fields)
                pin = None
            elif words and words[0] in ("DIRECTION", "USE"):
                keyword = words[0]
                match = _PIN_STATEMENT.fullmatch(line.strip())
                value = " ".join(match.group(2).split()) if match else None
                if value not in (DIRECTIONS if keyword == "DIRECTION" else USES):
                    raise NetError(f"{path}:{number}: {keyword} of pin {macro}/{pin} is garbled "
                                   f"('{line.strip()}')")
                field = keyword.lower()
                if field in fields:
                    raise NetError(f"{path}:{number}: pin {macro}/{pin} gives {keyword} twice")
                fields[field] = value
        if pin is not None:
            raise NetError(f"{path}: pin {macro}/{pin} has no END {pin}")
        macros[macro] = pins
    if not macros:
        raise NetError(f"{path}: no MACRO")
    return macros
