"""Whole-converter and residue-chain runs in ngspice, shared by the ramp, bins and trim benches."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import spiceraw  # noqa: E402
from meas.transfer import Conversion  # noqa: E402

LSB = 0.8 / 256
PERIOD = 50e-9
CLOCK = PERIOD / 8
RESET_RELEASE = 10.1e-9
# first rising CLK edge after reset: the first track starts there
FIRST_TRACK = 2.5 * CLOCK
STAGES = 48
# the converter under the top, as the whole-converter decks instance it
CORE = "xdut.xcore."
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/phases.spice", "spice/cmp.spice", "spice/sub.spice", "spice/vdl.spice", "spice/miyo_core.spice",
          "spice/miyo_vernier.spice"]


def say(text):
    print(text, flush=True)


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str

    @classmethod
    def from_environment(cls):
        if "SIGNOFF_DIR" not in os.environ and os.environ.get("MIYO_STANDALONE"):
            return cls.standalone()
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
        except KeyError as missing:
            sys.exit(f"converter: {missing} is not set; run this through signoff, or `make convert` for a plain run")


    @classmethod
    def standalone(cls):
        """A typical-corner run outside signoff: the kit's models and the leaf netlists from build/."""
        folder = ROOT / "build" / "run"
        folder.mkdir(parents=True, exist_ok=True)
        models = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"))
        header = folder / "header.spice"
        header.write_text("\n".join([
            f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
            f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt",
            ".option reltol=1e-4 method=gear rshunt=1e12", ".temp 27", ".param vdd=1.2"]) + "\n")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "build" / "xschem").glob("*.spice"))))
        init = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
        (folder / ".spiceinit").write_text(init.read_text())
        os.environ["PDK"] = "ihp-sg13g2"
        return cls(folder, header, netlist, 1.2, "tt")


def code_centre(code):
    return 0.2 + (code + 0.5) * LSB


def track_start(frame):
    return FIRST_TRACK + frame * PERIOD


def _vin_source(vins):
    """A staircase that holds each value from 10 ns before its track until the next change."""
    points = [(0.0, vins[0])]
    for frame, vin in enumerate(vins[1:], start=1):
        change = track_start(frame) - 10e-9
        points += [(change, vins[frame - 1]), (change + 1e-9, vin)]
    return "pwl(" + " ".join(f"{time:.4e} {volts:.6f}" for time, volts in points) + ")"


def _sources(vdd, vins, trim):
    lines = [
        "* supplies and references",
        f"Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Vrefp refp_source 0 1.0",
        "Rrefp refp_source refp 10",
        "Vrefn refn_source 0 0.2",
        "Rrefn refn_source refn 10",
        "Ibias 0 ibias 10u",
        "Ribias ibias 0 10meg",
        "* input through 50 ohm",
        f"Vin vin_source 0 {_vin_source(vins)}",
        "Rin vin_source vin 50",
        "* clock and reset from 50 ohm, 100 ps edges",
        f"Vclk clk_source 0 pulse(0 {vdd} {CLOCK / 2:.4e} 100p 100p {CLOCK / 2 - 100e-12:.4e} {CLOCK:.4e})",
        "Rclk clk_source clk 50",
        f"Vreset reset_source 0 pwl(0 0 {RESET_RELEASE - 0.1e-9:.4e} 0 {RESET_RELEASE:.4e} {vdd})",
        "Rreset reset_source rst_n 50",
        "Vmode mode_source 0 0",
        "Rmode mode_source mode 50",
    ]
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_source 0 {vdd if trim >> bit & 1 else 0}", f"Rtrim{bit} trim{bit}_source trim{bit} 50"]
    return lines


def _encoder(vdd):
    """The encoder in Icarus through d_cosim; each port's bits go most significant first."""
    inputs = ["capf", "capc", "rst_n", "clk"] + [f"ct{k}" for k in range(6, -1, -1)]
    inputs += [f"ft{k}" for k in range(23, -1, -1)] + [f"ft{k}" for k in range(47, 23, -1)]
    outputs = [f"d{k}" for k in range(7, -1, -1)] + ["dv", "ovr"]
    unique = list(dict.fromkeys(inputs))
    return [
        "* encoder",
        f"Aread [{' '.join(unique)}] [{' '.join('logic_' + name for name in unique)}] read_logic",
        f".model read_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f"Aencoder [{' '.join('logic_' + name for name in inputs)}] [{' '.join('logic_' + name for name in outputs)}] encoder",
        f'.model encoder d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/adc_encoder_cosim.vvp"]',
        f"Awrite [{' '.join('logic_' + name for name in outputs)}] [{' '.join(outputs)}] write_logic",
        f".model write_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


def converter_deck(setting, name, vins, trim, nodes):
    """A whole-converter run over the given inputs, one per conversion, saving what the analysis reads."""
    stop = track_start(len(vins)) + 16e-9
    ct = " ".join(f"ct{k}" for k in range(7))
    ft = " ".join(f"ft{k}" for k in range(48))
    trims = " ".join(f"trim{k}" for k in range(5))
    lines = [f"* {name}: whole converter, {len(vins)} conversions, trim {trim}",
             f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".include {os.path.expandvars(KIT_CELLS)}", f".include {ROOT}/build/rtl/adc_timing.spice"]
    lines += _options(setting, CORE + "xsub.", [CORE + "vop", CORE + "von"], "1e-3")
    lines += _sources(setting.vdd, vins, trim)
    lines += ["* the converter",
              f"Xdut vin refp refn ibias clk rst_n mode {trims} capc capf {ct}",
              f"+ {ft} vdd vss miyo_vernier"]
    lines += _encoder(setting.vdd)
    saved = ["v(vin)", "v(clk)", "v(refp)", "v(refn)", "v(ibias)", "i(vsupply)", "i(vrefp)", "i(vrefn)", "i(vclk)",
             "v(capc)", "v(capf)", "v(dv)", "v(ovr)"] + [f"v(d{k})" for k in range(8)] + [f"v(ct{k})" for k in range(7)]
    saved += [f"v(ft{k})" for k in range(48)] + [f"v({node})" for node in nodes]
    lines += _control(name, saved, stop)
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def _options(setting, subtractor, outputs, reltol):
    """Solver settings of the long runs, and the start of the subtractor's common-mode loop."""
    # The whole converter's operating point converges only with the default reltol of 1e-3 and
    # the KLU solver, and a conversion then costs a fifth of the time it takes at 1e-4. The
    # residue chain stopped with a collapsed step at 1e-3, so it keeps the project's 1e-4.
    lines = [f".option reltol={reltol} klu"]
    # CMC and the summing nodes have no DC path, so the operating point leaves the subtractor's
    # outputs at a rail and the switched-capacitor loop needs five conversions to pull them back.
    # Start them where the loop holds them: CMC a few mV above VBN, the rest at VCM.
    levels = bias_levels(setting)
    lines.append(f".ic v({subtractor}cmc)={levels['vbn'] + 0.004:.4f}")
    nodes = [f"{subtractor}sump", f"{subtractor}sumn", *outputs]
    lines.append(".ic " + " ".join(f"v({node})={levels['vcm']:.4f}" for node in nodes))
    return lines


def bias_levels(setting):
    """The bias block's levels at this corner, from an operating point of that block alone."""
    folder = setting.folder
    deck = folder / "bias_levels.sp"
    deck.write_text("\n".join([
        "* bias levels", f".include {setting.header}", f".include {setting.netlist}",
        f"Vsupply vdd 0 {setting.vdd}", "Vground vss 0 0", "Vrefp refp 0 1.0", "Vrefn refn 0 0.2", "Ibias 0 ibias 10u",
        "Xbias ibias refp refn vcm vbn vbp iv2d vdd vss bias", "Vsink iv2d_load 0 0.6", "Rsink iv2d iv2d_load 1k",
        ".control", "set num_threads=1", "op", "print v(vbn) v(vbp) v(vcm)", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    levels = {}
    for line in done.stdout.split("\n"):
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[0] == "v" and words[2] == "=":
            levels[words[1]] = float(words[3])
    if set(levels) != {"vbn", "vbp", "vcm"}:
        raise RuntimeError(f"bias levels: the operating point gave {levels}; see {folder}")
    return levels


def _control(name, saved, stop):
    # The encoder's bridges would cut trtol to 1 for the whole circuit; its inputs are read only
    # at its capture strobes, long after they settle, so the analog steps keep the usual trtol.
    # The step is left free between edges, where a fixed maximum step cost most of the time.
    return [".control", "set num_threads=1", "set xtrtol=7", "set filetype=binary", "save " + " ".join(saved),
            f"tran 500p {stop:.4e}", f"write {name}.raw", "quit", ".endc", ".end"]


def run_all(setting, decks, minutes):
    """Run the decks side by side, one thread each; any failure stops the bench."""

    def attempt(deck):
        log = deck.with_suffix(".log")
        deck.with_suffix(".raw").unlink(missing_ok=True)
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        text = log.read_text(errors="replace")
        bad = [line[-160:] for line in text.split("\n")
               if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "aborted" in line]
        return done.returncode, bad

    def one(deck):
        code, bad = attempt(deck)
        if bad and any("timestep too small" in line.lower() for line in bad) and "set xtrtol=7" in deck.read_text():
            # A collapsed step can follow an encoder event that the looser step control overran:
            # run the piece again with the simulator's own trtol for the bridges.
            say(f"{deck.name}: the step collapsed; running it again with trtol 1 at the bridges")
            deck.write_text(deck.read_text().replace("set xtrtol=7", "set xtrtol=1"))
            code, bad = attempt(deck)
        if code or bad or not deck.with_suffix(".raw").exists():
            raise RuntimeError(f"{deck.name}: ngspice failed ({code}): {bad[:2]}; see {deck.with_suffix('.log')}")
        return deck.with_suffix(".raw")

    say(f"running {len(decks)} simulations side by side")
    with ThreadPoolExecutor(len(decks)) as pool:
        return list(pool.map(one, decks))


def line_nodes(stage):
    """The UP-path and DN-path nodes at the input of delay comparator `stage`."""
    return f"{CORE}xvdl.u{stage + 25}", f"{CORE}xvdl.d{stage + 25}"


def preamp_nodes(index):
    return f"{CORE}xcmp{index}.op", f"{CORE}xcmp{index}.on"


def analysis_nodes():
    nodes = ["xdut.stb", "xdut.launch", CORE + "vop", CORE + "von"]
    for stage in range(STAGES):
        nodes += list(line_nodes(stage))
    for index in range(7):
        nodes += list(preamp_nodes(index))
    return nodes


def _bits(wave, names, when, vdd):
    return [spiceraw.at(wave["time"], wave[f"v({name})"], when) > vdd / 2 for name in names]


def conversions(raw, vins, vdd, keep_from=1):
    """One Conversion for each frame from keep_from on, read from the run's waveforms."""
    wave = spiceraw.read(raw)
    time, half = wave["time"], vdd / 2
    found = []
    for frame in range(keep_from, len(vins)):
        start = track_start(frame)
        coarse = sum(_bits(wave, [f"ct{k}" for k in range(7)], start + 45e-9, vdd))
        fine = sum(_bits(wave, [f"ft{k}" for k in range(48)], start + 55e-9, vdd))
        code_bits = _bits(wave, [f"d{k}" for k in range(8)], start + 62e-9, vdd)
        code = sum(bit << k for k, bit in enumerate(code_bits))
        launch = spiceraw.crossing(time, wave["v(xdut.launch)"], half, start + 30e-9)
        leads = []
        for stage in range(STAGES):
            up, down = (wave[f"v({node})"] for node in line_nodes(stage))
            leads.append(spiceraw.crossing(time, down, half, launch) - spiceraw.crossing(time, up, half, launch))
        strobe = spiceraw.crossing(time, wave["v(xdut.stb)"], half, start + 10e-9)
        preamp = []
        for index in range(7):
            plus, minus = (wave[f"v({node})"] for node in preamp_nodes(index))
            preamp.append(spiceraw.at(time, plus, strobe - 50e-12) - spiceraw.at(time, minus, strobe - 50e-12))
        found.append(Conversion(vins[frame], code, coarse, fine, leads, preamp))
    return found


def source_powers(raw, vdd, first_frame, frames):
    """Mean power into the IP from each source that feeds it, over whole conversions, in W."""
    wave = spiceraw.read(raw)
    time = wave["time"]
    start, stop = track_start(first_frame), track_start(first_frame + frames)
    into = {
        "vdd": vdd * -wave["i(vsupply)"],
        "vrefp": wave["v(refp)"] * -wave["i(vrefp)"],
        "vrefn": wave["v(refn)"] * -wave["i(vrefn)"],
        "ibias": wave["v(ibias)"] * (10e-6 - wave["v(ibias)"] / 10e6),
        "clk": wave["v(clk)"] * -wave["i(vclk)"],
    }
    return [(name, spiceraw.mean(time, power, start, stop)) for name, power in into.items()]


def _phase(name, vdd, rise, fall, frames):
    """A phase from 50 ohm with 100 ps edges, high from `rise` to `fall` (ns into each conversion)."""
    points = [(0.0, 0.0)]
    for frame in range(frames):
        start = track_start(frame) * 1e9
        up, down = start + rise, start + fall
        points += [(up, 0.0), (up + 0.1, vdd), (down, vdd), (down + 0.1, 0.0)]
    text = " ".join(f"{time:.4f}n {volts:.4f}" for time, volts in points)
    return [f"V{name} {name}_source 0 pwl({text})", f"R{name} {name}_source {name} 50"]


def chain_deck(setting, name, vin, coarse_codes, trim):
    """The chain that sets the coarse-to-fine ratio: ladder, DAC, subtractor, V2D and vernier, coarse codes forced."""
    frames = len(coarse_codes)
    stop = track_start(frames - 1) + 60e-9
    lines = [f"* {name}: residue chain, coarse codes {coarse_codes}, trim {trim}",
             f".include {setting.header}", f".include {setting.netlist}",
             f".include {ROOT}/spice/sub.spice", f".include {ROOT}/spice/vdl.spice"]
    lines += _options(setting, "xsub.", ["vop", "von"], "1e-4")
    lines += _sources(setting.vdd, [vin] * frames, trim)
    lines += ["* phases as the timing logic makes them (ns into each conversion)"]
    for phase, rise, fall in (("phe", 0.0, 9.375), ("phs", 0.4, 9.8), ("phr", 10.2, 50.0), ("en", 18.75, 46.875),
                              ("pre", 25.0, 34.375), ("launch", 37.5, 50.0)):
        lines += _phase(phase, setting.vdd, rise, fall, frames)
    for k in range(7):
        points = [(0.0, 0.0)]
        for frame, coarse in enumerate(coarse_codes):
            level = setting.vdd if k < coarse else 0.0
            change = (track_start(frame) + 12e-9) * 1e9
            points += [(change, points[-1][1]), (change + 0.1, level)]
        lines.append(f"Vct{k} ct{k} 0 pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")")
    trims = " ".join(f"trim{k}" for k in range(5))
    ft = " ".join(f"ft{k}" for k in range(48))
    lines += [
        "* the chain",
        "Xbias ibias refp refn vcm vbn vbp iv2d vdd vss bias",
        "Xladder refp refn " + " ".join(f"t{k}" for k in range(1, 16)) + " ladder",
        "Xsample vin vs phs vdd vss bootsw",
        "Xdac " + " ".join(f"ct{k}" for k in range(7)) + " en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd vss dac_sel",
        "Xsub vs vcm vop von phe phs phr vbn vbp vdd vss sub",
        f"Xtrim iv2d {trims} ibt vdd vss v2d_bias",
        "Xv2d vop von ibt launch up dn vdd vss v2d",
        f"Xvdl up dn vbn vbp {ft} vdd vss vdl",
        "* comparator inputs on the sampled node, and the encoder's load on the fine lines",
        "XWVS vs vss cparasitic C=340f",
    ]
    lines += [f"XWFT{k} ft{k} vss cparasitic C=10f" for k in range(48)]
    saved = ["v(launch)"] + [f"v({node})" for stage in range(STAGES) for node in line_nodes(stage)]
    saved = [node.replace(CORE, "") for node in saved] + [f"v(ft{k})" for k in range(48)] + ["v(vop)", "v(von)"]
    lines += _control(name, saved, stop)
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_fine(raw, frames, vdd):
    """Continuous F (fine_position) of each conversion of a chain run."""
    from meas.transfer import fine_position

    wave = spiceraw.read(raw)
    time, half = wave["time"], vdd / 2
    found = []
    for frame in range(frames):
        launch = spiceraw.crossing(time, wave["v(launch)"], half, track_start(frame) + 30e-9)
        leads = []
        for stage in range(STAGES):
            up, down = (wave["v(" + node.replace(CORE, "") + ")"] for node in line_nodes(stage))
            leads.append(spiceraw.crossing(time, down, half, launch) - spiceraw.crossing(time, up, half, launch))
        found.append(fine_position(leads))
    return found
