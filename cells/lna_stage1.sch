v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -940 -60 0 1 {name=p1 lab=BP}
C {iopin.sym} -940 440 0 1 {name=p2 lab=BN}
C {iopin.sym} -800 -470 3 0 {name=p3 lab=CP}
C {iopin.sym} 800 -470 3 0 {name=p4 lab=CN}
C {iopin.sym} 0 -570 3 0 {name=p5 lab=VCAS}
C {iopin.sym} 0 370 1 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -820 0 0 0 {name=Q1p0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -820 -200 0 0 {name=Q2p0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -660 0 0 0 {name=Q1p1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -660 -200 0 0 {name=Q2p1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -500 0 0 0 {name=Q1p2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -500 -200 0 0 {name=Q2p2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -340 0 0 0 {name=Q1p3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -340 -200 0 0 {name=Q2p3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 820 0 0 1 {name=Q1n0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 1 {name=Q2n0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 660 0 0 1 {name=Q1n1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 660 -200 0 1 {name=Q2n1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 0 0 1 {name=Q1n2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 1 {name=Q2n2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 0 0 1 {name=Q1n3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 -200 0 1 {name=Q2n3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -720 210 0 0 {name=RT0 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -400 210 0 0 {name=RT1 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 400 210 0 0 {name=RT2 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 720 210 0 0 {name=RT3 w=4e-6 l=2.045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RCD w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -140 -200 0 1 {name=CCD0 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 -200 0 0 {name=CCD1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -100 0 1 {name=RDD0 w=20e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 140 -100 0 0 {name=RDD1 w=20e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {capa.sym} 880 210 0 0 {name=CWE value=8f}
C {capa.sym} -200 -40 0 1 {name=CWXP value=4f}
C {capa.sym} 200 -40 0 0 {name=CWXN value=4f}
N -800 -170 -800 -100 {lab=XP}
N -800 -100 -800 -30 {lab=XP}
N -800 -230 -800 -320 {lab=CP}
N -800 30 -800 120 {lab=E}
N -840 0 -860 0 {lab=BP}
N -860 0 -860 -60 {lab=BP}
N -840 -200 -860 -200 {lab=VC}
N -860 -200 -860 -270 {lab=VC}
N -800 0 -760 0 {lab=VSS}
N -800 -200 -760 -200 {lab=VSS}
N -640 -170 -640 -100 {lab=XP}
N -640 -100 -640 -30 {lab=XP}
N -640 -230 -640 -320 {lab=CP}
N -640 30 -640 120 {lab=E}
N -680 0 -700 0 {lab=BP}
N -700 0 -700 -60 {lab=BP}
N -680 -200 -700 -200 {lab=VC}
N -700 -200 -700 -270 {lab=VC}
N -640 0 -600 0 {lab=VSS}
N -640 -200 -600 -200 {lab=VSS}
N -480 -170 -480 -100 {lab=XP}
N -480 -100 -480 -30 {lab=XP}
N -480 -230 -480 -320 {lab=CP}
N -480 30 -480 120 {lab=E}
N -520 0 -540 0 {lab=BP}
N -540 0 -540 -60 {lab=BP}
N -520 -200 -540 -200 {lab=VC}
N -540 -200 -540 -270 {lab=VC}
N -480 0 -440 0 {lab=VSS}
N -480 -200 -440 -200 {lab=VSS}
N -320 -170 -320 -100 {lab=XP}
N -320 -100 -320 -30 {lab=XP}
N -320 -230 -320 -320 {lab=CP}
N -320 30 -320 120 {lab=E}
N -360 0 -380 0 {lab=BP}
N -380 0 -380 -60 {lab=BP}
N -360 -200 -380 -200 {lab=VC}
N -380 -200 -380 -270 {lab=VC}
N -320 0 -280 0 {lab=VSS}
N -320 -200 -280 -200 {lab=VSS}
N 800 -170 800 -100 {lab=XN}
N 800 -100 800 -30 {lab=XN}
N 800 -230 800 -320 {lab=CN}
N 800 30 800 120 {lab=E}
N 840 0 860 0 {lab=BN}
N 860 0 860 -60 {lab=BN}
N 840 -200 860 -200 {lab=VC}
N 860 -200 860 -270 {lab=VC}
N 800 0 760 0 {lab=VSS}
N 800 -200 760 -200 {lab=VSS}
N 640 -170 640 -100 {lab=XN}
N 640 -100 640 -30 {lab=XN}
N 640 -230 640 -320 {lab=CN}
N 640 30 640 120 {lab=E}
N 680 0 700 0 {lab=BN}
N 700 0 700 -60 {lab=BN}
N 680 -200 700 -200 {lab=VC}
N 700 -200 700 -270 {lab=VC}
N 640 0 600 0 {lab=VSS}
N 640 -200 600 -200 {lab=VSS}
N 480 -170 480 -100 {lab=XN}
N 480 -100 480 -30 {lab=XN}
N 480 -230 480 -320 {lab=CN}
N 480 30 480 120 {lab=E}
N 520 0 540 0 {lab=BN}
N 540 0 540 -60 {lab=BN}
N 520 -200 540 -200 {lab=VC}
N 540 -200 540 -270 {lab=VC}
N 480 0 440 0 {lab=VSS}
N 480 -200 440 -200 {lab=VSS}
N 320 -170 320 -100 {lab=XN}
N 320 -100 320 -30 {lab=XN}
N 320 -230 320 -320 {lab=CN}
N 320 30 320 120 {lab=E}
N 360 0 380 0 {lab=BN}
N 380 0 380 -60 {lab=BN}
N 360 -200 380 -200 {lab=VC}
N 380 -200 380 -270 {lab=VC}
N 320 0 280 0 {lab=VSS}
N 320 -200 280 -200 {lab=VSS}
N -800 -100 -640 -100 {lab=XP}
N -640 -100 -480 -100 {lab=XP}
N -480 -100 -320 -100 {lab=XP}
N -320 -100 -200 -100 {lab=XP}
N -800 -320 -640 -320 {lab=CP}
N -640 -320 -480 -320 {lab=CP}
N -480 -320 -320 -320 {lab=CP}
N 200 -100 320 -100 {lab=XN}
N 320 -100 480 -100 {lab=XN}
N 480 -100 640 -100 {lab=XN}
N 640 -100 800 -100 {lab=XN}
N 320 -320 480 -320 {lab=CN}
N 480 -320 640 -320 {lab=CN}
N 640 -320 800 -320 {lab=CN}
N -800 -320 -800 -470 {lab=CP}
N 800 -320 800 -470 {lab=CN}
N -940 -60 -860 -60 {lab=BP}
N -860 -60 -700 -60 {lab=BP}
N -700 -60 -540 -60 {lab=BP}
N -540 -60 -380 -60 {lab=BP}
N 380 -60 540 -60 {lab=BN}
N 540 -60 700 -60 {lab=BN}
N 700 -60 860 -60 {lab=BN}
N 860 -60 980 -60 {lab=BN}
N 980 -60 980 440 {lab=BN}
N 980 440 -940 440 {lab=BN}
N -860 -270 -700 -270 {lab=VC}
N -700 -270 -540 -270 {lab=VC}
N -540 -270 -380 -270 {lab=VC}
N -380 -270 -140 -270 {lab=VC}
N -140 -270 0 -270 {lab=VC}
N 0 -270 140 -270 {lab=VC}
N 140 -270 380 -270 {lab=VC}
N 380 -270 540 -270 {lab=VC}
N 540 -270 700 -270 {lab=VC}
N 700 -270 860 -270 {lab=VC}
N 0 -570 0 -510 {lab=VCAS}
N 0 -450 0 -270 {lab=VC}
N -800 120 -720 120 {lab=E}
N -720 120 -640 120 {lab=E}
N -640 120 -480 120 {lab=E}
N -480 120 -400 120 {lab=E}
N -400 120 -320 120 {lab=E}
N -320 120 320 120 {lab=E}
N 320 120 400 120 {lab=E}
N 400 120 480 120 {lab=E}
N 480 120 640 120 {lab=E}
N 640 120 720 120 {lab=E}
N 720 120 800 120 {lab=E}
N 800 120 880 120 {lab=E}
N -720 300 -400 300 {lab=VSS}
N -400 300 -140 300 {lab=VSS}
N -140 300 0 300 {lab=VSS}
N 0 300 140 300 {lab=VSS}
N 140 300 400 300 {lab=VSS}
N 400 300 720 300 {lab=VSS}
N 720 300 880 300 {lab=VSS}
N -720 120 -720 180 {lab=E}
N -720 240 -720 300 {lab=VSS}
N -400 120 -400 180 {lab=E}
N -400 240 -400 300 {lab=VSS}
N 400 120 400 180 {lab=E}
N 400 240 400 300 {lab=VSS}
N 720 120 720 180 {lab=E}
N 720 240 720 300 {lab=VSS}
N 880 120 880 180 {lab=E}
N 880 240 880 300 {lab=VSS}
N -140 -270 -140 -230 {lab=VC}
N -140 -170 -140 -130 {lab=VCD0}
N -140 -70 -140 -10 {lab=VSS}
N -140 -10 -140 300 {lab=VSS}
N -200 -100 -200 -70 {lab=XP}
N -200 -10 -140 -10 {lab=VSS}
N 140 -270 140 -230 {lab=VC}
N 140 -170 140 -130 {lab=VCD1}
N 140 -70 140 -10 {lab=VSS}
N 140 -10 140 300 {lab=VSS}
N 200 -100 200 -70 {lab=XN}
N 200 -10 140 -10 {lab=VSS}
N 0 300 0 370 {lab=VSS}
C {lab_pin.sym} -760 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -760 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -140 -145 0 0 {name=l17 sig_type=std_logic lab=VCD0}
C {lab_wire.sym} 140 -145 0 0 {name=l18 sig_type=std_logic lab=VCD1}
C {lab_wire.sym} 0 -270 0 0 {name=l19 sig_type=std_logic lab=VC}
C {lab_wire.sym} -480 -100 0 0 {name=l20 sig_type=std_logic lab=XP}
C {lab_wire.sym} 480 -100 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_wire.sym} -210 120 0 0 {name=l22 sig_type=std_logic lab=E}
T {RT0} -708 204 0 0 0.2 0.2 {}
T {RT1} -388 204 0 0 0.2 0.2 {}
T {RT2} 412 204 0 0 0.2 0.2 {}
T {RT3} 732 204 0 0 0.2 0.2 {}
T {RCD} 12 -486 0 0 0.2 0.2 {}
T {RDD0} -185 -106 0 0 0.2 0.2 {}
T {RDD1} 152 -106 0 0 0.2 0.2 {}
T {lna_stage1: differential npn13G2 cascode, 8 mA (stage 1); the N half is the P half's mirror} -940 -720 0 0 0.4 0.4 {}
T {Repeated Nx=1 instances, no m=: each draws its own mismatch. npn13G2 substrate (S) on VSS. E joins the halves' emitters: a virtual ground for the differential mode.} -940 -670 0 0 0.2 0.2 {}
T {Run history (RDD's sizing, the drawn core's checks): the design notes, sections Drawn core: lna_stage1 and Drawn core: lna_stage.} -940 -648 0 0 0.2 0.2 {}
T {Q2p0-Q2p3, Q2n0-Q2n3: common base, 4 x Nx=1 a side; Vce ~1.0 V at VCC 2.0 V, under vce_max 1.6 V at 2.1 V} 1020 -208 0 0 0.2 0.2 {}
T {Q1p0-Q1p3, Q1n0-Q1n3: common emitter, 4 x Nx=1 a side at 1 mA each: fT ~315 GHz (tt), near the 345 GHz peak at half its current} 1020 -8 0 0 0.2 0.2 {}
T {RT0-RT3: rppd w 4 l 2.045 um, ~150 Ohm each, 37.5 Ohm in all: (VB - VBE) / R_T sets 8 mA; the replica's emitter unit too} 1020 192 0 0 0.2 0.2 {}
T {CWE (E), CWXP (XP), CWXN (XN): estimated wire loads, ideal C} 1020 214 0 0 0.2 0.2 {}
T {RCD: rppd w 2 l 0.5 um, ~100 Ohm: the shared VCAS line reaches the CB bases only through it} 110 -488 0 0 0.2 0.2 {}
T {CCD0, CCD1: cap_cmim 15 x 15 um, ~0.34 pF each: the CB bases' decoupling} 110 -466 0 0 0.2 0.2 {}
T {RDD0, RDD1: rppd w 20 l 2.8 um, ~40 Ohm, in series with each CCD: damps the CB bases' common mode} 110 -444 0 0 0.2 0.2 {}
