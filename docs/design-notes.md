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

- **Where the cmstab minimum sits.** mu_cm_min is 1.0727 at tt, slow_hot, slow_cold and fast_cold (hand runs of
  the cmstab bench, 2026-12-22) and at every code; the least mu is the low-frequency floor of the collector
  pairs' port, which sees cc_feed's 1.2 Ohm route to VCC, not a peak in the band. A scratch copy with the stage's
  VCAS damping rppd shorted (0.01 Ohm, in both stage cells; tt and fast_cold) gave the same figure, so the bench has not yet been shown to fail a
  real slip in the feeds; the planted fault that must fail it stays in signoff/pending.

- **The ground returns made the stages' common mode oscillate.** With a 5 pH return per block (R13) and the
  refitted networks, the cmstab bench gave mu_cm_min 0.693 at fast_cold (stage 1's base-collector pair, code 31,
  224 GHz; hand run, build/sim_cm), and the sp bench's S11 rose to +5.1 dB at 222 GHz (mu_min -0.93; a first fit's
  networks). Cause: the CB bases' decoupling (2 x cap_cmim 15 x 15 um at VC) returns through the stage's few pH,
  so above their 86 GHz series resonance the CB bases see an inductance in common mode, and the cascode's common
  mode has a negative resistance at the collectors. Scratch runs of code 31 at fast_cold (150-300 GHz): all
  returns ideal, mu_cm 1.18; only the stages' returns ideal, 1.29; the passives' or VCAS feeds' returns ideal,
  no better. Fix: the decoupling damped, each cap in series with a 12.6 Ohm rppd (RDD0, RDD1 in both stage
  cells; 3 Ohm gave 0.89, 6 Ohm 1.03, 12 Ohm 1.16 in the scratch runs): cmstab fast_cold 1.091, sp fast_cold
  mu_min 1.088 (hand runs); the differential gain does not see VC (slow_hot 16.98 dB before and after).
- **A fit judged only from 100 to 200 GHz was unstable out of band.** The first fit (per-stage runs 100-200 GHz)
  gave networks whose chain had S11 +5.1 dB at 222 GHz at fast_cold, code 31 (sp bench, hand run). Fix: the
  per-stage runs now sweep 20-300 GHz and the fit penalises mu under 1.04 anywhere in that span (the networks'
  own low-frequency floor is about 1.05); the common-mode part of that instability needed the fix above.
