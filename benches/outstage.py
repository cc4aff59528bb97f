"""The output-stage bench: termination calibration, output impedance and return loss.

Serves the command bench ``outstage`` of signoff/trimlevel.toml, at each corner and mismatch
sample. Steps, each in the run folder ($SIGNOFF_DIR, or --out):
 1. Characterisation (ngspice session ``outstage_char``), this sample's own: tx_zrep's rep and
    ext against the termination code z = 0..31 (a dc sweep of the code source, read as
    tx_sense reads them, sel 1), and the comparator path's offset referred to a - b (tx_sense
    and tx_cmp, a bisection on a bench offset in series with the precision resistor), in a
    deck of the output stage (DACs, drv, coils, ESD) with tx_sense on its pads (both: its pad
    legs hang on pad_p and pad_n, lib.Holds), and then the rest of the calibration path
    (tx_zrep, tx_cmp, tx_ladder).
 2. The plant file ``plant_sample.json`` for this sample (tl.plant's parameter file): rep_v,
    ext_v and cmp_offset_v from this sample; the settle times from the model's own timing
    decks (benches.characterise: char_sense.sp, char_settle.sp) as the model bench characterised
    the corner (the committed tests/cases/plant_<corner>.json, ostage.TIMING_CHARACTERISED); the
    comparator's spread as the characterisation takes it at the corner
    (benches.characterise.cal_path_offset_sigma_v: blk_calpath's mismatch samples), its noise and
    decision time from the model bench's characterisation of the corner (the committed
    tests/cases/plant_<corner>.json, whose note names its run: ostage.cmp_characterised; a
    missing or garbled file or field stops the bench). The level trim's fields (the pad_p and
    pad_n curves and the ladder taps) are not read here: the training runs zcal alone, and
    those fields only complete the file's format, from the same committed file (which must
    hold them: a file without the pad_n curves stops the bench). The pad curves (some 2200
    operating points in substeps: 45 to 53 s of CPU a sample at ff and ss, mismatch bench on
    branch h_speed) do not bear on z, so this bench leaves them to the mismatch bench.
 3. The logic's training (tl.train.train()) on that plant file; its zcal gives the code z.
 4. Final session ``outstage_final``, a deck of the output stage and tx_sense (which hangs on
    both pads, pad_p and pad_n, through its pad legs; its selects at 0, every switch off): the
    prefix of step 1's devices, so the same draws for them. At the code found, for the static levels L = 0 and 3
    (each pad carrying all of the current, or none), two .ac runs (1 A into bench pad p, then
    into bench pad n; far end open through its choke) at 10 MHz and 5.12 GHz. From them:
      zout_p_ohm, zout_n_ohm  abs(Z11), abs(Z22) at 10 MHz, the one farthest from 50 ohm over
                              the two levels; zout_ohm the worse of the two (tl.outstage)
      rl_diff_db              -20 log10 abs(Sdd11) at 5.12 GHz, Z0 = 50 ohm a side (100 ohm
                              differential), pads and ESD in, the worse of the two levels
    and the output HBTs' VCE and VBE over the four static levels at the DAC codes of the
    design (32), at 0, and at the logic's ceiling LEVEL_CODE_MAX (tl.plant, the RTL's default:
    the highest code the logic drives; ``vce_min_v`` ... and ``_c0``, ``_cmax``; the code in
    ``code_max``), mc = lc = that code, tap code 0 (the worst static case: a tap current lifts
    every output VCE, tl_ltrim's header).

Solvers: both sessions under KLU, with Sparse 1.3 again for a deck that fails under it
(ostage.write_and_run), and with noopiter (ostage.NOOPITER).

The termination calibration trims the replica leg (tx_zrep), not the drv's own terminations:
a slip in the drv's legs is not corrected and shows in zout.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from benches import lib, ostage
from benches.lib import BenchError
from tl import outstage as meas
from tl import plant  # LEVEL_CODE_MAX, the logic's ceiling of mc and lc

ZOUT_LOW, ZOUT_HIGH = 45.0, 55.0     # the window that "farthest from 50 ohm" is judged in
F_ZOUT_HZ = 10e6
F_RL_HZ = 5.12e9
HOLDS = lib.Holds(sense_on_pad=True)   # the final deck: the output stage and tx_sense on its pads
CHAR_HOLDS = lib.Holds(sense_on_pad=True, cal=True)   # step 1: the same, then the rest of the path
LEVELS = (0, 3)                    # zout and return loss at the two outer static levels
# the output HBTs' headroom at the design codes, at 0, and at the highest code the logic drives
HBT_CODES = (("", lib.STATIC_CODES["mc"]), ("_c0", 0), ("_cmax", plant.LEVEL_CODE_MAX))


SESSION_CPU: dict = {}            # CPU seconds of each ngspice session, for the bench's log line


def characterise(run_dir: Path) -> tuple[dict, float]:
    """Step 1: this sample's rep and ext against z, and its comparator path's offset, in the
    deck of the output stage and the calibration path. Returns the plant fields and ngspice's
    CPU seconds."""
    ctl = list(ostage.CONTROL_PRELUDE) + ostage.rep_control("char_rep.dat")
    ctl += ostage.cmp_offset_control("char_cmp.dat")
    # trap: with gear one step of the comparator search stopped with a time step too small
    # (docs/failures.md); rshunt (1e12 ohm from every node to ground, 1 pA a volt): with the
    # extracted output stage, trap alone stopped the same way at ff (node xsense.dp7)
    text = lib.deck_text("outstage characterisation", CHAR_HOLDS, ctl, method="trap",
                            extra=[".options rshunt=1e12", ostage.NOOPITER])
    cpu = ostage.write_and_run(run_dir, "outstage_char", text, "char_cmp.dat", klu=True)
    SESSION_CPU["outstage_char"] = cpu
    fields = ostage.read_rep(run_dir, "char_rep.dat")
    fields.update(ostage.read_cmp_offset(run_dir, "char_cmp.dat"))
    return fields, cpu


# The training here is zcal alone: CTRL (address 0) written to run with zcal_en and without
# ltrim_en (tl_regs: bit 0 run, 2 zcal_en, 3 ltrim_en), so the plant's level fields are never read.
ZCAL_ONLY = ((0x00, 0x0005),)
LEVEL_FIELDS = ("ladder_v", "pad_p_ref_v", "pad_p_mc_v", "pad_p_lc_v", "pad_p_z_v",
                "pad_n_ref_v", "pad_n_mc_v", "pad_n_lc_v", "pad_n_z_v")


def zcal(run_dir: Path, fields: dict, corner: str) -> tuple[int, list[str], object]:
    """Steps 2 and 3: the plant file and the logic's training on it. Returns z, the fields
    that are not this sample's and the training's result. The logic runs zcal alone
    (ZCAL_ONLY): the level trim does not bear on z."""
    try:
        from tl import train
    except ImportError as err:
        raise BenchError(f"outstage: the logic's training is not built ({err})")
    params_path, from_nominal = ostage.plant_file(run_dir, corner, fields, "outstage",
                                                  unused=LEVEL_FIELDS)
    res = train.train(params_path, run_dir / "train", register_writes=ZCAL_ONLY)
    if {"to_zcal", "reach_z", "to_bias"} & set(res.flags) or not (0 <= int(res.z) <= 31):
        raise BenchError(f"outstage: zcal found no code (z {res.z}, flags {res.flags}, state {res.state})")
    return int(res.z), from_nominal, res


def read_ac(path: Path) -> tuple[list, list]:
    """An .ac record of ``ac lin 3 F_ZOUT_HZ F_RL_HZ``: the complex voltages of bench pads p
    and n, each as [at F_ZOUT_HZ, at F_RL_HZ] (the middle frequency is left out)."""
    rec = ostage.read_table(path, ["vpr", "vpi", "vnr", "vni"], 3)
    f_mid = (F_ZOUT_HZ + F_RL_HZ) / 2
    if rec["scale"].size != 3 or not np.allclose(rec["scale"], [F_ZOUT_HZ, f_mid, F_RL_HZ]):
        raise BenchError(f"outstage: {path.name} holds frequencies {rec['scale']}, not "
                         f"{F_ZOUT_HZ:g}, {f_mid:g}, {F_RL_HZ:g}")
    vp = [complex(rec["vpr"][k], rec["vpi"][k]) for k in (0, 2)]
    vn = [complex(rec["vnr"][k], rec["vni"][k]) for k in (0, 2)]
    return vp, vn


def final(run_dir: Path, z: int) -> tuple[dict, float]:
    """Step 4: impedances, return loss and headroom at code z. Returns figures and CPU s."""
    ctl = list(ostage.CONTROL_PRELUDE)
    ctl += ostage.set_codes({"z": z, "mc": lib.STATIC_CODES["mc"], "lc": lib.STATIC_CODES["lc"], "tc": 0})
    acs = []
    for lev in LEVELS:
        ctl.append(f"alter vlev dc = {lev}")
        for side, (on, off) in (("p", ("iinjp", "iinjn")), ("n", ("iinjn", "iinjp"))):
            ctl += [f"alter {on} acmag = 1", f"alter {off} acmag = 0"]
            # both frequencies in one .ac, so that one operating point serves both: a linear
            # sweep of three points, its start and its stop (ngspice's lin 2 stops after its
            # first point); the middle point is not read
            ctl += [f"ac lin 3 {F_ZOUT_HZ:g} {F_RL_HZ:g}",
                    "let vpr = real(v(padb_p))", "let vpi = imag(v(padb_p))",
                    "let vnr = real(v(padb_n))", "let vni = imag(v(padb_n))",
                    ostage.wrdata(f"ac_l{lev}_{side}.dat", ["vpr", "vpi", "vnr", "vni"])]
            acs.append((lev, side))
    hbt_vecs = [f"v({n})" for n in ostage.HBT_NODES]
    for tag, code in HBT_CODES:
        ctl += ostage.set_codes({"mc": code, "lc": code})
        ctl += [ostage.level_sweep("the four static levels"), ostage.wrdata(f"hbt{tag}.dat", ["v(lev)"] + hbt_vecs)]
    text = lib.deck_text("outstage final", HOLDS, ctl, choke=True, extra=[ostage.NOOPITER])
    cpu = ostage.write_and_run(run_dir, "outstage_final", text, f"hbt{HBT_CODES[-1][0]}.dat", klu=True)
    SESSION_CPU["outstage_final"] = cpu

    zp, zn, rl = {}, {}, {}
    inj = {}
    for lev, side in acs:
        inj[(lev, side)] = read_ac(run_dir / f"ac_l{lev}_{side}.dat")
    for lev in LEVELS:
        (vp_p, vn_p), (vp_n, vn_n) = inj[(lev, "p")], inj[(lev, "n")]
        z_lo = meas.z_matrix(vp_p[0], vn_p[0], vp_n[0], vn_n[0])
        z_hi = meas.z_matrix(vp_p[-1], vn_p[-1], vp_n[-1], vn_n[-1])
        zp[f"L{lev}"] = abs(z_lo[0, 0])
        zn[f"L{lev}"] = abs(z_lo[1, 1])
        rl[f"L{lev}"] = meas.return_loss_db(meas.sdd11(z_hi, 50.0))
    _, zout_p = meas.worst_in_window(zp, ZOUT_LOW, ZOUT_HIGH)
    _, zout_n = meas.worst_in_window(zn, ZOUT_LOW, ZOUT_HIGH)
    _, zout = meas.worst_in_window({"pad_p": zout_p, "pad_n": zout_n}, ZOUT_LOW, ZOUT_HIGH)
    figs = {"zout_ohm": zout, "zout_p_ohm": zout_p, "zout_n_ohm": zout_n,
            "rl_diff_db": min(rl.values()), "code_max": float(plant.LEVEL_CODE_MAX)}
    for tag, _ in HBT_CODES:
        rec = ostage.whole_levels(ostage.read_table(run_dir / f"hbt{tag}.dat", ["v(lev)"] + hbt_vecs, 4),
                                  f"hbt{tag}.dat")
        for k, v in ostage.hbt_ranges(rec).items():
            figs[k.replace("_v", f"{tag}_v")] = v
    detail = {"zp": zp, "zn": zn, "rl": rl}
    return figs, cpu, detail


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--design-z", action="store_true",
                    help="development only (signoff never passes it): skip steps 1-3 and "
                         "measure at the design code z = 16; prints no row's figure")
    args = ap.parse_args(argv)
    run_dir = lib.run_folder("outstage", args.out)
    corner = lib.env("SIGNOFF_CORNER")
    seed = lib.seed_from_env()
    wall = time.time()
    cpu = 0.0
    if args.design_z:
        z, from_nominal = lib.STATIC_CODES["z"], []
    else:
        fields, cpu = characterise(run_dir)
        z, from_nominal, res = zcal(run_dir, fields, corner)
        sys.stderr.write(f"outstage: training ended in state {res.state}, flags {list(res.flags)}, "
                         f"codes z {res.z} mc {res.mc} lc {res.lc} tc {res.tc}\n")
    figs, cpu_f, detail = final(run_dir, z)
    cpu_c = cpu
    cpu += cpu_f
    if args.design_z:
        figs = {("design_" + k): v for k, v in figs.items()}
    print(f"z_code = {z}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    sys.stderr.write(
        f"outstage {corner} seed {'-' if seed is None else seed}: z = {z}; zout pad_p by level "
        + ", ".join(f"{k} {v:.2f}" for k, v in detail["zp"].items()) + "; pad_n "
        + ", ".join(f"{k} {v:.2f}" for k, v in detail["zn"].items()) + "; RL (dB) "
        + ", ".join(f"{k} {v:.2f}" for k, v in detail["rl"].items())
        + (f"; not this sample's: {', '.join(from_nominal)}" if from_nominal else "")
        + f"; ngspice {cpu:.0f} s CPU ({cpu_c:.0f} s characterisation, {cpu_f:.0f} s final: "
        + ", ".join(f"{k} {v:.1f} s" for k, v in SESSION_CPU.items()) + "), "
        f"{time.time() - wall:.0f} s wall\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
