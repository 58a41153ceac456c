# ridgeband_lna datasheet

A 140 GHz low-noise amplifier IP on IHP SG13G2 for the receive channel of a passive millimetre-wave imaging pixel.
Three differential npn13G2 cascode stages, coupled by centre-tapped transformers, between single-ended 50 Ohm pins
(an input and an output balun). Each stage has its own bias loop: a 5-bit current DAC in sg13_lv with a half-LSB
cell, a replica on rppd and a StrongARM comparator, searched by a successive-approximation logic (ridgeband_cal,
SystemVerilog on sg13g2_stdcell) on every enable. The IP wakes from power-down, recalibrates each stage's current
against its reference, and raises done within 1.5 us.

Every figure below comes from the CI run named in "Where the figures come from"; the plots are made from that run's
files by `python3 -m ridgeband.datasheet` (ridgeband/datasheet.py), and the table by its `--table` mode.

## Pins

`ridgeband_lna` (spice/ridgeband_lna.spice, the analog IP):

| pin | direction | domain | function |
|---|---|---|---|
| RFIN | in | RF | 50 Ohm single-ended input (balun_in), referenced to VSS |
| RFOUT | out | RF | 50 Ohm single-ended output (balun_out), referenced to VSSO |
| VCC | supply | 1.9-2.1 V | RF core: collector taps through their feeds, VCAS |
| VDDL | supply | 1.14-1.26 V | bias: DACs, replicas, references' R_ref, comparators |
| VSS | ground | | the RFIN pad's ground: the input's reference and the supplies' return; the input balun returns here |
| VSSO | ground | | the RFOUT pad's ground: the output's reference; the output balun returns here. VSS and VSSO meet on the die only through its ground plane (spice/die_return.spice); keep the two baluns' returns apart (Integration) |
| EN | in | VDDL | enable: the bias (DACs, VCAS) on. Raise it only once VCC and VDDL are within their ranges, because an EN raised during a supply ramp can end the search on wrong codes, outside the calibrated-current row. Low draws nothing from VCC. |
| IBIAS | in | VDDL | DAC reference current, 150 uA at 27 C (50 uA a DAC), PTAT |
| IREF1, IREF2, IREF3 | in | VDDL | the stages' current references, sunk from the pins: 1, 1.25, 1.25 mA at 27 C, PTAT |
| D1[4:0], D2[4:0], D3[4:0] | in | VDDL | the stages' DAC codes, from the logic |
| H[2:0] | in | VDDL | the half-LSB cells, from the logic |
| CLKC | in | VDDL | the comparators' clock, from the logic |
| CMP1, CMP2, CMP3 | out | VDDL | the comparators' decisions: 1 = stage current above target |

`ridgeband_cal` (rtl/ridgeband_cal.sv, the logic beside it): clk (40 MHz from the system), rst_n, en, cmp[2:0] in;
code1..code3[4:0], half[2:0], bias_en, clkc, done out. bias_en drives EN, codeK drives DK, half drives H, clkc
drives CLKC; CMPk returns as cmp[k-1]. done's rated load, as the wake bench draws it where DONE leaves the IP: one sg13g2 gate input
and 50 fF of route (about 300 um); under about 15 fF of route the kit buffer that drives DONE lifts its own output
over the 1.32 V lv limit as done falls (docs/design-notes.md, DONE load).

## Supplies, conditions and references

| item | value |
|---|---|
| VCC | 1.9 to 2.1 V (RF core) |
| VDDL | 1.14 to 1.26 V (bias and logic); no sg13_lv device may see more than 1.32 V |
| temperature | 0 to 85 C |
| corners judged | tt (2.0/1.2 V, 27 C), slow_hot (ss, wcs, 1.9/1.14 V, 85 C), slow_cold (ss, wcs, 1.9/1.14 V, 0 C), fast_cold (ff, bcs, 2.1/1.26 V, 0 C); mismatch with fixed seeds where a row says so |
| clock | 40 MHz on clk |
| references | proportional to absolute temperature (a constant-gm reference): I(T) = I(27 C) (T + 273.15) / 300.15 |
| stage currents | 8 IREFk each (replica N = 2, R_ref = 4 R_sense): 8, 10 and 10 mA at 27 C |

With EN low the IP draws nothing from VCC; the references still flow through R_ref from VDDL unless the system
switches them off with the IP.

## Wake timing

All three stages are searched at once. Edges are rising edges of clk; edge 1 is the first at which en, high, meets
setup (rtl/ridgeband_cal.sv gives the count):

```
en      ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
edge       1  2  B=3        B+8      +3 settle  +1 +1   (bit 3 ... bit 0: 5 cycles each)     B+36
bias_en  _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
codes    00000 | 10000 (wake-up wait W = 8) | trial bit 4 | S = 3 | clkc | read: keep/clear, next bit ... | final
clkc     ______________________________________________/‾‾\______ ... (5 pulses) ... _____________________
half     000 ..........................................................................| 111 (F = 3) .........
done     ______________________________________________________________________________________/‾‾‾‾‾‾‾\___
```

- Edges 1-2: en through the two-flop synchroniser; edge B = 3: bias_en = 1, codes 10000, half 000.
- W = 8 cycles of wake-up, then for bits 4 to 0: S = 3 cycles to settle (each code change settles to 0.1 LSB
  within them), clkc high one cycle, low one cycle, the decision read (cmp = 1: clear the bit), the next trial bit
  set on the same edge.
- After bit 0: half = 111 (the half-LSB cell rounds the truncating search), F = 3 cycles, done = 1 at edge B + 36;
  clkc stays low while done is high.
- done rises 38 to 39 clock periods after en (950-975 ns at 40 MHz). en low clears bias_en, the codes, half,
  clkc and done from any state, a search cut short included.

## Figures

Every row of the specification, worst over the four corners and the seeded samples of the run (printed by `python3 -m ridgeband.datasheet --table` from that run's spec/values.csv). Margin: distance to the limit, negative where missed.

| row | limit | worst | where | margin | simulated | status |
|---|---|---|---|---|---|---|
| gain | >= 15 dB | 15.8 dB | slow_hot | +0.8041 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| bandwidth | >= 20 GHz | 23.2 GHz | fast_cold | +3.2 GHz | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| input_match | <= -8 dB | -11.55 dB | fast_cold | +3.548 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| stability | >= 1 | 1.072  | fast_cold | +0.07195  | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| cm_stability | >= 1 | 1.027  | fast_cold | +0.0273  | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| noise_figure | <= 11 dB | 10.18 dB | slow_hot | +0.8163 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| noise_figure_stretch | <= 8 dB | 10.18 dB | slow_hot | -2.184 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | missed (stretch) |
| function_tt | >= 15 dB | 30.04 dB | tt | +15.04 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| function | >= 15 dB | 15.56 dB | slow_hot | +0.5594 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| wake_time | <= 1500 ns | 960.6 ns | slow_hot | +539.4 ns | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| wake_settled | <= 2 % | 0.05517 % | fast_cold | +1.945 % | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| final_codes_gain | <= 1 dB | 0.2766 dB | fast_cold | +0.7234 dB | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| calibrated_current | <= 5 % | 3.222 % | slow_cold sample 7 | +1.778 % | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| startup | >= 2 | 2  | tt | +0  | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| lv_stress | <= 1.32 V | 1.289 V | fast_cold | +0.03127 V | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| power | <= 105 mW | 84.67 mW | tt | +20.33 mW | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| dac_span | >= 30 % | 30.37 % | slow_cold sample 14 | +0.3727 % | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| quantisation | <= 2 % | 1.977 % | fast_cold sample 8 | +0.02307 % | transistors (the stage cores, bias_dac1 and replica1 extracted) | met |
| comparator_offset | >= -1.5 and <= 1.5 % | -0.9016 % | fast_cold, 3sigma of 30 samples | +0.5984 % | transistors (the StrongARM, schematic: not drawn) | met |
| ratio_error | <= 2 % | 2.99 % | slow_hot sample 5 | -0.9899 % | transistors (the stage cores, bias_dac1 and replica1 extracted) | missed |
| model_agreement | <= 1 dB | 0.5075 dB | slow_hot | +0.4925 dB | model (gain against the transistor chain) | met |
| p1db_stretch | >= 0 dBm | -1.017 dBm | slow_cold | -1.017 dBm | model (gain against the transistor chain) | missed (stretch) |
| logic_bench | <= 0 | 0  | tt | +0  | RTL | met |
| logic_reset | <= 0 | 0  | tt | +0  | RTL | met |
| flow_violations | <= 0 | 0  | tt | +0  | routed logic | met |
| flow_setup_slack | >= 0 ns | 1.45 ns | tt | +1.45 ns | routed logic | met |
| flow_hold_slack | >= 0 ns | 0.1233 ns | tt | +0.1233 ns | routed logic | met |

Stretch rows are printed and gate nothing; ratio_error is open after three recorded attempts
(docs/attempts/ratio_error.md). "transistors (the stage cores, bias_dac1 and replica1 extracted)" means the whole
circuit in ngspice with lna_stage1 (stage 1's core), lna_stage (the core of stages 2 and 3), bias_dac1 and replica1
as signoff extracts them from their layouts (capacitance only) and every other block as its schematic (the DACs and
replicas of stages 2 and 3, the comparators, vcas_bias) or its lumped model (windings, feeds, returns); signoff
names such a run "on the schematic", since not every block is drawn. Capacitance only: the straps' resistance and
inductance are in no run that signoff makes; with their estimate put in by hand, the gain at 140 GHz at slow_hot
falls from 15.80 to 13.54 dB, under the gain row, and mu falls under 1 in the band at tt and fast_cold (0.93 and
0.67; an oscillation at fast_cold with the straps' mutual inductance), from the inductance of the VC bus in the cascode bases (design notes, "Drawn core: lna_stage1" and "The VC
bus was left out of the strap model"; signoff/pending, gain_with_straps and strap_model_vc). These L are
estimates: the drawn cores' gain and stability with their wiring are not shown. The noise figure is from .noise (ngspice has no periodic noise analysis; the circuit is not
clocked while it amplifies). The model rows are the Verilog-A model (model/ridgeband_lna.va) fitted at each corner
on block runs of the stage cells and on the recorded compression sweep (docs/p1db.md).


## The band

The bandwidth row is measured about the passband's peak: the contiguous band around the largest gain from 100 to
200 GHz where the gain stays within 3 dB of that peak, and 0 when 140 GHz lies outside it (ridgeband/rf.py,
band_about_peak). The same run's sp files at the calibrated codes:

| corner | peak gain | at | gain at 140 GHz | band within 3 dB of the peak | bandwidth | least gain 130-150 GHz |
|---|---|---|---|---|---|---|
| tt | 30.29 dB | 139 GHz | 30.26 dB | 127.9-151.4 GHz | 23.5 GHz | 28.00 dB |
| slow_hot | 16.04 dB | 137 GHz | 15.80 dB | 121.9-149.1 GHz | 27.2 GHz | 12.59 dB |
| slow_cold | 22.65 dB | 137 GHz | 22.50 dB | 125.1-149.7 GHz | 24.6 GHz | 19.49 dB |
| fast_cold | 39.90 dB | 145 GHz | 39.80 dB | 131.4-154.6 GHz | 23.2 GHz | 35.85 dB |

140 GHz lies inside the band at every corner, and the peak within 5 GHz of it. The least gain from 130 to 150 GHz
at slow_hot, 12.59 dB, misses the plan's 15 dB goal (signoff/pending, band_least_gain_130_150): the stages' MAG
falls about 1.4 dB a stage from 140 to 150 GHz.

## Integration

- Keep the two baluns' returns apart: VSS (the RFIN pad's ground) and VSSO (the RFOUT pad's ground) meet on the die
  only through its plane. A return that both baluns share is a feedback path around the chain's gain; `make
  return-sweep` (docs/returns.md) gives the largest shared return that keeps mu >= 1: 0.7 pH at tt, 2 pH or more at
  slow_hot and slow_cold, 0.1 pH at fast_cold (nominal devices, 2026-12-23).
- The references are PTAT and are not switched by EN (Supplies, conditions and references).

## Curves

Gain (S21) and input match (S11) at the calibrated codes, four corners (sp bench):

![gain and S11](img/gain_s11.png)

Noise figure, 290 K source, four corners (noise bench):

![noise figure](img/nf.png)

The wake at tt, logic co-simulated: a cold enable, done, a disable, an enable cut short mid-search, a warm
re-enable, done and the 140 GHz tone (wake bench):

![wake](img/wake.png)

bias_dac1's transfer over the 32 codes with the half cell on, loaded by its replica and stage 1, sample 1 of each
corner (dac bench):

![DAC transfer](img/dac.png)

The model against the transistor chain over code, all three stages moved together from the calibrated codes; the
fit uses the offsets -8, 0 and +8, the others are not fitted on (model bench):

![model against transistors](img/model.png)

The drawn blocks (Magic Tcl scripts in layout/; DRC 0 and LVS match in their own configurations):

![stage 1](../layout/lna_stage1.png) ![stages 2 and 3](../layout/lna_stage.png) ![bias DAC 1](../layout/bias_dac1.png) ![replica 1](../layout/replica1.png)

## Where the figures come from

The CI run on a clean clone of commit 62aeeb8 (2026-12-23, 23:03 to 23:22 UTC on 8 cores; `.ci/run` exit 0):
`make test` passed (115 tests), the four block configurations SIGNOFF PASS, and signoff/ridgeband_lna.toml SIGNOFF
OPEN (spec checks 992 s, 24 of 25 items passed: ratio_error open; faults 139 s, 3 of 4 caught: the base feed's
damping fault by cm_stability, the cascode-base fault by model_agreement, the logic fault by logic_bench; the
stages' CB-base damping fault no longer caught, listed in signoff/pending). The table and the plots above were made
from that clone's build/signoff/ridgeband_lna/spec by ridgeband/datasheet.py, the band table from the same sp
files by ridgeband.rf.band_about_peak; the layout pictures are the committed ones (layout/*.png). The commits after
it change only documents.
