"""The IBIS file and its assembler (ibis/make_ibis.py).

- The assembler's definitions on hand-written records with known answers
  (tests/cases/ibis/records_small.json): a 50 ohm termination to vcc = 2.5 V, an 18 mA sink at
  level 0, 10 ohm clamps past -0.5 V and vcc + 0.5 V, 400 fF, 50 ps linear edges.
- A missing, garbled or short input fails.
- The committed ibis/trimlevel.ibs, read by pyibis-ami's parser: typ/min/max tables of the right
  size and sign, the pulldown's current at Vpin = vcc matching the stage's tail current (MSB
  12 mA + LSB 6 mA at codes 32, tx_drv's header) within 20 % in each column, and garbled copies
  of it refused.
"""

from __future__ import annotations

import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ibis import make_ibis as mi
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import parse_ibis_file

CASES = ROOT / "tests" / "cases" / "ibis"
IBS = ROOT / "ibis" / "trimlevel.ibs"
TAIL_A = 18e-3           # MSB 12 mA + LSB 6 mA at codes 32 (tx_drv's header)
VCC = 2.5


def small_records() -> dict:
    d = json.loads((CASES / "records_small.json").read_text())
    iv = {int(k): {c: np.array(v) for c, v in rec.items()} for k, rec in d["iv"].items()}
    y = {int(k): complex(*v) for k, v in d["y"].items()}
    waves = {k: (np.array(w["t"]), np.array(w["v"])) for k, w in d["waves"].items()}
    return {"vcc": d["vcc"], "iv": iv, "y": y, "f_hz": d["f_hz"], "waves": waves}


def small_tables() -> dict:
    r = small_records()
    return mi.tables_from_records(r["vcc"], r["iv"], r["y"], r["f_hz"], r["waves"])


def as_corner(tables: dict, corner: str, temp: float, vcc: float = VCC) -> dict:
    t = copy.deepcopy(tables)
    t.update({"corner": corner, "vcc": vcc, "vdd": 1.2, "temp": temp, "codes": {"mc": 32, "lc": 32, "tc": 0, "z": 16},
              "commit": "test", "bench": "tests/test_ibis.py", "cpu_s": 0.0})
    return t


# ---------------------------------------------------------------- the definitions

def test_tables_known_answer():
    t = small_tables()
    g = np.array(mi.GRID_V)
    assert np.allclose(t["pulldown_a"], (g - VCC) / 50 + TAIL_A, atol=1e-9)
    assert np.allclose(t["pullup_a"], -g / 50, atol=1e-9)          # against vcc - Vpin
    assert np.allclose(t["gnd_clamp_a"], np.minimum(0, (g + 0.5) / 10), atol=1e-9)
    assert np.allclose(t["power_clamp_a"], np.maximum(0, (-g - 0.5) / 10), atol=1e-9)
    f = t["figures"]
    assert f["i_low_ma"] == pytest.approx(18.0, abs=1e-6)
    assert f["i_high_ma"] == pytest.approx(0.0, abs=1e-6)
    assert f["v_low_v"] == pytest.approx(1.6, abs=1e-6)
    assert f["v_high_v"] == pytest.approx(2.5, abs=1e-6)
    assert f["r_low_ohm"] == pytest.approx(50.0, rel=1e-6)
    assert f["c_comp_ff"] == pytest.approx(400.0, rel=1e-4)
    assert t["ramp"]["rise_dt"] == pytest.approx(30e-12, rel=1e-6)   # 20 % .. 80 % of 50 ps
    assert t["ramp"]["fall_dt"] == pytest.approx(30e-12, rel=1e-6)
    assert t["ramp"]["rise_dv"] == pytest.approx(0.27, rel=1e-6)     # 60 % of 0.45 V
    assert t["rising_vcc_v"][0] == pytest.approx(2.05) and t["rising_vcc_v"][-1] == pytest.approx(2.5)
    assert t["falling_gnd_v"][0] == pytest.approx(1.25) and t["falling_gnd_v"][-1] == pytest.approx(0.8)
    assert len(t["rising_gnd_v"]) == 501
    # dc levels in the fixtures from the pin's I-V: 50 ohm to vcc with 18 mA, against 50 ohm to 0 / vcc
    assert f["vcc_fix_low_dc_v"] == pytest.approx(VCC - TAIL_A * 25, abs=1e-6)
    assert f["vcc_fix_high_dc_v"] == pytest.approx(VCC, abs=1e-6)
    assert f["gnd_fix_high_dc_v"] == pytest.approx(VCC / 2, abs=1e-6)
    assert f["gnd_fix_low_dc_v"] == pytest.approx(0.8, abs=1e-6)


def test_ramp_unequal_edges():
    tw = mi.wave_times()
    fast = np.interp(tw, [0, 50e-12, 60e-12, 1], [0.0, 0.0, 1.0, 1.0])     # 10 ps edge: 6 ps 20-80
    slow = np.interp(tw, [0, 50e-12, 150e-12, 1], [1.0, 1.0, 0.0, 0.0])    # 100 ps edge: 60 ps
    assert mi.ramp(tw, fast)[1] == pytest.approx(6e-12, rel=1e-6)
    assert mi.ramp(tw, slow)[1] == pytest.approx(60e-12, rel=1e-6)
    with pytest.raises(mi.IbisError):
        mi.ramp(tw, np.full_like(tw, 2.5))


def test_no_tail_fails():
    r = small_records()
    r["iv"][0] = copy.deepcopy(r["iv"][3])            # level 0 without its sink
    with pytest.raises(mi.IbisError, match="tails"):
        mi.tables_from_records(r["vcc"], r["iv"], r["y"], r["f_hz"], r["waves"])


def test_short_sweep_fails():
    r = small_records()
    for lev in (0, 3):
        r["iv"][lev] = {k: v[:-1] for k, v in r["iv"][lev].items()}   # up to 3.0 V only
    with pytest.raises(mi.IbisError, match="cover"):
        mi.tables_from_records(r["vcc"], r["iv"], r["y"], r["f_hz"], r["waves"])


def test_not_capacitive_fails():
    r = small_records()
    r["y"][3] = complex(0.02, -0.01)
    with pytest.raises(mi.IbisError, match="capacitive"):
        mi.tables_from_records(r["vcc"], r["iv"], r["y"], r["f_hz"], r["waves"])


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(mi.IbisError, match="missing"):
        mi.load_corner(tmp_path / "none.json")
    with pytest.raises(mi.IbisError, match="garbled"):
        mi.load_corner(CASES / "tables_garbled.json")
    good = as_corner(small_tables(), "tt", 27)
    mi.check_tables(good)
    for mutate, match in ((lambda d: d["pulldown_a"].pop(), "rows"),
                          (lambda d: d.pop("ramp"), "no ramp"),
                          (lambda d: d["rising_gnd_v"].__setitem__(3, "x"), "finite"),
                          (lambda d: d.__setitem__("c_comp_f", -1e-13), "C_comp")):
        bad = copy.deepcopy(good)
        mutate(bad)
        with pytest.raises(mi.IbisError, match=match):
            mi.check_tables(bad)


def test_assemble_small_columns_in_order(tmp_path):
    t = small_tables()
    typ = as_corner(t, "tt", 27)
    mn = as_corner(t, "ss", 100, 2.375)
    mx = as_corner(t, "ff", -20, 2.625)
    mn["pulldown_a"] = [0.9 * x for x in mn["pulldown_a"]]
    mx["pulldown_a"] = [1.1 * x for x in mx["pulldown_a"]]
    text = mi.assemble({"typ": typ, "min": mn, "max": mx}, {"command": "test", "date": "2026-01-01"})
    assert text.startswith("| Generated by ibis/make_ibis.py")
    err, d = parse_ibis_file(text)
    assert err == "Success!", err
    m = d["models"][mi.MODEL]
    rows = dict((v, i) for v, i in m._subDict["pulldown"])
    assert rows[2.5] == pytest.approx([TAIL_A, 0.9 * TAIL_A, 1.1 * TAIL_A], rel=1e-5)
    assert m.ccomp == pytest.approx([400e-15] * 3, rel=1e-4)
    assert m._subDict["temperature_range"] == [27, 100, -20]
    assert m._subDict["voltage_range"] == [2.5, 2.375, 2.625]
    assert m._subDict["ramp"]["rising"][0] == pytest.approx(0.27 / 30e-12, rel=1e-4)
    with pytest.raises(mi.IbisError):
        mi.assemble({"typ": typ, "min": mn}, {"command": "test", "date": "2026-01-01"})


# ---------------------------------------------------------------- the committed file

@pytest.fixture(scope="module")
def ibs_text() -> str:
    assert IBS.is_file(), "ibis/trimlevel.ibs is missing: run `make ibis`"
    return IBS.read_text()


@pytest.fixture(scope="module")
def parsed(ibs_text):
    err, d = parse_ibis_file(ibs_text)
    assert err == "Success!", err
    return d


def test_ibs_header(ibs_text, parsed):
    first = ibs_text.splitlines()[:2]
    assert first[0].startswith("| Generated by ibis/make_ibis.py (make ibis)")
    assert "benches/ibis.py" in first[1] and "tt (typ), ss (min), ff (max)" in first[1]
    assert re.search(r"commit [0-9a-f]{7}", first[1])
    assert parsed["ibis_ver"] == 7.0


def test_ibs_component_and_diff_pin(parsed, ibs_text):
    comp = parsed["components"]["trimlevel"]
    assert set(comp.pins) == {"pad_p(pad_p)", "pad_n(pad_n)"}       # POWER and GND are left out
    assert all(mod == mi.MODEL for mod, _ in comp.pins.values())
    assert re.search(r"^pad_p\s+pad_n\s+0V\s+0ns\s+0ns\s+0ns$", ibs_text, re.M)
    assert re.search(r"^vcc\s+vcc\s+POWER$", ibs_text, re.M) and re.search(r"^gnd\s+gnd\s+GND$", ibs_text, re.M)
    m = IBISModel(str(IBS))                                           # the file API loads it too
    assert m.get_model(mi.MODEL).mtype == "Output"


def test_ibs_tables(parsed):
    m = parsed["models"][mi.MODEL]
    sub = m._subDict
    vr = sub["voltage_range"]
    assert vr == pytest.approx([2.5, 2.375, 2.625])
    for kw in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        rows = sub[kw]
        assert len(rows) == len(mi.GRID_V)
        assert all(len(i) == 3 and None not in i for _, i in rows)
    v = np.array([r[0] for r in sub["pulldown"]])
    cols = {k: np.array([r[1][k] for r in sub["pulldown"]]) for k in range(3)}
    up = {k: np.array([r[1][k] for r in sub["pullup"]]) for k in range(3)}
    for k in range(3):
        i_low = np.interp(vr[k], v, cols[k])              # at Vpin = vcc: the termination carries none
        assert i_low == pytest.approx(TAIL_A, rel=0.2), f"column {k}: {i_low * 1e3:.2f} mA"
        assert abs(np.interp(0.0, v, up[k])) < 1e-3       # high state at Vpin = vcc: no current
        # the high state 0.3 V under vcc: the termination alone (the output pair off, its
        # collector-base junction reversed; with the pin far lower it conducts and adds)
        i_term = np.interp(0.3, v, up[k])
        assert i_term == pytest.approx(-0.3 / 50, rel=0.2), f"column {k}: {i_term * 1e3:.2f} mA"
        i_term_low = np.interp(vr[k] - 0.3, v, cols[k]) - np.interp(vr[k], v, cols[k])
        assert i_term_low == pytest.approx(-0.3 / 50, rel=0.2)      # the low state's slope: the same
    gc = {k: np.array([r[1][k] for r in sub["gnd_clamp"]]) for k in range(3)}
    pc = {k: np.array([r[1][k] for r in sub["power_clamp"]]) for k in range(3)}
    assert all(np.interp(-1.5, v, gc[k]) < -1e-3 for k in range(3))      # the down diode conducts
    assert all(np.interp(-1.5, v, pc[k]) > 1e-3 for k in range(3))       # the up diode, 1.5 V above vcc
    assert all(abs(np.interp(1.0, v, gc[k])) < 1e-6 for k in range(3))
    assert m.zout == pytest.approx(50.0, rel=0.2)
    assert all(100e-15 < c < 1e-12 for c in m.ccomp)
    assert m._subDict["ramp"]["rising"][0] > 0 and m._subDict["ramp"]["falling"][0] > 0


def test_ibs_waveforms_present(ibs_text):
    blocks = re.findall(r"^\[(Rising|Falling) Waveform\]\nR_fixture = 50\nV_fixture = ([0-9.]+)\n"
                        r"V_fixture_min = ([0-9.]+)\nV_fixture_max = ([0-9.]+)\n", ibs_text, re.M)
    assert sorted(blocks) == sorted([("Rising", "0", "0", "0"), ("Falling", "0", "0", "0"),
                                     ("Rising", "2.5", "2.375", "2.625"), ("Falling", "2.5", "2.375", "2.625")])
    n = len(mi.wave_times())
    for body in re.findall(r"^\[(?:Rising|Falling) Waveform\]\n(?:.*\n){5}((?:\s*[-0-9].*\n)+)", ibs_text, re.M):
        rows = body.strip().splitlines()
        assert len(rows) == n and all(len(r.split()) == 4 for r in rows)


def test_ibs_algorithmic_model(parsed):
    m = parsed["models"][mi.MODEL]
    assert m.is_ami
    ex = m.ami_executables
    assert [(e.os, e.bits, e.dll, e.ami) for e in ex] == [("linux", "64", "trimlevel_tx.so", "trimlevel_tx.ami")]
    assert not [w for w in parsed["warnings"] if "Algorithmic" in w or "Executable" in w]


@pytest.mark.parametrize("old,new", [
    ("\n[Pulldown]\n", "\n[Pulldwn]\n"),                   # a keyword misspelt: the model lacks its pulldown
    ("\n[Pullup]\n", "\n[Pull up]\n"),
    ("\nModel_type  Output\n", "\nModel_type  Outptu\n"),  # an unknown model type
    ("\n[Ramp]\n", "\n[Rmap]\n"),                           # an Output without its [Ramp]
])
def test_garbled_copy_fails(tmp_path, ibs_text, old, new):
    assert ibs_text.count(old) == 1
    bad = tmp_path / "garbled.ibs"
    bad.write_text(ibs_text.replace(old, new))
    err, _ = parse_ibis_file(bad.read_text())
    assert err != "Success!"
    with pytest.raises(ValueError):
        IBISModel(str(bad))


@pytest.mark.parametrize("old,new", [
    ("\n[End Algorithmic Model]\n", "\n[End Algoritmic Model]\n"),
    # a platform field without its bits: not IBIS's Platform_Compiler_Bits (its last part is 32 or 64)
    ("\nExecutable Linux_gcc_64 ", "\nExecutable Linux_gcc_x86_64 "),
])
def test_garbled_ami_block_is_dropped(tmp_path, ibs_text, old, new):
    """pyibis-ami does not refuse the file for a garbled [Algorithmic Model]: it drops the block
    with a warning, and the model then has no AMI executable."""
    assert ibs_text.count(old) == 1
    err, d = parse_ibis_file(ibs_text.replace(old, new))
    model = d["models"].get(mi.MODEL) if err == "Success!" else None
    assert model is None or not model.is_ami
    if model is not None:
        assert any("Algorithmic Model" in w for w in d["warnings"])


def test_row_cut_short_fails(tmp_path, ibs_text):
    lines = ibs_text.splitlines()
    k = lines.index("[Pulldown]") + 5                       # a table row: voltage and three currents
    assert len(lines[k].split()) == 4
    lines[k] = lines[k].split()[0]                          # its voltage alone
    bad = tmp_path / "cut.ibs"
    bad.write_text("\n".join(lines) + "\n")
    err, _ = parse_ibis_file(bad.read_text())
    assert err != "Success!"
