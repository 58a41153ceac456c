* xfmr: lumped centre-tapped interstage transformer, 140 GHz band (outside the drawn core).
* Each winding is two coupled halves, so its centre tap carries the DC feed (collector supply on the primary,
* base bias on the secondary) and no blocking capacitor sits in the signal path.
* Ports P1 P2 PCT (primary and its centre tap), S1 S2 SCT (secondary and its centre tap), VSS.
* Parameters (instance lines may set them):
*   lp, ls  differential inductance of the primary (P1 to P2) and of the secondary (S1 to S2), centre taps
*           AC-grounded, the other winding open.
*   k       differential primary-to-secondary coupling, stated 0.70: primary on TopMetal2 stacked over the
*           secondary on TopMetal1, the usual 0.6 to 0.85 of stacked top-metal windings; the chain may set k
*           inside that range and then states it.
*   cw      winding capacitance to ground at each end; cio interwinding capacitance between facing ends
*           (zero them to measure the inductive part alone, as the known-answer test does).
* Halves of one winding couple by kh = 0.5 (first-cut estimate, no field solve yet), so each half is
* Lh = L / (2 (1 + kh)) (differential: L = 2 Lh (1 + kh)).
* Loss (R11): each winding's differential Q is q = 20 at f0 = 140 GHz. With coupled halves, the series R per half
* is R = w Lh (1 + kh) / q: differential Q = w L / (2 R) = q. (R = w Lh / q would give q (1 + kh) = 30.)
* Couplings between the four halves: facing halves (a to a, b to b) kf = k, crossed halves kx = k kh (assumed
* separable: a primary half reaches the far secondary half as its facing half reaches the far one). Then the
* differential coupling is (kf + kx) / (1 + kh) = k, and the 4 x 4 coupling matrix is the Kronecker product
* of [1 k; k 1] and [1 kh; kh 1]: its eigenvalues (1 +- k)(1 +- kh) are positive for any |k| < 1, so every k
* in the stated range is passive.
.subckt xfmr P1 P2 PCT S1 S2 SCT VSS lp=110p ls=110p k=0.7 cw=6f cio=4f
.param kh=0.5 q=20 f0=140e9
.param kf='k' kx='k*kh'
.param lph='lp/(2*(1+kh))' lsh='ls/(2*(1+kh))'
.param rph='6.283185307*f0*lph*(1+kh)/q' rsh='6.283185307*f0*lsh*(1+kh)/q'
L1a P1 p1m {lph}
R1a p1m PCT {rph}
L1b PCT p2m {lph}
R1b p2m P2 {rph}
L2a S1 s1m {lsh}
R2a s1m SCT {rsh}
L2b SCT s2m {lsh}
R2b s2m S2 {rsh}
Kp L1a L1b {kh}
Ks L2a L2b {kh}
Kaa L1a L2a {kf}
Kbb L1b L2b {kf}
Kab L1a L2b {kx}
Kba L1b L2a {kx}
Cp1 P1 VSS {cw}
Cp2 P2 VSS {cw}
Cs1 S1 VSS {cw}
Cs2 S2 VSS {cw}
Cio1 P1 S1 {cio}
Cio2 P2 S2 {cio}
.ends xfmr
