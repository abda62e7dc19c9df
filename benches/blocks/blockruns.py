"""Block simulations that give the real-number model its parameters."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BENCHES = ROOT / "benches"
sys.path += [str(folder) for folder in (ROOT, HERE, BENCHES) if str(folder) not in sys.path]

import converter  # noqa: E402
import figures  # noqa: E402
from meas import spiceraw  # noqa: E402
from meas.linefit import fit_line  # noqa: E402

PERIOD = 50e-9
TAPS = [0.3 + 0.1 * k for k in range(7)]
# V2D trim codes whose gain the model interpolates between
TRIM_CODES = [0, 8, 16, 24, 31]
LIN_CODE = 16
# the mismatch models of these kit files are drawn for each sample
MISMATCH_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                   r"unable to open input file|too (few|many) parameters for subcircuit", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BlockRunError(RuntimeError):
    """A block simulation failed or left out a figure."""


def say(text):
    print(text, flush=True)


@dataclass
class Setting(converter.Setting):
    """The corner's run folder, header and netlist, with the block runs' own bookkeeping."""

    jobs: int = 3
    cpu: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    @classmethod
    def from_environment(cls, jobs=3):
        if "SIGNOFF_DIR" not in os.environ:
            raise BlockRunError("SIGNOFF_DIR is not set; run this through signoff")
        base = converter.Setting.from_environment()
        return cls(base.folder, base.header, base.netlist, base.vdd, base.corner, jobs)


def mismatch_header(setting, seed):
    """The corner's header with the mismatch sections of the kit's models and the given seed."""
    lines, swapped, seeded = [], 0, False
    for line in setting.header.read_text().splitlines():
        words = line.split()
        drawn = len(words) == 3 and any(f"corner{name}.lib" in words[1] for name in MISMATCH_FILES)
        if drawn and words[0].lower() == ".lib":
            section = words[2] if words[2].endswith("_mismatch") else words[2] + "_mismatch"
            line = f".lib {words[1]} {section}"
            swapped += 1
        elif words and words[0].lower().startswith(".option") and re.search(r"\bseed\s*=", line, re.I):
            line = re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", line, flags=re.I)
            seeded = True
        lines.append(line)
    if swapped != len(MISMATCH_FILES):
        raise BlockRunError(f"the header loads {swapped} of the {len(MISMATCH_FILES)} model files that have mismatch "
                            f"sections; see {setting.header}")
    if not seeded:
        lines.append(f".option seed={seed}")
    path = setting.folder / f"header_seed{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def assemble(source, header, netlist):
    """A deck file with the corner's header and netlist after its title, and its includes made absolute."""
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise BlockRunError(f"{source} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(Path(source).parent / words[1].strip(chr(34) + chr(39))).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def values(text):
    """{name in lower case: value} of the lines 'name = number' in a log; a later line wins."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def errors(text):
    return [line.strip()[:160] for line in text.split("\n") if ERROR.search(line)]


def simulate(setting, name, text, expected=()):
    """Run one deck in ngspice in the setting's folder; an error or a missing figure fails it."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with setting.lock:
        setting.cpu[name] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    found = values(output)
    bad = errors(output)
    code = os.waitstatus_to_exitcode(status)
    missing = [key for key in expected if not math.isfinite(found.get(key.lower(), math.nan))]
    if code or bad or missing:
        raise BlockRunError(f"{name}: ngspice exit {code}, {bad[:2]}, missing {missing[:4]}; see {log}")
    return found


def run_deck(setting, name, source, expected=(), seed=None, parameters=None, lines=()):
    """A deck file of the project run at this corner, nominal or as mismatch sample `seed`.

    The given parameters and lines go at the end of the deck, where they override its own values.
    """
    header = setting.header if seed is None else mismatch_header(setting, seed)
    text = with_parameters(assemble(source, header, setting.netlist), parameters or {}, lines)
    return simulate(setting, name, text, expected)


def with_parameters(text, parameters, lines=()):
    """A deck with .param lines for the given values, and any other lines, placed just before its .end."""
    if not parameters and not lines:
        return text
    body, end = text.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise BlockRunError("the deck does not end with .end")
    added = [f".param {key}={value:.6g}" for key, value in parameters.items()] + list(lines)
    return "\n".join([body] + added + [end]) + "\n"


# Blocks, each a function of the setting that returns its figures

def flash(setting):
    """Thresholds (in VIN), DAC taps and the sampling switch's gain and offset, from one run of the flash."""
    run_deck(setting, "flash", HERE / "flash.sp")
    wave = spiceraw.read(setting.folder / "flash.raw")
    return figures.flash_figures(wave, setting.vdd, PERIOD)


def coarse_thresholds(flash_found):
    """The coarse thresholds on the sampled node, as the model compares them with its sample."""
    gain, offset = flash_found["sample_gain"], flash_found["sample_offset_v"]
    return [gain * value + offset for value in flash_found["threshold_vin"]]


def vernier(setting, seed=None):
    name = "vernier" if seed is None else f"vernier_seed{seed}"
    keys = ["delta_ps", "delta1_ps", "delta3_ps", "delta4_ps", "delta_line_ps", "stage_ps"]
    return run_deck(setting, name, BENCHES / "vdl_mismatch.sp", keys, seed)


def dcmp(setting, seed=None):
    name = "dcmp" if seed is None else f"dcmp_seed{seed}"
    return run_deck(setting, name, BENCHES / "dcmp_offset.sp", ["offset_ps", "bracket_ps"], seed)


def coarse(setting, seed):
    keys = ["offset_t2_mv", "offset_mv", "offset_t14_mv"]
    return run_deck(setting, f"coarse_seed{seed}", BENCHES / "cmp_offset.sp", keys, seed)


def v2d_offset(setting, seed):
    return run_deck(setting, f"v2d_lead_seed{seed}", HERE / "v2d_lead.sp", ["v2d_lead_ps"], seed)


def line(setting):
    """The V2D and the whole line at zero input: the V2D's lead, the line's step, stage delay and zero lead."""
    run_deck(setting, "line", HERE / "line.sp", parameters={"input_cm": v2d_common_mode(setting)})
    return figures.line_figures(spiceraw.read(setting.folder / "line.raw"), setting.vdd)


def residue(setting, with_noise):
    """Gain and offset of the subtractor, then (with_noise) its output noise in amplify with CMC where the
    common-mode loop settles."""
    keys = ["vd_pos", "vd_neg", "vs_pos_sample", "vs_pos_dac", "vs_neg_sample", "vs_neg_dac", "vd_zero3",
            "vs_zero3_sample", "vs_zero3_dac", "vd_zero4", "vs_zero4_sample", "vs_zero4_dac"]
    # Start the common-mode loop where it settles, as the converter benches do: from an operating point
    # it left the gain at 2.36 at ss_cold after five conversions
    levels = settled_levels(setting)
    try:
        start = converter._settled_start("xsub.", ["outp", "outn"], converter.bias_levels(setting), levels)
    except RuntimeError as error:
        raise BlockRunError(f"bias levels: {error}") from None
    found = run_deck(setting, "residue", HERE / "residue.sp", keys, lines=start)
    result = figures.residue_figures(found)
    if with_noise:
        result["noise_v"] = run_deck(setting, "residue_noise", HERE / "residue_noise.sp", ["noise_v"],
                                     parameters={"cmc_level": levels["cmc"]})["noise_v"]
    return result


def settled_levels(setting):
    """CMC and the output common mode where the subtractor's loop settles in amplify, from the converter
    benches' own run of the subtractor, found once a run."""
    try:
        return converter.sub_levels(setting)
    except RuntimeError as error:
        raise BlockRunError(f"subtractor levels: {error}") from None


def v2d_common_mode(setting):
    """The V2D's input common mode: the subtractor's settled output in amplify."""
    return settled_levels(setting)["cm"]


def v2d_bench(setting):
    """The V2D bench's module, which reads the corner from the environment as it loads."""
    for key, value in (("DIR", setting.folder), ("HEADER", setting.header), ("NETLIST", setting.netlist),
                       ("VDD", setting.vdd)):
        os.environ.setdefault(f"SIGNOFF_{key}", str(value))
    import v2d_lin

    if Path(v2d_lin.WORK) != Path(setting.folder):
        raise BlockRunError(f"the V2D bench works in {v2d_lin.WORK}, not in {setting.folder}")
    return v2d_lin


def v2d_gain(setting, code):
    """Kd at one trim code (s/V) at the subtractor's output common mode, from the V2D bench's own gain deck."""
    level = v2d_common_mode(setting)
    return v2d_bench(setting).gain_deck("kd", [code], cm=level)[code] * 1e-9


def v2d_linearity(setting):
    """Delta t over +-150 mV at code 16 (V, s) at the subtractor's output common mode, from the V2D bench's
    own sweep deck."""
    level = v2d_common_mode(setting)
    vd_mv, lead_ps = v2d_bench(setting).sweep_deck("lin", [LIN_CODE], cm=level)[LIN_CODE]
    return np.asarray(vd_mv) * 1e-3, np.asarray(lead_ps) * 1e-12


def noise(setting, name):
    return run_deck(setting, name, HERE / f"{name}.sp", ["noise_v"])


def run_jobs(setting, jobs):
    """Run {key: (function, arguments)} side by side, at most setting.jobs simulations at once."""
    say(f"running {len(jobs)} block simulations, {setting.jobs} at once")
    results = {}

    def one(key):
        function, arguments = jobs[key]
        result = function(setting, *arguments)
        say(f"{key}: done")
        return result

    with ThreadPoolExecutor(setting.jobs) as pool:
        futures = {key: pool.submit(one, key) for key in jobs}
        failures = []
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (BlockRunError, spiceraw.RawError, figures.FigureError, ValueError, SystemExit) as error:
                failures.append(f"{key}: {error}")
    if failures:
        raise BlockRunError("; ".join(failures))
    return results


def nominal_jobs(with_noise=True):
    jobs = {"levels": (settled_levels, ()), "flash": (flash, ()), "vernier": (vernier, ()), "dcmp": (dcmp, ()),
            "line": (line, ()),
            "residue": (residue, (with_noise,)), "linearity": (v2d_linearity, ())}
    jobs.update({f"kd{code}": (v2d_gain, (code,)) for code in TRIM_CODES})
    return jobs


def mismatch_jobs(samples):
    jobs = {}
    for seed in range(1, samples + 1):
        jobs.update({f"coarse{seed}": (coarse, (seed,)), f"vernier{seed}": (vernier, (seed,)),
                     f"dcmp{seed}": (dcmp, (seed,)), f"v2d{seed}": (v2d_offset, (seed,))})
    return jobs


def noise_jobs():
    return {name: (noise, (name,)) for name in ("sample_noise", "v2d_noise")}


def measure(setting, samples, with_noise=True):
    """Run every block deck at this corner (mismatch samples 1..samples) and return the model's statistics."""
    setting.folder.mkdir(parents=True, exist_ok=True)
    jobs = nominal_jobs(with_noise)
    if with_noise:
        jobs.update(noise_jobs())
    jobs.update(mismatch_jobs(samples))
    # Start the long runs first so they end together with the short ones; the V2D decks wait for the
    # subtractor's levels, so one comparator sample goes ahead of them
    first = ("levels", "flash", "coarse1", "line", "linearity", "residue", "coarse")
    order = sorted(jobs, key=lambda key: next((rank for rank, name in enumerate(first) if key.startswith(name)),
                                              len(first)))
    found = run_jobs(setting, {key: jobs[key] for key in order})
    return statistics(setting, found, samples, with_noise)


def statistics(setting, found, samples, with_noise):
    """The statistics file's contents from the block figures."""
    flash_found = found["flash"]
    gain, offset = flash_found["sample_gain"], flash_found["sample_offset_v"]
    thresholds = coarse_thresholds(flash_found)
    line_found = found["line"]
    step = line_found["step_s"]
    vd, lead_s = found["linearity"]
    _, _, residuals = fit_line(vd, lead_s)
    source = "schematic block simulations at this corner (the V2D extracted), nominal"
    stats = {
        "corner": setting.corner,
        "source": source,
        "sample": {"gain": gain, "offset_v": offset, "noise_v": 0.0},
        "coarse": {"threshold_v": thresholds, "offset_sigma_v": [0.0] * 7},
        "dac_tap_v": flash_found["dac_tap_v"],
        "residue": {"gain": found["residue"]["gain"], "offset_v": found["residue"]["offset_v"], "noise_v": 0.0},
        "v2d": {"trim_codes": TRIM_CODES, "kd_s_per_v": [found[f"kd{code}"] for code in TRIM_CODES],
                "lin_vd_v": [float(value) for value in vd], "lin_err_s": [float(value) for value in residuals],
                "offset_s": line_found["v2d_lead_s"], "offset_sigma_s": 0.0, "jitter_s": 0.0},
        "vernier": {"step_s": step, "stage_delay_s": line_found["stage_delay_s"],
                    "zero_lead_s": line_found["lead0_s"] - line_found["v2d_lead_s"],
                    "launch_delay_s": line_found["launch_delay_s"], "local_sigma_s": 0.0, "common_sigma": 0.0},
        "dcmp": {"offset_s": found["dcmp"]["offset_ps"] * 1e-12, "offset_sigma_s": 0.0},
    }
    if samples:
        seeds = range(1, samples + 1)
        coarse_found = [found[f"coarse{seed}"] for seed in seeds]
        sigmas = [figures.sigma([one[key] * 1e-3 for one in coarse_found])
                  for key in ("offset_t2_mv", "offset_mv", "offset_t14_mv")]
        stats["coarse"]["offset_sigma_v"] = figures.spread_to_taps([0.3, 0.6, 0.9], sigmas, TAPS)
        local, common = figures.step_spread([[found[f"vernier{seed}"][key] * 1e-12
                                               for key in ("delta1_ps", "delta_ps", "delta3_ps", "delta4_ps")]
                                              for seed in seeds])
        stats["vernier"]["local_sigma_s"] = local
        # the common part as a fraction of the nominal step of the same few stages
        stats["vernier"]["common_sigma"] = common / (found["vernier"]["delta_line_ps"] * 1e-12)
        stats["dcmp"]["offset_sigma_s"] = figures.sigma([found[f"dcmp{seed}"]["offset_ps"] * 1e-12 for seed in seeds])
        stats["v2d"]["offset_sigma_s"] = figures.sigma([found[f"v2d{seed}"]["v2d_lead_ps"] * 1e-12 for seed in seeds])
        stats["source"] += f"; sigmas from mismatch samples with seeds 1 to {samples}"
    if with_noise:
        stats["sample"]["noise_v"] = found["sample_noise"]["noise_v"]
        stats["residue"]["noise_v"] = found["residue"]["noise_v"]
        # the V2D's input-referred noise over the lines' flight, times its gain at code 16
        stats["v2d"]["jitter_s"] = found["v2d_noise"]["noise_v"] * found["kd16"]
        stats["source"] += "; noise and jitter are estimates from .noise runs at the operating point"
    return stats


def cpu_by_deck(setting):
    """CPU seconds of the decks run through simulate, summed over the mismatch samples of each."""
    total = {}
    for name, seconds in setting.cpu.items():
        deck = re.sub(r"_seed\d+$", " (all samples)", name)
        total[deck] = total.get(deck, 0.0) + seconds
    return dict(sorted(total.items(), key=lambda item: -item[1]))


def children_cpu():
    """CPU seconds of every finished child process of this one."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
