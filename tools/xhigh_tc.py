#!/usr/bin/env python3
"""xhigh_po body temperature coefficient for ngspice.

ngspice ignores the tc1/tc2 of a `.model` on a behavioural resistor, and the body of
sky130_fd_pr__res_xhigh_po is one (its value depends on v(t1,t2)). This script reads the kit's
subcircuit and writes a copy whose body expression is multiplied by

    1 + TC1*(temper - TNOM) + TC2*(temper - TNOM)**2

with TC1, TC2 and TNOM taken from the kit's `.model resbody` card: TC1 stays the kit's expression of
the corner's sheet resistance, so one generated file serves every passive corner. The heads and the
mismatch term are left as the kit has them.

ngspice keeps the first definition of a subcircuit, but a first definition that holds `.param`
lines breaks when the kit defines the same name again ("formal but actual params"). So the copy is
named sky130_fd_pr__res_xhigh_po__tc, and the file defines sky130_fd_pr__res_xhigh_po as a
one-line shim onto it, which has no `.param` lines and wins over the kit's definition. A deck reads
the generated file before the kit's models; the kit's wrappers (sky130_fd_pr__res_xhigh_po_0p35 ...)
then reach the copy.

Usage: python3 tools/xhigh_tc.py [--kit FILE] [--out FILE]
"""
import argparse
import os
import re
import sys
from pathlib import Path

KIT_NAME = "sky130_fd_pr__res_xhigh_po"
COPY_NAME = KIT_NAME + "__tc"
DEFAULT_OUT = "build/kit/xhigh_po_tc.spice"


class KitError(Exception):
    pass


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root, "sky130A/libs.tech/combined/continuous/models_resistors.spice")


def cards(lines):
    """Group lines into cards: (first line index, last line index, text joined without '+')."""
    out = []
    for i, line in enumerate(lines):
        s = line.strip()
        if s.startswith("+") and out:
            first, _, text = out[-1]
            out[-1] = (first, i, text + " " + s[1:].strip())
        elif s and not s.startswith("*"):
            out.append((i, i, s))
    return out


def strip_braces(value, what):
    value = value.strip()
    if value.startswith("{"):
        if not value.endswith("}"):
            raise KitError(f"{what} has an unbalanced brace: {value}")
        value = value[1:-1].strip()
    if not value:
        raise KitError(f"{what} is empty")
    return value


def model_card(cards_, name):
    """tc1, tc2 and tnom of `.model NAME r ...`, as expression strings."""
    found = [text for _, _, text in cards_ if re.match(rf"\.model\s+{name}\s+r\b", text, re.I)]
    if len(found) != 1:
        raise KitError(f"expected one '.model {name} r' card in the subcircuit, found {len(found)}")
    body = re.sub(rf"^\.model\s+{name}\s+r\b", "", found[0], flags=re.I)
    params = {}
    for m in re.finditer(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)", body):
        params[m[1].lower()] = m[2]
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in params]
    if missing:
        raise KitError(f"'.model {name}' lacks {', '.join(missing)}")
    return {key: strip_braces(params[key], f"{name} {key}") for key in ("tc1", "tc2", "tnom")}


def check_expression(expr, what):
    depth = 0
    for ch in expr:
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if depth < 0:
            break
    if depth != 0 or "{" in expr or "}" in expr:
        raise KitError(f"{what} has unbalanced brackets: {expr[:80]}")


def generate(kit_text, kit_path):
    """The generated file's text from the kit file's text."""
    lines = kit_text.split("\n")
    start = [i for i, s in enumerate(lines) if re.match(rf"\s*\.subckt\s+{KIT_NAME}\s", s + " ", re.I)]
    if len(start) != 1:
        raise KitError(f"expected one '.subckt {KIT_NAME}' in {kit_path}, found {len(start)}")
    end = next((i for i in range(start[0] + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise KitError(f"'.subckt {KIT_NAME}' has no .ends in {kit_path}")
    if re.match(r"\s*\.ends\s+(\S+)", lines[end]) and lines[end].split()[1].lower() != KIT_NAME:
        raise KitError(f"'.subckt {KIT_NAME}' ends with '{lines[end].strip()}'")
    sub = lines[start[0]:end + 1]
    sub_cards = cards(sub)

    # Header parameters, passed through by the shim.
    header = sub_cards[0][2]
    params = re.findall(r"(\w+)\s*=\s*([^\s=]+)", header)
    ports = re.sub(r"\w+\s*=\s*[^\s=]+", "", header).split()[2:]
    if ports != ["r0", "r1", "sub"] or not params:
        raise KitError(f"unexpected header of '.subckt {KIT_NAME}': {header}")

    tc = model_card(sub_cards, "resbody")
    for key, value in tc.items():
        check_expression(value, f"resbody {key}")

    # The body resistor: rbody t1 t2 resbody r = {EXPR}
    body = [(a, b, t) for a, b, t in sub_cards if re.match(r"rbody\s", t, re.I)]
    if len(body) != 1:
        raise KitError(f"expected one 'rbody' resistor in '.subckt {KIT_NAME}', found {len(body)}")
    first, last, text = body[0]
    m = re.fullmatch(r"rbody\s+(\w+)\s+(\w+)\s+resbody\s+r\s*=\s*\{(.*)\}\s*", text, re.I | re.S)
    if not m:
        raise KitError(f"rbody line is not of the form 'rbody N1 N2 resbody r = {{EXPR}}': {text[:100]}")
    expr = m[3]
    check_expression(expr, "rbody expression")
    if not re.search(r"\brbody\b", expr) or not re.search(r"\bv\s*\(", expr):
        raise KitError(f"rbody expression lacks the rbody parameter or its v() term: {expr[:100]}")
    if not re.search(r"\.param\b.*\brbody\s*=.*agauss", " ".join(t for _, _, t in sub_cards), re.I | re.S):
        raise KitError("the rbody parameter with its AGAUSS mismatch term is not found")

    # Rewrite the card: its text, wrapped, times the polynomial.
    opening = re.match(r"(\s*rbody\s+\w+\s+\w+\s+resbody\s+r\s*=\s*)\{", sub[first], re.I)
    closing = sub[last].rstrip()
    if not opening or not closing.endswith("}"):
        raise KitError(f"rbody card does not open on its first line or close on its last: {sub[first].strip()}")
    dt = f"(temper-({tc['tnom']}))"
    poly = f"(1+({tc['tc1']})*{dt}+({tc['tc2']})*{dt}**2)"
    new = list(sub)
    if first == last:
        inner = closing[opening.end():-1]
        new[first] = f"{opening[1]}{{({inner})"
        new.insert(first + 1, f"+ * {poly} }}")
    else:
        new[first] = f"{opening[1]}{{({sub[first][opening.end():]}"
        new[last] = closing[:-1].rstrip() + ")"
        new.insert(last + 1, f"+ * {poly} }}")
    new[0] = re.sub(rf"(\.subckt\s+){KIT_NAME}\b", rf"\g<1>{COPY_NAME}", new[0], flags=re.I)
    new[-1] = re.sub(rf"(\.ends\s+){KIT_NAME}\b", rf"\g<1>{COPY_NAME}", new[-1], flags=re.I)

    names = " ".join(f"{k}={v}" for k, v in params)
    passed = " ".join(f"{k}={k}" for k, _ in params)
    out = [
        "* xhigh_po with its body temperature coefficient",
        f"* Generated by tools/xhigh_tc.py from {kit_path}; do not edit.",
        "* Body times 1 + tc1*(T-tnom) + tc2*(T-tnom)^2 from its .model resbody card:",
        f"* tc1 = {tc['tc1']}, tc2 = {tc['tc2']}, tnom = {tc['tnom']}.",
        "* Read this file before the kit's models: ngspice keeps the first definition.",
        "",
        "* The shim holds no .param lines, so the kit's later definition is ignored cleanly.",
        f".subckt {KIT_NAME} r0 r1 sub {names}",
        f"x0 r0 r1 sub {COPY_NAME} {passed}",
        f".ends {KIT_NAME}",
        "",
        "* The kit's subcircuit, renamed; only the rbody card differs.",
        *new,
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kit", type=Path, default=default_kit(), help="the kit's models_resistors.spice")
    ap.add_argument("--out", type=Path, default=Path(DEFAULT_OUT), help=f"output (default {DEFAULT_OUT})")
    args = ap.parse_args(argv)
    try:
        if args.kit is None:
            raise KitError("no --kit given and PDK_ROOT is not set")
        if not args.kit.is_file():
            raise KitError(f"kit file not found: {args.kit}")
        text = generate(args.kit.read_text(errors="replace"), args.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
