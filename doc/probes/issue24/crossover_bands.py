"""Measure the band of every default transition table where the slowest side state changes
inside a grid cell, against fresh ngspice runs across each such cell, and write a Markdown
table of the bands.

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
from ufxtalk.files import prepare_folder, write_atomic
from ufxtalk.proof.crossover import measure_bands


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
            for band in measure_bands(runner, kit, corner, header, library, share, seconds):
                rows.append((band, str(path)))
            transients += runner.stats.transients
    finally:
        progress.close()

    source = f" The libraries are {arguments.source}." if arguments.source else ""
    command = shlex.join(["python", "doc/probes/issue24/crossover_bands.py", *sys.argv[1:]])
    lines = [f"Written by `{command}` ({transients} transients).{source} Each band is the default transition "
             f"table of one arc and edge at one corner. Cells are the grid cells whose corners do not share "
             f"one slowest side state. Nine points across each such cell, along the axis where the state "
             f"changes and at the centre of the other, were simulated in every side state. The width is the "
             f"widest run of points whose error exceeds the specification's {share * 100:g}% or "
             f"{seconds * 1e12:g} ps across one slew or one load interval, with its share of that interval, and "
             f"the worst is the largest error of any point.",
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
                     f"{worst.point[0]:.5g}, {worst.point[1] * 1e3:.4g} | {worst.ratio:.2f} |")
    write_atomic(Path(arguments.report), "\n".join(lines) + "\n")
    print(f"wrote {arguments.report}")


if __name__ == "__main__":
    main()
