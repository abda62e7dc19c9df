#!/usr/bin/env python3
"""SNDR budget of the model's specification die: each error source taken out in turn."""

import argparse
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402


def say(text):
    print(f"model_budget: {text}", flush=True)


def variants(stats, sigmas):
    """The corner's statistics as measured, each source removed, and the delay comparator sigmas asked for."""
    found = [("as measured", stats)]
    for label, section, key in (("no V2D jitter", "v2d", "jitter_s"),
                                ("no delay comparator offset spread", "dcmp", "offset_sigma_s"),
                                ("no coarse comparator offset spread", "coarse", "offset_sigma_v"),
                                ("no sampling or residue noise", None, None)):
        changed = copy.deepcopy(stats)
        if section is None:
            changed["sample"]["noise_v"] = 0.0
            changed["residue"]["noise_v"] = 0.0
        elif isinstance(changed[section][key], list):
            changed[section][key] = [0.0] * len(changed[section][key])
        else:
            changed[section][key] = 0.0
        found.append((label, changed))
    quiet = copy.deepcopy(stats)
    quiet["v2d"]["jitter_s"] = 0.0
    quiet["dcmp"]["offset_sigma_s"] = 0.0
    found.append(("no V2D jitter and no delay comparator offset spread", quiet))
    for sigma in sigmas:
        changed = copy.deepcopy(stats)
        changed["dcmp"]["offset_sigma_s"] = sigma * 1e-12
        found.append((f"delay comparator offset sigma {sigma:g} ps", changed))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("statistics", type=Path, help="model_stats.json of a model bench run")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model_budget")
    parser.add_argument("--dcmp-sigma-ps", type=float, nargs="*", default=[],
                        help="delay comparator offset sigmas to try, for example those of recorded sizing attempts")
    args = parser.parse_args()
    stats = model.Statistics.read(args.statistics)
    args.folder.mkdir(parents=True, exist_ok=True)

    # Trim and convert the tone for each variant, one fixed seed for every draw
    print("| die | trim code | SNDR (dB) |")
    print("|---|---|---|")
    for label, changed in variants(stats, args.dcmp_sigma_ps):
        say(f"running: {label}")
        die = model.spec_die(model.Statistics(changed), seed=1)
        trim, _ = model.trim_search(die, args.folder)
        sndr, _ = model.tone(die, trim, args.folder)
        print(f"| {label} | {trim} | {sndr:.2f} |", flush=True)


if __name__ == "__main__":
    main()
