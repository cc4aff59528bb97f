"""PRBS13 words, their Gray-mapped PAM4 symbols and the MSB/LSB plane split, in Python.

This is the reference that the logic (tl_prbs, tl_gray) is checked against, written from the
polynomial and from the data order of trimlevel: blocks and ports ("Data order"), not from
the SystemVerilog.

| quantity                                      | symbol      | name in code          | unit      |
|-----------------------------------------------|-------------|-----------------------|-----------|
| sequence bit n (n = 0 first in time)          | b[n]        | ``bits[n]``           | bit       |
| register content before bit 0                 | b[-13..-1]  | ``seed``              | 13 bits   |
| word t (160 MHz), bit i                       | w_t[i]      | ``words[t] >> i & 1`` | bit       |
| symbol s of word t (s = 0..63, 0 first)       | -           | -                     | -         |
| Gray pair of symbol s                         | (g1, g0)    | (w[2s+1], w[2s])      | bits      |
| level index of a symbol                       | L           | ``level``             | 0..3      |
| amplitude sent                                | 2L - 3      | -                     | -         |
| 320 MHz cycle of word t (c = 0, 1)            | c           | ``cycle``             | -         |
| stream i = 8j + k (selector j, input k)       | m[i], l[i]  | ``Planes.m``, ``.l``  | bit i     |
| symbol j of the period (from the reset state)  | p[j]        | ``period_symbols()[j]`` | level   |
| symbols of one period                          | N = 8191    | ``PERIOD``            | symbols   |
| first symbol of a run from a state             | k           | ``start``             | period symbol |
| symbols a run leaves out before its window     | K           | ``skip_symbols``      | symbols   |

**PRBS13.** The polynomial x^13 + x^12 + x^2 + x + 1 is read in the delay convention of PRBS
tables: a term x^d is the bit d places earlier, so with D the one-bit delay the sequence obeys
(1 + D + D^2 + D^12 + D^13) b = 0 over GF(2), i.e. the recurrence

    b[n] = b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13].

Here it is run as that recurrence on a growing list of bits, started from the 13 seed bits
b[-13..-1] (bit i of ``seed`` is b[-13+i]; all ones by default, a non-zero seed is required).
The seed bits are not part of the output: ``prbs13_bits(n)[0]`` is b[0]. The polynomial is
primitive, so the period is 2^13 - 1 = 8191 bits with 4096 ones; the tests check both.

**Gray map.** (g1, g0) = 00, 01, 11, 10 give L = 0, 1, 2, 3; msb = L // 2, lsb = L % 2.

**Planes.** Cycle c of word t carries symbols 32c .. 32c+31 of the word; symbol s of the
word (s = 32c + 4k + j, j = s mod 4, k = (s mod 32) div 4) goes to stream i = 8j + k.
Plane p = 2t + c, in time order, is one line of the bench's planes file.

**The period of symbols.** Symbol j takes bits 2j and 2j + 1. The bit period 8191 is odd, so
bit n comes back as the first bit of a symbol after 8191 symbols (2 x 8191 bits) and not
before: the symbol sequence has period N = 8191 too, p[j] = (g1, g0) = (b[2j+1], b[2j]) with
indices mod 8191, each bit once as a symbol's first and once as its second (the tests find
the least period of the symbols). ``period_symbols`` gives p[0 .. N-1] from the reset state
(all ones): the symbols that the logic sends from reset. A run of the generator from the
state S sends p[k], p[k+1], ... when S holds the 13 bits before bit 2k, S bit i =
b[(2k - 13 + i) mod 8191] (``seed_for_start``); a bench that leaves out its first K symbols
compares from p[k + K] (``seed_for_window``). ``seed_of_symbols`` inverts it: the recurrence
run backwards from the first 13 bits sent, b[n-13] = b[n] ^ b[n-1] ^ b[n-2] ^ b[n-12].

**Two lanes of one PRBS13.** A second lane that sends the same period from K symbols on sends
p[j + K] beside p[j]: the bits 2(j + K) and 2(j + K) + 1. Half a period of symbols, K = 4095
(or 4096), is 8190 (8192) bits, one bit before (after) the victim's own bits mod 8191: then the
aggressor's g1 is the victim's own g0 in the same UI (or its g0 the victim's g1 of the next), so
which half of its range the aggressor sends is fixed by the victim's level, and a crosstalk term
moves the victim's sub-eyes by level, not by chance. ``level_dependence`` measures it: over one
whole period, for each lag d, the joint histogram of the victim's p[j] and the other lane's
q[j + d]; its figure is the largest |16 H(a, b) - 1| over the 16 pairs and the lags asked (0 for
lanes whose level pairs are as independent as a whole period allows, 1 when a pair never occurs
or occurs twice as often as by chance). K = 2048 symbols (4096 bits, half the bit period)
leaves every pair within 0.2 % of independent at every lag of +-24 UI.
"""

import re
from functools import lru_cache
from typing import NamedTuple

ORDER = 13                      # register length (bits)
PERIOD = (1 << ORDER) - 1       # 8191 bits
TAP_DELAYS = (1, 2, 12, 13)     # exponents of x^13 + x^12 + x^2 + x (+ 1 is the new bit)
SEED_ALL_ONES = (1 << ORDER) - 1
WORD_BITS = 128                 # bits a 160 MHz word
SYMBOLS_PER_WORD = WORD_BITS // 2
STREAMS = 32                    # streams a plane
CYCLES_PER_WORD = 2             # 320 MHz cycles a 160 MHz word

# Gray pair (g1 g0, as a two-bit number g1*2 + g0) to level index
GRAY_TO_LEVEL = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}


class Planes(NamedTuple):
    """One 320 MHz cycle: bit i of ``m`` (``l``) is stream m[i] (l[i])."""
    m: int
    l: int


def prbs13_bits(n, seed=SEED_ALL_ONES):
    """First n bits b[0..n-1] of PRBS13 (list of 0/1 ints, b[0] first in time).

    n: number of bits (bits, >= 0).
    seed: register content before b[0], bit i = b[-13+i] (13 bits, non-zero).
    """
    if not 0 < seed < (1 << ORDER):
        raise ValueError(f"seed {seed:#x}: must be a non-zero {ORDER}-bit value")
    if n < 0:
        raise ValueError(f"n = {n}: must be >= 0")
    history = [(seed >> i) & 1 for i in range(ORDER)]     # b[-13] .. b[-1]
    for _ in range(n):
        new_bit = 0
        for d in TAP_DELAYS:
            new_bit ^= history[-d]
        history.append(new_bit)
    return history[ORDER:]


def period_symbols(seed=SEED_ALL_ONES):
    """Level indices p[0 .. PERIOD-1] of one whole period of the Gray-mapped symbols: symbol j
    has Gray bits (b[2j+1], b[2j]), bit indices mod PERIOD.

    seed: register content before b[0], as in prbs13_bits (13 bits, non-zero; default the
        reset state, so that p is what the logic sends from reset).
    """
    bits = prbs13_bits(2 * PERIOD, seed)
    return [GRAY_TO_LEVEL[2 * bits[2 * j + 1] + bits[2 * j]] for j in range(PERIOD)]


def seed_for_start(start):
    """Generator state S (13 bits) whose first symbol is period symbol ``start``: the
    symbols sent from S are p[start], p[start + 1], ... (indices mod PERIOD).

    start: period symbol (any integer; taken mod PERIOD).
    """
    if not isinstance(start, int) or isinstance(start, bool):
        raise ValueError(f"start {start!r}: not an integer")
    bits = _period_bits()                           # b[0 .. 8190] from the reset state
    first = 2 * (start % PERIOD)
    state = 0
    for i in range(ORDER):
        state |= bits[(first - ORDER + i) % PERIOD] << i
    return state


@lru_cache(maxsize=1)
def _period_bits():
    """b[0 .. PERIOD-1] from the reset state (a tuple, made once)."""
    return tuple(prbs13_bits(PERIOD))


def seed_for_window(start, skip_symbols):
    """Generator state S that makes a window begin at period symbol ``start`` in a bench
    that leaves out its first ``skip_symbols`` symbols: symbol skip_symbols sent from S is
    p[start].

    start: period symbol of the window's first symbol (taken mod PERIOD).
    skip_symbols: symbols sent before the window (>= 0).
    """
    if not isinstance(skip_symbols, int) or skip_symbols < 0:
        raise ValueError(f"skip_symbols {skip_symbols!r}: not an integer >= 0")
    return seed_for_start(start - skip_symbols)


def seed_of_symbols(levels, gray_to_level=GRAY_TO_LEVEL):
    """The generator state that sent these level indices as its first symbols (inverse of
    symbols_from_words(words(n, seed))): at least 7 symbols, whose 14 bits must obey the
    recurrence.

    levels: level indices 0..3 in UI order, symbol 0 the first sent by the state.
    gray_to_level: the Gray map, as in symbols_from_words.
    """
    level_to_gray = {v: k for k, v in gray_to_level.items()}
    if len(levels) < 7:
        raise ValueError(f"{len(levels)} symbols: 7 or more are needed (13 bits)")
    bits = []
    for level in levels:
        if level not in level_to_gray:
            raise ValueError(f"level {level!r}: not a level index 0..3")
        g = level_to_gray[level]
        bits += [g & 1, g >> 1]                     # (w[2s], w[2s+1]) = (g0, g1)
    for n in range(ORDER, len(bits)):
        if bits[n] != bits[n - 1] ^ bits[n - 2] ^ bits[n - 12] ^ bits[n - 13]:
            raise ValueError(f"bit {n} breaks the PRBS13 recurrence: not PRBS13 symbols")
    history = bits[:ORDER]                          # b[0 .. 12]
    for _ in range(ORDER):                          # b[n-13] = b[n] ^ b[n-1] ^ b[n-2] ^ b[n-12]
        history.insert(0, history[12] ^ history[11] ^ history[10] ^ history[0])
    state = sum(history[i] << i for i in range(ORDER))
    if state == 0:
        raise ValueError("the symbols give the all-zero state: not PRBS13 symbols")
    return state


def words(n, seed=SEED_ALL_ONES):
    """First n 128-bit words (list of ints): bit i of word t is b[128 t + i].

    n: number of words (160 MHz words, >= 0).
    seed: register content before b[0], as in prbs13_bits (13 bits).
    """
    bits = prbs13_bits(WORD_BITS * n, seed)
    out = []
    for t in range(n):
        value = 0
        for i, bit in enumerate(bits[WORD_BITS * t:WORD_BITS * (t + 1)]):
            value |= bit << i
        out.append(value)
    return out


def symbols_from_words(word_list, gray_to_level=GRAY_TO_LEVEL):
    """Level index (0..3) of every symbol, in UI order (symbol 0 of word 0 first).

    word_list: 128-bit words (ints), first word first.
    gray_to_level: map from the Gray pair g1*2 + g0 to the level index (default: the
        project's Gray map; a test passes a wrong one to show it is caught).
    """
    levels = []
    for w in word_list:
        _check_width(w, WORD_BITS, "word")
        for s in range(SYMBOLS_PER_WORD):
            g1 = (w >> (2 * s + 1)) & 1
            g0 = (w >> (2 * s)) & 1
            levels.append(gray_to_level[2 * g1 + g0])
    return levels


def planes_from_words(word_list, gray_to_level=GRAY_TO_LEVEL):
    """MSB and LSB planes (list of Planes, two per word, cycle 0 first) of the words.

    word_list: 128-bit words (ints), first word first.
    gray_to_level: map from the Gray pair g1*2 + g0 to the level index, as in
        symbols_from_words.
    """
    levels = symbols_from_words(word_list, gray_to_level)
    out = []
    for t in range(len(word_list)):
        for c in range(CYCLES_PER_WORD):
            m = 0
            l = 0
            for s in range(32 * c, 32 * c + 32):
                j = s % 4
                k = (s % 32) // 4
                stream = 8 * j + k
                level = levels[SYMBOLS_PER_WORD * t + s]
                m |= (level >> 1) << stream
                l |= (level & 1) << stream
            out.append(Planes(m=m, l=l))
    return out


def symbols_from_planes(plane_list):
    """Level index (0..3) of every symbol in UI order, from planes (inverse of the split).

    plane_list: Planes in time order, two per word, starting at cycle 0 of a word.
    """
    if len(plane_list) % CYCLES_PER_WORD:
        raise ValueError(f"{len(plane_list)} planes: not a whole number of words")
    levels = [0] * (32 * len(plane_list))
    for p, plane in enumerate(plane_list):
        _check_width(plane.m, STREAMS, "m")
        _check_width(plane.l, STREAMS, "l")
        t, c = divmod(p, CYCLES_PER_WORD)
        for stream in range(STREAMS):
            j, k = divmod(stream, 8)
            s = SYMBOLS_PER_WORD * t + 32 * c + 4 * k + j
            levels[s] = 2 * ((plane.m >> stream) & 1) + ((plane.l >> stream) & 1)
    return levels


_PLANE_LINE = re.compile(r"([0-9a-fA-F]{8}) ([0-9a-fA-F]{8})")
_WORD_LINE = re.compile(r"[0-9a-fA-F]{32}")


def read_planes(path):
    """Planes (list of Planes) from a bench planes file, strictly.

    path: file of lines `m_hex l_hex` (8 hex digits each, one space), comment lines starting
        with '#'. Any other line raises ValueError, as does a file with no data line; a
        missing file raises FileNotFoundError.
    """
    out = []
    for number, text in _data_lines(path):
        found = _PLANE_LINE.fullmatch(text)
        if found is None:
            raise ValueError(f"{path}:{number}: not `m_hex l_hex` with 8 hex digits each: {text!r}")
        out.append(Planes(m=int(found.group(1), 16), l=int(found.group(2), 16)))
    if not out:
        raise ValueError(f"{path}: no plane lines")
    return out


def read_words(path):
    """Words (list of 128-bit ints) from a bench words file, strictly.

    path: file of lines of 32 hex digits (word[127:0]), comment lines starting with '#'.
        Any other line raises ValueError, as does a file with no data line; a missing file
        raises FileNotFoundError.
    """
    out = []
    for number, text in _data_lines(path):
        if _WORD_LINE.fullmatch(text) is None:
            raise ValueError(f"{path}:{number}: not a word of 32 hex digits: {text!r}")
        out.append(int(text, 16))
    if not out:
        raise ValueError(f"{path}: no word lines")
    return out


def _data_lines(path):
    """(line number from 1, text without its line end) of every non-comment line."""
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    return [(number, text) for number, text in enumerate(lines, start=1)
            if not text.startswith("#")]


def _check_width(value, width, name):
    """Raise ValueError unless 0 <= value < 2**width."""
    if not 0 <= value < (1 << width):
        raise ValueError(f"{name} = {value:#x}: not a {width}-bit value")


def level_dependence(victim, other, lags):
    """The largest |16 H(a, b) - 1| over the 16 level pairs (a, b) and the lags d, where H is the
    fraction of the period's symbols j with victim[j] = a and other[(j + d) mod N] = b.

    victim, other: one whole period each (PERIOD level indices 0..3); lags: integers (UI).
    Anything else (another length, a level outside 0..3, no lag) raises ValueError.
    """
    lags = list(lags)
    if not lags or not all(isinstance(d, int) and not isinstance(d, bool) for d in lags):
        raise ValueError(f"lags {lags!r}: a non-empty list of integers is needed")
    seqs = []
    for name, s in (("victim", victim), ("other", other)):
        s = list(s)
        if len(s) != PERIOD or any(x not in (0, 1, 2, 3) for x in s):
            raise ValueError(f"{name}: {PERIOD} level indices 0..3 are needed")
        seqs.append(s)
    v, o = seqs
    worst = 0.0
    for d in lags:
        counts = [[0] * 4 for _ in range(4)]
        for j in range(PERIOD):
            counts[v[j]][o[(j + d) % PERIOD]] += 1
        worst = max(worst, max(abs(16 * c / PERIOD - 1) for row in counts for c in row))
    return worst

