from dataclasses import dataclass
from typing import NamedTuple

from ..errors import CharacterisationError, SimulationError
from ..function.expr import NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE, when_text
from ..liberty.writer import DEFAULT
from .fields import HOLD_CLOSES, HOLD_LENGTH, HOLD_OPENS_BEFORE, HOLD_SWITCHING, PULL_OHMS, PULL_TAUS
from .runner import Run, deck_template, render
from .table import Crossover, refine
from .windows import START, edge_window, run_windows

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"

EDGES = {
    COMBINATIONAL: deck_template("nldm_edge.sp"),
    ENABLE: deck_template("enable_edge.sp"),
    DISABLE: deck_template("disable_edge.sp"),
}
FIXTURES = {COMBINATIONAL: None, ENABLE: "hold", DISABLE: "pull"}
POINTS_PER_DECK = 6             # loads of one slew in one ngspice run
ENABLE_START = HOLD_CLOSES + HOLD_SWITCHING + HOLD_LENGTH + HOLD_OPENS_BEFORE

# Enable histories. The tables take Z floating at the operating point and then held, as
# signoff's own runs do. A bus held at the opposite rail for much longer is modelled by
# holding Z through the operating point, which enables later (doc/results.md).
FLOATING = "floating"
HELD = "held"
HISTORIES = (FLOATING, HELD)


class Quantity(NamedTuple):
    state: int          # index into the arc's side states
    table: str          # Liberty table name


class StatePoint(NamedTuple):
    state: int
    slew: float
    load: float


@dataclass(frozen=True)
class Side:
    """A side state of an arc: the other inputs, and the input edge that makes each output
    edge under them. A three-state arc's side state has one edge only."""
    values: tuple
    edges: tuple        # ((output edge, input edge), ...), rise first

    def when(self):
        return when_text(self.values)

    @property
    def sense(self):
        senses = {output == given for output, given in self.edges}
        if senses == {True}:
            return POSITIVE_UNATE
        if senses == {False}:
            return NEGATIVE_UNATE
        return NON_UNATE


def sides_of(arc):
    """Side states of a function-reader arc, with the edges of one state together."""
    grouped = {}
    for state in arc.states:
        edges = grouped.setdefault(state.values, {})
        if state.output_edge in edges:
            raise CharacterisationError(f"arc {arc.related} -> {arc.pin} ({arc.timing_type}): side state "
                                        f"'{state.when() or '1'}' makes the output {state.output_edge} twice")
        edges[state.output_edge] = state.input_edge
    return [Side(values, tuple(sorted(edges.items(), key=lambda item: item[0] != "rise")))
            for values, edges in grouped.items()]


def tables_of(side):
    """Liberty tables that a side state fills, in DELAY_TABLES order."""
    names = []
    for output_edge, _ in side.edges:
        names += [f"cell_{output_edge}", f"{output_edge}_transition"]
    return names


@dataclass
class ArcTables:
    pin: str
    output: str
    timing_type: str
    timing_sense: str
    sides: list
    grid: object
    default: dict       # "rise" and "fall" -> index into sides

    def sense(self):
        return self.timing_sense

    def tables(self, number):
        if number == DEFAULT:
            return [name for edge, source in self.default.items() if source == DEFAULT
                    for name in (f"cell_{edge}", f"{edge}_transition")]
        return tables_of(self.sides[number])


def candidates(sides, edge):
    """Side states that make an output edge."""
    return [number for number, side in enumerate(sides) if edge in dict(side.edges)]


def add_default(vector, sides):
    """Default tables of each output edge that several side states make: the largest delay at
    the point, and the transition of the side state that has it (the first of equals)."""
    for edge in ("rise", "fall"):
        numbers = candidates(sides, edge)
        if len(numbers) < 2:
            continue
        slowest = max(numbers, key=lambda number: (vector[(number, f"cell_{edge}")], -number))
        vector[Quantity(DEFAULT, f"cell_{edge}")] = vector[(slowest, f"cell_{edge}")]
        vector[Quantity(DEFAULT, f"{edge}_transition")] = vector[(slowest, f"{edge}_transition")]
    return vector


def family(fields):
    return "nldm_io" if fields.spec.library == "io" else "nldm"


def arc_simulator(runner, fields, pin, timing_type, sides, history=FLOATING):
    spec = fields.spec
    arc = f"{pin}->{spec.output}"
    if timing_type not in EDGES:
        raise CharacterisationError(f"{spec.name} {arc}: timing type {timing_type} has no deck")
    if history not in HISTORIES:
        raise CharacterisationError(f"{spec.name} {arc}: enable history {history!r} is none of {HISTORIES}")
    if history != FLOATING and timing_type != ENABLE:
        raise CharacterisationError(f"{spec.name} {arc}: {timing_type} has no {history} history")
    template = EDGES[timing_type]
    start = ENABLE_START if timing_type == ENABLE else START
    kind = "" if timing_type == COMBINATIONAL else f" {timing_type}"

    def build(points, factor, attempt):
        groups = {}
        for point in sorted(points):
            groups.setdefault((point.state, point.slew), []).append(point)
        chunks = [(key, members[first:first + POINTS_PER_DECK]) for key, members in groups.items()
                  for first in range(0, len(members), POINTS_PER_DECK)]
        batches = []
        for (number, slew), members in chunks:
            side = sides[number]
            ramp = fields.ramp(slew)
            analyses, wanted = [], {}
            for position, point in enumerate(members):
                load = fields.load(point.load)
                if timing_type == DISABLE:
                    window = edge_window(ramp, load, factor, start=start, ohms=PULL_OHMS, taus=PULL_TAUS)
                else:
                    window = edge_window(ramp, load, factor, start=start)
                if timing_type == ENABLE:
                    window.update(t_close=HOLD_CLOSES, t_closed=HOLD_CLOSES + HOLD_SWITCHING,
                                  t_open=start - HOLD_OPENS_BEFORE - HOLD_SWITCHING,
                                  t_opened=start - HOLD_OPENS_BEFORE, held_from_start=int(history == HELD))
                names = {}
                for out_edge, values in fields.edges(pin, side).items():
                    tag = f"p{position}{out_edge[0]}"
                    analyses.append(render(template, **window, **values, load=load, pin=pin,
                                           output=spec.output, tag=tag))
                    names[Quantity(number, f"cell_{out_edge}")] = f"delay_{tag}"
                    names[Quantity(number, f"{out_edge}_transition")] = f"slew_{tag}"
                wanted[point] = names
            title = (f"nldm{kind} {spec.name} {arc} when {side.when() or '-'} slew {slew:.10g}"
                     + (f" {history} from the operating point" if history != FLOATING else ""))
            text = fields.bench(title=title, pin=pin, side=side, load="1f", analyses="\n".join(analyses),
                                fixture=FIXTURES[timing_type])
            folder = (f"nldm/{spec.name}/{pin}{'_' + timing_type if kind else ''}"
                      f"{'_' + history if history != FLOATING else ''}/"
                      f"s{number}_{slew:.6g}_{members[0].load:.6g}" + (f"_r{attempt}" if attempt else ""))
            label = f"{spec.name} {arc}{kind} when '{side.when() or '1'}' slew {slew:g}"
            batches.append((Run(family=family(fields), point=label, deck=text, folder=folder,
                                transients=len(side.edges) * len(members)), wanted))
        return batches

    def simulate(points):
        keyed = [StatePoint(number, slew, load) for slew, load in points for number in range(len(sides))]
        measured = run_windows(runner, build, keyed, lambda point: f"load {point.load:g}")
        out = {}
        for point in points:
            vector = {}
            for number in range(len(sides)):
                values = measured[StatePoint(number, *point)]
                for name in tables_of(sides[number]):
                    quantity = Quantity(number, name)
                    value = values[quantity]
                    if name.endswith("_transition"):
                        if not value > 0:
                            raise SimulationError(f"deck nldm {spec.name} {arc} slew {point.slew:g} "
                                                  f"load {point.load:g}: {name} {value} is not positive")
                        value /= fields.header.slew_derate
                    vector[quantity] = value
            out[point] = add_default(vector, sides)
        return out

    return simulate


# ARC

def characterise_arc(runner, fields, arc, on_round=None):
    """NLDM tables of one function-reader arc over every side state. Where several side
    states make an output edge, the default tables are the slowest of them at each point.
    Refinement holds the default delay to the bound, and splits cells where the default
    transition jumps from one side state to another."""
    sides = sides_of(arc)
    simulate = arc_simulator(runner, fields, arc.related, arc.timing_type, sides)
    quantities = [Quantity(number, name) for number, side in enumerate(sides)
                  for name in tables_of(side)]
    default = {}
    crossovers = []
    for edge in ("rise", "fall"):
        numbers = candidates(sides, edge)
        if not numbers:
            raise CharacterisationError(f"{fields.spec.name} {arc.related}->{arc.pin} {arc.timing_type}: "
                                        f"no side state makes the output {edge}")
        default[edge] = numbers[0] if len(numbers) == 1 else DEFAULT
        if default[edge] == DEFAULT:
            quantities.append(Quantity(DEFAULT, f"cell_{edge}"))
            crossovers.append(Crossover(Quantity(DEFAULT, f"{edge}_transition"),
                                        tuple(Quantity(number, f"cell_{edge}") for number in numbers)))
    grid = refine(simulate, fields.spec.slews, fields.spec.loads, quantities, on_round=on_round,
                  crossovers=crossovers)
    return ArcTables(arc.related, arc.pin, arc.timing_type, arc.timing_sense, sides, grid, default)
