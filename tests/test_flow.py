"""Figures of the stock flow: route and slack reports with known answers, and their failures."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow.py"
CASES = ROOT / "tests" / "cases"


def cli(route, slow, fast):
    paths = [CASES / name for name in (route, slow, fast)]
    return subprocess.run([sys.executable, str(SCRIPT), "--reports", *map(str, paths)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3, result.stdout
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def test_known_figures():
    out = figures(cli("flow_route_clean.json", "flow_slack_slow.log", "flow_slack_fast.log"))
    assert out["route_violations"] == 0
    # worst of the slow corner: removal at 0.4911 ns, under the clk_ref hold at 0.6943
    assert out["slack_slow_ns"] == pytest.approx(0.4911, abs=1e-4)
    # worst of the fast corner: the synchroniser's hold at 0.2088 ns
    assert out["slack_fast_ns"] == pytest.approx(0.2088, abs=1e-4)


def test_final_count_not_an_iteration():
    out = figures(cli("flow_route_seven.json", "flow_slack_slow.log", "flow_slack_fast.log"))
    assert out["route_violations"] == 7


def test_setup_worse_than_hold():
    out = figures(cli("flow_route_clean.json", "flow_slack_setup_worst.log", "flow_slack_fast.log"))
    assert out["slack_slow_ns"] == pytest.approx(-0.1234, abs=1e-4)


def test_hold_worse_than_setup():
    out = figures(cli("flow_route_clean.json", "flow_slack_slow.log", "flow_slack_hold_worst.log"))
    assert out["slack_fast_ns"] == pytest.approx(-0.0510, abs=1e-4)


@pytest.mark.parametrize("route, slow, fast", [
    ("flow_route_missing.json", "flow_slack_slow.log", "flow_slack_fast.log"),
    ("flow_route_garbled.json", "flow_slack_slow.log", "flow_slack_fast.log"),
    ("flow_route_no_count.json", "flow_slack_slow.log", "flow_slack_fast.log"),
    ("flow_route_text_count.json", "flow_slack_slow.log", "flow_slack_fast.log"),
    ("flow_route_clean.json", "flow_slack_missing.log", "flow_slack_fast.log"),
    ("flow_route_clean.json", "flow_slack_garbled.log", "flow_slack_fast.log"),
    ("flow_route_clean.json", "flow_slack_truncated.log", "flow_slack_fast.log"),
    ("flow_route_clean.json", "flow_slack_no_hold.log", "flow_slack_fast.log"),
    ("flow_route_clean.json", "flow_slack_error.log", "flow_slack_fast.log"),
    # the fast corner's log in the slow corner's place
    ("flow_route_clean.json", "flow_slack_fast.log", "flow_slack_fast.log"),
])
def test_bad_report_fails(route, slow, fast):
    result = cli(route, slow, fast)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("flow: ")
