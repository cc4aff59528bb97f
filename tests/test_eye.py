"""Known-answer tests of the bench receiver's eye measurements (tl.eye).

Every waveform here is built in the test from a stated rule: flat levels with linear ramps of
a stated length at the start of each UI, so heights, widths, latency and errors are known.
"""

import numpy as np
import pytest

from tl import eye

P = 64          # samples a UI


def pam4_wave(sent, levels_v, latency_ui, ramp_ui, lead_level=0.0, tail_ui=4):
    """Far-end wave: `latency_ui` UI at lead_level, then one UI per symbol; each UI starts
    with a linear ramp of ramp_ui UI from the previous value to the new level."""
    values = [lead_level] * latency_ui + [levels_v[s] for s in sent] + [levels_v[sent[-1]]] * tail_ui
    out = np.empty(len(values) * P)
    prev = values[0]
    nr = int(round(ramp_ui * P))
    for n, val in enumerate(values):
        seg = np.full(P, val, dtype=float)
        if nr:
            seg[:nr] = prev + (val - prev) * (np.arange(1, nr + 1) / nr)
        out[n * P:(n + 1) * P] = seg
        prev = val
    return out


def random_symbols(n, seed):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 4, n)


@pytest.mark.parametrize("levels,expected", [
    # sub-eyes of 180, 200, 220 mV and the same in the other order: the smallest must be found
    ((-0.30, -0.12, 0.08, 0.30), (0.18, 0.20, 0.22)),
    ((-0.30, -0.08, 0.12, 0.30), (0.22, 0.20, 0.18)),
])
def test_unequal_subeyes_both_orders(levels, expected):
    sent = random_symbols(600, seed=1)
    v = pam4_wave(sent, levels, latency_ui=23, ramp_ui=0.25)
    r = eye.measure_eye(v, sent, P, max_latency_ui=60, skip_symbols=10, symbols=512)
    assert r.latency_ui == 23
    assert r.symbol_errors == 0
    assert r.symbols == 512
    assert r.subeye_heights_v == pytest.approx(expected, abs=1e-9)
    assert r.subeye_min_v == pytest.approx(0.18, abs=1e-9)
    # the flat part of the UI is after the ramp
    assert r.phase >= int(0.25 * P) - 1


def test_width_known_answer_equal_levels():
    # levels -3,-1,1,3 (x 0.1 V), ramp r = 0.25 UI at the start of each UI, flat after it.
    # At threshold t_0 = -0.2 V the ramp 3 -> 0 stays above t_0 until 5/6 of the ramp and
    # the ramp 0 -> 1 stays below it until 1/2; every other ramp clears sooner. So the outer
    # eye opens at 5/6 r and stays open to the UI's end: width 1 - r 5/6 = 0.7917 UI.
    sent = random_symbols(800, seed=2)
    v = pam4_wave(sent, (-0.3, -0.1, 0.1, 0.3), latency_ui=5, ramp_ui=0.25)
    r = eye.measure_eye(v, sent, P, max_latency_ui=20, skip_symbols=0, symbols=700)
    assert r.subeye_widths_ui[0] == pytest.approx(1 - 0.25 * 5 / 6, abs=2 / P)
    assert r.subeye_widths_ui[2] == pytest.approx(1 - 0.25 * 5 / 6, abs=2 / P)
    assert r.subeye_width_min_ui == pytest.approx(1 - 0.25 * 5 / 6, abs=2 / P)
    # a ramp twice as long must show: 1 - 0.5 (5/6) = 0.583 UI
    v2 = pam4_wave(sent, (-0.3, -0.1, 0.1, 0.3), latency_ui=5, ramp_ui=0.5)
    r2 = eye.measure_eye(v2, sent, P, max_latency_ui=20, skip_symbols=0, symbols=700)
    assert r2.subeye_width_min_ui == pytest.approx(1 - 0.5 * 5 / 6, abs=2 / P)


def test_one_flipped_symbol_is_one_error():
    sent = random_symbols(600, seed=3)
    levels = (-0.3, -0.1, 0.1, 0.3)
    v = pam4_wave(sent, levels, latency_ui=11, ramp_ui=0.2)
    # symbol 300 arrives as the level above (or below for level 3): one decision error,
    # and the sub-eye it crosses is closed (negative height)
    k = 300
    wrong = sent[k] + 1 if sent[k] < 3 else 2
    start = (11 + k) * P
    v[start:start + P] = levels[wrong]
    r = eye.measure_eye(v, sent, P, max_latency_ui=30, skip_symbols=0, symbols=560)
    assert r.symbol_errors == 1
    assert r.subeye_min_v <= 0      # the flipped sample sits on the next level: no opening


def test_negated_wave_is_not_an_open_eye():
    # a swapped sign (pads crossed) must not pass as an open eye
    sent = random_symbols(600, seed=4)
    v = -pam4_wave(sent, (-0.3, -0.1, 0.1, 0.3), latency_ui=8, ramp_ui=0.2)
    r = eye.measure_eye(v, sent, P, max_latency_ui=30, skip_symbols=0, symbols=512)
    assert r.subeye_min_v < 0
    assert r.symbol_errors > 100


def test_latency_counts_whole_ui():
    sent = random_symbols(600, seed=5)
    for lat in (0, 1, 37):
        v = pam4_wave(sent, (-0.3, -0.1, 0.1, 0.3), latency_ui=lat, ramp_ui=0.2)
        assert eye.find_latency(v, sent, P, max_latency_ui=50) == lat


@pytest.mark.parametrize("bad", ["nan", "short", "levels", "sent_values"])
def test_garbled_inputs_fail(bad):
    sent = random_symbols(600, seed=6)
    v = pam4_wave(sent, (-0.3, -0.1, 0.1, 0.3), latency_ui=3, ramp_ui=0.2)
    if bad == "nan":
        v[1000] = np.nan
    elif bad == "short":
        v = v[:5 * P]
    elif bad == "levels":
        sent = np.zeros_like(sent)
    elif bad == "sent_values":
        sent = sent.copy()
        sent[5] = 7
    with pytest.raises(eye.EyeError):
        eye.measure_eye(v, sent, P, max_latency_ui=20, skip_symbols=0, symbols=512)


def test_record_too_short_for_symbols_fails():
    sent = random_symbols(600, seed=7)
    v = pam4_wave(sent, (-0.3, -0.1, 0.1, 0.3), latency_ui=40, ramp_ui=0.2, tail_ui=0)
    with pytest.raises(eye.EyeError):
        eye.measure_eye(v, sent, P, max_latency_ui=50, skip_symbols=100, symbols=512)


def test_resample_known_answer_and_garbled():
    t = np.array([0.0, 1e-9, 2e-9])
    y = np.array([0.0, 1.0, 0.0])
    g = eye.resample_uniform(t, y, t0=0.0, ui_s=0.5e-9, points_per_ui=4, n_ui=3)
    # samples every 0.125 ns: a triangle peaking at 1 ns (sample 8)
    assert g[8] == pytest.approx(1.0)
    assert g[4] == pytest.approx(0.5)
    with pytest.raises(eye.EyeError):
        eye.resample_uniform(t[::-1], y, 0.0, 0.5e-9, 4, 3)
    with pytest.raises(eye.EyeError):
        eye.resample_uniform(t, y, 0.0, 0.5e-9, 4, 5)      # beyond the simulated time


def test_average_power_known_answer():
    # 10 mA for the first half, 30 mA for the second, at 2.5 V: mean 20 mA -> 50 mW
    t = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9])
    i = np.array([0.01, 0.01, 0.03, 0.03])
    assert eye.average_power_w(t, i, 2.5, 0.0, 2e-9) == pytest.approx(0.05, rel=1e-3)
    assert eye.average_power_w(t, i, 2.5, 1.5e-9, 2e-9) == pytest.approx(0.075, rel=1e-3)
    with pytest.raises(eye.EyeError):
        eye.average_power_w(t, i, 2.5, 0.0, 3e-9)
