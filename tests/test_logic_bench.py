"""benches/logic.py as signoff runs it: without the simulator it prints no figure and exits
non-zero; a simulation that cannot build is an error, not a failed case."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import logic
from tl.train import SimulationError, train


def test_no_simulator_on_path_exits_non_zero(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH"
    path = [p for p in os.environ["PATH"].split(os.pathsep)
            if not (Path(p) / "iverilog").exists() and not (Path(p) / "vvp").exists()]
    env = dict(os.environ, PATH=os.pathsep.join(path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "benches.logic"], env=env,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "cannot run" in done.stderr
    assert " = " not in done.stdout                 # no figure printed


def test_rtl_that_does_not_build_is_a_simulation_error(tmp_path, monkeypatch):
    broken = tmp_path / "tb_logic.sv"
    broken.write_text("module tb_logic; this is not verilog\n")
    monkeypatch.setattr("tl.train.WRAPPER", broken)
    with pytest.raises(SimulationError):
        train(ROOT / "tests/cases/plant_tt.json", tmp_path / "run")


def test_reset_test_that_cannot_build_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(logic.BenchError):
        logic.run_reset_test(tmp_path / "run", repo=tmp_path)
