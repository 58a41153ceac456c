# Tuning record

Runs that measure the chain's parts before anything is tuned. Each section names the command that made it;
its output is pasted as printed.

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
