"""tl_ltrim in Icarus (tb/ltrim/tb_ltrim.sv, self-checking): the third search, mc in a 16-code
window around each swap's first result, finds a target inside the window in 4 comparisons each way,
falls back to a full 6-bit search when its result sits at a window edge inside the code range
(target below or above the window), and flags mc out of reach at the end of the range, then
runs the pair again until aborted; swapped results within the tolerance converge, beyond it
they run again with swap_mc; swaps 7 codes either side of the target (a 3 sigma offset) keep
each swap's third search inside its own window (no full search). The
top of the range is the ceiling LEVEL_CODE_MAX: a target at it is found (the window ends
there), one above it ends at it with the reach flag (mc, lc, and mc after the window), and no
code above it is ever driven."""

import re
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def test_level_trim_bench_passes(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), "rtl/tl_ltrim.sv",
                    "tb/ltrim/tb_ltrim.sv"], cwd=REPO, check=True, capture_output=True,
                   text=True)
    done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^checks 12 failed 0$", done.stdout, re.M), done.stdout
    for name in ("window_inside", "window_below_edge", "window_above_edge",
                 "window_at_range_end", "ceiling_reached", "mc_over_ceiling", "lc_over_ceiling",
                 "window_then_over_ceiling", "swap_within_tolerance", "window_per_swap",
                 "swap_beyond_tolerance",
                 "never_above_ceiling"):
        assert f"CHECK {name}: ok" in done.stdout
