"""Self-checking Icarus bench of the timing logic and encoder around the ideal analog model."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/logic_bench.sv", "model/miyo_analog.sv", "rtl/adc_timing.sv", "rtl/adc_encoder.sv"]
FIGURES = ["conversions_checked", "failures", "reset_unknowns"]


def say(text):
    print(f"logic_bench: {text}", file=sys.stderr, flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # compile the bench with the blocks as they stand
    program = folder / "logic_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / name) for name in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"logic_bench: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    # run it, passing its progress and failures through as they come
    figures = {}
    with open(folder / "logic_bench.log", "w") as log, open(folder / "logic_bench.err", "w") as errors:
        run = subprocess.Popen(["vvp", "-n", str(program)], cwd=folder, stdout=subprocess.PIPE, stderr=errors,
                               text=True)
        for line in run.stdout:
            log.write(line)
            found = re.fullmatch(r"(\w+) = (\d+)", line.strip())
            if found:
                figures[found.group(1)] = int(found.group(2))
            elif line.startswith("logic_bench:"):
                say(line.split(":", 1)[1].strip())
        run.wait()
    sys.stderr.write((folder / "logic_bench.err").read_text())
    if run.returncode != 0:
        sys.exit(f"logic_bench: vvp exited with {run.returncode}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        sys.exit(f"logic_bench: no figure for {', '.join(missing)}")

    # report the figures and the cost
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{used.ru_utime + used.ru_stime:.1f} s of CPU, {time.monotonic() - start:.1f} s of wall time")


if __name__ == "__main__":
    main()
