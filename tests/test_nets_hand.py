from pathlib import Path

import pytest

from ufxtalk.tech import corners
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.nets.record import kit_tech, load_record
from ufxtalk.nets.section import solve_section

HAND = Path(__file__).parent / "cases" / "nets" / "hand"
HAND_FIGURES = "the tt wire resistance and Metal2 coupling of the hand-figure nets must match their hand figures"


@pytest.fixture(scope="module")
def tech(kit):
    stack, _, _ = kit_tech(kit)
    return stack, read_magic_styles(magic_extract_path(kit))


@pytest.fixture(scope="module")
def networks(kit, tech):
    stack, magic = tech
    built = {}

    def get(name, corner="tt"):
        if (name, corner) not in built:
            record = load_record(HAND / f"{name}.toml", kit)
            built[name, corner] = build_network(record, corner, stack, magic, solve_section)
        return built[name, corner]

    return get


# HAND FIGURES AT TT

@pytest.mark.parametrize("name, ohms", [
    ("m2_w02_2mm", 950.3),      # 0.088 * 2000 / 0.184 * (1 - 0.0035 * 1.85)
    ("m2_w05_2mm", 361.2),      # 0.088 * 2000 / 0.484 * (1 - 0.0035 * 1.85)
    ("tm2_w2_2mm", 11.75),      # 0.011 * 2000 / 1.86 * (1 - 0.0038 * 1.85)
])
def test_wire_resistance_matches_the_hand_figure(networks, name, ohms):
    resistance = networks(name).totals()["victim"].resistance
    assert resistance == pytest.approx(ohms, rel=0.005), f"{HAND_FIGURES}: {name} {resistance:.2f} ohm against {ohms}"


def test_metal2_coupling_at_minimum_spacing_matches_an_independent_field_solution(networks):
    # 115.6 aF/um per side at the printed width, from the design review's own field solver
    network = networks("m2_w02_2mm")
    (span,) = network.spans
    for side in ("left", "right"):
        per_um = span.coupling[frozenset(("victim", side))]
        total = network.totals()["victim"].coupling[side]
        assert per_um == pytest.approx(115.6, rel=0.02), f"{HAND_FIGURES}: {per_um:.2f} aF/um against 115.6"
        assert total == pytest.approx(115.6 * 2.0, rel=0.02), f"{HAND_FIGURES}: {total:.2f} fF against 231.2"


# CORNERS AGAINST TT

KELVIN_TT, KELVIN_SS, KELVIN_FF = 298.15, 398.15, 233.15


@pytest.mark.parametrize("name, layer, sheet, tc1", [
    ("m2_w02_2mm", "Metal2", {"tt": 88, "ss": 103, "ff": 73}, 0.0035),
    ("tm2_w2_2mm", "TopMetal2", {"tt": 11, "ss": 14.5, "ff": 7.5}, 0.0038),
])
@pytest.mark.parametrize("corner, kelvin", [("ss", KELVIN_SS), ("ff", KELVIN_FF)])
def test_corner_resistance_is_sheet_times_temperature(networks, name, layer, sheet, tc1, corner, kelvin):
    ratio = (sheet[corner] / sheet["tt"]) * (1 + tc1 * (kelvin - 300)) / (1 + tc1 * (KELVIN_TT - 300))
    tt = networks(name).totals()["victim"].resistance
    assert networks(name, corner).totals()["victim"].resistance / tt == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("name, layer, width, spacing", [
    ("m2_w02_2mm", "Metal2", 0.2, 0.21),
    ("tm2_w2_2mm", "TopMetal2", 2.0, 2.0),
])
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_corner_capacitance_follows_the_magic_style_ratios(networks, tech, name, layer, width, spacing, corner):
    stack, magic = tech
    tt, other = networks(name).totals()["victim"], networks(name, corner).totals()["victim"]
    coupling = corners.coupling_factor(stack, magic, layer, layer, corner)
    ground = corners.ground_factor(magic, layer, width, "substrate", corner)
    assert other.coupling["right"] / tt.coupling["right"] == pytest.approx(coupling, rel=1e-9)
    assert other.ground / tt.ground == pytest.approx(ground, rel=1e-9)
    assert (coupling > 1.05) == (corner == "ss") and (coupling < 0.95) == (corner == "ff")
