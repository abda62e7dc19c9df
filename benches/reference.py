"""Accuracy of the CI solver setting against a tight reference run."""

import argparse
import sys

import numpy as np

import converter as run
from meas.transfer import TransferError, fine_position

# around the ramp's coarse step, where F sits at both ends of its range (39 and 8)
CODES = [126, 127, 128, 129]
RULE = 1 / 8


def stage_delta(leads):
    """The vernier's resolution δ: minus the slope of the leads along the stages, by a least-squares line."""
    stages = np.arange(len(leads))
    slope = np.polyfit(stages, np.asarray(leads), 1)[0]
    if not slope < 0:
        raise TransferError(f"the leads do not fall along the line (slope {slope:.3e} s a stage)")
    return -slope


def compare(tight, loose):
    """Worst |lead difference| over every stage of every conversion, and δ from the tight run, in seconds."""
    if len(tight) != len(loose) or not tight:
        raise TransferError(f"{len(tight)} reference conversions against {len(loose)}")
    worst = 0.0
    for one, other in zip(tight, loose):
        if len(one.leads) != len(other.leads):
            raise TransferError("the runs saved different stages")
        difference = np.abs(np.asarray(one.leads) - np.asarray(other.leads))
        if not np.all(np.isfinite(difference)):
            raise TransferError(f"vin {one.vin:.6f} V: a lead is missing")
        worst = max(worst, float(difference.max()))
    delta = float(np.mean([stage_delta(one.leads) for one in tight]))
    return worst, delta


def solver_option(text):
    """A setting to try, given as RELTOL,TRTOL,MAXSTEP[,WINDOW] (a step of 0 is free, a window of 0 holds none)."""
    words = [float(word) for word in text.split(",")]
    if len(words) not in (3, 4):
        raise argparse.ArgumentTypeError(f"{text!r} is not RELTOL,TRTOL,MAXSTEP[,WINDOW]")
    reltol, trtol, step, window = words + [0.0] * (4 - len(words))
    name = f"r{reltol:g}_t{trtol:g}_s{step * 1e12:g}p" + (f"_w{window * 1e12:g}p" if window else "")
    return run.Solver(name, reltol, trtol, step or None, window or None)


NAMED = {solver.name: solver for solver in (run.CI,)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--minutes", type=float, default=240)
    parser.add_argument("--settings", nargs="+", choices=list(NAMED), default=[run.CI.name],
                        help="named settings to compare; the first gives the figures")
    parser.add_argument("--also", type=solver_option, nargs="*", default=[], metavar="RELTOL,TRTOL,MAXSTEP",
                        help="more settings to compare with the reference, run beside it")
    args = parser.parse_args()
    setting = run.Setting.from_environment()
    vins = [run.code_centre(code) for code in args.codes]
    solvers = [run.REFERENCE] + [NAMED[name] for name in args.settings] + args.also
    chosen = solvers[1]

    # Run every setting side by side, so that their CPU compares as a ratio
    decks = [run.converter_deck(setting, f"reference_{solver.name}", vins, args.trim, run.analysis_nodes(), solver)
             for solver in solvers]
    raws = run.run_all(setting, decks, args.minutes)
    found = {solver: run.conversions(raw, vins, setting.vdd, 0, run.race_end(setting.corner) if solver.window else None)
             for solver, raw in zip(solvers, raws)}
    cpu = {solver: run.CPU_SECONDS[deck.name] / len(vins) for solver, deck in zip(solvers, decks)}

    # Each conversion and each setting against the reference
    for index, code in enumerate(args.codes):
        for solver in solvers:
            one = found[solver][index]
            run.say(f"code {code}, {solver.name}: C {one.coarse} F {one.fine} D {one.code}, "
                    f"F located {fine_position(one.leads):.3f}")
    worst = {}
    for solver in solvers[1:]:
        try:
            worst[solver], delta = compare(found[run.REFERENCE], found[solver])
        except TransferError as error:
            sys.exit(f"reference: {error}")
        step = f"{solver.max_step * 1e12:g} ps" if solver.max_step else "free"
        if solver.window:
            step += f", {solver.window * 1e12:g} ps in the race windows"
        run.say(f"{solver.name} (reltol {solver.reltol:g}, trtol {solver.trtol:g}, maximum step {step}): "
                f"{cpu[solver]:.0f} s a conversion, {cpu[run.REFERENCE] / cpu[solver]:.2f} times faster than the "
                f"reference, worst lead {worst[solver] * 1e12:.2f} ps ({worst[solver] / delta:.3f} delta)")

    # Figures of the first setting
    print(f"cpu_s_per_conversion_reference = {cpu[run.REFERENCE]:.1f}")
    print(f"cpu_s_per_conversion_ci = {cpu[chosen]:.1f}")
    print(f"cpu_ratio = {cpu[run.REFERENCE] / cpu[chosen]:.2f}")
    print(f"delta_ps = {delta * 1e12:.3f}")
    print(f"lead_error_ps = {worst[chosen] * 1e12:.3f}")
    print(f"lead_error_delta = {worst[chosen] / delta:.4f}")
    if worst[chosen] > RULE * delta:
        sys.exit(f"reference: at {setting.corner} the {chosen.name} setting misplaces a lead by "
                 f"{worst[chosen] / delta:.3f} delta, past delta/8")
    run.say(f"reference: every lead within delta/8 at {setting.corner}")


if __name__ == "__main__":
    main()
