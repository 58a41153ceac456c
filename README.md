# ridgeband_lna

A 140 GHz low-noise amplifier IP on IHP SG13G2 for the receive channel of a passive millimetre-wave imaging pixel.
Its core is differential between single-ended 50 Ohm pins: a balun at RFIN and one at RFOUT turn the single-ended
ports into the differential core's. Three npn13G2 cascode stages are coupled by centre-tapped transformers: each
stage's base and collector bias enters through the winding centre taps, so no blocking capacitor sits in the
signal path. The amplifier is powered only while its row is scanned, and on every enable a successive-approximation
loop (SystemVerilog logic, co-simulated through ngspice d_cosim and Verilator) recalibrates each stage's current
against a replica, a 5-bit current DAC and a StrongARM comparator, then raises done.

```
 RFIN 50R  BALUN_IN        STAGE 1            XFMR12        STAGE 2        XFMR23        STAGE 3       BALUN_OUT  RFOUT 50R
 ───────▶ )||( ──B1──▶ [Q1/Q2 cascode] ──▶ )||( ──B2──▶ [Q1/Q2] ──▶ )||( ──B3──▶ [Q1/Q2] ──▶ )||( ───────▶
          CT=VB1         E1─R_T─VSS     CT=VCC1 CT=VB2   E2─R_T   CT=VCC2 CT=VB3  E3─R_T    CT=VCC3
 bias loop per stage:  IBIAS ─▶ bias_dac (D[4:0], H, EN) ─▶ hv PMOS mirror ─▶ Q_ref ─ R_feed ─▶ VBk (centre tap)
                       VDDL ─ R_sense ─ SENSEk ─ Q_rep (on VBk)      VDDL ─ R_ref ─ IREFk (reference)
                       SENSEk, IREFk ─▶ strongarm (CLKC) ─▶ CMPk ─▶ ridgeband_cal ─▶ Dk[4:0], Hk
```

## Grounds and the band

- Grounds: VSS is the RFIN pad's ground, the IP's reference (the input's and the supplies' return); VSSO is the RFOUT
  pad's ground, the output's reference. The input balun returns at VSS, the output balun at VSSO, and every other
  block on the die's ground plane between them; the two pads' grounds meet only through the plane
  (spice/die_return.spice: 90 pH and 40 mOhm a half, an estimate, stated there with its reason). The port was
  called GND before; ngspice ties any node of that name to its ground, so no impedance could sit in series with it.
  Integration rule: keep the two baluns' returns apart. A return that both share is a feedback path around the
  chain's gain; `make return-sweep` (tune/returns.py, docs/returns.md) gives the largest shared return that keeps
  mu >= 1 at each corner: 0.7 pH at tt, 2 pH or more at slow_hot and slow_cold, 0.1 pH at fast_cold (its run of
  2026-12-23 on the networks the chain carries).
- Bandwidth: the 3-dB bandwidth is the width of the contiguous band around the passband's peak (the largest gain
  from 100 to 200 GHz) where the gain stays within 3 dB of that peak, and 0 when 140 GHz lies outside that band
  (ridgeband/rf.py, band_about_peak; the sp bench then says so in a note). The sp bench also prints f_peak_ghz and
  gain_min_130_150_db, the least gain from 130 to 150 GHz (project figures, not rows).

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
made on a clean clone of commit 62aeeb8 on 2026-12-23, whose verdict was SIGNOFF OPEN (all that failed stands in
signoff/pending; .ci/run exit 0). In that run both stage cores (lna_stage1 for stage 1, lna_stage for stages 2 and
3), bias_dac1 and replica1 are drawn and simulated as signoff extracts them (capacitance only); every other block is
its schematic (the DACs and replicas of stages 2 and 3, the comparators, vcas_bias) or a lumped model (windings,
feeds, returns), as the plan has it. So "extracted" below means: with those four blocks extracted (signoff itself
calls such a run "on the schematic", since not every block is drawn). The datasheet (docs/datasheet.md) has the same
table with margins, the band about the peak at each corner, and the curves.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| gain | >= 15 dB | 15.8 dB | slow_hot | extracted | met with capacitance only; missed with the straps' estimated R and L (13.54 dB, pending gain_with_straps) |
| bandwidth | >= 20 GHz | 23.2 GHz | fast_cold | extracted | met |
| input_match | <= -8 dB | -11.55 dB | fast_cold | extracted | met |
| stability | >= 1 | 1.072 | fast_cold | extracted | met |
| cm_stability | >= 1 | 1.027 | fast_cold | extracted | met |
| noise_figure | <= 11 dB | 10.18 dB | slow_hot | extracted | met (stretch 8 dB missed: 10.18 dB) |
| function_tt | >= 15 dB | 30.04 dB | tt | extracted | met |
| function | >= 15 dB | 15.56 dB | slow_hot | extracted | met |
| wake_time | <= 1500 ns | 960.6 ns | slow_hot | extracted | met |
| wake_settled | <= 2 % | 0.05517 % | fast_cold | extracted | met |
| final_codes_gain | <= 1 dB | 0.2766 dB | fast_cold | extracted | met |
| calibrated_current | <= 5 % | 3.222 % | slow_cold sample 7 | extracted | met |
| startup | >= 2 | 2 | tt | extracted | met |
| lv_stress | <= 1.32 V | 1.289 V | fast_cold | extracted | met |
| power | <= 105 mW | 84.67 mW | tt | extracted | met |
| dac_span | >= 30 % | 30.37 % | slow_cold sample 14 | extracted | met |
| quantisation | <= 2 % | 1.977 % | fast_cold sample 8 | extracted | met |
| comparator_offset | >= -1.5 and <= 1.5 % | -0.9016 % | fast_cold, 3sigma of 30 samples | schematic (not drawn) | met |
| ratio_error | <= 2 % | 2.99 % | slow_hot sample 5 | extracted | open: three attempts (docs/attempts/ratio_error.md) |
| model_agreement | <= 1 dB | 0.5075 dB | slow_hot | model against the chain, extracted | met |
| p1db_stretch | >= 0 dBm | -1.017 dBm | slow_cold | model | missed (stretch; the chain's own -1.57 dBm at slow_cold, docs/p1db.md) |
| logic_bench | <= 0 | 0 | tt | RTL (Verilator) | met |
| logic_reset | <= 0 | 0 | tt | RTL (Icarus) | met |
| flow_violations | <= 0 | 0 | tt | routed logic (ORFS) | met |
| flow_setup_slack | >= 0 ns | 1.45 ns | tt | routed logic (ORFS), 5% derate | met |
| flow_hold_slack | >= 0 ns | 0.1233 ns | tt | routed logic (ORFS), 5% derate | met |

**Open with the straps:** signoff extracts the drawn stage cores with capacitance only. With their straps' R and
estimated L put in by hand (layout/lib/add_straps.py; design notes, "Drawn core: lna_stage1" and "The VC bus was
left out of the strap model"), the stage MAG at 140 GHz at slow_hot falls from 9.9 to 9.5-9.6 dB and K from 3.4 to
1.6-2.0; the chain's gain at slow_hot falls from 15.80 to 13.54 dB, under the gain row, and mu falls under 1 in the
band at tt (0.93 at 134 GHz) and fast_cold (0.67 at 146 GHz). On the mirrored floor plan each side's differential
emitter current crosses the row on the emitter strap, and each side's differential cascode-base current on the VC
bus, whose inductance sits in the common-base stages' bases; with the two bars' mutual inductance put in
(add_straps.py --mutual) the chain oscillates at fast_cold. Four floor plans are in
docs/attempts/gain_with_straps.md: a checkerboard (K 1.2-1.5, or NFmin +0.5 dB with a shield) and facing rows
(the straps 0.25-0.34 dB a stage; refitted on the strapped cells the chain with straps kept the gain row, 15.5-15.6
dB, but signoff's capacitance-only view then missed the function row, 14.7-14.9 dB), both run without the VC bus
in the model; and interleaved P and N columns (stable with straps at every corner, the straps 0.3 dB of chain
gain, but about 22 fF a B or C node against 13.9, so that the refitted chain reaches only 13.67 dB at slow_hot).
The floor plan is open (signoff/pending, gain_with_straps and strap_model_vc); the L are estimates (no field
solver), so neither the loss nor the instability is sized by these runs, only shown.

The drawn blocks, each judged alone in its own configuration in the same CI run (SIGNOFF PASS each): DRC 0 in the
kit's KLayout deck, LVS match, capacitance extracted.

| block | configuration | area | its row |
|---|---|---|---|
| lna_stage1 (layout/lna_stage1.tcl) | signoff/lna_stage1.toml | 4941 um2 | stage1_gain: 140 GHz MAG at slow_hot (>= 8 dB) |
| lna_stage (layout/lna_stage.tcl) | signoff/lna_stage.toml | 5628 um2 | stage_gain: 140 GHz MAG at slow_hot (>= 8 dB) |
| bias_dac1 (layout/bias_dac1.tcl) | signoff/bias_dac1.toml | 8187 um2 | dac1_span (>= 30%) |
| replica1 (layout/replica1.tcl) | signoff/replica1.toml | 18831 um2 | replica1_ratio (<= 2%) |

![stage 1](layout/lna_stage1.png) ![stages 2 and 3](layout/lna_stage.png) ![bias DAC 1](layout/bias_dac1.png) ![replica 1](layout/replica1.png)

The planted faults in that run's faults check, 3 of 4 caught: the base feed's damping left out fails cm_stability;
stage 2's cascode base wired to its base-bias tap fails model_agreement (the model fitted on the stage cells no
longer agrees with the transistor chain); bit 0 decided on the comparator's level fails logic_bench. The stages'
CB-base damping left out (RDD, both stage cores) is no longer caught since the band refit: cm_stability 1.0268 at
fast_cold against 1.0273 without it; it stays in, listed in signoff/pending. One in the layout (stage 1's VC Via1 left
out) fails lvs in signoff/lna_stage1.toml. The crossings outside CI (docs/crossings.md, `make crossings` rerun on
this design) hold every row that their benches measure.

Runtime of that CI run: the whole .ci/run took 19.5 minutes on 8 cores (23:03 to 23:22 UTC); the chain's spec
checks 992 s, its faults check 139 s. CPU time from that run's folders (`python3 -m ridgeband.runtime
build/signoff/ridgeband_lna`), 143 minutes in all: cal 54 (32 runs, 101 s each), wake 22 (4, 329 s each), replica
21 (80), comp 13 (120), dac 8 (80), the four faults 17, cmstab 3.5, model 2.1, sp 1.4, flow 1.0, noise 0.9, logic
0.2; the four block configurations a few seconds each. Nothing else ran on the machine during it but a
duplicates check and edits of documents. Outside CI: `make tune` about 11 minutes on one core, `make crossings` 36 runs, about 30 minutes on
two cores, `make p1db` 35 to 40 minutes a corner with one ngspice run (the four corners at once).

## Set-up

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`). It is the project's
sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that
failed stands in signoff/pending).

    make help      # the targets, one line each
    make demo      # the main job: builds, then the wake bench at tt (build/demo); prints its figures (done time,
                   # codes, stage currents and their errors, gain) and writes its plot build/demo/wake.png
    make test      # builds, then the measurement and co-simulation tests (pytest)
    make stages    # the per-stage runs at tt, slow_hot and fast_cold, recorded in docs/tuning.md
    make tune      # the fit of the four networks from per-stage runs at the four corners, recorded in docs/tuning.md
    make tune-drawn # the same with both stage cores as extracted from their layouts (the chain's networks)
    make layout    # the drawn blocks from their Magic Tcl scripts (layout/), into build/layout
    make crossings # each block's shortest bench at the crossing corners of tune/crossings.toml (outside CI),
                   # recorded in docs/crossings.md
    make model     # the Verilog-A model (model/ridgeband_lna.va) through OpenVAF (part of make)
    make p1db      # the compression sweep of the transistor chain at each corner (outside CI), recorded in
                   # docs/p1db.md and model/op1db.toml

PDK_ROOT defaults to /opt/pdk (as in CI). `make demo` and `make test` install with pip the Python packages they
import when one is missing (numpy, scipy, pytest; matplotlib for the demo's plot). The tools' output goes to logs,
one a step: build/log/<step>.log from make (xschem_<cell>, model, pip), build/log/ci_<step>.log from CI; a failed
step prints the end of its log.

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
tests/ (cases/, faults/), signoff/ (configuration, locked limits, pending), docs/ (datasheet and its
plots in docs/img, design notes, review table, tuning record, compression record, crossings, attempts at rows still
missed).
