"""Block statistics of a corner and the dies drawn from them."""

import json
import math
from pathlib import Path

import numpy as np

COARSE = 7
TAPS = 8
STAGES = 48
FINE_LSB_V = 6.25e-3

# names, in the order of the die file
SCALARS = ["sample_gain", "sample_offset_v", "sample_noise_v", "residue_gain", "residue_offset_v",
           "residue_noise_v", "v2d_offset_s", "v2d_jitter_s", "zero_lead_s", "stage_delay_s", "launch_delay_s"]
ARRAYS = {"coarse_threshold_v": COARSE, "dac_tap_v": TAPS, "trim_codes": None, "kd_s_per_v": None,
          "lin_vd_v": None, "lin_err_s": None, "step_s": STAGES, "dcmp_offset_s": STAGES}
ORDER = ["sample_gain", "sample_offset_v", "sample_noise_v", "coarse_threshold_v", "dac_tap_v", "residue_gain",
         "residue_offset_v", "residue_noise_v", "trim_codes", "kd_s_per_v", "lin_vd_v", "lin_err_s",
         "v2d_offset_s", "v2d_jitter_s", "zero_lead_s", "step_s", "dcmp_offset_s", "stage_delay_s",
         "launch_delay_s"]

# keys of the statistics file: section -> {key: length (0 a number, None a list of any length)}
LAYOUT = {
    "sample": {"gain": 0, "offset_v": 0, "noise_v": 0},
    "coarse": {"threshold_v": COARSE, "offset_sigma_v": COARSE},
    "residue": {"gain": 0, "offset_v": 0, "noise_v": 0},
    "v2d": {"trim_codes": None, "kd_s_per_v": None, "lin_vd_v": None, "lin_err_s": None, "offset_s": 0,
            "offset_sigma_s": 0, "jitter_s": 0},
    "vernier": {"step_s": 0, "stage_delay_s": 0, "zero_lead_s": 0, "local_sigma_s": 0, "common_sigma": 0},
    "dcmp": {"offset_s": 0, "offset_sigma_s": 0},
}


class StatisticsError(ValueError):
    """A statistics file or a die that the model cannot use."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StatisticsError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _numbers(value, length, where):
    if not isinstance(value, list) or not value:
        raise StatisticsError(f"{where} must be a non-empty list")
    if length is not None and len(value) != length:
        raise StatisticsError(f"{where} has {len(value)} values, needs {length}")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


class Statistics(dict):
    """Block statistics of one corner, as the block benches measure them (SI units)."""

    @classmethod
    def read(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise StatisticsError(f"{path}: {error}") from error
        return cls.check(data)

    @classmethod
    def check(cls, data):
        if not isinstance(data, dict):
            raise StatisticsError("statistics must be a JSON object")
        stats = cls()
        for key in ("corner", "source"):
            if not isinstance(data.get(key), str):
                raise StatisticsError(f"{key} must be a string")
            stats[key] = data[key]
        stats["dac_tap_v"] = _numbers(data.get("dac_tap_v"), TAPS, "dac_tap_v")
        for section, keys in LAYOUT.items():
            given = data.get(section)
            if not isinstance(given, dict):
                raise StatisticsError(f"{section} must be an object")
            stats[section] = {}
            for key, length in keys.items():
                if key not in given:
                    raise StatisticsError(f"{section}.{key} missing")
                where = f"{section}.{key}"
                stats[section][key] = _number(given[key], where) if length == 0 else \
                    _numbers(given[key], length, where)
        vernier = data["vernier"]
        stats["vernier"]["launch_delay_s"] = _number(vernier.get("launch_delay_s", 0.0), "vernier.launch_delay_s")

        # Check the tables and signs
        v2d = stats["v2d"]
        for codes, values in (("trim_codes", "kd_s_per_v"), ("lin_vd_v", "lin_err_s")):
            if len(v2d[codes]) != len(v2d[values]):
                raise StatisticsError(f"v2d.{codes} and v2d.{values} differ in length")
            if any(b <= a for a, b in zip(v2d[codes], v2d[codes][1:])):
                raise StatisticsError(f"v2d.{codes} must rise")
        if len(v2d["trim_codes"]) > 32 or len(v2d["lin_vd_v"]) > 64:
            raise StatisticsError("v2d tables hold at most 32 trim codes and 64 inputs")
        sigmas = [stats["sample"]["noise_v"], stats["residue"]["noise_v"], v2d["offset_sigma_s"], v2d["jitter_s"],
                  stats["vernier"]["local_sigma_s"], stats["vernier"]["common_sigma"],
                  stats["dcmp"]["offset_sigma_s"], *stats["coarse"]["offset_sigma_v"]]
        if any(sigma < 0 for sigma in sigmas):
            raise StatisticsError("a sigma or noise is negative")
        if stats["vernier"]["step_s"] <= 0 or stats["vernier"]["stage_delay_s"] <= 0:
            raise StatisticsError("the vernier step and stage delay must be positive")
        return stats


def ideal_die():
    """The converter with ideal blocks."""
    step = 15e-12
    return {
        "sample_gain": 1.0, "sample_offset_v": 0.0, "sample_noise_v": 0.0,
        "coarse_threshold_v": [round(0.3 + 0.1 * k, 9) for k in range(COARSE)],
        "dac_tap_v": [round(0.25 + 0.1 * c, 9) for c in range(TAPS)],
        "residue_gain": 2.0, "residue_offset_v": 0.0, "residue_noise_v": 0.0,
        "trim_codes": [0.0, 31.0], "kd_s_per_v": [step / FINE_LSB_V] * 2,
        "lin_vd_v": [-0.15, 0.15], "lin_err_s": [0.0, 0.0],
        "v2d_offset_s": 0.0, "v2d_jitter_s": 0.0, "zero_lead_s": 24 * step,
        "step_s": [step] * STAGES, "dcmp_offset_s": [0.0] * STAGES,
        "stage_delay_s": 100e-12, "launch_delay_s": 1.6e-9,
    }


def nominal_die(stats, noise=False):
    """Every mean of the corner, nothing drawn; noise only when asked."""
    v2d, vernier = stats["v2d"], stats["vernier"]
    return {
        "sample_gain": stats["sample"]["gain"],
        "sample_offset_v": stats["sample"]["offset_v"],
        "sample_noise_v": stats["sample"]["noise_v"] if noise else 0.0,
        "coarse_threshold_v": list(stats["coarse"]["threshold_v"]),
        "dac_tap_v": list(stats["dac_tap_v"]),
        "residue_gain": stats["residue"]["gain"],
        "residue_offset_v": stats["residue"]["offset_v"],
        "residue_noise_v": stats["residue"]["noise_v"] if noise else 0.0,
        "trim_codes": list(v2d["trim_codes"]),
        "kd_s_per_v": list(v2d["kd_s_per_v"]),
        "lin_vd_v": list(v2d["lin_vd_v"]),
        "lin_err_s": list(v2d["lin_err_s"]),
        "v2d_offset_s": v2d["offset_s"],
        "v2d_jitter_s": v2d["jitter_s"] if noise else 0.0,
        "zero_lead_s": vernier["zero_lead_s"],
        "step_s": [vernier["step_s"]] * STAGES,
        "dcmp_offset_s": [stats["dcmp"]["offset_s"]] * STAGES,
        "stage_delay_s": vernier["stage_delay_s"],
        "launch_delay_s": vernier["launch_delay_s"],
    }


def _comparator_draws(die, stats, rng):
    die["coarse_threshold_v"] = [threshold + sigma * rng.standard_normal() for threshold, sigma in
                                 zip(die["coarse_threshold_v"], stats["coarse"]["offset_sigma_v"])]
    sigma = stats["dcmp"]["offset_sigma_s"]
    die["dcmp_offset_s"] = [offset + sigma * rng.standard_normal() for offset in die["dcmp_offset_s"]]


def spec_die(stats, seed, noise=True):
    """The corner's gain, step and nonlinearity, with one draw of every coarse and delay comparator offset."""
    die = nominal_die(stats, noise)
    _comparator_draws(die, stats, np.random.default_rng(seed))
    return die


def mismatch_die(stats, seed, noise=True):
    """A whole die: comparator offsets, each stage's own step and the V2D offset.

    The draws come in a fixed order from numpy's default_rng(seed): coarse offsets, delay comparator
    offsets, the common step error (once a die, as a fraction of the step), the local step error of
    each stage, the V2D offset.
    """
    rng = np.random.default_rng(seed)
    die = nominal_die(stats, noise)
    _comparator_draws(die, stats, rng)
    vernier = stats["vernier"]
    common = 1.0 + vernier["common_sigma"] * rng.standard_normal()
    die["step_s"] = [vernier["step_s"] * common + vernier["local_sigma_s"] * rng.standard_normal()
                     for _ in range(STAGES)]
    die["v2d_offset_s"] = stats["v2d"]["offset_s"] + stats["v2d"]["offset_sigma_s"] * rng.standard_normal()
    return die


def check_die(die):
    """Raise on a die that the model would refuse."""
    missing = [name for name in ORDER if name not in die]
    unknown = [name for name in die if name not in ORDER]
    if missing or unknown:
        raise StatisticsError(f"die: missing {missing}, unknown {unknown}")
    for name in SCALARS:
        _number(die[name], name)
    for name, length in ARRAYS.items():
        _numbers(list(die[name]), length, name)
    if len(die["trim_codes"]) != len(die["kd_s_per_v"]) or len(die["lin_vd_v"]) != len(die["lin_err_s"]):
        raise StatisticsError("die: a V2D table and its values differ in length")


def write_die(die, path):
    """Write a die file, one parameter a line."""
    check_die(die)
    lines = []
    for name in ORDER:
        values = die[name] if name in ARRAYS else [die[name]]
        lines.append(name + " " + " ".join(repr(float(value)) for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_die(path):
    """Read a die file (comments after #)."""
    die = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name = words[0]
        if name not in ORDER or name in die:
            raise StatisticsError(f"{path}:{number}: unknown or repeated parameter {name!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise StatisticsError(f"{path}:{number}: {error}") from error
        die[name] = values if name in ARRAYS else (values[0] if len(values) == 1 else values)
    check_die(die)
    return die
