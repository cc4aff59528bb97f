"""The IBIS-AMI transmitter model (ami/ami_entry.cpp, ami/ami_params.cpp, ami/trimlevel_model.cpp)
and its host (tl/ami.py).

The library is built by make against the hand-written stand-in tables
(tests/cases/ami_tables_standin.h, made by tests/cases/make_standin_tables.py), and run through
pyibis-ami. Known answers come from the stand-in's formulas:
  typ levels at the reference codes 32/32: -0.250, -0.083, +0.0787, +0.250 V (swing 0.5 V)
  levels scale with f(code) = 0.7 + 0.3 code / 32 (MSB step dM f(mc), LSB step dL f(lc))
  tap: TAP_V[k][L] = -0.015 k S (2L - 3) / 6 (post-cursor weight -0.015 k of the swing)
  edges (20-80 %): main 25 ps, tap 28 ps, tap delay 3 ps at typ; wake 1 - exp(-t ln 50 / 90 ns)
"""

import ctypes
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tl import ami  # noqa: E402

UI = ami.UI_S
P = 64
DT = UI / P
REF_LEVELS = np.array([-0.250, -0.083, 0.0787, 0.250])
SWING = 0.5
STIM = np.array([-0.5, -1 / 6, 1 / 6, 0.5])


@pytest.fixture(scope="module")
def lib():
    return ami.build_library(ami.STANDIN_TABLES, ROOT / "build/ami_standin")


def probe(n_ui=8):
    h = np.zeros(P * n_ui)
    h[0] = 1.0 / DT          # a unit impulse (V/s, area 1)
    return h


def init(lib, h=None, **kw):
    args = dict(tap_code=0, msb_code=32, lsb_code=32, wake_state="awake", corner="typ")
    args.update(kw)
    return ami.initialise(lib, probe() if h is None else h, DT, **args)


def run(lib, levels, bits_per_call=0, **kw):
    s = init(lib, **kw)
    return ami.get_wave(s, ami.stimulus(np.asarray(levels), P), bits_per_call=bits_per_call)


def mid(wave, n):
    """Output in the middle of UI n."""
    return wave[n * P + P // 2]


# ---------------------------------------------------------------- loading and AMI_Init

def test_loads_and_initialises_through_pyibisami(lib):
    s = init(lib, tap_code=10)
    assert s.message.startswith("trimlevel_tx: corner typ")
    assert "reference swing 0.5000 V" in s.message
    assert s.init_out.size == probe().size
    assert ami.swing_from_message(s.message) == pytest.approx(SWING)


def test_ami_file_parses_cleanly_in_pyibisami():
    from pyibisami.ami.parser import parse_ami_file_contents
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(
        (ROOT / "ami/trimlevel_tx.ami").read_text())
    assert errors == [] and warnings == []
    assert root == "trimlevel_tx"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert reserved["Modulation"].pvalue == "PAM4"
    assert sorted(specific) == ["corner", "lsb_code", "msb_code", "tap_code", "wake_state"]


def test_unit_impulse_gives_main_and_tap_weights_with_their_edges(lib):
    k = 10
    out = init(lib, tap_code=k).init_out * DT          # V a sample
    # main: least-squares slope of the levels against -1/2, -1/6, 1/6, 1/2, over the swing
    s = STIM
    g_main = np.sum(s * (REF_LEVELS - REF_LEVELS.mean())) / np.sum(s * s) / SWING
    g_tap = -0.015 * k                                  # the stand-in's tap: 1.5 % of the swing a code
    w_main, w_tap = 25e-12 / 0.6, 28e-12 / 0.6          # box lengths: 20-80 % time / 0.6
    t = np.arange(out.size) * DT
    main = out[t < w_main + DT]
    tap = out[t > UI / 2]
    assert main.sum() == pytest.approx(g_main, rel=1e-6)
    assert tap.sum() == pytest.approx(g_tap, rel=1e-6)
    # the main's part spreads over its box, the tap's over its own, centred one UI plus 3 ps
    # after the main's centre
    nz = lambda a, t0: t0 + np.nonzero(np.abs(a) > 1e-9 * np.abs(a).max())[0] * DT
    tm, tt = nz(main, 0.0), nz(tap, t[t > UI / 2][0])
    assert tm[-1] - tm[0] == pytest.approx(w_main, abs=1.5 * DT)
    assert tt[-1] - tt[0] == pytest.approx(w_tap, abs=1.5 * DT)
    centre_m = np.sum(t[:main.size] * main) / main.sum()
    centre_t = np.sum(t[t > UI / 2] * tap) / tap.sum()
    assert centre_t - centre_m == pytest.approx(UI + 3e-12, abs=0.3e-12)
    # tap code 0: nothing past the main's box
    out0 = init(lib, tap_code=0).init_out * DT
    assert np.abs(out0[t > UI / 2]).max() == 0.0


def test_asleep_init_returns_no_response(lib):
    assert np.abs(init(lib, wake_state="asleep").init_out).max() == 0.0


# ---------------------------------------------------------------- AMI_GetWave

def test_stimulus_levels_give_the_tables_levels_over_the_swing(lib):
    levels = [0] * 4 + [1] * 4 + [2] * 4 + [3] * 4 + [0] * 4
    w = run(lib, levels)
    for L in range(4):
        assert mid(w, 4 * L + 3) == pytest.approx(REF_LEVELS[L] / SWING, abs=1e-4)


def test_higher_msb_code_widens_the_outer_levels(lib):
    levels = [0] * 6 + [3] * 6
    lo, hi = run(lib, levels, msb_code=32), run(lib, levels, msb_code=48)
    assert mid(hi, 11) > mid(lo, 11) + 0.02
    assert mid(hi, 5) < mid(lo, 5) - 0.02
    # the stand-in's MSB step dM f(mc): from 32 to 48 it grows by 0.3 x 16/32 of dM = 0.3287 V
    assert (mid(hi, 11) - mid(hi, 5)) - (mid(lo, 11) - mid(lo, 5)) == pytest.approx(
        0.3287 * 0.15 / SWING, rel=2e-3)


def test_off_grid_code_is_bilinear_between_grid_codes(lib):
    levels = [0] * 6 + [3] * 6
    a, b, m = (run(lib, levels, msb_code=c, lsb_code=20) for c in (32, 48, 40))
    assert mid(m, 11) == pytest.approx((mid(a, 11) + mid(b, 11)) / 2, abs=1e-9)


def test_tap_code_gives_a_post_cursor(lib):
    levels = [0] * 6 + [3] * 6
    w0, w10 = run(lib, levels, tap_code=0), run(lib, levels, tap_code=10)
    # no tap: level 3 from its first UI on
    assert mid(w0, 6) == pytest.approx(0.5, abs=1e-4)
    # tap 10 (-15 % of the swing): the first UI after 0 -> 3 carries +T(0), then -T(3)
    tap3 = 0.015 * 10 * SWING * 3 / 6
    assert mid(w10, 6) == pytest.approx((0.25 + tap3) / SWING, abs=1e-4)
    assert mid(w10, 8) == pytest.approx((0.25 - tap3) / SWING, abs=1e-4)


def test_tap_edge_and_delay_sit_one_ui_after_the_main_edge(lib):
    levels = [0] * 6 + [3] * 6
    w = run(lib, levels, tap_code=15) - run(lib, levels, tap_code=0)   # the tap's part alone
    t = np.arange(w.size) * DT
    step = -(w - w[5 * P])                     # the tap's step of the 0 -> 3 edge (at 6 UI), rising
    half = step[11 * P] / 2
    t50 = t[np.nonzero(step > half)[0][0]]
    main = run(lib, levels)
    t50_main = t[np.nonzero(main > (main[5 * P] + main[11 * P]) / 2)[0][0]]
    assert t50 - t50_main == pytest.approx(UI + 3e-12, abs=2 * DT)
    lo, hi = step[11 * P] * 0.2, step[11 * P] * 0.8
    t20, t80 = t[np.nonzero(step > lo)[0][0]], t[np.nonzero(step > hi)[0][0]]
    assert t80 - t20 == pytest.approx(28e-12, abs=2 * DT)


def test_asleep_gives_no_output(lib):
    w = run(lib, [0, 3, 1, 2] * 8, wake_state="asleep")
    assert np.abs(w).max() == 0.0


def test_waking_follows_the_envelope_to_awake(lib):
    n_ui = int(200e-9 / UI)
    levels = [3] * n_ui
    awake = run(lib, levels)
    waking = run(lib, levels, wake_state="waking")
    ratio = waking / awake
    t = np.arange(ratio.size) * DT
    tau = 90e-9 / math.log(50)
    assert ratio[0] == pytest.approx(0.0, abs=1e-9)
    for t_s in (10e-9, 30e-9, 60e-9):
        assert ratio[int(t_s / DT)] == pytest.approx(1 - math.exp(-t_s / tau), abs=0.01)
    assert np.all(np.diff(ratio) >= -1e-12)
    assert ratio[t > 170e-9].min() == pytest.approx(1.0, abs=1e-9)


def test_corner_columns_differ(lib):
    levels = [0] * 6 + [3] * 6
    top = {c: mid(run(lib, levels, corner=c), 11) for c in ("typ", "min", "max")}
    # the output is over each column's own reference swing: equal at the reference codes...
    assert top["typ"] == pytest.approx(top["min"], abs=1e-6)
    # ...so compare AMI_Init's levels in volts, and the edges
    msgs = {c: init(lib, corner=c).message for c in ("typ", "min", "max")}
    sw = {c: ami.swing_from_message(m) for c, m in msgs.items()}
    assert sw["min"] < sw["typ"] < sw["max"]
    assert sw["min"] == pytest.approx(0.92 * 0.5, rel=1e-3)
    edge = {c: init(lib, corner=c, h=probe()).init_out for c in ("typ", "min", "max")}
    width = {c: np.count_nonzero(np.abs(e[:P]) > 0) for c, e in edge.items()}
    assert width["max"] < width["typ"] < width["min"]


def test_getwave_in_chunks_equals_one_call(lib):
    rng = np.random.default_rng(7)
    levels = rng.integers(0, 4, 200)
    one = run(lib, levels, tap_code=12, msb_code=40, wake_state="waking")
    parts = run(lib, levels, bits_per_call=7, tap_code=12, msb_code=40, wake_state="waking")
    assert np.allclose(one, parts, atol=1e-12)


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("extra, words", [
    ({"tap_gain": 3}, "unknown parameter 'tap_gain'"),
    ({"tap_code": 16}, "tap_code '16' is not an integer in 0..15"),
    ({"msb_code": 64}, "msb_code '64' is not an integer in 0..63"),
    ({"lsb_code": -1}, "lsb_code '-1' is not an integer in 0..63"),
    ({"tap_code": 2.5}, "tap_code '2.5'"),
    ({"wake_state": "dozing"}, "wake_state 'dozing' is not asleep, waking or awake"),
    ({"corner": "slow"}, "corner 'slow' is not typ, min or max"),
])
def test_library_refuses_unknown_names_and_values(lib, extra, words):
    with pytest.raises(ami.AmiError, match="AMI_Init refused") as err:
        ami.initialise(lib, probe(), DT, tap_code=0, msb_code=32, lsb_code=32, extra=extra)
    assert words in str(err.value)


def test_pyibisami_refuses_values_outside_the_ami_file(lib):
    with pytest.raises(ami.AmiError, match="pyibisami refuses tap_code"):
        ami.initialise(lib, probe(), DT, tap_code=16, msb_code=32, lsb_code=32)
    with pytest.raises(ami.AmiError, match="pyibisami refuses wake_state"):
        ami.initialise(lib, probe(), DT, tap_code=0, msb_code=32, lsb_code=32, wake_state="dozing")


def call_init(lib, params: bytes):
    so = ctypes.CDLL(str(lib))
    h = (ctypes.c_double * 64)(*([1.0] + [0.0] * 63))
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    so.AMI_Init.restype = ctypes.c_long
    rc = so.AMI_Init(h, ctypes.c_long(64), ctypes.c_long(0), ctypes.c_double(DT), ctypes.c_double(UI),
                     ctypes.c_char_p(params), ctypes.byref(out), ctypes.byref(handle), ctypes.byref(msg))
    text = msg.value.decode()                 # the model's memory holds it: read before AMI_Close
    if handle.value:
        so.AMI_Close(handle)
    return rc, text, handle.value


@pytest.mark.parametrize("text, words", [
    (b"(trimlevel_tx (tap_code 3)", "garbled"),
    (b"(trimlevel_tx (tap_code 3)) (x 1)", "text after"),
    (b"(other_model (tap_code 3))", "root is 'other_model'"),
    (b"(trimlevel_tx (tap_code 3) (tap_code 4))", "given twice"),
    (b"(trimlevel_tx (tap_code 3 4))", "must have one value"),
    (b"(trimlevel_tx (Modulation PAM4))", "unknown parameter 'Modulation'"),
])
def test_ami_init_returns_0_with_a_message_on_a_bad_string(lib, text, words):
    rc, msg, handle = call_init(lib, text)
    assert rc == 0 and handle is None
    assert msg.startswith("trimlevel_tx: error:") and words in msg


def test_ami_init_returns_1_on_a_good_string(lib):
    rc, msg, handle = call_init(lib, b'(trimlevel_tx (tap_code 3) (corner "min") (wake_state awake))')
    assert rc == 1 and handle is not None and "corner min" in msg


def test_missing_tables_library_and_ami_file_fail(tmp_path, lib):
    with pytest.raises(ami.AmiError, match="no tables header"):
        ami.build_library(tmp_path / "none.h", tmp_path / "out")
    with pytest.raises(ami.AmiError, match="does not load"):
        bad = tmp_path / "trimlevel_tx.so"
        bad.write_text("not a library")
        (tmp_path / "trimlevel_tx.ami").write_text((ROOT / "ami/trimlevel_tx.ami").read_text())
        ami.initialise(bad, probe(), DT, tap_code=0, msb_code=32, lsb_code=32)
    with pytest.raises(ami.AmiError, match="no .ami file"):
        ami.initialise(tmp_path / "x.so", probe(), DT, tap_code=0, msb_code=32, lsb_code=32)


# ---------------------------------------------------------------- the host's channel and sub-eyes

def ideal(swing, dt):
    h = np.zeros(4 * P)
    h[0] = swing / dt          # the pads' volts at the far end, no loss, no delay
    return h


def lane_like(lib, levels, **kw):
    args = dict(tap_code=0, msb_code=32, lsb_code=32, corner="typ", skip_symbols=16, symbols=400,
                max_latency_ui=10, analog=ideal)
    args.update(kw)
    return ami.lane_subeyes(lib, levels, **args)


def test_ideal_channel_gives_the_level_spacing_as_subeyes(lib):
    levels = np.random.default_rng(3).integers(0, 4, 480)
    r = lane_like(lib, levels)
    assert np.allclose(r.subeyes_v, np.diff(REF_LEVELS), atol=1e-6)
    assert r.result.symbol_errors == 0
    # with tap code 10, once both edges have settled (phase 48 of 64), each sub-eye loses the
    # tap's spread T(0) - T(3) = 0.075 V; the receiver's best phase lies in the edges, where the
    # main's unfinished edge and the tap's cancel in part, so its sub-eyes are larger
    r10 = lane_like(lib, levels, tap_code=10)
    x = r10.v[(16 + np.arange(400)) * P + 48]
    s = levels[16:416]
    settled = [x[s == i + 1].min() - x[s == i].max() for i in range(3)]
    assert np.allclose(settled, np.diff(REF_LEVELS) - 0.075, atol=1e-6)
    assert np.all(np.array(r10.subeyes_v) >= np.array(settled) - 1e-9)
    assert np.all(np.array(r10.subeyes_v) < np.diff(REF_LEVELS))


def test_column_of_corners():
    assert [ami.column_of(c) for c in ("tt", "ss", "ss_cold", "ff")] == ["typ", "min", "min", "max"]
    with pytest.raises(ami.AmiError):
        ami.column_of("fs")


def test_error_pct_picks_the_worst_in_either_order():
    lane = [0.100, 0.100, 0.100]
    assert ami.error_pct([0.090, 0.100, 0.112], lane) == pytest.approx(12.0)
    assert ami.error_pct([0.112, 0.100, 0.090], lane) == pytest.approx(12.0)
    assert ami.error_pct([0.100, 0.050, 0.100], lane) == pytest.approx(50.0)
    with pytest.raises(Exception):
        ami.error_pct([0.1, 0.1, 0.1], [0.1, -0.01, 0.1])
    with pytest.raises(ami.AmiError):
        ami.error_pct([0.1, 0.1], lane)


# ---------------------------------------------------------------- the lane bench's AMI step

def lane_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane
    return lane


def test_lane_ami_step_stops_the_bench_without_tables(tmp_path, capsys):
    lane = lane_bench()
    c = lane.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    sent = np.random.default_rng(5).integers(0, 4, 640)
    with pytest.raises(SystemExit) as err:
        lane.ami_subeyes(tmp_path, tmp_path / "missing_tables.h", c, lane.DESIGN_CODES, sent)
    assert err.value.code == 1
    assert "the AMI model failed" in capsys.readouterr().err


def test_lane_ami_step_on_the_stand_in(tmp_path):
    lane = lane_bench()
    sent = np.random.default_rng(5).integers(0, 4, 640)
    eyes = {}
    for corner in ("tt", "ss_cold", "ff"):
        c = lane.Corner(name=corner, vdd=1.2, vcc=2.5, temp=27)
        out, cpu = lane.ami_subeyes(tmp_path / corner, ami.STANDIN_TABLES, c, lane.DESIGN_CODES, sent)
        assert cpu > 0 and out.result.symbol_errors == 0
        assert f"corner {ami.column_of(corner)}" in out.message
        # the analog channel is the IBIS file's buffer of the same column
        assert out.buffer.column == ami.column_of(corner)
        assert out.buffer.c_comp_f == ami.ibis_c_comp(ami.column_of(corner))
        eyes[corner] = out.subeyes_v
    # each column its own numbers (the stand-in's tables through the IBIS file's buffer of that column)
    assert len({eyes[c] for c in eyes}) == 3
    with pytest.raises(SystemExit):
        lane.ami_subeyes(tmp_path / "fs", ami.STANDIN_TABLES, lane.Corner("fs", 1.2, 2.5, 27),
                         lane.DESIGN_CODES, sent)


# ---------------------------------------------------------------- the tables' grid and contract

def standin_variant(tmp_path, old, new):
    text = ami.STANDIN_TABLES.read_text()
    assert old in text
    path = tmp_path / "tables.h"
    path.write_text(text.replace(old, new))
    return path


def test_codes_outside_the_grid_are_refused_not_clamped(tmp_path):
    tables = standin_variant(tmp_path, "MC_CODE[N_MC] = {0, 16, 32, 48, 63}", "MC_CODE[N_MC] = {16, 24, 32, 40, 48}")
    lib = ami.build_library(tables, tmp_path / "lib")
    for code in (16, 48):
        ami.initialise(lib, probe(), DT, tap_code=0, msb_code=code, lsb_code=32)
    for code in (15, 49):
        with pytest.raises(ami.AmiError, match=f"msb_code {code} is outside the tables' grid 16..48"):
            ami.initialise(lib, probe(), DT, tap_code=0, msb_code=code, lsb_code=32)


@pytest.mark.parametrize("old, new", [
    ("REF_MC = 32", "REF_MC = 31"),                                  # reference code not in the grid
    ("MC_CODE[N_MC] = {0, 16, 32, 48, 63}", "MC_CODE[N_MC] = {0, 32, 16, 48, 63}"),   # not ascending
    ("constexpr int N_TC = 16;", "constexpr int N_TC = 16; constexpr int EXTRA = ;"),  # garbled
])
def test_tables_that_break_the_contract_do_not_build(tmp_path, old, new):
    with pytest.raises(ami.AmiError, match="make ami"):
        ami.build_library(standin_variant(tmp_path, old, new), tmp_path / "lib")


def test_getwave_refuses_a_sample_that_is_not_finite(lib):
    s = init(lib)
    x = ami.stimulus(np.array([0, 1, 2, 3] * 4), P)
    x[100] = np.nan
    with pytest.raises(ami.AmiError, match="not finite"):
        ami.get_wave(s, x)


def test_lane_reuse_reads_the_codes_of_a_finished_run(tmp_path):
    lane = lane_bench()
    (tmp_path / "command.log").write_text("symbols = 520\ncode_z = 15\ncode_mc = 32\ncode_lc = 33\ncode_tc = 10\n")
    assert lane.run_codes(tmp_path) == lane.Codes(z=15, mc=32, lc=33, tc=10)
    (tmp_path / "codes.json").write_text('{"z": 14, "mc": 30, "lc": 31, "tc": 9}\n')
    assert lane.run_codes(tmp_path) == lane.Codes(z=14, mc=30, lc=31, tc=9)
    (tmp_path / "codes.json").unlink()
    (tmp_path / "command.log").write_text("code_z = 15\ncode_mc = 32\n")
    with pytest.raises(SystemExit):
        lane.run_codes(tmp_path)

