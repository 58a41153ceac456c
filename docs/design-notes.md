# Design notes

Each design failure met, with its cause and fix. Figures name the run that made them (hand runs of
`signoff sim signoff/ridgeband_lna.toml BENCH --corner C`, 2026-12-22, unless stated).

## Signal path

- **First tuning peaked at 84 GHz.** The first-cut winding inductances (110 pH differential everywhere, 60 pH on
  the balun's single-ended sides) resonated with the stages' device capacitance far below the band: gain
  34 dB at 84 GHz, 18.8 dB at 140 GHz. Fix: the eight winding inductances were fitted (scratch Nelder-Mead
  on an ideal-bias copy of the chain, 300 evaluations, not kept in the project) for gain at 140 GHz with
  S11 <= -11 dB and a flat 127-153 GHz band, k = 0.70 and Q = 20 held fixed. Result on the sp bench at tt:
  32.9 dB, 27.2 GHz, S11 -13.1 dB, mu 1.046.
- **ngspice's `meas` after `sp` crashes** (segmentation fault, ngspice-45, seen on the scratch tuning deck). The
  sp bench writes raw files and measures in Python (ridgeband.post) instead.

## Bias loop

- **Trim pinned at code 31.** The first replica gave Q_ref too little voltage: R_E,ref = 600 Ohm at the DAC's
  ~0.3 mA left the core at ~0.5 mA an instance (first .op at tt: 0.51 mA at code 0, 0.67 mA at code 16), so the
  sp bench's trim ended at 31 31 31. Cause: Q_ref carries the DAC current less every base current of its stage
  (~50 uA), and the DAC's unit drains sat low. Fix: R_E,ref of five units (750 Ohm); trim codes then 16 17 17,
  and 10 10 10 with the final DAC.
- **The replica's hv PMOS mirror was too small for the DAC's compliance.** At W 20 um the diode PMOS carrying
  0.65 mA (code 31) pulled IDAC to 0.37 V at tt and the DAC's cascodes collapsed (found on the dac bench's
  stand-in load). Fix: MP1/MP2 160/0.5 um, ng 16; IDAC 0.86 V at slow_cold, 1.03 V at tt.
- **VCAS headroom.** VCAS must sit one VBE above SENSE (~1.82-1.84 V) while VCC may be 1.9 V, which leaves no
  room for a current source. First cut: vcas_bias sets VCAS = VCC - a (VCC - VBE) with a resistor and a diode,
  tracking at the paired corners only (R6 stays open for the mixed supplies).

## Comparator (strongarm)

- **Output latch loaded the two outputs unequally**: an SR latch hung directly on the StrongARM outputs gave a
  +-10 mV offset that followed the previous decision. Fix: identical isolation inverters between the outputs and
  the latch.
- **Internal nodes overshot VDDL**: with all four reset PMOS and a long input pair the pair's channel charge lifted
  DP/DN to 2.15 V (lv overstress). Fix: only the outputs are reset; a weaker tail. Internal maximum 1.24 V at
  fast_cold (comp bench).
- **Channel-charge mismatch dominated the offset** (sigma 2.9-3.8 mV). Fix: 0.6 pF cap_cmim on DP and DN; sigma
  1.2 mV at tt. Still open: fast_cold 3 sigma 1.80% of the sense drop (30 samples), against 1.5%.
- **Bench sign error** in the first comp bench's search variable; fixed.

## Bias DAC

- **Reference through an EN-gated hv cascode starved at slow_cold** (Vgs too low to pass 50 uA; currents -39%).
  Fix: IBIAS straight into the lv reference diode; EN low pulls IBIAS to ground through an in-cell inverter and
  pull-down.
- **Span centred with the half cell off.** I_base = 0.695 I_mid gives 30.2% with the half cell on (as the row is
  measured), 0.2% from the floor. Fix: I_base = 0.685 I_mid (139 unit fingers): 30.54% with the half cell on.

## Benches

- **Case-blind node names in the wake deck**: the logic's digital nets en, done, clkc and h1..h3 shared names with
  the IP's analog pins EN, DONE, CLKC and H1..H3 (ngspice names are case-blind), which tied the bridges to the
  pins and drove EN to 2.43 V. Fix: every digital net carries a g_ prefix.
- **The first tone window ran 170 ns** at 48 points a period (a 29 MB deck that did not finish in 25 minutes).
  Fix: 250 ps of tone at the end of the run, amplitude fitted over its last 70 ps.
- **`setplot noise1` failed** in the noise bench: ngspice numbers plots with one counter, so after the trim's
  operating points the spectrum plot is noise6. Fix: `setplot previous` after `noise`.
- **A cell's ground pin named GND is ground itself.** ngspice ties every node named GND to node 0, a subcircuit
  port named GND included (a two-line test deck, 2026-12-22: a 1 Ohm resistor from a port named GND to 0 carried
  no current). So a cell's ground current cannot be read at its pin, and a ground return of its own (design
  review, R13) cannot be put in series with it, while the cells call that pin GND. Fix: every cell's ground pin
  (xschem cells and the lumped SPICE cells) is VSS, and the chain joins each block's VSS to GND through a
  gnd_return of its own.
- **Loop variables lost after `sp`** in the first cmstab deck: each `sp` makes a new current plot, and a `let`
  vector of the control loop made in the previous plot was no longer found. Fix: `setplot const` before each
  `let`, so the loop's vectors live in the constants plot.

## Common-mode stability

- **Where the cmstab minimum sits: the collector port's own floor, not the bench.** Below ~1 GHz each two-port is
  unilateral (|S12| 2e-7 at 0.1 GHz), and with S12 = 0 mu is exactly 1/|S22|. The collector pairs' port sees
  about 2 Ohm (Z22 2.17 - j0.08 Ohm at 0.1 GHz, stage 2: cc_feed's 1.2 Ohm route and the winding halves to VCC),
  so |S22| = 0.917 and mu_cm_min = 1.0908 at tt, slow_hot, slow_cold and fast_cold, every code (cmstab, after the
  networks' refit; 1.0727 before the base feeds and ground returns of the design review's R13, 1.0846 between).
  The couplers and their 10 nF DC blocks are lossless and do not set it. The floor cannot hide a failure (a port
  with a negative resistance reads |S22| > 1 and mu < 1 wherever it sits), but it caps the figure, so
  mu_cm_min shows no margin. Read from the run's raw files, the least mu above 5 GHz is 1.126 at tt (5 GHz, the
  floor's shoulder) and 1.108 at fast_cold (279 GHz, stage 1's own pair, code 31).
- **fast_cold oscillated in common mode once every block had its own ground return (R13).** On the networks
  before the refit, cmstab at fast_cold gave mu_cm_min -0.625 (stage-1 bases to stage-3 collectors, code 31,
  223.9 GHz; every pair and code under 1 at 224-231 GHz) and the sp bench's mu_min 0.710 (code 31, 237 GHz);
  tt, slow_hot and slow_cold held 1.0846. Stage 3's base pair read |S11| 1.05 at 231 GHz, stage 1's collector
  pair |S22| 3.55 at 225 GHz. The stages' own straps sit in the common-mode loop (scratch copies of the fast_cold
  run, 150-300 GHz: with the three stages' returns at 20 mOhm the least mu was 1.178). Cause: the CB bases'
  decoupling (2 x cap_cmim 15 x 15 um at VC) returns through the stage's few pH, so above their ~86 GHz series
  resonance the CB bases see an inductance in common mode. Fix taken: RDD, a damping rppd in series with each
  CB-base decoupling cap (stage cells), 12.6 Ohm (scratch runs of code 31 at fast_cold with ideal resistors in
  series: 3 Ohm 0.89, 6 Ohm 1.03, 12 Ohm 1.16 at 40 points a decade); the differential gain does not see VC
  (sp slow_hot 16.98 dB before and after, hand runs). A second cure found on the same scratch copies,
  not taken: the base feeds' decoupling returned on their stage's local ground (gs1..gs3) instead of a strap of
  their own, 1.170 (and sp mu_min 1.0438 at fast_cold on the whole bench); with both, leaving RDD out no longer
  fails (1.0908 at fast_cold), so the planted fault below would then need another target.
- **Which slips in the feeds cm_stability feels** (scratch copies of the cmstab run after the refit, 200 points a
  decade; least mu over pairs and codes; 1.091 is the floor above; the 1.2 um cap_cmim lies outside the kit's
  7-75 um range and stands for a tap cap of ~2 fF):

  | slip | tt | fast_cold |
  |---|---|---|
  | none | 1.091 | 1.091 |
  | RDD left out of both stage cells | 1.081 (254 GHz) | -1.77 (214 GHz) |
  | RDD left out of lna_stage1 only | 1.091 | 0.882 (275 GHz) |
  | RDD left out of lna_stage only | 1.081 (254 GHz) | 0.844 (221 GHz) |
  | stage's series VCAS rppd (RCD) shorted, both cells | 1.091 | 1.091 |
  | VCAS decoupling caps a tenth (2 x 4.74 um) | 1.091 | 1.091 |
  | bb_feed damped branch left out | 1.091 | 0.873 (214 GHz) |
  | bb_feed damping rppd left out (cap to VSS) | 1.091 | -1.72 (202 GHz) |
  | bb_feed tap cap 1.2 um for 12 um | 1.091 | 1.091 |
  | cc_feed damped branch left out | 1.035 (62 GHz) | 0.606 (207 GHz) |
  | cc_feed damping rppd left out (cap to VSS) | 1.043 (27 GHz) | 0.904 (195 GHz) |
  | cc_feed tap cap 1.2 um for 12 um | 1.091 | 1.091 |

  The series VCAS rppd and the decoupling caps' size do not move the figure; the damping rppd of each decoupling
  around the stages' common mode does, and leaving one out fails the row at fast_cold only. Planted faults (tests/faults): stage_cb_damping_left_out (RDD out
  of both stage cells) and base_feed_damping_left_out (bb_feed's XRd out); on the patched copies cmstab gives
  -1.77 and -1.72 at fast_cold, and meets the row at tt, slow_hot and slow_cold.
- **The sweep stepped over the peak.** At 40 points a decade (6%, 13 GHz at 225 GHz) the least mu with RDD left
  out read 0.69 at fast_cold, and -1.77 at 200 points a decade (scratch copies). Fix: the bench sweeps 200 points
  a decade (1.2%), ~6 s a run by hand.
- **A fit judged only from 100 to 200 GHz was unstable out of band.** The first fit (per-stage runs 100-200 GHz)
  gave networks whose chain had S11 +5.1 dB at 222 GHz at fast_cold, code 31 (sp bench, hand run). Fix: the
  per-stage runs now sweep 20-300 GHz and the fit penalises mu under 1.04 anywhere in that span (the networks'
  own low-frequency floor is about 1.05); the common-mode part of that instability needed the fix above.
