#!/usr/bin/env python3
"""Stand-in for `ngspice -i deck.sp` in the drift bench's tests: an oscillator with a known law, driven as
the bench drives ngspice, by commands on stdin (stop when time gt T, run, resume, delete all, wrdata,
wrnodev, echo ... > FILE, quit).

F = 32 kHz * 1.05 * R(25) / R(FT) * (1 + SLOPE (TC - BEST) (T - 35) 1e-6 + CURV (T - 35)^2 1e-6),
with R(FT) of the string's netlist, BEST moved by BEST_FT codes an FT code from FT 25 and F scaled by
(1 - TC_GAIN (TC - 16)) (both 0 unless set: a TC code that also moves F, and a best code that moves
with FT, as in the circuit), and a settling error of SETTLE_PPM that decays with a 0.15 ms time
constant from the start of every run. MODE=wander makes F rise by 30 ppm a period, so that no two
10-period windows agree within 100 ppm; MODE=crash exits at the first run; MODE=short stops the run at
half its first halt with ngspice's time-step error, MODE=halfway there without a word. MODE=false_once
writes a node at 1e9 V (the kit resistor's false state) in the first run of each point's folder, and
MODE=false_always in every run.
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.environ["DRATO_TOOLS"])
from drift import STRING, string_resistance  # noqa: E402

deck = Path(sys.argv[-1]).read_text()
tc = int(re.search(r"drato_bench tc=(\d+)", deck)[1])
ft = int(re.search(r"ft=(\d+)", deck)[1])
temp = float(re.search(r"^\.temp (\S+)", deck, re.M)[1])
limit = float(re.search(r"^\.tran \S+ (\S+)m", deck, re.M)[1]) * 1e-3
best, slope, curv = (float(os.environ[k]) for k in ("FAKE_BEST", "FAKE_SLOPE", "FAKE_CURV"))
settle = float(os.environ.get("FAKE_SETTLE_PPM", "2000"))
mode = os.environ.get("FAKE_MODE", "")
text = STRING.read_text()
f_final = 32e3 * 1.05 * string_resistance(25, text) / string_resistance(ft, text)
best += float(os.environ.get("FAKE_BEST_FT", "0")) * (ft - 25)
f_final *= 1 - float(os.environ.get("FAKE_TC_GAIN", "0")) * (tc - 16)
f_final *= 1 + 1e-6 * (slope * (tc - best) * (temp - 35) + curv * (temp - 35) ** 2)

rows, t, k = [], 0.0, 0
while t < limit:
    f = f_final * (1 + settle * 1e-6 * math.exp(-t / 0.15e-3))
    if mode == "wander":
        f *= 1 + 30e-6 * k
    period = 1 / f
    for frac, value in ((0.0, 0.0), (0.499, 0.0), (0.5, 1.8), (0.999, 1.8)):
        rows.append((t + frac * period, value))
    t, k = t + period, k + 1

halt, now = None, 0.0
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[:4] == ["stop", "when", "time", "gt"]:
        halt = float(words[4])
    elif words == ["delete", "all"]:
        halt = None
    elif words[0] in ("run", "resume"):
        if mode == "crash":
            sys.exit(1)
        end = min(halt if halt is not None else limit, limit)
        if mode in ("short", "halfway"):
            if mode == "short":
                print("doAnalyses: TRAN:  Timestep too small; time = 1e-4, timestep = 1e-20: trouble with node")
            end = end / 2
        now = max(now, end)
    elif words[0] == "wrdata":
        kept = [(t, v) for t, v in rows if t < now] + [(now, [v for t, v in rows if t < now][-1])]
        Path(words[1]).write_text("".join(f"{t:.12e} {v:g}\n" for t, v in kept))
    elif words[0] == "wrnodev":
        marker = Path("fake_false_state_seen")
        false = mode == "false_always" or (mode == "false_once" and not marker.exists())
        Path(words[1]).write_text(".ic v(xbench.xdut.vring)=0.5\n"
                                  + (".ic v(xbench.xdut.xres.l4a) = -9.7e+09\n" if false and now > 0 else ""))
        if false and words[1] == "check.ic":
            marker.write_text("1\n")
    elif words[0] == "echo" and ">" in words:
        Path(words[-1]).write_text(" ".join(words[1:words.index(">")]) + "\n")
    elif words[0] == "quit":
        break
    print(f"fake ngspice: {line.strip()}", flush=True)
