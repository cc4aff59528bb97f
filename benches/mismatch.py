"""The output-stage mismatch bench: static PAM4 levels before and after the logic's level trim.

Serves the command bench ``mismatch`` of signoff/trimlevel.toml, at each corner and mismatch
sample. Steps, each in the run folder ($SIGNOFF_DIR, or --out):
 1. Characterisation, this sample's own: in sessions ``mismatch_char_mc``, ``_lc`` and ``_z``
    (the output stage: DACs, drv, coils, ESD; one a sweep, characterise() says why) pad_p and
    pad_n, tx_drv's pads on the coils' stage side (drv_p and drv_n in tx_slice: the two nodes
    that tx_sense reads), at each static level L = 0..3 against mc (lc = 32, z = 16), against lc
    (mc = 32, z = 16) and against z (mc = lc = 32), all with the tap at 0, both pads in the same
    sweeps (ostage.pad_sweeps_control), and then the untrimmed static levels at the design
    codes (z = 16, mc = lc = 32); in session ``mismatch_cal`` (the
    output stage, then the calibration path: its devices follow, so the output stage draws the
    same) tx_zrep's rep and ext against z and the ladder taps, tap k as tx_sense loads it
    while it reads level k (sel 2 + k, which loads t_k and t_(3-k); ostage.ladder_control).
    The pads are read without tx_sense's load (its pad legs, which hang on both pads in
    tx_slice, are not in these decks).
 2. The plant file ``plant_sample.json`` for this sample (tl.plant's parameter file): the
    fields of step 1 from this sample; the settle times from the model's own timing decks
    (benches.characterise: char_sense.sp, char_settle.sp) as the model bench characterised the
    corner (the committed tests/cases/plant_<corner>.json, ostage.TIMING_CHARACTERISED); the comparator's
    offset (none: its decks hold no comparator, and the loops' swapped searches cancel a
    sample's own), its spread as the characterisation takes it at the corner
    (benches.characterise.cal_path_offset_sigma_v: blk_calpath's mismatch samples), its noise and
    decision time from the model bench's characterisation of the corner (the committed
    tests/cases/plant_<corner>.json, whose note names its run: ostage.cmp_characterised; a
    missing or garbled file or field stops the bench), named in the file's note and on stderr.
 3. The logic's training (tl.train.train(), zcal and level trim) on that plant file: z, mc, lc.
    The level trim reads the pads' differential, pad_p - pad_n, at levels 1 and 0 against the
    ladder's differential targets (tl.plant; tx_sense's select table).
 4. Final session ``mismatch_final`` (the output stage, the same devices in the same order as
    in ``mismatch_char_*``, so the same draws): the static levels at the trained codes.
 Solvers: KLU, with Sparse 1.3 again for a deck that fails under it, at every corner;
 noopiter (ostage.NOOPITER) on every deck but mismatch_cal.
Static levels are differential, v(bench pad p) - v(bench pad n), into the far-end load (the
specification's 100 ohm between the bench pads; the channel's few ohms of dc resistance are left
out). The far end's resistance: $SIGNOFF_RFAR (ohm, differential; signoff sets it from a row's
at = {rfar = [...]}, or from signoff sim's --at rfar=...), 100 ohm when unset; a value that is
not a positive number stops the bench. Every session of the bench that holds the output stage
(its characterisation, hence the plant the training trims on, and the final levels) has that far
end, by an ``alter`` of the bench load (no kit device changes, so the draws are the same): the
calibration runs with the load present, as in a module. The settle times of step 2 are the
model bench's timing decks', which hold their own 100 ohm load. Figures:
  rlm_untrimmed, rlm_trimmed   min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) of the four levels (IEEE 802.3 form, tl.outstage.rlm)
  rlm_trimmed_pad_p            the same of pad_p alone at the trimmed codes, v(pad_p) on the
                               coils' stage side: one of the two nodes whose differential the
                               level trim reads (a check of pad_p's own spacing, which the
                               trim does not set by itself)
  lev0_mv .. lev3_mv           the trimmed levels; ulev0_mv .. the untrimmed ones
  plev0_mv .. plev3_mv         pad_p alone at the trimmed codes, below vcc (negative)
  rlm_trimmed_load             rlm_trimmed again, printed only where $SIGNOFF_RFAR is set (row
                               rlm_trimmed_load; row rlm_trimmed is taken with it unset, at 100 ohm)
  rfar_ohm                     the far end of this run
  mc_code, lc_code, z_code     what the training found
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import lib, ostage
from benches.lib import BenchError
from tl import outstage as meas

HOLDS = lib.Holds()            # the output stage: the prefix of the calibration deck
LEVEL_VECS = ["v(lev)", "v(padb_p)", "v(padb_n)"]
FINAL_VECS = LEVEL_VECS + ["v(pad_p)", "v(vcc)"]


RFAR_VAR = "SIGNOFF_RFAR"        # signoff's name for the rows' at = {rfar = ...}


def rfar_set() -> bool:
    """Whether this run names its far end ($SIGNOFF_RFAR present, even empty: an empty value
    is an error of rfar_ohm, not an unset one)."""
    return RFAR_VAR in os.environ


def rfar_ohm() -> float:
    """The far end's differential resistance (ohm): $SIGNOFF_RFAR where it is set, else the
    specification's lib.FAR_END_OHM. A value that is not a positive finite number (empty
    included) stops the bench."""
    if not rfar_set():
        return float(lib.FAR_END_OHM)
    value = os.environ[RFAR_VAR]
    try:
        ohm = float(value)
    except ValueError:
        raise BenchError(f"mismatch: ${RFAR_VAR} = {value!r} is not a number (ohm)") from None
    if not (ohm > 0 and np.isfinite(ohm)):
        raise BenchError(f"mismatch: ${RFAR_VAR} = {value!r} is not a positive resistance")
    return ohm


def far_end_control(ohm: float) -> list[str]:
    """The control line that sets the bench's far-end load (lib.far_end's Rload)."""
    return [f"alter rload = {ohm:g} $ the far end of this run ({lib.FAR_END_OHM:g} ohm: the specification's)"]


def load_control() -> list[str]:
    """The far-end line of every session of this run that holds the output stage."""
    return far_end_control(rfar_ohm())


def load_figures(rlm_trimmed: float) -> list[str]:
    """The lines of the far-end figures: rfar_ohm always; rlm_trimmed_load (the trimmed RLM at
    this run's far end) only where $SIGNOFF_RFAR is set."""
    lines = [f"rfar_ohm = {rfar_ohm():g}"]
    if rfar_set():
        lines.insert(0, f"rlm_trimmed_load = {rlm_trimmed:.4f}")
    return lines


def pad_p_levels_of(rec: dict) -> list[float]:
    """pad_p alone at the four whole levels of a level sweep's record, below vcc (V), in order
    of L (the record must hold v(pad_p) and v(vcc))."""
    rec = ostage.whole_levels(rec, "mismatch")
    return [float(x) for x in rec["v(pad_p)"] - rec["v(vcc)"]]


def levels_of(rec: dict) -> list[float]:
    """The four differential levels of a level sweep's record (ostage.level_sweep: the rows
    at whole levels) (V), in order of L."""
    rec = ostage.whole_levels(rec, "mismatch")
    return [float(x) for x in rec["v(padb_p)"] - rec["v(padb_n)"]]


SESSION_CPU: dict = {}            # CPU seconds of each ngspice session, for the bench's log line

# Every deck of this bench runs under KLU first, with Sparse 1.3 again for a deck that fails
# under it (ostage.write_and_run), at every corner. Until session 26 the static decks from a cold
# start (the pad sweeps and the calibration path's) ran under Sparse 1.3 alone at ss, where KLU had
# found no operating point at some first points (an HBT of the pre-driver, "Timestep too small",
# samples 1 and 2 of an earlier tx_drv). In the clean-clone CI run of 371c5eb, sample 7's
# calibration deck at ss under Sparse 1.3 alone went through Newton, gmin stepping and source
# stepping into the transient operating point and was still there after 1235 s of CPU, where the
# run was stopped; that deck under KLU: 8.8 s, its records within 0.1 nV of Sparse 1.3's on the
# same deck with its z sweep started at 16 (39 s). Of that run's 32 static decks at ss (its 8
# samples) KLU ran 28 to the end, each record within 1.9 uV of Sparse 1.3's, in 0.15 to 0.75 of
# its CPU; the other 4 (a pad sweep against mc of samples 5, 6 and 7, against lc of sample 5)
# stopped with "dc simulation(s) aborted" after 5 to 10 s, so they run again under Sparse 1.3
# (working runs of that run's decks, docs/cpu.md).
# noopiter (ostage.NOOPITER: why) on the pad sweeps and the final deck, not on the calibration
# path's deck: there, at ss under Sparse 1.3 (sample 1), it took 3163 Newton iterations against
# 3575 but 75.0 s of CPU against 40.3 (factor time 46.0 s against 12.5: Sparse 1.3 reordered
# the matrix at other points, with more fill), for the same records.
NOOPITER = ostage.NOOPITER


def characterise(run_dir: Path, corner: str) -> tuple[dict, list[float], float]:
    """Step 1: the plant fields of this sample and its untrimmed levels; CPU seconds. The
    pad_p and pad_n curves and untrimmed levels in decks of the output stage alone, one a code (against
    mc, against lc, against z and then the untrimmed levels); the replica and the ladder taps
    (as tx_sense loads them) in one with the calibration path after it. Each deck under KLU,
    under Sparse 1.3 again if ngspice fails under KLU (ostage.write_and_run). Why a deck a
    code: each dc sweep starts from its own operating point as it did in the one deck of before
    (the sweep against lc alone gave that deck's record within 5 nV, ss, sample 1), so a sweep
    that fails under KLU runs again alone (the sweep against mc at ss, sample 1)."""
    sweeps = []
    cpu = 0.0
    for code, _ in ostage.PAD_SWEEPS:
        pad_ctl, these = ostage.pad_sweeps_control("char_pad", (code,))
        sweeps += these
        ctl = list(ostage.CONTROL_PRELUDE) + load_control() + pad_ctl
        product = these[0][2]
        if code == ostage.PAD_SWEEPS[-1][0]:
            ctl += ostage.set_codes({k: lib.STATIC_CODES[k] for k in ("z", "mc", "lc", "tc")})
            ctl += [ostage.level_sweep("untrimmed levels, design codes"), ostage.wrdata("untrimmed.dat", LEVEL_VECS)]
            product = "untrimmed.dat"
        name = f"mismatch_char_{code}"
        SESSION_CPU[name] = ostage.write_and_run(run_dir, name, lib.deck_text(
            f"mismatch characterisation, pad_p and pad_n against {code}", HOLDS, ctl, extra=[NOOPITER]), product,
            klu=True)
        cpu += SESSION_CPU[name]
    ctl = list(ostage.CONTROL_PRELUDE) + load_control() + ostage.rep_control("char_rep.dat")
    ctl += ostage.ladder_control("char_ladder.dat")
    SESSION_CPU["mismatch_cal"] = ostage.write_and_run(run_dir, "mismatch_cal", lib.deck_text(
        "mismatch characterisation, calibration path", lib.Holds(cal=True), ctl),
        "char_ladder.dat", klu=True)
    cpu += SESSION_CPU["mismatch_cal"]
    fields = ostage.read_pad_sweeps(run_dir, sweeps)
    fields.update(ostage.read_rep(run_dir, "char_rep.dat"))
    fields.update(ostage.read_ladder(run_dir, "char_ladder.dat"))
    untrimmed = levels_of(ostage.read_table(run_dir / "untrimmed.dat", LEVEL_VECS, 4))
    return fields, untrimmed, cpu


def train_codes(run_dir: Path, fields: dict, corner: str) -> tuple[dict, list[str]]:
    """Steps 2 and 3: the plant file and the logic's training; the codes it found."""
    try:
        from tl import train
    except ImportError as err:
        raise BenchError(f"mismatch: the logic's training is not built ({err})")
    params_path, from_nominal = ostage.plant_file(run_dir, corner, fields, "mismatch")
    res = train.train(params_path, run_dir / "train")
    codes = {"z": res.z, "mc": res.mc, "lc": res.lc}
    if not res.reached_data:
        raise BenchError(f"mismatch: the training did not reach data (codes {codes}, flags "
                         f"{list(res.flags)}, state {res.state})")
    return {k: int(v) for k, v in codes.items()}, from_nominal


def final(run_dir: Path, codes: dict) -> tuple[list[float], list[float], float]:
    """Step 4: the differential levels and pad_p's alone at the trained codes; CPU s."""
    ctl = list(ostage.CONTROL_PRELUDE) + load_control() + ostage.set_codes({**codes, "tc": 0})
    ctl += [ostage.level_sweep("trimmed levels"), ostage.wrdata("trimmed.dat", FINAL_VECS)]
    text = lib.deck_text("mismatch final", HOLDS, ctl, extra=[NOOPITER])
    cpu = ostage.write_and_run(run_dir, "mismatch_final", text, "trimmed.dat", klu=True)
    SESSION_CPU["mismatch_final"] = cpu
    rec = ostage.read_table(run_dir / "trimmed.dat", FINAL_VECS, 4)
    return levels_of(rec), pad_p_levels_of(rec), cpu


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    run_dir = lib.run_folder("mismatch", args.out)
    corner = lib.env("SIGNOFF_CORNER")
    seed = lib.seed_from_env()
    rfar = rfar_ohm()             # a garbled $SIGNOFF_RFAR stops the bench before any session
    wall = time.time()
    fields, untrimmed, cpu = characterise(run_dir, corner)
    r_u = meas.rlm(untrimmed)
    codes, from_nominal = train_codes(run_dir, fields, corner)
    trimmed, pad_p, cpu_f = final(run_dir, codes)
    r_t = meas.rlm(trimmed)
    r_p = meas.rlm(pad_p)
    cpu += cpu_f
    print(f"rlm_untrimmed = {r_u.rlm:.4f}")
    print(f"rlm_trimmed = {r_t.rlm:.4f}")
    print(f"rlm_trimmed_pad_p = {r_p.rlm:.4f}")
    for line in load_figures(r_t.rlm):
        print(line)
    for k in range(4):
        print(f"ulev{k}_mv = {untrimmed[k] * 1e3:.2f}")
    for k in range(4):
        print(f"lev{k}_mv = {trimmed[k] * 1e3:.2f}")
    for k in range(4):
        print(f"plev{k}_mv = {pad_p[k] * 1e3:.2f}")
    for k in ("z", "mc", "lc"):
        print(f"{k}_code = {codes[k]}")
    print(f"cpu_s = {cpu:.1f}")
    sys.stderr.write(f"mismatch {corner} seed {'-' if seed is None else seed} far end {rfar:g} ohm: untrimmed ES1 "
                     f"{r_u.es1:.4f} ES2 {r_u.es2:.4f}; trimmed ES1 {r_t.es1:.4f} ES2 {r_t.es2:.4f}; "
                     f"not this sample's: {', '.join(from_nominal) or 'none'}; ngspice {cpu:.0f} s "
                     f"CPU (" + ", ".join(f"{k} {v:.1f} s" for k, v in SESSION_CPU.items())
                     + f"), {time.time() - wall:.0f} s wall\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
