"""The logic bench: the cocotb cases around the plant, then the Icarus reset test of tl_top.

Serves the command bench ``logic`` of signoff/trimlevel.toml (no cells: the logic is
SystemVerilog, simulated in Icarus; no corner bears on it, the plant's parameter files carry
theirs). Works in $SIGNOFF_DIR (or --out). $SIGNOFF_NETLIST and $SIGNOFF_HEADER are not
read: this bench simulates no analog cell.

Steps
 1. Each case of tb/logic/cases.py: tl.train.train runs tl_top in Icarus through cocotb
    against tl.plant, in its own folder; the case checks its own expectations.
 2. The reset test: tb/reset/tb_reset.sv with tl_top in Icarus, 2000 clk160 cycles after the
    release; it counts the output ports with an unknown bit after reset.
 3. Prints, as ``name = number``:
      failures       cases that failed their checks (or whose training run failed)
      cases          cases run
      reset_unknown  output ports of tl_top unknown after reset

Exits 1 when the simulator cannot run (a missing iverilog or vvp, a build that fails, a run
without its result), or the reset test prints no count.
"""

from __future__ import annotations

import argparse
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
RESET_CYCLES = 2000


def run_reset_test(work, repo=ROOT, cycles=RESET_CYCLES):
    """(unknown output ports, cycles checked) of the reset test, built from repo's sources in
    work. BenchError when it cannot build or run, or prints no count."""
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


def parse_reset_output(text, cycles):
    """(unknown ports, cycles) from the reset bench's output; BenchError if either count is
    missing, repeated or the cycles differ from those asked for."""
    unknown = re.findall(r"^reset_unknown = (\d+)$", text, re.M)
    checked = re.findall(r"^reset_cycles = (\d+)$", text, re.M)
    if len(unknown) != 1 or len(checked) != 1:
        raise BenchError(f"reset test printed no single count:\n{text}")
    if int(checked[0]) != cycles:
        raise BenchError(f"reset test checked {checked[0]} cycles, asked for {cycles}")
    return int(unknown[0]), int(checked[0])


def describe(outcome):
    """One line of text for a case (no '=' in it: not a figure)."""
    r, ideal = outcome.result, outcome.ideal
    head = f"case {outcome.case.name}: {'pass' if outcome.passed else 'FAIL'}"
    if r is None:
        return f"{head}; {'; '.join(outcome.problems)}"
    status = "unread" if r.status is None else f"0x{r.status:02x}"
    text = (f"{head}; state {r.state}, flags {','.join(r.flags) or 'none'}, STATUS {status}, "
            f"z {r.z} (ideal {ideal.z}), mc {r.mc} ({ideal.mc}), lc {r.lc} ({ideal.lc}), tc {r.tc}, "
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
        unknown, checked = run_reset_test(out / "reset")
    except (SimulationError, BenchError) as err:
        print(f"logic bench cannot run: {err}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(describe(outcome))
    print(f"reset test: {unknown} output ports unknown in {checked} cycles after the release")
    print(f"failures = {sum(not o.passed for o in outcomes)}")
    print(f"cases = {len(outcomes)}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
