"""The datasheet's plots, from the run folders of one sign-off run (docs/datasheet.md names the run).

    python3 -m ridgeband.datasheet SPEC_DIR [OUT_DIR]          the plots
    python3 -m ridgeband.datasheet --table SPEC_DIR             the datasheet's table of rows (markdown, stdout)

SPEC_DIR is a run's spec folder (build/signoff/ridgeband_lna/spec of a CI clone); OUT_DIR defaults to docs/img.
The table: every [[spec]] row of signoff/ridgeband_lna.limits.toml with its limit, the worst value over the run's
corners and samples (ridgeband.corners.worst), where, the margin to the limit and what was simulated (the model,
the RTL, the routed logic, or the transistors). Needs matplotlib for the plots (not used by CI). Every plot reads the files that the benches left in their run folders; a missing
file stops the script. Plots:
    gain_s11.png   S21 and S11 (dB), 100-200 GHz, at the calibrated codes, four corners (sp/CORNER/sp_trim.raw)
    nf.png         noise figure, 130-150 GHz, four corners (noise/CORNER/noise.raw, as the noise bench's post)
    wake.png       the wake at tt: EN, DONE, the three codes and the three stage currents (wake/tt/currents.raw)
    dac.png        bias_dac1's transfer, 32 codes, half cell on, sample 1 of each corner (dac/CORNER_sample_1/
                   dac_transfer.txt)
    model.png      the model's 140 GHz gain against the transistor chain's over code, four corners
                   (model/CORNER/model_vs_code.csv)
"""

import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import corners as worst_of, raw, rf

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"tt": "k", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}


def need(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: not in the run")
    return path


def figure(plt, rows=1, height=3.2):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, height * rows), dpi=100, squeeze=False)
    return fig, axes[:, 0]


def finish(fig, ax, xlabel, ylabel, path, fontsize=7, ncol=4):
    """Labels, legend and grid of a one-axis plot, then the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=fontsize, ncol=ncol)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def gain_s11(plt, spec, out):
    fig, (ax1, ax2) = figure(plt, 2, 2.4)
    for c in CORNERS:
        f, s = rf.sparams_from_plot(raw.read_raw(need(spec / "sp" / c / "sp_trim.raw"))[-1])
        band = (f >= 100e9) & (f <= 200e9)
        ax1.plot(f[band] / 1e9, rf.gain_db(s[band, 1, 0]), COLOURS[c], label=c)
        ax2.plot(f[band] / 1e9, rf.gain_db(s[band, 0, 0]), COLOURS[c], label=c)
    ax1.axhline(15, color="grey", ls="--", lw=0.8)
    ax1.set_ylabel("S21 (dB)")
    ax2.axhline(-8, color="grey", ls="--", lw=0.8)
    ax2.set_ylabel("S11 (dB)")
    ax2.set_xlabel("frequency (GHz)")
    ax1.legend(fontsize=7, ncol=4)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "gain_s11.png")


def nf(plt, spec, out):
    fig, (ax,) = figure(plt)
    for c in CORNERS:
        p = raw.read_raw(need(spec / "noise" / c / "noise.raw"))[-1]
        f = np.real(p["frequency"])
        ax.plot(f / 1e9, rf.nf_db(np.abs(p["inoise_spectrum"]) ** 2, 50.0), COLOURS[c], label=c)
    ax.axhline(11, color="grey", ls="--", lw=0.8)
    finish(fig, ax, "frequency (GHz)", "noise figure (dB, 290 K source)", out / "nf.png")


def wake(plt, spec, out):
    p = raw.read_raw(need(spec / "wake" / "tt" / "currents.raw"))[-1]
    t = np.real(p["time"]) * 1e9
    vddl = np.real(p["v(vddl)"])
    fig, (a1, a2, a3) = figure(plt, 3, 1.9)
    a1.plot(t, np.real(p["v(en)"]), "k", label="EN")
    a1.plot(t, np.real(p["v(done)"]), "tab:red", label="DONE")
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="right")
    names = [n for n in p.names if n.lower().startswith("v(")]
    for s in (1, 2, 3):
        code = np.zeros_like(t)
        for b in range(5):
            key = next((n for n in names if n.lower().endswith(f"d{s}{b})")), None)
            if key is None:
                raise KeyError(f"no code bit d{s}{b} in currents.raw")
            code += (1 << b) * (np.real(p[key]) > vddl / 2)
        a2.plot(t, code, label=f"code{s}")
        a3.plot(t, np.real(p[f"istage{s}"]) * 1e3, label=f"stage {s}")
    a2.set_ylabel("code")
    a2.legend(fontsize=7, loc="right")
    a3.set_ylabel("stage current (mA)")
    a3.set_xlabel("time (ns)")
    a3.legend(fontsize=7, loc="right")
    for ax in (a1, a2, a3):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "wake.png")


def read_print(path):
    """The values of an ngspice 'print VEC > file' table (index, value lines)."""
    values = []
    for line in need(path).read_text().splitlines():
        w = line.split()
        if len(w) == 2 and w[0].isdigit():
            values.append(float(w[1]))
    if not values:
        raise ValueError(f"{path}: no values")
    return np.array(values)


def dac(plt, spec, out):
    fig, (ax,) = figure(plt)
    for c in CORNERS:
        i = read_print(spec / "dac" / f"{c}_sample_1" / "dac_transfer.txt")
        ax.plot(np.arange(i.size), i, "o-", ms=2.5, color=COLOURS[c], label=c)
    finish(fig, ax, "code (half cell on)", "DAC output (uA)", out / "dac.png")


def model(plt, spec, out):
    fig, (ax,) = figure(plt)
    for c in CORNERS:
        with open(need(spec / "model" / c / "model_vs_code.csv")) as fh:
            rows = list(csv.DictReader(fh))
        d = [int(r["offset"]) for r in rows]
        ax.plot(d, [float(r["gain_transistors_db"]) for r in rows], "o-", color=COLOURS[c], label=f"{c} transistors")
        ax.plot(d, [float(r["gain_model_db"]) for r in rows], "x--", color=COLOURS[c], label=f"{c} model")
    finish(fig, ax, "code offset from the calibrated codes (all three stages)", "gain at 140 GHz (dB)",
           out / "model.png", fontsize=6, ncol=2)


SIMULATED = {"model": "model (gain against the transistor chain)", "logic": "RTL", "flow": "routed logic",
             "comp": "transistors (the StrongARM, schematic: not drawn)"}
TRANSISTORS = "transistors (the stage cores, bias_dac1 and replica1 extracted)"


def table(spec):
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/ridgeband_lna.limits.toml").read_text())
    values = {}
    with open(need(spec / "values.csv")) as fh:
        for r in csv.DictReader(fh):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    def pick(name, sense):
        # keyed by position too: one place may give two values (a mean - 3 sigma and a mean + 3 sigma)
        key, value = worst_of.worst({f"{i:03d} {w}": v for i, (w, v) in enumerate(values[name])}, sense)
        return key[4:], value
    lines = ["| row | limit | worst | where | margin | simulated | status |", "|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        name, unit = row["name"], row.get("unit", "")
        lo, hi = row.get("min"), row.get("max")
        limit = " and ".join(x for x in ([f">= {lo:g}"] if lo is not None else []) +
                             ([f"<= {hi:g}"] if hi is not None else [])) + (f" {unit}" if unit else "")
        bench = row["figure"].split(".")[0]
        simulated = SIMULATED.get(bench, TRANSISTORS)
        if name not in values:
            lines.append(f"| {name} | {limit} | not measured | | | {simulated} | not measured |")
            continue
        # worst: against the bound it comes closest to (both bounds: the smaller margin)
        marg = {}
        if lo is not None:
            marg["min"] = pick(name, "min")
        if hi is not None:
            marg["max"] = pick(name, "max")
        cands = []
        if "min" in marg:
            cands.append((marg["min"][1] - lo, marg["min"]))
        if "max" in marg:
            cands.append((hi - marg["max"][1], marg["max"]))
        margin, (where, value) = min(cands, key=lambda c: c[0])
        status = ("met" if margin >= 0 else "missed") + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit} | {value:.4g} {unit} | {where} | {margin:+.4g} {unit} | {simulated} | "
                     f"{status} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if argv[1] == "--table":
        print(table(Path(argv[2])), end="")
        return
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = Path(argv[1])
    out = Path(argv[2]) if len(argv) > 2 else Path(__file__).resolve().parent.parent / "docs/img"
    out.mkdir(parents=True, exist_ok=True)
    for plot in (gain_s11, nf, wake, dac, model):
        plot(plt, spec, out)
        plt.close("all")
        print(f"wrote {out}/{plot.__name__}.png")


if __name__ == "__main__":
    main(sys.argv)
