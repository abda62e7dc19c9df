"""Tests of the ramp's transfer figures (meas/transfer.py)."""

import math

import pytest

from meas.transfer import Conversion, TransferError, average_power, endpoint_inl, fine_position, located_transfer

LSB = 0.8 / 256
DELTA = 15e-12


def ideal_code_centre(code):
    return 0.2 + (code + 0.5) * LSB


def conversion(vin, gain=1.0, threshold=0.6, bend=None, dead_stage=None):
    """A converter with fine gain `gain`, the coarse step at `threshold`, and leads along 48 stages."""
    coarse = sum(vin > 0.3 + 0.1 * k for k in range(7) if k != 3) + (vin > threshold)
    residue = vin - (0.25 + 0.1 * coarse)
    fine = 24 + gain * residue / LSB
    if bend:
        fine += bend(vin)
    leads = [(fine - 1 - stage) * DELTA for stage in range(48)]
    ones = sum(lead > 0 for lead in leads)
    if dead_stage is not None and leads[dead_stage] > 0:
        ones -= 1
    preamp = [vin - (0.3 + 0.1 * k) for k in range(7)]
    preamp[3] = vin - threshold
    code = 32 * coarse + ones - 8
    return Conversion(vin, code, coarse, ones, leads, preamp)


def ramp(**options):
    return [conversion(ideal_code_centre(code), **options) for code in range(112, 144)]


def test_fine_position_counts_ones():
    leads = [(9.3 - stage) * DELTA for stage in range(48)]
    assert fine_position(leads) == pytest.approx(10.3, abs=1e-9)
    assert math.floor(fine_position(leads)) == sum(lead > 0 for lead in leads)


def test_ideal_ramp_reads_zero():
    found = located_transfer(ramp(), LSB)
    assert found.dnl_max < 0.002
    assert found.missing == [] and found.down_steps == 0 and found.mismatches == []
    assert min(found.dnl) == 113 and max(found.dnl) == 142
    runs = ramp()
    assert endpoint_inl([one.vin for one in runs], [one.code for one in runs], LSB) == pytest.approx(0, abs=1e-9)


def test_gain_error_at_the_coarse_step():
    # gain 0.97 with the comparator on 0.6 V: codes 127 and 128 are each 16 - 15/0.97 LSB wide
    found = located_transfer(ramp(gain=0.97), LSB)
    expected = 16 - 15 / 0.97 - 1
    assert found.dnl[127] == pytest.approx(expected, abs=0.01)
    assert found.dnl[128] == pytest.approx(expected, abs=0.01)
    assert found.dnl[120] == pytest.approx(1 / 0.97 - 1, abs=0.01)


def test_narrow_code_is_seen():
    # gain 0.97 and the comparator 0.495 LSB low: code 127 is 0.04 LSB wide, yet every code appears once
    runs = ramp(gain=0.97, threshold=0.6 - 0.495 * LSB)
    found = located_transfer(runs, LSB)
    assert found.dnl[127] == pytest.approx(-0.959, abs=0.01)
    assert found.dnl_max == pytest.approx(0.959, abs=0.01)
    assert [one.code for one in runs] == list(range(112, 144))


def test_smooth_drift_is_not_dnl():
    # 0.7 LSB of bow over the ramp, slope at most 2 x 0.7 / 16 LSB a code: the integer steps jump,
    # the located widths stay within 0.09 LSB of 1
    bow = lambda vin: 0.7 * ((vin - 0.6) / (16 * LSB)) ** 2
    runs = ramp(bend=bow)
    steps = [b.code - a.code for a, b in zip(runs, runs[1:])]
    assert set(steps) != {1}
    found = located_transfer(runs, LSB)
    assert 0.05 < found.dnl_max < 0.1
    assert found.missing == []


def test_missing_and_overlapping_codes():
    found = located_transfer(ramp(gain=0.9), LSB)
    assert found.missing == [127, 128]
    assert found.dnl[127] == -1
    found = located_transfer(ramp(gain=1.1), LSB)
    assert found.down_steps >= 1


def test_dead_delay_comparator_is_caught():
    found = located_transfer(ramp(dead_stage=20), LSB)
    assert found.mismatches
    assert all(code < located for _, code, located in found.mismatches)


def test_order_of_conversions_does_not_matter():
    runs = ramp(gain=0.97, threshold=0.6 - 0.495 * LSB)
    forward = located_transfer(runs, LSB)
    backward = located_transfer(list(reversed(runs)), LSB)
    assert forward.dnl == backward.dnl


def test_garbled_ramp_fails():
    runs = ramp()
    runs[5].leads[3] = float("nan")
    with pytest.raises(TransferError):
        located_transfer(runs, LSB)
    with pytest.raises(TransferError):
        located_transfer([], LSB)
    twice = ramp()
    twice[4].vin = twice[3].vin
    with pytest.raises(TransferError):
        located_transfer(twice, LSB)
    short = ramp()
    short[16].preamp = []
    with pytest.raises(TransferError):
        located_transfer(short, LSB)


def test_endpoint_inl_known_answers():
    vins = [0.1 * n for n in range(10)]
    codes = [2 * n for n in range(10)]
    assert endpoint_inl(vins, codes, 0.05) == pytest.approx(0, abs=1e-9)
    bumped = list(codes)
    bumped[4] += 1
    assert endpoint_inl(vins, bumped, 0.05) == pytest.approx(1.0)
    bumped[7] -= 1.5
    assert endpoint_inl(vins, bumped, 0.05) == pytest.approx(1.5)
    bumped[4] += 1.5
    assert endpoint_inl(vins, bumped, 0.05) == pytest.approx(2.5)


def test_endpoint_inl_bounds_the_slope():
    vins = [0.2 + (code + 0.5) * LSB for code in range(112, 144)]
    codes = list(range(112, 144))
    assert endpoint_inl(vins, [code + 0.3 for code in codes], LSB) == pytest.approx(0, abs=1e-9)
    assert endpoint_inl(vins, [round(112 + 0.9 * n) for n in range(32)], LSB) < 1
    # stuck on one code, half gain and double gain each read zero after a fit, so they fail
    for wrong in ([127] * 32, [112 + n // 2 for n in range(32)], [112 + 2 * n for n in range(32)]):
        with pytest.raises(TransferError):
            endpoint_inl(vins, wrong, LSB)
    with pytest.raises(TransferError):
        endpoint_inl(vins, codes, 0.0)


def test_endpoint_inl_garbled():
    with pytest.raises(TransferError):
        endpoint_inl([0.1, 0.2, 0.3], [1, 2], 0.1)
    with pytest.raises(TransferError):
        endpoint_inl([0.1, 0.2, 0.3], [1, float("nan"), 3], 0.1)
    with pytest.raises(TransferError):
        endpoint_inl([0.3, 0.2, 0.1], [1, 2, 3], 0.1)
    with pytest.raises(TransferError):
        endpoint_inl([], [], 0.1)


def test_inverted_preamp_sign_fails():
    runs = ramp()
    for one in runs:
        one.preamp[3] = -one.preamp[3]
    with pytest.raises(TransferError):
        located_transfer(runs, LSB)
    # the latch overruling a preamp that stays on one side is allowed: the edge lies at a bin end
    runs = ramp()
    for one in runs:
        one.preamp[3] = abs(one.preamp[3]) + 1e-3
    located_transfer(runs, LSB)


def test_average_power():
    assert average_power([("vdd", 1.5e-3), ("vrefp", 0.2e-3), ("clk", 0.1e-3)]) == pytest.approx(1.8e-3)
    with pytest.raises(TransferError):
        average_power([("vdd", 1e-3), ("vdd", 1e-3)])
    with pytest.raises(TransferError):
        average_power([("vdd", float("nan"))])
    with pytest.raises(TransferError):
        average_power([])
