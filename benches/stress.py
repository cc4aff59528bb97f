"""The stress bench: the largest voltage across any device of the whole slice, in every supply state.

Serves the command bench ``stress`` of signoff/trimlevel.toml (rows lv_stress, hbt_vce_on,
hbt_vcb). Static points only, of the whole slice: tx_slice as the lane deck holds it
(blocks/tx_slice.spice, so that a block added to the slice is held too; signoff's cells, the
extracted tx_drv among them), with the lane's bench sources and bench receiver
(benches/lane.py write_deck), on ideal supplies (STRESS_PACKAGE: the die at the corner's
supplies, no drop in a package), the channel's DC path in the channel's place (channel_dc). No
seed deck and no seeded operating point of parts of the slice: every state starts as the lane
does (benches/startup.py), and its operating point is found by Newton from where that start
settles. The devices are found in the netlist as ngspice expands it (tl.stress), so a circuit
change needs no change here.

The ratings (tl.stress's docstring gives them in full): 1.32 V is the project's margin under the
kit's 1.6 V limit for sg13_lv (the SG13G2 process specification, sections 2.1 and 2.2, rate
|VGS| to 1.65 V at 125 C and BVDSS at 2.0 V minimum). The npn13G2 (section 3.1): BVCEO 1.4 V
minimum, 1.6 V target (open base), BVCBO 3.8 V minimum, and the model card's 1.6 V largest VCE
for operation; so the VCE of a conducting HBT is held to 1.6 V (row hbt_vce_on) and every HBT's
VCB to 3.0 V (row hbt_vcb, the minimum BVCBO less a fifth), while an off HBT's VCE (with its
emitter on an off tail, BVCBO's configuration) is printed only. The sg13_hv MOS devices: the
process specification, sections 2.4 and 2.5, rates 3.3 V for L at least 0.6 um (NMOS) and
0.5 um (PMOS), while the design uses L of 0.45 to 0.5 um: their largest terminal voltage is
printed (hv_mos_max_v), no row judges it.

Steps, each in the run folder ($SIGNOFF_DIR, or --out):
 1. The corner's trained codes, as the lane bench finds them (benches.lane.trained_codes: the
    characterisation's plant at this corner, then the logic's training on it from reset).
 2. The start-up's targets at the corner and a state's codes: awake, startup.bias_targets (the
    bias path's operating point, sleep low and iref 100 uA), at the trained codes and at the
    reset codes (reset_00); asleep, the same deck with sleep high and iref 0 (asleep_targets):
    the holds then start every bias node where the asleep bias path puts it (most at a rail,
    through the sleep switches) rather than pull it to an awake value that the release would
    leave to drift back by leakage. The channel's DC resistance a side (channel_dc: one op of the
    channel alone).
 3. For each state, the settle (settle_deck): the lane's deck with the start-up (supplies and
    bench sources ramped, bias holds released by 6.5 ns; uic, no operating point), its bench
    sources held static (the selector phases and plane streams at their t = 0 and state values,
    the clocks at their t = 0 values but for CLOCK_PERIODS periods after the ramp, which write
    the holding latches), sleep, iref and the supplies as the state wants (state_text), run
    under trap and KLU (its step capped through the start by a grid of breakpoints,
    step_grid_lines) to SETTLE_S at a ceiling of SETTLE_MAX_STEP_S, or, in a state without holds,
    under gear and without the grid (start_grid; under trap with the grid again if that fails:
    SHORT_METHODS) to SHORT_SETTLE_S at SHORT_MAX_STEP_S (settle_options, settle_times), its end
    recorded. Where the slice is
    driven (State.driven: both supplies up, sleep low, the reference on) every mux latch must be
    on its stream's state there (check_latch_states).
 4. The state's point: the whole slice's DC operating point, by Newton from the settle's end
    (op_deck: every node seeded, every HBT's collector current saved; above 27 C by a
    temperature sweep from 27 C, temp_sweep; nobias_00 by a sweep from 27 C at every corner,
    vcc0_11 from -20 C: State.op_from_c, op_start_c says why); ngspice's fallbacks are off
    (OP_OPTIONS, OP_OPTRAN: no gmin or source stepping, no transient op), so a point that
    Newton alone does not give stops the bench at once, in every state. Driven, its latches must
    be on the streams' states and its pads at the state's static level (level_matches).
 5. The devices: the deck read as ngspice expands it (its .include files but the corner's
    header; tl.stress), every kit device with its terminals' nets and its m; each state's
    voltages and HBT currents from its operating point.

The states (STATES; the supply states run first):
  awake_DM_DL   both up, sleep low, iref 100 uA, in data (sel 0, swap 0, cmp_clk low: the lane's
                sources), the trained codes, every MSB plane stream held at DM and every LSB plane
                stream at DL (0 or vdd): the four static levels, taps alike
  asleep_DM_DL  the same with sleep high and iref 0 (every bias current 0), the codes retained,
                the data held: asleep_00 and asleep_11
  vdd0          vcc up, vdd at 0, and with it every vdd-domain input: sleep, every code bit (the
                code high chi at 0), the selector phases, the plane streams, sel, swap, cmp_clk;
                the reference absent (iref 0): a vdd-domain reference (the lane's is from the
                bench's vdd) dies with vdd
  vdd0_iref     the same with the reference's 100 uA into iref: a reference of a supply of its
                own, still there; which of the two is worse depends on the circuit (with the
                current present the reference diode conducts and tx_bias's NMOS side is biased
                while its vdd side is dead), so both are held
  vcc0_11       vdd up, vcc at 0, and with it every vcc-domain bench source (bvcc, the clocks and
                their common mode); sleep low, iref 100 uA, the trained codes (a host that loses
                vcc keeps its logic and codes), every plane stream at vdd (every gate that the
                streams reach at vdd against the dead vcc-domain nodes)
  nobias_00     both up, sleep low, iref open (no current, and the bench's 1 Meg from the pin
                taken to vss: REF_R_LINE), the trained codes, the streams 0: a reference lost
                after training, every tail off while the sleep switches are not
  reset_00      both up, sleep low, iref 100 uA, the logic's reset state at the pins
                (RESET_CODES: z 16, mc 32, lc 32, tc 0; every plane stream 0; sel, swap, cmp_clk
                0): the sequencer's bias step after reset, where sleep has fallen and the codes
                are still their reset values (rtl/; tests/test_stress_bench.py reads them in
                Icarus); driven, so its latches and pads are checked as awake
The states without holds (vdd0, vdd0_iref, vcc0_11, nobias_00): the holds' targets are an awake
bias path's operating point, which is no state of a slice whose bias is missing or unpowered;
held there through the ramp its bias nodes and tx_drv's level shifters would start where this
slice cannot be. They start as a plain power-up (every node at 0 V, the supplies that the state
has ramped, uic): a transient from the exact solution at t = 0 converges step by step by
construction where an op from a guess need not, and Newton from its end (at 1 ms, at a 10 us
ceiling, under gear: settle_times says why) finds the nodes that leakage alone holds (nobias_00
and vcc0_11 through a temperature sweep from where Newton converges: op_start_c).

Why the operating point and not the settle's end: a node that only off devices hold reaches its
DC value by leakage alone, over milliseconds to seconds at -20 C (asleep, tx_c2c's emitters on
their off tails, the mux latches', tx_sel4's and the clock buffers' tails; awake, tx_sense's off
switches' inner nodes), which no transient of the slice covers cheaply; from a settle long
enough for its other nodes (the HBTs' self-heating settles in tens of ns), Newton finds them.
How near the two are (stated on stderr for every state, describe_nearness; `signoff sim` runs of
a9a7b35 at the four corners): awake, the worst pair's voltage equal to 0.01 mV, no terminal net of
a measured device more than 0.3 mV apart, the HBTs' thermal nodes within 0.004 K; asleep, the
worst pair 1.6 to 1.7 mV apart at tt and ss (tx_c2c's bleed on its tail, still settling), a
terminal net up to 2.7 mV (tt) and 4.3 mV (ff) apart, and at ss_cold tx_sel4's off tails 225 to
231 mV apart. Against the bench of before (seed decks, its op by Newton or gmin stepping) the
operating points agree within 0.01 mV on every terminal net awake and asleep at tt, ss and ff;
docs/cpu.md, the stress bench on the start-up, says where they do not.

Figures (the worst over every state, the first of equal ones in STATES' order):
  lv_max_v            the largest voltage between any two terminals (g-d, g-s, d-s and each to
                      the bulk) of any sg13_lv device (row lv_stress, 1.32 V: the project's
                      margin under the kit's 1.6 V limit for sg13_lv)
  lv_max_awake_v, lv_max_asleep_v, lv_max_supply_v   the same over the awake, the asleep, the
                      supply states; lv_max_<state>_v each supply state's own
  lv_over_count       sg13_lv devices over LV_LIMIT_V in any state
  hbt_vce_on_max_v    the largest V_CE of any conducting npn13G2 (its collector current at least
                      tl.stress.HBT_ON_A, 1 uA, a cell: one of the instance's m; row hbt_vce_on)
  hbt_vcb_max_v       the largest collector-base voltage V_CB of any npn13G2 (row hbt_vcb)
  hbt_vce_max_v       the largest V_CE of any npn13G2, conducting or not (no row; hv_max_v before)
  hbt_vbe_rev_max_v   the HBTs' largest reverse base-emitter voltage V_EB (signed: below 0
                      when every base-emitter junction is forward or zero biased)
  hv_mos_max_v        the largest voltage between any two terminals of any sg13_hv MOS device
                      (no row: the ratings above)
  cpu_<state>_s       CPU seconds of each state's settle and op
  cpu_s               CPU seconds of the training's characterisation and of every deck here
                      (`signoff sim ... stress` runs of c3da352: 1280.0 s at tt, 1451.0 ss, 1241.7
                      ff, 1299.2 ss_cold, every state run; 2100.2, 2472.1, 1613.0 and none in
                      the clean-clone CI run of 2e442fa; docs/cpu.md, the stress bench's CPU
                      lever by lever)
On stderr: each state's supplies, sleep, reference, codes and streams, its differential pad
level and CPU; its worst sg13_lv device and pair; how many HBTs conduct, the worst V_CE of a
conducting HBT (with its cell current), the worst V_CE, V_CB and V_EB, each with its device;
the worst sg13_hv device; its op's iterations and how near the settle's end was; every sg13_lv
device over LV_LIMIT_V in each state (also in stress_over.txt in the run folder); then each
figure's state and device, and the CPU of the training, the operating points and the whole.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import characterise, lane, lib, startup
from benches.lib import UI_S, BenchError, Codes, Corner
from tl import stress

LV_LIMIT_V = 1.32                    # the row's limit: a margin under the kit's 1.6 V limit for sg13_lv
ALL_ONES = (1 << 32) - 1
STRESS_PACKAGE = False               # ideal supplies at the die (the corner's supplies), as before the start-up
TNOM_C = 27.0                        # the kit's models' nominal temperature (their tnom)
COLD_C = -20.0                       # the coldest corners' temperature (ff, ss_cold): vcc0_11's op starts there


# nobias_00 (every tail off, iref open: nodes that leakage alone holds) sweeps in steps of at most
# NOBIAS_STEP_MAX_C. At ff on the differential tx_sense (the clean-clone CI runs of 371c5eb and
# 4b7751c) its sweep from 27 C converged at 27 C and failed at the next point, 17.6 C, with "the
# temperature limiting function received NaN" at the HBTs, under gear and under trap; the same
# deck with each point's iteration limit at 300 (itl2, ngspice's 50 by default, OP_OPTIONS) still
# failed there (621 iterations), and with that limit and steps of 4.7 C went to -20 C in 11 points
# and 80 iterations (20 s of CPU; working runs of the CI run's deck).
NOBIAS_STEP_MAX_C = 5.0


@dataclass(frozen=True)
class State:
    """One supply state of the stress bench: which supplies are up, sleep, the reference, the
    codes, the plane streams (every MSB stream at msb, every LSB one at lsb) and the start-up's
    bias holds. ``kind``: awake (in data), asleep, or supply (a supply or the bias missing, or the
    logic's reset state)."""
    name: str
    kind: str
    msb: int
    lsb: int
    sleep: bool = False              # the sleep pin high (through 1 kohm to vdd), else to 0
    iref: str = "on"                 # on: 100 uA; off: 0 (the bench's 1 Meg kept); open: 0, the pin's 1 Meg to vss
    vdd: bool = True                 # vdd up (else vdd, and every vdd-domain bench source, at 0)
    vcc: bool = True                 # vcc up (else vcc, and every vcc-domain bench source, at 0)
    codes: str = "trained"           # trained: the corner's trained codes; reset: RESET_CODES
    holds: str = "awake"             # the start-up's bias holds: awake or asleep targets, or none
    op_from_c: float | None = None   # the op's temperature sweep starts here (op_start_c); None: as every state
    op_step_max_c: float | None = None   # its steps at most this (temp_sweep); None: TEMP_STEP_MAX_C

    @property
    def asleep(self) -> bool:
        return self.sleep

    @property
    def driven(self) -> bool:
        """Both supplies up, sleep low, the reference on: the mux latches must hold their
        streams' states and the pads sit at the streams' static level (the awake checks)."""
        return self.vdd and self.vcc and not self.sleep and self.iref == "on"

    def planes(self) -> list[tuple[int, int]]:
        """Two plane cycles, every MSB stream at msb and every LSB stream at lsb."""
        word = (ALL_ONES * self.msb, ALL_ONES * self.lsb)
        return [word, word]

    def symbols(self) -> np.ndarray:
        return np.full(8, 2 * self.msb + self.lsb)


def awake(msb: int, lsb: int) -> State:
    return State(f"awake_{msb}{lsb}", "awake", msb, lsb)


def asleep(msb: int, lsb: int) -> State:
    return State(f"asleep_{msb}{lsb}", "asleep", msb, lsb, sleep=True, iref="off", holds="asleep")


# The logic's reset state at the pins (rtl/): tl_zcal's z and tl_ltrim's mc, lc at mid-scale
# (MID), tc 0 (tl_top: 0 from reset to the tap step), every plane stream 0 (tl_gray's m, l),
# sel, swap and cmp_clk 0; sleep is high in reset and falls at the sequencer's bias step, where
# the codes are still these (tb/reset/tb_reset.sv's table: BIAS, sleep 0, tc 0, m and l 0).
# tests/test_stress_bench.py reads them from tl_top in Icarus.
RESET_CODES = Codes(z=16, mc=32, lc=32, tc=0)

# The states (benches/stress.py's docstring says why each is as it is):
#  awake, the four static levels; asleep, every stream low and every stream high: with the
#  tails off the CML nodes do not depend on the data, and the CMOS selectors and the
#  converters' input switches see both values of every stream;
#  vdd0, vdd0_iref: vcc up, vdd at 0, every vdd-domain input at 0 (sleep, codes, phases,
#  streams, the calibration inputs), the reference absent (vdd0) and present (vdd0_iref);
#  vcc0_11: vdd up, vcc at 0 (the clocks' sources at 0), sleep low, the reference on, the
#  trained codes, every stream high;
#  nobias_00: both up, sleep low, iref open, the trained codes, the streams 0;
#  reset_00: both up, sleep low, the reference on, the logic's reset state (RESET_CODES,
#  every stream 0).
SUPPLY_STATES = [
    State("vdd0", "supply", 0, 0, iref="off", vdd=False, holds="none"),
    State("vdd0_iref", "supply", 0, 0, iref="on", vdd=False, holds="none"),
    State("vcc0_11", "supply", 1, 1, vcc=False, holds="none", op_from_c=COLD_C),
    State("nobias_00", "supply", 0, 0, iref="open", holds="none", op_from_c=TNOM_C,
          op_step_max_c=NOBIAS_STEP_MAX_C),
    State("reset_00", "supply", 0, 0, codes="reset"),
]
# The supply states run first: the awake and asleep states' path is the proven one, so a state
# that stops the bench stops it early.
STATES = (SUPPLY_STATES + [awake(msb, lsb) for msb in (0, 1) for lsb in (0, 1)]
          + [asleep(0, 0), asleep(1, 1)])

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


# Awake, every CML latch of the four tx_mux4 must hold its stream's state: the state's streams
# are all at the plane's bit (every MSB stream at msb, every LSB one at lsb), so each latch of
# the MSB muxes (xmuxm, xmuxtm) sits with its _p side high when msb is 1, and alike for the LSB
# muxes. A latch at its balance (both sides equal), or in the other state, is not the state's
# point, and its stress is not the state's.
def wanted_latches(st: State, instance: str = "xtx") -> dict:
    """Each mux latch's wanted state in state st (1: its _p side high), by its node prefix."""
    out = {}
    for name in startup.latch_names(instance):
        plane, _ = startup.MUX_STREAMS[name.split(".")[-2]]
        out[name] = st.msb if plane == "m" else st.lsb
    return out


def check_latch_states(volts: dict, st: State, record: str) -> None:
    """Stops the bench unless every mux latch of ``volts`` (``record`` names it in the message)
    sits at its wanted state (wanted_latches): v(_p) - v(_n) at least lane.LATCH_STATE_MIN_V with
    the sign of its plane's bit."""
    wrong = []
    for latch, bit in wanted_latches(st).items():
        try:
            diff = volts[f"{latch}_p"] - volts[f"{latch}_n"]
        except KeyError:
            raise BenchError(f"stress {st.name}: {record} holds no {latch}_p or {latch}_n") from None
        if abs(diff) < lane.LATCH_STATE_MIN_V or (diff > 0) != bool(bit):
            wrong.append(f"{latch} {diff * 1e3:+.1f} mV (stream {bit})")
    if wrong:
        raise BenchError(f"stress {st.name}: {record} is not on the latches' states: "
                         f"{len(wrong)} of {len(wanted_latches(st))} wrong: " + ", ".join(wrong[:12]))


def control_section(text: str, commands: list[str]) -> str:
    """The deck with its control section's commands replaced by ``commands`` (and ``quit``)."""
    a, b = text.find("\n.control\n"), text.find("\n.endc\n")
    if a < 0 or b < a:
        raise BenchError("stress: the lane's deck has no .control ... .endc section")
    return text[:a] + "\n.control\n" + "\n".join(commands + ["quit"]) + text[b:]


def control_op(text: str, record: str) -> str:
    """The deck with its control section replaced by an operating point and ``print all``."""
    return control_section(text, ["set numdgt=10", "op", f"print all > {record}"])


def replace_lines(text: str, pairs, what: str) -> str:
    """``text`` with the one line equal to ``old`` (stripped) replaced by ``new``, for each (old,
    new) of ``pairs``; a line found other than once stops the bench (``what`` names the deck)."""
    lines = text.splitlines()
    for old, new in pairs:
        hits = [i for i, ln in enumerate(lines) if ln.strip() == old]
        if len(hits) != 1:
            raise BenchError(f"stress: {what} holds {len(hits)} lines {old!r}, one expected")
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def asleep_text(text: str) -> str:
    """The deck with sleep high and the reference current 0 (SLEEP_LINE, IREF_LINE replaced): an
    asleep state's edits (state_text)."""
    return state_text(text, asleep(0, 0), "op")


# The reference's line with iref open: no current, and the bench's 1 Meg across the source
# (to bvdd, which would feed 0.6 uA into the pin) taken to vss instead: an open pin with a
# leakage to ground, so that no bias current at all reaches tx_bias.
REF_R_LINE = "Rref bvdd iref 1Meg"


def supply_lines(st: State, deck: str) -> dict:
    """The bench's source lines that state st replaces (by the source's name, replace_sources),
    for the settle deck (deck 'settle': its supplies and logic sources ramped, the clocks on the
    start-up's common mode su_ckcm) or the op deck ('op'). vdd at 0: the IP's vdd, the bench's
    bvdd, the code high chi (every code bit then at 0), the eight selector phases and every plane
    stream at 0 (the state's streams are 0, checked); vcc at 0: the IP's vcc, the bench's bvcc, the
    four clock sources (and in the settle their common mode) at 0."""
    if deck not in ("settle", "op"):
        raise BenchError(f"stress: no deck {deck!r}")
    out = {}
    if not st.vdd:
        if st.msb or st.lsb:
            raise BenchError(f"stress {st.name}: vdd at 0 with streams {st.msb}{st.lsb}: its streams are vdd's")
        out["Vvdd"] = "Vvdd vdd_ip 0 0 $ stress: vdd at 0"
        out["Vbvdd"] = "Vbvdd bvdd 0 0 $ stress: vdd at 0, the bench's vdd-domain sources with it"
        out["Vchi"] = "Vchi chi 0 0 $ stress: vdd at 0, every code bit at 0"
        for k in range(8):
            out[f"Vs{k}"] = f"Vs{k} s{k}_s 0 0 $ stress: vdd at 0"
    if not st.vcc:
        out["Vvcc"] = "Vvcc vcc_ip 0 0 $ stress: vcc at 0"
        out["Vbvcc"] = "Vbvcc bvcc 0 0 $ stress: vcc at 0"
        if deck == "settle":
            out["Vsu_ckcm"] = f"Vsu_ckcm {startup.CLOCK_CM_NET} 0 0 $ stress: vcc at 0, the clocks' common mode 0"
        for name in ("cki", "ckq"):
            for side in ("p", "n"):
                out[f"V{name}_{side}"] = f"V{name}_{side} {name}_s{side} 0 0 $ stress: vcc at 0, the clocks at 0"
    return out


def state_text(text: str, st: State, deck: str) -> str:
    """The deck (settle or op, as lane.write_deck wrote it and the bench's own edits) in state
    st: sleep high when asleep; the reference's current 0 unless on, its 1 Meg to vss when open
    (REF_R_LINE); the supplies' edits (supply_lines)."""
    if st.iref not in ("on", "off", "open"):
        raise BenchError(f"stress {st.name}: iref {st.iref!r}")
    pairs = []
    if st.sleep:
        pairs.append((SLEEP_LINE, "Rsleep sleep chi 1k $ stress: sleep high (chi is vdd)"))
    if st.iref != "on":
        pairs.append((IREF_LINE, "Iref bvdd iref 0 $ stress: the reference current 0"))
    if st.iref == "open":
        pairs.append((REF_R_LINE, "Rref iref 0 1Meg $ stress: iref open, its 1 Meg to vss (benches/stress.py REF_R_LINE)"))
    if pairs:
        text = replace_lines(text, pairs, "the deck")
    lines = supply_lines(st, deck)
    return replace_sources(text, lines) if lines else text


HOLD_PREFIX = "Bsu_xtx_"             # the bias holds of slice instance xtx (startup.hold_lines)


def without_holds(text: str) -> str:
    """The settle deck without the start-up's bias holds (every line of HOLD_PREFIX, and their
    comment): for the states whose bias is absent or unpowered, where the holds' targets (an
    awake bias path's operating point) are no state of the slice. A deck with no hold stops the
    bench."""
    lines = text.splitlines()
    keep = [ln for ln in lines if not ln.startswith(HOLD_PREFIX)]
    if len(keep) == len(lines):
        raise BenchError("stress: the settle deck holds no bias hold to take out")
    keep = ["* --- stress: no bias holds in this state (benches/stress.py without_holds)"
            if ln.startswith("* --- start-up aid: the bias holds of xtx") else ln for ln in keep]
    return "\n".join(keep) + "\n"


# ---------------------------------------------------------------- the start's targets asleep

# startup.bias_deck's lines that sleep changes (its codes' source resistance is
# lib.CODE_SOURCE_OHM): sleep through it to 0, the reference current of 100 uA.
BIAS_SLEEP_LINE = f"Rsleep sleep 0 {lib.CODE_SOURCE_OHM}"
BIAS_IREF_LINE = "Iref bvdd iref 100u"


def asleep_bias_text(text: str) -> str:
    """startup.bias_deck's deck asleep: sleep through its source resistance to chi (vdd), the
    reference current 0."""
    return replace_lines(text, ((BIAS_SLEEP_LINE, f"Rsleep sleep chi {lib.CODE_SOURCE_OHM} $ stress: asleep"),
                                (BIAS_IREF_LINE, "Iref bvdd iref 0 $ stress: asleep, the reference current 0")),
                         "the bias deck")


def asleep_targets(run_dir: Path, header: Path, netlist: Path, c: Corner, codes: Codes,
                   name: str = "stress_bias_asleep") -> startup.Targets:
    """The holds' targets asleep: startup.bias_deck (the bias path alone at the corner and
    codes) with sleep high and iref 0 (asleep_bias_text), its three operating points read as
    startup.bias_targets reads them."""
    deck = startup.bias_deck(run_dir, header, netlist, c, codes, name)
    deck.write_text(asleep_bias_text(deck.read_text()))
    records = [f"{name}_0.txt", f"{name}_vcc.txt", f"{name}_vdd.txt"]
    cpu = lib.run_ngspice(deck, records)
    recs = [startup.read_print(run_dir / r) for r in records]
    return startup.targets_from_records(*recs, c, cpu_s=cpu)


# ---------------------------------------------------------------- the static deck

# The state's static deck: the lane's deck with the start-up (lane.write_deck with start, on
# ideal supplies), its bench sources held static. The selector phases at their t = 0 values
# (slot 7 open: s7 at vdd, ramped with the supplies, the others at 0) and the plane streams at
# the state's values (ramped: two equal plane cycles, so their PWL has no edge). The
# quarter-rate clocks stay at their t = 0 values (ci and cq low) but for CLOCK_PERIODS periods
# once the supplies' ramp has ended: a CML latch whose clock holds it from t = 0 (R2, R3a and R3
# of the data muxes, R1, R2 and R3a of the tap muxes) has never been open and holds no state of
# its stream, only its balance or whatever the ramp leaves; a few periods with the bias held at
# its targets write every latch with its stream's bit (every stream of a plane is at the
# plane's bit, so whichever slot a latch last took, its state is the plane's bit).
CLOCK_PERIODS = 3                    # quarter-rate periods run after the ramp
CLOCK_EDGE_S = 25e-12                # as the lane's clocks


def clock_points(t_first_s: float, periods: int, low: float, high: float) -> list[tuple[float, float]]:
    """A quarter-rate clock as PWL corners (t s, v): ``low`` from t = 0, then ``periods``
    periods rising (50 % point) at t_first_s + k T4 and falling 2 UI later, edges CLOCK_EDGE_S,
    then ``low`` again."""
    h = CLOCK_EDGE_S / 2
    if t_first_s - h <= 0 or periods < 1:
        raise BenchError(f"stress: {periods} clock periods from {t_first_s * 1e12:.1f} ps")
    pts = [(0.0, low)]
    for k in range(periods):
        t_r = t_first_s + k * lib.T4_S
        t_f = t_r + 2 * UI_S
        pts += [(t_r - h, low), (t_r + h, high), (t_f - h, high), (t_f + h, low)]
    return pts


def first_clock_edge_s(t_ci_s: float, after_s: float = startup.RAMP_S) -> float:
    """ci's first rising edge (50 % point) of the lane's grid (t_ci_s + k T4) whose edge starts
    after ``after_s`` (s): the clocks' first period once the supplies are up."""
    k = max(0, math.ceil((after_s + CLOCK_EDGE_S / 2 - t_ci_s) / lib.T4_S))
    return t_ci_s + k * lib.T4_S


def static_clock_lines(t_ci_s: float, periods: int = CLOCK_PERIODS) -> list[str]:
    """The four clock sources (on the start-up's ramped common mode, startup.CLOCK_CM_NET, with
    the lane's 0.3 V swing on it: bench_sources with ramp): ci ``periods`` periods from the lane's
    first edge after the ramp (first_clock_edge_s; t_ci_s is the lane's first ci edge), cq one
    UI later, each at its t = 0 value (the _p side low) before and after."""
    t0 = first_clock_edge_s(t_ci_s)
    out = []
    for name, t in (("cki", t0), ("ckq", t0 + UI_S)):
        p = clock_points(t, periods, -0.15, 0.15)
        for side, pts in (("p", p), ("n", [(t, -v) for t, v in p])):
            out.append(f"V{name}_{side} {name}_s{side} {startup.CLOCK_CM_NET} {startup.pwl_text(pts)}"
                       f" $ stress: {periods} periods, then held at its t = 0 value from "
                       f"{pts[-1][0] * 1e9:.3f} ns")
    return out


def static_phase_lines(c: Corner) -> list[str]:
    """The eight selector phases at their t = 0 values: s7 at vdd (ramped), the others 0."""
    return [f"Vs{k} s{k}_s 0 " + (startup.ramp_pwl(c.vdd) if k == 7 else "0")
            + " $ stress: held at its t = 0 value" for k in range(8)]


def replace_sources(text: str, lines_by_name: dict) -> str:
    """The deck with each source line named (its first word, e.g. Vcki_p) replaced by the given
    line; a name that the deck holds other than once stops the bench."""
    lines = text.splitlines()
    for name, new in lines_by_name.items():
        hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [name]]
        if len(hits) != 1:
            raise BenchError(f"stress: the deck holds {len(hits)} lines of source {name}, one expected")
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def static_sources(text: str, c: Corner, t_ci_s: float) -> str:
    """The lane's deck with the start-up, its clocks and phases held (static_clock_lines,
    static_phase_lines)."""
    new = {ln.split()[0]: ln for ln in static_clock_lines(t_ci_s) + static_phase_lines(c)}
    return replace_sources(text, new)


# The channel at DC. Its lossless lines (channel/channel.spice: two T lines of td 0.6 ns) hold a
# transient's step to about twice their delay, 1.2 ns, ringing by 11 mV from point to point
# (a working settle of awake_00 at tt with the channel: 1.2 ns steps from 0.5 to 1 us), so a
# settle of seconds could not take the steps it needs. At DC the channel is a series resistance
# a side (its inductors short, its capacitors open, its lines a through path; no DC path to
# ground, which characterise.read_channel_dc checks to 1 ppm), found by one op of the channel
# alone (characterise.write_channel_dc_deck, as the characterisation's static deck uses it):
# that resistance stands for it, with the bench receiver behind it, and the state's DC point is
# the same. The start-up's .ic lines are on the channel's capacitor nodes and the receiver's
# (startup.Start.channel_lines): the channel's nodes are gone, and the receiver now sits on the
# pads through 1.4 ohm, so they go too (every node then starts at 0 V, the pads' too: with the
# receiver's .ic at the pads' later voltage kept, 1.7 A through that 1.4 ohm at t = 0 cut
# ngspice's first step below its least step at ss_cold, asleep_00, working run of dc487c4).
def channel_dc(run_dir: Path) -> tuple[tuple[float, float], float]:
    """The channel's DC resistance a side (ohm) and the CPU s of its op."""
    deck = characterise.write_channel_dc_deck(run_dir)
    cpu = lib.run_ngspice(deck, "char_chdc.txt")
    return characterise.read_channel_dc(run_dir / "char_chdc.txt"), cpu


def channel_dc_text(text: str, ohms: tuple[float, float]) -> str:
    """The deck with the channel (lib.channel_receiver_lines: its .include and instance xch)
    replaced by its DC resistances (pad_p to rx_p, pad_n to rx_n) and the start-up's .ic lines,
    which name only the channel's and the receiver's nodes, left out. A deck without that
    channel, or an .ic on any other node, stops the bench."""
    rx = lib.channel_receiver_lines()
    if [ln.split()[0] for ln in rx[:3]] != [".include", "*", "xch"]:
        raise BenchError("stress: channel_receiver_lines is not include, comment, channel: its DC "
                         "path cannot stand in")
    lines = text.splitlines()
    for old in (rx[0], rx[2]):
        if sum(1 for ln in lines if ln == old) != 1:
            raise BenchError(f"stress: the deck holds the line {old!r} other than once")
    other = [n for n in startup.ic_nodes(lines) if not n.lower().startswith(("xch.", "rx_"))]
    if other:
        raise BenchError(f"stress: an .ic on a node that is neither the channel's nor the "
                         f"receiver's: {', '.join(other[:4])}")
    rp, rn = ohms
    out = []
    for ln in lines:
        if ln == rx[0] or ln.split()[:1] == [".ic"]:
            continue
        if ln == rx[2]:
            out += ["* --- the channel's DC path (benches/stress.py channel_dc: char_chdc.sp)",
                    f"Rchdc_p pad_p rx_p {rp:.9g}", f"Rchdc_n pad_n rx_n {rn:.9g}"]
            continue
        out.append(ln)
    if any("xch." in ln.lower() for ln in out if not ln.startswith("*")):
        raise BenchError("stress: a line of the deck still names a node of the channel")
    return "\n".join(out) + "\n"


# The settle: after the start-up's aids are released (benches/startup.py released_by_s, 6.5 ns
# without the package) and the clocks stopped, nothing in the deck switches, and the transient
# runs on to SETTLE_S under trap, as the lane's (SETTLE_OPTIONS), with a step ceiling of
# SETTLE_MAX_STEP_S, writing every node from SETTLE_RECORD_S on (ASCII raw). Its end seeds the
# operating point (op_deck), and Newton converges from it only once the nodes held by off
# devices alone have come near their DC values by leakage: asleep_00 at tt (working runs,
# dc487c4) had tx_c2c's emitters en at 1.707 V at 40 ns against 1.202 V at DC, and from there
# the op failed Newton and fell to gmin stepping, while from the settle's end at 1 ms (en at DC
# to 0.1 mV) it converged in 14 iterations; at ss_cold the mux latches' tails were still 169 mV
# from DC at 100 ms, and from there Newton converged in 36 iterations. ngspice's least step is
# 1e-11 of the ceiling: with 0.1 s it cut the start's steps below it, with 1 ms it did not.
# The start itself wants small steps: with that ceiling awake_01 stopped 1.6 to 2.4 ns into the
# ramp at tt, ss and ff ("timestep too small" at tx_drv's x141, under gear and under trap, KLU
# and Sparse 1.3; signoff sim runs of de1cd9d); with steps held under 50 ps awake_00 at ss
# stopped 2.6 ns in (adca323), under 20 ps to 3 ns awake_10 at ss 2.6 ns in (fe994db), under
# 10 ps to 4 ns it went through (99 s of CPU for its settle; under 5 ps, 177 s). A source of its
# own (step_grid_lines: on a node of its own, loading nothing) puts a PWL corner every step of
# START_GRID, each a breakpoint that ngspice's step lands on, so the step stays under 10 ps
# through the ramp and the clocks' periods, under 50 ps through the holds' release, and grows
# freely after it. Each corner is a breakpoint, after which ngspice cuts the step to a tenth of
# the gap to the next and starts again at first order, so the grid's 480 corners cost 2266 time
# points and 6536 iterations to 8 ns (131 s of CPU, 80 % of it the devices' load; awake_00 at tt,
# working run of the CI run of 2e442fa's deck): most of a settle's CPU. A state without holds
# settles under gear at a 10 us ceiling (SHORT_SETTLE_OPTIONS), whose least step is 1e-16 s, and
# needs no grid there (start_grid): nobias_00 and vdd0 at ss went through 8 ns in 252 and 251
# time points (17 and 19 s of CPU) without it (working runs of the same CI run's decks); its
# retry under trap (SHORT_METHODS) keeps the grid. Asleep (the asleep holds: every tail off, the
# bias nodes held at the asleep path's values) the ramp wants no grid either: asleep_00 at tt and
# ss and asleep_11 at ff went through 8 ns under trap at the 1 ms ceiling in 225 to 228 time
# points (17 to 20 s of CPU; the same CI run's decks); the states with the awake holds keep it.
SETTLE_S = 100e-3
SETTLE_RECORD_S = 95e-3
SETTLE_MAX_STEP_S = 1e-3
# The states without holds (a supply or the bias missing: State.holds "none") settle to
# SHORT_SETTLE_S under a ceiling of SHORT_MAX_STEP_S, under gear (SHORT_SETTLE_OPTIONS). Under trap
# and the 1 ms ceiling the settle of vdd0 at ss_cold stopped at 0.94 ms ("timestep too small" at a
# pre-driver HBT of tx_drv, xtx.xdrv.x141, after "the temperature limiting function received NaN",
# under KLU and under Sparse 1.3: signoff sim run of f65d8c9's bench, its working tree); under trap
# and 10 us it passed 1 ms, Newton converging from there in 20 to 72 iterations at ss_cold (the
# nodes that leakage alone holds up to 0.43 V from the operating point), but at ff nobias_00
# stopped the same way at 0.104 ms (f65d8c9). Under gear, whose damping leaves no point-to-point
# ring of the stiff nodes at steps thousands of times their time constants, the same deck of
# nobias_00 at ff went to 1 ms (89 s of CPU) and Newton converged from its end in 12
# iterations, no stepping, the nodes within 0.1 mV of the operating point (working run of that
# deck under gear). So a short settle at a fine ceiling under gear, and Newton for the rest, which
# stops the bench if it needs more than Newton. At ss_cold the op of nobias_00 from this settle's
# end at -20 C failed under gear and under trap (clean-clone CI run of 2e442fa); it now starts at
# 27 C and sweeps down (op_start_c says why).
SHORT_SETTLE_S = 1e-3
SHORT_RECORD_S = 0.95e-3
SHORT_MAX_STEP_S = 10e-6
SHORT_SETTLE_OPTIONS = (".options method=gear reltol=1e-3 klu $ the stress bench's settle without "
                        "holds: gear (benches/stress.py settle_times); KLU with a Sparse 1.3 rerun "
                        "on a failure (characterise.run_deck)")


# A state without holds whose settle or operating point fails under gear is run once more, whole,
# under trap (SHORT_METHODS, run_state), the first attempt's error stated on stderr: at ff under
# trap nobias_00's settle stopped at 0.104 ms, under gear it went through (f65d8c9). A state that
# fails under both stops the bench; with ngspice's fallbacks off in the op (OP_OPTIONS) an op that
# fails costs its 300 Newton iterations (29 s of CPU for nobias_00 at ss_cold from -20 C, working
# run of the CI run of 2e442fa's deck), not the 25 minutes of each fallback-laden attempt there.
SHORT_METHODS = ("gear", "trap")


def settle_options(st, method: str = "gear") -> str:
    """The settle's .options line in state st: without holds under ``method`` (gear, or trap
    on a retry: SHORT_METHODS), else trap as the lane's."""
    if st.holds != "none":
        return SETTLE_OPTIONS
    if method not in SHORT_METHODS:
        raise BenchError(f"stress: settle method {method!r}, not one of {SHORT_METHODS}")
    return SHORT_SETTLE_OPTIONS.replace("method=gear", f"method={method}", 1).replace(
        "holds: gear", f"holds: {method}", 1)


def settle_times(st) -> tuple[float, float, float]:
    """(end, first recorded point, step ceiling) of state st's settle (s)."""
    if st.holds == "none":
        return SHORT_SETTLE_S, SHORT_RECORD_S, SHORT_MAX_STEP_S
    return SETTLE_S, SETTLE_RECORD_S, SETTLE_MAX_STEP_S
START_GRID = ((10e-12, 4e-9), (50e-12, 8e-9))   # (step, up to): the ramp's and clocks', then the release's
SETTLE_OPTIONS = (".options method=trap reltol=1e-3 klu $ the stress bench's settle: trap, as the "
                  "lane's; KLU with a Sparse 1.3 rerun on a failure (characterise.run_deck)")


def start_grid(st, method: str = "gear") -> bool:
    """Whether state st's settle under ``method`` holds the start's step grid (step_grid_lines):
    every state with the awake holds, and a state without holds on its retry under trap; not an
    asleep state, nor a state without holds under gear (the settle's comment says why)."""
    if st.holds == "awake":
        return True
    if st.holds == "asleep":
        return False
    return method != SHORT_METHODS[0]


def step_grid_lines(grid=START_GRID) -> list[str]:
    """A source on a node of its own (su_steps, through 1 kohm to 0: it loads nothing of the
    slice) with PWL corners every step of ``grid`` ((step s, up to s), ...: each step until its
    end, from the end before, the first from 0), alternately 0 and 1 V: ngspice's breakpoints,
    which cap the step through the start (the settle's comment)."""
    times, t0 = [0.0], 0.0
    for step, end in grid:
        n = int(round((end - t0) / step)) if step > 0 else 0
        if not (n >= 1 and abs(t0 + n * step - end) < 1e-6 * step):
            raise BenchError(f"stress: a step grid of {step!r} s from {t0!r} s to {end!r} s")
        times += [t0 + k * step for k in range(1, n + 1)]
        t0 = end
    pts = [f"{t * 1e12:.3f}p {k % 2}" for k, t in enumerate(times)]
    out = ["* --- the start's step grid (benches/stress.py step_grid_lines): "
           + ", ".join(f"a corner every {g * 1e12:g} ps to {e * 1e9:g} ns" for g, e in grid)
           + ", on a node of its own"]
    rows = [" ".join(pts[i:i + 12]) for i in range(0, len(pts), 12)]
    out.append(f"Vsu_steps su_steps 0 PWL({rows[0]}")
    out += [f"+ {r}" for r in rows[1:]]
    out[-1] += ")"
    out.append("Rsu_steps su_steps 0 1k")
    return out


def control_settle(text: str, record: str, times=(SETTLE_S, SETTLE_RECORD_S, SETTLE_MAX_STEP_S)) -> str:
    """The control section of the settle: a transient from t = 0 under uic to its end, its
    points from the first recorded point on written to ``record`` (ASCII raw: tl.stress.read_raw),
    at its step ceiling (``times``, settle_times)."""
    end, rec, ceiling = times
    return control_section(text, [
        f"tran 1n {end:g} {rec:g} {ceiling:g} uic "
        f"$ the start-up of benches/startup.py, then the static slice settling",
        "set filetype=ascii", f"write {record}"])


def settle_deck(run_dir: Path, header: Path, netlist: Path, st: State, c: Corner, codes: Codes,
                start: startup.Start, ohms: tuple[float, float], name: str,
                method: str = "gear") -> Path:
    """The state's static deck (lane.write_deck with the start-up; static_sources; the channel's
    DC path, channel_dc_text; the settle's options, step grid and control; the state's edits,
    state_text; without the bias holds where the state has none, without_holds)."""
    deck, t_phase0_s = lane.write_deck(run_dir, "full", header, netlist, st.planes(), st.symbols(),
                                       c, settle_times(st)[0], codes=codes, start=start, name=name)
    text = static_sources(deck.read_text(), c, lane.first_ci_edge_s(t_phase0_s))
    opts = [ln for ln in text.splitlines() if ln.strip() == lane.LANE_KLU_OPTIONS]
    if len(opts) != 1:
        raise BenchError(f"stress: {deck.name} holds {len(opts)} lines of the lane's options, one expected")
    text = text.replace(lane.LANE_KLU_OPTIONS, settle_options(st, method))
    text = control_settle(channel_dc_text(text, ohms), f"{name}.raw", settle_times(st))
    a = text.find("\n.control\n")
    if start_grid(st, method):
        text = text[:a] + "\n" + "\n".join(step_grid_lines()) + text[a:]
    text = state_text(text, st, "settle")
    if st.holds == "none":
        text = without_holds(text)
    deck.write_text(text)
    return deck


def read_settle(path: Path) -> tuple[float, dict, float, dict]:
    """The settle's record (control_settle): (t of its first point, its nodes, t of its last
    point, its nodes), the nodes as lane.is_netlist_node keeps them. A record that is missing,
    garbled, holds no time scale or one point only stops the bench."""
    if not Path(path).is_file():
        raise BenchError(f"stress: no record {Path(path).name}")
    try:
        names, points = stress.read_raw(Path(path).read_text(errors="replace"))
    except stress.StressError as e:
        raise BenchError(f"stress: {Path(path).name}: {e}") from None
    if names[0] != "time" or len(points) < 2:
        raise BenchError(f"stress: {Path(path).name} is not a transient of two points or more")
    keep = [i for i, n in enumerate(names) if i == 0 or lane.is_netlist_node(n)]
    first = {names[i]: points[0][i] for i in keep[1:]}
    last = {names[i]: points[-1][i] for i in keep[1:]}
    return points[0][0], first, points[-1][0], last


# The state's point: the whole slice's DC operating point at the corner, by Newton from the
# settle's end. Its deck is lane.write_deck's without the start-up (ideal supplies, the bench
# sources at their values at t = 0, which are the settle's static values once its clocks have
# stopped; the channel's DC path as in the settle), seeded (.nodeset) with every node of the
# settle's end, the kit devices' own nodes among them, but the start-up's control nets (su_*,
# not in this deck). The kit devices' nodes are seeded although they stalled Newton in the seed
# decks of before (docs/failures.md, the whole slice's operating point, cause 2): here, without
# them, the op of
# asleep_00 at tt from the settle's end at 1 ms met "The temperature limiting function received
# NaN" and fell to gmin stepping, and with them it converged in 14 iterations (working runs,
# dc487c4; awake_00 at tt 12 iterations). At and below the kit's nominal temperature TNOM_C,
# one `op`. Above it (ss, 100 C) Newton does not converge from the seed, complete or not (the
# same NaN, then dynamic gmin stepping, awake_00 and asleep_00), so the point is reached by a dc
# sweep of temperature from TNOM_C to the corner's in equal steps of at most TEMP_STEP_MAX_C,
# its first point from the seed and each next one by Newton from the one before, its last point
# the operating point (awake_00: 9 points, 71 iterations, 69 s), as the bench did before the
# start-up. A point that Newton alone does not give (the log shows gmin or source stepping or
# the transient op) stops the bench: stepping can land a holding latch, or the whole slice,
# elsewhere (docs/failures.md, the whole slice's operating point).
# Two states start their sweep elsewhere (State.op_from_c, op_start_c), each where Newton
# converges from its settle's end, so that no state needs gmin stepping:
#  nobias_00 from TNOM_C, also below it (down to -20 C at ff and ss_cold): at ss_cold Newton at
#   -20 C from the settle's end met "the temperature limiting function received NaN" at the
#   HBTs and failed, and so did gmin and source stepping and the transient op, under gear and
#   under trap (clean-clone CI run of 2e442fa, about 25 CPU minutes an attempt). The cause: with
#   every tail off, bias lines and switch nodes that only off devices hold were still far from
#   their DC values after the 1 ms settle (ib_ck 167 mV, tx_bias's pz 142 mV, tx_sense's switch
#   nodes 145 mV, moving at up to 45 V/s), and at -20 C their conductances are a leakage's, so
#   Newton's first steps from there overshoot. At 27 C Newton converges from the same seed, and
#   the sweep down to -20 C in 6 points then took 72 iterations in all, 26 s of CPU (working run
#   of that CI run's deck, build/exp of branch s24_stress).
#  vcc0_11 from COLD_C, also above it: at tt (27 C) and ss (from 27 C) Newton failed from the
#   settle's end and the op fell to true gmin stepping (1794 and 1919 iterations, 711 and 866 s of
#   the state's CPU, that CI run), where at ff and ss_cold (-20 C) it converged in 12
#   iterations. From -20 C the sweep to 27 C took 28 iterations (18 s) and to 100 C 55 (38 s),
#   every node within 0.26 mV of the gmin-stepped point (the same decks, working runs).
# Newton's iteration limit for the op (ngspice's itl1, 100 by default): from the settle's end the
# op took 12 to 16 iterations awake and asleep at tt and ff, 33 and 97 asleep at ss_cold
# (signoff sim runs of adca323), the last near that default; a limit of three times the most
# seen. No stepping: gmin and source stepping off (gminsteps=0, srcsteps=0) and ngspice's
# transient op deselected (OP_OPTRAN: its step 0), so that an op that Newton alone does not give
# fails at once with its error, not after ngspice's fallbacks (about 25 CPU minutes each at
# ss_cold in that CI run, the bench's time-out then reached).
OP_OPTIONS = (".options itl1=300 itl2=300 gminsteps=0 srcsteps=0 $ the stress bench's op: Newton's "
              "iteration limit, at the first point and at each next point of a sweep, no gmin or "
              "source stepping (benches/stress.py OP_OPTIONS)")
OP_OPTRAN = "optran 1 0 0 0 1e-6 0 $ Newton on, no gmin or source stepping, no transient op (step 0)"
TEMP_STEP_MAX_C = 10.0


def op_start_c(c: Corner, st: State | None = None) -> float:
    """The temperature (C) at which the op of state st at corner c starts from the settle's end:
    the state's op_from_c if it has one, else TNOM_C above it, else the corner's own."""
    if st is not None and st.op_from_c is not None:
        return st.op_from_c
    return TNOM_C if c.temp > TNOM_C else c.temp


def temp_sweep(c: Corner, st: State | None = None) -> tuple[float, float, int] | None:
    """(start, step, points) of the temperature sweep of state st at corner c, from op_start_c to
    the corner's temperature in equal steps of at most TEMP_STEP_MAX_C (up or down), or None
    where it starts at the corner's temperature (one op there)."""
    start = op_start_c(c, st)
    if abs(c.temp - start) < 1e-9:
        return None
    step_max = st.op_step_max_c if st is not None and st.op_step_max_c is not None else TEMP_STEP_MAX_C
    n = int(math.ceil(abs(c.temp - start) / step_max - 1e-9))
    return start, (c.temp - start) / n, n + 1


def op_seed(volts: dict) -> dict:
    """The op's .nodeset from the settle's end: every node but the start-up's control nets."""
    return {k: v for k, v in volts.items() if not k.startswith("su_")}


def op_commands(c: Corner, name: str, saves: list[str] = (), st: State | None = None) -> list[str]:
    """The op deck's control: ``saves`` (the HBTs' currents, tl.stress.hbt_save_lines), ngspice's
    fallbacks off (OP_OPTRAN), then an op printing every node to NAME.txt, or the temperature
    sweep of state st (temp_sweep) written to NAME.raw (ASCII raw); the iterations counted
    either way."""
    sweep = temp_sweep(c, st)
    if sweep is None:
        return list(saves) + [OP_OPTRAN, "set numdgt=10", "op", "rusage totiter", f"print all > {name}.txt"]
    start, step, _ = sweep
    # the sweep's stop half a step past the corner: ngspice leaves out a last point that its
    # sum start + n step puts a rounding beyond the stop (27 to 100 C in 15 steps of 4.86666667
    # gave 15 points, the last at 95.13 C, at ss); the last point is the corner's temperature to
    # the rounding (op_points checks it within 1e-6 C)
    stop = c.temp + step / 2
    return list(saves) + [OP_OPTRAN, f"dc temp {start:g} {stop:.9g} {step:.9g} $ from {start:g} C to the "
            f"corner, {c.temp:g} C (benches/stress.py temp_sweep)", "rusage totiter", "set filetype=ascii",
            f"write {name}.raw"]


def op_deck(run_dir: Path, header: Path, netlist: Path, st: State, c: Corner, codes: Codes,
            ohms: tuple[float, float], seed: dict, name: str, saves: list[str] = ()) -> tuple[Path, str]:
    """The state's operating-point deck (the channel's DC path in its place, as the settle's; the
    state's edits, state_text) seeded with ``seed``, saving ``saves`` too: (deck, its record's
    name)."""
    deck, _ = lane.write_deck(run_dir, "full", header, netlist, st.planes(), st.symbols(), c, 0.0,
                              nodeset=seed, name=name, codes=codes)
    text = control_section(channel_dc_text(deck.read_text(), ohms), op_commands(c, name, saves, st))
    a = text.find("\n.control\n")
    text = text[:a] + "\n" + OP_OPTIONS + text[a:]
    text = state_text(text, st, "op")
    deck.write_text(text)
    return deck, f"{name}.txt" if temp_sweep(c, st) is None else f"{name}.raw"


def op_iterations(log_text: str) -> int:
    """The op's (or the sweep's) Newton iterations from its log: one line ``Total iterations = N``."""
    hits = re.findall(r"^Total iterations = (\d+)\s*$", log_text, re.M)
    if len(hits) != 1:
        raise BenchError(f"stress: {len(hits)} lines 'Total iterations = N' in the op's log, one expected")
    return int(hits[0])


def stepping_lines(log_text: str) -> list[str]:
    """The log's lines that say ngspice left Newton: gmin or source stepping, the transient op."""
    return [ln.strip() for ln in log_text.splitlines()
            if re.search(r"gmin stepping|source stepping|transient op", ln, re.I)]


def read_op_record(path: Path, c: Corner, st: State | None = None) -> dict:
    """The op deck's record of state st: the op's print (tl.stress.read_op_file) or the sweep's
    last point (temp_sweep), which must be at the corner's temperature."""
    try:
        if temp_sweep(c, st) is None:
            return stress.read_op_file(path)
        if not Path(path).is_file():
            raise stress.StressError(f"{Path(path).name}: no record")
        names, points = stress.read_raw(Path(path).read_text(errors="replace"))
    except stress.StressError as e:
        raise BenchError(f"stress: {e}") from None
    start, _, n = temp_sweep(c, st)
    if names[0] != "temp-sweep" or len(points) != n or abs(points[-1][0] - c.temp) > 1e-6:
        raise BenchError(f"stress: {Path(path).name} is not the sweep from {start:g} C to "
                         f"{c.temp:g} C in {n} points ({names[0]}, {len(points)} points, the last "
                         f"at {points[-1][0]:g})")
    return stress.raw_point(names, points[-1])


# ---------------------------------------------------------------- how near the settle's end is

def terminal_nets(devices) -> set:
    """Every net on a terminal of a measured device (sg13_lv MOS, HBT)."""
    return {net for d in devices if d.model in stress.LV_MOS + stress.HBT for _, net in d.nets}


@dataclass(frozen=True)
class Nearness:
    """The settle's end against the operating point, on the measured devices' terminal nets."""
    worst_pair_v: float              # the op's worst sg13_lv pair, settle's end minus op (V)
    net: str                         # the terminal net that moved most
    net_v: float                     # its settle's end minus op (V)
    thermal: str                     # the HBT whose thermal node moved most
    thermal_k: float                 # its settle's end minus op (K)


def nearness(devices, settle: dict, op: dict, worst: stress.PairStress) -> Nearness:
    """How near the settle's end is to the operating point (Nearness). A net of the devices
    missing from either record raises StressError."""
    x, y = worst.nets
    pair = ((stress.net_voltage(settle, x) - stress.net_voltage(settle, y))
            - (stress.net_voltage(op, x) - stress.net_voltage(op, y)))
    nets = sorted(terminal_nets(devices))
    diffs = [(stress.net_voltage(settle, n) - stress.net_voltage(op, n), n) for n in nets]
    dv, net = max(diffs, key=lambda p: abs(p[0]))
    th = [(settle[f"{d.path}.t"] - op[f"{d.path}.t"], d.path) for d in devices
          if d.model in stress.HBT and f"{d.path}.t" in settle and f"{d.path}.t" in op]
    if not th:
        raise stress.StressError("no HBT thermal node in both records")
    dk, hbt = max(th, key=lambda p: abs(p[0]))
    return Nearness(worst_pair_v=pair, net=net, net_v=dv, thermal=hbt, thermal_k=dk)


def describe_nearness(n: Nearness) -> str:
    return (f"the settle's end against the operating point: the worst pair {n.worst_pair_v * 1e3:+.2f} mV, "
            f"most moved terminal net {n.net} {n.net_v * 1e3:+.1f} mV, thermal node {n.thermal}.t "
            f"{n.thermal_k:+.3f} K")


def run_state(run_dir: Path, header: Path, netlist: Path, st: State, c: Corner, codes: Codes,
              start: startup.Start, ohms: tuple[float, float], devices=None):
    """One state (run_state_once); a state without holds under gear, and if that fails, once more
    under trap (SHORT_METHODS), its decks named NAME_trap; the CPU of a failed attempt is not
    counted."""
    if st.holds != "none":
        return run_state_once(run_dir, header, netlist, st, c, codes, start, ohms, devices)
    errors = []
    for method in SHORT_METHODS:
        try:
            return run_state_once(run_dir, header, netlist, st, c, codes, start, ohms, devices,
                                  method)
        except BenchError as e:
            errors.append(f"under {method}: {e}")
            sys.stderr.write(f"stress {st.name}: failed {errors[-1]}\n")
    raise BenchError(f"stress {st.name}: " + "; ".join(errors))


def run_state_once(run_dir: Path, header: Path, netlist: Path, st: State, c: Corner, codes: Codes,
                   start: startup.Start, ohms: tuple[float, float], devices=None,
                   method: str = "gear"):
    """One state: its settle (settle_deck), then its operating point by Newton from the settle's
    end (op_deck, saving every HBT's collector current), the latches checked on both where the
    state is driven (State.driven). ``devices``: the deck's kit devices (deck_devices), read
    from this state's settle deck when None. Returns (the devices, the settle's end, the
    operating point, CPU s of both, the op's iterations). An op that Newton alone does not give
    stops the bench."""
    name = f"stress_{st.name}" + ("" if method == SHORT_METHODS[0] else f"_{method}")
    deck = settle_deck(run_dir, header, netlist, st, c, codes, start, ohms, name, method)
    if devices is None:
        devices = deck_devices(deck, header)
    try:
        saves = stress.hbt_save_lines(devices)
    except stress.StressError as e:
        raise BenchError(f"stress: {e}") from None
    cpu = characterise.run_deck(deck, f"{name}.raw")
    t0, _, t1, settle = read_settle(run_dir / f"{name}.raw")
    end, rec, _ = settle_times(st)
    if abs(t1 - end) > 1e-9 * end or t0 < rec * (1 - 1e-9):
        raise BenchError(f"stress {st.name}: the settle's record spans {t0:g} to {t1:g} s, not "
                         f"{rec:g} to {end:g} s")
    if st.driven:
        check_latch_states(settle, st, "the settle's end")
    op_name = f"{name}_op"
    odeck, record = op_deck(run_dir, header, netlist, st, c, codes, ohms, op_seed(settle), op_name,
                            saves)
    cpu += lib.run_ngspice(odeck, record)
    log = odeck.with_suffix(".log").read_text(errors="replace")
    left = stepping_lines(log)
    if left:
        raise BenchError(f"stress {st.name}: the operating point from the settle's end needed more "
                         f"than Newton ({'; '.join(left[:3])}; {odeck.with_suffix('.log').name})")
    volts = read_op_record(run_dir / record, c, st)
    if st.driven:
        check_latch_states(volts, st, "the operating point")
    return devices, settle, volts, cpu, op_iterations(log)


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
    starts = {}
    for st in states:
        # the holds' targets: awake or asleep, at the state's codes; a state without holds takes
        # the awake targets' Start for its deck's lines and has its holds taken out (without_holds)
        key = ("asleep" if st.holds == "asleep" else "awake", st.codes)
        if key in starts:
            continue
        kc = state_codes(st, codes)
        if key[0] == "asleep":
            t = asleep_targets(run_dir, files.header, files.netlist, c, kc)
        else:
            t = startup.bias_targets(run_dir, files.header, files.netlist, c, kc,
                                     name="startup_bias" if st.codes == "trained" else f"startup_bias_{st.codes}")
        starts[key] = startup.Start(targets=t, package=STRESS_PACKAGE)
        cpu_ops += t.cpu_s
    ohms, cpu = channel_dc(run_dir)
    cpu_ops += cpu
    devices = None
    results = {}
    for st in states:
        key = ("asleep" if st.holds == "asleep" else "awake", st.codes)
        devices, settle, volts, cpu, iters = run_state(run_dir, files.header, files.netlist, st, c,
                                                       state_codes(st, codes), starts[key], ohms,
                                                       devices)
        cpu_ops += cpu
        try:
            r = measure_state(devices, volts)
            near = nearness(devices, settle, volts, r.lv[0])
        except stress.StressError as e:
            raise BenchError(f"stress {st.name}: {e}") from None
        if st.driven and not level_matches(st.msb, st.lsb, r.pad_v):
            raise BenchError(f"stress {st.name}: the pads sit at {r.pad_v * 1e3:+.1f} mV, not the "
                             f"static level of streams {st.msb}{st.lsb} (sign of the MSB, at least "
                             f"{LEVEL_MIN_V * 1e3:.0f} mV): the operating point is not that state")
        note = (f"operating point by Newton from the settle's end at {settle_times(st)[0] * 1e3:g} ms "
                f"(ceiling {settle_times(st)[2] * 1e6:g} us), "
                f"{iters} iterations ({describe_op(c, st)}); "
                + describe_nearness(near))
        results[st.name] = (st, r, cpu, note)

    over_lines = []
    for name, (st, r, cpu, note) in results.items():
        over = [p for p in r.lv if p.magnitude > LV_LIMIT_V]
        sys.stderr.write(f"stress {c.name} {name}: {describe_state(st, state_codes(st, codes))}; "
                         f"pads {r.pad_v * 1e3:+.1f} mV; ngspice {cpu:.1f} s CPU\n")
        sys.stderr.write(f"stress {c.name} {name}: worst sg13_lv {r.lv[0].describe()}; "
                         f"{len(over)} sg13_lv devices over {LV_LIMIT_V} V\n")
        sys.stderr.write(f"stress {c.name} {name}: {describe_hbt(r.hbt)}; worst sg13_hv "
                         f"{r.hv.describe()}\n")
        sys.stderr.write(f"stress {c.name} {name}: {note}\n")
        for p in over:
            over_lines.append(f"{name} {abs(p.volts):.3f} {p.describe()}")
    (run_dir / "stress_over.txt").write_text(
        f"# stress bench, corner {c.name}, commit {lib.commit_id()}: every sg13_lv device over "
        f"{LV_LIMIT_V} V, by state (state, |V|, device, pair)\n" + "".join(l + "\n" for l in over_lines))
    for ln in over_lines:
        sys.stderr.write(f"stress {c.name} over: {ln}\n")

    figs = figures({name: r for name, (st, r, cpu, note) in results.items()},
                   {name: st for name, (st, r, cpu, note) in results.items()})
    over_devices = {ln.split()[2] for ln in over_lines}
    for k, (value, _) in figs.items():
        print(f"{k} = {value:.4f}")
    print(f"lv_over_count = {len(over_devices)}")
    for name, (st, r, cpu, note) in results.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"cpu_s = {cpu_train + cpu_ops:.1f}")
    for k in ("lv_max_v", "hbt_vce_on_max_v", "hbt_vcb_max_v", "hbt_vce_max_v", "hbt_vbe_rev_max_v",
              "hv_mos_max_v"):
        state, p = figs[k][1]
        sys.stderr.write(f"stress {c.name}: {k} {figs[k][0]:.4f} in {state}: {p.describe()}\n")
    sys.stderr.write(f"stress {c.name}: {len(devices)} kit devices; CPU: training's characterisation "
                     f"{cpu_train:.0f} s, operating points {cpu_ops:.0f} s (each state's above), "
                     f"total {cpu_train + cpu_ops:.0f} s; {time.time() - wall:.0f} s wall\n")
    return 0


def describe_op(c: Corner, st: State) -> str:
    """How state st's operating point was reached at corner c (op_commands)."""
    sweep = temp_sweep(c, st)
    if sweep is None:
        return f"op at {c.temp:g} C"
    start, step, n = sweep
    return f"temperature sweep from {start:g} C to {c.temp:g} C in {n} points"


def state_codes(st: State, trained: Codes) -> Codes:
    """The codes on the pins in state st: the corner's trained codes, or RESET_CODES."""
    if st.codes == "trained":
        return trained
    if st.codes == "reset":
        return RESET_CODES
    raise BenchError(f"stress {st.name}: codes {st.codes!r}")


def describe_state(st: State, codes: Codes) -> str:
    sup = ("vcc and vdd up" if st.vdd and st.vcc else "vcc up, vdd at 0" if st.vcc else
           "vdd up, vcc at 0" if st.vdd else "both at 0")
    ref = {"on": "iref 100 uA", "off": "iref 0", "open": "iref open"}[st.iref]
    return (f"{sup}, sleep {'high' if st.sleep else 'low'}, {ref}, {st.codes} codes z {codes.z} "
            f"mc {codes.mc} lc {codes.lc} tc {codes.tc}" + (" (every code bit at 0: vdd at 0)" if not st.vdd else "")
            + f", streams {st.msb}{st.lsb}, holds {st.holds}")


@dataclass(frozen=True)
class StateResult:
    """One state's measured figures."""
    lv: list                         # each sg13_lv device's worst pair, largest first
    hv: stress.PairStress            # the sg13_hv MOS devices' largest pair
    hbt: stress.HbtWorst
    pad_v: float                     # v(pad_p) - v(pad_n) (V)


def measure_state(devices, volts: dict) -> StateResult:
    """A state's figures from its operating point (tl.stress); StressError as tl.stress raises."""
    lv = stress.lv_stresses(devices, volts)
    if not lv:
        raise stress.StressError("no sg13_lv device in the deck")
    return StateResult(lv=lv, hv=stress.worst_hv_mos(devices, volts), hbt=stress.worst_hbt(devices, volts),
                       pad_v=stress.net_voltage(volts, "pad_p") - stress.net_voltage(volts, "pad_n"))


def describe_hbt(h: stress.HbtWorst) -> str:
    on = (f"worst V_CE conducting {h.vce_on.describe()} at {h.vce_on_a * 1e6:.3g} uA a cell"
          if h.vce_on is not None else "no HBT conducts")
    return (f"{h.conducting} of {h.count} HBTs conduct (at least {stress.HBT_ON_A * 1e6:g} uA a cell; "
            f"the least conducting {h.on_min_a * 1e6:.4g} uA a cell, the most of the others "
            f"{h.off_max_a * 1e9:.4g} nA); "
            f"{on}; worst V_CE {h.vce.describe()}; worst V_CB {h.vcb.describe()}; worst V_EB "
            f"{h.veb.describe()}")


def figures(results: dict, states: dict) -> dict:
    """The bench's figures over the states: name -> (value, (state, the PairStress behind it)).
    lv_max_v over every state and lv_max_<kind>_v over each kind present (awake, asleep, supply),
    lv_max_<state>_v for each supply state; hbt_vce_on_max_v over the states' conducting HBTs
    (none in any state stops the bench); hbt_vcb_max_v, hbt_vce_max_v, hbt_vbe_rev_max_v,
    hv_mos_max_v. The first of equal ones in the states' order."""
    if not results:
        raise BenchError("stress: no state measured")

    def worst(names, pick, key):
        best = None
        for n in names:
            p = pick(results[n])
            if p is not None and (best is None or key(p) > key(best[1])):
                best = (n, p)
        return best

    mag = lambda p: p.magnitude
    signed = lambda p: p.volts
    names = list(results)
    out = {}
    w = worst(names, lambda r: r.lv[0], mag)
    out["lv_max_v"] = (w[1].magnitude, w)
    for kind in ("awake", "asleep", "supply"):
        ks = [n for n in names if states[n].kind == kind]
        if ks:
            w = worst(ks, lambda r: r.lv[0], mag)
            out[f"lv_max_{kind}_v"] = (w[1].magnitude, w)
    for n in names:
        if states[n].kind == "supply":
            out[f"lv_max_{n}_v"] = (results[n].lv[0].magnitude, (n, results[n].lv[0]))
    w = worst(names, lambda r: r.hbt.vce_on, signed)
    if w is None:
        raise BenchError("stress: no HBT conducts in any state")
    out["hbt_vce_on_max_v"] = (w[1].volts, w)
    for k, pick in (("hbt_vcb_max_v", lambda r: r.hbt.vcb), ("hbt_vce_max_v", lambda r: r.hbt.vce),
                    ("hbt_vbe_rev_max_v", lambda r: r.hbt.veb)):
        w = worst(names, pick, signed)
        out[k] = (w[1].volts, w)
    w = worst(names, lambda r: r.hv, mag)
    out["hv_mos_max_v"] = (w[1].magnitude, w)
    return out


if __name__ == "__main__":
    sys.exit(main())
