"""The lane bench: Gray-mapped PRBS13 PAM4 at 10.24 GBd through the slice, pads and channel.

Serves the command bench ``lane`` of signoff/trimlevel.toml, and ``make lane``.

Steps, each in the run folder ($SIGNOFF_DIR, or --out):
 1. Icarus runs the logic (tl_regs, tl_prbs, tl_gray; tb/streams/tb_streams.sv) from reset:
    the generator's seed is written to tl_regs' SEED register through the register bus and
    read back, then the logic writes the 128-bit words and the 64 plane streams at 320 MHz.
 2. This script writes the deck: the corner's models ($SIGNOFF_HEADER), the leaf cells
    ($SIGNOFF_NETLIST), the assemblies tx_mux4 and tx_slice, the package model of the supplies
    (stage full), the channel, the bench sources and the bench receiver; ngspice runs it (one
    thread). Stage full starts from t = 0 with no operating point and no .nodeset, under uic,
    with the start-up of benches/startup.py (its targets from one small operating point of the
    bias path at the corner and codes, startup.bias_targets): the supplies and bench sources
    ramped, the bias nodes held and released, the package's inductors damped and released, the
    channel started at the pads' voltage; every start-up aid is zero from 8.0 ns on, before the
    first compared symbol, and is never present while data is compared. It runs under KLU
    (LANE_KLU_OPTIONS), again under Sparse 1.3 if KLU fails (characterise.run_deck), and the
    bench stops (exit 1, no figure) unless every latch of the four tx_mux4 is definite before
    the first compared symbol (check_latches, startup.latch_states). The first
    SLICE_SKIP_SYMBOLS symbols (benches/lib.py: how the start's settling was measured) are not
    compared.
 3. The far end is computed from the record's near end, v(pad_p) - v(pad_n), through the
    channel's exact transfer T(f) = V_rx / V_pad (lib.exact_far_end: one `.ac` of the channel
    and the bench receiver with ideal sources at the pads, transfer.sp, in this run folder):
    v_far = IFFT(FFT(v_near) T), with the near end's mean over the data held before the record
    (held_mean_v; not the operating point's level: see there); the link model and the AMI hold
    their own waveform's mean before theirs alike. The transient's own far end, v(rx_p) - v(rx_n), read low under gear
    (gear at the step ceiling damps the channel's lumped networks; the lane now integrates under
    trap, LANE_OPTIONS, where that reading is not compared yet) and is measured beside it for the
    record (subeye_min_solver_mv). The far end goes to the receiver of tl.eye: latency by
    correlation, sampling phase and three slicers from the eye; every symbol in the compared
    window is decided and compared with the level that the words' Gray map sent.
 4. Prints the figures as ``name = number`` and writes the eye plot, eye.png, in the run folder
    (the bench writes nothing outside it).

With trained codes (the default of stage full), before step 1 the bench finds its own codes:
benches.characterise simulates the blocks at this corner and writes the plant parameter file, and
the logic (tl_top in Icarus, tl.train) trains on it from reset; the lane then runs with the
codes that the logic drives in data. The link model's parameters are then made at this corner
and these codes (benches.characterise.characterise_model), and the model (tl.model.period_subeyes)
finds the sub-eyes over one whole PRBS13 period of the Gray-mapped symbols, printed as
model_subeye_period_mv (the smallest), and the window of COMPARE_SYMBOLS symbols whose smallest
sub-eye is least. The seed of step 1 is the generator state that makes the compared symbols
(the SLICE_SKIP_SYMBOLS-th on) that window (tl.prbs.seed_for_window); the bench checks that the
logic's symbols are that window; it also gives, on stderr for the record, the model's sub-eyes
on the reset state's window. With design codes there is no model, and the seed is SEED's
reset value (all ones). After step 3 the model predicts the sub-eyes on the symbols the lane
sent (the same window, after the same SLICE_SKIP_SYMBOLS), and the bench prints model_error_pct, the
worst of the three |model - transistors| / transistors.

At every stage and corner the IBIS-AMI model (ami/, built by `make ami` into the run folder,
run by tl.ami through pyibis-ami) predicts the sub-eyes on the same symbols, with the codes this
lane runs (trained or design) and the tables' column of the corner: tt typ, ss and ss_cold min
(the tables' slow column, made at ss: ss_cold has no column of its own), ff max. It runs once the
codes are known, before step 2, so that a library that does not build, load or initialise stops
the bench (exit 1) before the transistor run. The analog channel is the one a standard IBIS-AMI
flow builds from the IBIS file (ibis/trimlevel.ibs): the buffer of the corner's column (its I-V
tables, the switching of its V-t tables and its C_comp) into the channel's exact transfer and
this bench's receiver; GetWave's output is convolved with it (tl.ami). After step 3 the bench
prints ami_error_pct, the worst of the three |AMI - transistors| / transistors over this lane's
own transistor sub-eyes (as model_error_pct, through tl.model.error_pct), and the AMI's
sub-eyes on stderr. The tables are the committed ami/tl_tables.h, always. Only with --stage ideal
or --reuse, and never under signoff, may --ami-tables name another header of the same format
(e.g. the stand-in tests/cases/ami_tables_standin.h); the bench then says on stderr that the
figure compares other tables.

Stage ``full`` is the transistor lane (every block of the data path in transistors). Stage
``ideal`` swaps the whole slice for the behavioural stand-in of benches/behavioural (an ideal
current-mode PAM4 source behind its terminations): it closes the channel, receiver and
measurement chain and is never used by signoff.

Bench sources (each through a real source impedance with a real edge):
  quarter-rate clocks I, Q: C-levels (vcc-0.6 / vcc-0.9 V), 25 ps edges, 50 ohm per side
  selector phases s0..s7:    0 / vdd, 30 ps edges, 100 ohm, 320 MHz
  plane streams m, l:        0 / vdd, 50 ps edges, 200 ohm, 320 Mb/s
  reference current:         100 uA from a bench supply, 1 Mohm across it
  codes, sleep:              static, 0 / vdd through 1 kohm
  calibration inputs:        sel0..sel2, swap, cmp_clk static at 0 through 1 kohm, as the logic
                             holds them in data (sel 0 idle, cmp_clk low: rtl/tl_top.sv)
  precision resistor:        2.000 kohm from the IP's vcc to ext (its current is the IP's, and
                             counts in the energy figure); cmp_out loaded by 5 fF and 1 Mohm
Bench receiver: 100 ohm differential termination and 200 fF per side (pad and ESD).
  (with the start-up, stage full: the bench's supplies bvdd, bvcc, the code high chi, the
  phases and streams ramped with the supplies from 0, the clocks' common mode too)
Bench receiver: 100 ohm differential termination and 200 fF per side (pad and ESD).
Supplies (stage full): the bench's ideal sources Vvcc and Vvdd on the board's side of the
package model (benches/package.spice, lib.package_lines: each supply its pins' series R and L;
LANE_PACKAGE), the die's vcc_ip, vdd_ip, vss_ip on the slice; the slice's on-die decoupling is
its own (tx_slice), so that this lane and the two-lane bench's victim differ by the aggressor
only. The characterisation and the AMI tables are made on ideal supplies. The energy figure is
the IP's own supply current, i(vvcc) and i(vvdd), at the supplies' nominal voltage: the package
is series elements only. Stages drv and mux keep ideal supplies and start from their operating
point, as the convergence bench's decks do.

The seed decks (hold_seed, seed_nodes, whole_seed and the functions they use) are the stress
bench's (benches/stress.py), which still starts its operating points from them; the lane uses
them no more.
"""

from __future__ import annotations

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.lib import (BIT_RATE, CAL_STATIC_INPUTS, CKBUF_DELAY_S,
                         COMPARE_SYMBOLS, DESIGN_CODES, EXT_OHM, FULLRATE_SOURCE_OHM,
                         MAX_LATENCY_UI, MAX_STEP_S, MUX_OUTPUTS, POINTS_PER_UI, ROOT,
                         SKIP_SYMBOLS, SLICE_SKIP_SYMBOLS, SLICE_WORDS, STAGE_CUT_NETS,
                         STAGE_REMOVED, STREAM_SOURCE_OHM, T4_S, T32_S, UI_S, BenchError, Codes, Corner, channel_receiver_lines,
                         code_bits, commit_id, corner_from_env, partial_slice, pulse, pwl,
                         run_ngspice, slice_instance)
from benches import characterise, lib, startup
from tl import eye, model, prbs

STOP_MARGIN_UI = 6                   # simulated past the last compared symbol
LANE_PACKAGE = True                  # the lane's supplies through the package model (benches/package.spice)
LANE_RECORDS = ["lane.dat", "latches.dat", "supplies.dat"]   # the records of the deck with the start-up
LANE_OPTIONS = ".options method=trap reltol=1e-3 $ trap: gear at the 5 ps ceiling damped the pad coils' ring (step_convergence, docs/failures.md)"
# The lane's own deck (with the start-up) under KLU: its transient in 0.61 to 0.83 of Sparse
# 1.3's CPU with the same time points and iterations (a 6 ns window of the tt lane deck,
# docs/cpu.md); a run that fails under KLU runs again under Sparse 1.3 (characterise.run_deck,
# which takes this option's klu out).
LANE_KLU_OPTIONS = (".options method=trap reltol=1e-3 klu $ trap: gear at the 5 ps ceiling damped the "
                    "pad coils' ring (step_convergence, docs/failures.md); KLU, with a Sparse 1.3 rerun "
                    "on a failure (characterise.run_deck)")

# Design timing at the typical corner, from the block benches (trimlevel: architecture and
# block contracts, Timing): streams change at 2.5 UI mod 4 after ci_p rises at tx_mux4
# (CKBUF_DELAY_S: benches/lib.py).
SEL8_C2C_DELAY_S = 200e-12           # s_k rising at tx_sel8 to its stream at tx_mux4 (sel8 bench, tt: 198-204 ps)
STREAM_LEAD_UI = 1.25                # plane streams change this long before s0 rises

# Design codes (lib.DESIGN_CODES): the codes of the first transistor lane, fixed by hand. The
# stages drv and mux use them; stage full uses the codes that the logic finds on the model at the corner.
IDEAL_TAP = 0.15                     # stand-in's post-cursor weight (h1/h0 of the channel is 0.17)


# ---------------------------------------------------------------- stimulus

def run_logic(run_dir: Path, words: int, seed: int) -> tuple[list[int], list[tuple[int, int]]]:
    """Icarus: words and plane streams from the logic, read back strictly. The seed is written
    to tl_regs' SEED through the register bus before data (tb_streams), and SEED must read it
    back."""
    if not 0 < seed < (1 << prbs.ORDER):
        raise BenchError(f"lane: seed {seed:#x} is not a non-zero 13-bit state")
    vvp = run_dir / "streams.vvp"
    planes_path, words_path = run_dir / "planes.txt", run_dir / "words.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                    str(ROOT / "rtl/tl_prbs.sv"), str(ROOT / "rtl/tl_gray.sv"),
                    str(ROOT / "rtl/tl_regs.sv"), str(ROOT / "tb/streams/tb_streams.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+words={words}", f"+out={planes_path}",
                           f"+words_out={words_path}", f"+seed={seed:x}"], check=True,
                          cwd=run_dir, capture_output=True, text=True)
    (run_dir / "streams.log").write_text(done.stdout + done.stderr)
    if f"SEED written {seed:04x}, reads {seed:04x}" not in done.stdout:
        raise BenchError(f"lane: the logic's SEED register did not take {seed:#06x} "
                         f"(see {run_dir / 'streams.log'})")
    w = prbs.read_words(words_path)
    p = prbs.read_planes(planes_path)
    if len(w) < words or len(p) < 2 * words:
        raise BenchError(f"lane: logic wrote {len(w)} words and {len(p)} plane cycles, "
                         f"{words} and {2 * words} needed")
    return w[:words], p[:2 * words]


# ---------------------------------------------------------------- deck

def first_ci_edge_s(t_phase0_s: float) -> float:
    """The first rising 50 % point of ci_p at the bench's clock pins (s): ci_p rises at the
    tx_mux4 pins 2.5 UI (mod 4) before the streams change, and not before 2 UI."""
    t_stream_s = t_phase0_s + SEL8_C2C_DELAY_S
    t_ci_s = t_stream_s - 2.5 * UI_S - CKBUF_DELAY_S
    while t_ci_s < 2 * UI_S:
        t_ci_s += T4_S
    return t_ci_s


def bench_sources(planes, c: Corner, t_phase0_s: float, codes: Codes = DESIGN_CODES,
                  ramp: bool = False) -> tuple[list[str], float]:
    """Clocks, phases, plane streams, reference and codes. Returns lines and ci's first edge.
    With ramp (the start-up of benches/startup.py) the bench's supplies bvdd, bvcc and the code
    high chi rise from 0 along the supplies' ramp, and so do the selector phases and plane
    streams (each PWL times r(t), startup.ramped_points) and the clocks' common mode (su_ckcm,
    the clocks' swing on it): the bench's logic and clock sources are powered as the slice is,
    so that none drives a junction of the slice forward while its supplies are still low."""
    from benches import startup
    lines = ["* --- bench sources (outside the IP); their supply is bvdd, not counted"]
    if ramp:
        lines.append(f"Vbvdd bvdd 0 {startup.ramp_pwl(c.vdd)}")
        lines.append(f"Vbvcc bvcc 0 {startup.ramp_pwl(c.vcc)}")
    else:
        lines.append(f"Vbvdd bvdd 0 {c.vdd}")
        lines.append(f"Vbvcc bvcc 0 {c.vcc}")
    t_ci_s = first_ci_edge_s(t_phase0_s)
    hi, lo = f"{c.vcc - 0.6:.4f}", f"{c.vcc - 0.9:.4f}"
    ref = "0"
    if ramp:
        # the clocks' common mode vcc - 0.75 V ramped, their 0.3 V swing on it
        hi, lo, ref = "0.15", "-0.15", startup.CLOCK_CM_NET
        lines.append(f"Vsu_ckcm {ref} 0 {startup.ramp_pwl(c.vcc - 0.75)} $ the clocks' common mode, "
                     f"ramped with the supplies")
    for name, t0 in (("cki", t_ci_s), ("ckq", t_ci_s + UI_S)):
        lines.append(f"V{name}_p {name}_sp {ref} {pulse(lo, hi, t0, 25e-12, 2 * UI_S, T4_S)}")
        lines.append(f"V{name}_n {name}_sn {ref} {pulse(hi, lo, t0, 25e-12, 2 * UI_S, T4_S)}")
        lines.append(f"R{name}_p {name}_sp {name}_p 50")
        lines.append(f"R{name}_n {name}_sn {name}_n 50")
    # selector phases: s_k high in slot k, 30 ps edges, a 30 ps gap between neighbours. Slot 7
    # of the cycle before the first is open from t = 0, so that the selectors' common nodes are
    # driven at the operating point, as they are in use (a gate is always open).
    n_cycles = len(planes)
    for k in range(8):
        times, vals = [], []
        for cyc in range(-1, n_cycles + 1):
            t_rise = t_phase0_s + cyc * T32_S + k * T4_S
            t_fall = t_rise + T4_S - 30e-12
            for t, v in ((t_rise - 15e-12, 0.0), (t_rise + 15e-12, c.vdd),
                         (t_fall - 15e-12, c.vdd), (t_fall + 15e-12, 0.0)):
                if t > 0:
                    times.append(t)
                    vals.append(v)
        v0 = c.vdd if k == 7 else 0.0
        if ramp:
            pts = startup.ramped_points([(0.0, v0)] + list(zip(times, vals)))
            lines.append(f"Vs{k} s{k}_s 0 PWL(" + " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in pts) + ")")
        else:
            pts = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in zip(times, vals))
            lines.append(f"Vs{k} s{k}_s 0 PWL(0 {v0:.4g} {pts})")
        lines.append(f"Rs{k} s{k}_s s{k} 100")
    # plane streams: cycle c valid from t_phase0 + 32 c UI - 1.25 UI
    times = [0.0] + [t_phase0_s + cyc * T32_S - STREAM_LEAD_UI * UI_S for cyc in range(1, len(planes))]
    for plane, idx in (("m", 0), ("l", 1)):
        for i in range(32):
            vals = [c.vdd * ((p[idx] >> i) & 1) for p in planes]
            pts = lib.pwl_points(times, vals, 50e-12)
            if ramp:
                pts = startup.ramped_points(pts)
            lines.append(f"V{plane}{i} {plane}{i}_s 0 PWL("
                         + " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in pts) + ")")
            lines.append(f"R{plane}{i} {plane}{i}_s {plane}{i} 200")
    # the reference: 100 uA from the bench supply bvdd (vdd: the reference is a vdd-domain
    # source, so tx_slice's ESD on iref has its up diode to vdd, not vcc; with it to vcc the
    # core seed deck at ss found no operating point, and a bench PMOS mirror in place of this
    # source did not help: docs/failures.md, tx_esd on iref). From t = 0 also with ramp: the
    # start-up holds iref's node (startup.BIAS_HOLD_NODES).
    lines.append("Iref bvdd iref 100u")
    lines.append("Rref bvdd iref 1Meg")
    lines.append(f"Vchi chi 0 {startup.ramp_pwl(c.vdd)}" if ramp else "Vchi chi 0 {vdd}")
    for name, code, n in (("z", codes.z, 5), ("mc", codes.mc, 6), ("lc", codes.lc, 6), ("tc", codes.tc, 4)):
        for b, bit in enumerate(code_bits(code, n)):
            lines.append(f"R{name}{b} {name}{b} {'chi' if bit else '0'} 1k")
    lines.append("Rsleep sleep 0 1k")
    # calibration blocks, static in data: sel 0 (idle), swap 0, cmp_clk low (rtl/tl_top.sv)
    for name in CAL_STATIC_INPUTS:
        lines.append(f"R{name} {name} 0 1k")
    lines.append(f"Rext vcc_ip ext {EXT_OHM:g} $ bench precision resistor, ext to the IP's vcc")
    lines.append("Ccmp_out cmp_out 0 5f $ a flip-flop input of the logic")
    lines.append("Rcmp_out cmp_out 0 1Meg $ its leakage; a DC path where the comparator is taken out")
    lines.append("Ccmp_dec cmp_dec 0 5f $ the comparator's decided output, a flip-flop input too")
    lines.append("Rcmp_dec cmp_dec 0 1Meg $ likewise a DC path where the comparator is taken out")
    return lines, t_ci_s


def ideal_stand_in(symbols_sent, c: Corner, t_first_s: float) -> list[str]:
    """Behavioural stand-in for the slice: a PAM4 source behind 50 ohm per side, with the
    transistor slice's weights: 3 mA a unit of amplitude about 11 mA a side, and a post-cursor
    tap of IDEAL_TAP of the main weight subtracted."""
    amp = 2 * np.asarray(symbols_sent, dtype=float) - 3    # -3, -1, +1, +3
    amp = amp - IDEAL_TAP * np.concatenate([[0.0], amp[:-1]])
    i_p = 0.011 - 0.003 * amp                              # about 2 .. 20 mA into pad_p (A)
    i_n = 0.022 - i_p
    times = [0.0] + [t_first_s + n * UI_S for n in range(1, len(amp))]
    lines = ["* --- behavioural stand-in of the slice (bench only): benches/behavioural/ideal_tx.spice"]
    lines.append(f".include {ROOT / 'benches/behavioural/ideal_tx.spice'}")
    lines.append(f"Vthp thp 0 PWL({pwl(times, [c.vcc - 50 * x for x in i_p], 25e-12)})")
    lines.append(f"Vthn thn 0 PWL({pwl(times, [c.vcc - 50 * x for x in i_n], 25e-12)})")
    lines.append("xtx thp thn pad_p pad_n ideal_tx")
    lines.append("Vvcc vcc_ip 0 {vcc}")
    lines.append("Vvdd vdd_ip 0 {vdd}")
    return lines


# The stages (STAGE_REMOVED, STAGE_CUT_NETS), the partial slice and the stand-in loads are the
# library's (benches/lib.py), shared with the characterisation.


def stand_in_sources(stage: str, symbols_sent, c: Corner, t_ci_s: float, planes=None,
                     core_op: dict | None = None) -> list[str]:
    """Bench stand-ins for the blocks taken out: D-level PWL streams and bias loads.

    No top-level node is named vdd or vcc: ngspice reads such a node in an instance line as
    the parameter of that name (docs/failures.md)."""
    lines = [f"* --- stand-ins for the blocks taken out in stage {stage} (bench only)"]
    sym = np.asarray(symbols_sent)
    msb, lsb = (sym >> 1) & 1, sym & 1
    hi, lo = c.vcc, c.vcc - 0.3
    t_mux_s = t_ci_s + CKBUF_DELAY_S                # ci_p rising at the mux pins
    if stage == "drv":
        # full-rate streams at the output stage: symbol n in UI n; the taps one UI later.
        # The first UI starts 1.5 UI after a ci edge, as the muxes' retimed output would.
        t_first = t_mux_s + 1.5 * UI_S
        n = len(sym)
        times = [0.0] + [t_first + k * UI_S for k in range(1, n)]
        streams = {"m": msb, "l": lsb, "tm": np.concatenate([[0], msb[:-1]]),
                   "tl": np.concatenate([[0], lsb[:-1]])}
        for name, bits in streams.items():
            for side, pol in (("p", 1), ("n", 0)):
                vals = [hi if b == pol else lo for b in bits]
                lines.append(f"Vsi_{name}_{side} si_{name}_{side} 0 PWL({pwl(times, vals, 25e-12)})")
                lines.append(f"Rsi_{name}_{side} si_{name}_{side} {name}_{side} {FULLRATE_SOURCE_OHM}")
    elif stage == "mux":
        # stream j carries symbols 4n + j and changes at 2.5 UI (mod 4) after ci_p at the mux
        t_change = t_mux_s + 2.5 * UI_S
        nq = len(sym) // 4
        times = [0.0] + [t_change + k * T4_S for k in range(1, nq)]
        for plane, bits in (("m", msb), ("l", lsb)):
            for j in range(4):
                b = bits[j::4][:nq]
                for side, pol in (("p", 1), ("n", 0)):
                    vals = [hi if x == pol else lo for x in b]
                    lines.append(f"Vsi_d{plane}{j}_{side} si_d{plane}{j}_{side} 0 "
                                 f"PWL({pwl(times, vals, 40e-12)})")
                    lines.append(f"Rsi_d{plane}{j}_{side} si_d{plane}{j}_{side} d{plane}{j}_{side} "
                                 f"{STREAM_SOURCE_OHM}")
    elif stage == "seed_core":
        # slot 7 is open at t = 0: selector j passes its input 8j + 7 of the first cycle
        for plane, idx in (("m", 0), ("l", 1)):
            for j in range(4):
                v = c.vdd * ((planes[0][idx] >> (8 * j + 7)) & 1)
                lines.append(f"Vsi_y{plane}{j} si_y{plane}{j} 0 {v:.4g}")
                lines.append(f"Rsi_y{plane}{j} si_y{plane}{j} y{plane}{j} 100")
    elif stage == "seed_out":
        for net in MUX_OUTPUTS:
            v = core_op[f"xtx.{net}"]
            lines.append(f"Vsi_{net} si_{net} 0 {v:.6g}")
            lines.append(f"Rsi_{net} si_{net} {net} {FULLRATE_SOURCE_OHM}")
    lines += lib.bias_stand_in_loads(stage)
    return lines


# The muxes' latches at t = 0. With the lane's sources at t = 0 (ci and cq low) some latches of
# each tx_mux4 hold (tx_mux4 and tx_slice: in the data muxes R2, R3a and R3, whose clock ci_p or
# cq_p is low; in the tap muxes, clocked with ci and cq swapped, R1, R2 and R3a), and a holding
# CML latch is bistable with a third, balanced solution (both outputs equal) between its two
# states. An operating point from no start lands on any of them: in the clean-clone CI run of
# 09ee6f8 the lane's core seed deck at tt landed on states that were not those of its streams
# (R2 of the data muxes high with P2 low), at ss on every holding latch's balance (r2, r3 of
# the data muxes at 2.2214 V both sides, after true gmin stepping), the whole deck at tt on the
# balance too (r2, r3a, r3 at 2.348 V both sides, the pads at -0.1 mV, true gmin stepping), and
# at ss_cold the stress bench's awake_00 on the other state (pads +492.8 mV for streams 00). So
# the core seed deck holds every latch at the state of the stream that reaches it
# (MUX_LATCH_SOURCES: P_j and R1 of stream j, R2 of stream 2, R3a and R3 of stream 3), as if its
# clock had last opened it on its present input (a stream at 1 sets its _p side high); the
# transparent latches are at that state anyway. Its analysis (core_pull_lines, write_deck):
#  - its operating point, at t = 0, has every latch started (.nodeset) at that state, vcc on the
#    high side and vcc - D_SWING_V on the low, and each latch's low side pulled down by
#    LATCH_SEED_A (a current source scaled by the bench source si_pull, 1 V there), which leaves
#    the latch one solution, its state, whichever of gmin or source stepping ngspice needs (a
#    .nodeset alone is Newton's first start only; gmin stepping starts from no state);
#  - a short transient then releases the pull (si_pull from 1 V to 0 over PULL_RELEASE_S) and
#    runs on to PULL_SEED_STOP_S, before the first edge of any bench source, so that every
#    source holds its value at t = 0; a latch is stable in its state, so it stays there as the
#    pull goes, and its last point is the core as it is, with no pull (read_sweep_end), within
#    the settling of its nodes (a latch's output tau is about 16 ps; the release ends 140 ps
#    before the record).
# The release was first a dc sweep of si_pull from 1 to 0 in tenths, each point from the one
# before: at tt, ss and ss_cold it held, but at ff its later points failed Newton (the latch
# nodes moved 5 mV a step) and each fell to gmin and source stepping from no start again (more
# than 9 minutes of one deck; docs/failures.md, the hv CML leaves back). A transient has a
# capacitance on every node and cuts its own step, which a sweep point has not. Releasing the
# pull in one step instead, a second operating point seeded with every node of the first,
# failed Newton at tt (300 uA and 100 uA; it fell to gmin stepping and landed on the balance;
# working runs outside signoff on 09ee6f8's cells, docs/failures.md). 100 uA is a sixth of a
# latch's 0.6 mA tail (48 mV on its 480 ohm load); 300 uA took sel4's rppd loads past their
# model's vmax (OSDI warnings) and 10 uA had left a shifted balance at ff (docs/failures.md, the
# holding latch's balanced solution).
# Its operating point is tried first from Newton straight to source stepping (.options
# gminsteps=0, PULL_SEED_OPTIONS), then, if that fails, with ngspice's whole sequence (gmin
# stepping first; hold_seed): with the hv leaves at ff dynamic and true gmin stepping both
# failed on it, minutes each, before source stepping converged, while at ss_cold source
# stepping alone failed (NaN from the HBTs' self-heating, then the transient op, 34 s) where
# dynamic gmin stepping converged (docs/failures.md, the core seed's release).
# The stress bench (benches/stress.py) uses this deck in its awake states; it checks the record
# (check_latch_states) before it seeds the whole deck from it (whole_seed). The lane's own deck
# has no operating point: it starts from t = 0 (benches/startup.py).
BIAS_START_V = {"ib_mux": 1.0, "ib_ck": 1.0}
MUX_LATCH_SOURCES = {"p0": 0, "p1": 1, "p2": 2, "p3": 3, "r1": 1, "r2": 2, "r3a": 3, "r3": 3}
MUX_PLANES = {"xmuxm": "m", "xmuxtm": "m", "xmuxl": "l", "xmuxtl": "l"}
LATCH_SEED_A = 100e-6                # a latch's low side pulled down in the held op, before the release (A)
PULL_RELEASE_S = (20e-12, 60e-12)    # si_pull falls from 1 V to 0 between these times (s)
PULL_SEED_STOP_S = 200e-12           # the release's transient ends (and is recorded) here (s)
PULL_SEED_MAX_STEP_S = 2e-12         # its step ceiling, a twentieth of the 40 ps release (s)
PULL_SEED_OPTIONS = ".options gminsteps=0 $ the latch-holding op, first try: Newton, then source stepping (hold_seed)"
LATCH_STATE_MIN_V = 0.1              # a latch at a state: |v(_p) - v(_n)| at least this (V)


def latch_bits(planes) -> dict:
    """Each mux latch's wanted state at t = 0 (1: its _p side high), from the first plane cycle:
    stream j of a plane is selector j's input 8 j + 7 (slot 7 open at t = 0)."""
    out = {}
    for mux, plane in MUX_PLANES.items():
        word = planes[0][0 if plane == "m" else 1]
        for latch, j in MUX_LATCH_SOURCES.items():
            out[f"xtx.{mux}.{latch}"] = (word >> (8 * j + 7)) & 1
    return out


def core_pull_lines(planes, c: Corner) -> list[str]:
    """The core seed deck's latch starts and pulls: a .nodeset of every mux latch at its wanted
    state (latch_bits) and a pull-down of LATCH_SEED_A on its low side, scaled by si_pull."""
    lines = ["* --- the core seed: each mux latch at the state of its stream, its low side pulled "
             "down while si_pull is up (benches/lane.py core_pull_lines; not in the whole deck)",
             "Vsi_pull si_pull 0 PWL(0 1 {:g}p 1 {:g}p 0)".format(*(t * 1e12 for t in PULL_RELEASE_S))]
    for latch, bit in latch_bits(planes).items():
        hi, lo = c.vcc, c.vcc - lib.D_SWING_V
        vp, vn = (hi, lo) if bit else (lo, hi)
        low = "n" if bit else "p"
        lines.append(f".nodeset v({latch}_p)={vp:.4g} v({latch}_n)={vn:.4g}")
        lines.append(f"Gsi_{latch.replace('.', '_')} {latch}_{low} 0 si_pull 0 {LATCH_SEED_A:g}")
    return lines


def hold_seed(run_dir: Path, header: Path, netlist: Path, planes, sent, c: Corner, codes: Codes,
              name: str, check: bool = True, package: bool = False) -> tuple[dict, float]:
    """The core seed deck with its muxes' latches held and released (core_pull_lines), its
    record checked (check_latch_states; not with check False): (record, CPU s). Its operating point by Newton and
    source stepping first (source_first); if that run fails, the deck again with ngspice's
    whole sequence, and the CPU of both runs is counted. The first run's log is kept beside
    (NAME_source_first.log)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck, _ = write_deck(run_dir, "seed_core", header, netlist, planes, sent, c, 0.0, name=name,
                         codes=codes, hold_latches=True, source_first=True, package=package)
    try:
        run_ngspice(deck, f"{name}.raw")
    except BenchError as e:
        sys.stderr.write(f"lane {c.name}: {name}: Newton and source stepping failed ({str(e)[:200]}); "
                         "the deck again with gmin stepping first\n")
        deck.with_suffix(".log").replace(run_dir / f"{name}_source_first.log")
        deck, _ = write_deck(run_dir, "seed_core", header, netlist, planes, sent, c, 0.0, name=name,
                             codes=codes, hold_latches=True, source_first=False, package=package)
        run_ngspice(deck, f"{name}.raw")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = read_sweep_end(run_dir / f"{name}.raw")
    if check:
        check_latch_states(core, planes)
    return core, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def check_latch_states(core: dict, planes, record: str = "the core seed deck's") -> None:
    """Stops the bench unless every mux latch of a record (the core seed deck's, or the whole
    slice's: ``record`` names it in the message) sits at its wanted state (latch_bits):
    v(_p) - v(_n) at least LATCH_STATE_MIN_V with the stream's sign."""
    wrong = []
    for latch, bit in latch_bits(planes).items():
        try:
            diff = core[f"{latch}_p"] - core[f"{latch}_n"]
        except KeyError:
            raise BenchError(f"lane: {record} record holds no {latch}_p or {latch}_n") from None
        if abs(diff) < LATCH_STATE_MIN_V or (diff > 0) != bool(bit):
            wrong.append(f"{latch} {diff * 1e3:+.1f} mV (stream {bit})")
    if wrong:
        raise BenchError(f"lane: {record} operating point is not on the latches' states: "
                         + ", ".join(wrong))


def write_deck(run_dir: Path, stage: str, header: Path, netlist: Path | None, planes,
               symbols_sent, c: Corner, t_stop_s: float, nodeset: dict | None = None,
               core_op: dict | None = None, name: str = "lane",
               codes: Codes = DESIGN_CODES, max_step_s: float = MAX_STEP_S,
               hold_latches: bool = False, source_first: bool = False,
               package: bool = False, start: "startup.Start | None" = None) -> tuple[Path, float]:
    """The lane deck (a transient, at the step ceiling max_step_s, s), or with stage seed_* an
    operating-point deck; seed_core with hold_latches holds the muxes' latches at their
    streams' state (core_pull_lines) and ends in a short transient that releases them
    (read_sweep_end); source_first then skips gmin stepping (PULL_SEED_OPTIONS, hold_seed).
    With package the IP's supplies come through the package model (lib.package_lines), else
    from ideal sources. With start (stage full only: the lane's own deck) the transient starts
    from t = 0 under uic with the start-up of benches/startup.py (its supplies and bench
    sources ramped, the bias holds, the package aid with start.package, the channel's .ic),
    runs under KLU (LANE_KLU_OPTIONS) and records the mux latches too (latches.dat); without
    it (the stress bench's decks, stage drv and mux) the transient starts from the operating
    point, as before."""
    from benches import startup
    if start is not None:
        if stage != "full" or nodeset:
            raise BenchError("lane: the start-up is for stage full, with no .nodeset")
        package = start.package
    lines = [f"trimlevel lane, stage {stage}, corner {c.name}",
             f".include {header}"]
    t_phase0_s = 2 * UI_S + STREAM_LEAD_UI * UI_S
    if stage in STAGE_REMOVED:
        if netlist is None:
            raise BenchError(f"lane: stage {stage} needs the cells ($SIGNOFF_NETLIST)")
        lines += [f".include {netlist}", f".include {ROOT / 'blocks/tx_mux4.spice'}"]
        if stage == "full":
            lines.append(f".include {ROOT / 'blocks/tx_slice.spice'}")
        else:
            lines.append(f".include {partial_slice(stage, run_dir)}")
        src, t_ci_s = bench_sources(planes, c, t_phase0_s, codes, ramp=start is not None)
        vss = lib.PACKAGE_VSS if package else "0"
        sup = ((startup.ramp_pwl(c.vcc), startup.ramp_pwl(c.vdd)) if start is not None
               else ("{vcc}", "{vdd}"))
        if package:
            lines += lib.package_lines(*sup) + src
        else:
            lines += ["* --- supplies of the IP: their power is the energy figure",
                      f"Vvcc vcc_ip 0 {sup[0]}", f"Vvdd vdd_ip 0 {sup[1]}"] + src
        if stage == "full":
            lines.append(slice_instance(vss=vss))
        else:
            lines += stand_in_sources(stage, symbols_sent, c, t_ci_s, planes, core_op)
            lines.append(slice_instance(STAGE_CUT_NETS[stage], "tx_slice_part", vss=vss))
    elif stage == "ideal":
        lines += ideal_stand_in(symbols_sent, c, t_phase0_s)
    else:
        raise BenchError(f"lane: unknown stage {stage}")
    lines += channel_receiver_lines()
    if start is not None:
        lines += start.lines(("xtx",), vss, "vcc_ip", "vdd_ip")
        lines += start.channel_lines()
        lines.append(LANE_KLU_OPTIONS)
    else:
        lines.append(LANE_OPTIONS)
    if stage == "seed_core":
        lines.append(".nodeset " + " ".join(f"v(xtx.{n})={v:g}" for n, v in BIAS_START_V.items())
                     + " $ the hv diodes' bias lines (BIAS_START_V)")
    if stage == "seed_core" and hold_latches:
        lines += core_pull_lines(planes, c)
        if source_first:
            lines.append(PULL_SEED_OPTIONS)
    if nodeset:
        lines.append(f"* --- operating-point seed: the nodes of the seed decks' records")
        lines += [f".nodeset v({k})={v:.6g}" for k, v in sorted(nodeset.items())]
    lines.append(".control")
    if stage == "seed_core" and hold_latches:
        # the release's transient must end before the first edge of any bench source (ci's
        # rise at t_ci_s, s7's fall 45 ps before t_phase0_s): its sources hold their t = 0 values
        first_edge_s = min(t_ci_s, t_phase0_s - 45e-12)
        if PULL_SEED_STOP_S >= first_edge_s:
            raise BenchError(f"lane: the core seed's release ends at {PULL_SEED_STOP_S * 1e12:.0f} ps, "
                             f"not before the bench sources' first edge at {first_edge_s * 1e12:.0f} ps")
        # its step ceiling given: without it ngspice takes (tstop - tstart) / 50, 20 fs with the
        # record's last picosecond only, and the release took about 3 minutes at ss_cold
        lines += [f"tran 1p {PULL_SEED_STOP_S * 1e12:g}p {PULL_SEED_STOP_S * 1e12 - 1:g}p "
                  f"{PULL_SEED_MAX_STEP_S * 1e12:g}p $ the latches' pulls released (core_pull_lines)",
                  "set filetype=ascii",
                  f"write {name}.raw $ read_sweep_end"]
    elif stage.startswith("seed_"):
        lines += ["op", f"print all > {name}.txt"]
    elif start is not None:
        lines += [f"tran 0.5p {t_stop_s * 1e12:.1f}p 0 {max_step_s * 1e12:g}p uic $ step ceiling; "
                  f"uic: no operating point, the start-up of benches/startup.py",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "wrdata lane.dat v(rx_p)-v(rx_n) i(vvcc) i(vvdd) v(pad_p)-v(pad_n)",
                  "wrdata latches.dat " + " ".join(startup.latch_record_expr("xtx")),
                  "wrdata supplies.dat " + (f"v(vcc_ip)-v({vss}) v(vdd_ip)-v({vss})" if vss != "0"
                                            else "v(vcc_ip) v(vdd_ip)") + " v(pad_p) v(pad_n)"]
    else:
        lines += [f"tran 0.5p {t_stop_s * 1e12:.1f}p 0 {max_step_s * 1e12:g}p $ step ceiling",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "wrdata lane.dat v(rx_p)-v(rx_n) i(vvcc) i(vvdd) v(pad_p)-v(pad_n)"]
    lines += ["quit", ".endc", ".end"]
    if start is not None:
        startup.check_ic_under_klu(lines)
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, t_phase0_s


# ---------------------------------------------------------------- run and measure

def is_netlist_node(name: str) -> bool:
    """Whether a record's name is a node of the netlist, which a .nodeset can take: not a
    model-internal node (``#`` in the name, or the ``n.`` prefix of OSDI devices), not a
    branch current."""
    return not ("#" in name or name.startswith(("n.", "i(")) or name.endswith("branch"))


def read_op_print(path: Path) -> dict:
    """Node voltages of an ngspice ``print all`` after ``op``: lines ``name = value``.

    Model-internal nodes (``#`` in the name, or the ``n.`` prefix of OSDI devices) and branch
    currents are left out, since a .nodeset takes nodes of the netlist only. Any other line
    that is not ``name = number``, or an empty record, stops the bench."""
    out = {}
    text = path.read_text() if path.is_file() else ""
    for ln in text.splitlines():
        if not ln.strip():
            continue
        parts = ln.split(" = ")
        if len(parts) != 2 or not parts[0].strip() or " " in parts[0].strip():
            raise BenchError(f"lane: {path}: not a line of an operating point: {ln!r}")
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError:
            raise BenchError(f"lane: {path}: not a number: {ln!r}")
        if not np.isfinite(value):
            raise BenchError(f"lane: {path}: {name} is not finite")
        if not is_netlist_node(name):
            continue
        out[name] = value
    if not out:
        raise BenchError(f"lane: {path} holds no node voltage")
    return out


def read_sweep_end(path: Path, with_scale: bool = False):
    """Node voltages at the last point of an ngspice sweep or transient written as an ASCII raw
    file (``set filetype=ascii``, ``write``; the core seed deck's release): ``No. Variables: N``, ``No. Points: P``,
    ``Variables:`` with N lines ``k v(node) type`` (or ``i(source)``), then ``Values:`` with P
    points of N values (the first with its point's index). ``print all`` would not serve: its tables cut each name to 15
    characters. The names are left out as read_op_print leaves them out (model-internal nodes,
    branch currents), and the sweep variable or time itself. A header or point that is missing or
    garbled, a value that is not finite, or no node at all stops the bench. With with_scale,
    (the last point's sweep value or time, the nodes)."""
    text = path.read_text(errors="replace") if path.is_file() else ""
    lines = text.splitlines()

    def header(key):
        for ln in lines:
            if ln.startswith(key):
                try:
                    return int(ln.split(":", 1)[1])
                except ValueError:
                    break
        raise BenchError(f"lane: {path}: no line {key!r} with a count")

    n_vars, n_points = header("No. Variables:"), header("No. Points:")
    try:
        v0, d0 = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise BenchError(f"lane: {path}: no Variables: or Values: section") from None
    names = []
    for ln in lines[v0 + 1:v0 + 1 + n_vars]:
        w = ln.split()
        if len(w) < 2 or not w[0].isdigit() or int(w[0]) != len(names):
            raise BenchError(f"lane: {path}: not a line of the variables: {ln!r}")
        names.append(w[1][2:-1] if w[1].startswith("v(") and w[1].endswith(")") else w[1])
    values = " ".join(lines[d0 + 1:]).split()
    if n_points < 1 or len(names) != n_vars or len(values) != n_points * (n_vars + 1):
        raise BenchError(f"lane: {path}: {len(values)} words of values, {n_points} points of "
                         f"{n_vars} values and an index expected")
    last = values[-(n_vars + 1):]
    if last[0] != str(n_points - 1):
        raise BenchError(f"lane: {path}: the last point is numbered {last[0]}, not {n_points - 1}")
    out = {}
    for name, word in zip(names[1:], last[2:]):
        try:
            v = float(word)
        except ValueError:
            raise BenchError(f"lane: {path}: not a number: {word!r} ({name})") from None
        if not np.isfinite(v):
            raise BenchError(f"lane: {path}: {name} is not finite")
        if not is_netlist_node(name):
            continue
        out[name] = v
    if not out:
        raise BenchError(f"lane: {path} holds no node voltage")
    if with_scale:
        try:
            scale = float(last[1])
        except ValueError:
            raise BenchError(f"lane: {path}: not a number: {last[1]!r} ({names[0]})") from None
        return scale, out
    return out


SEED_OUT_PREFIXES = ("xtx.xdrv.", "xtx.xdac", "xtx.xesd", "xtx.drv_", "xtx.ibm", "xtx.ibl",
                     "xtx.xcoil.", "xtx.cpad_",                  # the pads' coils (tx_coil)
                     "xtx.ibt", "xtx.ib_drv", "pad_", "rx_", "xch.",
                     # the calibration blocks, in seed_out only (CAL_BLOCKS), and their nets
                     "xtx.xzrep.", "xtx.xlad.", "xtx.xsense.", "xtx.xcmp.", "xtx.rep",
                     "xtx.t0", "xtx.t1", "xtx.t2", "xtx.t3", "xtx.cin_", "xtx.cmp_out_n",
                     "xtx.ib_zr", "xtx.xbias.nz", "xtx.xbias.pz", "ext", "xtx.ext_i", "cmp_out")


# The selectors (tx_sel8) are in neither seed deck: at t = 0 the bench holds slot 7 open (s7 at
# vdd, the other phases at 0; bench_sources), so each passes its input 7 (d7 through its
# low-pass rd, cd to h7) to cn and on through two inverters (yb, y).
SELECTORS = {f"xsel{pl}{j}": (pl, j) for pl in "ml" for j in range(4)}


def selector_seed(core: dict, vdd: float) -> dict:
    """The selectors' nodes at t = 0, from their inputs as the core deck holds them: the phase
    inverters' outputs sb_k at vdd - s_k, h7 and cn at d7 (gate 7 open), yb at vdd - d7 and y at
    d7 (the selector's output, the net y<plane><j> of tx_slice)."""
    missing = [n for n in [f"s{k}" for k in range(8)] + [f"{pl}{8 * j + 7}" for pl, j in SELECTORS.values()]
               if n not in core]
    if missing:
        raise BenchError(f"lane: the core seed deck's record holds no {', '.join(missing)}")
    out = {}
    for inst, (pl, j) in SELECTORS.items():
        d7 = core[f"{pl}{8 * j + 7}"]
        for k in range(8):
            out[f"xtx.{inst}.sb{k}"] = vdd - core[f"s{k}"]
        out.update({f"xtx.{inst}.h7": d7, f"xtx.{inst}.cn": d7, f"xtx.{inst}.yb": vdd - d7,
                    f"xtx.y{pl}{j}": d7})
    return out


# The kit's devices are subcircuits with nodes of their own (npn13G2: the VBIC's substrate node
# s1 and its self-heating node t; rppd, rhigh, rsil: the r3_cmc thermal node dt; cap_cmim: 1,
# behind its 55 mohm). A .nodeset on them stalls ngspice's Newton: with every node of a
# converged record as its .nodeset, the core seed deck at tt (its 100 uA latch pulls, working
# run outside signoff on 09ee6f8's cells) went 100 iterations without one node moving and fell
# to gmin stepping, while the same record without these nodes converged in 12 iterations
# (4.4 s of CPU); the whole deck at ss stalled alike (209 s for its 100 iterations). They are
# left out of the seed: Newton takes them from the electrical nodes around them.
KIT_INTERNAL_NODES = ("t", "s1", "dt", "1")


def kit_internal(node: str) -> bool:
    """Whether a node of a record is a kit device's own (KIT_INTERNAL_NODES, inside an instance)."""
    parts = node.split(".")
    return len(parts) >= 3 and parts[-1] in KIT_INTERNAL_NODES


def whole_seed(core: dict, out: dict, c: Corner) -> dict:
    """The whole deck's .nodeset from the two seed decks' records, every node of the whole deck
    that either deck holds, under its name in the whole deck:
      - the output side (SEED_OUT_PREFIXES: tx_drv, the DACs, ESD, coils, the calibration
        blocks, the pads, channel and receiver) from seed_out, the rest of tx_slice from
        seed_core;
      - the bench's own nodes (sources, codes, phases, streams: the same lines in both decks)
        from seed_core;
      - each net that a seed deck cuts (lib.STAGE_CUT_NETS), a top-level net of that deck
        (``ib_dm``) but a net inside tx_slice in the whole deck (``xtx.ib_dm``): from the other
        deck, where it is a net of the slice with its real users, if it is there, else from the
        cutting deck's stand-in (the selectors' outputs, held at what the open gate passes);
      - the selectors' nodes (selector_seed), in neither deck;
      - tx_cmp's output latch held in one state (hold_cmp_latch).
    The stand-ins' own nodes (si_*) are not in the whole deck and are left out, and so are the
    kit devices' own nodes (kit_internal)."""
    core_cut = set(STAGE_CUT_NETS["seed_core"])
    out_cut = set(STAGE_CUT_NETS["seed_out"])
    seed = {}
    for k, v in core.items():
        if k.startswith("si_") or k in core_cut or k.startswith(SEED_OUT_PREFIXES):
            continue
        seed[k] = v
    for k, v in out.items():
        if k.startswith(SEED_OUT_PREFIXES) and not k.startswith("si_") and k not in out_cut:
            seed[k] = v
    for net in core_cut:
        name = f"xtx.{net}"
        if name in out:
            seed[name] = out[name]
        elif net in core:
            seed[name] = core[net]
    seed.update(selector_seed(core, c.vdd))
    return hold_cmp_latch({k: v for k, v in seed.items() if not kit_internal(k)}, c.vdd)


def hold_cmp_latch(seed: dict, vdd: float) -> dict:
    """The seed with tx_cmp's output latch in one of its two states (out_p low). With cmp_clk low
    both inputs of its NOR latch are low and it holds either state; seed_out's operating point
    stops at its balance point (both outputs near 0.65 V at tt), which is no state to seed the
    whole deck with. A seed without the comparator is returned as it is."""
    if "cmp_out" not in seed:
        return dict(seed)
    held = dict(seed)
    held.update({"cmp_out": 0.0, "xtx.cmp_out_n": vdd, "xtx.xcmp.sp1": vdd, "xtx.xcmp.sn1": vdd})
    return held


def check_latches(path: Path, sent_by_instance: dict, t_first_s: float,
                  skip_symbols: int = SLICE_SKIP_SYMBOLS) -> "startup.LatchState":
    """Stops the bench (BenchError) unless every mux latch of each slice instance is definite
    before the first compared symbol (benches/startup.py latch_states, at LATCH_STATE_MIN_V):
    the record ``path`` holds each instance's 32 latch columns (startup.latch_record_expr) in the
    order of sent_by_instance (instance name: the symbols it sent). Returns the worst latch."""
    from benches import startup
    names = [n for inst in sent_by_instance for n in startup.latch_names(inst)]
    data = lib.read_wrdata(path, len(names), min_rows=100, time_scale=True)
    t_check_s = t_first_s + skip_symbols * UI_S
    t_ci_s = first_ci_edge_s(t_first_s)
    states = []
    for inst, sent in sent_by_instance.items():
        cols = {n: data[:, 1 + names.index(n)] for n in startup.latch_names(inst)}
        states += startup.latch_states(data[:, 0], cols, sent, t_ci_s, t_check_s, t_first_s,
                                       LATCH_STATE_MIN_V)
    bad = [s for s in states if not s.definite]
    if bad:
        raise BenchError(f"lane: {len(bad)} of {len(states)} mux latches are not definite before the "
                         f"first compared symbol ({t_check_s * 1e9:.3f} ns): "
                         + "; ".join(startup.latch_summary(s) for s in sorted(
                             bad, key=lambda s: (s.shift is not None, s.min_mean_abs_v))[:8]))
    return startup.worst_latch(states)


def read_wrdata(path: Path) -> dict:
    """The lane's record (lane.dat: far end, the two supply currents, near end), through
    lib.read_wrdata: t, v (far end), i_vcc, i_vdd, v_near."""
    data = lib.read_wrdata(path, 4, min_rows=100, time_scale=True)
    return {"t": data[:, 0], "v": data[:, 1], "i_vcc": data[:, 2], "i_vdd": data[:, 3],
            "v_near": data[:, 4]}


def held_mean_v(rec: dict, t_first_s: float) -> float:
    """The value that the lane's far end holds before its record (V): the near end's mean over
    time from the first symbol on, as if balanced data had been sent long before. The
    operating point's own level (the slice starts from whatever static level its operating
    point found: level 0 at ss, level 3 at ss_cold, the balance point at tt in the run of
    docs/failures.md, "The operating point's level held before the record") is a disparity no
    data stream has, and the channel's slow tail carries it across the whole window."""
    t, v = np.asarray(rec["t"], dtype=float), np.asarray(rec["v_near"], dtype=float)
    keep = t >= t_first_s
    if np.count_nonzero(keep) < 2 or t[-1] <= t_first_s:
        raise BenchError("lane: the near-end record holds no data after its first symbol")
    tk, vk = t[keep], v[keep]
    return float(np.sum(0.5 * (vk[1:] + vk[:-1]) * np.diff(tk)) / (tk[-1] - tk[0]))


def exact_record(exact: lib.ExactFarEnd) -> dict:
    """The far end through the channel's exact transfer as a record that measure reads."""
    return {"t": exact.record.t_s, "v": exact.record.v_far_v}


def measure(rec: dict, symbols_sent, t_first_s: float, symbols: int = COMPARE_SYMBOLS,
            skip_symbols: int = SKIP_SYMBOLS):
    """The receiver on the record's far end rec["v"] (V) at times rec["t"] (s), over
    ``symbols`` compared symbols after skip_symbols (the lane and the two-lane bench pass
    SLICE_SKIP_SYMBOLS; lib.SKIP_SYMBOLS by default, the records of the convergence bench's
    operating-point decks). Two passes: the first finds the eye's phase, the second centres
    the grid on it."""
    n_ui = int((rec["t"][-1] - t_first_s) / UI_S) - 1
    args = dict(points_per_ui=POINTS_PER_UI, max_latency_ui=MAX_LATENCY_UI,
                skip_symbols=skip_symbols, symbols=symbols)
    g = eye.resample_uniform(rec["t"], rec["v"], t_first_s, UI_S, POINTS_PER_UI, n_ui)
    first = eye.measure_eye(g, symbols_sent, **args)
    shift_s = (first.phase - POINTS_PER_UI // 2) * UI_S / POINTS_PER_UI
    t0 = t_first_s + shift_s
    n_ui = int((rec["t"][-1] - t0) / UI_S) - 1
    g = eye.resample_uniform(rec["t"], rec["v"], t0, UI_S, POINTS_PER_UI, n_ui)
    return eye.measure_eye(g, symbols_sent, **args), g, t0


def plot_eye(path: Path, g, res, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    P = POINTS_PER_UI
    start = res.latency_ui + res.first_compared
    frames = g[start * P:(start + res.symbols) * P].reshape(res.symbols, P)
    # two UI a trace: this UI and the next
    x = np.arange(2 * P) / P
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for n in range(res.symbols - 1):
        ax.plot(x, np.concatenate([frames[n], frames[n + 1]]) * 1e3, color="tab:blue",
                lw=0.3, alpha=0.25)
    ph = res.phase / P
    for i, (t, h) in enumerate(zip(res.thresholds_v, res.subeye_heights_v)):
        ax.plot([ph, ph], [(t - h / 2) * 1e3, (t + h / 2) * 1e3], color="tab:red", lw=2)
        ax.annotate(f"{h * 1e3:.0f} mV", (ph + 0.03, t * 1e3), color="tab:red", fontsize=8)
    ax.axvline(ph, color="grey", lw=0.5, ls=":")
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("far-end differential voltage (mV)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- codes from the logic, and the model

TRAIN_MAX_CYCLES = 8000              # the logic's budget on the plant, clk160 cycles (50 us)


def trained_codes(run_dir: Path, header: Path, netlist: Path, c: Corner):
    """The codes that the logic finds on the model at this corner.

    benches.characterise simulates the blocks at the corner (this run's header and cells) and writes
    the plant parameter file; tl.train runs the logic (tl_top in Icarus) from reset on that
    plant. Returns (codes, the training result, CPU seconds of the characterisation). The tap
    code is the one the logic drives in data: its register's reset value."""
    from benches import characterise
    from tl import train
    char_dir = run_dir / "char_plant"
    char_dir.mkdir(exist_ok=True)
    # the plant alone: the model's eye decks run at the trained codes (model_subeyes)
    plant, _, cpu_s = characterise.characterise(char_dir, header, netlist, c, eye=False)
    plant_path = char_dir / "plant.json"
    plant_path.write_text(json.dumps(plant, indent=1) + "\n")
    res = train.train(plant_path, run_dir / "train", max_cycles=TRAIN_MAX_CYCLES)
    if not res.reached_data:
        raise BenchError(f"lane: the logic did not reach data on the plant at {c.name} "
                         f"(flags {res.flags}, state {res.state}): no trained codes to run")
    return Codes(z=res.z, mc=res.mc, lc=res.lc, tc=res.tc), res, cpu_s


def model_params(run_dir: Path, header: Path, netlist: Path, c: Corner, codes: Codes):
    """The link model's parameter file, made at this corner and these codes
    (benches.characterise.characterise_model). Returns (its path, CPU seconds)."""
    from benches import characterise
    char_dir = run_dir / "char_model"
    char_dir.mkdir(exist_ok=True)
    params, cpu_s = characterise.characterise_model(char_dir, header, netlist, c, codes, bench="lane")
    params_path = char_dir / "model_params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    return params_path, cpu_s


@dataclass(frozen=True)
class ModelWindow:
    """What the model chose: the period's sub-eyes and worst window, the seed that sends it,
    and for the record the model's sub-eyes on the reset state's window (the lane's symbols
    with SEED at its reset value: period symbols 16 on)."""
    period: model.PeriodEyes
    seed: int                     # the generator state that sends the worst window
    reset_window: model.SubEyes
    cpu_s: float                  # CPU seconds of the period, the window and the reset window


def model_window(params_path: Path) -> ModelWindow:
    """The model's sub-eyes over one whole PRBS13 period and its worst window of
    COMPARE_SYMBOLS symbols (tl.model.period_subeyes), and the generator state that sends that
    window after SLICE_SKIP_SYMBOLS."""
    t0 = time.process_time()
    mp = model.load_params(params_path)
    period = model.period_subeyes(mp, COMPARE_SYMBOLS)
    seed = prbs.seed_for_window(period.window_start, SLICE_SKIP_SYMBOLS)
    reset_sent = np.array(prbs.symbols_from_words(prbs.words(SLICE_WORDS)))
    reset_window = model.subeyes_from_params(mp, reset_sent, SLICE_SKIP_SYMBOLS, COMPARE_SYMBOLS, held_mean=True)
    return ModelWindow(period=period, seed=seed, reset_window=reset_window,
                       cpu_s=time.process_time() - t0)


def check_window(sent, start: int) -> None:
    """The compared symbols that the logic sent must be the period's window from start."""
    period = prbs.period_symbols()
    want = [period[(start + k) % prbs.PERIOD] for k in range(COMPARE_SYMBOLS)]
    if list(sent[SLICE_SKIP_SYMBOLS:SLICE_SKIP_SYMBOLS + COMPARE_SYMBOLS]) != want:
        raise BenchError(f"lane: the logic's compared symbols are not the period's window from "
                         f"symbol {start}")


def model_subeyes(params_path: Path, sent):
    """The link model's sub-eyes on the symbols that this lane sends (its window after
    SLICE_SKIP_SYMBOLS). Returns (sub-eyes, CPU seconds)."""
    t0 = time.process_time()
    return (model.predict_subeyes(params_path, sent, SLICE_SKIP_SYMBOLS, COMPARE_SYMBOLS, held_mean=True),
            time.process_time() - t0)


def window_report(c: Corner, chosen: ModelWindow) -> None:
    """model_subeye_period_mv, and on stderr the period's sub-eyes and the worst window."""
    period, seed, cpu_s = chosen.period, chosen.seed, chosen.cpu_s
    print(f"model_subeye_period_mv = {period.period.subeye_min_v * 1e3:.2f}")
    pe, w = period.period, period.window
    sys.stderr.write(
        f"lane {c.name}: model over one PRBS13 period ({prbs.PERIOD} symbols, the worst of its "
        f"four mux-slot alignments, {period.period_alignment}): sub-eyes (mV) "
        + ", ".join(f"{h * 1e3:.1f}" for h in (pe.subeye0_v, pe.subeye1_v, pe.subeye2_v))
        + f" (smallest in each alignment "
        + ", ".join(f"{h * 1e3:.1f}" for h in period.period_min_by_alignment_v)
        + f"); worst window of {period.window_symbols} symbols from period symbol "
        f"{period.window_start}, smallest sub-eye {w.subeye_min_v * 1e3:.2f} mV (sub-eyes "
        + ", ".join(f"{h * 1e3:.1f}" for h in (w.subeye0_v, w.subeye1_v, w.subeye2_v))
        + f"), seed {seed:#06x}; kindest window from {period.best_window_start}, "
        f"{period.best_window_min_v * 1e3:.2f} mV; the reset state's window (period symbols "
        f"{SLICE_SKIP_SYMBOLS} on, as the lane sends it) {chosen.reset_window.subeye_min_v * 1e3:.2f} mV; "
        f"{cpu_s:.1f} s CPU\n")


def ami_eye_column(c: Corner) -> str:
    from tl import ami
    return ami.column_of(c.name)


# The behavioural stand-in's buffer (stage ideal, benches/behavioural/ideal_tx.spice): 50 ohm and
# 200 fF a side, 25 ps straight edges, 0.15 V a unit of amplitude at the pads into 100 ohm (0.9 V
# from level 0 to level 3); its AMI tables are tests/cases/ami_tables_ideal.h.
IDEAL_BUFFER = dict(swing_v=0.9, r_out_ohm=50.0, c_comp_f=200e-15, edge_s=25e-12)


def ami_subeyes(run_dir: Path, tables: Path, c: Corner, codes: Codes, sent, stage: str = "full"):
    """The IBIS-AMI model's sub-eyes on the symbols that this lane sends, with these codes and
    the corner's column, as a standard IBIS-AMI flow gets them (tl.ami: `make ami` with these
    tables into the run folder; the analog channel from the IBIS file's buffer, its V-t tables
    and C_comp, into the exact channel and receiver; pyibis-ami runs AMI_Init and GetWave).
    Stage ideal takes the behavioural stand-in's buffer (IDEAL_BUFFER) instead of the IBIS file's.
    Returns (tl.ami.AmiEye, CPU seconds). Any failure stops the bench."""
    from tl import ami
    t0 = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        library = ami.build_library(Path(tables), run_dir / "ami")
        column = ami.column_of(c.name)
        buffer = ami.ideal_buffer(**IDEAL_BUFFER) if stage == "ideal" else ami.ibis_buffer(column)
        out = ami.lane_subeyes(library, sent, tap_code=codes.tc, msb_code=codes.mc, lsb_code=codes.lc,
                               corner=column, skip_symbols=SLICE_SKIP_SYMBOLS, symbols=COMPARE_SYMBOLS,
                               max_latency_ui=MAX_LATENCY_UI, points_per_ui=POINTS_PER_UI, buffer=buffer,
                               held_mean=True)
    except (ami.AmiError, eye.EyeError) as err:
        sys.stderr.write(f"lane {c.name}: the AMI model failed: {err}\n")
        raise SystemExit(1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - t0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return out, cpu


def ami_report(c: Corner, ami_tables: Path, ami_eye, cpu_ami_s: float, codes: Codes, res) -> None:
    """Prints ami_error_pct (the AMI through the analog channel that a standard flow builds from
    the IBIS file, against this lane's transistor sub-eyes on the same symbols), unless a
    transistor sub-eye is closed, and the AMI's sub-eyes and its buffer on stderr."""
    from tl import ami
    if min(res.subeye_heights_v) <= 0:
        sys.stderr.write(f"lane {c.name}: a transistor sub-eye is closed, so ami_error_pct "
                         f"has no value and is not printed\n")
    else:
        print(f"ami_error_pct = {ami.error_pct(ami_eye.subeyes_v, res.subeye_heights_v):.2f}")
    standin = Path(ami_tables).resolve() != (ROOT / "ami/tl_tables.h").resolve()
    b = ami_eye.buffer
    sys.stderr.write(f"lane {c.name}: AMI ({Path(ami_tables).name}"
                     + (", NOT the generated tables: the figure compares other numbers" if standin else "")
                     + f", column {ami_eye_column(c)}, codes mc {codes.mc} lc {codes.lc} tc {codes.tc}; buffer "
                     f"{b.edge_source}, R_o {b.r_out_ohm:.2f} ohm, C_comp {b.c_comp_f * 1e15:.1f} fF, swing "
                     f"{b.swing_v * 1e3:.1f} mV into 100 ohm against the library's reference swing "
                     f"{ami.swing_from_message(ami_eye.message) * 1e3:.1f} mV) "
                     f"sub-eyes (mV) " + ", ".join(f"{h * 1e3:.1f}" for h in ami_eye.subeyes_v)
                     + f", level means (mV) " + ", ".join(f"{m * 1e3:.1f}" for m in ami_eye.result.level_means_v)
                     + f", latency {ami_eye.result.latency_ui} UI, {ami_eye.result.symbol_errors} errors\n")
    sys.stderr.write(f"lane {c.name}: AMI {cpu_ami_s:.1f} s CPU (build, IBIS buffer, channel, init, GetWave, eyes)\n")


CODE_LINE = {"code_z": "z", "code_mc": "mc", "code_lc": "lc", "code_tc": "tc"}


def run_codes(run_dir: Path) -> Codes:
    """The codes a finished lane run printed: its codes.json, or signoff's command.log of it."""
    js = run_dir / "codes.json"
    if js.is_file():
        return Codes(**json.loads(js.read_text()))
    log = run_dir / "command.log"
    found = {}
    if log.is_file():
        for ln in log.read_text(errors="replace").splitlines():
            parts = [x.strip() for x in ln.split("=")]
            if len(parts) == 2 and parts[0] in CODE_LINE:
                found[CODE_LINE[parts[0]]] = int(parts[1])
    if sorted(found) != sorted(CODE_LINE.values()):
        raise BenchError(f"lane: {run_dir} holds no codes.json and no command.log with the four code_ lines")
    return Codes(**found)


def reuse_run(run_dir: Path, corner: str, ami_tables: Path) -> int:
    """The bench's measurement again on a finished lane run's record (its words.txt, lane.dat and
    codes; no simulation): prints symbols, symbol_errors, subeye_min_mv, subeye_min_solver_mv,
    subeye_width_ui, model_error_pct where the run holds the model's parameters
    (char_model/model_params.json) and ami_error_pct (with ``ami_tables``); not the energy (the
    corner's supplies are not in the record) nor the CPU. The AMI runs in run_dir/ami_reuse. Serves
    a record made by hand from the bench's own deck (the same deck under Sparse 1.3, say)."""
    words = prbs.read_words(run_dir / "words.txt")
    if len(words) < SLICE_WORDS:
        raise BenchError(f"lane: {run_dir}/words.txt holds {len(words)} words, {SLICE_WORDS} needed")
    sent = np.array(prbs.symbols_from_words(words[:SLICE_WORDS]))
    codes = run_codes(run_dir)
    c = Corner(name=corner, vdd=float("nan"), vcc=float("nan"), temp=float("nan"))
    rec = read_wrdata(run_dir / "lane.dat")
    (run_dir / "ami_reuse").mkdir(exist_ok=True)
    t_first_s = 2 * UI_S + STREAM_LEAD_UI * UI_S
    exact = lib.exact_far_end(run_dir / "ami_reuse", rec["t"], rec["v_near"],
                              v_held_v=held_mean_v(rec, t_first_s))
    res, _, _ = measure(exact_record(exact), sent, t_first_s, skip_symbols=SLICE_SKIP_SYMBOLS)
    solver, _, _ = measure(rec, sent, t_first_s, skip_symbols=SLICE_SKIP_SYMBOLS)
    print(f"symbols = {res.symbols}")
    print(f"symbol_errors = {res.symbol_errors}")
    print(f"subeye_min_mv = {res.subeye_min_v * 1e3:.2f}")
    print(f"subeye_min_solver_mv = {solver.subeye_min_v * 1e3:.2f}")
    print(f"subeye_width_ui = {res.subeye_width_min_ui:.4f}")
    params = run_dir / "char_model" / "model_params.json"
    if params.is_file() and min(res.subeye_heights_v) > 0:
        model_se, _ = model_subeyes(params, sent)
        print(f"model_error_pct = {model.error_pct(model_se, res.subeye_heights_v):.2f}")
    ami_eye, cpu = ami_subeyes(run_dir / "ami_reuse", ami_tables, c, codes, sent)
    ami_report(c, ami_tables, ami_eye, cpu, codes, res)
    sys.stderr.write(f"lane {corner}: transistor sub-eyes of {run_dir / 'lane.dat'} (mV) "
                     + ", ".join(f"{h * 1e3:.1f}" for h in res.subeye_heights_v) + "\n")
    return 0


# The start-up alone (`make startup`): with this variable set in its environment the bench runs,
# in place of the lane, the lane's deck from t = 0 to a little past the first compared symbol
# (STARTUP_CHECK_PAST_UI) for each stream seed of startup_seeds, each in its own folder of the
# run folder, and prints one line a run (startup_check); it prints none of the lane's figures.
STARTUP_CHECK_ENV = "LANE_STARTUP_CHECK"
STARTUP_CHECK_SEEDS = (prbs.SEED_ALL_ONES, 0x0001, 0x0aaa)   # the reset state and two more, fixed
STARTUP_CHECK_PAST_UI = 8


def startup_seeds(window_start: int) -> dict:
    """The seeds of the start-up check: STARTUP_CHECK_SEEDS (the reset state's first), the
    lane's own (the model's worst window after SLICE_SKIP_SYMBOLS, the two-lane bench's victim) and
    the two-lane bench's aggressor's (that window benches.xtalk.AGGRESSOR_OFFSET_SYMBOLS on),
    by name; a seed twice is run once."""
    from benches import xtalk
    out = {f"fixed_{s:04x}": s for s in STARTUP_CHECK_SEEDS}
    out["victim"] = prbs.seed_for_window(window_start, SLICE_SKIP_SYMBOLS)
    out["aggressor"] = prbs.seed_for_window(window_start + xtalk.AGGRESSOR_OFFSET_SYMBOLS, SLICE_SKIP_SYMBOLS)
    seen, uniq = set(), {}
    for k, v in out.items():
        if v not in seen:
            seen.add(v)
            uniq[k] = v
    return uniq


def startup_check(run_dir: Path, header: Path, netlist: Path, c: Corner) -> int:
    """The start-up alone at this corner: the trained codes and the model's window (as the lane
    finds them), the targets once (startup.bias_targets), then for each seed of startup_seeds the
    lane's deck with the start-up from t = 0 to STARTUP_CHECK_PAST_UI past the first compared
    symbol (under KLU, Sparse 1.3 on a failure), in run_dir/startup_<name>, and its latch check.
    One line a run on stdout and in run_dir/startup.txt: corner, seed, converged or not, every
    latch definite or not with the worst latch, ngspice's CPU. Exit 1 if any run failed."""
    codes, _, _ = trained_codes(run_dir, header, netlist, c)
    params_path, _ = model_params(run_dir, header, netlist, c, codes)
    chosen = model_window(params_path)
    targets = startup.bias_targets(run_dir, header, netlist, c, codes)
    start = startup.Start(targets=targets, package=LANE_PACKAGE)
    t_first_s = 2 * UI_S + STREAM_LEAD_UI * UI_S
    t_stop_s = t_first_s + (SLICE_SKIP_SYMBOLS + STARTUP_CHECK_PAST_UI) * UI_S
    lines, ok = [], True
    for name, seed in startup_seeds(chosen.period.window_start).items():
        folder = run_dir / f"startup_{name}"
        folder.mkdir(exist_ok=True)
        words, planes = run_logic(folder, SLICE_WORDS, seed)
        sent = np.array(prbs.symbols_from_words(words))
        deck, _ = write_deck(folder, "full", header, netlist, planes, sent, c, t_stop_s, codes=codes,
                             start=start)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        converged, latches = "no", "not judged"
        try:
            characterise.run_deck(deck, LANE_RECORDS)
            converged = "yes"
            worst = check_latches(folder / "latches.dat", {"xtx": sent}, t_first_s)
            latches = f"every latch definite, worst {startup.latch_summary(worst)}"
        except BenchError as e:
            ok = False
            if converged == "yes":
                latches = f"NOT every latch definite: {str(e)[:400]}"
            else:
                latches = f"ngspice failed: {str(e)[:300]}"
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        line = (f"startup {c.name} {name} seed {seed:#06x} (codes z {codes.z} mc {codes.mc} lc {codes.lc} "
                f"tc {codes.tc}): converged {converged}; {latches}; {cpu:.0f} s CPU (commit {commit_id()})")
        print(line, flush=True)
        lines.append(line)
        (run_dir / "startup.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stage", choices=("full", "mux", "drv", "ideal"), default="full")
    ap.add_argument("--codes", choices=("trained", "design"), default=None,
                    help="codes on the slice's pins: those the logic finds on the model at the "
                         "corner (default for stage full), or the design codes (default otherwise)")
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--ami-tables", type=Path, default=None,
                    help="another tables header for the AMI library, only with --stage ideal or "
                         "--reuse and never under signoff (default and always else: ami/tl_tables.h)")
    ap.add_argument("--reuse", type=Path, metavar="RUN_DIR",
                    help="no simulation: the bench's measurement again on this finished lane run "
                         "(its words.txt, lane.dat and codes.json or command.log; the model's figure "
                         "if it holds char_model/model_params.json); needs --reuse-corner")
    ap.add_argument("--reuse-corner", choices=("tt", "ss", "ss_cold", "ff"),
                    help="the corner the reused run was simulated at")
    args = ap.parse_args(argv)
    ami_tables = ROOT / "ami/tl_tables.h"
    if args.ami_tables is not None:
        if "SIGNOFF_DIR" in os.environ or not (args.reuse or args.stage == "ideal"):
            raise BenchError("lane: --ami-tables is for --stage ideal and --reuse only, never under "
                             "signoff: the lane's AMI figure compares the committed ami/tl_tables.h")
        ami_tables = args.ami_tables
        if ami_tables.resolve() != (ROOT / "ami/tl_tables.h").resolve():
            sys.stderr.write(f"lane: the AMI runs on {ami_tables}, not the committed ami/tl_tables.h: "
                             f"its figure compares other tables\n")
    if args.reuse:
        if not args.reuse_corner:
            raise BenchError("lane: --reuse needs --reuse-corner")
        return reuse_run(args.reuse.resolve(), args.reuse_corner, ami_tables)
    run_dir = lib.run_folder("lane", args.out)
    netlist = None
    if args.stage == "ideal" and "SIGNOFF_HEADER" not in os.environ:
        # the stand-in and the channel hold no kit device: a header of parameters serves
        header = run_dir / "header_ideal.spice"
        header.write_text("* stand-in lane: no kit models needed\n.param vdd=1.2\n.param vcc=2.5\n")
        c = Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    elif args.stage == "ideal":
        # the stand-in holds no cell: the corner's header alone
        header = Path(lib.env("SIGNOFF_HEADER"))
        if not header.is_file():
            raise BenchError("lane: $SIGNOFF_HEADER is not a file")
        c = corner_from_env()
    else:
        files = lib.signoff_files("lane")
        header, netlist = files.header, files.netlist
        c = corner_from_env()
    if os.environ.get(STARTUP_CHECK_ENV):
        if args.stage != "full" or args.codes == "design":
            raise BenchError(f"lane: ${STARTUP_CHECK_ENV} runs stage full at the trained codes only")
        return startup_check(run_dir, header, netlist, c)

    t_stop_s = (2 * UI_S + STREAM_LEAD_UI * UI_S
                + (MAX_LATENCY_UI // 2 + SLICE_SKIP_SYMBOLS + COMPARE_SYMBOLS + STOP_MARGIN_UI) * UI_S)
    wall = time.time()
    use_trained = (args.codes or ("trained" if args.stage == "full" else "design")) == "trained"
    if use_trained and args.stage == "ideal":
        raise BenchError("lane: the stand-in of stage ideal has no code pins")
    codes, cpu_char_s, training = DESIGN_CODES, 0.0, None
    if use_trained:
        codes, training, cpu_char_s = trained_codes(run_dir, header, netlist, c)
    (run_dir / "codes.json").write_text(json.dumps(vars(codes)) + "\n")
    # the model first, at the trained codes: the period's sub-eyes and its worst window, which
    # the logic then sends (the seed through SEED); with design codes the reset state's window
    params_path, chosen = None, None
    prbs_seed = prbs.SEED_ALL_ONES
    if use_trained:
        params_path, cpu_params_s = model_params(run_dir, header, netlist, c, codes)
        cpu_char_s += cpu_params_s
        chosen = model_window(params_path)
        prbs_seed = chosen.seed
        (run_dir / "window.json").write_text(json.dumps(
            {"window_start": chosen.period.window_start, "seed": prbs_seed,
             "window_subeye_min_v": chosen.period.window.subeye_min_v,
             "period_subeye_min_v": chosen.period.period.subeye_min_v}) + "\n")
    words, planes = run_logic(run_dir, SLICE_WORDS, prbs_seed)
    sent = np.array(prbs.symbols_from_words(words))
    if chosen is not None:
        check_window(sent, chosen.period.window_start)
    # the AMI model first: it needs only the codes, and a library that fails stops the bench
    # before the transistor run
    ami_eye, cpu_ami_s = ami_subeyes(run_dir, ami_tables, c, codes, sent, args.stage)
    start, cpu_start_s = None, 0.0
    if args.stage == "full":
        # the start-up's targets: one operating point of the bias path alone (benches/startup.py)
        targets = startup.bias_targets(run_dir, header, netlist, c, codes)
        start, cpu_start_s = startup.Start(targets=targets, package=LANE_PACKAGE), targets.cpu_s
    deck, t_first_s = write_deck(run_dir, args.stage, header, netlist, planes, sent, c, t_stop_s,
                                 codes=codes, start=start)
    if start is not None:
        cpu_s = characterise.run_deck(deck, LANE_RECORDS) + cpu_start_s
        worst = check_latches(run_dir / "latches.dat", {"xtx": sent}, t_first_s)
        sys.stderr.write(f"lane {c.name}: every mux latch definite before the first compared symbol "
                         f"(worst {startup.latch_summary(worst)}); start-up targets "
                         f"{cpu_start_s:.1f} s CPU\n")
    else:
        cpu_s = run_ngspice(deck, "lane.dat")
    rec = read_wrdata(run_dir / "lane.dat")
    v_held = held_mean_v(rec, t_first_s)
    exact = lib.exact_far_end(run_dir, rec["t"], rec["v_near"], v_held_v=v_held)
    res, g, t0 = measure(exact_record(exact), sent, t_first_s, skip_symbols=SLICE_SKIP_SYMBOLS)
    solver, _, _ = measure(rec, sent, t_first_s, skip_symbols=SLICE_SKIP_SYMBOLS)
    model_se, cpu_model_s = (None, 0.0)
    if use_trained:
        model_se, cpu_model_s = model_subeyes(params_path, sent)
        cpu_model_s += chosen.cpu_s

    # energy over the compared symbols, in transmitter time (latency of the channel aside)
    t_a = t_first_s + SLICE_SKIP_SYMBOLS * UI_S
    t_b = t_a + COMPARE_SYMBOLS * UI_S
    p_w = (eye.average_power_w(rec["t"], -rec["i_vcc"], c.vcc, t_a, t_b)
           + eye.average_power_w(rec["t"], -rec["i_vdd"], c.vdd, t_a, t_b))
    bits = 2 * (rec["t"][-1] / UI_S)
    print(f"symbols = {res.symbols}")
    print(f"symbol_errors = {res.symbol_errors}")
    print(f"subeye_min_mv = {res.subeye_min_v * 1e3:.2f}")
    print(f"subeye_min_solver_mv = {solver.subeye_min_v * 1e3:.2f}")
    print(f"subeye_width_ui = {res.subeye_width_min_ui:.4f}")
    print(f"energy_pj_per_bit = {p_w / BIT_RATE * 1e12:.3f}")
    print(f"cpu_s_per_bit = {cpu_s / bits:.4f}")
    print(f"code_z = {codes.z}")
    print(f"code_mc = {codes.mc}")
    print(f"code_lc = {codes.lc}")
    print(f"code_tc = {codes.tc}")
    if model_se is not None:
        model_v = np.array([model_se.subeye0_v, model_se.subeye1_v, model_se.subeye2_v])
        if min(res.subeye_heights_v) <= 0:
            # a closed transistor sub-eye leaves no ratio: the row is then unmeasured
            sys.stderr.write(f"lane {c.name}: a transistor sub-eye is closed, so model_error_pct "
                             f"has no value and is not printed\n")
        else:
            print(f"model_error_pct = {model.error_pct(model_se, res.subeye_heights_v):.2f}")
        print(f"cpu_s_model = {cpu_char_s + cpu_model_s:.1f}")
        window_report(c, chosen)
        sys.stderr.write(f"lane {c.name}: codes z {codes.z} mc {codes.mc} lc {codes.lc} tc {codes.tc} "
                         f"from the logic on the model ({training.cycles} cycles, {training.train_us:.2f} us); "
                         f"model sub-eyes (mV) " + ", ".join(f"{h * 1e3:.1f}" for h in model_v)
                         + f"; characterisation and model {cpu_char_s + cpu_model_s:.0f} s CPU\n")
    ami_report(c, ami_tables, ami_eye, cpu_ami_s, codes, res)
    if start is not None:
        sup = lib.read_wrdata(run_dir / "supplies.dat", 4, min_rows=100, time_scale=True)
        keep = (sup[:, 0] >= t_a) & (sup[:, 0] <= t_b)
        sys.stderr.write(f"lane {c.name}: the die's supplies over the compared symbols (supplies.dat): vcc "
                         f"{sup[keep, 1].min():.4f} .. {sup[keep, 1].max():.4f} V, vdd {sup[keep, 2].min():.4f} .. "
                         f"{sup[keep, 2].max():.4f} V" + (" behind the package model" if start.package else
                                                           ", ideal sources") + "\n")
    sys.stderr.write(f"lane {args.stage} {c.name}: latency {res.latency_ui} UI, phase {res.phase}/"
                     f"{POINTS_PER_UI}, sub-eyes (mV) "
                     + ", ".join(f"{h * 1e3:.1f}" for h in res.subeye_heights_v)
                     + f", level means (mV) " + ", ".join(f"{m * 1e3:.1f}" for m in res.level_means_v)
                     + f"; power {p_w * 1e3:.1f} mW; ngspice {cpu_s:.0f} s CPU, "
                     f"{time.time() - wall:.0f} s wall; {bits:.0f} bits simulated; settling "
                     f"excluded: the first {SLICE_SKIP_SYMBOLS} symbols ({SLICE_SKIP_SYMBOLS * UI_S * 1e9:.2f} ns)\n")
    sys.stderr.write(f"lane {args.stage} {c.name}: far end through the channel's exact transfer "
                     f"(transfer.sp, .ac {exact.cpu_s:.1f} s CPU), the near end's mean "
                     f"{v_held * 1e3:.1f} mV held before the record ("
                     + ("its start from 0 V at t = 0, no operating point" if start is not None else
                        f"its operating point {rec['v_near'][0] * 1e3:.1f} mV")
                     + "); the transient's own far end: "
                     f"sub-eyes (mV) " + ", ".join(f"{h * 1e3:.1f}" for h in solver.subeye_heights_v)
                     + f", {solver.symbol_errors} errors, latency {solver.latency_ui} UI, phase "
                     f"{solver.phase}/{POINTS_PER_UI}\n")
    plot_eye(run_dir / "eye.png", g, res, f"bench lane ({args.stage}), corner {c.name}, commit {commit_id()}: "
             f"{res.symbols} symbols, {res.symbol_errors} errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
