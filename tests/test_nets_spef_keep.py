import re

import pytest

from ufxtalk.cli import main
from ufxtalk.errors import NetError
from ufxtalk.nets.reduce import grounded_spef, reduce_net
from ufxtalk.nets.spef_reader import read_spef

HEADER = """*SPEF "IEEE 1481-1999"
*DESIGN "chain"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

"""
COUNT = 200


def coupling(first, second):
    return 0.5 if min(first, second) % 2 == 0 else 0.6      # fF, between net first and net second


def chain_text(count=COUNT):
    """Nets n0 to n(count-1) side by side, each coupled to its two neighbours and listing each capacitor."""
    lines = [HEADER.rstrip("\n"), ""]
    for index in range(count):
        net = f"n{index}"
        couplings = []
        if index > 0:
            couplings.append((f"{net}:1", f"n{index - 1}:2", coupling(index - 1, index)))
        if index < count - 1:
            couplings.append((f"{net}:2", f"n{index + 1}:1", coupling(index, index + 1)))
        total = 0.6 + sum(value for _, _, value in couplings)
        lines += [f"*D_NET {net} {total:.6g}", "*CONN", f"*I d{index}:X O *D sg13g2_buf_1",
                  f"*I r{index}:A I *D sg13g2_buf_1", "*CAP",
                  f"1 d{index}:X 0.1", f"2 {net}:1 0.2", f"3 {net}:2 0.2", f"4 r{index}:A 0.1"]
        lines += [f"{number} {own} {other} {value:g}" for number, (own, other, value) in enumerate(couplings, 5)]
        lines += ["*RES", f"1 d{index}:X {net}:1 10", f"2 {net}:1 {net}:2 20", f"3 {net}:2 r{index}:A 10",
                  "*END", ""]
    return "\n".join(lines)


@pytest.fixture
def chain(tmp_path):
    path = tmp_path / "chain.spef"
    path.write_text(chain_text())
    return path


def planted(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


def fails_at(path, where, message, nets, after=0):
    """The read fails in one line that names the file and the line, given by its text or as the line after
    that text, and quotes it."""
    lines = path.read_text().split("\n")
    assert lines.count(where) == 1, where
    number = lines.index(where) + 1 + after
    where = lines[number - 1]
    with pytest.raises(NetError) as caught:
        read_spef(path, nets=nets)
    text = str(caught.value)
    assert "\n" not in text
    assert text.startswith(f"{path}:{number}: "), text
    assert text.endswith(f" in line '{where.strip()}'"), text
    assert re.search(message, text), text


# KEPT NETS

def test_one_net_keeps_its_coupled_nets_and_every_name(chain):
    full = read_spef(chain)
    spef = read_spef(chain, nets={"n100"})
    assert list(spef.nets) == ["n99", "n100", "n101"]
    assert spef.names == full.names and len(spef.names) == COUNT
    assert full.not_made == [] and len(full.names) == COUNT


def test_kept_nets_equal_the_full_read(chain):
    full = read_spef(chain)
    spef = read_spef(chain, nets={"n100"})
    for name in spef.nets:
        assert spef.nets[name] == full.nets[name]
    assert spef.couplings("n100") == full.couplings("n100")
    assert spef.coupling_totals("n100") == full.coupling_totals("n100")
    assert spef.net_of("n101:1") == "n101" and spef.net_of("r99:A") == "n99"
    assert reduce_net(grounded_spef(spef, "n100")) == reduce_net(grounded_spef(full, "n100"))


def test_first_and_last_nets(chain):
    assert list(read_spef(chain, nets={"n0"}).nets) == ["n0", "n1"]
    assert list(read_spef(chain, nets={"n199"}).nets) == ["n198", "n199"]
    assert list(read_spef(chain, nets={"n0", "n199"}).nets) == ["n0", "n1", "n198", "n199"]
    assert read_spef(chain, nets=set()).nets == {}


def test_a_net_not_in_the_file_is_told_from_one_not_kept(chain):
    spef = read_spef(chain, nets={"n100", "ghost"})
    assert "ghost" not in spef.names and "n5" in spef.names and "n5" not in spef.nets
    with pytest.raises(NetError, match=r"chain\.spef: the file holds no net ghost$"):
        spef.net("ghost")
    with pytest.raises(NetError, match=r"chain\.spef:\d+: net n5 is in the file, but this read did not keep it$"):
        spef.couplings("n5")
    with pytest.raises(NetError, match=r"chain\.spef: the file holds no net ghost$"):
        grounded_spef(spef, "ghost")
    with pytest.raises(NetError, match=r"net n5 is in the file, but this read did not keep it$"):
        grounded_spef(spef, "n5")
    with pytest.raises(NetError, match=r"net n99 was kept only as a coupled net"):
        grounded_spef(spef, "n99")
    assert spef.net_of("n98:2") == "n98"
    with pytest.raises(NetError, match=r"node n5:1 is on no net that this read kept$"):
        spef.net_of("n5:1")


def test_checks_that_need_a_net_not_kept_are_listed_as_not_made(chain):
    spef = read_spef(chain, nets={"n100"})
    lines = chain.read_text().split("\n")
    at = {name: lines.index(f"*D_NET {name} {spef.nets[name].total:.6g}") + 1 for name in ("n99", "n101")}
    assert spef.not_made == [
        f"{chain}:{at['n99']}: not made: the check of the other ends of the coupling capacitors from net n99 to "
        f"net n98, because this read did not keep it",
        f"{chain}:{at['n99']}: not made: the check of the *D_NET total of net n99 against its capacitors, because "
        f"net n98, which this read did not keep, may list capacitors to it",
        f"{chain}:{at['n101']}: not made: the check of the other ends of the coupling capacitors from net n101 to "
        f"net n102, because this read did not keep it",
        f"{chain}:{at['n101']}: not made: the check of the *D_NET total of net n101 against its capacitors, because "
        f"net n102, which this read did not keep, may list capacitors to it",
    ]
    assert all("\n" not in line for line in spef.not_made)
    with pytest.raises(NetError, match=r"net n99 was kept only as a coupled net, and net n98, which this read did "
                                       r"not keep, may list capacitors to it"):
        spef.couplings("n99")


def test_a_coupled_net_with_no_other_neighbour_is_checked_in_full(chain):
    spef = read_spef(chain, nets={"n1"})
    assert [line for line in spef.not_made if "net n0 " in line] == []
    assert spef.couplings("n0") == read_spef(chain).couplings("n0")


# COUPLING LISTED BY ONE NET, AHEAD OF THE WANTED NET OR AFTER IT

# ahead_lister lists a capacitor to the pin uw:A of w before w lists its pins, w lists one to
# ahead_listed and one to after_listed, after_lister lists one to the pin uw:X, and apart one to
# ahead_lister only.
ONE_SIDED = HEADER + """*D_NET ahead_lister 0.6
*CONN
*I ua:X O
*CAP
1 ua:X 0.1
2 ahead_lister:1 uw:A 0.5
*RES
1 ua:X ahead_lister:1 1
*END

*D_NET ahead_listed 0.9
*CONN
*I ub:X O
*CAP
1 ub:X 0.5
*RES
1 ub:X ahead_listed:1 1
*END

*D_NET w 2.1
*CONN
*I uw:X O
*I uw:A I
*CAP
1 uw:X 0.2
2 w:1 0.2
3 w:1 ahead_listed:1 0.4
4 w:1 after_listed:1 0.3
*RES
1 uw:X w:1 5
2 w:1 uw:A 5
*END

*D_NET after_lister 0.6
*CONN
*I uc:X O
*CAP
1 uc:X 0.1
2 after_lister:1 uw:X 0.5
*RES
1 uc:X after_lister:1 1
*END

*D_NET after_listed 0.3
*CONN
*I ud:X O
*RES
1 ud:X after_listed:1 1
*END

*D_NET apart 0.1
*CONN
*I ue:X O
*CAP
1 ue:X 0.1
2 ue:X ahead_lister:1 0.0
*END
"""


def test_coupling_listed_by_either_net_keeps_the_other_on_both_sides(tmp_path):
    path = tmp_path / "one_sided.spef"
    path.write_text(ONE_SIDED)
    full = read_spef(path)
    spef = read_spef(path, nets={"w"})
    assert list(spef.nets) == ["ahead_lister", "ahead_listed", "w", "after_lister", "after_listed"]
    for name in spef.nets:
        assert spef.nets[name] == full.nets[name]
    assert spef.couplings("w") == full.couplings("w")
    assert spef.coupling_totals("w") == pytest.approx({"ahead_lister": 0.5, "ahead_listed": 0.4,
                                                       "after_lister": 0.5, "after_listed": 0.3})
    assert spef.not_made == [
        f"{path}:{spef.nets['ahead_lister'].line}: not made: the check of the *D_NET total of net ahead_lister "
        f"against its capacitors, because net apart, which this read did not keep, may list capacitors to it"]


@pytest.mark.parametrize("apart", ["2 ue:X ahead_lister:2 0.0\n", ""])
def test_a_resistor_stub_reads_whichever_nets_are_kept(tmp_path, apart):
    path = tmp_path / "one_sided.spef"
    path.write_text(ONE_SIDED.replace("2 ue:X ahead_lister:1 0.0\n", apart)
                    .replace("1 ua:X ahead_lister:1 1", "1 ua:X ahead_lister:1 1\n2 ahead_lister:1 ahead_lister:2 1"))
    full = read_spef(path)
    assert full.nets["ahead_lister"].resistors[-1] == ("ahead_lister:1", "ahead_lister:2", 1.0)
    for nets in ({"w"}, {"ahead_lister"}):
        spef = read_spef(path, nets=nets)
        assert spef.nets["ahead_lister"] == full.nets["ahead_lister"]
        assert not any("ahead_lister:2" in line for line in spef.not_made)


# COUPLING TO A PIN LISTED FURTHER ON

# w lists a capacitor to b, and z lists one to TARGET, which is a pin or node of b or y. Net b has the
# port in and the receiver uc:A, and net y the driver uc:X on the same instance and the port out.
SHARED_INSTANCE = {
    "z": """*D_NET z 0.5
*CONN
*I uz:X O
*CAP
1 uz:X 0.3
2 uz:X TARGET 0.2
*END
""",
    "w": """*D_NET w 0.6
*CONN
*I uw:X O
*CAP
1 uw:X 0.2
2 uw:X b:1 0.4
*END
""",
    "b": """*D_NET b BTOTAL
*CONN
*P in I
*I uc:A I
*CAP
1 in 0.1
2 b:1 0.1
3 uc:A 0.2
*RES
1 in b:1 10
2 b:1 uc:A 10
*END
""",
    "y": """*D_NET y YTOTAL
*CONN
*I uc:X O
*P out O
*CAP
1 uc:X 0.1
2 out 0.1
*RES
1 uc:X out 10
*END
""",
}


def shared_instance(tmp_path, target, order, off=1.0):
    """The nets in the given order, with totals that match their capacitors, b's scaled by off."""
    on_b = target in ("uc:A", "in", "b:1")
    totals = {"BTOTAL": f"{(1.0 if on_b else 0.8) * off:.6g}", "YTOTAL": "0.2" if on_b else "0.4"}
    text = HEADER + "\n".join(SHARED_INSTANCE[name] for name in order).replace("TARGET", target)
    for key, value in totals.items():
        text = text.replace(key, value)
    path = tmp_path / "shared.spef"
    path.write_text(text)
    return path


ORDERS = [("z", "w", "b", "y"), ("w", "b", "y", "z")]


@pytest.mark.parametrize("order", ORDERS, ids=["lister first", "lister last"])
@pytest.mark.parametrize("target", ["uc:X", "out"])
def test_a_capacitor_to_another_net_on_the_same_instance_or_to_a_port_is_not_one_to_the_kept_net(
        tmp_path, target, order):
    path = shared_instance(tmp_path, target, order)
    full = read_spef(path)
    spef = read_spef(path, nets={"w"})
    assert list(spef.nets) == [name for name in order if name in ("w", "b")]
    assert spef.not_made == []
    assert spef.couplings("b") == full.couplings("b") == {("b:1", "uw:X"): 0.4}

    # the total of b is checked as the full read checks it
    path = shared_instance(tmp_path, target, order, off=1.0015)
    line = path.read_text().split("\n").index("*D_NET b 0.8012") + 1
    for nets in (None, {"w"}):
        with pytest.raises(NetError, match=rf"shared\.spef:{line}: net b: \*D_NET total 0\.8012 fF differs"):
            read_spef(path, nets=nets)


@pytest.mark.parametrize("order", ORDERS, ids=["lister first", "lister last"])
@pytest.mark.parametrize("target", ["uc:A", "in", "b:1"])
def test_a_capacitor_to_the_kept_net_from_a_net_not_kept_is_not_made(tmp_path, target, order):
    path = shared_instance(tmp_path, target, order)
    assert read_spef(path).coupling_totals("b") == pytest.approx({"w": 0.4, "z": 0.2})
    spef = read_spef(path, nets={"w"})
    line = path.read_text().split("\n").index("*D_NET b 1") + 1
    assert spef.not_made == [
        f"{path}:{line}: not made: the check of the *D_NET total of net b against its capacitors, because net z, "
        f"which this read did not keep, may list capacitors to it"]
    with pytest.raises(NetError, match="net b was kept only as a coupled net, and net z"):
        spef.couplings("b")


@pytest.mark.parametrize("wanted", ["n0", "n1"])
@pytest.mark.parametrize("old, new, kept", [("5 n0:2 n1:1 0.5", "5 n0:2 n1:1 0.5004", 0.5004),
                                            ("5 n1:1 n0:2 0.5", "5 n1:1 n0:2 0.5004", 0.5)])
def test_coupling_listed_twice_keeps_the_first_listing_in_either_order(tmp_path, wanted, old, new, kept):
    path = tmp_path / "twice.spef"
    path.write_text(chain_text(3))
    planted(path, old, new)
    full, spef = read_spef(path), read_spef(path, nets={wanted})
    assert spef.couplings("n0") == full.couplings("n0")
    assert spef.couplings("n0")[("n0:2", "n1:1")] == kept


# FAULTS IN A KEPT NET

@pytest.mark.parametrize("total", ["1.7016", "1.6984"])
def test_total_just_inside_a_tenth_of_a_percent_reads(chain, total):
    planted(chain, "*D_NET n100 1.7\n", f"*D_NET n100 {total}\n")
    assert read_spef(chain, nets={"n100"}).nets["n100"].total == float(total)


@pytest.mark.parametrize("net, total, kept", [("n100", "1.7018", "n100"), ("n100", "1.6982", "n100"),
                                              ("n0", "1.1012", "n1"), ("n0", "1.0988", "n1")])
def test_total_off_by_more_than_a_tenth_of_a_percent_fails(chain, net, total, kept):
    old = {"n100": "1.7", "n0": "1.1"}[net]
    planted(chain, f"*D_NET {net} {old}\n", f"*D_NET {net} {total}\n")
    fails_at(chain, f"*D_NET {net} {total}", rf"net {net}: \*D_NET total {total} fF differs from the sum", {kept})


def test_total_of_a_coupled_net_with_a_lister_not_kept_is_not_made_and_not_passed(chain):
    planted(chain, "*D_NET n101 1.7\n", "*D_NET n101 9.9\n")
    spef = read_spef(chain, nets={"n100"})
    assert any("the check of the *D_NET total of net n101" in line for line in spef.not_made)
    with pytest.raises(NetError, match="kept only as a coupled net"):
        spef.coupling_totals("n101")


def test_dangling_node_fails(chain):
    planted(chain, "4 r100:A 0.1\n", "4 r100:A 0.1\n9 n100:9 0.0\n")
    fails_at(chain, "9 n100:9 0.0", r"net n100: node n100:9 is dangling, with no resistor path to d100:X", {"n100"})


def test_dangling_node_of_a_coupled_net_fails(chain):
    planted(chain, "4 r101:A 0.1\n", "4 r101:A 0.1\n9 n101:9 0.0\n")
    fails_at(chain, "9 n101:9 0.0", r"net n101: node n101:9 is dangling", {"n100"})


def test_coupling_listed_back_with_another_value_fails(chain):
    planted(chain, "5 n101:1 n100:2 0.5", "5 n101:1 n100:2 0.5006")
    with pytest.raises(NetError, match=r"chain\.spef:\d+: net n101 lists the capacitor from n101:1 to n100:2 as "
                                       r"0\.5006 fF and net n100 at line \d+ as 0\.5 fF, more than 0\.1% apart"):
        read_spef(chain, nets={"n100"})


@pytest.mark.parametrize("nets", [{"n100"}, {"n101"}])
def test_coupling_to_a_node_the_kept_net_lacks_fails(chain, nets):
    planted(chain, "6 n100:2 n101:1 0.5", "6 n100:2 n101:7 0.5")
    fails_at(chain, "6 n100:2 n101:7 0.5", r"net n100: coupling capacitor to node n101:7, which is no node of "
                                           r"net n101", nets)


def test_coupling_to_a_net_the_file_does_not_hold_fails(chain):
    planted(chain, "6 n100:2 n101:1 0.5", "6 n100:2 ghost:1 0.5")
    fails_at(chain, "6 n100:2 ghost:1 0.5", r"coupling capacitor to net ghost, which the file does not hold",
             {"n100"})


def test_resistor_to_an_undefined_node_fails_on_its_own_line(chain):
    planted(chain, "2 n100:1 n100:2 20", "2 n100:1 n100:3 20")
    fails_at(chain, "2 n100:1 n100:3 20", r"net n100: resistor to node n100:3, which no pin, \*N node, capacitor "
                                          r"or other resistor of the net names", {"n100"})


@pytest.mark.parametrize("old, new, message", [
    ("3 n100:2 0.2", "3 n100:2 0.1:0.2:0.3", r"capacitance 0\.1:0\.2:0\.3 is a min:typ:max triplet"),
    ("*D_NET n101 1.7", "*D_NET n101 1.6:1.7:1.8", r"total capacitance 1\.6:1\.7:1\.8 is a min:typ:max"),
    ("3 n101:2 r101:A 10", "3 n101:2 r101:A -10", r"resistance -10 is negative"),
])
def test_value_faults_in_kept_nets_fail(chain, old, new, message):
    planted(chain, f"{old}\n", f"{new}\n")
    fails_at(chain, new, message, {"n100"})


def test_unit_fault_fails_whatever_is_kept(chain):
    planted(chain, "*C_UNIT 1 FF", "*C_UNIT 1 FARAD")
    fails_at(chain, "*C_UNIT 1 FARAD", r"\*C_UNIT unit FARAD is none of FF, PF", {"n100"})


def test_value_faults_in_nets_not_kept_are_not_read(chain):
    planted(chain, "*D_NET n5 1.7", "*D_NET n5 9.9")
    planted(chain, "3 n5:2 0.2\n", "3 n5:2 0.1:0.2:0.3\n")
    assert list(read_spef(chain, nets={"n100"}).nets) == ["n99", "n100", "n101"]
    with pytest.raises(NetError, match="triplet"):
        read_spef(chain)


# GARBLED FILES

@pytest.mark.parametrize("old, new, where, message", [
    ("*D_NET n6 1.7", "*D_NET n6 1.7\n*D_NET extra 1.7", "*D_NET extra 1.7",
     r"\*D_NET inside net n6, whose \*END is missing"),
    ("*I r6:A I *D sg13g2_buf_1", "*I r5:A I", "*I r5:A I", r"pin r5:A is listed a second time, first in net n5 at "
                                                           r"line \d+"),
    ("2 n6:1 n6:2 20\n", "2 n6:1 n6:2 20\n*INDUC\n", "*INDUC", r"inductance \(\*INDUC\) is not handled"),
    ("*I r6:A I *D sg13g2_buf_1", "*I r6:A I *D sg13g2_buf_1\n*X", "*X", r"unknown keyword \*X inside net n6"),
    ("5 n6:1 n5:2 0.6", "5 n6:1 n5:2 0.6\n*P n6 I", "*P n6 I", r"\*P lies outside the \*CONN of net n6"),
    ("*I r6:A I *D sg13g2_buf_1", "*I r6:A Q", "*I r6:A Q", r"pin direction Q is none of I, O, B"),
    ("*I r6:A I *D sg13g2_buf_1", "*I r6:A I *D sg13g2_buf_1 *X 1", "*I r6:A I *D sg13g2_buf_1 *X 1",
     r"unknown pin attribute '\*X'"),
    ("*I r6:A I *D sg13g2_buf_1\n*CAP", "*I r6:A I *D sg13g2_buf_1\n*CAP 1", "*CAP 1", r"\*CAP takes nothing after it"),
])
def test_garbled_net_not_kept_fails(chain, old, new, where, message):
    planted(chain, old, new)
    fails_at(chain, where, message, {"n100"})


def test_parts_out_of_order_in_a_net_not_kept_fail(chain):
    planted(chain, "*I r6:A I *D sg13g2_buf_1\n*CAP", "*I r6:A I *D sg13g2_buf_1\n*CAP\n*CAP")
    fails_at(chain, "*I r6:A I *D sg13g2_buf_1", r"\*CAP follows \*CAP in net n6", {"n100"}, after=2)


def test_pin_listed_twice_names_the_first_listing_line(chain):
    planted(chain, "*I r6:A I *D sg13g2_buf_1", "*I r5:A I")
    lines = chain.read_text().split("\n")
    first = lines.index("*I r5:A I *D sg13g2_buf_1") + 1
    fails_at(chain, "*I r5:A I", rf"pin r5:A is listed a second time, first in net n5 at line {first} ", {"n100"})


def test_net_cut_short_fails(chain):
    text = chain.read_text()
    chain.write_text(text[:text.index("*RES\n1 d150:X")])
    fails_at(chain, "*D_NET n150 1.7", r"net n150 has no \*END", {"n100"})


def test_non_utf8_line_of_a_net_not_kept_fails(chain):
    chain.write_bytes(chain.read_bytes().replace(b"*I d7:X O", b"*I d\xf67:X O"))
    lines = chain.read_bytes().split(b"\n")
    number = next(index for index, line in enumerate(lines, 1) if b"\xf6" in line)
    with pytest.raises(NetError, match=rf"chain\.spef:{number}: the SPEF file is not UTF-8 text \(byte 0xf6\)$"):
        read_spef(chain, nets={"n100"})


def test_missing_file_with_nets(tmp_path):
    with pytest.raises(NetError, match=r"SPEF file .*absent\.spef is missing$"):
        read_spef(tmp_path / "absent.spef", nets={"n1"})


# COMMAND LINE

def test_net_command_prints_what_was_not_made(chain, capsys):
    status = main(["net", "--flow-spef", str(chain), "--flow-net", "n100"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert captured.out.startswith(f"net n100 of the flow SPEF {chain}:")
    assert captured.err.splitlines() == read_spef(chain, nets={"n100"}).not_made
    assert len(captured.err.splitlines()) == 4


def test_net_command_tells_a_missing_net(chain, capsys):
    assert main(["net", "--flow-spef", str(chain), "--flow-net", "ghost"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "the flow SPEF holds no net ghost" in err
