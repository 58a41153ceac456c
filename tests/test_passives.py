"""Known-answer tests of the lumped passives (R11) and of the base-feed cell (R13).

Each lumped winding cell (xfmr, balun_in, balun_out) is driven in ngspice by an .ac at 140 GHz, from a deck
written at test time into a tmp folder. The inductive part is measured: every instance sets the cell's winding
and interwinding capacitances to zero by its parameters (cw=0 cio=0); centre taps are AC-grounded as in use; one
winding is driven by a 1 A AC current source (across its two ends, or from its end to VSS when single-ended)
while the other winding is open. From the open-circuit impedances:

    L = Im Z11 / w,   Q = Im Z11 / Re Z11,   k = Im Z21 / sqrt(Im Z11 Im Z22)   (w = 2 pi f0)

are checked within 2% against the values stated in the cell's file: lp and ls (the .subckt defaults, or the
instance's), k (the same), and q at f0 (the cell's .param line). Besides the stated defaults, each cell is run at
two other points of the stated k range (0.6, 0.85) with the chain's kind of inductances.

Deliberate wrong cells (mutants), made at run time from the real file by a text edit, must be rejected by the same
check: every series R doubled; R per half without the (1 + kh) of R11 (the old Q 30 form); the primary-to-secondary
coupling's sign swapped; the halves' coupling sign swapped.

bb_feed is run at typ (the kit's res_typ and cap_typ) and its measured figures are checked against the
"known-answer:" line of its file: the route's L and R at 140 GHz and its DC resistance, the tap capacitor, the tap
impedance's peak and Q = peak |Z_tap| / Z0 (Z0 = sqrt(L / C) of the measured route and tap cap) with LINE
AC-grounded, and |Z_tap| at 140 GHz. A copy without its damped branch must be rejected.

Every figure comes from ngspice through ridgeband.raw; a missing ngspice, a non-zero exit, an "Error" line, a
missing or garbled raw file fails the test (never skips).
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import ROOT

from ridgeband.raw import read_raw

SPICE = ROOT / "spice"
TOL = 0.02           # relative tolerance of every known-answer figure (fpeak: FPEAK_TOL)
FPEAK_TOL = 0.10     # the damped peak is broad (Q < 1): its frequency is loosely defined
F0 = 140e9

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|t|g|k|m|u|n|p|f)?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix (110p, 0.7, 140e9, 20g); anything else raises ValueError."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a plain SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def subckt_header(text, name):
    """Ports and default parameters of `.subckt name ...` (one line, no continuation), strictly parsed."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise ValueError(f"expected one .subckt {name} line, found {len(heads)}")
    i = heads[0]
    if i + 1 < len(lines) and lines[i + 1].startswith("+"):
        raise ValueError(f".subckt {name} continues on a '+' line: not parsed here")
    ports, params = [], {}
    for tok in lines[i].split()[2:]:
        if "=" in tok:
            key, _, value = tok.partition("=")
            params[key.lower()] = spice_number(value)
        elif params:
            raise ValueError(f"port {tok!r} after a parameter on the .subckt {name} line")
        else:
            ports.append(tok.upper())
    return ports, params


def plain_params(text):
    """Every `.param key=value` whose value is a plain number (expressions are left out)."""
    out = {}
    for line in text.splitlines():
        if not re.match(r"\.param\s", line, re.IGNORECASE):
            continue
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            if _NUMBER.match(value):
                out[key.lower()] = spice_number(value)
    return out


def run_ngspice(folder, deck_text, raw_names, osdi=()):
    """Write deck.cir (and a .spiceinit: one thread, the OSDI models named) into folder, run ngspice -b.

    Return {raw name: list of plots}. Fails on a missing ngspice, a non-zero exit, an Error line, a missing raw
    file; a garbled raw file raises RawError.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice not found on PATH: a check that can't run fails")
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.cir").write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=120)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"ngspice exited {proc.returncode} in {folder}:\n{log[-3000:]}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        pytest.fail(f"ngspice reported errors in {folder}:\n" + "\n".join(errors[:20]))
    out = {}
    for name in raw_names:
        raw = folder / name
        if not raw.is_file():
            pytest.fail(f"ngspice wrote no {name} in {folder}:\n{log[-3000:]}")
        out[name] = read_raw(raw)
    return out


def one_plot(plots, name):
    if len(plots) != 1:
        pytest.fail(f"{name}: expected one plot, found {len(plots)}")
    return plots[0]


def rel_err(measured, stated):
    return abs(measured - stated) / abs(stated)


# ---- Lumped winding cells ------------------------------------------------------------------------------------

# Each winding: its two ends and centre tap (differential), or its one end (single-ended, returned to VSS).
WINDINGS = {
    "xfmr": {"p": ("P1", "P2", "PCT"), "s": ("S1", "S2", "SCT")},
    "balun_in": {"p": ("IN",), "s": ("S1", "S2", "SCT")},
    "balun_out": {"p": ("P1", "P2", "PCT"), "s": ("OUT",)},
}

# Instance overrides besides the stated defaults: the chain's kind of inductances at both ends of the k range.
OVERRIDES = {
    "xfmr": [{"lp": 89.9e-12, "ls": 24.6e-12, "k": 0.60}, {"lp": 75.5e-12, "ls": 37.2e-12, "k": 0.85}],
    "balun_in": [{"lp": 60.6e-12, "ls": 77.2e-12, "k": 0.60}, {"lp": 60.6e-12, "ls": 77.2e-12, "k": 0.85}],
    "balun_out": [{"lp": 93.7e-12, "ls": 25.8e-12, "k": 0.60}, {"lp": 93.7e-12, "ls": 25.8e-12, "k": 0.85}],
}


def winding_stated(text, cell):
    """The stated figures of a winding cell: its ports, and the default lp, ls, k, q, f0 of its file."""
    ports, defaults = subckt_header(text, cell)
    params = plain_params(text)
    missing = [key for key in ("lp", "ls", "k", "cw", "cio") if key not in defaults]
    missing += [key for key in ("q", "f0") if key not in params]
    if missing:
        raise ValueError(f"{cell}: no stated {missing}")
    stated = {key: defaults[key] for key in ("lp", "ls", "k")}
    stated.update(q=params["q"], f0=params["f0"])
    return ports, stated


def _winding_nets(tag, ports, cell):
    """Net of each port for one instance: taps and VSS on ground, winding ends on the instance's own nets."""
    taps = {w[2] for w in WINDINGS[cell].values() if len(w) == 3}
    return {p: "0" if p in taps or p == "VSS" else f"{tag}_{p.lower()}" for p in ports}


def _winding_voltage(tag, winding):
    if len(winding) == 3:
        return f"v({tag}_{winding[0].lower()})", f"v({tag}_{winding[1].lower()})"
    return f"v({tag}_{winding[0].lower()})", None


def winding_deck(cell, ports, configs):
    """A deck that drives each config's primary (instance tag cN_p) and secondary (cN_s) at f0, caps zeroed."""
    lines = [f"* known-answer deck of {cell}, written by tests/test_passives.py",
             f".include {cell}.spice"]
    saves = []
    for n, cfg in enumerate(configs):
        params = " ".join(f"{key}={value:.6g}" for key, value in cfg.items())
        for side in ("p", "s"):
            tag = f"c{n}_{side}"
            nets = _winding_nets(tag, ports, cell)
            lines.append(f"x{tag} {' '.join(nets[p] for p in ports)} {cell} {params} cw=0 cio=0")
            drive = WINDINGS[cell][side]
            if len(drive) == 3:   # 1 A into the first end, out of the second
                lines.append(f"i{tag} {nets[drive[1]]} {nets[drive[0]]} dc 0 ac 1")
            else:                 # 1 A into the single end, returned through VSS
                lines.append(f"i{tag} 0 {nets[drive[0]]} dc 0 ac 1")
            saves += [nets[p] for p in ports if nets[p] != "0"]
    lines += [".control", "save " + " ".join(f"v({net})" for net in saves),
              f"ac lin 1 {F0:.6g} {F0:.6g}", "write winding.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def winding_measure(plot, cell, n):
    """Z11, Z21 (primary driven), Z22, Z12 (secondary driven) of config n at the plot's one point."""
    def volt(tag, winding):
        plus, minus = _winding_voltage(tag, winding)
        v = plot[plus][0]
        return v - plot[minus][0] if minus else v

    wp, ws = WINDINGS[cell]["p"], WINDINGS[cell]["s"]
    return {"z11": volt(f"c{n}_p", wp), "z21": volt(f"c{n}_p", ws),
            "z22": volt(f"c{n}_s", ws), "z12": volt(f"c{n}_s", wp)}


def winding_figures(z, f0):
    w = 2 * math.pi * f0
    return {"lp": z["z11"].imag / w, "ls": z["z22"].imag / w,
            "qp": z["z11"].imag / z["z11"].real, "qs": z["z22"].imag / z["z22"].real,
            "k": z["z21"].imag / math.sqrt(z["z11"].imag * z["z22"].imag)}


def winding_check(figures, expected, z):
    """Failures (strings) of one config: L, Q, k within TOL of the expected values; reciprocal Z21 = Z12."""
    fails = []
    for key, target in (("lp", expected["lp"]), ("ls", expected["ls"]), ("qp", expected["q"]),
                        ("qs", expected["q"]), ("k", expected["k"])):
        value = figures[key]
        if not math.isfinite(value) or rel_err(value, target) > TOL:
            fails.append(f"{key} = {value:.5g}, stated {target:.5g}")
    if abs(z["z21"] - z["z12"]) > 1e-6 * abs(z["z21"]):
        fails.append(f"not reciprocal: Z21 {z['z21']:.5g}, Z12 {z['z12']:.5g}")
    return fails


def run_winding_cell(folder, cell, text):
    """Run one cell's text (the real file or a mutant). Return [(expected, figures, failures)] a config."""
    ports, stated = winding_stated(text, cell)
    want = ["VSS"] + [p for w in WINDINGS[cell].values() for p in w]
    if sorted(ports) != sorted(want):
        raise ValueError(f"{cell}: ports {ports}, the test knows {want}")
    configs = [{}] + OVERRIDES[cell]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)
    raws = run_ngspice(folder, winding_deck(cell, ports, configs), ["winding.raw"])
    plot = one_plot(raws["winding.raw"], "winding.raw")
    freq = plot.scale.real
    if len(freq) != 1 or abs(freq[0] - F0) > 1e-6 * F0:
        pytest.fail(f"{cell}: expected one point at {F0:g} Hz, got {freq}")
    out = []
    for n, cfg in enumerate(configs):
        expected = dict(stated, **cfg)
        z = winding_measure(plot, cell, n)
        figures = winding_figures(z, stated["f0"])
        out.append((expected, figures, winding_check(figures, expected, z)))
    return out


def _mutate(text, pattern, repl, count_ok, what, first_only=False):
    new, count = re.subn(pattern, repl, text, count=1 if first_only else 0, flags=re.MULTILINE)
    assert count_ok(count), f"mutant '{what}' edited {count} places: the text edit did not take"
    return new


# Deliberate wrong cells: each a text edit of the real file, and the figure its check must reject.
MUTANTS = {
    # every winding's series R doubled (a factor of 2): Q halves
    "r_doubled": (lambda t: _mutate(t, r"^(R\w+\s+\S+\s+\S+\s+)\{(\w+)\}\s*$", r"\1{2*\2}",
                                    lambda c: c >= 3, "r_doubled"), ("qp", "qs")),
    # R per half without (1 + kh), the form that R11 found: the centre-tapped winding's Q is 30
    "r11_form": (lambda t: _mutate(t, r"\*\(1\+kh\)/q", "/q", lambda c: c >= 1, "r11_form"), ("qp", "qs")),
    # the primary-to-secondary coupling of the first facing pair with its sign swapped (a reversed dot)
    "coupling_sign": (lambda t: _mutate(t, r"^(Kaa?\s+\S+\s+\S+\s+)\{(\w+)\}\s*$", r"\1{-\2}",
                                        lambda c: c == 1, "coupling_sign"), ("k",)),
    # the coupling of one winding's two halves with its sign swapped (the first such line of the cell)
    "halves_sign": (lambda t: _mutate(t, r"^(K[ps]\s+\S+\s+\S+\s+)\{kh\}\s*$", r"\1{-kh}",
                                      lambda c: c == 1, "halves_sign", first_only=True), ("lp", "ls")),
}


@pytest.mark.parametrize("cell", sorted(WINDINGS))
def test_winding_cell_known_answer(tmp_path, cell):
    text = (SPICE / f"{cell}.spice").read_text()
    results = run_winding_cell(tmp_path, cell, text)
    report = []
    for expected, figures, fails in results:
        shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
        report.append(f"{cell} lp={expected['lp']:.4g} ls={expected['ls']:.4g} k={expected['k']}: {shown}")
        assert not fails, f"{cell} misses its stated figures: {fails}\n" + "\n".join(report)
    print("\n".join(report))


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
@pytest.mark.parametrize("cell", sorted(WINDINGS))
def test_winding_check_rejects_wrong_cell(tmp_path, cell, mutant):
    edit, caught_by = MUTANTS[mutant]
    wrong = edit((SPICE / f"{cell}.spice").read_text())   # a deliberate wrong cell
    results = run_winding_cell(tmp_path, cell, wrong)
    for expected, figures, fails in results:
        assert fails, f"the check passed the wrong cell {cell}/{mutant} at {expected}: {figures}"
        named = {f.split(" ", 1)[0] for f in fails}
        assert named & set(caught_by), f"{cell}/{mutant} rejected for {fails}, not for {caught_by}"


# ---- bb_feed ---------------------------------------------------------------------------------------------------

KNOWN_KEYS = ("route_l", "route_r", "c_tap", "z0", "zpeak", "fpeak", "q", "z140")
BASE_CURRENT = 0.3e-3     # the stage's base current drawn from the tap in the DC case
SWEEP = "ac dec 50 2e9 2e11"


def pdk_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's models are needed for bb_feed")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {"res": base / "models" / "cornerRES.lib", "cap": base / "models" / "cornerCAP.lib",
             "osdi": base / "osdi" / "r3_cmc.osdi"}
    for key, path in paths.items():
        if not path.is_file():
            pytest.fail(f"kit file missing: {path}")
    return paths


def feed_stated(text):
    lines = [line for line in text.splitlines() if line.startswith("* known-answer:")]
    if len(lines) != 1:
        raise ValueError(f"expected one '* known-answer:' line, found {len(lines)}")
    pairs = dict(tok.split("=", 1) for tok in lines[0].split(":", 1)[1].split())
    if sorted(pairs) != sorted(KNOWN_KEYS):
        raise ValueError(f"known-answer keys {sorted(pairs)}, expected {sorted(KNOWN_KEYS)}")
    return {key: spice_number(value) for key, value in pairs.items()}


def tap_cap_size(text):
    """w and l of the tap's cap_cmim (the instance from TAP to VSS), from the cell's text."""
    found = re.findall(r"^X\w*\s+TAP\s+VSS\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"expected one cap_cmim from TAP to VSS, found {len(found)}")
    return found[0]


def feed_deck(paths, cap_w, cap_l):
    return "\n".join([
        "* known-answer deck of bb_feed at typ, written by tests/test_passives.py",
        f".lib {paths['res']} res_typ",
        f".lib {paths['cap']} cap_typ",
        ".include bb_feed.spice",
        "* A: tap impedance, LINE AC-grounded, 1 A into TAP",
        "xa 0 a_tap 0 bb_feed",
        "ia 0 a_tap dc 0 ac 1",
        "* B: route impedance, TAP shorted, 1 A into LINE",
        "xb b_line b_tap 0 bb_feed",
        "vb b_tap 0 dc 0",
        "ib 0 b_line dc 0 ac 1",
        "* C: DC drop, LINE at 0.9 V, the base current drawn from TAP",
        "xc c_line c_tap 0 bb_feed",
        "vc c_line 0 dc 0.9",
        f"ic c_tap 0 dc {BASE_CURRENT:g}",
        "* D: the tap's cap_cmim alone (1 TOhm gives its node a DC path)",
        f"xd d_c 0 cap_cmim w={cap_w} l={cap_l} m=1",
        "rd d_c 0 1e12",
        "id 0 d_c dc 0 ac 1",
        ".control",
        "save v(a_tap) v(b_line) v(c_line) v(c_tap) v(d_c)",
        "op", "write feed_op.raw",
        f"ac lin 1 {F0:.6g} {F0:.6g}", "write feed_f0.raw",
        SWEEP, "write feed_sweep.raw",
        ".endc", ".end", ""])


def _peak(freq, mag):
    """Peak of |Z| on a log-frequency sweep, refined by a parabola through the three highest samples."""
    i = int(np.argmax(mag))
    if i == 0 or i == len(mag) - 1:
        raise ValueError(f"|Z_tap| peaks at the sweep's end ({freq[i]:.3g} Hz): no resonance inside it")
    x, y = np.log(freq[i - 1:i + 2]), mag[i - 1:i + 2]
    a, b, c = np.polyfit(x, y, 2)
    xp = -b / (2 * a)
    return float(np.exp(xp)), float(c - b * b / (4 * a))


def run_feed(folder, text):
    paths = pdk_paths()
    cap_w, cap_l = tap_cap_size(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bb_feed.spice").write_text(text)
    raws = run_ngspice(folder, feed_deck(paths, cap_w, cap_l),
                       ["feed_op.raw", "feed_f0.raw", "feed_sweep.raw"], osdi=[paths["osdi"]])
    op = one_plot(raws["feed_op.raw"], "feed_op.raw")
    at_f0 = one_plot(raws["feed_f0.raw"], "feed_f0.raw")
    sweep = one_plot(raws["feed_sweep.raw"], "feed_sweep.raw")
    if len(at_f0.scale) != 1 or abs(at_f0.scale.real[0] - F0) > 1e-6 * F0:
        pytest.fail(f"expected one point at {F0:g} Hz, got {at_f0.scale}")
    w = 2 * math.pi * F0
    z_route = at_f0["v(b_line)"][0]
    z_cap = at_f0["v(d_c)"][0]
    fig = {"route_l": z_route.imag / w, "route_r": z_route.real,
           "route_r_dc": float((op["v(c_line)"][0] - op["v(c_tap)"][0]) / BASE_CURRENT),
           "c_tap": -1.0 / (w * z_cap.imag), "z140": abs(at_f0["v(a_tap)"][0])}
    fig["z0"] = math.sqrt(fig["route_l"] / fig["c_tap"])
    fig["fpeak"], fig["zpeak"] = _peak(sweep.scale.real, np.abs(sweep["v(a_tap)"]))
    fig["q"] = fig["zpeak"] / fig["z0"]
    return fig


def feed_check(fig, stated):
    fails = []
    for key in KNOWN_KEYS:
        tol = FPEAK_TOL if key == "fpeak" else TOL
        if not math.isfinite(fig[key]) or rel_err(fig[key], stated[key]) > tol:
            fails.append(f"{key} = {fig[key]:.4g}, stated {stated[key]:.4g}")
    if rel_err(fig["route_r_dc"], stated["route_r"]) > TOL:
        fails.append(f"route_r_dc = {fig['route_r_dc']:.4g}, stated {stated['route_r']:.4g}")
    if not fig["q"] < 1:
        fails.append(f"q = {fig['q']:.3g}: the route/tap resonance is not held under Q 1")
    return fails


def test_bb_feed_known_answer(tmp_path):
    text = (SPICE / "bb_feed.spice").read_text()
    fig = run_feed(tmp_path, text)
    shown = ", ".join(f"{key} {value:.4g}" for key, value in fig.items())
    fails = feed_check(fig, feed_stated(text))
    assert not fails, f"bb_feed misses its stated figures: {fails}\n{shown}"
    print(f"bb_feed at typ: {shown}")


def test_bb_feed_check_rejects_undamped_copy(tmp_path):
    # a deliberate wrong cell: the damped branch (XCd, XRd) deleted, the known-answer line kept
    text = (SPICE / "bb_feed.spice").read_text()
    wrong = _mutate(text, r"^X(Cd|Rd)\s.*\n", "", lambda c: c == 2, "undamped")
    fig = run_feed(tmp_path, wrong)
    fails = feed_check(fig, feed_stated(wrong))
    assert any(f.startswith("q ") for f in fails), f"the check passed the undamped copy: {fig}"


# ---- die_return: the plane between the two pads' grounds (VSS PLANE VSSO) ----------------------------------
DIE_L_HALF, DIE_R_HALF = 90e-12, 0.04     # stated in spice/die_return.spice: each half, a pad to the plane


def die_return_z(folder, text):
    """Z at 140 GHz from VSSO to VSS (PLANE open) and from PLANE to VSS (VSSO open), 1 A in, VSS grounded."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "die_return.spice").write_text(text)
    deck = "\n".join(["* known-answer deck of die_return, written by tests/test_passives.py",
                      ".include die_return.spice",
                      "xa 0 a_pl a_out die_return", "ia 0 a_out dc 0 ac 1", "ra a_pl 0 1e12",
                      "xb 0 b_pl b_out die_return", "ib 0 b_pl dc 0 ac 1", "rb b_out 0 1e12",
                      ".control", "save v(a_out) v(b_pl)", f"ac lin 1 {F0:.6g} {F0:.6g}",
                      "write die_f0.raw", ".endc", ".end", ""])
    at_f0 = one_plot(run_ngspice(folder, deck, ["die_f0.raw"])["die_f0.raw"], "die_f0.raw")
    return complex(at_f0["v(a_out)"][0]), complex(at_f0["v(b_pl)"][0])


def test_die_return_known_answer(tmp_path):
    z_pads, z_half = die_return_z(tmp_path, (SPICE / "die_return.spice").read_text())
    w = 2 * math.pi * F0
    assert z_pads.imag / w == pytest.approx(2 * DIE_L_HALF, rel=0.01)
    assert z_pads.real == pytest.approx(2 * DIE_R_HALF, rel=0.01)
    assert z_half.imag / w == pytest.approx(DIE_L_HALF, rel=0.01)      # the plane sits between the pads


def test_die_return_check_rejects_pads_shorted(tmp_path):
    # a deliberate wrong cell: the output half shorted, so the RFOUT pad's ground sits on the plane
    text = (SPICE / "die_return.spice").read_text()
    wrong = _mutate(text, r"^Lout PLANE lout1 \S+", "Lout PLANE lout1 1f", lambda c: c == 1, "output half shorted")
    z_pads, _ = die_return_z(tmp_path, wrong)
    assert z_pads.imag / (2 * math.pi * F0) < 0.6 * 2 * DIE_L_HALF
