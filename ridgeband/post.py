"""Post scripts of the AC benches: read the raw files that a deck wrote in $SIGNOFF_DIR and print figures.

    python3 -m ridgeband.post sp       gain_140_db, bw3db_ghz, s11_max_db at the trim codes; mu_min over the
                                       trim codes and codes 0 and 31 (1 to 300 GHz); mu_band_min, the same
                                       over 100 to 200 GHz; f_peak_ghz, where the passband (100 to 200 GHz)
                                       peaks, and gain_min_130_150_db, the least gain from 130 to 150 GHz
                                       (project figures, no locked rows). bw3db_ghz is the 3-dB band about the
                                       peak, 0 when 140 GHz lies outside it, and a note then says so
    python3 -m ridgeband.post noise    nf_140_db, referred to a 290 K source (noiseless source resistor in the deck)
    python3 -m ridgeband.post cmstab   mu_cm_min over every common-mode two-port the deck wrote
    python3 -m ridgeband.post stage1   mag_140_db, a stage cell's maximum available (or stable) gain at 140 GHz,
    python3 -m ridgeband.post stage    and k_140, its stability factor there (benches/stage1.sp: lna_stage1;
                                       benches/stage.sp: lna_stage; both write stage.raw)

Each figure is printed as "name = number". A missing or broken raw file raises, so the bench fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import raw, rf

F0 = 140e9
BAND = (100e9, 200e9)      # mu_band_min's band (Hz)


def _plot(folder, name):
    path = Path(folder, name)
    if not path.exists():
        raise FileNotFoundError(f"{path}: the deck did not write it")
    return raw.read_raw(path)[-1]


def sp_figures(folder):
    f, s = rf.sparams_from_plot(_plot(folder, "sp_trim.raw"))
    rf.check_forward(f, s, F0)
    gain = rf.gain_db(s[:, 1, 0])
    mus, band = [], []
    for fo, so in [(f, s)] + [rf.sparams_from_plot(_plot(folder, other))
                              for other in ("sp_code0.raw", "sp_code31.raw")]:
        mus.append(rf.mu_min(fo, so)[1])
        inband = (fo >= BAND[0]) & (fo <= BAND[1])
        if not np.any(inband):
            raise ValueError(f"the sweep has no point from {BAND[0]:g} to {BAND[1]:g} Hz")
        band.append(rf.mu_min(fo[inband], so[inband])[1])
    pb = rf.band_about_peak(f, gain, F0)
    if pb["bw"] == 0:
        print(f"note: 140 GHz lies outside the 3-dB band about the peak ({pb['f_lo'] / 1e9:.1f} to "
              f"{pb['f_hi'] / 1e9:.1f} GHz, peak {pb['g_peak']:.2f} dB at {pb['f_peak'] / 1e9:.1f} GHz): "
              "bw3db_ghz = 0")
    return {"gain_140_db": rf.value_at(f, gain, F0), "bw3db_ghz": pb["bw"] / 1e9,
            "s11_max_db": rf.s11_max_db(f, s[:, 0, 0], 130e9, 150e9), "mu_min": min(mus),
            "mu_band_min": min(band), "f_peak_ghz": pb["f_peak"] / 1e9,
            "gain_min_130_150_db": rf.gain_min_db(f, gain, 130e9, 150e9)}


def noise_figures(folder):
    plot = _plot(folder, "noise.raw")
    f = np.real(plot["frequency"])
    vin = np.abs(plot["inoise_spectrum"])
    r_source = float(os.environ.get("RIDGEBAND_RSOURCE", "50"))
    nf = rf.nf_db(vin ** 2, r_source)
    return {"nf_140_db": float(np.interp(F0, f, nf))}


CM_PAIRS = ("11", "22", "33", "13")          # base stage, collector stage (benches/cmstab_pairs.inc)
CM_TAGS = ("trim", "code0", "code31")


def cmstab_figures(folder):
    """The least mu over every file the cmstab deck must write; a missing one raises."""
    worst = min(rf.mu_min(*rf.sparams_from_plot(_plot(folder, f"cm_s{pair}_{tag}.raw")))[1]
                for pair in CM_PAIRS for tag in CM_TAGS)
    return {"mu_cm_min": worst}


def stage_figures(folder):
    f, s = rf.sparams_from_plot(_plot(folder, "stage.raw"))
    rf.check_forward(f, s, F0)
    g, k = rf.mag_db(s)
    return {"mag_140_db": rf.value_at(f, g, F0), "k_140": rf.value_at(f, k, F0)}


def main(argv):
    which = {"sp": sp_figures, "noise": noise_figures, "cmstab": cmstab_figures, "stage1": stage_figures,
             "stage": stage_figures}
    if len(argv) != 2 or argv[1] not in which:
        sys.exit("usage: python3 -m ridgeband.post sp|noise|cmstab|stage1|stage")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in which[argv[1]](folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
