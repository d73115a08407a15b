import subprocess
import sys
from pathlib import Path

import pytest

from test_nets_samples import same, tokens
from ufxtalk.cli import main
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.nets.record import kit_tech, load_record
from ufxtalk.nets.reduce import grounded, grounded_spef, reduce_net
from ufxtalk.nets.section import solve_section
from ufxtalk.nets.spef_reader import read_spef

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "nets"
FLOW = CASES / "flow" / "three_aggressors_m2_flow.spef"
RECORD = CASES / "three_aggressors_m2.toml"
NO_VERDICT = "no geometry record, so no crosstalk figure or verdict is given"


def run(capsys, *arguments):
    status = main(["net", *arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.fixture(scope="module")
def ours(kit):
    stack, _, _ = kit_tech(kit)
    record = load_record(RECORD, kit)
    return build_network(record, "tt", stack, read_magic_styles(magic_extract_path(kit)), solve_section)


def rows(out, heading):
    """Table rows under the first line that starts with heading, by their first word."""
    lines = out.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(heading))
    found = {}
    for line in lines[start + 2:]:
        if not line.startswith("  "):
            break
        words = line.split()
        found.setdefault(words[0], words[1:])
    return found


# WITHOUT A RECORD

def test_flow_net_without_its_record_gives_no_verdict(capsys):
    status, out, err = run(capsys, "--flow-spef", str(FLOW), "--flow-net", "victim")
    assert status == 0, err
    assert out.splitlines()[0] == (f"net victim of the flow SPEF {FLOW}: {NO_VERDICT}, "
                                   f"and its base comes from the flow SPEF as it is")
    flow = reduce_net(read_spef_grounded("victim"))
    pi = rows(out, "driving-point pi of the flow SPEF")["victim"]
    assert pi[1:4] == [f"{flow.c1:.3f}", f"{flow.r:.2f}", f"{flow.c2:.3f}"]
    assert "coupling" not in out.lower().replace("coupling grounded", "")
    assert "pass" not in out.lower()


def read_spef_grounded(name):
    return grounded_spef(read_spef(FLOW), name)


def test_the_flow_misses_coupling_beyond_minimum_spacing(ours):
    # R30: far lies 0.62 um from the victim, where the flow's rules hold no coupling
    flow = read_spef(FLOW)
    assert "far" not in flow.coupling_totals("victim")
    assert ours.totals()["victim"].coupling["far"] > 20.0
    assert flow.coupling_totals("victim")["near"] > 0


# WITH ITS RECORD

def test_flow_spef_with_its_record_takes_every_value_from_the_record(capsys, ours):
    status, out, err = run(capsys, str(RECORD), "--flow-spef", str(FLOW))
    assert status == 0, err
    assert NO_VERDICT not in out
    totals = ours.totals()

    # R32: the flow's resistance is printed beside ours, and ours is used
    beside = rows(out, "flow SPEF ")
    assert beside["victim"][:2] == ["458.00", f"{totals['victim'].resistance:.2f}"]
    assert float(beside["victim"][1]) / float(beside["victim"][0]) == pytest.approx(0.4752 / 0.44, rel=0.01)
    assert beside["far"][5] == f"{sum(totals['far'].coupling.values()):.2f}"

    # the pi and Elmore tables are the record's
    pi = rows(out, "driving-point pi at tt")
    elmore = rows(out, "Elmore delay from the driver at tt")
    for wire in ours.record.wires:
        reduction = reduce_net(grounded(ours, wire.name))
        assert pi[wire.name][1:4] == [f"{reduction.c1:.3f}", f"{reduction.r:.2f}", f"{reduction.c2:.3f}"]
        assert elmore[wire.name][1] == f"{next(iter(reduction.elmore.values())):.3f}"
    assert elmore["victim"][0] == "victim_receiver1:D" and pi["victim"][0] == "victim_driver:X"


# REFUSALS

def test_a_flow_net_missing_from_the_flow_spef_fails_in_one_line(capsys):
    status, _, err = run(capsys, "--flow-spef", str(FLOW), "--flow-net", "nowhere")
    assert status == 1
    assert err.count("\n") == 1 and "the flow SPEF holds no net nowhere" in err


def test_a_flow_net_that_has_a_record_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as stop:
        run(capsys, str(RECORD), "--flow-spef", str(FLOW), "--flow-net", "victim")
    err = capsys.readouterr().err
    assert stop.value.code == 2
    assert err.startswith("usage: ")
    assert "--flow-net victim has a geometry record, whose values are used, so drop one of them" in err


# GENERATOR

def test_the_flow_style_file_is_what_its_generator_writes(tmp_path):
    written = tmp_path / "flow.spef"
    subprocess.run([sys.executable, str(CASES / "flow" / "make_flow_spef.py"), str(RECORD.relative_to(ROOT)),
                    str(written)], cwd=ROOT, check=True, capture_output=True, timeout=300)
    committed, fresh = tokens(FLOW), tokens(written)
    assert len(committed) == len(fresh)
    for number, (old, new) in enumerate(zip(committed, fresh), 1):
        if old and old[0] == "//":
            continue
        assert len(old) == len(new) and all(map(same, old, new)), f"line {number}: {old} against {new}"


# A SPEF FROM OPENRCX

OPENRCX = CASES / "openrcx" / "top.spef"


def test_openrcx_spef_reads_and_reduces():
    # written by OpenROAD's extract_parasitics and write_spef with the flow's rules (run.tcl)
    spef = read_spef(OPENRCX)
    assert spef.units["C"] == (1.0, "PF") and spef.units["T"] == (1.0, "NS")
    assert list(spef.nets) == ["a", "b", "n1", "n2", "y", "z"]
    assert spef.nets["n1"].total == pytest.approx(0.636029, rel=1e-9)
    assert spef.coupling_totals("y") == {"b": pytest.approx(0.0479124, rel=1e-9)}
    assert spef.coupling_totals("z") == {"a": 0.0, "b": 0.0}
    n1 = grounded_spef(spef, "n1")
    assert (n1.driver, n1.sinks) == ("u1:X", ("u3:A",))
    reduction = reduce_net(n1)
    elmore = 42.9898 * (0.318014 + 0.0296681) + 40.2486 * 0.0296681     # ohm fF, the tree's sum
    assert reduction.elmore["u3:A"] == pytest.approx(elmore * 1e-3, rel=1e-9)
    assert reduction.total == pytest.approx(0.636029, rel=1e-5)
    b = grounded_spef(spef, "b")
    assert (b.driver, b.sinks) == ("b", ("u2:A",))


def test_openrcx_nets_without_records_give_no_verdict(capsys):
    status, out, err = run(capsys, "--flow-spef", str(OPENRCX), "--flow-net", "n1", "--flow-net", "y")
    assert status == 0, err
    assert out.count(NO_VERDICT) == 2
    assert rows(out, "Elmore delay from the driver of the flow SPEF")["n1"] == ["u3:A", "0.016"]


def test_flow_net_names_may_be_escaped_and_repeated(capsys):
    mapped = CASES / "spef" / "name_mapped.spef"
    status, out, err = run(capsys, "--flow-spef", str(mapped), "--flow-net", "data\\[3\\]", "--flow-net", "data[3]")
    assert status == 0, err
    assert out.count(NO_VERDICT) == 1
    assert rows(out, "Elmore delay from the driver of the flow SPEF")["data[3]"] == ["data[3]", "0.000"]
