"""The reset test of tl_top (tb/reset/tb_reset.sv, run by benches/logic.py): clean it counts
no unknown output; a copy with an output left out of reset counts it; it checks every output
port of tl_top; a garbled report is refused."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import logic

FAULT = ROOT / "tests" / "faults" / "reset_rdata_unreset.patch"


def test_clean_logic_has_no_unknown_output(tmp_path):
    assert logic.run_reset_test(tmp_path) == (0, logic.RESET_CYCLES)


def test_output_left_out_of_reset_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb" / "reset", copy / "tb" / "reset")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    unknown, _ = logic.run_reset_test(tmp_path / "run", repo=copy)
    assert unknown == 1                             # bus_rdata only
    assert "unknown output bus_rdata" in (tmp_path / "run" / "reset.log").read_text()


def test_reset_bench_checks_every_output_of_tl_top():
    top = (ROOT / "rtl" / "tl_top.sv").read_text()
    start = top.index("module tl_top")       # its parameter, then its ports
    header = top[start:top.index(");", start)]
    outputs = re.findall(r"output\s+(?:wire|reg)\s*(?:\[[^\]]*\])?\s*(\w+)", header)
    bench = (ROOT / "tb" / "reset" / "tb_reset.sv").read_text()
    looked = re.findall(r'look\(\d+, "(\w+)"', bench)
    assert len(outputs) == 11
    assert sorted(looked) == sorted(outputs)
    assert f"N_PORTS = {len(outputs)}" in bench


@pytest.mark.parametrize("text", [
    "reset_cycles = 2000\n",                                    # no count
    "reset_unknown = 0\n",                                      # no cycles
    "reset_cycles = 2000\nreset_unknown = x\n",                 # not a number
    "reset_cycles = 1999\nreset_unknown = 0\n",                 # other cycles
    "reset_cycles = 2000\nreset_unknown = 0\nreset_unknown = 0\n",
])
def test_garbled_reset_report_is_refused(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_output(text, 2000)
