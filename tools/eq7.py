#!/usr/bin/env python3
"""Design calculation: eq. 7 of the reference paper from block runs

    F = (1 - Vos/VRING) / (R * Ceq)

The loop holds VRING = VRES + Vos and one current I = VRES / R in both branches. The ring alone gives
I_ring(VRING, T) and F_ring(VRING, T) at a few VRING and temperatures, so at each temperature VRING is
the root of I_ring(VRING, T) = (VRING - Vos) / R(T), and F = F_ring(VRING, T) = I / (Ceq * VRING).
R(T) carries the kit's body coefficient of res_xhigh_po (tc1 as its expression of sheet resistance,
tc2, tnom 25 C). Vos(TC, T) comes from the offset bench's tables: PTAT from one temperature, or
interpolated through several.

With --trim-khz, R is trimmed for each code as the drift bench trims FT: the string's R at 25 C is
the one that puts F(27 C) on the target (a continuous FT), --r-mohm being only the search's start.

Usage:
  python3 tools/eq7.py --ring RING_LOG --offset OFFSET_LOG@27 [--offset LOG@70 ...] --r-mohm 49.7 [--res high]
                       [--trim-khz 32]
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import box_drift_ppm  # noqa: E402

KELVIN = 273.15
TNOM = 25.0
TC2 = 2.7e-6
SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
COLD, HOT = 0.0, 70.0
DRIFT_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)


class Eq7Error(ValueError):
    pass


# Resistor

def tc1(sheet_ohm):
    """The kit's body tc1 of res_xhigh_po at a sheet resistance, per K."""
    return -1.47e-3 - 5e-7 * sheet_ohm


def resistance(r_nom, temp, sheet_ohm=SHEET["typical"]):
    """R at temp (C) from its value r_nom at TNOM, with the kit's body tc1 and tc2."""
    dt = temp - TNOM
    return r_nom * (1 + tc1(sheet_ohm) * dt + TC2 * dt * dt)


def lagrange(xs, ys, x):
    """The polynomial through the points (xs, ys), at x."""
    total = 0.0
    for i, xi in enumerate(xs):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * ys[i]
    return total


# Ring

@dataclass
class RingPoint:
    temp: float
    vring: float
    f_hz: float
    i_a: float


class Ring:
    """I_ring and F_ring of the ring alone, interpolated: ln I and ln F piecewise linear in VRING
    (extended by the end segments), then Lagrange in temperature over the temperatures run."""

    def __init__(self, points):
        self.table = {}
        for p in points:
            if not (p.f_hz > 0 and p.i_a > 0 and math.isfinite(p.vring)):
                raise Eq7Error(f"ring point at {p.temp} C, {p.vring} V is not a frequency and current")
            self.table.setdefault(float(p.temp), []).append(p)
        if len(self.table) < 2:
            raise Eq7Error("the ring table needs two temperatures or more")
        for temp, rows in self.table.items():
            rows.sort(key=lambda p: p.vring)
            if len(rows) < 2 or len({p.vring for p in rows}) != len(rows):
                raise Eq7Error(f"the ring table needs two distinct VRING points at {temp} C")
        # VRING points may differ between temperatures (a search at each): each temperature's own
        # points are extended along VRING by their end segments over the span of all of them
        self.vmin = min(rows[0].vring for rows in self.table.values())
        self.vmax = max(rows[-1].vring for rows in self.table.values())

    @staticmethod
    def _along_v(rows, vring, attr):
        for a, b in zip(rows, rows[1:]):
            if vring <= b.vring or b is rows[-1]:
                ya, yb = math.log(getattr(a, attr)), math.log(getattr(b, attr))
                return ya + (yb - ya) * (vring - a.vring) / (b.vring - a.vring)
        raise AssertionError

    def _log(self, vring, temp, attr):
        temps = sorted(self.table)
        return lagrange(temps, [self._along_v(self.table[t], vring, attr) for t in temps], temp)

    def current(self, vring, temp):
        return math.exp(self._log(vring, temp, "i_a"))

    def frequency(self, vring, temp):
        return math.exp(self._log(vring, temp, "f_hz"))


def read_ring(text):
    """Ring points from the ring bench's lines `ring t=T vring=V f_khz=F i_na=I ...`."""
    pattern = re.compile(r"ring t=(\S+) vring=(\S+) f_khz=(\S+) i_na=(\S+)")
    # low-range lines only: the high range's start with "ringh"
    points = []
    for line in text.splitlines():
        if not line.startswith("ring t="):
            continue
        found = pattern.match(line)
        try:
            temp, vring, f_khz, i_na = map(float, found.groups())
        except (AttributeError, ValueError):
            raise Eq7Error(f"garbled ring line: {line}") from None
        points.append(RingPoint(temp, vring, f_khz * 1e3, i_na * 1e-9))
    if not points:
        raise Eq7Error("no ring lines found")
    return Ring(points)


def read_offset(text):
    """Vos in volts at codes 0..31 from the offset bench's printed table: `vos` in volts (first cut) or
    `vos_mv` in millivolts, with or without the step column beside it."""
    block = re.search(r"Index\s+(vos|vos_mv)\b[^\n]*\n-+\n((?:\d+\s+\S+[^\n]*\n)+)", text)
    if not block:
        raise Eq7Error("no vos table found")
    scale = 1e-3 if block.group(1) == "vos_mv" else 1.0
    rows = [line.split() for line in block.group(2).splitlines() if line.strip()]
    try:
        index = [int(row[0]) for row in rows]
        vos = [float(row[1]) * scale for row in rows]
    except (ValueError, IndexError):
        raise Eq7Error("garbled vos table") from None
    if index != list(range(len(rows))) or len(vos) != 32:
        raise Eq7Error(f"the vos table must hold codes 0 to 31, found {len(vos)} rows")
    return vos


# Loop

def vos_at(vos_ref, temp, temp_ref):
    """A PTAT offset, known at temp_ref, at temp."""
    return vos_ref * (temp + KELVIN) / (temp_ref + KELVIN)


class Offset:
    """Vos of one code against temperature: PTAT from one offset run, or Lagrange through several."""

    def __init__(self, by_temp):
        if not by_temp:
            raise Eq7Error("an offset needs one temperature or more")
        self.by_temp = dict(sorted(by_temp.items()))

    def __call__(self, temp):
        temps = list(self.by_temp)
        if len(temps) == 1:
            return vos_at(self.by_temp[temps[0]], temp, temps[0])
        return lagrange(temps, list(self.by_temp.values()), temp)


def bisect(fn, lo, hi, steps):
    """The root of fn between lo and hi, whose values must differ in sign there."""
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if fn(lo) * fn(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def operating_point(ring, r_ohm, vos, temp, steps=60, reach=0.03):
    """(VRING, F) where the ring draws the string's current (VRING - Vos) / R. The ring's table is
    extrapolated by at most reach (V) beyond its VRING points."""
    def error(v):
        return ring.current(v, temp) - (v - vos) / r_ohm

    lo, hi = ring.vmin - reach, ring.vmax + reach
    if error(lo) * error(hi) > 0:
        raise Eq7Error(f"no working point in VRING {lo}..{hi} V at {temp} C, Vos {vos * 1e3:.1f} mV, R {r_ohm / 1e6:.2f} MOhm")
    v = bisect(error, lo, hi, steps)
    return v, ring.frequency(v, temp)


@dataclass
class Prediction:
    code: float
    points: list            # (temp, F, VRING)
    drift_ppm: float
    d_hz: float             # F(COLD) - F(HOT)


def predict(ring, r_nom, offset, sheet_ohm, code, temps=DRIFT_TEMPS):
    """F and VRING at temps for one offset (an Offset), and its box drift."""
    points = []
    for temp in temps:
        v, f = operating_point(ring, resistance(r_nom, temp, sheet_ohm), offset(temp), temp)
        points.append((temp, f, v))
    by_temp = {t: f for t, f, _ in points}
    d = by_temp.get(COLD, math.nan) - by_temp.get(HOT, math.nan)
    return Prediction(code, points, box_drift_ppm([(t, f) for t, f, _ in points]), d)


def trimmed_r(ring, r_start, offset, sheet_ohm, target_hz, temp=27.0, steps=60):
    """R at 25 C (ohm) that puts F(temp) on target_hz for one offset: F falls as R rises, so a bisection
    on ln R within a factor of 3 of r_start"""
    def error(log_r):
        _, f = operating_point(ring, resistance(math.exp(log_r), temp, sheet_ohm), offset(temp), temp)
        return math.log(f / target_hz)

    lo, hi = math.log(r_start / 3), math.log(r_start * 3)
    for _ in range(8):
        try:
            e_lo, e_hi = error(lo), error(hi)
            break
        except Eq7Error:
            # a working point off the ring table's end: narrow the search towards r_start
            lo, hi = 0.5 * (lo + math.log(r_start)), 0.5 * (hi + math.log(r_start))
    else:
        raise Eq7Error(f"no R near {r_start / 1e6:.2f} MOhm has a working point at {temp:g} C")
    if e_lo * e_hi > 0:
        raise Eq7Error(f"no R within {math.exp(lo) / 1e6:.2f}..{math.exp(hi) / 1e6:.2f} MOhm gives {target_hz:g} Hz at {temp:g} C")
    return math.exp(bisect(error, lo, hi, steps))


def offsets(tables):
    """One Offset a code from {temp: [Vos at codes 0..31]}."""
    sizes = {len(table) for table in tables.values()}
    if len(sizes) != 1:
        raise Eq7Error("the offset tables differ in length")
    return [Offset({temp: table[code] for temp, table in tables.items()}) for code in range(sizes.pop())]


def r_for(ring, r_nom, offset, sheet_ohm, target_hz):
    """The string's R at 25 C for one offset: r_nom, or trimmed to target_hz at 27 C where that is given"""
    return r_nom if target_hz is None else trimmed_r(ring, r_nom, offset, sheet_ohm, target_hz)


def best_code(ring, r_nom, codes, sheet_ohm, target_hz=None):
    """The code whose F(0) - F(70) is nearest zero, as the drift bench chooses it, with its prediction,
    and F(0) - F(70) at every code (NaN where the working point leaves the ring table). With target_hz,
    each code has its own trimmed R."""
    d, r = {}, {}
    for code, offset in enumerate(codes):
        try:
            r[code] = r_for(ring, r_nom, offset, sheet_ohm, target_hz)
            d[code] = predict(ring, r[code], offset, sheet_ohm, code, (COLD, HOT)).d_hz
        except Eq7Error:
            d[code] = math.nan
    reached = [c for c in d if math.isfinite(d[c])]
    if not reached:
        raise Eq7Error("no code has a working point at both 0 and 70 C inside the ring table")
    code = min(reached, key=lambda c: abs(d[c]))
    return predict(ring, r[code], codes[code], sheet_ohm, code), d, r[code]


def best_continuous(ring, r_nom, vos_lo, vos_hi, temp_ref, sheet_ohm, steps=50, target_hz=None):
    """(Vos at temp_ref, prediction) for the PTAT offset in vos_lo..vos_hi whose F(0) = F(70); None if none."""
    def d(vos):
        offset = Offset({temp_ref: vos})
        r = r_for(ring, r_nom, offset, sheet_ohm, target_hz)
        return predict(ring, r, offset, sheet_ohm, math.nan, (COLD, HOT)).d_hz

    lo, hi = vos_lo, vos_hi
    try:
        if d(lo) * d(hi) > 0:
            return None
    except Eq7Error:
        return None
    vos = bisect(d, lo, hi, steps)
    offset = Offset({temp_ref: vos})
    return vos, predict(ring, r_for(ring, r_nom, offset, sheet_ohm, target_hz), offset, sheet_ohm, math.nan)


def code_for(vos_table, vos):
    """The fractional code whose Vos in vos_table (codes 0..31, rising) is vos, linear between codes and
    extended by the end steps."""
    if not all(b > a for a, b in zip(vos_table, vos_table[1:])):
        raise Eq7Error("the offset table does not rise with the code")
    last = len(vos_table) - 1
    i = 0 if vos < vos_table[0] else min(max(c for c in range(last) if vos_table[c] <= vos), last - 1)
    return i + (vos - vos_table[i]) / (vos_table[i + 1] - vos_table[i])


def offset_between(codes, c):
    """The offset at a fractional code c: each temperature's Vos linear between the two codes."""
    i = min(max(int(math.floor(c)), 0), len(codes) - 2)
    a, b = codes[i].by_temp, codes[i + 1].by_temp
    return Offset({t: a[t] + (b[t] - a[t]) * (c - i) for t in a})


def best_fractional(ring, r_nom, codes, sheet_ohm, target_hz=None, steps=40):
    """(c, prediction) for the fractional code whose measured offset law gives F(0) = F(70); None if the
    crossing lies outside codes 0..31."""
    def d(c):
        offset = offset_between(codes, c)
        return predict(ring, r_for(ring, r_nom, offset, sheet_ohm, target_hz), offset, sheet_ohm, c, (COLD, HOT)).d_hz

    try:
        if d(0.0) * d(len(codes) - 1.0) > 0:
            return None
    except Eq7Error:
        return None
    c = bisect(d, 0.0, len(codes) - 1.0, steps)
    offset = offset_between(codes, c)
    return c, predict(ring, r_for(ring, r_nom, offset, sheet_ohm, target_hz), offset, sheet_ohm, c)


def ring_figures(ring, prediction):
    """The ring at a prediction's working points at 0, 35 and 70 C: beta = -d ln VRING/dT from 0 to 70 C,
    VRING's bow at 35 C against the mean of 0 and 70 C (mV, positive when VRING(35) lies below), Ceq =
    I / (F VRING), its slope d ln Ceq/dT and its bow (%), and Ceq VRING at 35 C (pC)."""
    by_temp = {t: (f, v) for t, f, v in prediction.points}
    if not all(t in by_temp for t in (COLD, 35.0, HOT)):
        raise Eq7Error("the prediction lacks one of 0, 35 and 70 C")
    ceq = {t: ring.current(v, t) / (f * v) for t, (f, v) in by_temp.items()}
    v0, v35, v70 = (by_temp[t][1] for t in (COLD, 35.0, HOT))
    c0, c35, c70 = (ceq[t] for t in (COLD, 35.0, HOT))
    return {
        "beta_per_k": -(math.log(v70) - math.log(v0)) / (HOT - COLD),
        "vring_bow_mv": ((v0 + v70) / 2 - v35) * 1e3,
        "ceq_slope_per_k": (math.log(c70) - math.log(c0)) / (HOT - COLD),
        "ceq_bow_pct": ((c0 + c70) / 2 - c35) / c35 * 100,
        "ceq_vring_pc": c35 * v35 * 1e12,
    }


def offset_bend_mv(offset):
    """Vos at 35 C against the line through its 0 and 70 C values, mV (positive above the line); NaN for
    an offset known at fewer than three temperatures."""
    if len(offset.by_temp) < 3:
        return math.nan
    return (offset(35.0) - (offset(COLD) + offset(HOT)) / 2) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ring", required=True, help="log of the ring-alone bench")
    parser.add_argument("--offset", required=True, action="append", metavar="LOG@TEMP",
                        help="log of the offset bench (one run, no mismatch) and its temperature; "
                             "one makes Vos PTAT, several are interpolated")
    parser.add_argument("--r-mohm", type=float, required=True,
                        help="string resistance at 25 C at the typical sheet resistance, MOhm (scaled for --res)")
    parser.add_argument("--res", choices=sorted(SHEET), default="typical", help="passive corner of the resistor")
    parser.add_argument("--code", type=int, help="a TC code to predict as well")
    parser.add_argument("--trim-khz", type=float,
                        help="trim R for each code so that F(27 C) is this (a continuous FT); --r-mohm starts the search")
    parser.add_argument("--measured-ppm", type=float,
                        help="the drift row's figure at this corner (whole circuit): the split's extraction share")
    args = parser.parse_args(argv)
    try:
        ring = read_ring(Path(args.ring).read_text())
        tables = {}
        for item in args.offset:
            path, sep, temp = item.rpartition("@")
            try:
                temp_c = float(temp) if sep else math.nan
            except ValueError:
                temp_c = math.nan
            if not math.isfinite(temp_c):
                raise Eq7Error(f"--offset {item}: give LOG@TEMP")
            try:
                tables[temp_c] = read_offset(Path(path).read_text())
            except Eq7Error as error:
                raise Eq7Error(f"--offset {path}: {error}") from None
        codes = offsets(tables)
        temp_ref = min(tables, key=lambda temp: abs(temp - 27.0))
        vos = tables[temp_ref]
        sheet = SHEET[args.res]
        r_nom = args.r_mohm * 1e6 * sheet / SHEET["typical"]
        print(f"eq7: ring VRING {ring.vmin}..{ring.vmax} V at {sorted(ring.table)} C; R {args.r_mohm} MOhm, {args.res}\n", flush=True)
        target = None if args.trim_khz is None else args.trim_khz * 1e3
        result, d, r_code = best_code(ring, r_nom, codes, sheet, target)
        for code in sorted(d):
            print(f"code {code:2d}: Vos {vos[code] * 1e3:7.2f} mV at {temp_ref:g} C, F(0) - F(70) = {d[code]:9.1f} Hz")
        for temp, f, v in result.points:
            print(f"f_{temp:g}c_hz = {f:.3f}   (VRING {v:.4f} V)")
        print(f"tc_code = {result.code}")
        print(f"r_25c_mohm = {r_code / 1e6:.3f}")
        print(f"drift_ppm_c = {result.drift_ppm:.2f}")
        if args.code is not None:
            r_other = r_for(ring, r_nom, codes[args.code], sheet, target)
            other = predict(ring, r_other, codes[args.code], sheet, args.code)
            print(f"code {args.code}: " + ", ".join(f"{f:.1f}" for _, f, _ in other.points)
                  + f" Hz at {', '.join(f'{t:g}' for t, _, _ in other.points)} C: drift {other.drift_ppm:.2f} ppm/C")
        ideal = best_continuous(ring, r_nom, min(vos), max(vos), temp_ref, sheet, target_hz=target)
        if ideal is None:
            print("continuous offset: none between codes 0 and 31 gives F(0) = F(70)")
        else:
            vos_ideal, prediction = ideal
            print(f"continuous PTAT offset {vos_ideal * 1e3:.2f} mV at {temp_ref:g} C: drift {prediction.drift_ppm:.2f} ppm/C")
            # the design calculation's split of the box (architecture, revision 3): the ring with a PTAT
            # offset; the offset's own temperature law at the fractional code that cancels the slope; the
            # whole code; the whole circuit, where its figure is given
            needed = code_for(vos, vos_ideal)
            print(f"needed_vos_mv = {vos_ideal * 1e3:.2f}")
            print(f"needed_code = {needed:.2f}")
            for name, value in ring_figures(ring, prediction).items():
                print(f"ring_{name} = {value:.6g}")
            print(f"split_ring_ppm_c = {prediction.drift_ppm:.2f}")
            law = best_fractional(ring, r_nom, codes, sheet, target)
            if law is None:
                print("measured offset law: no fractional code between 0 and 31 gives F(0) = F(70)")
            else:
                c_law, law_prediction = law
                landing = min(max(round(c_law), 0), 30)
                print(f"law_code = {c_law:.2f}")
                print(f"offset_bend_mv = {offset_bend_mv(offset_between(codes, c_law)):.3f}")
                print(f"tc_step_mv = {(vos[landing + 1] - vos[landing]) * 1e3:.3f}")
                print(f"split_bend_ppm_c = {law_prediction.drift_ppm - prediction.drift_ppm:.2f}")
                print(f"split_step_ppm_c = {result.drift_ppm - law_prediction.drift_ppm:.2f}")
            if args.measured_ppm is not None:
                print(f"split_extraction_ppm_c = {args.measured_ppm - result.drift_ppm:.2f}")
    except (OSError, Eq7Error) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
