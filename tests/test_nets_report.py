import re
from pathlib import Path

import pytest

from ufxtalk.cli import main
from ufxtalk.nets.report import flow_pin_keys, flow_pins
from ufxtalk.nets.spef_reader import SpefPin, read_spef

CASES = Path(__file__).parent / "cases" / "nets"
RECORD = CASES / "three_aggressors_m2.toml"
FLOW = CASES / "flow" / "three_aggressors_m2_flow.spef"
HAND = CASES / "spef" / "two_nets_ff.spef"
OURS = "against ours driver victim_driver:X and receiver victim_receiver1:D"


def run(capsys, *arguments):
    status = main(["net", *arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table(out, *header):
    """Rows of the table whose header starts with the given words, whole."""
    lines = out.splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.startswith("  ") and tuple(line.split()[:len(header)]) == header)
    found = []
    for line in lines[start + 1:]:
        words = line.split()
        if not line.startswith("  ") or words[0] == header[0]:
            break
        found.append(words)
    return found


def first_words(rows):
    return {words[0]: words[1:] for words in rows}


def edited_flow(tmp_path, edits, text=None):
    text = FLOW.read_text() if text is None else text
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "flow.spef"
    path.write_text(text)
    return path


# FLOW NETS BY NAME AND PINS

def test_a_net_of_our_name_with_other_pins_is_not_set_beside_ours(capsys):
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(HAND))
    assert status == 0, err
    assert (f"  net victim: the names match and the pins do not (flow driver u1:X and receiver u2:A {OURS}), "
            f"so nothing of it is compared") in out.splitlines()
    flow_part = out[out.index("flow SPEF "):]
    assert "37.50" not in flow_part and "R ohm flow" not in flow_part and "C1 fF flow" not in flow_part


PORTS = "*PORTS\nin I\nout O\n\n*D_NET *1"


@pytest.mark.parametrize("edits, flow", [
    ([("*3:D", "*3:Q")], "driver victim_driver:X and receiver victim_receiver1:Q"),
    ([("*2:X", "*2:Y")], "driver victim_driver:Y and receiver victim_receiver1:D"),
    ([("*I *2:X O", "*I *2:X I"), ("*I *3:D I", "*I *3:D O")],
     "driver victim_receiver1:D and receiver victim_driver:X"),
    ([("*I *3:D I", "*I *3:D B")], "driver victim_driver:X and bidirectional victim_receiver1:D"),
    ([("*I *3:D I", "*I *3:D O")], "drivers victim_driver:X, victim_receiver1:D"),
    ([("*I *3:D I", "*I *3:D I\n*I *3:Q I"), ("102 *1:100 *3:D 9", "102 *1:100 *3:D 9\n103 *1:100 *3:Q 9")],
     "driver victim_driver:X and receivers victim_receiver1:D, victim_receiver1:Q"),
    ([("*D_NET *1", PORTS), ("*I *2:X O *D sg13g2_buf_8", "*P in I"), ("*2:X", "in")],
     "driver in and receiver victim_receiver1:D"),
    ([("*D_NET *1", PORTS), ("*I *3:D I", "*P out O"), ("*3:D", "out")],
     "driver victim_driver:X and receiver out"),
])
def test_pins_must_match_by_name_and_role(capsys, tmp_path, edits, flow):
    path = edited_flow(tmp_path, edits)
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(path))
    assert status == 0, err
    line = f"  net victim: the names match and the pins do not (flow {flow} {OURS}), so nothing of it is compared"
    assert line in out.splitlines()
    assert [words[0] for words in table(out, "net", "R", "ohm", "flow")] == ["near", "far", "right"]
    assert [words[0] for words in table(out, "net", "C1", "fF", "flow")] == ["near", "far", "right"]


def test_matching_pins_are_set_beside_ours(capsys):
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(FLOW))
    assert status == 0, err
    assert "the names match and the pins do not" not in out
    assert [words[0] for words in table(out, "net", "R", "ohm", "flow")] == ["victim", "near", "far", "right"]
    assert first_words(table(out, "net", "C1", "fF", "flow"))["victim"][0] == "34.590"


def flow_with_delimiter(tmp_path, delimiter, edits=()):
    text = FLOW.read_text()
    assert text.count("*DELIMITER :") == 1
    text = re.sub(r"(\*\d+):", rf"\1{delimiter}", text.replace("*DELIMITER :", f"*DELIMITER {delimiter}"))
    return edited_flow(tmp_path, edits, text)


@pytest.mark.parametrize("delimiter", ["|", ".", "/"])
def test_pins_match_whatever_the_flow_delimiter(capsys, tmp_path, delimiter):
    divider = "." if delimiter == "/" else "/"
    path = flow_with_delimiter(tmp_path, delimiter, [("*DIVIDER /", f"*DIVIDER {divider}")])
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(path))
    assert status == 0, err
    assert "the names match and the pins do not" not in out
    _, reference, _ = run(capsys, str(RECORD), "--flow-spef", str(FLOW))
    for header in (("net", "R", "ohm", "flow"), ("net", "C1", "fF", "flow")):
        assert table(out, *header) == table(reference, *header)
        assert [words[0] for words in table(out, *header)] == ["victim", "near", "far", "right"]


def test_flow_pins_that_differ_are_printed_in_the_flow_spelling(capsys, tmp_path):
    path = flow_with_delimiter(tmp_path, "|", [("*3|D", "*3|Q")])
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(path))
    assert status == 0, err
    assert (f"  net victim: the names match and the pins do not (flow driver victim_driver|X and receiver "
            f"victim_receiver1|Q {OURS}), so nothing of it is compared") in out.splitlines()


def test_pin_keys_split_instance_pins_and_keep_ports_whole():
    pins = [SpefPin("in", "P", "I", None, 1), SpefPin("u1|X", "I", "O", None, 2), SpefPin("a:b|A", "I", "I", None, 3),
            SpefPin("u2|X", "P", "O", None, 4)]
    net = read_spef(HAND).nets["victim"]
    net.pins = pins
    assert flow_pin_keys(net, "|") == {(None, "in", "driver"), ("u1", "X", "driver"), ("a:b", "A", "receiver"),
                                       (None, "u2|X", "receiver")}


def test_ports_take_the_role_grounded_spef_gives_them():
    pins = [SpefPin("in", "P", "I", None, 1), SpefPin("out", "P", "O", None, 2),
            SpefPin("u1:X", "I", "O", None, 3), SpefPin("u2:A", "I", "I", None, 4), SpefPin("u3:Z", "I", "B", None, 5)]
    net = read_spef(HAND).nets["victim"]
    net.pins = pins
    assert flow_pins(net) == {("in", "driver"), ("out", "receiver"), ("u1:X", "driver"), ("u2:A", "receiver"),
                              ("u3:Z", "bidirectional")}


def test_a_garbled_pin_of_the_flow_fails_in_one_line(capsys, tmp_path):
    path = edited_flow(tmp_path, [("*I *3:D I", "*I *3:D X")])
    status, _, err = run(capsys, str(RECORD), "--flow-spef", str(path))
    assert status == 1
    assert err.count("\n") == 1 and f"{path}:35" in err


# CORNERS

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_flow_file_is_said_to_name_no_corner(capsys, corner):
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(FLOW), "--corner", corner)
    assert status == 0, err
    assert (f"flow SPEF {FLOW} names no corner (a SPEF carries none), so its values are set beside ours "
            f"at {corner} as they are (ours, from the record, are used)") in out.splitlines()


def test_all_corners_print_tt_ss_ff(capsys, tmp_path):
    record = CASES / "buf8_m2_1mm.toml"
    status, out, err = run(capsys, str(record), "--corner", "all", "--out", str(tmp_path))
    assert status == 0, err
    heads = [line.split(" at ")[1].split(",")[0] for line in out.splitlines() if line.startswith("net ")]
    assert heads == ["tt", "ss", "ff"]


# SPANS

def test_every_centre_in_the_spans_table_is_a_number(capsys):
    status, out, err = run(capsys, str(RECORD))
    assert status == 0, err
    lines = out.splitlines()
    centres = {}
    for number, line in enumerate(lines):
        if line.startswith("  wire "):
            for row in lines[number + 1:]:
                words = row.split()
                if not row.startswith("  ") or words[0] == "coupling":
                    break
                centres.setdefault(words[0], set()).add(float(words[3]))
    assert centres["victim"] == {0.0}
    assert centres["near"] == {-0.41} and centres["right"] == {0.41} and centres["far"] == {-0.82}


# PIN NAMES

def test_every_table_names_pins_as_the_spef_does(capsys, tmp_path):
    record = CASES / "iopadin_m2_2mm.toml"
    status, out, err = run(capsys, str(record), "--network", "--out", str(tmp_path))
    assert status == 0, err
    spef = read_spef(tmp_path / "nets" / "tt" / "iopadin_m2_2mm.spef")
    pins = {pin.name for net in spef.nets.values() for pin in net.pins}
    nodes = {node for net in spef.nets.values() for node in net.nodes()}
    assert "pad_in_driver:p2c" in pins and "pad_in_receiver2:RESET_B" in pins

    rows = table(out, "kind", "node")
    assert len(rows) > 600
    for row in rows:
        if row[0] == "pin":
            assert row[1] in pins
        else:
            assert row[1] in nodes and (row[2] == "0" or row[2] in nodes), row
    assert {row[1] for row in rows if row[0] == "pin"} == pins

    drivers = [words[1] for words in table(out, "net", "driver")]
    receivers = [words[1] for words in table(out, "net", "receiver")]
    assert set(drivers) | set(receivers) == pins
    table_lines = [line for line in out.splitlines() if line.startswith("  ")]
    assert not [line for line in table_lines if "/" in line.replace("aF/um", "")]
    assert "pad_in:0" not in out
