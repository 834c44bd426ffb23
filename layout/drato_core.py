"""Layout of drato_core, drawn from the sizes in its schematic (cells/drato_core.spice) with klayout.db.

    $PYTHON_EXE layout/drato_core.py [--schematic cells/drato_core.spice] [--cols 3] --out build/layout/drato_core.gds

No router: every device row and every wire is placed by this script, and a change of the schematic's unit
counts (base units, binary groups, fingers a VRING-side unit, mirror and load units) redraws by rerunning it.

Arrangement (bottom to top; all rows start at the same x, a field of vertical met3 risers, one a net, on the
left joins them):
  * NMOS rows on the substrate: TC inverters' NMOS, gate switches' NMOS, then the load row: the load
    mirror's diode (DL) in the centre, its three output units (O1) about it, with a dummy where a unit has
    no mirror partner and a dummy at each row end; the second-stage unit (PG) at the row's right end.
  * One n-well on the common source ts: the gate switches' PMOS, then the input pair and TC array.
    The array is a grid of cells (--cols columns, an odd number of rows), each cell one unit of a group on
    both sides: half the VRING-side unit's fingers, the VRES-side unit on its own diffusion island, the other
    half. So each cell's two sides share one centroid. Groups (base 15, binary 1, 2, 4, 8, 16) take the grid
    point-symmetrically about its centre cell: the one-unit group (TC0) takes the centre, every other group
    pairs of mirrored cells, spread from the centre outwards; the base group's odd unit sits next to the
    centre with a dummy cell opposite, and dummy cells fill the outermost pairs. Each row has a dummy
    finger at both ends; dummies have gate, source and drain on ts.
  * One n-well on VDD: the TC inverters' PMOS, then the mirror row: diode Md in the centre, M1, M2 and the
    tail units in mirrored pairs about it, a dummy (all on VDD) at each row end.

Each row is a stack of horizontal lanes: gate lanes (li1, gates strapped in poly to them) above and below,
source/drain lanes (met2, met1 stubs from every diffusion) over the devices. Every lane leaves the row on the
left in met2 and meets its net's met3 riser with a via2. In the array rows the OTA's high-impedance output
O1 has the lane at the row's edge, with a grounded (VSS) lane between it and the common source ts. Wells and substrate are tied at each row's ends and
in a tie strip above every row (Magic's latch-up rules); the substrate has one tie net, VSS. Every port is labelled on its met3 riser.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PORTS = ["VDD", "VSS", "VRES", "VRING", "PG", "TC4", "TC3", "TC2", "TC1", "TC0", "INR", "INF", "O1", "DL"]

# ---- sky130 layers (GDS layer, datatype) ----
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5),
}

# ---- geometry, um (sky130 rules in brackets) ----
CW = 0.29        # contacted diffusion between gates: licon 0.17, 0.06 to each gate [licon.11 0.055]
CUT = 0.17       # licon / mcon size
ENDCAP = 0.13    # poly past diffusion [poly.8]
ISLAND_GAP = 0.30  # diffusion to diffusion [difftap.3 0.27]
TAP_W = 0.60     # a row end's well or substrate tie
TAP_GAP = 0.40   # island to tie
PITCH = 0.50     # lane pitch: li1 0.17 / poly strap 0.27 / met2 0.30 wide
GATE_CLEAR = 0.55  # diffusion edge to the first gate lane [licon.14 0.19, npc.4 0.09]
STRAP_H = 0.27   # poly strap on a gate lane: licon + 0.05 [licon.8]
NPC_ENC = 0.10   # [licon.15]
STUB_W = 0.26    # met1 stub: via 0.15 + 0.055 [via.4a]; mcon 0.17 + 0.045 [ct.4 0.03]
LANE_W = 0.30    # met2 lane: via2 0.2 + 0.04 [via2.4 0.04; 0.085 along]
RISER_W = 0.40   # met3 riser: via2 0.2 + 0.1 [via2.5 0.065]
RISER_PITCH = 0.80
EXIT = 1.00      # row start to the li1-to-met2 point of its gate lanes
ROW_SPACE = 0.60  # a row's tie strip to the next row's lowest lane
STRIP_SPACE = 0.60  # top lane to the row's tie strip (0.42 wide) [poly to tap 0.055, li1 spacing 0.17]
STRIP_H = 0.42
BLOCK_SPACE = 2.50  # between row blocks of different wells [nwell spacing 1.27]
WELL_ENC = 0.30  # [difftap.8 0.18]
IMP_ENC = 0.125  # [psd.5a, nsd.5a]


def snap(v):
    return round(v * 200) / 200  # 5 nm grid


# ---------------------------------------------------------------- schematic sizes
@dataclass
class Sizes:
    finger_w: float
    finger_l: float
    base_units: int
    bits: int
    res_unit_fingers: int
    ring_unit_fingers: int
    mu_w: float
    mu_l: float
    lu_w: float
    lu_l: float
    n_md: int
    n_m1: int
    n_m2: int
    n_tail: int
    n_diode: int
    n_out: int
    n_second: int
    sw_n: tuple
    sw_p: tuple
    inv_n: tuple
    inv_p: tuple


def _params(text):
    return {k.lower(): float(v) for k, v in re.findall(r"\b(w|l|nf|m)\s*=\s*([0-9.eE+-]+)", text)}


def read_sizes(path):
    """Unit counts and device sizes from the schematic; any inconsistency raises ValueError."""
    text = Path(path).read_text()
    subckts = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.S | re.M | re.I):
        subckts[m.group(1)] = m.group(2)
    for name in ("drato_core", "drato_core_mu", "drato_core_lu", "drato_core_sw", "drato_core_inv"):
        if name not in subckts:
            raise ValueError(f"subcircuit {name} missing from {path}")

    def devices(body):
        out = {}
        for line in body.splitlines():
            line = line.split("$")[0].strip()
            if not line.lower().startswith("x"):
                continue
            toks = line.split()
            model = next((t for t in toks[1:] if not re.match(r"^[A-Za-z0-9_]+$", t) is None
                          and (t.startswith("sky130_") or t.startswith("drato_"))), None)
            if model is None:
                raise ValueError(f"no model in line: {line}")
            out[toks[0].lower()] = (model, _params(line), toks[1:toks.index(model)])
        return out

    def one_device(name, model):
        devs = devices(subckts[name])
        hits = [d for d in devs.values() if d[0] == model]
        if len(hits) != 1:
            raise ValueError(f"{name}: expected one {model}, found {len(hits)}")
        p = hits[0][1]
        if "w" not in p or "l" not in p or p["w"] <= 0 or p["l"] <= 0:
            raise ValueError(f"{name}: {model} has no valid w and l")
        return p["w"], p["l"]

    top = devices(subckts["drato_core"])
    pf = "sky130_fd_pr__pfet_01v8"

    def group(name):
        if name not in top:
            raise ValueError(f"device {name} missing from drato_core")
        model, p, _ = top[name]
        if model != pf or not {"w", "l", "nf"} <= p.keys():
            raise ValueError(f"{name}: expected {pf} with w, l and nf")
        nf = p["nf"]
        if nf < 1 or nf != int(nf):
            raise ValueError(f"{name}: nf={nf} is not a whole number of fingers")
        return int(nf), p["w"] / nf, p["l"]

    bits = 0
    while f"xa{bits}" in top:
        bits += 1
    if bits == 0 or any(f"xb{i}" not in top for i in range(bits)):
        raise ValueError("drato_core: binary groups xa0.. and xb0.. missing or unequal in number")
    nf_pa, fw, fl = group("xpa")
    nf_pb, fw_b, fl_b = group("xpb")
    res_f, _, _ = group("xa0")
    ring_f, _, _ = group("xb0")
    shapes = {(fw, fl)}
    shapes.add((fw_b, fl_b))
    for i in range(bits):
        nfa, wa, la = group(f"xa{i}")
        nfb, wb, lb = group(f"xb{i}")
        shapes |= {(wa, la), (wb, lb)}
        if nfa != res_f << i or nfb != ring_f << i:
            raise ValueError(f"group {i}: {nfa} and {nfb} fingers are not binary multiples of {res_f} and {ring_f}")
    if len({(round(w, 6), round(l_, 6)) for w, l_ in shapes}) != 1:
        raise ValueError("array fingers differ in size")
    if nf_pa % res_f or nf_pb % ring_f or nf_pa // res_f != nf_pb // ring_f:
        raise ValueError(f"base groups ({nf_pa}, {nf_pb} fingers) are not the same number of units")
    if res_f != 1:
        raise ValueError("a VRES-side unit of more than one finger is not drawn")

    def count(prefix, sub):
        names = [n for n, d in top.items() if re.fullmatch(prefix, n) and d[0] == sub]
        return len(names)

    n_md = count(r"xmd", "drato_core_mu")
    n_m1 = count(r"xm1_\d+", "drato_core_mu")
    n_m2 = count(r"xm2_\d+", "drato_core_mu")
    n_t = count(r"xmt_\d+", "drato_core_mu")
    n_nl = count(r"xnl", "drato_core_lu")
    n_no = count(r"xno_\d+", "drato_core_lu")
    n_n2 = count(r"xn2_\d+", "drato_core_lu")
    if min(n_md, n_m1, n_m2, n_t, n_nl, n_no, n_n2) < 1:
        raise ValueError("mirror or load units missing")
    mu = one_device("drato_core_mu", pf)
    lu = one_device("drato_core_lu", "sky130_fd_pr__nfet_01v8")
    return Sizes(fw, fl, nf_pa // res_f, bits, res_f, ring_f, mu[0], mu[1], lu[0], lu[1],
                 n_md, n_m1, n_m2, n_t, n_nl, n_no, n_n2,
                 one_device("drato_core_sw", "sky130_fd_pr__nfet_01v8"),
                 one_device("drato_core_sw", pf),
                 one_device("drato_core_inv", "sky130_fd_pr__nfet_01v8"),
                 one_device("drato_core_inv", pf))


# ---------------------------------------------------------------- common-centroid placement
def centroid_grid(groups, rows, cols):
    """Point-symmetric assignment of groups {name: units} to a rows x cols grid (both odd).

    The smallest odd group takes the centre; any other odd group puts its odd unit next to the centre with
    a dummy opposite; dummies take the outermost pairs; the remaining pairs go outwards from the centre to
    the group furthest behind its share. Returns {(r, c): name or None (dummy)}."""
    if rows % 2 == 0 or cols % 2 == 0:
        raise ValueError("the grid needs an odd number of rows and columns")
    cr, cc = rows // 2, cols // 2
    grid = {}
    odd = sorted((n for n, k in groups.items() if k % 2), key=lambda n: (groups[n], n))
    need = sum(groups.values()) + max(0, len(odd) - 1)
    if need > rows * cols:
        raise ValueError(f"{need} cells do not fit a {rows} x {cols} grid")
    left = dict(groups)
    mirror = lambda p: (rows - 1 - p[0], cols - 1 - p[1])
    dist = lambda p: ((p[0] - cr) ** 2 + (p[1] - cc) ** 2, math.atan2(p[0] - cr, p[1] - cc))
    if odd:
        grid[(cr, cc)] = odd[0]
        left[odd[0]] -= 1
    else:
        grid[(cr, cc)] = None
    for name in odd[1:]:
        p = min((q for q in ((r, c) for r in range(rows) for c in range(cols)) if q not in grid), key=dist)
        grid[p], grid[mirror(p)] = name, None
        left[name] -= 1
    pairs = sorted({tuple(sorted((p, mirror(p)))) for p in ((r, c) for r in range(rows) for c in range(cols))
                    if p not in grid and p != mirror(p)}, key=lambda pr: dist(pr[0]))
    n_pairs = sum(v // 2 for v in left.values())
    dummies = len(pairs) - n_pairs
    for pr in pairs[len(pairs) - dummies:]:
        grid[pr[0]] = grid[pr[1]] = None
    total = {n: max(v // 2, 1) for n, v in left.items()}
    for pr in pairs[:len(pairs) - dummies]:
        name = max((n for n in left if left[n] > 0), key=lambda n: (left[n] / 2 / total[n], groups[n], n))
        grid[pr[0]] = grid[pr[1]] = name
        left[name] -= 2
    assert all(v == 0 for v in left.values())
    return grid


def line_centroid(groups):
    """A one-row common-centroid order (list of names, None for a dummy)."""
    need = sum(groups.values()) + max(0, sum(1 for k in groups.values() if k % 2) - 1)
    cols = need + (1 - need % 2)
    grid = centroid_grid(groups, 1, cols)
    return [grid[(0, c)] for c in range(cols)]


def array_grid(sizes, cols):
    groups = {"base": sizes.base_units}
    for i in range(sizes.bits):
        groups[str(i)] = 1 << i
    need = sum(groups.values()) + max(0, sum(1 for k in groups.values() if k % 2) - 1)
    rows = math.ceil(need / cols)
    rows += 1 - rows % 2
    return centroid_grid(groups, rows, cols), rows


# ---------------------------------------------------------------- rows of devices
@dataclass
class Island:
    w: float
    l: float
    gates: list          # per finger: (net, "up" | "down")
    diffs: list          # per diffusion: net (len(gates) + 1)
    tag: str = ""        # what the island is, for tests and the plot


@dataclass
class Row:
    kind: str            # "p" or "n"
    tie: str             # well (p) or substrate (n) net, tied at both row ends
    islands: list
    name: str = ""
    y: float = 0.0       # diffusion centre, set when stacked
    x0: float = 0.0
    lanes: dict = field(default_factory=dict)   # (net, role) -> y relative to the diffusion centre
    shields: tuple = ()  # (quiet net, shield net): the quiet net's lane at the edge, the shield's beside it
    fingers: list = field(default_factory=list)  # (x centre, y centre, tag, gate net) once drawn

    def widths(self):
        return max(i.w for i in self.islands)

    def plan_lanes(self):
        sd = []
        for isl in self.islands:
            for n in isl.diffs:
                if n not in sd:
                    sd.append(n)
        if self.tie in sd:
            sd.remove(self.tie)
        sd.insert(len(sd) // 2, self.tie)
        # a quiet net's lane goes to the edge, with a grounded lane between it and the rest: no other signal's
        # met2 lane lies beside it
        for quiet, shield in self.shields:
            if quiet in sd:
                sd.remove(quiet)
                sd += [(shield, "shield"), quiet]
        up = []
        down = []
        for isl in self.islands:
            for n, side in isl.gates:
                lst = up if side == "up" else down
                if n not in lst:
                    lst.append(n)
        w = self.widths()
        lanes = {}
        for i, n in enumerate(sd):
            key = n if isinstance(n, tuple) else (n, "sd")
            lanes[key] = snap((i - (len(sd) - 1) / 2) * PITCH)
        lo = min(-w / 2 - GATE_CLEAR, min(lanes.values()) - PITCH)
        hi = max(w / 2 + GATE_CLEAR, max(lanes.values()) + PITCH)
        for i, n in enumerate(down):
            lanes[(n, "down")] = snap(lo - i * PITCH)
        for i, n in enumerate(up):
            lanes[(n, "up")] = snap(hi + i * PITCH)
        # a tie strip above the row keeps every diffusion within 15 um of a well or substrate tie [LU.2, LU.3]
        lanes[(self.tie, "strip")] = snap(max(lanes.values()) + STRIP_SPACE)
        self.lanes = lanes
        return lanes

    def extent(self):
        ys = list(self.lanes.values())
        return min(min(ys), -max(self.widths(), 0.42) / 2 - IMP_ENC - 0.3), max(ys)


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.idx = {k: layout.layer(*v) for k, v in L.items()}
        self.dbu = layout.dbu

    def box(self, layer, x0, y0, x1, y1):
        import klayout.db as db
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        d = self.dbu
        self.cell.shapes(self.idx[layer]).insert(
            db.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d)))

    def sq(self, layer, x, y, s):
        self.box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def text(self, layer, s, x, y):
        import klayout.db as db
        self.cell.shapes(self.idx[layer]).insert(db.Text(s, db.Trans(round(x / self.dbu), round(y / self.dbu))))


def licon_column(w):
    """y centres of the licons across a diffusion of width w (enclosure 0.06, spacing 0.17)."""
    n = max(1, int((w - 0.12 - CUT) / (2 * CUT) + 1e-9) + 1)
    span = n * CUT + (n - 1) * CUT
    return [snap(-span / 2 + CUT / 2 + k * 2 * CUT) for k in range(n)]


def draw_row(dr, row, exits):
    """Draw one row at (row.x0, row.y); append (net, y, x_start) of every met2 lane end to exits."""
    y0 = row.y
    w_row = row.widths()
    imp = "psdm" if row.kind == "p" else "nsdm"
    tie_imp = "nsdm" if row.kind == "p" else "psdm"
    x = row.x0
    stubs = []           # (x, net, y_lo, y_hi) contact columns: li1 strip, mcon, met1 stub to the lane
    gate_fingers = []    # (x0, x1, net, side, w)

    def tie(xt):
        h = max(w_row, 0.42)
        dr.box("tap", xt, y0 - h / 2, xt + TAP_W, y0 + h / 2)
        dr.box(tie_imp, xt - IMP_ENC, y0 - h / 2 - IMP_ENC, xt + TAP_W + IMP_ENC, y0 + h / 2 + IMP_ENC)
        xc = xt + TAP_W / 2
        for yc in licon_column(h):
            dr.sq("licon", xc, y0 + yc, CUT)
        stubs.append((xc, row.tie, h))

    tie(x)
    x += TAP_W + TAP_GAP
    isl_x0 = x
    for k, isl in enumerate(row.islands):
        if k:
            x += ISLAND_GAP
        nf = len(isl.gates)
        width = (nf + 1) * CW + nf * isl.l
        dr.box("diff", x, y0 - isl.w / 2, x + width, y0 + isl.w / 2)
        for j, net in enumerate(isl.diffs):
            xc = x + j * (CW + isl.l) + CW / 2
            for yc in licon_column(isl.w):
                dr.sq("licon", xc, y0 + yc, CUT)
            stubs.append((xc, net, isl.w))
        for j, (net, side) in enumerate(isl.gates):
            gx = x + (j + 1) * CW + j * isl.l
            gate_fingers.append((gx, gx + isl.l, net, side, isl.w))
            row.fingers.append((snap(gx + isl.l / 2), y0, isl.tag, net))
        x += width
    isl_x1 = x
    dr.box(imp, isl_x0 - IMP_ENC, y0 - w_row / 2 - IMP_ENC, isl_x1 + IMP_ENC, y0 + w_row / 2 + IMP_ENC)
    x += TAP_GAP
    tie(x)
    x += TAP_W
    row.x1 = x

    # contact columns: li1 over the licons, one mcon, a met1 stub to the net's lane, via1 on the lane
    for xc, net, w in stubs:
        ys = licon_column(w)
        lo, hi = ys[0] - CUT / 2 - 0.08, ys[-1] + CUT / 2 + 0.08
        dr.box("li", xc - CUT / 2, y0 + lo, xc + CUT / 2, y0 + hi)
        dr.sq("mcon", xc, y0, CUT)
        yl = row.lanes[(net, "sd")]
        a = min(-CUT / 2 - 0.06, yl - 0.075 - 0.085)
        b = max(CUT / 2 + 0.06, yl + 0.075 + 0.085)
        dr.box("met1", xc - STUB_W / 2, y0 + a, xc + STUB_W / 2, y0 + b)
        dr.sq("via", xc, y0 + yl, 0.15)
    # source/drain lanes: met2 along the row
    for (net, role), yl in row.lanes.items():
        if role == "sd":
            xs = [s[0] for s in stubs if s[1] == net]
            dr.box("met2", row.x0 - EXIT, y0 + yl - LANE_W / 2, max(xs) + 0.16, y0 + yl + LANE_W / 2)
            exits.append((net, y0 + yl, row.x0 - EXIT))
    # shield lanes: met2 as long as the lane they guard
    for quiet, shield in row.shields:
        xs = [s[0] for s in stubs if s[1] == quiet]
        if not xs:
            continue
        yl = row.lanes[(shield, "shield")]
        dr.box("met2", row.x0 - EXIT, y0 + yl - LANE_W / 2, max(xs) + 0.16, y0 + yl + LANE_W / 2)
        exits.append((shield, y0 + yl, row.x0 - EXIT))

    # gates: poly fingers, straps on their lanes where neighbouring fingers share a net and side
    runs = []
    for side in ("up", "down"):
        cur = None
        for gx0, gx1, net, s, w in gate_fingers:
            if s != side:
                continue
            if cur and cur[2] == net:
                cur[1] = gx1
            else:
                cur = [gx0, gx1, net, side]
                runs.append(cur)
    for gx0, gx1, net, side, w in gate_fingers:
        yl = row.lanes[(net, side)]
        if side == "up":
            dr.box("poly", gx0, y0 - w / 2 - ENDCAP, gx1, y0 + yl + STRAP_H / 2)
        else:
            dr.box("poly", gx0, y0 + yl - STRAP_H / 2, gx1, y0 + w / 2 + ENDCAP)
    lane_reach = {}
    for gx0, gx1, net, side in runs:
        yl = row.lanes[(net, side)]
        dr.box("poly", gx0, y0 + yl - STRAP_H / 2, gx1, y0 + yl + STRAP_H / 2)
        xc = snap((gx0 + gx1) / 2)
        dr.sq("licon", xc, y0 + yl, CUT)
        lane_reach[(net, side)] = max(lane_reach.get((net, side), -1e9), xc)
    for side in ("up", "down"):
        ys = [yl for (n, s), yl in row.lanes.items() if s == side]
        if ys:
            # one band over all of a side's gate lanes
            dr.box("npc", row.x0, y0 + min(ys) - CUT / 2 - NPC_ENC, row.x1, y0 + max(ys) + CUT / 2 + NPC_ENC)
    ys = y0 + row.lanes[(row.tie, "strip")]
    dr.box("tap", row.x0, ys - STRIP_H / 2, row.x1, ys + STRIP_H / 2)
    dr.box(tie_imp, row.x0 - IMP_ENC, ys - STRIP_H / 2 - IMP_ENC, row.x1 + IMP_ENC, ys + STRIP_H / 2 + IMP_ENC)
    xl = row.x0 + 0.2
    while xl + 0.2 + CUT / 2 < row.x1:
        dr.sq("licon", xl + CUT / 2, ys, CUT)
        lane_reach[(row.tie, "strip")] = xl + CUT / 2
        xl += 4 * CUT
    xe = row.x0 - EXIT
    for (net, side), xr in lane_reach.items():
        yl = y0 + row.lanes[(net, side)]
        dr.box("li", xe - CUT / 2, yl - CUT / 2, xr + CUT / 2 + 0.08, yl + CUT / 2)
        dr.sq("mcon", xe, yl, CUT)
        dr.box("met1", xe - 0.18, yl - 0.13, xe + 0.18, yl + 0.13)
        dr.sq("via", xe, yl, 0.15)
        dr.box("met2", xe - 0.16, yl - LANE_W / 2, xe + 0.16, yl + LANE_W / 2)
        exits.append((net, yl, xe + 0.16))


# ---------------------------------------------------------------- the rows of drato_core
def one_finger(w, l, gate, side, a, b, tag):
    return Island(w, l, [(gate, side)], [a, b], tag)


def make_rows(sizes, cols):
    rows = []
    # NMOS: inverters, switches, load mirror
    sw_n, sw_p, inv_n, inv_p = sizes.sw_n, sizes.sw_p, sizes.inv_n, sizes.inv_p
    bits = range(sizes.bits)
    rows.append(Row("n", "VSS", [one_finger(inv_n[0], inv_n[1], f"TC{i}", "up", "VSS", f"tcb{i}", f"inv{i}")
                                for i in bits], "inv_n"))
    isl = []
    for i in bits:
        isl.append(one_finger(sw_n[0], sw_n[1], f"TC{i}", "up", "INF", f"gb{i}", f"swb{i}"))
        isl.append(one_finger(sw_n[0], sw_n[1], f"tcb{i}", "down", "INR", f"ga{i}", f"swa{i}"))
    rows.append(Row("n", "VSS", isl, "sw_n"))
    order = line_centroid({"nl": sizes.n_diode, "no": sizes.n_out})
    load = [one_finger(sizes.lu_w, sizes.lu_l, "VSS", "up", "VSS", "VSS", "dummy")]
    for g in order:
        if g == "nl":
            load.append(one_finger(sizes.lu_w, sizes.lu_l, "DL", "up", "VSS", "DL", "nl"))
        elif g == "no":
            load.append(one_finger(sizes.lu_w, sizes.lu_l, "DL", "up", "VSS", "O1", "no"))
        else:
            load.append(one_finger(sizes.lu_w, sizes.lu_l, "VSS", "up", "VSS", "VSS", "dummy"))
    load.append(one_finger(sizes.lu_w, sizes.lu_l, "VSS", "up", "VSS", "VSS", "dummy"))
    for _ in range(sizes.n_second):
        load.append(one_finger(sizes.lu_w, sizes.lu_l, "O1", "down", "VSS", "PG", "n2"))
    rows.append(Row("n", "VSS", load, "load"))
    nblock = rows[:]

    # n-well on ts: switch PMOS, then the array
    isl = []
    for i in bits:
        isl.append(one_finger(sw_p[0], sw_p[1], f"TC{i}", "up", "ts", f"gb{i}", f"swpb{i}"))
        isl.append(one_finger(sw_p[0], sw_p[1], f"tcb{i}", "down", "ts", f"ga{i}", f"swpa{i}"))
    tsblock = [Row("p", "ts", isl, "sw_p")]
    grid, n_rows = array_grid(sizes, cols)
    fw, fl = sizes.finger_w, sizes.finger_l
    half_l = sizes.ring_unit_fingers // 2
    half_r = sizes.ring_unit_fingers - half_l
    for r in range(n_rows):
        islands = []
        # row-end dummy finger, then each cell: half the VRING-side unit (sources on ts, drains on DL,
        # alternating from a source), the VRES-side finger on its own island, the other half
        cur = Island(fw, fl, [("ts", "up")], ["ts", "ts"], "b")
        for c in range(cols):
            g = grid[(r, c)]
            if g is None:
                bnet = anet = dnet = onet = "ts"
            elif g == "base":
                bnet, anet, dnet, onet = "INF", "INR", "DL", "O1"
            else:
                bnet, anet, dnet, onet = f"gb{g}", f"ga{g}", "DL", "O1"
            for k, half in enumerate((half_l, half_r)):
                if half % 2:
                    raise ValueError("a VRING-side half unit of an odd number of fingers is not drawn")
                for j in range(half):
                    cur.gates.append((bnet, "up"))
                    cur.diffs.append(dnet if j % 2 == 0 else "ts")
                if k == 0:
                    islands.append(cur)
                    islands.append(Island(fw, fl, [(anet, "down")], ["ts", onet], "a"))
                    cur = Island(fw, fl, [], ["ts"], "b")
        cur.gates.append(("ts", "up"))
        cur.diffs.append("ts")
        islands.append(cur)
        # O1 is the OTA's high-impedance output: beside the ts lane it had 145 fF of met2 coupling to the
        # common source, 39 fF with a VSS lane between them. With the coupling the high range at ss, 0 C
        # cycled by 4% of its period, with the shield alone by 3%; drato_comp's zero resistor, halved in the
        # high range, ends the cycle (docs/failures.md)
        row = Row("p", "ts", islands, f"array{r}", shields=(("O1", "VSS"),))
        row.cells = [grid[(r, c)] for c in range(cols)]
        tsblock.append(row)

    # n-well on VDD: inverter PMOS, mirror
    vblock = [Row("p", "VDD", [one_finger(inv_p[0], inv_p[1], f"TC{i}", "up", "VDD", f"tcb{i}", f"invp{i}")
                               for i in bits], "inv_p")]
    order = line_centroid({"md": sizes.n_md, "m1": sizes.n_m1, "m2": sizes.n_m2, "t": sizes.n_tail})
    drain = {"md": "PG", "m1": "VRES", "m2": "VRING", "t": "ts"}
    mir = [one_finger(sizes.mu_w, sizes.mu_l, "VDD", "up", "VDD", "VDD", "dummy")]
    for g in order:
        if g is None:
            mir.append(one_finger(sizes.mu_w, sizes.mu_l, "VDD", "up", "VDD", "VDD", "dummy"))
        else:
            mir.append(one_finger(sizes.mu_w, sizes.mu_l, "PG", "up", "VDD", drain[g], g))
    mir.append(one_finger(sizes.mu_w, sizes.mu_l, "VDD", "up", "VDD", "VDD", "dummy"))
    vblock.append(Row("p", "VDD", mir, "mirror"))
    return [nblock, tsblock, vblock], grid, n_rows


class Plan:
    """A drawer that only records: place() with it gives every finger's place without klayout."""

    def box(self, *a):
        pass

    sq = text = box


def place(sizes, cols, dr):
    """Stack the rows, draw them with dr, wire every lane to its riser; returns (blocks, grid, rows)."""
    blocks, grid, n_rows = make_rows(sizes, cols)
    nets = []
    for block in blocks:
        for row in block:
            for (net, _), _ in row.plan_lanes().items():
                if net not in nets:
                    nets.append(net)
    order = [p for p in PORTS if p in nets] + sorted(n for n in nets if n not in PORTS)
    riser_x = {n: snap(i * RISER_PITCH + RISER_W / 2) for i, n in enumerate(order)}
    x0 = snap(len(order) * RISER_PITCH + 2.0 + EXIT)
    prev_hi = None
    exits = []
    wells = []
    for block in blocks:
        first = True
        # the array's rows on one pitch, so that mirrored rows lie equally far from the centre row
        arr = [r.extent() for r in block if r.name.startswith("array")]
        for row in block:
            lo, hi = row.extent()
            if row.name.startswith("array"):
                lo, hi = min(e[0] for e in arr), max(e[1] for e in arr)
            if prev_hi is None:
                row.y = -lo
            else:
                row.y = snap(prev_hi - lo + (BLOCK_SPACE if first else ROW_SPACE))
            prev_hi = row.y + hi
            row.x0 = x0
            first = False
            draw_row(dr, row, exits)
        if block[0].kind == "p":
            ys = [r.y for r in block]
            w = [r.widths() for r in block]
            wells.append((x0 - WELL_ENC, block[0].y - max(w[0], 0.42) / 2 - WELL_ENC,
                          max(r.x1 for r in block) + WELL_ENC,
                          block[-1].y + block[-1].lanes[(block[-1].tie, "strip")] + STRIP_H / 2 + WELL_ENC))
    for wb in wells:
        dr.box("nwell", *wb)
    # risers and their via2s
    span = {}
    for net, yl, xs in exits:
        xr = riser_x[net]
        dr.box("met2", xr - 0.2, yl - LANE_W / 2, xs, yl + LANE_W / 2)
        dr.sq("via2", xr, yl, 0.2)
        lo, hi = span.get(net, (yl, yl))
        span[net] = (min(lo, yl), max(hi, yl))
    for net, (lo, hi) in span.items():
        xr = riser_x[net]
        lo, hi = lo - 0.2, hi + 0.2
        if hi - lo < 1.0:
            hi = lo + 1.0
        dr.box("met3", xr - RISER_W / 2, lo, xr + RISER_W / 2, hi)
        if net in PORTS:
            dr.text("met3_label", net, xr, snap((lo + hi) / 2))
    missing = [p for p in PORTS if p not in span]
    if missing:
        raise ValueError(f"ports with no wire: {missing}")
    return blocks, grid, n_rows


def build(schematic, cols, out):
    import klayout.db as db
    sizes = read_sizes(schematic)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drato_core")
    blocks, grid, n_rows = place(sizes, cols, Drawer(layout, top))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return sizes, blocks, grid, n_rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--schematic", default="cells/drato_core.spice")
    ap.add_argument("--cols", type=int, default=3, help="array columns (odd)")
    ap.add_argument("--out", default="build/layout/drato_core.gds")
    a = ap.parse_args(argv)
    try:
        sizes, blocks, grid, n_rows = build(a.schematic, a.cols, a.out)
    except ValueError as e:
        print(f"drato_core layout: {e}", file=sys.stderr)
        return 1
    n = sum(len(i.gates) for b in blocks for r in b for i in r.islands)
    print(f"wrote {a.out}: {n} fingers, array {n_rows} x {a.cols} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
