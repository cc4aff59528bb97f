"""One whole PRBS13 period of the lane's symbols, its worst window and the seed that sends it.

tl.prbs.period_symbols against a PRBS13 written here apart from it (an integer shift
register and the Gray-to-binary rule, not tl.prbs's table); the least period of the symbols;
tl.eye's window finder on made-up samples whose worst window is known, and on their mirror
image; tl.model.period_subeyes on a two-tap channel worked on paper, and its mirror; the seed
of a window, round trip (state -> symbols -> state).
"""

import numpy as np
import pytest

from tl import eye, model, prbs

N = 8191
SKIP = 16                       # the lane's symbols left out before its window
W = 520                         # the lane's compared symbols


def independent_symbols(n_symbols, state=0x1FFF):
    """PRBS13 symbols from a 13-bit integer register: bit i holds b[n-13+i]; the new bit is
    b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13] (bits 12, 11, 1, 0); Gray (g1, g0) = (b[2j+1], b[2j])
    to binary (g1, g1 ^ g0)."""
    bits = []
    for _ in range(2 * n_symbols):
        new = ((state >> 12) ^ (state >> 11) ^ (state >> 1) ^ state) & 1
        bits.append(new)
        state = (state >> 1) | (new << 12)
    return [2 * g1 + (g1 ^ g0) for g0, g1 in zip(bits[0::2], bits[1::2])]


# ------------------------------------------------------------------ the period

def test_period_symbols_equal_an_independent_prbs13():
    assert prbs.period_symbols() == independent_symbols(N)


def test_period_of_another_state_is_the_same_sequence_turned():
    state = 0x0A5C
    turned = independent_symbols(N, state)
    assert prbs.period_symbols(seed=state) == turned
    start = prbs.seed_of_symbols(turned[:7])
    assert start == state


def test_symbols_repeat_after_8191_and_not_before():
    s = np.array(independent_symbols(2 * N))
    assert np.array_equal(s[:N], s[N:])
    least = next(p for p in range(1, N + 1) if np.array_equal(s[:N], s[p:p + N]))
    assert least == N
    # each level a quarter or so: 8191 symbols from 4096 ones twice over
    counts = np.bincount(s[:N], minlength=4)
    assert counts.sum() == N and counts.min() > 1900


# ------------------------------------------------------------------ the window finder

P_MADE = 3
N_MADE = 300                    # 25 turns of the staircase below
W_MADE = 40
STAIR = [0, 0, 1, 1, 2, 2, 3, 3, 2, 2, 1, 1]


def made_up(dips):
    """Samples of a staircase of levels (two of each, up and down, period 12) at their ideal
    values (level L at L) at phase 0; at phases 1 and 2 odd levels 0.05 lower and even ones
    0.05 higher (sub-eye 0 smaller by 0.1). dips: {symbol: shift} lowers a level-1 symbol's
    samples, or raises a level-0 symbol's, by the shift."""
    s = np.array([STAIR[k % len(STAIR)] for k in range(N_MADE)])
    x = s[:, None] + np.zeros((N_MADE, P_MADE))
    x[:, 1:] += np.where(s[:, None] % 2, -0.05, 0.05)
    for k, shift in dips.items():
        assert s[k] in (0, 1)
        x[k] += -shift if s[k] == 1 else shift
    return x, s


def cyclic(x, s):
    """The period and W - 1 symbols more: every window of the period, whole."""
    return np.concatenate([x, x[:W_MADE - 1]]), np.concatenate([s, s[:W_MADE - 1]])


# A level-1 symbol lowered and the level-0 symbol W - 1 after it raised (a level-1 symbol
# sits at 10 mod 12, a level-0 symbol at 1 mod 12): only the window from the first holds
# both, and loses twice the shift of sub-eye 0; a window with one of them loses the shift.
BIG = (34, 34 + W_MADE - 1)             # 34 = 10 mod 12, 73 = 1 mod 12
SMALL = (178, 178 + W_MADE - 1)         # 178 = 10 mod 12, 217 = 1 mod 12


def test_made_up_pairs_sit_where_they_should():
    _, s = made_up({})
    for one, zero in (BIG, SMALL, (286, (286 + W_MADE - 1) % N_MADE)):
        assert s[one] == 1 and s[zero] == 0


def test_window_finder_known_worst_and_its_mirror():
    x, s = made_up({BIG[0]: 0.15, BIG[1]: 0.15, SMALL[0]: 0.10, SMALL[1]: 0.10})
    found = eye.worst_window(*cyclic(x, s), W_MADE)
    assert found.start == BIG[0]
    assert found.subeye_min_v == pytest.approx(1.0 - 0.30)
    assert found.best_subeye_min_v == pytest.approx(1.0)
    # the mirror image in time: the window from the mirror of the raised level-0 symbol
    mirrored = eye.worst_window(*cyclic(x[::-1], s[::-1]), W_MADE)
    assert mirrored.start == N_MADE - 1 - BIG[1]
    assert mirrored.subeye_min_v == pytest.approx(1.0 - 0.30)
    # the lesser pair alone: its own window, with its own depth
    x2, s2 = made_up({SMALL[0]: 0.10, SMALL[1]: 0.10})
    alone = eye.worst_window(*cyclic(x2, s2), W_MADE)
    assert (alone.start, alone.subeye_min_v) == (SMALL[0], pytest.approx(0.80))


def test_window_finder_wraps_round_the_period():
    one, zero = 286, (286 + W_MADE - 1) % N_MADE      # the level-0 partner past the end
    x, s = made_up({one: 0.2, zero: 0.2})
    found = eye.worst_window(*cyclic(x, s), W_MADE)
    assert found.start == one
    assert found.subeye_min_v == pytest.approx(0.60)


def test_window_finder_equals_brute_force_and_refuses_bad_input():
    rng = np.random.default_rng(7)
    x = rng.normal(size=(120, 4))
    s = rng.integers(0, 4, 120)
    e = eye.window_subeye_minima(x, s, 30)
    brute = []
    for j in range(120 - 30 + 1):
        xx, ss = x[j:j + 30], s[j:j + 30]
        brute.append(max(min(xx[ss == i + 1, p].min() - xx[ss == i, p].max() for i in range(3))
                         for p in range(4)))
    assert np.allclose(e, brute, atol=0, rtol=0)
    with pytest.raises(eye.EyeError):
        eye.window_subeye_minima(x, s[:-1], 30)                 # one level short
    with pytest.raises(eye.EyeError):
        eye.window_subeye_minima(x, np.where(s == 3, 2, s), 30)  # a window without level 3
    bad = x.copy()
    bad[5, 1] = np.nan
    with pytest.raises(eye.EyeError):
        eye.window_subeye_minima(bad, s, 30)
    with pytest.raises(eye.EyeError):
        eye.window_subeye_minima(x, s, 121)                     # longer than the record
    with pytest.raises(eye.EyeError):
        eye.window_of_minima([], 30)


# ------------------------------------------------------------------ the model on a period

PM = 16                         # grid samples a UI
PRE = 2
WIN = 12
A = 0.200                       # MSB cursor (V)
B = 0.020                       # MSB post-cursor (V): level L's sample gains (B/2) L_prev


def two_tap_params():
    def rect(taps):
        p = np.zeros(WIN * PM)
        for k, a in taps.items():
            p[(PRE + k) * PM:(PRE + k + 1) * PM] = a
        return p.tolist()
    base = -0.3
    return model.params_from_dict({
        "ui_s": 1 / 10.24e9, "points_per_ui": PM, "pulse_pre_ui": PRE, "pulse_baseline_v": base,
        "pulse_v": {"m": rect({3: A, 4: B}), "l": rect({3: A / 2, 4: B / 2}),
                    "tm": rect({}), "tl": rect({})},
        "static_far_v": [base, base + (A + B) / 2, base + A + B, base + 1.5 * (A + B)],
        "mux_main_delay_ps": [[0, 0]] * 4, "mux_tap_delay_ps": [[0, 0]] * 4,
        "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0})


def staircase_with_jump(turns_before, turns_after):
    """Levels that move by one at most between neighbours, round the period's end too (the
    staircase of STAIR), but for one fall from 3 to 0: turns_before turns of STAIR and its
    first 8 symbols (ending 3, 3), then turns_after turns starting at 0. Returns (levels,
    index of the 0 after the fall)."""
    first = STAIR * turns_before + STAIR[:8]
    return np.array(first + STAIR * turns_after), len(first)


def test_period_subeyes_of_a_two_tap_channel_and_its_mirror():
    """Sample of a level-L symbol: (A/2) L + (B/2) L_prev. Where the levels move by one at most,
    every sub-eye is A/2 - B/2 at worst; the one fall 3 -> 0 lifts that 0 by 3 B/2, so every
    window holding it, and none other, has sub-eye 0 of A/2 - 3 B/2: the worst window starts
    at most W - 1 symbols before it (here some of them round the period's end)."""
    mp = two_tap_params()
    levels, q = staircase_with_jump(5, 28)
    n, w = levels.size, 100
    assert (n, q) == (404, 68)
    assert levels[q - 1] == 3 and levels[q] == 0
    steps = np.abs(np.diff(np.concatenate([levels, levels[:1]])))
    assert sorted(np.nonzero(steps > 1)[0]) == [q - 1]
    pe = model.period_subeyes(mp, w, symbols=levels)
    assert pe.period.subeye_min_v == pytest.approx(A / 2 - 1.5 * B, abs=1e-9)
    assert pe.period.latency_ui == 3
    holding = {(q - k) % n for k in range(w)}          # 373 .. 403 and 0 .. 68
    assert pe.window_start in holding
    assert pe.best_window_start not in holding
    assert pe.window.subeye0_v == pytest.approx(A / 2 - 1.5 * B, abs=1e-9)
    assert pe.window.subeye_min_v == pytest.approx(A / 2 - 1.5 * B, abs=1e-9)
    assert pe.best_window_min_v == pytest.approx(A / 2 - 0.5 * B, abs=1e-9)
    assert pe.period_min_by_alignment_v == pytest.approx((A / 2 - 1.5 * B,) * 4, abs=1e-9)
    # the mirror image in time: a rise 0 -> 3 at n - q, sub-eye 2 of A/2 - 3 B/2
    back = model.period_subeyes(mp, w, symbols=levels[::-1].copy())
    assert back.window_start in {(n - q - k) % n for k in range(w)}      # 237 .. 336
    assert back.window_start not in holding
    assert back.window.subeye2_v == pytest.approx(A / 2 - 1.5 * B, abs=1e-9)


def late_fall_params(slot, late_ps=15.0):
    """Triangular cursors (peak 3.5 UI after the edge, the post-cursor's one UI later), with
    every fall in one mux slot late_ps late: a late fall leaves its symbol's sample higher."""
    t = np.arange(WIN * PM) / PM - PRE
    def tri(a, b):
        return np.interp(t, [2.5, 3.5, 4.5], [0, a, 0]) + np.interp(t, [3.5, 4.5, 5.5], [0, b, 0])
    pm, pl = tri(A, B), tri(A / 2, B / 2)
    sm, sl = pm.sum() / PM, pl.sum() / PM
    delay = [[0.0, 0.0] for _ in range(4)]
    delay[slot][1] = late_ps
    base = -0.3
    return model.params_from_dict({
        "ui_s": 1 / 10.24e9, "points_per_ui": PM, "pulse_pre_ui": PRE, "pulse_baseline_v": base,
        "pulse_v": {"m": pm.tolist(), "l": pl.tolist(), "tm": [0.0] * (WIN * PM),
                    "tl": [0.0] * (WIN * PM)},
        "static_far_v": [base, base + sl, base + sm, base + sm + sl],
        "mux_main_delay_ps": delay, "mux_tap_delay_ps": [[0, 0]] * 4,
        "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0})


@pytest.mark.parametrize("slot", [0, 2])
def test_the_worst_slot_alignment_is_picked(slot):
    """The fall 3 -> 0 at q is the period's worst symbol; late in slot s, it is worst in the
    alignment that puts q in slot s (r = q - s mod 4), and in the windows from a j with
    q - j = s mod 4 (a window's first symbol is in slot 0)."""
    levels, q = staircase_with_jump(5, 28)
    n, w = levels.size, 100
    pe = model.period_subeyes(late_fall_params(slot), w, symbols=levels)
    want = (q - slot) % 4
    assert pe.period_alignment == want
    mins = pe.period_min_by_alignment_v
    assert pe.period.subeye_min_v == min(mins)
    assert all(m > min(mins) + 5e-3 for r, m in enumerate(mins) if r != want)
    assert pe.window_start % 4 == want
    assert pe.window_start in {(q - k) % n for k in range(w)}


def test_period_subeyes_refuse_a_window_longer_than_the_period():
    levels, _ = staircase_with_jump(5, 28)
    with pytest.raises(model.ModelError):
        model.period_subeyes(two_tap_params(), levels.size + 1, symbols=levels)


def direct_waveform(mp, levels):
    """The model's v(t) written out edge by edge (each step added at its fractional start,
    np.interp with 0 before it and its final value past it): the reference for the
    convolution form of tl.model.waveform."""
    def add(v, step, start, scale):
        n = step.size
        lo, hi = max(int(np.floor(start)), 0), min(int(np.ceil(start)) + n, v.size)
        if hi > lo:
            v[lo:hi] += scale * np.interp(np.arange(lo, hi) - start, np.arange(n), step,
                                          left=0.0, right=step[-1])
        v[max(hi, 0):] += scale * step[-1]
    P, pre = mp.points_per_ui, mp.pulse_pre_ui
    v = np.full((levels.size + mp.pulse_v["m"].size // P) * P, mp.baseline_v)
    bits = model.path_bits(levels)
    steps = {p: model.step_response(mp.pulse_v[p], P) for p in model.PATHS}
    for p in model.PATHS:
        change = np.diff(np.concatenate([[0], bits[p]]))
        d = model.transition_delays(mp, bits[p], tap=p in ("tm", "tl"))
        for k in np.nonzero(change)[0]:
            add(v, steps[p], (k - pre) * P + d[k] / mp.ui_s * P, float(change[k]))
    nl = model.level_nonlinearity(mp)
    dn = np.diff(np.concatenate([[0.0], nl[levels]]))
    for k in np.nonzero(dn)[0]:
        add(v, steps["m"] / steps["m"][-1], (k - pre) * P, float(dn[k]))
    r_msb, r_lsb = model.tail_beyond_window(mp)
    for b, r in ((bits["m"], r_msb), (bits["l"], r_lsb)):
        change = np.diff(np.concatenate([[0], b]))
        for k in np.nonzero(change)[0]:
            add(v, model.tail_step(mp), (k - pre) * P, float(change[k]) * r)
    return v


def test_waveform_equals_the_edge_by_edge_sum():
    """Smooth pulses that start off zero (the sample before a late edge's start), delays of
    both signs and of whole samples, a level nonlinearity and a tail past the window."""
    rng = np.random.default_rng(11)
    t = np.arange(WIN * PM) / PM - PRE
    def pulse(a):
        return a * (np.exp(-((t - 3.2) / 0.8) ** 2) + 0.05 * np.exp(-np.abs(t) / 4) + 0.01)
    base = -0.3
    mp = model.params_from_dict({
        "ui_s": 1 / 10.24e9, "points_per_ui": PM, "pulse_pre_ui": PRE, "pulse_baseline_v": base,
        "pulse_v": {"m": pulse(A).tolist(), "l": pulse(A / 2).tolist(),
                    "tm": pulse(-0.2 * A).tolist(), "tl": pulse(-0.1 * A).tolist()},
        "static_far_v": [base, base + 0.11, base + 0.23, base + 0.31],
        "mux_main_delay_ps": [[3.1, -2.7], [0.0, 6.103515625], [-9.4, 1.2], [0.5, -0.5]],
        "mux_tap_delay_ps": [[-1.5, 2.5], [4.0, -4.0], [0.0, 0.0], [7.7, -3.3]],
        "mux_dj_pp_ps": 1.0, "noise_v_rms": 0.0})
    for levels in (rng.integers(0, 4, 300), np.array(prbs.period_symbols()[:500])):
        assert np.max(np.abs(model.waveform(mp, levels) - direct_waveform(mp, levels))) < 1e-12


# ------------------------------------------------------------------ the seed of a window

def lane_symbols(state, words=10):
    return prbs.symbols_from_words(prbs.words(words, seed=state))


@pytest.mark.parametrize("start", [0, 16, 1860, 4096, N - 520, N - 1, N - 5])
def test_seed_sends_the_window_from_its_start(start):
    period = prbs.period_symbols()
    sent = lane_symbols(prbs.seed_for_window(start, SKIP))
    assert sent[SKIP:SKIP + W] == [period[(start + k) % N] for k in range(W)]


def test_reset_state_is_the_window_from_symbol_16():
    assert prbs.seed_for_window(SKIP, SKIP) == prbs.SEED_ALL_ONES
    assert prbs.seed_for_start(0) == prbs.SEED_ALL_ONES
    assert prbs.seed_for_start(N) == prbs.SEED_ALL_ONES


@pytest.mark.parametrize("state", [0x0001, 0x1000, 0x1357, 0x0ABC, 0x1FFE, 0x1FFF])
def test_seed_round_trip(state):
    """state -> the symbols it sends -> their place in the period -> the state again."""
    sent = lane_symbols(state, words=2)
    assert prbs.seed_of_symbols(sent) == state
    assert prbs.seed_of_symbols(sent[:7]) == state
    period = prbs.period_symbols()
    doubled = period + period
    start = next(k for k in range(N) if doubled[k:k + 64] == sent[:64])
    assert prbs.seed_for_start(start) == state
    assert prbs.seed_for_window(start + SKIP, SKIP) == state


def test_every_state_has_one_start():
    starts = {prbs.seed_for_start(k) for k in range(N)}
    assert len(starts) == N and 0 not in starts


@pytest.mark.parametrize("levels", [[0, 1, 2, 3, 0, 1], [0, 1, 2, 3, 4, 1, 2], [0] * 10,
                                    [3, 3, 3, 3, 3, 3, 3, 0]])
def test_seed_of_symbols_refuses_what_is_not_prbs13(levels):
    with pytest.raises(ValueError):
        prbs.seed_of_symbols(levels)


def test_seed_of_window_refuses_bad_arguments():
    with pytest.raises(ValueError):
        prbs.seed_for_window(10, -1)
    with pytest.raises(ValueError):
        prbs.seed_for_start(1.5)
