import os
import shutil

import pytest

from ufxtalk.characterise import reuse
from ufxtalk.errors import SimulationError

DECK = """* deck
.lib cornerMOSlv.lib mos_tt
.include {part}
.end
"""


@pytest.fixture
def keys(kit):
    spiceinit = kit.spiceinit.read_text() + "set num_threads=1\n"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent))
    return lambda ngspice=shutil.which("ngspice"): reuse.ReuseKeys(ngspice, spiceinit, environment)


def test_key_follows_every_included_file(keys, kit, tmp_path):
    part = tmp_path / "part.sp"
    part.write_text("r1 a b 1k\n")
    deck = DECK.format(part=part)
    first = keys()
    key = first.key(deck, tmp_path)
    assert keys().key(deck, tmp_path) == key

    names = {path.name for path in first._closure(first._resolve("cornerMOSlv.lib", tmp_path, "deck"))}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"} <= names
    assert {path.name for path in first.osdi} == {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"}

    part.write_text("r1 a b 2k\n")
    assert keys().key(deck, tmp_path) != key


def test_key_follows_the_ngspice_executable(keys, tmp_path):
    # The banner of ngspice -v is the same for every build of a release, so a rebuilt
    # executable must change the key by its own digest.
    copy = tmp_path / "ngspice"
    shutil.copy(shutil.which("ngspice"), copy)
    deck = "* deck\n.end\n"
    before = keys(str(copy)).key(deck, tmp_path)
    with open(copy, "ab") as executable:
        executable.write(b"\0")
    after = keys(str(copy)).key(deck, tmp_path)
    assert after != before and keys().key(deck, tmp_path) == before


def test_section_lines_are_not_files():
    text = ".lib mos_tt\n.include a.lib\n.LIB b.lib mos_ss\n.endl\n* .include c.lib\n.inc 'd.lib'\n"
    assert reuse._included(text) == ["a.lib", "b.lib", "'d.lib'"]


def test_stored_result_needs_the_same_key(tmp_path):
    reuse.store_result(tmp_path, "k1", {"delay": 1.5e-11}, 0.2)
    assert reuse.load_result(tmp_path, "k1") == reuse.Stored({"delay": 1.5e-11}, 0.2)
    assert reuse.load_result(tmp_path, "k2") is None
    assert os.listdir(tmp_path) == ["result.json"]


@pytest.mark.parametrize("text", ['{"key": "k1"', '{"key": "k1", "values": {"delay": "fast"}, "seconds": 1}',
                                  '{"key": "k1", "values": [], "seconds": 1}', "[]"])
def test_garbled_result_is_not_reused(tmp_path, text):
    (tmp_path / "result.json").write_text(text)
    assert reuse.load_result(tmp_path, "k1") is None


def test_forget_results_removes_every_stored_result(tmp_path):
    for folder in ("nldm/a", "pincap/b"):
        (tmp_path / folder).mkdir(parents=True)
        reuse.store_result(tmp_path / folder, "k", {"x": 1.0}, 0.1)
    reuse.forget_results(tmp_path)
    assert list(tmp_path.rglob("result.json")) == []


def test_unknown_executable_fails(keys, tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho nothing\n")
    fake.chmod(0o755)
    with pytest.raises(SimulationError, match="did not name its version"):
        keys(str(fake))
