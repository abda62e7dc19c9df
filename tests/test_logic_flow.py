"""Reading the flow's routing and timing reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_flow  # noqa: E402

BASE = Path("ihp-sg13g2") / "adc_logic" / "base"
ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 14.\n[INFO DRT-0199]   Number of violations = {last}.\n" \
            "[INFO DRT-0198] Complete detail routing.\n"
ANNOTATION = "Found 1 unannotated drivers.\n {pin}\nFound 0 partially unannotated drivers.\n"


def flow_folder(tmp_path, last=0, reported=0, setup=("0.1176", "0.6311"), hold=("0.2832", "-0.0125"),
                pin="clkload0/Y"):
    (tmp_path / "logs" / BASE).mkdir(parents=True)
    (tmp_path / "reports" / BASE).mkdir(parents=True)
    (tmp_path / "logs" / BASE / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (tmp_path / "reports" / BASE / "5_route_drc.rpt").write_text("violation type: Short\n" * reported)
    for corner, setup_ns, hold_ns in zip(("slow", "fast"), setup, hold):
        (tmp_path / f"sta_{corner}.log").write_text(
            ANNOTATION.format(pin=pin) + f"worst slack max {setup_ns}\nworst slack min {hold_ns}\n")
    return tmp_path


def test_known_figures(tmp_path):
    found = logic_flow.figures(flow_folder(tmp_path))
    assert found == {"route_violations": 0, "setup_slack_slow_ns": 0.1176, "hold_slack_slow_ns": 0.2832,
                     "setup_slack_fast_ns": 0.6311, "hold_slack_fast_ns": -0.0125}


@pytest.mark.parametrize("last, reported", [(0, 2), (2, 0)])
def test_route_takes_the_worse_count(tmp_path, last, reported):
    assert logic_flow.figures(flow_folder(tmp_path, last=last, reported=reported))["route_violations"] == 2


def test_missing_corner_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "sta_fast.log").unlink()
    with pytest.raises(SystemExit):
        logic_flow.figures(folder)


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic_flow.figures(flow_folder(tmp_path, setup=("n/a", "0.6311")))


def test_net_without_parasitics_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic_flow.figures(flow_folder(tmp_path, pin="_483_/X"))
