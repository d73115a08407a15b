import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import NetError
from ..files import read_text

SPEC_FILE = Path(__file__).with_name("process_spec.toml")
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
FIELDS = {"sheet_resistance": ("min", "target", "max"), "width_delta": ("target",), "tc1": ("target",)}
DIVISORS = {"sheet_resistance": 1e3, "width_delta": 1e3, "tc1": 1e6}    # to ohm/sq, um, 1/K


def spec_pdf(kit):
    return kit.root / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf"


@dataclass(frozen=True)
class LayerSpec:
    sheet_resistance: dict      # min, target, max -> ohm/sq
    width_delta: float          # um
    tc1: float                  # 1/K
    names: dict                 # field -> parameter name in the specification


@dataclass(frozen=True)
class ProcessSpec:
    path: Path
    title: str
    revision: str
    reference_temperature: float    # kelvin
    layers: dict                    # layer -> LayerSpec

    def layer(self, layer):
        try:
            return self.layers[layer]
        except KeyError:
            raise NetError(f"{self.path}: the process spec has no layer '{layer}'") from None

    def sheet_resistance(self, layer, which):
        figures = self.layer(layer).sheet_resistance
        if which not in figures:
            raise NetError(f"{self.path}: sheet resistance '{which}' is none of min, target, max")
        return figures[which]

    def width_delta(self, layer):
        return self.layer(layer).width_delta

    def tc1(self, layer):
        return self.layer(layer).tc1


def _figure(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetError(f"{where}: {key} is missing or not a number")
    return float(value)


def read_process_spec(path):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"process spec file {path} is missing")
    try:
        data = tomllib.loads(read_text(path, NetError, "process specification table"))
    except tomllib.TOMLDecodeError as error:
        raise NetError(f"{path}: not TOML ({error})") from None

    source = data.get("source")
    if not isinstance(source, dict) or not all(isinstance(source.get(key), str) and source[key]
                                               for key in ("title", "revision", "file", "section")):
        raise NetError(f"{path}: [source] must give title, revision, file and section")
    temperature = _figure(data, "reference_temperature", str(path))
    if temperature <= 0:
        raise NetError(f"{path}: reference_temperature must be positive kelvin")

    tables = data.get("layers")
    if not isinstance(tables, dict):
        raise NetError(f"{path}: [layers] is missing")
    unknown = set(tables) - set(LAYERS)
    if unknown:
        raise NetError(f"{path}: unknown layer {', '.join(sorted(unknown))}")

    layers = {}
    for layer in LAYERS:
        table = tables.get(layer)
        if not isinstance(table, dict):
            raise NetError(f"{path}: layers.{layer} is missing")
        if set(table) != set(FIELDS):
            raise NetError(f"{path}: layers.{layer} must hold exactly {', '.join(FIELDS)}")
        figures, names = {}, {}
        for field, keys in FIELDS.items():
            entry = table[field]
            where = f"{path}: layers.{layer}.{field}"
            if not isinstance(entry, dict) or set(entry) != {"name", *keys} or not isinstance(entry["name"], str):
                raise NetError(f"{where} must hold name and {', '.join(keys)}")
            names[field] = entry["name"]
            figures[field] = {key: _figure(entry, key, where) / DIVISORS[field] for key in keys}
        low, target, high = (figures["sheet_resistance"][key] for key in ("min", "target", "max"))
        if not 0 < low <= target <= high:
            raise NetError(f"{path}: layers.{layer}.sheet_resistance must hold 0 < min <= target <= max")
        layers[layer] = LayerSpec(figures["sheet_resistance"], figures["width_delta"]["target"],
                                  figures["tc1"]["target"], names)
    return ProcessSpec(path, source["title"], source["revision"], temperature, layers)


@lru_cache(maxsize=1)
def process_spec():
    return read_process_spec(SPEC_FILE)
