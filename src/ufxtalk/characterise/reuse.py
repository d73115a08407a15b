import hashlib
import json
import os
import re
import subprocess
import threading
from pathlib import Path
from typing import NamedTuple

from ..errors import FolderError, SimulationError

RESULT_FILE = "result.json"

_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)(\s+\S+)?", re.I)
_SOURCEPATH = re.compile(r"^\s*setc?s?\s+sourcepath\s*=\s*\((.*)\)", re.I | re.M)
_OSDI = re.compile(r"^\s*osdi\s+'?([^'\s]+)'?", re.I | re.M)


class Stored(NamedTuple):
    values: dict
    seconds: float


class ReuseKeys:
    """Keys a finished run by everything that can change its measures: the deck, the .spiceinit,
    the ngspice build, and every kit file that the deck or the .spiceinit pulls in."""

    def __init__(self, ngspice, spiceinit, environment):
        self._digests = {}
        self._closures = {}
        self._lock = threading.Lock()
        completed = subprocess.run([ngspice, "-v"], capture_output=True, text=True,
                                   stdin=subprocess.DEVNULL, env=environment)
        if completed.returncode != 0 or "ngspice" not in completed.stdout:
            raise SimulationError(f"{ngspice} -v did not name its version")
        # The banner shows the release but not the build (its date reads 1970 here), so the
        # executable itself is part of the key.
        executable = Path(ngspice).resolve()
        self.version = f"{completed.stdout.strip()}\n{self._digest(executable)}"
        self.spiceinit = spiceinit
        self.environment = environment
        expanded = _expand(spiceinit, environment)
        self.sourcepath = [Path(token) for match in _SOURCEPATH.finditer(expanded)
                           for token in match.group(1).split() if not token.startswith("$")]
        self.osdi = sorted(Path(name) for name in _OSDI.findall(expanded))

    def key(self, deck, folder):
        digest = hashlib.sha256()
        for part in (deck, self.spiceinit, self.version):
            digest.update(part.encode())
            digest.update(b"\0")
        files = set(self.osdi)
        for name in _included(deck):
            files |= self._closure(self._resolve(name, Path(folder), "the deck"))
        for path in sorted(files):
            digest.update(f"{path}\0{self._digest(path)}\0".encode())
        return digest.hexdigest()

    def _resolve(self, name, folder, where):
        name = _expand(name.strip("'\""), self.environment)
        path = Path(name)
        candidates = [path] if path.is_absolute() else [folder / path] + [root / path for root in self.sourcepath]
        for candidate in candidates:
            if candidate.is_file():
                return candidate.resolve()
        raise SimulationError(f"{where} includes {name}, which is found neither beside it nor on the sourcepath")

    def _closure(self, path):
        with self._lock:
            if path in self._closures:
                return self._closures[path]
        found = {path}
        pending = [path]
        while pending:
            current = pending.pop()
            for name in _included(current.read_text(errors="replace")):
                child = self._resolve(name, current.parent, str(current))
                if child not in found:
                    found.add(child)
                    pending.append(child)
        with self._lock:
            self._closures[path] = found
        return found

    def _digest(self, path):
        with self._lock:
            if path in self._digests:
                return self._digests[path]
        try:
            value = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error.strerror or error}") from None
        with self._lock:
            self._digests[path] = value
        return value


def _included(text):
    # A .lib line with one word opens a section. With two it names a file and a section.
    names = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if not match:
            continue
        if line.lstrip()[:4].lower() == ".lib" and not match.group(2):
            continue
        names.append(match.group(1))
    return names


def _expand(text, environment):
    return re.sub(r"\$(\w+)", lambda match: environment.get(match.group(1), match.group(0)), text)


# RESULT FILES

def forget_results(root):
    """Drop every stored result under root, so that nothing from before a fresh run can be
    reused after an interrupted one."""
    for path in Path(root).rglob(RESULT_FILE):
        try:
            path.unlink()
        except OSError as error:
            raise FolderError(f"cannot remove {path}: {error.strerror or error}") from None


def load_result(folder, key):
    path = Path(folder) / RESULT_FILE
    try:
        stored = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(stored, dict) or stored.get("key") != key:
        return None
    values, seconds = stored.get("values"), stored.get("seconds")
    if not isinstance(values, dict) or not isinstance(seconds, (int, float)):
        return None
    if not all(isinstance(value, (int, float)) for value in values.values()):
        return None
    return Stored({name: float(value) for name, value in values.items()}, float(seconds))


def store_result(folder, key, values, seconds):
    path = Path(folder) / RESULT_FILE
    temporary = path.with_name(f".{RESULT_FILE}.{os.getpid()}.tmp")
    try:
        temporary.write_text(json.dumps({"key": key, "values": values, "seconds": seconds}))
        os.replace(temporary, path)
    except OSError as error:
        raise FolderError(f"cannot write run folder {folder}: {error.strerror or error}") from None
