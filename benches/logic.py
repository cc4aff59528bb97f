"""The logic bench: the cocotb cases around the plant, then the Icarus reset test of tl_top.

Serves the command bench ``logic`` of signoff/trimlevel.toml (no cells: the logic is
SystemVerilog, simulated in Icarus; no corner bears on it, the plant's parameter files carry
theirs). Works in $SIGNOFF_DIR (or --out). $SIGNOFF_NETLIST and $SIGNOFF_HEADER are not
read: this bench simulates no analog cell.

Steps
 1. Each case of tb/logic/cases.py: tl.train.train runs tl_top in Icarus through cocotb
    against tl.plant, in its own folder; the case checks its own expectations.
 2. The reset test: tb/reset/tb_reset.sv with tl_top in Icarus, from reset through every
    state of the sequencer (at most RESET_CYCLES clk160 cycles after the release); it counts
    the output ports with an unknown bit after reset, the states it visited and the value
    checks of the states that failed. It is one more line of the case list (``reset_walk``):
    it fails unless all nine states were visited with no wrong value and no output port
    unknown (row logic_reset reads the same count as reset_unknown).
 3. Prints, as ``name = number``:
      failures       cases that failed their checks (or whose training run failed), the
                     reset walk among them
      cases          cases run (the reset walk among them)
      reset_unknown  output ports of tl_top unknown after reset

Exits 1 when the simulator cannot run (a missing iverilog or vvp, a build that fails, a run
without its result), or the reset test prints no count.
"""

from __future__ import annotations

import argparse
from dataclasses import dataclass
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import lib
from benches.lib import ROOT, BenchError
from tb.logic import cases
from tl.train import RTL_SOURCES, SimulationError

RESET_BENCH = ROOT / "tb" / "reset" / "tb_reset.sv"
RESET_CYCLES = 12000             # the most cycles of the walk (it ends after about 3900: 3937 cycles with the waits of tl_regs at reset)
RESET_STATES = 9                # IDLE, BIAS, ZCAL, LTRIM, TAP, DATA, SLEEP, WAKE, SAFE


def run_reset_test(work, repo=ROOT, cycles=RESET_CYCLES):
    """ResetReport of the reset test, built from repo's sources in work. BenchError when it
    cannot build or run, or prints no count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    repo = Path(repo)
    sources = [str(repo / "rtl" / name) for name in RTL_SOURCES]
    sources.append(str(repo / "tb" / "reset" / "tb_reset.sv"))
    vvp_file = work / "tb_reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp_file)] + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"reset test does not build:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(vvp_file), f"+cycles={cycles}"], cwd=work,
                         capture_output=True, text=True)
    (work / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"reset test did not run:\n{ran.stdout}{ran.stderr}")
    return parse_reset_output(ran.stdout, cycles)


@dataclass(frozen=True)
class ResetReport:
    """The reset test's counts: unknown output ports, cycles run, states visited (of 9),
    value checks failed. passed: every state visited, no value check failed and no output
    port unknown."""
    unknown: int
    cycles: int
    states: int
    wrong: int

    @property
    def passed(self):
        return self.states == RESET_STATES and self.wrong == 0 and self.unknown == 0


def parse_reset_output(text, cycles):
    """ResetReport from the reset bench's output; BenchError if a count is missing,
    repeated, or the cycles run exceed those allowed."""
    found = {}
    for name in ("unknown", "cycles", "states", "wrong"):
        values = re.findall(rf"^reset_{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"reset test printed no single reset_{name}:\n{text}")
        found[name] = int(values[0])
    if found["cycles"] > cycles:
        raise BenchError(f"reset test ran {found['cycles']} cycles, allowed {cycles}")
    return ResetReport(**found)


def describe(outcome):
    """One line of text for a case (no '=' in it: not a figure)."""
    r, ideal = outcome.result, outcome.ideal
    head = f"case {outcome.case.name}: {'pass' if outcome.passed else 'FAIL'}"
    if r is None:
        return f"{head}; {'; '.join(outcome.problems)}"
    status = "unread" if r.status is None else f"0x{r.status:02x}"
    levels = outcome.levels or ideal
    at_z = "" if levels.z == ideal.z else f" at z {levels.z}; {ideal.mc} at z {ideal.z}"
    at_zl = "" if levels.z == ideal.z else f" at z {levels.z}; {ideal.lc} at z {ideal.z}"
    text = (f"{head}; state {r.state}, flags {','.join(r.flags) or 'none'}, STATUS {status}, "
            f"z {r.z} (ideal {ideal.z}), mc {r.mc} ({levels.mc}{at_z}), "
            f"lc {r.lc} ({levels.lc}{at_zl}), tc {r.tc}, "
            f"{r.cycles} cycles, train {r.train_us:.3f} us, {r.comparisons} comparisons")
    if r.wake_cycles is not None:
        text += f", wake {r.wake_cycles} cycles with {r.wake_comparisons} comparisons"
    if outcome.problems:
        text += "; " + "; ".join(outcome.problems)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    out = lib.run_folder("logic", args.out)

    try:
        outcomes = [cases.run_case(case, out / "cases") for case in cases.CASES]
        reset = run_reset_test(out / "reset")
    except (SimulationError, BenchError) as err:
        print(f"logic bench cannot run: {err}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(describe(outcome))
    print(f"case reset_walk: {'pass' if reset.passed else 'FAIL'}; {reset.states} of "
          f"{RESET_STATES} states visited, {reset.wrong} value checks failed, "
          f"{reset.unknown} output ports unknown, in {reset.cycles} cycles after the release")
    failed = sum(not o.passed for o in outcomes) + (not reset.passed)
    print(f"failures = {failed}")
    print(f"cases = {len(outcomes) + 1}")
    print(f"reset_unknown = {reset.unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
