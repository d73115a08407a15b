import argparse
import json
import shutil
import signal
import sys
import threading
from pathlib import Path

from . import kit as kitfacts
from .errors import CharacterisationError, RefinementError, SideStateError, SimulationError, UfxtalkError
from .files import RunLock, library_cells, prepare_folder, write_atomic


class Terminated(KeyboardInterrupt):
    pass


def characterise(arguments):
    from .characterise.cell import CELLS, characterise_cell
    from .characterise.progress import Progress
    from .characterise.runner import Runner
    from .liberty import writer

    # CHECKS BEFORE ANY WORK
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    corner = kitfacts.corner(arguments.corner)
    out = Path(arguments.out)
    runs = prepare_folder(out / "runs" / corner.name)
    libraries = prepare_folder(out / "lib" / corner.name)
    reports = prepare_folder(out / "characterise" / corner.name)
    cells = sorted(set(arguments.cells))
    command = f"ufxtalk characterise --corner {corner.name}"
    if cells != sorted(CELLS):
        command += " --cells " + " ".join(cells)
    library = libraries / f"{writer.library_name(corner.name)}.lib"

    with RunLock(runs, command):
        _keep_fuller_library(library, cells, "does not characterise")
        kit = kitfacts.open_kit(arguments.kit)
        header = kitfacts.stdcell_header(kit, corner.name)
        writer.check_corner(corner, header)

        progress = Progress(sys.stderr)
        try:
            runner = Runner(kit, runs, jobs=arguments.jobs, fresh=arguments.fresh, progress=progress)
            progress.line(f"characterising {', '.join(cells)} at {corner.name} on {runner.jobs} workers in {runs}")
            written, left_out, summary = [], {}, {}
            for cell in cells:
                before = runner.stats.transients
                try:
                    result = characterise_cell(runner, kit, corner, header, cell)
                except (RefinementError, SideStateError) as error:
                    left_out[cell] = str(error)
                    progress.line(f"{cell} left out of the library: {error}")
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
            elapsed = progress.clock() - progress.start
        finally:
            progress.close()

        report = {
            "command": command, "corner": corner.name, "jobs": runner.jobs, "cells": summary,
            "left_out": left_out, "transients": runner.stats.transients, "runs": runner.stats.count(),
            "reused_runs": runner.stats.reused, "wall_seconds": round(elapsed, 1),
            "seconds_per_transient": {
                family: {"median": round(runner.stats.median(family), 3),
                         "mean": round(sum(times) / len(times), 3), "max": round(max(times), 3),
                         "count": len(times)}
                for family, times in runner.stats.seconds.items()
            },
        }
        write_atomic(reports / "summary.json", json.dumps(report, indent=1) + "\n")
        _keep_fuller_library(library, [cell.spec.name for cell in written], "left out")
        write_atomic(library, writer.render_library(corner, header, written, command))

    print(f"wrote {library} ({len(written)} cells, {runner.stats.transients} transients, "
          f"{runner.stats.count()} decks run and {runner.stats.reused} reused, "
          f"{elapsed:.0f} s on {runner.jobs} workers)")
    for cell, reason in left_out.items():
        print(f"left out: {cell}: {reason}")
    return 0


def function(arguments):
    from .function.report import read_file, report

    sys.stdout.write(report(read_file(arguments.file), arguments.cell))
    return 0


def _keep_fuller_library(library, cells, reason):
    others = sorted(library_cells(library) - set(cells))
    if others:
        raise CharacterisationError(
            f"{library} holds {', '.join(others)}, which this run {reason}, so it is left as it is "
            "(remove it to accept fewer cells, or give another --out)")


# COMMAND LINE

def _jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a job count of at least 1")
    return value


def build_parser():
    from .characterise.cell import CELLS

    parser = argparse.ArgumentParser(
        prog="ufxtalk",
        description="Crosstalk delay and glitch calculator for the core-side nets of IHP sg13g2 IO macros.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    step = commands.add_parser(
        "characterise", help="characterise cells in ngspice and write Liberty",
        description="Characterise NLDM timing and pin capacitance in ngspice on the kit's transistor "
                    "netlists, and write OUT/lib/CORNER/ufxtalk_stdcell_CORNER.lib with a summary in "
                    "OUT/characterise/CORNER/summary.json.",
        epilog="The kit is found under $PDK_ROOT, the folder that holds ihp-sg13g2, and ngspice must be "
               "on PATH. Both cells at tt take about 12 minutes on two cores (7,328 transients). "
               "A deck that finished in OUT/runs/CORNER is reused while its text, its .spiceinit, the "
               "kit files that it includes and the ngspice build are unchanged. Ctrl-C ends the "
               "ngspice runs, removes their folders and keeps the finished ones for the next run. "
               "One run at a time may use OUT for a corner.")
    step.add_argument("--corner", default="tt", choices=sorted(kitfacts.CORNERS),
                      help="kit corner: MOS section, supply and temperature (default: tt)")
    step.add_argument("--cells", nargs="+", default=sorted(CELLS), choices=sorted(CELLS), metavar="CELL",
                      help=f"cells to characterise, of {', '.join(sorted(CELLS))} (default: all). A run of "
                           "fewer cells will not replace a library that holds others")
    step.add_argument("--kit", default=kitfacts.KIT_NAME,
                      help=f"kit folder under $PDK_ROOT (default: {kitfacts.KIT_NAME}, the only kit supported)")
    step.add_argument("--jobs", type=_jobs, default=None,
                      help="ngspice runs at once, one thread each (default: the cores this process may use)")
    step.add_argument("--out", default="build",
                      help="folder for run folders, libraries and summaries (default: build)")
    step.add_argument("--fresh", action="store_true",
                      help="rerun every deck, even one that finished in an earlier run")
    step.set_defaults(handler=characterise)

    step = commands.add_parser(
        "function", help="print the pins, arcs and holding states that a Liberty or ALF file gives",
        description="Read the cells of a Liberty (.lib) or ALF (.alf) file and print, for each cell, its "
                    "pins with role, active level and the glitch direction that upsets them, its arcs "
                    "with every side state, and the input and stored states that hold each output.",
        epilog="A cell that uses a construct outside what the reader handles is refused by name with "
               "the construct and its line, and asking for it with --cell is an error.")
    step.add_argument("file", help="Liberty or ALF file")
    step.add_argument("--cell", help="print this cell only")
    step.set_defaults(handler=function)
    return parser


def _terminate(number, frame):
    raise Terminated


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    in_main = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGTERM, _terminate) if in_main else None
    try:
        return arguments.handler(arguments)
    except UfxtalkError as error:
        print(f"ufxtalk: {str(error).replace(chr(10), ' ')}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as stop:
        print("ufxtalk: interrupted, ngspice runs in flight ended and their folders removed, "
              "finished runs kept for the next run", file=sys.stderr)
        return 143 if isinstance(stop, Terminated) else 130
    finally:
        if in_main:
            signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
