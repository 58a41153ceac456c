# Tuning record

Runs that measure the chain's parts, and the fit of the four networks made from them. Each section names the
command that made it; its output is pasted as printed, failed starts included.

## Per-stage runs (the design review's R7)

`python3 -m tune.stages CORNER build/tune/rec` (tune/stages.py; `make stages` runs the same three), 2026-12-22, at tt, slow_hot and fast_cold. Each
stage cell alone as a differential two-port (ideal bench couplers, 100 Ohm ports), bias ideal: the stage current
is set by a Newton search on the base voltage, VCAS is an ideal source the stated drop below VCC, the current per
instance is the 27 C value times T/300.15 K (a PTAT reference, the choice being weighed for the slow_hot chain).
MAG is the maximum available gain where K > 1 and the maximum stable gain where K <= 1; NFmin and Zopt are
ngspice's noise parameters of the `sp ... 1` analysis (its reference temperature is 300.15 K, so NFmin at a
290 K source reads a few hundredths of a dB higher). The kit's npn13G2 as shipped (excess phase off).

What they show:

- At 140 GHz a stage reaches 15.8 dB MAG at tt but only 8.8 dB at slow_hot (1.0 mA an instance, VCAS 0.05 V
  below VCC): three stages cannot give much more than 18 dB at slow_hot before any winding loss.
- At slow_hot MAG is flat from 0.8 to 1.2 mA an instance (the table's 27 C values; x 1.19 there) and falls above (the cascode runs out of headroom at
  1.4 mA: 7.2 dB at a 0.05 V drop, -0.3 dB at 0.16 V). A VCAS nearer VCC is worth about 0.45 dB a stage there
  (8.82 dB at a 0.05 V drop against 8.37 dB at 0.16 V, the first cut's drop).
- At fast_cold K falls below 1 from 1.0 mA an instance (27 C value; x 0.91 there): 0.98; at 0.8 mA it is 1.10.
- Stage 1's noise optimum at tt is about 88 + j67 Ohm differential (NFmin 4.8 dB).

Choices taken from these tables (the design review's R12):
- **Bias density: 1.0 mA an instance at 27 C in every stage** (8, 10, 10 mA). At slow_hot it sits on the flat top
  of MAG (8.82 dB; 8.71 at 0.8 mA, 8.55 at 1.2 mA, 27 C values); more current buys nothing there and costs power
  and stability at fast_cold. Stage 1 keeps the same density: its NFmin at slow_hot rises only from 6.72 to 6.94 dB
  between 0.8 and 1.0 mA, while its MAG sets the noise of what follows.
- **A PTAT reference** (IREF and IBIAS proportional to absolute temperature; the README states that the IP
  expects it). At slow_hot it raises the current by 19% to the flat top's centre (1.19 mA an instance, the table's
  1.0 row: 8.82 dB; a constant 1.0 mA lies between the 0.8 row, 0.95 mA there, 8.71 dB, and the 1.0 row: about 0.1 dB a
  stage less), and at fast_cold it
  lowers it by 9%, where K is 0.98 at the 1.0 row and 1.10 at 0.8: the fast corner's excess gain shrinks where
  it threatens stability. The power row is at tt, where the reference is unchanged.
- **VCAS 60 mV under VCC** (vcas_bias): 0.45 dB a stage at slow_hot against the first cut's 0.16 V
  (8.82 against 8.37 dB), and within the 0.05-0.10 V rows at every corner.

### tt

```
# per-stage runs at tt (tune.stages): differential two-port of each stage cell, ideal bias;
# current per instance = the 27 C value x 1.000 (PTAT reference); values at 140 GHz
# stage       mA/inst(27C)  VCC-VCAS  MAG/MSG dB    K   NFmin dB  Zopt (Ohm, differential)
lna_stage1     0.80       0.05 V    14.98    2.757    4.82     90.0  +71.8j
lna_stage1     0.80       0.10 V    14.99    2.760    4.83     89.7  +71.5j
lna_stage1     0.80       0.16 V    14.97    2.767    4.85     89.3  +71.1j
lna_stage1     1.00       0.05 V    15.77    2.556    4.83     88.5  +67.1j
lna_stage1     1.00       0.10 V    15.76    2.561    4.84     88.2  +66.8j
lna_stage1     1.00       0.16 V    15.71    2.574    4.87     87.6  +66.3j
lna_stage1     1.20       0.05 V    16.25    2.451    4.88     86.5  +62.9j
lna_stage1     1.20       0.10 V    16.20    2.464    4.91     86.0  +62.5j
lna_stage1     1.20       0.16 V    16.08    2.492    4.96     85.1  +61.8j
lna_stage1     1.40       0.05 V    16.46    2.415    4.99     83.9  +58.9j
lna_stage1     1.40       0.10 V    16.33    2.447    5.03     83.1  +58.3j
lna_stage1     1.40       0.16 V    16.11    2.493    5.10     81.8  +57.3j
lna_stage      0.80       0.05 V    14.99    2.752    4.78     72.2  +57.4j
lna_stage      0.80       0.10 V    15.00    2.755    4.79     72.0  +57.1j
lna_stage      0.80       0.16 V    14.98    2.762    4.81     71.6  +56.8j
lna_stage      1.00       0.05 V    15.77    2.557    4.79     71.0  +53.6j
lna_stage      1.00       0.10 V    15.75    2.563    4.81     70.7  +53.4j
lna_stage      1.00       0.16 V    15.71    2.576    4.84     70.3  +53.0j
lna_stage      1.20       0.05 V    16.24    2.456    4.85     69.3  +50.3j
lna_stage      1.20       0.10 V    16.19    2.469    4.88     68.9  +49.9j
lna_stage      1.20       0.16 V    16.07    2.498    4.93     68.2  +49.4j
lna_stage      1.40       0.05 V    16.44    2.423    4.96     67.3  +47.1j
lna_stage      1.40       0.10 V    16.31    2.455    5.00     66.6  +46.6j
lna_stage      1.40       0.16 V    16.10    2.501    5.07     65.5  +45.8j
```

### slow_hot

```
# per-stage runs at slow_hot (tune.stages): differential two-port of each stage cell, ideal bias;
# current per instance = the 27 C value x 1.193 (PTAT reference); values at 140 GHz
# stage       mA/inst(27C)  VCC-VCAS  MAG/MSG dB    K   NFmin dB  Zopt (Ohm, differential)
lna_stage1     0.80       0.05 V     8.71    5.897    6.72     81.5  +58.9j
lna_stage1     0.80       0.10 V     8.62    5.947    6.79     80.8  +58.2j
lna_stage1     0.80       0.16 V     8.41    6.057    6.92     79.5  +56.9j
lna_stage1     1.00       0.05 V     8.82    5.800    6.94     77.7  +53.0j
lna_stage1     1.00       0.10 V     8.62    5.896    7.06     76.5  +51.8j
lna_stage1     1.00       0.16 V     8.37    6.023    7.20     75.1  +50.4j
lna_stage1     1.20       0.05 V     8.55    5.922    7.27     73.4  +47.4j
lna_stage1     1.20       0.10 V     8.31    6.077    7.41     72.1  +46.3j
lna_stage1     1.20       0.16 V     7.60    6.613    7.77     69.7  +44.0j
lna_stage1     1.40       0.05 V     7.23    6.958    8.04     67.1  +41.0j
lna_stage1     1.40       0.10 V     4.73    9.561    9.47     61.2  +35.2j
lna_stage1     1.40       0.16 V    -0.26   17.967   13.24     53.6  +25.4j
lna_stage      0.80       0.05 V     8.73    5.876    6.67     65.3  +47.0j
lna_stage      0.80       0.10 V     8.63    5.928    6.74     64.8  +46.4j
lna_stage      0.80       0.16 V     8.42    6.038    6.86     63.7  +45.4j
lna_stage      1.00       0.05 V     8.82    5.792    6.89     62.3  +42.2j
lna_stage      1.00       0.10 V     8.62    5.889    7.01     61.3  +41.3j
lna_stage      1.00       0.16 V     8.38    6.016    7.15     60.2  +40.2j
lna_stage      1.20       0.05 V     8.55    5.923    7.22     58.7  +37.8j
lna_stage      1.20       0.10 V     8.30    6.081    7.37     57.7  +36.9j
lna_stage      1.20       0.16 V     7.57    6.638    7.74     55.7  +35.1j
lna_stage      1.40       0.05 V     7.17    7.012    8.02     53.6  +32.6j
lna_stage      1.40       0.10 V     4.59    9.732    9.50     48.7  +27.9j
lna_stage      1.40       0.16 V    -0.42   18.364   13.32     42.7  +20.0j
```

### fast_cold

```
# per-stage runs at fast_cold (tune.stages): differential two-port of each stage cell, ideal bias;
# current per instance = the 27 C value x 0.910 (PTAT reference); values at 140 GHz
# stage       mA/inst(27C)  VCC-VCAS  MAG/MSG dB    K   NFmin dB  Zopt (Ohm, differential)
lna_stage1     0.80       0.05 V    22.80    1.104    3.52     96.1  +82.5j
lna_stage1     0.80       0.10 V    22.82    1.105    3.53     95.9  +82.3j
lna_stage1     0.80       0.16 V    22.82    1.106    3.54     95.7  +82.0j
lna_stage1     1.00       0.05 V    25.30    0.979    3.52     94.8  +77.1j
lna_stage1     1.00       0.10 V    25.31    0.979    3.53     94.6  +76.9j
lna_stage1     1.00       0.16 V    25.32    0.981    3.54     94.3  +76.6j
lna_stage1     1.20       0.05 V    25.69    0.907    3.55     93.1  +72.5j
lna_stage1     1.20       0.10 V    25.69    0.908    3.56     92.8  +72.3j
lna_stage1     1.20       0.16 V    25.69    0.910    3.57     92.5  +72.0j
lna_stage1     1.40       0.05 V    25.98    0.865    3.60     91.0  +68.4j
lna_stage1     1.40       0.10 V    25.98    0.866    3.61     90.8  +68.1j
lna_stage1     1.40       0.16 V    25.97    0.870    3.62     90.4  +67.8j
lna_stage      0.80       0.05 V    22.78    1.106    3.50     77.1  +66.0j
lna_stage      0.80       0.10 V    22.80    1.106    3.50     76.9  +65.8j
lna_stage      0.80       0.16 V    22.80    1.108    3.51     76.7  +65.6j
lna_stage      1.00       0.05 V    25.30    0.985    3.50     76.0  +61.7j
lna_stage      1.00       0.10 V    25.31    0.985    3.51     75.9  +61.5j
lna_stage      1.00       0.16 V    25.32    0.987    3.52     75.6  +61.3j
lna_stage      1.20       0.05 V    25.69    0.915    3.53     74.6  +58.0j
lna_stage      1.20       0.10 V    25.69    0.916    3.54     74.4  +57.8j
lna_stage      1.20       0.16 V    25.69    0.918    3.55     74.1  +57.5j
lna_stage      1.40       0.05 V    25.98    0.875    3.58     73.0  +54.7j
lna_stage      1.40       0.10 V    25.98    0.876    3.59     72.7  +54.5j
lna_stage      1.40       0.16 V    25.97    0.880    3.61     72.4  +54.2j
```

## The fit of the four networks (the design review's R12 and R14)

`make tune` (tune/fit.py, 3000 evaluations from each of 6 starts, seed 1), 2026-12-22, after the damped CB-base
decoupling (RDD) went into the stage cells; the same command before that change printed the same figures (the
differential mode does not see VC). The chain (spice/ridgeband_lna.spice) carries the "best" values below.

How it works (tune/lumped.py, tune/chain.py, tune/fit.py):
- Stages: per-stage runs (tune.stages, 20 to 300 GHz in 2 GHz steps) at the four corners with the bias that the IP
  runs: 1.0 mA an instance at 27 C times T/300.15 K (the PTAT reference), VCAS 60 mV under VCC; at fast_cold also
  at 0.695 and 1.305 of it (codes 0 and 31, which the search can visit).
- Networks: the SPICE cells as written (balun_in, xfmr, balun_out), read line by line (R, L, C, K; any other element
  stops the reader) and solved by nodal analysis, each with its own gnd_return in series with its VSS, as the chain
  has them. Parameters lp, ls (20-250 pH; secondaries from 15 pH) and k (0.60-0.85, the stated range of stacked
  top-metal windings).
- Chain: chain matrices with noise correlation (passive: 2 k T (Z + Z^H); stage: its admittance noise correlation
  from ngspice's sp noise), the noise figure at a 290 K source.
- Objective: -G(140 GHz, slow_hot) plus squared penalties: S11 over -11 dB (130-150 GHz), 3-dB bandwidth under
  27 GHz and gain under 17.5 dB at any corner; least mu from 100 to 200 GHz under 1.12 at fast_cold (three
  currents); least mu from 20 to 300 GHz under 1.04 anywhere; NF over 9.5 dB at slow_hot. Nelder-Mead within the
  bounds, limited by the evaluation count; start 0 is the first cut's networks, the others fixed-seed
  perturbations of it.

What it shows:
- The best start gives 18.35 dB at slow_hot (the kit's limit with three stages is about 18 dB at 1 dB a network:
  the review's estimate), NF 9.66 dB there, S11 under -11.8 dB and bandwidth over 26 GHz at every corner, and at
  fast_cold a least in-band mu of 1.116-1.120 (the 1.12 penalty binds). xfmr23's secondary sits on its 15 pH
  bound, and two k on or near their bounds (0.848, 0.602): the fit would go further if the windings allowed it.
- Starts 3 and 4 end with the penalties unmet (cost 38.8 and 777): their starting networks were unstable or far
  off, and Nelder-Mead does not leave such a basin within the count.
- Check against the benches (hand runs, before the bias was changed to the fit's: no PTAT, VCAS 0.17 V under VCC):
  the chain cascade with those stage runs gave 17.14 dB, 46.0 GHz and S11 -18.06 dB at slow_hot and 46.50 dB at
  fast_cold; the sp bench gave 16.98 dB, 46.2 GHz, -18.11 dB and 46.49 dB; the noise bench 9.81 dB at slow_hot
  against the cascade's 9.79 dB. The cascade sees the differential mode only: the common-mode oscillation that
  the first fit's networks showed at fast_cold (design notes, "Common-mode stability") is judged by the sp and
  cmstab benches, not here.

```
# tune.fit: 6 starts, 3000 evaluations each (Nelder-Mead), seed 1
## first cut
  balun_in  lp =   60.6 pH  ls =   77.2 pH  k = 0.700
  xfmr12    lp =   89.9 pH  ls =   24.6 pH  k = 0.700
  xfmr23    lp =   75.5 pH  ls =   37.2 pH  k = 0.700
  balun_out lp =   93.7 pH  ls =   25.8 pH  k = 0.700
  tt        cal  gain  31.94 dB  bw   27.3 GHz  S11 -11.15 dB  NF  7.76 dB  mu(100-200) 1.055  mu(20-300) 1.047
  slow_hot  cal  gain  16.44 dB  bw   37.3 GHz  S11  -8.62 dB  NF 10.98 dB  mu(100-200) 1.073  mu(20-300) 1.047
  slow_cold cal  gain  23.86 dB  bw   30.6 GHz  S11 -10.17 dB  NF  8.76 dB  mu(100-200) 1.064  mu(20-300) 1.047
  fast_cold cal  gain  43.13 dB  bw   22.8 GHz  S11  -9.27 dB  NF  6.08 dB  mu(100-200) 1.050  mu(20-300) 1.047
  fast_cold c0   gain  38.37 dB  bw   24.6 GHz  S11  -7.50 dB  NF  6.33 dB  mu(100-200) 1.051  mu(20-300) 1.047
  fast_cold c31  gain  45.44 dB  bw   22.7 GHz  S11 -11.04 dB  NF  5.98 dB  mu(100-200) 1.047  mu(20-300) 1.047
# start 0: cost -18.1804 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 0
  balun_in  lp =   61.4 pH  ls =   95.8 pH  k = 0.848
  xfmr12    lp =  118.8 pH  ls =   39.0 pH  k = 0.602
  xfmr23    lp =   88.4 pH  ls =   15.0 pH  k = 0.780
  balun_out lp =  169.2 pH  ls =   51.0 pH  k = 0.783
  tt        cal  gain  34.25 dB  bw   33.8 GHz  S11 -22.98 dB  NF  6.32 dB  mu(100-200) 1.166  mu(20-300) 1.090
  slow_hot  cal  gain  18.35 dB  bw   47.8 GHz  S11 -17.19 dB  NF  9.66 dB  mu(100-200) 1.302  mu(20-300) 1.092
  slow_cold cal  gain  25.39 dB  bw   39.8 GHz  S11 -24.52 dB  NF  7.32 dB  mu(100-200) 1.243  mu(20-300) 1.092
  fast_cold cal  gain  45.77 dB  bw   27.0 GHz  S11 -13.73 dB  NF  4.70 dB  mu(100-200) 1.117  mu(20-300) 1.088
  fast_cold c0   gain  41.31 dB  bw   26.0 GHz  S11 -11.87 dB  NF  4.85 dB  mu(100-200) 1.120  mu(20-300) 1.088
  fast_cold c31  gain  48.14 dB  bw   27.9 GHz  S11 -15.02 dB  NF  4.67 dB  mu(100-200) 1.116  mu(20-300) 1.088
# start 1: cost -17.6699 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 1
  balun_in  lp =   58.1 pH  ls =   94.0 pH  k = 0.850
  xfmr12    lp =  115.1 pH  ls =   37.0 pH  k = 0.613
  xfmr23    lp =   98.1 pH  ls =   27.2 pH  k = 0.636
  balun_out lp =  174.1 pH  ls =   40.6 pH  k = 0.840
  tt        cal  gain  33.81 dB  bw   38.2 GHz  S11 -21.57 dB  NF  6.30 dB  mu(100-200) 1.180  mu(20-300) 1.074
  slow_hot  cal  gain  17.76 dB  bw   53.3 GHz  S11 -16.49 dB  NF  9.60 dB  mu(100-200) 1.380  mu(20-300) 1.074
  slow_cold cal  gain  24.81 dB  bw   44.9 GHz  S11 -22.70 dB  NF  7.28 dB  mu(100-200) 1.285  mu(20-300) 1.074
  fast_cold cal  gain  46.69 dB  bw   27.3 GHz  S11 -13.99 dB  NF  4.69 dB  mu(100-200) 1.120  mu(20-300) 1.074
  fast_cold c0   gain  43.20 dB  bw   24.0 GHz  S11 -12.00 dB  NF  4.83 dB  mu(100-200) 1.125  mu(20-300) 1.074
  fast_cold c31  gain  48.39 dB  bw   29.9 GHz  S11 -15.33 dB  NF  4.66 dB  mu(100-200) 1.116  mu(20-300) 1.074
# start 2: cost -18.1305 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 2
  balun_in  lp =   59.0 pH  ls =   94.7 pH  k = 0.844
  xfmr12    lp =  119.0 pH  ls =   38.3 pH  k = 0.603
  xfmr23    lp =   88.9 pH  ls =   15.0 pH  k = 0.755
  balun_out lp =  168.4 pH  ls =   50.1 pH  k = 0.796
  tt        cal  gain  34.20 dB  bw   33.5 GHz  S11 -21.69 dB  NF  6.32 dB  mu(100-200) 1.166  mu(20-300) 1.089
  slow_hot  cal  gain  18.32 dB  bw   47.3 GHz  S11 -16.14 dB  NF  9.67 dB  mu(100-200) 1.301  mu(20-300) 1.090
  slow_cold cal  gain  25.35 dB  bw   39.4 GHz  S11 -22.13 dB  NF  7.33 dB  mu(100-200) 1.243  mu(20-300) 1.090
  fast_cold cal  gain  45.62 dB  bw   27.0 GHz  S11 -14.41 dB  NF  4.70 dB  mu(100-200) 1.117  mu(20-300) 1.087
  fast_cold c0   gain  41.15 dB  bw   26.0 GHz  S11 -12.42 dB  NF  4.84 dB  mu(100-200) 1.120  mu(20-300) 1.087
  fast_cold c31  gain  48.02 dB  bw   27.9 GHz  S11 -15.71 dB  NF  4.67 dB  mu(100-200) 1.116  mu(20-300) 1.087
# start 3: cost 38.7976 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 3
  balun_in  lp =   56.5 pH  ls =   85.2 pH  k = 0.850
  xfmr12    lp =  249.9 pH  ls =  116.4 pH  k = 0.850
  xfmr23    lp =   81.2 pH  ls =   20.2 pH  k = 0.799
  balun_out lp =  134.9 pH  ls =   46.2 pH  k = 0.733
  tt        cal  gain  29.07 dB  bw   34.4 GHz  S11 -16.68 dB  NF  7.05 dB  mu(100-200) 1.107  mu(20-300) 1.082
  slow_hot  cal  gain  14.90 dB  bw   78.0 GHz  S11 -16.92 dB  NF 11.04 dB  mu(100-200) 1.168  mu(20-300) 1.083
  slow_cold cal  gain  21.23 dB  bw   47.6 GHz  S11 -16.57 dB  NF  8.40 dB  mu(100-200) 1.141  mu(20-300) 1.083
  fast_cold cal  gain  38.66 dB  bw   25.8 GHz  S11 -12.21 dB  NF  5.12 dB  mu(100-200) 1.087  mu(20-300) 1.080
  fast_cold c0   gain  33.63 dB  bw   27.5 GHz  S11 -10.23 dB  NF  5.41 dB  mu(100-200) 1.088  mu(20-300) 1.081
  fast_cold c31  gain  41.43 dB  bw   25.3 GHz  S11 -14.00 dB  NF  5.03 dB  mu(100-200) 1.085  mu(20-300) 1.080
# start 4: cost 776.5777 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 4
  balun_in  lp =   57.2 pH  ls =   76.0 pH  k = 0.600
  xfmr12    lp =  108.0 pH  ls =   42.5 pH  k = 0.600
  xfmr23    lp =   85.3 pH  ls =   15.0 pH  k = 0.850
  balun_out lp =  249.6 pH  ls =  249.8 pH  k = 0.850
  tt        cal  gain  30.41 dB  bw   31.9 GHz  S11  -7.28 dB  NF  8.54 dB  mu(100-200) 1.069  mu(20-300) 1.053
  slow_hot  cal  gain  14.72 dB  bw   45.9 GHz  S11  -5.40 dB  NF 11.78 dB  mu(100-200) 1.121  mu(20-300) 1.066
  slow_cold cal  gain  21.96 dB  bw   36.9 GHz  S11  -6.39 dB  NF  9.52 dB  mu(100-200) 1.100  mu(20-300) 1.063
  fast_cold cal  gain  41.61 dB  bw   26.5 GHz  S11  -9.24 dB  NF  6.84 dB  mu(100-200) 1.047  mu(20-300) 1.043
  fast_cold c0   gain  37.21 dB  bw   25.6 GHz  S11  -7.58 dB  NF  7.01 dB  mu(100-200) 1.049  mu(20-300) 1.044
  fast_cold c31  gain  43.89 dB  bw   27.6 GHz  S11  -9.00 dB  NF  6.78 dB  mu(100-200) 1.047  mu(20-300) 1.043
# start 5: cost -6.7684 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 5
  balun_in  lp =   56.1 pH  ls =   86.6 pH  k = 0.823
  xfmr12    lp =  119.0 pH  ls =   27.2 pH  k = 0.818
  xfmr23    lp =   88.7 pH  ls =   15.6 pH  k = 0.769
  balun_out lp =  160.9 pH  ls =   19.5 pH  k = 0.839
  tt        cal  gain  33.49 dB  bw   35.1 GHz  S11 -22.28 dB  NF  6.54 dB  mu(100-200) 1.134  mu(20-300) 1.036
  slow_hot  cal  gain  16.91 dB  bw   48.8 GHz  S11 -14.92 dB  NF  9.88 dB  mu(100-200) 1.229  mu(20-300) 1.036
  slow_cold cal  gain  24.07 dB  bw   41.5 GHz  S11 -17.68 dB  NF  7.56 dB  mu(100-200) 1.213  mu(20-300) 1.036
  fast_cold cal  gain  46.39 dB  bw   26.1 GHz  S11 -15.57 dB  NF  4.92 dB  mu(100-200) 1.086  mu(20-300) 1.036
  fast_cold c0   gain  41.99 dB  bw   24.9 GHz  S11 -12.45 dB  NF  5.07 dB  mu(100-200) 1.088  mu(20-300) 1.036
  fast_cold c31  gain  48.70 dB  bw   27.2 GHz  S11 -18.28 dB  NF  4.88 dB  mu(100-200) 1.085  mu(20-300) 1.036
## best
  balun_in  lp =   61.4 pH  ls =   95.8 pH  k = 0.848
  xfmr12    lp =  118.8 pH  ls =   39.0 pH  k = 0.602
  xfmr23    lp =   88.4 pH  ls =   15.0 pH  k = 0.780
  balun_out lp =  169.2 pH  ls =   51.0 pH  k = 0.783
  tt        cal  gain  34.25 dB  bw   33.8 GHz  S11 -22.98 dB  NF  6.32 dB  mu(100-200) 1.166  mu(20-300) 1.090
  slow_hot  cal  gain  18.35 dB  bw   47.8 GHz  S11 -17.19 dB  NF  9.66 dB  mu(100-200) 1.302  mu(20-300) 1.092
  slow_cold cal  gain  25.39 dB  bw   39.8 GHz  S11 -24.52 dB  NF  7.32 dB  mu(100-200) 1.243  mu(20-300) 1.092
  fast_cold cal  gain  45.77 dB  bw   27.0 GHz  S11 -13.73 dB  NF  4.70 dB  mu(100-200) 1.117  mu(20-300) 1.088
  fast_cold c0   gain  41.31 dB  bw   26.0 GHz  S11 -11.87 dB  NF  4.85 dB  mu(100-200) 1.120  mu(20-300) 1.088
  fast_cold c31  gain  48.14 dB  bw   27.9 GHz  S11 -15.02 dB  NF  4.67 dB  mu(100-200) 1.116  mu(20-300) 1.088
```

## The fit with stage 1 drawn

The same fit with stage 1 as signoff extracts its layout (`RIDGEBAND_EXTRACTED=lna_stage1 python3 -m tune.fit
--evals 3000 --starts 6 --start chain`, which `make tune-drawn` runs after `signoff extract`), 2026-12-23, started
from the chain's networks of the fit above. The chain carries its "best" values since the drawn blocks went into
the chain's configuration.

What it shows:
- With the schematic fit's networks, the drawn stage 1 cost the chain 1.5 dB at slow_hot (sp bench, hand run:
  16.56 dB against 18.05 dB; NF 10.37 against 9.70 dB) although the stage alone keeps its gain (stage1 bench:
  9.28 dB at slow_hot against 8.82 dB in the per-stage tables): its ports' capacitances moved the networks' match.
  Refitted, the cascade gives 17.95 dB and NF 9.80 dB at slow_hot.
- The new networks moved the common mode: cmstab at fast_cold fell to -2.35 (stage 2's pair and stage-1 bases to
  stage-3 collectors, code 31, ~202 GHz, hand run) with RDD at 12.6 Ohm; RDD doubled in length (w 20 um, l 1.4 um,
  ~22 Ohm) gives 1.09 (scratch copy, then the bench). The cascade sees the differential mode only.
- Benches with the drawn blocks extracted (hand runs, 2026-12-23): sp slow_hot 17.66 dB, bandwidth 47.2 GHz,
  S11 -16.40 dB; sp fast_cold 44.98 dB, mu_min 1.088, mu_band_min 1.117; noise slow_hot 9.85 dB; cmstab 1.090 at tt
  and fast_cold.

```
# tune.fit: 6 starts, 3000 evaluations each (Nelder-Mead), seed 1; stage netlists build/extracted/lna_stage1.spice, build/xschem/lna_stage.spice
## start values
  balun_in  lp =   61.4 pH  ls =   95.8 pH  k = 0.848
  xfmr12    lp =  118.8 pH  ls =   39.0 pH  k = 0.602
  xfmr23    lp =   88.4 pH  ls =   15.0 pH  k = 0.780
  balun_out lp =  169.2 pH  ls =   51.0 pH  k = 0.783
  tt        cal  gain  32.02 dB  bw   41.8 GHz  S11 -17.26 dB  NF  6.49 dB  mu(100-200) 1.166  mu(20-300) 1.090
  slow_hot  cal  gain  16.85 dB  bw   53.2 GHz  S11 -17.55 dB  NF 10.32 dB  mu(100-200) 1.302  mu(20-300) 1.092
  slow_cold cal  gain  23.42 dB  bw   46.6 GHz  S11 -20.67 dB  NF  7.75 dB  mu(100-200) 1.243  mu(20-300) 1.092
  fast_cold cal  gain  42.41 dB  bw   38.4 GHz  S11 -13.79 dB  NF  4.65 dB  mu(100-200) 1.117  mu(20-300) 1.088
  fast_cold c0   gain  37.47 dB  bw   38.4 GHz  S11 -14.71 dB  NF  4.85 dB  mu(100-200) 1.120  mu(20-300) 1.088
  fast_cold c31  gain  45.15 dB  bw   38.4 GHz  S11 -12.97 dB  NF  4.60 dB  mu(100-200) 1.116  mu(20-300) 1.088
# start 0: cost -17.4454 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 0
  balun_in  lp =   54.7 pH  ls =   88.7 pH  k = 0.850
  xfmr12    lp =   97.0 pH  ls =   36.7 pH  k = 0.604
  xfmr23    lp =   86.5 pH  ls =   15.0 pH  k = 0.806
  balun_out lp =  168.6 pH  ls =   49.1 pH  k = 0.802
  tt        cal  gain  33.55 dB  bw   33.2 GHz  S11 -16.88 dB  NF  6.31 dB  mu(100-200) 1.167  mu(20-300) 1.088
  slow_hot  cal  gain  17.94 dB  bw   46.5 GHz  S11 -16.27 dB  NF  9.80 dB  mu(100-200) 1.306  mu(20-300) 1.089
  slow_cold cal  gain  24.87 dB  bw   38.8 GHz  S11 -19.56 dB  NF  7.38 dB  mu(100-200) 1.246  mu(20-300) 1.089
  fast_cold cal  gain  44.85 dB  bw   26.9 GHz  S11 -13.80 dB  NF  4.61 dB  mu(100-200) 1.118  mu(20-300) 1.086
  fast_cold c0   gain  40.37 dB  bw   26.0 GHz  S11 -12.89 dB  NF  4.78 dB  mu(100-200) 1.121  mu(20-300) 1.086
  fast_cold c31  gain  47.24 dB  bw   27.9 GHz  S11 -12.88 dB  NF  4.57 dB  mu(100-200) 1.117  mu(20-300) 1.086
# start 1: cost -17.1863 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 1
  balun_in  lp =   56.3 pH  ls =   91.8 pH  k = 0.844
  xfmr12    lp =   97.1 pH  ls =   38.5 pH  k = 0.600
  xfmr23    lp =   87.1 pH  ls =   15.8 pH  k = 0.836
  balun_out lp =  185.3 pH  ls =   68.3 pH  k = 0.747
  tt        cal  gain  33.44 dB  bw   34.7 GHz  S11 -16.17 dB  NF  6.30 dB  mu(100-200) 1.171  mu(20-300) 1.108
  slow_hot  cal  gain  17.67 dB  bw   49.1 GHz  S11 -15.68 dB  NF  9.81 dB  mu(100-200) 1.318  mu(20-300) 1.114
  slow_cold cal  gain  24.66 dB  bw   40.8 GHz  S11 -18.52 dB  NF  7.37 dB  mu(100-200) 1.254  mu(20-300) 1.113
  fast_cold cal  gain  45.16 dB  bw   27.0 GHz  S11 -13.50 dB  NF  4.59 dB  mu(100-200) 1.119  mu(20-300) 1.100
  fast_cold c0   gain  40.83 dB  bw   25.7 GHz  S11 -13.52 dB  NF  4.75 dB  mu(100-200) 1.122  mu(20-300) 1.101
  fast_cold c31  gain  47.41 dB  bw   28.2 GHz  S11 -12.53 dB  NF  4.56 dB  mu(100-200) 1.117  mu(20-300) 1.100
# start 2: cost -17.4551 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 2
  balun_in  lp =   54.8 pH  ls =   88.5 pH  k = 0.850
  xfmr12    lp =   97.1 pH  ls =   37.1 pH  k = 0.600
  xfmr23    lp =   86.5 pH  ls =   15.0 pH  k = 0.813
  balun_out lp =  169.5 pH  ls =   50.6 pH  k = 0.791
  tt        cal  gain  33.60 dB  bw   33.4 GHz  S11 -17.02 dB  NF  6.32 dB  mu(100-200) 1.167  mu(20-300) 1.090
  slow_hot  cal  gain  17.95 dB  bw   46.7 GHz  S11 -16.37 dB  NF  9.80 dB  mu(100-200) 1.305  mu(20-300) 1.091
  slow_cold cal  gain  24.89 dB  bw   38.9 GHz  S11 -19.75 dB  NF  7.39 dB  mu(100-200) 1.245  mu(20-300) 1.091
  fast_cold cal  gain  44.94 dB  bw   27.0 GHz  S11 -13.87 dB  NF  4.62 dB  mu(100-200) 1.118  mu(20-300) 1.088
  fast_cold c0   gain  40.47 dB  bw   26.0 GHz  S11 -12.91 dB  NF  4.79 dB  mu(100-200) 1.121  mu(20-300) 1.088
  fast_cold c31  gain  47.32 dB  bw   27.9 GHz  S11 -12.95 dB  NF  4.58 dB  mu(100-200) 1.116  mu(20-300) 1.088
# start 3: cost -16.9854 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 3
  balun_in  lp =   51.3 pH  ls =   80.5 pH  k = 0.850
  xfmr12    lp =   98.4 pH  ls =   40.2 pH  k = 0.611
  xfmr23    lp =   94.3 pH  ls =   16.4 pH  k = 0.770
  balun_out lp =  169.5 pH  ls =   50.1 pH  k = 0.752
  tt        cal  gain  33.71 dB  bw   35.4 GHz  S11 -20.19 dB  NF  6.43 dB  mu(100-200) 1.164  mu(20-300) 1.089
  slow_hot  cal  gain  17.77 dB  bw   49.0 GHz  S11 -17.39 dB  NF  9.87 dB  mu(100-200) 1.307  mu(20-300) 1.090
  slow_cold cal  gain  24.72 dB  bw   41.5 GHz  S11 -23.44 dB  NF  7.49 dB  mu(100-200) 1.243  mu(20-300) 1.090
  fast_cold cal  gain  45.92 dB  bw   27.0 GHz  S11 -15.19 dB  NF  4.74 dB  mu(100-200) 1.116  mu(20-300) 1.087
  fast_cold c0   gain  41.74 dB  bw   25.3 GHz  S11 -13.21 dB  NF  4.93 dB  mu(100-200) 1.119  mu(20-300) 1.087
  fast_cold c31  gain  48.06 dB  bw   28.5 GHz  S11 -14.47 dB  NF  4.69 dB  mu(100-200) 1.114  mu(20-300) 1.087
# start 4: cost -17.2568 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 4
  balun_in  lp =   54.7 pH  ls =   88.8 pH  k = 0.850
  xfmr12    lp =   96.6 pH  ls =   34.0 pH  k = 0.649
  xfmr23    lp =   86.0 pH  ls =   15.2 pH  k = 0.802
  balun_out lp =  169.1 pH  ls =   50.0 pH  k = 0.797
  tt        cal  gain  33.39 dB  bw   33.4 GHz  S11 -17.00 dB  NF  6.32 dB  mu(100-200) 1.167  mu(20-300) 1.089
  slow_hot  cal  gain  17.79 dB  bw   46.9 GHz  S11 -16.36 dB  NF  9.81 dB  mu(100-200) 1.305  mu(20-300) 1.090
  slow_cold cal  gain  24.71 dB  bw   39.1 GHz  S11 -19.68 dB  NF  7.39 dB  mu(100-200) 1.245  mu(20-300) 1.090
  fast_cold cal  gain  44.73 dB  bw   26.9 GHz  S11 -13.79 dB  NF  4.61 dB  mu(100-200) 1.118  mu(20-300) 1.087
  fast_cold c0   gain  40.24 dB  bw   25.9 GHz  S11 -12.93 dB  NF  4.78 dB  mu(100-200) 1.121  mu(20-300) 1.087
  fast_cold c31  gain  47.12 dB  bw   27.9 GHz  S11 -12.99 dB  NF  4.57 dB  mu(100-200) 1.116  mu(20-300) 1.087
# start 5: cost -17.0494 after 3000 evaluations (Maximum number of function evaluations has been exceeded.)
## start 5
  balun_in  lp =   56.2 pH  ls =   89.2 pH  k = 0.844
  xfmr12    lp =   96.7 pH  ls =   37.5 pH  k = 0.601
  xfmr23    lp =   93.0 pH  ls =   23.0 pH  k = 0.707
  balun_out lp =  170.9 pH  ls =   39.0 pH  k = 0.838
  tt        cal  gain  33.39 dB  bw   36.9 GHz  S11 -17.34 dB  NF  6.33 dB  mu(100-200) 1.178  mu(20-300) 1.071
  slow_hot  cal  gain  17.51 dB  bw   51.3 GHz  S11 -16.44 dB  NF  9.79 dB  mu(100-200) 1.362  mu(20-300) 1.071
  slow_cold cal  gain  24.50 dB  bw   43.2 GHz  S11 -20.06 dB  NF  7.38 dB  mu(100-200) 1.277  mu(20-300) 1.071
  fast_cold cal  gain  45.97 dB  bw   26.9 GHz  S11 -14.11 dB  NF  4.63 dB  mu(100-200) 1.119  mu(20-300) 1.071
  fast_cold c0   gain  42.20 dB  bw   24.3 GHz  S11 -13.17 dB  NF  4.80 dB  mu(100-200) 1.124  mu(20-300) 1.071
  fast_cold c31  gain  47.82 dB  bw   29.1 GHz  S11 -13.13 dB  NF  4.60 dB  mu(100-200) 1.116  mu(20-300) 1.071
## best
  balun_in  lp =   54.8 pH  ls =   88.5 pH  k = 0.850
  xfmr12    lp =   97.1 pH  ls =   37.1 pH  k = 0.600
  xfmr23    lp =   86.5 pH  ls =   15.0 pH  k = 0.813
  balun_out lp =  169.5 pH  ls =   50.6 pH  k = 0.791
  tt        cal  gain  33.60 dB  bw   33.4 GHz  S11 -17.02 dB  NF  6.32 dB  mu(100-200) 1.167  mu(20-300) 1.090
  slow_hot  cal  gain  17.95 dB  bw   46.7 GHz  S11 -16.37 dB  NF  9.80 dB  mu(100-200) 1.305  mu(20-300) 1.091
  slow_cold cal  gain  24.89 dB  bw   38.9 GHz  S11 -19.75 dB  NF  7.39 dB  mu(100-200) 1.245  mu(20-300) 1.091
  fast_cold cal  gain  44.94 dB  bw   27.0 GHz  S11 -13.87 dB  NF  4.62 dB  mu(100-200) 1.118  mu(20-300) 1.088
  fast_cold c0   gain  40.47 dB  bw   26.0 GHz  S11 -12.91 dB  NF  4.79 dB  mu(100-200) 1.121  mu(20-300) 1.088
  fast_cold c31  gain  47.32 dB  bw   27.9 GHz  S11 -12.95 dB  NF  4.58 dB  mu(100-200) 1.116  mu(20-300) 1.088
```

## The fit for the band, both stage cores drawn

`make tune-drawn TUNE_EVALS=5000 TUNE_STARTS=10 TUNE_JOBS=5 TUNE_FLAGS=--apply` (tune/fit.py with the band's
priorities: the locked rows with margin, 140 GHz inside a band of at least 24 GHz about the peak, the peak within
136-144 GHz at tt and slow_hot, the least gain from 130 to 150 GHz at slow_hot raised, then a 0.5 pH shared return),
2026-12-23, both stage cores as extracted from the mirrored floor plan, started from the networks of a development
fit on an earlier drawing. Its best start is the chain's networks now. Failures: starts 3 and 8 (cost 291 and 322)
end in a corner of the bounds; the fast_cold mu goal (1.12 in the cost) is traded for the bandwidth there; xfmr23's
ls sits on its lower bound (15 pH).

The chain with these networks (sp and noise benches, hand runs, build/v, nominal): gain at 140 GHz 30.26 (tt), 15.80
(slow_hot), 22.50 (slow_cold), 39.80 dB (fast_cold); bandwidth about the peak 23.5, 27.2, 24.6, 23.2 GHz; peak at
139, 137, 137, 145 GHz; least gain 130-150 GHz 28.0, 12.6, 19.5, 35.8 dB; S11 worst -16.7, -18.8, -20.8, -11.5 dB;
NF 10.18 dB at slow_hot. The first chain run found fast_cold mu_min 0.58 at 199 GHz (code 31), which the
differential cascade does not see: stage 1's common mode ringing with its base tap's undamped 0.218 pF decoupling
(cmstab: stage 1's pair 1.056 at 204 GHz). With that cap 4 x 4, 6 x 6 or 8 x 8 um the same run reads 1.0719; 6 x 6
um was taken (spice/bb_feed.spice). The straps' resistance, which signoff does not extract, costs about 0.7 dB of
gain and 0.2 dB of NF at slow_hot by the cascade (docs/design-notes.md, Drawn core: lna_stage1).

Per-stage MAG at 130, 140 and 150 GHz, slow_hot, 1.0 mA an instance (the band's bound): schematic 10.27, 8.78, 7.41
dB; lna_stage1 extracted 9.87 dB at 140 GHz (helper's stage check).

```
# tune.fit: 10 starts, 5000 evaluations each (Nelder-Mead), seed 1; stage netlists build/extracted/lna_stage1.spice, build/extracted/lna_stage.spice
## start values (chain)
  balun_in  lp =   49.6 pH  ls =   69.8 pH  k = 0.847
  xfmr12    lp =   62.1 pH  ls =   16.4 pH  k = 0.601
  xfmr23    lp =   62.8 pH  ls =   17.7 pH  k = 0.759
  balun_out lp =   64.2 pH  ls =   22.9 pH  k = 0.600
  tt        cal  gain  31.25 dB  bw  23.4 GHz  peak 138.0 GHz  least 130-150  27.06 (130-145  29.94) dB  S11 -14.69 dB  NF  6.54 dB  mu(100-200) 1.045  mu(20-300) 1.042  mu(shared 0.5 pH) 0.872
  slow_hot  cal  gain  17.03 dB  bw  24.5 GHz  peak 134.0 GHz  least 130-150  11.79 (130-145  15.00) dB  S11 -17.78 dB  NF 10.05 dB  mu(100-200) 1.054  mu(20-300) 1.042  mu(shared 0.5 pH) 1.041
  slow_cold cal  gain  23.43 dB  bw  23.3 GHz  peak 136.0 GHz  least 130-150  18.28 (130-145  21.55) dB  S11 -18.44 dB  NF  7.63 dB  mu(100-200) 1.050  mu(20-300) 1.042  mu(shared 0.5 pH) 1.038
  fast_cold cal  gain  41.07 dB  bw  22.4 GHz  peak 134.0 GHz  least 130-150  38.23 (130-145  40.34) dB  S11 -10.11 dB  NF  4.81 dB  mu(100-200) 1.035  mu(20-300) 1.035  mu(shared 0.5 pH) -0.258
  fast_cold c0   gain  36.36 dB  bw  22.2 GHz  peak 142.0 GHz  least 130-150  34.13 (130-145  34.94) dB  S11  -9.89 dB  NF  5.10 dB  mu(100-200) 1.040  mu(20-300) 1.040  mu(shared 0.5 pH) 0.410
  fast_cold c31  gain  43.58 dB  bw  22.3 GHz  peak 132.0 GHz  least 130-150  40.39 (130-145  42.81) dB  S11  -9.98 dB  NF  4.72 dB  mu(100-200) 1.032  mu(20-300) 1.032  mu(shared 0.5 pH) -0.501
# start 0: cost 25.7529 after 3134 evaluations (Optimization terminated successfully.)
  balun_in  lp =   41.9 pH  ls =   62.4 pH  k = 0.850
  xfmr12    lp =   62.7 pH  ls =   15.2 pH  k = 0.603
  xfmr23    lp =   64.7 pH  ls =   26.9 pH  k = 0.600
  balun_out lp =   64.4 pH  ls =   37.1 pH  k = 0.602
  tt        cal  gain  30.28 dB  bw  25.5 GHz  peak 140.0 GHz  least 130-150  26.87 (130-145  29.04) dB  S11 -16.06 dB  NF  6.62 dB  mu(100-200) 1.061  mu(20-300) 1.061  mu(shared 0.5 pH) 1.011
  slow_hot  cal  gain  16.47 dB  bw  27.2 GHz  peak 136.0 GHz  least 130-150  12.19 (130-145  14.82) dB  S11 -16.89 dB  NF 10.10 dB  mu(100-200) 1.075  mu(20-300) 1.066  mu(shared 0.5 pH) 1.060
  slow_cold cal  gain  22.70 dB  bw  26.0 GHz  peak 136.0 GHz  least 130-150  18.47 (130-145  21.17) dB  S11 -19.61 dB  NF  7.70 dB  mu(100-200) 1.069  mu(20-300) 1.066  mu(shared 0.5 pH) 1.050
  fast_cold cal  gain  39.46 dB  bw  23.9 GHz  peak 144.0 GHz  least 130-150  37.65 (130-145  37.66) dB  S11 -10.98 dB  NF  4.90 dB  mu(100-200) 1.040  mu(20-300) 1.040  mu(shared 0.5 pH) 0.020
  fast_cold c0   gain  34.56 dB  bw  23.4 GHz  peak 144.0 GHz  least 130-150  32.83 (130-145  32.83) dB  S11 -10.08 dB  NF  5.19 dB  mu(100-200) 1.044  mu(20-300) 1.044  mu(shared 0.5 pH) 0.897
  fast_cold c31  gain  42.14 dB  bw  24.4 GHz  peak 142.0 GHz  least 130-150  39.88 (130-145  40.32) dB  S11 -10.65 dB  NF  4.81 dB  mu(100-200) 1.039  mu(20-300) 1.039  mu(shared 0.5 pH) -0.513
# start 1: cost 41.1025 after 5000 evaluations (Maximum number of function evaluations has been exceeded.)
  balun_in  lp =   41.6 pH  ls =   60.2 pH  k = 0.850
  xfmr12    lp =   65.3 pH  ls =   23.2 pH  k = 0.600
  xfmr23    lp =   93.4 pH  ls =   91.8 pH  k = 0.600
  balun_out lp =   65.0 pH  ls =   24.4 pH  k = 0.604
  tt        cal  gain  29.15 dB  bw  23.8 GHz  peak 138.0 GHz  least 130-150  26.73 (130-145  27.56) dB  S11 -19.04 dB  NF  6.55 dB  mu(100-200) 1.061  mu(20-300) 1.043  mu(shared 0.5 pH) 0.925
  slow_hot  cal  gain  15.84 dB  bw  24.8 GHz  peak 136.0 GHz  least 130-150  11.52 (130-145  14.17) dB  S11 -19.05 dB  NF 10.13 dB  mu(100-200) 1.072  mu(20-300) 1.044  mu(shared 0.5 pH) 1.024
  slow_cold cal  gain  21.94 dB  bw  23.1 GHz  peak 136.0 GHz  least 130-150  18.15 (130-145  20.55) dB  S11 -21.66 dB  NF  7.66 dB  mu(100-200) 1.067  mu(20-300) 1.044  mu(shared 0.5 pH) 1.002
  fast_cold cal  gain  38.15 dB  bw  24.6 GHz  peak 140.0 GHz  least 130-150  34.78 (130-145  34.78) dB  S11 -10.95 dB  NF  4.84 dB  mu(100-200) 1.055  mu(20-300) 1.041  mu(shared 0.5 pH) 0.401
  fast_cold c0   gain  33.96 dB  bw  22.3 GHz  peak 140.0 GHz  least 130-150  29.48 (130-145  29.48) dB  S11  -9.58 dB  NF  5.06 dB  mu(100-200) 1.054  mu(20-300) 1.041  mu(shared 0.5 pH) 0.720
  fast_cold c31  gain  40.36 dB  bw  26.2 GHz  peak 138.0 GHz  least 130-150  37.75 (130-145  37.75) dB  S11 -12.11 dB  NF  4.77 dB  mu(100-200) 1.055  mu(20-300) 1.041  mu(shared 0.5 pH) 0.183
# start 2: cost 4.6166 after 5000 evaluations (Maximum number of function evaluations has been exceeded.)
  balun_in  lp =   44.6 pH  ls =   65.7 pH  k = 0.850
  xfmr12    lp =   69.6 pH  ls =   24.2 pH  k = 0.601
  xfmr23    lp =   48.0 pH  ls =   15.0 pH  k = 0.611
  balun_out lp =   72.8 pH  ls =   47.9 pH  k = 0.600
  tt        cal  gain  30.56 dB  bw  24.1 GHz  peak 140.0 GHz  least 130-150  28.38 (130-145  28.88) dB  S11 -16.25 dB  NF  6.43 dB  mu(100-200) 1.076  mu(20-300) 1.076  mu(shared 0.5 pH) 1.051
  slow_hot  cal  gain  16.45 dB  bw  25.7 GHz  peak 136.0 GHz  least 130-150  13.05 (130-145  15.17) dB  S11 -18.04 dB  NF 10.14 dB  mu(100-200) 1.092  mu(20-300) 1.081  mu(shared 0.5 pH) 1.076
  slow_cold cal  gain  22.84 dB  bw  24.2 GHz  peak 136.0 GHz  least 130-150  19.73 (130-145  21.79) dB  S11 -19.93 dB  NF  7.61 dB  mu(100-200) 1.085  mu(20-300) 1.080  mu(shared 0.5 pH) 1.072
  fast_cold cal  gain  39.69 dB  bw  23.8 GHz  peak 146.0 GHz  least 130-150  36.64 (130-145  36.64) dB  S11 -11.61 dB  NF  4.67 dB  mu(100-200) 1.068  mu(20-300) 1.068  mu(shared 0.5 pH) -0.012
  fast_cold c0   gain  34.82 dB  bw  24.1 GHz  peak 148.0 GHz  least 130-150  31.12 (130-145  31.12) dB  S11 -10.64 dB  NF  4.88 dB  mu(100-200) 1.069  mu(20-300) 1.069  mu(shared 0.5 pH) 0.928
  fast_cold c31  gain  42.40 dB  bw  23.7 GHz  peak 146.0 GHz  least 130-150  39.70 (130-145  39.70) dB  S11 -12.16 dB  NF  4.62 dB  mu(100-200) 1.067  mu(20-300) 1.067  mu(shared 0.5 pH) -0.557
# start 3: cost 290.7631 after 5000 evaluations (Maximum number of function evaluations has been exceeded.)
  balun_in  lp =   23.0 pH  ls =   53.7 pH  k = 0.845
  xfmr12    lp =   65.8 pH  ls =   22.8 pH  k = 0.621
  xfmr23    lp =  103.9 pH  ls =  129.8 pH  k = 0.646
  balun_out lp =   64.1 pH  ls =   16.9 pH  k = 0.693
  tt        cal  gain  28.56 dB  bw  23.1 GHz  peak 138.0 GHz  least 130-150  25.81 (130-145  27.09) dB  S11 -11.32 dB  NF  7.05 dB  mu(100-200) 1.045  mu(20-300) 1.030  mu(shared 0.5 pH) 0.825
  slow_hot  cal  gain  14.90 dB  bw  23.8 GHz  peak 136.0 GHz  least 130-150  10.26 (130-145  13.11) dB  S11  -8.90 dB  NF 10.74 dB  mu(100-200) 1.055  mu(20-300) 1.031  mu(shared 0.5 pH) 1.005
  slow_cold cal  gain  21.21 dB  bw  22.4 GHz  peak 136.0 GHz  least 130-150  17.08 (130-145  19.72) dB  S11 -10.86 dB  NF  8.20 dB  mu(100-200) 1.051  mu(20-300) 1.030  mu(shared 0.5 pH) 0.984
  fast_cold cal  gain  37.80 dB  bw  23.8 GHz  peak 138.0 GHz  least 130-150  34.76 (130-145  34.76) dB  S11 -12.78 dB  NF  5.30 dB  mu(100-200) 1.040  mu(20-300) 1.029  mu(shared 0.5 pH) 0.270
  fast_cold c0   gain  33.71 dB  bw  21.9 GHz  peak 140.0 GHz  least 130-150  29.41 (130-145  29.41) dB  S11 -11.85 dB  NF  5.49 dB  mu(100-200) 1.040  mu(20-300) 1.029  mu(shared 0.5 pH) 0.608
  fast_cold c31  gain  39.94 dB  bw  25.2 GHz  peak 138.0 GHz  least 130-150  37.69 (130-145  37.69) dB  S11 -11.14 dB  NF  5.25 dB  mu(100-200) 1.041  mu(20-300) 1.029  mu(shared 0.5 pH) 0.040
# start 4: cost 31.6634 after 5000 evaluations (Maximum number of function evaluations has been exceeded.)
  balun_in  lp =   49.4 pH  ls =   66.6 pH  k = 0.767
  xfmr12    lp =   61.8 pH  ls =   15.8 pH  k = 0.600
  xfmr23    lp =   61.3 pH  ls =   24.8 pH  k = 0.669
  balun_out lp =   64.6 pH  ls =   32.4 pH  k = 0.600
  tt        cal  gain  30.49 dB  bw  24.9 GHz  peak 140.0 GHz  least 130-150  27.01 (130-145  29.45) dB  S11 -14.78 dB  NF  6.77 dB  mu(100-200) 1.057  mu(20-300) 1.057  mu(shared 0.5 pH) 1.014
  slow_hot  cal  gain  16.45 dB  bw  26.5 GHz  peak 136.0 GHz  least 130-150  12.13 (130-145  14.80) dB  S11 -13.41 dB  NF 10.30 dB  mu(100-200) 1.070  mu(20-300) 1.059  mu(shared 0.5 pH) 1.054
  slow_cold cal  gain  22.85 dB  bw  25.1 GHz  peak 136.0 GHz  least 130-150  18.56 (130-145  21.32) dB  S11 -15.90 dB  NF  7.86 dB  mu(100-200) 1.064  mu(20-300) 1.059  mu(shared 0.5 pH) 1.048
  fast_cold cal  gain  39.97 dB  bw  23.8 GHz  peak 144.0 GHz  least 130-150  37.99 (130-145  38.42) dB  S11 -12.53 dB  NF  5.02 dB  mu(100-200) 1.038  mu(20-300) 1.038  mu(shared 0.5 pH) -0.139
  fast_cold c0   gain  35.22 dB  bw  23.1 GHz  peak 144.0 GHz  least 130-150  33.52 (130-145  33.52) dB  S11 -11.96 dB  NF  5.29 dB  mu(100-200) 1.043  mu(20-300) 1.043  mu(shared 0.5 pH) 0.781
  fast_cold c31  gain  42.53 dB  bw  24.2 GHz  peak 142.0 GHz  least 130-150  40.10 (130-145  41.08) dB  S11 -11.55 dB  NF  4.94 dB  mu(100-200) 1.036  mu(20-300) 1.036  mu(shared 0.5 pH) -0.521
# start 5: cost 43.2275 after 4159 evaluations (Optimization terminated successfully.)
  balun_in  lp =   46.2 pH  ls =   64.2 pH  k = 0.830
  xfmr12    lp =   74.4 pH  ls =   25.1 pH  k = 0.603
  xfmr23    lp =   48.8 pH  ls =   20.2 pH  k = 0.600
  balun_out lp =   60.6 pH  ls =   21.6 pH  k = 0.609
  tt        cal  gain  30.34 dB  bw  24.2 GHz  peak 140.0 GHz  least 130-150  27.32 (130-145  28.97) dB  S11 -18.76 dB  NF  6.55 dB  mu(100-200) 1.043  mu(20-300) 1.040  mu(shared 0.5 pH) 0.864
  slow_hot  cal  gain  16.16 dB  bw  26.4 GHz  peak 136.0 GHz  least 130-150  12.66 (130-145  14.80) dB  S11 -18.82 dB  NF 10.28 dB  mu(100-200) 1.049  mu(20-300) 1.040  mu(shared 0.5 pH) 1.037
  slow_cold cal  gain  22.68 dB  bw  24.5 GHz  peak 136.0 GHz  least 130-150  19.10 (130-145  21.34) dB  S11 -23.56 dB  NF  7.76 dB  mu(100-200) 1.046  mu(20-300) 1.040  mu(shared 0.5 pH) 1.032
  fast_cold cal  gain  39.85 dB  bw  22.8 GHz  peak 144.0 GHz  least 130-150  37.63 (130-145  37.63) dB  S11 -13.97 dB  NF  4.78 dB  mu(100-200) 1.040  mu(20-300) 1.040  mu(shared 0.5 pH) 0.054
  fast_cold c0   gain  35.06 dB  bw  22.2 GHz  peak 144.0 GHz  least 130-150  32.60 (130-145  32.60) dB  S11 -12.41 dB  NF  4.99 dB  mu(100-200) 1.041  mu(20-300) 1.040  mu(shared 0.5 pH) 0.590
  fast_cold c31  gain  42.40 dB  bw  23.4 GHz  peak 142.0 GHz  least 130-150  40.20 (130-145  40.37) dB  S11 -13.51 dB  NF  4.72 dB  mu(100-200) 1.037  mu(20-300) 1.037  mu(shared 0.5 pH) -0.267
# start 6: cost 4.3900 after 4390 evaluations (Optimization terminated successfully.)
  balun_in  lp =   44.9 pH  ls =   64.9 pH  k = 0.850
## best
  balun_in  lp =   44.9 pH  ls =   64.9 pH  k = 0.850
  xfmr12    lp =   68.6 pH  ls =   24.5 pH  k = 0.603
  xfmr23    lp =   48.5 pH  ls =   15.0 pH  k = 0.600
  balun_out lp =   73.3 pH  ls =   46.9 pH  k = 0.629
  tt        cal  gain  30.55 dB  bw  24.0 GHz  peak 140.0 GHz  least 130-150  28.32 (130-145  28.92) dB  S11 -16.82 dB  NF  6.45 dB  mu(100-200) 1.076  mu(20-300) 1.076  mu(shared 0.5 pH) 1.051
  slow_hot  cal  gain  16.43 dB  bw  25.9 GHz  peak 136.0 GHz  least 130-150  13.08 (130-145  15.18) dB  S11 -18.81 dB  NF 10.12 dB  mu(100-200) 1.094  mu(20-300) 1.080  mu(shared 0.5 pH) 1.075
  slow_cold cal  gain  22.84 dB  bw  24.3 GHz  peak 136.0 GHz  least 130-150  19.73 (130-145  21.79) dB  S11 -20.98 dB  NF  7.61 dB  mu(100-200) 1.086  mu(20-300) 1.080  mu(shared 0.5 pH) 1.071
  fast_cold cal  gain  39.81 dB  bw  23.8 GHz  peak 146.0 GHz  least 130-150  36.68 (130-145  36.68) dB  S11 -11.43 dB  NF  4.71 dB  mu(100-200) 1.068  mu(20-300) 1.068  mu(shared 0.5 pH) 0.011
  fast_cold c0   gain  34.97 dB  bw  24.0 GHz  peak 146.0 GHz  least 130-150  31.10 (130-145  31.10) dB  S11 -10.36 dB  NF  4.92 dB  mu(100-200) 1.068  mu(20-300) 1.068  mu(shared 0.5 pH) 0.892
  fast_cold c31  gain  42.50 dB  bw  23.9 GHz  peak 144.0 GHz  least 130-150  39.78 (130-145  39.78) dB  S11 -12.22 dB  NF  4.65 dB  mu(100-200) 1.067  mu(20-300) 1.067  mu(shared 0.5 pH) -0.522
# the best networks written into spice/ridgeband_lna.spice
```
