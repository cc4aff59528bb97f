"""The output-stage benches' deck parts and readers (benches/ostage.py, benches/mismatch.py).

Records here are written in the test in ngspice's wrdata layout (wr_singlescale,
wr_vecnames: a header line of names, then one row a point), with values chosen by hand.
"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import ostage  # noqa: E402


def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def test_reads_named_columns(tmp_path):
    p = tmp_path / "r.dat"
    write_record(p, ["v-sweep", "v(lev)", "v(padb_p)", "v(padb_n)"],
                 [[0, 0, 2.0, 2.4], [1, 1, 2.1, 2.3], [2, 2, 2.3, 2.1], [3, 3, 2.4, 2.0]])
    rec = ostage.read_table(p, ["v(lev)", "v(padb_p)", "v(padb_n)"], 4)
    assert list(rec["v(padb_p)"]) == [2.0, 2.1, 2.3, 2.4]
    # the differential levels, in order of L: pad p minus pad n
    assert mismatch.levels_of(rec) == pytest.approx([-0.4, -0.2, 0.2, 0.4])


@pytest.mark.parametrize("names,rows,min_rows", [
    (["v-sweep", "v(lev)"], [[0, 0]], 1),                       # a column missing
    (["v-sweep", "v(lev)", "v(padb_p)", "v(padb_n)"], [[0, 0, 2.0, 2.4]], 4),   # too few rows
    (["v-sweep", "v(lev)", "v(padb_p)", "v(padb_n)"], [[0, 0, float("nan"), 2.4]], 1),
])
def test_garbled_record_stops(tmp_path, names, rows, min_rows):
    p = tmp_path / "r.dat"
    write_record(p, names, rows)
    with pytest.raises(SystemExit):
        ostage.read_table(p, ["v(lev)", "v(padb_p)", "v(padb_n)"], min_rows)


def test_text_in_a_record_stops(tmp_path):
    p = tmp_path / "r.dat"
    p.write_text("v-sweep v(lev)\n0 zero\n")
    with pytest.raises(SystemExit):
        ostage.read_table(p, ["v(lev)"], 1)


def test_missing_record_stops(tmp_path):
    with pytest.raises(SystemExit):
        ostage.read_table(tmp_path / "absent.dat", ["v(lev)"], 1)


def test_levels_out_of_order_stop(tmp_path):
    # a sweep that did not visit the levels 0..3 in order is not read as levels
    p = tmp_path / "r.dat"
    write_record(p, ["v-sweep", "v(lev)", "v(padb_p)", "v(padb_n)"],
                 [[0, 0, 2.0, 2.4], [1, 2, 2.1, 2.3], [2, 1, 2.3, 2.1], [3, 3, 2.4, 2.0]])
    with pytest.raises(SystemExit):
        mismatch.levels_of(ostage.read_table(p, ["v(lev)", "v(padb_p)", "v(padb_n)"], 4))


def test_dac_curve_adds_the_bits():
    # bit b alone drops pad_p by (b + 1) mV from 2.5 V (unequal weights, so a swapped bit shows);
    # code 63 measured 0.5 mV above the sum, code 31 on it
    pts = {0: 2.5}
    for b in range(6):
        pts[1 << b] = 2.5 - (b + 1) * 1e-3
    pts[31] = 2.5 - 15e-3
    pts[63] = 2.5 - 21e-3 + 0.5e-3
    curve, err = ostage.dac_curve(pts)
    assert curve[0] == 2.5 and curve[5] == pytest.approx(2.5 - 4e-3)    # bits 0 and 2: 1 + 3 mV
    assert curve[48] == pytest.approx(2.5 - 11e-3)                    # bits 4 and 5: 5 + 6 mV
    assert err == pytest.approx(0.5e-3)
    del pts[16]
    with pytest.raises(SystemExit):
        ostage.dac_curve(pts)


def test_pad_sweeps_read_back_and_a_gap_stops(tmp_path):
    ctl, sweeps = ostage.pad_sweeps_control("char_pad")
    # every DAC point: pad_p = 2.5 - 0.001 (L + 1) x code / 63 (linear: no superposition error)
    for code in ("mc", "lc"):
        for lev in range(4):
            for c in ostage.DAC_BIT_CODES + ostage.DAC_CHECK_CODES:
                # after an op, ngspice's wrdata writes a vector of the plot as the scale first
                write_record(tmp_path / f"char_pad_{code}_l{lev}_c{c}.dat", ["irm", "v(pad_p)"],
                             [[0.6, 2.5 - 1e-3 * (lev + 1) * c / 63]])
    rows = [[k, lev, z, 2.4 - 1e-3 * z] for k, (z, lev) in
            enumerate((z, lev) for z in range(32) for lev in range(4))]
    write_record(tmp_path / "char_pad_z.dat", ["v-sweep", "v(lev)", "v(zcode)", "v(pad_p)"], rows)
    f, err = ostage.read_pad_sweeps(tmp_path, sweeps)
    assert f["pad_p_mc_v"][2][63] == pytest.approx(2.497)
    assert f["pad_p_lc_v"][0][21] == pytest.approx(2.5 - 1e-3 * 21 / 63)
    assert f["pad_p_z_v"][3][31] == pytest.approx(2.369)
    assert f["pad_p_ref_v"][1] == pytest.approx(2.5 - 2e-3 * 32 / 63)
    assert err == pytest.approx(0.0, abs=1e-12)
    # a z point missing: the grid has a gap and the bench stops
    write_record(tmp_path / "char_pad_z.dat", ["v-sweep", "v(lev)", "v(zcode)", "v(pad_p)"], rows[:-1])
    with pytest.raises(SystemExit):
        ostage.read_pad_sweeps(tmp_path, sweeps)
    # a DAC point missing stops too
    write_record(tmp_path / "char_pad_z.dat", ["v-sweep", "v(lev)", "v(zcode)", "v(pad_p)"], rows)
    (tmp_path / "char_pad_lc_l2_c8.dat").unlink()
    with pytest.raises(SystemExit):
        ostage.read_pad_sweeps(tmp_path, sweeps)


def test_cmp_offset_sign(tmp_path):
    # at the flip, ext is 3 mV above rep: a - b = -3 mV there, so the offset (out_p = 1 when
    # a - b + V_os > 0) is +3 mV
    p = tmp_path / "c.dat"
    write_record(p, ["v-sweep", "v(rep)", "v(ext)"], [[0, 2.100, 2.103]])
    assert ostage.read_cmp_offset(tmp_path, "c.dat")["cmp_offset_v"] == pytest.approx(0.003)


def test_hbt_ranges_take_every_transistor():
    rec = {f"v({n})": np.array([1.0, 1.0]) for n in ostage.HBT_NODES}
    rec["v(pad_p)"] = np.array([2.0, 2.4])
    rec["v(pad_n)"] = np.array([2.2, 1.5])
    rec["v(xdrv.eom)"] = np.array([1.1, 1.1])
    rec["v(xdrv.ypm)"] = np.array([1.95, 1.2])
    r = ostage.hbt_ranges(rec)
    assert r["vce_min_v"] == pytest.approx(0.4)      # pad_n 1.5 over eom 1.1 (qomp)
    assert r["vce_max_v"] == pytest.approx(1.4)      # pad_p 2.4 over the 1.0 V emitters
    assert r["vbe_max_v"] == pytest.approx(0.85)     # ypm 1.95 over eom 1.1
    assert r["vbe_min_v"] == pytest.approx(-0.1)     # ynm 1.0 under eom 1.1 (qomn, off)


def test_instance_follows_the_block_ports_and_refuses_an_unknown_one():
    line = ostage.instance("xdrv", "tx_drv", ostage.DRV_NETS)
    ports = ostage.subckt_ports("tx_drv")
    assert line.split()[1:-1] == [ostage.DRV_NETS[p] for p in ports]
    nets = dict(ostage.DRV_NETS)
    del nets["sleep"]
    with pytest.raises(SystemExit):
        ostage.instance("xdrv", "tx_drv", nets)
    with pytest.raises(SystemExit):
        ostage.subckt_ports("nokit_block")


def test_prefix_deck_holds_the_same_devices_first(monkeypatch, tmp_path):
    """The output stage's deck is the start of the calibration deck, line for line."""
    short = ostage.devices(ostage.Holds())
    full = ostage.devices(ostage.Holds(cal=True))
    assert full[:len(short)] == short and len(full) > len(short)
    short = ostage.devices(ostage.Holds(sense_on_pad=True))
    full = ostage.devices(ostage.Holds(sense_on_pad=True, cal=True))
    assert full[:len(short)] == short
    assert sum("tx_sense" in ln for ln in full) == 1


def test_plant_file_is_the_logic_s_and_names_what_is_nominal(tmp_path):
    fields = {"ext_v": 2.1, "rep_v": [2.0 + 0.005 * z for z in range(32)]}
    path, nominal = ostage.plant_file(tmp_path, "tt", fields, "outstage")
    data = json.loads(path.read_text())
    assert data["rep_v"][31] == pytest.approx(2.155) and data["ext_v"] == 2.1
    assert "rep_v" not in nominal and "ladder_v" in nominal and "note" not in nominal
    assert "ladder_v" in data["note"] and "synthetic" in data["note"]
    with pytest.raises(SystemExit):
        ostage.plant_file(tmp_path, "nokit_corner", fields, "outstage")
    with pytest.raises(SystemExit):
        ostage.plant_file(tmp_path, "tt", {"rep_volts": [0.0]}, "outstage")
