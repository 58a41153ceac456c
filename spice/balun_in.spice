* balun_in: lumped input balun, single-ended 50 Ohm RFIN to the differential bases of stage 1 (outside the core).
* Primary: one winding from IN to VSS. Secondary: two coupled halves whose centre tap SCT takes the stage-1
* base bias VB1, so no blocking capacitor sits in the signal path.
* Ports IN (primary), S1 S2 SCT (secondary and its centre tap), VSS.
* Parameters (instance lines may set them):
*   lp      inductance of the whole single-ended primary (IN to VSS).
*   ls      differential inductance of the secondary (S1 to S2), centre tap AC-grounded, primary open.
*   k       primary-to-secondary coupling (the single-ended primary to the differential secondary), stated 0.70:
*           primary on TopMetal2 stacked over the secondary on TopMetal1, the usual 0.6 to 0.85 of stacked
*           top-metal windings; the chain may set k inside that range and then states it.
*   cw      winding capacitance to ground at each end; cio interwinding capacitance IN to S1
*           (zero them to measure the inductive part alone, as the known-answer test does).
* The secondary's halves couple by kh = 0.5 (first-cut estimate, no field solve
* yet), so each half is Lh = ls / (2 (1 + kh)).
* Loss (R11): each winding's Q is q = 20 at f0 = 140 GHz: the primary's series R = w lp / q; the secondary's
* R per half = w Lh (1 + kh) / q, so its differential Q is q (R = w Lh / q would give q (1 + kh) = 30).
* The primary couples to each secondary half by kps = k sqrt((1 + kh) / 2), which makes the coupling to the
* differential secondary k; the coupling matrix stays positive definite for |k| < 1 ((1 + kh)(1 - k^2) > 0).
.subckt balun_in IN S1 S2 SCT VSS lp=60p ls=110p k=0.7 cw=5f cio=4f
.param kh=0.5 q=20 f0=140e9
.param lsh='ls/(2*(1+kh))'
.param rp='6.283185307*f0*lp/q' rsh='6.283185307*f0*lsh*(1+kh)/q'
.param kps='k*sqrt((1+kh)/2)'
L1 IN p1m {lp}
R1 p1m VSS {rp}
L2a S1 s1m {lsh}
R2a s1m SCT {rsh}
L2b SCT s2m {lsh}
R2b s2m S2 {rsh}
Ks L2a L2b {kh}
Ka L1 L2a {kps}
Kb L1 L2b {kps}
Cp IN VSS {cw}
Cs1 S1 VSS {cw}
Cs2 S2 VSS {cw}
Cio IN S1 {cio}
.ends balun_in
