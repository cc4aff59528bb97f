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


# ---- run_static_deck: KLU in quarters, then KLU in eighths, then Sparse 1.3 in quarters

POINTS = 3


def static_ngspice(tmp_path, monkeypatch, fail):
    """A fake ngspice for the static deck: it fails (an 'Error:' line) on the decks that
    ``fail(text)`` names, else writes char_static.txt on the deck's own dc grid (each row's
    values 0.1 k, a known answer at the whole points)."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    script = bindir / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "echo \"$2\" >> ran.txt\n"
                      "if grep -q 'FAIL' \"$2\"; then echo 'Error: Transient op failed, timestep too small'; exit 0; fi\n"
                      "step=$(sed -n 's/^dc vkidx 0 [0-9]* \\([0-9.]*\\).*/\\1/p' \"$2\")\n"
                      f"awk -v s=$step 'BEGIN {{ for (k = 0; k <= {POINTS - 1} + 1e-9; k += s) "
                      "printf \"%g %g %g %g %g\\n\", k, 0.1*k, 0.1*k, 0.1*k, 0.1*k }' > char_static.txt\n"
                      "exit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    written = []

    def write(run_dir, header, netlist, c, pts, channel_dc_ohm=None, substeps=ch.STATIC_SUBSTEPS,
              deck_name="char_static.sp"):
        name = deck_name
        text = (f"t\n.options method=gear reltol=1e-3 klu $ note\n.control\n"
                f"dc vkidx 0 {len(pts) - 1} {1 / substeps:g}\nquit\n.endc\n.end\n")
        if fail(name, substeps):
            text = text.replace("$ note", "$ note FAIL")
        d = run_dir / name
        d.write_text(text)
        written.append((name, substeps))
        return d
    monkeypatch.setattr(ch, "write_static_deck", write)
    return written


@pytest.mark.parametrize("fails, ran, sparse", [
    ((), ["char_static.sp"], False),                                                # KLU in quarters
    (("char_static.sp",), ["char_static.sp", "char_static_fine.sp"], False),        # then eighths
    (("char_static.sp", "char_static_fine.sp"),
     ["char_static.sp", "char_static_fine.sp", "char_static_sparse.sp"], True),     # then Sparse 1.3
])
def test_static_deck_falls_back_in_order(tmp_path, monkeypatch, fails, ran, sparse):
    written = static_ngspice(tmp_path, monkeypatch, lambda name, substeps: name in fails)
    if sparse:
        # the Sparse 1.3 deck is the first deck without KLU: make only KLU decks fail
        written = static_ngspice_klu_only(tmp_path, monkeypatch)
    rec, cpu = ch.run_static_deck(tmp_path, None, None, None, [None] * POINTS, (1.0, 1.0))
    # both KLU decks are written before either runs; the runs follow the fallback order
    assert written == [("char_static.sp", 4), ("char_static_fine.sp", 8)]
    assert (tmp_path / "ran.txt").read_text().split() == ran
    assert rec.shape == (POINTS, 4) and rec[:, 0] == pytest.approx([0.0, 0.1, 0.2])
    assert (tmp_path / "char_static_sparse.sp").exists() == sparse
    if sparse:
        text = (tmp_path / "char_static_sparse.sp").read_text()
        assert " klu " not in text and "dc vkidx 0 2 0.25" in text      # Sparse 1.3 in quarters


def static_ngspice_klu_only(tmp_path, monkeypatch):
    """As static_ngspice, every deck under KLU failing (the Sparse 1.3 deck passes)."""
    import shutil
    shutil.rmtree(tmp_path / "bin")
    written = static_ngspice(tmp_path, monkeypatch, lambda name, substeps: True)
    script = tmp_path / "bin" / "ngspice"
    script.write_text(script.read_text().replace("grep -q 'FAIL'", "grep -q ' klu '"))
    return written


def test_static_deck_failing_everywhere_stops(tmp_path, monkeypatch):
    static_ngspice(tmp_path, monkeypatch, lambda name, substeps: True)
    script = tmp_path / "bin" / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: Transient op failed, timestep too small'\nexit 0\n")
    with pytest.raises(BenchError):
        ch.run_static_deck(tmp_path, None, None, None, [None] * POINTS, (1.0, 1.0))


def test_write_static_decks_writes_both_files_on_their_own_grids(tmp_path, monkeypatch):
    """The real writers (the slice's lines stubbed): char_static.sp in quarters and
    char_static_fine.sp in eighths, each its own file (a loop variable once took the file's name,
    so both went to one file named after the last code word)."""
    from benches import lib
    monkeypatch.setattr(lib, "slice_output_side", lambda *a, **k: ["title"])
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27.0)
    pts = [ch.StaticPoint(tag="mc", level=0, codes=lib.DESIGN_CODES),
           ch.StaticPoint(tag="mc", level=1, codes=lib.DESIGN_CODES)]
    deck, fine = ch.write_static_decks(tmp_path, None, None, c, pts, (1.0, 1.0))
    assert deck.name == "char_static.sp" and fine.name == "char_static_fine.sp"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["char_static.sp", "char_static_fine.sp"]
    assert "dc vkidx 0 1 0.25 " in deck.read_text() and "dc vkidx 0 1 0.125 " in fine.read_text()
    assert " klu " in deck.read_text() and " klu " in fine.read_text()
