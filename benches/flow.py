"""The flow bench: tl_top through the kit's stock OpenROAD flow (flow/run.sh), then its reports.

Serves the command bench ``flow`` of signoff/trimlevel.toml (no cells, no corner of its own: the
flow times the kit's slow and fast Liberty corners itself, in one run). Runs flow/run.sh with
its work folder (WORK_HOME) in $SIGNOFF_DIR/flow (or --out), emptied first, so that every run
builds from the RTL; --reuse DIR reads a finished build instead (e.g. build/flow of `make flow`),
for working on this bench only.

Reports read, under WORK_HOME's reports/, logs/ and results/ ... /ihp-sg13g2/tl_top/base/:
  reports/6_finish_corners.rpt  the worst setup and hold slack at each corner, written by the
                                final report step (flow/final_corners.tcl, POST_FINAL_REPORT_TCL)
  reports/6_finish.rpt          the stock final report: max slew, max cap and max fanout
                                violation counts, report_power at each corner
  reports/5_route_drc.rpt       detailed routing's DRC report (one "violation type:" a violation)
  logs/5_2_route.json           detailed routing's metrics: detailedroute__route__drc_errors
  logs/6_report.json            the final metrics: worst slacks over both corners, areas, counts
  results/6_final.sdc           the SDC that the flow wrote last: its set_timing_derate lines

Prints, as ``name = number``:
  setup_slack_ns  worst setup slack after routing, over the slow and fast corners
  hold_slack_ns   worst hold slack, the same
  violations      detailed-routing DRC violations + max slew, cap and fanout violations
  derate_pct      the smaller of the early and late derates of the final SDC, over cell and
                  net delays, clock and data paths (0 where one is not set)
  area_um2        core area of the routed design (finish__design__core__area)
  cell_area_um2   area of its standard cells, fill cells aside (finish__design__instance__area__stdcell)
  cells           its standard-cell instances, fill cells aside (the flow counts them
                  apart; finish__design__instance__count__stdcell), buffers and clock tree in
  power_mw        total power at the slow corner (6_finish.rpt's report_power, OpenSTA's
                  default activity)
  setup_slack_CORNER_ns, hold_slack_CORNER_ns, drc_violations, drv_violations: the parts
  flow_wall_s, flow_cpu_s  wall and CPU time of flow/run.sh (not with --reuse)

Exits 1 when the flow fails, a report is missing or unread, a number does not parse, or the
per-corner slacks disagree with the flow's own worst over both corners.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches import lib

ROOT = Path(__file__).resolve().parents[1]
RUN_SH = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "tl_top" / "base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    """A report of the flow is missing, unread, or holds a number that does not parse."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


def to_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not finite")
    return value


def to_int(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{what}: {text!r} is not a count")
    return int(text)


def parse_corner_slacks(text, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from 6_finish_corners.rpt: a "Corner: NAME" line,
    then "worst slack max X" and "worst slack min Y". Every corner asked for needs both, once;
    any other line (but '#' comments and blank ones) is garbled."""
    found = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = re.fullmatch(r"Corner: (\S+)", line)
        if m:
            corner = m.group(1)
            if corner in found:
                raise FlowReportError(f"corner {corner} reported twice (line {number})")
            found[corner] = {}
            continue
        m = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not m or corner is None:
            raise FlowReportError(f"garbled corner report line {number}: {line!r}")
        kind = "setup" if m.group(1) == "max" else "hold"
        if kind in found[corner]:
            raise FlowReportError(f"{kind} slack of {corner} reported twice (line {number})")
        found[corner][kind] = to_float(m.group(2), f"{kind} slack of {corner}")
    for corner in corners:
        for kind in ("setup", "hold"):
            if kind not in found.get(corner, {}):
                raise FlowReportError(f"no {kind} slack for corner {corner}")
    return {corner: found[corner] for corner in corners}


def worst_slacks(slacks):
    """(worst setup, worst hold) over the corners of parse_corner_slacks."""
    return (min(v["setup"] for v in slacks.values()),
            min(v["hold"] for v in slacks.values()))


def parse_drv_counts(text):
    """{"slew", "cap", "fanout": count} from the stock 6_finish.rpt's lines
    "max slew violation count N" (and cap, fanout); each exactly once."""
    counts = {}
    for kind in ("slew", "cap", "fanout"):
        lines = re.findall(rf"^max {kind} violation count(.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowReportError(f"{len(lines)} 'max {kind} violation count' lines, not one")
        counts[kind] = to_int(lines[0].strip(), f"max {kind} violation count")
    return counts


def parse_power_w(text, corner="slow"):
    """Total power (W) of report_power at one corner in the stock 6_finish.rpt: in the section
    after its "... report_power" heading, the first "Total" row after the line "Corner: NAME"
    (the row's fourth number)."""
    headings = [m.end() for m in re.finditer(r"^\S.* report_power\s*$", text, re.M)]
    if len(headings) != 1:
        raise FlowReportError(f"{len(headings)} report_power sections, not one")
    parts = re.split(r"^Corner: (\S+)\s*$", text[headings[0]:], flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if corner not in sections:
        raise FlowReportError(f"no report_power for corner {corner}")
    for line in sections[corner].splitlines():
        fields = line.split()
        if fields[:1] == ["Total"]:
            if len(fields) < 5:
                raise FlowReportError(f"garbled power total: {line!r}")
            return to_float(fields[4], f"total power at {corner}")
    raise FlowReportError(f"no Total row in report_power of corner {corner}")


def parse_drc_report(text):
    """Violations in detailed routing's DRC report: one "violation type:" line each (an empty
    report is none). A line of another kind that does not belong to an entry is garbled."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\s+(srcs|bbox|cellEdge|congestion|comment)\b|\s*srcs:|\s*bbox", line):
            raise FlowReportError(f"garbled DRC report line {number}: {line!r}")
        elif count == 0:
            raise FlowReportError(f"DRC report line {number} outside a violation: {line!r}")
    return count


DERATE_KINDS = ("cell", "net")
DERATE_PATHS = ("clock", "data")


def parse_derate_pct(sdc_text):
    """The smaller of the early and late derates (%) of an SDC's set_timing_derate lines, over
    cell and net delays and clock and data paths: early 0.95 is 5 %, late 1.05 is 5 %. A line
    without -cell_delay/-net_delay covers both kinds (and without -clock/-data, both paths);
    a kind, path or side that no line sets counts 0 %. Instance or library-cell derates
    (a line with an object) and -cell_check lines are not counted."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        args = words[1:]
        side = [a for a in args if a in ("-early", "-late")]
        if len(side) != 1:
            raise FlowReportError(f"set_timing_derate without one of -early, -late: {line!r}")
        numbers = [a for a in args if not a.startswith("-")]
        if len(numbers) != 1:
            if len(numbers) > 1:
                continue                                  # an object's own derate
            raise FlowReportError(f"set_timing_derate without a factor: {line!r}")
        factor = to_float(numbers[0], "derate factor")
        if "-cell_check" in args:
            continue
        kinds = [k for k in DERATE_KINDS if f"-{k}_delay" in args] or list(DERATE_KINDS)
        paths = [p for p in DERATE_PATHS if f"-{p}" in args] or list(DERATE_PATHS)
        for kind in kinds:
            for path in paths:
                factors[(kind, path, side[0])] = factor
    pcts = []
    for kind in DERATE_KINDS:
        for path in DERATE_PATHS:
            early = factors.get((kind, path, "-early"), 1.0)
            late = factors.get((kind, path, "-late"), 1.0)
            pcts += [(1.0 - early) * 100.0, (late - 1.0) * 100.0]
    return round(min(pcts), 6)


def read_metrics(path):
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowReportError(f"{path} is not JSON: {err}") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path} holds no metrics object")
    return data


def metric(data, key, what=None):
    if key not in data:
        raise FlowReportError(f"metric {key} missing ({what or 'flow metrics'})")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"metric {key} = {value!r} is not a number")
    return value


def read_build(work):
    """Every figure of a finished build in WORK_HOME work: {name: number}."""
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE

    slacks = parse_corner_slacks(read_text(reports / "6_finish_corners.rpt"))
    setup, hold = worst_slacks(slacks)
    final = read_metrics(logs / "6_report.json")
    # the flow's own worst over both corners must be the worst of the corners'
    for kind, mine in (("setup", setup), ("hold", hold)):
        theirs = metric(final, f"finish__timing__{kind}__ws", "6_report.json")
        if abs(theirs - mine) > 0.0015:
            raise FlowReportError(f"worst {kind} slack {mine} of the corners differs from the "
                                  f"flow's {theirs}")
    finish = read_text(reports / "6_finish.rpt")
    drv = parse_drv_counts(finish)
    drc = parse_drc_report(read_text(reports / "5_route_drc.rpt"))
    drc_metric = metric(read_metrics(logs / "5_2_route.json"),
                        "detailedroute__route__drc_errors", "5_2_route.json")
    if drc_metric != drc:
        raise FlowReportError(f"DRC report lists {drc} violations, routing's metric {drc_metric}")
    derate = parse_derate_pct(read_text(results / "6_final.sdc"))
    power = parse_power_w(finish, "slow")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc + drv["slew"] + drv["cap"] + drv["fanout"],
        "derate_pct": derate,
        "area_um2": metric(final, "finish__design__core__area", "6_report.json"),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell", "6_report.json"),
        "cells": metric(final, "finish__design__instance__count__stdcell", "6_report.json"),
        "power_mw": power * 1e3,
        **{f"setup_slack_{c}_ns": slacks[c]["setup"] for c in CORNERS},
        **{f"hold_slack_{c}_ns": slacks[c]["hold"] for c in CORNERS},
        "drc_violations": drc,
        "drv_violations": drv["slew"] + drv["cap"] + drv["fanout"],
    }


def run_flow(work, log):
    """flow/run.sh into an emptied WORK_HOME; (wall s, CPU s); FlowReportError if it fails."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TL_FLOW_WORK=str(work))
    start = time.monotonic()
    before = os.times()
    with open(log, "w") as out:
        done = subprocess.run([str(RUN_SH)], cwd=ROOT, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if done.returncode != 0:
        raise FlowReportError(f"flow/run.sh failed (exit {done.returncode}); log: {log}")
    return wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--reuse", type=Path, default=None,
                        help="read this finished WORK_HOME (e.g. build/flow) instead of running")
    args = parser.parse_args(argv)
    try:
        timing = {}
        if args.reuse:
            work = args.reuse
        else:
            out = lib.run_folder("flow", args.out)
            work = out / "flow"
            wall, cpu = run_flow(work, out / "flow.log")
            timing = {"flow_wall_s": wall, "flow_cpu_s": cpu}
            print(f"flow log: {out / 'flow.log'}; the flow's logs: {work / 'logs' / STAGE}")
        figures = read_build(work)
    except FlowReportError as err:
        print(f"flow bench cannot run: {err}", file=sys.stderr)
        return 1
    for name, value in {**figures, **timing}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
