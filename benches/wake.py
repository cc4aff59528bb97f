"""The wake bench: the output stage and its bias through a sleep and a warm wake.

Serves the command bench ``wake`` of signoff/trimlevel.toml. The deck holds tx_bias (its
reference 100 uA from a bench source; its outputs for the converters, clock buffers and muxes
into stand-in loads, its three DAC references into the DACs), the three tx_idac, tx_drv and
tx_coil and both tx_esd, into the far-end load of the output side's deck parts (benches/lib.py). Codes are the
design codes, not trained ones (z = 16, MSB and LSB DACs 32, tap 0): a warm wake keeps the
codes it had, and which codes those are does not change how the bias comes back.

One ngspice session, four transients (one a static level L = 0..3, by ``alter``):
  0 .. T_SLEEP_ON         awake (the operating point): the trained, settled level
  T_SLEEP_ON              sleep rises (bench logic, 200 ps edge, 1 kohm)
  .. T_WAKE               asleep, long enough for every bias node to settle
  T_WAKE                  sleep falls
  .. T_STOP               awake again
Figures:
  settle_ns      the largest of the four: time from sleep's falling edge (50 %) until the
                 differential level at the bench pads stays within 2 % of its value before
                 sleep (tl.outstage.settle_time_s; the record must end inside the band)
  settle_l0_ns .. settle_l3_ns  each level's own
  lev0_mv .. lev3_mv            the awake levels (mV, differential)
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

T_SLEEP_ON_S = 20e-9
T_WAKE_S = 320e-9        # 300 ns asleep
T_STOP_S = 920e-9        # 600 ns awake after the wake: three times the limit
EDGE_S = 200e-12
MAX_STEP_S = 0.5e-9      # step ceiling: the bias settles over tens of ns
TOL = 0.02               # the specification's 2 % of the trained level
HOLDS = lib.Holds(bias=True)


def sleep_pwl(vdd: float) -> str:
    a, b = T_SLEEP_ON_S, T_WAKE_S
    h = EDGE_S / 2
    pts = [(0, 0), (a - h, 0), (a + h, 1), (b - h, 1), (b + h, 0)]
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v * vdd:.4g}" for t, v in pts) + ")"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    run_dir = lib.run_folder("wake", args.out)
    corner = lib.env("SIGNOFF_CORNER")
    wall = time.time()
    ctl = list(ostage.CONTROL_PRELUDE)
    ctl += ostage.set_codes({k: lib.STATIC_CODES[k] for k in ("z", "mc", "lc", "tc")})
    for lev in range(4):
        ctl += [f"alter vlev dc = {lev}",
                f"tran 0.1n {T_STOP_S * 1e9:.1f}n 0 {MAX_STEP_S * 1e9:.2f}n $ ceiling MAX_STEP_S",
                "let vd = v(padb_p) - v(padb_n)",
                ostage.wrdata(f"wake_l{lev}.dat", ["vd"])]
    text = lib.deck_text("wake: output stage and bias through sleep", HOLDS, ctl,
                            sleep_source=sleep_pwl(lib.env_float("SIGNOFF_VDD")))
    cpu = ostage.write_and_run(run_dir, "wake", text, "wake_l3.dat")
    figs = {}
    t_wake50 = T_WAKE_S
    for lev in range(4):
        rec = ostage.read_table(run_dir / f"wake_l{lev}.dat", ["vd"], 100)
        t, v = rec["scale"], rec["vd"]
        keep = np.concatenate([[True], np.diff(t) > 0])
        t, v = t[keep], v[keep]
        before = (t > T_SLEEP_ON_S - 10e-9) & (t < T_SLEEP_ON_S - 1e-9)
        if before.sum() < 2:
            raise BenchError(f"wake: too few points before sleep in wake_l{lev}.dat")
        trained = float(np.mean(v[before]))
        asleep = float(np.interp(T_WAKE_S - 1e-9, t, v))
        figs[f"lev{lev}_mv"] = trained * 1e3
        figs[f"asleep_l{lev}_mv"] = asleep * 1e3
        figs[f"settle_l{lev}_ns"] = meas.settle_time_s(t, v, t_wake50, trained, TOL) * 1e9
    figs["settle_ns"] = max(figs[f"settle_l{k}_ns"] for k in range(4))
    for k in ["settle_ns"] + [f"settle_l{k}_ns" for k in range(4)] + [f"lev{k}_mv" for k in range(4)] \
            + [f"asleep_l{k}_mv" for k in range(4)]:
        print(f"{k} = {figs[k]:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    sys.stderr.write(f"wake {corner}: design codes z {lib.STATIC_CODES['z']}, mc {lib.STATIC_CODES['mc']}, lc {lib.STATIC_CODES['lc']}, "
                     f"tap 0; ngspice {cpu:.0f} s CPU, {time.time() - wall:.0f} s wall\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
