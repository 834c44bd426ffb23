#!/usr/bin/env python3
"""Merge the fingers of Magic's flat extraction into multi-finger devices.

Magic extracts the drawn core (build/layout/drato_core.gds) with one MOSFET a finger, about 2,000 of
them, and the whole-circuit benches run about ten times slower on that than on the schematic. This
script reads the flat netlist that `signoff extract signoff/drato_core.toml drato_core` writes and
writes the same subcircuit with

- parallel MOSFETs (same model, w and l, same gate and bulk, drain and source the same pair of nets in
  either order) as one instance of N fingers, written as the schematic writes a group: w = N w_finger,
  nf = N, and ad, as, pd and ps the fingers' sums, with a finger drawn the other way round giving its
  source area to the drain side, so each net keeps its junction area and perimeter. ngspice, in the
  kit's HSPICE-compatible mode, picks the model bin by w/nf, the finger's width, and the kit's mismatch
  scales with the total w. Not m = N: ngspice puts gmin (1e-12 S by default) across the junctions of
  every one of m copies, 0.4 pA a finger near 0.4 V, which against the VRING side's 2 pA a finger gave
  the flat and the m = N netlists 12 mV more offset than the schematic (tt); an nf group carries it once,
  as the schematic's groups do;
- parallel capacitors between the same two nets as one capacitor with their sum. Every capacitor is
  kept, so the total capacitance is the input's within rounding.

With --schematic, a group is split into the schematic's own instances of that kind (same model, finger
width, l, gate, bulk and drain-source pair): the mirror's M1, M2 and tail are four instances of one unit
there and the load mirror's output three, so they stay four and three instances of nf = 1, not one of
nf = 4 or 3. The kit's corner shift of VT scales with 1/w of the instance (delvto's (0.035*7/w+0.965)
for nfet_01v8, (0.028*7/w+0.972) for pfet_01v8), so one w = 3 load output against its w = 1 diode gave
the extraction 3.9 mV more offset than the schematic at fs, 27 C (none at tt, where the shift is zero;
review C-6, docs/failures.md). A kind that the schematic does not hold (dummies) stays one group; one
that it holds with another number of fingers is an error.

Shorted dummies (all terminals on one net) are kept as a group like any other: they hold junction area
on that net. A line that is not a comment, the subcircuit's header or end, a four-terminal X device with
w and l, or a two-terminal capacitor with a value is an error, and so is a second subcircuit: nothing is
skipped. The output says at its head that it is generated, by what and from which file.

Usage: python3 tools/merge_fingers.py IN.spice OUT.spice [--schematic cells/drato_core.spice]
"""
import argparse
import re
import sys
from pathlib import Path

# the parameters a finger may carry; any other is an error, since it could not be merged knowingly
MOS_PARAMS = ("ad", "as", "pd", "ps", "w", "l", "m", "mult")
AREA_PARAMS = ("ad", "pd", "as", "ps")
SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def number(text, where):
    """A SPICE number with an optional scale suffix (3.0408k, 2.49e-14, 5f)."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: not a number: {text!r}")
    value, tail = float(match.group(1)), match.group(2).lower()
    if not tail:
        return value
    for suffix, scale in SUFFIXES:
        if tail.startswith(suffix):
            return value * scale
    raise NetlistError(f"{where}: unknown scale suffix in {text!r}")


def cards(text):
    """(line number, card) for each card, continuation lines joined; comments and blanks dropped."""
    out = []
    for number_, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"line {number_}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((number_, s))
    return out


def parse(text):
    """The one subcircuit: (name, ports, mosfets, capacitors)."""
    name, ports, ended = None, None, False
    mosfets, caps = [], []
    for line, card in cards(text):
        where = f"line {line}"
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second subcircuit; one is expected")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            name, ports = words[1], words[2:]
            continue
        if head == ".ends":
            if name is None or ended:
                raise NetlistError(f"{where}: .ends with no open subcircuit")
            ended = True
            continue
        if head == ".end" and ended:
            continue
        if name is None or ended:
            raise NetlistError(f"{where}: outside the subcircuit: {card!r}")
        if head.startswith("x"):
            mosfets.append(parse_mos(words, where))
        elif head.startswith("c"):
            caps.append(parse_cap(words, where))
        else:
            raise NetlistError(f"{where}: not a MOSFET or a capacitor: {card!r}")
    if name is None:
        raise NetlistError("no .subckt in the input")
    if not ended:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if not mosfets:
        raise NetlistError(f"subcircuit {name} has no devices")
    return name, ports, mosfets, caps


def parse_mos(words, where):
    nodes = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if words[1:1 + len(nodes)] != nodes:
        raise NetlistError(f"{where}: a node after a parameter: {' '.join(words)!r}")
    if len(nodes) != 5:
        raise NetlistError(f"{where}: a MOSFET needs drain, gate, source, bulk and a model: {' '.join(words)!r}")
    values = {}
    for item in params:
        key, _, value = item.partition("=")
        key = key.lower()
        if key not in MOS_PARAMS:
            raise NetlistError(f"{where}: parameter {key!r} is not one this script merges")
        if key in values:
            raise NetlistError(f"{where}: parameter {key!r} twice")
        values[key] = number(value, where)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: a MOSFET without {key}")
    m = values.get("m", 1.0)
    if m != int(m) or m < 1 or values.get("mult", m) != m:
        raise NetlistError(f"{where}: m must be a whole number and mult, if given, the same")
    d, g, s, b, model = nodes
    return {"name": words[0], "d": d, "g": g, "s": s, "b": b, "model": model,
            "w": values["w"], "l": values["l"], "m": int(m),
            **{k: values.get(k, 0.0) for k in AREA_PARAMS}}


def parse_cap(words, where):
    if len(words) != 4 or "=" in words[3]:
        raise NetlistError(f"{where}: a capacitor needs two nets and a value: {' '.join(words)!r}")
    value = number(words[3], where)
    if value < 0:
        raise NetlistError(f"{where}: a negative capacitance")
    return {"name": words[0], "a": words[1], "b": words[2], "c": value}


def size_key(value):
    """w and l compared to 6 significant digits, as Magic prints them."""
    return float(f"{value:.6g}")


def kind(model, w_finger, l, g, b, d, s):
    """What makes fingers parallel copies of one device."""
    return (model.lower(), size_key(w_finger), size_key(l), g, b, frozenset((d, s)))


def one_group(fingers):
    """One instance of the fingers, with the first finger's drain and source."""
    f0 = fingers[0]
    group = {"name": f0["name"], "d": f0["d"], "g": f0["g"], "s": f0["s"], "b": f0["b"],
             "model": f0["model"], "w": f0["w"], "l": f0["l"], "m": 0, **{k: 0.0 for k in AREA_PARAMS}}
    for f in fingers:
        same_way = f["d"] == group["d"]
        group["ad"] += f["ad"] if same_way else f["as"]
        group["pd"] += f["pd"] if same_way else f["ps"]
        group["as"] += f["as"] if same_way else f["ad"]
        group["ps"] += f["ps"] if same_way else f["pd"]
        group["m"] += f["m"]
    return group


def merge_mos(mosfets, partition=None):
    """Groups in the order of their first finger. partition maps a kind to the schematic's instances'
    finger counts: a kind that the schematic holds is split into them, in the fingers' order, and one
    whose fingers do not add up to them is an error; a kind that it does not hold (dummies) stays whole."""
    kinds = {}
    for f in mosfets:
        kinds.setdefault(kind(f["model"], f["w"], f["l"], f["g"], f["b"], f["d"], f["s"]), []).append(f)
    groups, whole = [], 0
    for key, fingers in kinds.items():
        counts = (partition or {}).get(key)
        if not counts:
            groups.append(one_group(fingers))
            whole += partition is not None
            continue
        if sum(counts) != len(fingers) or any(f["m"] != 1 for f in fingers):
            raise NetlistError(f"{fingers[0]['name']} and its kind: {sum(f['m'] for f in fingers)} fingers in the "
                               f"layout, {sum(counts)} in the schematic's instances ({counts})")
        start = 0
        for n in counts:
            groups.append(one_group(fingers[start:start + n]))
            start += n
    return groups, whole


def schematic_partition(text):
    """{kind: [fingers of each instance]} of the schematic's first subcircuit, flattened through the
    subcircuits it defines; a subcircuit's inner nets are named PATH_NET, as Magic names them."""
    subs, order, current = {}, [], None
    for line, card in cards(text):
        words = card.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subs[current] = {"ports": words[2:], "body": []}
            order.append(current)
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            subs[current]["body"].append((line, words))
    if not order:
        raise NetlistError("schematic: no .subckt")
    top = order[-1]
    counts = {}

    def expand(name, nets, prefix):
        sub = subs[name]
        mapping = dict(zip(sub["ports"], nets))
        net = lambda n: mapping.get(n, f"{prefix}{n}")
        for line, words in sub["body"]:
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes and nodes[-1] in subs:
                expand(nodes[-1], [net(n) for n in nodes[:-1]], f"{prefix}{words[0]}_")
                continue
            values = {}
            for item in (w for w in words[1:] if "=" in w):
                key, _, value = item.partition("=")
                values[key.lower()] = number(value, f"schematic line {line}")
            if len(nodes) != 5 or "w" not in values or "l" not in values:
                raise NetlistError(f"schematic line {line}: not a MOSFET with w and l: {' '.join(words)!r}")
            d, g, s, b, model = nodes
            nf = int(values.get("nf", 1))
            m = int(values.get("m", 1))
            key = kind(model, values["w"] / nf, values["l"], net(g), net(b), net(d), net(s))
            counts.setdefault(key, []).extend([nf] * m)

    expand(top, subs[top]["ports"], "")
    return counts


def merge_caps(caps):
    merged = {}
    for c in caps:
        key = frozenset((c["a"], c["b"]))
        if len(key) == 1:
            raise NetlistError(f"{c['name']}: a capacitor from {c['a']} to itself")
        if key in merged:
            merged[key]["c"] += c["c"]
        else:
            merged[key] = dict(c)
    return list(merged.values())


def fmt(value):
    return f"{value:.6g}"


def write(name, ports, groups, caps, source, n_fingers, n_caps):
    total = sum(c["c"] for c in caps)
    out = [f"* {name}: GENERATED by tools/merge_fingers.py from {source}; do not edit",
           f"* {n_fingers} MOSFET fingers merged into {len(groups)} instances (w = the fingers' total, nf = their",
           f"* number, areas summed); {n_caps} capacitors into {len(caps)}, {total * 1e15:.6g} fF in all",
           f".subckt {name} {' '.join(ports)}"]
    for g in groups:
        out.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']}"
                   f" ad={fmt(g['ad'])} pd={fmt(g['pd'])} as={fmt(g['as'])} ps={fmt(g['ps'])}"
                   f" w={fmt(g['w'] * g['m'])} l={fmt(g['l'])} nf={g['m']}")
    for c in caps:
        out.append(f"{c['name']} {c['a']} {c['b']} {c['c']:.6e}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("input", help="Magic's flat extraction (build/extracted/drato_core.spice)")
    parser.add_argument("output", help="the merged netlist to write")
    parser.add_argument("--schematic", help="the cell's schematic: each group is split into its instances")
    args = parser.parse_args(argv)
    try:
        text = Path(args.input).read_text()
    except OSError as err:
        print(f"merge_fingers: cannot read {args.input}: {err}", file=sys.stderr)
        return 1
    try:
        partition = None
        if args.schematic:
            try:
                partition = schematic_partition(Path(args.schematic).read_text())
            except OSError as err:
                print(f"merge_fingers: cannot read {args.schematic}: {err}", file=sys.stderr)
                return 1
        name, ports, mosfets, caps = parse(text)
        groups, whole = merge_mos(mosfets, partition)
        merged_caps = merge_caps(caps)
    except NetlistError as err:
        print(f"merge_fingers: {args.input}: {err}", file=sys.stderr)
        return 1
    n_fingers = sum(f["m"] for f in mosfets)
    result = write(name, ports, groups, merged_caps, args.input, n_fingers, len(caps))
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result)
    split = f" as the schematic's instances ({whole} kinds it does not hold kept whole)" if partition else ""
    print(f"wrote {out}: {n_fingers} fingers in {len(groups)} instances{split}, "
          f"{len(caps)} capacitors in {len(merged_caps)}, {sum(c['c'] for c in caps) * 1e15:.6g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
