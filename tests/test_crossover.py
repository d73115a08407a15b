import numpy as np
import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import nldm
from ufxtalk.characterise.cell import cell_spec
from ufxtalk.characterise.fields import DeckFields
from ufxtalk.characterise.playback import error_ratio, read_limits
from ufxtalk.characterise.runner import Runner
from ufxtalk.characterise.sample import timing_groups_of, when_of
from ufxtalk.characterise.table import bilinear
from ufxtalk.errors import CharacterisationError
from ufxtalk.proof.crossover import (Line, Sample, band_of, crossover_cells, lines_across, miss_width,
                                     slowest_states)
from ufxtalk.proof.kit_tables import table_arrays

LIMITS = "signoff/ufxtalk.limits.toml"


# SLOWEST STATE AND CROSSOVER CELLS

@pytest.mark.parametrize("first, second, expected", [(2.0, 1.0, 0), (1.0, 2.0, 1), (1.0, 1.0, 0)])
def test_slowest_state_takes_the_larger_delay_and_the_first_of_equals(first, second, expected):
    slowest = slowest_states([[[first]], [[second]]])
    assert slowest[0, 0] == expected


def test_slowest_states_refuses_a_table_that_is_not_two_dimensional():
    with pytest.raises(CharacterisationError):
        slowest_states([[1.0, 2.0], [2.0, 1.0]])


def test_crossover_cells_name_the_axis_along_which_the_state_changes():
    slowest = np.array([[0, 0, 1],
                        [0, 0, 1],
                        [1, 1, 1]])
    assert crossover_cells(slowest) == [((0, 1), (2,)), ((1, 0), (1,)), ((1, 1), (1, 2))]


def test_one_state_everywhere_has_no_crossover_cell():
    assert crossover_cells(np.zeros((3, 4), dtype=int)) == []


def test_lines_across_a_cell_hold_the_other_axis_at_its_centre():
    lines = lines_across([1.0, 2.0, 4.0], [10.0, 20.0], (1, 0), (1, 2), samples=3)
    along_slew, along_load = lines
    assert along_slew.points == ((2.5, 15.0), (3.0, 15.0), (3.5, 15.0))
    assert along_load.points == ((3.0, 12.5), (3.0, 15.0), (3.0, 17.5))


def _samples(ratios):
    return [Sample((0.0, 0.0), 0.0, 0.0, "", ratio) for ratio in ratios]


def test_miss_width_spans_the_first_to_the_last_miss_plus_one_spacing():
    line = Line((0, 0), 1, 0.0, 1.0, 0.5, tuple((k / 4, 0.5) for k in (1, 2, 3)))
    assert miss_width(line, _samples([1.01, 0.2, 1.5])) == pytest.approx(0.75, abs=0)
    assert miss_width(line, _samples([0.2, 1.01, 0.3])) == pytest.approx(0.25, abs=0)


def test_a_sample_at_the_bound_is_no_miss():
    line = Line((0, 0), 1, 0.0, 1.0, 0.5, tuple((k / 4, 0.5) for k in (1, 2, 3)))
    assert miss_width(line, _samples([1.0, 1.0, 0.99])) == 0.0


def test_miss_width_refuses_a_line_with_samples_missing():
    line = Line((0, 0), 1, 0.0, 1.0, 0.5, ((0.5, 0.5),))
    with pytest.raises(CharacterisationError):
        miss_width(line, [])


# LISTED CASE

# The point of issue 24 at which sg13g2_mux2_1 A0 default fall_transition missed at ff, where the
# delays of the two side states cross (ns and pF).
CASE = ("ff", "sg13g2_mux2_1", "A0", (2.1429, 0.00963))


def test_mux2_1_a0_default_fall_transition_at_the_ff_crossover(kit, tmp_path, listed_miss):
    corner, cell, related, point = CASE
    library_path = f"libraries/ufxtalk_stdcell_{corner}.lib"
    library = parse_liberty(open(library_path).read())
    header = kitfacts.header_facts(library, library_path)
    spec = cell_spec(kit, corner, cell)
    arc = next(arc for arc in spec.arcs if arc.related == related)
    sides = nldm.sides_of(arc)
    fields = DeckFields(kit, kitfacts.corner(corner), header, spec)
    runner = Runner(kit, tmp_path, jobs=2)
    vector = nldm.arc_simulator(runner, fields, related, nldm.COMBINATIONAL, sides)([point])[point]

    groups = timing_groups_of(library, cell, arc.pin, related, nldm.COMBINATIONAL, library_path)
    default = next(group for group in groups if when_of(group) is None)
    index_1, index_2, values = table_arrays(default.get_groups("fall_transition")[0], header, library_path)
    written = bilinear(index_1, index_2, values, point[0] * header.time_scale, point[1] * header.capacitance_scale)
    simulated = vector[(nldm.DEFAULT, "fall_transition")]
    share, seconds = read_limits(LIMITS)
    ratio = error_ratio(written, simulated, share, seconds)
    delays = ", ".join(f"{vector[(number, 'cell_fall')] * 1e12:.2f} ps ({side.when()})"
                       for number, side in enumerate(sides) if (number, "cell_fall") in vector)
    figure = (f"{cell} {related} default fall_transition at {corner}, {point[0]:g} ns and {point[1] * 1e3:g} fF: "
              f"ngspice {simulated * 1e12:.2f} ps, library {written * 1e12:.2f} ps "
              f"({100 * (written - simulated) / simulated:+.2f}%, {ratio:.2f} of the bound); delays {delays}")
    print(figure)
    listed_miss("case:crossover:mux2_1:A0:fall_transition:ff:2.1429ns:9.63fF", ratio > 1.0, figure)


def test_band_takes_the_widest_miss_on_each_axis_and_the_worst_sample():
    along_slew = Line((0, 0), 1, 0.0, 1.0, 5.0, tuple((k / 4, 5.0) for k in (1, 2, 3)))
    along_load = Line((0, 0), 2, 0.0, 10.0, 0.5, tuple((0.5, k * 2.5) for k in (1, 2, 3)))
    lines = [(along_slew, _samples([1.5, 1.2, 0.5])), (along_load, _samples([0.2, 3.0, 0.1]))]
    band = band_of("tt", "cell", "A", "X", "fall_transition", 1, lines)
    assert (band.width_slew, band.width_load) == (0.5, 2.5)
    assert band.share == 0.5
    assert band.worst.ratio == 3.0
    swapped = band_of("tt", "cell", "A", "X", "fall_transition", 1, lines[::-1])
    assert (swapped.width_slew, swapped.width_load, swapped.worst.ratio) == (0.5, 2.5, 3.0)


def test_band_of_no_line_fails():
    with pytest.raises(CharacterisationError):
        band_of("tt", "cell", "A", "X", "fall_transition", 0, [])
