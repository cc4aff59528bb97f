"""The far end from the near end through the channel's exact transfer (benches/lib.py).

Known answers: a channel whose T is unity gives the input back; a pure delay moves a waveform;
a one-pole channel gives the step response worked on paper; a value held from long before
gives T(0) times it and no step; the project's channel (its equations in tl.channel) with a
PAM4 record whose end is far from its start wraps nothing onto it. With ngspice: the `.ac` of
the generated netlist is the T of tl.channel's equations, and the far end of a stand-in pulse
through it, taken from the transient's near end, is within 0.5 % of its main cursor of the
pulse from the FFT of S21. A garbled or missing `.ac` record, or an ngspice that fails, fails.
The tests that run ngspice fail without it.
"""

from __future__ import annotations

import shutil
import subprocess

import numpy as np
import pytest
from scipy.special import log_ndtr, ndtr

from benches import lane
from benches import lib
from tl import channel as ch

UI = lib.UI_S
PARAMS = ch.load_params(ch.REPO_ROOT / "channel" / "params.toml")
NETLIST = ch.REPO_ROOT / "channel" / "channel.spice"


def small_grid(record_s: float) -> lib.FftGrid:
    """A grid with 300 UI of padding: enough for the tests' one-pole and delay, and cheap."""
    return lib.fft_grid(record_s, pad_s=300 * UI)


def rx_half_load(f_hz):
    """The bench receiver seen by one side in differential drive: 50 ohm || 200 fF (ohm)."""
    return 1.0 / (1.0 / 50.0 + 2j * np.pi * f_hz * 200e-15)


def model_transfer(f_hz, load=rx_half_load):
    """T = V_rx / V_pad from tl.channel's ABCD of the generated netlist: Z_L / (A Z_L + B)."""
    f = np.where(np.asarray(f_hz) == 0, 1.0, f_hz)          # the ABCD's skin terms need f > 0
    abcd = ch.model_abcd(f, PARAMS)
    z_l = load(f)
    t = z_l / (abcd[:, 0, 0] * z_l + abcd[:, 0, 1])
    r_dc = ch.ladder_elements(PARAMS).r_dc_ohm * PARAMS.ladder.sections   # one side's DC path
    z_dc = np.real(load(np.array([0.0])))[0]
    return np.where(np.asarray(f_hz) == 0, z_dc / (z_dc + r_dc), t)


# ---------------------------------------------------------------- known answers (no ngspice)

def test_unity_channel_gives_the_input_back():
    """T = 1: the far end is the near end, sample for sample, at irregular input steps; with
    upsample 2 every other sample is the input's and the ones between are its band-limited
    interpolation (here a smooth waveform, so close to it too)."""
    t = np.cumsum(np.r_[0.0, np.random.default_rng(3).uniform(0.2e-12, 5e-12, 4000)])
    v = 0.4 + 0.3 * (1 - np.cos(2 * np.pi * 0.7e9 * t)) * np.exp(-t / 3e-9)   # smooth from its start
    g = small_grid(t[-1])
    unity = lib.ChannelTransfer(grid=g, t_of_f=np.ones(g.n // 2 + 1, dtype=complex))
    out = lib.far_end_from_near_end(t, v, unity)
    assert out.v0_v == v[0]
    assert out.t_s[0] == t[0] and out.t_s[-1] <= t[-1]
    np.testing.assert_allclose(out.v_far_v, np.interp(out.t_s, t, v), rtol=0, atol=1e-12)
    up = lib.far_end_from_near_end(t, v, unity, upsample=2)
    np.testing.assert_allclose(up.v_far_v[::2], out.v_far_v, rtol=0, atol=1e-12)
    np.testing.assert_allclose(up.v_far_v, np.interp(up.t_s, t, v), rtol=0, atol=2e-5)


def test_pure_delay_moves_a_waveform_by_its_delay():
    """T = exp(-j w tau), tau = 123.4 ps (not a grid step's multiple): the far end is the near
    end tau later, to 1e-6 V on a 0.4 V pulse; an advance (the sign of the phase swapped) or
    twice the delay would miss by the pulse's height."""
    tau = 123.4e-12
    t = np.arange(0, 200 * UI, 0.1e-12)
    sig = 20e-12                                          # smooth: its spectrum ends far below Nyquist
    v = (0.3 + 0.4 * np.exp(-0.5 * ((t - 50 * UI) / sig) ** 2)
         - 0.2 * np.exp(-0.5 * ((t - 80 * UI) / (2 * sig)) ** 2))
    g = small_grid(t[-1])
    out = lib.far_end_from_near_end(t, v, lib.ChannelTransfer(grid=g, t_of_f=np.exp(-2j * np.pi * g.f_hz * tau)),
                     upsample=2)
    np.testing.assert_allclose(out.v_far_v, np.interp(out.t_s - tau, t, v), rtol=0, atol=1e-6)
    i_peak = np.argmax(out.v_far_v)
    assert out.t_s[i_peak] == pytest.approx(50 * UI + tau, abs=1e-12)


def test_one_pole_gives_the_step_response_on_paper():
    """T = 1 / (1 + j f / fc), fc = 1 GHz (RC = 159 ps), on a step of 0.5 V from a held 0.2 V
    whose edge is Gaussian (sigma 10 ps, so that its spectrum ends below the grid's Nyquist).
    On paper: y(u) = v0 + A [Phi(u / sigma) - exp(-u / RC + sigma^2 / (2 RC^2))
    Phi(u / sigma - sigma / RC)], u = t - t_s; after the edge, v0 + A (1 - exp(-u / RC)
    exp(sigma^2 / (2 RC^2))): the step response 1 - exp(-t / RC). Within 1e-6 of the step."""
    fc = 1e9
    rc = 1 / (2 * np.pi * fc)
    sig, t_step, v0, a = 10e-12, 30.37 * UI, 0.2, 0.5
    t = np.arange(0, 200 * UI, 0.05e-12)
    v = v0 + a * ndtr((t - t_step) / sig)
    g = small_grid(t[-1])
    out = lib.far_end_from_near_end(t, v, lib.ChannelTransfer(grid=g, t_of_f=1 / (1 + 1j * g.f_hz / fc)), upsample=2)
    u = out.t_s - t_step
    paper = v0 + a * (ndtr(u / sig) - np.exp(-u / rc + sig ** 2 / (2 * rc ** 2) + log_ndtr(u / sig - sig / rc)))
    np.testing.assert_allclose(out.v_far_v, paper, rtol=0, atol=1e-6 * a)
    late = u > 6 * sig
    step = v0 + a * (1 - np.exp(-u[late] / rc) * np.exp(sig ** 2 / (2 * rc ** 2)))
    np.testing.assert_allclose(out.v_far_v[late], step, rtol=0, atol=1e-6 * a)
    # a factor of 2 in RC is caught: one RC after the step the response is 63 %, not 39 % or 86 %
    i = np.argmin(np.abs(u - rc))
    assert (out.v_far_v[i] - v0) / a == pytest.approx(1 - np.exp(-1), abs=1e-3)


def test_a_value_named_as_held_before_the_record_relaxes_on_paper():
    """v_held names what was held before the record: 0.2 V held, then the record at 0.7 V from
    its first sample, through the one-pole T = 1 / (1 + j f / fc) (fc = 1 GHz, RC = 159 ps):
    on paper y(t) = 0.7 - 0.5 exp(-t / RC). Held at its own first value instead (the default,
    an operating point), the same record gives 0.7 with no step; the two swapped (held 0.7, the
    record at 0.2) relax the other way."""
    fc = 1e9
    rc = 1 / (2 * np.pi * fc)
    t = np.arange(0, 200 * UI, 0.05e-12)
    g = small_grid(t[-1])
    transfer = lib.ChannelTransfer(grid=g, t_of_f=1 / (1 + 1j * g.f_hz / fc))
    for held, level in ((0.2, 0.7), (0.7, 0.2)):
        out = lib.far_end_from_near_end(t, np.full(t.size, level), transfer, upsample=2, v_held_v=held)
        assert out.v0_v == held
        u = out.t_s - t[0]
        late = u > 3 * rc
        paper = level + (held - level) * np.exp(-u[late] / rc)
        np.testing.assert_allclose(out.v_far_v[late], paper, rtol=0, atol=2e-3 * abs(level - held))
        # a factor of 2 in RC, or the step's sign, is caught: one RC in, 37 % of the step is left
        i = np.argmin(np.abs(u - rc))
        assert (out.v_far_v[i] - level) / (held - level) == pytest.approx(np.exp(-1), abs=0.01)
    same = lib.far_end_from_near_end(t, np.full(t.size, 0.7), transfer, upsample=2)
    np.testing.assert_allclose(same.v_far_v, 0.7, rtol=0, atol=1e-9)
    with pytest.raises(lib.BenchError):
        lib.far_end_from_near_end(t, np.full(t.size, 0.7), transfer, v_held_v=float("nan"))


def test_a_value_held_from_long_before_gives_no_step():
    """A record that starts at an operating point held from long before: T(0) v0 and no step
    at the start, on the project's channel (tl.channel's equations, T(0) = 0.973); a later
    edge reaches the far end after the channel's delay, not before (the default padding: the
    channel's tail is long)."""
    g = lib.fft_grid(100 * UI)
    transfer = lib.ChannelTransfer(grid=g, t_of_f=model_transfer(g.f_hz))
    t0 = transfer.t_of_f[0].real
    assert t0 == pytest.approx(50 / 51.4, rel=1e-9)
    t = np.array([0.0, 100 * UI])
    flat = lib.far_end_from_near_end(t, np.array([0.7, 0.7]), transfer)
    np.testing.assert_allclose(flat.v_far_v, t0 * 0.7, rtol=0, atol=1e-12)
    # held at -0.3 V, then a 20 ps edge to +0.3 V at 50 UI: nothing moves at the far end before
    # 50 UI plus the channel's delay (665 ps, 6.8 UI)
    t = np.array([0.0, 50 * UI, 50 * UI + 20e-12, 100 * UI])
    out = lib.far_end_from_near_end(t, np.array([-0.3, -0.3, 0.3, 0.3]), transfer)
    before = out.t_s < 50 * UI + 0.6e-9
    np.testing.assert_allclose(out.v_far_v[before], -0.3 * t0, rtol=0, atol=1e-6)
    assert out.v_far_v[-1] > 0.2


def test_channel_step_settles_within_the_padding():
    """The bound behind FFT_PAD_UI: the project's channel with its receiver (tl.channel's
    equations), its step response FFT_PAD_UI after the step within 2e-4 of T(0), though it is
    still 6 % short of it 60 UI after."""
    g = lib.FftGrid(dt_s=UI / lib.FFT_POINTS_PER_UI, n=1 << 18, taper_s=0.0, pad_s=0.0)
    step = np.cumsum(np.fft.irfft(model_transfer(g.f_hz), g.n))
    t0 = step[-1]
    at = lambda ui: 1 - step[int(ui * lib.FFT_POINTS_PER_UI)] / t0
    assert at(60) > 0.05
    assert abs(at(lib.FFT_PAD_UI)) < 2e-4


def test_record_far_from_its_start_wraps_nothing_onto_itself():
    """A PAM4 record 565 UI long (the lane's), 0.3 V above its held start on average and ending
    far from it: on the default grid, the far end is that of a grid four times as long to
    0.01 mV over the whole record."""
    rng = np.random.default_rng(7)
    sym = rng.integers(0, 4, 560)
    t_edges = 5 * UI + np.arange(560) * UI
    t = np.concatenate([[0.0], np.repeat(t_edges, 2) + np.tile([-8e-12, 8e-12], 560), [565 * UI]])
    levels = 0.3 + 0.1 * (2 * sym - 3)
    v = np.concatenate([[0.0, 0.0], np.repeat(levels, 2)[:-1], [levels[-1]]])
    g = lib.fft_grid(t[-1])
    long = lib.FftGrid(dt_s=g.dt_s, n=4 * g.n, taper_s=g.taper_s, pad_s=g.pad_s)
    a = lib.far_end_from_near_end(t, v, lib.ChannelTransfer(grid=g, t_of_f=model_transfer(g.f_hz)))
    b = lib.far_end_from_near_end(t, v, lib.ChannelTransfer(grid=long, t_of_f=model_transfer(long.f_hz)))
    np.testing.assert_allclose(a.v_far_v, b.v_far_v, rtol=0, atol=1e-5)


@pytest.mark.parametrize("case", ["unequal", "decreasing", "nan", "short"])
def test_garbled_near_end_record_fails(case):
    g = small_grid(10 * UI)
    unity = lib.ChannelTransfer(grid=g, t_of_f=np.ones(g.n // 2 + 1, dtype=complex))
    t, v = np.linspace(0, 10 * UI, 50), np.zeros(50)
    if case == "unequal":
        v = v[:-1]
    elif case == "decreasing":
        t = t[::-1].copy()
    elif case == "nan":
        v[7] = np.nan
    else:
        t, v = t[:1], v[:1]
    with pytest.raises(lib.BenchError):
        lib.far_end_from_near_end(t, v, unity)


def test_record_longer_than_its_grid_fails():
    g = small_grid(10 * UI)
    unity = lib.ChannelTransfer(grid=g, t_of_f=np.ones(g.n // 2 + 1, dtype=complex))
    t = np.array([0.0, g.n * g.dt_s - g.pad_s])      # leaves no room for taper and padding
    with pytest.raises(lib.BenchError):
        lib.far_end_from_near_end(t, np.zeros(2), unity)


def test_transfer_on_another_grid_fails():
    g = small_grid(10 * UI)
    with pytest.raises(lib.BenchError):
        lib.ChannelTransfer(grid=g, t_of_f=np.ones(g.n // 2, dtype=complex))
    with pytest.raises(lib.BenchError):
        lib.ChannelTransfer(grid=g, t_of_f=np.r_[1 + 0.1j, np.ones(g.n // 2)])   # T(0) not real


# ---------------------------------------------------------------- ngspice

def test_ngspice_is_there():
    """The tests below run ngspice: without it they fail, and so does this one."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_ac_of_the_netlist_is_the_channel_equations_transfer(tmp_path):
    """The deck's T (the generated netlist with the lane's receiver, 100 ohm and 200 fF a side)
    against tl.channel's ABCD with that load, at every bin up to 163.84 GHz: within 2e-5 (the
    netlist's values have six digits). A conjugated T (a far end reversed in time) or a T of
    the wrong sign would miss by up to 2."""
    g = lib.fft_grid(4e-9, pad_s=0.0)
    run = lib.channel_transfer(tmp_path, g, lib.channel_receiver_lines())
    t = run.transfer.t_of_f
    assert t[0].real == pytest.approx(50 / 51.4, rel=1e-6)
    np.testing.assert_allclose(t, model_transfer(g.f_hz), rtol=0, atol=2e-5)
    assert np.max(np.abs(np.conj(t) - model_transfer(g.f_hz))) > 0.5
    assert abs(t[-1]) < 1e-9                       # at the grid's Nyquist: nothing left to cut
    assert run.cpu_s > 0


def pulse_deck(tmp_path, max_step_s: float) -> np.ndarray:
    """The stand-in: tl.channel's 1-UI differential pulse (1 V incident, 10 ps edges) from
    50 ohm a side into the channel and 50 ohm loads, under the lane's solver settings at the
    step ceiling given. Returns rows t, v(pad_p) - v(pad_n), v(rx_p) - v(rx_n)."""
    width = UI - ch.PULSE_EDGE_S
    deck = tmp_path / "pulse.sp"
    deck.write_text("\n".join([
        "stand-in pulse through the channel",
        f".include {NETLIST}",
        f"vp sp 0 pulse(0 1 {ch.PULSE_T0_S:.9g} {ch.PULSE_EDGE_S:.9g} {ch.PULSE_EDGE_S:.9g} {width:.9g} 1)",
        "en sn 0 sp 0 -1", "rsp sp pad_p 50", "rsn sn pad_n 50",
        "xch pad_p pad_n rx_p rx_n channel", "rlp rx_p 0 50", "rln rx_n 0 50",
        lane.LANE_OPTIONS,
        ".control", "set num_threads=1",
        f"tran 0.5p 4n 0 {max_step_s * 1e12:g}p",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata pulse.dat v(pad_p)-v(pad_n) v(rx_p)-v(rx_n)", "quit", ".endc", ".end"]) + "\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    data = np.loadtxt(tmp_path / "pulse.dat", skiprows=1)
    keep = np.r_[True, np.diff(data[:, 0]) > 0]
    return data[keep]


def test_stand_in_pulse_far_end_within_half_a_percent_of_the_s21_fft(tmp_path):
    """The stand-in pulse under the lane's solver settings (lane.LANE_OPTIONS) at its 5 ps
    ceiling: the far end taken from the transient's near end through the `.ac`'s T (50 ohm
    loads) is within 0.5 % of the main cursor of the pulse from the FFT of tl.channel's S21
    (pulse_response_fft) at every time; the transient's own far end misses its main cursor by
    more than that (the solver's error on the channel's lumped ladder, which this transform takes
    out). Run by hand on the working tree of 4a995bf: through T 0.081 % at worst under gear and
    0.068 % under trap; the transient's own main cursor 1.019 % low under gear, 0.619 % low
    under trap."""
    data = pulse_deck(tmp_path, 5e-12)
    g = small_grid(data[-1, 0])
    loads = ["* --- channel and 50 ohm loads", f".include {NETLIST}",
             "xch pad_p pad_n rx_p rx_n channel", "rlp rx_p 0 50", "rln rx_n 0 50"]
    transfer = lib.channel_transfer(tmp_path, g, loads).transfer
    out = lib.far_end_from_near_end(data[:, 0], data[:, 1], transfer, upsample=2)
    ref = ch.pulse_response_fft(PARAMS, out.t_s)
    main = ref.max()
    assert main > 0.3                                  # the main cursor of a 1 V incident pulse
    assert np.max(np.abs(out.v_far_v - ref)) < 0.005 * main
    solver = np.interp(out.t_s, data[:, 0], data[:, 2])
    i = np.argmax(ref)
    assert abs(solver[i] - ref[i]) > 0.005 * main


def test_exact_far_end_on_the_receivers_grid(tmp_path):
    """The benches' call (T from channel_receiver_lines in the run folder): the far end on the
    receiver's grid, 64 points a UI, T(0) times the held value at the start, and an edge at
    the near end arriving after the channel's delay (665 ps) with half its step by 750 ps."""
    t = np.array([0.0, 10 * UI, 10 * UI + 20e-12, 40 * UI])
    out = lib.exact_far_end(tmp_path, t, np.array([-0.2, -0.2, 0.2, 0.2]))
    rec = out.record
    assert np.diff(rec.t_s) == pytest.approx(UI / lib.POINTS_PER_UI, rel=1e-9)
    assert rec.t_s[-1] == pytest.approx(40 * UI, abs=UI / lib.POINTS_PER_UI)
    assert rec.v_far_v[0] == pytest.approx(-0.2 * 50 / 51.4, abs=1e-5)    # the tail past the padding: 0.4 uV
    arrival = rec.t_s[np.argmax(rec.v_far_v > rec.v_far_v[0] + 0.01)] - 10 * UI
    assert 0.60e-9 < arrival < 0.70e-9
    half = rec.t_s[np.argmax(rec.v_far_v > 0)] - 10 * UI
    assert 0.66e-9 < half < 0.75e-9
    assert out.cpu_s > 0


# ---------------------------------------------------------------- records

@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """The two records of a deck of T on a small grid (32 bins), as ngspice writes them."""
    d = tmp_path_factory.mktemp("transfer")
    g = lib.FftGrid(dt_s=UI / lib.FFT_POINTS_PER_UI, n=64, taper_s=0.0, pad_s=0.0)
    lib.channel_transfer(d, g, lib.channel_receiver_lines())
    dc, ac = lib.transfer_records("transfer")
    return g, (d / dc).read_text(), (d / ac).read_text()


def test_records_read_back(tmp_path, records):
    g, dc, ac = records
    (tmp_path / "transfer_dc.txt").write_text(dc)
    (tmp_path / "transfer_ac.txt").write_text(ac)
    t = lib.read_transfer(tmp_path, g).t_of_f
    assert t.shape == (33,) and t[0].real == pytest.approx(50 / 51.4, rel=1e-6)


def _garble(case, dc, ac):
    rows = ac.splitlines()
    if case == "ac row missing":
        return dc, "\n".join(rows[:-1]) + "\n"
    if case == "ac row extra":
        return dc, ac + rows[-1] + "\n"
    if case == "ac not a number":
        return dc, ac.replace(rows[3].split()[1], "abc", 1)
    if case == "ac nan":
        return dc, ac.replace(rows[3].split()[1], "nan", 1)
    if case == "ac two fields":
        return dc, "\n".join(rows[:5] + [" ".join(rows[5].split()[:2])] + rows[6:]) + "\n"
    if case == "ac off the bins":
        f0 = rows[0].split()[0]
        return dc, ac.replace(f0, f"{float(f0) * 1.01:.12e}", 1)
    if case == "ac empty":
        return dc, ""
    if case == "dc garbled":
        return "v(rx_p)-v(rx_n) = \n", ac
    if case == "dc other vector":
        return dc.replace("v(rx_p)", "v(pad_p)"), ac
    if case == "dc two lines":
        return dc + dc, ac
    raise AssertionError(case)


@pytest.mark.parametrize("case", ["ac row missing", "ac row extra", "ac not a number", "ac nan",
                                  "ac two fields", "ac off the bins", "ac empty", "dc garbled",
                                  "dc other vector", "dc two lines"])
def test_garbled_record_fails(tmp_path, records, case):
    g, dc, ac = records
    dc, ac = _garble(case, dc, ac)
    (tmp_path / "transfer_dc.txt").write_text(dc)
    (tmp_path / "transfer_ac.txt").write_text(ac)
    with pytest.raises(lib.BenchError):
        lib.read_transfer(tmp_path, g)


@pytest.mark.parametrize("missing", ["transfer_dc.txt", "transfer_ac.txt"])
def test_missing_record_fails(tmp_path, records, missing):
    g, dc, ac = records
    (tmp_path / "transfer_dc.txt").write_text(dc)
    (tmp_path / "transfer_ac.txt").write_text(ac)
    (tmp_path / missing).unlink()
    with pytest.raises(lib.BenchError):
        lib.read_transfer(tmp_path, g)


def test_deck_that_fails_fails(tmp_path):
    """A channel file that is not there: ngspice stops, and so does the transfer, even with an
    earlier run's records left in the folder."""
    (tmp_path / "transfer_dc.txt").write_text("v(rx_p)-v(rx_n) = 9.7e-01\n")
    (tmp_path / "transfer_ac.txt").write_text("")
    g = lib.FftGrid(dt_s=UI / lib.FFT_POINTS_PER_UI, n=64, taper_s=0.0, pad_s=0.0)
    lines = [f".include {tmp_path / 'no_channel.spice'}", "xch pad_p pad_n rx_p rx_n channel",
             "Rrx rx_p rx_n 100"]
    with pytest.raises(lib.BenchError):
        lib.channel_transfer(tmp_path, g, lines)
