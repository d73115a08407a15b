"""Write a flow-style SPEF of a case net: python tests/cases/nets/flow/make_flow_spef.py RECORD OUT.spef"""
import sys
from dataclasses import replace
from pathlib import Path

from ufxtalk import kit as kitfacts
from ufxtalk.nets.builder import build_network, net_of
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.tech.rcx import rcx_rules_path, read_rcx_rules
from ufxtalk.nets.record import edge_spacing, kit_tech, read_record
from ufxtalk.nets.section import solve_section
from ufxtalk.nets.spef_writer import spef_text

CACHE = Path("build") / "nets" / "sections"
MARGIN = 1e-6


def flow_style(network, rules):
    """Our tt network with the flow's two habits: coupling only at minimum spacing on one layer,
    and the rules' one resistance per um for every width."""
    record = network.record
    wires = {wire.name: wire for wire in record.wires}

    def coupled(first, second):
        a, b = wires[net_of(first)], wires[net_of(second)]
        if a.layer != b.layer:
            return False
        nearest = rules.tables[(a.layer, record.below)][0][0]
        return edge_spacing(a, b) <= nearest + MARGIN

    ground = dict(network.ground)
    coupling = {}
    for pair, value in network.coupling.items():
        if coupled(*pair):
            coupling[pair] = value
        else:
            for node in pair:
                ground[node] += value

    resistors = []
    for first, second, ohms in network.resistors:
        length = abs(network.positions[second] - network.positions[first])
        if length > MARGIN:
            ohms = rules.resistance(wires[net_of(first)].layer) * length
        resistors.append((first, second, ohms))
    return replace(network, resistors=resistors, ground=ground, coupling=coupling)


def flow_units(text):
    """Picofarads, nanoseconds and a name map, as flows write them."""
    names = {}

    def mapped(name):
        owner, colon, rest = name.partition(":")
        if owner not in names:
            names[owner] = f"*{len(names) + 1}"
        return names[owner] + colon + rest

    body = []
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("//"):
            body.append(line)
        elif words[0] in ("*T_UNIT", "*C_UNIT"):
            body.append({"*T_UNIT": "*T_UNIT 1 NS", "*C_UNIT": "*C_UNIT 1 PF"}[words[0]])
        elif words[0] == "*D_NET":
            body.append(f"*D_NET {mapped(words[1])} {float(words[2]) / 1000:.6g}")
        elif words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
            body.append(line)
        elif words[0] == "*I":
            body.append(" ".join(["*I", mapped(words[1])] + words[2:]))
        elif section == "*CAP":
            body.append(" ".join([words[0]] + [mapped(word) for word in words[1:-1]] + [f"{float(words[-1]) / 1000:.6g}"]))
        elif section == "*RES":
            body.append(" ".join([words[0]] + [mapped(word) for word in words[1:-1]] + [words[-1]]))
        else:
            body.append(line)
    start = next(number for number, line in enumerate(body) if line.startswith("*D_NET"))
    name_map = ["*NAME_MAP"] + [f"{index} {name}" for name, index in names.items()] + [""]
    return "\n".join(body[:start] + name_map + body[start:]) + "\n"


def main(record_path, out):
    kit = kitfacts.open_kit()
    stack, lef_rules, pins = kit_tech(kit)
    magic = read_magic_styles(magic_extract_path(kit))
    record = read_record(Path(record_path), stack, lef_rules, pins)
    network = build_network(record, "tt", stack, magic, lambda stack, section: solve_section(stack, section, cache=CACHE))
    network = flow_style(network, read_rcx_rules(rcx_rules_path()))
    command = f"python tests/cases/nets/flow/make_flow_spef.py {record_path} {out}"
    text = spef_text(network, command)
    text = text.replace('*PROGRAM "ufxtalk net"', '*PROGRAM "make_flow_spef.py"')
    text = text.replace("Coupling capacitors are listed in both nets.",
                        "Flow style: coupling beyond the minimum spacing moved into ground, "
                        "the OpenRCX rules' one resistance per um for every width, pF and ns units, a name map.")
    Path(out).write_text(flow_units(text))


if __name__ == "__main__":
    main(*sys.argv[1:])
