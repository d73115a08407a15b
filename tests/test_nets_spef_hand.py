from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.nets.record import kit_tech, load_record
from ufxtalk.nets.section import solve_section
from ufxtalk.nets.spef_reader import read_spef
from ufxtalk.nets.spef_writer import write_spef

HAND = Path(__file__).parent / "cases" / "nets" / "hand"
SPEF_TOTALS = "the SPEF reader's coupling total of the hand-figure net must match its hand calculation from the geometry"


@pytest.fixture(scope="module")
def hand_path(kit, tmp_path_factory):
    stack, _, _ = kit_tech(kit)
    magic = read_magic_styles(magic_extract_path(kit))
    record = load_record(HAND / "m2_w02_2mm.toml", kit)
    network = build_network(record, "tt", stack, magic, solve_section)
    return write_spef(network, tmp_path_factory.mktemp("hand") / "m2_w02_2mm.spef", "test")


@pytest.fixture(scope="module")
def hand_spef(hand_path):
    # A reader that cannot take our own file has no coupling total to give either.
    try:
        return read_spef(hand_path)
    except NetError as error:
        pytest.fail(f"{SPEF_TOTALS}: {error}")


def test_coupling_total_matches_the_geometry(hand_spef):
    # 115.6 aF/um per side at the printed width over 2000 um, and tt takes Magic's nominal style
    totals = hand_spef.coupling_totals("victim")
    assert set(totals) == {"left", "right"}, f"{SPEF_TOTALS}: coupled to {sorted(totals)}"
    for side in ("left", "right"):
        assert totals[side] == pytest.approx(115.6 * 2.0, rel=0.02), \
            f"{SPEF_TOTALS}: {side} {totals[side]:.2f} fF against 231.2"


def test_resistance_total_matches_the_geometry(hand_spef):
    # 0.088 * 2000 / 0.184 * (1 - 0.0035 * 1.85), no vias
    ohms = sum(value for _, _, value in hand_spef.nets["victim"].resistors)
    assert ohms == pytest.approx(950.3, rel=0.005), f"{SPEF_TOTALS}: {ohms:.2f} ohm against 950.3"


def test_picofarad_copy_reads_the_same(hand_spef, tmp_path):
    # the same file in pF: every capacitance written a thousand times smaller
    lines, section = [], None
    for line in hand_spef.path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "*C_UNIT":
            line = "*C_UNIT 1 PF"
        elif words and words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif words and words[0] == "*D_NET":
            line = f"*D_NET {words[1]} {float(words[2]) / 1000!r}"
        elif words and section == "*CAP":
            line = " ".join(words[:-1] + [repr(float(words[-1]) / 1000)])
        lines.append(line)
    copy = tmp_path / "picofarad.spef"
    copy.write_text("\n".join(lines) + "\n")
    other = read_spef(copy)
    for name, net in hand_spef.nets.items():
        assert other.nets[name].ground == pytest.approx(net.ground, rel=1e-12)
        assert other.couplings(name) == pytest.approx(hand_spef.couplings(name), rel=1e-12)
        assert other.nets[name].resistors == net.resistors
