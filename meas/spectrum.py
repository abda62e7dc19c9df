"""SNDR, SFDR and ENOB of a coherently sampled tone."""

import math
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 64
# A coherent tone leaves nothing in the bins beside it; a tone 0.01 bin off leaves about -40 dBc there
MAX_LEAKAGE_DB = -40.0


class SpectrumError(ValueError):
    """A record that cannot give a spectrum figure."""


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    tone_bin: int
    samples: int


def _record(values):
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the record is not numeric: {error}") from error
    if record.ndim != 1:
        raise SpectrumError("the record must be one-dimensional")
    if record.size < MIN_SAMPLES:
        raise SpectrumError(f"the record holds {record.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds NaN or infinity")
    if np.ptp(record) == 0:
        raise SpectrumError("the record is constant")
    return record


def analyse(values, cycles=None):
    """Spectrum figures of a coherent record (no window); cycles, when given, is the tone's bin."""
    record = _record(values)
    count = record.size
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2

    # One-sided power: every bin but DC and Nyquist stands for two
    weight = np.full(power.size, 2.0)
    weight[0] = 0.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power = power * weight

    tone = int(np.argmax(power))
    if cycles is not None and tone != cycles:
        raise SpectrumError(f"the tone sits in bin {tone}, not in bin {cycles}")
    if cycles is not None and math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples repeat the same codes")

    # Reject leakage beside the tone
    neighbours = [power[index] for index in (tone - 1, tone + 1) if 0 < index < power.size]
    if neighbours and 10 * math.log10(max(max(neighbours), 1e-300) / power[tone]) > MAX_LEAKAGE_DB:
        raise SpectrumError(f"the tone leaks into the bins beside bin {tone}: the record is not coherent")

    rest = power.sum() - power[tone]
    if rest <= 0:
        raise SpectrumError("the record holds no noise or distortion to measure")
    spurs = np.delete(power, [0, tone])
    sndr = 10 * math.log10(power[tone] / rest)
    sfdr = 10 * math.log10(power[tone] / spurs.max()) if spurs.max() > 0 else math.inf
    return Spectrum(sndr, sfdr, (sndr - 1.76) / 6.02, tone, count)


def sndr_db(values, cycles=None):
    return analyse(values, cycles).sndr_db
