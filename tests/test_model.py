"""The link model (tl/model.py) on channels worked on paper.

Every case builds a model parameter file by hand: rectangular one-UI pulse responses on the
model's grid, static levels that agree with them, no mux delay unless the case says so."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from tl import model, prbs

P = 16                        # grid samples a UI (small: the cases are exact at any P)
PRE = 2                       # UI of the window before each pulse's edge
WIN = 12                      # UI of the window in all
UI_S = 1 / 10.24e9
A = 0.200                     # MSB cursor (V)
SYMBOLS = np.array(prbs.symbols_from_words(prbs.words(10)))   # the lane's 640 symbols
SKIP, COUNT = 16, 520


def rect(taps: dict) -> list:
    """A pulse response that is taps[k] (V) over UI k after the edge, 0 elsewhere."""
    p = np.zeros(WIN * P)
    for k, a in taps.items():
        p[(PRE + k) * P:(PRE + k + 1) * P] = a
    return p.tolist()


def params(m: dict, l: dict, tm=None, tl=None, v3_extra=0.0, noise=0.0, main_delay_ps=None):
    pm, pl = rect(m), rect(l)
    ptm, ptl = rect(tm or {}), rect(tl or {})
    sm, sl = sum(m.values()) + sum((tm or {}).values()), sum(l.values()) + sum((tl or {}).values())
    base = -0.3
    return {"ui_s": UI_S, "points_per_ui": P, "pulse_pre_ui": PRE, "pulse_baseline_v": base,
            "pulse_v": {"m": pm, "l": pl, "tm": ptm, "tl": ptl},
            "static_far_v": [base, base + sl, base + sm, base + sm + sl + v3_extra],
            "mux_main_delay_ps": main_delay_ps or [[0, 0]] * 4, "mux_tap_delay_ps": [[0, 0]] * 4,
            "mux_dj_pp_ps": 0.0, "noise_v_rms": noise}


def write(tmp_path, d) -> Path:
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(d))
    return path


def test_single_pulse_gives_even_subeyes_of_half_the_msb(tmp_path):
    """Cursor A (MSB) and A/2 (LSB) three UI after the edge, nothing else: levels 0, A/2, A,
    3A/2, so every sub-eye is A/2 and the receiver finds a latency of 3 UI."""
    se = model.predict_subeyes(write(tmp_path, params({3: A}, {3: A / 2})), SYMBOLS, SKIP, COUNT)
    assert (se.subeye0_v, se.subeye1_v, se.subeye2_v) == pytest.approx((A / 2,) * 3, abs=1e-9)
    assert se.latency_ui == 3
    assert se.symbol_errors == 0


def test_pure_delay_moves_only_the_latency(tmp_path):
    near = model.predict_subeyes(write(tmp_path, params({3: A}, {3: A / 2})), SYMBOLS, SKIP, COUNT)
    far = model.predict_subeyes(write(tmp_path, params({8: A}, {8: A / 2})), SYMBOLS, SKIP, COUNT)
    assert far.latency_ui - near.latency_ui == 5
    assert far.subeye_min_v == pytest.approx(near.subeye_min_v, abs=1e-9)


def test_two_tap_channel_by_hand(tmp_path):
    """Cursor A and a post-cursor B = 0.1 A (MSB; LSB half of each). Sample of symbol n:
    L[n] A/2 + L[n-1] B/2, so each sub-eye is A/2 - 3 B/2 (L[n-1] = 3 above, 0 below), and the
    peak distortion is the same (one ISI term, spread 3 B/2)."""
    B = 0.1 * A
    mp = model.params_from_dict(params({3: A, 4: B}, {3: A / 2, 4: B / 2}))
    se = model.subeyes_from_params(mp, SYMBOLS, SKIP, COUNT)
    by_hand = A / 2 - 1.5 * B                     # 70 mV
    assert (se.subeye0_v, se.subeye1_v, se.subeye2_v) == pytest.approx((by_hand,) * 3, abs=1e-9)
    cursor = se.latency_ui + PRE
    pd = model.peak_distortion(mp, (P // 2) / P * UI_S, cursor)
    assert pd == pytest.approx([by_hand] * 3, abs=1e-9)


def test_tap_path_sends_the_previous_symbol(tmp_path):
    """A post-cursor B of the MSB path cancelled by the MSB tap's cursor -B (the tap sends
    symbol n - 1 in UI n): the sub-eyes are A/2 again, as with no post-cursor."""
    B = 0.1 * A
    d = params({3: A, 4: B}, {3: A / 2, 4: B / 2}, tm={3: -B}, tl={3: -B / 2})
    se = model.predict_subeyes(write(tmp_path, d), SYMBOLS, SKIP, COUNT)
    assert se.subeye_min_v == pytest.approx(A / 2, abs=1e-9)


def test_statistical_margin_of_gaussian_noise(tmp_path):
    """No ISI and 1 mV rms of noise: at SER 1e-6 each tail sits 4.753 sigma out, so the
    opening is A/2 - 2 x 4.753 mV (the random jitter sees a flat eye: no slope)."""
    mp = model.params_from_dict(params({3: A}, {3: A / 2}, noise=1e-3))
    se = model.subeyes_from_params(mp, SYMBOLS, SKIP, COUNT)
    cursor = se.latency_ui + PRE
    st = model.statistical_margin(mp, (P // 2) / P * UI_S, cursor, sigma_v=1e-3)
    assert st == pytest.approx([A / 2 - 2 * 4.7534e-3] * 3, abs=2 * model.BIN_V)


@pytest.mark.parametrize("e_v, v3_extra, smallest", [
    (+0.005, 0.0, 1),          # LSB 5 mV strong: the middle sub-eye is the smallest
    (-0.005, -0.003, 2),       # LSB weak, level 3 compressed further: the top one
    (-0.005, +0.003, 0),       # LSB weak, level 3 expanded: the bottom one
])
def test_unequal_subeyes_worst_picked(tmp_path, e_v, v3_extra, smallest):
    """Levels 0, A/2 + e, A, 3A/2 + e + x: sub-eyes A/2 + e, A/2 - e, A/2 + e + x."""
    se = model.predict_subeyes(write(tmp_path, params({3: A}, {3: A / 2 + e_v}, v3_extra=v3_extra)),
                               SYMBOLS, SKIP, COUNT)
    h = [se.subeye0_v, se.subeye1_v, se.subeye2_v]
    assert h == pytest.approx([A / 2 + e_v, A / 2 - e_v, A / 2 + e_v + v3_extra], abs=1e-9)
    assert se.subeye_min_v == pytest.approx(h[smallest], abs=1e-12)
    assert int(np.argmin(h)) == smallest


@pytest.mark.parametrize("lane, worst", [((0.080, 0.100, 0.100), 25.0),    # first sub-eye off most
                                         ((0.100, 0.100, 0.125), 20.0)])   # last sub-eye off most
def test_error_pct_takes_the_worst_sub_eye(lane, worst):
    m = model.SubEyes(subeye0_v=0.100, subeye1_v=0.100, subeye2_v=0.100, latency_ui=3, phase=8,
                      symbol_errors=0)
    assert model.error_pct(m, lane) == pytest.approx(worst)


def test_mux_delay_of_one_slot_moves_only_its_edges():
    """Slot 1's transitions 20 ps late (P = 16 a UI: 3.3 samples): the waveform differs from the
    undelayed one only in the first 20 ps of slot-1 UIs, and the sub-eyes keep A/2."""
    d0 = params({3: A}, {3: A / 2})
    d1 = params({3: A}, {3: A / 2}, main_delay_ps=[[0, 0], [20, 20], [0, 0], [0, 0]])
    v0 = model.waveform(model.params_from_dict(d0), SYMBOLS)
    v1 = model.waveform(model.params_from_dict(d1), SYMBOLS)
    i = np.nonzero(np.abs(v1 - v0) > 1e-12)[0]
    assert i.size > 0
    ui = i // P - 3                                 # the symbol's UI (latency 3)
    assert np.all(ui % 4 == 1)
    assert np.all(i % P <= math.ceil(20e-12 / UI_S * P))
    se = model.subeyes_from_params(model.params_from_dict(d1), SYMBOLS, SKIP, COUNT)
    assert se.subeye_min_v == pytest.approx(A / 2, abs=1e-9)


# ---------------------------------------------------------------- garbled or missing files

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "absent.json")


def test_not_json_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text("{ui_s: 1")
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("pulse_v"),
    lambda d: d["pulse_v"].pop("tl"),
    lambda d: d["pulse_v"].update(m=d["pulse_v"]["m"][:-3]),
    lambda d: d.update(static_far_v=[0.0, 0.1, 0.2]),
    lambda d: d.update(noise_v_rms=float("nan")),
    lambda d: d.update(noise_v_rms="small"),
    lambda d: d.update(mux_main_delay_ps=[[0, 0]] * 3),
    lambda d: d.update(points_per_ui=2.5),
])
def test_garbled_params_fail(tmp_path, change):
    d = params({3: A}, {3: A / 2})
    change(d)
    with pytest.raises(model.ModelError):
        model.load_params(write(tmp_path, d))


def test_held_mean_starts_a_constant_sequence_settled():
    """held_mean: what was sent before UI 0 is the record's own mean. A record of one level
    sent throughout (level 3 here, and level 1) then has no edge at all: v(t) is that level's
    static far-end value V_L from the first sample, where the default (level 0 held before)
    rises to it over the pulse window. A two-UI tail past the window (pulse cursors that do not
    sum to V_L - V_0) is held too."""
    d = params({3: A, 4: 0.1 * A}, {3: A / 2}, v3_extra=0.004)
    d["static_far_v"][2] += 0.01          # a tail past the window on the MSB: V_2 - V_0 > S_m
    d["static_far_v"][3] += 0.01
    mp = model.params_from_dict(d)
    for level in (3, 1):
        v = model.waveform(mp, np.full(64, level), held_mean=True)
        np.testing.assert_allclose(v, mp.static_far_v[level], rtol=0, atol=1e-12)
        v0 = model.waveform(mp, np.full(64, level))
        assert v0[0] == pytest.approx(mp.static_far_v[0], abs=1e-12)
        assert v0[-1] == pytest.approx(mp.static_far_v[level], abs=1e-12)


def test_held_mean_is_the_default_plus_the_held_step():
    """By superposition: held_mean's waveform less the default's is the response to each
    path's bit held at its mean q before UI 0 and released there, q (s(end) - s(t)) for a path
    without tap or tail; on a pulse {3: A} (MSB), {3: A/2} (LSB) that is q_m A + q_l A/2 until
    the cursor at UI 3 and 0 after it."""
    mp = model.params_from_dict(params({3: A}, {3: A / 2}))
    levels = SYMBOLS[:200]
    q_m, q_l = np.mean(levels >> 1), np.mean(levels & 1)
    diff = model.waveform(mp, levels, held_mean=True) - model.waveform(mp, levels)
    k = np.arange(diff.size) // P              # the UI of each sample after symbol 0's edge
    np.testing.assert_allclose(diff[k < 3], q_m * A + q_l * A / 2, rtol=0, atol=1e-12)
    np.testing.assert_allclose(diff[k >= 3], 0.0, rtol=0, atol=1e-12)
    assert q_m != q_l                           # unequal means: a swapped plane is caught
