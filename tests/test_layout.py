"""The core's layout script: counts from the schematic, common-centroid placement, garbled sizes refused."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "drato_core.spice"
spec = importlib.util.spec_from_file_location("drato_core_layout", ROOT / "layout" / "drato_core.py")
lay = importlib.util.module_from_spec(spec)
sys.modules["drato_core_layout"] = lay
spec.loader.exec_module(lay)


def placed(path=SCHEMATIC, cols=3):
    sizes = lay.read_sizes(path)
    blocks, grid, rows = lay.place(sizes, cols, lay.Plan())
    fingers = [f for block in blocks for row in block for f in row.fingers]
    return sizes, blocks, fingers


def nf_of(name):
    line = next(l for l in SCHEMATIC.read_text().splitlines() if l.startswith(name + " "))
    return int(re.search(r"\bnf=(\d+)", line).group(1))


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def test_array_counts_match_schematic():
    sizes, blocks, fingers = placed()
    array = [f for f in fingers if f[2] in ("a", "b")]
    count = lambda net: sum(1 for f in array if f[3] == net)
    assert count("INR") == nf_of("xpa") and count("INF") == nf_of("xpb")
    for i in range(sizes.bits):
        print(f"group {i}: {count(f'ga{i}')} VRES-side, {count(f'gb{i}')} VRING-side fingers")
        assert count(f"ga{i}") == nf_of(f"xa{i}")
        assert count(f"gb{i}") == nf_of(f"xb{i}")


def test_mirror_and_load_counts():
    sizes, blocks, fingers = placed()
    tags = [f[2] for f in fingers]
    text = SCHEMATIC.read_text()
    for tag, pattern in (("md", r"^xmd "), ("m1", r"^xm1_\d+ "), ("m2", r"^xm2_\d+ "), ("t", r"^xmt_\d+ "),
                         ("nl", r"^xnl "), ("no", r"^xno_\d+ "), ("n2", r"^xn2_\d+ ")):
        assert tags.count(tag) == len(re.findall(pattern, text, re.M)), tag


def test_array_groups_share_one_centroid():
    sizes, blocks, fingers = placed()
    array = [f for f in fingers if f[2] in ("a", "b")]
    xs, ys = [f[0] for f in array], [f[1] for f in array]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    cell = max(f[0] for f in array) / 3  # about one cell's width
    for i in list(range(sizes.bits)) + ["base"]:
        a = [f for f in array if f[3] == ("INR" if i == "base" else f"ga{i}")]
        b = [f for f in array if f[3] == ("INF" if i == "base" else f"gb{i}")]
        ca, cb = centroid(a), centroid(b)
        print(f"group {i}: VRES side at {ca}, VRING side at {cb}, array centre {centre}")
        # each cell holds one unit of both sides about one centre
        assert ca == pytest.approx(cb, abs=1e-6)
        if i == "base":
            # its odd unit sits next to the centre cell: off by at most one cell over 15 units
            assert abs(ca[0] - centre[0]) + abs(ca[1] - centre[1]) < cell / sizes.base_units + 1e-6
        else:
            assert ca == pytest.approx(centre, abs=1e-6)


def test_mirror_row_is_common_centroid():
    sizes, blocks, fingers = placed()
    md = centroid([f for f in fingers if f[2] == "md"])
    for tag in ("m1", "m2", "t"):
        assert centroid([f for f in fingers if f[2] == tag]) == pytest.approx(md, abs=1e-6), tag


def test_row_ends_are_dummies():
    sizes, blocks, fingers = placed()
    for block in blocks:
        for row in block:
            if row.name.startswith("array") or row.name == "mirror":
                ends = (row.islands[0].gates[0][0], row.islands[-1].gates[-1][0])
                assert ends == (("ts", "ts") if row.name != "mirror" else ("VDD", "VDD")), row.name


def test_o1_lane_is_shielded_from_ts():
    print("checking that in every array row O1's lane lies at the edge, a VSS lane between it and ts")
    sizes, blocks, fingers = placed()
    rows = [row for block in blocks for row in block if row.name.startswith("array")]
    assert rows
    for row in rows:
        sd = {net: y for (net, role), y in row.lanes.items() if role in ("sd", "shield")}
        o1, vss, ts = sd["O1"], row.lanes[("VSS", "shield")], sd["ts"]
        assert o1 == max(sd.values()) or o1 == min(sd.values()), row.name
        assert abs(o1 - vss) == pytest.approx(lay.PITCH) and abs(o1 - ts) > abs(vss - ts), row.name


@pytest.mark.parametrize("edit", [
    (r"(xb2 .*?)nf=144", r"\1nf=143"),       # a binary group one finger short
    (r"(xpb .*?)nf=216", r"\1nf=213"),       # base units unequal on the two sides
    (r"(xa1 .*?)w=2 l=0.5 nf=2", r"\1w=3 l=0.5 nf=2"),  # a finger of another width
    (r"^xpa .*$", r"* xpa removed"),         # a base group missing
    (r"(xmd PG PG VDD) drato_core_mu", r"\1"),  # a device with no model
])
def test_garbled_sizes_fail(tmp_path, edit):
    text = re.sub(edit[0], edit[1], SCHEMATIC.read_text(), count=1, flags=re.M)
    assert text != SCHEMATIC.read_text()
    bad = tmp_path / "drato_core.spice"
    bad.write_text(text)
    with pytest.raises(ValueError) as err:
        lay.read_sizes(bad)
    print(err.value)
    assert lay.main(["--schematic", str(bad), "--out", str(tmp_path / "x.gds")]) == 1
    assert not (tmp_path / "x.gds").exists()


def test_gds_has_every_port_label(tmp_path):
    db = pytest.importorskip("klayout.db")
    out = tmp_path / "drato_core.gds"
    assert lay.main(["--schematic", str(SCHEMATIC), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "drato_core"
    labels = {s.text.string for s in top.shapes(layout.layer(70, 5)).each() if s.is_text()}
    assert set(lay.PORTS) <= labels, set(lay.PORTS) - labels
