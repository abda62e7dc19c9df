"""The timing logic and encoder through the stock OpenROAD flow: routing and slack at each Liberty corner."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def say(text):
    print(f"logic_flow: {text}", file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        sys.exit(f"logic_flow: {path} is missing")
    return path.read_text()


def last_number(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        sys.exit(f"logic_flow: no {what}")
    return float(found[-1])


def check_annotation(text, corner):
    """Require parasitics on every driver but the clock tree's dummy loads, which drive nothing."""
    found = re.search(r"Found (\d+) unannotated drivers\.\n(.*?)Found (\d+) partially unannotated drivers", text, re.S)
    if not found:
        sys.exit(f"logic_flow: no parasitic annotation report at the {corner} corner")
    pins = found.group(2).split()
    if len(pins) != int(found.group(1)) or int(found.group(3)) != 0:
        sys.exit(f"logic_flow: partly annotated drivers at the {corner} corner")
    bare = [pin for pin in pins if not pin.startswith("clkload")]
    if bare:
        sys.exit(f"logic_flow: no parasitics on {', '.join(bare)} at the {corner} corner")


def figures(work):
    """Routing violations and the worst slacks, read from a finished flow folder."""
    found = {}

    # detailed routing: the last iteration's count and the report it wrote
    logs = work / "logs" / "ihp-sg13g2" / "adc_logic" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "adc_logic" / "base"
    route_log = read(logs / "5_2_route.log")
    if "Complete detail routing" not in route_log:
        sys.exit("logic_flow: detailed routing did not complete")
    violations = int(last_number(route_log, r"Number of violations = (\d+)", "violation count in 5_2_route.log"))
    reported = len(re.findall(r"violation type", read(reports / "5_route_drc.rpt"), re.IGNORECASE))
    found["route_violations"] = max(violations, reported)

    # worst slack at each corner, timed on its own
    for corner in ("slow", "fast"):
        text = read(work / f"sta_{corner}.log")
        if "[ERROR" in text or "Error:" in text:
            sys.exit(f"logic_flow: the {corner} timing run reported an error")
        check_annotation(text, corner)
        found[f"setup_slack_{corner}_ns"] = last_number(text, r"worst slack max (-?[\d.]+)",
                                                       f"setup slack at the {corner} corner")
        found[f"hold_slack_{corner}_ns"] = last_number(text, r"worst slack min (-?[\d.]+)",
                                                      f"hold slack at the {corner} corner")
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    start = time.monotonic()

    # run the flow, passing its progress through
    flow = subprocess.run(["bash", str(ROOT / "flow" / "flow.sh"), str(work)], stdout=sys.stderr)
    if flow.returncode != 0:
        sys.exit(f"logic_flow: flow.sh exited with {flow.returncode}")

    # report the figures and the cost
    say("slack from the routed layout with OpenRCX parasitics, derated by 5 %")
    for name, value in figures(work).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{used.ru_utime + used.ru_stime:.0f} s of CPU, {time.monotonic() - start:.0f} s of wall time")


if __name__ == "__main__":
    main()
