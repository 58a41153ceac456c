# ratio_error: three attempts

The row: |I_core / (N I_replica) - 1| at most 2% at every corner and each of 20 fixed-seed mismatch samples
(replica bench). Each attempt names the run that measured it. The row stays in signoff/pending with its best
figure; the calibration itself (calibrated_current, 5%) is met at every corner and sample (CI run of this landing).

## Why it is hard (analysis)

The kit draws each npn13G2 instance's emitter area with 10% sigma, whatever its Nx, and the draw scales the
instance's saturation current, its emitter resistance (28.5 Ohm at Nx = 1) and its thermal resistance together.
At 1 mA an instance the saturation-current part moves V_BE by Vt x 10% = 2.6 mV and the emitter-resistance part
by 28.5 mV x 10% = 2.85 mV, in the same direction, so a degenerated instance carries a current of sigma about
(26 + 28.5) mV x 10% / (V(R_T) + 26 mV + 28.5 mV) = 1.55% at V(R_T) = 0.3 V (the bias helper's 200-instance draw at
tt gave 1.55%, design notes). The ratio's sigma is then 1.55% x sqrt(1/n_core + 1/n_rep): 0.95% for stage 1 (8
core, 4 replica instances), 0.85% for stages 2 and 3 (10 and 5). With 20 samples at four corners, the largest
of 80 draws sits near 2.5 sigma plus the systematic part (Q1's Vce above Q_rep's: +0.07 to +0.32% at the paired
corners, docs/crossings.md), about 2.5-2.8%: over 2% whatever the replica size that the power row allows, since
the core's own 8 instances alone give 0.55%. Only more degeneration (headroom), fewer draws per ampere (the kit
draws per instance) or a sense of the core's own tail would close it.

## Attempt 1: the first cut (N = 4)

Replica of 2 Nx = 1 instances for stage 1 (N = 4), R_ref = R_sense. CI run of the clean clone of 9c87660,
2026-12-22: 3.45% at slow_hot, sample 2; 34 of 80 runs over 2%.

## Attempt 2: N = 2 (the design review's R10)

4 replica instances for stage 1 and 5 for stages 2 and 3, R_ref = 4 R_sense from one rppd unit of 266 um2 (its
draw ~0.1%), R_E,rep of 8 core tail units, R_iso for equal comparator source impedances. Bias helper's run
(`signoff sim ... replica`, 20 samples at four corners, build/h-bias-rep): 3.26% at slow_hot sample 3, 24 of 80
over 2%; CI run of a clean clone of b1585c3 (with the PTAT reference and the refitted
networks): 2.78% at slow_hot sample 17, 14 of 80 over 2%; CI run of a clean clone of a99008f (six input caps added
to each DAC, which carry no DC current; the samples' figures moved all the same, so the draws must have moved
with the netlist: not checked further): 2.52% at slow_cold sample 18, 9 of 80
over 2%. Kept: it is the design.

## Attempt 3: 0.4 V of degeneration instead of 0.3 V (rejected)

Every core tail unit, R_E,rep, R_E,ref and R_feed unit lengthened by a third (l 2.045 -> 2.727 um) on a scratch
copy of this landing's netlists, so the current's sensitivity to an instance's draw falls by (0.3 + 0.055) /
(0.4 + 0.055). Replica bench at slow_hot, 20 samples (`signoff sim ... replica --corner slow_hot --samples 20`,
scratch folder, 2026-12-22): 2.72% worst (sample 11), 3 of 20 over 2%, per-stage sigma 0.69-0.79%. It costs the
headroom: Q_rep's Vce falls to 0.28-0.30 V and Q1's to 0.43-0.47 V at slow_hot, and the sp bench at slow_hot gave
16.12 dB (18.05 dB with 0.3 V). Not taken: the row is still missed and the gain margin at slow_hot is spent.

## With the core drawn

CI run of a clean clone of e26810b (stage 1, its DAC and its replica drawn and simulated as extracted; the currents
read by nets, design notes): 3.92% at slow_hot sample 5, 16 of 80 over 2%; stage 1's own spread at slow_hot is
sigma 1.49% in a hand run of 20 samples (stages 2 and 3, schematic, 0.92-1.04%). Why stage 1's spread grew with
its extraction was not found in this landing; the row stays pending.

## Best figure

On the schematic 2.52% (attempt 2; CI run of a clean clone of a99008f; the same design read 2.78% in the run of
b1585c3, before a change that moved the draws). With the core drawn and extracted: 3.92% (CI run of e26810b).
