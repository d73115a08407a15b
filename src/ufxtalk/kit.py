import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import KitError

KIT_NAME = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str            # section of cornerMOSlv.lib and cornerMOShv.lib
    res: str
    dio: str
    vdd: float
    iovdd: float
    temp: float
    rc_style: str
    stdcell_lib: str    # kit Liberty of the same conditions
    io_lib: str


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "dio_tt", 1.20, 3.3, 25.0, "nominal",
                 "sg13g2_stdcell_typ_1p20V_25C", "sg13g2_io_typ_1p2V_3p3V_25C"),
    "ss": Corner("ss", "mos_ss", "res_wcs", "dio_ss", 1.08, 3.0, 125.0, "max",
                 "sg13g2_stdcell_slow_1p08V_125C", "sg13g2_io_slow_1p08V_3p0V_125C"),
    "ff": Corner("ff", "mos_ff", "res_bcs", "dio_ff", 1.32, 3.6, -40.0, "min",
                 "sg13g2_stdcell_fast_1p32V_m40C", "sg13g2_io_fast_1p32V_3p6V_m40C"),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})") from None


# KIT PATHS

@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def ngspice(self):
        return self.root / "libs.tech" / "ngspice"

    @property
    def spiceinit(self):
        return self.ngspice / ".spiceinit"

    @property
    def models(self):
        return self.ngspice / "models"

    @property
    def stdcell(self):
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def io(self):
        return self.root / "libs.ref" / "sg13g2_io"

    @property
    def stdcell_spice(self):
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def io_spice(self):
        return self.io / "spice" / "sg13g2_io.spi"

    @property
    def stdcell_lef(self):
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def io_lef(self):
        return self.io / "lef" / "sg13g2_io.lef"

    def spice(self, library="stdcell"):
        return self.io_spice if library == "io" else self.stdcell_spice

    def lef(self, library="stdcell"):
        return self.io_lef if library == "io" else self.stdcell_lef

    def liberty(self, corner_name, library="stdcell"):
        return self.io_liberty(corner_name) if library == "io" else self.stdcell_liberty(corner_name)

    def stdcell_liberty(self, corner_name):
        return self.stdcell / "lib" / f"{corner(corner_name).stdcell_lib}.lib"

    def io_liberty(self, corner_name):
        return self.io / "lib" / f"{corner(corner_name).io_lib}.lib"


def open_kit(name=KIT_NAME, pdk_root=None):
    if name != KIT_NAME:
        raise KitError(f"unknown kit '{name}': only {KIT_NAME} is supported")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root}")
    kit = Kit(root)
    for path in (kit.spiceinit, kit.models, kit.stdcell_spice, kit.stdcell_lef):
        if not path.exists():
            raise KitError(f"kit {name} lacks {path.relative_to(root)}")
    return kit


# LIBERTY HEADER FACTS

@dataclass(frozen=True)
class HeaderFacts:
    library: str
    input_threshold_rise: float     # percent of the swing
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: str

    @property
    def slew_span_rise(self):
        return (self.slew_upper_rise - self.slew_lower_rise) / 100.0

    @property
    def slew_span_fall(self):
        return (self.slew_upper_fall - self.slew_lower_fall) / 100.0

    @property
    def time_scale(self):
        return unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return value * unit_scale(unit, "f")


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text, base):
    # "1ns" -> 1e-9 for base "s", "pf" -> 1e-12 for base "f"
    match = re.fullmatch(rf"\s*([0-9.eE+-]*)\s*([fpnumk]?)(?i:{base})\s*", str(text))
    if not match:
        raise KitError(f"unit '{text}' is not a unit of {base}")
    try:
        number = float(match.group(1)) if match.group(1) else 1.0
    except ValueError:
        raise KitError(f"unit '{text}' is not a unit of {base}") from None
    return number * _PREFIX[match.group(2)]


def _plain(value):
    text = str(value).strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1]
    return text


def _text(group, name, path):
    try:
        value = group[name]
    except KeyError:
        value = None
    if value is None:
        raise KitError(f"{path}: header attribute '{name}' is missing")
    return _plain(value)


def _number(group, name, path):
    text = _text(group, name, path)
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}: header attribute '{name}' is not a number ({text})") from None


def _unit(group, name, path, base):
    text = _text(group, name, path)
    try:
        unit_scale(text, base)
    except KitError:
        raise KitError(f"{path}: header attribute '{name}' is not a unit of {base} ({text})") from None
    return text


def parse_liberty_text(text, path="<text>"):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: Liberty does not parse ({type(error).__name__}: {error})") from None


def header_facts(library, path="<library>"):
    def pct(name):
        value = _number(library, name, path)
        if not 0.0 <= value <= 100.0:
            raise KitError(f"{path}: header attribute '{name}' = {value} is not a percentage")
        return value

    try:
        load_unit = library["capacitive_load_unit"]
    except KeyError:
        load_unit = None
    if not load_unit or len(load_unit) != 2:
        raise KitError(f"{path}: header attribute 'capacitive_load_unit' is missing or garbled")
    try:
        load_value = float(load_unit[0])
        unit_scale(str(load_unit[1]), "f")
    except (ValueError, KitError):
        raise KitError(f"{path}: header attribute 'capacitive_load_unit' is garbled ({load_unit})") from None

    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{path}: header group 'operating_conditions' is missing")

    facts = HeaderFacts(
        library=str(library.args[0]),
        input_threshold_rise=pct("input_threshold_pct_rise"),
        input_threshold_fall=pct("input_threshold_pct_fall"),
        output_threshold_rise=pct("output_threshold_pct_rise"),
        output_threshold_fall=pct("output_threshold_pct_fall"),
        slew_lower_rise=pct("slew_lower_threshold_pct_rise"),
        slew_upper_rise=pct("slew_upper_threshold_pct_rise"),
        slew_lower_fall=pct("slew_lower_threshold_pct_fall"),
        slew_upper_fall=pct("slew_upper_threshold_pct_fall"),
        slew_derate=_number(library, "slew_derate_from_library", path),
        time_unit=_unit(library, "time_unit", path, "s"),
        capacitive_load_unit=(load_value, str(load_unit[1])),
        voltage_unit=_unit(library, "voltage_unit", path, "V"),
        current_unit=_unit(library, "current_unit", path, "A"),
        pulling_resistance_unit=_unit(library, "pulling_resistance_unit", path, "ohm"),
        leakage_power_unit=_unit(library, "leakage_power_unit", path, "W"),
        nom_process=_number(library, "nom_process", path),
        nom_temperature=_number(library, "nom_temperature", path),
        nom_voltage=_number(library, "nom_voltage", path),
        operating_conditions=str(conditions[0].args[0]),
    )
    if facts.slew_lower_rise >= facts.slew_upper_rise or facts.slew_lower_fall >= facts.slew_upper_fall:
        raise KitError(f"{path}: slew thresholds are not in order")
    return facts


# The kit's stdcell Liberty takes about two seconds to parse, so each file is read once per process.
@lru_cache(maxsize=None)
def _read_library(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    return parse_liberty_text(path.read_text(), str(path))


def stdcell_header(kit, corner_name):
    path = kit.stdcell_liberty(corner_name)
    return header_facts(_read_library(str(path)), str(path))


def io_header(kit, corner_name):
    path = kit.io_liberty(corner_name)
    return header_facts(_read_library(str(path)), str(path))


# LEF AREA

def cell_area(kit, cell, library="stdcell"):
    lef = kit.lef(library)
    if not lef.is_file():
        raise KitError(f"kit LEF {lef} is missing")
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{lef.name}: macro {cell} is missing")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"{lef.name}: macro {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def _subgroup(group, kind, name):
    try:
        return group.get_group(kind, name)
    except Exception:
        return None


def _cell_group(kit, corner_name, cell, library="stdcell"):
    path = kit.liberty(corner_name, library)
    group = _subgroup(_read_library(str(path)), "cell", cell)
    if group is None:
        raise KitError(f"{path}: cell {cell} is missing")
    return path, group


def _pin_group(kit, corner_name, cell, pin, library="stdcell"):
    path, group = _cell_group(kit, corner_name, cell, library)
    pin_group = _subgroup(group, "pin", pin)
    if pin_group is None:
        raise KitError(f"{path}: cell {cell} has no pin {pin}")
    return path, group, pin_group


def cell_index(kit, corner_name, cell, pin, library="stdcell"):
    """Index values of the first cell_rise table of an output pin, the kit's grid for the cell."""
    path, _, pin_group = _pin_group(kit, corner_name, cell, pin, library)
    for timing in pin_group.get_groups("timing"):
        for table in timing.get_groups("cell_rise"):
            try:
                return tuple(tuple(float(v) for v in _plain(table[f"index_{n}"][0]).split(","))
                             for n in (1, 2))
            except (KeyError, TypeError, ValueError):
                raise KitError(f"{path}: {cell}/{pin} cell_rise index is missing or garbled") from None
    raise KitError(f"{path}: {cell}/{pin} has no cell_rise table")


# SPICE PORTS

def subckt_ports(kit, cell, library="stdcell"):
    spice = kit.spice(library)
    text = spice.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise KitError(f"{spice.name}: subcircuit {cell} is missing")
    return tuple(match.group(1).split())


def pin_supply(kit, corner_name, cell, pin, library="stdcell"):
    """Supply that sets an input pin's swing: the voltage_map name of its related_power_pin,
    or vdd where the library names none."""
    path, group, pin_group = _pin_group(kit, corner_name, cell, pin, library)
    try:
        related = pin_group["related_power_pin"]
    except KeyError:
        related = None
    if related is None:
        return "vdd"
    related = _plain(related)
    supplies = {_plain(item.args[0]) for item in group.get_groups("pg_pin")}
    if related not in supplies:
        raise KitError(f"{path}: pin {cell}/{pin} names related_power_pin {related}, which is no pg_pin")
    if related not in ("vdd", "iovdd"):
        raise KitError(f"{path}: pin {cell}/{pin} is supplied by {related}, neither vdd nor iovdd")
    return related
