#!/usr/bin/env python3
"""The datasheet's plots, from a ring-alone log (make ring) and an osc bench waveform (make sim).

    python3 tools/plots.py ring RUN_LOG OUT.png      F and charge per cycle over VRING at each temperature
    python3 tools/plots.py startup OSC_TXT OUT.png   period by period frequency from the supply ramp on
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

RING = re.compile(r"^ring t=(\S+) vring=(\S+) f_khz=(\S+) i_na=(\S+) ceq_pf=(\S+)\s*$", re.M)


def ring_points(text):
    """{temperature: [(vring, f_khz, ceq_pf)]} from the ring bench's echo lines; ValueError if none."""
    found = {}
    for temp, vring, f_khz, _, ceq in RING.findall(text):
        found.setdefault(float(temp), []).append((float(vring), float(f_khz), float(ceq)))
    if not found:
        raise ValueError("no 'ring t=... vring=... f_khz=... i_na=... ceq_pf=...' line with numbers")
    return found


def plot_ring(log, out):
    points = ring_points(Path(log).read_text())
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.2), sharex=True)
    for temp, rows in sorted(points.items()):
        vring, f_khz, ceq = zip(*sorted(rows))
        top.semilogy(vring, f_khz, "o-", label=f"{temp:g} C")
        bottom.plot(vring, ceq, "o-", label=f"{temp:g} C")
    top.axhline(32, color="grey", lw=0.8, ls="--")
    top.set_ylabel("low-range frequency (kHz)")
    bottom.set_ylabel("charge per cycle / VRING (pF)")
    bottom.set_xlabel("VRING (V)")
    top.legend()
    top.set_title("Ring alone, tt, schematic (make ring)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_startup(osc_txt, out):
    t, (clk, rng) = waves.read_wrdata(osc_txt, nsignals=2)
    starts, p = waves.periods(waves.rising_crossings(t, clk, 0.9))
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot((starts + p) * 1e3, 1e-3 / p, ".", ms=2)
    for edge in waves.control_edges(t, rng, 0.9):
        ax.axvline(edge * 1e3, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("time from the start of the supply ramp (ms)")
    ax.set_ylabel("CLK frequency, period by period (kHz)")
    ax.set_title("Whole oscillator, tt, 1 ms ramp, RANGE up and back (make sim)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("ring", "startup"):
        print(__doc__, file=sys.stderr)
        return 1
    try:
        (plot_ring if argv[0] == "ring" else plot_startup)(argv[1], argv[2])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
