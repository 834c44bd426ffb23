#!/usr/bin/env python3
"""Real-number model parameters from block runs

Runs the blocks of eq. 7 at one corner through signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each in a
folder of its own with one ngspice thread:
  ring     the ring alone (benches/ring_alone.sp) at 0, 27 and 70 C, both ranges: VRING, I and Ceq near
           32 and 128 kHz
  offset   the OTA's offset at every TC code (benches/offset.sp) at 0, 27 and 70 C, the high range at the
           corner's temperature, and the low range at 1.62 and 1.98 V there
  string   R at FT 0 and at each FT bit alone (benches/string.sp), both ranges, 0, 27 and 70 C
  settle   the loop's time constant after a one-LSB FT step (benches/settle.sp)
and writes the parameter file that model/drato_model.sv reads.

Usage (from a command bench, which sets the SIGNOFF_ variables):
  python3 tools/model_params.py OUT.params
"""
import argparse
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from eq7 import Eq7Error, read_offset  # noqa: E402

KIT_TC = ROOT / "build" / "kit" / "xhigh_po_tc.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCHES = ROOT / "benches"
# block runs kept by their inputs' key, for the other bench at the same corner (run_deck)
CACHE = ROOT / "build" / "blockcache"
TEMPS = (0.0, 27.0, 70.0)
LINE_VDD = (1.62, 1.98)
DEFAULT_TC = 16
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ParamError(RuntimeError):
    pass


# Decks

def command_deck(deck, env, temp, params=None, replace=None):
    """A plain bench deck as a command bench's deck: the kit's resistor with its body coefficient first,
    then signoff's header and cells at the temperature asked for, the project's includes made absolute and
    the cells' own includes dropped (signoff's netlist holds them); params override the deck's, and each
    line of replace must stand in the deck once."""
    text = (BENCHES / deck).read_text()
    for old, new in (replace or {}).items():
        if text.count(old) != 1:
            raise ParamError(f"benches/{deck} does not hold '{old}' once")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.include\s+\.\./cells/\S+\n", "", body)
    body = re.sub(r"(?m)^\.include\s+drive\.inc$", f'.include "{BENCHES / "drive.inc"}"', body)
    head = [f'.include "{KIT_TC}"', f'.include "{env["SIGNOFF_HEADER"]}"', f".temp {temp:g}",
            f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{KIT_CELLS}"']
    tail = [f".param {name}={value}" for name, value in (params or {}).items()]
    # the last .param and .temp stand; the control lines go ahead of .control
    body = body.replace("\n.control\n", "\n" + "\n".join([*tail, ".control"]) + "\n", 1)
    return "\n".join([title, *head, body])


def deck_key(text, may_fail=()):
    """A key for a block run's inputs: the deck with each included file's path replaced by a hash of its
    text less its comment lines, the measures it may fail, and the ngspice binary. Two benches at one
    corner (model, cal) give the same key for the same block: signoff writes the same header and netlist
    for each, but for the netlist's first line, a comment that names the bench."""
    def content(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise ParamError(f"the block deck includes {path}, which is missing")
        lines = [line for line in path.read_text(errors="replace").splitlines() if not line.lstrip().startswith("*")]
        digest = hashlib.sha256("\n".join(lines).encode()).hexdigest()
        return f".include sha256:{digest}"

    keyed = re.sub(r'(?m)^\.include\s+"([^"]+)"', content, text)
    binary = shutil.which("ngspice")
    if binary is None:
        raise ParamError("ngspice is not on PATH")
    stat = Path(binary).stat()
    return hashlib.sha256("\n".join([keyed, ",".join(may_fail), binary, str(stat.st_size), str(stat.st_mtime_ns)]).encode()).hexdigest()


def run_deck(folder, name, text, may_fail=(), cache=CACHE):
    """Run one deck in batch mode in its own folder; the log's text, or ParamError on any ngspice error but
    the failed measures named in may_fail (a search's first point may be too slow for its window).

    A run whose inputs (deck_key) match one already made in this checkout reuses that run's log, and a
    bench that asks while the other runs waits for it: the model and calibration benches need the same
    blocks at each corner. Only a run that passed is kept; the reuse is printed with the run it took."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    key = deck_key(text, may_fail)
    cache.mkdir(parents=True, exist_ok=True)
    kept = cache / f"{key}.log"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file():
            output = kept.read_text(errors="replace")
            (run / "run.log").write_text(output)
            origin = (cache / f"{key}.from").read_text().strip() if (cache / f"{key}.from").is_file() else "?"
            print(f"block run {name}: done (the same inputs' run reused: {origin})", flush=True)
            return output
        with open(run / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
        output = (run / "run.log").read_text(errors="replace")
        allowed = re.compile(rf"^Error: measure\s+({'|'.join(may_fail)})\s", re.M) if may_fail else None
        checked = allowed.sub("", output) if allowed else output
        if done.returncode != 0 or (bad := ERROR.search(checked)):
            why = f"exit {done.returncode}" if done.returncode else bad.group(0).strip()
            raise ParamError(f"ngspice: {why} in the block run {name}; see {run}/run.log")
        (cache / f"{key}.from").write_text(f"{run}\n")
        temporary = cache / f"{key}.log.part"
        temporary.write_text(output)
        temporary.replace(kept)
    print(f"block run {name}: done", flush=True)
    return output


# Readers

def read_ring_points(text):
    """{range: {temp: [(vring, i_a, ceq_f), ...]}} from the ring bench's `ring`/`ringh` lines."""
    pattern = re.compile(rf"^(ringh?) t=({NUMBER}) vring=({NUMBER}) f_khz=({NUMBER}) i_na=({NUMBER}) ceq_pf=({NUMBER})\s*$", re.M)
    points = {}
    for kind, temp, vring, f_khz, i_na, ceq_pf in pattern.findall(text):
        rng = 1 if kind == "ringh" else 0
        point = (float(vring), float(i_na) * 1e-9, float(ceq_pf) * 1e-12, float(f_khz) * 1e3)
        if not all(math.isfinite(x) and x > 0 for x in point):
            raise ParamError(f"ring point {point} is not a VRING, current, charge and frequency")
        points.setdefault(rng, {}).setdefault(float(temp), []).append(point)
    garbled = [line for line in text.splitlines() if re.match(r"ringh? t=", line) and not pattern.match(line)]
    if garbled:
        raise ParamError(f"garbled ring line: {garbled[0]}")
    return points


def ring_triple(points, target_hz, spacing=0.005):
    """Three points sorted by VRING for the model's piecewise-linear ln I and ln Ceq: the point nearest the
    target frequency and the nearest at least `spacing` (V) below and above it. The search's last points
    lie within a fraction of a mV of each other, and a slope between them would be noise. Where one side
    has no point, the other side's gives the line, and its midpoint stands in as the third point."""
    nearest = min(points, key=lambda p: abs(math.log(p[3] / target_hz)))
    below = [p for p in points if p[0] <= nearest[0] - spacing]
    above = [p for p in points if p[0] >= nearest[0] + spacing]
    chosen = [nearest] + ([max(below)] if below else []) + ([min(above)] if above else [])
    if len(chosen) == 1:
        raise ParamError(f"the ring run has no point {spacing * 1e3:g} mV or more from VRING {nearest[0]:.4f} V")
    if len(chosen) == 2:
        (va, ia, ca, fa), (vb, ib, cb, fb) = chosen
        chosen.append((0.5 * (va + vb), math.sqrt(ia * ib), math.sqrt(ca * cb), math.sqrt(fa * fb)))
    return sorted(chosen)


def read_strings(text):
    """{(temp, range, code): R in ohms} from the string bench's lines."""
    pattern = re.compile(rf"^string t=({NUMBER}) range=(\d) code=(\d+) r_ohm=({NUMBER})\s*$", re.M)
    table = {(float(t), int(r), int(c)): float(value) for t, r, c, value in pattern.findall(text)}
    if len(table) != len(TEMPS) * 2 * 7:
        raise ParamError(f"the string run gave {len(table)} resistances, not {len(TEMPS) * 2 * 7}")
    if not all(math.isfinite(value) and 1e6 < value < 1e9 for value in table.values()):
        raise ParamError("a string resistance is outside 1 MOhm to 1 GOhm: a false working point")
    return table


def read_value(text, name):
    """The number printed as `name = number` (the last one)."""
    found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.M)
    if not found:
        raise ParamError(f"no {name} in the block run's log")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ParamError(f"{name} is not a number")
    return value


# Fits

def quadratic_tc(temps, values, tnom=25.0):
    """(value at tnom, tc1, tc2) of the quadratic through three (temp, value) points."""
    (t0, t1, t2), (y0, y1, y2) = temps, values

    def at(t):
        return (y0 * (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2)) + y1 * (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2))
                + y2 * (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1)))
    nominal = at(tnom)
    # y = nominal (1 + tc1 d + tc2 d^2): the second difference gives tc2, the slope at tnom tc1
    h = 1.0
    slope = (at(tnom + h) - at(tnom - h)) / (2 * h)
    curve = (at(tnom + h) - 2 * nominal + at(tnom - h)) / (2 * h * h)
    return nominal, slope / nominal, curve / nominal


def segments(strings, rng):
    """[(R25, tc1, tc2)] of the six FT segments (bit 0 first) and the fixed part, in one range."""
    rows = []
    for code in (1, 2, 4, 8, 16, 32, 0):
        values = []
        for temp in TEMPS:
            r = strings[(temp, rng, code)]
            values.append(r if code == 0 else r - strings[(temp, rng, 0)])
        if min(values) <= 0:
            raise ParamError(f"the FT segment of code {code} adds no resistance in range {rng}")
        rows.append(quadratic_tc(TEMPS, values))
    return rows


# Parameters

# the offset bench gives each code 500 us, enough at its own corners; at ss, 70 C (a temperature the
# model needs and the corner's own run never sees) the servo's last swing was 27.9 uV over a code's
# last 100 us, over the bench's 20 uV check, so the model's runs give each code 750 us
OFFSET_SLOW = {"let tcode = 500u": "let tcode = 750u"}


def block_runs(folder, env, workers=3):
    """Run every block at the corner of env; return their logs by name."""
    corner_temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    for path, why in ((KIT_TC, "the restored resistor model: run make kit"), (KIT_CELLS, "the kit's cells")):
        if not path.exists():
            raise ParamError(f"{path} is missing ({why})")
    jobs = {}
    for temp in TEMPS:
        # each search starts a little above VRING's typical level at its temperature (about 0.7 V at
        # 0 C falling 2 mV/K): a start that is too fast costs one secant step, one too slow a longer window
        start = 0.72 - 0.002 * temp
        jobs[f"ring_t{temp:g}"] = command_deck("ring_alone.sp", env, temp, replace={
            "set temps = ( 0 27 35 70 )": f"set temps = ( {temp:g} )", "set extras = 1": "set extras = 0",
            "      set vv = 0.62\n      set vb = 0.68\n": f"      set vv = {start:.3f}\n      set vb = {start + 0.06:.3f}\n"})
        jobs[f"offset_t{temp:g}"] = command_deck("offset.sp", env, temp, replace=OFFSET_SLOW)
    jobs["offset_high"] = command_deck("offset.sp", env, corner_temp, {"rng": 1}, replace=OFFSET_SLOW)
    for level in LINE_VDD:
        jobs[f"offset_vdd{level:g}"] = command_deck("offset.sp", env, corner_temp, {"vdd": level}, replace=OFFSET_SLOW)
    jobs["settle"] = command_deck("settle.sp", env, corner_temp)
    # the string runs at the loop's VRES, which the offset run at the corner's temperature gives first
    first = {name: jobs.pop(name) for name in [f"offset_t{corner_temp:g}"] if name in jobs}
    logs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text, ("ta", "tb") if name.startswith("ring") else ())
                   for name, text in {**first, **jobs}.items()}
        if first:
            logs.update({name: futures[name].result() for name in first})
            vres = read_value(logs[f"offset_t{corner_temp:g}"], "vres_op")
        else:
            vres = 0.32
        futures["string"] = pool.submit(run_deck, folder, "string", command_deck("string.sp", env, corner_temp, {"vr": f"{vres:.4f}"}))
        for name, future in futures.items():
            logs[name] = future.result()
    return logs


def build(logs, env):
    """The parameter file's text from the block runs' logs."""
    corner_temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    out = [f"# DRATO model parameters, corner {env.get('SIGNOFF_CORNER', '?')}: written by tools/model_params.py "
           f"from block runs (ring, offset, string, settle); units V, A, F, ohm, s, C",
           f"temps {TEMPS[0]:g} {TEMPS[1]:g} {TEMPS[2]:g}", f"vdd_ref {vdd:g}"]

    # ring: VRING, Ceq and I near each range's frequency
    for k, temp in enumerate(TEMPS):
        points = read_ring_points(logs[f"ring_t{temp:g}"])
        for rng, target in ((0, 32e3), (1, 128e3)):
            if temp not in points.get(rng, {}):
                raise ParamError(f"the ring run at {temp:g} C has no points in range {rng}")
            for i, (vring, i_a, ceq, _) in enumerate(ring_triple(points[rng][temp], target)):
                out.append(f"ring {rng} {k} {i} {vring:.6f} {ceq:.6e} {i_a:.6e}")

    # string: fixed part (index 6) and segments, R25 with tc1 and tc2 fitted through 0, 27 and 70 C
    strings = read_strings(logs["string"])
    for rng in (0, 1):
        for seg, (r25, tc1, tc2) in enumerate(segments(strings, rng)):
            out.append(f"segment {rng} {seg} {r25:.6e} {tc1:.6e} {tc2:.6e}")

    # offset at every code and temperature; the high range's and the supply's terms at the default code
    tables = {}
    for k, temp in enumerate(TEMPS):
        try:
            tables[temp] = read_offset(logs[f"offset_t{temp:g}"])
        except Eq7Error as error:
            raise ParamError(f"offset run at {temp:g} C: {error}") from None
        out += [f"vos {k} {code} {vos:.6e}" for code, vos in enumerate(tables[temp])]
    base = read_value(logs[f"offset_t{corner_temp:g}"], "vos_loop_mv")
    high = read_value(logs["offset_high"], "vos_loop_mv")
    low_vdd, high_vdd = (read_value(logs[f"offset_vdd{level:g}"], "vos_loop_mv") for level in LINE_VDD)
    out.append(f"vos_high {(high - base) * 1e-3:.6e}")
    out.append(f"vos_line {(high_vdd - low_vdd) * 1e-3 / (LINE_VDD[1] - LINE_VDD[0]):.6e}")

    tau = read_value(logs["settle"], "tau_s")
    if not 1e-6 < tau < 5e-3:
        raise ParamError(f"the loop's time constant {tau:g} s is outside 1 us to 5 ms")
    out.append(f"tau_s {tau:.6e}")
    out.append("end")
    return "\n".join(out) + "\n"


def make(out_path, env, workers=3):
    folder = Path(env["SIGNOFF_DIR"]) / "blocks"
    text = build(block_runs(folder, env, workers), env)
    Path(out_path).write_text(text)
    print(f"model parameters: {out_path}", flush=True)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("out", help="parameter file to write")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    env = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD") if not env.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set: signoff runs this", file=sys.stderr)
        return 1
    try:
        make(args.out, env, args.workers)
    except (ParamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
