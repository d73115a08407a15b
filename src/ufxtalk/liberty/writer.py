from operator import index

import numpy as np

from ..errors import LibertyError
from .tree import Attribute, Comment, ComplexAttribute, Group, Values, number, number_list, quoted, render

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DEFAULT = -1        # side state number of tables that take the slowest side state at each point


def library_name(corner_name, library="stdcell"):
    return f"ufxtalk_{library}_{corner_name}"


def template_name(rows, columns):
    return f"ufxtalk_delay_{rows}x{columns}"


def _conditions_name(corner):
    return f"{corner.name}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p").replace("-", "m")


def check_corner(corner, header):
    if abs(header.nom_voltage - corner.vdd) > 1e-9 or abs(header.nom_temperature - corner.temp) > 1e-9:
        raise LibertyError(f"kit library {header.library} is at {header.nom_voltage} V and "
                           f"{header.nom_temperature} C, corner {corner.name} at {corner.vdd} V and {corner.temp} C")


def render_library(corner, header, cells, command, library="stdcell"):
    return render(header_comment(header, command), library_group(corner, header, cells, library))


def header_comment(header, command):
    return Comment(
        f"Written by `{command}` from ufxtalk's own ngspice runs on {header.library}'s conditions.",
        "Only the header facts (units, thresholds, nominal conditions), each cell's function",
        "and the kit's index grid come from the kit's Liberty; every table and capacitance is measured.",
    )


def library_group(corner, header, cells, kind="stdcell"):
    check_corner(corner, header)
    names = [cell.spec.name for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LibertyError(f"cell {', '.join(twice)} is given more than once")
    conditions = _conditions_name(corner)
    load_value, load_unit = header.capacitive_load_unit
    library = Group("library", library_name(corner.name, kind), [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted(header.time_unit)),
        Attribute("voltage_unit", quoted(header.voltage_unit)),
        Attribute("current_unit", quoted(header.current_unit)),
        Attribute("pulling_resistance_unit", quoted(header.pulling_resistance_unit)),
        Attribute("leakage_power_unit", quoted(header.leakage_power_unit)),
        ComplexAttribute("capacitive_load_unit", load_value, load_unit),
        Attribute("input_threshold_pct_rise", header.input_threshold_rise),
        Attribute("input_threshold_pct_fall", header.input_threshold_fall),
        Attribute("output_threshold_pct_rise", header.output_threshold_rise),
        Attribute("output_threshold_pct_fall", header.output_threshold_fall),
        Attribute("slew_lower_threshold_pct_rise", header.slew_lower_rise),
        Attribute("slew_upper_threshold_pct_rise", header.slew_upper_rise),
        Attribute("slew_lower_threshold_pct_fall", header.slew_lower_fall),
        Attribute("slew_upper_threshold_pct_fall", header.slew_upper_fall),
        Attribute("slew_derate_from_library", header.slew_derate),
        Attribute("nom_process", header.nom_process),
        Attribute("nom_temperature", header.nom_temperature),
        Attribute("nom_voltage", header.nom_voltage),
        Group("operating_conditions", conditions, [
            Attribute("process", header.nom_process),
            Attribute("temperature", corner.temp),
            Attribute("voltage", corner.vdd),
        ]),
        Attribute("default_operating_conditions", conditions),
    ])
    if kind == "io":
        library.add(*io_supply_groups(corner))
    library.add(*template_groups(cells))
    library.add(*(cell_group(cell, header) for cell in sorted(cells, key=lambda item: item.spec.name)))
    return library


def template_groups(cells):
    """One lu_table_template per grid shape, in order of shape; its index is that of the
    first grid of the shape, and each table carries its own."""
    shapes = {}
    for cell in cells:
        for arc in cell.arcs:
            shapes.setdefault((len(arc.grid.index_1), len(arc.grid.index_2)), arc.grid)
    return [
        Group("lu_table_template", template_name(rows, columns), [
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            ComplexAttribute("index_1", number_list(grid.index_1)),
            ComplexAttribute("index_2", number_list(grid.index_2)),
        ])
        for (rows, columns), grid in sorted(shapes.items())
    ]


def cell_group(cell, header):
    spec = cell.spec
    if not cell.arcs:
        raise LibertyError(f"{spec.name} has no timing arcs")
    try:
        area = Attribute("area", cell.area)
    except LibertyError as error:
        raise LibertyError(f"{spec.name}: {error}") from None
    group = Group("cell", spec.name, [area])
    group.add(*(input_pin_group(cell, pin) for pin in spec.inputs))
    group.add(output_pin_group(cell, header))
    return group


def io_supply_groups(corner):
    """The IO library's supplies, and the pad and core levels that its pins name."""
    groups = [ComplexAttribute("voltage_map", name, value)
              for name, value in (("vdd", corner.vdd), ("iovdd", corner.iovdd), ("iovss", 0.0), ("vss", 0.0))]
    for name, high in (("pad", corner.iovdd), ("core", corner.vdd)):
        groups.append(Group("input_voltage", name, [
            Attribute("vil", 0.0), Attribute("vih", high), Attribute("vimin", 0.0), Attribute("vimax", high)]))
    for name, high in (("pad", corner.iovdd), ("core", corner.vdd)):
        groups.append(Group("output_voltage", name, [
            Attribute("vol", 0.0), Attribute("voh", high), Attribute("vomin", 0.0), Attribute("vomax", high)]))
    return groups


def _capacitance_attributes(cell, pin):
    where = f"{cell.spec.name}/{pin}"
    if pin not in cell.capacitance:
        raise LibertyError(f"{where} has no measured capacitance")
    try:
        rise, fall = cell.capacitance[pin]
        values = [number(value, ".6f") for value in (0.5 * (rise + fall), rise, fall)]
    except (TypeError, ValueError, LibertyError):
        raise LibertyError(f"{where} capacitance {cell.capacitance[pin]!r} "
                           "is not a (rise, fall) pair of numbers") from None
    return [Attribute("capacitance", values[0]), Attribute("rise_capacitance", values[1]),
            Attribute("fall_capacitance", values[2])]


def input_pin_group(cell, pin):
    group = Group("pin", pin, [Attribute("direction", "input")])
    if cell.spec.swings.get(pin) == "iovdd":
        group.add(Attribute("is_pad", "true"), Attribute("input_voltage", "pad"))
    group.add(*_capacitance_attributes(cell, pin))
    return group


def output_pin_group(cell, header):
    spec = cell.spec
    try:
        group = Group("pin", spec.output, [
            Attribute("direction", "output"),
            Attribute("function", quoted(spec.function.to_liberty())),
        ])
        if spec.three_state is not None:
            group.add(Attribute("three_state", quoted(spec.three_state.to_liberty())))
            group.add(*_capacitance_attributes(cell, spec.output))
        if spec.library == "io":
            group.add(Attribute("output_voltage", "core"))
        maximum = spec.max_capacitance if spec.max_capacitance is not None else cell.arcs[0].grid.index_2[-1]
        for arc in cell.arcs:
            if arc.grid.index_2[-1] < maximum:
                raise LibertyError(f"arc {arc.pin} load index ends at {arc.grid.index_2[-1]:g}, "
                                   f"below max_capacitance {maximum:g}")
        group.add(Attribute("max_capacitance", maximum))
        for arc in cell.arcs:
            group.add(*timing_groups(arc, header))
    except LibertyError as error:
        raise LibertyError(f"{spec.name}: {error}") from None
    return group


def timing_groups(arc, header):
    """The default timing group, then a `when` group for every side state where an output
    edge has more than one. The default group takes each edge from its one side state, or
    from the slowest side state at each point."""
    groups = [timing_group(arc, header)]
    several = any(sum(edge in dict(side.edges) for side in arc.sides) > 1 for edge in ("rise", "fall"))
    if several:
        groups += [timing_group(arc, header, number) for number in range(len(arc.sides))]
    return groups


def timing_group(arc, header, state_number=None):
    """With state_number None, the default group: each edge's tables from arc.default[edge],
    its one side state or DEFAULT. Otherwise the group of that side state, with its `when`."""
    group = Group("timing", (), [Attribute("related_pin", quoted(arc.pin))])
    if state_number is None:
        sources = _defaults(arc)
        sense = arc.sense()
    else:
        number = _state_number(arc, state_number)
        side = arc.sides[number]
        sources = {edge: number for edge, _ in side.edges}
        group.add(Attribute("when", quoted(side.when())))
        sense = side.sense if arc.timing_type == "combinational" else arc.sense()
    group.add(Attribute("timing_sense", sense), Attribute("timing_type", arc.timing_type))
    grid = arc.grid
    template = template_name(len(grid.index_1), len(grid.index_2))
    for name in DELAY_TABLES:
        edge = "rise" if "rise" in name else "fall"
        if edge not in sources or name not in arc.tables(sources[edge]):
            continue
        try:
            group.add(delay_table_group(name, template, grid, grid.table((sources[edge], name)), header))
        except LibertyError as error:
            raise LibertyError(f"arc {arc.pin} side state {sources[edge]} {error}") from None
    return group


def _state_number(arc, value, default=False):
    try:
        number = index(value)
    except TypeError:
        number = None
    if default and number == DEFAULT:
        return number
    if number is None or not 0 <= number < len(arc.sides):
        raise LibertyError(f"arc {arc.pin}: side state {value!r} is not one of its {len(arc.sides)}")
    return number


def _defaults(arc):
    if not arc.sides:
        raise LibertyError(f"arc {arc.pin} has no side states")
    defaults = {}
    for edge in ("rise", "fall"):
        if edge not in arc.default:
            raise LibertyError(f"arc {arc.pin} has no default side state for {edge}")
        defaults[edge] = _state_number(arc, arc.default[edge], default=True)
    return defaults


def delay_table_group(name, template, grid, table, header):
    """A table in seconds, printed in the library's time unit with five decimals."""
    table = np.asarray(table)
    shape = (len(grid.index_1), len(grid.index_2))
    if table.shape != shape:
        raise LibertyError(f"{name}: table is {table.shape}, index is {shape[0]} by {shape[1]}")
    try:
        values = Values([[seconds / header.time_scale for seconds in row] for row in table], ".5f")
    except (TypeError, LibertyError) as error:
        raise LibertyError(f"{name}: {error}") from None
    return Group(name, template, [
        ComplexAttribute("index_1", number_list(grid.index_1)),
        ComplexAttribute("index_2", number_list(grid.index_2)),
        values,
    ])
