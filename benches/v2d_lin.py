#!/usr/bin/env python3
"""v2d_lin: delay gain, trim search and linearity of the voltage-to-delay converter."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "meas"))
from linefit import max_deviation  # noqa: E402

WORK = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

FINE_LSB_MV = 6.25
CM = 0.6
PERIOD = 8e-9
TRIM_PERIOD = 6e-9
WIDTH = 3e-9
FIRST = 2e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


def fail(text):
    log(f"v2d_lin: {text}")
    sys.exit(1)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def pwl(times, values, edge=100e-12):
    """Stepwise PWL: values[i] holds from times[i]."""
    points = [(0.0, values[0])]
    for t, v in zip(times[1:], values[1:]):
        points.append((t, points[-1][1]))
        points.append((t + edge, v))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def preamble(title):
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.options rshunt=1e9

* supplies and the bias the bias block would give
Vdd VDD 0 {VDD}
Vss VSS 0 0
Ibias 0 IBIAS 10u
Rbias IBIAS 0 10meg
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN1 VBP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMN2 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN3 IV2D IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XC0 VBN VSS cap_cmim w=20e-6 l=20e-6 m=1
XC1 VDD VBP cap_cmim w=20e-6 l=20e-6 m=1
"""


def stimulus(launches, vd_values, codes, change, period=PERIOD, width=WIDTH):
    """LAUNCH pulses at launches; Vd and TRIM change at change times."""
    lines = [f"Vlaunch launch 0 PULSE(0 {VDD} {FIRST:.4e} 100p 100p {width:.4e} {period:.4e})",
             "Rlaunch launch LAUNCH 50"]
    vop = [CM + v / 2 for v in vd_values]
    von = [CM - v / 2 for v in vd_values]
    lines += [f"Vop op 0 PWL({pwl(change, vop)})", f"Von on 0 PWL({pwl(change, von)})",
              "Rop op VOP 1k", "Ron on VON 1k", "Cop VOP 0 200f", "Con VON 0 200f"]
    for bit in range(5):
        levels = [VDD * code_bits(c)[bit] for c in codes]
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({pwl(change, levels)})")
        lines.append(f"Rtrim{bit} trim{bit} TRIM{bit} 50")
    lines.append("XV2DB IV2D TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBT VDD VSS v2d_bias")
    lines.append("XV2D VOP VON IBT LAUNCH UP DN VDD VSS v2d")
    return "\n".join(lines) + "\n"


def run(name, deck, expected):
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    log(f"v2d_lin: running {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{name}: ngspice exited {result.returncode}")
    values = {m.group(1).lower(): float(m.group(2))
              for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    missing = [k for k in expected if k.lower() not in values]
    if missing:
        fail(f"{name}: no value for {', '.join(missing[:5])}")
    return values


def edge_meas(count, which=None, period=PERIOD):
    """Rising crossings of UP and DN after the launches listed."""
    lines = []
    for i in range(count) if which is None else which:
        t = FIRST + i * period - 0.2e-9
        lines.append(f"meas tran up{i} when v(UP)={VDD / 2} rise=1 from={t:.4e}")
        lines.append(f"meas tran dn{i} when v(DN)={VDD / 2} rise=1 from={t:.4e}")
    return "\n".join(lines) + "\n"


def delays(values, which):
    return np.array([values[f"dn{i}"] - values[f"up{i}"] for i in which]) * 1e12


def control(stop, body):
    return f".control\nset num_threads=1\ntran 10p {stop:.4e}\n{body}.endc\n.end\n"


def load_deck():
    """The vernier's first stage and its dummy loads, as the v2d sees them."""
    return """Xfirst DN UP d1 u1 VBN VBP VDD VSS vdl_cell
XMdpu du u1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu du u1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd dd d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd dd d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xsecond d1 u1 d2 u2 VBN VBP VDD VSS vdl_cell
XCup UP VSS cparasitic C=2f
XCdn DN VSS cparasitic C=2f
"""


def vernier_run():
    """Both lines launched together through the v2d at zero input."""
    stages = 72
    ft = " ".join(f"FT{k}" for k in range(48))
    deck = preamble("v2d_lin: vernier step and F at zero input")
    deck += f".include {ROOT / 'spice' / 'vdl.spice'}\n"
    stop = 22e-9
    deck += stimulus([FIRST], [0.0], [16], [0.0], period=2 * stop, width=stop)
    deck += "XCup UP VSS cparasitic C=2f\nXCdn DN VSS cparasitic C=2f\n"
    deck += f"XVDL UP DN VBN VBP {ft} VDD VSS vdl\n"
    body = ""
    for j in range(1, stages + 1):
        body += f"meas tran tu{j} when v(xvdl.u{j})={VDD / 2} rise=1 from={FIRST:.4e}\n"
        body += f"meas tran td{j} when v(xvdl.d{j})={VDD / 2} rise=1 from={FIRST:.4e}\n"
    for k in range(48):
        body += f"meas tran ft{k} find v(FT{k}) at={stop - 0.5e-9:.4e}\n"
    deck += control(stop, body)
    expected = [f"tu{j}" for j in range(1, stages + 1)] + [f"td{j}" for j in range(1, stages + 1)]
    expected += [f"ft{k}" for k in range(48)]
    values = run("vernier", deck, expected)
    stage = np.arange(1, stages + 1)
    lead = np.array([values[f"td{j}"] - values[f"tu{j}"] for j in stage]) * 1e12
    # skip the stage after the change of path, whose input edge is different
    compare = stage >= 26
    delta = -np.polyfit(stage[compare], lead[compare], 1)[0]
    delta_lead = np.polyfit(stage[1:24], lead[1:24], 1)[0]
    f_zero = sum(1 for k in range(48) if values[f"ft{k}"] > VDD / 2)
    return delta, delta_lead, f_zero


def trim_run():
    """Kd at every code from Delta t at Vd = +-50 mV."""
    # A code change kicks the mirror gate of v2d_bias, which settles in several ns,
    # so each code gets settling launches before both measured ones.
    seq_vd, seq_code, measured = [], [], []
    for code in range(32):
        for vd, keep in ((0.05, False), (0.05, False), (0.05, True), (-0.05, False), (-0.05, True)):
            if keep:
                measured.append(len(seq_vd))
            seq_vd.append(vd)
            seq_code.append(code)
    count = len(seq_vd)
    launches = [FIRST + i * TRIM_PERIOD for i in range(count)]
    change = [0.0] + [t + WIDTH + 0.5e-9 for t in launches[:-1]]
    deck = preamble("v2d_lin: delay gain at every trim code")
    deck += stimulus(launches, seq_vd, seq_code, change, TRIM_PERIOD) + load_deck()
    deck += control(launches[-1] + TRIM_PERIOD, edge_meas(count, measured, TRIM_PERIOD))
    values = run("trim", deck, [f"up{i}" for i in measured] + [f"dn{i}" for i in measured])
    dt = delays(values, measured)
    return (dt[0::2] - dt[1::2]) / 100.0


def sweep_run(code_list, points, settle=3):
    """Delta t over +-150 mV at each code, one launch a point after settling launches."""
    vd_grid = np.linspace(-0.15, 0.15, points)
    seq_vd, seq_code, measured = [], [], []
    for code in code_list:
        seq_vd += [vd_grid[0]] * settle
        seq_code += [code] * settle
        measured += list(range(len(seq_vd), len(seq_vd) + points))
        seq_vd += list(vd_grid)
        seq_code += [code] * points
    count = len(seq_vd)
    launches = [FIRST + i * PERIOD for i in range(count)]
    change = [0.0] + [t + WIDTH + 0.5e-9 for t in launches[:-1]]
    deck = preamble("v2d_lin: delay difference against Vd")
    deck += stimulus(launches, seq_vd, seq_code, change) + load_deck()
    deck += control(launches[-1] + PERIOD, edge_meas(count, measured))
    values = run("sweep", deck, [f"up{i}" for i in measured] + [f"dn{i}" for i in measured])
    dt = delays(values, measured)
    out = {}
    for n, code in enumerate(code_list):
        out[code] = (vd_grid * 1e3, dt[n * points:(n + 1) * points])
    return out


def main():
    WORK.mkdir(parents=True, exist_ok=True)

    delta, delta_lead, f_zero = vernier_run()
    log(f"v2d_lin: delta {delta:.2f} ps (lead stages {delta_lead:.2f} ps), F at zero {f_zero}")

    kd = trim_run()
    log("v2d_lin: Kd by code (ps/mV) " + " ".join(f"{k:.3f}" for k in kd))
    if not np.all(np.isfinite(kd)) or np.any(kd <= 0):
        fail("delay gain not positive at every code")
    trim_code = int(np.argmin(np.abs(kd * FINE_LSB_MV - delta)))
    step = 100.0 * np.abs(np.diff(kd)) / kd[:-1]

    fits = {}
    for code, (vd_mv, dt) in sweep_run([trim_code, 0, 31], 15).items():
        deviation, slope = max_deviation(vd_mv, dt)
        fits[code] = (deviation / (slope * FINE_LSB_MV), slope)
        log(f"v2d_lin: code {code}: Kd {slope:.4f} ps/mV, residuals up to {deviation:.2f} ps")

    print(f"err_lsb = {fits[trim_code][0]:.4f}")
    print(f"kd_ps_per_mv = {fits[trim_code][1]:.4f}")
    print(f"delta_ps = {delta:.3f}")
    print(f"delta_lead_ps = {delta_lead:.3f}")
    print(f"kd_ratio16 = {kd[16] * FINE_LSB_MV / delta:.4f}")
    print(f"trim_code = {trim_code}")
    print(f"gain_step_pct_0 = {step[0]:.3f}")
    print(f"gain_step_pct_16 = {step[16]:.3f}")
    print(f"gain_step_pct_31 = {step[30]:.3f}")
    print(f"gain_step_pct_max = {step.max():.3f}")
    print(f"kd_range_pct_0 = {100.0 * (kd[0] / kd[16] - 1):.2f}")
    print(f"kd_range_pct_31 = {100.0 * (kd[31] / kd[16] - 1):.2f}")
    print(f"f_zero = {f_zero}")
    print(f"err_lsb_code0 = {fits[0][0]:.4f}")
    print(f"err_lsb_code31 = {fits[31][0]:.4f}")


if __name__ == "__main__":
    main()
