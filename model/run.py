"""Icarus runs of the model testbench."""

import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from model.die import write_die

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "miyo_analog.sv", ROOT / "model" / "miyo_model.sv", ROOT / "model" / "tb_model.sv",
           ROOT / "rtl" / "adc_timing.sv", ROOT / "rtl" / "adc_encoder.sv"]
LSB = 0.8 / 256


class ModelRunError(RuntimeError):
    """The model did not compile, did not run, or wrote a record that does not match its inputs."""


@dataclass
class Record:
    vins: list
    codes: list
    overrange: list
    latency_ns: float
    cpu_s: float


def say(text):
    print(text, file=sys.stderr, flush=True)


def compile_model(folder):
    """Compile the testbench into folder/model.vvp unless it is newer than every source."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    missing = [str(source) for source in SOURCES if not source.is_file()]
    if missing:
        raise ModelRunError(f"model sources missing: {missing}")
    if target.is_file() and target.stat().st_mtime > max(source.stat().st_mtime for source in SOURCES):
        return target
    say(f"model: compiling {target}")
    command = ["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelRunError(f"iverilog did not start: {error}") from error
    if result.returncode != 0 or not target.is_file():
        target.unlink(missing_ok=True)
        raise ModelRunError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return target


def run(die, vins, trim, folder, seed=1, mode=0, name="run"):
    """Convert every input once in one Icarus run; returns the Record."""
    vins = [float(vin) for vin in vins]
    if not vins:
        raise ModelRunError("no input to convert")
    if not 0 <= int(trim) <= 31 or int(trim) != trim:
        raise ModelRunError(f"trim code {trim} outside 0..31")
    folder = Path(folder).resolve()
    executable = compile_model(folder)
    die_path, vin_path, out_path = (folder / f"{name}.{suffix}" for suffix in ("die", "vin", "out"))
    write_die(die, die_path)
    vin_path.write_text("".join(f"{vin:.9f}\n" for vin in vins))
    out_path.unlink(missing_ok=True)

    # Run the testbench
    say(f"model: {name}: {len(vins)} conversions, trim {trim}")
    command = ["vvp", "-n", str(executable), f"+die={die_path}", f"+vin={vin_path}", f"+out={out_path}",
               f"+trim={int(trim)}", f"+seed={int(seed)}", f"+mode={int(mode)}"]
    start = os.times()
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ModelRunError(f"vvp did not start: {error}") from error
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "tb_model: done" not in log:
        raise ModelRunError(f"model run {name} failed ({result.returncode}):\n{log[-2000:]}")
    latency = [line.split("=")[1] for line in log.splitlines() if line.startswith("latency_ns =")]
    if not latency:
        raise ModelRunError(f"model run {name} printed no latency:\n{log[-2000:]}")

    # Read the record back and check it against the inputs
    if not out_path.is_file():
        raise ModelRunError(f"model run {name} wrote no record")
    rows = [line.split() for line in out_path.read_text().splitlines() if line.strip()]
    if len(rows) != len(vins):
        raise ModelRunError(f"model run {name}: {len(rows)} codes for {len(vins)} inputs")
    codes, overrange = [], []
    for index, (row, vin) in enumerate(zip(rows, vins)):
        try:
            written, code, flag = float(row[0]), int(row[1]), int(row[2])
        except (ValueError, IndexError) as error:
            raise ModelRunError(f"model run {name}: line {index + 1} {row!r} does not parse") from error
        if abs(written - vin) > 1e-8 or not 0 <= code <= 255 or flag not in (0, 1):
            raise ModelRunError(f"model run {name}: line {index + 1} {row!r} against input {vin:.9f}")
        codes.append(code)
        overrange.append(flag)
    say(f"model: {name}: done in {cpu:.2f} s of CPU")
    return Record(vins, codes, overrange, float(latency[0]), cpu)


def simulate(die, vins, trim, folder, seed=1):
    """The model's code for every input, in order."""
    return run(die, vins, trim, folder, seed).codes
