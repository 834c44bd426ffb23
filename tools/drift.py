#!/usr/bin/env python3
"""Drift bench: trim FT, choose TC from F(0 C) - F(70 C), trim FT again, then box drift at five temperatures

Run by signoff as a command bench, once for each corner. Each point is one whole-circuit ngspice run of
benches/drift.sp in the low range, with the resistor's body coefficient restored (build/kit). The first
run starts from a supply ramp; every later one resumes from the node voltages that an earlier point
left at the nearest temperature, so only the settling to its code or temperature is simulated. A point
counts once two consecutive 10-period windows agree within 100 ppm; a run that has not settled goes on
from its own end state, at most twice. The points of a stage run in parallel, one thread each.

Trim order, at the trim temperature 27 C:
  1. F at the default codes from the ramp; FT from F and the string's R(FT) (F is taken as 1/R).
  2. D = F(0 C) - F(70 C) at two probe TC codes; the code where D crosses zero (search.crossing_code).
  3. The chosen code at 0, 27 and 70 C; a neighbour whose D is nearer zero by the probes' slope is
     run too, and the code with the smaller |D| is kept.
  4. FT again from F at 27 C, with its two neighbours: the one nearest 32 kHz is the final FT.
  5. The final pair at 0, 17.5, 35, 52.5 and 70 C: the box drift.
Prints `name = number` lines; exits 1 on any failure.
"""
import argparse
import math
import os
import re
import subprocess
import sys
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
RAMP_MS, RESUME_MS, MORE_MS = 2.6, 1.6, 1.0
RAMP_SKIP_MS, RESUME_SKIP_MS = 1.4, 0.1
EXTRA_RUNS = 2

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
    state: Path


def deck_text(tc, ft, temp, stop_ms, env, state=None):
    fields = {
        "KIT_TC": KIT_TC, "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "KIT_CELLS": KIT_CELLS, "TEMP": f"{temp:g}", "TC": tc, "FT": ft, "STOP": f"{stop_ms:g}m",
        "SUPPLY": RESUME.format(state=state) if state else RAMP, "UIC": "uic" if state else "",
    }
    text = DECK.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    if left := re.search(r"@[A-Z_]+@", text):
        raise RunError(f"unfilled field {left.group(0)} in {DECK}")
    return text


def run_once(run, tc, ft, temp, stop_ms, env, state):
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(deck_text(tc, ft, temp, stop_ms, env, state))
    for old in ("clk.txt", "nodes.ic"):
        (run / old).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (run / "run.log").write_text(text)
    if done.returncode != 0 or (bad := ERROR.search(text)):
        why = f"exit {done.returncode}" if done.returncode else bad.group(0).strip()
        raise RunError(f"ngspice: {why} at TC {tc}, FT {ft}, {temp:g} C; see {run}/run.log")
    try:
        t, (clk,) = read_wrdata(run / "clk.txt", 1)
        rises = rising_crossings(t, clk, 0.9)
    except WaveError as error:
        raise RunError(f"{error} at TC {tc}, FT {ft}, {temp:g} C") from None
    if not (run / "nodes.ic").exists():
        raise RunError(f"no end state written at TC {tc}, FT {ft}, {temp:g} C")
    return rises


def simulate(folder, tc, ft, temp, env, state=None):
    """A settled point, resumed from state (a nodes.ic) or from a supply ramp."""
    name = f"tc{tc:02d}_ft{ft:02d}_t{temp:g}"
    elapsed = 0.0
    stop, skip = (RESUME_MS, RESUME_SKIP_MS) if state else (RAMP_MS, RAMP_SKIP_MS)
    for extra in range(EXTRA_RUNS + 1):
        run = folder / (name if extra == 0 else f"{name}_more{extra}")
        rises = run_once(run, tc, ft, temp, stop, env, state)
        try:
            f_hz, t_settled = settled_frequency(rises, after=skip * 1e-3)
            return Point(tc, ft, temp, f_hz, elapsed + t_settled * 1e3, run / "nodes.ic")
        except WaveError:
            elapsed += stop
            state, stop, skip = run / "nodes.ic", MORE_MS, 0.0
    raise RunError(f"not settled within 100 ppm after {elapsed:g} ms at TC {tc}, FT {ft}, {temp:g} C")


# The bench

class Bench:
    def __init__(self, folder, env, workers):
        self.folder, self.env, self.workers = folder, env, workers
        self.points = {}

    def nearest_state(self, temp):
        done = list(self.points.values())
        return min(done, key=lambda p: abs(p.temp - temp)).state if done else None

    def stage(self, wanted):
        """Run the (tc, ft, temp) points not run yet, in parallel; return every point asked for."""
        todo = [key for key in dict.fromkeys(wanted) if key not in self.points]
        starts = {key: self.nearest_state(key[2]) for key in todo}
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {key: pool.submit(simulate, self.folder, *key, self.env, starts[key]) for key in todo}
            for key, future in futures.items():
                self.points[key] = point = future.result()
                print(f"point TC {point.tc} FT {point.ft} at {point.temp:g} C: {point.f_hz:.3f} Hz, "
                      f"settled after {point.settle_ms:.2f} ms" + " (resumed)" * bool(starts[key]), flush=True)
        return [self.points[key] for key in wanted]

    def d(self, tc, ft):
        return self.points[(tc, ft, COLD)].f_hz - self.points[(tc, ft, HOT)].f_hz


def choose_ft(bench, tc, ft_guess):
    """FT nearest 32 kHz at the trim temperature among ft_guess and its neighbours, run in parallel."""
    codes = [c for c in (ft_guess - 1, ft_guess, ft_guess + 1) if 0 <= c <= 63]
    points = bench.stage([(tc, c, TRIM_TEMP) for c in codes])
    return min(points, key=lambda p: abs(p.f_hz - TARGET_HZ)).ft


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tc", type=int, default=10, help="default TC code (the first run's)")
    parser.add_argument("--ft", type=int, default=25, help="default FT code (the first run's)")
    parser.add_argument("--probes", type=int, nargs=2, default=(6, 14), help="the two probe TC codes")
    parser.add_argument("--law", default="log",
                        help="D against the code: log (linear in ln(1 + code)), linear, or balanced:BASE "
                             "(a two-sided array of BASE units a side and 31 switched)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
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
        # first FT from the default codes
        (first,) = bench.stage([(args.tc, args.ft, TRIM_TEMP)])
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

        # FT again at the chosen TC, then the box at the final pair
        ft_guess = ft_for(bench.points[(code, ft, TRIM_TEMP)].f_hz, ft, text)
        ft_final = choose_ft(bench, code, ft_guess)
        points = bench.stage([(code, ft_final, t) for t in DRIFT_TEMPS])
    except (RunError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    drift = box_drift_ppm([(p.temp, p.f_hz) for p in points])
    for p in points:
        print(f"f_{p.temp:g}c_khz = {p.f_hz / 1e3:.6f}".replace(".5c", "p5c"))
        print(f"settle_{p.temp:g}c_ms = {p.settle_ms:.3f}".replace(".5c", "p5c"))
    print(f"f_trim_khz = {bench.points[(code, ft_final, TRIM_TEMP)].f_hz / 1e3:.6f}")
    print(f"tc_code = {code}")
    print(f"ft_code = {ft_final}")
    print(f"runs = {len(bench.points)}")
    print(f"drift_ppm_c = {drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
