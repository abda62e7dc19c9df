"""Tests of the whole-converter reader (benches/converter.py) on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import converter  # noqa: E402
import make_converter_wave as case  # noqa: E402
from meas import spiceraw  # noqa: E402
from meas.transfer import fine_position  # noqa: E402

@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    return case.write(tmp_path_factory.mktemp("wave") / "converter_wave.raw")


@pytest.fixture(scope="module")
def found(wave):
    read = converter.conversions(wave, [0.6], case.VDD)
    assert len(read) == 1
    return read[0]


def test_counts(found):
    assert found.coarse == len(case.COARSE_ONES)
    assert found.fine == case.FINE_ONES


def test_code_bit_order(found):
    assert found.code == 107


def test_lead_sign_and_stage_offset(found):
    assert found.leads[0] == pytest.approx(19.3 * case.DELTA, abs=0.01e-12)
    assert found.leads[-1] == pytest.approx(-27.7 * case.DELTA, abs=0.01e-12)
    assert all(lead == pytest.approx(case.lead(stage), abs=0.01e-12) for stage, lead in enumerate(found.leads))
    assert fine_position(found.leads) == pytest.approx(case.LOCATED_F, abs=1e-6)


def test_preamp_sign(found):
    assert found.preamp == pytest.approx(case.PREAMP, abs=1e-9)


def test_missing_node_fails(tmp_path, wave):
    # Drop one line node and write the rest back
    wave = spiceraw.read(wave)
    del wave["v(xdut.xcore.xvdl.u30)"]
    names = list(wave)
    header = ["Title: cut", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(wave['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([wave[name] for name in names]).astype("<f8")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())
    with pytest.raises(KeyError):
        converter.conversions(cut, [0.6], case.VDD)


def test_race_inside_its_window_passes(wave):
    # The synthetic last stage switches near 52.2 ns into the conversion
    assert len(converter.conversions(wave, [0.6], case.VDD, 0, 54e-9)) == 1


def test_race_past_its_window_fails(wave):
    with pytest.raises(RuntimeError, match="past its step window"):
        converter.conversions(wave, [0.6], case.VDD, 0, 51e-9)
