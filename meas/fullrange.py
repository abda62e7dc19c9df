"""Full-range INL and DNL from a slow ramp."""

from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    """A ramp record that cannot give INL and DNL."""


@dataclass
class Linearity:
    transitions: np.ndarray  # input at the transition into code k, k = 1 ... top (index 0 is NaN)
    dnl: np.ndarray  # per code, NaN for the two end codes
    inl: np.ndarray  # per transition after an endpoint fit, NaN for code 0
    lsb: float  # average code width between the end transitions
    dnl_lsb: float
    inl_lsb: float
    missing: list


def _ramp(vins, codes, bits):
    try:
        vins = np.asarray(vins, dtype=float)
        raw = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"the record is not numeric: {error}") from error
    if vins.ndim != 1 or raw.ndim != 1 or vins.size != raw.size:
        raise LinearityError("inputs and codes must be two lists of the same length")
    top = (1 << bits) - 1
    if vins.size < 2 * (top + 1):
        raise LinearityError(f"a ramp of {vins.size} points is too short for {bits} bits")
    if not (np.all(np.isfinite(vins)) and np.all(np.isfinite(raw))):
        raise LinearityError("the record holds NaN or infinity")
    if np.any(raw != np.round(raw)) or raw.min() < 0 or raw.max() > top:
        raise LinearityError(f"codes must be integers 0 ... {top}")
    steps = np.diff(vins)
    if steps.min() <= 0 or np.ptp(steps) > 1e-6 * steps.mean():
        raise LinearityError("the inputs must rise in equal steps")
    return vins, raw.astype(int), float(steps.mean()), top


def linearity(vins, codes, bits=8):
    """INL (endpoint fit) and DNL from a uniform rising ramp that runs past both ends of the range.

    Each transition is located from the count of samples below it, so a code that flickers near its
    edge is counted once and a non-monotonic record still gives every code's width.
    """
    vins, codes, step, top = _ramp(vins, codes, bits)
    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] < 2 or counts[top] < 2:
        raise LinearityError("the ramp must start below the first transition and end above the last")

    # Locate transitions from the cumulative counts
    below = np.cumsum(counts)[:-1]
    transitions = np.full(top + 1, np.nan)
    transitions[1:] = vins[0] - step / 2 + step * below

    # Endpoint fit through the first and last transitions
    lsb = (transitions[top] - transitions[1]) / (top - 1)
    if lsb <= 0:
        raise LinearityError("the first and last transitions are out of order")
    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = np.diff(transitions[1:]) / lsb - 1
    inl = np.full(top + 1, np.nan)
    inl[1:] = (transitions[1:] - transitions[1]) / lsb - np.arange(top)
    missing = [int(code) for code in range(1, top) if counts[code] == 0]
    return Linearity(transitions, dnl, inl, float(lsb), float(np.nanmax(np.abs(dnl))),
                     float(np.nanmax(np.abs(inl))), missing)
