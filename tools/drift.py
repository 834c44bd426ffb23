#!/usr/bin/env python3
"""Drift bench: trim FT, choose TC from F(0 C) - F(70 C), trim FT again, then box drift at five temperatures

Run by signoff as a command bench, once for each corner. Each point is one whole-circuit ngspice run of
benches/drift.sp in the low range, with the resistor's body coefficient restored (build/kit). The first
run starts from a supply ramp; every later one resumes from the node voltages that an earlier point
left nearest in temperature, then in TC and FT code, so only the settling to its code or temperature is
simulated. A point counts once two consecutive 10-period windows agree within 100 ppm: ngspice runs
interactively, halting every LOOK_MS of simulated time, and the bench judges the clock so far and stops
the run at the first look where it has settled, or fails the point at RAMP_LIMIT_MS (RESUME_LIMIT_MS).
The points of a stage run in parallel, one thread each.

Trim order, at the trim temperature 27 C:
  1. F at the default codes from the ramp; FT from F and the string's R(FT) (F is taken as 1/R). A ramp at
     70 C runs beside it, whose end state the 70 C probes resume from.
  2. D = F(0 C) - F(70 C) at two probe TC codes; the code where D crosses zero (search.crossing_code).
  3. The chosen code at 0, 27 and 70 C; a neighbour whose D is nearer zero by the probes' slope is
     run too, and the code with the smaller |D| is kept.
  4. FT again from F at 27 C, with its two neighbours: the one nearest 32 kHz is the final FT. Then TC
     and its neighbour towards D = 0 at that FT (T-5): a neighbour nearer zero becomes the code and FT
     runs again; the log prints D at the final pair against one TC step there.
  5. The final pair at 0, 17.5, 35, 52.5 and 70 C: the box drift.
Prints `name = number` lines; exits 1 on any failure.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from search import LINEAR_LAW, LOG_LAW, SearchError, balanced_law, crossing_code  # noqa: E402
from waves import WaveError, box_drift_ppm, read_wrdata, rising_crossings, settled_frequency  # noqa: E402

KIT_TC = ROOT / "build" / "kit" / "xhigh_po_tc.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECK = ROOT / "benches" / "drift.sp"
STRING = ROOT / "cells" / "drato_res.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)

TARGET_HZ = 32e3
TRIM_TEMP = 27.0
COLD, HOT = 0.0, 70.0
DRIFT_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
# simulated time within which a point must settle, from a supply ramp and after a resume
RAMP_LIMIT_MS, RESUME_LIMIT_MS = 4.6, 3.6
# start-up and code or temperature steps that the settled windows must not begin in
RAMP_SKIP_MS, RESUME_SKIP_MS = 1.4, 0.1
# the clock is judged every LOOK_MS of simulated time (1.6 periods), from the skip and 20 periods on
LOOK_MS, FIRST_LOOK_MS = 0.05, 0.6
# A resume of ngspice's interactive run can land the string on a false state of the kit's res_xhigh_po,
# whose body turns negative at hundreds of volts: nodes at kV, the ring at several times its frequency
# (ff, 0 C, commit 53a94a4). No node of the circuit can lie this far beyond its supply, so every look
# checks all node voltages, and a run that crosses FALSE_STATE_V starts again from its start state with
# its looks shifted by LOOK_SHIFTS_MS, which moves the halts where the run resumes
FALSE_STATE_V = 5.0
LOOK_SHIFTS_MS = (0.0, 0.025, 0.0125)
POLL_S = 0.05   # how often the bench looks for ngspice's marker file

RAMP = "vdd vdd 0 pwl(0 0 10u {vdd})\nvload vddl 0 pwl(0 0 10u {vdd})"
RESUME = 'vdd vdd 0 {{vdd}}\nvload vddl 0 {{vdd}}\n.include "{state}"'


class RunError(RuntimeError):
    pass


# The string's resistance against its FT code

def string_resistance(ft, text):
    """R of drato_res in the low range at code ft, in ohms, from its netlist's res_xhigh_po lengths:
    7374.5 ohm/um of body past 0.0592 um, and 220 ohm of heads a resistor. A high FT bit puts the
    segments xuB and xlB* in the string; xuf and xlf* are always in."""
    def ohms(length):
        return 7374.5 * (length - 0.0592) + 220.0

    fixed, bits = 0.0, [0.0] * 6
    found = re.findall(r"^x(u|l)(\d|f)[abc]?\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\s+l=([\d.]+)", text, re.M | re.I)
    for _, which, length in found:
        if which == "f":
            fixed += ohms(float(length))
        else:
            bits[int(which)] += ohms(float(length))
    if not fixed or not all(bits):
        raise RunError("the string's netlist has no fixed part or lacks a segment of FT0..FT5")
    if not 0 <= ft <= 63:
        raise RunError(f"FT code {ft} outside 0..63")
    return fixed + sum(bits[b] for b in range(6) if ft >> b & 1)


def ft_for(f_hz, ft, text, target=TARGET_HZ):
    """The FT code whose R brings F, measured at code ft, nearest target, taking F as 1/R."""
    wanted = string_resistance(ft, text) * f_hz / target
    return min(range(64), key=lambda code: abs(string_resistance(code, text) - wanted))


# One point

@dataclass
class Point:
    tc: int
    ft: int
    temp: float
    f_hz: float
    settle_ms: float
    ran_ms: float
    state: Path


def deck_text(tc, ft, temp, stop_ms, env, state=None, high=False):
    fields = {
        "KIT_TC": KIT_TC, "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "KIT_CELLS": KIT_CELLS, "TEMP": f"{temp:g}", "TC": tc, "FT": ft, "STOP": f"{stop_ms:g}m",
        "SUPPLY": RESUME.format(state=state) if state else RAMP, "UIC": "uic" if state else "",
        "RANGE_IN": "0" if high else "vdd",
    }
    text = DECK.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    if left := re.search(r"@[A-Z_]+@", text):
        raise RunError(f"unfilled field {left.group(0)} in {DECK}")
    return text


def look_times(skip_ms, limit_ms, scale=1, shift_ms=0.0):
    """Simulated times (ms) at which the clock is judged: from the skip and 20 periods on (plus shift_ms),
    every LOOK_MS, and the limit last; the high range's periods are a quarter as long (scale 4)."""
    looks, k = [], 0
    while (t := round(skip_ms + (FIRST_LOOK_MS + shift_ms + k * LOOK_MS) / scale, 6)) < limit_ms:
        looks.append(t)
        k += 1
    return looks + [limit_ms]


class Ngspice:
    """One interactive ngspice on a deck, halted at simulated times the bench asks for. Commands go in on
    stdin; each batch ends by writing its number to look.txt, which the bench waits for."""

    def __init__(self, run, where):
        self.run, self.where, self.batch, self.idle = run, where, 0, False
        self.log = open(run / "run.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-i", "deck.sp"], cwd=run, stdin=subprocess.PIPE,
                                     stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.send("set noaskquit", "set nomoremode")

    def send(self, *commands):
        self.batch, self.idle = self.batch + 1, False
        (self.run / "look.txt").unlink(missing_ok=True)
        try:
            self.proc.stdin.write("\n".join([*commands, f"echo {self.batch} > look.txt"]) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        marker = self.run / "look.txt"
        while not (marker.exists() and marker.read_text().strip() == str(self.batch)):
            if self.proc.poll() is not None:
                self.fail(f"exit {self.proc.returncode}")
            time.sleep(POLL_S)
        self.idle = True
        self.check()

    def check(self):
        self.log.flush()
        if bad := ERROR.search((self.run / "run.log").read_text()):
            self.fail(bad.group(0).strip())

    def fail(self, why):
        self.close()
        raise RunError(f"ngspice: {why} at {self.where}; see {self.run}/run.log")

    def close(self):
        """Quit an ngspice that waits for a command; stop one that is still running (the bench is failing)."""
        if self.proc.poll() is None:
            try:
                if not self.idle:
                    raise BrokenPipeError
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                self.proc.kill()
            self.proc.wait()
        self.log.close()


class FalseState(RuntimeError):
    pass


def largest_node_v(path):
    """The largest |V| of a wrnodev file's node voltages; RunError if it holds none."""
    values = re.findall(r"^\.ic\s+v\([^)]*\)\s*=\s*(\S+)", path.read_text(), re.M)
    if not values:
        raise RunError(f"no node voltage in {path}")
    try:
        return max(abs(float(v)) for v in values)
    except ValueError as error:
        raise RunError(f"an unreadable node voltage in {path}: {error}") from None


def simulate(folder, tc, ft, temp, env, state=None, high=False):
    """A settled point, resumed from state (a nodes.ic) or from a supply ramp: the run halts at every
    look, the clock so far is judged, and the run ends at the first look where it has settled. A run
    that lands on a false state starts again with its looks shifted (FALSE_STATE_V)."""
    for n, shift in enumerate(LOOK_SHIFTS_MS):
        try:
            return simulate_once(folder, tc, ft, temp, env, state, high, shift)
        except FalseState as error:
            again = n + 1 < len(LOOK_SHIFTS_MS)
            print(f"{error}; " + ("starting again with its looks shifted" if again else "no start left"), flush=True)
    raise RunError(f"every start of TC {tc}, FT {ft}, {temp:g} C landed on a false state")


def simulate_once(folder, tc, ft, temp, env, state, high, shift_ms):
    name = f"tc{tc:02d}_ft{ft:02d}_t{temp:g}" + ("_high" if high else "")
    where = f"TC {tc}, FT {ft}, {temp:g} C" + (", high range" if high else "")
    limit, skip = (RESUME_LIMIT_MS, RESUME_SKIP_MS) if state else (RAMP_LIMIT_MS, RAMP_SKIP_MS)
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(deck_text(tc, ft, temp, limit, env, state, high))
    for old in ("clk.txt", "nodes.ic", "look.txt", "check.ic"):
        (run / old).unlink(missing_ok=True)
    spice = Ngspice(run, where)
    try:
        for i, look in enumerate(look_times(skip, limit, 4 if high else 1, shift_ms)):
            halt = [f"stop when time gt {look * 1e-3:.9e}"] if look < limit else []
            spice.send("delete all", *halt, "resume" if i else "run", "wrdata clk.txt v(clk)", "wrnodev check.ic")
            try:
                t, (clk,) = read_wrdata(run / "clk.txt", 1)
            except WaveError as error:
                spice.fail(str(error))
            if t[-1] < look * 1e-3 * (1 - 1e-6):
                spice.fail(f"the run stopped at {t[-1] * 1e3:.4g} ms, short of {look:g} ms")
            if (largest := largest_node_v(run / "check.ic")) > FALSE_STATE_V:
                raise FalseState(f"false state at {where}: a node at {largest:.3g} V by {look:g} ms")
            rises = rising_crossings(t, clk, 0.9)
            try:
                # ten periods low, twenty high (a 2 ms high-range run from a ramp costs minutes, so
                # the high range resumes from a settled low-range state and settles within 0.3 ms)
                f_hz, t_settled = settled_frequency(rises, periods=20 if high else 10, after=skip * 1e-3)
            except WaveError:
                continue
            spice.send("wrnodev nodes.ic")
            if not (run / "nodes.ic").exists():
                spice.fail("no end state written")
            return Point(tc, ft, temp, f_hz, t_settled * 1e3, t[-1] * 1e3, run / "nodes.ic")
    finally:
        spice.close()
    raise RunError(f"not settled within 100 ppm after {limit:g} ms at {where}")


# The bench

class Bench:
    def __init__(self, folder, env, workers):
        self.folder, self.env, self.workers = folder, env, workers
        self.points = {}

    def nearest_state(self, tc, ft, temp):
        """The end state of the point nearest in temperature, then in TC code, then in FT code (the earliest
        of a tie): at tt a temperature step of 27 K settles in 0.3-0.4 ms and one of 43 K in 0.7-0.9 ms, a
        TC step of a code in 0.26-0.30 ms, an FT step of one or two codes in 0.15-0.21 ms."""
        done = list(self.points.values())
        near = lambda p: (abs(p.temp - temp), abs(p.tc - tc), abs(p.ft - ft))  # noqa: E731
        return min(done, key=near).state if done else None

    def stage(self, wanted):
        """Run the (tc, ft, temp) points not run yet, in parallel; return every point asked for."""
        todo = [key for key in dict.fromkeys(wanted) if key not in self.points]
        starts = {key: self.nearest_state(*key) for key in todo}
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {key: pool.submit(simulate, self.folder, *key, self.env, starts[key]) for key in todo}
            for key, future in futures.items():
                self.points[key] = point = future.result()
                print(f"point TC {point.tc} FT {point.ft} at {point.temp:g} C: {point.f_hz:.3f} Hz, "
                      f"settled after {point.settle_ms:.2f} ms, ran {point.ran_ms:.2f} ms"
                      + (f" (resumed from {starts[key].parent.name})" if starts[key] else ""), flush=True)
        return [self.points[key] for key in wanted]

    def d(self, tc, ft):
        return self.points[(tc, ft, COLD)].f_hz - self.points[(tc, ft, HOT)].f_hz


def choose_ft(bench, tc, ft_guess):
    """FT nearest 32 kHz at the trim temperature among ft_guess and its neighbours, run in parallel."""
    codes = [c for c in (ft_guess - 1, ft_guess, ft_guess + 1) if 0 <= c <= 63]
    points = bench.stage([(tc, c, TRIM_TEMP) for c in codes])
    return min(points, key=lambda p: abs(p.f_hz - TARGET_HZ)).ft


def check_tc(bench, code, ft, slope, text, passes=2):
    """TC and its neighbour towards D = 0 at the final FT (T-5); where the neighbour's |D| is smaller it
    becomes the code and FT runs again from its F at the trim temperature, at most `passes` times.
    Returns (code, ft, D at the final pair, one TC step of D there); the log says whether D lies within
    half a step."""
    for _ in range(passes):
        bench.stage([(code, ft, COLD), (code, ft, HOT)])
        d_code = bench.d(code, ft)
        step = 1 if d_code * slope < 0 else -1
        neighbour = code + step
        if not 0 <= neighbour <= 31:
            print(f"TC check at FT {ft}: TC {code} is at its end, D {d_code:.1f} Hz", flush=True)
            return code, ft, d_code, math.nan
        bench.stage([(neighbour, ft, t) for t in (COLD, TRIM_TEMP, HOT)])
        d_next = bench.d(neighbour, ft)
        step_hz = abs(d_next - d_code)
        if abs(d_next) >= abs(d_code):
            print(f"TC check at FT {ft}: TC {code} kept, D {d_code:.1f} Hz; TC {neighbour}, D {d_next:.1f} Hz; "
                  f"{'within' if abs(d_code) <= step_hz / 2 else 'NOT within'} half a step", flush=True)
            return code, ft, d_code, step_hz
        print(f"TC check at FT {ft}: TC {neighbour} in place of {code}, D {d_next:.1f} Hz against {d_code:.1f}", flush=True)
        code = neighbour
        ft = choose_ft(bench, code, ft_for(bench.points[(code, ft, TRIM_TEMP)].f_hz, ft, text))
    bench.stage([(code, ft, COLD), (code, ft, HOT)])
    d_code = bench.d(code, ft)
    print(f"TC check: {passes} passes moved the code; TC {code}, FT {ft}, D {d_code:.1f} Hz", flush=True)
    return code, ft, d_code, math.nan


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tc", type=int, default=10, help="default TC code (the first run's)")
    parser.add_argument("--ft", type=int, default=25, help="default FT code (the first run's)")
    parser.add_argument("--probes", type=int, nargs=2, default=(6, 14), help="the two probe TC codes")
    parser.add_argument("--law", default="log",
                        help="D against the code: log (linear in ln(1 + code)), linear, or balanced:BASE "
                             "(a two-sided array of BASE units a side and 31 switched)")
    parser.add_argument("--workers", type=int, default=5, help="ngspice runs at once (a stage has at most five points)")
    args = parser.parse_args(argv)
    env = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set: signoff runs this bench", file=sys.stderr)
        return 1
    for path, why in ((KIT_CELLS, "the kit's cells"), (KIT_TC, "the restored resistor model: run make kit"),
                      (DECK, "the drift deck"), (STRING, "the string's netlist")):
        if not path.exists():
            print(f"error: {path} is missing ({why})", file=sys.stderr)
            return 1
    text = STRING.read_text()
    if args.law in ("log", "linear"):
        law = LOG_LAW if args.law == "log" else LINEAR_LAW
    elif args.law.startswith("balanced:") and args.law[9:].isdigit():
        law = balanced_law(int(args.law[9:]))
    else:
        print(f"error: unknown law {args.law}", file=sys.stderr)
        return 1
    bench = Bench(Path(env["SIGNOFF_DIR"]), env, args.workers)
    try:
        # first FT from the default codes; a second ramp at 70 C runs beside the first only to give the hot
        # probes a state at their temperature (from 27 C they take 0.7-0.9 ms to settle)
        first, _ = bench.stage([(args.tc, args.ft, TRIM_TEMP), (args.tc, args.ft, HOT)])
        ft = ft_for(first.f_hz, args.ft, text)
        print(f"FT from {first.f_hz:.1f} Hz at FT {args.ft}: {ft}", flush=True)

        # TC from two probes, then the chosen code and, where the probes' slope says so, a neighbour
        lo_code, hi_code = sorted(args.probes)
        bench.stage([(c, ft, t) for c in (lo_code, hi_code) for t in (COLD, HOT)])
        d = {c: bench.d(c, ft) for c in (lo_code, hi_code)}
        code, railed = crossing_code(d, law)
        if railed is not None:
            print(f"error: the TC code railed at code {railed} (F(0) - F(70) at the probes: {d})", file=sys.stderr)
            return 1
        slope = (d[hi_code] - d[lo_code]) / (law[0](hi_code) - law[0](lo_code))
        tried = set()
        while code not in tried and len(tried) < 3:
            tried.add(code)
            bench.stage([(code, ft, t) for t in (COLD, TRIM_TEMP, HOT)])
            d[code] = bench.d(code, ft)
            step = (law[0](code + 1) - law[0](code)) if code < 31 else math.inf
            if abs(d[code]) > abs(slope) * step / 2:
                code = min(max(code + (1 if d[code] * slope < 0 else -1), 0), 31)
        code = min(tried, key=lambda c: abs(d[c]))
        print(f"TC {code}: F(0) - F(70) = {d[code]:.1f} Hz", flush=True)

        # FT again at the chosen TC; then TC and its neighbour towards D = 0 at the final FT, and FT again
        # if the neighbour is nearer zero (one FT LSB moves D by about 20 Hz, so this settles in a pass)
        ft_guess = ft_for(bench.points[(code, ft, TRIM_TEMP)].f_hz, ft, text)
        ft_final = choose_ft(bench, code, ft_guess)
        code, ft_final, d_final, step_hz = check_tc(bench, code, ft_final, slope, text)
        points = bench.stage([(code, ft_final, t) for t in DRIFT_TEMPS])
    except (RunError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    drift = box_drift_ppm([(p.temp, p.f_hz) for p in points])
    for p in points:
        print(f"f_{p.temp:g}c_khz = {p.f_hz / 1e3:.6f}".replace(".5c", "p5c"))
        print(f"settle_{p.temp:g}c_ms = {p.settle_ms:.3f}".replace(".5c", "p5c"))
    print(f"f_trim_khz = {bench.points[(code, ft_final, TRIM_TEMP)].f_hz / 1e3:.6f}")
    print(f"d_final_hz = {d_final:.1f}")
    print(f"tc_step_hz = {step_hz:.1f}")
    print(f"tc_code = {code}")
    print(f"ft_code = {ft_final}")
    print(f"runs = {len(bench.points)}")
    print(f"simulated_ms = {sum(p.ran_ms for p in bench.points.values()):.2f}")
    print(f"drift_ppm_c = {drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
