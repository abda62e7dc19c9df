"""One conversion at the centre of each coarse bin: every DAC tap and coarse comparator in use."""

import sys

import converter as run


def main():
    setting = run.Setting.from_environment()
    codes = [32 * coarse + 16 for coarse in range(8)]
    # Run four pieces of two conversions side by side: each piece pays for a warm-up conversion, but
    # CI runs about 30 simulations at once, and a piece of four then came near its time limit
    pieces = [codes[start:start + 2] for start in range(0, len(codes), 2)]
    decks, inputs = [], []
    for number, piece in enumerate(pieces):
        vins = [run.code_centre(piece[0] - 1)] * run.WARM_UP + [run.code_centre(code) for code in piece]
        decks.append(run.converter_deck(setting, f"bins{number}", vins, 16, run.analysis_nodes()))
        inputs.append(vins)
    found = []
    for raw, vins in zip(run.run_all(setting, decks, 90), inputs):
        found += run.conversions(raw, vins, setting.vdd, run.WARM_UP, run.race_end(setting.corner))
    cpu = sum(run.CPU_SECONDS[deck.name] for deck in decks)
    print(f"cpu_s_per_conversion = {cpu / sum(len(vins) for vins in inputs):.1f}")
    if len(found) != len(codes):
        sys.exit("bins: a conversion is missing")
    errors = []
    for code, one in zip(codes, found):
        errors.append(abs(one.code - code))
        run.say(f"vin {one.vin:.6f} V: C {one.coarse} F {one.fine} D {one.code}, ideal {code}, error {one.code - code:+d}")
    print(f"max_err_lsb = {max(errors)}")
    print(f"coarse_wrong = {sum(one.coarse != code // 32 for code, one in zip(codes, found))}")


if __name__ == "__main__":
    main()
