"""The two-lane bench: the victim slice beside its aggressor slice, on shared supplies and a coupled channel.

Serves the command bench ``xtalk`` of signoff/trimlevel.toml. The lane bench's functions do the
work (benches/lane.py: codes, model window, logic, bench sources, latch check, receiver;
benches/startup.py: the start-up of a whole-slice deck); this
bench puts two lanes in one deck and reads the victim's far end from all four pads.

Steps, each in the run folder ($SIGNOFF_DIR, or --out):
 1. Codes: benches.lane.trained_codes at this corner (the characterisation of one slice's blocks,
    the logic trained on that plant). One training serves both slices: they are two instances
    of one tx_slice netlist at one corner, and the plant the logic trains on is the slice's
    blocks alone (ideal supplies, the uncoupled channel's load): the package and the neighbour
    are not in it, so the two plants are the same.
 2. The victim's window: the link model's worst window of COMPARE_SYMBOLS symbols over one
    PRBS13 period (benches.lane.model_window), sent from its seed as the lane sends it. The
    aggressor's generator is seeded tl.model.AGGRESSOR_OFFSET_SYMBOLS (2048 symbols, half the bit
    period) after the victim's (tl.prbs.seed_for_window of the window's start plus that), so
    that the two lanes' levels are independent (tl.prbs.level_dependence), written to its own
    tl_regs' SEED register (benches.lane.run_logic, in the folders victim/ and aggressor/).
 3. The deck: the corner's models, the cells, tx_mux4 and tx_slice; the package model
    (benches/package.spice, lib.package_lines) between the bench's ideal supplies and the die's
    vcc_ip, vdd_ip, vss_ip, which both slices take; the victim xtx on the lane's nets, the
    aggressor xag on the same nets renamed ag_* (aggressor_lines), except the nets the two lanes
    share: the die's supplies, the bench's supplies and the ideal sources of the quarter-rate
    clocks and of the selector phases (each lane through its own source resistors, so that the
    symbols of both are aligned, as lanes of one transmitter on one clock); the coupled channel
    from the four pads to the two bench receivers (channel_lines). No operating point: the
    transient starts from t = 0 under uic with the start-up of benches/startup.py, one set of
    bias holds a slice (its targets from one operating point of the bias path at the corner and
    codes, which serves both slices), the package aid, the channel's capacitor nodes at the pads'
    start voltage (channel_ic_lines); every start-up aid is zero before the first compared
    symbol. ngspice runs it (one thread) under KLU (under Sparse 1.3 the two-lane deck's factor
    and solve had taken 111 of 203 s of CPU for 1.5 ns at tt, under KLU 12 of 77 s: working runs
    of this deck at tt, working tree of fbe1b29, docs/cpu.md, the two-lane bench's CPU); a run
    that fails under KLU runs again under Sparse 1.3 (characterise.run_deck). The bench stops
    unless every mux latch of both slices is definite before the first compared symbol
    (benches.lane.check_latches).
 4. The far ends from the four near-end pad voltages through the coupled channel's exact
    transfer: one `.ac` a column (one pad at 1 V, the other three at 0; lib.channel_transfer),
    for the victim's receiver and for the aggressor's, in this run folder; each column's far
    end by lib.far_end_from_near_end from its pad's record, with the pad's own mean over the
    data held before the record (benches.lane.held_mean_v), and the far end their sum
    (far_end_of_columns).
 5. Prints (``name = number``): symbols, symbol_errors, subeye_min_mv, subeye_width_ui (the
    victim with the aggressor sending); subeye_alone_min_mv and penalty_mv (alone minus with
    the aggressor; 'alone' is the victim's far end from its own two pads' columns only: the
    far-end crosstalk taken out, while the shared supplies' noise and the near-end coupling
    into the victim's pads, which move the victim's own pad voltages, stay in);
    aggressor_subeye_min_mv (the aggressor's own far end, all four columns, its own symbols);
    vcc_noise_pp_mv and vdd_noise_pp_mv (v(vcc_ip) - v(vss_ip) and v(vdd_ip) - v(vss_ip), peak
    to peak over the compared symbols, in data); cpu_s_ngspice; the model's and the AMI's
    figures with the aggressor against these transistor sub-eyes (model_error_pct from
    tl.model.predict_xtalk_subeyes, ami_error_pct from tl.ami.lane_subeyes_with_aggressor),
    not printed, with the reason on stderr, where a transistor sub-eye is closed.

Working options, never used by signoff (refused under $SIGNOFF_DIR): --check N, a short deck
check with the design codes, no model, N compared symbols; --uncoupled, two copies of the
uncoupled channel (channel/channel.spice) in place of the coupled channel_xt, for work before
the coupled channel is in the tree. Without --uncoupled the coupled channel must be there.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import characterise, lane, lib, startup
from benches.lib import (COMPARE_SYMBOLS, DESIGN_CODES, MAX_LATENCY_UI, MAX_STEP_S, POINTS_PER_UI,
                         ROOT, SLICE_SKIP_SYMBOLS, SLICE_WORDS, UI_S, BenchError, Codes, Corner)
from tl import ami, eye, model, prbs

AGGRESSOR_PREFIX = "ag_"             # the aggressor's nets and elements: the lane's names with this
AGGRESSOR_INSTANCE = "xag"           # the aggressor's tx_slice (the victim's is the lane's xtx)
VICTIM_INSTANCE = "xtx"
AC_WORKERS = 4                   # the far ends' .ac columns run at once (far_ends)
AGGRESSOR_OFFSET_SYMBOLS = model.AGGRESSOR_OFFSET_SYMBOLS   # the aggressor's generator this far ahead of the victim's (the model's)

# Nets the two lanes share: ground, the bench's supplies, the die's supplies behind the package,
# the code-high source, and the ideal sources of the quarter-rate clocks and the selector phases.
SHARED_NETS = frozenset(["0", "bvdd", "bvcc", "chi", "vcc_ip", "vdd_ip", lib.PACKAGE_VSS,
                         "vcc_b", "vdd_b", "cki_sp", "cki_sn", "ckq_sp", "ckq_sn"]
                        + [f"s{k}_s" for k in range(8)] + list(startup.CONTROL_NETS))
# Element letters of the lane's bench-source lines and their node counts.
ELEMENT_NODES = {"V": 2, "R": 2, "I": 2, "C": 2, "L": 2, "E": 4, "G": 4}

# The near-end pads, in the coupled channel's port order (channel_xt vin_p vin_n ain_p ain_n).
VICTIM_PADS = ("pad_p", "pad_n")
AGGRESSOR_PADS = (AGGRESSOR_PREFIX + "pad_p", AGGRESSOR_PREFIX + "pad_n")
PADS = VICTIM_PADS + AGGRESSOR_PADS
COUPLED_CHANNEL = ROOT / "channel/channel_xt.spice"
CHECK_MIN_WORDS = 4                  # tb_streams' default +flip_word=3 needs four words


def aggressor_net(net: str) -> str:
    """The aggressor's name of a lane net: shared nets keep theirs (SHARED_NETS)."""
    return net if net in SHARED_NETS else AGGRESSOR_PREFIX + net


def aggressor_lines(aggressor_src: list[str], victim_src: list[str]) -> list[str]:
    """The aggressor's bench-source lines from the lane's (benches.lane.bench_sources with the
    aggressor's streams): each element renamed (its letter, then AGGRESSOR_PREFIX) and each net
    by aggressor_net. An element all of whose nets are shared is an ideal source both lanes
    take: it is left out, and it must be the same line as the victim's (the clocks and phases
    are the same for both). A line that is not a comment and not a two- or four-node element of
    ELEMENT_NODES stops the bench."""
    victim = set(victim_src)
    out = []
    for ln in aggressor_src:
        words = ln.split()
        if not words or words[0].startswith("*"):
            out.append(ln.replace("* ---", "* --- aggressor:", 1) if words else ln)
            continue
        n = ELEMENT_NODES.get(words[0][0].upper())
        if n is None or len(words) < n + 2:
            raise BenchError(f"xtalk: a bench-source line the aggressor cannot take: {ln!r}")
        nets = words[1:1 + n]
        if all(net in SHARED_NETS for net in nets):
            if ln not in victim:
                raise BenchError(f"xtalk: the aggressor's shared source differs from the victim's: {ln!r}")
            continue
        name = words[0][0] + AGGRESSOR_PREFIX + words[0][1:]
        out.append(" ".join([name] + [aggressor_net(x) for x in nets] + words[1 + n:]))
    return out


# ---------------------------------------------------------------- what KLU refuses

# ngspice under KLU refuses a .nodeset on a node whose diagonal no element of the deck stamps
# ("The needed element doesn't exist in the matrix, but KLU mode cannot create a new element"),
# and then runs no analysis: Sparse 1.3 creates that element, KLU cannot; it refuses an .ic on a
# node that only a source touches alike. Met on tiny decks (ngspice 45, the kit's r3_cmc through
# OSDI, working runs by hand): a node between two kit resistors (rhigh, rppd, rsil: the r3_cmc
# terminals stamp no diagonal), a node that only a voltage source touches, a voltage source and an
# inductor: refused; the same node with a capacitor or an ideal resistor on it, or an inductor and
# a resistor: taken. On the two-lane deck with the seed it had then (tt, its two lanes' seeds,
# working tree of fbe1b29) the nodes this rule finds were 659 of 2567 .nodeset lines, the chains
# of tx_ladder, tx_zrep and tx_sense in both slices and the bench's bvcc (a source alone)
# (docs/failures.md, the two-lane deck under KLU). The whole-slice decks now hold no .nodeset;
# their .ic lines are checked by this rule (benches/startup.py check_ic_under_klu).
KLU_OPTIONS = (".options method=trap klu $ the two-lane deck under KLU; a run that fails under KLU runs "
               "again under Sparse 1.3 (characterise.run_deck)")
KIT_RESISTORS = frozenset(["rppd", "rhigh", "rsil"])   # kit subcircuits whose ports are r3_cmc terminals
NO_DIAGONAL = frozenset("VLEFHIK")     # element letters that stamp no diagonal on their nodes
TWO_NODES = frozenset("RCLVIDFHB")     # element letters with two nodes (E and G: four, M: four)


@dataclass(frozen=True)
class Subckt:
    """A subcircuit's ports and, for each node inside it, whether some element stamps a diagonal
    there (an element of its own, or the port of an instance whose own diagonal is there)."""
    ports: tuple
    elements: tuple                  # (element name, nodes, subcircuit name or None)


def spice_statements(text: str) -> list[str]:
    """A netlist's statements: continuation lines (+) joined, comments (* lines, $ and ; to the
    end of a line) left out, lower case (ngspice's names)."""
    out = []
    for ln in text.splitlines():
        s = ln.split("$")[0].split(";")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not out:
                raise BenchError(f"xtalk: a continuation line with no statement before it: {ln!r}")
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return [x.lower() for x in out]


def element_nodes(words: list[str]) -> tuple[list[str], str | None]:
    """The nodes of one element statement and, for an instance (X), its subcircuit's name.
    An element of an unknown letter or with too few nodes stops the bench."""
    letter = words[0][0]
    plain = [w for w in words[1:] if "=" not in w]
    if letter == "k":                # a coupling of two inductors: their names, no nodes
        return [], None
    if letter == "x":
        if len(plain) < 2:
            raise BenchError(f"xtalk: an instance with no subcircuit: {' '.join(words)!r}")
        return plain[:-1], plain[-1]
    n = 2 if letter.upper() in TWO_NODES else 4 if letter in "egmt" else None
    if letter in "qn":               # nodes up to the model's name (the last plain word)
        n = len(plain) - 1 if len(plain) >= 3 else None
    if n is None or len(plain) < n:
        raise BenchError(f"xtalk: an element the KLU rule cannot read: {' '.join(words)!r}")
    return plain[:n], None


def read_subckts(texts: list[str]) -> dict:
    """The subcircuits of the netlists (name: Subckt); the first definition of a name is the one
    ngspice keeps. The statements outside any subcircuit are the top level, under the name ''."""
    defs, top, cur = {}, [], None
    for text in texts:
        for st in spice_statements(text):
            w = st.split()
            if w[0] == ".subckt":
                if cur is not None:
                    raise BenchError(f"xtalk: .subckt {w[1]} inside .subckt {cur[0]}")
                ports = w[2:w.index("params:")] if "params:" in w else w[2:]
                cur = (w[1], tuple(x for x in ports if "=" not in x), [])
            elif w[0] == ".ends":
                if cur is None:
                    raise BenchError("xtalk: .ends with no .subckt")
                defs.setdefault(cur[0], Subckt(ports=cur[1], elements=tuple(cur[2])))
                cur = None
            elif not w[0].startswith("."):
                nodes, sub = element_nodes(w)
                (top if cur is None else cur[2]).append((w[0], tuple(nodes), sub))
    if cur is not None:
        raise BenchError(f"xtalk: .subckt {cur[0]} has no .ends")
    defs[""] = Subckt(ports=(), elements=tuple(top))
    return defs


def diagonal_nodes(defs: dict, name: str, memo: dict | None = None) -> set:
    """The nodes of subcircuit ``name`` (its ports among them) that some element stamps a diagonal
    on: any element but those of NO_DIAGONAL, and an instance's nodes where its subcircuit's port
    has one. A kit resistor's ports have none (KIT_RESISTORS); another subcircuit that the
    netlists do not define (the kit's devices) has one at every port."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    memo[name] = set()               # a subcircuit inside itself is no netlist ngspice takes
    out = set()
    for element, nodes, sub in defs[name].elements:
        letter = element[0]
        if letter == "x":
            if sub in KIT_RESISTORS:
                continue
            if sub not in defs:
                out.update(nodes)
                continue
            inner = diagonal_nodes(defs, sub, memo)
            out.update(n for n, p in zip(nodes, defs[sub].ports) if p in inner)
        elif letter.upper() not in NO_DIAGONAL:
            out.update(nodes)
    memo[name] = out
    return out


def klu_refused(node: str, defs: dict, memo: dict | None = None) -> bool:
    """Whether ngspice under KLU refuses a .nodeset on ``node`` (a name of the deck's op record,
    instance path and node: xtx.xlad.n1): no element stamps its diagonal (diagonal_nodes of the
    subcircuit that holds it, reached through the instances' subcircuits from the top level).
    A node inside a subcircuit that the netlists do not define (a kit device's) is kept: the
    rule cannot tell, and a deck that KLU then refuses runs again under Sparse 1.3 (run_deck).
    A path through an instance that the netlists do not hold stops the bench."""
    memo = {} if memo is None else memo
    parts = node.lower().split(".")
    sub = ""
    for inst in parts[:-1]:
        if sub not in defs:
            return False
        found = [s for element, _, s in defs[sub].elements if element == inst and s is not None]
        if len(found) != 1:
            raise BenchError(f"xtalk: no instance {inst} in {sub or 'the top level'} (node {node})")
        sub = found[0]
    if sub not in defs:
        return False
    return parts[-1] not in diagonal_nodes(defs, sub, memo)


def included_texts(lines: list[str]) -> list[str]:
    """The text of every file that the deck's .include lines name, and of the files that their
    own .include lines name (the header's netlists; the kit's .lib sections are not read: their
    subcircuits are the kit's devices). A file that is not there stops the bench."""
    out, todo, seen = [], [ln for ln in lines if ln.lower().startswith(".include")], set()
    while todo:
        path = Path(todo.pop(0).split(None, 1)[1].strip().strip('"').strip("'"))
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise BenchError(f"xtalk: the deck includes {path}, which is not a file")
        text = path.read_text(errors="replace")
        out.append(text)
        todo += [ln.strip() for ln in text.splitlines() if ln.strip().lower().startswith(".include")]
    return out


def channel_ic_lines(targets: "startup.Targets", uncoupled: bool) -> list[str]:
    """The channel's capacitor nodes and both receivers' nodes at their pad's start voltage
    (startup.channel_ic_lines; both slices' pads start alike): the coupled channel's traces vp,
    vn (the victim's pads) and ap, an (the aggressor's), or with uncoupled the two channels xch
    and xchag (side p, n)."""
    vp, vn = targets.pads_v["pad_p"], targets.pads_v["pad_n"]
    rx = {"rx_p": vp, "rx_n": vn, AGGRESSOR_PREFIX + "rx_p": vp, AGGRESSOR_PREFIX + "rx_n": vn}
    if uncoupled:
        path = ROOT / "channel/channel.spice"
        return (startup.channel_ic_lines("xch", path, "channel", {"p": vp, "n": vn}, rx)
                + startup.channel_ic_lines("xchag", path, "channel", {"p": vp, "n": vn}, {}))
    return startup.channel_ic_lines("xchxt", COUPLED_CHANNEL, "channel_xt",
                                    {"vp": vp, "vn": vn, "ap": vp, "an": vn}, rx)


def channel_lines(uncoupled: bool, receiver: str = "victim") -> list[str]:
    """The channel from the four pads to the two bench receivers (100 ohm and 200 fF a side,
    as the lane's). With receiver victim (the transient's deck, and the victim's decks of T)
    the victim's receiver is on rx_p, rx_n and the aggressor's on ag_rx_p, ag_rx_n; with
    receiver aggressor (its decks of T, which read v(rx_p) - v(rx_n)) the aggressor's is on
    rx_p, rx_n and the victim's on vi_rx_p, vi_rx_n. Coupled: channel_xt
    (channel/channel_xt.spice); uncoupled (working option): two copies of the lane's channel."""
    if receiver not in ("victim", "aggressor"):
        raise BenchError(f"xtalk: no receiver {receiver!r}")
    v_rx, a_rx = (("rx_p", "rx_n"), ("ag_rx_p", "ag_rx_n")) if receiver == "victim" else \
        (("vi_rx_p", "vi_rx_n"), ("rx_p", "rx_n"))
    if uncoupled:
        lines = [f".include {ROOT / 'channel/channel.spice'}",
                 "* --- two copies of the uncoupled channel (working option --uncoupled), receivers",
                 f"xch pad_p pad_n {v_rx[0]} {v_rx[1]} channel",
                 f"xchag {AGGRESSOR_PADS[0]} {AGGRESSOR_PADS[1]} {a_rx[0]} {a_rx[1]} channel"]
    else:
        if not COUPLED_CHANNEL.is_file():
            raise BenchError(f"xtalk: no coupled channel {COUPLED_CHANNEL} (the working option "
                             f"--uncoupled takes two uncoupled channels, never under signoff)")
        lines = [f".include {COUPLED_CHANNEL}",
                 "* --- the coupled channel (victim's pair, aggressor's pair), receivers",
                 f"xchxt pad_p pad_n {AGGRESSOR_PADS[0]} {AGGRESSOR_PADS[1]} {v_rx[0]} {v_rx[1]} "
                 f"{a_rx[0]} {a_rx[1]} channel_xt"]
    for p, n in (v_rx, a_rx):
        lines += [f"Crx_{p} {p} 0 200f $ receiver pad and ESD", f"Crx_{n} {n} 0 200f",
                  f"Rrx_{p} {p} {n} 100 $ receiver termination, 100 ohm differential"]
    return lines


# ---------------------------------------------------------------- measurements

def column_sources(pad: str) -> tuple[tuple[str, float], ...]:
    """The deck of T's sources for the column of ``pad``: 1 V there, 0 at the other pads."""
    if pad not in PADS:
        raise BenchError(f"xtalk: {pad!r} is not one of the pads {PADS}")
    return tuple((p, 1.0 if p == pad else 0.0) for p in PADS)


def far_end_of_columns(t_s, pads_v: dict, transfers: dict, held_v: dict, upsample: int) -> lib.FarEndRecord:
    """The far end as the sum of each pad's column: v_far = sum_k [T_k(0) v_k,held +
    IFFT(FFT(v_k - v_k,held) T_k)] (lib.far_end_from_near_end for each column). pads_v, held_v
    and transfers are keyed by pad; a pad in one and not in another stops the bench."""
    if not pads_v or set(pads_v) != set(transfers) or set(pads_v) != set(held_v):
        raise BenchError(f"xtalk: pads {sorted(pads_v)}, transfers {sorted(transfers)} and held "
                         f"values {sorted(held_v)} are not the same pads")
    total, t_out = None, None
    for pad in sorted(pads_v):
        rec = lib.far_end_from_near_end(t_s, pads_v[pad], transfers[pad], upsample=upsample,
                                        v_held_v=held_v[pad])
        total = rec.v_far_v if total is None else total + rec.v_far_v
        t_out = rec.t_s
    return lib.FarEndRecord(t_s=t_out, v_far_v=total, v0_v=float("nan"))


def peak_to_peak_v(t_s, v, t_a_s: float, t_b_s: float) -> float:
    """Peak to peak of v (V) over the samples with t_a_s <= t <= t_b_s. Fewer than two samples
    there, unequal lengths, or a value that is not finite stops the bench."""
    t, x = np.asarray(t_s, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise BenchError("xtalk: a supply record of unequal or missing columns")
    keep = (t >= t_a_s) & (t <= t_b_s)
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"xtalk: fewer than two samples of a supply record in "
                         f"{t_a_s * 1e9:.3f} .. {t_b_s * 1e9:.3f} ns")
    if not np.all(np.isfinite(x[keep])):
        raise BenchError("xtalk: a supply record holds a value that is not finite")
    return float(np.max(x[keep]) - np.min(x[keep]))


def penalty_v(alone_min_v: float, with_min_v: float) -> float:
    """The sub-eye lost to the aggressor: the smallest sub-eye alone minus with it (V)."""
    if not (np.isfinite(alone_min_v) and np.isfinite(with_min_v)):
        raise BenchError("xtalk: a sub-eye that is not finite")
    return float(alone_min_v - with_min_v)


XTALK_RECORDS = ["xtalk.dat", "latches.dat"]   # the transient's records (latches.dat: both slices' mux latches)
RECORD_COLUMNS = ("v_rx", "i_vcc", "i_vdd", "v_pad_p", "v_pad_n", "v_ag_pad_p", "v_ag_pad_n",
                  "v_vcc", "v_vdd")
WRDATA = ("v(rx_p)-v(rx_n) i(vvcc) i(vvdd) v(pad_p) v(pad_n) "
          f"v({AGGRESSOR_PADS[0]}) v({AGGRESSOR_PADS[1]}) "
          f"v(vcc_ip)-v({lib.PACKAGE_VSS}) v(vdd_ip)-v({lib.PACKAGE_VSS})")


def read_record(path: Path) -> dict:
    """The bench's record (xtalk.dat, WRDATA), strictly through lib.read_wrdata: t and the
    columns of RECORD_COLUMNS."""
    data = lib.read_wrdata(path, len(RECORD_COLUMNS), min_rows=100, time_scale=True)
    out = {"t": data[:, 0]}
    out.update({name: data[:, 1 + k] for k, name in enumerate(RECORD_COLUMNS)})
    return out


# ---------------------------------------------------------------- deck

@dataclass(frozen=True)
class Lane:
    """One lane's streams: its words' symbols, its plane cycles and its generator seed."""
    sent: np.ndarray
    planes: list
    seed: int


def write_deck(run_dir: Path, header: Path, netlist: Path, victim: Lane, aggressor: Lane,
               c: Corner, t_stop_s: float, codes: Codes, start: "startup.Start",
               uncoupled: bool) -> tuple[Path, float]:
    """The two-lane transient deck, from t = 0 with the start-up of benches/startup.py (the
    supplies and bench sources ramped, each slice's bias holds, the package aid, the channel's
    .ic from each pad's start voltage). Returns it and the victim's first symbol time (s)."""
    if not start.package:
        raise BenchError("xtalk: the two lanes share the die's supplies through the package model")
    t_phase0_s = 2 * UI_S + lane.STREAM_LEAD_UI * UI_S
    v_src, _ = lane.bench_sources(victim.planes, c, t_phase0_s, codes, ramp=True)
    a_src, _ = lane.bench_sources(aggressor.planes, c, t_phase0_s, codes, ramp=True)
    ports = lib.slice_ports(vss=lib.PACKAGE_VSS)
    lines = [f"trimlevel xtalk: victim and aggressor slices, corner {c.name}",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'blocks/tx_mux4.spice'}", f".include {ROOT / 'blocks/tx_slice.spice'}"]
    lines += lib.package_lines(startup.ramp_pwl(c.vcc), startup.ramp_pwl(c.vdd))
    lines += ["* --- the victim's bench sources (the lane's)"] + v_src
    lines += ["* --- the aggressor's bench sources: the lane's on its own nets (ag_*), the shared "
              "ideal sources once"] + aggressor_lines(a_src, v_src)
    lines.append("* --- the victim")
    lines.append(lib.slice_instance(name=VICTIM_INSTANCE, ports=ports))
    lines.append("* --- the aggressor")
    lines.append(lib.slice_instance(name=AGGRESSOR_INSTANCE, ports=[aggressor_net(p) for p in ports]))
    lines += channel_lines(uncoupled)
    lines += start.lines((VICTIM_INSTANCE, AGGRESSOR_INSTANCE), lib.PACKAGE_VSS, "vcc_ip", "vdd_ip")
    lines += channel_ic_lines(start.targets, uncoupled)
    lines.append(lane.LANE_OPTIONS)
    lines.append(KLU_OPTIONS)
    lines += [".control",
              f"tran 0.5p {t_stop_s * 1e12:.1f}p 0 {MAX_STEP_S * 1e12:g}p uic $ step ceiling; uic: no "
              f"operating point, the start-up of benches/startup.py",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata xtalk.dat {WRDATA}",
              "wrdata latches.dat " + " ".join(startup.latch_record_expr(VICTIM_INSTANCE)
                                               + startup.latch_record_expr(AGGRESSOR_INSTANCE)),
              "quit", ".endc", ".end"]
    startup.check_ic_under_klu(lines)
    deck = run_dir / "xtalk.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, t_phase0_s


def lane_streams(folder: Path, words: int, seed: int) -> Lane:
    """A lane's words and planes from the logic (benches.lane.run_logic) in its own folder."""
    folder.mkdir(exist_ok=True)
    w, planes = lane.run_logic(folder, words, seed)
    return Lane(sent=np.array(prbs.symbols_from_words(w)), planes=planes, seed=seed)


def far_ends(run_dir: Path, rec: dict, t_first_s: float, uncoupled: bool):
    """The victim's far end with the aggressor (four columns), alone (its two columns) and the
    aggressor's (four columns, its receiver), and the .ac decks' CPU seconds."""
    t = rec["t"]
    grid = lib.fft_grid(t[-1] - t[0])
    pads_v = {"pad_p": rec["v_pad_p"], "pad_n": rec["v_pad_n"],
              AGGRESSOR_PADS[0]: rec["v_ag_pad_p"], AGGRESSOR_PADS[1]: rec["v_ag_pad_n"]}
    held = {p: lane.held_mean_v({"t": t, "v_near": v}, t_first_s) for p, v in pads_v.items()}
    # The eight columns are independent decks (each its own .ac, one thread): AC_WORKERS run at
    # once, so that they add about a quarter of their 80 to 90 s of CPU to the bench's wall (the
    # bench's last step, on its critical path in a CI run). Their CPU is taken over the whole
    # block (RUSAGE_CHILDREN), since each run's own figure would count the others' children
    # that ended within it.
    transfers = {"victim": {}, "aggressor": {}}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=AC_WORKERS) as pool:
        runs = {(receiver, pad): pool.submit(lib.channel_transfer, run_dir, grid,
                                             channel_lines(uncoupled, receiver),
                                             name=f"transfer_{receiver}_{pad}", sources=column_sources(pad))
                for receiver in transfers for pad in PADS}
        for (receiver, pad), run in runs.items():
            transfers[receiver][pad] = run.result().transfer     # a failed column's BenchError
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    up = POINTS_PER_UI // lib.FFT_POINTS_PER_UI
    with_ag = far_end_of_columns(t, pads_v, transfers["victim"], held, up)
    alone = far_end_of_columns(t, {p: pads_v[p] for p in VICTIM_PADS},
                               {p: transfers["victim"][p] for p in VICTIM_PADS},
                               {p: held[p] for p in VICTIM_PADS}, up)
    ag = far_end_of_columns(t, pads_v, transfers["aggressor"], held, up)
    return with_ag, alone, ag, cpu_s


def as_record(fe: lib.FarEndRecord) -> dict:
    return {"t": fe.t_s, "v": fe.v_far_v}


def ami_xtalk(run_dir: Path, c: Corner, codes: Codes, victim: Lane, aggressor: Lane, compare: int):
    """The IBIS-AMI model's victim with its aggressor on the two lanes' symbols (tl.ami
    lane_subeyes_with_aggressor: `make ami` with the committed tables into the run folder; the
    IBIS file's buffer of the corner's column into the exact channel and receiver; the coupled
    channel's crosstalk impulse as AMI_Init's aggressor column). Returns (tl.ami.AmiXtalkEye,
    CPU seconds). Any failure stops the bench."""
    t0 = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        library = ami.build_library(ROOT / "ami/tl_tables.h", run_dir / "ami")
        out = ami.lane_subeyes_with_aggressor(
            library, victim.sent, aggressor.sent, tap_code=codes.tc, msb_code=codes.mc,
            lsb_code=codes.lc, corner=ami.column_of(c.name), skip_symbols=SLICE_SKIP_SYMBOLS,
            symbols=compare, max_latency_ui=MAX_LATENCY_UI, points_per_ui=POINTS_PER_UI,
            held_mean=True)
    except (ami.AmiError, eye.EyeError) as err:
        raise BenchError(f"xtalk {c.name}: the AMI model failed: {err}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - t0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return out, cpu


def finish(run_dir: Path, rec: dict, t_first_s: float, c: Corner, codes: Codes, victim: Lane,
           aggressor: Lane, compare: int, params_path: Path | None, ami_eye, cpu_ami_s: float,
           uncoupled: bool, cpu: dict, wall: float, codes_note: str) -> None:
    """Steps 4 and 5 on the transient's record: the far ends, the receiver, the supplies, the
    model and the AMI against the transistors; prints the figures and writes eye.png."""
    cpu_tran_s, cpu_char_s = cpu["tran"], cpu["char"]
    cpu_s = cpu_tran_s + cpu["start"]
    v_seed, a_seed = victim.seed, aggressor.seed
    # 4, 5: far ends through the exact transfer, the receiver, the supplies
    with_ag, alone, ag, cpu_ac_s = far_ends(run_dir, rec, t_first_s, uncoupled)
    res, g, _ = lane.measure(as_record(with_ag), victim.sent, t_first_s, symbols=compare,
                                   skip_symbols=SLICE_SKIP_SYMBOLS)
    res_alone, _, _ = lane.measure(as_record(alone), victim.sent, t_first_s, symbols=compare,
                                   skip_symbols=SLICE_SKIP_SYMBOLS)
    res_ag, _, _ = lane.measure(as_record(ag), aggressor.sent, t_first_s, symbols=compare,
                                   skip_symbols=SLICE_SKIP_SYMBOLS)
    solver, _, _ = lane.measure({"t": rec["t"], "v": rec["v_rx"]}, victim.sent, t_first_s, symbols=compare,
                                   skip_symbols=SLICE_SKIP_SYMBOLS)
    t_a = t_first_s + SLICE_SKIP_SYMBOLS * UI_S
    t_b = t_a + compare * UI_S
    vcc_pp = peak_to_peak_v(rec["t"], rec["v_vcc"], t_a, t_b)
    vdd_pp = peak_to_peak_v(rec["t"], rec["v_vdd"], t_a, t_b)
    print(f"symbols = {res.symbols}")
    print(f"symbol_errors = {res.symbol_errors}")
    print(f"subeye_min_mv = {res.subeye_min_v * 1e3:.2f}")
    print(f"subeye_width_ui = {res.subeye_width_min_ui:.4f}")
    print(f"subeye_alone_min_mv = {res_alone.subeye_min_v * 1e3:.2f}")
    print(f"penalty_mv = {penalty_v(res_alone.subeye_min_v, res.subeye_min_v) * 1e3:.2f}")
    print(f"aggressor_subeye_min_mv = {res_ag.subeye_min_v * 1e3:.2f}")
    print(f"aggressor_symbol_errors = {res_ag.symbol_errors}")
    print(f"vcc_noise_pp_mv = {vcc_pp * 1e3:.2f}")
    print(f"vdd_noise_pp_mv = {vdd_pp * 1e3:.2f}")
    print(f"cpu_s_ngspice = {cpu_s + cpu_ac_s:.0f}")
    print(f"code_z = {codes.z}")
    print(f"code_mc = {codes.mc}")
    print(f"code_lc = {codes.lc}")
    print(f"code_tc = {codes.tc}")
    open_eyes = min(res.subeye_heights_v) > 0
    if not open_eyes:
        sys.stderr.write(f"xtalk {c.name}: a transistor sub-eye is closed, so model_error_pct and "
                         f"ami_error_pct have no value and are not printed\n")
    if params_path is not None:
        t0 = time.process_time()
        pred = model.predict_xtalk_subeyes(params_path, victim.sent, aggressor.sent, SLICE_SKIP_SYMBOLS,
                                           compare, held_mean=True)
        if open_eyes:
            print(f"model_error_pct = {model.error_pct(pred.with_aggressor, res.subeye_heights_v):.2f}")
        print(f"model_penalty_mv = {pred.penalty_v * 1e3:.2f}")
        mw, ma = pred.with_aggressor, pred.alone
        sys.stderr.write(f"xtalk {c.name}: model sub-eyes (mV) with the aggressor "
                         + ", ".join(f"{h * 1e3:.1f}" for h in (mw.subeye0_v, mw.subeye1_v, mw.subeye2_v))
                         + ", alone " + ", ".join(f"{h * 1e3:.1f}" for h in (ma.subeye0_v, ma.subeye1_v, ma.subeye2_v))
                         + f" (tl.model.predict_xtalk_subeyes: {pred.coupling.note}); "
                         f"{time.process_time() - t0:.1f} s CPU\n")
    else:
        sys.stderr.write(f"xtalk {c.name}: no model parameter file (--check, or a reused run without "
                         f"one), so no model_error_pct\n")
    if open_eyes:
        print(f"ami_error_pct = {ami.error_pct(ami_eye.subeyes_v, res.subeye_heights_v):.2f}")
    sys.stderr.write(f"xtalk {c.name}: AMI (ami/tl_tables.h, column {ami.column_of(c.name)}, the crosstalk "
                     f"impulse as AMI_Init's aggressor column) sub-eyes (mV) with the aggressor "
                     + ", ".join(f"{h * 1e3:.1f}" for h in ami_eye.subeyes_v) + ", alone "
                     + ", ".join(f"{h * 1e3:.1f}" for h in ami_eye.alone_subeyes_v)
                     + f"; {cpu_ami_s:.1f} s CPU\n")
    fmt = lambda r: ", ".join(f"{h * 1e3:.1f}" for h in r.subeye_heights_v)
    sys.stderr.write(
        f"xtalk {c.name}: channel {'two uncoupled copies (--uncoupled)' if uncoupled else 'coupled (channel_xt)'}; "
        f"codes z {codes.z} mc {codes.mc} lc {codes.lc} tc {codes.tc} "
        f"({codes_note}); "
        f"seeds victim {v_seed:#06x} aggressor {a_seed:#06x}; victim sub-eyes (mV) with the "
        f"aggressor {fmt(res)}, alone (its own columns) {fmt(res_alone)}, {res_alone.symbol_errors} "
        f"errors alone; aggressor {fmt(res_ag)}; the transient's own far end {fmt(solver)}, "
        f"{solver.symbol_errors} errors; supplies at the die, peak to peak over the compared "
        f"symbols: vcc {vcc_pp * 1e3:.1f} mV, vdd {vdd_pp * 1e3:.1f} mV; ngspice: transient "
        f"{cpu_tran_s:.0f} s, start-up targets {cpu['start']:.0f} s, 8 .ac columns {cpu_ac_s:.0f} s CPU; "
        f"characterisation and model {cpu_char_s:.0f} s; {time.time() - wall:.0f} s wall\n")
    lane.plot_eye(run_dir / "eye.png", g, res, f"bench xtalk, corner {c.name}, commit {lib.commit_id()}: "
                  f"victim with its aggressor, {res.symbols} symbols, {res.symbol_errors} errors")


def reuse_run(src: Path, corner: str | None, check: int | None, uncoupled: bool) -> int:
    """Steps 4 and 5 again on a finished run's files, in src/reuse (no transient)."""
    if corner is None:
        raise BenchError("xtalk: --reuse needs --reuse-corner")
    compare = COMPARE_SYMBOLS if check is None else check
    out = src / "reuse"
    out.mkdir(exist_ok=True)
    c = Corner(name=corner, vdd=float("nan"), vcc=float("nan"), temp=float("nan"))
    codes = Codes(**json.loads((src / "codes.json").read_text()))
    seeds = json.loads((src / "seeds.json").read_text())
    lanes = []
    for name, key in (("victim", "victim_seed"), ("aggressor", "aggressor_seed")):
        w = prbs.read_words(src / name / "words.txt")
        lanes.append(Lane(sent=np.array(prbs.symbols_from_words(w)), planes=[], seed=int(seeds[key])))
    params = src / "char_model" / "model_params.json"
    params_path = params if params.is_file() else None
    ami_eye, cpu_ami_s = ami_xtalk(out, c, codes, lanes[0], lanes[1], compare)
    rec = read_record(src / "xtalk.dat")
    finish(out, rec, 2 * UI_S + lane.STREAM_LEAD_UI * UI_S, c, codes, lanes[0], lanes[1], compare,
           params_path, ami_eye, cpu_ami_s, uncoupled, dict(tran=float("nan"), start=float("nan"),
           char=float("nan")), time.time(), f"the codes of {src}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--check", type=int, metavar="N", default=None,
                    help="working option, never under signoff: a short deck check with the design "
                         "codes, no model, N compared symbols")
    ap.add_argument("--uncoupled", action="store_true",
                    help="working option, never under signoff: two uncoupled channels")
    ap.add_argument("--reuse", type=Path, metavar="RUN_DIR",
                    help="working option, never under signoff: steps 4 and 5 again on a finished "
                         "run's record (its xtalk.dat, codes.json, seeds.json, victim/ and aggressor/ "
                         "words, char_model/model_params.json if there); needs --reuse-corner, and "
                         "--check N if that run was a check; the output goes to RUN_DIR/reuse")
    ap.add_argument("--reuse-corner", choices=("tt", "ss", "ff", "ss_cold"))
    args = ap.parse_args(argv)
    if (args.check is not None or args.uncoupled or args.reuse) and "SIGNOFF_DIR" in os.environ:
        raise BenchError("xtalk: --check, --uncoupled and --reuse are working options, never under signoff")
    if args.reuse:
        return reuse_run(args.reuse.resolve(), args.reuse_corner, args.check, args.uncoupled)
    run_dir = lib.run_folder("xtalk", args.out)
    files = lib.signoff_files("xtalk")
    header, netlist = files.header, files.netlist
    c = lib.corner_from_env()
    wall = time.time()

    compare = COMPARE_SYMBOLS if args.check is None else args.check
    if not 8 <= compare <= COMPARE_SYMBOLS:
        raise BenchError(f"xtalk: --check {compare}: 8 .. {COMPARE_SYMBOLS} symbols")
    # the logic's bench (tb_streams) sends at least CHECK_MIN_WORDS words
    words = SLICE_WORDS if args.check is None else max(CHECK_MIN_WORDS, math.ceil(
        (SLICE_SKIP_SYMBOLS + compare + MAX_LATENCY_UI + lane.STOP_MARGIN_UI) / 64))
    t_stop_s = (2 * UI_S + lane.STREAM_LEAD_UI * UI_S
                + (MAX_LATENCY_UI // 2 + SLICE_SKIP_SYMBOLS + compare + lane.STOP_MARGIN_UI) * UI_S)

    # 1, 2: codes (one training for both slices) and the victim's window
    cpu_char_s, start, params_path = 0.0, None, None
    if args.check is None:
        codes, training, cpu_char_s = lane.trained_codes(run_dir, header, netlist, c)
        params_path, cpu_params_s = lane.model_params(run_dir, header, netlist, c, codes)
        cpu_char_s += cpu_params_s
        chosen = lane.model_window(params_path)
        start = chosen.period.window_start
        v_seed = chosen.seed
        a_seed = prbs.seed_for_window(start + AGGRESSOR_OFFSET_SYMBOLS, SLICE_SKIP_SYMBOLS)
    else:
        codes = DESIGN_CODES
        v_seed = prbs.SEED_ALL_ONES
        a_seed = prbs.seed_for_start(AGGRESSOR_OFFSET_SYMBOLS)
    (run_dir / "codes.json").write_text(json.dumps(vars(codes)) + "\n")
    victim = lane_streams(run_dir / "victim", words, v_seed)
    aggressor = lane_streams(run_dir / "aggressor", words, a_seed)
    if start is not None:
        lane.check_window(victim.sent, start)
        lane.check_window(aggressor.sent, (start + AGGRESSOR_OFFSET_SYMBOLS) % prbs.PERIOD)
    (run_dir / "seeds.json").write_text(json.dumps({"victim_seed": v_seed, "aggressor_seed": a_seed,
                                                    "window_start": start}) + "\n")
    # the AMI first, as the lane's: it needs only the codes, and a library that fails stops the
    # bench before the transistor run
    ami_eye, cpu_ami_s = ami_xtalk(run_dir, c, codes, victim, aggressor, compare)

    # 3: the start-up's targets (one bias-path operating point serves both slices: one netlist,
    # one corner, one set of codes), then the two-lane transient from t = 0
    targets = startup.bias_targets(run_dir, header, netlist, c, codes)
    deck, t_first_s = write_deck(run_dir, header, netlist, victim, aggressor, c, t_stop_s, codes,
                                 startup.Start(targets=targets, package=True), args.uncoupled)
    cpu_tran_s = characterise.run_deck(deck, XTALK_RECORDS)
    worst = lane.check_latches(run_dir / "latches.dat", {VICTIM_INSTANCE: victim.sent,
                                                         AGGRESSOR_INSTANCE: aggressor.sent}, t_first_s)
    sys.stderr.write(f"xtalk {c.name}: every mux latch of both slices definite before the first "
                     f"compared symbol (worst {startup.latch_summary(worst)})\n")
    rec = read_record(run_dir / "xtalk.dat")

    finish(run_dir, rec, t_first_s, c, codes, victim, aggressor, compare, params_path, ami_eye,
           cpu_ami_s, args.uncoupled, dict(tran=cpu_tran_s, start=targets.cpu_s, char=cpu_char_s),
           wall, "design codes, --check" if args.check is not None else "trained once, both slices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
