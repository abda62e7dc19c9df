"""Ramp of 32 conversions at 1 LSB steps on the code centres 112 to 143, around the coarse step at 0.6 V."""

import argparse
import json
import sys
import threading
from pathlib import Path

import converter as run
from meas.transfer import TransferError, average_power, endpoint_inl, located_transfer
from meas.trimsearch import TrimSearchError, search

sys.path.insert(0, str(run.ROOT / "benches" / "blocks"))
import blockruns  # noqa: E402

CODES = list(range(112, 144))
TARGET_STEP = 32.0
STEP_TOLERANCE = 0.25


def trim_search(setting, minutes):
    """The trim code that makes F move by 32 between residues of +50 and -50 mV at the ramp's coarse step."""

    # Every conversion samples 0.6 V: coarse 3 leaves +50 mV on the 0.55 V tap, coarse 4 leaves -50 mV on
    # 0.65 V. The first conversion is a warm-up: at ff_hot its output common mode still sat 13 mV below
    # where the loop settles, which moves the V2D's gain at 100 mV of residue.
    def measure(codes):
        decks = [run.chain_deck(setting, f"trim{code}", 0.6, [4, 3, 4], code) for code in codes]
        steps = {}
        for code, raw in zip(codes, run.run_all(setting, decks, minutes)):
            fine = run.chain_fine(raw, 3, setting.vdd, run.race_end(setting.corner))[1:]
            steps[code] = fine[0] - fine[1]
            run.say(f"trim {code}: F {fine[0]:.3f} at +50 mV, {fine[1]:.3f} at -50 mV, step {steps[code]:.3f}")
        return steps

    found = search(measure, TARGET_STEP, STEP_TOLERANCE)
    run.say(f"trim search: code {found.code}, step {found.value:.3f} after {len(found.tried)} codes")
    return found


def ideal_code(vin):
    return int((vin - 0.2) // run.LSB)


def ramp(setting, codes, trim, chunks, minutes, prefix, with_logic=True):
    """Run the ramp in `chunks` pieces side by side, with the timing logic's power run beside them."""
    size = -(-len(codes) // chunks)
    pieces = [codes[n * size:(n + 1) * size] for n in range(chunks) if codes[n * size:(n + 1) * size]]
    decks, inputs = [], {}
    for number, piece in enumerate(pieces):
        vins = [run.code_centre(piece[0] - 1)] * run.WARM_UP + [run.code_centre(code) for code in piece]
        deck = run.converter_deck(setting, f"{prefix}{number}", vins, trim, run.analysis_nodes())
        decks.append(deck)
        inputs[deck.name] = vins
    logic = [run.logic_deck(setting, f"{prefix}_logic")] if with_logic else []
    found, powers, lock = {}, {}, threading.Lock()

    # Print each piece's conversions as it ends
    def finished(deck, raw):
        if deck.name not in inputs:
            return
        vins = inputs[deck.name]
        piece = run.conversions(raw, vins, setting.vdd, run.WARM_UP, run.race_end(setting.corner))
        with lock:
            found[deck.name] = piece
            frames = len(vins) - run.WARM_UP
            powers[deck.name] = average_power(run.source_powers(raw, setting.vdd, run.WARM_UP, frames))
            for one in piece:
                ideal = ideal_code(one.vin)
                run.say(f"vin {one.vin:.6f} V: C {one.coarse} F {one.fine} D {one.code}, ideal {ideal}, "
                        f"error {one.code - ideal:+d}")

    raws = run.run_all(setting, decks + logic, minutes, finished)
    cpu = sum(run.CPU_SECONDS[deck.name] for deck in decks)
    print(f"cpu_s_per_conversion = {cpu / sum(len(vins) for vins in inputs.values()):.1f}")
    conversions = [one for deck in decks for one in found[deck.name]]
    power = sum(powers.values()) / len(powers)
    if with_logic:
        power += run.logic_power(raws[-1], setting.vdd)
    return conversions, power


def check_codes(found):
    """Say whether every code is within 1 LSB of its ideal code; exit non-zero if not."""
    worst = max(abs(one.code - ideal_code(one.vin)) for one in found)
    if worst > 1:
        sys.exit(f"a code is off by {worst} LSB: not every code is within 1 LSB")
    print(f"every code is within 1 LSB (worst {worst} LSB over {len(found)} conversions)")


class ModelBlocks(threading.Thread):
    """The model's nominal block runs at this corner, beside the conversions."""

    def __init__(self, setting):
        super().__init__(name="model blocks", daemon=True)
        self.setting = blockruns.Setting(setting.folder, setting.header, setting.netlist, setting.vdd, setting.corner)
        self.stats, self.error = None, None

    def run(self):
        try:
            self.stats = blockruns.measure(self.setting, samples=0, with_noise=False)
        except (blockruns.BlockRunError, ValueError, OSError) as error:
            self.error = error


def model_codes(blocks, vins, trim):
    """The model's code for each input on the nominal die of this corner's block runs."""
    import model

    blocks.join()
    if blocks.error:
        sys.exit(f"ramp: a block run of the model failed: {blocks.error}")
    folder = blocks.setting.folder
    path = folder / "model_stats.json"
    path.write_text(json.dumps(blocks.stats, indent=1) + "\n")
    try:
        die = model.nominal_die(model.Statistics.read(path))
        return model.simulate(die, vins, trim, folder / "model")
    except (model.ModelRunError, model.StatisticsError) as error:
        sys.exit(f"ramp: the model run failed: {error}")


def read_codes(path):
    """Transistor conversions from a file of 'vin code' lines, for a run of the model part alone."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError(line)
            found.append((float(words[0]), int(words[1])))
        except ValueError:
            sys.exit(f"ramp: {path} line {number} is not 'vin code': {line!r}")
    if not found:
        sys.exit(f"ramp: {path} holds no conversion")
    return found


def compare_with_model(blocks, conversions, trim):
    """Print the largest difference between the model's and the transistors' codes on the same inputs."""
    vins = [vin for vin, _ in conversions]
    codes = model_codes(blocks, vins, trim)
    errors = [model_code - code for model_code, (_, code) in zip(codes, conversions)]
    for (vin, code), model_code in zip(conversions, codes):
        run.say(f"vin {vin:.6f} V: transistors {code}, model {model_code}")
    print(f"model_err_lsb = {max(abs(error) for error in errors)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, help="a fixed trim code (16 is the code before trim)")
    parser.add_argument("--search", action="store_true", help="find the trim code on the residue chain first")
    parser.add_argument("--chunks", type=int, default=4)
    parser.add_argument("--minutes", type=float, default=60)
    parser.add_argument("--codes", type=int, nargs=2, default=[CODES[0], CODES[-1]], metavar=("FIRST", "LAST"),
                        help="a shorter ramp, for a quick look")
    parser.add_argument("--check", action="store_true",
                        help="print the codes and whether each is within 1 LSB, without the ramp's figures")
    parser.add_argument("--model-only", metavar="FILE",
                        help="compare the model with transistor codes from FILE ('vin code' lines) and run no conversion")
    args = parser.parse_args()
    setting = run.Setting.from_environment()
    if args.search == (args.trim is not None):
        sys.exit("ramp: give either --trim CODE or --search")

    # The model's block runs start beside the conversions at a fixed trim. Both read the subtractor's
    # settled levels from the same folder, so they are found first, once.
    blocks = None
    if args.trim is not None and not args.check:
        if not args.model_only:
            run.sub_levels(setting)
        blocks = ModelBlocks(setting)
        blocks.start()
    if args.model_only:
        if blocks is None:
            sys.exit("ramp: --model-only needs --trim CODE")
        compare_with_model(blocks, read_codes(args.model_only), args.trim)
        return

    # Trim
    if args.search:
        try:
            found = trim_search(setting, args.minutes)
        except TrimSearchError as error:
            sys.exit(f"ramp: trim search: {error}")
        trim = found.code
        print(f"trim_code = {trim}")
        print(f"trim_margin = {min(trim, 31 - trim)}")
        print(f"trim_fine_step = {found.value:.4f}")
        if found.at_end:
            sys.exit(f"ramp: the trim search ended at code {trim}, the end of the range")
    else:
        trim = args.trim

    # Conversions
    codes = list(range(args.codes[0], args.codes[1] + 1))
    found, power = ramp(setting, codes, trim, args.chunks, args.minutes, "ramp", with_logic=not args.check)
    if args.check:
        check_codes(found)
        return

    # Figures
    codes = [one.code for one in found]
    try:
        inl = endpoint_inl([one.vin for one in found], codes, run.LSB)
        located = located_transfer(found, run.LSB)
    except TransferError as error:
        sys.exit(f"ramp: {error}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"raw_code_error_lsb = {max(abs(one.code - ideal_code(one.vin)) for one in found)}")
    print(f"dnl_lsb = {located.dnl_max:.4f}")
    print(f"missing_codes = {len(located.missing)}")
    print(f"nonmonotonic = {located.down_steps}")
    print(f"code_mismatches = {len(located.mismatches)}")
    print(f"power_mw = {power * 1e3:.4f}")
    if blocks is not None:
        compare_with_model(blocks, [(one.vin, one.code) for one in found], trim)
    for vin, code, where in located.mismatches:
        run.say(f"mismatch: vin {vin:.6f} V gave {code}, the located transfer says {where:.3f}")
    for code, value in sorted(located.dnl.items()):
        run.say(f"code {code}: DNL {value:+.3f}")


if __name__ == "__main__":
    main()
