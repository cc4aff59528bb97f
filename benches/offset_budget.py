"""The calibration path's offset budget: the spread of a deck figure over the mismatch samples
of one `signoff sim` run (tl.spread: the sample sigma and its confidence interval).

Usage, after ``signoff sim signoff/trimlevel.toml blk_calpath --corner tt --samples 16 --out DIR``:

    python -m benches.offset_budget DIR --bench blk_calpath --corner tt --figure calpath_offset_mv --min-samples 16

signoff keeps each sample's run in DIR/spec/BENCH/CORNER_sample_K/ with its ngspice log run.log,
where the deck prints its figures as "name = number" (the spec's values.csv holds only rows of
the specification, and blk_calpath has none). Every sample folder of the corner is read, and
each log must hold the figure exactly once as a finite number; samples must be numbered 1 .. n
with none missing. Anything else stops the command (exit 1), as does a spread that cannot be
estimated (fewer than --min-samples). Prints, in the figure's unit:
  <figure>_n, _mean, _sigma, _rms, _sigma_lo, _sigma_hi   (the interval at --confidence, 0.95)
and one line per sample on stderr.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from tl.spread import SpreadError, spread


class BudgetError(SystemExit):
    """A run folder, a sample or a figure that cannot be read."""

    def __init__(self, message: str):
        super().__init__(f"offset_budget: {message}")


SAMPLE_DIR = re.compile(r"^(?P<corner>.+)_sample_(?P<k>[0-9]+)$")


def figure_in_log(text: str, figure: str, where: str) -> float:
    """The one value printed as "figure = number" in an ngspice log."""
    pat = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pat.findall(text)
    if len(found) != 1:
        raise BudgetError(f"{where}: {figure} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{where}: {figure} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {figure} = {found[0]} is not finite")
    return value


def sample_figures(run_dir: Path, bench: str, corner: str, figure: str) -> list[float]:
    """The figure of every sample of ``corner`` in a signoff sim run folder, in sample order."""
    spec = Path(run_dir) / "spec" / bench
    if not spec.is_dir():
        raise BudgetError(f"{spec}: no such folder (run signoff sim ... {bench} --samples N --out {run_dir})")
    samples = {}
    for d in spec.iterdir():
        m = SAMPLE_DIR.match(d.name)
        if d.is_dir() and m and m.group("corner") == corner:
            samples[int(m.group("k"))] = d
    if not samples:
        raise BudgetError(f"{spec}: no samples of corner {corner}")
    ks = sorted(samples)
    if ks != list(range(1, len(ks) + 1)):
        raise BudgetError(f"{spec}: the samples of {corner} are {ks}, not 1 .. {len(ks)}")
    values = []
    for k in ks:
        log = samples[k] / "run.log"
        if not log.is_file():
            raise BudgetError(f"{log}: missing")
        values.append(figure_in_log(log.read_text(errors="replace"), figure, str(log)))
    return values


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--bench", default="blk_calpath")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--figure", default="calpath_offset_mv")
    ap.add_argument("--min-samples", type=int, default=16)
    ap.add_argument("--confidence", type=float, default=0.95)
    args = ap.parse_args(argv)
    values = sample_figures(args.run_dir, args.bench, args.corner, args.figure)
    for k, v in enumerate(values, 1):
        sys.stderr.write(f"{args.bench} {args.corner} sample {k}: {args.figure} = {v:g}\n")
    try:
        s = spread(values, confidence=args.confidence, min_samples=args.min_samples)
    except SpreadError as err:
        raise BudgetError(str(err)) from None
    f = args.figure
    print(f"{f}_n = {s.n}")
    print(f"{f}_mean = {s.mean:.4f}")
    print(f"{f}_sigma = {s.sigma:.4f}")
    print(f"{f}_rms = {s.rms:.4f}")
    print(f"{f}_sigma_lo = {s.sigma_lo:.4f}")
    print(f"{f}_sigma_hi = {s.sigma_hi:.4f}")
    sys.stderr.write(f"{args.bench} {args.corner}: {f} sigma {s.sigma:.3f} over {s.n} samples, "
                     f"{s.confidence * 100:g} % interval {s.sigma_lo:.3f} .. {s.sigma_hi:.3f}; mean "
                     f"{s.mean:.3f}, rms {s.rms:.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
