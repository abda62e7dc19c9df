"""Tests of the double-injection loop gain and its phase margin."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from loopgain import crossover, double_injection, figures, main, read_wrdata  # noqa: E402

FREQ = np.logspace(4, 10, 241)


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(dc_gain, pole1, pole2):
    """Unity-gain frequency and phase margin of a two-pole loop, solved by bisection."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    return ugf, 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))


def injections(loop, ratio):
    """Tv and Ti of a loop whose return source impedance is ratio times the forward input's."""
    gain = loop * (1 + ratio)
    return gain + ratio, (1 + gain) / ratio


def write_runs(folder, name, freq, tv, ti):
    for kind, values in (("tv", tv), ("ti", ti)):
        lines = [f" frequency {kind}_re {kind}_im"]
        lines += [f" {f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(freq, values)]
        (folder / f"opamp_lg_{kind}_{name}").write_text("\n".join(lines) + "\n")


def test_double_injection_returns_the_loop_gain():
    loop = two_pole(FREQ, 1500.0, 7e4, 1.6e8)
    # a capacitive divider: the return side's impedance is a twentieth of the input's
    tv, ti = injections(loop, 0.05 + 0.02j)
    assert np.allclose(double_injection(tv, ti), loop, rtol=1e-9)


def test_margin_of_a_two_pole_loop():
    ugf, margin = two_pole_margin(1500.0, 7e4, 1.6e8)
    found_ugf, found_margin, dc_db = crossover(FREQ, two_pole(FREQ, 1500.0, 7e4, 1.6e8))
    assert found_ugf == pytest.approx(ugf, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)
    # the gain at the lowest frequency, as the bench reads it
    assert dc_db == pytest.approx(20 * math.log10(abs(two_pole(1e4, 1500.0, 7e4, 1.6e8))), abs=0.01)
    assert dc_db < 20 * math.log10(1500.0) - 0.05


def test_voltage_injection_alone_reads_high():
    # a loaded break: Tv alone overstates the margin, which the current run corrects
    loop = two_pole(FREQ, 1500.0, 7e4, 1.6e8) * np.exp(-1j * FREQ / 2e9)
    tv, ti = injections(loop, 0.05 * (1 + 1j * FREQ / 1e8))
    true_margin = crossover(FREQ, loop)[1]
    assert crossover(FREQ, double_injection(tv, ti))[1] == pytest.approx(true_margin, abs=0.05)
    assert crossover(FREQ, tv)[1] > true_margin + 1


def test_sign_and_scale_of_the_current_run_matter():
    # a loaded break, so that Ti is not large: its sign or a factor of 2 moves the margin
    loop = two_pole(FREQ, 1500.0, 7e4, 1.6e8)
    tv, ti = injections(loop, 0.05 * (1 + 1j * FREQ / 1e8))
    margin = crossover(FREQ, loop)[1]
    assert abs(crossover(FREQ, double_injection(tv, 2 * ti))[1] - margin) > 0.5
    assert abs(crossover(FREQ, double_injection(tv, -ti))[1] - margin) > 0.5


def test_positive_feedback_or_no_crossing_fails():
    loop = two_pole(FREQ, 1500.0, 7e4, 1.6e8)
    with pytest.raises(ValueError):
        crossover(FREQ, -loop)
    with pytest.raises(ValueError):
        crossover(FREQ, two_pole(FREQ, 1e9, 1e12, 1e13))
    with pytest.raises(ValueError):
        crossover(FREQ, two_pole(FREQ, 0.5, 7e4, 1.6e8))


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        crossover(FREQ, np.full(FREQ.size, np.nan))
    with pytest.raises(ValueError):
        crossover(FREQ[::-1], two_pole(FREQ, 1500.0, 7e4, 1.6e8))
    with pytest.raises(ValueError):
        double_injection(np.ones(3), np.ones(4))


def test_worst_code_is_taken_in_either_order(tmp_path):
    for low, high in (("code3", "code4"), ("code4", "code3")):
        folder = tmp_path / low
        folder.mkdir()
        weak = two_pole(FREQ, 1500.0, 7e4, 1.2e8)
        strong = two_pole(FREQ, 1500.0, 7e4, 2.4e8)
        write_runs(folder, low, FREQ, *injections(weak, 0.05))
        write_runs(folder, high, FREQ, *injections(strong, 0.05))
        found = figures(folder)
        assert found["pm_deg"] == pytest.approx(two_pole_margin(1500.0, 7e4, 1.2e8)[1], abs=0.05)
        assert found["pm_deg"] == found[f"pm_{low}_deg"] < found[f"pm_{high}_deg"]


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    loop = two_pole(FREQ, 1500.0, 7e4, 1.6e8)
    write_runs(tmp_path, "code3", FREQ, *injections(loop, 0.05))
    assert main(["loopgain.py", str(tmp_path)]) == 1
    assert "code4" in capsys.readouterr().err

    write_runs(tmp_path, "code4", FREQ, *injections(loop, 0.05))
    assert main(["loopgain.py", str(tmp_path)]) == 0
    assert "pm_deg = " in capsys.readouterr().out

    path = tmp_path / "opamp_lg_ti_code4"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["loopgain.py", str(tmp_path)]) == 1

    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "opamp_lg_tv_code4", ("frequency", "ti_re"))
