"""The bench library (benches/lib.py): the strict reading of signoff's variables, the codes'
ranges, the ngspice runner's failure rule (each rule through a fake ngspice that prints a given
log, and through real ngspice on tiny decks), and the wrdata reader on good and garbled records."""
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from benches import lib

CORNER_ENV = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.08", "SIGNOFF_VCC": "2.375",
              "SIGNOFF_TEMP": "-40"}


# ---------------------------------------------------------------- the run's environment

def test_corner_from_env_reads_every_variable(monkeypatch):
    for k, v in CORNER_ENV.items():
        monkeypatch.setenv(k, v)
    assert lib.corner_from_env() == lib.Corner(name="ss_cold", vdd=1.08, vcc=2.375, temp=-40.0)


@pytest.mark.parametrize("missing", sorted(CORNER_ENV))
def test_a_missing_corner_variable_is_an_error_not_a_default(monkeypatch, missing):
    for k, v in CORNER_ENV.items():
        monkeypatch.setenv(k, v)
    monkeypatch.delenv(missing)
    with pytest.raises(lib.BenchError, match=missing):
        lib.corner_from_env()
    monkeypatch.setenv(missing, "")                      # empty is missing too
    with pytest.raises(lib.BenchError, match=missing):
        lib.corner_from_env()


def test_a_corner_variable_that_is_not_a_number_fails(monkeypatch):
    for k, v in CORNER_ENV.items():
        monkeypatch.setenv(k, v)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(lib.BenchError, match="SIGNOFF_VDD"):
        lib.corner_from_env()


def test_seed_empty_is_no_sample_and_missing_is_an_error(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert lib.seed_from_env() is None
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert lib.seed_from_env() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(lib.BenchError):
        lib.seed_from_env()
    monkeypatch.delenv("SIGNOFF_SEED")
    with pytest.raises(lib.BenchError, match="SIGNOFF_SEED"):
        lib.seed_from_env()


def test_run_folder_needs_signoff_dir_or_out(tmp_path, monkeypatch):
    """No --out and no $SIGNOFF_DIR is an error, not the current folder."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lib.BenchError):
        lib.run_folder("bench", None)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(lib.BenchError):
        lib.run_folder("bench", None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert lib.run_folder("bench", None) == (tmp_path / "run").resolve()
    assert (tmp_path / "run").is_dir()
    assert lib.run_folder("bench", tmp_path / "other") == (tmp_path / "other").resolve()


def test_signoff_files_missing_fail(tmp_path, monkeypatch):
    good = tmp_path / "good.spice"
    good.write_text("* a file\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(good))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(good))
    files = lib.signoff_files("bench")
    assert files.header == good and files.netlist == good
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "none.spice"))
        with pytest.raises(lib.BenchError, match=name):
            lib.signoff_files("bench")
        monkeypatch.delenv(name)
        with pytest.raises(lib.BenchError, match=name):
            lib.signoff_files("bench")
        monkeypatch.setenv(name, str(good))


# ---------------------------------------------------------------- codes

def test_codes_hold_their_ranges():
    top = lib.Codes(z=31, mc=63, lc=63, tc=15)
    assert (top.z, top.mc, top.lc, top.tc) == (31, 63, 63, 15)
    assert lib.DESIGN_CODES == lib.Codes(z=16, mc=32, lc=32, tc=10)
    for bad in (dict(z=32), dict(mc=64), dict(lc=-1), dict(tc=16), dict(mc=32.0), dict(z=True)):
        args = {**dict(z=16, mc=32, lc=32, tc=10), **bad}
        with pytest.raises(lib.BenchError):
            lib.Codes(**args)


def test_code_bits_least_significant_first():
    assert lib.code_bits(6, 4) == [0, 1, 1, 0]
    assert lib.code_bits(1, 5) == [1, 0, 0, 0, 0]


# ---------------------------------------------------------------- the ngspice runner

def fake_ngspice(tmp_path, monkeypatch, log: str, exit_code: int = 0, writes: str | None = "out.dat"):
    """An ngspice on PATH that prints ``log``, writes ``writes`` in its folder and exits with
    ``exit_code``."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    script = bindir / "ngspice"
    (bindir / "log.txt").write_text(log)
    script.write_text("#!/bin/sh\n"
                      f"cat '{bindir / 'log.txt'}'\n"
                      + (f"echo '1 2' > {writes}\n" if writes else "")
                      + f"exit {exit_code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "d.sp"
    deck.write_text("a deck\n.end\n")
    return deck


def test_fake_clean_run_passes(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Note: all is well\nWarning: singular matrix\n")
    assert lib.run_ngspice(deck, "out.dat") >= 0.0
    assert (tmp_path / "d.log").read_text().startswith("Note: all is well")


@pytest.mark.parametrize("log, code, writes", [
    ("all is well\n", 1, "out.dat"),                                        # exit status
    ("Error: unknown subckt: x1 a b nokit_cell\n", 0, "out.dat"),           # error
    ("fatal: out of memory\n", 0, "out.dat"),                               # fatal
    ("ERROR on line 3\n", 0, "out.dat"),                                    # error, any case
    ("doAnalyses: TRAN:  Timestep too small; time = 6.6e-11\n", 0, "out.dat"),
    ("run simulation(s) aborted\n", 0, "out.dat"),
    ("tran analysis failed\n", 0, "out.dat"),
    ("all is well\n", 0, None),                                             # no output file
    ("all is well\n", 0, "other.dat"),                                      # another output file
])
def test_fake_run_fails_on_each_rule(tmp_path, monkeypatch, log, code, writes):
    deck = fake_ngspice(tmp_path, monkeypatch, log, code, writes)
    with pytest.raises(lib.BenchError, match="ngspice failed"):
        lib.run_ngspice(deck, "out.dat")


def test_a_record_left_by_an_earlier_run_does_not_pass(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "all is well\n", 0, None)
    (tmp_path / "out.dat").write_text("1 2\n")
    with pytest.raises(lib.BenchError):
        lib.run_ngspice(deck, "out.dat")
    assert not (tmp_path / "out.dat").exists()


def test_every_named_output_file_must_be_there(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "all is well\n", 0, "out.dat")
    lib.run_ngspice(deck, ["out.dat"])
    with pytest.raises(lib.BenchError, match="no second.dat"):
        lib.run_ngspice(deck, ["out.dat", "second.dat"])
    with pytest.raises(lib.BenchError):
        lib.run_ngspice(deck, [])


def test_failure_lines_of_a_log():
    log = ("Circuit: x\nWarning: singular matrix: check node a\n  error in the middle of a line\n"
           "Error: no such vector v(b)\ntimestep too small\n")
    assert lib.ngspice_failures(log) == ["Error: no such vector v(b)", "timestep too small"]


def test_real_ngspice_runs_a_tiny_deck_and_fails_on_a_missing_model(tmp_path):
    deck = tmp_path / "ok.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset wr_singlescale\n"
                    "set wr_vecnames\nop\nwrdata ok.dat v(b)\nquit\n.endc\n.end\n")
    cpu = lib.run_ngspice(deck, "ok.dat")
    assert 0.0 <= cpu < 10.0
    data = lib.read_wrdata(tmp_path / "ok.dat", 1)
    assert data[0, 1] == pytest.approx(0.75)
    bad = tmp_path / "bad.sp"
    bad.write_text("a device with no model\nR1 a 0 1k\nQ1 a a 0 nomodel_npn\n.control\nop\n"
                   "wrdata bad.dat v(a)\nquit\n.endc\n.end\n")
    with pytest.raises(lib.BenchError, match="ngspice failed"):
        lib.run_ngspice(bad, "bad.dat")
    quits = tmp_path / "quit.sp"
    quits.write_text("a deck that quits with 1\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                     "wrdata quit.dat v(a)\nquit 1\n.endc\n.end\n")
    with pytest.raises(lib.BenchError, match="exit 1"):
        lib.run_ngspice(quits, "quit.dat")


# ---------------------------------------------------------------- the wrdata reader

def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_wrdata_known_answer(tmp_path):
    p = write(tmp_path / "r.dat", " time v(a) v(b)-v(c)\n 0 1 2\n 1e-12 3 4\n\n 2e-12 5 6.5\n")
    d = lib.read_wrdata(p, 2)
    assert d.shape == (3, 3) and d[2].tolist() == [2e-12, 5.0, 6.5]


def test_wrdata_drops_repeated_time_points(tmp_path):
    p = write(tmp_path / "r.dat", "time v\n0 1\n1 2\n1 3\n2 4\n")
    assert lib.read_wrdata(p, 1, time_scale=True)[:, 1].tolist() == [1.0, 2.0, 4.0]
    assert lib.read_wrdata(p, 1)[:, 1].tolist() == [1.0, 2.0, 3.0, 4.0]   # a sweep: rows kept
    p = write(tmp_path / "r.dat", "time v\n0 1\n2 2\n1 3\n")
    with pytest.raises(lib.BenchError, match="not increasing"):
        lib.read_wrdata(p, 1, time_scale=True)


def test_wrdata_complex_vector_takes_two_columns(tmp_path):
    p = write(tmp_path / "ac.txt", " frequency h h\n 1e6 0.9 -0.1\n 1e7 0.5 -0.4\n")
    d = lib.read_wrdata(p, 2)
    assert complex(d[1, 1], d[1, 2]) == complex(0.5, -0.4)


@pytest.mark.parametrize("text, why", [
    ("time v(a) v(b)\n0 1\n1 2\n", "header"),                   # header of 3, rows of 2
    ("time v(a)\n0 1\n1 2 3\n", "row of 3"),
    ("time v(a)\n0 1\nsimulation aborted\n", "not a number"),
    ("time v(a)\n0 1\n1 nan\n", "not finite"),
    ("time v(a)\n0 1\n1 inf\n", "not finite"),
    ("", "header"),
    ("time v(a)\n", "0 rows"),
])
def test_wrdata_garbled_fails(tmp_path, text, why):
    with pytest.raises(lib.BenchError, match=why):
        lib.read_wrdata(write(tmp_path / "g.dat", text), 1)


def test_wrdata_too_short_or_missing_fails(tmp_path):
    rows = "".join(f"{k * 1e-12:.6e} {k * 1e-3:.6e}\n" for k in range(10))
    p = write(tmp_path / "s.dat", "time v(a)\n" + rows)
    assert lib.read_wrdata(p, 1, min_rows=10).shape == (10, 2)
    with pytest.raises(lib.BenchError, match="10 rows, 11 at least"):
        lib.read_wrdata(p, 1, min_rows=11)
    with pytest.raises(lib.BenchError, match="no record"):
        lib.read_wrdata(tmp_path / "absent.dat", 1)


# ---------------------------------------------------------------- stimulus

def test_pwl_of_a_stepped_waveform():
    # a step at 100 ps with a 10 ps edge: held, then ramped over 95..105 ps; no point where it holds
    assert lib.pwl([0.0, 100e-12, 200e-12], [0.0, 1.0, 1.0], 10e-12) == "0.000p 0 95.000p 0 105.000p 1"


def test_pulse_first_rising_midpoint():
    text = lib.pulse(0, 1, 50e-12, 10e-12, 100e-12, 400e-12)
    assert text == "PULSE(0 1 45.000p 10.0p 10.0p 90.000p 400.000p)"
