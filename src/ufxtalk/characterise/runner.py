import os
import re
import shutil
import signal
import statistics
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template
from typing import NamedTuple

from ..errors import FolderError, SimulationError
from .progress import Progress
from .reuse import ReuseKeys, forget_results, load_result, store_result

# Twenty times the median run time of each deck family, measured with ngspice 45 at tt on this
# project's machine (doc/results.md names the run). A run that reaches it has failed.
WATCHDOG_SECONDS = {
    "nldm": 29.0,       # median 1.458 s
    "nldm_io": 50.0,    # median 2.523 s
    "pincap": 15.0,     # median 0.754 s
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


@dataclass(kw_only=True)
class Run:
    family: str             # deck family, picks the watchdog
    point: str              # what the run measures, for error messages
    deck: str               # whole deck text
    folder: str             # relative to the runner's root, the same for the same deck on every run
    measures: tuple = ()    # names that must come back as numbers, others are returned as found
    transients: int = 1     # analyses in the deck


class Result(NamedTuple):
    run: Run
    values: dict
    seconds: float
    reused: bool


@dataclass
class Stats:
    seconds: dict = field(default_factory=dict)    # family -> run times of the decks that ran
    transients: int = 0                             # analyses behind every result, reused or not
    reused: int = 0

    def add(self, result):
        self.transients += result.run.transients
        if result.reused:
            self.reused += 1
        else:
            self.seconds.setdefault(result.run.family, []).append(result.seconds)

    def count(self, family=None):
        if family:
            return len(self.seconds.get(family, []))
        return sum(len(times) for times in self.seconds.values())

    def median(self, family):
        return statistics.median(self.seconds[family])


class _Stopped(Exception):
    pass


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


# MEASURES

def parse_measures(text, where):
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{where}: measure line is garbled: {line.strip()}") from None
    return found


def missing_measures(values, names):
    return [name for name in names if name.lower() not in values]


def require_measures(values, names, where):
    missing = missing_measures(values, names)
    if missing:
        raise SimulationError(f"{where}: measure {', '.join(missing)} failed or is missing")


# RUNNER

class Runner:
    def __init__(self, kit, root, *, jobs=None, watchdog=None, fresh=False, progress=None):
        self._ngspice = shutil.which("ngspice")
        if not self._ngspice:
            raise SimulationError("ngspice is not on PATH")
        self.kit = kit
        self.root = Path(root)
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.watchdog = dict(WATCHDOG_SECONDS)
        if watchdog:
            self.watchdog.update(watchdog)
        if fresh:
            forget_results(self.root)
        self.progress = progress or Progress()
        self.stats = Stats()
        self.spiceinit = self.kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"
        self.environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(self.kit.root.parent))
        self.keys = ReuseKeys(self._ngspice, self.spiceinit, self.environment)
        self._folders = set()
        self._lock = threading.Lock()
        self._active = {}
        self._stopping = False

    def run(self, runs):
        """Run every deck, or reuse its finished folder. The first failure or an interruption
        kills the runs in flight, removes their folders and is raised."""
        runs = list(runs)
        for item in runs:
            if item.folder in self._folders:
                raise SimulationError(f"deck {item.family} at {item.point}: folder {self.root / item.folder} "
                                      "is used twice in one characterisation")
            self._folders.add(item.folder)

        self.progress.add_planned(len(runs))
        results = [None] * len(runs)
        pool = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = {pool.submit(self._run_one, item): number for number, item in enumerate(runs)}
            for future in as_completed(futures):
                result = future.result()
                results[futures[future]] = result
                self.stats.add(result)
                self.progress.deck_done(result.reused)
        except BaseException:
            self._stop(pool)
            raise
        pool.shutdown(wait=True)
        return results

    def _stop(self, pool):
        # A second Ctrl-C or SIGTERM must not cut the cleanup short.
        in_main = threading.current_thread() is threading.main_thread()
        previous = {number: signal.signal(number, signal.SIG_IGN)
                    for number in (signal.SIGINT, signal.SIGTERM)} if in_main else {}
        try:
            with self._lock:
                self._stopping = True
                processes = list(self._active.values())
            for process in processes:
                _kill(process)
            pool.shutdown(wait=True, cancel_futures=True)
        finally:
            with self._lock:
                self._stopping = False
            for number, handler in previous.items():
                signal.signal(number, handler)

    def _run_one(self, item):
        where = f"deck {item.family} at {item.point} (folder {self.root / item.folder})"
        try:
            limit = self.watchdog[item.family]
        except KeyError:
            raise SimulationError(f"{where}: no watchdog for deck family '{item.family}'") from None
        if self._stopping:
            raise _Stopped

        folder = self.root / item.folder
        key = self.keys.key(item.deck, folder)
        stored = load_result(folder, key)
        if stored is not None:
            require_measures(stored.values, item.measures, where)
            return Result(item, stored.values, stored.seconds, True)

        try:
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_text(self.spiceinit)
            (folder / "deck.sp").write_text(item.deck)
        except OSError as error:
            raise FolderError(f"cannot write run folder {folder}: {error.strerror or error}") from None

        start = time.monotonic()
        try:
            with self._lock:
                if self._stopping:
                    raise _Stopped
                # Own session, so a Ctrl-C at the terminal reaches only this process, which
                # then kills the whole group, any shell that ngspice started included.
                try:
                    process = subprocess.Popen(
                        [self._ngspice, "-b", "deck.sp"], cwd=folder, env=self.environment,
                        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                        text=True, start_new_session=True)
                except OSError as error:
                    raise SimulationError(f"{where}: ngspice did not start: {error.strerror or error}") from None
                self._active[item.folder] = process
            try:
                stdout, stderr = process.communicate(timeout=limit)
            except subprocess.TimeoutExpired:
                _kill(process)
                process.communicate()
                raise SimulationError(f"{where}: watchdog stopped ngspice after {limit:g} s") from None
            finally:
                with self._lock:
                    self._active.pop(item.folder, None)
            if self._stopping:
                raise _Stopped
        except _Stopped:
            shutil.rmtree(folder, ignore_errors=True)
            raise
        seconds = time.monotonic() - start

        log = stdout + "\n" + stderr
        try:
            (folder / "deck.log").write_text(log)
        except OSError as error:
            raise FolderError(f"cannot write run folder {folder}: {error.strerror or error}") from None
        if process.returncode != 0:
            raise SimulationError(f"{where}: ngspice exited with {process.returncode}")
        lowered = log.lower()
        for pattern in ABORT_PATTERNS:
            if pattern in lowered:
                raise SimulationError(f"{where}: ngspice reports '{pattern}'")
        values = parse_measures(stdout, where)
        require_measures(values, item.measures, where)
        store_result(folder, key, values, seconds)
        return Result(item, values, seconds, False)


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
