* balun_out: lumped output balun, the differential collectors of stage 3 to single-ended 50 Ohm RFOUT
* (outside the core). Primary: two coupled halves whose centre tap PCT takes stage 3's collector feed.
* Secondary: one winding from OUT to VSS.
* Ports P1 P2 PCT (primary and its centre tap), OUT (secondary), VSS.
* Parameters (instance lines may set them):
*   lp      differential inductance of the primary (P1 to P2), centre tap AC-grounded, secondary open.
*   ls      inductance of the whole single-ended secondary (OUT to VSS).
*   k       coupling of the differential primary to the single-ended secondary, stated 0.70: primary on
*           TopMetal2 stacked over the secondary on TopMetal1, the usual 0.6 to 0.85 of stacked top-metal
*           windings; the chain may set k inside that range and then states it.
*   cw      winding capacitance to ground at each end; cio interwinding capacitance P1 to OUT
*           (zero them to measure the inductive part alone, as the known-answer test does).
* The primary's halves couple by kh = 0.5 (first-cut estimate, no field solve
* yet), so each half is Lh = lp / (2 (1 + kh)).
* Loss (R11): each winding's Q is q = 20 at f0 = 140 GHz: the primary's R per half = w Lh (1 + kh) / q, so its
* differential Q is q (R = w Lh / q would give q (1 + kh) = 30); the secondary's series R = w ls / q.
* Each primary half couples to the secondary by kps = k sqrt((1 + kh) / 2), which makes the coupling of the
* differential primary k; the coupling matrix stays positive definite for |k| < 1 ((1 + kh)(1 - k^2) > 0).
.subckt balun_out P1 P2 PCT OUT VSS lp=110p ls=60p k=0.7 cw=5f cio=4f
.param kh=0.5 q=20 f0=140e9
.param lph='lp/(2*(1+kh))'
.param rph='6.283185307*f0*lph*(1+kh)/q' rs='6.283185307*f0*ls/q'
.param kps='k*sqrt((1+kh)/2)'
L1a P1 p1m {lph}
R1a p1m PCT {rph}
L1b PCT p2m {lph}
R1b p2m P2 {rph}
L2 OUT s1m {ls}
R2 s1m VSS {rs}
Kp L1a L1b {kh}
Ka L1a L2 {kps}
Kb L1b L2 {kps}
Cp1 P1 VSS {cw}
Cp2 P2 VSS {cw}
Cs OUT VSS {cw}
Cio P1 OUT {cio}
.ends balun_out
