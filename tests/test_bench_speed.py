"""The cheaper benches' parts: the dac bench's code sources (one DC sweep of the code), the wake/cal bench's digital
stimulus, its end of the cal run and its co-simulation log check.

The dac test takes the bit sources' lines from benches/dac.sp itself and sweeps them in ngspice (no kit models), so
it follows the bench. A missing ngspice fails.
"""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_wake():
    spec = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------------------------------- dac bench
def test_dac_code_sources_give_each_code(tmp_path):
    lines = (ROOT / "benches" / "dac.sp").read_text().splitlines()
    src = [l for l in lines if re.match(r"(?i)^(vk|bd[0-4])\s", l)]
    assert len(src) == 6, f"benches/dac.sp: expected VK and BD0..BD4, found {src}"
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice not found on PATH: a check that can't run fails")
    deck = ["* the dac bench's code sources alone", ".param vddl=1.14"] + src
    deck += [f"r{b} d{b}s 0 1k" for b in range(5)]
    deck += [".control", "set width=300", "dc vk 0 31 1",
             "print " + " ".join(f"v(d{b}s)" for b in range(5)) + " > bits.txt", ".endc", ".end"]
    (tmp_path / "bits.sp").write_text("\n".join(deck) + "\n")
    proc = subprocess.run([exe, "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    rows = [l.split() for l in (tmp_path / "bits.txt").read_text().splitlines()]
    rows = [r for r in rows if len(r) == 7 and r[0].isdigit()]
    assert len(rows) == 32, f"expected 32 codes, read {len(rows)}"
    for r in rows:
        code = int(round(float(r[1])))
        bits = [float(x) for x in r[2:]]
        for b, v in enumerate(bits):
            assert v == pytest.approx(1.14 * ((code >> b) & 1), abs=1e-9), f"code {code} bit {b}: {v} V"


# ---------------------------------------------------------------------------------------------------- wake bench
def test_stimulus_cal():
    w = load_wake()
    rows = w.stimulus("cal")
    assert rows[0] == (0.0, 0, 0, 0)
    times = [r[0] for r in rows]
    assert all(b > a for a, b in zip(times, times[1:])), "event times must increase"
    assert times[-1] < w.STOP["cal"]
    rises = [t for (t, c, _, _), (_, c0, _, _) in zip(rows[1:], rows) if c == 1 and c0 == 0]
    falls = [t for (t, c, _, _), (_, c0, _, _) in zip(rows[1:], rows) if c == 0 and c0 == 1]
    # the clock as the analog PULSE(0 vddl 5n 200p 200p 12.3n 25n) crossed VDDL/2, plus the bridge's 10 ps
    assert rises[0] == pytest.approx(5.11e-9)
    assert np.allclose(np.diff(rises), 25e-9)
    assert np.allclose(np.array(falls) - np.array(rises[:len(falls)]), 12.5e-9)
    assert len(rises) == int((w.STOP["cal"] - 5.11e-9) // 25e-9) + 1
    rstn = next(t for t, _, r, _ in rows if r == 1)
    en = next(t for t, _, _, e in rows if e == 1)
    assert rstn == pytest.approx(10.11e-9)
    assert en == pytest.approx(20.11e-9)


def test_stimulus_wake_enables():
    w = load_wake()
    rows = w.stimulus("wake")
    edges = [(t, e) for (t, _, _, e), (_, _, _, e0) in zip(rows[1:], rows) if e != e0]
    assert [(round(t * 1e9, 2), e) for t, e in edges] == [(20.11, 1), (1300.11, 0), (1400.11, 1), (1800.11, 0),
                                                          (1900.11, 1)]


def test_cal_window_ends_at_the_run_end():
    w = load_wake()
    t = np.linspace(0, 1010e-9, 11)
    assert w.enable_end("cal", None, t) == pytest.approx(1010e-9)
    assert w.enable_end("wake", None, t) == w.TONE_START
    assert w.enable_end("wake", 1300e-9, t) == 1300e-9


def test_cosim_check():
    w = load_wake()
    ok = "Instance: a_cal   Message: XSPICE time is behind vtime:\nXSPICE 3.79e-07\nCosim  3.80e-07\n" * 2
    bad, behind = w.cosim_check(ok)
    assert bad == [] and behind == 2
    for line in ["Warning simulated event is in the past:",
                 "WARNING: output scheduled with impossible delay (-1e-12) at 1e-07.",
                 "Error: something", "doAnalyses: TRAN:  Timestep too small"]:
        bad, _ = w.cosim_check("fine\n" + line + "\n")
        assert bad == [line], line
