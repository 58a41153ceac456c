"""Per-stage runs: each stage cell alone, differential two-port at 100-200 GHz, ideal bias, at a corner.

    python3 -m tune.stages CORNER [OUT]     table of MAG/MSG at 130, 140 and 150 GHz, and K, NFmin and Zopt at
                                            140 GHz, per stage kind, current per instance and cascode-base
                                            voltage (the record of R7; the band's bound, R30)

The stage (lna_stage1: 4 + 4 instances a side; lna_stage: 5 + 5) is driven and read through ideal differential
couplers (bench elements: a VCVS senses V(p) - V(n), two CCCS put the port current into p and out of n; 100 Ohm
ports), so the two-port is the stage's differential mode alone. Bias: bases through 1 uH from a base voltage that
a bounded Newton search (6 steps) sets for the wanted stage current, taken as the collector supply's current
(ngspice ties any node named GND to ground, so a cell's GND pin cannot be measured on its own); collectors through
1 uH from VCC; the cascode bases on an ideal VCAS through the stage's own damping rppd. .sp with noise (ngspice's
donoise) gives S, the noise-current correlation Cy (A^2/Hz, one-sided) and NFmin/Sopt. The kit's npn13G2 as
shipped (sw_nqs = 0: excess phase off).
"""

import os
import sys
from pathlib import Path

import numpy as np

from ridgeband import raw, rf
from tune import kit

ROOT = kit.ROOT
KINDS = {"lna_stage1": 8, "lna_stage": 10}       # common-emitter instances per stage (both sides)
I_INST = (0.8e-3, 1.0e-3, 1.2e-3, 1.4e-3)          # A per instance at 27 C (scaled by the PTAT factor)
VCAS_DROP = (0.05, 0.10, 0.16)                      # V below VCC for the cascode bases
T_NOM = 300.15


def ptat(corner):
    """The PTAT reference's factor at a corner: T / 300.15 K."""
    return (kit.corners()[corner]["temp"] + 273.15) / T_NOM


def netlist(kind, corner=None):
    """The stage's netlist: the xschem netlist, or signoff's extraction of the drawn block
    (build/extracted/<kind>.spice, which `signoff extract` writes) when RIDGEBAND_EXTRACTED lists the kind
    (comma-separated; `make tune-drawn` sets it). With RIDGEBAND_STRAPS=1 as well, the extraction with the drawn
    straps' R and L put in at the corner's temperature (build/straps/<corner>/<kind>_straps.spice, which
    tune.straps writes; `make tune-drawn TUNE_STRAPS=1`). A listed kind with no such file fails."""
    if kind in os.environ.get("RIDGEBAND_EXTRACTED", "").split(","):
        drawn = ROOT / "build/extracted" / f"{kind}.spice"
        if os.environ.get("RIDGEBAND_STRAPS") == "1":
            if corner is None:
                raise ValueError("RIDGEBAND_STRAPS needs the corner")
            drawn = ROOT / "build/straps" / corner / f"{kind}_straps.spice"
        if not drawn.exists():
            raise FileNotFoundError(f"{drawn}: run `signoff extract` (and tune.straps) for the drawn {kind} first")
        return drawn
    return ROOT / "build/xschem" / f"{kind}.spice"


def deck(corner, kind, n_inst, points, f1=100e9, f2=200e9, step=1e9, header=None, cells=None):
    """points: [(tag, current per instance in A, VCC - VCAS in V)]; writes st_<tag>.raw per point.
    header: the models' lines (default: kit.header(corner)); cells: the netlist file that holds the stage's
    subcircuit (default: netlist(kind)). The model bench passes signoff's own."""
    vdd = kit.corners()[corner]["vdd"]
    lines = [(header or kit.header(corner)).rstrip(), f".include {cells or netlist(kind, corner)}",
             "vcc vccn 0 {vdd}", "vcas vcasn 0 {vdd - 0.05}", "vb vbn 0 0.9",
             "lbp vbn bp 1u", "lbn vbn bn 1u", "lcp vccn cp 1u", "lcn vccn cn 1u",
             f"xs bp bn cp cn vcasn 0 {kind}",
             "vp1 pa 0 dc 0 ac 1 portnum 1 z0 100", "vp2 pb 0 dc 0 ac 0 portnum 2 z0 100",
             "cpa pa xa 1u", "ea xa 0 value={v(bp) - v(bn)}", "fap 0 bp ea 1", "fan bn 0 ea 1",
             "cpb pb xb 1u", "eb xb 0 value={v(cp) - v(cn)}", "fbp 0 cp eb 1", "fbn cn 0 eb 1",
             ".control", "set filetype=binary"]
    for tag, i_inst, drop in points:
        target = i_inst * n_inst
        rt = 0.3 / target
        lines += [f"alter vcas dc = {vdd - drop}", "setplot const", "let vbv = 0.95", "let k = 0",
                  "while k < 6", "  alter vb dc = $&vbv", "  op", "  let itot = -i(vcc)",
                  f"  let vbv = vbv + ({target} - itot) * {rt * 1.1:.6g}", "  setplot const",
                  "  let k = k + 1", "end", "alter vb dc = $&vbv", "op",
                  f"print -i(vcc) v(vbn) v(xs.e) v(xs.xp) > bias_{tag}.txt",
                  f"sp lin {int(round((f2 - f1) / step)) + 1} {f1:g} {f2:g} 1",
                  f"write st_{tag}.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(path):
    """(f, S (F,2,2) at 100 Ohm, Cy (F,2,2) in A^2/Hz, NFmin dB, Zopt Ohm) from a stage run's raw file."""
    p = raw.read_raw(path)[-1]
    f, s = rf.sparams_from_plot(p)
    cy = np.empty((f.size, 2, 2), dtype=complex)
    for i in (1, 2):
        for j in (1, 2):
            cy[:, i - 1, j - 1] = p[f"i(cy_{i}_{j})"]
    sopt = p["sopt"]
    return f, s, cy, np.real(p["nfmin"]), 100 * (1 + sopt) / (1 - sopt)


def figures(data):
    """(MAG/MSG dB at 130, 140 and 150 GHz, K, NFmin dB and Zopt at 140 GHz) of a loaded stage run."""
    f, s, cy, nfmin, zopt = data
    g, k = rf.mag_db(s)
    j = int(np.argmin(abs(f - 140e9)))
    return [rf.value_at(f, g, fx) for fx in (130e9, 140e9, 150e9)], k[j], nfmin[j], zopt[j]


def run(corner, kind, points, out, **sweep):
    """Run the points (deck's) and load each; sweep: f1, f2, step of the deck."""
    kit.run(deck(corner, kind, KINDS[kind], points, **sweep), out, f"stages_{kind}")
    return {tag: load(Path(out) / f"st_{tag}.raw") for tag, _, _ in points}


def main(argv):
    corner = argv[1]
    out = Path(argv[2] if len(argv) > 2 else ROOT / "build/tune/stages") / corner
    scale = ptat(corner)
    print(f"# per-stage runs at {corner} (tune.stages): differential two-port of each stage cell, ideal bias;")
    print(f"# current per instance = the 27 C value x {scale:.3f} (PTAT reference); values at 140 GHz but the MAG's")
    print("# stage       mA/inst(27C)  VCC-VCAS  MAG/MSG dB at 130  140  150 GHz    K   NFmin dB  Zopt (Ohm, differential)")
    for kind in KINDS:
        points = [(f"{kind}_{ii}_{iv}", i * scale, d) for ii, i in enumerate(I_INST) for iv, d in enumerate(VCAS_DROP)]
        data = run(corner, kind, points, out)
        print(f"# {kind}: {netlist(kind, corner).relative_to(ROOT)}")
        for (tag, i, d) in points:
            (g130, g140, g150), k, nfmin, zopt = figures(data[tag])
            print(f"{kind:11s}  {i / scale * 1e3:6.2f}      {d:5.2f} V   {g130:6.2f} {g140:6.2f} {g150:6.2f}       "
                  f"{k:6.3f}  {nfmin:6.2f}   {zopt.real:6.1f} {zopt.imag:+6.1f}j")


if __name__ == "__main__":
    main(sys.argv)
