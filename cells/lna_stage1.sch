v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_stage1: one differential npn13G2 cascode stage, 4 x Nx=1 per side per device (8 mA target, both sides)} -600 -760 0 0 0.4 0.4 {}
T {Q1 (common emitter) under Q2 (common base). Emitters of both sides join at E, a differential virtual ground;} -600 -720 0 0 0.2 0.2 {}
T {the tail rppd R_T sets the stage current from the base bias, (VB - VBE) / R_T, so it is a resistor that} -600 -700 0 0 0.2 0.2 {}
T {sets it and not the HBT area (the kit draws a 10% area mismatch per npn13G2 instance).} -600 -680 0 0 0.2 0.2 {}
T {Repeated Nx=1 instances (no m=) so every instance gets its own mismatch draw and the draws average.} -600 -660 0 0 0.2 0.2 {}
T {Density 1 mA per Nx=1 instance: fT ~315 GHz at Vce 1 V (tt, self-heating on), near the peak of 345 GHz} -600 -640 0 0 0.2 0.2 {}
T {at ~2 mA but with half the power; the replica runs at the same density.} -600 -620 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=BP}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=BN}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=CP}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=CN}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1p0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=Q2p0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1p1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -30 0 1 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 100 0 0 0 {name=l10 sig_type=std_logic lab=BP}
C {lab_pin.sym} 140 30 0 1 {name=l11 sig_type=std_logic lab=E}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 -150 0 0 {name=Q2p1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -180 0 1 {name=l13 sig_type=std_logic lab=CP}
C {lab_pin.sym} 100 -150 0 0 {name=l14 sig_type=std_logic lab=VC}
C {lab_pin.sym} 140 -120 0 1 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 140 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q1p2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -30 0 1 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=BP}
C {lab_pin.sym} 260 30 0 1 {name=l19 sig_type=std_logic lab=E}
C {lab_pin.sym} 260 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 -150 0 0 {name=Q2p2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -180 0 1 {name=l21 sig_type=std_logic lab=CP}
C {lab_pin.sym} 220 -150 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 260 -120 0 1 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 260 -150 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q1p3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 340 0 0 0 {name=l26 sig_type=std_logic lab=BP}
C {lab_pin.sym} 380 30 0 1 {name=l27 sig_type=std_logic lab=E}
C {lab_pin.sym} 380 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 -150 0 0 {name=Q2p3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -180 0 1 {name=l29 sig_type=std_logic lab=CP}
C {lab_pin.sym} 340 -150 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 380 -120 0 1 {name=l31 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q1n0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=BN}
C {lab_pin.sym} 720 30 0 1 {name=l35 sig_type=std_logic lab=E}
C {lab_pin.sym} 720 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -150 0 0 {name=Q2n0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -180 0 1 {name=l37 sig_type=std_logic lab=CN}
C {lab_pin.sym} 680 -150 0 0 {name=l38 sig_type=std_logic lab=VC}
C {lab_pin.sym} 720 -120 0 1 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 720 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=Q1n1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 840 -30 0 1 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 800 0 0 0 {name=l42 sig_type=std_logic lab=BN}
C {lab_pin.sym} 840 30 0 1 {name=l43 sig_type=std_logic lab=E}
C {lab_pin.sym} 840 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 820 -150 0 0 {name=Q2n1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 840 -180 0 1 {name=l45 sig_type=std_logic lab=CN}
C {lab_pin.sym} 800 -150 0 0 {name=l46 sig_type=std_logic lab=VC}
C {lab_pin.sym} 840 -120 0 1 {name=l47 sig_type=std_logic lab=XN}
C {lab_pin.sym} 840 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 940 0 0 0 {name=Q1n2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -30 0 1 {name=l49 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 0 0 0 {name=l50 sig_type=std_logic lab=BN}
C {lab_pin.sym} 960 30 0 1 {name=l51 sig_type=std_logic lab=E}
C {lab_pin.sym} 960 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 940 -150 0 0 {name=Q2n2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -180 0 1 {name=l53 sig_type=std_logic lab=CN}
C {lab_pin.sym} 920 -150 0 0 {name=l54 sig_type=std_logic lab=VC}
C {lab_pin.sym} 960 -120 0 1 {name=l55 sig_type=std_logic lab=XN}
C {lab_pin.sym} 960 -150 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1060 0 0 0 {name=Q1n3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l57 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1040 0 0 0 {name=l58 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1080 30 0 1 {name=l59 sig_type=std_logic lab=E}
C {lab_pin.sym} 1080 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1060 -150 0 0 {name=Q2n3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 -180 0 1 {name=l61 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1040 -150 0 0 {name=l62 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1080 -120 0 1 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1080 -150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Q1: CE, 4 per side, Vce ~0.65 V (collector one VBE under VCAS, which tracks SENSE of the replica)} 0 60 0 0 0.2 0.2 {}
T {Q2: CB, 4 per side, Vce ~1.0 V at VCC 2.0 V (<= 1.6 V vce_max at 2.1 V)} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RT0 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l65 sig_type=std_logic lab=E}
C {lab_pin.sym} 0 280 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=RT1 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 0 {name=l67 sig_type=std_logic lab=E}
C {lab_pin.sym} 100 280 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=RT2 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l69 sig_type=std_logic lab=E}
C {lab_pin.sym} 200 280 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RT3 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l71 sig_type=std_logic lab=E}
C {lab_pin.sym} 300 280 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {R_T: 4 unit rppd of ~150 Ohm (w 4 um, l 2.045 um) in parallel = 37.5 Ohm, ~0.3 V at 8 mA.} 0 330 0 0 0.2 0.2 {}
T {The same unit is the replica's emitter resistor, so the replica-to-core ratio is a ratio of like resistors.} 0 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -150 0 0 {name=RCD w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -180 0 0 {name=l73 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1400 -120 0 0 {name=l74 sig_type=std_logic lab=VC}
T {damping rppd ~100 Ohm: the shared VCAS line and its route L reach the CB bases only through it (no loop through VCAS)} 1440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 50 0 0 {name=CCD0 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 20 0 0 {name=l75 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1400 80 0 0 {name=l76 sig_type=std_logic lab=VCD0}
C {sg13g2_pr/cap_cmim.sym} 1520 50 0 0 {name=CCD1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 20 0 0 {name=l77 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1520 80 0 0 {name=l78 sig_type=std_logic lab=VCD1}
T {VCAS decoupling: 2 x cap_cmim 15 x 15 um (~0.7 pF), each in series with RDD: a damped decoupling for the CB bases' common mode} 1400 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RDD0 w=20e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l190 sig_type=std_logic lab=VCD0}
C {lab_pin.sym} 1400 230 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1520 200 0 0 {name=RDD1 w=20e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 170 0 0 {name=l192 sig_type=std_logic lab=VCD1}
C {lab_pin.sym} 1520 230 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {RDD: rppd w 20 um l 1.4 um, ~22 Ohm each (12.6 Ohm at l 0.7 um, res_typ, by .op): ~11 Ohm in all. The stage returns to ground through a few pH;} 1400 270 0 0 0.2 0.2 {}
T {with a lossless decoupling the CB bases' common mode sees that inductance and the stage's common mode oscillates} 1400 290 0 0 0.2 0.2 {}
T {(cmstab fast_cold code 31, hand runs: mu_cm -1.77 at 214 GHz without RDD, 1.09 with 12.6 Ohm; with the networks refitted for the drawn stage 1, -2.35 at 202 GHz with 12.6 Ohm, 1.09 with l 1.4 um). The differential mode does not see VC.} 1400 310 0 0 0.2 0.2 {}
C {capa.sym} 1700 50 0 0 {name=CWE value=8f}
C {lab_pin.sym} 1700 20 0 0 {name=l79 sig_type=std_logic lab=E}
C {lab_pin.sym} 1700 80 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire load, emitter bus} 1740 10 0 0 0.2 0.2 {}
C {capa.sym} 1800 50 0 0 {name=CWXP value=4f}
C {lab_pin.sym} 1800 20 0 0 {name=l81 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1800 80 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {estimated wire load, Q1-Q2 joint} 1840 10 0 0 0.2 0.2 {}
C {capa.sym} 1900 50 0 0 {name=CWXN value=4f}
C {lab_pin.sym} 1900 20 0 0 {name=l83 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1900 80 0 0 {name=l84 sig_type=std_logic lab=VSS}
