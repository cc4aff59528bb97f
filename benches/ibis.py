"""The IBIS bench: I-V, V-t and C_comp of one output pin from transistor runs, at one corner.

Serves the command bench ``ibis`` of signoff/trimlevel.toml, once a corner. It writes the
corner's tables (``ibis_tables.json``) in the run folder ($SIGNOFF_DIR, or --out), which
ibis/make_ibis.py assembles with the other corners' into ibis/trimlevel.ibs (`make ibis`), and
prints a few figures as ``name = number``.

The deck (one ngspice session, ``ibis``): the output stage as signoff gives it ($SIGNOFF_NETLIST:
the extracted tx_drv, the three tx_idac) with its DAC references and its untrimmed bias from
bench sources (benches/ostage.py, supplies_and_refs: 50 uA each, ibd 150 uA, 1 Mohm across each),
a tx_esd at each pad, the codes from bench code sources (ostage.code_sources). Codes: mc = lc = 32
(the reference codes), tap code 0, z the corner's calibrated code (CAL_Z). Data: m, l, tm, tl
switch together from one bench source ``vsw`` (0: every bit 0, static level 0; 1: every bit 1,
static level 3) at the D levels, through 150 ohm (the tx_sel4 output resistance), with 25 ps
edges (those of the drv bench). pad_n's bench pad is left open (its tx_esd only): the model is
of one pin, pad_p; pad_n is its mirror. The pin is pad_p's bench pad (outside its tx_esd), fed
from the bench source ``vpin`` through ``rpin``:
  I-V      rpin = 1 mohm; dc sweeps of vpin from vcc down to PIN_LO_V and from vcc up to
           PIN_HI_V in PIN_STEP_V, at level 0 (pad_p carries the tails) and at level 3 (pad_p
           carries none). Recorded: the pin voltage, vpin's current and the currents of pad_p's
           tx_esd at its vcc and vss terminals (0 V bench sources in series with them).
  C_comp   rpin = 1e12 (the pin open), 1 A ac into the pin, at each level: C = Im(1 / V(pin))
           / (2 pi 5.12 GHz): the pin's admittance with the stage biased in that state, its
           own operating point, pad_n open (tx_esd, pad plate and the extracted stage all in).
  V-t      rpin = 50 ohm (R_fixture) to vpin = V_fixture, 0 V and then vcc: one transient each,
           level 3 -> 0 at T_FALL_S (falling for pad_p) and 0 -> 3 at T_RISE_S, steps of
           WAVE_STEP_S at most. Each starts from the high state: at ff the transient from the
           low state into 50 ohm to 0 V (the output pair saturated) stopped at its first step
           ("timestep too small, initial timepoint" at an output HBT, with gear, trap, rshunt
           1e12 or itl4 100 alike); from the high state it runs through.
How the stage's states map to IBIS's pullup and pulldown, and which tables come from which
records, is ibis/make_ibis.py's (tables_from_records); a failed or missing record, a current
or voltage that is not finite, or a state whose tail current is not there stops the bench with
a non-zero exit.
"""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from benches import lib, ostage
from benches.lib import BenchError
from ibis import make_ibis as mi  # the tables' definitions

# The corner's calibrated termination code: the code that the logic's zcal drives in data at
# that corner (README, the lane at every corner, extracted tx_drv, run "clean clone, 717f54b").
CAL_Z = {"tt": 15, "ss": 26, "ff": 5, "ss_cold": 24}
CODES = {"mc": 32, "lc": 32, "tc": 0}        # the reference codes, tap 0
PIN_LO_V = -3.0          # pin sweep ends: the tables' grid (mi.GRID_V) and the pullup's
PIN_HI_V = 5.4           # vcc - grid, at every corner's vcc, lie inside
PIN_STEP_V = 0.01        # 841 points a level (the tables take 0.1 V rows from them)
DATA_EDGE_S = 25e-12     # the drv bench's data edges
T_FALL_S = 50e-12        # level 3 -> 0 starts (the falling waveform's t = 0 is the record's 0)
T_RISE_S = mi.WAVE_WINDOW_S + T_FALL_S   # level 0 -> 3 starts (the rising waveform from WAVE_WINDOW_S)
T_STOP_S = 2 * mi.WAVE_WINDOW_S
WAVE_STEP_S = 2e-12      # tran step ceiling: 1000 steps a fixture at least
F_CCOMP_HZ = 5.12e9
IV_COLS = ["v(padb_p)", "i(vpin)", "i(vescv)", "i(vescg)"]


def data_sources() -> list[str]:
    """m, l, tm, tl all from ``vsw`` (0: every bit 0, level 0; 1: every bit 1, level 3); in a
    transient, 1 -> 0 at T_FALL_S and 0 -> 1 at T_RISE_S."""
    w = DATA_EDGE_S * 1e12
    low_ps = (T_RISE_S - T_FALL_S - DATA_EDGE_S) * 1e12
    out = ["* --- data: every D input from one bench source (0: static level 0, 1: static level 3),"
           " the tap inputs with the same bits (a long run of one symbol)",
           f"Vsw sw 0 dc 0 pulse(1 0 {T_FALL_S * 1e12:g}p {w:g}p {w:g}p {low_ps:g}p {4 * T_STOP_S * 1e12:g}p)"]
    for name in ("m", "l", "tm", "tl"):
        out.append(f"B{name}p {name}_ps vcc V = -{ostage.D_SWING_V}*(1-v(sw))")
        out.append(f"B{name}n {name}_ns vcc V = -{ostage.D_SWING_V}*v(sw)")
        out.append(f"R{name}p {name}_ps {name}_p {ostage.DATA_SOURCE_OHM}")
        out.append(f"R{name}n {name}_ns {name}_n {ostage.DATA_SOURCE_OHM}")
    return out


def deck_text(vcc: float, z: int) -> str:
    files = lib.signoff_files("ibis")
    header, netlist = files.header, files.netlist
    h = ostage.Holds()
    lines = ["ibis: I-V, C_comp and V-t of pad_p", f".include {header}", f".include {netlist}",
             "* --- the output stage: the DACs, tx_drv, a tx_esd at each pad (pad_p's with 0 V bench"
             " sources in its vcc and vss legs, which read the clamp currents)",
             ostage.instance("xdacm", "tx_idac", ostage.dac_nets("mc", "irm", "ibm")),
             ostage.instance("xdacl", "tx_idac", ostage.dac_nets("lc", "irl", "ibl")),
             ostage.instance("xdact", "tx_idac", ostage.dac_nets("tc", "irt", "ibt")),
             ostage.instance("xdrv", "tx_drv", ostage.DRV_NETS),
             ostage.instance("xesdp", "tx_esd", {"pad": "padb_p", "core": "pad_p", "vcc": "escv", "vss": "escg"}),
             ostage.instance("xesdn", "tx_esd", {"pad": "padb_n", "core": "pad_n", "vcc": "vcc", "vss": "vss"}),
             "Vescv vcc escv dc 0 $ ammeter: pad_p's tx_esd, vcc leg",
             "Vescg escg vss dc 0 $ ammeter: pad_p's tx_esd, vss leg"]
    lines += ostage.supplies_and_refs(h) + ostage.code_sources(h) + data_sources()
    lines += ["* --- the pin: pad_p's bench pad from vpin through rpin (1 mohm: dc sweeps; 50 ohm: the"
              " fixture; 1e12: open, for the .ac); 1 A ac into it (zero except in .ac); pad_n's bench pad open",
              f"Vpin pinv 0 dc {vcc:g}", "Rpin pinv padb_p 1e-3",
              "Iac 0 padb_p dc 0 ac 1"]
    ctl = list(ostage.CONTROL_PRELUDE)
    ctl += ostage.set_codes({**CODES, "z": z})
    for lev, sw in ((0, 0), (3, 1)):
        ctl += [f"alter vsw dc = {sw} $ static level {lev}",
                f"dc vpin {vcc:g} {PIN_LO_V:g} {-PIN_STEP_V:g}",
                ostage.wrdata(f"iv_l{lev}_dn.dat", IV_COLS),
                f"dc vpin {vcc:g} {PIN_HI_V:g} {PIN_STEP_V:g}",
                ostage.wrdata(f"iv_l{lev}_up.dat", IV_COLS),
                "destroy all"]
    ctl += ["alter rpin = 1e12 $ the pin open"]
    for lev, sw in ((0, 0), (3, 1)):
        ctl += [f"alter vsw dc = {sw}",
                f"ac lin 3 10meg {F_CCOMP_HZ:g} $ the last point is read",
                "let yr = real(1/v(padb_p))", "let yi = imag(1/v(padb_p))",
                ostage.wrdata(f"ac_l{lev}.dat", ["yr", "yi"]), "destroy all"]
    # ngspice takes a source's dc value for the transient's operating point: 1, the pulse's start
    ctl += ["alter vsw dc = 1", f"alter rpin = {mi.R_FIXTURE_OHM:g} $ R_fixture"]
    for fix, vfix in (("gnd", 0.0), ("vcc", vcc)):
        ctl += [f"alter vpin dc = {vfix:g} $ V_fixture",
                f"tran {WAVE_STEP_S * 1e12:g}p {T_STOP_S * 1e12:g}p 0 {WAVE_STEP_S * 1e12:g}p",
                ostage.wrdata(f"wave_{fix}.dat", ["v(padb_p)", "v(sw)"]), "destroy all"]
    return "\n".join(lines) + "\n" + "\n".join(
        [".options method=gear", ".control"] + ctl + ["quit", ".endc", ".end"]) + "\n"


def read_iv(run_dir: Path, lev: int) -> dict:
    """Both half-sweeps of a level, joined in rising pin voltage (the shared start point once)."""
    dn = ostage.read_table(run_dir / f"iv_l{lev}_dn.dat", IV_COLS, 100)
    up = ostage.read_table(run_dir / f"iv_l{lev}_up.dat", IV_COLS, 100)
    out = {}
    for k in IV_COLS:
        out[k] = np.concatenate([dn[k][::-1], up[k][1:]])
    return out


def read_ac(run_dir: Path, lev: int) -> complex:
    rec = ostage.read_table(run_dir / f"ac_l{lev}.dat", ["yr", "yi"], 3)
    f = rec["scale"]
    if not np.isclose(f[-1], F_CCOMP_HZ, rtol=1e-6):
        raise BenchError(f"ibis: ac_l{lev}.dat ends at {f[-1]:g} Hz, not {F_CCOMP_HZ:g}")
    return complex(rec["yr"][-1], rec["yi"][-1])


def read_wave(run_dir: Path, fix: str) -> tuple[np.ndarray, np.ndarray]:
    rec = ostage.read_table(run_dir / f"wave_{fix}.dat", ["v(padb_p)", "v(sw)"], 1000)
    t, v = rec["scale"], rec["v(padb_p)"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], v[keep]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    run_dir = lib.run_folder("ibis", args.out)
    c = lib.corner_from_env()
    if c.name not in CAL_Z:
        raise BenchError(f"ibis: no calibrated termination code for corner {c.name}")
    z = CAL_Z[c.name]
    wall = time.time()
    for old in list(run_dir.glob("iv_l*.dat")) + list(run_dir.glob("ac_l*.dat")) + \
            list(run_dir.glob("wave_*.dat")) + [run_dir / "ibis_tables.json"]:
        old.unlink(missing_ok=True)      # an earlier run's record must not pass for this run's
    cpu = ostage.write_and_run(run_dir, "ibis", deck_text(c.vcc, z), "wave_vcc.dat")
    iv = {lev: read_iv(run_dir, lev) for lev in (0, 3)}
    y = {lev: read_ac(run_dir, lev) for lev in (0, 3)}
    waves = {fix: read_wave(run_dir, fix) for fix in ("gnd", "vcc")}
    try:
        tables = mi.tables_from_records(c.vcc, iv, y, F_CCOMP_HZ, waves)
    except mi.IbisError as err:
        raise BenchError(f"ibis: {err}")
    tables.update({"corner": c.name, "vcc": c.vcc, "vdd": c.vdd, "temp": c.temp,
                   "codes": {**CODES, "z": z}, "commit": lib.commit_id(),
                   "bench": "benches/ibis.py (signoff command bench ibis)", "cpu_s": round(cpu, 1)})
    mi.check_tables(tables)              # the assembler's own reader: what it refuses stops here
    (run_dir / "ibis_tables.json").write_text(json.dumps(tables, indent=1) + "\n")
    figs = tables["figures"]
    for k in sorted(figs):
        print(f"{k} = {figs[k]:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    sys.stderr.write(f"ibis {c.name}: codes z {z}, mc {CODES['mc']}, lc {CODES['lc']}, tap {CODES['tc']}; "
                     f"ngspice {cpu:.1f} s CPU, {time.time() - wall:.1f} s wall\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
