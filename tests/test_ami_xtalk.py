"""The AMI's aggressor columns through pyibis-ami (tl/ami.py: initialise with aggressors,
init_columns, lane_subeyes_with_aggressor, crosstalk_impulse), on the stand-in tables.

Known answers from the stand-in (tests/test_ami.py's header): typ levels at the reference codes
32/32 are -0.250, -0.083, +0.0787, +0.250 V over a swing of 0.5 V. The transmitter's linear
gain on an impulse column is the least-squares slope of those levels against the stimulus
s_L = (2L - 3)/6 over the swing: sum_L s_L (V_L - mean V) / sum_L s_L^2 = 0.27695 / 0.55556
= 0.49851 V per unit stimulus, g_m = 0.99702 (tap code 0: no tap part)."""
from pathlib import Path

import numpy as np
import pytest

from tl import ami, model, prbs

ROOT = Path(__file__).resolve().parents[1]
P = 64
DT = ami.UI_S / P
REF_LEVELS = np.array([-0.250, -0.083, 0.0787, 0.250])
STIM = np.array([-0.5, -1 / 6, 1 / 6, 0.5])
SLOPE_V = float(np.sum(STIM * (REF_LEVELS - REF_LEVELS.mean())) / np.sum(STIM ** 2))   # 0.49851 V
PERIOD = np.array(prbs.period_symbols())
VICTIM = PERIOD[:480]
AGGRESSOR = np.roll(PERIOD, -model.AGGRESSOR_OFFSET_SYMBOLS)[:480]   # the lanes' offset (tl.model)
KW = dict(tap_code=0, msb_code=32, lsb_code=32, corner="typ", skip_symbols=16, symbols=400,
          max_latency_ui=10)


@pytest.fixture(scope="module")
def lib():
    return ami.build_library(ami.STANDIN_TABLES, ROOT / "build/ami_standin")


def ideal(swing, dt):
    h = np.zeros(4 * P)
    h[0] = swing / dt          # the pads' volts at the far end, no loss, no delay
    return h


def delayed(a, d_samples):
    """A crosstalk impulse a times the ideal channel's, d_samples later."""
    def h_x(swing, dt):
        return np.roll(ideal(swing, dt), d_samples) * a
    return h_x


def test_slope_of_the_stand_in_levels():
    assert SLOPE_V == pytest.approx(0.49851, abs=2e-5)


def test_an_aggressor_column_of_zero_stays_zero_and_leaves_the_victim(lib):
    """AMI_Init on [h, 0]: the victim's column as AMI_Init on h alone, the aggressor's zero;
    the victim's sub-eyes with a zero aggressor are lane_subeyes' to the last bit."""
    h = ideal(0.5, DT)
    alone = ami.initialise(lib, h, DT, tap_code=10, msb_code=32, lsb_code=32)
    both = ami.initialise(lib, h, DT, tap_code=10, msb_code=32, lsb_code=32, aggressors=[np.zeros(h.size)])
    cols = ami.init_columns(both, h.size)
    assert cols.shape == (2, h.size)
    assert np.array_equal(cols[0], np.asarray(alone.init_out))
    assert np.array_equal(cols[1], np.zeros(h.size))
    r = ami.lane_subeyes_with_aggressor(lib, VICTIM, AGGRESSOR, analog=ideal,
                                        crosstalk=lambda s, dt: np.zeros(4 * P), **KW)
    lone = ami.lane_subeyes(lib, VICTIM, analog=ideal, **KW)
    assert np.array_equal(r.v, r.v_alone) and np.array_equal(r.v_alone, lone.v)
    assert r.subeyes_v == r.alone_subeyes_v == lone.subeyes_v


@pytest.mark.parametrize("order", ["victim_first", "swapped"])
def test_a_known_crosstalk_impulse(lib, order):
    """h_x = 0.04 h, 3 UI later: AMI_Init's aggressor column is 0.04 times its victim column
    3 UI later (one linear filter, no history), and once settled the aggressor adds
    0.04 x 0.49851 x s(A[n-3]) V to the victim's symbol n, A the aggressor's level: it spans
    0.04 x 0.49851 x 1 = 19.94 mV, so each settled sub-eye closes by that from the stand-in's
    level spacing. With the two streams in either order, each order's far end is its own
    victim's plus its own aggressor's part."""
    vic, agg = (VICTIM, AGGRESSOR) if order == "victim_first" else (AGGRESSOR, VICTIM)
    r = ami.lane_subeyes_with_aggressor(lib, vic, agg, analog=ideal, crosstalk=delayed(0.04, 3 * P), **KW)
    assert r.columns[1] == pytest.approx(0.04 * np.roll(r.columns[0], 3 * P), abs=1e-9 * np.max(np.abs(r.columns[0])))
    lat = r.result.latency_ui
    n = np.arange(16, 416)
    x = r.v[(n + lat) * P + 48] - r.v_alone[(n + lat) * P + 48]       # settled (phase 48 of 64)
    assert x == pytest.approx(0.04 * SLOPE_V * STIM[agg[n - 3]], abs=1e-6)
    y = r.v[(n + lat) * P + 48]
    s = vic[n]
    settled = [y[s == i + 1].min() - y[s == i].max() for i in range(3)]
    assert settled == pytest.approx(np.diff(REF_LEVELS) - 0.04 * SLOPE_V, abs=1e-6)
    assert np.all(np.array(r.subeyes_v) >= np.array(settled) - 1e-9)
    assert np.all(np.array(r.subeyes_v) < np.array(r.alone_subeyes_v))


def test_unequal_stream_lengths_and_columns_are_refused(lib):
    with pytest.raises(ami.AmiError, match="aligned"):
        ami.lane_subeyes_with_aggressor(lib, VICTIM, AGGRESSOR[:-1], analog=ideal,
                                        crosstalk=delayed(0.04, 0), **KW)
    with pytest.raises(ami.AmiError, match="as long as"):
        ami.initialise(lib, ideal(0.5, DT), DT, tap_code=0, msb_code=32, lsb_code=32,
                       aggressors=[np.zeros(5)])


def test_crosstalk_impulse_of_a_delay_and_a_gain():
    """X(f) = g exp(-j 2 pi f D): h_x is g times the buffer's differential step into 100 ohm,
    differentiated, D later; its area is g times that step's final value (an ideal buffer of
    0.5 V swing and 50 ohm a side: 0.5 V)."""
    buf = ami.ideal_buffer(0.5, edge_s=20e-12)
    g, d = 0.03, 5 * P
    h_x = ami.crosstalk_impulse(buf, DT, 1 << 14, lambda f: g * np.exp(-2j * np.pi * f * d * DT))
    assert h_x.size == 1 << 14
    assert np.sum(h_x) * DT == pytest.approx(g * 0.5, rel=1e-6)
    step = np.cumsum(h_x) * DT
    assert np.max(np.abs(step[:d - 1])) < 1e-9
    assert step[d + P] == pytest.approx(g * 0.5, rel=1e-6)
    with pytest.raises(ami.AmiError, match="finite"):
        ami.crosstalk_impulse(buf, DT, 1 << 14, lambda f: np.full(f.shape, np.nan))
