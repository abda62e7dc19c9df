"""Transfer-curve figures of a converter ramp: endpoint INL, located DNL, code checks."""

import math
from dataclasses import dataclass, field

FINE_PER_COARSE = 32
FINE_OFFSET = 8
GRID_PER_LSB = 2000


class TransferError(ValueError):
    """The ramp's data can't give a figure."""


@dataclass
class Conversion:
    """One conversion of the ramp.

    vin: input in volts; code: the output code D; coarse: C; fine: F, the ones of FT;
    leads: lead of the UP edge over the DN edge at each comparator stage, in seconds;
    preamp: the coarse preamps' differential outputs at the strobe, positive when VS > VREF.
    """

    vin: float
    code: int
    coarse: int
    fine: int
    leads: list = field(default_factory=list)
    preamp: list = field(default_factory=list)


def _finite(values, what):
    if not values:
        raise TransferError(f"no {what}")
    for value in values:
        if value is None or not math.isfinite(value):
            raise TransferError(f"{what} holds {value!r}")


# endpoint slopes, in codes per LSB, that a converter before trim can have
SLOPE_RANGE = (0.8, 1.25)


def endpoint_inl(vins, codes, lsb):
    """Largest |code - line through the first and last points|, in LSB.

    The fit takes out gain and offset, so a converter stuck on one code or at half gain would read small:
    the endpoint slope must lie within SLOPE_RANGE codes per LSB.
    """
    if len(vins) != len(codes):
        raise TransferError(f"{len(vins)} inputs against {len(codes)} codes")
    if len(vins) < 3:
        raise TransferError("an endpoint fit needs three points or more")
    if not lsb > 0:
        raise TransferError("the LSB must be positive")
    _finite(vins, "inputs")
    _finite(codes, "codes")
    if any(b <= a for a, b in zip(vins, vins[1:])):
        raise TransferError("inputs do not rise")
    slope = (codes[-1] - codes[0]) / (vins[-1] - vins[0])
    if not SLOPE_RANGE[0] <= slope * lsb <= SLOPE_RANGE[1]:
        raise TransferError(f"the endpoint slope is {slope * lsb:.3f} codes per LSB, outside {SLOPE_RANGE}")
    return max(abs(code - (codes[0] + slope * (vin - vins[0]))) for vin, code in zip(vins, codes))


def fine_position(leads):
    """Continuous F: the zero crossing of the leads along the stages, plus one, so floor() is the ones count."""
    _finite(leads, "stage leads")
    if len(leads) < 2:
        raise TransferError("a fine position needs two stages or more")
    for stage in range(len(leads) - 1):
        if leads[stage] > 0 >= leads[stage + 1]:
            return stage + leads[stage] / (leads[stage] - leads[stage + 1]) + 1
    if leads[0] <= 0:
        step = leads[0] - leads[1]
        return leads[0] / step + 1 if step > 0 else 0.0
    step = leads[-2] - leads[-1]
    last = len(leads) - 1
    return last + leads[-1] / step + 1 if step > 0 else float(len(leads))


def position(conversion):
    """Continuous output (32 C + F - 8) located from the stage leads."""
    return FINE_PER_COARSE * conversion.coarse + fine_position(conversion.leads) - FINE_OFFSET


def _threshold(low, high):
    """Input at which the coarse comparator between two coarse bins switches, from its preamp outputs."""
    index = low.coarse
    if index >= len(low.preamp) or index >= len(high.preamp):
        raise TransferError(f"no preamp output of comparator {index}")
    below, above = low.preamp[index], high.preamp[index]
    _finite([below, above], "preamp outputs")
    if below > 0 > above:
        raise TransferError(f"comparator {index}'s preamp reads {below:+.4g} in the lower bin and {above:+.4g} in the "
                            "upper one: its sign contradicts the coarse decision")
    if below < 0 < above:
        return low.vin + (high.vin - low.vin) * (-below) / (above - below)
    # the latch overruled its preamp: the switching point lies at one end
    return high.vin if below < 0 else low.vin


@dataclass
class Located:
    dnl: dict
    widths: dict
    missing: list
    down_steps: int
    mismatches: list

    @property
    def dnl_max(self):
        return max(abs(value) for value in self.dnl.values())


def located_transfer(conversions, lsb, tolerance=0.05):
    """DNL of the codes inside the ramp, from the located transfer (fractions of an LSB).

    Each coarse bin's samples are joined by straight lines and extended to the
    coarse switching points, so a code that falls in a gap or overlap at a coarse
    step gets its true width. Codes are counted on a grid of 1/2000 LSB.
    """
    if len(conversions) < 4:
        raise TransferError("a located transfer needs four conversions or more")
    if not lsb > 0:
        raise TransferError("the LSB must be positive")
    runs = sorted(conversions, key=lambda one: one.vin)
    vins = [one.vin for one in runs]
    _finite(vins, "inputs")
    if any(b <= a for a, b in zip(vins, vins[1:])):
        raise TransferError("two conversions share an input")
    points = [(one.vin, position(one)) for one in runs]

    # coarse bins and their switching points
    bins, starts = [], []
    for index, one in enumerate(runs):
        if not bins or one.coarse != runs[index - 1].coarse:
            bins.append([])
            starts.append(index)
        bins[-1].append(points[index])
    edges = [vins[0] - 0.5 * lsb]
    for start in starts[1:]:
        edges.append(_threshold(runs[start - 1], runs[start]))
    edges.append(vins[-1] + 0.5 * lsb)

    def value(piece, vin):
        if len(piece) == 1:
            return piece[0][1] + (vin - piece[0][0]) / lsb
        if vin <= piece[0][0]:
            (v0, x0), (v1, x1) = piece[0], piece[1]
        elif vin >= piece[-1][0]:
            (v0, x0), (v1, x1) = piece[-2], piece[-1]
        else:
            k = max(i for i in range(len(piece) - 1) if piece[i][0] <= vin)
            (v0, x0), (v1, x1) = piece[k], piece[k + 1]
        return x0 + (x1 - x0) * (vin - v0) / (v1 - v0)

    # walk the input on a fine grid
    count = int(round((edges[-1] - edges[0]) / lsb * GRID_PER_LSB))
    step = (edges[-1] - edges[0]) / count
    widths, down_steps, previous, piece = {}, 0, None, 0
    for n in range(count):
        vin = edges[0] + (n + 0.5) * step
        while piece < len(bins) - 1 and vin >= edges[piece + 1]:
            piece += 1
        code = math.floor(value(bins[piece], vin))
        widths[code] = widths.get(code, 0.0) + step / lsb
        if previous is not None and code < previous:
            down_steps += 1
        previous = code
    first = math.floor(points[0][1]) + 1
    last = math.floor(points[-1][1]) - 1
    if last < first:
        raise TransferError("the ramp holds no whole code")
    inner = {code: widths.get(code, 0.0) for code in range(first, last + 1)}
    missing = [code for code, width in inner.items() if width <= 1e-6]

    # the encoder's codes against the located ones
    mismatches = []
    for one, (vin, located) in zip(runs, points):
        allowed = {math.floor(located - tolerance), math.floor(located + tolerance)}
        if one.code not in allowed:
            mismatches.append((vin, one.code, located))
    down_steps += sum(b.code < a.code for a, b in zip(runs, runs[1:]))
    return Located({code: width - 1 for code, width in inner.items()}, inner, missing, down_steps, mismatches)


def average_power(samples):
    """Sum of the sources' mean powers in W, from (name, mean volts x amps) pairs; each is counted once."""
    names = [name for name, _ in samples]
    if not samples or len(set(names)) != len(names):
        raise TransferError("each source's power is needed exactly once")
    _finite([power for _, power in samples], "source powers")
    return sum(power for _, power in samples)
