"""The output-stage benches' deck parts and readers (benches/ostage.py, benches/mismatch.py).

Records here are written in the test in ngspice's wrdata layout (wr_singlescale,
wr_vecnames: a header line of names, then one row a point), with values chosen by hand.
"""
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import lib, mismatch, ostage
from benches.lib import BenchError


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


PAD_NAMES = {code: ["v-sweep", "v(lev)", f"v({code}code)", "v(pad_p)", "v(pad_n)"] for code in ("mc", "lc", "z")}


def pad_p_of(lev, c):
    return 2.5 - 0.01 * (lev + 1) * c / 63


def pad_n_of(lev, c):
    # pad_n carries what pad_p carries at the mirror level 3 - L, plus a small side offset so
    # that the two pads are not exact mirrors (a swap of pad_p and pad_n, or of L and 3 - L, shows)
    return 2.5 - 0.01 * (4 - lev) * c / 63 - 0.002


def test_pad_sweep_grid_and_gap(tmp_path):
    # pad_p = 2.5 - 0.01 (L + 1) code_mc / 63 over a full mc sweep at each level; pad_n its mirror
    rows = [[k, lev, c, pad_p_of(lev, c), pad_n_of(lev, c)] for k, (c, lev) in
            enumerate((c, lev) for c in range(64) for lev in range(4))]
    p = tmp_path / "char_pad_mc.dat"
    write_record(p, PAD_NAMES["mc"], rows)
    for code, n in (("lc", 64), ("z", 32)):
        rr = [[k, lev, c, 2.4, 2.3] for k, (c, lev) in enumerate((c, lev) for c in range(n) for lev in range(4))]
        write_record(tmp_path / f"char_pad_{code}.dat", PAD_NAMES[code], rr)
    sweeps = [("mc", 64, "char_pad_mc.dat"), ("lc", 64, "char_pad_lc.dat"), ("z", 32, "char_pad_z.dat")]
    f = ostage.read_pad_sweeps(tmp_path, sweeps)
    assert f["pad_p_mc_v"][2][63] == pytest.approx(2.47)
    assert f["pad_p_ref_v"][0] == pytest.approx(2.5 - 0.01 * 32 / 63)
    # pad_n's curves in the same order of levels: level 0 carries pad_n's smallest drop
    assert f["pad_n_mc_v"][0][63] == pytest.approx(2.5 - 0.04 - 0.002)
    assert f["pad_n_mc_v"][3][63] == pytest.approx(2.5 - 0.01 - 0.002)
    assert f["pad_n_ref_v"] == pytest.approx([pad_n_of(lev, 32) for lev in range(4)])
    assert f["pad_n_lc_v"][1][5] == 2.3 and f["pad_n_z_v"][3][31] == 2.3 and f["pad_p_z_v"][3][31] == 2.4
    assert sorted(f) == sorted(f"{pad}_{part}_v" for pad in ("pad_p", "pad_n") for part in ("ref", "mc", "lc", "z"))
    # drop one point: the grid has a gap and the bench stops
    write_record(p, PAD_NAMES["mc"], rows[:-1])
    with pytest.raises(SystemExit):
        ostage.read_pad_sweeps(tmp_path, sweeps)


def test_pad_sweep_without_pad_n_or_with_its_columns_swapped_stops(tmp_path):
    rows = [[k, lev, c, pad_p_of(lev, c), pad_n_of(lev, c)] for k, (c, lev) in
            enumerate((c, lev) for c in range(64) for lev in range(4))]
    p = tmp_path / "char_pad_mc.dat"
    sweeps = [("mc", 64, "char_pad_mc.dat")]
    write_record(p, PAD_NAMES["mc"], rows)
    assert ostage.read_pad_sweeps(tmp_path, sweeps)["pad_n_mc_v"][1][10] == pytest.approx(pad_n_of(1, 10))
    # a record of pad_p alone (the sweep of before): the bench stops, it does not read pad_n as 0
    write_record(p, PAD_NAMES["mc"][:-1], [r[:-1] for r in rows])
    with pytest.raises(BenchError):
        ostage.read_pad_sweeps(tmp_path, sweeps)
    # pad_n's column before pad_p's: read by position it would swap the pads; the names stop it
    write_record(p, ["v-sweep", "v(lev)", "v(mccode)", "v(pad_n)", "v(pad_p)"],
                 [[k, lev, c, n, pp] for k, lev, c, pp, n in rows])
    with pytest.raises(BenchError):
        ostage.read_pad_sweeps(tmp_path, sweeps)


def test_pad_sweeps_record_both_pads():
    ctl, sweeps = ostage.pad_sweeps_control("char_pad")
    writes = [ln for ln in ctl if ln.startswith("wrdata ")]
    assert writes == [f"wrdata char_pad_{c}.dat v(lev) v({c}code) v(pad_p) v(pad_n)" for c in ("mc", "lc", "z")]
    # one sweep a code, as before: pad_n is one more vector of the same sweep, no extra simulation
    assert sum(ln.startswith("dc ") for ln in ctl) == 3


def test_pad_sweep_substeps(tmp_path):
    # the code inner in quarter steps, the level outer: only the rows at whole codes are read
    rows = [[k, lev, c / 4, pad_p_of(lev, c / 4), pad_n_of(lev, c / 4)] for k, (lev, c) in
            enumerate((lev, c) for lev in range(4) for c in range(253))]
    p = tmp_path / "char_pad_mc.dat"
    write_record(p, PAD_NAMES["mc"], rows)
    sweeps = [("mc", 64, "char_pad_mc.dat")]
    f = ostage.read_pad_sweeps(tmp_path, sweeps)
    assert f["pad_p_mc_v"][2][63] == pytest.approx(2.47)
    assert f["pad_p_mc_v"][0][1] == pytest.approx(2.5 - 0.01 / 63)     # code 1, not a substep
    assert f["pad_p_mc_v"][3][10] == pytest.approx(2.5 - 0.04 * 10 / 63)
    assert f["pad_n_mc_v"][3][10] == pytest.approx(2.5 - 0.01 * 10 / 63 - 0.002)
    # a whole code twice (a sweep run over again into the same record) stops the bench
    write_record(p, PAD_NAMES["mc"], rows + [rows[4]])
    with pytest.raises(SystemExit):
        ostage.read_pad_sweeps(tmp_path, sweeps)
    # a level between whole levels stops it
    bad = [list(r) for r in rows]
    bad[8][1] = 0.5
    write_record(p, PAD_NAMES["mc"], bad)
    with pytest.raises(SystemExit):
        ostage.read_pad_sweeps(tmp_path, sweeps)


def test_ladder_tap_k_from_its_own_select(tmp_path):
    # each row a select (2..5), every tap recorded at each; the taps loaded differently at each
    # select: tap k must come from row sel 2 + k, not from another select's row
    names = ["v-sweep", "v(selcode)", "v(t0)", "v(t1)", "v(t2)", "v(t3)"]
    rows = [[s, s, 1.0 + 0.1 * s, 1.5 + 0.1 * s, 2.0 + 0.1 * s, 2.3 + 0.1 * s] for s in (2, 3, 4, 5)]
    write_record(tmp_path / "lad.dat", names, rows)
    got = ostage.read_ladder(tmp_path, "lad.dat")["ladder_v"]
    assert got == pytest.approx([1.2, 1.8, 2.4, 2.8])
    write_record(tmp_path / "lad.dat", names, rows[::-1])          # selects out of order
    with pytest.raises(BenchError):
        ostage.read_ladder(tmp_path, "lad.dat")
    assert ostage.ladder_control("lad.dat")[0].startswith("dc vcode_sel 2 5 1 ")


def test_ramped_code_bits():
    # a DAC code's bit: exactly 0 or vdd at a whole code, a straight line between two codes;
    # z steps (its decode rounds), as before
    import math
    def value(code, b, x):
        e = lib.code_bit_expr(code, b).replace("{vdd}", "1.2").replace(f"v({code}code)", repr(x))
        return eval(e, {"floor": math.floor, "max": max})
    for b in range(6):
        for k in range(64):
            assert value("mc", b, float(k)) == 1.2 * ((k >> b) & 1)
    assert value("mc", 0, 31.25) == pytest.approx(1.2 * 0.75)      # bit 0: 1 at 31, 0 at 32
    assert value("mc", 5, 31.25) == pytest.approx(1.2 * 0.25)      # bit 5: 0 at 31, 1 at 32
    assert value("lc", 1, 1.5) == pytest.approx(0.6)               # bit 1: 0 at 1, 1 at 2 and 3
    assert value("lc", 1, 2.5) == pytest.approx(1.2)
    assert value("lc", 1, 0.5) == 0.0
    assert value("z", 0, 2.5) == 0.0 and value("z", 0, 2.8) == 1.2 and value("z", 0, 3.0) == 1.2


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
    line = lib.instance("xdrv", "tx_drv", lib.DRV_NETS)
    ports = lib.subckt_ports("tx_drv")
    assert line.split()[1:-1] == [lib.DRV_NETS[p] for p in ports]
    nets = dict(lib.DRV_NETS)
    del nets["sleep"]
    with pytest.raises(SystemExit):
        lib.instance("xdrv", "tx_drv", nets)
    with pytest.raises(SystemExit):
        lib.subckt_ports("nokit_block")


def test_prefix_deck_holds_the_same_devices_first(monkeypatch, tmp_path):
    """The output stage's deck is the start of the calibration deck, line for line."""
    short = lib.devices(lib.Holds())
    full = lib.devices(lib.Holds(cal=True))
    assert full[:len(short)] == short and len(full) > len(short)
    short = lib.devices(lib.Holds(sense_on_pad=True))
    full = lib.devices(lib.Holds(sense_on_pad=True, cal=True))
    assert full[:len(short)] == short
    assert sum("tx_sense" in ln for ln in full) == 1


LEVEL_UNUSED = ("ladder_v", "pad_p_ref_v", "pad_p_mc_v", "pad_p_lc_v", "pad_p_z_v",
                "pad_n_ref_v", "pad_n_mc_v", "pad_n_lc_v", "pad_n_z_v")
TIMING = {"sense_settle_ns": 300.0, "bias_settle_ns": 100.0, "wake_settle_ns": 100.0,
          "code_settle_ns": 20.0, "z_settle_ns": 90.0}
CASE_NOTE = ("generated by benches/characterise.py (bench model: signoff sim signoff/trimlevel.toml model "
             "--corner tt), corner tt, commit 0123abc; do not edit")


def case_file(tmp_path, monkeypatch, **changes):
    """A characterised plant file of corner tt written here (its comparator figures 0.8 mV rms and
    0.6 ns, unlike any default), which ostage reads in place of the committed tests/cases one;
    ``changes``: fields replaced, or removed where None."""
    case = {"note": CASE_NOTE, "ladder_v": [1.6, 1.9, 2.1, 2.3], "ext_v": 2.1,
            "rep_v": [2.0 + 0.005 * z for z in range(32)], "cmp_offset_v": 0.0, "cmp_offset_sigma_v": 0.007,
            "cmp_noise_v_rms": 0.0008, "cmp_decision_ns": 0.6, **TIMING}
    for pad, sign in (("pad_p", 1), ("pad_n", -1)):
        case[f"{pad}_ref_v"] = [2.0 + sign * 0.05 * L for L in range(4)]
        for code, n in (("mc", 64), ("lc", 64), ("z", 32)):
            case[f"{pad}_{code}_v"] = [[2.0 + sign * 0.05 * L - 1e-3 * c for c in range(n)] for L in range(4)]
    for k, v in changes.items():
        if v is None:
            case.pop(k, None)
        else:
            case[k] = v
    path = tmp_path / "cases" / "plant_tt.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps(case))
    monkeypatch.setattr(ostage, "committed_plant_path",
                        lambda corner: path if corner == "tt" else tmp_path / "cases" / f"plant_{corner}.json")
    return path


def test_plant_file_is_the_logic_s_and_names_what_is_not_the_sample_s(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")               # the run without mismatch
    case_file(tmp_path, monkeypatch)
    # a sample's replica; the level fields completed from the committed file (unused); the rest
    # from the committed file's comparator or the run's timing decks: every field accounted for
    fields = {"ext_v": 2.1, "rep_v": [2.0 + 0.005 * z for z in range(32)], "cmp_offset_v": 0.003}
    path, other = ostage.plant_file(tmp_path, "tt", fields, "outstage", TIMING, unused=LEVEL_UNUSED)
    data = json.loads(path.read_text())
    assert data["rep_v"][31] == pytest.approx(2.155) and data["ext_v"] == 2.1
    assert data["cmp_offset_v"] == 0.003                 # the sample's, not the assumed 0
    assert data["pad_n_mc_v"][1][3] == pytest.approx(2.0 - 0.05 - 3e-3)    # the committed file's
    assert "rep_v" not in other and "ladder_v" in other and "pad_n_z_v" in other and "cmp_noise_v_rms" in other
    assert "ladder_v" in data["note"] and "not read" in data["note"]
    # a field with no source, a field that is not the plant's, a corner with no file: each fails
    with pytest.raises(SystemExit):
        ostage.plant_file(tmp_path, "tt", fields, "outstage", TIMING)           # no level fields
    with pytest.raises(SystemExit):
        ostage.plant_file(tmp_path, "tt", dict(fields, rep_volts=[0.0]), "outstage", TIMING,
                          unused=LEVEL_UNUSED)
    with pytest.raises(SystemExit):
        ostage.plant_file(tmp_path, "nokit_corner", fields, "outstage", TIMING, unused=LEVEL_UNUSED)


def test_outstage_completes_the_pad_n_curves_from_the_committed_file(tmp_path, monkeypatch):
    """outstage's unused level fields are the plant's pad_p and pad_n curves and the taps; a
    committed file without the pad_n curves (one written before them) stops the bench."""
    from benches import outstage
    assert set(outstage.LEVEL_FIELDS) == set(LEVEL_UNUSED)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    case_file(tmp_path, monkeypatch, pad_n_lc_v=None)
    fields = {"ext_v": 2.1, "rep_v": [2.0 + 0.005 * z for z in range(32)], "cmp_offset_v": 0.0}
    with pytest.raises(BenchError, match="pad_n_lc_v"):
        ostage.plant_file(tmp_path, "tt", fields, "outstage", TIMING, unused=outstage.LEVEL_FIELDS)


def test_plant_file_takes_the_comparator_s_noise_and_decision_from_the_case(tmp_path, monkeypatch):
    """cmp_noise_v_rms and cmp_decision_ns are the committed characterisation's of the corner
    (0.8 mV and 0.6 ns in this case file, neither the former assumed 0.5 mV nor 1 ns), and the
    plant file's note names the case file's run."""
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    case_file(tmp_path, monkeypatch)
    fields = {"ext_v": 2.1, "rep_v": [2.0 + 0.005 * z for z in range(32)], "cmp_offset_v": 0.0}
    path, other = ostage.plant_file(tmp_path, "tt", fields, "outstage", TIMING, unused=LEVEL_UNUSED)
    data = json.loads(path.read_text())
    assert data["cmp_noise_v_rms"] == 0.0008 and data["cmp_decision_ns"] == 0.6
    assert "cmp_noise_v_rms" in other and "cmp_decision_ns" in other
    assert "commit 0123abc" in data["note"] and "plant_tt.json" in data["note"]
    assert "assumed" not in data["note"]
    assert ostage.cmp_characterised("tt", "x") == ({"cmp_noise_v_rms": 0.0008, "cmp_decision_ns": 0.6}, CASE_NOTE)


@pytest.mark.parametrize("changes", [
    {"cmp_noise_v_rms": None},                     # a field missing
    {"cmp_decision_ns": None},
    {"cmp_noise_v_rms": "0.8 mV"},                 # not a number
    {"cmp_decision_ns": 0.0},                      # not positive
    {"cmp_noise_v_rms": -0.0008},
    {"cmp_decision_ns": True},
    {"note": None},                                # no note: the run that made it unnamed
    {"note": "generated by benches/characterise.py, corner ss, commit 0123abc"},   # another corner's
])
def test_a_garbled_comparator_figure_in_the_case_stops(tmp_path, monkeypatch, changes):
    case_file(tmp_path, monkeypatch, **changes)
    with pytest.raises(BenchError):
        ostage.cmp_characterised("tt", "mismatch")
    fields = {"ext_v": 2.1, "rep_v": [2.0] * 32, "cmp_offset_v": 0.0}
    with pytest.raises(BenchError):
        ostage.plant_file(tmp_path, "tt", fields, "mismatch", TIMING, unused=LEVEL_UNUSED)


def test_a_missing_or_garbled_case_file_stops(tmp_path, monkeypatch):
    path = case_file(tmp_path, monkeypatch)
    with pytest.raises(BenchError, match="no characterised plant file"):
        ostage.cmp_characterised("ss", "mismatch")               # no file of that corner
    for text in ("{ not json", "[0.0008, 0.6]", ""):
        path.write_text(text)
        with pytest.raises(BenchError):
            ostage.cmp_characterised("tt", "mismatch")


def test_the_committed_cases_carry_the_comparator_figures():
    """Each committed characterised plant file gives both figures, its note naming its corner
    (their values are the model bench's run's, whichever it was)."""
    for corner in ("tt", "ss", "ff", "ss_cold"):
        got, note = ostage.cmp_characterised(corner, "test")
        assert 0 < got["cmp_noise_v_rms"] < 0.01 and 0 < got["cmp_decision_ns"] < 12.5
        assert f"corner {corner}" in note and "benches/characterise.py" in note


def test_ac_record_of_two_frequencies(tmp_path):
    from benches import outstage
    p = tmp_path / "ac_l0_p.dat"
    names = ["frequency", "vpr", "vpi", "vnr", "vni"]
    lo, mid, hi = [10e6, 50.0, 0.5, 1.0, -0.1], [2.565e9, 9, 9, 9, 9], [5.12e9, 30.0, -12.0, 2.0, 3.0]
    write_record(p, names, [lo, mid, hi])
    vp, vn = outstage.read_ac(p)
    assert vp == [complex(50.0, 0.5), complex(30.0, -12.0)]      # [10 MHz, 5.12 GHz], in that order
    assert vn == [complex(1.0, -0.1), complex(2.0, 3.0)]
    # the frequencies swapped, one of them missing, or another sweep: the bench stops
    for rows in ([hi, mid, lo], [lo, mid], [lo, hi], [lo, [1e9, 1, 1, 1, 1], hi]):
        write_record(p, names, rows)
        with pytest.raises(SystemExit):
            outstage.read_ac(p)


def test_whole_levels_of_a_substep_sweep():
    lev = np.arange(13) / 4
    rec = {"scale": lev, "v(lev)": lev, "v(x)": 10 * lev}
    out = ostage.whole_levels(rec)
    assert list(out["v(x)"]) == [0.0, 10.0, 20.0, 30.0]
    assert list(ostage.whole_levels({"v(lev)": np.array([0.0, 1, 2, 3])})["v(lev)"]) == [0, 1, 2, 3]
    with pytest.raises(SystemExit):              # a level missing
        ostage.whole_levels({"v(lev)": lev[:-1]})
    with pytest.raises(SystemExit):              # out of order
        ostage.whole_levels({"v(lev)": np.array([0.0, 2, 1, 3])})


def test_outstage_headroom_point_is_the_logic_s_ceiling():
    # the VCE figure _cmax is taken at the highest code the logic drives (tl_ltrim's ceiling),
    # and no headroom point lies above it (a code the logic never drives)
    from benches import outstage
    from tl import plant
    codes = dict(outstage.HBT_CODES)
    assert codes["_cmax"] == plant.LEVEL_CODE_MAX
    assert max(codes.values()) == plant.LEVEL_CODE_MAX
    assert codes[""] == lib.STATIC_CODES["mc"] and codes["_c0"] == 0


def test_pad_p_alone_below_vcc_in_order_of_level(tmp_path):
    p = tmp_path / "r.dat"
    names = ["v-sweep"] + mismatch.FINAL_VECS
    assert names[1:] == ["v(lev)", "v(padb_p)", "v(padb_n)", "v(pad_p)", "v(vcc)"]
    # pad_p rises with L (level 0 the largest drop); a substep between levels is left out
    write_record(p, names, [[0, 0, 2.0, 2.4, 1.80, 2.5], [0.5, 0.5, 9, 9, 9, 2.5],
                            [1, 1, 2.1, 2.3, 1.95, 2.5], [2, 2, 2.3, 2.1, 2.10, 2.5],
                            [3, 3, 2.4, 2.0, 2.25, 2.5]])
    rec = ostage.read_table(p, mismatch.FINAL_VECS, 4)
    assert mismatch.pad_p_levels_of(rec) == pytest.approx([-0.70, -0.55, -0.40, -0.25])
    assert mismatch.levels_of(rec) == pytest.approx([-0.4, -0.2, 0.2, 0.4])


def test_plant_file_carries_the_calibration_path_s_spread(tmp_path, monkeypatch):
    from benches import characterise
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    case_file(tmp_path, monkeypatch, cmp_offset_sigma_v=0.5)     # the case's own spread is not taken
    fields = {"ext_v": 2.1, "rep_v": [2.0 + 0.005 * z for z in range(32)], "cmp_offset_v": 0.0}
    path, other = ostage.plant_file(tmp_path, "tt", fields, "outstage", TIMING, unused=LEVEL_UNUSED)
    data = json.loads(path.read_text())
    # the calibration path's spread as the characterisation takes it at tt (blk_calpath's samples)
    assert data["cmp_offset_sigma_v"] == characterise.cal_path_offset_sigma_v("tt")
    assert "cmp_offset_sigma_v" in other                       # not this sample's
    assert "blk_calpath" in data["note"]


def test_klu_goes_on_the_one_method_line_and_comes_off_for_sparse():
    """under_klu puts KLU on the deck's .options method line in the form that
    characterise.run_deck strips for its Sparse 1.3 rerun; no such line, or two, stops."""
    from benches import characterise as ch
    text = "t\n.options rshunt=1e12\n.options method=trap\n.control\nop\n.endc\n.end\n"
    klu = ostage.under_klu(text)
    assert ".options method=trap klu $ KLU:" in klu and ".options rshunt=1e12\n" in klu
    assert ch.KLU_OPTION.search(klu) and not ch.KLU_OPTION.search(text)
    sparse = ch.KLU_OPTION.sub(r"\1 $ Sparse 1.3", klu)
    assert " klu" not in sparse and ".options method=trap $ Sparse 1.3" in sparse
    for bad in ("t\n.options reltol=1e-3\n.end\n", "t\n.options method=gear\n.options method=trap\n.end\n"):
        with pytest.raises(BenchError):
            ostage.under_klu(bad)


def test_write_and_run_under_klu_falls_back_to_sparse(tmp_path, monkeypatch, capsys):
    """A deck that ngspice fails under KLU runs again under Sparse 1.3; without klu the deck
    is run as written, once. Through a fake ngspice that fails whenever its deck holds klu."""
    import os
    import stat
    bindir = tmp_path / "bin"
    bindir.mkdir()
    script = bindir / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q ' klu ' \"$2\"; then echo 'Error: Transient op failed, "
                      "timestep too small'; exit 0; fi\necho \"$2\" >> runs.txt\necho '1 2' > out.txt\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    text = "t\n.options method=gear\n.control\nop\n.endc\n.end\n"
    assert ostage.write_and_run(tmp_path, "d", text, "out.txt", klu=True) >= 0.0
    assert (tmp_path / "runs.txt").read_text().split() == ["d_sparse.sp"]
    assert "did not solve under KLU (d.log" in capsys.readouterr().err
    assert " klu " in (tmp_path / "d.sp").read_text()
    (tmp_path / "runs.txt").unlink()
    ostage.write_and_run(tmp_path, "e", text, "out.txt")
    assert (tmp_path / "runs.txt").read_text().split() == ["e.sp"]
    assert (tmp_path / "e.sp").read_text() == text


def test_pad_sweeps_of_some_codes_only():
    """One deck a code: the control lines of one curve hold that sweep alone, with its own
    count and step; an unknown code, or none, stops."""
    ctl, sweeps = ostage.pad_sweeps_control("char_pad", ("lc",))
    assert sweeps == [("lc", 64, "char_pad_lc.dat")]
    dcs = [ln for ln in ctl if ln.startswith("dc ")]
    assert dcs == [f"dc vcode_lc 0 63 {1 / lib.CODE_SUBSTEPS:g} vlev 0 3 1 $ pad_p and pad_n at each level against lc"]
    ctl, sweeps = ostage.pad_sweeps_control("char_pad", ("z",))
    assert sweeps == [("z", 32, "char_pad_z.dat")] and any(ln.startswith("dc vcode_z 0 31 1 ") for ln in ctl)
    whole, _ = ostage.pad_sweeps_control("char_pad")
    parts = sum((ostage.pad_sweeps_control("char_pad", (c,))[0] for c, _ in ostage.PAD_SWEEPS), [])
    assert parts == whole
    for bad in (("tc",), ()):
        with pytest.raises(BenchError):
            ostage.pad_sweeps_control("char_pad", bad)


def cmp_search_deck(tmp_path, decide: str) -> Path:
    """A behavioural comparator path under the search's control lines (real ngspice): ext is
    raised by the bench offset vextos, and out_p goes to vdd through 1 ns of RC when ``decide``
    (an expression of rep and ext) holds."""
    deck = tmp_path / "cmp.sp"
    lines = ["cmp search, behavioural", "Vvdd vdd 0 1.2", "Vcode_z zc 0 0", "Vcode_sel sc 0 0",
             "Vcode_swap wc 0 0", "Vrep rep 0 1.9", "Vbase base 0 1.91", "Vextos extt base dc 0",
             "Rext extt ext 1k", "Rextl ext 0 1e9",
             f"Bcmp cr 0 V = ({decide}) ? 1.2 : 0", "Rc cr cout_p 1k", "Cc cout_p 0 1p",
             ".control"] + ostage.CONTROL_PRELUDE + ostage.cmp_offset_control("char_cmp.dat") + [
             "quit", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


@pytest.mark.parametrize("offset_v", [0.005, -0.0123, 0.0399, -0.0399])
def test_cmp_search_finds_a_known_offset(tmp_path, offset_v):
    """out_p = 1 when a - b + V_os > 0 (a - b as rep - ext here): the search's flip at
    ext - rep = V_os, to its last step (80 mV / 2^10), on either side, and near either end of
    the range (where every step falls on one side and that end is simulated)."""
    deck = cmp_search_deck(tmp_path, f"v(rep) - v(ext) + {offset_v} > 0")
    lib.run_ngspice(deck, "char_cmp.dat")
    got = ostage.read_cmp_offset(tmp_path, "char_cmp.dat")["cmp_offset_v"]
    assert abs(got - offset_v) < 2 * ostage.CMP_SEARCH_V / 2 ** ostage.CMP_SEARCH_STEPS


@pytest.mark.parametrize("decide, end", [("0 > 1", "+range"), ("1 > 0", "-range"),
                                         ("v(rep) - v(ext) + 0.05 > 0", "-range"),
                                         ("v(rep) - v(ext) - 0.05 > 0", "+range")])
def test_cmp_search_stops_on_a_stuck_comparator_or_a_flip_beyond_its_range(tmp_path, decide, end):
    """A comparator stuck at 0 or 1, or one whose flip lies outside the range: the end on the
    side every step fell to is simulated, decides the same, and the deck stops."""
    deck = cmp_search_deck(tmp_path, decide)
    with pytest.raises(BenchError):
        lib.run_ngspice(deck, "char_cmp.dat")
    assert f"a - b at {end}" in deck.with_suffix(".log").read_text()


def test_tx_sense_hangs_on_both_pads_in_outstage_s_decks():
    """outstage's decks (lib.Holds(sense_on_pad)): tx_sense's pad_p and pad_n on the stage-side
    pads pad_p and pad_n (what its header says), not both on one."""
    from benches import outstage
    for h in (outstage.HOLDS, outstage.CHAR_HOLDS):
        sense = [ln for ln in lib.devices(h) if ln.startswith("xsense ")]
        assert len(sense) == 1
        nets = dict(zip(lib.subckt_ports("tx_sense"), sense[0].split()[1:-1]))
        assert nets["pad_p"] == "pad_p" and nets["pad_n"] == "pad_n"


def test_plant_file_takes_the_settle_times_from_the_case_unless_given(tmp_path, monkeypatch):
    """Without settle times from the caller, plant_file takes the committed characterisation's
    of the corner (this case file's TIMING doubled, unlike any default) and names the file."""
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    doubled = {k: 2 * v for k, v in TIMING.items()}
    case_file(tmp_path, monkeypatch, **doubled)
    fields = {"ext_v": 2.1, "rep_v": [2.0 + 0.005 * z for z in range(32)], "cmp_offset_v": 0.0}
    path, other = ostage.plant_file(tmp_path, "tt", fields, "outstage", unused=LEVEL_UNUSED)
    data = json.loads(path.read_text())
    for k, v in doubled.items():
        assert data[k] == v and k in other
    assert "char_settle.sp" in data["note"] and "plant_tt.json" in data["note"]
    got, note = ostage.timing_characterised("tt", "x")
    assert got == doubled and note == CASE_NOTE


@pytest.mark.parametrize("changes", [
    {"sense_settle_ns": None},                     # a field missing
    {"z_settle_ns": "117 ns"},                     # not a number
    {"code_settle_ns": 0.0},                       # not positive
    {"wake_settle_ns": -66.0},
    {"bias_settle_ns": float("nan")},
])
def test_a_garbled_settle_time_in_the_case_stops(tmp_path, monkeypatch, changes):
    case_file(tmp_path, monkeypatch, **changes)
    with pytest.raises(BenchError):
        ostage.timing_characterised("tt", "mismatch")
    fields = {"ext_v": 2.1, "rep_v": [2.0] * 32, "cmp_offset_v": 0.0}
    with pytest.raises(BenchError):
        ostage.plant_file(tmp_path, "tt", fields, "mismatch", unused=LEVEL_UNUSED)


def test_the_committed_cases_carry_the_settle_times():
    for corner in ("tt", "ss", "ff", "ss_cold"):
        got, note = ostage.timing_characterised(corner, "test")
        assert set(got) == set(ostage.TIMING_CHARACTERISED)
        assert 1 < got["code_settle_ns"] < got["sense_settle_ns"] < 1000
        assert f"corner {corner}" in note
