# Crossings

Runs outside CI at the crossings that the specification's ranges allow. The first section is `make crossings`
(every block's shortest bench at six corners that the four locked ones do not cover); the second, the lv reruns
after the mend of x_slow_cold_high; the third, the replica's ratio at the mixed supplies, one line per run.

## Each block's shortest bench at the crossings

`make crossings` (tune/crossings.toml, which includes the sign-off configuration and adds six corners; signoff sim,
nominal sample, `--samples 0`; two runs at a time), 2026-12-23, on the design with both stage cores drawn and the
networks refitted for the band (lna_stage1, lna_stage, bias_dac1 and replica1 extracted; every other block its
schematic or lumped model). Folders build/crossings/CORNER-BENCH; each of the 36 runs printed its figures, none
failed. Corners:

| corner | MOS | HBT | res, cap | VCC / VDDL | temp |
|---|---|---|---|---|---|
| x_slow_cold_high | ss | wcs | wcs | 2.1 / 1.26 V | 0 C |
| x_fast_hot_low | ff | bcs | bcs | 1.9 / 1.14 V | 85 C |
| x_mixed_low_high | tt | typ | typ | 1.9 / 1.26 V | 27 C |
| x_mixed_high_low | tt | typ | typ | 2.1 / 1.14 V | 27 C |
| x_passives_fast | ss | wcs | bcs | 1.9 / 1.14 V | 85 C |
| x_passives_slow | ff | bcs | wcs | 2.1 / 1.26 V | 0 C |

Figures (sp: gain at 140 GHz dB, bandwidth about the peak GHz, the peak GHz, the least gain 130-150 GHz dB, S11 dB,
mu_min / mu_band_min; cmstab: mu_cm_min; dac: span % / LSB %; replica: signed ratio error of the three stages, %;
comp: offset % (no mismatch) / worst lv pair V; wake: t_done ns / enables_ok / gain_tran dB / gain_delta dB /
lv_vmax V / power mW):

| corner | gain | bw | peak | least 130-150 | S11 | mu | mu_cm | dac | replica | comp | wake |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_slow_cold_high | 23.31 | 24.2 | 137 | 20.36 | -20.95 | 1.0807 / 1.0876 | 1.0388 | 30.51 / 1.968 | +0.10..+0.27 | 0.0062 / 1.311 | 960.5 / 2 / 23.06 / 0.251 / 1.3132 / 81.2 |
| x_fast_hot_low | 35.71 | 23.3 | 141 | 32.94 | -13.84 | 1.0707 / 1.0707 | 1.0293 | 30.51 / 1.968 | +0.28..+0.46 | 0.0062 / 1.169 | 960.5 / 2 / 35.52 / 0.195 / 1.1691 / 95.2 |
| x_mixed_low_high | 29.75 | 23.6 | 138 | 27.44 | -16.61 | 1.0773 / 1.0780 | 1.0336 | 30.51 / 1.968 | -0.26..-0.08 | 0.0061 / 1.296 | 960.5 / 2 / 29.52 / 0.228 / 1.2974 / 81.7 |
| x_mixed_high_low | 30.59 | 23.4 | 139 | 28.39 | -16.64 | 1.0777 / 1.0783 | 1.0330 | 30.51 / 1.968 | +0.52..+0.69 | 0.0062 / 1.179 | 960.5 / 2 / 30.37 / 0.222 / 1.1840 / 87.0 |
| x_passives_fast | 16.78 | 27.3 | 137 | 13.56 | -19.50 | 1.0815 / 1.0962 | 1.0435 | 30.49 / 1.967 | +0.12..+0.29 | 0.0062 / 1.185 | 960.5 / 2 / 16.52 / 0.254 / 1.1941 / 95.8 |
| x_passives_slow | 39.92 | 23.1 | 144 | 35.78 | -11.66 | 1.0712 / 1.0712 | 1.0254 | 30.51 / 1.969 | +0.21..+0.39 | 0.0062 / 1.292 | 960.4 / 2 / 39.67 / 0.258 / 1.2925 / 81.4 |

What they show:
- Every row that these benches measure holds at every crossing: gain 16.78 dB at the least (x_passives_fast: slow,
  hot transistors with fast passives; limit 15), bandwidth about the peak 23.1 GHz at the least with 140 GHz inside
  it at every crossing (peaks 137-144 GHz), S11 -11.66 dB at the worst (x_passives_slow), mu_min 1.0707 and
  mu_cm_min 1.0254 at the least, span 30.49-30.51%, both enables reach done at 960.5 ns, final-codes gain within
  0.26 dB, lv 1.3132 V at the most (x_slow_cold_high, wake; limit 1.32 V).
- The band's goals of the plan at the crossings: the least gain 130-150 GHz is 13.56 dB at x_passives_fast (goal
  15, as at slow_hot: signoff/pending, band_least_gain_130_150); mu at x_fast_hot_low and x_passives_slow is 1.071,
  the fast corners' 40 dB of gain, as at fast_cold (fast_cold_mu_goal).
- Against the run before the band work (stage 1 alone drawn, the networks of that time; below): the gain spread
  between the crossings narrowed from 19.1-45.9 dB to 16.8-39.9 dB, bandwidth about the peak is 23-27 GHz where
  the old figures were about the 140 GHz level (27-47 GHz), and mu_cm fell from 1.0908 to 1.025-1.044.

### The run before the band work

`make crossings` (tune/crossings.toml, which includes the sign-off configuration and adds six corners; signoff sim,
nominal sample, `--samples 0`), 2026-12-23, on the design of that time (after the DAC input caps, stage 1 alone drawn). Folders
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
- **lv over 1.32 V at x_slow_cold_high** (slow MOS, 0 C, VDDL 1.26 V) in this run: lv_vmax_v 1.3386 V on the DONE
  output's kit buffer (xbuf_done.xn1, source-drain, 1300.34 ns, as EN falls and done drops: the same gate-drain
  bump of a lightly loaded buffer that the DAC's input caps took off the H and D pins), and 1.331 V inside the
  comparator (xmpq, drain-source) in the comp bench. At x_mixed_low_high the DONE buffer reached 1.3198 V, at the
  limit. Mended since (next section).

## lv at the crossings after the mend (single-bench reruns)

Single-bench reruns, not the whole `make crossings`:
`signoff sim tune/crossings.toml comp|wake --corner C --samples 0 --out build/h-lv/...` and, at the locked corners,
`signoff sim signoff/ridgeband_lna.toml comp|wake --corner C` (comp with its 30 seeded samples), 2026-12-23, on the design with the comparator's latch caps (CQ, CQB) and DONE's
rated load in the wake bench (one sg13g2_inv_1 input and 50 fF; design notes, comparator and benches). The wake runs
simulate stage 1, its DAC and its replica drawn and extracted (signoff sim does so from the configuration); the comp
bench holds the comparator's schematic alone. The other benches (sp, cmstab, dac, replica) were not rerun.

| corner | comp: worst lv pair V (device) | wake: lv_vmax_v V (device) |
|---|---|---|
| x_slow_cold_high | 1.3109 (bench clock buffer, xb.xn0 d-s) | 1.3131 (xbuf_clkc, first stage) |
| x_fast_hot_low | 1.1694 (xb.xn0 d-s) | 1.1689 (xbuf_done, first stage) |
| x_mixed_low_high | 1.2962 (xb.xn0 d-s) | 1.2971 (xbuf_clkc, first stage) |
| x_mixed_high_low | 1.1787 (xb.xn0 d-s) | 1.1839 (xbuf_d2_3, first stage) |
| x_passives_fast | 1.1854 (xb.xn0 d-s) | 1.1940 (xbuf_clkc, first stage) |
| x_passives_slow | 1.2923 (xdut.xm3 d-b) | 1.2944 (comparator 3, xdut.xc3.xm3 g-b: OUTB) |
| fast_cold | 30 samples: 1.2961 (sample 5, xdut.xmpib d-g) | 1.2886 (xbuf_done, first stage) |
| tt | 30 samples: 1.2448 (sample 5, xdut.xmpib d-g) | 1.2401 (xbuf_d1_3, first stage) |
| slow_hot | 30 samples: 1.1958 (sample 29, xb.xn0 d-s) | 1.1940 (xbuf_h2, first stage) |
| slow_cold | 30 samples: 1.2086 (sample 27, xb.xn0 d-s) | 1.2067 (xbuf_clkc, first stage) |

No lv device over 1.32 V in any of these runs; the highest, 1.3131 V, is the first stage of the bench's own buffer
on CLKC (the node between its two inverters, lifted by the bridge's 100 ps input edge). The comparator's offset in
the same runs: 0.0061 to 0.0062% with no mismatch at the six crossings; 3 sigma -0.90/+0.78% at fast_cold,
-0.69/+0.61% tt, -0.59/+0.54% slow_hot, -0.52/+0.49% slow_cold. Every wake run above reached done after both enables
(enables_ok 2, t_done 960.5-960.6 ns). The other wake figures at x_slow_cold_high: t_done 960.5 ns, enables_ok 2,
gain_tran 25.60 dB, gain_delta 0.209 dB, power 81.3 mW; the same bench on a clean copy of the design before the mend
(6c6fb04) gave the same codes and 25.60 dB, and lv_vmax_v 1.3418 V on CMP3's kit inverter (xcb3), so the chain had
moved by 0.5 dB from the `make crossings` run above, not through this mend.

## Replica ratio at the mixed supplies (design review R6): Q1's Vce follows VCC, Q_rep's follows VDDL

Runs of `signoff sim signoff/ridgeband_lna.toml BENCH --corner C --samples 0 --at vdd=V --at vddl=VL`, nominal
devices, 2026-12-22, with the replica, reference and VCAS cells of the branch that added this file.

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
