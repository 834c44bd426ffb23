#!/usr/bin/env python3
"""Model bench: the real-number model against the whole circuit, both ranges, default codes

Run by signoff as a command bench, once for each corner. The block runs (tools/model_params.py) give the
model's parameters; model/drato_model.sv then runs in Icarus at the corner's supply and temperature, and
the whole circuit runs on transistors at the same corner and codes, in the low range from a supply ramp
until two 10-period windows agree within 100 ppm, then in the high range from there until two 20-period
windows do (tools/drift.py's simulate). Prints `name = number`
lines; exits 1 on any failure.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from drift import RunError, simulate  # noqa: E402
from model_params import NUMBER, ParamError, block_runs, build  # noqa: E402

MODEL = ROOT / "model" / "drato_model.sv"
MODEL_TB = ROOT / "model" / "tb_drato_model.sv"
DEFAULT_TC, DEFAULT_FT = 16, 25


class ModelError(RuntimeError):
    pass


def compile_model(folder, sources, top):
    """Icarus build of the model with a bench; the executable's path."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(out), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog: {done.stdout}{done.stderr}".strip())
    return out


def model_frequency(vvp, params, folder, **conditions):
    """F (Hz) of the model at the conditions (range, tc, ft, vdd, temp), and its log line."""
    args = [f"+{name}={value}" for name, value in conditions.items()]
    done = subprocess.run(["vvp", "-n", str(vvp), f"+drato_params={params}", *args], cwd=folder,
                          capture_output=True, text=True)
    found = re.findall(rf"^f_model_hz = ({NUMBER})$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise ModelError(f"the model run {conditions} failed: {done.stdout}{done.stderr}".strip())
    line = next(line for line in done.stdout.splitlines() if line.startswith("model "))
    return float(found[0]), line


def whole_circuit(folder, temp, env):
    """Settled points of the whole circuit at the default codes: {False: low range, True: high range}."""
    low = simulate(folder, DEFAULT_TC, DEFAULT_FT, temp, env)
    return {False: low, True: simulate(folder, DEFAULT_TC, DEFAULT_FT, temp, env, low.state, True)}


def error_pct(model_hz, transistor_hz):
    return 100.0 * (model_hz / transistor_hz - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once for the blocks")
    args = parser.parse_args(argv)
    env = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD") if not env.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set: signoff runs this bench", file=sys.stderr)
        return 1
    folder = Path(env["SIGNOFF_DIR"])
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    try:
        # transistor runs beside the block runs: the low range from a supply ramp, then the high range
        # from the low range's settled state
        with ThreadPoolExecutor(max_workers=1) as pool:
            run = pool.submit(whole_circuit, folder / "whole", temp, env)
            params = folder / "drato_model.params"
            params.write_text(build(block_runs(folder / "blocks", env, args.workers), env))
            transistors = run.result()
        vvp = compile_model(folder / "model", [MODEL, MODEL_TB], "tb_drato_model")
        errors = {}
        for high, name in ((False, "low"), (True, "high")):
            f_model, line = model_frequency(vvp, params, folder / "model", range=int(high), tc=DEFAULT_TC,
                                            ft=DEFAULT_FT, vdd=f"{vdd:g}", temp=f"{temp:g}")
            f_tr = transistors[high].f_hz
            errors[name] = error_pct(f_model, f_tr)
            print(line)
            print(f"f_{name}_model_khz = {f_model / 1e3:.5f}")
            print(f"f_{name}_transistor_khz = {f_tr / 1e3:.5f}")
            print(f"err_{name}_pct = {errors[name]:.4f}")
    except (RunError, ParamError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f_err_pct = {max(abs(e) for e in errors.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
