from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from ..errors import SideStateError, SimulationError
from ..function import expr as functions
from ..liberty.writer import DELAY_TABLES
from .runner import Run, deck_template, render
from .table import BOUND_ABSOLUTE, BOUND_FRACTION, refine
from .windows import edge_window, run_windows

EDGE = deck_template("nldm_edge.sp")
POINTS_PER_DECK = 6             # loads of one slew in one ngspice run


class Quantity(NamedTuple):
    state: int          # index into the arc's side states
    table: str          # Liberty table name


class StatePoint(NamedTuple):
    state: int
    slew: float
    load: float


@dataclass
class ArcTables:
    pin: str
    output: str
    states: list
    grid: object
    default: dict       # "rise" and "fall" -> index into states

    def sense(self):
        return functions.timing_sense(self.states)


def arc_simulator(runner, fields, pin, states):
    spec = fields.spec
    arc = f"{pin}->{spec.output}"

    def build(points, factor, attempt):
        groups = {}
        for point in sorted(points):
            groups.setdefault((point.state, point.slew), []).append(point)
        chunks = [(key, members[start:start + POINTS_PER_DECK]) for key, members in groups.items()
                  for start in range(0, len(members), POINTS_PER_DECK)]
        batches = []
        for (number, slew), members in chunks:
            state = states[number]
            ramp = fields.ramp(slew)
            analyses, wanted = [], {}
            for position, point in enumerate(members):
                load = fields.load(point.load)
                window = edge_window(ramp, load, factor)
                names = {}
                for out_edge, values in fields.edges(state.sense).items():
                    tag = f"p{position}{out_edge[0]}"
                    analyses.append(render(EDGE, **window, **values, load=load, pin=pin,
                                           output=spec.output, tag=tag))
                    names[Quantity(number, f"cell_{out_edge}")] = f"delay_{tag}"
                    names[Quantity(number, f"{out_edge}_transition")] = f"slew_{tag}"
                wanted[point] = names
            title = f"nldm {spec.name} {arc} when {state.when() or '-'} slew {slew:.10g}"
            text = fields.bench(title=title, pin=pin, state=state, load="1f", analyses="\n".join(analyses))
            folder = (f"nldm/{spec.name}/{pin}/s{number}_{slew:.6g}_{members[0].load:.6g}"
                      + (f"_r{attempt}" if attempt else ""))
            label = f"{spec.name} {arc} when '{state.when() or '1'}' slew {slew:g}"
            batches.append((Run(family="nldm", point=label, deck=text, folder=folder,
                                transients=2 * len(members)), wanted))
        return batches

    def simulate(points):
        keyed = [StatePoint(number, slew, load) for slew, load in points for number in range(len(states))]
        measured = run_windows(runner, build, keyed, lambda point: f"load {point.load:g}")
        out = {}
        for point in points:
            vector = {}
            for number in range(len(states)):
                values = measured[StatePoint(number, *point)]
                for out_edge in ("rise", "fall"):
                    delay = Quantity(number, f"cell_{out_edge}")
                    slew = Quantity(number, f"{out_edge}_transition")
                    if not values[slew] > 0:
                        raise SimulationError(f"deck nldm {spec.name} {arc} slew {point.slew:g} load {point.load:g}: "
                                              f"{slew.table} {values[slew]} is not positive")
                    vector[delay] = values[delay]
                    vector[slew] = values[slew] / fields.header.slew_derate
            out[point] = vector
        return out

    return simulate


# SLOWEST SIDE STATE

def pick_slowest(delays):
    """Index of the side state whose delay table is largest in sum. Every grid point of it must
    be no faster than any other state by more than the interpolation bound."""
    delays = [np.asarray(table, dtype=float) for table in delays]
    if not delays:
        raise SideStateError("no side state to pick from")
    chosen = max(range(len(delays)), key=lambda number: float(delays[number].sum()))
    for number, table in enumerate(delays):
        excess = table - delays[chosen]
        allowed = np.maximum(BOUND_ABSOLUTE, BOUND_FRACTION * np.abs(table))
        if np.any(excess > allowed):
            where = np.unravel_index(np.argmax(excess - allowed), excess.shape)
            raise SideStateError(
                f"side state {number} is slower than side state {chosen} by "
                f"{excess[where] * 1e12:.3f} ps at grid point {tuple(int(k) for k in where)}, "
                "so no single side state is the slowest")
    return chosen


def characterise_arc(runner, fields, pin, on_round=None):
    spec = fields.spec
    states = functions.sensitise(spec.expression, pin)
    if not states:
        return None
    simulate = arc_simulator(runner, fields, pin, states)
    quantities = [Quantity(number, name) for number in range(len(states)) for name in DELAY_TABLES]
    grid = refine(simulate, spec.slews, spec.loads, quantities, on_round=on_round)
    arc = ArcTables(pin, spec.output, states, grid, {})
    for edge in ("rise", "fall"):
        arc.default[edge] = pick_slowest([grid.table(Quantity(number, f"cell_{edge}"))
                                          for number in range(len(states))])
    return arc
