# Crossings

Runs outside CI at the crossings that the specification's ranges allow. The first section is `make crossings`
(every block's shortest bench at six corners that the four locked ones do not cover); the second, the replica's
ratio at the mixed supplies, one line per run.

## Each block's shortest bench at the crossings

`make crossings` (tune/crossings.toml, which includes the sign-off configuration and adds six corners; signoff sim,
nominal sample, `--samples 0`), 2026-12-23, on the design of this landing (after the DAC input caps). Folders
build/crossings/CORNER-BENCH. Corners:

| corner | MOS | HBT | res, cap | VCC / VDDL | temp |
|---|---|---|---|---|---|
| x_slow_cold_high | ss | wcs | wcs | 2.1 / 1.26 V | 0 C |
| x_fast_hot_low | ff | bcs | bcs | 1.9 / 1.14 V | 85 C |
| x_mixed_low_high | tt | typ | typ | 1.9 / 1.26 V | 27 C |
| x_mixed_high_low | tt | typ | typ | 2.1 / 1.14 V | 27 C |
| x_passives_fast | ss | wcs | bcs | 1.9 / 1.14 V | 85 C |
| x_passives_slow | ff | bcs | wcs | 2.1 / 1.26 V | 0 C |

Figures (sp: gain at 140 GHz dB, bandwidth GHz, S11 dB, mu_min / mu_band_min; cmstab: mu_cm_min; dac: span % /
LSB %; replica: signed ratio error of the three stages, %; comp: offset % (no mismatch) / worst lv pair V; wake:
t_done ns / enables_ok / gain_tran dB / gain_delta dB / lv_vmax V / power mW):

| corner | gain | bw | S11 | mu | mu_cm | dac | replica | comp | wake |
|---|---|---|---|---|---|---|---|---|---|
| x_slow_cold_high | 26.30 | 38.9 | -23.90 | 1.0917 / 1.239 | 1.0908 | 30.51 / 1.968 | +0.23..+0.23 | 0.0062 / 1.331 | 960.4 / 2 / 26.09 / 0.209 / 1.3386 / 81.3 |
| x_fast_hot_low | 40.59 | 31.2 | -18.04 | 1.0880 / 1.120 | 1.0908 | 30.51 / 1.968 | +0.38..+0.39 | 0.0062 / 1.168 | 960.4 / 2 / 40.40 / 0.193 / 1.1855 / 95.3 |
| x_mixed_low_high | 33.66 | 34.6 | -22.44 | 1.0903 / 1.166 | 1.0908 | 30.51 / 1.968 | -0.15..-0.13 | 0.0061 / 1.302 | 960.4 / 2 / 33.44 / 0.218 / 1.3198 / 81.9 |
| x_mixed_high_low | 34.63 | 33.6 | -23.24 | 1.0905 / 1.165 | 1.0908 | 30.51 / 1.968 | +0.64..+0.64 | 0.0062 / 1.194 | 960.4 / 2 / 34.41 / 0.217 / 1.2068 / 87.1 |
| x_passives_fast | 19.14 | 47.1 | -18.18 | 1.0918 / 1.303 | 1.0908 | 30.49 / 1.967 | +0.21..+0.22 | 0.0062 / 1.196 | 960.4 / 2 / 18.95 / 0.194 / 1.2135 / 96.0 |
| x_passives_slow | 45.85 | 27.2 | -13.97 | 1.0882 / 1.115 | 1.0908 | 30.51 / 1.969 | +0.34..+0.35 | 0.0062 / 1.292 | 960.3 / 2 / 45.53 / 0.321 / 1.3103 / 81.5 |

What they show:
- The RF chain, its common mode, the DAC, the replica and the calibration work at every crossing: gain 19.1 dB
  at the least (x_passives_fast: slow, hot transistors with fast passives), bandwidth 27.2 GHz at the least, S11
  under -13.9 dB, mu_min 1.088 and mu_band_min 1.115 at the least, mu_cm 1.0908 everywhere, span 30.49-30.51%,
  both enables reach done within 5% at 960 ns, final-codes gain within 0.33 dB.
- **lv over 1.32 V at x_slow_cold_high** (slow MOS, 0 C, VDDL 1.26 V): lv_vmax_v 1.3386 V on the DONE output's kit
  buffer (xbuf_done.xn1, source-drain, 1300.34 ns, as EN falls and done drops: the same gate-drain bump of a lightly
  loaded buffer that the DAC's input caps took off the H and D pins), and 1.331 V inside the comparator (xmpq,
  drain-source) in the comp bench. At x_mixed_low_high the DONE buffer reaches 1.3198 V, at the limit. Listed in
  signoff/pending (crossing_lv_slow_cold_high); not mended in this landing.
 `signoff sim signoff/ridgeband_lna.toml BENCH --corner C --samples 0
--at vdd=V --at vddl=VL`, nominal devices, 2026-12-22, with the replica, reference and VCAS cells of the branch
that added this file.

## Replica ratio at the mixed supplies (design review R6): Q1's Vce follows VCC, Q_rep's follows VDDL

VCAS sits 60 mV under VCC (vcas_bias) and SENSE a sense drop under VDDL, so the two supplies moving apart move
Q1's Vce against Q_rep's: self-heating and the Early effect move the ratio. Signed error s = I_core / (2 I_rep) - 1
of stage 1 (stages 2 and 3 within 0.02% of it).

| corner | VCC / VDDL | Vce Q1 / Q_rep (V) | VCC - VCAS (mV) | s (%) |
|---|---|---|---|---|
| tt, 27 C | 2.0 / 1.2 (paired) | 0.754 / 0.638 | 59.4 | +0.26 |
| tt, 27 C | 2.1 / 1.14 | 0.856 / 0.587 | 61.4 | +0.65 |
| tt, 27 C | 1.9 / 1.26 | 0.660 / 0.703 | 57.0 | -0.13 |
| slow_hot (ss, 85 C) | 1.9 / 1.14 (paired) | 0.572 / 0.414 | 67.2 | +0.32 |
| slow_hot (ss, 85 C) | 2.1 / 1.14 | 0.760 / 0.406 | 71.9 | +0.75 |
| fast_cold (ff, 0 C) | 2.1 / 1.26 (paired) | 0.906 / 0.801 | 60.5 | +0.27 |
| fast_cold (ff, 0 C) | 1.9 / 1.26 | 0.716 / 0.805 | 54.9 | -0.28 |
| slow_cold (ss, 0 C) | 1.9 / 1.14 (paired) | 0.630 / 0.585 | 57.3 | +0.07 |

The first cut's review feared up to ~5% at the mixed supplies; the spread is -0.28 to +0.75%, about 0.3% per
0.1 V of Vce gap. It adds to the mismatch spread of the ratio (sigma 0.8-1.2%, design notes), which is what misses
the ratio_error row.
