"""Each drawn stage core alone, with and without its straps' R and L: the stand-in for the resistance that signoff
does not extract from these cells (signoff/pending, stage_cells_resistance).

    python3 -m tune.straps [CORNER] [OUT]      default slow_hot, build/straps

For lna_stage1 and lna_stage it takes signoff's extraction (build/extracted/<cell>.spice, capacitance only;
`make straps` runs `signoff extract` first) and the `strap` lines that the stage scripts print (build/log/
layout_<cell>.log, `make layout`), puts the straps between each device terminal and its net with
layout/lib/add_straps.py (R x 1.23 at 85 C, the corner's temperature otherwise scaled the same way: 1 + 0.00393
(T - 27)), and runs tune.stages' differential two-port on both netlists at the design bias: 1.0 mA an instance at
27 C times the PTAT factor, VCAS 50 mV under VCC. It prints MAG/MSG at 130, 140 and 150 GHz, K, NFmin and Zopt at
140 GHz for each, and the straps' cost at 140 GHz. The L are the stage scripts' estimates (0.85 pH/um, no mutual
inductance, no field solver). A third row, "straps, mutual L", takes the emitter strap's and the VC bus's L
from their bars instead (partial self and mutual inductance between the x-directed bars that carry the
differential currents across x = 0: add_straps.py --mutual, the stage scripts' geom lines); the other straps keep
the flat estimate and no mutual inductance.
"""

import subprocess
import sys
from pathlib import Path

from tune import kit, stages

ROOT = kit.ROOT
TCR = 0.00393          # the metals' R a degree, the factor add_straps.py takes as 1.23 at 85 C


def strap_lines(cell):
    log = ROOT / "build/log" / f"layout_{cell}.log"
    if not log.exists():
        raise FileNotFoundError(f"{log}: run `make layout` first")
    lines = [ln for ln in log.read_text().splitlines() if ln.startswith(("strap ", "geom ", "column "))]
    if not lines:
        raise RuntimeError(f"{log}: no strap lines")
    return [f"cell {cell}"] + lines


def strapped(cell, out, rfactor, mutual=False):
    """The extracted netlist of cell with its straps put in (mutual: the emitter strap's and VC bus's partial self
    and mutual L, add_straps.py --mutual); returns the extraction's path and the new netlist's."""
    ext = ROOT / "build/extracted" / f"{cell}.spice"
    if not ext.exists():
        raise FileNotFoundError(f"{ext}: run `signoff extract signoff/{cell}.toml {cell}` first")
    st = out / f"straps_{cell}.txt"
    st.write_text("\n".join(strap_lines(cell)) + "\n")
    net = out / f"{cell}_straps{'_mutual' if mutual else ''}.spice"
    with open(net, "w") as fh:
        subprocess.run([sys.executable, str(ROOT / "layout/lib/add_straps.py"), str(ext), str(st),
                        "--rfactor", f"{rfactor:.4f}"] + (["--mutual"] if mutual else []), stdout=fh, check=True)
    return ext, net


def main(argv):
    corner = argv[1] if len(argv) > 1 else "slow_hot"
    out = Path(argv[2] if len(argv) > 2 else ROOT / "build/straps").resolve() / corner
    out.mkdir(parents=True, exist_ok=True)
    temp = kit.corners()[corner]["temp"]
    rfactor = 1 + TCR * (temp - 27) if temp != 85 else 1.23
    scale = stages.ptat(corner)
    print(f"# stage cores alone at {corner} (tune.straps): 1.0 mA an instance at 27 C x {scale:.3f}, VCAS 50 mV under "
          f"VCC; straps' R x {rfactor:.3f}, L at the stage scripts' 0.85 pH/um")
    print("# cell        netlist               MAG/MSG dB at 130  140  150 GHz     K     NFmin dB  Zopt (Ohm, diff.)")
    for cell in stages.KINDS:
        ext, net = strapped(cell, out, rfactor)
        _, netm = strapped(cell, out, rfactor, mutual=True)
        res = {}
        for tag, key, path in (("capacitance only", "c", ext), ("with straps", "s", net),
                               ("straps, mutual L", "m", netm)):
            point = (f"{cell}_{key}", 1.0e-3 * scale, 0.05)
            res[tag] = stages.figures(stages.run(corner, cell, [point], out, cells=path)[point[0]])
            (g130, g140, g150), k, nf, z = res[tag]
            print(f"{cell:11s}  {tag:18s}  {g130:6.2f} {g140:6.2f} {g150:6.2f}      {k:6.3f}  {nf:6.2f}   "
                  f"{z.real:6.1f} {z.imag:+6.1f}j")
        for tag in ("with straps", "straps, mutual L"):
            d = res["capacitance only"][0][1] - res[tag][0][1]
            dn = res[tag][2] - res["capacitance only"][2]
            print(f"{cell:11s}  straps' cost at 140 GHz ({tag}): MAG {d:.2f} dB, NFmin {dn:+.2f} dB")


if __name__ == "__main__":
    main(sys.argv)
