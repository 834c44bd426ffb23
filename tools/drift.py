#!/usr/bin/env python3
"""Drift bench: TC code from F(0 C) - F(70 C) at two probe codes, then box drift at five temperatures.

Run by signoff as a command bench, once for each corner. Each point is one whole-circuit ngspice run
in the low range, with the resistor's body coefficient restored: the deck reads
build/kit/xhigh_po_tc.spice ahead of $SIGNOFF_HEADER, since ngspice keeps a subcircuit's first definition.
The first run starts from a 10 us supply ramp and measures after 2 ms. Each later run resumes from the
node voltages at the end of the last run (wrnodev, then .ic with uic), so the oscillator is already
running and only the loop's settling to the new code or temperature is simulated: 0.4 ms, then 10
periods are measured. A whole-circuit point costs minutes, so the code comes from two probe codes
(search.interpolate_tc, 9 runs at most) rather than a bisection (search_tc, up to 17).
Prints `name = number` lines; exits 1 on any failure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from search import SearchError, interpolate_tc  # noqa: E402

KIT_TC = ROOT / "build" / "kit" / "xhigh_po_tc.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
F_LINE = re.compile(r"^f_hz\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|measure.*failed", re.I | re.M)

DECK = """* DRATO drift point: TC {code}, FT {ft}, {temp} C
.include "{kit}"
.include "{header}"
.temp {temp}
.include "{netlist}"
.include "{root}/cells/drato_top.spice"
.include "{kit_cells}"
.include "{root}/benches/drive.inc"
{start}
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc={code} ft={ft}
xrange vdd 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xdut vdd 0 range tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 clk drato_top
xload clk vddl 0 drato_clk_load
.save v(clk)
.tran 0.2u {stop} 0 0.2u {uic}
.meas tran t1 when v(clk)=0.9 rise=1 td={settle}
.meas tran t2 when v(clk)=0.9 rise=11 td={settle}
.meas tran f_hz param='10/(t2-t1)'
.control
run
wrnodev nodes.ic
.endc
.end
"""

RAMP = """vdd vdd 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})"""
RESUME = """vdd vdd 0 {vdd}
vload vddl 0 {vdd}
.include "{state}"
"""


class RunError(RuntimeError):
    pass


def frequency(log_text):
    """The f_hz that the deck printed; RunError on an ngspice error, a failed measure or no value."""
    if bad := ERROR.search(log_text):
        raise RunError(f"ngspice: {bad.group(0).strip()}")
    found = F_LINE.findall(log_text)
    if len(found) != 1:
        raise RunError(f"expected one f_hz line, found {len(found)}")
    value = float(found[0])
    if not value > 0:
        raise RunError(f"f_hz = {value} is not a frequency")
    return value


def deck_text(code, temp, ft, env, state=None):
    """The deck of one point: from a supply ramp, or resumed from the node voltages in the file state."""
    start = RESUME.format(vdd="{vdd}", state=state) if state else RAMP
    return DECK.format(code=code, ft=ft, temp=f"{temp:g}", kit=KIT_TC, header=env["SIGNOFF_HEADER"],
                       netlist=env["SIGNOFF_NETLIST"], root=ROOT, kit_cells=KIT_CELLS, start=start, uic="uic" if state else "",
                       settle="0.4m" if state else "2m", stop="0.9m" if state else "2.6m")


def simulate(folder, code, temp, ft, env, state=None):
    deck = deck_text(code, temp, ft, env, state)
    run = folder / f"tc{code:02d}_t{temp:g}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (run / "run.log").write_text(text)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} at TC {code}, {temp:g} C; see {run}/run.log")
    try:
        return frequency(text), run / "nodes.ic"
    except RunError as error:
        raise RunError(f"{error} at TC {code}, {temp:g} C; see {run}/run.log") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ft", type=int, default=25, help="FT code during the search (default 25)")
    args = parser.parse_args(argv)
    env = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set: signoff runs this bench", file=sys.stderr)
        return 1
    if not KIT_CELLS.exists():
        print(f"error: the kit's cells {KIT_CELLS} are missing", file=sys.stderr)
        return 1
    if not KIT_TC.exists():
        print(f"error: {KIT_TC} is missing: run make kit first", file=sys.stderr)
        return 1
    folder = Path(env["SIGNOFF_DIR"])

    states = {}

    def measure(code, temp):
        state = states.get(temp) or next(iter(states.values()), None)
        value, states[temp] = simulate(folder, code, temp, args.ft, env, state)
        print(f"point TC {code} at {temp:g} C: {value:.6f} Hz" + " (resumed)" * bool(state), flush=True)
        return value

    try:
        result = interpolate_tc(measure)
    except (RunError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if result.railed is not None:
        print(f"error: the TC code railed at code {result.railed} (D = F(0) - F(70) at the probes: {result.d})", file=sys.stderr)
        return 1
    for temp, value in result.drift_points:
        print(f"f_{temp:g}c_khz = {value / 1e3:.6f}".replace(".5c", "p5c"))
    print(f"tc_code = {result.code}")
    print(f"runs = {result.calls}")
    print(f"drift_ppm_c = {result.drift_ppm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
