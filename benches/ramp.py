"""Ramp of 32 conversions at 1 LSB steps on the code centres 112 to 143, around the coarse step at 0.6 V."""

import argparse
import resource
import sys

import converter as run
from meas.transfer import TransferError, average_power, endpoint_inl, located_transfer

CODES = list(range(112, 144))
TARGET_STEP = 32.0


def trim_search(setting, minutes):
    """The trim code that makes F move by 32 between residues of +50 and -50 mV at the ramp's coarse step."""
    # Both conversions sample 0.6 V: coarse 3 leaves +50 mV on the 0.55 V tap, coarse 4 leaves -50 mV on 0.65 V.
    tried = {}

    def measure(codes):
        decks = [run.chain_deck(setting, f"trim{code}", 0.6, [3, 4], code) for code in codes]
        for code, raw in zip(codes, run.run_all(setting, decks, minutes)):
            fine = run.chain_fine(raw, 2, setting.vdd)
            tried[code] = fine[0] - fine[1]
            run.say(f"trim {code}: F {fine[0]:.3f} at +50 mV, {fine[1]:.3f} at -50 mV, step {tried[code]:.3f}")

    # The step falls with the code (more code, less current, more gain): two codes give its slope.
    measure([16, 24])
    slope = (tried[24] - tried[16]) / 8
    if slope <= 0:
        raise SystemExit("trim search: the fine step does not grow with the trim code")
    guess = min(31, max(0, round(16 + (TARGET_STEP - tried[16]) / slope)))
    if guess not in tried:
        measure([guess])
    best = min(tried, key=lambda code: abs(tried[code] - TARGET_STEP))
    run.say(f"trim search: code {best}, step {tried[best]:.3f}")
    return best, tried[best]


def ramp(setting, codes, trim, chunks, minutes, prefix):
    """Run the ramp in `chunks` pieces side by side, each after one warm-up conversion."""
    size = -(-len(codes) // chunks)
    pieces = [codes[n * size:(n + 1) * size] for n in range(chunks) if codes[n * size:(n + 1) * size]]
    decks, inputs = [], []
    for number, piece in enumerate(pieces):
        vins = [run.code_centre(piece[0] - 1)] + [run.code_centre(code) for code in piece]
        decks.append(run.converter_deck(setting, f"{prefix}{number}", vins, trim, run.analysis_nodes()))
        inputs.append(vins)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    raws = run.run_all(setting, decks, minutes)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_s_per_conversion = {cpu / sum(len(vins) for vins in inputs):.1f}")
    found, powers = [], []
    for raw, vins in zip(raws, inputs):
        found += run.conversions(raw, vins, setting.vdd)
        powers.append(average_power(run.source_powers(raw, setting.vdd, 1, len(vins) - 1)))
    return found, sum(powers) / len(powers)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, help="a fixed trim code (16 is the code before trim)")
    parser.add_argument("--search", action="store_true", help="find the trim code on the residue chain first")
    parser.add_argument("--chunks", type=int, default=4)
    parser.add_argument("--minutes", type=float, default=60)
    parser.add_argument("--codes", type=int, nargs=2, default=[CODES[0], CODES[-1]], metavar=("FIRST", "LAST"),
                        help="a shorter ramp, for a quick look")
    args = parser.parse_args()
    setting = run.Setting.from_environment()
    if args.search == (args.trim is not None):
        sys.exit("ramp: give either --trim CODE or --search")

    if args.search:
        trim, step = trim_search(setting, args.minutes)
        print(f"trim_code = {trim}")
        print(f"trim_fine_step = {step:.4f}")
    else:
        trim = args.trim
    codes = list(range(args.codes[0], args.codes[1] + 1))
    found, power = ramp(setting, codes, trim, args.chunks, args.minutes, "ramp")

    for one in found:
        run.say(f"vin {one.vin:.6f} V: C {one.coarse} F {one.fine} D {one.code}")
    codes = [one.code for one in found]
    try:
        inl = endpoint_inl([one.vin for one in found], codes)
        located = located_transfer(found, run.LSB)
    except TransferError as error:
        sys.exit(f"ramp: {error}")
    ideal = [round((one.vin - 0.2) / run.LSB - 0.5) for one in found]
    print(f"inl_lsb = {inl:.4f}")
    print(f"raw_code_error_lsb = {max(abs(a - b) for a, b in zip(codes, ideal))}")
    print(f"dnl_lsb = {located.dnl_max:.4f}")
    print(f"missing_codes = {len(located.missing)}")
    print(f"nonmonotonic = {located.down_steps}")
    print(f"code_mismatches = {len(located.mismatches)}")
    print(f"power_mw = {power * 1e3:.4f}")
    for vin, code, where in located.mismatches:
        run.say(f"mismatch: vin {vin:.6f} V gave {code}, the located transfer says {where:.3f}")
    for code, value in sorted(located.dnl.items()):
        run.say(f"code {code}: DNL {value:+.3f}")


if __name__ == "__main__":
    main()
