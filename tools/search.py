#!/usr/bin/env python3
"""TC code from two probe codes: where D = F(0 C) - F(70 C) crosses zero

D is taken as linear in a law of the code: in ln(1 + code) for an offset n*UT*ln(1 + code), or in the
code itself for equal offset steps. The drift bench measures D at two probes, takes the crossing, and
checks the chosen code and its neighbour on the whole circuit.
"""
import math

LOG_LAW = (math.log1p, math.expm1)          # offset n*UT*ln(1 + code): D linear in ln(1 + code)
LINEAR_LAW = (float, float)                 # equal offset steps: D linear in the code


def balanced_law(base, units=31):
    """Offset n*UT*ln((base + code) / (base + units - code)) of a two-sided array, whose code moves
    units from one input's side to the other's: D linear in that logarithm."""
    def forward(code):
        return math.log((base + code) / (base + units - code))

    def inverse(u):
        return ((base + units) * math.exp(u) - base) / (1 + math.exp(u))

    return forward, inverse


class SearchError(RuntimeError):
    pass


def crossing_code(d, law=LINEAR_LAW, lo=0, hi=31):
    """(code, railed) from D at two probe codes, D taken as linear in law[0](code) (law[1] is its
    inverse). The crossing is rounded to the nearest code; a crossing outside lo..hi is railed at that
    end, and railed is then that code (else None)."""
    if len(d) != 2:
        raise SearchError("two probe codes are needed")
    (c1, d1), (c2, d2) = sorted(d.items())
    if not (math.isfinite(d1) and math.isfinite(d2)):
        raise SearchError(f"F(0) - F(70) is not a number at a probe: {d}")
    if d1 == d2:
        raise SearchError(f"F(0) - F(70) is the same at codes {c1} and {c2}: the code does not act")
    forward, inverse = law
    u1, u2 = forward(c1), forward(c2)
    wanted = inverse(u1 - d1 * (u2 - u1) / (d2 - d1))
    code = min(max(round(wanted), lo), hi)
    railed = None if lo - 0.5 <= wanted <= hi + 0.5 else code
    return code, railed
