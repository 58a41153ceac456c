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
