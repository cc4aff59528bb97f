"""What the output-stage benches (outstage, mismatch, wake) share besides the deck: their
control lines (sweeps of codes and levels, the replica, the ladder and the comparator's offset
search), the readers of their records, the output HBTs' headroom and the sample's plant file.

The decks themselves, one device section a bench and the bench sources around it, are the
library's output side (benches/lib.py: Holds, devices, deck_text), where the mismatch draws and
the bench sources are described.
"""

from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np

from benches import lib
from benches.characterise import cal_path_offset_sigma_v, run_deck
from benches.lib import (CODE_SUBSTEPS, DESIGN_CODES, LADDER_TAPS, LEVEL_SUBSTEPS, RAMP_CODES, ROOT,
                         BenchError)
# The output side's deck parts are the library's (benches/lib.py); benches/ibis.py still takes
# these from here.
from benches.lib import (D_SWING_V, DRV_NETS, Holds, code_sources, dac_nets,  # noqa: F401
                         instance, supplies_and_refs)
from benches.lib import FULLRATE_SOURCE_OHM as DATA_SOURCE_OHM  # noqa: F401

MID_CODE = 32              # the contract's mid-scale DAC code (pad_p_ref_v, pad_p_z_v)


def level_sweep(comment: str) -> str:
    """A dc sweep of the four static levels in substeps (read back by whole_levels)."""
    return f"dc vlev 0 3 {1 / LEVEL_SUBSTEPS:g} $ {comment}"


def whole_levels(rec: dict, name: str = "record") -> dict:
    """The rows of a level_sweep record at the whole levels 0, 1, 2, 3, in that order; any
    other count of them stops the bench."""
    lev = rec["v(lev)"]
    keep = np.abs(lev - np.rint(lev)) < 1e-6
    if list(np.rint(lev[keep]).astype(int)) != [0, 1, 2, 3]:
        raise BenchError(f"ostage: the level sweep in {name} gave levels {lev[keep]}")
    return {k: v[keep] for k, v in rec.items()}


# KLU on a deck's .options line, in the form that benches.characterise.run_deck reads
# (KLU_OPTION): a deck that ngspice fails under KLU runs once more under Sparse 1.3, the kit's
# default. Why: KLU gives these decks' records within the records' printed digits of Sparse 1.3
# in less CPU (docs/cpu.md, the output-stage benches under KLU), but not every simulation
# converges under it (at ss, sample 1, the sweep of pad_p against mc stopped at code 15.75 of
# level 1: "Timestep too small" at an HBT of tx_drv, where Sparse 1.3 went through).
KLU_NOTE = "KLU: the output-stage benches' decks in less CPU than under Sparse 1.3, rerun under it on a failure"
METHOD_LINE = re.compile(r"^(\.options method=\w+)$", re.M)


# noopiter: an operating point that a static deck cannot reach by Newton's iteration from its
# last solution (a point of a dc sweep whose iteration from its neighbour fails, the start of a
# sweep, the operating point of an .ac) goes to gmin stepping at once, without first iterating
# from the junctions' initial voltages, which in these decks did not converge: in the CI run of
# 09ee6f8 every .ac of outstage_final went through gmin stepping; at ss, sample 1, the sweep of
# pad_p against mc at level 0 took the same 8 gmin steppings and gave the same record to 0.5 nV
# in 5786 iterations against 6594; each transient's operating point in outstage's comparator
# search (tt, sample 1) took 150 iterations against 251, with the same transient (807 iterations)
# and the same decision, and the operating point after it the same to the printed 11 digits.
# Fewer iterations are not always less CPU: Sparse 1.3 reorders its matrix where a pivot fails,
# and with noopiter that can happen at another point, with more fill (mismatch.NOOPITER).
NOOPITER = ".options noopiter $ gmin stepping at once where Newton's iteration fails (ostage.NOOPITER)"


def under_klu(text: str) -> str:
    """The deck ``text`` with KLU on its one ``.options method=...`` line (lib.deck_text's)."""
    new, n = METHOD_LINE.subn(lambda m: f"{m.group(1)} klu $ {KLU_NOTE}", text)
    if n != 1:
        raise BenchError(f"ostage: {n} '.options method=' lines in the deck, one expected")
    return new


def write_and_run(run_dir: Path, name: str, text: str, product: str, klu: bool = False) -> float:
    """Writes the deck ``name``.sp in the run folder and runs it (lib.run_ngspice); CPU s.
    With ``klu`` under KLU first, and under Sparse 1.3 if ngspice fails under KLU
    (benches.characterise.run_deck: the CPU of both runs counts, and stderr names the failed
    run's log)."""
    deck = run_dir / f"{name}.sp"
    if not klu:
        deck.write_text(text)
        return lib.run_ngspice(deck, product)
    deck.write_text(under_klu(text))
    return run_deck(deck, product)


# ---------------------------------------------------------------- records

def read_table(path: Path, columns: list[str], min_rows: int = 1) -> dict:
    """An ngspice ``wrdata`` record (wr_singlescale, wr_vecnames) through lib.read_wrdata: the
    scale and the named columns, strictly: a missing or garbled record stops the bench."""
    data = lib.read_wrdata(path, len(columns), min_rows=min_rows)
    out = {"scale": data[:, 0]}
    for k, col in enumerate(columns):
        out[col] = data[:, k + 1]
    return out


def wrdata(path: str, vectors: list[str]) -> str:
    return f"wrdata {path} " + " ".join(vectors)


CONTROL_PRELUDE = ["set wr_singlescale", "set wr_vecnames"]


def set_codes(codes: dict) -> list[str]:
    return [f"alter vcode_{k} dc = {int(v)}" for k, v in codes.items()]


# ---------------------------------------------------------------- output HBT headroom

OUTPUT_HBTS = {   # name: (collector, base, emitter) in tx_drv
    "qomp": ("pad_n", "xdrv.ypm", "xdrv.eom"), "qomn": ("pad_p", "xdrv.ynm", "xdrv.eom"),
    "qolp": ("pad_n", "xdrv.ypl", "xdrv.eol"), "qoln": ("pad_p", "xdrv.ynl", "xdrv.eol"),
    "qotmp": ("pad_p", "xdrv.yptm", "xdrv.eotm"), "qotmn": ("pad_n", "xdrv.yntm", "xdrv.eotm"),
    "qotlp": ("pad_p", "xdrv.yptl", "xdrv.eotl"), "qotln": ("pad_n", "xdrv.yntl", "xdrv.eotl"),
}
HBT_NODES = sorted({n for cbe in OUTPUT_HBTS.values() for n in cbe})


def hbt_ranges(rec: dict) -> dict:
    """VCE and VBE range over every output HBT and every row of the record (V)."""
    vce = np.concatenate([rec[f"v({c})"] - rec[f"v({e})"] for c, b, e in OUTPUT_HBTS.values()])
    vbe = np.concatenate([rec[f"v({b})"] - rec[f"v({e})"] for c, b, e in OUTPUT_HBTS.values()])
    return {"vce_min_v": float(vce.min()), "vce_max_v": float(vce.max()),
            "vbe_min_v": float(vbe.min()), "vbe_max_v": float(vbe.max())}


def write_json(path: Path, obj: dict) -> None:
    path.write_text(json.dumps(obj, indent=1) + "\n")


# ---------------------------------------------------------------- the plant file

# The plant's settle times (sense_settle_ns, bias_settle_ns, wake_settle_ns, code_settle_ns,
# z_settle_ns) of these benches' plant files: the model bench's characterisation of the corner
# (benches.characterise: char_sense.sp, the sense path after a change of sel and of swap;
# char_settle.sp, the output stage through a wake, a code step and a z step), as committed in
# tests/cases/plant_<corner>.json (timing_characterised). Those decks hold their own devices, not
# these benches', so they stand for the corner, not for a sample: these benches ran them again in
# every run until session 26 (about 12 s of CPU of the 60 to 140 of a mismatch or outstage run
# here, 76 runs in a CI run), each giving a draw of its own; the committed file's are the
# corner's without mismatch (at ss within 1.1 to 3.6 % of sample 1's own draw: sense 148.6 against
# 150.6 ns, z 117.5 against 113.8 ns, code 10.4 against 10.0 ns; mismatch ss_sample_1 of the
# clean-clone CI run of 371c5eb against tests/cases/plant_ss.json).
TIMING_CHARACTERISED = ("sense_settle_ns", "bias_settle_ns", "wake_settle_ns", "code_settle_ns",
                        "z_settle_ns")


# The comparator's figures of these benches' plant files. Its offset: this sample's where the
# bench measures it (outstage: cmp_offset_v), else none (mismatch's decks hold no comparator, and
# the loops' swapped searches cancel a sample's own). Its noise and decision time
# (cmp_noise_v_rms, cmp_decision_ns): the model bench's characterisation of the corner
# (benches.characterise: char_cmp.sp, tx_cmp's .noise, .ac and a transient of three decisions),
# as committed in tests/cases/plant_<corner>.json, whose note names the run that made it; these
# benches do not run char_cmp.sp, and the two figures are the corner's, not the sample's. The
# note's commit also tells through which tx_sense gain the noise is referred to a - b: files
# made before the differential read used sel 1's 0.4, not the level read's 0.3. A missing or
# garbled file or field stops the bench (cmp_characterised). The calibration path's spread at
# a - b is the characterisation's at the corner (plant_file:
# benches.characterise.cal_path_offset_sigma_v, from blk_calpath's mismatch samples; the training
# of these benches does not read it).
CMP_NO_OFFSET = {"cmp_offset_v": 0.0}
CMP_CHARACTERISED = ("cmp_noise_v_rms", "cmp_decision_ns")


def committed_plant_path(corner: str) -> Path:
    """The committed characterised plant file of ``corner`` (the model bench's plant.json of a
    named run, copied into tests/cases)."""
    return ROOT / "tests" / "cases" / f"plant_{corner}.json"


def committed_plant(corner: str, bench: str) -> dict:
    """The committed characterised plant file of ``corner`` as a dict; a missing file, one that
    is not a JSON object, or one whose note does not name the corner (the run that made it)
    stops the bench."""
    path = committed_plant_path(corner)
    if not path.is_file():
        raise BenchError(f"{bench}: no characterised plant file for corner {corner} ({path.name})")
    try:
        base = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise BenchError(f"{bench}: {path.name} is not JSON ({err})") from None
    if not isinstance(base, dict):
        raise BenchError(f"{bench}: {path.name} holds no fields")
    note = base.get("note")
    if not isinstance(note, str) or f"corner {corner}" not in note:
        raise BenchError(f"{bench}: {path.name}'s note does not name the run of corner {corner}: {note!r}")
    return base


def characterised(corner: str, bench: str, keys: tuple) -> tuple[dict, str]:
    """The fields ``keys`` of ``corner`` from its committed characterised plant file, each a
    positive finite number, and the file's note (the run that made it). A missing file or
    field, or a value that is not a positive finite number, stops the bench."""
    base = committed_plant(corner, bench)
    name = committed_plant_path(corner).name
    out = {}
    for k in keys:
        if k not in base:
            raise BenchError(f"{bench}: {name} lacks {k}")
        v = base[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v) or v <= 0:
            raise BenchError(f"{bench}: {name}'s {k} = {v!r} is not a positive number")
        out[k] = float(v)
    return out, base["note"]


def cmp_characterised(corner: str, bench: str) -> tuple[dict, str]:
    """The comparator's noise (V rms at a - b) and decision time (ns) of ``corner`` from its
    committed characterised plant file (CMP_CHARACTERISED), and the file's note."""
    return characterised(corner, bench, CMP_CHARACTERISED)


def timing_characterised(corner: str, bench: str) -> tuple[dict, str]:
    """The plant's settle times (ns) of ``corner`` from its committed characterised plant file
    (TIMING_CHARACTERISED), and the file's note."""
    return characterised(corner, bench, TIMING_CHARACTERISED)


def plant_file(run_dir: Path, corner: str, fields: dict, bench: str,
               nominal: dict | None = None, unused: tuple = ()) -> tuple[Path, list[str]]:
    """tl.plant's parameter file for this sample: ``fields`` from this sample's simulation;
    ``nominal`` the settle times where a caller gives them (the tests), else the corner's from the
    committed file (timing_characterised, as the benches take them);
    the comparator's spread as the characterisation takes it at the corner, its noise and
    decision time from the model bench's characterisation of the corner (cmp_characterised:
    the committed tests/cases/plant_<corner>.json), its offset none unless ``fields`` has one
    (CMP_NO_OFFSET); and the fields named in ``unused``, which the bench's training never reads
    (it switches off the step that would), from the same committed file, only to complete the
    file's format. Any other field missing is an error. Returns the path and the names of the
    fields that are not this sample's."""
    from tl import plant
    committed_timing = nominal is None
    if committed_timing:
        nominal, _ = timing_characterised(corner, bench)
    nominal = dict(nominal)
    params = {}
    if unused:
        base = committed_plant(corner, bench)
        missing = [k for k in unused if k not in base]
        if missing:
            raise BenchError(f"{bench}: {committed_plant_path(corner).name} lacks {missing}")
        params.update({k: base[k] for k in unused})
    cmp_fields, cmp_note = cmp_characterised(corner, bench)
    cmp_char = {k: v for k, v in cmp_fields.items() if k not in fields}
    params.update(cmp_char)
    no_offset = {k: v for k, v in CMP_NO_OFFSET.items() if k not in fields}
    params.update(no_offset)
    # the spread: the calibration path's, as the characterisation takes it at this corner
    spread = "cmp_offset_sigma_v" not in fields
    if spread:
        params["cmp_offset_sigma_v"] = cal_path_offset_sigma_v(corner)
    params.update(nominal)
    params.update(fields)
    required = set(plant.FIELDS)
    unknown = sorted(set(params) - required)
    if unknown:
        raise BenchError(f"{bench}: fields {unknown} are not the plant's")
    lacking = sorted(required - set(params))
    if lacking:
        raise BenchError(f"{bench}: no source for the plant's fields {lacking}")
    timed = sorted(k for k in nominal if k not in fields)
    seed = lib.seed_from_env()
    committed = committed_plant_path(corner).name
    params["note"] = (f"written by benches/{bench}.py, corner {corner}, mismatch seed "
                      f"{'none' if seed is None else seed}: {', '.join(sorted(fields))} from this "
                      f"sample's simulation; "
                      + ((f"{', '.join(timed)} from the model bench's characterisation of {corner} "
                          f"(char_sense.sp, char_settle.sp), the committed {committed} (the corner's, not the "
                          f"sample's); " if committed_timing else
                          f"{', '.join(timed)} given by the caller (the corner, not the sample); ") if timed else "")
                      + (f"cmp_offset_sigma_v {params['cmp_offset_sigma_v'] * 1e3:g} mV, the calibration "
                         f"path's spread as the characterisation takes it at {corner} (blk_calpath's mismatch "
                         f"samples; not this sample's); " if spread else "")
                      + ("".join(f"{k} {v:.6g} " for k, v in sorted(cmp_char.items()))
                         + f"from the model bench's characterisation of {corner} (char_cmp.sp), the committed "
                           f"{committed} (its note: {cmp_note}; the corner's, not the sample's); "
                         if cmp_char else "")
                      + (f"{', '.join(sorted(no_offset))} 0 (no comparator mismatch in this bench's decks); "
                         if no_offset else "")
                      + (f"{', '.join(sorted(unused))} not read by this bench's training (their step is "
                         f"switched off), taken from the committed {committed} to complete the format"
                         if unused else ""))
    path = run_dir / "plant_sample.json"
    write_json(path, params)
    try:
        plant.load_params(path)                 # strict: a file the logic refuses stops here
    except (plant.PlantError, SystemExit) as err:
        raise BenchError(f"{bench}: the plant file is refused: {err}")
    return path, (timed + sorted(cmp_char) + sorted(no_offset)
                  + (["cmp_offset_sigma_v"] if spread else []) + sorted(unused))


PAD_SWEEPS = (("mc", 64), ("lc", 64), ("z", 32))     # the contract's pad curves: code, count
# The pads each curve records: tx_drv's pad_p and pad_n on the coils' stage side (the deck's
# pad_p and pad_n; drv_p and drv_n in tx_slice), the two nodes that tx_sense reads at sel 2 + L.
PADS = ("pad_p", "pad_n")


def pad_columns(code: str) -> list[str]:
    """The columns of a pad curve's record against ``code``, in order."""
    return ["v(lev)", f"v({code}code)"] + [f"v({pad})" for pad in PADS]


def pad_sweeps_control(prefix: str, codes: tuple[str, ...] = ("mc", "lc", "z")) -> tuple[list[str], list[tuple]]:
    """Control lines of the contract's pad curves (those of ``codes``, in PAD_SWEEPS's order),
    pad_p and pad_n in the same sweep: at each static level against mc
    (lc = 32, z = 16), against lc (mc = 32, z = 16) and against z (mc = lc = 32), tap 0.
    The code is the inner sweep and the level the outer one, so that the level (every tail
    switching pad) changes four times a sweep, not at every point; mc and lc step by
    1 / CODE_SUBSTEPS of a code, their bits ramping between whole codes (code_bit_expr), so
    that each point starts from its neighbour's solution; z steps by whole codes."""
    ref = {"mc": MID_CODE, "lc": MID_CODE, "z": 16, "tc": 0}
    ctl, sweeps = [], []
    unknown = sorted(set(codes) - {c for c, _ in PAD_SWEEPS})
    if unknown or not codes:
        raise BenchError(f"ostage: no pad curve against {unknown or 'nothing'}")
    for code, n in PAD_SWEEPS:
        if code not in codes:
            continue
        name = f"{prefix}_{code}.dat"
        step = 1 / CODE_SUBSTEPS if code in RAMP_CODES else 1
        ctl += set_codes(ref)
        ctl += [f"dc vcode_{code} 0 {n - 1} {step:g} vlev 0 3 1 $ pad_p and pad_n at each level against {code}",
                wrdata(name, pad_columns(code))]
        sweeps.append((code, n, name))
    return ctl, sweeps


def record_names(path: Path) -> list[str]:
    """The names of a wrdata record's header line (wr_vecnames), the scale's first."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        raise BenchError(f"ostage: {path.name}: no record") from None
    return lines[0].split() if lines else []


def read_pad_sweeps(run_dir: Path, sweeps: list[tuple]) -> dict:
    """The pad curves (fields pad_p_mc_v, pad_p_lc_v, pad_p_z_v, pad_p_ref_v and the same of
    pad_n) in V: the rows at whole codes and levels (a sweep in substeps holds others between
    them, which are left out), row L of each field the static level L. Each level and code
    must be there exactly once, and the record's columns must be pad_columns' by name (a
    record without pad_n, or with its columns in another order, stops the bench)."""
    fields = {}
    for code, n, name in sweeps:
        cols = pad_columns(code)
        rec = read_table(run_dir / name, cols, 4 * n)
        names = record_names(run_dir / name)
        if [x.lower() for x in names[1:]] != [x.lower() for x in cols]:
            raise BenchError(f"ostage: {name} holds columns {names[1:]}, not {cols}")
        grids = {pad: np.full((4, n), np.nan) for pad in PADS}
        for row, (lev_v, c_v) in enumerate(zip(rec["v(lev)"], rec[f"v({code}code)"])):
            lev, c = int(np.rint(lev_v)), int(np.rint(c_v))
            if abs(lev_v - lev) > 1e-6:
                raise BenchError(f"ostage: {name} holds level {lev_v:g}")
            if abs(c_v - c) > 1e-6:
                continue                     # a substep between whole codes
            if not (0 <= lev < 4 and 0 <= c < n):
                raise BenchError(f"ostage: {name} holds level {lev}, code {c}")
            if np.isfinite(grids[PADS[0]][lev, c]):
                raise BenchError(f"ostage: {name} holds level {lev}, code {c} twice")
            for pad in PADS:
                grids[pad][lev, c] = rec[f"v({pad})"][row]
        if not np.all(np.isfinite(grids[PADS[0]])):
            raise BenchError(f"ostage: {name} left gaps")
        for pad in PADS:
            fields[f"{pad}_{code}_v"] = grids[pad].tolist()
    for pad in PADS:
        if f"{pad}_mc_v" in fields:
            fields[f"{pad}_ref_v"] = [row[MID_CODE] for row in fields[f"{pad}_mc_v"]]
    return fields


def rep_control(name: str) -> list[str]:
    """The replica against z, read as tx_sense reads it (sel 1, swap 0)."""
    return [*set_codes({"z": 16, "sel": 1, "swap": 0}),
            "dc vcode_z 0 31 1 $ the replica and the precision resistor, the 32 termination codes",
            wrdata(name, ["v(zcode)", "v(rep)", "v(ext)"])]


def read_rep(run_dir: Path, name: str) -> dict:
    rz = read_table(run_dir / name, ["v(zcode)", "v(rep)", "v(ext)"], 32)
    if list(np.rint(rz["v(zcode)"]).astype(int)) != list(range(32)):
        raise BenchError(f"ostage: {name} holds codes {rz['v(zcode)']}")
    return {"rep_v": [float(x) for x in rz["v(rep)"]], "ext_v": float(np.mean(rz["v(ext)"]))}


def ladder_control(name: str) -> list[str]:
    """The ladder taps as tx_sense loads them while it reads each level: a dc sweep of sel
    2 .. 5, every tap recorded at each. sel 2 + k (level k's read) loads t_k and t_(3-k) through
    its two tap legs (q_n and q_p, tx_sense's select table) and the other two taps not at all;
    read_ladder takes tap k from its own select, sel 2 + k."""
    return ["dc vcode_sel 2 5 1 $ the taps at each level's read (sel 2 + k: t_k and t_(3-k) loaded)",
            wrdata(name, ["v(selcode)"] + [f"v({t})" for t in LADDER_TAPS])]


def read_ladder(run_dir: Path, name: str) -> dict:
    """ladder_v[k]: tap k at sel 2 + k, the read of level k, in which tx_sense loads t_k and
    t_(3-k) (tl.plant's b = (ladder_v[L] - ladder_v[3 - L]) / 3 takes both of a level's taps
    from reads that load the same pair: sel 2 + L and sel 5 - L)."""
    rec = read_table(run_dir / name, ["v(selcode)"] + [f"v({t})" for t in LADDER_TAPS], 4)
    if list(np.rint(rec["v(selcode)"]).astype(int)) != [2, 3, 4, 5]:
        raise BenchError(f"ostage: {name} holds select codes {rec['v(selcode)']}")
    return {"ladder_v": [float(rec[f"v({t})"][k]) for k, t in enumerate(LADDER_TAPS)]}


CMP_SEARCH_V = 0.04        # bisection range of the bench offset at ext (V): +-40 mV at a - b
CMP_SEARCH_STEPS = 10      # 78 uV at the end, a twentieth of a termination code's step at rep
CMP_READ_S = 24e-9         # out_p read after the second decision (the first one's kickback in)


def cmp_offset_control(name: str, z: int = 16) -> list[str]:
    """The comparator path's offset referred to a - b at swap 0, through tx_sense (sel 1) and
    tx_cmp: a bisection on the bench offset in series with the precision resistor, over
    CMP_SEARCH_V either side of the point where a - b = 0 (rep and ext of the operating point
    at code z); each step an operating point and two comparator clock periods. The ends of the
    range must decide 1 and 0, else the deck quits with an error: a bisection that has seen both
    decisions has found a 1 below a 0 inside the range, which is what the ends would show, so
    an end is simulated only when every step fell on the same side (its decision is then
    needed: the flip may lie beyond that end). Before, both ends were simulated first, two of the
    search's twelve transients; the steps are the same, and so is the result (outstage at tt and
    ss, sample 1: cmp_offset_v the same to 0.01 nV; docs/cpu.md). The record holds rep and ext
    at the flip."""
    read = f"{CMP_READ_S * 1e9:.1f}n"
    stop = f"{CMP_READ_S * 1e9 + 1:.1f}n"
    tran = f"tran 20p {stop} 0 100p"
    return [*set_codes({"z": z, "sel": 1, "swap": 0}),
            "alter vextos dc = 0", "op",
            "let vdd_half = 0.5*v(vdd)", "set vh = \"$&vdd_half\"",
            "let x0 = v(rep) - v(ext) $ the bench offset that makes a - b = 0",
            f"let xlo = x0 - {CMP_SEARCH_V}", f"let xhi = x0 + {CMP_SEARCH_V}",
            "set lo = \"$&xlo\"", "set hi = \"$&xhi\"", "set elo = $lo", "set ehi = $hi",
            "set seen1 = 0", "set seen0 = 0",
            f"repeat {CMP_SEARCH_STEPS}",
            "  let mid = ($lo + $hi)/2", "  set mids = \"$&mid\"",
            "  alter vextos dc = $mids", "  " + tran,
            f"  meas tran dec find v(cout_p) at={read}",
            "  if dec gt $vh", "    set lo = $mids", "    set seen1 = 1",
            "  else", "    set hi = $mids", "    set seen0 = 1", "  end",
            "end",
            "* every step decided 0: the end at +range must decide 1",
            "if $seen1 eq 0",
            "  alter vextos dc = $elo", "  " + tran, f"  meas tran dlo find v(cout_p) at={read}",
            "  if dlo lt $vh", "    echo cmp offset search: out_p = 0 with a - b at +range", "    quit 1", "  end",
            "end",
            "* every step decided 1: the end at -range must decide 0",
            "if $seen0 eq 0",
            "  alter vextos dc = $ehi", "  " + tran, f"  meas tran dhi find v(cout_p) at={read}",
            "  if dhi gt $vh", "    echo cmp offset search: out_p = 1 with a - b at -range", "    quit 1", "  end",
            "end",
            "let xflip = ($lo + $hi)/2", "set xs = \"$&xflip\"", "alter vextos dc = $xs",
            "op", wrdata(name, ["v(rep)", "v(ext)"]),
            "alter vextos dc = 0"]


def read_cmp_offset(run_dir: Path, name: str) -> dict:
    """cmp_offset_v = ext - rep at the flip (out_p = 1 when a - b + V_os > 0 at swap 0)."""
    rec = read_table(run_dir / name, ["v(rep)", "v(ext)"], 1)
    return {"cmp_offset_v": float(rec["v(ext)"][0] - rec["v(rep)"][0])}
