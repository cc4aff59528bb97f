"""The value held before a record, as the lane takes it (benches.lane.held_mean_v) and as the
AMI's far end holds it (tl.ami.far_end): known answers worked on paper.

The lane holds its near end's mean over the data before the record (not the operating point's
level), and the AMI and the link model hold their own waveform's mean alike; these cases check
the held value and that it enters each far end as a value held from long before."""

import numpy as np
import pytest

from benches import lane
from benches.lib import BenchError
from tl import ami

UI = lane.UI_S


def test_held_mean_is_the_time_weighted_mean_from_the_first_symbol():
    # 0.3 V up to the first symbol (left out), then 1.0 V for 40 UI and -0.5 V for 120 UI, on
    # unequal steps (0.1 UI, then 0.5 UI: ngspice's own are unequal too): the mean over time is (40 - 60) / 160 = -0.125 V, not the
    # mean of the samples and not the operating point's 0.3 V
    t_first = 3.25 * UI
    t = np.concatenate([np.linspace(0, t_first, 7),
                        t_first + np.linspace(0, 40, 401)[1:] * UI,
                        t_first + 40 * UI + np.linspace(0, 120, 241)[1:] * UI])
    v = np.where(t <= t_first, 0.3, np.where(t <= t_first + 40 * UI, 1.0, -0.5))
    v[6] = 1.0                                  # the first symbol's sample itself
    held = lane.held_mean_v({"t": t, "v_near": v}, t_first)
    assert held == pytest.approx(-0.125, abs=0.004)
    # the two levels the other way round: +0.125 V (a swapped sign is caught)
    held2 = lane.held_mean_v({"t": t, "v_near": 0.5 - v}, t_first)
    assert held2 == pytest.approx(0.5 + 0.125, abs=0.004)


@pytest.mark.parametrize("t_end", [0.0, 3.25])
def test_held_mean_of_a_record_without_data_fails(t_end):
    t = np.linspace(0, max(t_end, 1e-3) * UI, 11)
    with pytest.raises(BenchError):
        lane.held_mean_v({"t": t, "v_near": np.zeros(t.size)}, 3.25 * UI)


def test_ami_far_end_relaxes_from_the_held_value():
    # h a one-pole impulse of area 1 (tau = 50 ps, dt = 1 ps): x at 0.7 from its first sample
    # with 0.2 held before gives 0.7 - 0.5 exp(-t / tau) (within the grid's step); held at its
    # first sample (the default) the far end is 0.7 throughout
    dt, tau = 1e-12, 50e-12
    k = np.arange(4000)
    h = np.exp(-k * dt / tau) / tau * (1 - np.exp(-dt / tau)) / (dt / tau)
    x = np.full(2000, 0.7)
    for held, level in ((0.2, 0.7), (0.7, 0.2)):
        v = ami.far_end(np.full(2000, level), h, dt, x_held=held)
        paper = level + (held - level) * np.exp(-(k[:2000] + 1) * dt / tau)
        np.testing.assert_allclose(v, paper, rtol=0, atol=1e-3)
    np.testing.assert_allclose(ami.far_end(x, h, dt), 0.7 * np.sum(h) * dt, rtol=0, atol=1e-12)
    with pytest.raises(ami.AmiError):
        ami.far_end(x, h, dt, x_held=float("nan"))
