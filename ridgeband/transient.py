"""Transient measurements: settling time, sine amplitude, settling error at done.

Equations:
    settling_time    y_f = mean of y over the last 5% of the record's time span (or given);
                     band b = tol * |y_f|; t_s = (last time t >= t0 with |y(t) - y_f| > b) - t0,
                     the crossing found by linear interpolation between the last sample outside the
                     band and the next one inside; it must lie before the record's last 5%. A first-order step y = y_f (1 - exp(-(t-t0)/tau))
                     gives t_s = tau ln(1/tol).
    sine_fit         least squares over the window of y(t) ~ a0 + a cos(w t) + b sin(w t), w = 2 pi f,
                     each sample weighted by its share of the window's time (trapezoid weights), so
                     non-uniform time steps count by duration, not by number; amplitude sqrt(a^2+b^2).
    settle_err       100 * max_k |x_done,k - x_settled,k| / |x_settled,k|  (percent)
"""

import numpy as np

FINAL_WINDOW = 0.05  # share of the record's time span averaged for the final value

# numpy >= 2.0 names it trapezoid; older numpy has trapz
_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("t and y must be 1-D arrays of the same length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("t and y must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must be non-decreasing")
    return t, y


def final_value(t, y, window=FINAL_WINDOW):
    """Mean of y over the last `window` share of the record's time span (time-weighted)."""
    t, y = _trace(t, y)
    t_start = t[-1] - window * (t[-1] - t[0])
    sel = t >= t_start
    if np.count_nonzero(sel) < 2:
        return float(y[-1])
    return float(_trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def settling_time(t, y, t0, tol_frac, y_final=None):
    """Time from t0 until y stays within tol_frac * |y_final| of y_final (see module docstring).

    Raises ValueError if y never settles: if it leaves the band at any time in the last 5% of the
    record's time span (the final-value window), so a record must run on past the settling.
    """
    t, y = _trace(t, y)
    if not tol_frac > 0:
        raise ValueError("tol_frac must be positive")
    if not t[0] <= t0 < t[-1]:
        raise ValueError("t0 must lie in the record")
    yf = final_value(t, y) if y_final is None else float(y_final)
    band = tol_frac * abs(yf)
    if band == 0:
        raise ValueError("final value is zero: a relative band is empty")
    dev = y - yf
    after = np.nonzero(t >= t0)[0]
    outside = after[np.abs(dev[after]) > band]
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    if i == t.size - 1:
        raise ValueError("never settles: outside the band at the end of the record")
    # crossing between sample i (outside) and i+1 (inside): dev = sign(dev_i) * band
    target = np.sign(dev[i]) * band
    x = (target - dev[i]) / (dev[i + 1] - dev[i])
    t_cross = float(t[i] + x * (t[i + 1] - t[i]))
    if t_cross > t[-1] - FINAL_WINDOW * (t[-1] - t[0]):
        raise ValueError("never settles: not inside the band over the record's last 5%")
    return t_cross - t0


def _trapezoid_weights(t):
    dt = np.diff(t)
    w = np.zeros_like(t)
    w[:-1] += dt / 2
    w[1:] += dt / 2
    return w


def sine_fit(t, y, f, t_start=None, t_stop=None):
    """Fit a0 + a cos(2 pi f t) + b sin(2 pi f t) over [t_start, t_stop]; return (a0, amplitude, phase).

    phase is that of amplitude * cos(2 pi f t + phase). The window must hold at least one period.
    """
    t, y = _trace(t, y)
    if not f > 0:
        raise ValueError("frequency must be positive")
    lo = t[0] if t_start is None else t_start
    hi = t[-1] if t_stop is None else t_stop
    sel = (t >= lo) & (t <= hi)
    tw, yw = t[sel], y[sel]
    if tw.size < 8 or (tw[-1] - tw[0]) * f < 1.0:
        raise ValueError("window must hold at least one period and 8 samples")
    w = np.sqrt(_trapezoid_weights(tw))
    wt = 2 * np.pi * f * tw
    basis = np.column_stack([np.ones_like(tw), np.cos(wt), np.sin(wt)])
    coef, *_ = np.linalg.lstsq(basis * w[:, None], yw * w, rcond=None)
    a0, a, b = coef
    return float(a0), float(np.hypot(a, b)), float(np.arctan2(-b, a))


def sine_amplitude(t, y, f, t_start=None, t_stop=None):
    """Amplitude of the component at the known frequency f (see sine_fit)."""
    return sine_fit(t, y, f, t_start, t_stop)[1]


def settle_err(values_at_done, settled_values):
    """Worst relative error, in percent, of the values at done against their settled values."""
    done = np.atleast_1d(np.asarray(values_at_done, dtype=float))
    settled = np.atleast_1d(np.asarray(settled_values, dtype=float))
    if done.shape != settled.shape or done.size == 0:
        raise ValueError("values at done and settled values must match and not be empty")
    if not (np.all(np.isfinite(done)) and np.all(np.isfinite(settled))) or np.any(settled == 0):
        raise ValueError("values must be finite and settled values non-zero")
    return float(np.max(100.0 * np.abs(done - settled) / np.abs(settled)))
