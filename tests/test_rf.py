"""ridgeband.rf: gain, 3-dB bandwidth, S11, mu, port order, noise figure."""

import numpy as np
import pytest
from scipy.constants import k as KB

from ridgeband import rf
from ridgeband.raw import read_raw

F0 = 140e9
G_LIN = 10.0   # 20 dB
Q = 5.0        # 3-dB (3.0103 dB) width f0/Q = 28 GHz


def _edges_exact(f0, q, drop_db=3.0):
    """Edges of G/sqrt(1 + q^2 (f/f0 - f0/f)^2) at exactly drop_db under the peak."""
    x = np.sqrt(10 ** (drop_db / 10) - 1) / q
    return f0 * (np.sqrt(1 + x * x / 4) - x / 2), f0 * (np.sqrt(1 + x * x / 4) + x / 2)


def _bandpass_s(freq, f0=F0, q=Q, g=G_LIN):
    """Analytic 2-port: S21 a second-order (two-pole) bandpass of peak g at f0; small S11, S22, S12."""
    s = 1j * freq / f0
    h = g * (s / q) / (s * s + s / q + 1)
    out = np.empty((freq.size, 2, 2), dtype=complex)
    out[:, 0, 0] = 0.2 * np.exp(-1j * freq / f0)
    out[:, 1, 1] = 0.3 * np.exp(-2j * freq / f0)
    out[:, 0, 1] = 0.01 * h / g
    out[:, 1, 0] = h
    return out


def test_gain_and_bandwidth_analytic():
    freq = np.linspace(60e9, 240e9, 901)
    s = _bandpass_s(freq)
    g = rf.gain_db(s[:, 1, 0])
    assert rf.value_at(freq, g, F0) == pytest.approx(20.0, rel=1e-3)
    lo, hi = rf.band_edges_3db(freq, g, F0)
    lo_x, hi_x = _edges_exact(F0, Q)
    assert lo == pytest.approx(lo_x, rel=1e-3) and hi == pytest.approx(hi_x, rel=1e-3)
    assert lo < F0 < hi
    assert rf.bw3db(freq, g, F0) == pytest.approx(hi_x - lo_x, rel=0.01)
    assert rf.bw3db(freq, g, F0) == pytest.approx(28e9, rel=0.01)
    # half the Q, twice the width: the measure follows
    g2 = rf.gain_db(_bandpass_s(freq, q=Q / 2)[:, 1, 0])
    assert rf.bw3db(freq, g2, F0) == pytest.approx(2 * (hi_x - lo_x), rel=0.02)


def test_bandwidth_edge_outside_sweep_raises():
    freq = np.linspace(130e9, 240e9, 500)   # lower edge (126.7 GHz) not swept
    g = rf.gain_db(_bandpass_s(freq)[:, 1, 0])
    with pytest.raises(ValueError, match="lower"):
        rf.bw3db(freq, g, F0)
    freq = np.linspace(60e9, 150e9, 500)    # upper edge (154.7 GHz) not swept
    g = rf.gain_db(_bandpass_s(freq)[:, 1, 0])
    with pytest.raises(ValueError, match="upper"):
        rf.bw3db(freq, g, F0)


def test_bandwidth_is_the_contiguous_band():
    # a second peak beyond a deep notch must not widen the band around f0
    freq = np.linspace(100e9, 200e9, 1001)
    g = np.where(freq < 160e9, 20.0 - ((freq - 140e9) / 10e9) ** 2, 20.0)
    lo, hi = rf.band_edges_3db(freq, g, 140e9)
    assert lo == pytest.approx(140e9 - np.sqrt(3) * 10e9, rel=1e-4)
    assert hi == pytest.approx(140e9 + np.sqrt(3) * 10e9, rel=1e-4)


def test_bandwidth_about_the_peak_centred():
    # a band-pass peaked at 140 GHz: its known width, its peak where it was put
    freq = np.linspace(60e9, 240e9, 901)
    g = rf.gain_db(_bandpass_s(freq)[:, 1, 0])
    lo_x, hi_x = _edges_exact(F0, Q)
    pb = rf.band_about_peak(freq, g, F0)
    assert pb["f_peak"] == pytest.approx(F0, abs=0.2e9)
    assert pb["g_peak"] == pytest.approx(20.0, abs=1e-3)
    assert pb["bw"] == pytest.approx(hi_x - lo_x, rel=0.01)
    assert rf.bw3db(freq, g, F0) == pytest.approx(28e9, rel=0.01)


def test_bandwidth_zero_when_140_outside_the_band_about_the_peak():
    # peaked at 120 GHz (edges 108.6 and 132.6 GHz): 140 GHz lies outside the band, the bandwidth is 0,
    # though 140 GHz has its own 3-dB neighbourhood (the first fit's measure, which gives ~24 GHz)
    freq = np.linspace(60e9, 240e9, 901)
    g = rf.gain_db(_bandpass_s(freq, f0=120e9)[:, 1, 0])
    lo_x, hi_x = _edges_exact(120e9, Q)
    pb = rf.band_about_peak(freq, g, F0)
    assert pb["f_peak"] == pytest.approx(120e9, abs=0.2e9)
    assert pb["f_lo"] == pytest.approx(lo_x, rel=1e-3) and pb["f_hi"] == pytest.approx(hi_x, rel=1e-3)
    assert pb["f_hi"] < F0
    assert pb["bw"] == 0.0 and rf.bw3db(freq, g, F0) == 0.0
    lo, hi = rf.band_edges_3db(freq, g, F0)
    assert hi - lo > 20e9


def test_bandwidth_about_an_off_centre_peak():
    # peaked at 132 GHz with 140 GHz inside its band: the band about the peak, not about 140 GHz's level
    freq = np.linspace(60e9, 240e9, 901)
    g = rf.gain_db(_bandpass_s(freq, f0=132e9)[:, 1, 0])
    lo_x, hi_x = _edges_exact(132e9, Q)
    assert lo_x < F0 < hi_x
    pb = rf.band_about_peak(freq, g, F0)
    assert pb["f_peak"] == pytest.approx(132e9, abs=0.2e9)
    assert pb["bw"] == pytest.approx(hi_x - lo_x, rel=0.01)
    assert pb["bw"] == pytest.approx(132e9 / Q, rel=0.01)
    lo, hi = rf.band_edges_3db(freq, g, F0)      # about 140 GHz's level: a different, wider band
    assert hi - lo > 1.1 * pb["bw"]
    # the same band in either sweep direction of the peak search: a higher second peak outside the
    # window (100-200 GHz) is not the passband's
    g2 = np.where(freq > 210e9, 40.0, g)
    assert rf.band_about_peak(freq, g2, F0)["f_peak"] == pytest.approx(132e9, abs=0.2e9)


def test_least_gain_over_band():
    freq = np.linspace(100e9, 200e9, 101)
    g = 20.0 - ((freq - 135e9) / 10e9) ** 2           # least in 130-150 at 150 GHz: 17.75 dB; mirrored (165 GHz): 7.75 at 130
    assert rf.gain_min_db(freq, g, 130e9, 150e9) == pytest.approx(20.0 - 2.25, abs=1e-9)
    assert rf.gain_min_db(freq, g[::-1], 130e9, 150e9) == pytest.approx(20.0 - 3.5 ** 2, abs=1e-9)  # mirrored: at 130
    with pytest.raises(ValueError):
        rf.gain_min_db(freq, g, 150e9, 130e9)
    with pytest.raises(ValueError):
        rf.peak(freq, g[:-1])


def test_gain_and_bandwidth_from_ngspice_sp(run_deck):
    plot = read_raw(run_deck("vcvs_rlc_sp.cir", "vcvs_rlc_sp.raw"))[0]
    assert plot.plotname == "SP Analysis"
    assert {"s_1_1", "s_1_2", "s_2_1", "s_2_2"} <= set(plot.names)
    freq, s = rf.sparams_from_plot(plot)
    g = rf.gain_db(s[:, 1, 0])
    assert rf.value_at(freq, g, F0) == pytest.approx(20.0, rel=0.01)
    # parallel RLC at R = 25 Ohm, f0/Q = 28 GHz: same edges as the analytic two-pole bandpass
    lo_x, hi_x = _edges_exact(F0, F0 / 28e9)
    assert rf.bw3db(freq, g, F0) == pytest.approx(hi_x - lo_x, rel=0.01)
    lo, hi = rf.band_edges_3db(freq, g, F0)
    assert lo == pytest.approx(lo_x, rel=0.01) and hi == pytest.approx(hi_x, rel=0.01)
    rf.check_forward(freq, s, F0)
    # input matched by 50 Ohm: S11 far below -8 dB in band
    assert rf.s11_max_db(freq, s[:, 0, 0], 130e9, 150e9) < -100
    # output: S22 = (Z - 50)/(Z + 50), Z = 50 || LC; at 130 GHz |S22| from the deck's values
    w = 2 * np.pi * 130e9
    y = 1 / 50 + 1j * (w * 227.364e-15 - 1 / (w * 5.6841e-12))
    s22 = (1 / y - 50) / (1 / y + 50)
    assert abs(rf.value_at(freq, s[:, 1, 1], 130e9)) == pytest.approx(abs(s22), rel=0.01)


def test_port_swap_caught(run_deck):
    freq = np.linspace(60e9, 240e9, 181)
    s = _bandpass_s(freq)
    rf.check_forward(freq, s, F0)
    swapped = s.copy()
    swapped[:, 0, 1], swapped[:, 1, 0] = s[:, 1, 0], s[:, 0, 1]
    with pytest.raises(ValueError, match="swapped"):
        rf.check_forward(freq, swapped, F0)
    freq, s = rf.sparams_from_plot(read_raw(run_deck("vcvs_rlc_sp.cir", "vcvs_rlc_sp.raw"))[0])
    s = s[:, ::-1, ::-1]   # port 1 and port 2 exchanged
    with pytest.raises(ValueError, match="swapped"):
        rf.check_forward(freq, s, F0)


def test_s11_max_over_band():
    freq = np.linspace(100e9, 200e9, 101)
    s11 = 10 ** (-(20 - np.abs(freq - 140e9) / 1e9) / 20)   # -20 dB at 140 GHz, +1 dB a GHz away
    assert rf.s11_max_db(freq, s11, 130e9, 150e9) == pytest.approx(-10.0, abs=1e-9)
    assert rf.s11_max_db(freq, s11, 135e9, 140e9) == pytest.approx(-15.0, abs=1e-9)
    assert rf.s11_max_db(freq, s11, 135.5e9, 140e9) == pytest.approx(-15.5, abs=0.02)
    with pytest.raises(ValueError):
        rf.s11_max_db(freq, s11, 90e9, 150e9)


def test_mu_known_values():
    # by hand: D = 0.1 - 0.2 = -0.1; |S22 - D S11*| = 0.25; |S12 S21| = 0.2; mu = 0.75/0.45
    s = np.array([[0.5, 0.1], [2.0, 0.2]], dtype=complex)
    assert rf.mu(s) == pytest.approx(0.75 / 0.45, rel=1e-12)
    # the same with ports exchanged uses S22 in the numerator: 0.96/0.72, not the same
    assert rf.mu(s[::-1, ::-1]) == pytest.approx(0.96 / 0.72, rel=1e-12)
    # a lossless matched line is on the edge: mu = 1; a 6 dB matched pad: mu = 4
    assert rf.mu(np.array([[0, 1j], [1j, 0]])) == pytest.approx(1.0)
    assert rf.mu(np.array([[0, 0.5], [0.5, 0]])) == pytest.approx(4.0)
    # potentially unstable: D = 0.81 - 0.9; mu = 0.19/(0.981 + 0.9)
    s = np.array([[0.9, 0.3], [3.0, 0.9]], dtype=complex)
    assert rf.mu(s) == pytest.approx(0.19 / 1.881, rel=1e-12)


def test_mu_min_over_frequency():
    freq = np.array([1e9, 2e9, 3e9])
    s = np.array([[[0, 0.5], [0.5, 0]], [[0.9, 0.3], [3.0, 0.9]], [[0, 1], [1, 0]]], dtype=complex)
    f, m = rf.mu_min(freq, s)
    assert f == 2e9 and m == pytest.approx(0.19 / 1.881)


def test_nf_formula():
    r = 50.0
    v2 = 4 * KB * 290 * r   # added noise equal to the source's: F = 2
    assert rf.nf_db(v2, r) == pytest.approx(10 * np.log10(2))
    assert rf.nf_db(0.0, r) == 0.0
    assert rf.nf_db(v2, r, t_ref=580) == pytest.approx(10 * np.log10(1.5))
    with pytest.raises(ValueError):
        rf.nf_db(-1e-20, r)


def test_resistor_noise_density(run_deck):
    """50 Ohm source into 1 kOhm: onoise^2 = 4 k T (50 || 1000) at 290 K and at 27 C."""
    plots = read_raw(run_deck("noise_resistor.cir", "noise_resistor.raw"))
    spectra = [p for p in plots if p.plotname == "Noise Spectral Density Curves"]
    assert len(spectra) == 2
    r_par = 50.0 * 1000.0 / 1050.0
    for plot, temp_k in zip(spectra, (290.0, 300.15)):
        onoise_v2 = plot["onoise_spectrum"] ** 2   # ngspice writes V/sqrt(Hz)
        np.testing.assert_allclose(onoise_v2, 4 * KB * temp_k * r_par, rtol=1e-4)
        # input-referred: divided by the divider's gain (1000/1050)^2
        inoise_v2 = plot["inoise_spectrum"] ** 2
        np.testing.assert_allclose(inoise_v2, 4 * KB * temp_k * r_par * (1050 / 1000) ** 2, rtol=1e-4)


def test_noise_figures_from_ngspice(run_deck):
    plots = read_raw(run_deck("noise_nf.cir", "noise_nf.raw"))
    spectra = [p for p in plots if p.plotname == "Noise Spectral Density Curves"]
    assert len(spectra) == 3
    nf = [rf.nf_db(p["inoise_spectrum"] ** 2, 50.0) for p in spectra]
    # 1) noiseless 50 Ohm source into 1 kOhm at 290 K: F = 1.05
    np.testing.assert_allclose(nf[0], 10 * np.log10(1.05), atol=1e-3)
    # 2) noiseless source, lossless path into 1 MOhm: about 0 dB (F = 1 + 50e-6)
    np.testing.assert_allclose(nf[1], 0.0, atol=1e-3)
    # 3) matched attenuator of loss L = 4 at 290 K: NF = L = 6.02 dB
    np.testing.assert_allclose(nf[2], 10 * np.log10(4.0), atol=1e-3)
