"""Measure the band of every default transition table where the slowest side state changes
inside a grid cell, against fresh ngspice runs on lines across each such cell, and write a
Markdown table of the bands.

    python doc/probes/issue24/crossover_bands.py --libraries libraries --out build/bands \
        --report doc/probes/issue24/crossover_bands.md
"""
import argparse
import shlex
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ufxtalk import kit as kitfacts
from ufxtalk.characterise.playback import read_limits
from ufxtalk.characterise.progress import Progress
from ufxtalk.characterise.runner import Runner
from ufxtalk.errors import UfxtalkError
from ufxtalk.files import prepare_folder, write_atomic
from ufxtalk.proof.crossover import CROSSING_STEPS, EDGE_STEPS, PLACES, SAMPLES, measure_bands


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--libraries", default="libraries")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/bands")
    parser.add_argument("--report", required=True)
    parser.add_argument("--limits", default="signoff/ufxtalk.limits.toml")
    parser.add_argument("--source", help="where the libraries came from, for the report's first line")
    arguments = parser.parse_args()

    kit = kitfacts.open_kit(kitfacts.KIT_NAME)
    share, seconds = read_limits(arguments.limits)
    progress = Progress(sys.stderr)
    rows, transients = [], 0
    try:
        for name in arguments.corner:
            corner = kitfacts.corner(name)
            path = Path(arguments.libraries) / f"ufxtalk_stdcell_{name}.lib"
            library = parse_liberty(path.read_text())
            header = kitfacts.header_facts(library, str(path))
            runner = Runner(kit, prepare_folder(Path(arguments.out) / name), jobs=arguments.jobs, progress=progress)
            progress.begin(f"{name} crossover bands of {path}")
            bands = measure_bands(runner, kit, corner, header, library, share, seconds)
            rows += [(band, str(path)) for band in bands]
            transients += runner.stats.transients
            progress.line(f"{name}: {len(bands)} bands, {runner.stats.transients} transients")
    finally:
        progress.close()

    source = f" The libraries are {arguments.source}." if arguments.source else ""
    places = ", ".join(f"{place:g}" for place in PLACES)
    command = shlex.join(["python", "doc/probes/issue24/crossover_bands.py", *sys.argv[1:]])
    lines = [f"Written by `{command}` ({transients} transients).{source} Each band is the default transition "
             f"table of one arc and edge at one corner. Cells are the grid cells whose corners do not share "
             f"one slowest side state. Each such cell is crossed along the axis where the state changes by "
             f"{len(PLACES)} lines, at {places} of the other axis's interval, each with its two ends and {SAMPLES} even "
             f"points. Every step between neighbours whose slowest states differ was halved {CROSSING_STEPS} "
             f"times, and then every step between a miss and a pass in one state {EDGE_STEPS} times, with "
             f"every side state simulated at every point. "
             f"The width is the length of one line from its first to its last point whose error exceeds the "
             f"specification's {share * 100:g}% or {seconds * 1e12:g} ps, widened by half the step to the next "
             f"point on each side, the widest on any slew or load line, with its share of that interval. The "
             f"worst is the largest error of any point.",
             "",
             "| corner | cell | arc | table | cells | width in slew | width in load | share of its interval "
             "| worst error | at (ns, fF) | ratio to bound |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for band, path in rows:
        worst = band.worst
        error = worst.table - worst.ngspice
        lines.append(f"| {band.corner} | {band.cell} | {band.related} -> {band.output} | {band.table} | "
                     f"{band.cells} | {band.width_slew:.4g} ns | {band.width_load * 1e3:.4g} fF | "
                     f"{band.share * 100:.0f}% | "
                     f"{error * 1e12:+.2f} ps ({100 * error / worst.ngspice:+.2f}%) | "
                     f"{worst.point[0]:.6g}, {worst.point[1] * 1e3:.5g} | {worst.ratio:.2f} |")
    write_atomic(Path(arguments.report), "\n".join(lines) + "\n")
    print(f"wrote {arguments.report}")


if __name__ == "__main__":
    try:
        main()
    except (UfxtalkError, OSError) as error:
        sys.exit(f"crossover_bands: {error}")
