* balun_in: lumped input balun, single-ended 50 Ohm RFIN to the differential bases of stage 1 (outside the core).
* Primary: one winding from IN to ground. Secondary: two coupled halves whose centre tap SCT takes the stage-1
* base bias VB1, so no blocking capacitor sits in the signal path.
*   Primary inductance lp, secondary differential inductance ls, coupling k = 0.70 (stated), winding Q = 20 at
*   140 GHz (series R = w L / 20), winding capacitance cw at each end, interwinding cio.
.subckt balun_in IN S1 S2 SCT GND lp=60p ls=110p cw=5f cio=4f
.param kh=0.5 k=0.7 q=20 f0=140e9
.param lsh='ls/(2*(1+kh))'
.param rp='6.283185307*f0*lp/q' rsh='6.283185307*f0*lsh/q'
.param kps='k*sqrt((1+kh)/2)'
L1 IN p1m {lp}
R1 p1m GND {rp}
L2a S1 s1m {lsh}
R2a s1m SCT {rsh}
L2b SCT s2m {lsh}
R2b s2m S2 {rsh}
Ks L2a L2b {kh}
Ka L1 L2a {kps}
Kb L1 L2b {kps}
Cp IN GND {cw}
Cs1 S1 GND {cw}
Cs2 S2 GND {cw}
Cio IN S1 {cio}
.ends balun_in
