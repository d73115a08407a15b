from .nldm import TABLES


class LibertyError(RuntimeError):
    pass


def _number(value):
    text = f"{value:.6g}"
    return text


def _time(seconds, header):
    return f"{seconds / header.time_scale:.5f}"


def _index(values):
    return ", ".join(_number(value) for value in values)


def _template_name(rows, columns):
    return f"ufxtalk_delay_{rows}x{columns}"


def library_name(corner_name):
    return f"ufxtalk_stdcell_{corner_name}"


def _conditions_name(corner):
    return f"{corner.name}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p").replace("-", "m")


def check_corner(corner, header):
    if abs(header.nom_voltage - corner.vdd) > 1e-9 or abs(header.nom_temperature - corner.temp) > 1e-9:
        raise LibertyError(f"kit library {header.library} is at {header.nom_voltage} V and "
                           f"{header.nom_temperature} C, corner {corner.name} at {corner.vdd} V and {corner.temp} C")


def render_library(corner, header, cells, command):
    check_corner(corner, header)
    name = library_name(corner.name)
    conditions = _conditions_name(corner)
    load_value, load_unit = header.capacitive_load_unit
    lines = [
        f"/* Written by `{command}` from ufxtalk's own ngspice runs on {header.library}'s conditions.",
        "   Only the header facts (units, thresholds, nominal conditions), each cell's function",
        "   and the kit's index grid come from the kit's Liberty; every table and capacitance is measured. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f"  time_unit : \"{header.time_unit}\";",
        f"  voltage_unit : \"{header.voltage_unit}\";",
        f"  current_unit : \"{header.current_unit}\";",
        f"  pulling_resistance_unit : \"{header.pulling_resistance_unit}\";",
        f"  leakage_power_unit : \"{header.leakage_power_unit}\";",
        f"  capacitive_load_unit ({_number(load_value)},{load_unit});",
        f"  input_threshold_pct_rise : {_number(header.input_threshold_rise)};",
        f"  input_threshold_pct_fall : {_number(header.input_threshold_fall)};",
        f"  output_threshold_pct_rise : {_number(header.output_threshold_rise)};",
        f"  output_threshold_pct_fall : {_number(header.output_threshold_fall)};",
        f"  slew_lower_threshold_pct_rise : {_number(header.slew_lower_rise)};",
        f"  slew_upper_threshold_pct_rise : {_number(header.slew_upper_rise)};",
        f"  slew_lower_threshold_pct_fall : {_number(header.slew_lower_fall)};",
        f"  slew_upper_threshold_pct_fall : {_number(header.slew_upper_fall)};",
        f"  slew_derate_from_library : {_number(header.slew_derate)};",
        f"  nom_process : {_number(header.nom_process)};",
        f"  nom_temperature : {_number(header.nom_temperature)};",
        f"  nom_voltage : {_number(header.nom_voltage)};",
        f"  operating_conditions ({conditions}) {{",
        f"    process : {_number(header.nom_process)};",
        f"    temperature : {_number(corner.temp)};",
        f"    voltage : {_number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {conditions};",
    ]

    # TEMPLATES
    shapes = {}
    for cell in cells:
        for arc in cell.arcs:
            shape = (len(arc.grid.index_1), len(arc.grid.index_2))
            shapes.setdefault(shape, arc.grid)
    for (rows, columns), grid in sorted(shapes.items()):
        lines += [
            f"  lu_table_template ({_template_name(rows, columns)}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{_index(grid.index_1)}\");",
            f"    index_2 (\"{_index(grid.index_2)}\");",
            "  }",
        ]

    for cell in sorted(cells, key=lambda item: item.spec.name):
        lines += _cell(cell, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(cell, header):
    spec = cell.spec
    lines = [f"  cell ({spec.name}) {{", f"    area : {_number(cell.area)};"]
    for pin in spec.inputs:
        if pin not in cell.capacitance:
            raise LibertyError(f"{spec.name}/{pin} has no measured capacitance")
        rise, fall = cell.capacitance[pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {0.5 * (rise + fall):.6f};",
            f"      rise_capacitance : {rise:.6f};",
            f"      fall_capacitance : {fall:.6f};",
            "    }",
        ]
    max_load = max(arc.grid.index_2[-1] for arc in cell.arcs)
    lines += [
        f"    pin ({spec.output}) {{",
        "      direction : output;",
        f"      function : \"{spec.expression.to_liberty()}\";",
        f"      max_capacitance : {_number(max_load)};",
    ]
    for arc in cell.arcs:
        lines += _timing(arc, header, None)
        if len(arc.states) == 1:
            continue
        for number in range(len(arc.states)):
            if arc.default["rise"] == arc.default["fall"] == number:
                continue
            lines += _timing(arc, header, number)
    lines += ["    }", "  }"]
    return lines


def _timing(arc, header, state_number):
    # state_number None writes the default arc: each edge from its slowest side state
    grid = arc.grid
    if state_number is None:
        sense = arc.sense()
        sources = {"rise": arc.default["rise"], "fall": arc.default["fall"]}
    else:
        state = arc.states[state_number]
        sense = state.sense
        sources = {"rise": state_number, "fall": state_number}
    lines = ["      timing () {", f"        related_pin : \"{arc.pin}\";"]
    if state_number is not None:
        lines.append(f"        when : \"{arc.states[state_number].when()}\";")
    lines += [f"        timing_sense : {sense};", "        timing_type : combinational;"]
    template = _template_name(len(grid.index_1), len(grid.index_2))
    for name in TABLES:
        edge = "rise" if "rise" in name else "fall"
        table = grid.table((sources[edge], name))
        rows = [", ".join(_time(value, header) for value in row) for row in table]
        lines += [
            f"        {name} ({template}) {{",
            f"          index_1 (\"{_index(grid.index_1)}\");",
            f"          index_2 (\"{_index(grid.index_2)}\");",
            "          values ( \\",
        ]
        for number, row in enumerate(rows):
            separator = "," if number < len(rows) - 1 else ""
            lines.append(f"            \"{row}\"{separator} \\")
        lines += ["          );", "        }"]
    lines.append("      }")
    return lines
