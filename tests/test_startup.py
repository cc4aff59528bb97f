"""The whole-slice start-up (benches/startup.py): its ramps, hold lines, package aid, channel
.ic and the latch check, on signals and netlists whose answers are known."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import lib, startup
from benches.lib import ROOT, UI_S, BenchError, Corner
from tl import prbs


# ---------------------------------------------------------------- ramps

def test_ramp_is_a_raised_cosine_from_0_to_1():
    pts = startup.ramp_points(2e-9, 4)
    assert [t for t, _ in pts] == pytest.approx([0, 0.5e-9, 1e-9, 1.5e-9, 2e-9])
    # 0.5 - 0.5 cos(pi k / 4)
    assert [r for _, r in pts] == pytest.approx([0, 0.1464466, 0.5, 0.8535534, 1.0], abs=1e-6)
    assert startup.ramp_value(5e-9, pts) == 1.0
    with pytest.raises(BenchError):
        startup.ramp_points(0.0, 4)


def test_ramped_points_scale_within_the_ramp_only():
    ramp = startup.ramp_points(2e-9, 2)            # 0, 0.5, 1 at 0, 1, 2 ns
    pts = [(0.0, 1.2), (3e-9, 1.2), (3.1e-9, 0.0)]
    out = startup.ramped_points(pts, ramp)
    assert out == [(0.0, 0.0), (1e-9, pytest.approx(0.6)), (2e-9, pytest.approx(1.2)),
                   (3e-9, 1.2), (3.1e-9, 0.0)]
    # an edge inside the ramp: its value scaled at the edge's own corner
    out = startup.ramped_points([(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.0)], ramp)
    assert dict(out)[1.1e-9] == pytest.approx(1.0 * 0.55)
    assert dict(out)[1e-9] == pytest.approx(0.5 * 0.5)
    with pytest.raises(BenchError):
        startup.ramped_points([(1e-12, 1.0)], ramp)


# ---------------------------------------------------------------- hold lines

def fake_targets():
    nodes = startup.BIAS_HOLD_NODES
    v = {n: 0.5 + 0.01 * k for k, n in enumerate(nodes)}
    s_cc = {n: (1.0 if n == "xbias.pz" else 0.0) for n in nodes}
    s_dd = {n: (0.95 if n == "xbias.pg" else 0.05) for n in nodes}
    return startup.Targets(v_op=v, s_vcc=s_cc, s_vdd=s_dd, pads_v={"pad_p": 1.98, "pad_n": 1.97},
                           vcc=2.5, vdd=1.2, cpu_s=0.0)


def target_of(line: str, r: float, vcc: float, vdd: float, vss: float = 0.0) -> float:
    """The target of a hold line at ramp r and die supplies vcc, vdd (its expression evaluated)."""
    expr = line.split("-(", 1)[1].rsplit("))", 1)[0]
    values = {"su_ramp": r, "vcc_ip": vcc, "vdd_ip": vdd, "vss_ip": vss}
    expr = re.sub(r"v\(([^)]*)\)", lambda m: repr(values[m.group(1)]), expr)
    return eval(expr, {})


def test_hold_lines_reach_the_operating_point_and_follow_the_die_supplies():
    tg = fake_targets()
    lines = startup.hold_lines("xag", tg, "vss_ip", "vcc_ip", "vdd_ip")
    holds = [ln for ln in lines if ln.startswith("Bsu_")]
    assert len(holds) == len(startup.BIAS_HOLD_NODES) + len(startup.RAIL_HOLD_NODES)
    pg = next(ln for ln in holds if ln.startswith("Bsu_xag_xbias_pg "))
    assert pg.split()[1:3] == ["xag.xbias.pg", "vss_ip"]
    assert f"{startup.HOLD_G_S:g}*v(su_hold)*" in pg
    v_pg = tg.v_op["xbias.pg"]
    # at the corner's supplies after the ramp: the operating point
    assert target_of(pg, 1.0, 2.5, 1.2) == pytest.approx(v_pg)
    # vdd 5 mV low at the die: pg follows by its slope 0.95
    assert target_of(pg, 1.0, 2.5, 1.195) == pytest.approx(v_pg - 0.95 * 0.005)
    # the die's vss 3 mV up: the whole target with it (v(node) - v(vss) is held)
    assert target_of(pg, 1.0, 2.503, 1.203, 0.003) == pytest.approx(v_pg)
    # half way up an ideal ramp: half the operating point
    assert target_of(pg, 0.5, 1.25, 0.6) == pytest.approx(0.5 * v_pg)
    pz = next(ln for ln in holds if ln.startswith("Bsu_xag_xbias_pz "))
    assert target_of(pz, 1.0, 2.49, 1.2) == pytest.approx(tg.v_op["xbias.pz"] - 0.01 - 0.05 * 0)
    cmp = next(ln for ln in holds if ln.startswith("Bsu_xag_cmp_out_n "))
    assert "(v(vdd_ip)-v(vss_ip))" in cmp


def test_control_lines_release_to_zero():
    lines = startup.control_lines(package=True)
    hold = next(ln for ln in lines if ln.startswith("Vsu_hold "))
    a, b = startup.BIAS_RELEASE_S
    assert f"PWL(0 1 {a * 1e12:.3f}p 1 {b * 1e12:.3f}p 0)" in hold
    pkg = next(ln for ln in lines if ln.startswith("Vsu_pkg "))
    a, b = startup.PACKAGE_RELEASE_S
    k, r = startup.PACKAGE_AID_RAMP_SCALE, startup.RAMP_S
    assert (f"PWL(0 {k:g} {r * 1e12:.3f}p {k:g} {(r + 1e-9) * 1e12:.3f}p 1 {a * 1e12:.3f}p 1 "
            f"{b * 1e12:.3f}p 0)") in pkg
    # every aid is zero before the bias holds' and the package's release ends
    assert startup.RAMP_S + 1e-9 <= a and startup.BIAS_RELEASE_S[1] <= b
    assert not any(ln.startswith("Vsu_pkg ") for ln in startup.control_lines(package=False))
    assert startup.released_by_s(True) == max(startup.BIAS_RELEASE_S[1], startup.PACKAGE_RELEASE_S[1])
    assert startup.released_by_s(False) == startup.BIAS_RELEASE_S[1]


def test_package_aid_across_each_inductor():
    lines = [ln for ln in startup.package_aid_lines("xpkg", lib.PACKAGE_PORT_NETS) if ln.startswith("B")]
    nodes = sorted(tuple(ln.split()[1:3]) for ln in lines)
    assert nodes == [("xpkg.vcc_m", "vcc_ip"), ("xpkg.vdd_m", "vdd_ip"), ("xpkg.vss_m", "vss_ip")]
    for ln in lines:
        assert f"I = {startup.PACKAGE_AID_G_S:g}*v(su_pkg)*" in ln
    with pytest.raises(BenchError):
        startup.package_aid_lines("xpkg", lib.PACKAGE_PORT_NETS[:5])


# ---------------------------------------------------------------- channel .ic

def test_channel_ic_every_capacitor_node_at_its_side():
    lines = startup.channel_ic_lines("xch", ROOT / "channel/channel.spice", "channel",
                                     {"p": 1.9, "n": 2.1}, {"rx_p": 1.9, "rx_n": 2.1})
    ic = {}
    for ln in lines:
        if ln.startswith(".ic"):
            for w in ln.split()[1:]:
                k, v = w.split("=")
                ic[k[2:-1]] = float(v)
    text = (ROOT / "channel/channel.spice").read_text()
    cd_nodes = {ln.split()[1] for ln in text.splitlines() if ln.startswith("cd")}
    assert len(cd_nodes) == 336                     # 21 shunts x 8 dielectric branches x 2 sides
    for n in cd_nodes:
        assert ic[f"xch.{n}"] == (1.9 if n.startswith("p") else 2.1)
    assert ic["rx_p"] == 1.9 and ic["rx_n"] == 2.1
    assert not any(k in ic for k in ("xch.in_p", "xch.out_n", "xch.0"))


def test_channel_ic_unknown_trace_fails(tmp_path):
    net = tmp_path / "ch.spice"
    net.write_text(".subckt ch a b\nr1 a q1 1\nc1 q1 0 1p\nr2 b z1 1\nc2 z1 0 1p\n.ends ch\n")
    assert len(startup.channel_ic_lines("xc", net, "ch", {"q": 1.0, "z": 2.0}, {})) == 2
    with pytest.raises(BenchError):
        startup.channel_ic_lines("xc", net, "ch", {"q": 1.0}, {})


# ---------------------------------------------------------------- the bias deck's parts

def test_diode_loads_as_many_as_the_slice_holds(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / f"blocks/{b}.spice").read_text()
                               for b in ("tx_c2c", "tx_ckbuf", "tx_latch", "tx_sel4", "tx_zrep")))
    lines = [ln for ln in startup.diode_load_lines(cells) if ln.startswith("xsu_")]
    m = {ln.split()[0]: (ln.split()[1:3], int(ln.split("m=")[-1])) for ln in lines}
    # 8 converters, 2 clock buffers, 4 muxes of 8 latches and a tx_sel4, one tx_zrep (m=2)
    assert m == {"xsu_ib_c2c_tx_c2c_0": (["ib_c2c", "ib_c2c"], 8),
                 "xsu_ib_ck_tx_ckbuf_0": (["ib_ck", "ib_ck"], 2),
                 "xsu_ib_mux_tx_latch_0": (["ib_mux", "ib_mux"], 32),
                 "xsu_ib_mux_tx_sel4_0": (["ib_mux", "ib_mux"], 4),
                 "xsu_ib_zr_tx_zrep_0": (["ib_zr", "ib_zr"], 2)}
    for ln in lines:
        assert ln.split()[3:5] == ["0", "0"]        # source and bulk on the deck's vss


def test_reference_devices_missing_fails(tmp_path):
    net = tmp_path / "c.spice"
    net.write_text(".subckt blk ib vss\nxm1 ib a vss vss sg13_lv_nmos w=1u l=1u\n.ends blk\n")
    with pytest.raises(BenchError):
        startup.reference_devices(startup._statements(net), "blk")
    with pytest.raises(BenchError):
        startup.reference_devices(startup._statements(net), "other")


def test_targets_from_records_slopes_and_missing_nodes():
    c = Corner("tt", 1.2, 2.5, 27)

    def rec(dv_cc, dv_dd):
        out = {"pad_p": 1.98, "pad_n": 1.97}
        for k, n in enumerate(startup.BIAS_HOLD_NODES):
            key = n if n in lib.STAGE_CUT_NETS["drv"] else f"xtx.{n}"
            out[key] = 0.4 + 0.01 * k + 0.9 * dv_dd + 0.3 * dv_cc
        return out
    step = startup.SUPPLY_STEP_V
    tg = startup.targets_from_records(rec(0, 0), rec(step, 0), rec(0, step), c)
    assert tg.s_vdd["xbias.pg"] == pytest.approx(0.9)
    assert tg.s_vcc["ib_mux"] == pytest.approx(0.3)
    assert tg.v_op["iref_i"] == pytest.approx(0.4)
    assert tg.pads_v == {"pad_p": 1.98, "pad_n": 1.97}
    bad = rec(0, 0)
    del bad["ib_mux"]
    with pytest.raises(BenchError):
        startup.targets_from_records(bad, rec(step, 0), rec(0, step), c)
    bad = rec(0, 0)
    bad["xtx.xbias.pg"] = float("nan")
    with pytest.raises(BenchError):
        startup.targets_from_records(bad, rec(step, 0), rec(0, step), c)


# ---------------------------------------------------------------- the latch check

T_FIRST = 2 * UI_S + 1.25 * UI_S
T_CI = 3.0 * UI_S                     # ci's first edge at the bench pins
SENT = np.array(prbs.symbols_from_words(prbs.words(4)))   # 256 symbols from the reset state
T_CHECK = T_FIRST + 80 * UI_S


def latch_wave(t, name: str, swing: float, latency: int, sign: int = 1) -> np.ndarray:
    """A latch's differential output that holds its stream's bit of period n - latency (n the
    period of its hold phase, as latch_states counts it) at +-swing through its hold phase, and
    0 V through the other half of the quarter-rate period (its transparent half, where a real
    latch moves to its next bit)."""
    mux, latch = name.split(".")[-2:]
    plane, late = startup.MUX_STREAMS[mux]
    j, h0 = startup.LATCH_HOLD[latch]
    h0 += late
    bits = ((SENT >> 1) & 1 if plane == "m" else SENT & 1)[j::4]
    t_mux = T_CI + lib.CKBUF_DELAY_S
    y = np.zeros_like(t)
    phase = (t - t_mux) / UI_S - h0
    k = np.floor(phase / 4)
    in_hold = (phase - 4 * k) < 2
    a = t_mux + (4 * k + h0 + 0.5) * UI_S
    n = np.floor((a - T_FIRST) / (4 * UI_S)).astype(int) - latency
    ok = in_hold & (n >= 0)
    y[ok] = sign * swing * (2 * bits[n[ok]] - 1)
    return y


T = np.arange(0, T_CHECK + 10 * UI_S, UI_S / 64)
NAMES = startup.latch_names("xtx")


def judge(diffs):
    return startup.latch_states(T, diffs, SENT, T_CI, T_CHECK, T_FIRST, 0.1)


def test_latches_that_follow_their_streams_are_definite():
    diffs = {n: latch_wave(T, n, 0.3, 1) for n in NAMES}
    states = judge(diffs)
    assert len(states) == 32
    for s in states:
        assert s.definite and s.shift == 1
        assert s.min_mean_abs_v == pytest.approx(0.3, rel=1e-9)   # a factor of 2 would show
    # every stream toggles over the eight periods read (else "stuck" could not be seen)
    assert all(s.toggles for s in states)


def test_swing_below_the_limit_fails_and_at_half_passes():
    diffs = {n: latch_wave(T, n, 0.3, 0) for n in NAMES}
    diffs[NAMES[5]] = latch_wave(T, NAMES[5], 0.15, 0)
    diffs[NAMES[9]] = latch_wave(T, NAMES[9], 0.05, 0)
    states = {s.name: s for s in judge(diffs)}
    assert states[NAMES[5]].definite and states[NAMES[5]].min_mean_abs_v == pytest.approx(0.15)
    assert not states[NAMES[9]].definite and states[NAMES[9]].min_mean_abs_v == pytest.approx(0.05)
    assert states[NAMES[9]].shift == 0             # it follows, but too weakly


def test_balanced_stuck_and_swapped_latches_fail():
    diffs = {n: latch_wave(T, n, 0.3, 0) for n in NAMES}
    diffs[NAMES[0]] = np.zeros_like(T)                         # balanced
    diffs[NAMES[1]] = np.full_like(T, 0.3)                     # stuck high
    diffs[NAMES[2]] = latch_wave(T, NAMES[2], 0.3, 0, sign=-1)  # its sides swapped
    states = {s.name: s for s in judge(diffs)}
    assert states[NAMES[0]].min_mean_abs_v == 0.0 and not states[NAMES[0]].definite
    assert states[NAMES[1]].min_mean_abs_v == pytest.approx(0.3)
    assert states[NAMES[1]].shift is None and not states[NAMES[1]].definite
    assert states[NAMES[2]].shift is None and not states[NAMES[2]].definite
    assert sum(s.definite for s in states.values()) == 29


def test_the_hold_phase_is_read_not_the_transparent_half():
    # 0 V through the transparent half (latch_wave) does not count; 0 V in the hold phase's
    # middle UI of one period does
    diffs = {n: latch_wave(T, n, 0.3, 0) for n in NAMES}
    n = NAMES[3]
    states = {s.name: s for s in judge(diffs)}
    assert states[n].min_mean_abs_v == pytest.approx(0.3)
    mux, latch = n.split(".")[-2:]
    h0 = startup.LATCH_HOLD[latch][1] + startup.MUX_STREAMS[mux][1]
    t_mux = T_CI + lib.CKBUF_DELAY_S
    k_last = math.floor((T_CHECK - t_mux - (h0 + 1.5) * UI_S) / (4 * UI_S))
    a = t_mux + (4 * (k_last - 2) + h0 + 0.5) * UI_S
    y = diffs[n].copy()
    y[(T >= a) & (T <= a + UI_S)] = 0.0
    diffs[n] = y
    states = {s.name: s for s in judge(diffs)}
    assert states[n].min_mean_abs_v < 0.01 and not states[n].definite


def test_worst_latch_in_both_orders():
    a = startup.LatchState("xtx.xmuxm.p0", 0.20, 0, True, True)
    b = startup.LatchState("xtx.xmuxm.p1", 0.12, 0, True, True)
    assert startup.worst_latch([a, b]) is b and startup.worst_latch([b, a]) is b
    c = startup.LatchState("xtx.xmuxm.p2", 0.30, None, True, False)   # follows nothing: worst
    assert startup.worst_latch([a, c, b]) is c and startup.worst_latch([c, b, a]) is c
    with pytest.raises(BenchError):
        startup.worst_latch([])


def test_latch_record_missing_short_or_garbled_fails():
    diffs = {n: latch_wave(T, n, 0.3, 0) for n in NAMES}
    bad = dict(diffs)
    bad[NAMES[4]] = bad[NAMES[4]][:-5]
    with pytest.raises(BenchError):
        judge(bad)
    bad = dict(diffs)
    bad[NAMES[4]] = bad[NAMES[4]].copy()
    bad[NAMES[4]][100] = np.nan
    with pytest.raises(BenchError):
        judge(bad)
    with pytest.raises(BenchError):      # the record ends before the first compared symbol
        startup.latch_states(T[T < T_CHECK - UI_S], {n: d[T < T_CHECK - UI_S] for n, d in diffs.items()},
                             SENT, T_CI, T_CHECK, T_FIRST, 0.1)
    with pytest.raises(BenchError):      # not a mux latch
        startup.latch_states(T, {"xtx.xmuxm.q9": diffs[NAMES[0]]}, SENT, T_CI, T_CHECK, T_FIRST, 0.1)


def test_the_whole_slice_skip_and_words():
    # a multiple of 4 (tl/model.py: the compared window starts in mux slot 0), after every
    # start-up aid is zero, and the words hold the skip, the compared symbols, half the latency
    # search and the lane's stop margin
    from benches import lane
    assert lib.SLICE_SKIP_SYMBOLS % 4 == 0
    assert lib.SLICE_SKIP_SYMBOLS % 32 == lib.SKIP_SYMBOLS % 32   # the same tx_sel8 inputs
    t_first = 2 * UI_S + lane.STREAM_LEAD_UI * UI_S
    assert t_first + lib.SLICE_SKIP_SYMBOLS * UI_S > startup.released_by_s(package=True)
    need = lib.SLICE_SKIP_SYMBOLS + lib.COMPARE_SYMBOLS + lib.MAX_LATENCY_UI // 2 + lane.STOP_MARGIN_UI
    assert 64 * lib.SLICE_WORDS >= need > 64 * (lib.SLICE_WORDS - 1)
