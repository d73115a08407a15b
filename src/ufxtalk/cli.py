import argparse
import json
import sys
import time
from pathlib import Path

from . import kit as kitfacts


def characterise(arguments):
    from .characterise import liberty, nldm
    from .characterise.runner import Runner, SimulationError
    from .characterise.table import RefinementError

    kit = kitfacts.open_kit(arguments.kit)
    corner = kitfacts.corner(arguments.corner)
    header = kitfacts.stdcell_header(kit, corner.name)
    liberty.check_corner(corner, header)
    out = Path(arguments.out)
    runner = Runner(kit, out / "runs" / corner.name, jobs=arguments.jobs)
    command = f"ufxtalk characterise --corner {corner.name}"
    if arguments.cells != sorted(nldm.CELLS):
        command += " --cells " + " ".join(arguments.cells)

    start = time.monotonic()
    written, left_out, summary = [], {}, {}
    for cell in arguments.cells:
        before = runner.stats.transients
        try:
            result = nldm.characterise_cell(runner, kit, corner, header, cell)
        except SimulationError as error:
            print(f"ufxtalk: {error}", file=sys.stderr)
            return 1
        except (RefinementError, nldm.SideStateError) as error:
            left_out[cell] = str(error)
            print(f"ufxtalk: {cell} left out of the library: {error}", file=sys.stderr)
            continue
        written.append(result)
        summary[cell] = {
            "transients": runner.stats.transients - before,
            "arcs": {
                arc.pin: {
                    "side_states": [state.when() or "1" for state in arc.states],
                    "default": {edge: arc.states[number].when() or "1" for edge, number in arc.default.items()},
                    "index_1": arc.grid.index_1, "index_2": arc.grid.index_2,
                    "added_1": arc.grid.added_1, "added_2": arc.grid.added_2,
                    "rounds": arc.grid.rounds, "check_points": arc.grid.checked,
                } for arc in result.arcs
            },
        }
    elapsed = time.monotonic() - start

    library = out / "lib" / corner.name / f"{liberty.library_name(corner.name)}.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(liberty.render_library(corner, header, written, command))

    report = {
        "command": command, "corner": corner.name, "jobs": runner.jobs, "cells": summary,
        "left_out": left_out, "transients": runner.stats.transients, "runs": runner.stats.count(),
        "wall_seconds": round(elapsed, 1),
        "seconds_per_transient": {
            family: {"median": round(runner.stats.median(family), 3),
                     "mean": round(sum(times) / len(times), 3), "max": round(max(times), 3),
                     "count": len(times)}
            for family, times in runner.stats.seconds.items()
        },
    }
    report_path = out / "characterise" / corner.name / "summary.json"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {library} ({len(written)} cells, {runner.stats.transients} transients, "
          f"{elapsed:.0f} s on {runner.jobs} workers)")
    for cell, reason in left_out.items():
        print(f"left out: {cell}: {reason}")
    return 0


def main(argv=None):
    from .characterise import nldm

    parser = argparse.ArgumentParser(prog="ufxtalk")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="characterise cells in ngspice and write Liberty")
    step.add_argument("--corner", default="tt", choices=sorted(kitfacts.CORNERS))
    step.add_argument("--cells", nargs="+", default=sorted(nldm.CELLS), choices=sorted(nldm.CELLS))
    step.add_argument("--kit", default=kitfacts.KIT_NAME)
    step.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    step.add_argument("--out", default="build")
    step.set_defaults(handler=characterise)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except kitfacts.KitError as error:
        print(f"ufxtalk: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
