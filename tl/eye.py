"""Far-end PAM4 eye measurements of the bench receiver.

The bench receiver samples the far-end differential voltage once a UI with three slicers.
Everything here works on a waveform that has already been put on a uniform grid of
``points_per_ui`` samples a UI, and on the level indices that were sent.

| quantity                                   | symbol     | name in code       | unit |
|--------------------------------------------|------------|--------------------|------|
| far-end differential voltage               | v(t)       | ``v``              | V    |
| samples a UI                               | P          | ``points_per_ui``  | -    |
| level index sent in UI n (0..3)            | s[n]       | ``sent``           | -    |
| amplitude sent                             | a[n]=2s-3  | ``amplitude``      | -    |
| sampling phase in the UI                   | phi        | ``phase``          | samples |
| latency, first UI of the record to symbol 0| L          | ``latency_ui``     | UI   |
| sample of UI n at phase phi                | x[n]       | ``v[(n)P + phi]``  | V    |
| upper edge of level i at phi               | hi_i(phi)  | max x over s = i   | V    |
| lower edge of level i at phi               | lo_i(phi)  | min x over s = i   | V    |
| sub-eye i height (i = 0, 1, 2)             | h_i        | lo_{i+1} - hi_i    | V    |
| mean of level i at phi                     | m_i(phi)   | mean x over s = i  | V    |
| slicer i threshold                         | t_i        | (m_i + m_{i+1})/2  | V    |
| sub-eye i width                            | w_i        | phases around phi with hi_i < t_i < lo_{i+1} | UI |
| window length (symbols)                    | W          | ``window``         | symbols |
| smallest sub-eye of the window from j      | e_j        | ``window_subeye_minima(...)[j]`` | V |

Latency is found by correlation: the lag that maximises sum_n x[n+L] a[n] over all
phases.  The sampling phase is the one whose smallest sub-eye height is largest, and the
three slicers sit at the mid-levels of the eye there (half-way between adjacent level means),
as an adapted receiver would settle;
the symbol decision is the number of thresholds below the sample, and a symbol error is any
decision that differs from the level sent.

**Windows.** On M symbols (samples x_n(phi) of each), the window from symbol j holds symbols
j .. j + W - 1, j = 0 .. M - W. Its smallest sub-eye as the receiver measures it, at the
window's own sampling phase, is

    e_j = max_phi min_i [ min{x_n(phi) : s[n] = i+1} - max{x_n(phi) : s[n] = i} ]   (n in the window)

and the worst window is the j of least e_j (the first such j if several tie). The maxima and
minima over the windows are sliding ones, made by doubling (about log2 W passes). For the
windows of a sequence that repeats after N symbols, the caller hands over N + W - 1 symbols.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class EyeError(ValueError):
    """The waveform or the symbols cannot be measured (missing, garbled or too short)."""


@dataclass(frozen=True)
class EyeResult:
    """What the bench receiver found."""

    latency_ui: int                 # UI index of the record at which symbol 0 arrives
    phase: int                      # sampling phase, samples from the UI's start
    points_per_ui: int              # grid samples a UI
    thresholds_v: tuple             # three slicer thresholds t_0 < t_1 < t_2 (V)
    subeye_heights_v: tuple         # h_0, h_1, h_2 at the sampling phase (V); negative if closed
    subeye_widths_ui: tuple         # w_0, w_1, w_2 (UI)
    level_means_v: tuple            # mean of each level at the sampling phase (V)
    symbols: int                    # symbols compared
    symbol_errors: int              # decisions that differ from the symbols sent
    first_compared: int             # index of the first compared symbol in ``sent``

    @property
    def subeye_min_v(self) -> float:
        """Smallest of the three sub-eye heights (V)."""
        return min(self.subeye_heights_v)

    @property
    def subeye_width_min_ui(self) -> float:
        """Smallest of the three sub-eye widths (UI)."""
        return min(self.subeye_widths_ui)


def _check_inputs(v: np.ndarray, sent: np.ndarray, points_per_ui: int) -> None:
    if points_per_ui < 4:
        raise EyeError(f"points_per_ui must be at least 4, got {points_per_ui}")
    if v.ndim != 1 or sent.ndim != 1:
        raise EyeError("waveform and symbols must be one-dimensional")
    if v.size < 8 * points_per_ui:
        raise EyeError(f"waveform too short: {v.size} samples")
    if not np.all(np.isfinite(v)):
        raise EyeError("waveform holds a value that is not finite")
    if sent.size < 16:
        raise EyeError(f"too few symbols sent: {sent.size}")
    if not np.all(np.isin(sent, (0, 1, 2, 3))):
        raise EyeError("symbols sent must be level indices 0..3")
    if not np.all(np.isin((0, 1, 2, 3), sent)):
        raise EyeError("symbols sent do not hold all four levels")


def find_latency(v: np.ndarray, sent: np.ndarray, points_per_ui: int,
                 max_latency_ui: int) -> int:
    """Lag L (UI) that maximises sum_n x[n+L] a[n] over every phase, a = 2 s - 3.

    The record's UI n runs from sample n*P; symbol 0 is taken to arrive in UI L.
    """
    v = np.asarray(v, dtype=float)
    sent = np.asarray(sent)
    _check_inputs(v, sent, points_per_ui)
    n_ui = v.size // points_per_ui
    a = 2.0 * sent - 3.0
    best = (-np.inf, None)
    for lag in range(0, max_latency_ui + 1):
        n = min(a.size, n_ui - lag)
        if n < 16:
            break
        frames = v[lag * points_per_ui:(lag + n) * points_per_ui].reshape(n, points_per_ui)
        score = np.max(frames.T @ a[:n]) / n
        if score > best[0]:
            best = (score, lag)
    if best[1] is None:
        raise EyeError("record too short for any latency")
    return best[1]


def _level_edges(x: np.ndarray, s: np.ndarray):
    hi = np.array([x[s == i].max() for i in range(4)])
    lo = np.array([x[s == i].min() for i in range(4)])
    return hi, lo


def measure_eye(v, sent, points_per_ui: int, max_latency_ui: int,
                skip_symbols: int, symbols: int) -> EyeResult:
    """Latency, sampling phase, slicers, sub-eyes and symbol errors.

    v              far-end differential voltage on a uniform grid, P samples a UI (V)
    sent           level index sent for symbols 0, 1, ... (0..3)
    points_per_ui  P, samples a UI
    max_latency_ui largest latency searched (UI)
    skip_symbols   symbols left out at the start (settling), counted from symbol 0
    symbols        symbols compared after those; the record must hold them all
    """
    v = np.asarray(v, dtype=float)
    sent = np.asarray(sent)
    _check_inputs(v, sent, points_per_ui)
    if skip_symbols < 0 or symbols < 16:
        raise EyeError("skip_symbols must be >= 0 and symbols >= 16")
    lag = find_latency(v, sent, points_per_ui, max_latency_ui)
    n_ui = v.size // points_per_ui
    first, last = skip_symbols, skip_symbols + symbols
    if last > sent.size:
        raise EyeError(f"{last} symbols needed, only {sent.size} sent")
    if lag + last > n_ui:
        raise EyeError(f"record holds {n_ui} UI, latency {lag} + {last} symbols do not fit")
    P = points_per_ui
    frames = v[(lag + first) * P:(lag + last) * P].reshape(symbols, P)
    s = sent[first:last]
    if not np.all(np.isin((0, 1, 2, 3), s)):
        raise EyeError("compared symbols do not hold all four levels")
    heights = np.empty((P, 3))
    edges = []
    for phi in range(P):
        hi, lo = _level_edges(frames[:, phi], s)
        heights[phi] = lo[1:] - hi[:-1]
        edges.append((hi, lo))
    phase = int(np.argmax(heights.min(axis=1)))
    x = frames[:, phase]
    level_means = np.array([x[s == i].mean() for i in range(4)])
    thresholds = (level_means[:-1] + level_means[1:]) / 2.0
    decided = (x[:, None] > thresholds[None, :]).sum(axis=1)
    errors = int(np.count_nonzero(decided != s))
    widths = []
    for i in range(3):
        open_ = np.array([(edges[p][0][i] < thresholds[i]) and (edges[p][1][i + 1] > thresholds[i])
                          for p in range(P)])
        widths.append(_run_length(open_, phase) / P)
    means = tuple(float(m) for m in level_means)
    return EyeResult(latency_ui=lag, phase=phase, points_per_ui=P,
                     thresholds_v=tuple(float(t) for t in thresholds),
                     subeye_heights_v=tuple(float(h) for h in heights[phase]),
                     subeye_widths_ui=tuple(float(w) for w in widths),
                     level_means_v=means, symbols=int(symbols), symbol_errors=errors,
                     first_compared=first)


def _run_length(open_: np.ndarray, start: int) -> int:
    """Length of the run of True through ``start`` in a circular array (0 if closed)."""
    n = open_.size
    if not open_[start]:
        return 0
    if open_.all():
        return n
    length = 1
    k = (start + 1) % n
    while open_[k] and k != start:
        length += 1
        k = (k + 1) % n
    k = (start - 1) % n
    while open_[k] and k != start:
        length += 1
        k = (k - 1) % n
    return length


def resample_uniform(t, y, t0: float, ui_s: float, points_per_ui: int, n_ui: int) -> np.ndarray:
    """Linear interpolation of (t, y) onto t0 + k ui_s / P, k = 0 .. n_ui P - 1.

    t in s (strictly increasing), t0 in s, ui_s in s.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size:
        raise EyeError("time and value columns are missing or of unequal length")
    if np.any(np.diff(t) <= 0):
        raise EyeError("time column is not strictly increasing")
    grid = t0 + np.arange(n_ui * points_per_ui) * ui_s / points_per_ui
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise EyeError("grid reaches outside the simulated time")
    return np.interp(grid, t, y)


def average_power_w(t, i_supply, volts: float, t_start: float, t_stop: float) -> float:
    """Mean power drawn from a supply of ``volts`` V over [t_start, t_stop] (W).

    i_supply is the current that flows out of the supply's + terminal into the circuit (A),
    so a circuit that draws power gives a positive result.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    if t.size < 2 or t.size != i.size:
        raise EyeError("time and current columns are missing or of unequal length")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise EyeError("averaging window outside the simulated time")
    grid = np.linspace(t_start, t_stop, 20001)
    return float(volts * np.trapezoid(np.interp(grid, t, i), grid) / (t_stop - t_start))


# ---------------------------------------------------------------- windows of a periodic sequence

@dataclass(frozen=True)
class WorstWindow:
    """The window of least smallest sub-eye."""

    start: int                      # j: first symbol of the window (0 .. M-W)
    symbols: int                    # W: symbols in the window
    subeye_min_v: float             # e_j at the window's own sampling phase (V)
    best_start: int                 # the window of largest e_j, for the record
    best_subeye_min_v: float        # its e_j (V)


def _sliding(a: np.ndarray, width: int, op) -> np.ndarray:
    """op (np.maximum or np.minimum) over a[..., j : j + width] for every j that fits."""
    n_out = a.shape[-1] - width + 1
    result, offset, span, cur, rest = None, 0, 1, a, width
    while rest:
        if rest & 1:
            seg = cur[..., offset:offset + n_out]
            result = seg if result is None else op(result, seg)
            offset += span
        rest >>= 1
        if rest:
            cur = op(cur[..., :-span], cur[..., span:])   # now over 2 span
            span *= 2
    return result


def window_subeye_minima(frames, sent, window: int) -> np.ndarray:
    """e_j for every start j = 0 .. M - W (V).

    frames   samples x_n(phi), shape (M, P): row n is symbol n's UI at every phase (V)
    sent     level index of symbol n (0..3), M of them
    window   W, symbols a window (16 .. M)
    """
    x = np.asarray(frames, dtype=float)
    s = np.asarray(sent)
    if x.ndim != 2 or s.ndim != 1 or x.shape[0] != s.size:
        raise EyeError("frames must be (symbols, phases) with one level a symbol")
    if not np.all(np.isfinite(x)):
        raise EyeError("frames hold a value that is not finite")
    if not np.all(np.isin(s, (0, 1, 2, 3))):
        raise EyeError("symbols sent must be level indices 0..3")
    if not 16 <= window <= s.size:
        raise EyeError(f"window of {window} symbols on a period of {s.size}")
    xt = x.T                                        # (P, M)
    st = s
    hi, lo = [], []
    for level in range(4):
        mask = st == level
        count = np.convolve(mask.astype(np.int64), np.ones(window, dtype=np.int64), "valid")
        if np.any(count == 0):
            raise EyeError(f"a window of {window} symbols holds no symbol of level {level}")
        hi.append(_sliding(np.where(mask, xt, -np.inf), window, np.maximum))
        lo.append(_sliding(np.where(mask, xt, np.inf), window, np.minimum))
    heights = np.stack([lo[i + 1] - hi[i] for i in range(3)])   # (3, P, N)
    return heights.min(axis=0).max(axis=0)          # M - W + 1 values, j = 0 .. M - W


def worst_window(frames, sent, window: int) -> WorstWindow:
    """The window of least e_j (window_subeye_minima's arguments)."""
    return window_of_minima(window_subeye_minima(frames, sent, window), window)


def window_of_minima(e, window: int) -> WorstWindow:
    """The worst (and the best) of the windows whose e_j are given, j = 0, 1, ..."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise EyeError("window minima must be finite numbers, one a start")
    j = int(np.argmin(e))
    b = int(np.argmax(e))
    return WorstWindow(start=j, symbols=int(window), subeye_min_v=float(e[j]),
                       best_start=b, best_subeye_min_v=float(e[b]))
