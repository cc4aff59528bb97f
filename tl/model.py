"""The link model: the far-end PAM4 eye from the characterised blocks at one corner.

The output stage sums currents, so the far-end voltage is the superposition of the four
paths' responses (MSB, LSB, and the two tap pairs), each path switching when its own mux
output does, with the static levels' nonlinearity put back in the levels. Every parameter
comes from benches/characterise.py at the same corner (the model parameter file).

| quantity                                         | symbol        | name in code          | unit |
|--------------------------------------------------|---------------|-----------------------|------|
| unit interval                                    | T             | ``ui_s``              | s    |
| grid samples a UI                                | P             | ``points_per_ui``     | -    |
| path (m, l, tm, tl)                              | X             | ``path``              | -    |
| far-end pulse response of path X (one UI, 0 -> 1) | p_X(t)       | ``pulse_v[X]``        | V    |
| far-end step response of path X                  | s_X(t) = sum_{j>=0} p_X(t - jT) | ``step[X]`` | V |
| bit of path X in UI n                            | b_X[n]        | m: msb[n], l: lsb[n], tm: msb[n-1], tl: lsb[n-1] | - |
| transition delay of path X in UI n               | d_X[n]        | ``delay_s``           | s    |
| far-end level of a long run of level L           | V_L           | ``static_far_v[L]``   | V    |
| level 0 baseline                                 | v_0           | ``pulse_baseline_v``  | V    |
| level nonlinearity of level L                    | n_L = V_L - (V_0 + msb(L) (V_2 - V_0) + lsb(L) (V_1 - V_0)) | ``level_nonlinearity`` | V |
| step of path X at the window's end               | S_X = s_X(T_w), T_w = the pulse window's length | ``step[X][-1]`` | V |
| tail past the window, MSB and LSB bits           | r_msb = V_2 - V_0 - S_m - S_tm, r_lsb = V_1 - V_0 - S_l - S_tl | ``tail_beyond_window`` | V |
| far-end voltage                                  | v(t) = v_0 + sum_X sum_n (b_X[n] - b_X[n-1]) s_X(t - nT - d_X[n]) + sum_n (n_{L[n]} - n_{L[n-1]}) s_m(t - nT) / S_m + sum_n [(msb[n] - msb[n-1]) r_msb + (lsb[n] - lsb[n-1]) r_lsb] u_w(t - nT) | ``waveform`` | V |
| shape of the tail past the window                | u_w(t) = 0 for t < T_w, (t - T_w) / T_w up to 2 T_w, then 1 | ``tail_step`` | - |
| contribution of a symbol of level L, k UI before the sample | f_k(L) = msb(L) (p_m(kT+phi) + p_tm((k-1)T+phi)) + lsb(L) (p_l(kT+phi) + p_tl((k-1)T+phi)) | ``contributions`` | V |
| peak-distortion sub-eye i                        | h_i^PD = f_c(i+1) + n_{i+1} - f_c(i) - n_i - sum_{k != c} (max_L f_k - min_L f_k); the tail past the window as T_w / T rows of (msb(L) r_msb + lsb(L) r_lsb) T / T_w each | ``peak_distortion`` | V |
| random noise at the far end                      | sigma_n       | ``noise_v_rms``       | V rms |
| random jitter (assumed)                          | sigma_j       | ``rj_s_rms``          | s rms |
| rms slope of v(t) at the sampling instants        | slope_rms     | ``slope_rms``         | V/s  |
| total random spread at a sample                  | sigma = sqrt(sigma_n^2 + (slope_rms sigma_j)^2) | ``sigma_v`` | V rms |
| sub-eye i at a symbol error rate                 | h_i(SER) = q^-_{i+1}(SER) - q^+_i(SER): the quantiles of levels i+1 (low tail) and i (high tail) | ``statistical_margin`` | V |
| vertical margin at SER 1e-6                      | min_i h_i(1e-6), at the worst transition delay | ``vmargin_v`` | V |
| symbols of one PRBS13 period                     | N = 8191      | ``prbs.PERIOD``       | symbols |
| lead-in before the period (steady state)         | U = 2 T_w / T + pre + 4 | ``steady_lead_ui`` | UI |
| smallest sub-eye of the window from period symbol j | e_j        | ``tl.eye.window_subeye_minima`` | V |

The static levels V_L come from operating points (the true DC); the pulse window (tens of UI)
misses the slowest part of the channel's skin-effect tail, which the model puts back spread
evenly over as long again as the window (u_w), so that a long run of level L reaches V_L.
The delay d_X[n] is the mux's measured delay of slot (n mod 4) for that transition's
direction (the tap's table for tm, tl, whose UI n carries symbol n - 1), taken relative to
the main mux's mean. The sub-eyes on a symbol sequence use the bench receiver of tl.eye on
v(t), so model and transistor lane are measured alike. The peak-distortion and statistical
figures are taken at that sampling phase, each at the worst of the mux's transition delays
(a phase offset), with every other symbol's level independent and equally likely.

**One whole period.** The sub-eyes over one PRBS13 period (``period_subeyes``) are those of
the steady state: the waveform of the period's N symbols (tl.prbs.period_symbols, from the
reset state) after a lead-in of its own last U symbols. Every response of v(t) reaches its
final value 2 T_w after its edge (u_w), plus the pre-cursor window and the mux delays, so
after U UI the waveform is that of the sequence repeated for ever. The receiver of tl.eye on
that record, with its latency, phase and slicers over the N symbols, gives the period's
sub-eyes. The mux delay d_X[n] depends on the slot n mod 4, and N = 8191 is not a multiple
of 4, so the period is sent in four slot alignments r (period symbol j in slot j - r mod 4)
over four periods: each gets its own record, and the period's sub-eyes are those of the
alignment of least smallest sub-eye. Over the same steady state, every window of W symbols
(the lane's compared symbols) from each period symbol j, wrapping round the period's end, in
the record that puts j in slot 0 (the lane's first compared symbol, symbol SLICE_SKIP_SYMBOLS
= 112 of its run, benches/lib.py, a multiple of 4, is in slot 0), has its smallest sub-eye e_j at
its own sampling phase
(tl.eye.window_subeye_minima); the worst window is the j of least e_j. The records hold
MAX_LATENCY_UI + pre + 4 symbols past the last window (the receiver's latency, and the
pre-cursors of the symbols after it). The worst window's sub-eyes are measured again by
tl.eye.measure_eye on a record of its own (a lead-in of U, a multiple of 4, the W symbols and
that tail), which must give e_j (a check of the two computations).

Left out: the timing of tx_sel8 and tx_c2c (the mux deck's streams come from bench sources at
the contract's 2.5 UI), device noise in the time domain (ngspice's transient is silent: the
noise is the .noise figure, the random jitter an assumption), and any code other than the
one set the pulse responses were measured at.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.fft import next_fast_len

from tl import eye, prbs
from tl.link import MAX_LATENCY_UI       # latency searched by the receiver (as the lane)

PATHS = ("m", "l", "tm", "tl")
RJ_S_RMS = 0.5e-12        # assumed random jitter of the quarter-rate clock source (s rms): not simulated
TARGET_SER = 1e-6         # symbol error rate of the statistical margin
BIN_V = 5e-5              # voltage grid of the ISI distributions (V)


class ModelError(ValueError):
    """The model parameter file is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class ModelParams:
    ui_s: float
    points_per_ui: int
    pulse_pre_ui: int
    pulse_v: dict                 # path -> np.ndarray, from pulse_pre_ui before the edge (V)
    baseline_v: float
    static_far_v: np.ndarray      # V_0 .. V_3 (V)
    main_delay_s: np.ndarray      # [slot][0 rise, 1 fall] (s)
    tap_delay_s: np.ndarray       # [slot][0 rise, 1 fall] (s)
    dj_pp_s: float
    noise_v_rms: float
    near_pulse_v: dict | None = None   # path -> near-end (pad) pulse on the same grid (V), if characterised


def _num(d, key, lo=-math.inf, hi=math.inf):
    v = d.get(key)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or not (lo <= v <= hi):
        raise ModelError(f"{key}: not a number in [{lo}, {hi}]: {v!r}")
    return float(v)


def _array(v, shape, key):
    try:
        a = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{key}: not an array of numbers")
    if a.shape != shape or not np.all(np.isfinite(a)):
        raise ModelError(f"{key}: shape {a.shape}, {shape} needed, or a value not finite")
    return a


def params_from_dict(d: dict) -> ModelParams:
    if not isinstance(d, dict):
        raise ModelError("the parameter file is not a JSON object")
    ui = _num(d, "ui_s", 1e-12, 1e-9)
    P = d.get("points_per_ui")
    if not isinstance(P, int) or P < 4:
        raise ModelError(f"points_per_ui: {P!r}")
    pre = d.get("pulse_pre_ui")
    if not isinstance(pre, int) or pre < 0:
        raise ModelError(f"pulse_pre_ui: {pre!r}")
    pv = d.get("pulse_v")
    if not isinstance(pv, dict) or sorted(pv) != sorted(PATHS):
        raise ModelError("pulse_v: needs exactly the paths " + ", ".join(PATHS))
    n = len(pv["m"]) if isinstance(pv["m"], list) else -1
    if n < (pre + 4) * P or n % P:
        raise ModelError(f"pulse_v: {n} samples is not a whole number of UI past the pre-cursors")
    pulses = {p: _array(pv[p], (n,), f"pulse_v.{p}") for p in PATHS}
    near = d.get("pulse_near_v")                  # optional: files made before the crosstalk term
    if near is not None:
        if not isinstance(near, dict) or sorted(near) != sorted(PATHS):
            raise ModelError("pulse_near_v: needs exactly the paths " + ", ".join(PATHS))
        near = {p: _array(near[p], (n,), f"pulse_near_v.{p}") for p in PATHS}
    return ModelParams(ui_s=ui, points_per_ui=P, pulse_pre_ui=pre, pulse_v=pulses,
                       baseline_v=_num(d, "pulse_baseline_v", -2, 2),
                       static_far_v=_array(d.get("static_far_v"), (4,), "static_far_v"),
                       main_delay_s=_array(d.get("mux_main_delay_ps"), (4, 2), "mux_main_delay_ps") * 1e-12,
                       tap_delay_s=_array(d.get("mux_tap_delay_ps"), (4, 2), "mux_tap_delay_ps") * 1e-12,
                       dj_pp_s=_num(d, "mux_dj_pp_ps", 0, 100) * 1e-12,
                       noise_v_rms=_num(d, "noise_v_rms", 0, 1), near_pulse_v=near)


def load_params(path) -> ModelParams:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model parameter file")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ModelError(f"{path}: not JSON ({err})")
    return params_from_dict(d)


# ---------------------------------------------------------------- responses

def step_response(pulse: np.ndarray, points_per_ui: int) -> np.ndarray:
    """s(t) = sum_{j>=0} p(t - jT) on the pulse's grid."""
    s = np.array(pulse, dtype=float)
    for j in range(1, pulse.size // points_per_ui + 1):
        s[j * points_per_ui:] += pulse[:pulse.size - j * points_per_ui]
    return s


def level_bits(levels: np.ndarray):
    levels = np.asarray(levels)
    return levels >> 1, levels & 1


def path_bits(levels: np.ndarray) -> dict:
    """b_X[n]: the main paths carry symbol n, the taps symbol n - 1 (level 0 before symbol 0)."""
    msb, lsb = level_bits(levels)
    prev = lambda b: np.concatenate([[0], b[:-1]])
    return {"m": msb, "l": lsb, "tm": prev(msb), "tl": prev(lsb)}


def level_nonlinearity(mp: ModelParams) -> np.ndarray:
    """n_L = V_L - (V_0 + msb(L) (V_2 - V_0) + lsb(L) (V_1 - V_0)): zero but for L = 3."""
    V = mp.static_far_v
    return np.array([V[L] - (V[0] + (L >> 1) * (V[2] - V[0]) + (L & 1) * (V[1] - V[0])) for L in range(4)])


def tail_step(mp: ModelParams) -> np.ndarray:
    """u_w(t): 0 over the pulse window, then rising evenly to 1 over as long again (the
    shape given to the tail past the window; the skin-effect tail is slower still)."""
    n = mp.pulse_v["m"].size
    return np.concatenate([np.zeros(n), np.arange(1, n + 1) / n])


def tail_beyond_window(mp: ModelParams) -> tuple[float, float]:
    """(r_msb, r_lsb): the part of each bit's far-end DC step that the pulse window misses,
    r_msb = (V_2 - V_0) - (S_m + S_tm), r_lsb = (V_1 - V_0) - (S_l + S_tl), S_X = s_X(window end)."""
    S = {p: step_response(mp.pulse_v[p], mp.points_per_ui)[-1] for p in PATHS}
    V = mp.static_far_v
    return float((V[2] - V[0]) - (S["m"] + S["tm"])), float((V[1] - V[0]) - (S["l"] + S["tl"]))


def transition_delays(mp: ModelParams, bits: np.ndarray, tap: bool) -> np.ndarray:
    """d_X[n] for every UI n (s): slot n mod 4 (the tap's UI n carries symbol n - 1), rise or fall."""
    n = np.arange(bits.size)
    prev = np.concatenate([[0], bits[:-1]])
    direction = np.where(bits > prev, 0, 1)
    if tap:
        return mp.tap_delay_s[(n - 1) % 4, direction]
    return mp.main_delay_s[n % 4, direction]


def _add_edges(v: np.ndarray, step: np.ndarray, edges: np.ndarray, shifts: np.ndarray,
               scales: np.ndarray, mp: ModelParams) -> None:
    """v[i] += sum_k scales[k] s(i - start_k), start_k = (edges[k] - pre) P + shifts[k]: the
    step s sampled at integers, linearly interpolated, 0 before its start and its final value
    past its end (shifts in grid samples).

    Linear interpolation at x = j - f (f the fraction of start_k) is (1 - f) s[j] + f s[j-1],
    so each edge is two impulses at the floor of start_k and the sample after it, and the sum
    of every edge is one convolution with s (by FFT), plus the final value held from each
    edge's end (a running sum). An edge whose start is not on a sample is 0, not (1 - f) s[0],
    at the sample just before its start: that term is taken off again."""
    P, pre = mp.points_per_ui, mp.pulse_pre_ui
    n = step.size
    start = (edges - pre) * P + shifts
    base = np.floor(start).astype(np.int64)
    frac = start - base
    lo = min(int(base.min()), 0)                    # grid index of the train's first sample
    size = v.size - lo
    train = np.zeros(size + 2)
    np.add.at(train, base - lo, scales * (1.0 - frac))
    np.add.at(train, base - lo + 1, scales * frac)
    train = train[:size]                            # impulses past the record add nothing
    nfft = next_fast_len(size + n - 1, real=True)    # no wrap onto the record; 5-smooth, not 2^k:
    # a record of one period (about 540 000 samples) would otherwise take 2^20, 4 times the time
    body = np.fft.irfft(np.fft.rfft(train, nfft) * np.fft.rfft(step, nfft), nfft)[:size]
    held = np.concatenate([np.zeros(n), np.cumsum(train)[:size - n]]) if size > n else np.zeros(size)
    total = body + step[-1] * held
    cut = (frac > 0) & (base - lo < size)
    np.add.at(total, base[cut] - lo, -scales[cut] * (1.0 - frac[cut]) * step[0])
    v += total[-lo:]


def waveform(mp: ModelParams, levels, with_timing: bool = True, with_levels: bool = True,
             held_mean: bool = False) -> np.ndarray:
    """v(t) on the grid t = i T / P, i = 0 .. (N + tail) P - 1, with symbol n's edge at n T.

    levels       level index sent in UI n (0..3)
    with_timing  apply the mux's measured transition delays d_X[n]
    with_levels  apply the static levels' correction c_L
    held_mean    what was sent before UI 0: False, level 0 held since long before (each path's
                 bit q_X = 0); True, the record's mean held since long before (q_X the mean of
                 the path's bits over the record, and the level nonlinearity at its mean), as
                 the lane bench takes its transistor far end (benches/lib.py, held value)

    Each path X adds sum_n (b_X[n] - b_X[n-1]) s_X(t - nT - d_X[n]) with b_X[-1] = q_X, and the
    held q_X adds q_X s_X(end) (and its share of the tail past the window) at every t.
    """
    return _superpose(mp, levels, level_nonlinearity(mp), None, with_timing, with_levels, held_mean)


def _superpose(mp: ModelParams, levels, nl: np.ndarray, nl_step_v: float | None, with_timing: bool,
               with_levels: bool, held_mean: bool) -> np.ndarray:
    """v(t) of waveform(): the paths of mp, the level nonlinearity nl (n_L, V) shaped by the MSB
    path's step over nl_step_v (None: that step's own end S_m, so that it ends at n_L), and the
    tail past the window. The crosstalk term (coupled_waveform) passes the aggressor's paths at
    the victim's far end and the victim's own n_L and S_m."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size < 16 or not np.all(np.isin(levels, (0, 1, 2, 3))):
        raise ModelError("levels must be at least 16 level indices 0..3")
    P = mp.points_per_ui
    tail_ui = mp.pulse_v["m"].size // P
    v = np.full((levels.size + tail_ui) * P, mp.baseline_v)
    bits = path_bits(levels)
    msb, lsb = level_bits(levels)
    q_main = {"m": float(np.mean(msb)), "l": float(np.mean(lsb))} if held_mean else {"m": 0.0, "l": 0.0}
    q = {"m": q_main["m"], "l": q_main["l"], "tm": q_main["m"], "tl": q_main["l"]}
    steps = {p: step_response(mp.pulse_v[p], P) for p in PATHS}
    for p in PATHS:
        b = bits[p].astype(float)
        if p in ("tm", "tl"):
            b[0] = q[p]                      # the tap's UI 0 carries symbol -1: the held value
        change = np.diff(np.concatenate([[q[p]], b]))
        d = transition_delays(mp, bits[p], tap=p in ("tm", "tl")) if with_timing else np.zeros(b.size)
        edges = np.nonzero(change)[0]
        v += q[p] * steps[p][-1]
        if edges.size:
            _add_edges(v, steps[p], edges, d[edges] / mp.ui_s * P, change[edges], mp)
    if with_levels:
        # the level nonlinearity at the cursor, shaped by the MSB path's step
        unit = steps["m"] / (steps["m"][-1] if nl_step_v is None else nl_step_v)
        nl_held = float(np.mean(nl[levels])) if held_mean else 0.0
        dn = np.diff(np.concatenate([[nl_held], nl[levels]]))
        edges = np.nonzero(np.abs(dn) > 0)[0]
        v += nl_held * unit[-1]
        if edges.size:
            _add_edges(v, unit, edges, np.zeros(edges.size), dn[edges], mp)
        # the tail past the pulse window, spread evenly over as long again
        r_msb, r_lsb = tail_beyond_window(mp)
        late = tail_step(mp)
        for b, r, qb in ((msb, r_msb, q["m"]), (lsb, r_lsb, q["l"])):
            change = np.diff(np.concatenate([[qb], b.astype(float)]))
            edges = np.nonzero(change)[0]
            v += qb * r
            if edges.size:
                _add_edges(v, late, edges, np.zeros(edges.size), change[edges] * r, mp)
    return v


# ---------------------------------------------------------------- the eye on a symbol sequence

@dataclass(frozen=True)
class SubEyes:
    """Predicted far-end sub-eye heights (V), lowest first, and the receiver's placement."""
    subeye0_v: float
    subeye1_v: float
    subeye2_v: float
    latency_ui: int
    phase: int                 # sampling phase (grid samples from the UI's start)
    symbol_errors: int

    @property
    def subeye_min_v(self) -> float:
        return min(self.subeye0_v, self.subeye1_v, self.subeye2_v)


def subeyes_from_params(mp: ModelParams, levels, skip_symbols: int, symbols: int,
                        held_mean: bool = False) -> SubEyes:
    v = waveform(mp, levels, held_mean=held_mean)
    res = eye.measure_eye(v, np.asarray(levels), mp.points_per_ui, MAX_LATENCY_UI, skip_symbols, symbols)
    h = res.subeye_heights_v
    return SubEyes(subeye0_v=h[0], subeye1_v=h[1], subeye2_v=h[2], latency_ui=res.latency_ui,
                   phase=res.phase, symbol_errors=res.symbol_errors)


def predict_subeyes(params_path, levels, skip_symbols: int, symbols: int,
                    held_mean: bool = False) -> SubEyes:
    """The lane bench's entry: the model parameter file (made at the lane's corner) and the
    level indices that the transistor lane sends; the same receiver, skip and count, and the
    same value held before the record (held_mean: the record's mean, as the lane's far end)."""
    return subeyes_from_params(load_params(params_path), levels, skip_symbols, symbols, held_mean)


@dataclass(frozen=True)
class PeriodEyes:
    """Sub-eyes over one whole PRBS13 period of the Gray-mapped symbols, and its worst window.

    The mux's slot of a symbol is its UI mod 4, and the period (8191 symbols) is not a
    multiple of 4, so a period can be sent in four slot alignments; the lane's window always
    starts in slot 0 (its first SLICE_SKIP_SYMBOLS, a multiple of 4, after the seed's first symbol).
    """
    period: SubEyes               # over the N symbols, the alignment of least smallest sub-eye
    period_alignment: int         # r: that alignment (period symbol j in slot (j - r) mod 4)
    period_min_by_alignment_v: tuple   # the period's smallest sub-eye in each alignment r (V)
    window_start: int             # j: period symbol at which the worst window starts (slot 0)
    window_symbols: int           # W
    window: SubEyes               # the worst window, measured on its own record
    best_window_start: int        # the window of largest smallest sub-eye, for the record
    best_window_min_v: float      # its smallest sub-eye (V)
    lead_ui: int                  # U


def steady_lead_ui(mp: ModelParams) -> int:
    """U: UI after which every response of v(t) holds its final value (2 T_w of the pulse
    window and the tail past it, the pre-cursors, and 4 UI for the mux delays)."""
    return 2 * (mp.pulse_v["m"].size // mp.points_per_ui) + mp.pulse_pre_ui + 4


def steady_trail_ui(mp: ModelParams) -> int:
    """UI of symbols kept after the last one measured: the receiver samples it up to
    MAX_LATENCY_UI later, and the pre-cursors and mux delays of the symbols after it reach
    back into that sample."""
    return MAX_LATENCY_UI + mp.pulse_pre_ui + 4


def _cyclic(symbols: np.ndarray, first: int, count: int) -> np.ndarray:
    """symbols[first .. first + count - 1], indices mod the period."""
    return symbols[(first + np.arange(count)) % symbols.size]


def _subeyes(res: eye.EyeResult) -> SubEyes:
    h = res.subeye_heights_v
    return SubEyes(subeye0_v=h[0], subeye1_v=h[1], subeye2_v=h[2], latency_ui=res.latency_ui,
                   phase=res.phase, symbol_errors=res.symbol_errors)


def period_subeyes(mp: ModelParams, window_symbols: int, symbols=None) -> PeriodEyes:
    """The sub-eyes over one whole period and the window of window_symbols symbols, starting
    in slot 0 as the lane's does, whose smallest sub-eye is least.

    mp              model parameters (one corner, one set of codes)
    window_symbols  W, symbols a window (the lane's compared symbols)
    symbols         level indices of one period (default tl.prbs.period_symbols(): PRBS13
                    from the reset state); a test passes a made-up period

    For each alignment r = 0..3 one record: a lead-in of U_r >= U symbols (U_r = -r mod 4, so
    that period symbols j = r mod 4 fall in slot 0), the period, W - 1 symbols more, so that
    every window from a period symbol j = r mod 4 lies in it whole, and steady_trail_ui
    symbols after the last window (their pre-cursors reach back into it).
    """
    per = np.asarray(prbs.period_symbols() if symbols is None else symbols)
    n = per.size
    if per.ndim != 1 or not 16 <= window_symbols <= n:
        raise ModelError(f"a window of {window_symbols} symbols on a period of {per.size}")
    lead = steady_lead_ui(mp)
    trail = steady_trail_ui(mp)
    P = mp.points_per_ui
    e = np.full(n, np.nan)
    by_alignment = []
    latencies = set()
    for r in range(4):
        lead_r = lead + (-r - lead) % 4
        count = n + window_symbols - 1
        levels = _cyclic(per, -lead_r, lead_r + count + trail)
        v = waveform(mp, levels)
        whole = eye.measure_eye(v, levels, P, MAX_LATENCY_UI, lead_r, n)
        by_alignment.append(_subeyes(whole))
        latencies.add(whole.latency_ui)
        first = (whole.latency_ui + lead_r) * P
        if v.size < first + count * P:
            raise ModelError("the record is too short for its windows")
        frames = v[first:first + count * P].reshape(count, P)
        e_r = eye.window_subeye_minima(frames, levels[lead_r:lead_r + count], window_symbols)
        e[r::4] = e_r[r::4]
    if len(latencies) != 1:
        raise ModelError(f"the four alignments found latencies {sorted(latencies)} UI")
    mins = [se.subeye_min_v for se in by_alignment]
    r_worst = int(np.argmin(mins))
    worst = eye.window_of_minima(e, window_symbols)
    # the worst window on its own record, by the receiver itself: its first symbol in slot 0
    lead_0 = lead + (-lead) % 4
    own = _cyclic(per, worst.start - lead_0, lead_0 + window_symbols + trail)
    window = subeyes_from_params(mp, own, lead_0, window_symbols)
    if window.latency_ui not in latencies or not math.isclose(
            window.subeye_min_v, worst.subeye_min_v, rel_tol=0, abs_tol=1e-9):
        raise ModelError(f"the worst window measured alone (latency {window.latency_ui} UI, "
                         f"{window.subeye_min_v * 1e3:.4f} mV) differs from the period's "
                         f"(latency {min(latencies)} UI, {worst.subeye_min_v * 1e3:.4f} mV)")
    return PeriodEyes(period=by_alignment[r_worst], period_alignment=r_worst,
                      period_min_by_alignment_v=tuple(float(m) for m in mins),
                      window_start=worst.start, window_symbols=int(window_symbols),
                      window=window, best_window_start=worst.best_start,
                      best_window_min_v=worst.best_subeye_min_v, lead_ui=lead)


def predict_period_subeyes(params_path, window_symbols: int) -> PeriodEyes:
    """The lane bench's entry: period_subeyes on the model parameter file of the lane's
    corner and codes."""
    return period_subeyes(load_params(params_path), window_symbols)


def error_pct(model: SubEyes, lane_heights_v) -> float:
    """Worst of the three sub-eyes' |model - lane| / lane (%)."""
    lane = np.asarray(lane_heights_v, dtype=float)
    if lane.shape != (3,) or np.any(lane <= 0):
        raise ModelError("lane sub-eyes must be three open heights")
    m = np.array([model.subeye0_v, model.subeye1_v, model.subeye2_v])
    return float(np.max(np.abs(m - lane) / lane) * 100)


# ---------------------------------------------------------------- peak distortion and statistics

def sample_pulses(mp: ModelParams, phase_s: float) -> dict:
    """p_X(kT + phi) for k = -pre .. end, as arrays indexed k + pre; phase_s = phi in s."""
    P, pre = mp.points_per_ui, mp.pulse_pre_ui
    out = {}
    for p in PATHS:
        pulse = mp.pulse_v[p]
        n_ui = pulse.size // P
        t = np.arange(n_ui) * P + phase_s / mp.ui_s * P
        out[p] = np.interp(t, np.arange(pulse.size), pulse, left=0.0, right=0.0)
    return out


def contributions(mp: ModelParams, phase_s: float) -> np.ndarray:
    """f_k(L) for every k of the pulse window (rows, k = -pre ..) and L = 0..3 (columns), then
    the tail past the window: as many rows again, each (msb(L) r_msb + lsb(L) r_lsb) / rows."""
    sp = sample_pulses(mp, phase_s)
    n = sp["m"].size
    shift = lambda a: np.concatenate([[0.0], a[:-1]])   # p_tap((k-1)T + phi)
    r_msb, r_lsb = tail_beyond_window(mp)
    k_tail = n                                      # as many UI as the window
    f = np.zeros((n + k_tail, 4))
    for L in range(4):
        msb, lsb = L >> 1, L & 1
        f[:n, L] = msb * (sp["m"] + shift(sp["tm"])) + lsb * (sp["l"] + shift(sp["tl"]))
        f[n:, L] = (msb * r_msb + lsb * r_lsb) / k_tail
    return f


def peak_distortion(mp: ModelParams, phase_s: float, cursor: int,
                    coupling: "Coupling | None" = None) -> np.ndarray:
    """h_i^PD for i = 0, 1, 2 at sampling phase phase_s (s from the edge of the cursor's UI),
    with row ``cursor`` of contributions() the cursor; with ``coupling``, every row of the
    aggressor's xtalk_contributions is ISI too (its symbols independent of the victim's)."""
    main, isi = _isi_rows(mp, phase_s, cursor, coupling)
    spread = float(np.sum(isi.max(axis=1) - isi.min(axis=1)))
    return np.array([main[i + 1] - main[i] - spread for i in range(3)])


def _isi_pmf(isi: np.ndarray):
    """Distribution of sum_k f_k(L_k), each L_k uniform in 0..3, on a grid of BIN_V: (v0, pmf)."""
    lo = float(np.sum(isi.min(axis=1)))
    hi = float(np.sum(isi.max(axis=1)))
    nb = int(math.ceil((hi - lo) / BIN_V)) + isi.shape[0] + 2   # each row rounds by half a bin at most
    pmf = np.zeros(nb)
    pmf[0] = 1.0
    offset = 0.0
    for row in isi:
        base = row.min()
        offset += base
        new = np.zeros(nb)
        for val in row:
            j = int(round((val - base) / BIN_V))
            new[j:] += 0.25 * pmf[:nb - j]
        pmf = new
    return offset, pmf


def _tail_quantiles(offset: float, pmf: np.ndarray, sigma: float, p_target: float) -> tuple[float, float]:
    """(x_lo, x_hi) with P(X < x_lo) = P(X > x_hi) = p_target, X = ISI + N(0, sigma^2)."""
    half = int(math.ceil(8 * sigma / BIN_V))
    if half > 0:
        xk = np.arange(-half, half + 1) * BIN_V
        kern = np.exp(-0.5 * (xk / sigma) ** 2)
        dens = np.convolve(pmf, kern / kern.sum())
    else:
        dens = pmf.copy()
    x = offset + (np.arange(dens.size) - half) * BIN_V
    cdf = np.cumsum(dens)
    upper = cdf[-1] - cdf                     # P(X > x_j)
    lower = np.concatenate([[0.0], cdf[:-1]])  # P(X < x_j)
    j_hi = np.nonzero(upper <= p_target)[0]
    j_lo = np.nonzero(lower <= p_target)[0]
    return float(x[j_lo[-1]]), float(x[j_hi[0]])


def statistical_margin(mp: ModelParams, phase_s: float, cursor: int, sigma_v: float,
                       ser: float = TARGET_SER, coupling: "Coupling | None" = None) -> np.ndarray:
    """h_i(SER) for i = 0, 1, 2: the opening between the quantiles of the two levels' tails
    (with ``coupling``, the aggressor's rows in the ISI distribution, as peak_distortion)."""
    main, isi = _isi_rows(mp, phase_s, cursor, coupling)
    offset, pmf = _isi_pmf(isi)
    out = []
    x_lo, x_hi = _tail_quantiles(offset, pmf, sigma_v, ser)
    for i in range(3):
        out.append((main[i + 1] + x_lo) - (main[i] + x_hi))
    return np.array(out)


def timing_offsets_s(mp: ModelParams) -> np.ndarray:
    """Every measured transition delay (main and tap tables), as phase offsets (s)."""
    return np.concatenate([mp.main_delay_s.ravel(), mp.tap_delay_s.ravel()])


def slope_rms(mp: ModelParams, levels, latency_ui: int, phase: int, coupling: "Coupling | None" = None,
              aggressor_levels=None) -> float:
    """rms of dv/dt at the sampling instants of the model waveform (V/s), with the aggressor's
    x(t) if ``coupling`` is given."""
    v = waveform(mp, levels) if coupling is None else xtalk_waveform(mp, coupling, levels, aggressor_levels)
    P = mp.points_per_ui
    dv = np.gradient(v) * P / mp.ui_s
    idx = (np.arange(len(levels)) + latency_ui) * P + phase
    idx = idx[idx < v.size]
    return float(np.sqrt(np.mean(dv[idx] ** 2)))


@dataclass(frozen=True)
class Margins:
    subeyes: SubEyes
    pd_subeyes_v: tuple           # peak-distortion worst case, worst transition delay (V)
    stat_subeyes_v: tuple         # at TARGET_SER with noise and random jitter (V)
    vmargin_v: float              # smallest of stat_subeyes_v
    sigma_v: float                # total random spread assumed (V rms)
    noise_v_rms: float
    rj_s_rms: float
    dj_pp_s: float
    bathtub_phase_ui: tuple       # sampling phase, UI from the receiver's
    bathtub_margin_v: tuple       # vmargin at each phase


def margins(mp: ModelParams, levels, skip_symbols: int, symbols: int, rj_s_rms: float = RJ_S_RMS,
            bathtub_points: int = 32, coupling: "Coupling | None" = None, aggressor_levels=None) -> Margins:
    """Sub-eyes on the symbols, peak distortion, the margin at TARGET_SER and its bathtub; with
    ``coupling`` and the aggressor's symbols (aligned), all of them with the crosstalk."""
    if coupling is None:
        se = subeyes_from_params(mp, levels, skip_symbols, symbols)
    else:
        se = xtalk_subeyes_from_params(mp, coupling, levels, aggressor_levels, skip_symbols, symbols)
    P = mp.points_per_ui
    cursor = se.latency_ui + mp.pulse_pre_ui
    slope = slope_rms(mp, levels, se.latency_ui, se.phase, coupling, aggressor_levels)
    sigma = math.sqrt(mp.noise_v_rms ** 2 + (slope * rj_s_rms) ** 2)
    offs = timing_offsets_s(mp)

    def worst(fn, phase_s):
        return np.min(np.array([fn(phase_s - d) for d in offs]), axis=0)
    phase_s = se.phase / P * mp.ui_s
    pd = worst(lambda ph: peak_distortion(mp, ph, cursor, coupling), phase_s)
    st = worst(lambda ph: statistical_margin(mp, ph, cursor, sigma, coupling=coupling), phase_s)
    bt_ph, bt_m = [], []
    for k in range(bathtub_points + 1 if bathtub_points > 0 else 0):   # -0.5 .. +0.5 UI about the receiver's phase (none: 0)
        u = k / bathtub_points - 0.5
        bt_ph.append(u)
        bt_m.append(float(np.min(worst(lambda x: statistical_margin(mp, x, cursor, sigma, coupling=coupling),
                                       phase_s + u * mp.ui_s))))
    return Margins(subeyes=se, pd_subeyes_v=tuple(float(x) for x in pd),
                   stat_subeyes_v=tuple(float(x) for x in st), vmargin_v=float(np.min(st)),
                   sigma_v=sigma, noise_v_rms=mp.noise_v_rms, rj_s_rms=rj_s_rms, dj_pp_s=mp.dj_pp_s,
                   bathtub_phase_ui=tuple(bt_ph), bathtub_margin_v=tuple(bt_m))


# ---------------------------------------------------------------- the aggressor lane (crosstalk)
#
# | quantity                                                | symbol        | name in code            | unit |
# |---------------------------------------------------------|---------------|-------------------------|------|
# | near-end (pad) pulse response of path X, one UI 0 -> 1   | q_X(t)        | ``near_pulse_v[X]``     | V    |
# | coupled channel: aggressor pads to victim's far end      | X(f) = V_rx,victim / V_pad,aggressor | ``x_of_f`` | 1 |
# | the victim's through at DC (its own pads to its far end) | T(0)          | -                       | 1    |
# | ratio of the two at DC                                   | k_0 = X(0) / T(0) | ``Coupling.dc_ratio`` | 1    |
# | aggressor's path X at the victim's far end               | c_X(t) = IFFT[FFT[q_X] X](t) | ``Coupling.path.pulse_v[X]`` | V |
# | its far-end levels (for the tail past the window)        | k_0 V_L       | ``Coupling.path.static_far_v`` | V |
# | aggressor's level index in UI n                          | A[n]          | ``aggressor_levels``    | 0..3 |
# | crosstalk at the victim's far end                        | x(t): v(t) of the waveform's equation with p_X -> c_X, V_L -> k_0 V_L, the symbols A[n], and the level nonlinearity n_L shaped by c_m's step over the victim's S_m | ``coupled_waveform`` | V |
# | victim's far end with the aggressor sending              | v(t) + x(t)   | ``xtalk_waveform``      | V    |
# | aggressor's contribution, symbol k UI before the sample  | g_k(L) = f_k(L) of c_X, plus n_L c_m(kT + phi) / S_m | ``xtalk_contributions`` | V |
# | peak distortion with crosstalk                           | h_i^PD - sum_k (max_L g_k - min_L g_k) | ``peak_distortion(..., coupling)`` | V |
# | aggressor's PRBS13, against the victim's                 | A[n] = p[j + K] when the victim sends p[j], K = 4095 | ``AGGRESSOR_OFFSET_SYMBOLS`` | symbols |
# | penalty over one period                                  | min sub-eye alone - min sub-eye with x(t) | ``XtalkPeriod.penalty_v`` | V |
#
# The aggressor is the victim's transmitter at the same corner and codes (a lane of the same
# transmitter, on the same clocks): its near-end pulses are the victim's own q_X, measured at the
# pads with the transmitter's own output impedance into the channel, and its transition delays
# are the victim's tables. Both lanes' symbols are aligned (symbol n of each has its edge at nT),
# the worst case for far-end crosstalk. X(f) is the transfer from the aggressor's pad voltage
# (an ideal source there) to the victim's far-end receiver, with the victim's pads loaded as its
# transmitter loads them (50 ohm a side, 100 ohm differential: the z code trims it there). The
# near-end crosstalk is a wave back to the victim's pads: a matched transmitter absorbs it (it
# is the voltage n_pad there) and sends none of it on to the far end, a mismatched one reflects
# part of it forward. X with the pads loaded holds the FEXT and what the loads make of the NEXT
# wave; with the pads held at 0 by ideal sources (the two-lane bench's transfer column) the NEXT
# wave is reflected whole (-1). The model bench prints both (channel_coupling's "loaded" and
# "held"): the NEXT path's figure. The caller names its X (Coupling.note). The aggressor's pad voltage is taken as on the uncoupled channel (the
# coupling's effect back on the aggressor's own pads is second order). X is evaluated on the
# bins of an FFT of 4 windows or more; at 0 Hz on 1 Hz (a ladder's DC, as tl.ami does).

AGGRESSOR_OFFSET_SYMBOLS = prbs.PERIOD // 2         # K = 4095: half a period of 8191 symbols, as benches/xtalk.py
DC_PROBE_HZ = 1.0                                    # X at "0 Hz" is evaluated at this frequency


@dataclass(frozen=True)
class Coupling:
    """The aggressor lane's paths at the victim's far end (one corner, one set of codes)."""
    path: ModelParams             # c_X, k_0 V_L, the victim's mux tables; no noise
    level_nl_v: np.ndarray        # n_L of the transmitter's levels at the victim's far end (V)
    level_step_v: float           # S_m: the victim's far-end MSB step at the window's end (V)
    dc_ratio: float               # k_0 = X(0) / T(0)
    note: str                     # what X is (channel, terminations)


def coupled_pulses(near: dict, x_of_f, points_per_ui: int, ui_s: float) -> dict:
    """c_X = IFFT[FFT[q_X] X] on the pulse grid, for every path: the FFT over the smallest
    power of two of at least 4 windows (the response past the window is the tail's), kept to
    the window."""
    n = near["m"].size
    nfft = 1 << (4 * n - 1).bit_length()
    f = np.fft.rfftfreq(nfft, ui_s / points_per_ui)
    f[0] = DC_PROBE_HZ
    x = np.asarray(x_of_f(f), dtype=complex)
    if x.shape != f.shape or not np.all(np.isfinite(x)):
        raise ModelError(f"the coupling's transfer gives {x.shape} values (or not finite) for {f.size} bins")
    return {p: np.fft.irfft(np.fft.rfft(near[p], nfft) * x, nfft)[:n] for p in PATHS}


def coupling_from_pulses(mp: ModelParams, pulses: dict, dc_ratio: float, note: str = "") -> Coupling:
    """The coupling of the aggressor's far-end paths c_X (on mp's grid) and k_0."""
    n = mp.pulse_v["m"].size
    if sorted(pulses) != sorted(PATHS):
        raise ModelError("coupling pulses: needs exactly the paths " + ", ".join(PATHS))
    c = {p: _array(pulses[p], (n,), f"coupling pulse {p}") for p in PATHS}
    if not (isinstance(dc_ratio, (int, float)) and math.isfinite(dc_ratio)):
        raise ModelError(f"the coupling's DC ratio is not a number: {dc_ratio!r}")
    path = ModelParams(ui_s=mp.ui_s, points_per_ui=mp.points_per_ui, pulse_pre_ui=mp.pulse_pre_ui,
                       pulse_v=c, baseline_v=dc_ratio * mp.baseline_v,
                       static_far_v=dc_ratio * np.asarray(mp.static_far_v),
                       main_delay_s=mp.main_delay_s, tap_delay_s=mp.tap_delay_s, dj_pp_s=mp.dj_pp_s,
                       noise_v_rms=0.0)
    s_m = float(step_response(mp.pulse_v["m"], mp.points_per_ui)[-1])
    return Coupling(path=path, level_nl_v=level_nonlinearity(mp), level_step_v=s_m,
                    dc_ratio=float(dc_ratio), note=note)


def coupling(mp: ModelParams, x_of_f, t_dc: float, note: str = "") -> Coupling:
    """The coupling from the victim's near-end pulses (mp.near_pulse_v, the characterisation's)
    through X(f) = x_of_f(f_hz), with k_0 = X(0) / t_dc (t_dc = T(0), the victim's through)."""
    if mp.near_pulse_v is None:
        raise ModelError("the model parameter file holds no near-end pulses (pulse_near_v): made "
                         "before the crosstalk term; characterise again")
    if not (isinstance(t_dc, (int, float)) and math.isfinite(t_dc) and t_dc > 0):
        raise ModelError(f"T(0) must be a positive number: {t_dc!r}")
    x0 = complex(np.asarray(x_of_f(np.array([DC_PROBE_HZ])), dtype=complex)[0])
    pulses = coupled_pulses(mp.near_pulse_v, x_of_f, mp.points_per_ui, mp.ui_s)
    return coupling_from_pulses(mp, pulses, x0.real / t_dc, note)


def coupled_waveform(cp: Coupling, aggressor_levels, with_timing: bool = True, with_levels: bool = True,
                     held_mean: bool = False) -> np.ndarray:
    """x(t): the aggressor's symbols at the victim's far end, on the victim's grid and length
    (waveform's arguments, for the aggressor's levels)."""
    return _superpose(cp.path, aggressor_levels, cp.level_nl_v, cp.level_step_v, with_timing,
                      with_levels, held_mean)


def _pair(victim_levels, aggressor_levels):
    v, a = np.asarray(victim_levels), np.asarray(aggressor_levels)
    if v.shape != a.shape:
        raise ModelError(f"victim and aggressor send {v.shape} and {a.shape} symbols: aligned "
                         f"lanes send as many")
    return v, a


def xtalk_waveform(mp: ModelParams, cp: Coupling, victim_levels, aggressor_levels,
                   held_mean: bool = False) -> np.ndarray:
    """v(t) + x(t): the victim's far end with the aggressor sending, symbols aligned."""
    v, a = _pair(victim_levels, aggressor_levels)
    return waveform(mp, v, held_mean=held_mean) + coupled_waveform(cp, a, held_mean=held_mean)


def xtalk_subeyes_from_params(mp: ModelParams, cp: Coupling, victim_levels, aggressor_levels,
                              skip_symbols: int, symbols: int, held_mean: bool = False) -> SubEyes:
    """The victim's sub-eyes with the aggressor sending, by the bench receiver of tl.eye."""
    v, _ = _pair(victim_levels, aggressor_levels)
    res = eye.measure_eye(xtalk_waveform(mp, cp, victim_levels, aggressor_levels, held_mean), v,
                          mp.points_per_ui, MAX_LATENCY_UI, skip_symbols, symbols)
    return _subeyes(res)


def xtalk_contributions(cp: Coupling, phase_s: float) -> np.ndarray:
    """g_k(L): rows as contributions() (the aggressor's symbol k UI before the sampled UI, then
    the tail past the window), columns L = 0..3; every row is independent of the victim."""
    g = contributions(cp.path, phase_s)
    c_m = sample_pulses(cp.path, phase_s)["m"]
    g[:c_m.size] += np.outer(c_m / cp.level_step_v, cp.level_nl_v)
    return g


def _isi_rows(mp: ModelParams, phase_s: float, cursor: int, coupling: Coupling | None):
    f = contributions(mp, phase_s)
    main = f[cursor] + level_nonlinearity(mp)
    isi = np.delete(f, cursor, axis=0)
    if coupling is not None:
        isi = np.vstack([isi, xtalk_contributions(coupling, phase_s)])
    return main, isi


@dataclass(frozen=True)
class XtalkPeriod:
    """The victim's sub-eyes over one whole PRBS13 period alone and with the aggressor."""
    alone: SubEyes                # the slot alignment of least smallest sub-eye, alone
    with_aggressor: SubEyes       # the same with the aggressor (its own worst alignment)
    alone_min_by_alignment_v: tuple
    with_min_by_alignment_v: tuple
    offset_symbols: int           # K
    penalty_v: float              # alone.subeye_min_v - with_aggressor.subeye_min_v


def period_xtalk(mp: ModelParams, cp: Coupling, offset_symbols: int = AGGRESSOR_OFFSET_SYMBOLS,
                 symbols=None) -> XtalkPeriod:
    """The penalty over one whole period: in each of the four slot alignments r (as
    period_subeyes) one record of U_r lead-in symbols, the N period symbols and
    steady_trail_ui more, the victim sending p[j] and the aggressor p[j + K] in the same UI;
    the receiver measures the N symbols alone and with the aggressor; each takes its alignment
    of least smallest sub-eye."""
    per = np.asarray(prbs.period_symbols() if symbols is None else symbols)
    n = per.size
    if per.ndim != 1 or n < 16:
        raise ModelError(f"a period of {per.size} symbols")
    lead, trail, P = steady_lead_ui(mp), steady_trail_ui(mp), mp.points_per_ui
    alone, both = [], []
    for r in range(4):
        lead_r = lead + (-r - lead) % 4
        count = lead_r + n + trail
        vic = _cyclic(per, -lead_r, count)
        agg = _cyclic(per, offset_symbols - lead_r, count)
        v = waveform(mp, vic)
        alone.append(_subeyes(eye.measure_eye(v, vic, P, MAX_LATENCY_UI, lead_r, n)))
        both.append(_subeyes(eye.measure_eye(v + coupled_waveform(cp, agg), vic, P, MAX_LATENCY_UI, lead_r, n)))
    a_min = [se.subeye_min_v for se in alone]
    b_min = [se.subeye_min_v for se in both]
    a, b = alone[int(np.argmin(a_min))], both[int(np.argmin(b_min))]
    return XtalkPeriod(alone=a, with_aggressor=b, alone_min_by_alignment_v=tuple(a_min),
                       with_min_by_alignment_v=tuple(b_min), offset_symbols=int(offset_symbols),
                       penalty_v=float(a.subeye_min_v - b.subeye_min_v))


@dataclass(frozen=True)
class XtalkPrediction:
    """The model's victim on the two-lane bench's streams."""
    with_aggressor: SubEyes
    alone: SubEyes
    coupling: Coupling

    @property
    def penalty_v(self) -> float:
        return self.alone.subeye_min_v - self.with_aggressor.subeye_min_v


def predict_xtalk_subeyes(params_path, victim_levels, aggressor_levels, skip_symbols: int, symbols: int,
                          held_mean: bool = False, channel_params=None, x_of_f=None,
                          t_dc: float | None = None) -> XtalkPrediction:
    """The two-lane bench's entry: the model parameter file (made at the bench's corner and
    codes, with near-end pulses: benches/characterise.py characterise_model), the streams that
    the bench's victim and aggressor sent (level indices, aligned, as many), the bench's skip
    and count, and the value held before the record (held_mean: each lane's record's mean, as
    the bench's far end). The coupling is the project's coupled channel (channel_coupling on
    channel_params, default channel/params.toml), or x_of_f with t_dc = T(0) if given.
    model_error_pct is error_pct(prediction.with_aggressor, the transistors' three sub-eyes)."""
    mp = load_params(params_path)
    if x_of_f is None:
        cp = channel_coupling(mp, channel_params)
    else:
        cp = coupling(mp, x_of_f, t_dc, "the caller's X(f)")
    return XtalkPrediction(
        with_aggressor=xtalk_subeyes_from_params(mp, cp, victim_levels, aggressor_levels, skip_symbols,
                                                 symbols, held_mean),
        alone=subeyes_from_params(mp, victim_levels, skip_symbols, symbols, held_mean), coupling=cp)


# ---------------------------------------------------------------- the coupled channel's X(f)
#
# X(f) from tl.channel's coupled network (coupled_s: the generator's equations, 50 ohm a port),
# as admittances: Y = (I - S)(I + S)^-1 / 50 ohm, port currents I = Y V. Each port is either an
# ideal source (its voltage given) or loaded (I_u = -Y_L V_u, Y_L the loads' admittance matrix),
# so V_u = -(Y_uu + Y_L)^-1 Y_us V_s. Loads: each far end the bench receiver (RX_R_OHM between
# its p and n, RX_C_F a side to ground, as benches/lib.py channel_receiver_lines); the victim's
# pads, when loaded, TX_R_SIDE_OHM a side to ground (its transmitter, trimmed to 100 ohm
# differential). Sources: 1 V differential (+1/2, -1/2) at the driven pair's pads.
#
# | transfer                                                                 | name          |
# |--------------------------------------------------------------------------|---------------|
# | aggressor's pads -> victim's receiver, victim's pads loaded (the model's X) | ``x_loaded``|
# | the same with the victim's pads held at 0 by ideal sources (the two-lane bench's column) | ``x_held`` |
# | victim's pads -> victim's receiver, aggressor's pads held (the thru T)   | ``thru``      |
# | victim's differential pad voltage in the loaded case (NEXT at its pads)   | ``n_pad``     |
# | the NEXT path: what the victim's own pad voltages send on to its receiver | ``next_path`` = x_loaded - x_held |
#
# By substitution (the victim's loads replaced by sources of their own voltages) and
# superposition, x_loaded - x_held is the response at the victim's receiver to the victim's own
# pad voltages in the loaded case (both sides: their common mode converts too, as only the n
# trace couples), the aggressor's pads held: the difference between the NEXT wave absorbed by
# the victim's transmitter and reflected whole.

RX_R_OHM = 100.0          # bench receiver: differential termination
RX_C_F = 200e-15          # bench receiver: pad and ESD a side
TX_R_SIDE_OHM = 50.0      # the victim's transmitter at its pads, a side (100 ohm differential)


@dataclass(frozen=True)
class ChannelCoupling:
    f_hz: np.ndarray
    x_loaded: np.ndarray
    x_held: np.ndarray
    thru: np.ndarray
    n_pad: np.ndarray

    @property
    def next_path(self) -> np.ndarray:
        return self.x_loaded - self.x_held


def _port_voltages(y: np.ndarray, y_load: np.ndarray, src: list, v_src: list) -> np.ndarray:
    """V of every port (F, 8) with ports src held at v_src and the others loaded by y_load."""
    n = y.shape[-1]
    unk = [k for k in range(n) if k not in src]
    a = y[:, unk][:, :, unk] + y_load[:, unk][:, :, unk]
    b = -(y[:, unk][:, :, src] @ np.asarray(v_src, dtype=complex))
    v = np.zeros(y.shape[:2], dtype=complex)
    v[:, src] = v_src
    v[:, unk] = np.linalg.solve(a, b[..., None])[..., 0]
    return v


def coupled_admittance(f_hz, params=None) -> tuple[np.ndarray, np.ndarray]:
    """(f, Y): the coupled network's admittance matrix (F, 8, 8), ports in tl.channel's
    XT_PORTS order, Y = (I - S)(I + S)^-1 / Z0 from coupled_s at Z0 = 50 ohm (params: its
    ChannelParams, default channel/params.toml); f > 0 Hz."""
    from tl import channel
    if params is None:
        params = channel.load_params(Path(__file__).resolve().parents[1] / "channel/params.toml")
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if np.any(f <= 0):
        raise ModelError("the coupled channel's transfers need frequencies above 0 Hz")
    z0 = 50.0
    s = channel.coupled_s(f, params, z0)
    eye8 = np.eye(8)
    # Y = (I - S)(I + S)^-1, i.e. Y^T = solve((I + S)^T, (I - S)^T)
    y = np.linalg.solve((eye8 + s).transpose(0, 2, 1), (eye8 - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0
    return f, y


def channel_coupling_transfers(f_hz, params=None) -> ChannelCoupling:
    """The transfers of the section's table at f_hz (Hz, > 0) from tl.channel's coupled network
    (params: its ChannelParams, default channel/params.toml)."""
    f, y = coupled_admittance(f_hz, params)
    w = 2 * np.pi * f
    rx = np.zeros((f.size, 8, 8), dtype=complex)
    for p_, n_ in ((4, 5), (6, 7)):
        g = 1.0 / RX_R_OHM
        rx[:, p_, p_] += g + 1j * w * RX_C_F
        rx[:, n_, n_] += g + 1j * w * RX_C_F
        rx[:, p_, n_] -= g
        rx[:, n_, p_] -= g
    tx = rx.copy()
    tx[:, 0, 0] += 1.0 / TX_R_SIDE_OHM
    tx[:, 1, 1] += 1.0 / TX_R_SIDE_OHM
    held = _port_voltages(y, rx, [0, 1, 2, 3], [0.0, 0.0, 0.5, -0.5])
    thru = _port_voltages(y, rx, [0, 1, 2, 3], [0.5, -0.5, 0.0, 0.0])
    term = _port_voltages(y, tx, [2, 3], [0.5, -0.5])
    return ChannelCoupling(f_hz=f, x_loaded=term[:, 4] - term[:, 5], x_held=held[:, 4] - held[:, 5],
                           thru=thru[:, 4] - thru[:, 5], n_pad=term[:, 0] - term[:, 1])


COUPLING_PATHS = ("loaded", "held")   # the victim's pads: loaded by its transmitter, or held at 0


def channel_coupling(mp: ModelParams, params=None, pads: str = "loaded") -> Coupling:
    """The Coupling of the project's coupled channel (tl.channel's equations): X = x_loaded
    (pads "loaded": the victim's pads loaded by its transmitter, the model's X) or x_held
    ("held": held at 0, the NEXT wave reflected whole), k_0 = X / thru at DC_PROBE_HZ."""
    if pads not in COUPLING_PATHS:
        raise ModelError(f"pads {pads!r}: one of {', '.join(COUPLING_PATHS)}")
    pick = (lambda t: t.x_loaded) if pads == "loaded" else (lambda t: t.x_held)
    t_dc = float(channel_coupling_transfers(DC_PROBE_HZ, params).thru[0].real)
    note = ("tl.channel coupled_s (generator's equations); aggressor's pads an ideal source, "
            + (f"victim's pads {TX_R_SIDE_OHM:g} ohm a side (its transmitter)" if pads == "loaded" else
               "victim's pads held at 0 (the NEXT wave reflected whole)")
            + f"; receivers {RX_R_OHM:g} ohm differential, {RX_C_F * 1e15:g} fF a side")
    return coupling(mp, lambda f: pick(channel_coupling_transfers(f, params)), t_dc, note)
