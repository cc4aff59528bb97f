"""The characterisation's deck runner (benches/characterise.py, run_deck): a deck under KLU that
ngspice fails runs once more under Sparse 1.3; a deck without KLU, or one that fails under both,
stops the bench. Through a fake ngspice on PATH that fails whenever its deck holds 'klu'."""
import os
import stat

import pytest

from benches import characterise as ch
from benches.lib import BenchError


def fake_ngspice(tmp_path, monkeypatch, fail_always=False):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    script = bindir / "ngspice"
    body = ("echo 'Error: Transient op failed, timestep too small'; exit 0\n" if fail_always else
            "if grep -q ' klu ' \"$2\"; then echo 'Error: Transient op failed, timestep too small'; "
            "exit 0; fi\necho '1 2' > out.txt\nexit 0\n")
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def deck(tmp_path, options):
    d = tmp_path / "char_static.sp"
    d.write_text(f"t\n{options}\n.control\nop\n.endc\n.end\n")
    return d


def test_a_klu_failure_runs_again_under_sparse(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch)
    d = deck(tmp_path, ".options method=gear reltol=1e-3 klu $ KLU: faster")
    assert ch.run_deck(d, "out.txt") >= 0.0
    sparse = tmp_path / "char_static_sparse.sp"
    assert " klu " not in sparse.read_text() and ".options method=gear reltol=1e-3 $" in sparse.read_text()
    assert (tmp_path / "out.txt").exists()
    assert "did not solve under KLU (char_static.log" in capsys.readouterr().err


def test_a_deck_without_klu_is_not_run_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, fail_always=True)
    d = deck(tmp_path, ".options sparse $ Sparse 1.3: KLU breaks .noise")
    with pytest.raises(BenchError):
        ch.run_deck(d, "out.txt")
    assert not (tmp_path / "char_static_sparse.sp").exists()


def test_a_failure_under_both_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, fail_always=True)
    d = deck(tmp_path, ".options method=gear reltol=1e-3 klu $ KLU: faster")
    with pytest.raises(BenchError, match="sparse"):
        ch.run_deck(d, "out.txt")
