from dataclasses import dataclass, field

from .. import kit as kitfacts
from ..errors import CharacterisationError
from ..function import expr as functions
from .fields import DeckFields
from .nldm import characterise_arc
from .pincap import pin_capacitance

# Output pin of each characterised cell
CELLS = {
    "sg13g2_buf_8": "X",
    "sg13g2_a21oi_1": "Y",
}


@dataclass
class CellSpec:
    name: str
    output: str
    function: str
    expression: object
    ports: tuple
    slews: tuple        # library time unit
    loads: tuple        # library capacitance unit

    @property
    def inputs(self):
        return self.expression.variables()


@dataclass
class CellResult:
    spec: CellSpec
    area: float
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)     # pin -> PinCapacitance


def cell_spec(kit, corner_name, cell):
    try:
        output = CELLS[cell]
    except KeyError:
        raise CharacterisationError(f"cell {cell} is not in the characterised set") from None
    function = kitfacts.cell_function(kit, corner_name, cell, output)
    expression = functions.parse(function)
    slews, loads = kitfacts.cell_index(kit, corner_name, cell, output)
    return CellSpec(cell, output, function, expression, kitfacts.subckt_ports(kit, cell), slews, loads)


def characterise_cell(runner, kit, corner, header, cell):
    spec = cell_spec(kit, corner.name, cell)
    fields = DeckFields(kit, corner, header, spec)
    result = CellResult(spec, kitfacts.cell_area(kit, cell))
    progress = runner.progress
    for pin in spec.inputs:
        stage = f"{cell} {pin}->{spec.output}"
        ran, reused = runner.stats.count(), runner.stats.reused
        arc = characterise_arc(runner, fields, pin, on_round=lambda number: progress.begin(f"{stage} round {number}"))
        if arc is None:
            continue
        progress.begin(f"{stage} pin capacitance")
        result.capacitance[pin] = pin_capacitance(runner, fields, pin, arc.states[arc.default["rise"]])
        result.arcs.append(arc)
        grid = arc.grid
        progress.line(f"{stage}: {len(grid.index_1)} by {len(grid.index_2)} grid after {grid.rounds} rounds, "
                      f"{runner.stats.count() - ran} decks run, {runner.stats.reused - reused} reused")
    return result
