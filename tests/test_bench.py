"""Deck digest of the shared block runs"""

import pytest

from cosal import bench
from cosal.measure import MeasureError


def deck(path):
    return f"Cosal block\n.include {path}\nV1 a 0 1\n.end\n"


def test_digest_takes_an_include_by_its_contents(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    first.mkdir()
    second.mkdir()
    (first / "cells.spice").write_text("* cells\nR1 a 0 1k\n")
    (second / "cells.spice").write_text("* cells\nR1 a 0 1k\n")
    assert bench.deck_digest([deck(first / "cells.spice")]) == \
        bench.deck_digest([deck(second / "cells.spice")])

    (second / "cells.spice").write_text("* the cells of another bench\nR1 a 0 1k\n")
    assert bench.deck_digest([deck(first / "cells.spice")]) == \
        bench.deck_digest([deck(second / "cells.spice")])

    (second / "cells.spice").write_text("* cells\nR1 a 0 2k\n")
    assert bench.deck_digest([deck(first / "cells.spice")]) != \
        bench.deck_digest([deck(second / "cells.spice")])


def test_digest_follows_the_deck_text_and_order(tmp_path):
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    text = deck(tmp_path / "cells.spice")
    other = text.replace("V1 a 0 1", "V1 a 0 2")
    assert bench.deck_digest([text]) != bench.deck_digest([other])
    assert bench.deck_digest([text, other]) != bench.deck_digest([other, text])
    assert bench.deck_digest([text + other]) != bench.deck_digest([text, other])


def test_digest_fails_on_a_missing_include(tmp_path):
    with pytest.raises(MeasureError):
        bench.deck_digest([deck(tmp_path / "absent.spice")])
