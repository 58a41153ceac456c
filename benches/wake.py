"""wake and cal benches: the whole ridgeband_lna in transient, the calibration logic co-simulated (d_cosim, Verilator).

    python3 benches/wake.py wake   cold enable, done, hold; disable; an enable cut short mid-search; a warm
                                   re-enable, done, hold; a 140 GHz tone; then a .sp at the final codes.
    python3 benches/wake.py cal    one cold enable up to done (the seeded calibration run): the run stops when
                                   DONE rises, where i_err_pct is read.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the
cells), works in $SIGNOFF_DIR, and exits non-zero when a simulation fails. Figures, printed as "name = number":
  wake: t_done_ns settle_err_pct gain_tran_db gain_delta_db enables_ok lv_vmax_v power_mw, and power_off_mw
        (both supplies with EN low, a plain extra figure)
  cal:  i_err_pct
Notes the log keeps: each enable's codes and currents, the device, terminal pair and time of lv_vmax_v, the cascode
base line's start-up (VCC - VCAS before and after each enable), the disabled supply currents.
References: IBIAS and IREF1..3 are the AC fixture's own lines (benches/lna_fixture.inc), copied into this deck, so
both draw the same: proportional to absolute temperature (a constant-gm reference, as the IP expects).
Stage current: the summed collector current of the stage's common-emitter transistors (Q1, the npn13G2 devices whose
emitter is the stage's tail node E), probed on each device.
Target: 8 I_REF for every stage (replica N = 2 core instances per replica instance, R_ref = 4 R_sense), I_REF being
the current that the bench draws from the pin (the reference source's own current, read in the run, plus its shunt's).
The noise of this clocked circuit is not simulated here (ngspice devices are silent in transient).
Stimulus: the logic's clock, reset and enable are digital events (CLK_RISE below); the IP's EN, CLKC, D and H pins
are driven by the logic through kit buffers as before.
Co-simulation: d_cosim cannot take back a step of the logic. When ngspice rejects an analog step after the logic has
been run to its end, d_cosim prints "XSPICE time is behind vtime" and still issues the logic's outputs at the logic's
own time plus its delay; the run counts these in a note. An input event in the past or an output with an impossible
delay (d_cosim's own reports of a lost or reordered event) fails the run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ridgeband import raw, rf, transient  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_RATIO = 2 * 4         # stage current / I_REF: N (core / replica instances) x R_ref / R_sense
FIXTURE = ROOT / "benches/lna_fixture.inc"
F_TONE = 140e9
TONE_VS = 2e-3               # V, open-circuit amplitude of the 50-Ohm tone source (-50 dBm available)
CLK_PERIOD = 25e-9

# Enable timeline (s): (rise, fall, expected to reach done)
TIMELINES = {
    "wake": [(20e-9, 1300e-9, True), (1400e-9, 1800e-9, False), (1900e-9, None, True)],
    "cal": [(20e-9, None, True)],
}
STOP = {"wake": 3100.25e-9, "cal": 1150e-9}
# cal only: the run stops at the first time point with DONE over VDDL/2 (ngspice's `stop when`), or at STOP if done
# never rises. i_err_pct, the codes and the currents are read at that point, VCAS's settled value over the 45 ns
# before it. No hold follows: after `stop` ngspice's `resume` returned wrong saved device currents
# (@q...[ic] of stage 1's extracted devices: 0.46 mA with EN low; hand run of the fast_cold cal deck stopped at
# 60 ns and resumed to 100 ns; the same deck run without resume read 0), so the run never resumes.
TONE_START = 3100e-9         # wake only: 250 ps of tone at the end; the settled power window ends before it
OFF_WINDOW = (5e-9, 19e-9)   # EN low from the start (the operating point with EN low), before the first enable
PROBE_BITS = [f"d{s}_{b}" for s in (1, 2, 3) for b in (4, 3, 2, 1, 0)]
# The logic's clock, reset and enable are bench stimuli that drive nothing but the logic: they reach it as digital
# events (an XSPICE d_source) at the times at which the bench's former analog sources (200 ps edges through 50 Ohm
# into 5 fF, read by an adc_bridge at VDDL/2 with 10 ps of delay) reached the logic. Those edges drove no node of the
# IP, but each of their four corners a period cut ngspice's time step: about half of a cal run's timepoints (slow_hot,
# nominal sample: 5123 timepoints in 1150 ns with them, 3043 in 1030 ns without).
CLK_RISE = 5.11e-9           # first rising clock edge as the logic sees it (PULSE 5 ns + half of 200 ps + 10 ps)
CLK_HIGH = 12.5e-9           # rising to falling edge (200 ps edge + 12.3 ns width)
RSTN_RISE = 10.11e-9         # reset released (PWL ramp 10 to 10.2 ns, crossing + 10 ps)
EDGE_DELAY = 0.11e-9         # an enable edge's start to the logic's event (half of 200 ps + 10 ps)
# logic output -> the IP pin that its kit buffer drives
BUFFERED = {"done": "DONE", "clkc": "CLKC", "bias_en": "EN", "h1": "H1", "h2": "H2", "h3": "H3"}
BUFFERED.update({f"d{s}_{b}": f"D{s}{b}" for s in (1, 2, 3) for b in range(5)})


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


# ---------------------------------------------------------------------------------------------------- netlist
def subcircuits(texts):
    """name -> (ports, [(instance, nodes, model)]) from SPICE texts (continuation lines joined)."""
    found, current = {}, None
    for text in texts:
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = found.setdefault(words[1].lower(), (ports, []))
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                current[1].append((words[0], plain[:-1], plain[-1].lower()))
    return found


def flatten(subs, model, nodes, path):
    """Yield (path of instance, model, its nodes as top-level names) for every leaf under an instance."""
    ports, body = subs[model]
    mapping = dict(zip([p.lower() for p in ports], nodes))
    for inst, inodes, imodel in body:
        full = [mapping.get(n.lower(), n.lower() if n == "0" else f"{path}.{n}".lower()) for n in inodes]
        if imodel in subs:
            yield from flatten(subs, imodel, full, f"{path}.{inst}".lower())
        else:
            yield f"{path}.{inst}".lower(), imodel, full


# ---------------------------------------------------------------------------------------------------- deck
def references():
    """The fixture's reference lines (IBIAS, IREF1..3 and the shunt beside each), and the shunts' (equal) resistance."""
    refs = [l for l in FIXTURE.read_text().split("\n") if re.match(r"(?i)(bibias|rbias|biref[123]|rref[123])\s", l)]
    names = sorted(l.split()[0].lower() for l in refs)
    if names != sorted(["bibias", "rbias"] + [f"biref{k}" for k in (1, 2, 3)] + [f"rref{k}" for k in (1, 2, 3)]):
        fail(f"{FIXTURE} lacks a reference line: {names}")
    shunts = {float(l.split()[3].lower().replace("k", "e3")) for l in refs if l.lower().startswith(("rref", "rbias"))}
    if len(shunts) != 1:
        fail(f"the reference shunts differ: {shunts}")
    return refs, shunts.pop()


def stimulus(mode):
    """The logic's clock, reset and enable as d_source lines: (time, clk, rstn, en), one line an event, the first at
    0 with all three low, up to the run's STOP."""
    events = [(RSTN_RISE, 1, 1)]
    for rise, fall, _ in TIMELINES[mode]:
        events.append((rise + EDGE_DELAY, 2, 1))
        if fall is not None:
            events.append((fall + EDGE_DELAY, 2, 0))
    k = 0
    while CLK_RISE + k * CLK_PERIOD < STOP[mode]:
        events += [(CLK_RISE + k * CLK_PERIOD, 0, 1), (CLK_RISE + k * CLK_PERIOD + CLK_HIGH, 0, 0)]
        k += 1
    state, rows = [0, 0, 0], [(0.0, 0, 0, 0)]
    for t, which, value in sorted(events):
        state[which] = value
        rows.append((t, *state))
    return rows


def tone_pwl(start, stop):
    """A 140 GHz sine as a PWL of 48 points a period: its breakpoints hold the step to T/48 in the window."""
    n = int((stop - start) * F_TONE * 48)
    t = start + np.arange(n + 1) / (F_TONE * 48)
    v = TONE_VS * np.sin(2 * np.pi * F_TONE * (t - start))
    return " ".join(f"{a:.10e} {b:.5e}" for a, b in zip(t, v))


def deck(mode, vddl, lv_pairs, q1_probes):
    stop = STOP[mode]
    so = ROOT / "build/cosim/ridgeband_cal_cosim.so"
    if not so.exists():
        fail(f"{so} is missing: run make first")
    lines = [f"* {mode} bench: ridgeband_lna waking, logic co-simulated",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/spice/ridgeband_lna.spice",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             # noopiter: the operating point starts from gmin stepping. The plain Newton start sent an HBT's
             # self-heating temperature to NaN at slow_cold sample 5 (stages off, EN low), and every stepping after
             # it failed; the transient then ran from a broken point and EN never rose (design notes)
             ".options method=gear reltol=1e-4 noopiter",
             "vcc VCC 0 {vdd}", "vddl VDDL 0 {vddl}"] + references()[0]
    # the logic's clock, reset and enable: digital events from a file of the run folder (see CLK_RISE)
    stim = Path(os.environ["SIGNOFF_DIR"]) / f"{mode}_stimulus.txt"
    stim.write_text("* time clk rstn en (d_source states; written by benches/wake.py)\n"
                    + "".join(f"{t:.6e} {c}s {r}s {e}s\n" for t, c, r, e in stimulus(mode)))
    lines += ["astim [g_clk g_rstn g_en] stim", f'.model stim d_source input_file="{stim}"']
    # comparator decisions return through a kit gate and a bridge at vddl/2
    lines += [f"xcb{k} cmpb{k} CMP{k} VDDL 0 sg13g2_inv_1" for k in (1, 2, 3)]
    # digital nets carry a g_ prefix: ngspice names are case-blind, so none may share a name with an analog pin
    lines += ["abin [cmpb3 cmpb2 cmpb1] [g_nc3 g_nc2 g_nc1] bin",
              f".model bin adc_bridge in_low={vddl / 2:.4g} in_high={vddl / 2:.4g} rise_delay=10p fall_delay=10p",
              "ainv1 g_nc1 g_c1 dinv", "ainv2 g_nc2 g_c2 dinv", "ainv3 g_nc3 g_c3 dinv",
              ".model dinv d_inverter rise_delay=10p fall_delay=10p",
              "a_cal [g_c3 g_c2 g_c1 g_en g_rstn g_clk]",
              "+ [" + " ".join(f"g_{n}" for n in ["done", "clkc", "bias_en", "h3", "h2", "h1"] + PROBE_BITS[10:] + PROBE_BITS[5:10]
                                + PROBE_BITS[:5]) + "] cal_model",
              f'.model cal_model d_cosim simulation="{so}" delay=100p']
    digital = ["done", "clkc", "bias_en", "h1", "h2", "h3"] + PROBE_BITS
    lines += ["abo [" + " ".join(f"g_{n}" for n in digital) + "] [" + " ".join(f"b_{n}" for n in digital) + "] bout",
              f".model bout dac_bridge out_low=0 out_high={vddl:.4g} out_undef={vddl / 2:.4g} t_rise=100p t_fall=100p"]
    # every logic output reaches its analog pin through a kit buffer at transistor level on VDDL
    pin = BUFFERED
    lines += [f"xbuf_{n} {pin[n]} b_{n} VDDL 0 sg13g2_buf_1" for n in digital]
    # DONE leaves the IP here; its load is the rated one that an integrator's logic presents: one kit gate input
    # (sg13g2_inv_1, its lv devices scanned with the rest) and 50 fF of route (~300 um at the ~0.15 fF/um that the
    # logic's output load assumes). 5 fF alone let the buffer's own output stage lift DONE to 1.3386 V as done fell
    # (x_slow_cold_high); the design notes, DONE load.
    lines += ["xload_done done_in DONE VDDL 0 sg13g2_inv_1", "cdone DONE 0 50f"]
    # RF: 50 Ohm source (the tone) and 50 Ohm load
    if mode == "wake":
        lines += [f"vtone tone 0 PWL(0 0 {tone_pwl(TONE_START, stop)})"]
    else:
        lines += ["vtone tone 0 0"]
    lines += ["rsrc tone RFIN 50", "rload RFOUT VSSO 50",
              "xdut RFIN RFOUT VSSO VCC VDDL 0 EN IBIAS IREF1 IREF2 IREF3",
              "+ D14 D13 D12 D11 D10 D24 D23 D22 D21 D20 D34 D33 D32 D31 D30 H1 H2 H3 CLKC CMP1 CMP2 CMP3 ridgeband_lna"]
    # only what the measures read: cal reads the stage currents, the targets, DONE, EN, VCAS and the codes; wake also
    # the supplies' currents, the tone, the references' power and every sg13_lv node (lv_vmax_v)
    saves = ["v(DONE)", "v(EN)", "v(VDDL)", "v(VCC)", "v(IREF1)", "v(IREF2)", "v(IREF3)", "v(xdut.vcasl)"] + \
            [f"@biref{k}[i]" for k in (1, 2, 3)] + [f"v({pin[n]})" for n in PROBE_BITS]
    written = ["time", "istage1", "istage2", "istage3", "v(DONE)", "v(EN)", "v(VCC)", "v(VDDL)", "v(IREF1)", "v(IREF2)",
               "v(IREF3)", "iref1_src", "iref2_src", "iref3_src", "vcas"] + [f"v({pin[n]})" for n in PROBE_BITS]
    if mode == "wake":
        saves += ["i(vcc)", "i(vddl)", "v(tone)", "v(RFOUT)", "v(VSSO)", "v(IBIAS)", "@bibias[i]"] + \
            [f"v({pin[n]})" for n in ("h1", "h2", "h3")]
        written += ["i(vcc)", "i(vddl)", "v(IBIAS)", "ibias_src", "v(tone)", "v(RFOUT)", "v(VSSO)"]
    saves += [p for probes in q1_probes for p in probes]
    nodes = sorted({n for pair in lv_pairs for n in pair if n != "0"})
    saves += [f"v({n})" for n in nodes if f"v({n})".lower() not in {x.lower() for x in saves}]
    lines += [".control", "save " + " ".join(saves)]
    if mode == "cal":
        # the run stops when DONE rises (no resume: see STOP); without done it runs to STOP
        lines += [f"stop when v(DONE) > {vddl / 2:.4g}", f"tran 0.1n {stop:.6e} 0 2n"]
    else:
        lines += [f"tran 0.1n {stop:.6e} 0 2n"]
    lines += ["set filetype=binary"]
    for k, probes in enumerate(q1_probes, 1):
        lines.append(f"let istage{k} = " + " + ".join(probes))
    lines += [f"let iref{k}_src = @biref{k}[i]" for k in (1, 2, 3)] + ["let vcas = v(xdut.vcasl)"]
    if mode == "wake":
        lines += ["let ibias_src = @bibias[i]"]
    lines.append("write currents.raw " + " ".join(written))
    if lv_pairs:
        terms = []
        for i, (a, b) in enumerate(sorted(lv_pairs)):
            va = "0" if a == "0" else f"v({a})"
            vb = "0" if b == "0" else f"v({b})"
            lines.append(f"let lvp{i} = vecmax(abs({va} - {vb}))")
            terms.append(f"lvp{i}")
        # the worst pair: its index (lvwho) and its waveform (lvwave, written for the time of the maximum)
        pairs = sorted(lv_pairs)
        def wave(i):
            a, b = pairs[i]
            return f"abs({'0' if a == '0' else f'v({a})'} - {'0' if b == '0' else f'v({b})'})"
        lines += ["let lvmax = " + terms[0], "let lvwho = 0", f"let lvwave = {wave(0)}"]
        for i, t in enumerate(terms[1:], 1):
            lines.append(f"if {t} > lvmax\n let lvmax = {t}\n let lvwho = {i}\n let lvwave = {wave(i)}\nend")
        lines += ["print lvmax", "print lvwho", "write lvworst.raw lvwave"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice or d_cosim lines that void a run: errors, a crash, and the co-simulation's lost or reordered events
BAD_LINE = re.compile(r"(?i)^\s*(error|fatal)|timestep too small|cannot open shared library|aborted"
                      r"|simulated event is in the past|impossible delay")


def cosim_check(text):
    """(the lines that void a run, the count of d_cosim's 'XSPICE time is behind vtime' notices) in an ngspice log."""
    lines = text.split("\n")
    return [l for l in lines if BAD_LINE.search(l)], sum("XSPICE time is behind vtime" in l for l in lines)


def run_ngspice(path, log):
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    Path(log).write_text(done.stdout + done.stderr)
    bad, behind = cosim_check(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        fail(f"ngspice failed on {path.name} (rc {done.returncode}): {bad[:3]}; see {log}")
    if behind:
        print(f"note: {path.name}: d_cosim's logic ran ahead of a rejected analog step {behind} times (d_cosim "
              f"issues its outputs at the logic's own time plus its delay; it reported no input event in the past and "
              f"no impossible output delay)")
    return done.stdout


# ---------------------------------------------------------------------------------------------------- measures
def pick(vec, name):
    """A vector written by the deck, under its own name or the one ngspice gives a current or a voltage."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in vec:
            return np.real(vec[key])
    fail(f"no vector {name} in the raw file")


def stage_currents(vec):
    return [pick(vec, f"istage{k}") for k in (1, 2, 3)]


def targets(vec, i, shunt):
    """8 I_REF per stage, I_REF being the current that the bench draws from the pin at sample i: the reference
    source's own (PTAT) current as the run computed it, plus its shunt's."""
    return [TARGET_RATIO * (pick(vec, f"iref{k}_src")[i] + np.real(vec[f"v(iref{k})"])[i] / shunt) for k in (1, 2, 3)]


def crossing(t, y, level, after, rising=True):
    idx = np.nonzero((t > after) & ((y >= level) if rising else (y <= level)))[0]
    return t[idx[0]] if idx.size else None


def code_at(vec, t, when, vddl):
    i = min(int(np.searchsorted(t, when)), t.size - 1)
    return [sum((1 << b) * int(np.real(vec[f"v(d{s}{b})"])[i] > vddl / 2) for b in range(5)) for s in (1, 2, 3)]


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (ROOT / "spice/ridgeband_lna.spice").read_text(),
             Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()]
    subs = subcircuits(texts)
    shunt = references()[1]
    top_nodes = ["RFIN", "RFOUT", "VSSO", "VCC", "VDDL", "0", "EN", "IBIAS", "IREF1", "IREF2", "IREF3"] + \
        [f"D{s}{b}" for s in (1, 2, 3) for b in (4, 3, 2, 1, 0)] + ["H1", "H2", "H3", "CLKC", "CMP1", "CMP2", "CMP3"]
    leaves = list(flatten(subs, "ridgeband_lna", [n.lower() for n in top_nodes], "xdut"))
    # bench-level kit gates on the IP's pins, on VDDL, are sg13_lv devices too
    for n, p in BUFFERED.items():
        leaves += list(flatten(subs, "sg13g2_buf_1", [p.lower(), f"b_{n}", "vddl", "0"], f"xbuf_{n}"))
    for k in (1, 2, 3):
        leaves += list(flatten(subs, "sg13g2_inv_1", [f"cmpb{k}", f"cmp{k}", "vddl", "0"], f"xcb{k}"))
    leaves += list(flatten(subs, "sg13g2_inv_1", ["done_in", "done", "vddl", "0"], "xload_done"))
    q1 = {1: [], 2: [], 3: []}
    lv_pairs = set()
    lv_devices = []               # (instance, model, {terminal: node})
    for inst, model, nodes in leaves:
        # a common-emitter device (Q1) is a stage's npn13G2 whose emitter is the stage's tail node E: found by its
        # nodes, not its name, since an extracted stage's devices are renumbered
        m = re.fullmatch(r"xdut\.xs([123])\.\w+", inst)
        if m and model == "npn13g2" and nodes[2] == f"xdut.xs{m[1]}.e":
            q1[int(m[1])].append(f"@q.{inst}.qnpn13g2[ic]")
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s, b = nodes[:4]
            lv_pairs |= {tuple(sorted(p)) for p in ((d, g), (d, s), (d, b), (g, s), (g, b), (s, b)) if p[0] != p[1]}
            lv_devices.append((inst, model, dict(zip("dgsb", (d, g, s, b)))))
    if [len(q1[k]) for k in (1, 2, 3)] != [8, 10, 10]:
        fail(f"expected 8, 10, 10 common-emitter devices in the stages, found {q1}")
    path = folder / f"{mode}.sp"
    # lv_vmax_v is a wake figure: the cal run scans no sg13_lv pair
    path.write_text(deck(mode, vddl, lv_pairs if mode == "wake" else set(), [q1[k] for k in (1, 2, 3)]))
    pairs = sorted(lv_pairs)
    out = run_ngspice(path, folder / f"{mode}.ngspice.log")
    vec = raw.read_raw(folder / "currents.raw")[-1].vectors
    vec = {k.lower(): v for k, v in vec.items()}
    t = np.real(vec["time"])
    done = np.real(vec["v(done)"])
    istage = stage_currents(vec)
    ok, t_done, settle, i_err = 0, [], [], []
    timeline = TIMELINES[mode]
    for n, (rise, fall, expect) in enumerate(timeline):
        end = enable_end(mode, fall, t)
        t_up = crossing(t, done, vddl / 2, rise)
        reached = t_up is not None and (t_up < end or (mode == "cal" and t_up <= end))
        if not expect:
            if reached:
                print(f"note: done rose during the enable cut short at {rise * 1e9:.0f} ns")
            continue
        if not reached:
            print(f"note: done did not rise after the enable at {rise * 1e9:.0f} ns")
            t_done.append(float("inf"))
            continue
        t_done.append(t_up - rise)
        i_done = np.searchsorted(t, t_up)
        hold = (t > end - 50e-9) & (t < end - 5e-9)
        settled = [float(np.mean(i[hold])) for i in istage]
        at_done = [float(i[i_done]) for i in istage]
        settle.append(transient.settle_err(at_done, settled))
        tg = [float(x) for x in targets(vec, i_done, shunt)]
        errs = [float(100 * (a / b - 1)) for a, b in zip(at_done, tg)]
        i_err.append(max(abs(e) for e in errs))
        codes = code_at(vec, t, min(t_up + 1e-9, t[-1]), vddl)
        print(f"note: enable at {rise * 1e9:.0f} ns: done after {(t_up - rise) * 1e9:.1f} ns, codes {codes}, "
              f"stage currents at done {[round(a * 1e3, 3) for a in at_done]} mA, targets "
              f"{[round(b * 1e3, 3) for b in tg]} mA, errors {[round(e, 2) for e in errs]} %")
        ok += all(abs(e) <= 5 for e in errs)
    vcas_startup(t, vec, mode)
    if mode == "cal":
        print(f"i_err_pct = {i_err[0] if i_err else 1e3:.6g}")
        return
    print(f"t_done_ns = {max(t_done) * 1e9:.6g}")
    print(f"settle_err_pct = {max(settle) if settle else 1e3:.6g}")
    print(f"enables_ok = {ok}")
    m = re.search(r"lvmax\s*=\s*(\S+)", out)
    if not m:
        fail("the deck printed no lvmax")
    print(f"lv_vmax_v = {float(m[1]):.6g}")
    lv_report(folder, out, pairs, lv_devices, float(m[1]))
    window = (t > TONE_START - 150e-9) & (t < TONE_START - 10e-9)
    p = np.real(vec["v(vcc)"]) * -np.real(vec["i(vcc)"]) + np.real(vec["v(vddl)"]) * -np.real(vec["i(vddl)"])
    print(f"power_mw = {1e3 * np.trapezoid(p[window], t[window]) / (t[window][-1] - t[window][0]):.6g}")
    power_off(t, vec, p)
    a_out = transient.sine_amplitude(t, np.real(vec["v(rfout)"] - vec["v(vsso)"]), F_TONE, t_start=STOP[mode] - 70e-12, t_stop=STOP[mode])
    a_src = transient.sine_amplitude(t, np.real(vec["v(tone)"]), F_TONE, t_start=STOP[mode] - 70e-12, t_stop=STOP[mode])
    g_tran = 20 * np.log10(2 * a_out / a_src)
    print(f"gain_tran_db = {g_tran:.6g}")
    codes = code_at(vec, t, TONE_START, vddl)
    print(f"note: final codes {codes}")
    g_sp = final_codes_sp(folder, codes, vddl)
    print(f"note: .sp at the final codes: {g_sp:.3f} dB at 140 GHz")
    print(f"gain_delta_db = {abs(g_sp - g_tran):.6g}")


def enable_end(mode, fall, t):
    """The end of an enable's window: its fall; the last one's, the tone's start (wake) or the run's last point (cal,
    which stops at done)."""
    if fall is not None:
        return fall
    return TONE_START if mode == "wake" else float(t[-1])


def mean_over(t, y, lo, hi):
    w = (t >= lo) & (t <= hi)
    if np.count_nonzero(w) < 2:
        fail(f"no samples from {lo * 1e9:.1f} to {hi * 1e9:.1f} ns")
    return float(np.trapezoid(y[w], t[w]) / (t[w][-1] - t[w][0]))


def power_off(t, vec, p):
    """Both supplies with EN low (the operating point before the first enable, from the transient), the references
    (IBIAS, IREF1..3) left on by the bench; and the same at the end of the first disable."""
    lo, hi = OFF_WINDOW
    off = mean_over(t, p, lo, hi)
    print(f"power_off_mw = {1e3 * off:.6g}")
    vddl = np.real(vec["v(vddl)"])
    shunt = references()[1]
    ref = vddl * (pick(vec, "ibias_src") + (vddl - np.real(vec["v(ibias)"])) / shunt + sum(pick(vec, f"iref{k}_src") + np.real(vec[f"v(iref{k})"]) / shunt
                                                 for k in (1, 2, 3)))
    i_vcc = -mean_over(t, np.real(vec["i(vcc)"]), lo, hi)
    i_vddl = -mean_over(t, np.real(vec["i(vddl)"]), lo, hi)
    r = mean_over(t, ref, lo, hi)
    print(f"note: EN low ({lo * 1e9:.0f}-{hi * 1e9:.0f} ns): VCC {1e6 * i_vcc:.4g} uA, VDDL {1e3 * i_vddl:.4g} mA; of the "
          f"{1e3 * off:.4g} mW, {1e3 * r:.4g} mW is the bench's references (IBIAS and IREF1..3, which the IP passes "
          f"from VDDL to the pins while they are on and cannot switch: the reference is switched with EN outside the "
          f"IP), {1e3 * (off - r):.4g} mW the IP's own")
    fall = TIMELINES["wake"][0][1]
    late = mean_over(t, p, fall + 80e-9, fall + 98e-9)
    print(f"note: EN low again after the first enable ({(fall + 80e-9) * 1e9:.0f}-{(fall + 98e-9) * 1e9:.0f} ns): "
          f"{1e3 * late:.4g} mW")


def vcas_startup(t, vec, mode):
    """The cascode base line's start-up after each rise of the IP's EN pin (the logic's bias_en): VCC - VCAS with EN
    low (VCAS sits at VCC), the time to 90% of the divider's step (taken 10 ns after EN, before the stage currents and
    their base currents rise), and the settled value at the end of the enable."""
    drop = np.real(vec["v(vcc)"]) - pick(vec, "vcas")
    en = np.real(vec["v(en)"])
    vddl = np.real(vec["v(vddl)"])
    for rise, fall, _ in TIMELINES[mode]:
        end = enable_end(mode, fall, t)
        up = np.nonzero((t > rise) & (t < end) & (en > vddl / 2))[0]
        if not up.size:
            print(f"note: VCAS start-up, enable at {rise * 1e9:.0f} ns: the IP's EN pin did not rise")
            continue
        t_en = t[up[0]]
        before = float(drop[up[0] - 1])
        step = float(np.interp(t_en + 10e-9, t, drop))
        t90 = crossing(t, drop, before + 0.9 * (step - before), t_en)
        settled = mean_over(t, drop, end - 50e-9, end - 5e-9)
        print(f"note: VCAS start-up, EN pin up at {t_en * 1e9:.1f} ns: VCC - VCAS {1e3 * before:.2f} mV before, "
              f"{1e3 * step:.2f} mV 10 ns after (90% in {(t90 - t_en) * 1e9 if t90 else float('nan'):.2f} ns), "
              f"{1e3 * settled:.2f} mV settled with the stages' base currents")


def lv_report(folder, out, pairs, devices, vmax):
    """The device(s), terminal pair and time of lv_vmax_v, as a note line the log keeps."""
    m = re.search(r"lvwho\s*=\s*(\S+)", out)
    if not m:
        fail("the deck printed no lvwho")
    a, b = pairs[int(round(float(m[1])))]
    w = raw.read_raw(folder / "lvworst.raw")[-1].vectors
    w = {k.lower(): v for k, v in w.items()}
    tw, lw = np.real(w["time"]), np.real(w["lvwave"])
    i = int(np.argmax(lw))
    if abs(lw[i] - vmax) > 1e-6:
        fail(f"the worst pair's waveform peaks at {lw[i]:.6g} V, not at lv_vmax_v {vmax:.6g} V")
    who = []
    for inst, model, terms in devices:
        ta = [k for k, n in terms.items() if n == a]
        tb = [k for k, n in terms.items() if n == b]
        for x in ta:
            for y in tb:
                who.append(f"{inst} ({model}) {x}-{y}")
    print(f"note: lv_vmax_v {vmax:.4g} V between {a} and {b} at {tw[i] * 1e9:.3f} ns: " + ", ".join(who[:6])
          + (f" and {len(who) - 6} more" if len(who) > 6 else ""))


def final_codes_sp(folder, codes, vddl):
    """A .sp at the final codes (code sources in place of the logic, half cells on), 140 GHz gain in dB."""
    lines = ["* final-codes .sp", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/spice/ridgeband_lna.spice",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             (ROOT / "benches/lna_fixture.inc").read_text(),
             (ROOT / "benches/sp_ports.inc").read_text(), ".control",
             f"let vddl_v = {vddl}"]
    for s, c in enumerate(codes, 1):
        lines += [f"alter vd{s}{b} dc = {vddl * ((c >> b) & 1)}" for b in range(5)] + [f"alter vh{s} dc = {vddl}"]
    lines += ["sp lin 41 130G 150G", "set filetype=binary", "write final_sp.raw s_1_1 s_2_1 s_1_2 s_2_2", ".endc", ".end"]
    path = folder / "final_sp.sp"
    path.write_text("\n".join(lines) + "\n")
    run_ngspice(path, folder / "final_sp.ngspice.log")
    f, s = rf.sparams_from_plot(raw.read_raw(folder / "final_sp.raw")[-1])
    return float(rf.value_at(f, rf.gain_db(s[:, 1, 0]), F_TONE))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in TIMELINES:
        fail("usage: python3 benches/wake.py wake|cal")
    main(sys.argv[1])
