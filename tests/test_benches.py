# ----------------------------------------------------------------------------
# test_benches.py  Reference checks of the decks
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from pura.wrdata import SUPPLY_DEAD_UA

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECKS = sorted(BENCHES.glob("*.sp")) + sorted((BENCHES / "model").glob("*.sp"))


def test_decks_and_post_steps_share_the_threshold():
    found = re.findall(r"^\.csparam\s+supply_dead_ua\s*=\s*(\S+)", (BENCHES / "fixture.inc").read_text(), re.MULTILINE)
    assert [float(value) for value in found] == [SUPPLY_DEAD_UA]


# Devices are renumbered in an extraction, so a device probe fails there
@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.relative_to(BENCHES).as_posix())
def test_no_device_probe(deck):
    assert "@m." not in deck.read_text().lower()


@pytest.mark.parametrize("deck", [deck for deck in DECKS if "fixture.inc" in deck.read_text()],
                         ids=lambda deck: deck.name)
def test_front_end_decks_read_the_cell(deck):
    assert "i(vcell)" in deck.read_text().lower()
