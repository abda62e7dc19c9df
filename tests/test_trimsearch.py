"""Tests of the trim search (meas/trimsearch.py)."""

import math

import pytest

from meas.trimsearch import TrimSearchError, search


def law(gain_at_zero, per_code, calls=None):
    """A fine step that moves by per_code a code, slightly bent like a 1/I law."""

    def measure(codes):
        if calls is not None:
            calls.append(list(codes))
        return {code: gain_at_zero + per_code * code + 0.004 * per_code * code * code for code in codes}

    return measure


@pytest.mark.parametrize("per_code", [0.37, -0.37])
def test_answer_inside_either_direction(per_code):
    calls = []
    start = 32 - per_code * 5 - 0.004 * per_code * 25
    found = search(law(start, per_code, calls), 32.0, 0.25)
    assert found.code == 5
    assert abs(found.value - 32.0) <= 0.25
    assert not found.at_end
    assert len(calls[0]) == 2
    assert len(found.tried) <= 5
    assert found.tried[found.code] == found.value


def test_keeps_going_past_the_first_secant():
    # On a 1/I law the secant through codes 16 and 24 lands on 22, a quarter code off
    found = search(lambda codes: {code: 40 - 160 / (code + 4) for code in codes}, 33.6, 0.02)
    assert found.code == 21
    assert abs(found.value - 33.6) <= 0.02
    assert sorted(found.tried) == [16, 21, 22, 24]


@pytest.mark.parametrize("per_code", [0.3, -0.3])
def test_answer_past_the_high_end_raises(per_code):
    target = 30.0 + 40 * abs(per_code)
    base = 30.0 if per_code > 0 else 30.0 + 0.3 * 31 + 0.004 * 0.3 * 31 * 31
    measure = law(base, per_code)
    end = 31 if per_code > 0 else 0
    with pytest.raises(TrimSearchError, match=f"code {end} gives"):
        search(measure, target, 0.25)


def test_answer_past_the_low_end_raises():
    with pytest.raises(TrimSearchError, match="code 0 gives 30"):
        search(law(30.0, 0.3), 25.0, 0.25)


def test_end_code_within_tolerance_is_flagged():
    found = search(law(31.9, 0.3), 32.0, 0.25)
    assert found.code == 0
    assert found.at_end


def test_garbled_value_fails():
    def measure(codes):
        return {code: (math.nan if code == 24 else 30.0 + code * 0.1) for code in codes}

    with pytest.raises(TrimSearchError, match="code 24"):
        search(measure, 32.0, 0.25)
    with pytest.raises(TrimSearchError, match="code 24"):
        search(lambda codes: {16: 31.0}, 32.0, 0.25)


def test_non_monotonic_law_fails():
    def measure(codes):
        return {code: 30.0 + 0.02 * (code - 20) ** 2 for code in codes}

    with pytest.raises(TrimSearchError, match="not monotonic"):
        search(measure, 29.0, 0.01)


def test_no_code_meets_a_tight_tolerance():
    with pytest.raises(TrimSearchError, match="no code meets"):
        search(law(20.0, 1.0), 30.5 + 0.004 * 110, 0.1)
