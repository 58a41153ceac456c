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
  1.2 mV at tt. Then open: fast_cold 3 sigma 1.80% of the sense drop (30 samples), against 1.5%; closed by the
  second cut below.
- **Bench sign error** in the first comp bench's search variable; fixed.

Second cut (design review of the first cut, R16 to R18). Figures from `signoff sim signoff/ridgeband_lna.toml comp
--corner C [--samples N] -j 2 --out build/h-comp-...` (2026-12-22), or from hand runs of the same deck on scratch
copies of the cell (nominal models unless seeds are named, kept in build/h-comp-hand, not in the project).

- **The unfinished comp bench could not run**: its lv scan compared `{$tp}.spr` inside an `if`, which ngspice does
  not expand, so every sample was void (tt, build/h-comp-tt, first run). Fix: copy into a vector of the const plot
  with `let` first; the scan itself now walks every sg13_lv device of the cell and of the bench's kit gates, pair
  by pair, and names the worst device and terminal pair, since the highest node less the lowest node over all
  nodes is a bound that no device need see.
- **The replica's unequal input impedances gave a 9.9 mV systematic offset.** With REF behind 250 Ohm and 0.1 pF
  and SENSE behind 62 Ohm and 0.4 pF (the architecture's R_ref = 4 R_sense), the first-cut cell read 3.9% of the
  sense drop at tt with no mismatch (the unfinished deck, build/h-comp-tt0). Cause: at the clock edge the tail
  falls ~0.5 V and drags both gates down through the pair's gate capacitance (~0.3 V on GP with a series filter);
  equal charge on unequal impedances is a differential input. An internal rppd (1/12 um) in series with each gate
  left 7.5 mV (hand run, tt): the gates recover within ~1 ns, during the integration. Fix: a sampled input. PMOS
  track switches (gate CLK) connect INP and INN to 2.4 pF hold caps while CLK is low and open before the tail,
  whose clock passes two small inverters, turns on; the kick then lands on the hold caps, alike on both sides.
  Systematic offset after the fix: -0.065 mV at fast_cold, -0.001 mV at slow_hot (hand runs).
- **The latch NMOS set the offset** once the input was sampled: with DP and DN resting at VDDL less a threshold
  (reset through M3/M4 only), M3/M4 conduct from the edge and their mismatch is hardly divided (M3/M4 alone: sigma
  0.73% of the drop, fast_cold, seeds 1-12). Fix: weak PMOS precharge of DP and DN to VDDL (M9/M10) with the
  equaliser MEQ (R16): the pair integrates before the latch NMOS turn on (0.41%, same seeds).
- **A weak tail did not decide in time at slow_hot.** M0 at 0.5/1 um raised the integration gain (an 8 mV source
  in series with M3's gate moved the offset by 1/6.1 of it, fast_cold) but gave no decision within 12 ns at
  slow_hot, and 30 seeds there read up to 19 mV, 4 of them with the range ends wrong (outputs not split when CLK
  fell). Fix: M0 1/0.5 um, 0.3 pF on DP/DN, latch PMOS short (4/0.13 um), latch NMOS L 0.5 um: decision 5.0 ns
  (fast_cold) to 10.9 ns (slow_hot) for 30 uV, of the 25 ns CLK high; M3 offset divided by 3.3 (fast_cold) to 4.0
  (slow_hot), M5's by 26 to 39 (hand runs, 8 mV in series with the gate).
- **Offset sizing.** Per group at fast_cold (seeds 1-16, the others' mismatch off): input pair 100 um2 0.25%,
  latch NMOS 8 um2 0.25%, latch PMOS 0.26 um2 0.10%, switches, reset and logic 0.03% or less. Fix: input pair 200
  um2 (200/1 um), latch NMOS 16 um2 (32/0.5 um), latch PMOS 4/0.13 um.
- **Overshoots over VDDL** (fast_cold, 1.26 V): OUTA 1.345 V at reset when DP/DN were precharged fast (DP's rise
  couples through M3/M5); OUTA/OUTB 1.292 V at the rising edge with 2 um reset PMOS (feedthrough); CKD 1.306 V
  (Miller kick of the first clock inverter's edge). Fix: M9/M10 0.5/1 um, M7/M8 1 um, clock inverters 0.5/0.3 and
  1/0.5 um.
- **SET and RST fired together** while both outputs dipped in common mode (isolation inverters of PMOS 1 um, NMOS
  0.5 um; tt), and QB undershot to -62 mV while the latch was pulled both ways (fast_cold). Fix: isolation
  inverters with a weak PMOS (0.5/0.5 um), trip 0.50 V at tt; the losing output stays at 0.63 V or more at every
  corner (hand runs at the trip point), so neither fires falsely.
- **R17: the NOR latch's series-PMOS node floated over VDDL.** Fix: cross-coupled inverters with weak PMOS
  (0.5/0.5 um), set and reset by NMOS pull-downs (0.5/0.13 um) from SET and RST; no stacked node. The wake bench
  at fast_cold then gave lv_vmax_v 1.31975 V (was 1.416 V; build/h-comp-wake-fc), and a hand rerun of its deck
  listing every pair over 1.295 V found only the bench's kit buffers on H1-H3 (1.31975 V), D10-D30 and DONE, none
  inside a comparator.
- **Result** (30 samples a corner, the row's 3 sigma about the mean, % of the sense drop): fast_cold -0.86/+0.82
  (sigma 0.281, build/h-comp-fc), tt -0.71/+0.68 (0.231, build/h-comp-tt), slow_hot -0.64/+0.62 (0.210,
  build/h-comp-slow_hot), slow_cold -0.54/+0.52 (0.177, build/h-comp-slow_cold). Worst lv terminal pair over the
  same runs 1.296 V (fast_cold sample 17, M3 gate-bulk: OUTB), from power-up with a 1 ns VDDL ramp; DP - DN at the
  edge 0.046 mV or less. The bench's clock buffer drives one comparator, the chain's drives three: with two more
  comparators on the bench's buffer (hand runs, no mismatch) the offset moved from -0.065 to -0.093 mV at fast_cold
  and from -0.006 to -0.005 mV at slow_cold, so the track switches still open before the tail turns on.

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
  review, R13) cannot be put in series with it, while the cells call that pin GND. tune/stages.py reads the stage
  current at the collector supply instead; the returns wait for the ground pin to be renamed in every cell.
- **Loop variables lost after `sp`** in the first cmstab deck: each `sp` makes a new current plot, and a `let`
  vector of the control loop made in the previous plot was no longer found. Fix: `setplot const` before each
  `let`, so the loop's vectors live in the constants plot.

## Common-mode stability

- **Where the cmstab minimum sits.** mu_cm_min is 1.0727 at tt, slow_hot, slow_cold and fast_cold (hand runs of
  the cmstab bench, 2026-12-22) and at every code; the least mu is the low-frequency floor of the collector
  pairs' port, which sees cc_feed's 1.2 Ohm route to VCC, not a peak in the band. A scratch copy with the stage's
  VCAS damping rppd shorted (0.01 Ohm, in both stage cells; tt and fast_cold) gave the same figure, so the bench has not yet been shown to fail a
  real slip in the feeds; the planted fault that must fail it stays in signoff/pending.

