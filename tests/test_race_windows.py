"""Tests of the race-window step control (benches/converter.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter  # noqa: E402


FIRST, LAST = converter.RACE_START, converter.race_end("tt")


def bursts(frames, solver):
    sources = {}
    for line in converter._race_windows(frames, solver, FIRST, LAST):
        if line.startswith("V"):
            words = line.replace("(", " ").replace(")", " ").split()
            sources[words[0]] = [float(word) for word in words[4:10]]
    return sources


LOOSE = converter.Solver("loose", 1e-3, 1, None, 20e-12)
TIGHT = converter.Solver("tight", 1e-4, 1, None, 20e-12)


def test_no_window_adds_nothing():
    assert converter._race_windows(3, converter.Solver("free", 1e-3, 1, 50e-12), FIRST, LAST) == []


def test_ci_and_reference_hold_a_step():
    assert converter.CI.window and converter.REFERENCE.window < converter.CI.window


def test_each_window_covers_the_race_and_cancels():
    sources = bursts(2, LOOSE)
    assert len(sources) == 8
    length = LAST - FIRST
    for frame in range(2):
        for name in ("sine", "cosine"):
            start = sources[f"Vrace_{name}{frame}a"]
            stop = sources[f"Vrace_{name}{frame}b"]
            assert start[3] == pytest.approx(converter.track_start(frame) + FIRST, abs=1e-15)
            assert stop[3] - start[3] == pytest.approx(length, abs=1e-15)
            assert start[1] == -stop[1] == 1
            # whole periods, so the second source cancels the first
            periods = start[2] * length
            assert periods == pytest.approx(round(periods), abs=1e-4)


def test_tighter_reltol_slows_the_burst():
    # The step goes as the cube root of reltol, so the burst slows to hold it.
    fast = bursts(1, LOOSE)["Vrace_sine0a"][2]
    slow = bursts(1, TIGHT)["Vrace_sine0a"][2]
    assert fast / slow == pytest.approx(10 ** (1 / 3), rel=0.05)
    assert 1.5e9 < fast < 2.5e9


def test_window_covers_launch_and_slowest_corner():
    # LAUNCH comes at 37.5 ns from the chain's phases and about 38.7 ns through the logic
    assert converter.RACE_START < 37.5e-9
    assert converter.race_end("tt") < converter.race_end("fs") == converter.RACE_END_SLOWEST
    assert converter.race_end("ff_hot") <= converter.race_end("tt")
