from pathlib import Path

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech.rcx import rcx_rules_path, read_rcx_rules

CASES = Path(__file__).parent / "cases" / "nets" / "tech"


@pytest.fixture(scope="module")
def rules():
    path = rcx_rules_path()
    assert path is not None, "the flow's rcx_patterns.rules is not on this machine"
    return read_rcx_rules(path)


# FLOW RULES

def test_metal2_over_substrate(rules):
    assert rules.width("Metal2") == 0.2
    coupling, fringe = rules.side("Metal2", "substrate", 0.21)
    assert coupling == pytest.approx(117.597) and fringe == pytest.approx(16.2371)
    coupling, fringe = rules.side("Metal2", "substrate", 0.42)
    assert coupling == 0.0 and fringe == pytest.approx(84.2924)


def test_between_rows_is_linear(rules):
    coupling, fringe = rules.side("Metal2", "substrate", 0.315)
    assert coupling == pytest.approx(117.597 / 2)
    assert fringe == pytest.approx((16.2371 + 84.2924) / 2)


def test_beyond_last_row_takes_last_row(rules):
    assert rules.side("Metal2", "substrate", 2.52) == pytest.approx((0.0, 40.774))
    assert rules.side("Metal2", "substrate", 100.0) == pytest.approx((0.0, 40.774))
    assert rules.side("Metal2", "substrate", float("inf")) == pytest.approx((0.0, 40.774))


def test_below_first_row_fails(rules):
    with pytest.raises(NetError, match=r"Metal2 over substrate: spacing 0\.2099 is not at or above the first row"):
        rules.side("Metal2", "substrate", 0.2099)
    with pytest.raises(NetError, match="spacing nan is not at or above the first row"):
        rules.side("Metal2", "substrate", float("nan"))


def test_every_layer_pair(rules):
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for position, layer in enumerate(names):
        for over in ["substrate"] + names[:position]:
            assert rules.side(layer, over, 100.0)[1] > 0
    assert rules.width("TopMetal1") == 1.64 and rules.width("TopMetal2") == 2.0
    assert rules.side("TopMetal2", "TopMetal1", 2.0) == pytest.approx((61.3143, 34.642))


def test_unknown_pairs_fail(rules):
    with pytest.raises(NetError, match="no rule for Metal1 over Metal2"):
        rules.side("Metal1", "Metal2", 1.0)
    with pytest.raises(NetError, match="no OVER rules for layer 'GatPoly'"):
        rules.width("GatPoly")


# PATH OPTION

def test_path_option(tmp_path, monkeypatch):
    assert rcx_rules_path(CASES / "rcx_small.rules") == CASES / "rcx_small.rules"
    with pytest.raises(NetError, match=r"OpenRCX rules file .*absent\.rules is missing"):
        rcx_rules_path(tmp_path / "absent.rules")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert rcx_rules_path() is None
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert rcx_rules_path() is None
    flow = tmp_path / "platforms" / "ihp-sg13g2"
    flow.mkdir(parents=True)
    (flow / "rcx_patterns.rules").write_text((CASES / "rcx_small.rules").read_text())
    assert rcx_rules_path() == flow / "rcx_patterns.rules"


# SMALL RULE FILES

def test_small_rules_skip_other_blocks():
    rules = read_rcx_rules(CASES / "rcx_small.rules")
    assert set(rules.tables) == {("Metal2", "substrate"), ("Metal2", "Metal1")}
    assert rules.side("Metal2", "Metal1", 0.3) == pytest.approx((80.0, 55.0))
    assert rules.side("Metal2", "substrate", 0.6) == pytest.approx((0.0, 70.0))


@pytest.mark.parametrize("case, message", [
    ("rcx_unknown_block.rules", r"rcx_unknown_block\.rules:13: unknown block keyword 'SIDEOVER'"),
    ("rcx_short_dist.rules", r"rcx_short_dist\.rules:14: DIST table does not hold 3 rows"),
    ("rcx_bad_row.rules", r"rcx_bad_row\.rules:16: '0\.4 0 8e-O5 0\.0002' is not a row of numbers"),
    ("rcx_order.rules", r"rcx_order\.rules:16: spacing 0\.2 is not above the row before"),
    ("rcx_layer_count.rules", r"rcx_layer_count\.rules:5: LayerCount must be 7"),
    ("rcx_no_end.rules", r"rcx_no_end\.rules: END DensityModel is missing"),
    ("rcx_two_widths.rules", r"rcx_two_widths\.rules:11: Metal2 has 2 OVER widths"),
    ("rcx_width_mismatch.rules", r"rcx_width_mismatch\.rules:14: DIST width 0\.4 is not the Metal2 rule width"),
    ("rcx_layer_range.rules", r"rcx_layer_range\.rules:13: layer 8 is outside 1\.\.7"),
    ("rcx_short_row.rules", r"rcx_short_row\.rules:16: row must hold spacing coupling fringe resistance"),
    ("rcx_empty.rules", r"rcx_empty\.rules: the rules file is empty"),
])
def test_bad_rules_fail(case, message):
    with pytest.raises(NetError, match=message):
        read_rcx_rules(CASES / case)


def test_missing_rules_fail(tmp_path):
    with pytest.raises(NetError, match=r"OpenRCX rules file .*absent\.rules is missing"):
        read_rcx_rules(tmp_path / "absent.rules")


# RESOVER RESISTANCE

def test_flow_resistance_takes_one_width_per_layer(rules):
    # 0.00044 ohm/nm is 0.44 ohm/um, so 2 mm of Metal2 reads 880 ohm whatever its width
    assert rules.resistance("Metal2") == pytest.approx(0.44, rel=1e-12)
    assert rules.resistance("Metal1") == pytest.approx(0.6875, rel=1e-12)
    assert rules.resistance("TopMetal2") == pytest.approx(0.00550001, rel=1e-12)


def small_with(tmp_path, old, new):
    text = (CASES / "rcx_small.rules").read_text()
    assert old in text
    path = tmp_path / "changed.rules"
    path.write_text(text.replace(old, new))
    return path


def test_small_rules_resistance(tmp_path):
    rules = read_rcx_rules(CASES / "rcx_small.rules")
    assert rules.resistance("Metal2") == pytest.approx(0.6875, rel=1e-12)
    with pytest.raises(NetError, match=r"rcx_small\.rules: no RESOVER resistance for layer 'Metal3'"):
        rules.resistance("Metal3")


@pytest.mark.parametrize("old, new, message", [
    ("DIST count 1 width 0.2\n0 0.26 0 0.0006875\n",
     "DIST count 2 width 0.2\n0 0.26 0 0.0006875\n0 0.42 0 0.0006876\n",
     r"changed\.rules:14: Metal2 RESOVER rows give 2 resistances, and one is read"),
    ("0 0.26 0 0.0006875", "0 0.26 0 0", r"changed\.rules:14: Metal2 RESOVER resistance 0 is not above 0"),
    ("Metal 2 OVER\n", "Metal 2 RESOVER 0\nDIST count 1 width 0.2\n0 0.26 0 0.0006875\nEND DIST\n\nMetal 2 OVER\n",
     r"changed\.rules:18: Metal2 RESOVER 0 is given twice"),
])
def test_bad_resistance_fails(tmp_path, old, new, message):
    with pytest.raises(NetError, match=message):
        read_rcx_rules(small_with(tmp_path, old, new))
