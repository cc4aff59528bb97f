"""The pad coil's bench (command bench ``coil`` of signoff/tx_coil.toml, row coil_srf): the
self-resonance of each coil of tx_coil with its own capacitance, from the netlist that signoff
gives ($SIGNOFF_NETLIST: the block's extracted netlist, models/tx_coil_model.spice, the project's
model of the drawn coils).

One ngspice session: tx_coil with its substrate at 0 V; for each coil (p, n) and each side (the
stage's side driven with the pad's side grounded, then the other way about), an .ac of a 1 A
test current into the driven side, 40 points a decade from 1 GHz to 200 GHz, the other coil's
ports left open (an open coil is a small load on nothing: the two coils share only the
substrate, which is ground here). From each record (tl.coil.srf_hz) the first frequency at which
the reactance turns from inductive to capacitive; a coil's figure is the lower of its two sides, and
  srf_ghz    the lower of the two coils' (tl.coil.worst_srf)
  l_nh       the worse coil's inductance at 1 GHz, Im Z / (2 pi f), its stage's side driven
A missing or garbled record, a failed run or a sweep that never resonates stops the bench
with a non-zero exit.
"""

from __future__ import annotations

import argparse
import math
import sys
import time

from benches import lib, ostage
from benches.lib import BenchError
from tl import coil as meas

F_START_HZ, F_STOP_HZ, POINTS_PER_DECADE = 1e9, 200e9, 40
COILS = {"p": ("drv_p", "pad_p"), "n": ("drv_n", "pad_n")}
COLS = ["zr", "zi"]


def record_name(coil: str, driven: str) -> str:
    return f"coil_{coil}_{driven}.dat"


def deck_text() -> str:
    files = lib.signoff_files("coil")
    lines = ["self-resonance of each pad coil (tx_coil's extracted netlist)",
             f".include {files.header}", f".include {files.netlist}",
             "xcoil cdrv_p cpad_p cdrv_n cpad_n 0 tx_coil"]
    # each port: a 1 A ac test source and a grounding switch, as a 0 V source or a 1 Tohm resistor
    ctl = list(ostage.CONTROL_PRELUDE)
    for coil, ports in COILS.items():
        for port in ports:
            lines += [f"I{port} 0 c{port} dc 0 ac 0", f"Rg{port} c{port} 0 1e12"]
    for coil, ports in COILS.items():
        for k, driven in enumerate(ports):
            other = ports[1 - k]
            ctl += [f"alter i{driven} acmag = 1", f"alter rg{other} = 1e-6",
                    f"ac dec {POINTS_PER_DECADE} {F_START_HZ:g} {F_STOP_HZ:g}",
                    f"let zr = real(v(c{driven}))", f"let zi = imag(v(c{driven}))",
                    ostage.wrdata(record_name(coil, driven), COLS), "destroy all",
                    f"alter i{driven} acmag = 0", f"alter rg{other} = 1e12"]
    lines += [".control"] + ctl + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(records: dict) -> tuple[dict, dict]:
    """records: {(coil, driven): (f, zr, zi)} -> figures and the detail by coil and side."""
    by_side, by_coil = {}, {}
    for coil, ports in COILS.items():
        for driven in ports:
            f, zr, zi = records[(coil, driven)]
            by_side[(coil, driven)] = meas.srf_hz(f, zr, zi)
        by_coil[coil] = min(by_side[(coil, p)] for p in ports)
    worst, srf = meas.worst_srf(by_coil)
    f, _, zi = records[(worst, COILS[worst][0])]
    if not math.isclose(f[0], F_START_HZ, rel_tol=1e-6):
        raise BenchError(f"coil: the sweep starts at {f[0]:g} Hz, not {F_START_HZ:g}")
    l_nh = zi[0] / (2 * math.pi * f[0]) * 1e9
    return {"srf_ghz": srf / 1e9, "l_nh": l_nh}, {"side": by_side, "worst": worst}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    run_dir = lib.run_folder("coil", args.out)
    corner = lib.env("SIGNOFF_CORNER")
    wall = time.time()
    for old in run_dir.glob("coil_*.dat"):
        old.unlink()
    last = record_name("n", COILS["n"][1])
    cpu = ostage.write_and_run(run_dir, "coil", deck_text(), last)
    records = {}
    for coil, ports in COILS.items():
        for driven in ports:
            rec = ostage.read_table(run_dir / record_name(coil, driven), COLS, 10)
            records[(coil, driven)] = (list(rec["scale"]), list(rec["zr"]), list(rec["zi"]))
    try:
        figs, detail = figures(records)
    except meas.MeasureError as err:
        raise BenchError(f"coil: {err}")
    for k, v in figs.items():
        if not math.isfinite(v):
            raise BenchError(f"coil: {k} = {v} is not finite")
    print(f"srf_ghz = {figs['srf_ghz']:.4f}")
    print(f"l_nh = {figs['l_nh']:.4f}")
    sys.stderr.write(f"coil {corner}: self-resonance by coil and driven side (GHz) "
                     + ", ".join(f"{c} {d} {v / 1e9:.3f}" for (c, d), v in detail["side"].items())
                     + f"; worse coil {detail['worst']}; ngspice {cpu:.1f} s CPU, "
                     f"{time.time() - wall:.1f} s wall\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
