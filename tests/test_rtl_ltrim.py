"""tl_ltrim in Icarus (tb/ltrim/tb_ltrim.sv, self-checking). The lc search at level 0 with mc
tracking it at half rate: at every comparison of that search mc equals clamp(m1 + floor((c -
32) / 2), 0, LEVEL_CODE_MAX) for trial codes c at, above and below 32 (floor, not truncation,
below), clamped at 0 and at the ceiling; after the lc pair (an abort in the third search) lc is
the pair's mean and mc that mean's tracked code (the result pair, at lc 49 and 9). The third
search, mc in a 16-code window around each swap's first result shifted by floor((lc - 32) / 2),
finds a target inside the shifted window in 4 comparisons each way (above and below lc 32,
where an unshifted window would miss it), falls back to a full 6-bit search when its result
sits at a window edge inside the code range (target below or above the window), and flags mc
out of reach at the end of the range, then runs the pair again until aborted; swapped results
within the tolerance (35, tl_regs' reset value) converge, beyond it they run again with
swap_mc; swaps 12 codes either side of the target (about a 3 sigma offset) keep each swap's
third search, and each swap's fourth search, inside its own window (no full search). The fourth
search, lc's 16-code window at level 0 around each swap's lc result, with mc tracking from the
third search's result m3 at the lc pair's result q2: at every one of its comparisons mc equals
clamp(m3 + floor((lc - 32) / 2) - floor((q2 - 32) / 2), 0, LEVEL_CODE_MAX), also at
trials where floor((lc - q2) / 2), the other reference, gives another mc; a target inside the
window is found in 4 comparisons each way, one above or below it sends the fourth search to a
full tracked search, one beyond the ceiling ends it there with reach_lc (mc tracked to it,
clamped at the ceiling). Only levels 1 and 0 are held while busy,
with sel 2 + level. The top of the range is the ceiling LEVEL_CODE_MAX: a target at it is found
(the window ends there), one above it ends at it with the reach flag (mc, lc, and mc after the
window), and no code above it is ever driven. The bench runs at the default ceiling (63) and
at a ceiling of 52 given as a parameter, where trials above the ceiling exist: there a copy
whose trial code is not clamped (tests/faults/ltrim_trial_unclamped.patch) must fail. A copy
whose tracking truncates (lc - 32) / 2 toward zero instead of taking its floor
(tests/faults/ltrim_track_truncated.patch) must fail the tracking below 32 and the result pair;
a copy whose fourth search tracks by floor((lc - q2) / 2) (tests/faults/ltrim_track4_reference.patch)
must fail track4_reference and leave the second search's tracking checks passing."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FAULT = REPO / "tests" / "faults" / "ltrim_trial_unclamped.patch"
TRUNCATED = REPO / "tests" / "faults" / "ltrim_track_truncated.patch"
REFERENCE = REPO / "tests" / "faults" / "ltrim_track4_reference.patch"
CHECKS = ("window_inside", "track_at_and_above_32", "window_shifted_down", "track_below_32",
          "result_pair", "window_below_edge", "window_above_edge", "window_at_range_end",
          "track_clamped_at_0", "ceiling_reached", "track_clamped_at_ceiling", "mc_over_ceiling",
          "lc_over_ceiling", "window_then_over_ceiling", "lc_window_inside", "track4_reference",
          "lc_window_above_edge", "lc_window_below_edge", "lc4_over_ceiling",
          "swap_within_tolerance", "window_per_swap", "lc_window_per_swap",
          "swap_beyond_tolerance", "levels_0_and_1", "never_above_ceiling")


def run_bench(root, work, ceiling):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    out = work / f"tb_{ceiling}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", f"-Ptb_ltrim.CEIL={ceiling}", "-o", str(out),
                    "rtl/tl_ltrim.sv", "tb/ltrim/tb_ltrim.sv"], cwd=root, check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)


def patched_copy(tmp_path, patch):
    """A copy of rtl/ and tb/ltrim/ with the deliberate test bug ``patch`` applied (it must apply
    exactly)."""
    copy = tmp_path / "copy"
    shutil.copytree(REPO / "rtl", copy / "rtl")
    shutil.copytree(REPO / "tb" / "ltrim", copy / "tb" / "ltrim")
    assert patch.read_text().startswith("Deliberate test bug:")
    patched = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return copy


@pytest.mark.parametrize("ceiling,shown", [(0, 63), (52, 52)])
def test_level_trim_bench_passes(tmp_path, ceiling, shown):
    done = run_bench(REPO, tmp_path, ceiling)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"tb_ltrim: ceiling {shown}" in done.stdout
    assert re.search(rf"^checks {len(CHECKS)} failed 0$", done.stdout, re.M), done.stdout
    for name in CHECKS:
        assert f"CHECK {name}: ok" in done.stdout


def test_unclamped_trial_is_caught_at_a_lower_ceiling(tmp_path):
    copy = patched_copy(tmp_path, FAULT)
    done = run_bench(copy, tmp_path, 52)
    assert done.returncode != 0
    assert "CHECK never_above_ceiling: FAILED" in done.stdout


@pytest.mark.parametrize("ceiling", [0, 52])
def test_truncated_tracking_is_caught(tmp_path, ceiling):
    copy = patched_copy(tmp_path, TRUNCATED)
    done = run_bench(copy, tmp_path, ceiling)
    assert done.returncode != 0
    assert "CHECK track_below_32: FAILED" in done.stdout
    assert "CHECK result_pair: FAILED" in done.stdout
    assert "CHECK track_at_and_above_32: ok" in done.stdout     # floor = truncation at and above


@pytest.mark.parametrize("ceiling", [0, 52])
def test_other_tracking_reference_is_caught(tmp_path, ceiling):
    copy = patched_copy(tmp_path, REFERENCE)
    done = run_bench(copy, tmp_path, ceiling)
    assert done.returncode != 0
    assert "CHECK track4_reference: FAILED" in done.stdout
    for name in ("track_at_and_above_32", "track_below_32", "result_pair"):
        assert f"CHECK {name}: ok" in done.stdout           # the second search is unchanged
