"""Calibration controller through the stock flow."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
DESIGN = "drato_cal"
CORNERS = ("slow", "fast")
MAX_CORES = 3
# the detailed router's final count in the flow's metrics
ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^drato_slack (max|min) (\S+) (\S+)(?: (\S+))?$")


class FlowError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no route metrics")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: unreadable metrics: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    # bool is an int in Python: refuse it as well as floats and strings
    if type(count) is not int or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is not a count: {count!r}")
    return count


def worst_slack(path, corner):
    """(worst slack in ns, its side, group and endpoint) from one corner's slack log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no slack log")
    found, seen_corner, ended = [], None, False
    # Read the marked lines; stop at any tool error
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith(("[ERROR", "Error:")):
            raise FlowError(f"{where}: {line}")
        if not line.startswith("drato_slack"):
            continue
        if ended:
            raise FlowError(f"{where}: a line after the end")
        if line.startswith("drato_slack corner "):
            seen_corner = line.split()[2] if len(line.split()) == 3 else ""
            continue
        if line == "drato_slack end":
            ended = True
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{where}: unparsed line: {line!r}")
        side, group, value, endpoint = match.groups()
        try:
            seconds = float(value)
        except ValueError:
            raise FlowError(f"{where}: not a number: {value!r}") from None
        if not math.isfinite(seconds):
            raise FlowError(f"{where}: not a finite slack: {value!r}")
        found.append((seconds * 1e9, side, group, endpoint or "?"))
    # Require the corner, the end and both sides of clk_ref
    if seen_corner != corner:
        raise FlowError(f"{path}: corner {seen_corner!r}, expected {corner!r}")
    if not ended:
        raise FlowError(f"{path}: the slack report ends early")
    for side, name in (("max", "setup"), ("min", "hold")):
        if not any(item[1] == side for item in found):
            raise FlowError(f"{path}: no {name} slack")
        if not any(item[1] == side and item[2] == "clk_ref" for item in found):
            raise FlowError(f"{path}: no {name} path of clk_ref")
    return min(found)


def flow_variables(names, rtl, work):
    """Values of the flow's make variables for this configuration."""
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"DRATO_RTL={rtl}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- failed: {result.stderr.strip()}")
    # Parse 'NAME: VALUE' lines
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow leaves {name} empty")
    return values


def run_logged(command, log, env):
    """Run a command with its output in a log; fail on a non-zero exit."""
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    say(f"{Path(command[0]).name}: {time.monotonic() - start:.0f} s, log {log}")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:2]))} ... exited {result.returncode}; see {log}")


def run_flow(rtl, out, cores):
    """Run the stock flow in out/orfs and time the result at each corner."""
    # Check tools, kit and source
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not rtl.is_file():
        raise FlowError(f"{rtl}: no RTL")
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"
    # Start afresh: make would keep the steps of an earlier run.
    if work.exists():
        shutil.rmtree(work)
    # Keep every folder of the flow under the run folder
    folders = {"LOG_DIR": "logs", "OBJECTS_DIR": "objects", "REPORTS_DIR": "reports", "RESULTS_DIR": "results"}
    settings = [f"DESIGN_CONFIG={CONFIG}", f"DRATO_RTL={rtl}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    settings += [f"{name}={work / folder}" for name, folder in folders.items()]
    env = dict(os.environ, TMPDIR="/tmp")

    # Run the flow to its final report
    run_logged(["make", "-C", os.environ["FLOW_HOME"]] + settings + ["finish"], out / "flow.log", env)
    figures = {"route_violations": route_violations(work / "logs" / "5_2_route.json")}

    # Time the routed design one corner at a time
    values = flow_variables(["SLOW_LIB_FILES", "FAST_LIB_FILES", "DRATO_SDC"], rtl, work)
    results = work / "results"
    for corner in CORNERS:
        corner_env = dict(env, DRATO_CORNER=corner, DRATO_ODB=str(results / "6_final.odb"),
                          DRATO_SPEF=str(results / "6_final.spef"), DRATO_SDC=values["DRATO_SDC"][0],
                          DRATO_LIBERTY=" ".join(values[f"{corner.upper()}_LIB_FILES"]))
        log = out / f"slack_{corner}.log"
        run_logged(["openroad", "-no_init", "-exit", "-threads", str(cores), str(SLACK_TCL)], log, corner_env)
        figures[f"slack_{corner}"] = worst_slack(log, corner)
    return figures


def report(figures):
    """Print the three figures on stdout and their paths on stderr."""
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        slack, side, group, endpoint = figures[f"slack_{corner}"]
        print(f"slack_{corner}_ns = {slack:.4f}")
        say(f"{corner}: worst {'setup' if side == 'max' else 'hold'} slack {slack:.4f} ns, group {group}, at {endpoint}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / f"{DESIGN}.sv", help="the controller's source")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=MAX_CORES, choices=range(1, MAX_CORES + 1))
    parser.add_argument("--reports", nargs=3, type=Path, metavar=("ROUTE_JSON", "SLOW_LOG", "FAST_LOG"),
                        help="read the figures from an earlier run's reports, and run nothing")
    args = parser.parse_args(argv)
    # Read earlier reports, or run the flow
    try:
        if args.reports:
            route, slow, fast = args.reports
            figures = {"route_violations": route_violations(route),
                       "slack_slow": worst_slack(slow, "slow"), "slack_fast": worst_slack(fast, "fast")}
        else:
            out = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
            figures = run_flow(args.rtl.resolve(), out.resolve(), args.cores)
    except FlowError as error:
        say(f"flow: {error}")
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
