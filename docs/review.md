# Review table

One line per finding of the design review of the plan (the design review, findings R1 to R9), with the test or
run that answers it and its result so far. Hand runs are `signoff sim signoff/ridgeband_lna.toml BENCH --corner C`
of 2026-12-22; "CI" means the `signoff run` of the CI run of this landing.

| finding | answered by | result |
|---|---|---|
| R1 HBT mismatch and self-heating break the replica ratio | replica bench, 20 seeds at four corners (CI); cal bench | tt nominal 0.03% (hand run, --samples 0); seeded figures in CI; the mixed-supply run (1.9/1.26 V, 2.1/1.14 V) not run yet |
| R2 the search truncates | half-LSB cell in bias_dac, switched on by the logic after the last decision (rtl/ridgeband_cal.sv); cal bench's i_err_pct spread | spread over seeds in CI; the logic bench that checks the half cell's timing is not built |
| R3 R_feed drop and DAC headroom | dac bench at slow_cold with 20 samples; wake bench codes away from the rails | dac: span 30.39-30.71%, compliance at code 31 slow_cold OUT 0.857 V (hand runs); wake tt final codes 5 5 5 (hand run) |
| R4 first-cut sizes on the limits | dac and comp benches with their seeds at every corner | dac met at all four corners; comp misses at fast_cold (1.80%, open in signoff/pending) |
| R5 the common-mode stability bench could not fail | cmstab bench at three codes (trim, 0, 31) at four corners (CI), ports at the device terminals with every feed in place, 200 points a decade; planted faults stage_cb_damping_left_out and base_feed_damping_left_out | mu_cm_min 1.0908 at each corner (hand runs): the collector port's low-frequency floor, 1/|S22| of a unilateral two-port, not a bench artefact. The bench fails real slips: with the stages' CB-base damping rppd (RDD) or the base feed's damping rppd left out, fast_cold gives -1.77 and -1.72 (hand runs of the patched copies); the series VCAS rppd shorted does not move the figure (design notes, Common-mode stability) |
| R6 the replica's Vce follows VDDL while Q1's follows VCC | replica bench at the mixed supplies, recorded in docs/crossings.md | not run; vcas_bias tracks the paired corners only (design notes) |
| R7 gain and bandwidth at slow_hot | sp bench at slow_hot (CI); per-stage .sp at tt, slow_hot and fast_cold, recorded in docs/tuning.md (`make stages`) | sp at tt 32.9 dB, 27.2 GHz (hand run); a stage's MAG at 140 GHz 15.8 dB at tt, 8.8 dB at slow_hot, 25.3 dB with K 0.98 at fast_cold (docs/tuning.md): slow_hot binds the chain |
| R8 gear damps the 140 GHz tone; CI runtime | final_codes_gain in the wake bench (tone at 48 steps a period); runtime table in the README | tt: see CI; runtimes in the README |
| R9 lv_vmax over every lv terminal; power line | wake bench's lv_stress (every sg13_lv instance of the IP and of the bench's kit gates, internal nodes included) and power rows | see CI |

## Review of the first cut (findings R10 to R19)

"CI b1585c3" is the `signoff run` of the CI run on a clean clone of b1585c3 (2026-12-22); hand runs are `signoff
sim` of the same day, named by their folder under build/. The landing's own CI run is named in the README.

| finding | answered by | result |
|---|---|---|
| R10 replica size against the power budget (a second review's case 1 too) | replica N = 2 (4 and 5 instances), R_ref = 4 R_sense from one rppd unit; replica bench, 20 samples at four corners; wake bench's power | ratio_error 2.78% at slow_hot sample 17 (CI b1585c3): missed, three attempts in docs/attempts/ratio_error.md, pending; power 84.79 mW at tt (CI b1585c3) against 105; calibrated_current 2.27% worst (CI b1585c3), met |
| R11 windings were Q 30 | R = w L_h (1 + kh) / q per half in xfmr, balun_in, balun_out; tests/test_passives.py drives each cell in ngspice (L, k, Q within 2% at 140 GHz; doubled R, the Q 30 form and swapped coupling signs must fail) | 17 tests pass (make test); slow_hot gain with honest Q and the first cut's networks 14.87 dB (hand run, build/sim_sh), before the refit |
| R12 gain spread and fast-corner stability | the fit for slow_hot (make tune, then make tune-drawn with stage 1 extracted; docs/tuning.md), PTAT reference, VCAS 60 mV under VCC; sp bench's mu_band_min | schematic: gain 18.05 dB at slow_hot, NF 9.70 dB (CI b1585c3); stage 1 extracted: 17.66 dB, NF 9.85 dB, S11 -13.85 dB worst, bandwidth 27.00 GHz worst, mu_min 1.088 (CI e26810b); mu_band_min 1.117 at fast_cold (hand run) |
| R13 base taps and returns unmodelled | bb_feed per stage, gnd_return per block (cells' ground pin renamed VSS); cmstab sees them | cmstab found the stages' common mode oscillating through their returns (-0.63 at fast_cold); damped CB-base decoupling (RDD): 1.0908 at every corner and code (CI b1585c3); planted faults stage_cb_damping_left_out and base_feed_damping_left_out fail it (faults check of CI b1585c3: 2 of 2 caught) |
| R14 the tuning could not be reproduced | `make tune` (tune/fit.py) with its output in docs/tuning.md, cited by the chain | the recorded run and its check against the sp and noise benches (docs/tuning.md) |
| R15 no power-down | vcas_bias gated by EN (hv divider switch), its start-up in the wake bench; power_off_mw printed | VCC with EN low 1.4 nA; power_off_mw 4.55 mW at tt, 4.43 mW of it the references the bench sinks (hand run, build/m_wake_tt); VCAS at 90% 2.2 ns after EN (bias helper's run) |
| R16 first decision after power-up | StrongARM DP/DN precharged and equalised while CLK is low; comp bench decides first after a power-up; cal and wake benches | tt sample 8 now 1.88% worst of 8 (hand run, build/m_cal_tt; was 9.02%); slow_cold wake: codes 15 15 15 on the cold enable and on the re-enable (hand run, build/m_wake_sc) |
| R17 lv overstress in the output latch | cross-coupled inverter latch with NMOS set/reset; wake bench names the lv device, pair and time; 0.1 pF on each DAC code input | lv_stress 1.3202 V at fast_cold (CI b1585c3), the logic buffer driving H2 bumped over VDDL at EN's fall; with the DAC input caps 1.3101 V (hand run, build/m_wake_fc) |
| R18 comparator offset | input pair 200/1 um, sampled inputs, latch sizing | 3 sigma 0.90% of the sense drop at fast_cold, 30 samples (CI b1585c3) |
| R19 bench honesty | dac bench loaded by replica1 and stage 1; sp bench prints mu_band_min | dac_span 30.39%, quantisation 1.98% (CI b1585c3); mu_band_min above |

## A second review of the plan

| case | answer |
|---|---|
| 1. The replica size in the ratio budget contradicts the one in the power budget | Fixed as far as the kit allows: N = 2 (4 replica instances for stage 1, 5 for stages 2 and 3), R_ref = 4 R_sense so that IREF is a quarter of the replica current; power 84.79 mW at tt (CI b1585c3). The ratio judged at 20 samples a corner misses 2% (2.78%): the kit's draw is 1.55% an instance, not the plan's 0.8%, so the case's own arithmetic understates it; still open and listed (signoff/pending, docs/attempts/ratio_error.md). |

## The drawn core (the first cut's review, parts 7 to 9 of the work)

| item | answered by | result |
|---|---|---|
| stage 1, its DAC and its replica drawn | layout/lna_stage1.tcl, bias_dac1.tcl, replica1.tcl (`make layout`); a configuration of kind analog each | DRC 0, LVS match, SIGNOFF PASS each (CI e26810b); rows: stage1_gain 9.28 dB, dac1_span 30.54%, replica1_ratio 0.37% |
| every locked row judged with the core extracted | the layout keys in signoff/ridgeband_lna.toml; benches read currents by nets (design notes) | SIGNOFF OPEN (CI e26810b): every transistor row met but ratio_error (3.92%, pending) |
| planted layout fault | tests/faults/layout_vc_via_left_out.patch in signoff/lna_stage1.toml | caught by lvs (`signoff run signoff/lna_stage1.toml`, faults 1 of 1, 2026-12-23) |

## The model, the logic and the flow

Hand runs are `signoff sim signoff/ridgeband_lna.toml BENCH --corner C` of 2026-12-23, named by their folder under
build/; "CI 3a7ffeb" is the CI run on a clean clone of 3a7ffeb (2026-12-23, SIGNOFF OPEN, exit 0).

| item | answered by | result |
|---|---|---|
| a Verilog-A model of gain, noise and compression against each stage's code | model/ridgeband_lna.va (OpenVAF, `make model`); tests/test_model.py (its gain, Friis noise and one stage's 1-dB point against their equations) | 3 tests pass (make test) |
| the model's parameters from block runs at the corner, compared with the transistors | model bench: block runs of each stage cell at three codes, segments of the chain's cascade, quadratic fit; the chain's .sp at five code offsets | gain_err_db 0.10 dB tt, 0.18 dB slow_hot, 0.12 dB slow_cold, 0.05 dB fast_cold (hand runs build/m_tt, build/m2, build/m_slow_cold, build/m_fast_cold); worst 0.1825 dB at slow_hot (CI 3a7ffeb) |
| compression from a recorded sweep | `make p1db` (tune/p1db.py): a 140 GHz tone on the transistor chain at 24 powers a corner; record model/op1db.toml and docs/p1db.md | the chain's output 1-dB point 1.08, -0.68, -0.57 and 1.52 dBm at tt, slow_hot, slow_cold and fast_cold (docs/p1db.md); the model's op1db within 0.25 dB of it; the stretch (0 dBm) misses at the slow corners |
| a circuit fault that moves a figure of the model | tests/faults/stage2_cascode_base_on_base_tap.patch, fails = spec:model_agreement | hand run of the patched copy at slow_hot: gain_err_db 16.03 dB, fitted g2 3.90 dB against 5.42 dB; caught in the faults check of CI 3a7ffeb (4 of 4) |
| the logic's self-checking bench and reset test | logic bench (benches/logic.sh, benches/logic/): Verilator bench with a model of the three bias loops, Icarus reset test | failures 0, reset_unknowns 0 (hand run, build/lg; CI 3a7ffeb); planted logic fault tests/faults/logic_bit0_decision_inverted.patch: 22515 failures on a patched copy (helper's hand run) |
| the logic through the stock OpenROAD flow | flow bench (flow/run.sh, flow/config.mk, flow/ridgeband_cal.sdc), slow and fast corners, 5% derate | violations 0, setup slack 1.4498 ns, hold slack 0.1233 ns (helper's hand run, build/h-flow; the same in CI 3a7ffeb); the flow's separate `make drc` target, not run by the bench, flags only the KLayout deck's whole-chip density rules on the 145 um block (helper's hand run) |
| the datasheet | docs/datasheet.md; its plots (docs/img) and table from CI 3a7ffeb's files by ridgeband/datasheet.py | written |

## Open finding: where the response peaks

| finding | answered by | result |
|---|---|---|
| the gain peaks below 140 GHz; the bandwidth row measures about the 140 GHz level, not the peak | the sp files of CI 3a7ffeb at the calibrated codes (docs/datasheet.md, "Where the response peaks") | peaks at 121 (slow_hot) to 132 GHz (fast_cold); 140 GHz lies outside the 3-dB band about the peak at slow_hot (107.9-136.6 GHz) and slow_cold (113.4-138.5 GHz). Open: the networks were fitted for the 140 GHz gain at slow_hot (docs/tuning.md); no fit centring the band on 140 GHz has been made |

## Review of the whole specification built (R20 to R25, R30)

Hand runs of 2026-12-23 (`signoff sim signoff/ridgeband_lna.toml BENCH --corner C --samples 0`, folders build/v),
and the CI run of a clean clone of 62aeeb8 (2026-12-23, SIGNOFF OPEN: gain 15.80 dB at slow_hot, bandwidth about the
peak 23.2 GHz at the least, mu_min 1.072, mu_cm 1.027, NF 10.18 dB; docs/datasheet.md).

| finding | answered by | result |
|---|---|---|
| R20 stage 1's wiring R and L not extracted | both cores redrawn (layout/lib/cascode_stage.tcl), per-net tables and strap hand runs in the design notes; pending row stage_cells_resistance (tool:) | straps 0.56-0.64% of the degeneration (DC); chain hand run on the final drawing with the straps' R and estimated L (slow_hot, /work/exp/straps): stage currents -0.41 to -0.43%, but gain at 140 GHz 15.80 -> 11.05 dB with the emitter links as drawn (13.74 dB with the first cut's 5.35 um links), S11 -18.70 -> -12.79 dB; stage MAG 9.9 -> 8.0-8.3 dB (/work/exp/le). Open: the gain row missed by estimate (pending gain_with_straps); the floor plan must close the differential emitter loop within each device pair. Facing rows (docs/attempts/gain_with_straps.md, attempt 3, branches h-fr and h-int): straps 0.25-0.34 dB a stage (make straps), the chain with straps 15.51-15.60 dB after a refit on the strapped cells, but signoff's view misses function at slow_hot (14.72-14.87 dB, wake hand runs): not merged. With the VC bus put into the straps (pending strap_model_vc; design notes, "The VC bus was left out of the strap model"): stage MAG 9.5-9.6 dB, K 1.6-2.0 (make straps); chain at slow_hot 13.54 dB, S11 -13.40 dB; mu 0.928 at tt and 0.671 at fast_cold in the band (/work/scratch/cs_*, 2026-12-23); with mutual inductance (add_straps.py --mutual) fast_cold mu -0.54. Attempt 4, interleaved P and N columns (branch il): stable with straps at every corner (mu 1.047), but 13.67 dB at slow_hot after the refit (node capacitance): not merged; open |
| R21 DC lines over the kit's limits | every DC path sized by the script from slow_hot + 20% and the tech LEF; it stops when one is short | lna_stage1 and lna_stage SIGNOFF PASS (DRC 0, LVS), helpers' runs |
| R22 stability on ideal grounds | die_return cell, VSS and VSSO, ports at their own pads' grounds; make return-sweep | mu_min 1.078-1.081 at tt, slow_hot, slow_cold and 1.0719 at fast_cold after the base-tap fix; shared return: 0.7 pH tt, 2 pH or more slow_hot and slow_cold, 0.1 pH fast_cold (make return-sweep on the networks the chain carries, build/returns, 2026-12-23; docs/returns.md) |
| R23 the search trusts its inputs | not answered in this landing (the modes) | open |
| R24 bandwidth about the 140 GHz level | band_about_peak with three known-answer tests (tests/test_rf.py); the fit for the band | bandwidth about the peak 23.2-27.2 GHz, 140 GHz inside at every corner; peak 139 (tt), 137 GHz (slow_hot) |
| R25 smaller points | logs under build/log, one CI line a step; ratio_error arithmetic for N = 1 and lower density | done (docs/attempts/ratio_error.md) |
| R30 15 dB at 150 GHz beyond the kit | least gain 130-150 GHz printed (gain_min_130_150_db) and raised by the fit | 12.6 dB at slow_hot (goal 15, pending band_least_gain_130_150) |
| EN raised during a supply ramp | a reported tt case, not rerun here: the search ended on wrong codes, currents 8.1% over target | supplies outside their ranges, no requirement missed; the datasheet's EN row orders EN after the supplies |
