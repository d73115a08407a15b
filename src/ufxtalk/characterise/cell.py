from dataclasses import dataclass, field

from .. import kit as kitfacts
from ..errors import CharacterisationError
from ..function import arcs as functionarcs
from ..function.liberty import read_liberty
from .nldm import characterise_arc, sides_of
from .pincap import output_capacitance, pin_capacitance

STDCELL = "stdcell"
IO = "io"


@dataclass(frozen=True)
class Driver:
    name: str
    library: str                    # stdcell or io
    output: str
    max_capacitance: float = None   # library unit; None keeps the kit index's last load
    extra_loads: tuple = ()         # loads added to the kit index, library unit


# The IO cell drives the longest core-side route we support (2 mm of Metal2 between two
# neighbours, with the Miller factor of both), so its load axis runs far past the kit's 0.24 pF.
DRIVERS = {driver.name: driver for driver in (
    Driver("sg13g2_buf_8", STDCELL, "X"),
    Driver("sg13g2_a21oi_1", STDCELL, "Y"),
    Driver("sg13g2_mux2_1", STDCELL, "X"),
    Driver("sg13g2_ebufn_2", STDCELL, "Z"),
    Driver("sg13g2_IOPadIn", IO, "p2c", max_capacitance=1.3, extra_loads=(0.48, 0.8, 1.3)),
)}


@dataclass
class CellSpec:
    name: str
    output: str
    function: object            # Expr of the output
    three_state: object         # Expr where the output is off, or None
    ports: tuple
    slews: tuple                # library time unit
    loads: tuple                # library capacitance unit
    arcs: tuple = ()            # function.arcs.Arc of the output, in the reader's order
    swings: dict = field(default_factory=dict)     # input pin -> supply name (vdd or iovdd)
    library: str = STDCELL
    max_capacitance: float = None

    @property
    def inputs(self):
        if not self.arcs:
            return list(self.function.variables())
        pins = []
        for arc in self.arcs:
            if arc.related not in pins:
                pins.append(arc.related)
        return pins


@dataclass
class CellResult:
    spec: CellSpec
    area: float
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)     # pin -> PinCapacitance, the output when three-state


def driver(cell):
    try:
        return DRIVERS[cell]
    except KeyError:
        raise CharacterisationError(f"cell {cell} is not in the characterised set "
                                    f"({', '.join(sorted(DRIVERS))})") from None


def kit_liberty(kit, library, corner_name):
    return kit.io_liberty(corner_name) if library == IO else kit.stdcell_liberty(corner_name)


def cell_spec(kit, corner_name, cell):
    chosen = driver(cell)
    path = kit_liberty(kit, chosen.library, corner_name)
    # One read for every driver of the library, because each read parses the whole kit file.
    together = sorted(name for name, other in DRIVERS.items() if other.library == chosen.library)
    form = read_liberty(path, together).cell(cell)
    output = form.output(chosen.output)
    arcs = tuple(arc for arc in functionarcs.cell_arcs(form) if arc.pin == chosen.output)
    if not arcs:
        raise CharacterisationError(f"{path}: {cell}/{chosen.output} has no arc")
    slews, loads = kitfacts.cell_index(kit, corner_name, cell, chosen.output, library=chosen.library)
    maximum = chosen.max_capacitance if chosen.max_capacitance is not None else loads[-1]
    if chosen.extra_loads:
        loads = tuple(sorted(set(loads) | set(chosen.extra_loads)))
    if loads[-1] < maximum:
        raise CharacterisationError(f"{cell}: load axis ends at {loads[-1]:g}, below max_capacitance {maximum:g}")
    swings = {pin: kitfacts.pin_supply(kit, corner_name, cell, pin, library=chosen.library)
              for pin in form.inputs}
    ports = kitfacts.subckt_ports(kit, cell, library=chosen.library)
    return CellSpec(cell, chosen.output, output.function, output.three_state, ports, slews, loads, arcs,
                    swings, chosen.library, maximum)


def capacitance_side(spec, pin):
    """Side state of a pin's capacitance: the first of its first arc, combinational if it has one,
    which holds the other inputs as low as the arc allows."""
    arcs = [arc for arc in spec.arcs if arc.related == pin]
    if not arcs:
        raise CharacterisationError(f"{spec.name}: {pin} has no arc")
    chosen = next((arc for arc in arcs if arc.timing_type == "combinational"), arcs[0])
    return sides_of(chosen)[0]


def characterise_cell(runner, kit, corner, header, cell, netlist=None):
    from .fields import DeckFields

    spec = cell_spec(kit, corner.name, cell)
    fields = DeckFields(kit, corner, header, spec, netlist)
    result = CellResult(spec, kitfacts.cell_area(kit, cell, library=spec.library))
    progress = runner.progress
    for arc in spec.arcs:
        stage = f"{cell} {arc.related}->{spec.output} {arc.timing_type}"
        ran, reused = runner.stats.count(), runner.stats.reused
        tables = characterise_arc(runner, fields, arc,
                                  on_round=lambda number: progress.begin(f"{stage} round {number}"))
        result.arcs.append(tables)
        grid = tables.grid
        progress.line(f"{stage}: {len(grid.index_1)} by {len(grid.index_2)} grid after {grid.rounds} rounds, "
                      f"{runner.stats.count() - ran} decks run, {runner.stats.reused - reused} reused")

    for pin in spec.inputs:
        progress.begin(f"{cell} {pin} pin capacitance")
        result.capacitance[pin] = pin_capacitance(runner, fields, pin, capacitance_side(spec, pin))
    if spec.three_state is not None:
        progress.begin(f"{cell} {spec.output} capacitance with the driver off")
        result.capacitance[spec.output] = output_capacitance(runner, fields)
    return result

