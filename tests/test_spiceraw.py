"""Tests of the raw-file reader and its waveform measures (meas/spiceraw.py)."""

import math

import numpy as np
import pytest

from meas import spiceraw


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(blob)


def test_reads_vectors(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    found = spiceraw.read(path)
    assert list(found) == ["time", "v(a)", "v(b)"]
    assert found["v(b)"].tolist() == [2, 4, 6]


def test_truncated_or_garbled_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], points=5)
    with pytest.raises(spiceraw.RawError):
        spiceraw.read(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(spiceraw.RawError):
        spiceraw.read(path)


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ramp = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert spiceraw.crossing(time, ramp, 1.5, 0.0, rising=True) == pytest.approx(1.5)
    assert spiceraw.crossing(time, ramp, 1.5, 0.0, rising=False) == pytest.approx(2.5)
    assert spiceraw.crossing(time, ramp, 0.5, 2.0, rising=True) != spiceraw.crossing(time, ramp, 0.5, 0.0, rising=True)
    assert math.isnan(spiceraw.crossing(time, ramp, 3.0, 0.0))


def test_mean_and_at():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    square = np.array([2.0, 2.0, 0.0, 0.0])
    # 2 for one second, a linear fall over two, then zero: mean over 0..4 is (2 + 2) / 4
    assert spiceraw.mean(time, square, 0.0, 4.0) == pytest.approx(1.0)
    assert spiceraw.mean(time, square, 0.0, 1.0) == pytest.approx(2.0)
    assert spiceraw.at(time, square, 2.0) == pytest.approx(1.0)
    with pytest.raises(spiceraw.RawError):
        spiceraw.mean(time, square, 1.0, 5.0)
    with pytest.raises(spiceraw.RawError):
        spiceraw.at(time, square, -1.0)
