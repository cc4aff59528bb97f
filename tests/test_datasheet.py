"""Tests of the datasheet generator (docs/make_datasheet.py): the datasheet, the README's table
of results, and the plots and plant cases copied from a run.

Inputs: tests/cases/datasheet/ (excerpts of the project's own sign-off outputs, see its README),
copied into a temporary clone layout (build/signoff/NAME/spec/ and report.json, signoff/ with the
project's configurations and the case's pending list) with a temporary project (the headers the
generator reads, the prose, the README, a stand-in .ami) and small stand-in files in the run's
bench folders, whose bytes name the file and its corner, so that each copy can be told apart.
"""

from __future__ import annotations

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "datasheet"
CORNERS = ("tt", "ss", "ff", "ss_cold")

_spec = importlib.util.spec_from_file_location("make_datasheet", REPO / "docs" / "make_datasheet.py")
ds = importlib.util.module_from_spec(_spec)
sys.modules["make_datasheet"] = ds      # dataclasses look their module up there
_spec.loader.exec_module(ds)


XTALK_CORNERS = ("tt", "ss_cold")     # the corners of the two-lane bench's rows


# C_comp of the stand-in IBIS file (F), by corner: ss the largest, ff the smallest, as in the
# project's runs, so that the by-value columns differ from the corner-ordered ones.
IBS_C_COMP = {"tt": 116.1e-15, "ss": 156.7e-15, "ff": 76.3e-15}


def small_ibs(path: Path, c_comp: dict = IBS_C_COMP) -> None:
    """An IBIS file written by the project's writer (ibis/make_ibis.py) from the hand-written
    records of tests/cases/ibis/records_small.json, C_comp set by corner, commit "0fa1c3d"."""
    import copy
    import json
    import numpy as np
    sys.path.insert(0, str(REPO))
    from ibis import make_ibis as mi
    d = json.loads((REPO / "tests/cases/ibis/records_small.json").read_text())
    iv = {int(k): {c: np.array(v) for c, v in rec.items()} for k, rec in d["iv"].items()}
    waves = {k: mi.FixtureRecord(t_s=np.array(w["t"]), v_pin=np.array(w["v"]), vce_min_v=w["vce_min_v"])
             for k, w in d["waves"].items()}
    base = mi.tables_from_records(d["vcc"], iv, {int(k): complex(*v) for k, v in d["y"].items()},
                                  {int(k): complex(*v) for k, v in d["y_pad"].items()}, d["f_hz"], waves)
    cols = {}
    for col, (corner, temp, vcc) in zip(mi.COLUMNS, (("tt", 27, 2.5), ("ss", 100, 2.375), ("ff", -20, 2.625))):
        t = copy.deepcopy(base)
        t.update({"corner": corner, "vcc": vcc, "temp": temp, "codes": {"z": 16}, "commit": "0fa1c3d",
                  "bench": "tests/test_datasheet.py", "cpu_s": 0.0, "c_comp_f": c_comp[corner]})
        t["figures"]["c_comp_ff"] = c_comp[corner] * 1e15
        cols[col] = t
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mi.assemble(cols, {"command": "tests/test_datasheet.py"}))


def make_layout(tmp: Path, *, ami: bool = True, eye: bool = True, tx_drv: bool = True,
                tx_coil: bool = True, xtalk: bool = True, ibis: bool = True) -> dict:
    """A clone with the case's run, a project with its sources, an output folder. With xtalk,
    the two-lane bench's folders hold the case's command.log at each corner of its rows and a
    stand-in eye.png at tt. With ibis, the project holds a small IBIS file (small_ibs)."""
    run, proj, out = tmp / "run", tmp / "proj", tmp / "out"
    for name in ("trimlevel", "tx_drv", "tx_coil"):
        if (name == "tx_drv" and not tx_drv) or (name == "tx_coil" and not tx_coil):
            continue
        spec = run / "build" / "signoff" / name / "spec"
        spec.mkdir(parents=True)
        for f in ("values.csv", "table.md"):
            shutil.copy(CASES / name / f, spec / f)
        shutil.copy(CASES / name / "report.json", spec.parent / "report.json")
    (run / "signoff").mkdir()
    for f in ("trimlevel.toml", "trimlevel.limits.toml", "tx_drv.toml", "tx_drv.limits.toml",
              "tx_coil.toml", "tx_coil.limits.toml"):
        shutil.copy(REPO / "signoff" / f, run / "signoff" / f)
    shutil.copy(CASES / "pending", run / "signoff" / "pending")
    benches = run / "build" / "signoff" / "trimlevel" / "spec"
    for c in CORNERS:
        if eye or c == "tt":
            (benches / "lane" / c).mkdir(parents=True)
            (benches / "lane" / c / "eye.png").write_bytes(f"eye at {c}".encode())
        (benches / "model" / c).mkdir(parents=True)
        (benches / "model" / c / "plant.json").write_text(f'{{"plant at": "{c}"}}\n')
    for plot in ("training", "bathtub"):
        (benches / "model" / "tt" / f"{plot}.png").write_bytes(f"{plot} at tt".encode())
    if xtalk:
        for c in XTALK_CORNERS:
            (benches / "xtalk" / c).mkdir(parents=True)
            shutil.copy(CASES / f"xtalk_{c}.log", benches / "xtalk" / c / "command.log")
        (benches / "xtalk" / "tt" / "eye.png").write_bytes(b"xtalk eye at tt")
    for f in ("rtl/tl_regs.sv", "rtl/tl_seq.sv", "rtl/tl_top.sv", "blocks/tx_slice.spice",
              "docs/datasheet_intro.md", "README.md", "channel/params.toml"):
        (proj / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / f, proj / f)
    if ami:
        (proj / "ami").mkdir()
        shutil.copy(CASES / "trimlevel_tx.ami", proj / "ami" / "trimlevel_tx.ami")
    if ibis:
        small_ibs(proj / "ibis" / "trimlevel.ibs")
    out.mkdir()
    for plot in ("channel_loss.png", "layout_tx_drv.png", "layout_tx_coil.png"):
        (out / plot).write_bytes(plot.encode())
    return {"run": run, "proj": proj, "out": out / "datasheet.md",
            "readme": proj / "README.md", "benches": benches}


def drop_bench(paths: dict, bench: str) -> None:
    """Take the [[bench]] entry named BENCH out of the run's signoff/trimlevel.toml (its rows
    stay in the locked limits)."""
    p = paths["run"] / "signoff" / "trimlevel.toml"
    text = p.read_text()
    entry = re.search(rf'^\[\[bench\]\]\nname = "{bench}"\n(?:[a-z_]+ = .*\n)*', text, re.M)
    assert entry, bench
    p.write_text(text[:entry.start()] + text[entry.end():])
    assert bench not in ds.load_config(paths["run"], "trimlevel").benches


def generate(paths: dict, *extra: str) -> int:
    return ds.main(["--run", str(paths["run"]), "--project", str(paths["proj"]),
                    "--out", str(paths["out"]), "--commit", "0123456789ab",
                    "--date", "2026-12-19 12:59 UTC", *extra])


def values_path(paths: dict, name: str = "trimlevel") -> Path:
    return paths["run"] / "build" / "signoff" / name / "spec" / "values.csv"


def set_value(paths: dict, row: str, where: str, value: str) -> None:
    """Replace the value of one line of the run's values.csv (the line must be there)."""
    p = values_path(paths)
    lines = p.read_text().splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.startswith(f"{row},{where},")]
    assert len(hits) == 1, (row, where)
    cols = lines[hits[0]].split(",")
    cols[2] = value
    lines[hits[0]] = ",".join(cols)
    p.write_text("\n".join(lines) + "\n")


def table_row(text: str, name: str) -> dict[str, str]:
    """The specification table's row NAME as {column: cell}."""
    lines = text.splitlines()
    head_i = next(i for i, ln in enumerate(lines) if ln.startswith("| row | limit | tt |"))
    head = [c.strip() for c in lines[head_i].strip("|").split("|")]
    for ln in lines[head_i + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[0].startswith(f"**{name}**"):
            return dict(zip(head, cells))
    raise AssertionError(f"row {name} not in the table")


def results_block(text: str) -> list[str]:
    """The README's lines between its results markers."""
    lines = text.splitlines()
    begin = next(i for i, ln in enumerate(lines) if ln.startswith(ds.README_BEGIN))
    end = lines.index(ds.README_END)
    return lines[begin + 1:end]


def results_row(text: str, name: str) -> dict[str, str]:
    """The README's table of results, row NAME as {column: cell}."""
    block = results_block(text)
    head_i = next(i for i, ln in enumerate(block) if ln.startswith("| row | limit | tt |"))
    head = [c.strip() for c in block[head_i].strip("|").split("|")]
    for ln in block[head_i + 2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[0].startswith(f"**{name}**"):
            return dict(zip(head, cells))
    raise AssertionError(f"row {name} not in the README's table")


# What the lane's benches simulate: the extracted tx_drv, the project's model of the drawn coils.
LANE_SOURCE = ("extracted tx_drv, tx_coil (the project's model of the drawn coils, not Magic's "
               "extraction) + schematic of the other blocks")


# The stress bench's cells in signoff/trimlevel.toml hold tx_drv and tx_coil, as the lane's do.
BENCH_SOURCE = {"stress": LANE_SOURCE}


# ---------------------------------------------------------------- the whole document

def test_values_land_in_their_corner_columns(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    text = paths["out"].read_text()
    row = table_row(text, "subeye_height")   # 717f54b: 86.3 tt, 89.08 ss, 86.51 ff, 85.18 ss_cold
    assert [row[c] for c in CORNERS] == ["86.3", "89.08", "86.51", "85.18"]
    assert row["limit"] == "≥ 60" and row["unit"] == "mVppd"
    assert row["source"] == LANE_SOURCE
    assert row["status"] == "met"
    energy = table_row(text, "energy")        # held at tt alone
    assert [energy[c] for c in CORNERS] == ["10.835", "–", "–", "–"]
    # rows of other benches: what simulates them
    assert table_row(text, "training")["source"].startswith("model")
    assert table_row(text, "logic_bench")["source"] == "logic (RTL in Icarus)"
    assert table_row(text, "flow_setup")["source"] == "flow (OpenROAD)"
    drawn = table_row(text, "tx_drv: return_loss_drawn")
    assert [drawn[c] for c in CORNERS] == ["10.1598", "9.9412", "10.054", "9.9616"]
    assert drawn["status"] == "missed; pending"
    assert drawn["source"] == "extracted tx_drv + schematic of the other blocks"
    coil = table_row(text, "tx_coil: coil_srf")             # the hand-made case's values
    assert [coil[c] for c in CORNERS] == ["34.21", "34.16", "34.25", "34.18"]
    assert (coil["limit"], coil["unit"], coil["status"]) == ("≥ 30", "GHz", "met")
    # the coil bench holds tx_coil's extracted netlist alone: the project's model, not Magic's
    assert coil["source"] == ("extracted tx_coil (the project's model of the drawn coils, not "
                              "Magic's extraction)")
    # a row of the configuration that the excerpt has no value of
    assert table_row(text, "return_loss")["tt"] == "not measured"


def test_first_line_names_generator_command_and_run(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    first = paths["out"].read_text().splitlines()[0]
    assert first.startswith("Generated by `make datasheet` (docs/make_datasheet.py)")
    assert "commit 0123456789ab" in first and "2026-12-19 12:59 UTC" in first
    assert ("`signoff run signoff/trimlevel.toml` ended SIGNOFF FAIL, "
            "`signoff run signoff/tx_drv.toml` ended SIGNOFF OPEN, "
            "`signoff run signoff/tx_coil.toml` ended SIGNOFF PASS") in first


def test_ami_parameters_are_read_from_the_ami_file(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    text = paths["out"].read_text()
    assert "| Model_Specific | tap_code | In | Integer Range | 0 .. 15 | 10 |" in text
    assert "| Model_Specific | wake_state | In | String List | awake \\| waking \\| asleep | awake |" \
        in text


@pytest.mark.parametrize("c_comp", [IBS_C_COMP, {"tt": 116.1e-15, "ss": 76.3e-15, "ff": 156.7e-15}])
def test_c_comp_is_read_from_the_ibis_file_by_value_and_by_corner(tmp_path, c_comp):
    """The datasheet quotes the file's C_comp: by value (typ tt, min the smallest, max the largest)
    and by corner, in either order of ss and ff, with the commit the file names."""
    paths = make_layout(tmp_path)
    small_ibs(paths["proj"] / "ibis" / "trimlevel.ibs", c_comp)
    assert generate(paths) == 0
    text = " ".join(paths["out"].read_text().split())
    assert ("The IBIS file's C_comp (ibis/trimlevel.ibs, [Model] trimlevel_tx, from the runs of `make ibis` at "
            "commit 0fa1c3d that its first lines name): by value, as IBIS 7.0 wants the [Model]'s three "
            "columns, typ 116.1 fF, min 76.3 fF, max 156.7 fF; by corner ([C Comp Corner], the value that goes "
            "with each corner's I-V and V-t columns) "
            f"116.1 fF at tt, {c_comp['ss'] * 1e15:.1f} fF at ss, {c_comp['ff'] * 1e15:.1f} fF at ff.") in text


@pytest.mark.parametrize("damage, message", [
    (lambda s: re.sub(r"\[C Comp Corner\]\n.*\n.*\n", "", s), "has no [C Comp Corner]"),
    (lambda s: s.replace("[C Comp Corner]\n", "[C Comp Corner]\nC_comp_pullup 1e-13 1e-13 1e-13\n"),
     "one line 'C_comp typ min max' wanted"),
    (lambda s: s.replace("\nC_comp  ", "\nC_cmop  ", 1), "has no C_comp"),
    (lambda s: s.replace("7.630000e-14   1.567000e-13", "1.567000e-13   7.630000e-14", 1), "not by value"),
])
def test_a_garbled_ibis_file_fails_even_as_a_draft(tmp_path, capsys, damage, message):
    paths = make_layout(tmp_path)
    ibs = paths["proj"] / "ibis" / "trimlevel.ibs"
    text = ibs.read_text()
    assert damage(text) != text
    ibs.write_text(damage(text))
    assert generate(paths) == 1
    assert message in capsys.readouterr().err
    assert generate(paths, "--draft") == 1


@pytest.mark.parametrize("order", ["tt_low", "ss_low"])
def test_worst_sample_of_a_min_row_in_both_orders(tmp_path, order):
    """rlm_trimmed (min 0.95): the smaller sample is the worst, whichever sample holds it."""
    paths = make_layout(tmp_path)
    low, high = ("0.9701", "1.0302") if order == "tt_low" else ("1.0302", "0.9701")
    for c in ("tt", "ss"):
        set_value(paths, "rlm_trimmed", f"{c} sample 1", low if c == "tt" else high)
        set_value(paths, "rlm_trimmed", f"{c} sample 2", high if c == "tt" else low)
        set_value(paths, "rlm_trimmed", f"{c} sample 3", "1.0")
    assert generate(paths) == 0
    row = table_row(paths["out"].read_text(), "rlm_trimmed")
    want_tt = "0.9701 (sample 1 of 3)" if order == "tt_low" else "0.9701 (sample 2 of 3)"
    want_ss = "0.9701 (sample 2 of 3)" if order == "tt_low" else "0.9701 (sample 1 of 3)"
    assert (row["tt"], row["ss"]) == (want_tt, want_ss)
    assert row["ff"] == "not measured"        # the excerpt holds tt and ss samples only


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_worst_sample_of_a_two_sided_row_in_both_orders(tmp_path, order):
    """zout (45 .. 55 ohm): 54.5 is 0.5 from its max, 46 is 1 from its min: 54.5 is the worst."""
    paths = make_layout(tmp_path)
    a, b = ("54.5", "46") if order == "high_first" else ("46", "54.5")
    set_value(paths, "zout", "tt sample 1", a)
    set_value(paths, "zout", "tt sample 2", b)
    assert generate(paths) == 0
    row = table_row(paths["out"].read_text(), "zout")
    assert row["tt"] == f"54.5 (sample {1 if order == 'high_first' else 2} of 2)"


@pytest.mark.parametrize("order", ["tt_worst", "ss_worst"])
def test_worst_corner_eye_is_copied_in_both_orders(tmp_path, order):
    """docs/eye_worst.png is the eye of the corner with the smallest sub-eye height."""
    paths = make_layout(tmp_path)
    for c in CORNERS:
        set_value(paths, "subeye_height", c, "90")
    set_value(paths, "subeye_height", "tt", "70" if order == "tt_worst" else "80")
    set_value(paths, "subeye_height", "ss", "80" if order == "tt_worst" else "70")
    assert generate(paths) == 0
    want = "tt" if order == "tt_worst" else "ss"
    assert (paths["out"].parent / "eye_worst.png").read_bytes() == f"eye at {want}".encode()
    assert f"The far-end eye at {want}, the corner of the smallest" in paths["out"].read_text()


def test_the_run_plots_are_copied_from_the_run(tmp_path):
    """The datasheet's plots at tt come from the lane's and the model's folders of the run."""
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    docs = paths["out"].parent
    assert (docs / "eye_tt.png").read_bytes() == b"eye at tt"
    assert (docs / "training_tt.png").read_bytes() == b"training at tt"
    assert (docs / "bathtub_tt.png").read_bytes() == b"bathtub at tt"
    assert not (paths["proj"] / "tests").exists()      # plant cases only by --plots-only


@pytest.mark.parametrize("lost", ["lane/tt/eye.png", "model/tt/training.png",
                                  "model/tt/bathtub.png"])
def test_a_plot_the_run_did_not_write_fails(tmp_path, capsys, lost):
    paths = make_layout(tmp_path)
    before = paths["readme"].read_text()
    (paths["benches"] / lost).unlink()
    assert generate(paths) == 1
    assert f"the run did not write {paths['benches'] / lost}" in capsys.readouterr().err
    assert not paths["out"].exists() and not (paths["out"].parent / "eye_worst.png").exists()
    assert paths["readme"].read_text() == before


def test_a_pending_row_appears(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    text = paths["out"].read_text()
    assert ("- `trimlevel:spec:ami_agreement`: the IBIS-AMI model is not built yet, so the lane "
            "prints no ami_error_pct") in text
    assert "- `datasheet`: the datasheet is not written yet" in text
    assert table_row(text, "ami_agreement")["status"] == "not measured; pending"
    assert table_row(text, "subeye_height")["status"] == "met"     # not in the case's pending


@pytest.mark.parametrize("name", ["subeye_period", "step_convergence", "ibis_current",
                                  "ami_tables_current", "lv_stress", "xtalk_prbs", "xtalk_symbols",
                                  "xtalk_subeye", "xtalk_model_agreement"])
def test_rows_not_built_are_shown_not_built_never_met(tmp_path, name):
    """The rows the run does not measure yet, each in the case's pending as not built. Their
    source: the bench's cells where the configuration has the bench (lane, ibis, ami_tables,
    convergence and stress at 981ce60), else "not built" with the bench's name (xtalk)."""
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    row = table_row(paths["out"].read_text(), name)
    assert row["status"] == "not built; pending"
    cfg = ds.load_config(paths["run"], "trimlevel")
    bench = next(r.bench for r in cfg.rows if r.name == name)
    if bench in cfg.benches:
        assert row["source"] == BENCH_SOURCE.get(bench, LANE_SOURCE)
    else:
        assert row["source"] == f"not built (no bench {bench})"
    held = [c for c in CORNERS if row[c] != "–"]
    assert held and all(row[c] == "not measured" for c in held)
    assert results_row(paths["readme"].read_text(), name)["status"] == "not built; pending"


def test_a_row_whose_bench_is_missing_reads_not_built(tmp_path):
    """xtalk_prbs's bench xtalk taken out of the run's configuration (its rows pending)."""
    paths = make_layout(tmp_path, xtalk=False)
    drop_bench(paths, "xtalk")
    assert generate(paths) == 0
    assert table_row(paths["out"].read_text(), "xtalk_prbs")["source"] == "not built (no bench xtalk)"


def test_a_stretch_row_not_built_keeps_its_stretch(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    assert table_row(paths["out"].read_text(), "xtalk_penalty")["status"] \
        == "not built (stretch); pending"


def test_a_row_not_measured_and_not_pending_reads_not_measured(tmp_path):
    """return_loss has no value in the excerpt and no open item: signoff's word stands."""
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    assert table_row(paths["out"].read_text(), "return_loss")["status"] == "not measured"


def test_a_row_without_bench_or_open_item_fails(tmp_path, capsys):
    paths = make_layout(tmp_path, xtalk=False)
    drop_bench(paths, "xtalk")
    p = paths["run"] / "signoff" / "pending"
    p.write_text("".join(ln for ln in p.read_text().splitlines(keepends=True)
                         if not ln.startswith("trimlevel:spec:xtalk_prbs ")))
    assert generate(paths) == 1
    err = capsys.readouterr().err
    assert "row xtalk_prbs's bench xtalk is not in the configuration" in err
    assert "not in signoff/pending" in err
    assert not paths["out"].exists()


@pytest.mark.parametrize("row, status, word", [
    ("subeye_period", "met on the schematic", "met"),      # a status with no value
    ("subeye_height", "not measured", "not measured"),     # values under "not measured"
])
def test_status_and_values_that_disagree_fail(tmp_path, capsys, row, status, word):
    paths = make_layout(tmp_path)
    p = values_path(paths).with_name("table.md")
    lines = p.read_text().splitlines()
    about = next(r.about for r in ds.load_config(paths["run"], "trimlevel").rows if r.name == row)
    i = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {about} |"))
    cells = lines[i].split(" | ")
    cells[-1] = f"{status} |"
    lines[i] = " | ".join(cells)
    p.write_text("\n".join(lines) + "\n")
    assert generate(paths) == 1
    assert f"row {row} is '{word}', but values.csv holds" in capsys.readouterr().err
    assert not paths["out"].exists()


# ---------------------------------------------------------------- inputs that must fail

def test_missing_values_csv_fails(tmp_path, capsys):
    paths = make_layout(tmp_path)
    values_path(paths).unlink()
    assert generate(paths) == 1
    assert "values.csv: missing" in capsys.readouterr().err
    assert not paths["out"].exists()


@pytest.mark.parametrize("line, message", [
    ("subeye_height,tt,eighty,mVppd,schematic", "is not a number"),
    ("subeye_height,tt,86.3,mVppd", "4 fields"),
    ("subeye_height,hot,86.3,mVppd,schematic", "not held at corner 'hot'"),
    ("subeye_height,tt,86.3,mV,schematic", "unit 'mV'"),
    ("subeye_heigth,tt,86.3,mVppd,schematic", "not in the configuration"),
    ("zout,tt,50.1,ohm,schematic", "does not fit row zout's 8 samples"),
    ("subeye_height,tt,nan,mVppd,schematic", "not finite"),
])
def test_garbled_values_line_fails(tmp_path, capsys, line, message):
    paths = make_layout(tmp_path)
    p = values_path(paths)
    lines = p.read_text().splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith("subeye_height,tt,"))
    lines[i] = line
    p.write_text("\n".join(lines) + "\n")
    assert generate(paths) == 1
    err = capsys.readouterr().err
    assert message in err and f"values.csv:{i + 1}:" in err
    assert not paths["out"].exists()


def test_garbled_table_md_fails(tmp_path, capsys):
    paths = make_layout(tmp_path)
    p = values_path(paths).with_name("table.md")
    p.write_text(p.read_text().replace("| met on the schematic |", "| fine |", 1)
                 .replace("| at most 0 |", "", 1))
    assert generate(paths) == 1
    assert "columns, not 8" in capsys.readouterr().err


def test_garbled_pending_line_fails(tmp_path, capsys):
    paths = make_layout(tmp_path)
    p = paths["run"] / "signoff" / "pending"
    p.write_text(p.read_text() + "key_without_reason\n")
    assert generate(paths) == 1
    assert "not 'KEY REASON'" in capsys.readouterr().err


@pytest.mark.parametrize("what", ["ami", "eye", "tx_drv", "tx_coil", "ibis"])
def test_absent_later_inputs_fail_unless_draft(tmp_path, capsys, what):
    paths = make_layout(tmp_path, **{what: False})
    assert generate(paths) == 1
    assert "missing" in capsys.readouterr().err
    assert generate(paths, "--draft") == 0
    first = paths["out"].read_text().splitlines()[0]
    assert first.startswith("DRAFT (")
    assert {"ami": "no .ami file", "eye": "the lane wrote no eye.png at ss_cold",
            "tx_drv": "no run of signoff/tx_drv.toml",
            "tx_coil": "no run of signoff/tx_coil.toml", "ibis": "no IBIS file"}[what] in first


def test_run_older_than_the_clones_head_fails(tmp_path, capsys):
    """Without --commit the clone's HEAD names the run; a run made before HEAD is refused."""
    paths = make_layout(tmp_path)
    run = paths["run"]
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@t")
    for args in (["init", "-q"], ["add", "signoff"], ["commit", "-q", "-m", "c"]):
        subprocess.run(["git", "-C", str(run), *args], check=True, env=env)
    for name in ("trimlevel", "tx_drv", "tx_coil"):
        os.utime(values_path(paths, name))       # the run comes after its commit
    common = ["--run", str(run), "--project", str(paths["proj"]), "--out", str(paths["out"])]
    assert ds.main(common) == 0
    assert re.search(r"clone of commit [0-9a-f]{12}, its working tree clean",
                     paths["out"].read_text().splitlines()[0])
    for name in ("tx_coil", "tx_drv", "trimlevel"):   # any configuration's run, the last first
        old = values_path(paths, name).stat().st_mtime - 3600 * 24
        os.utime(values_path(paths, name), (old, old))
        assert ds.main(common) == 1
        err = capsys.readouterr().err
        assert "the run was not made on this commit" in err and f"/{name}/spec/values.csv" in err


# ---------------------------------------------------------------- the README's table of results

def test_readme_results_block_known_answer(tmp_path):
    """The case's run in, the known block out (tests/cases/datasheet/readme_results.md), and
    every line of the README outside the markers as it was."""
    paths = make_layout(tmp_path)
    before = paths["readme"].read_text().splitlines()
    assert generate(paths) == 0
    after = paths["readme"].read_text().splitlines()
    assert results_block("\n".join(after)) == \
        (CASES / "readme_results.md").read_text().splitlines()
    begin = next(i for i, ln in enumerate(before) if ln.startswith(ds.README_BEGIN))
    assert after[:begin + 1] == before[:begin + 1]
    # between the two blocks, and after the crosstalk block, as it was
    xt_a = next(i for i, ln in enumerate(after) if ln.startswith(ds.XTALK_BEGIN))
    xt_b = next(i for i, ln in enumerate(before) if ln.startswith(ds.XTALK_BEGIN))
    assert after[after.index(ds.README_END):xt_a + 1] == before[before.index(ds.README_END):xt_b + 1]
    assert after[after.index(ds.XTALK_END):] == before[before.index(ds.XTALK_END):]


def test_readme_results_first_line_names_the_run(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths, "--command", "make datasheet RUN=<clone>") == 0
    first = results_block(paths["readme"].read_text())[0]
    assert first.startswith("From the signoff run made in a clone of commit 0123456789ab, "
                            "values of 2026-12-19 12:59 UTC (`signoff run signoff/trimlevel.toml` "
                            "ended SIGNOFF FAIL, `signoff run signoff/tx_drv.toml` ended SIGNOFF "
                            "OPEN, `signoff run signoff/tx_coil.toml` ended SIGNOFF PASS); "
                            "written by `make datasheet RUN=<clone>`")


def test_readme_results_values_in_their_columns(tmp_path):
    paths = make_layout(tmp_path)
    set_value(paths, "subeye_height", "ss", "70.25")
    assert generate(paths) == 0
    text = paths["readme"].read_text()
    row = results_row(text, "subeye_height")
    assert [row[c] for c in CORNERS] == ["86.3", "70.25", "86.51", "85.18"]
    assert (row["limit"], row["unit"], row["status"]) == ("≥ 60", "mVppd", "met")
    assert results_row(text, "rlm_trimmed")["tt"] == "0.9966 (sample 2 of 3)"   # of 0.9974, 0.9966, 1.0061
    drawn = results_row(text, "tx_drv: return_loss_drawn")
    assert (drawn["ss"], drawn["status"]) == ("9.9412", "missed; pending")
    coil = results_row(text, "tx_coil: coil_srf")
    assert (coil["ff"], coil["status"]) == ("34.25", "met")


def test_a_second_run_rewrites_only_the_block(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    once = paths["readme"].read_text()
    set_value(paths, "energy", "tt", "11.5")
    assert generate(paths) == 0
    twice = paths["readme"].read_text()
    assert results_row(twice, "energy")["tt"] == "11.5"
    assert [ln for ln in once.splitlines() if "**energy**" not in ln] == \
        [ln for ln in twice.splitlines() if "**energy**" not in ln]


@pytest.mark.parametrize("damage, message", [
    ("no_end", "found 1 and 0"), ("no_begin", "found 0 and 1"), ("two_begins", "found 2 and 1"),
])
def test_readme_without_its_markers_fails(tmp_path, capsys, damage, message):
    paths = make_layout(tmp_path)
    lines = paths["readme"].read_text().splitlines()
    begin = next(i for i, ln in enumerate(lines) if ln.startswith(ds.README_BEGIN))
    if damage == "no_end":
        lines.remove(ds.README_END)
    elif damage == "no_begin":
        del lines[begin]
    else:
        lines.insert(0, lines[begin])
    paths["readme"].write_text("\n".join(lines) + "\n")
    before = paths["readme"].read_text()
    assert generate(paths) == 1
    assert message in capsys.readouterr().err
    assert paths["readme"].read_text() == before and not paths["out"].exists()


@pytest.mark.parametrize("report, message", [
    (None, "report.json: missing"),
    ("{ not json", "report.json: not JSON"),
    ('["trimlevel", "PASS"]', "not signoff's report"),
    ('{"name": "tx_drv", "verdict": "PASS"}', "the report of 'tx_drv', not of 'trimlevel'"),
    ('{"name": "trimlevel", "verdict": "GREEN"}', "verdict 'GREEN' is not one of"),
    ('{"name": "trimlevel"}', "verdict None is not one of"),
])
def test_missing_or_garbled_report_fails(tmp_path, capsys, report, message):
    paths = make_layout(tmp_path)
    p = paths["run"] / "build" / "signoff" / "trimlevel" / "report.json"
    before = paths["readme"].read_text()
    if report is None:
        p.unlink()
    else:
        p.write_text(report)
    assert generate(paths) == 1
    assert message in capsys.readouterr().err
    assert not paths["out"].exists() and paths["readme"].read_text() == before


# ---------------------------------------------------------------- make plots: --plots-only

def plots_only(paths: dict) -> int:
    return ds.main(["--run", str(paths["run"]), "--project", str(paths["proj"]), "--plots-only"])


def test_plots_only_copies_plots_and_plant_cases_from_the_run(tmp_path):
    paths = make_layout(tmp_path)
    before = paths["readme"].read_text()
    assert plots_only(paths) == 0
    docs, cases = paths["proj"] / "docs", paths["proj"] / "tests" / "cases"
    assert (docs / "eye_tt.png").read_bytes() == b"eye at tt"
    assert (docs / "training_tt.png").read_bytes() == b"training at tt"
    assert (docs / "bathtub_tt.png").read_bytes() == b"bathtub at tt"
    for c in CORNERS:
        assert (cases / f"plant_{c}.json").read_text() == f'{{"plant at": "{c}"}}\n'
    assert not (docs / "datasheet.md").exists() and not paths["out"].exists()
    assert paths["readme"].read_text() == before


@pytest.mark.parametrize("lost", ["lane/tt/eye.png", "model/tt/bathtub.png",
                                  "model/ss_cold/plant.json", "model/tt/plant.json"])
def test_plots_only_with_a_file_missing_fails_and_copies_nothing(tmp_path, capsys, lost):
    paths = make_layout(tmp_path)
    (paths["benches"] / lost).unlink()
    assert plots_only(paths) == 1
    assert f"the run did not write {paths['benches'] / lost}" in capsys.readouterr().err
    assert not (paths["proj"] / "tests").exists()
    assert not (paths["proj"] / "docs" / "eye_tt.png").exists()


def test_plot_sources_are_the_folders_signoff_writes():
    """SPEC/BENCH/CORNER/FILE: the bench of each source is one of the configuration's."""
    cfg = ds.load_config(REPO, "trimlevel")
    corners = [c["name"] for c in cfg.corners]
    for f in ds.RUN_FILES + (ds.XTALK_EYE,) + ds.plant_cases(corners):
        bench, corner, _name = f.src.split("/")
        assert bench in cfg.benches and corner in corners, f


# ---------------------------------------------------------------- the worst of a row alone

def row_of(lo, hi, samples=2):
    return ds.Row(config="t", name="r", about="r", figure="b.f", unit="", lo=lo, hi=hi,
                  corners=["tt"], samples=samples, stretch=False)


@pytest.mark.parametrize("lo, hi, values, want", [
    (60, None, (70.0, 65.0), 65.0), (60, None, (65.0, 70.0), 65.0),     # min row: the smaller
    (None, 20, (4.0, 7.5), 7.5), (None, 20, (7.5, 4.0), 7.5),           # max row: the larger
    (45, 55, (46.0, 54.5), 54.5), (45, 55, (54.5, 46.0), 54.5),         # both: nearer a limit
    (60, None, (58.0, 61.0), 58.0), (None, 0, (0.0, 2.0), 2.0),         # beyond the limit
])
def test_worst_entry_both_orders(lo, hi, values, want):
    entries = [ds.Entry("tt", k + 1, v) for k, v in enumerate(values)]
    assert ds.worst(row_of(lo, hi), entries).value == want


def test_a_row_without_limit_has_no_worst():
    with pytest.raises(ValueError):
        ds.worst(row_of(None, None), [ds.Entry("tt", 1, 1.0)])
    cell = ds.corner_cell(row_of(None, None), [ds.Entry("tt", 1, 1.02), ds.Entry("tt", 2, 0.98)],
                          "tt")
    assert cell == "0.98 (sample 2) .. 1.02 (sample 1), 2 samples"


# ---------------------------------------------------------------- the prose

# The only figures the hand-written part may hold: the specification's own conditions
# (rates and clocks, data widths and planes, mux ratios, the channel's impedance, code widths).
PROSE_FIGURES = {"10.24", "20.48", "128-bit", "160", "32", "320", "8:1", "2.56", "4:1", "100",
                 "5-bit", "1", "2"}


def test_prose_quotes_no_bench_figure():
    text = (REPO / "docs" / "datasheet_intro.md").read_text()
    # numbers inside names (PAM4, SG13G2, npn13G2, sg13_lv) are no figures
    found = set(re.findall(r"(?<![A-Za-z0-9_.])\d+(?:[.:]\d+)?(?:-bit)?", text))
    assert found <= PROSE_FIGURES, found - PROSE_FIGURES


# ---------------------------------------------------------------- the drawn blocks' configurations

def test_layout_pictures_are_shown_from_docs_not_from_the_run(tmp_path):
    """layout_tx_drv.png and layout_tx_coil.png are committed by `make layout` and `make
    layout-coil`: the datasheet shows them where they are and copies neither from the run."""
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    text, docs = paths["out"].read_text(), paths["out"].parent
    assert ("The drawn output stage tx_drv (`make layout PNG=docs/layout_tx_drv.png`, not part of "
            "the signoff run):\n\n![tx_drv layout](layout_tx_drv.png)") in text
    assert ("The drawn pad coils tx_coil (`make layout-coil PNG=docs/layout_tx_coil.png`, not part "
            "of the signoff run):\n\n![tx_coil layout](layout_tx_coil.png)") in text
    assert text.index("](layout_tx_drv.png)") < text.index("](layout_tx_coil.png)")
    for png in ("layout_tx_drv.png", "layout_tx_coil.png"):
        assert (docs / png).read_bytes() == png.encode()     # the stand-in, untouched


@pytest.mark.parametrize("png", ["layout_tx_drv.png", "layout_tx_coil.png"])
def test_a_missing_layout_picture_fails(tmp_path, capsys, png):
    paths = make_layout(tmp_path)
    (paths["out"].parent / png).unlink()
    before = paths["readme"].read_text()
    assert generate(paths) == 1
    assert f"{png}: missing" in capsys.readouterr().err
    assert not paths["out"].exists() and paths["readme"].read_text() == before


def test_a_coil_extraction_the_datasheet_does_not_know_fails(tmp_path, capsys):
    """tx_coil's source names the project's coil model: a configuration that gives the cell
    another extracted netlist (Magic's, say) stops the generator rather than mislabel it."""
    paths = make_layout(tmp_path)
    p = paths["run"] / "signoff" / "tx_coil.toml"
    text = p.read_text()
    assert text.count('extracted = "models/tx_coil_model.spice"') == 1
    p.write_text(text.replace('extracted = "models/tx_coil_model.spice"',
                              'extracted = "build/extracted/tx_coil.spice"'))
    assert generate(paths) == 1
    err = capsys.readouterr().err
    assert "cell tx_coil's extracted netlist is 'build/extracted/tx_coil.spice'" in err
    assert not paths["out"].exists()


def test_a_draft_without_the_coil_run_shows_its_row_unrun(tmp_path):
    paths = make_layout(tmp_path, tx_coil=False)
    assert generate(paths, "--draft") == 0
    text = paths["out"].read_text()
    row = table_row(text, "tx_coil: coil_srf")
    assert [row[c] for c in CORNERS] == ["not measured"] * 4
    assert row["status"] == "no run of signoff/tx_coil.toml"
    assert "signoff/tx_coil.toml not run" in text.splitlines()[0]
    assert "signoff/tx_coil.toml was not run in this run" in text


# ---------------------------------------------------------------- the crosstalk section

def test_crosstalk_section_computes_the_coupled_channel(tmp_path):
    """The section carries the coupled channel's figures as tl.channel computes them from the
    project's params.toml (a FEXT near the -30 dB it is sized for, not its sign or a factor
    off), and each xtalk row's value or 'not measured in this run'."""
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    text = paths["out"].read_text()
    sec = text[text.index("## Crosstalk"):text.index("## Logic implementation")]
    m = re.search(r"far-end crosstalk (-?\d+\.\d\d) dB", sec)
    assert m and -31.0 < float(m.group(1)) < -29.0, sec
    assert re.search(r"SDD21 (-\d+\.\d\d) dB", sec)
    assert "Row xtalk_prbs (" in sec


def test_crosstalk_section_needs_the_channel_parameters(tmp_path, capsys):
    paths = make_layout(tmp_path)
    (paths["proj"] / "channel" / "params.toml").unlink()
    assert generate(paths) != 0
    assert "params.toml: missing" in capsys.readouterr().err


def test_crosstalk_section_refuses_a_garbled_coupling(tmp_path, capsys):
    paths = make_layout(tmp_path)
    p = paths["proj"] / "channel" / "params.toml"
    text = p.read_text()
    assert "\n[coupling]\n" in text
    p.write_text(text.replace("\n[coupling]\n", "\n[coupling]\nbogus_key = 1.0\n", 1))
    assert generate(paths) != 0
    assert "bogus_key" in capsys.readouterr().err


# ---------------------------------------------------------------- the two-lane bench's figures

def xtalk_log(paths: dict, corner: str) -> Path:
    return paths["benches"] / "xtalk" / corner / "command.log"


def edit_xtalk_log(paths: dict, corner: str, name: str, line: str | None) -> None:
    """Replace the line `NAME = ...` of the corner's command.log by LINE (None: take it out);
    the line must be there once."""
    p = xtalk_log(paths, corner)
    lines = p.read_text().splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.startswith(f"{name} = ")]
    assert len(hits) == 1, (corner, name)
    if line is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = line
    p.write_text("\n".join(lines) + "\n")


def printed(corner: str) -> dict[str, str]:
    """The case's printed figures at CORNER, read independently of the generator."""
    out = {}
    for ln in (CASES / f"xtalk_{corner}.log").read_text().splitlines():
        m = re.fullmatch(r"([a-z0-9_]+) = (\S+)", ln)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def xtalk_row(lines: list[str], figure: str) -> dict[str, str]:
    """The crosstalk table's row of FIGURE (its `xtalk.NAME` or the penalty row's figure)."""
    head_i = next(i for i, ln in enumerate(lines) if ln.startswith("| figure | tt |"))
    head = [c.strip() for c in lines[head_i].strip("|").split("|")]
    hits = [ln for ln in lines[head_i + 2:] if ln.startswith("|") and f"(`{figure}`" in ln]
    assert len(hits) == 1, (figure, hits)
    return dict(zip(head, [c.strip() for c in hits[0].strip("|").split("|")]))


def crosstalk_section(paths: dict) -> list[str]:
    text = paths["out"].read_text()
    return text[text.index("## Crosstalk"):text.index("## Logic implementation")].splitlines()


def readme_xtalk_block(paths: dict) -> list[str]:
    lines = paths["readme"].read_text().splitlines()
    begin = next(i for i, ln in enumerate(lines) if ln.startswith(ds.XTALK_BEGIN))
    return lines[begin + 1:lines.index(ds.XTALK_END)]


CLOSED = "no value (a transistor sub-eye is closed)"


def test_xtalk_case_figures_differ_between_corners():
    """The cases' figures must tell the two corners apart, or a swap of corners would pass;
    ss_cold's case has its sub-eyes closed, so it prints no model or AMI error."""
    tt, sc = printed("tt"), printed("ss_cold")
    assert float(sc["subeye_min_mv"]) <= 0 < float(tt["subeye_min_mv"])
    for name, _w, _u in ds.XTALK_FIGURES:
        if name in ds.XTALK_OPEN_EYES_ONLY:
            assert name in tt and name not in sc, name
        elif name != "symbols":
            assert tt[name] != sc[name], name


def test_xtalk_figures_land_in_their_corner_columns(tmp_path):
    """Each transistor figure of the case's logs in its corner's column, the same in the
    datasheet's crosstalk section and in the README's block, "–" at the corners the two-lane
    bench is not run at, and the closed eye's missing errors said so."""
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    want = {c: printed(c) for c in XTALK_CORNERS}
    for lines in (crosstalk_section(paths), readme_xtalk_block(paths)):
        for name, _words, unit in ds.XTALK_FIGURES:
            row = xtalk_row(lines, f"xtalk.{name}")
            got = [want[c].get(name) for c in XTALK_CORNERS]
            cells = [ds.fmt(float(v)) if v is not None else CLOSED for v in got]
            assert [row[c] for c in CORNERS] == [cells[0], "–", "–", cells[1]], name
            assert row["unit"] == unit
    # the known answers of the case (its logs' numbers), in their columns
    lines = crosstalk_section(paths)
    assert (xtalk_row(lines, "xtalk.penalty_mv")["tt"], xtalk_row(lines, "xtalk.penalty_mv")["ss_cold"]) \
        == ("2.37", "-4.07")
    assert xtalk_row(lines, "xtalk.symbol_errors")["ss_cold"] == "34"
    assert xtalk_row(lines, "xtalk.vdd_noise_pp_mv")["tt"] == "10.31"
    assert xtalk_row(lines, "xtalk.ami_error_pct")["tt"] == "11.85"
    # the model's penalty: no value in the case's run (its row not measured), at every corner
    pen = xtalk_row(crosstalk_section(paths), "model.xtalk_penalty_mv")
    assert [pen[c] for c in CORNERS] == ["not measured"] * 4


def test_xtalk_readme_block_names_the_run(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths, "--command", "make datasheet RUN=<clone>") == 0
    first = readme_xtalk_block(paths)[0]
    assert first.startswith("From the signoff run made in a clone of commit 0123456789ab, "
                            "values of 2026-12-19 12:59 UTC (")
    assert "written by `make datasheet RUN=<clone>`" in first and "at tt and ss_cold" in first


def test_xtalk_model_penalty_at_every_corner(tmp_path):
    """Row xtalk_penalty's values (the model bench's, every corner) in their columns."""
    paths = make_layout(tmp_path)
    vals = {"tt": "1.25", "ss": "2.5", "ff": "0.75", "ss_cold": "3.125"}
    with values_path(paths).open("a") as fh:
        for c, v in vals.items():
            fh.write(f"xtalk_penalty,{c},{v},mV,schematic\n")
    table = values_path(paths).with_name("table.md")
    text = table.read_text()
    old = "| no limit |  | mV |  |  |  | not measured (stretch) |"
    assert text.count(old) == 1
    table.write_text(text.replace(old, "| no limit | 3.125 | mV | ss_cold | 0.75 | 3.125 | "
                                       "measured on the schematic (stretch) |"))
    assert generate(paths) == 0
    for lines in (crosstalk_section(paths), readme_xtalk_block(paths)):
        pen = xtalk_row(lines, "model.xtalk_penalty_mv")
        assert [pen[c] for c in CORNERS] == ["1.25", "2.5", "0.75", "3.125"]


@pytest.mark.parametrize("corner", XTALK_CORNERS)
def test_xtalk_missing_log_fails(tmp_path, capsys, corner):
    paths = make_layout(tmp_path)
    xtalk_log(paths, corner).unlink()
    before = paths["readme"].read_text()
    assert generate(paths) == 1
    assert f"xtalk/{corner}/command.log: missing" in capsys.readouterr().err
    assert not paths["out"].exists() and paths["readme"].read_text() == before


@pytest.mark.parametrize("name, line, message", [
    ("penalty_mv", None, "printed no penalty_mv"),
    ("vcc_noise_pp_mv", None, "printed no vcc_noise_pp_mv"),
    ("subeye_alone_min_mv", None, "printed no subeye_alone_min_mv"),
    ("ami_error_pct", None, "printed no ami_error_pct"),          # the sub-eyes are open
    ("vdd_noise_pp_mv", "vdd_noise_pp_mv = 4.2mV", "vdd_noise_pp_mv = '4.2mV' is not a number"),
    ("penalty_mv", "penalty_mv = nan", "penalty_mv = 'nan' is not finite"),
    ("subeye_min_mv", "subeye_min_mv = ", "printed no subeye_min_mv"),
])
def test_xtalk_missing_or_garbled_figure_fails(tmp_path, capsys, name, line, message):
    paths = make_layout(tmp_path)
    edit_xtalk_log(paths, "tt", name, line)
    before = paths["readme"].read_text()
    assert generate(paths) == 1
    err = capsys.readouterr().err
    assert message in err and "xtalk/tt/command.log" in err
    assert not paths["out"].exists() and paths["readme"].read_text() == before


def test_xtalk_figure_printed_twice_with_two_values_fails(tmp_path, capsys):
    paths = make_layout(tmp_path)
    with xtalk_log(paths, "tt").open("a") as fh:
        fh.write("penalty_mv = 99.00\n")
    assert generate(paths) == 1
    assert "penalty_mv printed twice" in capsys.readouterr().err


def test_xtalk_closed_eye_leaves_the_errors_without_value(tmp_path):
    """Where a transistor sub-eye is closed the bench prints no model or AMI error: the table
    says so, and the other figures stand (tt's case made closed here: both corners so)."""
    paths = make_layout(tmp_path)
    edit_xtalk_log(paths, "tt", "subeye_min_mv", "subeye_min_mv = -3.50")
    edit_xtalk_log(paths, "tt", "model_error_pct", None)
    edit_xtalk_log(paths, "tt", "ami_error_pct", None)
    assert generate(paths) == 0
    lines = crosstalk_section(paths)
    for name in ("model_error_pct", "ami_error_pct"):
        row = xtalk_row(lines, f"xtalk.{name}")
        assert (row["tt"], row["ss_cold"]) == (CLOSED, CLOSED)
    assert xtalk_row(lines, "xtalk.subeye_min_mv")["tt"] == "-3.5"


def test_xtalk_open_eye_without_its_errors_fails(tmp_path, capsys):
    """ss_cold's case prints no model or AMI error because its sub-eyes are closed; with an
    open sub-eye there, their absence is a run that did not end."""
    paths = make_layout(tmp_path)
    edit_xtalk_log(paths, "ss_cold", "subeye_min_mv", "subeye_min_mv = 5.00")
    assert generate(paths) == 1
    assert "printed no model_error_pct, ami_error_pct" in capsys.readouterr().err


def test_xtalk_eye_is_copied_by_the_datasheet_and_by_plots(tmp_path):
    paths = make_layout(tmp_path)
    assert generate(paths) == 0
    assert (paths["out"].parent / "eye_xtalk_tt.png").read_bytes() == b"xtalk eye at tt"
    assert "![two-lane eye at tt](eye_xtalk_tt.png)" in paths["out"].read_text()
    assert plots_only(paths) == 0
    assert (paths["proj"] / "docs" / "eye_xtalk_tt.png").read_bytes() == b"xtalk eye at tt"


def test_xtalk_missing_eye_fails_both_ways_and_a_draft_says_so(tmp_path, capsys):
    paths = make_layout(tmp_path)
    (paths["benches"] / "xtalk" / "tt" / "eye.png").unlink()
    assert generate(paths) == 1
    assert "xtalk/tt/eye.png: missing" in capsys.readouterr().err
    assert not paths["out"].exists()
    assert plots_only(paths) == 1
    assert "xtalk/tt/eye.png" in capsys.readouterr().err
    assert not (paths["proj"] / "docs" / "eye_xtalk_tt.png").exists()
    assert generate(paths, "--draft") == 0
    text = paths["out"].read_text()
    assert "the xtalk bench wrote no eye.png at tt" in text.splitlines()[0]
    assert "not in this run (the two-lane bench wrote no eye.png there)" in text


def test_xtalk_bench_not_in_the_configuration_needs_no_folder(tmp_path):
    paths = make_layout(tmp_path, xtalk=False)
    drop_bench(paths, "xtalk")
    assert generate(paths) == 0
    assert any("is not in this run's configuration" in ln for ln in crosstalk_section(paths))
    assert not (paths["out"].parent / "eye_xtalk_tt.png").exists()
    assert plots_only(paths) == 0


@pytest.mark.parametrize("damage, message", [("no_end", "found 1 and 0"), ("no_begin", "found 0 and 1")])
def test_readme_without_its_crosstalk_markers_fails(tmp_path, capsys, damage, message):
    paths = make_layout(tmp_path)
    lines = paths["readme"].read_text().splitlines()
    if damage == "no_end":
        lines.remove(ds.XTALK_END)
    else:
        del lines[next(i for i, ln in enumerate(lines) if ln.startswith(ds.XTALK_BEGIN))]
    paths["readme"].write_text("\n".join(lines) + "\n")
    before = paths["readme"].read_text()
    assert generate(paths) == 1
    assert message in capsys.readouterr().err
    assert paths["readme"].read_text() == before and not paths["out"].exists()


def _values_file(tmp_path, places):
    p = tmp_path / "values.csv"
    p.write_text(",".join(ds.VALUES_HEADER) + "\n"
                 + "".join(f"r,{w},{v},,schematic\n" for w, v in places))
    return p


def test_values_of_a_row_with_at(tmp_path):
    """A row with `at` (rlm_trimmed_load's rfar = [90, 110]): its values carry KEY=VALUE between
    the corner and the sample; one not in the row's list, none where the row has one, or one on
    a row without `at`, fails."""
    row = ds.Row(config="t", name="r", about="r", figure="b.f", unit="", lo=0.95, hi=None,
                 corners=["tt", "ss_cold"], samples=2, stretch=False, at={"rfar": ["90", "110"]})
    got = ds.read_values(_values_file(tmp_path, [("tt rfar=90 sample 1", 0.97),
                                                 ("ss_cold rfar=110 sample 2", 0.94)]), [row])["r"]
    assert [(e.corner, e.sample, e.value) for e in got] == [("tt", 1, 0.97), ("ss_cold", 2, 0.94)]
    for bad in ("tt rfar=100 sample 1", "tt sample 1", "tt volts=90 sample 1", "tt rfar=90 rfar=90 sample 1",
                "tt rfar= sample 1"):
        with pytest.raises(ds.DatasheetError):
            ds.read_values(_values_file(tmp_path, [(bad, 0.97)]), [row])
    plain = ds.Row(config="t", name="r", about="r", figure="b.f", unit="", lo=0.95, hi=None,
                   corners=["tt"], samples=2, stretch=False)
    with pytest.raises(ds.DatasheetError, match="does not fit row r's at none"):
        ds.read_values(_values_file(tmp_path, [("tt rfar=90 sample 1", 0.97)]), [plain])


def test_a_scalar_at_reads_as_a_list_of_one(tmp_path):
    """`at = {nrz = 1}` (the NRZ rows) is a list of one value, as `at = {rfar = [90, 110]}` is a
    list of two: values at nrz=1 fit, nrz=0 does not."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "t.toml").write_text(
        'kind = "analog"\n[[corner]]\nname = "tt"\n'
        '[[spec]]\nname = "r"\nfigure = "b.f"\nmin = 1\nat = {nrz = 1}\n'
        '[[spec]]\nname = "s"\nfigure = "b.g"\nmin = 1\nat = {rfar = [90, 110]}\n')
    rows = {r.name: r for r in ds.load_config(tmp_path, "t").rows}
    assert rows["r"].at == {"nrz": ["1"]} and rows["s"].at == {"rfar": ["90", "110"]}
    got = ds.read_values(_values_file(tmp_path, [("tt nrz=1", 0)]), [rows["r"]])["r"]
    assert [(e.corner, e.value) for e in got] == [("tt", 0.0)]
    with pytest.raises(ds.DatasheetError, match="does not fit"):
        ds.read_values(_values_file(tmp_path, [("tt nrz=0", 0)]), [rows["r"]])
