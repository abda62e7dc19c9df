"""opamp_lg's common-mode break copies the gates on CMC (the op-amp's M11, M16 and M17); the
copies must keep the schematic's sizes, or the common-mode margin is read with the wrong load."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAIRS = {"XGC": "M11", "XGS1": "M16", "XGS2": "M17"}


def schematic_sizes(text):
    sizes = {}
    for name, attrs in re.findall(r"\{name=(M\d+) ([^}]*)\}", text):
        sizes[name] = tuple(re.search(rf"\b{key}=(\S+)", attrs).group(1) for key in ("w", "l", "ng"))
    return sizes


def bench_sizes(text):
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in PAIRS:
            sizes[fields[0]] = tuple(re.search(rf"\b{key}=(\S+)", line).group(1) for key in ("w", "l", "ng"))
    return sizes


def mismatches(schematic, bench):
    have, copies = schematic_sizes(schematic), bench_sizes(bench)
    missing = [copy for copy in PAIRS if copy not in copies or PAIRS[copy] not in have]
    if missing:
        raise ValueError(f"not found: {missing}")
    return {copy: (copies[copy], have[device]) for copy, device in PAIRS.items() if copies[copy] != have[device]}


def test_copies_match_the_schematic():
    schematic = (ROOT / "xschem" / "opamp.sch").read_text()
    bench = (ROOT / "benches" / "opamp_lg.sp").read_text()
    assert mismatches(schematic, bench) == {}


def test_a_changed_sink_is_caught():
    schematic = (ROOT / "xschem" / "opamp.sch").read_text().replace("{name=M16 l=1u w=24u ng=12", "{name=M16 l=1u w=16u ng=8")
    bench = (ROOT / "benches" / "opamp_lg.sp").read_text()
    assert set(mismatches(schematic, bench)) == {"XGS1"}


def test_a_missing_copy_fails():
    import pytest
    bench = (ROOT / "benches" / "opamp_lg.sp").read_text().replace("XGS2 ", "* XGS2 ")
    with pytest.raises(ValueError):
        mismatches((ROOT / "xschem" / "opamp.sch").read_text(), bench)
