* balun_out: lumped output balun, the differential collectors of stage 3 to single-ended 50 Ohm RFOUT
* (outside the core). Primary: two coupled halves whose centre tap PCT takes stage 3's collector feed.
* Secondary: one winding from OUT to ground. Coupling k = 0.70 (stated), winding Q = 20 at 140 GHz.
.subckt balun_out P1 P2 PCT OUT GND lp=110p ls=60p cw=5f cio=4f
.param kh=0.5 k=0.7 q=20 f0=140e9
.param lph='lp/(2*(1+kh))'
.param rph='6.283185307*f0*lph/q' rs='6.283185307*f0*ls/q'
.param kps='k*sqrt((1+kh)/2)'
L1a P1 p1m {lph}
R1a p1m PCT {rph}
L1b PCT p2m {lph}
R1b p2m P2 {rph}
L2 OUT s1m {ls}
R2 s1m GND {rs}
Kp L1a L1b {kh}
Ka L1a L2 {kps}
Kb L1b L2 {kps}
Cp1 P1 GND {cw}
Cp2 P2 GND {cw}
Cs OUT GND {cw}
Cio P1 OUT {cio}
.ends balun_out
