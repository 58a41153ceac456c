v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 120 0 0 {name=p4 lab=CMP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {strongarm: sg13_lv StrongARM latch comparator. CLK low = reset (OUTA/OUTB precharged to VDDL, DP/DN to ~VDDL - Vt),} -400 -200 0 0 0.25 0.25 {}
T {CLK high = evaluate. CMP = 1 when V(INP) > V(INN) at the rising clock; a NAND SR latch holds it while CLK is low.} -400 -170 0 0 0.25 0.25 {}
T {Junction areas: the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (given 0 here).} -400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=1u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 430 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M1: input, 50 um2 (W 50u L 1u, 10 fingers): Pelgrom sigma 0.55 mV each, pair 0.78 mV = 0.35% of 225 mV} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2 l=1u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 430 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 400 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M2: input, mirror of M1 (same size, same orientation, common-centroid in layout)} 640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 630 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M0: clocked tail, W 2u: a slower tail lets the pair's channel charge drain as it forms (less kick on DP/DN)} 340 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 20 230 0 0 {name=l14 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M3: latch NMOS, 8 um2 (W 8u L 1u): its offset is divided by the input pair's integration gain} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 620 230 0 0 {name=l18 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 200 0 0 {name=l19 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M4: latch NMOS, as M3} 640 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 0 0 0 {name=l24 sig_type=std_logic lab=VDDL}
T {M5: latch PMOS, 8 um2: regenerates to the rail; kit lv PMOS AVt 2.2 mV.um} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 620 30 0 0 {name=l26 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VDDL}
T {M6: latch PMOS, as M5} 640 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l29 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -280 30 0 0 {name=l30 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -320 0 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -280 0 0 0 {name=l32 sig_type=std_logic lab=VDDL}
T {M7: reset OUTA to VDDL while CLK is low} -260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 30 0 0 {name=l34 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 0 0 0 {name=l36 sig_type=std_logic lab=VDDL}
T {M8: reset OUTB, as M7} 940 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l37 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1120 30 0 0 {name=l38 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1080 0 0 0 {name=l39 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1120 0 0 0 {name=l40 sig_type=std_logic lab=VDDL}
T {MPIA: isolation inverter: OUTA low (INP > INN) -> SET high} 1140 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l41 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1120 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l43 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1120 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l45 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1120 530 0 0 {name=l46 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1080 500 0 0 {name=l47 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1120 500 0 0 {name=l48 sig_type=std_logic lab=VDDL}
T {MPIB: isolation inverter on OUTB, as on OUTA} 1140 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MNIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l49 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 730 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 700 0 0 {name=l51 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1120 700 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1520 30 0 0 {name=l54 sig_type=std_logic lab=NP1}
C {lab_pin.sym} 1480 0 0 0 {name=l55 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1520 0 0 0 {name=l56 sig_type=std_logic lab=VDDL}
T {MP1a: NOR QB = !(SET | Q): SET high clears QB} 1540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l57 sig_type=std_logic lab=NP1}
C {lab_pin.sym} 1520 230 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 200 0 0 {name=l59 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 200 0 0 {name=l60 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1720 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l63 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1720 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l65 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1920 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1920 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MP2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l69 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1520 730 0 0 {name=l70 sig_type=std_logic lab=NP2}
C {lab_pin.sym} 1480 700 0 0 {name=l71 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 700 0 0 {name=l72 sig_type=std_logic lab=VDDL}
T {MP2a: NOR Q = !(RST | QB): RST high clears Q} 1540 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MP2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l73 sig_type=std_logic lab=NP2}
C {lab_pin.sym} 1520 930 0 0 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 900 0 0 {name=l75 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 900 0 0 {name=l76 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1720 1130 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1100 0 0 {name=l79 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1720 1100 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1920 1130 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 1100 0 0 {name=l83 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1920 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l85 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2320 30 0 0 {name=l86 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2280 0 0 0 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2320 0 0 0 {name=l88 sig_type=std_logic lab=VDDL}
T {MPO: CMP = !QB = Q, drives a kit gate and the logic} 2340 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l89 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2320 230 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 200 0 0 {name=l91 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2320 200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l93 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2320 530 0 0 {name=l94 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2280 500 0 0 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 500 0 0 {name=l96 sig_type=std_logic lab=VDDL}
T {MPD: dummy inverter on Q: the latch nodes see equal loads} 2340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 0 {name=l97 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2320 730 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 700 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 700 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -600 400 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 370 0 0 {name=l101 sig_type=std_logic lab=DP}
C {lab_pin.sym} -600 430 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {C1: integration cap on DP, so the input pair's channel charge mismatch moves DP less} -560 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l103 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1200 430 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {C2: integration cap on DN, so the input pair's channel charge mismatch moves DN less} 1240 380 0 0 0.15 0.15 {}
