"""Tests of the accuracy comparison (benches/reference.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from meas.transfer import Conversion, TransferError  # noqa: E402
from reference import compare, stage_delta  # noqa: E402

DELTA = 15e-12


def conversion(fine, shift=None):
    leads = [(fine - 1 - stage) * DELTA for stage in range(48)]
    if shift:
        stage, amount = shift
        leads[stage] += amount
    return Conversion(0.6, 0, 3, int(fine), leads, [])


def test_delta_from_the_leads():
    assert stage_delta(conversion(20.3).leads) == pytest.approx(DELTA, rel=1e-9)


def test_worst_difference_in_either_conversion():
    tight = [conversion(20.3), conversion(39.6)]
    early = [conversion(20.3, (3, 2e-12)), conversion(39.6, (40, -0.5e-12))]
    late = [conversion(20.3, (3, 0.5e-12)), conversion(39.6, (40, -2e-12))]
    for loose in (early, late):
        worst, delta = compare(tight, loose)
        assert worst == pytest.approx(2e-12, rel=1e-6)
        assert delta == pytest.approx(DELTA, rel=1e-9)


def test_missing_or_rising_leads_fail():
    with pytest.raises(TransferError):
        compare([conversion(20.3)], [conversion(20.3, (5, math.nan))])
    with pytest.raises(TransferError):
        compare([conversion(20.3)], [])
    rising = conversion(20.3)
    rising.leads.reverse()
    with pytest.raises(TransferError):
        compare([rising], [rising])


def test_setting_with_a_race_window():
    from reference import solver_option

    solver = solver_option("1e-3,1,0,20e-12")
    assert (solver.reltol, solver.trtol, solver.max_step, solver.window) == (1e-3, 1, None, 20e-12)
    assert solver_option("1e-4,1,20e-12").window is None


def test_garbled_setting_fails():
    import argparse

    from reference import solver_option

    with pytest.raises(argparse.ArgumentTypeError):
        solver_option("1e-3,1")
    with pytest.raises(ValueError):
        solver_option("1e-3,one,0")
