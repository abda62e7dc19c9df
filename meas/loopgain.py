"""Loop gain by double injection, and its phase margin."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = ("code3", "code4")


def double_injection(tv, ti):
    """Loop gain from a series voltage and a shunt current injection at one break point.

    tv is -v(return side) / v(forward side), ti is i(into the return side) / i(into the forward
    side); both are positive at low frequency in a negative-feedback loop.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size == 0:
        raise ValueError("tv and ti must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("tv or ti holds NaN or infinity")
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freq, loop):
    """First unity-gain crossing of a loop gain: frequency (Hz), phase margin (deg), DC gain (dB)."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 2:
        raise ValueError("freq and loop must be one-dimensional, of equal length, with 2 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("freq or loop holds NaN or infinity")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and rising")
    if loop[0].real <= 0:
        raise ValueError("the loop gain is not positive at the lowest frequency: not a negative-feedback loop")

    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to 1")

    # interpolate log magnitude and unwrapped phase on log frequency
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    m0, m1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = m0 / (m0 - m1)
    ugf = 10 ** (x0 + share * (x1 - x0))
    phase_ugf = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return ugf, 180.0 + phase_ugf, 20 * math.log10(magnitude[0])


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_configuration(folder, name):
    """Frequency, Tv and Ti of one coarse code from the bench's files."""
    voltage = read_wrdata(Path(folder) / f"opamp_lg_tv_{name}", ("frequency", "tv_re", "tv_im"))
    current = read_wrdata(Path(folder) / f"opamp_lg_ti_{name}", ("frequency", "ti_re", "ti_im"))
    freq = voltage["frequency"]
    if freq.shape != current["frequency"].shape or not np.allclose(freq, current["frequency"], rtol=1e-6):
        raise ValueError(f"{name}: the voltage and current runs have different frequencies")
    tv = voltage["tv_re"] + 1j * voltage["tv_im"]
    ti = current["ti_re"] + 1j * current["ti_im"]
    return freq, tv, ti


def figures(folder):
    """Every figure of the bench's loop-gain runs, as name and value."""
    found = {}
    for name in CODES:
        freq, tv, ti = read_configuration(folder, name)
        ugf, pm, dc_db = crossover(freq, double_injection(tv, ti))
        found[f"ugf_{name}_hz"] = ugf
        found[f"pm_{name}_deg"] = pm
        found[f"dc_loop_gain_{name}_db"] = dc_db
        found[f"pm_tv_{name}_deg"] = crossover(freq, tv)[1]

    # the worst coarse code
    worst = min(CODES, key=lambda name: found[f"pm_{name}_deg"])
    found["pm_deg"] = found[f"pm_{worst}_deg"]
    found["ugf_hz"] = found[f"ugf_{worst}_hz"]
    found["dc_loop_gain_db"] = min(found[f"dc_loop_gain_{name}_db"] for name in CODES)
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: loopgain.py RUN_FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except (OSError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
