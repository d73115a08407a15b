import math
from bisect import bisect_left
from dataclasses import dataclass, field

from ..errors import NetError
from ..tech import corners
from .record import MARGIN
from .section import CrossSection
from .spans import Span, cut_points, cut_spans, wire_of

SEGMENT_LONGEST = 10.0      # um
SEGMENTS_LEAST = 10         # on every wire
NODES_MOST = 100_000        # in one network, pin nodes included
ROUNDING = 1e-9             # keeps ceil() of a whole quotient from rounding up
FEMTO_PER_ATTO = 1e-3


@dataclass
class Pin:
    net: str
    cell: str
    pin: str
    role: str                   # "driver" or "receiver"
    node: str
    instance: str = None


@dataclass
class NetTotals:
    resistance: float = 0.0     # ohm in series, wire and vias
    ground: float = 0.0         # fF
    coupling: dict = field(default_factory=dict)    # other net -> fF


@dataclass(frozen=True)
class SpanCapacitance:
    span: Span
    ground: dict                # wire name -> aF/um at the corner
    coupling: dict              # frozenset of two wire names -> aF/um at the corner

    @property
    def start(self):
        return self.span.start

    @property
    def end(self):
        return self.span.end


@dataclass
class Network:
    record: object
    corner: str
    nodes: list                 # names NET:k from the driver end, then pin nodes NET:INSTANCE/PIN
    resistors: list             # (node_a, node_b, ohm)
    ground: dict                # node -> fF
    coupling: dict              # (node_a, node_b), node_a < node_b -> fF
    pins: list
    spans: list                 # SpanCapacitance along the victim
    positions: dict = field(default_factory=dict)   # node -> um along its own wire from its driver

    def totals(self):
        totals = {wire.name: NetTotals() for wire in self.record.wires}
        for first, _, ohms in self.resistors:
            totals[net_of(first)].resistance += ohms
        for node, value in self.ground.items():
            totals[net_of(node)].ground += value
        for (first, second), value in self.coupling.items():
            for net, other in ((net_of(first), net_of(second)), (net_of(second), net_of(first))):
                totals[net].coupling[other] = totals[net].coupling.get(other, 0.0) + value
        return totals


def net_of(node):
    return node.partition(":")[0]


# SEGMENTS

def segment_bound(wire):
    return min(SEGMENT_LONGEST, wire.length / SEGMENTS_LEAST)


def segment_count(length, bound):
    return max(1, math.ceil(length / bound - ROUNDING))


def divide(start, end, count):
    """Node positions after start up to end, in count equal segments."""
    return [start + (end - start) * step / count for step in range(1, count)] + [end]


def _steps(positions):
    return [end - start for start, end in zip(positions, positions[1:])]


# NETWORK

def build_network(record, corner_name, stack, magic, solve):
    return _Builder(record, corner_name, stack, magic, solve).network()


class _Builder:
    def __init__(self, record, corner_name, stack, magic, solve):
        self.record = record
        self.corner = corner_name
        self.stack = stack
        self.magic = magic
        self.solve = solve
        self.solved = {}
        self.nodes = []
        self.resistors = []
        self.ground = {}
        self.coupling = {}
        self.pins = []
        self.positions = {}
        self.along = []             # victim node positions
        self.places = {}            # aggressor -> (runs, lead segments, first and last victim node)
        self.last = {}

    def network(self):
        record = self.record
        victim = record.victim
        spans = cut_spans(record)

        # victim pieces, a coupled piece at the least bound of its wires
        points = cut_points([0.0] + [end for span in spans for end in (span.start, span.end)]
                            + [receiver.position for receiver in victim.receivers])
        bounds = [segment_bound(victim)] * (len(points) - 1)
        runs = {}
        for aggressor in record.aggressors:
            first, last = (self.index(points, end) for end in aggressor.span)
            runs[aggressor.name] = (first, last)
            for piece in range(first, last):
                bounds[piece] = min(bounds[piece], segment_bound(aggressor))
        counts = [segment_count(end - start, bound) for start, end, bound in zip(points, points[1:], bounds)]

        # aggressor lead and tail at the aggressor's own bound
        lead_tail = {}
        for aggressor in record.aggressors:
            bound = segment_bound(aggressor)
            lead_tail[aggressor.name] = tuple(segment_count(length, bound) if length > MARGIN else 0
                                              for length in (aggressor.lead, aggressor.tail))
        self.check_size(counts, runs, lead_tail)

        # victim
        along = self.along = [0.0]
        for start, end, count in zip(points, points[1:], counts):
            along += divide(start, end, count)
        self.add_wire(victim, along)

        # aggressors
        for aggressor in record.aggressors:
            lead, tail = lead_tail[aggressor.name]
            first, last = (sum(counts[:piece]) for piece in runs[aggressor.name])
            own = [0.0] + (divide(0.0, aggressor.lead, lead) if lead else [])
            coupled = _steps(along[first:last + 1])
            if aggressor.runs == "against":
                coupled.reverse()
            for step in coupled:
                own.append(own[-1] + step)
            if tail:
                own += divide(own[-1], aggressor.length, tail)
            self.add_wire(aggressor, own)
            self.places[aggressor.name] = (aggressor.runs, lead, first, last)

            # lead and tail lie alone over what is below
            alone = list(range(lead)) + list(range(lead + len(coupled), len(own) - 1))
            if alone:
                ground, _ = self.capacitance(CrossSection((wire_of(aggressor, 0.0),), record.below))
            for index in alone:
                self.add_ground(self.node(aggressor.name, index), self.node(aggressor.name, index + 1),
                                ground[aggressor.name] * (own[index + 1] - own[index]))

        # coupled spans
        loads = []
        for span in spans:
            ground, coupling = self.capacitance(span.section)
            loads.append(SpanCapacitance(span, ground, coupling))
            for index in range(self.victim_node(span.start), self.victim_node(span.end)):
                length = along[index + 1] - along[index]
                ends = {name: (self.place(name, index), self.place(name, index + 1)) for name in ground}
                for name, per_um in ground.items():
                    self.add_ground(*ends[name], per_um * length)
                for pair, per_um in coupling.items():
                    first, second = sorted(pair)
                    self.add_coupling(ends[first][0], ends[second][0], per_um * length / 2)
                    self.add_coupling(ends[first][1], ends[second][1], per_um * length / 2)

        # pins
        self.attach(victim, victim.driver, "driver", 0)
        for receiver in victim.receivers:
            self.attach(victim, receiver, "receiver", self.victim_node(receiver.position))
        for aggressor in record.aggressors:
            self.attach(aggressor, aggressor.driver, "driver", 0)
            self.attach(aggressor, aggressor.receiver, "receiver", self.last[aggressor.name])

        return Network(record, self.corner, self.nodes, self.resistors, self.ground, self.coupling,
                       self.pins, loads, self.positions)

    def check_size(self, counts, runs, lead_tail):
        record = self.record
        nodes = sum(counts) + 1
        for aggressor in record.aggressors:
            first, last = runs[aggressor.name]
            nodes += sum(counts[first:last]) + sum(lead_tail[aggressor.name]) + 1
        terminals = [record.victim.driver, *record.victim.receivers]
        terminals += [terminal for aggressor in record.aggressors for terminal in (aggressor.driver, aggressor.receiver)]
        nodes += sum(1 for terminal in terminals if terminal.vias)
        if nodes > NODES_MOST:
            raise NetError(f"{record.path}: the network would have {nodes} nodes, more than the {NODES_MOST} allowed")

    def node(self, net, index):
        return f"{net}:{index}"

    def index(self, positions, position):
        index = bisect_left(positions, position - MARGIN)
        if index == len(positions) or abs(positions[index] - position) > MARGIN:
            raise NetError(f"{self.record.path}: the victim has no node at {position:g} um")
        return index

    def victim_node(self, position):
        return self.index(self.along, position)

    def place(self, name, index):
        """The node of a wire beside the victim's node index."""
        if name not in self.places:
            return self.node(name, index)
        runs, lead, first, last = self.places[name]
        return self.node(name, lead + (index - first if runs == "along" else last - index))

    def add_wire(self, wire, positions):
        per_um = corners.wire_resistance_per_um(self.stack, wire.layer, wire.width, self.corner)
        for index, position in enumerate(positions):
            node = self.node(wire.name, index)
            self.nodes.append(node)
            self.ground[node] = 0.0
            self.positions[node] = position
        self.last[wire.name] = len(positions) - 1
        for index, length in enumerate(_steps(positions)):
            self.resistors.append((self.node(wire.name, index), self.node(wire.name, index + 1), per_um * length))

    def add_ground(self, first, second, attofarads):
        self.ground[first] += attofarads * FEMTO_PER_ATTO / 2
        self.ground[second] += attofarads * FEMTO_PER_ATTO / 2

    def add_coupling(self, first, second, attofarads):
        key = (first, second) if first < second else (second, first)
        self.coupling[key] = self.coupling.get(key, 0.0) + attofarads * FEMTO_PER_ATTO

    def attach(self, wire, terminal, role, index):
        node = self.node(wire.name, index)
        if terminal.vias:
            ohms = sum(corners.via_resistance(self.stack, self.magic, via, self.corner)
                       for via in terminal.vias) / terminal.cuts
            pin_node = f"{wire.name}:{terminal.name}/{terminal.pin}"
            self.nodes.append(pin_node)
            self.ground[pin_node] = 0.0
            self.positions[pin_node] = self.positions[node]
            self.resistors.append((node, pin_node, ohms))
            node = pin_node
        self.pins.append(Pin(wire.name, terminal.cell, terminal.pin, role, node, terminal.name))

    # CAPACITANCE

    def capacitance(self, section):
        """Ground and coupling per um at the corner, solved once per distinct section."""
        if section not in self.solved:
            self.solved[section] = self.scale(section, self.solve(self.stack, section))
        return self.solved[section]

    def scale(self, section, solution):
        ground = {}
        for wire in section.wires:
            per_um = self.solved_value(solution.ground, wire.name, section)
            ground[wire.name] = per_um * corners.ground_factor(self.magic, wire.layer, wire.width,
                                                                section.below, self.corner)
        coupling = {}
        for number, first in enumerate(section.wires):
            for second in section.wires[number + 1:]:
                pair = frozenset((first.name, second.name))
                per_um = self.solved_value(solution.coupling, pair, section)
                coupling[pair] = per_um * corners.coupling_factor(self.stack, self.magic, first.layer,
                                                                  second.layer, self.corner)
        return ground, coupling

    def solved_value(self, values, key, section):
        if key not in values:
            names = ", ".join(wire.name for wire in section.wires)
            what = " and ".join(sorted(key)) if isinstance(key, frozenset) else key
            raise NetError(f"{self.record.path}: the field solution of the section of {names} "
                           f"over {section.below} has no capacitance for {what}")
        return values[key]
