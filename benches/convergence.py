"""The convergence bench: what the transmit side's own integration costs.

Serves the command bench ``convergence`` of signoff/trimlevel.toml (row step_convergence, at
tt). The lane's far end is computed through the channel's exact transfer (lib.exact_far_end),
so the channel's own integration is out of it; what the lane's transient still integrates at
its step ceiling is the transmit side: the output stage's HBTs, its DACs and bias, the pads and
ESD. This bench states what that costs. In the run folder ($SIGNOFF_DIR):
 1. The output stage with bench streams (the lane's stage drv: tx_bias, the three tx_idac,
    tx_drv, tx_coil and both tx_esd of tx_slice, fed by full-rate D-level streams through 150 ohm) at
    the design codes, with the channel and bench receiver, runs twice under the lane's
    integration settings (LANE_OPTIONS: trap, reltol 1e-3) and KLU (KLU_OPTIONS; a run that fails
    under KLU runs once more under Sparse 1.3, characterise.run_deck): at the lane's step ceiling
    (lib.MAX_STEP_S, 5 ps) and at a quarter of it (1.25 ps), each in its own folder (ceiling_5ps,
    ceiling_1.25ps).
 2. Both near ends, v(pad_p) - v(pad_n), go through the channel's exact transfer T (one `.ac`
    of the channel and bench receiver in this run, transfer.sp) to the far end.
 3. The lane's receiver (benches.lane.measure, tl.eye) measures the three sub-eyes of each on
    the same symbols: Gray-mapped PRBS13 from the generator's reset state (tl.prbs), the first
    SKIP_SYMBOLS left out, the next CONVERGENCE_SYMBOLS compared.
 4. Prints subeye_change_pct, the worst of the three |a_i - b_i| / b_i x 100 (a at the lane's
    ceiling, b at a quarter of it), and cpu_s (both transients and the .ac); each run's
    sub-eyes and solver on stderr.

| quantity                                   | symbol        | name in code              | unit |
|--------------------------------------------|---------------|---------------------------|------|
| the lane's step ceiling                    | h             | ``lib.MAX_STEP_S``        | s    |
| the reference ceiling                      | h / 4         | ``CEILINGS_S[1]``         | s    |
| sub-eye i at h, at h / 4 (i = 0, 1, 2)     | a_i, b_i      | ``coarse_v``, ``fine_v``  | V    |
| change of sub-eye i                        | c_i = abs(a_i - b_i) / b_i x 100 | ``SubeyeChange.change_pct`` | % |
| the figure                                 | max_i c_i     | ``SubeyeChange.worst_pct`` | %   |
| symbols compared                           | N             | ``CONVERGENCE_SYMBOLS``   | 1    |
| symbol 0's sampling instant (on stderr)    | t_0 + (L + phi / P) UI | ``sampling_instant_s`` | s |

The symbol count. The figure is the change between two integrations of one stimulus; at each
sub-eye it is set by the stage's edges in the pattern that closes that sub-eye most, so the
window must hold the patterns that set the sub-eyes of a long one. From the reset state, the
middle sub-eye of the lane's 520 compared symbols is set between the 200th and the 300th
(sub-eyes at 5 ps, then at 1.25 ps, at tt; under gear, before the pad coils):

| compared symbols | sub-eyes at 5 ps (mV)  | at 1.25 ps (mV)        | subeye_change_pct | CPU    |
|------------------|------------------------|------------------------|-------------------|--------|
| 200              | 108.80, 130.90, 109.59 | 109.48, 131.65, 110.16 | 0.620             | 539 s  |
| 300 (this count) | 98.74, 98.02, 110.37   | 99.45, 99.06, 110.91   | 1.046             | 843 s  |
| 520 (the lane's) | 98.74, 98.02, 109.85   | 99.45, 99.06, 110.23   | 1.046             | 1265 s |

Runs: 300, `signoff sim signoff/trimlevel.toml convergence --corner tt` on e10351d; 520,
`.venv/bin/python -m benches.convergence --symbols 520` with that command's header and cells on
e10351d; 200, the same signoff command on the working tree of a39fbac, whose count was 200.
So 300 symbols give the figure of the lane's whole window at two thirds of its CPU, where 200
state 0.6 of it. The figure is the transmit side's integration on the patterns of PRBS13's first
300 symbols from the reset state, at the design codes: the bench does not search the period for
the patterns whose integration errs most.

The solver settings. With the pad coils (tx_coil, about 0.7 nH against the pad's some 200 fF: a
ring near 13 GHz, a period of some 75 ps, 15 steps at 5 ps) the lane's former gear missed the
row, and the lane integrates with trap (lane.LANE_OPTIONS; docs/failures.md, the step ceiling
with the pad coils). On the convergence deck of the clean-clone CI run of 09ee6f8 at tt (gear:
that run's own two transients; trap: the same deck with its .options line changed, run with
ngspice alone on this machine; all measured by this bench's code on the CI's transfer):

| method | sub-eyes at 5 ps (mV)  | at 1.25 ps (mV)        | subeye_change_pct | ngspice CPU, 5 / 1.25 ps |
|--------|------------------------|------------------------|-------------------|--------------------------|
| gear   | 96.12, 93.09, 107.92   | 97.75, 95.64, 109.69   | 2.663             | 246 / 583 s (CI run)     |
| trap   | 97.30, 94.61, 109.00   | 97.88, 95.88, 109.89   | 1.327             | 281 / 505 s              |

`signoff sim signoff/trimlevel.toml convergence --corner tt` on 395c62e (trap) gave the trap row's
sub-eyes and figure again, at 236 / 491 s of ngspice CPU (cpu_s 736.6 against the CI run's 835.4
under gear). The two references agree within 0.259 % (trap's 1.25 ps run against gear's), and
90 % of the energy of the difference between gear's two near ends lies from 10 to 25 GHz, where
gear's run at 5 ps holds some 10 % less of the near end's amplitude (16 to 25 GHz) than either
reference: gear's numerical damping of the output network's ring at 15 steps a period. Under trap the
figure over the first 100, 200, 250 and 300 compared symbols is 0.958, 0.847, 0.910 and 1.327 %:
300 still hold the patterns that set it.

The solver. Both transients run under KLU, with the Sparse 1.3 rerun of a deck that fails under
it (characterise.run_deck; stderr names the solver of each record); the `.ac` of T
(lib.channel_transfer, the channel alone) stays under Sparse 1.3. The decks hold no .nodeset or
.ic line, so none of them is one that KLU refuses (xtalk.klu_refused); under_klu stops the bench
on a deck that holds one. `signoff sim signoff/trimlevel.toml convergence --corner tt` on ea57752
(KLU) and on its parent 908991c (Sparse 1.3), side by side on this machine: the same sub-eyes,
errors, latency and phase at both ceilings and the same subeye_change_pct, 1.327, to their
printed digits; ngspice 126 / 326 s against 237 / 579 s, cpu_s 461.1 against 823.9 (0.56). The
same transient iterations and accepted time points, the near ends within 3.7 uV at 5 ps and
0.05 uV at 1.25 ps (CPU time of each bench: the convergence bench under KLU).
"""

from __future__ import annotations

import argparse
import math
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import characterise, lane, lib
from benches.lib import MAX_LATENCY_UI, MAX_STEP_S, SKIP_SYMBOLS, UI_S, BenchError
from tl import prbs

CONVERGENCE_SYMBOLS = 300            # symbols compared (module docstring: the symbol count)
CEILINGS_S = (MAX_STEP_S, MAX_STEP_S / 4)   # the lane's step ceiling and a quarter of it (s)
# KLU beside the lane's options, in the form that characterise.run_deck reads (KLU_OPTION): a
# deck that ngspice fails under KLU runs once more under Sparse 1.3 (module docstring: the solver).
KLU_OPTIONS = (".options method=trap klu $ the convergence decks under KLU; a run that fails under "
               "KLU runs again under Sparse 1.3 (characterise.run_deck)")


@dataclass(frozen=True)
class SubeyeChange:
    """How the three sub-eyes move from the reference run (b) to the run at the lane's ceiling (a)."""
    change_pct: tuple                # c_i = abs(a_i - b_i) / b_i x 100, i = 0, 1, 2 (%)

    @property
    def worst_pct(self) -> float:
        """max_i c_i (%)."""
        return max(self.change_pct)

    @property
    def worst_index(self) -> int:
        """The sub-eye of the largest change (0, 1, 2)."""
        return int(np.argmax(self.change_pct))


def subeye_change(coarse_v, fine_v) -> SubeyeChange:
    """c_i = abs(a_i - b_i) / b_i x 100 for a = coarse_v (the lane's ceiling) and b = fine_v (a
    quarter of it), three sub-eye heights each (V). A sub-eye of b that is closed (b_i <= 0)
    leaves no ratio, and a count other than three or a value not finite is garbled: each a
    BenchError."""
    a = np.asarray(coarse_v, dtype=float)
    b = np.asarray(fine_v, dtype=float)
    if a.shape != (3,) or b.shape != (3,):
        raise BenchError(f"convergence: {a.size} and {b.size} sub-eyes, three of each expected")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise BenchError("convergence: a sub-eye that is not finite")
    if np.any(b <= 0):
        raise BenchError(f"convergence: a sub-eye of the reference run is closed "
                         f"({', '.join(f'{x * 1e3:.1f}' for x in b)} mV): no change can be stated")
    return SubeyeChange(change_pct=tuple(float(x) for x in np.abs(a - b) / b * 100.0))


def sampling_instant_s(t0_s: float, latency_ui: int, phase: int) -> float:
    """t_0 + (L + phi / P) x UI: the time (s) at which the receiver samples symbol 0, from the
    start t0_s (s) of its second pass's grid (lane.measure), its latency L (UI) and its phase phi
    (samples of P = POINTS_PER_UI a UI). lane.measure centres its grid on the first pass's phase,
    so a first pass that finds the eye at phase 63 of UI 8 and one that finds it at phase 0 of
    UI 9 report latency 8, phase 33 and latency 9, phase 32 for the same instant; this time is
    what two runs are compared by."""
    return t0_s + (latency_ui + phase / lib.POINTS_PER_UI) * UI_S


def ceiling_tag(h_s: float) -> str:
    """Folder name of the run at ceiling h_s (s): ceiling_5ps, ceiling_1.25ps."""
    return f"ceiling_{h_s * 1e12:g}ps"


def under_klu(text: str) -> str:
    """The deck ``text`` (lane.write_deck's) with KLU_OPTIONS after its one lane.LANE_OPTIONS
    line; a deck that already runs under KLU (characterise.KLU_OPTION) as it is. A deck with
    another count of that line, or with a .nodeset or .ic line (ngspice under KLU refuses a
    .nodeset on some nodes: xtalk.klu_refused, which these decks need not apply while they hold
    none), is not what this bench writes: a BenchError."""
    lines = text.splitlines()
    if any(ln.lower().startswith((".nodeset", ".ic")) for ln in lines):
        raise BenchError("convergence: a .nodeset or .ic line in the deck; KLU refuses some "
                         "(xtalk.klu_refused), and this bench applies no such rule")
    if characterise.KLU_OPTION.search(text):
        return text
    n = lines.count(lane.LANE_OPTIONS)
    if n != 1:
        raise BenchError(f"convergence: {n} lines of the lane's options in the deck, one expected")
    k = lines.index(lane.LANE_OPTIONS)
    return "\n".join(lines[:k + 1] + [KLU_OPTIONS] + lines[k + 1:]) + "\n"


def write_deck(folder: Path, files, planes, sent, c, t_stop_s: float,
               h_s: float) -> tuple[Path, float]:
    """The stage drv's lane deck at step ceiling h_s (s) in ``folder``, under KLU (under_klu);
    returns (deck, the first symbol's start s) as lane.write_deck."""
    deck, t_first_s = lane.write_deck(folder, "drv", files.header, files.netlist, planes, sent, c,
                                      t_stop_s, max_step_s=h_s)
    deck.write_text(under_klu(deck.read_text()))
    return deck, t_first_s


def run_deck(deck: Path, product: str) -> tuple[float, str]:
    """The deck under KLU, and under Sparse 1.3 if ngspice fails under KLU (characterise.run_deck,
    the CPU of both attempts counted); returns (ngspice CPU s, the solver whose run gave the
    record: "KLU", or "Sparse 1.3 (KLU failed)")."""
    sparse = deck.with_name(deck.stem + "_sparse.sp")
    sparse.unlink(missing_ok=True)
    cpu_s = characterise.run_deck(deck, product)
    return cpu_s, ("Sparse 1.3 (KLU failed)" if sparse.exists() else "KLU")


def words_needed(symbols: int) -> int:
    """128-bit words to send: the skipped and compared symbols, the latency searched and the
    margin simulated past the last compared symbol."""
    return math.ceil((SKIP_SYMBOLS + symbols + MAX_LATENCY_UI // 2 + lane.STOP_MARGIN_UI)
                     / prbs.SYMBOLS_PER_WORD)


@dataclass(frozen=True)
class CeilingRun:
    ceiling_s: float                 # step ceiling (s)
    eye: object                      # tl.eye.EyeResult of the far end through T
    sample_s: float                  # the instant at which symbol 0 is sampled (s)
    cpu_s: float                     # ngspice's CPU seconds of the transient (s)
    solver: str                      # the solver of the run that gave the record


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--symbols", type=int, default=CONVERGENCE_SYMBOLS,
                    help=f"symbols compared (default and under signoff: {CONVERGENCE_SYMBOLS}; "
                         f"another count is for the record of the count's choice)")
    args = ap.parse_args(argv)
    if args.symbols < 16:
        raise BenchError(f"convergence: {args.symbols} symbols, 16 at least")
    n_sym = args.symbols
    run_dir = lib.run_folder("convergence", args.out)
    files = lib.signoff_files("convergence")
    c = lib.corner_from_env()
    t_start = time.process_time()
    words = prbs.words(words_needed(n_sym))
    planes = prbs.planes_from_words(words)
    sent = np.array(prbs.symbols_from_words(words))
    t_stop_s = (2 * UI_S + lane.STREAM_LEAD_UI * UI_S
                + (MAX_LATENCY_UI // 2 + SKIP_SYMBOLS + n_sym + lane.STOP_MARGIN_UI) * UI_S)
    transfer = lib.channel_transfer(run_dir, lib.fft_grid(t_stop_s), lib.channel_receiver_lines())
    upsample = lib.POINTS_PER_UI // lib.FFT_POINTS_PER_UI
    runs = []
    for h_s in CEILINGS_S:
        folder = run_dir / ceiling_tag(h_s)
        folder.mkdir(exist_ok=True)
        deck, t_first_s = write_deck(folder, files, planes, sent, c, t_stop_s, h_s)
        cpu_s, solver = run_deck(deck, "lane.dat")
        rec = lane.read_wrdata(folder / "lane.dat")
        far = lib.far_end_from_near_end(rec["t"], rec["v_near"], transfer.transfer, upsample=upsample)
        res, _, t0_s = lane.measure({"t": far.t_s, "v": far.v_far_v}, sent, t_first_s,
                                    symbols=n_sym)
        runs.append(CeilingRun(ceiling_s=h_s, eye=res, cpu_s=cpu_s, solver=solver,
                               sample_s=sampling_instant_s(t0_s, res.latency_ui, res.phase)))
    change = subeye_change(runs[0].eye.subeye_heights_v, runs[1].eye.subeye_heights_v)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_total_s = time.process_time() - t_start + children.ru_utime + children.ru_stime
    print(f"subeye_change_pct = {change.worst_pct:.3f}")
    print(f"cpu_s = {cpu_total_s:.1f}")
    for r in runs:
        e = r.eye
        sys.stderr.write(f"convergence {c.name}: stage drv, design codes, step ceiling "
                         f"{r.ceiling_s * 1e12:g} ps: sub-eyes (mV) "
                         + ", ".join(f"{h * 1e3:.2f}" for h in e.subeye_heights_v)
                         + f", {e.symbol_errors} errors in {e.symbols}, latency {e.latency_ui} UI, "
                         f"phase {e.phase}/{lib.POINTS_PER_UI} (symbol 0 sampled at "
                         f"{r.sample_s * 1e12:.2f} ps); ngspice {r.cpu_s:.0f} s CPU, {r.solver}\n")
    sys.stderr.write(f"convergence {c.name}: change of sub-eyes 0, 1, 2 (%) "
                     + ", ".join(f"{x:.3f}" for x in change.change_pct)
                     + f", worst sub-eye {change.worst_index}; .ac of T {transfer.cpu_s:.1f} s CPU; "
                     f"all {cpu_total_s:.0f} s CPU\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
