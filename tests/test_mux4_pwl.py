"""Tests of the tx_mux4 bench's generator (benches/blocks/make_mux4_pwl.py): the committed deck
is what the generator writes, its PRBS7 agrees with an independent recurrence, and its data
sources carry each stream's bits where the deck's header says they are held.

The independent PRBS7: for x^7 + x^6 + 1 with the output taken at bit 6, each output bit is the
XOR of the bits 6 and 7 places before it, b[k] = b[k-6] ^ b[k-7], from seven ones.
"""

from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "blocks" / "mux4.sp"
GENERATOR = REPO / "benches" / "blocks" / "make_mux4_pwl.py"

_spec = importlib.util.spec_from_file_location("make_mux4_pwl", GENERATOR)
gen = importlib.util.module_from_spec(_spec)
sys.modules["make_mux4_pwl"] = gen      # dataclasses look their module up there
_spec.loader.exec_module(gen)


def recurrence_prbs7(n: int) -> list[int]:
    bits = [1] * 7
    while len(bits) < n:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:n]


def run(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(GENERATOR), *args], capture_output=True,
                          text=True, check=False)


def test_committed_deck_is_what_the_generator_writes():
    done = run("--check", str(DECK))
    assert done.returncode == 0, done.stderr
    assert gen.generate(DECK.read_text()) == DECK.read_text()


def test_deck_first_lines_say_generated_and_by_which_command():
    head = DECK.read_text().splitlines()[:4]
    assert "generated" in head[0]
    assert "benches/blocks/make_mux4_pwl.py" in " ".join(head)
    assert "benches/blocks/mux4.sp" in " ".join(head)


def test_prbs7_against_an_independent_recurrence():
    assert gen.prbs7(300) == recurrence_prbs7(300)
    first = gen.prbs7(127)
    assert first[:14] == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    assert sum(first) == 64                       # a maximal sequence: 64 ones, 63 zeros
    assert gen.prbs7(254)[127:] == first          # period 127


def level_at(points, t_ps: float) -> str:
    """The level a PWL source holds at t (between two corners of equal level)."""
    before = [p for p in points if p.time_ps <= t_ps]
    after = [p for p in points if p.time_ps > t_ps]
    assert not after or after[0].level == before[-1].level, f"t = {t_ps} ps is on an edge"
    return before[-1].level


@pytest.mark.parametrize("stream", range(4))
def test_each_stream_holds_its_bits_in_its_hold_windows(stream):
    """Stream j holds bit 4 n + j from (4 n - 1.5) UI to (4 n + 2.5) UI after t0: sampled 2 UI
    into each window, the p side is high for a one, the n side the complement."""
    bits = gen.prbs7(gen.N_BITS)
    p = gen.stream_points(bits, stream, True)
    n = gen.stream_points(bits, stream, False)
    for k in range(gen.N_BITS // 4):
        t = gen.T0_PS + (4 * k + 0.5) * gen.UI_PS
        want = bits[4 * k + stream]
        assert level_at(p, t) == (gen.HIGH if want else gen.LOW)
        assert level_at(n, t) == (gen.LOW if want else gen.HIGH)


def test_first_edge_of_stream_0_known_answer():
    """Stream 0: bits 0 and 4 are ones, bit 8 a zero; its edge is centred at
    t0 + (8 - 1.5) UI = 515 + 6.5 x 97.65625 = 1149.765625 ps, 30 ps from end to end."""
    pts = gen.stream_points(gen.prbs7(gen.N_BITS), 0, True)
    assert (pts[0].time_ps, pts[0].level) == (0.0, gen.HIGH)
    assert pts[1].time_ps == pytest.approx(1134.765625) and pts[1].level == gen.HIGH
    assert pts[2].time_ps == pytest.approx(1164.765625) and pts[2].level == gen.LOW


def test_expected_bits_are_the_pattern():
    lines = [ln for ln in DECK.read_text().splitlines() if ln.startswith(gen.COMPOSE)]
    assert len(lines) == 2
    for ln in lines:
        assert [int(b) for b in ln[len(gen.COMPOSE):].split()] == recurrence_prbs7(160)


def test_pwl_lines_fit_and_hold_whole_pairs():
    lines = gen.pwl_lines(gen.stream_points(gen.prbs7(gen.N_BITS), 1, False))
    assert lines[-1].endswith(" )")
    for ln in lines:
        assert len(ln) <= gen.LINE_CHARS and ln.startswith("+ ")
        body = ln[2:].removesuffix(" )").split()
        assert len(body) % 2 == 0
        assert all(re.fullmatch(r"0|\d+\.\d{4}p", t) for t in body[0::2])
        assert all(v in (gen.HIGH, gen.LOW) for v in body[1::2])


def test_a_changed_deck_fails_the_check(tmp_path):
    deck = tmp_path / "mux4.sp"
    deck.write_text(DECK.read_text().replace("1134.7656p", "1134.7000p", 1))
    done = run("--check", str(deck))
    assert done.returncode == 1 and "differs" in done.stderr
    assert run(str(deck)).returncode == 0           # regenerated
    assert deck.read_text() == DECK.read_text()


@pytest.mark.parametrize("damage", ["no_begin", "no_end", "one_compose"])
def test_a_deck_without_its_markers_fails(tmp_path, damage):
    text = DECK.read_text()
    if damage == "no_begin":
        text = re.sub(r"(?m)^\* begin generated:.*\n", "", text)
    elif damage == "no_end":
        text = text.replace(gen.END + "\n", "")
    else:
        i = text.index(gen.COMPOSE)
        text = text[:i] + "* " + text[i:]
    with pytest.raises(gen.DeckError):
        gen.generate(text)
    deck = tmp_path / "mux4.sp"
    deck.write_text(text)
    done = run(str(deck))
    assert done.returncode == 1 and deck.read_text() == text
