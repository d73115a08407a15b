"""Driving-point pi of every case net played back against its full RC in ngspice, written to pi_playback.md.

Run from the project's root: .venv/bin/python doc/probes/issue19/pi_playback.py
"""
import re
import sys
from pathlib import Path

from ufxtalk.kit import open_kit
from ufxtalk.proof import pi_playback as playback
from ufxtalk.nets.builder import build_network
from ufxtalk.tech.magic import magic_extract_path, read_magic_styles
from ufxtalk.nets.record import kit_tech, load_record
from ufxtalk.nets.reduce import grounded, reduce_net
from ufxtalk.nets.section import solve_section

COMMAND = ".venv/bin/python doc/probes/issue19/pi_playback.py"
CASES = Path("tests/cases/nets")
RUNS = Path("build/nets/pi_playback")
OUT = Path(__file__).with_name("pi_playback.md")
CORNERS = ("tt", "ss", "ff")
JOBS = 2


def row(label, item):
    return (f"| {label} | {item.driver_ohms:g} | {item.delay_full:.3f} | {item.delay_pi:.3f} | "
            f"{100 * item.delay_share:+.2f} | {item.slew_full:.3f} | {item.slew_pi:.3f} | {100 * item.slew_share:+.2f} |")


def worst_lines(results, labels):
    lines = []
    for quantity in ("delay", "slew"):
        item = playback.worst(results, quantity)
        share = item.delay_share if quantity == "delay" else item.slew_share
        error = item.delay_error if quantity == "delay" else item.slew_error
        lines.append(f"- Worst {quantity} error: {100 * share:+.2f}% ({error:+.3f} ps), "
                     f"{labels[id(item)]} at {item.driver_ohms:g} ohm.")
    return lines


def main():
    kit = open_kit()
    stack, _, _ = kit_tech(kit)
    magic = read_magic_styles(magic_extract_path(kit))
    runner = playback.playback_runner(kit, RUNS, jobs=JOBS, fresh=True)
    version = re.search(r"ngspice-\S+", runner.keys.version).group(0)

    planned, labels = [], []
    for corner in CORNERS:
        for path in sorted(CASES.glob("*.toml")):
            record = load_record(path, kit)
            network = build_network(record, corner, stack, magic, solve_section)
            for wire in record.wires:
                net = grounded(network, wire.name)
                reduction = reduce_net(net)
                for ohms in playback.DRIVER_OHMS:
                    planned.append(playback.plan(net, reduction, ohms, playback.SLEW_PS,
                                                 f"{corner}/{path.stem}/{wire.name}/rd{ohms:g}"))
                    labels.append((corner, f"{path.stem} {wire.name}"))
    results = playback.play(runner, planned)
    label_of = {id(item): label for item, (_, label) in zip(results, labels)}

    small = [item for item in results if item.small]
    missed = playback.misses(results)
    lines = [f"Written by `{COMMAND}` with {version}, {len(results)} decks on {JOBS} jobs "
             f"(median run {runner.stats.median(playback.FAMILY):.3f} s).", "",
             f"Each deck drives the grounded net (coupling taken to ground) and its pi from a 0 to 1 V ramp of "
             f"{playback.SLEW_PS:g} ps (10-90%) through the driver resistance Rd. Delay is the driving point's 50% "
             "from the ramp's 50%, and slew its 10-90% time, both in ps. The error is the pi's against the full RC. "
             f"The bound is {100 * playback.BOUND_SHARE:g}% or {playback.BOUND_PS:g} ps, whichever is larger, "
             f"and {playback.BOUND_PS:g} ps alone where the full-RC delay is below {playback.SMALL_DELAY_PS:g} ps.",
             ""]
    if small:
        lines.append("Below 1 ps of full-RC delay: " + ", ".join(
            f"{label_of[id(item)]} at {item.driver_ohms:g} ohm" for item in small) + ".")
    else:
        lines.append(f"No net has a full-RC delay below {playback.SMALL_DELAY_PS:g} ps.")
    if missed:
        lines.append("Outside the bound: " + ", ".join(
            f"{label_of[id(item)]} at {item.driver_ohms:g} ohm" for item in missed) + ".")
    else:
        lines.append(f"Every one of the {len(results)} playbacks is within the bound.")
    lines += [""] + worst_lines(results, label_of)

    for corner in CORNERS:
        chosen = [item for item, (at, _) in zip(results, labels) if at == corner]
        lines += ["", f"## {corner}", "",
                  "| net | Rd ohm | full delay | pi delay | delay error % | full slew | pi slew | slew error % |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [row(label_of[id(item)], item) for item in chosen]
        lines += [""] + worst_lines(chosen, label_of)

    OUT.write_text("# Pi playback of the case nets\n\n" + "\n".join(lines) + "\n")
    print(OUT, file=sys.stderr)


if __name__ == "__main__":
    main()
