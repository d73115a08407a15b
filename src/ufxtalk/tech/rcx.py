import bisect
import math
import os
from pathlib import Path

from ..errors import NetError
from ..files import read_text

LAYER_NAMES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")   # OpenRCX layers 1..7
SKIPPED = {"RESOVER", "UNDER", "DIAGUNDER", "OVERUNDER"}
HEADER = {"DIAGMODEL", "DensityRate"}
PF_TO_AF = 1e6
PER_NM_TO_PER_UM = 1e3      # RESOVER rows give ohm per nm (Metal2 0.00044, 88 mohm/sq at 0.2 um)


def rcx_rules_path(option=None):
    if option is not None:
        path = Path(option)
        if not path.is_file():
            raise NetError(f"OpenRCX rules file {path} is missing")
        return path
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        return None
    path = Path(flow) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
    return path if path.is_file() else None


class RcxRules:
    def __init__(self, path, widths, tables, resistances=None):
        self.path = path
        self.widths = widths    # layer -> rule width, um
        self.tables = tables    # (layer, over) -> rows of (spacing, coupling, fringe), aF/um per side
        self.resistances = resistances or {}    # layer -> ohm/um, one width for every width

    def resistance(self, layer):
        try:
            return self.resistances[layer]
        except KeyError:
            raise NetError(f"{self.path}: no RESOVER resistance for layer '{layer}'") from None

    def width(self, layer):
        try:
            return self.widths[layer]
        except KeyError:
            raise NetError(f"{self.path}: no OVER rules for layer '{layer}'") from None

    def covers(self, layer, over):
        return (layer, over) in self.tables

    def side(self, layer, over, spacing):
        try:
            rows = self.tables[(layer, over)]
        except KeyError:
            raise NetError(f"{self.path}: no rule for {layer} over {over}") from None
        if not isinstance(spacing, (int, float)) or math.isnan(spacing) or spacing < rows[0][0]:
            raise NetError(f"{self.path}: {layer} over {over}: spacing {spacing} is not at or above the first row "
                           f"({rows[0][0]} um)")
        if spacing >= rows[-1][0]:
            return rows[-1][1], rows[-1][2]
        index = bisect.bisect_right([row[0] for row in rows], spacing)
        (near, coupling, fringe), (far, next_coupling, next_fringe) = rows[index - 1], rows[index]
        share = (spacing - near) / (far - near)
        return coupling + share * (next_coupling - coupling), fringe + share * (next_fringe - fringe)


# READER

def _numbers(words, where):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise NetError(f"{where}: '{' '.join(words)}' is not a row of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise NetError(f"{where}: '{' '.join(words)}' is not a row of numbers")
    return values


def _layer(text, count, where):
    try:
        number = int(text)
    except ValueError:
        raise NetError(f"{where}: layer '{text}' is not a number") from None
    if not 1 <= number <= count:
        raise NetError(f"{where}: layer {number} is outside 1..{count}")
    return LAYER_NAMES[number - 1]


def read_rcx_rules(path):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"OpenRCX rules file {path} is missing")
    text = read_text(path, NetError, "OpenRCX rules file")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise NetError(f"{path}: the rules file is empty")

    count = None
    model = ended = False
    block = None            # (layer, over) of an OVER block, "skip" for the others, None between blocks
    declared = {}           # layer -> the one width of its OVER width table
    widths = {}
    tables = {}
    resistances = {}
    position = 0
    while position < len(lines):
        number, words = lines[position]
        where = f"{path}:{number}"
        position += 1

        # HEADER
        if ended:
            raise NetError(f"{where}: '{' '.join(words)}' after END DensityModel")
        if words == ["Extraction", "Rules", "for", "OpenRCX"] or words[0] in HEADER:
            continue
        if words[0] == "LayerCount":
            if len(words) != 2 or words[1] != str(len(LAYER_NAMES)):
                raise NetError(f"{where}: LayerCount must be {len(LAYER_NAMES)} (Metal1 to TopMetal2)")
            count = len(LAYER_NAMES)
            continue
        if words[0] == "DensityModel":
            if model:
                raise NetError(f"{where}: a second DensityModel is not read")
            model = True
            continue
        if words[:2] == ["END", "DensityModel"]:
            ended = True
            continue
        if count is None or not model:
            raise NetError(f"{where}: '{' '.join(words)}' before LayerCount and DensityModel")

        # BLOCK HEADS
        if words[0] == "Metal":
            if len(words) < 3:
                raise NetError(f"{where}: block line is garbled")
            layer, keyword = _layer(words[1], count, where), words[2]
            if keyword not in SKIPPED and keyword != "OVER":
                raise NetError(f"{where}: unknown block keyword '{keyword}'")
            if keyword == "RESOVER" and len(words) == 4 and words[3] == "0":
                if layer in resistances:
                    raise NetError(f"{where}: {layer} RESOVER 0 is given twice")
                block = ("resistance", layer)
            elif keyword == "OVER" and len(words) == 4:
                over = "substrate" if words[3] == "0" else _layer(words[3], count, where)
                if (layer, over) in tables:
                    raise NetError(f"{where}: {layer} OVER {words[3]} is given twice")
                block = (layer, over)
            elif keyword == "OVER" and len(words) == 3:
                block = ("widths", layer)
            elif keyword == "OVER" and not (len(words) == 6 and words[4] == "UNDER"):
                raise NetError(f"{where}: OVER block line is garbled")
            else:
                block = "skip"
            continue

        if words[0] == "WIDTH":
            if len(words) < 4 or words[1] != "Table" or words[3] != "entries:" or not words[2].isdigit():
                raise NetError(f"{where}: WIDTH Table line is garbled")
            if isinstance(block, tuple) and block[0] == "widths":
                entries = _numbers(words[4:], where)
                if len(entries) != int(words[2]):
                    raise NetError(f"{where}: WIDTH Table count does not match its entries")
                if len(entries) != 1:
                    raise NetError(f"{where}: {block[1]} has {len(entries)} OVER widths, one is read")
                declared[block[1]] = entries[0]
            elif block != "skip":
                raise NetError(f"{where}: WIDTH Table outside a block")
            continue

        # DIST TABLES
        if words[0] == "DIST":
            if len(words) != 5 or words[1] != "count" or words[3] != "width":
                raise NetError(f"{where}: DIST line is garbled")
            if not words[2].isdigit():
                raise NetError(f"{where}: DIST count {words[2]} is not a count")
            rows_count, width = int(words[2]), _numbers(words[4:5], where)[0]
            rows = lines[position:position + rows_count]
            position += rows_count
            if position >= len(lines) or lines[position][1] != ["END", "DIST"]:
                raise NetError(f"{where}: DIST table does not hold {rows_count} rows before END DIST")
            position += 1
            if block is None or (isinstance(block, tuple) and block[0] == "widths"):
                raise NetError(f"{where}: DIST table outside a block")
            if isinstance(block, tuple) and block[0] == "resistance":
                values = {_numbers(row, f"{path}:{row_number}")[-1] for row_number, row in rows}
                if len(values) != 1:
                    raise NetError(f"{where}: {block[1]} RESOVER rows give {len(values)} resistances, "
                                   f"and one is read")
                value = values.pop()
                if value <= 0:
                    raise NetError(f"{where}: {block[1]} RESOVER resistance {value:g} is not above 0")
                resistances[block[1]] = value * PER_NM_TO_PER_UM
                continue
            if block == "skip":
                continue

            layer, over = block
            if layer not in declared:
                raise NetError(f"{where}: {layer} has no OVER WIDTH Table before its rules")
            if width != declared[layer]:
                raise NetError(f"{where}: DIST width {width} is not the {layer} rule width {declared[layer]}")
            if (layer, over) in tables:
                raise NetError(f"{where}: {layer} over {over} has a second DIST table")
            table = []
            for row_number, row in rows:
                values = _numbers(row, f"{path}:{row_number}")
                if len(values) != 4:
                    raise NetError(f"{path}:{row_number}: row must hold spacing coupling fringe resistance")
                if any(value < 0 for value in values):
                    raise NetError(f"{path}:{row_number}: row holds a negative value")
                if table and values[0] <= table[-1][0]:
                    raise NetError(f"{path}:{row_number}: spacing {values[0]} is not above the row before")
                table.append((values[0], values[1] * PF_TO_AF, values[2] * PF_TO_AF))
            if not table:
                raise NetError(f"{where}: {layer} over {over} has no rows")
            tables[(layer, over)] = tuple(table)
            widths[layer] = width
            continue

        raise NetError(f"{where}: unknown line '{' '.join(words)}'")

    if count is None:
        raise NetError(f"{path}: LayerCount is missing")
    if not ended:
        raise NetError(f"{path}: END DensityModel is missing")
    if not tables:
        raise NetError(f"{path}: no Metal OVER rules")
    return RcxRules(path, widths, tables, resistances)
