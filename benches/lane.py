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
                         STAGE_REMOVED, STREAM_SOURCE_OHM, T4_S, T32_S, UI_S, BenchError, Codes,
                         Corner, channel_receiver_lines,
                         code_bits, commit_id, corner_from_env, partial_slice, pulse, pwl,
                         run_ngspice, slice_instance)
from benches import characterise, lib, startup
from tl import eye, model, prbs

STOP_MARGIN_UI = 6                   # simulated past the last compared symbol
# The NRZ rows (at = {nrz = 1}) set $SIGNOFF_NRZ. The slice has no NRZ mode yet, so such a run
# stops before any simulation instead of sending PAM4 under an NRZ row's name; only an
# absent variable or a number equal to 0 (PAM4) runs. signoff run wrote the rows' value as "1",
# signoff sim --at nrz=1 as "1.0".
NRZ_VAR = "SIGNOFF_NRZ"
LANE_PACKAGE = True                  # the lane's supplies through the package model (benches/package.spice)
LANE_RECORDS = ["lane.dat", "latches.dat", "supplies.dat"]   # the records of the deck with the start-up
LANE_OPTIONS = ".options method=trap reltol=1e-3 $ trap: gear at the 5 ps ceiling damped the pad coils' ring (step_convergence, docs/failures.md)"
# The lane's own deck (with the start-up) under KLU: 0.69 of Sparse 1.3's CPU on the same whole
# deck at tt, the figures equal to their printed digits (d59a8ea, docs/cpu.md); a run that fails
# under KLU runs again under Sparse 1.3 (characterise.run_deck, which takes this option's klu out).
LANE_KLU_OPTIONS = (".options method=trap reltol=1e-3 klu $ trap: gear at the 5 ps ceiling damped the "
                    "pad coils' ring (step_convergence, docs/failures.md); KLU, with a Sparse 1.3 rerun "
                    "on a failure (characterise.run_deck)")

# The phases' placement against the quarter-rate clocks (trimlevel: architecture and block
# contracts, Timing): a stream that reaches tx_mux4 SEL8_C2C_DELAY_S after s_k rises changes at
# 2.5 UI mod 4 after ci_p rises there (CKBUF_DELAY_S: benches/lib.py); the main and tap muxes'
# P ranks close 1.5 and 2.5 UI after that. The selector and converter (s_k to tx_c2c's output,
# bench blk_sel8 on the tree of this change) take 142.7 .. 152.2 ps at ff, 189.1 .. 203.6 at tt,
# 256.4 .. 281.3 at ss and 255.2 .. 291.2 at ss_cold: the main P rank's setup is tightest at
# ss_cold (its slowest edge, slot 7's), the tap P rank's hold at ff (the next slot's earliest
# edge, 390.6 + 142.7 ps after s_k, against its close at SEL8_C2C_DELAY_S + 2.5 UI). At 200 ps
# (tt's own figure, the placement before) the lane at ss_cold behind the package sent 7 to 8
# wrong symbols in 520, every one in slot 7, where the die's vdd dipped lowest (about 55 ps
# between the slowest edge and the main rank's close; docs/failures.md, slot 7 at ss_cold); at
# 240 ps the lane at ff and the two-lane bench at ss_cold sent none (working runs). 230 ps leaves
# 85 ps from the slowest edge at ss_cold to the main rank's close (30 ps more than the failing
# placement) and 59 ps from the tap rank's close to the earliest next edge at ff.
SEL8_C2C_DELAY_S = 230e-12           # the streams' placement after s_k rises (above)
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


def stand_in_sources(stage: str, symbols_sent, c: Corner, t_ci_s: float) -> list[str]:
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
    lines += lib.bias_stand_in_loads(stage)
    return lines


# A mux latch at a state: |v(_p) - v(_n)| at least LATCH_STATE_MIN_V (check_latches, through
# startup.latch_states; the stress bench's check of its static states, benches/stress.py).
LATCH_STATE_MIN_V = 0.1              # (V)


def write_deck(run_dir: Path, stage: str, header: Path, netlist: Path | None, planes,
               symbols_sent, c: Corner, t_stop_s: float, nodeset: dict | None = None,
               name: str = "lane", codes: Codes = DESIGN_CODES, max_step_s: float = MAX_STEP_S,
               package: bool = False, start: "startup.Start | None" = None) -> tuple[Path, float]:
    """The lane deck (a transient, at the step ceiling max_step_s, s). With package the IP's
    supplies come through the package model (lib.package_lines), else from ideal sources. With
    start (stage full only: the lane's own deck, and the stress bench's settle, which edits its
    sources and control) the transient starts from t = 0 under uic with the start-up of
    benches/startup.py (its supplies and bench sources ramped, the bias holds, the package aid
    with start.package, the channel's .ic), runs under KLU (LANE_KLU_OPTIONS) and records the
    mux latches too (latches.dat); without it (stage drv and mux, and the stress bench's
    operating point, which replaces its control and gives its .nodeset) the transient starts
    from the operating point."""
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
            lines += stand_in_sources(stage, symbols_sent, c, t_ci_s)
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
    if nodeset:
        lines.append(f"* --- operating-point seed (.nodeset)")
        lines += [f".nodeset v({k})={v:.6g}" for k, v in sorted(nodeset.items())]
    lines.append(".control")
    if start is not None:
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


def check_latches(path: Path, sent_by_instance: dict, t_first_s: float,
                  skip_symbols: int = SLICE_SKIP_SYMBOLS) -> "startup.LatchState":
    """Stops the bench (BenchError) unless every mux latch of each slice instance is definite
    before the first compared symbol (benches/startup.py latch_states, at LATCH_STATE_MIN_V):
    the record ``path`` holds each instance's 32 latch columns (startup.latch_record_expr) in the
    order of sent_by_instance (instance name: the symbols it sent). Returns the worst latch."""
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
                             bad, key=lambda s: (s.agree - s.periods, s.min_mean_abs_v))[:8]))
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
    nrz = os.environ.get(NRZ_VAR)
    if nrz is not None:
        try:
            nrz_on = float(nrz) != 0
        except ValueError:
            raise BenchError(f"lane: ${NRZ_VAR} = {nrz!r} is not a number") from None
        if nrz_on:
            raise BenchError(f"lane: ${NRZ_VAR} = {nrz!r}: the slice's NRZ mode is not built; the "
                             f"lane runs PAM4 only (${NRZ_VAR} absent or 0)")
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
