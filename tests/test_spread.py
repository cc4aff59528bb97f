"""tl.spread: the sample sigma of a mismatch figure and its chi-square interval."""

import math

import pytest

from tl.spread import SpreadError, spread

# tx_cmp's header: its offset over 8 mismatch samples (cmp bench, tt), sigma 2.0 mV, whose 95 %
# interval is 1.3 .. 4.1 mV.
CMP_8 = [-1.12, 1.26, 2.12, -3.12, -2.98, -1.22, -0.09, 1.51]


def test_known_sigma_and_interval():
    s = spread(CMP_8)
    assert s.n == 8
    assert s.sigma == pytest.approx(2.0026, abs=1e-4)
    # chi-square quantiles with 7 degrees of freedom: 16.013 (0.975) and 1.690 (0.025)
    assert s.sigma_lo == pytest.approx(2.0026 * math.sqrt(7 / 16.0128), rel=1e-4)
    assert s.sigma_hi == pytest.approx(2.0026 * math.sqrt(7 / 1.68987), rel=1e-4)
    assert s.sigma_lo < s.sigma < s.sigma_hi


def test_sigma_scales_and_ignores_the_mean():
    base = spread([1.0, -1.0, 2.0, -2.0])
    doubled = spread([2.0, -2.0, 4.0, -4.0])
    shifted = spread([11.0, 9.0, 12.0, 8.0])
    assert doubled.sigma == pytest.approx(2 * base.sigma)      # a factor of 2 shows
    assert shifted.sigma == pytest.approx(base.sigma)          # the mean is taken out
    assert shifted.mean == pytest.approx(10.0)
    assert shifted.rms > shifted.sigma                          # rms is about zero
    # sigma of +-1, +-2: sqrt((1 + 1 + 4 + 4) / 3)
    assert base.sigma == pytest.approx(math.sqrt(10 / 3))
    # the order of the samples does not matter
    assert spread([-2.0, 2.0, -1.0, 1.0]).sigma == pytest.approx(base.sigma)


def test_more_samples_narrow_the_interval():
    few = spread([1.0, -1.0] * 4)
    many = spread([1.0, -1.0] * 16)
    assert (many.sigma_hi - many.sigma_lo) < (few.sigma_hi - few.sigma_lo)


@pytest.mark.parametrize("values,kwargs", [
    ([1.0], {}),                                   # one sample: no sigma
    ([], {}),
    ([1.0, 2.0, 3.0], {"min_samples": 16}),        # fewer than asked for
    ([1.0, float("nan"), 2.0], {}),                # a sample that failed
    ([1.0, "garbled", 2.0], {}),
    ([1.0, 2.0, 3.0], {"confidence": 1.0}),
    ([1.0, 2.0, 3.0], {"confidence": 0.0}),
])
def test_bad_input_is_refused(values, kwargs):
    with pytest.raises(SpreadError):
        spread(values, **kwargs)
