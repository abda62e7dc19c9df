"""Tests of the held time step (benches/stepcontrol.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from stepcontrol import hold_step  # noqa: E402


def sources(lines):
    found = {}
    for line in lines:
        if line.startswith("V"):
            words = line.replace("(", " ").replace(")", " ").split()
            found[words[0]] = [float(word) for word in words[4:10]]
    return found


def test_known_window():
    # 2 ns at 5 ps, reltol 1e-4, trtol 7: 13.9 periods, rounded up to 14
    assert hold_step([(10e-9, 12e-9)], 5e-12, 1e-4) == [
        "* step held near 5 ps from 10.0000 to 12.0000 ns, bench step control only",
        "Vhold_sine0a hold_sine0 hold_sine0m sin(0 1 7.000000000e+09 1.000000000e-08 0 0)",
        "Vhold_sine0b hold_sine0m 0 sin(0 -1 7.000000000e+09 1.200000000000e-08 0 0)",
        "Chold_sine0 hold_sine0 0 1p",
        "Vhold_cosine0a hold_cosine0 hold_cosine0m sin(0 1 7.000000000e+09 1.000000000e-08 0 90)",
        "Vhold_cosine0b hold_cosine0m 0 sin(0 -1 7.000000000e+09 1.200000000000e-08 0 90)",
        "Chold_cosine0 hold_cosine0 0 1p",
    ]


def test_no_window_adds_nothing():
    assert hold_step([], 5e-12, 1e-4) == []


def test_each_window_cancels_after_whole_periods():
    windows = [(13.7e-9, 16.5e-9), (21.7e-9, 24.5e-9)]
    found = sources(hold_step(windows, 5e-12, 1e-4, name="race"))
    assert len(found) == 8
    for index, (start, stop) in enumerate(windows):
        for burst in ("sine", "cosine"):
            first = found[f"Vrace_{burst}{index}a"]
            second = found[f"Vrace_{burst}{index}b"]
            assert first[3] == pytest.approx(start, abs=1e-18)
            assert second[3] == pytest.approx(stop, abs=1e-15)
            assert first[1] == -second[1] == 1
            periods = (second[3] - first[3]) * first[2]
            assert periods == pytest.approx(round(periods), abs=1e-6)


def test_step_never_coarser_than_asked():
    # At reltol 1e-4 and trtol 7 the burst's step is 0.75 (1e-4)^(1/3) of a period
    for length in (0.3e-9, 1.1e-9, 2.8e-9, 16e-9):
        frequency = sources(hold_step([(0.0, length)], 5e-12, 1e-4))["Vhold_sine0a"][2]
        step = 0.75 * 1e-4 ** (1 / 3) / frequency
        assert 0.5 * 5e-12 < step <= 5e-12


def test_tighter_tolerance_slows_the_burst():
    fast = sources(hold_step([(0.0, 16e-9)], 10e-12, 1e-3, trtol=1))["Vhold_sine0a"][2]
    slow = sources(hold_step([(0.0, 16e-9)], 10e-12, 1e-4, trtol=1))["Vhold_sine0a"][2]
    assert fast / slow == pytest.approx(10 ** (1 / 3), rel=0.05)


@pytest.mark.parametrize("window, step", [((2e-9, 2e-9), 5e-12), ((3e-9, 2e-9), 5e-12), ((0.0, 1e-9), 0.0)])
def test_bad_input_raises(window, step):
    with pytest.raises(ValueError):
        hold_step([window], step, 1e-4)
