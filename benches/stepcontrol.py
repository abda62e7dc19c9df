"""Held time step in ngspice windows."""

import math

# the burst's step as a fraction of its period at reltol 1, trtol 7
FRACTION = 0.75
# ngspice's default truncation-error factor
TRTOL = 7.0


def hold_step(windows, step, reltol, trtol=TRTOL, name="hold"):
    """Netlist lines that hold the step of a transient near `step` inside each (start, stop) window (s).

    ngspice has no time-varying maximum step, and PWL corners are no substitute because the step is cut
    to a tenth after every breakpoint. In each window a sine burst and a cosine burst drive a lone 1 pF
    capacitor each, whose truncation error holds the step. A second source of opposite sign starts a
    whole number of periods later and cancels each burst, so the step is free outside the windows.
    The step goes as the cube root of reltol times trtol, and the burst follows both, rounded up to
    whole periods. The nodes connect to nothing else.

    The held step wanders from about half to one and a half times `step`, and ngspice rejects about
    a quarter of its time points there. Hold about half of a fixed step that converged.
    """
    if step <= 0 or reltol <= 0 or trtol <= 0:
        raise ValueError(f"step {step}, reltol {reltol} and trtol {trtol} must be positive")
    lines = []
    for index, (start, stop) in enumerate(windows):
        length = stop - start
        if length <= 0:
            raise ValueError(f"window {index} ends at {stop:.4e} s, not after its start at {start:.4e} s")
        periods = max(1, math.ceil(length * FRACTION * (reltol * trtol / 7) ** (1 / 3) / step - 1e-6))

        # Round the times and frequency as printed. A burst left uncancelled by a slip of phase keeps
        # its hold, because the error tolerance scales with the burst.
        begin = f"{start:.9e}"
        frequency = f"{periods / length:.9e}"
        end = f"{float(begin) + periods / float(frequency):.12e}"
        lines.append(f"* step held near {step * 1e12:g} ps from {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                     "bench step control only")
        for burst, phase in (("sine", 0), ("cosine", 90)):
            node = f"{name}_{burst}{index}"
            lines += [f"V{node}a {node} {node}m sin(0 1 {frequency} {begin} 0 {phase})",
                      f"V{node}b {node}m 0 sin(0 -1 {frequency} {end} 0 {phase})",
                      f"C{node} {node} 0 1p"]
    return lines
