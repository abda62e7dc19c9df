"""Tests of the real-number model (model/) in Icarus."""

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.trimsearch import TrimSearchError
from model import (ModelRunError, Statistics, StatisticsError, compile_model, ideal_die, mismatch_die, nominal_die,
                   read_die, run, simulate, spec_die, tone, trim_search, write_die)
from model.die import STAGES

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.8 / 256
CENTRES = [0.2 + (code + 0.5) * LSB for code in range(256)]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    print(f"compiling the model in {path}")
    compile_model(path)
    return path


def case_die(name):
    return json.loads((CASES / name).read_text())


def stats():
    return Statistics.read(CASES / "model_stats_tt.json")


def test_ideal_die_gives_every_code_at_its_centre(folder):
    record = run(ideal_die(), CENTRES + [0.15, 1.05], 16, folder, name="ideal")
    assert record.codes[:256] == list(range(256))
    assert record.overrange[:256] == [0] * 256
    assert record.codes[256:] == [0, 255]
    assert record.overrange[256:] == [1, 1]


def test_ideal_die_matches_the_model_default(folder):
    # The testbench without +die uses the die built into miyo_analog
    vin_path, out_path = folder / "default.vin", folder / "default.out"
    vin_path.write_text("".join(f"{vin:.9f}\n" for vin in CENTRES))
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+vin={vin_path}", f"+out={out_path}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    codes = [int(line.split()[1]) for line in out_path.read_text().splitlines()]
    assert codes == list(range(256))


def test_latency_follows_the_timing_logic(folder):
    # sampled at 9.375 ns into the conversion, registered with FT at 56.25 ns
    record = run(ideal_die(), CENTRES[:4], 16, folder, name="latency")
    assert record.latency_ns == pytest.approx(46.875)


def test_mode_one_converts_every_code(folder):
    record = run(ideal_die(), CENTRES, 16, folder, mode=1, name="mode1")
    assert record.codes == list(range(256))
    assert record.latency_ns < 46


def test_coarse_error_past_the_correction_moves_codes(folder):
    codes = simulate(case_die("model_die_coarse_50mv.json"), CENTRES, 16, folder)
    moved = [code for code in range(256) if codes[code] != code]
    # inputs between 0.625 and 0.65 V run past the end of the fine range and stick at code 136
    assert moved == list(range(137, 144))
    assert set(codes[137:144]) == {136}


def test_coarse_error_inside_the_correction_is_absorbed(folder):
    assert simulate(case_die("model_die_coarse_20mv.json"), CENTRES, 16, folder) == list(range(256))


def test_ideal_die_tone(folder):
    sndr, codes = tone(ideal_die(), 16, folder)
    print(f"ideal die SNDR {sndr:.2f} dB")
    assert 49.5 <= sndr <= 50.3
    assert min(codes) <= 1 and max(codes) >= 254


def test_half_gain_lowers_sndr(folder):
    die = ideal_die()
    die["kd_s_per_v"] = [value / 2 for value in die["kd_s_per_v"]]
    sndr, _ = tone(die, 16, folder)
    assert sndr < 40


def test_capture_before_the_last_stage_reads_reset(folder):
    # A zero lead of 34 steps takes F up to 48 at the top of coarse bin 3. With 0.4 ns stages, stage 43
    # settles 18.8 ns after LAUNCH, later than the capture of FT, so F stops at 42 (code 130).
    die = ideal_die()
    die["zero_lead_s"] = 34 * 15e-12
    fast = simulate(die, CENTRES[120:128], 16, folder)
    die["stage_delay_s"] = 0.4e-9
    slow = simulate(die, CENTRES[120:128], 16, folder)
    assert fast == [130, 131, 132, 133, 134, 135, 136, 136]
    assert slow == [130] * 8


def test_v2d_offset_and_step_move_the_fine_code(folder):
    die = ideal_die()
    die["v2d_offset_s"] = 2 * 15e-12
    assert simulate(die, CENTRES[120:124], 16, folder) == [122, 123, 124, 125]
    die = ideal_die()
    die["dcmp_offset_s"][30] = 20e-12
    # F = 31 needs stage 31 to fire: its comparator now wants 20 ps more lead
    assert simulate(die, [CENTRES[119]], 16, folder) == [118]


def test_trim_search_finds_the_gain(folder):
    die = nominal_die(stats())
    code, step = trim_search(die, folder)
    assert code == 18
    assert abs(step - 32) <= 0.25


def test_trim_at_an_end_raises(folder):
    die = nominal_die(stats())
    die["kd_s_per_v"] = [value * 0.7 for value in die["kd_s_per_v"]]
    with pytest.raises(TrimSearchError):
        trim_search(die, folder)


def test_noise_is_seeded(folder):
    die = ideal_die()
    die["sample_noise_v"] = LSB
    vins = CENTRES[60:100]
    first = simulate(die, vins, 16, folder, seed=3)
    assert simulate(die, vins, 16, folder, seed=3) == first
    assert simulate(die, vins, 16, folder, seed=4) != first


def test_dies_are_drawn_from_their_seed():
    statistics = stats()
    nominal = nominal_die(statistics)
    assert nominal["step_s"] == [1e-11] * STAGES
    assert nominal["sample_noise_v"] == 0.0
    spec = spec_die(statistics, 5)
    assert spec["step_s"] == nominal["step_s"]
    assert spec["v2d_offset_s"] == nominal["v2d_offset_s"]
    assert spec["coarse_threshold_v"] != nominal["coarse_threshold_v"]
    assert spec["sample_noise_v"] == statistics["sample"]["noise_v"]
    first, again, other = mismatch_die(statistics, 7), mismatch_die(statistics, 7), mismatch_die(statistics, 8)
    assert first == again
    assert first["step_s"] != other["step_s"]
    assert len(set(first["step_s"])) == STAGES
    # the common step error of about 3 % shows in the mean step, the local spread of 1 ps around it
    steps = np.array(first["step_s"])
    assert 0.5e-12 < steps.std() < 1.6e-12
    assert first["v2d_offset_s"] != nominal["v2d_offset_s"]


def test_die_file_round_trip(tmp_path):
    die = mismatch_die(stats(), 2)
    write_die(die, tmp_path / "a.die")
    assert read_die(tmp_path / "a.die") == die


@pytest.mark.parametrize("garble", ["missing", "unknown", "count", "text", "twice"])
def test_garbled_die_file_stops_the_model(folder, garble):
    lines = [line for line in (folder / "ideal.die").read_text().splitlines()]
    if garble == "missing":
        lines = [line for line in lines if not line.startswith("residue_gain")]
    elif garble == "unknown":
        lines.append("residue_gian 2.0")
    elif garble == "count":
        lines = [line + " 0.5" if line.startswith("dac_tap_v") else line for line in lines]
    elif garble == "text":
        lines = [line.replace("2.0", "2.O") if line.startswith("residue_gain") else line for line in lines]
    elif garble == "twice":
        lines.append("sample_gain 1.0")
    die_path, vin_path = folder / f"garbled_{garble}.die", folder / "garbled.vin"
    die_path.write_text("\n".join(lines) + "\n")
    vin_path.write_text("0.6\n")
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+die={die_path}", f"+vin={vin_path}",
                             f"+out={folder / 'garbled.out'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_unusable_inputs_raise(folder, tmp_path):
    with pytest.raises(ModelRunError):
        simulate(ideal_die(), [], 16, folder)
    with pytest.raises(ModelRunError):
        simulate(ideal_die(), [0.6], 40, folder)
    broken = ideal_die()
    del broken["step_s"]
    with pytest.raises(StatisticsError):
        simulate(broken, [0.6], 16, folder)
    (tmp_path / "stats.json").write_text('{"corner": "tt"}')
    with pytest.raises(StatisticsError):
        Statistics.read(tmp_path / "stats.json")
    garbled = json.loads((CASES / "model_stats_tt.json").read_text())
    garbled["vernier"]["step_s"] = "ten"
    with pytest.raises(StatisticsError):
        Statistics.check(garbled)
    garbled = json.loads((CASES / "model_stats_tt.json").read_text())
    garbled["coarse"]["threshold_v"] = garbled["coarse"]["threshold_v"][:6]
    with pytest.raises(StatisticsError):
        Statistics.check(garbled)
    assert math.isfinite(stats()["vernier"]["launch_delay_s"])
