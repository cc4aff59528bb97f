"""The characterisation's readers and measurements (benches/characterise.py) on records with a known
answer, and on garbled ngspice output, which must fail."""
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import characterise as ch
from benches import lib

UI = ch.UI_S


# ---------------------------------------------------------------- dc sweep records

def table_text(rows):
    return "\n".join(" ".join(f"{x:.10e}" for x in r) for r in rows) + "\n"


def test_read_table_reads_rows_in_order(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table_text([[0, 2.1, 2.2], [1, 2.0, 2.3], [2, 1.9, 2.4]]))
    out = ch.read_table(path, 3, 2)
    assert out.tolist() == [[2.1, 2.2], [2.0, 2.3], [1.9, 2.4]]


@pytest.mark.parametrize("text", [
    " 0 2.1 2.2\n 1 2.0\n",                       # a field missing
    " 0 2.1 2.2\n 2 2.0 2.3\n",                   # a point skipped
    " 0 2.1 2.2\n 1 2.0 nan\n",                   # not finite
    " 0 2.1 2.2\n 1 2.0 two\n",                   # not a number
    " 0 2.1 2.2\n",                               # a point missing at the end
    " 0 2.1 2.2\n 1 2.0 2.3\n 2 1.9 2.4\n",       # one point too many
    "Error: simulation interrupted\n",            # a message instead of a record
    "",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(lib.BenchError):
        ch.read_table(path, 2, 2)


def test_read_table_keeps_the_whole_points_of_a_quarter_step_sweep(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table_text([[k / 4, 2.0 + k / 4, 1.0] for k in range(9)]))   # k = 0 .. 2
    assert ch.read_table(path, 3, 2, substeps=4).tolist() == [[2.0, 1.0], [3.0, 1.0], [4.0, 1.0]]
    path.write_text(table_text([[k / 4, 2.0, 1.0] for k in range(9) if k != 6]))  # a substep lost
    with pytest.raises(lib.BenchError):
        ch.read_table(path, 3, 2, substeps=4)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(lib.BenchError):
        ch.read_table(tmp_path / "absent.txt", 2, 2)


@pytest.mark.parametrize("ramp", [True, False])
def test_pwl_table_takes_each_value_at_its_index(ramp):
    vals = [0, 0, 1.2, 1.2, 0, 1.2, 1.2, 1.2]
    pts = [float(x) for x in ch.pwl_table(vals, ramp=ramp).split(",")]
    xs, ys = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.all(np.diff(xs) > 0)                         # ngspice needs a rising abscissa
    assert np.interp(np.arange(len(vals)), xs, ys).tolist() == vals
    quarter = np.interp(np.arange(len(vals) - 1) + 0.75, xs, ys)   # just before each point
    stepped = [vals[k] for k in range(len(vals) - 1)]
    assert (quarter.tolist() == stepped) != ramp


# ---------------------------------------------------------------- transient records

def test_settle_time_of_an_exponential():
    """y = 1 - exp(-(t - t0)/tau): within tol of its final value after tau ln(1/tol)."""
    tau, t0 = 10e-9, 5e-9
    t = np.linspace(0, 200e-9, 200001)
    y = np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / tau))
    ts = ch.settle_time_s(t, y, t0, 200e-9, 0.005)
    assert ts == pytest.approx(tau * math.log(1 / 0.005), rel=2e-3)


def test_settle_time_that_never_settles_fails():
    t = np.linspace(0, 100e-9, 1001)
    y = t / 100e-9                                   # still moving at the end
    with pytest.raises(lib.BenchError):
        ch.settle_time_s(t, y, 0.0, 100e-9, 1e-4)


# ---------------------------------------------------------------- mux timing

def mux_record(bits, t_mux, lag, delay_of):
    """A differential output that crosses zero at t_mux + (n + lag) UI + delay_of(n, rising)."""
    t = np.arange(0, t_mux + (len(bits) + 3) * UI, 0.25e-12)
    y = np.full(t.size, 0.3 if bits[0] else -0.3)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tc = t_mux + (n + lag) * UI + delay_of(n, bits[n] == 1)
            y = np.where(t >= tc - 0.5e-12, 0.3 if bits[n] else -0.3, y)
            edge = np.abs(t - tc) < 10e-12                       # a 20 ps linear edge
            s = (t[edge] - tc) / 10e-12
            y[edge] = 0.3 * s if bits[n] else -0.3 * s
    return t, y


def test_mux_timing_recovers_each_slot_and_direction():
    bits = ch.mux_bits(48)
    t_mux = 1e-9
    main_d = lambda n, rise: (8e-12 if rise else 12e-12) + (n % 4) * 1e-12
    tap_d = lambda n, rise: 15e-12
    t, ym = mux_record(bits, t_mux, 0, main_d)
    _, yt = mux_record(bits, t_mux, 1, tap_d)
    mt = ch.mux_timing(np.column_stack([t, ym, yt]), bits, t_mux)
    mean_main = np.mean([main_d(n, bits[n] == 1) for n in range(1, 48)
                         if bits[n] != bits[n - 1] and n >= ch.MUX_SKIP_UI])
    for j in range(4):
        assert mt.main_delay_ps[j][0] == pytest.approx((8e-12 + j * 1e-12 - mean_main) * 1e12, abs=0.05)
        assert mt.main_delay_ps[j][1] == pytest.approx((12e-12 + j * 1e-12 - mean_main) * 1e12, abs=0.05)
        assert mt.tap_delay_ps[j][0] == pytest.approx((15e-12 - mean_main) * 1e12, abs=0.05)
    assert mt.dj_pp_ps == pytest.approx(15.0 - 8.0, abs=0.05)


def test_mux_timing_with_a_missing_transition_fails():
    bits = ch.mux_bits(48)
    t, ym = mux_record(bits, 1e-9, 0, lambda n, r: 10e-12)
    wrong = list(bits)
    wrong[30] = 1 - wrong[30]                    # the record does not carry what was sent
    _, yt = mux_record(bits, 1e-9, 1, lambda n, r: 10e-12)
    with pytest.raises(lib.BenchError):
        ch.mux_timing(np.column_stack([t, ym, yt]), wrong, 1e-9)


def test_mux_bits_change_in_every_slot_both_ways():
    bits = ch.mux_bits(ch.MUX_SYMBOLS)
    seen = {(n % 4, bits[n]) for n in range(ch.MUX_SKIP_UI, len(bits)) if bits[n] != bits[n - 1]}
    assert len(seen) == 8


# ---------------------------------------------------------------- noise record

def test_read_noise_reads_four_levels(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("".join(f"@level {L}\n{2.0e-4 + L * 1e-5:.6e}\n" for L in range(4)))
    assert ch.read_noise(path) == pytest.approx([2.0e-4, 2.1e-4, 2.2e-4, 2.3e-4])


@pytest.mark.parametrize("text", [
    "@level 0\n2e-4\n@level 1\n2e-4\n@level 2\n2e-4\n",            # a level missing
    "@level 0\n2e-4\n@level 1\n2e-4\n@level 2\n2e-4\n@level 3\n0\n",  # zero noise
    "@level 0\n2e-4\n2e-4\n@level 1\n2e-4\n@level 2\n2e-4\n@level 3\n2e-4\n",  # twice
    "@level 0\nWarning: vector onoise_total is not available\n",
    "",
])
def test_read_noise_garbled_fails(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(lib.BenchError):
        ch.read_noise(path)


# ---------------------------------------------------------------- static tables

def synthetic_static(pts, vcc=2.5):
    """pad_p = vcc - 2 mV x mc x (L < 2) - 1 mV x lc x (L even) - 0.5 mV x z: exactly additive."""
    rec = []
    for p in pts:
        L, c = p.level, p.codes
        v = vcc - 2e-3 * c.mc * (L < 2) - 1e-3 * c.lc * (L % 2 == 0) - 0.5e-3 * c.z
        rec.append([v, vcc - 0.1, 0.01 * L, -0.01 * L])
    return np.array(rec)


def test_static_tables_of_an_additive_circuit():
    pts = ch.static_points(ch.DESIGN_CODES)
    st = ch.static_tables(pts, synthetic_static(pts), 2.5)
    assert st.additive_error_v == pytest.approx(0.0, abs=1e-12)
    assert st.pad_p_mc_v[0][10] == pytest.approx(2.5 - 2e-3 * 10 - 1e-3 * 32 - 0.5e-3 * 16)
    assert st.pad_p_lc_v[3][5] == pytest.approx(2.5 - 0.5e-3 * 16)
    assert st.pad_p_z_v[1][31] == pytest.approx(2.5 - 2e-3 * 32 - 0.5e-3 * 31)
    assert st.far_levels_v == pytest.approx([0.0, 0.02, 0.04, 0.06])


def test_static_tables_of_the_plant_alone():
    """The lane's training (eye=False): the plant's curves without the mixed and model points."""
    full = ch.static_points(ch.DESIGN_CODES)
    pts = ch.static_points(ch.DESIGN_CODES, plant_only=True)
    assert {p.tag for p in pts} == {"mc", "lc", "z"} and pts == [p for p in full if p.tag in ("mc", "lc", "z")]
    st = ch.static_tables(pts, synthetic_static(pts), 2.5)
    ref = ch.static_tables(full, synthetic_static(full), 2.5)
    assert st.pad_p_mc_v == ref.pad_p_mc_v and st.pad_p_z_v == ref.pad_p_z_v
    assert st.mixed == [] and st.far_levels_v == []


def test_static_tables_with_sweeps_that_disagree_fail():
    pts = ch.static_points(ch.DESIGN_CODES)
    rec = synthetic_static(pts)
    k = next(i for i, p in enumerate(pts) if p.tag == "lc" and p.codes.lc == 32 and p.level == 2)
    rec[k, 0] += 0.01                       # the same circuit read 10 mV apart
    with pytest.raises(lib.BenchError):
        ch.static_tables(pts, rec, 2.5)


# ---------------------------------------------------------------- comparator

def test_noise_rms_of_a_single_pole_spectrum():
    """e0 / sqrt(1 + (f/fp)^2) from f1 to f2: rms^2 = e0^2 fp (atan(f2/fp) - atan(f1/fp))."""
    e0, fp = 100e-9, 5e6
    f = np.logspace(4, 10, 6 * 20 + 1)              # the deck's grid: dec 20
    s = e0 / np.sqrt(1 + (f / fp) ** 2)
    want = e0 * math.sqrt(fp * (math.atan(f[-1] / fp) - math.atan(f[0] / fp)))
    assert ch.noise_rms(f, s) == pytest.approx(want, rel=0.01)
    assert ch.noise_rms(f, 2 * s) == pytest.approx(2 * want, rel=0.01)     # a factor 2 shows
    flat = np.linspace(0, 1e6, 11)                   # white: e0 sqrt(bandwidth), exactly
    assert ch.noise_rms(flat, np.full(11, e0)) == pytest.approx(e0 * 1e3, rel=1e-12)


@pytest.mark.parametrize("f, s", [
    ([1e4], [1e-9]),                                 # one point
    ([1e4, 1e5, 1e5], [1e-9, 1e-9, 1e-9]),           # frequency not rising
    ([1e4, 1e5, 1e6], [1e-9, -1e-9, 1e-9]),          # a negative density
    ([1e4, 1e5, 1e6], [1e-9, float("nan"), 1e-9]),   # not finite
    ([1e4, 1e5, 1e6], [1e-9, 1e-9]),                 # columns of unequal length
])
def test_noise_rms_garbled_fails(f, s):
    with pytest.raises(lib.BenchError):
        ch.noise_rms(f, s)


def ramp_edges(t, start, edges, edge_s=20e-12):
    """A waveform from ``start`` that moves to each (time, value) of edges, crossing the
    middle of each move at that time, with linear edges of edge_s."""
    y = np.full(t.size, start, dtype=float)
    level = start
    for tc, v in edges:
        s = np.clip((t - (tc - edge_s / 2)) / edge_s, 0, 1)
        y = np.where(t >= tc - edge_s / 2, level + (v - level) * s, y)
        level = v
    return y


def cmp_record(clk_to_d, d_to_out, out_rising, vdd=1.2):
    """Three clock periods as the deck's: clk rises at 5, 17.5, 30 ns (6.2 ns high); the latch
    node rises clk_to_d[k] after rise k and falls with the clock; out_p moves d_to_out after the
    first decision, rising or falling."""
    t = np.arange(0, 37e-9, 2e-12)
    rises = [5e-9, 17.5e-9, 30e-9]
    clk = ramp_edges(t, 0, [e for r in rises for e in ((r, vdd), (r + 6.2e-9, 0))])
    d = ramp_edges(t, 0, [e for r, k in zip(rises, clk_to_d) for e in ((r + k, vdd), (r + 6.3e-9, 0))])
    t_out = rises[0] + clk_to_d[0] + d_to_out
    out = ramp_edges(t, 0 if out_rising else vdd, [(t_out, vdd if out_rising else 0)])
    return t, clk, d, out


@pytest.mark.parametrize("out_rising", [True, False])
def test_cmp_decision_adds_the_latch_node_and_the_sr_latch(out_rising):
    t, clk, d, out = cmp_record([0.30e-9, 0.31e-9, 0.27e-9], 0.12e-9, out_rising)
    got = ch.cmp_decision(t, clk, d, out, 0.6, out_rising=out_rising)
    assert got.clk_to_d_s == pytest.approx(0.27e-9, abs=1e-13)          # the third decision
    assert got.d_to_out_s == pytest.approx(0.12e-9, abs=1e-13)          # after the first
    assert got.total_s == pytest.approx(0.39e-9, abs=2e-13)


def test_cmp_decision_wrong_or_missing_fails():
    t, clk, d, out = cmp_record([0.3e-9] * 3, 0.1e-9, True)
    with pytest.raises(lib.BenchError):        # out_p rises where it should fall
        ch.cmp_decision(t, clk, d, out, 0.6, out_rising=False)
    with pytest.raises(lib.BenchError):        # no latch-node rise in the third period
        ch.cmp_decision(t, clk, np.where(t > 29e-9, 0.0, d), out, 0.6, out_rising=True)
    with pytest.raises(lib.BenchError):        # out_p never moves
        ch.cmp_decision(t, clk, d, np.zeros_like(t), 0.6, out_rising=True)
    with pytest.raises(lib.BenchError):        # two clock periods only
        ch.cmp_decision(t, np.where(t > 28e-9, 0.0, clk), d, out, 0.6, out_rising=True)


def test_read_cmp_gain(tmp_path):
    path = tmp_path / "g.txt"
    text = "".join(f"@cm{v}\ngain = {5 + k * 0.1:.4e}\n" for k, v in enumerate(ch.CMP_VCM_MV))
    path.write_text(text)
    assert ch.read_cmp_gain(path) == {v: pytest.approx(5 + k * 0.1) for k, v in enumerate(ch.CMP_VCM_MV)}
    for bad in (text.replace("@cm850", "@cm851"),               # not a common mode of the deck
                text.replace("gain = 5.2", "gain = five"),     # not a number
                text.split("@cm1000")[0],                      # a common mode missing
                text.replace("gain = 5.0", "gain = 0.5")):     # no gain: not a preamplifier
        path.write_text(bad)
        with pytest.raises(lib.BenchError):
            ch.read_cmp_gain(path)
    with pytest.raises(lib.BenchError):
        ch.read_cmp_gain(tmp_path / "absent.txt")


# ---------------------------------------------------------------- the channel's DC path

def test_read_channel_dc(tmp_path):
    path = tmp_path / "chdc.txt"
    good = "v(ip) = 1.4000000001e+00\nv(in) = 1.3000000000e+00\ni(vop) = -1.0000000000e+00\ni(von) = -9.9999999990e-01\n"
    path.write_text(good)
    assert ch.read_channel_dc(path) == (pytest.approx(1.4), pytest.approx(1.3))     # p, n in order
    for bad in (good.replace("i(vop) = -1.0000000000e+00", "i(vop) = -9.9e-01"),   # 1 % leaks to ground
                good.replace("v(in) = 1.3000000000e+00\n", ""),                     # a side missing
                good.replace("1.3000000000e+00", "one"),                           # not a number
                good + "Error: no such vector\n"):
        path.write_text(bad)
        with pytest.raises(lib.BenchError):
            ch.read_channel_dc(path)
    with pytest.raises(lib.BenchError):
        ch.read_channel_dc(tmp_path / "absent.txt")


def test_static_deck_with_the_channel_dc_path_has_no_channel(tmp_path):
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    pts = ch.static_points(ch.DESIGN_CODES)[:8]
    text = ch.write_static_deck(tmp_path, Path("h.spice"), Path("n.spice"), c, pts,
                                channel_dc_ohm=(1.4, 1.3)).read_text()
    assert "xch " not in text and "channel.spice" not in text
    assert "Rchdc_p pad_p rx_p 1.4\n" in text and "Rchdc_n pad_n rx_n 1.3\n" in text
    assert "Rrx rx_p rx_n 100" in text
    ref = ch.write_static_deck(tmp_path, Path("h.spice"), Path("n.spice"), c, pts).read_text()
    assert "xch pad_p pad_n rx_p rx_n channel" in ref and "Rchdc" not in ref


def test_cal_path_spread_is_an_assumption_only_away_from_its_corners(monkeypatch):
    from benches import characterise as ch
    assert ch.cal_path_offset_sigma_v("tt") == pytest.approx(9.54e-3)   # blk_calpath, tt, 16 samples
    for corner in ch.CAL_PATH_OFFSET_RUNS:
        own = ch.cal_path_offset_source(corner)
        assert "blk_calpath" in own and "16 mismatch samples" in own
        assert not own.startswith(("placeholder", "assumption"))       # not in the note's list
    for corner in sorted({"tt", "ss", "ff", "ss_cold"} - set(ch.CAL_PATH_OFFSET_RUNS)):
        other = ch.cal_path_offset_source(corner)
        assert other.startswith("assumption") and f"not simulated at {corner}" in other
    # a corner not simulated takes the largest sigma simulated, whichever order they come in
    for runs in ({"tt": (7e-3, "run tt"), "ss_cold": (9e-3, "run ss_cold")},
                 {"ss_cold": (9e-3, "run ss_cold"), "tt": (7e-3, "run tt")}):
        monkeypatch.setattr(ch, "CAL_PATH_OFFSET_RUNS", runs)
        assert ch.cal_path_offset_sigma_v("ff") == 9e-3
        assert ch.cal_path_offset_sigma_v("tt") == 7e-3
        assert "ss_cold's" in ch.cal_path_offset_source("ff") and "run ss_cold" in ch.cal_path_offset_source("ff")


# ---------------------------------------------------------------- the differential read's fields

def synthetic_pads(pts, vcc=2.5):
    """drv_p as synthetic_static's pad_p; drv_n its mirror (level 3 - L) 3 mV lower, so that the
    two pads differ at every level and a swap of the pads' columns or of L and 3 - L shows."""
    rec = synthetic_static(pts, vcc)
    for i, p in enumerate(pts):
        L, c = 3 - p.level, p.codes
        rec[i, 1] = vcc - 2e-3 * c.mc * (L < 2) - 1e-3 * c.lc * (L % 2 == 0) - 0.5e-3 * c.z - 3e-3
    return rec


def test_static_tables_carry_pad_n_in_order_of_levels():
    pts = ch.static_points(ch.DESIGN_CODES)
    st = ch.static_tables(pts, synthetic_pads(pts), 2.5)
    # level 0 puts no current on pad_n (both on pad_p): drv_n at level 0 is drv_p's at level 3,
    # with no DAC current, whatever mc is
    assert st.pad_n_mc_v[0][10] == pytest.approx(2.5 - 0.5e-3 * 16 - 3e-3)
    assert st.pad_n_mc_v[3][10] == pytest.approx(2.5 - 2e-3 * 10 - 1e-3 * 32 - 0.5e-3 * 16 - 3e-3)
    assert st.pad_n_lc_v[2][5] == pytest.approx(2.5 - 2e-3 * 32 - 0.5e-3 * 16 - 3e-3)   # MSB on pad_n, not lc
    assert st.pad_n_z_v[1][31] == pytest.approx(2.5 - 1e-3 * 32 - 0.5e-3 * 31 - 3e-3)
    assert st.pad_n_ref_v == pytest.approx([st.pad_n_mc_v[L][32] for L in range(4)])
    assert st.pad_p_mc_v[0][10] == pytest.approx(2.5 - 2e-3 * 10 - 1e-3 * 32 - 0.5e-3 * 16)  # pad_p unchanged
    assert np.array(st.pad_n_mc_v).shape == (4, 64) and np.array(st.pad_n_z_v).shape == (4, 32)


def test_static_tables_with_pad_n_sweeps_that_disagree_fail():
    pts = ch.static_points(ch.DESIGN_CODES)
    rec = synthetic_pads(pts)
    k = next(i for i, p in enumerate(pts) if p.tag == "z" and p.codes.z == 16 and p.level == 1)
    rec[k, 1] += 0.01                       # pad_n of the same circuit read 10 mV apart
    with pytest.raises(lib.BenchError, match="pad_n"):
        ch.static_tables(pts, rec, 2.5)


def test_static_deck_records_the_stage_side_pads(tmp_path):
    """The plant's pads are tx_drv's, on the coils' stage side (drv_p, drv_n: what tx_sense
    reads), not the slice's ports beyond the coils and tx_esd."""
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    pts = ch.static_points(ch.DESIGN_CODES)[:8]
    text = ch.write_static_deck(tmp_path, Path("h.spice"), Path("n.spice"), c, pts,
                                channel_dc_ohm=(1.4, 1.3)).read_text()
    assert "wrdata char_static.txt v(xtx.drv_p) v(xtx.drv_n) v(rx_p) v(rx_n)\n" in text
    assert lib.slice_instance(lib.STAGE_CUT_NETS["drv"], "tx_slice_part").startswith("xtx ")
    part = (tmp_path / "tx_slice_drv.spice").read_text()
    assert "xdrv drv_p drv_n " in part and "xcoil drv_p cpad_p drv_n cpad_n " in part


def fake_static_tables():
    pts = ch.static_points(ch.DESIGN_CODES)
    return ch.static_tables(pts, synthetic_pads(pts), 2.5)


def test_plant_parameters_carry_both_pads_and_say_where_from():
    st = fake_static_tables()
    se = ch.Settle(wake_ns=90.0, code_ns=7.0, z_ns=80.0)
    cal = ch.Cal(rep_v=[2.0] * 32, ext_v=2.1, ladder_v=[0.925, 1.375, 1.825, 2.275])
    cmpf = ch.CmpFigures(decision_ns=0.5, decision_clk_to_d_ns=0.4, noise_pins_v_rms=2e-4,
                         noise_v_rms=2e-4 / ch.SENSE_GAIN_LEVEL, gain={600: 5.0, 1000: 6.0}, by_vcm={})
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    p, src = ch.plant_parameters(st, se, cal, 280.0, c, cmpf)
    for part in ("ref", "mc", "lc", "z"):
        assert p[f"pad_n_{part}_v"] == getattr(st, f"pad_n_{part}_v")
        assert p[f"pad_p_{part}_v"] == getattr(st, f"pad_p_{part}_v")
        assert "drv_n" in src[f"pad_n_{part}_v"] and "drv_p" in src[f"pad_p_{part}_v"]
    assert "sel 2 + k" in src["ladder_v"]
    assert "0.3 at a level read" in src["cmp_noise_v_rms"]
    from tl import plant
    assert set(p) == set(plant.FIELDS)                    # every field of the plant, no other


# ---------------------------------------------------------------- the calibration deck

def test_pad_stand_ins_at_each_level_s_target():
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    diffs = [a - b for a, b in (ch.pad_stand_in_v(c, L) for L in range(4))]
    assert diffs == pytest.approx([-0.45, -0.15, 0.15, 0.45])        # the targets at 2.5 V
    vp, vn = ch.pad_stand_in_v(c, 0)
    assert vp == pytest.approx(2.5 - 0.675) and vn == pytest.approx(2.5 - 0.225)   # level 0: pad_p lower
    assert [ch.cal_point_level(s) for s in (1, 2, 3, 4, 5)] == [0, 0, 1, 2, 3]
    # the sense deck's: both at the common value, level 0's read then a whole target from balance
    vp, vn = ch.pad_stand_in_v(c, None)
    assert vp == vn == pytest.approx(2.5 - 0.45)


def test_sense_deck_steps_level_0_s_read_from_its_whole_target(tmp_path):
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    text = ch.write_sense_deck(tmp_path, Path("h.spice"), Path("n.spice"), c).read_text()
    assert "Vpadp padpv 0 2.0500 " in text and "Vpadn padnv 0 2.0500 " in text
    assert "xzrep " not in text and "Vrep repv 0 " in text


def test_cal_deck_wires_tx_sense_by_its_ports_and_sets_the_pads_a_point(tmp_path):
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    text = ch.write_cal_deck(tmp_path, Path("h.spice"), Path("n.spice"), c).read_text()
    sense = [ln for ln in text.splitlines() if ln.startswith("xsense ")]
    assert len(sense) == 1
    ports = lib.subckt_ports("tx_sense")
    nets = dict(zip(ports, sense[0].split()[1:-1]))
    assert nets["pad_p"] == "pad_p" and nets["rep"] == "rep" and nets["vss"] == "0"
    if "pad_n" in ports:                                  # tx_sense of the differential read
        assert ports.index("pad_n") == ports.index("pad_p") + 1 and nets["pad_n"] == "pad_n"
    # the stand-ins: a source a pad, each taking the level of its point's read
    import re
    for side, k in (("p", 0), ("n", 1)):
        m = re.search(rf"^Bpad{side} pad{side}v 0 V = pwl\(v\(kidx\), ([^)]*)\)", text, re.M)
        vals = [float(x) for x in m.group(1).split(",")]
        xs, ys = np.array(vals[0::2]), np.array(vals[1::2])
        pts = ch.cal_points()
        got = np.interp(np.arange(len(pts)), xs, ys)
        want = [ch.pad_stand_in_v(c, ch.cal_point_level(sel))[k] for sel, _ in pts]
        assert got == pytest.approx(want)
        assert f"Rpad{side} pad{side}v pad_{side} 37.5" in text
    assert "Vpadp " not in text and "Vpadn " not in text


def test_cal_values_take_tap_k_from_its_own_select():
    pts = ch.cal_points()
    rec = np.zeros((len(pts), 6))
    for i, (sel, z) in enumerate(pts):
        rec[i] = [2.0 + 0.001 * z, 2.1, 0.9 + 0.01 * sel, 1.4 + 0.01 * sel, 1.8 + 0.01 * sel, 2.3 + 0.01 * sel]
    cal = ch.cal_values(rec)
    # tap k at sel 2 + k: t0 at sel 2, t1 at 3, t2 at 4, t3 at 5 (each select loads its taps otherwise)
    assert cal.ladder_v == pytest.approx([0.92, 1.43, 1.84, 2.35])
    assert cal.rep_v[31] == pytest.approx(2.031) and cal.ext_v == pytest.approx(2.1)


# ---------------------------------------------------------------- the noise's gain

def test_cmp_noise_is_referred_through_the_level_read_s_gain(tmp_path, monkeypatch):
    """noise at a - b = noise at the pins / 0.3 (the level read's gain), not / 0.4 (sel 1's)."""
    assert ch.SENSE_GAIN_LEVEL == 0.3 and ch.SENSE_GAIN_Z == 0.4
    monkeypatch.setattr(ch, "read_cmp_gain", lambda path: {v: 10.0 for v in ch.CMP_VCM_MV})
    f = np.linspace(ch.CMP_NOISE_F_START_HZ, ch.CMP_NOISE_F_STOP_HZ, 11)
    dens = {v: 1e-8 * (1 + k) for k, v in enumerate(ch.CMP_VCM_MV)}       # the worst at 1000 mV
    monkeypatch.setattr(ch, "read_noise_spectrum",
                        lambda path: (f, np.full(11, dens[int(path.stem.rsplit("_cm", 1)[1])])))
    monkeypatch.setattr(lib, "read_wrdata", lambda *a, **k: np.zeros((3, 7)))
    monkeypatch.setattr(ch, "cmp_decision", lambda *a, **k: ch.CmpDecision(4e-10, 1e-10, 5e-10))
    got = ch.cmp_figures(tmp_path, 1.2)
    pins = 4e-8 * np.sqrt(f[-1] - f[0]) / 10.0
    assert got.noise_pins_v_rms == pytest.approx(pins)
    assert got.noise_v_rms == pytest.approx(pins / 0.3)


def test_cmp_deck_drives_tx_cmp_from_tx_sense_s_output_resistance(tmp_path):
    # R_a || R_b || R_g of tx_sense's divider: 250 k || 750 k || 125 k = 75 kohm
    assert 1 / (1 / 250e3 + 1 / 750e3 + 1 / 125e3) == pytest.approx(ch.CMP_SOURCE_OHM)
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    text = ch.write_cmp_deck(tmp_path, Path("h.spice"), Path("n.spice"), c).read_text()
    assert "Rsp_p sp_p ip_p 75000 " in text and "Rsn_n sn_n in_n 75000" in text
