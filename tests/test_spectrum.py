"""Tests of the spectrum figures (meas/spectrum.py)."""

import math

import numpy as np
import pytest

from meas.spectrum import SpectrumError, analyse, sndr_db

SAMPLES = 4096
CYCLES = 211


def quantised_tone(amplitude=0.999, cycles=CYCLES, samples=SAMPLES, bits=8, phase=0.3):
    """An ideal quantiser of a sine; amplitude 1 spans the whole code range."""
    time = np.arange(samples)
    levels = 1 << bits
    signal = amplitude * np.sin(2 * math.pi * cycles * time / samples + phase)
    return np.clip(np.floor((signal + 1) / 2 * levels), 0, levels - 1)


def test_ideal_quantiser_reads_its_resolution():
    result = analyse(quantised_tone(), CYCLES)
    assert result.sndr_db == pytest.approx(49.9, abs=0.2)
    assert result.enob == pytest.approx(8.0, abs=0.05)
    assert result.tone_bin == CYCLES
    assert result.sfdr_db > result.sndr_db


def test_half_amplitude_loses_six_db():
    full = sndr_db(quantised_tone(0.999), CYCLES)
    half = sndr_db(quantised_tone(0.4995), CYCLES)
    assert full - half == pytest.approx(6.0, abs=0.4)


def test_distortion_lowers_sfdr_and_sndr():
    time = np.arange(SAMPLES)
    tone = np.sin(2 * math.pi * CYCLES * time / SAMPLES)
    clean = analyse(tone + 1e-3 * np.cos(2 * math.pi * 5 * time / SAMPLES + 1), CYCLES)
    bent = analyse(tone + 0.01 * tone ** 3 + 1e-3 * np.cos(2 * math.pi * 5 * time / SAMPLES + 1), CYCLES)
    # A cubic term of 0.01 puts a third harmonic at 0.0025 of the tone: -52 dBc
    assert bent.sfdr_db == pytest.approx(52.0, abs=0.3)
    assert clean.sfdr_db > 60
    assert bent.sndr_db < clean.sndr_db


@pytest.mark.parametrize("offset", [0.5, 0.1, 0.02])
def test_tone_off_its_bin_raises(offset):
    with pytest.raises(SpectrumError, match="leaks"):
        analyse(quantised_tone(cycles=CYCLES + offset))


def test_wrong_bin_raises():
    with pytest.raises(SpectrumError, match="bin"):
        analyse(quantised_tone(), CYCLES + 2)


@pytest.mark.parametrize("record", [[], [1.0] * 10, "abc", [None] * 100, [[1.0, 2.0]] * 100, [5.0] * 100])
def test_unusable_record_raises(record):
    with pytest.raises(SpectrumError):
        analyse(record)


def test_nan_raises():
    record = quantised_tone()
    record[17] = math.nan
    with pytest.raises(SpectrumError, match="NaN"):
        analyse(record)


def test_text_in_record_raises():
    record = list(quantised_tone())
    record[5] = "12x"
    with pytest.raises(SpectrumError, match="numeric"):
        analyse(record)
