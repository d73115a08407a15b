from dataclasses import dataclass

import numpy
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from ..errors import NetError
from .builder import net_of

PS_PER_FS = 1e-3            # ohm times fF is fs


@dataclass(frozen=True)
class GroundedNet:
    """One net with its coupling capacitance taken to ground."""
    name: str
    resistors: tuple        # (node_a, node_b, ohm)
    capacitance: dict       # node -> fF
    driver: str             # node of the driver pin
    sinks: tuple            # nodes of the receiver pins


@dataclass(frozen=True)
class Reduction:
    net: str
    driver: str
    c1: float               # fF at the driver
    r: float                # ohm
    c2: float               # fF beyond r
    moments: tuple          # y1 fF, y2 fF*ps, y3 fF*ps^2 of the driving-point admittance
    elmore: dict            # sink node -> ps

    @property
    def total(self):
        return self.c1 + self.c2


def grounded(network, net):
    """A net of a built network, each coupling capacitor taken to ground on this net's side."""
    capacitance = {node: value for node, value in network.ground.items() if net_of(node) == net}
    for pair, value in network.coupling.items():
        for node in pair:
            if net_of(node) == net:
                capacitance[node] += value
    resistors = tuple(resistor for resistor in network.resistors if net_of(resistor[0]) == net)
    drivers = [pin.node for pin in network.pins if pin.net == net and pin.role == "driver"]
    sinks = tuple(pin.node for pin in network.pins if pin.net == net and pin.role == "receiver")
    if len(drivers) != 1:
        raise NetError(f"{network.record.path}: net {net} has {len(drivers)} drivers, and a driving point needs one")
    return GroundedNet(net, resistors, capacitance, drivers[0], sinks)


def reduce_net(net):
    """Driving-point pi from the first three admittance moments, and the Elmore delay to each sink."""
    nodes = sorted(set(net.capacitance) | {node for first, second, _ in net.resistors for node in (first, second)}
                   | {net.driver, *net.sinks})
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)

    rows, columns, values = [], [], []
    for first, second, ohms in net.resistors:
        if not ohms > 0:
            raise NetError(f"net {net.name}: resistor {first} to {second} of {ohms:g} ohm must be above 0")
        conductance = 1.0 / ohms
        a, b = index[first], index[second]
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    laplacian = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()

    parts, labels = connected_components(laplacian, directed=False)
    if parts > 1:
        apart = next(node for node in nodes if labels[index[node]] != labels[index[net.driver]])
        raise NetError(f"net {net.name}: node {apart} has no resistive path to the driver {net.driver}")

    capacitance = numpy.array([net.capacitance.get(node, 0.0) for node in nodes])
    if (capacitance < 0).any():
        raise NetError(f"net {net.name}: a node has negative capacitance")
    y1 = float(capacitance.sum())
    if size == 1 or y1 <= 0:
        return Reduction(net.name, net.driver, y1, 0.0, 0.0, (y1, 0.0, 0.0), {sink: 0.0 for sink in net.sinks})

    # The driver node is held by the source, so its moments beyond the zeroth vanish.
    inner = [number for number in range(size) if number != index[net.driver]]
    solver = splu(laplacian[inner, :][:, inner].tocsc())
    first = numpy.zeros(size)
    first[inner] = -solver.solve(capacitance[inner])
    second = numpy.zeros(size)
    second[inner] = -solver.solve(capacitance[inner] * first[inner])

    y2 = float(capacitance @ first) * PS_PER_FS
    y3 = float(capacitance @ second) * PS_PER_FS ** 2
    if y2 == 0:
        return Reduction(net.name, net.driver, y1, 0.0, 0.0, (y1, 0.0, 0.0), {sink: 0.0 for sink in net.sinks})
    if not (y2 < 0 < y3):
        raise NetError(f"net {net.name}: admittance moments y2 {y2:g} and y3 {y3:g} have the wrong signs for an RC net")
    c2 = y2 * y2 / y3
    r = -y3 * y3 / y2 ** 3 / PS_PER_FS
    elmore = {sink: float(-first[index[sink]] * PS_PER_FS) for sink in net.sinks}
    return Reduction(net.name, net.driver, float(y1 - c2), float(r), float(c2), (float(y1), float(y2), float(y3)), elmore)


def grounded_spef(spef, name):
    """A net of a read SPEF, each coupling capacitor taken to ground on this net's side."""
    net = spef.net(name)
    capacitance = dict.fromkeys(net.nodes(), 0.0)
    for node, value in net.ground.items():
        capacitance[node] += value
    for (own, _), value in spef.couplings(name).items():
        capacitance[own] += value

    # An input port drives its net, and an output port loads it.
    drivers = [pin.name for pin in net.pins if (pin.kind, pin.direction) in (("I", "O"), ("P", "I"))]
    sinks = tuple(pin.name for pin in net.pins if (pin.kind, pin.direction) in (("I", "I"), ("P", "O")))
    both = [pin.name for pin in net.pins if pin.direction == "B"]
    if both:
        raise NetError(f"{spef.path}:{net.line}: net {name} has the bidirectional pin {both[0]}, "
                       f"so its driving point is not known")
    if len(drivers) != 1:
        raise NetError(f"{spef.path}:{net.line}: net {name} has {len(drivers)} drivers, "
                       f"and a driving point needs one")
    return GroundedNet(name, tuple(net.resistors), capacitance, drivers[0], sinks)
