"""layout/lib/add_straps.py on a small stage core (tests/cases/stage_extracted_2pair.spice and its strap lines):
every device terminal and the VC bus get their series R and L, and the DC resistances between nodes are the sums
of the strap lines' R along the drawn paths."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def strapped(rfactor=1.0):
    out = subprocess.run([sys.executable, str(ROOT / "layout/lib/add_straps.py"),
                          str(CASES / "stage_extracted_2pair.spice"), str(CASES / "stage_straps_2pair.txt"),
                          "--rfactor", str(rfactor)], capture_output=True, text=True, check=True).stdout
    return out.splitlines()


def resistance(lines, a, b):
    """DC resistance between nodes a and b: the R elements, each L a short (1 uOhm), every device left out."""
    edges = []
    for ln in lines:
        f = ln.split()
        if f and f[0][0] in "RL" and len(f) == 4:
            edges.append((f[1], f[2], float(f[3]) if f[0][0] == "R" else 1e-6))
    nodes = sorted({n for e in edges for n in e[:2]})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.eye(len(nodes)) * 1e-9      # a leak to ground from each node: the parts not joined to a and b float
    for x, y, r in edges:
        i, j = idx[x], idx[y]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    # inject 1 A at a, take it out at b (b grounded)
    keep = [i for i in range(len(nodes)) if i != idx[b]]
    rhs = np.zeros(len(nodes))
    rhs[idx[a]] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], rhs[keep])
    return float(v[keep.index(idx[a])])


def devices(lines, model):
    return [ln.split() for ln in lines if len(ln.split()) > 5 and ln.split()[5 if model == "npn13g2" else 3] == model]


def test_q2_bases_on_the_vc_bus():
    lines = strapped()
    q2 = [f for f in devices(lines, "npn13g2") if f[2].startswith("svb")]
    assert sorted(f[2] for f in q2) == ["svb0", "svb1", "svb2", "svb3"]
    assert not [f for f in devices(lines, "npn13g2") if f[2] == "vc"]


def test_vc_bus_resistances():
    lines = strapped()
    leg = {k: 1.5 + 0.01 * k for k in range(4)}
    bus = {k: 1.6 + 0.1 * k for k in range(1, 4)}
    # column 0 to the bus's centre (the net vc): its leg, the bus from 0 to 1, half the centre segment (1 to 2)
    assert resistance(lines, "svb0", "vc") == pytest.approx(leg[0] + bus[1] + bus[2] / 2, rel=1e-4)
    # column 3 (N side) to the right end (vce1): its leg and vcend 1
    assert resistance(lines, "svb3", "vce1") == pytest.approx(leg[3] + 12.0, rel=1e-4)
    # the left end to the right end: the whole bus and both vcend
    assert resistance(lines, "vce0", "vce1") == pytest.approx(11.0 + sum(bus.values()) + 12.0, rel=1e-4)


def test_caps_rcd_and_damping():
    lines = strapped()
    caps = {f[1]: f[2] for f in (ln.split() for ln in lines) if len(f) > 3 and f[3] == "cap_cmim"}
    assert caps == {"vct0": "net_n51_n7_17_c", "vct1": "net_31_n7_17_c"}
    rcd = [ln.split() for ln in lines if ln.startswith("X3 ")]
    assert rcd[0][1:3] == ["VCAS", "vce0"]
    assert resistance(lines, "vce0", "vct0") == pytest.approx(16.0, rel=1e-4)
    assert resistance(lines, "net_n51_n7_17_c", "net_n51_n7_17") == pytest.approx(15.0, rel=1e-4)


def test_rfactor_scales_every_r():
    a, b = strapped(1.0), strapped(1.23)
    assert resistance(b, "vce0", "vce1") == pytest.approx(1.23 * resistance(a, "vce0", "vce1"), rel=1e-4)


def test_missing_vc_lines_fail(tmp_path):
    text = (CASES / "stage_straps_2pair.txt").read_text()
    short = "\n".join(ln for ln in text.splitlines() if "vccap" not in ln) + "\n"
    tmp = tmp_path / "short.txt"
    tmp.write_text(short)
    r = subprocess.run([sys.executable, str(ROOT / "layout/lib/add_straps.py"),
                        str(CASES / "stage_extracted_2pair.spice"), str(tmp)], capture_output=True, text=True)
    assert r.returncode != 0


def _module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("add_straps", ROOT / "layout/lib/add_straps.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_partial_inductance_known_answers():
    m = _module()
    # Grover: two parallel filaments of length l at distance d: mu0/2pi [l asinh(l/d) - sqrt(l^2 + d^2) + d]
    l, d = 10.0, 2.0
    grover = 2e-13 * (l * np.arcsinh(l / d) - np.hypot(l, d) + d)
    assert m.mutual((0, l, 0, 0, 0.1, 0.1), (0, l, d, 0, 0.1, 0.1)) == pytest.approx(grover, rel=1e-9)
    # the sign follows the directions
    assert m.mutual((0, l, 0, 0, 0.1, 0.1), (l, 0, d, 0, 0.1, 0.1)) == pytest.approx(-grover, rel=1e-9)
    # a bar's self term, l >> w + t: mu0 l/2pi [ln(2l/(w + t)) + 0.5], within 1%
    w, t, l = 0.6, 0.4, 200.0
    assert m.mutual((0, l, 0, 0, w, t), (0, l, 0, 0, w, t)) == pytest.approx(
        2e-13 * l * (np.log(2 * l / (w + t)) + 0.5), rel=1e-2)
    # a bar cut in two: the halves' selfs and twice their mutual add up to the whole bar's self
    g = (0, l, 0, 0, w, t)
    a, b = (0, l / 2, 0, 0, w, t), (l / 2, l, 0, 0, w, t)
    whole = m.mutual(g, g)
    assert m.mutual(a, a) + m.mutual(b, b) + 2 * m.mutual(a, b) == pytest.approx(whole, rel=1e-9)


def test_mutual_netlist(tmp_path):
    text = (CASES / "stage_straps_2pair.txt").read_text()
    geo = ["geom emit 0 -10.0 -7.2 0 4.9 1.5 5.0", "geom emit 1 -4.4 -7.2 0 4.9 1.5 5.0",
           "geom emit 2 4.4 7.2 0 4.9 1.5 5.0", "geom emit 3 10.0 7.2 0 4.9 1.5 5.0",
           "geom link 1 -7.2 7.2 0 4.9 1.5 5.0"] + [
           f"geom vcbus {k} {(k - 2.5) * 7.2:.2f} {(k - 1.5) * 7.2:.2f} 4.4 1.29 0.6 0.42" for k in range(1, 4)]
    st = tmp_path / "st.txt"
    st.write_text(text + "\n".join(geo) + "\n")
    out = subprocess.run([sys.executable, str(ROOT / "layout/lib/add_straps.py"),
                          str(CASES / "stage_extracted_2pair.spice"), str(st), "--mutual", "--rfactor", "1"],
                         capture_output=True, text=True, check=True).stdout.splitlines()
    ks = [ln.split() for ln in out if ln.startswith("K_")]
    assert ks and all(abs(float(k[3])) < 1 for k in ks)
    # the link (-7.2 to 7.2, +x) and the centre VC half-segments (+x) couple positively, 4.4 um apart
    assert any(k[1] == "Ls_l1" and k[2].startswith("Ls_vb2") and float(k[3]) > 0 for k in ks)
    # the same DC resistances as without --mutual
    assert resistance(out, "vce0", "vce1") == pytest.approx(resistance(strapped(), "vce0", "vce1"), rel=1e-6)
