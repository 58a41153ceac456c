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
T {strongarm: sg13_lv StrongARM latch comparator with a sampled input, on VDDL alone. CMP = 1 when V(INP) > V(INN) at the rising CLK.} -400 -320 0 0 0.25 0.25 {}
T {CLK low: track (MSP/MSN connect INP/INN to the hold caps on GP/GN), reset (OUTA/OUTB and DP/DN precharged to VDDL, DP = DN).} -400 -290 0 0 0.25 0.25 {}
T {CLK high: MSP/MSN open first, then the tail (clocked through two inverters) turns on: the pair integrates on DP/DN and the} -400 -260 0 0 0.25 0.25 {}
T {latch regenerates. The pair's kick lands on the hold caps, alike on both sides, not on REF (250 Ohm, 0.1 pF) and SENSE} -400 -230 0 0 0.25 0.25 {}
T {(62 Ohm, 0.4 pF), whose unequal impedances turned a common-mode kick into ~10 mV of offset (design notes, comparator).} -400 -200 0 0 0.25 0.25 {}
T {The decision sets an SR latch of cross-coupled inverters through NMOS pull-downs (no stacked node), which holds it while CLK is low.} -400 -170 0 0 0.25 0.25 {}
T {Offset, timing and sizes: the design notes, comparator. Junction areas: the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng} -400 -140 0 0 0.25 0.25 {}
T {(given 0 here).} -400 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {MSP: track switch INP -> GP, on while CLK is low: GP follows INP with tau ~4.5 ns at slow_cold, settled within the logic's 75 ns (S = 3 cycles); opens at CLK ~0.5 V, before the tail clock rises} 60 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 400 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 430 0 1 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1420 400 0 1 {name=l8 sig_type=std_logic lab=VDDL}
T {MSN: track switch INN -> GN, as MSP} 1460 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MKP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 630 0 1 {name=l11 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 600 0 1 {name=l12 sig_type=std_logic lab=VDDL}
T {MKP1/MKN1, MKP2/MKN2: two small inverters, CKD = CLK delayed: the tail turns on after MSP/MSN have opened; small and slow-edged, so CKB does not kick CKD over VDDL} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l13 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1380 600 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 630 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MKN1: first clock inverter, NMOS} 1460 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MKP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=VDDL}
T {MKP2: second clock inverter, PMOS} 60 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MKN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l21 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1380 800 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1420 830 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MKN2: second clock inverter, NMOS} 1460 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M1 l=1u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l25 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 1000 0 0 {name=l26 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1030 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 1000 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M1: input, 200 um2: AVt 3.9 mV.um / sqrt(200) = 0.28 mV each; W/L 200 keeps it in weak inversion (high gm/Id, the integration gain)} 60 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M2 l=1u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1380 1000 0 0 {name=l30 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1420 1030 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1420 1000 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M2: input, mirror of M1 (same size and orientation, common-centroid in layout)} 1460 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 1200 0 0 {name=l34 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 20 1230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M0: clocked tail, weak: a small current keeps the pair at high gm/Id (latch NMOS offset divided by 3.3 at fast_cold, 4.0 at slow_hot); decision 5 to 11 ns for 30 uV, of a 25 ns CLK high} 60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l37 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1380 1200 0 0 {name=l38 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1420 1230 0 1 {name=l39 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1420 1200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M3: latch NMOS, 16 um2: sigma 1.0 mV each (AVt 3.9 mV.um), divided by the integration gain; L 0.5u keeps regeneration fast} 1460 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M4 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l41 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -20 1400 0 0 {name=l42 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 20 1430 0 1 {name=l43 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 1400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {M4: latch NMOS, as M3} 60 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l45 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1380 1400 0 0 {name=l46 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1420 1430 0 1 {name=l47 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1420 1400 0 1 {name=l48 sig_type=std_logic lab=VDDL}
T {M5: latch PMOS: acts after the outputs have split, its offset divided by 26 (fast_cold) to 39 (slow_hot); short for fast regeneration} 1460 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l49 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1600 0 0 {name=l50 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 20 1630 0 1 {name=l51 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 1600 0 1 {name=l52 sig_type=std_logic lab=VDDL}
T {M6: latch PMOS, as M5} 60 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l53 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1380 1600 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 1630 0 1 {name=l55 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1420 1600 0 1 {name=l56 sig_type=std_logic lab=VDDL}
T {M7: reset OUTA to VDDL; 1u: clock feedthrough ~20 mV over VDDL, and strong enough to hold OUTA while OUTB resets} 1460 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l57 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1800 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1830 0 1 {name=l59 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 1800 0 1 {name=l60 sig_type=std_logic lab=VDDL}
T {M8: reset OUTB, as M7} 60 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l61 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1380 1800 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 1830 0 1 {name=l63 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1420 1800 0 1 {name=l64 sig_type=std_logic lab=VDDL}
T {M9: precharge DP to VDDL, so the latch NMOS start off and the pair integrates first; weak, so DP rises slowly at reset (a fast rise lifts OUTA over VDDL)} 1460 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l65 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2000 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 2030 0 1 {name=l67 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 2000 0 1 {name=l68 sig_type=std_logic lab=VDDL}
T {M10: precharge DN, as M9} 60 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l69 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1380 2000 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 2030 0 1 {name=l71 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1420 2000 0 1 {name=l72 sig_type=std_logic lab=VDDL}
T {MEQ: equaliser, DP = DN while CLK is low, so every decision (the first after power-up too) starts balanced} 1460 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPIA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l73 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2200 0 0 {name=l74 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 20 2230 0 1 {name=l75 sig_type=std_logic lab=SET}
C {lab_pin.sym} 20 2200 0 1 {name=l76 sig_type=std_logic lab=VDDL}
T {MPIA/MNIA: inverter OUTA -> SET, weak PMOS: trips at 0.50 V (tt), under the losing output's dip (0.63 V or more), so SET and RST never fire together} 60 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=MNIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l77 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1380 2200 0 0 {name=l78 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1420 2230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MNIA: OUTA low (INP > INN) -> SET high} 1460 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPIB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l81 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2400 0 0 {name=l82 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 2430 0 1 {name=l83 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 2400 0 1 {name=l84 sig_type=std_logic lab=VDDL}
T {MPIB/MNIB: inverter OUTB -> RST, the same as on OUTA: both StrongARM outputs loaded alike} 60 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l85 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1380 2400 0 0 {name=l86 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1420 2430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MNIB: OUTB low (INP < INN) -> RST high} 1460 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPQ l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l89 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2600 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2630 0 1 {name=l91 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2600 0 1 {name=l92 sig_type=std_logic lab=VDDL}
T {MPQ/MNQ: latch inverter Q -> QB; weak PMOS (L 0.5u), so MNS wins} 60 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 2600 0 0 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 2630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MNQ: latch inverter Q -> QB, NMOS} 1460 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPQB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l97 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2800 0 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2830 0 1 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2800 0 1 {name=l100 sig_type=std_logic lab=VDDL}
T {MPQB/MNQB: latch inverter QB -> Q; weak PMOS, so MNR wins} 60 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=MNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 1 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 2800 0 0 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 2830 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2800 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MNQB: latch inverter QB -> Q, NMOS} 1460 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 3000 0 0 {name=l106 sig_type=std_logic lab=SET}
C {lab_pin.sym} 20 3030 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MNS: set, SET high pulls QB low (Q = 1); about ten times MPQ, no stacked device} 60 2980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 1 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 3000 0 0 {name=l110 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1420 3030 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MNR: reset, RST high pulls Q low (Q = 0); as MNS} 1460 2980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l113 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 3200 0 0 {name=l114 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 3230 0 1 {name=l115 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 3200 0 1 {name=l116 sig_type=std_logic lab=VDDL}
T {MPO/MNO: CMP = !QB = Q, drives a kit gate and the logic} 60 3180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 1 {name=l117 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1380 3200 0 0 {name=l118 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 3230 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3200 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MNO: output inverter, NMOS} 1460 3180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l121 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 3400 0 0 {name=l122 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 3430 0 1 {name=l123 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 20 3400 0 1 {name=l124 sig_type=std_logic lab=VDDL}
T {MPD/MND: dummy inverter on Q, so Q and QB see equal loads} 60 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3400 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3370 0 1 {name=l125 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 1380 3400 0 0 {name=l126 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 3430 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3400 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MND: dummy inverter, NMOS} 1460 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3700 0 0 {name=CHP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3670 0 0 {name=l129 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 3730 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {CHP: hold cap on GP, 40 x 40 um (~2.4 pF): the pair's turn-on dips GP by a common ~0.2 V, alike on both sides} 40 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3700 0 0 {name=CHN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3670 0 0 {name=l131 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1400 3730 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {CHN: hold cap on GN, as CHP} 1440 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l133 sig_type=std_logic lab=DP}
C {lab_pin.sym} 0 3930 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {C1: integration cap on DP, 14 x 14 um (~0.3 pF): the pair's channel charge at turn-on takes less of the latch's threshold} 40 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3900 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3870 0 0 {name=l135 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1400 3930 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {C2: integration cap on DN, as C1} 1440 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 4100 0 0 {name=CQ model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4070 0 0 {name=l137 sig_type=std_logic lab=Q}
C {lab_pin.sym} 0 4130 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {CQ: latch cap on Q, 7 x 7 um (~75 fF, the kit's smallest cap_cmim): when MNR pulls Q down in ~0.2 ns, MPQB's gate and the latch's other overlaps kick QB below ground, where only the weak MPQ can lift it; without CQ/CQB MPQ saw 1.331 V drain-source (QB -71 mV at VDDL 1.26 V, ss, 0 C; design notes, comparator). With them the kick is under 10 mV at every corner, and CMP follows the decision 2 to 3.5 ns later (16.5 ns after the edge at slow_hot for a near-zero input), read 50 ns after the edge} 40 4080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4100 0 0 {name=CQB model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4070 0 0 {name=l139 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1400 4130 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {CQB: latch cap on QB, as CQ (Q falling kicks QB; QB falling kicks Q)} 1440 4080 0 0 0.15 0.15 {}
