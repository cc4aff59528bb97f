"""The mismatch bench's far end: $SIGNOFF_RFAR (row rlm_trimmed_load), its load line in every
session that holds the output stage, and the figure rlm_trimmed_load only where it is set."""

from __future__ import annotations

import re

import pytest

from benches import lib, mismatch, ostage
from benches.lib import BenchError

GARBLED = ("", "ninety", "90 ohm", "0", "-90", "nan", "inf", "1e400")


def alter_lines(text: str) -> list[str]:
    return re.findall(r"(?m)^alter rload = .*$", text)


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """Every deck that characterise() and final() would run, as text, with no simulation:
    write_and_run records the text, the readers give fixed records."""
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    texts = {}

    def run(run_dir, name, text, product, klu=True):
        texts[name] = text
        return 0.0

    levels = {"v(lev)": [0, 1, 2, 3]}
    monkeypatch.setattr(ostage, "write_and_run", run)
    monkeypatch.setattr(ostage, "read_pad_sweeps", lambda run_dir, sweeps: {})
    monkeypatch.setattr(ostage, "read_rep", lambda run_dir, name: {})
    monkeypatch.setattr(ostage, "read_ladder", lambda run_dir, name: {})
    monkeypatch.setattr(ostage, "read_table", lambda path, vecs, n: levels)
    monkeypatch.setattr(mismatch, "levels_of", lambda rec: [-0.3, -0.1, 0.1, 0.3])
    monkeypatch.setattr(mismatch, "pad_p_levels_of", lambda rec: [-0.6, -0.5, -0.4, -0.3])

    def make():
        texts.clear()
        mismatch.characterise(tmp_path, "tt")
        mismatch.final(tmp_path, {"z": 16, "mc": 32, "lc": 32})
        return dict(texts)
    return make


@pytest.mark.parametrize("value, ohm", [("90", 90.0), ("110", 110.0), ("110.0", 110.0), ("100", 100.0)])
def test_rfar_read_from_signoff_rfar(monkeypatch, value, ohm):
    monkeypatch.setenv("SIGNOFF_RFAR", value)
    assert mismatch.rfar_set()
    assert mismatch.rfar_ohm() == ohm


def test_rfar_unset_is_the_specification_s_100_ohm(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RFAR", raising=False)
    monkeypatch.setenv("SIGNOFF_FAR_END_OHM", "90")          # the former name: read by nothing
    assert not mismatch.rfar_set()
    assert mismatch.rfar_ohm() == lib.FAR_END_OHM == 100


@pytest.mark.parametrize("bad", GARBLED)
def test_garbled_rfar_stops_the_bench(monkeypatch, bad):
    monkeypatch.setenv("SIGNOFF_RFAR", bad)
    with pytest.raises(BenchError, match="SIGNOFF_RFAR"):
        mismatch.rfar_ohm()
    with pytest.raises(BenchError):
        mismatch.load_control()
    with pytest.raises(BenchError):
        mismatch.load_figures(0.99)


@pytest.mark.parametrize("value, line", [("90", "alter rload = 90 "), ("110", "alter rload = 110 "),
                                         ("100", "alter rload = 100 "), (None, "alter rload = 100 ")])
def test_every_session_of_the_output_stage_has_the_load_line(decks, monkeypatch, value, line):
    if value is None:
        monkeypatch.delenv("SIGNOFF_RFAR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RFAR", value)
    texts = decks()
    names = [f"mismatch_char_{code}" for code, _ in ostage.PAD_SWEEPS] + ["mismatch_cal", "mismatch_final"]
    assert sorted(texts) == sorted(names)
    for name, text in texts.items():
        found = alter_lines(text)
        assert len(found) == 1 and found[0].startswith(line), (name, found)
        control = text[text.index(".control"):]
        first_analysis = re.search(r"(?m)^(dc|op|tran|ac)\b", control)
        assert first_analysis and control.index(found[0]) < first_analysis.start(), name
    # the deck's own load is the specification's; the alter is what moves it
    assert re.search(r"(?m)^Rload padb_p padb_n 100$", texts["mismatch_final"])


def test_load_lines_differ_between_90_and_110(decks, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RFAR", "90")
    at_90 = decks()
    monkeypatch.setenv("SIGNOFF_RFAR", "110")
    at_110 = decks()
    for name in at_90:
        assert alter_lines(at_90[name]) != alter_lines(at_110[name])
        assert at_90[name].replace("rload = 90 ", "rload = 110 ") == at_110[name]


def test_rlm_trimmed_load_only_where_rfar_is_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RFAR", raising=False)
    assert mismatch.load_figures(0.9465) == ["rfar_ohm = 100"]
    monkeypatch.setenv("SIGNOFF_RFAR", "90")
    assert mismatch.load_figures(0.9465) == ["rlm_trimmed_load = 0.9465", "rfar_ohm = 90"]
    monkeypatch.setenv("SIGNOFF_RFAR", "110")
    assert mismatch.load_figures(0.9623) == ["rlm_trimmed_load = 0.9623", "rfar_ohm = 110"]


def fake_bench(monkeypatch, trimmed):
    """main() with its three steps replaced by known answers (no simulation)."""
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setattr(mismatch, "characterise", lambda run_dir, corner: ({}, [-0.3, -0.1, 0.1, 0.3], 0.0))
    monkeypatch.setattr(mismatch, "train_codes", lambda run_dir, fields, corner: ({"z": 15, "mc": 32, "lc": 28}, []))
    monkeypatch.setattr(mismatch, "final", lambda run_dir, codes: (trimmed, [-0.6, -0.5, -0.4, -0.3], 0.0))


def figures(text: str) -> dict:
    return {m[1]: m[2] for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


# levels with 3 ES1 = 1.2 (so 2 - 3 ES1 = 0.8) and 3 ES2 = 1: RLM 0.8; and the mirror image,
# the inner level off on the other side (3 ES2 = 1.2): RLM 0.8 again, from ES2
@pytest.mark.parametrize("trimmed", [[-0.3, -0.12, 0.1, 0.3], [-0.3, -0.1, 0.12, 0.3]])
def test_bench_prints_rlm_trimmed_load_at_its_far_end(tmp_path, monkeypatch, capsys, trimmed):
    fake_bench(monkeypatch, trimmed)
    monkeypatch.setenv("SIGNOFF_RFAR", "90")
    assert mismatch.main(["--out", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["rlm_trimmed_load"] == got["rlm_trimmed"] == "0.8000"
    assert got["rlm_untrimmed"] == "1.0000"
    assert got["rfar_ohm"] == "90"


def test_bench_without_rfar_prints_no_rlm_trimmed_load(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, [-0.3, -0.12, 0.1, 0.3])
    monkeypatch.delenv("SIGNOFF_RFAR", raising=False)
    assert mismatch.main(["--out", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert "rlm_trimmed_load" not in got and "far_end_ohm" not in got
    assert got["rlm_trimmed"] == "0.8000" and got["rfar_ohm"] == "100"


def test_bench_with_a_garbled_rfar_fails_before_any_session(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, [-0.3, -0.1, 0.1, 0.3])

    def no_session(*args):
        raise AssertionError("a session ran with a garbled far end")
    monkeypatch.setattr(mismatch, "characterise", no_session)
    monkeypatch.setenv("SIGNOFF_RFAR", "ninety")
    with pytest.raises(BenchError, match="SIGNOFF_RFAR"):
        mismatch.main(["--out", str(tmp_path)])
    assert "rlm_trimmed" not in capsys.readouterr().out
