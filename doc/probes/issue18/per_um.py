"""Per-um wire capacitance of every cross-section of the case nets, written to per_um.md.

Run from the project's root: .venv/bin/python doc/probes/issue18/per_um.py
"""
import sys
from dataclasses import replace
from pathlib import Path

from ufxtalk.kit import open_kit
from ufxtalk.tech import corners
from ufxtalk.nets import field, section
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import NOMINAL, magic_extract_path, read_magic_styles
from ufxtalk.tech.rcx import rcx_rules_path, read_rcx_rules
from ufxtalk.nets.record import edge_spacing, kit_tech, load_record

CASES = Path("tests/cases/nets")
OUT = Path(__file__).with_name("per_um.md")


def wires(*items):
    return tuple(section.Wire(name, layer, width, centre) for name, layer, width, centre in items)


def pair(first, second):
    return frozenset((first, second))


REFERENCES = [
    ("Metal2 0.2 between two at 0.21", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("left", "Metal2", 0.2, -0.41), ("right", "Metal2", 0.2, 0.41))),
     pair("victim", "right"), "123.6 drawn, 115.6 printed"),
    ("Metal2 0.2 between two at 0.42", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("left", "Metal2", 0.2, -0.62), ("right", "Metal2", 0.2, 0.62))),
     pair("victim", "right"), "71.6 drawn, 69.0 printed"),
    ("Metal2 0.2 between two at 1.0", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("left", "Metal2", 0.2, -1.2), ("right", "Metal2", 0.2, 1.2))),
     pair("victim", "right"), "36.8 drawn, 36.0 printed"),
    ("Metal2 0.2 with a Metal3 0.2 at 0.42", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("aggressor", "Metal3", 0.2, 0.62))),
     pair("victim", "aggressor"), "43.2 drawn"),
    ("Metal2 0.2 with a Metal2 0.2 at 0.42", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("aggressor", "Metal2", 0.2, 0.62))),
     pair("victim", "aggressor"), "78.1 drawn"),
    ("Metal2 0.2, a neighbour at 0.21 and a second at 0.62", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("near", "Metal2", 0.2, 0.41), ("far", "Metal2", 0.2, 0.82))),
     pair("victim", "far"), "14.2 drawn"),
    ("Metal2 0.2 with one at 0.62 alone", section.CrossSection(wires(
        ("victim", "Metal2", 0.2, 0.0), ("far", "Metal2", 0.2, 0.82))),
     pair("victim", "far"), "58.0 drawn"),
    ("lone Metal2 0.2 over substrate", section.CrossSection(wires(("victim", "Metal2", 0.2, 0.0))),
     "victim", "71.2 drawn"),
    ("lone Metal2 0.2 over a Metal1 plane", section.CrossSection(wires(("victim", "Metal2", 0.2, 0.0)), "Metal1"),
     "victim", "116.0 drawn"),
    ("lone Metal1 0.16 over substrate", section.CrossSection(wires(("victim", "Metal1", 0.16, 0.0))),
     "victim", "79.7 drawn"),
    ("lone Metal1 0.16 over a GatPoly plane", section.CrossSection(wires(("victim", "Metal1", 0.16, 0.0)), "GatPoly"),
     "victim", "107.0 drawn"),
]


def drawn_solution(stack, cross):
    # The same problem with each box widened back to its drawn width about its centre.
    problem = section.problem(stack, cross)
    boxes = []
    for wire, box in zip(cross.wires, problem.boxes):
        half = wire.width / 2
        boxes.append(replace(box, left=field.snap(wire.centre - half), right=field.snap(wire.centre + half)))
    return field.converge(replace(problem, boxes=tuple(boxes))).solution


def main():
    kit = open_kit()
    stack, _, _ = kit_tech(kit)
    magic = read_magic_styles(magic_extract_path(kit))
    rules = read_rcx_rules(rcx_rules_path())

    sections = {}
    for path in sorted(CASES.glob("*.toml")):
        record = load_record(path, kit)
        network = build_network(record, "tt", stack, magic, section.solve_section)
        for load in network.spans:
            sections.setdefault(load.span.section, []).append(f"{path.stem} {load.start:g}-{load.end:g}")

    lines = ["| cross-section (victim first, centres in um) | pair | field printed | field drawn | "
             "OpenRCX rule | Magic nominal rule | ss factor | ff factor |",
             "|---|---|---|---|---|---|---|---|"]
    for cross, uses in sections.items():
        printed = section.solve_section(stack, cross)
        drawn = drawn_solution(stack, cross)
        victim = cross.wires[0]
        label = cross.describe()
        rows = []
        rows.append(("ground " + victim.name, printed.ground[victim.name], drawn.ground[victim.name],
                     None, magic.ground(NOMINAL, victim.layer, victim.width, cross.below),
                     corners.ground_factor(magic, victim.layer, victim.width, cross.below, "ss"),
                     corners.ground_factor(magic, victim.layer, victim.width, cross.below, "ff")))
        for wire in cross.wires[1:]:
            pair = frozenset((victim.name, wire.name))
            if wire.layer == victim.layer:
                spacing = edge_spacing(victim, wire)
                rule = rules.side(victim.layer, cross.below, spacing)[0]
                nominal = magic.coupling(NOMINAL, victim.layer, spacing)
            else:
                spacing, rule, nominal = edge_spacing(victim, wire), None, None
            rows.append((f"{victim.name}-{wire.name} at {spacing:.3g}", printed.coupling[pair], drawn.coupling[pair],
                         rule, nominal,
                         corners.coupling_factor(stack, magic, victim.layer, wire.layer, "ss"),
                         corners.coupling_factor(stack, magic, victim.layer, wire.layer, "ff")))
        for name, ours, theirs, rule, nominal, ss, ff in rows:
            rule_text = "-" if rule is None else f"{rule:.1f}"
            nominal_text = "-" if nominal is None else f"{nominal:.1f}"
            lines.append(f"| {label} ({', '.join(uses)}) | {name} | {ours:.1f} | {theirs:.1f} | {rule_text} | "
                         f"{nominal_text} | {ss:.4f} | {ff:.4f} |")
            label = ""

    lines += ["", "| case (drawn widths and edge spacings in um) | figure | field printed | field drawn | "
              "design review's solution |", "|---|---|---|---|---|"]
    for text, cross, figure, reference in REFERENCES:
        printed = section.solve_section(stack, cross)
        drawn = drawn_solution(stack, cross)
        pick = (lambda solution: solution.ground[figure]) if isinstance(figure, str) else \
            (lambda solution: solution.coupling[figure])
        name = figure if isinstance(figure, str) else "-".join(sorted(figure))
        lines.append(f"| {text} | {name} | {pick(printed):.1f} | {pick(drawn):.1f} | {reference} |")

    lines += ["", "| layer | drawn width um | ohm/um tt | ss/tt | ff/tt |", "|---|---|---|---|---|"]
    for layer, width in (("Metal2", 0.2), ("Metal2", 0.5), ("Metal3", 0.2), ("TopMetal2", 2.0)):
        tt = corners.wire_resistance_per_um(stack, layer, width, "tt")
        ss = corners.wire_resistance_per_um(stack, layer, width, "ss")
        ff = corners.wire_resistance_per_um(stack, layer, width, "ff")
        lines.append(f"| {layer} | {width:g} | {tt:.4f} | {ss / tt:.4f} | {ff / tt:.4f} |")

    OUT.write_text("Written by `.venv/bin/python doc/probes/issue18/per_um.py` (aF/um and ohm/um).\n\n"
                   + "\n".join(lines) + "\n")
    print(OUT, file=sys.stderr)


if __name__ == "__main__":
    main()
