import hashlib
import json
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..errors import NetError
from ..files import prepare_folder, write_atomic
from . import field
from ..tech.corners import printed_width

SUBSTRATE = "substrate"
CACHE = Path("build") / "nets" / "sections"
SOLVER = "fd5-graded-1"     # part of the cache key, changed whenever the solver's results change


@dataclass(frozen=True)
class Wire:
    name: str
    layer: str
    width: float            # drawn, um
    centre: float           # drawn centreline, um, the victim's at 0


@dataclass(frozen=True)
class CrossSection:
    wires: tuple            # victim first
    below: str = SUBSTRATE  # or a conductor layer taken as a grounded plane

    def key(self):
        return {"below": self.below,
                "wires": [[wire.name, wire.layer, round(wire.width, 6), round(wire.centre, 6)]
                          for wire in self.wires]}

    def describe(self):
        parts = [f"{wire.name} {wire.layer} w{wire.width:g} at {wire.centre:+g}" for wire in self.wires]
        return "; ".join(parts) + f"; over {self.below}"


@dataclass(frozen=True)
class SectionCapacitance:
    section: CrossSection
    ground: dict            # wire -> aF/um at tt
    coupling: dict          # frozenset of two wires -> aF/um at tt
    grid_change: float
    domain_change: float


# CROSS-SECTION TO FIELD PROBLEM

def problem(stack, section, margin=None):
    if not section.wires:
        raise NetError("cross-section holds no wire")
    floor = 0.0
    if section.below != SUBSTRATE:
        floor = stack.conductor(section.below).top
    slabs = []
    for dielectric in stack.dielectrics:
        bottom, top = max(dielectric.bottom, floor), dielectric.top
        if top > bottom + 1e-9:
            slabs.append(field.Slab(field.snap(bottom), field.snap(top), dielectric.permittivity))

    boxes = []
    for wire in section.wires:
        layer = stack.conductor(wire.layer)
        if layer.bottom < floor - 1e-9:
            raise NetError(f"wire {wire.name} on {wire.layer} lies in or below the plane {section.below}")
        half = 0.5 * printed_width(wire.layer, wire.width)
        boxes.append(field.Box(wire.name, field.snap(wire.centre - half), field.snap(wire.centre + half),
                               field.snap(layer.bottom), field.snap(layer.top)))
    if margin is None:
        margin = max(5.0, 2.0 * (max(box.top for box in boxes) - floor))
    return field.Problem(tuple(slabs), tuple(boxes), margin)


# SOLVE WITH CACHE

def _cache_key(field_problem, section, refinement):
    # The key holds the problem as solved (printed widths, dielectric slabs) beside the record's
    # drawn section, so that any change in the width mapping or the stack misses the cache.
    key = {"solver": SOLVER, "section": section.key(), "refinement": asdict(refinement),
           "problem": {"slabs": [asdict(slab) for slab in field_problem.slabs],
                       "boxes": [asdict(box) for box in field_problem.boxes],
                       "margin": field_problem.margin}}
    text = json.dumps(key, sort_keys=True)
    return json.loads(text), hashlib.sha256(text.encode()).hexdigest()[:24]


def solve_section(stack, section, cache=CACHE, refinement=field.Refinement(), progress=None, notice=None):
    """A stored solution that does not read is renamed to .unreadable beside itself and solved afresh.
    notice takes a line on each solve and store read, and that one goes to stderr without it."""
    field_problem = problem(stack, section)
    key, name = _cache_key(field_problem, section, refinement)
    path = Path(cache) / f"{name}.json" if cache else None
    if path and path.exists():
        try:
            stored = _read_stored(path, key, section)
        except _Unreadable as error:
            aside = path.with_name(f"{path.name}.unreadable")
            try:
                os.replace(path, aside)
            except OSError as failure:
                raise NetError(f"{path}: cached field solution does not read ({error}) and cannot be set aside "
                               f"({failure.strerror or failure})") from None
            say = notice or (lambda line: print(line, file=sys.stderr))
            say(f"{path} does not read ({error}), so it is set aside as {aside.name} and the cross-section is "
                f"solved afresh")
        else:
            if notice:
                notice(f"field solution read from {cache}: {section.describe()}")
            return _capacitance(section, stored)

    if notice:
        notice(f"field solution: {section.describe()}")
    converged = field.converge(field_problem, refinement, progress)
    solution = converged.solution
    stored = {"key": key, "names": list(solution.names), "maxwell": solution.maxwell.tolist(),
              "grid_change": converged.grid_change, "domain_change": converged.domain_change,
              "halvings": converged.halvings, "doublings": converged.doublings,
              "margin": converged.margin, "nodes": solution.nodes}
    if path:
        prepare_folder(path.parent)
        write_atomic(path, json.dumps(stored, indent=1) + "\n")
    return _capacitance(section, stored)


class _Unreadable(Exception):
    pass


def _read_stored(path, key, section):
    try:
        stored = json.loads(path.read_text())
    except OSError as error:
        raise NetError(f"{path}: cached field solution cannot be read ({error.strerror or error})") from None
    except ValueError as error:
        raise _Unreadable(error) from None
    if not isinstance(stored, dict):
        raise _Unreadable("not a JSON object")
    if "key" not in stored:
        raise _Unreadable("no field key")
    if stored["key"] != key:
        # The file is named by its key's hash, so another key means a damaged file.
        raise _Unreadable("its key is not the one its name was made from")

    # A file of the right key may still have lost or garbled a field
    missing = [name for name in ("names", "maxwell", "nodes", "grid_change", "domain_change") if name not in stored]
    if missing:
        raise _Unreadable(f"no field {', '.join(missing)}")
    wires = [wire.name for wire in section.wires]
    try:
        maxwell = np.array(stored["maxwell"], dtype=float)
        names = list(stored["names"])
    except (TypeError, ValueError):
        raise _Unreadable("names or maxwell garbled") from None
    if names != wires or maxwell.shape != (len(wires), len(wires)) or not np.isfinite(maxwell).all():
        raise _Unreadable("names or maxwell garbled")
    off_diagonal = maxwell[~np.eye(len(wires), dtype=bool)]
    if not (np.diag(maxwell) > 0.0).all() or (off_diagonal > 0.0).any():
        raise _Unreadable("maxwell is no capacitance matrix (a diagonal entry not positive or a cross term positive)")
    if not isinstance(stored["nodes"], int) or not all(
            isinstance(stored[name], float) for name in ("grid_change", "domain_change")):
        raise _Unreadable("nodes, grid_change or domain_change garbled")
    return stored


def _capacitance(section, stored):
    solution = field.Solution(tuple(stored["names"]), np.array(stored["maxwell"]), stored["nodes"])
    return SectionCapacitance(section, solution.ground, solution.coupling,
                              stored["grid_change"], stored["domain_change"])
