"""Assembles the AMI model's tables (ami/tl_tables.h) from the ami_tables bench's runs.

Reads the corner files that benches/ami_tables.py writes (``ami_tables_<corner>.json``, one per
signoff run at tt, ss and ff; `make ami-tables` copies them to build/ami_tables/), and the IBIS
file (ibis/trimlevel.ibs) whose buffer carries the analog edge and the pad, and writes the header
(plain C++17, constexpr arrays in namespace tl_tables, corners in the order typ (tt), min (ss),
max (ff); its format is written in its own first lines, FORMAT below). Any corner missing, a
garbled file, grids that differ between corners or lack the reference codes, a tap table whose
code 0 is not 0, a wake envelope that does not end within 2 % of 1, or a residual filter that
does not turn the IBIS buffer's step into the measured one stops it (exit 1) and writes nothing.

    .venv/bin/python -m ami.make_tables [--dir build/ami_tables] [--out ami/tl_tables.h]

The residual filter (the stage's measured step response less what the IBIS buffer gives):

| quantity                                      | equation                                               | name in code    | unit |
|-----------------------------------------------|--------------------------------------------------------|-----------------|------|
| measured step at the pads into 100 ohm,       | m(t), 0 before and 1 long after the step, t from the   | main_step_norm, | 1    |
| main or tap path                              | step's input edge (50 %), on a grid of STEP_DT_S       | tap_step_norm   |      |
| the IBIS buffer's step into the same load     | b(t) (tl.ami.buffer_step / its end value), t from the  | buffer_step     | 1    |
|                                               | V-t tables' t = 0                                      |                 |      |
| residual step response                        | R, with m(t) = sum_n R(t - n tau) (b[n] - b[n-1])      | residual_step   | 1    |
| its grid                                      | R_i = R(T0 + i tau), i = 0 .. N_STEP - 1; R = 0 before,| N_STEP          | 1    |
|                                               | R_{N_STEP-1} after                                     |                 |      |
| lag                                           | T0 = t50(m_main) - t50(b) - PRE_S, on the tau grid     | lag_s           | s    |
|                                               | (the same T0 for the tap: its own delay stays in R)    |                 |      |
| least squares                                 | min |A R - m|^2 + LAMBDA |D2 (R - R_0)|^2 over the fit | residual_step   | 1    |
|                                               | window T0 .. T0 + FIT_SAMPLES tau (D2: second          |                 |      |
|                                               | differences); R_0 the identity moved by the data's     |                 |      |
|                                               | delay d = t50(m) - t50(b) - T0: R_0,i = clip(i - d /   |                 |      |
|                                               | tau + 1, 0, 1) (b read linearly d later)               |                 |      |
| dc gain                                       | R scaled to end at exactly 1 (the levels carry the dc) |                 |      |
| check                                         | max |A R - m| <= FIT_TOL                               | FIT_TOL         | 1    |

The model (ami/trimlevel_model.cpp) applies R at its own sample interval dt to each held target x:
y[k] = sum_j (x[j] - x[j-1]) R((k - j) dt), R read linearly between its samples; the result is
R's lag T0 later than the transistors' response, the same for the main and the tap path.
"""

from __future__ import annotations

import os

# one BLAS thread (before numpy loads it): the residual filter's least squares is small, and the
# machine's cores run the other benches
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = (("typ", "tt"), ("min", "ss"), ("max", "ff"))
REF_MC = REF_LC = 32
N_TC = 16
WAKE_TOL = 0.02
COMMAND = "make ami-tables"
IBIS_FILE = ROOT / "ibis" / "trimlevel.ibs"

STEP_DT_S = 1e-12            # grid of the measured steps and of R (s)
N_STEP = 512                 # R's samples: 0.512 ns, past the stage's tail (0.01 % of the step at 0.5 ns, tt)
PRE_S = 20e-12               # R's first sample before its 50 % point (s)
FIT_SAMPLES = 1024           # fit window (samples of STEP_DT_S)
LAMBDA = 1e-4                # weight of R's second differences in the fit (1)
FIT_TOL = 0.005              # largest |A R - m| allowed (fraction of the step)

FORMAT = """\
// Format (read by ami/trimlevel_model.cpp, and strictly by ami/make_tables.py's read_header): C++17,
// namespace tl_tables, one constexpr declaration a line or a brace initialiser over lines, corners in
// the order of CORNER_NAME (the IBIS file's typ, min, max columns; each made at the signoff corner
// CORNER_RUN).
//   N_CORNER, CORNER_NAME[N_CORNER], CORNER_RUN[N_CORNER], Z_CODE[N_CORNER] (termination code of the runs)
//   N_MC, MC_CODE[N_MC]; N_LC, LC_CODE[N_LC]: the MSB and LSB DAC codes sampled, ascending
//   REF_MC, REF_LC: the reference codes (in the grids)
//   LEVEL_V[c][i][j][L] (V): static differential level L = 0..3 at the pads into 100 ohm, MSB code
//     MC_CODE[i], LSB code LC_CODE[j], tap code 0
//   BUFFER_SWING_V[c] (V): the IBIS buffer's static differential swing into 100 ohm (S_b); GetWave's
//     output is pad volts over S_b, so that the analog channel built from the IBIS file gives volts
//   N_TC, TAP_V[c][k][L] (V): the tap's static part at tap code k when the previous level is L
//   N_STEP, STEP_DT_S, MAIN_STEP[c][i], TAP_STEP[c][i] (1): the residual filters' step responses,
//     sample i at i STEP_DT_S, 0 before, their last sample (1 for MAIN_STEP) after
//   MAIN_EDGE_S[c], TAP_EDGE_S[c], TAP_DELAY_S[c] (s): the measured steps' 20-80 % times and the tap's
//     50 % crossing less the main's, each against its own input edge (figures of the run)
//   N_WAKE, WAKE_DT_S, WAKE_ENV[c][k] (1): level 3 after sleep falls over its awake value, at k WAKE_DT_S
//   WAKE_SETTLE_S[c] (s): that level's 2 % settle time"""


class TablesError(SystemExit):
    """A corner file, an IBIS file or a header that cannot be assembled or read."""

    def __init__(self, msg: str):
        super().__init__(f"make_tables: {msg}")


def _num(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise TablesError(f"{what} is not a finite number: {x!r}")
    return float(x)


def _array(x, shape: tuple, what: str) -> list:
    """A nested list of finite numbers of exactly ``shape``."""
    if not shape:
        return _num(x, what)
    if not isinstance(x, list) or len(x) != shape[0]:
        raise TablesError(f"{what}: expected {shape[0]} entries, got "
                          f"{len(x) if isinstance(x, list) else type(x).__name__}")
    return [_array(e, shape[1:], f"{what}[{k}]") for k, e in enumerate(x)]


def _codes(x, what: str) -> list[int]:
    if (not isinstance(x, list) or not x
            or not all(isinstance(c, int) and not isinstance(c, bool) and 0 <= c <= 63 for c in x)):
        raise TablesError(f"{what}: not a list of codes 0..63: {x!r}")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise TablesError(f"{what}: codes not ascending: {x}")
    return x


def load_corner(path: Path, corner: str) -> dict:
    """One corner file, checked field by field."""
    if not path.is_file():
        raise TablesError(f"no tables of corner {corner} ({path})")
    try:
        d = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise TablesError(f"{path} is garbled: {err}")
    return load_corner_dict(d, corner, path)


def load_corner_dict(d, corner: str, path: Path = Path("(the bench's tables)")) -> dict:
    """A corner's tables as the bench writes them (a dict), checked field by field."""
    if not isinstance(d, dict):
        raise TablesError(f"{path} does not hold an object")
    need = ["bench", "corner", "commit", "z_code", "mc_codes", "lc_codes", "level_v", "tap_v",
            "main_edge_s", "tap_edge_s", "tap_delay_s", "step_dt_s", "main_step_norm", "tap_step_norm",
            "step_pre_s", "wake_dt_s", "wake_env", "wake_settle_s"]
    missing = [k for k in need if k not in d]
    if missing:
        raise TablesError(f"{path} lacks {missing}")
    if d["corner"] != corner:
        raise TablesError(f"{path} holds corner {d['corner']!r}, not {corner}")
    z = d["z_code"]
    if not (isinstance(z, int) and not isinstance(z, bool) and 0 <= z <= 31):
        raise TablesError(f"{path}: z_code {z!r} is not a code 0..31")
    mc = _codes(d["mc_codes"], f"{path.name} mc_codes")
    lc = _codes(d["lc_codes"], f"{path.name} lc_codes")
    if REF_MC not in mc or REF_LC not in lc:
        raise TablesError(f"{path}: the grid lacks the reference codes {REF_MC} / {REF_LC}")
    level = _array(d["level_v"], (len(mc), len(lc), 4), f"{path.name} level_v")
    tap = _array(d["tap_v"], (N_TC, 4), f"{path.name} tap_v")
    if any(v != 0 for v in tap[0]):
        raise TablesError(f"{path}: tap_v at code 0 is {tap[0]}, not 0")
    for k in ("main_edge_s", "tap_edge_s", "wake_dt_s", "wake_settle_s", "step_pre_s"):
        if _num(d[k], f"{path.name} {k}") <= 0:
            raise TablesError(f"{path}: {k} = {d[k]} is not positive")
    _num(d["tap_delay_s"], f"{path.name} tap_delay_s")
    if _num(d["step_dt_s"], f"{path.name} step_dt_s") != STEP_DT_S:
        raise TablesError(f"{path}: step_dt_s = {d['step_dt_s']} s, not the grid's {STEP_DT_S} s")
    steps = {}
    for k in ("main_step_norm", "tap_step_norm"):
        x = d[k]
        if not isinstance(x, list) or len(x) < FIT_SAMPLES:
            raise TablesError(f"{path}: {k} is not a list of at least {FIT_SAMPLES} samples")
        steps[k] = _array(x, (len(x),), f"{path.name} {k}")
        if abs(steps[k][0]) > 0.01 or abs(steps[k][-1] - 1) > 0.01:
            raise TablesError(f"{path}: {k} runs from {steps[k][0]:.4f} to {steps[k][-1]:.4f}, not 0 to 1")
    env = d["wake_env"]
    if not isinstance(env, list) or len(env) < 2:
        raise TablesError(f"{path}: wake_env is not a list of samples")
    env = _array(env, (len(env),), f"{path.name} wake_env")
    if abs(env[-1] - 1) > WAKE_TOL:
        raise TablesError(f"{path}: the wake envelope ends at {env[-1]:.4f}, not within 2 % of 1")
    out = dict(d)
    out.update(level_v=level, tap_v=tap, wake_env=env, **steps)
    return out


# ---------------------------------------------------------------- the residual filter

@dataclass(frozen=True)
class Residual:
    """R of one path (see the module's docstring)."""
    step: np.ndarray                 # R_i, i = 0 .. N_STEP - 1 (1)
    lag_s: float                     # T0 (s)
    fit_error: float                 # max |A R - m| (1)


def buffer_step(column: str, ibs: Path = IBIS_FILE, n: int = FIT_SAMPLES + N_STEP) -> np.ndarray:
    """b[n]: the IBIS buffer's differential step into 100 ohm over its end value, on STEP_DT_S."""
    from tl import ami
    try:
        b = ami.buffer_step(ami.ibis_buffer(column, Path(ibs)), STEP_DT_S, n)
    except ami.AmiError as err:
        raise TablesError(f"the IBIS buffer of column {column}: {err}")
    return b / b[-1]


def t50(y: np.ndarray, t0: float = 0.0) -> float:
    """The first 50 % crossing of a 0 -> 1 step on STEP_DT_S from t0 (s)."""
    y = np.asarray(y, float)
    k = np.flatnonzero((y[:-1] < 0.5) & (y[1:] >= 0.5))
    if k.size == 0:
        raise TablesError("a step that never crosses 50 %")
    i = int(k[0])
    return t0 + (i + (0.5 - y[i]) / (y[i + 1] - y[i])) * STEP_DT_S


def lag_of(main_norm, pre_s: float, b: np.ndarray) -> float:
    """T0 = t50(m_main) - t50(b) - PRE_S, on the STEP_DT_S grid (s)."""
    return round((t50(main_norm, -pre_s) - t50(b) - PRE_S) / STEP_DT_S) * STEP_DT_S


def residual_step(m_norm, pre_s: float, b: np.ndarray, lag_s: float) -> Residual:
    """R of a measured step m (0 -> 1 on STEP_DT_S, its first sample pre_s before its input edge)
    over the IBIS buffer's step b: the least-squares fit of the module's docstring, regularised
    towards R_0, the identity moved by the data's own delay d = t50(m) - t50(b) - T0 (b read
    linearly d later: R_0,i = clip(i - d / tau + 1, 0, 1)), so that a measured step that is the
    buffer's own gives R = R_0."""
    m_norm, b = np.asarray(m_norm, float), np.asarray(b, float)
    nb, L, K = b.size, N_STEP, FIT_SAMPLES
    tj = lag_s + np.arange(K) * STEP_DT_S
    tm = -pre_s + np.arange(m_norm.size) * STEP_DT_S
    if tj[0] < tm[0] or tj[-1] > tm[-1]:
        raise TablesError(f"the measured step ({tm[0]:.3g} .. {tm[-1]:.3g} s) does not cover the fit window "
                          f"({tj[0]:.3g} .. {tj[-1]:.3g} s)")
    mj = np.interp(tj, tm, m_norm)
    db = np.diff(np.concatenate([[0.0], b]))
    j = np.arange(K)
    a = np.zeros((K, L))
    for i in range(L - 1):
        n = j - i
        ok = (n >= 0) & (n < nb)
        a[ok, i] = db[n[ok]]
    n = j - (L - 1)
    a[:, L - 1] = np.where(n >= 0, b[np.clip(n, 0, nb - 1)], 0.0)
    delay = t50(m_norm, -pre_s) - t50(b) - lag_s               # where R's 50 % point belongs (s)
    r0 = np.clip((np.arange(L) * STEP_DT_S - delay) / STEP_DT_S + 1.0, 0.0, 1.0)   # b moved by delay
    d2 = np.diff(np.eye(L), 2, axis=0)
    reg = LAMBDA * d2.T @ d2
    r = r0 + np.linalg.solve(a.T @ a + reg, a.T @ (mj - a @ r0))
    err = float(np.max(np.abs(a @ r - mj)))
    if not np.all(np.isfinite(r)) or err > FIT_TOL or not abs(r[-1] - 1) < 0.05:
        raise TablesError(f"the residual filter does not turn the IBIS buffer's step into the measured one: "
                          f"largest error {err * 100:.2f} % of the step, end value {r[-1]:.4f}")
    return Residual(step=r / r[-1], lag_s=float(lag_s), fit_error=err)


def model_step(r_step: np.ndarray, b: np.ndarray, n: int) -> np.ndarray:
    """The model's step at the pads into 100 ohm, R through the buffer: y[k] = sum_j R_{k-j} (b[j] - b[j-1]),
    R held at its last sample past its end (n samples of STEP_DT_S from T0)."""
    r = np.concatenate([np.asarray(r_step, float), np.full(max(0, n - len(r_step)), r_step[-1])])[:n]
    db = np.diff(np.concatenate([[0.0], np.asarray(b, float)]))[:n]
    return np.convolve(db, r)[:n]


# ---------------------------------------------------------------- one column of the tables

@dataclass(frozen=True)
class Column:
    """What the header holds of one corner column."""
    column: str                      # typ, min, max
    run: dict                        # the corner file
    level_v: np.ndarray              # [N_MC][N_LC][4] (V)
    tap_v: np.ndarray                # [N_TC][4] (V)
    buffer_swing_v: float            # S_b (V)
    main: Residual
    tap: Residual
    wake_env: np.ndarray             # (1)
    ibis_id: str                     # the IBIS file the residual was made against


def ibis_id(ibs: Path = IBIS_FILE) -> str:
    """The IBIS file's name, the commit its first lines name (the run that made it: "commit X")
    and the first 12 hex digits of its sha256."""
    ibs = Path(ibs)
    if not ibs.is_file():
        raise TablesError(f"no IBIS file {ibs}")
    data = ibs.read_bytes()
    head = " ".join(ln.lstrip("| ").strip() for ln in data.decode(errors="replace").splitlines()[:5])
    m = re.search(r"commit ([0-9a-f]{7,40}\S*?)[.;,)]?(\s|$)", head)
    run = f"made at commit {m.group(1)}" if m else "no commit named in its first lines"
    return f"{ibs.name} (sha256 {hashlib.sha256(data).hexdigest()[:12]}, {run})"


def column_tables(run: dict, column: str, ibs: Path = IBIS_FILE) -> Column:
    """The header's column of one corner file, the residual filters made against the IBIS file."""
    from tl import ami
    try:
        swing = ami.ibis_buffer(column, Path(ibs)).swing_v
    except ami.AmiError as err:
        raise TablesError(f"the IBIS buffer of column {column}: {err}")
    b = buffer_step(column, ibs)
    lag = lag_of(run["main_step_norm"], run["step_pre_s"], b)
    main = residual_step(run["main_step_norm"], run["step_pre_s"], b, lag)
    tap = residual_step(run["tap_step_norm"], run["step_pre_s"], b, lag)
    return Column(column=column, run=run, level_v=np.array(run["level_v"], float),
                  tap_v=np.array(run["tap_v"], float), buffer_swing_v=float(swing), main=main, tap=tap,
                  wake_env=np.array(run["wake_env"], float), ibis_id=ibis_id(ibs))


# ---------------------------------------------------------------- the header

def fmt(x: float) -> str:
    """A double literal: exactly 0.0 for zero, else 10 significant digits."""
    if x == 0:
        return "0.0"
    s = f"{x:.10g}"
    return s if any(c in s for c in ".en") else s + ".0"


def nested(x, indent: str = "  ") -> str:
    """A C++ brace initialiser of a nested list of numbers."""
    if isinstance(x, np.ndarray):
        x = x.tolist()
    if not isinstance(x, list):
        return fmt(x)
    if not x or not isinstance(x[0], (list, np.ndarray)):
        return "{" + ", ".join(fmt(v) for v in x) + "}"
    inner = (",\n" + indent + " ").join(nested(e, indent + " ") for e in x)
    return "{" + inner + "}"


def _grid_text(codes: list[int]) -> str:
    steps = {b - a for a, b in zip(codes, codes[1:])}
    if len(steps) == 1:
        return f"{codes[0]}..{codes[-1]} step {steps.pop()}"
    return ", ".join(str(c) for c in codes)


def header_text(cols: list[Column]) -> str:
    runs = [c.run for c in cols]
    mc, lc = runs[0]["mc_codes"], runs[0]["lc_codes"]
    n_wake = len(runs[0]["wake_env"])
    dt = runs[0]["wake_dt_s"]
    for r in runs[1:]:
        if r["mc_codes"] != mc or r["lc_codes"] != lc:
            raise TablesError(f"corner {r['corner']}: code grid {r['mc_codes']} x {r['lc_codes']} "
                              f"differs from {runs[0]['corner']}'s {mc} x {lc}")
        if len(r["wake_env"]) != n_wake or r["wake_dt_s"] != dt:
            raise TablesError(f"corner {r['corner']}: wake sampling {len(r['wake_env'])} x "
                              f"{r['wake_dt_s']} s differs from {runs[0]['corner']}'s {n_wake} x {dt} s")
    names = ", ".join(run for _, run in CORNERS)
    lines = [f"// Generated by ami/make_tables.py ({COMMAND}) from transistor runs of the output stage "
             f"(bench ami_tables, benches/ami_tables.py, at {names}) and the IBIS file {cols[0].ibis_id}; "
             "do not edit.",
             "// Runs (signoff sim signoff/trimlevel.toml ami_tables --corner C; the output stage: tx_idac x 3,"
             " tx_drv as signoff gives it, tx_esd x 2, 100 ohm between the bench pads):"]
    for c in cols:
        r = c.run
        cond = ""
        if all(k in r for k in ("process", "vdd", "vcc", "temp")):
            cond = f" (process {r['process']}, vdd {r['vdd']:g} V, vcc {r['vcc']:g} V, {r['temp']:g} C)"
        cpu = r.get("cpu_s")
        cpu_text = f", ngspice CPU {sum(cpu.values()):.0f} s" if isinstance(cpu, dict) else ""
        solvers = r.get("solvers")
        solver_text = ""
        if isinstance(solvers, dict):
            sparse = [k for k, v in solvers.items() if v != "klu"]
            solver_text = (f", {', '.join(sparse)} under Sparse 1.3 (not solved under KLU)" if sparse
                           else ", every session under KLU")
        sup = r.get("tap_superposition_v")
        sup_text = (f", tap superposition error (main level 0 against 3) {sup * 1e3:.3f} mV at most"
                    if isinstance(sup, (int, float)) else "")
        lines.append(f"//   bench {r['bench']}, corner {r['corner']}{cond}: z code {r['z_code']}, MSB codes "
                     f"{_grid_text(r['mc_codes'])}, LSB codes {_grid_text(r['lc_codes'])}, reference "
                     f"{REF_MC} / {REF_LC}, edge run at tap code {r.get('tap_edge_code', '?')}, wake at level "
                     f"{r.get('wake_level', '?')}; commit {r['commit']}{cpu_text}{solver_text}{sup_text}; residual filters: "
                     f"lag {c.main.lag_s * 1e12:.0f} ps, fit within {c.main.fit_error * 100:.3f} % (main) and "
                     f"{c.tap.fit_error * 100:.3f} % (tap) of the step")
    lines += ["// Each run: LEVEL_V and TAP_V from dc sweeps through every static point (sessions ami_static_lev0 ..",
              "// ami_static_lev3 and ami_static_tap, under KLU, or Sparse 1.3 where a session did not solve under KLU);",
              "// the steps from one transient at the reference codes (main inputs, then tap inputs, level 0 -> 3,",
              "// 25 ps edges through 150 ohm, the tap at the edge run's code; ami_edge), MAIN_STEP and TAP_STEP",
              "// the residual filters that make the IBIS buffer's step into 100 ohm the measured one (the least",
              "// squares of ami/make_tables.py); the wake from the wake bench's deck with tx_bias, level 3 alone,",
              "// at the reference codes and the corner's z (ami_wake).",
              FORMAT,
              "#pragma once", "", "namespace tl_tables {",
              "constexpr int N_CORNER = 3;                                  // 0 typ, 1 min, 2 max",
              "constexpr const char *CORNER_NAME[N_CORNER] = {" + ", ".join(f'"{n}"' for n, _ in CORNERS) + "};",
              "constexpr const char *CORNER_RUN[N_CORNER] = {" + ", ".join(f'"{r}"' for _, r in CORNERS)
              + "};   // signoff corner of each column",
              "constexpr int Z_CODE[N_CORNER] = {" + ", ".join(str(r["z_code"]) for r in runs)
              + "};                      // termination code held in every run of that corner",
              f"constexpr int N_MC = {len(mc)}; constexpr int MC_CODE[N_MC] = {{{', '.join(map(str, mc))}}};",
              f"constexpr int N_LC = {len(lc)}; constexpr int LC_CODE[N_LC] = {{{', '.join(map(str, lc))}}};",
              f"constexpr int REF_MC = {REF_MC}, REF_LC = {REF_LC};",
              "constexpr double LEVEL_V[N_CORNER][N_MC][N_LC][4] = " + nested([c.level_v for c in cols]) + ";",
              "constexpr double BUFFER_SWING_V[N_CORNER] = {" + ", ".join(fmt(c.buffer_swing_v) for c in cols) + "};",
              f"constexpr int N_TC = {N_TC};",
              "constexpr double TAP_V[N_CORNER][N_TC][4] = " + nested([c.tap_v for c in cols]) + ";",
              f"constexpr int N_STEP = {N_STEP}; constexpr double STEP_DT_S = {fmt(STEP_DT_S)};",
              "constexpr double MAIN_STEP[N_CORNER][N_STEP] = " + nested([c.main.step for c in cols]) + ";",
              "constexpr double TAP_STEP[N_CORNER][N_STEP] = " + nested([c.tap.step for c in cols]) + ";",
              "constexpr double MAIN_EDGE_S[N_CORNER] = {" + ", ".join(fmt(r["main_edge_s"]) for r in runs) + "};",
              "constexpr double TAP_EDGE_S[N_CORNER] = {" + ", ".join(fmt(r["tap_edge_s"]) for r in runs) + "};",
              "constexpr double TAP_DELAY_S[N_CORNER] = {" + ", ".join(fmt(r["tap_delay_s"]) for r in runs) + "};",
              f"constexpr int N_WAKE = {n_wake}; constexpr double WAKE_DT_S = {fmt(dt)};",
              "constexpr double WAKE_ENV[N_CORNER][N_WAKE] = " + nested([c.wake_env for c in cols]) + ";",
              "constexpr double WAKE_SETTLE_S[N_CORNER] = {" + ", ".join(fmt(r["wake_settle_s"]) for r in runs) + "};",
              "}  // namespace tl_tables", ""]
    return "\n".join(lines)


def assemble(in_dir: Path, ibs: Path = IBIS_FILE) -> str:
    cols = [column_tables(load_corner(in_dir / f"ami_tables_{run}.json", run), name, ibs) for name, run in CORNERS]
    return header_text(cols)


# ---------------------------------------------------------------- reading a header back

INT_SCALARS = ("N_CORNER", "N_MC", "N_LC", "REF_MC", "REF_LC", "N_TC", "N_STEP", "N_WAKE")
DOUBLE_SCALARS = ("STEP_DT_S", "WAKE_DT_S")
ARRAYS = {   # name: shape in terms of the scalars
    "Z_CODE": ("N_CORNER",), "MC_CODE": ("N_MC",), "LC_CODE": ("N_LC",),
    "LEVEL_V": ("N_CORNER", "N_MC", "N_LC", 4), "BUFFER_SWING_V": ("N_CORNER",),
    "TAP_V": ("N_CORNER", "N_TC", 4), "MAIN_STEP": ("N_CORNER", "N_STEP"), "TAP_STEP": ("N_CORNER", "N_STEP"),
    "MAIN_EDGE_S": ("N_CORNER",), "TAP_EDGE_S": ("N_CORNER",), "TAP_DELAY_S": ("N_CORNER",),
    "WAKE_ENV": ("N_CORNER", "N_WAKE"), "WAKE_SETTLE_S": ("N_CORNER",),
}
STRINGS = ("CORNER_NAME", "CORNER_RUN")


def _braces(text: str, what: str):
    """A nested list from a C++ brace initialiser of numbers."""
    tokens = re.findall(r"\{|\}|,|[^\s{},]+", text)
    pos = 0

    def value():
        nonlocal pos
        if pos >= len(tokens):
            raise TablesError(f"header: {what} ends early")
        tok = tokens[pos]
        if tok == "{":
            pos += 1
            out = []
            while True:
                if pos < len(tokens) and tokens[pos] == "}":
                    pos += 1
                    return out
                out.append(value())
                if pos < len(tokens) and tokens[pos] == ",":
                    pos += 1
                elif pos < len(tokens) and tokens[pos] == "}":
                    continue
                else:
                    raise TablesError(f"header: {what}: ',' or '}}' expected")
        pos += 1
        try:
            return float(tok)
        except ValueError:
            raise TablesError(f"header: {what}: {tok!r} is not a number")

    v = value()
    if pos != len(tokens):
        raise TablesError(f"header: {what}: text after the initialiser")
    return v


def read_header(path: Path) -> dict:
    """Every table of a header in FORMAT, each checked against its declared shape: scalars as
    numbers, arrays as numpy arrays, CORNER_NAME and CORNER_RUN as lists of strings. A missing
    file, declaration or entry, a garbled number or a shape that differs fails."""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"no tables header {path}")
    body = "\n".join(ln.split("//", 1)[0] for ln in path.read_text(errors="replace").splitlines())
    start = body.find("namespace tl_tables")
    open_, close = body.find("{", start), body.rfind("}")
    if start < 0 or open_ < 0 or close < open_:
        raise TablesError(f"{path}: no namespace tl_tables {{ ... }}")
    inner = body[open_ + 1:close]
    decls = {}
    for stmt in inner.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        for part in re.split(r",\s*(?=[A-Z_]+\s*=)", stmt) if stmt.startswith("constexpr int") else [stmt]:
            d = re.fullmatch(r"(?:constexpr\s+(?:int|double|const\s+char\s*\*)\s*)?([A-Z_]+)\s*((?:\[[^\]]+\])*)\s*=\s*(.+)",
                             part.strip())
            if not d:
                raise TablesError(f"{path}: a declaration not read: {part.strip()[:80]!r}")
            if d.group(1) in decls:
                raise TablesError(f"{path}: {d.group(1)} declared twice")
            decls[d.group(1)] = d.group(3)
    out = {}
    for k in INT_SCALARS:
        if k not in decls or not re.fullmatch(r"\d+", decls[k].strip()):
            raise TablesError(f"{path}: {k} missing or not an integer")
        out[k] = int(decls[k])
    for k in DOUBLE_SCALARS:
        if k not in decls:
            raise TablesError(f"{path}: {k} missing")
        out[k] = _braces(decls[k], k)
        if not isinstance(out[k], float) or not out[k] > 0:
            raise TablesError(f"{path}: {k} is not a positive number")
    for k in STRINGS:
        if k not in decls:
            raise TablesError(f"{path}: {k} missing")
        names = re.findall(r'"([^"]*)"', decls[k])
        if len(names) != out["N_CORNER"]:
            raise TablesError(f"{path}: {k} holds {len(names)} names, not N_CORNER")
        out[k] = names
    for k, shape in ARRAYS.items():
        if k not in decls:
            raise TablesError(f"{path}: {k} missing")
        want = tuple(out[s] if isinstance(s, str) else s for s in shape)
        arr = _array(_braces(decls[k], k), want, f"{path.name} {k}")
        out[k] = np.array(arr, float)
    return out


# ---------------------------------------------------------------- a fresh column against the committed one

@dataclass(frozen=True)
class Change:
    """The largest difference between a fresh column and the committed one, in % of the reference swing."""
    pct: float
    table: str                       # the table that holds it
    entry: str                       # its entry


def table_change(fresh: Column, committed: dict, ibs: Path = IBIS_FILE) -> Change:
    """Largest |fresh - committed| over the column's tables, in % of the fresh reference swing
    S_ref (level 3 - level 0 at the reference codes): LEVEL_V and TAP_V in volts over S_ref;
    the model's steps at the pads (each path's R through the IBIS buffer's step into 100 ohm,
    model_step) and BUFFER_SWING_V's ratio as fractions of the swing; WAKE_ENV times level 3's
    awake value over S_ref. A grid, code or length that differs fails: the tables are then not
    comparable (regenerate them)."""
    run = fresh.run
    if fresh.column not in committed["CORNER_NAME"]:
        raise TablesError(f"the committed header has no column {fresh.column}")
    c = committed["CORNER_NAME"].index(fresh.column)
    if committed["CORNER_RUN"][c] != run["corner"]:
        raise TablesError(f"the committed column {fresh.column} is of corner {committed['CORNER_RUN'][c]}, "
                          f"not {run['corner']}")
    for name, mine, theirs in (("MC_CODE", run["mc_codes"], committed["MC_CODE"]),
                               ("LC_CODE", run["lc_codes"], committed["LC_CODE"]),
                               ("Z_CODE", [run["z_code"]], [committed["Z_CODE"][c]]),
                               ("N_STEP", [N_STEP], [committed["N_STEP"]]),
                               ("STEP_DT_S", [STEP_DT_S], [committed["STEP_DT_S"]]),
                               ("N_WAKE", [len(run["wake_env"])], [committed["N_WAKE"]]),
                               ("WAKE_DT_S", [run["wake_dt_s"]], [committed["WAKE_DT_S"]])):
        if list(np.asarray(mine, float)) != list(np.asarray(theirs, float)):
            raise TablesError(f"{name} of the committed header ({list(theirs)}) differs from the fresh run's "
                              f"({list(mine)}): the tables are not comparable (make ami-tables)")
    i, j = run["mc_codes"].index(REF_MC), run["lc_codes"].index(REF_LC)
    s_ref = float(fresh.level_v[i, j, 3] - fresh.level_v[i, j, 0])
    if not s_ref > 0:
        raise TablesError(f"the fresh reference swing is {s_ref:g} V")
    b = buffer_step(fresh.column, ibs)
    n = FIT_SAMPLES
    awake = abs(float(run.get("wake_awake_v", fresh.level_v[i, j, 3])))
    pairs = {
        "LEVEL_V": (fresh.level_v / s_ref, committed["LEVEL_V"][c] / s_ref),
        "TAP_V": (fresh.tap_v / s_ref, committed["TAP_V"][c] / s_ref),
        "BUFFER_SWING_V": (np.array([1.0]), np.array([committed["BUFFER_SWING_V"][c] / fresh.buffer_swing_v])),
        "MAIN_STEP": (model_step(fresh.main.step, b, n), model_step(committed["MAIN_STEP"][c], b, n)),
        "TAP_STEP": (model_step(fresh.tap.step, b, n), model_step(committed["TAP_STEP"][c], b, n)),
        "WAKE_ENV": (fresh.wake_env * awake / s_ref, committed["WAKE_ENV"][c] * awake / s_ref),
    }
    worst = Change(pct=-1.0, table="", entry="")
    for name, (a, b_) in pairs.items():
        d = np.abs(np.asarray(a, float) - np.asarray(b_, float)) * 100
        k = int(np.argmax(d))
        if not np.isfinite(d).all():
            raise TablesError(f"{name}: a difference that is not finite")
        if d.flat[k] > worst.pct:
            idx = np.unravel_index(k, d.shape)
            worst = Change(pct=float(d.flat[k]), table=name, entry=f"{name}[{fresh.column}]" + "".join(f"[{x}]" for x in idx))
    return worst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", type=Path, default=ROOT / "build" / "ami_tables",
                    help="folder of the corner files ami_tables_<corner>.json")
    ap.add_argument("--out", type=Path, default=ROOT / "ami" / "tl_tables.h")
    ap.add_argument("--ibis", type=Path, default=IBIS_FILE, help="the IBIS file whose buffer the residual is made against")
    args = ap.parse_args(argv)
    text = assemble(args.dir, args.ibis)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"make_tables: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
