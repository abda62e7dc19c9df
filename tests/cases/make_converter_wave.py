#!/usr/bin/env python3
"""Synthetic converter waveforms for the reader's tests."""

import sys
from pathlib import Path

import numpy as np

VDD = 1.2
FIRST_TRACK = 15.625e-9
DELTA = 15e-12
# delay comparator k reads vernier stage k's outputs, behind 9 lead stages: line nodes u(k + 10) and d(k + 10)
FIRST_NODE = 10
STAGES = 48
CORE = "xdut.xcore."

# the conversion's known answers
CODE = 0b01101011
COARSE_ONES = [0, 2, 5]
FINE_ONES = 19
LOCATED_F = 20.3
PREAMP = [0.031, -0.012, 0.008, -0.044, 0.05, -0.066, 0.07]


def lead(stage):
    """Lead of the UP edge over the DN edge at comparator `stage`: positive while UP is ahead."""
    return (LOCATED_F - 1 - stage) * DELTA


def rising(times, cross):
    """Zero up to the last grid point before `cross`, then a value that puts VDD / 2 exactly at `cross`."""
    values = np.zeros(len(times))
    last = int(np.searchsorted(times, cross)) - 1
    values[last + 1:] = VDD / 2 * (times[last + 1] - times[last]) / (cross - times[last])
    return values


def write(path):
    """Write the synthetic run to `path`."""
    start = FIRST_TRACK
    times = np.array([0.0, start + 20e-9, start + 36e-9, start + 44e-9, start + 70e-9])
    vectors = {"time": times}
    high, low = np.full(len(times), VDD), np.zeros(len(times))

    # phase lines: strobe between the 2nd and 3rd points, launch between the 3rd and 4th
    vectors["v(xdut.stb)"] = np.array([0, 0, VDD, VDD, VDD])
    vectors["v(xdut.launch)"] = np.array([0, 0, 0, VDD, VDD])

    # thermometers and the code
    for k in range(7):
        vectors[f"v(ct{k})"] = high if k in COARSE_ONES else low
    for k in range(48):
        vectors[f"v(ft{k})"] = high if k < FINE_ONES else low
    for k in range(8):
        vectors[f"v(d{k})"] = high if CODE >> k & 1 else low

    # line edges after launch, with the nodes either side of the comparators as decoys
    for node in range(FIRST_NODE - 1, FIRST_NODE + STAGES + 1):
        stage = node - FIRST_NODE
        up = start + 45e-9 + 0.15e-9 * (node - FIRST_NODE + 1)
        vectors[f"v({CORE}xvdl.u{node})"] = rising(times, up)
        vectors[f"v({CORE}xvdl.d{node})"] = rising(times, up + lead(stage))

    # preamp outputs, constant
    for k, value in enumerate(PREAMP):
        vectors[f"v({CORE}xflash.xcmp{k}.op)"] = np.full(len(times), 0.6 + value / 2)
        vectors[f"v({CORE}xflash.xcmp{k}.on)"] = np.full(len(times), 0.6 - value / 2)

    names = list(vectors)
    header = ["Title: synthetic converter waveforms", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(times)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())
    return path


if __name__ == "__main__":
    written = write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("converter_wave.raw"))
    print(f"wrote {written} ({written.stat().st_size} bytes)")
