"""The link model's crosstalk term (tl/model.py, the aggressor lane) on couplings worked on paper.

The victim is the rectangular channel of tests/test_model.py: MSB cursor A = 200 mV and LSB
cursor A/2 three UI after the edge, so its far-end levels are 0, 100, 200, 300 mV (plus the
baseline) and every sub-eye is 100 mV alone. The aggressor's paths at the victim's far end are
rectangles too, given directly (coupling_from_pulses) or made from near-end pulses through a
transfer (coupling)."""
import math

import numpy as np
import pytest

from tl import model, prbs

P = 16                        # grid samples a UI
PRE = 2                       # UI of the window before each pulse's edge
WIN = 12                      # UI of the window in all
UI_S = 1 / 10.24e9
A = 0.200                     # victim's MSB cursor (V)
PERIOD = np.array(prbs.period_symbols())
K = model.AGGRESSOR_OFFSET_SYMBOLS
VICTIM = PERIOD[:640]                         # the lane's 640 symbols (PRBS13 from reset)
AGGRESSOR = np.roll(PERIOD, -K)[:640]         # the aggressor's: 2048 symbols (half the bit period) on
SKIP, COUNT = 16, 520
TWO_TAPS = {5: 6e-3, 6: -4e-3}   # the aggressor's MSB path at the victim's far end (V), UI after its edge


def rect(taps: dict) -> np.ndarray:
    """taps[k] (V) over UI k after the edge, 0 elsewhere."""
    p = np.zeros(WIN * P)
    for k, a in taps.items():
        p[(PRE + k) * P:(PRE + k + 1) * P] = a
    return p


def victim(mux_delay_ps=None, v3_extra=0.0, post=0.0) -> model.ModelParams:
    m, l = {3: A, 4: post}, {3: A / 2, 4: post / 2}
    sm, sl = A + post, A / 2 + post / 2
    base = -0.3
    return model.params_from_dict({
        "ui_s": UI_S, "points_per_ui": P, "pulse_pre_ui": PRE, "pulse_baseline_v": base,
        "pulse_v": {"m": rect(m).tolist(), "l": rect(l).tolist(), "tm": rect({}).tolist(), "tl": rect({}).tolist()},
        "pulse_near_v": {"m": rect({0: 0.4}).tolist(), "l": rect({0: 0.2}).tolist(),
                         "tm": rect({}).tolist(), "tl": rect({}).tolist()},
        "static_far_v": [base, base + sl, base + sm, base + sm + sl + v3_extra],
        "mux_main_delay_ps": mux_delay_ps or [[0, 0]] * 4, "mux_tap_delay_ps": [[0, 0]] * 4,
        "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0})


def taps_coupling(mp, m_taps: dict) -> model.Coupling:
    """The aggressor's MSB path m_taps, its LSB path half of each (as the victim's levels are
    binary-weighted); k_0 = (sum of the MSB taps) / A, so that the coupling's DC agrees with
    its pulses and nothing is left past the window."""
    pulses = {"m": rect(m_taps), "l": rect({k: v / 2 for k, v in m_taps.items()}),
              "tm": rect({}), "tl": rect({})}
    return model.coupling_from_pulses(mp, pulses, sum(m_taps.values()) / A, note="test")


def test_two_tap_coupling_by_hand():
    """The aggressor's MSB path +6 mV in UI 5 and -4 mV in UI 6 after its edge, its LSB path
    +3 mV and -2 mV: at the victim's cursor (UI 3 after its own edge) of symbol n the aggressor
    adds 6 m[n-2] + 3 l[n-2] - 4 m[n-3] - 2 l[n-3] = 3 A[n-2] - 2 A[n-3] mV (A the aggressor's
    level, 2 m + l). That spans +9 mV (A[n-2] = 3, A[n-3] = 0) to -6 mV (0, 3): 15 mV, so each
    sub-eye closes from 100 to 85 mV, and the peak distortion is 85 mV too (rows 3 x 3 and
    2 x 3 mV wide). The worst cases are in the lane's 520 compared symbols (checked first;
    with the taps 1 and 3 UI apart they are not: the period test covers every pair)."""
    mp = victim()
    cp = taps_coupling(mp, TWO_TAPS)
    s = np.arange(SKIP, SKIP + COUNT)
    a2, a3 = AGGRESSOR[s - 2], AGGRESSOR[s - 3]
    for i in range(3):
        assert np.any((VICTIM[s] == i + 1) & (a2 == 0) & (a3 == 3)), i
        assert np.any((VICTIM[s] == i) & (a2 == 3) & (a3 == 0)), i
    alone = model.subeyes_from_params(mp, VICTIM, SKIP, COUNT)
    both = model.xtalk_subeyes_from_params(mp, cp, VICTIM, AGGRESSOR, SKIP, COUNT)
    assert (alone.subeye0_v, alone.subeye1_v, alone.subeye2_v) == pytest.approx((0.100,) * 3, abs=1e-9)
    assert (both.subeye0_v, both.subeye1_v, both.subeye2_v) == pytest.approx((0.085,) * 3, abs=1e-9)
    assert both.latency_ui == alone.latency_ui == 3
    cursor = both.latency_ui + PRE
    phase_s = (P // 2) / P * UI_S
    assert model.peak_distortion(mp, phase_s, cursor) == pytest.approx([0.100] * 3, abs=1e-9)
    assert model.peak_distortion(mp, phase_s, cursor, cp) == pytest.approx([0.085] * 3, abs=1e-9)


def test_two_tap_coupling_over_the_period():
    """The same coupling over one whole period: 100 mV alone, 85 mV with it (every pair of
    levels occurs in PRBS13), a penalty of 15 mV in every slot alignment."""
    mp = victim()
    per = model.period_xtalk(mp, taps_coupling(mp, TWO_TAPS))
    assert per.alone.subeye_min_v == pytest.approx(0.100, abs=1e-9)
    assert per.with_aggressor.subeye_min_v == pytest.approx(0.085, abs=1e-9)
    assert per.penalty_v == pytest.approx(0.015, abs=1e-9)
    assert per.with_min_by_alignment_v == pytest.approx((0.085,) * 4, abs=1e-9)
    assert per.offset_symbols == 2048


def test_statistical_margin_with_the_coupling_is_the_peak_distortion_without_noise():
    """With no noise the ISI distribution's tails at SER 1e-6 are its extremes: 85 mV (the
    grid rounds each row by half a bin at most)."""
    mp = victim()
    cp = taps_coupling(mp, TWO_TAPS)
    st = model.statistical_margin(mp, (P // 2) / P * UI_S, 3 + PRE, 0.0, coupling=cp)
    assert st == pytest.approx([0.085] * 3, abs=4 * model.BIN_V)


def test_zero_aggressor_gives_the_victim_alone_to_the_printed_digit():
    """An aggressor of zero amplitude (every path 0, k_0 = 0) on a victim with a post-cursor,
    a compressed level 3 and mux delays: the same sub-eyes, latency and phase, to the bench's
    printed digits and exactly, and a period penalty of 0."""
    mp = victim(mux_delay_ps=[[1.5, -2.0], [0.5, 1.0], [-1.0, 0.0], [2.5, 0.5]], v3_extra=-0.004, post=0.02)
    zero = model.coupling_from_pulses(mp, {p: np.zeros(WIN * P) for p in model.PATHS}, 0.0)
    for held in (False, True):
        alone = model.subeyes_from_params(mp, VICTIM, SKIP, COUNT, held_mean=held)
        both = model.xtalk_subeyes_from_params(mp, zero, VICTIM, AGGRESSOR, SKIP, COUNT, held_mean=held)
        assert both == alone
        assert [f"{h * 1e3:.2f}" for h in (both.subeye0_v, both.subeye1_v, both.subeye2_v)] == \
            [f"{h * 1e3:.2f}" for h in (alone.subeye0_v, alone.subeye1_v, alone.subeye2_v)]
    assert np.array_equal(model.xtalk_waveform(mp, zero, VICTIM, AGGRESSOR), model.waveform(mp, VICTIM))
    assert model.period_xtalk(mp, zero).penalty_v == 0.0


@pytest.mark.parametrize("order", ["victim_first", "swapped"])
def test_unequal_streams_in_both_orders(order):
    """Victim and aggressor send unequal streams; a coupling of -8 mV (MSB) and -4 mV (LSB) in
    UI 4 adds -4 A[n-1] mV at the victim's cursor of symbol n, A the aggressor's level. With
    the streams in either order, the far end at the sampling instants is the victim's level
    (100 mV a level) plus that, by hand, and each order's sub-eyes are those of its own
    samples: a model that took the victim's stream for the aggressor's, or the next symbol
    for the previous one, or the coupling's sign the other way, fails."""
    vic, agg = (VICTIM, AGGRESSOR) if order == "victim_first" else (AGGRESSOR, VICTIM)
    assert not np.array_equal(vic, agg)
    mp = victim()
    cp = taps_coupling(mp, {4: -8e-3})
    v = model.xtalk_waveform(mp, cp, vic, agg)
    n = np.arange(1, vic.size)
    mid = (n + 3) * P + P // 2                              # the victim's cursor of symbol n
    by_hand = -0.3 + 0.100 * vic[n] + cp.dc_ratio * -0.3 - 0.004 * agg[n - 1]
    assert v[mid] == pytest.approx(by_hand, abs=1e-12)
    s = np.arange(SKIP, SKIP + COUNT)
    x = -0.3 + 0.100 * vic[s] - 0.004 * agg[s - 1]
    hand = [x[vic[s] == i + 1].min() - x[vic[s] == i].max() for i in range(3)]
    se = model.xtalk_subeyes_from_params(mp, cp, vic, agg, SKIP, COUNT)
    assert [se.subeye0_v, se.subeye1_v, se.subeye2_v] == pytest.approx(hand, abs=1e-9)
    assert min(hand) == pytest.approx(0.100 - 0.012, abs=1e-9)


def test_near_end_pulses_through_a_delay_and_a_gain():
    """X(f) = g exp(-j 2 pi f D), D = 3 UI: each aggressor path is its near-end pulse times g,
    3 UI later (D on the grid), and k_0 = g / T(0)."""
    mp = victim()
    g, d_s = 0.03, 3 * UI_S
    cp = model.coupling(mp, lambda f: g * np.exp(-2j * np.pi * f * d_s), t_dc=0.8)
    assert cp.path.pulse_v["m"] == pytest.approx(g * rect({3: 0.4}), abs=1e-12)
    assert cp.path.pulse_v["l"] == pytest.approx(g * rect({3: 0.2}), abs=1e-12)
    assert np.max(np.abs(cp.path.pulse_v["tm"])) < 1e-15
    assert cp.dc_ratio == pytest.approx(g / 0.8, rel=1e-12)


def test_the_tails_of_a_coupling_whose_dc_is_its_pulses_are_zero():
    mp = victim()
    assert model.tail_beyond_window(taps_coupling(mp, TWO_TAPS).path) == pytest.approx((0.0, 0.0), abs=1e-15)


def test_no_near_end_pulses_fails():
    d = victim()
    old = model.ModelParams(**{**d.__dict__, "near_pulse_v": None})
    with pytest.raises(model.ModelError, match="no near-end pulses"):
        model.coupling(old, lambda f: np.ones_like(f, dtype=complex), 1.0)


@pytest.mark.parametrize("x_of_f, words", [
    (lambda f: np.ones(3, dtype=complex), "values"),                 # the wrong number of bins
    (lambda f: np.full(f.shape, np.nan, dtype=complex), "not finite"),
])
def test_a_garbled_transfer_fails(x_of_f, words):
    with pytest.raises(model.ModelError, match=words):
        model.coupling(victim(), x_of_f, 1.0)


@pytest.mark.parametrize("t_dc", [0.0, -1.0, float("nan"), "1"])
def test_a_bad_through_at_dc_fails(t_dc):
    with pytest.raises(model.ModelError, match="T\\(0\\)"):
        model.coupling(victim(), lambda f: np.ones_like(f, dtype=complex), t_dc)


def test_streams_of_unequal_length_fail():
    mp = victim()
    with pytest.raises(model.ModelError, match="aligned"):
        model.xtalk_waveform(mp, taps_coupling(mp, {4: 1e-3}), VICTIM, AGGRESSOR[:-1])


def test_garbled_near_end_pulses_fail():
    d = {"ui_s": UI_S, "points_per_ui": P, "pulse_pre_ui": PRE, "pulse_baseline_v": 0.0,
         "pulse_v": {p: rect({3: 0.1}).tolist() for p in model.PATHS},
         "static_far_v": [0, 0.1, 0.2, 0.3], "mux_main_delay_ps": [[0, 0]] * 4,
         "mux_tap_delay_ps": [[0, 0]] * 4, "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0}
    assert model.params_from_dict(d).near_pulse_v is None
    for bad in ({"m": [0.0] * 5}, {p: rect({}).tolist()[:-1] for p in model.PATHS}, "pulses"):
        with pytest.raises(model.ModelError, match="pulse_near_v"):
            model.params_from_dict({**d, "pulse_near_v": bad})


def test_characterisation_keeps_the_near_end_pulses():
    """benches/characterise.py's near_end_pulses on a made-up pulse record (t, far end, near
    end): each path's one-UI near-end pulse of 0.4, 0.2, 0.1, 0.05 V on a 0.01 V baseline comes
    back as that rectangle on the model's grid, PULSE_PRE_UI after the window's start, the
    baseline taken out; tl.model reads it as near_pulse_v. A record with no near-end column fails."""
    from benches import characterise as ch
    starts = ch.pulse_times(1e-9)
    t = np.arange(0, starts["tl"] + (ch.PULSE_LEN_UI + 2) * ch.UI_S, ch.UI_S / 256)
    near = np.full(t.size, 0.01)
    for p, a in zip(ch.PATHS, (0.4, 0.2, 0.1, 0.05)):
        near[(t >= starts[p]) & (t < starts[p] + ch.UI_S)] += a
    data = np.column_stack([t, np.zeros(t.size), near])
    got = ch.near_end_pulses(data, starts, 1e-9)
    assert got["baseline_v"] == pytest.approx(0.01, abs=1e-12)
    P_ = ch.POINTS_PER_UI
    for p, a in zip(ch.PATHS, (0.4, 0.2, 0.1, 0.05)):
        q = np.asarray(got[p])
        assert q.size == (ch.PULSE_PRE_UI + ch.PULSE_LEN_UI) * P_
        inside = q[ch.PULSE_PRE_UI * P_ + 2:(ch.PULSE_PRE_UI + 1) * P_ - 2]
        assert inside == pytest.approx(a, abs=1e-12)
        assert np.max(np.abs(q[:ch.PULSE_PRE_UI * P_ - 1])) < 1e-12
        assert np.max(np.abs(q[(ch.PULSE_PRE_UI + 1) * P_ + 1:])) < 1e-12
    far = {p: [0.0] * q.size for p in ch.PATHS}
    mp = model.params_from_dict({"ui_s": ch.UI_S, "points_per_ui": P_, "pulse_pre_ui": ch.PULSE_PRE_UI,
                                 "pulse_baseline_v": 0.0, "pulse_v": far,
                                 "pulse_near_v": {p: got[p] for p in ch.PATHS},
                                 "static_far_v": [0, 0.1, 0.2, 0.3], "mux_main_delay_ps": [[0, 0]] * 4,
                                 "mux_tap_delay_ps": [[0, 0]] * 4, "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0})
    assert mp.near_pulse_v["m"] == pytest.approx(got["m"], abs=0)
    with pytest.raises(ch.BenchError, match="near-end column"):
        ch.near_end_pulses(data[:, :2], starts, 1e-9)


# ---------------------------------------------------------------- X(f) from tl.channel's coupled network

F_CHECK = np.array([1e8, 1e9, 5.12e9, 10e9, 20e9])


def test_admittance_with_every_port_matched_gives_the_channels_sdd():
    """Every port 50 ohm to ground and a pair driven by +-1 V emfs through its 50 ohm (an
    incident differential wave of 1 V): the differential voltages are tl.channel's own SDD21,
    FEXT and NEXT, so Y and the port numbering are those of coupled_s."""
    from tl import channel
    par = channel.load_params(model.Path(model.__file__).resolve().parents[1] / "channel/params.toml")
    f, y = model.coupled_admittance(F_CHECK, par)
    load = np.broadcast_to(np.eye(8) / 50.0, y.shape)
    ct = channel.coupled_transfers(f, par)
    for pair, want in ((0, {4: ct.sdd21}), (2, {4: ct.fext, 0: ct.next})):
        i = np.zeros((f.size, 8), dtype=complex)
        i[:, pair], i[:, pair + 1] = 1 / 50.0, -1 / 50.0
        v = np.linalg.solve(y + load, i[..., None])[..., 0]
        for port, sdd in want.items():
            assert v[:, port] - v[:, port + 1] == pytest.approx(sdd, rel=1e-9)


def test_uncoupled_channel_gives_no_crosstalk_and_the_lanes_thru():
    """Coupling set to 0: X = 0 both ways, and the thru is the uncoupled channel's, a side
    1 / (A + B (1 / 50 ohm + j w 200 fF)) (the receiver's 100 ohm between the sides is 50 ohm a
    side to the pair's midpoint)."""
    import dataclasses
    from tl import channel
    par = channel.load_params(model.Path(model.__file__).resolve().parents[1] / "channel/params.toml")
    zero = dataclasses.replace(par, coupling=dataclasses.replace(par.coupling, lm_over_l=0.0, cm_over_c=0.0))
    t = model.channel_coupling_transfers(F_CHECK, zero)
    assert np.max(np.abs(t.x_loaded)) < 1e-12 and np.max(np.abs(t.x_held)) < 1e-12
    abcd = channel.model_abcd(F_CHECK, zero)
    side = 1 / (abcd[:, 0, 0] + abcd[:, 0, 1] * (1 / 50.0 + 2j * np.pi * F_CHECK * 200e-15))
    assert t.thru == pytest.approx(side, rel=1e-9)


def test_the_project_coupling_at_nyquist():
    """At 5.12 GHz the model's X is within 1 dB of the channel's -30 dB FEXT (its ports are not
    all matched), the NEXT path (x_loaded - x_held) at least 15 dB under it, and the
    coupling's pulse reaches the victim's far end with the thru's delay, about 7 UI (peak 6 to
    8 UI after the aggressor's edge), at 2 to 5 % of the 0.4 V near-end pulse (3.1 % when
    written: FEXT's -30 dB on the pulse's spectrum)."""
    t = model.channel_coupling_transfers([5.12e9])
    db = lambda x: float(20 * np.log10(np.abs(x[0])))
    assert -31.0 < db(t.x_loaded) < -29.0
    assert db(t.next_path) < db(t.x_loaded) - 15.0
    assert np.all(np.abs(t.x_loaded) < 1) and np.all(np.abs(t.thru) < 1)
    cp = model.channel_coupling(victim())
    c = cp.path.pulse_v["m"]
    assert 6.0 <= np.argmax(np.abs(c)) / P - PRE <= 8.0
    assert 0.02 * 0.4 < np.max(np.abs(c)) < 0.05 * 0.4
    assert abs(cp.dc_ratio) < 1e-9


def test_the_two_lane_benches_entry(tmp_path):
    """predict_xtalk_subeyes on a parameter file: the victim alone and with the paper coupling
    (given as X(f) = g exp(-j 2 pi f 4 UI) on near-end pulses, so c_X = g q_X 4 UI later: the
    MSB's 0.4 V near pulse gives 0.4 g in UI 4 after the aggressor's edge, on the victim's
    cursor of the symbol after, as the victim's cursor is UI 3 after its edge) and its penalty;
    with g = 0.02 that is 8 mV at A[n-1], the LSB 4 mV: the aggressor adds 4 A[n-1] mV, 12 mV
    of spread, sub-eyes 88 mV (the extremes meet in the compared symbols: checked first). T(0) = 0.5 (the victim's
    near-end MSB pulse of 0.4 V against its far-end 0.2 V), so k_0 = g / T(0) = 0.04 agrees
    with the pulses and nothing is left past the window."""
    import json
    mp = victim()
    d = {"ui_s": UI_S, "points_per_ui": P, "pulse_pre_ui": PRE, "pulse_baseline_v": mp.baseline_v,
         "pulse_v": {p: mp.pulse_v[p].tolist() for p in model.PATHS},
         "pulse_near_v": {p: mp.near_pulse_v[p].tolist() for p in model.PATHS},
         "static_far_v": list(mp.static_far_v), "mux_main_delay_ps": [[0, 0]] * 4,
         "mux_tap_delay_ps": [[0, 0]] * 4, "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0}
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(d))
    s = np.arange(SKIP, SKIP + COUNT)
    for i in range(3):
        assert np.any((VICTIM[s] == i + 1) & (AGGRESSOR[s - 1] == 0)), i
        assert np.any((VICTIM[s] == i) & (AGGRESSOR[s - 1] == 3)), i
    g = 0.02
    pr = model.predict_xtalk_subeyes(path, VICTIM, AGGRESSOR, SKIP, COUNT, held_mean=True,
                                     x_of_f=lambda f: g * np.exp(-2j * np.pi * f * 4 * UI_S), t_dc=0.5)
    assert pr.alone.subeye_min_v == pytest.approx(0.100, abs=1e-9)
    h = (pr.with_aggressor.subeye0_v, pr.with_aggressor.subeye1_v, pr.with_aggressor.subeye2_v)
    assert h == pytest.approx((0.088,) * 3, abs=1e-6)
    assert pr.penalty_v == pytest.approx(0.012, abs=1e-6)
    assert model.error_pct(pr.with_aggressor, [0.088, 0.080, 0.088]) == pytest.approx(10.0, abs=1e-3)
    with pytest.raises(model.ModelError, match="no model parameter file"):
        model.predict_xtalk_subeyes(tmp_path / "none.json", VICTIM, AGGRESSOR, SKIP, COUNT)


def test_model_bench_aggressor_is_the_period_2048_symbols_on_and_fails_without_near_pulses():
    """benches/model.py: the aggressor's symbols are the victim's PRBS13 2048 symbols on, as
    many as the lane's; a parameter file without near-end pulses stops the crosstalk term."""
    from benches import model as bench
    lane = bench.lane_symbols()
    agg = bench.aggressor_symbols()
    assert agg.shape == lane.shape
    assert np.array_equal(lane, PERIOD[:lane.size])
    assert np.array_equal(agg, np.roll(PERIOD, -2048)[:lane.size])
    old = model.ModelParams(**{**victim().__dict__, "near_pulse_v": None})
    with pytest.raises(model.ModelError, match="no near-end pulses"):
        bench.xtalk_figures(old)
