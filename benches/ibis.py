"""The IBIS bench: I-V, V-t and C_comp of one output pin from transistor runs, at one corner,
and the committed IBIS file's column of that corner against them (row ibis_current).

Serves the command bench ``ibis`` of signoff/trimlevel.toml, once a corner. It writes the
corner's tables (``ibis_tables.json``) in the run folder ($SIGNOFF_DIR, or --out), which
ibis/make_ibis.py assembles with the other corners' into ibis/trimlevel.ibs (`make ibis`), prints
a few figures as ``name = number``, then compares its tables with the committed file's column
of its corner and prints ``table_change_pct`` (ibis/ibs_file.py: the largest change over every
table, in % of the committed column's swing; the worst table and point on stderr).

    quantity                                   name printed            unit
    largest change against the committed file  table_change_pct        %
    pin capacitance, mean of both states       c_comp_ff               fF
    of it: a tx_esd alone (pad plate, ESD)     c_pad_esd_ff            fF
    of it: the stage (c_comp - c_pad_esd)      c_stage_ff              fF
    smallest output HBT VCE in each fixture    vce_min_<fixture>_v     V
    largest, for the record                    vce_max_<fixture>_v     V
    each V-t table's settling time             <edge>_<fixture>_settle_ps   ps
    its last row less the I-V's dc level       <edge>_<fixture>_end_off_mv  mV
    bench CPU (ngspice)                        cpu_s                   s

The file's columns are corners tt (typ), ss (min) and ff (max). At any other corner (ss_cold:
the bench runs there, with its calibrated termination code) the tables are made and written
but nothing is compared: the file has no column of that corner, and no table_change_pct is
printed (a row that asked for it there would find it missing, never a zero).

The deck (one ngspice session, ``ibis``): the output stage as signoff gives it ($SIGNOFF_NETLIST:
the extracted tx_drv, the three tx_idac) with its DAC references and its untrimmed bias from
bench sources (benches/ostage.py, supplies_and_refs: 50 uA each, ibd 150 uA, 1 Mohm across each),
a tx_esd at each pad, the codes from bench code sources (ostage.code_sources). Codes: mc = lc = 32
(the reference codes), tap code 0, z the corner's calibrated code (CAL_Z). Data: m, l, tm, tl
switch together from one bench source ``vsw`` (0: every bit 0, static level 0; 1: every bit 1,
static level 3) at the D levels, through 150 ohm (the tx_sel4 output resistance), with 25 ps
edges (those of the drv bench). The model is of one pin, pad_p; pad_n is its mirror, and its
bench pad is loaded through ``rpinn`` from ``vpinn``: 50 ohm to vcc in the .ac and the same
fixture as pad_p's in the waveforms (left open there, it would hold pad_n's side of the stage
far from its operating point, as no use does); open (1e12) in the I-V sweeps, which cover pin
voltages no use reaches either (with 50 ohm to vcc there, the level 3 sweep at ss_cold found no
operating point towards the pin's low end; over the fixtures' range pad_n's load leaves pad_p's
I-V as it is, since in each state one of the two sides is off). The pin is pad_p's bench pad (outside its tx_esd), fed from the
bench source ``vpin`` through ``rpin``:
  I-V      rpin = 1 mohm; dc sweeps of vpin from vcc down to PIN_LO_V and from vcc up to
           PIN_HI_V in PIN_STEP_V, at level 0 (pad_p carries the tails) and at level 3 (pad_p
           carries none). Recorded: the pin voltage, vpin's current and the currents of pad_p's
           tx_esd at its vcc and vss terminals (0 V bench sources in series with them).
  C_comp   rpin = 50 ohm to vpin = vcc (the stage at its operating point), 1 A ac into the pin,
           at each level: C = Im(1 / V(pin)) / (2 pi 5.12 GHz) (the resistor's 1/50 S is real):
           the pin's admittance with the stage biased in that state, tx_esd, pad plate and the
           extracted stage all in. In the same .ac, a third tx_esd on a bench pad of its own,
           held at the pin's dc voltage by a unity VCVS through 1 Gohm with 1 A ac into it,
           gives the pad and ESD alone; the stage's part is the rest.
  V-t      rpin = 50 ohm (R_fixture) to vpin = V_fixture, each of make_ibis.FIXTURES (vcc, vcc -
           0.5 V): one transient each, level 3 -> 0 at T_FALL_S (falling for pad_p) and 0 -> 3
           at T_RISE_S, steps of WAVE_STEP_S at most, every output HBT's nodes recorded (the
           smallest VCE of each fixture is checked against make_ibis.VCE_MIN_V).
How the stage's states map to IBIS's pullup and pulldown, which tables come from which records,
and when a waveform is settled, is ibis/make_ibis.py's (tables_from_records); a failed or
missing record, a current or voltage that is not finite, a state whose tail current is not
there, a fixture that saturates an output HBT or a waveform that has not settled stops the
bench with a non-zero exit before any table is written. The comparison comes after the tables
are written (so that `make ibis` can take them when the committed file is of an older form); a
committed file that is missing or does not read, or lacks a table or column, stops the bench
with a non-zero exit and no table_change_pct.
"""

from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lib, ostage
from benches.lib import BenchError
from ibis import ibs_file  # the committed file, read back and compared
from ibis import make_ibis as mi  # the tables' definitions

# The corner's calibrated termination code: the code that the logic's zcal drives in data at
# that corner (records of the runs, the lane at every corner, extracted tx_drv, run "clean clone, 717f54b").
CAL_Z = {"tt": 15, "ss": 26, "ff": 5, "ss_cold": 24}
CODES = {"mc": 32, "lc": 32, "tc": 0}        # the reference codes, tap 0
PIN_LO_V = -3.0          # pin sweep ends: the tables' grid (mi.GRID_V) and the pullup's
PIN_HI_V = 5.4           # vcc - grid, at every corner's vcc, lie inside
PIN_STEP_V = 0.01        # 841 points a level (the tables take 0.1 V rows from them)
DATA_EDGE_S = 25e-12     # the drv bench's data edges
T_FALL_S = 50e-12        # level 3 -> 0 starts (the falling waveform's t = 0 is the record's 0)
T_RISE_S = mi.WAVE_WINDOW_S + T_FALL_S   # level 0 -> 3 starts (the rising waveform from WAVE_WINDOW_S)
T_STOP_S = 2 * mi.WAVE_WINDOW_S
WAVE_STEP_S = 1e-12      # tran step ceiling: 1 ps, the V-t tables' row step over the edge
F_CCOMP_HZ = 5.12e9
PAD_HOLD_OHM = 1e9       # the lone tx_esd's hold resistor: open at 5.12 GHz against its 1/(2 pi f C)
IV_COLS = ["v(padb_p)", "i(vpin)", "i(vescv)", "i(vescg)"]
AC_COLS = ["yr", "yi", "ypr", "ypi"]
WAVE_COLS = ["v(padb_p)", "v(sw)"] + [f"v({n})" for n in ostage.HBT_NODES]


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
    r_fix = mi.R_FIXTURE_OHM
    lines = ["ibis: I-V, C_comp and V-t of pad_p", f".include {header}", f".include {netlist}",
             "* --- the output stage: the DACs, tx_drv, the pads' coils (tx_coil), a tx_esd at each pad"
             " (pad_p's with 0 V bench sources in its vcc and vss legs, which read the clamp currents)",
             ostage.instance("xdacm", "tx_idac", ostage.dac_nets("mc", "irm", "ibm")),
             ostage.instance("xdacl", "tx_idac", ostage.dac_nets("lc", "irl", "ibl")),
             ostage.instance("xdact", "tx_idac", ostage.dac_nets("tc", "irt", "ibt")),
             ostage.instance("xdrv", "tx_drv", ostage.DRV_NETS),
             *lib.coil_and_esd_devices(("escv", "escg")),
             "Vescv vcc escv dc 0 $ ammeter: pad_p's tx_esd, vcc leg",
             "Vescg escg vss dc 0 $ ammeter: pad_p's tx_esd, vss leg",
             "* --- the pad and ESD alone (C_comp's split): a third tx_esd on a bench pad of its own, held"
             " at the pin's dc voltage by a unity VCVS through 1 Gohm; 1 A ac into it (zero except in .ac)",
             ostage.instance("xesdx", "tx_esd", {"pad": "padx", "core": "padx", "vcc": "vcc", "vss": "vss"}),
             "Expin padxs 0 padb_p 0 1",
             f"Rpadx padxs padx {PAD_HOLD_OHM:g}",
             "Iacx 0 padx dc 0 ac 1"]
    lines += ostage.supplies_and_refs(h) + ostage.code_sources(h) + data_sources()
    lines += ["* --- the pin: pad_p's bench pad from vpin through rpin (1 mohm: dc sweeps; 50 ohm: the"
              " fixture, and in .ac to vcc); 1 A ac into it (zero except in .ac)",
              f"Vpin pinv 0 dc {vcc:g}", "Rpin pinv padb_p 1e-3",
              "Iac 0 padb_p dc 0 ac 1",
              "* --- pad_n's bench pad: open in the sweeps; 50 ohm to vpinn in the .ac (vcc) and the"
              " waveforms (pad_p's V_fixture)",
              f"Vpinn pinvn 0 dc {vcc:g}", "Rpinn pinvn padb_n 1e12"]
    ctl = list(ostage.CONTROL_PRELUDE)
    ctl += ostage.set_codes({**CODES, "z": z})
    for lev, sw in ((0, 0), (3, 1)):
        ctl += [f"alter vsw dc = {sw} $ static level {lev}",
                f"dc vpin {vcc:g} {PIN_LO_V:g} {-PIN_STEP_V:g}",
                ostage.wrdata(f"iv_l{lev}_dn.dat", IV_COLS),
                f"dc vpin {vcc:g} {PIN_HI_V:g} {PIN_STEP_V:g}",
                ostage.wrdata(f"iv_l{lev}_up.dat", IV_COLS),
                "destroy all"]
    ctl += [f"alter vpin dc = {vcc:g}", f"alter rpin = {r_fix:g} $ the pin in 50 ohm to vcc",
            f"alter rpinn = {r_fix:g} $ pad_n too"]
    for lev, sw in ((0, 0), (3, 1)):
        ctl += [f"alter vsw dc = {sw}",
                f"ac lin 3 10meg {F_CCOMP_HZ:g} $ the last point is read",
                f"let yr = real(1/v(padb_p)) - {1 / r_fix:g} $ less rpin's 1/R",
                "let yi = imag(1/v(padb_p))",
                f"let ypr = real(1/v(padx)) - {1 / PAD_HOLD_OHM:g}",
                "let ypi = imag(1/v(padx))",
                ostage.wrdata(f"ac_l{lev}.dat", AC_COLS), "destroy all"]
    # ngspice takes a source's dc value for the transient's operating point: 1, the pulse's start
    ctl += ["alter vsw dc = 1"]
    for fix in mi.FIXTURES:
        vfix = vcc + mi.FIXTURE_OFFSET_V[fix]
        ctl += [f"alter vpin dc = {vfix:g} $ V_fixture ({mi.FIXTURE_TEXT[fix]})",
                f"alter vpinn dc = {vfix:g} $ pad_n in the same fixture",
                f"tran {WAVE_STEP_S * 1e12:g}p {T_STOP_S * 1e12:g}p 0 {WAVE_STEP_S * 1e12:g}p",
                ostage.wrdata(f"wave_{fix}.dat", WAVE_COLS), "destroy all"]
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


@dataclass(frozen=True)
class Admittances:
    """At F_CCOMP_HZ, one level (S): the pin's (less rpin's 1/R) and the lone tx_esd's."""
    pin: complex
    pad_esd: complex


def read_ac(run_dir: Path, lev: int) -> Admittances:
    """The pin's admittance and the lone tx_esd's at F_CCOMP_HZ."""
    rec = ostage.read_table(run_dir / f"ac_l{lev}.dat", AC_COLS, 3)
    f = rec["scale"]
    if not np.isclose(f[-1], F_CCOMP_HZ, rtol=1e-6):
        raise BenchError(f"ibis: ac_l{lev}.dat ends at {f[-1]:g} Hz, not {F_CCOMP_HZ:g}")
    return Admittances(pin=complex(rec["yr"][-1], rec["yi"][-1]), pad_esd=complex(rec["ypr"][-1], rec["ypi"][-1]))


@dataclass(frozen=True)
class Wave:
    """One fixture's record: the pin's waveform with the smallest VCE of any output HBT over it
    (the tables' input), and the largest (V), printed beside it for the record."""
    record: mi.FixtureRecord
    vce_max_v: float


def read_wave(run_dir: Path, fix: str) -> Wave:
    rec = ostage.read_table(run_dir / f"wave_{fix}.dat", WAVE_COLS, 1000)
    t = rec["scale"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    hbt = ostage.hbt_ranges({k: v[keep] for k, v in rec.items()})
    return Wave(record=mi.FixtureRecord(t_s=t[keep], v_pin=rec["v(padb_p)"][keep], vce_min_v=hbt["vce_min_v"]),
                vce_max_v=hbt["vce_max_v"])


def compare(tables: dict, ibs_path: Path) -> ibs_file.Change | None:
    """The committed file's column of this corner against the fresh tables; None at a corner
    that has no column (nothing compared)."""
    col = mi.COLUMN_OF_CORNER.get(tables["corner"])
    if col is None:
        return None
    return ibs_file.table_change(ibs_file.of_tables(tables), ibs_file.column(ibs_file.read_ibs(ibs_path), col))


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
    cpu = ostage.write_and_run(run_dir, "ibis", deck_text(c.vcc, z), f"wave_{mi.FIXTURES[-1]}.dat")
    iv = {lev: read_iv(run_dir, lev) for lev in (0, 3)}
    ac = {lev: read_ac(run_dir, lev) for lev in (0, 3)}
    waves = {fix: read_wave(run_dir, fix) for fix in mi.FIXTURES}
    try:
        tables = mi.tables_from_records(c.vcc, iv, {lev: ac[lev].pin for lev in ac},
                                        {lev: ac[lev].pad_esd for lev in ac}, F_CCOMP_HZ,
                                        {fix: w.record for fix, w in waves.items()})
    except mi.IbisError as err:
        raise BenchError(f"ibis: {err}")
    tables["figures"].update({f"vce_max_{fix}_v": w.vce_max_v for fix, w in waves.items()})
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
                     f"ngspice {cpu:.1f} s CPU, {time.time() - wall:.1f} s wall; tables written\n")
    ibs_path = lib.ROOT / "ibis" / "trimlevel.ibs"
    try:
        change = compare(tables, ibs_path)
    except mi.IbisError as err:
        raise BenchError(f"ibis {c.name}: no comparison with the committed file: {err}")
    if change is None:
        sys.stderr.write(f"ibis {c.name}: the IBIS file has no column of corner {c.name} (its columns are "
                         + ", ".join(f"{col} {mi.CORNER_OF_COLUMN[col]}" for col in mi.COLUMNS)
                         + "): nothing compared, no table_change_pct\n")
        return 0
    print(f"table_change_pct = {change.pct:.4f}")
    col = mi.COLUMN_OF_CORNER[c.name]
    sys.stderr.write(f"ibis {c.name}: against ibis/trimlevel.ibs, column {col}: largest change "
                     f"{change.pct:.4f} % in {change.table}, {change.point}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
