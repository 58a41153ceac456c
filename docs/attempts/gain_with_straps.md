# gain_with_straps: the drawn stage cores' straps against the gain row

The project row (signoff/pending, gain_with_straps): the chain keeps the gain row (15 dB at 140 GHz, every corner)
and S11 within 1 dB of its capacitance-only figure once the drawn stage cores' straps are put in with their R
and estimated L, at slow_hot, where the gain row's margin is least. signoff extracts these cells with capacitance
only (signoff/pending, stage_cells_resistance), so the straps come from the stage scripts' `strap` lines (R from
the LEF's sheet and cut resistances, L at 0.85 pH/um: estimates, no mutual inductance, no field solver), put into
the extracted netlist by layout/lib/add_straps.py. Two views of one chain follow: signoff's (capacitance only:
what CI judges) and the strapped one (what the silicon would be, as far as the estimates go). Each figure names
its run, all of 2026-12-23. The branches named (h-fp, h-fr, h-int) and the folders of the three attempts
were on the machine of an earlier session, shut down before that work landed; they are not on this one, and
their figures stand as they were recorded then.

Tools: `make straps` (each cell alone at slow_hot, MAG at 140 GHz, capacitance only / with straps); the chain
with straps is a copy of the sp bench's run folder (`signoff sim signoff/ridgeband_lna.toml sp --corner slow_hot
--samples 0`) with the straps put into its cells.spice by add_straps.py and run again whole, trim search
included; `make tune-drawn TUNE_STRAPS=1` fits the four networks on the strapped cells at each corner.

## Attempt 1: the mirrored floor plan (on main)

P columns left of x = 0, N columns their mirror image (docs/design-notes.md, "Drawn core: lna_stage1").

- Cells (`make straps`, build/straps): lna_stage1 9.91 / 8.33 dB, lna_stage 9.92 / 7.96 dB; NFmin 7.28 / 7.58 dB.
- Chain: signoff's view 15.80 dB, S11 -18.70 dB; with the straps 11.28 dB, S11 -12.62 dB (/work/scratch/sp_sh,
  /work/scratch/cs_main).
- Why: each side's differential emitter current crosses x = 0 on the emitter strap (12 pH a 14.4 um link). With
  the links taken out of the strapped chain, 15.24 dB and S11 -16.08 dB (/work/scratch/cv_nolink): the B, X and C
  via stacks' resistance is the rest.

## Attempt 2: a checkerboard (branch h-fp, commit dff66d3; not merged)

P and N columns alternating, each N column the P one turned through 180 degrees, a TopMetal1 VSS strip between
the tracks (second round).

- Cells: lna_stage1 10.14 / 9.37 dB, lna_stage 10.16 / 9.34 dB, K 4.1, but NFmin 7.78 dB (the X node heavier)
  and BN-XP 1.46 fF where each B track crosses the other side's rows. Not run through the chain
  (docs/design-notes.md, "A checkerboard floor plan").

## Attempt 3: facing rows (branch h-fr, commit 2bbb3b7; branch h-int, commit 41881a3; not merged)

Each P Q1 faces its N partner across y = 0 on one short emitter strap, all npn13G2 turned through 90 degrees,
each side's B, X and C in its own half-plane, fewer via levels in the B and C stacks (B track Metal3-5, C track
Metal2-5), the tail units at the row's ends; seven drawings (h-fr's design notes); v6 committed on h-fr, v7 (the
Q2 rings' VSS shield raised to a Metal1-4 fence) on h-int. DRC and LVS pass for both cells, and their block
configurations end SIGNOFF PASS (v7, the layout fault caught). Areas 5908 and 6654 um2 (4941 and 5628 now).

- Cells at slow_hot (`make straps`): v6 lna_stage1 9.94 / 9.69 dB, lna_stage 9.94 / 9.67 dB, NFmin 7.41 / 7.43;
  v7 10.20 / 9.90 and 10.22 / 9.88 dB, NFmin 7.46 / 7.48. The straps cost 0.25-0.34 dB a stage (1.6-2.0 before).
  At fast_cold each cell alone is far from unconditionally stable: K 0.02-0.08 (the schematic alone 0.98).
- On the chain's networks (fitted on the mirrored cells) the heavier B and C nodes (B to E 13 fF, C to VSS 14 fF)
  move the peak to 121 GHz: 10.72 dB at 140 GHz, no band about 140 GHz (v6; /work/scratch/fr_sp).
- Refit on the strapped cells (`make tune-drawn TUNE_STRAPS=1 TUNE_EVALS=12000 TUNE_STARTS=12`, h-int; the
  fit's own cascade: v6 16.03 dB at slow_hot, v7 15.95 dB; best costs 50.5 and 65.1):

  | figure, slow_hot unless named | v6, signoff's view | v6, with straps | v7, signoff's view | v7, with straps |
  |---|---|---|---|---|
  | gain at 140 GHz (sp) | 15.16 dB | 15.60 dB | 15.02 dB | 15.51 dB |
  | S11, worst 130-150 GHz | -23.95 dB | -19.74 dB | -23.18 dB | -20.23 dB |
  | bandwidth about the peak | 23.8 GHz | 24.6 GHz | 24.1 GHz | 24.8 GHz |
  | NF at 140 GHz (noise) | 10.38 dB | not run | 10.42 dB | not run |
  | function (wake, transient gain) | 14.87 dB: missed | not run | 14.72 dB: missed | not run |
  | S11 at fast_cold (sp) | -9.77 dB | not run | -9.66 dB | not run |

  Runs: /work/scratch/int_sp_*, int_noise_*, int_cmstab_* (cm_stability 1.025 to 1.029), int_wake_slow_hot
  (v6); /work/scratch/v7_sp_*, v7_noise_sh, v7_wake_sh (v7); strapped copies int_cs_sh, v7_cs_sh.
  A fit on signoff's view instead (capacitance only, the same command without TUNE_STRAPS) reaches only 15.58
  (v6) and 15.45 dB (v7) in its cascade, which runs 0.4-0.9 dB above the chain.
- Result: with straps the chain now keeps the gain row (15.5-15.6 dB against 11.3) and S11 moves 3-4 dB, not 6,
  but in signoff's view, which CI judges, slow_hot's gain falls to 15.0-15.2 dB and the transient function row
  misses (14.87 dB with v6, 14.72 dB with v7). Not merged: main keeps attempt 1, whose signoff view meets every row.
- What bounds it: the fit balances three margins by penalty at once, none reached: slow_hot gain (16.5 dB
  target), NF at slow_hot (10.0 dB target; the facing cells' NFmin is 0.15-0.2 dB higher than the mirrored
  ones'), and fast_cold's mu (1.12 target; reached 1.03), where the stages' gain (MSG 21 dB, K 0.03 each)
  forces networks that give up slow_hot gain. In signoff's view the cells have no strap loss at all, which makes
  fast_cold harder and slow_hot no easier.

## After the three attempts: the VC bus put into the straps

The stand-in had kept VC, the cascode bases' net, as one node (signoff/pending, strap_model_vc). With the VC
bus's legs, bus and ends in (docs/design-notes.md, "The VC bus was left out of the strap model"), on the mirrored
plan: cells 9.91 / 9.59 dB (lna_stage1) and 9.92 / 9.47 dB (lna_stage) with K 2.03 and 1.56 (`make straps`); the
chain with straps at slow_hot 13.54 dB, S11 -13.40 dB, its peak at 130 GHz (/work/scratch/cs_sh), and mu under 1
in the band at tt (0.928) and fast_cold (0.671, /work/scratch/cs_fc). The figures of the three attempts above
were made without the VC bus; the facing rows' runs were not repeated with it (their branches are not on this
machine any more), and in that floor plan each side's Q2 row lies in its own half-plane, so its base return
crosses from one half to the other as well.

## The straps with partial and mutual inductance (add_straps.py --mutual)

The flat 0.85 pH/um has no mutual inductance, and on the mirrored plan the emitter strap and the VC bus carry the
two differential currents across x = 0 side by side, 4.4 um apart, in opposite directions. `add_straps.py
--mutual` takes the x-directed bars of both (the stage scripts' `geom` lines: their ends, height and thickness
from the kit's stack) and gives them Ruehli's partial self inductance and the mutual inductance of every pair
(Grover's formula), as ngspice K elements; the other straps keep the flat estimate. On the mirrored plan (`make
straps`, build/straps, 2026-12-23): each cell alone at slow_hot is no longer unconditionally stable, K 0.93
(lna_stage1) and 0.76 (lna_stage); the chain with straps (/work/scratch/csm_*): slow_hot 14.51 dB, mu 0.965,
peak 128 GHz; tt mu 0.37, S11 -8.7 dB; fast_cold mu -0.54 and S11 +8.2 dB, an oscillator. Both estimates, flat
and mutual, put the mirrored plan's chain under mu = 1 with its wiring in.

## Attempt 4: interleaved (branch il of this machine's checkout, commit 0123c7a; not merged)

Each column pair is one P and one N device side by side (P on the even columns), so that both differential
currents close within the pair: the emitter current between two pads 7.2 um apart and the cascode bases'
current between two Q2 bases 7.2 um apart on the VC bus. First a model test, no drawing: the mirrored
extraction with its straps put in as if interleaved (a scratch copy of add_straps.py taking P and N columns
alternately): slow_hot 15.50 dB, S11 -15.82 dB, mu 1.06-1.08 at slow_hot, tt and fast_cold, with flat or mutual
L (/work/scratch/il_*). Then drawn (layout/lib/cascode_stage.tcl on the branch; DRC and LVS pass for both cells,
`signoff run --only drc,lvs`, 5480 and 6242 um2), in three rounds (`make straps`, slow_hot, MAG at 140 GHz,
capacitance only / flat straps, and NFmin):

| round | lna_stage1 | lna_stage | what changed |
|---|---|---|---|
| 1: each side's B and C tracks the whole row, the N ones a row out on longer Metal1 stubs; X buses kept | 9.42 / 9.00 dB, NFmin 7.68 | 9.39 / 8.88 dB, 7.73 | BN and CN 6-8 fF heavier than BP and CP |
| 2: N stacks as the P ones, Metal5 stubs to the N tracks | 9.53 / 9.11 dB, 7.67 | 9.50 / 8.99 dB, 7.72 | P and N even; BN-BP 5.5 fF |
| 3: no X bus (each leg its own X node, schematics to match) | 9.59 / 9.14 dB, 7.23 | 9.58 / 9.04 dB, 7.24 | XP-XN 2.6 fF gone: NFmin -0.4 dB (round 2's extraction with that C taken out of a copy: 7.30) |
| 3 with the tracks on TopMetal2 (the branch's commit) | 9.61 / 8.78 dB, K 3.84 / 4.37, 7.23 / 7.46 | 9.61 / 8.69 dB, K 3.85 / 4.46, 7.24 / 7.50 | BN-BP 3.7 fF |
| 3 with the tracks on TopMetal1 at its least width (1.64 um) and the N tracks 2.3 um further out | 9.58 / 9.11 dB, 7.23 | 9.57 / 9.01 dB, 7.24 | worse: about 24 fF a node in the differential mode (BN-BP 4.4 fF, BN-VSS 12.3 fF with the longer stubs), so the cross term is the N stubs under the P track, not the tracks side by side |

The straps now cost 0.45-0.9 dB a stage and K stays near 4 with them (mirrored: K 1.6-2.0, or 0.76-0.93 with
mutual L). But each B and C node carries about 22 fF in the differential mode (its 18.6-19.8 fF plus the 3.7-4.0
fF to the other side's, counted twice) against 13.9 fF on the mirrored plan: each side's tracks run the whole row,
and each N stub passes under the P track. Refitted on the drawn cells (`make tune-drawn TUNE_EVALS=12000
TUNE_STARTS=12 TUNE_JOBS=6`, capacitance only; /work/scratch/fit_il1.keep): the best cascade reaches 14.01 dB at
slow_hot with four of the windings' parameters at their bounds (ls 15 pH, k 0.60 and 0.85). The chain with those
networks (sp, hand runs, /work/scratch/il2_*): signoff's view slow_hot 13.67 dB, S11 -19.62 dB; tt 27.21,
fast_cold 36.28 dB, mu 1.047 at every corner; with the straps slow_hot 13.37 dB and S11 -14.61 dB, fast_cold
mu 1.047 (flat or mutual L). So the interleaved plan cures the straps' loss and the instability and gives the
gain row away to node capacitance: not merged.

A sensitivity, not a design: the same fit with the windings' stated coupling allowed from 0.40 to 0.90 instead of
0.60 to 0.85 (a scratch copy of tune/fit.py on the branch; /work/scratch/fit_il_k40.keep) reaches 15.35 dB at
slow_hot in its cascade, with k again at both new bounds (balun_in 0.90, xfmr12 0.40); the cascade has run
0.3-0.5 dB above the chain. The 0.60-0.85 range is the one stated for stacked top-metal windings, and no winding
of k 0.4 or 0.9 at Q 20 has been drawn or analysed, so the range stays.

## Still open

The row stays pending. What the four attempts leave: the interleaved plan with less capacitance on its B and C
nodes (tracks that do not pass over the other side's stubs, fewer and larger devices, so shorter tracks), or a
mirrored plan whose emitter and cascode-base returns are short (each P device next to its N partner is what
that takes); a bias that cuts the stages' gain at fast_cold (less PTAT slope at the cold corner) would free the
networks for slow_hot; a stage 1 with the lower-noise cell would ease the NF margin. None of these is drawn or
run. The L are estimates (no field solver on this machine).
