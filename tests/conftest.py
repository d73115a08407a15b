from pathlib import Path
from types import SimpleNamespace

import pytest

from ufxtalk import kit as kitfacts
from ufxtalk.characterise.cell import CellSpec
from ufxtalk.characterise.fields import DeckFields
from ufxtalk.function import expr
from ufxtalk.function.arcs import Arc, ArcState

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return kitfacts.open_kit()


@pytest.fixture(scope="session")
def header(kit):
    return kitfacts.stdcell_header(kit, "tt")


@pytest.fixture
def hand_fields(kit, header):
    """Deck fields of a hand circuit from tests/cases/hand_cells.spice, with the kit's own
    models and .spiceinit, at one slew and one load."""

    def make(cell):
        fake = SimpleNamespace(root=kit.root, spiceinit=kit.spiceinit, stdcell_spice=CASES / "hand_cells.spice")
        arc = Arc("A", "Y", "combinational", expr.POSITIVE_UNATE,
                  (ArcState((), "rise", "rise"), ArcState((), "fall", "fall")))
        spec = CellSpec(cell, "Y", expr.parse("A"), None, ("Y", "A", "VDD", "VSS"), (0.12,), (0.05,), (arc,))
        return fake, DeckFields(fake, kitfacts.corner("tt"), header, spec)

    return make


# LISTED MISSES

PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            keys.add(text.split()[0])
    return keys


@pytest.fixture
def listed_miss():
    """A case that misses stays in as a listed miss. It passes while its key stands on
    signoff/pending, and fails once the case passes, so that the row is taken off."""

    def check(key, missed, figure):
        listed = key in pending_keys()
        if missed:
            assert listed, f"{key} misses ({figure}) and is not on signoff/pending"
        else:
            assert not listed, f"{key} passes now ({figure}), so its row must come off signoff/pending"

    return check
