"""ridgeband.transient: settling time, sine amplitude, settling error."""

import numpy as np
import pytest

from ridgeband import transient as tr
from ridgeband.raw import read_raw

TAU = 1e-9


def _step(t, t0=1e-9, amp=2e-3, tau=TAU):
    return np.where(t < t0, 0.0, amp * (1 - np.exp(-np.clip(t - t0, 0, None) / tau)))


@pytest.mark.parametrize("tol", [0.01, 0.02, 0.001])
def test_first_order_current_step(tol):
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([np.linspace(0, 40e-9, 4001), rng.uniform(0, 40e-9, 3000)]))
    y = _step(t)
    expected = TAU * np.log(1 / tol)
    assert tr.settling_time(t, y, 1e-9, tol) == pytest.approx(expected, rel=0.01)
    assert tr.settling_time(t, y, 1e-9, tol, y_final=2e-3) == pytest.approx(expected, rel=0.01)
    # a step downwards settles the same way
    assert tr.settling_time(t, 5e-3 - y, 1e-9, tol, y_final=3e-3) == pytest.approx(
        TAU * np.log(2e-3 / (tol * 3e-3)), rel=0.01)


def test_current_step_from_ngspice(run_deck):
    plot = read_raw(run_deck("current_step_tran.cir", "current_step_tran.raw"))[0]
    t, v = plot["time"], plot["v(out)"]
    assert tr.final_value(t, v) == pytest.approx(1.0, rel=1e-4)
    assert tr.settling_time(t, v, 1e-9, 0.01) == pytest.approx(TAU * np.log(100), rel=0.01)


def test_last_exit_counts_not_first_entry():
    t = np.linspace(0, 50e-9, 50001)
    y = _step(t)
    y[(t > 20e-9) & (t < 21e-9)] *= 1.05   # leaves the 1% band again at 20-21 ns
    assert tr.settling_time(t, y, 1e-9, 0.01) == pytest.approx(20e-9, rel=0.01)


def test_never_settles_raises():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="never settles"):
        tr.settling_time(t, t * 1e6, 0.0, 0.01)                        # a ramp
    with pytest.raises(ValueError, match="never settles"):
        tr.settling_time(t, 1 + 0.1 * np.sin(2 * np.pi * 1e9 * t), 0.0, 0.01, y_final=1.0)
    with pytest.raises(ValueError):
        tr.settling_time(t, np.zeros_like(t), 0.0, 0.01)               # zero final value


def test_sine_amplitude_offset_nonuniform():
    rng = np.random.default_rng(7)
    f = 140e9
    t = np.sort(rng.uniform(0, 7.3 / f, 2000))      # non-uniform steps, 7.3 periods
    y = 0.8 + 0.05 * np.cos(2 * np.pi * f * t + 0.7)
    a0, amp, ph = tr.sine_fit(t, y, f)
    assert amp == pytest.approx(0.05, rel=1e-9)
    assert a0 == pytest.approx(0.8, rel=1e-9)
    assert ph == pytest.approx(0.7, abs=1e-9)
    assert tr.sine_amplitude(t, y, f) == pytest.approx(0.05, rel=1e-9)
    # a window of the record, with a second tone at 2f that the fit must not take
    y2 = y + 0.02 * np.sin(2 * np.pi * 2 * f * t)
    amp2 = tr.sine_amplitude(t, y2, f, t_start=1 / f, t_stop=6 / f)
    assert amp2 == pytest.approx(0.05, rel=0.01)


def test_sine_window_too_short_raises():
    t = np.linspace(0, 0.5e-9, 100)
    with pytest.raises(ValueError):
        tr.sine_amplitude(t, np.sin(2 * np.pi * 1e9 * t), 1e9)


def test_settle_err():
    assert tr.settle_err([1.00, 0.98, 1.03], [1.0, 1.0, 1.0]) == pytest.approx(3.0)
    # relative to the settled value, not to the value at done
    assert tr.settle_err(1.02, 1.0) == pytest.approx(2.0)
    assert tr.settle_err(1.0, 1.02) == pytest.approx(100 * 0.02 / 1.02)
    with pytest.raises(ValueError):
        tr.settle_err([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        tr.settle_err([1.0], [0.0])
    with pytest.raises(ValueError):
        tr.settle_err([float("nan")], [1.0])
