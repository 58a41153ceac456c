# Crossings

Runs outside CI at the crossings that the specification's ranges allow (the corners' process and temperature with
the other supply's end), one line per run. `signoff sim signoff/ridgeband_lna.toml BENCH --corner C --samples 0
--at vdd=V --at vddl=VL`, nominal devices, 2026-12-22, with the replica, reference and VCAS cells of the branch
that added this file.

## Replica ratio (design review R6): Q1's Vce follows VCC, Q_rep's follows VDDL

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
