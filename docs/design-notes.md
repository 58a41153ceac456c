# Design notes

Each design failure met, with its cause and fix. Figures name the run that made them (hand runs of
`signoff sim signoff/ridgeband_lna.toml BENCH --corner C`, 2026-12-22, unless stated).

Commits named below that are not in the history (b61826d, 1372e57, 6c6fb04, 80595b9, and the helpers'
dff66d3, 2bbb3b7, 41881a3) were made on the machine of an earlier session, shut down before its work landed; that
work is carried into the history as one commit (3b206e2, "Issue 12 work recovered"). Their runs' figures stand as recorded
then; the folders under /work named with them were on that machine.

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

- **VCAS 0.16 V under VCC cost the cascode its gain at slow_hot; the generator had no enable** (design review R15,
  tuning record). The first vcas_bias (R_up, a diode npn and R_v) held VCAS one VBE above SENSE, 0.16 V under VCC,
  where a stage's MAG at slow_hot is 8.37 dB against 8.82 dB at 0.05 V, and drew 0.54-0.67 mA from VCC with EN low.
  Fix: VCAS = VCC - 60 mV from a plain divider (R_up ~125 Ohm, R_v ~4.3 kOhm, same rppd width) switched by an hv
  NMOS on EN, plus the stages' cascode base currents through R_up (17 uA at fast_cold to 145 uA at slow_hot, from a
  scratch .op of the chain with an ideal VCAS). VCC - VCAS at the trim codes: 59.4 mV tt, 67.2 mV slow_hot, 57.3 mV
  slow_cold, 60.5 mV fast_cold (replica bench, --samples 0); Q1's Vce 0.63 V at slow_cold, Q2's at most 0.97 V. The
  cell gains an EN pin (port order VCAS VCC EN VSS), so the chain's line `xvb vcasl VCC gvb vcas_bias` becomes
  `xvb vcasl VCC EN gvb vcas_bias`. Cost: Q1's Vce no longer tracks Q_rep's (R6): a systematic +0.07 to +0.32% in
  the replica ratio at the four corners, -0.28 to +0.75% at the mixed supplies (docs/crossings.md).
- **It did not power down** (design review R15): VCC drew 0.54-0.67 mA with EN low through vcas_bias, VDDL ~6.2 mA
  through the references. Fix for VCC: vcas_bias switched by EN (above); wake bench at tt, EN low before the first
  enable: VCC 1.4 nA. The references are not the IP's to switch: each IREFk is a current that the system's
  reference sinks through R_ref from VDDL, and IBIAS one that it sources into the DAC's input (pulled to ground by
  the DAC with EN low); a switch in the IP would only push that source out of compliance. So the system switches its
  reference with EN, and while it is on the idle cost is VDDL (IBIAS + IREF1 + IREF2 + IREF3): 4.43 mW of the
  4.67 mW that the wake bench prints as power_off_mw at tt (3.83 of 3.89 mW at slow_cold). The IP's own 0.245 mW
  at tt is the three comparators, 68 uA each from VDDL with CLK low (scratch .op of the chain with EN low, tt).
- **The replica ratio misses 2% with N = 2: the kit's area draw is worth 1.55% an instance, not 0.8%.** The replica
  bench (20 samples at each corner, the cells of this note) gives a signed ratio error of mean +0.3 to +0.7% and
  sigma 0.8-1.2% per stage, 3.26% worst (slow_hot sample 3), 24 of 80 runs over 2%. Cause: the kit's
  `area = agauss(1, 0.1, 1)` scales each npn13G2 instance's IS, its re (28.5 Ohm at Nx=1, 28.5 mV at 1 mA) and its
  rth (11.3 kK/W), so a single instance degenerated by 300 Ohm at ~1.08 mA varies by 1.55% sigma (scratch deck of
  200 independent instances, tt, seed 7; 1.69% with self-heating off), where the plan counted only the 2.6 mV of
  VBE (0.8%). With rppd mismatch switched off the HBT part alone is sigma 0.6-1.1% (12 samples at tt); with the HBT
  mismatch off the resistor part is 0.28%. The core's own 8 instances give 1.55%/sqrt(8) = 0.55%, so no replica
  size meets the row while V(R_T) is 0.3 V; what would: more degeneration (the headroom is not there: Q_rep's Vce is
  0.41 V at slow_hot), or sensing the core's own tail voltage (I_core = V(E)/R_T, a ratio of like resistors only,
  with a comparator that works at ~0.3 V common mode). Left open for the architecture; the row stays pending.
  Done here: stage 1's R_E,rep from 8 units (4 branches of 2 in series, like stages 2 and 3) instead of 2, for the
  resistor part.
- **R_ref = 4 R_sense turned the comparator's kickback into an offset of 3-8% of the sense drop.** With R_sense two
  units in parallel and R_ref two in series, and REF's capacitance a quarter of SENSE's (the plan), the StrongARM's
  kick (7 to 106 mV of common mode on each input as its tail switches on, larger with less capacitance) drives unequal source impedances: a scratch
  transient of the comparator (strongarm as on main, nominal, CLK through a kit buffer) on these networks at the real
  common mode, offset found by a 12-step search on the reference current, gave +9.5 mV at tt with no added
  capacitance, +10.1 mV with 0.6 pF on SENSE and 0.15 pF on REF, +6.2 mV at slow_hot and +15.8 mV at fast_cold
  (0.6 / 0.3 pF), +3.9 mV even with 5.4 pF on both. Fix: R_iso (1.5 units, no DC current) between the replica's
  collector node and the SENSE pin, so each comparator input sees two units, and equal cap_cmim (0.6 pF) on both
  pins: the same scratch transient gives -0.02 mV tt, -0.04 mV slow_hot, -0.04 mV slow_cold, +0.03 mV fast_cold.
  The comp bench should model the inputs this way (R_sense + R_iso against R_ref, equal capacitance).
- **R_sense / R_ref units were too small for the 0.3% line of the error budget.** rppd w 4u l 1.65u has a local
  sigma of ~0.7% (rsh 1.5%/sqrt(area in um2), plus w and l), so the ratio of two-unit groups would be 0.7% sigma.
  Fix: units of w 24 um (l 11.3 um for stage 1, 9.0 um for stages 2 and 3: ~125 and ~100 Ohm), 0.1% each by the
  kit's own formula.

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

At the crossings (tune/crossings.toml). Figures from `signoff sim tune/crossings.toml comp --corner C --samples 0
--out build/h-lv/...` and `signoff sim signoff/ridgeband_lna.toml comp --corner C` (30 seeded samples), 2026-12-23,
or from scratch copies of those runs' decks with the cell's lines edited (build/h-lv/scratch, not in the project).

- **The output latch's reset kicked QB below ground: MPQ saw 1.331 V at x_slow_cold_high** (ss, 0 C, VDDL 1.26 V;
  1.302 V at x_mixed_low_high, on the same device). In a slow decision OUTB falls late and steeply, RST rises in
  ~0.25 ns and MNR (0.5/0.13 um) pulls Q from VDDL to 0.4 V in about as long. Q's fall couples into QB through
  MPQB's gate (0.5/0.5 um, on while QB is low) and the inverters' overlaps, while MNQ, which holds QB, turns off
  with Q and the weak MPQ has not yet turned on: QB dipped to -71 mV (the deck's trial at dv = 0, scratch). A set is
  its mirror: QB's fall kicks Q. Tried on the scratch deck (QB's dip at x_slow_cold_high): MNQ/MNQB 2 um wide, -71
  mV (0.3 um: -77 mV; no help, MNQ is off when the dip comes); MPQ/MPQB 0.3/0.13 um, -30 mV but a stronger PMOS for
  MNS/MNR to overcome; MNS/MNR L 0.5 um, -41 mV (-13 to -29 mV at fast_cold, slow_hot, x_mixed_low_high,
  x_passives_slow) with the set devices only about three times the weak PMOS; cap_cmim 7 x 7 um on Q and on QB, -7
  mV (-6 to -7 mV at the other four). Fix: CQ and CQB, 7 x 7 um (~75 fF, the kit's smallest cap_cmim), equal on both
  latch nodes; the set and reset devices keep their tenfold strength. Cost: CMP follows a dv = 0 decision 2.5 ns
  later at x_slow_cold_high (12.6 ns after the edge), 1.7 ns at fast_cold, 3.4 ns at slow_hot (16.5 ns after the
  edge), within the 25 ns CLK high, and the logic reads it 50 ns after the edge. The slower CMP edge also took the
  bench's kit inverter on CMP3 (xcb3, the logic's input) under the limit: the wake bench at x_slow_cold_high on the
  cell before the fix read 1.3418 V there (xcb3.xn0 source-drain, 2612.2 ns; a clean copy of 6c6fb04,
  build/h-lv/basewt), after it 1.3131 V in all (a bench clock buffer's own input stage, below).
- **Result**, comp bench with the clock feedthrough and the power-up ramp in every trial: worst lv pair at the
  nominal sample 1.3109 V at x_slow_cold_high (the bench's clock buffer, xb.xn0 drain-source: its own first stage,
  not the cell), 1.2962 V at x_mixed_low_high (the same), 1.2923 V at x_passives_slow (M3 drain-bulk, OUTA at
  power-up), under 1.19 V at the other three crossings. With 30 seeded samples a corner, comparator_offset (3 sigma
  about the mean, % of the sense drop) -0.90/+0.78 at fast_cold (sigma 0.280), -0.69/+0.61 at tt (0.216),
  -0.59/+0.54 at slow_hot (0.188), -0.52/+0.49 at slow_cold (0.169), no search range end wrong; worst lv pair 1.2961
  V (fast_cold sample 5, MPIB drain-gate), 1.2448 V tt, 1.1958 V slow_hot, 1.2086 V slow_cold.

## Bias DAC

- **Reference through an EN-gated hv cascode starved at slow_cold** (Vgs too low to pass 50 uA; currents -39%).
  Fix: IBIAS straight into the lv reference diode; EN low pulls IBIAS to ground through an in-cell inverter and
  pull-down.
- **Span centred with the half cell off.** I_base = 0.695 I_mid gives 30.2% with the half cell on (as the row is
  measured), 0.2% from the floor. Fix: I_base = 0.685 I_mid (139 unit fingers): 30.54% with the half cell on.

- **The logic's buffers lifted the DAC's H pins over the lv limit.** CI run of b1585c3: lv_stress 1.3202 V at
  fast_cold, on the kit buffer driving H2 (xbuf_h2.xn1, source-drain) 0.36 ns after EN began to fall; the H pins
  carry only the half cell's cascode gate. A scratch copy of that run with 96 fF on each H and D pin held H to
  1.267 V (from 1.320 V), which fits a bump coupled through the buffer's own output stage and divided by the
  pin's load. Fix: cap_cmim 8 x 8 um on each code and half-cell input inside bias_dac and bias_dac1: lv_stress
  1.3101 V at fast_cold (hand run, build/m_wake_fc), now on the DONE output's buffer. At the crossing
  x_slow_cold_high that buffer reaches 1.3386 V (`make crossings`, docs/crossings.md); mended by DONE's rated
  load (Benches, below).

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

- **The dac bench's stand-in load** (design review R19): a diode PMOS, its twin and an npn built in the bench.
  Fix: the DAC drives replica1, whose VB feeds stage 1's bases through bb_feed (collectors through cc_feed,
  cascode bases from vcas_bias), and IBIAS and IREF1 are PTAT as the fixture draws them. Two failures on the way:
  IBIAS's 100 kOhm shunt (the fixture's value, for 150 uA) added 14% to one DAC's 50 uA, so the stage sat two codes
  higher than in the chain (now 300 kOhm, the fixture's shunt shared three ways); and a fresh .op at each code failed
  to converge at code 31 at slow_hot (sample 18), where the replica saturates (Q_rep's Vce ~0.2 V at 11.6 mA): the
  codes are now stepped with `alter` from the previous solution. 80 runs: span 30.389% worst (slow_cold sample 15),
  LSB 1.981% worst (fast_cold sample 11); the target 8 I_REF lies inside code 0 to 31 at every corner.
- **The wake bench's PWL times were rounded.** The enable's were written with 4 digits, so 1300.2 ns printed as
  1.3e-06, the same time as the edge's start: the 200 ps edges were steps. The tone's were written with 7 digits
  (1 ps at 3.1 us) although its points are T/48 = 0.15 ps apart, so the 140 GHz tone had ~7 distinct times a
  period (1430 "non-increasing PWL time points" warnings at tt). Fix: 7 and 11 digits, and the tone's PWL no longer
  repeats its start point. Wake bench at tt: gain_tran_db 31.85 dB against 32.03 dB from the .sp at the final codes
  (31.96 dB with the rounded tone), no warning left.
- **DONE's bench load was 5 fF, so the buffer's own output stage lifted DONE over the lv limit.** `make crossings`
  (2026-12-23): lv_vmax_v 1.3386 V at x_slow_cold_high on the kit buffer that drives DONE (xbuf_done.xn1,
  source-drain, 1300.34 ns, as EN falls and done drops), 1.3198 V at x_mixed_low_high. DONE leaves the IP for the
  system's logic, yet the bench hung only 5 fF on it. Cause: as the buffer's first stage switches, its output
  stage's gate-drain capacitance couples the edge into the light pin before the output devices take it (as on the H
  and D pins, Bias DAC above). A scratch deck of the buffer alone (input a 100 ps edge, as the bench's bridge gives
  it; x_slow_cold_high's models), DONE's peak: 5 fF 1.338 V; one sg13g2_inv_1 input alone 1.359 V (the gate's own
  output swing returns through its gate-drain capacitance); the inverter and 10 fF 1.307 V, 25 fF 1.286 V, 50 fF
  1.275 V and the inverter's own output 1.278 V (DONE 1.273 V at x_mixed_low_high, 1.271 V at fast_cold). Fix: the
  bench loads DONE with the rated load of an integrator's logic input, one kit gate input (sg13g2_inv_1, its lv
  devices scanned with the rest) and 50 fF of route (~300 um at the ~0.15 fF/um that the logic's own output load
  assumes in its constraints), which the datasheet is to state as DONE's rated load. Less than about 15 fF of route
  beside the gate brings the overshoot back at x_slow_cold_high (at 10 fF the inverter's own output reached 1.327
  V). Wake bench (`signoff sim ... wake --samples 0`, build/h-lv): lv_vmax_v 1.3131 V at x_slow_cold_high, 1.2971 V
  at x_mixed_low_high, 1.2886 V at fast_cold (1.3105 V in the CI run of 3a7ffeb), each on a bench buffer's first
  stage (xbuf_clkc, xbuf_done: the node between its two inverters, which the bridge's 100 ps input edge lifts,
  whatever the load). The same run on a clean copy of 6c6fb04 (the bench and the comparator before these two fixes)
  read 1.3418 V at x_slow_cold_high, on CMP3's kit inverter (comparator, above).
- **The wake bench drew its references constant** (2 mA, N = 4, 5, 5) while the AC fixture drew them PTAT. Fix: the
  wake deck copies the fixture's reference lines, and its target is 8 I_REF with I_REF read from the run (the
  B-source's current plus its shunt's).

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
- **RDD left out no longer fails the row (the planted fault stage_cb_damping_left_out, a listed miss).** Hand runs
  of `signoff sim signoff/ridgeband_lna.toml cmstab --corner fast_cold --samples 0`, on main and on a copy with the
  fault's patch applied (2026-12-23, /work/scratch/nom_cm and /work/scratch/rdd_cm), least mu above 5 GHz a pair:
  stage 1's pair 1.131 (279 GHz, code 0) -> 1.054 (266 GHz) without RDD, stage 2's 1.128 (119 GHz) -> 1.079 (245 GHz,
  code 0), stage 3's 1.027 (138 GHz) either way, and the stage-1-to-3 pair 1.027 (138 GHz) either way. So RDD still
  damps the CB bases' common mode (about 0.08 of mu near 250-270 GHz), but since the band refit and the base tap's
  6 x 6 um decoupling no pair crosses 1 without it, and the row's least figure is stage 3's collector common mode
  at 138 GHz, which RDD does not reach. RDD stays; the fault stays in, unmet (signoff/pending).
- **The sweep stepped over the peak.** At 40 points a decade (6%, 13 GHz at 225 GHz) the least mu with RDD left
  out read 0.69 at fast_cold, and -1.77 at 200 points a decade (scratch copies). Fix: the bench sweeps 200 points
  a decade (1.2%), ~6 s a run by hand.
- **A fit judged only from 100 to 200 GHz was unstable out of band.** The first fit (per-stage runs 100-200 GHz)
  gave networks whose chain had S11 +5.1 dB at 222 GHz at fast_cold, code 31 (sp bench, hand run). Fix: the
  per-stage runs now sweep 20-300 GHz and the fit penalises mu under 1.04 anywhere in that span (the networks'
  own low-frequency floor is about 1.05); the common-mode part of that instability needed the fix above.

## Drawn core: bias_dac1

- **The hv cascodes came out 70 um tall.** The kit's Magic generator takes `w` as the width of one finger, not the
  device's total; the first script gave it nf x 1 um, and the KLayout deck found thousands of faults in the oversized
  devices (signoff run signoff/bias_dac1.toml --only drc,lvs). Fix: w 1, nf fingers.
- **MIP extracted as a lateral pnp (pnpMPA).** Magic's `ntap` type is the kit's ntap1, whose GDS grows nBuLay over the
  whole well it sits in; the well tie of MIP put MIP over nBuLay and netgen saw a pnpMPA in its place (same run).
  Fix: the well tie is plain n+ (`nsd`/`nsc`).
## Drawn core: lna_stage1

Stage 1 and the cell of stages 2 and 3 are drawn by one shared script, layout/lib/cascode_stage.tcl (4 and 5 column
pairs), sourced by layout/lna_stage1.tcl and layout/lna_stage.tcl. Figures below are from hand runs of 2026-12-23
in build/h-lay (`signoff sim ... --out build/h-lay/...`, `signoff run` of the block configurations), unless stated.

- **LVS refused the schematic's estimated wire loads.** `signoff run signoff/lna_stage1.toml --only drc,lvs`
  fails lvs with "the schematic holds ideal elements": CWE (8 fF), CWXP and CWXN (4 fF each) are ideal capacitors
  and can't be drawn. Fix (the schematic's, not yet made): leave the three out of cells/lna_stage1.sch now that the
  block is drawn. With them left out of a scratch copy of the netlist, lvs matches (25 devices, 6 ports) and DRC
  finds no violation. In their place `signoff extract` gives E to VSS 9.5 fF and XP (XN) to VSS 4.6 fF plus 1.0 fF
  to E; 95.6 fF of wiring in all (pex check, lna_stage1.wiring_fF).
- **R_T is drawn 2.05 um long for 2.045 um.** Magic's rppd generator centres the body on the 5 nm grid; lvs
  accepts it (within 1%). Hand operating point at tt, bases at 1.2 V through 10 Ohm, collectors at 2.0 V
  (build/h-lay/op, plain ngspice on the kit's tt models): 8.433 mA extracted against 8.448 mA on the schematic.
- **The first drawing let wiring matter** (design review: the emitters on one 0.8 um Metal2 bus 57 um long, met by
  the tail at one point; bases and collectors fed from the outer columns; DC lines at 6-13 mA/um against 1-2).
  Cause: the P columns on the left and the N columns on the right, so each column's differential emitter current
  crossed the cell, and one tail tap. Fix: a new drawing. P and N columns alternate (P N P N ...), each pair a
  mirror image about its own axis, so a pair's differential emitter (and cascode-base) current turns round inside
  the pair, and the N set is the mirror of the P set about the centre line; one tail unit under each pair's axis
  with its own tap (Metal2 drop, a Via1 array of 81 cuts, Metal1 into the unit's upper end, its ring open at the
  top); the emitter strap (Metal2) through every pad joins the pairs into the one net E; BP, BN, CP, CN on Metal3
  buses fed at their centres (x = -+3.6 um, the pins); XP and XN on narrow Metal3 buses 4.6 um apart; the npn
  substrate rings contacted on both sides and tied on Metal1 to straps up both outer edges and the VSS bus; the
  decoupling caps at the two ends of the VC bus, each damped by its RDD below it; the VSS pin 20 um wide at the
  bus's centre, where the stage's ground return (a 20 um strap, spice/gnd_return.spice) lands. The script takes the
  slow_hot current of each path plus 20% and the tech LEF's limits (Metal1 1 mA/um, Metal2-5 2 mA/um, Via1-4 0.4
  mA a cut), computes the width or cuts needed, stops if the drawing is short and prints the table below; it stops
  too if the emitter and tail straps exceed 1% of a device's degeneration at 85 C.
- **Degeneration a device, from the cells.** Stage 1's deck (benches/stage1.sp) at slow_hot, rerun by hand: 9.546
  mA, V(E) 0.3955 V over 4 units, so 165.7 Ohm a unit; each unit carries one pair (two devices), so a device sees
  2 x 165.7 = 331.4 Ohm (V(E) / 1.193 mA) and 1% is 3.3 Ohm. The same units and density hold in lna_stage (5 units,
  10 + 10 devices). Straps a device of the outermost pair, emitter pad to the VSS pin (each pair's shared segments
  counted twice, the bus by the devices it carries): 1.52 Ohm at 27 C, 1.87 Ohm at 85 C (x 1.23), 0.56% (lna_stage1);
  1.71 and 2.11 Ohm, 0.64% (lna_stage), on the mirrored floor plan with the emitter strap Metal2-Metal5 stacked
  (below; make layout in build/h-lay4).
- **The interleaved buses first cost stage 1 its gain** (MAG at 140 GHz, slow_hot: 9.28 dB on the first drawing,
  8.32 dB on the first cut of this one; signoff run signoff/lna_stage1.toml). Cause: BP/BN, CP/CN and XP/XN each
  run the whole row side by side (Metal3+4, 2 um, 0.5-0.6 um apart): 10.6, 9.1 and 8.6 fF between the two of each
  pair, a differential capacitance that counts twice, and the one at the cascode node X costs gain directly.
  Fix: XP under its joints' Via1 arrays and XN under the Q2 row (0.6 um, 4.6 um apart), the Q2 base drop as two
  Metal1 legs beside (not over) the joint's Metal2, B buses 0.8 um and C buses 1.5 um of Metal3 alone, 1.8-2.0 um
  apart, the tail drop 2 um wide where it crosses the base buses: XP-XN 2.5 fF, BP-BN 1.7 fF, CP-CN 2.0 fF; MAG
  8.96 dB (lna_stage1), 8.95 dB (lna_stage). Node capacitance is still about twice the first drawing's (BP/BN
  8.6/10.8 fF against 4.7, CP/CN 9.1/11.6 against 5.0, X 13 against 8.5 fF, lna_stage1), since every bus now spans
  the whole row: the networks fitted on the first drawing peak at 98 GHz at slow_hot with these cells (sp below),
  to be refitted on them.
- **Via cuts, not metal, set the strap resistance.** The LEF gives 20 Ohm a Via1-4 cut (TopVia1 4 Ohm), so a
  tail tap through the rppd's own 9 terminal cuts would be 2.2 Ohm a pair, 4.4 Ohm a device (1.3%). Fix: the
  unit's ring open on top (gtc 0, full_metal 0) and the tap entering its upper end on Metal1 below an 81-cut
  Via1 array (0.25 Ohm). The bases and collectors keep one via array a level (10 and 8 cuts: 2.0 and 2.5 Ohm; Via1
  and Via2 on the far track, Via1 to Via4 on the near one: the twin buses below), where the current is a base
  current or goes into a high impedance.
- **Stage currents moved 0.66-0.70% with the straps in** (hand run as below, earlier drawing: VSS pin 2 um wide,
  45-cut tail arrays, VSS bus 4.8 um tall). Cause: the bus from the outer taps to a narrow pin and the tail array
  (2.9 Ohm a device at 27 C). Fix: 81-cut arrays, the VSS bus 7 um tall and the pin 20 um wide (where the return
  lands): 1.52-1.71 Ohm, and 0.41-0.43% (below).
- **The common mode oscillated at fast_cold once both stages were drawn.** cmstab at fast_cold (signoff sim
  signoff/ridgeband_lna.toml cmstab --corner fast_cold --samples 0, build/h-lay/cm_fc): mu_cm_min -1.52 (stage 2's
  collector pair, code 31, 199.5 GHz; stage 3's -1.31, stage 1's bases 0.75), and the sp bench's mu_min -1.83 at
  code 31, 190 GHz, with RDD at l 1.4 um (~22 Ohm). Cause: the drawn cells' larger E and VC capacitance moves the
  CB bases' common-mode resonance against the old damping. Fix: RDD l 2.8 um (~44 Ohm) in both schematics and the
  drawing: cmstab 1.0899 at fast_cold (the collector port's floor), sp mu_min 1.0911.
- **Per-net table** (as drawn now, on the mirrored floor plan below; printed by `make layout`, layout/lna_stage1.tcl,
  run in build/h-lay4; currents at slow_hot from the hand-run operating point above; R at 27 C from the LEF's
  sheet resistances and 20 Ohm a cut; squares = length / width; "needed" from the current + 20% and the LEF's
  limit; stacked layers share a current by their conductance; B and C: the P track piece by piece from its pin,
  the N one its mirror image):

  | net | path | I slow_hot (mA) | I +20% (mA) | layer | width (um) | needed (um) | squares | cuts | needed | R (Ohm, 27 C) |
  |---|---|---|---|---|---|---|---|---|---|---|
  | E | pad to the pair's axis (each device) | 1.198 | 1.438 | metal2+metal3+metal4+metal5 | 1.56 | 0.18 | 1.72 | - | - | 0.044 |
  | E | tail drop, strap to Via1 array (each pair) | 2.397 | 2.876 | metal2 | 2.00 | 1.44 | 3.46 | - | - | 0.356 |
  | E | tail Via1 array (each pair) | 2.397 | 2.876 | via1 | 4.40 | - | - | 81 | 8 | 0.247 |
  | E | Metal1 into the unit's upper end (each pair) | 2.397 | 2.876 | metal1 | 3.60 | 2.88 | 0.08 | - | - | 0.011 |
  | VSS | unit's lower end to the ring (each pair) | 2.397 | 2.876 | metal1 | 3.96 | 2.88 | 0.17 | - | - | 0.023 |
  | VSS | bus, tap 11.6 to 0.0 um from the pin's edge | 2.397 | 2.876 | metal1+metal2 | 6.86 | 1.24 | 1.69 | - | - | 0.099 |
  | X | Q1 collector Metal1 to the Via1 array | 1.193 | 1.432 | metal1 | 1.50 | 1.43 | 0.13 | - | - | 0.018 |
  | X | Via1 array | 1.193 | 1.432 | via1 | 1.50 | - | - | 12 | 4 | 1.667 |
  | X | Metal2 up to Q2's pad | 1.193 | 1.432 | metal2 | 0.80 | 0.72 | 6.08 | - | - | 0.626 |
  | CP/CN | Metal1 stub, strip to the via stack (each device) | 1.193 | 1.432 | metal1 | 3.00 | 1.43 | 0.92 | - | - | 0.124 |
  | CP/CN | Via1, Via2, Via3, Via4 each (each device) | 1.193 | 1.432 | via1 | 3.00 | - | - | 48 | 4 | 0.417 |
  | CP/CN | TopVia1 (each device) | 1.193 | 1.432 | TopVia1 | 2.60 | - | - | 9 | 2 | 0.444 |
  | CP/CN | bus, x -25.2 to -18.0 um (P; N mirrored) | 1.193 | 1.432 | TopMetal1 | 2.00 | 0.10 | 3.60 | - | - | 0.076 |
  | CP/CN | bus, x -18.0 to -14.4 um (P; N mirrored) | 2.386 | 2.864 | TopMetal1 | 2.00 | 0.19 | 1.80 | - | - | 0.038 |
  | CP/CN | bus, x -14.4 to -10.8 um (P; N mirrored) | 2.386 | 2.864 | TopMetal1 | 2.00 | 0.19 | 1.80 | - | - | 0.038 |
  | CP/CN | bus, x -10.8 to -3.6 um (P; N mirrored) | 1.193 | 1.432 | TopMetal1 | 2.00 | 0.10 | 3.60 | - | - | 0.076 |
  | BP/BN | Metal1 stub, strip to the via stack (each device) | 0.005 | 0.006 | metal1 | 1.85 | 0.01 | 1.26 | - | - | 0.171 |
  | BP/BN | Via1, Via2, Via3, Via4 each (each device) | 0.005 | 0.006 | via1 | 3.00 | - | - | 48 | 1 | 0.417 |
  | BP/BN | TopVia1 (each device) | 0.005 | 0.006 | TopVia1 | 2.60 | - | - | 9 | 1 | 0.444 |
  | BP/BN | bus, x -25.2 to -18.0 um (P; N mirrored) | 0.005 | 0.006 | TopMetal1 | 2.00 | 0.00 | 3.60 | - | - | 0.076 |
  | BP/BN | bus, x -18.0 to -14.4 um (P; N mirrored) | 0.010 | 0.012 | TopMetal1 | 2.00 | 0.00 | 1.80 | - | - | 0.038 |
  | BP/BN | bus, x -14.4 to -10.8 um (P; N mirrored) | 0.010 | 0.012 | TopMetal1 | 2.00 | 0.00 | 1.80 | - | - | 0.038 |
  | BP/BN | bus, x -10.8 to -3.6 um (P; N mirrored) | 0.005 | 0.006 | TopMetal1 | 2.00 | 0.00 | 3.60 | - | - | 0.076 |
  | VC | bus (Metal1), centre to each end | 0.020 | 0.024 | metal1 | 0.60 | 0.02 | 45.67 | - | - | 6.165 |
  | VC | Metal2 out to the stack | 0.020 | 0.024 | metal2 | 1.00 | 0.01 | 5.10 | - | - | 0.525 |

- **Hand run of the whole chain with the straps' R and L, on the final drawing: the gain row is missed** (slow_hot,
  nominal, 2026-12-23). A copy of the run folder of `signoff sim signoff/ridgeband_lna.toml sp --corner slow_hot
  --samples 0 --out /work/exp/straps/sp_sh` (both stage cores drawn, the networks of the band refit), with the kit's
  .spiceinit and one thread, codes held at the trim that the unchanged copy finds (18 20 20; the copy with straps
  finds the same), stage currents read as each stage's ground-return current, figures by ridgeband.post sp. Copy 1
  unchanged (/work/exp/straps/hand_c); copy 2 with the straps of both tables put between each device terminal and
  its net by layout/lib/add_straps.py, R x 1.23 (85 C), L at 0.85 pH/um from the strap lines
  (/work/exp/straps/hand_rl); copy 3 as copy 2 with the emitter strap's links between pairs at their drawn length
  (/work/exp/straps/hand_rl_pitch: 14.4 um, 0.2385 Ohm, 12.24 pH a link, which add_straps.py now takes from the
  stage scripts' `strap link` lines; the first cut took 5.35 um).

  | figure | copy 1 (capacitance only) | copy 2 | copy 3 (links as drawn) |
  |---|---|---|---|
  | stage currents, mA | 9.6294 / 12.1028 / 12.1029 | 9.5904 / 12.0508 / 12.0510 (-0.41/-0.43/-0.43%) | the same as copy 2 |
  | gain at 140 GHz | 15.80 dB | 13.74 dB | 11.05 dB |
  | least gain 130-150 GHz | 12.59 dB | 11.21 dB | 8.74 dB |
  | worst S11 130-150 GHz | -18.70 dB | -15.42 dB | -12.79 dB |
  | mu_min | 1.0813 | 1.0819 | 1.0821 |

  The currents hold (under 0.5%), but the gain row (15 dB) is missed by 4 dB with the straps' estimated L.
  Per-strap runs on copy 2 (/work/exp/straps/var_*, one group of straps kept, the rest 1 mOhm and 0 H): emitter
  straps alone 14.19 dB, base 15.28, X joint 15.67, collector 15.93, tail and VSS 15.78 dB; R alone 14.68, L alone
  14.80 dB. Each stage cell alone (tune.stages' deck at slow_hot, 1.19 mA an instance, VCAS 50 mV under VCC;
  /work/exp/le/mag.py, folders /work/exp/le/runs), MAG at 140 GHz:

  | cell | capacitance only | all straps (links as drawn) | links alone | all but the links | links at half |
  |---|---|---|---|---|---|
  | lna_stage1 | 9.91 dB | 8.33 dB | 8.87 dB | 9.28 dB | 8.84 dB |
  | lna_stage | 9.92 dB | 7.98 dB | 8.48 dB | 9.27 dB | 8.63 dB |

  The stage scripts first counted a shared B or C track segment's length once for L but n times for R (n, the
  devices it carries); L now counts as R does (layout/lib/cascode_stage.tcl, busr): the same MAG runs on the new
  strap lines (/work/exp/le2) moved by 0.02 dB at the most (lna_stage with all straps 7.96 dB).

  Cause: the mirrored floor plan puts each P device half a row from its N partner, so the whole differential
  emitter current of a side crosses x = 0 on the emitter strap (the centre link, 14.4 um, 12 pH: 10.6 Ohm at
  140 GHz, 5.3 Ohm a side) against the 6.4 Ohm 1/gm of a side's four devices (4.8 mA at slow_hot, 85 C); the B and C
  tracks, fed at the middle of each half, add their own series L. Most of the loss is in the stages themselves (their
  MAG falls 5.5 dB in all), so a refit of the networks could take back only the mismatch part. What bounds it, and the fix still open: the differential emitter loop must
  close within each P-N device pair (a P device beside its N partner, or the two rows facing across one short
  emitter strap), and a shorter row (fewer, longer npn13G2 instances) shortens every B and C track; each costs the
  bus crossings or the mismatch that the earlier plans met. 0.85 pH/um is one figure for every strap, with no
  mutual inductance and no field solver: the L are estimates. signoff extracts these cells with capacitance only
  (pending, stage_cells_resistance; gain_with_straps).

- **What the chain needs of a floor plan (the links' share, slow_hot).** The sp bench's run folder (`signoff sim
  signoff/ridgeband_lna.toml sp --corner slow_hot --samples 0`, /work/scratch/sp_sh, 2026-12-23: 15.80 dB, S11
  -18.70 dB) copied with the straps of `make layout`'s strap lines put in by layout/lib/add_straps.py and run again
  whole, trim search included (/work/scratch/cs_main, cv_*): all straps 11.28 dB, S11 -12.62 dB; the emitter links
  at a quarter of their L (3 pH a link, about a P-N pair's own loop) 14.34 dB, S11 -15.74 dB; the links taken out
  (1 mOhm, 0 H) 15.24 dB, S11 -16.08 dB. So closing the emitter loop within each pair is needed but not enough:
  the other straps (the B, X and C via stacks' R above all) still cost 0.56 dB of gain and 2.6 dB of S11 against
  the 1 dB mark, and a floor plan must also cut the stacks' resistance. By arithmetic on these figures (the chain's gain
  moving dB for dB with the sum of the three stages' MAG), keeping it at 15.3 dB needs a stage MAG with straps of
  about 9.75 dB, a cost of under 0.2 dB a stage.
- **A checkerboard floor plan, tried against the emitter loop (branch h-fp, not merged).** P and N columns
  alternating at 7.2 um, each N column the P column turned through 180 degrees, all Q1 emitters on one strap with each
  pad 7.2 um from its other-side neighbours; DRC 0 and LVS match for both cells (signoff run --only
  drc,lvs,pex,spec on the branch), 5045 and 5746 um2. Stage MAG at 140 GHz at slow_hot, capacitance only / with the
  straps (the MAG script above, folders /work/exp/fp): lna_stage1 13.48 / 11.21 dB, lna_stage 14.47 / 11.33 dB, but
  K 1.50 and 1.18 (3.4 before) and NFmin +0.6 dB. The failure: each B track crosses the other side's Q2 rows and each
  X bus passes the other side's base stacks (BN-XP 1.46 fF, BN-CP 1.15 fF and their mirrors), a cross-neutralisation
  that MAG rewards while K falls. With those four capacitors taken out of the extracted netlist (a sensitivity, not
  a drawing): 10.02 / 9.31 and 10.03 / 9.27 dB, so the straps then cost 0.7 dB against 1.6-1.9 dB on the mirrored
  plan. On the mirrored plan the rest of the straps' cost is via resistance (B, C and joint stacks, about 0.6 dB a
  stage), not track inductance (0.03 dB at the most). A second round on the branch (its commit dff66d3, folders
  /work/exp/fp2, variants drawn in a scratch copy of the script): K collapsed mainly because the BN and CP tracks
  (TopMetal1) run the whole row 6.3 um apart; a TopMetal1 strip tied to VSS between them gives MAG 10.14 / 9.37 dB
  (lna_stage1) and 10.16 / 9.34 dB (lna_stage), K 4.1, BN-CP 0.08 fF, DRC 0 and LVS match, but NFmin 7.78 dB
  against the mirrored plan's 7.28 (its X node is heavier, VC-X 3.8 against 1.9 fF) and BN-XP still 1.46 fF; the
  straps' remaining 0.77 dB is the B and C via stacks' resistance. Shields under the B crossings cut BN-XP to 0.6 fF
  at 0.2 dB more NFmin. Not taken into the product: neither drawing meets the straps' 0.5 dB mark and the NF cost
  was not run through the chain. The next candidate (not drawn): the two Q1 rows facing each other, each device
  turned through 90 degrees so that its B and C leave outward and its partner's emitter pad lies 7.2 um straight
  across, which keeps each side's B, X and C in its own half-plane with the short emitter loop.

- **Facing rows, drawn and refitted (branches h-fr and h-int, not merged).** Each P Q1 faces its N partner
  across one short emitter strap, all devices turned through 90 degrees, each side's B, X and C in its own
  half-plane, fewer via levels in the B and C stacks (a helper's seven drawings, h-fr commit 2bbb3b7; the shield
  raised to a fence on h-int, 41881a3). DRC and LVS pass; the straps cost 0.25-0.34 dB a stage (MAG 10.20 / 9.90
  and 10.22 / 9.88 dB at slow_hot, `make straps`) against 1.6-2.0 dB here. Refitted on the strapped cells (`make
  tune-drawn TUNE_STRAPS=1`), the chain with straps keeps the gain row at slow_hot (15.51-15.60 dB), but signoff's
  capacitance-only view falls to 15.02-15.16 dB and the wake bench's transient gain to 14.72-14.87 dB, under the
  function row. Cause: the fit cannot hold its margins for slow_hot gain, NF (these cells' NFmin is 0.15-0.2 dB
  higher) and fast_cold's mu (each cell's K 0.02-0.08 there) at once, and without the straps' loss fast_cold is
  harder still. Not taken; the figures, runs and what is left to try are in docs/attempts/gain_with_straps.md.

- **The VC bus was left out of the strap model, and it takes the chain's mu under 1** (signoff/pending,
  strap_model_vc). add_straps.py kept VC, the cascode bases' net, as one node; the Q2 row's differential base
  current (at 140 GHz about half the collector current, beta(f) near fT / f) crosses x = 0 on the VC bus as the
  emitter current does on the emitter strap. Now the stage scripts print `strap vcleg` (each Q2's two Metal1
  legs, 1.04 Ohm, 2.3 pH), `strap vcbus` (the 0.6 um Metal1 bus, 1.62 Ohm and 6.1 pH a pitch), `vcend` (on to the
  Via1 array, two cuts, and the Metal2 out, 11.0 Ohm), `vccap` (the 2 x 2 stack and TopMetal1 to the cap, 16.1
  Ohm) and `vcdamp` (the cap's bottom-plate stack to RDD, 15 Ohm), and add_straps.py puts them in; the net vc keeps
  its extracted capacitance at the bus's centre. `make straps` (build/straps, 2026-12-23): lna_stage1 9.91 / 9.59
  dB, K 3.40 / 2.03, NFmin 7.28 / 7.82 dB; lna_stage 9.92 / 9.47 dB, K 3.38 / 1.56, NFmin 7.29 / 8.26 dB (8.33 and
  7.96 dB without the VC bus): the bases' inductance regenerates, MAG rises at 130 GHz above the capacitance-only
  figure, K falls. The chain with straps (hand runs of the sp bench's folders, /work/scratch/cs_sh, cs_tt, cs_fc):
  slow_hot 13.54 dB, S11 -13.40 dB, peak 130 GHz, mu 1.073; tt 28.81 dB, mu 0.928 at 134 GHz (code 31); fast_cold
  38.23 dB, mu 0.671 at 146 GHz (code 31; 0.741 at the calibrated codes), against 1.072 with capacitance only.
  Variants at fast_cold (/work/scratch/cs_fc_*): the VC straps' L out, R kept, 1.071; the bus's and legs' L at a
  quarter 1.063; their R out, L kept, 0.769; the ends and stacks ideal, bus and legs kept, 0.797. So it is the
  inductance between each Q2 base and the bus's centre. A local cap from each column's bus node to VSS (50, 150 and
  400 fF, each with 3 pH and 2 Ohm, /work/scratch/vd_*) made it worse: 0.14 to 0.34. Not fixed: the L are
  estimates at 0.85 pH/um with no mutual inductance (the emitter strap, 4.4 um below, carries the loop's return),
  so the size of the effect is not known; what it shows is that the Q2 base return, not only the emitter's, must
  be short in the floor plan, and that the drawn cores' stability is not shown while only capacitance is extracted.
- **With mutual inductance the mirrored plan is worse, not better** (add_straps.py --mutual, `make straps`'
  third row). The emitter strap and the VC bus carry the two differential currents across x = 0 in opposite
  directions, 4.4 um apart; with their bars' partial self and mutual inductance (the stage scripts' `geom`
  lines, the kit's metal stack) each cell alone at slow_hot has K 0.93 (lna_stage1) and 0.76 (lna_stage), and the
  chain with straps oscillates at fast_cold (mu -0.54, S11 +8.2 dB; tt mu 0.37; /work/scratch/csm_*, 2026-12-23).
  Known-answer tests: tests/test_add_straps.py (Grover's filament formula, a bar's self term, a bar cut in two).
- **An interleaved floor plan cures it and costs node capacitance** (attempt 4 in
  docs/attempts/gain_with_straps.md; branch il, not merged). P and N columns alternating close both differential
  currents within each pair: with straps K stays near 4 and the chain is stable at every corner, the straps cost
  0.3 dB of chain gain; but each side's B and C tracks then run the whole row and each N stub passes under the P
  track, about 22 fF a node in the differential mode against 13.9, and the refit reaches 13.67 dB at slow_hot in
  signoff's view with four windings' parameters at their bounds. On the way: joining each side's Q1-Q2 joints
  with an X bus put XP and XN side by side over the whole row, 2.6 fF that raised NFmin by 0.4 dB; each leg's
  joint is now its own node on the branch, its schematics to match.

- **The schematic was a label grid with its run history in it** (devices scattered, a net label on every pin;
  RDD's sizing runs in the text beside it). Fix (2026-12-23): cells/lna_stage1.sch drawn as a circuit. The P half
  on the left, the N half its mirror about the centre line: the common-base Q2 row over the common-emitter Q1 row,
  the four instances of each row side by side, joined by bus wires (C bus, X bus, base buses, VC bus), the
  emitters of both halves on one E bus with the four tail units under it and the VSS rail under them; VCAS enters
  at the top through RCD on the centre line, the VC bus feeds the CB bases of both halves, and the decoupling
  (CCD0, CCD1) hangs from it beside the centre line with RDD0, RDD1 under it and their returns down to the VSS
  rail. Pins: BP and BN on the left (BN brought round below the VSS rail from the N half), CP and CN at the top,
  VCAS top, VSS bottom. The npn13G2 substrate pins carry a VSS label each (a wire from each would cross every
  bus). The kit's rppd symbol prints its value formula (about 110 characters) beside each resistor, which ran
  over the next device, so the rppd instances hide their symbol texts (hide_texts, not in the netlist) and carry
  their names as free text. One reason per device group stands beside it. The estimated wire loads (CWE, CWXP,
  CWXN) stay: the netlist was to stay as it was, and leaving them out is the open fix of the item above.
  Checks (hand runs, 2026-12-23, build/sch): `make netlists lvsnets layout`, then a script comparing the
  .subckt line and the sorted device lines of the old and new build/xschem/lna_stage1.spice: the same 28 device
  lines; `diff` of the two netlists differs only in xschem's sch_path comment (device order too is the same).
  `signoff run signoff/lna_stage1.toml`: SIGNOFF PASS (DRC, LVS 2 of 2, pex 137.0 fF of wiring, stage1_gain 8.96
  dB at slow_hot, its layout fault caught, 1 of 1).
- **RDD's sizing, as the schematic recorded it** (moved here from the schematic; hand runs of cmstab at
  fast_cold, code 31): mu_cm -1.77 at 214 GHz without RDD and 1.09 with 12.6 Ohm (l 0.7 um); with the networks
  refitted for the drawn stage 1, -2.35 at 202 GHz with 12.6 Ohm and 1.09 with l 1.4 um (~22 Ohm); with both stage
  cells drawn, -1.52 at 199 GHz with l 1.4 um and 1.09 with l 2.8 um. 12.6 Ohm at l 0.7 um was read by .op at
  res_typ. The schematic gave l 2.8 um as "~44 Ohm each"; no run made that figure. The kit symbol's value formula
  gives 12.6, 21.7 and 39.9 Ohm at l 0.7, 1.4 and 2.8 um (w 20 um), matching the .op figure at l 0.7 um and
  the ~22 Ohm given for l 1.4 um, so the schematic now says ~40 Ohm (not rerun by .op). The differential mode does not see VC.
- **Reasons shortened in the schematic.** The old text blocks are one line a device group now; what they said
  beyond that: the tail rppd, not the HBT area, sets the stage current, (VB - VBE) / R_T, since the kit draws a
  10% area mismatch per npn13G2 instance; fT ~315 GHz at Vce 1 V and 1 mA a device (tt, self-heating on), near
  the peak of 345 GHz at ~2 mA for half the power; Q1's Vce ~0.65 V, its collector one VBE under VCAS, which
  tracks the replica's SENSE; RCD keeps the shared VCAS line and its route inductance out of the CB bases' loop.

**The B and C buses were heavy, crossing and asymmetric; drawn again as twin buses** (runs of 2026-12-23 in
build/h-lay2 and build/extracted). The failure: with the interleaved columns every B and C bus of
the drawing above spanned the whole row on Metal3, P's and N's side by side 1.8-2.0 um apart, and each device
reached its bus by a Metal1 drop 1.85 um wide, the farther bus's drops 2.6-3.3 um longer and crossing under the
nearer bus. Extracted (`signoff extract signoff/lna_stage1.toml lna_stage1`): BP 3.52 fF to VSS + 2.90 to E, BN
5.93 + 3.03, BP-BN 1.71; CP 5.72, CN 8.60, CP-CN 2.00 (the first, non-interleaved drawing: 3.85 + 0.76 each, no
B-B or C-C coupling). Refitted on these cells, the chain's noise figure at slow_hot rose by ~0.6 dB and its gain
fell ~0.5 dB, and the P/N asymmetry turned differential signal into common mode (the refit's figures; not rerun
in this work). Cause: the farther bus of each pair
(BN, CN) carried longer drops (Metal1 is the heaviest layer per um); the two buses ran parallel over the whole row
and every farther drop crossed the nearer bus. Fix (layout/lib/cascode_stage.tcl, "B and C: twin buses"): each
pair of nets is a twin bus, mirror images about x = 0 but for one crossing. A net runs on a near track (Metal5)
over the half that holds its pin and on a far track (Metal3) over the other half; over each half the two nets lie
on different tracks and layers, and the far-track devices' Metal3 stubs pass under the near track at right angles.
The two nets cross once, between the two columns next to the centre line: L (the net whose column next to the
centre lies left of it) drops from Metal5 to Metal3 at x = -1.8 um, R leaves its far track at x = -5.4 um, climbs
beyond it to Metal5 and comes back to its near track at x = +1.8 um over L's far track. Each device has a short
Metal1 stub to a via array inside its own ring (Via1-2, on the near track Via1-4); the base buses are 0.6 um (base
current only), the collector buses 0.8-1.45 um by the devices each segment carries. The pins sit on the near
tracks on the columns next to the centre (x = -+3.6 um). Extracted, lna_stage1 (the table for lna_stage is in its
section):

| node | previous drawing | twin buses |
|---|---|---|
| BP, BN to VSS (+ to E) | 3.52 + 2.90, 5.93 + 3.03 fF | 4.87 + 2.82, 4.78 + 2.45 fF |
| BP to BN | 1.71 fF | 0.89 fF |
| B to X | BP-XP 0.48 fF | BP-XP 0.32, BN-XP 0.24, BN-XN 0.12 fF |
| CP, CN to VSS | 5.72, 8.60 fF | 6.69, 6.48 fF |
| C to X | CP-XP 0.85, CP-XN 0.42, CN-XN 0.89 fF | CP-XP 1.02, CP-XN 0.13, CN-XN 1.15 fF |
| CP to CN | 2.00 fF | 0.94 fF |
| wiring, all nets | 137.0 fF | 134.9 fF |

MAG at 140 GHz, slow_hot (`signoff run signoff/lna_stage1.toml`, SIGNOFF PASS: DRC 0, LVS match, faults 1 of 1):
9.36 dB, against 8.96 dB for the previous drawing (the same configuration run on a copy of the previous commit);
area 4527 um2. The chain's sp at slow_hot with both stages drawn and the networks as they stand in the chain
(`signoff sim signoff/ridgeband_lna.toml sp --corner slow_hot --samples 0`): gain_140_db 5.07 (previous drawing
0.91), s11_max_db -15.84 (-14.58), mu_min 1.0904 (1.0919), f_peak_ghz 108 (104); the networks still want refitting
on these cells. Met: C's P and N within 5% (6.69 against 6.48 fF; 3.2%), the couplings
halved. Missed by a little: B's P and N 6.3% apart (7.69 against 7.22 fF to VSS and E together; BP-E 2.82 against
BN-E 2.45 fF: R's crossing legs, P's in this cell, pass the centre tail drops). Missed, with the best figure: each node at most ~5 fF to VSS and E (B 7.2-7.7, C 6.5-6.7 fF),
BP-BN and CP-CN under 0.3 fF (0.89, 0.94 fF), B-E and C-X as small as the first drawing's (B-E 2.45-2.82 against
0.76 fF, C-X 1.02-1.15 against 0.68 fF). What bounds it, from Magic extractions (the kit's magicrc, ext2spice
cthresh 0) of cut copies of the drawing, stubs stopped short of the tracks: a bare device is 0.30 fF at its base and 0.29 fF at its
collector; each device's stub and via array add 0.7-1.0 fF (the via pads' fringe at every level and their nearness
to the emitter strap and the Q2 emitter pads, which is most of B-E and C-X); each net's tracks must span its
devices over the whole row (43 um in lna_stage1) at 55-70 aF/um on Metal3-5; the crossing adds 0.2-0.3 fF of
P-N coupling. A second set (taller via arrays for lower strap resistance, tracks further apart) was heavier by
~0.5 fF a node and gave 3.98 dB of chain gain at 140 GHz against 5.07 (same sp run): not kept.

**Hand run with the straps of the twin buses** (as the hand run above, on this drawing: build/h-lay2/hand_c and
hand_rl, the copies of build/h-lay2/sp_sh at slow_hot, codes held at 18 20 20, the straps of both cells by
layout/lib/add_straps.py, R x 1.23): stage currents 9.6292 -> 9.5884 mA (-0.42%), 12.1026 -> 12.0484 mA
(-0.45%), 12.1029 -> 12.0487 mA (-0.45%); worst S11 130-150 GHz -15.83 -> -15.52 dB; gain at 140 GHz 5.07 ->
3.26 dB. Both marks kept (0.5%, 1 dB). The same hand run on a copy of the previous commit: 0.41% and 0.43%, S11
-14.57 -> -14.32 dB, gain 0.91 -> 0.80 dB. The twin buses' straps are about twice the previous ones (base 8.4-18.7
Ohm a device against 4.5-10.1, collector 10.4-16.2 against 3.8-6.8 Ohm, at 27 C): the near-track devices' four via
levels, the crossing's joints and the far track's length; with the straps in, the gain at 140 GHz still stands 2.5
dB above the previous drawing's, and the strap resistance is a loss that signoff's capacitance-only extraction does
not see.

**The twin buses' straps cost the stage its gain and noise; B and C moved to the top metals and the cascode node
made lighter** (runs of 2026-12-23 in build/h-lay3: `make layout lvsnets`, `signoff extract` of both cells, the
strap lines put in by layout/lib/add_straps.py with R x 1.23 for 85 C, and a per-stage check built on tune.stages:
each cell alone as a differential two-port, slow_hot, 1.0 mA a device at 27 C x PTAT, VCAS 60 mV under VCC).
The failure: with the drawn straps' R and L in, the twin buses gave MAG 7.06 dB at 140 GHz and NFmin 8.34 dB in
lna_stage1, against 8.78 and 6.96 dB on the schematic; stage 1's NFmin sets the chain's noise figure and the MAGs
its gain. Cause: (1) the straps: Via1-4 at 20 Ohm a cut with 10 (base) and 8 (collector) cuts a level, four
levels on the near track, and 0.6-0.8 um Metal3/Metal5 tracks ~50 um long, 8.4-18.7 Ohm a base and 10.4-16.2 Ohm
a collector at 27 C; (2) the capacitance at the cascode node X. A sensitivity run (copies of the extracted
netlist with one group of capacitors taken out each time, the same check) showed that the B and C capacitances
move Zopt but neither MAG nor NFmin (they are lossless shunts at the ports), and that the 0.86 dB of NFmin that
the extraction added is all at X: every capacitor out 6.73 dB (below the schematic's 6.96 dB, which carries
its estimated wire loads CWE, CWXP, CWXN), every capacitor at X out 6.74 dB, X to VSS and E
out 7.33, XP-XN out 7.44, X to VC out 7.60 (lna_stage1, capacitance only, 7.82 with all in).
Fix (layout/lib/cascode_stage.tcl): (a) B and C on the top metals, the twin-bus plan kept: near track TopMetal2
straight over each device's via stack, far track TopMetal1, one crossing (L's jog on TopMetal1 through a TopVia2
joint; R's leg out beyond its far track on TopMetal1, back on TopMetal2 over L's far track at a right angle). Each
device has a short Metal1 stub to a via stack just outside its ring: Via1-4 arrays 3.8 um square (64 cuts a level,
0.31 Ohm), then on the near track TopVia1 (16 cuts), a TopMetal1 pad and TopVia2 (4 cuts); a far-track base goes
out on a Metal5 stub under the near track and up through TopVia1 under its own track, a far-track collector on a
TopMetal1 stub. Tracks 2 um wide (the DC limits need 0.1-0.2 um of TopMetal). Straps now 2.2-3.7 Ohm a base and
2.3-3.5 Ohm a collector at 27 C. The tail drops are 2 um wide all the way (away from the base stacks). (b) X: the
XP and XN buses on Metal5, 0.3 um wide, 4.7 um apart (XP over the P joints' Via1 arrays, XN under the Q2 row), a
Via2-Via4 pad on each own joint; the joints' Metal2 0.8 um (0.72 needed) and Metal1 1.5 um (1.43 needed); the VC
bus 0.6 um tall (6.2 Ohm centre to end, base current only) and its legs 0.4 um clear of the joints. Checks:
`signoff run signoff/lna_stage1.toml`: SIGNOFF PASS (DRC 0, LVS match, stage1_gain 9.51 dB at slow_hot, its
layout fault caught, 1 of 1), 178.7 fF of wiring, 5024 um2.

| netlist (per-stage check, slow_hot) | lna_stage1 MAG 130/140/150 GHz | NFmin | lna_stage MAG 140 | NFmin |
|---|---|---|---|---|
| schematic (no wiring) | 10.27 / 8.78 / 7.41 dB | 6.96 dB | 8.78 | 6.92 |
| twin buses, extracted (capacitance only) | 11.10 / 9.36 / 7.77 | 7.82 | 9.34 | 7.83 |
| twin buses, with the straps' R (x 1.23) and L | 8.67 / 7.06 / 5.57 | 8.34 | 6.97 | 8.38 |
| top-metal buses, extracted (capacitance only) | 11.22 / 9.51 / 7.95 | 7.54 | 9.49 | 7.55 |
| top-metal buses, with the straps' R (x 1.23) and L | 10.40 / 8.74 / 7.21 | 7.70 | 8.74 | 7.70 |

Met: MAG at 140 GHz with the straps >= 8.7 dB (8.74 dB in both cells); the capacitance-only figures within
0.8 dB of MAG and 0.16 dB of NFmin of those with straps. Missed: NFmin <= 7.2 dB with the straps (7.70 dB). What
bounds it: the cascode node. Extracted, lna_stage1 (twin buses -> now): X to VSS 4.82/5.59 -> 4.78/5.00 fF, X to E
1.85/1.08 -> 1.50/1.00, X to VC 2.72/2.97 -> 1.93/1.95, XP-XN 2.52 -> 1.32, C-X 1.01/1.15 -> 0.98/1.28 fF. A Magic
extraction (the kit's magicrc, ext2spice cthresh 0) of the cell with the X buses left out gave XP-XN 0.39 fF and
X to VSS 1.8 fF, against 1.61 and 2.8-3.0 fF with them (the same extraction): the buses, which must cross every
joint of the other side because the columns alternate and the schematic has one X node a side, are about 1.2 fF
of XP-XN (that Magic run was on the Metal5 buses 3.25 um apart, one step before the final spacing). The X changes
took NFmin with capacitance only from 7.82 to 7.54 dB: 0.20 dB for the Metal4 buses with the narrower joint
Metal2 and the VC legs moved clear, 0.03 dB for the 1.5 um joint Metal1 and the 0.6 um VC bus, 0.05 dB for
Metal5 and the wider spacing; moving the joints' Via1 arrays up, away from the emitter strap, took nothing (not
kept). The straps' R and L still cost 0.16 dB of NFmin and 0.77 dB of MAG: the via stacks (1.25 Ohm of Via1-4 and 0.8 Ohm of TopVia1 and TopVia2 a device) are most of it.
The cost, left open for the chain: the B and C nodes are heavier. Extracted, lna_stage1 (twin buses -> now): BP,
BN to VSS 4.87/4.78 -> 15.09/13.96 fF, to E 2.82/2.45 -> 4.63/4.68, BP-BN 0.89 -> 4.40, CP, CN to VSS 6.69/6.48
-> 15.93/14.94, CP-CN 0.94 -> 6.46 fF, most of it the 3.8 um via stacks from Metal1 to Metal5 at every device
(a first cut with the far-track bases on TopMetal1 stubs under the near track had BP-BN 6.27 fF). These are
shunts at the ports that MAG and NFmin do not see, but the chain's input and interstage networks were fitted on
lighter cells and must be refitted on these. Not run in this work: the chain (sp, noise, cmstab) on these cells,
the chain hand run with the straps, cmstab with the narrower VC bus (its R 3.7 -> 6.2 Ohm is in no extraction).

**The interleaved floor plan left the chain short; both cores redrawn on the mirrored floor plan** (runs of
2026-12-23 in build/h-lay4: `make layout lvsnets`, `signoff extract` of both cells, the strap lines put in by
layout/lib/add_straps.py with R x 1.23 for 85 C, then a chain check: the network fit of tune/fit.py from one fixed
start and five scattered about it, 2500 evaluations each, on the extracted cells, the slow_hot line read; and the
per-stage check above). The failure: with P and N columns alternating (P N P N ...), each net's bus must reach
every other column, so BP and BN (CP and CN, XP and XN) both span the whole row and must run side by side or
cross. The three drawings of that plan left the chain short of the rows (gain >= 15 dB, NF <= 11 dB at slow_hot)
with the straps in: the first redraw (Metal3 buses) 16.0 dB / 10.77 dB with capacitance only, 14.9 / 11.18 dB with
the straps; the twin buses 16.45 / 10.65 -> 14.0 / 11.48; the top-metal twin buses 13.1 / 10.86 -> 12.7 / 11.08
(the same chain check on those drawings, run before this work and not rerun here). Cause: heavy, coupled B and C
nodes (in the top-metal drawing BP, BN to VSS 15.1/14.0 fF, BP-BN 4.4, CP-CN 6.5 fF), long buses and their
crossings' joints (straps 2.2-3.7 Ohm a device). Fix (layout/lib/cascode_stage.tcl; layout/lib/add_straps.py maps
the P devices to the left columns): the mirrored floor plan. The P columns left of x = 0, the N columns their
mirror image on the right, at the same 7.2 um pitch; a column pair is two adjacent columns that one tail unit
serves (RT0 RT1 | RT2 RT3 in lna_stage1; in lna_stage two a side and the middle unit on x = 0, serving the two
innermost columns), each unit's tap dropping from the emitter strap between its two columns. The emitter strap,
which now carries the differential emitter current from P to N across x = 0, is Metal2 to Metal5 stacked with
Via2-Via4 arrays its whole length (0.044 Ohm pad to axis against 0.177 on Metal2 alone). Each side has its own B
and C track on TopMetal1 over its half only, fed at the middle of its half (the pins BP, CP at x = -14.4 um in
lna_stage1, -18.0 um in lna_stage, on a column there; BN, CN their mirror images), so no device is more than half
a side from its pin; the two halves' tracks end 4.2 um apart on the centre line; nothing crosses and no P track lies
beside an N one. XP and XN (Metal5, 0.3 um) each span their own half. Each device: a Metal1 stub, a via stack just
outside its ring (Via1-4 arrays 3.0 x 3.8 um, 48 cuts a level), TopVia1 (9 cuts) into the track.
Chain check, slow_hot, with the straps (capacitance only where run), the steps of this work:

| drawing (mirrored floor plan) | gain 140 GHz | NF 140 GHz |
|---|---|---|
| first cut: tracks on TopMetal2 (TopVia2 a device), 3.8 um stacks | 14.98 dB (16.02) | 10.47 dB (10.29) |
| tracks on TopMetal1, no TopVia2 | 15.11 | 10.46 |
| Metal1 stubs 3.8 um wide, C stack 4.76 um tall | 15.10 | 10.43 |
| stacks 3.0 um wide (B 3.8, C 4.76 um tall), B stub 1.85 um, C stub 3.0 um | 15.47 (16.31) | 10.38 (10.25) |
| that, B stack 4.15 um tall (54 cuts; not kept) | 15.38 | 10.44 |
| that, C stack 3.8 um tall (48 cuts; as drawn now) | 15.69 (16.43) | 10.32 (10.14) |
| stacks 2.6 x 3.56 um (the same 48 cuts), TopMetal1 pads 2.6 um: DRC fails (via and TopVia1 enclosures; not kept) | 15.84 | 10.43 |

fast_cold, as drawn now: mu(100-200 GHz) 1.040 with the straps, 1.067 with capacitance only; the chain check's
mu with a shared 0.5 pH return 0.459 with the straps and -0.003 with capacitance only (networks fitted by that
check, not the project's). Per-stage check (slow_hot, MAG at 140 GHz / NFmin, capacitance only -> with the
straps): lna_stage1 9.87 / 7.31 -> 8.93 / 7.43 dB, lna_stage 9.88 / 7.31 -> 8.79 / 7.48 dB (top-metal twin buses:
9.51 / 7.54 -> 8.74 / 7.70). Extracted, lna_stage1 (top-metal twin buses -> now): BP, BN to VSS 15.09/13.96 ->
9.34/9.34 fF, to E 4.63/4.68 -> 3.76/3.76, BP-BN 4.40 -> 0.30, CP, CN to VSS 15.93/14.94 -> 11.29/11.35, CP-CN 6.46
-> 0.30, X to VSS 4.78/5.00 -> 4.03/4.08, X to E 1.50/1.00 -> 1.60/1.60, X to VC 1.93/1.95 -> 1.90/1.87, XP-XN 1.32
-> 0.06, C-X 0.98/1.28 -> 1.27/1.27 fF; P and N equal to 1%. `signoff run signoff/lna_stage1.toml`: SIGNOFF PASS
(DRC 0, LVS match, stage1_gain 9.87 dB at slow_hot, 151.0 fF of wiring, 4941 um2; the planted fault
layout_vc_via_left_out caught by lvs, 1 of 1). Missed: the goal of 16.5 dB and 10.3 dB at slow_hot with the
straps (15.69 dB, 10.32 dB), and ~2 Ohm a device (bases 2.3-2.5 Ohm, collectors 2.2-2.5 Ohm at 27 C, stub, stack
and track). What bounds it: (1) the B and C capacitance, mostly the via stacks from Metal1 to Metal5 at every
device: the same chain check on a copy of the 3.8 um-stack netlist with every B and C capacitor halved gave 16.07
dB / 10.26 dB against 15.10 / 10.43 dB as extracted (a sensitivity, not a drawing), and the smaller stacks, with more R, beat the larger ones at every step above; (2) the
straps: per-stage check on the first cut with one group of straps taken out each time (lna_stage1 MAG at 140 GHz
8.93 dB with all): no L 9.29, no R 9.49, no emitter strap 9.30 (its L: the differential emitter current now
crosses the strap from P to N), no base straps 9.07, no collector straps 9.25, no Q1-Q2 joints 9.01 dB.
The strap model (layout/lib/add_straps.py) joins neighbouring pairs' emitter nodes by twice a pad's half strap
(5.35 um); on this floor plan the strap between two pairs' axes is 14.4 um, and the differential current crosses
those links, so the model's emitter inductance is low for this plan; it was left as it is, so that the figures
compare with the earlier drawings'. Not run in this work: the chain's own benches (sp, noise, cmstab) on these
cells and the chain configuration's faults check.

## Drawn core: lna_stage

- **Drawn with stage 1's script** (layout/lna_stage.tcl: 5 column pairs, 20 npn13G2, 5 tail units); its own
  configuration signoff/lna_stage.toml (stage_gain: MAG at 140 GHz >= 8 dB, benches/stage.sp, 10 mA x PTAT):
  SIGNOFF PASS, DRC 0, LVS match, 160.9 fF of wiring, 4778 um2, MAG 8.95 dB at slow_hot. Its LVS netlist drops the
  estimated wire loads (Makefile DRAWN) and the chain simulates it extracted.
- **The planted stage fault no longer reached the chain.** stage_cb_damping_left_out patched cells/lna_stage.sch
  only; with lna_stage drawn the chain simulates its extraction, so the patch changed nothing. Fix: the patch
  leaves RDD out of both stage schematics and the shared drawing (each cap's bottom plate to VSS), and its build
  rebuilds the netlists, the stage layouts and the LVS netlists. Hand run on a patched copy (git archive of the
  branch, patch, the build, `signoff sim signoff/ridgeband_lna.toml cmstab --corner fast_cold --samples 0`,
  build/h-lay/cm_fc_fault): mu_cm_min -1.87 against 1.0899 unpatched.
- **Per-net table** (as drawn now, on the mirrored floor plan; layout/lna_stage.tcl, run in build/h-lay4; the stage
  current from the stage bench's target at slow_hot, the base current and the unit's R are stage 1's hand-run
  figures: the same devices, density and unit):

  | net | path | I slow_hot (mA) | I +20% (mA) | layer | width (um) | needed (um) | squares | cuts | needed | R (Ohm, 27 C) |
  |---|---|---|---|---|---|---|---|---|---|---|
  | E | pad to the pair's axis (each device) | 1.198 | 1.438 | metal2+metal3+metal4+metal5 | 1.56 | 0.18 | 1.72 | - | - | 0.044 |
  | E | tail drop, strap to Via1 array (each pair) | 2.396 | 2.875 | metal2 | 2.00 | 1.44 | 3.46 | - | - | 0.356 |
  | E | tail Via1 array (each pair) | 2.396 | 2.875 | via1 | 4.40 | - | - | 81 | 8 | 0.247 |
  | E | Metal1 into the unit's upper end (each pair) | 2.396 | 2.875 | metal1 | 3.60 | 2.88 | 0.08 | - | - | 0.011 |
  | VSS | unit's lower end to the ring (each pair) | 2.396 | 2.875 | metal1 | 3.96 | 2.88 | 0.17 | - | - | 0.023 |
  | VSS | bus, tap 18.8 to 4.4 um from the pin's edge | 2.396 | 2.875 | metal1+metal2 | 6.86 | 1.24 | 2.10 | - | - | 0.123 |
  | VSS | bus, tap 4.4 to 0.0 um from the pin's edge | 4.792 | 5.751 | metal1+metal2 | 6.86 | 2.49 | 0.64 | - | - | 0.037 |
  | X | Q1 collector Metal1 to the Via1 array | 1.193 | 1.432 | metal1 | 1.50 | 1.43 | 0.13 | - | - | 0.018 |
  | X | Via1 array | 1.193 | 1.432 | via1 | 1.50 | - | - | 12 | 4 | 1.667 |
  | X | Metal2 up to Q2's pad | 1.193 | 1.432 | metal2 | 0.80 | 0.72 | 6.08 | - | - | 0.626 |
  | CP/CN | Metal1 stub, strip to the via stack (each device) | 1.193 | 1.432 | metal1 | 3.00 | 1.43 | 0.92 | - | - | 0.124 |
  | CP/CN | Via1, Via2, Via3, Via4 each (each device) | 1.193 | 1.432 | via1 | 3.00 | - | - | 48 | 4 | 0.417 |
  | CP/CN | TopVia1 (each device) | 1.193 | 1.432 | TopVia1 | 2.60 | - | - | 9 | 2 | 0.444 |
  | CP/CN | bus, x -32.4 to -25.2 um (P; N mirrored) | 1.193 | 1.432 | TopMetal1 | 2.00 | 0.10 | 3.60 | - | - | 0.076 |
  | CP/CN | bus, x -25.2 to -18.0 um (P; N mirrored) | 2.386 | 2.863 | TopMetal1 | 2.00 | 0.19 | 3.60 | - | - | 0.076 |
  | CP/CN | bus, x -18.0 to -10.8 um (P; N mirrored) | 2.386 | 2.863 | TopMetal1 | 2.00 | 0.19 | 3.60 | - | - | 0.076 |
  | CP/CN | bus, x -10.8 to -3.6 um (P; N mirrored) | 1.193 | 1.432 | TopMetal1 | 2.00 | 0.10 | 3.60 | - | - | 0.076 |
  | BP/BN | Metal1 stub, strip to the via stack (each device) | 0.005 | 0.006 | metal1 | 1.85 | 0.01 | 1.26 | - | - | 0.171 |
  | BP/BN | Via1, Via2, Via3, Via4 each (each device) | 0.005 | 0.006 | via1 | 3.00 | - | - | 48 | 1 | 0.417 |
  | BP/BN | TopVia1 (each device) | 0.005 | 0.006 | TopVia1 | 2.60 | - | - | 9 | 1 | 0.444 |
  | BP/BN | bus, x -32.4 to -25.2 um (P; N mirrored) | 0.005 | 0.006 | TopMetal1 | 2.00 | 0.00 | 3.60 | - | - | 0.076 |
  | BP/BN | bus, x -25.2 to -18.0 um (P; N mirrored) | 0.010 | 0.012 | TopMetal1 | 2.00 | 0.00 | 3.60 | - | - | 0.076 |
  | BP/BN | bus, x -18.0 to -10.8 um (P; N mirrored) | 0.010 | 0.012 | TopMetal1 | 2.00 | 0.00 | 3.60 | - | - | 0.076 |
  | BP/BN | bus, x -10.8 to -3.6 um (P; N mirrored) | 0.005 | 0.006 | TopMetal1 | 2.00 | 0.00 | 3.60 | - | - | 0.076 |
  | VC | bus (Metal1), centre to each end | 0.025 | 0.030 | metal1 | 0.60 | 0.03 | 57.67 | - | - | 7.785 |
  | VC | Metal2 out to the stack | 0.025 | 0.030 | metal2 | 1.00 | 0.02 | 5.10 | - | - | 0.525 |

- **The chain with both stages drawn** (sp, --samples 0, networks as fitted on the first drawing of stage 1):
  slow_hot (build/h-lay/sp_sh) gain_140_db 1.35, bw3db_ghz 79.07, s11_max_db -14.57, mu_min 1.0918; fast_cold
  (build/h-lay/sp_fc) 23.35, 63.39, -10.33, 1.0911. Gain at slow_hot misses 15 dB: the passband sits at 98 GHz
  (slow_hot) with the drawn cells' node capacitance; the networks are to be refitted on these cells.

- **Drawn as a circuit, as lna_stage1** (2026-12-23, build/sch): cells/lna_stage.sch is the same drawing with five
  instances a row, five tail units (one on the centre line) and 30.0 Ohm of tail. The same checks: the same 33
  device lines as before (sorted compare), the netlist unchanged but for xschem's sch_path comment;
  `signoff run signoff/lna_stage.toml`: SIGNOFF PASS (DRC, LVS 2 of 2, pex 160.9 fF, stage_gain 8.95 dB at
  slow_hot).
- **The planted stage fault regenerated for the drawn schematics.** tests/faults/stage_cb_damping_left_out.patch
  now takes RDD0, RDD1, their names and the VCD0, VCD1 labels out of both schematics and draws a wire in each
  RDD's place (the cap's bottom plate to the VSS return); its hunk in the shared drawing is unchanged. Checks:
  `patch -p1 --dry-run` applies; on a patched copy (git archive of the branch) the xschem netlists of both cells
  equal the old netlists with RDD0, RDD1 left out and VCD0, VCD1 renamed VSS, as the old patch made them. Hand
  run on that copy after `make all` (build/sch/faultcopy, `signoff sim signoff/ridgeband_lna.toml cmstab
  --corner fast_cold --samples 0`): mu_cm_min -1.614 (row missed), against 1.0819 unpatched on this branch
  (build/sch/cm_fc, same command). The chain's faults check itself was not run here.

**The twin buses in lna_stage** (the same drawing as lna_stage1's; `signoff run
signoff/lna_stage.toml`: SIGNOFF PASS, DRC 0, LVS match, 158.0 fF of wiring, 5156 um2, MAG at 140 GHz 9.34 dB at
slow_hot against 8.95 dB for the previous drawing, the same configuration run on a copy of the previous commit).
Extracted (`signoff extract signoff/lna_stage.toml lna_stage`):

| node | previous drawing | twin buses |
|---|---|---|
| BP, BN to VSS (+ to E) | 4.43 + 3.64, 7.46 + 3.78 fF | 6.03 + 3.33, 6.29 + 2.90 fF |
| BP to BN | 2.17 fF | 1.16 fF |
| CP, CN to VSS | 7.19, 10.81 fF | 8.01, 8.25 fF |
| C to X | CP-XP 1.07, CP-XN 0.54, CN-XN 1.11 fF | CP-XP 1.29, CP-XN 0.21, CN-XN 1.46 fF |
| CP to CN | 2.54 fF | 1.35 fF |

In this cell L is P (its column next to the centre lies left of it), in lna_stage1 N; the crossing and the pins
are the same. P and N within 5% (B 9.36 against 9.19 fF to VSS and E, 1.8%; C 8.01 against 8.25 fF, 3.0%). Missed as in lna_stage1: ~5 fF a node (B 9.2-9.4, C 8.0-8.3 fF) and 0.3 fF of coupling (1.16,
1.35 fF), for the same reasons over a longer row (58 um).

**The top-metal buses in lna_stage** (the same drawing as lna_stage1's, runs of 2026-12-23 in build/h-lay3;
`signoff run signoff/lna_stage.toml`: SIGNOFF PASS, DRC 0, LVS match, stage_gain 9.49 dB at slow_hot, 212.0 fF
of wiring, 5722 um2). The per-stage check (lna_stage1's section, the table there): MAG at 140 GHz 9.49 dB with
capacitance only and 8.74 dB with the straps' R (x 1.23) and L (6.97 dB on the twin buses), NFmin 7.55 and 7.70 dB
(8.38 dB on the twin buses); 8.7 dB met, 7.2 dB missed for the same reason as in lna_stage1. Straps 2.2-3.7 Ohm a
base, 2.3-3.5 Ohm a collector at 27 C. Extracted (twin buses -> now): BP, BN to VSS 6.03/6.29 -> 17.37/18.81 fF,
to E 3.33/2.90 -> 5.85/5.60, BP-BN 1.16 -> 5.35, CP, CN to VSS 8.01/8.25 -> 18.79/19.77, CP-CN 1.35 -> 8.02, X to
VSS 6.17/7.05 -> 6.01/6.28, X to VC 3.38/3.71 -> 2.40/2.44, XP-XN 3.19 -> 1.69, C-X 1.29/1.46 -> 1.23/1.61 fF.

**The mirrored floor plan in lna_stage** (the same drawing as lna_stage1's, runs of 2026-12-23 in build/h-lay4;
lna_stage1's section for the failure, the fix and the chain check): five column pairs, two a side and the middle
unit on x = 0 serving the two innermost columns; pins at x = -+18.0 um, on the middle column of each half.
`signoff run signoff/lna_stage.toml`: SIGNOFF PASS (DRC 0, LVS match, stage_gain 9.88 dB at slow_hot against 9.49
dB for the top-metal twin buses, 177.8 fF of wiring, 5628 um2). Per-stage check: MAG at 140 GHz 9.88 dB with
capacitance only and 8.79 dB with the straps, NFmin 7.31 and 7.48 dB. Straps 2.3-2.5 Ohm a base, 2.2-2.5 Ohm a
collector at 27 C. Extracted (top-metal twin buses -> now): BP, BN to VSS 17.37/18.81 -> 11.70/11.70 fF, to E
5.85/5.60 -> 4.66/4.66, BP-BN 5.35 -> 0.26, CP, CN to VSS 18.79/19.77 -> 14.11/14.18, CP-CN 8.02 -> 0.30, X to VSS
6.01/6.28 -> 5.08/5.13, X to VC 2.40/2.44 -> 2.36/2.34, XP-XN 1.69 -> 0.06, C-X 1.23/1.61 -> 1.60/1.60 fF.
The planted faults' layout hunks regenerated for the new line numbers: layout_vc_via_left_out (caught by lvs in
`signoff run signoff/lna_stage1.toml`, above) and the layout hunk of stage_cb_damping_left_out (`patch -p1
--dry-run` applies; its chain check was not run here).

## Drawn core: replica1

- **The npn row's pSD rings 0.30 um apart.** The kit's npn13G2 cell carries its own pSD ring (6.7 um square); at a
  7.0 um pitch KLayout's deck found pSD.b (0.31 um) between neighbours (signoff run signoff/replica1.toml --only
  drc,lvs, first script). Fix: 7.4 um pitch, and the small rppd array's columns on the same pitch.
- **Via stacks under the Metal2 and Metal4 minimum area.** Lone via1+via2 and via3+via4 stacks of 0.36 um left
  0.13 um2 of Metal2 (Metal4), under M2.d (M4.d) 0.144 um2 (same run). Fix: 0.45 um stacks, 0.32 x 0.56 um on the
  PMOS guard rings.
- **Substrate-tap ring without Activ and pSD around its contacts.** A ring painted as `psc` alone gave 1704 Cnt.c and
  Cnt.g2 faults (same run). Fix: a 1 um `psd` band with the `psc` 0.2 um inside it, and Metal1 over the whole band.
- **The PMOS generator's gate bars too near the drain and source Metal2.** With `conn_gates 1` the hv PMOS generator
  joins the gates with a Metal1+Metal2 bar 0.105 um from the ends of the full-length source and drain Metal2
  stripes: 68 M2.b faults (same run). Fix: `viasrc 90 viadrn 90` shortens the stripes' Metal2.
- **LVS refuses the schematic's estimated wire loads.** As for lna_stage1: lvs fails with "the schematic holds ideal
  elements: CWSC, CWS, CWR, CWB" (signoff run signoff/replica1.toml --only drc,lvs,pex). Fix (the schematic's, not
  yet made): leave the four out of cells/replica1.sch now that the block is drawn. With them left out of a scratch
  copy of the netlist (build/lay-replica1/check.toml, the same configuration on that copy) lvs matches (34 devices,
  7 ports) and DRC finds no violation. In their place extraction gives SC 39.0 fF (was 15 fF), VBG 36.8 fF (15 fF),
  SENSE 36.4 fF (10 fF) and REF 32.0 fF (10 fF), summed over all of each net's couplings; 516.6 fF of wiring in all
  (pex check, replica1.wiring_fF), of which about 171 fF is the seven large rppd bodies' capacitance to the
  substrate on their own floating body nets.
- **REF's wire was half SENSE's.** The first routing gave SENSE 31.7 fF and REF 14.9 fF (same pex run); the schematic
  keeps equal capacitance on both pins so that the comparator's kickback stays common mode. Fix: REF's track runs
  beside SENSE's over its whole length: 36.4 fF against 32.0 fF.

## Drawn blocks in the chain

- **Extraction renumbers the devices, so probes by name failed.** With the drawn stage 1 and replica in the chain's
  configuration, the dac bench's `@q.xst.xq1p0.qnpn13g2[ic]` voided every run ("RHS ... error", signoff run of
  signoff/bias_dac1.toml, 2026-12-23): netgen merges parallel npn13G2 instances, and their names are lost (Q_ref,
  alone, keeps its own). Fix: the benches read currents by nets. The replica bench takes a stage's Q1 collector
  current as its tail current (its gnd_return's inductor branch) less its base current (its bb_feed route's
  branch), and the replica's as its VDDL current (a new vddl_feed route per replica, R_sense and R_ref its only
  loads) less the reference current that the bench sinks; the dac bench puts stage 1's tail on a 0 V meter; the
  wake bench finds Q1 by its nodes (an npn13G2 of the stage whose emitter is the tail node E). Net-based and
  device-based reads at tt, nominal: stage errors +0.31% against +0.25% (hand runs; the vddl_feed's drop moves
  Q_rep's Vce by a few mV).
- **The refitted networks made the common mode oscillate again** (cmstab fast_cold -2.35 at 202 GHz with RDD at
  12.6 Ohm, stage 2's pair among others, hand run). Fix: RDD doubled in length (~22 Ohm) in both stage cells and in
  stage 1's drawing: 1.09 at tt and fast_cold. The planted fault now leaves RDD out of lna_stage only (stages 2 and
  3; stage 1 is simulated as drawn): 0.827 at fast_cold (hand run of the patched copy).
- **The drawn DAC slows the transient.** The wake bench took ~13 minutes a corner with the three blocks extracted
  (hand runs at tt and fast_cold), against ~3 minutes on the schematic: the extracted DAC has its 357 sink units and
  265 hv fingers as separate devices, and ~2.4 pF of wiring capacitance in ~ hundreds of capacitors.

## Model and its compression sweep

- **The model's noise was silent.** The first model put each stage's noise voltage inside the tanh of its
  compression law; ngspice's .noise of the compiled model then gave the source's noise alone (input-referred
  9.108e-10 V/rtHz, a 50 Ohm resistor's, hand run of a test deck). OpenVAF keeps a noise source only as a
  contribution of its own branch. Fix: each stage's noise is a voltage branch of its own (node e_k = x_k + noise)
  ahead of the law; the same deck then gave 1.9203e-9 V/rtHz against Friis's 1.9201e-9, and tests/test_model.py
  holds it.
- **The sweep's transient could not start.** In `make p1db`, the first transient after the DC trim search stopped
  with "Transient op failed, timestep too small" (tt, 2026-12-23); with reltol 1e-4 (as signoff's runs have it) and
  an .op ahead of the transient, it starts. Several transients in one ngspice run then crashed it (exit -11 in the
  second one). Fix: one ngspice run a power point (the trim search once, in a run of its own), two at a time.
- **A stale compression record stopped the bench.** The model bench first failed when this run's calibrated codes
  differed from those of the `make p1db` record, which made the planted chain fault (stage 2 calibrates to code 31)
  a crash instead of a catch. Fix: op1db_dbm alone is withheld, with a note, when the codes differ, or when the record's
  small-signal gain is over 0.5 dB from this run's .sp gain (a chain changed since the sweep); gain_err_db does
  not depend on the record.

- **The model bench crashed at fast_cold after the band refit** (CI run of a clean clone of 1372e57, 2026-12-23:
  "Undefined parameter [nan]" in the model deck). The fit cut the chain at the stages' collectors (balun_in +
  stage 1, xfmr12 + stage 2, ...); with fast_cold's 40 dB of gain, stage 1's output impedance with the balun ahead
  of it has a negative real part at 140 GHz, so segment 1's available gain was negative (-36 dB in magnitude),
  segment 2's noise factor -264, and their dB values NaN, which reached the model card. Fix: the cut at the
  stages' bases (balun_in + stage 1 + xfmr12, stage 2 + xfmr23, stage 3 + balun_out), where each segment's source
  impedance is a transformer secondary: at fast_cold the segments give 16.6, 13.3 and 10.0 dB and NF 4.65, 4.49,
  10.8 dB at the calibrated codes, all positive over 130-150 GHz (scratch script on the run folder's block runs).
  A segment whose gain or noise factor is not positive now stops the bench with its name, instead of a NaN.
  signoff sim model --corner fast_cold --samples 0 (/work/runs/model_fc): gain_err_db 0.076 dB; slow_hot
  (/work/runs/model_sh): 0.51 dB, the same offset (+0.47 to +0.55 dB) at all five code offsets: the block
  cascade leaves out the die's return (spice/die_return.spice), which the chain carries since the band work, so
  the model stands 0.5 dB above the chain at slow_hot. Left as it is (the row is 1 dB); the model over the band is
  later work.

## The benches' cost (CI time)

CI must fit in 180 CPU-minutes (it may get two cores and 120 minutes). The last CI run spent about 240 (from its run
folders): cal 87, dac 57, wake 34, replica 20, comp 14 and the faults about 15. Figures below are hand runs of
2026-12-23 on this machine (`signoff sim signoff/ridgeband_lna.toml BENCH --corner C --samples 0 -j 1`, nominal
sample unless stated, folders under build/h-ci); "before" is the same command on the benches as they were (a copy
of the configuration pointing at them), run side by side with "after" where a CPU time is compared, since the
machine was shared and its load moved single-run times by up to 50%.

- **The dac bench's 33 operating points each started from scratch.** `op` after `alter` does not start from the
  last solution: every one of the 33 restarted from the initial guesses, failed its first Newton iteration
  ("singular matrix", below) and fell back to dynamic gmin stepping (33 "gmin stepping completed" in the log at
  slow_hot). Fix: the 32 codes are one DC sweep of a code source, each bit a B-source of it (a sweep point starts
  from the last one: 5 gmin steppings in all); the codes that the buffers deliver are read back, and one that
  differs voids the run. CPU 46.0 s to 10.0 s a run at slow_hot; 20 samples at slow_hot 975 s to 196 s. Figures:
  span_pct and lsb_pct differ by at most 1.7e-8 and 1e-9 percentage points over those 20 samples; the worst are
  30.40509% (sample 14) and 1.97319% (sample 8) in both.
- **The bench clock's corners cost the transients half their timepoints.** The logic's clock, reset and enable were
  analog PULSE/PWL sources (200 ps edges, 50 Ohm, 5 fF) read by an adc_bridge: they drove nothing but the logic,
  yet each edge's two corners restarted ngspice's step at ~1 ps, about 55 timepoints a 25 ns clock period while
  nothing else moved (cal at slow_hot: 5123 timepoints in 1150 ns, 12-13 a period after the change). Fix: the
  three reach the logic as digital events (d_source) at the times at which the bridges produced them (crossing of
  VDDL/2 plus 10 ps). The IP's pins are still driven by the logic through the kit buffers.
- **cal ran 190 ns past done.** i_err_pct is read at done. Fix: `stop when v(DONE) > VDDL/2` ends the run there
  (at STOP, 1150 ns, if done never rises: then the run reports "done did not rise" and i_err_pct 1000).
  cal at slow_hot, the two generated decks run side by side: CPU 115.7 s to 81.7 s, 20173 to 13389 Newton
  iterations, 5123 to 2998 accepted timepoints (the rest is the comparators', the DACs' and the bias lines' own
  settling at each decision). i_err_pct before / after: tt 1.24227 / 1.24201, slow_hot 0.743838 / 0.743686,
  slow_cold 1.09145 / 1.09129, fast_cold 0.301966 / 0.301482 (largest difference 0.0005 percentage points; codes
  and done times equal; stage currents over the run within a median 0.03 uA).
- **ngspice's `resume` after `stop` returned wrong saved device currents.** The first cut of the change above
  paused at done and resumed for a 50 ns hold: the saved collector currents of stage 1's extracted devices
  (@q...[ic]) then read 1.8-2.4 mA with EN low and up to 0.4 mA off during the search, at every corner (the wake
  bench, which never stops, read 0), and i_err_pct at fast_cold moved by 0.015 points. A copy of the fast_cold cal
  deck stopped at 60 ns read 0 mA without resume and 0.46 mA after it. Fix: the cal run never resumes; its codes
  and VCAS's settled value are read up to done.
- **wake, with the same stimulus**: tt CPU 483.6 s to 397.4 s, fast_cold 456.5 s to 371.6 s. Figures before / after:
  tt t_done_ns 960.39 / 960.34, settle_err_pct 0.00806 / 0.00781, lv_vmax_v 1.2628 / 1.2632, power_mw, power_off_mw,
  gain_tran_db and gain_delta_db equal (84.79, 4.5529, 33.378, 0.22028); fast_cold t_done_ns 960.34 / 960.32,
  settle_err_pct 0.05778 / 0.05734, lv_vmax_v 1.31046 / 1.31044, gain_delta_db 0.29328 / 0.29321, the others equal.
- **d_cosim's "XSPICE time is behind vtime".** With digital edges ngspice now and then rejects an analog step after
  d_cosim has run the logic to its end (8-9 times a cal run, 19-20 a wake run; none with the analog clock). d_cosim
  cannot take a step of the logic back; it issues the outputs at the logic's own time plus its delay, and says so
  in that message. The bench counts these in a note, and fails a run in which d_cosim reports an input event in the
  past or an impossible output delay (its reports of a lost or reordered event). In the cal runs at slow_hot and
  fast_cold the code bits switched as often as before, within 0.1 ns of the same times.
- **Left as they are**: replica (seven operating points of the whole chain, each by gmin stepping, 3370 Newton
  iterations at slow_hot; a scratch copy with a 1 TOhm shunt on every node, rshunt=1e12, took 30% less and moved
  ratio_err_pct by 3e-6 points, not taken: it adds an element at every node); comp (twelve 128 ns transients of
  about 0.4 s each and the lv scan between them); sp, noise, cmstab and model (decks not changed here).

CI's CPU-minutes after the change, runs x seconds a run. Seconds a run are the last CI run's before the change
times the ratio measured here (cal 0.706, dac 0.22, wake 0.82), that run's for replica and comp, this machine's at
slow_hot for sp, noise, cmstab and model (under load: upper figures), the README's CI figures for logic and flow:

| bench | runs | s a run | CPU-min |
|---|---|---|---|
| cal | 32 | 115 (163 before) | 61.4 |
| dac | 80 | 9.5 (43 before) | 12.6 |
| wake | 4 | 418 (510 before) | 27.9 |
| replica | 80 | 15 | 20.0 |
| comp | 120 | 7 | 14.0 |
| sp, noise, cmstab, model | 4 each | 36, 28, 77, 58 | 13.3 |
| logic, flow | 1 each | 12, 70 | 1.4 |
| faults (each reruns its row's bench at every corner: cmstab 2 x 4, model 4, logic 1) | 13 | | ~15 |
| block configurations (lna_stage1, bias_dac1, replica1: DRC, LVS, extraction, their bench) | 3 | 14, 31, 17 | 1.0 |
| make all and make test | | 11, 4 | 0.3 |
| total | | | ~167 |

- **cal gave 1000% at slow_cold sample 5** (the bench's figure when done never rises; CI run of a clean clone of
  1372e57). The operating point at t = 0 (EN low, stages off) failed: ngspice's first Newton iterations sent an
  npn13G2's self-heating temperature to NaN ("The temperature limiting function received NaN"), and dynamic gmin,
  true gmin and source stepping all failed after it; the transient then started from that point and the logic's
  bias_en never reached EN in 1.15 us. The same deck with `.options noopiter` (gmin stepping from the start)
  converged, and done rose at 980 ns (hand run of the run folder's deck, /work/runs/c5B). Fix: noopiter in the
  cal and wake decks (benches/wake.py). signoff sim cal --corner slow_cold --samples 6 (/work/runs/cal_sc2): six
  samples from 0.77 to 2.59%.

- **cm_stability's least mu is now at 138 GHz, at stage 3's collectors** (CI run of b61826d, read from its cmstab
  files): 1.0273 at fast_cold and 1.0333 at tt, in the pairs that end at stage 3's collector common mode (3-3 and
  1-3), the same at codes 0, 31 and the calibrated codes to 0.001; there |S22| = 0.973 and |S21| = 0.015, so it is
  the collector pair's own common-mode reflection, nearly lossless. Before the die's return and the band refit the
  least was the collector port's floor below 1 GHz (1.0908, above). Met (the row is 1), but thin and in the band:
  the output balun's centre tap and the collector feed (cc_feed) that set stage 3's common-mode load at 138 GHz
  were not analysed in this work.

## The singular-matrix warning

"Warning: singular matrix: check node xdut.xr2.rm" (wake log, at tt, and the like in the replica and dac logs with
the extracted replica's node names) comes from the first Newton iteration of a DC operating point, not from a
floating node. RM is the midpoint of R_ref in the replica cell of stages 2 and 3 (two rppd units from VDDL to REF):
it has a DC path both ways and sits at 1.0686 V between VDDL 1.2 V and REF 0.942 V (tt). The warning is printed
when the iteration started from ngspice's initial guesses meets a zero pivot; ngspice then steps gmin down and
converges (the next two lines of the log). On a copy of the wake deck's operating point at tt, `.options noopiter`
(which skips that first direct iteration) removes the warning and leaves the printed voltages (VDDL, RM, IREF2,
SENSE2) equal to ten digits.
So it is harmless, and nothing in the circuit changes for it.

## Die return and the band (the design review's R22 and R24)

- **The IP's ground was one ideal node.** Every block returned to GND, which ngspice ties to its ground, and both sp
  ports referenced it, so no shared return could be seen. Fix: the port is VSS (the RFIN pad's ground) and VSSO (the
  RFOUT pad's ground); spice/die_return.spice joins them through the plane (90 pH and 40 mOhm a half, an estimate
  stated in the cell); the input balun returns at VSS, the output balun at VSSO, the rest on the plane. The sp,
  noise and cmstab benches reference each port to its own pad's ground (benches/sp_ports.inc). With the plane at
  20 pH or 0 a half instead of 90 pH, fast_cold's sp mu_min moved but no corner changed sign (hand runs of copies,
  /work/exp, 2026-12-23). A shared return: docs/returns.md.
- **The bandwidth was measured about the 140 GHz level** and the fit was rewarded for it, which left the peak at
  119-133 GHz. Fix: ridgeband.rf.band_about_peak (the band about the peak, 0 when 140 GHz lies outside it) and a
  fit whose priorities centre the band (docs/tuning.md). The first fits on the redrawn stage cores missed: their
  node capacitance and straps cost up to 3 dB of gain and 1.5 dB of NF at slow_hot (the drawn-core sections).
- **fast_cold oscillated at 199 GHz after the refit** (sp mu_min 0.58, code 31): stage 1's common mode through its
  base tap's undamped 0.218 pF decoupling, coupled into the differential path by the single-ended baluns; the
  differential cascade of the fit cannot see it. Grounding the collector or base taps ideally moved it (hand runs
  of copies); the base tap's cap at 4 x 4 to 8 x 8 um gives 1.0719. Fix: 6 x 6 um (spice/bb_feed.spice).
