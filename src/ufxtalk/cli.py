import argparse
import json
import shutil
import signal
import sys
import threading
from pathlib import Path

from . import kit as kitfacts
from .errors import (CharacterisationError, FolderError, NetError, RefinementError, SimulationError, UfxtalkError,
                     UsageError)
from .entry import Terminated, terminate
from .files import RunLock, library_cells, prepare_folder, write_atomic


def characterise(arguments):
    if arguments.sample:
        return sample(arguments)
    from .characterise.cell import DRIVERS, IO, characterise_cell
    from .characterise.progress import Progress
    from .characterise.runner import Runner
    from .liberty import writer
    from .netlists import write_io_netlist

    # CHECKS BEFORE ANY WORK
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    corner = kitfacts.corner(arguments.corner)
    out = Path(arguments.out)
    runs = prepare_folder(out / "runs" / corner.name)
    library_folder = prepare_folder(out / "lib" / corner.name)
    reports = prepare_folder(out / "characterise" / corner.name)
    cells = sorted(set(arguments.cells))
    command = f"ufxtalk characterise --corner {corner.name}"
    if cells != sorted(DRIVERS):
        command += " --cells " + " ".join(cells)
    kinds = sorted({DRIVERS[cell].library for cell in cells})
    libraries = {kind: library_folder / f"{writer.library_name(corner.name, kind)}.lib" for kind in kinds}

    with RunLock(runs, command):
        for kind, library in libraries.items():
            _keep_fuller_library(library, [cell for cell in cells if DRIVERS[cell].library == kind],
                                 "does not characterise")
        kit = kitfacts.open_kit(arguments.kit)
        headers = {kind: (kitfacts.io_header if kind == IO else kitfacts.stdcell_header)(kit, corner.name)
                   for kind in kinds}
        for header in headers.values():
            writer.check_corner(corner, header)
        netlist = None
        if IO in kinds:
            netlist = write_io_netlist(kit, prepare_folder(out / "netlists") / "sg13g2_IOPadIn.sp").resolve()

        progress = Progress(sys.stderr)
        try:
            runner = Runner(kit, runs, jobs=arguments.jobs, fresh=arguments.fresh, progress=progress)
            progress.line(f"characterising {', '.join(cells)} at {corner.name} on {runner.jobs} workers in {runs}")
            written, left_out, summary = {kind: [] for kind in kinds}, {}, {}
            for cell in cells:
                kind = DRIVERS[cell].library
                before = runner.stats.transients
                try:
                    result = characterise_cell(runner, kit, corner, headers[kind], cell,
                                               netlist if kind == IO else None)
                except RefinementError as error:
                    left_out[cell] = str(error)
                    progress.line(f"{cell} left out of the library: {error}")
                    continue
                written[kind].append(result)
                summary[cell] = {"transients": runner.stats.transients - before,
                                 "arcs": [_arc_summary(arc) for arc in result.arcs]}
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
        for kind, library in libraries.items():
            _keep_fuller_library(library, [cell.spec.name for cell in written[kind]], "left out")
            write_atomic(library, writer.render_library(corner, headers[kind], written[kind], command, kind))

    for kind, library in libraries.items():
        print(f"wrote {library} ({len(written[kind])} cells)")
    print(f"{runner.stats.transients} transients, {runner.stats.count()} decks run and {runner.stats.reused} "
          f"reused, {elapsed:.0f} s on {runner.jobs} workers")
    for cell, reason in left_out.items():
        print(f"left out: {cell}: {reason}")
    return 0


def sample(arguments):
    from .characterise.cell import DRIVERS, IO, STDCELL
    from .characterise.progress import Progress
    from .characterise.runner import Runner
    from .characterise.sample import read_sample, recapacitate, resimulate, sample_library_path
    from .liberty.tree import Comment, render
    from .netlists import write_io_netlist

    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    chosen = read_sample(arguments.sample)
    committed = Path(arguments.committed)
    out = Path(arguments.out)
    folder = prepare_folder(out / "sample")
    kit = kitfacts.open_kit(arguments.kit)
    netlist = write_io_netlist(kit, prepare_folder(out / "netlists") / "sg13g2_IOPadIn.sp").resolve()
    command = f"ufxtalk characterise --sample {arguments.sample}"
    progress = Progress(sys.stderr)
    written = []
    try:
        for corner_name in chosen.corners():
            corner = kitfacts.corner(corner_name)
            runs = prepare_folder(out / "runs" / "sample" / corner.name)
            with RunLock(runs, command):
                headers = {STDCELL: kitfacts.stdcell_header(kit, corner.name), IO: kitfacts.io_header(kit, corner.name)}
                libraries = {}
                for kind in (STDCELL, IO):
                    path = sample_library_path(committed, corner.name, kind)
                    if not path.is_file():
                        raise CharacterisationError(f"committed library {path} is missing")
                    libraries[kind] = (path, kitfacts.parse_liberty_text(path.read_text(), str(path)))
                runner = Runner(kit, runs, jobs=arguments.jobs, fresh=arguments.fresh, progress=progress)
                entries, capacitances = 0, 0
                for item in chosen.arcs:
                    if item.corner != corner.name:
                        continue
                    progress.begin(f"{corner.name} {item.cell} {item.related_pin} {item.timing_type}")
                    library = libraries[DRIVERS[item.cell].library][1]
                    entries += resimulate(runner, kit, corner, headers, netlist, library, item)
                for item in chosen.pins:
                    if item.corner != corner.name:
                        continue
                    progress.begin(f"{corner.name} {item.cell}/{item.pin} capacitance")
                    recapacitate(runner, kit, corner, headers, netlist, libraries[DRIVERS[item.cell].library][1], item)
                    capacitances += 1
                for kind, (path, library) in libraries.items():
                    comment = Comment(
                        f"Sample written by `{command}`: {path} with the sample's table entries and pin",
                        "capacitances simulated afresh in ufxtalk's own ngspice runs; every other value is copied from it.")
                    target = sample_library_path(folder, corner.name, kind)
                    write_atomic(target, render(comment) + str(library))
                    written.append(target)
                progress.line(f"{corner.name}: {entries} table entries and {capacitances} pin capacitances "
                              f"simulated afresh, {runner.stats.transients} transients in {runner.stats.count()} decks")
    finally:
        progress.close()
    for path in written:
        print(f"wrote {path}")
    return 0


def _arc_summary(arc):
    return {
        "pin": arc.pin, "timing_type": arc.timing_type,
        "side_states": [side.when() or "1" for side in arc.sides],
        "default": {edge: "slowest at each point" if number < 0 else arc.sides[number].when() or "1"
                    for edge, number in arc.default.items()},
        "index_1": arc.grid.index_1, "index_2": arc.grid.index_2,
        "added_1": arc.grid.added_1, "added_2": arc.grid.added_2,
        "rounds": arc.grid.rounds, "crossover_rounds": arc.grid.crossover_rounds,
        "check_points": arc.grid.checked,
    }


def playback(arguments):
    from .characterise.playback import playback_disable, read_limits, worst
    from .characterise.progress import Progress
    from .characterise.runner import Runner
    from .liberty.writer import library_name

    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    corner = kitfacts.corner(arguments.corner)
    share, seconds = read_limits(arguments.limits)
    path = Path(arguments.libraries) / f"{library_name(corner.name)}.lib"
    if not path.is_file():
        raise CharacterisationError(f"library {path} is missing")
    library = kitfacts.parse_liberty_text(path.read_text(), str(path))
    kit = kitfacts.open_kit(arguments.kit)
    header = kitfacts.stdcell_header(kit, corner.name)
    runs = prepare_folder(Path(arguments.out) / "runs" / "playback" / corner.name)
    progress = Progress(sys.stderr)
    try:
        with RunLock(runs, f"ufxtalk playback --corner {corner.name}"):
            runner = Runner(kit, runs, jobs=arguments.jobs, fresh=True, progress=progress)
            comparisons = playback_disable(runner, kit, corner, header, library, share, seconds,
                                           _existing(arguments.header), _existing(arguments.netlist))
    finally:
        progress.close()
    for item in comparisons:
        print(f"{item.cell} {item.related} {item.table} when {item.when or '-'} at {item.kind} point "
              f"({item.point[0]:g}, {item.point[1]:g}): table {item.table_seconds * 1e12:.2f} ps, "
              f"ngspice {item.ngspice_seconds * 1e12:.2f} ps, ratio {item.ratio:.3f}")
    print(f"disable_points = {len(comparisons)}")
    print(f"disable_error_ratio = {worst(comparisons).ratio:.4f}")
    return 0


def _existing(name):
    if name is None:
        return None
    path = Path(name).resolve()
    if not path.is_file():
        raise CharacterisationError(f"{name} is missing")
    return path


def function(arguments):
    from .function.report import read_file, report

    sys.stdout.write(report(read_file(arguments.file), arguments.cell))
    return 0


def net(arguments):
    from .nets import report
    from .nets.builder import build_network
    from .tech.magic import magic_extract_path, read_magic_styles
    from .tech.rcx import rcx_rules_path, read_rcx_rules
    from .nets.record import kit_tech, read_record
    from .nets.reduce import grounded, grounded_spef, reduce_net
    from .nets.section import solve_section
    from .nets.spef_reader import read_spef, unescape
    from .nets.spef_writer import write_spef
    from .nets.verilog import write_verilog

    if not arguments.records and not arguments.flow_net:
        raise UsageError("give a geometry record, or --flow-spef with --flow-net for a net without one")
    if arguments.flow_net and not arguments.flow_spef:
        raise UsageError("--flow-net names a net of the flow SPEF, so it needs --flow-spef")

    arguments.doing = "reading the kit and the input files"
    kit = kitfacts.open_kit(arguments.kit)
    stack, rules, pins = kit_tech(kit)
    magic = read_magic_styles(magic_extract_path(kit))
    records = [read_record(path, stack, rules, pins) for path in arguments.records]
    stems = {}
    for record in records:
        other = stems.setdefault(record.path.stem, record.path)
        if other != record.path:
            raise UsageError(f"records {other} and {record.path} would both write {record.path.stem}.spef, "
                           f"so rename one of them")
    recorded = {wire.name for record in records for wire in record.wires}
    flow = (read_spef(arguments.flow_spef, nets=recorded | {unescape(given) for given in arguments.flow_net} - {None})
            if arguments.flow_spef else None)
    for line in flow.not_made if flow else ():
        print(line, file=sys.stderr)
    flow_nets = []
    for given in arguments.flow_net:
        name = unescape(given)
        if name is None:
            raise NetError(f"--flow-net {given} ends in a lone backslash")
        if name not in flow_nets:
            flow_nets.append(name)
    for name in flow_nets:
        if name in recorded:
            raise UsageError(f"--flow-net {name} has a geometry record, whose values are used, so drop one of them")
        if name not in flow.names:
            raise NetError(f"{flow.path}: the flow SPEF holds no net {name}")
    flow_reductions = {name: reduce_net(grounded_spef(flow, name)) for name in flow_nets}
    rcx_path = rcx_rules_path(arguments.rules) if arguments.compare else None
    rcx = read_rcx_rules(rcx_path) if rcx_path else None
    corners = list(kitfacts.CORNERS) if arguments.corner == "all" else [arguments.corner]
    out = Path(arguments.out) / "nets"
    if records:
        for folder in [out / "sections", *(out / corner for corner in corners)]:
            prepare_folder(folder)

    changes = {}

    def solve(stack, section):
        arguments.doing = "solving the field of cross-sections"
        result = solve_section(stack, section, cache=out / "sections",
                               notice=lambda line: print(line, file=sys.stderr))
        changes[section] = (result.grid_change, result.domain_change)
        return result

    for record, given in zip(records, arguments.records):
        for corner in corners:
            network = build_network(record, corner, stack, magic, solve)
            arguments.doing = "writing SPEF"
            folder = out / corner
            spef = write_spef(network, folder / f"{record.path.stem}.spef", f"ufxtalk net {given} --corner {corner}")
            write_verilog(record, folder / f"{record.path.stem}.v")
            reductions = [reduce_net(grounded(network, wire.name)) for wire in record.wires]
            lines = [f"net {record.victim.name} of {record.path} at {corner}, SPEF in {spef}"]
            lines += report.spans_lines(network, changes)
            lines += report.totals_lines(network)
            lines += report.reduction_lines(reductions, f"at {corner}", report.pin_names(network))
            if flow:
                lines += report.flow_lines(network, reductions, flow)
            if arguments.compare:
                lines += report.compare_lines(network, rcx, rcx_path, stack)
            if arguments.network:
                lines += report.network_lines(network)
            print("\n".join(lines) + "\n")

    for name in flow_nets:
        lines = [f"net {name} of the flow SPEF {flow.path}: no geometry record, so no crosstalk figure or "
                 f"verdict is given, and its base comes from the flow SPEF as it is"]
        lines += report.reduction_lines([flow_reductions[name]], "of the flow SPEF")
        print("\n".join(lines) + "\n")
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
    from .characterise.cell import DRIVERS

    parser = argparse.ArgumentParser(
        prog="ufxtalk",
        description="Crosstalk delay and glitch calculator for the core-side nets of IHP sg13g2 IO macros.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    step = commands.add_parser(
        "characterise", help="characterise cells in ngspice and write Liberty",
        description="Characterise NLDM timing and pin capacitance in ngspice on the kit's transistor "
                    "netlists (the generated one for sg13g2_IOPadIn), and write "
                    "OUT/lib/CORNER/ufxtalk_stdcell_CORNER.lib and ufxtalk_io_CORNER.lib with a summary in "
                    "OUT/characterise/CORNER/summary.json.",
        epilog="The kit is found under $PDK_ROOT, the folder that holds ihp-sg13g2, and ngspice must be "
               "on PATH. The five drivers take about 50 minutes per corner on two cores. "
               "A deck that finished in OUT/runs/CORNER is reused while its text, its .spiceinit, the "
               "files that it includes and the ngspice build are unchanged. Ctrl-C ends the "
               "ngspice runs, removes their folders and keeps the finished ones for the next run. "
               "One run at a time may use OUT for a corner.")
    step.add_argument("--corner", default="tt", choices=sorted(kitfacts.CORNERS),
                      help="kit corner: MOS section, supply and temperature (default: tt)")
    step.add_argument("--cells", nargs="+", default=sorted(DRIVERS), choices=sorted(DRIVERS), metavar="CELL",
                      help=f"cells to characterise, of {', '.join(sorted(DRIVERS))} (default: all). A run of "
                           "fewer cells will not replace a library that holds others")
    step.add_argument("--kit", default=kitfacts.KIT_NAME,
                      help=f"kit folder under $PDK_ROOT (default: {kitfacts.KIT_NAME}, the only kit supported)")
    step.add_argument("--jobs", type=_jobs, default=None,
                      help="ngspice runs at once, one thread each (default: the cores this process may use)")
    step.add_argument("--out", default="build",
                      help="folder for run folders, libraries and summaries (default: build)")
    step.add_argument("--fresh", action="store_true",
                      help="rerun every deck, even one that finished in an earlier run")
    step.add_argument("--sample", metavar="FILE",
                      help="simulate afresh only the arcs, points and pins that FILE names, at every corner it "
                           "names, and write OUT/sample/ as copies of the committed libraries with those values "
                           "replaced (--corner and --cells do not apply)")
    step.add_argument("--committed", default="libraries",
                      help="folder of the committed libraries that --sample starts from (default: libraries)")
    step.set_defaults(handler=characterise, usage_error=step.error)

    step = commands.add_parser(
        "playback", help="compare the three-state disable tables of a written library with fresh ngspice runs",
        description="Simulate every three_state_disable table of LIBRARIES/ufxtalk_stdcell_CORNER.lib afresh at "
                    "one grid point and at the centre of one cell, and print each comparison and the worst "
                    "error as a share of the specification's arc bound (disable_error_ratio, 1.0 is the bound).",
        epilog="signoff does not simulate disable arcs, so this is our own check of them. Every run is fresh.")
    step.add_argument("--corner", default="tt", choices=sorted(kitfacts.CORNERS), help="kit corner (default: tt)")
    step.add_argument("--libraries", default="libraries", help="folder of the libraries (default: libraries)")
    step.add_argument("--limits", default="signoff/ufxtalk.limits.toml",
                      help="the specification's limits file (default: signoff/ufxtalk.limits.toml)")
    step.add_argument("--header", help="SPICE file of model lines, temperature and parameters that takes the "
                                       "place of the corner's model lines (signoff's $SIGNOFF_HEADER)")
    step.add_argument("--netlist", help="SPICE netlist of the cells that takes the place of the kit's "
                                        "(signoff's $SIGNOFF_NETLIST)")
    step.add_argument("--kit", default=kitfacts.KIT_NAME, help=argparse.SUPPRESS)
    step.add_argument("--jobs", type=_jobs, default=None, help="ngspice runs at once (default: the cores)")
    step.add_argument("--out", default="build", help="folder for the run folders (default: build)")
    step.set_defaults(handler=playback, usage_error=step.error)

    step = commands.add_parser(
        "function", help="print the pins, arcs and holding states that a Liberty or ALF file gives",
        description="Read the cells of a Liberty (.lib) or ALF (.alf) file and print, for each cell, its "
                    "pins with role, active level and the glitch direction that upsets them, its arcs "
                    "with every side state, and the input and stored states that hold each output.",
        epilog="A cell that uses a construct outside what the reader handles is refused by name with "
               "the construct and its line, and asking for it with --cell is an error.")
    step.add_argument("file", help="Liberty or ALF file")
    step.add_argument("--cell", help="print this cell only")
    step.set_defaults(handler=function, usage_error=step.error)

    step = commands.add_parser(
        "net", help="build the coupled RC of geometry records, write their SPEF and print its forms",
        description="Read each geometry record, solve the field of every cross-section along the victim in "
                    "the kit's ITF stack, write the net's SPEF and a Verilog netlist of its cells to "
                    "OUT/nets/CORNER/RECORD.spef and .v, and print each "
                    "span's capacitance per um, the totals of resistance, ground and coupling capacitance of "
                    "every net, its driving-point pi and Elmore delays, and with --network the segmented "
                    "network.",
        epilog="Each distinct cross-section is solved once and kept in OUT/nets/sections for later runs. "
               "Resistance takes the printed width and the corner's temperature; ss and ff take the "
               "specification's sheet resistance and Magic's high and low styles for vias and capacitance.")
    step.add_argument("records", nargs="*", metavar="RECORD", help="geometry record (TOML)")
    step.add_argument("--corner", default="tt", choices=sorted(kitfacts.CORNERS) + ["all"],
                      help="RC corner (default: tt)")
    step.add_argument("--compare", action="store_true",
                      help="print the flow's OpenRCX rule values of the victim's layer beside ours")
    step.add_argument("--rules", metavar="FILE",
                      help="OpenRCX rules file for --compare (default: the flow's rcx_patterns.rules)")
    step.add_argument("--network", action="store_true", help="print every resistor, capacitor and pin")
    step.add_argument("--flow-spef", metavar="FILE",
                      help="a flow's SPEF: its values of the records' nets are printed beside ours")
    step.add_argument("--flow-net", action="append", default=[], metavar="NET",
                      help="a net of --flow-spef without a record: its pi and Elmore forms are printed from the "
                           "flow SPEF, with no crosstalk figure or verdict (may be given more than once)")
    step.add_argument("--kit", default=kitfacts.KIT_NAME, help=argparse.SUPPRESS)
    step.add_argument("--out", default="build", help="folder for the SPEF and the solution cache (default: build)")
    step.set_defaults(handler=net, usage_error=step.error)
    return parser


# File arguments and the words that name them
FILE_ARGUMENTS = {"file": "Liberty or ALF file", "sample": "sample file", "limits": "limits file",
                  "header": "header file", "netlist": "netlist", "records": "record", "flow_spef": "SPEF file",
                  "rules": "OpenRCX rules file"}


def _refuse_folders(arguments):
    for name, words in FILE_ARGUMENTS.items():
        given = getattr(arguments, name, None)
        for path in given if isinstance(given, list) else [given]:
            if path is not None and Path(path).is_dir():
                raise FolderError(f"{words} {path} is a folder")


def _interrupted(arguments):
    if arguments.command == "net":
        doing = getattr(arguments, "doing", "reading the kit and the input files")
        if not arguments.records:
            return f"interrupted while {doing}, nothing written"
        sections = Path(arguments.out) / "nets" / "sections"
        return f"interrupted while {doing}, finished cross-sections kept in {sections}, no half-written SPEF or Verilog"
    if arguments.command == "function":
        return f"interrupted while reading {arguments.file}, no report printed"
    if arguments.command == "playback":
        return "interrupted, ngspice runs in flight ended and their folders removed, no comparison printed"
    return "interrupted, ngspice runs in flight ended and their folders removed, finished runs kept for the next run"


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    in_main = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGTERM, terminate) if in_main else None
    try:
        _refuse_folders(arguments)
        return arguments.handler(arguments)
    except UsageError as error:
        arguments.usage_error(str(error))
    except UfxtalkError as error:
        print(f"ufxtalk: {str(error).replace(chr(10), ' ')}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as stop:
        print(f"ufxtalk: {_interrupted(arguments)}", file=sys.stderr)
        return 143 if isinstance(stop, Terminated) else 130
    finally:
        if in_main:
            signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
