"""Whole-converter and residue-chain runs in ngspice, shared by the ramp, bins and trim benches."""

import os
import subprocess
import sys
import threading
import time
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
# The vernier's race in each conversion (s from the track's start), from 0.5 ns before LAUNCH as the residue
# chain's phases make it (37.5 ns; 38.7 ns through the timing logic) to the last stage's edges with about
# 2 ns to spare. The last stage switches near 49.2 ns at tt and near 53 ns at ss_cold at the end of the
# fine range; a corner with no entry keeps the slowest window, and every run checks that its race ended
# inside the window. Keep the start: a window that began at 38.2 ns moved the converter's leads at tt by
# 2.7 ps on average (0.3 delta) and saved 4 % of the CPU.
RACE_START = 37.0e-9
RACE_END = {"tt": 51.0e-9, "ff_hot": 50.0e-9}
RACE_END_SLOWEST = 55.0e-9
# Even from the settled start, the first conversion's output common mode sits 4 to 13 mV below the
# level of the conversions after it (tt and ff_hot), and the V2D's gain follows it, so it is a warm-up.
WARM_UP = 1
# the converter under the top, as the whole-converter decks instance it
CORE = "xdut.xcore."
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/phases.spice", "spice/cmp.spice", "spice/flash.spice", "spice/sub.spice", "spice/vdl.spice",
          "spice/miyo_core.spice", "spice/miyo_vernier.spice"]
# corners of the runs outside signoff: MOS, resistor and capacitor, diode, temperature, supply
STANDALONE_CORNERS = {"tt": ("tt", "typ", "tt", 27, 1.2), "ss_cold": ("ss", "wcs", "ss", -40, 1.08),
                      "ff_hot": ("ff", "bcs", "ff", 105, 1.32)}
# CPU seconds of each finished simulation, by deck name
CPU_SECONDS = {}
# cells simulated from their extracted layout
DRAWN = ["v2d"]


def say(text):
    print(text, flush=True)


@dataclass(frozen=True)
class Solver:
    """Step control of a transient: tolerance, truncation-error factor, largest step (None leaves it free) and
    the step held inside the vernier's race windows (None holds none)."""

    name: str
    reltol: float
    trtol: float
    max_step: float = None
    window: float = None


# The setting of the whole-converter benches in CI, and the tight one that `make reference` compares it with.
# Both hold a small step in the race windows, because at a 20 or 50 ps step the V2D's starved stages read
# its delay gain about 4 % low, and the gain converges below 10 ps.
CI = Solver("ci", 1e-3, 1, 50e-12, 10e-12)
REFERENCE = Solver("reference", 1e-4, 1, 20e-12, 5e-12)
# The residue chain stopped with a collapsed step at reltol 1e-3, so it keeps 1e-4. Its located F
# scattered by a code between repeats at trtol 7 with a free step, against the trim's 0.25 code.
CHAIN = Solver("chain", 1e-4, 1, 50e-12, 10e-12)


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
        """A run outside signoff in MIYO_RUN (default build/run) at MIYO_CORNER (default tt): the kit's models
        and the leaf netlists from build/."""
        folder = Path(os.environ.get("MIYO_RUN", ROOT / "build" / "run"))
        folder.mkdir(parents=True, exist_ok=True)
        corner = os.environ.get("MIYO_CORNER", "tt")
        if corner not in STANDALONE_CORNERS:
            sys.exit(f"converter: MIYO_CORNER is {corner!r}, not one of {', '.join(STANDALONE_CORNERS)}")
        mos, passive, diode, temperature, vdd = STANDALONE_CORNERS[corner]
        models = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"))
        header = folder / "header.spice"
        header.write_text("\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{mos}", f".lib {models}/cornerMOShv.lib mos_{mos}",
            f".lib {models}/cornerRES.lib res_{passive}", f".lib {models}/cornerCAP.lib cap_{passive}",
            f".lib {models}/cornerHBT.lib hbt_{passive}", f".lib {models}/cornerDIO.lib dio_{diode}",
            ".option reltol=1e-4 method=gear rshunt=1e12", f".temp {temperature}", f".param vdd={vdd}"]) + "\n")
        # Take each drawn cell's extraction in place of its schematic, as the sign-off configuration does
        cells = {path.stem: path for path in sorted((ROOT / "build" / "xschem").glob("*.spice"))}
        for cell in DRAWN:
            extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not extracted.exists():
                sys.exit(f"converter: {extracted} is missing; run `make extract` first")
            cells[cell] = extracted
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in cells.values()))
        init = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
        (folder / ".spiceinit").write_text(init.read_text())
        os.environ["PDK"] = "ihp-sg13g2"
        return cls(folder, header, netlist, vdd, corner)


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
        f"Vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {RESET_RELEASE - 0.1e-9:.4e} 0 {RESET_RELEASE:.4e} {vdd})",
        "Rreset reset_source rst_n 50",
        "Vmode mode_source 0 0",
        "Rmode mode_source mode 50",
    ]
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_source 0 {vdd if trim >> bit & 1 else 0}", f"Rtrim{bit} trim{bit}_source trim{bit} 50"]
    return lines


def _logic(vdd):
    """The timing logic and the encoder in Icarus through d_cosim; each port's bits go most significant first.

    The phases go onto the kit-cell line drivers' inputs with real edges, the codes onto plain nodes.
    """
    inputs = ["mode", "rst_n", "clk"] + [f"ct{k}" for k in range(6, -1, -1)]
    inputs += [f"ft{k}" for k in range(23, -1, -1)] + [f"ft{k}" for k in range(47, 23, -1)]
    phases = ["capf", "capc", "launch_l", "pre_l", "en_l", "stb_l", "phe_l"]
    codes = [f"d{k}" for k in range(7, -1, -1)] + ["dv", "ovr"]
    outputs = phases + codes
    return [
        "* timing logic and encoder",
        f"Aread [{' '.join(inputs)}] [{' '.join('logic_' + name for name in inputs)}] read_logic",
        f".model read_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f"Alogic [{' '.join('logic_' + name for name in inputs)}] [{' '.join('logic_' + name for name in outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/adc_logic_cosim.vvp"]',
        f"Aphases [{' '.join('logic_' + name for name in phases)}] [{' '.join(phases)}] drive_phases",
        f".model drive_phases dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p",
        f"Acodes [{' '.join('logic_' + name for name in codes)}] [{' '.join(codes)}] drive_codes",
        f".model drive_codes dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p",
    ]


def converter_deck(setting, name, vins, trim, nodes, solver=CI):
    """A whole-converter run over the given inputs, one per conversion, saving what the analysis reads."""
    stop = track_start(len(vins)) + 16e-9
    ct = " ".join(f"ct{k}" for k in range(7))
    ft = " ".join(f"ft{k}" for k in range(48))
    trims = " ".join(f"trim{k}" for k in range(5))
    lines = [f"* {name}: whole converter, {len(vins)} conversions, trim {trim}, solver {solver}",
             f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".include {os.path.expandvars(KIT_CELLS)}", f".include {ROOT}/build/rtl/adc_timing.spice"]
    lines += _options(setting, CORE + "xsub.", [CORE + "vop", CORE + "von"], solver)
    lines += _sources(setting.vdd, vins, trim)
    lines += ["* the converter below its timing logic",
              f"Xdut phe_l stb_l en_l pre_l launch_l vin refp refn ibias {trims} {ct}",
              f"+ {ft} vdd vss miyo_analog"]
    lines += _logic(setting.vdd)
    lines += _race_windows(len(vins), solver, RACE_START, race_end(setting.corner))
    saved = ["v(vin)", "v(clk)", "v(refp)", "v(refn)", "v(ibias)", "i(vsupply)", "i(vrefp)", "i(vrefn)", "i(vclk)",
             "v(capc)", "v(capf)", "v(dv)", "v(ovr)"] + [f"v(d{k})" for k in range(8)] + [f"v(ct{k})" for k in range(7)]
    saved += [f"v(ft{k})" for k in range(48)] + [f"v({node})" for node in nodes]
    lines += _control(name, saved, stop, solver)
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def race_end(corner):
    return RACE_END.get(corner, RACE_END_SLOWEST)


def _race_windows(frames, solver, first, last):
    """Bench-only step control: a sine burst on a lone capacitor in each race window.

    ngspice has no time-varying maximum step, and PWL corners are no substitute because the step is
    cut to a tenth after every breakpoint. The capacitor's truncation error holds the step near
    `solver.window` while the burst runs. A second source of opposite sign starts a whole number of
    periods later and cancels the first, so the step is free between windows. A cosine pair beside it
    covers the sine's zero crossings. The nodes connect to nothing else.
    """
    if not solver.window:
        return []
    length = last - first
    # The step goes as the cube root of reltol times trtol: about 0.75 (reltol trtol / 7)^(1/3) of a period.
    periods = max(1, round(length * 0.75 * (solver.reltol * solver.trtol / 7) ** (1 / 3) / solver.window))
    frequency = periods / length
    lines = ["* race windows: step control of the bench, not part of the converter"]
    for frame in range(frames):
        start = track_start(frame) + first
        for name, phase in (("sine", 0), ("cosine", 90)):
            node = f"race_{name}{frame}"
            lines += [f"Vrace_{name}{frame}a {node} {node}m sin(0 1 {frequency:.6e} {start:.6e} 0 {phase})",
                      f"Vrace_{name}{frame}b {node}m 0 sin(0 -1 {frequency:.6e} {start + length:.6e} 0 {phase})",
                      f"Crace_{name}{frame} {node} 0 1p"]
    return lines


def _options(setting, subtractor, outputs, solver):
    """Solver settings of the long runs, and the subtractor's common-mode loop started where it settles."""
    lines = [f".option reltol={solver.reltol:g} trtol={solver.trtol:g} klu"]
    lines += _settled_start(subtractor, outputs, bias_levels(setting), sub_levels(setting))
    return lines


def _settled_start(subtractor, outputs, levels, settled):
    # CMC, the summing nodes and Cb's plates have no DC path, so an operating point leaves the outputs
    # at a rail and the switched-capacitor loop needs many conversions to pull them back. Start CMC and
    # the outputs where the loop settles in amplify, the summing nodes at VCM and Cb as its refresh leaves it.
    lines = [f".ic v({subtractor}cmc)={settled['cmc']:.5f}"]
    lines.append(".ic " + " ".join(f"v({node})={settled['cm']:.5f}" for node in outputs))
    lines.append(".ic " + " ".join(f"v({subtractor}{node})={levels['vcm']:.5f}"
                                   for node in ("sump", "sumn", "xcmfb.tp", "xcmfb.tn")))
    lines.append(".ic " + " ".join(f"v({subtractor}xcmfb.{node})={levels['vbn']:.5f}" for node in ("bp", "bn")))
    return lines


# conversions of the subtractor's own run that settle its common-mode loop, and the settling it must reach
SETTLE_FRAMES = 12
SETTLED_MV = 1.0


# the settled levels of each run, found once and shared by its decks
_SETTLED = {}
_SETTLED_LOCK = threading.Lock()


def sub_levels(setting):
    """CMC and the output common mode where the subtractor's loop settles in amplify, at this corner.

    A short run of the sampling switch, DAC, subtractor and its V2D load at the chain's phases, from
    the bias levels' guess; the last two conversions must agree within SETTLED_MV. Every run finds its
    own levels, so a changed circuit never starts from old ones.
    """
    key = (str(setting.folder), str(setting.header), str(setting.netlist))
    with _SETTLED_LOCK:
        if key not in _SETTLED:
            _SETTLED[key] = _settle(setting)
        return dict(_SETTLED[key])


def _settle(setting):
    folder = setting.folder
    levels = bias_levels(setting)
    frames = SETTLE_FRAMES
    lines = ["* sub levels: the subtractor's common-mode loop over a run of conversions",
             f".include {setting.header}", f".include {setting.netlist}", f".include {ROOT}/spice/sub.spice",
             ".option reltol=1e-3 klu"]
    lines += _settled_start("xsub.", ["vop", "von"], levels, {"cmc": levels["vbn"] + 0.004, "cm": levels["vcm"]})
    lines += _sources(setting.vdd, [0.6] * frames, 16)
    for phase, rise, fall in PHASES:
        lines += _phase(phase, setting.vdd, rise, fall, frames)
    lines += [f"Vct{k} ct{k} 0 {setting.vdd if k < 3 else 0}" for k in range(7)]
    trims = " ".join(f"trim{k}" for k in range(5))
    lines += [
        "* coarse code 3, and the V2D with its first stages' load",
        "Xbias ibias refp refn vcm vbn vbp iv2d vdd vss bias",
        "Xladder refp refn " + " ".join(f"t{k}" for k in range(1, 16)) + " ladder",
        "Xsample vin vs phs vdd vss bootsw",
        "Xdac " + " ".join(f"ct{k}" for k in range(7)) + " en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd vss dac_sel",
        "Xsub vs vcm vop von phe phs phr vbn vbp vdd vss sub",
        f"Xtrim iv2d {trims} ibt vdd vss v2d_bias",
        "Xv2d vop von ibt launch pre up dn vdd vss v2d",
        "XWUP up vss cparasitic C=20f", "XWDN dn vss cparasitic C=20f",
        "XWVS vs vss cparasitic C=340f",
    ]
    probes = [track_start(frame) + 37e-9 for frame in (frames - 2, frames - 1)]
    measures = []
    for number, when in enumerate(probes):
        measures += [f"meas tran cmc{number} find v(xsub.cmc) at={when:.5e}",
                     f"meas tran vop{number} find v(vop) at={when:.5e}", f"meas tran von{number} find v(von) at={when:.5e}"]
    lines += [".control", "set num_threads=1", f"tran 500p {probes[-1] + 1e-9:.5e} 0 100p", *measures, ".endc", ".end"]
    deck = folder / "sub_levels.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "sub_levels.log").write_text(done.stdout + done.stderr)
    values = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in {f"{name}{k}" for name in ("cmc", "vop", "von") for k in (0, 1)}:
            values[words[0]] = float(words[2])
    if done.returncode or len(values) != 6:
        raise RuntimeError(f"sub levels: the run gave {values}; see {folder / 'sub_levels.log'}")
    cm = [(values[f"vop{k}"] + values[f"von{k}"]) / 2 for k in (0, 1)]
    moved = 1e3 * max(abs(cm[1] - cm[0]), abs(values["cmc1"] - values["cmc0"]))
    if moved > SETTLED_MV:
        raise RuntimeError(f"sub levels: the common-mode loop still moved {moved:.2f} mV in the last conversion; "
                           f"see {folder / 'sub_levels.log'}")
    found = {"cmc": values["cmc1"], "cm": cm[1]}
    say(f"sub levels: CMC {found['cmc']:.4f} V, output common mode {found['cm']:.4f} V, last change {moved:.3f} mV")
    return found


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


def _control(name, saved, stop, solver):
    # The bridges set trtol for the whole circuit through xtrtol, so it follows the solver too.
    limit = f" 0 {solver.max_step:.4e}" if solver.max_step else ""
    return [".control", "set num_threads=1", f"set xtrtol={solver.trtol:g}", "set filetype=binary",
            "save " + " ".join(saved), f"tran 500p {stop:.4e}{limit}", "rusage all", f"write {name}.raw", "quit", ".endc", ".end"]


def simulate(deck, minutes):
    """Run one deck in ngspice; a collapsed step or any error fails it. Returns the raw file."""
    log = deck.with_suffix(".log")
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise RuntimeError(f"{deck.name}: still running after {minutes} minutes; see {log}")
            time.sleep(1)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[deck.name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    bad = [line[-160:] for line in text.split("\n")
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "aborted" in line]
    if process.returncode or bad or not raw.exists():
        raise RuntimeError(f"{deck.name}: ngspice failed ({process.returncode}): {bad[:2]}; see {log}")
    return raw


def run_all(setting, decks, minutes, finished=None):
    """Run the decks side by side, one thread each; any failure stops the bench.

    finished(deck, raw) is called as each simulation ends.
    """

    def one(deck):
        raw = simulate(deck, minutes)
        say(f"{deck.name}: done, {CPU_SECONDS[deck.name]:.0f} s of CPU")
        if finished:
            finished(deck, raw)
        return raw

    say(f"running {len(decks)} simulations side by side")
    with ThreadPoolExecutor(len(decks)) as pool:
        return list(pool.map(one, decks))


def line_nodes(stage):
    """The UP-path and DN-path nodes at the input of delay comparator `stage`."""
    return f"{CORE}xvdl.u{stage + 10}", f"{CORE}xvdl.d{stage + 10}"


def preamp_nodes(index):
    return f"{CORE}xflash.xcmp{index}.op", f"{CORE}xflash.xcmp{index}.on"


def analysis_nodes():
    nodes = ["xdut.stb", "xdut.launch", CORE + "vop", CORE + "von"]
    for stage in range(STAGES):
        nodes += list(line_nodes(stage))
    for index in range(7):
        nodes += list(preamp_nodes(index))
    return nodes


def _bits(wave, names, when, vdd):
    return [spiceraw.at(wave["time"], wave[f"v({name})"], when) > vdd / 2 for name in names]


def conversions(raw, vins, vdd, keep_from=0, window_end=None):
    """One Conversion for each frame from keep_from on, read from the run's waveforms.

    With window_end, a race that outlasted its step window fails the run.
    """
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
            edges = spiceraw.crossing(time, up, half, launch), spiceraw.crossing(time, down, half, launch)
            leads.append(edges[1] - edges[0])
        if window_end is not None and not max(edges) < start + window_end:
            raise RuntimeError(f"conversion at {start * 1e9:.1f} ns: the last stage switched {(max(edges) - start) * 1e9:.2f} ns "
                               f"into it, past its step window ({window_end * 1e9:.1f} ns)")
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


def logic_deck(setting, name, frames=2):
    """The timing logic at transistor level on its own supply, driving the phase line drivers.

    The benches co-simulate the logic, so the power row takes its share from this run. The drivers
    and their lines are in the converter runs already and only load the logic here.
    """
    stop = track_start(frames) + 1e-9
    lines = [f"* {name}: timing logic on kit cells, {frames} conversions", f".include {setting.header}",
             f".include {setting.netlist}", f".include {ROOT}/spice/phases.spice",
             f".include {os.path.expandvars(KIT_CELLS)}", f".include {ROOT}/build/rtl/adc_timing.spice"]
    lines += _sources(setting.vdd, [0.6] * frames, 16)
    lines += [
        "* logic supply apart from the drivers'",
        f"Vlogic vdd_logic 0 {setting.vdd}",
        "Xtiming clk rst_n mode phe_l stb_l en_l pre_l launch_l capc capf vdd_logic vss adc_timing",
        "Xdrivers phe_l stb_l en_l pre_l launch_l phe phs phr stb en pre launch vdd vss phase_drivers",
        "* the encoder's strobe inputs",
        "XWC capc vss cparasitic C=10f",
        "XWF capf vss cparasitic C=10f",
        ".control", "set num_threads=1", "set filetype=binary", "save i(vlogic) i(vclk) v(clk) v(launch)",
        f"tran 100p {stop:.4e}", f"write {name}.raw", "quit", ".endc", ".end",
    ]
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def logic_power(raw, vdd, frames=2):
    """Mean power of the logic from its supply and CLK over the last conversion of a logic_deck run, in W."""
    wave = spiceraw.read(raw)
    time = wave["time"]
    start, stop = track_start(frames - 1), track_start(frames)
    power = vdd * -wave["i(vlogic)"] + wave["v(clk)"] * -wave["i(vclk)"]
    return spiceraw.mean(time, power, start, stop)


# phases as the timing logic makes them: name, rise and fall (ns into each conversion)
PHASES = (("phe", 0.0, 9.375), ("phs", 0.4, 9.8), ("phr", 10.2, 50.0), ("en", 18.75, 46.875), ("pre", 25.0, 34.375),
          ("launch", 37.5, 50.0))


def _phase(name, vdd, rise, fall, frames):
    """A phase from 50 ohm with 100 ps edges, high from `rise` to `fall` (ns into each conversion)."""
    points = [(0.0, 0.0)]
    for frame in range(frames):
        start = track_start(frame) * 1e9
        up, down = start + rise, start + fall
        points += [(up, 0.0), (up + 0.1, vdd), (down, vdd), (down + 0.1, 0.0)]
    text = " ".join(f"{time:.4f}n {volts:.4f}" for time, volts in points)
    return [f"V{name} {name}_source 0 pwl({text})", f"R{name} {name}_source {name} 50"]


def chain_deck(setting, name, vin, coarse_codes, trim, solver=CHAIN):
    """The chain that sets the coarse-to-fine ratio: ladder, DAC, subtractor, V2D and vernier, coarse codes forced."""
    frames = len(coarse_codes)
    stop = track_start(frames - 1) + 60e-9
    lines = [f"* {name}: residue chain, coarse codes {coarse_codes}, trim {trim}",
             f".include {setting.header}", f".include {setting.netlist}",
             f".include {ROOT}/spice/sub.spice", f".include {ROOT}/spice/vdl.spice"]
    lines += _options(setting, "xsub.", ["vop", "von"], solver)
    lines += _sources(setting.vdd, [vin] * frames, trim)
    lines += _race_windows(frames, solver, RACE_START, race_end(setting.corner))
    lines += ["* phases as the timing logic makes them (ns into each conversion)"]
    for phase, rise, fall in PHASES:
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
        "Xv2d vop von ibt launch pre up dn vdd vss v2d",
        "Xreplica vbp t7 t8 t9 t10 vbns vbnf vbnl vbnh vdd vss vdl_bias",
        f"Xvdl up dn pre vbns vbnf vbnl vbnh {ft} vdd vss vdl",
        "* comparator inputs on the sampled node, and the encoder's load on the fine lines",
        "XWVS vs vss cparasitic C=340f",
    ]
    lines += [f"XWFT{k} ft{k} vss cparasitic C=10f" for k in range(48)]
    saved = ["v(launch)"] + [f"v({node})" for stage in range(STAGES) for node in line_nodes(stage)]
    saved = [node.replace(CORE, "") for node in saved] + [f"v(ft{k})" for k in range(48)] + ["v(vop)", "v(von)"]
    lines += _control(name, saved, stop, solver)
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_fine(raw, frames, vdd, window_end=None):
    """Continuous F (fine_position) of each conversion of a chain run; with window_end, a race that outlasted
    its step window fails the run."""
    from meas.transfer import fine_position

    wave = spiceraw.read(raw)
    time, half = wave["time"], vdd / 2
    found = []
    for frame in range(frames):
        launch = spiceraw.crossing(time, wave["v(launch)"], half, track_start(frame) + 30e-9)
        leads = []
        for stage in range(STAGES):
            up, down = (wave["v(" + node.replace(CORE, "") + ")"] for node in line_nodes(stage))
            edges = spiceraw.crossing(time, up, half, launch), spiceraw.crossing(time, down, half, launch)
            leads.append(edges[1] - edges[0])
        start = track_start(frame)
        if window_end is not None and not max(edges) < start + window_end:
            raise RuntimeError(f"chain conversion at {start * 1e9:.1f} ns: the last stage switched {(max(edges) - start) * 1e9:.2f} ns "
                               f"into it, past its step window ({window_end * 1e9:.1f} ns)")
        found.append(fine_position(leads))
    return found
