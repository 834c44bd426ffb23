#!/usr/bin/env python3
"""Restart bench's figures from its wrdata file (time, v(clk), v(drop)).

restart_ms: from the release of the forced dropout to the start of the first period of the run that stays
within 1% of the final period (the mean over the last --end-ms). f_before_khz and f_after_khz: the mean
frequency over --end-ms before the dropout and at the end; shift_pct: their difference.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import waves  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--threshold", type=float, default=0.9)
    ap.add_argument("--end-ms", type=float, default=0.3)
    ap.add_argument("--tol", type=float, default=0.01)
    args = ap.parse_args(argv)
    try:
        t, (clk, drop) = waves.read_wrdata(args.file, nsignals=2)
        up = waves.rising_crossings(t, drop, args.threshold)
        down = waves.falling_crossings(t, drop, args.threshold)
        if len(up) != 1 or len(down) != 1 or not down[0] > up[0]:
            raise waves.WaveError(f"DROP must rise once and fall once: {len(up)} rising, {len(down)} falling")
        t_drop, t_release, t_end = up[0], down[0], t[-1]
        c = waves.rising_crossings(t, clk, args.threshold)
        w = args.end_ms * 1e-3
        p_before = waves.mean_period(c, t_drop - w, t_drop)
        p_final = waves.mean_period(c, t_end - w, t_end)
        start = waves.startup_time(c, 0.0, t_drop, p_before, args.tol)
        restart = waves.settling_time(c, t_release, t_end, p_final, args.tol)
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"start_ms = {start * 1e3:.6g}")
    print(f"restart_ms = {restart * 1e3:.6g}")
    print(f"f_before_khz = {1e-3 / p_before:.6g}")
    print(f"f_after_khz = {1e-3 / p_final:.6g}")
    print(f"shift_pct = {100 * (p_before / p_final - 1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
