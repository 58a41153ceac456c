"""Put the drawn straps of the stage cells into an extracted netlist, for a hand run (capacitance is all that
signoff extracts from these cells; docs/design-notes.md, "Drawn core: lna_stage1").

    python3 layout/lib/add_straps.py CELLS.spice STRAPS.txt [--rfactor 1.23] > CELLS_R.spice

STRAPS.txt holds the `strap` lines that layout/lna_stage1.tcl and layout/lna_stage.tcl print (make layout),
each after a line `cell NAME`: per device column k its base, collector, emitter, Q1-Q2 joint and Q2 base legs
(vcleg), per column pair i its tail and VSS bus path, per link i (i >= 1) the emitter strap from pair i - 1's axis
to pair i's, per k >= 1 the VC bus from column k - 1 to k (vcbus), and per end s (0 left, 1 right) the VC bus out
to its stack (vcend), the stack to the decoupling cap (vccap) and the cap's bottom plate to RDD (vcdamp); R at
27 C (times --rfactor, 1.23 for 85 C) and L; and `column k p|n`, each column's side, left to right. The
extracted devices carry no names, so the P devices (base BP) take the P columns and the N devices the N columns,
in the order found; columns of one side differ only in their bus lengths. Column k is in pair k // 2. Series R and L go between each device
terminal and its net; the pairs' emitter nodes are chained by the strap between neighbouring pairs (the net e
stays on pair 0); the VC bus nodes vcb0 .. vcb(2 npair - 1) are chained left to right, the net vc (its extracted
capacitance) at the centre of the segment across x = 0; RCD lands on the left end, each cap on its own side's
(told by its bottom plate's extracted name, net_n...: left of x = 0).
"""
import argparse
import re
import sys
from collections import defaultdict

import numpy as np


def read_straps(path):
    """({cell: {(what, k): (R, L)}}, {cell: {(what, k): (x_from, x_to, y, z, w, t)}}) from the stage scripts' lines."""
    straps, geoms, cell = defaultdict(dict), defaultdict(dict), None
    for line in open(path):
        f = line.split()
        if not f or f[0] not in ("cell", "strap", "geom", "column"):
            continue
        if f[0] == "cell":
            cell = f[1]
            continue
        if cell is None:
            sys.exit(f"{path}: a {f[0]} line before any 'cell' line")
        if f[0] == "strap":
            straps[cell][(f[1], int(f[2]))] = (float(f[3]), float(f[4]))
        elif f[0] == "column":
            straps[cell][("column", int(f[1]))] = f[2]
        else:
            geoms[cell][(f[1], int(f[2]))] = tuple(float(v) for v in f[3:9])
    if not straps:
        sys.exit(f"{path}: no strap lines")
    return straps, geoms


# Partial inductance of straight x-directed bars (Ruehli's partial elements; Grover's filament formula): two
# parallel filaments from a1 to a2 and b1 to b2 at distance d carry M = mu0/4pi [F(b2 - a1) - F(b1 - a1)
# - F(b2 - a2) + F(b1 - a2)], F(z) = z asinh(z/d) - sqrt(z^2 + d^2); a bar's self term is the same with d its
# cross-section's geometric mean distance, 0.2235 (w + t), which gives ln(2l/(w + t)) + 0.5 for l >> w + t.
# Lengths in um: mu0/4pi = 1e-13 H/um.
def _f(z, d):
    return z * np.arcsinh(z / d) - np.sqrt(z * z + d * d)


def mutual(g1, g2):
    """M between two bars (x_from, x_to, y, z, w, t), signed by their directions (H)."""
    a1, a2 = sorted(g1[:2])
    b1, b2 = sorted(g2[:2])
    gmd = 0.2235 * ((g1[4] + g1[5]) + (g2[4] + g2[5])) / 2
    d = max(np.hypot(g1[2] - g2[2], g1[3] - g2[3]), gmd)
    m = 1e-13 * (_f(b2 - a1, d) - _f(b1 - a1, d) - _f(b2 - a2, d) + _f(b1 - a2, d))
    return m * np.sign(g1[1] - g1[0]) * np.sign(g2[1] - g2[0])


def coupled(inductors):
    """The K lines coupling every pair of inductors [(name, bar)], and their partial inductance matrix (H)."""
    n = len(inductors)
    lm = np.array([[mutual(inductors[i][1], inductors[j][1]) for j in range(n)] for i in range(n)])
    if np.min(np.linalg.eigvalsh(lm)) <= 0:
        sys.exit("the partial inductance matrix is not positive definite")
    lines = []
    for i in range(n):
        for j in range(i + 1, n):
            k = lm[i, j] / np.sqrt(lm[i, i] * lm[j, j])
            if abs(k) >= 1e-3:
                lines.append(f"K_{inductors[i][0]}_{inductors[j][0]} {inductors[i][0]} {inductors[j][0]} {k:.5f}")
    return lines, lm


def patch_cell(lines, st, rfac, geo=None):
    """lines: the body of one extracted .subckt; returns the new body. With geo (the cell's geom lines) the
    straps that have a bar take their partial self L from it and are coupled to each other."""
    out, extra = [], []
    bars = []                                   # (inductor name, its bar) where geo gives one
    n = {"p": 0, "n": 0, "p2": 0, "n2": 0}
    cols = {s: sorted(k for (w, k), v in st.items() if w == "column" and v == s) for s in ("p", "n")}
    rt = 0
    caps = []
    npair = max(k for (w, k) in st if w == "tail") + 1
    if len(cols["p"]) != npair or len(cols["n"]) != npair:
        sys.exit(f"the column lines give {len(cols['p'])} P and {len(cols['n'])} N columns for {npair} pairs")

    def inductor(name, a, b, l, bar):
        if geo is not None and bar is not None:
            bars.append((name, bar))
            extra.append(f"{name} {a} {b} @{name}@")     # its partial self L, set once all bars are known
        else:
            extra.append(f"{name} {a} {b} {l:.5g}")

    def series(tag, a, b, key):
        r, l = st[key]
        mid = f"{a}_{tag}m"
        extra.append(f"Rs_{tag} {a} {mid} {r * rfac:.5g}")
        inductor(f"Ls_{tag}", mid, b, l, (geo or {}).get(key))

    for line in lines:
        f = line.split()
        if f and f[0].startswith("X") and len(f) > 5 and f[5].lower() == "npn13g2":
            c, b, e, s = f[1:5]
            if b.upper() in ("BP", "BN"):          # Q1
                side = "p" if b.upper() == "BP" else "n"
                if n[side] >= npair:
                    sys.exit(f"more {side.upper()} Q1 than the {npair} {side.upper()} columns")
                k = cols[side][n[side]]
                n[side] += 1
                i = k // 2
                series(f"b{k}", f"sb{k}", b, ("base", k))
                series(f"e{k}", f"se{k}", f"ea{i}" if i else "e", ("emit", k))
                series(f"x{k}", f"sx{k}", c, ("xj", k))
                out.append(f"{f[0]} sx{k} sb{k} se{k} {s} " + " ".join(f[5:]))
                continue
            if b.lower() == "vc":                  # Q2
                side = "p" if c.upper() == "CP" else "n"
                if n[side + "2"] >= npair:
                    sys.exit(f"more {side.upper()} Q2 than the {npair} {side.upper()} columns")
                k = cols[side][n[side + "2"]]
                n[side + "2"] += 1
                series(f"c{k}", f"sc{k}", c, ("coll", k))
                series(f"vg{k}", f"svb{k}", f"vcb{k}", ("vcleg", k))
                out.append(f"{f[0]} sc{k} svb{k} {e} {s} " + " ".join(f[5:]))
                continue
        if f and f[0].startswith("X") and len(f) > 4 and f[3] == "cap_cmim" and f[1] == "vc":
            # a decoupling cap: its side from the extracted name of its bottom plate (net_n<x>_...: left of x = 0)
            m = re.match(r"net_(n?)\d", f[2])
            if not m:
                sys.exit(f"cannot tell the side of the cap on {f[2]}")
            sd = 0 if m.group(1) else 1
            caps.append(sd)
            series(f"vk{sd}", f"vce{sd}", f"vct{sd}", ("vccap", sd))
            r, _ = st[("vcdamp", sd)]
            extra.append(f"Rs_vd{sd} {f[2]}_c {f[2]} {r * rfac:.5g}")
            out.append(f"{f[0]} vct{sd} {f[2]}_c " + " ".join(f[3:]))
            continue
        if f and f[0].startswith("X") and len(f) > 4 and f[4] == "rppd" and f[1] == "VCAS" and f[2] == "vc":
            out.append(f"{f[0]} VCAS vce0 " + " ".join(f[3:]))       # RCD, on the left stack
            continue
        if f and f[0].startswith("X") and len(f) > 4 and f[4] == "rppd" and "w=4u" in f and f[1] == "e":
            i = rt
            rt += 1
            series(f"t{i}", f"st{i}", f"ea{i}" if i else "e", ("tail", i))
            series(f"v{i}", f"sv{i}", f[2], ("vss", i))
            out.append(f"{f[0]} st{i} sv{i} " + " ".join(f[3:]))
            continue
        out.append(line.rstrip("\n"))
    if rt != npair or n["p"] != npair or n["n"] != npair:
        sys.exit(f"found {rt} tail units, {n['p']} + {n['n']} Q1 for {npair} pairs")
    # the emitter strap between neighbouring pairs' axes, as drawn (the `strap link` lines: two pitches a link where
    # a pair is two columns). The first cut took twice a pad's half strap, p - 2 hw = 5.35 um, for a 14.4 um link
    for i in range(1, npair):
        if ("link", i) not in st:
            sys.exit(f"no 'strap link {i}' line: run make layout again for the link lines")
        r, l = st[("link", i)]
        a = f"ea{i - 1}" if i > 1 else "e"
        extra.append(f"Rs_l{i} {a} sl{i} {r * rfac:.5g}")
        inductor(f"Ls_l{i}", f"sl{i}", f"ea{i}", l, (geo or {}).get(("link", i)))
    # the VC bus: column k - 1 to k, the segment across x = 0 split at the centre, where the net vc (its extracted
    # capacitance) stays; each end out to its stack (vce0 left, with RCD, vce1 right)
    ncol = 2 * npair
    for k in range(1, ncol):
        r, l = st[("vcbus", k)]
        if k == npair:
            g = (geo or {}).get(("vcbus", k))
            xm = None if g is None else (g[0] + g[1]) / 2
            extra.append(f"Rs_vb{k}a vcb{k - 1} svm{k}a {r * rfac / 2:.5g}")
            inductor(f"Ls_vb{k}a", f"svm{k}a", "vc", l / 2, None if g is None else (g[0], xm) + g[2:])
            extra.append(f"Rs_vb{k}b vc svm{k}b {r * rfac / 2:.5g}")
            inductor(f"Ls_vb{k}b", f"svm{k}b", f"vcb{k}", l / 2, None if g is None else (xm, g[1]) + g[2:])
        else:
            series(f"vb{k}", f"vcb{k - 1}", f"vcb{k}", ("vcbus", k))
    series("ve0", "vcb0", "vce0", ("vcend", 0))
    series("ve1", f"vcb{ncol - 1}", "vce1", ("vcend", 1))
    if sorted(caps) != [0, 1] or n["p2"] != npair or n["n2"] != npair:
        sys.exit(f"found caps on sides {caps}, {n['p2']} + {n['n2']} Q2 for {npair} pairs")
    if geo is not None:
        missing = sorted(set(geo) - set(st))
        if missing or not bars:
            sys.exit(f"geom lines with no strap line, or none used: {missing}")
        klines, lm = coupled(bars)
        self_l = {f"@{name}@": f"{lm[i, i]:.5g}" for i, (name, _) in enumerate(bars)}
        extra = [" ".join(self_l.get(t, t) for t in ln.split()) for ln in extra] + klines
    return out + extra


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells")
    ap.add_argument("straps")
    ap.add_argument("--rfactor", type=float, default=1.23)
    ap.add_argument("--mutual", action="store_true",
                    help="partial self and mutual L for the straps that have geom lines (emitter strap, VC bus)")
    a = ap.parse_args(argv)
    straps, geoms = read_straps(a.straps)
    if a.mutual and not geoms:
        sys.exit(f"{a.straps}: --mutual, but no geom lines")
    text = open(a.cells).read().splitlines(True)
    out, body, cell, done = [], [], None, set()
    for line in text:
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m and m.group(1) in straps:
            cell = m.group(1)
            out.append(line.rstrip("\n"))
            continue
        if cell and re.match(r"\.ends", line, re.I):
            out += patch_cell(body, straps[cell], a.rfactor, geoms[cell] if a.mutual else None)
            out.append(line.rstrip("\n"))
            done.add(cell)
            cell, body = None, []
            continue
        if cell:
            body.append(line)
        else:
            out.append(line.rstrip("\n"))
    missing = set(straps) - done
    if missing:
        sys.exit(f"{a.cells}: no extracted .subckt for {sorted(missing)}")
    print("\n".join(out))


if __name__ == "__main__":
    main()
