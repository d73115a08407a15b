import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import NetError
from ..files import read_text

DIELECTRIC_FIELDS = {"THICKNESS", "ER"}
CONDUCTOR_FIELDS = {"THICKNESS", "WMIN", "SMIN", "RPSQ"}
VIA_FIELDS = {"FROM", "TO", "AREA", "RPV"}
LAYER_TYPES = {"GATE": "gate", "DIFFUSION": "diffusion"}

STATEMENT = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}")
TECHNOLOGY = re.compile(r"TECHNOLOGY\s*=\s*(\S+)")


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness: float        # um
    permittivity: float
    bottom: float           # um above the substrate

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float        # um
    bottom: float           # um above the substrate
    min_width: float        # um
    min_spacing: float      # um
    sheet_resistance: float     # ohm/sq
    kind: str               # metal, gate or diffusion

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float             # um^2
    resistance: float       # ohm per cut


@dataclass(frozen=True)
class Stack:
    path: Path
    technology: str
    dielectrics: tuple      # from the substrate up
    conductors: dict
    vias: dict

    def conductor(self, name):
        try:
            return self.conductors[name]
        except KeyError:
            raise NetError(f"{self.path}: the ITF has no conductor '{name}'") from None

    def via(self, name):
        try:
            return self.vias[name]
        except KeyError:
            raise NetError(f"{self.path}: the ITF has no via '{name}'") from None

    @property
    def top(self):
        return self.dielectrics[-1].top


def itf_path(kit):
    return kit.root / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


# FIELDS

def _fields(text, where):
    fields = {}
    for item in text.split():
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise NetError(f"{where}: field '{item}' is not KEY=VALUE")
        if key in fields:
            raise NetError(f"{where}: field {key} is given twice")
        fields[key] = value
    return fields


def _check_fields(fields, required, optional, where):
    unknown = set(fields) - required - optional
    if unknown:
        raise NetError(f"{where}: unknown field {', '.join(sorted(unknown))}")
    missing = required - set(fields)
    if missing:
        raise NetError(f"{where}: field {', '.join(sorted(missing))} is missing")


def _positive(fields, key, where):
    text = fields[key]
    try:
        value = float(text)
    except ValueError:
        raise NetError(f"{where}: field {key}={text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NetError(f"{where}: field {key}={text} must be a positive number")
    return value


# READER

def read_itf(path):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"ITF file {path} is missing")

    technology = None
    layers = []         # (kind, name, fields, where), top down as listed
    vias = {}
    for number, raw in enumerate(read_text(path, NetError, "ITF file").splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        where = f"{path}:{number}"

        match = TECHNOLOGY.fullmatch(line)
        if match:
            if technology is not None:
                raise NetError(f"{where}: TECHNOLOGY is given twice")
            technology = match.group(1)
            continue

        match = STATEMENT.fullmatch(line)
        if not match:
            raise NetError(f"{where}: unknown statement '{line}'")
        kind, name, body = match.groups()
        fields = _fields(body, where)

        if kind == "DIELECTRIC":
            _check_fields(fields, DIELECTRIC_FIELDS, set(), where)
            layers.append((kind, name, fields, where))
        elif kind == "CONDUCTOR":
            _check_fields(fields, CONDUCTOR_FIELDS, {"LAYER_TYPE"}, where)
            if "LAYER_TYPE" in fields and fields["LAYER_TYPE"] not in LAYER_TYPES:
                raise NetError(f"{where}: field LAYER_TYPE={fields['LAYER_TYPE']} is neither GATE nor DIFFUSION")
            if not any(entry[0] == "DIELECTRIC" for entry in layers):
                raise NetError(f"{where}: conductor {name} has no dielectric above it")
            if any(entry[0] == "CONDUCTOR" and entry[1] == name for entry in layers):
                raise NetError(f"{where}: conductor {name} is given twice")
            layers.append((kind, name, fields, where))
        else:
            _check_fields(fields, VIA_FIELDS, set(), where)
            if name in vias:
                raise NetError(f"{where}: via {name} is given twice")
            vias[name] = (fields, where)

    if not layers and not vias and technology is None:
        raise NetError(f"{path}: the ITF is empty")
    if technology is None:
        raise NetError(f"{path}: TECHNOLOGY is missing")
    if not any(entry[0] == "DIELECTRIC" for entry in layers):
        raise NetError(f"{path}: the ITF has no dielectric")

    # STACK FROM THE SUBSTRATE UP
    # A conductor sits on the dielectric below it and adds no height, because the
    # dielectrics above it already span its thickness.
    height = 0.0
    dielectrics = []
    conductors = {}
    for kind, name, fields, where in reversed(layers):
        thickness = _positive(fields, "THICKNESS", where)
        if kind == "DIELECTRIC":
            layer = Dielectric(name, thickness, _positive(fields, "ER", where), height)
            dielectrics.append(layer)
            height = layer.top
        else:
            conductors[name] = Conductor(
                name, thickness, height,
                min_width=_positive(fields, "WMIN", where),
                min_spacing=_positive(fields, "SMIN", where),
                sheet_resistance=_positive(fields, "RPSQ", where),
                kind=LAYER_TYPES.get(fields.get("LAYER_TYPE"), "metal"))

    # VIAS
    cuts = {}
    for name, (fields, where) in vias.items():
        for key in ("FROM", "TO"):
            if fields[key] not in conductors:
                raise NetError(f"{where}: via {name} {key}={fields[key]} is no conductor")
        cuts[name] = Via(name, fields["FROM"], fields["TO"],
                         _positive(fields, "AREA", where), _positive(fields, "RPV", where))

    return Stack(path, technology, tuple(dielectrics), conductors, cuts)
