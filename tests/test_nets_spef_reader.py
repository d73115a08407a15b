import re
from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.nets.spef_reader import Spef, SpefNet, SpefPin, read_spef

CASES = Path(__file__).parent / "cases" / "nets" / "spef"
GOOD = CASES / "two_nets_ff.spef"
MAPPED = CASES / "name_mapped.spef"

HEADER = """*SPEF "IEEE 1481-1999"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def variant(tmp_path, old, new, source=GOOD):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def small(tmp_path, body):
    path = tmp_path / "small.spef"
    path.write_text(HEADER + body)
    return path


def fails_at(path, where, message):
    """The read fails in one line that names the file and the line, given by its number or its
    text, and quotes the line."""
    lines = path.read_text().split("\n")
    if isinstance(where, int):
        number, line = where, lines[where - 1]
    else:
        assert lines.count(where) == 1, where
        number, line = lines.index(where) + 1, where
    with pytest.raises(NetError) as caught:
        read_spef(path)
    text = str(caught.value)
    assert "\n" not in text
    assert text.startswith(f"{path}:{number}: "), text
    assert text.endswith(f" in line '{line.strip()}'"), text
    assert re.search(message, text), text


def fails(path, message):
    with pytest.raises(NetError) as caught:
        read_spef(path)
    text = str(caught.value)
    assert "\n" not in text
    assert re.search(message, text), text
    return text


# GOOD FILES

def test_two_nets():
    spef = read_spef(GOOD)
    assert spef.design == "pair"
    assert spef.units == {"T": (1.0, "PS"), "C": (1.0, "FF"), "R": (1.0, "OHM"), "L": (1.0, "HENRY")}
    assert list(spef.nets) == ["victim", "aggressor"]

    victim = spef.nets["victim"]
    assert (victim.total, victim.line) == (3.5, 20)
    assert victim.pins == [SpefPin("u1:X", "I", "O", "sg13g2_buf_1", 22), SpefPin("u2:A", "I", "I", "sg13g2_buf_1", 23)]
    assert victim.ground == {"u1:X": 0.5, "victim:1": 1.0, "u2:A": 0.5}
    assert victim.coupling == {("victim:1", "aggressor:1"): 1.2, ("u2:A", "aggressor:2"): 0.3}
    assert victim.resistors == [("u1:X", "victim:1", 12.5), ("victim:1", "u2:A", 25.0)]
    assert victim.nodes() == ["u1:X", "u2:A", "victim:1"]

    aggressor = spef.nets["aggressor"]
    assert aggressor.pins[0] == SpefPin("in", "P", "I", None, 38)
    assert aggressor.resistors[-1] == ("aggressor:2", "u3:A", 15.0)
    assert set(aggressor.nodes()) == {"in", "u3:A", "aggressor:1", "aggressor:2"}


def test_net_of():
    spef = read_spef(GOOD)
    assert spef.net_of("u2:A") == "victim"
    assert spef.net_of("in") == "aggressor"
    assert spef.net_of("aggressor:2") == "aggressor"
    with pytest.raises(NetError, match=r"two_nets_ff\.spef: node victim:7 is on no net of the file"):
        spef.net_of("victim:7")


def values(spef):
    for net in spef.nets.values():
        yield net.total
        yield from net.ground.values()
        yield from net.coupling.values()
        yield from (ohm for _, _, ohm in net.resistors)


@pytest.mark.parametrize("case, units", [
    ("two_nets_pf_kohm_ns.spef", {"T": (1.0, "NS"), "C": (1.0, "PF"), "R": (1.0, "KOHM"), "L": (1.0, "HENRY")}),
    ("two_nets_10ff.spef", {"T": (10.0, "PS"), "C": (10.0, "FF"), "R": (100.0, "OHM"), "L": (1.0, "UH")}),
])
def test_units_scale_to_fF_and_ohm(case, units):
    reference = read_spef(GOOD)
    spef = read_spef(CASES / case)
    assert spef.units == units
    for net in spef.nets.values():
        other = reference.nets[net.name]
        assert list(net.ground) == list(other.ground) and list(net.coupling) == list(other.coupling)
        assert [pin.name for pin in net.pins] == [pin.name for pin in other.pins]
        assert [ends[:2] for ends in net.resistors] == [ends[:2] for ends in other.resistors]
    for value, expected in zip(values(spef), values(reference), strict=True):
        assert value == pytest.approx(expected, rel=1e-12)


def test_name_map():
    spef = read_spef(MAPPED)
    assert spef.design == "mapped"
    assert list(spef.nets) == ["clk", "_05_", "data[3]"]

    clk = spef.nets["clk"]
    assert [(pin.name, pin.kind, pin.cell) for pin in clk.pins] == [("clk", "P", None), ("u1:A", "I", "sg13g2_buf_1")]
    assert clk.ground == pytest.approx({"clk": 0.1, "clk:1": 0.1, "u1:A": 0.1}, rel=1e-12)
    assert list(clk.coupling) == [("clk:1", "_05_:2")]
    assert clk.resistors == [("clk", "clk:1", 4.0), ("clk:1", "u1:A", 6.0)]
    assert [pin.name for pin in spef.nets["_05_"].pins] == ["top/u2:Y", "u3:A"]
    assert [pin.name for pin in spef.nets["data[3]"].pins] == ["data[3]", "u3:Y"]

    assert spef.net_of("u3:A") == "_05_" and spef.net_of("u3:Y") == "data[3]"
    assert spef.coupling_totals("clk") == pytest.approx({"_05_": 0.15}, rel=1e-12)
    assert spef.coupling_totals("data[3]") == {}


def test_escaped_names_and_line_endings(tmp_path):
    path = small(tmp_path, "*D_NET bus\\[3\\] 1.0\r\n*CONN\r\n*P bus\\[3\\] O\r\n*I u\\/1:A I\r\n*CAP\r\n"
                           "1 bus\\[3\\]:1 1E+0 // ground\r\n*RES\r\n1 bus\\[3\\] bus\\[3\\]:1 1.0e-1\r\n"
                           "2 bus\\[3\\]:1 u\\/1:A .5\r\n*END\r\n")
    net = read_spef(path).nets["bus[3]"]
    assert [pin.name for pin in net.pins] == ["bus[3]", "u/1:A"]
    assert net.ground == {"bus[3]:1": 1.0}
    assert net.resistors == [("bus[3]", "bus[3]:1", 0.1), ("bus[3]:1", "u/1:A", 0.5)]


def test_unit_words_read_in_lower_case(tmp_path):
    path = variant(tmp_path, "*C_UNIT 1 FF", "*C_UNIT 1 ff")
    spef = read_spef(path)
    assert spef.units["C"] == (1.0, "ff")
    assert spef.nets["victim"].ground == read_spef(GOOD).nets["victim"].ground


def test_one_pin_net_without_resistors(tmp_path):
    path = small(tmp_path, "*D_NET in 0.7\n*CONN\n*P in I\n*CAP\n1 in 0.3\n2 in 0.4\n*END\n")
    net = read_spef(path).nets["in"]
    assert net.ground == {"in": pytest.approx(0.7)} and net.resistors == []
    assert net.nodes() == ["in"]


def test_one_pin_net_with_a_cap_off_the_pin(tmp_path):
    path = small(tmp_path, "*D_NET in 0.7\n*CONN\n*P in I\n*CAP\n1 in 0.3\n2 in:1 0.4\n*END\n")
    fails_at(path, "2 in:1 0.4", r"net in: node in:1 is dangling, with no resistor path to in")


# COUPLING TOTALS

def test_coupling_listed_by_both_nets_counts_once():
    spef = read_spef(GOOD)
    assert spef.coupling_totals("victim") == pytest.approx({"aggressor": 1.5})
    assert spef.coupling_totals("aggressor") == pytest.approx({"victim": 1.5})
    assert spef.couplings("aggressor") == {("aggressor:1", "victim:1"): 1.2, ("aggressor:2", "u2:A"): 0.3}


@pytest.mark.parametrize("keeper, dropper, lines", [
    ("victim", "aggressor", ("4 aggressor:1 victim:1 1.2\n", "5 aggressor:2 u2:A 0.3\n")),
    ("aggressor", "victim", ("4 victim:1 aggressor:1 1.2\n", "5 u2:A aggressor:2 0.3  // receiver end\n")),
])
def test_coupling_listed_by_one_net(tmp_path, keeper, dropper, lines):
    path = variant(tmp_path, lines[0], "")
    path = variant(tmp_path, lines[1], "", source=path)
    spef = read_spef(path)
    assert spef.nets[dropper].coupling == {}
    assert spef.coupling_totals(keeper) == pytest.approx({dropper: 1.5})
    assert spef.coupling_totals(dropper) == pytest.approx({keeper: 1.5})
    assert spef.couplings("victim") == {("victim:1", "aggressor:1"): 1.2, ("u2:A", "aggressor:2"): 0.3}
    assert spef.net_of("aggressor:2") == "aggressor"


@pytest.mark.parametrize("old, new, kept", [
    ("4 victim:1 aggressor:1 1.2", "4 victim:1 aggressor:1 1.2011", 1.2011),
    ("4 aggressor:1 victim:1 1.2", "4 aggressor:1 victim:1 1.2011", 1.2),
])
def test_coupling_listed_twice_keeps_the_first_listing(tmp_path, old, new, kept):
    spef = read_spef(variant(tmp_path, old, new))
    assert spef.couplings("victim")[("victim:1", "aggressor:1")] == kept
    assert spef.couplings("aggressor")[("aggressor:1", "victim:1")] == kept
    assert spef.coupling_totals("aggressor") == pytest.approx({"victim": kept + 0.3})


def test_hand_built_spef_checks_its_couplings():
    victim = SpefNet("victim", 1.0, [SpefPin("u1:X", "I", "O", None, 2)], {}, {("u1:X", "u2:A"): 1.0}, [], 1)
    other = SpefNet("other", 1.1, [SpefPin("u2:A", "I", "I", None, 7)], {}, {("u2:A", "u1:X"): 1.1}, [], 6)
    spef = Spef(Path("hand.spef"), "hand", {}, {"victim": victim, "other": other})
    assert spef.net_of("u2:A") == "other"
    with pytest.raises(NetError, match=r"^hand\.spef:6: net other lists the capacitor from u2:A to u1:X as 1\.1 fF "
                                       r"and net victim at line 1 as 1 fF, more than 0\.1% apart$"):
        spef.coupling_totals("victim")


def test_coupling_totals_of_an_unknown_net():
    with pytest.raises(NetError, match=r"two_nets_ff\.spef: the file holds no net ghost"):
        read_spef(GOOD).coupling_totals("ghost")


def test_coupling_just_inside_a_tenth_of_a_percent_reads(tmp_path):
    spef = read_spef(variant(tmp_path, "4 aggressor:1 victim:1 1.2", "4 aggressor:1 victim:1 1.2011"))
    assert spef.nets["aggressor"].coupling[("aggressor:1", "victim:1")] == 1.2011
    assert spef.coupling_totals("aggressor") == pytest.approx({"victim": 1.5})


@pytest.mark.parametrize("value, shown", [("1.2013", "1.2013"), ("1.1987", "1.1987")])
def test_coupling_lists_that_disagree_fail(tmp_path, value, shown):
    path = variant(tmp_path, "4 aggressor:1 victim:1 1.2", f"4 aggressor:1 victim:1 {value}")
    fails(path, rf"two_nets_ff\.spef:44: net aggressor lists the capacitor from aggressor:1 to victim:1 as "
                rf"{shown} fF and net victim at line 29 as 1\.2 fF, more than 0\.1% apart")


# TOTALS

@pytest.mark.parametrize("total", ["3.503", "3.497", "3.5e0"])
def test_total_just_inside_a_tenth_of_a_percent_reads(tmp_path, total):
    spef = read_spef(variant(tmp_path, "*D_NET victim 3.5", f"*D_NET victim {total}"))
    assert spef.nets["victim"].total == float(total)


@pytest.mark.parametrize("total", ["3.504", "3.496"])
def test_total_off_by_more_than_a_tenth_of_a_percent_fails(tmp_path, total):
    path = variant(tmp_path, "*D_NET victim 3.5", f"*D_NET victim {total}")
    fails_at(path, f"*D_NET victim {total}",
             rf"net victim: \*D_NET total {total} fF differs from the sum of its capacitors, 3\.5 fF")


def test_tiny_total_is_held_to_a_millionth_of_a_femtofarad(tmp_path):
    body = "*D_NET in {}\n*CONN\n*P in I\n*CAP\n1 in 1e-9\n*END\n"
    assert read_spef(small(tmp_path, body.format("0.9e-6"))).nets["in"].total == 0.9e-6
    fails_at(small(tmp_path, body.format("1.1e-6")), "*D_NET in 1.1e-6", "differs from the sum")


# BAD LINES

BAD_LINES = [
    # header and units
    ("*C_UNIT 1 FF", "*C_UNIT 1 FARAD", r"\*C_UNIT unit FARAD is none of FF, PF"),
    ("*C_UNIT 1 FF", "*C_UNIT x FF", r"\*C_UNIT multiplier 'x' is not a positive number"),
    ("*C_UNIT 1 FF", "*C_UNIT 0 FF", r"\*C_UNIT multiplier '0' is not a positive number"),
    ("*C_UNIT 1 FF", "*C_UNIT -1 FF", r"\*C_UNIT multiplier '-1' is not a positive number"),
    ("*C_UNIT 1 FF", "*C_UNIT 1", r"\*C_UNIT takes a multiplier and a unit"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", r"\*R_UNIT unit MOHM is none of OHM, KOHM"),
    ("*T_UNIT 1 PS", "*T_UNIT 1 US", r"\*T_UNIT unit US is none of PS, NS"),
    ("*L_UNIT 1 HENRY", "*L_UNIT 1 NH", r"\*L_UNIT unit NH is none of HENRY, MH, UH"),
    ("*T_UNIT 1 PS", "*T_UNIT 1 PS\n*T_UNIT 1 NS", r"\*T_UNIT is given twice, first at line 11"),
    ("*DELIMITER :", "*DELIMITER /", r"\*DELIMITER is the same character as \*DIVIDER"),
    ("*DELIMITER :", "*DELIMITER #", r"\*DELIMITER takes one of the characters"),
    ("*BUS_DELIMITER [ ]", "*BUS_DELIMITER ]", r"\*BUS_DELIMITER takes an opening bracket"),
    ('*DESIGN "pair"', "*DESIGN pair", r"\*DESIGN takes one quoted string"),
    ('*DESIGN "pair"', '*DESIGN "pair', "quoted string has no closing quote"),
    ('*SPEF "IEEE 1481-1999"', '*SPEF_VERSION "IEEE 1481-1999"', r"the file does not begin with \*SPEF"),
    ("*PORTS", "*PORT", r"unknown keyword \*PORT in line"),
    ("*PORTS", "*DEFINE u1 \"buf\"", r"hierarchical SPEF \(\*DEFINE\) is not read"),
    ("*PORTS", "*PDEFINE u1 \"buf\"", r"hierarchical SPEF \(\*PDEFINE\) is not read"),
    ("out O *C 0.0 12.5 *L 2.5", "out O *C 0.0 12.5 *L 2.5\n*VERSION \"2\"",
     r"header keyword \*VERSION comes after the header"),
    ("out O *C 0.0 12.5 *L 2.5", "out O *C 0.0 12.5 *L 2.5\n*PORTS", r"\*PORTS is given twice"),
    ("out O *C 0.0 12.5 *L 2.5", "out O *C 0.0 12.5 *L 2.5\n*NAME_MAP", r"\*NAME_MAP comes after \*PORTS"),
    ("out O *C 0.0 12.5 *L 2.5", "out X", r"port direction X is none of I, O, B"),
    ("out O *C 0.0 12.5 *L 2.5", "out O *C 0.0", r"pin attribute \*C takes 2 values"),
    ("out O *C 0.0 12.5 *L 2.5", "in O", r"port in is given twice, first at line 17"),
    ("out O *C 0.0 12.5 *L 2.5", "*3 O", r"name-map index \*3 is not in the \*NAME_MAP"),
    ("out O *C 0.0 12.5 *L 2.5", "out", r"a \*PORTS entry needs a name and a direction"),
    ("*PORTS", "*PORTS in", r"\*PORTS takes nothing after it"),
    ('*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS"', "*DESIGN_FLOW EXTERNAL_LOADS", r"\*DESIGN_FLOW takes quoted strings"),

    # nets
    ("*D_NET aggressor 3.0", "*R_NET aggressor 3.0", r"reduced nets \(\*R_NET\) are not read, only detailed nets"),
    ("*D_NET aggressor 3.0", "*D_PNET aggressor 3.0", r"physical nets \(\*D_PNET\) are not read"),
    ("*D_NET aggressor 3.0", "*D_NET victim 3.0", r"net victim has a second \*D_NET, the first is at line 20"),
    ("*D_NET victim 3.5", "*D_NET victim 3.4:3.5:3.6", r"total capacitance 3\.4:3\.5:3\.6 is a min:typ:max triplet"),
    ("*D_NET victim 3.5", "*D_NET victim", r"\*D_NET takes a net name and its total capacitance"),
    ("*D_NET victim 3.5", "*D_NET victim -3.5", r"total capacitance -3\.5 is negative"),
    ("*END\n\n*D_NET aggressor 3.0", "\n*D_NET aggressor 3.0", r"\*D_NET inside net victim, whose \*END is missing"),
    ("*END\n\n*D_NET aggressor 3.0", "*END\n*NAME_MAP\n*D_NET aggressor 3.0",
     r"\*NAME_MAP comes after the first \*D_NET, where the order is \*NAME_MAP, \*POWER_NETS", "*NAME_MAP"),
    ("3 aggressor:2 u3:A 1.5e1", "3 aggressor:2 u3:A 1.5e1\n*INDUC", r"inductance \(\*INDUC\) is not handled"),
    ("3 u2:A 0.5", "3 u2:A 0.5\n*CONN", r"\*CONN follows \*CAP in net victim"),
    ("3 u2:A 0.5", "3 u2:A 0.5\n*CAP", r"\*CAP follows \*CAP in net victim"),
    ("3 u2:A 0.5", "*P u2:A I", r"\*P lies outside the \*CONN of net victim"),
    ("*N victim:1 *C 5.0 1.0", "*X victim:1", r"unknown keyword \*X inside net victim"),
    ("*N victim:1 *C 5.0 1.0", "*N aggressor:1 *C 5.0 1.0", r"internal node aggressor:1 is not a node victim:k"),
    ("*N victim:1 *C 5.0 1.0", "*N victim:1", r"an internal node line reads \*N node \*C x y"),
    ("*I u1:X O *D sg13g2_buf_1", "*I u1:X Q", r"pin direction Q is none of I, O, B"),
    ("*I u1:X O *D sg13g2_buf_1", "*I u1:X O *X 1", r"unknown pin attribute '\*X'"),
    ("*I u1:X O *D sg13g2_buf_1", "*I u1:X O *D a *D b", r"pin attribute \*D is given twice"),
    ("*I u1:X O *D sg13g2_buf_1", "*I u1X O", r"instance pin u1X is not INSTANCE:PIN"),
    ("*I u1:X O *D sg13g2_buf_1", "*I u1: O", r"instance pin u1: is not INSTANCE:PIN"),
    ("*I u1:X O *D sg13g2_buf_1", "*I u1:X", r"\*I takes a pin name and a direction"),
    ("*I u2:A I *L 1.5 *S 20 25 *D sg13g2_buf_1", "*I u2:A I *S -1 25", r"pin slew -1 is negative"),
    ("*I u3:A I *D sg13g2_inv_1\n*CAP", "*I u3:A I *D sg13g2_inv_1\n*CAP 1", r"\*CAP takes nothing after it"),
    ("3 aggressor:2 u3:A 1.5e1\n*END", "3 aggressor:2 u3:A 1.5e1\n*END here", r"\*END takes nothing after it"),
    ("*I u3:A I *D sg13g2_inv_1", "*I u3:A I *D sg13g2_inv_1\n*I victim:1 I",
     r"net victim: internal node victim:1 is a pin of net aggressor", "*N victim:1 *C 5.0 1.0"),
    ("*N victim:1 *C 5.0 1.0", "*N victim:1 *C x 1.0", r"coordinate 'x' is not a number"),
    ("*N victim:1 *C 5.0 1.0", "*N victim:1 *C 5.0 1.0\n*N victim:1 *C 6.0 1.0",
     r"internal node victim:1 is given twice"),
    ("3 u2:A 0.5", '3 "u2:A" 0.5', r'name "u2:A" is quoted'),
    ("*I u2:A I *L 1.5 *S 20 25 *D sg13g2_buf_1", "*I u2:A I *L 1.4:1.5:1.6", r"pin load 1\.4:1\.5:1\.6 is a min:typ"),
    ("*I u2:A I *L 1.5 *S 20 25 *D sg13g2_buf_1", "*I u2:A I *S 20", r"pin attribute \*S takes 2 values"),
    ("*I u3:A I *D sg13g2_inv_1", "*I u2:A I", r"pin u2:A is listed a second time, first in net victim at line 23"),

    # capacitors and resistors
    ("2 victim:1 1.0", "2 victim:1 0.9:1.0:1.1", r"capacitance 0\.9:1\.0:1\.1 is a min:typ:max triplet, and the "
                                                  r"reader takes one corner per file"),
    ("2 victim:1 1.0", "2 victim:1", r"unparsed line in the \*CAP of net victim"),
    ("2 victim:1 1.0", "victim:1 1.0", r"unparsed line in the \*CAP of net victim"),
    ("2 victim:1 1.0", "2 victim:1 1.0 2.0 3.0", r"unparsed line in the \*CAP of net victim"),
    ("2 victim:1 1.0", "2 victim:1 one", r"capacitance 'one' is not a number"),
    ("2 victim:1 1.0", "2 victim:1 nan", r"capacitance 'nan' is not a number"),
    ("2 victim:1 1.0", "2 victim:1 1e999", r"capacitance '1e999' is not a number"),
    ("2 victim:1 1.0", "2 victim:1 1_0", r"capacitance '1_0' is not a number"),
    ("2 victim:1 1.0", "2 victim:1 -1.0", r"capacitance -1\.0 is negative"),
    ("2 victim:1 1.0", "1 victim:1 1.0", r"\*CAP entry 1 is given twice in net victim"),
    ("2 victim:1 1.0", "2 aggressor:1 1.0", r"net victim: node aggressor:1 is on net aggressor"),
    ("3 u2:A 0.5", "3 u9:A 0.5", r"net victim: node u9:A is no pin in its \*CONN and no node victim:k"),
    ("3 u2:A 0.5", "3 u2:A 0.5\n7 u2:B 0.1", r"net victim: node u2:B is no pin in its \*CONN"),
    ("4 victim:1 aggressor:1 1.2", "4 victim:1 ghost:1 1.2",
     r"net victim: coupling capacitor to net ghost, which the file does not hold \(node ghost:1\)"),
    ("4 victim:1 aggressor:1 1.2", "4 victim:1 ghost 1.2",
     r"net victim: coupling capacitor to node ghost, which is on no net the file holds"),
    ("4 victim:1 aggressor:1 1.2", "4 victim:1 u9:A 1.2",
     r"net victim: coupling capacitor to node u9:A, which is on no net the file holds"),
    ("4 victim:1 aggressor:1 1.2", "4 victim:1 u1:X 1.2", r"net victim: coupling capacitor between two of its own"),
    ("4 victim:1 aggressor:1 1.2", "4 in aggressor:1 1.2",
     r"net victim: coupling capacitor between in and aggressor:1, neither of which is on this net"),
    ("4 victim:1 aggressor:1 1.2", "4 victim:1 aggressor:9 1.2",
     r"net victim: coupling capacitor to node aggressor:9, which is no node of net aggressor"),
    ("5 u2:A aggressor:2 0.3  // receiver end", "5 u2:A aggressor:2 0.2:0.3:0.4", r"is a min:typ:max triplet"),
    ("1 u1:X victim:1 12.5", "1 u1:X victim:1 0", r"zero resistance is refused"),
    ("1 u1:X victim:1 12.5", "1 u1:X victim:1 0.0e0", r"zero resistance is refused"),
    ("1 u1:X victim:1 12.5", "1 u1:X victim:1 -12.5", r"resistance -12\.5 is negative"),
    ("1 u1:X victim:1 12.5", "1 u1:X victim:1 1.0:1.1:1.2", r"resistance 1\.0:1\.1:1\.2 is a min:typ:max triplet"),
    ("1 u1:X victim:1 12.5", "1 u1:X 12.5", r"unparsed line in the \*RES of net victim"),
    ("1 u1:X victim:1 12.5", "1 u1:X in 12.5", r"net victim: node in is on net aggressor"),
    ("1 u1:X victim:1 12.5", "1 victim:1 victim:1 12.5", r"resistor from node victim:1 to itself"),
    ("2 victim:1 u2:A 2.5E+1", "2 victim:1 u2:A 2.5E+1\n2 victim:1 u2:A 25", r"\*RES entry 2 is given twice"),
    ("2 victim:1 u2:A 2.5E+1", "2 victim:1 victim:2 2.5E+1",
     r"net victim: resistor to node victim:2, which no pin, \*N node, capacitor or other resistor of the net names"),
    ("2 victim:1 u2:A 2.5E+1", "2 victim:1 u2:A 2.5E+1\n3 victim:2 victim:3 7", r"resistor to node victim:2, which"),
]


@pytest.mark.parametrize("old, new, message, line", [(case + (None,))[:4] for case in BAD_LINES],
                         ids=[case[1] for case in BAD_LINES])
def test_bad_line_fails(tmp_path, old, new, message, line):
    text = GOOD.read_text()
    last_new_line = text[:text.index(old)].count("\n") + 1 + new.count("\n")
    fails_at(variant(tmp_path, old, new), line or last_new_line, message)


def test_dangling_node():
    fails_at(CASES / "dangling_node.spef", "3 lone:2 0.5",
             r"net lone: node lone:2 is dangling, with no resistor path to u1:X")


def test_name_map_index_not_in_the_map(tmp_path):
    path = variant(tmp_path, "*I *6:A I *C 30.0 2.0 *D sg13g2_inv_1", "*I *9:A I", source=MAPPED)
    fails_at(path, "*I *9:A I", r"name-map index \*9 is not in the \*NAME_MAP")


@pytest.mark.parametrize("old, new, message", [
    ("*2 data\\[3\\]", "*2 data\\[3\\]\n*2 other", r"name-map index \*2 is given twice"),
    ("*2 data\\[3\\]", "*2", r"a \*NAME_MAP entry is an index and one name"),
    ("*2 data\\[3\\]", "*2 *3", r"name-map entry \*2 maps to '\*3', which is no name"),
    ("*2 data\\[3\\]", "*2:1 data", r"name-map index \*2:1 is not \*<number>"),
    ("*2 data\\[3\\]", "*2 data\\", r"name 'data\\' ends in a lone backslash"),
    ("2 *3:2 0.00005", "2 *3/2 0.00005", r"'\*3/2' has text after its name-map index"),
    ("2 *3:2 0.00005", "2 *x 0.00005", r"'\*x' is neither a name nor a name-map index"),
    ("*POWER_NETS VDD", "*POWER_NETS", r"\*POWER_NETS names no net"),
    ("*POWER_NETS VDD\n*GROUND_NETS VSS", "*GROUND_NETS VSS\n*POWER_NETS VDD",
     r"\*POWER_NETS comes after \*GROUND_NETS"),
    ("*GROUND_NETS VSS", "*GROUND_NETS *8", r"name-map index \*8 is not in the \*NAME_MAP"),
])
def test_bad_name_map_line_fails(tmp_path, old, new, message):
    text = MAPPED.read_text()
    last_new_line = text[:text.index(old)].count("\n") + 1 + new.count("\n")
    fails_at(variant(tmp_path, old, new, source=MAPPED), last_new_line, message)


# RESISTOR STUBS

STUB = """*D_NET n1 0.5
*CONN
*I u1:X O
*I u2:A I
*CAP
1 u1:X 0.1
2 n1:1 0.3
3 u2:A 0.1
*RES
1 u1:X n1:1 10
2 n1:1 u2:A 10
3 n1:1 n1:2 5
*END

*D_NET n2 0.2
*CONN
*I u3:X O
*CAP
1 u3:X 0.2
*END
"""


@pytest.mark.parametrize("nets", [None, {"n1"}])
def test_internal_node_named_only_by_a_resistor_reads(tmp_path, nets):
    spef = read_spef(small(tmp_path, STUB), nets=nets)
    assert spef.nets["n1"].resistors[-1] == ("n1:1", "n1:2", 5.0)
    assert "n1:2" in spef.nets["n1"].nodes() and "n1:2" not in spef.nets["n1"].ground
    assert spef.not_made == []


@pytest.mark.parametrize("node, message", [
    ("n2:2", r"net n1: node n2:2 is on net n2"),
    ("ghost:2", r"net n1: node ghost:2 is no pin in its \*CONN and no node n1:k"),
    ("u2:B", r"net n1: node u2:B is no pin in its \*CONN and no node n1:k"),
    ("u3:X", r"net n1: node u3:X is on net n2"),
])
def test_resistor_to_a_node_the_net_does_not_define_fails_on_its_own_line(tmp_path, node, message):
    path = small(tmp_path, STUB.replace("3 n1:1 n1:2 5", f"3 n1:1 {node} 5"))
    fails_at(path, f"3 n1:1 {node} 5", message)


@pytest.mark.parametrize("old, new, stub, dangling", [
    ("2 n1:1 u2:A 10", "2 n1:1 n1:3 10", "n1:3", "u2:A"),
    ("2 n1:1 u2:A 10", "2 n1:3 u2:A 10", "n1:3", "u2:A"),
    ("3 u2:A 0.1", "3 u2:A 0.1\n4 n1:9 0.0", "n1:2", "n1:9"),
])
def test_stub_is_blamed_where_the_net_falls_apart(tmp_path, old, new, stub, dangling):
    path = small(tmp_path, STUB.replace(old, new))
    where = next(line for line in path.read_text().split("\n") if line.startswith(("2 n1:", "3 n1:")) and stub in line)
    fails_at(path, where, rf"net n1: resistor to node {stub}, which no pin, \*N node, capacitor or other resistor "
                          rf"of the net names, and node {dangling} is dangling, with no resistor path to u1:X")


def test_net_cut_with_no_stub_is_dangling_where_the_cut_part_begins(tmp_path):
    path = small(tmp_path, STUB.replace("2 n1:1 u2:A 10\n3 n1:1 n1:2 5\n", ""))
    fails_at(path, "*I u2:A I", r"net n1: node u2:A is dangling, with no resistor path to u1:X")
    path = small(tmp_path, STUB.replace("3 n1:1 n1:2 5", "3 n1:1 n1:2 5\n4 n1:2 n1:9 5")
                 .replace("3 u2:A 0.1", "3 u2:A 0.1\n4 n1:8 0.0\n5 n1:9 0.0"))
    fails_at(path, "4 n1:8 0.0", r"net n1: node n1:8 is dangling, with no resistor path to u1:X")


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("keyword", ["*C_UNIT", "*T_UNIT", "*R_UNIT", "*L_UNIT", "*DESIGN", "*DELIMITER"])
def test_missing_header_line(tmp_path, keyword):
    text = GOOD.read_text()
    path = tmp_path / "short.spef"
    path.write_text("\n".join(line for line in text.split("\n") if not line.startswith(keyword + " ")))
    assert fails(path, rf"short\.spef: the SPEF header has no \{keyword} line")


def test_missing_d_net():
    fails(CASES / "no_d_net.spef", r"no_d_net\.spef: the SPEF file holds no \*D_NET section$")


def test_missing_end(tmp_path):
    path = tmp_path / "open.spef"
    path.write_text(GOOD.read_text().removesuffix("*END\n"))
    fails_at(path, "*D_NET aggressor 3.0", r"net aggressor has no \*END")


def test_missing_file(tmp_path):
    fails(tmp_path / "absent.spef", r"^SPEF file .*absent\.spef is missing$")


def test_empty_file(tmp_path):
    path = tmp_path / "blank.spef"
    path.write_text("// nothing\n\n")
    fails(path, r"blank\.spef: the SPEF file is empty$")


def test_non_utf8_file(tmp_path):
    path = tmp_path / "latin.spef"
    path.write_bytes(GOOD.read_bytes().replace(b"*VENDOR \"none\"", b"*VENDOR \"n\xf6ne\""))
    fails(path, r"latin\.spef:4: the SPEF file is not UTF-8 text \(byte 0xf6\)$")


# DESIGN FLOW

@pytest.mark.parametrize("flow, message", [
    ('"PIN_CAP INPUT_OUTPUT"', r"\*DESIGN_FLOW PIN_CAP INPUT_OUTPUT says that the capacitances include pin capacitance"),
    ('"PIN_CAP INPUT_ONLY"', r"\*DESIGN_FLOW PIN_CAP INPUT_ONLY says"),
    ('"PIN_CAP BOGUS"', r"\*DESIGN_FLOW setting 'PIN_CAP BOGUS' is not one the reader knows"),
    ('"NAME_SCOPE LOCAL" "NO_SUCH_FLAG"', r"\*DESIGN_FLOW setting 'NO_SUCH_FLAG' is not one the reader knows"),
    ('"ROUTING_CONFIDENCE"', r"\*DESIGN_FLOW setting 'ROUTING_CONFIDENCE' is not one the reader knows"),
])
def test_design_flow_settings_that_change_the_values_fail(tmp_path, flow, message):
    text = (CASES / "two_nets_ff.spef").read_text()
    path = tmp_path / "flow.spef"
    path.write_text(text.replace('*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS"', f"*DESIGN_FLOW {flow}"))
    with pytest.raises(NetError, match=rf"flow\.spef:7: {message}"):
        read_spef(path)


@pytest.mark.parametrize("flow", ['"PIN_CAP NONE" "NAME_SCOPE FLAT"', '"ROUTING_CONFIDENCE 100"',
                                  '"SLEW_THRESHOLDS 0.1 0.9" "FULL_CONNECTIVITY" "NETLIST_TYPE_VERILOG"'])
def test_design_flow_settings_that_leave_the_values_read(tmp_path, flow):
    text = (CASES / "two_nets_ff.spef").read_text()
    path = tmp_path / "flow.spef"
    path.write_text(text.replace('*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS"', f"*DESIGN_FLOW {flow}"))
    assert set(read_spef(path).nets) == set(read_spef(CASES / "two_nets_ff.spef").nets)
