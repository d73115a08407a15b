from __future__ import annotations

import re
from bisect import bisect_right
from pathlib import Path

from ..errors import FunctionError

_CONTROL = re.compile(rb"[\x00-\x08\x0b\x0e-\x1f\x7f]")     # every control byte but tab, LF, FF and CR
_SKIPPED = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*', re.S)
_ESCAPED = re.compile("[\udc80-\udcff]")     # a byte that is not UTF-8, under surrogateescape
_BYTE_ORDER_MARK = "\ufeff"


def read_source(path, form: str) -> str:
    """Text of a Liberty or ALF file. A byte that is not UTF-8 is taken only inside a comment,
    where vendor files carry latin-1 copyright signs, and is read there as U+FFFD."""
    path = Path(path)
    if path.is_dir():
        raise FunctionError(f"{form} file {path} is a folder")
    if not path.is_file():
        raise FunctionError(f"{form} file {path} is missing")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise FunctionError(f"{path}: cannot be read ({error.strerror})") from None

    control = _CONTROL.search(data)
    if control:
        raise FunctionError(f"{path}: byte 0x{data[control.start()]:02X} at offset {control.start()} is a control "
                            f"character, so the file is not text")
    text = data.decode("utf-8", errors="surrogateescape")
    if not _ESCAPED.search(text):
        return text.removeprefix(_BYTE_ORDER_MARK)

    # NON-UTF-8 BYTES IN COMMENTS
    spans = [match.span() for match in _SKIPPED.finditer(text) if not match.group().startswith('"')]
    starts = [start for start, _ in spans]
    for byte in _ESCAPED.finditer(text):
        index = bisect_right(starts, byte.start()) - 1
        if index < 0 or byte.start() >= spans[index][1]:
            line = text.count("\n", 0, byte.start()) + 1
            offset = len(text[:byte.start()].encode("utf-8", errors="surrogateescape"))
            raise FunctionError(f"{path} line {line}: byte 0x{data[offset]:02X} at offset {offset} is not UTF-8 "
                                f"and lies outside a comment")
    return _ESCAPED.sub("\ufffd", text).removeprefix(_BYTE_ORDER_MARK)
