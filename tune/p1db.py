"""The large-signal sweep of the transistor chain (make p1db): a 140 GHz tone at rising power, at a corner's
calibrated codes, each stage's own compression read from its differential input and output voltages. Its record
(model/op1db.toml, docs/p1db.md) gives the model its compression parameters.

    python3 -m tune.p1db CORNER [OUT]        writes OUT/CORNER.txt and OUT/CORNER.toml (default build/p1db)
    python3 -m tune.p1db --record OUT C1 C2 ...   the record model/op1db.toml from those corners' .toml files

The chain is the one that signoff simulates: every cell of signoff/ridgeband_lna.toml, a drawn cell as
`signoff extract` writes it (build/extracted/CELL.spice, which make p1db renews), any other as its schematic. The
deck: the AC benches' fixture and DC trim search (nominal sample, no mismatch), then for each available input power
a transient from the operating point (trapezoidal, steps of at most a fortieth of the period: the design's rule
for a 140 GHz tone), 50 Ohm source at RFIN and 50 Ohm load at RFOUT. Fundamentals by a sine fit over the window
WINDOW (whole periods; ridgeband.transient.sine_amplitude); the drift between its two halves is printed, since the bias network may still be moving.

Per stage k, its own gain is |V(c_k) / V(b_k)| (differential collector pair over base pair) against the same at
the smallest power; ip1_k is the input power at which that gain is 1 dB down (linear interpolation in dB), and
before_k the earlier stages' own compression there (dB, <= 0). A stage that is not 1 dB down at the largest power
swept gets ip1_k = that power with bound = true: its 1-dB point lies beyond, so the model that takes it compresses
too early (a pessimistic op1db). The chain's own output 1-dB point (RFOUT) is recorded beside them.
"""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from concurrent.futures import ThreadPoolExecutor

from ridgeband import raw, transient
from tune import kit

ROOT = kit.ROOT
F0 = 140e9
PIN_REF = -70.0                                  # dBm: the small-signal reference
PIN = np.arange(-55.0, 0.01, 2.5)                # dBm: the sweep
T_STOP = 400e-12
WINDOW = (200e-12, 400e-12)                      # 28 periods
STEP = 1 / F0 / 40
NODES = [("b1p", "b1n"), ("c1p", "c1n"), ("b2p", "b2n"), ("c2p", "c2n"), ("b3p", "b3n"), ("c3p", "c3n")]


def cells_file(folder):
    """One netlist of every cell of the chain's configuration, drawn cells as extracted."""
    cfg = tomllib.loads((ROOT / "signoff/ridgeband_lna.toml").read_text())
    parts = []
    for cell in cfg["cell"]:
        if "layout" in cell:
            path = ROOT / "build/extracted" / f"{cell['name']}.spice"
            if not path.exists():
                raise FileNotFoundError(f"{path}: run `signoff extract` for the drawn {cell['name']} (make p1db)")
            parts.append(f"* {cell['name']}, extracted (build/extracted)\n" + path.read_text())
        else:
            for s in cell["schematic"]:
                parts.append(f"* {cell['name']}, schematic\n" + (ROOT / s).read_text())
    path = Path(folder).resolve() / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def amplitude(p_dbm):
    """EMF amplitude of a 50 Ohm source whose available power is p_dbm."""
    return float(np.sqrt(8 * 50 * 10 ** ((p_dbm - 30) / 10)))


def base(corner, cells):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [kit.header(corner).rstrip(), f".include {cells}", f".include {ROOT}/spice/ridgeband_lna.spice",
            f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            (ROOT / "benches/lna_fixture.inc").read_text(),
            "rsrc rfs RFIN 50", "rload RFOUT VSSO 50", ".options method=trap reltol=1e-4"]


def trim_deck(corner, cells):
    """The AC benches' DC trim search alone: prints the calibrated codes."""
    lines = base(corner, cells) + ["vsrc rfs 0 dc 0", ".control", f".include {ROOT}/benches/trim.inc",
                                   'echo "trim_codes $&c1 $&c2 $&c3"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck(corner, cells, codes, vddl, p_dbm, name):
    """One input power: codes and half cells set, .op, then the transient (one ngspice run a point: several
    transients in one run crashed ngspice after the first)."""
    lines = base(corner, cells) + [f"vsrc rfs 0 dc 0 sin(0 {amplitude(p_dbm):.6g} {F0:g})", ".control",
                                   "set filetype=binary"]
    for s, c in enumerate(codes, 1):
        lines += [f"alter vd{s}{b} dc = {vddl * ((c >> b) & 1)}" for b in range(5)] + [f"alter vh{s} dc = {vddl}"]
    lines += ["save v(rfout) v(vsso) " + " ".join(f"v(xdut.{a}) v(xdut.{b})" for a, b in NODES), "op",
              f"tran {STEP:.4g} {T_STOP:.4g} 0 {STEP:.4g}", f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path):
    p = raw.read_raw(path)[-1]
    t = np.real(p["time"])
    def diff(a, b):
        return np.real(p[f"v(xdut.{a})"]) - np.real(p[f"v(xdut.{b})"])
    waves = [np.real(p["v(rfout)"] - p["v(vsso)"])] + [diff(a, b) for a, b in NODES]
    mid = 0.5 * (WINDOW[0] + WINDOW[1])
    amp = [transient.sine_amplitude(t, w, F0, *WINDOW) for w in waves]
    halves = [(transient.sine_amplitude(t, w, F0, WINDOW[0], mid), transient.sine_amplitude(t, w, F0, mid, WINDOW[1]))
              for w in waves]
    drift = max(abs(20 * np.log10(b / a)) for a, b in halves if a > 0)
    return amp, drift


def one_db(pins, comp):
    """Input power where comp (dB, falling) first reaches -1; None when it never does."""
    idx = np.nonzero(comp <= -1.0)[0]
    if idx.size == 0:
        return None
    i = int(idx[0])
    if i == 0:
        return float(pins[0])
    x = (-1.0 - comp[i - 1]) / (comp[i] - comp[i - 1])
    return float(pins[i - 1] + x * (pins[i] - pins[i - 1]))


def record(out, corners):
    """model/op1db.toml's text: a generated-file line, then each corner's table."""
    parts = ["# generated by `make p1db` (python3 -m tune.p1db, from build/p1db/CORNER.toml): do not edit; "
             "recorded in docs/p1db.md"]
    for c in corners:
        path = Path(out) / f"{c}.toml"
        if not path.exists():
            raise FileNotFoundError(f"{path}: no sweep at {c}")
        parts.append(path.read_text().rstrip())
    return "\n\n".join(parts) + "\n"


def main(argv):
    if argv[1] == "--record":
        print(record(argv[2], argv[3:]), end="")
        return
    corner = argv[1]
    out = Path(argv[2] if len(argv) > 2 else ROOT / "build/p1db")
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_file(folder)
    log = kit.run(trim_deck(corner, cells), folder, "trim")
    codes = next(l.split()[1:4] for l in log.splitlines() if l.startswith("trim_codes"))
    codes = [int(round(float(c))) for c in codes]
    vddl = float(kit.corners()[corner]["params"]["vddl"])
    pins = np.array([PIN_REF, *PIN])
    jobs = int(os.environ.get("P1DB_JOBS", "2"))
    def point(m):
        """None when the point ran (or this very deck already ran here without an error: a sweep cut short and
        started again), else the failure's text."""
        text = tone_deck(corner, cells, codes, vddl, pins[m], f"p1db_{m}")
        deck, result, log = (folder / f"p1db_{m}.{x}" for x in ("sp", "raw", "log"))
        if (deck.exists() and deck.read_text() == text and result.exists() and log.exists()
                and result.stat().st_mtime > deck.stat().st_mtime and not kit.errors(log.read_text())):
            return None
        try:
            kit.run(text, folder, f"p1db_{m}")
        except RuntimeError as e:
            return str(e)
        return None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        failed = dict(zip(range(len(pins)), pool.map(point, range(len(pins)))))
    if failed[0]:
        raise RuntimeError(f"the small-signal point failed: {failed[0]}")
    # a failed point is recorded and left out of the fit of the 1-dB points (failures too are the record's)
    ok = [m for m in range(len(pins)) if not failed[m]]
    amps, drifts = [], []
    for m in ok:
        a, d = measure(folder / f"p1db_{m}.raw")
        amps.append(a)
        drifts.append(d)
    pins_all, pins = pins, pins[ok]
    amps = np.array(amps)
    pout = 10 * np.log10(amps[:, 0] ** 2 / 100) + 30                    # dBm into the 50 Ohm load
    gain = pout - pins
    stage = [20 * np.log10(amps[:, 2 * k + 2] / amps[:, 2 * k + 1]) for k in range(3)]
    comp = [g - g[0] for g in stage]                                    # each stage's own compression, dB
    chain_comp = gain - gain[0]
    lines = [f"# make p1db at {corner}: trim codes {codes}; tone {F0 / 1e9:g} GHz, window "
             f"{WINDOW[0] * 1e12:g}-{WINDOW[1] * 1e12:g} ps, step {STEP * 1e12:.3f} ps (trapezoidal)",
             "# Pin dBm  Pout dBm  gain dB   stage1 dB  stage2 dB  stage3 dB  (own compression)  drift dB"]
    for m, p in enumerate(pins):
        lines.append(f"  {p:7.1f}  {pout[m]:7.2f}  {gain[m]:7.2f}   {comp[0][m]:+8.3f}  {comp[1][m]:+8.3f}  "
                     f"{comp[2][m]:+8.3f}                     {drifts[m]:.3f}")
    for m, why in failed.items():
        if why:
            lines.append(f"# {pins_all[m]:7.1f} dBm: failed, left out: {why}")
    ip1 = []
    for k in range(3):
        x = one_db(pins[1:], comp[k][1:])
        bound = x is None
        x = float(pins[-1]) if bound else x
        before = sum(float(np.interp(x, pins, comp[j])) for j in range(k))
        ip1.append((x, before, bound))
    pin_1db = one_db(pins[1:], chain_comp[1:])
    op1_chain = None if pin_1db is None else float(np.interp(pin_1db, pins, pout))
    lines.append(f"# small-signal gain {gain[0]:.3f} dB; chain output 1-dB point "
                 + ("not reached" if op1_chain is None else f"{op1_chain:.3f} dBm (input {pin_1db:.2f} dBm)"))
    for k, (x, before, bound) in enumerate(ip1):
        lines.append(f"# stage {k + 1}: own gain 1 dB down at input {x:.2f} dBm"
                     + (" (not reached: a bound)" if bound else "") + f", earlier stages' compression there "
                     f"{before:+.3f} dB")
    lines.append(f"# worst drift between the window's halves: {max(drifts):.3f} dB")
    text = "\n".join(lines) + "\n"
    (out / f"{corner}.txt").write_text(text)
    toml = [f"[{corner}]", f"codes = {codes}", f"gain_db = {gain[0]:.4f}",
            f"op1db_transistors_dbm = {'nan' if op1_chain is None else f'{op1_chain:.4f}'}",
            "failed_dbm = [" + ", ".join(f"{pins_all[m]:g}" for m, why in failed.items() if why) + "]"]
    for k, (x, before, bound) in enumerate(ip1, 1):
        toml += [f"ip1_{k} = {x:.4f}", f"before_{k} = {before:.4f}", f"bound_{k} = {'true' if bound else 'false'}"]
    (out / f"{corner}.toml").write_text("\n".join(toml) + "\n")
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
