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
  tx_zrep's ib          50 uA from a bench current source (outstage, mismatch: their decks hold no
                        tx_bias, so that the output stage's and replica's figures are of their own
                        blocks at the nominal currents), or tx_bias's ib_zr in a deck with tx_bias
  sleep                 ``vsleep`` through 1 kohm
Far end: each drv pad through its tx_esd to a bench pad; the bench pads joined by 100 ohm (the
far-end receiver's differential termination, as in the drv bench); in a deck with .ac runs, in
series with a 1 H bench choke so that the .ac sees the far end open while the operating point
keeps the load.
"""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lib
from benches.lib import (CMP_CLK_HIGH_S, CMP_CLK_PERIOD_S, CODE_SOURCE_OHM, D_SWING_V, DAC_REF_A,
                         DESIGN_CODES, EXT_OHM, FAR_END_OHM, ROOT, ZREP_IB_A, BenchError)
from benches.lib import FULLRATE_SOURCE_OHM as DATA_SOURCE_OHM   # tx_sel4 output resistance

# the design codes (lib.DESIGN_CODES) with the tap at 0 in every static level, sel 0 and swap 0
DESIGN = {"z": DESIGN_CODES.z, "mc": DESIGN_CODES.mc, "lc": DESIGN_CODES.lc, "tc": 0, "sel": 0, "swap": 0}
DRV_BIAS_A = 150e-6        # tx_drv's ibd: tx_bias's untrimmed ib_drv (tx_drv's header)
CODE_BITS = {"z": 5, "mc": 6, "lc": 6, "tc": 4, "sel": 3, "swap": 1}
MID_CODE = 32              # the contract's mid-scale DAC code (pad_p_ref_v, pad_p_z_v)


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
            "ibm": "ibm", "ibl": "ibl", "ibt": "ibt", "ibd": "ibd", "sleep": "sleep", "vcc": "vcc",
            "vdd": "vdd", "vss": "vss", **{f"z{b}": f"z{b}" for b in range(5)}}
BIAS_NETS = {"iref": "iref", "sleep": "sleep", "ib_c2c": "ib_c2c", "ib_ck": "ib_ck",
             "ib_mux": "ib_mux", "ib_dm": "irm", "ib_dl": "irl", "ib_dt": "irt", "ib_drv": "ibd",
             "ib_zr": "ibz", "vcc": "vcc", "vdd": "vdd", "vss": "vss"}


def dac_nets(code: str, iref: str, iout: str) -> dict:
    bits = {f"c{b}": (f"{code}{b}" if b < CODE_BITS[code] else "vss") for b in range(6)}
    return {**bits, "iref": iref, "iout": iout, "vdd": "vdd", "vss": "vss"}


# ---------------------------------------------------------------- deck

@dataclass(frozen=True)
class Holds:
    """Which blocks a bench's decks hold (fixes the device section). Every deck holds the
    output stage (the DACs, tx_drv, both tx_esd); ``cal`` adds the calibration path after it
    (tx_zrep with its bench precision resistor, tx_sense, tx_cmp, tx_ladder); ``bias`` puts
    tx_bias ahead of it (the wake bench)."""
    cal: bool = False
    bias: bool = False
    sense_on_pad: bool = False  # tx_sense with the output stage (it loads pad_p), not with the path


def devices(h: Holds) -> list[str]:
    """The kit devices of a bench's decks, in one fixed order: the output stage first, then the
    calibration path. A deck without the calibration path is then the prefix of one with it: a
    kit device added after another leaves that one's draw as it was (shared facts of the kit:
    mismatch draws), so the output stage draws the same in both, and the calibration path's
    devices draw numbers of their own."""
    out = ["* --- the IP's blocks (kit devices; the same section, in the same order, in every"
           " deck of this bench, the calibration path last)"]
    if h.bias:
        out.append(instance("xbias", "tx_bias", BIAS_NETS))
    out.append(instance("xdacm", "tx_idac", dac_nets("mc", "irm", "ibm")))
    out.append(instance("xdacl", "tx_idac", dac_nets("lc", "irl", "ibl")))
    out.append(instance("xdact", "tx_idac", dac_nets("tc", "irt", "ibt")))
    out.append(instance("xdrv", "tx_drv", DRV_NETS))
    out.append(instance("xesdp", "tx_esd", {"pad": "padb_p", "core": "pad_p", "vcc": "vcc", "vss": "vss"}))
    out.append(instance("xesdn", "tx_esd", {"pad": "padb_n", "core": "pad_n", "vcc": "vcc", "vss": "vss"}))
    if h.sense_on_pad:
        out.append(sense_device())
    if h.cal:
        out += cal_devices(with_sense=not h.sense_on_pad)
    return out


LADDER_TAPS = ["t0", "t1", "t2", "t3"]     # targets of static levels 0..3 (tx_ladder's taps)


def sense_device() -> str:
    taps = {t: t for t in LADDER_TAPS}
    return instance("xsense", "tx_sense", {"pad_p": "pad_p", "rep": "rep", "ext": "ext", **taps,
                                           "sel0": "sel0", "sel1": "sel1", "sel2": "sel2",
                                           "swap": "swap0", "in_p": "cin_p", "in_n": "cin_n",
                                           "vcc": "vcc", "vdd": "vdd", "vss": "vss"})


def cal_devices(with_sense: bool = True) -> list[str]:
    """tx_zrep, tx_sense, tx_cmp and tx_ladder, wired as the calibration contract says: tx_sense
    reads pad_p, rep, ext and the taps; its outputs feed tx_cmp."""
    z = {f"z{b}": f"z{b}" for b in range(5)}
    taps = {t: t for t in LADDER_TAPS}
    sup = {"vcc": "vcc", "vdd": "vdd", "vss": "vss"}
    out = [instance("xzrep", "tx_zrep", {"rep": "rep", "ext": "ext", "ib": "ibz", **z, **sup})]
    if with_sense:
        out.append(sense_device())
    out += [instance("xcmp", "tx_cmp", {"in_p": "cin_p", "in_n": "cin_n", "clk": "cclk",
                                        "out_p": "cout_p", "out_n": "cout_n", "vdd": "vdd", "vss": "vss"}),
            instance("xlad", "tx_ladder", {"top": "vcc", "bot": "vss", **taps})]
    return out


def cal_sources(ib_from_bench: bool = True) -> list[str]:
    """Bench side of the calibration path: the precision resistor (with a bench offset source
    ``vextos`` in series, zero except in the comparator's offset search), tx_zrep's ib (from a
    bench supply unless ``ib_from_bench`` is false: then tx_bias's ib_zr drives it), the
    comparator clock (low at the operating point) and the loads of its outputs."""
    h = CMP_CLK_HIGH_S
    ib = ([f"Iibz bvcc ibz {ZREP_IB_A:g} $ tx_zrep's ib, from a bench supply (no tx_bias in this deck)",
           "Ribz bvcc ibz 1Meg"] if ib_from_bench else ["* tx_zrep's ib: tx_bias's ib_zr (net ibz)"])
    return ["* --- calibration path, bench side",
            "Vextos extt vcc dc 0 $ bench offset (ext raised by its value) in series with the precision resistor",
            f"Rext extt ext {EXT_OHM:g} $ bench precision resistor",
            "Vbvcc bvcc 0 {vcc}"] + ib + [
            f"Vcclk cclks 0 pulse(0 {{vdd}} 5n 50p 50p {h * 1e9:.2f}n {CMP_CLK_PERIOD_S * 1e9:.2f}n)",
            "Rcclk cclks cclk 200 $ a logic output",
            "Ccop cout_p 0 5f $ a flip-flop input of the logic",
            "Ccon cout_n 0 5f"]


# The DAC codes whose bits ramp between whole codes (so that a dc sweep of the code in
# substeps lets Newton follow from point to point, as benches.characterise's static deck does); at a
# whole code every bit is at 0 or vdd exactly, as a stepped decode gives. z's level shifters
# are latches, which a ramp would hold near their trip point (docs/failures.md), so z, sel and
# swap step.
RAMP_CODES = ("mc", "lc", "tc")
CODE_SUBSTEPS = 4          # substeps a code in the pad_p sweeps against mc and lc


def _bit_of(k: str, b: int) -> str:
    """Bit b of the whole number k (an expression): floor(k / 2^b) - 2 floor(k / 2^(b+1)),
    k offset by a half so that no floor sits on its step."""
    return f"(floor(({k}+0.5)/{2 ** b})-2*floor(({k}+0.5)/{2 ** (b + 1)}))"


def code_bit_expr(code: str, b: int) -> str:
    """The B-source value of bit b of code word ``code`` (v(<code>code) in code units)."""
    v = f"v({code}code)"
    if code not in RAMP_CODES:
        # bit b of round(code): floor(c / 2^b) - 2 floor(c / 2^(b+1)), c offset by 0.25
        c = f"({v}+0.25)"
        return f"{{vdd}}*(floor({c}/{2 ** b})-2*floor({c}/{2 ** (b + 1)}))"
    # k = the whole code at or below v, f = the fraction above it: bit(k) + f (bit(k+1) - bit(k))
    k = f"floor({v}+1e-6)"
    f = f"max({v}-{k},0)"
    lo, hi = _bit_of(k, b), _bit_of(f"{k}+1", b)
    return f"{{vdd}}*({lo}+{f}*({hi}-{lo}))"


def code_sources(h: Holds, only: tuple[str, ...] | None = None) -> list[str]:
    """The code sources of the deck of ``h``; ``only`` keeps the code words it names (a deck
    that holds tx_drv without the DACs has the termination code z alone)."""
    if only is not None and not set(only) <= set(CODE_BITS):
        raise BenchError(f"ostage: no code words {sorted(set(only) - set(CODE_BITS))}")
    out = ["* --- codes: a source per code word, decoded by bench gates into bits at 0 / vdd"
           f" (the bits of {', '.join(RAMP_CODES)} ramp between whole codes)"]
    for code, n in CODE_BITS.items():
        if code in ("sel", "swap") and not (h.cal or h.sense_on_pad):
            continue
        if only is not None and code not in only:
            continue
        out.append(f"Vcode_{code} {code}code 0 dc {DESIGN[code]}")
        for b in range(n):
            out.append(f"B{code}{b} {code}{b}s 0 V = {code_bit_expr(code, b)}")
            out.append(f"R{code}{b} {code}{b}s {code}{b} {CODE_SOURCE_OHM}")
    return out


LEVEL_SUBSTEPS = 4         # substeps a level in the sweeps of the four static levels


def level_bit_expr(bit: int) -> str:
    """Bit ``bit`` (1: msb, 0: lsb) of the static level, from v(lev): at a whole level, that
    level's bit exactly; between two whole levels a straight line from the one to the other
    (a sweep of vlev in substeps moves the data inputs gradually, so that Newton follows)."""
    k = "floor(v(lev)+1e-6)"
    f = f"max(v(lev)-{k},0)"
    lo, hi = _bit_of(k, bit), _bit_of(f"{k}+1", bit)
    return f"({lo}+{f}*({hi}-{lo}))"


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


def level_sources() -> list[str]:
    """Static level L from vlev: msb = L >> 1 on m and tm, lsb = L & 1 on l and tl (ramping
    between whole levels, level_bit_expr)."""
    out = ["* --- static level L = 2 msb + lsb from vlev (0..3), D levels referred to vcc",
           "Vlev lev 0 dc 0"]
    msb = level_bit_expr(1)
    lsb = level_bit_expr(0)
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
            out.append(f"Rsi_{net} {net} 0 {lib.BIAS_STAND_IN_OHM[net]} $ stand-in load of its users")
        if not h.cal:
            out.append(f"Rsi_ibz ibz 0 {lib.BIAS_STAND_IN_OHM['ib_zr']} $ stand-in load of tx_zrep's ib"
                       " (ib_zr), with no tx_zrep in this deck")
    else:
        out.append("* --- DAC references: 50 uA bench sources, 1 Mohm across each")
        for ref in ("irm", "irl", "irt"):
            out += [f"I{ref} 0 {ref}b {DAC_REF_A}", f"R{ref} {ref}b 0 1meg", f"R{ref}w {ref}b {ref} 1"]
        out += ["* --- tx_drv's untrimmed bias (tx_bias's ib_drv in the slice): a bench source, 1 Mohm across it",
                f"Iibd 0 ibdb {DRV_BIAS_A}", "Ribd ibdb 0 1meg", "Ribdw ibdb ibd 1"]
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
              choke: bool = False, method: str = "gear", extra: list[str] = ()) -> str:
    """The deck: models, cells, the device section of ``h``, the bench sources and loads, and
    the control lines. ``method``: the integration method of its transients (gear for the
    stiff HBT and pad nodes; trap where gear stalled, docs/failures.md)."""
    files = lib.signoff_files("ostage")
    lines = [title, f".include {files.header}", f".include {files.netlist}"]
    lines += devices(h)
    lines += supplies_and_refs(h, sleep_source) + code_sources(h) + level_sources() + far_end(choke)
    if h.cal:
        lines += cal_sources(ib_from_bench=not h.bias)
    elif h.sense_on_pad:
        lines += ["* --- tx_sense's other inputs and outputs, with the calibration path not in this deck"
                  " (sel 0: every switch off)"]
        lines += [f"Rst_{n} vcc {n} 2k" for n in ["rep", "ext"] + LADDER_TAPS]
        lines += ["Rst_cin_p cin_p 0 1Meg", "Rst_cin_n cin_n 0 1Meg"]
    lines += list(extra)
    lines += [f".options method={method}", ".control"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_and_run(run_dir: Path, name: str, text: str, product: str) -> float:
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    return lib.run_ngspice(deck, product)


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

def nominal_timing(run_dir: Path, session_cpu: dict | None = None) -> tuple[dict, float]:
    """The plant's settle times, characterised in this run by the model's own characterisation
    decks (benches.characterise: char_sense.sp, the sense path after a change of sel and of swap;
    char_settle.sp, the output stage through a wake, a code step and a z step). Those decks
    hold their own devices, not this bench's, so under a mismatch sample they give a draw of
    their own: they stand for the corner, not for the sample. Returns the fields and CPU s;
    ``session_cpu`` (if given) gets each deck's CPU s."""
    from benches import characterise as ch
    files = lib.signoff_files("ostage")
    header, netlist = files.header, files.netlist
    c = lib.corner_from_env()
    try:
        deck = ch.write_sense_deck(run_dir, header, netlist, c)
        cpu_sense = ch.run_deck(deck, "char_sense.dat")
        sense_ns = ch.sense_settle_ns(lib.read_wrdata(run_dir / "char_sense.dat", 1, min_rows=50, time_scale=True))
        deck = ch.write_settle_deck(run_dir, header, netlist, c, DESIGN_CODES)
        cpu_settle = ch.run_deck(deck, "char_settle.dat")
        se = ch.settle_times(lib.read_wrdata(run_dir / "char_settle.dat", 3, min_rows=50, time_scale=True), c.vcc)
    except BenchError as err:
        raise BenchError(f"ostage: the nominal timing characterisation failed: {err}")
    if session_cpu is not None:
        session_cpu.update(char_sense=cpu_sense, char_settle=cpu_settle)
    cpu = cpu_sense + cpu_settle
    return {"sense_settle_ns": sense_ns, "bias_settle_ns": se.wake_ns, "wake_settle_ns": se.wake_ns,
            "code_settle_ns": se.code_ns, "z_settle_ns": se.z_ns}, cpu


# The comparator's figures that a bench does not simulate: the same stated assumptions as the
# model's characterisation (benches.characterise.plant_parameters names each one's source): no offset
# without mismatch (the loops' swapped searches cancel a sample's own), a 5 mV spread at a - b,
# 0.5 mV rms of noise, 1 ns to decide.
CMP_ASSUMED = {"cmp_offset_v": 0.0, "cmp_offset_sigma_v": 0.005, "cmp_noise_v_rms": 0.0005,
               "cmp_decision_ns": 1.0}


def plant_file(run_dir: Path, corner: str, fields: dict, bench: str,
               nominal: dict | None = None, unused: tuple = ()) -> tuple[Path, list[str]]:
    """tl.plant's parameter file for this sample: ``fields`` from this sample's simulation;
    ``nominal`` (the settle times of nominal_timing) characterised in this run for the corner;
    the comparator's spread, noise and decision time as the characterisation assumes them
    (CMP_ASSUMED); and the fields named in ``unused``, which the bench's training never reads
    (it switches off the step that would), from the committed characterised plant file of the
    corner (tests/cases/plant_<corner>.json), only to complete the file's format. Any other
    field missing is an error. Returns the path and the names of the fields that are not this
    sample's."""
    from tl import plant
    nominal = dict(nominal or {})
    params = {}
    if unused:
        committed = ROOT / "tests" / "cases" / f"plant_{corner}.json"
        if not committed.is_file():
            raise BenchError(f"{bench}: no characterised plant file for corner {corner} ({committed.name})")
        base = json.loads(committed.read_text())
        missing = [k for k in unused if k not in base]
        if missing:
            raise BenchError(f"{bench}: {committed.name} lacks {missing}")
        params.update({k: base[k] for k in unused})
    assumed = {k: v for k, v in CMP_ASSUMED.items() if k not in fields}
    params.update(assumed)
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
    params["note"] = (f"written by benches/{bench}.py, corner {corner}, mismatch seed "
                      f"{'none' if seed is None else seed}: {', '.join(sorted(fields))} from this "
                      f"sample's simulation; "
                      + (f"{', '.join(timed)} from benches/characterise.py's decks in this run (the corner, "
                         f"not the sample); " if timed else "")
                      + (f"{', '.join(sorted(assumed))} assumed as the characterisation states them "
                         f"(not simulated); " if assumed else "")
                      + (f"{', '.join(sorted(unused))} not read by this bench's training (their step is "
                         f"switched off), taken from the committed plant_{corner}.json to complete the format"
                         if unused else ""))
    path = run_dir / "plant_sample.json"
    write_json(path, params)
    try:
        plant.load_params(path)                 # strict: a file the logic refuses stops here
    except (plant.PlantError, SystemExit) as err:
        raise BenchError(f"{bench}: the plant file is refused: {err}")
    return path, timed + sorted(assumed) + sorted(unused)


def pad_sweeps_control(prefix: str) -> tuple[list[str], list[tuple]]:
    """Control lines of the contract's pad_p curves: at each static level against mc
    (lc = 32, z = 16), against lc (mc = 32, z = 16) and against z (mc = lc = 32), tap 0.
    The code is the inner sweep and the level the outer one, so that the level (every tail
    switching pad) changes four times a sweep, not at every point; mc and lc step by
    1 / CODE_SUBSTEPS of a code, their bits ramping between whole codes (code_bit_expr), so
    that each point starts from its neighbour's solution; z steps by whole codes."""
    ref = {"mc": MID_CODE, "lc": MID_CODE, "z": 16, "tc": 0}
    ctl, sweeps = [], []
    for code, n in (("mc", 64), ("lc", 64), ("z", 32)):
        name = f"{prefix}_{code}.dat"
        step = 1 / CODE_SUBSTEPS if code in RAMP_CODES else 1
        ctl += set_codes(ref)
        ctl += [f"dc vcode_{code} 0 {n - 1} {step:g} vlev 0 3 1 $ pad_p at each level against {code}",
                wrdata(name, ["v(lev)", f"v({code}code)", "v(pad_p)"])]
        sweeps.append((code, n, name))
    return ctl, sweeps


def read_pad_sweeps(run_dir: Path, sweeps: list[tuple]) -> dict:
    """The pad_p curves (fields pad_p_mc_v, pad_p_lc_v, pad_p_z_v, pad_p_ref_v) in V: the rows
    at whole codes and levels (a sweep in substeps holds others between them, which are left
    out). Each level and code must be there exactly once."""
    fields = {}
    for code, n, name in sweeps:
        rec = read_table(run_dir / name, ["v(lev)", f"v({code}code)", "v(pad_p)"], 4 * n)
        grid = np.full((4, n), np.nan)
        for lev_v, c_v, v in zip(rec["v(lev)"], rec[f"v({code}code)"], rec["v(pad_p)"]):
            lev, c = int(np.rint(lev_v)), int(np.rint(c_v))
            if abs(lev_v - lev) > 1e-6:
                raise BenchError(f"ostage: {name} holds level {lev_v:g}")
            if abs(c_v - c) > 1e-6:
                continue                     # a substep between whole codes
            if not (0 <= lev < 4 and 0 <= c < n):
                raise BenchError(f"ostage: {name} holds level {lev}, code {c}")
            if np.isfinite(grid[lev, c]):
                raise BenchError(f"ostage: {name} holds level {lev}, code {c} twice")
            grid[lev, c] = v
        if not np.all(np.isfinite(grid)):
            raise BenchError(f"ostage: {name} left gaps")
        fields[f"pad_p_{code}_v"] = grid.tolist()
    fields["pad_p_ref_v"] = [row[MID_CODE] for row in fields["pad_p_mc_v"]]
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
    """The ladder taps as tx_sense loads them: sel = 2 + k reads t_k (a dc sweep of sel)."""
    return ["dc vcode_sel 2 5 1 $ each tap while tx_sense reads it",
            wrdata(name, ["v(selcode)"] + [f"v({t})" for t in LADDER_TAPS])]


def read_ladder(run_dir: Path, name: str) -> dict:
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
    range must decide 1 and 0, else the deck quits with an error. The record holds rep and ext
    at the flip."""
    read = f"{CMP_READ_S * 1e9:.1f}n"
    stop = f"{CMP_READ_S * 1e9 + 1:.1f}n"
    tran = f"tran 20p {stop} 0 100p"
    return [*set_codes({"z": z, "sel": 1, "swap": 0}),
            "alter vextos dc = 0", "op",
            "let vdd_half = 0.5*v(vdd)", "set vh = \"$&vdd_half\"",
            "let x0 = v(rep) - v(ext) $ the bench offset that makes a - b = 0",
            f"let xlo = x0 - {CMP_SEARCH_V}", f"let xhi = x0 + {CMP_SEARCH_V}",
            "set lo = \"$&xlo\"", "set hi = \"$&xhi\"",
            "alter vextos dc = $lo", tran, f"meas tran dlo find v(cout_p) at={read}",
            "if dlo lt $vh", "  echo cmp offset search: out_p = 0 with a - b at +range", "  quit 1", "end",
            "alter vextos dc = $hi", tran, f"meas tran dhi find v(cout_p) at={read}",
            "if dhi gt $vh", "  echo cmp offset search: out_p = 1 with a - b at -range", "  quit 1", "end",
            f"repeat {CMP_SEARCH_STEPS}",
            "  let mid = ($lo + $hi)/2", "  set mids = \"$&mid\"",
            "  alter vextos dc = $mids", "  " + tran,
            f"  meas tran dec find v(cout_p) at={read}",
            "  if dec gt $vh", "    set lo = $mids", "  else", "    set hi = $mids", "  end",
            "end",
            "let xflip = ($lo + $hi)/2", "set xs = \"$&xflip\"", "alter vextos dc = $xs",
            "op", wrdata(name, ["v(rep)", "v(ext)"]),
            "alter vextos dc = 0"]


def read_cmp_offset(run_dir: Path, name: str) -> dict:
    """cmp_offset_v = ext - rep at the flip (out_p = 1 when a - b + V_os > 0 at swap 0)."""
    rec = read_table(run_dir / name, ["v(rep)", "v(ext)"], 1)
    return {"cmp_offset_v": float(rec["v(ext)"][0] - rec["v(rep)"][0])}
