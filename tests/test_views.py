"""Tests of the integration views (scripts/views.py): prefixed netlist and symbols."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    if not (BUILD / "xschem" / "v2d.spice").exists() or not (BUILD / "rtl" / "adc_timing.spice").exists():
        pytest.fail("the leaf netlists and the synthesised logic are missing: `make all` builds them")
    out = tmp_path_factory.mktemp("views")
    print("views: generating", flush=True)
    subprocess.run([sys.executable, str(ROOT / "scripts" / "views.py"), "--out", str(out)], check=True)
    return out


def test_every_cell_is_prefixed(views):
    text = (views / "miyo_vernier.spice").read_text()
    defined = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert "miyo_vernier" in defined and "miyo_v2d" in defined and "miyo_adc_timing" in defined
    assert all(name.startswith("miyo_") for name in defined)
    assert len(defined) == len(set(defined))
    # no instance still names an unprefixed project cell
    bare = {name[len("miyo_"):] for name in defined}
    for line in text.splitlines():
        if line[:1] in ("x", "X"):
            words = [word for word in line.split() if "=" not in word]
            assert words[-1] not in bare, line


def test_symbol_pins_follow_the_ports(views):
    text = (views / "miyo_vernier.spice").read_text()
    ports = re.search(r"(?m)^\.subckt miyo_vernier (.*)$", text).group(1).split()
    symbol = (views / "symbols" / "miyo_vernier.sym").read_text()
    pins = re.findall(r"name=(\S+) dir=(\w+)", symbol)
    assert [name for name, _ in pins] == ports
    kinds = dict(pins)
    assert kinds["VIN"] == "in" and kinds["FT47"] == "out" and kinds["VDD"] == "inout"
    leaf = (views / "symbols" / "miyo_v2d.sym").read_text()
    assert re.findall(r"name=(\S+) dir=(\w+)", leaf)[:2] == [("VOP", "in"), ("VON", "in")]
    leaves = sorted(path.stem for path in (BUILD / "xschem").glob("*.spice"))
    assert sorted(path.stem for path in (views / "symbols").glob("*.sym")) == sorted(
        ["miyo_vernier"] + [f"miyo_{leaf}" for leaf in leaves])


def test_ngspice_expands_the_top(views, tmp_path):
    models = PDK / "libs.tech" / "ngspice" / "models"
    ft = " ".join(f"ft{k}" for k in range(48))
    deck = "\n".join([
        "* views: the prefixed top expands", f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
        f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", f".include {views / 'miyo_vernier.spice'}",
        "Xip vin vrefp vrefn ibias clk rst_n mode t0 t1 t2 t3 t4 capc capf ct0 ct1 ct2 ct3 ct4 ct5 ct6",
        f"+ {ft} vdd 0 miyo_vernier", ".control", "set num_threads=1", "echo expanded", "quit", ".endc", ".end"])
    (tmp_path / "views.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text((PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    print("views: expanding the top in ngspice", flush=True)
    done = subprocess.run(["ngspice", "-b", "views.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    output = done.stdout + done.stderr
    assert "expanded" in output and not re.search(r"(?i)error|unknown subckt", output), output[-2000:]
