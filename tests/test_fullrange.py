"""Tests of the full-range INL and DNL (meas/fullrange.py)."""

import math

import numpy as np
import pytest

from meas.fullrange import LinearityError, linearity

LSB = 0.8 / 256
PER_LSB = 16


def ramp(transitions):
    """A uniform ramp 4 LSB past each end, converted through the given transitions (codes 1 ... 255)."""
    vins = 0.2 - 4 * LSB + (np.arange(264 * PER_LSB) + 0.5) * LSB / PER_LSB
    return vins, np.searchsorted(transitions, vins, side="right")


def ideal_transitions():
    return 0.2 + np.arange(1, 256) * LSB


def moved(narrow, wide, amount=0.5):
    """Code narrow made amount LSB narrower and code wide made as much wider; the ends stay put."""
    transitions = ideal_transitions()
    transitions[narrow:] -= amount * LSB
    transitions[wide:] += amount * LSB
    return transitions


def test_ideal_ramp_reads_zero():
    result = linearity(*ramp(ideal_transitions()))
    assert result.dnl_lsb < 1e-9
    assert result.inl_lsb < 1e-9
    assert result.lsb == pytest.approx(LSB)
    assert result.missing == []


@pytest.mark.parametrize("narrow, wide", [(100, 150), (150, 100)])
def test_narrow_and_wide_codes_in_either_order(narrow, wide):
    result = linearity(*ramp(moved(narrow, wide)))
    assert result.dnl[narrow] == pytest.approx(-0.5, abs=1e-6)
    assert result.dnl[wide] == pytest.approx(0.5, abs=1e-6)
    assert result.dnl_lsb == pytest.approx(0.5, abs=1e-6)
    # between the two codes every transition sits half an LSB off, low after the narrow code
    middle = (narrow + wide) // 2 + 1
    assert result.inl[middle] == pytest.approx(-0.5 if narrow < wide else 0.5, abs=1e-6)
    assert result.inl_lsb == pytest.approx(0.5, abs=1e-6)


def test_endpoint_fit_removes_gain_and_offset():
    transitions = 0.21 + np.arange(1, 256) * LSB * 0.97
    result = linearity(*ramp(transitions))
    # transitions off the ramp's grid are located to 1/16 LSB; an unfitted gain would leave 7.6 LSB
    assert result.inl_lsb < 1.5 / PER_LSB
    assert result.dnl_lsb < 2.5 / PER_LSB
    assert result.lsb == pytest.approx(0.97 * LSB, rel=1e-3)


def test_missing_code():
    result = linearity(*ramp(moved(77, 200, amount=1.0)))
    assert result.missing == [77]
    assert result.dnl[77] == pytest.approx(-1.0)
    assert result.dnl[200] == pytest.approx(1.0)


def test_non_monotonic_record_counts_widths():
    vins, codes = ramp(ideal_transitions())
    # a flicker inside code 60 leaves its width alone
    index = np.flatnonzero(codes == 60)[3]
    codes[index], codes[index + 1] = codes[index + 1], codes[index]
    assert linearity(vins, codes).dnl_lsb < 1e-9


def test_ramp_short_of_an_end_fails():
    vins, codes = ramp(ideal_transitions())
    keep = vins < 0.99
    with pytest.raises(LinearityError, match="end"):
        linearity(vins[keep], codes[keep])


@pytest.mark.parametrize("garble", ["empty", "length", "text", "nan", "code", "falling", "uneven"])
def test_garbled_record_fails(garble):
    vins, codes = ramp(ideal_transitions())
    vins, codes = list(vins), list(codes)
    if garble == "empty":
        vins, codes = [], []
    elif garble == "length":
        codes = codes[:-1]
    elif garble == "text":
        codes[40] = "x7"
    elif garble == "nan":
        vins[40] = math.nan
    elif garble == "code":
        codes[40] = 256
    elif garble == "falling":
        vins = vins[::-1]
    elif garble == "uneven":
        vins[40] += LSB / 4
    with pytest.raises(LinearityError):
        linearity(vins, codes)
