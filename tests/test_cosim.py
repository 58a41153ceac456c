"""Co-simulation smoke test of the calibration logic (rtl/ridgeband_cal.sv).

Builds the d_cosim library with `make -f cosim/cosim.mk cosim` (ngspice vlnggen + Verilator), runs
tests/cases/cosim_smoke.sp in ngspice batch mode from the repository root and checks the printed
figures against the sequence documented in the RTL (W = 8, S = 3, F = 3, clk 40 MHz). A missing tool,
a failed build, a crash or a missing figure fails the test; nothing here skips.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIB = ROOT / "build" / "cosim" / "ridgeband_cal_cosim.so"

PERIOD_NS = 25.0
# en rises 15 ns before a clock edge in the deck; done is on the 39th edge counting that edge as the
# first (two synchroniser edges, then W + 5 * (S + 2) + F = 36 cycles): 38 periods + 15 ns.
EN_TO_DONE_NS = 38 * PERIOD_NS + 15.0
# First clkc on edge 3 + W + S = 14: 13 periods + 15 ns after en.
EN_TO_CLKC_NS = 13 * PERIOD_NS + 15.0
# bias_en on edge 3: 2 periods + 15 ns after en.
EN_TO_BIAS_NS = 2 * PERIOD_NS + 15.0
# Edge delays in the deck: adc_bridge 10 ps, d_cosim 100 ps, dac_bridge half of 100 ps, clk crossing 50 ps.
TOL_NS = 0.5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def _run(cmd, cwd, timeout):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def figures():
    build = _run(["make", "-C", str(ROOT), "-f", "cosim/cosim.mk", "cosim", f"ROOT={ROOT}"], ROOT, 600)
    assert build.returncode == 0, f"cosim build failed:\n{build.stdout}\n{build.stderr}"
    assert LIB.is_file(), f"cosim build made no library at {LIB}"

    sim = _run(["ngspice", "-b", str(DECK)], ROOT, 120)
    out = sim.stdout + "\n" + sim.stderr
    assert sim.returncode == 0, f"ngspice failed (rc {sim.returncode}):\n{out}"
    assert "Cannot open" not in out and "failed to load" not in out, out
    assert "cosim_smoke = finished" in out, f"deck did not reach its end:\n{out}"

    figs = {}
    for line in sim.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            name = m.group(1)
            assert name not in figs, f"figure {name} printed twice"
            figs[name] = float(m.group(2))
    return figs


def fig(figs, name):
    assert name in figs, f"figure {name} missing from the smoke run"
    return figs[name]


def test_idle_before_enable(figures):
    assert fig(figures, "out_idle") == 0


@pytest.mark.parametrize("k", [1, 2, 3])
def test_done_time(figures, k):
    assert abs(fig(figures, f"en_done{k}_ns") - EN_TO_DONE_NS) < TOL_NS


def test_wake_and_first_clkc(figures):
    assert abs(fig(figures, "en_bias1_ns") - EN_TO_BIAS_NS) < TOL_NS
    assert abs(fig(figures, "en_clkc1_ns") - EN_TO_CLKC_NS) < TOL_NS
    # half cell on at the last decision, F = 3 cycles before done
    assert abs(fig(figures, "half_done1_ns") - 3 * PERIOD_NS) < TOL_NS


@pytest.mark.parametrize(
    "k, codes",
    [
        (1, (31, 31, 31)),  # cmp = 000: every trial bit kept
        (2, (0, 0, 0)),     # cmp = 111: every trial bit cleared
        (3, (0, 31, 0)),    # cmp = 101: cmp[0] -> code1, cmp[1] -> code2, cmp[2] -> code3
    ],
)
def test_final_codes(figures, k, codes):
    got = tuple(fig(figures, f"code{s}_e{k}") for s in (1, 2, 3))
    assert got == codes
    assert fig(figures, f"half_e{k}") == 7


@pytest.mark.parametrize("k", [1, 2, 3])
def test_five_clkc_pulses_then_stopped(figures, k):
    # each window spans the enable and its hold after done: exactly one pulse per bit
    assert fig(figures, f"clkc_n{k}") == 5


@pytest.mark.parametrize("name", ["out_off1", "out_off2", "out_off3", "out_off4", "out_end"])
def test_disable_clears_everything(figures, name):
    # 5 ns after en falls, before the next clock edge: codes, half, bias_en, clkc and done all 0
    assert fig(figures, name) == 0


def test_cut_short(figures):
    # cut at 4985 ns while the second clkc pulse is high: bit 4 decided (cmp = 101), bit 3 on trial
    assert fig(figures, "code1_mid4") == 8
    assert fig(figures, "code2_mid4") == 24
    assert fig(figures, "code3_mid4") == 8
    assert fig(figures, "clkc_mid4") > 1.1
    assert fig(figures, "bias_mid4") > 1.1
    assert fig(figures, "clkc_n4") == 2
    assert fig(figures, "done_n4") == 0
