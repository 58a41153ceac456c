"""The fit of the four networks (make tune): winding inductances and couplings for slow_hot gain, with the
match, bandwidth, noise and fast-corner stability held by penalties. Its output is recorded in docs/tuning.md.

    python3 -m tune.fit [--evals N] [--starts M]

Stages: per-stage runs (tune.stages) at each corner at the design bias (the stage current N I_REF with the PTAT
reference, VCAS at VCC - 0.06 V); fast_cold also at codes 0 and 31 (0.695 and 1.305 of the target), since the
search visits them. Networks: the SPICE cells as written (tune.lumped), parameters lp, ls (differential or
single-ended winding inductance) and k (stated coupling, 0.60 to 0.85 for stacked top-metal windings).
Evaluation: tune.chain, differential mode, 100 to 200 GHz. The objective is -G(140 GHz, slow_hot) plus squared
penalties: S11 above -11 dB over 130-150 GHz at any corner; 3-dB bandwidth under 27 GHz at any corner; least mu
(100-200 GHz) under 1.12 at fast_cold at the three currents; least mu from 20 to 300 GHz under 1.04 in any case
(the networks' own low-frequency floor is about 1.047: the penalty is there to catch an out-of-band resonance,
such as a first fit's S11 of +5 dB at 222 GHz at fast_cold, code 31); NF(140 GHz) over 9.5 dB at slow_hot; gain
under 17.5 dB at any corner. Nelder-Mead (scipy), bounded by a count of evaluations, from fixed starting points (the
first cut's values and fixed-seed perturbations of them). Every start's result is printed, failures too.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from ridgeband import rf
from tune import chain, kit, lumped, stages

ROOT = kit.ROOT
CELL_DIR = Path(os.environ.get("RIDGEBAND_CELL_DIR", ROOT / "spice"))
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
VCAS_DROP = 0.06
I_INST = 1.0e-3
# network: (cell, [(parameter, first-cut value, low, high)])
# start values (--start first): the first cut's networks; --start chain takes the chain's own instance lines
NETWORKS = [
    ("balun_in", [("lp", 60.6e-12, 20e-12, 250e-12), ("ls", 77.2e-12, 20e-12, 250e-12), ("k", 0.70, 0.60, 0.85)]),
    ("xfmr", [("lp", 89.9e-12, 20e-12, 250e-12), ("ls", 24.6e-12, 15e-12, 250e-12), ("k", 0.70, 0.60, 0.85)]),
    ("xfmr", [("lp", 75.5e-12, 20e-12, 250e-12), ("ls", 37.2e-12, 15e-12, 250e-12), ("k", 0.70, 0.60, 0.85)]),
    ("balun_out", [("lp", 93.7e-12, 20e-12, 250e-12), ("ls", 25.8e-12, 15e-12, 250e-12), ("k", 0.70, 0.60, 0.85)]),
]
CHAIN_INSTANCES = ["xbi", "xt12", "xt23", "xbo"]      # NAMES' instances in spice/ridgeband_lna.spice


def chain_values():
    """lp, ls, k of the four networks as the chain's instance lines set them, in NETWORKS' order."""
    text = (ROOT / "spice/ridgeband_lna.spice").read_text()
    values = []
    for inst in CHAIN_INSTANCES:
        lines = [l for l in text.splitlines() if l.split() and l.split()[0].lower() == inst]
        if len(lines) != 1:
            raise ValueError(f"expected one {inst} line in the chain, found {len(lines)}")
        params = dict(w.split("=", 1) for w in lines[0].split() if "=" in w)
        values += [lumped.number(params["lp"]), lumped.number(params["ls"]), float(params["k"])]
    return values
NAMES = ["balun_in", "xfmr12", "xfmr23", "balun_out"]
SWEEP = {"f1": 20e9, "f2": 300e9, "step": 2e9}     # the stage runs' .sp sweep
BAND = (100e9, 200e9)                               # mu_band's band


def stage_data(out):
    """corner -> {case: (stage1, stage2/3) data}; cases 'cal' and, at fast_cold, 'c0' and 'c31'."""
    data = {}
    for corner in CORNERS:
        scale = stages.ptat(corner)
        cases = {"cal": 1.0}
        if corner == "fast_cold":
            cases.update({"c0": 0.695, "c31": 1.305})
        pts1 = [(f"s1_{c}", I_INST * scale * m, VCAS_DROP) for c, m in cases.items()]
        pts2 = [(f"s2_{c}", I_INST * scale * m, VCAS_DROP) for c, m in cases.items()]
        d1 = stages.run(corner, "lna_stage1", pts1, out / corner, **SWEEP)
        d2 = stages.run(corner, "lna_stage", pts2, out / corner, **SWEEP)
        data[corner] = {c: (d1[f"s1_{c}"], d2[f"s2_{c}"]) for c in cases}
    return data


def unpack(x):
    vals, i = [], 0
    for cell, params in NETWORKS:
        p = {}
        for name, _, lo, hi in params:
            p[name] = float(np.clip(x[i], 0, 1) * (hi - lo) + lo)
            i += 1
        vals.append((cell, p))
    return vals


def pack(values):
    """Normalised x (0 to 1 between each parameter's bounds) of values listed in NETWORKS' order."""
    bounds = [(lo, hi) for _, params in NETWORKS for _, _, lo, hi in params]
    if len(values) != len(bounds):
        raise ValueError(f"{len(values)} values for {len(bounds)} parameters")
    return np.array([(v - lo) / (hi - lo) for v, (lo, hi) in zip(values, bounds)])


def evaluate(zs, d1, d2, temp_k):
    """Figures of the chain from the networks' Z (zs) and the two stage kinds' runs (d1, d2) at temp_k."""
    freq = d1[0]
    parts = [chain.passive(z, temp_k) for z in zs]
    a, ca = chain.cascade([parts[0], chain.active(d1[1], d1[2]), parts[1], chain.active(d2[1], d2[2]),
                           parts[2], chain.active(d2[1], d2[2]), parts[3]])
    s = chain.abcd_to_s(a)
    g = rf.gain_db(s[:, 1, 0])
    try:
        bw = rf.bw3db(freq, g, 140e9) / 1e9
    except ValueError:
        bw = 100.0   # band wider than the sweep
    mu = rf.mu(s)
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    return {"gain": rf.value_at(freq, g, 140e9), "bw": bw, "s11": rf.s11_max_db(freq, s[:, 0, 0], 130e9, 150e9),
            "nf": float(np.interp(140e9, freq, chain.nf_db(ca))), "mu": float(np.min(mu[band])),
            "mu_all": float(np.min(mu))}


def figures(x, data):
    """(corner, case) -> figures; each network's Z is solved once and shared by every corner."""
    freq = next(iter(data.values()))["cal"][0][0]
    ret = (CELL_DIR / "gnd_return.spice", "gnd_return")
    zs = [chain.network_z(CELL_DIR / f"{cell}.spice", cell, p, freq, ret) for cell, p in unpack(x)]
    out = {}
    for corner, cases in data.items():
        temp_k = kit.corners()[corner]["temp"] + 273.15
        for case, (d1, d2) in cases.items():
            out[(corner, case)] = evaluate(zs, d1, d2, temp_k)
    return out


def cost(x, data):
    fig = figures(x, data)
    c = -fig[("slow_hot", "cal")]["gain"]
    for (corner, case), r in fig.items():
        if case == "cal":
            c += 10 * max(0.0, r["s11"] + 11) ** 2 + 1.0 * max(0.0, 27 - r["bw"]) ** 2
            c += 5 * max(0.0, 17.5 - r["gain"]) ** 2
        if corner == "fast_cold":
            c += 2000 * max(0.0, 1.12 - r["mu"]) ** 2
        c += 2000 * max(0.0, 1.04 - r["mu_all"]) ** 2
    c += 5 * max(0.0, fig[("slow_hot", "cal")]["nf"] - 9.5) ** 2
    return c


def report(x, data, label):
    print(f"## {label}")
    for name, (cell, p) in zip(NAMES, unpack(x)):
        print(f"  {name:9s} lp = {p['lp'] * 1e12:6.1f} pH  ls = {p['ls'] * 1e12:6.1f} pH  k = {p['k']:.3f}")
    for (corner, case), r in figures(x, data).items():
        print(f"  {corner:9s} {case:4s} gain {r['gain']:6.2f} dB  bw {r['bw']:6.1f} GHz  S11 {r['s11']:6.2f} dB  "
              f"NF {r['nf']:5.2f} dB  mu(100-200) {r['mu']:.3f}  mu(20-300) {r['mu_all']:.3f}")


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--evals", type=int, default=3000)
    ap.add_argument("--starts", type=int, default=4)
    ap.add_argument("--start", choices=("first", "chain"), default="first")
    args = ap.parse_args(argv[1:])
    data = stage_data(ROOT / "build/tune/fit")
    x0 = pack(chain_values() if args.start == "chain" else [v for _, params in NETWORKS for _, v, _, _ in params])
    print(f"# tune.fit: {args.starts} starts, {args.evals} evaluations each (Nelder-Mead), seed 1; stage netlists "
          + ", ".join(str(stages.netlist(k).relative_to(ROOT)) for k in stages.KINDS))
    report(x0, data, f"start values ({args.start})")
    rng = np.random.default_rng(1)
    best = None
    for start in range(args.starts):
        xs = x0 if start == 0 else np.clip(x0 + rng.normal(0, 0.15, x0.size), 0, 1)
        res = minimize(cost, xs, args=(data,), method="Nelder-Mead", bounds=[(0.0, 1.0)] * x0.size,
                       options={"maxfev": args.evals, "xatol": 1e-4, "fatol": 1e-4, "adaptive": True})
        print(f"# start {start}: cost {res.fun:.4f} after {res.nfev} evaluations ({res.message})")
        report(res.x, data, f"start {start}")
        if best is None or res.fun < best.fun:
            best = res
    report(best.x, data, "best")


if __name__ == "__main__":
    main(sys.argv)
