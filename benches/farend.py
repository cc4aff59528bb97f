"""The far end on the exact channel: the channel's transfer from one `.ac`, and the far end from the near end.

For a linear, passive channel the far end is fixed by the near-end voltage. A transient under
gear at a fixed step ceiling evaluates every lumped network at a warped frequency (about
w (1 + (w h)^2 / 3) at step h, with some damping), so the far end it computes is damped: the
far end is taken instead through the channel's transfer, made by ngspice's `.ac` (a frequency
domain solve, with no time step), from the near-end record of the transient.

| quantity                                   | symbol                         | name in code        | unit |
|--------------------------------------------|--------------------------------|---------------------|------|
| near-end differential voltage (pads)       | v_near(t) = v(pad_p) - v(pad_n) | ``v_near_v``       | V    |
| far-end differential voltage (receiver)    | v_far(t) = v(rx_p) - v(rx_n)   | ``v_far_v``         | V    |
| transform grid step                        | dt                             | ``FftGrid.dt_s``    | s    |
| FFT length (a power of two)                | N                              | ``FftGrid.n``       | -    |
| frequency of bin j (j = 0 .. N/2)          | f_j = j / (N dt)               | ``FftGrid.f_hz``    | Hz   |
| taper after the record                     | K samples                      | ``FftGrid.taper_s`` | s    |
| least zero padding after the taper         | P                              | ``FftGrid.pad_s``   | s    |
| channel's transfer, ideal sources at pads  | T(f) = V_rx / V_pad            | ``ChannelTransfer.t_of_f`` | 1 |
| transfer at DC (the channel's DC path)     | T(0)                           | ``t_of_f[0]``       | 1    |
| held initial value (operating point)       | v0 = v_near(t_0)               | ``FarEnd.v0_v``     | V    |
| samples of the record on the grid          | M = floor((t_end - t_0) / dt) + 1 | ``m``            | -    |
| departure from the held value              | x[k] = v_near(t_0 + k dt) - v0, k < M    | ``x``     | V    |
| the taper                                  | x[M-1+i] = x[M-1] (1 + cos(pi i / (K+1))) / 2, i = 1..K; then 0 | ``x`` | V |
| far end                                    | v_far[k] = T(0) v0 + IFFT(FFT(x) T)[k], k < M | ``FarEnd.v_far_v`` | V |
| output samples a transform step            | U (band-limited interpolation) | ``upsample``        | -    |

How each edge of the record is handled:
- Start: the record starts at an operating point, held from long before. Its value v0 is taken
  out and comes back through T(0), the channel's DC transfer: a record that stays at v0 gives
  T(0) v0 with no step, and x starts from 0 as the FFT's periodic record needs.
- End: after its last sample x goes back to 0 along a raised cosine (K samples), then stays 0
  for at least P. What follows the record acts only after its end (the channel is causal); the
  taper, being smooth, leaves no ringing of a jump before it; and the circular convolution
  wraps each sample's response onto the record's start only after N - M - K >= P samples, by
  which time the channel's step response has settled (PAD_UI, below).
- Grid: ngspice records at its own steps; the record is put on the grid by linear
  interpolation between them (the grid is finer than the lane's step ceiling, so no point of
  the record is skipped), and the far end is given U times finer by zero-padding its spectrum
  (band-limited interpolation, exact for the transform's band).
- Band: the `.ac` runs at every bin f_1 .. f_{N/2}, up to the grid's Nyquist frequency
  1 / (2 dt); T(0) comes from the same deck's operating point, since `.ac` cannot run at 0 Hz.

The `.ac` deck (write_transfer_deck) holds the channel and the bench receiver as the caller
gives them (its lines, with the channel from pad_p, pad_n to rx_p, rx_n) and ideal sources at
the pads: +0.5 V and -0.5 V (DC and AC), so that V_rx / V_pad is read as v(rx_p) - v(rx_n).
The two sides of the channel are identical and uncoupled, so the differential transfer does
not depend on the common mode.
"""

from __future__ import annotations

import math
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI_S = 1.0 / 10.24e9                 # unit interval (s)
FFT_POINTS_PER_UI = 32               # transform grid: 3.05 ps, Nyquist 163.84 GHz, where the
                                     # project's channel with its receiver passes 4e-12
# Least zero padding after the record. The channel's skin branches reach down to about 3 MHz
# (tl.channel: BRANCH_SPAN beyond the fit band's 10 MHz), so its step response settles slowly:
# 6.2 % short of T(0) 60 UI after the step, 0.56 % at 1000 UI, 0.011 % at 3000 UI (tl.channel's
# equations of the generated netlist with the bench receiver; tests/test_farend.py holds the
# bound). With 3000 UI of padding a PAM4 record 565 UI long, 0.3 V from its held value on
# average, wraps less than 0.01 mV onto itself.
PAD_UI = 3000
# The record's end goes back to the held value smoothly: a raised cosine over TAPER_UI after the
# last sample, then the zeros. It acts after the end only (the channel is causal), and, being
# smooth, leaves no band-limited ringing of a jump before it (a jump to zero at the end rang
# back 1.1e-3 of the step onto the record through a one-pole of 1 GHz, whose T at the grid's
# Nyquist is not small; the taper takes it to the 1e-6 of the tests).
TAPER_UI = 16


def records(name: str) -> tuple[str, str]:
    """The deck's two records: the operating point's print of T(0), and the .ac's f, Re T, Im T."""
    return f"{name}_dc.txt", f"{name}_ac.txt"


class FarEndError(ValueError):
    """A record or a transfer that cannot be used: missing, garbled, or on another grid."""


@dataclass(frozen=True)
class FftGrid:
    """The transform's grid: N samples dt apart; after the record, a taper back to the held
    value over taper_s, then at least pad_s of zeros."""
    dt_s: float                      # grid step (s)
    n: int                           # FFT length, a power of two
    taper_s: float                   # the end's taper back to the held value (s)
    pad_s: float                     # least zero padding after the taper (s)

    @property
    def taper_samples(self) -> int:
        return math.ceil(self.taper_s / self.dt_s - 1e-9)

    @property
    def pad_samples(self) -> int:
        return math.ceil(self.pad_s / self.dt_s - 1e-9)

    @property
    def f_hz(self) -> np.ndarray:
        """Bin frequencies f_j = j / (N dt), j = 0 .. N/2 (Hz)."""
        return np.fft.rfftfreq(self.n, self.dt_s)

    @property
    def df_hz(self) -> float:
        """Bin spacing 1 / (N dt) (Hz)."""
        return 1.0 / (self.n * self.dt_s)

    @property
    def nyquist_hz(self) -> float:
        """The grid's Nyquist frequency 1 / (2 dt) (Hz)."""
        return 0.5 / self.dt_s

    def record_samples(self, record_s: float) -> int:
        """M: grid samples of a record record_s long, its first and last included."""
        return math.floor(record_s / self.dt_s + 1e-9) + 1


def fft_grid(record_s: float, dt_s: float = UI_S / FFT_POINTS_PER_UI,
             taper_s: float = TAPER_UI * UI_S, pad_s: float = PAD_UI * UI_S) -> FftGrid:
    """The smallest power-of-two grid at step dt_s (s) that holds a record record_s (s) long,
    the taper taper_s (s) and pad_s (s) of zeros after it."""
    if not (record_s > 0 and dt_s > 0 and taper_s >= 0 and pad_s >= 0):
        raise FarEndError(f"record {record_s!r} s, step {dt_s!r} s, taper {taper_s!r} s, pad {pad_s!r} s")
    g = FftGrid(dt_s=dt_s, n=16, taper_s=taper_s, pad_s=pad_s)
    samples = g.record_samples(record_s) + g.taper_samples + g.pad_samples
    return FftGrid(dt_s=dt_s, n=1 << max(4, math.ceil(math.log2(samples))), taper_s=taper_s, pad_s=pad_s)


@dataclass(frozen=True)
class ChannelTransfer:
    """T(f) = V_rx / V_pad at the bins of a grid; t_of_f[0] is T(0)."""
    grid: FftGrid
    t_of_f: np.ndarray               # complex, N/2 + 1 values (1)

    def __post_init__(self):
        t = np.asarray(self.t_of_f)
        if t.shape != (self.grid.n // 2 + 1,) or not np.all(np.isfinite(t)):
            raise FarEndError(f"transfer of shape {t.shape} (or not finite) on a grid of "
                              f"{self.grid.n // 2 + 1} bins")
        if abs(t[0].imag) > 1e-12 * max(1.0, abs(t[0].real)):
            raise FarEndError(f"T(0) = {t[0]} is not real")


@dataclass(frozen=True)
class FarEnd:
    """The far end on a uniform grid from the record's first time."""
    t_s: np.ndarray                  # t_0 + k dt / U (s)
    v_far_v: np.ndarray              # far-end differential voltage (V)
    v0_v: float                      # held initial value of the near end (V)


def far_end(t_s, v_near_v, transfer: ChannelTransfer, upsample: int = 1) -> FarEnd:
    """v_far = T(0) v0 + IFFT(FFT(v_near - v0) T) on the record's span (module docstring).

    t_s        times of the near-end record, strictly increasing (s); ngspice's own steps
    v_near_v   near-end differential voltage at those times (V); v_near_v[0] is taken as held
               from long before (an operating point)
    transfer   T on the grid the transform runs on
    upsample   output samples a grid step, U >= 1 (band-limited interpolation)
    """
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v_near_v, dtype=float)
    g = transfer.grid
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise FarEndError("time and near-end columns are missing or of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FarEndError("the near-end record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise FarEndError("the near-end record's time is not strictly increasing")
    if not (isinstance(upsample, int) and upsample >= 1):
        raise FarEndError(f"upsample must be a whole number >= 1, got {upsample!r}")
    m = g.record_samples(t[-1] - t[0])
    k_taper = g.taper_samples
    if g.n - m - k_taper < g.pad_samples:
        raise FarEndError(f"a record of {m} samples leaves {g.n - m} of the {g.n}-point grid, "
                          f"{k_taper} for the taper and {g.pad_samples} of zeros needed")
    v0 = float(v[0])
    x = np.zeros(g.n)
    x[:m] = np.interp(t[0] + np.arange(m) * g.dt_s, t, v) - v0
    # the end: a raised cosine from the last sample back to 0 (the held value), then zeros
    x[m:m + k_taper] = x[m - 1] * 0.5 * (1 + np.cos(np.pi * np.arange(1, k_taper + 1) / (k_taper + 1)))
    y_f = np.fft.rfft(x) * transfer.t_of_f
    if upsample > 1:
        # the Nyquist bin of the N-point spectrum stands for +f and -f of the finer one
        y_f[-1] *= 0.5
        y_f = np.concatenate([y_f, np.zeros(g.n * (upsample - 1) // 2, dtype=complex)])
    y = np.fft.irfft(y_f, g.n * upsample) * upsample
    k = (m - 1) * upsample + 1
    return FarEnd(t_s=t[0] + np.arange(k) * g.dt_s / upsample,
                  v_far_v=float(transfer.t_of_f[0].real) * v0 + y[:k], v0_v=v0)


# ---------------------------------------------------------------- the .ac deck

def write_transfer_deck(run_dir: Path, grid: FftGrid, channel_lines: list[str],
                        name: str = "transfer") -> Path:
    """The deck of T: channel_lines (the channel from pad_p, pad_n to rx_p, rx_n and the
    receiver), ideal sources at the pads, an operating point for T(0) and an `.ac` at every
    bin f_1 .. f_{N/2} of the grid."""
    n_ac = grid.n // 2
    dc_record, ac_record = records(name)
    lines = ["trimlevel: the channel's transfer T(f) = V_rx / V_pad, ideal sources at the pads"]
    lines += channel_lines
    lines += ["* --- ideal sources at the pads: 1 V between them, DC and AC",
              "Vpad_p pad_p 0 dc 0.5 ac 0.5",
              "Vpad_n pad_n 0 dc -0.5 ac 0.5 180",
              ".save v(rx_p) v(rx_n) $ the receiver only: the .ac keeps no other node",
              ".control",
              "set numdgt=12 $ 12 digits in both records",
              "op $ T(0): the channel's DC path (.ac cannot run at 0 Hz)",
              f"print v(rx_p)-v(rx_n) > {dc_record}",
              f"ac lin {n_ac} {grid.df_hz:.12g} {grid.nyquist_hz:.12g} $ every bin of the "
              f"{grid.n}-point FFT above 0, up to the grid's Nyquist frequency",
              "set wr_singlescale",
              f"wrdata {ac_record} v(rx_p)-v(rx_n)",
              "quit", ".endc", ".end"]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_transfer(run_dir: Path, grid: FftGrid, name: str = "transfer") -> ChannelTransfer:
    """T from the two records of deck ``name`` in run_dir. A missing record, a line that is not three
    numbers, a row too many or too few, a frequency off the grid's bin, or a value that is not
    finite fails."""
    run_dir = Path(run_dir)
    dc_path, ac_path = (run_dir / r for r in records(name))
    if not dc_path.is_file() or not ac_path.is_file():
        raise FarEndError(f"{run_dir}: no {dc_path.name} or no {ac_path.name}")
    dc_lines = [ln for ln in dc_path.read_text(errors="replace").splitlines() if ln.strip()]
    m = re.fullmatch(r"\s*v\(rx_p\)-v\(rx_n\)\s*=\s*(" + _NUM + r")\s*", dc_lines[0]) if len(dc_lines) == 1 else None
    if m is None:
        raise FarEndError(f"{dc_path.name}: not one line 'v(rx_p)-v(rx_n) = number': {dc_lines[:2]!r}")
    t_dc = float(m.group(1))
    rows = []
    for ln in ac_path.read_text(errors="replace").splitlines():
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 3:
            raise FarEndError(f"{ac_path.name}: a row of {len(parts)} fields: {ln!r}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise FarEndError(f"{ac_path.name}: not a number in {ln!r}")
    data = np.array(rows).reshape(-1, 3)
    n_ac = grid.n // 2
    if data.shape[0] != n_ac:
        raise FarEndError(f"{ac_path.name}: {data.shape[0]} rows, {n_ac} bins expected")
    if not np.all(np.isfinite(data)) or not np.isfinite(t_dc):
        raise FarEndError(f"{run_dir}: the transfer holds a value that is not finite")
    f_bins = grid.f_hz[1:]
    if np.max(np.abs(data[:, 0] - f_bins)) > 1e-6 * grid.df_hz:
        raise FarEndError(f"{ac_path.name}: frequencies are not the grid's bins "
                          f"({grid.df_hz:g} Hz apart from {grid.df_hz:g} Hz)")
    t_of_f = np.concatenate([[complex(t_dc, 0.0)], data[:, 1] + 1j * data[:, 2]])
    return ChannelTransfer(grid=grid, t_of_f=t_of_f)


@dataclass(frozen=True)
class TransferRun:
    transfer: ChannelTransfer
    cpu_s: float                     # ngspice's CPU seconds for the deck (s)


def run_deck(deck: Path, products: tuple[str, ...]) -> float:
    """Runs the deck with ngspice in its folder; returns its CPU seconds. Fails on a non-zero
    exit, a line that starts with error or fatal, an analysis that failed or was aborted, a
    time step too small, or a product missing (an older one is removed first)."""
    for p in products:
        (deck.parent / p).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()
           or "simulation(s) aborted" in ln.lower() or "analysis failed" in ln.lower()]
    missing = [p for p in products if not (deck.parent / p).is_file()]
    if proc.returncode != 0 or bad or missing:
        raise FarEndError(f"ngspice failed on {deck} (exit {proc.returncode}; see {log.name}): "
                          + "; ".join(bad[:5] + [f"no {p}" for p in missing]))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def channel_transfer(run_dir: Path, grid: FftGrid, channel_lines: list[str],
                     name: str = "transfer") -> TransferRun:
    """Writes and runs the deck of T in run_dir, and reads T back."""
    deck = write_transfer_deck(run_dir, grid, channel_lines, name)
    cpu_s = run_deck(deck, records(name))
    return TransferRun(transfer=read_transfer(run_dir, grid, name), cpu_s=cpu_s)
