"""RF measurements on 2-port S-parameters and on .noise results.

S-parameters are numpy complex arrays over a strictly increasing frequency vector. A full 2-port set is
an array S of shape (N, 2, 2), S[:, i, j] = S_(i+1)(j+1). ngspice's .sp analysis names them s_1_1,
s_1_2, s_2_1, s_2_2 (s_i_j: wave out of port i for a wave into port j); sparams_from_plot() collects them.

Equations:
    gain_db          G = 20 log10 |S21|
    s11_max_db       max over f1 <= f <= f2 of 20 log10 |S11|
    peak             f_pk, G_pk: the largest sampled G over the passband window (100 to 200 GHz)
    bw3db            width f_hi - f_lo of the contiguous band around the peak f_pk with G(f) >= G_pk - 3 dB,
                     and 0 when f0 (140 GHz) lies outside [f_lo, f_hi]; each edge by linear interpolation of G
                     between the two samples around the crossing (band_edges_3db takes its level from G(f0),
                     the level that the first fit used; kept as the building block)
    mu               Edwards-Sinsky  mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),
                     D = S11 S22 - S12 S21; mu > 1 at every frequency: unconditionally stable
    nf_db            F = 1 + v_in^2 / (4 k T_ref R_s), NF = 10 log10 F, where v_in^2 (V^2/Hz) is the
                     input-referred noise density across the series source, the source resistor
                     R_s being made noiseless in the deck (noisy=0), so v_in^2 holds only the
                     two-port's added noise. ngspice's inoise_spectrum is in V/sqrt(Hz): square it.
"""

import numpy as np
from scipy.constants import k as BOLTZMANN

T_REF = 290.0  # K, the standard noise temperature of the noise-figure definition


def _freq(freq):
    f = np.asarray(freq, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise ValueError("frequency must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must be finite and strictly increasing")
    return f


def _in_range(f, x, what="frequency"):
    if not (f[0] <= x <= f[-1]):
        raise ValueError(f"{what} {x:g} is outside the swept range {f[0]:g} .. {f[-1]:g}")


def sparams_from_plot(plot):
    """Return (freq, S) from an ngspice .sp plot (ridgeband.raw.Plot): S has shape (N, 2, 2)."""
    freq = np.real(plot["frequency"])
    s = np.empty((freq.size, 2, 2), dtype=complex)
    for i in (1, 2):
        for j in (1, 2):
            s[:, i - 1, j - 1] = plot[f"s_{i}_{j}"]
    return freq, s


def gain_db(s21):
    """G = 20 log10 |S21| (array in, array out)."""
    mag = np.abs(np.asarray(s21))
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(mag)


def value_at(freq, values, f):
    """Linear interpolation of values (real, or complex by real and imaginary parts) at frequency f."""
    fr = _freq(freq)
    _in_range(fr, f)
    v = np.asarray(values)
    if np.iscomplexobj(v):
        return complex(np.interp(f, fr, v.real), np.interp(f, fr, v.imag))
    return float(np.interp(f, fr, v))


def _window(fr, f1, f2):
    """The samples of fr over [f1, f2] (a mask); f1 < f2, both inside the sweep."""
    if not f1 < f2:
        raise ValueError("need f1 < f2")
    _in_range(fr, f1)
    _in_range(fr, f2)
    return (fr >= f1) & (fr <= f2)


def _gain(fr, gain):
    g = np.asarray(gain, dtype=float)
    if g.shape != fr.shape or not np.all(np.isfinite(g)):
        raise ValueError("gain must be finite and match frequency")
    return g


def band_edges_3db(freq, gain, f0, drop_db=3.0, level=None):
    """Edges (f_lo, f_hi) of the contiguous band around f0 where gain >= gain(f0) - drop_db (or >= level).

    gain is in dB over freq. Each edge is the linear interpolation between the last sample inside
    and the first sample outside the band. Raises ValueError if an edge lies outside the sweep, or
    if f0 itself lies under the level.
    """
    fr = _freq(freq)
    g = _gain(fr, gain)
    _in_range(fr, f0, "f0")
    g0 = float(np.interp(f0, fr, g))
    if level is None:
        level = g0 - drop_db
    elif g0 < level:
        raise ValueError(f"the gain at {f0:g} Hz ({g0:.3f} dB) is under the level {level:.3f} dB")
    # put f0 itself in the grid so that the walk starts inside the band
    k = int(np.searchsorted(fr, f0))
    if k < fr.size and fr[k] == f0:
        ff, gg, i0 = fr, g, k
    else:
        ff, gg, i0 = np.insert(fr, k, f0), np.insert(g, k, g0), k

    def crossing(i_in, i_out):
        # linear in dB between the inside sample i_in and the outside sample i_out
        x = (level - gg[i_in]) / (gg[i_out] - gg[i_in])
        return float(ff[i_in] + x * (ff[i_out] - ff[i_in]))

    lo = i0
    while lo > 0 and gg[lo - 1] >= level:
        lo -= 1
    if lo == 0:
        raise ValueError(f"lower 3-dB edge below the swept range (starts at {fr[0]:g})")
    hi = i0
    while hi < ff.size - 1 and gg[hi + 1] >= level:
        hi += 1
    if hi == ff.size - 1:
        raise ValueError(f"upper 3-dB edge above the swept range (ends at {fr[-1]:g})")
    return crossing(lo, lo - 1), crossing(hi, hi + 1)


PASSBAND = (100e9, 200e9)   # Hz: where the passband's peak is looked for


def peak(freq, gain, f1=PASSBAND[0], f2=PASSBAND[1]):
    """(f_pk, G_pk): the largest sampled gain (dB) over f1 <= f <= f2, which must lie inside the sweep."""
    fr = _freq(freq)
    g = _gain(fr, gain)
    inside = np.flatnonzero(_window(fr, f1, f2))
    if inside.size == 0:
        raise ValueError(f"no sample from {f1:g} to {f2:g} Hz")
    i = inside[int(np.argmax(g[inside]))]
    return float(fr[i]), float(g[i])


def band_about_peak(freq, gain, f0, drop_db=3.0, window=PASSBAND):
    """The band about the passband's peak: dict of f_peak, g_peak, f_lo, f_hi (the contiguous band around
    the peak where gain >= g_peak - drop_db) and bw, f_hi - f_lo, or 0 when f0 lies outside [f_lo, f_hi].
    The window is cut to the sweep: a peak at a cut end lies on the sweep's end, so its band's edge does
    too, and band_edges_3db raises."""
    fr = _freq(freq)
    _in_range(fr, f0, "f0")
    f_pk, g_pk = peak(fr, gain, max(window[0], fr[0]), min(window[1], fr[-1]))
    f_lo, f_hi = band_edges_3db(fr, gain, f_pk, level=g_pk - drop_db)
    return {"f_peak": f_pk, "g_peak": g_pk, "f_lo": f_lo, "f_hi": f_hi,
            "bw": f_hi - f_lo if f_lo <= f0 <= f_hi else 0.0}


def bw3db(freq, gain, f0):
    """3-dB bandwidth about the passband's peak (gain in dB), 0 when f0 lies outside that band."""
    return band_about_peak(freq, gain, f0)["bw"]


def gain_min_db(freq, gain, f1, f2):
    """Least gain (dB) over [f1, f2], the band's ends included by interpolation."""
    fr = _freq(freq)
    g = _gain(fr, gain)
    inside = _window(fr, f1, f2)
    return float(min(g[inside].min(initial=np.inf), *np.interp([f1, f2], fr, g)))


def s11_max_db(freq, s11, f1, f2):
    """Largest 20 log10 |S11| over [f1, f2], the band's ends included by interpolation of |S11|."""
    fr = _freq(freq)
    inside = _window(fr, f1, f2)
    mag = np.abs(np.asarray(s11))
    ends = np.interp([f1, f2], fr, mag)
    with np.errstate(divide="ignore"):   # |S11| = 0 exactly gives -inf dB
        return float(20.0 * np.log10(max(mag[inside].max(initial=0.0), ends.max())))


def mu(s):
    """Edwards-Sinsky mu of S (shape (N, 2, 2) or (2, 2)); see the module docstring."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(freq, s):
    """(frequency, value) of the smallest mu over the sweep."""
    fr = _freq(freq)
    m = mu(s)
    if m.shape != fr.shape or np.any(np.isnan(m)):
        raise ValueError("mu is NaN or does not match frequency")
    i = int(np.argmin(m))
    return float(fr[i]), float(m[i])


def check_forward(freq, s, f0):
    """Raise ValueError if |S12| >= |S21| at f0: an amplifier measured with its ports swapped."""
    fr = _freq(freq)
    s = np.asarray(s)
    s21 = abs(value_at(fr, s[:, 1, 0], f0))
    s12 = abs(value_at(fr, s[:, 0, 1], f0))
    if not s12 < s21:
        raise ValueError(f"|S12| = {s12:.4g} >= |S21| = {s21:.4g} at {f0:g} Hz: ports swapped?")


def nf_db(inoise_v2_per_hz, r_source_ohm, t_ref=T_REF):
    """Noise figure in dB: F = 1 + v_in^2 / (4 k t_ref R_s), v_in^2 in V^2/Hz (see module docstring)."""
    v2 = np.asarray(inoise_v2_per_hz, dtype=float)
    if r_source_ohm <= 0 or t_ref <= 0:
        raise ValueError("source resistance and reference temperature must be positive")
    if np.any(v2 < 0) or not np.all(np.isfinite(v2)):
        raise ValueError("noise density must be finite and >= 0 (V^2/Hz)")
    f = 1.0 + v2 / (4.0 * BOLTZMANN * t_ref * r_source_ohm)
    return 10.0 * np.log10(f)


def mag_db(s):
    """Maximum available gain (where K > 1) or maximum stable gain (K <= 1) in dB, and K, of S (..., 2, 2)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    msg = abs(s21) / abs(s12)
    g = np.where(k > 1, msg * (k - np.sqrt(np.maximum(k * k - 1, 0))), msg)
    return 10 * np.log10(g), k
