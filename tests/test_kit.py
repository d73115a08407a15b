import pytest

from ufxtalk import kit as kitfacts

HEADER = """library (test) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (test) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
}
"""


def facts(text):
    return kitfacts.header_facts(kitfacts.parse_liberty_text(text), "test.lib")


# KIT AND CORNERS

def test_unknown_kit_fails():
    with pytest.raises(kitfacts.KitError, match="unknown kit 'nokit'"):
        kitfacts.open_kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitfacts.KitError, match="PDK_ROOT is not set"):
        kitfacts.open_kit()


def test_corner_table():
    assert kitfacts.corner("tt").mos == "mos_tt" and kitfacts.corner("tt").vdd == 1.2
    assert kitfacts.corner("ss").temp == 125 and kitfacts.corner("ss").iovdd == 3.0
    assert kitfacts.corner("ff").vdd == 1.32 and kitfacts.corner("ff").res == "res_bcs"
    with pytest.raises(kitfacts.KitError, match="unknown corner"):
        kitfacts.corner("nokit")


# HEADER FACTS

def test_stdcell_and_io_headers(kit):
    stdcell = kitfacts.stdcell_header(kit, "tt")
    assert (stdcell.slew_lower_rise, stdcell.slew_upper_fall) == (20, 80)
    assert stdcell.slew_span_rise == pytest.approx(0.6)
    assert stdcell.time_scale == pytest.approx(1e-9)
    assert stdcell.capacitance_scale == pytest.approx(1e-12)
    assert stdcell.nom_voltage == 1.2 and stdcell.nom_temperature == 25
    io = kitfacts.io_header(kit, "tt")
    assert (io.slew_lower_rise, io.slew_upper_rise) == (10, 90)
    assert io.slew_span_fall == pytest.approx(0.8)


def test_header_text_reads():
    header = facts(HEADER)
    assert header.pulling_resistance_unit == "1kohm"
    assert header.operating_conditions == "test"


@pytest.mark.parametrize("name", ["slew_upper_threshold_pct_rise", "time_unit", "nom_voltage",
                                  "slew_derate_from_library"])
def test_missing_header_attribute_is_named(name):
    text = "\n".join(line for line in HEADER.splitlines() if not line.strip().startswith(name + " "))
    with pytest.raises(kitfacts.KitError, match=f"'{name}' is missing"):
        facts(text)


def test_garbled_header_attributes_fail():
    with pytest.raises(kitfacts.KitError, match="not a number"):
        facts(HEADER.replace("nom_voltage : 1.2", "nom_voltage : high"))
    with pytest.raises(kitfacts.KitError, match="not a unit of s"):
        facts(HEADER.replace('time_unit : "1ns"', 'time_unit : "1nV"'))
    with pytest.raises(kitfacts.KitError, match="not a percentage"):
        facts(HEADER.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 100.5"))
    with pytest.raises(kitfacts.KitError, match="not in order"):
        facts(HEADER.replace("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 85"))
    with pytest.raises(kitfacts.KitError, match="capacitive_load_unit"):
        facts(HEADER.replace("capacitive_load_unit (1,pf);", ""))
    with pytest.raises(kitfacts.KitError, match="does not parse"):
        kitfacts.parse_liberty_text(HEADER.replace("{", "", 1), "test.lib")


# CELL FACTS

def test_index_ports_supply_and_area(kit):
    assert kitfacts.pin_supply(kit, "tt", "sg13g2_a21oi_1", "A1") == "vdd"
    assert kitfacts.pin_supply(kit, "ss", "sg13g2_IOPadIn", "pad", library="io") == "iovdd"
    assert kitfacts.subckt_ports(kit, "sg13g2_IOPadIn", library="io") == ("vss", "vdd", "iovss", "iovdd", "p2c", "pad")
    assert kitfacts.cell_area(kit, "sg13g2_IOPadIn", library="io") == pytest.approx(80 * 180)
    slews, loads = kitfacts.cell_index(kit, "tt", "sg13g2_buf_8", "X")
    assert len(slews) == 7 and len(loads) == 7 and loads[-1] == pytest.approx(2.4)
    assert kitfacts.subckt_ports(kit, "sg13g2_a21oi_1") == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    assert kitfacts.cell_area(kit, "sg13g2_buf_8") == pytest.approx(6.24 * 3.78)


def test_unknown_cell_fails(kit):
    with pytest.raises(kitfacts.KitError, match="sg13g2_nocell"):
        kitfacts.cell_area(kit, "sg13g2_nocell")
    with pytest.raises(kitfacts.KitError, match="sg13g2_nocell"):
        kitfacts.pin_supply(kit, "tt", "sg13g2_nocell", "A")
    with pytest.raises(kitfacts.KitError, match="no pin Q"):
        kitfacts.pin_supply(kit, "tt", "sg13g2_buf_8", "Q")
