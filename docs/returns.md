# The die's returns: a return shared by both baluns

`make return-sweep` (tune/returns.py, tune/returns.toml, benches/sp_shared.sp): the sp bench on a copy of the chain
whose input and output baluns' grounds are joined and reach VSS through one inductance L (the RFOUT pad's ground tied
to VSS, so both ports reference the shared return's far end), L from 0.1 to 2 pH, each corner, nominal devices.
mu_min is the least mu from 1 to 300 GHz at the calibrated codes and codes 0 and 31.

The run recorded here (2026-12-23, build/returns, on the networks the chain carries: docs/tuning.md, "The fit for
the band, both stage cores drawn", with both stage cores drawn and extracted):

```
# make return-sweep (tune/returns.py): a return shared by both baluns, sp bench, nominal devices
| corner | 0.1 pH | 0.2 pH | 0.3 pH | 0.5 pH | 0.7 pH | 1 pH | 1.5 pH | 2 pH | largest with mu >= 1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.070 | 1.062 | 1.053 | 1.035 | 1.018 | 0.065 | -0.655 | -0.795 | 0.7 pH |
| slow_hot | 1.080 | 1.079 | 1.078 | 1.075 | 1.073 | 1.069 | 1.063 | 1.056 | 2 pH |
| slow_cold | 1.078 | 1.076 | 1.074 | 1.068 | 1.062 | 1.052 | 1.036 | 1.020 | 2 pH |
| fast_cold | 1.039 | 0.497 | -0.456 | -0.851 | -0.918 | -0.949 | -0.967 | -0.974 | 0.1 pH |
(mu_min, least over 1-300 GHz at the calibrated codes and codes 0 and 31)
| corner | gain at 140 GHz (dB) at 0.1, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2 pH |
| tt | 30.79, 31.04, 31.30, 31.81, 32.31, 33.01, 33.87, 34.03 |
| slow_hot | 16.14, 16.10, 16.06, 15.97, 15.88, 15.74, 15.51, 15.26 |
| slow_cold | 22.84, 22.84, 22.84, 22.82, 22.79, 22.73, 22.56, 22.33 |
| fast_cold | 40.90, 41.74, 42.58, 44.09, 44.86, 43.72, 39.48, 35.95 |
```

On the networks of a development fit (the first redraw of the stage cores) the same sweep had given 0.3 pH at tt,
2 pH at slow_hot, 1 pH at slow_cold and under 0.1 pH at fast_cold; the final refit (tune/fit.py, with its
shared-return penalty) raised tt to 0.7 pH and slow_cold to 2 pH, and fast_cold now holds at 0.1 pH (mu 1.039).

What it shows:
- Designed as drawn (each balun at its own pad's ground, the pads joined only through the plane, 90 pH a half), the
  chain keeps mu_min 1.07 to 1.09 at every corner (sp bench, hand runs in build/v). A shared return is a feedback path: the
  output current through L in series with the input.
- The tolerance scales with the chain's gain: 2 pH or more at slow_hot (16 dB) and slow_cold (23 dB), 0.7 pH at
  tt (31 dB), 0.1 pH at fast_cold (41 dB). Goal: 0.5 pH at every corner. What bounds it: the networks are
  one set for every corner, and fast_cold has 24 dB more gain than slow_hot; 0.5 pH at fast_cold would need about
  20 dB less gain there, which only a gain that tracks the process (the bias, not the networks) could give.
- Integration rule (datasheet): keep the two baluns' returns apart; share no return between them.
