import math
from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.nets import builder
from ufxtalk.tech import corners
from ufxtalk.nets.builder import _steps, build_network, segment_bound, segment_count
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.nets.record import Aggressor, Record, Terminal, Victim, kit_tech, load_record
from ufxtalk.nets.section import SectionCapacitance

DRIVER = Terminal("sg13g2_buf_8", "X", ("Via1",), instance="u_driver")
RECEIVER = Terminal("sg13g2_buf_8", "A", ("Via1",), instance="u_receiver")

# FAKE RC

OHMS_PER_UM = {"Metal2": 0.5, "Metal3": 0.4}        # at tt
VIA_OHMS = {"Via1": 9.0, "Via2": 7.0}
CORNER_SCALE = {"tt": 1.0, "ss": 1.3}
GROUND_FACTOR = {"tt": 1.0, "ss": 1.1}
COUPLING_FACTOR = {"tt": 1.0, "ss": 1.2}

GROUND = {"victim": 40.0, "left": 36.0, "right": 33.0, "near": 31.0, "far": 29.0, "mid": 27.0,
          "stub": 25.0}     # aF/um
ALONE = 30.0            # more ground per um for a wire alone in its section
COUPLING = {frozenset({"victim", "left"}): 110.0, frozenset({"victim", "right"}): 95.0,
            frozenset({"victim", "near"}): 105.0, frozenset({"victim", "far"}): 58.0,
            frozenset({"victim", "mid"}): 101.0, frozenset({"left", "right"}): 3.0,
            frozenset({"near", "far"}): 97.0, frozenset({"near", "right"}): 2.0,
            frozenset({"far", "right"}): 1.0, frozenset({"victim", "stub"}): 90.0}
SHIELDED = 14.0         # far behind near
COUPLING_STUB = 90.0


def fake_solve(stack, section):
    fake_solve.calls.append(section)
    names = [wire.name for wire in section.wires]
    alone = ALONE if len(names) == 1 else 0.0
    ground = {name: GROUND[name] + alone for name in names}
    coupling = {frozenset({a, b}): COUPLING[frozenset({a, b})] for a in names for b in names if a < b}
    if {"near", "far"} <= set(names):
        coupling[frozenset({"victim", "far"})] = SHIELDED
    return SectionCapacitance(section, ground, coupling, 0.001, 0.001)


@pytest.fixture
def solve(monkeypatch):
    arguments = {"ground": [], "coupling": []}

    def ground_factor(magic, layer, drawn_width, below, corner_name):
        arguments["ground"].append((layer, drawn_width, below, corner_name))
        return GROUND_FACTOR[corner_name]

    def coupling_factor(stack, magic, layer_a, layer_b, corner_name):
        arguments["coupling"].append((layer_a, layer_b, corner_name))
        return COUPLING_FACTOR[corner_name]

    monkeypatch.setattr(builder.corners, "wire_resistance_per_um",
                        lambda stack, layer, width, corner_name: OHMS_PER_UM[layer] * CORNER_SCALE[corner_name])
    monkeypatch.setattr(builder.corners, "via_resistance",
                        lambda stack, magic, via, corner_name: VIA_OHMS[via] * CORNER_SCALE[corner_name])
    monkeypatch.setattr(builder.corners, "ground_factor", ground_factor)
    monkeypatch.setattr(builder.corners, "coupling_factor", coupling_factor)
    fake_solve.calls = []
    fake_solve.arguments = arguments
    return fake_solve


def aggressor(name, centre, span, length=None, lead=0.0, runs="along", layer="Metal2", driver=DRIVER,
              receiver=RECEIVER):
    length = span[1] - span[0] + lead if length is None else length
    return Aggressor(name, layer, 0.2, centre, None, span, length, lead, runs, driver, receiver)


def record(*aggressors, length=1000.0, driver=DRIVER, receivers=None, below="substrate"):
    receivers = receivers or (Terminal("sg13g2_a21oi_1", "B1", ("Via1",), 1, length, "u_load"),)
    victim = Victim("victim", "Metal2", 0.2, length, below, driver, tuple(receivers))
    return Record(Path("net.toml"), victim, tuple(aggressors))


def pair():
    return (aggressor("left", -0.41, (0.0, 1000.0)), aggressor("right", 0.41, (0.0, 1000.0)))


def three():
    return (aggressor("near", -0.41, (0.0, 600.0)), aggressor("far", -0.82, (400.0, 1000.0)),
            aggressor("right", 0.41, (0.0, 1000.0)))


def build(solve, net, corner_name="tt"):
    return build_network(net, corner_name, stack=None, magic=None, solve=solve)


def wire_nodes(network, net):
    return [node for node in network.nodes if node.startswith(f"{net}:") and node.split(":")[1].isdigit()]


# TOTALS

def test_totals_of_two_neighbours(solve):
    totals = build(solve, record(*pair())).totals()
    victim = totals["victim"]
    assert victim.resistance == pytest.approx(0.5 * 1000.0 + 9.0 + 9.0, rel=1e-12)
    assert victim.ground == pytest.approx(40.0 * 1000.0 / 1000, rel=1e-12)
    assert victim.coupling == pytest.approx({"left": 110.0, "right": 95.0}, rel=1e-12)
    assert totals["left"].coupling == pytest.approx({"victim": 110.0, "right": 3.0}, rel=1e-12)
    assert totals["right"].ground == pytest.approx(33.0, rel=1e-12)


def test_totals_of_three_aggressors(solve):
    network = build(solve, record(*three()))
    totals = network.totals()
    assert totals["victim"].ground == pytest.approx(40.0 * 1000.0 / 1000, rel=1e-12)
    assert totals["victim"].coupling == pytest.approx(
        {"near": 105.0 * 0.6, "far": (14.0 * 200.0 + 58.0 * 400.0) / 1000, "right": 95.0}, rel=1e-12)
    assert totals["near"].coupling == pytest.approx({"victim": 63.0, "far": 97.0 * 0.2, "right": 2.0 * 0.6}, rel=1e-12)
    assert totals["far"].resistance == pytest.approx(0.5 * 600.0 + 18.0, rel=1e-12)
    assert [span.coupling[frozenset({"victim", "far"})] for span in network.spans[1:]] == [14.0, 58.0]


def test_lead_and_tail_lie_alone(solve):
    network = build(solve, record(aggressor("mid", 0.41, (200.0, 800.0), length=700.0, lead=40.0)))
    mid = network.totals()["mid"]
    assert mid.ground == pytest.approx((27.0 * 600.0 + (27.0 + ALONE) * 100.0) / 1000, rel=1e-12)
    assert mid.resistance == pytest.approx(0.5 * 700.0 + 18.0, rel=1e-12)
    assert mid.coupling == pytest.approx({"victim": 101.0 * 0.6}, rel=1e-12)
    assert network.totals()["victim"].ground == pytest.approx((40.0 * 600.0 + (40.0 + ALONE) * 400.0) / 1000, rel=1e-12)


def test_corner_scaling(solve):
    tt = build(solve, record(*pair())).totals()
    ss = build(solve, record(*pair()), "ss")
    totals = ss.totals()
    assert totals["victim"].resistance == pytest.approx(1.3 * tt["victim"].resistance, rel=1e-12)
    assert totals["victim"].ground == pytest.approx(1.1 * tt["victim"].ground, rel=1e-12)
    assert totals["victim"].coupling["left"] == pytest.approx(1.2 * 110.0, rel=1e-12)
    assert ss.spans[0].ground == pytest.approx({"victim": 44.0, "left": 39.6, "right": 36.3})

    assert set(solve.arguments["coupling"]) == {("Metal2", "Metal2", "tt"), ("Metal2", "Metal2", "ss")}
    assert ("Metal2", 0.2, "substrate", "ss") in solve.arguments["ground"]


def test_stacked_layers_pass_their_own_layers(solve):
    upper = aggressor("left", 0.0, (0.0, 1000.0), layer="Metal3")
    build(solve, record(upper, aggressor("right", 0.41, (0.0, 1000.0))), "ss")
    coupling = {tuple(sorted(layers)) for *layers, _ in solve.arguments["coupling"]}
    assert ("Metal2", "Metal3") in coupling


# SEGMENTS

def test_segment_count_guard():
    assert segment_count(1000.0, 10.0) == 100
    assert segment_count(1.1, 0.1) == 11
    assert segment_count(1.1 + 1e-6, 0.1) == 12
    assert segment_count(0.01, 10.0) == 1


def test_each_wire_has_its_own_bound(solve):
    long = build(solve, record(*pair()))
    assert len(wire_nodes(long, "victim")) == 101 and len(wire_nodes(long, "left")) == 101

    short = record(aggressor("left", -0.41, (0.0, 50.0)), length=50.0)
    assert segment_bound(short.victim) == 5.0 and segment_bound(short.aggressors[0]) == 5.0
    network = build(solve, short)
    assert len(wire_nodes(network, "victim")) == 11 and len(wire_nodes(network, "left")) == 11


@pytest.mark.parametrize("victim_length", [50.0, 1000.0])
def test_shorter_wire_sets_only_the_coupled_piece(solve, victim_length):
    # The coupled 50 um take the shorter wire's 5 um, and the rest of the longer wire 10 um.
    other = 1000.0 if victim_length == 50.0 else 50.0
    net = record(aggressor("left", -0.41, (0.0, 50.0), length=other), length=victim_length)
    assert sorted(segment_bound(wire) for wire in net.wires) == [5.0, 10.0]
    network = build(solve, net)
    nodes = {"victim": 11 if victim_length == 50.0 else 106, "left": 11 if other == 50.0 else 106}
    assert {name: len(wire_nodes(network, name)) for name in nodes} == nodes
    for index in range(11):
        assert network.positions[f"victim:{index}"] == pytest.approx(5.0 * index)
        assert network.positions[f"left:{index}"] == pytest.approx(5.0 * index)
    long = "left" if other == 1000.0 else "victim"
    assert network.positions[f"{long}:12"] - network.positions[f"{long}:11"] == pytest.approx(10.0)


def stub(length=1.0, lead=0.0):
    return aggressor("stub", -0.41, (500.0, 500.0 + length - lead), length=length, lead=lead)


@pytest.mark.parametrize("length", [1.0, 0.01])
def test_short_stub_leaves_the_victim_at_ten_micrometres(solve, length):
    network = build(solve, record(stub(length), length=2000.0))
    victim, stub_nodes = wire_nodes(network, "victim"), wire_nodes(network, "stub")
    assert len(victim) - 1 <= 2000.0 / 10.0 + 10 + 2
    assert len(stub_nodes) - 1 >= 10

    # each stub segment pairs with one victim segment over the span
    first = next(index for index, node in enumerate(victim) if network.positions[node] == pytest.approx(500.0))
    for index in range(len(stub_nodes)):
        beside = f"victim:{first + index}"
        assert network.positions[f"stub:{index}"] == pytest.approx(network.positions[beside] - 500.0)
        assert (f"stub:{index}", beside) in network.coupling
    assert network.positions[beside] == pytest.approx(500.0 + length)
    assert network.totals()["victim"].coupling["stub"] == pytest.approx(COUPLING_STUB * length / 1000, rel=1e-9)


@pytest.mark.parametrize("short", ["left", "right"])
def test_piece_under_two_aggressors_takes_the_least_bound(solve, short):
    # The 2 um wire sets [500, 502] at 0.2 um, the 4 um wire alone sets [502, 504] at 0.4 um.
    long = "right" if short == "left" else "left"
    centres = {"left": -0.41, "right": 0.41}
    net = record(aggressor(short, centres[short], (500.0, 502.0)),
                 aggressor(long, centres[long], (500.0, 504.0)), length=2000.0)
    network = build(solve, net)
    victim = [network.positions[node] for node in wire_nodes(network, "victim")]
    first = victim.index(pytest.approx(500.0))
    assert victim[first + 10] == pytest.approx(502.0) and victim[first + 15] == pytest.approx(504.0)
    assert _steps(victim[first:first + 16]) == pytest.approx([0.2] * 10 + [0.4] * 5)
    assert len(wire_nodes(network, short)) == 11 and len(wire_nodes(network, long)) == 16


def test_stub_lead_and_tail_take_the_stub_bound(solve):
    # 0.6 um lead, 0.4 um coupled and 1 um tail, all at the stub's 0.2 um
    net = record(aggressor("stub", -0.41, (500.0, 500.4), length=2.0, lead=0.6), length=2000.0)
    network = build(solve, net)
    steps = [network.positions[f"stub:{index + 1}"] - network.positions[f"stub:{index}"]
             for index in range(len(wire_nodes(network, "stub")) - 1)]
    assert steps == pytest.approx([0.2] * 10)
    assert len(wire_nodes(network, "victim")) - 1 == 50 + 2 + 150


# NODE LIMIT

def limit_record(lead):
    # 49,998 nodes on each wire and four pin nodes through Via1 make 100,000.
    length = 499_970.0
    return record(aggressor("left", -0.41, (0.0, length), length=length + lead, lead=lead), length=length)


def test_node_limit(solve):
    network = build(solve, limit_record(0.0))
    assert len(network.nodes) == builder.NODES_MOST == 100_000
    with pytest.raises(NetError, match=r"^net\.toml: the network would have 100001 nodes, more than the 100000"):
        build(solve, limit_record(10.0))


def test_node_limit_is_checked_before_any_solve(solve):
    with pytest.raises(NetError, match="would have 400006 nodes"):
        build(solve, record(aggressor("left", -0.41, (0.0, 2e6)), length=2e6))
    assert solve.calls == []


def test_segments_pair_along_the_span(solve):
    network = build(solve, record(*three()))
    assert len(wire_nodes(network, "near")) == 61 and len(wire_nodes(network, "far")) == 61
    assert network.positions["near:40"] == pytest.approx(400.0)
    assert network.positions["far:20"] == pytest.approx(200.0)
    per_node = 105.0 * 10.0 / 1000 / 2
    assert network.coupling[("near:0", "victim:0")] == pytest.approx(per_node)
    assert network.coupling[("near:40", "victim:40")] == pytest.approx(2 * per_node)
    assert network.coupling[("far:0", "victim:40")] == pytest.approx(14.0 * 10.0 / 1000 / 2)
    assert ("far:0", "victim:0") not in network.coupling


def test_receiver_lands_on_a_node_at_its_position(solve):
    receivers = (Terminal("sg13g2_buf_8", "A", (), 1, 400.0, "u_buffer"), Terminal("sg13g2_dfrbp_1", "D", ("Via1",), 1, 1000.0, "u_flop"))
    network = build(solve, record(*pair(), receivers=receivers))
    pins = {(pin.net, pin.cell, pin.pin): pin for pin in network.pins}
    node = pins["victim", "sg13g2_buf_8", "A"].node
    assert node.startswith("victim:") and network.positions[node] == 400.0

    # an off-grid position cuts the victim and so every coupled neighbour
    receivers = (Terminal("sg13g2_buf_8", "A", (), 1, 404.5, "u_buffer"),) + receivers[1:]
    network = build(solve, record(*pair(), receivers=receivers))
    node = next(pin.node for pin in network.pins if (pin.net, pin.pin) == ("victim", "A"))
    assert network.positions[node] == 404.5
    index = int(node.split(":")[1])
    assert network.positions[f"left:{index}"] == pytest.approx(404.5)
    assert network.totals()["victim"].coupling["left"] == pytest.approx(110.0, rel=1e-12)


@pytest.mark.parametrize("runs", ["along", "against"])
def test_runs_against_pairs_the_first_segment_with_the_last_coupled(solve, runs):
    net = record(aggressor("left", -0.41, (0.0, 1000.0), length=1050.0, lead=20.0, runs=runs))
    network = build(solve, net)
    assert len(wire_nodes(network, "left")) == 106          # 2 lead, 100 coupled, 3 tail
    coupled = [pair for pair in network.coupling if "victim:0" in pair]
    expected = "left:102" if runs == "against" else "left:2"
    assert coupled == [(expected, "victim:0")]
    last = "left:2" if runs == "against" else "left:102"
    assert (last, "victim:100") in network.coupling
    assert network.totals()["left"].ground == pytest.approx((36.0 * 1000.0 + (36.0 + ALONE) * 50.0) / 1000, rel=1e-12)


# PINS

def test_pins_and_vias(solve):
    driver = Terminal("sg13g2_buf_8", "X", ("Via1", "Via2"), 2, instance="u_top")
    receivers = (Terminal("sg13g2_a21oi_1", "B1", (), 1, 1000.0, "u_load"),)
    left = aggressor("left", -0.41, (0.0, 1000.0), length=1030.0, lead=30.0)
    network = build(solve, record(left, driver=driver, receivers=receivers))
    pins = {(pin.net, pin.role): pin for pin in network.pins}
    assert pins["victim", "driver"].node == "victim:u_top/X"
    assert ("victim:0", "victim:u_top/X", pytest.approx((9.0 + 7.0) / 2)) in network.resistors
    assert pins["victim", "receiver"].node == "victim:100"
    assert pins["left", "receiver"].node == "left:u_receiver/A"
    assert ("left:103", "left:u_receiver/A", 9.0) in network.resistors
    assert [pin.role for pin in network.pins] == ["driver", "receiver", "driver", "receiver"]
    assert set(network.nodes) == set(network.ground)
    assert all(first < second for first, second in network.coupling)


# SOLVE

def test_solve_once_per_distinct_section(solve):
    build(solve, record(*three()))
    assert len(solve.calls) == 3 and len(set(solve.calls)) == 3

    solve.calls.clear()
    leads = (aggressor("near", -0.41, (200.0, 400.0), length=300.0, lead=50.0),
             aggressor("right", 0.41, (600.0, 800.0), length=300.0, lead=50.0))
    build(solve, record(*leads))
    # victim alone (three spans, one section), near, right, and each aggressor alone
    assert len(solve.calls) == 5 and len(set(solve.calls)) == 5


def test_solution_missing_a_pair_fails(solve):
    def partial(stack, section):
        result = fake_solve(stack, section)
        return SectionCapacitance(section, result.ground, {}, 0.0, 0.0)

    with pytest.raises(NetError, match="net.toml: the field solution of the section of victim, left, right "
                                       "over substrate has no capacitance for left and victim"):
        build(partial, record(*pair()))


def test_units_are_ohm_and_femtofarad(solve):
    network = build(solve, record(*pair()))
    assert math.isclose(sum(network.ground[node] for node in wire_nodes(network, "victim")), 40.0)
    assert math.isclose(sum(value for nodes, value in network.coupling.items() if "left:5" in nodes), 1.1 + 0.03)


# CASE RECORDS ON THE KIT, WITH THE FAKE SOLVE

CASES = Path(__file__).parent / "cases" / "nets"


@pytest.fixture(scope="module")
def magic(kit):
    return read_magic_styles(magic_extract_path(kit))


def unit_solve(stack, section):
    names = [wire.name for wire in section.wires]
    return SectionCapacitance(section, {name: 50.0 for name in names},
                              {frozenset({a, b}): 20.0 for a in names for b in names if a < b}, 0.0, 0.0)


@pytest.mark.parametrize("path", sorted(CASES.glob("*.toml")), ids=lambda path: path.stem)
def test_case_record_builds_on_the_kit(kit, magic, path):
    stack = kit_tech(kit)[0]
    net = load_record(path, kit)
    network = build_network(net, "tt", stack, magic, unit_solve)
    assert len(set(network.nodes)) == len(network.nodes)
    totals = network.totals()
    for wire in net.wires:
        terminals = [wire.driver] + (list(wire.receivers) if wire is net.victim else [wire.receiver])
        vias = sum(corners.via_resistance(stack, magic, via, "tt") / terminal.cuts
                   for terminal in terminals for via in terminal.vias)
        per_um = corners.wire_resistance_per_um(stack, wire.layer, wire.width, "tt")
        assert totals[wire.name].resistance == pytest.approx(per_um * wire.length + vias, rel=1e-12)


def test_one_millimetre_of_metal2_on_the_kit(kit, magic):
    # 2 mm of 0.2 um Metal2 is 950.3 ohm at tt, and Via1 is 9 ohm per cut.
    net = load_record(CASES / "buf8_m2_1mm.toml", kit)
    network = build_network(net, "tt", kit_tech(kit)[0], magic, unit_solve)
    assert network.totals()["victim"].resistance == pytest.approx(950.3 / 2 + 2 * 9.0, rel=0.005)
