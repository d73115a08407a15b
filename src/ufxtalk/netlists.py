import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError
from .files import write_atomic

PREFIX = "ufx_"
KIT_DIODES = ("dantenna", "dpantenna")     # subcircuits of diodes.lib

# Sections that every IO deck loads. The MOS and resistor subcircuits have the same names in
# every corner section, so the tt sections tell which calls the deck resolves.
DECK_SECTIONS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"))

_PARAMETER = r"[A-Za-z_][\w.]*\s*=\s*(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s=()]+)"
_TOKEN = re.compile(rf"(?P<parameter>{_PARAMETER})|(?P<word>\S+)")
_CARD = re.compile(r"\s*\.model\s+(\S+)\s+(\S+?)\s*(\(.*|[^(]*)$", re.I)
_CARD_PARAMETERS = re.compile(r"(?:\s*[A-Za-z_]\w*\s*=\s*[^\s=()]+)*\s*")
_CARD_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=()]+)")
_TRANSIT_TIME = re.compile(r"\s*(?<![\w.])tt\s*=\s*[^\s()]+", re.I)
_CHARGE = ("cj", "cj0", "cjo", "cjsw")


# SPICE STATEMENTS

@dataclass
class Statement:
    lines: list                 # physical lines, continuations and comments between them included
    text: str = ""              # logical line, empty for a comment or a blank line

    @property
    def keyword(self):
        words = self.text.split(None, 1)
        return words[0].lower() if words else ""

    def words(self):
        return self.text.split()

    def replace(self, start, end, new):
        # A single physical line is edited in place, a continued one becomes one line.
        text = self.text[:start] + new + self.text[end:]
        return Statement([text], text)


@dataclass
class Subcircuit:
    name: str
    statements: list = field(default_factory=list)     # .subckt to .ends
    local: set = field(default_factory=set)            # names of nested definitions


def statements(text):
    result = []
    current = None
    comments = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and current is not None:
            current.lines.extend(comments + [line])
            current.text += " " + stripped[1:].strip()
            comments = []
        elif not stripped or stripped.startswith("*"):
            comments.append(line)
        else:
            result.extend(Statement([comment]) for comment in comments)
            comments = []
            current = Statement([line], line)
            result.append(current)
    result.extend(Statement([comment]) for comment in comments)
    return result


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"kit file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"kit file {path} cannot be read: {getattr(error, 'strerror', None) or error}") from None


def parse(path):
    """Top-level subcircuits and model cards of a SPICE file, by lower-case name."""
    subcircuits, models = {}, {}
    open_block, depth = None, 0
    for statement in statements(_read(path)):
        keyword = statement.keyword
        words = statement.words()
        if keyword == ".subckt":
            if len(words) < 2:
                raise KitError(f"{path}: a .subckt line has no name ({statement.text.strip()})")
            if depth == 0:
                name = words[1]
                if name.lower() in subcircuits:
                    raise KitError(f"{path}: subcircuit {name} is defined twice")
                open_block = subcircuits[name.lower()] = Subcircuit(name)
            else:
                open_block.local.add(words[1].lower())
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise KitError(f"{path}: .ends without .subckt ({statement.text.strip()})")
            depth -= 1
        elif keyword == ".model" and depth == 0:
            if len(words) < 2:
                raise KitError(f"{path}: a .model line has no name ({statement.text.strip()})")
            models.setdefault(words[1].lower(), statement)
        if open_block is not None:
            open_block.statements.append(statement)
            if depth == 0:
                open_block = None
    if open_block is not None:
        raise KitError(f"{path}: subcircuit {open_block.name} has no .ends")
    return subcircuits, models


def instance_target(statement, path):
    """Name and span of the subcircuit that an X line calls, or None for any other line."""
    if not statement.keyword.startswith("x"):
        return None
    words = []
    for match in _TOKEN.finditer(statement.text):
        if match.group("parameter") or match.group().lower() == "params:":
            break
        words.append(match)
    if len(words) < 2:
        raise KitError(f"{path}: instance line names no subcircuit ({statement.text.strip()})")
    return words[-1].group(), words[-1].span()


# KIT SUBCIRCUITS

def deck_subcircuits(kit):
    """Lower-case names of the subcircuits that the deck's corner sections define."""
    names = set()
    for file_name, section in DECK_SECTIONS:
        path = kit.models / file_name
        match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b",
                          _read(path), re.I | re.M | re.S)
        if not match:
            raise KitError(f"{path}: section {section} is missing")
        for include in re.findall(r"^\s*\.include\s+[\"']?([^\"'\s]+)", match.group(1), re.I | re.M):
            subcircuits, _ = parse(kit.models / include)
            names.update(subcircuits)
    return names


def reached(cell, subcircuits, provided, path):
    """Kit subcircuits that the cell reaches, in file order, and the kit diodes it calls."""
    if cell.lower() not in subcircuits:
        raise KitError(f"{path}: subcircuit {cell} is missing")
    found, diodes = {cell.lower()}, set()
    pending = [cell.lower()]
    while pending:
        block = subcircuits[pending.pop()]
        for statement in block.statements:
            target = instance_target(statement, path)
            if target is None:
                continue
            name = target[0].lower()
            if name in found or name in block.local:
                continue
            if name in subcircuits:
                found.add(name)
                pending.append(name)
            elif name in KIT_DIODES:
                diodes.add(name)
            elif name not in provided:
                raise KitError(f"{path}: subcircuit {target[0]} is called by {block.name} but defined nowhere")
    ordered = [name for name in subcircuits if name in found]
    return ordered, [name for name in KIT_DIODES if name in diodes]


def renamed_calls(block, path):
    lines = []
    for statement in block.statements:
        target = instance_target(statement, path)
        if target and target[0].lower() in KIT_DIODES:
            statement = statement.replace(*target[1], PREFIX + target[0].lower())
        lines.extend(statement.lines)
    return lines


# DIODES WITHOUT TRANSIT TIME

def card_parameters(statement, path):
    match = _CARD.match(statement.text)
    if not match or match.group(2).lower() != "d":
        raise KitError(f"{path}: model card is garbled or not a diode ({statement.text.strip()})")
    body = match.group(3).strip()
    if body.startswith("("):
        if not body.endswith(")"):
            raise KitError(f"{path}: model {match.group(1)} has an unclosed parenthesis")
        body = body[1:-1]
    if not _CARD_PARAMETERS.fullmatch(body):
        raise KitError(f"{path}: model {match.group(1)} has a garbled parameter list")
    return {name.lower(): value for name, value in _CARD_PAIR.findall(body)}


def _nonzero(value):
    try:
        return float(value) != 0.0
    except ValueError:
        return True


def diode_copy(name, subcircuits, models, path):
    """The renamed diode subcircuit, and its renamed model cards without tt by model name."""
    if name not in subcircuits:
        raise KitError(f"{path}: subcircuit {name} is missing")
    lines, used = [], []
    for statement in subcircuits[name].statements:
        words = statement.words()
        if statement.keyword in (".subckt", ".ends") and len(words) > 1:
            statement = Statement([re.sub(rf"^(\s*\S+\s+){re.escape(words[1])}(?=\s|$)",
                                          rf"\g<1>{PREFIX}{name}", statement.lines[0])] + statement.lines[1:])
        elif statement.keyword.startswith("d"):
            if len(words) < 4:
                raise KitError(f"{path}: diode line in {name} names no model ({statement.text.strip()})")
            token = list(re.finditer(r"\S+", statement.text))[3]
            model = token.group()
            if model.lower() not in models:
                raise KitError(f"{path}: model {model} used by {name} is missing")
            used.append(model.lower())
            statement = statement.replace(*token.span(), PREFIX + model.lower())
        lines.extend(statement.lines)

    cards = {}
    for model in dict.fromkeys(used):
        card = models[model]
        parameters = card_parameters(card, path)
        # The corner cards (cj=0) carry no tt. Any other card without one means the kit has
        # changed, and the workaround must be looked at again.
        if "tt" not in parameters and any(_nonzero(parameters.get(key, "0")) for key in _CHARGE):
            raise KitError(f"{path}: model {model} has no tt to remove")
        first = re.sub(rf"^(\s*\.model\s+){re.escape(card.words()[1])}(?=\s)", rf"\g<1>{PREFIX}{model}",
                       card.lines[0], flags=re.I)
        cards[model] = [_TRANSIT_TIME.sub("", line) for line in [first] + card.lines[1:]]
    return lines, cards


# NETLIST

def io_netlist(kit, cell="sg13g2_IOPadIn"):
    io_path = kit.io_spice
    diode_path = kit.models / "diodes.lib"
    subcircuits, io_models = parse(io_path)
    diode_subcircuits, diode_models = parse(diode_path)
    names, diodes = reached(cell, subcircuits, deck_subcircuits(kit), io_path)

    copies, cards, renamed = [], {}, list(diodes)
    for name in diodes:
        subcircuit, models = diode_copy(name, diode_subcircuits, diode_models, diode_path)
        copies.extend(subcircuit + [""])
        cards.update(models)
        renamed.extend(models)
    for name in renamed:
        for path, defined in ((io_path, subcircuits), (io_path, io_models),
                              (diode_path, diode_subcircuits), (diode_path, diode_models)):
            if PREFIX + name in defined:
                raise KitError(f"{path}: {PREFIX + name} already exists, so the copy of {name} cannot take that name")

    root = kit.root.parent
    lines = [
        f"* {cell} generated by ufxtalk.netlists.io_netlist from {io_path.relative_to(root)}",
        f"* and {diode_path.relative_to(root)}. The diodes are renamed copies without transit time (tt),",
        "* because the kit's cards make ngspice 45 abort the pad edges with \"timestep too small\".",
        "",
        "* SUBSTRATE",
        "* The kit's netlists take sub! as global, which ngspice does not, and a floating",
        "* sub! in every subcircuit leaves the operating point singular.",
        ".global sub!",
        "vsub sub! 0 0",
        "",
        "* KIT SUBCIRCUITS",
        "* The MOS and rppd calls resolve in the corner sections that the deck loads.",
    ]
    for name in names:
        lines.extend(renamed_calls(subcircuits[name], io_path))
        lines.append("")

    lines.append("* DIODES WITHOUT TRANSIT TIME")
    lines.extend(copies)
    for card in cards.values():
        lines.extend(card)
    return "\n".join(lines) + "\n"


def write_io_netlist(kit, path, cell="sg13g2_IOPadIn"):
    path = Path(path)
    write_atomic(path, io_netlist(kit, cell))
    return path
