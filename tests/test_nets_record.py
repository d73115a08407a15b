import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from ufxtalk.errors import NetError
from ufxtalk.tech.lef import MacroPin
from ufxtalk.nets.record import kit_tech, load_record, macro_pins, read_record

CASES = Path(__file__).parent / "cases" / "nets"
BAD = CASES / "bad"


# FAKE KIT

class FakeRule:
    """A LEF spacing table: the last row whose width is below the wider wire, the last column
    whose run is below the parallel run, the first row and column always."""

    def __init__(self, min_width, widths, lengths, spacings):
        self.min_width = min_width
        self.widths = widths
        self.lengths = lengths
        self.spacings = spacings

    def min_spacing(self, width_a, width_b, parallel_length):
        width = max(width_a, width_b)
        row = max(index for index, entry in enumerate(self.widths) if index == 0 or entry < width)
        column = max(index for index, entry in enumerate(self.lengths) if index == 0 or entry < parallel_length)
        return self.spacings[row][column]


METAL = ((0.21, 0.21, 0.21), (0.21, 0.24, 0.24), (0.21, 0.24, 0.60))
RULES = {"Metal1": FakeRule(0.16, (0.0,), (0.0,), ((0.18,),)),
         "Metal2": FakeRule(0.2, (0.0, 0.39, 10.0), (0.0, 1.0, 10.0), METAL),
         "Metal3": FakeRule(0.2, (0.0, 0.39, 10.0), (0.0, 1.0, 10.0), METAL)}

STACK = SimpleNamespace(
    conductors={"Activ": SimpleNamespace(bottom=0.0, top=0.40),
                "GatPoly": SimpleNamespace(bottom=0.40, top=0.56),
                "Metal1": SimpleNamespace(bottom=1.48, top=1.90),
                "Metal2": SimpleNamespace(bottom=2.40, top=2.89),
                "Metal3": SimpleNamespace(bottom=3.92, top=4.41)},
    vias={"Via1": SimpleNamespace(lower="Metal1", upper="Metal2"),
          "Via2": SimpleNamespace(lower="Metal2", upper="Metal3")})

IN, OUT, INOUT = MacroPin("INPUT"), MacroPin("OUTPUT"), MacroPin("INOUT")
POWER, GROUND = MacroPin("INOUT", "POWER"), MacroPin("INOUT", "GROUND")
PINS = {"sg13g2_buf_8": {"A": IN, "X": OUT, "VDD": POWER, "VSS": GROUND},
        "sg13g2_a21oi_1": {"A1": IN, "A2": IN, "B1": IN, "Y": OUT, "VDD": POWER, "VSS": GROUND},
        "sg13g2_IOPadIn": {"p2c": OUT, "pad": INOUT, "vdd": POWER, "vss": GROUND,
                           "iovdd": POWER, "iovss": GROUND},
        "sg13g2_ebufn_2": {"A": IN, "TE_B": IN, "Z": MacroPin("OUTPUT TRISTATE"), "VDD": POWER, "VSS": GROUND},
        "sg13g2_dfrbp_1": {"CLK": MacroPin("INPUT", "CLOCK"), "D": IN, "RESET_B": IN, "Q": OUT, "Q_N": OUT,
                           "VDD": POWER, "VSS": GROUND},
        "analog_cell": {"A": MacroPin("INPUT", "ANALOG"), "Y": MacroPin("OUTPUT", "ANALOG")}}


def buffer(pin):
    return {"cell": "sg13g2_buf_8", "pin": pin, "vias": ["Via1"]}


def base():
    return {
        "victim": {"name": "victim", "layer": "Metal2", "width": 0.2, "length": 1000.0,
                   "driver": buffer("X"),
                   "receivers": [{"cell": "sg13g2_a21oi_1", "pin": "B1", "position": 1000.0}]},
        "aggressor": [
            {"name": "left", "layer": "Metal2", "width": 0.2, "spacing": 0.21, "side": "left",
             "span": [0.0, 1000.0], "length": 1000.0, "driver": buffer("X"), "receiver": buffer("A")},
            {"name": "right", "layer": "Metal2", "width": 0.2, "spacing": 0.21, "side": "right",
             "span": [0.0, 1000.0], "length": 1000.0, "driver": buffer("X"), "receiver": buffer("A")},
        ],
    }


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, (int, float, str)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return "{ " + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + " }"


def toml(data):
    lines = []
    for key, value in data.items():
        if key == "victim" and isinstance(value, dict):
            lines.append("[victim]")
            lines += [f"{field} = {_value(item)}" for field, item in value.items()]
        elif key == "aggressor" and isinstance(value, list) and all(isinstance(item, dict) for item in value):
            for entry in value:
                lines.append("[[aggressor]]")
                lines += [f"{field} = {_value(item)}" for field, item in entry.items()]
        else:
            lines.insert(0, f"{key} = {_value(value)}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def read(tmp_path):
    def read(data):
        path = tmp_path / "net.toml"
        path.write_text(data if isinstance(data, str) else toml(data))
        return read_record(path, STACK, RULES, PINS)
    return read


def refused(read, data, *fragments):
    with pytest.raises(NetError) as raised:
        read(data)
    message = str(raised.value)
    assert "\n" not in message and "net.toml: " in message, message
    for fragment in fragments:
        assert fragment in message, message
    return message


def changed(**edits):
    """The base record with edits keyed victim__FIELD, left__FIELD, right__FIELD or FIELD at the
    top, a value of None deleting the field."""
    data = base()
    for key, value in edits.items():
        owner, _, field = key.rpartition("__")
        target = {"": data, "victim": data["victim"], "left": data["aggressor"][0],
                  "right": data["aggressor"][1]}[owner]
        if value is None:
            del target[field]
        else:
            target[field] = value
    return data


# READING

def test_base_record(read):
    record = read(base())
    assert record.victim.name == "victim" and record.victim.length == 1000.0
    assert record.below == "substrate"
    assert record.victim.driver.vias == ("Via1",) and record.victim.driver.cuts == 1
    assert record.victim.receivers[0].position == 1000.0
    left, right = record.aggressors
    assert left.centre == pytest.approx(-0.41) and right.centre == pytest.approx(0.41)
    assert left.offset == pytest.approx(-0.21) and right.offset == pytest.approx(0.21)
    assert left.lead == 0.0 and left.runs == "along" and left.tail == 0.0
    assert [wire.name for wire in record.wires] == ["victim", "left", "right"]


def test_centres_from_offset_and_stacked(read):
    data = changed(left__spacing=None, left__side=None, left__offset=-0.62,
                   right__spacing=None, right__side=None, right__layer="Metal3", right__width=0.3,
                   right__stacked=True)
    data["aggressor"][1]["driver"]["vias"] = data["aggressor"][1]["receiver"]["vias"] = ["Via1", "Via2"]
    left, right = read(data).aggressors
    assert left.centre == pytest.approx(-(0.1 + 0.62 + 0.1))
    assert right.centre == 0.0 and right.offset is None
    data["aggressor"][1].pop("stacked")
    data["aggressor"][1]["offset"] = 0.42
    assert read(data).aggressors[1].centre == pytest.approx(0.1 + 0.42 + 0.15)


def test_optional_fields(read):
    data = changed(victim__below="Metal1", left__lead=5.0, left__length=1010.0, left__runs="against")
    data["victim"]["driver"]["cuts"] = 2
    data["victim"]["receivers"].append({"cell": "sg13g2_buf_8", "pin": "A", "position": 400})
    record = read(data)
    assert record.below == "Metal1"
    assert record.aggressors[0].lead == 5.0 and record.aggressors[0].tail == pytest.approx(5.0)
    assert record.aggressors[0].runs == "against"
    assert record.victim.driver.cuts == 2
    assert record.victim.receivers[1].position == 400.0
    assert record.victim.receivers[1].vias == ()


# FILES

def test_missing_file(tmp_path):
    with pytest.raises(NetError, match="record .*absent.toml is missing"):
        read_record(tmp_path / "absent.toml", STACK, RULES, PINS)


@pytest.mark.parametrize("name, fragment", [
    ("not_toml.toml", "not TOML"),
    ("narrow.toml", "aggressor 'left' width 0.19 um is below Metal2's minimum 0.2 um in the tech LEF"),
    ("unknown_field.toml", "victim 'victim' has an unknown field 'thickness'"),
    ("missing_field.toml", "aggressor 'right' has no field 'span'"),
    ("overlap.toml", "aggressor 'left' and aggressor 'inner' overlap on Metal2"),
    ("no_aggressor.toml", "the record has no [[aggressor]]"),
    ("below_activ.toml", "victim 'victim' below 'Activ' must be 'substrate' or one of GatPoly, Metal1"),
    ("driver_input.toml", "victim 'victim' driver pin 'A1' of sg13g2_a21oi_1 is an input in the kit's LEF, "
                          "not an output"),
])
def test_bad_record_files(name, fragment):
    path = BAD / name
    with pytest.raises(NetError) as raised:
        read_record(path, STACK, RULES, PINS)
    message = str(raised.value)
    assert message.startswith(f"{path}: ") and "\n" not in message
    assert fragment in message, message


def refusal(path):
    with pytest.raises(NetError) as raised:
        read_record(path, STACK, RULES, PINS)
    return str(raised.value)


def test_latin1_byte_names_line_and_offset():
    path = BAD / "latin1.toml"
    assert path.read_bytes()[3] == 0xE9
    assert refusal(path) == f"{path} line 1: byte 0xE9 at offset 3 is not UTF-8"


@pytest.mark.parametrize("data, line, offset", [
    (b"\xa9", 1, 0),
    (b"[victim]\n\n# r\xe9seau\n", 3, 13),
    (b"[victim]\nname = \"a\xff\"\n", 2, 18),
])
def test_non_utf8_byte_anywhere_names_line_and_offset(tmp_path, data, line, offset):
    path = tmp_path / "record.toml"
    path.write_bytes(data)
    byte = data[offset]
    assert byte >= 0x80
    assert refusal(path) == f"{path} line {line}: byte 0x{byte:02X} at offset {offset} is not UTF-8"


@pytest.mark.parametrize("data", [b"", b"\n", b" \t\r\n\n"])
def test_empty_record_file(tmp_path, data):
    path = tmp_path / "record.toml"
    path.write_bytes(data)
    assert refusal(path) == f"{path}: the file is empty"


def test_record_of_one_comment_is_not_empty(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text("# nothing yet\n")
    assert refusal(path) == f"{path}: record has no field 'victim'"


def test_record_path_that_is_a_folder(tmp_path):
    assert refusal(tmp_path) == f"record {tmp_path} is a folder"
    assert refusal(tmp_path / "absent.toml") == f"record {tmp_path / 'absent.toml'} is missing"


# FIELDS

@pytest.mark.parametrize("edits, fragment", [
    ({"victim__width": None}, "victim 'victim' has no field 'width'"),
    ({"victim__driver": None}, "victim 'victim' has no field 'driver'"),
    ({"victim__receivers": None}, "victim 'victim' has no field 'receivers'"),
    ({"left__name": None}, "aggressor 1 has no field 'name'"),
    ({"right__length": None}, "aggressor 'right' has no field 'length'"),
    ({"victim": None}, "record has no field 'victim'"),
])
def test_missing_fields(read, edits, fragment):
    refused(read, changed(**edits), fragment)


def test_missing_pin_fields(read):
    data = base()
    del data["victim"]["driver"]["pin"]
    refused(read, data, "victim 'victim' driver has no field 'pin'")
    data = base()
    del data["victim"]["receivers"][0]["position"]
    refused(read, data, "victim 'victim' receiver 1 has no field 'position'")


def test_unknown_fields_at_every_level(read):
    refused(read, changed(corner="tt"), "record has an unknown field 'corner'")
    refused(read, changed(victim__colour="red"), "victim 'victim' has an unknown field 'colour'")
    refused(read, changed(right__shield=True), "aggressor 'right' has an unknown field 'shield'")
    data = base()
    data["aggressor"][0]["driver"]["slew"] = 0.1
    refused(read, data, "aggressor 'left' driver has an unknown field 'slew'")
    data = base()
    data["victim"]["receivers"][0]["load"] = 0.01
    refused(read, data, "victim 'victim' receiver 1 has an unknown field 'load'")
    data = base()
    data["aggressor"][1]["receiver"]["position"] = 10.0
    refused(read, data, "aggressor 'right' receiver has an unknown field 'position'")


@pytest.mark.parametrize("edits, fragment", [
    ({"victim__width": "0.2"}, "victim 'victim' width must be a number, not a string"),
    ({"victim__length": True}, "victim 'victim' length must be a number, not a boolean"),
    ({"victim__name": 7}, "victim name must be a string, not a number"),
    ({"victim__receivers": {"cell": "sg13g2_buf_8"}}, "receivers must be an array, not a table"),
    ({"victim__receivers": [3]}, "victim 'victim' receiver 1 must be a table, not a number"),
    ({"victim__driver": "sg13g2_buf_8"}, "victim 'victim' driver must be a table, not a string"),
    ({"left__runs": 1}, "aggressor 'left' runs must be a string, not a number"),
    ({"left__span": [0.0, "end"]}, "aggressor 'left' span must be an array of two numbers"),
    ({"left__span": [0.0, 500.0, 1000.0]}, "aggressor 'left' span must be an array of two numbers"),
    ({"left__lead": [1.0]}, "aggressor 'left' lead must be a number, not an array"),
    ({"aggressor": "left"}, "record aggressor must be an array, not a string"),
])
def test_wrong_types(read, edits, fragment):
    refused(read, changed(**edits), fragment)


def test_wrong_types_in_pins(read):
    data = base()
    data["victim"]["driver"]["cuts"] = 2.0
    refused(read, data, "victim 'victim' driver cuts must be a whole number, not a number")
    data = base()
    data["victim"]["driver"]["vias"] = [1]
    refused(read, data, "victim 'victim' driver vias must hold via names, not a number")
    data = base()
    data["victim"]["driver"]["vias"] = "Via1"
    refused(read, data, "victim 'victim' driver vias must be an array, not a string")
    data = changed(right__spacing=None, right__side=None, right__layer="Metal3", right__stacked="yes")
    refused(read, data, "aggressor 'right' stacked must be true or false, not a string")


@pytest.mark.parametrize("edits, fragment", [
    ({"victim__width": math.inf}, "victim 'victim' width is not finite (inf)"),
    ({"victim__length": math.nan}, "victim 'victim' length is not finite (nan)"),
    ({"left__length": -math.inf}, "aggressor 'left' length is not finite (-inf)"),
    ({"left__span": [0.0, math.inf]}, "aggressor 'left' span [0.0, inf] is not finite"),
    ({"right__spacing": math.nan}, "aggressor 'right' spacing is not finite (nan)"),
])
def test_numbers_must_be_finite(read, edits, fragment):
    refused(read, changed(**edits), fragment)


def test_position_must_be_finite(read):
    data = base()
    data["victim"]["receivers"][0]["position"] = math.inf
    refused(read, data, "victim 'victim' receiver 1 position is not finite (inf)")


def test_aggressor_count(read):
    refused(read, changed(aggressor=None), "the record has no [[aggressor]]")
    refused(read, changed(aggressor=[]), "the record has no [[aggressor]]")
    one = base()
    one["aggressor"] = one["aggressor"][:1]
    assert len(read(one).aggressors) == 1

    three = base()
    third = {"name": "third", "layer": "Metal3", "width": 0.2, "stacked": True, "span": [0.0, 1000.0],
             "length": 1000.0, "driver": dict(buffer("X"), vias=["Via1", "Via2"]),
             "receiver": dict(buffer("A"), vias=["Via1", "Via2"])}
    three["aggressor"].append(third)
    assert len(read(three).aggressors) == 3
    four = copy.deepcopy(three)
    four["aggressor"].append({"name": "fourth", "layer": "Metal1", "width": 0.16, "stacked": True,
                              "span": [0.0, 1000.0], "length": 1000.0, "driver": {"cell": "sg13g2_buf_8", "pin": "X"},
                              "receiver": {"cell": "sg13g2_buf_8", "pin": "A"}})
    refused(read, four, "the record has 4 aggressors, more than 3")


def test_names(read):
    refused(read, changed(right__name="left"), "aggressor name 'left' is used by another wire too")
    refused(read, changed(left__name="victim"), "aggressor name 'victim' is used by another wire too")
    refused(read, changed(victim__name="v:1"), "victim name 'v:1' must be letters")
    refused(read, changed(left__name="a/b"), "aggressor 1 name 'a/b' must be letters")
    assert read(changed(left__name="data[3]")).aggressors[0].name == "data[3]"


def test_lengths_and_lead(read):
    refused(read, changed(victim__length=0.0), "victim 'victim' length 0 um must be above 0")
    refused(read, changed(left__length=0.0), "aggressor 'left' length 0 um must be above 0")
    refused(read, changed(left__lead=-0.001, left__length=1010.0), "aggressor 'left' lead -0.001 um must not be below 0")
    refused(read, changed(victim__receivers=[]), "victim 'victim' receivers is empty")


# LEF WIDTH AND SPACING

@pytest.mark.parametrize("owner", ["victim", "left"])
def test_width_limit(read, owner):
    label = "victim 'victim'" if owner == "victim" else "aggressor 'left'"
    refused(read, changed(**{f"{owner}__width": 0.199}),
            f"{label} width 0.199 um is below Metal2's minimum 0.2 um in the tech LEF")
    read(changed(**{f"{owner}__width": 0.2}))


def test_spacing_limit(read):
    message = refused(read, changed(left__spacing=0.209), "aggressor 'left' are 0.209 um apart on Metal2",
                      "below the tech LEF's minimum 0.21 um", "over a 1000 um run")
    assert message.count("victim 'victim'") == 1
    read(changed(left__spacing=0.21))


def test_spacing_follows_width_and_parallel_run(read):
    # A 0.5 um wire needs 0.24 um once the run exceeds 1 um, and the run is the overlap of the spans.
    wide = dict(left__width=0.5, left__spacing=0.23)
    refused(read, changed(**wide), "below the tech LEF's minimum 0.24 um for widths 0.2 and 0.5 um over a 1000 um run")
    read(changed(**dict(wide, left__spacing=0.24)))
    read(changed(**dict(wide, left__span=[10.0, 11.0])))
    refused(read, changed(**dict(wide, left__span=[10.0, 11.5])), "over a 1.5 um run")


def test_spacing_between_aggressors_over_their_common_run(read):
    behind = {"name": "far", "layer": "Metal2", "width": 0.2, "offset": -0.61, "span": [400.0, 1000.0],
              "length": 600.0, "driver": buffer("X"), "receiver": buffer("A")}
    for near_end in (600.0, 400.0):
        data = changed(left__span=[0.0, near_end], left__length=near_end)
        data["aggressor"].append(behind)
        if near_end == 600.0:
            refused(read, data, "aggressor 'left' and aggressor 'far' are 0.2 um apart on Metal2", "over a 200 um run")
        else:
            assert [aggressor.name for aggressor in read(data).aggressors] == ["left", "right", "far"]
    data = changed(left__span=[0.0, 600.0], left__length=600.0)
    data["aggressor"].append(dict(behind, offset=-0.62))
    read(data)


def test_overlap_in_the_cross_section(read):
    data = changed(right__spacing=None, right__side=None, right__offset=-0.35)
    refused(read, data, "aggressor 'left' and aggressor 'right' overlap on Metal2", "centres 0.14 um apart")
    # Touching edges do not overlap, and fall to the spacing rule.
    data = changed(right__spacing=None, right__side=None, right__offset=-0.41)
    refused(read, data, "are 0 um apart on Metal2")
    data = changed(right__spacing=None, right__side=None, right__offset=-0.35, right__span=[0.0, 500.0],
                   left__span=[500.0, 1000.0])
    read(data)


# SPANS

@pytest.mark.parametrize("span, fragment", [
    ([-0.01, 500.0], "span [-0.01, 500] um is outside the victim's [0, 1000] um"),
    ([500.0, 1000.01], "span [500, 1000.01] um is outside the victim's [0, 1000] um"),
    ([500.0, 500.0], "span start 500 um must be below its end 500 um"),
    ([600.0, 500.0], "span start 600 um must be below its end 500 um"),
])
def test_span_limits(read, span, fragment):
    refused(read, changed(left__span=span), f"aggressor 'left' {fragment}")


def test_span_inside_limits(read):
    assert read(changed(left__span=[0.0, 1000.0])).aggressors[0].span == (0.0, 1000.0)
    assert read(changed(left__span=[500.0, 500.001])).aggressors[0].coupled == pytest.approx(0.001)


def test_lead_and_span_within_own_length(read):
    refused(read, changed(left__lead=10.0, left__length=1009.99),
            "aggressor 'left' lead 10 um and span of 1000 um are longer than its own length 1009.99 um")
    assert read(changed(left__lead=10.0, left__length=1010.0)).aggressors[0].tail == 0.0
    refused(read, changed(left__span=[0.0, 500.0], left__length=499.9), "longer than its own length 499.9 um")


@pytest.mark.parametrize("position, good", [(0.0, False), (-1.0, False), (1000.01, False), (0.01, True), (1000.0, True)])
def test_receiver_position(read, position, good):
    data = base()
    data["victim"]["receivers"][0]["position"] = position
    if good:
        assert read(data).victim.receivers[0].position == position
    else:
        refused(read, data, f"victim 'victim' receiver 1 position {position:g} um is outside (0, 1000] um")


# LAYERS

def test_layers_the_itf_lacks(read):
    refused(read, changed(victim__layer="Metal9"), "victim 'victim' layer 'Metal9' is not a conductor of the ITF")
    refused(read, changed(right__layer="Metal9"), "aggressor 'right' layer 'Metal9' is not a conductor of the ITF")
    refused(read, changed(victim__below="Metal9"), "victim 'victim' below 'Metal9' must be 'substrate' or one of "
            "GatPoly, Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2")
    refused(read, changed(victim__below="Metal4"), "victim 'victim' below 'Metal4' is not a conductor of the ITF")
    refused(read, changed(victim__layer="GatPoly"), "layer 'GatPoly' is not a routing layer of the tech LEF")


@pytest.mark.parametrize("below", ["Activ", "activ", "", "Substrate", "Via1"])
def test_planes_the_extraction_lacks(read, below):
    refused(read, changed(victim__below=below), f"victim 'victim' below '{below}' must be 'substrate' or one of")


def metal3(below):
    """The base record moved up to Metal3, its pins through Via1 and Via2."""
    data = changed(victim__layer="Metal3", victim__below=below, left__layer="Metal3", right__layer="Metal3")
    for pin in [data["victim"]["driver"]] + [wire[end] for wire in data["aggressor"] for end in ("driver", "receiver")]:
        pin["vias"] = ["Via1", "Via2"]
    return data


def test_wires_above_the_plane(read):
    assert read(changed(victim__below="Metal1")).below == "Metal1"
    assert read(changed(victim__below="GatPoly")).below == "GatPoly"
    assert read(metal3("Metal2")).below == "Metal2"
    refused(read, changed(victim__below="Metal2"), "victim 'victim' layer Metal2 is on the plane Metal2")
    refused(read, changed(victim__below="Metal3"), "victim 'victim' layer Metal2 is below the plane Metal3")

    data = metal3("Metal2")
    left = data["aggressor"][0]
    left.update(layer="Metal2", offset=-0.21, driver=buffer("X"), receiver=buffer("A"))
    del left["spacing"], left["side"]
    refused(read, data, "aggressor 'left' layer Metal2 is on the plane Metal2")
    left.update(layer="Metal1", width=0.16, driver={"cell": "sg13g2_buf_8", "pin": "X"},
                receiver={"cell": "sg13g2_buf_8", "pin": "A"})
    refused(read, data, "aggressor 'left' layer Metal1 is below the plane Metal2")


# PLACEMENT

@pytest.mark.parametrize("edits, fragment", [
    ({"left__side": None}, "gives spacing without side"),
    ({"left__side": "up"}, "side 'up' must be 'left' or 'right'"),
    ({"left__spacing": 0.0}, "spacing 0 um must be above 0"),
    ({"left__spacing": None}, "gives none of offset, spacing and stacked"),
    ({"left__offset": -0.21}, "gives both offset and spacing"),
    ({"left__stacked": True}, "gives both spacing and stacked"),
    ({"left__spacing": None, "left__side": None, "left__offset": 0.0}, "offset 0 has no side"),
    ({"left__spacing": None, "left__offset": -0.21}, "gives side, which goes with spacing only"),
    ({"left__spacing": None, "left__side": None, "left__stacked": True}, "stacked on the victim's own layer Metal2"),
    ({"left__layer": "Metal3"}, "spacing goes with the victim's layer Metal2 only"),
    ({"left__spacing": None, "left__side": None, "left__layer": "Metal3", "left__stacked": False},
     "stacked must be true when it is given"),
])
def test_placement_errors(read, edits, fragment):
    data = changed(**edits)
    if edits.get("left__layer") == "Metal3":
        data["aggressor"][0]["driver"]["vias"] = data["aggressor"][0]["receiver"]["vias"] = ["Via1", "Via2"]
    refused(read, data, f"aggressor 'left' {fragment}")


def test_placement_on_another_layer(read):
    data = changed(left__spacing=None, left__side=None, left__layer="Metal3", left__offset=0.001)
    data["aggressor"][0]["driver"]["vias"] = data["aggressor"][0]["receiver"]["vias"] = ["Via1", "Via2"]
    assert read(data).aggressors[0].centre == pytest.approx(0.201)
    data["aggressor"][0]["offset"] = -0.42
    assert read(data).aggressors[0].centre == pytest.approx(-0.62)


# PINS

def test_cells_and_pins(read):
    data = base()
    data["victim"]["driver"] = {"cell": "sg13g2_IOPadIn", "pin": "p2c"}
    assert read(data).victim.driver.cell == "sg13g2_IOPadIn"
    data["victim"]["driver"]["cell"] = "sg13g2_buf_16"
    refused(read, data, "victim 'victim' driver cell 'sg13g2_buf_16' is in neither the stdcell nor the IO LEF")
    data = base()
    data["aggressor"][1]["receiver"]["pin"] = "B"
    refused(read, data, "aggressor 'right' receiver pin 'B' is not a pin of sg13g2_buf_8 in the kit's LEF")
    data = base()
    data["victim"]["receivers"].append({"cell": "sg13g2_a21oi_1", "pin": "B1", "position": 500.0,
                                        "instance": "victim_receiver1"})
    refused(read, data, "victim 'victim' has victim_receiver1/B1 twice")


def pin_at(data, end, cell, pin):
    """The base record with one pin changed: victim driver or receiver, or left driver or receiver."""
    owner, role = end.split("_")
    wire = data["victim"] if owner == "victim" else data["aggressor"][0]
    terminal = wire["receivers"][0] if end == "victim_receiver" else wire[role]
    terminal.update(cell=cell, pin=pin)
    terminal.pop("vias", None)
    return data


@pytest.mark.parametrize("end, label", [("victim_driver", "victim 'victim' driver"),
                                        ("left_driver", "aggressor 'left' driver")])
def test_driver_must_drive(read, end, label):
    refused(read, pin_at(base(), end, "sg13g2_a21oi_1", "A1"),
            f"{label} pin 'A1' of sg13g2_a21oi_1 is an input in the kit's LEF, not an output")
    refused(read, pin_at(base(), end, "sg13g2_buf_8", "VDD"),
            f"{label} pin 'VDD' of sg13g2_buf_8 has USE POWER in the kit's LEF, not SIGNAL or CLOCK")
    refused(read, pin_at(base(), end, "analog_cell", "Y"),
            f"{label} pin 'Y' of analog_cell has USE ANALOG in the kit's LEF, not SIGNAL or CLOCK")
    for cell, pin in (("sg13g2_a21oi_1", "Y"), ("sg13g2_ebufn_2", "Z"), ("sg13g2_IOPadIn", "p2c"),
                      ("sg13g2_IOPadIn", "pad")):
        read(pin_at(base(), end, cell, pin))


@pytest.mark.parametrize("end, label", [("victim_receiver", "victim 'victim' receiver 1"),
                                        ("left_receiver", "aggressor 'left' receiver")])
def test_receiver_must_receive(read, end, label):
    refused(read, pin_at(base(), end, "sg13g2_dfrbp_1", "Q"),
            f"{label} pin 'Q' of sg13g2_dfrbp_1 is an output in the kit's LEF, not an input")
    refused(read, pin_at(base(), end, "sg13g2_ebufn_2", "Z"),
            f"{label} pin 'Z' of sg13g2_ebufn_2 is a tristate output in the kit's LEF, not an input")
    refused(read, pin_at(base(), end, "sg13g2_dfrbp_1", "VDD"),
            f"{label} pin 'VDD' of sg13g2_dfrbp_1 has USE POWER in the kit's LEF, not SIGNAL or CLOCK")
    refused(read, pin_at(base(), end, "sg13g2_dfrbp_1", "VSS"), "has USE GROUND")
    refused(read, pin_at(base(), end, "analog_cell", "A"), "has USE ANALOG")
    for cell, pin in (("sg13g2_dfrbp_1", "CLK"), ("sg13g2_dfrbp_1", "D"), ("sg13g2_IOPadIn", "pad")):
        read(pin_at(base(), end, cell, pin))


def test_instances_tell_two_pins_of_one_cell_apart(read):
    data = base()
    data["victim"]["receivers"].append({"cell": "sg13g2_a21oi_1", "pin": "B1", "position": 500.0,
                                        "instance": "u_second"})
    record = read(data)
    assert [receiver.name for receiver in record.victim.receivers] == ["victim_receiver1", "u_second"]
    assert [receiver.given for receiver in record.victim.receivers] == [False, True]
    assert [(wire.driver.name, wire.driver.given) for wire in record.wires] == [
        ("victim_driver", False), ("left_driver", False), ("right_driver", False)]
    assert [aggressor.receiver.name for aggressor in record.aggressors] == ["left_receiver", "right_receiver"]
    data["victim"]["receivers"][-1]["instance"] = "u 2"
    refused(read, data, "instance 'u 2' must be letters")
    data["victim"]["receivers"][-1]["instance"] = "u_second"
    data["aggressor"][1]["receiver"]["instance"] = "u_second"
    refused(read, data, "instance 'u_second' is a sg13g2_buf_8 here and a sg13g2_a21oi_1 elsewhere")


def test_one_pin_joins_one_net(read):
    data = base()
    data["aggressor"][0]["receiver"]["instance"] = "u_shared"
    data["aggressor"][1]["receiver"]["instance"] = "u_shared"
    refused(read, data, "aggressor 'right' and aggressor 'left' both join pin A of instance 'u_shared', "
                        "and a pin joins one net only")
    data = base()
    data["aggressor"][0]["driver"]["instance"] = "victim_driver"
    refused(read, data, "aggressor 'left' and victim 'victim' both join pin X of instance 'victim_driver'")

    # one instance with its input on one net and its output on another
    data = base()
    data["aggressor"][0]["receiver"]["instance"] = "u_chain"
    data["aggressor"][1]["driver"]["instance"] = "u_chain"
    record = read(data)
    assert record.aggressors[0].receiver.name == record.aggressors[1].driver.name == "u_chain"


def test_vias(read):
    data = base()
    data["victim"]["driver"]["vias"] = ["Via7"]
    refused(read, data, "victim 'victim' driver via 'Via7' is not a via of the ITF")
    data["victim"]["driver"]["vias"] = ["Via2"]
    refused(read, data, "victim 'victim' driver via Via2 lands on Metal3, not on the wire's layer Metal2")
    data["victim"]["driver"]["vias"] = ["Via2", "Via1"]
    refused(read, data, "victim 'victim' driver vias Via2 and Via1 do not chain")
    data["victim"]["driver"]["vias"] = []
    refused(read, data, "victim 'victim' driver vias is empty")

    data = metal3("Metal1")
    assert read(data).victim.driver.vias == ("Via1", "Via2")
    data["victim"]["driver"]["vias"] = ["Via1", "Via1"]
    refused(read, data, "vias Via1 and Via1 do not chain (Via1 lands on Metal2, Via1 starts on Metal1)")


def test_cuts(read):
    data = base()
    data["victim"]["driver"]["cuts"] = 0
    refused(read, data, "victim 'victim' driver cuts 0 must be at least 1")
    data["victim"]["driver"]["cuts"] = 1
    assert read(data).victim.driver.cuts == 1
    del data["victim"]["driver"]["vias"]
    refused(read, data, "victim 'victim' driver gives cuts without vias")


# CASE RECORDS ON THE KIT

CASE_RECORDS = sorted(CASES.glob("*.toml"))


def test_six_case_records():
    assert [path.name for path in CASE_RECORDS] == [
        "buf8_m2_1mm.toml", "held_low_m2.toml", "iopadin_m2_2mm.toml", "metal3_beside_m2.toml",
        "over_metal1_m2.toml", "three_aggressors_m2.toml"]
    for path in CASE_RECORDS:
        assert path.read_text().startswith("# "), f"{path.name} does not open with its purpose"


@pytest.mark.parametrize("path", CASE_RECORDS, ids=lambda path: path.stem)
def test_case_record_on_the_kit(path, kit):
    record = load_record(path, kit)
    assert 1 <= len(record.aggressors) <= 3
    assert all(receiver.position <= record.victim.length for receiver in record.victim.receivers)


@pytest.mark.parametrize("path", sorted((CASES / "hand").glob("*.toml")), ids=lambda path: path.stem)
def test_hand_record_on_the_kit(path, kit):
    assert load_record(path, kit).victim.length == 2000.0


def test_case_geometry_on_the_kit(kit):
    three = load_record(CASES / "three_aggressors_m2.toml", kit)
    near, far, right = (three.wire(name) for name in ("near", "far", "right"))
    assert (near.centre, near.span) == (pytest.approx(-0.41), (0.0, 600.0))
    assert (far.centre, far.span) == (pytest.approx(-0.82), (400.0, 1000.0))
    assert right.centre == pytest.approx(0.41)

    beside = load_record(CASES / "metal3_beside_m2.toml", kit)
    metal3 = [aggressor for aggressor in beside.aggressors if aggressor.layer == "Metal3"]
    assert len(metal3) == 1 and abs(metal3[0].centre) == pytest.approx(0.62)
    assert load_record(CASES / "over_metal1_m2.toml", kit).below == "Metal1"
    pad = load_record(CASES / "iopadin_m2_2mm.toml", kit)
    assert sorted(receiver.position for receiver in pad.victim.receivers) == [1500.0, 2000.0]


def test_kit_refuses_a_bad_record(kit):
    with pytest.raises(NetError, match="narrow.toml: aggressor 'left' width 0.19 um is below Metal2's minimum 0.2 um"):
        load_record(BAD / "narrow.toml", kit)


@pytest.fixture(scope="module")
def on_kit(kit, tmp_path_factory):
    def read(data):
        path = tmp_path_factory.mktemp("kit") / "net.toml"
        path.write_text(toml(data))
        return read_record(path, *kit_tech(kit))
    return read


def test_kit_pin_directions(on_kit):
    refused(on_kit, pin_at(base(), "victim_driver", "sg13g2_a21oi_1", "A1"),
            "victim 'victim' driver pin 'A1' of sg13g2_a21oi_1 is an input in the kit's LEF, not an output")
    refused(on_kit, pin_at(base(), "victim_receiver", "sg13g2_dfrbp_1", "Q"),
            "victim 'victim' receiver 1 pin 'Q' of sg13g2_dfrbp_1 is an output in the kit's LEF, not an input")
    refused(on_kit, pin_at(base(), "victim_receiver", "sg13g2_dfrbp_1", "VDD"),
            "victim 'victim' receiver 1 pin 'VDD' of sg13g2_dfrbp_1 has USE POWER in the kit's LEF")
    refused(on_kit, pin_at(base(), "left_driver", "sg13g2_IOPadIn", "iovss"), "has USE GROUND")

    record = on_kit(pin_at(base(), "victim_driver", "sg13g2_IOPadIn", "p2c"))
    assert (record.victim.driver.cell, record.victim.driver.pin) == ("sg13g2_IOPadIn", "p2c")
    on_kit(pin_at(base(), "left_driver", "sg13g2_ebufn_2", "Z"))
    on_kit(pin_at(base(), "victim_receiver", "sg13g2_dfrbp_1", "CLK"))


def test_kit_planes(on_kit):
    # Activ is an ITF conductor of the kit, and still no plane for the extraction.
    refused(on_kit, changed(victim__below="Activ"), "victim 'victim' below 'Activ' must be 'substrate' or one of")
    assert on_kit(changed(victim__below="GatPoly")).below == "GatPoly"
    assert on_kit(changed(victim__below="Metal1")).below == "Metal1"


@pytest.mark.parametrize("name, fragment", [
    ("below_activ.toml", "victim 'victim' below 'Activ' must be 'substrate'"),
    ("driver_input.toml", "victim 'victim' driver pin 'A1' of sg13g2_a21oi_1 is an input in the kit's LEF"),
])
def test_kit_refuses_bad_record_files(kit, name, fragment):
    with pytest.raises(NetError) as raised:
        load_record(BAD / name, kit)
    assert str(raised.value).startswith(f"{BAD / name}: ") and fragment in str(raised.value)


def test_macro_in_two_lefs_fails(tmp_path):
    macro = "MACRO {name}\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND {name}\n"
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    first.write_text(macro.format(name="inverter"))
    second.write_text(macro.format(name="pad"))
    assert set(macro_pins((first, second))) == {"inverter", "pad"}
    second.write_text(macro.format(name="pad") + macro.format(name="inverter"))
    with pytest.raises(NetError, match=r"second\.lef: MACRO inverter is in .*first\.lef too"):
        macro_pins((first, second))


def test_names_take_a_bus_index_at_the_end_only(read):
    for name in ("n[", "a]b", "n[x]", "n[3]x"):
        refused(read, changed(left__name=name), f"name '{name}' must be letters, digits and '_'")
    assert read(changed(left__name="n[3]")).aggressors[0].name == "n[3]"
    data = base()
    data["victim"]["receivers"][0]["instance"] = "u[1"
    refused(read, data, "instance 'u[1' must be letters, digits and '_'")


def test_an_instance_may_not_take_a_wire_name(read):
    data = base()
    data["victim"]["receivers"][0]["instance"] = "left"
    refused(read, data, "victim 'victim' receiver 1 instance 'left' has the name of a wire, and SPEF would read "
                        "its pins as nodes of that net")
    refused(read, changed(left__name="victim_driver"), "instance 'victim_driver' has the name of a wire")


def test_a_given_instance_may_not_take_a_name_made_for_another_pin(read):
    data = base()
    data["victim"]["receivers"][0].update(cell="sg13g2_buf_8", pin="A", instance="left_driver")
    refused(read, data, "victim 'victim' receiver 1 instance 'left_driver' is the name that aggressor 'left' "
                        "driver takes when it names none, so give one of them another instance name")
    # the same name given by the pin it would be made for
    data = base()
    data["victim"]["driver"]["instance"] = "victim_driver"
    assert read(data).victim.driver.name == "victim_driver"


def test_receivers_without_vias_sit_apart(read):
    data = base()
    data["victim"]["receivers"] = [{"cell": "sg13g2_a21oi_1", "pin": "B1", "position": 1000.0},
                                   {"cell": "sg13g2_buf_8", "pin": "A", "position": 1000.0}]
    refused(read, data, "victim 'victim' receivers 1 and 2 both sit at 1000 um without vias, and SPEF names "
                        "one node after one pin only")
    data["victim"]["receivers"][1]["position"] = 999.99
    assert len(read(data).victim.receivers) == 2
    data["victim"]["receivers"][1].update(position=1000.0, vias=["Via1"])
    assert len(read(data).victim.receivers) == 2
