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
| RFIN | in | RF | 50 Ohm single-ended input (balun_in) |
| RFOUT | out | RF | 50 Ohm single-ended output (balun_out) |
| VCC | supply | 1.9-2.1 V | RF core: collector taps through their feeds, VCAS |
| VDDL | supply | 1.14-1.26 V | bias: DACs, replicas, references' R_ref, comparators |
| GND | ground | | every block's return |
| EN | in | VDDL | enable: the bias (DACs, VCAS) on; low draws nothing from VCC |
| IBIAS | in | VDDL | DAC reference current, 150 uA at 27 C (50 uA a DAC), PTAT |
| IREF1, IREF2, IREF3 | in | VDDL | the stages' current references, sunk from the pins: 1, 1.25, 1.25 mA at 27 C, PTAT |
| D1[4:0], D2[4:0], D3[4:0] | in | VDDL | the stages' DAC codes, from the logic |
| H[2:0] | in | VDDL | the half-LSB cells, from the logic |
| CLKC | in | VDDL | the comparators' clock, from the logic |
| CMP1, CMP2, CMP3 | out | VDDL | the comparators' decisions: 1 = stage current above target |

`ridgeband_cal` (rtl/ridgeband_cal.sv, the logic beside it): clk (40 MHz from the system), rst_n, en, cmp[2:0] in;
code1..code3[4:0], half[2:0], bias_en, clkc, done out. bias_en drives EN, codeK drives DK, half drives H, clkc
drives CLKC; CMPk returns as cmp[k-1].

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
| gain | >= 15 dB | 17.66 dB | slow_hot | +2.657 dB | transistors (stage 1, its DAC and replica extracted) | met |
| bandwidth | >= 20 GHz | 27 GHz | fast_cold | +7.004 GHz | transistors (stage 1, its DAC and replica extracted) | met |
| input_match | <= -8 dB | -13.85 dB | fast_cold | +5.847 dB | transistors (stage 1, its DAC and replica extracted) | met |
| stability | >= 1 | 1.088  | fast_cold | +0.08794  | transistors (stage 1, its DAC and replica extracted) | met |
| cm_stability | >= 1 | 1.09  | tt | +0.08992  | transistors (stage 1, its DAC and replica extracted) | met |
| noise_figure | <= 11 dB | 9.851 dB | slow_hot | +1.149 dB | transistors (stage 1, its DAC and replica extracted) | met |
| noise_figure_stretch | <= 8 dB | 9.851 dB | slow_hot | -1.851 dB | transistors (stage 1, its DAC and replica extracted) | missed (stretch) |
| function_tt | >= 15 dB | 33.38 dB | tt | +18.38 dB | transistors (stage 1, its DAC and replica extracted) | met |
| function | >= 15 dB | 17.46 dB | slow_hot | +2.462 dB | transistors (stage 1, its DAC and replica extracted) | met |
| wake_time | <= 1500 ns | 960.4 ns | slow_cold | +539.6 ns | transistors (stage 1, its DAC and replica extracted) | met |
| wake_settled | <= 2 % | 0.05778 % | fast_cold | +1.942 % | transistors (stage 1, its DAC and replica extracted) | met |
| final_codes_gain | <= 1 dB | 0.2933 dB | fast_cold | +0.7067 dB | transistors (stage 1, its DAC and replica extracted) | met |
| calibrated_current | <= 5 % | 3.276 % | tt sample 3 | +1.724 % | transistors (stage 1, its DAC and replica extracted) | met |
| startup | >= 2 | 2  | tt | +0  | transistors (stage 1, its DAC and replica extracted) | met |
| lv_stress | <= 1.32 V | 1.31 V | fast_cold | +0.00954 V | transistors (stage 1, its DAC and replica extracted) | met |
| power | <= 105 mW | 84.79 mW | tt | +20.21 mW | transistors (stage 1, its DAC and replica extracted) | met |
| dac_span | >= 30 % | 30.37 % | slow_cold sample 14 | +0.3727 % | transistors (stage 1, its DAC and replica extracted) | met |
| quantisation | <= 2 % | 1.977 % | fast_cold sample 8 | +0.02307 % | transistors (stage 1, its DAC and replica extracted) | met |
| comparator_offset | >= -1.5 and <= 1.5 % | -0.9024 % | fast_cold, 3sigma of 30 samples | +0.5976 % | transistors (the StrongARM, schematic: not drawn) | met |
| ratio_error | <= 2 % | 3.921 % | slow_hot sample 5 | -1.921 % | transistors (stage 1, its DAC and replica extracted) | missed |
| model_agreement | <= 1 dB | 0.1825 dB | slow_hot | +0.8175 dB | model (gain against the transistor chain) | met |
| p1db_stretch | >= 0 dBm | -0.907 dBm | slow_hot | -0.907 dBm | model (gain against the transistor chain) | missed (stretch) |
| logic_bench | <= 0 | 0  | tt | +0  | RTL | met |
| logic_reset | <= 0 | 0  | tt | +0  | RTL | met |
| flow_violations | <= 0 | 0  | tt | +0  | routed logic | met |
| flow_setup_slack | >= 0 ns | 1.45 ns | tt | +1.45 ns | routed logic | met |
| flow_hold_slack | >= 0 ns | 0.1233 ns | tt | +0.1233 ns | routed logic | met |

Stretch rows are printed and gate nothing; ratio_error is open after three recorded attempts
(docs/attempts/ratio_error.md). "transistors (stage 1, its DAC and replica extracted)" means the whole circuit in
ngspice with lna_stage1, bias_dac1 and replica1 as signoff extracts them from their layouts (capacitance) and
every other block as its schematic (stages 2 and 3, their DACs and replicas, the comparators, vcas_bias) or its
lumped model (windings, feeds, returns); signoff names such a run "on the schematic", since not every block is
drawn. The noise figure is from .noise (ngspice has no periodic noise analysis; the circuit is not clocked while it
amplifies). The model rows are the Verilog-A model (model/ridgeband_lna.va) fitted at each corner on block runs of
the stage cells and on the recorded compression sweep (docs/p1db.md).


## Where the response peaks

The gain rows are judged at 140 GHz and the bandwidth row, as its bench defines it, about 140 GHz's own level (the
band where the gain stays within 3 dB of the gain at 140 GHz). The response itself peaks below 140 GHz, where the
devices have more gain, and 140 GHz sits on its upper skirt (the same run's sp files at the calibrated codes):

| corner | peak gain | at | gain at 140 GHz | band within 3 dB of the peak |
|---|---|---|---|---|
| tt | 36.11 dB | 128 GHz | 33.60 dB | 117.3-141.3 GHz |
| slow_hot | 21.97 dB | 121 GHz | 17.66 dB | 107.9-136.6 GHz |
| slow_cold | 28.49 dB | 125 GHz | 24.89 dB | 113.4-138.5 GHz |
| fast_cold | 46.03 dB | 132 GHz | 44.98 dB | 123.0-146.2 GHz |

At slow_hot and slow_cold 140 GHz lies outside the 3-dB band about the peak. The networks were fitted for the
140 GHz gain at slow_hot with the bandwidth defined as above (docs/tuning.md); a fit that centres the band on
140 GHz has not been made. This is an open finding (docs/review.md).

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

![stage 1](../layout/lna_stage1.png) ![bias DAC 1](../layout/bias_dac1.png) ![replica 1](../layout/replica1.png)

## Where the figures come from

The CI run on a clean clone of commit 3a7ffeb (2026-12-23, 04:17 to 04:56 UTC; `.ci/run` exit 0): `make test`
passed, the three block configurations SIGNOFF PASS, and signoff/ridgeband_lna.toml SIGNOFF OPEN with only
ratio_error open (spec checks 2001 s; faults 124 s, 4 of 4 caught: the two damping faults by cm_stability, the
cascode-base fault by model_agreement, the logic fault by logic_bench). The table and the plots above were made from
that clone's build/signoff/ridgeband_lna/spec by ridgeband/datasheet.py; the layout pictures are the committed ones
(layout/*.png). The commit after it adds this datasheet and its plots, the README's figures, the review table and pending's
lines, and one check of the model bench: a compression record whose small-signal gain is over 0.5 dB from the
chain's now counts as stale too (hand run at tt after it: the same figures, build/m_tt2).
