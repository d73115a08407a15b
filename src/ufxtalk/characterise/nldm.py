from dataclasses import dataclass, field

import numpy as np

from .. import kit as kitfacts
from ..function import expr as functions
from .runner import Run, SimulationError, deck_template, render
from .table import BOUND_ABSOLUTE, BOUND_FRACTION, RefinementError, refine

# Output pin of each characterised cell
CELLS = {
    "sg13g2_buf_8": "X",
    "sg13g2_a21oi_1": "Y",
}

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# EDGE TIMING
# Each edge runs from its DC state until the output has had eight time constants of a 5 kohm
# pull-up, the weakest drive in scope. An edge whose measures are missing because the output
# had not arrived is rerun with a longer window, a count-limited number of times. The step
# limit grows with the load so that a 2.4 pF point does not take thousands of steps it does
# not need, and with the ramp, because a slow input makes a slow output.
START = 0.1e-9
SETTLE_FLOOR = 0.5e-9
SETTLE_OHMS = 5e3
SETTLE_TAUS = 8
STEP_FLOOR = 1e-12
STEP_PER_FARAD = 20.0           # 20 ps per pF
STEP_PER_RAMP = 1 / 500
SETTLED_VOLTS = 1e-3
WINDOW_RETRIES = 2
WINDOW_GROWTH = 4.0
POINTS_PER_DECK = 6             # loads of one slew in one ngspice run


class CharacterisationError(RuntimeError):
    pass


class SideStateError(RuntimeError):
    pass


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
class ArcTables:
    pin: str
    output: str
    states: list
    grid: object
    default: dict       # "rise" and "fall" -> index into states

    def sense(self):
        return functions.timing_sense(self.states)


@dataclass
class CellResult:
    spec: CellSpec
    area: float
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)     # pin -> (rise, fall) in library units


def cell_spec(kit, corner_name, cell):
    try:
        output = CELLS[cell]
    except KeyError:
        raise CharacterisationError(f"cell {cell} is not in the characterised set") from None
    function = kitfacts.cell_function(kit, corner_name, cell, output)
    expression = functions.parse(function)
    slews, loads = kitfacts.cell_index(kit, corner_name, cell, output)
    return CellSpec(cell, output, function, expression, kitfacts.subckt_ports(kit, cell), slews, loads)


def edge_window(ramp, load_farad, factor=1.0):
    settle = factor * (SETTLE_FLOOR + SETTLE_TAUS * SETTLE_OHMS * load_farad)
    return {
        "t_start": START, "t_end": START + ramp, "tstop": START + ramp + settle,
        "t_check": START + ramp + 0.99 * settle,
        "tstep": STEP_FLOOR, "tmax": STEP_FLOOR + STEP_PER_FARAD * load_farad + STEP_PER_RAMP * ramp,
    }


def _node(port):
    return {"VDD": "vdd", "VSS": "vss"}.get(port, port)


class DeckFields:
    """Fields shared by every deck of one cell at one corner."""

    def __init__(self, kit, corner, header, spec):
        if header.slew_span_rise != header.slew_span_fall:
            raise CharacterisationError(f"{header.library}: rise and fall slew thresholds span differently")
        self.corner = corner
        self.header = header
        self.spec = spec
        self.common = {
            "cell": spec.name, "mos": corner.mos, "stdcell_spice": kit.stdcell_spice,
            "temp": corner.temp, "vdd": corner.vdd, "output": spec.output,
            "ports": " ".join(_node(port) for port in spec.ports),
        }

    def ramp(self, slew):
        # 0-100 % time of the straight ramp whose threshold-to-threshold time is the table slew
        return slew * self.header.time_scale * self.header.slew_derate / self.header.slew_span_rise

    def load(self, load):
        return load * self.header.capacitance_scale

    def side(self, state):
        lines = [f"v_{name} {name} 0 {self.corner.vdd if level else 0}" for name, level in state.values]
        return "\n".join(lines)

    def edges(self, sense):
        """Deck fields of the rising and the falling input edge, keyed by output edge."""
        vdd = self.corner.vdd
        header = self.header
        rising = {"vout": vdd * header.output_threshold_rise / 100, "out_edge": "rise",
                  "slew_from": vdd * header.slew_lower_rise / 100, "slew_to": vdd * header.slew_upper_rise / 100}
        falling = {"vout": vdd * header.output_threshold_fall / 100, "out_edge": "fall",
                   "slew_from": vdd * header.slew_upper_fall / 100, "slew_to": vdd * header.slew_lower_fall / 100}
        input_rise = {"v_start": 0.0, "v_end": vdd, "vin": vdd * header.input_threshold_rise / 100, "in_edge": "rise"}
        input_fall = {"v_start": vdd, "v_end": 0.0, "vin": vdd * header.input_threshold_fall / 100, "in_edge": "fall"}
        if sense == functions.POSITIVE_UNATE:
            return {"rise": {**input_rise, **rising}, "fall": {**input_fall, **falling}}
        return {"rise": {**input_fall, **rising}, "fall": {**input_rise, **falling}}


def run_windows(runner, build, points, where):
    """Run the points, batched by build, rerunning with a longer window any point whose
    measures did not all come back. build(points, factor, attempt) gives
    [(run, {point: {quantity: measure name}})], and the result is {point: {quantity: value}}."""
    results = {}
    pending = list(points)
    factor = 1.0
    for attempt in range(WINDOW_RETRIES + 1):
        batches = build(pending, factor, attempt)
        outcomes = runner.run(run for run, _ in batches)
        short = []
        for (run, wanted), outcome in zip(batches, outcomes):
            for point, names in wanted.items():
                missing = [name for name in names.values() if name not in outcome.values]
                if missing:
                    short.append((point, run, missing))
                else:
                    results[point] = {quantity: outcome.values[name] for quantity, name in names.items()}
        if not short:
            return results
        pending = [point for point, _, _ in short]
        factor *= WINDOW_GROWTH
    point, run, missing = short[0]
    raise SimulationError(f"deck {run.family} at {run.point}, {where(point)}: measure "
                          f"{', '.join(missing)} failed after {WINDOW_RETRIES} longer windows")


def arc_simulator(runner, fields, pin, states):
    deck = deck_template("nldm.sp")
    edge = deck_template("nldm_edge.sp")
    spec = fields.spec
    arc = f"{pin}->{spec.output}"

    def build(points, factor, attempt):
        groups = {}
        for point in sorted(points):
            groups.setdefault(point[:2], []).append(point)
        chunks = [(key, members[start:start + POINTS_PER_DECK]) for key, members in groups.items()
                  for start in range(0, len(members), POINTS_PER_DECK)]
        batches = []
        for (number, slew), members in chunks:
            state = states[number]
            ramp = fields.ramp(slew)
            analyses, wanted = [], {}
            for position, point in enumerate(members):
                load = fields.load(point[2])
                window = edge_window(ramp, load, factor)
                names = {}
                for out_edge, values in fields.edges(state.sense).items():
                    tag = f"p{position}{out_edge[0]}"
                    analyses.append(render(edge, **window, **values, load=load, pin=pin,
                                           output=spec.output, tag=tag))
                    names[f"cell_{out_edge}"] = f"delay_{tag}"
                    names[f"{out_edge}_transition"] = f"slew_{tag}"
                wanted[point] = names
            text = render(deck, **fields.common, arc=arc, side=state.when() or "-", slew=slew,
                          pin=pin, side_sources=fields.side(state), analyses="\n".join(analyses))
            folder = (f"nldm/{spec.name}/{pin}/s{number}_{slew:.6g}_{members[0][2]:.6g}"
                      + (f"_r{attempt}" if attempt else ""))
            label = f"{spec.name} {arc} when '{state.when() or '1'}' slew {slew:g}"
            batches.append((Run("nldm", label, text, (), folder, 2 * len(members)), wanted))
        return batches

    def simulate(points):
        keyed = [(number, slew, load) for slew, load in points for number in range(len(states))]
        measured = run_windows(runner, build, keyed, lambda point: f"load {point[2]:g}")
        out = {}
        for slew, load in points:
            vector = {}
            for number in range(len(states)):
                values = measured[(number, slew, load)]
                for out_edge in ("rise", "fall"):
                    transition = values[f"{out_edge}_transition"]
                    if not transition > 0:
                        raise SimulationError(f"deck nldm {spec.name} {arc} slew {slew:g} load {load:g}: "
                                              f"{out_edge}_transition {transition} is not positive")
                    vector[(number, f"cell_{out_edge}")] = values[f"cell_{out_edge}"]
                    vector[(number, f"{out_edge}_transition")] = transition / fields.header.slew_derate
            out[(slew, load)] = vector
        return out

    return simulate


# SLOWEST SIDE STATE

def pick_slowest(delays):
    """Index of the side state whose delay table is largest in sum; every grid point of it must be
    no faster than any other state by more than the interpolation bound."""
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


def characterise_arc(runner, fields, pin):
    spec = fields.spec
    states = functions.sensitise(spec.expression, pin)
    if not states:
        return None
    simulate = arc_simulator(runner, fields, pin, states)
    quantities = [(number, name) for number in range(len(states)) for name in TABLES]
    grid = refine(simulate, spec.slews, spec.loads, quantities)
    arc = ArcTables(pin, spec.output, states, grid, {})
    for edge in ("rise", "fall"):
        arc.default[edge] = pick_slowest([grid.table((number, f"cell_{edge}")) for number in range(len(states))])
    return arc


# PIN CAPACITANCE

def pin_capacitance(runner, fields, pin, state):
    spec = fields.spec
    template = deck_template("pincap.sp")
    slew = spec.slews[len(spec.slews) // 2]
    load = spec.loads[len(spec.loads) // 2]
    ramp = fields.ramp(slew)
    low, high = (0.0, fields.corner.vdd) if state.sense == functions.POSITIVE_UNATE else (fields.corner.vdd, 0.0)
    names = ("charge_rise", "charge_fall", "settled_rise", "settled_fall")

    def build(points, factor, attempt):
        deck = render(template, **fields.common, **edge_window(ramp, fields.load(load), factor),
                      pin=pin, side=state.when() or "-", slew=slew, load=fields.load(load),
                      side_sources=fields.side(state))
        folder = f"pincap/{spec.name}/{pin}" + (f"_r{attempt}" if attempt else "")
        label = f"{spec.name} {pin} when '{state.when() or '1'}' slew {slew:g} load {load:g}"
        return [(Run("pincap", label, deck, (), folder, 2), {pin: {name: name for name in names}})]

    values = run_windows(runner, build, [pin], lambda point: f"pin {point}")[pin]
    if abs(values["settled_rise"] - high) > SETTLED_VOLTS or abs(values["settled_fall"] - low) > SETTLED_VOLTS:
        raise SimulationError(f"deck pincap at {spec.name}/{pin}: output not within "
                              f"{SETTLED_VOLTS * 1e3:g} mV of its rail at the end of an edge")
    return capacitance_from_charge(values["charge_rise"], values["charge_fall"], fields.corner.vdd,
                                   fields.header.capacitance_scale, f"{spec.name}/{pin}")


def capacitance_from_charge(charge_rise, charge_fall, vdd, scale, where):
    # The source delivers charge on the rising edge, so i(vin) integrates negative there.
    rise = -charge_rise / vdd / scale
    fall = charge_fall / vdd / scale
    if not (rise > 0 and fall > 0):
        raise SimulationError(f"pin capacitance of {where}: charge has the wrong sign "
                              f"(rise {charge_rise:.4g} C, fall {charge_fall:.4g} C)")
    return rise, fall


# CELL

def characterise_cell(runner, kit, corner, header, cell):
    spec = cell_spec(kit, corner.name, cell)
    fields = DeckFields(kit, corner, header, spec)
    result = CellResult(spec, kitfacts.cell_area(kit, cell))
    for pin in spec.inputs:
        arc = characterise_arc(runner, fields, pin)
        if arc is not None:
            result.arcs.append(arc)
            result.capacitance[pin] = pin_capacitance(runner, fields, pin, arc.states[arc.default["rise"]])
    return result
