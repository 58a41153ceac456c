"""Known-answer tests of the Verilog-A model (model/ridgeband_lna.va, compiled by make into
build/model/ridgeband_lna.osdi) and of the model bench's two-port algebra (benches/model.py).

The model, in ngspice (decks written at test time into a tmp folder), 50 Ohm source and load:
- .ac at 140 GHz: the gain in dB is g1 + g2 + g3 plus each stage's slope and curvature times its code offset
  (code + half/2 - cref);
- .noise: the noise factor is Friis's, F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2), referred to a 290 K source;
- a 140 GHz tone: one stage compressing (the others 0 dB and far from compression) has its output 1-dB point at
  its parameter op1 within 0.1 dB.
The bench's algebra: the segments' gains (available, then transducer) multiply to the cascade's |S21|^2, and
Friis over the segments' noise factors gives the cascade's, for random two-ports with noise.
A missing ngspice or model library, a non-zero exit or a missing raw file fails (never skips).
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ridgeband import raw  # noqa: E402
from tune import chain  # noqa: E402

OSDI = ROOT / "build/model/ridgeband_lna.osdi"
K_B = 1.380649e-23
F0 = 140e9


def run(tmp_path, body, name):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice not found on PATH: a check that can't run fails")
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing: run make first")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    proc = subprocess.run([exe, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    if proc.returncode != 0 or "rror" in proc.stdout + proc.stderr:
        pytest.fail(f"ngspice failed on {name}:\n{proc.stdout[-1500:]}\n{proc.stderr[-1500:]}")


CARD = (".model m ridgeband_lna_va cref1=10.5 g1=12 gs1=0.05 gq1=-0.002 nf1=5 nfs1=0.01 op1_1=20 "
        "cref2=12.5 g2=9 gs2=-0.03 gq2=0.001 nf2=8 nfs2=0.02 op1_2=20 "
        "cref3=20.5 g3=7 gs3=0.04 gq3=0 nf3=10 nfs3=0 op1_3=20")


def test_gain_and_noise(tmp_path):
    codes = (14, 6, 20)
    body = f"""{CARD}
vs s 0 dc 0 ac 1
rs s i 50 noisy=0
n1 i o m code1={codes[0]} code2={codes[1]} code3={codes[2]}
rl o 0 50 noisy=0
.control
set filetype=binary
ac lin 1 140G 140G
write ac.raw v(o)
noise v(o) vs lin 1 140G 140G
setplot noise1
write noise.raw all
.endc"""
    run(tmp_path, body, "gn")
    d = [codes[0] + 0.5 - 10.5, codes[1] + 0.5 - 12.5, codes[2] + 0.5 - 20.5]
    g = [12 + 0.05 * d[0] - 0.002 * d[0] ** 2, 9 - 0.03 * d[1] + 0.001 * d[1] ** 2, 7 + 0.04 * d[2]]
    nf = [5 + 0.01 * d[0], 8 + 0.02 * d[1], 10]
    ac = raw.read_raw(tmp_path / "ac.raw")[-1]
    gain = 20 * math.log10(2 * abs(ac["v(o)"][0]))
    assert gain == pytest.approx(sum(g), abs=1e-3)
    nz = raw.read_raw(tmp_path / "noise.raw")[-1]
    vn2 = float(np.real(nz["inoise_spectrum"][0]) ** 2)
    f_model = 1 + vn2 / (4 * K_B * 290.0 * 50)          # noiseless source resistor: all of it is the model's
    lin = [10 ** (x / 10) for x in g]
    fk = [10 ** (x / 10) for x in nf]
    friis = fk[0] + (fk[1] - 1) / lin[0] + (fk[2] - 1) / (lin[0] * lin[1])
    assert 10 * math.log10(f_model) == pytest.approx(10 * math.log10(friis), abs=0.01)


def test_one_stage_compression(tmp_path):
    from ridgeband.transient import sine_amplitude
    from tune.p1db import one_db
    card = (".model m ridgeband_lna_va g1=15 op1_1=3 g2=0 op1_2=60 g3=0 op1_3=60 "
            "cref1=16.5 cref2=16.5 cref3=16.5")
    pins = np.arange(-40.0, -0.9, 0.25)
    lines = [card]
    for m, p in enumerate(pins):
        amp = math.sqrt(8 * 50 * 10 ** ((p - 30) / 10))
        lines += [f"v{m} s{m} 0 dc 0 sin(0 {amp:.6g} 140G)", f"r{m} s{m} i{m} 50",
                  f"n{m} i{m} o{m} m", f"rl{m} o{m} 0 50"]
    lines += [".control", "set filetype=binary", "tran 0.111p 57.14p 28.57p 0.111p", "linearize",
              "write tone.raw " + " ".join(f"v(o{m})" for m in range(len(pins))), ".endc"]
    run(tmp_path, "\n".join(lines), "tone")
    p = raw.read_raw(tmp_path / "tone.raw")[-1]
    t = np.real(p["time"])
    pout = np.array([10 * math.log10(sine_amplitude(t, np.real(p[f"v(o{m})"]), F0) ** 2 / 100) + 30
                     for m in range(len(pins))])
    gain = pout - pins
    op1 = np.interp(one_db(pins, gain - gain[0]), pins, pout)
    assert pout[0] - pins[0] == pytest.approx(15, abs=0.01)
    assert op1 == pytest.approx(3.0, abs=0.1)


def random_twoport(rng, nf):
    """A random active two-port (ABCD, C_A) with noise, from a random Y and a PSD correlation."""
    y = (rng.normal(size=(nf, 2, 2)) + 1j * rng.normal(size=(nf, 2, 2))) * 0.01
    y[:, 1, 0] += 0.3                                      # gain
    a = chain.y_to_abcd(y)
    m = (rng.normal(size=(nf, 2, 2)) + 1j * rng.normal(size=(nf, 2, 2))) * 1e-11
    cy = m @ chain.herm(m)
    t = np.zeros_like(a)
    t[:, 0, 1] = a[:, 0, 1]
    t[:, 1, 0] = 1
    t[:, 1, 1] = a[:, 1, 1]
    return a, t @ cy @ chain.herm(t)


def test_segments_rebuild_the_cascade():
    import model
    rng = np.random.default_rng(7)
    nets = [random_twoport(rng, 4) for _ in range(4)]
    stages = [random_twoport(rng, 4) for _ in range(3)]
    segs, s21sq, f_all = model.segments(nets, stages)
    prod = segs[0][0] * segs[1][0] * segs[2][0]
    friis = segs[0][1] + (segs[1][1] - 1) / segs[0][0] + (segs[2][1] - 1) / (segs[0][0] * segs[1][0])
    assert np.allclose(prod, s21sq, rtol=1e-9)
    assert np.allclose(friis, f_all, rtol=1e-9)
