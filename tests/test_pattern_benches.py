import re
from pathlib import Path

import pytest

from khoril import energy, pulse
from khoril.blocks import uwb_tx

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 1.8
PERIOD = 4.0
FIRST_EDGE = 1.0
# deck, settling bits, judged bits, level of MODE
PATTERNS = {
    "bpsk": ("1010", "1001110100011010", VDD),
    "ook": ("0000", "110110111010110110101101", 0.0),
    "mismatch": ("10", "1010", VDD),
    "energy": ("1010", "1001110100011010", VDD),
}


def _value(text):
    text = text.strip()
    if text == "{vdd}":
        return VDD
    match = re.fullmatch(r"([-+0-9.e]+)(n?)", text)
    if not match:
        raise ValueError(f"unreadable pwl value {text!r}")
    return float(match.group(1))


def read_source(text, name):
    """(time in ns, value) points of a pwl source, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+pwl\((.*?)\)", joined)
    if not match:
        raise ValueError(f"no pwl source {name}")
    words = match.group(1).split()
    if len(words) % 2:
        raise ValueError(f"{name}: odd number of pwl words")
    return [(_value(words[i]), _value(words[i + 1])) for i in range(0, len(words), 2)]


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def bits_at_edges(points, count):
    return "".join("1" if level(points, FIRST_EDGE + PERIOD * k) > VDD / 2 else "0" for k in range(count))


@pytest.mark.parametrize("name", sorted(PATTERNS))
def test_data_pattern(name):
    text = (BENCHES / f"{name}.sp").read_text()
    settle, judged, mode = PATTERNS[name]
    points = read_source(text, "vdata")
    assert bits_at_edges(points, len(settle + judged)) == settle + judged
    assert judged in text, "the comment names the judged bits"

    # every change starts with the falling edge of the clock, 3 ns + 4 ns k
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            assert (t0 - 3.0) % PERIOD == pytest.approx(0, abs=1e-9)
            assert t1 - t0 == pytest.approx(0.05)

    assert re.search(rf"(?m)^vmode mode 0 {'{vdd}' if mode else '0'}$", text)
    stop = float(re.search(r"(?m)^\.tran \S+ ([0-9.]+)n", text).group(1))
    assert stop >= FIRST_EDGE + PERIOD * len(settle + judged)


@pytest.mark.parametrize("name", sorted(PATTERNS))
def test_deck_writes_what_its_mode_reads(name):
    text = (BENCHES / f"{name}.sp").read_text()
    written = re.search(r"(?m)^wrdata pulse\.dat (.*)$", text).group(1).split()
    needed = energy.COLUMNS if name == "energy" else pulse.MODES[name][0]
    assert set(needed) <= set(written)


def test_ook_first_judged_slot_follows_an_idle():
    settle, judged, _ = PATTERNS["ook"]
    assert set(settle) == {"0"} and judged[0] == "1"
    assert judged.count("1") == 16 and len(judged) == 24


def test_bpsk_holds_both_polarities():
    _, judged, _ = PATTERNS["bpsk"]
    assert len(judged) == 16 and 0 < judged.count("1") < 16


def test_pattern_reader_refuses_garbled_sources():
    with pytest.raises(ValueError):
        read_source("vdata data 0 pwl(0 0 3n)\n", "vdata")
    with pytest.raises(ValueError):
        read_source("vdata data 0 dc 0\n", "vdata")
    with pytest.raises(ValueError):
        _value("high")


def test_pattern_reader_sees_a_late_edge():
    points = [(0, 0.0), (5.0, 0.0), (5.05, VDD)]
    assert bits_at_edges(points, 3) == "001"


def _instances(text):
    """Nets of each x instance line and the two nets of each zero-volt source."""
    parts, sources = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            parts[words[0]] = (words[-1], words[1:-1])
        elif len(words) == 4 and words[0].startswith("v") and words[3] == "0":
            sources[words[1]] = words[2]
    return parts, sources


def test_energy_bench_wires_the_blocks_as_the_top():
    parts, sensed = _instances((BENCHES / "energy.sp").read_text())
    supplies = {"xctrl": "vddctrl", "xfront": "vddfront", "xbias": "vddbias"}
    top = uwb_tx.top()
    assert sorted(parts) == sorted(part.name for part in top.parts)
    for part in top.parts:
        cell, nets = parts[part.name]
        assert cell == part.block.name
        expected = [part.pins[port].lower() for port, _ in part.block.ports]
        wired = [sensed.get(net, net) for net in nets]
        wired = ["vdd" if net == supplies.get(part.name) else "0" if net == "0" else net for net in wired]
        assert wired == [net if net != "vss" else "0" for net in expected], part.name

    # each enable input of the driver is sensed on its own
    assert sorted(sensed.values()) == ["en_a", "en_an", "en_b", "en_bn"]


def test_energy_bench_wiring_check_sees_a_swapped_enable(monkeypatch):
    text = (BENCHES / "energy.sp").read_text()
    swapped = text.replace("vsensea enac en_a 0", "vsensea enac en_an 0").replace(
        "vsensean enanc en_an 0", "vsensean enanc en_a 0")
    monkeypatch.setattr(Path, "read_text", lambda self, *args, **kwargs: swapped)
    with pytest.raises(AssertionError):
        test_energy_bench_wires_the_blocks_as_the_top()
