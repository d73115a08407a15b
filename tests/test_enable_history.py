import pytest
from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise import nldm
from ufxtalk.characterise.cell import cell_spec
from ufxtalk.characterise.fields import DeckFields
from ufxtalk.characterise.playback import error_ratio, read_limits
from ufxtalk.characterise.runner import Runner
from ufxtalk.characterise.sample import default_sources, timing_groups_of
from ufxtalk.characterise.table import bilinear
from ufxtalk.proof.kit_tables import table_arrays

CELL = "sg13g2_ebufn_2"
LIBRARY = "libraries/ufxtalk_stdcell_tt.lib"
LIMITS = "signoff/ufxtalk.limits.toml"

# The centre of one cell of the tt enable tables, where signoff's own enable run times Z rising
# 136.1 ps after a hold of about 1.5 ns (ns and pF).
POINT = (0.5 * (0.9519 + 1.263), 0.5 * (0.0083618 + 0.00979305))


@pytest.fixture(scope="module")
def enable(kit, tmp_path_factory):
    spec = cell_spec(kit, "tt", CELL)
    arc = next(arc for arc in spec.arcs if arc.timing_type == nldm.ENABLE)
    sides = nldm.sides_of(arc)
    fields = DeckFields(kit, kitfacts.corner("tt"), kitfacts.stdcell_header(kit, "tt"), spec)
    runner = Runner(kit, tmp_path_factory.mktemp("enable"), jobs=2)
    held = nldm.arc_simulator(runner, fields, arc.related, nldm.ENABLE, sides, history=nldm.HELD)([POINT])
    return arc, sides, held[POINT]


def written_tables(arc, sides):
    library = parse_liberty(open(LIBRARY).read())
    header = kitfacts.header_facts(library, LIBRARY)
    groups = timing_groups_of(library, CELL, arc.pin, arc.related, nldm.ENABLE, LIBRARY)
    default, sources = default_sources(groups, sides, LIBRARY)
    point = (POINT[0] * header.time_scale, POINT[1] * header.capacitance_scale)
    tables = {}
    for table in default.groups:
        if table.group_name in sources:
            index_1, index_2, values = table_arrays(table, header, f"{LIBRARY}: {table.group_name}")
            tables[table.group_name] = (sources[table.group_name], bilinear(index_1, index_2, values, *point))
    return tables


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_bus_held_through_the_operating_point_against_the_written_enable_table(enable, table, listed_miss):
    # A bus held at the opposite rail for much longer than the 2 ns of the tables' history.
    # This is the starting state that a three-state enable victim must use.
    arc, sides, held = enable
    share, seconds = read_limits(LIMITS)
    number, written = written_tables(arc, sides)[table]
    simulated = held[(number, table)]
    ratio = error_ratio(written, simulated, share, seconds)
    figure = (f"{CELL} TE_B -> Z {table} at tt, {POINT[0]:.5g} ns and {POINT[1] * 1e3:.4g} fF: held "
              f"{simulated * 1e12:.1f} ps against the table's {written * 1e12:.1f} ps, "
              f"{100 * (simulated - written) / written:+.1f}%, {ratio:.2f} of the bound")
    print(figure)
    listed_miss(f"case:ebufn_2:enable-held:{table}", ratio > 1.0, figure)
