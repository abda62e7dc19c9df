"""Tests of the best-fit line."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from linefit import fit_line, max_deviation  # noqa: E402


def test_exact_line_has_no_deviation():
    x = np.linspace(-150, 150, 13)
    slope, offset, residuals = fit_line(x, 2.4 * x - 7.0)
    assert slope == pytest.approx(2.4, rel=1e-12)
    assert offset == pytest.approx(-7.0, abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9


def test_cubic_gives_its_known_deviation():
    # On a dense symmetric grid over [-1, 1] the fit of x^3 has slope 3/5
    # and its largest residual 2/5, at the ends
    x = np.linspace(-1.0, 1.0, 20001)
    deviation, slope = max_deviation(x, 3.0 * x + 0.5 * x**3)
    assert slope == pytest.approx(3.0 + 0.5 * 0.6, rel=1e-3)
    assert deviation == pytest.approx(0.5 * 0.4, rel=1e-3)


def test_deviation_sign_and_order_do_not_matter():
    x = np.linspace(-1.0, 1.0, 101)
    up, _ = max_deviation(x, x + 0.1 * x**3)
    down, _ = max_deviation(x[::-1], -(x + 0.1 * x**3)[::-1])
    assert up == pytest.approx(down, rel=1e-12)


def test_largest_residual_is_picked_from_either_side():
    x = np.arange(7.0)
    y = x.copy()
    y[1] += 0.3
    y[5] -= 0.6
    deviation, _ = max_deviation(x, y)
    _, _, residuals = fit_line(x, y)
    assert np.argmax(np.abs(residuals)) == 5
    assert deviation == pytest.approx(-residuals[5])
    assert deviation > 0.4
    y2 = x.copy()
    y2[1] -= 0.6
    y2[5] += 0.3
    assert max_deviation(x, y2)[0] == pytest.approx(deviation, rel=1e-9)


@pytest.mark.parametrize(
    "x, y",
    [
        ([], []),
        ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
        ([1.0, 2.0, 3.0], [1.0, 2.0]),
        ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
        ([1.0, 2.0], [1.0, 2.0]),
    ],
)
def test_bad_input_raises(x, y):
    with pytest.raises(ValueError):
        max_deviation(x, y)
