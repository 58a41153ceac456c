"""model bench: the Verilog-A model (model/ridgeband_lna.va) fitted at a corner and compared with the transistors.

Run by signoff as a command bench at each corner: it reads $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST
(the cells, drawn blocks as extracted), works in $SIGNOFF_DIR and exits non-zero when a simulation fails or a
result is missing. Steps:

1. Transistor chain (ridgeband_lna, lna_fixture.inc): the DC trim search of the AC benches gives the calibrated
   codes c_k; then at codes c_k + d (all three stages, d in OFFSETS, clamped to 0-31, half cells on) an .op reads
   each stage's current by nets (as the replica bench does) and a .sp at 130-150 GHz gives the 140 GHz gain.
2. Block runs: each stage cell alone (tune.stages' deck: a differential two-port with ideal bias at the current
   that step 1 read, VCAS at the chain's own drop under VCC), .sp with ngspice's noise correlation, at
   d in FIT_OFFSETS for its own code, the other stages at their calibrated codes.
3. Fit (equations in model/ridgeband_lna.va): the chain is cut at the stages' bases into three segments,
   balun_in + stage 1 + xfmr12, stage 2 + xfmr23, stage 3 + balun_out (networks as the netlist writes them,
   tune.chain's cascade).
   Segment k's available gain G_k and noise figure NF_k at its own source impedance (the output impedance of the
   segments before it; 50 Ohm for the first), the last segment's transducer gain into 50 Ohm; then
   G_1 G_2 G_3 is the cascade's |S21|^2 and Friis's formula its noise factor, exactly. Per stage, gain and NF in
   dB are fitted as quadratics in the code offset (g, gs, gq; nf, nfs, nfq) through the block runs' points.
   Compression: each stage's output 1-dB point (op1_k) from model/op1db.toml, the record of `make p1db`
   (op1db_record: the sweep's input powers at which each stage's own gain is 1 dB down, referred to the model's
   frame with the gains fitted here).
4. Model: the compiled model (build/model/ridgeband_lna.osdi, loaded through the configuration's [spice] osdi) at
   the same codes: .ac at 140 GHz, .noise at the calibrated codes, and a transient power sweep of a 140 GHz tone.

Figures (name = number):
    gain_err_db          |model - transistors|, 140 GHz gain at the calibrated codes      (row model_agreement)
    op1db_dbm            output 1-dB compression point of the model at the calibrated codes (row p1db_stretch)
    gain_transistors_db  the transistor chain's 140 GHz gain at the calibrated codes (its netlist: see the note)
    gain_model_db        the model's, same codes
    nf_model_db          the model's noise figure at the calibrated codes (290 K source)
Each is said, in a note, to come from the model, the schematic or the extracted layout. model_vs_code.csv in the
run folder holds both gains at every offset (the datasheet's plot); fit.txt the fitted parameters.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridgeband import raw, rf, transient  # noqa: E402
from tune import chain, fit, stages  # noqa: E402
from tune.p1db import one_db  # noqa: E402

F0 = 140e9
OFFSETS = (-8, -4, 0, 4, 8)        # code offsets of the chain runs (the comparison over code)
FIT_OFFSETS = (-8, 0, 8)           # code offsets of the block runs (the fit); +-4 are not fitted on
KINDS = ("lna_stage1", "lna_stage", "lna_stage")
N_INST = (8, 10, 10)               # common-emitter instances a stage (both sides)
PIN_DBM = np.arange(-80.0, 10.01, 0.5)   # available input power of the model's tone sweep
Z0 = 50.0
STALE_DB = 0.5                     # the compression record's gain against this run's, beyond which it is stale


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(path):
    """Run ngspice on a deck in its folder; the log beside it; any error line or a non-zero exit fails."""
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=path.parent)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    bad = [l for l in text.splitlines()
           if re.search(r"(?i)^\s*(error|fatal)|timestep too small|cannot open shared library|aborted|"
                        r"no such command|unknown model", l)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed on {path} (rc {done.returncode}): {bad[:3]}")
    return text


def netlist_origin(netlist_text, cell):
    """'extracted' or 'schematic': how signoff's netlist gives a cell (its comment line before the .subckt)."""
    m = re.search(rf"^\* {cell}(, extracted[^\n]*)?\n\.subckt {cell} ", netlist_text, re.M | re.I)
    if not m:
        fail(f"no subcircuit {cell} in the netlist")
    return "extracted" if m[1] else "schematic"


# ---------------------------------------------------------------------------------------------- 1. the chain
def chain_deck(header, netlist):
    lines = ["* model bench: the transistor chain at the trim codes and offsets from them",
             f".include {header}", f".include {netlist}", f".include {ROOT}/spice/ridgeband_lna.spice",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             (ROOT / "benches/lna_fixture.inc").read_text(),
             (ROOT / "benches/sp_ports.inc").read_text(),
             ".control", "set filetype=binary", f".include {ROOT}/benches/trim.inc", "setplot const",
             "let t1 = c1", "let t2 = c2", "let t3 = c3", 'echo "trim_codes $&t1 $&t2 $&t3"']
    for n, d in enumerate(OFFSETS):
        lines += ["setplot const"]
        for k in (1, 2, 3):
            lines += [f"let c{k} = t{k} + {d}", f"if c{k} < 0", f"  let c{k} = 0", "end",
                      f"if c{k} > 31", f"  let c{k} = 31", "end"]
        lines += [f".include {ROOT}/benches/set_codes.inc", "op"]
        for k in (1, 2, 3):
            lines += [f"let icore{k} = l.xdut.xgs{k}.lg#branch - l.xdut.xbf{k}.lr#branch"]
        lines += ["let vdrop = v(vcc) - v(xdut.vcasl)",
                  f'echo "point {n} $&const.c1 $&const.c2 $&const.c3 $&icore1 $&icore2 $&icore3 $&vdrop"',
                  "sp lin 5 130G 150G", f"write chain_{n}.raw s_1_1 s_2_1 s_1_2 s_2_2"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_points(log):
    """offset index -> (codes, stage currents in A, VCC - VCAS in V), read from the chain deck's echo lines."""
    points = {}
    for line in log.splitlines():
        w = line.split()
        if w and w[0] == "point" and len(w) == 9:
            points[int(w[1])] = ([int(round(float(x))) for x in w[2:5]], [float(x) for x in w[5:8]], float(w[8]))
    if sorted(points) != list(range(len(OFFSETS))):
        fail(f"the chain run printed points {sorted(points)}, not {len(OFFSETS)}")
    return points


def gain_140(path):
    f, s = rf.sparams_from_plot(raw.read_raw(path)[-1])
    return float(rf.value_at(f, rf.gain_db(s[:, 1, 0]), F0))


# ------------------------------------------------------------------------------------------ 2. block runs
def block_runs(corner, header, netlist, folder, points):
    """(stage k, offset d) -> (f, S, Cy) of stage k's cell alone at the current the chain ran it at c_k + d."""
    cal = OFFSETS.index(0)
    drop = points[cal][2]
    data = {}
    for kind in sorted(set(KINDS)):
        pts = []
        for k, kk in enumerate(KINDS):
            if kk != kind:
                continue
            for d in FIT_OFFSETS:
                i = points[OFFSETS.index(d)][1][k] / N_INST[k]
                pts.append((f"s{k + 1}_{'m' if d < 0 else 'p'}{abs(d)}", i, drop))
        text = stages.deck(corner, kind, N_INST[KINDS.index(kind)], pts, f1=130e9, f2=150e9, step=5e9,
                           header=Path(header).read_text(), cells=netlist)
        path = folder / f"block_{kind}.sp"
        path.write_text(text)
        run_ngspice(path)
        for tag, _, _ in pts:
            f, s, cy, _, _ = stages.load(folder / f"st_{tag}.raw")
            k = int(tag[1]) - 1
            d = int(tag[4:]) * (-1 if tag[3] == "m" else 1)
            data[(k, d)] = (f, s, cy)
    return data


# ------------------------------------------------------------------------------------------------- 3. fit
def available_gain(a, zs):
    """G_A of a two-port (ABCD a, (F,2,2)) driven from zs, and its output impedance."""
    aa, b, c, d = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    zout = (d * zs + b) / (c * zs + aa)
    return np.abs(1 / (aa + c * zs)) ** 2 * np.real(zs) / np.real(zout), zout


def transducer_gain(a, zs, zl=Z0):
    aa, b, c, d = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    return 4 * np.real(zs) * np.real(zl) / np.abs(aa * zl + b + c * zs * zl + d * zs) ** 2


def segments(nets, stage_parts):
    """Per segment k: (G_k, F_k) in linear terms; the product of the G_k is the cascade's |S21|^2.

    Cut at the stages' bases: each segment is a stage with the network it drives. Cut at the collectors instead,
    a cascode's output impedance can have a negative real part (fast_cold, 140 GHz: stage 1's, with the balun before
    it), and then its available gain and the next segment's noise factor are negative and have no dB value."""
    segs = [chain.cascade([nets[0], stage_parts[0], nets[1]]), chain.cascade([stage_parts[1], nets[2]]),
            chain.cascade([stage_parts[2], nets[3]])]
    zs = np.full(segs[0][0].shape[0], Z0, dtype=complex)
    out = []
    for k, (a, ca) in enumerate(segs):
        f_k = chain.noise_factor(ca, zs)
        if k < 2:
            g_k, zs = available_gain(a, zs)
        else:
            g_k = transducer_gain(a, zs)
        out.append((g_k, f_k))
    whole = chain.cascade(segs)
    s21 = chain.abcd_to_s(whole[0])[:, 1, 0]
    return out, np.abs(s21) ** 2, chain.noise_factor(whole[1])


def fit_stages(netlist, temp_k, blocks, points):
    """Stage parameters {k: (g, gs, gq, nf, nfs, nfq)} and a check that the segments rebuild the cascade."""
    freq = blocks[(0, 0)][0]
    j = int(np.argmin(np.abs(freq - F0)))
    if abs(freq[j] - F0) > 1e6:
        fail("the block runs have no 140 GHz point")
    values = fit.chain_values()
    nets = []
    for (cell, p) in fit.unpack(fit.pack(values)):
        z = chain.network_z(netlist, cell, p, freq, (netlist, "gnd_return"))
        nets.append(chain.passive(z, temp_k))
    parts = {key: chain.active(s, cy) for key, (_, s, cy) in blocks.items()}
    params, worst = {}, 0.0
    for k in range(3):
        ds, gs_db, nfs_db = [], [], []
        for d in FIT_OFFSETS:
            stage_parts = [parts[(m, d if m == k else 0)] for m in range(3)]
            segs, s21sq, f_all = segments(nets, stage_parts)
            g_prod = np.prod([g for g, _ in segs], axis=0)
            f_friis = segs[0][1] + (segs[1][1] - 1) / segs[0][0] + (segs[2][1] - 1) / (segs[0][0] * segs[1][0])
            with np.errstate(invalid="ignore"):
                errs = np.abs(10 * np.log10(np.concatenate([g_prod / s21sq, f_friis / f_all])))
            if not np.all(np.isfinite(errs)):
                fail(f"stage {k + 1} at offset {d:+d}: a segment's gain or noise factor is not positive in the band, "
                     "so the segments cannot rebuild the cascade in dB")
            worst = max(worst, float(np.max(errs)))
            ds.append(points[OFFSETS.index(d)][0][k] - points[OFFSETS.index(0)][0][k])   # clamped at 0 and 31
            if not (segs[k][0][j] > 0 and segs[k][1][j] >= 1):
                fail(f"segment {k + 1} at offset {d:+d}: available gain {segs[k][0][j]:.4g} and noise factor "
                     f"{segs[k][1][j]:.4g} at 140 GHz, which a stage of the model cannot stand for")
            gs_db.append(10 * np.log10(segs[k][0][j]))
            nfs_db.append(10 * np.log10(segs[k][1][j]))
        order = min(2, len(set(ds)) - 1)
        pg = np.polyfit(ds, gs_db, order)[::-1]
        pn = np.polyfit(ds, nfs_db, order)[::-1]
        pg = list(pg) + [0.0] * (3 - len(pg))
        pn = list(pn) + [0.0] * (3 - len(pn))
        params[k] = (*pg, *pn)
    if worst > 0.01:
        fail(f"the segments do not rebuild the cascade (worst {worst:.3g} dB): the fit's algebra is broken")
    return params


def op1db_record(corner, cal_codes, params):
    """Each stage's output 1-dB point (dBm, model frame) at the corner, from model/op1db.toml (make p1db).

    The record gives, per stage k, the chain's input power ip1_k at which stage k's own gain is 1 dB down and the
    earlier stages' own compression there (before_k, dB); at that drive the model frame's power at stage k's
    output is ip1_k + G_1 + ... + G_k + before_k - 1 dB (the G_j fitted here, at the calibrated codes).
    Returns (op1 per stage, the record's table). The record holds at the codes its sweep ran at; main() gives
    op1db_dbm only when this run calibrates to the same codes."""
    path = ROOT / "model/op1db.toml"
    if not path.exists():
        fail(f"{path} is missing: run make p1db and commit its record")
    data = tomllib.loads(path.read_text())
    if corner not in data:
        fail(f"{path} has no corner {corner}")
    row = data[corner]
    try:
        op1 = [row[f"ip1_{k}"] + sum(params[j][0] for j in range(k)) + row[f"before_{k}"] - 1.0 for k in (1, 2, 3)]
    except KeyError as e:
        fail(f"{path}: corner {corner} lacks {e}")
    return op1, row


# ----------------------------------------------------------------------------------------------- 4. model
def model_card(codes_ref, params, op1):
    words = []
    for k in range(3):
        g, gs, gq, nf, nfs, nfq = params[k]
        words += [f"cref{k + 1}={codes_ref[k] + 0.5:g}", f"g{k + 1}={g:.6g}", f"gs{k + 1}={gs:.6g}",
                  f"gq{k + 1}={gq:.6g}", f"nf{k + 1}={nf:.6g}", f"nfs{k + 1}={nfs:.6g}", f"nfq{k + 1}={nfq:.6g}",
                  f"op1_{k + 1}={op1[k]:.6g}"]
    lines, line = [], ".model rbmodel ridgeband_lna_va"
    for w in words:
        if len(line) + len(w) > 100:
            lines.append(line)
            line = "+"
        line += " " + w
    return "\n".join(lines + [line])


def model_deck(header, card, code_sets, cal_codes):
    """One instance per code set for .ac, one for .noise, and one per input power for the tone sweep."""
    lines = ["* model bench: the Verilog-A model", f".include {header}", card]
    for n, codes in enumerate(code_sets):
        lines += [f"va{n} sa{n} 0 dc 0 ac 1", f"rsa{n} sa{n} ia{n} 50",
                  f"na{n} ia{n} oa{n} rbmodel code1={codes[0]} code2={codes[1]} code3={codes[2]}",
                  f"rla{n} oa{n} 0 50"]
    c = cal_codes
    lines += ["vn sn 0 dc 0 ac 1", "rsn sn in_n 50",
              f"nn in_n on_n rbmodel code1={c[0]} code2={c[1]} code3={c[2]}", "rln on_n 0 50"]
    for m, p in enumerate(PIN_DBM):
        amp = np.sqrt(8 * Z0 * 10 ** ((p - 30) / 10))     # EMF amplitude for the available power p
        lines += [f"vt{m} st{m} 0 dc 0 sin(0 {amp:.6g} {F0:g})", f"rst{m} st{m} it{m} 50",
                  f"nt{m} it{m} ot{m} rbmodel code1={c[0]} code2={c[1]} code3={c[2]}", f"rlt{m} ot{m} 0 50"]
    period = 1 / F0
    lines += [".control", "set filetype=binary", f"ac lin 1 {F0:g} {F0:g}",
              "write model_ac.raw " + " ".join(f"v(oa{n})" for n in range(len(code_sets))),
              f"noise v(on_n) vn lin 1 {F0:g} {F0:g}", "setplot noise1", "write model_noise.raw all",
              f"tran {period / 64:.6g} {8 * period:.6g} {4 * period:.6g} {period / 64:.6g}",
              "linearize", "write model_tran.raw " + " ".join(f"v(ot{m})" for m in range(len(PIN_DBM))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op1db(folder):
    p = raw.read_raw(folder / "model_tran.raw")[-1]
    t = np.real(p["time"])
    pout = []
    for m in range(len(PIN_DBM)):
        a = transient.sine_amplitude(t, np.real(p[f"v(ot{m})"]), F0)   # the saved window is 4 whole periods
        pout.append(10 * np.log10(a ** 2 / (2 * Z0)) + 30)
    pout = np.array(pout)
    gain = pout - PIN_DBM
    pin = one_db(PIN_DBM, gain - gain[0]) if np.all(np.isfinite(gain)) else None
    if pin is None:
        fail(f"the model's tone sweep never compresses by 1 dB (up to {PIN_DBM[-1]} dBm in)")
    return float(np.interp(pin, PIN_DBM, pout)), float(gain[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ntext = Path(netlist).read_text()
    origin = {cell: netlist_origin(ntext, cell) for cell in ("lna_stage1", "lna_stage", "bias_dac1", "replica1")}
    drawn = [c for c, o in origin.items() if o == "extracted"]
    where = (", ".join(drawn) + " extracted from their layouts, the other blocks schematic") if drawn else "schematic"
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # 1. the transistor chain
    path = folder / "chain.sp"
    path.write_text(chain_deck(header, netlist))
    points = chain_points(run_ngspice(path))
    g_tr = [gain_140(folder / f"chain_{n}.raw") for n in range(len(OFFSETS))]
    cal = OFFSETS.index(0)
    cal_codes = points[cal][0]

    # 2. block runs and 3. the fit
    blocks = block_runs(corner, header, netlist, folder, points)
    params = fit_stages(netlist, temp_k, blocks, points)
    op1, rec = op1db_record(corner, cal_codes, params)

    # 4. the model
    code_sets = [points[n][0] for n in range(len(OFFSETS))]
    path = folder / "model.sp"
    path.write_text(model_deck(header, model_card(cal_codes, params, op1), code_sets, cal_codes))
    run_ngspice(path)
    ac = raw.read_raw(folder / "model_ac.raw")[-1]
    g_mod = [float(20 * np.log10(2 * abs(ac[f"v(oa{n})"][0]))) for n in range(len(OFFSETS))]
    nz = raw.read_raw(folder / "model_noise.raw")[-1]
    key = next((k for k in nz.names if k.lower().startswith("inoise_spectrum")), None)
    if key is None:
        fail("no inoise_spectrum in the model's noise run")
    vn2 = float(np.real(nz[key][0]) ** 2)
    # the source resistor's noise is at the run's temperature; NF is referred to a 290 K source
    nf_mod = 10 * np.log10(1 + (vn2 - 4 * chain.K_B * temp_k * Z0) / (4 * chain.K_B * chain.T0 * Z0))
    op1_model, g_small = op1db(folder)

    with open(folder / "fit.txt", "w") as fh:
        fh.write(f"# model fit at {corner}: calibrated codes {cal_codes}; block runs at offsets {FIT_OFFSETS}\n")
        for k in range(3):
            g, gs, gq, nf, nfs, nfq = params[k]
            fh.write(f"stage{k + 1} cref {cal_codes[k] + 0.5:g}  g {g:.3f} dB  gs {gs:+.4f} dB/LSB  gq {gq:+.5f}  "
                     f"nf {nf:.3f} dB  nfs {nfs:+.4f}  nfq {nfq:+.5f}  op1 {op1[k]:.2f} dBm"
                     + (" (a bound: the sweep did not reach it)" if rec[f"bound_{k + 1}"] else "") + "\n")
    with open(folder / "model_vs_code.csv", "w") as fh:
        fh.write("offset,code1,code2,code3,gain_transistors_db,gain_model_db,i1_ma,i2_ma,i3_ma\n")
        for n, d in enumerate(OFFSETS):
            c, i, _ = points[n]
            fh.write(f"{d},{c[0]},{c[1]},{c[2]},{g_tr[n]:.4f},{g_mod[n]:.4f},"
                     + ",".join(f"{x * 1e3:.4f}" for x in i) + "\n")

    print(Path(folder / "fit.txt").read_text().rstrip())
    for n, d in enumerate(OFFSETS):
        print(f"# offset {d:+d}: codes {points[n][0]}  transistors {g_tr[n]:.3f} dB  model {g_mod[n]:.3f} dB  "
              f"error {g_mod[n] - g_tr[n]:+.3f} dB" + ("" if d in FIT_OFFSETS else "  (not fitted on)"))
    print(f"note: gain_transistors_db: transistor chain at the calibrated codes, {where}")
    print("note: gain_model_db, nf_model_db, op1db_dbm: the Verilog-A model; its gain and noise fitted on block runs "
          f"of the stage cells (lna_stage1 {origin['lna_stage1']}, lna_stage {origin['lna_stage']}), its compression from the "
          "make p1db record of the transistor chain (model/op1db.toml)")
    print(f"gain_transistors_db = {g_tr[cal]:.4f}")
    print(f"gain_model_db = {g_mod[cal]:.4f}")
    print(f"nf_model_db = {nf_mod:.4f}")
    print(f"gain_err_db = {abs(g_mod[cal] - g_tr[cal]):.4f}")
    # the record holds for this chain if its sweep ran at these codes and its small-signal gain (transient) is
    # the chain's .sp gain within STALE_DB (0.07-0.12 dB apart in the record's hand check: docs/p1db.md)
    fresh = list(rec["codes"]) == list(cal_codes) and abs(rec["gain_db"] - g_tr[cal]) <= STALE_DB
    if fresh:
        print(f"note: the transistor chain's own output 1-dB point in the make p1db record (transient, 140 GHz tone): "
              f"{rec['op1db_transistors_dbm']:.3f} dBm; the model's small-signal gain in its tone sweep "
              f"{g_small:.3f} dB")
        print(f"op1db_dbm = {op1_model:.3f}")
    else:
        # a stale record: the compression it gives belongs to other codes, so no op1db figure (its row is then
        # printed as not measured); the gain and noise figures above do not depend on it
        print(f"note: op1db_dbm not given: model/op1db.toml's sweep at {corner} ran at codes {list(rec['codes'])} "
              f"with a small-signal gain of {rec['gain_db']:.2f} dB; this run calibrates to {cal_codes} with "
              f"{g_tr[cal]:.2f} dB: the record is stale, run make p1db")


if __name__ == "__main__":
    main()
