import fcntl
import os

import pytest

from ufxtalk.errors import FolderError
from ufxtalk.files import RunLock, library_cells, prepare_folder, write_atomic

LIBRARY = """library (ufxtalk_stdcell_tt) {
  cell (sg13g2_a21oi_1) {
    area : 9.072;
  }
  cell ("sg13g2_buf_8") {
  }
}
"""


def test_folder_under_a_file_is_named(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(FolderError, match=f"cannot write to folder {tmp_path}/file/runs"):
        prepare_folder(tmp_path / "file" / "runs")
    assert prepare_folder(tmp_path / "runs" / "tt").is_dir()


def test_atomic_write_leaves_no_temporary_file(tmp_path):
    write_atomic(tmp_path / "a.lib", "first\n")
    write_atomic(tmp_path / "a.lib", "second\n")
    assert (tmp_path / "a.lib").read_text() == "second\n"
    assert os.listdir(tmp_path) == ["a.lib"]


def test_failed_atomic_write_leaves_no_temporary_file(tmp_path):
    (tmp_path / "a.lib").mkdir()
    (tmp_path / "a.lib" / "inside").write_text("")
    with pytest.raises(FolderError, match="cannot write"):
        write_atomic(tmp_path / "a.lib", "new\n")
    assert os.listdir(tmp_path) == ["a.lib"]


def test_library_cells(tmp_path):
    (tmp_path / "a.lib").write_text(LIBRARY)
    assert library_cells(tmp_path / "a.lib") == {"sg13g2_a21oi_1", "sg13g2_buf_8"}
    assert library_cells(tmp_path / "none.lib") == set()


def test_second_lock_names_the_holder(tmp_path):
    with RunLock(tmp_path, "ufxtalk characterise --corner tt"):
        with pytest.raises(FolderError, match=f"{tmp_path} is in use by process {os.getpid()} "
                                              r"\(ufxtalk characterise --corner tt\)"):
            with RunLock(tmp_path, "second"):
                pass
    with RunLock(tmp_path, "after the first ended"):
        pass


def test_lock_taken_before_its_holder_writes(tmp_path):
    with open(tmp_path / "lock", "a+") as holder:
        fcntl.flock(holder, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(FolderError, match="in use by a process that has not written its name yet"):
            with RunLock(tmp_path, "second"):
                pass
