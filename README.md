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

## Reference inputs

The IP expects its references proportional to absolute temperature (a constant-gm reference):
I(T) = I(27 C) x (T + 273.15) / 300.15, so +19% at 85 C and -9% at 0 C. At 27 C: IBIAS 150 uA into the DACs
(50 uA each), IREF1 1 mA and IREF2, IREF3 1.25 mA sunk from the pins; each stage current is then 8 IREFk
(replica N = 2, R_ref = 4 R_sense): 8, 10 and 10 mA at 27 C. The benches draw them so at every corner
(benches/lna_fixture.inc, benches/wake.py). The reasons for a PTAT reference are in docs/tuning.md.
With EN low the IP draws nothing from VCC, but the references still flow through R_ref from VDDL unless the
reference that sinks them is switched off with the IP: of the 4.55 mW drawn with EN low at tt, 4.43 mW is the
references and 0.12 mW the IP's own (wake bench, hand run at tt, 2026-12-22).

## Results

Worst over the four corners and the seeded samples, from the `signoff run signoff/ridgeband_lna.toml` of the CI run
made on a clean clone of commit 3a7ffeb on 2026-12-23, whose verdict was SIGNOFF OPEN (all that failed stands in
signoff/pending; .ci/run exit 0). In that run stage 1 (lna_stage1), its DAC (bias_dac1) and its replica (replica1)
are drawn and simulated as signoff extracts them (capacitance); every other block is its schematic (stages 2 and 3,
their DACs and replicas, the comparators, vcas_bias) or a lumped model (windings, feeds, returns), as the plan has
it. So "extracted" below means: with stage 1's core extracted (signoff itself calls such a run "on the schematic",
since not every block is drawn). The datasheet (docs/datasheet.md) has the same table with margins, and the curves.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| gain | >= 15 dB | 17.66 dB (tt 33.60) | slow_hot | extracted | met |
| bandwidth | >= 20 GHz | 27.00 GHz | fast_cold | extracted | met (about the 140 GHz level; the response peaks at 121-132 GHz: datasheet) |
| input_match | <= -8 dB | -13.85 dB | fast_cold | extracted | met |
| stability | >= 1 | 1.088 | fast_cold | extracted | met |
| cm_stability | >= 1 | 1.0899 | every corner and code | extracted | met |
| noise_figure | <= 11 dB | 9.85 dB | slow_hot | extracted | met (stretch 8 dB missed) |
| function_tt | >= 15 dB | 33.38 dB | tt | extracted | met |
| function | >= 15 dB | 17.46 dB | slow_hot | extracted | met |
| wake_time | <= 1500 ns | 960.4 ns | slow_cold | extracted | met |
| wake_settled | <= 2 % | 0.058 % | fast_cold | extracted | met |
| final_codes_gain | <= 1 dB | 0.293 dB | fast_cold | extracted | met |
| calibrated_current | <= 5 % | 3.28 % | tt sample 3 | extracted | met |
| startup | >= 2 | 2 | all | extracted | met |
| lv_stress | <= 1.32 V | 1.3105 V | fast_cold | extracted | met |
| power | <= 105 mW | 84.79 mW | tt | extracted | met |
| dac_span | >= 30 % | 30.37 % | slow_cold sample 14 | extracted | met |
| quantisation | <= 2 % | 1.977 % | fast_cold sample 8 | extracted | met |
| comparator_offset | +-1.5 % | -0.90 % (3 sigma, 30 samples) | fast_cold | schematic (not drawn) | met |
| ratio_error | <= 2 % | 3.92 % (2.52 % on the schematic, run of a99008f) | slow_hot sample 5 | extracted | open: three attempts (docs/attempts/ratio_error.md) |
| model_agreement | <= 1 dB | 0.18 dB | slow_hot | model against the chain, extracted | met |
| p1db_stretch | >= 0 dBm (stretch) | -0.91 dBm | slow_hot | model | missed (stretch; the chain's own -0.68 dBm, docs/p1db.md) |
| logic_bench | 0 failures | 0 | | RTL (Verilator) | met |
| logic_reset | 0 unknowns | 0 | | RTL (Icarus) | met |
| flow_violations | 0 | 0 | | routed logic (ORFS) | met |
| flow_setup_slack | >= 0 ns | 1.45 ns | slow | routed logic (ORFS), 5% derate | met |
| flow_hold_slack | >= 0 ns | 0.123 ns | fast | routed logic (ORFS), 5% derate | met |

The drawn blocks, each judged alone in its own configuration in the same CI run (SIGNOFF PASS each): DRC 0 in the
kit's KLayout deck, LVS match, capacitance extracted.

| block | configuration | area | wiring | its row |
|---|---|---|---|---|
| lna_stage1 (layout/lna_stage1.tcl) | signoff/lna_stage1.toml | 3247 um2 | 95.6 fF | stage1_gain: 140 GHz MAG 9.28 dB at slow_hot (>= 8) |
| bias_dac1 (layout/bias_dac1.tcl) | signoff/bias_dac1.toml | 8187 um2 | 2390 fF | dac1_span: 30.54% at slow_hot (>= 30) |
| replica1 (layout/replica1.tcl) | signoff/replica1.toml | 18831 um2 | 517 fF | replica1_ratio: 0.37% nominal (<= 2) |

![stage 1](layout/lna_stage1.png) ![bias DAC 1](layout/bias_dac1.png) ![replica 1](layout/replica1.png)

The planted faults, each caught in that run's faults check (4 of 4) or its block's: two in the bias feeds (the
stages' CB-base damping left out of lna_stage, the base feed's damping left out) fail cm_stability; one in the chain
(stage 2's cascode base wired to its base-bias tap) fails model_agreement, the model fitted on the stage cells no
longer agreeing with the transistor chain; one in the logic (bit 0 decided on the comparator's level) fails
logic_bench; one in the layout (stage 1's VC Via1 left out) fails lvs in signoff/lna_stage1.toml. The crossings
outside CI are in docs/crossings.md (run on the schematic design); the one that breaks a limit (lv at slow, cold and
the top supply) stands in signoff/pending.

Runtime of that CI run: the whole .ci/run took about 39 minutes on 8 cores; the spec checks of the chain's signoff
run 2001 s, its faults check 124 s. One run each, from that run's folders: wake ~10 minutes a corner (the drawn DAC
extracted), cal ~3 minutes a sample, model 20-55 s, sp 15-36 s, logic 12 s, flow 70 s. CI runs: sp, noise, cmstab,
wake, model 4 each; cal 32; dac 80; replica 80; comp 120 (30 samples at each corner); logic and flow once; the three
block configurations a few seconds each. Outside CI: `make tune` about 11 minutes on one core, `make crossings` 36
runs, about 25 minutes on three cores, `make p1db` 12 to 25 minutes a corner with two ngspice runs.

## Set-up

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`). It is the project's
sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that
failed stands in signoff/pending).

    make demo      # the main job: builds the netlists and the logic's co-simulation library, then the wake bench at tt
    make test      # builds, then the measurement and co-simulation tests (pytest)
    make stages    # the per-stage runs at tt, slow_hot and fast_cold, recorded in docs/tuning.md
    make tune      # the fit of the four networks from per-stage runs at the four corners, recorded in docs/tuning.md
    make tune-drawn # the same with stage 1 as extracted from its layout (the chain's networks)
    make layout    # the drawn blocks from their Magic Tcl scripts (layout/), into build/layout
    make crossings # each block's shortest bench at the crossing corners of tune/crossings.toml (outside CI),
                   # recorded in docs/crossings.md
    make model     # the Verilog-A model (model/ridgeband_lna.va) through OpenVAF (part of make)
    make p1db      # the compression sweep of the transistor chain at each corner (outside CI), recorded in
                   # docs/p1db.md and model/op1db.toml

CI (.ci/run) installs what it uses, builds from source, runs `make test`, prints signoff/pending, then
`signoff run` on each configuration in signoff/ (the chain's, and one for each drawn block). The chain's
configuration also runs the model bench (benches/model.py), the logic bench (benches/logic.sh: Verilator and
Icarus) and the flow bench (flow/run.sh: the stock OpenROAD-flow-scripts in $FLOW_HOME on ridgeband_cal).

## Layout of the repository

cells/ (xschem leaf cells), layout/ (Magic Tcl scripts of the drawn blocks, their PNGs), spice/ (hand-written lumped
passives, feeds and the chain), rtl/ (the calibration logic and its co-simulation wrapper), cosim/ (its Verilator
build), model/ (the Verilog-A model and its compression record), flow/ (the OpenROAD flow's configuration,
constraints and script), benches/ (ngspice decks, the wake/cal and model commands, the logic bench in
benches/logic/), tune/ (per-stage runs of the stage cells, the lumped-network solver, the chain cascade and the fit
of the networks, the compression sweep, the crossing corners), ridgeband/ (measurements in Python: raw files, gain,
bandwidth, S11, mu, noise figure, settling, sine amplitude, worst over corners; the datasheet's plots and table),
tests/ (cases/, fixtures/, faults/), signoff/ (configuration, locked limits, pending), docs/ (datasheet and its
plots in docs/img, design notes, review table, tuning record, compression record, crossings, attempts at rows still
missed).
