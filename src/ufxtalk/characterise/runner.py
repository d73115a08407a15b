import os
import re
import shutil
import statistics
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

# Twenty times the median run time of each deck family, measured with ngspice 45 at tt on this
# project's machine (doc/results.md names the run). A run that reaches it has failed.
WATCHDOG_SECONDS = {
    "nldm": 25.0,
    "pincap": 12.0,
}

ABORT_PATTERNS = (
    "timestep too small",
    "simulation(s) aborted",
    "simulation interrupted",
    "no such file",
    "could not find",
    "unknown subckt",
    "fatal error",
)

_MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    family: str         # deck family, picks the watchdog
    point: str          # what the run measures, for error messages
    deck: str           # whole deck text
    measures: tuple     # names that must come back as numbers; others are returned as found
    folder: str = ""    # relative to the runner's root, unique per run
    transients: int = 1 # analyses in the deck


@dataclass
class Result:
    run: Run
    values: dict
    seconds: float


@dataclass
class Stats:
    seconds: dict = field(default_factory=dict)    # family -> list of run times
    transients: int = 0

    def add(self, family, seconds, transients):
        self.seconds.setdefault(family, []).append(seconds)
        self.transients += transients

    def count(self, family=None):
        if family:
            return len(self.seconds.get(family, []))
        return sum(len(times) for times in self.seconds.values())

    def median(self, family):
        return statistics.median(self.seconds[family])


def deck_template(name):
    return Template(resources.files("ufxtalk.decks").joinpath(name).read_text())


def render(template, **fields):
    try:
        return template.substitute(**{key: _spice(value) for key, value in fields.items()})
    except KeyError as missing:
        raise SimulationError(f"deck field {missing} not given") from None


def _spice(value):
    if isinstance(value, float):
        return f"{value:.10g}"
    return str(value)


def parse_measures(text, names, where):
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{where}: measure line is garbled: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: measure {', '.join(missing)} failed or is missing")
    return found


class Runner:
    def __init__(self, kit, root, jobs=None, watchdog=None):
        self.kit = kit
        self.root = Path(root)
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.watchdog = dict(WATCHDOG_SECONDS)
        if watchdog:
            self.watchdog.update(watchdog)
        self.stats = Stats()
        self._spiceinit = self.kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"
        self._ngspice = shutil.which("ngspice")
        if not self._ngspice:
            raise SimulationError("ngspice is not on PATH")

    def run(self, runs):
        runs = list(runs)
        for number, item in enumerate(runs):
            if not item.folder:
                item.folder = f"{item.family}/{number:05d}"
        names = [item.folder for item in runs]
        if len(set(names)) != len(names):
            raise SimulationError("two runs share one folder")

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(self._run_one, runs))
        for result in results:
            self.stats.add(result.run.family, result.seconds, result.run.transients)
        return results

    def _run_one(self, item):
        where = f"deck {item.family} at {item.point} (folder {self.root / item.folder})"
        try:
            limit = self.watchdog[item.family]
        except KeyError:
            raise SimulationError(f"{where}: no watchdog for deck family '{item.family}'") from None

        folder = self.root / item.folder
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self._spiceinit)
        (folder / "deck.sp").write_text(item.deck)

        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(self.kit.root.parent))
        start = time.monotonic()
        try:
            completed = subprocess.run(
                [self._ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=limit)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{where}: watchdog stopped ngspice after {limit:g} s") from None
        seconds = time.monotonic() - start

        log = completed.stdout + "\n" + completed.stderr
        (folder / "deck.log").write_text(log)
        if completed.returncode != 0:
            raise SimulationError(f"{where}: ngspice exited with {completed.returncode}")
        lowered = log.lower()
        for pattern in ABORT_PATTERNS:
            if pattern in lowered:
                raise SimulationError(f"{where}: ngspice reports '{pattern}'")
        values = parse_measures(completed.stdout, [name.lower() for name in item.measures], where)
        return Result(item, values, seconds)
