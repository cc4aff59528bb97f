"""The pad coil's measurements (bench coil, benches/coil.py): the self-resonance of a one-port
impedance Z(f), and the worst of several.

Self-resonance: the lowest frequency at which the impedance's reactance crosses from inductive
(Im Z > 0) to capacitive (Im Z < 0), the coil's other end grounded (C. P. Yue, S. S. Wong,
"Physical Modeling of Spiral Inductors on Silicon", the section on the model's figures of merit:
the self-resonant frequency, where the quality factor falls to zero). Between the two sweep
points that bracket the sign change the crossing is interpolated linearly in the susceptance
Im Y against log f.
"""

from __future__ import annotations

import math
from typing import Mapping, Sequence


class MeasureError(ValueError):
    """A record from which the figure cannot be read."""


def srf_hz(f_hz: Sequence[float], z_real: Sequence[float], z_imag: Sequence[float]) -> float:
    """The first crossing of the reactance from inductive to capacitive over the sweep f_hz
    (rising, positive, finite). Read on the susceptance Im Y = -Im Z / |Z|^2, which has the same
    zero and changes sign smoothly there, where Im Z of a lightly damped resonance leaps from a
    large positive to a large negative value between two points. The sweep must start
    inductive; a sweep that never crosses, or starts capacitive, is refused."""
    f, zr, zi = list(f_hz), list(z_real), list(z_imag)
    if not (len(f) == len(zr) == len(zi)) or len(f) < 2:
        raise MeasureError(f"srf: {len(f)} frequencies, {len(zr)} and {len(zi)} values")
    for k, (fk, a, b) in enumerate(zip(f, zr, zi)):
        if not (math.isfinite(fk) and math.isfinite(a) and math.isfinite(b)) or fk <= 0:
            raise MeasureError(f"srf: point {k} is not finite or not positive ({fk}, {a}, {b})")
        if a == 0 and b == 0:
            raise MeasureError(f"srf: Z is zero at point {k}")
        if k and fk <= f[k - 1]:
            raise MeasureError(f"srf: frequencies do not rise at point {k}")
    by = [-b / (a * a + b * b) for a, b in zip(zr, zi)]
    if not by[0] < 0:
        raise MeasureError(f"srf: the sweep starts with Im Z = {zi[0]:g} at {f[0]:g} Hz, not inductive")
    for k in range(1, len(f)):
        if by[k] > 0 >= by[k - 1]:
            a, b = math.log(f[k - 1]), math.log(f[k])
            t = -by[k - 1] / (by[k] - by[k - 1])
            return math.exp(a + t * (b - a))
    raise MeasureError(f"srf: the reactance stays inductive up to {f[-1]:g} Hz")


def worst_srf(by_coil: Mapping[str, float]) -> tuple[str, float]:
    """The coil with the lowest self-resonance (the worse coil), and its value."""
    if not by_coil:
        raise MeasureError("srf: no coils")
    name = min(by_coil, key=lambda k: by_coil[k])
    return name, by_coil[name]
