from dataclasses import replace
from pathlib import Path

import pytest

from ufxtalk.characterise.runner import render
from ufxtalk.errors import NetError, SimulationError
from ufxtalk.proof import pi_playback as playback
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.proof.pi_playback import DECK, PiPlayback, misses, plan, play, play_pi, worst
from ufxtalk.nets.record import kit_tech, load_record
from ufxtalk.nets.reduce import GroundedNet, grounded, reduce_net
from ufxtalk.nets.section import solve_section

CASES = Path(__file__).parent / "cases" / "nets"
RECORDS = sorted(CASES.glob("*.toml"))

# The pi of a single RC section is the section itself
SECTION = GroundedNet("wire", (("wire:0", "wire:1", 100.0),), {"wire:0": 1.0, "wire:1": 10.0}, "wire:0",
                      ("wire:1",))


@pytest.fixture(scope="module")
def runner(kit, tmp_path_factory):
    return playback.playback_runner(kit, tmp_path_factory.mktemp("pi_playback"), jobs=2)


@pytest.fixture(scope="module")
def built(kit):
    stack, _, _ = kit_tech(kit)
    magic = read_magic_styles(magic_extract_path(kit))
    nets = {}

    def get(corner):
        if corner not in nets:
            nets[corner] = []
            for path in RECORDS:
                record = load_record(path, kit)
                network = build_network(record, corner, stack, magic, solve_section)
                for wire in record.wires:
                    net = grounded(network, wire.name)
                    nets[corner].append((path.stem, net, reduce_net(net)))
        return nets[corner]

    return get


@pytest.fixture(scope="module")
def case_nets(built):
    return built("tt")


def figures(item):
    return (f"{item.net} rd {item.driver_ohms:g}: delay {item.delay_full:.3f} full, {item.delay_pi:.3f} pi, "
            f"slew {item.slew_full:.3f} full, {item.slew_pi:.3f} pi")


def made(delay_full=100.0, delay_pi=100.0, slew_full=200.0, slew_pi=200.0, net="wire"):
    return PiPlayback(net, 200.0, 50.0, delay_full, delay_pi, slew_full, slew_pi)


# CASE NETS

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_pi_holds_the_driving_point_of_every_case_net(built, runner, listed_miss, corner):
    assert len(RECORDS) == 6
    planned = [plan(net, reduction, ohms, playback.SLEW_PS, f"cases/{corner}/{stem}/{net.name}/rd{ohms:g}")
               for stem, net, reduction in built(corner) for ohms in playback.DRIVER_OHMS]
    assert len(planned) == 38
    results = play(runner, planned)
    assert all(item.delay_full > 0 and item.slew_full > 0 for item in results)
    for (stem, _, _), item in zip((case for case in built(corner) for _ in playback.DRIVER_OHMS), results):
        listed_miss(f"case:pi:{stem}:{item.net}:{corner}:rd{item.driver_ohms:g}", not item.passes,
                    figures(item))


@pytest.mark.parametrize("change", ["c2 doubled", "r halved"])
def test_pi_off_by_a_factor_of_two_misses(case_nets, runner, change):
    _, net, reduction = next(item for item in case_nets if item[0] == "buf8_m2_1mm" and item[1].name == "victim")
    wrong = replace(reduction, c2=2 * reduction.c2) if change == "c2 doubled" else replace(reduction, r=reduction.r / 2)
    folder = change.replace(" ", "_")
    results = play(runner, [plan(net, wrong, ohms, playback.SLEW_PS, f"{folder}/rd{ohms:g}")
                            for ohms in playback.DRIVER_OHMS])
    strong = results[0]
    assert strong.driver_ohms == 200.0
    assert not strong.passes, figures(strong)
    assert misses(results)


def test_single_section_plays_back_exactly(runner):
    reduction = reduce_net(SECTION)
    assert (reduction.c1, reduction.r, reduction.c2) == pytest.approx((1.0, 100.0, 10.0))
    result = play_pi(runner, SECTION, reduction, 2000.0, 50.0, "section")
    assert result.delay_pi == pytest.approx(result.delay_full, abs=0.01)
    assert result.slew_pi == pytest.approx(result.slew_full, abs=0.01)
    assert result.passes


# DECK

def test_deck_renders_every_field():
    deck = plan(SECTION, reduce_net(SECTION), 200.0, 50.0, "section").run.deck
    assert "$" not in deck
    assert deck.startswith("* ufxtalk pi playback wire rd 200 ohm slew 50 ps\n")
    assert "rdfull in full 200\n" in deck and "rdpi in pi 200\n" in deck
    assert "rf1 full f1 100\n" in deck
    assert "cf1 full 0 1e-15\n" in deck and "cf2 f1 0 1e-14\n" in deck
    assert "c1pi pi 0 1e-15\n" in deck and "rpi pi pi_far 100\n" in deck and "c2pi pi_far 0 1e-14\n" in deck
    assert "set num_threads=1\n" in deck

    # window: 20 ps, a 62.5 ps ramp and six of Rd Ctotal plus Elmore
    tau = 200.0 * 11.0e-3 + 1.0
    tstop = 20.0 + 62.5 + 6 * tau
    assert f"pwl(0 0 2e-11 0 8.25e-11 1 {tstop * 1e-12:.10g} 1)" in deck
    step = tstop * 1e-12 / playback.STEPS
    assert f"tran {step:.10g} {tstop * 1e-12:.10g} 0 {step:.10g}\n" in deck


def test_deck_field_not_given_fails():
    fields = dict(title="t", t_start=0.0, t_end=1.0, tstop=2.0, tstep=0.1, tmax=0.1, driver_ohms=200.0,
                  full_rc="", c1=1.0, r=1.0, c2=1.0)
    assert "$" not in render(DECK, **fields)
    del fields["c2"]
    with pytest.raises(SimulationError, match="deck field 'c2' not given"):
        render(DECK, **fields)


def test_garbled_node_fails_in_one_line(runner):
    planned = plan(SECTION, reduce_net(SECTION), 200.0, 50.0, "garbled")
    deck = planned.run.deck.replace("rf1 full f1 100", "rf1 full f1 f1 100")
    assert deck != planned.run.deck
    with pytest.raises(NetError, match="garbled.*ngspice exited with 1") as error:
        play(runner, [planned._replace(run=replace(planned.run, deck=deck))])
    assert "\n" not in str(error.value)


def test_missing_measure_fails(runner):
    planned = plan(SECTION, reduce_net(SECTION), 200.0, 50.0, "unmeasured")
    deck = planned.run.deck.replace("val=0.9", "val=1.5")
    with pytest.raises(NetError, match="measure slew_full, slew_pi failed or is missing") as error:
        play(runner, [planned._replace(run=replace(planned.run, deck=deck))])
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("change, message", [
    (dict(reduction=dict(net="other")), "reduction given is of net other driven at wire:0"),
    (dict(reduction=dict(driver="wire:1")), "reduction given is of net wire driven at wire:1"),
    (dict(driver_ohms=0.0), "driver resistance 0 ohm"),
    (dict(driver_ohms=-200.0), "driver resistance -200 ohm"),
    (dict(driver_ohms=float("nan")), "driver resistance nan ohm"),
    (dict(slew_ps=0.0), "input transition 0 ps"),
    (dict(reduction=dict(r=0.0)), "needs r above 0"),
    (dict(reduction=dict(c2=-1.0)), "no negative capacitance"),
    (dict(net=dict(resistors=(("wire:0", "wire:1", 0.0),))), "resistor wire:0 to wire:1 of 0 ohm"),
    (dict(net=dict(resistors=(("wire:1", "wire:2", 100.0),))), "driver node wire:0 has no resistor"),
    (dict(net=dict(capacitance={"wire:0": 1.0, "wire:1": -10.0})), "node wire:1 has capacitance -10 fF"),
    (dict(net=dict(capacitance={"wire:0": 1.0, "wire:2": 10.0})), "node wire:2 has capacitance and no resistor"),
])
def test_bad_input_fails(change, message):
    net = replace(SECTION, **change.get("net", {}))
    reduction = replace(reduce_net(SECTION), **change.get("reduction", {}))
    with pytest.raises(NetError, match=message) as error:
        plan(net, reduction, change.get("driver_ohms", 200.0), change.get("slew_ps", 50.0), "bad")
    assert "\n" not in str(error.value)


# BOUND

@pytest.mark.parametrize("delay_pi, passes", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_delay_bound_is_five_percent(delay_pi, passes):
    assert made(delay_pi=delay_pi).passes is passes


@pytest.mark.parametrize("slew_pi, passes", [(209.99, True), (210.01, False), (190.01, True), (189.99, False)])
def test_slew_bound_is_five_percent(slew_pi, passes):
    assert made(slew_pi=slew_pi).passes is passes


@pytest.mark.parametrize("delay_pi, passes", [(1.599, True), (1.601, False)])
def test_short_delay_is_held_to_a_tenth_of_a_picosecond(delay_pi, passes):
    assert made(delay_full=1.5, delay_pi=delay_pi).passes is passes


@pytest.mark.parametrize("delay_full, passes", [(1.001, True), (0.999, False)])
def test_below_one_picosecond_the_slew_is_held_to_a_tenth_of_a_picosecond(delay_full, passes):
    result = made(delay_full=delay_full, delay_pi=delay_full, slew_full=50.0, slew_pi=50.2)
    assert result.small is not passes
    assert result.passes is passes


def test_errors_are_signed_against_the_full_rc():
    result = made(delay_full=100.0, delay_pi=98.0, slew_full=200.0, slew_pi=203.0)
    assert result.delay_error == pytest.approx(-2.0) and result.delay_share == pytest.approx(-0.02)
    assert result.slew_error == pytest.approx(3.0) and result.slew_share == pytest.approx(0.015)


# WORST

def test_worst_picks_the_greatest_error_in_either_order():
    delayed = made(delay_pi=104.0, slew_pi=201.0, net="delayed")
    slewed = made(delay_pi=101.0, slew_pi=196.0, net="slewed")
    off = made(delay_pi=112.0, net="off")
    for order in ((delayed, slewed), (slewed, delayed)):
        assert worst(order, "delay") is delayed
        assert worst(order, "slew") is slewed
        assert worst(order) is delayed
    assert worst((off, delayed)) is off and worst((delayed, off)) is off
    assert misses((delayed, off, slewed)) == [off]


def test_worst_of_nothing_fails():
    with pytest.raises(NetError, match="no pi playback"):
        worst([])


def test_worst_of_unknown_quantity_fails():
    with pytest.raises(NetError, match="neither delay nor slew"):
        worst([made()], "charge")
