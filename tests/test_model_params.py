"""Tests of the model bench's block figures (benches/blocks/figures.py and blockruns.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blockruns  # noqa: E402
import figures  # noqa: E402
from figures import FigureError  # noqa: E402

THRESHOLD = 0.3012
GAIN = 8.0


def preamp(vins, threshold=THRESHOLD):
    return [GAIN * (vin - threshold) for vin in vins]


def decide(vins, threshold=THRESHOLD):
    return [vin > threshold for vin in vins]


# Threshold location

def test_threshold_known_answer():
    vins = [0.295, 0.305, 0.395, 0.405]
    assert figures.locate_threshold(vins, preamp(vins), decide(vins)) == pytest.approx(THRESHOLD, abs=1e-9)


def test_threshold_any_input_order():
    vins = [0.405, 0.305, 0.295, 0.395]
    assert figures.locate_threshold(vins, preamp(vins), decide(vins)) == pytest.approx(THRESHOLD, abs=1e-9)


def test_threshold_on_a_far_bracket():
    # a comparator on the neighbouring tap is still found between the inputs around that tap
    vins = [0.295, 0.305, 0.395, 0.405]
    assert figures.locate_threshold(vins, preamp(vins, 0.4), decide(vins, 0.4)) == pytest.approx(0.4, abs=1e-9)


def test_threshold_swapped_preamp_sign_fails():
    vins = [0.295, 0.305]
    with pytest.raises(FigureError, match="sign"):
        figures.locate_threshold(vins, [-value for value in preamp(vins)], decide(vins))


def test_threshold_inverted_decisions_fail():
    vins = [0.295, 0.305]
    with pytest.raises(FigureError, match="once"):
        figures.locate_threshold(vins, preamp(vins), [not value for value in decide(vins)])


def test_threshold_outside_the_inputs_fails():
    vins = [0.295, 0.305]
    with pytest.raises(FigureError):
        figures.locate_threshold(vins, preamp(vins, 0.5), decide(vins, 0.5))


def test_threshold_garbled_input_fails():
    vins = [0.295, 0.305, 0.395]
    with pytest.raises(FigureError):
        figures.locate_threshold(vins, [-0.1, float("nan"), 0.2], decide(vins))
    with pytest.raises(FigureError):
        figures.locate_threshold(vins, [-0.1, 0.2], decide(vins))
    with pytest.raises(FigureError):
        figures.locate_threshold([], [], [])


# Spreads

def test_sigma_known_answer():
    assert figures.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


def test_sigma_garbled_input_fails():
    with pytest.raises(FigureError):
        figures.sigma([1.0])
    with pytest.raises(FigureError):
        figures.sigma([1.0, float("nan"), 2.0])


def test_spread_to_taps_known_answer():
    spread = figures.spread_to_taps([0.3, 0.6, 0.9], [1.0, 4.0, 2.0], [0.3, 0.4, 0.6, 0.8, 0.9])
    assert spread == pytest.approx([1.0, 2.0, 4.0, 8 / 3, 2.0])


def test_spread_to_taps_unordered_fails():
    with pytest.raises(FigureError):
        figures.spread_to_taps([0.9, 0.6, 0.3], [1.0, 4.0, 2.0], [0.5])
    with pytest.raises(FigureError):
        figures.spread_to_taps([0.3, 0.6], [1.0, 4.0, 2.0], [0.5])


def test_step_spread_known_answer():
    # rows are samples, columns stages: local variance 2, common variance 8 - 2/2
    local, common = figures.step_spread([[1.0, 3.0], [5.0, 7.0]])
    assert local == pytest.approx(math.sqrt(2))
    assert common == pytest.approx(math.sqrt(7))


def test_step_spread_rows_and_columns_differ():
    local, common = figures.step_spread([[1.0, 5.0], [3.0, 7.0]])
    assert local == pytest.approx(math.sqrt(8))
    assert common == pytest.approx(0.0)


def test_step_spread_common_only():
    rng = np.random.default_rng(3)
    shared = rng.normal(10.0, 0.5, 200)
    local, common = figures.step_spread(np.outer(shared, np.ones(4)))
    assert local == pytest.approx(0.0, abs=1e-12)
    assert common == pytest.approx(np.std(shared, ddof=1), rel=1e-9)


def test_step_spread_garbled_input_fails():
    with pytest.raises(FigureError):
        figures.step_spread([[1.0, 2.0]])
    with pytest.raises(FigureError):
        figures.step_spread([[1.0, 2.0], [3.0, float("inf")]])


# Residue

def residue_run(gain=2.01, offset=1e-3):
    found = {"vs_pos_sample": 0.6, "vs_pos_dac": 0.55, "vs_neg_sample": 0.6, "vs_neg_dac": 0.65}
    found["vd_pos"] = gain * 0.05 + offset
    found["vd_neg"] = -gain * 0.05 + offset
    for tap, residue in ((3, 0.0004), (4, -0.0006)):
        found[f"vs_zero{tap}_sample"] = 0.55 + 0.1 * (tap - 3) + residue
        found[f"vs_zero{tap}_dac"] = 0.55 + 0.1 * (tap - 3)
        found[f"vd_zero{tap}"] = gain * residue + offset
    return found


def test_residue_known_answer():
    result = figures.residue_figures(residue_run())
    assert result["gain"] == pytest.approx(2.01, rel=1e-9)
    assert result["offset_v"] == pytest.approx(1e-3, abs=1e-12)


def test_residue_swapped_residues_fail():
    found = residue_run()
    found["vs_pos_dac"], found["vs_neg_dac"] = found["vs_neg_dac"], found["vs_pos_dac"]
    with pytest.raises(FigureError, match="opposite"):
        figures.residue_figures(found)


def test_residue_missing_figure_fails():
    found = residue_run()
    del found["vd_zero4"]
    with pytest.raises(FigureError, match="vd_zero4"):
        figures.residue_figures(found)


# Flash run

def flash_wave(thresholds, vdd=1.2, period=50e-9, gain=0.999, offset=-0.4e-3):
    """A synthetic flash run: a warm-up, then 5 mV either side of each tap, one conversion each."""
    vins = [0.295] + [tap + side for tap in [0.3 + 0.1 * k for k in range(7)] for side in (-0.005, 0.005)]
    offsets = (0.0, 9.2e-9, 9.5e-9, 15.5e-9, 15.7e-9, 40e-9, 49.9e-9)
    frame_of = np.repeat(np.arange(len(vins)), len(offsets))
    into = np.tile(offsets, len(vins))
    time = frame_of * period + into
    wave = {"time": time}
    vin = np.array(vins)[frame_of]
    wave["v(vin_src)"] = vin
    wave["v(phe)"] = np.where(into < 9.4e-9, vdd, 0.0)
    wave["v(stb)"] = np.where(into > 15.6e-9, vdd, 0.0)
    wave["v(vs)"] = gain * vin + offset
    for index, threshold in enumerate(thresholds):
        difference = np.clip(GAIN * (gain * vin + offset - threshold), -0.3, 0.3)
        wave[f"v(xflash.xcmp{index}.op)"] = 0.6 + difference / 2
        wave[f"v(xflash.xcmp{index}.on)"] = 0.6 - difference / 2
        wave[f"v(ct{index})"] = np.where(gain * vin + offset > threshold, vdd, 0.0)
    for code in range(8):
        wave[f"v(t{2 * code + 1})"] = np.full(time.size, 0.25 + 0.1 * code + 1e-4 * code)
    return wave


def test_flash_known_answer():
    thresholds = [0.3 + 0.1 * k + 0.001 * (k - 3) for k in range(7)]
    found = figures.flash_figures(flash_wave(thresholds), 1.2, 50e-9)
    assert found["sample_gain"] == pytest.approx(0.999, rel=1e-6)
    assert found["sample_offset_v"] == pytest.approx(-0.4e-3, abs=1e-9)
    referred = [found["sample_gain"] * value + found["sample_offset_v"] for value in found["threshold_vin"]]
    assert referred == pytest.approx(thresholds, abs=1e-7)
    assert found["dac_tap_v"] == pytest.approx([0.25 + 0.1 * code + 1e-4 * code for code in range(8)], abs=1e-9)


def test_flash_slipped_tap_is_found():
    thresholds = [0.3 + 0.1 * k for k in range(7)]
    thresholds[4] = 0.6
    found = figures.flash_figures(flash_wave(thresholds), 1.2, 50e-9)
    assert found["threshold_vin"][4] == pytest.approx(found["threshold_vin"][3], abs=1e-7)


def test_flash_missing_node_fails():
    wave = flash_wave([0.3 + 0.1 * k for k in range(7)])
    del wave["v(xflash.xcmp2.op)"]
    with pytest.raises(KeyError):
        figures.flash_figures(wave, 1.2, 50e-9)


# Decks and logs

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.param vdd=1.2
"""


def setting(tmp_path, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return blockruns.Setting(tmp_path, path, tmp_path / "cells.spice", 1.2, "tt")


def test_mismatch_header(tmp_path):
    text = blockruns.mismatch_header(setting(tmp_path), 7).read_text()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4" in text
    assert "seed=1" not in text


def test_mismatch_header_missing_model_fails(tmp_path):
    cut = HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", "")
    with pytest.raises(blockruns.BlockRunError, match="4 of the 5"):
        blockruns.mismatch_header(setting(tmp_path, cut), 2)


def test_assemble_makes_includes_absolute(tmp_path):
    deck = tmp_path / "decks" / "block.sp"
    deck.parent.mkdir()
    deck.write_text("block: title\n.include ../levels/cell.spice\nV1 a 0 1\n")
    text = blockruns.assemble(deck, tmp_path / "h.spice", tmp_path / "c.spice").split("\n")
    assert text[:4] == ["block: title", f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'c.spice'}",
                        f".include {tmp_path / 'levels' / 'cell.spice'}"]


def test_values_and_errors_of_a_log():
    log = "supply              =  1.200000e+00\noffset_ps = -2.5e+00\nnote = text\nError: no such vector x\n"
    assert blockruns.values(log) == {"supply": 1.2, "offset_ps": -2.5}
    assert blockruns.errors(log) == ["Error: no such vector x"]
    assert blockruns.errors("doing analysis at TEMP = 27\n") == []


# Line fit

def test_line_fit_known_answer():
    stages = np.arange(49)
    leads = 250e-12 - 9.5e-12 * stages
    arrivals = 2.6e-9 + 160e-12 * stages
    found = figures.line_fit(leads, arrivals)
    assert found["step_s"] == pytest.approx(9.5e-12, rel=1e-9)
    assert found["lead0_s"] == pytest.approx(250e-12, rel=1e-9)
    assert found["stage_delay_s"] == pytest.approx(160e-12, rel=1e-9)


def test_line_fit_skips_the_first_stages():
    stages = np.arange(49)
    leads = 250e-12 - 9.5e-12 * stages
    leads[:2] += 30e-12
    found = figures.line_fit(leads, 2.6e-9 + 160e-12 * stages)
    assert found["lead0_s"] == pytest.approx(250e-12, rel=1e-9)


def test_line_fit_swapped_edges_fail():
    stages = np.arange(49)
    with pytest.raises(FigureError, match="grows"):
        figures.line_fit(-250e-12 + 9.5e-12 * stages, 2.6e-9 + 160e-12 * stages)


def test_line_fit_garbled_input_fails():
    with pytest.raises(FigureError):
        figures.line_fit([1e-12, 2e-12, float("nan"), 0.0, -1e-12, -2e-12], np.arange(6) * 1e-10)
    with pytest.raises(FigureError):
        figures.line_fit(np.zeros(10), np.zeros(9))


def test_parameters_go_before_the_end():
    text = blockruns.with_parameters("title\nV1 a 0 {level}\n.param level=0.6\n.end\n", {"level": 0.618})
    assert text.split("\n")[-3:] == [".param level=0.618", ".end", ""]


def test_parameters_need_an_end():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.with_parameters("title\nV1 a 0 1\n", {"level": 0.6})
