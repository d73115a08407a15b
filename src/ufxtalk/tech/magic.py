import math
import re
from pathlib import Path

from ..errors import NetError
from ..files import read_text

NOMINAL, HIGH, LOW = "nominal", "hrhc", "lrlc"
STYLE_VARIANTS = {NOMINAL: "", HIGH: "hrhc", LOW: "lrlc"}   # style -> Magic variant

# OUR LAYERS IN MAGIC
# Layers run from the bottom up, so that the order tells which of two lies above.
LAYERS = {                  # layer -> (Magic type, plane)
    "GatPoly": ("allpoly", "active"),
    "Metal1": ("allm1", "metal1"),
    "Metal2": ("allm2", "metal2"),
    "Metal3": ("allm3", "metal3"),
    "Metal4": ("allm4", "metal4"),
    "Metal5": ("allm5", "metal5"),
    "TopMetal1": ("allm6", "metal6"),
    "TopMetal2": ("allm7", "metal7"),
}
METALS = tuple(name for name in LAYERS if name != "GatPoly")
SUBSTRATE = ("pwell", "well")
VIAS = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4", "TopVia1": "via5", "TopVia2": "via6"}

# Extract keywords that hold nothing we use. Any other keyword is an error.
PASSED_OVER = {"cscale", "lambda", "step", "sidehalo", "planeorder", "noplaneordering", "model",
               "antenna", "tiedown", "substrate", "device", "devresist", "disconnect", "fet",
               "fetresist", "height", "areacap", "perimc", "overlap", "sideoverlap", "sidewall",
               "fringeshieldhalo", "rscale", "exts"}
SHAPES = {          # keyword -> counts of words after it
    "resist": (2,),
    "contact": (2,),
    "defaultsidewall": (3, 4),
    "defaultareacap": (3, 5),
    "defaultperimeter": (3, 5),
    "defaultoverlap": (5,),
    "defaultsideoverlap": (5,),
}


def magic_extract_path(kit):
    return kit.root / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NetError(f"{where}: '{text}' is not a number")
    return value


def _statements(path):
    """(line number, words) of the extract section, comments dropped and continued lines joined."""
    statements = []
    pending, start = [], None
    for number, raw in enumerate(read_text(path, NetError, "Magic tech file").splitlines(), start=1):
        line = raw.split("#", 1)[0].rstrip()
        continued = line.endswith("\\")
        words = line.rstrip("\\").split()
        if words and start is None:
            start = number
        pending += words
        if not continued and pending:
            statements.append((start, pending))
            pending, start = [], None
    if pending:
        raise NetError(f"{path}:{start}: the file ends inside a continued line")
    return statements


class MagicStyles:
    def __init__(self, path, rules):
        self.path = path
        self.rules = rules      # style -> keyword -> key -> value

    def _rule(self, style, keyword, key):
        if style not in STYLE_VARIANTS:
            raise NetError(f"{self.path}: unknown style '{style}' (known: {', '.join(STYLE_VARIANTS)})")
        try:
            return self.rules[style][keyword][key]
        except KeyError:
            raise NetError(f"{self.path}: style {style} has no {keyword} for {' '.join(key)}") from None

    def _layer(self, layer):
        try:
            return LAYERS[layer]
        except KeyError:
            raise NetError(f"{self.path}: no Magic plane for layer '{layer}'") from None

    def _under(self, layer, below):
        if below == "substrate":
            return SUBSTRATE
        self._layer(below)
        order = list(LAYERS)
        if order.index(below) >= order.index(layer):
            raise NetError(f"{self.path}: {below} does not lie below {layer}")
        return LAYERS[below]

    def sheet_resistance(self, style, layer):
        if layer not in METALS:
            raise NetError(f"{self.path}: no resist rule is read for layer '{layer}'")
        return self._rule(style, "resist", self._layer(layer)) / 1000.0

    def via_resistance(self, style, via):
        if via not in VIAS:
            raise NetError(f"{self.path}: no Magic contact for via '{via}'")
        return self._rule(style, "contact", (VIAS[via],)) / 1000.0

    def coupling(self, style, layer, spacing):
        value, offset = self._rule(style, "defaultsidewall", self._layer(layer))
        if not spacing > 0 or not spacing + offset > 0:
            raise NetError(f"{self.path}: style {style} {layer} sidewall rule has no value at spacing {spacing}")
        return value / (spacing + offset)

    def ground(self, style, layer, width, below):
        if not width > 0:
            raise NetError(f"{self.path}: wire width {width} is not positive")
        upper = self._layer(layer)
        lower = self._under(layer, below)
        if below == "substrate":
            area = self._rule(style, "defaultareacap", upper)
            fringe = self._rule(style, "defaultperimeter", upper)
        else:
            area = self._rule(style, "defaultoverlap", upper + lower)
            fringe = self._rule(style, "defaultsideoverlap", upper + lower)
        return width * area + 2.0 * fringe

    def interlayer(self, style, upper, lower):
        key = self._layer(upper) + self._under(upper, lower)
        return self._rule(style, "defaultoverlap", key)


# READER

def _key(words, plane_positions):
    """Every (type, plane, ...) key that a rule's comma-separated type lists name."""
    keys = [()]
    for position in plane_positions:
        types = words[position - 1].split(",")
        keys = [key + (kind, words[position]) for key in keys for kind in types]
    return keys


def _resist_key(text, where):
    match = re.fullmatch(r"\(?([^()/]+)\)?/(\S+)", text)
    if not match:
        raise NetError(f"{where}: resist type '{text}' is not TYPES/PLANE")
    return [(kind, match.group(2)) for kind in match.group(1).split(",")]


def read_magic_styles(path):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"Magic extract file {path} is missing")

    inside = done = False
    declared = None         # variant names of the style line
    active = None           # variants the following lines apply to
    units = False
    rules = {style: {keyword: {} for keyword in SHAPES} for style in STYLE_VARIANTS}

    for number, words in _statements(path):
        where = f"{path}:{number}"
        keyword = words[0]
        if done:
            raise NetError(f"{where}: '{keyword}' after the end of the extract section")
        if not inside:
            if words != ["extract"]:
                raise NetError(f"{where}: '{keyword}' outside the extract section")
            inside = True
            continue
        if words == ["end"]:
            done = True
            continue

        if keyword == "style":
            if declared is not None:
                raise NetError(f"{where}: a second extract style is not read")
            if len(words) != 4 or words[2] != "variants":
                raise NetError(f"{where}: style line is not 'style NAME variants LIST'")
            declared = re.findall(r"\(([^()]*)\)", words[3])
            for style, variant in STYLE_VARIANTS.items():
                if variant not in declared:
                    raise NetError(f"{where}: style {words[1]} has no variant ({variant}) for {style}")
            active = set(declared)
            continue
        if declared is None:
            raise NetError(f"{where}: '{keyword}' before the style line")

        if keyword == "variants":
            if words[1:] == ["*"]:
                active = set(declared)
                continue
            names = re.findall(r"\(([^()]*)\)", "".join(words[1:]))
            unknown = set(names) - set(declared)
            if not names or unknown:
                raise NetError(f"{where}: variants line names no declared variant")
            active = set(names)
            continue
        if keyword == "units":
            if words[1:] != ["microns"]:
                raise NetError(f"{where}: units must be microns")
            units = True
            continue
        if keyword in PASSED_OVER:
            continue
        if keyword not in SHAPES:
            raise NetError(f"{where}: unknown extract keyword '{keyword}'")

        # RULES WE READ
        if len(words) - 1 not in SHAPES[keyword]:
            raise NetError(f"{where}: {keyword} line is garbled")
        if keyword == "resist":
            if words[2] == "None":
                continue
            keys, value = _resist_key(words[1], where), _number(words[2], where)
        elif keyword == "contact":
            keys, value = [(words[1],)], _number(words[2], where)
        elif keyword == "defaultsidewall":
            keys = _key(words, (2,))
            value = (_number(words[3], where), _number(words[4], where) if len(words) == 5 else 0.0)
        elif keyword in ("defaultareacap", "defaultperimeter"):
            if len(words) == 6:
                continue            # against a named layer, not the substrate
            keys, value = _key(words, (2,)), _number(words[3], where)
        else:
            keys, value = _key(words, (2, 4)), _number(words[5], where)

        for style, variant in STYLE_VARIANTS.items():
            if variant not in active:
                continue
            table = rules[style][keyword]
            for key in keys:
                if key in table:
                    raise NetError(f"{where}: style {style} {keyword} for {' '.join(key)} is given twice")
                table[key] = value

    if not inside:
        raise NetError(f"{path}: no extract section")
    if not done:
        raise NetError(f"{path}: the extract section has no end")
    if not units:
        raise NetError(f"{path}: the extract style does not set units microns")

    styles = MagicStyles(path, rules)
    _check_complete(styles)
    return styles


def _check_complete(styles):
    """Ask every style for every value the corner factors use, so that a gap fails on reading."""
    order = list(LAYERS)
    for style in STYLE_VARIANTS:
        for via in VIAS:
            styles.via_resistance(style, via)
        for position, layer in enumerate(order):
            if layer in METALS:
                styles.sheet_resistance(style, layer)
            styles.coupling(style, layer, 1.0)
            for below in ["substrate"] + order[:position]:
                styles.ground(style, layer, 1.0, below)
                if below != "substrate":
                    styles.interlayer(style, layer, below)
