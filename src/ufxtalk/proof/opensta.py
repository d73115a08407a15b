import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit as kitfacts
from ..errors import NetError
from ..files import prepare_folder, write_atomic
from ..nets.spef_reader import unescape
from ..nets.verilog import read_verilog

SCRIPT = Path(__file__).resolve().parents[3] / "sta" / "spef_read.tcl"
TIMEOUT = 300           # s, for one OpenSTA run
LOG = "spef_read.log"

_MESSAGE = re.compile(r"\b(Warning|Error)\b")
_FOUND = re.compile(r"Found (\d+) (partially )?unannotated drivers?\.")
_FIRST = re.compile(r" (\S+)")
_SECOND = re.compile(r"  (\S+)")
_KIT_CELLS = "cells from the kit Liberty, not ours yet:"
_CALCULATORS = "delay calculators:"
_CALCULATOR = "delay calculator set:"


@dataclass(frozen=True)
class StaRead:
    messages: tuple             # lines with Warning or Error, as printed
    unannotated: tuple          # driver pins as INSTANCE/PIN
    partial: int                # partially unannotated drivers, as counted by OpenSTA
    partial_drivers: tuple      # (driver pin, first load pin it does not reach)
    kit_cells: tuple            # cells read from the cut of the kit's Liberty
    calculator: str
    calculators: tuple
    reported: bool              # both counts of the annotation report were found
    unparsed: tuple             # lines of none of the kinds above
    log: Path = None


# LIBERTY

_LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]|\bcell\s*\(\s*"?([^"\s()]+)"?\s*\)\s*\{', re.S)
_LIBRARY = re.compile(r"^\s*library\s*\(", re.M)


@dataclass(frozen=True)
class LibertyCells:
    text: str
    header: int                 # end of the text before the first cell group
    cells: dict                 # name -> (start, end) of its group, whole lines


def liberty_cells(path):
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise NetError(f"Liberty file {path} cannot be read ({error.strerror or error})") from None
    return _scan_liberty(str(path), status.st_mtime_ns, status.st_size)


# The kit's Liberty runs to 33,000 lines, so each version of a file is scanned once per process.
@lru_cache(maxsize=None)
def _scan_liberty(name, stamp, size):
    path = Path(name)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetError(f"Liberty file {path} cannot be read ({getattr(error, 'strerror', None) or error})") from None

    depth, opened, cells = 0, None, {}
    for match in _LIBERTY_TOKEN.finditer(text):
        token = match.group(0)
        if token[0] in '/"':
            continue
        if token == "}":
            depth -= 1
            if depth < 0:
                raise NetError(f"{path} line {text.count(chr(10), 0, match.start()) + 1}: a '}}' closes no group")
            if opened and depth == 1:
                name, start = opened
                end = text.find("\n", match.end())
                cells[name] = (start, len(text) if end < 0 else end + 1)
                opened = None
            continue
        if match.group(1) and depth == 1:
            if match.group(1) in cells:
                raise NetError(f"{path}: cell {match.group(1)} is defined twice")
            opened = (match.group(1), text.rfind("\n", 0, match.start()) + 1)
        depth += 1
    if depth != 0:
        raise NetError(f"{path}: its braces do not balance, so the file is cut short or garbled")
    if not cells:
        raise NetError(f"{path}: no cell group")
    header = min(start for start, _ in cells.values())
    if not _LIBRARY.search(text, 0, header):
        raise NetError(f"{path}: no library group ahead of the first cell")
    return LibertyCells(text, header, cells)


def kit_cut_text(kit_liberty, cells):
    """The kit's header and the named cells of it, a library of its own."""
    scanned = liberty_cells(kit_liberty)
    absent = [cell for cell in cells if cell not in scanned.cells]
    if absent:
        raise NetError(f"{kit_liberty}: no cell {absent[0]} to cut")
    lines = [f"/* The header of {kit_liberty} and its cells {', '.join(cells)}, which our Liberty lacks */\n",
             scanned.text[:scanned.header]]
    lines += [scanned.text[slice(*scanned.cells[cell])] for cell in cells]
    lines.append("}\n")
    return "".join(lines)


# OUTPUT

def parse_sta_output(text, log=None):
    messages, unannotated, partial_drivers, kit_cells, calculators, unparsed = [], [], [], (), (), []
    calculator = None
    counts = {}
    section = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if _MESSAGE.search(line):
            messages.append(line.strip())
            continue
        if match := _FOUND.fullmatch(line):
            section = "partial" if match.group(2) else "unannotated"
            counts[section] = int(match.group(1))
            continue
        first, second = _FIRST.fullmatch(line), _SECOND.fullmatch(line)
        listed = first or second
        pin = unescape(listed.group(1)) if listed else None
        if section and listed and pin is None:
            unparsed.append(line)
        elif section == "unannotated" and first:
            unannotated.append(pin)
        elif section == "partial" and first:
            partial_drivers.append((pin, None))
        elif section == "partial" and partial_drivers and second:
            driver, load = partial_drivers[-1]
            partial_drivers[-1] = (driver, load or pin)
        elif line.startswith(_KIT_CELLS):
            kit_cells = tuple(line[len(_KIT_CELLS):].split())
            section = None
        elif line.startswith(_CALCULATORS):
            calculators = tuple(line[len(_CALCULATORS):].split())
            section = None
        elif line.startswith(_CALCULATOR):
            calculator = line[len(_CALCULATOR):].strip()
            section = None
        else:
            unparsed.append(line)

    reported = set(counts) == {"unannotated", "partial"}
    if counts.get("unannotated", 0) != len(unannotated):
        unparsed.append(f"Found {counts['unannotated']} unannotated drivers, yet {len(unannotated)} are listed")
    if counts.get("partial", 0) != len(partial_drivers):
        unparsed.append(f"Found {counts['partial']} partially unannotated drivers, "
                        f"yet {len(partial_drivers)} are listed")
    return StaRead(tuple(messages), tuple(unannotated), counts.get("partial", 0), tuple(partial_drivers),
                   kit_cells, calculator, calculators, reported, tuple(unparsed), log)


# CHECK

def read_spef_check(spef, verilog, libraries, corner, folder):
    """Read the SPEF in OpenSTA against the netlist and fail unless every net's driver is annotated."""
    # OpenSTA runs in the folder, so every path it is given is absolute
    spef, verilog = Path(spef).absolute(), Path(verilog).absolute()
    libraries = [Path(library).absolute() for library in libraries]
    if corner not in kitfacts.CORNERS:
        raise NetError(f"unknown corner '{corner}' for the OpenSTA check of {spef} "
                       f"(known: {', '.join(kitfacts.CORNERS)})")
    if not libraries:
        raise NetError(f"no Liberty file given for the OpenSTA check of {spef}")
    sta = shutil.which("sta")
    if sta is None:
        raise NetError(f"sta (OpenSTA) is not on PATH, so {spef} cannot be read")
    if not SCRIPT.is_file():
        raise NetError(f"the OpenSTA script {SCRIPT} is missing")
    folder = prepare_folder(Path(folder).absolute())

    # cells our Liberty lacks come from the kit's
    netlist = read_verilog(verilog)
    ours = set()
    for library in libraries:
        ours |= set(liberty_cells(library).cells)
    missing = [cell for cell in netlist.cells if cell not in ours]
    cut = folder / f"kit_cells_{corner}.lib"
    if missing:
        kit_liberty = kitfacts.open_kit().stdcell_liberty(corner)
        absent = [cell for cell in missing if cell not in liberty_cells(kit_liberty).cells]
        if absent:
            instance = next(name for name, instance in netlist.instances.items() if instance.cell == absent[0])
            raise NetError(f"{verilog}: cell {absent[0]} of instance {instance} is in neither "
                           f"{' nor '.join(str(library) for library in libraries)} nor the kit's {kit_liberty}")
        write_atomic(cut, kit_cut_text(kit_liberty, missing))
    else:
        cut.unlink(missing_ok=True)

    # run
    environment = dict(os.environ, LIB_FILES=_tcl_list(libraries), KIT_LIB_FILE=str(cut) if missing else "",
                       VERILOG_FILE=str(verilog), DESIGN_NAME=netlist.module, SPEF_FILE=str(spef))
    try:
        completed = subprocess.run([sta, "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetError(f"{spef}: OpenSTA did not finish within {TIMEOUT} s") from None
    except OSError as error:
        raise NetError(f"{spef}: OpenSTA did not start ({error.strerror or error})") from None
    log = folder / LOG
    write_atomic(log, completed.stdout)
    read = parse_sta_output(completed.stdout, log)

    # verdict
    if completed.returncode != 0:
        said = read.messages[0] if read.messages else f"see {log}"
        raise NetError(f"{spef}: OpenSTA exited with status {completed.returncode} ({said})")
    if read.messages:
        raise NetError(f"{spef}: OpenSTA printed {len(read.messages)} warnings or errors, "
                       f"the first: {read.messages[0]}")
    if read.unparsed:
        raise NetError(f"{log}: unparsed OpenSTA output '{read.unparsed[0]}'")
    if not read.reported:
        raise NetError(f"{log}: OpenSTA printed no parasitic annotation report for {spef}")
    if not read.calculator or not read.calculators:
        raise NetError(f"{log}: the OpenSTA script printed no delay calculator")
    if sorted(read.kit_cells) != sorted(missing):
        raise NetError(f"{log}: OpenSTA read cells ({' '.join(read.kit_cells) or 'none'}) from the kit, "
                       f"not the cut ({' '.join(missing) or 'none'})")
    for pin in read.unannotated:
        name, _, pin_name = pin.rpartition("/")
        instance = netlist.instances.get(name)
        if instance is None or not pin_name:
            raise NetError(f"{spef}: OpenSTA lists {pin} as an unannotated driver, and {verilog} "
                           f"has no such instance")
        if pin_name in instance.pins:
            raise NetError(f"{spef}: driver {pin} of net {instance.pins[pin_name]} is not annotated")
    if read.partial:
        driver, load = read.partial_drivers[0]
        raise NetError(f"{spef}: OpenSTA finds {read.partial} partially annotated drivers, the first "
                       f"{driver} (its parasitics do not reach {load})")
    return read


def _tcl_list(paths):
    for path in paths:
        if any(mark in str(path) for mark in "{}\\\n"):
            raise NetError(f"Liberty path {path} holds a brace, backslash or newline, which the "
                           "OpenSTA script cannot take")
    return " ".join(f"{{{path}}}" for path in paths)
