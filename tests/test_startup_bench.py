from pathlib import Path

import pytest

from decks import arithmetic, printed, run_ngspice

DECK = Path(__file__).resolve().parents[1] / "benches" / "startup.sp"


def headroom(tail, pbias, oload):
    lines = [f"let vtail_v = {tail!r}", f"let vpbias_v = {pbias!r}", f"let voload_v = {oload!r}"]
    return lines + arithmetic(DECK, "let amp_tail_vds_v", "print amp_tail_vds_v amp_pair_vds_v")


@pytest.mark.parametrize("pbias, oload", [(0.61, 0.60), (0.60, 0.61)])
def test_pair_headroom_is_the_lesser_drain(tmp_path, pbias, oload):
    out, _ = run_ngspice(tmp_path, headroom(0.37, pbias, oload))
    assert printed(out, "amp_pair_vds_v") == pytest.approx(0.23)
    assert printed(out, "amp_tail_vds_v") == pytest.approx(0.37)


def test_pair_headroom_just_below_the_row(tmp_path):
    out, _ = run_ngspice(tmp_path, headroom(0.401, 0.90, 0.60))
    assert printed(out, "amp_pair_vds_v") == pytest.approx(0.199)


def test_missing_drain_voltage_is_an_error(tmp_path):
    lines = [line for line in headroom(0.37, 0.61, 0.60) if not line.startswith("let voload_v")]
    out, errors = run_ngspice(tmp_path, lines)
    assert "voload_v" in out + errors and "rror" in out + errors
