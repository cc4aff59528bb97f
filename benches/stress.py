"""The stress bench: the largest voltage across any device of the whole slice, awake and asleep.

Serves the command bench ``stress`` of signoff/trimlevel.toml (row lv_stress). Operating points
only, of the whole slice: tx_slice as the lane deck holds it (blocks/tx_slice.spice, so that a
block added to the slice is held too; signoff's cells, the extracted tx_drv among them), with
the lane's bench sources, channel and bench receiver (benches/lane.py write_deck).

Steps, each in the run folder ($SIGNOFF_DIR, or --out):
 1. The corner's trained codes, as the lane bench finds them (benches.lane.trained_codes: the
    characterisation's plant at this corner, then the logic's training on it from reset).
 2. For each state, the lane's two seed decks (the core with the selectors' outputs held, awake
    with its muxes' latches held at the streams' state, benches.lane.core_pull_lines, which
    must bring them there, benches.lane.check_latch_states; then the output side at the core's
    mux outputs; benches.lane.seed_nodes' method) and one
    operating point of the whole slice seeded by every node of them (.nodeset,
    benches.lane.whole_seed), written by benches.lane's write_deck with its transient replaced
    by ``op`` and ``print all`` (above the kit's nominal 27 C by a dc sweep of temperature from
    27 C to the corner's, whose last point is the operating point: temp_sweep); awake, its
    latches must be on the streams' states too. States:
      awake_DM_DL   sleep low, iref 100 uA, in data (sel 0, swap 0, cmp_clk low: the lane's
                    sources), the trained codes, every MSB plane stream held at DM and every
                    LSB plane stream at DL (0 or vdd): the four static levels, taps alike
      asleep_DM_DL  the same with sleep high and iref 0 (every bias current 0), the codes
                    retained, the data held: asleep_00 and asleep_11 (STATES)
    The lane's sources hold the selector phases and the quarter-rate clocks at their values at
    t = 0 (slot 7 open, ci and cq low), so every mux passes the held streams.
 3. The devices: the deck read as ngspice expands it (its .include files but the corner's
    header; tl.stress), every kit device with its terminals' nets; each state's voltages from
    its ``print all``.
Figures (the worst over every state):
  lv_max_v            the largest voltage between any two terminals (g-d, g-s, d-s and each to
                      the bulk) of any sg13_lv device (row lv_stress, 1.32 V)
  lv_max_awake_v, lv_max_asleep_v   the same over the awake, the asleep states
  lv_over_count       sg13_lv devices over LV_LIMIT_V in any state
  hv_max_v            the HBTs' largest V_CE
  hbt_vbe_rev_max_v   the HBTs' largest reverse base-emitter voltage V_EB (signed: below 0
                      when every base-emitter junction is forward or zero biased)
  cpu_s               CPU seconds of the training's characterisation and of every deck here
On stderr: each state's worst sg13_lv device and pair, worst V_CE and V_EB with their devices
and its differential pad level; every sg13_lv device over LV_LIMIT_V in each state (also in
stress_over.txt in the run folder).
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import lane, lib
from benches.lib import BenchError, Codes, Corner
from tl import stress

LV_LIMIT_V = 1.32                    # sg13_lv: 1.2 V plus 10 % (the row's limit, printed beside)
ALL_ONES = (1 << 32) - 1


class State:
    def __init__(self, asleep: bool, msb: int, lsb: int):
        self.asleep, self.msb, self.lsb = asleep, msb, lsb
        self.name = f"{'asleep' if asleep else 'awake'}_{msb}{lsb}"

    def planes(self) -> list[tuple[int, int]]:
        """Two plane cycles, every MSB stream at msb and every LSB stream at lsb."""
        word = (ALL_ONES * self.msb, ALL_ONES * self.lsb)
        return [word, word]

    def symbols(self) -> np.ndarray:
        return np.full(8, 2 * self.msb + self.lsb)


# Awake, the four static levels; asleep, every stream low and every stream high: with the
# tails off the CML nodes do not depend on the data, and the CMOS selectors and the
# converters' input switches see both values of every stream.
STATES = ([State(False, msb, lsb) for msb in (0, 1) for lsb in (0, 1)]
          + [State(True, 0, 0), State(True, 1, 1)])

# The lane's bench-source lines that sleep changes (benches/lane.py bench_sources): sleep
# through 1 kohm to 0, the reference current of 100 uA. Asleep: sleep through 1 kohm to vdd,
# the reference current 0.
SLEEP_LINE = "Rsleep sleep 0 1k"
IREF_LINE = "Iref bvdd iref 100u"


# Awake, a state's differential pad level must be the static level its streams send: the MSB
# sets the sign (the lane's polarity: msb 1 above 0 V), and the level is at least
# LEVEL_MIN_V from 0 (the inner levels sit near +-130 mV, the outer near +-390 mV at ff). An
# operating point whose muxes stopped at a balanced point of their latches (both sides of an
# output equal) is not that state, and its stress is not the state's.
LEVEL_MIN_V = 0.06


def level_matches(msb: int, lsb: int, pads_v: float) -> bool:
    """Whether the pads' differential level pads_v (V) is a static level of MSB msb: sign from
    msb, magnitude at least LEVEL_MIN_V."""
    return abs(pads_v) >= LEVEL_MIN_V and (pads_v > 0) == bool(msb)


def control_op(text: str, record: str) -> str:
    """The deck with its control section replaced by an operating point and ``print all``."""
    a, b = text.find("\n.control\n"), text.find("\n.endc\n")
    if a < 0 or b < a:
        raise BenchError("stress: the lane's deck has no .control ... .endc section")
    return text[:a] + f"\n.control\nset numdgt=10\nop\nprint all > {record}\nquit" + text[b:]


# Above the kit's nominal temperature the whole slice's operating point is reached by a dc sweep
# of temperature from TNOM_C to the corner's, in equal steps of at most TEMP_STEP_MAX_C, each
# point by Newton from the one before; its last point, at the corner's temperature, is the
# operating point (read_sweep_end; its temperature checked). From the complete seed (.nodeset)
# Newton converged at tt (27 C), ff and ss_cold (-20 C) but not at ss (100 C): there it failed
# from the seed, and from the deck's own converged answer too (a singular matrix at an output
# HBT's internal collector node), dynamic gmin stepping failed and true gmin stepping took
# about 10 minutes a state and put holding latches in the other state; the same deck with the
# seed at 100 C and this sweep from 27 C converged by Newton at every point, 68 s of CPU, on
# the streams' states (working run on the stress bench's ss deck of awake_00, working tree of
# a2d453c; docs/failures.md, the whole slice's operating point at ss). The seed, made at the
# corner's temperature, starts the first point; the seed decks themselves stay at the corner.
# Below TNOM it does not serve: at ss_cold (-20 C) the sweep's first point, at 27 C from the
# seed made at -20 C, failed Newton and ran more than 4 minutes (`signoff sim ... stress
# --corner ss_cold`, 4f5573b, awake_00; stopped), where the op at -20 C converged from the seed
# by Newton in about a minute (a2d453c); in that run's asleep_00, though, Newton and dynamic gmin
# stepping failed from the seed and true gmin stepping ran into the bench's time-out.
TNOM_C = 27.0                        # the kit's models' nominal temperature (their tnom)
TEMP_STEP_MAX_C = 10.0


def temp_sweep(c: Corner) -> tuple[float, float, int] | None:
    """(start, step, points) of the whole deck's temperature sweep at corner c, or None at or
    below TNOM_C (an operating point at the corner's temperature)."""
    if c.temp <= TNOM_C:
        return None
    n = int(np.ceil((c.temp - TNOM_C) / TEMP_STEP_MAX_C))
    return TNOM_C, (c.temp - TNOM_C) / n, n + 1


def control_temp_sweep(text: str, record: str, c: Corner) -> str:
    """The deck with its control section replaced by the temperature sweep of temp_sweep,
    written as an ASCII raw file (read_sweep_end)."""
    start, step, _ = temp_sweep(c)
    a, b = text.find("\n.control\n"), text.find("\n.endc\n")
    if a < 0 or b < a:
        raise BenchError("stress: the lane's deck has no .control ... .endc section")
    return (text[:a] + f"\n.control\ndc temp {start:g} {c.temp:g} {step:.9g} $ from TNOM to the "
            f"corner (benches/stress.py temp_sweep)\nset filetype=ascii\nwrite {record}\nquit" + text[b:])


def asleep_text(text: str) -> str:
    """The deck with sleep high and the reference current 0 (SLEEP_LINE, IREF_LINE replaced)."""
    lines = text.splitlines()
    for old, new in ((SLEEP_LINE, "Rsleep sleep chi 1k $ stress: sleep high (chi is vdd)"),
                     (IREF_LINE, "Iref bvdd iref 0 $ stress: asleep, the reference current 0")):
        hits = [i for i, ln in enumerate(lines) if ln.strip() == old]
        if len(hits) != 1:
            raise BenchError(f"stress: the lane's deck holds {len(hits)} lines {old!r}, one expected")
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def op_deck(run_dir: Path, stage: str, header: Path, netlist: Path, st: State, c: Corner,
            codes: Codes, name: str, core_op: dict | None = None, nodeset: dict | None = None,
            hold_latches: bool = False) -> Path:
    """The lane's deck of ``stage`` for state st: an operating point that prints every node
    (with hold_latches, the core seed deck's latch hold and release: benches.lane.core_pull_lines)."""
    deck, _ = lane.write_deck(run_dir, stage, header, netlist, st.planes(), st.symbols(), c, 0.0,
                              nodeset=nodeset, core_op=core_op, name=name, codes=codes,
                              hold_latches=hold_latches)
    text = deck.read_text()
    if stage == "full" and temp_sweep(c) is not None:
        text = control_temp_sweep(text, f"{name}.raw", c)
    elif stage == "full":
        text = control_op(text, f"{name}.txt")
    if st.asleep:
        text = asleep_text(text)
    deck.write_text(text)
    return deck


def run_state(run_dir: Path, header: Path, netlist: Path, st: State, c: Corner,
              codes: Codes) -> tuple[Path, dict, float]:
    """Seeds and the whole slice's operating point of one state: (deck, voltages, CPU s)."""
    name = f"stress_{st.name}"
    if st.asleep:
        # asleep the tails are off: the latches have no state to hold
        core_deck = op_deck(run_dir, "seed_core", header, netlist, st, c, codes, f"{name}_seed_core")
        cpu = lib.run_ngspice(core_deck, f"{name}_seed_core.txt")
        core = lane.read_op_print(run_dir / f"{name}_seed_core.txt")
    else:
        # awake the muxes' latches must hold the streams' state: the latch-holding deck, its
        # pulls released in a short transient (benches.lane.core_pull_lines), as the lane's.
        # With the hv leaves the core's own operating point at ss_cold failed gmin and source
        # stepping and ran 4.75 min in the transient op (stopped; docs/failures.md)
        core, cpu = lane.hold_seed(run_dir, header, netlist, st.planes(), st.symbols(), c, codes,
                                   f"{name}_seed_core")
    out_deck = op_deck(run_dir, "seed_out", header, netlist, st, c, codes, f"{name}_seed_out",
                       core_op=core)
    cpu += lib.run_ngspice(out_deck, f"{name}_seed_out.txt")
    out = lane.read_op_print(run_dir / f"{name}_seed_out.txt")
    deck = op_deck(run_dir, "full", header, netlist, st, c, codes, name,
                   nodeset=lane.whole_seed(core, out, c))
    if temp_sweep(c) is not None:
        cpu += lib.run_ngspice(deck, f"{name}.raw")
        temp, volts = lane.read_sweep_end(run_dir / f"{name}.raw", with_scale=True)
        if abs(temp - c.temp) > 1e-6:
            raise BenchError(f"stress {st.name}: the temperature sweep ended at {temp:g} C, not at "
                             f"the corner's {c.temp:g} C")
        if len(volts) < 2 or "pad_p" not in volts:
            raise BenchError(f"stress {st.name}: {name}.raw holds no node of the slice")
    else:
        cpu += lib.run_ngspice(deck, f"{name}.txt")
        try:
            volts = stress.read_op_file(run_dir / f"{name}.txt")
        except stress.StressError as e:
            raise BenchError(f"stress {st.name}: {e}") from None
    if not st.asleep:
        # the whole slice's answer must hold the streams' states too: at ss (working tree of
        # 6f8e46c) its true gmin stepping, after Newton failed from the seed, put the tap muxes'
        # holding latches and the data muxes' R2 and R3a in the other state (the taps' outputs
        # flipped, pads -489 mV in place of the state's level), which the pads' sign and size
        # alone (level_matches) let through
        lane.check_latch_states(volts, st.planes(), "the whole slice's")
    return deck, volts, cpu


def deck_files(deck: Path, header: Path) -> list[Path]:
    """The files a deck includes, the corner's header (the kit's models) left out."""
    out = []
    for ln in deck.read_text().splitlines():
        w = ln.split()
        if len(w) == 2 and w[0].lower() == ".include":
            p = Path(w[1])
            if p.resolve() == header.resolve():
                continue
            if not p.is_file():
                raise BenchError(f"stress: {deck.name} includes {p}, which is not a file")
            out.append(p)
    if not out:
        raise BenchError(f"stress: {deck.name} includes no netlist")
    return out


def deck_devices(deck: Path, header: Path) -> list[stress.Device]:
    """Every kit device of the deck, as ngspice expands it."""
    texts = [p.read_text(errors="replace") for p in deck_files(deck, header)] + [deck.read_text()]
    try:
        return stress.flatten(stress.parse_netlist(texts))
    except stress.StressError as e:
        raise BenchError(f"stress: {deck.name}: {e}") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--given-codes", metavar="Z,MC,LC,TC", default=None,
                    help="working runs only, never under signoff: these codes in place of the "
                         "corner's trained codes (e.g. a signoff run's, from its stderr)")
    ap.add_argument("--states", metavar="NAME,NAME", default=None,
                    help="working runs only, never under signoff: these states of STATES alone")
    args = ap.parse_args(argv)
    if args.states is not None and "SIGNOFF_DIR" in os.environ:
        raise BenchError("stress: --states is for working runs, never under signoff: the row "
                         "is judged over every state")
    states = STATES
    if args.states is not None:
        states = [st for st in STATES if st.name in args.states.split(",")]
        if not states or len(states) != len(args.states.split(",")):
            raise BenchError(f"stress: --states {args.states!r}: not names of "
                             f"{[st.name for st in STATES]}")
    if args.given_codes is not None and "SIGNOFF_DIR" in os.environ:
        raise BenchError("stress: --given-codes is for working runs, never under signoff: the row "
                         "is judged at the corner's trained codes")
    run_dir = lib.run_folder("stress", args.out)
    files = lib.signoff_files("stress")
    c = lib.corner_from_env()
    wall = time.time()
    if args.given_codes is None:
        codes, training, cpu_train = lane.trained_codes(run_dir, files.header, files.netlist, c)
        sys.stderr.write(f"stress {c.name}: trained codes z {codes.z} mc {codes.mc} lc {codes.lc} "
                         f"tc {codes.tc} (benches.lane.trained_codes: characterisation "
                         f"{cpu_train:.0f} s CPU, training {training.cycles} cycles)\n")
    else:
        try:
            z, mc, lc, tc = (int(x) for x in args.given_codes.split(","))
        except ValueError:
            raise BenchError(f"stress: --given-codes {args.given_codes!r} is not Z,MC,LC,TC") from None
        codes, cpu_train = Codes(z=z, mc=mc, lc=lc, tc=tc), 0.0
        sys.stderr.write(f"stress {c.name}: GIVEN codes z {codes.z} mc {codes.mc} lc {codes.lc} "
                         f"tc {codes.tc}, not the corner's trained codes (--given-codes)\n")
    cpu_ops = 0.0
    devices = None
    results = {}
    for st in states:
        deck, volts, cpu = run_state(run_dir, files.header, files.netlist, st, c, codes)
        cpu_ops += cpu
        if devices is None:
            devices = deck_devices(deck, files.header)
        try:
            lv = stress.lv_stresses(devices, volts)
            hbt = stress.worst_hbt(devices, volts)
            pad = stress.net_voltage(volts, "pad_p") - stress.net_voltage(volts, "pad_n")
        except stress.StressError as e:
            raise BenchError(f"stress {st.name}: {e}") from None
        if not lv:
            raise BenchError("stress: no sg13_lv device in the deck")
        if not st.asleep and not level_matches(st.msb, st.lsb, pad):
            raise BenchError(f"stress {st.name}: the pads sit at {pad * 1e3:+.1f} mV, not the "
                             f"static level of streams {st.msb}{st.lsb} (sign of the MSB, at least "
                             f"{LEVEL_MIN_V * 1e3:.0f} mV): the operating point is not that state")
        results[st.name] = (st, lv, hbt, pad, cpu)

    over_lines = []
    for name, (st, lv, hbt, pad, cpu) in results.items():
        over = [p for p in lv if p.magnitude > LV_LIMIT_V]
        sys.stderr.write(f"stress {c.name} {name}: pads {pad * 1e3:+.1f} mV; worst sg13_lv "
                         f"{lv[0].describe()}; worst V_CE {hbt.vce.describe()}; worst V_EB "
                         f"{hbt.veb.describe()}; {len(over)} sg13_lv devices over "
                         f"{LV_LIMIT_V} V; ngspice {cpu:.1f} s CPU\n")
        for p in over:
            over_lines.append(f"{name} {abs(p.volts):.3f} {p.describe()}")
    (run_dir / "stress_over.txt").write_text(
        f"# stress bench, corner {c.name}, commit {lib.commit_id()}: every sg13_lv device over "
        f"{LV_LIMIT_V} V, by state (state, |V|, device, pair)\n" + "".join(l + "\n" for l in over_lines))
    for ln in over_lines:
        sys.stderr.write(f"stress {c.name} over: {ln}\n")

    def worst(states, pick):
        return max((pick(results[s.name]) for s in states), key=lambda p: p.volts)

    awake = [s for s in states if not s.asleep]
    asleep = [s for s in states if s.asleep]
    lv_all = max((r[1][0] for r in results.values()), key=lambda p: p.magnitude)
    lv_awake = max((results[s.name][1][0] for s in awake), key=lambda p: p.magnitude) if awake else None
    lv_asleep = max((results[s.name][1][0] for s in asleep), key=lambda p: p.magnitude) if asleep else None
    vce = worst(states, lambda r: r[2].vce)
    veb = worst(states, lambda r: r[2].veb)
    over_devices = {ln.split()[2] for ln in over_lines}
    print(f"lv_max_v = {lv_all.magnitude:.4f}")
    if lv_awake is not None:
        print(f"lv_max_awake_v = {lv_awake.magnitude:.4f}")
    if lv_asleep is not None:
        print(f"lv_max_asleep_v = {lv_asleep.magnitude:.4f}")
    print(f"lv_over_count = {len(over_devices)}")
    print(f"hv_max_v = {vce.volts:.4f}")
    print(f"hbt_vbe_rev_max_v = {veb.volts:.4f}")
    print(f"cpu_s = {cpu_train + cpu_ops:.1f}")
    sys.stderr.write(f"stress {c.name}: lv_max_v {lv_all.describe()}; hv_max_v {vce.describe()}; "
                     f"hbt_vbe_rev_max_v {veb.describe()}; {len(devices)} kit devices; CPU: "
                     f"training's characterisation {cpu_train:.0f} s, operating points "
                     f"{cpu_ops:.0f} s; {time.time() - wall:.0f} s wall\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
