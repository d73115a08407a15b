from pathlib import Path

import pytest

from ufxtalk.errors import FunctionError
from ufxtalk.function.alf import read_alf
from ufxtalk.function.liberty import read_liberty

CASES = Path(__file__).parent / "cases" / "function"

BUFFER = (b'library (probe) {\n  cell (uf_buf) {\n    pin (A) {\n      direction : input;\n    }\n'
          b'    pin (Y) {\n      direction : output;\n      function : "A";\n    }\n  }\n}\n')
ALF_BUFFER = (b"LIBRARY probe {\n  CELL uf_buf {\n    PIN A { DIRECTION = input ; }\n"
              b"    PIN Y { DIRECTION = output ; }\n    FUNCTION { BEHAVIOR { Y = A ; } }\n  }\n}\n")


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def read(path):
    return read_alf(path) if path.suffix == ".alf" else read_liberty(path)


def failure(path):
    with pytest.raises(FunctionError) as caught:
        read(path)
    return str(caught.value)


# BYTES IN COMMENTS

def test_latin1_copyright_sign_in_a_comment_reads():
    assert b"\xa9" in (CASES / "latin1.lib").read_bytes()
    assert list(read_liberty(CASES / "latin1.lib").cells) == ["uf_buf"]


@pytest.mark.parametrize("comment", [
    b"/* \xa9 */\n",
    b"// \xa9 line comment\n",
    b"/* first line\n   second \xe9\xe8 line */\n",
    b'/* a quote " and \xa9 inside the comment */\n',
])
@pytest.mark.parametrize("form", ["lib", "alf"])
def test_non_utf8_bytes_in_comments_read(tmp_path, comment, form):
    text = BUFFER if form == "lib" else ALF_BUFFER
    assert list(read(write(tmp_path, f"probe.{form}", comment + text)).cells) == ["uf_buf"]


def test_utf8_outside_a_comment_reads(tmp_path):
    text = BUFFER.replace(b"  cell", '  comment : "\u00b5m \u00a9";\n  cell'.encode(), 1)
    assert list(read_liberty(write(tmp_path, "probe.lib", text)).cells) == ["uf_buf"]


def test_non_utf8_byte_in_a_comment_keeps_line_numbers(tmp_path):
    faulty = BUFFER.replace(b'function : "A"', b'function : "A % B"')
    library = read_liberty(write(tmp_path, "probe.lib", b"/* \xa9\n\xa9 */\n" + faulty))
    assert library.refused["uf_buf"].startswith(f"{tmp_path / 'probe.lib'} line 10: ")


# BYTES OUTSIDE COMMENTS

@pytest.mark.parametrize("data, line, offset", [
    (b'/* ok */\xa9\n' + BUFFER, 1, 8),                                  # just past the end of a comment
    (BUFFER.replace(b'"A"', b'"A\xa9"'), 8, 140),                        # inside a string
    (b'/* \xc2\xb5 */\n' + BUFFER.replace(b'"A"', b'"http://\xa9"'), 9, 155),   # a string holding //
    (b"/* open \xa9\n" + BUFFER, 1, 8),                                  # a comment that is never closed
])
def test_non_utf8_byte_outside_a_comment_names_line_and_offset(tmp_path, data, line, offset):
    path = write(tmp_path, "probe.lib", data)
    assert data[offset] == 0xA9
    assert failure(path) == (f"{path} line {line}: byte 0xA9 at offset {offset} is not UTF-8 "
                             f"and lies outside a comment")


@pytest.mark.parametrize("name, data", [("bom.lib", BUFFER), ("bom.alf", ALF_BUFFER)])
def test_byte_order_mark_is_read_past(tmp_path, name, data):
    assert list(read(write(tmp_path, name, b"\xef\xbb\xbf" + data)).cells) == ["uf_buf"]


def test_offset_after_a_byte_order_mark_counts_it(tmp_path):
    path = write(tmp_path, "bom.lib", b"\xef\xbb\xbf\xa9" + BUFFER)
    assert failure(path) == f"{path} line 1: byte 0xA9 at offset 3 is not UTF-8 and lies outside a comment"


def test_non_utf8_byte_in_alf_behavior_fails(tmp_path):
    path = write(tmp_path, "probe.alf", ALF_BUFFER.replace(b"Y = A", b"Y = A\xe9"))
    assert failure(path) == f"{path} line 5: byte 0xE9 at offset 132 is not UTF-8 and lies outside a comment"


# FILES THAT ARE NOT TEXT

@pytest.mark.parametrize("suffix", ["lib", "alf"])
def test_gds_stream_is_not_text(tmp_path, suffix):
    path = write(tmp_path, f"cells.{suffix}", (CASES / "gds_stream.lib").read_bytes())
    assert failure(path) == f"{path}: byte 0x00 at offset 0 is a control character, so the file is not text"


@pytest.mark.parametrize("byte", [0x00, 0x08, 0x0B, 0x0E, 0x1F, 0x7F])
def test_control_byte_fails_the_file(tmp_path, byte):
    path = write(tmp_path, "probe.lib", BUFFER.replace(b"  cell", bytes([byte]) + b" cell"))
    assert failure(path) == (f"{path}: byte 0x{byte:02X} at offset 18 is a control character, "
                             f"so the file is not text")


@pytest.mark.parametrize("byte", [b"\t", b"\r", b"\x0c"])
def test_tab_carriage_return_and_form_feed_are_text(tmp_path, byte):
    path = write(tmp_path, "probe.lib", BUFFER.replace(b"  cell", byte + b" cell"))
    assert list(read_liberty(path).cells) == ["uf_buf"]


def test_form_feed_keeps_line_numbers(tmp_path):
    faulty = BUFFER.replace(b'function : "A"', b'function : "A % B"')
    library = read_liberty(write(tmp_path, "probe.lib", b"/* page */\x0c\n" + faulty))
    assert library.refused["uf_buf"].startswith(f"{tmp_path / 'probe.lib'} line 9: ")


def test_file_that_cannot_be_read_fails(tmp_path, monkeypatch):
    path = write(tmp_path, "probe.lib", BUFFER)

    def refuse(self):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(Path, "read_bytes", refuse)
    assert failure(path) == f"{path}: cannot be read (Permission denied)"


# EMPTY FILES

@pytest.mark.parametrize("data", [b"", b"\n", b" \t\r\n\x0c\n"])
@pytest.mark.parametrize("suffix", ["lib", "alf"])
def test_empty_file(tmp_path, data, suffix):
    path = write(tmp_path, f"empty.{suffix}", data)
    assert failure(path) == f"{path}: the file is empty"


@pytest.mark.parametrize("name, data, reason", [
    ("comment.lib", b"/* only a comment */\n", "Liberty does not parse"),
    ("comment.alf", b"/* only a comment */\n", "the file holds no LIBRARY"),
])
def test_file_of_one_comment_is_not_empty(tmp_path, name, data, reason):
    message = failure(write(tmp_path, name, data))
    assert reason in message and "empty" not in message
