"""The reset test of tl_top (tb/reset/tb_reset.sv, run by benches/logic.py): clean it visits
all nine states of the sequencer and counts no unknown output and no wrong value; a copy with
an output left out of reset counts it; a copy whose safe state ignores CTRL.sleep fails a
value check; it checks every output port of tl_top; the walk fails on an unknown output (not
only row logic_reset); a garbled report is refused."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import logic

FAULT = ROOT / "tests" / "faults" / "reset_rdata_unreset.patch"


def test_clean_logic_has_no_unknown_output(tmp_path):
    report = logic.run_reset_test(tmp_path)
    assert (report.unknown, report.states, report.wrong) == (0, logic.RESET_STATES, 0)
    assert report.passed and 3500 < report.cycles < logic.RESET_CYCLES


def test_safe_state_that_ignores_sleep_fails_a_value_check(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb" / "reset", copy / "tb" / "reset")
    seq = copy / "rtl" / "tl_seq.sv"
    text = seq.read_text()
    assert " || (st == S_SAFE && sleep_req);" in text
    seq.write_text(text.replace(" || (st == S_SAFE && sleep_req);", ";"))
    report = logic.run_reset_test(tmp_path / "run", repo=copy)
    assert report.wrong > 0 and not report.passed
    assert "sleep not CTRL.sleep" in (tmp_path / "run" / "reset.log").read_text()


def test_output_left_out_of_reset_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb" / "reset", copy / "tb" / "reset")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    report = logic.run_reset_test(tmp_path / "run", repo=copy)
    assert report.unknown == 1                      # bus_rdata only
    assert not report.passed                        # the walk fails on it, not only the row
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


GOOD = "reset_cycles = 4900\nreset_states = 9\nreset_wrong = 0\nreset_unknown = 0\n"


def test_good_reset_report_is_read():
    report = logic.parse_reset_output(GOOD, 12000)
    assert (report.cycles, report.states, report.wrong, report.unknown) == (4900, 9, 0, 0)
    assert report.passed
    assert not logic.parse_reset_output(GOOD.replace("states = 9", "states = 8"), 12000).passed
    assert not logic.parse_reset_output(GOOD.replace("wrong = 0", "wrong = 2"), 12000).passed
    assert not logic.parse_reset_output(GOOD.replace("unknown = 0", "unknown = 1"), 12000).passed


@pytest.mark.parametrize("text", [
    "reset_cycles = 2000\n",                                    # no count
    GOOD.replace("reset_unknown = 0\n", ""),                    # no unknown count
    GOOD.replace("reset_states = 9\n", ""),                     # no states
    GOOD.replace("reset_wrong = 0\n", ""),                      # no value checks
    GOOD.replace("reset_unknown = 0", "reset_unknown = x"),      # not a number
    GOOD.replace("4900", "12001"),                              # more cycles than allowed
    GOOD + "reset_unknown = 0\n",                               # repeated
])
def test_garbled_reset_report_is_refused(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_output(text, 12000)
