"""Two lanes of one PRBS13 (tl.prbs.level_dependence): whether the aggressor's levels depend on
the victim's, and the model's offset between the two lanes (tl.model.AGGRESSOR_OFFSET_SYMBOLS)."""
import numpy as np
import pytest

from tl import model, prbs

PERIOD = prbs.period_symbols()
LAGS = range(-24, 25)                 # UI: more than the channel's and the pulse window's reach


def shifted(k):
    return list(np.roll(np.array(PERIOD), -k))


def test_a_lane_against_itself_is_wholly_dependent():
    # lag 0: only the four pairs (a, a) occur, each about a quarter of the period: 16/4 - 1 = 3
    assert prbs.level_dependence(PERIOD, PERIOD, [0]) == pytest.approx(3.0, abs=0.01)
    # a lag of one symbol finds the same dependence in a lane one symbol on
    assert prbs.level_dependence(PERIOD, shifted(1), [-1]) == pytest.approx(3.0, abs=0.01)


def test_half_a_period_of_symbols_is_one_bit_from_the_victim():
    # 4095 and 4096 symbols are 8190 and 8192 bits: one bit from the victim's own mod 8191
    for k in (4095, 4096):
        assert prbs.level_dependence(PERIOD, shifted(k), LAGS) >= 0.99


def test_the_models_offset_leaves_the_lanes_independent():
    k = model.AGGRESSOR_OFFSET_SYMBOLS
    assert k == 2048
    assert prbs.level_dependence(PERIOD, shifted(k), LAGS) < 0.005


def test_the_worst_lag_is_found_first_or_last():
    other = shifted(4095)
    dependent = [d for d in LAGS if prbs.level_dependence(PERIOD, other, [d]) > 0.5]
    assert dependent, "half a period must be dependent at some lag"
    d = dependent[0]
    quiet = [x for x in LAGS if x not in dependent][:3]
    first = prbs.level_dependence(PERIOD, other, [d] + quiet)
    last = prbs.level_dependence(PERIOD, other, quiet + [d])
    assert first == last >= 0.99
    assert prbs.level_dependence(PERIOD, other, quiet) < 0.005


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        prbs.level_dependence(PERIOD[:-1], PERIOD, [0])
    with pytest.raises(ValueError):
        prbs.level_dependence(PERIOD, PERIOD[:-1] + [4], [0])
    with pytest.raises(ValueError):
        prbs.level_dependence(PERIOD, PERIOD, [])
    with pytest.raises(ValueError):
        prbs.level_dependence(PERIOD, PERIOD, [0.5])
