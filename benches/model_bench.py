#!/usr/bin/env python3
"""model: block simulations at this corner, the model's statistics, then SNDR, dies and linearity through the model."""

import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blockruns  # noqa: E402
import numpy as np  # noqa: E402
from meas.fullrange import LinearityError  # noqa: E402

LSB = 0.8 / 256
FINE_LSB = LSB * 2


def block_figures(stats):
    """The block figures that the datasheet quotes, as name and value."""
    v2d, vernier = stats["v2d"], stats["vernier"]
    kd = dict(zip(v2d["trim_codes"], v2d["kd_s_per_v"]))
    kd16 = kd[16]
    thresholds = np.array(stats["coarse"]["threshold_v"])
    return [
        ("sample_gain", stats["sample"]["gain"]),
        ("sample_offset_mv", stats["sample"]["offset_v"] * 1e3),
        ("coarse_threshold_err_max_mv", np.max(np.abs(thresholds - np.array(blockruns.TAPS))) * 1e3),
        ("coarse_offset_sigma_mv", max(stats["coarse"]["offset_sigma_v"]) * 1e3),
        ("dac_tap_err_max_mv", max(abs(tap - (0.25 + 0.1 * code)) for code, tap in enumerate(stats["dac_tap_v"])) * 1e3),
        ("residue_gain", stats["residue"]["gain"]),
        ("residue_offset_mv", stats["residue"]["offset_v"] * 1e3),
        ("kd0_ps_per_mv", kd[0] * 1e9),
        ("kd16_ps_per_mv", kd16 * 1e9),
        ("kd31_ps_per_mv", kd[31] * 1e9),
        ("kd16_ratio", kd16 * FINE_LSB / vernier["step_s"]),
        ("v2d_lin_err_max_ps", max(abs(value) for value in v2d["lin_err_s"]) * 1e12),
        ("v2d_lin_err_lsb", max(abs(value) for value in v2d["lin_err_s"]) / vernier["step_s"]),
        ("v2d_lead_ps", v2d["offset_s"] * 1e12),
        ("v2d_offset_sigma_ps", v2d["offset_sigma_s"] * 1e12),
        ("v2d_offset_sigma_lsb", v2d["offset_sigma_s"] / vernier["step_s"]),
        ("vernier_step_ps", vernier["step_s"] * 1e12),
        ("vernier_stage_ps", vernier["stage_delay_s"] * 1e12),
        ("vernier_local_sigma_ps", vernier["local_sigma_s"] * 1e12),
        ("vernier_common_sigma_pct", vernier["common_sigma"] * 100),
        ("zero_lead_ps", vernier["zero_lead_s"] * 1e12),
        ("launch_delay_ps", vernier["launch_delay_s"] * 1e12),
        ("dcmp_offset_ps", stats["dcmp"]["offset_s"] * 1e12),
        ("dcmp_offset_sigma_ps", stats["dcmp"]["offset_sigma_s"] * 1e12),
        ("sample_noise_uv", stats["sample"]["noise_v"] * 1e6),
        ("residue_noise_uv", stats["residue"]["noise_v"] * 1e6),
        ("v2d_jitter_ps", v2d["jitter_s"] * 1e12),
    ]


def flash_only(setting):
    """The model's coarse thresholds from the flash's block run alone."""
    thresholds = blockruns.coarse_thresholds(blockruns.flash(setting))
    for index, value in enumerate(thresholds):
        print(f"coarse_threshold{index}_mv = {value * 1e3:.3f}")
    error = max(abs(value - tap) for value, tap in zip(thresholds, blockruns.TAPS))
    print(f"coarse_threshold_err_max_mv = {error * 1e3:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples (seeds 1 to N) of each block")
    parser.add_argument("--dies", type=int, default=30, help="mismatch dies drawn in the model")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once, one thread each")
    parser.add_argument("--flash-only", action="store_true", help="only the coarse thresholds from the flash's run")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        setting = blockruns.Setting.from_environment(args.jobs)
        if args.flash_only:
            setting.folder.mkdir(parents=True, exist_ok=True)
            flash_only(setting)
            return
        stats = blockruns.measure(setting, args.samples)
    except blockruns.BlockRunError as error:
        sys.exit(f"model: a block simulation failed: {error}")
    blocks_cpu, blocks_wall = blockruns.children_cpu(), time.monotonic() - started
    for name, seconds in blockruns.cpu_by_deck(setting).items():
        blockruns.say(f"CPU of {name}: {seconds:.1f} s")
    path = setting.folder / "model_stats.json"
    path.write_text(json.dumps(stats, indent=1) + "\n")
    blockruns.say(f"statistics written to {path}")
    for name, value in block_figures(stats):
        print(f"{name} = {value:.6g}")
    print(f"mismatch_samples = {args.samples}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"blocks_wall_s = {blocks_wall:.1f}")

    # Model at this corner: the specification's die, the dies, and linearity
    import model

    folder = setting.folder / "model"
    try:
        statistics = model.Statistics.read(path)
        die = model.spec_die(statistics, seed=1)
        trim, step = model.trim_search(die, folder)
        sndr, codes = model.tone(die, trim, folder)
        (setting.folder / "model_tone_codes.txt").write_text("".join(f"{code}\n" for code in codes))
        print(f"trim_code = {trim}")
        print(f"trim_fine_step = {step:.4f}")
        print(f"sndr_db = {sndr:.3f}")

        found = model.dies(statistics, args.dies, folder, details=True)
        sndrs = [one["sndr_db"] for one in found]
        worst = min(found, key=lambda one: one["sndr_db"])
        print(f"sndr_dies_median_db = {float(np.median(sndrs)):.3f}")
        print(f"sndr_dies_worst_db = {worst['sndr_db']:.3f}")
        print(f"dies_untrimmed = {sum(not one['trimmed'] for one in found)}")
        (setting.folder / "model_dies.json").write_text(json.dumps(found, indent=1) + "\n")

        nominal = model.nominal_die(statistics)
        nominal_trim, _ = model.trim_search(nominal, folder)
        inl, dnl, inl_codes, dnl_codes = model.full_range(nominal, nominal_trim, folder)
    except (model.ModelRunError, model.StatisticsError, ValueError) as error:
        sys.exit(f"model: the model run failed: {error}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    linearity = {"nominal": {"trim": nominal_trim, "inl_lsb": list(map(float, inl_codes)),
                             "dnl_lsb": list(map(float, dnl_codes))}}

    # The worst die's ramp may not reach both end codes, and then has no endpoint fit
    worst_die = model.mismatch_die(statistics, worst["seed"])
    try:
        worst_inl, worst_dnl, worst_inl_codes, worst_dnl_codes = model.full_range(worst_die, worst["trim"], folder)
    except LinearityError as error:
        blockruns.say(f"worst die (seed {worst['seed']}): no full-range linearity: {error}")
        print("worst_die_reaches_both_ends = 0")
    except model.ModelRunError as error:
        sys.exit(f"model: the model run failed: {error}")
    else:
        print("worst_die_reaches_both_ends = 1")
        print(f"inl_worst_die_lsb = {worst_inl:.4f}")
        print(f"dnl_worst_die_lsb = {worst_dnl:.4f}")
        linearity["worst_die"] = {"seed": worst["seed"], "trim": worst["trim"],
                                  "inl_lsb": list(map(float, worst_inl_codes)), "dnl_lsb": list(map(float, worst_dnl_codes))}
    (setting.folder / "model_linearity.json").write_text(json.dumps(linearity) + "\n")
    print(f"cpu_s = {blockruns.children_cpu():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
