"""Trim code search on a monotonic law."""

import math
from dataclasses import dataclass, field


class TrimSearchError(ValueError):
    """No trim code meets the target, or the measurements can't be trusted."""


@dataclass
class TrimResult:
    code: int
    value: float
    tried: dict = field(default_factory=dict)
    at_end: bool = False


def _direction(tried):
    """+1 when the value rises with the code, -1 when it falls; a turn or a flat step fails."""
    codes = sorted(tried)
    steps = [tried[b] - tried[a] for a, b in zip(codes, codes[1:])]
    if any(step == 0 for step in steps) or (any(step > 0 for step in steps) and any(step < 0 for step in steps)):
        table = ", ".join(f"{code}: {tried[code]:.4g}" for code in codes)
        raise TrimSearchError(f"the measured law is not monotonic ({table})")
    return 1 if steps[0] > 0 else -1


def _between(low, high, guess):
    """A code strictly between low and high, as near the guess as possible."""
    return min(high - 1, max(low + 1, round(guess)))


def search(measure, target, tolerance, low=0, high=31, start=16):
    """Find a code whose measured value is within tolerance of target.

    measure(list of codes) returns {code: value} and may run the codes side by side.
    Secant steps on the law, falling back to bisection once the target is bracketed.
    Raises TrimSearchError when the answer lies past the range, when no code between two
    neighbours meets the tolerance, or on a non-monotonic or non-finite measurement.
    """
    if not low <= start <= high or low >= high:
        raise TrimSearchError(f"start code {start} outside {low}..{high}")
    tried = {}

    def ask(codes):
        codes = [code for code in dict.fromkeys(codes) if code not in tried]
        values = measure(codes)
        for code in codes:
            value = values.get(code) if isinstance(values, dict) else None
            if value is None or not math.isfinite(value):
                raise TrimSearchError(f"code {code} measured {value!r}")
            tried[code] = float(value)

    # Two codes at the start give the slope
    second = start + 8 if start + 8 <= high else start - 8
    ask([start, max(low, min(high, second))])

    for _ in range(high - low + 1):
        direction = _direction(tried)
        best = min(tried, key=lambda code: abs(tried[code] - target))
        if abs(tried[best] - target) <= tolerance:
            return TrimResult(best, tried[best], dict(tried), best in (low, high))
        codes = sorted(tried)

        # Bracketed: secant between the neighbours, bisection if the secant stalls
        bracket = [(a, b) for a, b in zip(codes, codes[1:]) if (tried[a] - target) * (tried[b] - target) < 0]
        if bracket:
            a, b = bracket[0]
            if b - a == 1:
                raise TrimSearchError(f"no code meets {target} +- {tolerance}: code {a} gives {tried[a]:.4g}, "
                                      f"code {b} gives {tried[b]:.4g}")
            secant = a + (target - tried[a]) * (b - a) / (tried[b] - tried[a])
            guess = _between(a, b, secant)
            if len(tried) > 3 and guess in (a + 1, b - 1) and b - a > 3:
                guess = (a + b) // 2
            ask([guess])
            continue

        # Not bracketed: extrapolate from the two codes at the end the target lies past
        rising_past = (target > tried[codes[-1]]) == (direction > 0)
        near, far = (codes[-1], codes[-2]) if rising_past else (codes[0], codes[1])
        end = high if rising_past else low
        if near == end:
            raise TrimSearchError(f"the answer lies past the end of the range: code {end} gives {tried[end]:.4g} "
                                  f"against {target} +- {tolerance}")
        secant = near + (target - tried[near]) * (near - far) / (tried[near] - tried[far])
        guess = max(low, min(high, round(secant)))
        if guess == near:
            guess = near + (1 if rising_past else -1)
        ask([guess])
    raise TrimSearchError(f"no answer after {len(tried)} codes")
