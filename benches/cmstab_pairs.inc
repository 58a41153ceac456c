* cmstab_pairs.inc: the four common-mode two-ports of the cmstab bench at the codes now set (.control lines).
* Pair kb kc: port 1 on the base pair of stage kb, port 2 on the collector pair of stage kc; each couplers'
* DC block is switched in (10 nF) for its sweep and out (1e-21 F) after it. Files: cm_s<kb><kc>_<tag>.raw.
* The loop's vectors live in the const plot, since each sweep makes a new current plot.
* 200 points a decade (1.2% steps, 2.7 GHz at 225 GHz): at 40 a decade (6%, 13 GHz) a common-mode peak can fall
* between points: with the stages' CB-base damping rppd left out, at fast_cold, the least mu read 0.69 at 40 a
* decade and -1.77 at 200 (scratch copies of the cmstab run).
foreach pair 11 22 33 13
  setplot const
  let kb = floor($pair / 10)
  let kc = $pair % 10
  alter cbk$&kb = 10n
  alter cck$&kc = 10n
  sp dec 200 0.1G 300G
  write cm_s{$pair}_{$tag}.raw s_1_1 s_2_1 s_1_2 s_2_2
  setplot const
  alter cbk$&kb = 1e-21
  alter cck$&kc = 1e-21
end
