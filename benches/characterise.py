"""Block characterisation at one corner: the plant parameter file and the link model's own.

Runs inside the command benches that need it (``model``, later ``lane``), at the corner that
signoff gives: every deck includes ``$SIGNOFF_HEADER`` (the corner's models) and
``$SIGNOFF_NETLIST`` (the cells) and runs in the bench's own folder. Nothing is cached and no
result is shared between benches.

Decks (each small; the output side is the lane's stage ``drv`` of tx_slice: tx_bias, the three
tx_idac, tx_drv, tx_coil and both tx_esd, with the channel and the bench receiver of benches/lib.py):

| deck              | analysis                   | gives                                              |
|-------------------|----------------------------|----------------------------------------------------|
| char_chdc.sp      | op of the channel alone    | its DC resistance a side, which stands for it in char_static.sp |
| char_static.sp    | one dc sweep of a point index (every code bit and data input a bench source of it; KLU) | static levels of tx_drv's pads, drv_p and drv_n (the coils' stage side, the nodes tx_sense reads), against mc, lc, z (``pad_p_*_v``, ``pad_n_*_v``), the additive model's error at mixed codes, far-end static levels at the model's codes |
| char_cal.sp       | dc sweep                   | tx_ladder's taps, tap k as tx_sense loads it while it reads level k (sel 2 + k), and tx_zrep's rep (against z) and ext read through tx_sense (sel 1) |
| char_sense.sp     | transient, 820 ns          | the sense path's settling after a change of sel and of swap, into tx_cmp |
| char_settle.sp    | transient, 550 ns (KLU)    | wake (sleep high -> low), a DAC code step, a z step |
| char_cmp.sp       | ``.noise``, ``.ac`` and a transient of tx_cmp at four common modes | the comparator's decision time and input noise (``cmp_decision_ns``, ``cmp_noise_v_rms``) |
| char_pulse.sp     | transient, 26 ns (KLU)     | single-UI pulse responses of the MSB, LSB, MSB-tap and LSB-tap paths at the pads (kept as ``pulse_near_v``: the aggressor lane's near end, for tl.model's crosstalk term) |
| char_transfer.sp  | op and ``.ac`` of the channel and bench receiver, ideal sources at the pads | the channel's exact transfer T(f) = V_rx / V_pad, which takes the pulses at the pads to the far end (the model's input; lib.exact_far_end) |
| char_mux.sp       | transient, tx_ckbuf + tx_mux4 (main and tap) | each slot's and each transition's delay |
| char_noise.sp     | ``.noise`` (Sparse 1.3)    | far-end noise of the output stage and the receiver termination |

Bench sources: data at D-levels (vcc, vcc - 0.3 V) through 150 ohm (a tx_sel4 output), 25 ps
edges; codes and sleep 0 / vdd through 1 kohm; reference current 100 uA with 1 Mohm across it;
the mux deck's clocks and streams as the lane's stage ``mux`` (C-levels, 25 ps, 50 ohm; D-level
streams through 500 ohm, 40 ps edges).

The static tables are the levels of tx_drv's pads on the coils' stage side (drv_p and drv_n in
tx_slice: the two nodes that tx_sense reads at sel 2 + L; the plant's pad_p and pad_n fields),
with the far-end load of the specification: the channel's
DC path and the bench receiver's 100 ohm (the lane's own load), with the tap DAC at 0. The
static deck has the channel's DC resistances in its place (char_chdc.sp): the same operating
points (compare_static, ``--compare-static``), a third of the CPU under KLU.

The comparator's noise is referred to a - b through tx_sense's gain at a level read, 0.3 (the
pads' differential at sel 2 + L; rep - ext at sel 1 has 0.4): the smaller gain, the larger
referred noise, one figure for both selects (tl.plant's approximation).

The comparator's offset spread is not simulated here (no mismatch run at the corner): it is the
calibration path's, from blk_calpath's mismatch samples (CAL_PATH_OFFSET_RUNS); at a corner
not simulated the plant file's note names it as a stated assumption, and the model parameter
file's ``plant_sources`` says what every field of the plant file stands on.

A bench that needs the plant alone (the lane's training) leaves the eye decks out
(``characterise(..., eye=False)``).
"""

from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lib
from benches.lib import (CKBUF_DELAY_S, CMP_CLK_HIGH_S, CMP_CLK_PERIOD_S, D_SWING_V,
                         DESIGN_CODES, EXT_OHM, FULLRATE_SOURCE_OHM, POINTS_PER_UI, ROOT,
                         STREAM_SOURCE_OHM, T4_S, UI_S, ZREP_IB_A, BenchError, Codes, commit_id,
                         pulse, pwl)

# POINTS_PER_UI (benches/lib.py) is also the grid of the pulse responses (64 a UI, 1.5 ps).
PULSE_PRE_UI = 2                     # UI kept before each pulse's start
PULSE_LEN_UI = 60                    # UI kept from each pulse's start: channel delay ~7 UI and the
                                     # skin-effect tail (a 22 UI window left 8 % of the MSB step out)
PULSE_GAP_UI = 64                    # UI between pulses in the pulse deck
PULSE_MAX_STEP_S = lib.MAX_STEP_S    # transient step ceiling of the pulse deck (the lane's)
MUX_SYMBOLS = 48                     # symbols through the mux deck
MUX_SKIP_UI = 12                     # first UI left out of the mux timing (clock and latch start-up)
MUX_MAX_STEP_S = 2e-12
REF_CODES = {"mc": 32, "lc": 32, "z": 16, "tc": 0}      # the contract's reference point
MIXED_CODES = [(20, 44, 8), (56, 24, 26), (40, 60, 4), (10, 12, 30), (48, 48, 16)]
CODE_STEP = (21, 42)                 # mc step of the settle deck (every bit changes)
Z_STEP = (5, 26)                     # z step of the settle deck (every bit changes)
CODE_TOL = 0.005                     # settled: within 0.5 % of the step of its final value
WAKE_TOL = 0.02                      # woken: every static level within 2 % of its final value
T_WAKE_S = 5e-9                      # sleep falls
T_CODE_S = 250e-9                    # the mc code step
T_Z_S = 400e-9                       # the z step
T_SETTLE_STOP_S = 550e-9
SETTLE_MAX_STEP_S = 0.4e-9           # settle deck's step ceiling (records every 0.1 ns): at tt (an
                                     # experiment run of the deck of `signoff sim ... model`, branch charcpu) the
                                     # settle times within 0.21 ns of a 0.2 ns ceiling's (wake 94.25
                                     # against 94.17, code 6.90 against 6.95, z 82.75 against 82.54 ns)
                                     # in 11.8 s of CPU against 20.7
NOISE_F_START_HZ = 1e6
NOISE_F_STOP_HZ = 20e9               # twice the symbol rate: above it the channel and pads leave nothing
CODE_WIDTHS = lib.CODE_WIDTHS
# The static sweep steps its point index by a quarter: the DAC code bits and the data inputs
# ramp between points, and Newton follows (tt, 64 mc codes: 8.4 s in quarter steps against 18 s
# in whole ones, which need gmin stepping at 37 of them; halves and eighths were slower; ss,
# the whole static deck: 74 s of CPU with the data stepping, 55 points through gmin stepping,
# 37 s with it ramping, 16 of them, the same levels to 2 nV). z bits step.
STATIC_SUBSTEPS = 4
# The static deck under KLU that fails (at ss it has, at every run of session 25's tree: "Timestep
# too small" at an HBT of tx_drv 65.75 points in, after 20 s) runs again under KLU in eighths
# before Sparse 1.3 (run_static_deck). At ss (the clean-clone CI run of 371c5eb, its model bench's
# deck, run alone): in eighths under KLU 46 s of CPU, against 20 s of the failed KLU run and 57 to
# 71 s under Sparse 1.3 after it; with the planted idac fault (tests/faults/circuit_idac_ref_count)
# 50 s against 20 and 320 s. Every whole point (the ones read) within 0.29 uV of Sparse 1.3's
# record, every quarter within 9.6 uV.
STATIC_SUBSTEPS_FINE = 8


def level_bits(level: int) -> tuple[int, int]:
    """(msb, lsb) of PAM4 level index L = 2 msb + lsb."""
    return level >> 1, level & 1


# ---------------------------------------------------------------- decks

def data_levels(c, bit: int) -> tuple[float, float]:
    """(v_p, v_n) of a D-level pair carrying ``bit``."""
    hi, lo = c.vcc, c.vcc - D_SWING_V
    return (hi, lo) if bit else (lo, hi)


def static_data_sources(c, level: int) -> list[str]:
    """DC data sources through 150 ohm; the taps carry the same symbol (a long run)."""
    msb, lsb = level_bits(level)
    out = []
    for name, bit in (("m", msb), ("l", lsb), ("tm", msb), ("tl", lsb)):
        for side, v in zip("pn", data_levels(c, bit)):
            out.append(f"Vd_{name}_{side} d_{name}_{side} 0 DC {v:.4f}")
            out.append(f"Rd_{name}_{side} d_{name}_{side} {name}_{side} {FULLRATE_SOURCE_OHM}")
    return out


def code_sources(c, codes: Codes, sleep: int = 0, steps: dict | None = None) -> list[str]:
    """Code bits and sleep, 0 / vdd through 1 kohm. ``steps`` maps a code name to a list of
    (time s, code) for a stepped PWL source (1 ns edges)."""
    out = []
    for name, n in CODE_WIDTHS:
        for b in range(n):
            if steps and name in steps:
                pts = [(0.0, (getattr(codes, name) >> b) & 1)]
                for t, code in steps[name]:
                    pts.append((t, pts[-1][1]))
                    pts.append((t + 1e-9, (code >> b) & 1))
                pw = " ".join(f"{t * 1e9:.4f}n {c.vdd * bit:.4f}" for t, bit in pts)
                out.append(f"Vc{name}{b} c{name}{b} 0 PWL({pw})")
            else:
                out.append(f"Vc{name}{b} c{name}{b} 0 DC {c.vdd * ((getattr(codes, name) >> b) & 1):.4f}")
            out.append(f"Rc{name}{b} c{name}{b} {name}{b} 1k")
    if steps and "sleep" in steps:
        pts = [(0.0, sleep)]
        for t, v in steps["sleep"]:
            pts.append((t, pts[-1][1]))
            pts.append((t + 1e-9, v))
        pw = " ".join(f"{t * 1e9:.4f}n {c.vdd * v:.4f}" for t, v in pts)
        out.append(f"Vcsleep csleep 0 PWL({pw})")
    else:
        out.append(f"Vcsleep csleep 0 DC {c.vdd * sleep:.4f}")
    out.append("Rcsleep csleep sleep 1k")
    return out


@dataclass(frozen=True)
class StaticPoint:
    """One operating point of the static deck."""
    tag: str          # mc, lc, z, mixed, model, model_tap0
    level: int        # static level held (0..3)
    codes: Codes
    sleep: int = 0


def static_points(model_codes: Codes, plant_only: bool = False) -> list[StaticPoint]:
    """The static deck's points: the plant's curves against mc, lc and z; then (unless
    plant_only) the mixed codes of the additive model's check and the model's own codes."""
    r = REF_CODES
    pts = []
    for L in range(4):
        pts += [StaticPoint("mc", L, Codes(mc=k, lc=r["lc"], z=r["z"], tc=0)) for k in range(64)]
    for L in range(4):
        pts += [StaticPoint("lc", L, Codes(mc=r["mc"], lc=k, z=r["z"], tc=0)) for k in range(64)]
    for L in range(4):
        pts += [StaticPoint("z", L, Codes(mc=r["mc"], lc=r["lc"], z=k, tc=0)) for k in range(32)]
    if plant_only:
        return pts
    # the level outer, the codes inner: every tail switches pads four times, not at each point
    # (tt, an experiment deck of these 28 points alone, the DC path under KLU, branch charcpu:
    # 9.3 s of CPU against 14.5 s with the codes outer)
    for L in range(4):
        pts += [StaticPoint("mixed", L, Codes(mc=mc, lc=lc, z=z, tc=0)) for mc, lc, z in MIXED_CODES]
    pts += [StaticPoint("model", L, model_codes) for L in range(4)]
    pts += [StaticPoint("model_tap0", L, Codes(mc=model_codes.mc, lc=model_codes.lc, z=model_codes.z, tc=0))
            for L in range(4)]
    return pts


def pwl_table(values, ramp: bool = True) -> str:
    """pwl() breakpoints of a B-source that takes values[k] at index k (exact at integers):
    ramping from values[k-1] over (k-1, k) (ramp), or stepping just before k."""
    pts = [(0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pts += [(k - 1 if ramp else k - 0.01, values[k - 1]), (k, values[k])]
    pts.append((len(values) - 1, values[-1]))
    out = [pts[0]]
    for k, v in pts[1:]:
        if k > out[-1][0]:          # strictly increasing abscissa; a repeated k holds the same value
            out.append((k, v))
    return ", ".join(f"{k}, {v:.6g}" for k, v in out)


def write_static_deck(run_dir: Path, header: Path, netlist: Path, c, pts: list[StaticPoint],
                      channel_dc_ohm: tuple[float, float] | None = None,
                      substeps: int = STATIC_SUBSTEPS, deck_name: str = "char_static.sp") -> Path:
    """One dc sweep of a point index kidx = 0 .. N-1: every code bit, data input and sleep are
    bench sources that take point k's value at kidx = k (B-source pwl tables), so each point
    starts from its neighbour's solution. With channel_dc_ohm the channel's DC resistances
    stand for it (the same operating points) and the deck runs under KLU; without, the channel
    itself under Sparse 1.3 (the deck that compare_static checks the other against)."""
    lines = lib.slice_output_side(run_dir, header, netlist, c,
                                  f"trimlevel characterisation: static levels, corner {c.name}",
                                  channel_dc_ohm=channel_dc_ohm)
    lines.append("Vkidx kidx 0 DC 0 $ point index, swept")
    lo, hi = c.vcc - D_SWING_V, c.vcc
    for name, bit_of in (("m", 0), ("l", 1), ("tm", 0), ("tl", 1)):
        bits = [level_bits(p.level)[bit_of] for p in pts]
        for side, pol in (("p", 1), ("n", 0)):
            vals = [hi if b == pol else lo for b in bits]
            # the data ramp (a level change moves every tail between the pads at once)
            lines.append(f"Bd_{name}_{side} d_{name}_{side} 0 V = pwl(v(kidx), {pwl_table(vals)})")
            lines.append(f"Rd_{name}_{side} d_{name}_{side} {name}_{side} {FULLRATE_SOURCE_OHM}")
    for name, n in CODE_WIDTHS:
        for b in range(n):
            vals = [c.vdd * ((getattr(p.codes, name) >> b) & 1) for p in pts]
            # the DAC bits ramp (Newton follows them); z's level shifters are latches, which a
            # ramp would hold near their trip point (ss_cold: no convergence there), so z steps
            lines.append(f"Bc{name}{b} c{name}{b} 0 V = pwl(v(kidx), {pwl_table(vals, ramp=name != 'z')})")
            lines.append(f"Rc{name}{b} c{name}{b} {name}{b} 1k")
    lines.append(f"Bcsleep csleep 0 V = pwl(v(kidx), {pwl_table([c.vdd * p.sleep for p in pts], ramp=False)})")
    lines.append("Rcsleep csleep sleep 1k")
    solver = " klu $ " + STATIC_KLU_NOTE if channel_dc_ohm is not None else ""
    lines += [".options method=gear reltol=1e-3" + solver, ".control",
              f"dc vkidx 0 {len(pts) - 1} {1 / substeps:g} $ substeps: the bits ramp between points",
              "set wr_singlescale",
              "wrdata char_static.txt " + " ".join(STATIC_NODES),
              "quit", ".endc", ".end"]
    deck = run_dir / deck_name
    deck.write_text("\n".join(lines) + "\n")
    return deck


# Figures of experiment runs (branch charcpu) of the static deck of `signoff sim ... model
# --corner tt`, extracted tx_drv, one at a time: the DC path under KLU 36 s of CPU, under Sparse
# 1.3 107 s; the channel itself under KLU 122 s, under Sparse 1.3 114 s.
STATIC_KLU_NOTE = ("KLU: the static deck in 36 s of CPU against 107 s under Sparse 1.3 (tt, extracted "
                   "tx_drv, the channel's DC path); with the channel's 1400 elements KLU took 122 s")

# The static deck's record: tx_drv's pads on the coils' stage side (tx_slice's drv_p and drv_n, in
# the slice instance xtx of lib.slice_output_side: the nodes that tx_sense reads; the slice's
# ports pad_p and pad_n lie beyond the coils and tx_esd), then the receiver's.
STATIC_NODES = ("v(xtx.drv_p)", "v(xtx.drv_n)", "v(rx_p)", "v(rx_n)")


def write_channel_dc_deck(run_dir: Path) -> Path:
    """The channel alone at DC: 1 A into each input, each output held at 0 V by a source;
    v(in) is then the side's DC resistance, and the current out of each output must be the 1 A
    put in (no DC path to ground)."""
    rx = lib.channel_receiver_lines()
    lines = ["trimlevel characterisation: the channel's DC resistance", rx[0],
             "xch ip in op on channel", "Iip 0 ip 1", "Iin 0 in 1", "Vop op 0 0", "Von on 0 0",
             ".control", "op", "print v(ip) v(in) i(vop) i(von) > char_chdc.txt", "quit",
             ".endc", ".end"]
    deck = run_dir / "char_chdc.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_channel_dc(path: Path) -> tuple[float, float]:
    """(R_p, R_n) in ohm from char_chdc.sp's print; the current through each output must be
    the 1 A put in, to 1 ppm (else the channel leaks to ground at DC and no resistor can
    stand for it)."""
    if not path.is_file():
        raise BenchError(f"{path.name}: no record")
    vals = {}
    for ln in path.read_text().splitlines():
        if not ln.strip():
            continue
        m = re.fullmatch(r"\s*(v\(ip\)|v\(in\)|i\(vop\)|i\(von\)|vop#branch|von#branch)\s*=\s*(" + _NUM + r")\s*", ln)
        if not m:
            raise BenchError(f"{path.name}: not a line of the record: {ln!r}")
        key = m.group(1).replace("vop#branch", "i(vop)").replace("von#branch", "i(von)")
        vals[key] = float(m.group(2))
    if sorted(vals) != ["i(von)", "i(vop)", "v(in)", "v(ip)"]:
        raise BenchError(f"{path.name}: {sorted(vals)}, not v(ip), v(in), i(vop), i(von)")
    for k in ("i(vop)", "i(von)"):
        if not abs(abs(vals[k]) - 1.0) < 1e-6:
            raise BenchError(f"{path.name}: {k} = {vals[k]:g} A of the 1 A put in: the "
                                    f"channel has a DC path to ground")
    r = (vals["v(ip)"], vals["v(in)"])
    if not all(np.isfinite(x) and 0 < x < 1e3 for x in r):
        raise BenchError(f"{path.name}: DC resistances {r} ohm")
    return r


def channel_dc(run_dir: Path, cpu: dict) -> tuple[float, float]:
    deck = write_channel_dc_deck(run_dir)
    cpu["chdc"] = run_deck(deck, "char_chdc.txt")
    return read_channel_dc(run_dir / "char_chdc.txt")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_static(path: Path, n_points: int, substeps: int = STATIC_SUBSTEPS) -> np.ndarray:
    """The static deck's record: rows ``k drv_p drv_n rx_p rx_n`` (V, STATIC_NODES), k = 0 .. n_points - 1 in
    steps of 1 / substeps; the points are the rows at whole k. Returns (n_points, 4).
    A missing or extra row, a row out of order, a field that is not a number or a value that
    is not finite fails."""
    return read_table(path, n_points, len(STATIC_NODES), substeps=substeps)


@dataclass(frozen=True)
class StaticTables:
    pad_p_ref_v: list                # tx_drv's pad_p (drv_p), [level], [level][code]
    pad_p_mc_v: list
    pad_p_lc_v: list
    pad_p_z_v: list
    pad_n_ref_v: list                # tx_drv's pad_n (drv_n), the same shapes
    pad_n_mc_v: list
    pad_n_lc_v: list
    pad_n_z_v: list
    additive_error_v: float          # worst |additive model - simulation| at the mixed codes (V)
    mixed: list                      # (mc, lc, z, level, simulated V, additive V)
    far_levels_v: list               # far-end differential static level at the model's codes, L = 0..3
    far_levels_tap0_v: list          # the same with the tap at 0
    pad_p_levels_design_v: list      # pad_p at the model's codes with the tap at 0


def static_tables(pts: list[StaticPoint], rec: np.ndarray, vcc: float) -> StaticTables:
    def pick(tag, level=None):
        return [(p, rec[i]) for i, p in enumerate(pts) if p.tag == tag and (level is None or p.level == level)]
    def table(tag, n, col):
        out = []
        for L in range(4):
            row = {getattr(p.codes, tag): r[col] for p, r in pick(tag, L)}
            if sorted(row) != list(range(n)):
                raise BenchError(f"static sweep of {tag} at level {L} incomplete")
            out.append([row[k] for k in range(n)])
        return out
    tabs = {}
    for col, pad in enumerate(("pad_p", "pad_n")):      # the record's columns 0 and 1
        mc_, lc_, z_ = table("mc", 64, col), table("lc", 64, col), table("z", 32, col)
        ref_ = [mc_[L][REF_CODES["mc"]] for L in range(4)]
        for L in range(4):   # the three sweeps meet at the reference point: the same circuit
            for other in (lc_[L][REF_CODES["lc"]], z_[L][REF_CODES["z"]]):
                if abs(other - ref_[L]) > 1e-4:
                    raise BenchError(f"sweeps disagree at the reference point, {pad}, level {L}: "
                                     f"{ref_[L]:.6f} V against {other:.6f} V")
        tabs[pad] = (ref_, mc_, lc_, z_)
    ref, mc, lc, zz = tabs["pad_p"]
    nref, nmc, nlc, nzz = tabs["pad_n"]
    mixed, worst = [], 0.0
    for p, r in pick("mixed"):
        L, cd = p.level, p.codes
        add = ref[L] + (mc[L][cd.mc] - ref[L]) + (lc[L][cd.lc] - ref[L]) + (zz[L][cd.z] - ref[L])
        mixed.append((cd.mc, cd.lc, cd.z, L, float(r[0]), float(add)))
        worst = max(worst, abs(add - r[0]))
    far = [float(r[2] - r[3]) for _, r in sorted(pick("model"), key=lambda x: x[0].level)]
    far0 = [float(r[2] - r[3]) for _, r in sorted(pick("model_tap0"), key=lambda x: x[0].level)]
    padd = [float(r[0]) for _, r in sorted(pick("model_tap0"), key=lambda x: x[0].level)]
    def rows(t):
        return [[float(x) for x in row] for row in t]
    return StaticTables(pad_p_ref_v=[float(x) for x in ref],
                        pad_p_mc_v=rows(mc), pad_p_lc_v=rows(lc), pad_p_z_v=rows(zz),
                        pad_n_ref_v=[float(x) for x in nref],
                        pad_n_mc_v=rows(nmc), pad_n_lc_v=rows(nlc), pad_n_z_v=rows(nzz),
                        additive_error_v=float(worst), mixed=mixed, far_levels_v=far,
                        far_levels_tap0_v=far0, pad_p_levels_design_v=padd)


# ---------------------------------------------------------------- calibration blocks

# EXT_OHM, the bench precision resistor at ext, and ZREP_IB_A, tx_zrep's ib from the bench (these
# decks hold no tx_bias, whose ib_zr feeds it in the slice): benches/lib.py.
# The bench stand-ins of tx_drv's pads (drv_p, drv_n) in the calibration decks: each a source through
# 37.5 ohm (a pad's DC source resistance), at the level's nominal trimmed values: the pads' common
# drop R_t S / 2 = 0.18 vcc below vcc (R_t S = 2 k S = 0.36 vcc, k about R_t / 2 at the 100 ohm far
# end) and their differential the level's target (t_L - t_(3-L)) / 3 (tx_ladder's taps: -0.18,
# -0.06, +0.06, +0.18 vcc at L = 0..3; the differential read's interface). At sel 2 + L tx_sense's
# tap legs load t_L and t_(3-L) from a summing node that the pad legs move, so the taps are read
# with the pads where level L puts them.
PAD_CM_DROP_VCC = 0.18
LEVEL_TARGET_VCC = (-0.18, -0.06, 0.06, 0.18)
PAD_SOURCE_OHM = 37.5
T_SEL_S = 20e-9                      # sense deck: sel 1 -> 2 (rep / ext to level 0's read)
T_SWAP_S = 420e-9                    # sense deck: swap 0 -> 1
T_SENSE_STOP_S = 820e-9
SENSE_TOL_V = 1e-3                   # settled: in_p - in_n within 1 mV of a - b, referred to a - b
# tx_sense's gains from a - b to in_p - in_n (its header; the interface of the differential read):
# 0.3 at a level read (sel 2 + L: in_p - in_n = 0.3 (pad_p - pad_n) + 0.1 (t_(3-L) - t_L)
# = 0.3 (a - b), b = (t_L - t_(3-L)) / 3), 0.4 at the replica's read (sel 1: 0.4 (rep - ext)).
# The comparator's noise is referred to a - b through the level read's, the smaller gain (the
# larger referred noise), one figure for both selects; the sense deck's settle tolerance too
# (its two windows are level reads).
SENSE_GAIN_LEVEL = 0.3
SENSE_GAIN_Z = 0.4


def pad_stand_in_v(c, level: int | None) -> tuple[float, float]:
    """(pad_p, pad_n) of the stand-in at static level ``level`` (V): PAD_CM_DROP_VCC below vcc,
    the level's target LEVEL_TARGET_VCC between them (pad_p - pad_n); with ``level`` None both
    at that common value (no differential: the sense deck's, see write_sense_deck)."""
    cm = c.vcc * (1 - PAD_CM_DROP_VCC)
    half = 0.0 if level is None else c.vcc * LEVEL_TARGET_VCC[level] / 2
    return cm + half, cm - half


def sense_instance() -> str:
    """tx_sense of the calibration decks, wired by its port names (lib.instance: a port with no
    net here stops the bench): pad_p and pad_n the stand-ins' nodes."""
    taps = {t: t for t in lib.LADDER_TAPS}
    return lib.instance("xsense", "tx_sense", {"pad_p": "pad_p", "pad_n": "pad_n", "rep": "rep", "ext": "ext",
                                               **taps, "sel0": "sel0", "sel1": "sel1", "sel2": "sel2",
                                               "swap": "swap", "in_p": "in_p", "in_n": "in_n",
                                               "vcc": "vcc", "vdd": "vdd", "vss": "0"})


def cal_side(c, title: str, header: Path, netlist: Path, level: int | None = 0) -> list[str]:
    """tx_ladder, tx_zrep with the bench precision resistor, tx_sense and tx_cmp (clock low),
    with tx_drv's pads stood in for by sources through PAD_SOURCE_OHM at static level ``level``
    (pad_stand_in_v; write_cal_deck replaces them by one a point)."""
    vp, vn = pad_stand_in_v(c, level)
    return [title, f".include {header}", f".include {netlist}",
            "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
            "xlad vcc 0 t0 t1 t2 t3 tx_ladder",
            f"Rext vcc ext {EXT_OHM:g} $ bench precision resistor",
            f"Iib 0 ib {ZREP_IB_A:g}", "Rib ib 0 1meg",
            "xzrep rep ext z0 z1 z2 z3 z4 ib vcc vdd 0 tx_zrep",
            f"Vpadp padpv 0 {vp:.4f} $ tx_drv's pad_p (drv_p) at level {level}"
            + (" (None: at the levels' common value, no differential)" if level is None else ""),
            f"Rpadp padpv pad_p {PAD_SOURCE_OHM:g}",
            f"Vpadn padnv 0 {vn:.4f} $ tx_drv's pad_n (drv_n) at level {level}"
            + (" (None: at the levels' common value, no differential)" if level is None else ""),
            f"Rpadn padnv pad_n {PAD_SOURCE_OHM:g}",
            sense_instance(),
            "Vclk cclk 0 0", "Rclk cclk clk 1k",
            "xcmp in_p in_n clk out_p out_n dec vdd 0 tx_cmp", "Cdec dec 0 5f"]


def cal_points() -> list[tuple[int, int]]:
    """(sel, z): the replica against z (sel 1), then each level's read (sel 2 + k, z 16), where
    tap k is taken."""
    return [(1, z) for z in range(32)] + [(2 + k, REF_CODES["z"]) for k in range(4)]


def cal_point_level(sel: int) -> int:
    """The static level at which the pads' stand-ins sit at a point of select ``sel``: level k
    at sel 2 + k (its read); level 0 at sel 1 (the replica's read does not see the pads)."""
    return sel - 2 if sel >= 2 else 0


def write_cal_deck(run_dir: Path, header: Path, netlist: Path, c) -> Path:
    pts = cal_points()
    lines = cal_side(c, f"trimlevel characterisation: calibration blocks, corner {c.name}", header, netlist)
    # the pads' stand-ins at each point's level (ramping between points, as the codes do)
    lines = [ln for ln in lines if not ln.startswith(("Vpadp ", "Vpadn "))]
    for k, side in ((0, "p"), (1, "n")):
        vals = [pad_stand_in_v(c, cal_point_level(sel))[k] for sel, _ in pts]
        lines.append(f"Bpad{side} pad{side}v 0 V = pwl(v(kidx), {pwl_table(vals)}) $ tx_drv's pad_{side} "
                     f"at level k for sel 2 + k, level 0 at sel 1")
    lines.append("Vkidx kidx 0 DC 0 $ point index, swept")
    for b in range(5):
        vals = [c.vdd * ((z >> b) & 1) for _, z in pts]
        lines.append(f"Bz{b} cz{b} 0 V = pwl(v(kidx), {pwl_table(vals)})")
        lines.append(f"Rz{b} cz{b} z{b} 1k")
    for b in range(3):
        vals = [c.vdd * ((sel >> b) & 1) for sel, _ in pts]
        lines.append(f"Bsel{b} csel{b} 0 V = pwl(v(kidx), {pwl_table(vals)})")
        lines.append(f"Rsel{b} csel{b} sel{b} 1k")
    lines += ["Vswap cswap 0 0", "Rswap cswap swap 1k",
              ".control", f"dc vkidx 0 {len(pts) - 1} 1", "set wr_singlescale",
              "wrdata char_cal.txt v(rep) v(ext) v(t0) v(t1) v(t2) v(t3)",
              "quit", ".endc", ".end"]
    deck = run_dir / "char_cal.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


@dataclass(frozen=True)
class Cal:
    rep_v: list
    ext_v: float
    ladder_v: list


def cal_values(rec: np.ndarray) -> Cal:
    """rec: rows of read_table (rep, ext, t0..t3) for cal_points(). ladder_v[k] is tap k at
    sel 2 + k, level k's read, which loads t_k and t_(3-k) through tx_sense's tap legs (the
    plant's b of level L, (ladder_v[L] - ladder_v[3 - L]) / 3, takes its two taps from sel 2 + L
    and sel 5 - L, which load the same pair)."""
    pts = cal_points()
    if rec.shape != (len(pts), 6):
        raise BenchError("calibration record of the wrong size")
    rep = [float(rec[i, 0]) for i, (sel, _) in enumerate(pts) if sel == 1]
    ext = [float(rec[i, 1]) for i, (sel, _) in enumerate(pts) if sel == 1]
    if max(ext) - min(ext) > 2e-3:
        raise BenchError(f"ext moves by {(max(ext) - min(ext)) * 1e3:.1f} mV with z")
    ladder = [float(rec[i, 2 + (sel - 2)]) for i, (sel, _) in enumerate(pts) if sel >= 2]
    return Cal(rep_v=rep, ext_v=float(np.mean(ext)), ladder_v=ladder)


def write_sense_deck(run_dir: Path, header: Path, netlist: Path, c) -> Path:
    """sel steps 1 -> 2 at T_SEL_S (the replica's read to level 0's: pad_p and t3 on the p side,
    pad_n and t0 on the n side), swap 0 -> 1 at T_SWAP_S. The pads' stand-ins at their common
    value with no differential between them, so that level 0's read sees a - b = 0.18 vcc, its
    whole target (0.45 V at 2.5 V; at level 0's own nominal pads a - b would be about 0 and the
    select's step would test the settling of the common mode alone): a large step, the settle
    time of a read far from its target; the swap then steps in_p - in_n by twice that.
    tx_zrep's rep and ext are stood in for by their Thevenin equivalents (2 kohm from vcc, 0.4 V
    down): its 1240 kit resistors would cost more CPU than the rest of the characterisation; its
    DC values are char_cal's."""
    lines = cal_side(c, f"trimlevel characterisation: sense settling, corner {c.name}", header, netlist, level=None)
    drop = ZREP_IB_A * 4 * EXT_OHM              # 200 uA through 2 kohm
    out = []
    for ln in lines:
        if ln.startswith(("xzrep ", "Iib ", "Rib ", "Rext ")):
            continue
        out.append(ln)
    lines = out + [f"Vrep repv 0 {c.vcc - drop:.4f}", f"Rrep repv rep {EXT_OHM:g} $ replica stand-in",
                   f"Vext extv 0 {c.vcc - drop:.4f}", f"Rext2 extv ext {EXT_OHM:g} $ ext stand-in"]
    def step(v0, v1, t):
        return f"PWL(0 {v0:.4f} {t * 1e9:.3f}n {v0:.4f} {t * 1e9 + 1:.3f}n {v1:.4f})"
    lines += [f"Vsel0 csel0 0 {step(c.vdd, 0, T_SEL_S)}", "Rsel0 csel0 sel0 1k",
              f"Vsel1 csel1 0 {step(0, c.vdd, T_SEL_S)}", "Rsel1 csel1 sel1 1k",
              "Vsel2 csel2 0 0", "Rsel2 csel2 sel2 1k",
              f"Vswap cswap 0 {step(0, c.vdd, T_SWAP_S)}", "Rswap cswap swap 1k",
              ".control", f"tran 0.1n {T_SENSE_STOP_S * 1e9:.0f}n 0 1n $ 1 ns ceiling: settle to 1 ns", "set wr_singlescale",
              "set wr_vecnames", "wrdata char_sense.dat v(in_p)-v(in_n)", "quit", ".endc", ".end"]
    deck = run_dir / "char_sense.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def sense_settle_ns(data: np.ndarray) -> float:
    """Longest of the settle times after the sel and the swap change: in_p - in_n within
    SENSE_TOL_V x SENSE_GAIN_LEVEL of its final value (both windows are level reads, sel 2)."""
    t, y = data[:, 0], data[:, 1]
    tol = SENSE_TOL_V * SENSE_GAIN_LEVEL
    return max(settle_time_s(t, y, T_SEL_S, T_SWAP_S, tol),
               settle_time_s(t, y, T_SWAP_S, T_SENSE_STOP_S, tol)) * 1e9


def read_table(path: Path, n_points: int, n_cols: int, substeps: int = 1) -> np.ndarray:
    """A dc sweep's wrdata record of the point index: rows ``k v1 .. vn``, k = 0 .. n_points - 1
    in steps of 1 / substeps; returns the rows at whole k."""
    if not path.is_file():
        raise BenchError(f"{path.name}: no record")
    rows, n_seen = [], 0
    for ln in path.read_text().splitlines():
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 1 + n_cols or not all(re.fullmatch(_NUM, x) for x in parts):
            raise BenchError(f"{path.name}: not a row of the record: {ln!r}")
        vals = [float(x) for x in parts]
        if abs(vals[0] * substeps - n_seen) > 1e-6:
            raise BenchError(f"{path.name}: point {vals[0]:g} out of order")
        n_seen += 1
        if n_seen % substeps == 1 or substeps == 1:
            rows.append(vals[1:])
    if n_seen != (n_points - 1) * substeps + 1:
        raise BenchError(f"{path.name}: {n_seen} rows, {(n_points - 1) * substeps + 1} expected")
    out = np.array(rows, dtype=float)
    if out.shape != (n_points, n_cols) or not np.all(np.isfinite(out)):
        raise BenchError(f"{path.name}: {len(rows)} of {n_points} points, or a value not finite")
    return out


# ---------------------------------------------------------------- settle (wake, code step, z step)

def write_settle_deck(run_dir: Path, header: Path, netlist: Path, c, codes: Codes) -> Path:
    """Level 1 held (MSB current on pad_p, LSB current on pad_n): sleep falls at T_WAKE_S,
    mc steps at T_CODE_S, z steps at T_Z_S."""
    lines = lib.slice_output_side(run_dir, header, netlist, c,
                                  f"trimlevel characterisation: settling, corner {c.name}")
    lines += static_data_sources(c, 1)
    start = Codes(mc=CODE_STEP[0], lc=codes.lc, z=Z_STEP[0], tc=0)
    lines += code_sources(c, start, sleep=1, steps={"sleep": [(T_WAKE_S, 0)],
                                                    "mc": [(T_CODE_S, CODE_STEP[1])],
                                                    "z": [(T_Z_S, Z_STEP[1])]})
    lines += [".options method=gear reltol=1e-3 klu $ " + TRAN_KLU_NOTE, ".control",
              f"tran 0.1n {T_SETTLE_STOP_S * 1e9:.1f}n 0 {SETTLE_MAX_STEP_S * 1e9:g}n $ step ceiling",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata char_settle.dat v(pad_p) v(pad_n) v(rx_p)-v(rx_n)",
              "quit", ".endc", ".end"]
    deck = run_dir / "char_settle.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# The settle and pulse decks (the output stage with the channel, transients) run under KLU:
# experiment runs (branch charcpu) of the decks of `signoff sim ... model --corner tt`,
# extracted tx_drv, against that run's own Sparse 1.3 figures: settle 18.6 s of CPU against
# 30.5, pulse 27.4 against 44.0, every recorded node the same to 3.4 uV. The mux deck (tx_ckbuf and tx_mux4
# alone) gained nothing (16.1 s against 16.8) and stays under Sparse 1.3, as do .noise decks.
TRAN_KLU_NOTE = "KLU: the output-stage transients in about 0.6 of their CPU under Sparse 1.3"


def settle_time_s(t, y, t_event: float, t_end: float, tol_abs: float) -> float:
    """Time after t_event until y stays within tol_abs of its value at t_end (s).
    Fails if it never settles before t_end."""
    sel = (t >= t_event) & (t <= t_end)
    ts, ys = t[sel], y[sel]
    if ts.size < 3:
        raise BenchError("settle window holds no samples")
    final = ys[-1]
    out = np.nonzero(np.abs(ys - final) > tol_abs)[0]
    if out.size == 0:
        return 0.0
    last = out[-1]
    if last >= ts.size - 2:
        raise BenchError("never settles inside its window")
    return float(ts[last + 1] - t_event)


@dataclass(frozen=True)
class Settle:
    wake_ns: float
    code_ns: float
    z_ns: float


def settle_times(data: np.ndarray, vcc: float) -> Settle:
    t, pp, pn = data[:, 0], data[:, 1], data[:, 2]
    wake = 0.0
    for y in (pp, pn):                 # the drops carry the MSB (pad_p) and LSB (pad_n) currents
        drop = vcc - y
        final = drop[t <= T_CODE_S][-1]
        wake = max(wake, settle_time_s(t, drop, T_WAKE_S, T_CODE_S, WAKE_TOL * abs(final)))
    def step(t0, t1):
        sel = t <= t0
        v0, v1 = pp[sel][-1], pp[t <= t1][-1]
        return settle_time_s(t, pp, t0, t1, CODE_TOL * abs(v1 - v0))
    return Settle(wake_ns=wake * 1e9, code_ns=step(T_CODE_S, T_Z_S) * 1e9,
                  z_ns=step(T_Z_S, T_SETTLE_STOP_S) * 1e9)


# ---------------------------------------------------------------- pulse responses

PATHS = ("m", "l", "tm", "tl")


def pulse_times(start_s: float) -> dict:
    """Start of each path's one-UI pulse (50 % point of its leading edge)."""
    return {p: start_s + k * PULSE_GAP_UI * UI_S for k, p in enumerate(PATHS)}


def write_pulse_deck(run_dir: Path, header: Path, netlist: Path, c, codes: Codes) -> tuple[Path, dict, float]:
    """Level 0 held; each path in turn carries a one-UI pulse to its high state."""
    lines = lib.slice_output_side(run_dir, header, netlist, c,
                                  f"trimlevel characterisation: pulse responses, corner {c.name}")
    t_start = 1e-9
    starts = pulse_times(t_start)
    hi, lo = data_levels(c, 1)
    for p in PATHS:
        t0 = starts[p]
        for side, (a, b) in (("p", (lo, hi)), ("n", (hi, lo))):
            # a = level 0 value, b = level 1 value of this side
            pw = pwl([0.0, t0, t0 + UI_S], [a, b, a], 25e-12)
            lines.append(f"Vd_{p}_{side} d_{p}_{side} 0 PWL({pw})")
            lines.append(f"Rd_{p}_{side} d_{p}_{side} {p}_{side} {FULLRATE_SOURCE_OHM}")
    lines += code_sources(c, codes)
    t_stop = starts[PATHS[-1]] + (PULSE_LEN_UI + 1) * UI_S
    lines += [".options method=gear reltol=1e-3 klu $ " + TRAN_KLU_NOTE, ".control",
              f"tran 0.5p {t_stop * 1e12:.1f}p 0 {PULSE_MAX_STEP_S * 1e12:.0f}p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata char_pulse.dat v(rx_p)-v(rx_n) v(pad_p)-v(pad_n)",
              "quit", ".endc", ".end"]
    deck = run_dir / "char_pulse.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, starts, t_start


def pulse_far_end(run_dir: Path, data: np.ndarray, cpu: dict) -> np.ndarray:
    """The pulse deck's far end from its near end (its record's column v(pad_p) - v(pad_n))
    through the channel's exact transfer (lib.exact_far_end: char_transfer.sp in this folder),
    as rows t, v_far on the receiver's grid; the transient's own far end (damped by its solver)
    is not used. The deck of T's CPU seconds go to cpu["transfer"]."""
    exact = lib.exact_far_end(run_dir, data[:, 0], data[:, 2], name="char_transfer")
    cpu["transfer"] = exact.cpu_s
    return np.column_stack([exact.record.t_s, exact.record.v_far_v])


def pulse_responses(data: np.ndarray, starts: dict, t_first: float) -> dict:
    """Far-end pulse response of each path on a grid of POINTS_PER_UI a UI, from PULSE_PRE_UI
    before the pulse's start; the level-0 baseline (mean before the first pulse) taken out."""
    t, v = data[:, 0], data[:, 1]
    base_sel = (t > 0.2e-9) & (t < t_first - 0.1e-9)
    if not np.any(base_sel):
        raise BenchError("pulse record holds no baseline")
    base = float(np.mean(v[base_sel]))
    n = (PULSE_PRE_UI + PULSE_LEN_UI) * POINTS_PER_UI
    out = {"baseline_v": base}
    for p, t0 in starts.items():
        grid = t0 - PULSE_PRE_UI * UI_S + np.arange(n) * UI_S / POINTS_PER_UI
        if grid[-1] > t[-1]:
            raise BenchError("pulse record ends early")
        out[p] = (np.interp(grid, t, v) - base).tolist()
    return out


def near_end_pulses(data: np.ndarray, starts: dict, t_first: float) -> dict:
    """The pulse deck's near-end pulses, v(pad_p) - v(pad_n) (its record's third column), on
    the grid of pulse_responses: the transmitter's pulse at its pads, which tl.model takes
    through the coupled channel to the victim's far end when the same transmitter is the
    aggressor lane."""
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("pulse record holds no near-end column")
    return pulse_responses(data[:, [0, 2]], starts, t_first)


# ---------------------------------------------------------------- mux timing

def mux_bits(n: int) -> list[int]:
    """MSB stream of the mux deck: 1 1 0 repeated for the first two thirds (its transitions fall
    in every slot, rising and falling, since 3 and 4 are coprime), then the MSBs of PRBS13 symbols."""
    from tl import prbs
    n_rep = (2 * n) // 3
    sym = prbs.symbols_from_words(prbs.words(1))
    return ([1, 1, 0] * n)[:n_rep] + [level_bits(int(s))[0] for s in sym][:n - n_rep]


def write_mux_deck(run_dir: Path, header: Path, netlist: Path, c, msb) -> tuple[Path, float]:
    """tx_ckbuf (I, Q) driving a main and a tap tx_mux4 with the bit stream ``msb``,
    as the lane's stage mux feeds them; outputs loaded by the output stage's input estimate."""
    lines = [f"trimlevel characterisation: mux timing, corner {c.name}", f".include {header}",
             f".include {netlist}", f".include {ROOT / 'blocks/tx_mux4.spice'}",
             "Vvcc vcc 0 {vcc}",
             "* bias currents of a tx_mux4 (450 uA) and a tx_ckbuf (50 uA), 1 Mohm source impedance"]
    for name, cur in (("ibm", "450u"), ("ibt", "450u"), ("ibi", "50u"), ("ibq", "50u")):
        lines += [f"I{name} 0 {name} {cur}", f"R{name} {name} 0 1meg"]
    t_ci = 4 * T4_S + 0.25 * UI_S        # bench clock I rises here
    t_mux = t_ci + CKBUF_DELAY_S          # at the mux pins
    hi, lo = f"{c.vcc - 0.6:.4f}", f"{c.vcc - 0.9:.4f}"
    for name, t0 in (("cki", t_ci), ("ckq", t_ci + UI_S)):
        lines.append(f"V{name}_p {name}_sp 0 {pulse(lo, hi, t0 - 4 * T4_S, 25e-12, 2 * UI_S, T4_S)}")
        lines.append(f"V{name}_n {name}_sn 0 {pulse(hi, lo, t0 - 4 * T4_S, 25e-12, 2 * UI_S, T4_S)}")
        lines.append(f"R{name}_p {name}_sp {name}_p 50")
        lines.append(f"R{name}_n {name}_sn {name}_n 50")
    lines += ["xcki cki_p cki_n ci_p ci_n ibi vcc 0 tx_ckbuf",
              "xckq ckq_p ckq_n cq_p cq_n ibq vcc 0 tx_ckbuf",
              "* clock spine and the clock pins of the two muxes of the other plane (mux4 bench estimate)"]
    for n in ("ci_p", "ci_n", "cq_p", "cq_n"):
        lines.append(f"Cw{n} {n} 0 135f")
    # stream j carries symbols 4n + j, changing at 2.5 UI (mod 4) after ci_p at the mux pins,
    # so that the main mux sends symbol n in UI n after ci_p at its pins, the tap in UI n + 1
    nq = len(msb) // 4
    t_change = t_mux + 2.5 * UI_S - T4_S
    times = [0.0] + [t_change + k * T4_S for k in range(1, nq)]
    dhi, dlo = c.vcc, c.vcc - D_SWING_V
    for j in range(4):
        b = msb[j::4][:nq]
        for side, pol in (("p", 1), ("n", 0)):
            vals = [dhi if x == pol else dlo for x in b]
            lines.append(f"Vs{j}{side} s{j}{side} 0 PWL({pwl(times, vals, 40e-12)})")
            lines.append(f"Rs{j}{side} s{j}{side} d{j}_{side} {STREAM_SOURCE_OHM}")
            lines.append(f"Cw_d{j}{side} d{j}_{side} 0 15f $ converter-to-mux route (slice estimate)")
    ports = " ".join(f"d{j}_{s}" for j in range(4) for s in "pn")
    lines += [f"xmain {ports} ci_p ci_n cq_p cq_n m_p m_n ibm vcc 0 tx_mux4",
              f"xtap {ports} cq_p cq_n ci_n ci_p tm_p tm_n ibt vcc 0 tx_mux4"]
    for n in ("m_p", "m_n", "tm_p", "tm_n"):
        lines.append(f"Cl_{n} {n} 0 40f $ tx_drv input (30 fF) and route (10 fF), estimates")
    t_stop = t_mux + (4 + nq * 4 + 1) * UI_S
    lines += [".options method=gear reltol=1e-3", ".control",
              f"tran 0.5p {t_stop * 1e12:.1f}p 0 {MUX_MAX_STEP_S * 1e12:.0f}p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata char_mux.dat v(m_p)-v(m_n) v(tm_p)-v(tm_n)",
              "quit", ".endc", ".end"]
    deck = run_dir / "char_mux.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, t_mux


def crossings(t, y) -> tuple[np.ndarray, np.ndarray]:
    """Zero crossings of y (linear interpolation) and their direction (+1 rising, -1 falling)."""
    s = np.sign(y)
    idx = np.nonzero((s[:-1] != s[1:]) & (s[:-1] != 0))[0]
    tc = t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])
    return tc, np.where(y[idx + 1] > y[idx], 1, -1)


@dataclass(frozen=True)
class MuxTiming:
    main_delay_ps: list      # [slot][0 rise, 1 fall]: mean delay of each slot's transitions (ps),
    tap_delay_ps: list       # relative to the main mux's mean; the tap's relative to one UI later
    dj_pp_ps: float          # spread of every transition's delay, main and tap (ps peak to peak)
    transitions: int


def mux_timing(data: np.ndarray, bits, t_mux: float) -> MuxTiming:
    """Delay of every transition against the ideal grid: the main mux sends bit n from
    t_mux + n UI (mux bench: slot j sends stream bit 4k + j in UI 4k + j), the tap one UI later. Each transition is matched to the bit change
    it must carry; a missing or extra crossing fails."""
    t = data[:, 0]
    out = {}
    for name, col, lag in (("main", 1, 0), ("tap", 2, 1)):
        tc, dirs = crossings(t, data[:, col])
        # the bulk delay (circular mean of the crossings' place in the UI) centres the windows
        ph = 2 * np.pi * (tc - t_mux) / UI_S
        bulk = float(np.angle(np.mean(np.exp(1j * ph)))) / (2 * np.pi) * UI_S
        delays = {(j, d): [] for j in range(4) for d in (0, 1)}
        allv = []
        for n in range(1, len(bits)):
            if n + lag < MUX_SKIP_UI:
                continue
            t_ideal = t_mux + (n + lag) * UI_S
            if t_ideal + bulk + UI_S / 2 > t[-1]:
                break
            near = np.nonzero(np.abs(tc - t_ideal - bulk) < UI_S / 2)[0]
            want = bits[n] != bits[n - 1]
            if want != (near.size == 1) or near.size > 1:
                raise BenchError(f"mux {name}: bit {n} expects {'one' if want else 'no'} "
                                        f"transition, found {near.size}")
            if want:
                d = dirs[near[0]]
                if d != (1 if bits[n] else -1):
                    raise BenchError(f"mux {name}: bit {n} crosses the wrong way")
                delays[(n % 4, 0 if d > 0 else 1)].append(tc[near[0]] - t_ideal)
                allv.append(tc[near[0]] - t_ideal)
        if any(len(v) == 0 for v in delays.values()):
            raise BenchError(f"mux {name}: some slot has no rise or no fall")
        out[name] = (delays, allv)
    mean_main = float(np.mean(out["main"][1]))
    tables = {}
    for name in ("main", "tap"):
        tables[name] = [[(float(np.mean(out[name][0][(j, d)])) - mean_main) * 1e12 for d in (0, 1)]
                        for j in range(4)]
    allv = np.array(out["main"][1] + out["tap"][1])
    return MuxTiming(main_delay_ps=tables["main"], tap_delay_ps=tables["tap"],
                     dj_pp_ps=float((allv.max() - allv.min()) * 1e12),
                     transitions=int(allv.size))


# ---------------------------------------------------------------- noise

def write_noise_deck(run_dir: Path, header: Path, netlist: Path, c, codes: Codes) -> Path:
    lines = lib.slice_output_side(run_dir, header, netlist, c,
                                  f"trimlevel characterisation: noise, corner {c.name}")
    # .noise needs an input source with an AC value; the input-referred figure is not used
    lines += [ln + " AC 1" if ln.startswith("Vd_m_p ") else ln for ln in static_data_sources(c, 0)]
    lines += code_sources(c, codes)
    lines += [".options sparse $ Sparse 1.3: KLU breaks .noise", ".control"]
    lo, sw = c.vcc - D_SWING_V, D_SWING_V
    for L in range(4):
        msb, lsb = level_bits(L)
        for name, bit in (("m", msb), ("l", lsb), ("tm", msb), ("tl", lsb)):
            lines.append(f"alter vd_{name}_p dc = {lo + sw * bit:.4f}")
            lines.append(f"alter vd_{name}_n dc = {lo + sw * (1 - bit):.4f}")
        lines += [f"noise v(rx_p,rx_n) vd_m_p dec 20 {NOISE_F_START_HZ:g} {NOISE_F_STOP_HZ:g}",
                  f'echo "@level {L}" >> char_noise.txt',
                  "print onoise_total >> char_noise.txt",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = run_dir / "char_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_noise(path: Path) -> list[float]:
    """``@level L`` then ``onoise_total = x`` (V rms integrated over the band) for L = 0..3."""
    if not path.is_file():
        raise BenchError(f"{path.name}: no record")
    vals, level = {}, None
    for ln in path.read_text().splitlines():
        s = ln.strip()
        if not s:
            continue
        m = re.fullmatch(r"@level (\d)", s)
        if m:
            level = int(m.group(1))
            continue
        m = re.fullmatch(r"(?:onoise_total\s*=\s*)?(" + _NUM + ")", s)
        if not m or level is None or level in vals:
            raise BenchError(f"{path.name}: not a line of the record: {ln!r}")
        vals[level] = float(m.group(1))
    if sorted(vals) != [0, 1, 2, 3] or not all(np.isfinite(v) and v > 0 for v in vals.values()):
        raise BenchError(f"{path.name}: levels {sorted(vals)} of 0..3, or a value not positive")
    return [vals[L] for L in range(4)]


# ---------------------------------------------------------------- comparator (tx_cmp)

# tx_cmp as its block bench drives it (benches/blocks/cmp.sp), but for its sources' resistance:
# each input from a DC source through tx_sense's output resistance, 75 kohm (its summing
# divider's three legs in parallel, R_a 250 k, R_b 750 k, R_g 125 kohm: 1 / (g_a + g_b + g_g),
# tx_sense's header; the cmp bench and the divider before the differential read had 240 kohm,
# 1 Mohm split 0.6 : 0.4), clk 80 MHz (high 6.2 ns of each 12.5 ns, 50 ps edges) through 200 ohm
# (a logic output), 5 fF on each output (a flip-flop input of the logic).
CMP_SOURCE_OHM = 75e3
CMP_CLK_DELAY_S = 5e-9               # clk low (reset) until here, then its first rise
CMP_CLK_EDGE_S = 50e-12
CMP_VCM_MV = (600, 750, 850, 1000)   # the input common modes of the cmp bench (tx_sense's range)
CMP_OVERDRIVE_V = 1e-3               # decision time at 1 mV beyond the offset (cmp bench)
CMP_OFFSET_V = 0.0                   # no mismatch: 0 by symmetry (tx_cmp header: 0.01 mV, the
                                     # cmp bench's bisection step, at tt, ss, ss_cold and ff)
CMP_TRAN_STOP_S = 37e-9              # three decisions (clk rises at 5, 17.5, 30 ns)
CMP_MAX_STEP_S = 20e-12              # step ceiling: at tt (experiment runs of this deck, branch charcpu)
                                     # the decision read 0.4794 ns against 0.4817 with the cmp bench's
                                     # 5 ps (-0.5 %), in 8.4 s of CPU against 27
CMP_NOISE_F_START_HZ = 1e4           # below it (the training's comparisons span tens of us)
                                     # slow noise acts as an offset of the search
CMP_NOISE_F_STOP_HZ = 1e10           # the preamplifier's output is 60 dB down on its 10 kHz
                                     # density here (tt, a first experiment deck of tx_cmp, branch
                                     # charcpu: 0.86 nV/sqrt(Hz) against 584)
CMP_GAIN_F_HZ = 1e4                  # the preamplifier's differential gain read here (flat below 1 MHz)
# The calibration path's offset spread, one sigma at a - b: tx_sense's dividers and switches and
# tx_cmp together (its own mismatch alone is 2.0 mV sigma at its pins, 5 mV at a - b: tx_cmp's
# header): blk_calpath's calpath_offset_mv over 16 mismatch samples, seeds 1 .. 16 (signoff sim
# signoff/trimlevel.toml blk_calpath --corner C --samples 16; python -m benches.offset_budget),
# each corner simulated: (sigma V, the run). A corner not simulated takes the largest of them, a
# stated assumption.
CAL_PATH_OFFSET_RUNS = {
    "tt": (9.54e-3, "blk_calpath (tx_sense's differential read of level 1, tx_cmp clocked at 80 MHz, "
                    "tx_ladder), calpath_offset_mv over 16 mismatch samples at tt (signoff sim "
                    "signoff/trimlevel.toml blk_calpath --corner tt --samples 16, working tree of 96db6b2 "
                    "with tx_sense's 25 kohm divider units, the netlist of 314f92a; benches/offset_budget.py): "
                    "sigma 9.54 mV referred to the pads' differential, 95 % interval 7.05 .. 14.77 mV, "
                    "-17.31 .. +23.59 mV"),
    "ss_cold": (8.89e-3, "blk_calpath (tx_sense's differential read of level 1, tx_cmp clocked at 80 MHz, "
                         "tx_ladder), calpath_offset_mv over 16 mismatch samples at ss_cold (signoff sim "
                         "signoff/trimlevel.toml blk_calpath --corner ss_cold --samples 16 -j 3, tree of 1e5e85c: "
                         "tx_sense's 25 kohm divider units, the netlist of 314f92a; benches/offset_budget.py): "
                         "sigma 8.89 mV referred to the pads' differential, 95 % interval 6.57 .. 13.76 mV, "
                         "-17.03 .. +21.75 mV"),
    "ss": (9.64e-3, "blk_calpath (tx_sense's differential read of level 1, tx_cmp clocked at 80 MHz, "
                    "tx_ladder), calpath_offset_mv over 16 mismatch samples at ss (signoff sim "
                    "signoff/trimlevel.toml blk_calpath --corner ss --samples 16 -j 3, tree of 1e5e85c: "
                    "tx_sense's 25 kohm divider units, the netlist of 314f92a; benches/offset_budget.py): "
                    "sigma 9.64 mV referred to the pads' differential, 95 % interval 7.12 .. 14.92 mV, "
                    "-15.62 .. +23.43 mV"),
    "ff": (9.85e-3, "blk_calpath (tx_sense's differential read of level 1, tx_cmp clocked at 80 MHz, "
                    "tx_ladder), calpath_offset_mv over 16 mismatch samples at ff (signoff sim "
                    "signoff/trimlevel.toml blk_calpath --corner ff --samples 16 -j 3, tree of 1e5e85c: "
                    "tx_sense's 25 kohm divider units, the netlist of 314f92a; benches/offset_budget.py): "
                    "sigma 9.85 mV referred to the pads' differential, 95 % interval 7.28 .. 15.25 mV, "
                    "-18.53 .. +24.18 mV"),
}


def cal_path_offset_sigma_v(corner: str) -> float:
    """The plant's cmp_offset_sigma_v at ``corner`` (V): its own run's sigma, or the largest of
    the corners simulated."""
    if corner in CAL_PATH_OFFSET_RUNS:
        return CAL_PATH_OFFSET_RUNS[corner][0]
    return max(sigma for sigma, _ in CAL_PATH_OFFSET_RUNS.values())


def cal_path_offset_source(corner: str) -> str:
    """Where the plant's cmp_offset_sigma_v stands on, at ``corner``: the run at its own corner,
    or an assumption (the largest sigma simulated) at any other."""
    if corner in CAL_PATH_OFFSET_RUNS:
        return (f"{CAL_PATH_OFFSET_RUNS[corner][1]}; the comparator and the sense dividers together, "
                f"not run by this characterisation")
    sigma = cal_path_offset_sigma_v(corner)
    worst = [c for c, (v, _) in CAL_PATH_OFFSET_RUNS.items() if v == sigma][0]
    return (f"assumption: {sigma * 1e3:g} mV at a - b, the largest of the corners simulated, "
            f"{worst}'s (not simulated at {corner}): {CAL_PATH_OFFSET_RUNS[worst][1]}")


def cmp_tag(vcm_mv: int) -> str:
    return f"cm{vcm_mv}"


def write_cmp_deck(run_dir: Path, header: Path, netlist: Path, c) -> Path:
    """Two tx_cmp, each with its own sources: xcp with in_p - in_n = +1 mV (in_p wins: dp
    rises, out_p rises), xcn with -1 mV (dn rises, out_p falls); each SR latch starts in the
    other state (.ic), so the first decision moves out_p. At each common mode: .noise of the
    preamplifier's output pp - pn of xcp with the clock low (its DC value: the StrongARM in
    reset, the preamplifier amplifying), its differential gain (.ac, +-0.5 V on the two
    sources), and a transient of three decisions."""
    od = CMP_OVERDRIVE_V + CMP_OFFSET_V
    lines = [f"trimlevel characterisation: comparator, corner {c.name}", f".include {header}",
             f".include {netlist}", f".param vcm={CMP_VCM_MV[2] / 1000:g}",
             "Vvdd vdd 0 {vdd}"]
    clk = (f"pulse(0 {c.vdd:g} {(CMP_CLK_DELAY_S - CMP_CLK_EDGE_S / 2) * 1e9:g}n "
           f"{CMP_CLK_EDGE_S * 1e12:g}p {CMP_CLK_EDGE_S * 1e12:g}p "
           f"{(CMP_CLK_HIGH_S - CMP_CLK_EDGE_S) * 1e9:g}n {CMP_CLK_PERIOD_S * 1e9:g}n)")
    for x, sign in (("p", 1), ("n", -1)):
        ac_p, ac_n = (" AC 0.5", " AC 0.5 180") if x == "p" else ("", "")
        lines += [f"* --- x{x}: in_p - in_n = {sign * od * 1e3:+g} mV",
                  f"Vsp_{x} sp_{x} 0 DC {{vcm{sign * od / 2:+g}}}{ac_p}",
                  f"Vsn_{x} sn_{x} 0 DC {{vcm{-sign * od / 2:+g}}}{ac_n}",
                  f"Rsp_{x} sp_{x} ip_{x} {CMP_SOURCE_OHM:g} $ tx_sense's divider output",
                  f"Rsn_{x} sn_{x} in_{x} {CMP_SOURCE_OHM:g}",
                  f"Vclk_{x} cks_{x} 0 {clk}", f"Rclk_{x} cks_{x} clk_{x} 200 $ a logic output",
                  f"xc{x} ip_{x} in_{x} clk_{x} op_{x} on_{x} dec_{x} vdd 0 tx_cmp",
                  f"Cop_{x} op_{x} 0 5f $ a flip-flop input", f"Con_{x} on_{x} 0 5f",
                  f"Cdec_{x} dec_{x} 0 5f"]
    # the SR latches start against the decision each must make
    lines.append(f".ic v(op_p)=0 v(on_p)={c.vdd:g} v(op_n)={c.vdd:g} v(on_n)=0")
    lines += [".options sparse $ Sparse 1.3: KLU breaks .noise", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    for vcm in CMP_VCM_MV:
        tag = cmp_tag(vcm)
        lines += [f"alterparam vcm = {vcm / 1000:g}", "reset",
                  f"noise v(xcp.pp,xcp.pn) vsp_p dec 20 {CMP_NOISE_F_START_HZ:g} {CMP_NOISE_F_STOP_HZ:g}",
                  "setplot noise1",
                  f"wrdata char_cmp_noise_{tag}.txt onoise_spectrum",
                  f"ac lin 1 {CMP_GAIN_F_HZ:g} {CMP_GAIN_F_HZ:g}",
                  "let gain = mag(v(xcp.pp)-v(xcp.pn))",
                  f'echo "@{tag}" >> char_cmp_gain.txt',
                  "print gain >> char_cmp_gain.txt",
                  f"tran {CMP_MAX_STEP_S * 1e12:g}p {CMP_TRAN_STOP_S * 1e9:g}n 0 {CMP_MAX_STEP_S * 1e12:g}p",
                  f"wrdata char_cmp_tran_{tag}.dat v(clk_p) v(xcp.dp) v(op_p) v(clk_n) v(xcn.dn) v(op_n)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = run_dir / "char_cmp.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_cmp_gain(path: Path) -> dict:
    """``@cmNNN`` then ``gain = x`` for each common mode of CMP_VCM_MV: {vcm_mv: gain}."""
    if not path.is_file():
        raise BenchError(f"{path.name}: no record")
    vals, tag = {}, None
    tags = {cmp_tag(v): v for v in CMP_VCM_MV}
    for ln in path.read_text().splitlines():
        s = ln.strip()
        if not s:
            continue
        if s.startswith("@"):
            if s[1:] not in tags or tags[s[1:]] in vals:
                raise BenchError(f"{path.name}: not a common mode of the deck: {ln!r}")
            tag = tags[s[1:]]
            continue
        m = re.fullmatch(r"gain\s*=\s*(" + _NUM + ")", s)
        if not m or tag is None or tag in vals:
            raise BenchError(f"{path.name}: not a line of the record: {ln!r}")
        vals[tag] = float(m.group(1))
    if sorted(vals) != sorted(CMP_VCM_MV) or not all(np.isfinite(v) and v > 1 for v in vals.values()):
        raise BenchError(f"{path.name}: common modes {sorted(vals)} of {list(CMP_VCM_MV)}, "
                                f"or a gain not above 1")
    return vals


def noise_rms(f_hz, density) -> float:
    """rms of a noise spectral density (V/sqrt(Hz)) over its frequencies: the square root of
    the trapezoid integral of density^2 over f. Fails on fewer than two points, frequencies
    not rising, or a density that is negative or not finite."""
    f, s = np.asarray(f_hz, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise BenchError("noise spectrum: fewer than two points, or columns of unequal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise BenchError("noise spectrum: frequencies not rising, or a density not finite and >= 0")
    p = s ** 2
    return float(np.sqrt(np.sum(np.diff(f) * (p[1:] + p[:-1]) / 2)))


def read_noise_spectrum(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """A wrdata record of ``onoise_spectrum`` (header of two names, rows f density)."""
    data = lib.read_wrdata(path, 1, min_rows=20, time_scale=True)
    return data[:, 0], data[:, 1]


@dataclass(frozen=True)
class CmpDecision:
    clk_to_d_s: float        # clk rising (vdd/2) to the winning buffered latch node (vdd/2), third decision
    d_to_out_s: float        # that node to out_p crossing vdd/2 (the SR latch: what the logic reads), first decision
    total_s: float


def cmp_decision(t, clk, d, out, vhalf: float, out_rising: bool) -> CmpDecision:
    """Decision time of one sign from a transient of three decisions: clk rising to d rising
    (both at vhalf) in the third period, as the cmp bench measures it, plus d rising to out_p
    crossing vhalf (up when in_p won, down when in_n won) in the first, where the SR latch
    changes state (in the third it holds). Each crossing must fall inside its clock's high phase;
    a decision missing, late or the wrong way fails."""
    t = np.asarray(t, dtype=float)
    rc, dirs = crossings(t, np.asarray(clk, dtype=float) - vhalf)
    rises, falls = rc[dirs > 0], rc[dirs < 0]
    if rises.size < 3:
        raise BenchError(f"comparator: {rises.size} clock rises, 3 expected")
    def high_end(t_rise):
        after = falls[falls > t_rise]
        return after[0] if after.size else t[-1]
    dc, ddir = crossings(t, np.asarray(d, dtype=float) - vhalf)
    d_rises = dc[ddir > 0]
    def d_after(k):
        r = rises[k]
        hit = d_rises[(d_rises > r) & (d_rises < high_end(r))]
        if hit.size != 1:
            raise BenchError(f"comparator: {hit.size} rises of the latch node in clock period {k + 1}")
        return hit[0]
    d1, d3 = d_after(0), d_after(2)
    oc, odir = crossings(t, np.asarray(out, dtype=float) - vhalf)
    want = 1 if out_rising else -1
    first = oc[(oc > d1) & (oc < rises[1])]
    if first.size != 1 or odir[(oc > d1) & (oc < rises[1])][0] != want:
        raise BenchError("comparator: out_p does not move once, the decided way, after the first decision")
    if oc[oc >= rises[1]].size:
        raise BenchError("comparator: out_p moves after the first decision at a constant input")
    return CmpDecision(clk_to_d_s=float(d3 - rises[2]), d_to_out_s=float(first[0] - d1),
                       total_s=float(d3 - rises[2] + first[0] - d1))


@dataclass(frozen=True)
class CmpFigures:
    decision_ns: float       # worst over common modes and signs of CmpDecision.total_s
    decision_clk_to_d_ns: float   # worst of the cmp bench's own figure (clk to dp or dn)
    noise_pins_v_rms: float  # worst over common modes: rms of pp - pn / the differential gain
    noise_v_rms: float       # the same referred to a - b (through tx_sense's level-read gain, SENSE_GAIN_LEVEL)
    gain: dict               # preamplifier differential gain at each common mode
    by_vcm: dict             # vcm_mv: (decision + ns, decision - ns, noise at the pins V rms)


def cmp_figures(run_dir: Path, vdd: float) -> CmpFigures:
    gain = read_cmp_gain(run_dir / "char_cmp_gain.txt")
    by, worst_dec, worst_cd, worst_n = {}, 0.0, 0.0, 0.0
    for vcm in CMP_VCM_MV:
        tag = cmp_tag(vcm)
        f, s = read_noise_spectrum(run_dir / f"char_cmp_noise_{tag}.txt")
        if f[0] > CMP_NOISE_F_START_HZ * 1.001 or f[-1] < CMP_NOISE_F_STOP_HZ * 0.999:
            raise BenchError(f"char_cmp_noise_{tag}.txt: spectrum does not span the band")
        n_pins = noise_rms(f, s) / gain[vcm]
        data = lib.read_wrdata(run_dir / f"char_cmp_tran_{tag}.dat", 6, min_rows=50, time_scale=True)
        t = data[:, 0]
        dp = cmp_decision(t, data[:, 1], data[:, 2], data[:, 3], vdd / 2, out_rising=True)
        dn = cmp_decision(t, data[:, 4], data[:, 5], data[:, 6], vdd / 2, out_rising=False)
        by[vcm] = (dp.total_s * 1e9, dn.total_s * 1e9, n_pins)
        worst_dec = max(worst_dec, dp.total_s, dn.total_s)
        worst_cd = max(worst_cd, dp.clk_to_d_s, dn.clk_to_d_s)
        worst_n = max(worst_n, n_pins)
    return CmpFigures(decision_ns=worst_dec * 1e9, decision_clk_to_d_ns=worst_cd * 1e9,
                      noise_pins_v_rms=worst_n, noise_v_rms=worst_n / SENSE_GAIN_LEVEL, gain=gain, by_vcm=by)


# ---------------------------------------------------------------- run

# A deck's KLU option (".options ... klu $ reason"): the part a Sparse 1.3 rerun leaves out.
KLU_OPTION = re.compile(r"^(\.options\b[^$\n]*?)\s+klu\b[^\n]*$", re.M)


def run_deck(deck: Path, product: str) -> float:
    """ngspice on one deck (lib.run_ngspice: any failure stops, BenchError); CPU seconds. A deck
    under KLU that fails is run once more under Sparse 1.3 (<deck>_sparse.sp, its failure then
    stops the bench), as benches/ami_tables.py does, and a line on stderr names the KLU run's
    log; the CPU of both attempts is counted. Why: KLU does not yet work for every simulation (the kit's own
    start-up file says so), and with tx_esd on the slice's iref pin, its up diode to vcc, the
    static deck at ss found no operating point under KLU at 8e51335 ("Timestep too small" at an
    HBT of tx_drv; its up diode, diodevdd_2kv, alone on iref gave the same, its down diode alone
    or the strap alone did not: copies of the deck run with ngspice alone), while Sparse 1.3
    solved it. iref's up diode now goes to vdd (tx_slice: iref is a vdd-domain pin), and the
    fallback stays for any deck that KLU cannot solve."""
    try:
        return lib.run_ngspice(deck, product)
    except BenchError as err:
        text = deck.read_text()
        if not KLU_OPTION.search(text):
            raise
        klu_cpu = getattr(err, "cpu_s", 0.0)
        sys.stderr.write(f"characterise: {deck.name} did not solve under KLU ({deck.with_suffix('.log').name}, "
                         f"{klu_cpu:.1f} s of CPU), run again under Sparse 1.3 ({deck.stem}_sparse.sp)\n")
    sparse = deck.with_name(deck.stem + "_sparse.sp")
    sparse.write_text(KLU_OPTION.sub(r"\1 $ Sparse 1.3: this deck failed under KLU", text))
    return lib.run_ngspice(sparse, product) + klu_cpu


def write_static_decks(run_dir: Path, header: Path, netlist: Path, c, pts: list[StaticPoint],
                       rdc: tuple[float, float]) -> tuple[Path, Path]:
    """The static deck under KLU (on the channel's DC resistances rdc) in STATIC_SUBSTEPS and
    its retry in STATIC_SUBSTEPS_FINE (char_static.sp, char_static_fine.sp), both written before
    either runs (their writers write the slice's stage netlist, which a running deck reads)."""
    deck = write_static_deck(run_dir, header, netlist, c, pts, channel_dc_ohm=rdc)
    fine = write_static_deck(run_dir, header, netlist, c, pts, channel_dc_ohm=rdc,
                             substeps=STATIC_SUBSTEPS_FINE, deck_name="char_static_fine.sp")
    return deck, fine


def run_static_decks(deck: Path, fine: Path) -> tuple[int, float]:
    """The static deck of write_static_decks: KLU in quarters; if that fails, KLU in eighths
    (the fine deck); if that fails too, the first deck under Sparse 1.3 (char_static_sparse.sp,
    as run_deck does). Returns the substeps of the record left in char_static.txt and the CPU
    seconds of every attempt; a line on stderr names each failed run's log."""
    try:
        return STATIC_SUBSTEPS, lib.run_ngspice(deck, "char_static.txt")
    except BenchError as err:
        failed = getattr(err, "cpu_s", 0.0)
    sys.stderr.write(f"characterise: {deck.name} did not solve under KLU ({deck.stem}.log, {failed:.1f} s "
                     f"of CPU), run again under KLU in {STATIC_SUBSTEPS_FINE} substeps ({fine.name})\n")
    try:
        return STATIC_SUBSTEPS_FINE, lib.run_ngspice(fine, "char_static.txt") + failed
    except BenchError as err:
        failed += getattr(err, "cpu_s", 0.0)
    sys.stderr.write(f"characterise: {fine.name} did not solve under KLU ({fine.stem}.log), "
                     f"run again under Sparse 1.3 ({deck.stem}_sparse.sp)\n")
    sparse = deck.with_name(deck.stem + "_sparse.sp")
    sparse.write_text(KLU_OPTION.sub(r"\1 $ Sparse 1.3: this deck failed under KLU", deck.read_text()))
    return STATIC_SUBSTEPS, lib.run_ngspice(sparse, "char_static.txt") + failed


def run_static_deck(run_dir: Path, header: Path, netlist: Path, c, pts: list[StaticPoint],
                    rdc: tuple[float, float]) -> tuple[np.ndarray, float]:
    """The static deck written and run (write_static_decks, run_static_decks) and its record at
    the whole points; CPU seconds of every attempt."""
    substeps, cpu = run_static_decks(*write_static_decks(run_dir, header, netlist, c, pts, rdc))
    return read_static(run_dir / "char_static.txt", len(pts), substeps), cpu


# The characterisation's decks are independent of one another once written (each its own
# ngspice run, one thread): CHAR_WORKERS of them run at once (run_parallel). Every deck is written
# before any runs, since each writer writes the slice's stage netlist (lib.partial_slice) that a
# running deck reads. At ss the static deck (20 to 50 s of CPU) is the longest; run one after
# another the decks took 83 to 110 s of CPU, the lane's and the two-lane bench's first minutes
# and most of the model bench's.
CHAR_WORKERS = 4


def run_parallel(jobs: dict) -> dict:
    """Each job (a callable returning its result) in a thread pool of CHAR_WORKERS; the results
    by name, in the jobs' order. A job's error is raised once all have ended (the first in the
    jobs' order)."""
    with ThreadPoolExecutor(max_workers=CHAR_WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
    return {name: f.result() for name, f in futures.items()}


@dataclass(frozen=True)
class EyeDecks:
    pulse: Path
    starts: dict
    t_first: float
    mux: Path
    bits: list
    t_mux: float
    noise: Path


def write_eye_decks(run_dir: Path, header: Path, netlist: Path, c, codes: Codes) -> EyeDecks:
    """The decks of the model's eye at ``codes``: the pulse responses, the mux timing and the
    noise, written (not run)."""
    pulse, starts, t_first = write_pulse_deck(run_dir, header, netlist, c, codes)
    bits = mux_bits(MUX_SYMBOLS)
    mux, t_mux = write_mux_deck(run_dir, header, netlist, c, bits)
    noise = write_noise_deck(run_dir, header, netlist, c, codes)
    (run_dir / "char_noise.txt").unlink(missing_ok=True)
    return EyeDecks(pulse, starts, t_first, mux, bits, t_mux, noise)


def eye_jobs(e: EyeDecks) -> dict:
    """The eye decks' runs, for run_parallel: each returns its CPU seconds."""
    return {"pulse": lambda: run_deck(e.pulse, "char_pulse.dat"),
            "mux": lambda: run_deck(e.mux, "char_mux.dat"),
            "noise": lambda: run_deck(e.noise, "char_noise.txt")}


def read_eye(run_dir: Path, e: EyeDecks, ran: dict, cpu: dict):
    """The eye decks' records after their runs (``ran``: their CPU seconds by name): the pulse
    responses (their far end through char_transfer.sp, run here), the mux timing and the noise.
    Adds each deck's CPU seconds to ``cpu`` (pulse, transfer, mux, noise); returns (pulses, mux
    timing, noise)."""
    cpu["pulse"] = ran["pulse"]
    pulses = lib.read_wrdata(run_dir / "char_pulse.dat", 2, min_rows=50, time_scale=True)
    pr = pulse_responses(pulse_far_end(run_dir, pulses, cpu), e.starts, e.t_first)
    # the same pulses at the pads (the aggressor lane's near end, for tl.model's crosstalk term)
    pr["near"] = near_end_pulses(pulses, e.starts, e.t_first)
    cpu["mux"] = ran["mux"]
    mt = mux_timing(lib.read_wrdata(run_dir / "char_mux.dat", 2, min_rows=50, time_scale=True), e.bits, e.t_mux)
    cpu["noise"] = ran["noise"]
    noise = read_noise(run_dir / "char_noise.txt")
    return pr, mt, noise


def characterise(run_dir: Path, header: Path, netlist: Path, c, codes: Codes = DESIGN_CODES,
                 log=sys.stderr, commit: str | None = None,
                 eye: bool = True) -> tuple[dict, dict | None, float]:
    """All decks at one corner. Returns (plant parameters, model parameters, CPU seconds).
    commit: the project's commit the run started from (default: now, before the first deck).
    eye: run the model's eye decks (pulse, mux, noise) at ``codes``; without them (a bench that
    needs the plant alone, as the lane's training does) the model parameters are None."""
    commit = commit or commit_id()
    cpu = {}
    pts = static_points(codes, plant_only=not eye)   # the mixed and model points serve the model
    rdc = channel_dc(run_dir, cpu)
    # every deck written first, then run CHAR_WORKERS at once (run_parallel), then read
    static_decks = write_static_decks(run_dir, header, netlist, c, pts, rdc)
    cal_deck = write_cal_deck(run_dir, header, netlist, c)
    sense_deck = write_sense_deck(run_dir, header, netlist, c)
    settle_deck = write_settle_deck(run_dir, header, netlist, c, codes)
    cmp_deck = write_cmp_deck(run_dir, header, netlist, c)
    eye_written = write_eye_decks(run_dir, header, netlist, c, codes) if eye else None
    jobs = {"static": lambda: run_static_decks(*static_decks),
            "cal": lambda: run_deck(cal_deck, "char_cal.txt"),
            "sense": lambda: run_deck(sense_deck, "char_sense.dat"),
            "settle": lambda: run_deck(settle_deck, "char_settle.dat"),
            "cmp": lambda: run_deck(cmp_deck, "char_cmp_gain.txt")}
    if eye:
        jobs.update(eye_jobs(eye_written))
    ran = run_parallel(jobs)

    substeps, cpu["static"] = ran["static"]
    st = static_tables(pts, read_static(run_dir / "char_static.txt", len(pts), substeps), c.vcc)
    cpu["cal"] = ran["cal"]
    cal = cal_values(read_table(run_dir / "char_cal.txt", len(cal_points()), 6))
    cpu["sense"] = ran["sense"]
    sense_ns = sense_settle_ns(lib.read_wrdata(run_dir / "char_sense.dat", 1, min_rows=50, time_scale=True))
    cpu["settle"] = ran["settle"]
    se = settle_times(lib.read_wrdata(run_dir / "char_settle.dat", 3, min_rows=50, time_scale=True), c.vcc)
    cpu["cmp"] = ran["cmp"]
    cmpf = cmp_figures(run_dir, c.vdd)

    if eye:
        pr, mt, noise = read_eye(run_dir, eye_written, ran, cpu)

    total = sum(cpu.values())
    log.write("characterise " + c.name + ": CPU " + ", ".join(f"{k} {v:.1f} s" for k, v in cpu.items())
              + (f"; additive model error {st.additive_error_v * 1e3:.2f} mV" if eye else
                 "; additive model error not checked (plant only)")
              + f"; comparator: decision "
              f"{cmpf.decision_ns:.3f} ns (clk to dp/dn {cmpf.decision_clk_to_d_ns:.3f} ns), noise "
              f"{cmpf.noise_pins_v_rms * 1e3:.3f} mV rms at its pins, {cmpf.noise_v_rms * 1e3:.3f} mV at a - b\n")
    plant, sources = plant_parameters(st, se, cal, sense_ns, c, cmpf)
    gen = (f"generated by benches/characterise.py (bench model: signoff sim signoff/trimlevel.toml model "
           f"--corner {c.name}), corner {c.name}, commit {commit}; do not edit")
    holders = sorted(k for k, v in sources.items() if v.startswith(("placeholder", "assumption")))
    note = gen + ("; stated assumptions (not simulated): " + ", ".join(holders) if holders else "")
    plant = {"note": note, **plant}
    if not eye:
        return plant, None, total
    model = model_dict(gen, c, codes, pr, st.far_levels_v, mt, noise, cpu)
    model.update(additive_error_v=st.additive_error_v, additive_mixed=st.mixed, plant_sources=sources)
    return plant, model, total


def model_dict(gen: str, c, codes: Codes, pr: dict, far_levels_v, mt: "MuxTiming", noise, cpu) -> dict:
    """The model parameter file (tl/model.py reads it)."""
    return {"generated": gen,
            "corner": c.name,
            "codes": {"mc": codes.mc, "lc": codes.lc, "z": codes.z, "tc": codes.tc},
            "ui_s": UI_S,
            "points_per_ui": POINTS_PER_UI,
            "pulse_pre_ui": PULSE_PRE_UI,
            "pulse_baseline_v": pr["baseline_v"],
            "pulse_v": {p: pr[p] for p in PATHS},
            "pulse_near_baseline_v": pr["near"]["baseline_v"],
            "pulse_near_v": {p: pr["near"][p] for p in PATHS},
            "static_far_v": list(far_levels_v),
            "mux_main_delay_ps": mt.main_delay_ps,
            "mux_tap_delay_ps": mt.tap_delay_ps,
            "mux_dj_pp_ps": mt.dj_pp_ps,
            "mux_transitions": mt.transitions,
            "noise_v_rms": float(max(noise)),
            "noise_v_rms_by_level": list(noise),
            "noise_band_hz": [NOISE_F_START_HZ, NOISE_F_STOP_HZ],
            "cpu_s": dict(cpu)}


def characterise_model(run_dir: Path, header: Path, netlist: Path, c, codes: Codes = DESIGN_CODES,
                       bench: str = "lane", commit: str | None = None) -> tuple[dict, float]:
    """The model parameter file alone, for a bench that compares the model with the transistor
    lane: the far-end static levels at ``codes`` (8 operating points), the pulse responses, the
    mux timing and the noise; none of the plant's tables. Returns (parameters, CPU seconds)."""
    commit = commit or commit_id()
    cpu = {}
    pts = [p for p in static_points(codes) if p.tag in ("model", "model_tap0")]
    rdc = channel_dc(run_dir, cpu)
    static_decks = write_static_decks(run_dir, header, netlist, c, pts, rdc)
    eye_written = write_eye_decks(run_dir, header, netlist, c, codes)
    ran = run_parallel({"static": lambda: run_static_decks(*static_decks), **eye_jobs(eye_written)})
    substeps, cpu["static"] = ran["static"]
    rec = read_static(run_dir / "char_static.txt", len(pts), substeps)
    far = [float(rec[i, 2] - rec[i, 3]) for i, p in enumerate(pts) if p.tag == "model"]
    if [p.level for p in pts if p.tag == "model"] != [0, 1, 2, 3]:
        raise BenchError("model points out of order")
    pr, mt, noise = read_eye(run_dir, eye_written, ran, cpu)
    gen = (f"generated by benches/characterise.py (characterise_model, bench {bench}), corner {c.name}, "
           f"commit {commit}; do not edit")
    return model_dict(gen, c, codes, pr, far, mt, noise, cpu), sum(cpu.values())


def plant_parameters(st: StaticTables, se: Settle, cal: Cal, sense_ns: float, c,
                     cmpf: "CmpFigures") -> tuple[dict, dict]:
    """The contract's fields, and for each the deck or the placeholder it comes from."""
    p, src = {}, {}
    p["ladder_v"] = cal.ladder_v
    src["ladder_v"] = ("char_cal.sp: tx_ladder from vcc, tap k as tx_sense loads it while it reads level k "
                       "(sel 2 + k: t_k and t_(3-k) on its tap legs), the pads' stand-ins at level k's nominal values")
    p["ext_v"] = cal.ext_v
    src["ext_v"] = f"char_cal.sp: tx_zrep's ext with the bench's {EXT_OHM:g} ohm precision resistor"
    p["rep_v"] = cal.rep_v
    src["rep_v"] = "char_cal.sp: tx_zrep's rep against z, read through tx_sense (sel 1)"
    for pad in ("pad_p", "pad_n"):
        for part in ("ref", "mc", "lc", "z"):
            k = f"{pad}_{part}_v"
            p[k] = getattr(st, k)
            src[k] = (f"char_static.sp: tx_drv's {pad} on the coils' stage side (tx_slice's drv_{pad[-1]}, "
                      f"the node tx_sense reads); tx_bias, tx_idac x3, tx_drv, tx_coil, tx_esd x2, channel DC "
                      f"path and the 100 ohm receiver; tap code 0; one dc sweep of a point index, the "
                      f"channel's DC path standing for it")
    p["cmp_offset_v"] = 0.0
    src["cmp_offset_v"] = "tx_cmp without mismatch: 0 by symmetry of its schematic (not simulated here)"
    p["cmp_offset_sigma_v"] = cal_path_offset_sigma_v(c.name)
    src["cmp_offset_sigma_v"] = cal_path_offset_source(c.name)
    p["cmp_noise_v_rms"] = cmpf.noise_v_rms
    src["cmp_noise_v_rms"] = (
        f"char_cmp.sp: .noise of tx_cmp's preamplifier output pp - pn with clk held low (the StrongARM "
        f"in reset, the preamplifier amplifying), integrated from {CMP_NOISE_F_START_HZ:g} to "
        f"{CMP_NOISE_F_STOP_HZ:g} Hz, over its differential gain at {CMP_GAIN_F_HZ:g} Hz "
        f"({min(cmpf.gain.values()):.2f} .. {max(cmpf.gain.values()):.2f}), the worst of vcm "
        f"{', '.join(f'{v / 1000:g}' for v in CMP_VCM_MV)} V: {cmpf.noise_pins_v_rms * 1e3:.3f} mV rms "
        f"at its pins, through tx_sense's gain of {SENSE_GAIN_LEVEL:g} at a level read to a - b (the pads' "
        f"differential at sel 2 + L; sel 1's gain, {SENSE_GAIN_Z:g}, is larger: the level read's figure is the "
        f"larger referred noise, one figure for both selects); with the {CMP_SOURCE_OHM / 1e3:g} kohm sources' "
        f"thermal noise (tx_sense's divider). Left out: the StrongARM's own noise while it regenerates, "
        f"the clocked sampling of the noise, tx_sense's switches, and noise below "
        f"{CMP_NOISE_F_START_HZ:g} Hz (an offset to a search)")
    p["bias_settle_ns"] = se.wake_ns
    src["bias_settle_ns"] = "char_settle.sp: the wake from sleep (tx_bias, tx_idac, tx_drv): bias and tails start together"
    p["code_settle_ns"] = se.code_ns
    src["code_settle_ns"] = (f"char_settle.sp: pad_p within {CODE_TOL * 100:g} % of the step after mc "
                             f"{CODE_STEP[0]} -> {CODE_STEP[1]} (level 1)")
    p["z_settle_ns"] = se.z_ns
    src["z_settle_ns"] = (f"char_settle.sp: pad_p within {CODE_TOL * 100:g} % of the step after z "
                          f"{Z_STEP[0]} -> {Z_STEP[1]} (level 1)")
    p["sense_settle_ns"] = sense_ns
    src["sense_settle_ns"] = (f"char_sense.sp: in_p - in_n within {SENSE_TOL_V * 1e3:g} mV (at a - b) of its "
                              f"final value after sel 1 -> 2 and after swap 0 -> 1")
    p["wake_settle_ns"] = se.wake_ns
    src["wake_settle_ns"] = (f"char_settle.sp: sleep high -> low, both pads' drops (the MSB and LSB "
                             f"currents at level 1) within {WAKE_TOL * 100:g} % of their final values")
    p["cmp_decision_ns"] = cmpf.decision_ns
    src["cmp_decision_ns"] = (
        f"char_cmp.sp: tx_cmp as the cmp bench drives it but from tx_sense's {CMP_SOURCE_OHM / 1e3:g} kohm "
        f"(the cmp bench's sources are 240 kohm; clk 80 MHz through 200 ohm, "
        f"5 fF loads), {CMP_OVERDRIVE_V * 1e3:g} mV beyond its offset ({CMP_OFFSET_V:g}: no mismatch), "
        f"the slower sign and the worst of vcm {', '.join(f'{v / 1000:g}' for v in CMP_VCM_MV)} V: "
        f"clk rising to dp or dn in the third decision (the cmp bench's measure, "
        f"{cmpf.decision_clk_to_d_ns:.3f} ns) plus dp or dn to out_p in the first (the SR latch, whose "
        f"out_p the logic reads). tl.train drives cmp_out this long after cmp_clk rises; the logic "
        f"samples it on the edge that lowers cmp_clk, 2 cycles (12.5 ns) after")
    return p, src


def compare_static(run_dir: Path, header: Path, netlist: Path, c, codes: Codes = DESIGN_CODES,
                   log=sys.stdout) -> float:
    """The static deck twice at one corner, in folders ref/ and dc/ of run_dir: with the
    channel itself under Sparse 1.3 (the deck as it was), and as the characterisation runs it
    (the channel's DC resistances, KLU). Prints each one's CPU and the largest difference of
    the plant's tables and the far-end levels (mV); returns that difference in V."""
    pts = static_points(codes)
    out, cpu = {}, {}
    for name in ("ref", "dc"):
        d = run_dir / name
        d.mkdir(parents=True, exist_ok=True)
        cc = {}
        rdc = channel_dc(d, cc) if name == "dc" else None
        deck = write_static_deck(d, header, netlist, c, pts, channel_dc_ohm=rdc)
        cc["static"] = run_deck(deck, "char_static.txt")
        cpu[name] = sum(cc.values())
        out[name] = static_tables(pts, read_static(d / "char_static.txt", len(pts)), c.vcc)
    worst = {}
    for f in ("pad_p_ref_v", "pad_p_mc_v", "pad_p_lc_v", "pad_p_z_v", "pad_n_ref_v", "pad_n_mc_v",
              "pad_n_lc_v", "pad_n_z_v", "far_levels_v", "far_levels_tap0_v", "pad_p_levels_design_v"):
        a, b = np.array(getattr(out["ref"], f)), np.array(getattr(out["dc"], f))
        worst[f] = float(np.max(np.abs(a - b)))
    w = max(worst.values())
    log.write(f"compare_static {c.name}: CPU {cpu['ref']:.1f} s (channel, Sparse 1.3) against "
              f"{cpu['dc']:.1f} s (its DC path, KLU); largest difference "
              + ", ".join(f"{k} {v * 1e3:.6f} mV" for k, v in worst.items())
              + f"; additive model error {out['ref'].additive_error_v * 1e3:.2f} / "
              f"{out['dc'].additive_error_v * 1e3:.2f} mV\n")
    log.write(f"static_max_diff_mv = {w * 1e3:.6f}\n")
    return w


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--compare-static", action="store_true",
                    help="only the static deck, with the channel and with its DC path (compare_static)")
    args = ap.parse_args(argv)
    run_dir = lib.run_folder("characterise", args.out)
    files = lib.signoff_files("characterise")
    header, netlist = files.header, files.netlist
    c = lib.corner_from_env()
    if args.compare_static:
        try:
            compare_static(run_dir, header, netlist, c)
        except BenchError as err:
            sys.stderr.write(f"characterise: {err}\n")
            return 1
        return 0
    try:
        plant, model, cpu = characterise(run_dir, header, netlist, c)
    except BenchError as err:
        sys.stderr.write(f"characterise: {err}\n")
        return 1
    (run_dir / "plant.json").write_text(json.dumps(plant, indent=1) + "\n")
    (run_dir / "model_params.json").write_text(json.dumps(model, indent=1) + "\n")
    print(f"char_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
