#!/usr/bin/env python3
"""Write the data sources and expected bits of the tx_mux4 bench (benches/blocks/mux4.sp).

    .venv/bin/python benches/blocks/make_mux4_pwl.py benches/blocks/mux4.sp          # rewrite
    .venv/bin/python benches/blocks/make_mux4_pwl.py --check benches/blocks/mux4.sp  # exit 1 if stale

The deck's four 2.56 Gb/s streams d0 .. d3 (each a pair of PWL sources with its 50 ohm source
resistor) stand between the deck's lines `* begin generated: ...` and `* end generated`, and
its two `compose expv values ...` lines (the expected full-rate bits, composed again after
`linearize` makes a new plot) are the same line; both are written here, and nowhere else.

| quantity | symbol | name in code | unit |
|---|---|---|---|
| pattern: PRBS7, x^7 + x^6 + 1, register seeded all ones, output = bit 6 | b[k] | `prbs7(n)` | bit |
| bits in the pattern | N | `N_BITS` | bits |
| streams (the 4:1 mux's inputs) | J | `N_STREAMS` | - |
| unit interval at 10.24 GBd | UI | `UI_PS` | ps |
| UI 0: ci_p rising at the tx_mux4 clock pins | t0 | `T0_PS` | ps |
| start of stream j's bit n, in UI after t0: 4 n - 1.5 | t_n | `HOLD_START_UI` | UI |
| data edge, linear, 0-100 % | t_e | `EDGE_PS` | ps |
| D levels: high vcc, low vcc - 0.3 | - | `HIGH`, `LOW` | V |

Stream j carries bits b[4 n + j], n = 0 .. N/J - 1, each held over [t0 + (4 n - 1.5) UI,
t0 + (4 n + 2.5) UI); where bit n differs from bit n - 1 the source ramps from t_c - t_e/2 to
t_c + t_e/2 around t_c = t0 + (4 n - 1.5) UI. The n side is the complement of the p side.
A PWL line holds whole (time, level) pairs, as many as fit in `LINE_CHARS` characters.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

N_BITS = 160                 # 40 words of the 4:1 mux: every bit after the first two words is checked
N_STREAMS = 4                # tx_mux4 is a 4:1 mux
UI_PS = 97.65625             # 1 / 10.24 GBd
T0_PS = 515.0                # the I clock crosses at the buffer input at 0.5 ns, plus 15 ps of buffer delay
HOLD_START_UI = -1.5         # bit n of a stream is held from 4 n - 1.5 UI: changes at 2.5 UI mod 4
EDGE_PS = 30.0               # the deck header's 30 ps linear data edges
HIGH = "{vcc}"               # D-level high
LOW = "{vcc-0.3}"            # D-level low
LINE_CHARS = 95              # longest continuation line of a PWL table
BEGIN = "* begin generated: the four data streams, by benches/blocks/make_mux4_pwl.py; do not edit"
END = "* end generated"
COMPOSE = "compose expv values "


class DeckError(Exception):
    """The deck lacks the generated block's markers or its expected-bits lines."""


@dataclass
class Point:
    """One corner of a PWL source."""
    time_ps: float
    level: str


def prbs7(n: int) -> list[int]:
    """The first n bits of PRBS7 x^7 + x^6 + 1: a 7-bit register seeded all ones, the output its
    bit 6, the feedback bit 6 XOR bit 5 shifted in at bit 0."""
    state = 0x7F
    out = []
    for _ in range(n):
        bit6 = (state >> 6) & 1
        bit5 = (state >> 5) & 1
        out.append(bit6)
        state = ((state << 1) | (bit6 ^ bit5)) & 0x7F
    return out


def stream_points(bits: list[int], stream: int, positive: bool) -> list[Point]:
    """The PWL corners of stream `stream`, p side (positive) or n side."""
    own = bits[stream::N_STREAMS]

    def level(bit: int) -> str:
        return HIGH if (bit == 1) == positive else LOW

    points = [Point(0.0, level(own[0]))]
    for n in range(1, len(own)):
        if own[n] == own[n - 1]:
            continue
        t_c = T0_PS + (N_STREAMS * n + HOLD_START_UI) * UI_PS
        points.append(Point(t_c - EDGE_PS / 2, level(own[n - 1])))
        points.append(Point(t_c + EDGE_PS / 2, level(own[n])))
    return points


def pwl_lines(points: list[Point]) -> list[str]:
    """'+ ' continuation lines of whole pairs, at most LINE_CHARS long; ')' ends the last."""
    pairs = [("0" if p.time_ps == 0 else f"{p.time_ps:.4f}p") + f" {p.level}" for p in points]
    lines: list[str] = []
    line = "+"
    for pair in pairs:
        if line != "+" and len(line) + 1 + len(pair) > LINE_CHARS:
            lines.append(line)
            line = "+"
        line += " " + pair
    lines.append(line + " )")
    return lines


def streams_block(bits: list[int]) -> list[str]:
    """The deck's generated block: each stream's p and n sources with their source resistors."""
    out = [BEGIN]
    for j in range(N_STREAMS):
        for side, positive in (("p", True), ("n", False)):
            out.append(f"vd{j}{side} d{j}{side}s 0 pwl(")
            out += pwl_lines(stream_points(bits, j, positive))
            out.append(f"rd{j}{side} d{j}{side}s d{j}_{side} 50")
    out.append(END)
    return out


def compose_line(bits: list[int]) -> str:
    return COMPOSE + " ".join(str(b) for b in bits)


def generate(deck_text: str) -> str:
    """The deck with its generated block and expected-bits lines written afresh."""
    bits = prbs7(N_BITS)
    lines = deck_text.splitlines()
    begins = [i for i, ln in enumerate(lines) if ln.startswith("* begin generated:")]
    ends = [i for i, ln in enumerate(lines) if ln == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DeckError(f"the deck needs one '* begin generated: ...' line and one {END!r} after it "
                        f"(found {len(begins)} and {len(ends)})")
    lines[begins[0]:ends[0] + 1] = streams_block(bits)
    composes = [i for i, ln in enumerate(lines) if ln.startswith(COMPOSE)]
    if len(composes) != 2:
        raise DeckError(f"the deck needs two {COMPOSE.strip()!r} lines (found {len(composes)})")
    for i in composes:
        lines[i] = compose_line(bits)
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--check", action="store_true",
                    help="compare with the deck and exit 1 if it differs; write nothing")
    ap.add_argument("deck", type=Path, help="the tx_mux4 bench (benches/blocks/mux4.sp)")
    args = ap.parse_args(argv)
    try:
        current = args.deck.read_text()
        fresh = generate(current)
    except (OSError, DeckError) as err:
        print(f"make_mux4_pwl: {args.deck}: {err}", file=sys.stderr)
        return 1
    if args.check:
        if fresh != current:
            print(f"make_mux4_pwl: {args.deck} differs from what the generator writes; "
                  "regenerate it", file=sys.stderr)
            return 1
        print(f"{args.deck} is up to date")
        return 0
    args.deck.write_text(fresh)
    print(f"make_mux4_pwl: wrote {args.deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
