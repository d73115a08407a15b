import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import NetError

# Unit words as factors to ps, fF, ohm and henry
UNITS = {
    "T": {"PS": 1.0, "NS": 1e3},
    "C": {"FF": 1.0, "PF": 1e3},
    "R": {"OHM": 1.0, "KOHM": 1e3},
    "L": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
UNIT_LINES = {"*T_UNIT": "T", "*C_UNIT": "C", "*R_UNIT": "R", "*L_UNIT": "L"}

QUOTED_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION"}
HEADER = QUOTED_HEADER | {"*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER"} | set(UNIT_LINES)
REQUIRED_HEADER = ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
HIERARCHY_CHARACTERS = "./:|"

# *DESIGN_FLOW settings that leave the values as they are, and those that take numbers
FLOW_SETTINGS = ([["PIN_CAP", "NONE"], ["NAME_SCOPE", "LOCAL"], ["NAME_SCOPE", "FLAT"], ["EXTERNAL_LOADS"],
                  ["EXTERNAL_SLEWS"], ["FULL_CONNECTIVITY"], ["MISSING_NETS"]]
                 + [["NETLIST_TYPE_" + kind] for kind in ("VERILOG", "VHDL87", "VHDL93", "EDIF")])
FLOW_VALUES = {"ROUTING_CONFIDENCE": 1, "SLEW_THRESHOLDS": 2}

# Sections ahead of the nets, in the order the standard gives them
SECTIONS = {"*NAME_MAP": 1, "*POWER_NETS": 2, "*GROUND_NETS": 3, "*PORTS": 4}
NETS_RANK = 5

REFUSED = {
    "*DEFINE": "hierarchical SPEF (*DEFINE) is not read, because ufxtalk has no hierarchical designs",
    "*PDEFINE": "hierarchical SPEF (*PDEFINE) is not read, because ufxtalk has no hierarchical designs",
    "*R_NET": "reduced nets (*R_NET) are not read, only detailed nets (*D_NET)",
    "*R_PNET": "reduced nets (*R_PNET) are not read, only detailed nets (*D_NET)",
    "*D_PNET": "physical nets (*D_PNET) are not read, only detailed nets (*D_NET)",
    "*INDUC": "inductance (*INDUC) is not handled by ufxtalk",
}

NET_PARTS = ("*CONN", "*CAP", "*RES")
PIN_ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}     # values each takes
DIRECTIONS = {"I", "O", "B"}

KEYWORD = re.compile(r"\*[A-Z][A-Z0-9_]*")
INDEX = re.compile(r"\*(\d+)(.*)")
ENTRY_ID = re.compile(r"\d+")
NUMBER_TEXT = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER = re.compile(NUMBER_TEXT)
TRIPLET = re.compile(rf"{NUMBER_TEXT}:{NUMBER_TEXT}:{NUMBER_TEXT}")

RELATIVE_TOLERANCE = 1e-3       # total against its capacitors, and one coupling listed twice
ABSOLUTE_TOLERANCE = 1e-6       # fF, for the total


@dataclass(frozen=True)
class SpefPin:
    name: str               # INSTANCE:PIN for *I, the port for *P
    kind: str               # I or P
    direction: str          # I, O or B
    cell: str | None        # from *D
    line: int


@dataclass
class SpefNet:
    name: str
    total: float            # fF
    pins: list              # SpefPin
    ground: dict            # node -> fF
    coupling: dict          # (own node, other node) -> fF, as this net lists them
    resistors: list         # (node, node, ohm)
    line: int               # of *D_NET

    def nodes(self):
        found = dict.fromkeys(pin.name for pin in self.pins)
        for first, second, _ in self.resistors:
            found[first] = found[second] = None
        found.update(dict.fromkeys(self.ground))
        found.update(dict.fromkeys(own for own, _ in self.coupling))
        return list(found)


@dataclass
class Spef:
    path: Path
    design: str
    units: dict             # letter -> (multiplier, unit word) as read
    nets: dict              # name -> SpefNet of every net kept, in file order
    names: dict = None      # every net of the file -> line of its *D_NET
    not_made: list = field(default_factory=list)        # one line for each check that needs a net not kept
    delimiter: str = ":"    # between instance and pin in the file's names
    _owners: dict = field(default=None, init=False, repr=False, compare=False)
    _by_net: dict = field(default=None, init=False, repr=False, compare=False)
    _coupling_lines: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _outside: dict = field(default_factory=dict, init=False, repr=False, compare=False)    # node -> net not kept
    _partial: dict = field(default_factory=dict, init=False, repr=False, compare=False)    # net -> a lister not kept

    def __post_init__(self):
        if self.names is None:
            self.names = {name: net.line for name, net in self.nets.items()}

    def net(self, name):
        if name in self.nets:
            return self.nets[name]
        if name in self.names:
            raise NetError(f"{self.path}:{self.names[name]}: net {name} is in the file, but this read did not keep it")
        raise NetError(f"{self.path}: the file holds no net {name}")

    def net_of(self, node):
        if self._owners is None:
            owners = {}
            for net in self.nets.values():
                for name in net.nodes():
                    owners.setdefault(name, net.name)
            self._owners = owners
        if node in self._owners:
            return self._owners[node]
        if node in self._outside:
            return self._outside[node]
        kept = "of the file" if len(self.nets) == len(self.names) else "that this read kept"
        raise NetError(f"{self.path}: node {node} is on no net {kept}")

    def coupling_totals(self, name):
        totals = {}
        for (own, other), value in self.couplings(name).items():
            other_net = self.net_of(other)
            totals[other_net] = totals.get(other_net, 0.0) + value
        return totals

    def couplings(self, name):
        """(own node, other node) -> fF for every capacitor between net name and another net,
        whichever of the two nets lists it."""
        self.net(name)
        if name in self._partial:
            raise NetError(f"{self.path}: net {name} was kept only as a coupled net, and net {self._partial[name]}, "
                           "which this read did not keep, may list capacitors to it, so its couplings are not known "
                           "in full")
        return dict(self._coupling_index().get(name, {}))

    def _coupling_index(self):
        # A capacitor listed by both nets is kept once, as the first listing in the file has it.
        if self._by_net is not None:
            return self._by_net
        first_listing = {}
        index = {}
        for net in self.nets.values():
            for (own, other), value in net.coupling.items():
                key = frozenset((own, other))
                if key in first_listing:
                    first_net, first_value = first_listing[key]
                    if abs(value - first_value) > RELATIVE_TOLERANCE * max(value, first_value):
                        first_line = self._coupling_lines.get((first_net, other, own), self.nets[first_net].line)
                        line = self._coupling_lines.get((net.name, own, other), net.line)
                        raise NetError(
                            f"{self.path}:{line}: net {net.name} lists the capacitor from {own} to {other} "
                            f"as {value:.6g} fF and net {first_net} at line {first_line} as {first_value:.6g} fF, "
                            f"more than 0.1% apart")
                    continue
                first_listing[key] = (net.name, value)
                index.setdefault(net.name, {})[(own, other)] = value
                index.setdefault(self.net_of(other), {})[(other, own)] = value
        self._by_net = index
        return index


# TOKENS

def _tokens(text):
    """Words of a line up to a // comment. A quoted string is one word with its quotes, and a
    backslash keeps the next character in the word, so escaped spaces and slashes stay."""
    if '"' not in text and "\\" not in text and "//" not in text:
        return text.split()
    tokens = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        if text.startswith("//", index):
            break
        start = index
        if text[index] == '"':
            end = text.find('"', index + 1)
            index = len(text) + 1 if end < 0 else end + 1
        else:
            while index < len(text) and not text[index].isspace() and not text.startswith("//", index):
                index += 2 if text[index] == "\\" else 1
        tokens.append(text[start:index])
    return tokens


def unescape(token):
    """A SPEF name with its backslash escapes taken out, or None where it ends in a lone backslash."""
    if "\\" not in token:
        return token
    characters = []
    index = 0
    while index < len(token):
        if token[index] == "\\":
            if index + 1 == len(token):
                return None
            index += 1
        characters.append(token[index])
        index += 1
    return "".join(characters)


# READER

@dataclass
class _Net:
    name: str
    total: float
    line: int
    pins: list = field(default_factory=list)
    internal: dict = field(default_factory=dict)        # *N node -> line
    ground: list = field(default_factory=list)          # (node, fF, line)
    coupling: list = field(default_factory=list)        # (node, node, fF, line)
    resistors: list = field(default_factory=list)       # (node, node, ohm, line)
    part: str | None = None
    ids: set = field(default_factory=set)
    skimmed: bool = False   # its pins were taken in the pass over the file


class _Skim:
    """A net that the pass over the file reads only for its name, pins and couplings."""
    __slots__ = ("name", "line", "part", "owners", "prefixes")

    def __init__(self, name, line):
        self.name, self.line, self.part = name, line, None
        self.owners = set()     # nets of the pins its capacitors reach, where the pin came earlier
        self.prefixes = set()   # names ahead of the delimiter of every other node its capacitors reach


def _lines(file, offset, number):
    """(line number, byte offset, text) of each line of a binary file from offset on."""
    file.seek(offset)
    for raw in file:
        try:
            text = raw.decode("utf-8")
        except UnicodeDecodeError as error:
            raise NetError(f"{file.name}:{number}: the SPEF file is not UTF-8 text "
                           f"(byte 0x{raw[error.start]:02x})") from None
        if text.endswith("\n"):
            text = text[:-1]
        yield number, offset, text
        number += 1
        offset += len(raw)


class _Reader:
    def __init__(self, path, wanted=None):
        self.path = path
        self.wanted = wanted        # None keeps every net
        self.number = 0
        self.text = ""
        self.header = {}            # keyword -> (tokens, line)
        self.header_checked = False
        self.scales = {}
        self.delimiter = None
        self.names = {}             # name-map index -> name
        self.rank = 0
        self.section = None
        self.ports = {}
        self.nets = {}
        self.net = None
        self.pins = {}              # pin -> net name
        self.places = {}            # every net -> (line, byte offset) of its *D_NET
        self.skim = None
        self.listers = defaultdict(set)     # net -> skimmed nets that list a capacitor to one of its earlier pins
        self.unresolved = defaultdict(set)  # name ahead of a node's delimiter -> skimmed nets that list one
        self.instances = None               # names ahead of the delimiter of every pin, after the pass
        self.reached = {}                   # skimmed net -> nets its capacitors reach, once read again

    # MESSAGES

    def fail_at(self, number, problem):
        text = self.text if number == self.number else self.line_text(number)
        raise NetError(f"{self.path}:{number}: {problem} in line '{text.strip()}'")

    def line_text(self, number):
        with open(self.path, "rb") as file:
            for index, raw in enumerate(file, 1):
                if index == number:
                    return raw.decode("utf-8", "replace")
        return ""

    def fail(self, problem):
        self.fail_at(self.number, problem)

    # VALUES

    def number_of(self, token, what):
        if TRIPLET.fullmatch(token):
            self.fail(f"{what} {token} is a min:typ:max triplet, and the reader takes one corner per file")
        if not NUMBER.fullmatch(token) or not math.isfinite(float(token)):
            self.fail(f"{what} '{token}' is not a number")
        return float(token)

    def value(self, token, letter, what):
        value = self.number_of(token, what)
        if value < 0:
            self.fail(f"{what} {token} is negative")
        return value * self.scales[letter]

    def name(self, token):
        if token.startswith('"'):
            self.fail(f"name {token} is quoted")
        if token.startswith("*"):
            match = INDEX.fullmatch(token)
            if not match:
                self.fail(f"'{token}' is neither a name nor a name-map index")
            index, rest = int(match.group(1)), match.group(2)
            if index not in self.names:
                self.fail(f"name-map index *{index} is not in the *NAME_MAP")
            if rest and not rest.startswith(self.delimiter):
                self.fail(f"'{token}' has text after its name-map index that does not begin with {self.delimiter}")
            prefix, token = self.names[index], rest
        else:
            prefix = ""
        text = unescape(token)
        if text is None:
            self.fail(f"name '{token}' ends in a lone backslash")
        return prefix + text

    # STATEMENTS

    def read(self):
        started = False
        with open(self.path, "rb") as file:
            for self.number, offset, self.text in _lines(file, 0, 1):
                tokens = _tokens(self.text)
                if not tokens:
                    continue
                if tokens[-1].startswith('"') and (len(tokens[-1]) < 2 or not tokens[-1].endswith('"')):
                    self.fail("quoted string has no closing quote")
                if not started and tokens[0] != "*SPEF":
                    self.fail("the file does not begin with *SPEF")
                started = True
                if self.skim is not None:
                    self.skim_statement(tokens)
                elif self.net is not None:
                    self.net_statement(tokens)
                else:
                    self.statement(tokens, offset)

        if not started:
            raise NetError(f"{self.path}: the SPEF file is empty")
        if self.net is not None or self.skim is not None:
            unended = self.net or self.skim
            self.fail_at(unended.line, f"net {unended.name} has no *END")
        self.check_header()
        if not self.places:
            raise NetError(f"{self.path}: the SPEF file holds no *D_NET section")

    def statement(self, tokens, offset):
        first = tokens[0]
        if first in REFUSED:
            self.fail(REFUSED[first])
        if first in HEADER:
            return self.header_line(first, tokens)
        if first in SECTIONS or first == "*D_NET":
            self.check_header()
            self.enter(first)
            if first == "*D_NET":
                return self.open_net(tokens, offset)
            return self.open_section(first, tokens)
        if self.section == "*NAME_MAP" and INDEX.fullmatch(first):
            return self.name_entry(tokens)
        if self.section == "*PORTS" and not KEYWORD.fullmatch(first):
            return self.port_entry(tokens)
        if KEYWORD.fullmatch(first):
            self.fail(f"unknown keyword {first}")
        self.fail("unparsed line")

    def enter(self, keyword):
        rank = SECTIONS.get(keyword, NETS_RANK)
        if rank == self.rank and rank != NETS_RANK:
            self.fail(f"{keyword} is given twice")
        if rank < self.rank:
            later = next((name for name, order in SECTIONS.items() if order == self.rank), "the first *D_NET")
            self.fail(f"{keyword} comes after {later}, where the order is {', '.join(SECTIONS)}, *D_NET")
        self.rank = rank
        self.section = keyword

    # HEADER

    def header_line(self, keyword, tokens):
        if self.rank:
            self.fail(f"header keyword {keyword} comes after the header")
        if keyword in self.header:
            self.fail(f"{keyword} is given twice, first at line {self.header[keyword][1]}")
        self.header[keyword] = (tokens, self.number)
        values = tokens[1:]

        if keyword in QUOTED_HEADER or keyword == "*DESIGN_FLOW":
            single = keyword in QUOTED_HEADER
            if not values or (single and len(values) != 1) or not all(
                    len(value) >= 2 and value.startswith('"') and value.endswith('"') for value in values):
                self.fail(f"{keyword} takes {'one quoted string' if single else 'quoted strings'}")
            if not single:
                for value in values:
                    self.design_flow(value[1:-1].split())
        elif keyword in ("*DIVIDER", "*DELIMITER"):
            if len(values) != 1 or values[0] not in HIERARCHY_CHARACTERS:
                self.fail(f"{keyword} takes one of the characters {' '.join(HIERARCHY_CHARACTERS)}")
            if keyword == "*DELIMITER":
                self.delimiter = values[0]
        elif keyword == "*BUS_DELIMITER":
            text = "".join(values)
            if not 1 <= len(text) <= 2 or text[0] not in "[{(<:." or text[1:] not in ("", "]", "}", ")", ">"):
                self.fail("*BUS_DELIMITER takes an opening bracket and an optional closing one")
        else:
            self.unit_line(keyword, values)

    def design_flow(self, words):
        if words[:1] == ["PIN_CAP"] and words[1:] in (["INPUT_OUTPUT"], ["INPUT_ONLY"]):
            self.fail(f"*DESIGN_FLOW PIN_CAP {words[1]} says that the capacitances include pin capacitance, "
                      f"which the calculator adds from the Liberty, so it would count twice")
        if words not in FLOW_SETTINGS and not (words and words[0] in FLOW_VALUES
                                               and len(words) == FLOW_VALUES[words[0]] + 1):
            self.fail(f"*DESIGN_FLOW setting '{' '.join(words)}' is not one the reader knows")

    def unit_line(self, keyword, values):
        letter = UNIT_LINES[keyword]
        if len(values) != 2:
            self.fail(f"{keyword} takes a multiplier and a unit")
        multiplier, word = values
        if not NUMBER.fullmatch(multiplier) or not math.isfinite(float(multiplier)) or float(multiplier) <= 0:
            self.fail(f"{keyword} multiplier '{multiplier}' is not a positive number")
        if word.upper() not in UNITS[letter]:
            self.fail(f"{keyword} unit {word} is none of {', '.join(UNITS[letter])}")
        self.scales[letter] = float(multiplier) * UNITS[letter][word.upper()]

    def check_header(self):
        if self.header_checked:
            return
        for keyword in REQUIRED_HEADER:
            if keyword not in self.header:
                raise NetError(f"{self.path}: the SPEF header has no {keyword} line")
        divider, delimiter = (self.header[keyword][0][1] for keyword in ("*DIVIDER", "*DELIMITER"))
        if divider == delimiter:
            self.fail_at(self.header["*DELIMITER"][1], "*DELIMITER is the same character as *DIVIDER")
        self.header_checked = True

    def design(self):
        return self.header["*DESIGN"][0][1][1:-1]

    def units(self):
        found = {}
        for keyword, letter in UNIT_LINES.items():
            multiplier, word = self.header[keyword][0][1:]
            found[letter] = (float(multiplier), word)
        return found

    # SECTIONS AHEAD OF THE NETS

    def open_section(self, keyword, tokens):
        if keyword in ("*POWER_NETS", "*GROUND_NETS"):
            if len(tokens) < 2:
                self.fail(f"{keyword} names no net")
            for token in tokens[1:]:
                self.name(token)
            self.section = None
        elif len(tokens) != 1:
            self.fail(f"{keyword} takes nothing after it")

    def name_entry(self, tokens):
        if len(tokens) != 2:
            self.fail("a *NAME_MAP entry is an index and one name")
        index = int(INDEX.fullmatch(tokens[0]).group(1))
        if INDEX.fullmatch(tokens[0]).group(2):
            self.fail(f"name-map index {tokens[0]} is not *<number>")
        if index in self.names:
            self.fail(f"name-map index *{index} is given twice")
        if tokens[1].startswith(("*", '"')):
            self.fail(f"name-map entry *{index} maps to '{tokens[1]}', which is no name")
        self.names[index] = self.name(tokens[1])

    def port_entry(self, tokens):
        if len(tokens) < 2:
            self.fail("a *PORTS entry needs a name and a direction")
        name = self.name(tokens[0])
        if tokens[1] not in DIRECTIONS:
            self.fail(f"port direction {tokens[1]} is none of I, O, B")
        self.attributes(tokens[2:])
        if name in self.ports:
            self.fail(f"port {name} is given twice, first at line {self.ports[name]}")
        self.ports[name] = self.number

    def attributes(self, tokens):
        found = {}
        index = 0
        while index < len(tokens):
            key = tokens[index]
            if key not in PIN_ATTRIBUTES:
                self.fail(f"unknown pin attribute '{key}'")
            if key in found:
                self.fail(f"pin attribute {key} is given twice")
            count = PIN_ATTRIBUTES[key]
            values = tokens[index + 1:index + 1 + count]
            if len(values) < count or any(KEYWORD.fullmatch(value) for value in values):
                self.fail(f"pin attribute {key} takes {count} value{'s' if count > 1 else ''}")
            if key == "*C":
                found[key] = tuple(self.number_of(value, "coordinate") for value in values)
            elif key == "*L":
                found[key] = self.value(values[0], "C", "pin load")
            elif key == "*S":
                found[key] = tuple(self.value(value, "T", "pin slew") for value in values)
            else:
                found[key] = self.name(values[0])
            index += 1 + count
        return found

    # NETS

    def open_net(self, tokens, offset):
        if len(tokens) != 3:
            self.fail("*D_NET takes a net name and its total capacitance")
        name = self.name(tokens[1])
        keep = self.wanted is None or name in self.wanted
        total = self.value(tokens[2], "C", "total capacitance") if keep else None
        if name in self.places:
            self.fail(f"net {name} has a second *D_NET, the first is at line {self.places[name][0]}")
        self.places[name] = (self.number, offset)
        if keep:
            self.net = self.nets[name] = _Net(name, total, self.number)
        else:
            self.skim = _Skim(name, self.number)

    def enter_part(self, net, first, tokens):
        if len(tokens) != 1:
            self.fail(f"{first} takes nothing after it")
        if net.part is not None and NET_PARTS.index(first) <= NET_PARTS.index(net.part):
            self.fail(f"{first} follows {net.part} in net {net.name}, where the order is *CONN, *CAP, *RES, "
                      "each at most once")
        net.part = first

    def net_statement(self, tokens):
        net = self.net
        first = tokens[0]
        if first in NET_PARTS:
            self.enter_part(net, first, tokens)
            net.ids = set()
        elif first == "*END":
            if len(tokens) != 1:
                self.fail("*END takes nothing after it")
            self.net = None
        elif first in REFUSED:
            self.fail(REFUSED[first])
        elif first in ("*P", "*I", "*N"):
            if net.part != "*CONN":
                self.fail(f"{first} lies outside the *CONN of net {net.name}")
            if first == "*N":
                self.internal_node(tokens)
            else:
                self.pin(tokens)
        elif net.part in ("*CAP", "*RES") and ENTRY_ID.fullmatch(first):
            self.element(tokens)
        elif first == "*D_NET":
            self.fail(f"*D_NET inside net {net.name}, whose *END is missing")
        elif KEYWORD.fullmatch(first):
            self.fail(f"unknown keyword {first} inside net {net.name}")
        else:
            self.fail(f"unparsed line in the {net.part or '*D_NET'} of net {net.name}")

    def pin_entry(self, tokens):
        if len(tokens) < 3:
            self.fail(f"{tokens[0]} takes a pin name and a direction")
        name = self.name(tokens[1])
        if tokens[2] not in DIRECTIONS:
            self.fail(f"pin direction {tokens[2]} is none of I, O, B")
        attributes = self.attributes(tokens[3:])
        if tokens[0] == "*I":
            instance, _, pin = name.rpartition(self.delimiter)
            if not instance or not pin:
                self.fail(f"instance pin {name} is not INSTANCE{self.delimiter}PIN")
        return name, attributes

    def add_pin(self, name, net_name):
        if name in self.pins:
            owner = self.pins[name]
            self.fail(f"pin {name} is listed a second time, first in net {owner} at line {self.pin_line(owner, name)}")
        self.pins[name] = net_name

    def pin_line(self, net_name, pin):
        if net_name in self.nets:
            for listed in self.nets[net_name].pins:
                if listed.name == pin:
                    return listed.line
        line, offset = self.places[net_name]
        with open(self.path, "rb") as file:
            for number, _, text in _lines(file, offset, line):
                tokens = _tokens(text)
                if tokens[:1] in (["*I"], ["*P"]) and len(tokens) > 1 and self.name(tokens[1]) == pin:
                    return number
        return line

    def pin(self, tokens):
        net = self.net
        name, attributes = self.pin_entry(tokens)
        if not net.skimmed:
            self.add_pin(name, net.name)
        net.pins.append(SpefPin(name, tokens[0][1], tokens[2], attributes.get("*D"), self.number))

    def internal_node(self, tokens):
        net = self.net
        if len(tokens) != 5 or tokens[2] != "*C":
            self.fail("an internal node line reads *N node *C x y")
        name = self.name(tokens[1])
        prefix, _, suffix = name.rpartition(self.delimiter)
        if prefix != net.name or not suffix:
            self.fail(f"internal node {name} is not a node {net.name}{self.delimiter}k")
        for value in tokens[3:]:
            self.number_of(value, "coordinate")
        if name in net.internal:
            self.fail(f"internal node {name} is given twice")
        net.internal[name] = self.number

    def element(self, tokens):
        net = self.net
        if net.part == "*CAP" and len(tokens) not in (3, 4) or net.part == "*RES" and len(tokens) != 4:
            self.fail(f"unparsed line in the {net.part} of net {net.name}")
        if tokens[0] in net.ids:
            self.fail(f"{net.part} entry {tokens[0]} is given twice in net {net.name}")
        net.ids.add(tokens[0])

        if net.part == "*RES":
            ohm = self.value(tokens[3], "R", "resistance")
            if ohm == 0:
                self.fail("zero resistance is refused, because it makes the network singular")
            first, second = self.name(tokens[1]), self.name(tokens[2])
            if first == second:
                self.fail(f"resistor from node {first} to itself")
            net.resistors.append((first, second, ohm, self.number))
        elif len(tokens) == 3:
            net.ground.append((self.name(tokens[1]), self.value(tokens[2], "C", "capacitance"), self.number))
        else:
            value = self.value(tokens[3], "C", "capacitance")
            net.coupling.append((self.name(tokens[1]), self.name(tokens[2]), value, self.number))

    # NETS PASSED OVER

    def skim_statement(self, tokens):
        skim = self.skim
        first = tokens[0]
        if first[0] != "*":
            if skim.part == "*CAP" and len(tokens) == 4:
                self.skim_coupling(skim, tokens[1], tokens[2])
            return
        if first in NET_PARTS:
            self.enter_part(skim, first, tokens)
        elif first == "*END":
            if len(tokens) != 1:
                self.fail("*END takes nothing after it")
            for owner in skim.owners:
                self.listers[owner].add(skim.name)
            for prefix in skim.prefixes:
                self.unresolved[prefix].add(skim.name)
            self.skim = None
        elif first in REFUSED:
            self.fail(REFUSED[first])
        elif first in ("*P", "*I", "*N"):
            if skim.part != "*CONN":
                self.fail(f"{first} lies outside the *CONN of net {skim.name}")
            if first != "*N":
                self.add_pin(self.pin_entry(tokens)[0], skim.name)
        elif first == "*D_NET":
            self.fail(f"*D_NET inside net {skim.name}, whose *END is missing")
        elif KEYWORD.fullmatch(first):
            self.fail(f"unknown keyword {first} inside net {skim.name}")
        else:
            self.fail(f"unparsed line in the {skim.part or '*D_NET'} of net {skim.name}")

    def skim_coupling(self, skim, *tokens):
        # A node that is no pin yet is an internal node or a pin listed further on. Only the name ahead
        # of its delimiter is kept, and the pins it could be are told apart after the pass.
        for token in tokens:
            node = self.name(token) if token[0] in '*"' or "\\" in token else token
            owner = self.pins.get(node)
            if owner is None:
                skim.prefixes.add(node.rpartition(self.delimiter)[0])
            elif owner != skim.name:
                skim.owners.add(owner)

    def reached_by(self, name):
        """Nets other than its own that the capacitors of a skimmed net reach, with every pin known."""
        if name not in self.reached:
            owners = set()
            line, offset = self.places[name]
            part = None
            with open(self.path, "rb") as file:
                for self.number, _, self.text in _lines(file, offset, line):
                    tokens = _tokens(self.text)
                    if not tokens:
                        continue
                    if tokens[0] == "*END":
                        break
                    if tokens[0] in NET_PARTS:
                        part = tokens[0]
                    elif part == "*CAP" and len(tokens) == 4:
                        owners |= {self.owner(self.name(token)) for token in tokens[1:3]}
            self.reached[name] = owners - {name, None}
        return self.reached[name]

    # NETS KEPT

    def coupled_owners(self, net):
        owners = {self.owner(node) for first, second, _, _ in net.coupling for node in (first, second)}
        return owners - {net.name, None}

    def listers_of(self, net):
        """Skimmed nets that list a capacitor to the net."""
        if self.instances is None:
            self.instances = {pin.rpartition(self.delimiter)[0] for pin in self.pins}
        found = set(self.listers.get(net.name, ()))
        maybe = set()
        own = self.unresolved.get(net.name, set())
        if net.name in self.instances:
            maybe |= own
        else:
            found |= own
        for pin in net.pins:
            maybe |= self.unresolved.get(pin.name.rpartition(self.delimiter)[0], set())
        found |= {name for name in maybe - found - {net.name} if net.name in self.reached_by(name)}
        return found - {net.name}

    def gather(self):
        """Read again the skimmed nets that may couple to a wanted net, and keep those that do."""
        wanted = set(self.nets)
        candidates = set()
        for net in list(self.nets.values()):
            candidates |= self.coupled_owners(net) | self.listers_of(net)
        with open(self.path, "rb") as file:
            for name in sorted(candidates - wanted, key=lambda name: self.places[name][1]):
                self.reread(file, name)

        coupled = set()
        for name, net in self.nets.items():
            owners = self.coupled_owners(net)
            if name in wanted:
                coupled |= owners
            elif owners & wanted:
                coupled.add(name)
        kept = (wanted | coupled) & set(self.nets)
        self.nets = {name: self.nets[name] for name in sorted(kept, key=lambda name: self.places[name][0])}

    def reread(self, file, name):
        line, offset = self.places[name]
        for self.number, _, self.text in _lines(file, offset, line):
            tokens = _tokens(self.text)
            if not tokens:
                continue
            if self.net is None:
                total = self.value(tokens[2], "C", "total capacitance")
                self.net = self.nets[name] = _Net(name, total, line, skimmed=True)
                continue
            self.net_statement(tokens)
            if self.net is None:
                return

    def not_made(self):
        """Checks of the coupled nets that would need a net this read did not keep, and the nets that nets
        not kept may list capacitors to, each with the first of those."""
        lines, partial = [], {}
        for name, net in self.nets.items():
            if self.wanted is None or name in self.wanted:
                continue
            outside = sorted(self.coupled_owners(net) - set(self.nets))
            listers = sorted(self.listers_of(net) - set(self.nets))
            if outside:
                lines.append(f"{self.path}:{net.line}: not made: the check of the other ends of the coupling "
                             f"capacitors from net {name} to {_few(outside)}, because this read did not keep "
                             f"{'it' if len(outside) == 1 else 'them'}")
            if listers:
                partial[name] = listers[0]
                lines.append(f"{self.path}:{net.line}: not made: the check of the *D_NET total of net {name} "
                             f"against its capacitors, because {_few(listers)}, which this read did not keep, may "
                             "list capacitors to it")
        return lines, partial

    # CHECKS

    def owner(self, node):
        if node in self.pins:
            return self.pins[node]
        prefix, separator, suffix = node.rpartition(self.delimiter)
        if separator and suffix and prefix in self.places:
            return prefix
        return None

    def check_own(self, net, node, line):
        owner = self.owner(node)
        if owner == net.name:
            return
        if owner is None:
            self.fail_at(line, f"net {net.name}: node {node} is no pin in its *CONN and no node "
                               f"{net.name}{self.delimiter}k")
        self.fail_at(line, f"net {net.name}: node {node} is on net {owner}")

    def check_net(self, net, coupled_nodes, partial):
        """Node ownership and connection of one net. Returns its couplings as (own, other, fF, line)."""
        for node, line in net.internal.items():
            if node in self.pins:
                self.fail_at(line, f"net {net.name}: internal node {node} is a pin of net {self.pins[node]}")
        for node, _, line in net.ground:
            self.check_own(net, node, line)
        for first, second, _, line in net.resistors:
            self.check_own(net, first, line)
            self.check_own(net, second, line)

        couplings = []
        for first, second, value, line in net.coupling:
            owners = self.owner(first), self.owner(second)
            if owners == (net.name, net.name):
                self.fail_at(line, f"net {net.name}: coupling capacitor between two of its own nodes")
            if net.name not in owners:
                self.fail_at(line, f"net {net.name}: coupling capacitor between {first} and {second}, "
                                   "neither of which is on this net")
            own, other = (first, second) if owners[0] == net.name else (second, first)
            if self.owner(other) is None:
                # NET:k names a net, and INSTANCE:PIN is on a net only where a *CONN lists it
                prefix, separator, suffix = other.rpartition(self.delimiter)
                if separator and prefix and suffix.isdigit():
                    self.fail_at(line, f"net {net.name}: coupling capacitor to net {prefix}, "
                                       f"which the file does not hold (node {other})")
                self.fail_at(line, f"net {net.name}: coupling capacitor to node {other}, which is on no net "
                                   "the file holds")
            couplings.append((own, other, value, line))

        # ONE CONNECTED COMPONENT
        appearances = sorted(
            [(pin.line, pin.name) for pin in net.pins]
            + [(line, node) for node, line in net.internal.items()]
            + [(line, node) for node, _, line in net.ground]
            + [(line, own) for own, _, _, line in couplings]
            + [(line, node) for first, second, _, line in net.resistors for node in (first, second)])
        first_line = {}
        for line, node in appearances:
            first_line.setdefault(node, line)
        parent = {node: node for node in first_line}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second, _, _ in net.resistors:
            parent[root(first)] = root(second)
        if first_line:
            anchor = next(iter(first_line))
            for node, line in first_line.items():
                if root(node) != root(anchor):
                    dangling = f"node {node} is dangling, with no resistor path to {anchor}"
                    stub = None if net.name in partial else self.lone_node(net, coupled_nodes)
                    if stub:
                        self.fail_at(stub[1], f"net {net.name}: resistor to node {stub[0]}, which no pin, *N node, "
                                              f"capacitor or other resistor of the net names, and {dangling}")
                    self.fail_at(line, f"net {net.name}: {dangling}")
        return couplings

    def lone_node(self, net, coupled_nodes):
        """The first node that one resistor names and no other line of the kept nets, with that resistor's line.
        A stub like that reads, and where the net falls apart it is the likeliest mistyped name."""
        named = {pin.name for pin in net.pins} | set(net.internal) | {node for node, _, _ in net.ground}
        ends = {}
        for first, second, _, _ in net.resistors:
            for node in (first, second):
                ends[node] = ends.get(node, 0) + 1
        for first, second, _, line in net.resistors:
            for node in (first, second):
                if ends[node] == 1 and node not in named and node not in coupled_nodes:
                    return node, line
        return None

    def spef(self):
        not_made, partial = self.not_made()
        coupled_nodes = {node for net in self.nets.values() for first, second, _, _ in net.coupling
                         for node in (first, second)}
        built = {}
        coupling_lines = {}
        for net in self.nets.values():
            couplings = self.check_net(net, coupled_nodes, partial)
            ground = {}
            for node, value, _ in net.ground:
                ground[node] = ground.get(node, 0.0) + value
            coupling = {}
            for own, other, value, line in couplings:
                coupling[(own, other)] = coupling.get((own, other), 0.0) + value
                coupling_lines.setdefault((net.name, own, other), line)
            built[net.name] = SpefNet(net.name, net.total, list(net.pins), ground, coupling,
                                      [(first, second, ohm) for first, second, ohm, _ in net.resistors], net.line)

        # OTHER ENDS OF COUPLING
        node_sets = {name: set(net.nodes()) for name, net in built.items()}
        outside = {}
        for net in built.values():
            for own, other in net.coupling:
                owner = self.owner(other)
                if owner not in built:
                    outside[other] = owner
                    continue
                if other not in node_sets[owner]:
                    self.fail_at(coupling_lines[(net.name, own, other)],
                                 f"net {net.name}: coupling capacitor to node {other}, which is no node of net "
                                 f"{owner}")

        spef = Spef(self.path, self.design(), self.units(), built,
                    {name: line for name, (line, _) in self.places.items()}, not_made, self.delimiter)
        spef._coupling_lines = coupling_lines
        spef._outside = outside
        spef._partial = partial
        spef._coupling_index()

        # TOTALS
        for net in built.values():
            if net.name in partial:
                continue
            capacitors = sum(net.ground.values()) + sum(spef.coupling_totals(net.name).values())
            if abs(net.total - capacitors) > max(RELATIVE_TOLERANCE * capacitors, ABSOLUTE_TOLERANCE):
                self.fail_at(net.line, f"net {net.name}: *D_NET total {net.total:.6g} fF differs from the sum of "
                                       f"its capacitors, {capacitors:.6g} fF, by more than 0.1%")
        return spef


def _few(names, shown=3):
    listed = ", ".join(names[:shown])
    more = f" and {len(names) - shown} more" if len(names) > shown else ""
    return f"net{'s' if len(names) > 1 else ''} {listed}{more}"


def read_spef(path, nets=None):
    """The SPEF file, checked. With nets (names as unescape gives them), the nets kept are those and the
    nets coupled to them, whichever of the two lists the capacitor. The others are passed over for their
    names, pins and couplings only, so they are not checked, and any check of a kept net that needs one
    of them is listed in not_made."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"SPEF file {path} is missing")
    reader = _Reader(path, None if nets is None else set(nets))
    try:
        reader.read()
        if nets is not None:
            reader.gather()
    except OSError as error:
        raise NetError(f"SPEF file {path} cannot be read ({error.strerror or error})") from None
    return reader.spef()
