"""Cost of reading one net of a large SPEF against OpenSTA reading all of it, written to spef_bench.md.

Run from the project's root: taskset -c 4,5 .venv/bin/python doc/probes/issue24/spef_bench.py
"""
import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

from ufxtalk.kit import open_kit
from ufxtalk.nets.record import load_record
from ufxtalk.nets.verilog import read_verilog, verilog_text
from ufxtalk.proof.opensta import SCRIPT, kit_cut_text, liberty_cells, parse_sta_output

CORES = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
COMMAND = f"taskset -c {CORES} .venv/bin/python doc/probes/issue24/spef_bench.py"
SAMPLE = Path("samples/nets/tt/three_aggressors_m2.spef")
RECORD = Path("tests/cases/nets/three_aggressors_m2.toml")
LIBRARIES = [Path("libraries/ufxtalk_stdcell_tt.lib"), Path("libraries/ufxtalk_io_tt.lib")]
FOLDER = Path("build/spef_bench")
OUT = Path(__file__).with_name("spef_bench.md")
DESIGN = "spef_bench"
COPIES = 700
NET = "victim_c5"
TIMEOUT = 600           # s, for one timed run

_WALL = re.compile(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)")
_RSS = re.compile(r"Maximum resident set size \(kbytes\): (\d+)")


def fail(message):
    print(f"spef_bench: {message}", file=sys.stderr)
    sys.exit(1)


# COPIES

def renamer(spef_text):
    """A function that appends _cK to every net and instance name of the sample in a text."""
    nets = re.findall(r"^\*D_NET (\S+)", spef_text, re.M)
    instances = re.findall(r"^\*I (\S+):\S+", spef_text, re.M)
    if not nets or not instances:
        fail(f"{SAMPLE}: no *D_NET or no *I line to rename")
    names = sorted(set(nets + instances), key=len, reverse=True)
    pattern = re.compile(r"(?<![\w$\\])(" + "|".join(map(re.escape, names)) + r")(?=[:\s(),;])")
    return lambda text, copy: pattern.sub(lambda match: f"{match.group(1)}_c{copy}", text)


def write_copies(kit):
    text = SAMPLE.read_text()
    start = text.find("\n*D_NET ") + 1
    if start == 0:
        fail(f"{SAMPLE}: no *D_NET line")
    header = [line for line in text[:start].splitlines(keepends=True) if not line.startswith("//")]
    header = "".join(header).replace('*DESIGN "three_aggressors_m2"', f'*DESIGN "{DESIGN}"')
    if f'*DESIGN "{DESIGN}"' not in header:
        fail(f"{SAMPLE}: no *DESIGN line to rename")
    body = text[start:]
    rename = renamer(text)

    verilog = verilog_text(load_record(RECORD, kit)).splitlines()
    opening = next(number for number, line in enumerate(verilog) if line.startswith("module "))
    closing = verilog.index("endmodule")
    cells = "\n".join(verilog[opening + 1:closing]) + "\n"

    FOLDER.mkdir(parents=True, exist_ok=True)
    spef = FOLDER / f"{DESIGN}.spef"
    with open(spef, "w") as file:
        file.write(f"// {COPIES} renamed copies of {SAMPLE}, written by {COMMAND}\n")
        file.write(header)
        for copy in range(COPIES):
            file.write(rename(body, copy))
    netlist = FOLDER / f"{DESIGN}.v"
    with open(netlist, "w") as file:
        file.write(f"// {COPIES} renamed copies of the cells of {RECORD}\nmodule {DESIGN} ();\n")
        for copy in range(COPIES):
            file.write(rename(cells, copy))
        file.write("endmodule\n")
    return spef, netlist, cells


# TIMED RUNS

def timed(arguments, label, log, environment=None):
    """Wall time in s and maximum resident set in MB of one run, from /usr/bin/time -v."""
    report = FOLDER / f"{label}.time"
    try:
        completed = subprocess.run(["/usr/bin/time", "-v", "-o", str(report), *arguments], stdin=subprocess.DEVNULL,
                                   env=environment, capture_output=True, text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{label} did not finish within {TIMEOUT} s")
    except OSError as error:
        fail(f"{label} did not start ({error.strerror or error})")
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        fail(f"{label} exited with status {completed.returncode}, see {log}")
    times = report.read_text()
    wall, rss = _WALL.search(times), _RSS.search(times)
    if not wall or not rss:
        fail(f"{report}: no wall time or maximum resident set size")
    hours, minutes, seconds = wall.groups()
    return (int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds), int(rss.group(1)) / 1024,
            completed.stdout, completed.stderr)


def ours(spef, run):
    ufxtalk = Path(sys.executable).with_name("ufxtalk")
    if not ufxtalk.is_file():
        fail(f"{ufxtalk} is missing")
    wall, rss, out, err = timed([str(ufxtalk), "net", "--flow-spef", str(spef), "--flow-net", NET],
                                f"ufxtalk_{run}", FOLDER / f"ufxtalk_{run}.log")
    if not out.startswith(f"net {NET} of the flow SPEF {spef}:"):
        fail(f"ufxtalk printed no report of {NET}, see {FOLDER / f'ufxtalk_{run}.log'}")
    return wall, rss, err.splitlines()


def opensta(kit, spef, netlist, cells, run):
    ours_cells = set()
    for library in LIBRARIES:
        ours_cells |= set(liberty_cells(library).cells)
    used = sorted(set(re.findall(r"^\s*(\S+) \S+ \(", cells, re.M)))
    missing = [cell for cell in used if cell not in ours_cells]
    cut = (FOLDER / "kit_cells_tt.lib").absolute()
    if missing:
        cut.write_text(kit_cut_text(kit.stdcell_liberty("tt"), missing))
    environment = dict(os.environ, LIB_FILES=" ".join(f"{{{library.absolute()}}}" for library in LIBRARIES),
                       KIT_LIB_FILE=str(cut) if missing else "", VERILOG_FILE=str(netlist.absolute()),
                       DESIGN_NAME=DESIGN, SPEF_FILE=str(spef.absolute()))
    wall, rss, out, _ = timed(["sta", "-no_splash", "-exit", str(SCRIPT)], f"sta_{run}", FOLDER / f"sta_{run}.log",
                              environment)

    # Unannotated drivers are allowed only on outputs that the netlist leaves open, as in the project's check.
    read = parse_sta_output(out)
    if read.messages or read.unparsed or not read.reported or read.partial:
        fail(f"OpenSTA did not read {spef} cleanly, see {FOLDER / f'sta_{run}.log'}")
    instances = read_verilog(netlist).instances
    for pin in read.unannotated:
        name, _, pin_name = pin.rpartition("/")
        if name not in instances or pin_name in instances[name].pins:
            fail(f"OpenSTA left the driver {pin} unannotated, see {FOLDER / f'sta_{run}.log'}")
    if sorted(read.kit_cells) != missing:
        fail(f"OpenSTA read {' '.join(read.kit_cells) or 'no cells'} from the kit, not {' '.join(missing)}")
    return wall, rss, missing


def version(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        fail(f"{command[0]} did not run")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=int, default=3, help="timed runs of each tool, of which the median is kept")
    runs = parser.parse_args().runs
    if runs < 1:
        fail("--runs must be at least 1")

    kit = open_kit()
    spef, netlist, cells = write_copies(kit)
    with open(spef, "rb") as file:
        lines = sum(1 for _ in file)
    megabytes = spef.stat().st_size / 2**20

    results = {"ufxtalk": [], "sta": []}
    printed = []
    for run in range(runs):
        wall, rss, printed = ours(spef, run)
        results["ufxtalk"].append((wall, rss))
        wall, rss, missing = opensta(kit, spef, netlist, cells, run)
        results["sta"].append((wall, rss))
        print(f"run {run + 1}: ufxtalk {results['ufxtalk'][-1][0]:.2f} s {results['ufxtalk'][-1][1]:.0f} MB, "
              f"sta {wall:.2f} s {rss:.0f} MB", file=sys.stderr)

    median = {tool: (statistics.median(wall for wall, _ in values), statistics.median(rss for _, rss in values))
              for tool, values in results.items()}
    time_ratio = median["ufxtalk"][0] / median["sta"][0]
    memory_ratio = median["ufxtalk"][1] / median["sta"][1]
    over = [name for name, ratio in (("time", time_ratio), ("memory", memory_ratio)) if ratio > 2]

    lines_out = [
        "# SPEF reader cost against OpenSTA", "",
        f"Written by `{COMMAND}` with OpenSTA {version(['sta', '-version'])} and Python {sys.version.split()[0]}, "
        f"{runs} timed runs of each tool, of which the median is given.", "",
        f"The SPEF holds {COPIES} renamed copies of `{SAMPLE}` ({lines:,} lines, {megabytes:.1f} MB, "
        f"{4 * COPIES} nets) and is written to `{spef}` with its Verilog netlist. "
        f"We time `ufxtalk net --flow-spef {spef} --flow-net {NET}`, which keeps {NET} and its coupled nets, "
        f"and OpenSTA reading the whole file with `sta/spef_read.tcl`, linked to our tt Liberty and "
        f"{', '.join(missing) or 'no cell'} cut from the kit's. Both are whole processes under `/usr/bin/time -v`.", "",
        "| run | wall s | max RSS MB |", "|---|---|---|",
    ]
    for tool, label in (("ufxtalk", "ufxtalk net, one net"), ("sta", "OpenSTA, whole file")):
        for number, (wall, rss) in enumerate(results[tool], 1):
            lines_out.append(f"| {label}, run {number} | {wall:.2f} | {rss:.0f} |")
    lines_out += [
        "",
        "| | ufxtalk | OpenSTA | ratio |", "|---|---|---|---|",
        f"| wall s | {median['ufxtalk'][0]:.2f} | {median['sta'][0]:.2f} | {time_ratio:.2f} |",
        f"| max RSS MB | {median['ufxtalk'][1]:.0f} | {median['sta'][1]:.0f} | {memory_ratio:.2f} |",
        "",
        "The bound is 2 for each ratio. " + (f"Over it: {' and '.join(over)}." if over else "Both are within it."),
    ]
    if printed:
        lines_out += ["", "ufxtalk printed on stderr:", ""] + [f"- {line}" for line in printed]
    OUT.write_text("\n".join(lines_out) + "\n")
    print("\n".join(lines_out))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
