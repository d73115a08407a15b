import numpy as np
import pytest

from ufxtalk.errors import CharacterisationError
from ufxtalk.proof.kit_tables import compare_with_kit, hold_to_limit, reference_limit_pct

LIMITS = "signoff/ufxtalk.limits.toml"
CELL = "sg13g2_IOPadIn"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS = [0.12, 0.6, 1.2, 3.5]                 # ns
LOADS = [0.024, 0.096, 0.24]                  # pF


def kit_values(number):
    """A table whose entries all differ, in ns."""
    return np.array([[0.1 + 0.37 * number + 0.21 * i + 0.043 * j + 0.011 * i * j for j in range(len(LOADS))]
                     for i in range(len(SLEWS))])


def library(path, tables, slews=SLEWS, loads=LOADS, time_unit="1ns", slew_upper=90, scale=1.0):
    def axis(values):
        return ", ".join(f"{value:.10g}" for value in values)

    groups = []
    for name, values in tables.items():
        rows = ", \\\n".join('"' + ", ".join(f"{value * scale:.10g}" for value in row) + '"' for row in values)
        groups.append(f"""        {name} (table) {{
          index_1 ("{axis(slews)}");
          index_2 ("{axis(loads)}");
          values ({rows});
        }}""")
    body = "\n".join(groups)
    path.write_text(f"""library (test) {{
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : {slew_upper};
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ) {{
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }}
  cell ({CELL}) {{
    pin (p2c) {{
      direction : output;
      function : "pad";
      timing () {{
        related_pin : "pad";
        timing_type : combinational;
{body}
      }}
    }}
    pin (pad) {{
      direction : input;
    }}
  }}
}}
""")
    return path


@pytest.fixture
def kit_library(tmp_path):
    return library(tmp_path / "kit.lib", {name: kit_values(number) for number, name in enumerate(TABLES)})


def shifted(tmp_path, factor, **options):
    return library(tmp_path / "own.lib", {name: kit_values(number) * factor for number, name in enumerate(TABLES)},
                   **options)


# COMMITTED LIBRARIES

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_iopadin_median_against_the_kit_is_within_the_specification(corner, kit):
    comparison = compare_with_kit(f"libraries/ufxtalk_io_{corner}.lib", kit.io_liberty(corner), CELL)
    figure = hold_to_limit(comparison, reference_limit_pct(LIMITS), corner)
    assert comparison.outside == 0
    assert len(comparison.entries) == 4 * 7 * 6
    print(f"{CELL} at {corner}: median error {figure:.2f}% of {len(comparison.entries)} kit entries")


# LIMIT

def test_limit_is_the_specification_bound():
    assert reference_limit_pct(LIMITS) == 25.0


@pytest.mark.parametrize("factor, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_median_just_inside_and_past_the_limit(tmp_path, kit_library, factor, passes):
    comparison = compare_with_kit(shifted(tmp_path, factor), kit_library, CELL)
    assert comparison.median_pct == pytest.approx(100 * abs(factor - 1), abs=1e-9)
    if passes:
        assert hold_to_limit(comparison, 25.0, "tt") == pytest.approx(100 * abs(factor - 1), abs=1e-9)
    else:
        with pytest.raises(CharacterisationError, match=r"at tt: median error against the kit's tables is 25\.10% "
                                                        r"of 48 entries, above 25%"):
            hold_to_limit(comparison, 25.0, "tt")


def test_median_takes_the_middle_entry_in_either_order(tmp_path, kit_library):
    tables = {name: kit_values(number) for number, name in enumerate(TABLES)}
    tables["cell_rise"] = kit_values(0) * 2.0           # 12 entries 100% off
    tables["cell_fall"] = kit_values(1) * 1.1           # 12 entries 10% off
    comparison = compare_with_kit(library(tmp_path / "own.lib", tables), kit_library, CELL)
    assert comparison.median_pct == pytest.approx(5.0)      # 24 at zero, 12 at 10, 12 at 100
    tables["cell_rise"], tables["cell_fall"] = kit_values(0) * 1.1, kit_values(1) * 2.0
    assert compare_with_kit(library(tmp_path / "own.lib", tables), kit_library, CELL).median_pct \
        == pytest.approx(5.0)


def test_units_of_each_library_apply(tmp_path, kit_library):
    own = library(tmp_path / "own.lib", {name: kit_values(number) for number, name in enumerate(TABLES)},
                  slews=[1000 * slew for slew in SLEWS], time_unit="1ps", scale=1000.0)
    assert compare_with_kit(own, kit_library, CELL).median_pct == pytest.approx(0.0, abs=1e-9)


# INTERPOLATION

def test_our_table_is_interpolated_at_kit_points_off_its_grid(tmp_path, kit_library):
    # Ours is a bilinear surface on a coarser grid, so bilinear interpolation is exact at every
    # kit point, which lies off our grid in both axes and in our last interval.
    slews, loads = [0.1, 1.0, 4.0], [0.02, 0.2, 0.3]

    def surface(slew, load):
        return 0.05 + 0.2 * slew + 0.9 * load + 0.3 * slew * load

    own_values = np.array([[surface(slew, load) for load in loads] for slew in slews])
    assert len({round(value, 9) for value in own_values[[0, 0, -1, -1], [0, -1, 0, -1]]}) == 4
    own = library(tmp_path / "own.lib", {name: own_values for name in TABLES}, slews=slews, loads=loads)
    comparison = compare_with_kit(own, kit_library, CELL)
    expected = {(slew * 1e-9, load * 1e-12): surface(slew, load) * 1e-9 for slew in SLEWS for load in LOADS}
    for entry in comparison.entries:
        assert entry.own_seconds == pytest.approx(expected[entry.point], rel=1e-9)
    assert len(comparison.entries) == 4 * len(SLEWS) * len(LOADS)


def test_kit_points_beyond_our_table_are_left_out_and_counted(tmp_path, kit_library):
    own = library(tmp_path / "own.lib", {name: kit_values(number)[:3] for number, name in enumerate(TABLES)},
                  slews=SLEWS[:3])
    comparison = compare_with_kit(own, kit_library, CELL)
    assert comparison.outside == 4 * len(LOADS)
    assert len(comparison.entries) == 4 * 3 * len(LOADS)


# MISSING OR GARBLED INPUT

def test_missing_library_fails(tmp_path, kit_library):
    with pytest.raises(CharacterisationError, match="own.lib is missing"):
        compare_with_kit(tmp_path / "own.lib", kit_library, CELL)


def test_missing_table_fails(tmp_path, kit_library):
    own = library(tmp_path / "own.lib", {name: kit_values(number) for number, name in enumerate(TABLES[:3])})
    with pytest.raises(CharacterisationError, match="fall_transition is missing, while the kit has it"):
        compare_with_kit(own, kit_library, CELL)


def test_missing_cell_fails(tmp_path, kit_library):
    with pytest.raises(CharacterisationError, match="0 cells named sg13g2_IOPadOut, not one"):
        compare_with_kit(shifted(tmp_path, 1.0), kit_library, "sg13g2_IOPadOut")


def test_garbled_table_fails(tmp_path, kit_library):
    own = library(tmp_path / "own.lib", {name: kit_values(number)[:, :2] for number, name in enumerate(TABLES)})
    with pytest.raises(CharacterisationError, match=r"values are \(4, 2\), index is 4 by 3"):
        compare_with_kit(own, kit_library, CELL)


def test_zero_kit_entry_fails(tmp_path):
    values = {name: kit_values(number) for number, name in enumerate(TABLES)}
    values["cell_rise"][1, 1] = 0.0
    kit_library = library(tmp_path / "kit.lib", values)
    with pytest.raises(CharacterisationError, match="cell_rise is zero"):
        compare_with_kit(shifted(tmp_path, 1.0), kit_library, CELL)


def test_no_point_inside_our_table_fails(tmp_path, kit_library):
    own = library(tmp_path / "own.lib", {name: kit_values(number) for number, name in enumerate(TABLES)},
                  slews=[slew + 10 for slew in SLEWS])
    with pytest.raises(CharacterisationError, match=r"no kit table .* has a point inside ours \(48 points outside\)"):
        compare_with_kit(own, kit_library, CELL)


def test_thresholds_that_differ_fail(tmp_path, kit_library):
    with pytest.raises(CharacterisationError, match="slew_upper_rise is 80.0 and the kit's is 90.0"):
        compare_with_kit(shifted(tmp_path, 1.0, slew_upper=80), kit_library, CELL)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="is missing"):
        reference_limit_pct(tmp_path / "none.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(CharacterisationError, match="reference_plain_pct"):
        reference_limit_pct(garbled)
