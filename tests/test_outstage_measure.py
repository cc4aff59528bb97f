"""Known-answer tests of the output-stage measurements (tl.outstage).

Every input is built here from a stated rule: levels with a known spacing, resistor networks
whose impedances and reflections follow by hand, and exponential settling with a known time
constant.
"""

import math

import numpy as np
import pytest

from tl import outstage as m


# ---------------------------------------------------------------- RLM

def test_even_levels_give_one():
    r = m.rlm([-0.3, -0.1, 0.1, 0.3])
    assert r.es1 == pytest.approx(1 / 3)
    assert r.es2 == pytest.approx(1 / 3)
    assert r.rlm == pytest.approx(1.0)


def test_offset_and_scale_do_not_move_it():
    # the same spacing shifted by 1 V and doubled: RLM is a ratio about the mid level
    assert m.rlm([0.4, 0.8, 1.2, 1.6]).rlm == pytest.approx(1.0)


@pytest.mark.parametrize("levels,es1,es2,expected", [
    # inner level 1 squeezed to the middle by 30 mV: ES1 = 0.07/0.3, ES2 = 1/3: ES1 is the worse
    ((-0.3, -0.07, 0.1, 0.3), 0.07 / 0.3, 1 / 3, 0.7),
    # the same squeeze on level 2 instead: ES2 is the worse, the same figure
    ((-0.3, -0.1, 0.07, 0.3), 1 / 3, 0.07 / 0.3, 0.7),
])
def test_worse_of_the_two_is_taken_either_side(levels, es1, es2, expected):
    r = m.rlm(levels)
    assert r.es1 == pytest.approx(es1)
    assert r.es2 == pytest.approx(es2)
    assert r.rlm == pytest.approx(expected)


@pytest.mark.parametrize("levels,expected", [
    # inner level 1 pushed outwards by 30 mV: ES1 = 0.13/0.3, 3 ES1 = 1.3 but 2 - 3 ES1 = 0.7
    ((-0.3, -0.13, 0.1, 0.3), 0.7),
    # the same push on level 2
    ((-0.3, -0.1, 0.13, 0.3), 0.7),
    # level 1 pushed out (ES1 = 0.4: 2 - 1.2 = 0.8) and level 2 pulled in (ES2 = 0.3: 0.9):
    # the push outwards is the worse
    ((-0.3, -0.12, 0.09, 0.3), 0.8),
    # the same two moves on the other sides: still the push outwards, now of level 2
    ((-0.3, -0.09, 0.12, 0.3), 0.8),
])
def test_inner_level_pushed_outwards_reads_below_one(levels, expected):
    # IEEE 802.3 form: min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2); the one-sided min(3 ES1, 3 ES2)
    # would read 1.0 for the first two and 0.9 for the last two
    r = m.rlm(levels)
    assert r.rlm == pytest.approx(expected)
    assert r.rlm < 1


def test_lsb_ratio_off_by_two_percent():
    # differential levels -(Im + Il), -(Im - Il), Im - Il, Im + Il with Il = 0.51 Im:
    # RLM = 3 (Im - Il)/(Im + Il) = 3 x 0.49/1.51
    im, il = 1.0, 0.51
    r = m.rlm([-(im + il), -(im - il), im - il, im + il])
    assert r.rlm == pytest.approx(3 * 0.49 / 1.51)


def test_unequal_outer_levels_use_the_mid_of_the_outer_two():
    # V0 = -0.4, V3 = 0.2: Vmid = -0.1; ES1 = (-0.2 + 0.1)/(-0.3) = 1/3, ES2 = (0.1)/(0.3) = 1/3
    r = m.rlm([-0.4, -0.2, 0.0, 0.2])
    assert r.vmid_v == pytest.approx(-0.1)
    assert r.rlm == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [
    [-0.3, -0.1, 0.1],                   # three levels
    [-0.3, -0.1, 0.1, 0.3, 0.5],         # five
    [-0.3, float("nan"), 0.1, 0.3],      # not finite
    [0.3, 0.1, -0.1, -0.3],              # falling: a polarity slip
    [-0.3, 0.1, -0.1, 0.3],              # inner two swapped
    [0.1, 0.1, 0.1, 0.1],                # no levels at all
    ["a", "b", "c", "d"],                # not numbers
    [],
])
def test_garbled_levels_fail(levels):
    with pytest.raises(m.MeasureError):
        m.rlm(levels)


# ---------------------------------------------------------------- impedances and return loss

def z_of_pi(r_shunt, r_bridge):
    """Z of a pi network: r_shunt from each pad to ground, r_bridge between the pads
    (nodal analysis by hand: Y = [[1/rs + 1/rb, -1/rb], [-1/rb, 1/rs + 1/rb]])."""
    y = np.array([[1 / r_shunt + 1 / r_bridge, -1 / r_bridge],
                  [-1 / r_bridge, 1 / r_shunt + 1 / r_bridge]])
    return np.linalg.inv(y)


def test_z_matrix_is_assembled_by_injection():
    z = m.z_matrix(50 + 1j, 2.0, 3.0, 48 - 2j, i_inj_a=1.0)
    assert z[0, 0] == 50 + 1j and z[1, 0] == 2.0 and z[0, 1] == 3.0 and z[1, 1] == 48 - 2j
    # a current of 2 A halves every entry
    assert m.z_matrix(100, 4, 6, 96, i_inj_a=2.0)[1, 1] == 48


def test_matched_pair_has_no_reflection():
    assert abs(m.sdd11(np.diag([50.0, 50.0]))) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.return_loss_db(m.sdd11(np.diag([50.0, 50.0])))


@pytest.mark.parametrize("r_shunt,r_bridge", [(100.0, 1e12), (50.0, 200.0), (75.0, 150.0)])
def test_differential_reflection_of_a_symmetric_pi(r_shunt, r_bridge):
    # differential impedance 2 (rs || rb/2); Gamma_d = (Zd - 100)/(Zd + 100)
    zd = 2 * (r_shunt * (r_bridge / 2)) / (r_shunt + r_bridge / 2)
    gamma = (zd - 100) / (zd + 100)
    assert m.sdd11(z_of_pi(r_shunt, r_bridge)) == pytest.approx(gamma, abs=1e-9)


def test_return_loss_of_twice_the_impedance():
    # 100 ohm a side: Zd = 200, Gamma = 1/3, RL = 20 log10 3 = 9.542 dB
    rl = m.return_loss_db(m.sdd11(np.diag([100.0, 100.0])))
    assert rl == pytest.approx(20 * math.log10(3), abs=1e-9)
    # half the impedance (25 ohm a side) gives Gamma = -1/3: the same figure
    assert m.return_loss_db(m.sdd11(np.diag([25.0, 25.0]))) == pytest.approx(rl)


def test_capacitive_pad_return_loss():
    # 50 ohm a side with 200 fF each at 5.12 GHz: y = 1/50 + j w C; Z0 = 50 per port
    w = 2 * math.pi * 5.12e9
    zs = 1 / (1 / 50 + 1j * w * 200e-15)
    gamma = (zs - 50) / (zs + 50)
    assert m.return_loss_db(m.sdd11(np.diag([zs, zs]))) == pytest.approx(-20 * math.log10(abs(gamma)))
    assert -20 * math.log10(abs(gamma)) == pytest.approx(15.94, abs=0.05)


@pytest.mark.parametrize("z", [np.eye(3), np.array([[np.nan, 0], [0, 50]]), np.array([1, 2])])
def test_garbled_impedance_matrix_fails(z):
    with pytest.raises(m.MeasureError):
        m.sdd11(z)


@pytest.mark.parametrize("args", [(float("nan"), 0, 0, 50), ("x", 0, 0, 50)])
def test_garbled_injection_fails(args):
    with pytest.raises(m.MeasureError):
        m.z_matrix(*args)


@pytest.mark.parametrize("gamma", [1.5, float("nan"), complex(0, float("inf"))])
def test_impossible_reflection_fails(gamma):
    with pytest.raises(m.MeasureError):
        m.return_loss_db(gamma)


@pytest.mark.parametrize("values,expected", [
    ({"pad_p": 47.0, "pad_n": 54.0}, ("pad_n", 54.0)),      # high side worse
    ({"pad_p": 54.0, "pad_n": 47.0}, ("pad_p", 54.0)),      # the other order
    ({"pad_p": 44.0, "pad_n": 53.0}, ("pad_p", 44.0)),      # low side worse, outside
    ({"pad_p": 53.0, "pad_n": 44.0}, ("pad_n", 44.0)),
])
def test_worst_in_window_either_side(values, expected):
    assert m.worst_in_window(values, 45, 55) == expected


@pytest.mark.parametrize("values", [{}, {"pad_p": float("nan")}])
def test_worst_in_window_garbled(values):
    with pytest.raises(m.MeasureError):
        m.worst_in_window(values, 45, 55)


# ---------------------------------------------------------------- code nearest a target

def test_nearest_code_of_a_conductance_ladder():
    # G(z) = 16.8 mS + z x 0.2 mS (tx_drv's termination on paper): 20 mS, 50 ohm, at z = 16
    z = {c: 1 / (16.8e-3 + c * 0.2e-3) for c in range(32)}
    choice = m.nearest_code(z, 50.0, 32)
    assert choice.code == 16 and choice.z_ohm == pytest.approx(50.0)
    # with every leg 10 % high in resistance the nearest code moves up, to 26 (55 ohm at 16):
    # 1.1 / (16.8 + 0.2 z) mS = 50 ohm at z = 26
    z_hi = {c: 1.1 * v for c, v in z.items()}
    assert m.nearest_code(z_hi, 50.0, 32).code == 26


@pytest.mark.parametrize("z,code", [
    ({0: 52.0, 1: 49.0, 2: 47.0}, 1),      # 1 ohm under beats 2 ohm over
    ({0: 51.0, 1: 48.0, 2: 47.0}, 0),      # the other order: 1 ohm over beats 2 ohm under
    ({0: 53.0, 1: 51.0, 2: 49.0}, 1),      # a tie of 1 ohm either side: the lower code
])
def test_nearest_code_either_side(z, code):
    assert m.nearest_code(z, 50.0, 3).code == code


@pytest.mark.parametrize("z,n", [
    ({0: 50.0, 2: 49.0}, 3),               # a code missing
    ({0: 50.0, 1: 49.0, 2: 48.0, 3: 47.0}, 3),   # one too many
    ({0: 50.0, 1: float("nan"), 2: 48.0}, 3),    # not finite
    ({0: 50.0, 1: "x", 2: 48.0}, 3),       # not a number
    ({0: 50.0, 1: -49.0, 2: 48.0}, 3),     # a negative impedance
    ({"0": 50.0, "1": 49.0, "2": 48.0}, 3),  # codes not integers
    ({}, 0),
])
def test_nearest_code_garbled(z, n):
    with pytest.raises(m.MeasureError):
        m.nearest_code(z, 50.0, n)


# ---------------------------------------------------------------- settle time

def expo(tau_s, t0_s, v_from, v_to, t_end_s=2e-6, n=4001):
    t = np.linspace(0, t_end_s, n)
    v = np.where(t < t0_s, v_from, v_to + (v_from - v_to) * np.exp(-(t - t0_s) / tau_s))
    return t, v


def test_exponential_settles_in_ln50_tau():
    # from 0 to 0.3 V with tau 20 ns: within 2 % after tau ln(50) = 78.2 ns
    t, v = expo(20e-9, 100e-9, 0.0, 0.3)
    assert m.settle_time_s(t, v, 100e-9, 0.3, 0.02) == pytest.approx(20e-9 * math.log(50), rel=0.01)


def test_negative_level_and_falling_approach():
    # a negative level approached from above (from 0 to -0.1 V): the same ln(50) tau
    t, v = expo(10e-9, 50e-9, 0.0, -0.1)
    assert m.settle_time_s(t, v, 50e-9, -0.1, 0.02) == pytest.approx(10e-9 * math.log(50), rel=0.01)


def test_overshoot_counts_the_last_exit():
    # a step to 1.0 that rings to 1.05 at 300 ns and back: settled only after the ring
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 100e-9, 0.0, 1.0)
    v = v + np.where((t > 290e-9) & (t < 310e-9), 0.05, 0.0)
    assert m.settle_time_s(t, v, 100e-9, 1.0, 0.02) == pytest.approx(210e-9, abs=2e-9)


def test_never_leaves_band():
    t = np.linspace(0, 1e-6, 101)
    assert m.settle_time_s(t, np.full(101, 0.2), 0.5e-6, 0.2, 0.02) == 0.0


def test_unsettled_record_fails():
    # tau 1 us in a 2 us record: 13 % away at the end
    t, v = expo(1e-6, 0.0, 0.0, 0.3)
    with pytest.raises(m.MeasureError):
        m.settle_time_s(t, v, 0.0, 0.3, 0.02)


@pytest.mark.parametrize("t,v,t0,final", [
    ([0, 1, 2], [0, 1], 0.5, 1.0),                      # lengths differ
    ([0, 2, 1, 3], [0, 1, 1, 1], 0.5, 1.0),             # time not rising
    ([0, 1, 2, 3], [0, float("nan"), 1, 1], 0.5, 1.0),  # not finite
    ([0, 1, 2, 3], [0, 1, 1, 1], 5.0, 1.0),             # t0 after the record
    ([0, 1, 2, 3], [0, 1, 1, 1], 0.5, 0.0),             # final value zero: no band
])
def test_garbled_settle_input_fails(t, v, t0, final):
    with pytest.raises(m.MeasureError):
        m.settle_time_s(t, v, t0, final, 0.02)
