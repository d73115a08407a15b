from types import SimpleNamespace

import pytest

from ufxtalk import kit as kitfacts
from ufxtalk.characterise.cell import DRIVERS, cell_spec
from ufxtalk.characterise.fields import DeckFields
from ufxtalk.characterise.nldm import sides_of
from ufxtalk.errors import CharacterisationError, KitError


# DRIVER SPECS FROM THE KIT

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_driver_reads_at_every_corner(kit, corner):
    for name in DRIVERS:
        spec = cell_spec(kit, corner, name)
        assert spec.arcs and spec.loads[-1] >= spec.max_capacitance


def test_arcs_of_the_drivers(kit):
    arcs = {name: [(arc.related, arc.timing_type, arc.timing_sense) for arc in cell_spec(kit, "tt", name).arcs]
            for name in DRIVERS}
    assert arcs["sg13g2_mux2_1"] == [("A0", "combinational", "positive_unate"),
                                     ("A1", "combinational", "positive_unate"),
                                     ("S", "combinational", "non_unate")]
    assert arcs["sg13g2_ebufn_2"] == [("A", "combinational", "positive_unate"),
                                      ("TE_B", "three_state_enable", "negative_unate"),
                                      ("TE_B", "three_state_disable", "positive_unate")]
    assert arcs["sg13g2_IOPadIn"] == [("pad", "combinational", "positive_unate")]


def test_mux_select_has_a_side_state_of_each_sense(kit):
    spec = cell_spec(kit, "tt", "sg13g2_mux2_1")
    sides = sides_of(next(arc for arc in spec.arcs if arc.related == "S"))
    assert sorted((side.when(), side.sense) for side in sides) == [
        ("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]


def test_three_state_sides_have_one_edge_each(kit):
    spec = cell_spec(kit, "tt", "sg13g2_ebufn_2")
    enable, disable = (sides_of(arc) for arc in spec.arcs if arc.related == "TE_B")
    assert sorted((side.when(), side.edges) for side in enable) == [
        ("!A", (("fall", "fall"),)), ("A", (("rise", "fall"),))]
    assert sorted((side.when(), side.edges) for side in disable) == [
        ("!A", (("rise", "rise"),)), ("A", (("fall", "rise"),))]
    assert spec.three_state.to_liberty() == "TE_B"


def test_pad_swings_to_iovdd_and_its_load_axis_reaches_max_capacitance(kit):
    spec = cell_spec(kit, "tt", "sg13g2_IOPadIn")
    assert spec.swings == {"pad": "iovdd"}
    assert spec.max_capacitance == 1.3 and spec.loads[-1] == 1.3 and 0.24 in spec.loads
    assert cell_spec(kit, "tt", "sg13g2_buf_8").swings == {"A": "vdd"}


# IO DECKS

def test_io_deck_loads_the_thick_oxide_models_and_both_supplies(kit, tmp_path):
    corner = kitfacts.corner("ss")
    spec = cell_spec(kit, "ss", "sg13g2_IOPadIn")
    header = kitfacts.io_header(kit, "ss")
    fields = DeckFields(kit, corner, header, spec, tmp_path / "io.sp")
    deck = fields.bench(title="t", pin="pad", side=(), load="1f", analyses="op")
    assert ".lib cornerMOShv.lib mos_ss\n" in deck and ".lib cornerRES.lib res_wcs\n" in deck
    assert "viovdd iovdd 0 3\n" in deck and f".include {tmp_path / 'io.sp'}\n" in deck
    # 10/90 thresholds span 0.8 of the swing, and the pad swings to iovdd
    assert fields.ramp(0.8) == pytest.approx(1e-9, rel=1e-12, abs=0)
    rising = fields.edge("pad", "rise", "rise")
    assert (rising["v_end"], rising["vin"], rising["vout"]) == pytest.approx((3.0, 1.5, 0.54))
    with pytest.raises(CharacterisationError, match="need the generated netlist"):
        DeckFields(kit, corner, header, spec)


# PIN SUPPLY

def fake_library(tmp_path, related):
    path = tmp_path / "fake.lib"
    path.write_text(f"""library (fake) {{
  cell (io_cell) {{
    pg_pin (iovdd) {{ pg_type : primary_power; }}
    pg_pin (vdd) {{ pg_type : primary_power; }}
    pin (pad) {{ direction : input; related_power_pin : {related}; }}
    pin (core) {{ direction : input; }}
  }}
}}
""")
    return SimpleNamespace(liberty=lambda corner, library: path)


def test_pin_supply_follows_related_power_pin(tmp_path):
    kit = fake_library(tmp_path, "iovdd")
    assert kitfacts.pin_supply(kit, "tt", "io_cell", "pad", library="io") == "iovdd"
    assert kitfacts.pin_supply(kit, "tt", "io_cell", "core", library="io") == "vdd"


def test_pin_supply_that_is_no_pg_pin_fails(tmp_path):
    kit = fake_library(tmp_path / "", "vddx")
    with pytest.raises(KitError, match="related_power_pin vddx, which is no pg_pin"):
        kitfacts.pin_supply(kit, "tt", "io_cell", "pad", library="io")
    with pytest.raises(KitError, match="has no pin nopin"):
        kitfacts.pin_supply(kit, "tt", "io_cell", "nopin", library="io")
