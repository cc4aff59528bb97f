#!/usr/bin/env python3
"""Write docs/datasheet.md and the README's table of results from a signoff run's own outputs and
the project's sources, and copy the plots and plant cases that the docs and tests keep.

    .venv/bin/python docs/make_datasheet.py [--run CLONE] [--out docs/datasheet.md] [--draft]
    .venv/bin/python docs/make_datasheet.py --plots-only [--run CLONE]
    make datasheet [RUN=CLONE] [DRAFT=1]       # datasheet, README's table of results, plots
    make plots [RUN=CLONE]                     # plots and plant cases only

What comes from where (SPEC = CLONE/build/signoff/NAME/spec):

| part of the datasheet | input |
|---|---|
| first line: commit and date of the run, its verdicts | `git` of CLONE (HEAD, its working tree), mtime of values.csv, CLONE/build/signoff/NAME/report.json |
| specification table: limit, unit, corners, about | CLONE/signoff/NAME.toml and the limits file it includes, NAME = trimlevel, tx_drv, tx_coil |
| value at each corner (worst over samples, sample named) | SPEC/values.csv |
| status | SPEC/table.md (signoff's own status) and CLONE/signoff/pending |
| source (model, extracted, schematic, logic, flow; not built) | the row's bench (its figure's prefix) and that bench's cells in CLONE/signoff/NAME.toml; MODELLED_EXTRACTION and CELLS_ALONE below |
| operating range | the corners of CLONE/signoff/trimlevel.toml (its limits file) |
| not met | every row of CLONE/signoff/pending, key and reason |
| block diagram | the README's block diagram |
| ports | headers of blocks/tx_slice.spice and rtl/tl_top.sv |
| training: states and registers | headers of rtl/tl_seq.sv and rtl/tl_regs.sv |
| IBIS-AMI parameters | ami/trimlevel_tx.ami, read by pyibis-ami's parser |
| IBIS C_comp (by value and by corner) and the commit of its runs | ibis/trimlevel.ibs, read by the project's strict reader (ibis/ibs_file.py) |
| logic flow: area, cells, power | rows of bench flow in values.csv, else the flow bench's own log in the run |
| crosstalk: the two-lane bench's transistor figures (XTALK_FIGURES) at the corners of its rows | SPEC/xtalk/CORNER/command.log, its `name = value` lines; the model's penalty at every corner from SPEC/values.csv (row xtalk_penalty) |
| plots | docs/*.png (channel_loss.png, layout_tx_drv.png and layout_tx_coil.png committed by their own commands); RUN_FILES below copied from the run's bench folders; docs/eye_worst.png from the run's lane folder of the worst sub-eye corner; docs/eye_xtalk_tt.png from SPEC/xtalk/tt/eye.png where the configuration holds the two-lane bench |
| prose | docs/datasheet_intro.md (words only: no bench figure is typed there) |

The README's table of results (between the lines README_BEGIN and README_END) is the same
specification table in short, from the same run, its first line naming the run and its verdicts;
its crosstalk figures (between XTALK_BEGIN and XTALK_END) are the datasheet's crosstalk table,
from the same run, with the same first line.

A row that the run did not measure is shown as not measured, or as not built where the open
items (signoff/pending) say so; never as met. A row whose bench is not in the configuration must
stand in the open items. signoff's status and values.csv must agree: a status with no value, or
a value under "not measured", stops the generator.

The plots and plant cases that the docs and tests keep (RUN_FILES, PLANT_CASES) are copied from
the run's bench folders: the benches write only into their run folders. `--plots-only` copies
them and writes nothing else; the datasheet copies the plots (not the plant cases).

CLONE (default: the project itself) is the clone in which `signoff run` was made; the sources
(rtl, blocks, ami, prose) are the project's own (this file's checkout).

A missing, garbled or inconsistent input stops the generator with a message and exit code 1,
before it writes anything. --draft lets three inputs that later work adds be absent, and says
so in the datasheet and in its first line: the .ami file, the IBIS file, the lane's eye.png at the worst
corner, the runs of signoff/tx_drv.toml and signoff/tx_coil.toml, and the two-lane bench's eye
and figures. Without --draft each of them must be there. A two-lane figure is "no value" only
where the bench itself prints none because a transistor sub-eye is closed (its subeye_min_mv at
most 0: the model's and the AMI's errors).
"""

from __future__ import annotations

import argparse
import csv
import datetime as dt
import fnmatch
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIGS = ("trimlevel", "tx_drv", "tx_coil")   # signoff configurations whose rows the datasheet lists
MAIN_CONFIG = "trimlevel"                  # its corners are the datasheet's columns
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8                          # signoff's table.md: Row Limit Worst Unit Where Least Greatest Status
WORST_EYE_ROW = "subeye_height"            # the row whose worst corner gives docs/eye_worst.png
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")   # signoff's last line, SIGNOFF VERDICT, in report.json
README_BEGIN = "<!-- results: begin"          # the README's generated table of results lies between
README_END = "<!-- results: end -->"          # a line starting with README_BEGIN and this line
NOT_BUILT = "not built"                       # a pending reason that starts so: the row's part is not built


@dataclass
class RunFile:
    """A file that the docs or tests keep, copied from a bench's folder of the run."""
    dest: str        # in the project
    src: str         # in the run's spec folder, SPEC/BENCH/CORNER/FILE


# Written by the run's benches at tt, shown in the README and the datasheet.
RUN_FILES = (RunFile("docs/eye_tt.png", "lane/tt/eye.png"),
             RunFile("docs/training_tt.png", "model/tt/training.png"),
             RunFile("docs/bathtub_tt.png", "model/tt/bathtub.png"))


# The two-lane bench (benches/xtalk.py), where the configuration holds it: its eye at tt, copied as
# the lane's is, and its printed transistor figures (`name = value` lines of its command.log in
# SPEC/xtalk/CORNER/) at each corner of its rows, for the crosstalk section of the datasheet and
# of the README (between the README's crosstalk markers).
XTALK_BENCH = "xtalk"
XTALK_EYE = RunFile("docs/eye_xtalk_tt.png", "xtalk/tt/eye.png")
XTALK_FIGURES = (
    ("symbols", "victim's PRBS13 symbols compared", "symbols"),
    ("symbol_errors", "victim's symbol errors, the aggressor sending", "symbols"),
    ("subeye_alone_min_mv", "victim's smallest sub-eye alone (its own pads' columns of the "
     "channel: the far-end crosstalk out; the shared supplies' noise and the near-end coupling "
     "into its pads in)", "mVppd"),
    ("subeye_min_mv", "victim's smallest sub-eye, the aggressor sending", "mVppd"),
    ("penalty_mv", "penalty: alone minus with the aggressor", "mV"),
    ("vcc_noise_pp_mv", "vcc at the die (vcc_ip - vss_ip), peak to peak over the compared "
     "symbols", "mV"),
    ("vdd_noise_pp_mv", "vdd at the die (vdd_ip - vss_ip), peak to peak over the compared "
     "symbols", "mV"),
    ("model_error_pct", "the model with crosstalk against these sub-eyes, worst of three "
     "(row xtalk_model_agreement)", "%"),
    ("ami_error_pct", "the AMI with the aggressor column against these sub-eyes, worst of "
     "three (no row)", "%"),
)
# The bench prints these only where every transistor sub-eye is open (subeye_min_mv > 0), and
# says why on stderr where one is closed.
XTALK_OPEN_EYES_ONLY = ("model_error_pct", "ami_error_pct")
XTALK_BEGIN = "<!-- crosstalk: begin"         # the README's generated crosstalk figures lie between
XTALK_END = "<!-- crosstalk: end -->"         # a line starting with XTALK_BEGIN and this line
XTALK_PENALTY_ROW = "xtalk_penalty"           # the model's penalty over one whole PRBS13 period


def plant_cases(corners: list[str]) -> tuple[RunFile, ...]:
    """The logic bench's plant files: the model bench's characterisation at each corner."""
    return tuple(RunFile(f"tests/cases/plant_{c}.json", f"model/{c}/plant.json") for c in corners)


# This generator's outputs (and make plots'), which a run's clone may hold changed.
OWN_OUTPUTS = ("docs/datasheet.md", "docs/eye_worst.png", "README.md", XTALK_EYE.dest)
# Drawn cells whose extracted netlist is not Magic's extraction but the project's own model of the
# drawing (Magic cannot extract the kit's inductors): the netlist each configuration must name, and
# the words of the source column.
MODELLED_EXTRACTION = {"tx_coil": ("models/tx_coil_model.spice",
                                   "the project's model of the drawn coils, not Magic's extraction")}
# Benches whose deck holds their cells and no other block (benches/coil.py: the netlist header and
# tx_coil's extracted netlist alone): no "schematic of the other blocks" in their source.
CELLS_ALONE = ("coil",)
# Layout pictures that their own commands commit to docs/ (not copied from a run), shown in the
# datasheet's plots: (file, cell, what it is, the command that writes it).
LAYOUT_PICTURES = (("layout_tx_drv.png", "tx_drv", "The drawn output stage",
                    "make layout PNG=docs/layout_tx_drv.png"),
                   ("layout_tx_coil.png", "tx_coil", "The drawn pad coils",
                    "make layout-coil PNG=docs/layout_tx_coil.png"))
# Benches with no cells: what simulates their rows.
BENCH_KINDS = {"logic": "logic (RTL in Icarus)", "flow": "flow (OpenROAD)"}
# The flow bench's informative figures (no limit), shown in the logic-flow section.
FLOW_FIGURES = (("area_um2", "routed core area", "um2"), ("cells", "standard cells, fill aside", "cells"),
                ("power_mw", "power at the slow corner, OpenSTA's default switching activity", "mW"))


class DatasheetError(Exception):
    """An input is missing, garbled or inconsistent: the datasheet is not written."""


# ---------------------------------------------------------------- configuration and rows

@dataclass
class Row:
    """One [[spec]] row of a configuration."""
    config: str
    name: str
    about: str
    figure: str
    unit: str
    lo: float | None
    hi: float | None
    corners: list[str]
    samples: int
    stretch: bool
    at: dict = field(default_factory=dict)   # the row's `at` (a key's values, each a run of its own)

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: list[dict]
    rows: list[Row]
    benches: dict[str, dict]
    cells: dict[str, dict]


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: not TOML: {err}") from err


def load_config(root: Path, name: str) -> Config:
    """signoff/NAME.toml with the files it includes (lists add up, as signoff reads them)."""
    path = root / "signoff" / f"{name}.toml"
    merged: dict[str, list] = {"corner": [], "spec": [], "bench": [], "cell": []}
    todo = [path]
    while todo:
        data = read_toml(todo.pop(0))
        inc = data.get("include", [])
        todo += [root / p for p in ([inc] if isinstance(inc, str) else inc)]
        for key in merged:
            merged[key] += data.get(key, [])
    if not merged["corner"]:
        raise DatasheetError(f"{path}: no [[corner]]")
    corner_names = [c["name"] for c in merged["corner"]]
    rows = []
    for spec in merged["spec"]:
        try:
            rows.append(Row(config=name, name=spec["name"], about=spec.get("about", spec["name"]),
                            figure=spec["figure"], unit=spec.get("unit", ""),
                            lo=spec.get("min"), hi=spec.get("max"),
                            corners=list(spec.get("corners", corner_names)),
                            samples=int(spec.get("samples", 0)),
                            stretch=bool(spec.get("stretch", False)),
                            at={str(k): [str(x) for x in (v if isinstance(v, list) else [v])]
                                for k, v in spec.get("at", {}).items()}))
        except KeyError as err:
            raise DatasheetError(f"{path}: a [[spec]] row lacks {err}") from err
    for row in rows:
        bad = [c for c in row.corners if c not in corner_names]
        if bad:
            raise DatasheetError(f"{path}: row {row.name} names unknown corners {bad}")
    return Config(name=name, path=path, corners=merged["corner"], rows=rows,
                  benches={b["name"]: b for b in merged["bench"]},
                  cells={c["name"]: c for c in merged["cell"]})


def source_of(row: Row, config: Config, pending: Pending | None) -> str:
    """What simulates the row, from its bench (the figure's prefix) and that bench's cells.

    signoff's netlist column reads "schematic" for every row of a models-kind configuration,
    while a bench that holds a drawn cell (one with a layout key) simulates its extracted
    netlist; this follows the configuration instead. A row whose bench is not in the
    configuration is not built, and must stand in the open items (`pending`, its row there).
    """
    bench = config.benches.get(row.bench)
    if row.bench in BENCH_KINDS:
        if bench is not None and bench.get("cell"):
            raise DatasheetError(f"{config.path}: bench {row.bench} has cells; the datasheet "
                                 f"takes it for {BENCH_KINDS[row.bench]}")
        return BENCH_KINDS[row.bench]
    if bench is None:
        if pending is None:
            raise DatasheetError(f"{config.path}: row {row.name}'s bench {row.bench} is not in "
                                 "the configuration, and the row is not in signoff/pending")
        return f"not built (no bench {row.bench})"
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else list(cells)
    if not cells:
        raise DatasheetError(f"{config.path}: bench {row.bench} lists no cells")
    unknown = [c for c in cells if c not in config.cells]
    if unknown:
        raise DatasheetError(f"{config.path}: bench {row.bench} holds unknown cells {unknown}")
    drawn = [c for c in cells if "layout" in config.cells[c]]
    for c in drawn:
        if c in MODELLED_EXTRACTION and config.cells[c].get("extracted") != MODELLED_EXTRACTION[c][0]:
            raise DatasheetError(f"{config.path}: cell {c}'s extracted netlist is "
                                 f"{config.cells[c].get('extracted')!r}, the datasheet takes it for "
                                 f"{MODELLED_EXTRACTION[c][0]} ({MODELLED_EXTRACTION[c][1]})")
    named = ", ".join(f"{c} ({MODELLED_EXTRACTION[c][1]})" if c in MODELLED_EXTRACTION else c
                      for c in drawn)
    others = "" if row.bench in CELLS_ALONE else " + schematic of the other blocks"
    netlists = f"extracted {named}{others}" if drawn else "schematic"
    if row.bench == "model":
        return f"model (its parameters from block simulations: {netlists})"
    return netlists


# ---------------------------------------------------------------- the run's values and table

@dataclass
class Entry:
    corner: str
    sample: int | None
    value: float


WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: (?P<key>[a-z_][a-z0-9_]*)=(?P<val>[^ =]+))?"
                   r"(?: sample (?P<sample>[0-9]+))?$")


def read_values(path: Path, rows: list[Row]) -> dict[str, list[Entry]]:
    """values.csv (row, where, value, unit, netlist) into each row's entries, every line checked."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (was the run of this configuration made?)")
    by_name = {r.name: r for r in rows}
    out: dict[str, list[Entry]] = {r.name: [] for r in rows}
    seen = set()
    with path.open(newline="") as fh:
        lines = list(csv.reader(fh))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    for n, cols in enumerate(lines[1:], start=2):
        where = f"{path}:{n}"
        if len(cols) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(cols)} fields, not {len(VALUES_HEADER)}: {cols}")
        name, place, text, unit, _netlist = cols
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name!r} is not in the configuration")
        m = WHERE.match(place)
        if not m:
            raise DatasheetError(f"{where}: where {place!r} is not 'CORNER', 'CORNER KEY=VALUE', "
                                 f"'CORNER sample K' or 'CORNER KEY=VALUE sample K'")
        corner, sample = m["corner"], (int(m["sample"]) if m["sample"] else None)
        if (m["key"] is None) != (not row.at) or (m["key"] is not None and (
                m["key"] not in row.at or m["val"] not in row.at[m["key"]])):
            raise DatasheetError(f"{where}: {place!r} does not fit row {name}'s at {row.at or 'none'}")
        if corner not in row.corners:
            raise DatasheetError(f"{where}: row {name} is not held at corner {corner!r}")
        if (sample is None) != (row.samples == 0) or (sample is not None
                                                       and not 1 <= sample <= row.samples):
            raise DatasheetError(f"{where}: {place!r} does not fit row {name}'s "
                                 f"{row.samples} samples")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {text!r} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{where}: unit {unit!r}, the row's is {row.unit!r}")
        if (name, place) in seen:
            raise DatasheetError(f"{where}: a second value of {name} at {place}")
        seen.add((name, place))
        out[name].append(Entry(corner, sample, value))
    return out


STATUS = re.compile(r"^(?P<word>[a-z][a-z ]*?)(?: on the [a-z ]+?)?(?P<stretch> \(stretch\))?$")


def read_status(path: Path, rows: list[Row]) -> dict[str, str]:
    """signoff's status of each row from its table.md, its rows in the configuration's order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    body = lines[2:]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|- "):
        raise DatasheetError(f"{path}: not signoff's table (header and rule lines)")
    if len(body) != len(rows):
        raise DatasheetError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")
    status = {}
    for n, (line, row) in enumerate(zip(body, rows), start=3):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != TABLE_COLUMNS:
            raise DatasheetError(f"{path}:{n}: {len(cells)} columns, not {TABLE_COLUMNS}")
        if cells[0] != row.about:
            raise DatasheetError(f"{path}:{n}: row {cells[0]!r}, expected {row.name} ({row.about!r})")
        m = STATUS.match(cells[-1])
        if not m:
            raise DatasheetError(f"{path}:{n}: status {cells[-1]!r} not understood")
        status[row.name] = m["word"] + (" (stretch)" if m["stretch"] else "")
    return status


def margin(row: Row, value: float) -> float:
    """Distance of value inside its limits (negative outside); the smallest is the worst."""
    sides = []
    if row.lo is not None:
        sides.append(value - row.lo)
    if row.hi is not None:
        sides.append(row.hi - value)
    return min(sides)


def worst(row: Row, entries: list[Entry]) -> Entry:
    """The entry nearest to (or furthest beyond) the row's limit; the first of equals."""
    if row.lo is None and row.hi is None:
        raise ValueError(f"row {row.name} has no limit: it has no worst")
    return min(entries, key=lambda e: margin(row, e.value))


def fmt(value: float) -> str:
    return f"{value:.6g}"


def corner_cell(row: Row, entries: list[Entry], corner: str) -> str:
    if corner not in row.corners:
        return "–"
    here = [e for e in entries if e.corner == corner]
    if not here:
        return "not measured"
    if row.samples == 0:
        return fmt(here[0].value)
    if row.lo is None and row.hi is None:
        low = min(here, key=lambda e: e.value)
        high = max(here, key=lambda e: e.value)
        return (f"{fmt(low.value)} (sample {low.sample}) .. {fmt(high.value)} "
                f"(sample {high.sample}), {len(here)} sample{'s' if len(here) > 1 else ''}")
    w = worst(row, here)
    return f"{fmt(w.value)} (sample {w.sample} of {len(here)})"


def limit_text(row: Row) -> str:
    if row.lo is not None and row.hi is not None:
        return f"{fmt(row.lo)} .. {fmt(row.hi)}"
    if row.lo is not None:
        return f"≥ {fmt(row.lo)}"
    if row.hi is not None:
        return f"≤ {fmt(row.hi)}"
    return "none (printed)"


def worst_corner(row: Row, entries: list[Entry]) -> str:
    if not entries:
        raise DatasheetError(f"row {row.name} has no value in the run: no worst corner")
    return worst(row, entries).corner


# ---------------------------------------------------------------- pending

@dataclass
class Pending:
    key: str
    reason: str


def read_pending(path: Path) -> list[Pending]:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    out = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[A-Za-z0-9_*.:/-]+", parts[0]):
            raise DatasheetError(f"{path}:{n}: not 'KEY REASON': {line!r}")
        out.append(Pending(parts[0], parts[1].strip()))
    return out


def pending_of(row: Row, pending: list[Pending]) -> Pending | None:
    for p in pending:
        parts = p.key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(row.config, parts[0]) \
                and fnmatch.fnmatchcase(row.name, parts[2]):
            return p
    return None


NOT_MEASURED = "not measured"     # signoff's status of a row with no value


def status_text(status: str, pending: Pending | None) -> str:
    """signoff's status of a row, with "pending" where the row stands in the open items, and
    "not built" for "not measured" where the open item's reason says that its part is not built."""
    if pending is None:
        return status
    if status.startswith(NOT_MEASURED) and pending.reason.startswith(NOT_BUILT):
        status = NOT_BUILT + status[len(NOT_MEASURED):]
    return status + "; pending"


def check_agreement(table: Path, rows: list[Row], values: dict[str, list[Entry]],
                    status: dict[str, str]) -> None:
    """signoff's status says "not measured" exactly where values.csv holds no value of the row."""
    for row in rows:
        silent = status[row.name].startswith(NOT_MEASURED)
        if silent == bool(values[row.name]):
            raise DatasheetError(f"{table}: row {row.name} is {status[row.name]!r}, but values.csv "
                                 f"holds {len(values[row.name])} values of it")


# ---------------------------------------------------------------- source headers

def header_lines(path: Path, prefix: str) -> list[str]:
    """The leading comment block of a source file, its comment prefix taken off."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    out = []
    for line in path.read_text().splitlines():
        if not line.startswith(prefix):
            break
        out.append(line[len(prefix):])
    return out


def section(lines: list[str], title: str, path: Path) -> list[str]:
    """The lines after the header line that starts with TITLE, to the next blank comment line."""
    for i, line in enumerate(lines):
        if line.strip() == title or line.strip().startswith(title + " "):
            body = []
            for nxt in lines[i + 1:]:
                if not nxt.strip():
                    break
                body.append(nxt)
            if not body:
                raise DatasheetError(f"{path}: section {title!r} is empty")
            return body
    raise DatasheetError(f"{path}: no section {title!r} in its header")


PORT = re.compile(r"^\s{1,4}(?P<name>\S.*?)\s{2,}(?P<dir>in|out|inout|supply)\s+(?P<text>\S.*)$")


def read_ports(path: Path, prefix: str) -> list[tuple[str, str, str]]:
    """A header's Ports section: (names, direction, description), continuation lines joined."""
    body = section(header_lines(path, prefix), "Ports", path)
    ports: list[list[str]] = []
    for line in body:
        m = PORT.match(line)
        if m:
            ports.append([m["name"], m["dir"], m["text"].strip()])
        elif ports and line.startswith(" " * 6):
            ports[-1][2] += " " + line.strip()
        else:
            raise DatasheetError(f"{path}: port line not understood: {line!r}")
    return [tuple(p) for p in ports]


def read_table(path: Path, prefix: str, title: str) -> tuple[list[str], list[list[str]]]:
    """A '| a | b |' table in a header section; a row with an empty first cell continues the last."""
    body = section(header_lines(path, prefix), title, path)
    lines = [ln.strip() for ln in body if ln.strip().startswith("|")]
    if len(lines) < 3 or not set(lines[1]) <= set("|- "):
        raise DatasheetError(f"{path}: section {title!r} holds no table")

    def cells(line: str) -> list[str]:
        return [c.strip() for c in line.strip("|").split("|")]

    head = cells(lines[0])
    rows: list[list[str]] = []
    for line in lines[2:]:
        c = cells(line)
        if len(c) != len(head):
            raise DatasheetError(f"{path}: table row {line!r} has {len(c)} cells, not {len(head)}")
        if c[0] == "" and rows:
            rows[-1] = [f"{a} {b}".strip() for a, b in zip(rows[-1], c)]
        elif c[0] == "":
            raise DatasheetError(f"{path}: the table's first row continues nothing")
        else:
            rows.append(c)
    return head, rows


# ---------------------------------------------------------------- prose and AMI

def read_block_diagram(path: Path) -> str:
    """The code block under the README's heading '## Block diagram'."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    m = re.search(r"^## Block diagram\n+```\n(.*?)\n```", path.read_text(), re.M | re.S)
    if not m:
        raise DatasheetError(f"{path}: no code block under '## Block diagram'")
    return m.group(1)


INTRO_SECTIONS = ("What it is", "Training", "IBIS-AMI model", "Crosstalk")


def read_intro(path: Path) -> dict[str, str]:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    parts: dict[str, list[str]] = {}
    current = None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
        elif line.strip() and not line.startswith("#"):
            raise DatasheetError(f"{path}: text before the first section: {line!r}")
    missing = [s for s in INTRO_SECTIONS if s not in parts]
    if missing:
        raise DatasheetError(f"{path}: sections {missing} missing")
    return {k: "\n".join(v).strip() for k, v in parts.items()}


def coupled_channel_text(project: Path) -> str:
    """The coupled channel's figures at 5.12 GHz, computed from the project's channel/params.toml
    by tl.channel (this repository's) when the datasheet is made."""
    params = project / "channel" / "params.toml"
    if not params.is_file():
        raise DatasheetError(f"{params}: missing")
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from tl import channel as tlc
    try:
        f = tlc.coupled_figures(tlc.load_params(params))
    except tlc.ParamError as e:
        raise DatasheetError(f"{params}: {e}") from None
    return (f"The coupled channel at 5.12 GHz (tl.channel.coupled_figures on channel/params.toml, "
            f"computed when this datasheet was made): the victim's SDD21 {f.sdd21_db:.2f} dB, the "
            f"differential far-end crosstalk {f.fext_db:.2f} dB, the near-end crosstalk "
            f"{f.next_ripple_db:.2f} dB over its round-trip ripple ({f.next_db:.2f} dB at 5.12 GHz "
            f"itself); `docs/channel_xtalk.png` plots them against frequency.")


@dataclass(frozen=True)
class IbisCComp:
    """The IBIS file's C_comp (F): the [Model]'s by value and [C Comp Corner]'s by corner."""
    by_value: tuple             # typ, min, max: min <= typ <= max
    by_corner: dict             # signoff corner -> C_comp of its column
    made_at: str                # the commit of the file's runs (its third line)


def read_ibis_c_comp(path: Path) -> IbisCComp:
    """C_comp from the IBIS file, through the project's strict reader (ibis/ibs_file.py, of this
    generator's checkout): a missing or garbled file, or one without [C Comp Corner], stops."""
    if str(PROJECT) not in sys.path:
        sys.path.insert(0, str(PROJECT))
    from ibis import ibs_file, make_ibis
    try:
        ibs = ibs_file.read_ibs(path)
    except ibs_file.IbisError as err:
        raise DatasheetError(f"{path}: {err}") from err
    return IbisCComp(by_value=tuple(ibs.c_comp_f),
                     by_corner={make_ibis.CORNER_OF_COLUMN[col]: ibs.c_comp_corner_f[k]
                                for k, col in enumerate(make_ibis.COLUMNS)},
                     made_at=ibs.made_at)


def c_comp_text(c: IbisCComp) -> str:
    """The datasheet's sentence on C_comp, every figure the file's (fF, one decimal as its notes)."""
    ff = lambda x: f"{x * 1e15:.1f} fF"
    typ, mn, mx = c.by_value
    return (f"The IBIS file's C_comp (ibis/trimlevel.ibs, [Model] trimlevel_tx, from the runs of "
            f"`make ibis` at commit {c.made_at} that its first lines name): by value, as IBIS 7.0 "
            f"wants the [Model]'s three columns, typ {ff(typ)}, min {ff(mn)}, max {ff(mx)}; by corner "
            f"([C Comp Corner], the value that goes with each corner's I-V and V-t columns) "
            + ", ".join(f"{ff(v)} at {k}" for k, v in c.by_corner.items()) + ".")


def read_ami(path: Path) -> list[tuple[str, str, str, str, str, str]]:
    """The .ami file's parameters (branch, name, usage, type, values, default, description)."""
    try:
        from pyibisami.ami.parser import parse_ami_file_contents
    except ImportError as err:
        raise DatasheetError(f"pyibis-ami is not importable ({err}): run with .venv/bin/python") \
            from err
    try:
        errors, _warn, _root, _descr, reserved, specific = parse_ami_file_contents(path.read_text())
    except Exception as err:  # the parser raises RuntimeError or its own errors
        raise DatasheetError(f"{path}: pyibis-ami cannot read it: {err}") from err
    if errors:
        raise DatasheetError(f"{path}: pyibis-ami: {'; '.join(errors)}")
    out = []

    def walk(branch: str, params: dict, trail: str) -> None:
        for name, p in params.items():
            if isinstance(p, dict):
                walk(branch, p, f"{trail}{name}.")
                continue
            fmt_ = p.pformat
            if fmt_ == "List":
                vals = " | ".join(str(v) for v in p.pvalue)
            elif fmt_ in ("Range", "Increment", "Steps"):
                vals = f"{p.pmin} .. {p.pmax}"
            elif fmt_ == "Corner":
                vals = ", ".join(f"{k} {v}" for k, v in p.pcorners.items())
            else:
                vals = str(p.pvalue)
            default = p.pdefault
            if default is None and fmt_ in ("Range", "Increment", "Steps"):
                default = p.pvalue          # the typ value of (Range typ min max)
            default = "" if default is None else str(default)
            out.append((branch, trail + name, str(p.pusage), f"{p.ptype} {fmt_}", vals, default,
                        str(p.pdescription or "").strip()))

    walk("Reserved", reserved, "")
    walk("Model_Specific", specific, "")
    if not any(b == "Model_Specific" for b, *_ in out):
        raise DatasheetError(f"{path}: no Model_Specific parameter")
    return out


# ---------------------------------------------------------------- provenance

def git(root: Path, *args: str) -> str:
    try:
        res = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                             check=True)
    except (OSError, subprocess.CalledProcessError) as err:
        raise DatasheetError(f"git {' '.join(args)} in {root} failed: "
                             f"{getattr(err, 'stderr', err)}; give --commit and --date") from err
    return res.stdout.rstrip("\n")


def mtime(path: Path) -> dt.datetime:
    return dt.datetime.fromtimestamp(path.stat().st_mtime, dt.timezone.utc)


def provenance(root: Path, values: list[Path], commit: str | None, date: str | None) -> str:
    """'commit X (working tree ...), values of DATE' for the first line, DATE that of the first
    values file; without --commit, each values file must be newer than the clone's HEAD."""
    if date is None:
        date = mtime(values[0]).strftime("%Y-%m-%d %H:%M UTC")
    if commit is not None:
        return f"commit {commit}, values of {date}"
    head = git(root, "rev-parse", "HEAD").strip()
    head_time = dt.datetime.fromtimestamp(int(git(root, "log", "-1", "--format=%ct")),
                                          dt.timezone.utc)
    for path in values:
        if head_time > mtime(path):
            raise DatasheetError(f"{path} ({mtime(path):%Y-%m-%d %H:%M} UTC) is older than the "
                                 f"clone's HEAD {head[:12]} ({head_time:%Y-%m-%d %H:%M} UTC): "
                                 "the run was not made on this commit")
    ours = set(OWN_OUTPUTS) | {f.dest for f in RUN_FILES} | {
        f.dest for f in plant_cases([c["name"] for c in load_config(root, MAIN_CONFIG).corners])}
    changed, written = [], []
    for line in git(root, "status", "--porcelain", "--untracked-files=no").splitlines():
        name = line[3:]
        (written if name in ours else changed).append(name)
    tree = (f", with uncommitted changes in {', '.join(changed)}" if changed
            else ", its working tree clean but for files that this generator writes" if written
            else ", its working tree clean")
    return f"commit {head[:12]}{tree}; values of {date}"


def read_verdict(path: Path, name: str) -> str:
    """signoff's verdict of the run of configuration NAME, from its report.json."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (signoff writes it at the end of every run)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: not JSON: {err}") from err
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not signoff's report (no object at its top)")
    if report.get("name") != name:
        raise DatasheetError(f"{path}: the report of {report.get('name')!r}, not of {name!r}")
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {verdict!r} is not one of {', '.join(VERDICTS)}")
    return verdict


# ---------------------------------------------------------------- files kept from the run

def copy_run_files(root: Path, project: Path, files: tuple[RunFile, ...]) -> list[Path]:
    """Copy each file from the run's bench folders into the project; every source is checked
    first, so that a missing one stops the copy before any file is written."""
    spec = root / "build" / "signoff" / MAIN_CONFIG / "spec"
    missing = [str(spec / f.src) for f in files if not (spec / f.src).is_file()]
    if missing:
        raise DatasheetError("the run did not write " + ", ".join(missing)
                             + " (was `signoff run signoff/trimlevel.toml` made in that clone?)")
    out = []
    for f in files:
        dest = project / f.dest
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spec / f.src, dest)
        out.append(dest)
    return out


# ---------------------------------------------------------------- the document

def md_table(head: list[str], rows: list[list[str]]) -> list[str]:
    def esc(c: str) -> str:
        return c.replace("|", "\\|")
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(esc(c) for c in r) + " |" for r in rows]
    return out


@dataclass
class RunData:
    configs: dict[str, Config]
    values: dict[str, dict[str, list[Entry]]]      # config -> row -> entries
    status: dict[str, dict[str, str]]               # config -> row -> signoff's status
    verdicts: dict[str, str] = field(default_factory=dict)  # config -> signoff's verdict
    missing_runs: list[str] = field(default_factory=list)   # configs with no run (draft only)


def load_run(root: Path, draft: bool) -> RunData:
    data = RunData({}, {}, {})
    for name in CONFIGS:
        cfg = load_config(root, name)
        data.configs[name] = cfg
        spec = root / "build" / "signoff" / name / "spec"
        if draft and name != MAIN_CONFIG and not (spec / "values.csv").exists():
            data.missing_runs.append(name)
            data.values[name] = {r.name: [] for r in cfg.rows}
            data.status[name] = {r.name: f"no run of signoff/{name}.toml" for r in cfg.rows}
            continue
        data.values[name] = read_values(spec / "values.csv", cfg.rows)
        data.status[name] = read_status(spec / "table.md", cfg.rows)
        check_agreement(spec / "table.md", cfg.rows, data.values[name], data.status[name])
        data.verdicts[name] = read_verdict(spec.parent / "report.json", name)
    main_corners = [c["name"] for c in data.configs[MAIN_CONFIG].corners]
    for name, cfg in data.configs.items():
        extra = [c["name"] for c in cfg.corners if c["name"] not in main_corners]
        if extra:
            raise DatasheetError(f"{cfg.path}: corners {extra} are not those of "
                                 f"{data.configs[MAIN_CONFIG].path}")
    return data


@dataclass
class Outputs:
    """What a run gives, every input checked: nothing is written until all of it is made."""
    datasheet: str                      # docs/datasheet.md's text
    results: list[str]                  # the README's table of results, its marker lines aside
    copies: list[tuple[Path, Path]]     # (source in the run, destination), the plots
    readme_xtalk: list[str]             # the README's crosstalk figures, its marker lines aside


def spec_rows(run: RunData, pending: list[Pending], corners: list[str],
              with_source: bool) -> list[list[str]]:
    """Every row of every configuration: label and about, limit, each corner, unit, (source),
    status."""
    body = []
    for name in CONFIGS:
        cfg = run.configs[name]
        for row in cfg.rows:
            entries = run.values[name][row.name]
            held = pending_of(row, pending)
            label = row.name if name == MAIN_CONFIG else f"{name}: {row.name}"
            body.append([f"**{label}**: {row.about}", limit_text(row)]
                        + [corner_cell(row, entries, c) for c in corners] + [row.unit]
                        + ([source_of(row, cfg, held)] if with_source else [])
                        + [status_text(run.status[name][row.name], held)])
    return body


def error_rate_note(run: RunData) -> list[str]:
    """What a count of symbol errors from the lane is, from the run's row prbs_symbols."""
    sym = run.values[MAIN_CONFIG].get("prbs_symbols", [])
    if not sym:
        return []
    counts = sorted({fmt(e.value) for e in sym})
    return [f"A count of errors from the lane is no error rate: {' and '.join(counts)} "
            "PRBS13 symbols a corner were simulated and compared (row prbs_symbols), with "
            "ngspice's devices silent in transient. The vertical margin at a symbol error "
            "rate of 1e-6 (row vmargin) is the model's estimate, with the noise and random "
            "jitter that it assumes (rows noise and jitter)."]


def verdict_text(run: RunData) -> str:
    """Each configuration's verdict, as signoff's last line gives it."""
    parts = []
    for name in CONFIGS:
        if name in run.missing_runs:
            parts.append(f"signoff/{name}.toml not run")
        else:
            parts.append(f"`signoff run signoff/{name}.toml` ended SIGNOFF {run.verdicts[name]}")
    return ", ".join(parts)


def readme_results(run: RunData, pending: list[Pending], corners: list[str], prov: str,
                   command: str) -> list[str]:
    """The README's table of results: its first line names the run, then the table."""
    L = [f"From the signoff run made in a clone of {prov} ({verdict_text(run)}); written by "
         f"`{command}` (docs/make_datasheet.py), do not edit by hand. A corner's value is the "
         "bench's figure there, the worst sample (nearest the limit) where the row has mismatch "
         "samples; \"–\": the row is not held at that corner; \"pending\": the row stands in "
         "signoff/pending. The datasheet (docs/datasheet.md) gives each row's source and the open "
         "items.", ""]
    L += md_table(["row", "limit"] + corners + ["unit", "status"],
                  spec_rows(run, pending, corners, with_source=False))
    note = error_rate_note(run)
    return L + ([""] + note if note else [])


def replace_results(readme: Path, results: list[str]) -> str:
    """The README's text with the lines between its results markers replaced by `results`."""
    if not readme.is_file():
        raise DatasheetError(f"{readme}: missing")
    return replace_block(readme.read_text(), readme, README_BEGIN, README_END, results)


def build(root: Path, out: Path, project: Path, draft: bool, commit: str | None,
          date: str | None, command: str) -> Outputs:
    """Check every input and make the datasheet, the README's table and the list of plots."""
    run = load_run(root, draft)
    main = run.configs[MAIN_CONFIG]
    corners = [c["name"] for c in main.corners]
    pending = read_pending(root / "signoff" / "pending")
    intro = read_intro(project / "docs" / "datasheet_intro.md")
    diagram = read_block_diagram(project / "README.md")
    slice_ports = read_ports(project / "blocks" / "tx_slice.spice", "*")
    top_ports = read_ports(project / "rtl" / "tl_top.sv", "//")
    reg_head, regs = read_table(project / "rtl" / "tl_regs.sv", "//", "Register map")
    seq_head, states = read_table(project / "rtl" / "tl_seq.sv", "//", "States")
    ami_path = project / "ami" / "trimlevel_tx.ami"
    ami = read_ami(ami_path) if ami_path.is_file() else None
    if ami is None and not draft:
        raise DatasheetError(f"{ami_path}: missing (the IBIS-AMI model's parameters)")
    ibs_path = project / "ibis" / "trimlevel.ibs"
    c_comp = read_ibis_c_comp(ibs_path) if ibs_path.is_file() else None
    if c_comp is None and not draft:
        raise DatasheetError(f"{ibs_path}: missing (the IBIS file, its C_comp)")

    notes: list[str] = []             # what this draft lacks, for the first line
    docs = out.parent
    spec = root / "build" / "signoff" / MAIN_CONFIG / "spec"
    missing = [str(spec / f.src) for f in RUN_FILES if not (spec / f.src).is_file()]
    if missing:
        raise DatasheetError("the run did not write " + ", ".join(missing))
    copies = [(spec / f.src, docs / Path(f.dest).name) for f in RUN_FILES]
    for plot in ("channel_loss.png",) + tuple(p[0] for p in LAYOUT_PICTURES):
        if not (docs / plot).is_file():
            raise DatasheetError(f"{docs / plot}: missing")
    eye_row = next((r for r in main.rows if r.name == WORST_EYE_ROW), None)
    if eye_row is None:
        raise DatasheetError(f"{main.path}: no row {WORST_EYE_ROW}")
    eye_corner = worst_corner(eye_row, run.values[MAIN_CONFIG][WORST_EYE_ROW])
    eye_src = spec / "lane" / eye_corner / "eye.png"
    if eye_src.is_file():
        copies.append((eye_src, docs / "eye_worst.png"))
        eye_worst = True
    elif draft:
        eye_worst = False
        notes.append(f"the lane wrote no eye.png at {eye_corner}")
    else:
        raise DatasheetError(f"{eye_src}: missing (the lane's eye at the worst sub-eye corner, "
                             f"{eye_corner})")
    # the two-lane bench, where the configuration holds it: its eye at tt and its figures
    xt_in = XTALK_BENCH in main.benches
    xt_corners = xtalk_corners(main) if xt_in else []
    xt_figures, xt_eye = None, False
    if xt_in:
        eye_xt = spec / XTALK_EYE.src
        if eye_xt.is_file():
            copies.append((eye_xt, docs / Path(XTALK_EYE.dest).name))
            xt_eye = True
        elif draft:
            notes.append(f"the {XTALK_BENCH} bench wrote no eye.png at tt")
        else:
            raise DatasheetError(f"{eye_xt}: missing (the {XTALK_BENCH} bench's eye at tt)")
        try:
            xt_figures = xtalk_figures(spec, xt_corners)
        except DatasheetError as err:
            if not draft:
                raise
            notes.append(f"no figures of the {XTALK_BENCH} bench ({err})")
    if ami is None:
        notes.append("no .ami file")
    if c_comp is None:
        notes.append("no IBIS file")
    for name in run.missing_runs:
        notes.append(f"no run of signoff/{name}.toml")

    prov = provenance(root, [root / "build" / "signoff" / name / "spec" / "values.csv"
                             for name in CONFIGS if name not in run.missing_runs], commit, date)
    first = (f"Generated by `{command}` (docs/make_datasheet.py) from the signoff run made in a "
             f"clone of {prov} ({verdict_text(run)}); do not edit by hand.")
    if draft:
        first = f"DRAFT ({'; '.join(notes) or 'nothing missing'}). " + first
    results = readme_results(run, pending, corners, prov, command)
    penalty_row = next((r for r in main.rows if r.name == XTALK_PENALTY_ROW), None)
    xt_table = xtalk_table(corners, xt_corners, xt_figures,
                           run.values[MAIN_CONFIG].get(XTALK_PENALTY_ROW, []), penalty_row)
    if not xt_in:
        xt_words = (f"The two-lane bench ({XTALK_BENCH}) is not in this run's configuration: no "
                    "transistor figure of crosstalk.")
    elif xt_figures is None:
        xt_words = (f"The two-lane bench's figures: not in this run (its folders "
                    f"{XTALK_BENCH}/CORNER/ hold none; see the first line).")
    else:
        xt_words = (f"The two-lane bench ({XTALK_BENCH}: the victim and its aggressor tx_slice on "
                    f"the package model of the shared supplies and the coupled channel, both "
                    f"sending PRBS13) at {' and '.join(xt_corners)}, as it printed them in this "
                    f"run (its folders {XTALK_BENCH}/CORNER/), and the model bench's penalty at "
                    f"every corner (row {XTALK_PENALTY_ROW}):")
    readme_xtalk = [f"From the signoff run made in a clone of {prov} ({verdict_text(run)}); written "
                    f"by `{command}` (docs/make_datasheet.py), do not edit by hand. " + xt_words,
                    ""] + (xt_table if (xt_figures is not None or penalty_row is not None) else [])
    L: list[str] = [first, "", "# trimlevel: PAM4 transmitter slice, datasheet", ""]

    L += ["## What it is", "", intro["What it is"], "", "```", diagram, "```", ""]

    # ---- ports, supplies, operating range
    L += ["## Ports and supplies", "",
          "The transistor slice, tx_slice (the IP top that the lane decks instantiate), as its "
          "header lists its ports:", ""]
    L += md_table(["port", "direction", "description"],
                  [[f"`{n}`", d, t] for n, d, t in slice_ports])
    if any(p.key == "cal_in_slice" for p in pending):
        L += ["", "The calibration blocks (comparator, ladder, replica leg and sense switches) "
              "and the external precision resistor's pin are not in tx_slice yet (open item "
              "cal_in_slice below)."]
    L += ["", "ESD and supply clamps: each of the slice's pads (`pad_p`, `pad_n`, `ext`, `iref`) has "
          "its tx_esd, the kit's 2 kV HBM diodes (diodevdd_2kv from the pad up to the pin's own "
          "supply: vcc on `pad_p`, `pad_n` and `ext`, vdd on `iref`, a vdd-domain pin on thin-oxide "
          "gates, which sit behind a series rppd and a secondary clamp of the same two diodes in "
          "tx_bias; diodevss_2kv from vss to the pad) and the pad's plate; `pad_p` and `pad_n` reach "
          "the output stage through a series coil each (tx_coil, between the stage and the pad with "
          "its ESD). The slice holds no clamp between its supplies: the chip provides the vcc-vss "
          "and vdd-vss clamps, into which those diodes discharge, and they must be placed and sized "
          "for the pads' 2 kV HBM rating. No charged-device (CDM) figure has been simulated (the "
          "kit gives no CDM model)."]
    L += ["", "The logic, tl_top (SystemVerilog), as its header lists its ports:", ""]
    L += md_table(["port", "direction", "description"],
                  [[f"`{n}`", d, t] for n, d, t in top_ports])
    L += ["", "## Operating range", "",
          "The corners at which every figure below was simulated (the specification's corners; "
          "supplies vcc for the HBT CML and the output stage, vdd for the CMOS; res, cap and hbt "
          "are the kit's passive and HBT corners):", ""]
    L += md_table(["corner", "process", "vdd (V)", "vcc (V)", "temperature (°C)", "res, cap, hbt"],
                  [[c["name"], c["process"], fmt(c["vdd"]),
                    fmt(c.get("params", {}).get("vcc", float("nan"))), fmt(c["temp"]),
                    ", ".join(c.get(k, "typ") for k in ("res", "cap", "hbt"))]
                   for c in main.corners])

    # ---- the specification
    L += ["", "## Specification", "",
          "Every row of the specification, from the run named in the first line. A corner's "
          "value is the bench's figure there; where the row has mismatch samples it is the worst "
          "sample (the one nearest its limit), named; for a row with no limit, the range over the "
          "samples. \"–\": the row is not held at that corner. Source: what the row's bench "
          "simulates (signoff's own netlist column reads \"schematic\" for every row of this "
          "configuration; the benches that hold the drawn tx_drv simulate its extracted "
          "netlist, and those that hold the drawn tx_coil the project's model of the drawn "
          "coils, its extracted netlist). Status: signoff's (\"not measured\": the run has no value of the row), "
          "\"not built\" in its place where the row's open item below says that its part is "
          "not built yet, and \"pending\" where the row stands in the list of open items "
          "below.", ""]
    L += md_table(["row", "limit"] + corners + ["unit", "source", "status"],
                  spec_rows(run, pending, corners, with_source=True))
    note = error_rate_note(run)
    L += [""] + note if note else []
    for name in run.missing_runs:
        L += ["", f"signoff/{name}.toml was not run in this run: its rows have no value here "
              "(their best figures, where recorded, stand in the open items below)."]

    # ---- training
    L += ["", "## Training sequence and registers", "", intro["Training"], "",
          "The sequencer's states (rtl/tl_seq.sv):", ""]
    L += md_table(seq_head, states)
    train = run.values[MAIN_CONFIG].get("training", [])
    if train:
        L += ["", "Cold training from reset at 160 MHz, the logic on the model (row training): "
              + ", ".join(f"{fmt(e.value)} us at {e.corner}" for e in train) + "."]
    L += ["", "Registers (rtl/tl_regs.sv; 16-bit, on the logic's synchronous register bus, "
          "`bus_addr[4:0]`):", ""]
    idx = {h: i for i, h in enumerate(reg_head)}
    for col in ("addr", "name", "access", "bits", "reset"):
        if col not in idx:
            raise DatasheetError(f"rtl/tl_regs.sv: register table has no column {col!r}")
    L += md_table(["address", "name", "access", "fields", "reset"],
                  [[r[idx["addr"]], r[idx["name"]], r[idx["access"]], r[idx["bits"]],
                    r[idx["reset"]]] for r in regs])

    # ---- IBIS-AMI
    L += ["", "## IBIS-AMI model", "", intro["IBIS-AMI model"], ""]
    L += [c_comp_text(c_comp) if c_comp is not None else
          "The IBIS file (ibis/trimlevel.ibs) is not in the project: no C_comp is read from it.", ""]
    if ami is not None:
        L += ["Its parameters, as pyibis-ami's parser reads ami/trimlevel_tx.ami:", ""]
        L += md_table(["branch", "parameter", "usage", "type", "values", "default",
                       "description"], [list(a) for a in ami])
    else:
        L += ["Not built yet: ami/trimlevel_tx.ami is not in the project, so no parameter is "
              "read from it. The parameters it is to carry: `tap_code` (post-cursor DAC code, "
              "0 .. 15), `msb_code` and `lsb_code` (level-trim codes, 0 .. 63), `wake_state` "
              "(asleep, waking or awake) and `corner` (typ, min or max)."]
    ami_rows = [r for r in main.rows if r.bench == "lane" and r.name == "ami_agreement"]
    for r in ami_rows:
        got = run.values[MAIN_CONFIG][r.name]
        L += ["", "Its agreement with the transistor sub-eye heights (row ami_agreement): "
              + (", ".join(f"{fmt(e.value)} {r.unit} at {e.corner}" for e in got) if got
                 else "not measured in this run") + "."]

    # ---- crosstalk
    L += ["", "## Crosstalk", "", intro["Crosstalk"], "", coupled_channel_text(project)]
    L += ["", xt_words, ""] + xt_table
    for r in [r for r in main.rows if r.name.startswith("xtalk_")]:
        got = run.values[MAIN_CONFIG].get(r.name, [])
        L += ["", f"Row {r.name} ({r.about[0].lower() + r.about[1:]}): "
              + (", ".join(f"{fmt(e.value)} {r.unit} at {e.corner}" for e in got) if got
                 else "not measured in this run") + "."]

    # ---- logic flow
    L += ["", "## Logic implementation", "",
          "tl_top through the kit's stock OpenROAD flow (bench flow):", ""]
    flow_rows = [r for r in main.rows if r.bench == "flow"]
    frows = []
    for r in flow_rows:
        got = run.values[MAIN_CONFIG][r.name]
        frows.append([r.name, r.about, limit_text(r),
                      ", ".join(fmt(e.value) for e in got) if got else "not measured",
                      r.unit, run.status[MAIN_CONFIG][r.name]])
    L += md_table(["row", "about", "limit", "value", "unit", "status"], frows)
    L += [""] + flow_figures(root, main, run.values[MAIN_CONFIG])

    # ---- open items
    L += ["", "## Not met", "",
          "Every open item of the run's clone (signoff/pending), key and reason as recorded: "
          "rows of the specification not met (CONFIG:spec:ROW) and parts not built yet.", ""]
    L += [f"- `{p.key}`: {p.reason}" for p in pending]

    # ---- plots
    L += ["", "## Plots", "",
          "The channel's loss and 1-UI pulse response (`python -m benches.channel --plot "
          "docs/channel_loss.png channel/params.toml`, not part of the signoff run):", "",
          "![channel loss](channel_loss.png)", "",
          "The far-end eye of the transistor lane at tt (the lane bench, this run):", "",
          "![eye at tt](eye_tt.png)", ""]
    if eye_worst:
        L += [f"The far-end eye at {eye_corner}, the corner of the smallest sub-eye height "
              "(the lane bench, this run):", "", "![eye at the worst corner](eye_worst.png)", ""]
    else:
        L += [f"The far-end eye at {eye_corner}, the corner of the smallest sub-eye height: not "
              "in this run (the lane bench wrote no eye.png there).", ""]
    L += ["The model's bathtub at tt (the model bench, this run):", "",
          "![bathtub at tt](bathtub_tt.png)", "",
          "The logic's training on the model at tt (the model bench, this run):", "",
          "![training at tt](training_tt.png)", ""]
    if xt_eye:
        L += ["The victim's far-end eye with its aggressor sending at tt (the two-lane bench, "
              "this run):", "", f"![two-lane eye at tt]({Path(XTALK_EYE.dest).name})", ""]
    elif xt_in:
        L += ["The victim's far-end eye with its aggressor sending at tt: not in this run (the "
              "two-lane bench wrote no eye.png there).", ""]
    for png, cell, words, command in LAYOUT_PICTURES:
        L += [f"{words} {cell} (`{command}`, not part of the signoff run):", "",
              f"![{cell} layout]({png})", ""]
    return Outputs(datasheet="\n".join(L), results=results, copies=copies,
                   readme_xtalk=readme_xtalk)


NUMBER_LINE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


def flow_figures(root: Path, main: Config, values: dict[str, list[Entry]]) -> list[str]:
    """Area, cells and power of the routed logic: rows of bench flow, else the flow bench's log."""
    by_figure = {r.figure: r for r in main.rows}
    logs = sorted((root / "build" / "signoff" / MAIN_CONFIG / "spec" / "flow").glob("*/command.log"))
    printed: dict[str, str] = {}
    if logs:
        for line in logs[0].read_text().splitlines():
            m = NUMBER_LINE.match(line.strip())
            if m:
                printed[m["name"]] = m["value"]
    out = []
    for fig, words, unit in FLOW_FIGURES:
        row = by_figure.get(f"flow.{fig}")
        if row is not None and values.get(row.name):
            out.append(f"- {words}: {fmt(values[row.name][0].value)} {unit} (row {row.name})")
        elif fig in printed:
            try:
                v = float(printed[fig])
            except ValueError:
                raise DatasheetError(f"{logs[0]}: {fig} = {printed[fig]!r} is not a number") \
                    from None
            out.append(f"- {words}: {fmt(v)} {unit} (printed by the flow bench, "
                       f"{logs[0].relative_to(root)})")
        else:
            out.append(f"- {words}: not in this run (the flow bench did not run or print it)")
    return out


def read_printed(path: Path) -> dict[str, str]:
    """A bench's printed figures, its command.log's `name = value` lines (the bench's other lines
    aside); a name printed twice with two values stops the generator."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (the bench's output in the run)")
    out: dict[str, str] = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        m = NUMBER_LINE.match(line.strip())
        if not m:
            continue
        if m["name"] in out and out[m["name"]] != m["value"]:
            raise DatasheetError(f"{path}:{n}: {m['name']} printed twice, {out[m['name']]} and "
                                 f"{m['value']}")
        out[m["name"]] = m["value"]
    return out


def xtalk_corners(main: Config) -> list[str]:
    """The corners of the two-lane bench's rows, in the configuration's order of corners."""
    held = {c for r in main.rows if r.bench == XTALK_BENCH for c in r.corners}
    if not held:
        raise DatasheetError(f"{main.path}: bench {XTALK_BENCH} has no row")
    return [c["name"] for c in main.corners if c["name"] in held]


def xtalk_figures(spec: Path, corners: list[str]) -> dict[str, dict[str, float | None]]:
    """The two-lane bench's transistor figures (XTALK_FIGURES) at each corner, from
    SPEC/xtalk/CORNER/command.log: a figure missing or not a finite number stops the generator,
    except one of XTALK_OPEN_EYES_ONLY where the bench's own subeye_min_mv says that a sub-eye
    is closed (at most 0), which is None then."""
    out: dict[str, dict[str, float | None]] = {}
    for corner in corners:
        log = spec / XTALK_BENCH / corner / "command.log"
        printed = read_printed(log)
        got: dict[str, float | None] = {}
        for name, _words, _unit in XTALK_FIGURES:
            if name not in printed:
                got[name] = None
                continue
            try:
                value = float(printed[name])
            except ValueError:
                raise DatasheetError(f"{log}: {name} = {printed[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{log}: {name} = {printed[name]!r} is not finite")
            got[name] = value
        closed = got["subeye_min_mv"] is not None and got["subeye_min_mv"] <= 0
        missing = [name for name, v in got.items() if v is None
                   and not (closed and name in XTALK_OPEN_EYES_ONLY)]
        if missing:
            raise DatasheetError(f"{log}: the bench printed no {', '.join(missing)} (did its run "
                                 f"end?)")
        out[corner] = got
    return out


def xtalk_table(corners: list[str], xt_corners: list[str],
                figures: dict[str, dict[str, float | None]] | None,
                penalty: list[Entry], penalty_row: Row | None) -> list[str]:
    """The crosstalk figures as a table, one column a corner: the two-lane bench's transistor
    figures where its rows are held ("–" elsewhere), and the model's penalty over one whole
    PRBS13 period (row xtalk_penalty) at every corner of that row."""
    body = []
    if figures is not None:
        for name, words, unit in XTALK_FIGURES:
            cells = []
            for c in corners:
                if c not in xt_corners:
                    cells.append("–")
                elif figures[c][name] is None:
                    cells.append("no value (a transistor sub-eye is closed)")
                else:
                    cells.append(fmt(figures[c][name]))
            body.append([f"{words} (`{XTALK_BENCH}.{name}`, transistors, both lanes)"] + cells
                        + [unit])
    if penalty_row is not None:
        body.append([f"the model's penalty over one whole PRBS13 period (`{penalty_row.figure}`, "
                     f"row {penalty_row.name}, model)"]
                    + [corner_cell(penalty_row, penalty, c) for c in corners] + [penalty_row.unit])
    return md_table(["figure"] + corners + ["unit"], body)


def replace_block(text: str, path: Path, begin: str, end: str, block: list[str]) -> str:
    """TEXT (the file PATH's) with the lines between a line starting with BEGIN and the line END
    replaced by BLOCK; the file must hold each marker once, in that order."""
    lines = text.splitlines()
    begins = [i for i, ln in enumerate(lines) if ln.startswith(begin)]
    ends = [i for i, ln in enumerate(lines) if ln.strip() == end]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{path}: needs one line starting {begin!r} and one {end!r} after "
                             f"it (found {len(begins)} and {len(ends)})")
    lines[begins[0] + 1:ends[0]] = block
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--run", type=Path, default=PROJECT,
                    help="the clone in which `signoff run` was made (default: this project)")
    ap.add_argument("--out", type=Path, default=PROJECT / "docs" / "datasheet.md")
    ap.add_argument("--project", type=Path, default=PROJECT,
                    help="the checkout whose sources and prose are read, and whose README's "
                         "table of results is written (default: this one)")
    ap.add_argument("--plots-only", action="store_true",
                    help="copy the plots and plant cases from the run into the project, and "
                         "write nothing else")
    ap.add_argument("--draft", action="store_true",
                    help="allow the .ami file, the worst corner's eye.png, the runs of "
                         "signoff/tx_drv.toml and signoff/tx_coil.toml and the two-lane bench's "
                         "eye and figures to be absent; the first line says what is")
    ap.add_argument("--commit", help="the run's commit, where git cannot tell it")
    ap.add_argument("--date", help="the run's date, with --commit")
    ap.add_argument("--command", default="make datasheet",
                    help="the command named in the first line")
    args = ap.parse_args(argv)
    if args.date and not args.commit:
        ap.error("--date goes with --commit")
    try:
        if args.plots_only:
            cfg = load_config(args.run, MAIN_CONFIG)
            corners = [c["name"] for c in cfg.corners]
            xt_eye = (XTALK_EYE,) if XTALK_BENCH in cfg.benches else ()
            for dest in copy_run_files(args.run, args.project,
                                       RUN_FILES + xt_eye + plant_cases(corners)):
                print(f"make_datasheet: copied {dest}")
            return 0
        made = build(args.run, args.out, args.project, args.draft, args.commit, args.date,
                     args.command)
        readme = args.project / "README.md"
        readme_text = replace_block(replace_results(readme, made.results), readme,
                                    XTALK_BEGIN, XTALK_END, made.readme_xtalk)
    except DatasheetError as err:
        print(f"make_datasheet: {err}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    for src, dest in made.copies:
        shutil.copyfile(src, dest)
    args.out.write_text(made.datasheet)
    readme.write_text(readme_text)
    print(f"make_datasheet: wrote {args.out} and the table of results in {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
