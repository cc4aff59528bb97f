"""Deck parts shared by the output-stage benches (outstage, mismatch, wake).

Mismatch draws. For a sample, signoff loads the kit's mismatch sections and sets the seed; a
draw is fixed by the seed and by the deck's kit devices in their order. Every deck of one
bench is built here from one device section (``devices``) that depends only on which blocks
the bench holds, never on the codes, the level or the analysis: codes, static levels, sleep
and loads are bench sources and ideal bench elements, set by ``alter`` in the deck's control
section. So a bench's characterisation session and its final measurement session see the same
devices with the same draws (shared facts of the kit: mismatch draws).

Bench sources (outside the IP, each through a real source impedance):
  codes z, mc, lc, tc   a code source each (``vcode_z`` ..., in code units) decoded into bits by
                        bench gates (B sources) at 0 / vdd, each bit through 1 kohm
  static level L        ``vlev`` (0..3) decoded into the D levels of m, l (vcc / vcc - 0.3 V,
                        msb = L >> 1, lsb = L & 1), each through 150 ohm, the tx_sel4 output
                        resistance; the tap inputs tm, tl hold the same bits (a long run of one
                        symbol)
  DAC references        50 uA each from a bench current source with 1 Mohm across it (outstage,
                        mismatch), or tx_bias's outputs (wake)
  sleep                 ``vsleep`` through 1 kohm
Far end: each drv pad through its tx_esd to a bench pad; the bench pads joined by 100 ohm (the
far-end receiver's differential termination, as in the drv bench); in a deck with .ac runs, in
series with a 1 H bench choke so that the .ac sees the far end open while the operating point
keeps the load.
"""

from __future__ import annotations

import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402  (corner, ngspice runner, commit id, bias stand-in loads)

D_SWING_V = 0.3            # D-level swing of the data inputs (architecture: signal levels)
DATA_SOURCE_OHM = 150      # tx_sel4 output resistance
CODE_SOURCE_OHM = 1000     # static CMOS code lines
DAC_REF_A = 50e-6          # DAC reference (architecture: bias)
FAR_END_OHM = 100          # far-end receiver's differential termination
DESIGN = {"z": 16, "mc": 48, "lc": 48, "tc": 0}   # design codes; tap 0 in every static level
CODE_BITS = {"z": 5, "mc": 6, "lc": 6, "tc": 4}
MID_CODE = 32              # the contract's mid-scale DAC code (pad_p_ref_v, pad_p_z_v)


class BenchError(SystemExit):
    """A bench that cannot run: a block, a port or a record is missing or garbled."""


# ---------------------------------------------------------------- blocks and instances

def subckt_ports(block: str) -> list[str]:
    """Ports of blocks/<block>.spice's .subckt <block>, continuation lines included."""
    path = ROOT / "blocks" / f"{block}.spice"
    if not path.is_file():
        raise BenchError(f"ostage: block {block} is not built ({path.relative_to(ROOT)} is missing)")
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == block:
            ports = w[2:]
            for nxt in lines[i + 1:]:
                nw = nxt.split()
                if not nw or nw[0] != "+":
                    break
                ports += nw[1:]
            return [p for p in ports if "=" not in p]
    raise BenchError(f"ostage: {path.relative_to(ROOT)} holds no .subckt {block}")


def instance(inst: str, block: str, nets: dict) -> str:
    """X line of block with each port mapped by ``nets`` (a port missing there stops the bench,
    so that a block whose ports changed is not wired by guess)."""
    ports = subckt_ports(block)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"ostage: no bench net for port(s) {missing} of {block}")
    return f"{inst} " + " ".join(nets[p] for p in ports) + f" {block}"


def block_exists(block: str) -> bool:
    return (ROOT / "blocks" / f"{block}.spice").is_file()


DRV_NETS = {"pad_p": "pad_p", "pad_n": "pad_n", "m_p": "m_p", "m_n": "m_n", "l_p": "l_p",
            "l_n": "l_n", "tm_p": "tm_p", "tm_n": "tm_n", "tl_p": "tl_p", "tl_n": "tl_n",
            "ibm": "ibm", "ibl": "ibl", "ibt": "ibt", "sleep": "sleep", "vcc": "vcc",
            "vdd": "vdd", "vss": "vss", **{f"z{b}": f"z{b}" for b in range(5)}}
BIAS_NETS = {"iref": "iref", "sleep": "sleep", "ib_c2c": "ib_c2c", "ib_ck": "ib_ck",
             "ib_mux": "ib_mux", "ib_dm": "irm", "ib_dl": "irl", "ib_dt": "irt",
             "vcc": "vcc", "vdd": "vdd", "vss": "vss"}


def dac_nets(code: str, iref: str, iout: str) -> dict:
    bits = {f"c{b}": (f"{code}{b}" if b < CODE_BITS[code] else "vss") for b in range(6)}
    return {**bits, "iref": iref, "iout": iout, "vdd": "vdd", "vss": "vss"}


# ---------------------------------------------------------------- deck

@dataclass(frozen=True)
class Holds:
    """Which blocks a bench's decks hold (fixes the device section)."""
    zrep: bool = False
    ladder: bool = False
    bias: bool = False


def devices(h: Holds) -> list[str]:
    """The kit devices of every deck of a bench, in one fixed order."""
    out = ["* --- the IP's blocks (kit devices; the same section, in the same order, in every"
           " deck of this bench)"]
    if h.bias:
        out.append(instance("xbias", "tx_bias", BIAS_NETS))
    out.append(instance("xdacm", "tx_idac", dac_nets("mc", "irm", "ibm")))
    out.append(instance("xdacl", "tx_idac", dac_nets("lc", "irl", "ibl")))
    out.append(instance("xdact", "tx_idac", dac_nets("tc", "irt", "ibt")))
    out.append(instance("xdrv", "tx_drv", DRV_NETS))
    out.append(instance("xesdp", "tx_esd", {"pad": "padb_p", "core": "pad_p", "vcc": "vcc", "vss": "vss"}))
    out.append(instance("xesdn", "tx_esd", {"pad": "padb_n", "core": "pad_n", "vcc": "vcc", "vss": "vss"}))
    if h.zrep:
        out += zrep_devices()
    if h.ladder:
        out += ladder_devices()
    return out


LADDER_TAPS = ["t0", "t1", "t2", "t3"]     # bench names of the targets of levels 0..3


def ladder_devices() -> list[str]:
    """tx_ladder, its taps on the bench nets t0..t3 (targets of static levels 0..3)."""
    ports = subckt_ports("tx_ladder")
    raise BenchError(f"ostage: tx_ladder's ports {ports} are not wired by this bench yet")


def zrep_devices() -> list[str]:
    """tx_zrep with its bench precision resistor; its ports come from its own header."""
    nets = {"rep": "rep", "ext": "ext", "ib": "ibz", "vcc": "vcc", "vdd": "vdd", "vss": "vss",
            **{f"z{b}": f"z{b}" for b in range(5)}}
    return [instance("xzrep", "tx_zrep", nets)]


def code_sources(h: Holds) -> list[str]:
    out = ["* --- codes: a source per code word, decoded by bench gates into bits at 0 / vdd"]
    for code, n in CODE_BITS.items():
        out.append(f"Vcode_{code} {code}code 0 dc {DESIGN[code]}")
        for b in range(n):
            # bit b of round(code): floor(c / 2^b) - 2 floor(c / 2^(b+1)), c offset by 0.25
            c = f"(v({code}code)+0.25)"
            out.append(f"B{code}{b} {code}{b}s 0 V = {{vdd}}*(floor({c}/{2 ** b})-2*floor({c}/{2 ** (b + 1)}))")
            out.append(f"R{code}{b} {code}{b}s {code}{b} {CODE_SOURCE_OHM}")
    return out


def level_sources() -> list[str]:
    """Static level L from vlev: msb = L >> 1 on m and tm, lsb = L & 1 on l and tl."""
    out = ["* --- static level L = 2 msb + lsb from vlev (0..3), D levels referred to vcc",
           "Vlev lev 0 dc 0"]
    msb = "(floor((v(lev)+0.25)/2))"
    lsb = "(floor(v(lev)+0.25)-2*floor((v(lev)+0.25)/2))"
    for name, bit in (("m", msb), ("tm", msb), ("l", lsb), ("tl", lsb)):
        out.append(f"B{name}p {name}_ps vcc V = -{D_SWING_V}*(1-{bit})")
        out.append(f"B{name}n {name}_ns vcc V = -{D_SWING_V}*{bit}")
        out.append(f"R{name}p {name}_ps {name}_p {DATA_SOURCE_OHM}")
        out.append(f"R{name}n {name}_ns {name}_n {DATA_SOURCE_OHM}")
    return out


def supplies_and_refs(h: Holds, sleep_source: str = "dc 0") -> list[str]:
    out = ["* --- supplies", "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
           f"Vsleep sleeps 0 {sleep_source}", f"Rsleep sleeps sleep {CODE_SOURCE_OHM}"]
    if h.bias:
        out += ["* --- bias reference: 100 uA from a bench supply, 1 Mohm across it",
                "Vbvdd bvdd 0 {vdd}", "Iref bvdd iref 100u", "Rref bvdd iref 1Meg"]
        for net in ("ib_c2c", "ib_ck", "ib_mux"):
            out.append(f"Rsi_{net} {net} 0 {lane.BIAS_STAND_IN_OHM[net]} $ stand-in load of its users")
    else:
        out.append("* --- DAC references: 50 uA bench sources, 1 Mohm across each")
        for ref in ("irm", "irl", "irt"):
            out += [f"I{ref} 0 {ref}b {DAC_REF_A}", f"R{ref} {ref}b 0 1meg", f"R{ref}w {ref}b {ref} 1"]
    return out


def far_end(choke: bool) -> list[str]:
    """The far-end load; with ``choke`` (decks with .ac only) behind a 1 H bench choke, which
    a transient must not have (its L/R of 5 ms would hold the load current through a sleep)."""
    if not choke:
        return ["* --- far end: 100 ohm across the bench pads", f"Rload padb_p padb_n {FAR_END_OHM}"]
    return ["* --- far end: 100 ohm across the bench pads behind a 1 H bench choke (open in .ac)",
            f"Rload padb_p lmid {FAR_END_OHM}", "Lload lmid padb_n 1",
            "* ac test currents into the bench pads (zero except in .ac)",
            "Iinjp 0 padb_p dc 0 ac 1", "Iinjn 0 padb_n dc 0 ac 0"]


def deck_text(title: str, h: Holds, control: list[str], sleep_source: str = "dc 0",
              choke: bool = False, extra: list[str] = ()) -> str:
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not header or not Path(header).is_file():
        raise BenchError("ostage: $SIGNOFF_HEADER is not a file (run under signoff)")
    if not netlist or not Path(netlist).is_file():
        raise BenchError("ostage: $SIGNOFF_NETLIST is not a file (run under signoff)")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += devices(h)
    lines += supplies_and_refs(h, sleep_source) + code_sources(h) + level_sources() + far_end(choke)
    lines += list(extra)
    lines += [".options method=gear", ".control"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_and_run(run_dir: Path, name: str, text: str, product: str) -> float:
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    return lane.run_ngspice(deck, product)


# ---------------------------------------------------------------- records

def read_table(path: Path, columns: list[str], min_rows: int = 1) -> dict:
    """An ngspice ``wrdata`` record (wr_singlescale, wr_vecnames): the scale and the named
    columns, strictly: a missing or garbled record stops the bench."""
    if not path.is_file():
        raise BenchError(f"ostage: record {path.name} is missing")
    with open(path) as fh:
        names = fh.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise BenchError(f"ostage: {path.name} is garbled: {err}")
    if data.shape[1] != len(names) or data.shape[0] < min_rows or len(names) != len(columns) + 1:
        raise BenchError(f"ostage: {path.name}: {data.shape} for columns {names}, "
                         f"{len(columns)} asked, {min_rows} rows at least")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"ostage: {path.name} holds values that are not finite")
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

def plant_file(run_dir: Path, corner: str, fields: dict, bench: str) -> tuple[Path, list[str]]:
    """tl.plant's parameter file for this sample: ``fields`` from this run's simulation, every
    other field from the nominal plant of the corner that the logic's own bench uses
    (tl.plant_synthetic: stated assumptions, not simulation results). Returns the path and
    the names of the fields that are not this sample's."""
    from tl import plant, plant_synthetic
    if corner not in plant_synthetic.CORNERS:
        raise BenchError(f"{bench}: no nominal plant for corner {corner}")
    params = plant_synthetic.corner_params(corner)
    unknown = sorted(set(fields) - set(params))
    if unknown:
        raise BenchError(f"{bench}: fields {unknown} are not the plant's")
    params.update(fields)
    nominal = sorted(k for k in params if k not in fields and k != "note")
    params["note"] = (f"written by benches/{bench}.py, corner {corner}, mismatch seed "
                      f"{os.environ.get('SIGNOFF_SEED', 'none')}: {', '.join(sorted(fields))} from this "
                      f"sample's simulation; {', '.join(nominal)} from tl/plant_synthetic.py "
                      f"(synthetic, not simulated)")
    path = run_dir / "plant_sample.json"
    write_json(path, params)
    plant.load_params(path)                     # strict: a file the logic refuses stops here
    return path, nominal


def pad_sweeps_control(prefix: str) -> tuple[list[str], list[tuple]]:
    """Control lines of the contract's pad_p curves: at each static level against mc
    (lc = 32, z = 16), against lc (mc = 32, z = 16) and against z (mc = lc = 32), tap 0."""
    ref = {"mc": MID_CODE, "lc": MID_CODE, "z": 16, "tc": 0}
    ctl, sweeps = [], []
    for code, n in (("mc", 64), ("lc", 64), ("z", 32)):
        name = f"{prefix}_{code}.dat"
        ctl += set_codes(ref)
        ctl += [f"dc vlev 0 3 1 vcode_{code} 0 {n - 1} 1 $ pad_p at each level against {code}",
                wrdata(name, ["v(lev)", f"v({code}code)", "v(pad_p)"])]
        sweeps.append((code, n, name))
    return ctl, sweeps


def read_pad_sweeps(run_dir: Path, sweeps: list[tuple]) -> dict:
    """The pad_p curves (fields pad_p_mc_v, pad_p_lc_v, pad_p_z_v, pad_p_ref_v) in V."""
    fields = {}
    for code, n, name in sweeps:
        rec = read_table(run_dir / name, ["v(lev)", f"v({code}code)", "v(pad_p)"], 4 * n)
        grid = np.full((4, n), np.nan)
        for lev, c, v in zip(np.rint(rec["v(lev)"]).astype(int),
                             np.rint(rec[f"v({code}code)"]).astype(int), rec["v(pad_p)"]):
            if not (0 <= lev < 4 and 0 <= c < n):
                raise BenchError(f"ostage: {name} holds level {lev}, code {c}")
            grid[lev, c] = v
        if not np.all(np.isfinite(grid)):
            raise BenchError(f"ostage: {name} left gaps")
        fields[f"pad_p_{code}_v"] = grid.tolist()
    fields["pad_p_ref_v"] = [row[MID_CODE] for row in fields["pad_p_mc_v"]]
    return fields


def rep_control(name: str) -> list[str]:
    return [*set_codes({"mc": MID_CODE, "lc": MID_CODE, "z": 16, "tc": 0}),
            "dc vcode_z 0 31 1 $ the replica and the precision resistor, the 32 termination codes",
            wrdata(name, ["v(zcode)", "v(rep)", "v(ext)"])]


def read_rep(run_dir: Path, name: str) -> dict:
    rz = read_table(run_dir / name, ["v(zcode)", "v(rep)", "v(ext)"], 32)
    if list(np.rint(rz["v(zcode)"]).astype(int)) != list(range(32)):
        raise BenchError(f"ostage: {name} holds codes {rz['v(zcode)']}")
    return {"rep_v": [float(x) for x in rz["v(rep)"]], "ext_v": float(np.mean(rz["v(ext)"]))}
