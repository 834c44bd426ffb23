#!/usr/bin/env python3
"""Logic benches: the calibration controller's bench around the model, and its reset test

Compiles rtl/drato_cal.sv with each bench in Icarus (iverilog -g2012) and runs it with vvp in its own
folder ($SIGNOFF_DIR if set, else build/rtl), the model on its typical corner's parameters
(tests/cases/model_tt.params):
  rtl/tb_drato_cal.sv        self-checking bench with the model: prints `failures = N` last
  rtl/tb_drato_cal_reset.sv  reset test: prints `unknown_outputs = N`
Prints both figures; exits 1 when a bench fails to compile or run, or prints no figure or a garbled one.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "drato_cal.sv"
MODEL = ROOT / "model" / "drato_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

# bench top, its sources after the controller, its figure, whether it needs the model's parameters
BENCHES = (
    ("tb_drato_cal", [MODEL, ROOT / "rtl" / "tb_drato_cal.sv"], "failures", True),
    ("tb_drato_cal_reset", [ROOT / "rtl" / "tb_drato_cal_reset.sv"], "unknown_outputs", False),
)


class RtlError(RuntimeError):
    pass


def read_figure(text, name):
    """The count that a bench printed as `name = N`, once; a line that starts with the name but does not
    read as a count, a second one, or none fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise RtlError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise RtlError(f"'{name}' printed {len(lines)} times")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise RtlError(f"garbled figure line '{lines[0]}'")
    return int(found.group(1))


def read_bench(text):
    """failures from the bench's log; each failed check printed one FAIL line."""
    failures = read_figure(text, "failures")
    printed = len(re.findall(r"^FAIL\b", text, re.M))
    if printed != failures:
        raise RtlError(f"the bench counts {failures} failures but printed {printed} FAIL lines")
    return failures


def read_output(text, figure):
    if re.search(r"^(FATAL|ERROR)\b|\bsyntax error\b", text, re.M):
        raise RtlError("the simulator reported an error")
    return read_bench(text) if figure == "failures" else read_figure(text, figure)


def run_bench(folder, top, sources, figure, params):
    """Compile and run one bench in folder; its figure."""
    vvp = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), str(CONTROLLER), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        log.write_text(done.stdout + done.stderr)
        raise RtlError(f"{top} does not compile: {(done.stdout + done.stderr).strip()}")
    args = [f"+drato_params={params}"] if params else []
    done = subprocess.run(["vvp", "-n", str(vvp), *args], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise RtlError(f"{top} exited {done.returncode}; see {log}")
    try:
        value = read_output(text, figure)
    except RtlError as error:
        raise RtlError(f"{top}: {error}; see {log}") from None
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", default=str(PARAMS), help="the model's parameter file")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    params = Path(args.params).resolve()
    try:
        if not params.is_file():
            raise RtlError(f"the model's parameter file {params} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        figures = [(figure, run_bench(folder, top, sources, figure, params if uses_params else None))
                   for top, sources, figure, uses_params in BENCHES]
    except (RtlError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
