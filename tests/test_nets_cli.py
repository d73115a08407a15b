from pathlib import Path

import pytest

from ufxtalk.cli import main

CASES = Path(__file__).parent / "cases" / "nets"
RECORDS = sorted(path.name for path in CASES.glob("*.toml"))


def run(capsys, *arguments):
    status = main(["net", *arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_every_case_net_prints_spans_totals_and_compare_at_every_corner(capsys, tmp_path):
    assert len(RECORDS) == 6
    status, out, err = run(capsys, *(str(CASES / name) for name in RECORDS), "--corner", "all", "--compare",
                           "--out", str(tmp_path))
    assert status == 0, err
    for name in RECORDS:
        for corner in ("ff", "ss", "tt"):
            spef = tmp_path / "nets" / corner / name.replace(".toml", ".spef")
            assert f"of {CASES / name} at {corner}, SPEF in {spef}" in out
            assert spef.read_text().startswith(f"// Written by `ufxtalk net {CASES / name} --corner {corner}`")
            assert spef.with_suffix(".v").is_file()
    assert out.count("totals at ") == 18
    assert out.count("driving-point pi at ") == 18 and out.count("Elmore delay from the driver at ") == 18
    assert out.count("compare with the OpenRCX rules") == 18
    assert out.count("Metal2 resistance: rule 0.4400 ohm/um for every width, ours 0.4752 ohm/um at 0.2 um drawn") == 6
    assert "the rules are nominal, and our values below are at ss" in out
    assert "upper on Metal3: the rules hold no coupling across layers" in out


def test_three_aggressor_spans_show_the_shielded_neighbour(capsys):
    status, out, _ = run(capsys, str(CASES / "three_aggressors_m2.toml"))
    assert status == 0
    assert [line for line in out.splitlines() if line.startswith("span ")] == [
        "span 0 to 400 um", "span 400 to 600 um", "span 600 to 1000 um"]
    coupling = {}
    block = None
    for line in out.splitlines():
        if line.startswith("span "):
            block = line
        elif line.strip().startswith("far-victim"):
            coupling[block] = float(line.split()[-1])
    assert coupling["span 400 to 600 um"] < 0.4 * coupling["span 600 to 1000 um"]


def test_network_option_prints_every_element(capsys):
    status, out, _ = run(capsys, str(CASES / "over_metal1_m2.toml"), "--network")
    assert status == 0
    assert "network at tt" in out
    assert "victim:0" in out and "victim_receiver1:B1" in out


def test_missing_rules_file_fails_in_one_line(capsys):
    status, _, err = run(capsys, str(CASES / "buf8_m2_1mm.toml"), "--compare", "--rules", "nowhere.rules")
    assert status == 1
    assert err.count("\n") == 1 and "nowhere.rules is missing" in err


def test_absent_flow_rules_are_said_in_one_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    status, out, _ = run(capsys, str(CASES / "buf8_m2_1mm.toml"), "--compare")
    assert status == 0
    lines = [line for line in out.splitlines() if line.startswith("compare")]
    assert lines == ["compare: no OpenRCX rules file given and none in the flow's platform folder, "
                     "so no rule values are printed"]


def test_bad_record_fails_in_one_line(capsys, tmp_path):
    record = tmp_path / "bad.toml"
    record.write_text((CASES / "buf8_m2_1mm.toml").read_text().replace('layer = "Metal2"', 'layer = "Metal9"', 1))
    status, _, err = run(capsys, str(record))
    assert status == 1
    assert err.count("\n") == 1 and "Metal9" in err


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        main(["net", str(CASES / "buf8_m2_1mm.toml"), "--corner", "nokit"])


def test_compare_without_a_rule_table_prints_our_values_and_one_line(capsys, tmp_path):
    record = tmp_path / "over_poly.toml"
    text = (CASES / "over_metal1_m2.toml").read_text().replace('below = "Metal1"', 'below = "GatPoly"')
    record.write_text(text)
    status, out, _ = run(capsys, str(record), "--compare")
    assert status == 0
    assert "totals at tt" in out
    lines = [line for line in out.splitlines() if line.startswith("compare")]
    assert len(lines) == 1 and "hold no table of Metal2 over GatPoly" in lines[0]


def test_two_records_of_one_name_are_a_usage_error(capsys, tmp_path):
    (tmp_path / "other").mkdir()
    copy = tmp_path / "other" / "buf8_m2_1mm.toml"
    copy.write_text((CASES / "buf8_m2_1mm.toml").read_text())
    with pytest.raises(SystemExit) as stop:
        run(capsys, str(CASES / "buf8_m2_1mm.toml"), str(copy), "--out", str(tmp_path))
    err = capsys.readouterr().err
    assert stop.value.code == 2
    assert err.startswith("usage: ") and "would both write buf8_m2_1mm.spef, so rename one of them" in err
