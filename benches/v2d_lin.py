#!/usr/bin/env python3
"""v2d_lin: delay gain, trim search and linearity of the voltage-to-delay converter."""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from meas.linefit import max_deviation  # noqa: E402
from meas.trimsearch import TrimSearchError, search  # noqa: E402
from stepcontrol import hold_step  # noqa: E402
import converter  # noqa: E402

WORK = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

FINE_LSB_MV = 6.25
CM = 0.6
STAGES = 48
LEAD = 9
# One frame of a V2D-only deck, and of a whole-line deck (ns). The gain and common-mode decks hold
# their small step from just before LAUNCH until after the last measured edge at ss_cold. PRE ends
# 3.1 ns before LAUNCH in both, as in the converter: ended just before LAUNCH, its coupling into
# the lines' bias nodes was still settling and moved the lead about tenfold.
SHORT = {"pre": (0.5, 3.0), "launch": 6.1, "period": 10.1, "hold": (5.8, 8.4)}
LONG = {"pre": (1.0, 10.4), "launch": 13.5, "period": 29.5}
# the search stops within half the largest gain step of the trim law
TOLERANCE = 0.0075
# PRE is high at the operating point and until the first frame (ns)
POWER_UP = 2.0
# Largest time steps. The gain search resolves 0.75 % of about 140 ps, and a step of 20 ps read the
# V2D's gain about 4 % low; the line's zero-input count sits near a code boundary.
V2D_STEP = 5e-12
LINE_STEP = 10e-12
# A held step wanders about its target, so the V2D holds half the fixed step that converged, and the
# step is free up to FREE_STEP elsewhere. That pays only where the measured edges race for a small
# part of the deck, so the sweep and line decks keep their fixed steps.
HELD_STEP = V2D_STEP / 2
FREE_STEP = 50e-12
# ngspice runs side by side, one thread each
RUNS = threading.Semaphore(4)


def log(text):
    print(f"v2d_lin: {text}", file=sys.stderr, flush=True)


def fail(text):
    log(text)
    sys.exit(1)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def steps(times, values, edge=0.1):
    """PWL text that holds values[i] from times[i] (ns) and moves in `edge` ns."""
    points = [(0.0, values[0])]
    for t, v in zip(times[1:], values[1:]):
        points += [(t, points[-1][1]), (t + edge, v)]
    return " ".join(f"{t:.4f}n {v:.5g}" for t, v in points)


def fixture(frame, vd, cm, codes):
    """Supplies, the real bias, ladder, replica and trim blocks, the V2D, and its sources."""
    count = len(vd)
    starts = [POWER_UP + k * frame["period"] for k in range(count)]
    pre, launch = [], []
    for start in starts:
        pre += [(start + frame["pre"][0], VDD), (start + frame["pre"][1], 0.0)]
        launch += [(start + frame["pre"][0], 0.0), (start + frame["launch"], VDD)]
    lines = [
        f".include {HEADER}", f".include {NETLIST}", f".include {ROOT / 'spice' / 'vdl.spice'}",
        "", "* supplies, references and the bias current",
        f"Vsupply VDD 0 {VDD}", "Vground VSS 0 0",
        "Vrefp refp 0 1.0", "Rrefp refp REFP 10", "Vrefn refn 0 0.2", "Rrefn refn REFN 10",
        "Ibias 0 IBIAS 10u", "Rbias IBIAS 0 10meg",
        "", "* the blocks that set the currents",
        "Xbias IBIAS REFP REFN VCM VBN VBP IV2D VDD VSS bias",
        "Xladder REFP REFN " + " ".join(f"T{k}" for k in range(1, 16)) + " ladder",
        "Xreplica VBP T7 T8 T9 T10 VBNS VBNF VBNL VBNH VDD VSS vdl_bias",
        "Xtrim IV2D TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBT VDD VSS v2d_bias",
        "Xv2d VOP VON IBT LAUNCH PRE UP DN VDD VSS v2d",
        "", "* residue, trim and phases from 50 ohm (the residue through the subtractor's 1 kohm)",
        f"Vop op 0 PWL({steps(starts, [c + v / 2 for c, v in zip(cm, vd)])})",
        f"Von on 0 PWL({steps(starts, [c - v / 2 for c, v in zip(cm, vd)])})",
        "Rop op VOP 1k", "Ron on VON 1k", "XCop VOP VSS cparasitic C=200f", "XCon VON VSS cparasitic C=200f",
    ]
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({steps(starts, [VDD * code_bits(c)[bit] for c in codes])})")
        lines.append(f"Rtrim{bit} trim{bit} TRIM{bit} 50")
    for name, points in (("pre", pre), ("launch", launch)):
        pwl = [(0.0, VDD if name == "pre" else 0.0)]
        for t, v in points:
            pwl += [(t, pwl[-1][1]), (t + 0.1, v)]
        text = " ".join(f"{t:.4f}n {v:.4g}" for t, v in pwl)
        lines += [f"V{name} {name}_source 0 PWL({text})", f"R{name} {name}_source {name.upper()} 50"]
    return lines, starts


def solver_option(name, default):
    """A solver option as the corner's header sets it; the decks set no tolerance of their own."""
    options = " ".join(line for line in Path(HEADER).read_text().splitlines() if line.lower().startswith(".opt"))
    found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", options, re.I)
    return float(found[-1]) if found else default


def held(frame, starts, frames, step):
    """Windows of the frame's hold in the given frames (ns), and the lines that hold the step there."""
    windows = [(starts[k] + frame["hold"][0], starts[k] + frame["hold"][1]) for k in frames]
    lines = hold_step([(a * 1e-9, b * 1e-9) for a, b in windows], step,
                      solver_option("reltol", 1e-3), solver_option("trtol", 7.0))
    return windows, ["", "* step control of the testbench"] + lines


def check_held(name, windows, edges):
    """Fail when a measured edge (s) lies outside the window of its frame, where the step is free."""
    for k, times in edges.items():
        start, stop = windows[k]
        outside = [t * 1e9 for t in times if not start <= t * 1e9 <= stop]
        if outside:
            fail(f"{name}: an edge at {outside[0]:.3f} ns lies outside the held step ({start:.1f} to {stop:.1f} ns); "
                 "widen the hold")


def control(stop, measures, step):
    # The operating point of 64 stages of latches converges at ss_cold only with PRE high,
    # a 1 Gohm shunt on every node and KLU.
    return [".options rshunt=1e9", ".control", "set num_threads=1", "option klu",
            f"tran 5p {stop:.4f}n 0 {step:.3e}", *measures, ".endc", ".end"]


def run(name, lines, expected):
    path = WORK / f"{name}.sp"
    path.write_text(f"* v2d_lin: {name}\n" + "\n".join(lines) + "\n")
    with RUNS:
        log(f"running {name}")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"{name}: ngspice exited {done.returncode}")
    values = {m.group(1).lower(): float(m.group(2))
              for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)}
    missing = [k for k in expected if k.lower() not in values]
    if missing:
        fail(f"{name}: no value for {', '.join(missing[:5])}; see {path.with_suffix('.log')}")
    return values


def crossing(node, label, after):
    return f"meas tran {label} when v({node})={VDD / 2} rise=1 from={after:.4f}n"


def load_lines():
    """The two lead stages that load the V2D in the converter."""
    return ["Xlead0 UP DN u1 d1 PRE VBNH VBNL VDD VSS vdl_lead", "Xlead1 u1 d1 u2 d2 PRE VBNH VBNL VDD VSS vdl_lead"]


def v2d_deck(name, vd, cm, codes, measured, hold=True):
    """Delta t of the V2D alone at each frame listed in measured, with the step held in those frames or fixed."""
    lines, starts = fixture(SHORT, vd, cm, codes)
    lines += ["", "* its load in the converter"] + load_lines()
    windows, hold_lines = held(SHORT, starts, measured, HELD_STEP) if hold else ([], [])
    measures = []
    for k in measured:
        after = starts[k] + SHORT["launch"] - 0.2
        measures += [crossing("UP", f"up{k}", after), crossing("DN", f"dn{k}", after)]
    step = FREE_STEP if hold else V2D_STEP
    values = run(name, lines + hold_lines + control(starts[-1] + SHORT["period"], measures, step),
                 [f"up{k}" for k in measured])
    missing = [k for k in measured if f"dn{k}" not in values]
    if missing:
        fail(f"{name}: no DN edge in frame {missing[0]}")
    if hold:
        check_held(name, dict(zip(measured, windows)), {k: (values[f"up{k}"], values[f"dn{k}"]) for k in measured})
    return {k: (values[f"dn{k}"] - values[f"up{k}"]) * 1e12 for k in measured}


def gain_deck(name, codes, cm=CM):
    """Kd (ps/mV) at each code from Delta t at Vd = +50 and -50 mV, one deck a code.

    A code change kicks the long-L unit gates of v2d_bias, which settle over tens of ns,
    so each code starts from its own operating point.
    """
    def one(code):
        dt = v2d_deck(f"{name}_{code}", [0.05, 0.05, -0.05], [cm] * 3, [code] * 3, [1, 2])
        return (dt[1] - dt[2]) / 100.0

    if not codes:
        return {}
    with ThreadPoolExecutor(len(codes)) as pool:
        return dict(zip(codes, pool.map(one, codes)))


def sweep_deck(name, code_list, points=11, settle=1, cm=CM):
    """Delta t over +-150 mV at each code, one deck a code."""
    grid = np.linspace(-0.15, 0.15, points)
    out = {}
    for code in code_list:
        vd = [grid[0]] * settle + list(grid)
        measured = list(range(settle, settle + points))
        dt = v2d_deck(f"{name}_{code}", vd, [cm] * len(vd), [code] * len(vd), measured, hold=False)
        out[code] = (grid * 1e3, np.array([dt[k] for k in measured]))
    return out


def common_mode_deck(name, code):
    """Delta t at Vd = +-150 mV with the input common mode 30 mV either side of 0.6 V."""
    vd, cm, measured = [], [], {}
    for shift in (0.0, -0.03, 0.03):
        for value in (0.15, -0.15):
            vd += [value, value]
            cm += [CM + shift] * 2
            measured[(shift, value)] = len(vd) - 1
    dt = v2d_deck(name, vd, cm, [code] * len(vd), list(measured.values()))
    return max(abs(dt[measured[(shift, value)]] - dt[measured[(0.0, value)]])
               for shift in (-0.03, 0.03) for value in (0.15, -0.15))


def line_deck(name):
    """The whole line: zero input at code 16, then -150 mV at the low-current end (code 31)."""
    vd, codes = [0.0, -0.15], [16, 31]
    lines, starts = fixture(LONG, vd, [CM, CM], codes)
    ft = " ".join(f"FT{k}" for k in range(STAGES))
    lines += ["", "* the vernier and the encoder's load", f"Xvdl UP DN PRE VBNS VBNF VBNL VBNH {ft} VDD VSS vdl"]
    lines += [f"XWFT{k} FT{k} VSS cparasitic C=10f" for k in range(STAGES)]
    first = starts[0] + LONG["launch"] - 0.2
    measures = [crossing("LAUNCH", "launch0", first), crossing("UP", "up0", first), crossing("DN", "dn0", first)]
    for j in range(1, LEAD + STAGES + 1):
        measures += [crossing(f"xvdl.u{j}", f"u{j}", first), crossing(f"xvdl.d{j}", f"d{j}", first)]
    read = starts[1] + LONG["pre"][0] - 0.3
    measures += [f"meas tran ft{k} find v(FT{k}) at={read:.4f}n" for k in range(STAGES)]
    second = starts[1] + LONG["launch"] - 0.2
    last = LEAD + STAGES
    measures += [crossing("LAUNCH", "launch1", second), crossing(f"xvdl.u{last}", "ulast", second),
                 crossing(f"xvdl.d{last}", "dlast", second)]
    expected = ["launch0", "up0", "dn0", "launch1", "ulast", "dlast"]
    expected += [f"{p}{j}" for j in range(1, last + 1) for p in "ud"] + [f"ft{k}" for k in range(STAGES)]
    values = run(name, lines + control(starts[-1] + LONG["period"], measures, LINE_STEP), expected)

    index = np.arange(0, last + 1)
    lead = np.array([values["dn0"] - values["up0"]] + [values[f"d{j}"] - values[f"u{j}"] for j in index[1:]]) * 1e12
    vernier = index >= LEAD + 2
    delta = -np.polyfit(index[vernier], lead[vernier], 1)[0]
    lead_step = np.polyfit(index[:LEAD], lead[:LEAD], 1)[0]
    f_zero = sum(1 for k in range(STAGES) if values[f"ft{k}"] > VDD / 2)
    # the converter launches at 37.5 ns, and both edges must reach the last stage well before the encoder captures FT at 56.25 ns
    resolved = 37.5 + (max(values["ulast"], values["dlast"]) - values["launch1"]) * 1e9
    return {"delta": delta, "lead_step": lead_step, "t0": lead[LEAD] - lead[0], "f_zero": f_zero,
            "resolved": resolved, "v2d_ns": (values["up0"] - values["launch0"]) * 1e9}


def trim(gains, delta, name, cm):
    """The trim search on Kd x 6.25 mV / delta at this input common mode; a failed search ends the bench."""

    def measure(codes):
        new = [code for code in codes if code not in gains]
        if new:
            gains.update(gain_deck(name, new, cm))
        if not all(np.isfinite(gains[code]) and gains[code] > 0 for code in codes):
            fail("delay gain not positive at every code")
        found = {code: gains[code] * FINE_LSB_MV / delta for code in codes}
        log("search: " + ", ".join(f"code {c} ratio {found[c]:.4f}" for c in codes))
        return found

    try:
        result = search(measure, 1.0, TOLERANCE)
    except TrimSearchError as error:
        fail(f"trim search at {cm * 1e3:.0f} mV failed: {error}")
    log(f"trim code {result.code} at {cm * 1e3:.0f} mV")
    return result


def main():
    parser = argparse.ArgumentParser(description="Delay gain, trim search and linearity of the V2D.")
    parser.add_argument("--linearity-only", action="store_true",
                        help="measure what err_lsb needs: the line, the codes the trim search asks for and the "
                             "sweep at the trim code (no gain steps, end-code sweeps or common-mode figure)")
    only = parser.parse_args().linearity_only
    WORK.mkdir(parents=True, exist_ok=True)

    # Run the line, the subtractor's settled common mode and, for the full set, the gain near both
    # ends of the trim range, side by side. Both searches start at codes 16 and 24.
    setting = converter.Setting(WORK, Path(HEADER), Path(NETLIST), VDD, os.environ.get("SIGNOFF_CORNER", "?"))

    def converter_start():
        try:
            level = converter.sub_levels(setting)["cm"]
        except RuntimeError as error:
            fail(str(error))
        return level, gain_deck("gain_cm", [16, 24], level)

    with ThreadPoolExecutor(3) as pool:
        line_job = pool.submit(line_deck, "line")
        converter_job = pool.submit(converter_start)
        gains_job = pool.submit(gain_deck, "gain", [16, 24] if only else [0, 1, 15, 16, 17, 24, 30, 31])
        line = line_job.result()
        converter_cm, converter_gains = converter_job.result()
        gains = gains_job.result()
    delta = line["delta"]
    log(f"delta {delta:.2f} ps, lead {line['lead_step']:.2f} ps a stage, T0 {line['t0']:.1f} ps, "
        f"F at zero {line['f_zero']}, V2D {line['v2d_ns']:.2f} ns, resolved at {line['resolved']:.2f} ns")
    if not all(np.isfinite(k) and k > 0 for k in gains.values()):
        fail("delay gain not positive at every code")

    # Search the trim at 600 mV and at the converter's common mode
    with ThreadPoolExecutor(2) as pool:
        own_job = pool.submit(trim, gains, delta, "gain", CM)
        converter_job = pool.submit(trim, converter_gains, delta, "gain_cm", converter_cm)
        result, converter_code = own_job.result(), converter_job.result().code
    trim_code = result.code
    margin = 0 if result.at_end else min(trim_code, 31 - trim_code)
    log("Kd by code (ps/mV): " + ", ".join(f"{c}: {gains[c]:.4f}" for c in sorted(gains)))

    # Sweep at each trim code, and for the full set at both ends with the common-mode figure
    codes = list(dict.fromkeys([trim_code] if only else [trim_code, 0, 31]))
    with ThreadPoolExecutor(len(codes) + 2) as pool:
        sweep_jobs = {code: pool.submit(sweep_deck, "sweep", [code]) for code in codes}
        converter_job = pool.submit(sweep_deck, "sweep_cm", [converter_code], cm=converter_cm)
        common_job = None if only else pool.submit(common_mode_deck, "common_mode", trim_code)
        sweeps = {code: job.result()[code] for code, job in sweep_jobs.items()}
        converter_sweep = converter_job.result()[converter_code]
        cm_lead = common_job.result() if common_job else None
    errors = {}
    for code, (vd_mv, dt) in sweeps.items():
        deviation, slope = max_deviation(vd_mv, dt)
        errors[code] = deviation / delta
        log(f"code {code}: Kd {slope:.4f} ps/mV, largest residual {deviation:.2f} ps")
    deviation, slope = max_deviation(*converter_sweep)
    converter_error = deviation / delta
    log(f"converter common mode {converter_cm * 1e3:.1f} mV: code {converter_code}, Kd {slope:.4f} ps/mV, "
        f"largest residual {deviation:.2f} ps")

    print(f"err_lsb = {max(errors[trim_code], converter_error):.4f}")
    print(f"err_lsb_600mv = {errors[trim_code]:.4f}")
    print(f"err_lsb_converter_cm = {converter_error:.4f}")
    print(f"converter_cm_mv = {converter_cm * 1e3:.2f}")
    print(f"trim_code_converter_cm = {converter_code}")
    print(f"kd_ratio16 = {gains[16] * FINE_LSB_MV / delta:.4f}")
    print(f"trim_code = {trim_code}")
    print(f"trim_margin = {margin}")
    print(f"kd_ratio_trimmed = {gains[trim_code] * FINE_LSB_MV / delta:.4f}")
    print(f"f_zero = {line['f_zero']}")
    print(f"delta_ps = {delta:.3f}")
    print(f"lead_step_ps = {line['lead_step']:.3f}")
    print(f"t0_delta = {line['t0'] / delta:.3f}")
    print(f"resolved_ns = {line['resolved']:.3f}")
    if only:
        return

    # Gain steps where neighbouring codes were measured
    step = {c: 100.0 * abs(gains[c + 1] - gains[c]) / gains[c] for c in sorted(gains) if c + 1 in gains}
    print(f"gain_step_pct_0 = {step[0]:.3f}")
    print(f"gain_step_pct_16 = {step[16]:.3f}")
    print(f"gain_step_pct_31 = {step[30]:.3f}")
    print(f"gain_step_pct_max = {max(step.values()):.3f}")
    print(f"kd_range_pct_0 = {100.0 * (gains[0] / gains[16] - 1):.2f}")
    print(f"kd_range_pct_31 = {100.0 * (gains[31] / gains[16] - 1):.2f}")
    print(f"err_lsb_code0 = {errors[0]:.4f}")
    print(f"err_lsb_code31 = {errors[31]:.4f}")
    print(f"cm_lead_ps = {cm_lead:.3f}")


if __name__ == "__main__":
    main()
