from __future__ import annotations

from pathlib import Path

from ..errors import FunctionError
from .arcs import async_forces, cell_arcs, holding_states, inactive_level, sensitive_polarity
from .form import OUTPUT, Cell, Library

LIBERTY_SUFFIXES = (".lib", ".liberty")
ALF_SUFFIXES = (".alf",)


def read_file(path) -> Library:
    path = Path(path)
    if path.is_dir():
        raise FunctionError(f"{path} is a folder, not a Liberty or ALF file")
    suffix = path.suffix.lower()
    if suffix in LIBERTY_SUFFIXES:
        from .liberty import read_liberty
        return read_liberty(path)
    if suffix in ALF_SUFFIXES:
        from .alf import read_alf
        return read_alf(path)
    raise FunctionError(f"{path}: suffix '{path.suffix}' is neither Liberty ({', '.join(LIBERTY_SUFFIXES)}) "
                        f"nor ALF ({', '.join(ALF_SUFFIXES)})")


def table(header: tuple[str, ...], rows: list[tuple]) -> list[str]:
    cells = [tuple(str(value) for value in row) for row in rows]
    widths = [max(len(text) for text in column) for column in zip(header, *cells)]
    lines = []
    for row in (header, *cells):
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return lines


def describe(cell: Cell) -> list[str]:
    lines = [f"cell {cell.name} ({cell.kind}, {cell.source})", ""]
    if not cell.pins:
        return lines + ["no signal pins"]

    # PINS
    forces: dict[str, list[str]] = {}
    for force in async_forces(cell):
        forces.setdefault(force.pin, []).append(force.text())
    rows = []
    for pin in cell.pins:
        if pin.role == OUTPUT:
            rows.append((pin.name, pin.direction, pin.role, "-", "-", "-", "-"))
            continue
        rows.append((pin.name, pin.direction, pin.role, pin.active or "-", sensitive_polarity(pin, "high"),
                     sensitive_polarity(pin, "low"), ", ".join(forces.get(pin.name, ["-"]))))
    lines += table(("pin", "direction", "role", "active", "glitch held high", "glitch held low", "forces"), rows)
    idle = [f"{pin.name} {inactive_level(pin)}" for pin in cell.pins if inactive_level(pin)]
    if idle:
        lines.append(f"inactive levels: {', '.join(idle)}")
    lines.append("")

    # ARCS
    rows = []
    for arc in cell_arcs(cell):
        for state in arc.states:
            rows.append((f"{arc.related} -> {arc.pin}", arc.timing_type, arc.timing_sense,
                         state.input_edge, state.output_edge, state.when() or "1"))
    lines += table(("arc", "timing_type", "timing_sense", "input", "output", "side state"), rows) if rows \
        else ["no arcs"]
    lines.append("")

    # HOLDING STATES
    rows = [(holding.pin, holding.level, holding.when() or "1") for holding in holding_states(cell)]
    lines += table(("output", "level", "holding state"), rows) if rows else ["no outputs"]
    return lines


def report(library: Library, cell: str | None = None) -> str:
    if cell is not None:
        return "\n".join(describe(library.cell(cell))) + "\n"
    lines = []
    for name in sorted(library.cells):
        lines += describe(library.cells[name]) + [""]
    if library.refused:
        lines += table(("refused cell", "reason"), sorted(library.refused.items()))
    elif not library.cells:
        raise FunctionError(f"{library.path}: no cell read")
    return "\n".join(lines).rstrip("\n") + "\n"
