#!/usr/bin/env python3
"""Calibration bench: the controller's RTL on the model, in the trim order FT, TC, FT

Run by signoff as a command bench, once for each corner. The block runs (tools/model_params.py) give the
model's parameters at the corner; rtl/tb_drato_trim.sv then runs the controller (rtl/drato_cal.sv) on the
model in Icarus from the default codes: FT by successive approximation at the corner's temperature, TC
from F(0 C) - F(70 C), FT again, TC checked at the final FT. The low-range error from 32 kHz at the final
codes is the model's figure. At the typical corner the final codes also run on transistors (the whole
circuit from a supply ramp until settled, tools/drift.py's simulate), beside the model's own error at
that code. Prints `name = number` lines; exits 1 on any failure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from drift import RunError, simulate  # noqa: E402
from model import MODEL, MODEL_TB, ModelError, compile_model, error_pct, model_frequency  # noqa: E402
from model_params import NUMBER, ParamError, block_runs, build  # noqa: E402

CONTROLLER = ROOT / "rtl" / "drato_cal.sv"
TRIM_TB = ROOT / "rtl" / "tb_drato_trim.sv"
TARGET_HZ = 32e3
F_REF_HZ = 1e6
PERIODS = 64
DEFAULT_TC, DEFAULT_FT = 16, 25
FIGURES = ("tc_final", "ft_final", "f_final_hz", "err_range", "err_timeout")


def read_trim(text):
    """The trim bench's closing figures, each printed once."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"the trim bench printed {name} {len(found)} times, not once")
        values[name] = float(found[0])
    for name in ("tc_final", "ft_final", "err_range", "err_timeout"):
        if values[name] != int(values[name]):
            raise ModelError(f"{name} = {values[name]} is not a whole number")
    if not (0 <= values["tc_final"] <= 31 and 0 <= values["ft_final"] <= 63 and values["f_final_hz"] > 0):
        raise ModelError(f"the trim bench's final codes or frequency are out of range: {values}")
    return values


def trim(folder, params, temp, vdd):
    """Run the trim sequence; its figures and its log."""
    vvp = compile_model(folder, [MODEL, CONTROLLER, TRIM_TB], "tb_drato_trim")
    args = [f"+drato_params={params}", f"+temp={temp:g}", f"+vdd={vdd:g}", f"+tc={DEFAULT_TC}", f"+ft={DEFAULT_FT}",
            f"+target={round(PERIODS * F_REF_HZ / TARGET_HZ)}"]
    done = subprocess.run(["vvp", "-n", str(vvp), *args], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise ModelError(f"the trim bench failed (exit {done.returncode}); see {folder}/trim.log")
    return read_trim(done.stdout), done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--transistors-at", default="tt", help="the corner whose final codes run on transistors")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once for the blocks")
    args = parser.parse_args(argv)
    env = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not env.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set: signoff runs this bench", file=sys.stderr)
        return 1
    for path in (CONTROLLER, TRIM_TB, MODEL, MODEL_TB):
        if not path.exists():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1
    folder = Path(env["SIGNOFF_DIR"])
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    try:
        params = folder / "drato_model.params"
        params.write_text(build(block_runs(folder / "blocks", env, args.workers), env))
        values, log = trim(folder / "trim", params, temp, vdd)
        print(log.rstrip())
        tc, ft = int(values["tc_final"]), int(values["ft_final"])
        f_model = values["f_final_hz"]
        print(f"f_model_khz = {f_model / 1e3:.5f}")
        print(f"f_err_pct = {abs(error_pct(f_model, TARGET_HZ)):.4f}")
        if env["SIGNOFF_CORNER"] == args.transistors_at:
            point = simulate(folder / "whole", tc, ft, temp, env)
            vvp = compile_model(folder / "model", [MODEL, MODEL_TB], "tb_drato_model")
            f_at_code, _ = model_frequency(vvp, params, folder / "model", range=0, tc=tc, ft=ft, vdd=f"{vdd:g}", temp=f"{temp:g}")
            print(f"f_transistor_khz = {point.f_hz / 1e3:.5f}")
            print(f"model_err_at_code_pct = {error_pct(f_at_code, point.f_hz):.4f}")
            print(f"f_err_transistor_pct = {abs(error_pct(point.f_hz, TARGET_HZ)):.4f}")
    except (RunError, ParamError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
