"""The self-resonance measurement of the coil bench (tl/coil.py): on a known L-C, the lowest
frequency of the two coils, and refused inputs."""
import math

import numpy as np
import pytest

from tl import coil


def parallel_lc(f, l_h, c_f, r_ohm=0.5):
    """(Re Z, Im Z) of (R + j w L) in parallel with C: an inductor with its own capacitance."""
    w = 2 * np.pi * np.asarray(f)
    z = 1 / (1 / (r_ohm + 1j * w * l_h) + 1j * w * c_f)
    return list(z.real), list(z.imag)


F = list(np.logspace(9, np.log10(200e9), 93))


def test_known_lc():
    # 1 nH with 100 fF: 1 / (2 pi sqrt(L C)) = 15.92 GHz (the 0.5 ohm moves it by 0.01 %)
    f0 = 1 / (2 * math.pi * math.sqrt(1e-9 * 100e-15))
    got = coil.srf_hz(F, *parallel_lc(F, 1e-9, 100e-15))
    assert got == pytest.approx(f0, rel=0.005)
    # 4x the capacitance halves it: a factor of 2 is caught
    got4 = coil.srf_hz(F, *parallel_lc(F, 1e-9, 400e-15))
    assert got4 == pytest.approx(f0 / 2, rel=0.005)


def test_the_crossing_is_from_inductive_to_capacitive():
    # a sign-flipped record (capacitive at the start) is refused, not read as a resonance
    r, x = parallel_lc(F, 1e-9, 100e-15)
    with pytest.raises(coil.MeasureError, match="not inductive"):
        coil.srf_hz(F, r, [-v for v in x])


def test_no_resonance_in_the_sweep_is_refused():
    with pytest.raises(coil.MeasureError, match="stays inductive"):
        coil.srf_hz(F, *parallel_lc(F, 1e-9, 1e-18))


def test_garbled_records_are_refused():
    r, x = parallel_lc(F, 1e-9, 100e-15)
    with pytest.raises(coil.MeasureError):
        coil.srf_hz(F, r, x[:-1])
    with pytest.raises(coil.MeasureError):
        coil.srf_hz(F[:5] + [float("nan")] + F[6:], r, x)
    with pytest.raises(coil.MeasureError):
        coil.srf_hz(list(reversed(F)), r, x)
    with pytest.raises(coil.MeasureError):
        coil.srf_hz([], [], [])


def test_worst_is_the_lower_in_both_orders():
    assert coil.worst_srf({"p": 34e9, "n": 31e9}) == ("n", 31e9)
    assert coil.worst_srf({"n": 31e9, "p": 34e9}) == ("n", 31e9)
    assert coil.worst_srf({"p": 29e9, "n": 31e9}) == ("p", 29e9)
    with pytest.raises(coil.MeasureError):
        coil.worst_srf({})
