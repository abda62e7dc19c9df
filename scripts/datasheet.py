#!/usr/bin/env python3
"""Datasheet of miyo-vernier from the outputs of a sign-off run."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.spectrum import analyse  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEXT = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.08 V, -40 C", "ff_hot": "ff, 1.32 V, 105 C"}
PHASES = ["phe", "stb", "en", "pre", "launch", "capc", "capf"]
# layout overhead on the summed device area of the blocks that are not drawn yet
AREA_FACTOR = 4.0


def say(text):
    print(f"datasheet: {text}", flush=True)


class MissingOutput(RuntimeError):
    """A run output that the datasheet needs is not there."""


def values(path):
    """Rows of signoff's values.csv: row -> list of (where, value, unit, netlist); none when the run wrote none."""
    if not path.exists():
        say(f"{path} is missing: its rows read 'not in this run'")
        return {}
    table = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"], line["netlist"]))
    return table


def figures(folder):
    """The `name = number` lines a bench and its post script printed in one run folder."""
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).exists()]
    if not logs:
        say(f"no bench log in {folder}: its figures read 'not in this run'")
        return {}
    return {match.group(1): float(match.group(2))
            for path in logs
            for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text())}


MISSING = "not in this run"


def show(value, form=".2f", unit=""):
    return MISSING if value is None else f"{value:{form}}{unit}"


def optional_json(path):
    return json.loads(path.read_text()) if path.exists() else None


def worst(table, row, pick=max):
    """The worst value of a row and its netlist, or (None, '') when the run has no value."""
    if row not in table:
        return None, ""
    entries = table[row]
    return pick(entry[1] for entry in entries), entries[0][3]


def source_label(netlist):
    return {"schematic": "schematic", "extracted": "extracted"}.get(netlist.split()[0] if netlist else "", netlist or "")


# --- plots -------------------------------------------------------------------------------------

def plot_timing(out):
    """adc_timing's phases over two conversions at MODE 0, from an Icarus run of the RTL."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as work:
        binary = Path(work) / "timing.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tb" / "timing_diagram.sv"),
                        str(ROOT / "rtl" / "adc_timing.sv")], check=True)
        text = subprocess.run(["vvp", "-n", str(binary), "+mode=0"], check=True, capture_output=True, text=True).stdout
    start = float(re.search(r"start (\S+)", text).group(1))
    stop = float(re.search(r"stop (\S+)", text).group(1))
    events = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 15 and words[1] == "phe" and "x" not in words:
            events.append((float(words[0]), {words[k]: int(words[k + 1]) for k in range(1, 15, 2)}))
    if not events:
        raise MissingOutput("the timing run printed no phase")

    # Show two conversions from the start of a track
    rises = [time for (time, state), (_, before) in zip(events[1:], events) if time >= start and state["phe"] > before["phe"]]
    if not rises:
        raise MissingOutput("the timing run shows no track")
    start, stop = rises[0], rises[0] + 100.0
    figure, axis = plt.subplots(figsize=(8, 3.2))
    for row, phase in enumerate(PHASES):
        times, levels = [start], []
        level = [state for time, state in events if time <= start][-1][phase]
        levels.append(level)
        for time, state in events:
            if start < time < stop:
                times.append(time)
                levels.append(state[phase])
        times.append(stop)
        base = (len(PHASES) - 1 - row) * 1.5
        axis.step([t - start for t in times], [base + 0.9 * v for v in levels + levels[-1:]], where="post", color="k")
        axis.text(-2, base + 0.3, phase.upper(), ha="right", va="center", fontsize=8)
    axis.set_xlim(0, stop - start)
    axis.set_yticks([])
    axis.set_xticks(np.arange(0, stop - start + 0.1, 6.25))
    axis.tick_params(labelsize=7)
    axis.set_xlabel("t from the start of track (ns), CLK 160 MHz, MODE = 0", fontsize=8)
    axis.grid(axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_spectrum(codes, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = np.asarray(codes, dtype=float)
    found = analyse(record)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power = 10 * np.log10(np.maximum(power / power.max(), 1e-15))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(np.arange(power.size) * 20.0 / record.size, power, linewidth=0.7, color="k")
    axis.set_xlabel("frequency (MHz), fs = 20 MS/s", fontsize=8)
    axis.set_ylabel("dBFS", fontsize=8)
    axis.set_ylim(-110, 5)
    axis.set_title(f"{title}: SNDR {found.sndr_db:.1f} dB, SFDR {found.sfdr_db:.1f} dB", fontsize=9)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)
    return found


def plot_linearity(linearity, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.2), sharex=True)
    for key, label, style in (("nominal", "nominal die", "k-"), ("worst_die", "worst die", "r-")):
        if key not in linearity:
            continue
        axes[0].plot(linearity[key]["inl_lsb"], style, linewidth=0.7, label=label)
        axes[1].plot(linearity[key]["dnl_lsb"], style, linewidth=0.7, label=label)
    axes[0].set_ylabel("INL (LSB)", fontsize=8)
    axes[1].set_ylabel("DNL (LSB)", fontsize=8)
    axes[1].set_xlabel("code", fontsize=8)
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_dies(dies, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 2.8))
    for offset, corner in enumerate(CORNERS):
        if corner not in dies:
            continue
        sndrs = [one["sndr_db"] for one in dies[corner]]
        axis.plot(np.arange(1, len(sndrs) + 1) + 0.2 * (offset - 1), sndrs, "o", markersize=3, label=corner)
    axis.axhline(44, color="k", linewidth=0.6, linestyle="--")
    axis.set_xlabel("die (fixed seed)", fontsize=8)
    axis.set_ylabel("SNDR (dB)", fontsize=8)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


# --- area ------------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def metres(text):
    text = text.strip().lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def device_area(netlist):
    """Summed area of the MOS gates, MIM caps and poly resistors in a leaf netlist (um2)."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        if not line.startswith(("X", "x")):
            continue
        words = dict(word.split("=", 1) for word in line.split() if "=" in word)
        if "w" in words and "l" in words:
            total += metres(words["w"]) * metres(words["l"]) * 1e12 * float(words.get("m", "1"))
    return total


# --- the document ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT, help="the project folder whose build/ holds the sign-off run")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    build = args.run / "build"
    spec = build / "signoff" / "adc" / "spec"
    plots = args.out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)

    # Gather the run's rows and figures
    say(f"reading {build / 'signoff'}")
    adc = values(spec / "values.csv")
    v2d = values(build / "signoff" / "v2d" / "spec" / "values.csv")
    model = {corner: figures(spec / "model" / corner) for corner in CORNERS}
    dies = {corner: optional_json(spec / "model" / corner / "model_dies.json") for corner in CORNERS}
    linearity = optional_json(spec / "model" / "tt" / "model_linearity.json")
    tone_path = spec / "model" / "tt" / "model_tone_codes.txt"
    if linearity is None or not tone_path.exists():
        raise MissingOutput("the model bench at tt left no tone or linearity record")
    tone = [int(line) for line in tone_path.read_text().split()]
    ramp = figures(spec / "ramp_tt" / "tt")
    lin = {corner: figures(spec / "v2d_lin" / corner) for corner in CORNERS}
    start = {corner: figures(spec / "startup" / corner) for corner in CORNERS}
    flow = figures(spec / "logic_flow" / "tt")
    logic = figures(spec / "logic_bench" / "tt")
    pending = [line for line in (args.run / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")]

    # Draw the plots
    say("drawing the plots")
    plot_timing(plots / "timing.png")
    found = plot_spectrum(tone, plots / "spectrum.png", "model, tt, trimmed, one draw of comparator offsets")
    plot_linearity(linearity, plots / "inl_dnl.png")
    plot_dies({corner: found for corner, found in dies.items() if found}, plots / "dies.png")

    # Estimate the area of the blocks that are not drawn
    leaves = {path.stem: device_area(path) for path in (build / "xschem").glob("*.spice")}
    counts = {"cmp_pre": 7, "cmp_latch": 7, "dcmp": 48, "vdl_cell": 57}
    estimated = sum(area * counts.get(name, 1) for name, area in leaves.items() if name not in ("v2d", "dcmp", "vdl_cell"))
    estimated += 48 * leaves.get("dcmp", 0) + 57 * leaves.get("vdl_cell", 0)
    drawn = re.search(r"layout: v2d ([0-9.]+) x ([0-9.]+) um", (build / "layout" / "magic.log").read_text())
    if not drawn:
        raise MissingOutput("the layout log gives no V2D size")
    width, height = float(drawn.group(1)), float(drawn.group(2))
    measured = re.search(r"v2d\.area_um2=([0-9.]+)", (build / "signoff-v2d.log").read_text()) \
        if (build / "signoff-v2d.log").exists() else None
    area = float(measured.group(1)) if measured else width * height

    def row(name, table=adc, pick=max):
        value, netlist = worst(table, name, pick)
        return value, source_label(netlist)

    def fallback(name):
        """A row's worst figure from the benches' own logs, where the run wrote no table."""
        logs = {"sub_settle_slow": [figures(spec / "sub_settle" / "ss_cold").get("err_mv")],
                "opamp_pm": [figures(spec / "opamp_lg" / corner).get("pm_deg") for corner in CORNERS],
                "opamp_pm_crossed": [figures(folder).get("pm_deg")
                                     for folder in sorted((spec / "opamp_lg").glob("*_temp_*"))] or [None],
                "opamp_cm_pm": [figures(spec / "opamp_lg" / corner).get("cm_pm_deg") for corner in CORNERS],
                "startup": [start[corner].get("ready_ns") for corner in CORNERS],
                "v2d_linearity": [lin[corner].get("err_lsb") for corner in CORNERS]}.get(name, [None])
        if None in logs:
            return None
        return (min if name.startswith("opamp") else max)(logs)

    def per_corner(key, form=".1f", unit=" dB"):
        return ", ".join(f"{show(model[corner].get(key), form, unit)} ({corner})" for corner in CORNERS)

    inl, inl_source = ramp.get("inl_lsb"), "schematic with the extracted V2D"
    power, power_source = ramp.get("power_mw"), "schematic with the extracted V2D"
    agreement = ramp.get("model_err_lsb")
    lines = [
        "# miyo-vernier datasheet",
        "",
        f"Generated by scripts/datasheet.py from the {args.label}. Each figure names its source: the model "
        "(the real-number SystemVerilog model with parameters from block simulations made in the same run and "
        "corner), the schematic (with estimated wire loads), or the extracted layout (the V2D).",
        "",
        "miyo-vernier is an 8-bit, 20 MS/s subranging ADC for the pulse-amplitude channel of a time-of-flight "
        "lidar receiver, on IHP SG13G2 sg13_lv devices at 1.2 V. A 3-bit flash resolves the coarse bits, a "
        "gain-2 switched-capacitor subtractor amplifies the residue, and a differential voltage-to-delay "
        "converter (V2D) drives a 48-comparator vernier delay line that resolves the fine bits. The fine range "
        "spans 1.5 coarse steps, so digital correction absorbs coarse errors up to +-25 mV, and a 5-bit trim "
        "sets the V2D's delay gain against the vernier step.",
        "",
        "## Pins",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
        "| VIN | in | input, 0.2 to 1.0 V single-ended; 1 LSB = 3.125 mV |",
        "| VREFP, VREFN | in | ladder references, 1.0 V and 0.2 V |",
        "| IBIAS | in | 10 uA into the IP |",
        "| CLK | in | 8 x fs: 160 MHz at MODE = 0, 320 MHz at MODE = 1, 50 % duty |",
        "| RST_N | in | asynchronous reset of the timing logic and the encoder, active low; may be released at any phase of CLK |",
        "| MODE | in | 0: 20 MS/s, 1: 40 MS/s; taken at the CLK edge that starts a conversion; after a change from 1 to 0 the last 40 MS/s code can be lost |",
        "| TRIM[4:0] | in | static V2D bias trim; 10000 is the code before trim |",
        "| D[7:0] | out | output code, valid while DV is high |",
        "| OVR | out | D was clamped to 0 or 255 |",
        "| DV | out | high for one CLK cycle a conversion; the first DV after reset carries no sample |",
        "| VDD, VSS | supply | 1.08 to 1.32 V |",
        "",
        "## Operating conditions",
        "",
        "| quantity | range |",
        "|---|---|",
        "| supply VDD | 1.08 to 1.32 V |",
        "| temperature | -40 to 105 C |",
        "| input | 0.2 to 1.0 V, driven through 50 ohm in every bench |",
        "| references | 1.0 V and 0.2 V, each through 10 ohm in every bench |",
        "| bias | 10 uA from a source of 10 Mohm or more |",
        "| clock | 160 MHz (MODE 0) or 320 MHz (MODE 1), 100 ps edges |",
        "",
        "The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case resistors and "
        "capacitors) and ff_hot (ff, 1.32 V, 105 C, best-case resistors and capacitors).",
        "",
        "## Conversion timing",
        "",
        "![Phases of adc_timing over two conversions at MODE = 0](datasheet/timing.png)",
        "",
        "The plot is an Icarus run of rtl/adc_timing.sv. A conversion takes eight CLK cycles. Times are from the "
        "start of track.",
        "",
        "| event | MODE = 0 (ns) | MODE = 1 (ns) |",
        "|---|---|---|",
        "| track starts (PHE rises) | 0 | 0 |",
        "| sample (PHE falls, then PHS) | 9.375 | 3.125 |",
        "| latch strobe (STB) | 15.625 | 6.25 |",
        "| DAC enable (EN) | 18.75 | 9.375 |",
        "| LAUNCH falls, PRE starts | 25.0 | 17.1875 |",
        "| PRE ends | 34.375 | 20.3125 |",
        "| LAUNCH rises, both V2D edges start | 37.5 | 21.875 |",
        "| CT captured by the encoder (CAPC) | 43.75 | 18.75 |",
        "| FT captured, D registered, DV high | 56.25 | 40.625 |",
        "",
        "D is registered 46.9 ns after its sample at MODE = 0 and 37.5 ns after it at MODE = 1. PRE "
        "precharges every delay comparator at once and pulls every stage output low. A stage whose input is "
        "still high keeps its output until its input falls, so the lines clear as a wave after LAUNCH falls, "
        "about 85 ps a stage at tt; they are clear before LAUNCH rises at every corner.",
        "",
        "## Results",
        "",
        "| quantity | limit | result | source |",
        "|---|---|---|---|",
        f"| typical ramp, INL after endpoint fit, before trim | within 1 LSB | {show(inl, '.2f', ' LSB')} | {inl_source} |",
        f"| power at 20 MS/s, tt | at most 3.0 mW | {show(power, '.2f', ' mW')} | {power_source} |",
        f"| model SNDR, 1 MHz tone after trim, per corner | at least 44 dB | {per_corner('sndr_db')} | model |",
        f"| model against transistors on the typical ramp | within 1 LSB | {show(agreement, '.0f', ' LSB')} | model and schematic |",
        f"| model SNDR over 30 fixed-seed dies, median | at least 44 dB (project row) | {per_corner('sndr_dies_median_db')} | model |",
        f"| model SNDR over 30 fixed-seed dies, worst | at least 44 dB (project row) | {per_corner('sndr_dies_worst_db')} | model |",
        f"| model full-range INL and DNL, nominal die, tt | | {show(model['tt'].get('inl_lsb'), '.2f', ' LSB')}, "
        f"{show(model['tt'].get('dnl_lsb'), '.2f', ' LSB')} | model |",
        f"| model full-range INL and DNL, worst die, tt | | {show(model['tt'].get('inl_worst_die_lsb'), '.2f', ' LSB')}, "
        f"{show(model['tt'].get('dnl_worst_die_lsb'), '.2f', ' LSB')} | model |",
    ]
    for name, text, unit in (("cmp_offset_sigma", "coarse comparator offset sigma, 30 samples", "mV"),
                             ("sub_settle_slow", "subtractor error 15 ns after the DAC switches, ss_cold", "mV"),
                             ("opamp_pm", "op-amp phase margin, amplify loop", "deg"),
                             ("opamp_pm_crossed", "the same at 1.08 and 1.32 V and -40 and 105 C, each corner's process (project row)", "deg"),
                             ("opamp_cm_pm", "op-amp common-mode loop phase margin", "deg"),
                             ("startup", "start-up to settled operation", "ns"),
                             ("v2d_linearity", "V2D delay from its best-fit line", "LSB")):
        pick = min if name.startswith("opamp") else max
        value, source = row(name, pick=pick)
        if value is None:
            value, source = fallback(name), "schematic" if name != "v2d_linearity" else "extracted"
        elif name == "v2d_linearity":
            # signoff labels the row by the bench's undrawn cells; the V2D in it is the extracted one
            source = "schematic with the extracted V2D"
        limit = {"cmp_offset_sigma": "at most 7 mV", "sub_settle_slow": "at most 1.5 mV", "opamp_pm": "at least 55 deg",
                 "opamp_pm_crossed": "at least 55 deg", "opamp_cm_pm": "at least 55 deg", "startup": "at most 1000 ns", "v2d_linearity": "at most 0.5 LSB"}[name]
        where = "worst crossing" if name.endswith("_crossed") else "worst corner"
        lines.append(f"| {text} | {limit} | {show(value, '.3g', ' ' + unit)} ({where}) | {source} |")
    value, source = row("v2d_linearity_extracted", table=v2d)
    lines.append(f"| extracted V2D delay from its best-fit line | at most 0.5 LSB | {show(value, '.3g', ' LSB')} (worst corner) | extracted |")
    lines += [
        f"| logic bench, failures and unknown outputs after reset | 0, 0 | {show(logic.get('failures'), '.0f')}, "
        f"{show(logic.get('reset_unknowns'), '.0f')} | RTL around the ideal model |",
        f"| logic routed: violations; setup and hold slack, slow and fast Liberty, 5 % derate | 0; at least 0 ns | "
        f"{show(flow.get('route_violations'), '.0f')}; {show(flow.get('setup_slack_slow_ns'), '.3f')}, "
        f"{show(flow.get('hold_slack_slow_ns'), '.3f')}, {show(flow.get('setup_slack_fast_ns'), '.3f')}, "
        f"{show(flow.get('hold_slack_fast_ns'), '.3f')} ns | routed layout, extracted |",
        "",
        "Rows that are not met are listed under \"What is not met\" below. A row that reads \"not in this run\" "
        "had no figure when the run was read; the README gives its last measured figure and run. The full "
        "tables are in build/signoff/adc/spec/table.md and build/signoff/v2d/spec/table.md of the run.",
        "",
        "## Power",
        "",
        (f"The converter draws {power:.2f} mW at tt during the typical ramp ({power_source}): the mean power of "
         "VDD, VREFP, VREFN, IBIAS and CLK over the conversions, with the timing logic's power from a "
         "transistor-level run of the phases block. The encoder runs as RTL in that bench, so its power is not "
         "included." if power is not None else
         "The typical ramp, which measures the converter's power, gave no figure in this run; the README gives "
         "the last measured figure and its run.")
        + " A split by block has not been simulated; the plan's budget is op-amp and CMFB 0.55 mW, "
        "comparators 0.50, bias 0.10, ladder 0.16, sampling switch 0.05, V2D 0.15, vernier 0.20, timing and "
        "clock drivers 0.35 (an estimate, not a measurement).",
        "",
        "## References",
        "",
        "The ladder is 16 rppd segments of about 250 ohm, so the references carry about 0.2 mA (0.8 V over "
        "4 kohm). Every bench drives each reference through 10 ohm. A source resistance R at each end "
        "compresses the full scale by 2R / 4 kohm (0.5 % at 10 ohm); the trim search absorbs it, and it tilts "
        "the taps by the same fraction toward mid-scale. Keep each reference's source below about 10 ohm at "
        "the ladder's current steps.",
        "",
        "## Area",
        "",
        f"The drawn V2D measures {width:.1f} x {height:.1f} um, {area:,.0f} um2 as signoff measures it (layout). "
        f"The other blocks are not drawn; their summed device area is {estimated:,.0f} um2, and with a layout "
        f"factor of {AREA_FACTOR:g} the analog core is estimated at {estimated * AREA_FACTOR:,.0f} um2 (an "
        "estimate, not a layout). The timing logic and encoder are placed and routed by the flow; its "
        "floorplan is in flow/config.mk.",
        "",
        "## Spectrum and linearity (model)",
        "",
        "![Spectrum of the model at tt](datasheet/spectrum.png)",
        "",
        f"The model converts a tone of 53 cycles in 1,024 samples (1.035 MHz) at 0.6 V +- 127 LSB after its own "
        f"trim search, with the tt parameters and one fixed-seed draw of every comparator offset: SNDR "
        f"{found.sndr_db:.1f} dB, SFDR {found.sfdr_db:.1f} dB, ENOB {found.enob:.2f}. Its noise comes from "
        "estimates made with .noise (the sampling network, the subtractor and a V2D line).",
        "",
        "![Full-range INL and DNL of the model at tt](datasheet/inl_dnl.png)",
        "",
        "Full-range INL (endpoint fit) and DNL of the model at tt, for the nominal die and for the worst of "
        "the 30 dies, each after its own trim search.",
        "",
        "## Mismatch (model dies)",
        "",
        "![SNDR of 30 fixed-seed dies per corner](datasheet/dies.png)",
        "",
        "Each die draws every measured mismatch: the coarse and delay comparator offsets, each vernier stage's "
        "own step (a common part once a die and a local part a stage) and the V2D offset, from fixed-seed "
        "mismatch runs of the blocks at that corner, and is trimmed as the converter is. The vernier's step "
        "mismatch makes its thresholds walk along the line, which the trim cannot remove, so the dies fall "
        "short of 44 dB.",
        "",
        "| corner | dies median (dB) | worst (dB) | dies the trim search could not centre |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {show(model[corner].get('sndr_dies_median_db'), '.1f')} | "
                     f"{show(model[corner].get('sndr_dies_worst_db'), '.1f')} | "
                     f"{show(model[corner].get('dies_untrimmed'), '.0f')} of 30 |")
    lines += [
        "",
        "## Start-up and reset",
        "",
        "From the supply reaching 90 %, with CLK running and RST_N released 100 ns later, the phase sequence "
        "runs, the sampling switch is boosted and the subtractor's output common mode settles within 2 mV in "
        + ", ".join(f"{show(start[corner].get('ready_ns'), '.0f', ' ns')} ({corner})" for corner in CORNERS)
        + " (schematic). RST_N resets the timing logic and the encoder asynchronously; outputs are 0 during "
        "reset, and the first conversion starts at the first rising CLK edge after it is released.",
        "",
        "## Trim",
        "",
        "TRIM[4:0] adds 31 equal current units to a fixed part of the V2D's tail. The model bench's block runs "
        "give the delay gain at codes 0 and 31 against code 16 as "
        + ", ".join(f"{100 * (model[corner]['kd0_ps_per_mv'] / model[corner]['kd16_ps_per_mv'] - 1):+.0f} % and "
                    f"{100 * (model[corner]['kd31_ps_per_mv'] / model[corner]['kd16_ps_per_mv'] - 1):+.0f} % ({corner})"
                    for corner in CORNERS if "kd16_ps_per_mv" in model[corner])
        + " (extracted V2D). Find the code once per part with VIN, TRIM and D alone. For each candidate code, "
        "step VIN from 0.575 to 0.625 V in 1 LSB steps (3.125 mV) across the coarse step at 0.6 V and read D "
        "at each step. Where the delay gain is above the vernier step, D repeats a code or steps down at the "
        "coarse step, and where it is below, D skips a code there. Take the code at which D neither skips nor "
        "repeats a code. A code moves the step by about half an LSB, so where two neighbouring codes pass, step "
        "VIN in quarter-LSB steps and take the one whose code at the coarse step is closer to 1 LSB wide. The "
        "project's benches find the same code by forcing the coarse decisions to 3 and 4 at 0.6 V (residues of "
        "+50 and -50 mV) and searching for the code whose fine count moves by 32 +- 0.25 between them, which a "
        "part cannot do because it has no pin that forces CT. The V2D's own "
        "search at the converter's common mode chose "
        + ", ".join(f"code {show(lin[corner].get('trim_code_converter_cm'), '.0f')} ({corner})" for corner in CORNERS)
        + " (extracted V2D).",
        "",
        "## What is not met",
        "",
        "Each row of signoff/pending at the run, with its reason:",
        "",
    ]
    lines += [f"- `{line.split(None, 1)[0]}`: {line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ''}"
              for line in pending]
    lines += [
        "",
        "## Integration",
        "",
        "`make views` writes build/views/miyo_vernier.spice, the whole IP's netlist with every cell named "
        "with the prefix miyo_, and build/views/symbols/, an xschem symbol for every leaf and for the top "
        "miyo_vernier. The top's analog part is miyo_vernier's miyo_analog; adc_encoder (rtl/adc_encoder.sv) "
        "takes CT, FT, CAPC and CAPF and gives D, OVR and DV, and rtl/adc_logic.sv holds both logic blocks for "
        "the digital flow. Route CLK, the references and IBIAS as analog nets, keep VIN's source at 50 ohm or "
        "less, hold TRIM static, and apply the trim code found for the part.",
        "",
    ]
    (args.out / "datasheet.md").write_text("\n".join(lines))
    say(f"wrote {args.out / 'datasheet.md'} and {len(list(plots.glob('*.png')))} plots")


if __name__ == "__main__":
    main()
