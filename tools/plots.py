#!/usr/bin/env python3
"""The datasheet's plots, from a ring-alone log (make ring), an osc bench waveform (make sim), and the
drift and line benches' logs of a signoff run (one CORNER=LOG a corner).

    python3 tools/plots.py ring RUN_LOG OUT.png      F and charge per cycle over VRING at each temperature
    python3 tools/plots.py startup OSC_TXT OUT.png   period by period frequency from the supply ramp on
    python3 tools/plots.py trim OUT.png CORNER=DRIFT_LOG ...    F over temperature at the trimmed codes
    python3 tools/plots.py supply OUT.png CORNER=LINE_LOG ...   F at 1.62 and 1.98 V, both ranges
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


DRIFT_TEMPS = (("0", 0.0), ("17p5", 17.5), ("35", 35.0), ("52p5", 52.5), ("70", 70.0))


def figure(text, name):
    """The last `name = number` of a log; ValueError if there is none."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise ValueError(f"no {name} in the log")
    return float(found[-1])


def corner_logs(pairs):
    """[(corner, text)] from CORNER=LOG arguments; ValueError on a malformed one."""
    logs = []
    for pair in pairs:
        corner, sep, path = pair.partition("=")
        if not sep or not corner or not path:
            raise ValueError(f"give CORNER=LOG, not {pair}")
        logs.append((corner, Path(path).read_text()))
    if not logs:
        raise ValueError("no CORNER=LOG given")
    return logs


def trim_points(text):
    """[(temp, F in kHz)] at the drift bench's five temperatures, with its codes and box drift."""
    points = [(temp, figure(text, f"f_{tag}c_khz")) for tag, temp in DRIFT_TEMPS]
    return points, int(figure(text, "tc_code")), int(figure(text, "ft_code")), figure(text, "drift_ppm_c")


def plot_trim(out, pairs):
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for corner, text in corner_logs(pairs):
        points, tc, ft, drift = trim_points(text)
        temps, f = zip(*points)
        mean = sum(f) / len(f)
        ax.plot(temps, [(x / mean - 1) * 1e6 for x in f], "o-", label=f"{corner}: TC {tc}, FT {ft}, {drift:.0f} ppm/C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("low-range F from its mean (ppm)")
    ax.legend(fontsize=7)
    ax.set_title("Trimmed at each corner, extracted core (drift bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_supply(out, pairs):
    fig, (low_ax, high_ax) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for corner, text in corner_logs(pairs):
        for ax, prefix, line in ((low_ax, "f", "line_ppm_v"), (high_ax, "f_high", "line_high_ppm_v")):
            low, high = figure(text, f"{prefix}_162_khz"), figure(text, f"{prefix}_198_khz")
            mean = (low + high) / 2
            ax.plot([1.62, 1.98], [(low / mean - 1) * 1e6, (high / mean - 1) * 1e6], "o-",
                    label=f"{corner}: {mean:.2f} kHz, {figure(text, line):.0f} ppm/V")
    for ax, name in ((low_ax, "low range"), (high_ax, "high range")):
        ax.set_xlabel("VDD (V)")
        ax.legend(fontsize=7)
        ax.set_title(f"{name}, default codes", fontsize=9)
    low_ax.set_ylabel("F from its mean (ppm)")
    fig.suptitle("Supply, extracted core (line bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    plots = {"ring": plot_ring, "startup": plot_startup}
    if len(argv) >= 2 and argv[0] in ("trim", "supply"):
        try:
            (plot_trim if argv[0] == "trim" else plot_supply)(argv[1], argv[2:])
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {argv[1]}")
        return 0
    if len(argv) != 3 or argv[0] not in plots:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        plots[argv[0]](argv[1], argv[2])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
