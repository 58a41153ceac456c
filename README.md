# ridgeband_lna

A 140 GHz fully differential low-noise amplifier IP on IHP SG13G2 for the receive channel of a passive
millimetre-wave imaging pixel. Three npn13G2 cascode stages are coupled by centre-tapped transformers: each
stage's base and collector bias enters through the winding centre taps, so no blocking capacitor sits in the
signal path. The amplifier is powered only while its row is scanned, and on every enable a successive-approximation
loop (SystemVerilog logic, co-simulated through ngspice d_cosim and Verilator) recalibrates each stage's current
against a replica, a 5-bit current DAC and a StrongARM comparator, then raises done.

```
 RFIN 50R  BALUN_IN        STAGE 1            XFMR12        STAGE 2        XFMR23        STAGE 3       BALUN_OUT  RFOUT 50R
 ───────▶ )||( ──B1──▶ [Q1/Q2 cascode] ──▶ )||( ──B2──▶ [Q1/Q2] ──▶ )||( ──B3──▶ [Q1/Q2] ──▶ )||( ───────▶
          CT=VB1         E1─R_T─GND     CT=VCC1 CT=VB2   E2─R_T   CT=VCC2 CT=VB3  E3─R_T    CT=VCC3
 bias loop per stage:  IBIAS ─▶ bias_dac (D[4:0], H, EN) ─▶ hv PMOS mirror ─▶ Q_ref ─ R_feed ─▶ VBk (centre tap)
                       VDDL ─ R_sense ─ SENSEk ─ Q_rep (on VBk)      VDDL ─ R_ref ─ IREFk (reference)
                       SENSEk, IREFk ─▶ strongarm (CLKC) ─▶ CMPk ─▶ ridgeband_cal ─▶ Dk[4:0], Hk
```

## Results

Schematic figures (no block drawn yet) at the typical corner, from `signoff sim signoff/ridgeband_lna.toml BENCH
--corner tt` runs of 2026-12-22 (one bench at a time, nominal unless samples are named). The figures over every
corner and the mismatch rows are those of the last CI run's `signoff run`, whose table (build/signoff/ridgeband_lna/
spec/table.md) is printed in the CI log; rows still open are listed in signoff/pending, which CI prints.

| row | limit | tt figure (schematic) | status |
|---|---|---|---|
| gain (sp.gain_140_db) | >= 15 dB | 32.9 dB | met at tt |
| bandwidth (sp.bw3db_ghz) | >= 20 GHz | 27.2 GHz | met at tt |
| input_match (sp.s11_max_db) | <= -8 dB | -13.1 dB | met at tt |
| stability (sp.mu_min) | >= 1 | 1.046 | met at tt |
| noise_figure (noise.nf_140_db) | <= 11 dB (stretch 8) | 7.42 dB | met at tt |
| function_tt / function (wake.gain_tran_db) | >= 15 dB | see CI | see CI |
| ratio_error (replica.ratio_err_pct) | <= 2 % | 0.03 % (nominal) | see CI for 20 samples |
| dac_span, quantisation (dac) | >= 30 %, <= 2 % | 30.39-30.71 %, <= 1.981 % (20 samples, all four corners, hand runs) | met |
| comparator_offset (comp) | +-1.5 % (3 sigma) | 1.48 % tt; 1.80 % fast_cold | open (signoff/pending) |
| cm_stability, model, logic, flow rows | | not built | open (signoff/pending) |

Runtime of one run of each bench on this machine (8 cores, one ngspice thread a run), measured by hand:
sp ~4 s, noise ~4 s, replica ~4 s, dac ~16 s, comp ~5 s, wake ~3 min, cal ~1.5 min (estimate from the wake run's
first enable). CI runs: sp, noise, wake 4 each; cal 32; dac 80; replica 80; comp 120.

## Set-up

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`). It is the project's
sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that
failed stands in signoff/pending).

    make demo      # the main job: builds the netlists and the logic's co-simulation library, then the wake bench at tt
    make test      # builds, then the measurement and co-simulation tests (pytest)

CI (.ci/run) installs what it uses, builds from source, runs `make test`, prints signoff/pending, then
`signoff run signoff/ridgeband_lna.toml`.

## Layout of the repository

cells/ (xschem leaf cells), spice/ (hand-written lumped passives, feeds and the chain), rtl/ (the calibration logic
and its co-simulation wrapper), cosim/ (its Verilator build), benches/ (ngspice decks and the wake/cal command),
ridgeband/ (measurements in Python: raw files, gain, bandwidth, S11, mu, noise figure, settling, sine amplitude,
worst over corners), tests/ (cases/, fixtures/, faults/), signoff/ (configuration, locked limits, pending),
docs/ (design notes, review table, attempts).
