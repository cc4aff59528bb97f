"""KLU's refusals (benches/xtalk.py klu_refused): the nodes that ngspice under KLU refuses a
.nodeset on, on a netlist whose answer ngspice gave by hand (tests/cases/klu_seed.spice), and
the netlists it cannot read; the whole-slice decks' .ic lines checked by the same rule
(benches/startup.py check_ic_under_klu); the two-lane deck under KLU with the start-up."""

from pathlib import Path

import pytest

from benches import startup, xtalk
from benches.lib import BenchError

CASE = Path(__file__).parent / "cases/klu_seed.spice"


def defs():
    return xtalk.read_subckts([CASE.read_text()])


def test_the_nodes_that_ngspice_refused_and_took():
    d = defs()
    refused = {n for n in ["top", "n1", "vb", "n2", "n3", "n4", "nl", "g1", "d1"] if xtalk.klu_refused(n, d)}
    assert refused == {"top", "n1", "vb"}             # ngspice's own answer (the case's header)


def test_inside_subcircuits():
    d = defs()
    assert xtalk.klu_refused("xa.xc1.m1", d) and xtalk.klu_refused("xa.xc2.m2", d)
    assert not xtalk.klu_refused("x1", d)              # on port mid of two_chains, its capacitor
    assert not xtalk.klu_refused("a1", d)              # Ra
    assert xtalk.klu_refused("p1", d)                  # a source and chain ports only, two levels down
    assert xtalk.klu_refused("XA.XC1.M1", d)           # ngspice's names are case-blind
    assert not xtalk.klu_refused("xd.internal", d)     # inside a kit device: kept (cannot tell)


def test_an_initial_value_that_klu_refuses_stops_the_deck():
    # KLU refuses an .ic where it refuses a .nodeset (no element stamps the node's diagonal)
    startup.check_ic_under_klu([f".include {CASE}", ".ic v(n2)=0.33 v(x1)=0.2"])
    with pytest.raises(BenchError, match="n1"):
        startup.check_ic_under_klu([f".include {CASE}", ".ic v(n2)=0.33 v(n1)=0.66"])
    with pytest.raises(BenchError, match="not v"):
        startup.check_ic_under_klu([f".include {CASE}", ".ic n2=0.33"])


def test_subckt_ports_stop_at_params():
    d = xtalk.read_subckts([".subckt a x y params: w=1 m=2\nR1 x y {w}\n.ends a\n"])
    assert d["a"].ports == ("x", "y")


def test_garbled_netlists_fail():
    with pytest.raises(BenchError, match="no instance"):
        xtalk.klu_refused("xnone.m1", defs())
    with pytest.raises(BenchError, match="no .ends"):
        xtalk.read_subckts([".subckt a x y\nR1 x y 1k\n"])
    with pytest.raises(BenchError, match="cannot read"):
        xtalk.read_subckts(["Q1 c\n"])
    with pytest.raises(BenchError, match="no subcircuit"):
        xtalk.read_subckts(["x1 a\n"])
    with pytest.raises(BenchError, match="continuation"):
        xtalk.read_subckts(["+ m=2\nR1 a b 1k\n"])


def test_write_deck_runs_klu_with_the_start_up(monkeypatch, tmp_path):
    """The two-lane deck: KLU's options line, no .nodeset, uic, both slices' bias holds, the
    package aid, the channels' .ic and both slices' latch records; on the slice's own tx_ladder
    (blocks/tx_ladder.spice) as the cells' netlist."""
    sources = ["* --- bench sources", "Vbvdd bvdd 0 1.2", "Vbvcc bvcc 0 2.5", "Rm0 m0_s m0 200"]
    monkeypatch.setattr(xtalk.lane, "bench_sources", lambda planes, c, t, codes, ramp: (list(sources), 0.0))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((xtalk.ROOT / "blocks/tx_ladder.spice").read_text())
    lane_ = xtalk.Lane(sent=None, planes=None, seed=1)
    nodes = startup.BIAS_HOLD_NODES
    tg = startup.Targets(v_op={n: 0.6 for n in nodes}, s_vcc={n: 0.0 for n in nodes},
                         s_vdd={n: 0.0 for n in nodes}, pads_v={"pad_p": 1.98, "pad_n": 1.98},
                         vcc=2.5, vdd=1.2, cpu_s=0.0)
    c = xtalk.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27.0)
    deck, _ = xtalk.write_deck(tmp_path, header, netlist, lane_, lane_, c, 1e-9, xtalk.DESIGN_CODES,
                               startup.Start(targets=tg, package=True), uncoupled=True)
    text = deck.read_text().splitlines()
    assert xtalk.KLU_OPTIONS in text
    assert not [ln for ln in text if ln.startswith(".nodeset")]
    assert any(ln.startswith("tran ") and " uic " in ln for ln in text)
    for inst in ("xtx", "xag"):
        assert sum(ln.startswith(f"Bsu_{inst}_") for ln in text) == len(nodes) + len(startup.RAIL_HOLD_NODES)
    assert sum(ln.startswith("Bsu_xpkg_") for ln in text) == 3
    ic = startup.ic_nodes(text)
    assert any(n.startswith("xch.") for n in ic) and any(n.startswith("xchag.") for n in ic)
    latches = next(ln for ln in text if ln.startswith("wrdata latches.dat"))
    assert len(latches.split()) == 2 + 64
    with pytest.raises(BenchError):
        xtalk.write_deck(tmp_path, header, netlist, lane_, lane_, c, 1e-9, xtalk.DESIGN_CODES,
                         startup.Start(targets=tg, package=False), uncoupled=True)
