#!/usr/bin/env python3
"""Stand-in for `ngspice -b deck.sp` in the drift bench's tests: an oscillator with a known law.

F = 32 kHz * 1.05 * R(25) / R(FT) * (1 + SLOPE (TC - BEST) (T - 35) 1e-6 + CURV (T - 35)^2 1e-6),
with R(FT) of the string's netlist, and a settling error of SETTLE_PPM that decays with a 0.15 ms time
constant from the start of every run. Writes clk.txt (wrdata pairs) and nodes.ic; MODE=wander makes
F rise by 30 ppm a period, so that no two 10-period windows agree within 100 ppm.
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
stop = float(re.search(r"^\.tran \S+ (\S+)m", deck, re.M)[1]) * 1e-3
best, slope, curv = (float(os.environ[k]) for k in ("FAKE_BEST", "FAKE_SLOPE", "FAKE_CURV"))
settle = float(os.environ.get("FAKE_SETTLE_PPM", "2000"))
text = STRING.read_text()
f_final = 32e3 * 1.05 * string_resistance(25, text) / string_resistance(ft, text)
f_final *= 1 + 1e-6 * (slope * (tc - best) * (temp - 35) + curv * (temp - 35) ** 2)

rows, t, k = [], 0.0, 0
while t < stop:
    f = f_final * (1 + settle * 1e-6 * math.exp(-t / 0.15e-3))
    if os.environ.get("FAKE_MODE") == "wander":
        f *= 1 + 30e-6 * k
    period = 1 / f
    for frac, value in ((0.0, 0.0), (0.499, 0.0), (0.5, 1.8), (0.999, 1.8)):
        rows.append(f"{t + frac * period:.12e} {value:g}")
    t, k = t + period, k + 1
Path("clk.txt").write_text("\n".join(rows) + "\n")
Path("nodes.ic").write_text(".ic v(xbench.xdut.vring)=0.5\n")
print("fake ngspice: done")
