# The compression sweep (make p1db)

The record behind the model's compression parameters (model/op1db.toml, which `make p1db` writes). Command:
`make p1db` (tune/p1db.py): the drawn blocks extracted again (`signoff extract`), then at each corner the
transistor chain with every cell as signoff simulates it (lna_stage1, lna_stage, bias_dac1 and replica1
extracted, the rest schematic), its DC trim search (nominal sample), and a 140 GHz tone from a 50 Ohm source at 24 available powers
(-70 dBm, then -55 to 0 dBm in 2.5 dB steps), one transient a power: trapezoidal, steps of a fortieth of the period,
400 ps, fundamentals over 200-400 ps. Each stage's own compression is the change of its differential
collector-pair over base-pair voltage against the -70 dBm point; ip1_k is the input power where it is 1 dB down.
The model bench refers those to its own frame with the gains it fits (benches/model.py, op1db_record).

The run recorded here: `make p1db`'s steps run by hand on 2026-12-23 on the design with both stage cores drawn and
the networks refitted for the band (`signoff extract` of the four drawn cells, then `python3 -m tune.p1db CORNER
build/p1db` for the four corners at once, P1DB_JOBS=1, and `python3 -m tune.p1db --record`); each corner took 35 to
40 minutes beside other runs. Every power point ran at every corner. The model bench against this record
(`signoff sim signoff/ridgeband_lna.toml model --corner C --samples 0`, folders /work/runs/m2_C): op1db_dbm 0.48,
-0.69, -1.02 and 0.14 dBm at tt, slow_hot, slow_cold and fast_cold (gain_err_db 0.37, 0.51, 0.45, 0.08 dB).

Failures, kept:
- The first attempt at tt stopped: "Transient op failed, timestep too small" after the trim search. With reltol
  1e-4 and an .op ahead of each transient it runs; several transients in one ngspice run then crashed it (exit
  -11). The sweep now runs one ngspice a power (design notes, "Model and its compression sweep").
- Two runs started together in one folder once read a half-written .spiceinit ("incomplete or empty netlist",
  fast_cold); the start-up file is now written whole and renamed.
- At fast_cold, -5 dBm in (40 dB past the chain's 1-dB point) failed in the run before this one: npn13G2's temperature limiter in stage 1
  received NaN and the transient stopped at 400 ps with "Timestep too small". The point is left out and listed
  (failed_dbm); the points at -2.5 and 0 dBm ran.

What it shows: stage 3 compresses first at every corner (its own 1-dB point within 0.8 dB of the chain's input
1-dB point); stage 2 is 6 to 10 dB behind it, stage 1 12 to 31 dB. The chain's output 1-dB point is -0.09 dBm at
tt, -0.82 dBm at slow_hot, -1.57 dBm at slow_cold and -0.23 dBm at fast_cold: under the stretch row's 0 dBm (on
the model) at every corner, by 0.1 to 1.6 dB. Against the record before the band work (1.08, -0.68, -0.57 and
1.52 dBm) the output 1-dB point fell by 0.1 to 1.7 dB, with the networks refitted and both cores drawn; which of
the two moved it was not run apart. The model's op1db (its fitted gains and this record) stands
within 0.8 dB of the chain's own figure. The bias does not drift within the window (0.063 dB at the most between its
halves); a drift slower than 200 ps (the base feeds' time constants) is not seen by this sweep.

```
# make p1db at tt: trim codes [11, 11, 11]; tone 140 GHz, window 200-400 ps, step 0.179 ps (trapezoidal)
# Pin dBm  Pout dBm  gain dB   stage1 dB  stage2 dB  stage3 dB  (own compression)  drift dB
    -70.0   -39.75    30.25     +0.000    +0.000    +0.000                     0.002
    -55.0   -24.75    30.25     +0.001    +0.001    -0.001                     0.002
    -52.5   -22.25    30.25     +0.002    +0.001    -0.002                     0.002
    -50.0   -19.76    30.24     +0.002    +0.000    -0.005                     0.002
    -47.5   -17.26    30.24     +0.002    -0.000    -0.010                     0.002
    -45.0   -14.77    30.23     +0.002    -0.002    -0.019                     0.002
    -42.5   -12.29    30.21     +0.003    -0.004    -0.035                     0.002
    -40.0    -9.83    30.17     +0.004    -0.008    -0.064                     0.002
    -37.5    -7.39    30.11     +0.006    -0.016    -0.116                     0.002
    -35.0    -5.00    30.00     +0.010    -0.029    -0.210                     0.002
    -32.5    -2.70    29.80     +0.017    -0.053    -0.382                     0.002
    -30.0    -0.57    29.43     +0.030    -0.095    -0.702                     0.002
    -27.5     1.25    28.75     +0.053    -0.164    -1.295                     0.002
    -25.0     2.63    27.63     +0.092    -0.249    -2.307                     0.002
    -22.5     3.61    26.11     +0.150    -0.343    -3.719                     0.002
    -20.0     4.33    24.33     +0.243    -0.554    -5.294                     0.002
    -17.5     4.83    22.33     +0.430    -1.132    -6.788                     0.002
    -15.0     5.14    20.14     +0.795    -2.340    -7.994                     0.002
    -12.5     5.30    17.80     +1.257    -4.152    -8.834                     0.002
    -10.0     5.39    15.39     +1.438    -6.119    -9.372                     0.004
     -7.5     5.44    12.94     +0.896    -7.785    -9.658                     0.008
     -5.0     5.46    10.46     -0.618    -8.880    -9.794                     0.012
     -2.5     5.47     7.97     -2.909    -9.501    -9.861                     0.014
      0.0     5.48     5.48     -5.363    -9.909    -9.903                     0.016
# small-signal gain 30.247 dB; chain output 1-dB point -0.093 dBm (input -29.34 dBm)
# stage 1: own gain 1 dB down at input -4.58 dBm, earlier stages' compression there +0.000 dB
# stage 2: own gain 1 dB down at input -18.07 dBm, earlier stages' compression there +0.387 dB
# stage 3: own gain 1 dB down at input -28.74 dBm, earlier stages' compression there -0.089 dB
# worst drift between the window's halves: 0.016 dB
```

```
# make p1db at slow_hot: trim codes [18, 20, 20]; tone 140 GHz, window 200-400 ps, step 0.179 ps (trapezoidal)
# Pin dBm  Pout dBm  gain dB   stage1 dB  stage2 dB  stage3 dB  (own compression)  drift dB
    -70.0   -54.25    15.75     +0.000    +0.000    +0.000                     0.004
    -55.0   -39.24    15.76     +0.006    +0.003    +0.006                     0.004
    -52.5   -36.74    15.76     +0.006    +0.003    +0.006                     0.004
    -50.0   -34.24    15.76     +0.006    +0.003    +0.006                     0.004
    -47.5   -31.74    15.76     +0.006    +0.003    +0.005                     0.004
    -45.0   -29.24    15.76     +0.006    +0.003    +0.005                     0.004
    -42.5   -26.74    15.76     +0.006    +0.003    +0.005                     0.004
    -40.0   -24.24    15.76     +0.006    +0.003    +0.003                     0.004
    -37.5   -21.74    15.76     +0.006    +0.003    +0.001                     0.004
    -35.0   -19.25    15.75     +0.006    +0.002    -0.002                     0.004
    -32.5   -16.75    15.75     +0.006    +0.001    -0.008                     0.004
    -30.0   -14.27    15.73     +0.006    +0.000    -0.019                     0.004
    -27.5   -11.79    15.71     +0.005    -0.002    -0.039                     0.004
    -25.0    -9.33    15.67     +0.004    -0.007    -0.075                     0.004
    -22.5    -6.91    15.59     +0.002    -0.015    -0.141                     0.004
    -20.0    -4.56    15.44     -0.001    -0.033    -0.264                     0.004
    -17.5    -2.34    15.16     -0.008    -0.067    -0.494                     0.003
    -15.0    -0.38    14.62     -0.021    -0.135    -0.930                     0.003
    -12.5     1.15    13.65     -0.045    -0.273    -1.712                     0.003
    -10.0     2.12    12.12     -0.090    -0.564    -2.864                     0.004
     -7.5     2.64    10.14     -0.179    -1.208    -4.071                     0.005
     -5.0     2.88     7.88     -0.440    -2.356    -4.906                     0.008
     -2.5     2.98     5.48     -1.189    -3.650    -5.333                     0.009
      0.0     3.02     3.02     -2.686    -4.608    -5.530                     0.011
# small-signal gain 15.745 dB; chain output 1-dB point -0.823 dBm (input -15.57 dBm)
# stage 1: own gain 1 dB down at input -3.13 dBm, earlier stages' compression there +0.000 dB
# stage 2: own gain 1 dB down at input -8.31 dBm, earlier stages' compression there -0.150 dB
# stage 3: own gain 1 dB down at input -14.78 dBm, earlier stages' compression there -0.170 dB
# worst drift between the window's halves: 0.011 dB
```

```
# make p1db at slow_cold: trim codes [15, 16, 16]; tone 140 GHz, window 200-400 ps, step 0.179 ps (trapezoidal)
# Pin dBm  Pout dBm  gain dB   stage1 dB  stage2 dB  stage3 dB  (own compression)  drift dB
    -70.0   -47.54    22.46     +0.000    +0.000    +0.000                     0.004
    -55.0   -32.53    22.47     +0.004    +0.001    +0.003                     0.004
    -52.5   -30.03    22.47     +0.004    +0.001    +0.002                     0.004
    -50.0   -27.53    22.47     +0.004    +0.001    +0.001                     0.004
    -47.5   -25.03    22.47     +0.004    +0.001    +0.000                     0.004
    -45.0   -22.53    22.47     +0.004    +0.000    -0.002                     0.004
    -42.5   -20.04    22.46     +0.004    -0.000    -0.006                     0.004
    -40.0   -17.55    22.45     +0.004    -0.002    -0.012                     0.004
    -37.5   -15.06    22.44     +0.005    -0.004    -0.024                     0.004
    -35.0   -12.59    22.41     +0.005    -0.007    -0.045                     0.004
    -32.5   -10.13    22.37     +0.006    -0.014    -0.083                     0.004
    -30.0    -7.72    22.28     +0.007    -0.025    -0.152                     0.004
    -27.5    -5.37    22.13     +0.009    -0.046    -0.277                     0.004
    -25.0    -3.14    21.86     +0.013    -0.080    -0.506                     0.004
    -22.5    -1.14    21.36     +0.020    -0.135    -0.932                     0.004
    -20.0     0.49    20.49     +0.032    -0.212    -1.700                     0.003
    -17.5     1.67    19.17     +0.051    -0.322    -2.883                     0.003
    -15.0     2.49    17.49     +0.097    -0.617    -4.260                     0.004
    -12.5     3.01    15.51     +0.215    -1.401    -5.494                     0.004
    -10.0     3.32    13.32     +0.375    -2.770    -6.410                     0.005
     -7.5     3.51    11.01     +0.254    -4.352    -7.034                     0.006
     -5.0     3.61     8.61     -0.571    -5.720    -7.397                     0.007
     -2.5     3.65     6.15     -2.154    -6.723    -7.602                     0.007
      0.0     3.68     3.68     -4.118    -7.403    -7.720                     0.008
# small-signal gain 22.463 dB; chain output 1-dB point -1.567 dBm (input -23.03 dBm)
# stage 1: own gain 1 dB down at input -4.32 dBm, earlier stages' compression there +0.000 dB
# stage 2: own gain 1 dB down at input -13.78 dBm, earlier stages' compression there +0.155 dB
# stage 3: own gain 1 dB down at input -22.28 dBm, earlier stages' compression there -0.120 dB
# worst drift between the window's halves: 0.008 dB
```

```
# make p1db at fast_cold: trim codes [6, 6, 6]; tone 140 GHz, window 200-400 ps, step 0.179 ps (trapezoidal)
# Pin dBm  Pout dBm  gain dB   stage1 dB  stage2 dB  stage3 dB  (own compression)  drift dB
    -70.0   -30.19    39.81     +0.000    +0.000    +0.000                     0.012
    -55.0   -15.22    39.78     +0.001    -0.003    -0.018                     0.012
    -52.5   -12.74    39.76     +0.001    -0.006    -0.033                     0.012
    -50.0   -10.27    39.73     +0.003    -0.011    -0.060                     0.012
    -47.5    -7.82    39.68     +0.005    -0.020    -0.107                     0.012
    -45.0    -5.43    39.57     +0.008    -0.036    -0.193                     0.012
    -42.5    -3.12    39.38     +0.015    -0.066    -0.346                     0.011
    -40.0    -0.96    39.04     +0.026    -0.120    -0.624                     0.011
    -37.5     0.93    38.43     +0.046    -0.219    -1.122                     0.010
    -35.0     2.40    37.40     +0.083    -0.382    -1.958                     0.010
    -32.5     3.48    35.98     +0.151    -0.600    -3.147                     0.009
    -30.0     4.32    34.32     +0.275    -0.885    -4.544                     0.008
    -27.5     5.02    32.52     +0.486    -1.314    -6.007                     0.007
    -25.0     5.59    30.59     +0.890    -2.070    -7.426                     0.005
    -22.5     6.04    28.54     +1.725    -3.455    -8.694                     0.005
    -20.0     6.40    26.40     +2.928    -5.299    -9.904                     0.005
    -17.5     6.65    24.15     +3.551    -6.823   -11.074                     0.009
    -15.0     6.78    21.78     +3.630    -8.556   -11.699                     0.024
    -12.5     6.85    19.35     +2.928   -10.024   -11.984                     0.038
    -10.0     6.89    16.89     +1.279   -10.864   -12.098                     0.044
     -7.5     6.91    14.41     -1.051   -11.335   -12.149                     0.051
     -5.0     6.94    11.94     -3.774   -11.673   -12.181                     0.053
     -2.5     6.96     9.46     -6.494   -11.984   -12.207                     0.059
      0.0     6.98     6.98     -9.035   -12.266   -12.231                     0.063
# small-signal gain 39.805 dB; chain output 1-dB point -0.232 dBm (input -39.04 dBm)
# stage 1: own gain 1 dB down at input -7.55 dBm, earlier stages' compression there +0.000 dB
# stage 2: own gain 1 dB down at input -29.33 dBm, earlier stages' compression there +0.332 dB
# stage 3: own gain 1 dB down at input -38.11 dBm, earlier stages' compression there -0.154 dB
# worst drift between the window's halves: 0.063 dB
```
