import fcntl
import os
import re
from pathlib import Path

from .errors import FolderError

_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\")\s]+)\"?\s*\)", re.M)


def prepare_folder(path):
    """Make the folder and prove that a file can be written in it."""
    path = Path(path)
    probe = path / f".write-probe.{os.getpid()}"
    try:
        path.mkdir(parents=True, exist_ok=True)
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise FolderError(f"cannot write to folder {path}: {error.strerror or error}") from None
    return path


def read_text(path, error, what="file"):
    """Text of a UTF-8 file. A file that cannot be read, or a byte that is not UTF-8, raises
    error in one line, the byte with its line and offset."""
    path = Path(path)
    if path.is_dir():
        raise error(f"{what} {path} is a folder")
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise error(f"{what} {path} is missing") from None
    except OSError as failure:
        raise error(f"{what} {path} cannot be read ({failure.strerror or failure})") from None
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as failure:
        line = raw.count(b"\n", 0, failure.start) + 1
        raise error(f"{path} line {line}: byte 0x{raw[failure.start]:02X} at offset {failure.start} "
                    f"is not UTF-8") from None


def write_atomic(path, text):
    """Write beside the target and rename, so that an interruption never leaves half a file."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        raise FolderError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        temporary.unlink(missing_ok=True)


def library_cells(path):
    """Cell names of a Liberty file, or an empty set where there is no file."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        return set()
    except OSError as error:
        raise FolderError(f"cannot read {path}: {error.strerror or error}") from None
    return set(_CELL.findall(text))


class RunLock:
    """An exclusive lock on a run folder, held until the process ends. The kernel drops it with
    the process, so a crashed run leaves no stale lock."""

    def __init__(self, folder, command):
        self.folder = Path(folder)
        self.path = self.folder / "lock"
        self.command = command
        self.file = None

    def __enter__(self):
        try:
            self.file = open(self.path, "a+")
        except OSError as error:
            raise FolderError(f"cannot write to folder {self.folder}: {error.strerror or error}") from None
        try:
            fcntl.flock(self.file, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self.file.seek(0)
            holder = self.file.read().strip() or "a process that has not written its name yet"
            self.file.close()
            raise FolderError(f"{self.folder} is in use by {holder}, so wait for it to end "
                              "or give another --out") from None
        self.file.seek(0)
        self.file.truncate()
        self.file.write(f"process {os.getpid()} ({self.command})\n")
        self.file.flush()
        return self

    def __exit__(self, *exception):
        self.file.truncate(0)
        self.file.close()
        return False
