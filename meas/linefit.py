"""Best-fit line and the largest deviation from it."""

import numpy as np


def _clean(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("x and y must be one-dimensional")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} values, y has {y.size}")
    if x.size < 3:
        raise ValueError("a line fit needs at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds NaN or infinity")
    if np.ptp(x) == 0:
        raise ValueError("x holds a single value")
    return x, y


def fit_line(x, y):
    """Least-squares line y = slope * x + offset; returns slope, offset, residuals."""
    x, y = _clean(x, y)
    xm, ym = x.mean(), y.mean()
    slope = np.sum((x - xm) * (y - ym)) / np.sum((x - xm) ** 2)
    offset = ym - slope * xm
    return slope, offset, y - (slope * x + offset)


def max_deviation(x, y):
    """Largest absolute residual from the best-fit line, with the fitted slope."""
    slope, _, residuals = fit_line(x, y)
    return float(np.max(np.abs(residuals))), float(slope)
