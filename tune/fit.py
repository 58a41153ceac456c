"""The fit of the four networks (make tune, make tune-drawn): winding inductances and couplings that centre the
passband on 140 GHz and raise the least gain from 130 to 150 GHz at slow_hot, with every locked row held with
margin by penalties. Its output is recorded in docs/tuning.md.

    python3 -m tune.fit [--evals N] [--starts M] [--start first|chain]

Stages: per-stage runs (tune.stages) at each corner at the design bias (the stage current N I_REF with the PTAT
reference, VCAS at VCC - 0.06 V); fast_cold also at codes 0 and 31 (0.695 and 1.305 of the target), since the
search visits them. Networks: the SPICE cells as written (tune.lumped), parameters lp, ls (differential or
single-ended winding inductance) and k (stated coupling, 0.60 to 0.85 for stacked top-metal windings).
Evaluation: tune.chain, differential mode, 20 to 300 GHz in 2 GHz steps. The priorities, in order, as penalty
weights:
  1. the locked rows with margin (hard): gain(140 GHz) >= 16.5 dB at slow_hot and >= 17.5 dB elsewhere; NF(140 GHz)
     <= 10.0 dB at slow_hot; S11 <= -11 dB over 130-150 GHz at every corner; least mu (100-200 GHz) >= 1.12 at
     fast_cold at the three currents; least mu from 20 to 300 GHz >= 1.04 in any case (the networks' own
     low-frequency floor is about 1.047: the penalty catches an out-of-band resonance);
  2. 140 GHz inside a 3-dB band of at least 24 GHz about the passband's peak (ridgeband.rf.band_about_peak) at every
     corner (the bandwidth is 0 when 140 GHz lies outside it);
  3. the peak within 136-144 GHz at tt and slow_hot;
  4. the objective: the least gain from 130 to 150 GHz at slow_hot, raised; each other corner's held at 15 dB;
     and, last, mu >= 1.02 with a return of 0.5 pH shared by both ports (series-series feedback on the cascade) at
     tt, slow_hot and slow_cold (fast_cold's gain puts it out of the networks' reach; docs/returns.md).
Nelder-Mead (scipy), bounded by a count of evaluations, from fixed starting points (the first cut's values or the
chain's, and fixed-seed perturbations of them). Every start's result is printed, failures too.
"""

import argparse
import multiprocessing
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


def apply(x, path=ROOT / "spice/ridgeband_lna.spice"):
    """Write the networks of x into the chain's four instance lines (lp, ls in pH to 0.1, k to 0.001)."""
    lines = path.read_text().split("\n")
    for inst, (cell, p) in zip(CHAIN_INSTANCES, unpack(x)):
        hits = [i for i, l in enumerate(lines) if l.split() and l.split()[0].lower() == inst]
        if len(hits) != 1:
            raise ValueError(f"expected one {inst} line in the chain, found {len(hits)}")
        words = [w for w in lines[hits[0]].split() if not w.startswith(("lp=", "ls=", "k="))]
        lines[hits[0]] = " ".join(words + [f"lp={p['lp'] * 1e12:.1f}p", f"ls={p['ls'] * 1e12:.1f}p", f"k={p['k']:.3f}"])
    path.write_text("\n".join(lines))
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
        pb = rf.band_about_peak(freq, g, 140e9)
        bw, fpk = pb["bw"] / 1e9, pb["f_peak"] / 1e9
    except ValueError:
        bw, fpk = 0.0, float(freq[np.argmax(g)]) / 1e9   # band edge outside the sweep: counted as no band
    mu = rf.mu(s)
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    mu_sh = float(np.min(rf.mu(shared_return(freq, s, L_SHARED))))
    return {"mu_sh": mu_sh, "gain": rf.value_at(freq, g, 140e9), "bw": bw, "fpk": fpk,
            "gmin": rf.gain_min_db(freq, g, 130e9, 150e9), "gmin145": rf.gain_min_db(freq, g, 130e9, 145e9),
            "s11": rf.s11_max_db(freq, s[:, 0, 0], 130e9, 150e9),
            "nf": float(np.interp(140e9, freq, chain.nf_db(ca))), "mu": float(np.min(mu[band])),
            "mu_all": float(np.min(mu))}


def shared_return(freq, s, l_h, z0=chain.Z0):
    """S of the chain with a return of inductance l_h shared by both ports (series-series feedback): Z + jwL [[1, 1],
    [1, 1]], the case of both baluns' grounds joined and taken to the reference through l_h (make return-sweep)."""
    eye = np.eye(2)
    z = z0 * np.linalg.solve(eye - s, eye + s)
    z = z + (2j * np.pi * freq * l_h)[:, None, None] * np.ones((2, 2))
    return np.linalg.solve(z + z0 * eye, z - z0 * eye)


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


GAIN_MIN = {"slow_hot": 16.5}      # dB at 140 GHz, the gain row (15 dB) with margin; 17.5 dB at the other corners
NF_MAX = 10.0                      # dB at slow_hot, the noise row (11 dB) with margin
S11_MAX = -11.0                    # dB over 130-150 GHz, the goal (-10 dB) with margin; the row is -8 dB
BW_MIN = 24.0                      # GHz about the peak, the row (20 GHz) with margin (the chain reads ~2 GHz under the cascade)
PEAK = (136.0, 144.0)              # GHz, at tt and slow_hot: the goal 135-145 GHz with margin
L_SHARED = 0.5e-12                 # H, a return shared by both baluns that the chain should stand (goal, R22)
SHARED_CORNERS = ("tt", "slow_hot", "slow_cold")   # fast_cold's 40 dB stand under 0.1 pH: out of the networks' reach
FLAT_GOAL = 15.0                   # dB, least gain 130-150 GHz at the corners other than slow_hot


def cost(x, data):
    fig = figures(x, data)
    sh = fig[("slow_hot", "cal")]
    c = -sh["gmin"]
    for (corner, case), r in fig.items():
        if case == "cal":
            c += 50 * max(0.0, GAIN_MIN.get(corner, 17.5) - r["gain"]) ** 2
            c += 20 * max(0.0, r["s11"] - S11_MAX) ** 2
            c += 5 * max(0.0, BW_MIN - r["bw"]) ** 2
            if corner in ("tt", "slow_hot"):
                c += 20 * max(0.0, PEAK[0] - r["fpk"], r["fpk"] - PEAK[1]) ** 2
            if corner != "slow_hot":
                c += 2 * max(0.0, FLAT_GOAL - r["gmin"]) ** 2
            if corner in SHARED_CORNERS:
                c += 20 * max(0.0, 1.02 - r["mu_sh"]) ** 2
        if corner == "fast_cold":
            c += 2000 * max(0.0, 1.12 - r["mu"]) ** 2
        c += 2000 * max(0.0, 1.04 - r["mu_all"]) ** 2
    c += 50 * max(0.0, sh["nf"] - NF_MAX) ** 2
    return c


def report(x, data, label):
    print(f"## {label}")
    for name, (cell, p) in zip(NAMES, unpack(x)):
        print(f"  {name:9s} lp = {p['lp'] * 1e12:6.1f} pH  ls = {p['ls'] * 1e12:6.1f} pH  k = {p['k']:.3f}")
    for (corner, case), r in figures(x, data).items():
        print(f"  {corner:9s} {case:4s} gain {r['gain']:6.2f} dB  bw {r['bw']:5.1f} GHz  peak {r['fpk']:5.1f} GHz  "
              f"least 130-150 {r['gmin']:6.2f} (130-145 {r['gmin145']:6.2f}) dB  S11 {r['s11']:6.2f} dB  "
              f"NF {r['nf']:5.2f} dB  mu(100-200) {r['mu']:.3f}  mu(20-300) {r['mu_all']:.3f}  "
              f"mu(shared {L_SHARED * 1e12:g} pH) {r['mu_sh']:.3f}")


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--evals", type=int, default=3000)
    ap.add_argument("--starts", type=int, default=4)
    ap.add_argument("--start", choices=("first", "chain"), default="first")
    ap.add_argument("--jobs", type=int, default=1, help="starts run this many at a time (one core each)")
    ap.add_argument("--apply", action="store_true", help="write the best networks into spice/ridgeband_lna.spice")
    args = ap.parse_args(argv[1:])
    data = stage_data(ROOT / "build/tune/fit")
    x0 = pack(chain_values() if args.start == "chain" else [v for _, params in NETWORKS for _, v, _, _ in params])
    print(f"# tune.fit: {args.starts} starts, {args.evals} evaluations each (Nelder-Mead), seed 1; stage netlists "
          + ", ".join(dict.fromkeys(str(stages.netlist(k, c).relative_to(ROOT)) for k in stages.KINDS for c in CORNERS)))
    report(x0, data, f"start values ({args.start})")
    rng = np.random.default_rng(1)
    starts = [x0] + [np.clip(x0 + rng.normal(0, 0.15, x0.size), 0, 1) for _ in range(args.starts - 1)]
    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.starmap(one_start, [(xs, data, args.evals) for xs in starts])
    best = None
    for start, res in enumerate(results):
        print(f"# start {start}: cost {res.fun:.4f} after {res.nfev} evaluations ({res.message})")
        report(res.x, data, f"start {start}")
        if best is None or res.fun < best.fun:
            best = res
    report(best.x, data, "best")
    if args.apply:
        apply(best.x)
        print("# the best networks written into spice/ridgeband_lna.spice")


def one_start(xs, data, evals):
    """One Nelder-Mead run from xs, bounded by a count of evaluations (deterministic: no clock, no seed)."""
    return minimize(cost, xs, args=(data,), method="Nelder-Mead", bounds=[(0.0, 1.0)] * xs.size,
                    options={"maxfev": evals, "xatol": 1e-4, "fatol": 1e-4, "adaptive": True})


if __name__ == "__main__":
    main(sys.argv)
