"""The two-lane bench's own parts (benches/xtalk.py): the aggressor's nets, the far end summed over
the four pads' columns, the supplies' peak to peak, the penalty, and the package's lines."""

import numpy as np
import pytest

from benches import lib, xtalk
from benches.lib import BenchError, UI_S


def test_aggressor_lines_rename_and_share():
    victim = ["* --- bench sources", "Vbvdd bvdd 0 1.2", "Vcki_p cki_sp 0 PULSE(1 2 3)",
              "Rcki_p cki_sp cki_p 50", "Vm0 m0_s 0 PWL(0 0 1n 1.2)", "Rm0 m0_s m0 200",
              "Iref bvdd iref 100u", "Rext vcc_ip ext 2000 $ note"]
    aggressor = list(victim)
    aggressor[4] = "Vm0 m0_s 0 PWL(0 1.2 1n 0)"          # its own data
    out = xtalk.aggressor_lines(aggressor, victim)
    assert out == ["* --- aggressor: bench sources", "Rag_cki_p cki_sp ag_cki_p 50",
                   "Vag_m0 ag_m0_s 0 PWL(0 1.2 1n 0)", "Rag_m0 ag_m0_s ag_m0 200",
                   "Iag_ref bvdd ag_iref 100u", "Rag_ext vcc_ip ag_ext 2000 $ note"]


def test_aggressor_lines_refuse_a_different_shared_source_and_an_unknown_element():
    with pytest.raises(BenchError, match="differs"):
        xtalk.aggressor_lines(["Vcki_p cki_sp 0 PULSE(1 2 4)"], ["Vcki_p cki_sp 0 PULSE(1 2 3)"])
    with pytest.raises(BenchError, match="cannot take"):
        xtalk.aggressor_lines(["xbuf a b buf"], [])
    with pytest.raises(BenchError, match="cannot take"):
        xtalk.aggressor_lines(["Gx a 0 b"], [])       # four nodes needed


def test_column_sources():
    src = dict(xtalk.column_sources("ag_pad_p"))
    assert src == {"pad_p": 0.0, "pad_n": 0.0, "ag_pad_p": 1.0, "ag_pad_n": 0.0}
    with pytest.raises(BenchError):
        xtalk.column_sources("rx_p")


def test_pad_sources_of_the_lane_unchanged():
    assert lib.pad_source_lines(lib.DIFFERENTIAL_PADS) == ["Vpad_p pad_p 0 dc 0.5 ac 0.5",
                                                           "Vpad_n pad_n 0 dc -0.5 ac 0.5 180"]


def flat(grid, value):
    return lib.ChannelTransfer(grid=grid, t_of_f=np.full(grid.n // 2 + 1, value, dtype=complex))


def test_far_end_of_columns_is_the_sum_of_each_column():
    # a flat transfer a column: the far end is sum_k T_k v_k at every sample
    t = np.arange(0, 200) * UI_S / 8
    v = {"pad_p": 2.0 + 0.2 * np.sin(t / 1e-10), "pad_n": 2.0 - 0.2 * np.sin(t / 1e-10),
         "ag_pad_p": 2.1 + 0.3 * np.cos(t / 7e-11), "ag_pad_n": 2.1 - 0.1 * np.cos(t / 7e-11)}
    gains = {"pad_p": 0.5, "pad_n": -0.5, "ag_pad_p": 0.04, "ag_pad_n": -0.01}
    grid = lib.fft_grid(t[-1] - t[0], pad_s=10 * UI_S, taper_s=2 * UI_S)
    held = {p: float(np.mean(x)) for p, x in v.items()}
    fe = xtalk.far_end_of_columns(t, v, {p: flat(grid, g) for p, g in gains.items()}, held, 1)
    want = sum(g * np.interp(fe.t_s, t, v[p]) for p, g in gains.items())
    assert np.max(np.abs(fe.v_far_v - want)) < 1e-9
    # the aggressor's columns matter: with them at zero the sum is the victim's alone
    alone = xtalk.far_end_of_columns(t, {p: v[p] for p in ("pad_p", "pad_n")},
                                     {p: flat(grid, gains[p]) for p in ("pad_p", "pad_n")},
                                     {p: held[p] for p in ("pad_p", "pad_n")}, 1)
    diff = fe.v_far_v - alone.v_far_v
    want_diff = 0.04 * np.interp(fe.t_s, t, v["ag_pad_p"]) - 0.01 * np.interp(fe.t_s, t, v["ag_pad_n"])
    assert np.max(np.abs(diff - want_diff)) < 1e-9


def test_far_end_of_columns_refuses_unmatched_pads():
    t = np.arange(0, 50) * UI_S / 8
    grid = lib.fft_grid(t[-1], pad_s=10 * UI_S, taper_s=2 * UI_S)
    with pytest.raises(BenchError, match="same pads"):
        xtalk.far_end_of_columns(t, {"pad_p": t * 0, "pad_n": t * 0}, {"pad_p": flat(grid, 1)},
                                 {"pad_p": 0.0, "pad_n": 0.0}, 1)


def test_peak_to_peak_in_the_window_both_orders():
    t = np.linspace(0, 10e-9, 1001)
    v = 2.5 + 0.01 * np.sin(2 * np.pi * t / 2e-9)           # 20 mV peak to peak
    v[t < 1e-9] = 3.0                                       # outside the window: not counted
    assert xtalk.peak_to_peak_v(t, v, 2e-9, 9e-9) == pytest.approx(0.02, rel=1e-3)
    a = np.where(t < 5e-9, 2.6, 2.4)                        # high first, then low
    b = np.where(t < 5e-9, 2.4, 2.6)                        # low first, then high
    assert xtalk.peak_to_peak_v(t, a, 2e-9, 9e-9) == pytest.approx(0.2)
    assert xtalk.peak_to_peak_v(t, b, 2e-9, 9e-9) == pytest.approx(0.2)


def test_peak_to_peak_refuses_garbled_records():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        xtalk.peak_to_peak_v(t, t[:-1], 0, 1e-9)
    with pytest.raises(BenchError):
        xtalk.peak_to_peak_v(t, np.where(t > 0.5e-9, np.nan, 1.0), 0, 1e-9)
    with pytest.raises(BenchError):
        xtalk.peak_to_peak_v(t, t, 2e-9, 3e-9)


def test_penalty_sign():
    assert xtalk.penalty_v(0.080, 0.070) == pytest.approx(0.010)
    assert xtalk.penalty_v(0.070, 0.080) == pytest.approx(-0.010)
    with pytest.raises(BenchError):
        xtalk.penalty_v(float("nan"), 0.07)


def test_read_record_refuses_a_short_row(tmp_path):
    path = tmp_path / "xtalk.dat"
    names = " ".join(["time"] + list(xtalk.RECORD_COLUMNS))
    rows = [" ".join(str(1e-12 * k + j) for j in range(len(xtalk.RECORD_COLUMNS) + 1)) for k in range(120)]
    path.write_text(names + "\n" + "\n".join(rows) + "\n")
    rec = xtalk.read_record(path)
    assert rec["v_vdd"][0] == pytest.approx(len(xtalk.RECORD_COLUMNS))
    path.write_text(names + "\n" + "\n".join(rows[:-1] + ["1 2 3"]) + "\n")
    with pytest.raises(BenchError):
        xtalk.read_record(path)


def test_channel_lines_need_the_coupled_channel(monkeypatch, tmp_path):
    monkeypatch.setattr(xtalk, "COUPLED_CHANNEL", tmp_path / "missing.spice")
    with pytest.raises(BenchError, match="no coupled channel"):
        xtalk.channel_lines(False)
    lines = xtalk.channel_lines(True, "aggressor")
    assert "xch pad_p pad_n vi_rx_p vi_rx_n channel" in lines
    assert "xchag ag_pad_p ag_pad_n rx_p rx_n channel" in lines
    with pytest.raises(BenchError):
        xtalk.channel_lines(True, "both")


def test_package_lines(tmp_path):
    """The supplies through the package (the xtalk bench's deck and its lanes' seed decks): the
    ideal sources on the board side, the slice's vss on the die's net, the package subcircuit's
    own values as its header gives them."""
    lines = lib.package_lines()
    assert "Vvcc vcc_b 0 {vcc}" in lines and "Vvdd vdd_b 0 {vdd}" in lines
    assert f"xpkg vcc_b vdd_b 0 vcc_ip vdd_ip {lib.PACKAGE_VSS} package" in lines
    words = lib.slice_instance(vss=lib.PACKAGE_VSS).replace("\n+", " ").split()
    assert words[-4:] == ["vcc_ip", "vdd_ip", lib.PACKAGE_VSS, "tx_slice"]
    text = (lib.ROOT / "benches/package.spice").read_text().splitlines()
    elements = {w[0]: w[1:] for w in (ln.split() for ln in text) if w and w[0][0] in "RL"}
    assert elements == {"Rvcc": ["vcc_b", "vcc_m", "0.04"], "Lvcc": ["vcc_m", "vcc_d", "1.2n"],
                        "Rvdd": ["vdd_b", "vdd_m", "0.08"], "Lvdd": ["vdd_m", "vdd_d", "1.6n"],
                        "Rvss": ["vss_b", "vss_m", "0.04"], "Lvss": ["vss_m", "vss_d", "1.2n"]}
