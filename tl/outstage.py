"""Output-stage measurements: level mismatch ratio, port impedances, return loss, the code nearest
a target impedance, settle time.

Each function takes what an ngspice run wrote (already read into numbers) and returns the
figure that its docstring states. Anything missing, not finite or out of order raises
``MeasureError``: a figure that cannot be measured is never a pass.

| quantity                                         | symbol        | name in code         | unit |
|--------------------------------------------------|---------------|----------------------|------|
| static differential level of PAM4 index L        | V_L           | ``levels_v[L]``      | V    |
| mid level                                        | Vmid          | (V0 + V3) / 2        | V    |
| effective symbol levels                          | ES1, ES2      | ``es1``, ``es2``     | -    |
|   ES1 = (V1 - Vmid) / (V0 - Vmid),  ES2 = (V2 - Vmid) / (V3 - Vmid)                  |      |
| level mismatch ratio                             | RLM           | min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) | - |
| two-port impedance matrix at the pads            | Z = [[Z11, Z12], [Z21, Z22]] | ``z`` | ohm |
|   Zij = v(pad i) / i(into pad j), the other pad's current zero                       |      |
| single-ended output impedance of pad i           | Zii           | ``z[i][i]``          | ohm  |
| single-ended scattering matrix, reference Z0     | S = (Z - Z0 I)(Z + Z0 I)^-1  |  | -  |
| differential reflection                          | Sdd11 = (S11 - S12 - S21 + S22) / 2 |  | - |
| differential return loss                         | RL = -20 log10 abs(Sdd11)     |       | dB |
| code nearest a target impedance Zt               | argmin over c of abs(Z(c) - Zt) | ``nearest_code`` | - |
| settle time after t0 into a band                 | first t - t0 after which abs(v - v_final) <= tol abs(v_final) | | s |

The RLM is the form of IEEE 802.3 (level separation mismatch ratio, clause 120D): an evenly
spaced set of levels gives 1, and an inner level moved either way, towards the mid level or
towards its outer level, gives less than 1 (the terms 2 - 3 ES catch a level pushed outwards;
min(3 ES1, 3 ES2) alone would read above 1 there and pass any such push). The levels must rise with L (L = 0 the lowest), which is the
output stage's polarity; a set out of that order is refused rather than measured.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np


class MeasureError(ValueError):
    """The input cannot be measured (missing, garbled, too short or out of order)."""


def _finite(values, what: str, n: int | None = None) -> np.ndarray:
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not numbers: {values!r}")
    if arr.ndim != 1 or (n is not None and arr.size != n) or arr.size == 0:
        raise MeasureError(f"{what}: expected {n if n else 'some'} values, got {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{what}: not finite: {arr}")
    return arr


# ---------------------------------------------------------------- level mismatch ratio

@dataclass(frozen=True)
class Rlm:
    es1: float          # (V1 - Vmid) / (V0 - Vmid)
    es2: float          # (V2 - Vmid) / (V3 - Vmid)
    rlm: float          # min(3 es1, 3 es2, 2 - 3 es1, 2 - 3 es2)
    vmid_v: float       # (V0 + V3) / 2 (V)


def rlm(levels_v: Sequence[float]) -> Rlm:
    """RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) of four static levels V0 < V1 < V2 < V3 (V)."""
    v = _finite(levels_v, "rlm levels", 4)
    if not (v[0] < v[1] < v[2] < v[3]):
        raise MeasureError(f"rlm: levels must rise with L (V0 < V1 < V2 < V3): {v}")
    vmid = (v[0] + v[3]) / 2
    es1 = (v[1] - vmid) / (v[0] - vmid)
    es2 = (v[2] - vmid) / (v[3] - vmid)
    return Rlm(es1=float(es1), es2=float(es2), rlm=float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)), vmid_v=float(vmid))


# ---------------------------------------------------------------- impedances and return loss

def z_matrix(v_p_inj_p: complex, v_n_inj_p: complex, v_p_inj_n: complex, v_n_inj_n: complex,
             i_inj_a: float = 1.0) -> np.ndarray:
    """Z (ohm) from two ac runs, each with a current i_inj_a into one pad and none into the
    other: Z11 = v_p / i with the current into p, Z21 = v_n / i, Z12 = v_p / i and
    Z22 = v_n / i with the current into n."""
    vals = [v_p_inj_p, v_n_inj_p, v_p_inj_n, v_n_inj_n]
    try:
        arr = np.asarray(vals, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError(f"z_matrix: not numbers: {vals!r}")
    if not np.all(np.isfinite(arr)) or not math.isfinite(i_inj_a) or i_inj_a == 0:
        raise MeasureError(f"z_matrix: not finite or zero current: {vals!r}, {i_inj_a}")
    return np.array([[arr[0], arr[2]], [arr[1], arr[3]]]) / i_inj_a


def sdd11(z: np.ndarray, z0_ohm: float = 50.0) -> complex:
    """Differential reflection Sdd11 = (S11 - S12 - S21 + S22) / 2 of a two-port Z (ohm),
    S = (Z - Z0 I)(Z + Z0 I)^-1 with Z0 per single-ended port (100 ohm differential at 50)."""
    z = np.asarray(z, dtype=complex)
    if z.shape != (2, 2) or not np.all(np.isfinite(z)):
        raise MeasureError(f"sdd11: not a finite 2 x 2 impedance matrix: {z!r}")
    if not (z0_ohm > 0 and math.isfinite(z0_ohm)):
        raise MeasureError(f"sdd11: reference impedance {z0_ohm}")
    eye2 = np.eye(2)
    s = (z - z0_ohm * eye2) @ np.linalg.inv(z + z0_ohm * eye2)
    return complex((s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2)


def return_loss_db(gamma: complex) -> float:
    """RL = -20 log10 abs(gamma) (dB); a reflection of zero has no finite return loss and is
    refused, as is one above 1 in magnitude (a passive port cannot give it)."""
    g = complex(gamma)
    if not (math.isfinite(g.real) and math.isfinite(g.imag)):
        raise MeasureError(f"return_loss_db: not finite: {gamma!r}")
    mag = abs(g)
    if mag == 0 or mag > 1 + 1e-9:
        raise MeasureError(f"return_loss_db: reflection magnitude {mag} outside (0, 1]")
    return -20.0 * math.log10(mag)


def worst_in_window(values: dict, low: float, high: float) -> tuple[str, float]:
    """The entry of ``values`` (name -> number) farthest outside, or nearest the edge of, the
    window [low, high]: the one with the largest distance from the window's centre relative
    to its half-width. Returns (name, value)."""
    if not values:
        raise MeasureError("worst_in_window: no values")
    if not (high > low):
        raise MeasureError(f"worst_in_window: window [{low}, {high}]")
    mid, half = (low + high) / 2, (high - low) / 2
    best_name, best_val, best_dist = None, None, -1.0
    for name, val in values.items():
        x = float(val)
        if not math.isfinite(x):
            raise MeasureError(f"worst_in_window: {name} = {val} is not finite")
        d = abs(x - mid) / half
        if d > best_dist:
            best_name, best_val, best_dist = name, x, d
    return best_name, best_val


@dataclass(frozen=True)
class CodeChoice:
    code: int           # the code taken
    z_ohm: float        # its impedance (ohm)


def nearest_code(z_by_code: dict, target_ohm: float, n_codes: int) -> CodeChoice:
    """The code c of 0 .. n_codes - 1 whose impedance z_by_code[c] (ohm) is nearest target_ohm:
    min over c of abs(z_c - target_ohm), the lower code on a tie. Every code of the range
    must be there once, with a finite impedance above zero: a sweep with a gap is refused
    rather than searched."""
    if not (isinstance(n_codes, int) and n_codes > 0):
        raise MeasureError(f"nearest_code: {n_codes!r} codes")
    if not (isinstance(target_ohm, (int, float)) and math.isfinite(target_ohm) and target_ohm > 0):
        raise MeasureError(f"nearest_code: target {target_ohm!r}")
    keys = sorted(z_by_code, key=repr)
    if not all(isinstance(k, int) and not isinstance(k, bool) for k in keys) \
            or sorted(keys) != list(range(n_codes)):
        raise MeasureError(f"nearest_code: codes {keys}, not 0 .. {n_codes - 1}")
    best = None
    for c in range(n_codes):
        try:
            z = float(z_by_code[c])
        except (TypeError, ValueError):
            raise MeasureError(f"nearest_code: code {c}: not a number: {z_by_code[c]!r}")
        if not (math.isfinite(z) and z > 0):
            raise MeasureError(f"nearest_code: code {c}: impedance {z}")
        if best is None or abs(z - target_ohm) < abs(best.z_ohm - target_ohm):
            best = CodeChoice(code=c, z_ohm=z)
    return best


# ---------------------------------------------------------------- settle time

def settle_time_s(t_s, v, t0_s: float, final_v: float, tol_frac: float) -> float:
    """Time from t0_s until v stays within tol_frac x abs(final_v) of final_v to the end of
    the record: the last sample after t0_s outside the band, interpolated to the band's edge.
    The record must end inside the band (else the wave has not settled) and must start at or
    before t0_s. Returns 0 if it never leaves the band after t0_s."""
    t = _finite(t_s, "settle time axis")
    x = _finite(v, "settle waveform")
    if t.size != x.size or t.size < 3:
        raise MeasureError(f"settle: {t.size} times and {x.size} values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("settle: time axis not rising")
    if not (math.isfinite(final_v) and final_v != 0 and 0 < tol_frac < 1):
        raise MeasureError(f"settle: final value {final_v}, tolerance {tol_frac}")
    if not (t[0] <= t0_s < t[-1]):
        raise MeasureError(f"settle: t0 {t0_s} outside the record [{t[0]}, {t[-1]}]")
    band = tol_frac * abs(final_v)
    err = np.abs(x - final_v)
    if err[-1] > band:
        raise MeasureError(f"settle: the record ends {err[-1]:.4g} from the final value, "
                           f"outside the band of {band:.4g}")
    after = np.nonzero(t >= t0_s)[0]
    outside = after[err[after] > band]
    if outside.size == 0:
        return 0.0
    k = outside[-1]                      # last sample outside; k + 1 is inside
    # interpolate where the error crosses the band between samples k and k + 1
    e0, e1 = err[k], err[k + 1]
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(t[k] + frac * (t[k + 1] - t[k]) - t0_s)
