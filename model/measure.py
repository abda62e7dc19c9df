"""Trim, tone, full-range linearity and die statistics through the model."""

import math

import numpy as np

from meas import fullrange, spectrum
from meas.trimsearch import TrimSearchError, search
from model.die import STAGES, mismatch_die
from model.run import LSB, run, say

# Coherent tone: 53 cycles (a prime) in 1024 conversions at 20 MS/s is 1.035 MHz
SAMPLE_RATE = 20e6
TONE_SAMPLES = 1024
TONE_CYCLES = 53
TONE_CENTRE_V = 0.6
# 127 LSB peak keeps the tone a fraction of an LSB inside both ends (-0.07 dBFS)
TONE_AMPLITUDE_V = 127 * LSB

# Trim: the coarse step at 0.6 V, F read with the coarse decisions forced to 3 and then 4
TRIM_INPUT_V = 0.6
TRIM_TARGET = 32.0
TRIM_TOLERANCE = 0.25
TRIM_DITHER = 32
FORCED_THRESHOLD_V = 10.0

# Full-range ramp: 24 LSB past each end, its points half a step off the ideal transitions. A die's
# offsets (the V2D's alone has a sigma of several LSB) can move the end transitions well past 4 LSB.
RAMP_START_V = 0.2 - 24 * LSB
RAMP_CODES = 304


def _forced(die, coarse):
    """The die with its coarse comparators forced to decide coarse, as the trim chain does."""
    forced = dict(die)
    forced["coarse_threshold_v"] = [-FORCED_THRESHOLD_V if k < coarse else FORCED_THRESHOLD_V for k in range(7)]
    return forced


def _mean_fine(die, coarse, trim, folder, seed, name):
    """F averaged over a one-LSB dither around the trim input: F located to 1/32 of a code."""
    vins = [TRIM_INPUT_V + ((index + 0.5) / TRIM_DITHER - 0.5) * LSB for index in range(TRIM_DITHER)]
    codes = run(_forced(die, coarse), vins, trim, folder, seed, name=name).codes
    fine = [code - 32 * coarse + 8 for code in codes]
    if min(fine) <= 0 or max(fine) >= STAGES:
        return math.nan
    return float(np.mean(fine))


def coarse_step(die, trim, folder, seed=1):
    """The move of F between residues of +50 mV (coarse 3) and -50 mV (coarse 4) at the trim input."""
    upper = _mean_fine(die, 3, trim, folder, seed, f"trim{trim:02d}_c3")
    lower = _mean_fine(die, 4, trim, folder, seed, f"trim{trim:02d}_c4")
    return upper - lower


def trim_search(die, folder, seed=1, tried=None):
    """The converter's trim search on the model: (code, step), step being F's move at the code.

    Every code measured is added to tried (a dict) when one is given, also when the search fails.
    """
    tried = {} if tried is None else tried

    def measure(codes):
        values = {code: coarse_step(die, code, folder, seed) for code in codes}
        tried.update(values)
        return values

    found = search(measure, TRIM_TARGET, TRIM_TOLERANCE)
    if found.at_end:
        raise TrimSearchError(f"trim code {found.code} is at an end of the range (step {found.value:.3f})")
    say(f"model: trim code {found.code}, step {found.value:.3f} after {len(found.tried)} codes")
    return found.code, found.value


def tone_inputs():
    phase = 2 * math.pi * TONE_CYCLES / TONE_SAMPLES
    return [TONE_CENTRE_V + TONE_AMPLITUDE_V * math.sin(phase * index) for index in range(TONE_SAMPLES)]


def tone(die, trim, folder, seed=1):
    """SNDR of the coherent 1.035 MHz tone: (sndr_db, codes)."""
    codes = run(die, tone_inputs(), trim, folder, seed, name="tone").codes
    return spectrum.analyse(codes, TONE_CYCLES).sndr_db, codes


def ramp_inputs(per_lsb):
    return [RAMP_START_V + (index + 0.5) * LSB / per_lsb for index in range(RAMP_CODES * per_lsb)]


def full_range(die, trim, folder, per_lsb=8, seed=1):
    """Full-range INL (endpoint fit) and DNL from a slow ramp: (inl_lsb, dnl_lsb, inl, dnl)."""
    vins = ramp_inputs(per_lsb)
    codes = run(die, vins, trim, folder, seed, name="ramp").codes
    result = fullrange.linearity(vins, codes)
    return result.inl_lsb, result.dnl_lsb, result.inl, result.dnl


def dies(stats, count=30, folder=".", details=False):
    """Draw dies 1 ... count, trim each with the trim search and convert the tone; one SNDR a die.

    A die that the search cannot trim is converted at the code it measured nearest the target (code 16
    when no code gave a finite step), as a part would be left, and is marked untrimmed.
    With details, each entry is a dict of seed, trim code, step, trimmed and SNDR.
    """
    results = []
    for seed in range(1, count + 1):
        die = mismatch_die(stats, seed)
        tried = {}
        try:
            code, step = trim_search(die, folder, seed, tried)
            trimmed = True
        except TrimSearchError as error:
            finite = {key: value for key, value in tried.items() if math.isfinite(value)}
            code = min(finite, key=lambda key: abs(finite[key] - TRIM_TARGET)) if finite else 16
            step = finite.get(code, math.nan)
            trimmed = False
            say(f"model: die {seed} not trimmed ({error}); converted at code {code}")
        sndr, _ = tone(die, code, folder, seed)
        say(f"model: die {seed} of {count}: trim {code}, step {step:.3f}, SNDR {sndr:.2f} dB")
        results.append({"seed": seed, "trim": code, "step": step, "trimmed": trimmed, "sndr_db": sndr}
                       if details else sndr)
    return results
