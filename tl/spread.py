"""The spread of a figure over mismatch samples: its sample sigma and that sigma's confidence
interval.

| quantity                                  | symbol     | name in code          | unit          |
|-------------------------------------------|------------|-----------------------|---------------|
| the figure in sample i, i = 1 .. n        | x_i        | ``values[i - 1]``     | as given      |
| sample mean                               | m          | ``mean``              | as given      |
|   m = sum(x_i) / n                                                                            |
| sample sigma (n - 1 degrees of freedom)   | s          | ``sigma``             | as given      |
|   s = sqrt(sum((x_i - m)^2) / (n - 1))                                                        |
| root mean square about zero               | r          | ``rms``               | as given      |
|   r = sqrt(sum(x_i^2) / n)                                                                    |
| two-sided confidence level                | 1 - alpha  | ``confidence``        | -             |
| interval of the true sigma                | [s_lo, s_hi] | ``sigma_lo``, ``sigma_hi`` | as given |
|   s_lo = s sqrt((n - 1) / chi2(1 - alpha/2; n - 1)),                                          |
|   s_hi = s sqrt((n - 1) / chi2(alpha/2; n - 1))                                               |

chi2(p; k) is the p quantile of the chi-square distribution with k degrees of freedom: for
normally distributed samples, (n - 1) s^2 / sigma^2 follows it, which gives the interval.
The mean is estimated, not assumed zero: a figure whose true mean is zero by symmetry (an
offset with no systematic part) loses one degree of freedom for it; ``rms`` is printed beside.
Fewer than ``min_samples`` values (at least 2), a value that is not a finite number, or a
confidence outside (0, 1) raises ``SpreadError``: a spread that cannot be estimated is never a
pass.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np
from scipy.stats import chi2


class SpreadError(ValueError):
    """Too few samples, a value that is not a finite number, or a meaningless confidence."""


@dataclass(frozen=True)
class Spread:
    n: int
    mean: float
    sigma: float
    rms: float
    confidence: float
    sigma_lo: float
    sigma_hi: float


def spread(values: Sequence[float], confidence: float = 0.95, min_samples: int = 2) -> Spread:
    """m, s, r and the interval [s_lo, s_hi] of the module's table."""
    if not (0.0 < confidence < 1.0):
        raise SpreadError(f"spread: confidence {confidence} is not inside (0, 1)")
    try:
        x = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise SpreadError(f"spread: not numbers: {values!r}") from None
    if x.ndim != 1:
        raise SpreadError(f"spread: expected a list of numbers, got shape {x.shape}")
    n = int(x.size)
    if n < max(2, min_samples):
        raise SpreadError(f"spread: {n} samples, at least {max(2, min_samples)} needed")
    if not np.all(np.isfinite(x)):
        raise SpreadError(f"spread: not finite: {x}")
    m = float(x.mean())
    s = float(math.sqrt(float(np.sum((x - m) ** 2)) / (n - 1)))
    r = float(math.sqrt(float(np.sum(x ** 2)) / n))
    alpha = 1.0 - confidence
    k = n - 1
    s_lo = s * math.sqrt(k / chi2.ppf(1.0 - alpha / 2.0, k))
    s_hi = s * math.sqrt(k / chi2.ppf(alpha / 2.0, k))
    return Spread(n=n, mean=m, sigma=s, rms=r, confidence=confidence, sigma_lo=float(s_lo),
                  sigma_hi=float(s_hi))
