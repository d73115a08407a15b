from ..function.report import table
from ..tech import corners
from .record import edge_spacing
from .reduce import grounded_spef, reduce_net
from .spef_writer import spef_names

# SPEF pin kind and direction to role, as grounded_spef takes them
FLOW_ROLES = {("I", "O"): "driver", ("P", "I"): "driver", ("I", "I"): "receiver", ("P", "O"): "receiver"}
ROLE_ORDER = ("driver", "receiver", "bidirectional")


def _table(header, rows):
    return ["  " + line for line in table(tuple(header), rows)]


def _pair(pair):
    return "-".join(sorted(pair))


def spans_lines(network, changes):
    record = network.record
    lines = [f"spans (per um at {network.corner}, field solution at printed width, over {record.below})"]
    for load in network.spans:
        section = load.span.section
        victim = section.wires[0]
        lines.append(f"span {load.start:g} to {load.end:g} um")
        rows = [[wire.name, wire.layer, f"{wire.width:g}",
                 f"{wire.centre - victim.centre:+.3f}", f"{load.ground[wire.name]:.2f}"]
                for wire in section.wires]
        lines += _table(["wire", "layer", "width um", "centre um", "ground aF/um"], rows)
        if load.coupling:
            rows = [[_pair(pair), f"{value:.2f}"] for pair, value in sorted(load.coupling.items(),
                                                                          key=lambda item: _pair(item[0]))]
            lines += _table(["coupling", "aF/um"], rows)
        grid_change, domain_change = changes[section]
        lines.append(f"  last grid halving moved {100 * grid_change:.3f}%, "
                     f"last domain doubling {100 * domain_change:.3f}%")
    return lines


def totals_lines(network):
    totals = network.totals()
    names = [wire.name for wire in network.record.wires]
    rows = []
    for name in names:
        total = totals[name]
        coupling = ", ".join(f"{other} {total.coupling[other]:.2f}" for other in names if other in total.coupling)
        rows.append([name, f"{total.resistance:.2f}", f"{total.ground:.2f}", coupling or "none"])
    return [f"totals at {network.corner}"] + _table(["net", "R ohm", "ground fF", "coupling fF"], rows)


def compare_lines(network, rules, path, stack):
    if rules is None:
        return ["compare: no OpenRCX rules file given and none in the flow's platform folder, so no rule "
                "values are printed"]
    record = network.record
    victim_layer = record.victim.layer
    if not rules.covers(victim_layer, record.below):
        return [f"compare: the OpenRCX rules {path} hold no table of {victim_layer} over {record.below}, "
                f"so no rule values are printed"]
    lines = [f"compare with the OpenRCX rules {path} (nominal, rule width {rules.width(victim_layer):g} um, "
             f"per side, linear between DIST rows)"]
    if network.corner != "tt":
        lines.append(f"  the rules are nominal, and our values below are at {network.corner}")
    ours = corners.wire_resistance_per_um(stack, victim_layer, record.victim.width, network.corner)
    lines.append(f"  {victim_layer} resistance: rule {rules.resistance(victim_layer):.4f} ohm/um for every width, "
                 f"ours {ours:.4f} ohm/um at {record.victim.width:g} um drawn")
    for load in network.spans:
        section = load.span.section
        victim = section.wires[0]
        lines.append(f"span {load.start:g} to {load.end:g} um")
        rows = []
        rule_ground = 0.0
        for side, sign in (("left", -1), ("right", 1)):
            same = [wire for wire in section.wires[1:]
                    if wire.layer == victim.layer and (wire.centre - victim.centre) * sign > 0]
            if not same:
                _, fringe = rules.side(victim_layer, record.below, float("inf"))
                rule_ground += fringe
                rows.append([side, "none", "-", "-", f"{fringe:.2f}"])
                continue
            nearest = min(same, key=lambda wire: edge_spacing(victim, wire))
            spacing = edge_spacing(victim, nearest)
            coupling, fringe = rules.side(victim_layer, record.below, spacing)
            rule_ground += fringe
            ours = load.coupling[frozenset((victim.name, nearest.name))]
            rows.append([side, f"{nearest.name} at {spacing:g}", f"{coupling:.2f}", f"{ours:.2f}", f"{fringe:.2f}"])
        lines += _table(["side", "neighbour, drawn um", "rule coupling", "field coupling", "rule fringe"], rows)
        lines.append(f"  ground aF/um: rule {rule_ground:.2f} (both sides), field {load.ground[victim.name]:.2f}")
        for wire in section.wires[1:]:
            if wire.layer != victim.layer:
                lines.append(f"  {wire.name} on {wire.layer}: the rules hold no coupling across layers beside "
                             f"the wire, so none is compared")
    return lines


def network_lines(network):
    names = spef_names(network)
    lines = [f"network at {network.corner} ({len(network.nodes)} nodes, named as in the SPEF)"]
    rows = [["R", names[first], names[second], f"{ohms:.4f} ohm"] for first, second, ohms in network.resistors]
    rows += [["C", names[node], "0", f"{value:.5f} fF"] for node, value in network.ground.items() if value]
    rows += [["CC", names[first], names[second], f"{value:.5f} fF"]
             for (first, second), value in network.coupling.items()]
    rows += [["pin", names[pin.node], pin.cell, pin.role] for pin in network.pins]
    return lines + _table(["kind", "node", "node or cell", "value or role"], rows)


def reduction_lines(reductions, where, names=None):
    """The driving-point pi and Elmore delays of each net, coupling grounded."""
    names = names or {}
    rows = [[reduction.net, names.get(reduction.driver, reduction.driver), f"{reduction.c1:.3f}",
             f"{reduction.r:.2f}", f"{reduction.c2:.3f}", f"{reduction.total:.3f}"] for reduction in reductions]
    lines = [f"driving-point pi {where} (coupling grounded, receiver pins not included)"]
    lines += _table(["net", "driver", "C1 fF", "R ohm", "C2 fF", "total fF"], rows)
    rows = [[reduction.net, names.get(sink, sink), f"{delay:.3f}"]
            for reduction in reductions for sink, delay in reduction.elmore.items()]
    lines.append(f"Elmore delay from the driver {where}")
    return lines + _table(["net", "receiver", "ps"], rows)


def pin_names(network):
    """Nodes and pins as our SPEF names them."""
    return spef_names(network)


def _pin_list(pins):
    parts = []
    for role in ROLE_ORDER:
        named = sorted(name for name, given in pins if given == role)
        if named:
            parts.append(f"{role}{'s' if len(named) > 1 else ''} {', '.join(named)}")
    return " and ".join(parts) or "no pins"


def flow_pins(net):
    """(name, role) of each pin of a flow SPEF net."""
    return {(pin.name, FLOW_ROLES.get((pin.kind, pin.direction), "bidirectional")) for pin in net.pins}


def record_pins(network, name):
    """(name, role) of each pin of one of our nets, named as our SPEF names them."""
    names = spef_names(network)
    return {(names[pin.node], pin.role) for pin in network.pins if pin.net == name}


def flow_pin_keys(net, delimiter):
    """(instance, pin, role) of each pin of a flow SPEF net, with no instance for a port."""
    keys = set()
    for pin in net.pins:
        instance, _, name = pin.name.rpartition(delimiter) if pin.kind == "I" else (None, None, pin.name)
        keys.add((instance, name, FLOW_ROLES.get((pin.kind, pin.direction), "bidirectional")))
    return keys


def record_pin_keys(network, name):
    """(instance, pin, role) of each pin of one of our nets."""
    return {(pin.instance, pin.pin, pin.role) for pin in network.pins if pin.net == name}


def flow_lines(network, reductions, flow):
    """The flow SPEF's values of the record's nets beside ours, which are the ones used."""
    totals = network.totals()
    lines = [f"flow SPEF {flow.path} names no corner (a SPEF carries none), so its values are set beside ours "
             f"at {network.corner} as they are (ours, from the record, are used)"]
    rows = []
    matched = {}
    for wire in network.record.wires:
        if wire.name not in flow.nets:
            lines.append(f"  the flow SPEF holds no net {wire.name}, so nothing of it is compared")
            continue
        net = flow.nets[wire.name]
        # Instance and pin are compared apart, because the flow file may take another *DELIMITER than ours.
        if flow_pin_keys(net, flow.delimiter) != record_pin_keys(network, wire.name):
            lines.append(f"  net {wire.name}: the names match and the pins do not (flow {_pin_list(flow_pins(net))} "
                         f"against ours {_pin_list(record_pins(network, wire.name))}), so nothing of it is compared")
            continue
        matched[wire.name] = reduce_net(grounded_spef(flow, wire.name))
        total = totals[wire.name]
        rows.append([wire.name, f"{sum(ohms for _, _, ohms in net.resistors):.2f}", f"{total.resistance:.2f}",
                     f"{sum(net.ground.values()):.2f}", f"{total.ground:.2f}",
                     f"{sum(flow.coupling_totals(wire.name).values()):.2f}", f"{sum(total.coupling.values()):.2f}"])
    if rows:
        lines += _table(["net", "R ohm flow", "R ohm ours", "ground fF flow", "ground fF ours",
                         "coupling fF flow", "coupling fF ours"], rows)
    rows = []
    for reduction in reductions:
        if reduction.net in matched:
            theirs = matched[reduction.net]
            rows.append([reduction.net, f"{theirs.c1:.3f}", f"{reduction.c1:.3f}", f"{theirs.r:.2f}",
                         f"{reduction.r:.2f}", f"{theirs.c2:.3f}", f"{reduction.c2:.3f}"])
    if rows:
        lines += _table(["net", "C1 fF flow", "C1 fF ours", "R ohm flow", "R ohm ours", "C2 fF flow",
                         "C2 fF ours"], rows)
    return lines
