"""The logic's PRBS13 words and Gray planes (tl_prbs, tl_gray in Icarus) against tl.prbs.

tl.prbs is an independent Python reference: the PRBS13 recurrence run on a list of bits and a
table Gray map, with the plane split written from the symbol side (the RTL writes it from the
stream side). The bench tb/streams/tb_streams.sv is built and run here into a temporary
folder; its files are compared bit for bit with tl.prbs. A seed written through tl_regs'
bus gives the continuation from that state. The polynomial itself is checked
without either implementation's help: Berlekamp-Massey on the RTL's bits must give linear
complexity 13 and the taps of x^13 + x^12 + x^2 + x + 1.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tl import prbs

REPO = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/tl_prbs.sv", "rtl/tl_gray.sv", "rtl/tl_regs.sv", "tb/streams/tb_streams.sv"]
LONG_WORDS = 130                # 16640 bits: more than two PRBS13 periods
GOLDEN = REPO / "tests" / "cases" / "prbs13_seed1fff_words4.txt"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Compiled bench (path of the vvp file)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    out = tmp_path_factory.mktemp("streams") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out)] + SOURCES,
                   cwd=REPO, check=True, capture_output=True, text=True)
    return out


def run_bench(vvp_file, folder, plusargs):
    """Run the bench in folder with plusargs; (completed process, planes path, words path)."""
    planes_path = folder / "planes.txt"
    words_path = folder / "words.txt"
    done = subprocess.run(["vvp", "-n", str(vvp_file), f"+out={planes_path}",
                           f"+words_out={words_path}"] + plusargs,
                          cwd=folder, capture_output=True, text=True)
    return done, planes_path, words_path


@pytest.fixture(scope="module")
def long_run(bench, tmp_path_factory):
    """RTL words and planes of a run of LONG_WORDS words from reset."""
    folder = tmp_path_factory.mktemp("long")
    done, planes_path, words_path = run_bench(bench, folder, [f"+words={LONG_WORDS}"])
    assert done.returncode == 0, done.stdout + done.stderr
    return prbs.read_words(words_path), prbs.read_planes(planes_path)


def rtl_bits(word_list):
    """Sequence bits of the words, word 0 bit 0 first."""
    return [(w >> i) & 1 for w in word_list for i in range(prbs.WORD_BITS)]


def berlekamp_massey(bits):
    """(linear complexity L, connection taps): b[n] = XOR of b[n - d] over the taps d."""
    c = [1]
    b = [1]
    length = 0
    shift = 1
    for n, bit in enumerate(bits):
        d = bit
        for i in range(1, length + 1):
            d ^= c[i] & bits[n - i]
        if d == 0:
            shift += 1
            continue
        old = list(c)
        c = c + [0] * max(0, len(b) + shift - len(c))
        for i, bi in enumerate(b):
            c[i + shift] ^= bi
        if 2 * length <= n:
            length = n + 1 - length
            b = old
            shift = 1
        else:
            shift += 1
    return length, tuple(i for i in range(1, length + 1) if i < len(c) and c[i])


# ------------------------------------------------------------------ RTL against Python

def test_rtl_words_equal_python(long_run):
    rtl_words, _ = long_run
    assert len(rtl_words) == LONG_WORDS
    assert rtl_words == prbs.words(LONG_WORDS)


def test_rtl_planes_equal_python(long_run):
    rtl_words, rtl_planes = long_run
    assert len(rtl_planes) == 2 * LONG_WORDS
    assert rtl_planes == prbs.planes_from_words(prbs.words(LONG_WORDS))
    # and the RTL's planes carry the RTL's own words' symbols
    assert prbs.symbols_from_planes(rtl_planes) == prbs.symbols_from_words(rtl_words)


def test_default_run_is_12_words(bench, tmp_path):
    done, planes_path, words_path = run_bench(bench, tmp_path, [])
    assert done.returncode == 0, done.stdout + done.stderr
    assert prbs.read_words(words_path) == prbs.words(12)
    assert prbs.read_planes(planes_path) == prbs.planes_from_words(prbs.words(12))


def test_first_words_after_reset_match_golden_case(long_run):
    # golden words written by tl.prbs (see the case's header); the RTL must give them first
    golden = prbs.read_words(GOLDEN)
    rtl_words, _ = long_run
    assert rtl_words[:len(golden)] == golden
    assert prbs.words(len(golden)) == golden


def test_rtl_symbols_from_reset_are_the_period(long_run):
    # 130 words (8320 symbols): one whole period of symbols and its first 129 again
    rtl_words, rtl_planes = long_run
    sent = prbs.symbols_from_planes(rtl_planes)
    period = prbs.period_symbols()
    assert len(sent) > prbs.PERIOD
    assert sent == [period[k % prbs.PERIOD] for k in range(len(sent))]


@pytest.mark.parametrize("seed", [0x1357, 0x0001, 0x1FFE])
def test_seed_written_through_the_bus_gives_its_continuation(bench, tmp_path, seed):
    done, planes_path, words_path = run_bench(bench, tmp_path, ["+words=20", f"+seed={seed:x}"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"SEED written {seed:04x}, reads {seed:04x}" in done.stdout
    assert prbs.read_words(words_path) == prbs.words(20, seed=seed)
    assert prbs.read_planes(planes_path) == prbs.planes_from_words(prbs.words(20, seed=seed))
    assert prbs.seed_of_symbols(prbs.symbols_from_planes(prbs.read_planes(planes_path))) == seed


def test_seed_of_a_window_sends_that_window(bench, tmp_path):
    # the lane's pipeline: symbol 16 of the run is period symbol 5000
    seed = prbs.seed_for_window(5000, 16)
    done, planes_path, _ = run_bench(bench, tmp_path, ["+words=10", f"+seed={seed:x}"])
    assert done.returncode == 0, done.stdout + done.stderr
    sent = prbs.symbols_from_planes(prbs.read_planes(planes_path))
    period = prbs.period_symbols()
    assert sent[16:16 + 520] == period[5000:5520]


def test_zero_seed_is_refused_and_the_reset_state_sent(bench, tmp_path):
    done, _, words_path = run_bench(bench, tmp_path, ["+words=12", "+seed=0"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "SEED written 0000, reads 1fff" in done.stdout
    assert prbs.read_words(words_path) == prbs.words(12)


def test_no_seed_written_reads_the_reset_value(bench, tmp_path):
    done, _, words_path = run_bench(bench, tmp_path, ["+words=12"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "SEED not written, reads 1fff" in done.stdout
    assert "# SEED 1fff" in words_path.read_text()


def test_first_bits_by_hand():
    # seed b[-13..-1] = 1: b0 = 1^1^1^1 = 0; b1 = b0^b-1^b-11^b-12 = 0^1^1^1 = 1;
    # b2 = b1^b0^b-10^b-11 = 1^0^1^1 = 1; b3 = b2^b1^b-9^b-10 = 1^1^1^1 = 0
    assert prbs.prbs13_bits(4) == [0, 1, 1, 0]


def test_rtl_sequence_period_and_polynomial(long_run):
    bits = rtl_bits(long_run[0])
    assert all(bits[n] == bits[n + prbs.PERIOD] for n in range(len(bits) - prbs.PERIOD))
    # polynomial found from the RTL's bits alone
    length, taps = berlekamp_massey(bits[:400])
    assert length == 13
    assert taps == (1, 2, 12, 13)          # x + x^2 + x^12 + x^13, plus 1 for the new bit


# ------------------------------------------------------------------ PRBS13 known answers

def test_period_is_8191():
    bits = prbs.prbs13_bits(2 * prbs.PERIOD + 13)
    first_state = bits[:13]
    repeats = [p for p in range(1, prbs.PERIOD + 1) if bits[p:p + 13] == first_state]
    assert repeats[0] == 8191


def test_ones_per_period_is_4096():
    assert sum(prbs.prbs13_bits(8191)) == 4096


def test_seed_must_be_nonzero_13_bits():
    with pytest.raises(ValueError):
        prbs.prbs13_bits(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs13_bits(10, seed=1 << 13)


# ------------------------------------------------------------------ Gray map and planes

def test_gray_map_known_answer():
    assert prbs.GRAY_TO_LEVEL == {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}
    # symbols 0..3 with (w[2s+1], w[2s]) = 00, 01, 11, 10, then zeros
    word = 0b10_11_01_00
    assert prbs.symbols_from_words([word])[:5] == [0, 1, 2, 3, 0]


def test_swapped_gray_map_is_caught(long_run):
    # natural binary (10 -> 2, 11 -> 3) instead of Gray: must not match the RTL
    wrong = {0b00: 0, 0b01: 1, 0b10: 2, 0b11: 3}
    rtl_words, rtl_planes = long_run
    wrong_planes = prbs.planes_from_words(rtl_words, gray_to_level=wrong)
    differing = sum(a != b for a, b in zip(wrong_planes, rtl_planes))
    assert differing > 0
    assert wrong_planes != rtl_planes


@pytest.mark.parametrize("symbol,cycle,stream", [
    (0, 0, 0),          # j = 0, k = 0
    (1, 0, 8),          # j = 1, k = 0: selector 1 input 0
    (4, 0, 1),          # j = 0, k = 1
    (31, 0, 31),        # j = 3, k = 7
    (33, 1, 8),         # cycle 1, s - 32 = 1
    (63, 1, 31),
])
def test_plane_split_known_answer(symbol, cycle, stream):
    # one symbol at level 3 (Gray 10: msb 1, lsb 1), every other at level 0
    word = 0b10 << (2 * symbol)
    planes = prbs.planes_from_words([word])
    expected = [prbs.Planes(m=0, l=0), prbs.Planes(m=0, l=0)]
    expected[cycle] = prbs.Planes(m=1 << stream, l=1 << stream)
    assert planes == expected


def test_symbols_from_planes_inverts_split():
    word_list = prbs.words(20)
    planes = prbs.planes_from_words(word_list)
    assert prbs.symbols_from_planes(planes) == prbs.symbols_from_words(word_list)


# ------------------------------------------------------------------ checker in the bench

@pytest.mark.parametrize("flip_word,flip_bit", [
    (3, 70),            # inside a word
    (1, 0),             # predicted from the previous word's last 13 bits
    (5, 120),           # its four later checks fall in the next word
    (LONG_WORDS - 1, 127),
])
def test_checker_counts_five_errors_per_flip(bench, tmp_path, flip_word, flip_bit):
    # a flipped bit is wrong itself and enters the predictions of the bits 1, 2, 12 and 13
    # places later: 5 errors, the number of terms of x^13 + x^12 + x^2 + x + 1
    done, _, _ = run_bench(bench, tmp_path, [f"+words={LONG_WORDS}", f"+flip_word={flip_word}",
                                             f"+flip_bit={flip_bit}"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"errors 5, expected 5", done.stdout), done.stdout


def test_checker_counts_zero_without_flip(bench, tmp_path):
    done, _, _ = run_bench(bench, tmp_path, [f"+words={LONG_WORDS}", "+flip_word=-1"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"errors 0, expected 0", done.stdout), done.stdout


def test_checker_self_check_can_fail(bench, tmp_path):
    done, _, _ = run_bench(bench, tmp_path, ["+flip_word=3", "+chk_expect=3"])
    assert done.returncode != 0
    assert "FAILED" in done.stdout + done.stderr


# ------------------------------------------------------------------ strict readers

GOOD_PLANE = "b5db1eed 4988c94b"


@pytest.mark.parametrize("line", [
    "b5db1eeg 4988c94b",        # bad hex digit
    "b5db1ee 4988c94b",         # 7 digits
    "b5db1eed0 4988c94b",       # 9 digits
    "b5db1eed",                 # one field
    "b5db1eed  4988c94b",       # two spaces
    "xxxxxxxx 4988c94b",        # unknown bits from the simulator
    "",                         # blank line
    " # indented comment",
])
def test_read_planes_rejects_garbled_line(tmp_path, line):
    path = tmp_path / "planes.txt"
    path.write_text(f"# header\n{GOOD_PLANE}\n{line}\n{GOOD_PLANE}\n")
    with pytest.raises(ValueError):
        prbs.read_planes(path)


def test_read_planes_accepts_good_file(tmp_path):
    path = tmp_path / "planes.txt"
    path.write_text(f"# header\n{GOOD_PLANE}\n")
    assert prbs.read_planes(path) == [prbs.Planes(m=0xB5DB1EED, l=0x4988C94B)]


def test_read_planes_rejects_empty_and_missing(tmp_path):
    path = tmp_path / "planes.txt"
    path.write_text("# header only\n")
    with pytest.raises(ValueError):
        prbs.read_planes(path)
    with pytest.raises(FileNotFoundError):
        prbs.read_planes(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", [
    "e0a9ecb7d02efb85e776c3fc6acf3db",      # 31 digits
    "e0a9ecb7d02efb85e776c3fc6acf3db6a",    # 33 digits
    "e0a9ecb7d02efb85e776c3fc6acf3dbz",     # bad hex digit
    "e0a9ecb7d02efb85 e776c3fc6acf3db6",    # split
])
def test_read_words_rejects_garbled_line(tmp_path, line):
    path = tmp_path / "words.txt"
    path.write_text(f"# header\n{line}\n")
    with pytest.raises(ValueError):
        prbs.read_words(path)
    with pytest.raises(FileNotFoundError):
        prbs.read_words(tmp_path / "absent.txt")
