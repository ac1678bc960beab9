import re
from pathlib import Path

import pytest

BENCHES = sorted((Path(__file__).resolve().parents[1] / "benches").glob("*.sp"))


def test_every_bench_is_found():
    assert {deck.stem for deck in BENCHES} >= {"inv", "mirror", "pair", "capcc", "resarr", "pnparr", "dly"}


@pytest.mark.parametrize("deck", BENCHES, ids=[deck.stem for deck in BENCHES])
def test_deck_is_plain(deck):
    text = deck.read_text()
    assert text.splitlines()[0].strip() and not text.startswith(("*", ".")), "no title line"
    assert not re.search(r"(?im)^\s*\.(subckt|ends|model|lib|include|inc)\b", text), "models or cells in the deck"
    assert not re.search(r"/(work|tmp|root|opt)/", text), "a machine path"
    assert "sky130_fd_pr" not in text
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    assert "set num_threads=1" in control[1:3] and "run" in control[1:4]
    assert control[-1] == "quit"
