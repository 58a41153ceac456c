* xfmr: lumped centre-tapped interstage transformer, 140 GHz band (outside the drawn core).
* Each winding is two coupled halves, so its centre tap carries the DC feed (collector supply on the primary,
* base bias on the secondary) and no blocking capacitor sits in the signal path.
*   Differential inductances Lp, Ls; differential primary-to-secondary coupling k (stated: 0.70).
*   Halves of one winding couple by kh = 0.5 (series-aiding in differential mode: L_diff = 2 Lh (1 + kh)).
*   Loss: a series R per half for a winding Q of 20 at 140 GHz (R = w Lh / 20).
*   Winding capacitance cw to ground at each end, interwinding capacitance cio between facing ends.
* k between halves: facing halves kf, crossed halves kx, with (kf + kx) / (1 + kh) = k and kf - kx kept positive
* definite (kf = 0.7, kx = 0.35 gives k = 0.70).
.subckt xfmr P1 P2 PCT S1 S2 SCT GND lp=110p ls=110p cw=6f cio=4f
.param kh=0.5 kf=0.7 kx=0.35 q=20 f0=140e9
.param lph='lp/(2*(1+kh))' lsh='ls/(2*(1+kh))'
.param rph='6.283185307*f0*lph/q' rsh='6.283185307*f0*lsh/q'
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
Cp1 P1 GND {cw}
Cp2 P2 GND {cw}
Cs1 S1 GND {cw}
Cs2 S2 GND {cw}
Cio1 P1 S1 {cio}
Cio2 P2 S2 {cio}
.ends xfmr
